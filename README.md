# lazymirror

lazymirror is a Rust crate that draws matched-device layout primitives from typed descriptions and writes the SPICE netlist, GDS and LEF of each cell from one Rust object. It serves SKY130 at 1.8 V (`nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1`) and SG13G2 at 1.2 V (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`). The first block it builds toward is a fast current-mode track-and-hold.

Today it draws three mirror families, a differential pair and a capacitor array on both kits, from one description per cell, each with end dummies on every row and a closed guard ring:

- the simple current mirror of the thesis (section 2.3.1), an interdigitated row of shared-drain finger pairs (`doc/simple_mirror.rst`);
- the thesis's accurate compact cascode mirror (section 2.3.1), a common-centroid lower pair and an upper pair of (1+δ)²/δ² times their W/L, with δ fitted from the kit's models (`doc/cascode_mirror.rst`);
- the survey's regulated-cascode mirror with active feedback (section 2.4, Fig. 5b), whose feedback current I_K = I_IN/κ is copied from the input through a PMOS pair in its own well and ring (`doc/regulated_mirror.rst`);
- an NMOS and a PMOS differential pair on a common source, in one common-centroid row `D A B B A A B B A D`, with rows on the input offset over 40 mismatch samples and the transconductance at a 20 µA tail (`doc/diff_pair.rst`).

It writes the track-and-hold, the block the library is for, as a schematic netlist on both kits (`build/KIT/trackhold.spice`), sized by the crate's sizing module from square-law fits of the kits' models. Its layout comes later, and on the schematic it still misses most of its rows (`doc/trackhold.rst`, `signoff/pending`).

It also draws the unit-capacitor array, 5 µm × 5 µm MIM units (`cap_mim_m3_1`, `cap_cmim`) in ratio groups with one common centroid inside a ring of dummy units (`doc/cap_array.rst`).

Each note gives the hand calculation behind every row and the figures of the sign-off runs: ratio error with the output forced and into a diode-connected load, output resistance, input voltage, compliance and the 3σ ratio error over 40 mismatch samples, for the pairs the 3σ input offset and the transconductance, and for the capacitor arrays each group's capacitance and its ratio error. `doc/design_review.rst` tracks the findings of the design review, and `doc/layout_check.rst` the layout check. Two planted layout faults (a ring side without taps, rows without end dummies) are patches in `tests/faults/` that every sign-off run applies to a copy and that the layout check must catch.

| cell | devices (SKY130, SG13G2) | ratio |
|---|---|---|
| `simple_mirror_n1x1` | `nfet_01v8`, `sg13_lv_nmos`, 2 µm × 1 µm fingers, 4 per device | 1:1 |
| `simple_mirror_n1x4` | `nfet_01v8`, `sg13_lv_nmos`, 2 µm × 1 µm fingers, 2 per unit | 1:4 |
| `simple_mirror_p1x1` | `pfet_01v8`, `sg13_lv_pmos`, 5 µm × 1 µm fingers, 8 per device | 1:1 |
| `cascode_mirror_n1x1` | `nfet_01v8`, lower 4 fingers of 1 µm × 1 µm, upper 16 fingers of 21.8 µm × 3 µm; `sg13_lv_nmos`, lower 4 fingers of 6 µm × 12 µm, upper 36 fingers of 26.5 µm × 6 µm | 1:1 |
| `cascode_mirror_p1x1` | `pfet_01v8`, `sg13_lv_pmos`, lower 4 fingers of 2 µm × 1 µm, upper 16 fingers | 1:1 |
| `regulated_mirror_n1x1` | NMOS 8 fingers of 2 µm × 1 µm for M1, M2 and M3, 2 for MA and MK (κ = 4), PMOS pair 4 fingers of 1 µm × 1 µm | 1:1 |
| `diff_pair_n` | `nfet_01v8`, `sg13_lv_nmos`, 2 µm × 1 µm fingers, 8 per device | 1:1 |
| `diff_pair_p` | `pfet_01v8`, `sg13_lv_pmos`, 2 µm × 1 µm fingers, 8 per device | 1:1 |
| `cap_array_1x1` | `cap_mim_m3_1`, `cap_cmim`, two units per group in a 2 × 2 core, 12 dummy units | 1:1 |
| `cap_array_1x2x4` | `cap_mim_m3_1`, `cap_cmim`, 1, 2 and 4 units in a 3 × 3 core, 18 dummy units | 1:2:4 |

The ports are `iin iout vss` on the NMOS mirrors, `iin iout vdd` on the PMOS mirrors, `iin iout vdd vss` on the regulated mirror, `g1 g2 d1 d2 s` followed by `vss` or `vdd` on the pairs and `top b0 b1 [b2] vss` on the capacitor arrays, in that order in every view. The hand values of the cascode mirrors' rows at every corner come from the written netlists:

    make cascode-hand

## Set-up

The main job writes every netlist, GDS and LEF into `build/KIT/`:

    make

The tests run the Rust and Python tests, `make`, the layout check of every cell, our own SG13G2 rule measurements, the kit's KLayout LVS on every SG13G2 cell, the body-effect and square-law fits and every sign-off run, and fail when any of them fails:

    make test

## Tools

The crate's only layout libraries are `gds21` 0.2.0 and `lef21` 0.2.0. The project also needs Rust, ngspice, Magic, Netgen, KLayout with its Python module (in `$PYTHON_EXE`, or else `python3`), the open PDKs `sky130A` and `ihp-sg13g2` under `$PDK_ROOT`, and `signoff`, the machine's sign-off command. `signoff` runs the kits' DRC, LVS, extraction and our testbenches on the extracted netlists over the locked corners. Its last line decides, and only `SIGNOFF PASS` is signed off. Items that are not met yet are listed in `signoff/pending`, which CI prints.

The SKY130 track-and-hold's crossings of the specification's ranges (slow and cold at low supply, fast and hot at low supply, passives against transistors) run once outside CI, on the shortest bench: `signoff run signoff/trackhold_sky130_crossings.toml -j 3`. Their open rows are in `signoff/pending` too.

Beside the sign-off runs, `make lvs-klayout` (part of `make test`) runs the kit's own KLayout LVS deck on every SG13G2 cell and compares the devices, W, L and nets extracted from its GDS with its SPICE netlist. The deck adds the fingers of a device into one W, so the script also compares each device's `ng` with the gate fingers drawn. MIM units go to the deck as `C` lines, and a unit with both plates on one net (a dummy) is left out, because the deck drops it from the layout. A cell whose layout is not drawn yet (`NO_LAYOUT` in the Makefile, now the track-and-hold) is named as not run, and the run fails if that cell has a GDS after all.

## Commands

    lazymirror build --kit KIT [--out DIR]
    lazymirror check CELL --kit KIT [--dir DIR]
    lazymirror delta --kit KIT [--out FILE]
    lazymirror size --kit KIT
    lazymirror size --fit --kit KIT [--out FILE]

KIT is `sky130` or `sg13g2`.

`check` reads the written GDS, LEF and SPICE of a cell back and checks from the geometry that the pins agree, that the drawn gates equal the netlist, that matched centroids coincide, that every row ends in dummies of its own finger size and pitch, that every guard ring is closed (a PMOS pair's own ring inside an NMOS cell too), that every device sits in the right well with its body on that well's taps, and that no device terminal is cut off from its net. `doc/layout_check.rst` describes each invariant, what it does not see, and the case written for every known weakness.

    $PYTHON_EXE scripts/ihp_rules.py FILE.gds [FILE.gds ...]

`ihp_rules.py` (run on every SG13G2 cell by `make ihp-rules`) prints the margin of each SG13G2 layout to two rules, LU.b (every part of an N+ area outside an NWell within 20 µm of a substrate tie) and the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), and the worst margin of each over all files. It exits 1 when a margin is negative and 2 when a file can't be measured. The kit's DRC deck, which `signoff` runs, checks the same rules as pass or fail only.

`delta` fits the body-effect factor δ = γ / (2√(2φF)) of the kit's NMOS and PMOS at the locked corners of the sign-off and writes the table to FILE, or to standard output. The cascode mirror sizes its upper devices from δ at typical, read with `lazymirror::kit::delta` from the committed tables `src/kit/sky130_delta.txt` and `src/kit/sg13g2_delta.txt`. The fit runs ngspice on the mirror's lower devices as the catalogue gives them (NMOS 4 × 1 µm / 1 µm on SKY130 and 4 × 6 µm / 12 µm on SG13G2, PMOS 4 × 2 µm / 1 µm) and reads V_GS at 20 µA with V_DS at the corner's supply, for V_SB from 0 to 0.4 V in 0.05 V steps. A shift of V_GS at constant current is a shift of V_T, so V_GS(V_SB) − V_GS(0) = γ (√(2φF + V_SB) − √(2φF)) is fitted by least squares, with 2φF from 0.3 V to 1.5 V in 1 mV steps. The PMOS uses magnitudes. A fit fails when it misses V_GS by more than 0.1 mV rms or when its best 2φF lies on either end of that range, and so does a run in which ngspice reports an error. `make delta` fits both kits again into `build/delta/` and fails when a table differs from the committed one. `make size-fit` does the same for the square-law tables of `size --fit`, in `build/size-fit/`. The corners are these:

| corner | SKY130 | SG13G2 |
|---|---|---|
| `typical` | `tt`, 1.80 V, 27 °C | `mos_tt`, 1.20 V, 27 °C |
| `slow_hot` | `ss`, 1.62 V, 85 °C | `mos_ss`, 1.08 V, 85 °C |
| `fast_cold` | `ff`, 1.98 V, −40 °C | `mos_ff`, 1.32 V, −40 °C |

`size --fit` fits the square law I_D = β/2 (W/L) (V_GS − V_T)² (1 + λ V_DS) to ngspice sweeps of every device kind and length that the track-and-hold uses, at each of these corners, and writes the table to FILE or to standard output. The committed tables are `src/trackhold/sky130_square.txt` and `src/trackhold/sg13g2_square.txt`, and `lazymirror::trackhold::sizing::table` reads them. A row holds V_T, β per square and λ, fitted over a window of drain current per square that covers the device's role in the block, together with g_m/I_D at five currents across that window. λ and C_gg per gate area (from the gate current at 1 MHz, because PSP through OSDI reports C_gg without the overlaps) are read at a bias that stands for the role. A fit fails when the square law misses V_GS by more than 8 mV rms over the window, when the λ line misses I_D by more than 2 % rms, when a device never reaches the top of its window, and when ngspice reports an error.

`size` reads the committed table and prints the sizes of the track-and-hold, the cascode biases vbc and vb and the settling time constant at every corner, and each line of the architecture's budget table with its value, limit, margin and binding corner. A line that needs the netlist or the loop amplifier is printed as open with its reason and counts as not closed, so `size` exits 1 until every line is closed.
