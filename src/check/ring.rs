//! Guard ring topology on a compressed grid.

use super::at;
use super::extract::Grid;
use crate::geom::Rect;

/// Problems with the ring: the taps must form one region with exactly one hole, and every device
/// diffusion must lie in that hole.
pub fn ring(taps: &[Rect], diffusion: &[Rect]) -> Vec<String> {
    if taps.is_empty() {
        return vec!["the top cell has no tap shapes".into()];
    }

    // one cell of margin all round, so that the outside is a single region
    let outer = Rect::bounding(taps.iter().chain(diffusion).copied()).expect("taps are present").grow(1);
    let grid = Grid::new(taps.iter().chain(diffusion).chain([&outer]));
    let tap = grid.fill(taps);

    let mut problems = Vec::new();
    let (_, pieces) = grid.flood(&tap, false);
    if pieces > 1 {
        problems.push(format!("the taps form {pieces} separate pieces"));
    }

    // The background is joined corner to corner, so a ring that only meets itself at a corner is open.
    let background: Vec<bool> = tap.iter().map(|tap| !tap).collect();
    let (region, regions) = grid.flood(&background, true);
    let outside = region[0];
    match regions - 1 {
        0 => {
            problems.push("the ring is open, its taps enclose nothing".into());
            return problems;
        }
        1 => {}
        holes => problems.push(format!("the taps enclose {holes} separate areas")),
    }

    for rect in diffusion {
        let (columns, rows) = grid.span(rect);
        let cells: Vec<usize> =
            rows.flat_map(|row| columns.clone().map(move |column| (column, row))).map(|(column, row)| grid.index(column, row)).collect();
        if cells.iter().any(|&cell| tap[cell]) {
            problems.push(format!("diffusion {} overlaps a tap", at(rect)));
        } else if cells.iter().any(|&cell| region[cell] == outside) {
            problems.push(format!("diffusion {} lies outside the ring", at(rect)));
        }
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
        assert!(ring(&frame(0, 0, 3000, 3000, 330), &diffusion).is_empty());
    }

    #[test]
    fn open_ring_fails() {
        let diffusion = [Rect::new(1000, 1000, 2000, 2000)];
        let mut taps = frame(0, 0, 3000, 3000, 330);
        taps.remove(1);
        assert!(ring(&taps, &diffusion)[0].contains("open"));
    }

    #[test]
    fn ring_meeting_at_a_corner_is_open() {
        // the right side stops one tap width short, touching the top side only at its corner
        let taps =
            vec![Rect::new(0, 0, 3000, 330), Rect::new(0, 2670, 2670, 3000), Rect::new(0, 0, 330, 3000), Rect::new(2670, 0, 3000, 2670)];
        let diffusion = [Rect::new(1000, 1000, 2000, 2000)];
        assert!(!ring(&taps, &diffusion).is_empty());
    }

    #[test]
    fn diffusion_outside_or_on_the_ring_fails() {
        let taps = frame(0, 0, 3000, 3000, 330);
        assert!(ring(&taps, &[Rect::new(3500, 1000, 4000, 2000)])[0].contains("outside"));
        assert!(ring(&taps, &[Rect::new(2000, 1000, 2800, 2000)])[0].contains("overlaps"));
        assert!(ring(&taps, &[Rect::new(1000, 1000, 2670, 2000)]).is_empty());
    }

    #[test]
    fn two_rings_fail() {
        let mut taps = frame(0, 0, 3000, 3000, 330);
        taps.extend(frame(4000, 0, 7000, 3000, 330));
        let problems = ring(&taps, &[Rect::new(1000, 1000, 2000, 2000)]);
        assert!(problems.iter().any(|problem| problem.contains("2 separate pieces")));
        assert!(problems.iter().any(|problem| problem.contains("2 separate areas")));
    }
}
