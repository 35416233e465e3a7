// Operating points of the cascode and regulated mirrors against their sizing equations

mod common;

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::Command;

use common::{
    figure, listed_miss, logical_lines, models, normal, pdk_root, probe_drain, run_ngspice, with_header, ModelSet, SG13G2_TYPICAL,
    SKY130_TYPICAL,
};
use lazymirror::kit::{delta, Polarity, Sg13g2, Sky130};
use lazymirror::primitives::regulated_mirror;

const DECK: &str = "tests/cases/mirror_op.sp";
const INPUT_CURRENT: f64 = 20e-6;
const REGULATED: &str = "regulated_mirror_n1x1";

// The equations leave out M3's body effect, which lowers V_DS4 by about
// delta V_DS4 / (1 + delta). 35 % leaves room for that and still fails a
// factor of 2 or a wrong sign.
const VDS4_TOLERANCE: f64 = 0.35;

// I_IN / kappa leaves out the drain voltages of MA and MC, which differ from
// those of M1 and MB.
const FEEDBACK_TOLERANCE: f64 = 0.20;

// MK's and MA's drains are each renamed and fed through a 0 V source in our copy.
const PROBES: [(&str, &str); 2] = [("xmk", "vprobe_mk"), ("xma", "vprobe_ma")];

// kits

struct Kit {
    models: ModelSet,
    nmos: &'static str,
    pmos: &'static str,
    delta: fn(Polarity, &str) -> Result<f64, lazymirror::Error>,
    kappa: fn() -> Result<u32, String>,
}

const SKY130: Kit = Kit {
    models: SKY130_TYPICAL,
    nmos: "sky130_fd_pr__nfet_01v8",
    pmos: "sky130_fd_pr__pfet_01v8",
    delta: delta::<Sky130>,
    kappa: kappa::<Sky130>,
};

const SG13G2: Kit = Kit {
    models: SG13G2_TYPICAL,
    nmos: "sg13_lv_nmos",
    pmos: "sg13_lv_pmos",
    delta: delta::<Sg13g2>,
    kappa: kappa::<Sg13g2>,
};

impl Kit {
    fn device(&self, polarity: Polarity) -> &'static str {
        match polarity {
            Polarity::N => self.nmos,
            Polarity::P => self.pmos,
        }
    }
}

fn kappa<K: lazymirror::kit::Kit>() -> Result<u32, String> {
    let entries: Vec<u32> = regulated_mirror::catalogue::<K>()
        .into_iter()
        .filter(|mirror| mirror.name == REGULATED)
        .map(|mirror| mirror.kappa)
        .collect();
    match entries[..] {
        [kappa] if kappa > 0 => Ok(kappa),
        _ => Err(format!(
            "{} catalogue entries named {REGULATED} with a kappa, one expected",
            entries.len()
        )),
    }
}

// cascode mirrors

struct Cascode {
    cell: &'static str,
    polarity: Polarity,
    rail: &'static str,
    figure: &'static str,
    lower: &'static str,
}

const CASCODES: [Cascode; 2] = [
    Cascode {
        cell: "cascode_mirror_n1x1",
        polarity: Polarity::N,
        rail: "vss",
        figure: "cascode_n_vds4",
        lower: "lower_n",
    },
    Cascode {
        cell: "cascode_mirror_p1x1",
        polarity: Polarity::P,
        rail: "vdd",
        figure: "cascode_p_vds4",
        lower: "lower_p",
    },
];

// figures

fn read_figures(log: &str, names: &[String]) -> Result<BTreeMap<String, f64>, String> {
    let failed = log.lines().find(|line| {
        ["Error", "Fatal", "aborted"]
            .iter()
            .any(|word| line.contains(word))
    });
    if let Some(line) = failed {
        return Err(format!("ngspice reports `{}`", line.trim()));
    }
    if figure(log, "end_of_figures")? != 1.0 {
        return Err("end_of_figures is not 1".to_string());
    }
    names
        .iter()
        .map(|name| Ok((name.clone(), figure(log, name)?)))
        .collect()
}

fn figure_names() -> Vec<String> {
    let mut names: Vec<String> = ["regulated_ik", "regulated_ia", "step_low", "step_high"]
        .map(String::from)
        .to_vec();
    for cascode in &CASCODES {
        names.push(cascode.figure.to_string());
        for suffix in ["", "_low", "_high"] {
            names.push(format!("{}_vgs{suffix}", cascode.lower));
        }
    }
    names
}

// hand values

