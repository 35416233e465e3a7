//! The square-law fit: V_T, beta, lambda, g_m/I_D and gate capacitance of a kit's models,
//! per device kind, length and corner, from ngspice sweeps.

use std::fmt::Write;
use std::path::Path;
use std::thread;

use crate::kit::{microns, Corner, Kit, MosFlavour, Polarity};
use crate::ngspice;
use crate::Error;

/// What a device does in the block: the window of drain current per square (A) that the square
/// law is fitted over, the bias where lambda and C_gg are read, and the lowest |V_DS| (V) of
/// the lambda fit, which must lie in saturation at that bias.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Role {
    pub window: (f64, f64),
    pub bias: f64,
    pub drain_from: f64,
}

/// One device kind and length of the block. The fit runs on `fingers` fingers of `finger` by
/// `l` (nm).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Kind {
    pub polarity: Polarity,
    pub l: i64,
    pub finger: i64,
    pub fingers: u32,
    pub role: Role,
}

impl Kind {
    pub fn squares(&self) -> f64 {
        (self.finger * self.fingers as i64) as f64 / self.l as f64
    }

    pub fn name(&self) -> String {
        format!("{} l = {} um", polarity_name(self.polarity), microns(self.l))
    }
}

pub fn polarity_name(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "nmos",
        Polarity::P => "pmos",
    }
}

pub const SWITCH: Role = Role { window: (2e-6, 20e-6), bias: 10e-6, drain_from: 0.25 };
pub const CASCODE: Role = Role { window: (0.1e-6, 1e-6), bias: 0.3e-6, drain_from: 0.25 };
pub const MIRROR: Role = Role { window: (2e-6, 30e-6), bias: 10e-6, drain_from: 0.35 };
pub const MEMORY: Role = Role { window: (0.1e-6, 1e-6), bias: 0.5e-6, drain_from: 0.25 };

/// The kinds and lengths the block uses, in table order. Add a length here and fit again.
pub fn kinds<K: Kit>() -> Result<Vec<Kind>, Error> {
    let rules = K::rules().ok_or_else(|| Error::Square(format!("{} has no drawing rules, so no minimum length", K::NAME)))?;
    let pmos_finger = if K::NAME == "sky130" { 2500 } else { 2000 };
    let nmos = |l, role| Kind { polarity: Polarity::N, l, finger: 2000, fingers: 4, role };
    let pmos = |l, role| Kind { polarity: Polarity::P, l, finger: pmos_finger, fingers: 4, role };
    Ok(vec![
        nmos(rules.min_l, SWITCH),
        nmos(500, CASCODE),
        nmos(1000, CASCODE),
        nmos(2000, MIRROR),
        nmos(4000, MIRROR),
        nmos(5000, MIRROR),
        nmos(6000, MIRROR),
        pmos(500, MEMORY),
        pmos(1000, MEMORY),
    ])
}

/// Currents per square of the V_T and beta fit, spread evenly on a log scale over the window.
pub const FIT_POINTS: usize = 9;
/// Currents per square where g_m/I_D is read, likewise.
pub const GM_POINTS: usize = 5;
/// |V_DS| of the gate sweep and of the gate capacitance, as a part of the corner's supply.
pub const DRAIN_SHARE: f64 = 0.5;
/// Points of the lambda fit, from the role's lowest |V_DS| to the gate sweep's.
pub const LAMBDA_POINTS: usize = 6;
pub const MIN_POINTS: usize = 5;
/// The largest rms miss of V_GS by the square law over the window, in V.
pub const GATE_MISS_MAX: f64 = 8e-3;
/// The largest rms miss of I_D by the line of the lambda fit, relative.
pub const LAMBDA_MISS_MAX: f64 = 0.02;
const GATE_STEP: f64 = 0.002;
const DRAIN_STEP: f64 = 0.005;
const AC_FREQUENCY: f64 = 1e6;

/// The n-th of `count` points spread on a log scale from `low` to `high`.
pub fn log_point(low: f64, high: f64, index: usize, count: usize) -> f64 {
    low * (high / low).powf(index as f64 / (count - 1) as f64)
}

/// |V_DS| of the n-th lambda point at a supply.
pub fn lambda_drain(role: &Role, supply: f64, index: usize) -> f64 {
    let top = DRAIN_SHARE * supply;
    role.drain_from + (top - role.drain_from) * index as f64 / (LAMBDA_POINTS - 1) as f64
}

// fit

/// The square-law parameters of one kind at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct SquareLaw {
    /// |V_T| in V.
    pub threshold: f64,
    /// Current factor per square, A/V².
    pub beta: f64,
    /// Channel-length modulation, 1/V.
    pub lambda: f64,
    /// The rms miss of V_GS over the window, V.
    pub miss: f64,
}

