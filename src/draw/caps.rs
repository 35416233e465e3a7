//! MIM unit capacitors on a grid, their tracks and buses, and the tap ring around them.
//!
//! Every unit is drawn alike: the plate with its cuts under a top-metal piece, the bottom-plate
//! metal with a margin below the plate, and below that an island of bottom-plate metal that a
//! tab of top metal reaches through one via. Under every column run the same tracks, one metal
//! down: `vss`, `top`, `vss`, then one per group. A unit's vias land its bottom plate on its
//! group's track and its island on `top` (a dummy lands both on `vss`), so a unit moved to
//! another place keeps its nets. The `top` tracks join a bus above the array, the others run
//! down to buses one metal lower, and the `vss` tracks end on the ring.

use super::{cuts, snap, snap_up, tap_ring};
use crate::cell::{Cell, Direction, PinUse};
use crate::geom::Rect;
use crate::kit::{Kit, Layer, MimRules, Polarity};
use crate::place::Slot;
use crate::Error;

pub struct CapGrid<'a> {
    pub w: i64,
    pub l: i64,
    /// Row 0 is drawn at the top.
    pub places: &'a [Vec<Slot>],
    pub groups: usize,
}

/// Tracks of a column, left to right.
#[derive(Clone, Copy, PartialEq)]
enum Track {
    Vss,
    Top,
    Group(usize),
}

/// The shapes of one unit with its plate's lower left corner at the origin.
struct Unit {
    cuts: Vec<Rect>,
    piece: Rect,
    tab: Rect,
    /// The bottom-plate metal and its outline, with a hole for the island.
    plate_metal: Vec<Rect>,
    plate: Rect,
    island: Rect,
    island_via: Rect,
    /// The via under the plate margin and under the island, by track.
    plate_via: Vec<Rect>,
    island_via_down: Vec<Rect>,
    lowest: i64,
    track_width: i64,
    track_pitch: i64,
}

