//! The regulated-cascode current mirror with active feedback, after the survey's section 2.4
//! (Fig. 5b).
//!
//! M1 is the diode-connected input and M2 the output device, whose drain `mid` is held by the
//! amplifier MK driving the gate of the cascode follower M3. MA copies the input at 1/κ into
//! the PMOS pair MB and MC, which returns it as MK's current I_K = I_IN/κ. MA and MK are 1/κ
//! of M1, so V_GS(MK) = V_GS(M1) and M2 works at M1's drain voltage.

use super::Matched;
use crate::cell::{Cell, Direction};
use crate::device::{check_size, Device, Mos};
use crate::draw::rows::{draw, Island, Plan, Row};
use crate::kit::{Kit, MosFlavour, Polarity};
use crate::place::{pattern, Style};
use crate::Error;

/// `mirror` holds M1 and M2 (1:1), `kappa` divides their fingers for MA and MK, `cascode`
/// is M3's finger count at the mirror's finger size, and `pair` is MB and MC.
#[derive(Clone, Debug)]
pub struct RegulatedMirror<K: Kit> {
    pub name: String,
    pub mirror: Matched<K>,
    pub kappa: u32,
    pub cascode: u32,
    pub pair: Matched<K>,
}

impl<K: Kit> RegulatedMirror<K> {
    /// The cell, with ports `iin iout vdd vss`.
    pub fn build(&self) -> Result<Cell<K>, Error> {
        let (mirror, pair) = (&self.mirror, &self.pair);
        mirror.check(&self.name)?;
        pair.check(&self.name)?;
        if mirror.flavour.polarity() != Polarity::N || pair.flavour.polarity() != Polarity::P {
            return Err(Error::Place(format!("{}: the regulated mirror is drawn with an NMOS mirror and a PMOS pair", self.name)));
        }
        if mirror.ratio != [1, 1] || pair.ratio != [1, 1] {
            return Err(Error::Place(format!("{}: the mirror and the pair are 1:1", self.name)));
        }
        if self.kappa < 2 || mirror.fingers % self.kappa != 0 || (mirror.fingers / self.kappa) % 2 != 0 {
            return Err(Error::Place(format!(
                "{}: kappa = {} must leave MA and MK an even finger count of the {} of M1",
                self.name, self.kappa, mirror.fingers
            )));
        }
        check_size::<K>(&self.name, mirror.w, mirror.l, self.cascode)?;

        let mut cell = Cell::new(self.name.clone());
        let nmos = |fingers: u32| Device::Mos(Mos::new(mirror.flavour, mirror.w, mirror.l, fingers));
        let pmos = Device::Mos(Mos::new(pair.flavour, pair.w, pair.l, pair.fingers));
        let small = mirror.fingers / self.kappa;
        cell.add_device("xm1", nmos(mirror.fingers), ["iin", "iin", "vss", "vss"]);
        cell.add_device("xm2", nmos(mirror.fingers), ["mid", "iin", "vss", "vss"]);
        cell.add_device("xm3", nmos(self.cascode), ["iout", "reg", "mid", "vss"]);
        cell.add_device("xmk", nmos(small), ["reg", "mid", "vss", "vss"]);
        cell.add_device("xma", nmos(small), ["kbias", "iin", "vss", "vss"]);
        cell.add_device("xmb", pmos, ["kbias", "kbias", "vdd", "vdd"]);
        cell.add_device("xmc", pmos, ["reg", "kbias", "vdd", "vdd"]);
        // M3's end dummies sit on its source, so they are in the netlist too
        cell.add_device("xd1", nmos(2), ["mid", "vss", "mid", "vss"]);

        // M1, M2 and MA share one row about one centre, with MA's pair in the middle
        let place = |ratio: &[u32], fingers: u32, style: Style| {
            pattern(ratio, fingers, style).map_err(|error| Error::Place(format!("{}: {error}", self.name)))
        };
        let input = place(&[self.kappa, self.kappa, 1], small, Style::Interdigitated)?;
        let amplifier = place(&[1], small, Style::Interdigitated)?;
        let sources = place(&pair.ratio, pair.fingers, Style::CommonCentroid)?;
        let row = |w: i64, l: i64, polarity: Polarity, islands: Vec<Island>| Row { polarity, w, l, islands };
        let plan = Plan {
            rows: vec![
                row(mirror.w, mirror.l, Polarity::N, vec![Island::slots(&input, &["iin", "mid", "kbias"], &["iin"; 3], "vss")]),
                row(mirror.w, mirror.l, Polarity::N, vec![Island::slots(&amplifier, &["reg"], &["mid"], "vss")]),
                row(mirror.w, mirror.l, Polarity::N, vec![Island::run("mid", "iout", "reg", self.cascode)?]),
                row(pair.w, pair.l, Polarity::P, vec![Island::slots(&sources, &["kbias", "reg"], &["kbias"; 2], "vdd")]),
            ],
            pins: vec![
                ("iin".into(), Direction::Input),
                ("iout".into(), Direction::Output),
                ("vdd".into(), Direction::Inout),
                ("vss".into(), Direction::Inout),
            ],
            vss: "vss".into(),
            vdd: "vdd".into(),
        };
        draw(&mut cell, &plan).map_err(|error| Error::Place(format!("{}: {error}", self.name)))?;
        Ok(cell)
    }
}

/// The regulated mirror of the library: NMOS 1:1 with κ = 4.
pub fn catalogue<K: Kit>() -> Vec<RegulatedMirror<K>> {
    vec![RegulatedMirror {
        name: "regulated_mirror_n1x1".into(),
        mirror: Matched::new(K::NMOS, 2000, 1000, 8, &[1, 1]),
        kappa: 4,
        cascode: 8,
        pair: Matched::new(K::PMOS, 1000, 1000, 4, &[1, 1]),
    }]
}
