// Input offset of both differential pairs on each kit, from the kit's mismatch parameters, against a Monte Carlo of the written cells

mod common;

use std::fs;
use std::path::Path;
use std::time::Instant;

use common::mismatch::{agree, mean, read, section, sg13g2_mismatch, sigma, sky130_mismatch, starts_with, Mismatch};
use common::{at_corner, build_views, figure, microns, models, pdk_root, run_ngspice, scratch, with_header, ModelSet};
use lazymirror::kit::{Sg13g2, Sky130};
use lazymirror::spice_read;

// Every copy of a cell draws its own mismatch, so one run of 100 copies is 100 samples.
// A sigma from 100 samples spreads by 1/sqrt(2 * 99), about 7 %, so 25 % is 3.5 of those
// spreads, and a factor of 2 either way lies 7 spreads out.
const SAMPLES: usize = 100;
const TOLERANCE: f64 = 0.25;
const SEED: u64 = 1;

// Half the 20 uA tail.
const SIDE_CURRENT: f64 = 10e-6;

// A known offset put in series with g1 must read back within 2 %. Taking the offset as the
// current split over its slope at zero input reads 0.2 to 0.7 % high at 10 mV.
const INJECTED_MV: f64 = 10.0;
const INJECTED_MATCH: f64 = 0.02;

// A matched schematic must read no offset at all, only rounding.
const NOMINAL_OFFSET_MV: f64 = 1e-6;

// The lone device's source is on the rail, while the pair's sits 0.2 to 0.35 V off it, where
// the body effect moves gm by a few per cent. 10 % leaves room for that and still catches a
// factor of 2.
const GM_DECK: &str = "tests/cases/pair_gm.sp";
const GM_MATCH: f64 = 0.10;
const CURRENT_MATCH: f64 = 0.01;

// pairs

struct Pair {
    cell: &'static str,
    // the figures' prefix, and the bench's lines of this pair that each copy repeats
    prefix: &'static str,
    instance: &'static str,
    probes: [&'static str; 2],
    tail: &'static str,
    // the bench's nets of this pair that each copy gets its own of
    nets: [&'static str; 3],
}

const PAIRS: [Pair; 2] = [
    Pair {
        cell: "diff_pair_n",
        prefix: "n",
        instance: "xn",
        probes: ["vprobe1_n", "vprobe2_n"],
        tail: "itail_n",
        nets: ["d1_n", "d2_n", "s_n"],
    },
    Pair {
        cell: "diff_pair_p",
        prefix: "p",
        instance: "xp",
        probes: ["vprobe1_p", "vprobe2_p"],
        tail: "itail_p",
        nets: ["d1_p", "d2_p", "s_p"],
    },
];

impl Pair {
    fn elements(&self) -> [&'static str; 4] {
        [self.instance, self.probes[0], self.probes[1], self.tail]
    }
}

// kits

struct Kit {
    // typical first
    corners: [ModelSet; 3],
    bench: &'static str,
    nmos: &'static str,
    pmos: &'static str,
    length_suffix: &'static str,
    finger_key: &'static str,
    header: fn(&Path) -> Result<String, String>,
    mismatch: fn(&Path, &str, &str) -> Result<Mismatch, String>,
}

const SKY130: Kit = Kit {
    corners: [at_corner::<Sky130>(0), at_corner::<Sky130>(1), at_corner::<Sky130>(2)],
    bench: "tb/diff_pair.sp",
    nmos: "sky130_fd_pr__nfet_01v8",
    pmos: "sky130_fd_pr__pfet_01v8",
    length_suffix: "",
    finger_key: "nf",
    header: sky130_header,
    mismatch: sky130_mismatch,
};

const SG13G2: Kit = Kit {
    corners: [at_corner::<Sg13g2>(0), at_corner::<Sg13g2>(1), at_corner::<Sg13g2>(2)],
    bench: "tb/diff_pair_sg13g2.sp",
    nmos: "sg13_lv_nmos",
    pmos: "sg13_lv_pmos",
    length_suffix: "u",
    finger_key: "ng",
    header: sg13g2_header,
    mismatch: sg13g2_mismatch,
};

// The kit's typical section with mismatch, its includes made absolute, as the lines of the deck.
fn sky130_header(folder: &Path) -> Result<String, String> {
    let library = folder.join("libs.tech/combined/sky130.lib.spice");
    let text = read(&library)?;
    let lines = section(&text, "tt_mm").map_err(|error| format!("{}: {error}", library.display()))?;
    let base = library.parent().unwrap();
    let mut header = String::new();
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            [keyword, path] if keyword.eq_ignore_ascii_case(".include") => {
                header.push_str(&format!(".include {}\n", base.join(path).display()));
            }
            [keyword, ..] if keyword.eq_ignore_ascii_case(".include") || keyword.eq_ignore_ascii_case(".lib") => {
                return Err(format!("{}: tt_mm holds `{}`, which the test can't place", library.display(), line.trim()));
            }
            _ => header.push_str(&format!("{}\n", line.trim())),
        }
    }
    Ok(header)
}