struct Lone {
    vgs: f64,
    vgs_low: f64,
    vgs_high: f64,
    step_low: f64,
    step_high: f64,
}

impl Lone {
    fn from_figures(figures: &BTreeMap<String, f64>, lower: &str) -> Lone {
        let get = |name: &str| figures[name];
        Lone {
            vgs: get(&format!("{lower}_vgs")),
            vgs_low: get(&format!("{lower}_vgs_low")),
            vgs_high: get(&format!("{lower}_vgs_high")),
            step_low: get("step_low"),
            step_high: get("step_high"),
        }
    }
}

struct Threshold {
    vgs: f64,
    vt: f64,
}

// The tangent of sqrt(I_D) against V_GS meets zero at V_GS - 2 I_D dV_GS/dI_D.
fn threshold(lone: &Lone, current: f64) -> Result<Threshold, String> {
    let step = lone.step_high - lone.step_low;
    if !(step > 0.0 && step < current) {
        return Err(format!(
            "current step from {} A to {} A",
            lone.step_low, lone.step_high
        ));
    }
    if !(lone.vgs_low < lone.vgs && lone.vgs < lone.vgs_high) {
        return Err(format!(
            "V_GS {} V, {} V, {} V does not rise with the current",
            lone.vgs_low, lone.vgs, lone.vgs_high
        ));
    }
    let slope = (lone.vgs_high - lone.vgs_low) / step;
    let vt = lone.vgs - 2.0 * current * slope;
    if !(vt.is_finite() && vt > 0.0) {
        return Err(format!("threshold {vt} V at V_GS {} V", lone.vgs));
    }
    Ok(Threshold { vgs: lone.vgs, vt })
}

fn hand_vds4(threshold: &Threshold, delta: f64) -> Result<f64, String> {
    if !(delta.is_finite() && delta > 0.0) {
        return Err(format!("delta is {delta}"));
    }
    Ok((threshold.vgs - threshold.vt) / (1.0 + delta))
}

// simulated over hand value, within the tolerance either way
fn agree(simulated: f64, hand: f64, tolerance: f64) -> Result<f64, String> {
    if !(hand.is_finite() && hand > 0.0) {
        return Err(format!("hand value is {hand}"));
    }
    if !simulated.is_finite() {
        return Err(format!("simulated value is {simulated}"));
    }
    let ratio = simulated / hand;
    if (ratio - 1.0).abs() > tolerance {
        return Err(format!(
            "simulated {simulated:.4e} is {ratio:.3} times the hand value {hand:.4e}, limit {:.0} %",
            100.0 * tolerance
        ));
    }
    Ok(ratio)
}

// netlists

fn netlist(folder: &Path, cell: &str) -> Result<String, String> {
    let path = folder.join(format!("{cell}.spice"));
    fs::read_to_string(&path)
        .map_err(|error| format!("no netlist of {cell} at {} ({error})", path.display()))
}

// The lower input device M4, as its model and parameters.
fn lower_device(netlist: &str, cascode: &Cascode, kit: &Kit) -> Result<String, String> {
    let lines = logical_lines(netlist);
    let header = format!(".subckt {} iin iout {}", cascode.cell, cascode.rail);
    if !lines.iter().any(|line| normal(line) == header) {
        return Err(format!(
            "no line `{header}` in the netlist of {}",
            cascode.cell
        ));
    }

    let found: Vec<Vec<&str>> = lines
        .iter()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .filter(|words| {
            words.len() > 6
                && words[0].to_lowercase().starts_with('x')
                && words[1..4] == ["mid_in", "iin", cascode.rail]
        })
        .collect();
    let [words] = &found[..] else {
        return Err(format!(
            "{} devices of {} run from mid_in to {} with the gate on iin, one expected",
            found.len(),
            cascode.cell,
            cascode.rail
        ));
    };
    let device = kit.device(cascode.polarity);
    if words[5] != device {
        return Err(format!(
            "{} of {} is a {}, not a {device}",
            words[0], cascode.cell, words[5]
        ));
    }
    Ok(words[5..].join(" "))
}

// ngspice run

