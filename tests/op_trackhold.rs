// The sizing module's operating points of the track-and-hold against ngspice .op of the written netlist

mod common;

use std::collections::BTreeMap;
use std::fs;

use common::{listed_miss, pdk_root, scratch};
use lazymirror::kit::{Corner, Kit, Sg13g2, Sky130};
use lazymirror::ngspice;
use lazymirror::trackhold::sizing::{self, Laws, Phase, Quantity, Signal, POINT_DEVICES};
use lazymirror::trackhold::{self as block};

/// How far the simulated value may lie from the predicted one: a share of the prediction or
/// an absolute amount, whichever is larger.
#[derive(Clone, Copy, Debug)]
struct Tolerance {
    share: f64,
    absolute: f64,
}

const TOLERANCES: [(Quantity, &str, Tolerance); 5] = [
    (Quantity::GateSource, "vgs", Tolerance { share: 0.15, absolute: 0.05 }),
    (Quantity::DrainSource, "vds", Tolerance { share: 0.25, absolute: 0.06 }),
    (Quantity::DrainCurrent, "id", Tolerance { share: 0.10, absolute: 0.2e-6 }),
    (Quantity::Transconductance, "gm", Tolerance { share: 0.35, absolute: 5e-6 }),
    (Quantity::Saturation, "sat", Tolerance { share: 0.0, absolute: 0.08 }),
];

/// The loop must hold its sensed node within this of vrep (DR-24).
const LOOP_INPUT_MAX: f64 = 5e-3;

fn agree(simulated: f64, predicted: f64, tolerance: Tolerance) -> Result<(), String> {
    let allowed = (tolerance.share * predicted.abs()).max(tolerance.absolute);
    if !simulated.is_finite() || (simulated - predicted).abs() > allowed {
        return Err(format!("{simulated:.4e} against {predicted:.4e} (allowed {allowed:.1e})"));
    }
    Ok(())
}

// the written netlist

/// Each device's drain, gate, source and body nets and its model.
fn terminals(netlist: &str) -> Result<BTreeMap<String, (Vec<String>, String)>, String> {
    let mut found = BTreeMap::new();
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.first().is_some_and(|word| word.starts_with('x')) {
            continue;
        }
        if words.len() < 6 {
            return Err(format!("{line:?} is not a device line"));
        }
        if words[5].contains("mim") || words[5].contains("cmim") {
            continue;
        }
        let nets = words[1..5].iter().map(|net| net.to_string()).collect();
        if found.insert(words[0].to_string(), (nets, words[5].to_string())).is_some() {
            return Err(format!("{} is written twice", words[0]));
        }
    }
    Ok(found)
}

/// The simulator's name for a quantity of a device inside `xdut`.
fn parameter(kit: &str, device: &str, model: &str, what: &str) -> String {
    let what = match (kit, what) {
        ("sg13g2", "id") => "ids",
        ("sg13g2", "vdsat") => "vdss",
        (_, other) => other,
    };
    match kit {
        "sky130" => format!("@m.xdut.{device}.m{model}[{what}]"),
        _ => format!("@n.xdut.{device}.n{model}[{what}]"),
    }
}

// decks

const NODES: [&str; 4] = ["hn", "cn", "kd", "vrep"];

fn deck(kit: &str, header: &str, devices: &BTreeMap<String, (Vec<String>, String)>, phase: Phase, current: f64, hold_node: Option<f64>) -> String {
    let track = phase == Phase::Track;
    let mut deck = format!("* track-and-hold operating point\n{header}");
    deck.push_str(&format!(
        "vdd vdd 0 {{vdd}}\nvck vddck 0 {{vdd}}\nvss vss 0 0\nvtrk trk 0 {}\niin iin 0 {current:e}\nibias ibias 0 5u\n",
        if track { "{vdd}" } else { "0" }
    ));
    deck.push_str("vsupply supply 0 {vdd}\nvprobe iout load 0\nxload load supply mm_load\n");
    deck.push_str("xdut iin iout ibias trk vdd vddck vss trackhold\n");
    if let Some(volts) = hold_node {
        deck.push_str(&format!("vhold xdut.hn 0 {volts:.9}\n"));
    }
    deck.push_str(".control\nset num_threads=1\nset numdgt=10\nop\n");
    let mut nets: Vec<&str> = NODES.to_vec();
    for device in POINT_DEVICES {
        if let Some((terminals, _)) = devices.get(device) {
            nets.extend(terminals.iter().take(3).map(String::as_str));
        }
    }
    nets.sort();
    nets.dedup();
    for net in nets {
        match net {
            "vss" => {}
            "vdd" | "iout" | "iin" => deck.push_str(&format!("print v({net})\n")),
            _ => deck.push_str(&format!("print v(xdut.{net})\n")),
        }
    }
    for device in POINT_DEVICES {
        if let Some((_, model)) = devices.get(device) {
            for what in ["id", "gm", "vdsat"] {
                deck.push_str(&format!("print {}\n", parameter(kit, device, model, what)));
            }
        }
    }
    deck.push_str(".endc\n.end\n");
    deck
}

