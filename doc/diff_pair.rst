Differential pair
=================

The differential pair is two matched devices, M1 and M2, on a common source ``s``. The tail current enters or leaves at ``s``, and the difference between the gate voltages splits it between the drains ``d1`` and ``d2``. The track-and-hold's loop amplifier is a folded cascode with NMOS inputs (the architecture, section Output mirror), and this primitive is its input stage. The library has an NMOS and a PMOS version.

Both cells are built on SKY130 (``nfet_01v8``, ``pfet_01v8``) and SG13G2 (``sg13_lv_nmos``, ``sg13_lv_pmos``) from one description each, with the same finger size and count on both kits.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``g1``
     - input
     - gate of M1
   * - ``g2``
     - input
     - gate of M2
   * - ``d1``
     - output
     - drain of M1
   * - ``d2``
     - output
     - drain of M2
   * - ``s``
     - inout
     - common source, where the tail is connected
   * - ``vss`` (``diff_pair_n``), ``vdd`` (``diff_pair_p``)
     - supply
     - body of both devices, the gates of the end dummies and the guard ring

The ports come in this order in every view.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Body
     - Fingers × W × L
   * - M1 (``xm1``)
     - ``d1``
     - ``g1``
     - ``s``
     - supply
     - 8 × 2 µm × 1 µm
   * - M2 (``xm2``)
     - ``d2``
     - ``g2``
     - ``s``
     - supply
     - 8 × 2 µm × 1 µm
   * - end dummies (``xd1``)
     - ``s``
     - supply
     - ``s``
     - supply
     - 2 × 2 µm × 1 µm

Sizing
------

The pair is sized for offset at a tail of 20 µA (10 µA a side). The threshold draw dominates the offset of both kits, so σ(V_os) = √2 · A_VT / √(W·L) for each side of area W·L. The NMOS pair must keep the loop amplifier's input within 5 mV of V_rep (the architecture, section Output mirror), so we want a 3σ offset below 5 mV on both kits' NMOS. SKY130's NMOS has the larger constant, 3.356 mV·µm times the kit's geometry factor of 1.179 at a 2 µm × 1 µm finger, so 3σ ≤ 5 mV needs W·L ≥ (3 · √2 · 3.957 mV·µm / 5 mV)² = 11.3 µm² a side. A common-centroid row of finger pairs gives 4 or 8 fingers a side (``D A B B A D`` or ``D A B B A A B B A D``). Four fingers of 2 µm × 1 µm (8 µm²) give 5.9 mV, so we use eight (16 µm²), which gives 4.2 mV on SKY130 and 4.15 mV on SG13G2 (3.9 mV·µm).

L is 1 µm, as in every other primitive, so the finger pitch and the row heights are those of the mirrors. Each side then has W/L = 16 and works in moderate inversion at 10 µA, with g_m/I at typical of 18 to 20 /V for the NMOS and 12 to 14 /V for the PMOS. The current-factor draw of SG13G2 (0.45 % for an NMOS finger) is referred to the input through I/g_m of about 50 mV. That is 0.22 mV per finger against the threshold draw's 2.76 mV, and the two add in quadrature, so it raises the offset by less than 1 %.

The PMOS pair has the same size. SKY130's PMOS constant of 5.856 mV·µm gives 6.2 mV there, and 5 mV would need 25 µm² a side. We kept the smaller cell, because the loop amplifier uses NMOS inputs. SG13G2's PMOS (2.2 mV·µm) gives 2.4 mV.

Layout
------

Both devices share one row of vertical fingers. The finger pairs are placed as ``D A B B A A B B A D``, where A is a finger pair of M1 around its drain strip ``d1``, B one of M2 around ``d2``, and D a dummy finger at each end. Every strip between two pairs is the common source ``s``, and the pattern is a palindrome of ABBA groups, so both devices have their centroid at the centre of the row.

