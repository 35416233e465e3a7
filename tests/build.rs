//! Building cells from descriptions, through the library and the binary.

use std::path::PathBuf;
use std::process::Command;

use lazymirror::kit::{sky130, Kit, Sky130};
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

fn refused(name: &str, matched: Matched<Sky130>, says: &str) {
    let dir = scratch(name);
    let result = SimpleMirror::new(name, matched).build().and_then(|cell| write::all(&cell, &dir));
    let error = result.expect_err(name).to_string();
    assert!(error.contains(says), "{name}: {error}");
    assert!(!dir.exists(), "{name}: a file was written");
}

#[test]
fn bad_descriptions_write_nothing() {
    let nfet = sky130::Mos::Nfet01v8;
    refused("narrow", Matched::new(nfet, 415, 1000, 2, &[1, 4]), "under the sky130 minimum");
    refused("short", Matched::new(nfet, 2000, 145, 2, &[1, 4]), "under the sky130 minimum");
    refused("off_grid", Matched::new(nfet, 2002, 1000, 2, &[1, 4]), "off the 5 nm grid");
    refused("odd_fingers", Matched::new(nfet, 2000, 1000, 3, &[1, 1]), "even finger count");
    refused("two_odd_members", Matched::new(nfet, 2000, 1000, 2, &[1, 1]), "at most one member with an odd count");
    refused("three_members", Matched::new(nfet, 2000, 1000, 2, &[1, 2, 2]), "two members");
    let mut common = Matched::new(nfet, 2000, 1000, 2, &[1, 3]);
    common.style = Style::CommonCentroid;
    refused("common_centroid_odd", common, "at most one member with an odd count");
}

#[test]
fn smallest_device_builds() {
    let cell = SimpleMirror::new("least", Matched::<Sky130>::new(Sky130::NMOS, 420, 150, 2, &[1, 4])).build().unwrap();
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

/// Gate regions of the top cell as (x0, y0, x1, y1), from poly over diffusion.
fn gates(gds: &std::path::Path) -> Vec<(i32, i32, i32, i32)> {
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
    for d in rects(sky130::DIFF) {
        for p in rects(sky130::POLY) {
            let (x0, y0, x1, y1) = (d.0.max(p.0), d.1.max(p.1), d.2.min(p.2), d.3.min(p.3));
            if x0 < x1 && y0 < y1 {
                found.push((x0, y0, x1, y1));
            }
        }
    }
    found
}

#[test]
fn ratioed_mirror_writes_total_width() {
    // DR-8: 2 um x 2-finger units at 1:4, so xm2 is 16 um in eight fingers
    let dir = scratch("dr8");
    let status = binary().args(["build", "--kit", "sky130", "--out"]).arg(&dir).output().unwrap().status;
    assert!(status.success());
    let netlist = std::fs::read_to_string(dir.join("simple_mirror_n1x4.spice")).unwrap();
    assert!(netlist.contains("xm1 iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2\n"), "{netlist}");
    assert!(netlist.contains("xm2 iout iin vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8\n"), "{netlist}");
    assert!(!netlist.contains(" m="));

    let regions = gates(&dir.join("simple_mirror_n1x4.gds"));
    assert_eq!(regions.len(), 2 + 2 + 8, "two dummies, two input and eight output fingers");
    for (x0, y0, x1, y1) in &regions {
        assert_eq!((x1 - x0, y1 - y0), (1000, 2000));
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn views_are_repeatable() {
    let (first, second) = (scratch("again_a"), scratch("again_b"));
    for dir in [&first, &second] {
        assert!(binary().args(["build", "--kit", "sky130", "--out"]).arg(dir).output().unwrap().status.success());
    }
    for name in ["simple_mirror_p1x1.gds", "simple_mirror_p1x1.lef", "simple_mirror_p1x1.spice"] {
        assert_eq!(std::fs::read(first.join(name)).unwrap(), std::fs::read(second.join(name)).unwrap(), "{name}");
    }
    let _ = std::fs::remove_dir_all(&first);
    let _ = std::fs::remove_dir_all(&second);
}

#[test]
fn written_lef_reads_back() {
    let dir = scratch("lef_back");
    assert!(binary().args(["build", "--kit", "sky130", "--out"]).arg(&dir).output().unwrap().status.success());
    for cell in ["simple_mirror_n1x1", "simple_mirror_n1x4", "simple_mirror_p1x1"] {
        let library = lef21::LefLibrary::open(dir.join(format!("{cell}.lef"))).unwrap_or_else(|error| panic!("{cell}: {error:?}"));
        let names: Vec<&str> = library.macros[0].pins.iter().map(|pin| pin.name.as_str()).collect();
        let rail = if cell.contains("_p") { "vdd" } else { "vss" };
        assert_eq!(names, ["iin", "iout", rail], "{cell}");
    }
    let _ = std::fs::remove_dir_all(&dir);
}
