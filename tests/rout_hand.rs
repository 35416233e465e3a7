// Output resistance of the 1:1 NMOS mirror on each kit against R_o = 1/(lambda I_out)

mod common;

use std::fs;
use std::path::{Path, PathBuf};

use common::{build_views, data_rows, figure, logical_lines, normal, pdk_root, run_ngspice, with_header, ModelSet, Models, SG13G2_TYPICAL, SKY130_TYPICAL};

const CELLS: [&str; 3] = [
    "simple_mirror_n1x1",
    "simple_mirror_n1x4",
    "simple_mirror_p1x1",
];
const INPUT_CURRENT: &str = "20u";
const FIT_RESIDUAL_MAX: f64 = 0.01;
const TOLERANCE: f64 = 0.25;

// kits

struct Kit {
    models: ModelSet,
    bench: &'static str,
    sweep: &'static str,
    nmos: &'static str,
    finger_key: &'static str,
    length_suffix: &'static str,
    fit_vds_min: f64,
    fit_vds_max: f64,
    fit_points_min: usize,
    output_vds: f64,
}

// Each fit window lies well above Vdsat at 20 uA, and each output Vds is the
// midpoint of the bench's two output voltages.
const SKY130: Kit = Kit {
    models: SKY130_TYPICAL,
    bench: "tb/simple_mirror.sp",
    sweep: "tests/cases/lambda_nfet_sweep.sp",
    nmos: "sky130_fd_pr__nfet_01v8",
    finger_key: "nf",
    length_suffix: "",
    fit_vds_min: 0.6,
    fit_vds_max: 1.2,
    fit_points_min: 50,
    output_vds: 0.95,
};

const SG13G2: Kit = Kit {
    models: SG13G2_TYPICAL,
    bench: "tb/simple_mirror_sg13g2.sp",
    sweep: "tests/cases/lambda_sg13g2_sweep.sp",
    nmos: "sg13_lv_nmos",
    finger_key: "ng",
    length_suffix: "u",
    fit_vds_min: 0.35,
    fit_vds_max: 0.75,
    fit_points_min: 35,
    output_vds: 0.55,
};

// lambda fit

struct Fit {
    slope: f64,
    current_at_zero: f64,
}

impl Fit {
    fn current(&self, vds: f64) -> f64 {
        self.current_at_zero + self.slope * vds
    }

    fn lambda(&self, vds: f64) -> f64 {
        self.slope / self.current(vds)
    }
}

fn read_sweep(text: &str) -> Result<Vec<(f64, f64)>, String> {
    let rows = data_rows(text, 2).map_err(|error| format!("sweep {error}"))?;
    Ok(rows.into_iter().map(|row| (row[0], row[1])).collect())
}

fn fit_lambda(points: &[(f64, f64)], kit: &Kit) -> Result<Fit, String> {
    let (low, high) = (kit.fit_vds_min, kit.fit_vds_max);
    let chosen: Vec<(f64, f64)> = points
        .iter()
        .copied()
        .filter(|&(vds, _)| (low - 1e-9..=high + 1e-9).contains(&vds))
        .collect();
    if chosen.len() < kit.fit_points_min {
        return Err(format!(
            "{} sweep points between {low} V and {high} V, {} needed",
            chosen.len(),
            kit.fit_points_min
        ));
    }

    // least squares I = I0 + slope Vds
    let count = chosen.len() as f64;
    let mean_v = chosen.iter().map(|p| p.0).sum::<f64>() / count;
    let mean_i = chosen.iter().map(|p| p.1).sum::<f64>() / count;
    let sxy: f64 = chosen.iter().map(|p| (p.0 - mean_v) * (p.1 - mean_i)).sum();
    let sxx: f64 = chosen.iter().map(|p| (p.0 - mean_v).powi(2)).sum();
    let slope = sxy / sxx;
    let current_at_zero = mean_i - slope * mean_v;
    let fit = Fit {
        slope,
        current_at_zero,
    };
    let lambda = fit.lambda(0.0);
    if !(lambda.is_finite() && lambda > 0.0 && current_at_zero > 0.0) {
        return Err(format!(
            "fit gives lambda {lambda} /V and I0 {current_at_zero} A"
        ));
    }

    // a straight line only fits if every point is in saturation
    for &(vds, id) in &chosen {
        if ((fit.current(vds) - id) / id).abs() > FIT_RESIDUAL_MAX {
            return Err(format!(
                "fit misses {id:e} A at {vds} V by more than {} %",
                100.0 * FIT_RESIDUAL_MAX
            ));
        }
    }

    Ok(fit)
}

