Simple current mirror
=====================

The simple mirror is the thesis's first building block (section 2.3.1). M1 is diode-connected and carries the input current, and M2 copies it with the gain (W/L)2 / (W/L)1. Its output resistance is R_o = 1/(λ·I_out) (thesis equation 2.8).

The same three descriptions are built on SKY130 and on SG13G2, with only the kit type changed. The finger sizes are equal on both kits, so the SG13G2 cells carry the same W/L at a lower supply.

Layout
------

Both devices share one row of vertical fingers. Fingers come in pairs around a shared drain strip, and neighbouring pairs share their source strip, so every unit needs an even finger count. The pairs are placed as a palindrome (``B B A B B`` for the 1:4 mirror), which puts the centroid of both devices at the centre of the row. One dummy finger at each end has its gate, source and drain on the rail, and a closed ring of substrate taps (n-well taps for PMOS) surrounds the cell on metal1.

The gate strap and the input bus (metal1) sit above the diffusion, and the output bus is on metal2 above them. Every source strip drops on metal1 into a plate that joins the ring. An earlier version returned the sources through a local-interconnect strap, and the RC extraction showed a ratio error of 3 to 4 % from its resistance, so the plate is there to keep the source resistance of both devices small and equal.

SG13G2 has no local interconnect, so its contacts land on Metal1 directly. Every metal1 stub then crosses the gate strap on the contacts' own metal, and the strap is contacted only under the input stubs, which also makes the diode connection. The dummy gates are contacted below the diffusion, right under the Metal1 plate. The NMOS ring is a substrate tie in pSD and the PMOS ring an N+ tie in the NWell, both 0.4 µm wide. The ring keeps 0.6 µm from the device Activ because the tie's pSD must stay 0.3 µm off every NFET gate (rule pSD.j). Metal1 is spaced 0.22 µm throughout, because the ring and the plate are wider than 0.3 µm (rule M1.e).

We draw no PCell of the kit, but two of its known PCell traps have twins here. The PCells draw a finger under 0.3 µm that is no multiple of 10 nm without contacts, and the crate refuses every finger under 0.3 µm because it leaves no room for a contact. The ntap1 PCell must be drawn 1 µm wide to pass NBL.a, whereas our own N+ tie ring is 0.4 µm wide inside one rectangular NWell and is clean in the kit's full deck.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Finger W × L
     - Fingers (M1, M2)
     - Ports
   * - ``simple_mirror_n1x1``
     - ``nfet_01v8``
     - 2 µm × 1 µm
     - 4, 4
     - ``iin iout vss``
   * - ``simple_mirror_n1x4``
     - ``nfet_01v8``
     - 2 µm × 1 µm
     - 2, 8
     - ``iin iout vss``
   * - ``simple_mirror_p1x1``
     - ``pfet_01v8``
     - 5 µm × 1 µm
     - 8, 8
     - ``iin iout vdd``

On SG13G2 the devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with the same finger sizes and counts, netlisted with the total ``w`` and the finger count in ``ng``.

Characterisation
----------------

The testbenches ``tb/simple_mirror.sp`` (SKY130) and ``tb/simple_mirror_sg13g2.sp`` (SG13G2) feed 20 µA into the 1:1 mirrors and 5 µA into the 1:4 mirror. The ratio error is read with the output forced to the input's voltage, so channel-length modulation drops out and only the layout and its wiring remain. The output resistance comes from two output voltages 0.1 V apart, 0.9 V and 1.0 V from the rail on SKY130 and 0.5 V and 0.6 V on SG13G2. A Rust test (``tests/rout_hand.rs``) compares the bench's output resistance of ``simple_mirror_n1x1`` at the typical corner of each kit with 1/(λ·I_out) and requires agreement within 25 %. λ comes from a line I = I0 + g·V_DS fitted to a DC sweep of a lone output device with its gate at the diode's voltage, and it is referred to the output current at the bench's midpoint, so the hand value is 1/g. The test printed a hand value of 567.6 kΩ against 592.9 kΩ from the bench on SKY130, and 110.7 kΩ against 111.2 kΩ on SG13G2.

