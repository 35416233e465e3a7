use std::path::PathBuf;
use std::process::ExitCode;

use lazymirror::kit::{DeltaTable, Kit, Sg13g2, Sky130, KIT_NAMES};
use lazymirror::trackhold::{self, sizing, square};
use lazymirror::{check, fit, primitives, write};

const USAGE: &str = "usage:
  lazymirror build --kit KIT [--out DIR]          write CELL.spice, CELL.gds and CELL.lef of every cell (default DIR: build/KIT)
  lazymirror check CELL --kit KIT [--dir DIR]     check the written views of CELL from their geometry
  lazymirror delta --kit KIT [--out FILE]         fit the body-effect factor of both polarities at every corner (default: standard output)
  lazymirror size --kit KIT                       print the track-and-hold's sizes and budget lines, exit 1 when a line is not closed
  lazymirror size --fit --kit KIT [--out FILE]    fit the square law of every device kind at every corner (default: standard output)";

struct Args {
    command: String,
    positional: Vec<String>,
    kit: Option<String>,
    dir: Option<PathBuf>,
    fit: bool,
}

fn parse(mut words: impl Iterator<Item = String>) -> Result<Args, String> {
    let command = words.next().ok_or("no command given")?;
    let mut args = Args { command, positional: Vec::new(), kit: None, dir: None, fit: false };
    while let Some(word) = words.next() {
        match word.as_str() {
            "--kit" => args.kit = Some(words.next().ok_or("--kit needs a kit name")?),
            "--fit" => args.fit = true,
            "--out" | "--dir" => args.dir = Some(PathBuf::from(words.next().ok_or_else(|| format!("{word} needs a folder"))?)),
            flag if flag.starts_with("--") => return Err(format!("unknown option {flag}")),
            _ => args.positional.push(word),
        }
    }
    Ok(args)
}

fn build<K: Kit>(dir: PathBuf) -> Result<(), String> {
    let cells = primitives::cells::<K>().map_err(|error| error.to_string())?;
    for cell in &cells {
        write::all(cell, &dir).map_err(|error| error.to_string())?;
        println!("wrote {} views of {}", K::NAME, cell.name);
    }

    // the block has no layout yet, so only its netlist is written
    let block = trackhold::cell::<K>().map_err(|error| error.to_string())?;
    let path = dir.join(format!("{}.spice", block.name));
    std::fs::write(&path, write::spice::netlist(&block)).map_err(|error| format!("can't write {}: {error}", path.display()))?;
    println!("wrote the {} netlist of {}", K::NAME, block.name);

    let bench = dir.join("bench");
    std::fs::create_dir_all(&bench).map_err(|error| format!("can't make {}: {error}", bench.display()))?;
    let path = bench.join("mm_load.spice");
    std::fs::write(&path, trackhold::mm_load::<K>().map_err(|error| error.to_string())?).map_err(|error| format!("can't write {}: {error}", path.display()))?;
    println!("wrote the {} bench load {}", K::NAME, path.display());
    Ok(())
}

fn run_check<K: Kit>(dir: PathBuf, cell: &str) -> Result<bool, String> {
    let report = check::check::<K>(&dir, cell).map_err(|error| error.to_string())?;
    for invariant in &report.passed {
        println!("pass {invariant}");
    }
    for finding in &report.failed {
        println!("FAIL {}: {}", finding.invariant, finding.detail);
    }
    println!("{} {}", if report.ok() { "CHECK PASS" } else { "CHECK FAIL" }, report.cell);
    Ok(report.ok())
}

fn write_out(text: &str, out: Option<PathBuf>, what: &str) -> Result<(), String> {
    match out {
        Some(file) => {
            if let Some(folder) = file.parent().filter(|folder| !folder.as_os_str().is_empty()) {
                std::fs::create_dir_all(folder).map_err(|error| format!("can't make {}: {error}", folder.display()))?;
            }
            std::fs::write(&file, text).map_err(|error| format!("can't write {}: {error}", file.display()))?;
            println!("wrote the {what} to {}", file.display());
        }
        None => print!("{text}"),
    }
    Ok(())
}

