// The sizing's square law and its kit constants against ngspice and the kits' model files

mod common;

use std::fmt::Write;
use std::fs;

use common::{pdk_root, scratch};
use lazymirror::device::Mos;
use lazymirror::kit::{Kit, MosFlavour, Sg13g2, Sky130};
use lazymirror::ngspice;
use lazymirror::trackhold::sizing::{self, Laws, VSG_CURRENTS};

// The square law misses V_GS by up to 6 mV rms over its window and is read here at a
// V_SD near Vsg, not at half the supply. A factor of 2 in beta moves Vsg by 60 mV or more.
const VSG_TOLERANCE: f64 = 0.02;
// C_gg per area is read on 4 fingers at 0.5 uA per square, and Mm at 20 uA runs at 0.5
// (SKY130) or 0.625 (SG13G2) uA per square.
const CGG_TOLERANCE: f64 = 0.1;

fn deck<K: Kit>(mm: &Mos<K>, supply: f64, header: &str) -> String {
    let device = |drain: &str, gate: &str| {
        format!(
            "{drain} {gate} vdd vdd {} w={} l={} {}={}",
            mm.flavour.model(),
            K::spice_length(mm.total_w()),
            K::spice_length(mm.l),
            K::FINGER_KEY,
            mm.fingers
        )
    };
    let mut deck = format!("* Mm as a diode, and a copy at its bias for C_gg\n{header}\nvdd vdd 0 {supply}\nid d 0 20u\n");
    writeln!(deck, "xm {}", device("d", "d")).unwrap();
    writeln!(deck, "vg g 0 dc 0 ac 1\nvd dc 0 0\nxc {}", device("dc", "g")).unwrap();
    deck.push_str(".control\nset num_threads=1\nset numdgt=10\n");
    for (index, current) in VSG_CURRENTS.iter().enumerate() {
        writeln!(deck, "alter id dc = {current:e}\nop\nlet vsg_{index} = v(vdd) - v(d)\nprint vsg_{index}").unwrap();
    }
    deck.push_str("alter id dc = 20e-6\nop\nlet bias = v(d)\nalter vg dc = bias\nalter vd dc = bias\n");
    deck.push_str("ac lin 1 1e6 1e6\nlet cgg = abs(imag(i(vg)))/(2*pi*1e6)\nprint cgg\n.endc\n.end\n");
    deck
}

fn memory_device<K: Kit>() {
    let table = sizing::table::<K>().unwrap();
    let laws = Laws::<K>::new(&table).unwrap();
    let sizes = sizing::sizes::<K>(&table).unwrap();
    let root = pdk_root(K::NAME);
    let work = scratch(&format!("sizing_hand_{}", K::NAME));

    for corner in K::MODELS.corners {
        let setup = ngspice::setup(&K::MODELS, corner, &root).unwrap();
        let log = ngspice::run(&work.join(corner.name), &deck::<K>(&sizes.mm, corner.supply(), &setup.header), &setup)
            .unwrap_or_else(|error| panic!("{error}"));
        let law = laws.law(&sizes.mm, corner.name).unwrap();

        for (index, &current) in VSG_CURRENTS.iter().enumerate() {
            let simulated = ngspice::value(&log, &format!("vsg_{index}")).unwrap();
            let predicted = law.diode(current);
            println!("{} {} {:.1} uA: Vsg {simulated:.4} V, square law {predicted:.4} V", K::NAME, corner.name, current * 1e6);
            assert!(
                (simulated - predicted).abs() <= VSG_TOLERANCE,
                "{} {}: Vsg {simulated:.4} V against {predicted:.4} V at {:.1} uA",
                K::NAME,
                corner.name,
                current * 1e6
            );
        }

        let simulated = ngspice::value(&log, "cgg").unwrap();
        let predicted = law.gate_capacitance();
        println!("{} {}: C_gg {:.2} fF, table {:.2} fF", K::NAME, corner.name, simulated * 1e15, predicted * 1e15);
        assert!((predicted / simulated - 1.0).abs() <= CGG_TOLERANCE, "{} {}: C_gg {simulated:e} against {predicted:e}", K::NAME, corner.name);
    }
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn sky130_memory_device_matches_ngspice() {
    memory_device::<Sky130>();
}

#[test]
fn sg13g2_memory_device_matches_ngspice() {
    memory_device::<Sg13g2>();
}

// kit constants

/// The number after `name =` on the first line of `file` (under the kit's folder) that sets it.
fn parameter(pdk: &str, file: &str, name: &str) -> f64 {
    let path = pdk_root(pdk).join(pdk).join(file);
    let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    for line in text.lines() {
        let line = line.trim_start_matches(['+', '.', ' ']).trim_start_matches("param ").trim();
        let Some(value) = line.strip_prefix(name).and_then(|rest| rest.trim_start().strip_prefix('=')) else {
            continue;
        };
        return leading_number(value.trim().trim_start_matches('{')).unwrap_or_else(|| panic!("{name} in {file}: {value:?}"));
    }
    panic!("{name} is not in {file}")
}

// the longest start of `text` that reads as a number, so `2e-15+corner_factor` gives 2e-15
fn leading_number(text: &str) -> Option<f64> {
    (1..=text.len()).rev().filter(|&end| text.is_char_boundary(end)).find_map(|end| text[..end].parse().ok())
}

#[test]
fn plan_constants_are_the_kits() {
    let sky130 = sizing::plan::<Sky130>().unwrap();
    let continuous = "libs.tech/combined/continuous";
    assert_eq!(parameter("sky130A", &format!("{continuous}/parameters_cap_nom.spice"), "sw_cap_mim_ca"), sky130.mim_area);
    let grow = parameter("sky130A", &format!("{continuous}/parameters_cap_nom.spice"), "sw_cap_mim_dw") * 1e6;
    assert!((grow - sky130.mim_grow).abs() < 1e-12, "{grow}");
    assert_eq!(
        parameter("sky130A", &format!("{continuous}/models_global.spice"), "sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
        sky130.mismatch_threshold
    );

    let sg13g2 = sizing::plan::<Sg13g2>().unwrap();
    let models = "libs.tech/ngspice/models";
    assert_eq!(parameter("ihp-sg13g2", &format!("{models}/cornerCAP.lib"), "cap_carea"), sg13g2.mim_area);
    assert_eq!(parameter("ihp-sg13g2", &format!("{models}/sg13g2_moslv_mismatch.lib"), "sg13g2_lv_nmos_delvto_mm"), sg13g2.mismatch_threshold);
    assert_eq!(parameter("ihp-sg13g2", &format!("{models}/sg13g2_moslv_mismatch.lib"), "sg13g2_lv_nmos_factuo_mm"), sg13g2.mismatch_beta);
    let core = fs::read_to_string(pdk_root("ihp-sg13g2").join("ihp-sg13g2").join(models).join("capacitors_mod.lib")).unwrap();
    let line = core.lines().find(|line| line.starts_with(".model cmim_core")).expect("no cmim_core model");
    let perimeter = line.split("CJSW=").nth(1).and_then(leading_number).unwrap_or_else(|| panic!("no CJSW in {line}"));
    assert_eq!(perimeter, sg13g2.mim_perimeter);
}
