// The kits' mismatch draws, read from their model files

use std::fs;
use std::path::Path;

// kit files

pub fn read(path: &Path) -> Result<String, String> {
    fs::read_to_string(path).map_err(|error| format!("cannot read {} ({error})", path.display()))
}

pub fn is_comment(line: &str) -> bool {
    let line = line.trim_start();
    line.is_empty() || line.starts_with('*')
}

// Spaces around '=' are dropped first, so that every assignment is one word.
pub fn assignments(text: &str) -> Vec<(String, String)> {
    let mut joined = String::new();
    let mut after_equals = false;
    for character in text.chars() {
        if character == '=' {
            joined.truncate(joined.trim_end().len());
            joined.push('=');
            after_equals = true;
        } else if !(after_equals && character.is_whitespace()) {
            joined.push(character);
            after_equals = false;
        }
    }
    joined
        .split_whitespace()
        .filter_map(|word| word.split_once('='))
        .map(|(key, value)| (key.to_string(), value.to_string()))
        .collect()
}

pub fn parameter(text: &str, name: &str) -> Result<f64, String> {
    let mut values: Vec<f64> = Vec::new();
    let mut in_param = false;
    for line in text.lines() {
        if is_comment(line) {
            continue;
        }
        let line = line.trim();
        let body = if let Some(rest) = line.strip_prefix('+') {
            if !in_param {
                continue;
            }
            rest
        } else if starts_with(line, ".param") {
            in_param = true;
            &line[".param".len()..]
        } else {
            in_param = false;
            continue;
        };
        let body = body.split([';', '$']).next().unwrap_or("");
        for (key, text) in assignments(body) {
            if !key.eq_ignore_ascii_case(name) {
                continue;
            }
            let value: f64 = text
                .parse()
                .map_err(|_| format!("{name} = {text:?} is not a plain number"))?;
            if !value.is_finite() {
                return Err(format!("{name} = {text} is not finite"));
            }
            if let Some(first) = values.first() {
                if *first != value {
                    return Err(format!("{name} is set to both {first} and {value}"));
                }
            }
            values.push(value);
        }
    }
    values
        .first()
        .copied()
        .ok_or_else(|| format!("{name} is not set"))
}

pub fn parameter_in(path: &Path, name: &str) -> Result<f64, String> {
    parameter(&read(path)?, name).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn subckt<'a>(text: &'a str, name: &str) -> Result<Vec<&'a str>, String> {
    let mut found: Option<Vec<&str>> = None;
    let mut lines = text.lines();
    while let Some(line) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 2
            || !words[0].eq_ignore_ascii_case(".subckt")
            || !words[1].eq_ignore_ascii_case(name)
        {
            continue;
        }
        if found.is_some() {
            return Err(format!("{name} is defined more than once"));
        }
        let mut block = vec![line];
        for line in lines.by_ref() {
            let first = line.split_whitespace().next().unwrap_or("");
            if first.eq_ignore_ascii_case(".ends") {
                break;
            }
            block.push(line);
        }
        found = Some(block);
    }
    found.ok_or_else(|| format!("no subcircuit {name}"))
}

// Each statement is its first line and its continuation lines, comments left out.
pub fn statements(lines: &[&str]) -> Vec<Vec<String>> {
    let mut statements: Vec<Vec<String>> = Vec::new();
    for line in lines {
        if is_comment(line) {
            continue;
        }
        let line = line.trim();
        match (line.strip_prefix('+'), statements.last_mut()) {
            (Some(rest), Some(last)) => last.push(rest.trim().to_string()),
            _ => statements.push(vec![line.to_string()]),
        }
    }
    statements
}

pub fn squeeze(text: &str) -> String {
    text.chars().filter(|c| !c.is_whitespace()).collect()
}

pub fn starts_with(text: &str, prefix: &str) -> bool {
    text.get(..prefix.len())
        .is_some_and(|head| head.eq_ignore_ascii_case(prefix))
}

