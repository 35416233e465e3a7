Cascode current mirror
======================

The cascode mirror is the thesis's accurate compact cascode current mirror, ACCCM (section 2.3.1). The input stack M3 over M4 and the output stack M1 over M2 have all four gates on the input, so the cell needs no bias of its own and its input sits at one diode's voltage, while the output sees a cascode. M3 has its drain on the shared gate, so the input stack acts as one diode. The upper devices are given so much more W/L than the lower ones that their gate-source voltage is smaller by just the lower devices' saturation voltage, which puts M4 and M2 at the onset of saturation and leaves the widest output swing.

``cascode_mirror_n1x1`` (ports ``iin iout vss``) and ``cascode_mirror_p1x1`` (ports ``iin iout vdd``) are built from one description per polarity on SKY130 and on SG13G2. The NMOS cell is the candidate for the track-and-hold's output mirror, and the PMOS cell is its mirror image about vdd.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Fingers × W × L, SKY130 NMOS, PMOS
     - Fingers × W × L, SG13G2 NMOS, PMOS
     - Role
   * - ``xm3``
     - ``iin``, ``iin``, ``mid_in``
     - 16 × 21.805 × 3, 16 × 12.46 × 1
     - 36 × 26.51 × 6, 16 × 18.89 × 1
     - input cascode, diode-connected
   * - ``xm4``
     - ``mid_in``, ``iin``, rail
     - 4 × 1 × 1, 4 × 2 × 1
     - 4 × 6 × 12, 4 × 2 × 1
     - input device at the onset of saturation
   * - ``xm1``
     - ``iout``, ``iin``, ``mid_out``
     - as ``xm3``
     - as ``xm3``
     - output cascode
   * - ``xm2``
     - ``mid_out``, ``iin``, rail
     - as ``xm4``
     - as ``xm4``
     - output device
   * - ``xd1``
     - ``mid_in``, rail, ``mid_in``
     - 4 fingers of the upper size
     - 4 fingers of the upper size
     - end dummies of the two input islands
   * - ``xd2``
     - ``mid_out``, rail, ``mid_out``
     - 2 fingers of the upper size
     - 2 fingers of the upper size
     - end dummies of the output island

Sizes are in µm, and every body is on the cell's rail. The dummies of the upper row are in the netlist because their channel is shorted on a cascode source and not on the rail (the design review, finding DR-16).

Sizing
------

Thesis equation 2.11 puts the saturation voltage at (V_GS − V_T)/(1 + δ), where δ is the body-effect factor of the triode-region current (equation 2.10). For M4 to sit at the onset of saturation, V_DS4 = V_GS4 − V_GS3 must equal that voltage, which gives equation 2.13, V_GS3 − V_T = δ/(1 + δ)·(V_GS4 − V_T). With equal currents the square law then gives equation 2.14, (W/L)3 = (1 + δ)²/δ²·(W/L)4.

δ is fitted from the kit's models by ``lazymirror delta`` as δ = γ/(2√(2φF)) at V_SB = 0, as in equation 2.10. At every corner the fit sweeps the source-bulk reverse bias of a lone lower device at 20 µA from 0 to 0.4 V and reads γ and 2φF from it. The lone device is the cell's own lower device, as the catalogue describes it, so a change of its size changes the table. Its results stand in the committed tables ``src/kit/sky130_delta.txt`` and ``src/kit/sg13g2_delta.txt``, which ``make delta`` fits afresh and compares as part of ``make test``. The cells take δ at typical. The upper device's total width is the ratio times the lower W/L times the upper length, and its finger width is rounded to the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Kit
     - Polarity
     - δ
     - (1 + δ)²/δ²
     - Lower W / L
     - Upper W / L
   * - SKY130
     - NMOS
     - 0.2277
     - 29.07
     - 4 µm / 1 µm
     - 348.88 µm / 3 µm
   * - SKY130
     - PMOS
     - 0.2505
     - 24.92
     - 8 µm / 1 µm
     - 199.36 µm / 1 µm
   * - SG13G2
     - NMOS
     - 0.1263
     - 79.52
     - 24 µm / 12 µm
     - 954.36 µm / 6 µm
   * - SG13G2
     - PMOS
     - 0.1943
     - 37.78
     - 8 µm / 1 µm
     - 302.24 µm / 1 µm

The thesis found δ = 1.6 for its 0.7 µm NMOS, which gives a ratio of only 2.64, and it chose 15 to keep M4 and M2 in saturation. The kits have a far smaller δ (the design review, finding DR-15), so the ratio runs from 25 to 80 and the upper devices carry 20 µA at W/L of 116 to 302, in moderate and weak inversion. Every hand value below is computed from the written netlist, so a new fit reaches the hand values through ``make views`` alone.

The NMOS cell's lengths are set by its compliance below the Mm-sized load, which at fast_cold needs about 8 MΩ over the 0.16 V below the load on SKY130 and 13 MΩ over 0.26 V on SG13G2 (see Longer devices for the Mm-sized load). Its upper devices are 3 µm long on SKY130 and 6 µm on SG13G2, and on SG13G2 its lower devices are 12 µm long as well, at W/L 2 so that the input voltage stays within its row at slow_hot. The PMOS cell keeps 1 µm throughout.