fn sg13g2_header(folder: &Path) -> Result<String, String> {
    let library = folder.join("libs.tech/ngspice/models/cornerMOSlv.lib");
    if !library.is_file() {
        return Err(format!("no model library at {}", library.display()));
    }
    Ok(format!(".lib {} mos_tt_mismatch\n", library.display()))
}

// the written devices

#[derive(Clone, Debug, PartialEq)]
struct Side {
    w: f64,
    l: f64,
    fingers: u32,
}

// M1 and M2 of a written pair, which must be alike. Lengths are in microns.
fn sides(netlist: &str, pair: &Pair, kit: &Kit) -> Result<Side, String> {
    let deck = spice_read::parse(netlist).map_err(|error| format!("{}: {error}", pair.cell))?;
    let cell = deck.subckt(pair.cell).ok_or_else(|| format!("no subcircuit {}", pair.cell))?;
    let model = if pair.prefix == "p" { kit.pmos } else { kit.nmos };
    let mut found = Vec::new();
    for (name, gate) in [("xm1", "g1"), ("xm2", "g2")] {
        let device = cell.instances.iter().find(|device| device.name == name).ok_or_else(|| format!("{} has no {name}", pair.cell))?;
        if device.model != model || device.nets.get(1).map(String::as_str) != Some(gate) || device.nets.get(2).map(String::as_str) != Some("s") {
            return Err(format!("{name} of {} is not a {model} with its gate on {gate} and its source on s", pair.cell));
        }
        let value = |key: &str| {
            device.params.iter().find(|(name, _)| name == key).map(|(_, value)| value.as_str()).ok_or_else(|| format!("{name} of {} has no {key}", pair.cell))
        };
        let length = |key: &str| -> Result<f64, String> {
            let text = value(key)?;
            microns(text, kit.length_suffix).ok_or_else(|| format!("{name} of {} has {key}={text}", pair.cell))
        };
        let fingers: u32 = value(kit.finger_key)?.parse().map_err(|_| format!("{name} of {} has no finger count", pair.cell))?;
        found.push(Side { w: length("w")?, l: length("l")?, fingers });
    }
    if found[0] != found[1] {
        return Err(format!("M1 and M2 of {} differ: {:?} and {:?}", pair.cell, found[0], found[1]));
    }
    Ok(found.remove(0))
}

// prediction

// sigma of the input offset in mV: both devices' threshold draws, and their current-factor draws
// referred to the input through gm/I.
fn predicted_mv(vth: f64, current: f64, gm_over_i: f64) -> f64 {
    1e3 * (2.0 * (vth.powi(2) + (current / gm_over_i).powi(2))).sqrt()
}

// The schematic has one instance for each device, so the kit draws once over its whole area.
fn schematic_mv(mismatch: &Mismatch, side: &Side, gm_over_i: f64) -> f64 {
    let sigma = mismatch.finger(side.w, side.l);
    predicted_mv(sigma.vth, sigma.current, gm_over_i)
}

