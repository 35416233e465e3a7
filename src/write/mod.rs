//! One writer per view.

pub mod gds;
pub mod lef;
pub mod spice;

use std::path::Path;

use crate::cell::Cell;
use crate::kit::Kit;
use crate::Error;

/// Writes CELL.spice, CELL.gds and CELL.lef into `dir`.
pub fn all<K: Kit>(cell: &Cell<K>, dir: &Path) -> Result<(), Error> {
    let io = |view: &'static str| move |error: std::io::Error| Error::Write { cell: cell.name.clone(), view, reason: error.to_string() };
    std::fs::create_dir_all(dir).map_err(io("folder"))?;
    std::fs::write(dir.join(format!("{}.spice", cell.name)), spice::netlist(cell)).map_err(io("spice"))?;
    gds::library(cell)?
        .save(dir.join(format!("{}.gds", cell.name)))
        .map_err(|error| Error::Write { cell: cell.name.clone(), view: "gds", reason: format!("{error:?}") })?;
    std::fs::write(dir.join(format!("{}.lef", cell.name)), lef::text(cell)?).map_err(io("lef"))?;
    Ok(())
}
