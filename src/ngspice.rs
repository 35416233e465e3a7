//! ngspice batch runs on a kit's models and the values they print.

use std::fs::{self, File};
use std::io::ErrorKind;
use std::path::Path;
use std::process::{Command, Stdio};

use crate::kit::{Corner, Models};
use crate::Error;

/// The deck lines and `.spiceinit` that load one corner of a kit's models.
#[derive(Clone, Debug, PartialEq)]
pub struct Setup {
    pub header: String,
    pub spiceinit: String,
}

pub fn setup(models: &Models, corner: &Corner, pdk_root: &Path) -> Result<Setup, Error> {
    let folder = pdk_root.join(models.pdk);
    let library = folder.join(models.library);
    if !library.is_file() {
        return Err(Error::Ngspice(format!("no {} model library at {}", models.pdk, library.display())));
    }

    let mut spiceinit = models.options.to_string();
    for osdi in models.osdi {
        let path = folder.join(osdi);
        if !path.is_file() {
            return Err(Error::Ngspice(format!("no {} OSDI model at {}", models.pdk, path.display())));
        }
        spiceinit.push_str(&format!("osdi '{}'\n", path.display()));
    }

    let header = format!(
        ".lib {} {}\n.param vdd={}\n.temp {}\n",
        library.display(),
        corner.section,
        corner.supply(),
        corner.temperature
    );
    Ok(Setup { header, spiceinit })
}

/// Runs `ngspice -b deck.sp` in `folder` on one thread and returns its output.
///
/// The folder must belong to this run alone, because ngspice reads `.spiceinit` from it.
pub fn run(folder: &Path, deck: &str, setup: &Setup) -> Result<String, Error> {
    run_program("ngspice", folder, deck, setup)
}

fn run_program(program: &str, folder: &Path, deck: &str, setup: &Setup) -> Result<String, Error> {
    let io = |what: &str, error: std::io::Error| Error::Io(format!("{what} in {}: {error}", folder.display()));
    fs::create_dir_all(folder).map_err(|error| io("can't make the run folder", error))?;
    fs::write(folder.join(".spiceinit"), &setup.spiceinit).map_err(|error| io("can't write .spiceinit", error))?;
    fs::write(folder.join("deck.sp"), deck).map_err(|error| io("can't write deck.sp", error))?;

    let log_path = folder.join("ngspice.log");
    let log = File::create(&log_path).map_err(|error| io("can't write ngspice.log", error))?;
    let copy = log.try_clone().map_err(|error| io("can't share ngspice.log", error))?;
    let status = Command::new(program)
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(Stdio::from(copy))
        .stderr(Stdio::from(log))
        .status()
        .map_err(|error| match error.kind() {
            ErrorKind::NotFound => Error::Ngspice(format!("{program} is not on PATH")),
            _ => Error::Ngspice(format!("{program} could not be started: {error}")),
        })?;

    let output = fs::read_to_string(&log_path).map_err(|error| io("can't read ngspice.log", error))?;
    let reported = error_line(&output).map(|line| format!(", reporting `{}`", line.trim())).unwrap_or_default();
    if !status.success() {
        return Err(Error::Ngspice(format!("{program} exited with {status} in {}{reported}", folder.display())));
    }
    if !reported.is_empty() {
        return Err(Error::Ngspice(format!("{program} ran in {}{reported}", folder.display())));
    }
    Ok(output)
}

/// The first line where ngspice reports an error, a failed measure or an aborted analysis.
pub fn error_line(output: &str) -> Option<&str> {
    const MARKS: [&str; 5] = ["Error", "ERROR", "Fatal", "aborted", "failed"];
    output.lines().find(|line| MARKS.iter().any(|mark| line.contains(mark)))
}