fn operating_points_match_hand_calculation(kit: &Kit) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let models = models(&kit.models, &pdk_root(kit.models.name)).unwrap_or_else(|error| panic!("{error}"));
    let name = kit.models.name;

    let work =
        std::env::temp_dir().join(format!("lazymirror_op_hand_{name}_{}", std::process::id()));
    let _ = fs::remove_dir_all(&work);
    let built = work.join("build");
    fs::create_dir_all(&built).unwrap();

    // schematic netlists from the crate
    let output = Command::new(env!("CARGO_BIN_EXE_lazymirror"))
        .args(["build", "--kit", name, "--out"])
        .arg(&built)
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "lazymirror build --kit {name} failed:\n{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );

    // lone lower devices and the probed copy of the regulated mirror
    let mut header = models.header.clone();
    for cascode in &CASCODES {
        let text = netlist(&built, cascode.cell).unwrap();
        let lower = lower_device(&text, cascode, kit).unwrap();
        header.push_str(&format!(
            ".include {}\n.subckt {1} d g s b\nxlower d g s b {lower}\n.ends {1}\n",
            built.join(format!("{}.spice", cascode.cell)).display(),
            cascode.lower
        ));
    }
    let mut regulated = netlist(&built, REGULATED).unwrap();
    for (device, source) in PROBES {
        regulated = probe_drain(&regulated, REGULATED, device, source).unwrap();
    }
    let probed = work.join(format!("{REGULATED}_probed.spice"));
    fs::write(&probed, regulated).unwrap();
    header.push_str(&format!(
        ".include {}\n.param iin={INPUT_CURRENT:e}\n",
        probed.display()
    ));

    let deck = fs::read_to_string(root.join(DECK)).unwrap();
    let deck = with_header(&deck, &header).unwrap();
    let log = run_ngspice(&work.join("run"), &deck, &models);
    let figures = read_figures(&log, &figure_names()).unwrap();

    let mut failures = Vec::new();
    for cascode in &CASCODES {
        let delta = (kit.delta)(cascode.polarity, "typical").unwrap();
        let threshold =
            threshold(&Lone::from_figures(&figures, cascode.lower), INPUT_CURRENT).unwrap();
        let hand = hand_vds4(&threshold, delta).unwrap();
        let simulated = figures[cascode.figure];
        println!(
            "{name} {}\n  vgs4_v = {:.4}\n  vt_v = {:.4}\n  delta = {delta}\n  vds4_hand_v = {hand:.4}\n  vds4_op_v = {simulated:.4}\n  vds4_ratio = {:.3}",
            cascode.cell,
            threshold.vgs,
            threshold.vt,
            simulated / hand
        );
        let miss = format!("op_hand:{name}:{}_vds4", cascode.cell);
        if let Err(error) = listed_miss(&miss, agree(simulated, hand, VDS4_TOLERANCE)) {
            failures.push(format!("{name} {} V_DS4: {error}", cascode.cell));
        }
    }

    let kappa = (kit.kappa)().unwrap();
    let hand = INPUT_CURRENT / kappa as f64;
    let simulated = figures["regulated_ik"];
    println!(
        "{name} {REGULATED}\n  kappa = {kappa}\n  ik_hand_ua = {:.3}\n  ik_op_ua = {:.3}\n  ik_ratio = {:.3}\n  ia_op_ua = {:.3}",
        hand * 1e6,
        simulated * 1e6,
        simulated / hand,
        figures["regulated_ia"] * 1e6
    );
    let miss = format!("op_hand:{name}:{REGULATED}_ik");
    if let Err(error) = listed_miss(&miss, agree(simulated, hand, FEEDBACK_TOLERANCE)) {
        failures.push(format!("{name} {REGULATED} I_K: {error}"));
    }

    assert!(failures.is_empty(), "{}", failures.join("\n"));
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn operating_points_match_hand_calculation_sky130() {
    operating_points_match_hand_calculation(&SKY130);
}

#[test]
fn operating_points_match_hand_calculation_sg13g2() {
    operating_points_match_hand_calculation(&SG13G2);
}

// helpers on made-up inputs

const LOG: &str = "\
No. of Data Rows : 1
cascode_n_vds4 = 2.023322e-01
cascode_p_vds4 = 2.032077e-01
cascode_n_out_i = 2.000000e-05
cascode_p_out_i = 2.000000e-05
regulated_ik = 4.053598e-06
regulated_ia = 5.004293e-06
regulated_out_i = 1.995665e-05
lower_n_vgs = 7.948747e-01
lower_p_vgs = 1.240752e+00
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 3
step_low = -1.00000e-07
step_high = 1.000000e-07
lower_n_vgs_low = 7.943276e-01
lower_n_vgs_high = 7.954202e-01
lower_p_vgs_low = 1.240045e+00
lower_p_vgs_high = 1.241457e+00
end_of_figures = 1.000000e+00
Note: Simulation executed from .control section
";

