//! The track-and-hold: its sizing from the square law fitted to each kit.

pub mod sizing;
pub mod square;
