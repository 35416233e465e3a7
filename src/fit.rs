//! The body-effect fit: gamma and 2 phi_F of a kit's models from V_GS at a fixed drain current.

use std::fmt::Write;
use std::path::Path;
use std::thread;

use crate::device::Mos;
use crate::kit::{Corner, DeltaRow, Kit, MosFlavour, Polarity};
use crate::ngspice;
use crate::primitives::cascode_mirror;
use crate::Error;

/// The drain current every V_GS is read at, in A.
pub const DRAIN_CURRENT: f64 = 20e-6;
/// |V_SB| runs from 0 in `SOURCE_BULK_STEPS` steps of `SOURCE_BULK_STEP` V.
pub const SOURCE_BULK_STEP: f64 = 0.05;
pub const SOURCE_BULK_STEPS: usize = 8;
/// The gate sweep step in V. A linear read between points of 2 mV is off by a few uV, and by
/// the same amount at every V_SB.
const GATE_STEP: f64 = 0.002;

/// The 2 phi_F grid, in mV.
pub const TWO_PHI_F_MIN_MV: i64 = 300;
pub const TWO_PHI_F_MAX_MV: i64 = 1500;
pub const MIN_POINTS: usize = 5;
/// The largest rms miss of a fit, in V.
pub const RESIDUAL_MAX: f64 = 0.1e-3;

/// One reading: |V_SB| and |V_GS| at the drain current, in V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub source_bulk: f64,
    pub gate_source: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BodyFit {
    pub gamma: f64,
    pub two_phi_f: f64,
    pub delta: f64,
    /// |V_GS| at V_SB = 0.
    pub gate_source: f64,
    /// The rms miss of the fit, in V.
    pub residual: f64,
}

impl BodyFit {
    pub fn row(&self, polarity: Polarity, corner: &str) -> DeltaRow {
        DeltaRow {
            polarity,
            corner: corner.to_string(),
            gamma: self.gamma,
            two_phi_f: self.two_phi_f,
            delta: self.delta,
            gate_source: self.gate_source,
        }
    }
}

// fit

/// Fits V_GS(V_SB) - V_GS(0) = gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F)) by least squares.
///
/// Gamma is linear for a given 2 phi_F, so every 2 phi_F of the 1 mV grid is tried and the
/// smallest miss is kept. A best 2 phi_F on either end of the grid means the true one lies
/// outside it, so that fails.
pub fn fit(points: &[Point]) -> Result<BodyFit, Error> {
    let fail = |reason: String| Err(Error::Fit(reason));
    if points.len() < MIN_POINTS {
        return fail(format!("{} points, at least {MIN_POINTS} needed", points.len()));
    }
    if let Some(point) = points.iter().find(|point| !(point.source_bulk.is_finite() && point.gate_source.is_finite())) {
        return fail(format!("the point {point:?} is not finite"));
    }
    if points[0].source_bulk != 0.0 {
        return fail(format!("the first point is at V_SB = {} V, not 0", points[0].source_bulk));
    }
    for pair in points.windows(2) {
        if pair[1].source_bulk <= pair[0].source_bulk {
            return fail(format!("V_SB falls from {} V to {} V", pair[0].source_bulk, pair[1].source_bulk));
        }
        if pair[1].gate_source <= pair[0].gate_source {
            return fail(format!(
                "V_GS does not rise from {:.6} V to {:.6} V as V_SB goes from {} V to {} V",
                pair[0].gate_source, pair[1].gate_source, pair[0].source_bulk, pair[1].source_bulk
            ));
        }
    }

    let base = points[0].gate_source;
    let mut best: Option<(i64, f64, f64)> = None;
    for millivolts in TWO_PHI_F_MIN_MV..=TWO_PHI_F_MAX_MV {
        let two_phi_f = millivolts as f64 / 1000.0;
        let shape = |point: &Point| (two_phi_f + point.source_bulk).sqrt() - two_phi_f.sqrt();
        let sxx: f64 = points.iter().map(|point| shape(point).powi(2)).sum();
        let sxy: f64 = points.iter().map(|point| shape(point) * (point.gate_source - base)).sum();
        let gamma = sxy / sxx;
        let miss: f64 = points.iter().map(|point| (point.gate_source - base - gamma * shape(point)).powi(2)).sum();
        if best.is_none_or(|(_, _, least)| miss < least) {
            best = Some((millivolts, gamma, miss));
        }
    }
    let Some((millivolts, gamma, miss)) = best else {
        return fail("the 2 phi_F grid is empty".to_string());
    };

    if millivolts == TWO_PHI_F_MIN_MV || millivolts == TWO_PHI_F_MAX_MV {
        return fail(format!(
            "the best 2 phi_F is {:.3} V, on the edge of the grid from {:.3} V to {:.3} V",
            millivolts as f64 / 1000.0,
            TWO_PHI_F_MIN_MV as f64 / 1000.0,
            TWO_PHI_F_MAX_MV as f64 / 1000.0
        ));
    }
    let residual = (miss / points.len() as f64).sqrt();
    if !(residual <= RESIDUAL_MAX) {
        return fail(format!(
            "the fit misses V_GS by {:.3} mV rms, limit {:.3} mV",
            residual * 1e3,
            RESIDUAL_MAX * 1e3
        ));
    }

    let two_phi_f = millivolts as f64 / 1000.0;
    let delta = gamma / (2.0 * two_phi_f.sqrt());
    if !(gamma.is_finite() && gamma > 0.0) {
        return fail(format!("gamma is {gamma}, not positive"));
    }
    if !(delta.is_finite() && delta > 0.0) {
        return fail(format!("delta is {delta}, not positive"));
    }
    Ok(BodyFit { gamma, two_phi_f, delta, gate_source: base, residual })
}

