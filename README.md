# lazymirror

lazymirror is a Rust crate that draws matched-device layout primitives from typed descriptions and writes the SPICE netlist, GDS and LEF of each cell from one Rust object. It serves SKY130 at 1.8 V (`nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1`) and SG13G2 at 1.2 V (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`). The first block it builds toward is a fast current-mode track-and-hold.

Today it draws the simple current mirror of the thesis (section 2.3.1) on SKY130, as an interdigitated row of shared-drain finger pairs with a dummy finger at each end and a closed guard ring. `doc/simple_mirror.rst` describes its layout and signed-off figures, and `doc/design_review.rst` tracks the findings of the design review.

| cell | devices | ratio |
|---|---|---|
| `simple_mirror_n1x1` | `nfet_01v8`, 2 µm × 1 µm fingers, 4 per device | 1:1 |
| `simple_mirror_n1x4` | `nfet_01v8`, 2 µm × 1 µm fingers, 2 per unit | 1:4 |
| `simple_mirror_p1x1` | `pfet_01v8`, 5 µm × 1 µm fingers, 8 per device | 1:1 |

The ports are `iin iout vss` on the NMOS mirrors and `iin iout vdd` on the PMOS mirror, in that order in every view.

## Set-up

The main job writes every netlist, GDS and LEF into `build/KIT/`:

    make

The tests run the Rust tests, `make` and every sign-off run, and fail when any of them fails:

    make test

## Tools

The crate's only layout libraries are `gds21` 0.2.0 and `lef21` 0.2.0. The project also needs Rust, ngspice, Magic, Netgen, KLayout, the open PDKs under `$PDK_ROOT`, and `signoff`, the machine's sign-off command. `signoff` runs the kits' DRC, LVS, extraction and our testbenches on the extracted netlists over the locked corners. Its last line decides, and only `SIGNOFF PASS` is signed off. Items that are not met yet are listed in `signoff/pending`, which CI prints.

## Commands

    lazymirror build --kit sky130 [--out DIR]
    lazymirror check CELL --kit sky130 [--dir DIR]

`check` reads the written GDS, LEF and SPICE of a cell back and checks from the geometry that the pins agree, that the drawn gates equal the netlist, that matched centroids coincide, that every row ends in dummies and that the guard ring is closed.