#[test]
fn figures_read_every_name() {
    let figures = read_figures(LOG, &figure_names()).unwrap();
    assert_eq!(figures.len(), 12);
    assert_eq!(figures["cascode_p_vds4"], 0.2032077);
    assert_eq!(figures["lower_p_vgs_high"], 1.241457);
    assert_eq!(figures["step_low"], -1e-7);
}

#[test]
fn figures_fail_when_garbled() {
    for (from, to) in [
        ("regulated_ik = 4.053598e-06", "regulated_ik = 4.05x598e-06"),
        ("regulated_ik = 4.053598e-06", "regulated_ik ="),
        ("regulated_ik = 4.053598e-06", "regulated_ik = nan"),
        ("regulated_ik = 4.053598e-06", "regulated_k = 4.053598e-06"),
        (
            "lower_n_vgs = 7.948747e-01\n",
            "lower_n_vgs = 7.948747e-01\nlower_n_vgs = 7.9e-01\n",
        ),
        (
            "end_of_figures = 1.000000e+00",
            "end_of_figures = 0.000000e+00",
        ),
        ("No. of Data Rows : 3", "Error: no such vector lower_n_gate"),
        (
            "Doing analysis",
            "doAnalyses: TRAN:  Timestep too small; aborted",
        ),
    ] {
        let log = LOG.replace(from, to);
        assert_ne!(log, LOG, "{from}");
        assert!(read_figures(&log, &figure_names()).is_err(), "{to}");
    }
}

#[test]
fn figures_fail_when_cut_short() {
    let cut = LOG.find("lower_p_vgs_low").unwrap();
    assert!(read_figures(&LOG[..cut], &figure_names()).is_err());

    // a cut inside the last number before the end mark
    let cut = LOG.find("1.241457e+00").unwrap() + 4;
    assert!(read_figures(&LOG[..cut], &figure_names()).is_err());

    let cut = LOG.find("Note:").unwrap();
    assert!(read_figures(&LOG[..cut], &figure_names()).is_ok());
    assert!(read_figures("", &figure_names()).is_err());
}

#[test]
fn netlist_fails_when_missing() {
    let folder = std::env::temp_dir().join(format!("lazymirror_op_missing_{}", std::process::id()));
    let error = netlist(&folder, "cascode_mirror_n1x1").err().unwrap();
    assert!(error.contains("cascode_mirror_n1x1"), "{error}");
    assert!(error.contains(&folder.display().to_string()), "{error}");
}

// I_D = k (V_GS - V_T)^2 with V_T = 0.5 V, sampled as the deck samples it
fn square_law(current: f64) -> Lone {
    let vgs = |current: f64| 0.5 + (current / 1e-4).sqrt();
    Lone {
        vgs: vgs(current),
        vgs_low: vgs(current - 1e-7),
        vgs_high: vgs(current + 1e-7),
        step_low: -1e-7,
        step_high: 1e-7,
    }
}

#[test]
fn threshold_follows_tangent() {
    let found = threshold(&square_law(20e-6), 20e-6).unwrap();
    assert!((found.vt - 0.5).abs() < 1e-5, "{}", found.vt);
    let overdrive = 0.2f64.sqrt();
    assert!((hand_vds4(&found, 0.25).unwrap() - overdrive / 1.25).abs() < 1e-5);

    let figures = read_figures(LOG, &figure_names()).unwrap();
    let found = threshold(&Lone::from_figures(&figures, "lower_n"), 20e-6).unwrap();
    assert!((found.vt - 0.5764).abs() < 1e-4, "{}", found.vt);
}

#[test]
fn threshold_fails_on_bad_sweep() {
    let flat = Lone {
        vgs_high: 0.5 + 0.2f64.sqrt(),
        ..square_law(20e-6)
    };
    assert!(threshold(&flat, 20e-6).is_err());
    let falling = Lone {
        vgs_low: 1.0,
        vgs_high: 0.9,
        ..square_law(20e-6)
    };
    assert!(threshold(&falling, 20e-6).is_err());
    let no_step = Lone {
        step_high: -1e-7,
        ..square_law(20e-6)
    };
    assert!(threshold(&no_step, 20e-6).is_err());
    let huge_step = Lone {
        step_low: -30e-6,
        step_high: 30e-6,
        ..square_law(20e-6)
    };
    assert!(threshold(&huge_step, 20e-6).is_err());
    let steep = Lone {
        vgs_low: 0.1,
        vgs_high: 1.5,
        ..square_law(20e-6)
    };
    assert!(threshold(&steep, 20e-6).is_err());

    let found = threshold(&square_law(20e-6), 20e-6).unwrap();
    assert!(hand_vds4(&found, 0.0).is_err());
    assert!(hand_vds4(&found, -0.2).is_err());
    assert!(hand_vds4(&found, f64::NAN).is_err());
}