Ratio into a diode load
~~~~~~~~~~~~~~~~~~~~~~~

In a real circuit the output of a mirror feeds the diode-connected input of the next mirror, which holds it at its own gate voltage (thesis, section 3.2.1). Each bench therefore runs a second copy of every mirror whose output is read through a 0 V source into a diode-connected kit device of the other polarity, sized as the input device of the kit's 1:1 mirror of that polarity. The NMOS mirrors drive a PMOS of 8 fingers of 5 µm × 1 µm, and the PMOS mirror drives an NMOS of 4 fingers of 2 µm × 1 µm. The output then sits ΔV away from the input's voltage, and the ratio error grows by about ΔV/(I_out·R_o).

Each limit is the 0.5 % of the forced-voltage row plus ΔV/(I_out·R_o,min), where R_o,min is the mirror's own output-resistance floor and ΔV the largest difference over the three corners between the load's and the input's diode voltages. The voltages are the schematic operating points printed by ``signoff sim signoff/primitives_KIT.toml mirror --schematic --corner CORNER`` on 2026-12-23 (``n1x1_in_v``, ``n1x1_load_v`` and so on, measured from the mirror's rail). The sum is rounded up to two figures.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - ΔV typical
     - ΔV slow_hot
     - ΔV fast_cold
     - R_o,min
     - Limit
   * - SKY130
     - ``simple_mirror_n1x1``
     - −0.020 V
     - −0.119 V
     - +0.058 V
     - 400 kΩ
     - 0.5 + 1.49 → 2.0 %
   * - SKY130
     - ``simple_mirror_n1x4``
     - +0.029 V
     - −0.066 V
     - +0.101 V
     - 350 kΩ
     - 0.5 + 1.44 → 2.0 %
   * - SKY130
     - ``simple_mirror_p1x1``
     - −0.020 V
     - −0.120 V
     - +0.059 V
     - 1400 kΩ
     - 0.5 + 0.43 → 0.93 %
   * - SG13G2
     - ``simple_mirror_n1x1``
     - +0.385 V
     - +0.228 V
     - +0.545 V
     - 75 kΩ
     - 0.5 + 36.4 → 37 %
   * - SG13G2
     - ``simple_mirror_n1x4``
     - +0.425 V
     - +0.277 V
     - +0.577 V
     - 60 kΩ
     - 0.5 + 48.1 → 49 %
   * - SG13G2
     - ``simple_mirror_p1x1``
     - +0.394 V
     - +0.234 V
     - +0.557 V
     - 370 kΩ
     - 0.5 + 7.5 → 8.1 %

On SKY130 the two diode voltages nearly cancel, because the PMOS sits about 1.1 V below the supply and the NMOS about 0.7 V above ground. On SG13G2 the NMOS input sits at only 0.3 to 0.4 V and the PMOS diode leaves 0.6 to 0.9 V on the output, while λ is about six times SKY130's. A simple NMOS mirror that feeds a PMOS diode on SG13G2 is therefore off by 10 to 37 %, and every SG13G2 mirror that must hold its ratio into another stage needs a cascode output. The limits above describe the simple mirror as it is and are not a target for the track-and-hold.

The signoff note "decks with kit devices that are in no layout" refers to these three load devices, which belong to the bench and not to a cell.

Mismatch
~~~~~~~~

Matching is what these cells are for, so each configuration has a row on the 3σ of every mirror's signed ratio error (``n1x1_ratio_pct`` and so on, with the output at the input's voltage) over 40 mismatch samples at the typical corner. Signoff judges the mean minus 3σ against the row's minimum and the mean plus 3σ against its maximum, so both tails are held.

