//! The three written views, read back into plain geometry, pins and devices.

use std::collections::HashMap;
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint};
use lef21::{LefLibrary, LefPinUse};

use super::CheckError;
use crate::geom::Rect;
use crate::kit::{Kit, Layer, LayerMap, MosFlavour, Polarity};
use crate::spice_read;

/// A pin label on a routing layer's label purpose.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Label {
    pub text: String,
    pub layer: &'static str,
    pub drawing: Layer,
    pub x: i64,
    pub y: i64,
}

/// The top cell of the GDS: rectangles by layer and the pin labels.
pub struct Layout {
    pub shapes: HashMap<Layer, Vec<Rect>>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn rects(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map(Vec::as_slice).unwrap_or(&[])
    }
}

pub struct AbstractPin {
    pub name: String,
    pub supply: bool,
}

/// The LEF macro of the cell, as far as the check needs it.
pub struct Abstract {
    pub pins: Vec<AbstractPin>,
}

#[derive(Clone, Debug)]
pub struct MosDevice {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub polarity: Polarity,
    /// Total width of every finger, in nm.
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
}

/// A MIM unit capacitor of the netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct MimDevice {
    pub name: String,
    pub top: String,
    pub bottom: String,
    pub w: i64,
    pub l: i64,
}

pub struct Netlist {
    pub pins: Vec<String>,
    pub devices: Vec<MosDevice>,
    pub caps: Vec<MimDevice>,
}

fn read_bytes(path: &Path, cell: &str) -> Result<Vec<u8>, CheckError> {
    std::fs::read(path).map_err(|error| match error.kind() {
        std::io::ErrorKind::NotFound => CheckError::Missing { cell: cell.to_string(), file: path.to_path_buf() },
        _ => CheckError::Unreadable { cell: cell.to_string(), file: path.to_path_buf(), reason: error.to_string() },
    })
}

fn garbled(path: &Path, cell: &str, reason: impl Into<String>) -> CheckError {
    CheckError::Garbled { cell: cell.to_string(), file: path.to_path_buf(), reason: reason.into() }
}

pub fn read_layout(path: &Path, cell: &str, layers: &LayerMap) -> Result<Layout, CheckError> {
    let bytes = read_bytes(path, cell)?;

    // gds21 0.2 can index out of bounds on some broken records, so a panic is one more way to be garbled
    let library = match catch_unwind(AssertUnwindSafe(|| GdsLibrary::from_bytes(bytes))) {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => return Err(garbled(path, cell, format!("GDS reader: {error}"))),
        Err(_) => return Err(garbled(path, cell, "the GDS reader stopped on a broken record")),
    };

    // gds21 0.2 returns the first UNITS number divided by the second as the user unit
    let units = &library.units;
    let close = |value: f64, wanted: f64| ((value - wanted) / wanted).abs() < 1e-6;
    if !close(units.db_unit(), 1e-9) || !close(units.user_unit(), 1e-3 / 1e-9) {
        return Err(garbled(path, cell, format!("library units {units:?}, expected 1 nm database units and 1e-3 user units")));
    }

    let names: Vec<&str> = library.structs.iter().map(|strukt| strukt.name.as_str()).collect();
    let top = match library.structs.iter().filter(|strukt| strukt.name == cell).count() {
        0 => return Err(garbled(path, cell, format!("no structure {cell} (the library holds {names:?})"))),
        1 if library.structs.len() == 1 => &library.structs[0],
        _ => return Err(garbled(path, cell, format!("expected {cell} as the only structure, found {names:?}"))),
    };

    let mut shapes: HashMap<Layer, Vec<Rect>> = HashMap::new();
    let mut labels = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let layer = (boundary.layer, boundary.datatype);
                let rect = rectangle(&boundary.xy).ok_or_else(|| {
                    let points: Vec<(i32, i32)> = boundary.xy.iter().map(|point| (point.x, point.y)).collect();
                    garbled(path, cell, format!("boundary on {}/{} is not a rectangle: {points:?}", layer.0, layer.1))
                })?;
                shapes.entry(layer).or_default().push(rect);
            }
            GdsElement::GdsTextElem(text) => {
                let layer = (text.layer, text.texttype);
                if let Some(routing) = layers.routing.iter().find(|routing| routing.label == layer) {
                    labels.push(Label {
                        text: text.string.clone(),
                        layer: routing.name,
                        drawing: routing.drawing,
                        x: text.xy.x as i64,
                        y: text.xy.y as i64,
                    });
                }
            }
            GdsElement::GdsStructRef(reference) => {
                return Err(garbled(path, cell, format!("the top cell is not flat, it references {}", reference.name)));
            }
            GdsElement::GdsArrayRef(reference) => {
                return Err(garbled(path, cell, format!("the top cell is not flat, it holds an array of {}", reference.name)));
            }
            other => return Err(garbled(path, cell, format!("unsupported element ({}) in the top cell", element_kind(other)))),
        }
    }

    // sorted so that the verdict does not depend on the order of shapes in the file
    for rects in shapes.values_mut() {
        rects.sort();
    }
    labels.sort();
    Ok(Layout { shapes, labels })
}

