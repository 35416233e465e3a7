Unit-capacitor array
====================

The capacitor array holds groups of equal MIM unit capacitors whose ratio is set by their unit counts. All groups share one top plate (``top``) and each group has its own bottom plate (``b0``, ``b1`` and so on). The units sit on a full rectangular grid, every group's units are placed in point-symmetric pairs about the centre of the core, so all groups have exactly the same centroid, and the outermost ring of grid places holds dummy units with both plates on ``vss``. A closed ring of substrate taps on ``vss`` surrounds the array, as in every cell of the library.

The same two descriptions are built on SKY130 (``cap_mim_m3_1``, capm over met3, top plate by via3 to met4) and on SG13G2 (``cap_cmim``, MIM over Metal5, top plate by Vmim to TopMetal1).

.. list-table::
   :header-rows: 1

   * - Cell
     - Groups (units)
     - Core
     - Grid with dummies
   * - ``cap_array_1x1``
     - 1:1 (2, 2)
     - 2 × 2
     - 4 × 4
   * - ``cap_array_1x2x4``
     - 1:2:4 (1, 2, 4)
     - 3 × 3
     - 5 × 5

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
     - Metal (SKY130, SG13G2)
   * - ``top``
     - inout
     - top plate of every group's units
     - met2, Metal4 (bus above the array)
   * - ``b0``, ``b1``, ``b2``
     - inout
     - bottom plates of group 0, 1 and 2 (``b2`` on ``cap_array_1x2x4`` only)
     - met1, Metal3 (buses below the array)
   * - ``vss``
     - inout, ground
     - dummy units and the tap ring
     - metal1 of the ring

The ports are in this order in every view. The netlist lists every unit as its own instance, ``xc<group>_<index> top b<group>`` for the groups and ``xcd<index> vss vss`` for the dummies, with ``w`` and ``l`` of one unit and no ``m``.

Unit size
---------

Both kits get a unit of 5 µm × 5 µm. The kits' models give it these values at the typical corner.

.. list-table::
   :header-rows: 1

   * - Kit
     - Model
     - Unit capacitance
     - Mismatch of one unit (1σ)
     - Least plate
   * - SKY130
     - C = ca (w + dw)(l + dw), ca = 2.0 fF/µm², dw = 0.15 µm
     - 53.05 fF
     - 0.47 %·µm / √(5.15 µm · 5.15 µm) = 0.091 %
     - 1 µm wide (capm.1)
   * - SG13G2
     - C = CJ·A + CJSW·P, CJ = 1.5 fF/µm², CJSW = 0.04 fF/µm
     - 38.30 fF
     - 1 %·µm / √(25 µm²) = 0.20 %
     - 1.14 µm wide and 1.3 µm² (MIM.a, MIM.f)

At 5 µm a unit's random mismatch stays at 0.1 to 0.2 %, and the wiring that every unit carries (see Hand calculations) stays below a tenth of the unit. The four units of the largest group take 100 µm² of MIM, a tenth of the track-and-hold's MIM budget. A smaller unit would let the wiring grow as a share of the unit, and a larger one would spend area on matching that the ratio groups do not need.

Placement
---------