pub fn number_at(text: &[u8], start: usize) -> Option<usize> {
    let digits = |from: usize| {
        let mut at = from;
        while at < text.len() && text[at].is_ascii_digit() {
            at += 1;
        }
        at
    };
    let mut end = digits(start);
    if end < text.len() && text[end] == b'.' {
        end = digits(end + 1);
    }
    if end == start || (end == start + 1 && text[start] == b'.') {
        return None;
    }
    if end < text.len() && (text[end] == b'e' || text[end] == b'E') {
        let mut exponent = end + 1;
        if exponent < text.len() && (text[exponent] == b'+' || text[exponent] == b'-') {
            exponent += 1;
        }
        let after = digits(exponent);
        if after > exponent {
            end = after;
        }
    }
    Some(end)
}

// A template is an expression with '#' wherever the kit gives a number. Every
// other character must stand as it is, spaces and case aside.
pub fn template_numbers(text: &str, template: &str) -> Option<Vec<f64>> {
    let text = squeeze(text);
    let template = squeeze(template);
    let (text, template) = (text.as_bytes(), template.as_bytes());
    let mut numbers = Vec::new();
    let mut at = 0;
    for &expected in template {
        if expected == b'#' {
            let end = number_at(text, at)?;
            numbers.push(std::str::from_utf8(&text[at..end]).ok()?.parse().ok()?);
            at = end;
        } else if at < text.len() && text[at].eq_ignore_ascii_case(&expected) {
            at += 1;
        } else {
            return None;
        }
    }
    (at == text.len()).then_some(numbers)
}

pub fn expression(piece: &str, template: &str, device: &str) -> Result<Vec<f64>, String> {
    let template = template.replace("DEVICE", device);
    template_numbers(piece, &template).ok_or_else(|| {
        format!(
            "{device} now reads `{}`, not `{}`, so the prediction no longer follows the kit",
            piece.trim(),
            squeeze(&template)
        )
    })
}

pub fn agauss_sigma(numbers: &[f64], nominal: f64, device: &str) -> Result<f64, String> {
    match numbers {
        [centre, variation, divisor] if *centre == nominal && *divisor > 0.0 => {
            Ok(variation / divisor)
        }
        _ => Err(format!(
            "{device} draws AGAUSS{numbers:?}, not around {nominal} with a positive sigma"
        )),
    }
}

pub fn includes(deck: &str, keyword: &str, path: &Path, section: Option<&str>) -> Result<(), String> {
    let path = path.display().to_string();
    let found = deck.lines().any(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        let wanted = 2 + usize::from(section.is_some());
        words.len() == wanted
            && words[0].eq_ignore_ascii_case(keyword)
            && words[1] == path
            && section.is_none_or(|name| words[2].eq_ignore_ascii_case(name))
    });
    if found {
        Ok(())
    } else {
        Err(format!(
            "signoff's sample deck has no `{keyword} {path}{}`",
            section.map(|name| format!(" {name}")).unwrap_or_default()
        ))
    }
}

// mismatch of a finger

pub struct Mismatch {
    // sigma(V_th) of a 1 um2 finger in V, and the kit's geometry factor on it if any
    pub vth: f64,
    pub vth_geometry: Option<[f64; 9]>,
    // sigma of the current factor of a 1 um2 finger, relative
    pub beta: f64,
    // sigma of the drawn width and length in um, the same for every finger
    pub width: f64,
    pub length: f64,
}

pub struct FingerSigma {
    pub vth: f64,
    pub current: f64,
}

pub fn geometry_factor(n: &[f64; 9], w: f64, l: f64) -> f64 {
    (n[0] * n[1] / l + n[2]) * (n[3] * n[4] / w + n[5]) * (n[6] * n[7] / (w * l) + n[8])
}