fn element_kind(element: &GdsElement) -> &'static str {
    match element {
        GdsElement::GdsBoundary(_) => "boundary",
        GdsElement::GdsPath(_) => "path",
        GdsElement::GdsStructRef(_) => "reference",
        GdsElement::GdsArrayRef(_) => "array reference",
        GdsElement::GdsTextElem(_) => "text",
        GdsElement::GdsNode(_) => "node",
        GdsElement::GdsBox(_) => "box",
    }
}

/// A closed five-point boundary whose edges alternate between horizontal and vertical.
fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let first_horizontal = points[0].y == points[1].y;
    for (index, pair) in points.windows(2).enumerate() {
        let horizontal = pair[0].y == pair[1].y;
        let vertical = pair[0].x == pair[1].x;
        if horizontal == vertical || horizontal != (first_horizontal == (index % 2 == 0)) {
            return None;
        }
    }
    Some(Rect::new(points[0].x as i64, points[0].y as i64, points[2].x as i64, points[2].y as i64))
}

pub fn read_abstract(path: &Path, cell: &str) -> Result<Abstract, CheckError> {
    let bytes = read_bytes(path, cell)?;
    if std::str::from_utf8(&bytes).is_err() {
        return Err(garbled(path, cell, "not UTF-8 text"));
    }

    let library = match catch_unwind(AssertUnwindSafe(|| LefLibrary::open(path))) {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => return Err(garbled(path, cell, format!("LEF reader: {error:?}"))),
        Err(_) => return Err(garbled(path, cell, "the LEF reader stopped on a broken token")),
    };
    let found: Vec<&lef21::LefMacro> = library.macros.iter().filter(|lef_macro| lef_macro.name == cell).collect();
    let lef_macro = match found.as_slice() {
        [one] => one,
        [] => return Err(garbled(path, cell, format!("no MACRO {cell}"))),
        _ => return Err(garbled(path, cell, format!("{} macros named {cell}", found.len()))),
    };

    let pins = lef_macro
        .pins
        .iter()
        .map(|pin| AbstractPin { name: pin.name.clone(), supply: matches!(pin.use_, Some(LefPinUse::Power) | Some(LefPinUse::Ground)) })
        .collect();
    Ok(Abstract { pins })
}

