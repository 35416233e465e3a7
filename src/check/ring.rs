//! Guard ring topology on a compressed grid.

use std::collections::BTreeSet;

use super::at;
use super::extract::{components, Extraction, Grid};
use super::wells::covered;
use crate::geom::Rect;

/// Problems with the ring: the taps that face the outside must form one piece, the ring, and
/// every device diffusion and MIM plate must lie in an area it encloses. Tap shapes inside the
/// ring are free, joined to it or not, as is the number of areas they divide it into.
pub fn ring(taps: &[Rect], diffusion: &[Rect], plates: &[Rect]) -> Vec<String> {
    if taps.is_empty() {
        return vec!["the top cell has no tap shapes".into()];
    }
    let enclosed: Vec<(&str, &Rect)> = diffusion.iter().map(|rect| ("diffusion", rect)).chain(plates.iter().map(|rect| ("MIM plate", rect))).collect();

    // one cell of margin all round, so that the outside is a single region
    let outer = Rect::bounding(taps.iter().chain(diffusion).chain(plates).copied()).expect("taps are present").grow(1);
    let grid = Grid::new(taps.iter().chain(diffusion).chain(plates).chain([&outer]));
    let tap = grid.fill(taps);

    // The background is joined corner to corner, so a ring that only meets itself at a corner is open.
    let mut problems = Vec::new();
    let (piece, _) = grid.flood(&tap, false);
    let background: Vec<bool> = tap.iter().map(|tap| !tap).collect();
    let (region, regions) = grid.flood(&background, true);
    let outside = region[0];

    // pieces with a cell next to the outside, corners included
    let (columns, rows) = (grid.columns() as i64, grid.rows() as i64);
    let mut facing = BTreeSet::new();
    for (cell, piece) in piece.iter().enumerate() {
        let Some(piece) = piece else { continue };
        let (column, row) = (cell as i64 % columns, cell as i64 / columns);
        let neighbours = (-1..=1).flat_map(|dy| (-1..=1).map(move |dx| (column + dx, row + dy)));
        if neighbours
            .filter(|&(x, y)| x >= 0 && y >= 0 && x < columns && y < rows)
            .any(|(x, y)| region[(y * columns + x) as usize] == outside)
        {
            facing.insert(*piece);
        }
    }
    if facing.len() > 1 {
        problems.push(format!("the taps form {} separate pieces", facing.len()));
    }
    match regions - 1 {
        0 => {
            problems.push("the ring is open, its taps enclose nothing".into());
            return problems;
        }
        holes if holes > 1 && facing.len() > 1 => problems.push(format!("the taps enclose {holes} separate areas")),
        _ => {}
    }

    for (kind, rect) in enclosed {
        let (columns, rows) = grid.span(rect);
        let cells: Vec<usize> =
            rows.flat_map(|row| columns.clone().map(move |column| (column, row))).map(|(column, row)| grid.index(column, row)).collect();
        if cells.iter().any(|&cell| tap[cell]) {
            problems.push(format!("{kind} {} overlaps a tap", at(rect)));
        } else if cells.iter().any(|&cell| region[cell] == outside) {
            problems.push(format!("{kind} {} lies outside the ring", at(rect)));
        }
    }
    problems
}

/// The same for the ring of well taps in each n-well that lies inside the cell's ring, as around
/// a PMOS pair in an NMOS cell, for the diffusion wholly inside that well.
pub fn well_rings(extraction: &Extraction) -> Vec<String> {
    let nwell = &extraction.nwell;
    let (piece_of, pieces) = components(nwell);
    let Some(cell_ring) = Rect::bounding(extraction.taps.iter().copied()) else {
        return Vec::new();
    };
    let mut problems = Vec::new();
    for piece in 0..pieces {
        let shapes: Vec<Rect> = (0..nwell.len()).filter(|&index| piece_of[index] == piece).map(|index| nwell[index]).collect();
        let extent = Rect::bounding(shapes.iter().copied()).expect("a piece has a shape");
        let inner = extent.x0 > cell_ring.x0 && extent.y0 > cell_ring.y0 && extent.x1 < cell_ring.x1 && extent.y1 < cell_ring.y1;
        let taps: Vec<Rect> = extraction.taps.iter().filter(|tap| shapes.iter().any(|well| well.intersect(tap).is_some())).copied().collect();
        let diffusion: Vec<Rect> = extraction.diffusion.iter().filter(|diff| covered(diff, &shapes)).copied().collect();
        if !inner || diffusion.is_empty() {
            continue;
        }
        let place = at(&extent);
        if taps.is_empty() {
            problems.push(format!("the n-well {place} holds diffusion but no tap"));
            continue;
        }
        problems.extend(ring(&taps, &diffusion, &[]).into_iter().map(|problem| format!("in the n-well {place}, {problem}")));
    }
    problems
}

#[cfg(test)]
mod tests {
    use super::*;

