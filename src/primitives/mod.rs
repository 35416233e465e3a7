//! The primitives, each described by a plain value and built into a `Cell<K>`.

pub mod cap_array;
pub mod cascode_mirror;
pub mod diff_pair;
pub mod regulated_mirror;
pub mod simple_mirror;

pub use cap_array::CapArray;
pub use cascode_mirror::CascodeMirror;
pub use diff_pair::DiffPair;
pub use regulated_mirror::RegulatedMirror;
pub use simple_mirror::SimpleMirror;

use crate::cell::Cell;
use crate::device::check_size;
use crate::kit::{Kit, MosFlavour, Polarity};
use crate::place::Style;
use crate::Error;

/// A matched group of one device flavour: finger size, fingers per unit, units per member.
#[derive(Clone, Debug, PartialEq)]
pub struct Matched<K: Kit> {
    pub flavour: K::Mos,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub ratio: Vec<u32>,
    pub style: Style,
}

impl<K: Kit> Matched<K> {
    pub fn new(flavour: K::Mos, w: i64, l: i64, fingers: u32, ratio: &[u32]) -> Matched<K> {
        Matched { flavour, w, l, fingers, ratio: ratio.to_vec(), style: Style::Interdigitated }
    }

    /// The body supply: `vss` for NMOS, `vdd` for PMOS.
    pub fn rail(&self) -> &'static str {
        match self.flavour.polarity() {
            Polarity::N => "vss",
            Polarity::P => "vdd",
        }
    }

    pub fn check(&self, what: &str) -> Result<(), Error> {
        check_size::<K>(what, self.w, self.l, self.fingers)
    }
}

/// Every cell that `lazymirror build` writes for a kit.
pub fn cells<K: Kit>() -> Result<Vec<Cell<K>>, Error> {
    let mut cells: Vec<Cell<K>> = simple_mirror::catalogue::<K>().iter().map(SimpleMirror::build).collect::<Result<_, _>>()?;
    for mirror in cascode_mirror::catalogue::<K>() {
        cells.push(mirror.build()?);
    }
    for mirror in regulated_mirror::catalogue::<K>() {
        cells.push(mirror.build()?);
    }
    for pair in diff_pair::catalogue::<K>() {
        cells.push(pair.build()?);
    }
    for array in cap_array::catalogue::<K>() {
        cells.push(array.build()?);
    }
    Ok(cells)
}
