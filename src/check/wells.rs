//! Every gate region on the side of the n-well that its polarity needs, and every body tied.

use std::collections::{BTreeMap, BTreeSet};

use super::at;
use super::extract::{components, Extraction, Grid};
use super::identify::Owner;
use super::views::MosDevice;
use crate::geom::Rect;
use crate::kit::Polarity;

/// True when the rectangles of `cover` leave no part of `rect` bare.
pub fn covered(rect: &Rect, cover: &[Rect]) -> bool {
    let clipped: Vec<Rect> = cover.iter().filter_map(|shape| shape.intersect(rect)).collect();
    if clipped.is_empty() {
        return false;
    }
    let grid = Grid::new(clipped.iter().chain([rect]));
    grid.fill(&clipped).into_iter().all(|marked| marked)
}

fn name(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "NMOS",
        Polarity::P => "PMOS",
    }
}

/// A PMOS gate region must lie wholly inside the n-well and an NMOS one wholly outside it. A
/// dummy takes the polarity of the devices in its row. The body of every device must be the only
/// named net among the taps of its well, which for an NMOS device is every tap outside the n-well.
pub fn wells(extraction: &Extraction, devices: &[MosDevice], owners: &[Owner], names: &[Option<String>]) -> Vec<String> {
    let mut problems = Vec::new();
    let nwell = &extraction.nwell;
    let (piece_of, _) = components(nwell);

    // polarity of each row from its devices
    let mut row_polarity: Vec<Vec<Polarity>> = vec![Vec::new(); extraction.rows.len()];
    for (gate, owner) in extraction.gates.iter().zip(owners) {
        if let Owner::Device(index) = owner {
            let found = &mut row_polarity[gate.row];
            if !found.contains(&devices[*index].polarity) {
                found.push(devices[*index].polarity);
            }
        }
    }
    for (row, found) in row_polarity.iter().enumerate() {
        if found.len() > 1 {
            problems.push(format!("the row {} holds both NMOS and PMOS devices", at(&extraction.rows[row])));
        }
    }

    // gate regions on the wrong side, counted by device or by row
    let mut misplaced: BTreeMap<(String, &str), (Polarity, usize, Rect)> = BTreeMap::new();
    let mut wells_of: Vec<BTreeSet<Option<usize>>> = vec![BTreeSet::new(); devices.len()];
    for (gate, owner) in extraction.gates.iter().zip(owners) {
        let (polarity, what) = match owner {
            Owner::Device(index) => (devices[*index].polarity, (devices[*index].name.clone(), "gate regions")),
            _ => match row_polarity[gate.row].as_slice() {
                [polarity] => {
                    (*polarity, (format!("the {} row {}", name(*polarity), at(&extraction.rows[gate.row])), "gate regions of no device"))
                }
                _ => continue,
            },
        };
        let touched: Vec<usize> = (0..nwell.len()).filter(|&index| nwell[index].intersect(&gate.rect).is_some()).collect();
        let well = match polarity {
            Polarity::P if covered(&gate.rect, nwell) => Some(Some(piece_of[touched[0]])),
            Polarity::N if touched.is_empty() => Some(None),
            _ => None,
        };
        match (well, owner) {
            (Some(well), Owner::Device(index)) => {
                wells_of[*index].insert(well);
            }
            (Some(_), _) => {}
            (None, _) => {
                misplaced.entry(what).or_insert((polarity, 0, gate.rect)).1 += 1;
            }
        }
    }
    for ((what, kind), (polarity, count, first)) in misplaced {
        let side = match polarity {
            Polarity::P => "not wholly inside the n-well",
            Polarity::N => "overlapping the n-well",
        };
        problems.push(format!("{what} has {count} {kind} {side}, the first at {}", at(&first)));
    }

    // the named nets of the taps in each n-well piece, and outside every piece
    let mut tap_names: BTreeMap<Option<usize>, BTreeSet<&str>> = BTreeMap::new();
    for (tap, net) in extraction.taps.iter().zip(&extraction.tap_nets) {
        let in_pieces: BTreeSet<usize> =
            (0..nwell.len()).filter(|&index| nwell[index].intersect(tap).is_some()).map(|index| piece_of[index]).collect();
        let wells: Vec<Option<usize>> = if in_pieces.is_empty() { vec![None] } else { in_pieces.into_iter().map(Some).collect() };
        for well in wells {
            let entry = tap_names.entry(well).or_default();
            if let Some(name) = names[*net].as_deref() {
                entry.insert(name);
            }
        }
    }
    let piece_box = |piece: usize| {
        Rect::bounding((0..nwell.len()).filter(|&index| piece_of[index] == piece).map(|index| nwell[index])).expect("a piece has a shape")
    };

    for (device, wells) in devices.iter().zip(&wells_of) {
        for well in wells {
            let place = match well {
                Some(piece) => format!("the n-well {}", at(&piece_box(*piece))),
                None => "the substrate outside the n-well".to_string(),
            };
            let found: Vec<&str> = tap_names.get(well).map(|set| set.iter().copied().collect()).unwrap_or_default();
            match found.as_slice() {
                [] => problems.push(format!("{} has its body on {}, but {place} holds no tap on a named net", device.name, device.body)),
                [only] if *only == device.body => {}
                _ => problems.push(format!(
                    "{} has its body on {}, but the taps of {place} are on {}",
                    device.name,
                    device.body,
                    found.join(" and ")
                )),
            }
        }
    }
    problems
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cover_has_no_gap() {
        let gate = Rect::new(0, 0, 100, 100);
        assert!(covered(&gate, &[Rect::new(-10, -10, 110, 110)]));
        assert!(covered(&gate, &[Rect::new(0, 0, 50, 100), Rect::new(50, 0, 100, 100)]));
        assert!(!covered(&gate, &[Rect::new(0, 0, 50, 100), Rect::new(55, 0, 100, 100)]));
        assert!(!covered(&gate, &[Rect::new(5, 0, 100, 100)]));
        assert!(!covered(&gate, &[Rect::new(100, 0, 200, 100)]));
        assert!(!covered(&gate, &[]));
    }
}