// We refer lambda to the output current at the bench's midpoint, so the hand
// value is the fitted slope itself. Referred to I0 instead it reads 30 % low on
// SG13G2, where lambda is about 0.5 /V.
fn hand_rout_kohm(fit: &Fit, vds: f64) -> f64 {
    1.0 / (fit.lambda(vds) * fit.current(vds)) / 1e3
}

fn agree(bench_kohm: f64, hand_kohm: f64) -> Result<(), String> {
    for (what, value) in [("bench", bench_kohm), ("hand", hand_kohm)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{what} output resistance is {value} kOhm"));
        }
    }
    let ratio = (bench_kohm / hand_kohm).max(hand_kohm / bench_kohm);
    if ratio > 1.0 + TOLERANCE {
        return Err(format!(
            "bench {bench_kohm:.1} kOhm and hand {hand_kohm:.1} kOhm are {:.1} % apart, limit {} %",
            100.0 * (ratio - 1.0),
            100.0 * TOLERANCE
        ));
    }
    Ok(())
}

// netlists

#[derive(Debug, PartialEq)]
struct Size {
    w: String,
    l: String,
    fingers: String,
}

fn device_on_drain(netlist: &str, cell: &str, drain: &str, kit: &Kit) -> Result<Size, String> {
    let lines = logical_lines(netlist);

    let header = format!(".subckt {cell} iin iout vss");
    if !lines.iter().any(|line| normal(line) == header) {
        return Err(format!("no line `{header}` in the netlist of {cell}"));
    }

    let mut found = Vec::new();
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 || !words[0].to_lowercase().starts_with('x') || words[1] != drain {
            continue;
        }
        if words[5] != kit.nmos {
            return Err(format!("{} of {cell} is a {}", words[0], words[5]));
        }
        let parameter = |key: &str| {
            words[6..]
                .iter()
                .find_map(|word| {
                    word.strip_prefix(key)
                        .and_then(|rest| rest.strip_prefix('='))
                })
                .map(str::to_string)
                .ok_or_else(|| format!("{} of {cell} has no {key}", words[0]))
        };

        // A bare number is microns on SKY130 and metres on SG13G2, so every
        // length must carry the kit's own suffix.
        let length = |key: &str| {
            let value = parameter(key)?;
            let number = value
                .strip_suffix(kit.length_suffix)
                .and_then(|text| text.parse::<f64>().ok());
            match number {
                Some(number) if number.is_finite() && number > 0.0 => Ok(value),
                _ => Err(format!(
                    "{} of {cell} has {key}={value}, not a {} length such as 8{}",
                    words[0], kit.models.name, kit.length_suffix
                )),
            }
        };

        let fingers = parameter(kit.finger_key)?;
        if !matches!(fingers.parse::<u32>(), Ok(count) if count > 0) {
            return Err(format!(
                "{} of {cell} has {}={fingers}, not a finger count",
                words[0], kit.finger_key
            ));
        }
        found.push(Size {
            w: length("w")?,
            l: length("l")?,
            fingers,
        });
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        count => Err(format!(
            "{count} devices of {cell} have their drain on {drain}, one expected"
        )),
    }
}

// ngspice runs

fn models(kit: &Kit, pdk_root: &Path) -> Result<Models, String> {
    common::models(&kit.models, pdk_root)
}