// The runs go to a folder of this process's own, which is kept when a run fails.
fn delta<K: Kit>(out: Option<PathBuf>) -> Result<(), String> {
    let pdk_root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set, so the kit's models can't be found")?;
    let work = std::env::temp_dir().join(format!("lazymirror_delta_{}_{}", K::NAME, std::process::id()));
    let rows = fit::rows::<K>(PathBuf::from(pdk_root).as_path(), &work).map_err(|error| match work.exists() {
        true => format!("{error} (the runs are kept in {})", work.display()),
        false => error.to_string(),
    })?;
    write_out(&DeltaTable { rows }.format::<K>(), out, &format!("{} delta table", K::NAME))?;
    std::fs::remove_dir_all(&work).map_err(|error| format!("can't remove {}: {error}", work.display()))
}

// Like delta, the runs go to a folder of this process's own, kept when a run fails.
fn size_fit<K: Kit>(out: Option<PathBuf>) -> Result<(), String> {
    let pdk_root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set, so the kit's models can't be found")?;
    let work = std::env::temp_dir().join(format!("lazymirror_square_{}_{}", K::NAME, std::process::id()));
    let table = square::table::<K>(PathBuf::from(pdk_root).as_path(), &work).map_err(|error| match work.exists() {
        true => format!("{error} (the runs are kept in {})", work.display()),
        false => error.to_string(),
    })?;
    let kinds = square::kinds::<K>().map_err(|error| error.to_string())?;
    write_out(&table.format::<K>(&kinds), out, &format!("{} square-law table", K::NAME))?;
    std::fs::remove_dir_all(&work).map_err(|error| format!("can't remove {}: {error}", work.display()))
}

fn size<K: Kit>() -> Result<bool, String> {
    let report = sizing::report::<K>().map_err(|error| error.to_string())?;
    print!("{}", report.text);
    Ok(report.closed)
}

fn main() -> ExitCode {
    let args = match parse(std::env::args().skip(1)) {
        Ok(args) => args,
        Err(reason) => {
            eprintln!("lazymirror: {reason}\n{USAGE}");
            return ExitCode::from(2);
        }
    };
    let Some(kit) = args.kit.clone() else {
        eprintln!("lazymirror: {} needs --kit ({})\n{USAGE}", args.command, KIT_NAMES.join(" or "));
        return ExitCode::from(2);
    };
    if !KIT_NAMES.contains(&kit.as_str()) {
        eprintln!("lazymirror: unknown kit '{kit}'; the kits are {}", KIT_NAMES.join(" and "));
        return ExitCode::from(2);
    }
    let dir = args.dir.clone().unwrap_or_else(|| PathBuf::from("build").join(&kit));
    let result = match (args.command.as_str(), kit.as_str()) {
        (command, _) if args.fit && command != "size" => Err(format!("--fit belongs to size, not {command}")),
        ("build", "sky130") => build::<Sky130>(dir).map(|_| true),
        ("build", _) => build::<Sg13g2>(dir).map(|_| true),
        ("delta", _) if !args.positional.is_empty() => Err("delta takes no cell name".to_string()),
        ("delta", "sky130") => delta::<Sky130>(args.dir.clone()).map(|_| true),
        ("delta", _) => delta::<Sg13g2>(args.dir.clone()).map(|_| true),
        ("size", _) if !args.positional.is_empty() => Err("size takes no cell name".to_string()),
        ("size", "sky130") if args.fit => size_fit::<Sky130>(args.dir.clone()).map(|_| true),
        ("size", _) if args.fit => size_fit::<Sg13g2>(args.dir.clone()).map(|_| true),
        ("size", _) if args.dir.is_some() => Err("size writes no file without --fit".to_string()),
        ("size", "sky130") => size::<Sky130>(),
        ("size", _) => size::<Sg13g2>(),
        ("check", kit) => match args.positional.as_slice() {
            [cell] if kit == Sky130::NAME => run_check::<Sky130>(dir, cell),
            [cell] => run_check::<Sg13g2>(dir, cell),
            _ => Err("check needs exactly one cell name".to_string()),
        },
        (other, _) => Err(format!("unknown command {other}")),
    };
    match result {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::from(1),
        Err(reason) => {
            eprintln!("lazymirror: {reason}");
            ExitCode::from(1)
        }
    }
}