The gate strap above the diffusion is broken wherever the gate net changes, into five pieces (A, B B, A A, B B and A). Each piece is contacted over every finger, and each contact has a metal1 stub up to its own gate's metal2 track. The tracks are ``g1``, ``g2``, ``s``, ``d1`` and ``d2`` from the strap up, and each carries its pin. The row drawing took one gate net per row before the pair. It now takes a gate net for every finger, and every other cell was built before and after that change into two folders, which ``diff -r`` found identical.

The end dummies have their gates on the supply through the rail plate below the row, and their outer strips on ``s``, so their channel is shorted on ``s``. LVS would report such a dummy as an extra device, so both are in the netlist as ``xd1`` with drain and source on ``s`` and gate and body on the supply, as in the cascode mirror's upper row (the design review, DR-16). The NMOS row sits in a ring of substrate taps on ``vss``, and the PMOS row in an n-well with a ring of n-taps on ``vdd``.

.. list-table::
   :header-rows: 1

   * - Cell
     - SKY130 area
     - SG13G2 area
   * - ``diff_pair_n``
     - 157.48 µm²
     - 201.81 µm²
   * - ``diff_pair_p``
     - 160.91 µm²
     - 197.62 µm²

The areas are the figures of the sign-off runs listed under SKY130 and SG13G2 below.

Characterisation
----------------

The testbenches ``tb/diff_pair.sp`` (SKY130) and ``tb/diff_pair_sg13g2.sp`` (SG13G2) drive both cells from an ideal 20 µA tail. The differential input is split evenly about the common mode, +v_id/2 on ``g1`` and −v_id/2 on ``g2``. Both drains are held through 0 V sources at the input common mode, so each device has V_GD = 0 and stays saturated by its threshold at every corner. With both drains at one voltage the output conductance adds no offset, and the split of the drain currents comes from mismatch alone.

The common mode holds the common source 0.2 to 0.35 V from the rail at every corner, which leaves room for a tail current source in saturation. On SG13G2 the NMOS common mode of 0.6 V lies near the lowest V_rep of 0.558 V, where the loop amplifier's inputs sit lowest.

.. list-table::
   :header-rows: 1

   * - Kit
     - Pair
     - Inputs and drains
     - Common source from its rail, typical / slow_hot / fast_cold
   * - SKY130
     - NMOS
     - 1.0 V
     - 0.304 / 0.315 / 0.284 V
   * - SKY130
     - PMOS
     - vdd − 1.45 V
     - 0.288 / 0.345 / 0.222 V
   * - SG13G2
     - NMOS
     - 0.6 V
     - 0.285 / 0.276 / 0.290 V
   * - SG13G2
     - PMOS
     - vdd − 0.72 V
     - 0.226 / 0.208 / 0.252 V

These voltages are ``n_tail_v`` and ``p_tail_v`` of the extracted netlists in the sign-off runs below.

The bench sweeps v_id over −1, 0 and +1 mV. The transconductance is the slope of I1 − I2 over that step, which equals each device's g_m at 10 µA. The offset is the input that balances the drain currents, taken as −(I1 − I2) at zero input over that slope. The split is odd about the balance point to first order, so the error of this one step grows with the square of the offset. With a 10 mV source in series with ``g1`` the bench reads 10.045 and 10.017 mV on SKY130 and 10.048 and 10.017 mV on SG13G2 (NMOS, PMOS), so it reads 0.2 to 0.5 % high at 10 mV, and below 0.1 % at the 4 mV of a 3σ offset. The PMOS figures take the sign of the NMOS ones, so that both g_m figures are positive and both offsets are v(g1) − v(g2) at balance.

Transconductance
~~~~~~~~~~~~~~~~

The hand value is the g_m of a lone M1 at 10 µA with its drain at its gate's voltage and its source and body on the rail, from the kit's models at each corner (``tests/cases/pair_gm.sp``, run by ``tests/pair_hand.rs``). The pair's source sits off the rail, where the body effect changes g_m by a few per cent. Each limit is 0.9 times the least hand value, at slow_hot, rounded down to 5 µS. The 10 % leaves room for the extracted source wiring, since a resistance R_s in the source scales g_m by 1/(1 + g_m·R_s), and 10 % would take about 600 Ω.

