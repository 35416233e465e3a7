Track-and-hold
==============

The track-and-hold is a second-generation switched-current memory cell. A PMOS memory device Mm with a PMOS cascode Mc stores the input current on its gate, the hold node ``hn``, and an NMOS cascode output mirror with an active input copies the held current to ``iout``. The crate writes it as one netlist per kit (``build/KIT/trackhold.spice``), from the sizing module and from each kit's own part of the design. Its layout is drawn in steps 6 and 7, so every row below is measured on the schematic. At this stage the block runs on both kits at all three corners, but on SKY130 it stops tracking at low supply and cold, at the slow_cold crossing (ss, 1.62 V, −40 °C; see Weaknesses), and it misses most of its rows (see Results).

Operation
---------

The input current, 20 µA of bias plus up to ±10 µA of signal (FS = 10 µA), is drawn out of ``iin``. In track the input switch connects ``iin`` to the cell node ``cn`` (Mc's drain) and the T-switch S1, S1b joins ``cn`` to ``hn``, so Mm and Mc form a cascoded diode that carries the input. A copy Mk of Mm with its own cascode Mkc, gate on ``hn``, feeds the output mirror's input device Mi through the split cascode Mcb, so the output follows the input during track. At the end of track S1 opens first. Then ``iin`` moves to a dump diode (``dn``), Mm's current enters Mi through the other half of the split cascode, Mca, and Mk's current goes to a dump device Md through Mcd. The cascodes are steered by their gates, so no series switch carries the held current.

A loop holds the sensed node (``kd`` in track, ``cn`` in hold) near the hold voltage, so that Mm's drain does not step at the phase change. The replica Mr and Mrc, an eighth of Mm and Mc, runs at Mm's current density from a second output of the mirror (Mo2) and gives ``vrep``. ``vrep`` drives the T-switch midpoint in hold and the dummy switch's bootstrap.

The sampling switch is an NMOS T-switch in an isolated p-well whose body is the midpoint ``mid``. Its gate ``bg`` is bootstrapped from the cell node side: the capacitor ``xcb`` is charged to VDD in hold by a PMOS whose n-well is the top plate, and in track its bottom plate joins ``cn``. A dummy switch on ``hn`` is bootstrapped in antiphase from ``vrep``. The clocks ``samp`` (S1, falls first and rises last) and ``steer`` (steering) come from a non-overlap circuit on ``vddck``.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``iin``
     - input
     - the input current, 10 to 30 µA, is drawn out of this pin
   * - ``iout``
     - output
     - the held current is sunk into this pin
   * - ``ibias``
     - input
     - 5 µA reference current drawn out of this pin
   * - ``trk``
     - input
     - high in track, 25 MHz
   * - ``vdd``
     - supply
     - analog supply
   * - ``vddck``
     - supply
     - clock drivers and non-overlap logic
   * - ``vss``
     - ground
     - ground and substrate

Devices
-------

The table gives the devices that the two kits share, as ``lazymirror build`` writes them (total width, length and fingers, in µm). The source of each size is the sizing module (``size``) or the kit's design in ``src/trackhold/kits.rs`` (``kit``). The kits' bias branches, loop amplifiers, dummy bootstraps, steering switches and clocks are listed there as well. SKY130's netlist holds 121 devices and SG13G2's 126.

.. list-table::
   :header-rows: 1

   * - device
     - drain, gate, source, body
     - SKY130
     - SG13G2
     - from
     - role
   * - ``xmm``
     - md, hn, vdd, vdd
     - 20 / 0.5, 8
     - 16 / 0.5, 8
     - size
     - memory device Mm, W/L 40 and 32
   * - ``xmc``
     - cn, vbc, md, vdd
     - 40 / 0.5, 16
     - 32 / 0.5, 16
     - size
     - cascode Mc
   * - ``xmk``, ``xmkc``
     - mkd, hn, vdd, vdd and kd, vbc, mkd, vdd
     - as Mm and Mc
     - as Mm and Mc
     - size
     - tracking copy Mk and its cascode
   * - ``xmr``, ``xmrc``
     - mrd, vrep, vdd, vdd and vrep, vbc, mrd, vdd
     - 2.5 / 0.5, 1 and 5 / 0.5, 2
     - 2 / 0.5, 1 and 4 / 0.5, 2
     - size
     - replica, an eighth of Mm and Mc
   * - ``xch``
     - hn (top), vdd
     - MIM 7.77 × 7.77
     - MIM 10.04 × 10.04
     - size
     - hold capacitor, 125.5 fF and 152.8 fF
   * - ``xs1``, ``xs1b``
     - hn, bg, mid, mid and mid, bg, cn, mid
     - 0.84 / 0.15 each
     - 0.3 / 0.13 and 1 / 0.13
     - kit
     - T-switch in an isolated p-well
   * - ``xsd``
     - hn, dg, hn, mid
     - 0.65 / 0.15
     - 0.23 / 0.13
     - kit
     - dummy switch, trimmed at typical
   * - ``xsm``
     - mid, steerb, vrep, vss
     - 0.42 / 0.15
     - 0.5 / 0.13 (with a PMOS half)
     - kit
     - midpoint switch
   * - ``xcb``
     - bt (top), bb
     - MIM 5 × 5
     - MIM 6 × 6
     - kit
     - bootstrap capacitor
   * - ``xmi``, ``xmo``
     - x, g, vss, vss and y, g, vss, vss
     - 9.2 / 4, 8
     - 12.04 / 5, 8
     - size
     - output mirror's lower devices, 36.8 µm² and 60.2 µm²
   * - ``xmo2``
     - y2, g, vss, vss
     - 1.15 / 4, 1
     - 1.505 / 5, 1
     - size
     - second output for the replica, Mi/8
   * - ``xmd``
     - yd, g, vss, vss
     - 7 / 3.5
     - 4.9 / 2.45
     - kit
     - Mk's dump device in hold
   * - ``xmca``, ``xmcb``, ``xmcd``, ``xmoc``
     - cn, cga, x / kd, cgb, x / kd, cgd, yd / iout, vb, y (body vss)
     - 9.6 / 0.15, 2
     - 16.8 / 0.13, 4
     - kit
     - split input cascode, dump cascode and output cascode, W/L 64 and 129
   * - ``xmo2c``
     - vrep, vb, y2, vss
     - 1.2 / 0.15
     - 2.1 / 0.13
     - kit
     - replica cascode
   * - ``xdm``, ``xdmc``
     - dmd, dn, vdd, vdd and dn, vss or vbc, dmd, vdd
     - as Mm, 40 / 0.5, 8
     - as Mm, 8 / 0.4, 2
     - kit
     - input dump diode

Kit differences
---------------

The two kits were designed apart from one plan, so their loops differ. Each change from the plan was kept because simulation called for it.

On SKY130 the loop amplifier is an NMOS pair with PMOS current sources and triode PMOS loads returned to a level node, and an NMOS source follower (body on ``g``, 26 µA sink) drives the lower gates. The pair does not see the sensed node and ``vrep`` themselves. Each input comes from a PMOS source follower at L = 0.15 µm on 0.5 µA (``xls1``, ``xls2``, body on the source), which lifts it by a V_SG, and a 0.5 pF MIM across each follower (``xcc1``, ``xcc2``) carries the fast part of the signal. ``vrep`` is VDD less Mr's V_SG, which is large on this kit's PMOS devices, so it spans 0.42 to 0.87 V over the three corners and the four crossings of the specification's ranges. At 0.42 V (ss, 1.62 V, −40 °C) it leaves an NMOS pair no room for its V_GS and its tail sink. With the shift, the tail sits at 0.43 V or more in track at every corner and crossing (ngspice ``.op`` of the written netlist in track at 10, 20 and 30 µA, 2026-12-26). The am side's triode load is twice as wide as the ao side's, so am stays above the raised tail when a large step steers the whole tail current to that side. The gain from the sensed node to ``g`` is only 1 to 4. A replica branch fed by an eighth-width copy of Mk (``xfk``, ``xfkc``) sets the level node, so ``g`` sits where Mi carries the held current. A 0.67 pF MIM from ``g`` to ``vrep`` (``xcx``) cancels the positive feedback through Mo2 and Mr near crossover. The dummy's bootstrap runs on ``steer``, so the dummy closes only after S1 has opened, and the dump cascode's gate is on vss, because ``dn`` kicked ``vbc`` by 30 mV through it.

On SG13G2 the amplifier compares the sensed node with ``vrh``, the cell node sampled at the end of track, not with ``vrep``. That removes Mr's positive feedback from the loop. A fast pair with triode loads is ac-coupled to the follower's gate, and a nA integrator sets the follower's DC level. The sense net carries a 2.4 pF MIM, and a second delayed clock pair (``sampd``) switches the sense, reference and ``cga``/``cgd`` switches behind S1's edge. The split cascodes are turned off by pulling their gates to their sources rather than to vss.

Neither amplifier is the plan's folded cascode with a DC gain of 25. The designers found no folded cascode, lag network or flat stage that met the DC gain, a 0.1 % settling in 38 ns and 60° of phase margin at every corner with the 56 µA that the supply budget leaves (DR-24 to DR-26 stay open).

Sizing
------

The sizing module fits the square law of every device kind and length it uses at each corner from ngspice sweeps (``src/trackhold/sky130_square.txt`` and ``sg13g2_square.txt``, written by ``lazymirror size --fit`` and checked by ``make size-fit``). From the fit it sizes Mm, Mc, Mr and Mrc, the hold capacitor from τ0 and the track-start kick, and the lower mirror devices from σ(ΔI/I) ≤ 0.65 % at typical, where the offset row's mismatch samples run. ``lazymirror size --kit KIT`` prints each size and every budget line with its binding corner. On both kits 11 of 18 lines close. The loop's τ and phase margin, the pedestal, the sampled error, the output tail, the droop and the area print as ``open`` and stand in ``signoff/pending``.

.. list-table:: Budget lines that close (``lazymirror size``)
   :header-rows: 1

   * - line
     - limit
     - SKY130
     - SG13G2
     - binding corner
   * - τ0 = C/gm at 20 µA
     - ≤ 1.26 ns
     - 1.092
     - 1.195
     - typical
   * - track-start kick, 8.5 τ
     - ≤ 18 ns
     - 17.989
     - 17.997
     - slow_hot −FS
   * - HD2 = τωm/4
     - ≤ −49 dB
     - −51.6
     - −50.9
     - slow_hot
   * - σ(ΔI/I) of Mi and Mo
     - ≤ 0.65 %
     - 0.557
     - 0.613
     - typical
   * - iout compliance into the Mm load
     - ≥ 50 mV
     - 58.3
     - 57.0
     - slow_hot +FS
   * - input stack below the cell node
     - ≥ 50 mV
     - 51.4
     - 50.7
     - slow_hot +FS
   * - supply, mean at +FS
     - ≤ 150 µA
     - 143.75
     - 143.75
     - every corner

The supply line holds a planned 50 µA for the amplifier and the bias branches, not a measurement. The headroom lines are square-law margins, and the ``.op`` comparison shows that the netlists do not sit where the module puts them (see Operating points).

The switches and the NMOS cascodes are not the module's sizes. The module sizes S1 for R_on·gm ≤ 1 at slow_hot, the dummy at half of S1, and the cascodes at W/L 64 and L = 0.5 µm. With those sizes in the netlists, ``error.total_pct`` at typical was 37.8 % on SKY130 and 5.9 % on SG13G2 (``signoff sim signoff/trackhold_KIT.toml error --schematic --corner typical``, 2026-12-24). We use the kits' simulated trims instead (shortest length, SKY130 W/L 64, SG13G2 W/L 129), which brought SKY130 to 1.91 %. The module still prints its own values, with a line that names the difference.

Operating points
----------------

``tests/op_trackhold.rs`` runs ngspice ``.op`` of the written netlist at every corner, in track (``trk`` high) and in hold (``trk`` low, with ``hn`` forced to its tracked value), at −FS and +FS. It compares V_GS, V_DS, I_D, g_m and V_DS − V_DSAT of Mm, Mc, Mk, Mkc, Mr, Mrc, Mi, Mo, Mo2 and the four cascodes with the module's square-law points. The tolerances are 15 % or 50 mV for V_GS, 25 % or 60 mV for V_DS, 10 % for I_D, 35 % for g_m and 80 mV for the saturation margin. It also checks that the sensed node sits within 5 mV of ``vrep``. Every device but SG13G2's Mm, Mr and Mrc misses somewhere, and each miss is listed in ``signoff/pending`` as ``lazymirror:miss:op_trackhold:KIT:DEVICE`` with its first case. The main causes are these:

* the kits' ``vbc`` branches are not the module's bias, so Mm's V_SD is 0.36 V on SKY130 at typical where the module puts 0.59 V;
* the cascodes are the kits' trims, not the module's devices;
* SG13G2's loop references ``vrh``, so ``cn`` sits 368 mV from ``vrep`` in hold at typical.

The same test compares the module's τ0 with the time constant of the hold node after a 1 µA step at 20 µA in track at typical (63 % of the move), within 30 %. SKY130 gives 0.857 ns against 1.092 ns. SG13G2 gives 14.9 ns against 1.195 ns, because its loop, not C/gm, sets the settling, so that comparison is a listed miss.

Benches
-------

Every bench feeds the input from an ideal current source and reads ``iout`` through a 0 V source into a diode-connected PMOS sized as the module's Mm (``build/KIT/bench/mm_load.spice``, written by ``lazymirror build``), from its own supply. ``trk`` is an ideal 25 MHz clock. One deck serves both kits.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - method
   * - ``settle`` (``tb/trackhold_settle.sp``)
     - ``error_pct``, ``error_10ns_pct``
     - a 10 to 30 µA step (and back) 1 ns before a 20 ns (10 ns) track, read at the end of the next 20 ns hold, against the same reading after a 200 ns track at the same input, worst direction. 1261 ns in all.
   * - ``error`` (``tb/trackhold_error.sp``)
     - ``total_pct``, ``pedestal_pct``, ``tail_pct``
     - one run per DC input (10, 15, 20, 25, 30 µA), read at the end of the fifth hold. The pedestal is the error at 20 µA, the tail the change from 18 to 20 ns of hold.
   * - ``stability`` (``scripts/trackhold_stability.py``)
     - ``phase_margin_deg``, ``step_mv``
     - every gate on ``g`` moves to a new net, and Tian's voltage and current injections give the loop gain in track and in hold at −FS and +FS. ``step_mv`` is the largest change of ``cn`` or ``mkd`` between the settled ends of two phases.

The benches use a maximum time step of 10 ps (settle, error) and 20 ps (stability) with ``reltol`` 1e-4 (settle, error). The step-halving check was run at typical on the designers' netlists of 08:28 (SG13G2) and 08:31 (SKY130), not on the netlists of this note. There ``error`` and ``stability`` held on SG13G2, but ``error_10ns_pct`` moved by more than 5 % of its limit on SG13G2, and ``total_pct``, ``pedestal_pct`` and ``error_pct`` did on SKY130. At those figures (several percent of FS against 0.1 % to 1.5 %) the check's 5 % of the limit is a few thousandths of a percent, so the check is not met yet. The tests in ``tests/trackhold_bench/`` run each bench on a behavioural stand-in whose answer is known.

Results
-------

The figures come from ``signoff run signoff/trackhold_KIT.toml``, on the schematic: on SKY130 with ``-j 3`` on 2026-12-26 on the netlist of commit 3713214, on SG13G2 with ``-j 2`` on 2026-12-24 on the netlist of commit 8e48590, which is SG13G2's netlist today. No row is met at every corner. The SG13G2 ``error`` bench finds no operating point at fast_cold, and its ``stability`` bench none at slow_hot and fast_cold, so those rows have no value there.

.. list-table:: SKY130
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_hot
     - fast_cold
   * - ``settle.error_pct``
     - ≤ 0.1
     - 9.53
     - 17.02
     - 10.20
   * - ``settle.error_10ns_pct`` (stretch)
     - ≤ 0.1
     - 28.94
     - 42.20
     - 33.71
   * - ``error.total_pct``
     - ≤ 1.5
     - 1.67
     - 1.72
     - 4.01
   * - ``error.pedestal_pct``
     - ≤ 1.0
     - 0.39
     - 1.24
     - 2.34
   * - ``error.tail_pct``
     - ≤ 0.1
     - 0.64
     - 1.15
     - 0.78
   * - ``stability.phase_margin_deg``
     - ≥ 60
     - 55.6
     - 60.4
     - 48.5
   * - ``stability.step_mv``
     - ≤ 5
     - 24.8
     - 40.5
     - 18.4

.. list-table:: SG13G2
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_hot
     - fast_cold
   * - ``settle.error_pct``
     - ≤ 0.1
     - 8.15
     - 93.18
     - 4.15
   * - ``settle.error_10ns_pct`` (stretch)
     - ≤ 0.1
     - 22.73
     - 54.17
     - 15.13
   * - ``error.total_pct``
     - ≤ 1.5
     - 10.02
     - 6.23
     - no value
   * - ``error.pedestal_pct``
     - ≤ 1.0
     - 3.34
     - 1.83
     - no value
   * - ``error.tail_pct``
     - ≤ 0.1
     - 2.84
     - 2.56
     - no value
   * - ``stability.phase_margin_deg``
     - ≥ 60
     - 51.3
     - no value
     - no value
   * - ``stability.step_mv``
     - ≤ 5
     - 102.1
     - no value
     - no value

The SG13G2 design met ``error.total_pct`` at typical (1.29 %) and the phase margin in hold at every corner with its own sizes (Mi of 36 µm², Mc at L = 0.4 µm, Mo2 trimmed to 1.09 µm). With the module's Mi of 60 µm² and Mc at 0.5 µm it falls to the figures above. The droop and SFDR rows already fail on the SKY130 schematic, and the stress row fails on both kits' schematics (see Weaknesses). The benches of all five rows, droop, SFDR, offset, supply and stress, come in step 5, part 2.

SKY130's crossings of the specification's ranges run the shortest bench, ``error``, outside CI (``signoff run signoff/trackhold_sky130_crossings.toml -j 3``, 2026-12-26, commit 3713214):

.. list-table:: SKY130, crossings
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_cold
     - fast_hot_low
     - fast devices, slow passives
     - slow devices, fast passives
   * - ``error.total_pct``
     - ≤ 1.5
     - 1.67
     - 43.39
     - 0.54
     - 1.38
     - 2.23
   * - ``error.pedestal_pct``
     - ≤ 1.0
     - 0.39
     - 1.69
     - 0.10
     - 0.50
     - 0.53
   * - ``error.tail_pct``
     - ≤ 0.1
     - 0.64
     - 0.60
     - 0.89
     - 0.46
     - 0.63

At slow_cold the output stops at about 25.7 µA (see Weaknesses), so +FS/2 is held 6.3 % high and +FS 43.4 % low. A DC sweep in track with an ideal input (ngspice ``.op`` of the same netlist at 10, 15, 20, 25 and 30 µA, 2026-12-26) holds the output within 0.7 % of FS at ss, tt and ff devices at 1.62 V and −40, 0 and 27 °C, at 1.8 V and −40 °C and at 1.98 V and −40 °C, except at +FS at ss, 1.62 V and −40 °C (−39.9 %).

On SG13G2 only the slow_cold crossing (ss, 1.08 V, −40 °C) was run, on the ``error`` bench: it holds −FS within 0.98 % and finds no operating point from −FS/2 on. An ngspice ``.op`` in track with a nodeset on the loop's nodes (2026-12-26) puts the sensed node within 2 mV of ``vrh`` at 10, 20 and 30 µA there, with the fast pair's tail at 0.11 to 0.17 V, so that amplifier's inputs stay in range.

.. figure:: trackhold_sky130_cycle.png

   One cycle of the settle bench on SKY130 at each corner: ``iout``, ``hn`` with ``vrep``, and ``cn`` with ``kd``. Drawn by ``scripts/trackhold_waves.py`` from the waveforms that the settle bench wrote in ``signoff run signoff/trackhold_sky130.toml -j 3`` (2026-12-26, commit 3713214).

.. figure:: trackhold_sg13g2_cycle.png

   The same on SG13G2.

The plots show where the time goes. After the input step the output mirror settles over 10 to 15 ns, and ``vrep`` follows the held current only slowly. At slow_hot the cell node stays about 0.5 V above ``vrep`` through the hold after the step. In hold ``kd`` falls by 0.5 to 0.8 V, because Md sinks more than Mk sources and nothing holds Mk's dump node, and Mkc shields Mk's drain from only part of that move.

Recorded attempts
-----------------

The designers kept these attempts on their own sizes (quick decks at a 20 ps step, 2026-12-24). They are the records that the pedestal rule of the architecture asks for.

* SKY130 pedestal: three dummy trims left ``error.pedestal_pct`` above 1 % at fast_cold (2.58 % with the final trim) and the final one above it at slow_hot (1.90 %). By the architecture, the memory cell should move to two-step (S²I) fine sampling.
* SG13G2 pedestal: three dummy trims left 1.22 % at slow_hot, against −0.17 % at typical and −0.75 % at fast_cold.
* SKY130 loop: a 10 nA servo integrating the sensed node onto 0.5 pF gave a DC gain above 25 but latched at slow_hot with Mi in triode (``error.total_pct`` 131 %). A high-gain stage with a lag network left a slow closed-loop pole with several percent of a 20 µA step after 38 ns.
* SKY130 output at slow_cold: the loop's NMOS follower (60 µm × 0.15 µm on 26 µA) was made twice as wide, four times as wide, twice as wide on three quarters of its current and twice as wide on half of it, each with the level-shifted inputs and equal triode loads (own ``error`` bench runs at the three corners and at the crossings, 2026-12-26). Its V_GS at ss and −40 °C fell by 26 to 49 mV, and slow_cold's ``error.total_pct`` fell from 42 % to 5.0 to 7.5 %, but the loop rang: ``error.total_pct`` rose to 2.7 to 16 % at the other corners, against 0.6 to 4.3 % before. With the final, unequal triode loads, twice as wide, twice as wide on three quarters of the current and the same width on half of it gave 7.3 to 7.9 % at slow_cold and 3.4 to 11 % at the other corners.
* SG13G2 loop: a lag network with a gain near 1 at crossover left the sensed node off for microseconds after a step and railed ``kd`` and ``cn``. The ac-coupled stage with its integrator replaced it.

Weaknesses
----------

* Both bootstrap loops overstress their devices (up to 2.3 V on SKY130 and 1.51 V on SG13G2 across the charging PMOS) and forward-bias junctions by up to 0.73 V in the designers' quick runs. At hold start the gate pull-down starts before the top-plate switch opens. The stress bench of part 2 will measure it.
* The operating point of both designs is fragile. SG13G2 needs a nodeset on the follower gate in the designers' decks, and the benches find no operating point at some corners. SKY130 has latch states at power-up with ``g`` at 0.
* Mk's dump node ``kd`` floats in hold (see the plots).
* On SKY130 at ss, 1.62 V and −40 °C the NMOS follower that drives the lower gates tops out at ``g`` = 0.90 V: ``ao`` rises to 50 mV below VDD, and the follower needs 0.67 V of V_GS on its 26 µA. Mi needs 0.93 V for 30 µA there, so the output stops at about 25.7 µA, and the crossings' ``sampled_error`` row misses by 43 % of FS. A wider follower or a smaller current, the two ways to lower that V_GS, made the loop ring (see Recorded attempts).
* SG13G2's fast pair has little headroom at its slow_cold crossing: its tail sits at 0.11 V at +FS.
