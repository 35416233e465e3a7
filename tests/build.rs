//! Building cells from descriptions, through the library and the binary.

use std::path::PathBuf;
use std::process::Command;

use lazymirror::kit::{sg13g2, sky130, Kit, Layer, Sg13g2, Sky130};
use lazymirror::place::Style;
use lazymirror::primitives::{Matched, SimpleMirror};
use lazymirror::write;

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lazymirror-build-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn binary() -> Command {
    Command::new(env!("CARGO_BIN_EXE_lazymirror"))
}

fn refused<K: Kit>(name: &str, matched: Matched<K>, says: &str) {
    let dir = scratch(name);
    let result = SimpleMirror::new(name, matched).build().and_then(|cell| write::all(&cell, &dir));
    let error = result.expect_err(name).to_string();
    assert!(error.contains(says), "{name}: {error}");
    assert!(!dir.exists(), "{name}: a file was written");
}

#[test]
fn bad_descriptions_write_nothing() {
    let nfet = sky130::Mos::Nfet01v8;
    refused("narrow", Matched::<Sky130>::new(nfet, 415, 1000, 2, &[1, 4]), "under the sky130 minimum");
    refused("short", Matched::<Sky130>::new(nfet, 2000, 145, 2, &[1, 4]), "under the sky130 minimum");
    refused("off_grid", Matched::<Sky130>::new(nfet, 2002, 1000, 2, &[1, 4]), "off the 5 nm grid");
    refused("odd_fingers", Matched::<Sky130>::new(nfet, 2000, 1000, 3, &[1, 1]), "even finger count");
    refused("two_odd_members", Matched::<Sky130>::new(nfet, 2000, 1000, 2, &[1, 1]), "at most one member with an odd count");
    refused("three_members", Matched::<Sky130>::new(nfet, 2000, 1000, 2, &[1, 2, 2]), "two members");
    let mut common = Matched::<Sky130>::new(nfet, 2000, 1000, 2, &[1, 3]);
    common.style = Style::CommonCentroid;
    refused("common_centroid_odd", common, "at most one member with an odd count");

    let lv_nmos = sg13g2::Mos::LvNmos;
    refused("narrow_sg13g2", Matched::<Sg13g2>::new(lv_nmos, 145, 1000, 2, &[1, 4]), "under the sg13g2 minimum");
    refused("short_sg13g2", Matched::<Sg13g2>::new(lv_nmos, 2000, 125, 2, &[1, 4]), "under the sg13g2 minimum");
    refused("off_grid_sg13g2", Matched::<Sg13g2>::new(lv_nmos, 2002, 1000, 2, &[1, 4]), "off the 5 nm grid");
    refused("no_contact_room_sg13g2", Matched::<Sg13g2>::new(lv_nmos, 295, 1000, 2, &[1, 4]), "no room for a contact");
}

#[test]
fn smallest_device_builds() {
    let cell = SimpleMirror::new("least", Matched::<Sky130>::new(Sky130::NMOS, 420, 150, 2, &[1, 4])).build().unwrap();
    assert_eq!(cell.instances.len(), 2);
    let cell = SimpleMirror::new("least", Matched::<Sg13g2>::new(Sg13g2::NMOS, 300, 130, 2, &[1, 4])).build().unwrap();
    assert_eq!(cell.instances.len(), 2);
}

#[test]
fn unknown_kit_is_refused() {
    let dir = scratch("nokit");
    let output = binary().args(["build", "--kit", "nokit", "--out"]).arg(&dir).output().unwrap();
    assert!(!output.status.success());
    let text = String::from_utf8_lossy(&output.stderr);
    assert!(text.contains("unknown kit 'nokit'"), "{text}");
    assert!(!dir.exists());
}

#[test]
fn missing_kit_and_command_are_refused() {
    for args in [vec!["build"], vec![], vec!["frobnicate", "--kit", "sky130"], vec!["build", "--kit"]] {
        let output = binary().args(&args).output().unwrap();
        assert!(!output.status.success(), "{args:?}");
        assert!(!output.stderr.is_empty(), "{args:?}");
    }
}

