//! The netlist view: a `.subckt` with the kit's model names, total width and finger count, and a
//! MIM unit's top plate first.

use std::fmt::Write;

use crate::cell::Cell;
use crate::device::Device;
use crate::kit::Kit;

pub fn netlist<K: Kit>(cell: &Cell<K>) -> String {
    let mut text = String::new();
    let pins: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    writeln!(text, "* {} (written by lazymirror)", cell.name).unwrap();
    writeln!(text, ".subckt {} {}", cell.name, pins.join(" ")).unwrap();
    for instance in &cell.instances {
        match &instance.device {
            Device::Mos(mos) => writeln!(
                text,
                "{} {} {} w={} l={} {}={}",
                instance.name,
                instance.nets.join(" "),
                instance.device.model(),
                K::spice_length(mos.total_w()),
                K::spice_length(mos.l),
                K::FINGER_KEY,
                mos.fingers
            )
            .unwrap(),
            Device::Mim(mim) => {
                writeln!(text, "{} {} {} w={} l={}", instance.name, instance.nets.join(" "), K::MIM, K::spice_length(mim.w), K::spice_length(mim.l)).unwrap()
            }
        }
    }
    writeln!(text, ".ends {}", cell.name).unwrap();
    text
}