fn voltage(output: &str, net: &str) -> Result<f64, String> {
    let name = match net {
        "vss" => return Ok(0.0),
        "vdd" | "iout" | "iin" => format!("v({net})"),
        _ => format!("v(xdut.{net})"),
    };
    ngspice::value(output, &name).map_err(|error| error.to_string())
}

/// A device's simulated point, as magnitudes: V_GS, V_DS, I_D, g_m and V_DS - V_DSAT.
fn simulated(kit: &str, output: &str, device: &str, terminals: &[String], model: &str) -> Result<[f64; 5], String> {
    let [drain, gate, source] = [&terminals[0], &terminals[1], &terminals[2]].map(|net| voltage(output, net));
    let (drain, gate, source) = (drain?, gate?, source?);
    let read = |what: &str| ngspice::value(output, &parameter(kit, device, model, what)).map_err(|error| error.to_string());
    let (id, gm, vdsat) = (read("id")?, read("gm")?, read("vdsat")?);
    let vds = (drain - source).abs();
    Ok([(gate - source).abs(), vds, id.abs(), gm.abs(), vds - vdsat.abs()])
}

// the comparison

fn compare<K: Kit>(name: &str) {
    let pdk_root = pdk_root(name);
    let work = scratch(&format!("op_trackhold_{name}"));
    let netlist = block::netlist::<K>().unwrap();
    let mm_load = block::mm_load::<K>().unwrap();
    fs::write(work.join("trackhold.spice"), &netlist).unwrap();
    fs::write(work.join("mm_load.spice"), &mm_load).unwrap();
    let devices = terminals(&netlist).unwrap();

    let table = sizing::table::<K>().unwrap();
    let laws = Laws::<K>::new(&table).unwrap();
    let points = sizing::sizes::<K>(&table).unwrap().points(&laws).unwrap();

    let mut misses: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for corner in K::MODELS.corners {
        let setup = ngspice::setup(&K::MODELS, corner, &pdk_root).unwrap();
        let header = format!("{}.include {}\n.include {}\n", setup.header, work.join("trackhold.spice").display(), work.join("mm_load.spice").display());
        for signal in [Signal::MinusFs, Signal::PlusFs] {
            let run = |phase: Phase, hold_node: Option<f64>| -> String {
                let folder = work.join(format!("{}_{}_{:?}", corner.name, signal.current() * 1e6, phase));
                let text = deck(name, &header, &devices, phase, signal.current(), hold_node);
                ngspice::run(&folder, &text, &setup).unwrap_or_else(|error| panic!("{name} {}: {error}", corner.name))
            };
            let track = run(Phase::Track, None);
            let hold_node = voltage(&track, "hn").unwrap();
            let hold = run(Phase::Hold, Some(hold_node));
            for (phase, output) in [(Phase::Track, &track), (Phase::Hold, &hold)] {
                let at = format!("{} {:?} {}", corner.name, phase, signal.name());
                check_point::<K>(name, corner, &points, &devices, phase, signal, output, &at, &mut misses);
                let sensed = if phase == Phase::Track { "kd" } else { "cn" };
                let gap = (voltage(output, sensed).unwrap() - voltage(output, "vrep").unwrap()).abs();
                if gap > LOOP_INPUT_MAX {
                    misses.entry(format!("op_trackhold:{name}:loop_input")).or_default().push(format!(
                        "{at}: |v({sensed}) - v(vrep)| = {:.2} mV, limit {:.1} mV",
                        gap * 1e3,
                        LOOP_INPUT_MAX * 1e3
                    ));
                }
            }
        }
    }

    // every comparison name, so that one which now holds must have its row dropped
    let mut failures = Vec::new();
    let mut names: Vec<String> = POINT_DEVICES
        .iter()
        .flat_map(|device| TOLERANCES.iter().map(move |(_, tag, _)| format!("op_trackhold:{name}:{device}_{tag}")))
        .collect();
    names.push(format!("op_trackhold:{name}:loop_input"));
    for miss in &names {
        let outcome = match misses.get(miss) {
            Some(cases) => Err(format!("{} of 12 cases off, first {}", cases.len(), cases[0])),
            None => Ok(0.0),
        };
        if let Err(error) = listed_miss(miss, outcome) {
            failures.push(format!("{miss}: {error}"));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    fs::remove_dir_all(&work).unwrap();
}

#[allow(clippy::too_many_arguments)]
fn check_point<K: Kit>(
    name: &str,
    corner: &Corner,
    points: &sizing::Points,
    devices: &BTreeMap<String, (Vec<String>, String)>,
    phase: Phase,
    signal: Signal,
    output: &str,
    at: &str,
    misses: &mut BTreeMap<String, Vec<String>>,
) {
    for device in POINT_DEVICES {
        let (terminals, model) = devices.get(device).unwrap_or_else(|| panic!("{name}: the netlist has no {device}"));
        let values = simulated(name, output, device, terminals, model).unwrap_or_else(|error| panic!("{name} {at} {device}: {error}"));
        let predicted = points.get(device, phase, signal, corner.name).unwrap_or_else(|| panic!("{name}: no prediction for {device} at {at}"));
        let on = predicted.saturation.is_some();
        for (index, (quantity, tag, tolerance)) in TOLERANCES.iter().enumerate() {
            // a device the steering turns off is compared on its voltages only
            if !on && index >= 2 {
                continue;
            }
            let Some(expected) = points.value(device, *quantity, phase, signal, corner.name) else {
                continue;
            };
            if let Err(error) = agree(values[index], expected, *tolerance) {
                misses.entry(format!("op_trackhold:{name}:{device}_{tag}")).or_default().push(format!("{at}: {error}"));
            }
        }
    }
}

#[test]
fn operating_points_match_the_sizing_module_sky130() {
    compare::<Sky130>("sky130");
}

#[test]
fn operating_points_match_the_sizing_module_sg13g2() {
    compare::<Sg13g2>("sg13g2");
}

// the readers on made-up output

const OUTPUT: &str = "v(xdut.md) = 1.5000000000e+00\nv(xdut.hn) = 7.0000000000e-01\nv(vdd) = 1.8000000000e+00\n\
@m.xdut.xmm.msky130_fd_pr__pfet_01v8[id] = -2.0000000000e-05\n\
@m.xdut.xmm.msky130_fd_pr__pfet_01v8[gm] = 3.0000000000e-04\n\
@m.xdut.xmm.msky130_fd_pr__pfet_01v8[vdsat] = -1.0000000000e-01\n";

fn memory_device() -> (Vec<String>, String) {
    (["md", "hn", "vdd", "vdd"].map(String::from).to_vec(), "sky130_fd_pr__pfet_01v8".to_string())
}

#[test]
fn a_point_is_read_as_magnitudes() {
    let (nets, model) = memory_device();
    let [vgs, vds, id, gm, sat] = simulated("sky130", OUTPUT, "xmm", &nets, &model).unwrap();
    assert!((vgs - 1.1).abs() < 1e-9 && (vds - 0.3).abs() < 1e-9, "{vgs} {vds}");
    assert!((id - 20e-6).abs() < 1e-15 && (gm - 3e-4).abs() < 1e-12 && (sat - 0.2).abs() < 1e-9);
}

#[test]
fn a_missing_or_garbled_point_fails() {
    let (nets, model) = memory_device();
    for broken in [
        OUTPUT.replace("v(xdut.md) = 1.5000000000e+00\n", ""),
        OUTPUT.replace("[gm] = 3.0000000000e-04", "[gm] = 3.0x0e-04"),
        OUTPUT.replace("[vdsat] = -1.0000000000e-01", "[vdsat] = nan"),
        format!("{OUTPUT}v(xdut.hn) = 7.0000000000e-01\n"),
        String::new(),
    ] {
        assert!(simulated("sky130", &broken, "xmm", &nets, &model).is_err(), "{broken}");
    }
}

#[test]
fn a_netlist_without_devices_or_with_a_short_line_fails() {
    assert!(terminals("xmm md hn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=8\n").is_ok());
    assert!(terminals("xmm md hn vdd\n").is_err());
    assert!(terminals("xmm md hn vdd vdd p w=1\nxmm md hn vdd vdd p w=1\n").is_err());
}

#[test]
fn agreement_holds_just_inside_the_tolerance_either_way() {
    let tolerance = Tolerance { share: 0.10, absolute: 1e-3 };
    assert!(agree(1.099, 1.0, tolerance).is_ok() && agree(0.901, 1.0, tolerance).is_ok());
    assert!(agree(1.101, 1.0, tolerance).is_err() && agree(0.899, 1.0, tolerance).is_err());
    assert!(agree(0.0009, 0.0, tolerance).is_ok() && agree(-0.0011, 0.0, tolerance).is_err());
    assert!(agree(f64::NAN, 1.0, tolerance).is_err());
    assert!(agree(2.0, 1.0, TOLERANCES[0].2).is_err() && agree(-0.5, 0.5, TOLERANCES[4].2).is_err());
}

#[test]
fn the_deck_forces_the_hold_node_in_hold_only() {
    let devices = terminals("xmm md hn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=8\n").unwrap();
    let track = deck("sky130", "", &devices, Phase::Track, 30e-6, None);
    let hold = deck("sky130", "", &devices, Phase::Hold, 30e-6, Some(0.7));
    assert!(track.contains("vtrk trk 0 {vdd}\n") && !track.contains("vhold"));
    assert!(hold.contains("vtrk trk 0 0\n") && hold.contains("vhold xdut.hn 0 0.700000000\n"));
    assert!(track.contains("iin iin 0 3e-5\n") && track.contains("print @m.xdut.xmm.msky130_fd_pr__pfet_01v8[vdsat]\n"));
}
