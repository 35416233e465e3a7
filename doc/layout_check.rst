Layout check
============

``lazymirror check CELL --kit KIT --dir DIR`` reads the three views that the crate wrote (GDS, LEF and SPICE) and checks the cell from its geometry, not from the Rust object that drew it. It is there for the faults that RC extraction and the benches can't see, such as a missing dummy or a ring with a gap, and for faults that LVS would show only as a long list of differences. The invariants come from the section "Layout check" of the lazymirror architecture. This note describes the check as a designer meets it, what it does not see, and the cases written for the weaknesses named when step 1 closed.

How a cell is read
------------------

The top cell must be flat and every boundary a rectangle. The check builds conductors from the kit's layer map (poly, diffusion, taps, local interconnect, metal1 and metal2, joined by contacts and vias) and splits every diffusion row into gate regions (poly over diffusion) and the source and drain pieces between them. Pin labels name their nets. An unlabelled net that only one netlist device can explain takes that device's net name, which is how internal nets and a pin with a missing label are named.

Every gate region is then given an owner:

- a netlist device, when its gate and its two pieces carry that device's gate, drain and source,
- a dummy, when its gate and both pieces are on one supply pin (a LEF pin of use power or ground, or else ``vss`` or ``vdd``),
- a stray otherwise, with the reason.

A row whose end strips are not on the rail, such as the upper row of a cascode mirror, can't end in such a dummy, because its end dummies share a strip with a cascode source. Those dummies are written in the netlist (``xd1 mid_in vss mid_in vss ...``), so that LVS finds them on both sides, and the check counts a netlist device as a dummy when its source and drain are one net and its gate is on a supply pin. Such a device must still have all its gate regions, so removing one of them fails ``sizes`` as well as ``dummies``, and it belongs to no matched group.

A MIM unit is one shape on the capacitor layer (``capm`` on SKY130, ``MIM`` on SG13G2). The plate is a conductor of its own, the top plate, joined to the top metal (met4 or TopMetal1) by the MIM via that lands on it (via3 or Vmim). A via3 that lands on met3 away from any capm joins met3 to met4 as usual. The bottom plate is the bottom-plate metal (met3 or Metal5) under the plate, and the metals above metal2 are joined by their vias as far as the layer map lists them. Each unit is then given to the netlist capacitors on its two nets, top plate first, or counted as a dummy when both plates are on supply pins. Capacitors on the same two nets are one group, because the layout can't tell them apart, and a netlist capacitor with both plates on a supply is a dummy (the capacitor arrays list their dummy units as ``xcd`` lines).

SG13G2 draws device diffusion and taps on one layer (Activ). There, a diffusion shape that no poly crosses is a tap, and everything that touches a crossed shape is device diffusion.

Every device of the netlist must use one of the kit's two core MOS models (``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``, or ``sg13_lv_nmos`` and ``sg13_lv_pmos``), which gives its polarity, or the kit's MIM capacitor (``sky130_fd_pr__cap_mim_m3_1`` or ``cap_cmim``) with two nets and only ``w`` and ``l``. A missing file, an unknown model, a line the reader does not accept or a GDS element outside the format stops the check with an error that names the cell and file, and the command exits non-zero. The check never skips a view.

Parallel instances on identical terminals (the same gate and body, drain and source in either order) are legitimate, because repeated devices are written out one by one and never with ``m=``. When they share polarity, length and finger width they are taken as one device of their summed width and fingers, reported under the joined name (``xm2a+xm2b``). When they differ in length or finger width, each gate region goes to the one instance whose length and finger width it has.

Invariants
----------

