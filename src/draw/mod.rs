//! Drawing: fingers, taps, rings and straps.

pub mod caps;
pub mod mirror;
pub mod rows;

use crate::cell::Cell;
use crate::geom::Rect;
use crate::kit::{Kit, Polarity, Rules};
use crate::Error;

/// Heights in a row of fingers `w` tall, with the diffusion from 0 to `w`: the contact rows
/// of the strips, the gate strap's contacts above and the dummies' gate contacts below.
pub struct Heights {
    pub rows: Vec<i64>,
    pub strip_local: (i64, i64),
    pub strip_vias: Vec<i64>,
    pub pc_low: i64,
    pub pc_high: i64,
    pub strap: (i64, i64),
    pub lowest_stub: i64,
    pub rail_pc_low: i64,
    pub rail_pc_high: i64,
}

impl Heights {
    pub fn new(rules: &Rules, w: i64, local: bool) -> Heights {
        let grid = rules.grid;
        let rows = cuts(rules.diff_enclose_contact, w - rules.diff_enclose_contact, rules.contact, rules.contact_space, grid);
        let contact_top = rows.last().unwrap() + rules.contact;
        let strip_local = (rows[0] - rules.local_enclose_contact_end, contact_top + rules.local_enclose_contact_end);
        let strip_vias = if local { cuts(strip_local.0, strip_local.1, rules.via, rules.via_space, grid) } else { rows.clone() };
        let pc_low = w + rules.poly_contact_to_diff;
        let pc_high = pc_low + rules.contact;
        let strap = (pc_low - rules.poly_enclose_contact, pc_high + rules.poly_enclose_contact);
        let lowest_stub = strip_vias[0] - rules.metal1_enclose_via_end;
        let rail_pc_high = snap(
            (-rules.poly_contact_to_diff)
                .min(-rules.poly_endcap - rules.poly_enclose_contact)
                .min(lowest_stub - rules.metal1_space - rules.metal1_enclose_via),
            grid,
        );
        Heights { rows, strip_local, strip_vias, pc_low, pc_high, strap, lowest_stub, rail_pc_low: rail_pc_high - rules.contact, rail_pc_high }
    }
}

/// Snaps down to the grid.
pub fn snap(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

/// Snaps up to the grid.
pub fn snap_up(value: i64, grid: i64) -> i64 {
    -snap(-value, grid)
}

/// Positions of `count` cuts of `size` at pitch `size + space`, centred in [from, to], or empty when none fits.
pub fn cuts(from: i64, to: i64, size: i64, space: i64, grid: i64) -> Vec<i64> {
    if to - from < size {
        return Vec::new();
    }
    let count = (to - from + space) / (size + space);
    let span = count * size + (count - 1) * space;
    let start = from + snap((to - from - span) / 2, grid);
    (0..count).map(|i| start + i * (size + space)).collect()
}

/// A closed ring of four rectangles around `inner`, `width` wide. The sides overlap at the corners.
pub fn ring(inner: Rect, width: i64) -> [Rect; 4] {
    let outer = inner.grow(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ]
}

/// A closed ring of substrate taps (NMOS) or well taps (PMOS) around `inner`, contacted up to
/// metal1 all round. Returns its four sides.
pub fn tap_ring<K: Kit>(cell: &mut Cell<K>, inner: Rect, polarity: Polarity) -> Result<[Rect; 4], Error> {
    let rules = K::rules().ok_or_else(|| Error::Kit(format!("{} has no drawing rules yet", K::NAME)))?;
    let layers = K::layers();
    let local = layers.local.zip(layers.local_via);
    let grid = rules.grid;
    let implant = match polarity {
        Polarity::N => layers.pimplant,
        Polarity::P => layers.nimplant,
    };

    let sides = ring(inner, rules.tap_width);
    for side in sides {
        cell.add(layers.tap, side);
        if let Some((local_layer, _)) = local {
            cell.add(local_layer, side);
        }
        cell.add(layers.metal1, side);
        if let Some(implant) = implant {
            cell.add(implant, side.grow(rules.implant_enclose));
        }
    }

    // contacts, and under local interconnect its vias, along the middle of every side
    let outer = inner.grow(rules.tap_width);
    let offset = (rules.tap_width - rules.contact) / 2;
    let via_offset = (rules.tap_width - rules.via) / 2;
    let end_margin = rules.tap_enclose_contact_end;
    for (edge, along) in [(outer.y0, true), (inner.y1, true), (outer.x0, false), (inner.x1, false)] {
        let (from, to) = if along { (outer.x0 + end_margin, outer.x1 - end_margin) } else { (inner.y0 + end_margin, inner.y1 - end_margin) };
        let place = |position: i64, size: i64, offset: i64| {
            if along { Rect::new(position, edge + offset, position + size, edge + offset + size) }
            else { Rect::new(edge + offset, position, edge + offset + size, position + size) }
        };
        for position in cuts(from, to, rules.contact, rules.contact_space, grid) {
            cell.add(layers.contact, place(position, rules.contact, offset));
        }
        if let Some((_, local_via)) = local {
            for position in cuts(from, to, rules.via, rules.via_space, grid) {
                cell.add(local_via, place(position, rules.via, via_offset));
            }
        }
    }
    Ok(sides)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_rows() {
        assert_eq!(cuts(0, 170, 170, 170, 5), vec![0]);
        assert_eq!(cuts(0, 510, 170, 170, 5), vec![0, 340]);
        assert_eq!(cuts(0, 600, 170, 170, 5), vec![45, 385]);
        assert!(cuts(0, 160, 170, 170, 5).is_empty());
    }

    #[test]
    fn snaps_both_ways() {
        assert_eq!((snap(12, 5), snap_up(12, 5)), (10, 15));
        assert_eq!((snap(-12, 5), snap_up(-12, 5)), (-15, -10));
        assert_eq!((snap(10, 5), snap_up(10, 5)), (10, 10));
    }
}
