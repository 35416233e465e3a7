//! MIM unit capacitors: each plate shape against the netlist, the centroids of matched groups and
//! the ring of dummy units around an array.

use std::collections::{BTreeMap, BTreeSet, HashSet};

use super::extract::{Sets, Unit};
use super::views::MimDevice;
use super::{at, most_common, point, unequal_centroids};
use crate::kit::microns;

/// What a drawn unit is: a tied-off dummy, one of a netlist group's units, or neither.
#[derive(Clone, Debug, PartialEq)]
pub enum UnitOwner {
    Dummy,
    Group(usize),
    Stray(String),
}

/// Netlist capacitors on one top and bottom net, which the layout can't tell apart.
#[derive(Clone, Debug)]
pub struct Group {
    pub names: Vec<String>,
    pub top: String,
    pub bottom: String,
    pub sizes: Vec<(i64, i64)>,
    pub dummy: bool,
}

impl Group {
    fn label(&self) -> String {
        format!("{} ({}, {})", self.names.join("+"), self.top, self.bottom)
    }
}

pub struct Caps {
    pub groups: Vec<Group>,
    pub owners: Vec<UnitOwner>,
    /// Units whose plate sits on a net that no pin or device names.
    pub opens: Vec<String>,
}

/// Groups the netlist's capacitors and names the owner of every drawn unit.
pub fn identify(units: &[Unit], caps: &[MimDevice], names: &[Option<String>], supplies: &HashSet<String>) -> Caps {
    let mut groups: Vec<Group> = Vec::new();
    for cap in caps {
        match groups.iter_mut().find(|group| group.top == cap.top && group.bottom == cap.bottom) {
            Some(group) => {
                group.names.push(cap.name.clone());
                group.sizes.push((cap.w, cap.l));
            }
            None => groups.push(Group {
                names: vec![cap.name.clone()],
                top: cap.top.clone(),
                bottom: cap.bottom.clone(),
                sizes: vec![(cap.w, cap.l)],
                dummy: supplies.contains(&cap.top) && supplies.contains(&cap.bottom),
            }),
        }
    }

    let mut owners = Vec::new();
    let mut opens = Vec::new();
    for unit in units {
        let place = at(&unit.rect);
        let bottom = match unit.bottom.as_slice() {
            [net] => *net,
            [] => {
                owners.push(UnitOwner::Stray(format!("unit {place} lies on no bottom-plate metal")));
                continue;
            }
            several => {
                owners.push(UnitOwner::Stray(format!("unit {place} lies on {} separate bottom-plate pieces", several.len())));
                continue;
            }
        };
        let (Some(top), Some(bottom)) = (names[unit.top].as_deref(), names[bottom].as_deref()) else {
            let plate = if names[unit.top].is_none() { "top" } else { "bottom" };
            opens.push(format!("the {plate} plate of the unit {place} is cut off from every pin and device"));
            owners.push(UnitOwner::Stray(format!("unit {place} has its {plate} plate on an unnamed net")));
            continue;
        };
        let owner = match groups.iter().position(|group| group.top == top && group.bottom == bottom) {
            Some(index) => UnitOwner::Group(index),
            None if supplies.contains(top) && supplies.contains(bottom) => UnitOwner::Dummy,
            None => match groups.iter().find(|group| group.top == bottom && group.bottom == top) {
                Some(group) => UnitOwner::Stray(format!("unit {place} has its plates swapped against {}", group.label())),
                None => UnitOwner::Stray(format!("unit {place} joins top {top} and bottom {bottom}, which no netlist capacitor does")),
            },
        };
        owners.push(owner);
    }
    Caps { groups, owners, opens }
}

impl Caps {
    fn is_dummy(&self, owner: &UnitOwner) -> bool {
        match owner {
            UnitOwner::Dummy => true,
            UnitOwner::Group(index) => self.groups[*index].dummy,
            UnitOwner::Stray(_) => false,
        }
    }