The command prints ``pass NAME`` or ``FAIL NAME: detail`` for each invariant, in this order, and ``CHECK PASS`` or ``CHECK FAIL`` last.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Invariant
     - What must hold
     - What it does not see
   * - ``pins``
     - The SPICE pin order equals the LEF pin order. Every pin has exactly one label, on metal of the top cell, and no two pins are joined.
     - Pin shapes and their layers in the LEF beyond the pin names.
   * - ``sizes``
     - Every gate region has an owner. Each device has as many gate regions as its ``nf`` (SKY130) or ``ng`` (SG13G2), all of its ``l``, all equally wide and together as wide as its ``w``. Every MIM unit lies on one bottom-plate piece and joins the nets of a netlist group, which has as many units as it lists, each drawn exactly ``w`` wide in x and ``l`` in y.
     - Implants, and whether a finger is contacted. The number of MIM vias on a plate.
   * - ``centroids``
     - Within each matched group the centroids of the members' gate regions are equal, exactly, in nm. A group holds the devices in one row, in rows that share a device, and in rows holding devices that the netlist matches: one polarity, one length and one finger width, with a shared gate (a mirror) or a shared source that is not a supply (a pair).
     - A pair drawn at different sizes, which is no group. Gradients, and the spacing of the members within the row. For MIM units, capacitor groups that share a net other than a supply (the common top plate of an array) are matched, and their units' centroids must be equal in the same way.
   * - ``dummies``
     - The first and last gate region of every row is a dummy, with the size of the row's most common device finger, on the row's finger pitch. In a cell with matched capacitor groups, every unit lies on one grid of places (by its plate's lower left corner), the grid has a place inside its outer ring, and every place of the outer ring holds a dummy unit with both plates on supplies, of the array's unit size.
     - Dummies inside a row, and the supply a dummy is tied to. Inner places of an array left empty. Capacitors in a cell that holds no matched groups need no ring of dummy units.
   * - ``ring``
     - The taps that face the outside form one piece, the ring, and every device diffusion and MIM plate lies in an area it encloses and overlaps no tap. Taps inside the ring are free, joined to it or not. An n-well that lies inside the cell's ring, such as the PMOS pair's well in the regulated mirror, must hold its own closed ring of taps around the diffusion wholly inside it.
     - Whether the ring is contacted along its length, and its implant.
   * - ``wells``
     - Every PMOS gate region lies wholly in the n-well and every NMOS one wholly outside it. A dummy takes the polarity of the devices in its row, and a row may not hold both. The body of every device is the only named net on the taps of its well, which for NMOS is every tap outside the n-well.
     - Buried wells (deep n-well, nBuLay), so an isolated p-well is taken as substrate.
   * - ``opens``
     - No piece of a device is cut off from its net, and no plate of a MIM unit lies on a net that no pin or device names. A gate region that fits exactly one device once an unlabelled piece is joined to the net it stands in for is given to that device, and the cut is reported with the terminal and net, for example "the drain of xm2 next to 2 gate regions ... is cut off from iout".
     - Opens that leave more than one device short of gate regions (see the listed miss below). Opens in routing that does not reach a device.

The dummy pitch is found from the row itself. The most common spacing between neighbouring gate centres is the pitch, and the most common position modulo that pitch is the phase (on a tie, the smaller value is taken). The end dummy must sit on the slot next to its neighbour's nearest slot. A device finger moved off the pitch is therefore a ``centroids`` finding, not a ``dummies`` one. A row whose strips alternate in width has two spacings and will be refused, which none of our cells draws.

Cases for the known weaknesses
------------------------------

Each case edits the GDS or netlist of a synthetic mirror drawn in ``tests/check.rs`` or of a cell that ``lazymirror build`` writes. A case registered with ``scenario!`` runs four times: on the synthetic cell drawn for SKY130 and for SG13G2, and on the built cell of each kit. The synthetic mirror can hold several rows side by side under shared buses, which the built cells can't, so the cases with two rows run on the synthetic cell of both kits only.

Outcome "mended" means the case showed the weakness on the check as it was (run before the mend) and passes with the mend. "Passes" means the check already behaved correctly and the case holds that.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 14

   * - No.
     - Case
     - Test
     - Outcome
   * - 1
     - PMOS mirror with its NWell shapes removed
     - ``pmos_without_nwell``
     - mended
   * - 1
     - n-well edge on the lower edge of the PMOS gates, and one grid step higher
     - ``nwell_edge_at_the_pmos_gates``
     - mended
   * - 1
     - n-well below an NMOS row ending on its gates, and one grid step higher
     - ``nwell_edge_at_the_nmos_gates``
     - mended
   * - 1
     - NMOS mirror inside an n-well
     - ``nmos_in_nwell``
     - mended
   * - 1
     - body of xm1 or xm2 moved to ``iin``, NMOS and PMOS
     - ``body_on_another_net``, ``pmos_body_on_another_net``
     - mended
   * - 1
     - xm1 or xm2 given the model of the other polarity, NMOS and PMOS
     - ``model_of_the_other_polarity``, ``pmos_model_of_the_other_polarity``
     - mended
   * - 1
     - the other kit's model, a misspelt model, and no model
     - ``unknown_or_missing_model``
     - mended (no model was already refused)
   * - 2
     - xm1 or xm2 split into two parallel instances, evenly or not, in both orders, one with drain and source swapped
     - ``device_split_in_parallel``
     - mended
   * - 2
     - parts adding up to one finger more or less, of another length, or of other finger widths
     - ``parallel_parts_that_do_not_add_up``
     - passes
   * - 2
     - parallel parts one grid step apart in length or finger width, one per row, in both orders
     - ``parallel_instances_of_other_sizes_are_told_apart``
     - mended
   * - 3
     - the via between ``iout`` and one xm2 drain removed
     - ``drain_cut_off``
     - mended
   * - 3
     - the cut between ``iin`` and one xm1 drain removed (synthetic)
     - ``input_drain_cut_off``
     - mended
   * - 3
     - a device finger ending on the gate strap, and one grid step short of it
     - ``finger_cut_off_its_gate``
     - mended
   * - 3
     - one drain of each device cut off
     - ``two_drains_cut_off``
     - listed miss
   * - 4
     - xm1 wholly in one row and xm2 wholly in another, each with its dummies, in one ring
     - ``members_in_separate_rows_fail_centroids``
     - mended
   * - 4
     - each member split evenly over two rows, and unevenly
     - ``members_shared_by_two_rows_are_compared_together``
     - passes
   * - 4
     - rows one grid step apart in finger width or length, in both orders
     - ``rows_of_other_sizes_are_other_groups``
     - passes
   * - 5
     - either end dummy one grid step off the finger pitch, outwards or inwards
     - ``dummy_off_pitch``
     - mended
   * - 5
     - either end dummy one grid step longer or shorter, on one side or both
     - ``dummy_of_another_length``
     - mended
   * - 5
     - the diffusion under either end dummy one grid step narrower or wider, NMOS and PMOS
     - ``dummy_of_another_width``, ``pmos_dummy_of_another_width``
     - mended
   * - 6
     - a tap strip inside the ring, free of it by one grid step or joined at one or both ends, NMOS and PMOS
     - ``tap_strip_inside_the_ring``, ``pmos_tap_strip_inside_the_ring``
     - mended
   * - 6
     - a tap strip outside the ring, touching it and one grid step away
     - ``tap_strip_outside_the_ring``
     - passes
   * - 7
     - poly across the ring's bottom side (a transistor on SG13G2, DRC's concern on SKY130)
     - ``poly_across_the_ring``
     - passes
   * - 7
     - a tap butted against the rail end of the row
     - ``tap_butted_to_the_row``
     - passes
   * - found
     - two neighbouring fingers of xm1 one grid step wider and narrower, total width kept
     - ``fingers_of_unequal_width``
     - mended

