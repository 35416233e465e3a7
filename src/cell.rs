//! The cell object that every writer reads: devices with their nets, drawn shapes and the ordered pins.

use std::marker::PhantomData;

use crate::device::Device;
use crate::geom::Rect;
use crate::kit::{Kit, Layer};

/// A device and the nets on its terminals (drain, gate, source, body for MOS).
#[derive(Clone, Debug)]
pub struct Instance<K: Kit> {
    pub name: String,
    pub device: Device<K>,
    pub nets: Vec<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// A port, with the metal that carries it. The first shape gets the label.
#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub use_: PinUse,
    pub direction: Direction,
    pub shapes: Vec<(&'static str, Rect)>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// One cell of kit `K`: the netlist view, the layout view and the pin list.
///
/// A device of another kit can't be placed in it:
///
/// ```
/// use lazymirror::cell::Cell;
/// use lazymirror::device::{Device, Mos};
/// use lazymirror::kit::{sky130, Sky130};
/// let mut cell = Cell::<Sky130>::new("same_kit");
/// let device = Device::Mos(Mos::<Sky130>::new(sky130::Mos::Nfet01v8, 1000, 500, 2));
/// cell.add_device("m1", device, ["d", "g", "s", "b"]);
/// ```
///
/// ```compile_fail
/// use lazymirror::cell::Cell;
/// use lazymirror::device::{Device, Mos};
/// use lazymirror::kit::{sg13g2, Sg13g2, Sky130};
/// let mut cell = Cell::<Sky130>::new("mixed_kits");
/// let device = Device::Mos(Mos::<Sg13g2>::new(sg13g2::Mos::LvNmos, 1000, 500, 2));
/// cell.add_device("m1", device, ["d", "g", "s", "b"]);
/// ```
///
/// ```compile_fail
/// use lazymirror::cell::Cell;
/// use lazymirror::device::{Device, Mos};
/// use lazymirror::kit::{sky130, Sg13g2, Sky130};
/// let mut cell = Cell::<Sg13g2>::new("mixed_kits");
/// let device = Device::Mos(Mos::<Sky130>::new(sky130::Mos::Nfet01v8, 1000, 500, 2));
/// cell.add_device("m1", device, ["d", "g", "s", "b"]);
/// ```
///
/// A flavour of one kit can't make a device of the other either:
///
/// ```compile_fail
/// use lazymirror::device::Mos;
/// use lazymirror::kit::{sg13g2, Sky130};
/// let device = Mos::<Sky130>::new(sg13g2::Mos::LvPmos, 1000, 500, 2);
/// ```
#[derive(Clone, Debug)]
pub struct Cell<K: Kit> {
    pub name: String,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance<K>>,
    pub shapes: Vec<Shape>,
    kit: PhantomData<K>,
}

impl<K: Kit> Cell<K> {
    pub fn new(name: impl Into<String>) -> Cell<K> {
        Cell { name: name.into(), pins: Vec::new(), instances: Vec::new(), shapes: Vec::new(), kit: PhantomData }
    }

    pub fn add_device<const N: usize>(&mut self, name: &str, device: Device<K>, nets: [&str; N]) {
        self.instances.push(Instance { name: name.to_string(), device, nets: nets.iter().map(|net| net.to_string()).collect() });
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_pin(&mut self, name: &str, use_: PinUse, direction: Direction, shapes: Vec<(&'static str, Rect)>) {
        self.pins.push(Pin { name: name.to_string(), use_, direction, shapes });
    }

    /// The extent of every drawn shape.
    pub fn bbox(&self) -> Option<Rect> {
        Rect::bounding(self.shapes.iter().map(|shape| shape.rect))
    }

    /// Moves every shape and pin by (dx, dy).
    pub fn shift(&mut self, dx: i64, dy: i64) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for pin in &mut self.pins {
            for (_, rect) in &mut pin.shapes {
                *rect = rect.shift(dx, dy);
            }
        }
    }
}
