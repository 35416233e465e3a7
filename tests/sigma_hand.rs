// Ratio mismatch of every mirror pair on each kit, from the kit's own mismatch parameters, against signoff's Monte Carlo

mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;
use std::process::Command;
use std::sync::Mutex;
use std::time::Instant;

use common::{build_views, figure, logical_lines, microns, models, pdk_root, run_ngspice, scratch, subckt_body, with_header, ModelSet, SG13G2_TYPICAL, SKY130_TYPICAL};
use common::mismatch::{
    agauss_sigma, agree, assignments, geometry_factor, mean, parameter, read, sg13g2_mismatch, sigma, sky130_mismatch, starts_with, template_numbers, FingerSigma, Mismatch,
    SG13G2_SHIFT, SKY130_NFET_DRAW, SKY130_NFET_SHIFT,
};

const CORNER: &str = "typical";
const SAMPLES: usize = 40;
const CORES: &str = "2";
const GM_DECK: &str = "tests/cases/finger_gm.sp";
const CURRENT_MATCH: f64 = 0.01;

// A sigma from 40 samples spreads by 1/sqrt(2 * 39), about 11 %, so 30 % is
// 2.7 of those spreads. A right prediction then fails about once in a hundred
// mirrors, and a factor of 2 either way lies more than four spreads out.
const TOLERANCE: f64 = 0.30;

// The kits take turns, so the test keeps to two cores.
static TURN: Mutex<()> = Mutex::new(());

// mirrors

struct Mirror {
    bench: &'static str,
    cell: &'static str,
    // the figure's prefix in the bench, and the slot's prefix in the gm deck
    name: &'static str,
    slot: &'static str,
    input_current: f64,
    ratio: f64,
    pmos: bool,
    ports: &'static str,
    // the output device's drain
    output: &'static str,
    // every other device of the cell as its gate and channel, left out of the prediction
    others: &'static [(&'static str, [&'static str; 2])],
}

impl Mirror {
    fn figure(&self) -> String {
        format!("{}_ratio_pct", self.name)
    }

    fn rail(&self) -> &'static str {
        if self.pmos {
            "vdd"
        } else {
            "vss"
        }
    }
}

const MIRRORS: [Mirror; 4] = [
    Mirror {
        bench: "mirror",
        cell: "simple_mirror_n1x1",
        name: "n1x1",
        slot: "n1x1",
        input_current: 20e-6,
        ratio: 1.0,
        pmos: false,
        ports: "iin iout vss",
        output: "iout",
        others: &[],
    },
    Mirror {
        bench: "mirror",
        cell: "simple_mirror_n1x4",
        name: "n1x4",
        slot: "n1x4",
        input_current: 5e-6,
        ratio: 4.0,
        pmos: false,
        ports: "iin iout vss",
        output: "iout",
        others: &[],
    },
    Mirror {
        bench: "mirror",
        cell: "simple_mirror_p1x1",
        name: "p1x1",
        slot: "p1x1",
        input_current: 20e-6,
        ratio: 1.0,
        pmos: true,
        ports: "iin iout vdd",
        output: "iout",
        others: &[],
    },
    // M1 and M2 of the regulated mirror. The loop holds M2's drain on mid at M1's
    // voltage, so the pair is predicted as a simple mirror.
    Mirror {
        bench: "regulated",
        cell: "regulated_mirror_n1x1",
        name: "n1x1",
        slot: "rg_n1x1",
        input_current: 20e-6,
        ratio: 1.0,
        pmos: false,
        ports: "iin iout vdd vss",
        output: "mid",
        others: &[
            ("iin", ["kbias", "vss"]),
            ("reg", ["iout", "mid"]),
            ("mid", ["reg", "vss"]),
            ("kbias", ["kbias", "vdd"]),
            ("kbias", ["reg", "vdd"]),
            ("vss", ["mid", "mid"]),
            ("vdd", ["vdd", "vdd"]),
        ],
    },
];

// kits

struct Kit {
    models: ModelSet,
    config: &'static str,
    nmos: &'static str,
    pmos: &'static str,
    length_suffix: &'static str,
    mismatch: fn(&Path, &str, &str) -> Result<Mismatch, String>,
}

const SKY130: Kit = Kit {
    models: SKY130_TYPICAL,
    config: "signoff/primitives_sky130.toml",
    nmos: "sky130_fd_pr__nfet_01v8",
    pmos: "sky130_fd_pr__pfet_01v8",
    length_suffix: "",
    mismatch: sky130_mismatch,
};

const SG13G2: Kit = Kit {
    models: SG13G2_TYPICAL,
    config: "signoff/primitives_sg13g2.toml",
    nmos: "sg13_lv_nmos",
    pmos: "sg13_lv_pmos",
    length_suffix: "u",
    mismatch: sg13g2_mismatch,
};

// extracted netlist

#[derive(Debug)]
struct Device {
    fingers: usize,
    model: String,
    parameters: String,
    width: f64,
    length: f64,
}

fn net(name: &str) -> &str {
    name.split("__").next().unwrap_or(name)
}

