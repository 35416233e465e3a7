//! The accurate compact cascode current mirror (ACCCM) of the thesis, section 2.3.1.
//!
//! Input M3 over M4 and output M1 over M2, with all four gates on the input. The upper devices
//! have (1+δ)²/δ² times the W/L of the lower ones (thesis equations 2.13 and 2.14), which puts
//! M4 and M2 at the onset of saturation. δ is the kit's body-effect factor at typical.

use super::Matched;
use crate::cell::{Cell, Direction};
use crate::device::{check_size, Device, Mos};
use crate::draw::rows::{draw, Island, Plan, Row};
use crate::kit::{delta, Kit, MosFlavour};
use crate::place::{pattern, Style};
use crate::Error;

/// `lower` holds M4 (member 0) and M2 (member 1), 1:1. The upper devices take
/// `upper_fingers` fingers each, a multiple of 4 so that they split into A B B A runs,
/// of length `upper_l` in nm.
#[derive(Clone, Debug)]
pub struct CascodeMirror<K: Kit> {
    pub name: String,
    pub lower: Matched<K>,
    pub upper_fingers: u32,
    pub upper_l: i64,
}

/// The upper-to-lower W/L ratio (1+δ)²/δ² of thesis equation 2.14.
pub fn upper_ratio(delta: f64) -> f64 {
    ((1.0 + delta) / delta).powi(2)
}

impl<K: Kit> CascodeMirror<K> {
    pub fn new(name: &str, lower: Matched<K>, upper_fingers: u32, upper_l: i64) -> CascodeMirror<K> {
        CascodeMirror { name: name.to_string(), lower, upper_fingers, upper_l }
    }

    pub fn rail(&self) -> &'static str {
        self.lower.rail()
    }

    /// The upper devices' finger width in nm, on the kit grid.
    pub fn upper_w(&self) -> Result<i64, Error> {
        let rules = K::rules().ok_or_else(|| Error::Kit(format!("{} has no drawing rules yet", K::NAME)))?;
        let ratio = upper_ratio(delta::<K>(self.lower.flavour.polarity(), "typical")?);
        let lower_w = (self.lower.w * self.lower.fingers as i64) as f64;
        let length = self.upper_l as f64 / self.lower.l as f64;
        let finger = ratio * lower_w * length / self.upper_fingers as f64 / rules.grid as f64;
        Ok(finger.round() as i64 * rules.grid)
    }

    /// The cell, with ports `iin iout` and the rail.
    pub fn build(&self) -> Result<Cell<K>, Error> {
        let lower = &self.lower;
        lower.check(&self.name)?;
        if lower.ratio != [1, 1] {
            return Err(Error::Place(format!("{}: the cascode mirror is drawn 1:1 only, not {:?}", self.name, lower.ratio)));
        }
        if self.upper_fingers == 0 || self.upper_fingers % 4 != 0 {
            return Err(Error::Place(format!("{}: {} upper fingers do not split into A B B A runs of finger pairs", self.name, self.upper_fingers)));
        }
        let upper_w = self.upper_w()?;
        check_size::<K>(&self.name, upper_w, self.upper_l, self.upper_fingers)?;
        if upper_w == lower.w {
            return Err(Error::Size(format!("{}: upper and lower fingers are both {upper_w} nm wide, so their pairs can't be told apart", self.name)));
        }

        let rail = self.rail();
        let mut cell = Cell::new(self.name.clone());
        let flavour = lower.flavour;
        let upper = Device::Mos(Mos::new(flavour, upper_w, self.upper_l, self.upper_fingers));
        let low = Device::Mos(Mos::new(flavour, lower.w, lower.l, lower.fingers));
        cell.add_device("xm1", upper, ["iout", "iin", "mid_out", rail]);
        cell.add_device("xm2", low, ["mid_out", "iin", rail, rail]);
        cell.add_device("xm3", upper, ["iin", "iin", "mid_in", rail]);
        cell.add_device("xm4", low, ["mid_in", "iin", rail, rail]);

        // The upper row's end dummies sit on the cascode sources, so they are in the netlist too.
        let dummies = |fingers: u32| Device::Mos(Mos::new(flavour, upper_w, self.upper_l, fingers));
        cell.add_device("xd1", dummies(4), ["mid_in", rail, "mid_in", rail]);
        cell.add_device("xd2", dummies(2), ["mid_out", rail, "mid_out", rail]);

        let slots = pattern(&lower.ratio, lower.fingers, Style::CommonCentroid).map_err(|error| Error::Place(format!("{}: {error}", self.name)))?;
        let half = self.upper_fingers / 2;
        let upper_row = vec![
            Island::run("mid_in", "iin", "iin", half)?,
            Island::run("mid_out", "iout", "iin", self.upper_fingers)?,
            Island::run("mid_in", "iin", "iin", half)?,
        ];
        let polarity = flavour.polarity();
        let plan = Plan {
            rows: vec![
                Row { polarity, w: lower.w, l: lower.l, islands: vec![Island::slots(&slots, &["mid_in", "mid_out"], &["iin", "iin"], rail)] },
                Row { polarity, w: upper_w, l: self.upper_l, islands: upper_row },
            ],
            pins: vec![("iin".into(), Direction::Input), ("iout".into(), Direction::Output), (rail.into(), Direction::Inout)],
            vss: "vss".into(),
            vdd: "vdd".into(),
        };
        draw(&mut cell, &plan).map_err(|error| Error::Place(format!("{}: {error}", self.name)))?;
        Ok(cell)
    }
}

