//! An array of MIM unit capacitors in ratio groups, common-centroid inside a ring of dummy units.

use std::marker::PhantomData;

use crate::cell::Cell;
use crate::device::{Device, Mim};
use crate::draw::caps::{draw, CapGrid};
use crate::kit::Kit;
use crate::place::Slot;
use crate::Error;

/// Group i holds `ratio[i] * units` unit capacitors of `w` by `l` nm, and the group's
/// bottom plates are the port `b<i>`. Every group shares the top plate `top`.
#[derive(Clone, Debug)]
pub struct CapArray<K: Kit> {
    pub name: String,
    pub w: i64,
    pub l: i64,
    pub ratio: Vec<u32>,
    pub units: u32,
    kit: PhantomData<K>,
}

impl<K: Kit> CapArray<K> {
    pub fn new(name: &str, w: i64, l: i64, ratio: &[u32], units: u32) -> CapArray<K> {
        CapArray { name: name.to_string(), w, l, ratio: ratio.to_vec(), units, kit: PhantomData }
    }

    /// The cell, with ports `top`, `b0 b1 ...` and `vss`.
    ///
    /// ```
    /// use lazymirror::kit::Sky130;
    /// use lazymirror::primitives::CapArray;
    /// let cell = CapArray::<Sky130>::new("c", 5000, 5000, &[1, 1], 1).build();
    /// assert!(cell.is_err());
    /// let cell = CapArray::<Sky130>::new("c", 5000, 5000, &[1, 2], 2).build().unwrap();
    /// let text = lazymirror::write::spice::netlist(&cell);
    /// assert!(text.contains(".subckt c top b0 b1 vss"));
    /// assert!(text.contains("xc1_3 top b1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5"));
    /// ```
    pub fn build(&self) -> Result<Cell<K>, Error> {
        let fail = |reason: String| Error::Place(format!("{}: {reason}", self.name));
        let rules = K::mim_rules().ok_or_else(|| Error::Kit(format!("{} has no MIM rules", K::NAME)))?;
        let grid = K::rules().ok_or_else(|| Error::Kit(format!("{} has no drawing rules yet", K::NAME)))?.grid;
        for (name, value) in [("w", self.w), ("l", self.l)] {
            if value < rules.plate_min {
                return Err(Error::Size(format!("{}: {name} = {value} nm is under the {} MIM minimum of {} nm", self.name, K::NAME, rules.plate_min)));
            }
            // a unit's centre must sit on the grid, so its sides are whole double steps
            if value % (2 * grid) != 0 {
                return Err(Error::Size(format!("{}: {name} = {value} nm is no multiple of {} nm", self.name, 2 * grid)));
            }
        }
        let places = placement(&self.ratio, self.units).map_err(|error| fail(error.to_string()))?;

        let mut cell = Cell::new(self.name.clone());
        let unit = Device::Mim(Mim::new(self.w, self.l));
        let bottoms: Vec<String> = (0..self.ratio.len()).map(|group| format!("b{group}")).collect();
        for (group, bottom) in bottoms.iter().enumerate() {
            let count = places.iter().flatten().filter(|&&slot| slot == Slot::Member(group)).count();
            for index in 0..count {
                cell.add_device(&format!("xc{group}_{index}"), unit, ["top", bottom.as_str()]);
            }
        }
        let dummies = places.iter().flatten().filter(|&&slot| slot == Slot::Dummy).count();
        for index in 0..dummies {
            cell.add_device(&format!("xcd{index}"), unit, ["vss", "vss"]);
        }

        let plan = CapGrid { w: self.w, l: self.l, places: &places, groups: self.ratio.len() };
        draw(&mut cell, &plan).map_err(|error| fail(error.to_string()))?;
        Ok(cell)
    }
}

