// Output resistance of the SKY130 1:1 NMOS mirror against R_o = 1/(lambda I_out)

use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};

const BENCH: &str = "tb/simple_mirror.sp";
const SWEEP: &str = "tests/cases/lambda_nfet_sweep.sp";
const CELLS: [&str; 3] = [
    "simple_mirror_n1x1",
    "simple_mirror_n1x4",
    "simple_mirror_p1x1",
];
const INPUT_CURRENT: &str = "20u";

// lambda is fitted in saturation, well above Vdsat (about 0.2 V at 20 uA)
const FIT_VDS_MIN: f64 = 0.6;
const FIT_VDS_MAX: f64 = 1.2;
const FIT_POINTS_MIN: usize = 50;
const FIT_RESIDUAL_MAX: f64 = 0.01;

// midpoint of the bench's two output voltages (0.9 V and 1.0 V)
const OUTPUT_VDS: f64 = 0.95;
const TOLERANCE: f64 = 0.25;

// figures

fn figure(log: &str, name: &str) -> Result<f64, String> {
    let mut found = None;
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else {
            continue;
        };
        if left.trim() != name {
            continue;
        }
        if found.is_some() {
            return Err(format!("{name} is printed more than once"));
        }
        let text = right.trim();
        let value: f64 = text
            .parse()
            .map_err(|_| format!("{name} = {text:?} is not a number"))?;
        if !value.is_finite() {
            return Err(format!("{name} = {text} is not finite"));
        }
        found = Some(value);
    }
    found.ok_or_else(|| format!("{name} is not in the output"))
}

// lambda fit

struct Fit {
    lambda: f64,
    current_at_zero: f64,
}

fn read_sweep(text: &str) -> Result<Vec<(f64, f64)>, String> {
    let mut points = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>())
            .collect::<Result<_, _>>()
            .map_err(|_| format!("sweep line {}: {line:?} is not two numbers", index + 1))?;
        match values[..] {
            [vds, id] if vds.is_finite() && id.is_finite() => points.push((vds, id)),
            _ => {
                return Err(format!(
                    "sweep line {}: {line:?} is not two numbers",
                    index + 1
                ))
            }
        }
    }
    Ok(points)
}

