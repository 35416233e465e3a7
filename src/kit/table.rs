//! The body-effect table of a kit, as `lazymirror delta` writes it.

use std::fmt::Write;

use super::{Kit, Polarity};
use crate::fit::{fit_device, DRAIN_CURRENT, SOURCE_BULK_STEP, SOURCE_BULK_STEPS};
use crate::Error;

const HEADER: [&str; 6] = ["polarity", "corner", "gamma", "two_phi_f", "delta", "vgs_v"];
const DECIMALS: usize = 4;
/// How far a read delta may lie from gamma / (2 sqrt(2 phi_F)) of its own row, which is more
/// than the rounding of three numbers to four decimals.
const DELTA_SLACK: f64 = 2e-4;

#[derive(Clone, Debug, PartialEq)]
pub struct DeltaRow {
    pub polarity: Polarity,
    pub corner: String,
    pub gamma: f64,
    pub two_phi_f: f64,
    pub delta: f64,
    /// |V_GS| at the fit current and V_SB = 0, in V.
    pub gate_source: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct DeltaTable {
    pub rows: Vec<DeltaRow>,
}

fn polarity_name(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "nmos",
        Polarity::P => "pmos",
    }
}

fn title<K: Kit>() -> String {
    format!("# written by lazymirror delta --kit {}", K::NAME)
}

impl DeltaTable {
    pub fn format<K: Kit>(&self) -> String {
        let size = |polarity: Polarity| {
            let mos = fit_device::<K>(polarity);
            format!("{} w = {} x {} um, l = {} um", polarity_name(polarity), mos.fingers, mos.w as f64 / 1000.0, mos.l as f64 / 1000.0)
        };
        let mut text = String::new();
        writeln!(text, "{}: body-effect factor delta = gamma / (2 sqrt(2 phi_F)) of the kit's models at V_SB = 0", title::<K>()).unwrap();
        writeln!(
            text,
            "# fit of {} and {} at {:.0} uA, |V_DS| at the corner's supply, |V_SB| from 0 to {:.2} V in {:.2} V steps",
            size(Polarity::N),
            size(Polarity::P),
            DRAIN_CURRENT * 1e6,
            SOURCE_BULK_STEP * SOURCE_BULK_STEPS as f64,
            SOURCE_BULK_STEP
        )
        .unwrap();
        writeln!(text, "{}", HEADER.join(" ")).unwrap();
        for row in &self.rows {
            writeln!(
                text,
                "{} {} {:.prec$} {:.prec$} {:.prec$} {:.prec$}",
                polarity_name(row.polarity),
                row.corner,
                row.gamma,
                row.two_phi_f,
                row.delta,
                row.gate_source,
                prec = DECIMALS
            )
            .unwrap();
        }
        text
    }

    /// Reads a table of kit `K`. Every line must be the title, a comment, the header or a row
    /// of a known polarity and corner, and no row may appear twice.
    pub fn parse<K: Kit>(text: &str) -> Result<DeltaTable, Error> {
        let mut lines = text.lines().enumerate();
        let first = lines.next().map(|(_, line)| line).unwrap_or("");
        let title = title::<K>();
        let titled = first
            .strip_prefix(&title)
            .is_some_and(|rest| rest.is_empty() || rest.starts_with(':') || rest.starts_with(' '));
        if !titled {
            return Err(Error::Table(format!("line 1 is {first:?}, not `{title}`")));
        }

        let mut header = false;
        let mut rows: Vec<DeltaRow> = Vec::new();
        for (index, line) in lines {
            let fail = |reason: String| Err(Error::Table(format!("line {}: {reason}", index + 1)));
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.is_empty() || words[0].starts_with('#') {
                continue;
            }
            if !header {
                if words != HEADER {
                    return fail(format!("{line:?} is not the header `{}`", HEADER.join(" ")));
                }
                header = true;
                continue;
            }
            if words.len() != HEADER.len() {
                return fail(format!("{line:?} has {} fields, {} expected", words.len(), HEADER.len()));
            }

            let polarity = match words[0] {
                "nmos" => Polarity::N,
                "pmos" => Polarity::P,
                other => return fail(format!("{other:?} is not nmos or pmos")),
            };
            let corner = words[1];
            if K::MODELS.corner(corner).is_none() {
                return fail(format!("{corner:?} is not a {} corner", K::NAME));
            }
            if rows.iter().any(|row| row.polarity == polarity && row.corner == corner) {
                return fail(format!("a second {} row for {corner}", words[0]));
            }
            let mut numbers = [0.0; 4];
            for (number, (word, name)) in numbers.iter_mut().zip(words[2..].iter().zip(&HEADER[2..])) {
                *number = match word.parse::<f64>() {
                    Ok(value) if value.is_finite() && value > 0.0 => value,
                    _ => return fail(format!("{name} {word:?} is not a positive number")),
                };
            }
            let [gamma, two_phi_f, delta, gate_source] = numbers;
            let expected = gamma / (2.0 * two_phi_f.sqrt());
            if (delta - expected).abs() > DELTA_SLACK {
                return fail(format!("delta {delta} is not gamma / (2 sqrt(two_phi_f)) = {expected:.4}"));
            }
            rows.push(DeltaRow { polarity, corner: corner.to_string(), gamma, two_phi_f, delta, gate_source });
        }
        if !header {
            return Err(Error::Table(format!("no header `{}`", HEADER.join(" "))));
        }
        Ok(DeltaTable { rows })
    }