    /// Every unit drawn at a size the netlist gives its group, as many as the netlist lists.
    pub fn sizes(&self, units: &[Unit]) -> Vec<String> {
        let mut problems: Vec<String> = self
            .owners
            .iter()
            .filter_map(|owner| match owner {
                UnitOwner::Stray(why) => Some(why.clone()),
                _ => None,
            })
            .collect();
        for (index, group) in self.groups.iter().enumerate() {
            let drawn: Vec<&Unit> = units.iter().zip(&self.owners).filter(|(_, owner)| **owner == UnitOwner::Group(index)).map(|(unit, _)| unit).collect();
            if drawn.is_empty() && group.dummy {
                continue;
            }
            if drawn.len() != group.sizes.len() {
                problems.push(format!("{} has {} units drawn, the netlist {}", group.label(), drawn.len(), group.sizes.len()));
            }
            let mut wanted: Vec<(i64, i64)> = group.sizes.clone();
            for unit in drawn {
                let size = (unit.rect.width(), unit.rect.height());
                match wanted.iter().position(|other| *other == size) {
                    Some(found) => {
                        wanted.remove(found);
                    }
                    None => {
                        let listed: BTreeSet<String> = group.sizes.iter().map(|(w, l)| format!("{} x {} um", microns(*w), microns(*l))).collect();
                        problems.push(format!(
                            "the unit {} of {} is drawn {} x {} um, the netlist gives {}",
                            at(&unit.rect),
                            group.label(),
                            microns(size.0),
                            microns(size.1),
                            listed.into_iter().collect::<Vec<_>>().join(", ")
                        ));
                    }
                }
            }
        }
        problems
    }

    /// Groups that share a net other than a supply are matched, and their centroids must be equal.
    pub fn centroids(&self, units: &[Unit], supplies: &HashSet<String>) -> Vec<String> {
        let mut sets = Sets::new(self.groups.len());
        for (index, one) in self.groups.iter().enumerate() {
            for (other_index, other) in self.groups.iter().enumerate().skip(index + 1) {
                let shared = [&one.top, &one.bottom].into_iter().any(|net| !supplies.contains(net) && (*net == other.top || *net == other.bottom));
                if shared && !one.dummy && !other.dummy {
                    sets.join(index, other_index);
                }
            }
        }

        // twice the centre summed over each group's units, and their count
        let mut sums: BTreeMap<usize, BTreeMap<usize, (i128, i128, i128)>> = BTreeMap::new();
        for (unit, owner) in units.iter().zip(&self.owners) {
            if let UnitOwner::Group(index) = owner {
                if self.groups[*index].dummy {
                    continue;
                }
                let (x, y) = unit.rect.centre2();
                let sum = sums.entry(sets.find(*index)).or_default().entry(*index).or_default();
                *sum = (sum.0 + x as i128, sum.1 + y as i128, sum.2 + 1);
            }
        }

        let mut problems = Vec::new();
        for members in sums.values().filter(|members| members.len() > 1) {
            if let Some(list) = unequal_centroids(members.iter().map(|(index, sum)| (self.groups[*index].label(), *sum))) {
                problems.push(format!("the centroids of the capacitor units differ: {}", list.join(", ")));
            }
        }
        problems
    }