fn devices(netlist: &str, mirror: &Mirror, kit: &Kit) -> Result<[Device; 2], String> {
    let cell = mirror.cell;
    let rail = mirror.rail();
    let model = if mirror.pmos { kit.pmos } else { kit.nmos };
    let lines = logical_lines(netlist);

    let header = format!(".subckt {cell} {}", mirror.ports);
    let mut sides: [Vec<Device>; 2] = [Vec::new(), Vec::new()];
    for line in subckt_body(&lines, &header, "extracted netlist")? {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else {
            continue;
        };
        if !(starts_with(first, "x") || starts_with(first, "m")) {
            continue;
        }
        let name = first;
        if words.len() < 6 {
            return Err(format!("{name} of {cell} is not a device line: {line:?}"));
        }
        let [drain, gate, source, bulk] = [words[1], words[2], words[3], words[4]].map(net);
        let channel = BTreeSet::from([drain, source]);
        if mirror
            .others
            .iter()
            .any(|(other, ends)| *other == gate && channel == BTreeSet::from(*ends))
        {
            continue;
        }
        if words[5] != model {
            return Err(format!("{name} of {cell} is a {}, not a {model}", words[5]));
        }
        if bulk != rail {
            return Err(format!("{name} of {cell} has its bulk on {bulk}"));
        }
        let side = match gate {
            _ if gate == rail && channel == BTreeSet::from([rail]) => continue,
            "iin" if channel == BTreeSet::from(["iin", rail]) => 0,
            "iin" if channel == BTreeSet::from([mirror.output, rail]) => 1,
            _ => {
                return Err(format!(
                    "{name} of {cell} has its gate on {gate} and its channel between {drain} and {source}"
                ))
            }
        };

        let parameters = &words[6..];
        let value = |key: &str| {
            parameters.iter().find_map(|word| {
                word.split_once('=')
                    .filter(|(name, _)| name.eq_ignore_ascii_case(key))
                    .map(|(_, value)| value)
            })
        };
        for key in ["m", "mult", "nf", "ng", "mm_ok"] {
            if let Some(found) = value(key) {
                if found != "1" {
                    return Err(format!(
                        "{name} of {cell} has {key}={found}, one device per finger expected"
                    ));
                }
            }
        }

        let length = |key: &str| -> Result<f64, String> {
            let text = value(key).ok_or_else(|| format!("{name} of {cell} has no {key}"))?;
            microns(text, kit.length_suffix).ok_or_else(|| {
                format!("{name} of {cell} has {key}={text}, not a {} length such as 2{}", kit.models.name, kit.length_suffix)
            })
        };
        sides[side].push(Device {
            fingers: 1,
            model: model.to_string(),
            parameters: parameters.join(" "),
            width: length("w")?,
            length: length("l")?,
        });
    }

    let mut found = Vec::new();
    for (side, fingers) in ["input", "output"].into_iter().zip(sides) {
        let mut fingers = fingers.into_iter();
        let Some(mut device) = fingers.next() else {
            return Err(format!("{cell} has no {side} finger"));
        };
        for other in fingers {
            if (other.width, other.length) != (device.width, device.length) {
                return Err(format!("the {side} fingers of {cell} differ in size"));
            }
            device.fingers += 1;
        }
        found.push(device);
    }
    Ok(found.try_into().unwrap())
}

// gm/I at each finger's current

fn finger_currents(mirror: &Mirror, devices: &[Device; 2]) -> [f64; 2] {
    let sign = if mirror.pmos { -1.0 } else { 1.0 };
    [
        sign * mirror.input_current / devices[0].fingers as f64,
        sign * mirror.ratio * mirror.input_current / devices[1].fingers as f64,
    ]
}

fn finger_subckt(slot: &str, device: &Device, pmos: bool) -> String {
    let (source, bulk) = if pmos {
        ("supply", "supply")
    } else {
        ("0", "0")
    };
    format!(
        ".subckt finger_{slot} d g supply\nxfinger d g {source} {bulk} {} {}\n.ends finger_{slot}\n",
        device.model, device.parameters
    )
}

// With the output forced to the input's voltage, a threshold step in either
// device moves the ratio by gm/I times the step, with gm taken at a fixed V_DS.
// A diode's own change of V_GS with current would give (gm + gds)/I, 3 to 4 %
// high on SG13G2, so the deck steps the gate of a copy with its drain held.
fn transconductance(log: &str, slot: &str, current: f64, pmos: bool) -> Result<f64, String> {
    let low = figure(log, "step_low")?;
    let high = figure(log, "step_high")?;
    let at = figure(log, &format!("current_{slot}"))?;
    if ((at - current) / current).abs() > CURRENT_MATCH {
        return Err(format!(
            "the copy of {slot} carries {at:e} A, the diode {current:e} A"
        ));
    }
    let ratio = figure(log, &format!("current_high_{slot}"))?
        / figure(log, &format!("current_low_{slot}"))?;
    let sign = if pmos { -1.0 } else { 1.0 };
    let value = sign * ratio.ln() / (high - low);
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(format!("{slot} has gm/I = {value} /V"))
    }
}

// prediction

struct Side {
    fingers: usize,
    gm_over_i: f64,
    finger: FingerSigma,
}

impl Side {
    fn vth(&self) -> f64 {
        self.finger.vth / (self.fingers as f64).sqrt()
    }

    fn variance(&self) -> f64 {
        ((self.gm_over_i * self.finger.vth).powi(2) + self.finger.current.powi(2))
            / self.fingers as f64
    }
}

fn predicted_pct(sides: &[Side; 2]) -> f64 {
    100.0 * (sides[0].variance() + sides[1].variance()).sqrt()
}

// Monte Carlo

struct Sample {
    number: usize,
    seed: u64,
    deck: String,
    log: String,
}

