// Hand calculation of the regulated mirror's rows from lone devices of the built netlist, against the bench on the schematic

mod common;

use std::fs;
use std::path::Path;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use common::{
    at_corner, build_views, data_rows, figure, logical_lines, microns, pdk_root, probe_drain, run_ngspice, scratch, subckt_body, with_header,
    ModelSet, Models, SG13G2_TYPICAL, SKY130_TYPICAL,
};
use lazymirror::kit::{Sg13g2, Sky130};

const CELL: &str = "regulated_mirror_n1x1";
const PORTS: &str = "iin iout vdd vss";
const INPUT_CURRENT: f64 = 20e-6;
const DEVICES_DECK: &str = "tests/cases/regulated_devices.sp";
const EDGE_DECK: &str = "tests/cases/regulated_edge.sp";
const SWING_FILE: &str = "swing.txt";

// the compliance row's band
const BAND: f64 = 1e-3;

// limit rules
const WIRING_PCT: f64 = 0.5;
const ROUT_SHARE: f64 = 0.8;
const INPUT_MARGIN_V: f64 = 0.01;
const COMPLIANCE_MARGIN_V: f64 = 0.02;

// Agreement of the bench with the hand values, loose enough for the first-order loop
// and tight enough to catch a factor of 2, a swapped sense or a wrong corner.
const INPUT_AGREE_V: f64 = 0.002;
const RATIO_AGREE_PCT: f64 = 0.1;
const ROUT_AGREE: f64 = 1.5;
const COMPLIANCE_AGREE_V: f64 = 0.02;
const FEEDBACK_AGREE: f64 = 0.05;

// The kits take turns, so the test keeps to two cores.
static TURN: Mutex<()> = Mutex::new(());

// kits

struct Corner {
    name: &'static str,
    models: ModelSet,
}

struct Kit {
    name: &'static str,
    corners: [Corner; 3],
    bench: &'static str,
    nmos: &'static str,
    pmos: &'static str,
    length_suffix: &'static str,
    // the bench's output resistance window, with the ratio read at its middle
    window: (f64, f64),
}

impl Kit {
    fn output_v(&self) -> f64 {
        (self.window.0 + self.window.1) / 2.0
    }
}

const SKY130: Kit = Kit {
    name: "sky130",
    corners: [
        Corner {
            name: "typical",
            models: SKY130_TYPICAL,
        },
        Corner {
            name: "slow_hot",
            models: at_corner::<Sky130>(1),
        },
        Corner {
            name: "fast_cold",
            models: at_corner::<Sky130>(2),
        },
    ],
    bench: "tb/regulated_mirror.sp",
    nmos: "sky130_fd_pr__nfet_01v8",
    pmos: "sky130_fd_pr__pfet_01v8",
    length_suffix: "",
    window: (0.9, 1.0),
};

const SG13G2: Kit = Kit {
    name: "sg13g2",
    corners: [
        Corner {
            name: "typical",
            models: SG13G2_TYPICAL,
        },
        Corner {
            name: "slow_hot",
            models: at_corner::<Sg13g2>(1),
        },
        Corner {
            name: "fast_cold",
            models: at_corner::<Sg13g2>(2),
        },
    ],
    bench: "tb/regulated_mirror_sg13g2.sp",
    nmos: "sg13_lv_nmos",
    pmos: "sg13_lv_pmos",
    length_suffix: "u",
    window: (0.5, 0.6),
};

// netlist

// Each device of the cell by its drain, gate and source, and whether it is a PMOS.
const ROLES: [(&str, [&str; 3], bool); 7] = [
    ("m1", ["iin", "iin", "vss"], false),
    ("m2", ["mid", "iin", "vss"], false),
    ("m3", ["iout", "reg", "mid"], false),
    ("mk", ["reg", "mid", "vss"], false),
    ("ma", ["kbias", "iin", "vss"], false),
    ("mb", ["kbias", "kbias", "vdd"], true),
    ("mc", ["reg", "kbias", "vdd"], true),
];

#[derive(Clone, Debug, PartialEq)]
struct Device {
    role: &'static str,
    model: String,
    parameters: String,
    w: f64,
    l: f64,
}

impl Device {
    fn subckt(&self) -> String {
        format!(
            ".subckt {0} d g s b\nxdevice d g s b {1} {2}\n.ends {0}\n",
            self.role, self.model, self.parameters
        )
    }

    fn aspect(&self) -> f64 {
        self.w / self.l
    }
}

fn length(words: &[&str], key: &str, kit: &Kit) -> Result<f64, String> {
    let text = words
        .iter()
        .find_map(|word| {
            word.strip_prefix(key)
                .and_then(|rest| rest.strip_prefix('='))
        })
        .ok_or_else(|| format!("{} has no {key}", words[0]))?;

    microns(text, kit.length_suffix).ok_or_else(|| {
        format!("{} has {key}={text}, not a {} length such as 2{}", words[0], kit.name, kit.length_suffix)
    })
}

fn devices(netlist: &str, kit: &Kit) -> Result<Vec<Device>, String> {
    let lines = logical_lines(netlist);
    let header = format!(".subckt {CELL} {PORTS}");
    let mut found: Vec<Option<Device>> = vec![None; ROLES.len()];
    for line in subckt_body(&lines, &header, "netlist")? {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else {
            continue;
        };
        if first.starts_with('*') {
            continue;
        }
        if words.len() < 6 || !first.to_lowercase().starts_with('x') {
            return Err(format!("{CELL}: {line:?} is not a device line"));
        }
        let nets = [words[1], words[2], words[3]];

        // end dummies have their channel shorted and their gate on a rail
        if nets[0] == nets[2] && (nets[1] == "vss" || nets[1] == "vdd") {
            continue;
        }
        let Some(index) = ROLES.iter().position(|(_, role, _)| *role == nets) else {
            return Err(format!(
                "{first} of {CELL} has its drain, gate and source on {nets:?}, which no device of the cell has"
            ));
        };
        let (role, _, pmos) = ROLES[index];
        let (model, body) = if pmos {
            (kit.pmos, "vdd")
        } else {
            (kit.nmos, "vss")
        };
        if words[5] != model {
            return Err(format!(
                "{first} of {CELL} is a {}, not a {model}",
                words[5]
            ));
        }
        if words[4] != body {
            return Err(format!("{first} of {CELL} has its body on {}", words[4]));
        }
        if found[index].is_some() {
            return Err(format!("{CELL} has two devices with the nets of {role}"));
        }
        found[index] = Some(Device {
            role,
            model: model.to_string(),
            parameters: words[6..].join(" "),
            w: length(&words, "w", kit)?,
            l: length(&words, "l", kit)?,
        });
    }

    found
        .into_iter()
        .zip(ROLES)
        .map(|(device, (role, _, _))| device.ok_or_else(|| format!("{CELL} has no {role}")))
        .collect()
}