/// The places of every unit, row 0 at the top, with a ring of dummy places around the core.
///
/// Every group takes point-symmetric pairs of places about the core's centre, and the one
/// group with an odd count also takes the centre, so every group's centroid is the centre.
/// Orbits of four places (mirrored in both axes) go to groups that still need two pairs or
/// more, nearest the centre first, and the group with the most pairs left goes next.
///
/// ```
/// use lazymirror::primitives::cap_array::{placement, text};
/// assert_eq!(text(&placement(&[1, 1], 2).unwrap()), "DDDD / DABD / DBAD / DDDD");
/// assert_eq!(text(&placement(&[1, 2, 4], 1).unwrap()), "DDDDD / DCBCD / DDADD / DCBCD / DDDDD");
/// ```
pub fn placement(ratio: &[u32], units: u32) -> Result<Vec<Vec<Slot>>, Error> {
    if ratio.is_empty() || units == 0 || ratio.contains(&0) {
        return Err(Error::Place(format!("ratio {ratio:?} with {units} units per step needs a positive count for every group")));
    }
    let counts: Vec<usize> = ratio.iter().map(|&step| (step * units) as usize).collect();
    let odd: Vec<usize> = (0..counts.len()).filter(|&group| counts[group] % 2 == 1).collect();
    if odd.len() > 1 {
        return Err(Error::Place(format!(
            "ratio {ratio:?} with {units} units per step gives counts {counts:?}, and only one group with an odd count can take the centre, so no common centroid exists"
        )));
    }

    // the least core, near square, odd on both sides when a group needs the centre
    let total: usize = counts.iter().sum();
    let mut side = 1;
    while side * side < total || (!odd.is_empty() && side % 2 == 0) {
        side += 1;
    }
    let shorter = if odd.is_empty() { side - 1 } else { side.saturating_sub(2) };
    let (rows, columns) = if shorter * side >= total { (shorter, side) } else { (side, side) };

    // orbits under both mirrors, nearest the centre first, the vertical axis before the horizontal
    let mut orbits: Vec<Vec<(usize, usize)>> = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let mut orbit = vec![(row, column), (rows - 1 - row, column), (row, columns - 1 - column), (rows - 1 - row, columns - 1 - column)];
            orbit.sort();
            orbit.dedup();
            if !orbits.contains(&orbit) {
                orbits.push(orbit);
            }
        }
    }
    let offset = |&(row, column): &(usize, usize)| ((2 * row) as i64 - (rows - 1) as i64, (2 * column) as i64 - (columns - 1) as i64);
    let distance = |place: &(usize, usize)| {
        let (dy, dx) = offset(place);
        (dy * dy + dx * dx, dx.abs())
    };
    orbits.sort_by_key(|orbit| distance(&orbit[0]));

    let mut core = vec![vec![Slot::Dummy; columns]; rows];
    let mut quads: Vec<Vec<(usize, usize)>> = Vec::new();
    let mut pairs: Vec<Vec<(usize, usize)>> = Vec::new();
    for orbit in orbits {
        match orbit.len() {
            1 => {
                if let Some(&group) = odd.first() {
                    core[orbit[0].0][orbit[0].1] = Slot::Member(group);
                }
            }
            2 => pairs.push(orbit),
            _ => quads.push(orbit),
        }
    }

    let mut needed: Vec<usize> = counts.iter().map(|count| count / 2).collect();
    while let Some(group) = (0..needed.len()).filter(|&group| needed[group] > 0).max_by(|&a, &b| needed[a].cmp(&needed[b]).then(b.cmp(&a))) {
        let taken = if needed[group] >= 2 && !quads.is_empty() {
            quads.remove(0)
        } else if !pairs.is_empty() {
            pairs.remove(0)
        } else if !quads.is_empty() {
            // split the nearest quad into its two point-symmetric pairs and keep one for later
            let quad = quads.remove(0);
            let (row, column) = quad[0];
            let first = vec![(row, column), (rows - 1 - row, columns - 1 - column)];
            let second: Vec<(usize, usize)> = quad.iter().copied().filter(|place| !first.contains(place)).collect();
            let at = pairs.iter().position(|pair| distance(&pair[0]) > distance(&second[0])).unwrap_or(pairs.len());
            pairs.insert(at, second);
            first
        } else {
            return Err(Error::Place(format!("counts {counts:?} do not fit a {rows} x {columns} core")));
        };
        needed[group] -= taken.len() / 2;
        for (row, column) in taken {
            core[row][column] = Slot::Member(group);
        }
    }

    let mut places = vec![vec![Slot::Dummy; columns + 2]];
    for row in core {
        let mut line = vec![Slot::Dummy];
        line.extend(row);
        line.push(Slot::Dummy);
        places.push(line);
    }
    places.push(vec![Slot::Dummy; columns + 2]);
    Ok(places)
}