pub fn draw<K: Kit>(cell: &mut Cell<K>, grid: &CapGrid) -> Result<(), Error> {
    let rules = K::rules().ok_or_else(|| Error::Kit(format!("{} has no drawing rules yet", K::NAME)))?;
    let mim = K::mim_rules().ok_or_else(|| Error::Kit(format!("{} has no MIM rules", K::NAME)))?;
    let layers = K::layers();
    let step = rules.grid;
    let (w, l) = (grid.w, grid.l);

    // metals from metal1 up, and the vias between them
    let mut metals: Vec<Layer> = vec![layers.metal1, layers.metal2];
    let mut vias: Vec<Layer> = vec![layers.via1];
    for upper in &layers.upper {
        metals.push(upper.metal);
        vias.push(upper.via);
    }
    if mim.metals.len() != metals.len() || mim.vias.len() != vias.len() {
        return Err(Error::Kit(format!("{}: the MIM rules cover {} metals, the layer map {}", K::NAME, mim.metals.len(), metals.len())));
    }
    let bottom = metals
        .iter()
        .position(|&layer| layer == layers.mim.bottom)
        .filter(|&level| level >= 2 && metals.get(level + 1) == Some(&layers.mim.top))
        .ok_or_else(|| Error::Kit(format!("{}: the MIM's bottom metal must lie two metals up or more, under its top metal", K::NAME)))?;
    let (track_level, bus_level) = (bottom - 1, bottom - 2);

    let half = grid.groups / 2;
    let tracks: Vec<Track> =
        (0..half).map(Track::Group).chain([Track::Vss, Track::Top, Track::Vss]).chain((half..grid.groups).map(Track::Group)).collect();
    let unit = unit(&mim, bottom, w, l, &tracks, step)?;
    let (track_width, track_pitch) = (unit.track_width, unit.track_pitch);
    let (pitch_x, pitch_y) = pitches(&mim, bottom, &unit, w, l, tracks.len(), step);

    // units, row 0 at the top
    let rows = grid.places.len();
    let columns = grid.places.first().map_or(0, |row| row.len());
    if rows < 3 || columns < 3 || grid.places.iter().any(|row| row.len() != columns) {
        return Err(Error::Place("the places must form a full grid of at least 3 x 3".into()));
    }
    let origin = |row: usize, column: usize| (column as i64 * pitch_x, (rows - 1 - row) as i64 * pitch_y);
    for (row, line) in grid.places.iter().enumerate() {
        for (column, slot) in line.iter().enumerate() {
            let (x, y) = origin(row, column);
            let (plate_track, island_track) = match slot {
                Slot::Member(group) if *group < grid.groups => (Track::Group(*group), Track::Top),
                Slot::Member(group) => return Err(Error::Place(format!("a unit of group {group} in an array of {} groups", grid.groups))),
                Slot::Dummy => (Track::Vss, Track::Vss),
            };
            let at = |rect: &Rect| rect.shift(x, y);
            cell.add(layers.mim.plate, at(&Rect::new(0, 0, w, l)));
            for cut in &unit.cuts {
                cell.add(layers.mim.via, at(cut));
            }
            cell.add(layers.mim.top, at(&unit.piece));
            cell.add(layers.mim.top, at(&unit.tab));
            for piece in &unit.plate_metal {
                cell.add(layers.mim.bottom, at(piece));
            }
            cell.add(layers.mim.bottom, at(&unit.island));
            cell.add(vias[bottom], at(&unit.island_via));
            // a dummy's plate lands on the vss track right of top, its island on the one left of it
            let plate_index = (0..tracks.len()).rev().find(|&index| tracks[index] == plate_track).unwrap();
            let island_index = tracks.iter().position(|&track| track == island_track).unwrap();
            cell.add(vias[track_level], at(&unit.plate_via[plate_index]));
            cell.add(vias[track_level], at(&unit.island_via_down[island_index]));
        }
    }

    // Tracks under every column. The top tracks end under the lowest row of dummies and the
    // others under the highest, so that no track end of one net faces a bus of another.
    let track_rule = mim.metals[track_level];
    let bus_rule = mim.metals[bus_level];
    let bus_via = mim.vias[bus_level];
    let array_top = origin(0, 0).1 + unit.plate.y1;
    let array_bottom = origin(rows - 1, 0).1 + unit.lowest;
    let (upper_ends, lower_ends) = (origin(0, 0).1 + l / 2, origin(rows - 1, 0).1 + l / 2);
    let top_bus = Rect::new(0, array_top + track_rule.space, columns as i64 * pitch_x, array_top + track_rule.space + track_width);
    let bus_top = |group: usize| array_bottom - bus_rule.space - group as i64 * (track_width + bus_rule.space);
    let buses: Vec<Rect> = (0..grid.groups).map(|group| Rect::new(0, bus_top(group) - track_width, 0, bus_top(group))).collect();
    let ring_inner_y0 = bus_top(grid.groups - 1) - track_width - bus_rule.space.max(rules.metal1_space);
    let ring_width = rules.tap_width;
    let ring_middle = ring_inner_y0 - ring_width / 2;
    let mut first_track = i64::MAX;
    let mut last_track = i64::MIN;
    let mut vss_ends: Vec<i64> = Vec::new();
    for column in 0..columns {
        let x = origin(0, column).0;
        for (index, track) in tracks.iter().enumerate() {
            let x0 = x + index as i64 * track_pitch;
            first_track = first_track.min(x0);
            last_track = last_track.max(x0 + track_width);
            let via_x = x0 + (track_width - bus_via.size) / 2;
            match track {
                Track::Top => cell.add(metals[track_level], Rect::new(x0, lower_ends, x0 + track_width, top_bus.y1)),
                Track::Group(group) => {
                    let bus = buses[*group];
                    cell.add(metals[track_level], Rect::new(x0, bus.y0, x0 + track_width, upper_ends));
                    let via_y = bus.y0 + (track_width - bus_via.size) / 2;
                    cell.add(vias[bus_level], Rect::new(via_x, via_y, via_x + bus_via.size, via_y + bus_via.size));
                }
                Track::Vss => {
                    let via_y = ring_middle - bus_via.size / 2;
                    let low = via_y - bus_via.below.max(bus_via.above);
                    cell.add(metals[track_level], Rect::new(x0, low, x0 + track_width, upper_ends));
                    vss_ends.push(via_x);
                }
            }
        }
    }

    // buses below the array, and the top bus above it
    let bus_span = (first_track, last_track);
    let top_bus = Rect::new(bus_span.0, top_bus.y0, bus_span.1, top_bus.y1);
    cell.add(metals[track_level], top_bus);
    let buses: Vec<Rect> = buses.iter().map(|bus| Rect::new(bus_span.0, bus.y0, bus_span.1, bus.y1)).collect();
    for bus in &buses {
        cell.add(metals[bus_level], *bus);
    }

    // the ring, with every vss track landed on its lower side through the metals between
    let drawn = cell.bbox().ok_or_else(|| Error::Place("nothing drawn".into()))?;
    let clearance = 500;
    let inner = Rect::new(snap(drawn.x0 - clearance, step), ring_inner_y0, snap_up(drawn.x1 + clearance, step), snap_up(drawn.y1 + clearance, step));
    let sides = tap_ring(cell, inner, Polarity::N)?;
    for level in 1..=bus_level {
        cell.add(metals[level], sides[0]);
    }
    for x in vss_ends {
        for level in (0..=bus_level).rev() {
            let size = mim.vias[level].size;
            let via_x = x + (bus_via.size - size) / 2;
            let via_y = ring_middle - size / 2;
            cell.add(vias[level], Rect::new(via_x, via_y, via_x + size, via_y + size));
        }
    }

    // pins: top on its bus, each group on its own bus, vss on the ring
    let routing = |level: usize| {
        layers.routing_by_drawing(metals[level]).map(|layer| layer.name).ok_or_else(|| Error::Kit(format!("{} has no routing layer for metal {}", K::NAME, level + 1)))
    };
    cell.add_pin("top", PinUse::Signal, Direction::Inout, vec![(routing(track_level)?, top_bus)]);
    for (group, bus) in buses.iter().enumerate() {
        cell.add_pin(&format!("b{group}"), PinUse::Signal, Direction::Inout, vec![(routing(bus_level)?, *bus)]);
    }
    let metal1 = routing(0)?;
    cell.add_pin("vss", PinUse::Ground, Direction::Inout, sides.into_iter().map(|side| (metal1, side)).collect());

    let outline = cell.bbox().unwrap();
    cell.add(layers.boundary, outline);
    cell.shift(-outline.x0, -outline.y0);
    Ok(())
}