pub fn read_netlist<K: Kit>(path: &Path, cell: &str) -> Result<Netlist, CheckError> {
    let bytes = read_bytes(path, cell)?;
    let text = String::from_utf8(bytes).map_err(|_| garbled(path, cell, "not UTF-8 text"))?;
    let deck = spice_read::parse(&text).map_err(|error| garbled(path, cell, error.to_string()))?;
    let subckt = deck.subckt(cell).ok_or_else(|| garbled(path, cell, format!("no .subckt {cell}")))?;

    let mut devices = Vec::new();
    let mut caps = Vec::new();
    for instance in &subckt.instances {
        let fail = |reason: String| garbled(path, cell, format!("line {}: {}: {reason}", instance.line, instance.name));
        let length = |key: &str, value: &str| K::parse_spice_length(value).filter(|nm| *nm > 0).ok_or_else(|| fail(format!("{key}={value} is not a length")));
        let missing = |key: &str| fail(format!("no {key}="));

        // MIM units
        if instance.model.eq_ignore_ascii_case(K::MIM) {
            let [top, bottom] = instance.nets.as_slice() else {
                return Err(fail(format!("{} nets, a MIM capacitor has its top and bottom plates", instance.nets.len())));
            };
            let (mut w, mut l) = (None, None);
            for (key, value) in &instance.params {
                match key.as_str() {
                    "w" => w = Some(length(key, value)?),
                    "l" => l = Some(length(key, value)?),
                    _ => return Err(fail(format!("unknown parameter {key}={value}"))),
                }
            }
            caps.push(MimDevice {
                name: instance.name.clone(),
                top: top.clone(),
                bottom: bottom.clone(),
                w: w.ok_or_else(|| missing("w"))?,
                l: l.ok_or_else(|| missing("l"))?,
            });
            continue;
        }

        let flavour = [K::NMOS, K::PMOS].into_iter().find(|flavour| flavour.model().eq_ignore_ascii_case(&instance.model));
        let [drain, gate, source, body] = instance.nets.as_slice() else {
            let unknown = if flavour.is_none() { format!(" and the unknown model {}", instance.model) } else { String::new() };
            return Err(fail(format!("{} nets{unknown}, a MOS device has drain, gate, source and body", instance.nets.len())));
        };
        let Some(flavour) = flavour else {
            return Err(fail(format!(
                "unknown model {} (the {} models are {}, {} and {})",
                instance.model,
                K::NAME,
                K::NMOS.model(),
                K::PMOS.model(),
                K::MIM
            )));
        };

        let (mut w, mut l, mut fingers) = (None, None, None);
        for (key, value) in &instance.params {
            match key.as_str() {
                "w" => w = Some(length(key, value)?),
                "l" => l = Some(length(key, value)?),
                finger_key if finger_key == K::FINGER_KEY => {
                    let count = value.parse::<u32>().ok().filter(|count| *count > 0);
                    fingers = Some(count.ok_or_else(|| fail(format!("{key}={value} is not a finger count")))?);
                }
                _ => return Err(fail(format!("unknown parameter {key}={value}"))),
            }
        }
        devices.push(MosDevice {
            name: instance.name.clone(),
            drain: drain.clone(),
            gate: gate.clone(),
            source: source.clone(),
            body: body.clone(),
            polarity: flavour.polarity(),
            w: w.ok_or_else(|| missing("w"))?,
            l: l.ok_or_else(|| missing("l"))?,
            fingers: fingers.ok_or_else(|| missing(K::FINGER_KEY))?,
        });
    }
    Ok(Netlist { pins: subckt.pins.clone(), devices, caps })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangles_only() {
        let square = GdsPoint::vec(&[(0, 0), (0, 10), (20, 10), (20, 0), (0, 0)]);
        assert_eq!(rectangle(&square), Some(Rect::new(0, 0, 20, 10)));
        let reversed: Vec<GdsPoint> = square.iter().rev().cloned().collect();
        assert_eq!(rectangle(&reversed), Some(Rect::new(0, 0, 20, 10)));
        let slanted = GdsPoint::vec(&[(0, 0), (0, 10), (20, 15), (20, 0), (0, 0)]);
        assert_eq!(rectangle(&slanted), None);
        let open = GdsPoint::vec(&[(0, 0), (0, 10), (20, 10), (20, 0)]);
        assert_eq!(rectangle(&open), None);
        let flat = GdsPoint::vec(&[(0, 0), (0, 0), (20, 0), (20, 0), (0, 0)]);
        assert_eq!(rectangle(&flat), None);
        let notched = GdsPoint::vec(&[(0, 0), (0, 10), (10, 10), (10, 5), (0, 0)]);
        assert_eq!(rectangle(&notched), None);
    }
}