/// Gate regions of the top cell as (x0, y0, x1, y1), from poly over diffusion. Only the device
/// diffusion is crossed by poly, so a ring drawn on the same layer adds nothing.
fn gates(gds: &std::path::Path, diff: Layer, poly: Layer) -> Vec<(i32, i32, i32, i32)> {
    let library = gds21::GdsLibrary::load(gds).unwrap();
    let rects = |layer: (i16, i16)| -> Vec<(i32, i32, i32, i32)> {
        library.structs[0]
            .elems
            .iter()
            .filter_map(|element| match element {
                gds21::GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer => {
                    let xs = b.xy.iter().map(|p| p.x);
                    let ys = b.xy.iter().map(|p| p.y);
                    Some((xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?))
                }
                _ => None,
            })
            .collect()
    };
    let mut found = Vec::new();
    for d in rects(diff) {
        for p in rects(poly) {
            let (x0, y0, x1, y1) = (d.0.max(p.0), d.1.max(p.1), d.2.min(p.2), d.3.min(p.3));
            if x0 < x1 && y0 < y1 {
                found.push((x0, y0, x1, y1));
            }
        }
    }
    found
}

/// DR-8: 2 um x 2-finger units at 1:4, so xm2 is 16 um in eight fingers.
fn ratioed_mirror_writes_total_width(kit: &str, input: &str, output: &str, diff: Layer, poly: Layer) {
    let dir = scratch(&format!("dr8_{kit}"));
    let status = binary().args(["build", "--kit", kit, "--out"]).arg(&dir).output().unwrap().status;
    assert!(status.success());
    let netlist = std::fs::read_to_string(dir.join("simple_mirror_n1x4.spice")).unwrap();
    assert!(netlist.contains(&format!("{input}\n")), "{netlist}");
    assert!(netlist.contains(&format!("{output}\n")), "{netlist}");
    assert!(!netlist.contains(" m="));

    let regions = gates(&dir.join("simple_mirror_n1x4.gds"), diff, poly);
    assert_eq!(regions.len(), 2 + 2 + 8, "two dummies, two input and eight output fingers");
    for (x0, y0, x1, y1) in &regions {
        assert_eq!((x1 - x0, y1 - y0), (1000, 2000));
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn ratioed_mirror_writes_total_width_sky130() {
    ratioed_mirror_writes_total_width(
        "sky130",
        "xm1 iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2",
        "xm2 iout iin vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8",
        sky130::DIFF,
        sky130::POLY,
    );
}

#[test]
fn ratioed_mirror_writes_total_width_sg13g2() {
    ratioed_mirror_writes_total_width(
        "sg13g2",
        "xm1 iin iin vss vss sg13_lv_nmos w=4u l=1u ng=2",
        "xm2 iout iin vss vss sg13_lv_nmos w=16u l=1u ng=8",
        sg13g2::ACTIV,
        sg13g2::GATPOLY,
    );
}

#[test]
fn views_are_repeatable() {
    for kit in ["sky130", "sg13g2"] {
        let (first, second) = (scratch(&format!("again_a_{kit}")), scratch(&format!("again_b_{kit}")));
        for dir in [&first, &second] {
            assert!(binary().args(["build", "--kit", kit, "--out"]).arg(dir).output().unwrap().status.success());
        }
        for name in ["simple_mirror_p1x1.gds", "simple_mirror_p1x1.lef", "simple_mirror_p1x1.spice"] {
            assert_eq!(std::fs::read(first.join(name)).unwrap(), std::fs::read(second.join(name)).unwrap(), "{kit} {name}");
        }
        let _ = std::fs::remove_dir_all(&first);
        let _ = std::fs::remove_dir_all(&second);
    }
}

#[test]
fn written_lef_reads_back() {
    for (kit, metal1, metal2) in [("sky130", "met1", "met2"), ("sg13g2", "Metal1", "Metal2")] {
        let dir = scratch(&format!("lef_back_{kit}"));
        assert!(binary().args(["build", "--kit", kit, "--out"]).arg(&dir).output().unwrap().status.success());
        for cell in ["simple_mirror_n1x1", "simple_mirror_n1x4", "simple_mirror_p1x1"] {
            let library =
                lef21::LefLibrary::open(dir.join(format!("{cell}.lef"))).unwrap_or_else(|error| panic!("{kit} {cell}: {error:?}"));
            let pins = &library.macros[0].pins;
            let names: Vec<&str> = pins.iter().map(|pin| pin.name.as_str()).collect();
            let rail = if cell.contains("_p") { "vdd" } else { "vss" };
            assert_eq!(names, ["iin", "iout", rail], "{kit} {cell}");
            let layers: Vec<&str> = pins.iter().map(|pin| pin.ports[0].layers[0].layer_name.as_str()).collect();
            assert_eq!(layers, [metal1, metal2, metal1], "{kit} {cell}");
        }
        let _ = std::fs::remove_dir_all(&dir);
    }
}