/// Fits I_D = beta/2 (W/L) (V_GS - V_T)² (1 + lambda V_DS).
///
/// `gate` holds (I_D, |V_GS|) at |V_DS| = `drain`, and `lambda_points` (|V_DS|, I_D) at one
/// V_GS. V_GS is regressed on sqrt(I_D), so the miss is the one in V_GS that the sizing sees.
pub fn fit(gate: &[(f64, f64)], drain: f64, squares: f64, lambda_points: &[(f64, f64)]) -> Result<SquareLaw, Error> {
    let fail = |reason: String| Err(Error::Square(reason));
    for (what, points) in [("gate", gate), ("drain", lambda_points)] {
        if points.len() < MIN_POINTS {
            return fail(format!("{} {what} sweep points, at least {MIN_POINTS} needed", points.len()));
        }
        if let Some(point) = points.iter().find(|(x, y)| !(x.is_finite() && y.is_finite())) {
            return fail(format!("the {what} sweep point {point:?} is not finite"));
        }
        for pair in points.windows(2) {
            if !(pair[1].0 > pair[0].0 && pair[1].1 > pair[0].1) {
                return fail(format!("the {what} sweep is not monotonic between {:?} and {:?}", pair[0], pair[1]));
            }
        }
    }
    if let Some(point) = gate.iter().find(|(current, _)| *current <= 0.0) {
        return fail(format!("the gate sweep point {point:?} has no current"));
    }
    if !(drain.is_finite() && drain > 0.0 && squares.is_finite() && squares > 0.0) {
        return fail(format!("|V_DS| {drain} V and W/L {squares} must be positive"));
    }

    let (lambda_slope, lambda_base) = line(lambda_points);
    let lambda = lambda_slope / lambda_base;
    let lambda_miss = rms(lambda_points.iter().map(|(x, y)| (y - (lambda_base + lambda_slope * x)) / y));
    if !(lambda.is_finite() && lambda > 0.0) {
        return fail(format!("lambda is {lambda} 1/V, not positive"));
    }
    if !(lambda_miss <= LAMBDA_MISS_MAX) {
        return fail(format!(
            "the lambda line misses I_D by {:.3} % rms, limit {:.3} %",
            100.0 * lambda_miss,
            100.0 * LAMBDA_MISS_MAX
        ));
    }

    let roots: Vec<(f64, f64)> = gate.iter().map(|(current, gate_source)| (current.sqrt(), *gate_source)).collect();
    let (slope, threshold) = line(&roots);
    let miss = rms(roots.iter().map(|(x, y)| y - (threshold + slope * x)));
    let beta = 2.0 / (slope * slope * squares * (1.0 + lambda * drain));
    if !(slope.is_finite() && slope > 0.0 && beta.is_finite() && threshold.is_finite()) {
        return fail(format!("the gate fit gives V_T {threshold} V and beta {beta} A/V²"));
    }
    if !(miss <= GATE_MISS_MAX) {
        return fail(format!("the square law misses V_GS by {:.3} mV rms, limit {:.3} mV", miss * 1e3, GATE_MISS_MAX * 1e3));
    }
    Ok(SquareLaw { threshold, beta, lambda, miss })
}

// least-squares slope and intercept
fn line(points: &[(f64, f64)]) -> (f64, f64) {
    let count = points.len() as f64;
    let mean_x = points.iter().map(|point| point.0).sum::<f64>() / count;
    let mean_y = points.iter().map(|point| point.1).sum::<f64>() / count;
    let sxx: f64 = points.iter().map(|point| (point.0 - mean_x).powi(2)).sum();
    let sxy: f64 = points.iter().map(|point| (point.0 - mean_x) * (point.1 - mean_y)).sum();
    let slope = sxy / sxx;
    (slope, mean_y - slope * mean_x)
}

fn rms(values: impl Iterator<Item = f64>) -> f64 {
    let (sum, count) = values.fold((0.0, 0usize), |(sum, count), value| (sum + value * value, count + 1));
    (sum / count as f64).sqrt()
}

// sweep deck

fn sign(polarity: Polarity) -> f64 {
    match polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    }
}