fn rout_matches_hand_calculation(kit: &Kit) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let models = models(kit, &pdk_root(kit.models.name)).unwrap_or_else(|error| panic!("{error}"));

    let work = std::env::temp_dir().join(format!(
        "lazymirror_rout_hand_{}_{}",
        kit.models.name,
        std::process::id()
    ));
    let _ = fs::remove_dir_all(&work);
    let built = work.join("build");
    fs::create_dir_all(&built).unwrap();

    // schematic netlists from the crate
    build_views(kit.models.name, &built);
    let netlist_path = |cell: &str| -> PathBuf { built.join(format!("{cell}.spice")) };
    for cell in CELLS {
        assert!(
            netlist_path(cell).is_file(),
            "lazymirror build --kit {} wrote no {cell}.spice",
            kit.models.name
        );
    }
    let netlist = fs::read_to_string(netlist_path("simple_mirror_n1x1")).unwrap();
    let input = device_on_drain(&netlist, "simple_mirror_n1x1", "iin", kit).unwrap();
    let output = device_on_drain(&netlist, "simple_mirror_n1x1", "iout", kit).unwrap();

    // bench, with the gate voltage printed as well
    let mut bench_header = models.header.clone();
    for cell in CELLS {
        bench_header.push_str(&format!(".include {}\n", netlist_path(cell).display()));
    }
    let bench = fs::read_to_string(root.join(kit.bench)).unwrap();
    assert_eq!(
        bench.matches("\n.endc").count(),
        1,
        "{} must hold one .endc",
        kit.bench
    );
    let bench = bench.replace(
        "\n.endc",
        "\nlet n1x1_vgs = v(n1x1_in)[0]\nprint n1x1_vgs\n.endc",
    );
    let bench = with_header(&bench, &bench_header).unwrap();

    // lone output device, gate set by a diode of the input device at the same current
    let key = kit.finger_key;
    let sweep_header = format!(
        "{}.param iin={INPUT_CURRENT} w_in={} l_in={} {key}_in={} w_out={} l_out={} {key}_out={}\n",
        models.header, input.w, input.l, input.fingers, output.w, output.l, output.fingers
    );
    let sweep = fs::read_to_string(root.join(kit.sweep)).unwrap();
    let sweep = with_header(&sweep, &sweep_header).unwrap();

    // The kits are separate tests and run side by side, so each runs its two decks in turn.
    let sweep_folder = work.join("sweep");
    let bench_log = run_ngspice(&work.join("bench"), &bench, &models);
    let sweep_log = run_ngspice(&sweep_folder, &sweep, &models);

    let bench_kohm = figure(&bench_log, "n1x1_rout_kohm").unwrap();
    let bench_vgs = figure(&bench_log, "n1x1_vgs").unwrap();
    let sweep_vgs = figure(&sweep_log, "vgs").unwrap();
    assert!(
        (bench_vgs - sweep_vgs).abs() < 1e-3,
        "gate voltage {bench_vgs} V in the bench, {sweep_vgs} V in the sweep"
    );

    let sweep_data = fs::read_to_string(sweep_folder.join("lambda_sweep.txt"))
        .unwrap_or_else(|error| panic!("the sweep wrote no data ({error})"));
    let fit = fit_lambda(&read_sweep(&sweep_data).unwrap(), kit).unwrap();
    let hand_kohm = hand_rout_kohm(&fit, kit.output_vds);
    println!(
        "{}: vgs {bench_vgs:.4} V, lambda {:.4} /V at {} V, hand {hand_kohm:.1} kOhm, bench {bench_kohm:.1} kOhm",
        kit.models.name,
        fit.lambda(kit.output_vds),
        kit.output_vds
    );
    agree(bench_kohm, hand_kohm).unwrap();

    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn rout_matches_hand_calculation_sky130() {
    rout_matches_hand_calculation(&SKY130);
}

#[test]
fn rout_matches_hand_calculation_sg13g2() {
    rout_matches_hand_calculation(&SG13G2);
}

// helpers on made-up inputs