fn device<'a>(devices: &'a [Device], role: &str) -> &'a Device {
    devices.iter().find(|device| device.role == role).unwrap()
}

// The load belongs to the bench, so its size is read from there.
fn load(bench: &str) -> Result<String, String> {
    let lines: Vec<&str> = bench
        .lines()
        .filter(|line| {
            line.split_whitespace()
                .next()
                .is_some_and(|first| first.starts_with("xload"))
        })
        .collect();
    let [line] = lines[..] else {
        return Err(format!(
            "{} load lines in the bench, one expected",
            lines.len()
        ));
    };
    let words: Vec<&str> = line.split_whitespace().collect();
    if words.len() < 7 || words[1] != words[2] {
        return Err(format!("{line:?} is not a diode-connected load"));
    }
    Ok(format!(
        ".subckt load d g s b\nxdevice d g s b {}\n.ends load\n",
        words[5..].join(" ")
    ))
}

// lone devices

struct Step {
    low: f64,
    at: f64,
    high: f64,
}

struct Lone {
    step: f64,
    in_v: f64,
    kbias_v: f64,
    load_v: f64,
    reg_v: f64,
    slots: Vec<(String, Step)>,
}

const SLOTS: [&str; 11] = [
    "m2", "ma", "ma0", "mk", "mk_out", "mk0", "mc", "mc_out", "m3g", "m3d", "m3b",
];

impl Lone {
    fn read(log: &str) -> Result<Lone, String> {
        let step = figure(log, "step_high")? - figure(log, "step_low")?;
        if !(step > 0.0) {
            return Err(format!("the step runs over {step} V"));
        }
        let mut slots = Vec::new();
        for slot in SLOTS {
            let value = |prefix: &str| figure(log, &format!("{prefix}_{slot}"));
            slots.push((
                slot.to_string(),
                Step {
                    low: value("current_low")?,
                    at: value("current")?,
                    high: value("current_high")?,
                },
            ));
        }
        Ok(Lone {
            step,
            in_v: figure(log, "in_v")?,
            kbias_v: figure(log, "kbias_v")?,
            load_v: figure(log, "load_v")?,
            reg_v: figure(log, "reg_v")?,
            slots,
        })
    }

    fn slot(&self, name: &str) -> &Step {
        &self.slots.iter().find(|(slot, _)| slot == name).unwrap().1
    }

    fn current(&self, name: &str) -> f64 {
        self.slot(name).at
    }

    // dI/dV of the stepped terminal
    fn conductance(&self, name: &str) -> f64 {
        let slot = self.slot(name);
        (slot.high - slot.low) / self.step
    }
}

// MC's and MK's currents with their drains on reg, swept from the rail to the supply
fn read_swing(text: &str) -> Result<Vec<[f64; 3]>, String> {
    let mut points = Vec::new();
    for row in data_rows(text, 4).map_err(|error| format!("swing {error}"))? {
        let [reg, mc, again, mk] = row[..] else {
            unreachable!()
        };
        if reg != again {
            return Err(format!("swing rows {reg} V and {again} V differ in reg"));
        }
        points.push([reg, mc, mk]);
    }
    if points.windows(2).any(|pair| pair[1][0] <= pair[0][0]) {
        return Err("the swing does not rise in reg".to_string());
    }
    Ok(points)
}

// The loop holds mid until MC's current has fallen, and MK's risen with its drain
// voltage, by g_m/I of MK times the drop of mid that the band allows. Above that
// reg the output leaves the band.
fn reg_max(points: &[[f64; 3]], reg: f64, allowed: f64) -> Result<f64, String> {
    let start = points
        .iter()
        .position(|point| point[0] >= reg)
        .ok_or_else(|| format!("the swing ends below reg = {reg} V"))?;
    if !(allowed > 0.0) {
        return Err(format!("the band allows a shortfall of {allowed}"));
    }
    let [_, mc0, mk0] = points[start];
    if !(mc0 > 0.0 && mk0 > 0.0) {
        return Err(format!(
            "MC carries {mc0} A and MK {mk0} A at reg = {reg} V"
        ));
    }
    let shortfall = |point: &[f64; 3]| -> f64 {
        if point[1] <= 0.0 || point[2] <= 0.0 {
            return f64::INFINITY;
        }
        -(point[1] / mc0 * mk0 / point[2]).ln()
    };
    for index in start + 1..points.len() {
        let (before, after) = (shortfall(&points[index - 1]), shortfall(&points[index]));
        if after > allowed {
            if !after.is_finite() {
                return Ok(points[index][0]);
            }
            let share = (allowed - before) / (after - before);
            return Ok(points[index - 1][0] + share * (points[index][0] - points[index - 1][0]));
        }
    }
    Err(format!(
        "the loop holds mid up to the end of the swing at {} V",
        points[points.len() - 1][0]
    ))
}

// hand values at one corner

#[derive(Debug)]
struct Hand {
    in_v: f64,
    kbias_v: f64,
    load_v: f64,
    reg_v: f64,
    feedback_a: f64,
    shares_pct: [f64; 3],
    mid_offset_v: f64,
    ratio_pct: f64,
    loop_gain: f64,
    rout_mohm: f64,
    cascode_vdsat: f64,
    source_vdsat: f64,
    drop_v: f64,
    reg_max_v: f64,
    edge_v: f64,
    railed: bool,
    compliance_v: f64,
    diode_pct: f64,
    at_input_pct: f64,
}

struct Operating {
    lone: Lone,
    k_current: f64,
    output_v: f64,
    vdd: f64,
}

