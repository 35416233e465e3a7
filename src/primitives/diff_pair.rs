//! The differential pair: two matched devices on a common source `s`, NMOS or PMOS.

use super::Matched;
use crate::cell::{Cell, Direction};
use crate::device::{Device, Mos};
use crate::draw::rows::{draw, Island, Plan, Row};
use crate::kit::{Kit, MosFlavour};
use crate::place::{pattern, Style};
use crate::Error;

/// Member 0 of `matched` is M1 (`g1`, `d1`) and member 1 is M2 (`g2`, `d2`).
#[derive(Clone, Debug)]
pub struct DiffPair<K: Kit> {
    pub name: String,
    pub matched: Matched<K>,
}

impl<K: Kit> DiffPair<K> {
    pub fn new(name: &str, matched: Matched<K>) -> DiffPair<K> {
        DiffPair { name: name.to_string(), matched }
    }

    /// The body supply: `vss` for NMOS, `vdd` for PMOS.
    pub fn rail(&self) -> &'static str {
        self.matched.rail()
    }

    /// The cell, with ports `g1 g2 d1 d2 s` and the body supply.
    ///
    /// ```
    /// use lazymirror::kit::{Kit, Sky130};
    /// use lazymirror::place::Style;
    /// use lazymirror::primitives::{DiffPair, Matched};
    /// let mut matched = Matched::<Sky130>::new(Sky130::NMOS, 2000, 1000, 4, &[1, 1]);
    /// matched.style = Style::CommonCentroid;
    /// let cell = DiffPair::new("p", matched).build().unwrap();
    /// let text = lazymirror::write::spice::netlist(&cell);
    /// assert!(text.contains(".subckt p g1 g2 d1 d2 s vss"));
    /// assert!(text.contains("xd1 s vss s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2"));
    /// ```
    pub fn build(&self) -> Result<Cell<K>, Error> {
        let matched = &self.matched;
        matched.check(&self.name)?;
        if matched.ratio != [1, 1] {
            return Err(Error::Place(format!("{}: a differential pair is drawn 1:1 only, not {:?}", self.name, matched.ratio)));
        }
        let slots = pattern(&matched.ratio, matched.fingers, matched.style).map_err(|error| Error::Place(format!("{}: {error}", self.name)))?;

        let rail = self.rail();
        let mut cell = Cell::new(self.name.clone());
        let device = |fingers: u32| Device::Mos(Mos::new(matched.flavour, matched.w, matched.l, fingers));
        cell.add_device("xm1", device(matched.fingers), ["d1", "g1", "s", rail]);
        cell.add_device("xm2", device(matched.fingers), ["d2", "g2", "s", rail]);

        // The end dummies share their outer strips with the common source, so LVS sees them as devices.
        cell.add_device("xd1", device(2), ["s", rail, "s", rail]);

        let polarity = matched.flavour.polarity();
        let plan = Plan {
            rows: vec![Row { polarity, w: matched.w, l: matched.l, islands: vec![Island::slots(&slots, &["d1", "d2"], &["g1", "g2"], "s")] }],
            pins: vec![
                ("g1".into(), Direction::Input),
                ("g2".into(), Direction::Input),
                ("d1".into(), Direction::Output),
                ("d2".into(), Direction::Output),
                ("s".into(), Direction::Inout),
                (rail.into(), Direction::Inout),
            ],
            vss: "vss".into(),
            vdd: "vdd".into(),
        };
        draw(&mut cell, &plan).map_err(|error| Error::Place(format!("{}: {error}", self.name)))?;
        Ok(cell)
    }
}

/// The pairs of the library: NMOS and PMOS, each side 8 fingers of 2 um x 1 um in `D A B B A A B B A D`.
pub fn catalogue<K: Kit>() -> Vec<DiffPair<K>> {
    let side = |flavour: K::Mos| Matched { style: Style::CommonCentroid, ..Matched::new(flavour, 2000, 1000, 8, &[1, 1]) };
    vec![DiffPair::new("diff_pair_n", side(K::NMOS)), DiffPair::new("diff_pair_p", side(K::PMOS))]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Sg13g2, Sky130};
    use crate::write::spice::netlist;

    fn pair<K: Kit>(flavour: K::Mos, fingers: u32, ratio: &[u32]) -> DiffPair<K> {
        DiffPair::new("pair", Matched { style: Style::CommonCentroid, ..Matched::new(flavour, 2000, 1000, fingers, ratio) })
    }

    #[test]
    fn ports_and_devices() {
        let text = netlist(&pair::<Sky130>(Sky130::PMOS, 8, &[1, 1]).build().unwrap());
        assert!(text.contains(".subckt pair g1 g2 d1 d2 s vdd\n"), "{text}");
        assert!(text.contains("xm1 d1 g1 s vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8\n"), "{text}");
        assert!(text.contains("xm2 d2 g2 s vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8\n"), "{text}");
        assert!(text.contains("xd1 s vdd s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2\n"), "{text}");

        let text = netlist(&pair::<Sg13g2>(Sg13g2::NMOS, 4, &[1, 1]).build().unwrap());
        assert!(text.contains(".subckt pair g1 g2 d1 d2 s vss\n"), "{text}");
        assert!(text.contains("xm1 d1 g1 s vss sg13_lv_nmos w=8u l=1u ng=4\n"), "{text}");
        assert!(text.contains("xd1 s vss s vss sg13_lv_nmos w=4u l=1u ng=2\n"), "{text}");
    }

    #[test]
    fn refuses_other_ratios_and_odd_fingers() {
        assert!(pair::<Sky130>(Sky130::NMOS, 8, &[1, 2]).build().is_err());
        assert!(pair::<Sky130>(Sky130::NMOS, 8, &[1]).build().is_err());
        assert!(pair::<Sky130>(Sky130::NMOS, 3, &[1, 1]).build().is_err());
        assert!(pair::<Sg13g2>(Sg13g2::NMOS, 2, &[1, 1]).build().is_err());
    }
}
