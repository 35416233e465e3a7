// Group 2 of the 1:2:4 capacitor array from its drawn plates and the kit's MIM model, against the extracted cell

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{build_views, figure, models, pdk_root, run_ngspice, Models, SKY130_TYPICAL};
use lazymirror::device::Device;
use lazymirror::kit::{Kit, Sg13g2, Sky130};
use lazymirror::primitives::cap_array;

const CELL: &str = "cap_array_1x2x4";
const GROUP: &str = "b2";
// The hand value leaves out the wiring, which the note's hand calculation puts at 7 to 8 % of a
// unit, so 10 % passes the extracted cell and still fails a factor of 2.
const TOLERANCE: f64 = 0.10;

/// A MIM unit's capacitance as C = area * A + perimeter * P + corner, in fF with sizes in um.
#[derive(Debug, PartialEq)]
struct MimModel {
    per_area: f64,
    per_perimeter: f64,
    constant: f64,
}

impl MimModel {
    fn unit_ff(&self, w: f64, l: f64) -> f64 {
        self.per_area * w * l + self.per_perimeter * 2.0 * (w + l) + self.constant
    }
}

// model files

fn read(path: &Path) -> Result<String, String> {
    fs::read_to_string(path).map_err(|error| format!("can't read {}: {error}", path.display()))
}

fn number(text: &str, what: &str) -> Result<f64, String> {
    let value: f64 = text.trim().parse().map_err(|_| format!("{what} = {text:?} is not a number"))?;
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(format!("{what} = {value} is not a positive number"))
    }
}

/// The nominal value of a `.param NAME = {VALUE+corner_factor*...}` line of SKY130's parameter files.
fn sky130_param(text: &str, name: &str) -> Result<f64, String> {
    let prefix = format!(".param {name} = {{");
    let lines: Vec<&str> = text.lines().filter(|line| line.trim_start().starts_with(&prefix)).collect();
    let [line] = lines[..] else {
        return Err(format!("{} lines set {name}, one expected", lines.len()));
    };
    let body = &line.trim_start()[prefix.len()..];
    let nominal = body.split('}').next().unwrap_or_default().split("+corner_factor").next().unwrap_or_default();
    number(nominal, name)
}

/// SKY130's continuous model: C = ca (w + dw)(l + dw), with ca per um² and dw in m.
fn sky130_model(parameters: &str, capacitors: &str) -> Result<MimModel, String> {
    for formula in ["wc = {w+sw_cap_mim_dw*1e6}", "lc = {l+sw_cap_mim_dw*1e6}", "carea = {sw_cap_mim_ca*wc*lc"] {
        if !capacitors.replace(' ', "").contains(&formula.replace(' ', "")) {
            return Err(format!("the MIM model no longer reads `{formula}`"));
        }
    }
    let ca = sky130_param(parameters, "sw_cap_mim_ca")? * 1e15;
    let dw = sky130_param(parameters, "sw_cap_mim_dw")? * 1e6;
    Ok(MimModel { per_area: ca, per_perimeter: ca * dw / 2.0, constant: ca * dw * dw })
}

/// SG13G2's `cmim_core`: C = CJ area + CJSW perimeter, CJ from the corner's `cap_carea`.
fn sg13g2_model(corners: &str, capacitors: &str, section: &str) -> Result<MimModel, String> {
    let start = corners
        .lines()
        .position(|line| line.trim().eq_ignore_ascii_case(&format!(".lib {section}")))
        .ok_or_else(|| format!("no section {section} in the corner library"))?;
    let area = corners
        .lines()
        .skip(start + 1)
        .take_while(|line| !line.trim().to_lowercase().starts_with(".endl"))
        .find_map(|line| line.trim().strip_prefix(".param cap_carea ="))
        .ok_or_else(|| format!("section {section} sets no cap_carea"))?;
    let model = capacitors
        .lines()
        .find(|line| line.trim_start().starts_with(".model cmim_core"))
        .ok_or("no .model cmim_core in the capacitor models")?;
    if !model.contains("CJ=cap_carea") {
        return Err(format!("cmim_core no longer takes CJ from cap_carea: {model}"));
    }
    let perimeter = model
        .split_whitespace()
        .find_map(|word| word.strip_prefix("CJSW="))
        .map(|word| word.trim_end_matches(')'))
        .ok_or_else(|| format!("cmim_core has no CJSW: {model}"))?;
    Ok(MimModel { per_area: number(area, "cap_carea")? * 1e15, per_perimeter: number(perimeter, "CJSW")? * 1e15, constant: 0.0 })
}

