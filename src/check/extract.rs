//! Conductors and gate regions of the top cell, derived from the kit's layer map.

use std::collections::hash_map::Entry;
use std::collections::HashMap;
use std::ops::Range;

use super::views::Layout;
use crate::geom::Rect;
use crate::kit::{Layer, LayerMap};

/// Disjoint sets of conductor pieces.
pub struct Sets {
    parent: Vec<usize>,
}

impl Sets {
    pub fn new(count: usize) -> Sets {
        Sets { parent: (0..count).collect() }
    }

    /// Adds `count` new items and returns the first of them.
    pub fn grow(&mut self, count: usize) -> usize {
        let first = self.parent.len();
        self.parent.extend(first..first + count);
        first
    }

    pub fn find(&mut self, mut item: usize) -> usize {
        while self.parent[item] != item {
            self.parent[item] = self.parent[self.parent[item]];
            item = self.parent[item];
        }
        item
    }

    pub fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }

    fn join_all(&mut self, items: &[usize]) {
        for pair in items.windows(2) {
            self.join(pair[0], pair[1]);
        }
    }
}

/// Groups rectangles that overlap or share an edge. Returns the group of each rectangle and the
/// number of groups, numbered in the order of their first rectangle.
pub fn components(rects: &[Rect]) -> (Vec<usize>, usize) {
    let mut sets = Sets::new(rects.len());
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_by_key(|&index| rects[index].x0);
    for (position, &a) in order.iter().enumerate() {
        for &b in &order[position + 1..] {
            if rects[b].x0 > rects[a].x1 {
                break;
            }
            if rects[a].touches(&rects[b]) {
                sets.join(a, b);
            }
        }
    }

    let mut numbers = HashMap::new();
    let group = (0..rects.len())
        .map(|index| {
            let root = sets.find(index);
            let next = numbers.len();
            *numbers.entry(root).or_insert(next)
        })
        .collect();
    (group, numbers.len())
}

/// A compressed grid: its cells lie between consecutive coordinates of a set of rectangles.
pub struct Grid {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
}

impl Grid {
    pub fn new<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Grid {
        let (mut xs, mut ys) = (Vec::new(), Vec::new());
        for rect in rects {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        for coordinates in [&mut xs, &mut ys] {
            coordinates.sort_unstable();
            coordinates.dedup();
        }
        Grid { xs, ys }
    }

    pub fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    pub fn rows(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    pub fn index(&self, column: usize, row: usize) -> usize {
        row * self.columns() + column
    }

    /// The columns and rows of the cells that share area with `rect`.
    pub fn span(&self, rect: &Rect) -> (Range<usize>, Range<usize>) {
        let cover = |coordinates: &[i64], low: i64, high: i64| {
            let first = coordinates.partition_point(|&c| c <= low).saturating_sub(1);
            let end = coordinates.partition_point(|&c| c < high).min(coordinates.len().saturating_sub(1));
            first..end.max(first)
        };
        (cover(&self.xs, rect.x0, rect.x1), cover(&self.ys, rect.y0, rect.y1))
    }

    pub fn fill<'a>(&self, rects: impl IntoIterator<Item = &'a Rect>) -> Vec<bool> {
        let mut marked = vec![false; self.columns() * self.rows()];
        for rect in rects {
            let (columns, rows) = self.span(rect);
            for row in rows {
                for column in columns.clone() {
                    marked[self.index(column, row)] = true;
                }
            }
        }
        marked
    }

    /// Groups of marked cells joined edge to edge, and also corner to corner with `diagonal`.
    pub fn flood(&self, marked: &[bool], diagonal: bool) -> (Vec<Option<usize>>, usize) {
        let (columns, rows) = (self.columns() as i64, self.rows() as i64);
        let mut group = vec![None; marked.len()];
        let mut count = 0;
        let mut stack = Vec::new();
        for start in 0..marked.len() {
            if !marked[start] || group[start].is_some() {
                continue;
            }
            group[start] = Some(count);
            stack.push(start);
            while let Some(index) = stack.pop() {
                let (column, row) = ((index as i64) % columns, (index as i64) / columns);
                for dy in -1..=1i64 {
                    for dx in -1..=1i64 {
                        if (dx, dy) == (0, 0) || (!diagonal && dx != 0 && dy != 0) {
                            continue;
                        }
                        let (x, y) = (column + dx, row + dy);
                        if x < 0 || y < 0 || x >= columns || y >= rows {
                            continue;
                        }
                        let next = (y * columns + x) as usize;
                        if marked[next] && group[next].is_none() {
                            group[next] = Some(count);
                            stack.push(next);
                        }
                    }
                }
            }
            count += 1;
        }
        (group, count)
    }
}

/// The shapes of one conductor layer, each tagged with its conductor.
struct Plane {
    rects: Vec<Rect>,
    ids: Vec<usize>,
}

impl Plane {
    fn new(rects: Vec<Rect>, sets: &mut Sets) -> Plane {
        let (group, count) = components(&rects);
        let first = sets.grow(count);
        Plane { ids: group.iter().map(|group| first + group).collect(), rects }
    }