    pub fn row(&self, polarity: Polarity, corner: &str) -> Option<&DeltaRow> {
        self.rows.iter().find(|row| row.polarity == polarity && row.corner == corner)
    }
}

/// The body-effect factor delta of kit `K` at V_SB = 0, from the committed table.
pub fn delta<K: Kit>(polarity: Polarity, corner: &str) -> Result<f64, Error> {
    delta_in::<K>(K::DELTA_TABLE, polarity, corner)
}

fn delta_in<K: Kit>(text: &str, polarity: Polarity, corner: &str) -> Result<f64, Error> {
    let context = format!("{} table", K::NAME);
    let table = DeltaTable::parse::<K>(text).map_err(|error| error.within(&context))?;
    let row = table.row(polarity, corner).ok_or_else(|| {
        Error::Table(format!("{context}: no {} row for corner {corner:?}", polarity_name(polarity)))
    })?;
    Ok(row.delta)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Sg13g2, Sky130};

    const TABLE: &str = "\
# written by lazymirror delta --kit sky130: a made-up table
# a second comment
polarity corner gamma two_phi_f delta vgs_v
nmos typical 0.4000 0.8100 0.2222 0.7800
nmos slow_hot 0.4100 0.8400 0.2237 0.8500
nmos fast_cold 0.3900 0.7800 0.2208 0.7100
pmos typical 0.5000 0.9000 0.2635 0.9000
pmos slow_hot 0.5100 0.9200 0.2659 0.9900
pmos fast_cold 0.4900 0.8800 0.2612 0.8300
";

    fn edited(from: &str, to: &str) -> String {
        assert!(TABLE.contains(from), "{from}");
        TABLE.replacen(from, to, 1)
    }

    #[test]
    fn rows_are_read() {
        assert_eq!(delta_in::<Sky130>(TABLE, Polarity::N, "typical").unwrap(), 0.2222);
        assert_eq!(delta_in::<Sky130>(TABLE, Polarity::P, "fast_cold").unwrap(), 0.2612);
        let table = DeltaTable::parse::<Sky130>(TABLE).unwrap();
        assert_eq!(table.rows.len(), 6);
        assert_eq!(table.row(Polarity::N, "slow_hot").unwrap().gate_source, 0.85);
    }

    #[test]
    fn rows_in_another_order_are_read() {
        let (head, rows) = TABLE.split_at(TABLE.find("nmos typical").unwrap());
        let reversed: String = rows.lines().rev().map(|line| format!("{line}\n")).collect();
        let text = format!("{head}{reversed}");
        for corner in ["typical", "slow_hot", "fast_cold"] {
            for polarity in [Polarity::N, Polarity::P] {
                assert_eq!(
                    delta_in::<Sky130>(&text, polarity, corner).unwrap(),
                    delta_in::<Sky130>(TABLE, polarity, corner).unwrap()
                );
            }
        }
    }

    #[test]
    fn written_table_reads_back() {
        let table = DeltaTable::parse::<Sky130>(TABLE).unwrap();
        let text = table.format::<Sky130>();
        assert_eq!(DeltaTable::parse::<Sky130>(&text).unwrap(), table);
        assert!(text.starts_with("# written by lazymirror delta --kit sky130: "));
        assert!(text.contains("\nnmos typical 0.4000 0.8100 0.2222 0.7800\n"), "{text}");
    }

    #[test]
    fn missing_row_fails() {
        let text = edited("pmos slow_hot 0.5100 0.9200 0.2659 0.9900\n", "");
        assert!(delta_in::<Sky130>(&text, Polarity::P, "slow_hot").is_err());
        assert!(delta_in::<Sky130>(&text, Polarity::N, "slow_hot").is_ok());
        assert!(delta_in::<Sky130>(TABLE, Polarity::N, "nokit_corner").is_err());
    }

    #[test]
    fn missing_header_fails() {
        let text = edited("polarity corner gamma two_phi_f delta vgs_v\n", "");
        assert!(delta_in::<Sky130>(&text, Polarity::N, "typical").is_err());
        let text = edited("polarity corner gamma two_phi_f delta vgs_v", "polarity corner gamma two_phi_f delta");
        assert!(delta_in::<Sky130>(&text, Polarity::N, "typical").is_err());
        let only_title = "# written by lazymirror delta --kit sky130\n";
        assert!(DeltaTable::parse::<Sky130>(only_title).is_err());
        assert!(DeltaTable::parse::<Sky130>("").is_err());
    }

    #[test]
    fn wrong_title_fails() {
        for title in ["# written by lazymirror delta --kit sg13g2", "# written by lazymirror delta --kit sky130x", "# a table"] {
            let text = edited("# written by lazymirror delta --kit sky130", title);
            assert!(DeltaTable::parse::<Sky130>(&text).is_err(), "{title}");
        }
    }

    #[test]
    fn garbled_rows_fail() {
        for (from, to) in [
            ("0.2222", "0.22x2"),
            ("0.2222", "nan"),
            ("0.2222", "-0.2222"),
            ("0.2222", "0.2230"),
            ("0.7800", "0"),
            ("nmos typical", "nfet typical"),
            ("nmos typical", "nmos nokit_corner"),
            ("nmos typical", "nmos slow_hot"),
            (" 0.7800\n", "\n"),
            (" 0.7800\n", " 0.7800 0.1\n"),
        ] {
            let text = edited(from, to);
            assert!(DeltaTable::parse::<Sky130>(&text).is_err(), "{from} -> {to}");
            assert!(delta_in::<Sky130>(&text, Polarity::P, "fast_cold").is_err(), "{from} -> {to}");
        }
    }

    #[test]
    fn delta_off_its_row_fails_past_the_slack() {
        assert!(DeltaTable::parse::<Sky130>(&edited("0.2222", "0.2224")).is_ok());
        assert!(DeltaTable::parse::<Sky130>(&edited("0.2222", "0.2225")).is_err());
        assert!(DeltaTable::parse::<Sky130>(&edited("0.2222", "0.2221")).is_ok());
        assert!(DeltaTable::parse::<Sky130>(&edited("0.2222", "0.2220")).is_err());
    }

    #[test]
    fn committed_tables_hold_every_row() {
        fn every_row<K: Kit>() {
            let table = DeltaTable::parse::<K>(K::DELTA_TABLE).unwrap_or_else(|error| panic!("{}: {error}", K::NAME));
            assert_eq!(table.rows.len(), 2 * K::MODELS.corners.len(), "{}", K::NAME);
            for corner in K::MODELS.corners {
                for polarity in [Polarity::N, Polarity::P] {
                    let delta = delta::<K>(polarity, corner.name).unwrap();
                    assert!(delta > 0.05 && delta < 0.5, "{} {polarity:?} {}: delta {delta}", K::NAME, corner.name);
                }
            }
        }
        every_row::<Sky130>();
        every_row::<Sg13g2>();
    }
}