const LOG: &str = "\
No. of Data Rows : 2
n1x1_rout_kohm = 5.929107e+02
n1x4_rout_kohm = 5.134682e+02
Note: Simulation executed from .control section
";

#[test]
fn figure_reads_named_value() {
    assert_eq!(figure(LOG, "n1x1_rout_kohm"), Ok(592.9107));
    assert_eq!(figure(LOG, "n1x4_rout_kohm"), Ok(513.4682));
}

#[test]
fn figure_fails_when_missing() {
    assert!(figure(LOG, "p1x1_rout_kohm").is_err());
    assert!(figure(LOG, "rout_kohm").is_err());
    assert!(figure("", "n1x1_rout_kohm").is_err());
}

#[test]
fn figure_fails_when_garbled() {
    assert!(figure("n1x1_rout_kohm = 5.92x+02\n", "n1x1_rout_kohm").is_err());
    assert!(figure("n1x1_rout_kohm =\n", "n1x1_rout_kohm").is_err());
    assert!(figure("n1x1_rout_kohm = nan\n", "n1x1_rout_kohm").is_err());
    assert!(figure("n1x1_rout_kohm = 1\nn1x1_rout_kohm = 2\n", "n1x1_rout_kohm").is_err());
}

fn synthetic_sweep(lambda: f64, current_at_zero: f64) -> Vec<(f64, f64)> {
    (0..=150)
        .map(|step| {
            let vds = step as f64 * 0.01;
            (vds, current_at_zero * (1.0 + lambda * vds))
        })
        .collect()
}

fn bent_at(at: f64, factor: f64) -> Vec<(f64, f64)> {
    synthetic_sweep(0.5, 17e-6)
        .into_iter()
        .map(|(vds, id)| {
            (
                vds,
                if (vds - at).abs() < 1e-6 {
                    id * factor
                } else {
                    id
                },
            )
        })
        .collect()
}

#[test]
fn fit_recovers_lambda() {
    let fit = fit_lambda(&synthetic_sweep(0.1, 20e-6), &SKY130).unwrap();
    assert!((fit.lambda(0.0) - 0.1).abs() < 1e-9);
    let expected = 1.0 / (0.1 * 20e-6) / 1e3;
    assert!((hand_rout_kohm(&fit, SKY130.output_vds) - expected).abs() < 1e-6);
}

#[test]
fn hand_rout_is_fitted_slope() {
    let fit = fit_lambda(&synthetic_sweep(0.5371, 16.811e-6), &SG13G2).unwrap();
    assert!((fit.lambda(SG13G2.output_vds) - 0.5371 / (1.0 + 0.5371 * 0.55)).abs() < 1e-9);
    assert!((hand_rout_kohm(&fit, SG13G2.output_vds) - 110.75).abs() < 0.01);
    assert!((hand_rout_kohm(&fit, 0.0) - 110.75).abs() < 0.01);
}

#[test]
fn fit_fails_outside_saturation() {
    // a triode-like bend at 0.9 V inside the fit range
    let bent: Vec<(f64, f64)> = synthetic_sweep(0.1, 20e-6)
        .into_iter()
        .map(|(vds, id)| {
            (
                vds,
                if vds < 0.9 {
                    id * (0.8 + 0.2 * vds / 0.9)
                } else {
                    id
                },
            )
        })
        .collect();
    assert!(fit_lambda(&bent, &SKY130).is_err());

    let short: Vec<(f64, f64)> = synthetic_sweep(0.1, 20e-6).into_iter().step_by(2).collect();
    assert!(fit_lambda(&short, &SKY130).is_err());

    let flat = synthetic_sweep(0.0, 20e-6);
    assert!(fit_lambda(&flat, &SKY130).is_err());
}

