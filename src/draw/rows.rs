//! Cells of several rows, stacked from the bottom. Each row has a rail plate below it, a gate
//! strap over every island and a channel of metal2 tracks above, and a net whose tracks lie in
//! several channels is joined by a metal1 column right of the rows.
//!
//! The rows of the first row's polarity sit inside the cell's ring. A row of the other polarity
//! gets a well and a ring of its own inside it, so an NMOS cell can hold a PMOS pair.

use std::collections::BTreeMap;

use super::{cuts, snap, snap_up, tap_ring, Heights};
use crate::cell::{Cell, Direction, PinUse, Shape};
use crate::geom::Rect;
use crate::kit::{Kit, Polarity};
use crate::place::Slot;
use crate::Error;

/// A finger of a device, with its gate net, or a dummy whose gate is on the rail.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Finger {
    Device(String),
    Dummy,
}

/// One diffusion, with `fingers[i]` between `strips[i]` and `strips[i + 1]`.
#[derive(Clone, Debug, PartialEq)]
pub struct Island {
    pub strips: Vec<String>,
    pub fingers: Vec<Finger>,
}

impl Island {
    /// A matched row from its slot pattern. Every finger pair shares its member's drain and
    /// gate, and the strips between pairs and dummies are on `source`, the rail in a mirror.
    pub fn slots(slots: &[Slot], drains: &[&str], gates: &[&str], source: &str) -> Island {
        let mut strips = vec![source.to_string()];
        let mut fingers = Vec::new();
        for slot in slots {
            match slot {
                Slot::Dummy => {
                    fingers.push(Finger::Dummy);
                    strips.push(source.to_string());
                }
                Slot::Member(member) => {
                    let finger = Finger::Device(gates[*member].to_string());
                    fingers.extend([finger.clone(), finger]);
                    strips.extend([drains[*member].to_string(), source.to_string()]);
                }
            }
        }
        Island { strips, fingers }
    }

    /// The fingers of one device whose source is not the rail, as in a cascode, between end
    /// dummies whose channel is shorted on that source.
    pub fn run(source: &str, drain: &str, gate: &str, fingers: u32) -> Result<Island, Error> {
        if fingers == 0 || fingers % 2 != 0 {
            return Err(Error::Place(format!("a run of {fingers} fingers: the fingers share drains in pairs, so the count must be even")));
        }
        let mut strips = vec![source.to_string(), source.to_string()];
        for _ in 0..fingers / 2 {
            strips.extend([drain.to_string(), source.to_string()]);
        }
        strips.push(source.to_string());
        let mut fingers = vec![Finger::Device(gate.to_string()); fingers as usize];
        fingers.insert(0, Finger::Dummy);
        fingers.push(Finger::Dummy);
        Ok(Island { strips, fingers })
    }

    fn gates(&self) -> impl Iterator<Item = &str> {
        self.fingers.iter().filter_map(|finger| match finger {
            Finger::Device(gate) => Some(gate.as_str()),
            Finger::Dummy => None,
        })
    }
}

/// A row of one polarity and finger size.
#[derive(Clone, Debug)]
pub struct Row {
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    pub islands: Vec<Island>,
}

/// The rows from the bottom up, the ports in order, and the two rails.
#[derive(Clone, Debug)]
pub struct Plan {
    pub rows: Vec<Row>,
    pub pins: Vec<(String, Direction)>,
    pub vss: String,
    pub vdd: String,
}

impl Plan {
    fn rail(&self, polarity: Polarity) -> &str {
        match polarity {
            Polarity::N => &self.vss,
            Polarity::P => &self.vdd,
        }
    }
}

/// A row drawn with its diffusion's lower left corner at the origin.
struct Drawn<K: Kit> {
    cell: Cell<K>,
    plate: Rect,
    /// net, track and the x of each via1 on it
    tracks: Vec<(String, Rect, Vec<i64>)>,
}

impl<K: Kit> Drawn<K> {
    fn shift(&mut self, dx: i64, dy: i64) {
        self.cell.shift(dx, dy);
        self.plate = self.plate.shift(dx, dy);
        for (_, track, vias) in &mut self.tracks {
            *track = track.shift(dx, dy);
            vias.iter_mut().for_each(|x| *x += dx);
        }
    }
}