impl Mismatch {
    pub fn finger(&self, w: f64, l: f64) -> FingerSigma {
        let root_area = (w * l).sqrt();
        let geometry = self.vth_geometry.map_or(1.0, |n| geometry_factor(&n, w, l));
        FingerSigma {
            vth: self.vth / root_area * geometry,
            current: ((self.beta / root_area).powi(2)
                + (self.width / w).powi(2)
                + (self.length / l).powi(2))
            .sqrt(),
        }
    }
}

// SKY130's continuous models draw one threshold shift per instance for
// nfet_01v8 and pfet_01v8, and nothing else. Their mulu0 and deltox lines are
// commented out, so the kit has no current-factor mismatch at all, and the
// test fails if either becomes active. The nfet draw is scaled by the kit's
// geometry factor, while the pfet draw is added after that factor and is not.
pub const SKY130_NFET_DRAW: &str = "swx_vth = {sw_vth0_DEVICE + sw_mm_vth0_DEVICE*mismatch_factor*MC_MM_SWITCH*AGAUSS(#,#,#)/sqrt(l*w*mult) + sw_vth0_DEVICE_mc}";
pub const SKY130_NFET_SHIFT: &str = "delvto = {swx_vth*(#*#/l+#)*(#*#/w+#)*(#*#/(w*l)+#)}";
pub const SKY130_PFET_SHIFT: &str = "delvto = {(sw_vth0_DEVICE + sw_vth0_DEVICE_mc)*(#*#/l+#)*(#*#/w+#)*(#*#/(w*l)+#) + sw_mm_vth0_DEVICE*mismatch_factor*MC_MM_SWITCH*AGAUSS(#,#,#)/sqrt(l*w*mult)}";

pub fn one_piece<'a>(
    statements: &'a [Vec<String>],
    statement: &str,
    key: &str,
    device: &str,
) -> Result<&'a str, String> {
    let found: Vec<&str> = statements
        .iter()
        .filter(|pieces| starts_with(&pieces[0], statement))
        .flatten()
        .filter(|piece| starts_with(&squeeze(piece), key))
        .map(String::as_str)
        .collect();
    match found[..] {
        [piece] => Ok(piece),
        _ => Err(format!(
            "{device} sets {key} {} times in its {statement} statements, once expected",
            found.len()
        )),
    }
}

pub fn sky130_mismatch(folder: &Path, deck: &str, device: &str) -> Result<Mismatch, String> {
    let continuous = folder.join("libs.tech/combined/continuous");
    let global = continuous.join("models_global.spice");
    let fets = continuous.join("models_fet.spice");
    includes(deck, ".include", &global, None)?;
    includes(deck, ".include", &fets, None)?;

    let switch =
        parameter(deck, "MC_MM_SWITCH").map_err(|error| format!("sample deck: {error}"))?;
    if switch != 1.0 {
        return Err(format!(
            "signoff ran the sample with MC_MM_SWITCH = {switch}"
        ));
    }
    let factor =
        parameter(deck, "mismatch_factor").map_err(|error| format!("sample deck: {error}"))?;
    let constant = parameter_in(&global, &format!("sw_mm_vth0_{device}"))?;

    let text = read(&fets)?;
    let block = subckt(&text, device).map_err(|error| format!("{}: {error}", fets.display()))?;
    let statements = statements(&block);
    let pieces: Vec<String> = statements
        .iter()
        .flatten()
        .map(|piece| squeeze(piece))
        .collect();
    for term in ["mulu0=", "deltox="] {
        if pieces
            .iter()
            .any(|piece| piece.to_lowercase().contains(term))
        {
            return Err(format!(
                "{device} now sets {term} in the kit's models, a mismatch term the prediction leaves out"
            ));
        }
    }
    let draws = pieces
        .iter()
        .filter(|piece| piece.to_lowercase().contains("agauss"))
        .count();
    if draws != 1 {
        return Err(format!(
            "{device} has {draws} random draws in the kit's models, one expected"
        ));
    }

    let shift = one_piece(&statements, "m", "delvto=", device)?;
    let (draw, vth_geometry) = if device.contains("__nfet_") {
        let draw = one_piece(&statements, ".param", "swx_vth=", device)?;
        let geometry = expression(shift, SKY130_NFET_SHIFT, device)?;
        (
            expression(draw, SKY130_NFET_DRAW, device)?,
            Some(geometry.try_into().unwrap()),
        )
    } else if device.contains("__pfet_") {
        let numbers = expression(shift, SKY130_PFET_SHIFT, device)?;
        (numbers[9..].to_vec(), None)
    } else {
        return Err(format!("{device} is neither an nfet nor a pfet"));
    };
    let sigma = agauss_sigma(&draw, 0.0, device)?;

    Ok(Mismatch {
        vth: constant * factor * sigma,
        vth_geometry,
        beta: 0.0,
        width: 0.0,
        length: 0.0,
    })
}

