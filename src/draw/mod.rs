//! Drawing: fingers, taps, rings and straps.

pub mod mirror;

use crate::geom::Rect;

/// Snaps down to the grid.
pub fn snap(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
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
}