The placement routine (``placement`` in the crate's capacitor array module) counts each group's units, refuses a ratio that gives more than one group an odd count, and picks the least near-square core that holds all units, odd on both sides when a group needs the centre. The places of the core fall into orbits under the two mirror axes: the centre, pairs on an axis, and quads. The odd group takes the centre. The group with the most pairs still to place goes next, and takes the nearest free quad while it needs two pairs or more, or else the nearest free axis pair. When only quads are left, the nearest one is split into its two point-symmetric pairs. Every group thus holds point-symmetric pairs, and its centroid is the centre of the core. Places left over are inner dummies.

The two cells come out as below, top row first (``A`` is group 0, ``D`` a dummy).

.. code-block:: text

   cap_array_1x1          cap_array_1x2x4

   D D D D                D D D D D
   D A B D                D C B C D
   D B A D                D D A D D
   D D D D                D C B C D
                          D D D D D

Layout
------

Every unit is drawn alike. The plate (capm, MIM) carries its cuts (via3, Vmim) under a piece of top metal (met4 the size of the plate, TopMetal1 inset by 0.6 µm). The bottom-plate metal (met3, Metal5) encloses the plate by 0.6 µm and reaches further down, where it surrounds an island of the same metal in a hole. A tab of top metal runs from the piece down over the island and lands on it through the via below the top metal (via3 on met3 with no capm under it, TopVia1). The island, the tab and the piece all belong to the top plate, and they face only their own unit's bottom plate.

Under every column, one metal below the plates (met2, Metal4), run the same tracks in the same order: ``b0``, ``vss``, ``top``, ``vss``, ``b1``, ``b2``. The ``top`` track sits between two ``vss`` tracks. A unit's bottom plate drops one via (via2, Via4) onto its own group's track in the margin below the plate, and its island drops one via onto the ``top`` track. A dummy lands its plate on the right ``vss`` track and its island on the left one, so both its plates are on ``vss``. Moving a unit's shapes to another place therefore reconnects it to its own nets there.

The ``top`` tracks run up to a bus above the array, where the ``top`` pin is. The group tracks run down to one bus per group below the array, one metal lower (met1, Metal3), and the ``vss`` tracks end on the lower side of the tap ring. On SG13G2 that side also carries strips of Metal3 and Metal2, and each ``vss`` track lands on the ring through Via3, Via2 and Via1. The ``top`` tracks end under the lowest row of dummies and the other tracks under the highest, so that no track end of one net faces a bus of another net. An earlier drawing ran every track to the full height, and the group tracks' ends 0.3 µm below the ``top`` bus added 0.23 fF to every group whatever its size, which alone was worth −0.3 % on the 1:2:4 ratios.

The pitches follow from the rules between neighbouring units:

.. list-table::
   :header-rows: 1

   * - Kit
     - Pitch x × y
     - Rule that sets it
   * - SKY130
     - 6.94 µm × 9.06 µm
     - met3 that does not surround a plate keeps 1.34 µm from it (capm.11 as Magic reads it), in x between a plate and its neighbour's margin and in y between the margin below the island and the next plate
   * - SG13G2
     - 6.44 µm × 8.63 µm
     - Metal5 wider than 0.39 µm keeps 0.24 µm (Mn.e) between neighbouring bottom plates, in x and in y

Magic's sky130 rules keep via2 off the capm, and those of SG13G2 keep Via4 0.81 µm off the MIM (MIM.i), so the bottom-plate vias sit 0.30 µm and 0.85 µm below the plate. The kit's SG13G2 deck applies Mn.e beside any line wider than 0.195 µm, so every Metal2 to Metal5 shape of the array keeps 0.24 µm.

Testbench
---------

The testbenches ``tb/cap_array.sp`` (SKY130) and ``tb/cap_array_sg13g2.sp`` (SG13G2) drive each array's top plate with 1 V AC at half the supply and hold every bottom plate at ground through its own 0 V source. At 1 MHz the series resistance of plates and wiring is far below 1/(ωC), so each group's capacitance is C = |I|/(2πf·1 V). The ratio error of group i is 100·(C_i/(r_i·C_0) − 1) %, with r_i the group's ideal ratio. ``vss`` is held at ground, so capacitance from the top plate to the dummies and to the substrate does not count.

Hand calculations
-----------------

Capacitance per group
~~~~~~~~~~~~~~~~~~~~~

Signoff loads the SKY130 parameter files ``parameters_cap_nom``, ``parameters_cap_high`` and ``parameters_cap_low`` at typical, slow_hot and fast_cold, and SG13G2's ``cap_typ``, ``cap_wcs`` and ``cap_bcs``. The unit capacitances at the three corners are these.

.. list-table::
   :header-rows: 1

   * - Kit
     - typical
     - slow_hot
     - fast_cold
   * - SKY130
     - ca 2.00 fF/µm², dw 0.150 µm: 53.05 fF
     - ca 2.23 fF/µm², dw 0.245 µm: 61.35 fF
     - ca 1.78 fF/µm², dw 0.055 µm: 45.49 fF
   * - SG13G2
     - CJ 1.50 fF/µm²: 38.30 fF
     - CJ 1.65 fF/µm²: 42.05 fF
     - CJ 1.35 fF/µm²: 34.55 fF

SG13G2's CJSW of 0.04 fF/µm is the same at every corner. Wiring only adds capacitance, so a group's minimum is its unit count times the fast_cold unit.

The extraction adds capacitance from the top plate's wiring to the unit's own bottom plate. We estimated it from the extraction rules of the kits' Magic files, with the fringe of an edge at height h over a plane taken to fall off as (2/π)·atan(h/x) beyond a lateral distance x. Note that Magic does not see the MIM between the top metal and the bottom plate, so it counts their overlap as wiring (term 1 below), which the real plate shields.

.. list-table::
   :header-rows: 1

   * - Term
     - SKY130
     - SG13G2
   * - 1. top metal over the bottom plate
     - 84.03 aF/µm² × 25 µm² = 2.10 fF
     - 42.71 aF/µm² × 3.8 µm × 3.8 µm = 0.62 fF
   * - 2. fringe of the top metal's edge onto the plate around it
     - 70.52 aF/µm × 20 µm × 0.63 (within 0.6 µm, h = 0.39 µm) = 0.89 fF
     - 65.86 aF/µm × 15.2 µm × 0.63 (within 1.2 µm, h = 0.81 µm) = 0.63 fF
   * - 3. plate over the ``top`` track
     - 86.19 aF/µm² × 0.37 µm × 7.14 µm = 0.23 fF
     - 67.23 aF/µm² × 0.29 µm × 7.29 µm = 0.14 fF
   * - 4. fringe of the track's edges onto the plate
     - 44.43 aF/µm × 2 × 7.14 µm = 0.63 fF
     - 41.96 aF/µm × 2 × 7.29 µm = 0.61 fF
   * - 5. tab over the plate margin
     - 0.11 fF
     - 0.25 fF
   * - 6. island to the plate around its hole
     - 74.0 aF/µm / (0.40 + 0.40) µm × 3.35 µm = 0.31 fF
     - 53.13 aF/µm / (0.24 + 0.02) µm × 3.7 µm = 0.75 fF
   * - Sum per unit
     - 4.27 fF (7.0 % of the slow_hot unit)
     - 3.00 fF (7.1 % of the slow_hot unit)

The height h of SG13G2 is the TopMetal1 to Metal5 overlap capacitance read back as a plate of oxide (3.9 ε0 / 42.71 aF/µm²). Neighbouring units add at most eight times the coupling C_adj of the next paragraph, 0.51 fF (0.8 %) on SKY130 and 0.73 fF (1.7 %) on SG13G2. Each group's maximum is therefore its unit count times 1.10 times the slow_hot unit.

.. list-table::
   :header-rows: 1

   * - Row
     - Units
     - SKY130 limits
     - SG13G2 limits
   * - ``a11_c0``, ``a11_c1``, ``a124_c1``
     - 2
     - 90.9 to 135 fF
     - 69.1 to 92.6 fF
   * - ``a124_c0``
     - 1
     - 45.4 to 67.5 fF
     - 34.5 to 46.3 fF
   * - ``a124_c2``
     - 4
     - 181.9 to 270 fF
     - 138.2 to 185.1 fF

The Rust test ``tests/cap_hand.rs`` computes group 2 of ``cap_array_1x2x4`` from the plates drawn in the built cell and the typical capacitance per area and per perimeter that it reads from the kit's model files, runs ``signoff extract`` on the cell and ngspice AC on the extracted netlist, and requires both within 10 %. The hand value leaves out the wiring above, so the two differ by +7.6 % on SKY130 (212.18 fF hand, 228.32 fF extracted) and +4.8 % on SG13G2 (153.20 fF, 160.61 fF), as ``cargo test --release --test cap_hand -- --nocapture`` printed on 2026-12-24 (commit 6c49def). A factor of 2 in either the drawing or the model fails it.

Ratio error
~~~~~~~~~~~

Every unit is drawn alike and overlaps the same tracks, so wiring terms 1 to 6 scale with the unit count and cancel in the ratio. What can differ between groups is the edge environment. The top metal of a neighbouring group unit couples by fringe to a unit's bottom plate and adds to that unit's group, while a dummy neighbour's top metal is on ``vss`` and adds nothing. The largest such coupling comes from the edge of a piece, across its own margin and the gap, to the next plate.

.. list-table::
   :header-rows: 1

   * - Kit
     - Edge to the next plate
     - C_adj
     - C_adj / fast_cold unit
   * - SKY130
     - 5 µm of met4 edge, 1.34 µm away, h = 0.39 µm
     - 70.52 aF/µm × 5 µm × (2/π)·atan(0.39/1.34) = 0.064 fF
     - 0.14 %
   * - SG13G2
     - the unit above: 3.8 µm of TopMetal1 edge 3.63 µm away and 1.64 µm of tab end 0.76 µm away
     - 65.86 aF/µm × (3.8 µm × 0.140 + 1.64 µm × 0.520) = 0.091 fF
     - 0.26 %

On SG13G2 the coupling from the side (3.8 µm of edge 1.44 µm away, 0.082 fF) is a little smaller. We count the eight places around a unit, diagonals included, as full neighbours. A unit of ``cap_array_1x2x4`` then has 6 group neighbours in group 0, 3 in group 1 and 2 in group 2, so group 1's ratio error lies between −6 and +3 times C_adj over a unit, and group 2's between −6 and +2 times. In ``cap_array_1x1`` both groups see their neighbours from the same sides, and only the two diagonals differ, A's from top left and bottom right and B's from top right and bottom left, which bounds its ratio error by ±1 C_adj over a unit. The row limits are these bounds, rounded outward.

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - SKY130
     - SG13G2
   * - ``a11_ratio1``
     - ±1 C_adj
     - ±0.14 %
     - ±0.27 %
   * - ``a124_ratio1``
     - −6 to +3 C_adj
     - −0.84 to +0.42 %
     - −1.59 to +0.80 %
   * - ``a124_ratio2``
     - −6 to +2 C_adj
     - −0.84 to +0.28 %
     - −1.59 to +0.53 %

Signoff runs the rows without mismatch samples. The kits' mismatch terms of the previous section would add 0.091 % (SKY130) and 0.20 % (SG13G2) per unit at 1σ.

LVS
---

Signoff's LVS matches both cells on both kits with the dummies in the schematic. A copy of the schematics without them matched as well (``signoff run --only lvs`` on a scratch configuration of the two cells, 2026-12-24, commit 2ff7573), because signoff drops a capacitor whose two plates share a net. They stay in the netlist, so the netlist holds every drawn unit.

The kit's KLayout deck on SG13G2 (``make lvs-klayout``) drops such a shorted MIM from the extracted layout but keeps it in the schematic, so ``scripts/lvs_klayout.py`` leaves the shorted dummies out of the copy that it hands to the deck, and writes every other unit as a ``C`` line with the ``cap_cmim`` model, its ``w`` and ``l``. The deck merges parallel units of equal size into one device with ``m``. With the dummies gone, ``vss`` touches no device that the deck sees, and the script says so instead of comparing that pin. Its tests in ``tests/lvs_klayout/`` edit the built ``cap_array_1x2x4`` netlist and must fail for a unit one grid step narrower, a unit's bottom plate on the wrong group, a dummy moved onto a group and a capacitor line without its length.

The layout check (``lazymirror check``) reads each plate as a unit and checks the units' sizes against the netlist, the common centroid of the groups and the ring of dummy units on the array's outer places (see the layout check's note). Its tests delete a dummy unit, exchange units of two groups and narrow a unit by one grid step on both kits' built arrays, and each must fail.

Sign-off
--------

The figures below come from ``signoff run signoff/primitives_sky130.toml -j 2`` and ``signoff run signoff/primitives_sg13g2.toml -j 2`` on the extracted netlists (capacitance only) at the three locked corners, on 2026-12-24 at commit f35d076. DRC, LVS, the LEF check and every row of the two cells passed on both kits. The runs took 489 s and 160 s.

.. list-table::
   :header-rows: 1

   * - Kit
     - Figure
     - Limits
     - typical
     - slow_hot
     - fast_cold
   * - SKY130
     - ``a11_c0_ff``
     - 90.9 to 135
     - 114.45
     - 131.05
     - 99.33
   * - SKY130
     - ``a11_c1_ff``
     - 90.9 to 135
     - 114.45
     - 131.05
     - 99.33
   * - SKY130
     - ``a11_ratio1_err_pct``
     - ±0.14
     - −0.0009
     - −0.0008
     - −0.0011
   * - SKY130
     - ``a124_c0_ff``
     - 45.4 to 67.5
     - 57.15
     - 65.45
     - 49.59
   * - SKY130
     - ``a124_c1_ff``
     - 90.9 to 135
     - 114.31
     - 130.91
     - 99.19
   * - SKY130
     - ``a124_c2_ff``
     - 181.9 to 270
     - 228.32
     - 261.53
     - 198.08
   * - SKY130
     - ``a124_ratio1_err_pct``
     - −0.84 to +0.42
     - +0.014
     - +0.012
     - +0.016
   * - SKY130
     - ``a124_ratio2_err_pct``
     - −0.84 to +0.28
     - −0.117
     - −0.102
     - −0.134
   * - SG13G2
     - ``a11_c0_ff``
     - 69.1 to 92.6
     - 80.67
     - 88.18
     - 73.15
   * - SG13G2
     - ``a11_c1_ff``
     - 69.1 to 92.6
     - 80.66
     - 88.18
     - 73.15
   * - SG13G2
     - ``a11_ratio1_err_pct``
     - ±0.27
     - −0.0042
     - −0.0039
     - −0.0047
   * - SG13G2
     - ``a124_c0_ff``
     - 34.5 to 46.3
     - 40.20
     - 43.96
     - 36.44
   * - SG13G2
     - ``a124_c1_ff``
     - 69.1 to 92.6
     - 80.50
     - 88.02
     - 72.98
   * - SG13G2
     - ``a124_c2_ff``
     - 138.2 to 185.1
     - 160.61
     - 175.65
     - 145.58
   * - SG13G2
     - ``a124_ratio1_err_pct``
     - −1.59 to +0.80
     - +0.123
     - +0.112
     - +0.136
   * - SG13G2
     - ``a124_ratio2_err_pct``
     - −1.59 to +0.53
     - −0.114
     - −0.104
     - −0.126

The extracted wiring is the difference between a group and its units at the model's value. It comes to 4.10 fF per unit on SKY130 and 1.90 fF on SG13G2 for the centre unit of ``cap_array_1x2x4``, the same at every corner because one extraction serves all three. The hand estimate of 4.27 fF is close on SKY130 and the one of 3.00 fF is high on SG13G2, mostly in term 6, where Magic finds less between the island and the plate around it than its sidewall rule gives across a 0.24 µm gap. Both ratio errors of ``cap_array_1x2x4`` have the signs that the neighbours sharing an edge predict (2 group units beside a unit of group 0, 3 beside one of group 1 and 1 beside one of group 2), and they stay within a fifth of their bounds. The 1:1 array is within 0.005 % on both kits, as its symmetry leads us to expect.

The SG13G2 rule measurements of ``make ihp-rules`` (2026-12-24, commit 6c49def) give both cells a wide-metal margin of 0.000 µm (Mn.e on Metal3, the 0.24 µm gap between the buses, which the array keeps exactly), and LU.b has nothing to measure because the arrays have no N+ Activ. The kit's KLayout LVS (``make lvs-klayout``, same date and commit) matches both cells, ``cap_array_1x1`` with 2 devices and 3 nets and ``cap_array_1x2x4`` with 3 devices and 4 nets, after the deck merged each group's units.