// SG13G2 draws four terms for every instance: the threshold and the mobility
// factor scaled by area, and the width and the length by fixed amounts.
pub const SG13G2_SHIFT: &str =
    "delvto='agauss(#, PREFIX_delvto_mm/sqrt(m*l*w*#), (mm_ok != # ? # : #))'";
pub const SG13G2_FACTOR: &str =
    "factuo='agauss(#, PREFIX_factuo_mm/sqrt(m*l*w*#), (mm_ok != # ? # : #))'";
pub const SG13G2_WIDTH: &str = "w='agauss(w, PREFIX_dw_mm, (mm_ok != # ? # : #))'";
pub const SG13G2_LENGTH: &str = "l='agauss(l, PREFIX_dl_mm, (mm_ok != # ? # : #))'";

pub fn sg13g2_mismatch(folder: &Path, deck: &str, device: &str) -> Result<Mismatch, String> {
    let models = folder.join("libs.tech/ngspice/models");
    let corner = models.join("cornerMOSlv.lib");
    includes(deck, ".lib", &corner, Some("mos_tt_mismatch"))?;

    let corner_text = read(&corner)?;
    let section = section(&corner_text, "mos_tt_mismatch")
        .map_err(|error| format!("{}: {error}", corner.display()))?;
    let parameters = models.join("sg13g2_moslv_mismatch.lib");
    let instances = models.join("sg13g2_moslv_mod_mismatch.lib");
    for file in [&parameters, &instances] {
        let name = file.file_name().unwrap().to_string_lossy();
        let included = section.iter().any(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 2 && words[0].eq_ignore_ascii_case(".include") && words[1] == name
        });
        if !included {
            return Err(format!(
                "{}: mos_tt_mismatch no longer includes {name}",
                corner.display()
            ));
        }
    }

    let text = read(&instances)?;
    let block =
        subckt(&text, device).map_err(|error| format!("{}: {error}", instances.display()))?;
    let statements = statements(&block);

    // instance defaults
    let header: Vec<(String, String)> = statements[0]
        .iter()
        .flat_map(|piece| assignments(piece))
        .collect();
    let default = |key: &str| -> Result<f64, String> {
        header
            .iter()
            .find(|(name, _)| name.eq_ignore_ascii_case(key))
            .and_then(|(_, value)| value.parse().ok())
            .ok_or_else(|| format!("{device} has no numeric default for {key}"))
    };
    let (multiplier, mm_ok) = (default("m")?, default("mm_ok")?);

    // The kit names its parameters sg13g2_lv_nmos_* for the device sg13_lv_nmos.
    let prefix = device.replacen("sg13_", "sg13g2_", 1);
    let templates = [SG13G2_SHIFT, SG13G2_FACTOR, SG13G2_WIDTH, SG13G2_LENGTH];
    let mut found: Option<Vec<Vec<f64>>> = None;
    let mut elements = 0;
    for pieces in statements
        .iter()
        .filter(|pieces| starts_with(&pieces[0], "n"))
    {
        elements += 1;
        let mut numbers = Vec::new();
        for template in templates {
            let key = &template[..template.find('=').unwrap() + 1];
            let matching: Vec<&String> = pieces
                .iter()
                .filter(|piece| starts_with(&squeeze(piece), key))
                .collect();
            let [piece] = matching[..] else {
                return Err(format!(
                    "an instance of {device} sets {key} {} times, once expected",
                    matching.len()
                ));
            };
            numbers.push(expression(
                piece,
                &template.replace("PREFIX", &prefix),
                device,
            )?);
        }
        if found.as_ref().is_some_and(|first| *first != numbers) {
            return Err(format!("the instances of {device} draw differently"));
        }
        found = Some(numbers);
    }
    let Some(numbers) = found else {
        return Err(format!("{device} has no instance"));
    };
    let draws = statements
        .iter()
        .flatten()
        .filter(|piece| piece.to_lowercase().contains("agauss"))
        .count();
    if draws != templates.len() * elements {
        return Err(format!(
            "{device} has {draws} random draws over {elements} instances, {} each expected",
            templates.len()
        ));
    }

    // agauss's third argument picks its sigma by mm_ok
    let divisor = |ternary: &[f64]| -> Result<f64, String> {
        let [reference, other, same] = ternary[..] else {
            unreachable!()
        };
        let divisor = if mm_ok != reference { other } else { same };
        if divisor > 0.0 {
            Ok(divisor)
        } else {
            Err(format!("{device} draws no mismatch at mm_ok = {mm_ok}"))
        }
    };
    let area = |numbers: &[f64], nominal: f64| -> Result<f64, String> {
        if numbers[0] != nominal {
            return Err(format!(
                "{device} draws around {}, not {nominal}",
                numbers[0]
            ));
        }
        Ok((multiplier * numbers[1] * 1e-12).sqrt() * divisor(&numbers[2..])?)
    };
    let value = |name: &str| parameter_in(&parameters, &format!("{prefix}_{name}"));

    Ok(Mismatch {
        vth: value("delvto_mm")? / area(&numbers[0], 0.0)?,
        vth_geometry: None,
        beta: value("factuo_mm")? / area(&numbers[1], 1.0)?,
        width: value("dw_mm")? * 1e6 / divisor(&numbers[2])?,
        length: value("dl_mm")? * 1e6 / divisor(&numbers[3])?,
    })
}

