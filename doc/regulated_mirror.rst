Regulated-cascode current mirror
================================

The regulated mirror is the active-feedback cascode mirror of the survey (H. Kuntman, "New Trends in Circuit Design for Analog Signal Processing", section 2.4, Fig. 5b). M1 and M2 form a 1:1 mirror, and M3 sits on M2's drain as a cascode. The amplifier MK senses M2's drain (``mid``) and drives M3's gate (``reg``), so the loop holds ``mid`` still and multiplies the output resistance of a plain cascode by one plus the loop gain. MK's bias I_K is a copy of the input, made by MA and returned to ``reg`` by the PMOS pair MB and MC. MK then runs at M1's current density, its gate-source voltage equals M1's, and the loop holds M2's drain at M1's drain voltage at every input level. Our text copy of the survey has no figure, so the netlist was drawn from the survey's description.

The cell ``regulated_mirror_n1x1`` is built on SKY130 (``nfet_01v8``, ``pfet_01v8``) and SG13G2 (``sg13_lv_nmos``, ``sg13_lv_pmos``) from one description with the same finger sizes and counts. Its ports are ``iin iout vdd vss`` in that order in every view.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``iin``
     - input
     - the input current is sunk into this pin
   * - ``iout``
     - output
     - the output current is sunk into this pin
   * - ``vdd``
     - supply
     - MB and MC and their n-well
   * - ``vss``
     - ground
     - every NMOS source and the substrate

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Body
     - Fingers × W × L
     - Role
   * - M1 (``xm1``)
     - ``iin``
     - ``iin``
     - ``vss``
     - ``vss``
     - 8 × 2 µm × 1 µm
     - diode-connected input
   * - M2 (``xm2``)
     - ``mid``
     - ``iin``
     - ``vss``
     - ``vss``
     - 8 × 2 µm × 1 µm
     - output device
   * - M3 (``xm3``)
     - ``iout``
     - ``reg``
     - ``mid``
     - ``vss``
     - 8 × 2 µm × 1 µm
     - cascode, a follower from ``reg`` to ``mid``
   * - MK (``xmk``)
     - ``reg``
     - ``mid``
     - ``vss``
     - ``vss``
     - 2 × 2 µm × 1 µm
     - loop amplifier
   * - MA (``xma``)
     - ``kbias``
     - ``iin``
     - ``vss``
     - ``vss``
     - 2 × 2 µm × 1 µm
     - copies I_IN/κ
   * - MB (``xmb``)
     - ``kbias``
     - ``kbias``
     - ``vdd``
     - ``vdd``
     - 4 × 1 µm × 1 µm
     - PMOS diode for MA's current
   * - MC (``xmc``)
     - ``reg``
     - ``kbias``
     - ``vdd``
     - ``vdd``
     - 4 × 1 µm × 1 µm
     - returns I_K to ``reg``
   * - ``xd1``
     - ``mid``
     - ``vss``
     - ``mid``
     - ``vss``
     - 2 × 2 µm × 1 µm
     - M3's end dummies, shorted on its source

The netlist gives the total width (16 µm for M1) with ``nf`` on SKY130 and ``ng`` on SG13G2. M3's row ends in dummies whose channel sits on ``mid``, so they appear in the netlist and LVS drops them as shorted devices.

Sizing
------

The survey's three conditions are

(W/L)_A = (W/L)_K = (W/L)_1 / κ, I_K = I_IN / κ, V_GSK = V_GS1.

With κ = 4, MA and MK have 2 of M1's 8 fingers, so (W/L)_A = (W/L)_K = 4 against (W/L)_1 = 16. MA carries I_IN/κ = 5 µA at 20 µA in, MB mirrors it 1:1 into MC, and MC feeds it to MK. MK runs at M1's current density, so V_GSK = V_GS1, and the loop sets V(mid) = V_GSK, hence V_DS2 = V_DS1. M3 has M1's size.