// The extracted netlist has one instance for each finger.
fn extracted_mv(mismatch: &Mismatch, side: &Side, gm_over_i: f64) -> f64 {
    let fingers = side.fingers as f64;
    let sigma = mismatch.finger(side.w / fingers, side.l);
    predicted_mv(sigma.vth, sigma.current, gm_over_i) / fingers.sqrt()
}

// decks

fn element(line: &str) -> &str {
    line.split_whitespace().next().unwrap_or("")
}

// The bench's lines up to its control block, without the title.
fn netlist_lines(bench: &str) -> Result<Vec<&str>, String> {
    let lines: Vec<&str> = bench.lines().skip(1).take_while(|line| !starts_with(line.trim(), ".control")).collect();
    if lines.len() + 1 == bench.lines().count() {
        return Err("the bench has no control block".into());
    }
    Ok(lines)
}

fn only_line<'a>(lines: &[&'a str], name: &str) -> Result<usize, String> {
    let found: Vec<usize> = (0..lines.len()).filter(|&index| element(lines[index]).eq_ignore_ascii_case(name)).collect();
    match found[..] {
        [index] => Ok(index),
        _ => Err(format!("the bench has {} lines of {name}, one expected", found.len())),
    }
}

// The bench with a source of `-offset` mV in series with g1 of every pair.
fn injected(bench: &str, offset_mv: f64) -> Result<String, String> {
    let lines: Vec<&str> = bench.lines().collect();
    let mut out: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    for pair in &PAIRS {
        let index = only_line(&lines, pair.instance)?;
        let mut words: Vec<String> = lines[index].split_whitespace().map(String::from).collect();
        if words.len() < 2 {
            return Err(format!("{} has no nets", pair.instance));
        }
        let gate = std::mem::replace(&mut words[1], format!("{}_inject", pair.instance));
        out[index] = format!("vinject_{} {gate} {}_inject {}m\n{}", pair.instance, pair.instance, -offset_mv, words.join(" "));
    }
    Ok(out.join("\n") + "\n")
}