/// The cascode mirrors of the library: NMOS 1:1 and PMOS 1:1.
///
/// The NMOS cell's upper devices are longer than the lower ones, because its output resistance
/// sets how far below the Mm-sized load the output may go. SG13G2's NMOS has the lower output
/// resistance, so its lower devices are longer too, at W/L 2 to keep the input voltage within
/// its row at slow_hot. SG13G2's upper fingers stay under 30 µm, so that every point of their
/// diffusion lies within 20 µm of the ring (LU.b).
pub fn catalogue<K: Kit>() -> Vec<CascodeMirror<K>> {
    let (mut nmos, upper_fingers, upper_l) = match K::NAME {
        "sg13g2" => (Matched::new(K::NMOS, 6000, 12000, 4, &[1, 1]), 36, 6000),
        _ => (Matched::new(K::NMOS, 1000, 1000, 4, &[1, 1]), 16, 3000),
    };
    nmos.style = Style::CommonCentroid;
    let mut pmos = Matched::new(K::PMOS, 2000, 1000, 4, &[1, 1]);
    pmos.style = Style::CommonCentroid;
    let pmos_l = pmos.l;
    vec![
        CascodeMirror::new("cascode_mirror_n1x1", nmos, upper_fingers, upper_l),
        CascodeMirror::new("cascode_mirror_p1x1", pmos, 16, pmos_l),
    ]
}

/// A catalogue cell's lower devices, as one device of `fingers` fingers.
pub fn lower_device<K: Kit>(name: &str) -> Option<Mos<K>> {
    catalogue::<K>().into_iter().find(|mirror| mirror.name == name).map(|mirror| Mos::new(mirror.lower.flavour, mirror.lower.w, mirror.lower.l, mirror.lower.fingers))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Polarity, Sg13g2, Sky130};

    #[test]
    fn thesis_ratio() {
        // the thesis's delta = 1.6 gives about three
        assert!((upper_ratio(1.6) - 2.640625).abs() < 1e-9);
        assert!((upper_ratio(0.25) - 25.0).abs() < 1e-9);
    }

    #[test]
    fn upper_width_follows_its_length() {
        let mut mirror = catalogue::<Sky130>().remove(0);
        mirror.upper_l = mirror.lower.l;
        let short = mirror.upper_w().unwrap();
        mirror.upper_l = 3 * mirror.lower.l;
        let long = mirror.upper_w().unwrap();
        assert!((long - 3 * short).abs() <= 10, "{short} nm at L, {long} nm at 3 L");

        let ratio = upper_ratio(delta::<Sky130>(Polarity::N, "typical").unwrap());
        let upper = long as f64 * mirror.upper_fingers as f64 / mirror.upper_l as f64;
        let lower = mirror.lower.w as f64 * mirror.lower.fingers as f64 / mirror.lower.l as f64;
        assert!((upper / lower / ratio - 1.0).abs() < 1e-3, "{upper} against {ratio} times {lower}");
    }

    #[test]
    fn lower_device_of_each_catalogue_cell() {
        let nmos = lower_device::<Sg13g2>("cascode_mirror_n1x1").unwrap();
        let entry = catalogue::<Sg13g2>().remove(0);
        assert_eq!((nmos.w, nmos.l, nmos.fingers), (entry.lower.w, entry.lower.l, entry.lower.fingers));
        assert!(lower_device::<Sky130>("cascode_mirror_p1x1").is_some());
        assert!(lower_device::<Sky130>("cascode_mirror_n1x4").is_none());
    }
}
