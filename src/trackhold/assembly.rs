//! The track-and-hold as one `Cell<K>`: the memory cell with its T-switch and bootstrap loops, the
//! input and cascode steering, the output mirror with its loop amplifier, the bias branches and the
//! non-overlap clocks. Every element is a kit device, and every size comes from a [`Design`].

use std::collections::BTreeMap;

use crate::cell::{Cell, Direction, PinUse};
use crate::device::{check_size, Device, Mim, Mos};
use crate::kit::Kit;
use crate::Error;

/// The ports, in the order every view gives them.
pub const PORTS: [&str; 7] = ["iin", "iout", "ibias", "trk", "vdd", "vddck", "vss"];

/// A MOS size: total width and length in nm, and the finger count.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Size {
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
}

impl Size {
    /// A size from the total width and the length in um.
    pub fn um(w: f64, l: f64, fingers: u32) -> Size {
        Size { w: (w * 1000.0).round() as i64, l: (l * 1000.0).round() as i64, fingers }
    }
}

/// Every size of one kit's block, by role. MIM roles give the two sides of a square or oblong plate.
#[derive(Clone, Debug, Default)]
pub struct Design {
    pub mos: BTreeMap<&'static str, Size>,
    pub mim: BTreeMap<&'static str, (i64, i64)>,
}

impl Design {
    pub fn mos(&self, role: &str) -> Result<Size, Error> {
        self.mos.get(role).copied().ok_or_else(|| Error::Size(format!("trackhold: no size for {role}")))
    }

    pub fn mim(&self, role: &str) -> Result<(i64, i64), Error> {
        self.mim.get(role).copied().ok_or_else(|| Error::Size(format!("trackhold: no plate for {role}")))
    }
}

/// The cell being written, with the design its sizes come from.
pub struct Netlist<'a, K: Kit> {
    pub cell: Cell<K>,
    design: &'a Design,
}

impl<'a, K: Kit> Netlist<'a, K> {
    pub fn new(name: &str, design: &'a Design) -> Netlist<'a, K> {
        let mut cell = Cell::new(name);
        for port in PORTS {
            let (use_, direction) = match port {
                "vdd" | "vddck" => (PinUse::Power, Direction::Inout),
                "vss" => (PinUse::Ground, Direction::Inout),
                "iout" => (PinUse::Signal, Direction::Output),
                _ => (PinUse::Signal, Direction::Input),
            };
            cell.add_pin(port, use_, direction, Vec::new());
        }
        Netlist { cell, design }
    }

    fn mos(&mut self, name: &str, flavour: K::Mos, nets: [&str; 4], role: &str) -> Result<(), Error> {
        let size = self.design.mos(role)?;
        if size.fingers == 0 || size.w % size.fingers as i64 != 0 {
            return Err(Error::Size(format!("trackhold {name}: {} nm does not split into {} fingers", size.w, size.fingers)));
        }
        let finger = size.w / size.fingers as i64;
        check_size::<K>(&format!("trackhold {name} ({role})"), finger, size.l, size.fingers)?;
        self.cell.add_device(name, Device::Mos(Mos::new(flavour, finger, size.l, size.fingers)), nets);
        Ok(())
    }

    /// An NMOS: drain, gate, source, body.
    pub fn nmos(&mut self, name: &str, nets: [&str; 4], role: &str) -> Result<(), Error> {
        self.mos(name, K::NMOS, nets, role)
    }

    /// A PMOS: drain, gate, source, body.
    pub fn pmos(&mut self, name: &str, nets: [&str; 4], role: &str) -> Result<(), Error> {
        self.mos(name, K::PMOS, nets, role)
    }

    /// A MIM capacitor, top plate first.
    pub fn mim(&mut self, name: &str, top: &str, bottom: &str, role: &str) -> Result<(), Error> {
        let (w, l) = self.design.mim(role)?;
        self.cell.add_device(name, Device::Mim(Mim::new(w, l)), [top, bottom]);
        Ok(())
    }

    /// A static inverter on the clock supply.
    pub fn inverter(&mut self, name: &str, input: &str, output: &str, n: &str, p: &str) -> Result<(), Error> {
        self.nmos(&format!("x{name}n"), [output, input, "vss", "vss"], n)?;
        self.pmos(&format!("x{name}p"), [output, input, "vddck", "vddck"], p)
    }
}
