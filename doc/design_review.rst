Design review
=============

The design review of the architecture found twelve failures in the plan before any design work began, and a second reading of the plan against the specification found two more (DR-13 and DR-14). The plan now contains the fix for each of them. Step 3, the cascode mirrors, found two more in the plan's use of the thesis's cascode mirror and of the layout check (DR-15 and DR-16), a review of step 3's results and of the active-input mirror found DR-17 to DR-28, and the crossings of the specification's ranges found DR-29. The table gives every finding's failing case, its fix, the test or run that covers it and its state at step 5. Step numbers are those of the architecture, section Order of work.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 25 20 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - DR-1
     - serious
     - S1 joined the hold node to Mm's drain instead of the cell node. On SKY130 typical that node sits at 0.65 to 0.73 V, so Mc with its gate at vss is 0.2 to 0.3 V below threshold and carries only nanoamps. SG13G2 at slow_hot fails the same way.
     - S1 closes between the hold node and Mc's drain (the cell node), so Mm and Mc form a cascoded diode. Mc's gate is biased from a replica that keeps it saturated in both phases at every corner.
     - The sizing module's ``.op`` comparison, which checks the saturation margin of every device in both phases at all three corners.
     - Open. The .op comparison runs (tests/op_trackhold.rs), and its saturation margins of the memory cell and the mirror are listed misses, pending row ``lazymirror:study:design_review:DR-1``.
   * - DR-2
     - serious
     - With their body on vss, the bottom-plate switch and the gate pull-down cascode see the boosted node, 0.68 + 1.62 = 2.30 V at SKY130 typical. ``stress.margin_mv`` is then about −500 on SKY130 and −380 on SG13G2, and a doubler-driven charging NMOS would see about 3.6 V from gate to body.
     - A charging PMOS with its n-well on the top plate, bottom-plate transmission gates on the plain clock and a VDD-gated pull-down cascode in its own isolated p-well. Every loop device is netlisted with its body net.
     - The stress bench of the bootstrapped switch, with the locked ``stress`` row at three corners over both phases and every transition, and our ``stress.junction_mv`` row.
     - Open. The stress bench of the bootstrap loop comes in step 5, part 2, pending row ``lazymirror:study:design_review:DR-2``.
   * - DR-3
     - serious
     - A minimum SKY130 S1 (0.42 × 0.15 µm) puts about 0.29 fC on the hold node, and a half-width dummy on the plain clock absorbs only 0.16 fC. The 0.13 fC left gives 0.13 µA of pedestal at τ = 1 ns and a sampled error of 2.0 % of FS against 1.5 %.
     - S1 at minimum area with the lowest boost that settling allows, and a dummy bootstrapped in antiphase from the hold-voltage replica so that its overdrive follows S1's. After three recorded attempts above budget the cell moves to two-step (S²I) fine sampling.
     - Our ``error.pedestal_pct`` row at every corner and the locked ``sampled_error`` row, on the schematic in step 6 and after extraction in step 7.
     - Open. The pedestal row misses on the schematic of both kits (see the trackhold rows); after extraction in step 7, pending row ``lazymirror:study:design_review:DR-3``.
   * - DR-4
     - serious
     - With the bootstrap capacitor referred to the hold node, its bottom-plate switch turns off with S1 and drops about 0.34 fC on the hold node. That is 0.33 to 0.49 µA of pedestal for τ0 between 1.0 and 1.5 ns, two to three times the whole sampled-error budget, and every track start also draws charge from the hold node.
     - The capacitor and its switches are referred to the cell node side. Only S1 and its dummy touch the hold node.
     - The ``error.pedestal_pct`` and ``settling`` rows, whose benches include the track-start kick, on the switch cell, the schematic and the extracted layout.
     - Open. The pedestal and settling rows, whose benches include the track-start kick, miss on the schematic of both kits, pending row ``lazymirror:study:design_review:DR-4``.
   * - DR-5
     - serious
     - With S1's body on the hold node, the junction at S1's far terminal is forward-biased by about 0.33 V in hold at ff, 1.98 V and 85 °C. Its 1.4 nA moves 0.2 pF by 1.4 mV in 200 ns, a droop of 2 % of FS against 0.2 %. A body on the other side fails the same way at ss and 1.62 V.
     - S1 and S1b form a T-switch with one bootstrapped gate in one isolated p-well, whose body is their midpoint. During hold the midpoint is driven to a replica of the hold voltage.
     - The locked ``droop`` row at 85 °C at every corner, ff at 1.98 V included, and our ``stress.junction_mv`` row.
     - Open. The droop row at 85 C and the junction row come in step 5, part 2, pending row ``lazymirror:study:design_review:DR-5``.
   * - DR-6
     - serious
     - At 20 µm² per lower mirror device and gm/I = 12.4 /V, SKY130's threshold mismatch constant (``sw_mm_vth0`` of ``nfet_01v8``, 3.356 mV·µm, which the architecture calls ``vth0_slope``) gives σ(ΔI/I) = 1.32 %, a 3σ offset of 0.79 µA against 0.5 µA. SG13G2 gives 0.76 µA, and a 40-sample estimate spreads by about 11 %.
     - The sizing module sizes the mirror from the kits' mismatch parameters for σ ≤ 0.65 %, with the lower devices near 0.3 V of overdrive and about 25 µm² each.
     - A test that compares the sizing module's predicted σ with one sign-off Monte Carlo (step 6), and the locked ``offset`` row over 40 samples (step 7).
     - Open. The 40-sample offset row and the test of the module's predicted sigma come in step 5, part 2, pending row ``lazymirror:study:design_review:DR-6``.
   * - DR-7
     - serious
     - A SKY130 mirror sized for offset carries at least 0.6 pF on its gate node, so τ = 3.4 ns at −FS. The 10 µA step from a fixed 20 µA keep-alive leaves 52 nA after 18 ns (a droop reading of 0.52 %). On SG13G2 no overdrive meets offset, tail and the 1.08 V headroom together.
     - A tracking keep-alive Mk, a cascoded PMOS copy of Mm with its gate on the hold node, feeds the mirror during track. The hold-start step is then only the mismatch between Mk and Mm.
     - Our ``error.tail_pct`` and ``supply.compliance_mv`` rows at three corners.
     - Open. The tail row misses on the schematic of both kits; the compliance row comes in step 5, part 2, pending row ``lazymirror:study:design_review:DR-7``.
   * - DR-8
     - serious
     - The writer emitted the per-finger ``w`` with ``nf``, but both kits take ``w`` as the total width. A 1:4 SKY130 mirror of 2 µm × 2-finger units was drawn with 16 µm of gate and netlisted as 8 µm, so LVS failed and ngspice simulated half the drawn width. SG13G2's models take ``ng``, not ``nf``.
     - The writer emits fingers × finger width, with ``nf`` on SKY130 and ``ng`` on SG13G2 from the ``Kit`` trait. The layout check compares each drawn gate with the total ``w`` divided by the finger count.
     - A Rust integration test on ``simple_mirror_n1x4`` of each kit (xm2 is written ``w=16 l=1 nf=8`` on SKY130 and ``w=16u l=1u ng=8`` on SG13G2, and drawn as eight 2 µm fingers), the ``sizes`` invariant of ``lazymirror check`` on both kits, and LVS of that cell in both primitives configurations.
     - Covered on both kits.
   * - DR-9
     - moderate
     - Widening all four devices of the output mirror keeps its ratio at 1.000 and moves the output by less than 1 nA. ``spec:sampled_error`` would then pass, and the fault entry would fail CI.
     - The patch widens only the output-side lower and cascode devices in the drawing. That gives 3 µA of error at +FS (30 % of FS) and an LVS size difference, kept as two named fault entries.
     - The two ``[[fault]]`` entries (``spec:sampled_error`` and ``lvs``) on both kits.
     - Open. The two output-mirror fault entries come in step 8, pending row ``lazymirror:study:design_review:DR-9``.
   * - DR-10
     - moderate
     - The dummy and centroid rules were written on gates, and ``cap_array`` has none. A deleted dummy unit or two swapped units of different groups would pass the layout check, LVS and DRC.
     - The rules work on matched units (gate regions for MOS, top-plate shapes for MIM). A capacitor array needs a closed ring of dummy units.
     - For MOS, the check's tests that delete a dummy and a ring segment. For MIM, tests that delete a ``cap_array`` dummy unit and swap two units, both of which must fail (step 4).
     - Covered. The MIM tests (``cap_dummy_removed_fails_sizes_and_dummies``, ``cap_units_of_two_groups_swapped_fail_centroids`` in ``tests/check.rs``) run on both kits' built arrays in ``make test``.
   * - DR-11
     - serious
     - The budgets were closed at typical only, and the settling line itself summed to 20.3 ns. At slow_hot (gm about 0.84 times typical) the track-start kick needs 8.5 τ for 0.1 %, so τ0 must be at most 1.26 ns, and the plan's 1.5 ns left 0.3 dB of SFDR margin. At fast_cold the pedestal allows only 0.055 fC of net charge.
     - Each budget is closed at its binding corner (the architecture, section Budgets).
     - A test that prints the sizing module's τ0 window per corner, and the ``settling``, ``sfdr`` and ``sampled_error`` rows at three corners.
     - Open. ``lazymirror size`` closes the tau0 window at every corner, but the settling and sampled_error rows miss on the schematic and sfdr comes in step 5, part 2, pending row ``lazymirror:study:design_review:DR-11``.
   * - DR-12
     - moderate
     - Four configurations with DRC, LVS, extraction, benches at three corners, a 40-sample Monte Carlo and four faults per kit came to about 119 CPU-minutes by estimate. That is 67 minutes of wall time on two cores, against a limit of 60.
     - A time table in the plan, measured at steps 1, 6 and 7. Benches use a maximum time step set by a step-halving check, and the primitives' Monte Carlo runs at typical only.
     - ``.ci/run`` prints the elapsed time of each sign-off run, and the measured times go in the closing note of each step.
     - Open. The track-and-hold's layout runs (steps 6 and 7) have still to measure their times, pending row ``lazymirror:study:design_review:DR-12``.
   * - DR-13
     - serious
     - Every bench held the input still during hold, so a block that never holds would pass every row. The likelier fault is a hold-voltage replica taken from the input's dump branch. On SG13G2 an input step from 10 to 30 µA during hold moves that branch by about 140 mV, and 0.4 fF of coupling through the dummy switch's gate puts 0.056 fC on the hold node, the whole pedestal budget. Estimated from the plan, not simulated.
     - The ``droop`` bench steps the input to the opposite full scale just after its 20 ns reading, with the limit of 0.2 % unchanged. The replica is a diode-connected copy of Mm's operating point fed by Mk's dump branch, so it follows the held current and never the input.
     - The locked ``droop`` row with the stepped input, at every corner on the schematic (step 6) and after extraction (step 7).
     - Open. The droop bench with the input stepped during hold comes in step 5, part 2, pending row ``lazymirror:study:design_review:DR-13``.
   * - DR-14
     - serious
     - An output mirror with 4 × 25 µm² of gate (about 0.55 pF on SKY130) at 0.3 V of overdrive has gm ≈ 94 µS at 10 µA, so τ ≈ 6 ns, or 7 ns at slow_hot. After a step from 30 to 10 µA, 18 ns of track and 20 ns of hold leave the output about 0.05 µA off, 0.5 % of FS against 0.1 %. A ``settle`` bench that reads after a long hold, and ``error.tail_pct`` with its DC inputs, would both miss it. Estimated from the plan, not simulated.
     - ``settle`` reads at the end of a 20 ns hold, after the 20 ns track and after a 200 ns reference track. The settling budget holds the output mirror's own time constant to 5 ns at slow_hot, and the sizing module chooses the mirror's overdrive and area together with the offset budget.
     - The locked ``settling`` row with that reading, at three corners on the schematic (step 6) and after extraction (step 7).
     - Open. The settle bench reads at the end of a 20 ns hold, and its row misses on the schematic of both kits, pending row ``lazymirror:study:design_review:DR-14``.
   * - DR-15
     - moderate
     - The thesis found δ = 1.6 on its 0.7 µm process, so equation 2.14 gave upper devices about three times the lower ones. The kits' models give δ = 0.23 (NMOS) and 0.25 (PMOS) on SKY130 and 0.13 and 0.19 on SG13G2 (``lazymirror delta``), so the equation asks for 29, 25, 74 and 38 times. An output mirror with 25 µm² of gate per lower device would carry about 1450 µm² of cascode gate on SKY130 and 3700 µm² on SG13G2, against the block's area stretch of 5000 µm². On SG13G2 the NMOS upper device then works below threshold, where equation 2.13 does not hold, and ``tests/op_hand.rs`` reads V_DS4 = 0.251 V against the equation's 0.169 V, so the lower devices sit about 80 mV deeper in saturation than the equation intends and the output needs that much more headroom.
     - The sizing module takes the output mirror's cascode width from the compliance budget at its binding corner and from the area budget, with equation 2.14 as the upper end, and its ``.op`` comparison holds M4's saturation margin. The catalogue's ``cascode_mirror`` cells keep the equation, and their note gives the figures.
     - The sizing module's ``.op`` comparison of saturation margins (step 6), the ``supply.compliance_mv`` row and ``trackhold.area_um2``.
     - Open. The netlist's NMOS cascodes are the kits' trims at the shortest length, not the module's compliance sizing; the compliance row comes in step 5, part 2, pending row ``lazymirror:study:design_review:DR-15``.
   * - DR-16
     - minor
     - The plan's dummy invariant asks that the end units of every row belong to no netlist device and be tied off. A cascode's upper row has no strip on the rail, so its end dummies must share a strip with a cascode source, and a dummy with its channel on a signal net and its gate on the rail is a device that LVS reports as extra.
     - Such dummies are written in the netlist with source and drain on one net and the gate on a supply, so LVS matches them, and the layout check counts them as end dummies and still requires all their gate regions.
     - ``tests/check.rs``: an upper-row end dummy removed, and a netlist dummy whose gate or source is moved to a signal, on both kits.
     - Closed at step 3.
   * - DR-17
     - serious
     - A memory device of W/L 4 on SG13G2 has Vsg = 0.837 V at 30 µA and slow_hot, so the Mm-sized load holds ``iout`` at 0.243 V against a cascode compliance of 0.240 V (2.7 mV of margin against 50 mV).
     - Mm and Mk are W/L 32 on SG13G2 at L = 0.5 µm, Mc is wider, and a hold-headroom budget is closed at slow_hot and +FS.
     - The cascode mirror's ``cn_margin`` row with the module's Mm as its load, and the ``.op`` saturation margins in ``tests/op_trackhold.rs``.
     - Open. ``cn_margin`` is met (104 mV at slow_hot after extraction), but the ``.op`` saturation margins of the memory cell and the mirror are listed misses.
   * - DR-18
     - moderate
     - The switch would have been drawn in step 5, before the sizing module of step 6 gave its sizes.
     - Step 5 is the sizing module and the schematic netlist, and step 6 draws the switch at the module's sizes.
     - The architecture's order of work, which this step followed.
     - Closed at step 5.
   * - DR-19
     - serious
     - At L = 1 µm the gates of Mm and Mk alone give τ = 1.79 ns on SG13G2 and 1.50 ns on SKY130, against τ0 ≤ 1.26 ns.
     - Mm and Mk at L = 0.5 µm, with their gates, the cell node and the switch counted in C.
     - ``lazymirror size`` (τ0 1.092 ns and 1.195 ns, the track-start kick within 18 ns at slow_hot), the τ0 comparison in ``tests/op_trackhold.rs``, and the ``settling`` and ``sfdr`` rows.
     - Open. The τ0 lines close, but ``settling`` misses on both kits and ``sfdr`` comes in step 5, part 2.
   * - DR-20
     - serious
     - On SG13G2 no diode-input output mirror meets offset, its time constant and the hold headroom together.
     - An active input: a loop holds the mirror's input at the hold voltage.
     - The ``offset``, ``settling`` and ``stability`` rows and the ``.op`` headroom margins.
     - Open. Both kits use the active input, but ``settling`` and ``stability`` miss, and ``offset`` comes in part 2.
   * - DR-21
     - serious
     - The mirror's output error is (V_iout − V_in)/R_out, and the diode load holds ``iout`` far from a diode-input mirror's input (186 nA on SG13G2 at fast_cold).
     - With the active input the mirror's input sits at the replica of the hold voltage, close to the load's voltage.
     - The ``sampled_error`` row at three corners.
     - Open. ``sampled_error`` misses on the schematic of both kits (4.01 % and 10.0 % of FS at worst).
   * - DR-22
     - serious
     - The cell node's step at the start of hold couples through Cgd(Mm) onto the hold node.
     - The active input keeps the cell node at the replica in both phases, and L = 0.5 µm halves Cgd.
     - Our ``stability.step_mv`` row and ``error.pedestal_pct``.
     - Open. The step is 35 mV on SKY130 and 102 mV on SG13G2 at typical.
   * - DR-23
     - moderate
     - 25 µm² per lower device on SG13G2 gives σ(ΔI/I) = 0.78 % against 0.65 %.
     - The module sizes the lower devices from the simulated g_m/I (36.8 µm² on SKY130 and 60.2 µm² on SG13G2, σ 0.557 % and 0.613 % at typical).
     - The locked ``offset`` row over 40 samples and a test of the module's predicted σ against it.
     - Open, step 5, part 2.
   * - DR-24
     - serious
     - A loop gain below one cannot hold the cell node at the replica.
     - A DC gain of at least 25 at every corner.
     - The ``step`` row and the loop-input check of ``tests/op_trackhold.rs``.
     - Open. Neither kit's amplifier reaches 25 at every corner, and both checks miss.
   * - DR-25
     - serious
     - The loop was sized at −FS and the wrong corner, and Mr's path costs phase margin.
     - τ sized at slow_hot −FS, the phase margin at +FS with Mr's path, ``ibias`` 5 µA and Mr an eighth of Mm.
     - The ``phase_margin`` and ``supply`` rows.
     - Open. The phase margin misses on both kits (48.5° and 51.3° at worst), and ``supply`` comes in part 2.
   * - DR-26
     - serious
     - A pair's output cannot reach the lower gates at fast_cold.
     - A folded cascode with NMOS inputs.
     - The module's range check and the ``step`` row.
     - Open. Neither kit uses a folded cascode (see the track-and-hold note), the module has no model of the amplifier, and ``step`` misses.
   * - DR-27
     - serious
     - The input switch had no headroom at slow_hot and +FS.
     - No series switch in the held current's path: a split input cascode steered by its gates.
     - The ``supply.compliance_mv`` row and the ``.op`` saturation margins.
     - Open. The netlists steer the split cascodes by their gates, but the cascodes' saturation margins at slow_hot are listed misses, and ``supply.compliance_mv`` comes in part 2.
   * - DR-28
     - moderate
     - A plain diode for Mr sits 3.2 to 6.5 mV above the hold voltage.
     - Mr has its own cascode, a copy of Mc on Mc's bias.
     - The ``step`` row.
     - Open. Mr has its cascode, but ``step`` misses on both kits.
   * - DR-29
     - serious
     - SKY130's NMOS pair turned off at vrep = 0.42 V (ss, 1.62 V, −40 °C).
     - PMOS followers with MIM bypass lift its inputs.
     - The crossings' ``error`` bench.
     - Open: +FS held 43 % low there (follower headroom).

A finding is closed when its covering test or run passes in CI, and its pending row is then dropped.