The kits draw mismatch per device instance, and the extracted netlists have one instance per finger, so a device of n fingers has 1/√n of a finger's spread. On SKY130 the models that signoff loads give ``nfet_01v8`` and ``pfet_01v8`` a threshold shift only. Its constant is ``sw_mm_vth0`` (3.356 mV·µm for the NMOS, 5.856 mV·µm for the PMOS) over √(W·L) of the finger, and the NMOS shift is scaled by the kit's geometry factor, 1.179 at 2 µm × 1 µm. The current-factor terms (``mulu0``, ``deltox``) are commented out in those models, and there is no parameter named ``vth0_slope``. SG13G2 draws a threshold shift (``delvto_mm``, 3.9 mV·µm NMOS, 2.2 mV·µm PMOS), a current factor (``factuo_mm``, 0.5 %·µm and 0.33 %·µm) and fixed width and length shifts (4 nm and 2 nm) on every finger.

The predicted spread of the ratio is

σ²(ΔI/I) = Σ over both devices of (g_m/I)²·σ²(V_th) + σ²(β)/β²,

with g_m/I of one finger at its current and its drain at the diode's voltage. The Rust test ``tests/sigma_hand.rs`` reads every mismatch constant from the kit's model files, gets g_m/I from an ngspice run of lone fingers (``tests/cases/finger_gm.sp``), runs ``signoff sim CONFIG mirror --corner typical --samples 40`` and requires the prediction and the Monte Carlo σ to agree within 30 %. A σ from 40 samples spreads by about 11 %, so 30 % leaves room for that spread and still catches a factor of 2. Each row's limit is 1.3 times the predicted 3σ, rounded up to two figures, so that a Monte Carlo that agrees with the prediction within the test's tolerance also meets the row.

The table gives what ``cargo test --release --test sigma_hand`` printed on 2026-12-23 (seeds 1 to 40) and the limit set from it.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - g_m/I
     - σ(V_th) per device (in, out)
     - Predicted σ (3σ)
     - Monte Carlo σ (3σ)
     - Limit
   * - SKY130
     - ``simple_mirror_n1x1``
     - 12.50 /V
     - 1.399, 1.399 mV
     - 2.47 % (7.42 %)
     - 2.93 % (8.79 %)
     - ±9.7 %
   * - SKY130
     - ``simple_mirror_n1x4``
     - 15.56 /V
     - 1.979, 0.990 mV
     - 3.44 % (10.33 %)
     - 3.02 % (9.06 %)
     - ±14 %
   * - SKY130
     - ``simple_mirror_p1x1``
     - 13.14 /V
     - 0.926, 0.926 mV
     - 1.72 % (5.16 %)
     - 1.83 % (5.49 %)
     - ±6.8 %
   * - SG13G2
     - ``simple_mirror_n1x1``
     - 13.19 /V
     - 1.379, 1.379 mV
     - 2.59 % (7.77 %)
     - 2.35 % (7.05 %)
     - ±11 %
   * - SG13G2
     - ``simple_mirror_n1x4``
     - 16.64 /V
     - 1.950, 0.975 mV
     - 3.65 % (10.94 %)
     - 3.25 % (9.74 %)
     - ±15 %
   * - SG13G2
     - ``simple_mirror_p1x1``
     - 14.77 /V
     - 0.348, 0.348 mV
     - 0.74 % (2.21 %)
     - 0.72 % (2.16 %)
     - ±2.9 %

The largest gap, +18 % on the SKY130 1:1 NMOS mirror, is 1.6 times the spread of a 40-sample estimate. A single run of 200 samples (seeds 1 to 200), made once while the test was written and not kept, read σ within 3 to 6 % of every SKY130 prediction. A 3σ of 5 to 11 % is large for a mirror, because these cells use only 4 to 40 µm² of gate per device. The track-and-hold sizes its own mirrors from the same parameters for its offset budget.

SKY130
~~~~~~

