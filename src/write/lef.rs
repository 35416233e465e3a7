//! The abstract view through lef21: `CLASS BLOCK`, pins on their own metal, the rest as `OBS`.

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, Direction, PinUse};
use crate::geom::Rect;
use crate::kit::Kit;
use crate::Error;

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect_shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(microns(rect.x0), microns(rect.y0)), LefPoint::new(microns(rect.x1), microns(rect.y1))))
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect_shape).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

pub fn library<K: Kit>(cell: &Cell<K>) -> Result<LefLibrary, Error> {
    let fail = |reason: String| Error::Write { cell: cell.name.clone(), view: "lef", reason };
    let layers = K::layers();
    let outline = cell
        .shapes
        .iter()
        .find(|shape| shape.layer == layers.boundary)
        .map(|shape| shape.rect)
        .ok_or_else(|| fail("the cell has no outline".into()))?;

    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(microns(0), microns(0)));
    lef_macro.size = Some((microns(outline.width()), microns(outline.height())));
    let mut pinned: Vec<(&str, Rect)> = Vec::new();
    for pin in &cell.pins {
        let mut layers_used: Vec<&str> = pin.shapes.iter().map(|(name, _)| *name).collect();
        layers_used.dedup();
        let port = LefPort {
            class: None,
            layers: layers_used
                .iter()
                .map(|name| {
                    let rects: Vec<Rect> = pin.shapes.iter().filter(|(layer, _)| layer == name).map(|(_, rect)| *rect).collect();
                    geometries(name, &rects)
                })
                .collect(),
        };
        pinned.extend(pin.shapes.iter().copied());
        let mut lef_pin = LefPin::default();
        lef_pin.name = pin.name.clone();
        lef_pin.ports = vec![port];
        lef_pin.direction = Some(match pin.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        });
        lef_pin.use_ = Some(match pin.use_ {
            PinUse::Signal => LefPinUse::Signal,
            PinUse::Power => LefPinUse::Power,
            PinUse::Ground => LefPinUse::Ground,
        });
        lef_macro.pins.push(lef_pin);
    }
    for routing in &layers.routing {
        let rects: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == routing.drawing)
            .map(|shape| shape.rect)
            .filter(|rect| !pinned.contains(&(routing.name, *rect)))
            .collect();
        if !rects.is_empty() {
            lef_macro.obs.push(geometries(routing.name, &rects));
        }
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(lef_macro);
    Ok(library)
}

/// The LEF text. lef21 0.2.0 writes `MACRO name ;`, which the format and its own reader
/// refuse, so the semicolon is taken off that line.
pub fn text<K: Kit>(cell: &Cell<K>) -> Result<String, Error> {
    let written = library(cell)?.to_string().map_err(|error| Error::Write { cell: cell.name.clone(), view: "lef", reason: format!("{error:?}") })?;
    let header = format!("MACRO {} ;", cell.name);
    let mut lines: Vec<String> = Vec::new();
    for line in written.lines() {
        if line.trim_end() == header {
            lines.push(format!("MACRO {}", cell.name));
        } else {
            lines.push(line.trim_end().to_string());
        }
    }
    if lines.iter().filter(|line| **line == format!("MACRO {}", cell.name)).count() != 1 {
        return Err(Error::Write { cell: cell.name.clone(), view: "lef", reason: "the macro line is not the one lef21 writes".into() });
    }
    Ok(lines.join("\n") + "\n")
}
