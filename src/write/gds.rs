//! The layout view through gds21: one flat top cell, pins labelled on their metal.

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::geom::Rect;
use crate::kit::{Kit, Layer};
use crate::Error;

fn boundary(layer: Layer, rect: Rect) -> Result<GdsElement, String> {
    let coordinate = |value: i64| i32::try_from(value).map_err(|_| format!("coordinate {value} nm does not fit GDS"));
    let (x0, y0, x1, y1) = (coordinate(rect.x0)?, coordinate(rect.y0)?, coordinate(rect.x1)?, coordinate(rect.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

/// Fixed dates keep the written file the same from run to run.
fn dates() -> GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

pub fn library<K: Kit>(cell: &Cell<K>) -> Result<GdsLibrary, Error> {
    let fail = |reason: String| Error::Write { cell: cell.name.clone(), view: "gds", reason };
    let layers = K::layers();
    let mut top = GdsStruct::new(cell.name.clone());
    top.dates = dates();
    for shape in &cell.shapes {
        if shape.rect.area() == 0 {
            return Err(fail(format!("an empty shape on layer {:?}", shape.layer)));
        }
        top.elems.push(boundary(shape.layer, shape.rect).map_err(fail)?);
    }
    for pin in &cell.pins {
        for (index, (name, rect)) in pin.shapes.iter().enumerate() {
            let routing = layers.routing(name).ok_or_else(|| fail(format!("pin {}: no routing layer named {name}", pin.name)))?;
            top.elems.push(boundary(routing.pin, *rect).map_err(fail)?);
            if index == 0 {
                let (x2, y2) = rect.centre2();
                top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                    string: pin.name.clone(),
                    layer: routing.label.0,
                    texttype: routing.label.1,
                    xy: GdsPoint::new((x2 / 2) as i32, (y2 / 2) as i32),
                    ..Default::default()
                }));
            }
        }
    }
    let mut library = GdsLibrary::new("lazymirror");
    library.dates = dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(top);
    Ok(library)
}