fn fit_lambda(points: &[(f64, f64)]) -> Result<Fit, String> {
    let chosen: Vec<(f64, f64)> = points
        .iter()
        .copied()
        .filter(|&(vds, _)| (FIT_VDS_MIN - 1e-9..=FIT_VDS_MAX + 1e-9).contains(&vds))
        .collect();
    if chosen.len() < FIT_POINTS_MIN {
        return Err(format!(
            "{} sweep points between {FIT_VDS_MIN} V and {FIT_VDS_MAX} V, {FIT_POINTS_MIN} needed",
            chosen.len()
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
    let lambda = slope / current_at_zero;
    if !(lambda.is_finite() && lambda > 0.0 && current_at_zero > 0.0) {
        return Err(format!(
            "fit gives lambda {lambda} /V and I0 {current_at_zero} A"
        ));
    }

    // a straight line only fits if every point is in saturation
    for &(vds, id) in &chosen {
        let line = current_at_zero * (1.0 + lambda * vds);
        if ((line - id) / id).abs() > FIT_RESIDUAL_MAX {
            return Err(format!(
                "fit misses {id:e} A at {vds} V by more than {} %",
                100.0 * FIT_RESIDUAL_MAX
            ));
        }
    }

    Ok(Fit {
        lambda,
        current_at_zero,
    })
}

fn hand_rout_kohm(fit: &Fit) -> f64 {
    let output_current = fit.current_at_zero * (1.0 + fit.lambda * OUTPUT_VDS);
    1.0 / (fit.lambda * output_current) / 1e3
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

struct Size {
    w: String,
    l: String,
    nf: String,
}

fn device_on_drain(netlist: &str, cell: &str, drain: &str) -> Result<Size, String> {
    // join continuation lines first
    let mut lines: Vec<String> = Vec::new();
    for line in netlist.lines() {
        match line.trim_start().strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.len() - 1;
                lines[last].push(' ');
                lines[last].push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }

    let header = format!(".subckt {cell} iin iout vss");
    let normal = |line: &String| {
        line.to_lowercase()
            .split_whitespace()
            .collect::<Vec<_>>()
            .join(" ")
    };
    if !lines.iter().any(|line| normal(line) == header) {
        return Err(format!("no line `{header}` in the netlist of {cell}"));
    }

    let mut found = Vec::new();
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 || !words[0].to_lowercase().starts_with('x') || words[1] != drain {
            continue;
        }
        if words[5] != "sky130_fd_pr__nfet_01v8" {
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
        found.push(Size {
            w: parameter("w")?,
            l: parameter("l")?,
            nf: parameter("nf")?,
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

fn models_header(pdk_root: &str) -> Result<String, String> {
    let library = format!("{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice");
    if !Path::new(&library).is_file() {
        return Err(format!("no SKY130 model library at {library}"));
    }
    Ok(format!(".lib {library} tt\n.param vdd=1.8\n.temp 27\n"))
}

fn with_header(deck: &str, header: &str) -> Result<String, String> {
    let (title, body) = deck
        .split_once('\n')
        .ok_or_else(|| "the deck has no title line".to_string())?;
    Ok(format!("{title}\n{header}{body}"))
}

fn start_ngspice(folder: &Path, deck: &str) -> Child {
    fs::create_dir_all(folder).unwrap();

    // The kit's models need ngspice's HSPICE compatibility, else nf does not split w into fingers.
    fs::write(
        folder.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\n",
    )
    .unwrap();
    fs::write(folder.join("deck.sp"), deck).unwrap();

    let log = File::create(folder.join("ngspice.log")).unwrap();
    Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdout(Stdio::from(log.try_clone().unwrap()))
        .stderr(Stdio::from(log))
        .spawn()
        .unwrap_or_else(|error| {
            panic!("ngspice could not be started ({error}); it must be on PATH")
        })
}

fn finish_ngspice(folder: &Path, mut child: Child) -> String {
    let status = child.wait().unwrap();
    let log = fs::read_to_string(folder.join("ngspice.log")).unwrap();
    let failed = log
        .lines()
        .any(|line| line.contains("Error") || line.contains("Fatal") || line.contains("aborted"));
    if !status.success() || failed {
        panic!("ngspice failed in {} ({status}):\n{log}", folder.display());
    }
    log
}

#[test]
fn rout_matches_hand_calculation() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var("PDK_ROOT")
        .unwrap_or_else(|_| panic!("PDK_ROOT is not set, so the SKY130 models cannot be found"));
    let header = models_header(&pdk_root).unwrap_or_else(|error| panic!("{error}"));

    let work = std::env::temp_dir().join(format!("lazymirror_rout_hand_{}", std::process::id()));
    let _ = fs::remove_dir_all(&work);
    let built = work.join("build");
    fs::create_dir_all(&built).unwrap();

    // schematic netlists from the crate
    let output = Command::new(env!("CARGO_BIN_EXE_lazymirror"))
        .args(["build", "--kit", "sky130", "--out"])
        .arg(&built)
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "lazymirror build failed:\n{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    let netlist_path = |cell: &str| -> PathBuf { built.join(format!("{cell}.spice")) };
    for cell in CELLS {
        assert!(
            netlist_path(cell).is_file(),
            "lazymirror build wrote no {cell}.spice"
        );
    }
    let netlist = fs::read_to_string(netlist_path("simple_mirror_n1x1")).unwrap();
    let input = device_on_drain(&netlist, "simple_mirror_n1x1", "iin").unwrap();
    let output = device_on_drain(&netlist, "simple_mirror_n1x1", "iout").unwrap();

    // bench, with the gate voltage printed as well
    let mut bench_header = header.clone();
    for cell in CELLS {
        bench_header.push_str(&format!(".include {}\n", netlist_path(cell).display()));
    }
    let bench = fs::read_to_string(root.join(BENCH)).unwrap();
    assert_eq!(
        bench.matches("\n.endc").count(),
        1,
        "{BENCH} must hold one .endc"
    );
    let bench = bench.replace(
        "\n.endc",
        "\nlet n1x1_vgs = v(n1x1_in)[0]\nprint n1x1_vgs\n.endc",
    );
    let bench = with_header(&bench, &bench_header).unwrap();

    // lone output device, gate set by a diode of the input device at the same current
    let sweep_header = format!(
        "{header}.param iin={INPUT_CURRENT} w_in={} l_in={} nf_in={} w_out={} l_out={} nf_out={}\n",
        input.w, input.l, input.nf, output.w, output.l, output.nf
    );
    let sweep = fs::read_to_string(root.join(SWEEP)).unwrap();
    let sweep = with_header(&sweep, &sweep_header).unwrap();

    // both decks at once, because loading the models takes most of the time
    let bench_folder = work.join("bench");
    let sweep_folder = work.join("sweep");
    let bench_run = start_ngspice(&bench_folder, &bench);
    let sweep_run = start_ngspice(&sweep_folder, &sweep);
    let bench_log = finish_ngspice(&bench_folder, bench_run);
    let sweep_log = finish_ngspice(&sweep_folder, sweep_run);

    let bench_kohm = figure(&bench_log, "n1x1_rout_kohm").unwrap();
    let bench_vgs = figure(&bench_log, "n1x1_vgs").unwrap();
    let sweep_vgs = figure(&sweep_log, "vgs").unwrap();
    assert!(
        (bench_vgs - sweep_vgs).abs() < 1e-3,
        "gate voltage {bench_vgs} V in the bench, {sweep_vgs} V in the sweep"
    );

    let sweep_data = fs::read_to_string(sweep_folder.join("lambda_sweep.txt"))
        .unwrap_or_else(|error| panic!("the sweep wrote no data ({error})"));
    let fit = fit_lambda(&read_sweep(&sweep_data).unwrap()).unwrap();
    let hand_kohm = hand_rout_kohm(&fit);
    println!(
        "vgs {bench_vgs:.4} V, lambda {:.4} /V, hand {hand_kohm:.1} kOhm, bench {bench_kohm:.1} kOhm",
        fit.lambda
    );
    agree(bench_kohm, hand_kohm).unwrap();

    fs::remove_dir_all(&work).unwrap();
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

#[test]
fn fit_recovers_lambda() {
    let fit = fit_lambda(&synthetic_sweep(0.1, 20e-6)).unwrap();
    assert!((fit.lambda - 0.1).abs() < 1e-9);
    let expected = 1.0 / (0.1 * 20e-6 * (1.0 + 0.1 * OUTPUT_VDS)) / 1e3;
    assert!((hand_rout_kohm(&fit) - expected).abs() < 1e-6);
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
    assert!(fit_lambda(&bent).is_err());

    let short: Vec<(f64, f64)> = synthetic_sweep(0.1, 20e-6).into_iter().step_by(2).collect();
    assert!(fit_lambda(&short).is_err());

    let flat = synthetic_sweep(0.0, 20e-6);
    assert!(fit_lambda(&flat).is_err());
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