#[test]
fn agree_holds_each_limit() {
    for (tolerance, hand) in [(VDS4_TOLERANCE, 0.2), (FEEDBACK_TOLERANCE, 5e-6)] {
        for (factor, accepted) in [
            (1.0 + tolerance - 0.001, true),
            (1.0 + tolerance + 0.001, false),
            (1.0 - tolerance + 0.001, true),
            (1.0 - tolerance - 0.001, false),
        ] {
            assert_eq!(
                agree(hand * factor, hand, tolerance).is_ok(),
                accepted,
                "{factor} of {hand} at {tolerance}"
            );
        }
    }
    assert!((agree(0.25, 0.2, VDS4_TOLERANCE).unwrap() - 1.25).abs() < 1e-12);
}

#[test]
fn agree_is_against_the_hand_value() {
    // 0.7 is 30 % below 1, while 1 is 43 % above 0.7
    assert!(agree(0.7, 1.0, VDS4_TOLERANCE).is_ok());
    assert!(agree(1.0, 0.7, VDS4_TOLERANCE).is_err());
    assert!(agree(1.3, 1.0, VDS4_TOLERANCE).is_ok());
    assert!(agree(1.0, 1.3, VDS4_TOLERANCE).is_ok());
    assert!(agree(5e-6, 4.2e-6, FEEDBACK_TOLERANCE).is_ok());
    assert!(agree(4.2e-6, 5e-6, FEEDBACK_TOLERANCE).is_ok());
    assert!(agree(5e-6, 4.1e-6, FEEDBACK_TOLERANCE).is_err());
    assert!(agree(4.1e-6, 5e-6, FEEDBACK_TOLERANCE).is_ok());
}

#[test]
fn agree_catches_factor_and_sign() {
    for tolerance in [VDS4_TOLERANCE, FEEDBACK_TOLERANCE] {
        assert!(agree(2.0, 1.0, tolerance).is_err());
        assert!(agree(0.5, 1.0, tolerance).is_err());
        assert!(agree(-1.0, 1.0, tolerance).is_err());
        assert!(agree(1.0, -1.0, tolerance).is_err());
        assert!(agree(1.0, 0.0, tolerance).is_err());
        assert!(agree(f64::NAN, 1.0, tolerance).is_err());
        assert!(agree(1.0, f64::INFINITY, tolerance).is_err());
    }
}

fn cascode_netlist(kit: &Kit, polarity: Polarity) -> String {
    let (cell, rail, device) = match polarity {
        Polarity::N => ("cascode_mirror_n1x1", "vss", kit.nmos),
        Polarity::P => ("cascode_mirror_p1x1", "vdd", kit.pmos),
    };
    format!(
        "* {cell} (written by lazymirror)\n\
         .subckt {cell} iin iout {rail}\n\
         xm1 iout iin mid_out {rail} {device} w=302.24u l=1u ng=16\n\
         xm2 mid_out iin {rail} {rail} {device} w=4u l=1u ng=4\n\
         xm3 iin iin mid_in {rail} {device} w=302.24u l=1u ng=16\n\
         xm4 mid_in iin {rail} {rail} {device} w=4u l=1u ng=4\n\
         xd1 mid_in {rail} mid_in {rail} {device} w=75.56u l=1u ng=4\n\
         .ends {cell}\n"
    )
}

#[test]
fn lower_device_reads_m4() {
    assert_eq!(
        lower_device(
            &cascode_netlist(&SG13G2, Polarity::N),
            &CASCODES[0],
            &SG13G2
        ),
        Ok("sg13_lv_nmos w=4u l=1u ng=4".to_string())
    );
    assert_eq!(
        lower_device(
            &cascode_netlist(&SG13G2, Polarity::P),
            &CASCODES[1],
            &SG13G2
        ),
        Ok("sg13_lv_pmos w=4u l=1u ng=4".to_string())
    );
    let joined =
        cascode_netlist(&SKY130, Polarity::N).replace(" l=1u ng=4\nxd1", "\n+ l=1u ng=4\nxd1");
    assert_eq!(
        lower_device(&joined, &CASCODES[0], &SKY130),
        Ok("sky130_fd_pr__nfet_01v8 w=4u l=1u ng=4".to_string())
    );
}