#[test]
fn fit_needs_enough_points() {
    for kit in [&SKY130, &SG13G2] {
        let window = |count: usize| -> Vec<(f64, f64)> {
            (0..count)
                .map(|step| {
                    let vds = kit.fit_vds_min + step as f64 * 0.01;
                    (vds, 17e-6 * (1.0 + 0.5 * vds))
                })
                .collect()
        };
        for (count, accepted) in [(kit.fit_points_min, true), (kit.fit_points_min - 1, false)] {
            assert_eq!(
                fit_lambda(&window(count), kit).is_ok(),
                accepted,
                "{} with {count} points",
                kit.models.name
            );
        }
    }
}

#[test]
fn fit_holds_window_and_residual() {
    for kit in [&SKY130, &SG13G2] {
        let (low, high) = (kit.fit_vds_min, kit.fit_vds_max);
        let middle = (low + high) / 2.0;
        for (at, factor, accepted) in [
            (low - 0.01, 0.95, true),
            (high + 0.01, 0.95, true),
            (low, 0.95, false),
            (high, 0.95, false),
            (middle, 1.009, true),
            (middle, 0.991, true),
            (middle, 1.011, false),
            (middle, 0.989, false),
        ] {
            assert_eq!(
                fit_lambda(&bent_at(at, factor), kit).is_ok(),
                accepted,
                "{} with the point at {at} V scaled by {factor}",
                kit.models.name
            );
        }
    }
}

#[test]
fn sweep_fails_when_garbled() {
    assert_eq!(
        read_sweep(" 6.0e-01  1.97e-05 \n\n"),
        Ok(vec![(0.6, 1.97e-5)])
    );
    assert!(read_sweep(" 6.0e-01  1.97e-05 \n 6.1e-01\n").is_err());
    assert!(read_sweep(" 6.0e-01  1.9x7e-05 \n").is_err());
    assert!(read_sweep(" 6.0e-01  nan \n").is_err());
}

#[test]
fn agree_holds_tolerance() {
    assert!(agree(124.0, 100.0).is_ok());
    assert!(agree(100.0, 124.0).is_ok());
    assert!(agree(126.0, 100.0).is_err());
    assert!(agree(100.0, 126.0).is_err());
}

#[test]
fn agree_catches_factor_and_sense() {
    assert!(agree(200.0, 100.0).is_err());
    assert!(agree(50.0, 100.0).is_err());
    assert!(agree(1.0 / 100.0, 100.0).is_err());
    assert!(agree(100e3, 100.0).is_err());
    assert!(agree(-100.0, 100.0).is_err());
    assert!(agree(100.0, 0.0).is_err());
    assert!(agree(f64::NAN, 100.0).is_err());
}

fn mirror_netlist(kit: &Kit, output: &str) -> String {
    let unit = kit.length_suffix;
    format!(
        "* simple_mirror_n1x1 (written by lazymirror)\n\
         .subckt simple_mirror_n1x1 iin iout vss\n\
         xm1 iin iin vss vss {} w=8{unit} l=1{unit} {}=4\n\
         {output}\n\
         .ends simple_mirror_n1x1\n",
        kit.nmos, kit.finger_key
    )
}

fn read_output(kit: &Kit, output: &str) -> Result<Size, String> {
    device_on_drain(
        &mirror_netlist(kit, output),
        "simple_mirror_n1x1",
        "iout",
        kit,
    )
}

fn size(w: &str, l: &str, fingers: &str) -> Size {
    Size {
        w: w.to_string(),
        l: l.to_string(),
        fingers: fingers.to_string(),
    }
}

#[test]
fn device_reads_each_kit() {
    let netlist = mirror_netlist(&SG13G2, "xm2 iout iin vss vss sg13_lv_nmos w=16u l=1u ng=8");
    assert_eq!(
        device_on_drain(&netlist, "simple_mirror_n1x1", "iin", &SG13G2),
        Ok(size("8u", "1u", "4"))
    );

    for (kit, output, expected) in [
        (
            &SG13G2,
            "xm2 iout iin vss vss sg13_lv_nmos w=16u l=1u ng=8",
            size("16u", "1u", "8"),
        ),
        (
            &SG13G2,
            "xm2 iout iin vss vss sg13_lv_nmos w=16u\n+ l=1u ng=8",
            size("16u", "1u", "8"),
        ),
        (
            &SKY130,
            "xm2 iout iin vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8",
            size("16", "1", "8"),
        ),
    ] {
        assert_eq!(read_output(kit, output), Ok(expected), "{output}");
    }
}