    /// Units of matched groups lie in one array, a full grid whose outer places hold tied-off
    /// dummy units of the array's own unit size.
    pub fn dummies(&self, units: &[Unit], supplies: &HashSet<String>) -> Vec<String> {
        let matched = self.centroids_needed(supplies);
        if !matched {
            return Vec::new();
        }
        let mut problems = Vec::new();
        // places by the plate's lower left corner, so that a unit drawn too small keeps its place
        let columns: BTreeSet<i64> = units.iter().map(|unit| unit.rect.x0).collect();
        let rows: BTreeSet<i64> = units.iter().map(|unit| unit.rect.y0).collect();
        if columns.len() < 3 || rows.len() < 3 {
            problems.push(format!("the capacitor array has {} columns and {} rows, so no unit lies inside a ring of dummies", columns.len(), rows.len()));
            return problems;
        }
        let at_place: BTreeMap<(i64, i64), Vec<usize>> = units.iter().enumerate().fold(BTreeMap::new(), |mut map, (index, unit)| {
            map.entry((unit.rect.x0, unit.rect.y0)).or_insert_with(Vec::new).push(index);
            map
        });
        let (first_column, last_column) = (*columns.first().unwrap(), *columns.last().unwrap());
        let (first_row, last_row) = (*rows.first().unwrap(), *rows.last().unwrap());
        let size = most_common(
            units.iter().zip(&self.owners).filter(|(_, owner)| matches!(owner, UnitOwner::Group(_)) && !self.is_dummy(owner)).map(|(unit, _)| (unit.rect.width(), unit.rect.height())),
        );

        for &y in &rows {
            for &x in &columns {
                let edge = x == first_column || x == last_column || y == first_row || y == last_row;
                if !edge {
                    continue;
                }
                let place = point(x, y);
                let Some(found) = at_place.get(&(x, y)) else {
                    problems.push(format!("the ring of dummy units has no unit with its lower left corner at {place}"));
                    continue;
                };
                for &index in found {
                    let owner = &self.owners[index];
                    let what = match owner {
                        _ if self.is_dummy(owner) => None,
                        UnitOwner::Group(group) => Some(format!("belongs to {}", self.groups[*group].label())),
                        UnitOwner::Stray(why) => Some(why.clone()),
                        UnitOwner::Dummy => None,
                    };
                    if let Some(what) = what {
                        problems.push(format!("the unit at {place} on the array's edge is not a tied-off dummy, it {what}"));
                    }
                }
            }
        }

        for (unit, owner) in units.iter().zip(&self.owners) {
            if let (true, Some((w, l))) = (self.is_dummy(owner), size) {
                if (unit.rect.width(), unit.rect.height()) != (w, l) {
                    problems.push(format!(
                        "the dummy unit {} is drawn {} x {} um, the array's units {} x {} um",
                        at(&unit.rect),
                        microns(unit.rect.width()),
                        microns(unit.rect.height()),
                        microns(w),
                        microns(l)
                    ));
                }
            }
        }
        problems
    }