#[test]
fn lower_device_fails_off_one_m4() {
    let netlist = cascode_netlist(&SG13G2, Polarity::N);
    assert!(lower_device(&netlist, &CASCODES[0], &SKY130).is_err());
    assert!(lower_device(&netlist, &CASCODES[1], &SG13G2).is_err());
    assert!(lower_device(
        &cascode_netlist(&SG13G2, Polarity::P),
        &CASCODES[0],
        &SG13G2
    )
    .is_err());
    for (from, to) in [
        ("xm4 mid_in iin vss", "* xm4 mid_in iin vss"),
        ("xm4 mid_in iin vss", "xm4 mid_out iin vss"),
        ("xm2 mid_out iin", "xm2 mid_in iin"),
        (
            "xm4 mid_in iin vss vss sg13_lv_nmos w=4u l=1u ng=4",
            "xm4 mid_in iin vss vss sg13_lv_nmos",
        ),
        (".subckt cascode_mirror_n1x1", ".subckt cascode_mirror_p1x1"),
    ] {
        let changed = netlist.replace(from, to);
        assert_ne!(changed, netlist, "{from}");
        assert!(
            lower_device(&changed, &CASCODES[0], &SG13G2).is_err(),
            "{to}"
        );
    }
}

const REGULATED_NETLIST: &str = "\
* regulated_mirror_n1x1 (written by lazymirror)
.subckt regulated_mirror_n1x1 iin iout vdd vss
xm1 iin iin vss vss sg13_lv_nmos w=16u l=1u ng=8
xm3 iout reg mid vss sg13_lv_nmos w=16u l=1u ng=8
xmk reg mid vss vss sg13_lv_nmos w=4u l=1u ng=2
xma kbias iin vss vss sg13_lv_nmos w=4u l=1u ng=2
xmc reg kbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4
.ends regulated_mirror_n1x1
";

#[test]
fn probe_feeds_drain_through_source() {
    let probed = probe_drain(REGULATED_NETLIST, REGULATED, "xmk", "vprobe_mk").unwrap();
    let probed = probe_drain(&probed, REGULATED, "xma", "vprobe_ma").unwrap();
    let lines: Vec<&str> = probed.lines().collect();
    assert_eq!(
        lines[4],
        "xmk xmk_drain mid vss vss sg13_lv_nmos w=4u l=1u ng=2"
    );
    assert_eq!(
        lines[5],
        "xma xma_drain iin vss vss sg13_lv_nmos w=4u l=1u ng=2"
    );
    assert_eq!(
        lines[3],
        "xm3 iout reg mid vss sg13_lv_nmos w=16u l=1u ng=8"
    );
    assert_eq!(
        &lines[7..],
        [
            "vprobe_mk reg xmk_drain 0",
            "vprobe_ma kbias xma_drain 0",
            ".ends regulated_mirror_n1x1"
        ]
    );
}

#[test]
fn probe_fails_off_one_device() {
    assert!(probe_drain(
        REGULATED_NETLIST,
        "regulated_mirror_n1x4",
        "xmk",
        "vprobe_mk"
    )
    .is_err());
    assert!(probe_drain(REGULATED_NETLIST, REGULATED, "xmb", "vprobe_mb").is_err());
    assert!(probe_drain(REGULATED_NETLIST, REGULATED, "xmk", "xma").is_err());
    let probed = probe_drain(REGULATED_NETLIST, REGULATED, "xmk", "vprobe_mk").unwrap();
    assert!(probe_drain(&probed, REGULATED, "xmk", "vprobe_mk").is_err());
    for (from, to) in [
        (
            "xmk reg mid",
            "xmk reg mid vss vss sg13_lv_nmos\nxmk reg mid",
        ),
        (".ends regulated_mirror_n1x1\n", ""),
        (
            "xmk reg mid vss vss sg13_lv_nmos w=4u l=1u ng=2",
            "xmk reg mid vss",
        ),
        ("xmk reg mid vss vss", "* xmk reg mid vss vss"),
        ("kbias iin", "xmk_drain iin"),
    ] {
        let changed = REGULATED_NETLIST.replace(from, to);
        assert_ne!(changed, REGULATED_NETLIST, "{from}");
        assert!(
            probe_drain(&changed, REGULATED, "xmk", "vprobe_mk").is_err(),
            "{to}"
        );
    }
}
