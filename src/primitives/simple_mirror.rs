//! The simple current mirror of the thesis (section 2.3.1), with Iout/Iin = (W/L)2 / (W/L)1.

use super::Matched;
use crate::cell::Cell;
use crate::device::{Device, Mos};
use crate::draw::mirror::{draw, MirrorRow};
use crate::kit::{Kit, MosFlavour};
use crate::place::pattern;
use crate::Error;

/// Member 0 of `matched` is the diode-connected input M1 and member 1 the output M2,
/// so `ratio = [1, 4]` gives an output of four times the input.
#[derive(Clone, Debug)]
pub struct SimpleMirror<K: Kit> {
    pub name: String,
    pub matched: Matched<K>,
}

impl<K: Kit> SimpleMirror<K> {
    pub fn new(name: &str, matched: Matched<K>) -> SimpleMirror<K> {
        SimpleMirror { name: name.to_string(), matched }
    }

    pub fn rail(&self) -> &'static str {
        self.matched.rail()
    }

    /// The cell, with ports `iin iout` and the rail (`vss` or `vdd`).
    ///
    /// ```
    /// use lazymirror::kit::{Kit, Sky130};
    /// use lazymirror::primitives::{Matched, SimpleMirror};
    /// let mirror = SimpleMirror::new("m", Matched::<Sky130>::new(Sky130::NMOS, 2000, 1000, 2, &[1, 4]));
    /// let cell = mirror.build().unwrap();
    /// let text = lazymirror::write::spice::netlist(&cell);
    /// assert!(text.contains("xm2 iout iin vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8"));
    /// ```
    pub fn build(&self) -> Result<Cell<K>, Error> {
        let matched = &self.matched;
        matched.check(&self.name)?;
        if matched.ratio.len() != 2 {
            return Err(Error::Place(format!("{}: a simple mirror has two members, not {}", self.name, matched.ratio.len())));
        }
        let slots = pattern(&matched.ratio, matched.fingers, matched.style)
            .map_err(|error| Error::Place(format!("{}: {error}", self.name)))?;
        let rail = self.rail();
        let mut cell = Cell::new(self.name.clone());
        for (member, (name, drain)) in [("xm1", "iin"), ("xm2", "iout")].into_iter().enumerate() {
            let fingers = matched.fingers * matched.ratio[member];
            let device = Device::Mos(Mos::new(matched.flavour, matched.w, matched.l, fingers));
            cell.add_device(name, device, [drain, "iin", rail, rail]);
        }
        let row = MirrorRow {
            polarity: matched.flavour.polarity(),
            w: matched.w,
            l: matched.l,
            slots: &slots,
            input: "iin",
            output: "iout",
            rail,
        };
        draw(&mut cell, &row).map_err(|error| Error::Place(format!("{}: {error}", self.name)))?;
        Ok(cell)
    }
}

/// The simple mirrors of the library: NMOS 1:1, NMOS 1:4 with two-finger units, PMOS 1:1.
pub fn catalogue<K: Kit>() -> Vec<SimpleMirror<K>> {
    vec![
        SimpleMirror::new("simple_mirror_n1x1", Matched::new(K::NMOS, 2000, 1000, 4, &[1, 1])),
        SimpleMirror::new("simple_mirror_n1x4", Matched::new(K::NMOS, 2000, 1000, 2, &[1, 4])),
        SimpleMirror::new("simple_mirror_p1x1", Matched::new(K::PMOS, 5000, 1000, 8, &[1, 1])),
    ]
}