// drawn plates

/// The units of group `GROUP` and the size of every drawn plate, in um.
fn drawn<K: Kit>() -> Result<(usize, f64, f64), String> {
    let array = cap_array::catalogue::<K>().into_iter().find(|array| array.name == CELL).ok_or(format!("no {CELL} in the catalogue"))?;
    let cell = array.build().map_err(|error| error.to_string())?;
    let plate = K::layers().mim.plate;
    let plates: Vec<_> = cell.shapes.iter().filter(|shape| shape.layer == plate).map(|shape| shape.rect).collect();
    let units = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Mim(_))).count();
    if plates.is_empty() || plates.len() != units {
        return Err(format!("{} plates drawn for {units} units", plates.len()));
    }
    if plates.iter().any(|rect| rect.width() != plates[0].width() || rect.height() != plates[0].height()) {
        return Err("the plates differ in size".into());
    }
    let count = cell.instances.iter().filter(|instance| instance.nets.get(1).map(String::as_str) == Some(GROUP)).count();
    Ok((count, plates[0].width() as f64 / 1000.0, plates[0].height() as f64 / 1000.0))
}

fn agree(extracted: f64, hand: f64) -> Result<f64, String> {
    for (what, value) in [("extracted", extracted), ("hand", hand)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("the {what} capacitance is {value} fF"));
        }
    }
    let off = extracted / hand - 1.0;
    if off.abs() > TOLERANCE {
        return Err(format!("extracted {extracted:.2} fF and hand {hand:.2} fF are {:.1} % apart, limit {} %", 100.0 * off, 100.0 * TOLERANCE));
    }
    Ok(off)
}

// extraction and AC run

fn extract(root: &Path, config: &str, to: &Path) -> Result<String, String> {
    let output = Command::new("signoff")
        .args(["extract", config, CELL, "--to"])
        .arg(to)
        .arg("--out")
        .arg(to.join("log"))
        .current_dir(root)
        .output()
        .map_err(|error| format!("signoff could not be started ({error})"))?;
    if !output.status.success() {
        return Err(format!(
            "signoff extract {config} {CELL} failed ({}):\n{}{}",
            output.status,
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        ));
    }
    read(&to.join(format!("{CELL}.spice")))
}

fn deck(header: &str, netlist: &str) -> String {
    format!(
        "* {CELL} group capacitance on the extracted netlist
{header}{netlist}
vss vss 0 0
vtop top 0 dc 0 ac 1
x1 top b0 b1 b2 vss {CELL}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_ff = abs(i(v{GROUP})) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
"
    )
}

struct Case {
    name: &'static str,
    config: &'static str,
    drawn: fn() -> Result<(usize, f64, f64), String>,
}

fn run_case(case: &Case, root: &Path, pdk_root: &Path, work: &Path) {
    let (count, w, l) = (case.drawn)().unwrap_or_else(|error| panic!("{}: {error}", case.name));
    let (model, runner) = match case.name {
        "sky130" => {
            let folder = pdk_root.join("sky130A/libs.tech/combined/continuous");
            let parameters = read(&folder.join("parameters_cap_nom.spice")).unwrap();
            let capacitors = read(&folder.join("models_capacitors.spice")).unwrap();
            (sky130_model(&parameters, &capacitors), models(&SKY130_TYPICAL, pdk_root).unwrap())
        }
        _ => {
            let folder = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
            let corners = read(&folder.join("cornerCAP.lib")).unwrap();
            let capacitors = read(&folder.join("capacitors_mod.lib")).unwrap();
            let header = format!(".lib {} cap_typ\n", folder.join("cornerCAP.lib").display());
            let runner = Models { header, spiceinit: String::new(), pdk_root: pdk_root.to_path_buf(), pdk: "ihp-sg13g2" };
            (sg13g2_model(&corners, &capacitors, "cap_typ"), runner)
        }
    };
    let model = model.unwrap_or_else(|error| panic!("{}: {error}", case.name));
    let hand = count as f64 * model.unit_ff(w, l);

    let folder = work.join(case.name);
    let netlist = extract(root, case.config, &folder).unwrap_or_else(|error| panic!("{error}"));
    let log = run_ngspice(&folder.join("ac"), &deck(&runner.header, &netlist), &runner);
    let extracted = figure(&log, "c_ff").unwrap_or_else(|error| panic!("{}: {error}", case.name));
    let off = agree(extracted, hand).unwrap_or_else(|error| panic!("{}: {error}", case.name));
    println!(
        "{}: {count} units of {w} x {l} um, {:.4} fF/um2 and {:.4} fF/um: hand {hand:.2} fF, extracted {extracted:.2} fF ({:+.1} %)",
        case.name,
        model.per_area,
        model.per_perimeter,
        100.0 * off
    );
}

