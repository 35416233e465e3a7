// ngspice runs and printed figures for the hand-calculation tests

// each test uses part of this module
#![allow(dead_code)]

pub mod mismatch;

use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use lazymirror::kit::{self, Kit, Sg13g2, Sky130};
use lazymirror::ngspice;

// figures

/// The value printed once as `name = value`, read as the crate reads its own runs.
pub fn figure(log: &str, name: &str) -> Result<f64, String> {
    lazymirror::ngspice::value(log, name).map_err(|error| error.to_string())
}

/// The rows of a file that ngspice's wrdata wrote, each of `width` finite numbers.
#[allow(dead_code)]
pub fn data_rows(text: &str, width: usize) -> Result<Vec<Vec<f64>>, String> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>())
            .collect::<Result<_, _>>()
            .map_err(|_| format!("line {}: {line:?} is not {width} numbers", index + 1))?;
        if values.len() != width || !values.iter().all(|value| value.is_finite()) {
            return Err(format!("line {}: {line:?} is not {width} numbers", index + 1));
        }
        rows.push(values);
    }
    Ok(rows)
}

// netlists

/// The lines of a netlist with every `+` continuation joined to the line before it.
pub fn logical_lines(netlist: &str) -> Vec<String> {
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
    lines
}

/// The lines of the subcircuit whose `.subckt` line is `header` (in `normal` form), up to its
/// `.ends`, or an error naming `netlist` when there is no such line.
pub fn subckt_body<'a>(lines: &'a [String], header: &str, netlist: &str) -> Result<&'a [String], String> {
    let start = lines
        .iter()
        .position(|line| normal(line) == header)
        .ok_or_else(|| format!("no line `{header}` in the {netlist}"))?;
    let body = &lines[start + 1..];
    let end = body
        .iter()
        .position(|line| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".ends")))
        .unwrap_or(body.len());
    Ok(&body[..end])
}

/// A line in lower case with single spaces, for comparing `.subckt` headers.
pub fn normal(line: &str) -> String {
    line.to_lowercase().split_whitespace().collect::<Vec<_>>().join(" ")
}

/// A length in microns written with the kit's suffix (none on SKY130, `u` on SG13G2). A bare
/// number is microns on SKY130 and metres on SG13G2, so the suffix is required.
pub fn microns(text: &str, suffix: &str) -> Option<f64> {
    let number: f64 = text.strip_suffix(suffix)?.parse().ok()?;
    (number.is_finite() && number > 0.0).then_some(number)
}

// models

/// The crate's model files of a kit and one of its corners.
pub struct ModelSet {
    pub name: &'static str,
    pub files: kit::Models,
    pub corner: kit::Corner,
}

/// The models of kit `K` at its locked corner `index`, typical first.
pub const fn at_corner<K: Kit>(index: usize) -> ModelSet {
    ModelSet { name: K::NAME, files: K::MODELS, corner: K::MODELS.corners[index] }
}

const fn typical<K: Kit>() -> ModelSet {
    at_corner::<K>(0)
}

pub const SKY130_TYPICAL: ModelSet = typical::<Sky130>();
pub const SG13G2_TYPICAL: ModelSet = typical::<Sg13g2>();

pub struct Models {
    pub header: String,
    pub spiceinit: String,
    pub pdk_root: PathBuf,
    pub pdk: &'static str,
}

pub fn models(set: &ModelSet, pdk_root: &Path) -> Result<Models, String> {
    let setup = ngspice::setup(&set.files, &set.corner, pdk_root).map_err(|error| error.to_string())?;
    Ok(Models {
        header: setup.header,
        spiceinit: setup.spiceinit,
        pdk_root: pdk_root.to_path_buf(),
        pdk: set.files.pdk,
    })
}

// views

