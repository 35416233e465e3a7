// The sizing module's operating points of the track-and-hold against ngspice .op of the written netlist

mod common;

use std::collections::BTreeMap;
use std::fs;

use common::{listed_miss, pdk_root, run_ngspice, scratch, Models};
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

/// SG13G2 keeps its MIM model apart from the MOS corners.
fn mim_models(kit: &str, corner: &Corner, pdk_root: &std::path::Path) -> String {
    if kit != "sg13g2" {
        return String::new();
    }
    let section = match corner.name {
        "slow_hot" => "cap_wcs",
        "fast_cold" => "cap_bcs",
        _ => "cap_typ",
    };
    format!(".lib {} {section}\n", pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib").display())
}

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

/// A device's simulated point, with a PMOS read as an NMOS would be: V_GS, V_DS, I_D, g_m and
/// V_DS - V_DSAT. A device the steering turns off keeps its sign, so its gate reads below its source.
fn simulated(kit: &str, output: &str, device: &str, terminals: &[String], model: &str) -> Result<[f64; 5], String> {
    let [drain, gate, source] = [&terminals[0], &terminals[1], &terminals[2]].map(|net| voltage(output, net));
    let (drain, gate, source) = (drain?, gate?, source?);
    let sign = if model.contains("pfet") || model.contains("pmos") { -1.0 } else { 1.0 };
    let read = |what: &str| ngspice::value(output, &parameter(kit, device, model, what)).map_err(|error| error.to_string());
    let (id, gm, vdsat) = (read("id")?, read("gm")?, read("vdsat")?);
    let vds = sign * (drain - source);
    Ok([sign * (gate - source), vds, id.abs(), gm.abs(), vds - vdsat.abs()])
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
        let header = format!(
            "{}{}.include {}\n.include {}\n",
            setup.header,
            mim_models(name, corner, &pdk_root),
            work.join("trackhold.spice").display(),
            work.join("mm_load.spice").display()
        );
        for signal in [Signal::MinusFs, Signal::PlusFs] {
            let run = |phase: Phase, hold_node: Option<f64>| -> String {
                let folder = work.join(format!("{}_{}_{:?}", corner.name, signal.current() * 1e6, phase));
                let text = deck(name, &header, &devices, phase, signal.current(), hold_node);
                // ngspice logs a failed gmin or source stepping before it tries the next way
                // to the point, so only an error or an abort counts here.
                let models = Models { header: String::new(), spiceinit: setup.spiceinit.clone(), pdk_root: pdk_root.clone(), pdk: K::MODELS.pdk };
                run_ngspice(&folder, &text, &models)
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
    let mut names: Vec<String> = POINT_DEVICES.iter().map(|device| format!("op_trackhold:{name}:{device}")).collect();
    names.push(format!("op_trackhold:{name}:loop_input"));
    for miss in &names {
        let outcome = match misses.get(miss) {
            Some(cases) => {
                let mut tags: Vec<&str> = cases.iter().filter_map(|case| case.split(' ').next()).collect();
                tags.sort_unstable();
                tags.dedup();
                Err(format!("{} comparisons off ({}), first {}", cases.len(), tags.join(" "), cases[0]))
            }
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
                misses.entry(format!("op_trackhold:{name}:{device}")).or_default().push(format!("{tag} at {at}: {error}"));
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

// tau0 against the settle transient

/// The module's tau0 may differ from the fitted one by this share.
const TAU_TOLERANCE: f64 = 0.30;
const STEP_AT: f64 = 5e-9;

/// A 1 uA step at 20 uA in track, at typical; the time constant of the hold node is read where
/// it has covered 1 - 1/e of its move.
fn settle_deck(header: &str) -> String {
    format!(
        "* track-and-hold settling time constant in track\n{header}\
vdd vdd 0 {{vdd}}\nvck vddck 0 {{vdd}}\nvss vss 0 0\nvtrk trk 0 {{vdd}}\nibias ibias 0 5u\n\
iin iin 0 pwl(0 20u {STEP_AT:e} 20u {:e} 21u)\n\
vsupply supply 0 {{vdd}}\nvprobe iout load 0\nxload load supply mm_load\n\
xdut iin iout ibias trk vdd vddck vss trackhold\n\
.control\nset num_threads=1\ntran 1p 40n 0 1p\n\
meas tran start find v(xdut.hn) at={STEP_AT:e}\nmeas tran end find v(xdut.hn) at=40n\n\
let level = start + 0.63212 * (end - start)\n\
meas tran crossed when v(xdut.hn)=level fall=1\n\
let tau_fitted = crossed - {STEP_AT:e}\nprint tau_fitted\n.endc\n.end\n",
        STEP_AT + 10e-12
    )
}

fn tau_fitted(output: &str) -> Result<f64, String> {
    let tau = ngspice::value(output, "tau_fitted").map_err(|error| error.to_string())?;
    if !(tau > 0.0) {
        return Err(format!("the fitted time constant is {tau} s"));
    }
    Ok(tau)
}

fn tau_matches<K: Kit>(name: &str) {
    let pdk_root = pdk_root(name);
    let work = scratch(&format!("tau_trackhold_{name}"));
    fs::write(work.join("trackhold.spice"), block::netlist::<K>().unwrap()).unwrap();
    fs::write(work.join("mm_load.spice"), block::mm_load::<K>().unwrap()).unwrap();
    let typical = &K::MODELS.corners[0];
    let setup = ngspice::setup(&K::MODELS, typical, &pdk_root).unwrap();
    let header = format!(
        "{}{}.include {}\n.include {}\n",
        setup.header,
        mim_models(name, typical, &pdk_root),
        work.join("trackhold.spice").display(),
        work.join("mm_load.spice").display()
    );
    let models = Models { header: String::new(), spiceinit: setup.spiceinit.clone(), pdk_root: pdk_root.clone(), pdk: K::MODELS.pdk };
    let fitted = tau_fitted(&run_ngspice(&work.join("run"), &settle_deck(&header), &models)).unwrap();

    let table = sizing::table::<K>().unwrap();
    let laws = Laws::<K>::new(&table).unwrap();
    let predicted = sizing::sizes::<K>(&table).unwrap().tau(&laws, typical.name, 20e-6).unwrap();
    println!("{name}: tau0 {:.3} ns from the module, {:.3} ns fitted", predicted * 1e9, fitted * 1e9);
    let outcome = match (fitted / predicted - 1.0).abs() <= TAU_TOLERANCE {
        true => Ok(fitted),
        false => Err(format!("fitted {:.3} ns against {:.3} ns from the module", fitted * 1e9, predicted * 1e9)),
    };
    listed_miss(&format!("op_trackhold:{name}:tau0"), outcome).unwrap();
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn tau0_matches_the_settle_transient_sky130() {
    tau_matches::<Sky130>("sky130");
}

#[test]
fn tau0_matches_the_settle_transient_sg13g2() {
    tau_matches::<Sg13g2>("sg13g2");
}

#[test]
fn a_missing_or_negative_fit_fails() {
    assert!((tau_fitted("tau_fitted = 1.2e-09\n").unwrap() - 1.2e-9).abs() < 1e-18);
    for broken in ["", "tau_fitted = -1e-10\n", "tau_fitted = 0\n", "tau_fitted = x\n"] {
        assert!(tau_fitted(broken).is_err(), "{broken}");
    }
}