fn seed(deck: &str) -> Result<u64, String> {
    let mut seeds = Vec::new();
    for line in deck.lines() {
        let Some(first) = line.split_whitespace().next() else {
            continue;
        };
        if !(first.eq_ignore_ascii_case(".option") || first.eq_ignore_ascii_case(".options")) {
            continue;
        }
        for (key, value) in assignments(&line[first.len()..]) {
            if key.eq_ignore_ascii_case("seed") {
                seeds.push(
                    value
                        .parse::<u64>()
                        .map_err(|_| format!("seed={value} is not a seed"))?,
                );
            }
        }
    }
    match seeds[..] {
        [seed] => Ok(seed),
        _ => Err(format!("{} seeds in the deck, one expected", seeds.len())),
    }
}

fn without_seed(deck: &str) -> String {
    deck.lines()
        .filter(|line| seed(line).is_err())
        .collect::<Vec<_>>()
        .join("\n")
}

fn read_samples(folder: &Path, count: usize) -> Result<Vec<Sample>, String> {
    let prefix = format!("{CORNER}_sample_");
    let mut numbers = BTreeSet::new();
    let entries = fs::read_dir(folder)
        .map_err(|error| format!("cannot list {} ({error})", folder.display()))?;
    for entry in entries {
        let name = entry.map_err(|error| error.to_string())?.file_name();
        if let Some(number) = name.to_string_lossy().strip_prefix(&prefix) {
            let number: usize = number
                .parse()
                .map_err(|_| format!("{} is not a sample folder", name.to_string_lossy()))?;
            numbers.insert(number);
        }
    }
    let expected: BTreeSet<usize> = (1..=count).collect();
    if let Some(missing) = expected.difference(&numbers).next() {
        return Err(format!(
            "{} samples in {}, {count} expected, sample {missing} is missing",
            numbers.len(),
            folder.display()
        ));
    }
    if numbers.len() != count {
        return Err(format!(
            "{} samples in {}, {count} expected",
            numbers.len(),
            folder.display()
        ));
    }

    let mut samples: Vec<Sample> = Vec::new();
    for number in 1..=count {
        let run = folder.join(format!("{prefix}{number}"));
        let deck = read(&run.join("run.sp"))?;
        let log = read(&run.join("run.log"))?;
        let seed = seed(&deck).map_err(|error| format!("sample {number}: {error}"))?;
        if let Some(first) = samples.first() {
            if without_seed(&deck) != without_seed(&first.deck) {
                return Err(format!(
                    "sample {number} ran another deck than sample 1, not only another seed"
                ));
            }
        }
        if let Some(other) = samples.iter().find(|sample| sample.seed == seed) {
            return Err(format!(
                "samples {} and {number} share the seed {seed}",
                other.number
            ));
        }
        samples.push(Sample {
            number,
            seed,
            deck,
            log,
        });
    }
    Ok(samples)
}

fn sample_figures(samples: &[Sample], name: &str) -> Result<Vec<f64>, String> {
    samples
        .iter()
        .map(|sample| {
            figure(&sample.log, name).map_err(|error| format!("sample {}: {error}", sample.number))
        })
        .collect()
}

fn seeds_text(samples: &[Sample]) -> String {
    let seeds: Vec<u64> = samples.iter().map(|sample| sample.seed).collect();
    let first = seeds[0];
    if seeds.iter().zip(first..).all(|(seed, next)| *seed == next) {
        format!("seeds {first} to {}", seeds[seeds.len() - 1])
    } else {
        format!("seeds {seeds:?}")
    }
}

// the comparison