/// The value printed once as `name = value`.
pub fn value(output: &str, name: &str) -> Result<f64, Error> {
    let mut found = None;
    for line in output.lines() {
        let Some((left, right)) = line.split_once('=') else {
            continue;
        };
        if left.trim() != name {
            continue;
        }
        if found.is_some() {
            return Err(Error::Ngspice(format!("{name} is printed more than once")));
        }
        let text = right.trim();
        let number: f64 = text
            .parse()
            .map_err(|_| Error::Ngspice(format!("{name} = {text:?} is not a number")))?;
        if !number.is_finite() {
            return Err(Error::Ngspice(format!("{name} = {text} is not finite")));
        }
        found = Some(number);
    }
    found.ok_or_else(|| Error::Ngspice(format!("{name} is not in the ngspice output")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Kit, Sg13g2, Sky130};

    const OUTPUT: &str = "\
No. of Data Rows : 901
id_max_0 = 5.0073411833e-04
found_0             =  7.869123e-01
vgs_0 = 7.8691230000e-01
Note: Simulation executed from .control section
";

    #[test]
    fn value_reads_named_lines() {
        assert_eq!(value(OUTPUT, "vgs_0").unwrap(), 0.786912300);
        assert_eq!(value(OUTPUT, "found_0").unwrap(), 0.7869123);
        assert_eq!(value(OUTPUT, "id_max_0").unwrap(), 5.0073411833e-4);
    }

    #[test]
    fn value_fails_when_missing() {
        assert!(value(OUTPUT, "vgs_1").is_err());
        assert!(value(OUTPUT, "vgs").is_err());
        assert!(value("", "vgs_0").is_err());
    }

    #[test]
    fn value_fails_when_duplicated() {
        let twice = format!("{OUTPUT}vgs_0 = 7.8691230000e-01\n");
        assert!(value(&twice, "vgs_0").is_err());
    }

    #[test]
    fn value_fails_when_garbled() {
        for output in ["vgs_0 = 7.86x-01\n", "vgs_0 =\n", "vgs_0 = nan\n", "vgs_0 = inf\n", "vgs_0 = 0.7 V\n"] {
            assert!(value(output, "vgs_0").is_err(), "{output}");
        }
    }

    #[test]
    fn error_lines_are_found() {
        assert_eq!(error_line(OUTPUT), None);
        for line in [
            "Error: no such vector vgs_0",
            "Error on line 6 : xm d g 0 b nfet w=4 l=1",
            "ERROR: (internal)  This can't happen",
            "Fatal error: cannot open model file",
            "doAnalyses: TRAN:  Timestep too small; simulation aborted",
            " meas dc found_n_3 find vgs when id=2e-05 failed!",
        ] {
            let output = format!("{OUTPUT}{line}\n");
            assert_eq!(error_line(&output), Some(line));
        }
    }

    fn run_in(name: &str, program: &str, deck: &str) -> Result<String, Error> {
        let folder = std::env::temp_dir().join(format!("lazymirror_ngspice_{name}_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        let setup = Setup { header: String::new(), spiceinit: String::new() };
        let result = run_program(program, &folder, deck, &setup);
        fs::remove_dir_all(&folder).unwrap();
        result
    }

    const DIVIDER: &str = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n";

    #[test]
    fn run_reads_a_deck() {
        let output = run_in("divider", "ngspice", &format!("{DIVIDER}.endc\n.end\n")).unwrap();
        assert!((value(&output, "half").unwrap() - 0.5).abs() < 1e-9, "{output}");
    }

    #[test]
    fn run_fails_on_a_reported_error() {
        let deck = format!("{DIVIDER}meas op found find v(b) when v(a)=2\nlet more = found\n.endc\n.end\n");
        let error = run_in("measure", "ngspice", &deck).unwrap_err().to_string();
        assert!(error.contains(" ran in ") && error.contains("reporting `"), "{error}");
    }

    #[test]
    fn run_fails_on_exit_status() {
        let deck = DIVIDER.replace("v1 a 0 1\n", "v1 a 0 1\n.include nokit_models.sp\n");
        let error = run_in("include", "ngspice", &format!("{deck}.endc\n.end\n")).unwrap_err().to_string();
        assert!(error.contains("exited with") && error.contains("nokit_models.sp"), "{error}");
    }

    #[test]
    fn run_fails_without_the_program() {
        let error = run_in("missing", "nokit-ngspice", DIVIDER).unwrap_err().to_string();
        assert!(error.contains("nokit-ngspice is not on PATH"), "{error}");
    }

    #[test]
    fn setup_needs_every_file() {
        let root = std::env::temp_dir().join(format!("lazymirror_ngspice_setup_{}", std::process::id()));
        let _ = fs::remove_dir_all(&root);
        let place = |models: &Models, file: &str| {
            let path = root.join(models.pdk).join(file);
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::write(path, "").unwrap();
        };
        let missing = |models: &Models, file: &str| {
            let error = setup(models, &models.corners[0], &root).unwrap_err().to_string();
            let path = root.join(models.pdk).join(file);
            assert!(error.contains(&path.display().to_string()), "{error}");
        };

        let (sky130, sg13g2) = (Sky130::MODELS, Sg13g2::MODELS);
        for models in [&sky130, &sg13g2] {
            missing(models, models.library);
            place(models, models.library);
        }
        missing(&sg13g2, sg13g2.osdi[0]);
        place(&sg13g2, sg13g2.osdi[0]);
        missing(&sg13g2, sg13g2.osdi[1]);
        place(&sg13g2, sg13g2.osdi[1]);

        let slow_hot = sky130.corner("slow_hot").unwrap();
        let found = setup(&sky130, slow_hot, &root).unwrap();
        let library = root.join("sky130A/libs.tech/combined/sky130.lib.spice");
        assert_eq!(found.header, format!(".lib {} ss\n.param vdd=1.62\n.temp 85\n", library.display()));
        assert_eq!(found.spiceinit, sky130.options);

        let found = setup(&sg13g2, sg13g2.corner("fast_cold").unwrap(), &root).unwrap();
        assert!(found.header.ends_with(" mos_ff\n.param vdd=1.32\n.temp -40\n"), "{}", found.header);
        let osdi = root.join("ihp-sg13g2/libs.tech/ngspice/osdi");
        assert_eq!(found.spiceinit, format!("osdi '{0}/psp103.osdi'\nosdi '{0}/psp103_nqs.osdi'\n", osdi.display()));

        fs::remove_dir_all(&root).unwrap();
    }
}
