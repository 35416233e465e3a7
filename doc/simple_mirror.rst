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

SKY130
~~~~~~

The figures below come from ``signoff run signoff/primitives_sky130.toml`` on the RC-extracted netlists at the three locked corners, on 2026-12-23. Mismatch was not simulated.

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

The figures below come from ``signoff run signoff/primitives_sg13g2.toml`` on the RC-extracted netlists at the three locked corners, on 2026-12-23. Mismatch was not simulated.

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
