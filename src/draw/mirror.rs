//! One matched row of a simple mirror: shared-drain finger pairs, end dummies, straps, buses and the guard ring.
//!
//! Fingers are vertical. The gate strap, the input bus on metal1 and the output bus on
//! metal2 sit above the diffusion, and every rail strip drops on metal1 into a plate that
//! joins the ring below it. Member 0 is the diode-connected input device, so its drain
//! stubs also carry the gate contacts. Where the kit has local interconnect, contacts land
//! on it and vias take them up to metal1; elsewhere metal1 sits on the contacts.

use super::{cuts, snap, snap_up, tap_ring, Heights};
use crate::cell::{Cell, Direction, PinUse};
use crate::geom::Rect;
use crate::kit::{Kit, Polarity};
use crate::place::Slot;
use crate::Error;

pub struct MirrorRow<'a> {
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    pub slots: &'a [Slot],
    pub input: &'a str,
    pub output: &'a str,
    pub rail: &'a str,
}

#[derive(Clone, Copy, PartialEq)]
enum Strip {
    Rail,
    Drain(usize),
}

pub fn draw<K: Kit>(cell: &mut Cell<K>, row: &MirrorRow) -> Result<(), Error> {
    let rules = K::rules().ok_or_else(|| Error::Kit(format!("{} has no drawing rules yet", K::NAME)))?;
    let layers = K::layers();
    let local = layers.local.zip(layers.local_via);
    let grid = rules.grid;
    let (w, l) = (row.w, row.l);
    if w < rules.contact + 2 * rules.diff_enclose_contact {
        return Err(Error::Size(format!("w = {w} nm leaves no room for a contact")));
    }

    // fingers and the strips between them
    let mut gates: Vec<Option<usize>> = Vec::new();
    let mut strips = vec![Strip::Rail];
    for slot in row.slots {
        match slot {
            Slot::Dummy => {
                gates.push(None);
                strips.push(Strip::Rail);
            }
            Slot::Member(member) => {
                gates.extend([Some(*member), Some(*member)]);
                strips.extend([Strip::Drain(*member), Strip::Rail]);
            }
        }
    }
    let fingers = gates.len() as i64;
    let inner = rules.contact + 2 * rules.contact_to_gate;
    let end = (rules.contact + rules.contact_to_gate + rules.diff_end_enclose_contact).max(rules.diff_past_poly);
    let finger_x = |k: i64| end + k * (l + inner);
    let contact_x = |s: i64| if s == 0 { end - rules.contact_to_gate - rules.contact } else { finger_x(s - 1) + l + rules.contact_to_gate };
    let width = 2 * end + fingers * l + (fingers - 1) * inner;

    // diffusion and its contacts
    let diff = Rect::new(0, 0, width, w);
    cell.add(layers.diff, diff);
    let Heights { rows, strip_local, strip_vias, pc_low, pc_high, strap, lowest_stub, rail_pc_low, rail_pc_high } =
        Heights::new(&rules, w, local.is_some());

    // gate strap above, dummy gate contacts below
    let rail_local = Rect::new(0, rail_pc_low, width, rail_pc_high);
    let mark = |cell: &mut Cell<K>, cut: Rect| {
        if let Some(pc_mark) = layers.poly_contact_mark {
            cell.add(pc_mark, cut.grow(rules.poly_contact_mark_enclose));
        }
    };

    let first_active = gates.iter().position(|gate| gate.is_some()).ok_or_else(|| Error::Place("the row has no device".into()))? as i64;
    let last_active = gates.iter().rposition(|gate| gate.is_some()).unwrap() as i64;
    for (k, gate) in gates.iter().enumerate() {
        let x = finger_x(k as i64);
        match gate {
            Some(_) => cell.add(layers.poly, Rect::new(x, -rules.poly_endcap, x + l, strap.0)),
            None => {
                let pc_x = x + snap((l - rules.contact) / 2, grid);
                let cut = Rect::new(pc_x, rail_pc_low, pc_x + rules.contact, rail_pc_high);
                cell.add(layers.poly, Rect::new(x, rail_pc_high + rules.poly_enclose_contact, x + l, w + rules.poly_endcap));
                cell.add(layers.poly, Rect::new(cut.x0 - rules.poly_enclose_contact, cut.y0 - rules.poly_enclose_contact_end,
                    cut.x1 + rules.poly_enclose_contact, cut.y1 + rules.poly_enclose_contact_end));
                cell.add(layers.contact, cut);
                mark(cell, cut);
            }
        }
    }
    cell.add(layers.poly, Rect::new(finger_x(first_active), strap.0, finger_x(last_active) + l, strap.1));

    // The strap is contacted at every strip under local interconnect, but without it only under
    // the input stubs, because the other stubs cross the strap on the contacts' own metal.
    let strap_contacts: Vec<i64> = match local {
        Some(_) => (first_active + 1..=last_active).map(contact_x).collect(),
        None => (0..strips.len()).filter(|&s| strips[s] == Strip::Drain(0)).map(|s| contact_x(s as i64)).collect(),
    };
    for &x in &strap_contacts {
        cell.add(layers.contact, Rect::new(x, pc_low, x + rules.contact, pc_high));
    }
    let strap_span = Rect::new(strap_contacts[0], pc_low, strap_contacts.last().unwrap() + rules.contact, pc_high);
    if let Some((local_layer, _)) = local {
        cell.add(local_layer, Rect::new(strap_span.x0 - rules.local_enclose_contact_end, pc_low, strap_span.x1 + rules.local_enclose_contact_end, pc_high));
    }
    mark(cell, strap_span);

    // stubs: drain and rail strips all carry a column of cuts under a metal1 stub
    let stub_half = (rules.via1 / 2 + rules.metal_enclose_via1).max(rules.via / 2 + rules.metal1_enclose_via);
    let via1_low = pc_high + rules.poly_enclose_contact + rules.metal1_space;
    let via1_high = via1_low + rules.via1;
    let output_stub_top = via1_high + rules.metal_enclose_via1_end;
    let input_bus_low = output_stub_top + rules.metal1_space;
    let input_bus = (input_bus_low, input_bus_low + rules.bus_width);
    let output_bus_low = input_bus.1 + rules.metal1_space;
    let output_bus = (output_bus_low, output_bus_low + rules.bus_width);
    let rail_metal_top = rail_pc_high + rules.metal1_enclose_via;
    let mut input_stubs: Vec<Rect> = Vec::new();
    let mut output_stubs: Vec<Rect> = Vec::new();
    let mut rail_stubs: Vec<Rect> = Vec::new();

    for (s, strip) in strips.iter().enumerate() {
        let x = contact_x(s as i64);
        for &y in &rows {
            cell.add(layers.contact, Rect::new(x, y, x + rules.contact, y + rules.contact));
        }
        if let Some((local_layer, local_via)) = local {
            let local_low = if *strip == Strip::Rail { rail_local.y0 } else { strip_local.0 };
            cell.add(local_layer, Rect::new(x, local_low, x + rules.contact, strip_local.1));
            for &y in &strip_vias {
                cell.add(local_via, Rect::new(x, y, x + rules.via, y + rules.via));
            }
            if *strip == Strip::Drain(0) {
                cell.add(local_via, Rect::new(x, pc_low, x + rules.via, pc_high));
            }
        }
        let centre = x + rules.contact / 2;
        let (x0, x1) = (centre - stub_half, centre + stub_half);
        let (low, high) = (lowest_stub, strip_vias.last().unwrap() + rules.via + rules.metal1_enclose_via_end);
        match strip {
            Strip::Rail => rail_stubs.push(Rect::new(x0, rail_metal_top, x1, high)),
            Strip::Drain(0) => input_stubs.push(Rect::new(x0, low, x1, input_bus.0)),
            Strip::Drain(_) => {
                let via1_x = centre - rules.via1 / 2;
                cell.add(layers.via1, Rect::new(via1_x, via1_low, via1_x + rules.via1, via1_high));
                output_stubs.push(Rect::new(x0, low, x1, output_stub_top));
                cell.add(layers.metal2, Rect::new(x0, via1_low - rules.metal_enclose_via1_end, x1, output_bus.0));
            }
        }
    }
    if input_stubs.is_empty() || output_stubs.is_empty() {
        return Err(Error::Place("a mirror row needs an input and an output device".into()));
    }
    for stub in input_stubs.iter().chain(&output_stubs).chain(&rail_stubs) {
        cell.add(layers.metal1, *stub);
    }
    let span = |stubs: &[Rect]| (stubs.iter().map(|r| r.x0).min().unwrap(), stubs.iter().map(|r| r.x1).max().unwrap());
    let (in_x0, in_x1) = span(&input_stubs);
    let (out_x0, out_x1) = span(&output_stubs);
    let input_bus = Rect::new(in_x0, input_bus.0, in_x1, input_bus.1);
    let output_bus = Rect::new(out_x0, output_bus.0, out_x1, output_bus.1);
    cell.add(layers.metal1, input_bus);
    cell.add(layers.metal2, output_bus);

    // implant of the devices
    let device_implant = match row.polarity {
        Polarity::N => layers.nimplant,
        Polarity::P => layers.pimplant,
    };
    if let Some(implant) = device_implant {
        cell.add(implant, diff.grow(rules.implant_enclose));
    }

    // guard ring of taps around everything drawn so far
    let local_space = local.map_or(0, |_| rules.local_space);
    let drawn = cell.bbox().unwrap();
    let inner_ring = Rect::new(
        (-rules.diff_to_tap).min(drawn.x0 - rules.metal1_space),
        (-rules.diff_to_tap).min(drawn.y0 - rules.poly_to_tap).min(rail_pc_low - rules.poly_contact_to_diff.max(local_space)),
        (width + rules.diff_to_tap).max(drawn.x1 + rules.metal1_space),
        (w + rules.diff_to_tap).max(input_bus.y1 + rules.metal1_space).max(drawn.y1 + rules.poly_to_tap),
    );
    let inner_ring = Rect::new(snap(inner_ring.x0, grid), snap(inner_ring.y0, grid), snap_up(inner_ring.x1, grid), snap_up(inner_ring.y1, grid));
    let sides = tap_ring(cell, inner_ring, row.polarity)?;
    let outer = inner_ring.grow(rules.tap_width);

    // The rail plate joins the ring on metal1 and covers the dummy gate contacts where metal1 lands
    // on them. Under local interconnect a strap along the dummy contacts joins the ring as well.
    if let Some((local_layer, local_via)) = local {
        let strap = Rect::new(inner_ring.x0, rail_local.y0, inner_ring.x1, rail_local.y1);
        cell.add(local_layer, strap);
        for x in cuts(strap.x0 + rules.via_space, strap.x1 - rules.via_space, rules.via, rules.via_space, grid) {
            cell.add(local_via, Rect::new(x, strap.y0, x + rules.via, strap.y1));
        }
    }
    cell.add(layers.metal1, Rect::new(inner_ring.x0, inner_ring.y0, inner_ring.x1, rail_metal_top));
    if row.polarity == Polarity::P {
        cell.add(layers.nwell, outer.grow(rules.nwell_enclose_tap));
    }

    // pins
    let rail_use = if row.polarity == Polarity::N { PinUse::Ground } else { PinUse::Power };
    let (metal1, metal2) = (layers.routing_by_drawing(layers.metal1), layers.routing_by_drawing(layers.metal2));
    let (Some(metal1), Some(metal2)) = (metal1.map(|layer| layer.name), metal2.map(|layer| layer.name)) else {
        return Err(Error::Kit(format!("{} has no routing layer for metal1 or metal2", K::NAME)));
    };
    cell.add_pin(row.input, PinUse::Signal, Direction::Input, vec![(metal1, input_bus)]);
    cell.add_pin(row.output, PinUse::Signal, Direction::Output, vec![(metal2, output_bus)]);
    cell.add_pin(row.rail, rail_use, Direction::Inout, sides.into_iter().map(|rect| (metal1, rect)).collect());

    // outline, and the origin at its lower left
    let outline = cell.bbox().unwrap();
    cell.add(layers.boundary, outline);
    cell.shift(-outline.x0, -outline.y0);
    Ok(())
}