// The bench's netlist with every pair, its probes and its tail repeated `count` times, each copy
// on nets of its own, and a control block that prints every copy's offset.
fn monte_carlo(bench: &str, count: usize) -> Result<String, String> {
    let title = bench.lines().next().ok_or("the bench is empty")?;
    let lines = netlist_lines(bench)?;
    let mut repeated: Vec<usize> = Vec::new();
    for pair in &PAIRS {
        for name in pair.elements() {
            repeated.push(only_line(&lines, name)?);
        }
    }

    let mut deck = format!("{title}\n");
    for (index, line) in lines.iter().enumerate() {
        if !repeated.contains(&index) && !starts_with(line.trim(), ".end") {
            deck.push_str(line);
            deck.push('\n');
        }
    }
    for copy in 1..=count {
        for pair in &PAIRS {
            for name in pair.elements() {
                let words: Vec<String> = lines[only_line(&lines, name)?]
                    .split_whitespace()
                    .enumerate()
                    .map(|(position, word)| match position {
                        0 => format!("{word}_{copy}"),
                        _ if pair.nets.contains(&word) => format!("{word}_{copy}"),
                        _ => word.to_string(),
                    })
                    .collect();
                deck.push_str(&words.join(" "));
                deck.push('\n');
            }
        }
    }

    deck.push_str(".control\nset num_threads=1\ndc vid -1m 1m 1m\n");
    for copy in 1..=count {
        for pair in &PAIRS {
            let [first, second] = pair.probes;
            deck.push_str(&format!(
                "let split = i({first}_{copy}) - i({second}_{copy})\nlet {0}_offset_mv_{copy} = -1e3 * split[1] * 2e-3 / (split[2] - split[0])\nprint {0}_offset_mv_{copy}\n",
                pair.prefix
            ));
        }
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

// figures

// Every copy's offset, each printed once as a finite number.
fn offsets(log: &str, prefix: &str, count: usize) -> Result<Vec<f64>, String> {
    (1..=count).map(|copy| figure(log, &format!("{prefix}_offset_mv_{copy}"))).collect()
}

// the comparison

// The written cells of one kit: their sides, and the lines that include their netlists.
struct Written {
    sides: Vec<Side>,
    netlists: Vec<String>,
    includes: String,
}

fn written(kit: &Kit, work: &Path) -> Written {
    let name = kit.corners[0].name;
    let views = work.join("views");
    build_views(name, &views);
    let mut found = Written { sides: Vec::new(), netlists: Vec::new(), includes: String::new() };
    for pair in &PAIRS {
        let path = views.join(format!("{}.spice", pair.cell));
        let netlist = read(&path).unwrap_or_else(|error| panic!("{error}"));
        found.sides.push(sides(&netlist, pair, kit).unwrap_or_else(|error| panic!("{name}: {error}")));
        found.netlists.push(netlist);
        found.includes.push_str(&format!(".include {}\n", path.display()));
    }
    found
}

fn offset_matches_monte_carlo(kit: &Kit) {
    let started = Instant::now();
    let name = kit.corners[0].name;
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = pdk_root(name);
    let folder = pdk_root.join(kit.corners[0].files.pdk);
    let nominal = models(&kit.corners[0], &pdk_root).unwrap_or_else(|error| panic!("{error}"));
    let work = scratch(&format!("pair_offset_{name}"));
    let Written { sides: found, includes: cells, .. } = written(kit, &work);
    let bench = read(&root.join(kit.bench)).unwrap_or_else(|error| panic!("{error}"));

    // gm/I and the offset of the matched schematic at typical
    let header = format!("{}{cells}", nominal.header);
    let log = run_ngspice(&work.join("nominal"), &with_header(&bench, &header).unwrap(), &nominal);
    let mut gm_over_i = Vec::new();
    for pair in &PAIRS {
        let value = |figure_name: &str| figure(&log, &format!("{}_{figure_name}", pair.prefix)).unwrap_or_else(|error| panic!("{name}: {error}"));
        let (gm, offset) = (1e-6 * value("gm_us"), value("offset_mv"));
        assert!(gm > 0.0, "{name} {}: gm = {gm} S", pair.cell);
        assert!(offset.abs() < NOMINAL_OFFSET_MV, "{name} {}: the matched schematic reads {offset} mV", pair.cell);
        gm_over_i.push(gm / SIDE_CURRENT);
    }

    // the bench's offset against a known one
    let deck = with_header(&injected(&bench, INJECTED_MV).unwrap(), &header).unwrap();
    let log = run_ngspice(&work.join("injected"), &deck, &nominal);
    for pair in &PAIRS {
        let read_back = figure(&log, &format!("{}_offset_mv", pair.prefix)).unwrap_or_else(|error| panic!("{name}: {error}"));
        println!("{name} {}: {INJECTED_MV} mV in series with g1 reads {read_back:.4} mV", pair.cell);
        assert!(
            (read_back / -INJECTED_MV - 1.0).abs() < INJECTED_MATCH,
            "{name} {}: an offset of {INJECTED_MV} mV in series with g1 reads {read_back} mV, not {} mV",
            pair.cell,
            -INJECTED_MV
        );
    }

    // Monte Carlo of the written cells
    let mismatch_lines = (kit.header)(&folder).unwrap_or_else(|error| panic!("{name}: {error}"));
    let rest: String = nominal.header.lines().skip(1).map(|line| format!("{line}\n")).collect();
    let header = format!("{mismatch_lines}{rest}{cells}.option seed={SEED}\n");
    let deck = with_header(&monte_carlo(&bench, SAMPLES).unwrap(), &header).unwrap();
    let log = run_ngspice(&work.join("monte_carlo"), &deck, &nominal);

    // prediction against the Monte Carlo
    let draws = |model: &str| (kit.mismatch)(&folder, &mismatch_lines, model).unwrap_or_else(|error| panic!("{name} {model}: {error}"));
    let mut failures = Vec::new();
    for ((pair, side), gm_over_i) in PAIRS.iter().zip(&found).zip(gm_over_i) {
        let mismatch = draws(if pair.prefix == "p" { kit.pmos } else { kit.nmos });
        let values = offsets(&log, pair.prefix, SAMPLES).unwrap_or_else(|error| panic!("{name}: {error}"));
        let monte_carlo = sigma(&values);
        let schematic = schematic_mv(&mismatch, side, gm_over_i);
        let extracted = extracted_mv(&mismatch, side, gm_over_i);
        let finger = mismatch.finger(side.w / side.fingers as f64, side.l);
        println!(
            "{name} {}: gm/I {gm_over_i:.2} /V, finger sigma(Vth) {:.3} mV and sigma(I) {:.3} %, {} fingers a side",
            pair.cell,
            1e3 * finger.vth,
            1e2 * finger.current,
            side.fingers
        );
        println!(
            "{name} {}: predicted sigma {schematic:.3} mV on the schematic, Monte Carlo {monte_carlo:.3} mV (mean {:+.3} mV, {SAMPLES} copies, seed {SEED}); \
             predicted with an instance for each finger, as extracted, {extracted:.3} mV (3 sigma {:.3} mV)",
            pair.cell,
            mean(&values),
            3.0 * extracted
        );
        if let Err(error) = agree(monte_carlo, schematic, TOLERANCE, "mV") {
            failures.push(format!("{}: {error}", pair.cell));
        }
    }
    println!("{name}: {:.0} s", started.elapsed().as_secs_f64());
    assert!(failures.is_empty(), "{name}:\n{}", failures.join("\n"));
    fs::remove_dir_all(&work).unwrap();
}

// gm of a lone M1 at the side current, the hand value of the gm rows

// M1 of a written pair as a subcircuit of its own with the body on the source.
fn lone_subckt(netlist: &str, pair: &Pair) -> Result<String, String> {
    let deck = spice_read::parse(netlist).map_err(|error| format!("{}: {error}", pair.cell))?;
    let cell = deck.subckt(pair.cell).ok_or_else(|| format!("no subcircuit {}", pair.cell))?;
    let device = cell.instances.iter().find(|device| device.name == "xm1").ok_or_else(|| format!("{} has no xm1", pair.cell))?;
    let parameters: Vec<String> = device.params.iter().map(|(key, value)| format!("{key}={value}")).collect();
    Ok(format!(
        ".subckt lone_{0} d g rail\nxlone d g rail rail {1} {2}\n.ends lone_{0}\n",
        pair.prefix,
        device.model,
        parameters.join(" ")
    ))
}

fn close(value: f64, reference: f64, tolerance: f64) -> bool {
    value.is_finite() && reference.is_finite() && reference > 0.0 && (value / reference - 1.0).abs() <= tolerance
}

fn gm_matches_lone_device(kit: &Kit) {
    let name = kit.corners[0].name;
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = pdk_root(name);
    let work = scratch(&format!("pair_gm_{name}"));
    let found = written(kit, &work);
    let bench = read(&root.join(kit.bench)).unwrap_or_else(|error| panic!("{error}"));
    let lone_deck = read(&root.join(GM_DECK)).unwrap_or_else(|error| panic!("{error}"));
    let lone: String = PAIRS
        .iter()
        .zip(&found.netlists)
        .map(|(pair, netlist)| lone_subckt(netlist, pair).unwrap_or_else(|error| panic!("{name}: {error}")))
        .collect();

    let mut failures = Vec::new();
    for corner in &kit.corners {
        let setup = models(corner, &pdk_root).unwrap_or_else(|error| panic!("{error}"));
        let place = work.join(corner.corner.name);
        let lone_log = run_ngspice(&place.join("lone"), &with_header(&lone_deck, &format!("{}{lone}", setup.header)).unwrap(), &setup);
        let bench_log = run_ngspice(&place.join("bench"), &with_header(&bench, &format!("{}{}", setup.header, found.includes)).unwrap(), &setup);
        for pair in &PAIRS {
            let value = |log: &str, figure_name: &str| {
                figure(log, &format!("{}_{figure_name}", pair.prefix)).unwrap_or_else(|error| panic!("{name} {}: {error}", corner.corner.name))
            };
            let current = value(&lone_log, "current_ua");
            assert!(close(current, 1e6 * SIDE_CURRENT, CURRENT_MATCH), "{name} {}: the copy of lone_{} carries {current} uA", corner.corner.name, pair.prefix);
            let (hand, simulated) = (value(&lone_log, "gm_us"), value(&bench_log, "gm_us"));
            println!(
                "{name} {} {}: lone M1 gm {hand:.2} uS at {current:.3} uA, bench gm {simulated:.2} uS on the schematic ({:+.1} %)",
                pair.cell,
                corner.corner.name,
                100.0 * (simulated / hand - 1.0)
            );
            if !close(simulated, hand, GM_MATCH) {
                failures.push(format!("{} {}: the bench's gm {simulated} uS is not within {} % of the lone device's {hand} uS", pair.cell, corner.corner.name, 100.0 * GM_MATCH));
            }
        }
    }
    assert!(failures.is_empty(), "{name}:\n{}", failures.join("\n"));
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn gm_matches_lone_device_sky130() {
    gm_matches_lone_device(&SKY130);
}

#[test]
fn gm_matches_lone_device_sg13g2() {
    gm_matches_lone_device(&SG13G2);
}

#[test]
fn offset_matches_monte_carlo_sky130() {
    offset_matches_monte_carlo(&SKY130);
}

#[test]
fn offset_matches_monte_carlo_sg13g2() {
    offset_matches_monte_carlo(&SG13G2);
}

// readers and decks on made-up inputs

const BENCH: &str = "\
* pair bench
vid id 0 0
vcm_n cm_n 0 1.0
ein1_n g1_n cm_n id 0 0.5
vhold_n hold_n 0 1.0
vprobe1_n hold_n d1_n 0
vprobe2_n hold_n d2_n 0
xn g1_n g2_n d1_n d2_n s_n vss diff_pair_n
itail_n s_n vss 20u
vprobe1_p d1_p hold_p 0
vprobe2_p d2_p hold_p 0
xp g1_p g2_p d1_p d2_p s_p vdd diff_pair_p
itail_p vdd s_p 20u
.control
dc vid -1m 1m 1m
.endc
.end
";

#[test]
fn monte_carlo_repeats_each_pair() {
    let deck = monte_carlo(BENCH, 2).unwrap();
    for line in [
        "xn_1 g1_n g2_n d1_n_1 d2_n_1 s_n_1 vss diff_pair_n",
        "vprobe2_n_2 hold_n d2_n_2 0",
        "itail_p_2 vdd s_p_2 20u",
        "xp_2 g1_p g2_p d1_p_2 d2_p_2 s_p_2 vdd diff_pair_p",
        "vcm_n cm_n 0 1.0",
        "print p_offset_mv_2",
    ] {
        assert_eq!(deck.lines().filter(|other| *other == line).count(), 1, "{line}\n{deck}");
    }
    for gone in ["xn g1_n", "itail_n s_n", "vprobe1_p d1_p "] {
        assert!(!deck.contains(gone), "{gone}\n{deck}");
    }
    assert_eq!(deck.matches(".control").count(), 1);
    assert_eq!(deck.matches("dc vid").count(), 1);
    assert!(deck.starts_with("* pair bench\n"));
}

#[test]
fn monte_carlo_needs_every_line_once() {
    for broken in [
        BENCH.replace("itail_n s_n vss 20u\n", ""),
        BENCH.replace("xp g1_p", "xp g1_p g1_p\nxp g1_p"),
        BENCH.replace(".control\n", ""),
        String::new(),
    ] {
        assert!(monte_carlo(&broken, 2).is_err(), "{broken}");
    }
}

#[test]
fn injected_offset_sits_before_g1() {
    let deck = injected(BENCH, 10.0).unwrap();
    assert!(deck.contains("vinject_xn g1_n xn_inject -10m\nxn xn_inject g2_n d1_n d2_n s_n vss diff_pair_n\n"), "{deck}");
    assert!(deck.contains("vinject_xp g1_p xp_inject -10m\nxp xp_inject g2_p"), "{deck}");
    assert!(injected(&BENCH.replace("xp g1_p", "* xp g1_p"), 10.0).is_err());
}

#[test]
fn offsets_read_every_copy() {
    let log = "n_offset_mv_1 = 1.5e+00\nn_offset_mv_2 = -2.5\np_offset_mv_1 = 0.5\n";
    assert_eq!(offsets(log, "n", 2).unwrap(), [1.5, -2.5]);
    assert_eq!(offsets(log, "p", 1).unwrap(), [0.5]);
}

#[test]
fn offsets_fail_when_missing_or_garbled() {
    let log = "n_offset_mv_1 = 1.5e+00\nn_offset_mv_2 = -2.5\n";
    assert!(offsets(log, "n", 3).is_err());
    assert!(offsets(log, "p", 1).is_err());
    assert!(offsets("", "n", 1).is_err());
    for garbled in ["n_offset_mv_2 = -2.5x", "n_offset_mv_2 =", "n_offset_mv_2 = nan", "n_offset_mv_2 = -2.5 mV"] {
        let log = format!("n_offset_mv_1 = 1.5\n{garbled}\n");
        assert!(offsets(&log, "n", 2).is_err(), "{garbled}");
    }
    let twice = format!("{log}n_offset_mv_2 = -2.5\n");
    assert!(offsets(&twice, "n", 2).is_err());
}

#[test]
fn agree_holds_tolerance() {
    assert!(agree(1.0, 1.0, TOLERANCE, "mV").is_ok());
    for (monte_carlo, predicted) in [(1.24, 1.0), (0.76, 1.0), (1.0, 0.81)] {
        assert!(agree(monte_carlo, predicted, TOLERANCE, "mV").is_ok(), "{monte_carlo} {predicted}");
    }
    for (monte_carlo, predicted) in [(1.26, 1.0), (0.74, 1.0), (2.0, 1.0), (1.0, 2.0), (1.0, 0.79)] {
        assert!(agree(monte_carlo, predicted, TOLERANCE, "mV").is_err(), "{monte_carlo} {predicted}");
    }
    for (monte_carlo, predicted) in [(0.0, 1.0), (1.0, 0.0), (f64::NAN, 1.0), (1.0, f64::INFINITY), (-1.0, -1.0)] {
        assert!(agree(monte_carlo, predicted, TOLERANCE, "mV").is_err(), "{monte_carlo} {predicted}");
    }
}

#[test]
fn prediction_adds_both_devices() {
    // 1 mV of threshold and 1 % of current at gm/I = 10 /V each add 1 mV, on both devices
    assert!((predicted_mv(1e-3, 0.0, 10.0) - 2f64.sqrt()).abs() < 1e-9);
    assert!((predicted_mv(1e-3, 0.01, 10.0) - 2.0).abs() < 1e-9);

    // eight fingers a side draw eight times, the schematic's one instance once over the same area
    let mismatch = Mismatch { vth: 4e-3, vth_geometry: None, beta: 0.0, width: 0.0, length: 0.0 };
    let side = Side { w: 16.0, l: 1.0, fingers: 8 };
    let one = 1e3 * 2f64.sqrt() * 4e-3 / 4.0;
    assert!((schematic_mv(&mismatch, &side, 10.0) - one).abs() < 1e-9);
    assert!((extracted_mv(&mismatch, &side, 10.0) - one).abs() < 1e-9);

    // fixed width and length draws do not shrink with area, so fingers add up to more
    let widths = Mismatch { vth: 0.0, vth_geometry: None, beta: 0.0, width: 0.004, length: 0.0 };
    assert!((schematic_mv(&widths, &side, 10.0) - 1e3 * 2f64.sqrt() * 0.004 / 16.0 / 10.0).abs() < 1e-9);
    assert!((extracted_mv(&widths, &side, 10.0) - 1e3 * 2f64.sqrt() * 0.004 / 2.0 / 10.0 / 8f64.sqrt()).abs() < 1e-9);
}

const PAIR_NETLIST: &str = "\
* diff_pair_n
.subckt diff_pair_n g1 g2 d1 d2 s vss
xm1 d1 g1 s vss sg13_lv_nmos w=16u l=1u ng=8
xm2 d2 g2 s vss sg13_lv_nmos w=16u l=1u ng=8
xd1 s vss s vss sg13_lv_nmos w=4u l=1u ng=2
.ends diff_pair_n
";

#[test]
fn sides_read_the_written_pair() {
    assert_eq!(sides(PAIR_NETLIST, &PAIRS[0], &SG13G2).unwrap(), Side { w: 16.0, l: 1.0, fingers: 8 });
    for broken in [
        PAIR_NETLIST.replace("xm2 d2 g2 s vss sg13_lv_nmos w=16u", "xm2 d2 g2 s vss sg13_lv_nmos w=16.5u"),
        PAIR_NETLIST.replace("xm2 d2 g2 s", "xm2 d2 g1 s"),
        PAIR_NETLIST.replace("l=1u ng=8\nxm2", "l=1 ng=8\nxm2"),
        PAIR_NETLIST.replace("ng=8\nxm2", "nf=8\nxm2"),
        PAIR_NETLIST.replace("xm1 ", "xm3 "),
        PAIR_NETLIST.replace("sg13_lv_nmos", "sg13_lv_pmos"),
        PAIR_NETLIST.replace(".ends diff_pair_n\n", ""),
    ] {
        assert!(sides(&broken, &PAIRS[0], &SG13G2).is_err(), "{broken}");
    }
    assert!(sides(PAIR_NETLIST, &PAIRS[0], &SKY130).is_err());
}

#[test]
fn sky130_header_places_the_includes() {
    let folder = scratch("pair_sky130_header");
    let combined = folder.join("libs.tech/combined");
    fs::create_dir_all(&combined).unwrap();
    let library = combined.join("sky130.lib.spice");
    fs::write(&library, ".lib tt\n.param MC_MM_SWITCH=0\n.endl tt\n.lib tt_mm\n.param MC_MM_SWITCH=1\n.include continuous/models_fet.spice\n.endl tt_mm\n").unwrap();
    let header = sky130_header(&folder).unwrap();
    assert_eq!(header, format!(".param MC_MM_SWITCH=1\n.include {}\n", combined.join("continuous/models_fet.spice").display()));

    fs::write(&library, ".lib tt\n.param MC_MM_SWITCH=0\n.endl tt\n").unwrap();
    assert!(sky130_header(&folder).is_err());
    fs::write(&library, ".lib tt_mm\n.lib other.spice tt\n.endl tt_mm\n").unwrap();
    assert!(sky130_header(&folder).is_err());
    fs::remove_file(&library).unwrap();
    assert!(sky130_header(&folder).is_err());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn lone_device_copies_m1() {
    let text = lone_subckt(PAIR_NETLIST, &PAIRS[0]).unwrap();
    assert_eq!(text, ".subckt lone_n d g rail\nxlone d g rail rail sg13_lv_nmos w=16u l=1u ng=8\n.ends lone_n\n");
    assert!(lone_subckt(&PAIR_NETLIST.replace("xm1 ", "xm3 "), &PAIRS[0]).is_err());
    assert!(lone_subckt(PAIR_NETLIST, &PAIRS[1]).is_err());
}

#[test]
fn close_holds_tolerance_both_ways() {
    assert!(close(109.0, 100.0, 0.10) && close(91.0, 100.0, 0.10));
    assert!(!close(111.0, 100.0, 0.10) && !close(89.0, 100.0, 0.10));
    assert!(!close(-100.0, 100.0, 0.10) && !close(100.0, -100.0, 0.10));
    assert!(!close(f64::NAN, 100.0, 0.10) && !close(100.0, 0.0, 0.10));
}