/// The sweeps of every kind at one corner. Every source and body sits on ground, and a PMOS
/// runs at negative drain and gate voltages.
pub fn deck<K: Kit>(kinds: &[Kind], corner: &Corner, header: &str) -> String {
    let supply = corner.supply();
    let drain = DRAIN_SHARE * supply;
    let mut deck = format!("* square-law sweep of {} at {}\n{header}", K::NAME, corner.name);

    for (index, kind) in kinds.iter().enumerate() {
        let model = match kind.polarity {
            Polarity::N => K::NMOS,
            Polarity::P => K::PMOS,
        };
        let s = sign(kind.polarity);
        writeln!(deck, "\nvd{index} d{index} 0 {}", s * drain).unwrap();
        writeln!(deck, "vg{index} g{index} 0 dc 0 ac 1").unwrap();
        writeln!(
            deck,
            "xm{index} d{index} g{index} 0 0 {} w={} l={} {}={}",
            model.model(),
            K::spice_length(kind.finger * kind.fingers as i64),
            K::spice_length(kind.l),
            K::FINGER_KEY,
            kind.fingers
        )
        .unwrap();
    }

    deck.push_str("\n.control\nset num_threads=1\nset numdgt=10\n");
    for (index, kind) in kinds.iter().enumerate() {
        let s = sign(kind.polarity);
        let squares = kind.squares();
        let current = |density: f64| density * squares;
        writeln!(deck, "\n* {}", kind.name()).unwrap();
        writeln!(deck, "dc vg{index} 0 {} {}", s * supply, s * GATE_STEP).unwrap();
        writeln!(deck, "let id = {}i(vd{index})", if s > 0.0 { "-" } else { "" }).unwrap();
        writeln!(deck, "let vgs = {}v(g{index})", if s > 0.0 { "" } else { "-" }).unwrap();
        writeln!(deck, "let gmid = {s}*deriv(id)/(id+1e-18)").unwrap();
        writeln!(deck, "let id_max_{index} = vecmax(id)\nprint id_max_{index}").unwrap();
        // A current that stays under the window skips the measures, so the reader can say so.
        writeln!(deck, "if id_max_{index} ge {:e}", current(kind.role.window.1)).unwrap();
        for point in 0..FIT_POINTS {
            let density = log_point(kind.role.window.0, kind.role.window.1, point, FIT_POINTS);
            writeln!(deck, "meas dc vgs_{index}_{point} find vgs when id={:e}", current(density)).unwrap();
        }
        for point in 0..GM_POINTS {
            let density = log_point(kind.role.window.0, kind.role.window.1, point, GM_POINTS);
            writeln!(deck, "meas dc gmid_{index}_{point} find gmid when id={:e}", current(density)).unwrap();
        }

        // Each analysis opens a plot of its own, so the gate voltage of the bias is taken at
        // once. It stays on the gate for the drain sweep and the final AC run.
        writeln!(deck, "meas dc vgb_{index} find vgs when id={:e}", current(kind.role.bias)).unwrap();
        writeln!(deck, "let gate = {s}*vgb_{index}\nalter vg{index} dc = gate").unwrap();
        writeln!(deck, "dc vd{index} 0 {} {}", s * supply, s * DRAIN_STEP).unwrap();
        writeln!(deck, "let id = {}i(vd{index})", if s > 0.0 { "-" } else { "" }).unwrap();
        for point in 0..LAMBDA_POINTS {
            writeln!(deck, "meas dc idl_{index}_{point} find id at={:.4}", s * lambda_drain(&kind.role, supply, point)).unwrap();
        }
        writeln!(deck, "end").unwrap();
    }

    // PSP through OSDI reports cgg without the overlap capacitances, so C_gg comes from the
    // gate current of an AC run on both kits, with every gate at its bias.
    writeln!(deck, "\nac lin 1 {AC_FREQUENCY:e} {AC_FREQUENCY:e}").unwrap();
    for index in 0..kinds.len() {
        writeln!(deck, "let cgg_{index} = abs(imag(i(vg{index})))/(2*pi*{AC_FREQUENCY:e})\nprint cgg_{index}").unwrap();
    }
    deck.push_str(".endc\n\n.end\n");
    deck
}

/// One kind at one corner, as the deck reads it.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    /// (I_D, |V_GS|) over the window.
    pub gate: Vec<(f64, f64)>,
    /// (|V_DS|, I_D) at the role's bias.
    pub drain: Vec<(f64, f64)>,
    pub gm_per_amp: Vec<f64>,
    /// C_gg in F.
    pub gate_capacitance: f64,
}

pub fn read_sweep(output: &str, kind: &Kind, index: usize, supply: f64) -> Result<Sweep, Error> {
    let squares = kind.squares();
    let most = ngspice::value(output, &format!("id_max_{index}"))?;
    if !(most >= kind.role.window.1 * squares) {
        return Err(Error::Square(format!(
            "{} reaches only {:.4} uA with |V_GS| up to the supply, {:.4} uA needed",
            kind.name(),
            most * 1e6,
            kind.role.window.1 * squares * 1e6
        )));
    }
    let mut gate = Vec::new();
    for point in 0..FIT_POINTS {
        let current = log_point(kind.role.window.0, kind.role.window.1, point, FIT_POINTS) * squares;
        gate.push((current, ngspice::value(output, &format!("vgs_{index}_{point}"))?));
    }
    let mut drain = Vec::new();
    for point in 0..LAMBDA_POINTS {
        drain.push((lambda_drain(&kind.role, supply, point), ngspice::value(output, &format!("idl_{index}_{point}"))?));
    }
    let mut gm_per_amp = Vec::new();
    for point in 0..GM_POINTS {
        let value = ngspice::value(output, &format!("gmid_{index}_{point}"))?;
        if !(value > 0.0) {
            return Err(Error::Square(format!("{}: g_m/I_D {value} 1/V is not positive", kind.name())));
        }
        gm_per_amp.push(value);
    }
    let gate_capacitance = ngspice::value(output, &format!("cgg_{index}"))?;
    if !(gate_capacitance > 0.0) {
        return Err(Error::Square(format!("{}: C_gg {gate_capacitance} F is not positive", kind.name())));
    }
    Ok(Sweep { gate, drain, gm_per_amp, gate_capacitance })
}

// table

/// One fitted row: a kind and length at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub polarity: Polarity,
    pub l: i64,
    pub corner: String,
    pub threshold: f64,
    /// A/V² per square.
    pub beta: f64,
    pub lambda: f64,
    /// C_gg per gate area, F/um².
    pub gate_per_area: f64,
    pub miss: f64,
    /// The fit window, A per square.
    pub window: (f64, f64),
    pub gm_per_amp: [f64; GM_POINTS],
}

impl Row {
    pub fn from_sweep(kind: &Kind, corner: &Corner, sweep: &Sweep) -> Result<Row, Error> {
        let drain = DRAIN_SHARE * corner.supply();
        let law = fit(&sweep.gate, drain, kind.squares(), &sweep.drain)?;
        let area = (kind.finger * kind.fingers as i64) as f64 * kind.l as f64 * 1e-6;
        let mut gm_per_amp = [0.0; GM_POINTS];
        gm_per_amp.copy_from_slice(&sweep.gm_per_amp);
        Ok(Row {
            polarity: kind.polarity,
            l: kind.l,
            corner: corner.name.to_string(),
            threshold: law.threshold,
            beta: law.beta,
            lambda: law.lambda,
            gate_per_area: sweep.gate_capacitance / area,
            miss: law.miss,
            window: kind.role.window,
            gm_per_amp,
        })
    }