The library tests of the check add the cases that need no layout: the netlist groups of a mirror, a pair and a cascode whose lower and upper devices share the gate but differ in size (``mirror_pair_and_cascode_groups``, ``groups_need_one_size_and_a_shared_net``), the merging of parallel instances in both orders (``parallel_instances_merge``, ``parallel_needs_one_size_and_every_terminal``), the tie rule of the pitch (``most_common_takes_the_least_on_a_tie``), n-well cover with a gap of one grid step (``cover_has_no_gap``), and rings with inner taps, an inner ring, outer taps and an open ring closed by a strip.

The SG13G2 path (weakness 7) is run by the ``built_sg13g2`` and ``synthetic_sg13g2`` test of every scenario, by ``built_cells_pass``, ``synthetic_cells_pass`` and ``binary_exits_non_zero_on_every_failure_sg13g2``, and by the two-row tests, which each run on both kits. The synthetic SG13G2 cell is the synthetic SKY130 drawing with its local interconnect on Metal1 and its metal1 buses on Metal2, so it also exercises contacts that land on Metal1.

The cascode and regulated mirrors add four tests on the built cells of both kits: an end dummy of the cascode's upper row removed at either end (``cascode_dummy_removed_fails_sizes_and_dummies``), an upper finger one grid step off (``cascode_upper_finger_one_step_off_fails_centroids``), a netlist dummy whose gate is moved to a signal or whose source is moved to another net (``netlist_dummy_not_tied_off_fails``), and one side of the PMOS pair's ring removed in the regulated mirror (``well_ring_side_removed_fails_ring``). Each fails as named.