    fn frame(x0: i64, y0: i64, x1: i64, y1: i64, width: i64) -> Vec<Rect> {
        vec![
            Rect::new(x0, y0, x1, y0 + width),
            Rect::new(x0, y1 - width, x1, y1),
            Rect::new(x0, y0, x0 + width, y1),
            Rect::new(x1 - width, y0, x1, y1),
        ]
    }

    #[test]
    fn closed_ring_passes() {
        let diffusion = [Rect::new(1000, 1000, 2000, 2000)];
        assert!(ring(&frame(0, 0, 3000, 3000, 330), &diffusion, &[]).is_empty());
    }

    #[test]
    fn open_ring_fails() {
        let diffusion = [Rect::new(1000, 1000, 2000, 2000)];
        let mut taps = frame(0, 0, 3000, 3000, 330);
        taps.remove(1);
        assert!(ring(&taps, &diffusion, &[])[0].contains("open"));
    }

    #[test]
    fn ring_meeting_at_a_corner_is_open() {
        // the right side stops one tap width short, touching the top side only at its corner
        let taps =
            vec![Rect::new(0, 0, 3000, 330), Rect::new(0, 2670, 2670, 3000), Rect::new(0, 0, 330, 3000), Rect::new(2670, 0, 3000, 2670)];
        let diffusion = [Rect::new(1000, 1000, 2000, 2000)];
        assert!(!ring(&taps, &diffusion, &[]).is_empty());
    }

    #[test]
    fn diffusion_outside_or_on_the_ring_fails() {
        let taps = frame(0, 0, 3000, 3000, 330);
        assert!(ring(&taps, &[Rect::new(3500, 1000, 4000, 2000)], &[])[0].contains("outside"));
        assert!(ring(&taps, &[Rect::new(2000, 1000, 2800, 2000)], &[])[0].contains("overlaps"));
        assert!(ring(&taps, &[Rect::new(1000, 1000, 2670, 2000)], &[]).is_empty());
    }

    #[test]
    fn plates_must_lie_inside_the_ring() {
        let taps = frame(0, 0, 3000, 3000, 330);
        assert!(ring(&taps, &[], &[Rect::new(1000, 1000, 2000, 2000)]).is_empty());
        assert_eq!(ring(&taps, &[], &[Rect::new(3500, 1000, 4500, 2000)]), ["MIM plate (3.5, 1)-(4.5, 2) um lies outside the ring"]);
        let mut open = taps.clone();
        open.remove(1);
        assert!(ring(&open, &[], &[Rect::new(1000, 1000, 2000, 2000)])[0].contains("open"));
    }

    #[test]
    fn taps_inside_the_ring_pass() {
        let diffusion = [Rect::new(1000, 1000, 2000, 2000)];
        let mut island = frame(0, 0, 3000, 3000, 330);
        island.push(Rect::new(500, 335, 700, 2665));
        assert!(ring(&island, &diffusion, &[]).is_empty());

        // a strip from the bottom side to the top side, and an inner ring around the diffusion
        let mut across = frame(0, 0, 3000, 3000, 330);
        across.push(Rect::new(500, 330, 700, 2670));
        assert!(ring(&across, &diffusion, &[]).is_empty());
        let mut double = frame(0, 0, 3000, 3000, 330);
        double.extend(frame(600, 600, 2400, 2400, 200));
        assert!(ring(&double, &diffusion, &[]).is_empty());
    }

    #[test]
    fn taps_outside_the_ring_fail() {
        let diffusion = [Rect::new(1000, 1000, 2000, 2000)];
        let mut taps = frame(0, 0, 3000, 3000, 330);
        taps.push(Rect::new(-300, 0, -5, 3000));
        assert_eq!(ring(&taps, &diffusion, &[]), ["the taps form 2 separate pieces"]);
        taps.push(Rect::new(-305, 3005, 0, 3300));
        assert!(ring(&taps, &diffusion, &[])[0].contains("3 separate pieces"));
    }

    #[test]
    fn strip_closing_an_open_ring_is_still_open() {
        // the top side is missing, and a strip across the ring closes only the lower area
        let mut taps = frame(0, 0, 3000, 3000, 330);
        taps.remove(1);
        taps.push(Rect::new(0, 2200, 3000, 2400));
        assert!(ring(&taps, &[Rect::new(1000, 1000, 2000, 2000)], &[]).is_empty());
        assert!(ring(&taps, &[Rect::new(1000, 2500, 2000, 2800)], &[])[0].contains("outside"));
    }

    #[test]
    fn two_rings_fail() {
        let mut taps = frame(0, 0, 3000, 3000, 330);
        taps.extend(frame(4000, 0, 7000, 3000, 330));
        let problems = ring(&taps, &[Rect::new(1000, 1000, 2000, 2000)], &[]);
        assert!(problems.iter().any(|problem| problem.contains("2 separate pieces")));
        assert!(problems.iter().any(|problem| problem.contains("2 separate areas")));
    }
}