// Everything that comes before the edge run: the offset of mid, the ratio, the
// output resistance, and the drop of mid that the band allows.
fn first_order(op: &Operating) -> Hand {
    let lone = &op.lone;
    let m2 = lone.current("m2");
    let gds2 = lone.conductance("m2");

    // I_C = I_A times MC's share of MB's current, and MK must carry it
    let feedback = lone.current("ma") * lone.current("mc") / op.k_current;
    let gm_over_i_k = lone.conductance("mk") / lone.current("mk");
    let mid_offset_v = (feedback / lone.current("mk")).ln() / gm_over_i_k;
    let shares_pct = [
        100.0 * (lone.current("ma") / lone.current("ma0") - 1.0),
        100.0 * (lone.current("mc") / op.k_current - 1.0),
        100.0 * (lone.current("mk") / lone.current("mk0") - 1.0),
    ];

    // R_o = r_o2 + r_o3 + r_o2 r_o3 (g_m3 (1 + A) + g_mb3), A = g_mK (r_oK || r_oC)
    let (gm3, gds3, gmb3) = (
        lone.conductance("m3g"),
        lone.conductance("m3d"),
        lone.conductance("m3b"),
    );
    let loop_gain =
        lone.conductance("mk") / (lone.conductance("mk_out") - lone.conductance("mc_out"));
    let rout = 1.0 / gds2 + 1.0 / gds3 + (gm3 * (1.0 + loop_gain) + gmb3) / (gds2 * gds3);

    Hand {
        in_v: lone.in_v,
        kbias_v: lone.kbias_v,
        load_v: lone.load_v,
        reg_v: lone.reg_v,
        feedback_a: feedback,
        shares_pct,
        mid_offset_v,
        ratio_pct: 100.0 * gds2 / m2 * mid_offset_v,
        loop_gain,
        rout_mohm: rout / 1e6,
        cascode_vdsat: 2.0 * INPUT_CURRENT / gm3,
        source_vdsat: -2.0 * lone.current("mc") / lone.conductance("mc"),
        drop_v: BAND * m2 / gds2,
        reg_max_v: f64::NAN,
        edge_v: f64::NAN,
        railed: false,
        compliance_v: f64::NAN,
        diode_pct: f64::NAN,
        at_input_pct: f64::NAN,
    }
}

// With the load below the edge of compliance the loop has lost its hold: mid falls
// under M3's drop, and the output moves with M2's drain alone.
fn finish(mut hand: Hand, reg_max_v: f64, edge: &str, output_v: f64) -> Result<Hand, String> {
    hand.reg_max_v = reg_max_v;
    hand.edge_v = figure(edge, "drain_m3_v")?;
    hand.railed = hand.load_v < hand.edge_v;
    if hand.railed {
        hand.compliance_v = hand.load_v - hand.drop_v;
        hand.diode_pct = 100.0 * (figure(edge, "current_load")? / INPUT_CURRENT - 1.0);
    } else {
        hand.compliance_v = hand.edge_v;
        hand.diode_pct = hand.ratio_pct
            + 100.0 * (hand.load_v - output_v) / (hand.rout_mohm * 1e6 * INPUT_CURRENT);
    }
    hand.at_input_pct = 100.0 * (figure(edge, "current_input")? / INPUT_CURRENT - 1.0);
    Ok(hand)
}

// limits

// A value that is not a number makes the result none either, where f64::max would drop it.
fn greatest(values: &[f64]) -> f64 {
    values
        .iter()
        .copied()
        .fold(f64::NEG_INFINITY, |most, value| if value.is_nan() || value > most { value } else { most })
}

fn least(values: &[f64]) -> f64 {
    -greatest(&values.iter().map(|value| -value).collect::<Vec<_>>())
}

// The small slack keeps a value that is already round from moving a step, and a
// unit under 1 divides by whole steps, so 0.7 prints as 0.7.
fn steps_of(steps: f64, unit: f64) -> f64 {
    if unit < 1.0 {
        steps / (1.0 / unit).round()
    } else {
        steps * unit
    }
}

fn up_to(value: f64, unit: f64) -> f64 {
    steps_of((value / unit - 1e-9).ceil(), unit)
}

fn down_to(value: f64, unit: f64) -> f64 {
    steps_of((value / unit + 1e-9).floor(), unit)
}

fn two_figures(value: f64) -> f64 {
    10f64.powf(value.abs().log10().floor() - 1.0)
}

fn up_two_figures(value: f64) -> f64 {
    up_to(value, two_figures(value))
}

fn down_two_figures(value: f64) -> f64 {
    down_to(value, two_figures(value))
}

#[derive(Debug, PartialEq)]
struct Limits {
    in_v: (f64, f64),
    ratio_pct: f64,
    diode_pct: f64,
    rout_mohm: f64,
    compliance_v: f64,
}

fn limits(hands: &[Hand]) -> Limits {
    let all = |value: fn(&Hand) -> f64| -> Vec<f64> { hands.iter().map(value).collect() };
    Limits {
        in_v: (
            down_to(least(&all(|hand| hand.in_v)) - INPUT_MARGIN_V, 0.01),
            up_to(greatest(&all(|hand| hand.in_v)) + INPUT_MARGIN_V, 0.01),
        ),
        ratio_pct: up_two_figures(WIRING_PCT + greatest(&all(|hand| hand.ratio_pct.abs()))),
        diode_pct: up_two_figures(WIRING_PCT + greatest(&all(|hand| hand.diode_pct.abs()))),
        rout_mohm: down_two_figures(ROUT_SHARE * least(&all(|hand| hand.rout_mohm))),
        compliance_v: up_to(
            greatest(&all(|hand| hand.compliance_v)) + COMPLIANCE_MARGIN_V,
            0.01,
        ),
    }
}

// bench on the schematic

struct Bench {
    in_v: f64,
    ratio_pct: f64,
    diode_err_pct: f64,
    load_v: f64,
    rout_mohm: f64,
    compliance_v: f64,
    at_input_err_pct: f64,
    mid_v: f64,
    reg_v: f64,
    kbias_v: f64,
    feedback_a: f64,
}


fn bench_extra(output_v: f64) -> String {
    format!(
        "alter vhold dc = 0\nalter vscale dc = 1\nalter vout dc = {output_v}\nop\n\
         let mid_v = v(xn1x1.mid)\nlet reg_v = v(xn1x1.reg)\nlet kbias_v = v(xn1x1.kbias)\n\
         let feedback_a = i(v.xn1x1.vprobe_k)\nprint mid_v reg_v kbias_v feedback_a\n.endc"
    )
}

fn read_bench(log: &str) -> Result<Bench, String> {
    Ok(Bench {
        in_v: figure(log, "n1x1_in_v")?,
        ratio_pct: figure(log, "n1x1_ratio_pct")?,
        diode_err_pct: figure(log, "n1x1_diode_err_pct")?,
        load_v: figure(log, "n1x1_load_v")?,
        rout_mohm: figure(log, "n1x1_rout_mohm")?,
        compliance_v: figure(log, "n1x1_compliance_v")?,
        at_input_err_pct: figure(log, "n1x1_at_input_err_pct")?,
        mid_v: figure(log, "mid_v")?,
        reg_v: figure(log, "reg_v")?,
        kbias_v: figure(log, "kbias_v")?,
        feedback_a: figure(log, "feedback_a")?,
    })
}