Layout
------

The cell has two rows inside one guard ring. The lower row holds M4 (A) and M2 (B) as a common-centroid row of finger pairs, ``D A B B A D``, with a dummy finger at each end. The upper row holds M3 and M1 in three islands, ``A | B B | A``. M3 is split into two islands of half its fingers at the ends (8, or 18 on SG13G2's NMOS cell) and M1 takes the middle island, so both upper centroids sit at the centre of the row. Every island ends in a dummy finger of the upper width, with its gate on the rail and its channel shorted on the island's source net.

Each row has its rail plate below it, a gate strap over every island and a channel of metal2 tracks above. A net whose tracks lie in both channels (``iin``, ``mid_in``, ``mid_out``) is joined by a metal1 column right of the rows. The cells measure 128.7 µm × 29.2 µm (SKY130 NMOS), 52.8 µm × 20.9 µm (SKY130 PMOS), 502.6 µm × 39.9 µm (SG13G2 NMOS) and 57.6 µm × 28.2 µm (SG13G2 PMOS). The SG13G2 NMOS cell's upper fingers are held to 26.5 µm, because every point of its N+ Activ must lie within 20 µm of a substrate tie (LU.b) and the ring around the cell is its only tie. ``scripts/ihp_rules.py`` gives it an LU.b margin of 0.740 µm (2026-12-24, commit b611a3e), where a trial build with 16 fingers of 57.8 µm gave −13.9 µm. Both cells passed DRC and LVS on both kits in the sign-off runs below.

Characterisation
----------------

The testbenches ``tb/cascode_mirror.sp`` (SKY130) and ``tb/cascode_mirror_sg13g2.sp`` (SG13G2) run both cells as the ``cascode`` bench and read every output through a 0 V source. The input current is 20 µA, the PMOS cell's is drawn out of its input, and every voltage figure is measured from the cell's own rail.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``n1x1_ratio_err_pct``, ``n1x1_ratio_pct``
     - output current against 20 µA, with the output forced to the input's voltage, as an absolute and a signed error
   * - ``n1x1_diode_err_pct``
     - the same error with the output into a diode-connected load of the other polarity, whose voltage is printed as ``n1x1_load_v``
   * - ``n1x1_rout_mohm``
     - output resistance between the two ends of the output-resistance window
   * - ``n1x1_in_v``
     - input voltage
   * - ``n1x1_compliance_v``
     - the lowest output voltage above which the output current stays within 0.1 % of its value at the load's voltage
   * - ``n1x1_margin_mv``
     - for the NMOS cell only, the voltage of the Mm-sized PMOS diode alone at 30 µA minus ``n1x1_30_compliance_v``, the compliance of a copy fed with 30 µA against that diode's voltage

The ``p1x1_`` figures are the same for the PMOS cell. The NMOS cell's load is a PMOS sized as the track-and-hold's memory device Mm. Its size comes from the sizing module as ``mm_w``, ``mm_l`` and ``mm_fingers`` in ``build/KIT/mm_load.spice``, which the configurations include. The runs below used W/L = 40 as 8 fingers of 2.5 µm × 0.5 µm on SKY130 and W/L = 32 as 8 fingers of 2 µm × 0.5 µm on SG13G2. The PMOS cell's load is an NMOS of 4 fingers of 1 µm × 1 µm on both kits, the NMOS cell's lower device on SKY130 and its former one on SG13G2. The output-resistance windows lie above the compliance at every corner. They are 0.8 to 1.0 V (NMOS) and 1.1 to 1.3 V below vdd (PMOS) on SKY130, and 0.7 to 0.8 V and 0.6 to 0.7 V below vdd on SG13G2.

The compliance is found from the load's voltage downward. A 20 mV sweep of the forced output voltage finds the first step that leaves the 0.1 % band, and a 2 mV sweep of that step gives the figure, so it is at most 2 mV above the exact crossing. When the band is never left, no figure is printed and the row fails. Because the reference is the current at the load's voltage, the figure measures how far below the load the mirror can go. A cascode of 7 MΩ at 20 µA loses 0.1 % over 140 mV, so on SKY130 the figure is set by the output resistance long before the upper device leaves saturation. The margin figure is therefore at most 0.1 % of the current times the output resistance, and it is smaller when the load's voltage comes close to the knee.

The extracted SKY130 cells hold 1685 (NMOS) and 1818 (PMOS) resistors of wiring, and each deck sets ``.options klu reltol=1e-6``. KLU solves them about three times as fast as the default solver, and one bench run takes about 12 s on SKY130. The tighter tolerance is there because the rows resolve 0.1 % of the output current. On a stand-in cell with a nonlinear output the default tolerance of 1e-3 moved the current by up to 3 nA in 20 µA. On the extracted cells it read the SG13G2 output resistance 7 to 12 % low and SKY130's PMOS one 0.8 % high at fast_cold, and it moved no other figure by more than 0.2 %.

The measurements are tested on stand-in cells (``tests/cascode_bench``, with the stand-ins in ``tests/cases/cascode_bench/standins.sp``), whose input is a fixed voltage and whose output current rises linearly with the output voltage, so that every figure is known exactly. The tests run both benches, put the band's edge 0.1 % of the output resistance either side of a grid point, add a dip of 0.3 % below which the current is back in the band (the figure must stay above the dip), and make the output so flat that the band is never left, where no figure may be printed. They run in ``make python-test``, together with the tests of the hand calculation (``tests/cascode_hand``).

Hand calculation
----------------

``scripts/cascode_hand.py --kit KIT`` (or ``make cascode-hand`` for both kits) reads the sizes of both cells from ``build/KIT/``, derives δ back from the drawn widths, reads the corners from the locked limits file and the output-resistance windows from the bench, and runs one ngspice deck on the written schematic netlist at each corner. The deck holds the loads alone, the lower device alone (diodes at 10, 20 and 30 µA and one copy at the onset of saturation), and copies of each cell with the output at the input's voltage, at the load's voltage and in the middle of the window. The copies at the load's voltage are also swept from 0.5 V above it to 0.6 V below it. From each operating point the script takes g_m, g_mb and g_ds of M1 and M2 and forms the hand values with the formulas below. It prints them for every corner together with the limit that the rules give and the limit that the configuration holds, so that a renewed hand value shows at once whether a row still stands.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand formula
   * - input voltage
     - V_in = V_D + (I − I_onset)·(V_D − V_T)/(2I). V_D is the lone lower device's diode voltage at 20 µA, V_T the square-law threshold through its 10 µA and 30 µA diode voltages, and I_onset the current of a lone lower device with V_GS = V_D and V_DS at the onset of equation 2.11, (V_D − V_T)/(1 + δ). The second term is the gate voltage that the lower drain costs, with 1/g_m = (V_D − V_T)/(2I) from the square law.
   * - output resistance
     - R_out = r_o1 + r_o2 + (g_m1 + g_mb1)·r_o1·r_o2, with M1 and M2 at the middle of the window
   * - compliance
     - the current lost between the load's voltage V_L and V is the integral of 1/R_out(v) from V to V_L, with R_out from the formula above at every point of the sweep. The compliance is the V where the loss reaches 0.1 % of 20 µA
   * - ratio into the diode
     - the same integral between the input's voltage and the load's voltage, over 20 µA
   * - margin
     - V_L at 30 µA minus the compliance of the 30 µA copy
   * - ratio error
     - with the output at the input's voltage both stacks see identical voltages, so the schematic error is only gate leakage and the extracted error is set by the wiring. A difference ΔR in the source resistance of M4 and M2 gives ΔI/I = (g_m/I)·I·ΔR, so 0.5 % needs ΔR of 31 Ω on SKY130's NMOS (g_m/I = 8.2 /V)

Each limit follows a rule fixed before the first run of the bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
   * - ``*_ratio``
     - 0.5 %, as for the simple mirror
   * - ``*_in_v``
     - 1.05 times the highest hand value over the corners, rounded up to 10 mV
   * - ``*_rout``
     - 0.8 times the lowest hand value over the corners, rounded down to two figures, to leave room for extraction
   * - ``*_compliance``
     - the highest hand value over the corners with every R_out multiplied by 0.8, rounded up to 10 mV
   * - ``*_diode_ratio``
     - 0.5 % plus the hand loss with every R_out multiplied by 0.8, the highest over the corners, rounded up to two figures
   * - ``cn_margin``
     - 50 mV, the track-and-hold's ``supply.compliance_mv`` budget (architecture, section Budgets)
   * - ``*_ratio_3sigma``
     - ±1.3 times the predicted 3σ, rounded up to two figures, as for the simple mirror

The limits were written with the first version of the script (in the commit that added the benches), on cells sized with the crate's first, provisional δ of 0.22 and 0.26 on SKY130 and 0.13 and 0.195 on SG13G2. That version took R_out at the load's voltage as constant over the whole droop and added an exponential term for the upper device's triode edge, which was wrong where the droop is long. On the SG13G2 PMOS cell at fast_cold the load sits 0.929 V below vdd, and R_out falls from 24.6 MΩ there to 15.4 MΩ at 0.65 V, as the upper device's drain conductance rises at a smaller V_SD. The first version put the compliance at 0.435 V and wrote a limit of 0.54 V, while the integrated droop leaves the band at 0.569 V. The script now integrates the conductance over the sweep, as the table above says. The limit stays at 0.54 V, and the row fails (see SG13G2 below).

The table gives, for the worst corner of each row, the first version's value from which the limit was written and the value that ``make cascode-hand`` printed on 2026-12-24 for the design of commit b611a3e (the longer NMOS devices, with the Mm-sized load of the sizing module), together with the limit that the rule gives on it.

.. list-table::
   :header-rows: 1

   * - Kit
     - Row
     - Written limit
     - First hand value
     - Hand value
     - Rule on the hand value
   * - SKY130
     - ``cn_in_v``
     - ≤ 0.86 V
     - 0.816 V, slow_hot
     - 0.816 V, slow_hot
     - 0.86 V
   * - SKY130
     - ``cn_rout``
     - ≥ 6 MΩ
     - 7.62 MΩ, fast_cold
     - 13.75 MΩ, fast_cold
     - 10 MΩ
   * - SKY130
     - ``cn_compliance``
     - ≤ 0.68 V
     - 0.647 V, fast_cold
     - 0.582 V, fast_cold
     - 0.64 V
   * - SKY130
     - ``cn_diode_ratio``
     - ≤ 0.73 %
     - 0.176 %, slow_hot
     - 0.059 %, slow_hot
     - 0.58 %
   * - SKY130
     - ``cn_margin``
     - ≥ 50 mV
     - 103.0 mV, slow_hot
     - 166.0 mV, slow_hot
     - 50 mV
   * - SKY130
     - ``cp_in_v``
     - ≤ 1.39 V
     - 1.319 V, fast_cold
     - 1.319 V, fast_cold
     - 1.39 V
   * - SKY130
     - ``cp_rout``
     - ≥ 10 MΩ
     - 12.51 MΩ, fast_cold
     - 12.77 MΩ, fast_cold
     - 10 MΩ
   * - SKY130
     - ``cp_compliance``
     - ≤ 0.99 V
     - 0.934 V, fast_cold
     - 0.944 V, fast_cold
     - 0.99 V
   * - SKY130
     - ``cp_diode_ratio``
     - ≤ 0.72 %
     - 0.173 %, slow_hot
     - 0.142 %, slow_hot
     - 0.68 %
   * - SG13G2
     - ``cn_in_v``
     - ≤ 0.50 V
     - 0.474 V, slow_hot
     - 0.458 V, slow_hot
     - 0.49 V
   * - SG13G2
     - ``cn_rout``
     - ≥ 2.9 MΩ
     - 3.72 MΩ, slow_hot
     - 12.37 MΩ, slow_hot
     - 9.8 MΩ
   * - SG13G2
     - ``cn_compliance``
     - ≤ 0.62 V
     - 0.598 V, fast_cold
     - 0.586 V, fast_cold
     - 0.64 V
   * - SG13G2
     - ``cn_diode_ratio``
     - ≤ 2.5 %
     - 1.547 %, slow_hot
     - 0.192 %, fast_cold
     - 0.75 %
   * - SG13G2
     - ``cn_margin``
     - ≥ 50 mV
     - 0.5 mV, slow_hot
     - 109.1 mV, slow_hot
     - 50 mV
   * - SG13G2
     - ``cp_in_v``
     - ≤ 0.67 V
     - 0.633 V, slow_hot
     - 0.632 V, slow_hot
     - 0.67 V
   * - SG13G2
     - ``cp_rout``
     - ≥ 12 MΩ
     - 15.43 MΩ, fast_cold
     - 15.38 MΩ, fast_cold
     - 12 MΩ
   * - SG13G2
     - ``cp_compliance``
     - ≤ 0.54 V
     - 0.435 V, fast_cold
     - 0.569 V, fast_cold
     - 0.63 V
   * - SG13G2
     - ``cp_diode_ratio``
     - ≤ 0.60 %
     - 0.076 %, fast_cold
     - 0.107 %, fast_cold
     - 0.64 %

Every hand value lies inside its written limit but SG13G2's ``cp_compliance``, which fails (see SG13G2 below). Every limit stays as written, although the rule on the hand value now gives a different one for thirteen rows. Five limits are tighter than their rule: on SKY130 ``cn_ratio_3sigma`` (±9.9 % written, ±11 % by the rule) and ``cp_ratio_3sigma`` (±6.2 %, ±6.3 %, see Mismatch), and on SG13G2 ``cn_compliance`` (0.62 V, 0.64 V), ``cp_compliance`` (0.54 V, 0.63 V) and ``cp_diode_ratio`` (0.60 %, 0.64 %). The sign-off runs below meet four of them with +7.06 %, −4.51 %, 0.600 V and 0.088 % at the worst. Note that the SG13G2 ``cn_compliance`` limit leaves no room for a 20 % lower output resistance after extraction, which the rule assumes, but the extracted cell lost only about 6 %. Eight limits are looser than their rule: on SKY130 ``cn_rout`` (6 MΩ against 10 MΩ), ``cn_compliance`` (0.68 V against 0.64 V), ``cn_diode_ratio`` (0.73 % against 0.58 %) and ``cp_diode_ratio`` (0.72 % against 0.68 %), and on SG13G2 ``cn_in_v`` (0.50 V against 0.49 V), ``cn_rout`` (2.9 MΩ against 9.8 MΩ), ``cn_diode_ratio`` (2.5 % against 0.75 %) and ``cn_ratio_3sigma`` (±11 % against ±1.1 %). SG13G2's ``cn_rout``, ``cn_diode_ratio`` and ``cn_ratio_3sigma`` now have the most room and could be tightened.

Operating point
~~~~~~~~~~~~~~~

The hand deck also shows where the lower devices sit against the design of equation 2.13 (the onset voltage (V_D − V_T)/(1 + δ) against the ``mid_out`` voltage of the copy at the load's voltage, both from the rail). The figures are those of ``make cascode-hand`` on 2026-12-24 at commit b611a3e.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - Onset, typical / slow_hot / fast_cold
     - ``mid_out``, typical / slow_hot / fast_cold
   * - SKY130
     - NMOS
     - 0.181 / 0.208 / 0.148 V
     - 0.222 / 0.250 / 0.192 V
   * - SKY130
     - PMOS
     - 0.228 / 0.253 / 0.199 V
     - 0.205 / 0.230 / 0.173 V
   * - SG13G2
     - NMOS
     - 0.223 / 0.271 / 0.175 V
     - 0.277 / 0.322 / 0.228 V
   * - SG13G2
     - PMOS
     - 0.215 / 0.242 / 0.186 V
     - 0.206 / 0.233 / 0.175 V

The PMOS lower devices sit 9 to 26 mV below their onset on both kits, in the triode region by the square law (the SKY130 model's own saturation voltage is 0.27 V at typical against 0.20 V across the device). The NMOS lower devices sit above it, by 41 to 44 mV on SKY130 and by 51 to 54 mV on SG13G2. Equation 2.13 assumes the square law for the upper device, which at these widths runs in moderate or weak inversion, where its gate-source voltage is smaller than the square law gives. The longer NMOS upper devices need less V_GS than 1 µm ones at the same W/L and current, so on SKY130 V_DS4 rose from 0.2005 V with L = 1 µm (commit d39973e) to 0.2227 V at typical (see the table below). That is headroom the output no longer has, but it puts M2 further into saturation and raises r_o2. Both mirrors work in either state, because with the output at the input's voltage the two stacks stay identical, but r_o2 and the headroom follow from where M2 sits.

The operating-point test ``tests/op_hand.rs`` makes the same comparison on the input stack of each cell at typical, with the output held at the input's voltage. It takes V_GS4 as a lone lower device's diode voltage at 20 µA, V_T where the tangent of √I_D meets zero at that point and δ from the table, and requires the ``.op`` value of V_DS4 to lie within ±35 % of equation 2.13. The table gives what ``cargo test --release --test op_hand -- --nocapture`` printed on 2026-12-24 at commit b611a3e.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - V_GS4
     - V_T
     - V_DS4, equation 2.13
     - V_DS4, ``.op``
     - ``.op`` / equation
   * - SKY130
     - NMOS
     - 0.7949 V
     - 0.5764 V
     - 0.1780 V
     - 0.2227 V
     - 1.251
   * - SKY130
     - PMOS
     - 1.2408 V
     - 0.9584 V
     - 0.2258 V
     - 0.2052 V
     - 0.908
   * - SG13G2
     - NMOS
     - 0.4179 V
     - 0.1706 V
     - 0.2196 V
     - 0.2708 V
     - 1.233
   * - SG13G2
     - PMOS
     - 0.5866 V
     - 0.3322 V
     - 0.2130 V
     - 0.2054 V
     - 0.964

Every cell now lies within the tolerance. The SG13G2 NMOS cell with 1 µm devices (commit d39973e) missed by a factor of 1.485, because with δ = 0.131 its upper device was 74 times the lower one and its V_GS of 0.18 V lay below the lower device's threshold of 0.233 V, where the square law behind equation 2.13 does not hold. The 12 µm lower device has a threshold of 0.171 V by the same tangent, and the ratio came down to 1.233, so its listed miss was dropped from the pending list. The design review's finding DR-15 takes the upper device's sizing up for the track-and-hold's output mirror.

Mismatch
~~~~~~~~

The prediction is made as for the simple mirror, from the lower devices only,

σ²(ΔI/I) = 2·((g_m/I)²·σ²(V_th) + σ²(β)/β²),

where σ(V_th) and σ(β)/β of a lower device are the finger's values from the kit's model files over √4, and g_m/I is M2's at typical with the output at the input's voltage. The NMOS finger of SKY130 (1 µm × 1 µm) carries the kit's geometry factor of 1.348 on ``sw_mm_vth0``. The upper devices add little. A threshold step in M1 moves ``mid_out`` by the step over (1 + δ), and M2's current by g_ds2 times that, about 0.04 % per device on SKY130's NMOS against 1.8 % from each lower device.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - g_m/I
     - σ(V_th) per device
     - σ(current) per device
     - Predicted σ (3σ)
     - Limit
   * - SKY130
     - ``cascode_mirror_n1x1``
     - 8.18 /V
     - 2.262 mV
     - 0
     - 2.616 % (7.85 %)
     - ±9.9 %
   * - SKY130
     - ``cascode_mirror_p1x1``
     - 5.44 /V
     - 2.071 mV
     - 0
     - 1.592 % (4.78 %)
     - ±6.2 %
   * - SG13G2
     - ``cascode_mirror_n1x1``
     - 7.87 /V
     - 0.230 mV
     - 0.046 %
     - 0.264 % (0.79 %)
     - ±11 %
   * - SG13G2
     - ``cascode_mirror_p1x1``
     - 7.03 /V
     - 0.778 mV
     - 0.184 %
     - 0.816 % (2.45 %)
     - ±3.2 %

The limits are the written ones, and Hand calculation compares them with what the rule gives on the renewed prediction.

The Monte Carlo σ of the sign-off runs below (the distance between mean − 3σ and mean + 3σ over six) agrees with the prediction within 17 %: 2.188 % against 2.616 % and 1.337 % against 1.592 % on SKY130, 0.237 % against 0.264 % and 0.725 % against 0.816 % on SG13G2. A σ from 40 samples spreads by about 11 %. The SG13G2 NMOS cell's lower devices have 72 times the area of the earlier 1 µm × 1 µm fingers, which takes its σ down by a factor of ten.

SKY130
~~~~~~

The figures below come from the sign-off run ``signoff run signoff/primitives_sky130.toml -j 2`` on 2026-12-24 on the design of commit b611a3e, on the RC-extracted netlists at the three locked corners, with the mismatch rows at typical over 40 samples (seeds 1 to 40). The run ended ``SIGNOFF PASS``. DRC, LVS, extraction and both planted faults passed, and every row of the configuration was met, the simple and regulated mirrors' included. The whole run took 752 s and its spec check 728 s, with the two cores shared by a test run. The PMOS cell has not changed since commit d39973e, and its figures equal those of the run on that commit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
   * - ``cn_ratio``
     - ≤ 0.5 %
     - 0.227 %
     - 0.197 %
     - 0.274 %
   * - ``cn_diode_ratio``
     - ≤ 0.73 %
     - 0.248 %
     - 0.258 %
     - 0.262 %
   * - ``cn_rout``
     - ≥ 6 MΩ
     - 13.87 MΩ
     - 14.80 MΩ
     - 12.45 MΩ
   * - ``cn_in_v``
     - ≤ 0.86 V
     - 0.810 V
     - 0.818 V
     - 0.808 V
   * - ``cn_compliance``
     - ≤ 0.68 V
     - 0.515 V
     - 0.449 V
     - 0.607 V
   * - ``cn_margin``
     - ≥ 50 mV
     - 222 mV
     - 160 mV
     - 226 mV
   * - ``cp_ratio``
     - ≤ 0.5 %
     - 0.250 %
     - 0.227 %
     - 0.286 %
   * - ``cp_diode_ratio``
     - ≤ 0.72 %
     - 0.346 %
     - 0.371 %
     - 0.344 %
   * - ``cp_rout``
     - ≥ 10 MΩ
     - 14.18 MΩ
     - 15.47 MΩ
     - 12.50 MΩ
   * - ``cp_in_v``
     - ≤ 1.39 V
     - 1.266 V
     - 1.211 V
     - 1.331 V
   * - ``cp_compliance``
     - ≤ 0.99 V
     - 0.778 V
     - 0.625 V
     - 0.950 V

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - mean − 3σ
     - mean + 3σ
   * - ``cn_ratio_3sigma``
     - ±9.9 %
     - −6.07 %
     - +7.06 %
   * - ``cp_ratio_3sigma``
     - ±6.2 %
     - −4.51 %
     - +3.51 %

The NMOS cell's output resistance lies 0.4 to 9 % below its hand value and its compliance 2 to 25 mV above it, the most at fast_cold, while the ratio figures carry the extracted offset described below. The loads sit 0.65 to 0.84 V above vss (Mm) and 0.82 to 1.18 V below vdd (NMOS) from slow_hot to fast_cold, and the track-and-hold's margin is 160 mV at slow_hot.

Note that the extracted ratio error is 0.20 to 0.29 % on both SKY130 cells, where the schematic reads below 1e-8 % and SG13G2's extracted cells read 0.02 to 0.03 %. Both outputs read low. An ngspice run of the extracted NMOS cell at typical, with the output at the input's voltage (a one-off deck on the extracted netlist of the run on commit d39973e, not kept), shows where it comes from. The lower row has not changed since. The sources of the lower fingers sit 0.45 to 0.93 mV above vss, because the rail carries both stacks' 40 µA out to the ring at the row's ends. The two outer fingers of M4 sit at 0.45 and 0.60 mV and carry 5.015 and 5.007 µA, while the other two M4 fingers and all four M2 fingers sit at 0.91 to 0.93 mV and carry 4.989 µA each. The common-centroid row ``D A B B A D`` cancels a linear gradient but not this drop, which is symmetric and largest in the middle, where M2's pairs are. The error is inside the row, and the diode-ratio limits carry it in their 0.5 %. A rail that also reaches the ring at the middle of the lower row would remove most of it.

SG13G2
~~~~~~

The figures below come from the sign-off run ``signoff run signoff/primitives_sg13g2.toml -j 2`` on 2026-12-24 on the design of commit b611a3e, in the same way. DRC, LVS, extraction and both planted faults passed. One of our rows fails, ``cp_compliance`` at fast_cold, which the pending list holds, and every other row of the configuration was met. The whole run took 143 s and its spec check 120 s. The run ended ``SIGNOFF FAIL`` only because the pending list still held ``cn_margin``, under which nothing fails any more, and signoff asks for such a row to be removed. A second run of the same design with that row taken out of a working copy of the list (147 s) ended ``SIGNOFF OPEN`` on ``cp_compliance`` alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
   * - ``cn_ratio``
     - ≤ 0.5 %
     - 0.021 %
     - 0.016 %
     - 0.027 %
   * - ``cn_diode_ratio``
     - ≤ 2.5 %
     - 0.133 %
     - 0.065 %
     - 0.177 %
   * - ``cn_rout``
     - ≥ 2.9 MΩ
     - 12.79 MΩ
     - 11.62 MΩ
     - 14.19 MΩ
   * - ``cn_in_v``
     - ≤ 0.50 V
     - 0.421 V
     - 0.456 V
     - 0.389 V
   * - ``cn_compliance``
     - ≤ 0.62 V
     - 0.519 V
     - 0.436 V
     - 0.600 V
   * - ``cn_margin``
     - ≥ 50 mV
     - 204 mV
     - 104 mV
     - 270 mV
   * - ``cp_ratio``
     - ≤ 0.5 %
     - 0.018 %
     - 0.016 %
     - 0.022 %
   * - ``cp_diode_ratio``
     - ≤ 0.60 %
     - 0.024 %
     - 0.020 %
     - 0.088 %
   * - ``cp_rout``
     - ≥ 12 MΩ
     - 19.56 MΩ
     - 22.33 MΩ
     - 14.76 MΩ
   * - ``cp_in_v``
     - ≤ 0.67 V
     - 0.598 V
     - 0.635 V
     - 0.552 V
   * - ``cp_compliance``
     - ≤ 0.54 V
     - 0.446 V
     - 0.389 V
     - 0.581 V (fails)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - mean − 3σ
     - mean + 3σ
   * - ``cn_ratio_3sigma``
     - ±11 %
     - −0.71 %
     - +0.71 %
   * - ``cp_ratio_3sigma``
     - ±3.2 %
     - −2.31 %
     - +2.04 %

The open row is this one.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure against limit
     - Reason
   * - ``cp_compliance``
     - 0.581 V at fast_cold, against ≤ 0.54 V
     - The limit came from the first hand calculation, which held the output resistance constant over the droop (see Hand calculation). Integrated, the droop leaves the band 29 mV above the limit, because at this corner the 0.1 % band is set by R_out (15 MΩ) rather than by the saturation edge.

The extracted ``cp_compliance`` lies 12 mV above its hand value, so the cell is not at fault there, and the row stays at 0.54 V.

The PMOS cell has not changed since commit d39973e. Its output resistance reads up to 0.4 % higher than in the run on that commit and its 3σ figures lie about 0.4 points closer to zero, which we have not traced.

The NMOS cell's ``cn_margin`` failed on the design of commit d39973e, with 2.7 mV at slow_hot and 49 mV at typical, when the load was Mm at the architecture's first W/L of 4. A W/L 4 diode needs 0.84 V of the 1.08 V supply at 30 µA and slow_hot, which left the output on the cascode's knee. The sizing module's Mm of W/L 32 and the longer devices now give the row 104 mV at slow_hot.

Longer devices for the Mm-sized load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With commit 3540d76 the NMOS cell's load took the sizing module's Mm (W/L 40 as 8 × 2.5 µm × 0.5 µm on SKY130, W/L 32 as 8 × 2 µm × 0.5 µm on SG13G2) in place of the architecture's starting point. The load's voltage rose, to 0.838 V on SKY130 and 0.878 V on SG13G2 at fast_cold, and ``cn_compliance`` missed with the 1 µm devices. ``signoff sim`` on the schematic (2026-12-24, commit 0b63153) read 0.698 V at fast_cold on SKY130 against 0.68 V, and 0.658 V at typical and 0.778 V at fast_cold on SG13G2 against 0.62 V. Every other row held.

The row is set by the output resistance. At 20 µA the 0.1 % band is 20 nA, so the output may fall from the load's voltage to the limit only if R_out, averaged over that span, is at least the span over 20 nA. At fast_cold that is 0.158 V and 7.9 MΩ on SKY130, and 0.258 V and 12.9 MΩ on SG13G2, where the cells had 6.9 and 4.5 MΩ after extraction. The ratio (1 + δ)²/δ² stays, so only the lengths are free. A longer upper device raises r_o1 and with it g_m1·r_o1. A longer lower device raises r_o2, but at the same W/L it also needs less V_GS, which lowers the input and the mid node with it and leaves M2 closer to the triode region.

We first swept the lengths on hand-edited copies of the written netlist with ``signoff sim --schematic`` (2026-12-24, on the δ tables of the time, not kept). On SKY130 a 2 µm lower device lowered R_out from 7.4 to 6.1 MΩ at fast_cold, while upper devices of 2, 3 and 4 µm over the 1 µm lower ones gave a compliance of 0.664, 0.582 and 0.520 V there. On SG13G2 R_out grows slowly with length. At fast_cold the 1 µm upper device has g_ds = 16.8 µS at g_m = 0.77 mS, and at 4 µm still 10.6 µS. Upper devices of 2 and 4 µm over the 1 µm lower ones gave 0.750 and 0.720 V. Lower devices at W/L 2 and 8 µm with upper ones of 8 µm gave 0.554 V, but with upper fingers of 74 µm, far wider than LU.b allows (see Layout). Lower devices longer than 12 µm gained nothing more, and a lower W/L of 1.5 to 1.7 at 12 to 16 µm took the input voltage to within 11 mV of its 0.50 V limit at slow_hot.

Attempt 1 (commit b611a3e) keeps SKY130's lower devices and makes its upper devices 3 µm long, 16 fingers of 21.805 µm. On SG13G2 the lower devices are 4 fingers of 6 µm × 12 µm (W/L 2), and the upper devices 36 fingers of 26.51 µm × 6 µm, with δ fitted afresh on the new lower device (0.1263 against 0.1313). The body-effect fit now takes its device from the catalogue, so ``make delta`` follows the cell. The rows below compare the sign-off runs of both designs with the same load and the same command, ``signoff run signoff/primitives_KIT.toml -j 2`` on 2026-12-24, before on commit 0b63153 and after on commit b611a3e, on the extracted netlists. The run on commit 0b63153 was made on an export of that commit. Its planted-fault check could not run there, because ``make check`` stopped at ``mm_load.spice``, which is not a cell and which the Makefile now skips. Every NMOS row of both kits is met after the change.

SKY130:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
   * - ``cn_ratio``
     - ≤ 0.5 %
     - 0.218 → 0.227 %
     - 0.189 → 0.197 %
     - 0.264 → 0.274 %
   * - ``cn_diode_ratio``
     - ≤ 0.73 %
     - 0.259 → 0.248 %
     - 0.306 → 0.258 %
     - 0.243 → 0.262 %
   * - ``cn_rout``
     - ≥ 6 MΩ
     - 7.57 → 13.87 MΩ
     - 7.95 → 14.80 MΩ
     - 6.90 → 12.45 MΩ
   * - ``cn_in_v``
     - ≤ 0.86 V
     - 0.812 → 0.810 V
     - 0.821 → 0.818 V
     - 0.810 → 0.808 V
   * - ``cn_compliance``
     - ≤ 0.68 V
     - 0.621 → 0.515 V
     - 0.533 → 0.449 V
     - 0.709 (fails) → 0.607 V
   * - ``cn_margin``
     - ≥ 50 mV
     - 130 → 222 mV
     - 108 → 160 mV
     - 130 → 226 mV

SG13G2:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
   * - ``cn_ratio``
     - ≤ 0.5 %
     - 0.026 → 0.021 %
     - 0.021 → 0.016 %
     - 0.032 → 0.027 %
   * - ``cn_diode_ratio``
     - ≤ 2.5 %
     - 0.447 → 0.133 %
     - 0.203 → 0.065 %
     - 0.594 → 0.177 %
   * - ``cn_rout``
     - ≥ 2.9 MΩ
     - 4.01 → 12.79 MΩ
     - 3.69 → 11.62 MΩ
     - 4.53 → 14.19 MΩ
   * - ``cn_in_v``
     - ≤ 0.50 V
     - 0.431 → 0.421 V
     - 0.469 → 0.456 V
     - 0.399 → 0.389 V
   * - ``cn_compliance``
     - ≤ 0.62 V
     - 0.658 (fails) → 0.519 V
     - 0.537 → 0.436 V
     - 0.778 (fails) → 0.600 V
   * - ``cn_margin``
     - ≥ 50 mV
     - 76 → 204 mV
     - 58 → 104 mV
     - 102 → 270 mV

The ``cn_ratio_3sigma`` row went from −7.33 and +7.96 % to −6.07 and +7.06 % on SKY130 (limit ±9.9 %), and from −7.85 and +7.47 % to −0.71 and +0.71 % on SG13G2 (limit ±11 %). The price is area. The SKY130 NMOS cell grew from 770 µm² to 3752 µm², and the SG13G2 one from 1549 µm² to 20065 µm² (the sign-off runs' area figures), nearly all of it in the upper row. That is four times the track-and-hold's stretch area on SG13G2, so the track-and-hold's output mirror can't take this cell's sizes, and its cascode stays with the sizing module (DR-15).

Planted faults
--------------

Both final sign-off runs catch both planted faults. With ``ring_side_dropped.patch`` (the right side of every guard ring drawn without taps) ``make check`` reports the ring open, and with ``end_dummies_dropped.patch`` (every matched row placed without its end dummies) it reports an end finger that is not a tied-off dummy and names the mirror device it belongs to.