// sweep deck

/// The cascode mirror's lower devices, which the fit is made for.
pub fn fit_device<K: Kit>(polarity: Polarity) -> Mos<K> {
    let cell = match polarity {
        Polarity::N => "cascode_mirror_n1x1",
        Polarity::P => "cascode_mirror_p1x1",
    };
    cascode_mirror::lower_device::<K>(cell).unwrap_or_else(|| panic!("the cascode catalogue has no {cell}"))
}

fn tag(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "n",
        Polarity::P => "p",
    }
}

pub fn source_bulk(step: usize) -> f64 {
    step as f64 * SOURCE_BULK_STEP
}

/// The sweep of both polarities at one corner. Every source sits on ground, and a PMOS
/// runs at negative drain, gate and positive bulk voltages, so one deck serves both.
pub fn deck<K: Kit>(corner: &Corner, header: &str) -> String {
    let supply = corner.supply();
    let mut deck = format!("* body-effect sweep of {} at {}\n{header}", K::NAME, corner.name);

    for polarity in [Polarity::N, Polarity::P] {
        let mos = fit_device::<K>(polarity);
        let (name, sign) = (tag(polarity), if polarity == Polarity::N { 1.0 } else { -1.0 });
        writeln!(deck, "\nvd{name} d{name} 0 {}", sign * supply).unwrap();
        writeln!(deck, "vg{name} g{name} 0 0\nvb{name} b{name} 0 0").unwrap();
        writeln!(
            deck,
            "xm{name} d{name} g{name} 0 b{name} {} w={} l={} {}={}",
            mos.flavour.model(),
            K::spice_length(mos.total_w()),
            K::spice_length(mos.l),
            K::FINGER_KEY,
            mos.fingers
        )
        .unwrap();
    }

    deck.push_str("\n.control\nset num_threads=1\nset numdgt=10\n");
    for polarity in [Polarity::N, Polarity::P] {
        let (name, sign) = (tag(polarity), if polarity == Polarity::N { 1.0 } else { -1.0 });
        for step in 0..=SOURCE_BULK_STEPS {
            let suffix = format!("{name}_{step}");
            writeln!(deck, "\n* {}mos, |V_SB| = {:.2} V", name, source_bulk(step)).unwrap();
            writeln!(deck, "alter vb{name} dc = {:.2}", -sign * source_bulk(step) + 0.0).unwrap();
            writeln!(deck, "dc vg{name} 0 {} {}", sign * supply, sign * GATE_STEP).unwrap();
            writeln!(deck, "let id = {}i(vd{name})", if sign > 0.0 { "-" } else { "" }).unwrap();
            writeln!(deck, "let vgs = {}v(g{name})", if sign > 0.0 { "" } else { "-" }).unwrap();
            writeln!(deck, "let id_max_{suffix} = vecmax(id)\nprint id_max_{suffix}").unwrap();
            // A current that stays under the target skips the measure, so the reader can say so.
            writeln!(deck, "if id_max_{suffix} ge {DRAIN_CURRENT:e}").unwrap();
            writeln!(deck, "meas dc found_{suffix} find vgs when id={DRAIN_CURRENT:e}").unwrap();
            writeln!(deck, "let vgs_{suffix} = found_{suffix}\nprint vgs_{suffix}\nend").unwrap();
        }
    }
    deck.push_str(".endc\n\n.end\n");
    deck
}