.. list-table::
   :header-rows: 1

   * - Kit
     - Pair
     - Hand g_m, typical
     - Hand g_m, slow_hot
     - Hand g_m, fast_cold
     - Limit
   * - SKY130
     - NMOS
     - 182.11 µS
     - 162.87 µS
     - 210.32 µS
     - ≥ 145 µS
   * - SKY130
     - PMOS
     - 122.62 µS
     - 108.45 µS
     - 145.12 µS
     - ≥ 95 µS
   * - SG13G2
     - NMOS
     - 203.59 µS
     - 170.81 µS
     - 254.27 µS
     - ≥ 150 µS
   * - SG13G2
     - PMOS
     - 138.14 µS
     - 121.50 µS
     - 162.63 µS
     - ≥ 105 µS

The same test runs the bench on the written netlists at each corner and requires its g_m within 10 % of the hand value. The bench read between −1.4 % and +1.4 % of it.

Offset
~~~~~~

The offset rows take the 3σ of the offset over 40 mismatch samples at typical, and signoff judges the mean minus 3σ against the minimum and the mean plus 3σ against the maximum. Every extracted finger is an instance of its own, so each side draws eight times over a finger's area, and

σ²(V_os) = 2 · (σ²(V_th) + σ²(I)/(g_m/I)²) / 8,

with σ(V_th) and σ(I)/I of one finger from the kit's model files and g_m/I of the pair's bench at typical. SKY130's models draw a threshold shift only. SG13G2 adds a current factor (``factuo_mm``) and fixed width and length shifts of each finger. Each limit is 1.3 times the predicted 3σ, rounded up to two figures, as for the mirrors, so that a Monte Carlo that agrees with the prediction within the spread of 40 samples (about 11 %) also meets the row.

.. list-table::
   :header-rows: 1

   * - Kit
     - Pair
     - g_m/I
     - Finger σ(V_th)
     - Finger σ(I)/I
     - Predicted σ (3σ)
     - Limit
   * - SKY130
     - NMOS
     - 18.40 /V
     - 2.799 mV
     - 0
     - 1.399 mV (4.198 mV)
     - ±5.5 mV
   * - SKY130
     - PMOS
     - 12.42 /V
     - 4.141 mV
     - 0
     - 2.070 mV (6.211 mV)
     - ±8.1 mV
   * - SG13G2
     - NMOS
     - 20.46 /V
     - 2.758 mV
     - 0.453 %
     - 1.383 mV (4.150 mV)
     - ±5.4 mV
   * - SG13G2
     - PMOS
     - 13.72 /V
     - 1.556 mV
     - 0.367 %
     - 0.789 mV (2.368 mV)
     - ±3.1 mV

The Rust test ``tests/pair_hand.rs`` makes this prediction from the model files, with the readers that ``tests/sigma_hand.rs`` uses, and compares it with a Monte Carlo of the written cells in plain ngspice. Every copy of a cell draws its own mismatch, so the test repeats both pairs, their probes and their tails 100 times in one deck on the kit's typical mismatch section, with seed 1 and one thread. It predicts for the schematic, where each device is one instance and the kit draws once over its whole area. On SKY130's NMOS that prediction is 12 % lower than the extracted one, because the kit scales the threshold draw by a geometry factor of the instance's width (1.038 for the written 16 µm device against 1.179 for a 2 µm finger). A σ from 100 samples spreads by about 7 %, and the test requires agreement within 25 %, which still catches a factor of 2. It fails when a copy's offset is missing, doubled or not a finite number, and when ngspice reports an error. The test also checks that a matched schematic reads no offset, and the 10 mV read-back given above within 2 %. The whole test took 32 to 38 s in two runs.

