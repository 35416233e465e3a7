//! lazymirror draws matched-device layout primitives from typed descriptions and
//! writes the SPICE netlist, GDS and LEF of each cell from one [`cell::Cell`].

pub mod cell;
pub mod check;
pub mod device;
pub mod draw;
pub mod geom;
pub mod kit;
pub mod place;
pub mod primitives;
pub mod spice_read;
pub mod write;

use std::fmt;

/// Everything that stops a cell from being built or written.
#[derive(Debug)]
pub enum Error {
    Kit(String),
    Size(String),
    Place(String),
    Write { cell: String, view: &'static str, reason: String },
    Io(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Kit(reason) => write!(f, "kit: {reason}"),
            Error::Size(reason) => write!(f, "size: {reason}"),
            Error::Place(reason) => write!(f, "placement: {reason}"),
            Error::Write { cell, view, reason } => write!(f, "{cell}: {view}: {reason}"),
            Error::Io(reason) => write!(f, "{reason}"),
        }
    }
}

impl std::error::Error for Error {}