/// The area that a ring around `shapes` must leave clear: each shape grown by its layer's
/// spacing to a tap.
fn keep_out<K: Kit>(shapes: &[Shape], well_outside: bool) -> Option<Rect> {
    let rules = K::rules()?;
    let layers = K::layers();
    let margin = |layer| {
        if layer == layers.diff {
            Some(rules.diff_to_tap)
        } else if layer == layers.poly {
            Some(rules.poly_to_tap)
        } else if layer == layers.metal1 {
            Some(rules.metal1_space)
        } else if Some(layer) == layers.local {
            Some(rules.local_space)
        } else if layer == layers.nwell && well_outside {
            Some(rules.nwell_space)
        } else if layer == layers.contact {
            Some(rules.poly_contact_to_diff)
        } else if layer == layers.tap {
            Some(rules.diff_space)
        } else {
            None
        }
    };
    let grown = Rect::bounding(shapes.iter().filter_map(|shape| Some(shape.rect.grow(margin(shape.layer)?))))?;
    let grid = rules.grid;
    Some(Rect::new(snap(grown.x0, grid), snap(grown.y0, grid), snap_up(grown.x1, grid), snap_up(grown.y1, grid)))
}

fn draw_row<K: Kit>(row: &Row, rail: &str) -> Result<Drawn<K>, Error> {
    let rules = K::rules().ok_or_else(|| Error::Kit(format!("{} has no drawing rules yet", K::NAME)))?;
    let layers = K::layers();
    let local = layers.local.zip(layers.local_via);
    let grid = rules.grid;
    let (w, l) = (row.w, row.l);
    if w < rules.contact + 2 * rules.diff_enclose_contact {
        return Err(Error::Size(format!("w = {w} nm leaves no room for a contact")));
    }
    for island in &row.islands {
        if island.strips.len() != island.fingers.len() + 1 || island.gates().next().is_none() {
            return Err(Error::Place("an island needs a device finger and one strip more than fingers".into()));
        }
    }
    let mut cell = Cell::<K>::new("row");

    // finger pitch, and the gate stubs between the strip stubs
    let inner = rules.contact + 2 * rules.contact_to_gate;
    let pitch = l + inner;
    let end = (rules.contact + rules.contact_to_gate + rules.diff_end_enclose_contact).max(rules.diff_past_poly);
    let stub_half = (rules.via1 / 2 + rules.metal_enclose_via1).max(rules.via / 2 + rules.metal1_enclose_via);
    if pitch / 2 - 2 * stub_half < rules.metal1_space {
        return Err(Error::Size(format!("l = {l} nm leaves no room for a gate stub between two strip stubs")));
    }
    let stub_past_diff = stub_half - rules.diff_end_enclose_contact - rules.contact / 2;
    let gap = snap_up(rules.diff_space.max(rules.metal1_space + 2 * stub_past_diff), grid);

    let Heights { rows, strip_local, strip_vias, pc_low, pc_high, strap, lowest_stub, rail_pc_low, rail_pc_high } =
        Heights::new(&rules, w, local.is_some());
    let rail_metal_top = rail_pc_high + rules.metal1_enclose_via;
    let plate_low = rail_pc_low - rules.metal1_enclose_via_end;
    let mark = |cell: &mut Cell<K>, cut: Rect| {
        if let Some(pc_mark) = layers.poly_contact_mark {
            cell.add(pc_mark, cut.grow(rules.poly_contact_mark_enclose));
        }
    };

    // tracks: the gates first, then the strips' nets in order
    let mut nets: Vec<String> = Vec::new();
    for gate in row.islands.iter().flat_map(Island::gates) {
        if !nets.iter().any(|net| net == gate) {
            nets.push(gate.to_string());
        }
    }
    for island in &row.islands {
        for net in &island.strips {
            if net != rail && !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    let channel = pc_high + rules.poly_enclose_contact + rules.metal1_space;
    let track_low = |net: &str| channel + nets.iter().position(|other| other == net).unwrap() as i64 * (rules.bus_width + rules.metal2_space);
    let via1_low = |net: &str| track_low(net) + snap((rules.bus_width - rules.via1) / 2, grid);
    let mut vias: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    let mut stub_up = |cell: &mut Cell<K>, centre: i64, low: i64, net: &str| {
        let via_y = via1_low(net);
        let via_x = centre - rules.via1 / 2;
        cell.add(layers.via1, Rect::new(via_x, via_y, via_x + rules.via1, via_y + rules.via1));
        cell.add(layers.metal1, Rect::new(centre - stub_half, low, centre + stub_half, via_y + rules.via1 + rules.metal_enclose_via1_end));
        vias.entry(net.to_string()).or_default().push(via_x);
    };

    let device_implant = match row.polarity {
        Polarity::N => layers.nimplant,
        Polarity::P => layers.pimplant,
    };
    let mut x0 = 0;
    for island in &row.islands {
        let count = island.fingers.len() as i64;
        let finger_x = |k: i64| x0 + end + k * pitch;
        let contact_x = |s: i64| if s == 0 { x0 + end - rules.contact_to_gate - rules.contact } else { finger_x(s - 1) + l + rules.contact_to_gate };
        let width = 2 * end + count * l + (count - 1) * inner;
        cell.add(layers.diff, Rect::new(x0, 0, x0 + width, w));

        // fingers: devices up to the strap, dummies down to the rail plate
        let mut gate_cuts = Vec::new();
        for (k, finger) in island.fingers.iter().enumerate() {
            let x = finger_x(k as i64);
            let cut_x = x + snap((l - rules.contact) / 2, grid);
            match finger {
                Finger::Device(gate) => {
                    cell.add(layers.poly, Rect::new(x, -rules.poly_endcap, x + l, strap.0));
                    gate_cuts.push((k, Rect::new(cut_x, pc_low, cut_x + rules.contact, pc_high), gate.as_str()));
                }
                Finger::Dummy => {
                    let cut = Rect::new(cut_x, rail_pc_low, cut_x + rules.contact, rail_pc_high);
                    cell.add(layers.poly, Rect::new(x, rail_pc_high + rules.poly_enclose_contact, x + l, w + rules.poly_endcap));
                    cell.add(layers.poly, Rect::new(cut.x0 - rules.poly_enclose_contact, cut.y0 - rules.poly_enclose_contact_end,
                        cut.x1 + rules.poly_enclose_contact, cut.y1 + rules.poly_enclose_contact_end));
                    cell.add(layers.contact, cut);
                    mark(&mut cell, cut);
                }
            }
        }
        // The strap breaks wherever the gate net changes, so each piece joins the fingers of one gate.
        let mut pieces: Vec<(usize, usize, &str)> = Vec::new();
        for (k, finger) in island.fingers.iter().enumerate() {
            let Finger::Device(gate) = finger else { continue };
            match pieces.last_mut() {
                Some((_, last, net)) if *net == gate.as_str() => *last = k,
                _ => pieces.push((k, k, gate)),
            }
        }
        for &(first, last, _) in &pieces {
            cell.add(layers.poly, Rect::new(finger_x(first as i64), strap.0, finger_x(last as i64) + l, strap.1));
        }

        // the strap is contacted over every device finger, each contact with a stub to its gate's track
        for (_, cut, gate) in &gate_cuts {
            cell.add(layers.contact, *cut);
            if let Some((_, local_via)) = local {
                cell.add(local_via, *cut);
            }
            stub_up(&mut cell, cut.x0 + rules.contact / 2, pc_low - rules.metal1_enclose_via_end, gate);
        }
        let spans: Vec<Rect> = pieces
            .iter()
            .map(|&(first, last, _)| Rect::bounding(gate_cuts.iter().filter(|(k, _, _)| (first..=last).contains(k)).map(|(_, cut, _)| *cut)).unwrap())
            .collect();
        if let Some((local_layer, _)) = local {
            for span in &spans {
                cell.add(local_layer, Rect::new(span.x0 - rules.local_enclose_contact_end, pc_low, span.x1 + rules.local_enclose_contact_end, pc_high));
            }
        }
        for span in &spans {
            mark(&mut cell, *span);
        }

        // strips: cuts under a metal1 stub, down to the plate on the rail and up to a track otherwise
        let high = strip_vias.last().unwrap() + rules.via + rules.metal1_enclose_via_end;
        for (s, net) in island.strips.iter().enumerate() {
            let x = contact_x(s as i64);
            for &y in &rows {
                cell.add(layers.contact, Rect::new(x, y, x + rules.contact, y + rules.contact));
            }
            let on_rail = net == rail;
            if let Some((local_layer, local_via)) = local {
                let local_low = if on_rail { rail_pc_low } else { strip_local.0 };
                cell.add(local_layer, Rect::new(x, local_low, x + rules.contact, strip_local.1));
                for &y in &strip_vias {
                    cell.add(local_via, Rect::new(x, y, x + rules.via, y + rules.via));
                }
            }
            let centre = x + rules.contact / 2;
            if on_rail {
                cell.add(layers.metal1, Rect::new(centre - stub_half, rail_metal_top, centre + stub_half, high));
            } else {
                stub_up(&mut cell, centre, lowest_stub, net);
            }
        }
        x0 += width + gap;
    }
    let right = x0 - gap;
    if let Some(implant) = device_implant {
        cell.add(implant, Rect::new(0, 0, right, w).grow(rules.implant_enclose));
    }

    // Under local interconnect a strap along the dummy contacts joins them to the plate through vias.
    if let Some((local_layer, local_via)) = local {
        let strap = Rect::new(0, rail_pc_low, right, rail_pc_high);
        cell.add(local_layer, strap);
        for x in cuts(strap.x0 + rules.via_space, strap.x1 - rules.via_space, rules.via, rules.via_space, grid) {
            cell.add(local_via, Rect::new(x, strap.y0, x + rules.via, strap.y1));
        }
    }

    let tracks = nets
        .iter()
        .filter_map(|net| {
            let xs = vias.get(net)?;
            let from = xs.iter().min().unwrap() - rules.metal_enclose_via1_end;
            let to = xs.iter().max().unwrap() + rules.via1 + rules.metal_enclose_via1_end;
            Some((net.clone(), Rect::new(from, track_low(net), to, track_low(net) + rules.bus_width), xs.clone()))
        })
        .collect();
    Ok(Drawn { cell, plate: Rect::new(0, plate_low, right, rail_metal_top), tracks })
}

/// Draws the rows of `plan` into `cell`, with the rings, the columns and the pins.
pub fn draw<K: Kit>(cell: &mut Cell<K>, plan: &Plan) -> Result<(), Error> {
    let rules = K::rules().ok_or_else(|| Error::Kit(format!("{} has no drawing rules yet", K::NAME)))?;
    let layers = K::layers();
    let grid = rules.grid;
    let Some(first) = plan.rows.first() else {
        return Err(Error::Place("a cell needs a row".into()));
    };
    let outside = first.polarity;
    if plan.rows.iter().skip_while(|row| row.polarity == outside).any(|row| row.polarity == outside) {
        return Err(Error::Place("the rows of the other polarity must come last".into()));
    }

    // rows from the bottom, each a metal1 space above the last, a well row inside its own ring
    let mut top: Option<i64> = None;
    let mut plates: Vec<Rect> = Vec::new();
    let mut tracks: Vec<(String, Rect, Vec<i64>)> = Vec::new();
    let mut well_rails: Vec<Rect> = Vec::new();
    for row in &plan.rows {
        let rail = plan.rail(row.polarity);
        let mut drawn = draw_row::<K>(row, rail)?;
        if row.polarity == outside {
            let bottom = drawn.cell.bbox().unwrap().y0.min(drawn.plate.y0);
            let dy = top.map_or(0, |top| top + rules.metal1_space - bottom);
            drawn.shift(0, dy);
            plates.push(drawn.plate);
        } else {
            let inner = keep_out::<K>(&drawn.cell.shapes, false).unwrap();
            let plate = Rect::new(inner.x0, inner.y0, drawn.plate.x1, drawn.plate.y1);
            drawn.cell.add(layers.metal1, plate);
            well_rails.extend(tap_ring(&mut drawn.cell, inner, row.polarity)?);
            let well = inner.grow(rules.tap_width + rules.nwell_enclose_tap);
            drawn.cell.add(layers.nwell, well);
            let dy = top.map_or(0, |top| snap_up(top + rules.nwell_space - well.y0, grid));
            drawn.shift(0, dy);
            for rail in well_rails.iter_mut() {
                *rail = rail.shift(0, dy);
            }
        }
        top = Some(drawn.cell.bbox().unwrap().y1);
        cell.shapes.extend(drawn.cell.shapes);
        tracks.extend(drawn.tracks);
    }
    if well_rails.len() > 4 {
        return Err(Error::Place("only one row of the other polarity fits in a well".into()));
    }

    // metal1 columns right of everything, one for each net with tracks in several channels
    let stub_half = (rules.via1 / 2 + rules.metal_enclose_via1).max(rules.via / 2 + rules.metal1_enclose_via);
    let drawn = Rect::bounding(cell.shapes.iter().filter(|shape| shape.layer != layers.nwell).map(|shape| shape.rect)).unwrap();
    let mut column_x = snap_up(drawn.x1 + rules.metal1_space, grid);
    let mut joined: Vec<String> = Vec::new();
    for (net, _, _) in &tracks {
        if !joined.contains(net) && tracks.iter().filter(|(other, _, _)| other == net).count() > 1 {
            joined.push(net.clone());
        }
    }
    for net in &joined {
        let via_x = column_x + stub_half - rules.via1 / 2;
        let mut ys = Vec::new();
        for (_, track, vias) in tracks.iter_mut().filter(|(other, _, _)| other == net) {
            let via_y = track.y0 + snap((rules.bus_width - rules.via1) / 2, grid);
            cell.add(layers.via1, Rect::new(via_x, via_y, via_x + rules.via1, via_y + rules.via1));
            track.x1 = via_x + rules.via1 + rules.metal_enclose_via1_end;
            vias.push(via_x);
            ys.push(via_y);
        }
        let (low, high) = (ys.iter().min().unwrap(), ys.iter().max().unwrap());
        cell.add(
            layers.metal1,
            Rect::new(column_x, low - rules.metal_enclose_via1_end, column_x + 2 * stub_half, high + rules.via1 + rules.metal_enclose_via1_end),
        );
        column_x += 2 * stub_half + rules.metal1_space;
    }
    for (_, track, _) in &tracks {
        cell.add(layers.metal2, *track);
    }

    // the cell's ring, with every outer plate joined to its left side
    let inner = keep_out::<K>(&cell.shapes, outside == Polarity::N).unwrap();
    for (index, plate) in plates.iter().enumerate() {
        let low = if index == 0 { inner.y0 } else { plate.y0 };
        cell.add(layers.metal1, Rect::new(inner.x0, low, plate.x1, plate.y1));
    }
    let sides = tap_ring(cell, inner, outside)?;
    if outside == Polarity::P {
        cell.add(layers.nwell, inner.grow(rules.tap_width + rules.nwell_enclose_tap));
    }

    // pins: a rail on its ring, a signal on its tracks
    let (Some(metal1), Some(metal2)) = (layers.routing_by_drawing(layers.metal1), layers.routing_by_drawing(layers.metal2)) else {
        return Err(Error::Kit(format!("{} has no routing layer for metal1 or metal2", K::NAME)));
    };
    let (metal1, metal2) = (metal1.name, metal2.name);
    for (name, direction) in &plan.pins {
        let (use_, shapes): (PinUse, Vec<Rect>) = if *name == plan.rail(outside) {
            (if outside == Polarity::N { PinUse::Ground } else { PinUse::Power }, sides.to_vec())
        } else if *name == plan.rail(other(outside)) && !well_rails.is_empty() {
            (if outside == Polarity::N { PinUse::Power } else { PinUse::Ground }, well_rails.clone())
        } else {
            let found: Vec<Rect> = tracks.iter().filter(|(net, _, _)| net == name).map(|(_, track, _)| *track).collect();
            if found.is_empty() {
                return Err(Error::Place(format!("the pin {name} is on no track")));
            }
            (PinUse::Signal, found)
        };
        let layer = if use_ == PinUse::Signal { metal2 } else { metal1 };
        cell.add_pin(name, use_, *direction, shapes.into_iter().map(|rect| (layer, rect)).collect());
    }

    let outline = cell.bbox().unwrap();
    cell.add(layers.boundary, outline);
    cell.shift(-outline.x0, -outline.y0);
    Ok(())
}

fn other(polarity: Polarity) -> Polarity {
    match polarity {
        Polarity::N => Polarity::P,
        Polarity::P => Polarity::N,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::place::{pattern, Style};

    fn text(island: &Island) -> String {
        island
            .strips
            .iter()
            .zip(island.fingers.iter().map(Some).chain([None]))
            .map(|(strip, finger)| match finger {
                Some(Finger::Device(gate)) => format!("{strip} {gate} "),
                Some(Finger::Dummy) => format!("{strip} D "),
                None => strip.clone(),
            })
            .collect()
    }

    #[test]
    fn islands() {
        let slots = pattern(&[1, 1], 4, Style::CommonCentroid).unwrap();
        assert_eq!(text(&Island::slots(&slots, &["a", "b"], &["g", "g"], "vss")), "vss D vss g a g vss g b g vss g b g vss g a g vss D vss");
        assert_eq!(text(&Island::slots(&slots, &["a", "b"], &["g1", "g2"], "s")), "s D s g1 a g1 s g2 b g2 s g2 b g2 s g1 a g1 s D s");
        assert_eq!(text(&Island::run("s", "d", "g", 4).unwrap()), "s D s g d g s g d g s D s");
        assert!(Island::run("s", "d", "g", 3).is_err());
        assert!(Island::run("s", "d", "g", 0).is_err());
    }
}