The figures below come from ``signoff run signoff/primitives_sky130.toml`` on the RC-extracted netlists at the three locked corners, on 2026-12-23, with the mismatch rows at typical over 40 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
   * - ``n1x1_ratio_err_pct``
     - ≤ 0.5 %
     - 0.163 %
     - fast_cold
   * - ``n1x4_ratio_err_pct``
     - ≤ 0.5 %
     - 0.047 %
     - fast_cold
   * - ``p1x1_ratio_err_pct``
     - ≤ 0.5 %
     - 0.049 %
     - fast_cold
   * - ``n1x1_rout_kohm``
     - ≥ 400 kΩ
     - 532 kΩ
     - fast_cold
   * - ``n1x4_rout_kohm``
     - ≥ 350 kΩ
     - 450 kΩ
     - fast_cold
   * - ``p1x1_rout_kohm``
     - ≥ 1400 kΩ
     - 1778 kΩ
     - fast_cold
   * - ``n1x1_diode_err_pct``
     - ≤ 2.0 %
     - 1.34 %
     - slow_hot
   * - ``n1x4_diode_err_pct``
     - ≤ 2.0 %
     - 1.28 %
     - fast_cold
   * - ``p1x1_diode_err_pct``
     - ≤ 0.93 %
     - 0.344 %
     - slow_hot
   * - ``n1x1_ratio_pct, 3σ``
     - ±9.7 %
     - −9.19 % (mean − 3σ)
     - typical, 40 samples
   * - ``n1x4_ratio_pct, 3σ``
     - ±14 %
     - +10.32 % (mean + 3σ)
     - typical, 40 samples
   * - ``p1x1_ratio_pct, 3σ``
     - ±6.8 %
     - −5.76 % (mean − 3σ)
     - typical, 40 samples

Note that on SKY130 the schematic of the 1:4 mirror reads a ratio error of 1.3 % at slow_hot and 1.6 % at fast_cold, against almost zero at typical. The kit's corner shift of the threshold scales with the total width of a device rather than with its finger width, so the 4 µm input and the 16 µm output are shifted slightly differently. The extracted netlist has one device per finger and does not show it.

SG13G2
~~~~~~

The SG13G2 bench reads the output near half the supply. At slow_hot that leaves 0.48 V for whatever loads the output, and every output device stays at least 0.32 V above its saturation voltage at every corner.

The ratio-error rows keep the limit of 0.5 %. With the output forced to the input's voltage and equal fingers in both devices, the schematic error is only the gate leakage drawn from the input, below 5e-4 %, so the extracted figure is set by the source wiring.

The output-resistance limits come from the same hand calculation at each corner, with the sweep deck ``tests/cases/lambda_sg13g2_sweep.sp`` run in plain ngspice on the kit's corner models and fitted over 0.35 V to 0.75 V. The PMOS values come from the same sweep of an ``sg13_lv_pmos`` pair, in an earlier form of that deck that is not kept. At L = 1 µm the SG13G2 NMOS has λ0 = g/I0 of 0.54 /V, about six times SKY130's, which is why λ is referred to the output current rather than to I0. Each limit is 0.8 times the worst corner's hand value, rounded down, to leave room for extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Hand R_o, typical
     - Hand R_o, slow_hot
     - Hand R_o, fast_cold
     - Limit
   * - ``simple_mirror_n1x1``
     - 110.7 kΩ
     - 122.1 kΩ
     - 98.6 kΩ
     - ≥ 75 kΩ
   * - ``simple_mirror_n1x4``
     - 85.0 kΩ
     - 92.1 kΩ
     - 77.3 kΩ
     - ≥ 60 kΩ
   * - ``simple_mirror_p1x1``
     - 573.3 kΩ
     - 664.6 kΩ
     - 463.2 kΩ
     - ≥ 370 kΩ