/// Writes the netlist, GDS and LEF of every cell of one kit into `out` with the crate's binary.
pub fn build_views(kit: &str, out: &Path) {
    let output = Command::new(env!("CARGO_BIN_EXE_lazymirror"))
        .args(["build", "--kit", kit, "--out"])
        .arg(out)
        .output()
        .unwrap_or_else(|error| panic!("lazymirror could not be started ({error})"));
    assert!(
        output.status.success(),
        "lazymirror build --kit {kit} failed:\n{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
}

// Copies the netlist with the device's drain on a new net fed through a 0 V source.
pub fn probe_drain(netlist: &str, cell: &str, device: &str, source: &str) -> Result<String, String> {
    let mut lines = logical_lines(netlist);
    let first = |line: &String, keyword: &str| {
        line.split_whitespace()
            .next()
            .is_some_and(|word| word.eq_ignore_ascii_case(keyword))
    };

    let headers: Vec<usize> = (0..lines.len())
        .filter(|&index| {
            first(&lines[index], ".subckt") && lines[index].split_whitespace().nth(1) == Some(cell)
        })
        .collect();
    let [start] = headers[..] else {
        return Err(format!(
            "{} subcircuits named {cell}, one expected",
            headers.len()
        ));
    };
    let end = (start..lines.len())
        .find(|&index| first(&lines[index], ".ends"))
        .ok_or_else(|| format!("{cell} has no .ends"))?;

    let found: Vec<usize> = (start + 1..end)
        .filter(|&index| first(&lines[index], device))
        .collect();
    let [at] = found[..] else {
        return Err(format!(
            "{} devices {device} in {cell}, one expected",
            found.len()
        ));
    };
    let net = format!("{device}_drain");
    let taken = lines
        .iter()
        .flat_map(|line| line.split_whitespace())
        .any(|word| word.eq_ignore_ascii_case(&net) || word.eq_ignore_ascii_case(source));
    if taken {
        return Err(format!("{net} or {source} is already in {cell}"));
    }

    let mut words: Vec<String> = lines[at].split_whitespace().map(String::from).collect();
    if words.len() < 5 {
        return Err(format!("{device} of {cell} has no four terminals"));
    }
    let drain = std::mem::replace(&mut words[1], net.clone());
    lines[at] = words.join(" ");
    lines.insert(end, format!("{source} {drain} {net} 0"));
    Ok(lines.join("\n") + "\n")
}

// listed misses

/// A comparison that fails must be listed in `signoff/pending` as `lazymirror:miss:NAME`, and a
/// listed one that passes must have its row dropped.
pub fn listed_miss(name: &str, outcome: Result<f64, String>) -> Result<(), String> {
    let pending = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let text = fs::read_to_string(&pending).map_err(|error| format!("signoff/pending: {error}"))?;
    let row = format!("lazymirror:miss:{name}");
    let listed = text.lines().any(|line| line.split_whitespace().next() == Some(row.as_str()));
    match (outcome, listed) {
        (Ok(_), false) => Ok(()),
        (Err(error), true) => {
            println!("  listed miss {row}: {error}");
            Ok(())
        }
        (Ok(_), true) => Err(format!("the comparison holds now, so the row {row} must be dropped from signoff/pending")),
        (Err(error), false) => Err(format!("{error}, and signoff/pending does not list {row}")),
    }
}

// run folders

/// The kits' root, where every hand test finds its models.
pub fn pdk_root(what: &str) -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| panic!("PDK_ROOT is not set, so the {what} models cannot be found")))
}

/// An empty folder `lazymirror_NAME_PID` in the temporary directory, for one test's runs.
pub fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("lazymirror_{name}_{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

// ngspice runs

pub fn with_header(deck: &str, header: &str) -> Result<String, String> {
    let (title, body) = deck
        .split_once('\n')
        .ok_or_else(|| "the deck has no title line".to_string())?;
    Ok(format!("{title}\n{header}{body}"))
}

pub fn run_ngspice(folder: &Path, deck: &str, models: &Models) -> String {
    fs::create_dir_all(folder).unwrap();
    fs::write(folder.join(".spiceinit"), &models.spiceinit).unwrap();
    fs::write(folder.join("deck.sp"), deck).unwrap();

    let log = File::create(folder.join("ngspice.log")).unwrap();
    let status = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("PDK_ROOT", &models.pdk_root)
        .env("PDK", models.pdk)
        .stdout(Stdio::from(log.try_clone().unwrap()))
        .stderr(Stdio::from(log))
        .status()
        .unwrap_or_else(|error| {
            panic!("ngspice could not be started ({error}); it must be on PATH")
        });

    let log = fs::read_to_string(folder.join("ngspice.log")).unwrap();
    let failed = log
        .lines()
        .any(|line| line.contains("Error") || line.contains("Fatal") || line.contains("aborted"));
    if !status.success() || failed {
        panic!("ngspice failed in {} ({status}):\n{log}", folder.display());
    }
    log
}