// Both kits in one test, one after the other, because each writes its own views into build/.
#[test]
fn group_capacitance_from_the_drawing_matches_the_extracted_cell() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = pdk_root("kits'");
    let work = std::env::temp_dir().join(format!("lazymirror_cap_hand_{}", std::process::id()));
    let _ = fs::remove_dir_all(&work);
    let cases = [
        Case { name: Sky130::NAME, config: "signoff/primitives_sky130.toml", drawn: drawn::<Sky130> },
        Case { name: Sg13g2::NAME, config: "signoff/primitives_sg13g2.toml", drawn: drawn::<Sg13g2> },
    ];
    for case in &cases {
        build_views(case.name, &root.join("build").join(case.name));
        run_case(case, &root, &pdk_root, &work);
    }
    fs::remove_dir_all(&work).unwrap();
}

// readers and limits

const SKY130_PARAMETERS: &str = ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
";
const SKY130_CAPACITORS: &str = ".param  wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor)}
";
const SG13G2_CORNERS: &str = ".LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ
.LIB cap_bcs
.param cap_carea = 0.9E-15
.ENDL cap_bcs
";
const SG13G2_CAPACITORS: &str = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n";

#[test]
fn sky130_model_reads_area_and_width_offset() {
    let model = sky130_model(SKY130_PARAMETERS, SKY130_CAPACITORS).unwrap();
    // 2 fF/um2 over 5.15 um x 5.15 um
    assert!((model.unit_ff(5.0, 5.0) - 53.045).abs() < 1e-9, "{model:?}");
}

#[test]
fn sg13g2_model_reads_its_own_section() {
    let model = sg13g2_model(SG13G2_CORNERS, SG13G2_CAPACITORS, "cap_typ").unwrap();
    assert!((model.unit_ff(5.0, 5.0) - 38.3).abs() < 1e-9, "{model:?}");
    let low = sg13g2_model(SG13G2_CORNERS, SG13G2_CAPACITORS, "cap_bcs").unwrap();
    assert!((low.per_area - 0.9).abs() < 1e-12, "{low:?}");
}

#[test]
fn missing_or_garbled_models_fail() {
    assert!(sky130_model("", SKY130_CAPACITORS).is_err());
    assert!(sky130_model(&SKY130_PARAMETERS.replace("2e-15", "2x-15"), SKY130_CAPACITORS).is_err());
    assert!(sky130_model(&format!("{SKY130_PARAMETERS}{SKY130_PARAMETERS}"), SKY130_CAPACITORS).is_err());
    assert!(sky130_model(SKY130_PARAMETERS, &SKY130_CAPACITORS.replace("wc*lc", "wc")).is_err());
    assert!(sg13g2_model(SG13G2_CORNERS, SG13G2_CAPACITORS, "nokit_corner").is_err());
    assert!(sg13g2_model(SG13G2_CORNERS, &SG13G2_CAPACITORS.replace(" CJSW=40E-18", ""), "cap_typ").is_err());
    assert!(sg13g2_model(SG13G2_CORNERS, &SG13G2_CAPACITORS.replace("CJ=cap_carea", "CJ=1e-15"), "cap_typ").is_err());
    assert!(sg13g2_model(&SG13G2_CORNERS.replace("1.5E-15", "one"), SG13G2_CAPACITORS, "cap_typ").is_err());
    assert!(read(Path::new("tests/cases/nokit_capacitors.lib")).is_err());
}

#[test]
fn agreement_holds_to_ten_percent_either_way() {
    assert!(agree(109.9, 100.0).is_ok());
    assert!(agree(110.1, 100.0).is_err());
    assert!(agree(90.1, 100.0).is_ok());
    assert!(agree(89.9, 100.0).is_err());
    assert!(agree(100.0, 111.2).is_err());
    assert!(agree(100.0, 111.0).is_ok());
    assert!(agree(200.0, 100.0).is_err());
    assert!(agree(f64::NAN, 100.0).is_err());
    assert!(agree(100.0, 0.0).is_err());
}