The capacitor arrays add four tests on both kits' built ``cap_array_1x1`` and ``cap_array_1x2x4``. Each moves or deletes every shape wholly inside a unit's area, which reaches half a gap either side of the plate and from just above the bottom-plate metal of the unit below to just above its own, so the column's tracks stay. A dummy unit deleted at a corner and in the middle of the top side fails ``sizes`` and ``dummies`` (``cap_dummy_removed_fails_sizes_and_dummies``). A unit of group 0 and one of group 1 exchanged, each re-connecting to its own group's track at the other place, fails ``centroids`` alone (``cap_units_of_two_groups_swapped_fail_centroids``). A unit of group 0 or 1 drawn one grid step narrower fails ``sizes``, and ``centroids`` because its centre moves by half a step (``cap_unit_one_grid_step_smaller_fails_sizes``). A missing GDS, LEF or SPICE file, a truncated or overwritten GDS, a capacitor line with one net, with ``m=2``, with a length that is not a number, and with a model of no kit are each an error (``cap_views_missing_or_garbled_fail``). The library tests in ``src/check/caps.rs`` add the same rules on small arrays given as letter maps, in both orders where a group is picked, and a lone capacitor that needs no ring.

Listed miss
-----------

``two_drains_cut_off`` cuts one drain of xm1 and one of xm2 off their buses. The check fails the cell, as it must, but under ``sizes`` and ``centroids`` with four stray gate regions, not under ``opens``. Each floating piece lies between two fingers that fit xm1 and xm2 alike, and both devices are short of gate regions, so nothing in the nets tells the pieces apart. Naming them needs the row pattern (which slots belong to which member) or a search over the assignments that keeps the centroids equal, and neither is a small change to the way owners are given. The test asserts that the cell fails, and that either the opens are named or ``signoff/pending`` lists ``lazymirror:check:miss:two_drains_cut_off``. Once the opens are named while the row is still listed, the test fails and asks for the row to be dropped.

Found but not written as a case
-------------------------------

- An NMOS device in an isolated p-well (the boot switch in deep n-well on SKY130, over nBuLay on SG13G2) will have its body tied to the p-well's own net, while the substrate taps outside are on ``vss``. The ``wells`` rule takes every tap outside the n-well as one substrate and will refuse that cell. The boot switch step must teach the check the buried well.
- A tap butted against device diffusion on SG13G2 is taken as part of the source piece. That is harmless for the invariants above, but the check does not see such a tap as a tap.