    /// Whether two netlist groups are matched, so the cell holds an array.
    fn centroids_needed(&self, supplies: &HashSet<String>) -> bool {
        let live: Vec<&Group> = self.groups.iter().filter(|group| !group.dummy).collect();
        live.iter().enumerate().any(|(index, one)| {
            live.iter().skip(index + 1).any(|other| {
                [&one.top, &one.bottom].into_iter().any(|net| !supplies.contains(net) && (*net == other.top || *net == other.bottom))
            })
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Rect;

    const PITCH: i64 = 8000;
    const SIDE: i64 = 5000;

    /// Nets: 0 top, 1 b0, 2 b1, 3 vss.
    fn names() -> Vec<Option<String>> {
        ["top", "b0", "b1", "vss"].into_iter().map(|name| Some(name.to_string())).collect()
    }

    fn supplies() -> HashSet<String> {
        ["vss".to_string()].into()
    }

    /// A 4 x 4 array from a map of rows, top row first: `a` and `b` are the groups, `d` dummies.
    fn array(map: &[&str]) -> Vec<Unit> {
        let mut units = Vec::new();
        for (row, line) in map.iter().rev().enumerate() {
            for (column, kind) in line.chars().enumerate() {
                let (x, y) = (column as i64 * PITCH, row as i64 * PITCH);
                let (top, bottom) = match kind {
                    'a' => (0, 1),
                    'b' => (0, 2),
                    _ => (3, 3),
                };
                units.push(Unit { rect: Rect::new(x, y, x + SIDE, y + SIDE), top, bottom: vec![bottom] });
            }
        }
        units
    }

    fn caps(count: usize) -> Vec<MimDevice> {
        let mut caps = Vec::new();
        for (group, bottom) in ["b0", "b1"].into_iter().enumerate() {
            for index in 0..count {
                caps.push(MimDevice { name: format!("xc{group}_{index}"), top: "top".into(), bottom: bottom.into(), w: SIDE, l: SIDE });
            }
        }
        caps
    }

    fn problems(units: &[Unit], caps: &[MimDevice]) -> Vec<String> {
        let found = identify(units, caps, &names(), &supplies());
        [found.opens.clone(), found.sizes(units), found.centroids(units, &supplies()), found.dummies(units, &supplies())].concat()
    }

    const GOOD: [&str; 4] = ["dddd", "dabd", "dbad", "dddd"];

    #[test]
    fn common_centroid_array_passes() {
        assert_eq!(problems(&array(&GOOD), &caps(2)), Vec::<String>::new());
    }

    #[test]
    fn swapped_units_fail() {
        let swapped = array(&["dddd", "dbad", "dbad", "dddd"]);
        let found = problems(&swapped, &caps(2));
        assert!(found.iter().any(|problem| problem.contains("centroids")), "{found:?}");
    }

    #[test]
    fn missing_or_live_edge_units_fail() {
        let mut units = array(&GOOD);
        units.remove(1);
        let found = problems(&units, &caps(2));
        assert_eq!(found, ["the ring of dummy units has no unit with its lower left corner at (8, 0) um"]);

        let edge = array(&["ddad", "dabd", "dbbd", "dddd"]);
        let found = problems(&edge, &caps(2));
        assert!(found.iter().any(|problem| problem.contains("not a tied-off dummy, it belongs to xc0_0+xc0_1")), "{found:?}");
    }

    #[test]
    fn unit_one_step_smaller_fails() {
        for smaller in [5, 6] {
            let mut units = array(&GOOD);
            units[smaller].rect.x1 -= 5;
            let found = problems(&units, &caps(2));
            assert!(found.iter().any(|problem| problem.contains("is drawn 4.995 x 5 um")), "{found:?}");
        }
        let mut units = array(&GOOD);
        units[0].rect.y1 -= 5;
        assert_eq!(problems(&units, &caps(2)), ["the dummy unit (0, 0)-(5, 4.995) um is drawn 5 x 4.995 um, the array's units 5 x 5 um"]);
    }

    #[test]
    fn unit_off_by_one_step_fails() {
        let mut units = array(&GOOD);
        units[5].rect = units[5].rect.shift(5, 0);
        assert!(problems(&units, &caps(2)).iter().any(|problem| problem.contains("centroids")));
    }

    #[test]
    fn counts_and_nets_must_agree() {
        let found = problems(&array(&GOOD), &caps(3));
        assert!(found.contains(&"xc0_0+xc0_1+xc0_2 (top, b0) has 2 units drawn, the netlist 3".to_string()), "{found:?}");

        let mut units = array(&GOOD);
        units[5].bottom = vec![0];
        units[5].top = 1;
        let found = problems(&units, &caps(2));
        assert!(found.iter().any(|problem| problem.contains("plates swapped")), "{found:?}");

        let mut names = names();
        names[2] = None;
        let found = identify(&array(&GOOD), &caps(2), &names, &supplies());
        assert_eq!(found.opens.len(), 2);
        assert!(found.opens[0].contains("bottom plate of the unit"));

        let mut units = array(&GOOD);
        units[6].bottom = vec![1, 2];
        assert!(problems(&units, &caps(2)).iter().any(|problem| problem.contains("2 separate bottom-plate pieces")));
        units[6].bottom.clear();
        assert!(problems(&units, &caps(2)).iter().any(|problem| problem.contains("no bottom-plate metal")));
    }

    #[test]
    fn netlist_dummies_count_as_dummies() {
        let mut listed = caps(2);
        for index in 0..12 {
            listed.push(MimDevice { name: format!("xcd{index}"), top: "vss".into(), bottom: "vss".into(), w: SIDE, l: SIDE });
        }
        assert_eq!(problems(&array(&GOOD), &listed), Vec::<String>::new());
        let mut units = array(&GOOD);
        units.remove(0);
        let found = problems(&units, &listed);
        assert!(found.iter().any(|problem| problem.contains("xcd0+")), "{found:?}");
        assert!(found.iter().any(|problem| problem.contains("no unit with its lower left corner at (0, 0) um")), "{found:?}");
    }

    #[test]
    fn array_without_a_core_fails() {
        let units = array(&["ab", "ba"]);
        let found = problems(&units, &caps(2));
        assert!(found[0].contains("2 columns and 2 rows"), "{found:?}");
    }

    #[test]
    fn lone_capacitor_needs_no_ring() {
        let units = vec![Unit { rect: Rect::new(0, 0, SIDE, SIDE), top: 0, bottom: vec![1] }];
        let one = [MimDevice { name: "xc".into(), top: "top".into(), bottom: "b0".into(), w: SIDE, l: SIDE }];
        assert_eq!(problems(&units, &one), Vec::<String>::new());
    }
}