/// The places as rows of letters, `A` for group 0 and `D` for a dummy, top row first.
pub fn text(places: &[Vec<Slot>]) -> String {
    let letter = |slot: &Slot| match slot {
        Slot::Dummy => 'D',
        Slot::Member(group) => (b'A' + *group as u8) as char,
    };
    places.iter().map(|row| row.iter().map(letter).collect::<String>()).collect::<Vec<_>>().join(" / ")
}

/// The capacitor arrays of the library: two groups of two units, and 1:2:4 of one unit each.
pub fn catalogue<K: Kit>() -> Vec<CapArray<K>> {
    vec![
        CapArray::new("cap_array_1x1", 5000, 5000, &[1, 1], 2),
        CapArray::new("cap_array_1x2x4", 5000, 5000, &[1, 2, 4], 1),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn centroids(places: &[Vec<Slot>], groups: usize) -> Vec<(i64, i64, i64)> {
        (0..groups)
            .map(|group| {
                let mut sum: (i64, i64, i64) = (0, 0, 0);
                for (row, line) in places.iter().enumerate() {
                    for (column, slot) in line.iter().enumerate() {
                        if *slot == Slot::Member(group) {
                            sum = (sum.0 + 1, sum.1 + row as i64, sum.2 + column as i64);
                        }
                    }
                }
                sum
            })
            .collect()
    }

    #[test]
    fn patterns() {
        assert_eq!(text(&placement(&[1, 1], 2).unwrap()), "DDDD / DABD / DBAD / DDDD");
        assert_eq!(text(&placement(&[1, 2, 4], 1).unwrap()), "DDDDD / DCBCD / DDADD / DCBCD / DDDDD");
        assert_eq!(text(&placement(&[4, 2, 1], 1).unwrap()), "DDDDD / DABAD / DDCDD / DABAD / DDDDD");
        assert_eq!(text(&placement(&[1], 1).unwrap()), "DDD / DAD / DDD");
    }

    #[test]
    fn every_centroid_is_the_centre() {
        for (ratio, units) in [(vec![1, 1], 2), (vec![1, 2, 4], 1), (vec![1, 3], 2), (vec![2, 3], 2), (vec![1, 1], 8), (vec![1, 2, 4, 8], 1), (vec![3, 5, 2], 2), (vec![1, 4], 1)] {
            let places = placement(&ratio, units).unwrap();
            let (rows, columns) = (places.len() as i64, places[0].len() as i64);
            assert!(places.iter().all(|line| line.len() as i64 == columns));
            for (group, (count, row_sum, column_sum)) in centroids(&places, ratio.len()).into_iter().enumerate() {
                assert_eq!(count, (ratio[group] * units) as i64, "{ratio:?} x {units}");
                assert_eq!(2 * row_sum, count * (rows - 1), "{ratio:?} x {units}, group {group}");
                assert_eq!(2 * column_sum, count * (columns - 1), "{ratio:?} x {units}, group {group}");
            }
            let border = |row: usize, column: usize| row == 0 || column == 0 || row as i64 == rows - 1 || column as i64 == columns - 1;
            for (row, line) in places.iter().enumerate() {
                for (column, slot) in line.iter().enumerate() {
                    assert!(!border(row, column) || *slot == Slot::Dummy, "{ratio:?} x {units}");
                }
            }
        }
    }

    #[test]
    fn unplaceable() {
        assert!(placement(&[1, 1], 1).is_err());
        assert!(placement(&[1, 2, 3], 1).is_err());
        assert!(placement(&[1, 0], 2).is_err());
        assert!(placement(&[], 2).is_err());
        assert!(placement(&[1, 1], 0).is_err());
    }
}
