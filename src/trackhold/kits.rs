//! Each kit's own part of the track-and-hold: the sizes the sizing module does not set, the
//! loop amplifier, the bias branches and the clocks.

use crate::kit::Kit;
use crate::trackhold::assembly::{Choices, Design, Netlist};
use crate::Error;

pub const SKY130_CHOICES: Choices = Choices { dummy_clocks: ("steerb", "steer"), dump_cascode_gate: "vbc", midpoint_gate: false };
pub const SG13G2_CHOICES: Choices = Choices { dummy_clocks: ("sampb", "samp"), dump_cascode_gate: "vbc", midpoint_gate: true };

pub fn sky130_design() -> Design {
    Design::default()
}

pub fn sg13g2_design() -> Design {
    Design::default()
}

pub fn sky130_rest<K: Kit>(_net: &mut Netlist<K>) -> Result<(), Error> {
    Ok(())
}

pub fn sg13g2_rest<K: Kit>(_net: &mut Netlist<K>) -> Result<(), Error> {
    Ok(())
}