The figures below come from ``signoff run signoff/primitives_sg13g2.toml`` on the RC-extracted netlists at the three locked corners, on 2026-12-23, with the mismatch rows at typical over 40 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
   * - ``n1x1_ratio_err_pct``
     - ≤ 0.5 %
     - 0.017 %
     - fast_cold
   * - ``n1x4_ratio_err_pct``
     - ≤ 0.5 %
     - 0.0032 %
     - fast_cold
   * - ``p1x1_ratio_err_pct``
     - ≤ 0.5 %
     - 0.0018 %
     - fast_cold
   * - ``n1x1_rout_kohm``
     - ≥ 75 kΩ
     - 99.0 kΩ
     - fast_cold
   * - ``n1x4_rout_kohm``
     - ≥ 60 kΩ
     - 77.5 kΩ
     - fast_cold
   * - ``p1x1_rout_kohm``
     - ≥ 370 kΩ
     - 476 kΩ
     - fast_cold
   * - ``n1x1_diode_err_pct``
     - ≤ 37 %
     - 26.6 %
     - fast_cold
   * - ``n1x4_diode_err_pct``
     - ≤ 49 %
     - 36.5 %
     - fast_cold
   * - ``p1x1_diode_err_pct``
     - ≤ 8.1 %
     - 4.89 %
     - fast_cold
   * - ``n1x1_ratio_pct, 3σ``
     - ±11 %
     - +7.35 % (mean + 3σ)
     - typical, 40 samples
   * - ``n1x4_ratio_pct, 3σ``
     - ±15 %
     - +9.81 % (mean + 3σ)
     - typical, 40 samples
   * - ``p1x1_ratio_pct, 3σ``
     - ±2.9 %
     - −2.18 % (mean − 3σ)
     - typical, 40 samples

Planted faults
--------------

Two faults that extraction cannot see are planted as patches in ``tests/faults/``, and both configurations list them as ``[[fault]]`` entries. Signoff applies each patch to a copy of the project, rebuilds that kit's views with ``make views KITS=KIT`` and runs ``make check KITS=KIT``, which must fail and print the line in the table. Both were caught on both kits in the sign-off runs of 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Patch
     - What it breaks
     - Line the check prints
   * - ``ring_side_dropped.patch``
     - the right side of every guard ring is drawn without taps
     - ``FAIL ring: the ring is open, its taps enclose nothing``
   * - ``end_dummies_dropped.patch``
     - every row is placed without its end dummies
     - ``FAIL dummies: the first gate ... is not a tied-off dummy, it belongs to xm1``

SG13G2 rule margins
-------------------

Our script ``scripts/ihp_rules.py`` measures two SG13G2 rules on every SG13G2 layout and prints the margin of each, where the kit's deck in the sign-off only passes or fails them. LU.b asks that every point of N+ Activ outside an NWell lies within 20 µm of a substrate tie, which the script takes as contacted P+ Activ outside the NWell and off the gates. The wide-metal rules ask for 0.22 µm on Metal1 beside a line wider than 0.3 µm, 0.24 µm on Metal2 to Metal5 beside a line wider than 0.39 µm, both over a run above 1 µm, 0.6 µm where width and run pass 10 µm, and 5 µm on TopMetal2 beside a line wider than 5 µm over a run above 50 µm. Its tests in ``tests/ihp_rules/`` build small layouts from ``tests/cases/ihp_rules/`` on each side of every limit, and compare one margin of each rule with a hand calculation (20 − √(10² + 15²) = 1.972 µm for LU.b, 0.25 − 0.22 = 0.030 µm for M1.e).

The margins below were printed by ``make ihp-rules`` on 2026-12-23. The PMOS mirror has no N+ Activ outside its NWell, so LU.b has nothing to measure there and the script says so.

.. list-table::
   :header-rows: 1

   * - Cell
     - LU.b margin
     - Wide-metal margin
     - Worst wide-metal place
   * - ``simple_mirror_n1x1``
     - 17.725 µm
     - 0.370 µm
     - M1.e, ring to input bus
   * - ``simple_mirror_n1x4``
     - 17.725 µm
     - 0.400 µm
     - M1.e, ring to the last rail stub
   * - ``simple_mirror_p1x1``
     - not applicable
     - 0.370 µm
     - M1.e, ring to input bus