The table gives what ``cargo test --release --test pair_hand -- --nocapture`` printed on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Kit
     - Pair
     - Predicted σ, schematic
     - Monte Carlo σ, 100 copies
     - Mean
   * - SKY130
     - NMOS
     - 1.231 mV
     - 1.320 mV (+7.2 %)
     - −0.188 mV
   * - SKY130
     - PMOS
     - 2.070 mV
     - 2.264 mV (+9.4 %)
     - +0.186 mV
   * - SG13G2
     - NMOS
     - 1.389 mV
     - 1.411 mV (+1.6 %)
     - +0.159 mV
   * - SG13G2
     - PMOS
     - 0.810 mV
     - 0.764 mV (−5.7 %)
     - −0.036 mV

The sign-off runs below give a σ on the extracted netlists (the distance between mean − 3σ and mean + 3σ over six) of 1.574 mV and 1.824 mV on SKY130, against 1.399 mV and 2.070 mV predicted, and 1.249 mV and 0.761 mV on SG13G2, against 1.383 mV and 0.789 mV. All four lie within 13 % of the prediction.

SKY130
~~~~~~

The figures below come from ``signoff run signoff/primitives_sky130.toml -j 2`` on 2026-12-24 on the design of commit d0b2aa4, on the RC-extracted netlists at the three locked corners, with the offset rows at typical over 40 samples (seeds 1 to 40). The run ended ``SIGNOFF PASS``. DRC, LVS, extraction and both planted faults passed, and every row of the configuration was met. The whole run took 516 s, of which the spec check took 506 s.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
   * - ``pair_n_gm``
     - ≥ 145 µS
     - 183.74 µS
     - 164.68 µS
     - 212.75 µS
   * - ``pair_p_gm``
     - ≥ 95 µS
     - 123.92 µS
     - 109.80 µS
     - 146.14 µS

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - mean − 3σ
     - mean + 3σ
   * - ``pair_n_offset_3sigma``
     - ±5.5 mV
     - −4.765 mV
     - +4.680 mV
   * - ``pair_p_offset_3sigma``
     - ±8.1 mV
     - −5.775 mV
     - +5.172 mV

Without mismatch the extracted cells read −0.020 mV (NMOS) and +0.050 mV (PMOS) at every corner, where the schematic reads none. That is below 3 % of σ.

SG13G2
~~~~~~

The figures below come from ``signoff run signoff/primitives_sg13g2.toml -j 2`` on 2026-12-24 on the design of commit d0b2aa4, in the same way. DRC, LVS, extraction and both planted faults passed, and every row of the pair was met. The run ended ``SIGNOFF OPEN`` on the cascode mirror's two pending rows, ``cn_margin`` and ``cp_compliance`` (see the cascode mirror's note). The whole run took 169 s, of which the spec check took 158 s. The kit's own KLayout LVS (``make lvs-klayout``) matched both pairs on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_hot
     - fast_cold
   * - ``pair_n_gm``
     - ≥ 150 µS
     - 204.57 µS
     - 171.80 µS
     - 255.43 µS
   * - ``pair_p_gm``
     - ≥ 105 µS
     - 137.18 µS
     - 121.28 µS
     - 160.35 µS

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - mean − 3σ
     - mean + 3σ
   * - ``pair_n_offset_3sigma``
     - ±5.4 mV
     - −3.658 mV
     - +3.838 mV
   * - ``pair_p_offset_3sigma``
     - ±3.1 mV
     - −2.200 mV
     - +2.368 mV

Without mismatch the extracted cells read −0.008 mV (NMOS) and +0.008 mV (PMOS) at every corner.

Our own SG13G2 rule measurements (``make ihp-rules``, 2026-12-24) give ``diff_pair_n`` an LU.b margin of 17.400 µm and both pairs a wide-metal margin of 0.400 µm (M1.e, between the ring and a metal1 column). The PMOS pair has no N+ Activ outside its NWell, so LU.b has nothing to measure there.