fn agree(hand: &Hand, bench: &Bench) -> Vec<String> {
    let mut failures = Vec::new();
    let mut check = |what: &str, ok: bool, hand: f64, bench: f64| {
        if !ok || !hand.is_finite() || !bench.is_finite() {
            failures.push(format!("{what}: hand {hand:.4}, bench {bench:.4}"));
        }
    };
    check(
        "input voltage",
        (hand.in_v - bench.in_v).abs() <= INPUT_AGREE_V,
        hand.in_v,
        bench.in_v,
    );
    check(
        "ratio error (%)",
        (hand.ratio_pct - bench.ratio_pct).abs() <= RATIO_AGREE_PCT,
        hand.ratio_pct,
        bench.ratio_pct,
    );
    let factor = (hand.rout_mohm / bench.rout_mohm).max(bench.rout_mohm / hand.rout_mohm);
    check(
        "output resistance (MOhm)",
        bench.rout_mohm > 0.0 && factor <= ROUT_AGREE,
        hand.rout_mohm,
        bench.rout_mohm,
    );
    check(
        "compliance (V)",
        (hand.compliance_v - bench.compliance_v).abs() <= COMPLIANCE_AGREE_V,
        hand.compliance_v,
        bench.compliance_v,
    );

    // railed, the hand value holds M3's gate at the edge of the loop, below where it
    // goes, so it bounds the error from above
    let diode_ok = if hand.railed {
        bench.diode_err_pct <= hand.diode_pct.abs() + RATIO_AGREE_PCT
    } else {
        (hand.diode_pct.abs() - bench.diode_err_pct).abs() <= RATIO_AGREE_PCT
    };
    check(
        "diode-load error (%)",
        diode_ok,
        hand.diode_pct,
        bench.diode_err_pct,
    );
    check(
        "I_K (uA)",
        (bench.feedback_a / hand.feedback_a - 1.0).abs() <= FEEDBACK_AGREE,
        1e6 * hand.feedback_a,
        1e6 * bench.feedback_a,
    );
    failures
}

// the run