fn unit(mim: &MimRules, bottom: usize, w: i64, l: i64, tracks: &[Track], step: i64) -> Result<Unit, Error> {
    let (track_level, top) = (bottom - 1, bottom + 1);
    let down = mim.vias[track_level];
    let island_rule = mim.vias[bottom];
    // tracks spread evenly under the plate, wide enough for the vias from above and below
    let track_width = (down.size + 2 * down.below).max(mim.vias[bottom - 2].size + 2 * mim.vias[bottom - 2].above).max(mim.metals[track_level].width);
    let pitch = snap((w - track_width) / (tracks.len() as i64 - 1), step);
    if pitch < track_width + mim.metals[track_level].space {
        return Err(Error::Size(format!("w = {w} nm leaves no room for {} tracks", tracks.len())));
    }

    // cuts under the top piece
    let inset = mim.top_inset;
    let piece = Rect::new(inset, inset, w - inset, l - inset);
    let margin = mim.plate_enclose_cut.max(inset + mim.top_enclose_cut);
    let xs = cuts(margin, w - margin, mim.cut, mim.cut_space, step);
    let ys = cuts(margin, l - margin, mim.cut, mim.cut_space, step);
    if xs.is_empty() || ys.is_empty() {
        return Err(Error::Size(format!("a {w} x {l} nm plate holds no top-plate cut")));
    }
    let cut_rects = ys.iter().flat_map(|&y| xs.iter().map(move |&x| Rect::new(x, y, x + mim.cut, y + mim.cut))).collect();

    // vias to the tracks in a margin below the plate
    let margin_low = mim.bottom_enclose.max(mim.down_via_to_plate + down.size + down.above);
    let track_x = |index: usize| index as i64 * pitch;
    let via_at = |index: usize, y: i64| {
        let x = track_x(index) + (track_width - down.size) / 2;
        Rect::new(x, y, x + down.size, y + down.size)
    };
    let plate_via: Vec<Rect> = (0..tracks.len()).map(|index| via_at(index, -mim.down_via_to_plate - down.size)).collect();

    // island over the top track and the vss track left of it, with the via up to the tab
    let top_track = tracks.iter().position(|&track| track == Track::Top).filter(|&index| index > 0).ok_or_else(|| Error::Place("no vss track left of top".into()))?;
    let (left, right) = (top_track - 1, top_track);
    let space = mim.metals[bottom].wide_space;
    let island_top = -(margin_low + space).max(mim.foreign_bottom_to_plate);
    let mut height = (island_rule.size + 2 * island_rule.below).max(down.size + 2 * down.above);
    let middle = snap((track_x(left) + track_x(right) + track_width - island_rule.size) / 2, step);
    let x0 = (track_x(left) + (track_width - down.size) / 2 - down.above).min(middle - island_rule.below);
    let x1 = (track_x(right) + (track_width + down.size) / 2 + down.above).max(middle + island_rule.size + island_rule.below);
    while (x1 - x0) * height < mim.metals[bottom].area {
        height += 2 * step;
    }
    let island = Rect::new(x0, island_top - height, x1, island_top);
    let island_via_y = island.y0 + snap((height - island_rule.size) / 2, step);
    let island_via = Rect::new(middle, island_via_y, middle + island_rule.size, island_via_y + island_rule.size);
    let down_y = island.y0 + snap((height - down.size) / 2, step);
    let island_via_down: Vec<Rect> = (0..tracks.len()).map(|index| via_at(index, down_y)).collect();

    // The bottom-plate metal surrounds the island, so that the top plate's island and tab face
    // their own bottom plate only, whatever group the units around belong to.
    let enclose = mim.bottom_enclose;
    let hole = island.grow(space);
    let plate = Rect::new(-enclose, hole.y0 - enclose.max(mim.metals[bottom].width), w + enclose, l + enclose);
    if hole.x0 - plate.x0 < mim.metals[bottom].width || plate.x1 - hole.x1 < mim.metals[bottom].width {
        return Err(Error::Size(format!("w = {w} nm leaves no bottom-plate metal beside the island")));
    }
    let plate_metal = vec![
        Rect::new(plate.x0, hole.y1, plate.x1, plate.y1),
        Rect::new(plate.x0, plate.y0, plate.x1, hole.y0),
        Rect::new(plate.x0, hole.y0, hole.x0, hole.y1),
        Rect::new(hole.x1, hole.y0, plate.x1, hole.y1),
    ];

    // tab of top metal from the piece down over the island via
    let tab_width = (island_rule.size + 2 * island_rule.above).max(mim.metals[top].width);
    let tab_x0 = middle + island_rule.size / 2 - tab_width / 2;
    let tab_x0 = snap(tab_x0, step);
    let tab = Rect::new(tab_x0, island_via.y0 - island_rule.above, tab_x0 + tab_width, piece.y0 + tab_width.min(piece.height()));
    if tab.x0 > island_via.x0 - island_rule.above || tab.x1 < island_via.x1 + island_rule.above {
        return Err(Error::Size("the tab does not cover its via".into()));
    }

    Ok(Unit {
        cuts: cut_rects,
        piece,
        tab,
        plate_metal,
        plate,
        island,
        island_via,
        plate_via,
        island_via_down,
        lowest: island.y0.min(tab.y0).min(plate.y0),
        track_width,
        track_pitch: pitch,
    })
}