    /// g_m/I_D at a drain current per square inside the window, read between the fitted
    /// points on a log scale.
    pub fn gm_per_amp_at(&self, density: f64) -> Result<f64, Error> {
        let (low, high) = self.window;
        let slack = 1e-9;
        if !(density >= low * (1.0 - slack) && density <= high * (1.0 + slack)) {
            return Err(Error::Sizing(format!(
                "{} l = {} um at {}: {:.4} uA per square lies outside the fitted {:.3} to {:.3} uA",
                polarity_name(self.polarity),
                microns(self.l),
                self.corner,
                density * 1e6,
                low * 1e6,
                high * 1e6
            )));
        }
        let position = ((density / low).ln() / (high / low).ln() * (GM_POINTS - 1) as f64).clamp(0.0, (GM_POINTS - 1) as f64);
        let below = (position.floor() as usize).min(GM_POINTS - 2);
        let share = position - below as f64;
        Ok(self.gm_per_amp[below] + share * (self.gm_per_amp[below + 1] - self.gm_per_amp[below]))
    }
}

const HEADER: [&str; 10] = ["kind", "l_um", "corner", "vt_v", "beta_ua_v2", "lambda_v", "cgg_ff_um2", "miss_mv", "window_ua", "gm_id"];
const GM_HEADER: &str = "gm_id";

fn header() -> String {
    let mut words: Vec<String> = HEADER[..HEADER.len() - 1].iter().map(|word| word.to_string()).collect();
    words.push(format!("{GM_HEADER}*{GM_POINTS}"));
    words.join(" ")
}

fn title<K: Kit>() -> String {
    format!("# written by lazymirror size --fit --kit {}", K::NAME)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub rows: Vec<Row>,
}

impl Table {
    pub fn format<K: Kit>(&self, kinds: &[Kind]) -> String {
        let mut text = String::new();
        writeln!(text, "{}: square law I_D = beta/2 (W/L) (V_GS - V_T)^2 (1 + lambda V_DS) of the kit's models, magnitudes", title::<K>()).unwrap();
        writeln!(
            text,
            "# V_T and beta from V_GS at {FIT_POINTS} currents over the window (uA per square, low:high) at |V_DS| = {DRAIN_SHARE} VDD, lambda from I_D at {LAMBDA_POINTS} |V_DS| up to {DRAIN_SHARE} VDD"
        )
        .unwrap();
        writeln!(
            text,
            "# gm_id at {GM_POINTS} currents spread evenly on a log scale over the window, lambda and C_gg (from the gate current at {} MHz) at the bias",
            AC_FREQUENCY / 1e6
        )
        .unwrap();
        for kind in kinds {
            writeln!(
                text,
                "# {}: {} fingers of {} um, bias {} uA per square, lambda from |V_DS| = {} V",
                kind.name(),
                kind.fingers,
                microns(kind.finger),
                window_text(kind.role.bias),
                kind.role.drain_from
            )
            .unwrap();
        }
        writeln!(text, "{}", header()).unwrap();
        for row in &self.rows {
            let gm: Vec<String> = row.gm_per_amp.iter().map(|value| format!("{value:.3}")).collect();
            writeln!(
                text,
                "{} {} {} {:.4} {:.2} {:.4} {:.3} {:.3} {}:{} {}",
                polarity_name(row.polarity),
                microns(row.l),
                row.corner,
                row.threshold,
                row.beta * 1e6,
                row.lambda,
                row.gate_per_area * 1e15,
                row.miss * 1e3,
                window_text(row.window.0),
                window_text(row.window.1),
                gm.join(" ")
            )
            .unwrap();
        }
        text
    }

