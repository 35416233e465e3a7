//! The track-and-hold as one `Cell<K>`: the memory cell with its T-switch and bootstrap loops, the
//! input and cascode steering, the output mirror with its loop amplifier, the bias branches and the
//! non-overlap clocks. Every element is a kit device, and every size comes from a [`Design`].

use std::collections::BTreeMap;

use crate::cell::{Cell, Direction, PinUse};
use crate::device::{check_size, Device, Mim, Mos};
use crate::kit::Kit;
use crate::trackhold::kits;
use crate::trackhold::sizing::Sizes;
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

/// Where the kits' designs differ inside the shared part.
#[derive(Clone, Copy, Debug)]
pub struct Choices {
    /// The gate net of the input dump's cascode.
    pub dump_cascode_gate: &'static str,
    /// The midpoint switch as a transmission gate rather than an NMOS alone.
    pub midpoint_gate: bool,
}

/// The memory cell, its T-switch and bootstrap loop, the input steering and dump, and the output
/// mirror.
pub fn core<K: Kit>(net: &mut Netlist<K>, choices: &Choices) -> Result<(), Error> {
    // memory cell
    net.pmos("xmm", ["md", "hn", "vdd", "vdd"], "mm")?;
    net.pmos("xmc", ["cn", "vbc", "md", "vdd"], "mc")?;
    net.pmos("xmk", ["mkd", "hn", "vdd", "vdd"], "mm")?;
    net.pmos("xmkc", ["kd", "vbc", "mkd", "vdd"], "mc")?;
    net.pmos("xmr", ["mrd", "vrep", "vdd", "vdd"], "mr")?;
    net.pmos("xmrc", ["vrep", "vbc", "mrd", "vdd"], "mrc")?;
    net.mim("xch", "hn", "vdd", "hold")?;

    // T-switch in its own p-well on the midpoint
    net.nmos("xs1", ["hn", "bg", "mid", "mid"], "s1")?;
    net.nmos("xs1b", ["mid", "bg", "cn", "mid"], "s1b")?;
    net.nmos("xsd", ["hn", "dg", "hn", "mid"], "dummy")?;
    net.nmos("xsm", ["mid", "steerb", "vrep", "vss"], "midpoint")?;
    if choices.midpoint_gate {
        net.pmos("xsmp", ["mid", "steer", "vrep", "vdd"], "midpoint_p")?;
    }

    // main bootstrap, referred to the cell node
    net.mim("xcb", "bt", "bb", "boot")?;
    net.pmos("xbch", ["bt", "bg", "vdd", "bt"], "charge")?;
    net.nmos("xbbn", ["bb", "sampb", "vss", "vss"], "bottom_n")?;
    net.pmos("xbbp", ["bb", "samp", "vss", "vdd"], "bottom_p")?;
    net.nmos("xbtn", ["bb", "samp", "cn", "vss"], "bottom_n")?;
    net.pmos("xbtp", ["bb", "sampb", "cn", "vdd"], "bottom_p")?;
    net.pmos("xbtg", ["bg", "pg", "bt", "bt"], "top_gate")?;
    net.pmos("xbpu", ["pg", "samp", "vdd", "vdd"], "pull_up")?;
    net.nmos("xbpg", ["pg", "samp", "bb", "vss"], "pull_bottom")?;
    net.nmos("xbpd", ["bpd", "sampb", "vss", "vss"], "pull_down")?;
    net.nmos("xbpc", ["bg", "vdd", "bpd", "bpd"], "pull_cascode")?;

    // input steering and dump
    net.nmos("xin_n", ["iin", "steer", "cn", "vss"], "input_n")?;
    net.pmos("xin_p", ["iin", "steerb", "cn", "vdd"], "input_p")?;
    net.nmos("xdu_n", ["iin", "steerb", "dn", "vss"], "input_n")?;
    net.pmos("xdu_p", ["iin", "steer", "dn", "vdd"], "input_p")?;
    net.pmos("xdm", ["dmd", "dn", "vdd", "vdd"], "dump")?;
    net.pmos("xdmc", ["dn", choices.dump_cascode_gate, "dmd", "vdd"], "dump_cascode")?;

    // output mirror
    net.nmos("xmi", ["x", "g", "vss", "vss"], "mi")?;
    net.nmos("xmo", ["y", "g", "vss", "vss"], "mi")?;
    net.nmos("xmo2", ["y2", "g", "vss", "vss"], "mo2")?;
    net.nmos("xmd", ["yd", "g", "vss", "vss"], "md")?;
    net.nmos("xmca", ["cn", "cga", "x", "vss"], "cascode")?;
    net.nmos("xmcb", ["kd", "cgb", "x", "vss"], "cascode")?;
    net.nmos("xmoc", ["iout", "vb", "y", "vss"], "cascode")?;
    net.nmos("xmo2c", ["vrep", "vb", "y2", "vss"], "cascode_eighth")?;
    net.nmos("xmcd", ["kd", "cgd", "yd", "vss"], "cascode")
}

/// The block of kit `K`: the memory cell, its replica, the hold capacitor and the output mirror's
/// lower devices from the sizing module, and the kit's own choices for the rest. The sampling
/// switch, its dummy and the NMOS cascodes are the kit's simulated trims, not the module's sizes.
pub fn trackhold<K: Kit>(sizes: &Sizes<K>) -> Result<Cell<K>, Error> {
    let mut design = match K::NAME {
        "sky130" => kits::sky130_design(),
        _ => kits::sg13g2_design(),
    };
    let mos = |mos: &Mos<K>| Size { w: mos.total_w(), l: mos.l, fingers: mos.fingers };
    for (role, device) in [("mm", &sizes.mm), ("mc", &sizes.mc), ("mr", &sizes.mr), ("mrc", &sizes.mrc), ("mi", &sizes.mi), ("mo2", &sizes.mo2)] {
        design.mos.insert(role, mos(device));
    }
    design.mim.insert("hold", (sizes.hold.w, sizes.hold.l));

    let mut net = Netlist::<K>::new("trackhold", &design);
    let choices = match K::NAME {
        "sky130" => kits::SKY130_CHOICES,
        _ => kits::SG13G2_CHOICES,
    };
    core(&mut net, &choices)?;
    match K::NAME {
        "sky130" => kits::sky130_rest(&mut net)?,
        _ => kits::sg13g2_rest(&mut net)?,
    }
    Ok(net.cell)
}