The survey adds that matching MB and MC is then enough for I_K = I_IN/κ, that long MB and MC improve the precision further, and that the extra devices MD and ME of its Fig. 5c hold V_DSA = V_DSK = V_DS1. Our cell has neither, and the equal drain voltages are where it loses accuracy (see below).

κ = 4 saves supply current and area. The cell draws 2·I_IN/κ = 10 µA from ``vdd`` at 20 µA in, against 20 µA at κ = 2, and the loop devices take a quarter of M1's gate. The crate needs an even finger count for MA and MK, so with 8 fingers in M1 only κ = 2 and κ = 4 are possible. The costs are these:

- MK's transconductance is 1/κ of M1's, so the pole at ``reg`` (MK and MC against M3's gate) is κ times slower. The DC loop gain does not change with κ, because g_m/I and r_o·I depend on the current density only.
- MA and MK have 1/κ of M1's area, so their threshold mismatch is √κ = 2 times M1's. A threshold step δ in MK moves ``mid`` by δ, and the output by (g_ds2/I)·δ. A current error ε in I_K (from MA, MB or MC) moves ``mid`` by ε/(g_m/I)_K. With the figures below, σ(V_th) of MK is 1.98 mV on SKY130 and 1.95 mV on SG13G2, and I_K spreads by about 5 % and 3.5 %. That moves the output by less than 0.05 % (1σ) on SKY130 and about 0.2 % on SG13G2, which adds under 1 % to the predicted σ of the ratio.

The loop and its operating point
--------------------------------

If ``mid`` rises, MK draws more than MC supplies, ``reg`` falls and M3 pulls ``mid`` back down. The loop gain is A = g_mK·(r_oK ∥ r_oC), and the output resistance is

R_o = r_o2 + r_o3 + r_o2·r_o3·(g_m3·(1 + A) + g_mb3),

one plus A times a plain cascode's. At DC, V(iin) = V_GS1, V(mid) = V_GSK, V(reg) = V(mid) + V_GS3 with M3's threshold raised by the body effect (its source sits on ``mid``), and V(kbias) = VDD − V_SG,B. Every device needs its saturation voltage. MC needs VDD − V(reg) ≥ V_DS,sat,C, and the output needs V(iout) ≥ V(mid) + V_DS3, where V_DS3 is M3's drop at the highest ``reg`` that MC still holds.

The table compares the hand operating point (see Hand calculation) with the bench on the schematic netlist at its ratio point (output at 0.95 V on SKY130 and 0.55 V on SG13G2). V_DS,sat is 2I/g_m at the operating point. Both come from ``cargo test --release --test regulated_hand -- --nocapture`` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - V(iin)
     - V(reg), hand / bench
     - VDD − V(reg) against V_DS,sat,C
     - I_K, hand / bench
     - V(mid) − V(iin), hand / bench
     - A
   * - SKY130 typical
     - 0.672 V
     - 1.480 / 1.472 V
     - 0.320 against 0.210 V
     - 4.85 / 4.85 µA
     - −6.8 / −6.7 mV
     - 75
   * - SKY130 slow_hot
     - 0.661 V
     - 1.459 / 1.441 V
     - 0.161 against 0.288 V
     - 4.10 / 4.29 µA
     - −18.4 / −14.7 mV
     - 6.2
   * - SKY130 fast_cold
     - 0.693 V
     - 1.522 / 1.516 V
     - 0.458 against 0.173 V
     - 5.03 / 5.03 µA
     - −5.4 / −5.3 mV
     - 128
   * - SG13G2 typical
     - 0.317 V
     - 0.676 / 0.676 V
     - 0.524 against 0.185 V
     - 6.16 / 6.10 µA
     - +0.6 / 0.0 mV
     - 31
   * - SG13G2 slow_hot
     - 0.331 V
     - 0.712 / 0.704 V
     - 0.368 against 0.210 V
     - 5.55 / 5.51 µA
     - −6.7 / −6.8 mV
     - 26
   * - SG13G2 fast_cold
     - 0.306 V
     - 0.650 / 0.655 V
     - 0.670 against 0.159 V
     - 6.86 / 6.77 µA
     - +5.5 / +4.8 mV
     - 35

Two findings follow from this table.

On SKY130 at slow_hot, V(reg) = V_GS1 + V_GS3 is 1.46 V, which leaves MC 0.16 V against a saturation voltage of 0.29 V. MC is in triode, I_K falls 16 % below MA's current, ``mid`` sits 15 to 18 mV low and the loop gain drops from 75 to 6. The output resistance falls by a factor of ten against typical, and the ratio error more than doubles. A wider M3 (lower V_GS3) or a wider MC (lower V_DS,sat,C) would restore the headroom. This is reported and not changed here, because the cell's sizes belong to ``src/``.

On SG13G2, λ is about 0.6 /V at L = 1 µm, and neither MA nor MK works at M1's drain voltage. MA's drain is on ``kbias`` (0.55 to 0.85 V against 0.31 to 0.33 V), so I_A is 13 to 35 % above I_IN/κ, while MK's drain is on ``reg`` (0.65 to 0.71 V), so MK carries 21 to 23 % more at a given V_GS. At typical the two cancel. At slow_hot MA gains less and ``mid`` sits 6.7 mV low, and at fast_cold MA gains more and ``mid`` sits 5.5 mV high. With M2's g_ds/I of 0.63 to 0.75 /V that is −0.42 % and +0.42 % at the output. The survey's Fig. 5c, whose MD and ME hold V_DSA = V_DSK = V_DS1, is the fix.

The operating-point test ``tests/op_hand.rs`` compares I_K with the survey's I_IN/κ = 5 µA at typical. It reads MK's and MA's drain currents through 0 V sources in a copy of the schematic netlist, with the output held at two thirds of vdd (1.2 V on SKY130 and 0.8 V on SG13G2), inside the compliance, and requires I_K within ±20 %. The table gives what ``cargo test --release --test op_hand -- --nocapture`` printed on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Kit
     - I_IN/κ
     - I_A
     - I_K
     - I_K / (I_IN/κ)
   * - SKY130
     - 5 µA
     - 5.004 µA
     - 4.855 µA
     - 0.971
   * - SG13G2
     - 5 µA
     - 6.095 µA
     - 6.100 µA
     - 1.220 (listed miss)

The drain voltages are those of the schematic bench in ``tests/regulated_hand.rs`` at typical. On SKY130 MA's drain sits at V(kbias) = 0.680 V, close to M1's 0.672 V, and I_K comes out 3 % low. On SG13G2 MA's drain sits on MB's diode at 0.676 V while M1's sits at 0.317 V, and the kit's output conductance turns that difference into 22 % more current in MA, which MB and MC pass on to MK. The miss stands in the pending list as ``lazymirror:miss:op_hand:sg13g2:regulated_mirror_n1x1_ik`` and is the same drain-voltage error as in the finding above.

Layout
------

The cell stacks four rows from the bottom, each with a rail plate below it, a gate strap over its island and a channel of metal2 tracks above it. A net whose tracks lie in several channels is joined by a metal1 column right of the rows. The NMOS rows sit inside the cell's substrate ring, and the PMOS row has an n-well and a ring of its own inside it. The cell is 29.385 µm × 18.58 µm on SKY130 and 32.56 µm × 19.99 µm on SG13G2.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Gate
     - Pattern (finger pairs)
     - Drains
   * - input
     - ``iin``
     - D 1 2 1 2 A 2 1 2 1 D
     - ``iin`` (1), ``mid`` (2), ``kbias`` (A)
   * - amplifier
     - ``mid``
     - D K D
     - ``reg``
   * - cascode
     - ``reg``
     - D 3 3 3 3 D
     - ``iout``, sources on ``mid``
   * - PMOS pair, own n-well and ring
     - ``kbias``
     - D B C C B D
     - ``kbias`` (B), ``reg`` (C)

M1, M2 and MA share one interdigitated row about one centre, with MA's pair in the middle, so MA sees the same gradient as M1 and M2. Every pair shares its drain strip, neighbouring pairs share a source strip on ``vss``, and each row ends in a dummy finger. M3's dummies have their channel on ``mid`` and their gate on ``vss``. The layout check (``lazymirror check``) reads the cell back with its seven invariants, and the cell is DRC- and LVS-clean on both kits in the sign-off runs below.

Characterisation
----------------

The testbenches ``tb/regulated_mirror.sp`` (SKY130) and ``tb/regulated_mirror_sg13g2.sp`` (SG13G2) feed 20 µA into ``iin`` and read every output through a 0 V source. The first copy has its output forced by a B source, and the second drives a diode-connected PMOS load sized as the track-and-hold's memory device Mm (``pfet_01v8`` of 8 fingers of 5 µm × 1 µm on SKY130, ``sg13_lv_pmos`` of 4 µm × 1 µm on SG13G2).

.. list-table::
   :header-rows: 1

   * - Figure
     - What the bench does
   * - ``n1x1_ratio_err_pct``, ``n1x1_ratio_pct``
     - output forced to 0.95 V (SKY130) or 0.55 V (SG13G2), absolute and signed error against 20 µA
   * - ``n1x1_in_v``
     - V(iin) at that point
   * - ``n1x1_diode_err_pct``, ``n1x1_load_v``
     - absolute error into the PMOS load, and the load's voltage
   * - ``n1x1_rout_mohm``
     - 0.1 V over the change of output current between 0.9 V and 1.0 V (SKY130) or 0.5 V and 0.6 V (SG13G2)
   * - ``n1x1_compliance_v``
     - the output swept from 0 V to the load's voltage in 500 steps (1.2 to 1.6 mV), and the last crossing of the 0.1 % band about the current at the top, interpolated
   * - ``n1x1_at_input_err_pct``
     - output forced to the input's voltage, printed only

The simple mirror reads its ratio with the output at the input's voltage. The regulated mirror cannot work there, because ``mid`` is already at the input's voltage and M3 has no drain voltage left. The loop then rails (``reg`` near the supply), M3 drops 10 to 40 mV in triode and the output reads 0.1 to 1.1 % low (``n1x1_at_input_err_pct``). Its ratio is therefore read inside the compliance, where the loop holds V_DS2 = V_DS1 at any output voltage, and at the middle of the output-resistance window so that one hand operating point serves both rows. The bench prints the error at the input's voltage for comparison, with no row.

I_K is read in the hand-calculation test only, through a 0 V source that the test puts on MK's drain in a copy of the schematic netlist. The extracted netlist renumbers its devices, so the bench itself cannot reach MK.

Hand calculation
----------------

The Rust test ``tests/regulated_hand.rs`` builds the netlists with ``lazymirror build``, takes every device's model and size from the netlist of ``regulated_mirror_n1x1`` by its nets and the load's from the bench, and runs two ngspice decks at each corner on the kit's corner models. ``tests/cases/regulated_devices.sp`` biases lone copies of every device at the hand operating point: M1 and MB as diodes set V(iin) and V(kbias), and M3 with its source on V(iin), its drain on the bench's ratio point and its drain current held at 20 µA sets V(reg). Each other device is a copy with its terminals on those voltages, and a 2 mV step on one terminal gives its conductance. ``tests/cases/regulated_edge.sp`` then places M3 and M2 at the edge of the loop's range. The test prints every value below and requires the bench on the schematic to agree with the hand values at every corner: the input voltage within 2 mV, the signed ratio error within 0.1 %, the output resistance within a factor of 1.5, the compliance within 20 mV and I_K within 5 %. A change of size in ``src/`` therefore only needs the test to be run again, and its output gives each row's limit by the rules below. The cascode mirror's body-effect factor does not enter this cell, whose M3 has M1's size.

**Ratio.** MA carries I_A at V_DS = V(kbias), MC carries I_A times its own current over MB's at V_DS = VDD − V(reg), and MK must carry that at V_DS = V(reg). MK's gate, and so ``mid``, moves from V(iin) by

ΔV = ln(I_C / I_MK) / (g_m/I)_K, with I_C = I_A · I_MC / I_MB,

where I_MK is MK's current at V_GS1 and I_MC is MC's with MB's gate voltage. The output moves by (g_ds2/I)·ΔV, which is the hand ratio error. The limit adds the 0.5 % that the simple mirror keeps for its extracted wiring to the worst corner, rounded up to two figures.

**Output resistance.** R_o from the formula above with g_m3, g_mb3, g_ds3, g_ds2, g_mK, g_dsK and g_dsC of the lone copies at the ratio point. The limit is 0.8 times the least corner, rounded down to two figures, as for the simple mirror.

**Compliance.** The band of 0.1 % allows ``mid`` to fall by Δmid = 0.001·I/g_ds2 (8 to 9 mV on SKY130, 1.3 to 1.6 mV on SG13G2). The loop holds ``mid`` within Δmid while ``reg`` rises, until MC's current has fallen, and MK's risen with its drain voltage, by (g_m/I)_K·Δmid in all. A sweep of MC's and MK's drains together gives that highest ``reg``. M3 with its gate there, its source on V(mid) − Δmid and 0.1 % less current gives the lowest output voltage, the edge. When the load's voltage lies above the edge the compliance is the edge. When it lies below, the loop has already lost its hold at the load's voltage, M3 sits in triode, and the output moves with M2's drain alone, so the compliance is the load's voltage less Δmid. The limit is the greatest corner plus 20 mV, rounded up to 10 mV, as an allowance for the first-order treatment of the loop near its edge.

**Diode load.** Above the edge the error is the ratio error plus the change of output voltage over R_o. Below it, M2 and M3 are placed in series with M3's gate at the highest ``reg`` and the output on the load's voltage. The railed loop drives ``reg`` higher than that, so this overstates M3's drop, and the hand value bounds the error from above. The limit adds the 0.5 % wiring allowance to the worst corner, rounded up to two figures.

**Input voltage.** V(iin) is M1's V_GS at 20 µA. The limits widen the range over the corners by 10 mV on each side, rounded out to 10 mV, for the source wiring of the extracted layout (10 mV is 500 Ω at 20 µA).

.. list-table::
   :header-rows: 1

   * - Kit
     - Row
     - Typical
     - slow_hot
     - fast_cold
     - Limit
   * - SKY130
     - ``rg_in_v``
     - 0.6721 V
     - 0.6613 V
     - 0.6929 V
     - 0.65 to 0.71 V
   * - SKY130
     - ``rg_ratio``
     - −0.078 %
     - −0.199 %
     - −0.068 %
     - 0.5 + 0.199 → ≤ 0.70 %
   * - SKY130
     - ``rg_diode_ratio``
     - −0.079 %
     - −1.095 % (load below the edge)
     - −0.068 %
     - 0.5 + 1.095 → ≤ 1.6 %
   * - SKY130
     - ``rg_rout``
     - 1969 MΩ
     - 182 MΩ
     - 3322 MΩ
     - 0.8 × 182 → ≥ 140 MΩ
   * - SKY130
     - ``rg_compliance``
     - 0.677 V
     - 0.587 V (load 0.596 V, edge 0.687 V)
     - 0.688 V
     - 0.688 + 0.02 → ≤ 0.71 V
   * - SG13G2
     - ``rg_in_v``
     - 0.3165 V
     - 0.3314 V
     - 0.3058 V
     - 0.29 to 0.35 V
   * - SG13G2
     - ``rg_ratio``
     - +0.044 %
     - −0.421 %
     - +0.415 %
     - 0.5 + 0.421 → ≤ 0.93 %
   * - SG13G2
     - ``rg_diode_ratio``
     - +0.039 %
     - −2.300 % (load below the edge)
     - +0.426 %
     - 0.5 + 2.300 → ≤ 2.8 %
   * - SG13G2
     - ``rg_rout``
     - 47.6 MΩ
     - 38.0 MΩ
     - 58.1 MΩ
     - 0.8 × 38.0 → ≥ 30 MΩ
   * - SG13G2
     - ``rg_compliance``
     - 0.359 V
     - 0.331 V (load 0.333 V, edge 0.376 V)
     - 0.343 V
     - 0.359 + 0.02 → ≤ 0.38 V

The edge lies at 0.68 to 0.69 V on SKY130 and 0.34 to 0.38 V on SG13G2, at least 0.2 V and 0.12 V below the output-resistance windows, which the test also requires at every corner.

The schematic bench read, at typical, slow_hot and fast_cold, a ratio error of −0.076, −0.159 and −0.067 % on SKY130 and 0.000, −0.426 and +0.356 % on SG13G2, output resistances of 1960, 212 and 3188 MΩ and 43.1, 36.4 and 54.0 MΩ, and compliances of 0.675, 0.588 and 0.688 V and 0.357, 0.332 and 0.342 V. The largest gap is the output resistance at SKY130 slow_hot, 16 % above the hand value, where MC's triode conductance sets the loop gain.

The Mm-sized load
~~~~~~~~~~~~~~~~~

The track-and-hold's memory device holds the mirror's output at its own diode voltage, 1.1 V below the supply on SKY130 and 0.70 V below it on SG13G2 at typical. At slow_hot on both kits that is below the regulated mirror's edge: 0.596 V against 0.687 V on SKY130, and 0.333 V against 0.376 V on SG13G2, where it is about the input's voltage. The loop rails, and the error into the load is about 1 % on both kits in the schematic (−0.98 % and −1.00 %). At SKY130 typical the load sits only 24 mV above the edge. The architecture's budget asks for the output to sit at least 50 mV above the mirror's need at slow_hot, so this cell into an Mm of this size meets it at neither kit's slow_hot corner nor at SKY130 typical. The rows describe the cell as it is, with the hand calculation of the railed state, and are not a target for the track-and-hold.

Mismatch
~~~~~~~~

The row ``rg_ratio_3sigma`` holds the 3σ of the signed ratio error (``n1x1_ratio_pct``, output at the ratio point) over 40 mismatch samples at typical, both tails. The prediction is made as for the simple mirror, from M1 and M2 alone: the loop holds ``mid`` at M1's voltage, so the pair works as a simple mirror with its drains matched, and the loop devices add the small terms given under Sizing. The test ``tests/sigma_hand.rs`` carries the regulated mirror as a fourth mirror, whose devices are told apart from the loop's by their nets. It reads the mismatch constants from the kit's model files, gets g_m/I of M1's and M2's fingers at 2.5 µA each from ``tests/cases/finger_gm.sp``, runs ``signoff sim CONFIG regulated --corner typical --samples 40`` and requires the prediction and the Monte Carlo σ to agree within 30 %. The limit is 1.3 times the predicted 3σ, rounded up to two figures.

The table gives what ``cargo test --release --test sigma_hand -- --nocapture`` printed on 2026-12-24 (seeds 1 to 40).

.. list-table::
   :header-rows: 1

   * - Kit
     - g_m/I
     - σ(V_th) per device (M1, M2)
     - Predicted σ (3σ)
     - Monte Carlo σ (3σ), mean
     - Limit
   * - SKY130
     - 15.56 /V
     - 0.990, 0.990 mV
     - 2.18 % (6.53 %)
     - 2.40 % (7.19 %), −0.10 %
     - 1.3 × 6.53 → ±8.5 %
   * - SG13G2
     - 16.64 /V
     - 0.975, 0.975 mV
     - 2.31 % (6.92 %)
     - 2.36 % (7.07 %), −0.23 %
     - 1.3 × 6.92 → ±9.0 %

With 8 fingers per device the spread is 1/√2 of the 4-finger simple mirror's, and g_m/I is higher at half the finger current.

SKY130
~~~~~~

The figures below come from the final sign-off run, ``signoff run signoff/primitives_sky130.toml -j 4`` on 2026-12-24 on the design of commit d39973e, on the RC-extracted netlists at the three locked corners, with the mismatch row at typical over 40 samples (seeds 1 to 40). The run ended ``SIGNOFF PASS``, with DRC, LVS, extraction and both planted faults passed for every cell and every ``[[spec]]`` row met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - slow_hot
     - fast_cold
   * - ``n1x1_ratio_err_pct``
     - ≤ 0.70 %
     - 0.107 %
     - 0.196 %
     - 0.102 %
   * - ``n1x1_diode_err_pct``
     - ≤ 1.6 %
     - 0.126 %
     - 1.04 %
     - 0.103 %
   * - ``n1x1_rout_mohm``
     - ≥ 140 MΩ
     - 1910 MΩ
     - 191 MΩ
     - 3153 MΩ
   * - ``n1x1_in_v``
     - 0.65 to 0.71 V
     - 0.6723 V
     - 0.6636 V
     - 0.6910 V
   * - ``n1x1_compliance_v``
     - ≤ 0.71 V
     - 0.676 V
     - 0.588 V
     - 0.687 V
   * - ``n1x1_load_v``
     - none
     - 0.701 V
     - 0.597 V
     - 0.793 V
   * - ``n1x1_at_input_err_pct``
     - none
     - 0.253 %
     - 0.465 %
     - 0.162 %

The mismatch row read a mean of −0.10 % and σ of 2.40 %, so mean − 3σ = −7.29 % and mean + 3σ = +7.09 % against ±8.5 %.

Extraction adds 0.03 to 0.04 % to the ratio error at every corner, from the source wiring of M1 and M2. The input voltage moves by about 2 mV at slow_hot and fast_cold and not at typical, because the kit's corner shift of the threshold scales with a device's total width, which is 16 µm in the schematic and 2 µm per finger in the extracted netlist (as for the simple mirror). The output resistance reads within 3 % of the schematic at typical and fast_cold and 10 % below it at slow_hot, where it is set by MC's triode conductance.

SG13G2
~~~~~~

The figures below come from the final sign-off run, ``signoff run signoff/primitives_sg13g2.toml -j 4`` on 2026-12-24 on the design of commit d39973e, in the same way. DRC, LVS, extraction and both planted faults passed for every cell, and every row of the regulated mirror was met. The run ended ``SIGNOFF FAIL`` on two rows of the cascode mirror alone, ``cn_margin`` and ``cp_compliance``, which now stand in the pending list (see Cascode current mirror, section SG13G2).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - slow_hot
     - fast_cold
   * - ``n1x1_ratio_err_pct``
     - ≤ 0.93 %
     - 0.019 %
     - 0.444 %
     - 0.335 %
   * - ``n1x1_diode_err_pct``
     - ≤ 2.8 %
     - 0.025 %
     - 1.03 %
     - 0.346 %
   * - ``n1x1_rout_mohm``
     - ≥ 30 MΩ
     - 43.1 MΩ
     - 36.4 MΩ
     - 54.0 MΩ
   * - ``n1x1_in_v``
     - 0.29 to 0.35 V
     - 0.3166 V
     - 0.3315 V
     - 0.3059 V
   * - ``n1x1_compliance_v``
     - ≤ 0.38 V
     - 0.357 V
     - 0.332 V
     - 0.342 V
   * - ``n1x1_load_v``
     - none
     - 0.502 V
     - 0.335 V
     - 0.680 V
   * - ``n1x1_at_input_err_pct``
     - none
     - 0.695 %
     - 1.14 %
     - 0.437 %

The mismatch row read a mean of −0.23 % and σ of 2.36 %, so mean − 3σ = −7.30 % and mean + 3σ = +6.84 % against ±9.0 %.

The extracted figures lie within 0.03 % (ratio) and 1 mV (input voltage and compliance) of the schematic. The slow_hot figures show the two findings above: the ratio error of the V_DS offset of MA and MK, and the rail into the load.