#[test]
fn device_fails_on_other_kit() {
    for (kit, output) in [
        (
            &SG13G2,
            "xm2 iout iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4",
        ),
        (&SKY130, "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1u ng=4"),
        (&SG13G2, "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1u nf=4"),
        (
            &SKY130,
            "xm2 iout iin vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ng=4",
        ),
        (
            &SKY130,
            "xm2 iout iin vss vss sky130_fd_pr__nfet_01v8 w=8u l=1 nf=4",
        ),
    ] {
        assert!(
            read_output(kit, output).is_err(),
            "{} read {output}",
            kit.models.name
        );
    }
}

#[test]
fn device_fails_when_garbled() {
    for output in [
        "xm2 iout iin vss vss sg13_lv_nmos w=8 l=1u ng=4",
        "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1 ng=4",
        "xm2 iout iin vss vss sg13_lv_nmos w=8x u l=1u ng=4",
        "xm2 iout iin vss vss sg13_lv_nmos w=8xu l=1u ng=4",
        "xm2 iout iin vss vss sg13_lv_nmos w=-8u l=1u ng=4",
        "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1u",
        "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1u ng=",
        "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1u ng=0",
        "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1u ng=2.5",
        "xm2 iout iin vss vss sg13_lv_nmos l=1u ng=4",
        "xm2 vss iin vss vss sg13_lv_nmos w=8u l=1u ng=4",
        "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1u ng=4\nxm3 iout iin vss vss sg13_lv_nmos w=8u l=1u ng=4",
    ] {
        assert!(read_output(&SG13G2, output).is_err(), "{output}");
    }

    let renamed = mirror_netlist(&SG13G2, "xm2 iout iin vss vss sg13_lv_nmos w=8u l=1u ng=4")
        .replace(".subckt simple_mirror_n1x1", ".subckt simple_mirror_n1x4");
    assert!(device_on_drain(&renamed, "simple_mirror_n1x1", "iout", &SG13G2).is_err());
}

#[test]
fn models_need_every_file() {
    let root = std::env::temp_dir().join(format!("lazymirror_rout_models_{}", std::process::id()));
    let _ = fs::remove_dir_all(&root);
    let place = |kit: &Kit, file: &str| {
        let path = root.join(kit.models.files.pdk).join(file);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(path, "").unwrap();
    };

    let missing = |kit: &Kit, file: &str| {
        let error = models(kit, &root).err().expect(kit.models.name);
        let path = root.join(kit.models.files.pdk).join(file);
        assert!(error.contains(&path.display().to_string()), "{error}");
    };

    for kit in [&SKY130, &SG13G2] {
        missing(kit, kit.models.files.library);
        place(kit, kit.models.files.library);
    }
    assert_eq!(models(&SKY130, &root).unwrap().spiceinit, SKY130.models.files.options);
    missing(&SG13G2, SG13G2.models.files.osdi[0]);
    place(&SG13G2, SG13G2.models.files.osdi[0]);
    missing(&SG13G2, SG13G2.models.files.osdi[1]);
    place(&SG13G2, SG13G2.models.files.osdi[1]);

    let found = models(&SG13G2, &root).unwrap();
    let library = root.join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    assert!(found.header.starts_with(&format!(
        ".lib {} mos_tt\n.param vdd=1.2\n",
        library.display()
    )));
    let osdi = root.join("ihp-sg13g2/libs.tech/ngspice/osdi");
    assert_eq!(
        found.spiceinit,
        format!(
            "osdi '{0}/psp103.osdi'\nosdi '{0}/psp103_nqs.osdi'\n",
            osdi.display()
        )
    );

    fs::remove_dir_all(&root).unwrap();
}