fn sigma_matches_monte_carlo(kit: &Kit) {
    let _turn = TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let started = Instant::now();
    let name = kit.models.name;
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = &pdk_root(name);
    let models = models(&kit.models, pdk_root).unwrap_or_else(|error| panic!("{error}"));

    let work = scratch(&format!("sigma_hand_{name}"));

    // signoff reads the views from build/KIT, so they are written there by the
    // binary that `make views` runs. No other test writes into build/.
    let views = root.join("build").join(name);
    build_views(name, &views);

    // Monte Carlo, one run of every bench
    let benches: BTreeSet<&str> = MIRRORS.iter().map(|mirror| mirror.bench).collect();
    let mut runs: BTreeMap<&str, (Vec<Sample>, String)> = BTreeMap::new();
    for bench in benches {
        let out = work.join("signoff").join(bench);
        let samples = SAMPLES.to_string();
        let output = Command::new("signoff")
            .args(["sim", kit.config, bench, "--corner", CORNER])
            .args(["--samples", &samples, "-j", CORES, "--out"])
            .arg(&out)
            .current_dir(root)
            .output()
            .unwrap_or_else(|error| panic!("signoff could not be started ({error})"));
        assert!(
            output.status.success(),
            "signoff sim {} {bench} failed ({}):\n{}{}",
            kit.config,
            output.status,
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        let folder = out.join("spec").join(bench);
        let samples = read_samples(&folder, SAMPLES).unwrap_or_else(|error| panic!("{error}"));
        let netlist = read(&folder.join(format!("{CORNER}_sample_1/cells.spice")))
            .unwrap_or_else(|error| panic!("{error}"));
        runs.insert(bench, (samples, netlist));
    }

    // fingers and the kit's draws
    let folder = pdk_root.join(kit.models.files.pdk);
    let first = &runs.values().next().unwrap().0[0];
    let mismatch = |model: &str| {
        (kit.mismatch)(&folder, &first.deck, model)
            .unwrap_or_else(|error| panic!("{name} {model}: {error}"))
    };
    let (nmos, pmos) = (mismatch(kit.nmos), mismatch(kit.pmos));
    let found: Vec<[Device; 2]> = MIRRORS
        .iter()
        .map(|mirror| {
            devices(&runs[mirror.bench].1, mirror, kit).unwrap_or_else(|error| panic!("{error}"))
        })
        .collect();

    // gm/I of every finger
    let mut header = models.header.clone();
    for (mirror, devices) in MIRRORS.iter().zip(&found) {
        let currents = finger_currents(mirror, devices);
        for ((side, device), current) in ["in", "out"].iter().zip(devices).zip(currents) {
            let slot = format!("{}_{side}", mirror.slot);
            header.push_str(&format!(".param current_{slot}={current:e}\n"));
            header.push_str(&finger_subckt(&slot, device, mirror.pmos));
        }
    }
    let deck = fs::read_to_string(root.join(GM_DECK)).unwrap();
    let deck = with_header(&deck, &header).unwrap();
    let log = run_ngspice(&work.join("gm"), &deck, &models);

    // prediction against the Monte Carlo
    let mut failures = Vec::new();
    for (mirror, devices) in MIRRORS.iter().zip(&found) {
        let kind = if mirror.pmos { &pmos } else { &nmos };
        let currents = finger_currents(mirror, devices);
        let mut sides = Vec::new();
        for ((side, device), current) in ["in", "out"].iter().zip(devices).zip(currents) {
            let slot = format!("{}_{side}", mirror.slot);
            let gm_over_i = transconductance(&log, &slot, current, mirror.pmos)
                .unwrap_or_else(|error| panic!("{name}: {error}"));
            sides.push(Side {
                fingers: device.fingers,
                gm_over_i,
                finger: kind.finger(device.width, device.length),
            });
        }
        let sides: [Side; 2] = sides.try_into().ok().unwrap();
        let predicted = predicted_pct(&sides);

        let samples = &runs[mirror.bench].0;
        let values = sample_figures(samples, &mirror.figure())
            .unwrap_or_else(|error| panic!("{name}: {error}"));
        let monte_carlo = sigma(&values);

        let cell = mirror.cell;
        for (side, data) in ["input", "output"].iter().zip(&sides) {
            println!(
                "{name} {cell} {side}: {} fingers, gm/I {:.2} /V, sigma(Vth) {:.3} mV per finger, {:.3} mV per device",
                data.fingers,
                data.gm_over_i,
                1e3 * data.finger.vth,
                1e3 * data.vth()
            );
        }
        println!(
            "{name} {cell}: predicted sigma {predicted:.3} % (3 sigma {:.3} %), Monte Carlo sigma {monte_carlo:.3} % (3 sigma {:.3} %), mean {:+.3} %, {} samples, {}",
            3.0 * predicted,
            3.0 * monte_carlo,
            mean(&values),
            values.len(),
            seeds_text(samples)
        );
        if let Err(error) = agree(monte_carlo, predicted, TOLERANCE, "%") {
            failures.push(format!("{cell}: {error}"));
        }
    }
    println!("{name}: {:.0} s", started.elapsed().as_secs_f64());
    assert!(failures.is_empty(), "{name}:\n{}", failures.join("\n"));

    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn sigma_matches_monte_carlo_sky130() {
    sigma_matches_monte_carlo(&SKY130);
}

#[test]
fn sigma_matches_monte_carlo_sg13g2() {
    sigma_matches_monte_carlo(&SG13G2);
}

// readers on made-up inputs

const GLOBALS: &str = "\
.option scale=1.0u

.param
* Between two devices: the constant times sqrt(2/dimension)
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  41A  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
";

#[test]
fn parameter_reads_kit_lines() {
    assert_eq!(
        parameter(GLOBALS, "sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
        Ok(3.356e-3)
    );
    assert_eq!(
        parameter(GLOBALS, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"),
        Ok(5.456e-3)
    );
    assert_eq!(parameter(GLOBALS, "SG13G2_LV_NMOS_DELVTO_MM"), Ok(0.0039));
    assert_eq!(
        parameter(
            ".param MC_MM_SWITCH=1\n.param a=2 MC_MM_SWITCH = 1\n",
            "MC_MM_SWITCH"
        ),
        Ok(1.0)
    );
}

#[test]
fn parameter_fails_when_missing() {
    for name in [
        "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
        "sw_mm_vth0_sky130_fd_pr__nfet",
        "sg13g2_lv_pmos_delvto_mm",
    ] {
        assert!(parameter(GLOBALS, name).is_err(), "{name}");
    }

    // only in a comment, or on a continuation that is not a .param
    let commented = "* .param sg13g2_lv_nmos_delvto_mm = 0.0039\n.model n nmos\n+ sg13g2_lv_nmos_delvto_mm = 0.0039\n";
    assert!(parameter(commented, "sg13g2_lv_nmos_delvto_mm").is_err());
    assert!(parameter("", "sg13g2_lv_nmos_delvto_mm").is_err());
}

#[test]
fn parameter_fails_when_garbled() {
    for text in [
        ".param sg13g2_lv_nmos_delvto_mm = 0.00x39\n",
        ".param sg13g2_lv_nmos_delvto_mm =\n",
        ".param sg13g2_lv_nmos_delvto_mm = 3.9m\n",
        ".param sg13g2_lv_nmos_delvto_mm = {0.0039*2}\n",
        ".param sg13g2_lv_nmos_delvto_mm = nan\n",
        ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_delvto_mm = 0.0049\n",
    ] {
        assert!(
            parameter(text, "sg13g2_lv_nmos_delvto_mm").is_err(),
            "{text}"
        );
    }
    assert!(parameter(GLOBALS, "sw_mm_tox_lv").is_err());
}

#[test]
fn template_reads_numbers() {
    let line = "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}";
    let numbers = template_numbers(line, SKY130_NFET_SHIFT).unwrap();
    assert_eq!(
        numbers,
        [0.008, 8.0, 0.992, 0.035, 7.0, 0.965, 0.001, 56.0, 0.999]
    );
    let factor = geometry_factor(&numbers.try_into().unwrap(), 2.0, 1.0);
    assert!((factor - 1.056 * 1.0875 * 1.027).abs() < 1e-9);

    let line =
        "delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'";
    let template = SG13G2_SHIFT.replace("PREFIX", "sg13g2_lv_nmos");
    assert_eq!(
        template_numbers(line, &template),
        Some(vec![0.0, 1e12, 1.0, 0.0, 1.0])
    );
}

#[test]
fn template_fails_when_changed() {
    let template = SKY130_NFET_DRAW.replace("DEVICE", "sky130_fd_pr__nfet_01v8");
    let right = "swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}";
    assert_eq!(
        template_numbers(right, &template),
        Some(vec![0.0, 1.0, 1.0])
    );
    for changed in [
        right.replace("/sqrt(l*w*mult)", "/sqrt(l*w)"),
        right.replace("AGAUSS(0,1.0,1)", "AGAUSS(0,1.0,x)"),
        right.replace("AGAUSS(0,1.0,1)", "AGAUSS(0,1.0)"),
        right.replace("mismatch_factor*", ""),
        format!("{right}*2"),
    ] {
        assert_eq!(template_numbers(&changed, &template), None, "{changed}");
    }
    assert!(agauss_sigma(&[0.0, 1.0, 3.0], 0.0, "nfet").unwrap() == 1.0 / 3.0);
    assert!(agauss_sigma(&[1.0, 1.0, 1.0], 0.0, "nfet").is_err());
    assert!(agauss_sigma(&[0.0, 1.0, 0.0], 0.0, "nfet").is_err());
}

const SKY130_FETS: &str = "\
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends sky130_fd_pr__nfet_01v8
";

fn sky130_folder(name: &str, fets: &str) -> (std::path::PathBuf, String) {
    let folder = scratch(&format!("sigma_{name}"));
    let continuous = folder.join("libs.tech/combined/continuous");
    fs::create_dir_all(&continuous).unwrap();
    fs::write(continuous.join("models_global.spice"), GLOBALS).unwrap();
    fs::write(continuous.join("models_fet.spice"), fets).unwrap();
    let deck = format!(
        "* run\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n.include {}\n.include {}\n.option seed=1\n",
        continuous.join("models_global.spice").display(),
        continuous.join("models_fet.spice").display()
    );
    (folder, deck)
}

#[test]
fn sky130_mismatch_follows_kit() {
    let device = "sky130_fd_pr__nfet_01v8";
    let (folder, deck) = sky130_folder("sky130_right", SKY130_FETS);
    let finger = sky130_mismatch(&folder, &deck, device)
        .unwrap()
        .finger(2.0, 1.0);
    let expected = 3.356e-3 / 2f64.sqrt() * 1.056 * 1.0875 * 1.027;
    assert!((finger.vth - expected).abs() < 1e-12, "{}", finger.vth);
    assert_eq!(finger.current, 0.0);

    let off = deck.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0");
    assert!(sky130_mismatch(&folder, &off, device).is_err());
    let elsewhere = deck.replace(".include", "* .include");
    assert!(sky130_mismatch(&folder, &elsewhere, device).is_err());
    fs::remove_dir_all(&folder).unwrap();

    for (name, fets) in [
        ("sky130_mulu0", SKY130_FETS.replace("* + mulu0", "+ mulu0")),
        (
            "sky130_sqrt",
            SKY130_FETS.replace("sqrt(l*w*mult)", "sqrt(l*w)"),
        ),
        (
            "sky130_missing",
            SKY130_FETS.replace("+ delvto", "* + delvto"),
        ),
        (
            "sky130_renamed",
            SKY130_FETS.replace("nfet_01v8 ", "nfet_01v8_lvt "),
        ),
    ] {
        let (folder, deck) = sky130_folder(name, &fets);
        assert!(sky130_mismatch(&folder, &deck, device).is_err(), "{name}");
        fs::remove_dir_all(&folder).unwrap();
    }
}

const SG13G2_CORNER: &str = "\
.LIB mos_tt
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_ctl    = 1.2080
  .include sg13g2_moslv_mismatch.lib
  .include sg13g2_moslv_mod_mismatch.lib
.ENDL mos_tt_mismatch
";

const SG13G2_PARAMETERS: &str = "\
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
";

const SG13G2_INSTANCES: &str = "\
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 pre_layout=1
.if (as <= 1e-50)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends
";

fn sg13g2_folder(name: &str, instances: &str) -> (std::path::PathBuf, String) {
    let folder = scratch(&format!("sigma_{name}"));
    let models = folder.join("libs.tech/ngspice/models");
    fs::create_dir_all(&models).unwrap();
    fs::write(models.join("cornerMOSlv.lib"), SG13G2_CORNER).unwrap();
    fs::write(models.join("sg13g2_moslv_mismatch.lib"), SG13G2_PARAMETERS).unwrap();
    fs::write(models.join("sg13g2_moslv_mod_mismatch.lib"), instances).unwrap();
    let deck = format!(
        "* run\n.lib {} mos_tt_mismatch\n.option seed=1\n",
        models.join("cornerMOSlv.lib").display()
    );
    (folder, deck)
}

#[test]
fn sg13g2_mismatch_follows_kit() {
    let device = "sg13_lv_nmos";
    let (folder, deck) = sg13g2_folder("sg13g2_right", SG13G2_INSTANCES);
    let finger = sg13g2_mismatch(&folder, &deck, device)
        .unwrap()
        .finger(2.0, 1.0);
    assert!((finger.vth - 0.0039 / 2f64.sqrt()).abs() < 1e-12);
    let current = (0.005f64.powi(2) / 2.0 + 0.002f64.powi(2) + 0.002f64.powi(2)).sqrt();
    assert!((finger.current - current).abs() < 1e-12);

    let nominal = deck.replace("mos_tt_mismatch", "mos_tt");
    assert!(sg13g2_mismatch(&folder, &nominal, device).is_err());
    fs::remove_dir_all(&folder).unwrap();

    for (name, instances) in [
        ("sg13g2_off", SG13G2_INSTANCES.replace("mm_ok=1", "mm_ok=0")),
        (
            "sg13g2_area",
            SG13G2_INSTANCES.replacen("m*l*w*1e12", "l*w*1e12", 1),
        ),
        (
            "sg13g2_extra",
            SG13G2_INSTANCES.replace(
                "+ nf='ng' mult='m'",
                "+ nf='ng' mult='m' dta='agauss(0, 1, 1)'",
            ),
        ),
        (
            "sg13g2_width",
            SG13G2_INSTANCES.replacen("+ w='agauss", "+ w='gauss", 1),
        ),
        (
            "sg13g2_length",
            SG13G2_INSTANCES.replace("sg13g2_lv_nmos_dl_mm", "sg13g2_lv_nmos_dl"),
        ),
    ] {
        assert_ne!(instances, SG13G2_INSTANCES, "{name}");
        let (folder, deck) = sg13g2_folder(name, &instances);
        assert!(sg13g2_mismatch(&folder, &deck, device).is_err(), "{name}");
        fs::remove_dir_all(&folder).unwrap();
    }
}

fn write_samples(folder: &Path, count: usize, log: &dyn Fn(usize) -> String) {
    for number in 1..=count {
        let run = folder.join(format!("{CORNER}_sample_{number}"));
        fs::create_dir_all(&run).unwrap();
        fs::write(
            run.join("run.sp"),
            format!("* run at tt\n.option seed={number} \n.end\n"),
        )
        .unwrap();
        fs::write(run.join("run.log"), log(number)).unwrap();
    }
}

fn sample_log(number: usize) -> String {
    format!(
        "No. of Data Rows : 1\nn1x1_ratio_err_pct = {0}e-01\nn1x1_ratio_pct = -{0}e-01\np1x1_ratio_pct = 2.5e-01\n",
        number
    )
}

#[test]
fn samples_read_every_figure() {
    let folder = scratch("sigma_samples_right");
    write_samples(&folder, SAMPLES, &sample_log);
    fs::create_dir_all(folder.join(CORNER)).unwrap();
    let samples = read_samples(&folder, SAMPLES).unwrap();
    assert_eq!(seeds_text(&samples), "seeds 1 to 40");
    let values = sample_figures(&samples, "n1x1_ratio_pct").unwrap();
    assert_eq!(values.len(), SAMPLES);
    assert_eq!(values[39], -4.0);
    assert!((sigma(&values) - 0.1 * (40.0f64 * 41.0 / 12.0).sqrt()).abs() < 1e-9);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn samples_fail_when_one_short() {
    let folder = scratch("sigma_samples_short");
    write_samples(&folder, SAMPLES - 1, &sample_log);
    let error = read_samples(&folder, SAMPLES).err().unwrap();
    assert!(error.contains("sample 40 is missing"), "{error}");

    write_samples(&folder, SAMPLES + 1, &sample_log);
    fs::remove_dir_all(folder.join(format!("{CORNER}_sample_7"))).unwrap();
    assert!(read_samples(&folder, SAMPLES).is_err());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn samples_fail_on_missing_or_garbled_figure() {
    let folder = scratch("sigma_samples_figure");
    write_samples(&folder, SAMPLES, &|number| {
        let log = sample_log(number);
        match number {
            12 => log.replace("n1x1_ratio_pct", "n1x1_ratio"),
            30 => log.replace("p1x1_ratio_pct = 2.5e-01", "p1x1_ratio_pct = 2.5e-0x1"),
            _ => log,
        }
    });
    let samples = read_samples(&folder, SAMPLES).unwrap();
    let error = sample_figures(&samples, "n1x1_ratio_pct").err().unwrap();
    assert!(error.starts_with("sample 12:"), "{error}");
    let error = sample_figures(&samples, "p1x1_ratio_pct").err().unwrap();
    assert!(error.starts_with("sample 30:"), "{error}");
    assert!(sample_figures(&samples, "n1x4_ratio_pct").is_err());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn samples_fail_on_shared_seed_or_other_deck() {
    let folder = scratch("sigma_samples_seed");
    write_samples(&folder, SAMPLES, &sample_log);
    let deck = folder.join(format!("{CORNER}_sample_9/run.sp"));
    fs::write(&deck, "* run at tt\n.option seed=3 \n.end\n").unwrap();
    assert!(read_samples(&folder, SAMPLES).is_err());
    fs::write(&deck, "* run at ff\n.option seed=9 \n.end\n").unwrap();
    assert!(read_samples(&folder, SAMPLES).is_err());
    fs::write(&deck, "* run at tt\n.end\n").unwrap();
    assert!(read_samples(&folder, SAMPLES).is_err());
    fs::remove_dir_all(&folder).unwrap();
}

const EXTRACTED: &str = "\
* simple_mirror_n1x4, extracted by Magic
.subckt simple_mirror_n1x4 iin iout vss
X0 vss__label1xt22 iin__label0xt6 iout__label2xt7 vss__label1xt21 sg13_lv_nmos ad=0.38p w=2u l=1u
X1 iin__label0xt3 iin__label0xt2 vss__label1xt16 vss__label1xt15 sg13_lv_nmos ad=0.38p w=2u l=1u
X2 iout__label2xt4 iin__label0xt5 vss__label1xt24 vss__label1xt23 sg13_lv_nmos ad=0.38p w=2u
+ l=1u
X3 vss__label1xt6 vss__label1xt4 vss__label1xt6 vss__label1xt5 sg13_lv_nmos ad=0.38p w=2u l=1u
Rw0 iout iout__label2xt7 13.1129
.ends simple_mirror_n1x4
";

#[test]
fn devices_count_fingers() {
    let [input, output] = devices(EXTRACTED, &MIRRORS[1], &SG13G2).unwrap();
    assert_eq!((input.fingers, output.fingers), (1, 2));
    assert_eq!((output.width, output.length), (2.0, 1.0));
    assert_eq!(input.parameters, "ad=0.38p w=2u l=1u");
    assert_eq!(
        finger_currents(&MIRRORS[1], &[input, output]),
        [5e-6, 10e-6]
    );
}

#[test]
fn devices_fail_off_one_device_per_finger() {
    for (from, to) in [
        ("w=2u l=1u\nX1", "w=2u l=1u ng=2\nX1"),
        ("w=2u l=1u\nX1", "w=2u l=1u m=2\nX1"),
        ("w=2u l=1u\nX1", "w=2 l=1u\nX1"),
        ("X1 iin__label0xt3", "X1 iout__label0xt3"),
        (
            "X3 vss__label1xt6 vss__label1xt4",
            "X3 iout__label1xt6 vss__label1xt4",
        ),
        (
            "sg13_lv_nmos ad=0.38p w=2u\n",
            "sg13_lv_pmos ad=0.38p w=2u\n",
        ),
        (
            "vss__label1xt24 vss__label1xt23",
            "vss__label1xt24 iin__label1xt23",
        ),
        ("+ l=1u", "+ l=2u"),
        ("iout vss\n", "iout vdd\n"),
    ] {
        let netlist = EXTRACTED.replace(from, to);
        assert_ne!(netlist, EXTRACTED, "{from}");
        assert!(devices(&netlist, &MIRRORS[1], &SG13G2).is_err(), "{to}");
    }
    let no_input = EXTRACTED.replace("X1 iin__label0xt3", "* X1 iin__label0xt3");
    assert!(devices(&no_input, &MIRRORS[1], &SG13G2).is_err());
}

const REGULATED: &str = "\
* regulated_mirror_n1x1, extracted by Magic
.subckt regulated_mirror_n1x1 iin iout vdd vss
X0 vss__label3xt11 iin__label0xt24 mid vss__label3xt4 sky130_fd_pr__nfet_01v8 w=2 l=1
X1 vdd__label2xt15 kbias__a_628_2932t10 reg__a_628_1877t3 vdd__label2xt14 sky130_fd_pr__pfet_01v8 w=1 l=1
X2 vss__label3xt45 vss__label3xt44 vss__label3xt45 vss__label3xt7 sky130_fd_pr__nfet_01v8 w=2 l=1
X3 vdd__label2xt22 vdd__label2xt20 vdd__label2xt22 vdd__label2xt21 sky130_fd_pr__pfet_01v8 w=1 l=1
X4 kbias__a_628_2932t7 kbias__a_628_2932t6 vdd__label2xt9 vdd__label2xt8 sky130_fd_pr__pfet_01v8 w=1 l=1
X5 mid__a_315_1903t3 reg__a_628_1877t8 iout__label1xt3 vss__label3xt3 sky130_fd_pr__nfet_01v8 w=2 l=1
X6 iin__label0xt7 iin__label0xt6 vss__label3xt12 vss__label3xt5 sky130_fd_pr__nfet_01v8 w=2 l=1
X7 vss__label3xt17 iin__label0xt22 mid__a_315_1903t11 vss__label3xt0 sky130_fd_pr__nfet_01v8 w=2 l=1
X8 mid__a_315_1903t18 vss__label3xt40 mid__a_315_1903t18 vss__label3xt22 sky130_fd_pr__nfet_01v8 w=2 l=1
X9 vss__label3xt13 iin__label0xt10 iin__label0xt11 vss__label3xt6 sky130_fd_pr__nfet_01v8 w=2 l=1
X10 kbias__a_628_2932t0 iin__label0xt21 vss__label3xt23 vss__label3xt22 sky130_fd_pr__nfet_01v8 w=2 l=1
X11 vss__label3xt9 mid__a_315_1903t19 reg__a_628_1877t5 vss__label3xt6 sky130_fd_pr__nfet_01v8 w=2 l=1
.ends regulated_mirror_n1x1
";

#[test]
fn devices_leave_out_the_loop() {
    let [input, output] = devices(REGULATED, &MIRRORS[3], &SKY130).unwrap();
    assert_eq!((input.fingers, output.fingers), (2, 2));
    assert_eq!((output.width, output.length), (2.0, 1.0));
    assert_eq!(finger_currents(&MIRRORS[3], &[input, output]), [10e-6, 10e-6]);

    // the simple mirrors keep no device of the loop
    assert!(devices(&REGULATED.replace("regulated_mirror_n1x1 iin iout vdd vss", "regulated_mirror_n1x1 iin iout vss"), &MIRRORS[3], &SKY130).is_err());
    for (from, to) in [
        ("X10 kbias__a_628_2932t0 iin__label0xt21", "X10 kbias__a_628_2932t0 mid__label0xt21"),
        ("X5 mid__a_315_1903t3 reg", "X5 vss__a_315_1903t3 reg"),
        ("X7 vss__label3xt17 iin__label0xt22 mid", "X7 vss__label3xt17 iin__label0xt22 iout"),
        ("X8 mid__a_315_1903t18 vss__label3xt40", "X8 mid__a_315_1903t18 iin__label3xt40"),
        ("X7 vss__label3xt17 iin__label0xt22 mid__a_315_1903t11 vss__label3xt0 sky130_fd_pr__nfet_01v8 w=2", "X7 vss__label3xt17 iin__label0xt22 mid__a_315_1903t11 vss__label3xt0 sky130_fd_pr__nfet_01v8 w=4"),
    ] {
        let netlist = REGULATED.replace(from, to);
        assert_ne!(netlist, REGULATED, "{from}");
        assert!(devices(&netlist, &MIRRORS[3], &SKY130).is_err(), "{to}");
    }
    let no_output = REGULATED.replace("X7 vss", "* X7 vss").replace("X0 vss", "* X0 vss");
    assert!(devices(&no_output, &MIRRORS[3], &SKY130).is_err());
    assert!(devices(REGULATED, &MIRRORS[0], &SKY130).is_err());
}

#[test]
fn transconductance_reads_both_polarities() {
    let log = "step_low = -1.00000e-03\nstep_high = 1.000000e-03\n\
        current_low_n1x1_in = 4.937749e-06\ncurrent_n1x1_in = 5.000000e-06\ncurrent_high_n1x1_in = 5.062745e-06\n\
        current_low_p1x1_in = -2.53302e-06\ncurrent_p1x1_in = -2.50000e-06\ncurrent_high_p1x1_in = -2.46730e-06\n";
    let nmos = transconductance(log, "n1x1_in", 5e-6, false).unwrap();
    assert!((nmos - 12.4996).abs() < 1e-3, "{nmos}");
    let pmos = transconductance(log, "p1x1_in", -2.5e-6, true).unwrap();
    assert!((pmos - 13.1437).abs() < 1e-3, "{pmos}");

    assert!(transconductance(log, "n1x1_in", 5e-6, true).is_err());
    assert!(transconductance(log, "n1x1_in", 4.9e-6, false).is_err());
    assert!(transconductance(log, "p1x1_in", 2.5e-6, true).is_err());
    assert!(transconductance(log, "n1x4_in", 5e-6, false).is_err());
}

#[test]
fn prediction_adds_both_devices() {
    let side = |fingers: usize, current: f64| Side {
        fingers,
        gm_over_i: 10.0,
        finger: FingerSigma { vth: 2e-3, current },
    };
    assert!((predicted_pct(&[side(4, 0.0), side(4, 0.0)]) - 2.0 * 2f64.sqrt() / 2.0).abs() < 1e-12);
    let expected = 100.0 * ((0.02f64.powi(2) + 0.003f64.powi(2)) * (1.0 / 2.0 + 1.0 / 8.0)).sqrt();
    assert!((predicted_pct(&[side(2, 0.003), side(8, 0.003)]) - expected).abs() < 1e-12);
    assert_eq!(side(4, 0.0).vth(), 1e-3);
}

#[test]
fn agree_holds_tolerance() {
    assert!(agree(1.29, 1.0, TOLERANCE, "%").is_ok());
    assert!(agree(0.71, 1.0, TOLERANCE, "%").is_ok());
    assert!(agree(1.31, 1.0, TOLERANCE, "%").is_err());
    assert!(agree(0.69, 1.0, TOLERANCE, "%").is_err());
    assert!(agree(2.0, 1.0, TOLERANCE, "%").is_err());
    assert!(agree(1.0, 2.0, TOLERANCE, "%").is_err());
    assert!(agree(-1.0, 1.0, TOLERANCE, "%").is_err());
    assert!(agree(1.0, 0.0, TOLERANCE, "%").is_err());
    assert!(agree(f64::NAN, 1.0, TOLERANCE, "%").is_err());
}