/// The readings of one polarity from the output of `deck`.
pub fn read_sweep(output: &str, polarity: Polarity) -> Result<Vec<Point>, Error> {
    let name = tag(polarity);
    let mut points = Vec::new();
    for step in 0..=SOURCE_BULK_STEPS {
        let source_bulk = source_bulk(step);
        let most = ngspice::value(output, &format!("id_max_{name}_{step}"))?;
        if !(most >= DRAIN_CURRENT) {
            return Err(Error::Fit(format!(
                "the {name}mos current reaches only {:.4} uA with |V_GS| up to the supply at |V_SB| = {source_bulk:.2} V, {:.0} uA needed",
                most * 1e6,
                DRAIN_CURRENT * 1e6
            )));
        }
        let gate_source = ngspice::value(output, &format!("vgs_{name}_{step}"))?;
        points.push(Point { source_bulk, gate_source });
    }
    Ok(points)
}

// ngspice runs

/// The readings of both polarities at one corner, run in `folder`.
pub fn sweep<K: Kit>(pdk_root: &Path, corner: &Corner, folder: &Path) -> Result<[Vec<Point>; 2], Error> {
    let setup = ngspice::setup(&K::MODELS, corner, pdk_root)?;
    let output = ngspice::run(folder, &deck::<K>(corner, &setup.header), &setup)?;
    let context = format!("{} {}", K::NAME, corner.name);
    Ok([
        read_sweep(&output, Polarity::N).map_err(|error| error.within(&context))?,
        read_sweep(&output, Polarity::P).map_err(|error| error.within(&context))?,
    ])
}