/// The least pitches in x and y that keep the rules between neighbouring units, on twice the grid.
fn pitches(mim: &MimRules, bottom: usize, unit: &Unit, w: i64, l: i64, tracks: usize, step: i64) -> (i64, i64) {
    let track_level = bottom - 1;
    let (track_pitch, track_width) = (unit.track_pitch, unit.track_width);
    let (wide_bottom, wide_top) = (mim.metals[bottom].wide_space, mim.metals[bottom + 1].wide_space);
    let (piece, tab, island, plate) = (unit.piece, unit.tab, unit.island, unit.plate);
    let enclose = mim.bottom_enclose;
    let across = [
        w + mim.plate_space,
        plate.width() + wide_bottom,
        w + enclose + mim.foreign_bottom_to_plate,
        piece.x1 + wide_top - piece.x0,
        tab.width() + wide_top,
        wide_top + piece.x1 - tab.x0,
        wide_top + tab.x1 - piece.x0,
        w + mim.top_to_plate - tab.x0,
        tab.x1 + mim.top_to_plate,
        plate.x1 + wide_bottom - island.x0,
        island.x1 + wide_bottom - plate.x0,
        w + mim.foreign_bottom_to_plate - island.x0,
        island.x1 + mim.foreign_bottom_to_plate,
        island.width() + wide_bottom,
        (tracks as i64 - 1) * track_pitch + track_width + mim.metals[track_level].space,
    ];
    // the row below sits under this unit's tab and island
    let below = [
        l + mim.plate_space,
        l + (plate.y1 - l) + wide_bottom - plate.y0,
        l - (tab.y0 - wide_top) - (l - piece.y1),
        l - (tab.y0 - mim.top_to_plate),
        l + (plate.y1 - l) + wide_bottom - island.y0,
        l - (island.y0 - mim.foreign_bottom_to_plate),
        l + mim.foreign_bottom_to_plate - plate.y0,
        plate.y1 + mim.foreign_bottom_to_plate,
    ];
    let pitch = |values: &[i64]| snap_up(*values.iter().max().unwrap(), 2 * step);
    (pitch(&across), pitch(&below))
}
