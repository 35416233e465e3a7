//! The track-and-hold: its sizing from the square law fitted to each kit, and its netlist.

pub mod assembly;
pub mod kits;
pub mod sizing;
pub mod square;

use std::fmt::Write;

use crate::cell::Cell;
use crate::kit::{Kit, MosFlavour};
use crate::write::spice;
use crate::Error;

/// The memory device as the benches' diode-connected load: size parameters for the primitives'
/// benches and a subcircuit `mm_load d s` for the track-and-hold's.
pub fn mm_load<K: Kit>() -> Result<String, Error> {
    let table = sizing::table::<K>()?;
    let mm = sizing::sizes::<K>(&table)?.mm;
    let (w, l) = (K::spice_length(mm.total_w()), K::spice_length(mm.l));
    let model = mm.flavour.model();
    let mut text = String::new();
    writeln!(text, "* the memory device Mm as a diode-connected load (written by lazymirror build from the sizing module)").unwrap();
    writeln!(text, ".param mm_w={w} mm_l={l} mm_fingers={}", mm.fingers).unwrap();
    writeln!(text, ".subckt mm_load d s\nxmm d d s s {model} w={w} l={l} {}={}\n.ends mm_load", K::FINGER_KEY, mm.fingers).unwrap();
    Ok(text)
}

/// The block of kit `K` with every size from the sizing module and the kit's design.
pub fn cell<K: Kit>() -> Result<Cell<K>, Error> {
    let table = sizing::table::<K>()?;
    let sizes = sizing::sizes::<K>(&table)?;
    assembly::trackhold::<K>(&sizes)
}

/// The block's netlist as `lazymirror build` writes it.
pub fn netlist<K: Kit>() -> Result<String, Error> {
    Ok(spice::netlist(&cell::<K>()?))
}