    /// Reads a table of kit `K` that must hold exactly one row of every kind and corner.
    pub fn parse<K: Kit>(text: &str, kinds: &[Kind]) -> Result<Table, Error> {
        let fail = |line: usize, reason: String| Err(Error::Square(format!("{} table, line {line}: {reason}", K::NAME)));
        let mut lines = text.lines().enumerate();
        let first = lines.next().map(|(_, line)| line).unwrap_or("");
        let title = title::<K>();
        if !first.strip_prefix(&title).is_some_and(|rest| rest.is_empty() || rest.starts_with(':')) {
            return fail(1, format!("{first:?} is not `{title}`"));
        }

        let mut header_seen = false;
        let mut rows: Vec<Row> = Vec::new();
        for (index, line) in lines {
            let number = index + 1;
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.is_empty() || words[0].starts_with('#') {
                continue;
            }
            if !header_seen {
                if line.split_whitespace().collect::<Vec<_>>().join(" ") != header() {
                    return fail(number, format!("{line:?} is not the header `{}`", header()));
                }
                header_seen = true;
                continue;
            }
            let fields = HEADER.len() - 1 + GM_POINTS;
            if words.len() != fields {
                return fail(number, format!("{} fields, {fields} expected", words.len()));
            }
            let polarity = match words[0] {
                "nmos" => Polarity::N,
                "pmos" => Polarity::P,
                other => return fail(number, format!("{other:?} is not nmos or pmos")),
            };
            let Some(l) = crate::kit::parse_microns(words[1]) else {
                return fail(number, format!("length {:?} is not a number of um", words[1]));
            };
            let Some(kind) = kinds.iter().find(|kind| kind.polarity == polarity && kind.l == l) else {
                return fail(number, format!("{} l = {} um is not a fitted kind", words[0], words[1]));
            };
            let corner = words[2];
            if K::MODELS.corner(corner).is_none() {
                return fail(number, format!("{corner:?} is not a {} corner", K::NAME));
            }
            if rows.iter().any(|row| row.polarity == polarity && row.l == l && row.corner == corner) {
                return fail(number, format!("a second row for {} at {corner}", kind.name()));
            }

            let number_at = |position: usize, positive: bool| -> Result<f64, Error> {
                match words[position].parse::<f64>() {
                    Ok(value) if value.is_finite() && (!positive || value > 0.0) => Ok(value),
                    _ => Err(Error::Square(format!(
                        "{} table, line {number}: {} {:?} is not a {}number",
                        K::NAME,
                        HEADER[position.min(HEADER.len() - 1)],
                        words[position],
                        if positive { "positive " } else { "" }
                    ))),
                }
            };
            let threshold = number_at(3, false)?;
            let beta = number_at(4, true)? * 1e-6;
            let lambda = number_at(5, true)?;
            let gate_per_area = number_at(6, true)? * 1e-15;
            let miss = number_at(7, false)? * 1e-3;
            let (low, high) = kind.role.window;
            if words[8] != format!("{}:{}", window_text(low), window_text(high)) {
                return fail(number, format!("window {} is not the fit's {}:{}", words[8], window_text(low), window_text(high)));
            }
            let mut gm_per_amp = [0.0; GM_POINTS];
            for (point, value) in gm_per_amp.iter_mut().enumerate() {
                *value = number_at(9 + point, true)?;
            }
            rows.push(Row { polarity, l, corner: corner.to_string(), threshold, beta, lambda, gate_per_area, miss, window: kind.role.window, gm_per_amp });
        }
        if !header_seen {
            return Err(Error::Square(format!("{} table: no header `{}`", K::NAME, header())));
        }
        for kind in kinds {
            for corner in K::MODELS.corners {
                if !rows.iter().any(|row| row.polarity == kind.polarity && row.l == kind.l && row.corner == corner.name) {
                    return Err(Error::Square(format!("{} table: no row for {} at {}", K::NAME, kind.name(), corner.name)));
                }
            }
        }
        Ok(Table { rows })
    }

    pub fn row(&self, polarity: Polarity, l: i64, corner: &str) -> Result<&Row, Error> {
        self.rows.iter().find(|row| row.polarity == polarity && row.l == l && row.corner == corner).ok_or_else(|| {
            Error::Sizing(format!("no fitted row for {} l = {} um at {corner}", polarity_name(polarity), microns(l)))
        })
    }
}