fn hand_matches_bench(kit: &Kit) {
    let _turn = TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = pdk_root(kit.name);
    let work = scratch(&format!("regulated_{}", kit.name));

    // schematic netlist from the crate
    let built = work.join("build");
    build_views(kit.name, &built);
    let netlist = fs::read_to_string(built.join(format!("{CELL}.spice"))).unwrap_or_else(|error| {
        panic!(
            "lazymirror build --kit {} wrote no {CELL}.spice ({error})",
            kit.name
        )
    });
    let found = devices(&netlist, kit).unwrap_or_else(|error| panic!("{}: {error}", kit.name));
    let bench_deck = fs::read_to_string(root.join(kit.bench)).unwrap();
    let load = load(&bench_deck).unwrap_or_else(|error| panic!("{}: {error}", kit.bench));

    let mut subckts: String = found.iter().map(Device::subckt).collect();
    subckts.push_str(&load);
    let kappa = device(&found, "m1").aspect() / device(&found, "ma").aspect();
    let k_current = INPUT_CURRENT / kappa;
    let probed = work.join("probed.spice");
    // MK's drain goes onto a 0 V source in a copy of the netlist, so the bench can read I_K
    fs::write(&probed, probe_drain(&netlist, CELL, "xmk", "vprobe_k").unwrap()).unwrap();

    let mut hands = Vec::new();
    let mut failures = Vec::new();
    for corner in &kit.corners {
        let models: Models = common::models(&corner.models, &pdk_root)
            .unwrap_or_else(|error| panic!("{error}"));
        let folder = work.join(corner.name);

        // lone devices
        let header = format!(
            "{}.param current={INPUT_CURRENT:e} kcurrent={k_current:e} vout={}\n{subckts}",
            models.header,
            kit.output_v()
        );
        let deck = fs::read_to_string(root.join(DEVICES_DECK)).unwrap();
        let log = run_ngspice(
            &folder.join("devices"),
            &with_header(&deck, &header).unwrap(),
            &models,
        );
        let lone = Lone::read(&log)
            .unwrap_or_else(|error| panic!("{} {}: {error}", kit.name, corner.name));
        let swing = fs::read_to_string(folder.join("devices").join(SWING_FILE))
            .map_err(|error| error.to_string())
            .and_then(|text| read_swing(&text))
            .unwrap_or_else(|error| panic!("{} {}: {error}", kit.name, corner.name));
        let operating = Operating {
            lone,
            k_current,
            output_v: kit.output_v(),
            vdd: corner.models.corner.supply(),
        };
        let hand = first_order(&operating);
        let allowed = operating.lone.conductance("mk") / operating.lone.current("mk") * hand.drop_v;
        let top = reg_max(&swing, hand.reg_v, allowed)
            .unwrap_or_else(|error| panic!("{} {}: {error}", kit.name, corner.name));

        // the edge of compliance
        let header = format!(
            "{}.param current={INPUT_CURRENT:e} reg_max_v={top} mid_low_v={} in_v={} load_v={}\n{subckts}",
            models.header,
            hand.in_v + hand.mid_offset_v - hand.drop_v,
            hand.in_v,
            hand.load_v
        );
        let deck = fs::read_to_string(root.join(EDGE_DECK)).unwrap();
        let edge = run_ngspice(
            &folder.join("edge"),
            &with_header(&deck, &header).unwrap(),
            &models,
        );
        let hand = finish(hand, top, &edge, operating.output_v)
            .unwrap_or_else(|error| panic!("{} {}: {error}", kit.name, corner.name));

        // the bench on the schematic, with the loop's nodes printed
        let header = format!("{}.include {}\n", models.header, probed.display());
        assert_eq!(
            bench_deck.matches("\n.endc").count(),
            1,
            "{} must hold one .endc",
            kit.bench
        );
        let deck = bench_deck.replace("\n.endc", &format!("\n{}", bench_extra(operating.output_v)));
        let log = run_ngspice(
            &folder.join("bench"),
            &with_header(&deck, &header).unwrap(),
            &models,
        );
        let bench = read_bench(&log)
            .unwrap_or_else(|error| panic!("{} {}: {error}", kit.name, corner.name));

        let name = format!("{} {}", kit.name, corner.name);
        println!(
            "{name}: in {:.4} V, kbias {:.4} V, reg {:.4} V (VDD - reg {:.3} V, MC V_DS,sat {:.3} V, M3 V_DS,sat {:.3} V), load {:.4} V",
            hand.in_v, hand.kbias_v, hand.reg_v, operating.vdd - hand.reg_v, hand.source_vdsat, hand.cascode_vdsat, hand.load_v
        );
        println!(
            "{name}: I_A {:+.2} %, I_C {:+.2} %, MK at reg {:+.2} %, I_K {:.3} uA, mid - in {:+.2} mV, ratio {:+.3} %",
            hand.shares_pct[0], hand.shares_pct[1], hand.shares_pct[2], 1e6 * hand.feedback_a, 1e3 * hand.mid_offset_v, hand.ratio_pct
        );
        println!(
            "{name}: loop gain {:.1}, R_o {:.1} MOhm, band drop of mid {:.2} mV, reg max {:.4} V, edge {:.4} V, {}, compliance {:.4} V, diode {:+.3} %, at the input {:+.3} %",
            hand.loop_gain, hand.rout_mohm, 1e3 * hand.drop_v, hand.reg_max_v, hand.edge_v,
            if hand.railed { "load below the edge" } else { "load above the edge" },
            hand.compliance_v, hand.diode_pct, hand.at_input_pct
        );
        println!(
            "{name}: bench in {:.4} V, ratio {:+.3} %, diode {:.3} %, load {:.4} V, R_o {:.1} MOhm, compliance {:.4} V, at the input {:.3} %, mid {:.4} V, reg {:.4} V, kbias {:.4} V, I_K {:.3} uA",
            bench.in_v, bench.ratio_pct, bench.diode_err_pct, bench.load_v, bench.rout_mohm, bench.compliance_v,
            bench.at_input_err_pct, bench.mid_v, bench.reg_v, bench.kbias_v, 1e6 * bench.feedback_a
        );
        for failure in agree(&hand, &bench) {
            failures.push(format!("{name}: {failure}"));
        }
        if hand.edge_v >= kit.window.0 {
            failures.push(format!(
                "{name}: the edge of compliance at {:.3} V is inside the output resistance window",
                hand.edge_v
            ));
        }
        hands.push(hand);
    }

    let limits = limits(&hands);
    println!(
        "{}: limits in_v {:.2} to {:.2} V, ratio {} %, diode {} %, rout {} MOhm, compliance {:.2} V",
        kit.name, limits.in_v.0, limits.in_v.1, limits.ratio_pct, limits.diode_pct, limits.rout_mohm, limits.compliance_v
    );
    assert!(
        failures.is_empty(),
        "{}:\n{}",
        kit.name,
        failures.join("\n")
    );
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn hand_matches_bench_sky130() {
    hand_matches_bench(&SKY130);
}

#[test]
fn hand_matches_bench_sg13g2() {
    hand_matches_bench(&SG13G2);
}

// readers and rules on made-up inputs

fn netlist(kit: &Kit) -> String {
    let (n, p, unit, key) = (
        kit.nmos,
        kit.pmos,
        kit.length_suffix,
        if kit.name == "sky130" { "nf" } else { "ng" },
    );
    format!(
        "* {CELL} (written by lazymirror)\n\
         .subckt {CELL} iin iout vdd vss\n\
         xm1 iin iin vss vss {n} w=16{unit} l=1{unit} {key}=8\n\
         xm2 mid iin vss vss {n} w=16{unit} l=1{unit} {key}=8\n\
         xm3 iout reg mid vss {n} w=16{unit} l=1{unit} {key}=8\n\
         xmk reg mid vss vss {n} w=4{unit} l=1{unit} {key}=2\n\
         xma kbias iin vss vss {n} w=4{unit} l=1{unit} {key}=2\n\
         xmb kbias kbias vdd vdd {p} w=4{unit} l=1{unit} {key}=4\n\
         xmc reg kbias vdd vdd {p} w=4{unit} l=1{unit} {key}=4\n\
         xd1 mid vss mid vss {n} w=4{unit} l=1{unit} {key}=2\n\
         .ends {CELL}\n"
    )
}

#[test]
fn devices_read_each_kit() {
    for kit in [&SKY130, &SG13G2] {
        let found = devices(&netlist(kit), kit).unwrap();
        assert_eq!(found.len(), ROLES.len());
        let m1 = device(&found, "m1");
        assert_eq!((m1.w, m1.l), (16.0, 1.0));
        assert_eq!(
            device(&found, "m1").aspect() / device(&found, "ma").aspect(),
            4.0
        );
        assert_eq!(device(&found, "mc").model, kit.pmos);
        assert!(device(&found, "m3")
            .subckt()
            .starts_with(".subckt m3 d g s b\nxdevice d g s b "));
    }
}

#[test]
fn devices_fail_when_changed() {
    let right = netlist(&SG13G2);
    for (from, to) in [
        ("xma kbias iin vss vss", "* xma kbias iin vss vss"),
        ("xmk reg mid vss vss", "xmk reg iin vss vss"),
        ("xm2 mid iin vss vss sg13_lv_nmos w=16u", "xm2 mid iin vss vss sg13_lv_nmos w=16"),
        ("xm2 mid iin vss vss sg13_lv_nmos w=16u", "xm2 mid iin vss vss sg13_lv_nmos w=x6u"),
        ("xm2 mid iin vss vss sg13_lv_nmos w=16u l=1u", "xm2 mid iin vss vss sg13_lv_nmos w=16u"),
        ("xmc reg kbias vdd vdd sg13_lv_pmos", "xmc reg kbias vdd vdd sg13_lv_nmos"),
        ("xmc reg kbias vdd vdd", "xmc reg kbias vdd vss"),
        ("xd1 mid vss mid vss", "xd1 mid vss iout vss"),
        (".subckt regulated_mirror_n1x1 iin iout vdd vss", ".subckt regulated_mirror_n1x1 iin iout vss vdd"),
        ("xm1 iin iin vss vss sg13_lv_nmos w=16u l=1u ng=8\n", "xm1 iin iin vss vss sg13_lv_nmos w=16u l=1u ng=8\nxm0 iin iin vss vss sg13_lv_nmos w=16u l=1u ng=8\n"),
        ("xm3 iout reg mid vss sg13_lv_nmos w=16u l=1u ng=8\n", "xm3 iout reg mid vss sg13_lv_nmos\n"),
    ] {
        let changed = right.replace(from, to);
        assert_ne!(changed, right, "{from}");
        assert!(devices(&changed, &SG13G2).is_err(), "{to}");
    }
    assert!(devices(&netlist(&SKY130), &SG13G2).is_err());
    assert!(devices(&netlist(&SG13G2), &SKY130).is_err());
}

#[test]
fn load_comes_from_bench() {
    let bench = "* bench\nvload load out 0\nxload_n1x1 load load vdd vdd sg13_lv_pmos w=4u l=1u ng=1\n.end\n";
    assert_eq!(
        load(bench).unwrap(),
        ".subckt load d g s b\nxdevice d g s b sg13_lv_pmos w=4u l=1u ng=1\n.ends load\n"
    );
    assert!(load("* bench\n.end\n").is_err());
    assert!(load(&bench.replace("xload_n1x1 load load", "xload_n1x1 load out")).is_err());
    assert!(load(&format!(
        "{bench}xload_other a a vdd vdd sg13_lv_pmos w=4u l=1u\n"
    ))
    .is_err());
}

fn lone_log(skip: &str) -> String {
    let mut log = String::from(
        "step_low = -1.0e-03\nstep_high = 1.0e-03\nin_v = 0.67\nkbias_v = 0.68\nload_v = 0.70\nreg_v = 1.48\n",
    );
    for slot in SLOTS {
        for (prefix, value) in [
            ("current_low", 4.99e-6),
            ("current", 5.0e-6),
            ("current_high", 5.01e-6),
        ] {
            log.push_str(&format!("{prefix}_{slot} = {value:e}\n"));
        }
    }
    log.lines()
        .filter(|line| !line.starts_with(&format!("{skip} =")))
        .map(|line| format!("{line}\n"))
        .collect()
}

#[test]
fn lone_reads_every_slot() {
    let lone = Lone::read(&lone_log("")).unwrap();
    assert_eq!(lone.current("mc_out"), 5e-6);
    assert!((lone.conductance("m3b") - 1e-5).abs() < 1e-12);
    assert_eq!(lone.reg_v, 1.48);
}

#[test]
fn lone_fails_on_missing_or_garbled_value() {
    assert!(Lone::read(&lone_log("current_high_m3b")).is_err());
    assert!(Lone::read(&lone_log("reg_v")).is_err());
    assert!(Lone::read(&lone_log("").replace("in_v = 0.67", "in_v = 0.6x7")).is_err());
    assert!(
        Lone::read(&lone_log("").replace("step_high = 1.0e-03", "step_high = -1.0e-03")).is_err()
    );
}

fn swing(points: &[(f64, f64, f64)]) -> String {
    points
        .iter()
        .map(|(reg, mc, mk)| format!(" {reg:e} {mc:e} {reg:e} {mk:e}\n"))
        .collect()
}

#[test]
fn swing_fails_when_garbled() {
    let right = swing(&[(0.0, 5e-6, 4e-6), (0.001, 5e-6, 4.1e-6)]);
    assert_eq!(read_swing(&right).unwrap().len(), 2);
    assert!(read_swing(" 0 5e-06 0\n").is_err());
    assert!(read_swing(&right.replace("4.1e-6", "4.1x-6")).is_err());
    assert!(read_swing(" 0 5e-06 0 nan\n").is_err());
    assert!(read_swing(" 0 5e-06 1e-3 4e-06\n").is_err());
    assert!(read_swing(&swing(&[(0.001, 5e-6, 4e-6), (0.001, 5e-6, 4e-6)])).is_err());
}

// MC holds 5 uA up to 1.5 V and falls 1 % each millivolt above it, while MK stays at 5 uA
fn falling() -> Vec<[f64; 3]> {
    (0..=300)
        .map(|step| {
            let reg = 1.4 + step as f64 * 1e-3;
            let mc = if reg <= 1.5 {
                5e-6
            } else {
                5e-6 * (1.0 - (reg - 1.5) * 10.0)
            };
            [reg, mc, 5e-6]
        })
        .collect()
}

#[test]
fn reg_max_finds_the_shortfall() {
    // a 5 % shortfall is reached 5 mV above 1.5 V
    let allowed = -(0.95f64).ln();
    let top = reg_max(&falling(), 1.45, allowed * 0.999).unwrap();
    assert!((top - 1.505).abs() < 1e-4, "{top}");
    let later = reg_max(&falling(), 1.45, allowed * 1.001).unwrap();
    assert!(later > 1.505 && later < 1.506, "{later}");

    // MK's rise counts as much as MC's fall
    let rising: Vec<[f64; 3]> = falling()
        .into_iter()
        .map(|[reg, _, _]| {
            [
                reg,
                5e-6,
                if reg <= 1.5 {
                    5e-6
                } else {
                    5e-6 / (1.0 - (reg - 1.5) * 10.0)
                },
            ]
        })
        .collect();
    let top = reg_max(&rising, 1.45, allowed * 0.999).unwrap();
    assert!((top - 1.505).abs() < 1e-4, "{top}");
}

#[test]
fn reg_max_fails_without_an_edge() {
    let flat: Vec<[f64; 3]> = falling()
        .into_iter()
        .map(|[reg, _, _]| [reg, 5e-6, 5e-6])
        .collect();
    assert!(reg_max(&flat, 1.45, 0.05).is_err());
    assert!(reg_max(&falling(), 1.8, 0.05).is_err());
    assert!(reg_max(&falling(), 1.45, 0.0).is_err());
    let dead: Vec<[f64; 3]> = falling()
        .into_iter()
        .map(|[reg, _, mk]| [reg, 0.0, mk])
        .collect();
    assert!(reg_max(&dead, 1.45, 0.05).is_err());

    // MC cut off at once gives the first point past the edge
    let cut: Vec<[f64; 3]> = falling()
        .into_iter()
        .map(|[reg, mc, mk]| [reg, if reg > 1.6 { 0.0 } else { mc.max(4.9e-6) }, mk])
        .collect();
    let top = reg_max(&cut, 1.45, 0.05).unwrap();
    assert!((top - 1.601).abs() < 1e-9, "{top}");
}

fn hand(compliance_v: f64, ratio_pct: f64, diode_pct: f64, rout_mohm: f64, in_v: f64) -> Hand {
    Hand {
        in_v,
        kbias_v: 0.68,
        load_v: 0.70,
        reg_v: 1.48,
        feedback_a: 5e-6,
        shares_pct: [0.0; 3],
        mid_offset_v: 0.0,
        ratio_pct,
        loop_gain: 75.0,
        rout_mohm,
        cascode_vdsat: 0.13,
        source_vdsat: 0.2,
        drop_v: 0.009,
        reg_max_v: 1.65,
        edge_v: compliance_v,
        railed: false,
        compliance_v,
        diode_pct,
        at_input_pct: -0.2,
    }
}

#[test]
fn rounding_holds_each_step() {
    assert_eq!(up_two_figures(0.699), 0.7);
    assert_eq!(up_two_figures(0.7), 0.7);
    assert_eq!(up_two_figures(0.7001), 0.71);
    assert_eq!(up_two_figures(2.79), 2.8);
    assert_eq!(up_two_figures(1.594), 1.6);
    assert_eq!(down_two_figures(145.5), 140.0);
    assert_eq!(down_two_figures(30.4), 30.0);
    assert_eq!(down_two_figures(29.99), 29.0);
    assert_eq!(up_to(0.7082, 0.01), 0.71);
    assert_eq!(up_to(0.71, 0.01), 0.71);
    assert_eq!(down_to(0.6513, 0.01), 0.65);
    assert_eq!(down_to(0.65, 0.01), 0.65);
    assert_eq!(down_to(0.6499, 0.01), 0.64);
}

#[test]
fn limits_take_the_worst_corner_in_either_order() {
    let first = hand(0.677, -0.078, -0.079, 1969.0, 0.672);
    let second = hand(0.688, -0.199, -1.095, 181.9, 0.693);
    let third = hand(0.587, 0.068, 0.068, 3322.0, 0.661);
    let expected = Limits {
        in_v: (0.65, 0.71),
        ratio_pct: 0.7,
        diode_pct: 1.6,
        rout_mohm: 140.0,
        compliance_v: 0.71,
    };
    assert_eq!(limits(&[first, second, third]), expected);
    let first = hand(0.677, -0.078, -0.079, 1969.0, 0.672);
    let second = hand(0.688, -0.199, -1.095, 181.9, 0.693);
    let third = hand(0.587, 0.068, 0.068, 3322.0, 0.661);
    assert_eq!(limits(&[third, second, first]), expected);

    // a positive error counts as much as a negative one
    let limits = limits(&[
        hand(0.6, 0.3, -0.1, 200.0, 0.67),
        hand(0.6, -0.2, 0.9, 200.0, 0.67),
    ]);
    assert_eq!((limits.ratio_pct, limits.diode_pct), (0.8, 1.4));
    assert_eq!((greatest(&[1.0, 2.0]), greatest(&[2.0, 1.0])), (2.0, 2.0));
    assert_eq!((least(&[1.0, 2.0]), least(&[2.0, 1.0])), (1.0, 1.0));
    assert!(greatest(&[1.0, f64::NAN, 2.0]).is_nan());
    assert!(greatest(&[f64::NAN, 1.0]).is_nan());
    assert!(least(&[1.0, f64::NAN]).is_nan());
}

const EDGE_LOG: &str = "drain_m3_v = 7.0e-01\nmid_load_v = 6.5e-01\ncurrent_load = 1.98e-05\ncurrent_input = 1.99e-05\n";

#[test]
fn finish_tells_the_load_from_the_edge() {
    // the load at 0.70 V, the edge just below and just above it
    let regulated = finish(
        hand(f64::NAN, -0.1, f64::NAN, 1000.0, 0.67),
        1.6,
        &EDGE_LOG.replace("7.0e-01", "6.999e-01"),
        0.95,
    )
    .unwrap();
    assert!(!regulated.railed);
    assert_eq!(regulated.compliance_v, 0.6999);
    assert!((regulated.diode_pct - (-0.1 - 100.0 * 0.25 / (1e9 * 20e-6))).abs() < 1e-9);
    let railed = finish(
        hand(f64::NAN, -0.1, f64::NAN, 1000.0, 0.67),
        1.6,
        &EDGE_LOG.replace("7.0e-01", "7.001e-01"),
        0.95,
    )
    .unwrap();
    assert!(railed.railed);
    assert!((railed.compliance_v - (0.70 - 0.009)).abs() < 1e-12);
    assert!((railed.diode_pct + 1.0).abs() < 1e-9);
    assert!((railed.at_input_pct + 0.5).abs() < 1e-9);
    assert!(finish(
        hand(f64::NAN, -0.1, f64::NAN, 1000.0, 0.67),
        1.6,
        "drain_m3_v = 7.0e-01\n",
        0.95
    )
    .is_err());
}


fn bench(
    in_v: f64,
    ratio_pct: f64,
    diode_err_pct: f64,
    rout_mohm: f64,
    compliance_v: f64,
    feedback_a: f64,
) -> Bench {
    Bench {
        in_v,
        ratio_pct,
        diode_err_pct,
        load_v: 0.70,
        rout_mohm,
        compliance_v,
        at_input_err_pct: 0.2,
        mid_v: 0.665,
        reg_v: 1.47,
        kbias_v: 0.68,
        feedback_a,
    }
}

#[test]
fn agree_holds_each_tolerance() {
    let reference = hand(0.677, -0.078, -0.079, 1000.0, 0.672);
    assert!(agree(
        &reference,
        &bench(0.672, -0.078, 0.079, 1000.0, 0.677, 5e-6)
    )
    .is_empty());
    for (bench, what) in [
        (bench(0.6741, -0.078, 0.079, 1000.0, 0.677, 5e-6), "input"),
        (bench(0.6699, -0.078, 0.079, 1000.0, 0.677, 5e-6), "input"),
        (bench(0.672, 0.023, 0.079, 1000.0, 0.677, 5e-6), "ratio"),
        (bench(0.672, -0.179, 0.079, 1000.0, 0.677, 5e-6), "ratio"),
        (bench(0.672, 0.078, 0.079, 1000.0, 0.677, 5e-6), "ratio"),
        (bench(0.672, -0.078, 0.18, 1000.0, 0.677, 5e-6), "diode"),
        (
            bench(0.672, -0.078, 0.079, 1501.0, 0.677, 5e-6),
            "resistance",
        ),
        (
            bench(0.672, -0.078, 0.079, 666.0, 0.677, 5e-6),
            "resistance",
        ),
        (
            bench(0.672, -0.078, 0.079, -1000.0, 0.677, 5e-6),
            "resistance",
        ),
        (
            bench(0.672, -0.078, 0.079, 1000.0, 0.6981, 5e-6),
            "compliance",
        ),
        (
            bench(0.672, -0.078, 0.079, 1000.0, 0.6559, 5e-6),
            "compliance",
        ),
        (bench(0.672, -0.078, 0.079, 1000.0, 0.677, 5.26e-6), "I_K"),
        (bench(0.672, -0.078, 0.079, 1000.0, 0.677, 4.74e-6), "I_K"),
        (bench(f64::NAN, -0.078, 0.079, 1000.0, 0.677, 5e-6), "input"),
    ] {
        let failures = agree(&reference, &bench);
        assert_eq!(failures.len(), 1, "{what}: {failures:?}");
        assert!(failures[0].contains(what), "{what}: {failures:?}");
    }
    assert!(agree(
        &reference,
        &bench(0.6739, -0.17, -0.01, 1499.0, 0.696, 5.24e-6)
    )
    .is_empty());
    assert!(agree(
        &reference,
        &bench(0.6701, 0.0, 0.179, 667.0, 0.658, 4.76e-6)
    )
    .is_empty());

    // railed, the hand value only bounds the bench
    let mut railed = hand(0.587, -0.2, -1.1, 180.0, 0.661);
    railed.railed = true;
    assert!(agree(&railed, &bench(0.661, -0.2, 0.3, 180.0, 0.587, 5e-6)).is_empty());
    assert!(agree(&railed, &bench(0.661, -0.2, 1.19, 180.0, 0.587, 5e-6)).is_empty());
    assert_eq!(
        agree(&railed, &bench(0.661, -0.2, 1.21, 180.0, 0.587, 5e-6)).len(),
        1
    );
}

// first-order values on made-up lone devices
#[test]
fn first_order_adds_the_three_shares() {
    let mut log = lone_log("");
    // MA +1 %, MC -3 %, MK +7 % of 5 uA, MK's gate 1 mV either side moves it by 75 nA,
    // and MC's drain 1 mV up lowers its current by 10 nA
    for (from, to) in [
        (
            "current_low_mc_out = 4.99e-6",
            "current_low_mc_out = 5.01e-6",
        ),
        (
            "current_high_mc_out = 5.01e-6",
            "current_high_mc_out = 4.99e-6",
        ),
        ("current_ma = 5e-6", "current_ma = 5.05e-6"),
        ("current_mc = 5e-6", "current_mc = 4.85e-6"),
        ("current_mk = 5e-6", "current_mk = 5.35e-6"),
        ("current_low_mk = 4.99e-6", "current_low_mk = 5.275e-6"),
        ("current_high_mk = 5.01e-6", "current_high_mk = 5.425e-6"),
    ] {
        assert!(log.contains(from), "{from}");
        log = log.replace(from, to);
    }
    let operating = Operating {
        lone: Lone::read(&log).unwrap(),
        k_current: 5e-6,
        output_v: 0.95,
        vdd: 1.8,
    };
    let result = first_order(&operating);
    let gm_over_i = 0.15e-6 / 2e-3 / 5.35e-6;
    let offset = (1.01f64 * 0.97 / 1.07).ln() / gm_over_i;
    assert!(
        (result.mid_offset_v - offset).abs() < 1e-9,
        "{}",
        result.mid_offset_v
    );
    assert!(result.mid_offset_v < 0.0);
    assert!((result.ratio_pct - 100.0 * 1e-5 / 5e-6 * offset).abs() < 1e-9);
    assert!((result.drop_v - 1e-3 * 5e-6 / 1e-5).abs() < 1e-12);

    // every other conductance 10 uS, so A = 75 uS / 20 uS
    let expected = 1e5 + 1e5 + (1e-5 * (1.0 + 3.75) + 1e-5) * 1e10;
    assert!(
        ((result.rout_mohm * 1e6) / expected - 1.0).abs() < 1e-9,
        "{}",
        result.rout_mohm
    );
}

// the bench's own compliance search on made-up outputs

fn compliance_block(bench: &str) -> Result<String, String> {
    let lines: Vec<&str> = bench.lines().collect();
    let starts: Vec<usize> = (0..lines.len()).filter(|&index| lines[index].starts_with("* compliance")).collect();
    let [start] = starts[..] else {
        return Err(format!("{} compliance blocks in the bench, one expected", starts.len()));
    };
    let end = (start..lines.len())
        .find(|&index| lines[index].trim() == ".endc")
        .ok_or("the compliance block is not closed by .endc")?;
    Ok(lines[start..end].join("\n"))
}

static SEARCHES: AtomicUsize = AtomicUsize::new(0);

// The output is a current sink i = 20 uA * shape(v), with the load's voltage given.
fn search(bench: &str, shape: &str, load_v: Option<f64>) -> Result<f64, String> {
    let block = compliance_block(bench)?;
    let set = load_v.map(|value| format!("set load_v = \"{value}\"\n")).unwrap_or_default();
    let deck = format!(
        "* compliance search on a made-up output\n\
         vhold hold 0 0\nvout vout 0 0.9\nvscale scale 0 1\n\
         bforce_n1x1 n1x1_force 0 v = (1 - v(hold)) * v(scale) * v(vout)\n\
         vprobe_n1x1 n1x1_force n1x1_out 0\n\
         bsink n1x1_out 0 i = 20e-6 * ({shape})\n\
         .control\nset num_threads=1\n{set}{block}\n.endc\n.end\n"
    )
    .replace("v(x)", "v(n1x1_out)");
    let folder = scratch(&format!("regulated_search_{}", SEARCHES.fetch_add(1, Ordering::Relaxed)));
    fs::write(folder.join("deck.sp"), &deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("ngspice could not be started ({error})"))?;
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    fs::remove_dir_all(&folder).unwrap();
    if !output.status.success() || log.contains("Error") {
        return Err(log);
    }
    figure(&log, "n1x1_compliance_v")
}

#[test]
fn compliance_search_finds_the_band() {
    for kit in [&SKY130, &SG13G2] {
        let bench = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(kit.bench)).unwrap();

        // flat above a knee at 0.5 V: in the band from 0.4995 V
        let knee = search(&bench, "min(1, v(x) / 0.5)", Some(0.7)).unwrap();
        assert!((knee - 0.4995).abs() < 2e-4, "{} {knee}", kit.name);

        // 0.2 % lower from 0.55 V to 0.6 V: the last stretch counts
        let dip = search(&bench, "min(1, v(x) / 0.5) * (v(x) > 0.55 && v(x) < 0.6 ? 0.998 : 1)", Some(0.7)).unwrap();
        assert!((dip - 0.6).abs() < 2e-3, "{} {dip}", kit.name);

        // 0.2 % higher there instead
        let bump = search(&bench, "min(1, v(x) / 0.5) * (v(x) > 0.55 && v(x) < 0.6 ? 1.002 : 1)", Some(0.7)).unwrap();
        assert!((bump - 0.6).abs() < 2e-3, "{} {bump}", kit.name);

        // rising 0.5 %/V to the top: 0.1 % below the top is 0.2 V below it
        let slope = search(&bench, "min(1, v(x) / 0.1) * (1 + 0.005 * v(x))", Some(0.7)).unwrap();
        assert!((slope - (0.7 - 0.001 * (1.0 + 0.005 * 0.7) / 0.005)).abs() < 2e-3, "{} {slope}", kit.name);

        // just inside and just outside the band all the way down to the knee
        let inside = search(&bench, "v(x) < 0.3 ? v(x) / 0.3 * 0.9991 : 0.9991 + 0.0009 * (v(x) - 0.3) / 0.4", Some(0.7)).unwrap();
        assert!((inside - 0.3).abs() < 2e-3, "{} {inside}", kit.name);
        let outside = search(&bench, "v(x) < 0.3 ? v(x) / 0.3 * 0.9989 : 0.9989 + 0.0011 * (v(x) - 0.3) / 0.4", Some(0.7)).unwrap();
        assert!(outside > 0.3 + 0.01, "{} {outside}", kit.name);
    }
}

#[test]
fn compliance_search_fails_without_its_inputs() {
    let bench = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(SKY130.bench)).unwrap();
    assert!(search(&bench, "min(1, v(x) / 0.5)", None).is_err());
    assert!(compliance_block(&bench.replace("* compliance", "* sweep")).is_err());
    assert!(compliance_block(&format!("{bench}\n* compliance again\n")).is_err());

    // a current that never leaves the band has no crossing and prints nothing
    assert!(search(&bench, "1", Some(0.7)).is_err());
}
