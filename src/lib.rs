//! lazymirror draws matched-device layout primitives from typed descriptions and
//! writes the SPICE netlist, GDS and LEF of each cell from one [`cell::Cell`].

pub mod cell;
pub mod check;
pub mod device;
pub mod draw;
pub mod fit;
pub mod geom;
pub mod kit;
pub mod ngspice;
pub mod place;
pub mod primitives;
pub mod spice_read;
pub mod trackhold;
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
    Ngspice(String),
    Fit(String),
    Table(String),
    Square(String),
    Sizing(String),
}

impl Error {
    /// The same error with `context` ahead of its reason.
    pub fn within(self, context: &str) -> Error {
        match self {
            Error::Kit(reason) => Error::Kit(format!("{context}: {reason}")),
            Error::Size(reason) => Error::Size(format!("{context}: {reason}")),
            Error::Place(reason) => Error::Place(format!("{context}: {reason}")),
            Error::Io(reason) => Error::Io(format!("{context}: {reason}")),
            Error::Ngspice(reason) => Error::Ngspice(format!("{context}: {reason}")),
            Error::Fit(reason) => Error::Fit(format!("{context}: {reason}")),
            Error::Table(reason) => Error::Table(format!("{context}: {reason}")),
            Error::Square(reason) => Error::Square(format!("{context}: {reason}")),
            Error::Sizing(reason) => Error::Sizing(format!("{context}: {reason}")),
            Error::Write { cell, view, reason } => Error::Write { cell, view, reason: format!("{context}: {reason}") },
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Kit(reason) => write!(f, "kit: {reason}"),
            Error::Size(reason) => write!(f, "size: {reason}"),
            Error::Place(reason) => write!(f, "placement: {reason}"),
            Error::Write { cell, view, reason } => write!(f, "{cell}: {view}: {reason}"),
            Error::Io(reason) => write!(f, "{reason}"),
            Error::Ngspice(reason) => write!(f, "ngspice: {reason}"),
            Error::Fit(reason) => write!(f, "body-effect fit: {reason}"),
            Error::Table(reason) => write!(f, "delta table: {reason}"),
            Error::Square(reason) => write!(f, "square-law fit: {reason}"),
            Error::Sizing(reason) => write!(f, "sizing: {reason}"),
        }
    }
}

impl std::error::Error for Error {}