fn window_text(density: f64) -> String {
    let text = format!("{:.3}", density * 1e6);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

// ngspice runs

pub fn sweep<K: Kit>(kinds: &[Kind], pdk_root: &Path, corner: &Corner, folder: &Path) -> Result<Vec<Row>, Error> {
    let setup = ngspice::setup(&K::MODELS, corner, pdk_root)?;
    let output = ngspice::run(folder, &deck::<K>(kinds, corner, &setup.header), &setup)?;
    kinds
        .iter()
        .enumerate()
        .map(|(index, kind)| {
            let context = format!("{} {} at {}", K::NAME, kind.name(), corner.name);
            read_sweep(&output, kind, index, corner.supply())
                .and_then(|sweep| Row::from_sweep(kind, corner, &sweep))
                .map_err(|error| error.within(&context))
        })
        .collect()
}

/// The fitted table of a kit. The corners run side by side, each in a folder of its own under
/// `work`.
pub fn table<K: Kit>(pdk_root: &Path, work: &Path) -> Result<Table, Error> {
    let kinds = kinds::<K>()?;
    let kinds = kinds.as_slice();
    let fitted: Result<Vec<Vec<Row>>, Error> = thread::scope(|scope| {
        let runs: Vec<_> = K::MODELS
            .corners
            .iter()
            .map(|corner| scope.spawn(move || sweep::<K>(kinds, pdk_root, corner, &work.join(corner.name))))
            .collect();
        runs.into_iter()
            .map(|run| run.join().unwrap_or_else(|_| Err(Error::Square("a sweep thread panicked".to_string()))))
            .collect()
    });
    let fitted = fitted?;

    let mut rows = Vec::new();
    for index in 0..kinds.len() {
        for corner in &fitted {
            rows.push(corner[index].clone());
        }
    }
    Ok(Table { rows })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Sg13g2, Sky130};

    const THRESHOLD: f64 = 0.45;
    const BETA: f64 = 50e-6;
    const LAMBDA: f64 = 0.12;
    const SQUARES: f64 = 16.0;
    const DRAIN: f64 = 0.6;

    fn gate_points(count: usize) -> Vec<(f64, f64)> {
        (0..count)
            .map(|point| {
                let current = log_point(1e-6, 10e-6, point, count) * SQUARES;
                let overdrive = (2.0 * current / (BETA * SQUARES * (1.0 + LAMBDA * DRAIN))).sqrt();
                (current, THRESHOLD + overdrive)
            })
            .collect()
    }

    fn drain_points(count: usize) -> Vec<(f64, f64)> {
        (0..count).map(|point| {
            let drain = lambda_drain(&MEMORY, 1.2, point.min(LAMBDA_POINTS - 1)) + 0.01 * point.saturating_sub(LAMBDA_POINTS - 1) as f64;
            (drain, 40e-6 * (1.0 + LAMBDA * drain))
        })
        .collect()
    }

    fn alternate(points: &[(f64, f64)], change: impl Fn(f64, f64) -> f64) -> Vec<(f64, f64)> {
        points
            .iter()
            .enumerate()
            .map(|(index, &(x, y))| (x, change(y, if index % 2 == 0 { 1.0 } else { -1.0 })))
            .collect()
    }

    #[test]
    fn fit_recovers_known_values() {
        let law = fit(&gate_points(FIT_POINTS), DRAIN, SQUARES, &drain_points(LAMBDA_POINTS)).unwrap();
        assert!((law.threshold - THRESHOLD).abs() < 1e-9, "{law:?}");
        assert!((law.beta / BETA - 1.0).abs() < 1e-9, "{law:?}");
        assert!((law.lambda / LAMBDA - 1.0).abs() < 1e-9, "{law:?}");
        assert!(law.miss < 1e-9, "{law:?}");
    }

    #[test]
    fn fit_fails_just_past_the_gate_miss() {
        let clean = gate_points(FIT_POINTS);
        let drain = drain_points(LAMBDA_POINTS);
        let noisy = |amplitude: f64| alternate(&clean, |y, sign| y + sign * amplitude);
        let probe = 0.2 * GATE_MISS_MAX;
        let scale = GATE_MISS_MAX / fit(&noisy(probe), DRAIN, SQUARES, &drain).unwrap().miss;
        assert!(fit(&noisy(0.99 * scale * probe), DRAIN, SQUARES, &drain).is_ok());
        let error = fit(&noisy(1.01 * scale * probe), DRAIN, SQUARES, &drain).unwrap_err().to_string();
        assert!(error.contains("misses V_GS"), "{error}");
    }

    #[test]
    fn fit_fails_just_past_the_lambda_miss() {
        let gate = gate_points(FIT_POINTS);
        // steep enough that the alternating miss keeps the current rising
        let clean: Vec<(f64, f64)> = (0..LAMBDA_POINTS).map(|point| (0.4 * point as f64 + 0.2, 40e-6 * (1.0 + 0.5 * (0.4 * point as f64 + 0.2)))).collect();
        let noisy = |share: f64| alternate(&clean, |y, sign| y * (1.0 + sign * share));
        let miss = |share: f64| {
            let points = noisy(share);
            let (slope, base) = line(&points);
            rms(points.iter().map(|(x, y)| (y - (base + slope * x)) / y))
        };
        let probe = 0.2 * LAMBDA_MISS_MAX;
        let scale = LAMBDA_MISS_MAX / miss(probe);
        assert!(fit(&gate, DRAIN, SQUARES, &noisy(0.99 * scale * probe)).is_ok());
        let error = fit(&gate, DRAIN, SQUARES, &noisy(1.01 * scale * probe)).unwrap_err().to_string();
        assert!(error.contains("lambda line"), "{error}");
    }

    #[test]
    fn fit_fails_with_too_few_points() {
        let drain = drain_points(LAMBDA_POINTS);
        assert!(fit(&gate_points(MIN_POINTS), DRAIN, SQUARES, &drain).is_ok());
        assert!(fit(&gate_points(MIN_POINTS - 1), DRAIN, SQUARES, &drain).is_err());
        assert!(fit(&gate_points(FIT_POINTS), DRAIN, SQUARES, &drain_points(MIN_POINTS - 1)).is_err());
        assert!(fit(&[], DRAIN, SQUARES, &drain).is_err());
    }

    #[test]
    fn fit_fails_when_not_monotonic() {
        let drain = drain_points(LAMBDA_POINTS);
        let mut gate = gate_points(FIT_POINTS);
        gate.swap(3, 4);
        assert!(fit(&gate, DRAIN, SQUARES, &drain).is_err());

        let mut gate = gate_points(FIT_POINTS);
        gate[4].1 = gate[3].1;
        assert!(fit(&gate, DRAIN, SQUARES, &drain).is_err());

        let mut falling = drain_points(LAMBDA_POINTS);
        falling[2].1 = falling[1].1 * 0.999;
        assert!(fit(&gate_points(FIT_POINTS), DRAIN, SQUARES, &falling).is_err());
    }

    #[test]
    fn fit_fails_on_values_that_are_not_numbers() {
        let drain = drain_points(LAMBDA_POINTS);
        let mut gate = gate_points(FIT_POINTS);
        gate[5].1 = f64::NAN;
        assert!(fit(&gate, DRAIN, SQUARES, &drain).is_err());
        let mut broken = drain_points(LAMBDA_POINTS);
        broken[0].1 = f64::INFINITY;
        assert!(fit(&gate_points(FIT_POINTS), DRAIN, SQUARES, &broken).is_err());
        assert!(fit(&gate_points(FIT_POINTS), f64::NAN, SQUARES, &drain).is_err());
        assert!(fit(&gate_points(FIT_POINTS), DRAIN, 0.0, &drain).is_err());
    }

    // sweep output

    fn kind() -> Kind {
        Kind { polarity: Polarity::N, l: 1000, finger: 2000, fingers: 4, role: CASCODE }
    }

    fn output(kind: &Kind, index: usize, supply: f64) -> String {
        let squares = kind.squares();
        let mut text = format!("id_max_{index} = {:e}\n", 100.0 * kind.role.window.1 * squares);
        for point in 0..FIT_POINTS {
            let current = log_point(kind.role.window.0, kind.role.window.1, point, FIT_POINTS) * squares;
            let gate = THRESHOLD + (2.0 * current / (BETA * squares)).sqrt();
            writeln!(text, "vgs_{index}_{point}             =  {gate:.6e}").unwrap();
        }
        for point in 0..GM_POINTS {
            writeln!(text, "gmid_{index}_{point} = {:.6e}", 20.0 - point as f64).unwrap();
        }
        for point in 0..LAMBDA_POINTS {
            writeln!(text, "idl_{index}_{point} = {:.6e}", 4e-6 * (1.0 + LAMBDA * lambda_drain(&kind.role, supply, point))).unwrap();
        }
        writeln!(text, "cgg_{index} = 4.2e-14").unwrap();
        text
    }

    #[test]
    fn sweep_is_read() {
        let text = output(&kind(), 2, 1.8);
        let sweep = read_sweep(&text, &kind(), 2, 1.8).unwrap();
        assert_eq!(sweep.gate.len(), FIT_POINTS);
        assert_eq!(sweep.drain.len(), LAMBDA_POINTS);
        assert_eq!(sweep.gm_per_amp, [20.0, 19.0, 18.0, 17.0, 16.0]);
        assert_eq!(sweep.gate_capacitance, 4.2e-14);
        assert!(read_sweep(&text, &kind(), 1, 1.8).is_err());
    }

    #[test]
    fn sweep_fails_when_the_current_falls_short() {
        let need = kind().role.window.1 * kind().squares();
        let text = output(&kind(), 0, 1.8);
        let short = text.replace(&format!("id_max_0 = {:e}", 100.0 * need), &format!("id_max_0 = {:e}", 0.999 * need));
        let error = read_sweep(&short, &kind(), 0, 1.8).unwrap_err().to_string();
        assert!(error.contains("reaches only"), "{error}");
        let enough = text.replace(&format!("id_max_0 = {:e}", 100.0 * need), &format!("id_max_0 = {:e}", need));
        assert!(read_sweep(&enough, &kind(), 0, 1.8).is_ok());
    }

    #[test]
    fn sweep_fails_on_bad_output() {
        let text = output(&kind(), 0, 1.8);
        for (from, to) in [
            ("vgs_0_4 ", "vgs_0_x "),
            ("gmid_0_2 = 1.800000e1", "gmid_0_2 = -1.800000e1"),
            ("gmid_0_2 = 1.800000e1", "gmid_0_2 = nan"),
            ("idl_0_3 ", "idl_0_33 "),
            ("cgg_0 = 4.2e-14", "cgg_0 = 0"),
            ("cgg_0 = 4.2e-14", "cgg_0 = 4.2x-14"),
        ] {
            assert!(text.contains(from), "{from}");
            assert!(read_sweep(&text.replacen(from, to, 1), &kind(), 0, 1.8).is_err(), "{from} -> {to}");
        }
        let twice = format!("{text}cgg_0 = 4.2e-14\n");
        assert!(read_sweep(&twice, &kind(), 0, 1.8).is_err());
    }

    #[test]
    fn deck_holds_every_kind() {
        let kinds = kinds::<Sky130>().unwrap();
        let slow_hot = Sky130::MODELS.corner("slow_hot").unwrap();
        let sky130 = deck::<Sky130>(&kinds, slow_hot, ".lib models ss\n");
        assert!(sky130.starts_with("* square-law sweep of sky130 at slow_hot\n.lib models ss\n"), "{sky130}");
        assert!(sky130.contains("\nxm0 d0 g0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4\n"), "{sky130}");
        let pmos = kinds.iter().position(|kind| kind.polarity == Polarity::P).unwrap();
        assert!(sky130.contains(&format!("\nxm{pmos} d{pmos} g{pmos} 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=4\n")), "{sky130}");
        assert!(sky130.contains(&format!("\nvd{pmos} d{pmos} 0 -0.81\n")), "{sky130}");
        assert!(sky130.contains(&format!("\ndc vg{pmos} 0 -1.62 -0.002\n")), "{sky130}");
        assert_eq!(sky130.matches("\nmeas dc vgs_").count(), kinds.len() * FIT_POINTS);
        assert_eq!(sky130.matches("\nprint cgg_").count(), kinds.len());
        assert!(sky130.contains("set num_threads=1\n"));

        let sg13g2_kinds = super::kinds::<Sg13g2>().unwrap();
        let sg13g2 = deck::<Sg13g2>(&sg13g2_kinds, &Sg13g2::MODELS.corners[0], "");
        assert!(sg13g2.contains("\nxm0 d0 g0 0 0 sg13_lv_nmos w=8u l=0.13u ng=4\n"), "{sg13g2}");
    }

    #[test]
    fn kinds_are_unique_and_their_biases_inside() {
        fn check<K: Kit>() {
            let kinds = kinds::<K>().unwrap();
            for (index, kind) in kinds.iter().enumerate() {
                assert!(kinds[..index].iter().all(|other| (other.polarity, other.l) != (kind.polarity, kind.l)), "{kind:?}");
                let (low, high) = kind.role.window;
                assert!(low < kind.role.bias && kind.role.bias < high, "{kind:?}");
                for corner in K::MODELS.corners {
                    assert!(kind.role.drain_from < DRAIN_SHARE * corner.supply() - 0.1, "{kind:?} {}", corner.name);
                }
            }
        }
        check::<Sky130>();
        check::<Sg13g2>();
    }

    // table

    fn rows(kinds: &[Kind]) -> Vec<Row> {
        let mut rows = Vec::new();
        for (index, kind) in kinds.iter().enumerate() {
            for corner in Sky130::MODELS.corners {
                rows.push(Row {
                    polarity: kind.polarity,
                    l: kind.l,
                    corner: corner.name.to_string(),
                    threshold: 0.4 + 0.01 * index as f64,
                    beta: 100e-6,
                    lambda: 0.1,
                    gate_per_area: 5e-15,
                    miss: 2e-3,
                    window: kind.role.window,
                    gm_per_amp: [20.0, 16.0, 12.0, 9.0, 7.0],
                });
            }
        }
        rows
    }

    fn text() -> String {
        let kinds = kinds::<Sky130>().unwrap();
        Table { rows: rows(&kinds) }.format::<Sky130>(&kinds)
    }

    fn parse(text: &str) -> Result<Table, Error> {
        Table::parse::<Sky130>(text, &kinds::<Sky130>().unwrap())
    }

    #[test]
    fn written_table_reads_back() {
        let text = text();
        assert!(text.starts_with("# written by lazymirror size --fit --kit sky130: "), "{text}");
        let kinds = super::kinds::<Sky130>().unwrap();
        let table = parse(&text).unwrap();
        assert_eq!(table.rows.len(), rows(&kinds).len());
        assert_eq!(table.format::<Sky130>(&kinds), text);
        assert!(text.contains("\nnmos 0.5 slow_hot 0.4100 100.00 0.1000 5.000 2.000 0.1:1 20.000 16.000 12.000 9.000 7.000\n"), "{text}");
    }

    #[test]
    fn missing_rows_fail() {
        let text = text();
        let line = "nmos 0.5 slow_hot 0.4100 100.00 0.1000 5.000 2.000 0.1:1 20.000 16.000 12.000 9.000 7.000\n";
        let error = parse(&text.replace(line, "")).unwrap_err().to_string();
        assert!(error.contains("no row for nmos l = 0.5 um at slow_hot"), "{error}");
        assert!(parse(&text.replace(&format!("{}\n", header()), "")).is_err());
        assert!(parse("# written by lazymirror size --fit --kit sky130\n").is_err());
        assert!(parse("").is_err());
    }

    #[test]
    fn duplicated_rows_fail() {
        let text = text();
        let line = "pmos 1 fast_cold";
        let start = text.find(line).unwrap();
        let end = start + text[start..].find('\n').unwrap() + 1;
        let error = parse(&format!("{text}{}", &text[start..end])).unwrap_err().to_string();
        assert!(error.contains("a second row"), "{error}");
    }

    #[test]
    fn garbled_rows_fail() {
        let text = text();
        let line = "nmos 0.5 slow_hot 0.4100 100.00 0.1000 5.000 2.000 0.1:1 20.000 16.000 12.000 9.000 7.000";
        for (from, to) in [
            ("0.4100", "0.41x0"),
            ("100.00", "nan"),
            ("100.00", "-100.00"),
            ("0.1000 5.000", "0 5.000"),
            ("5.000 2.000", "inf 2.000"),
            ("0.1:1", "0.1:2"),
            ("0.1:1", "0.1"),
            ("nmos 0.5", "nfet 0.5"),
            ("nmos 0.5", "nmos 0.7"),
            ("nmos 0.5", "nmos 0.5x"),
            ("slow_hot", "nokit_corner"),
            (" 7.000", ""),
            (" 7.000", " 7.000 1"),
            ("9.000", "0"),
        ] {
            let edited = line.replacen(from, to, 1);
            assert!(parse(&text.replacen(line, &edited, 1)).is_err(), "{from} -> {to}");
        }
    }

    #[test]
    fn wrong_title_fails() {
        let text = text();
        for title in ["# written by lazymirror size --fit --kit sg13g2", "# written by lazymirror delta --kit sky130", "# a table"] {
            let edited = text.replacen("# written by lazymirror size --fit --kit sky130", title, 1);
            assert!(parse(&edited).is_err(), "{title}");
        }
    }

    #[test]
    fn gm_per_amp_is_read_between_points() {
        let kinds = kinds::<Sky130>().unwrap();
        let row = rows(&kinds).into_iter().find(|row| row.window == CASCODE.window).unwrap();
        let (low, high) = CASCODE.window;
        assert!((row.gm_per_amp_at(low).unwrap() - 20.0).abs() < 1e-9);
        assert!((row.gm_per_amp_at(high).unwrap() - 7.0).abs() < 1e-9);
        let second = log_point(low, high, 1, GM_POINTS);
        let third = log_point(low, high, 2, GM_POINTS);
        assert!((row.gm_per_amp_at(second).unwrap() - 16.0).abs() < 1e-9);
        assert!((row.gm_per_amp_at((second * third).sqrt()).unwrap() - 14.0).abs() < 1e-9);
        assert!(row.gm_per_amp_at(low * 0.99).is_err());
        assert!(row.gm_per_amp_at(high * 1.01).is_err());
        assert!(row.gm_per_amp_at(f64::NAN).is_err());
    }
}