/// The fitted rows of every polarity and corner of a kit. The corners run side by side, each
/// in a folder of its own under `work`.
pub fn rows<K: Kit>(pdk_root: &Path, work: &Path) -> Result<Vec<DeltaRow>, Error> {
    let sweeps: Result<Vec<[Vec<Point>; 2]>, Error> = thread::scope(|scope| {
        let runs: Vec<_> = K::MODELS
            .corners
            .iter()
            .map(|corner| scope.spawn(move || sweep::<K>(pdk_root, corner, &work.join(corner.name))))
            .collect();
        runs.into_iter()
            .map(|run| run.join().unwrap_or_else(|_| Err(Error::Fit("a sweep thread panicked".to_string()))))
            .collect()
    });
    let sweeps = sweeps?;

    let mut rows = Vec::new();
    for polarity in [Polarity::N, Polarity::P] {
        for (corner, sweep) in K::MODELS.corners.iter().zip(&sweeps) {
            let points = &sweep[if polarity == Polarity::N { 0 } else { 1 }];
            let context = format!("{} {}mos {}", K::NAME, tag(polarity), corner.name);
            let fitted = fit(points).map_err(|error| error.within(&context))?;
            rows.push(fitted.row(polarity, corner.name));
        }
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Sg13g2, Sky130};

    fn synthetic(gamma: f64, two_phi_f: f64, count: usize) -> Vec<Point> {
        (0..count)
            .map(|step| {
                let source_bulk = source_bulk(step);
                let shift = gamma * ((two_phi_f + source_bulk).sqrt() - two_phi_f.sqrt());
                Point { source_bulk, gate_source: 0.7 + shift }
            })
            .collect()
    }

    fn with_noise(points: &[Point], amplitude: f64) -> Vec<Point> {
        let sign = |step: usize| if step % 2 == 0 { 1.0 } else { -1.0 };
        points
            .iter()
            .enumerate()
            .map(|(step, point)| Point { gate_source: point.gate_source + sign(step) * amplitude, ..*point })
            .collect()
    }

    #[test]
    fn fit_recovers_known_values() {
        for (gamma, two_phi_f) in [(0.42, 0.8437), (0.25, 1.1023)] {
            let found = fit(&synthetic(gamma, two_phi_f, 9)).unwrap();
            assert!((found.two_phi_f - two_phi_f).abs() <= 1e-3, "{found:?}");
            assert!((found.gamma / gamma - 1.0).abs() < 2e-3, "{found:?}");
            let delta = gamma / (2.0 * two_phi_f.sqrt());
            assert!((found.delta / delta - 1.0).abs() < 2e-3, "{found:?}");
            assert_eq!(found.gate_source, 0.7);
            assert!(found.residual < 1e-6, "{found:?}");
        }
    }

    #[test]
    fn fit_fails_with_too_few_points() {
        assert!(fit(&synthetic(0.42, 0.85, MIN_POINTS)).is_ok());
        assert!(fit(&synthetic(0.42, 0.85, MIN_POINTS - 1)).is_err());
        assert!(fit(&[]).is_err());
    }

    #[test]
    fn fit_fails_on_the_grid_edge() {
        let low = TWO_PHI_F_MIN_MV as f64 / 1000.0;
        let high = TWO_PHI_F_MAX_MV as f64 / 1000.0;
        for inside in [low + 1e-3, high - 1e-3] {
            let found = fit(&synthetic(0.42, inside, 9)).unwrap();
            assert!((found.two_phi_f - inside).abs() < 1e-9, "{found:?}");
        }
        for outside in [low, high, 0.25, 2.0] {
            let error = fit(&synthetic(0.42, outside, 9)).unwrap_err().to_string();
            assert!(error.contains("edge of the grid"), "{outside}: {error}");
        }
    }

    #[test]
    fn fit_fails_on_noise_past_the_limit() {
        let clean = synthetic(0.42, 0.85, 9);
        let probe = 0.2 * RESIDUAL_MAX;
        let scale = RESIDUAL_MAX / fit(&with_noise(&clean, probe)).unwrap().residual;
        assert!(fit(&with_noise(&clean, 0.97 * scale * probe)).is_ok());
        let error = fit(&with_noise(&clean, 1.03 * scale * probe)).unwrap_err().to_string();
        assert!(error.contains("rms"), "{error}");
    }

    #[test]
    fn fit_fails_when_not_monotonic() {
        let mut points = synthetic(0.42, 0.85, 9);
        let (third, fourth) = (points[3].gate_source, points[4].gate_source);
        points[3].gate_source = fourth;
        points[4].gate_source = third;
        assert!(fit(&points).is_err());

        points[3].gate_source = third;
        points[4].gate_source = third;
        assert!(fit(&points).is_err());

        let falling: Vec<Point> = synthetic(0.42, 0.85, 9)
            .iter()
            .map(|point| Point { gate_source: 1.4 - point.gate_source, ..*point })
            .collect();
        assert!(fit(&falling).is_err());
    }

    #[test]
    fn fit_fails_on_bad_source_bulk() {
        let mut points = synthetic(0.42, 0.85, 9);
        points.swap(2, 3);
        assert!(fit(&points).is_err());

        let shifted: Vec<Point> = synthetic(0.42, 0.85, 9)
            .iter()
            .map(|point| Point { source_bulk: point.source_bulk + 0.05, ..*point })
            .collect();
        assert!(fit(&shifted).is_err());

        let mut points = synthetic(0.42, 0.85, 9);
        points[5].gate_source = f64::NAN;
        assert!(fit(&points).is_err());
    }

    // sweep output

    fn output(points: &[Point], polarity: Polarity) -> String {
        let name = tag(polarity);
        let mut text = String::from("No. of Data Rows : 901\n");
        for (step, point) in points.iter().enumerate() {
            writeln!(text, "id_max_{name}_{step} = 5.0073411833e-04").unwrap();
            writeln!(text, "found_{name}_{step}             =  {:.6e}", point.gate_source).unwrap();
            writeln!(text, "vgs_{name}_{step} = {:.10e}", point.gate_source).unwrap();
        }
        text
    }

    #[test]
    fn sweep_is_read() {
        let points = synthetic(0.42, 0.85, SOURCE_BULK_STEPS + 1);
        let text = format!("{}{}", output(&points, Polarity::N), output(&synthetic(0.5, 0.9, 9), Polarity::P));
        let read = read_sweep(&text, Polarity::N).unwrap();
        assert_eq!(read.len(), points.len());
        for (found, made) in read.iter().zip(&points) {
            assert_eq!(found.source_bulk, made.source_bulk);
            assert!((found.gate_source - made.gate_source).abs() < 1e-9);
        }
        assert_eq!(read_sweep(&text, Polarity::P).unwrap().len(), 9);
    }

    #[test]
    fn sweep_fails_on_bad_output() {
        let text = output(&synthetic(0.42, 0.85, 9), Polarity::N);
        let line = "vgs_n_4 = ";
        let at = text.find(line).unwrap();
        let end = at + text[at..].find('\n').unwrap() + 1;
        for broken in [
            text.replace(&text[at..end], ""),
            text.replace(&text[at..end], "vgs_n_4 = 7.8x1230000e-01\n"),
            text.replace(&text[at..end], "vgs_n_4 = nan\n"),
            format!("{text}{}", &text[at..end]),
            text.replace("vgs_n_8 = ", "vgs_n_9 = "),
            text.replace("id_max_n_2 = 5.0073411833e-04", ""),
        ] {
            assert!(read_sweep(&broken, Polarity::N).is_err(), "{broken}");
        }
        assert!(read_sweep(&text, Polarity::P).is_err());
    }

    #[test]
    fn sweep_fails_when_the_current_falls_short() {
        let text = output(&synthetic(0.42, 0.85, 9), Polarity::N);
        let short = text.replace("id_max_n_8 = 5.0073411833e-04", "id_max_n_8 = 1.99999e-05");
        let error = read_sweep(&short, Polarity::N).unwrap_err().to_string();
        assert!(error.contains("reaches only 19.9999 uA") && error.contains("|V_SB| = 0.40 V"), "{error}");
        let enough = text.replace("id_max_n_8 = 5.0073411833e-04", "id_max_n_8 = 2.00000e-05");
        assert!(read_sweep(&enough, Polarity::N).is_ok());
    }

    #[test]
    fn deck_holds_both_devices() {
        let sky130 = deck::<Sky130>(Sky130::MODELS.corner("slow_hot").unwrap(), ".lib models ss\n");
        assert!(sky130.starts_with("* body-effect sweep of sky130 at slow_hot\n.lib models ss\n"), "{sky130}");
        assert!(sky130.contains("\nxmn dn gn 0 bn sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4\n"), "{sky130}");
        assert!(sky130.contains("\nxmp dp gp 0 bp sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4\n"), "{sky130}");
        assert!(sky130.contains("\nvdp dp 0 -1.62\n"), "{sky130}");
        assert!(sky130.contains("\nalter vbn dc = -0.40\ndc vgn 0 1.62 0.002\n"), "{sky130}");
        assert!(sky130.contains("\nalter vbp dc = 0.40\ndc vgp 0 -1.62 -0.002\n"), "{sky130}");

        let sg13g2 = deck::<Sg13g2>(&Sg13g2::MODELS.corners[0], "");
        assert!(sg13g2.contains("\nxmn dn gn 0 bn sg13_lv_nmos w=24u l=12u ng=4\n"), "{sg13g2}");
        assert!(sg13g2.contains("\nxmp dp gp 0 bp sg13_lv_pmos w=8u l=1u ng=4\n"), "{sg13g2}");
        assert_eq!(sg13g2.matches("\nprint vgs_").count(), 2 * (SOURCE_BULK_STEPS + 1));
        assert_eq!(sg13g2.matches("\nalter vbn dc = 0.00\n").count(), 1);
        assert!(sg13g2.contains("\nalter vbp dc = 0.15\n"));
        assert!(sg13g2.contains("set num_threads=1\n"));
    }
}