// samples

pub fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

/// The sample standard deviation, over n - 1.
pub fn sigma(values: &[f64]) -> f64 {
    let centre = mean(values);
    let squares: f64 = values.iter().map(|value| (value - centre).powi(2)).sum();
    (squares / (values.len() - 1) as f64).sqrt()
}

/// A Monte Carlo sigma against its prediction, both positive and finite, within `tolerance` of it.
pub fn agree(monte_carlo: f64, predicted: f64, tolerance: f64, unit: &str) -> Result<(), String> {
    for (what, value) in [("Monte Carlo", monte_carlo), ("predicted", predicted)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{what} sigma is {value} {unit}"));
        }
    }
    let off = monte_carlo / predicted - 1.0;
    if off.abs() > tolerance {
        return Err(format!(
            "Monte Carlo sigma {monte_carlo:.3} {unit} is {:+.1} % off the predicted {predicted:.3} {unit}, limit {} %",
            100.0 * off,
            100.0 * tolerance
        ));
    }
    Ok(())
}

pub fn section<'a>(text: &'a str, name: &str) -> Result<Vec<&'a str>, String> {
    let mut lines = text.lines().skip_while(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        !(words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1] == name)
    });
    if lines.next().is_none() {
        return Err(format!("no section {name}"));
    }
    Ok(lines
        .take_while(|line| {
            let first = line.split_whitespace().next().unwrap_or("");
            !first.eq_ignore_ascii_case(".endl")
        })
        .collect())
}