    fn overlapping<'a>(&'a self, area: &'a Rect) -> impl Iterator<Item = usize> + 'a {
        self.rects.iter().zip(&self.ids).filter(|(rect, _)| rect.intersect(area).is_some()).map(|(_, id)| *id)
    }
}

#[derive(Clone, Copy, PartialEq)]
enum Cell {
    Outside,
    Channel(usize),
    Piece(usize),
}

/// One diffusion row on its own grid, split by poly into channels and source/drain pieces.
struct Row {
    bbox: Rect,
    grid: Grid,
    cells: Vec<Cell>,
}

impl Row {
    fn pieces_under(&self, area: &Rect) -> Vec<usize> {
        let (columns, rows) = self.grid.span(area);
        let mut found = Vec::new();
        for row in rows {
            for column in columns.clone() {
                if let Cell::Piece(id) = self.cells[self.grid.index(column, row)] {
                    found.push(id);
                }
            }
        }
        found
    }
}

/// A gate region (poly over diffusion) with its nets.
#[derive(Clone, Debug)]
pub struct Gate {
    pub rect: Rect,
    pub row: usize,
    /// Whether the current flows along x, which it does between vertical fingers.
    pub along_x: Option<bool>,
    pub gate: usize,
    /// The nets of the source/drain pieces on either side, in increasing x or y.
    pub ends: Option<[usize; 2]>,
    /// Why the region is not a transistor channel, when it is not.
    pub problem: Option<String>,
}

impl Gate {
    /// Drawn width and length in nm, for a plain channel.
    pub fn size(&self) -> Option<(i64, i64)> {
        match self.along_x? {
            true => Some((self.rect.height(), self.rect.width())),
            false => Some((self.rect.width(), self.rect.height())),
        }
    }
}

/// A MIM unit: its plate shape, the net of its top plate and the nets of the bottom-plate metal
/// under it.
#[derive(Clone, Debug)]
pub struct Unit {
    pub rect: Rect,
    pub top: usize,
    pub bottom: Vec<usize>,
}

pub struct Extraction {
    pub diffusion: Vec<Rect>,
    pub taps: Vec<Rect>,
    /// The net of each tap shape, in the order of `taps`.
    pub tap_nets: Vec<usize>,
    pub nwell: Vec<Rect>,
    /// The extent of each diffusion row.
    pub rows: Vec<Rect>,
    pub gates: Vec<Gate>,
    pub units: Vec<Unit>,
    /// The nets under each label of the layout, in its order.
    pub labels: Vec<Vec<usize>>,
    pub nets: usize,
}

pub fn extract(layout: &Layout, layers: &LayerMap) -> Extraction {
    let poly = layout.rects(layers.poly).to_vec();
    let (diffusion, taps) = split_diffusion(layout, layers, &poly);
    let mut sets = Sets::new(0);

    // conductors of one layer
    let tap_plane = Plane::new(taps.clone(), &mut sets);
    let mut conductor_layers = vec![layers.poly, layers.metal1, layers.metal2, layers.mim.plate];
    conductor_layers.extend(layers.local);
    conductor_layers.extend(layers.upper.iter().map(|upper| upper.metal));
    conductor_layers.extend(layers.routing.iter().map(|routing| routing.drawing));
    let mut planes: HashMap<Layer, Plane> = HashMap::new();
    for layer in conductor_layers {
        if let Entry::Vacant(slot) = planes.entry(layer) {
            slot.insert(Plane::new(layout.rects(layer).to_vec(), &mut sets));
        }
    }

    // diffusion rows and their channels
    let (row_of, row_count) = components(&diffusion);
    let mut rows = Vec::new();
    let mut channels = Vec::new();
    for row_index in 0..row_count {
        let members: Vec<Rect> = diffusion.iter().zip(&row_of).filter(|(_, row)| **row == row_index).map(|(rect, _)| *rect).collect();
        let (row, found) = split_row(&members, &poly, &mut sets);
        channels.extend(found.into_iter().map(|channel| (row_index, channel)));
        rows.push(row);
    }

    // contacts and vias
    let contact_top = layers.local.unwrap_or(layers.metal1);
    for contact in layout.rects(layers.contact) {
        let mut joined: Vec<usize> = planes[&layers.poly].overlapping(contact).collect();
        joined.extend(tap_plane.overlapping(contact));
        joined.extend(planes[&contact_top].overlapping(contact));
        for row in rows.iter().filter(|row| row.bbox.intersect(contact).is_some()) {
            joined.extend(row.pieces_under(contact));
        }
        sets.join_all(&joined);
    }
    if let (Some(local), Some(via)) = (layers.local, layers.local_via) {
        for cut in layout.rects(via) {
            let mut joined: Vec<usize> = planes[&local].overlapping(cut).collect();
            joined.extend(planes[&layers.metal1].overlapping(cut));
            sets.join_all(&joined);
        }
    }
    for cut in layout.rects(layers.via1) {
        let mut joined: Vec<usize> = planes[&layers.metal1].overlapping(cut).collect();
        joined.extend(planes[&layers.metal2].overlapping(cut));
        sets.join_all(&joined);
    }

    // A MIM via on a plate lands on the top plate, not on the metal under it.
    let mut below = layers.metal2;
    let mut cut_layers: Vec<(Layer, Option<Layer>, Option<Layer>)> = Vec::new();
    for upper in &layers.upper {
        cut_layers.push((upper.via, Some(below), Some(upper.metal)));
        below = upper.metal;
    }
    if !cut_layers.iter().any(|(via, _, _)| *via == layers.mim.via) {
        cut_layers.push((layers.mim.via, None, None));
    }
    for (via, lower, upper) in cut_layers {
        for cut in layout.rects(via) {
            let plates: Vec<usize> = if via == layers.mim.via { planes[&layers.mim.plate].overlapping(cut).collect() } else { Vec::new() };
            let mut joined = Vec::new();
            if plates.is_empty() {
                joined.extend(lower.iter().flat_map(|layer| planes[layer].overlapping(cut)));
                joined.extend(upper.iter().flat_map(|layer| planes[layer].overlapping(cut)));
            } else {
                joined.extend(plates);
                joined.extend(planes[&layers.mim.top].overlapping(cut));
            }
            sets.join_all(&joined);
        }
    }

    // nets, numbered densely
    let mut numbers: HashMap<usize, usize> = HashMap::new();
    let mut net = |sets: &mut Sets, id: usize| {
        let root = sets.find(id);
        let next = numbers.len();
        *numbers.entry(root).or_insert(next)
    };

    let mut gates = Vec::new();
    for (row, channel) in channels {
        let poly_id = planes[&layers.poly].overlapping(&channel.rect).next().expect("a channel lies under poly");
        gates.push(Gate {
            rect: channel.rect,
            row,
            along_x: channel.along_x,
            gate: net(&mut sets, poly_id),
            ends: channel.ends.map(|[a, b]| [net(&mut sets, a), net(&mut sets, b)]),
            problem: channel.problem,
        });
    }

    let mut units = Vec::new();
    let plates = &planes[&layers.mim.plate];
    for (rect, id) in plates.rects.iter().zip(&plates.ids) {
        let mut bottom: Vec<usize> = planes[&layers.mim.bottom].overlapping(rect).map(|piece| net(&mut sets, piece)).collect();
        bottom.sort_unstable();
        bottom.dedup();
        units.push(Unit { rect: *rect, top: net(&mut sets, *id), bottom });
    }

    let mut labels = Vec::new();
    for label in &layout.labels {
        let plane = &planes[&label.drawing];
        let mut under: Vec<usize> = Vec::new();
        for (rect, id) in plane.rects.iter().zip(&plane.ids) {
            if rect.contains_point(label.x, label.y) {
                under.push(net(&mut sets, *id));
            }
        }
        under.sort_unstable();
        under.dedup();
        labels.push(under);
    }

    let tap_nets = tap_plane.ids.iter().map(|id| net(&mut sets, *id)).collect();
    Extraction {
        diffusion,
        taps,
        tap_nets,
        nwell: layout.rects(layers.nwell).to_vec(),
        rows: rows.iter().map(|row| row.bbox).collect(),
        gates,
        units,
        labels,
        nets: numbers.len(),
    }
}

/// Device diffusion and taps. A kit that draws both on one layer has its taps told apart as the
/// diffusion that no poly crosses.
fn split_diffusion(layout: &Layout, layers: &LayerMap, poly: &[Rect]) -> (Vec<Rect>, Vec<Rect>) {
    if layers.diff != layers.tap {
        return (layout.rects(layers.diff).to_vec(), layout.rects(layers.tap).to_vec());
    }
    let shapes = layout.rects(layers.diff);
    let (group, count) = components(shapes);
    let mut crossed = vec![false; count];
    for (rect, group) in shapes.iter().zip(&group) {
        if poly.iter().any(|poly| poly.intersect(rect).is_some()) {
            crossed[*group] = true;
        }
    }
    let (mut diffusion, mut taps) = (Vec::new(), Vec::new());
    for (rect, group) in shapes.iter().zip(&group) {
        if crossed[*group] {
            diffusion.push(*rect)
        } else {
            taps.push(*rect)
        }
    }
    (diffusion, taps)
}

struct Channel {
    rect: Rect,
    along_x: Option<bool>,
    ends: Option<[usize; 2]>,
    problem: Option<String>,
}

#[derive(PartialEq)]
enum Side {
    Open,
    Piece(usize),
    Mixed,
}

fn split_row(members: &[Rect], poly: &[Rect], sets: &mut Sets) -> (Row, Vec<Channel>) {
    let bbox = Rect::bounding(members.iter().copied()).expect("a row has a rectangle");
    let clipped: Vec<Rect> = poly.iter().filter_map(|poly| poly.intersect(&bbox)).collect();
    let grid = Grid::new(members.iter().chain(&clipped));
    let diffusion = grid.fill(members);
    let covered = grid.fill(&clipped);

    let channel_cells: Vec<bool> = diffusion.iter().zip(&covered).map(|(diff, poly)| *diff && *poly).collect();
    let piece_cells: Vec<bool> = diffusion.iter().zip(&covered).map(|(diff, poly)| *diff && !*poly).collect();
    let (channel_of, channel_count) = grid.flood(&channel_cells, false);
    let (piece_of, piece_count) = grid.flood(&piece_cells, false);
    let first_piece = sets.grow(piece_count);
    let cells: Vec<Cell> = (0..channel_of.len())
        .map(|index| match (channel_of[index], piece_of[index]) {
            (Some(channel), _) => Cell::Channel(channel),
            (None, Some(piece)) => Cell::Piece(first_piece + piece),
            (None, None) => Cell::Outside,
        })
        .collect();

    // extent of each channel in cells
    let mut extent: Vec<(usize, usize, usize, usize, usize)> = vec![(usize::MAX, usize::MAX, 0, 0, 0); channel_count];
    for row in 0..grid.rows() {
        for column in 0..grid.columns() {
            if let Some(channel) = channel_of[grid.index(column, row)] {
                let (c0, r0, c1, r1, count) = &mut extent[channel];
                (*c0, *r0, *c1, *r1, *count) = ((*c0).min(column), (*r0).min(row), (*c1).max(column), (*r1).max(row), *count + 1);
            }
        }
    }

    let side = |positions: Vec<Option<(usize, usize)>>| {
        let kinds: Vec<Cell> =
            positions.into_iter().map(|position| position.map_or(Cell::Outside, |(column, row)| cells[grid.index(column, row)])).collect();
        match kinds[0] {
            Cell::Outside if kinds.iter().all(|kind| *kind == Cell::Outside) => Side::Open,
            Cell::Piece(id) if kinds.iter().all(|kind| *kind == Cell::Piece(id)) => Side::Piece(id),
            _ => Side::Mixed,
        }
    };

    let mut channels = Vec::new();
    for (c0, r0, c1, r1, count) in extent {
        let rect = Rect::new(grid.xs[c0], grid.ys[r0], grid.xs[c1 + 1], grid.ys[r1 + 1]);
        let mut channel = Channel { rect, along_x: None, ends: None, problem: None };
        if count != (c1 - c0 + 1) * (r1 - r0 + 1) {
            channel.problem = Some("is not a rectangle".into());
            channels.push(channel);
            continue;
        }

        let left = side((r0..=r1).map(|row| c0.checked_sub(1).map(|column| (column, row))).collect());
        let right = side((r0..=r1).map(|row| (c1 + 1 < grid.columns()).then_some((c1 + 1, row))).collect());
        let below = side((c0..=c1).map(|column| r0.checked_sub(1).map(|row| (column, row))).collect());
        let above = side((c0..=c1).map(|column| (r1 + 1 < grid.rows()).then_some((column, r1 + 1))).collect());
        match (left, right, below, above) {
            (Side::Piece(a), Side::Piece(b), Side::Open, Side::Open) if a != b => {
                channel.along_x = Some(true);
                channel.ends = Some([a, b]);
            }
            (Side::Open, Side::Open, Side::Piece(a), Side::Piece(b)) if a != b => {
                channel.along_x = Some(false);
                channel.ends = Some([a, b]);
            }
            _ => channel.problem = Some("does not cut its diffusion into one source and one drain".into()),
        }
        channels.push(channel);
    }
    (Row { bbox, grid, cells }, channels)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn span_counts_only_shared_area() {
        let grid = Grid::new(&[Rect::new(0, 0, 10, 10), Rect::new(20, 0, 30, 10)]);
        assert_eq!(grid.xs, [0, 10, 20, 30]);
        assert_eq!(grid.span(&Rect::new(10, 0, 20, 10)).0, 1..2);
        assert_eq!(grid.span(&Rect::new(5, 0, 25, 10)).0, 0..3);
        assert!(grid.span(&Rect::new(30, 0, 40, 10)).0.is_empty());
        assert!(grid.span(&Rect::new(-10, 0, 0, 10)).0.is_empty());
    }

    #[test]
    fn flood_joins_corners_only_when_asked() {
        let grid = Grid::new(&[Rect::new(0, 0, 1, 1), Rect::new(1, 1, 2, 2)]);
        let marked = grid.fill(&[Rect::new(0, 0, 1, 1), Rect::new(1, 1, 2, 2)]);
        assert_eq!(grid.flood(&marked, false).1, 2);
        assert_eq!(grid.flood(&marked, true).1, 1);
    }
}
