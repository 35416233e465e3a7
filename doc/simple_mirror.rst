Simple current mirror
=====================

The simple mirror is the thesis's first building block (section 2.3.1). M1 is diode-connected and carries the input current, and M2 copies it with the gain (W/L)2 / (W/L)1. Its output resistance is R_o = 1/(λ·I_out) (thesis equation 2.8).

Layout
------

Both devices share one row of vertical fingers. Fingers come in pairs around a shared drain strip, and neighbouring pairs share their source strip, so every unit needs an even finger count. The pairs are placed as a palindrome (``B B A B B`` for the 1:4 mirror), which puts the centroid of both devices at the centre of the row. One dummy finger at each end has its gate, source and drain on the rail, and a closed ring of substrate taps (n-well taps for PMOS) surrounds the cell on metal1.

The gate strap and the input bus (metal1) sit above the diffusion, and the output bus is on metal2 above them. Every source strip drops on metal1 into a plate that joins the ring. An earlier version returned the sources through a local-interconnect strap, and the RC extraction showed a ratio error of 3 to 4 % from its resistance, so the plate is there to keep the source resistance of both devices small and equal.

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

Characterisation
----------------

The testbench ``tb/simple_mirror.sp`` feeds 20 µA into the 1:1 mirrors and 5 µA into the 1:4 mirror. The ratio error is read with the output forced to the input's voltage, so channel-length modulation drops out and only the layout and its wiring remain. The output resistance comes from output voltages of 0.9 V and 1.0 V from the rail. A Rust test compares the bench's output resistance of ``simple_mirror_n1x1`` at the typical corner with 1/(λ·I_out), λ being fitted to a DC sweep of a lone output device, and requires agreement within 25 %.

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

Note that on the schematic the 1:4 mirror reads a ratio error of 1.3 % at slow_hot and 1.6 % at fast_cold, against almost zero at typical. The kit's corner shift of the threshold scales with the total width of a device rather than with its finger width, so the 4 µm input and the 16 µm output are shifted slightly differently. The extracted netlist has one device per finger and does not show it.
