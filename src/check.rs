//! Layout invariants read back from the written GDS, LEF and SPICE.

mod caps;
mod extract;
mod identify;
mod ring;
mod views;
mod wells;

use std::collections::{BTreeMap, BTreeSet, HashSet};
use std::fmt;
use std::path::{Path, PathBuf};

use crate::geom::Rect;
use crate::kit::{microns, Kit};
use extract::{Extraction, Sets};
use identify::{Open, Owner};
use views::{Abstract, Layout, MosDevice, Netlist};

/// The invariants in the order they are reported.
pub const INVARIANTS: [&str; 7] = ["pins", "sizes", "centroids", "dummies", "ring", "wells", "opens"];

#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub invariant: &'static str,
    pub detail: String,
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.invariant, self.detail)
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    pub cell: String,
    pub passed: Vec<&'static str>,
    pub failed: Vec<Finding>,
}

impl Report {
    pub fn ok(&self) -> bool {
        self.failed.is_empty()
    }

    /// True when `invariant` has at least one finding.
    pub fn fails(&self, invariant: &str) -> bool {
        self.failed.iter().any(|finding| finding.invariant == invariant)
    }
}

/// A view that could not be read, so nothing was checked.
#[derive(Debug)]
pub enum CheckError {
    Missing { cell: String, file: PathBuf },
    Unreadable { cell: String, file: PathBuf, reason: String },
    Garbled { cell: String, file: PathBuf, reason: String },
}

impl fmt::Display for CheckError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            CheckError::Missing { cell, file } => write!(f, "{cell}: {} is missing", file.display()),
            CheckError::Unreadable { cell, file, reason } => write!(f, "{cell}: can't read {}: {reason}", file.display()),
            CheckError::Garbled { cell, file, reason } => write!(f, "{cell}: {}: {reason}", file.display()),
        }
    }
}

impl std::error::Error for CheckError {}

/// Checks the cell `cell` from `DIR/CELL.spice`, `DIR/CELL.lef` and `DIR/CELL.gds`.
pub fn check<K: Kit>(dir: &Path, cell: &str) -> Result<Report, CheckError> {
    let layers = K::layers();
    let file = |extension: &str| dir.join(format!("{cell}.{extension}"));
    let mut netlist = views::read_netlist::<K>(&file("spice"), cell)?;
    netlist.devices = parallel(std::mem::take(&mut netlist.devices));
    let abstract_view = views::read_abstract(&file("lef"), cell)?;
    let layout = views::read_layout(&file("gds"), cell, &layers)?;
    let extraction = extract::extract(&layout, &layers);

    let (names, pin_problems) = pins(&netlist, &abstract_view, &layout, &extraction);
    let supplies = supplies(&netlist, &abstract_view);
    let (names, owners, opens) = identify::identify(&extraction.gates, &netlist.devices, names, &supplies);
    let checked = Checked { netlist: &netlist, supplies: &supplies, extraction: &extraction, owners: &owners };
    let units = &extraction.units;
    let caps = caps::identify(units, &netlist.caps, &names, &supplies);
    let plates: Vec<Rect> = units.iter().map(|unit| unit.rect).collect();

    let results = [
        pin_problems,
        [checked.sizes::<K>(), caps.sizes(units)].concat(),
        [checked.centroids(), caps.centroids(units, &supplies)].concat(),
        [checked.dummies(), caps.dummies(units, &supplies)].concat(),
        [ring::ring(&extraction.taps, &extraction.diffusion, &plates), ring::well_rings(&extraction)].concat(),
        wells::wells(&extraction, &netlist.devices, &owners, &names),
        [checked.opens(&opens), caps.opens.clone()].concat(),
    ];
    let mut report = Report { cell: cell.to_string(), passed: Vec::new(), failed: Vec::new() };
    for (invariant, problems) in INVARIANTS.into_iter().zip(results) {
        if problems.is_empty() {
            report.passed.push(invariant);
        }
        report.failed.extend(problems.into_iter().map(|detail| Finding { invariant, detail }));
    }
    Ok(report)
}

/// The value met most often, and the least of those on a tie.
fn most_common<T: Ord + Copy>(values: impl IntoIterator<Item = T>) -> Option<T> {
    let mut counts: BTreeMap<T, usize> = BTreeMap::new();
    for value in values {
        *counts.entry(value).or_default() += 1;
    }
    let most = counts.values().copied().max()?;
    counts.into_iter().find(|(_, count)| *count == most).map(|(value, _)| value)
}

/// Each member at its centroid, "NAME at (x, y) nm", when the centroids are not all equal. A
/// member is given by twice its centres summed in x and y, and their count.
fn unequal_centroids(members: impl IntoIterator<Item = (String, (i128, i128, i128))>) -> Option<Vec<String>> {
    let members: Vec<(String, (i128, i128, i128))> = members.into_iter().collect();
    let (_, first) = members.first()?;
    let equal = members.iter().all(|(_, other)| other.0 * first.2 == first.0 * other.2 && other.1 * first.2 == first.1 * other.2);
    if equal {
        return None;
    }
    let at = |(name, (x, y, count)): &(String, (i128, i128, i128))| {
        let nm = |sum: i128| format!("{:.3}", sum as f64 / (2 * count) as f64);
        format!("{name} at ({}, {}) nm", nm(*x), nm(*y))
    };
    Some(members.iter().map(at).collect())
}

/// Twice a length in nm, in microns.
fn half_microns(doubled: i64) -> String {
    format!("{}", doubled as f64 / 2000.0)
}

/// A rectangle in microns, for findings.
fn at(rect: &Rect) -> String {
    format!("({}, {})-({}, {}) um", microns(rect.x0), microns(rect.y0), microns(rect.x1), microns(rect.y1))
}

fn point(x: i64, y: i64) -> String {
    format!("({}, {}) um", microns(x), microns(y))
}

/// Supply pins are those the LEF marks as power or ground, or else those named vss and vdd.
fn supplies(netlist: &Netlist, abstract_view: &Abstract) -> HashSet<String> {
    let marked: HashSet<String> = abstract_view.pins.iter().filter(|pin| pin.supply).map(|pin| pin.name.clone()).collect();
    if !marked.is_empty() {
        return marked;
    }
    let named = abstract_view.pins.iter().map(|pin| &pin.name).chain(&netlist.pins);
    named.filter(|name| name.eq_ignore_ascii_case("vss") || name.eq_ignore_ascii_case("vdd")).cloned().collect()
}

/// Pin order and labels. Also names the layout nets that carry a pin label.
fn pins(netlist: &Netlist, abstract_view: &Abstract, layout: &Layout, extraction: &Extraction) -> (Vec<Option<String>>, Vec<String>) {
    let mut problems = Vec::new();
    let spice: Vec<&str> = netlist.pins.iter().map(String::as_str).collect();
    let lef: Vec<&str> = abstract_view.pins.iter().map(|pin| pin.name.as_str()).collect();
    if spice != lef {
        problems.push(format!("the SPICE pins ({}) differ from the LEF pins ({})", spice.join(" "), lef.join(" ")));
    }
    for (view, list) in [("SPICE", &spice), ("LEF", &lef)] {
        let mut seen = HashSet::new();
        for name in list.iter().filter(|name| !seen.insert(**name)) {
            problems.push(format!("pin {name} appears twice in the {view} pins"));
        }
    }

    let every: BTreeSet<&str> = spice.iter().chain(&lef).copied().collect();
    let mut carriers: BTreeMap<usize, BTreeSet<&str>> = BTreeMap::new();
    for name in &every {
        let labels: Vec<usize> = (0..layout.labels.len()).filter(|&index| layout.labels[index].text == *name).collect();
        match labels.len() {
            0 => problems.push(format!("pin {name} has no label")),
            1 => {}
            count => {
                let places: Vec<String> = labels.iter().map(|&index| point(layout.labels[index].x, layout.labels[index].y)).collect();
                problems.push(format!("pin {name} has {count} labels, at {}", places.join(" and ")));
            }
        }
        for index in labels {
            let label = &layout.labels[index];
            match extraction.labels[index].as_slice() {
                [] => problems.push(format!("label {name} at {} is not on {}", point(label.x, label.y), label.layer)),
                [net] => {
                    carriers.entry(*net).or_default().insert(name);
                }
                _ => problems.push(format!("label {name} at {} sits where separate {} shapes meet", point(label.x, label.y), label.layer)),
            }
        }
    }
    for label in layout.labels.iter().filter(|label| !every.contains(label.text.as_str())) {
        problems.push(format!("label {} at {} on {} names no pin", label.text, point(label.x, label.y), label.layer));
    }

    let mut names = vec![None; extraction.nets];
    for (net, pins) in carriers {
        if pins.len() > 1 {
            let list: Vec<&str> = pins.iter().copied().collect();
            problems.push(format!("pins {} are joined in the layout", list.join(" and ")));
        }
        names[net] = pins.first().map(|pin| pin.to_string());
    }
    (names, problems)
}

/// Devices written as parallel instances, one polarity, length and finger width on identical
/// terminals, taken as one device of their summed width and fingers. The layout can't tell them
/// apart, and our netlists repeat an instance rather than give it `m=`.
fn parallel(devices: Vec<MosDevice>) -> Vec<MosDevice> {
    let mut merged: Vec<MosDevice> = Vec::new();
    for device in devices {
        let ends = |device: &MosDevice| {
            let mut ends = [device.drain.clone(), device.source.clone()];
            ends.sort();
            ends
        };
        let twin = merged.iter_mut().find(|other| {
            other.polarity == device.polarity
                && other.l == device.l
                && other.w * device.fingers as i64 == device.w * other.fingers as i64
                && other.gate == device.gate
                && other.body == device.body
                && ends(other) == ends(&device)
        });
        match twin {
            Some(other) => {
                other.name = format!("{}+{}", other.name, device.name);
                other.w += device.w;
                other.fingers += device.fingers;
            }
            None => merged.push(device),
        }
    }
    merged
}

/// The netlist group of every device. Devices of one polarity, length and finger width are
/// matched when they share their gate, as in a mirror, or a source that is not a supply, as in a
/// pair. A cascode's lower and upper devices share the gate but differ in size, so they stay apart.
fn matched_groups(devices: &[MosDevice], supplies: &HashSet<String>) -> Vec<usize> {
    let mut sets = Sets::new(devices.len());
    for (index, one) in devices.iter().enumerate() {
        for (other_index, other) in devices.iter().enumerate().skip(index + 1) {
            let alike = one.polarity == other.polarity && one.l == other.l && one.w * other.fingers as i64 == other.w * one.fingers as i64;
            let shared = one.gate == other.gate || (one.source == other.source && !supplies.contains(&one.source));
            if alike && shared {
                sets.join(index, other_index);
            }
        }
    }
    (0..devices.len()).map(|index| sets.find(index)).collect()
}

/// The extraction with every gate region's owner.
struct Checked<'a> {
    netlist: &'a Netlist,
    supplies: &'a HashSet<String>,
    extraction: &'a Extraction,
    owners: &'a [Owner],
}

impl Checked<'_> {
    /// A netlist dummy: its channel shorted on one net and its gate on a supply, as beside a
    /// cascode, where the end strips of a row are not on the rail.
    fn is_dummy(&self, device: usize) -> bool {
        let device = &self.netlist.devices[device];
        device.drain == device.source && self.supplies.contains(&device.gate)
    }

    /// A gate region that counts as a dummy at a row's end.
    fn dummy(&self, owner: &Owner) -> bool {
        match owner {
            Owner::Dummy => true,
            Owner::Device(index) => self.is_dummy(*index),
            Owner::Stray(_) => false,
        }
    }

    fn gates_of(&self, device: usize) -> impl Iterator<Item = &extract::Gate> {
        self.extraction.gates.iter().zip(self.owners).filter(move |(_, owner)| **owner == Owner::Device(device)).map(|(gate, _)| gate)
    }

    fn sizes<K: Kit>(&self) -> Vec<String> {
        let mut problems = Vec::new();
        if self.netlist.devices.is_empty() && self.netlist.caps.is_empty() {
            problems.push("the netlist has no device to measure".into());
        }
        for (gate, owner) in self.extraction.gates.iter().zip(self.owners) {
            if let Owner::Stray(why) = owner {
                problems.push(format!("gate {} {why}", at(&gate.rect)));
            }
        }

        for (index, device) in self.netlist.devices.iter().enumerate() {
            let sizes: Vec<(i64, i64)> = self.gates_of(index).map(|gate| gate.size().expect("device gates are plain channels")).collect();
            if sizes.is_empty() {
                problems.push(format!("{} has no gate region", device.name));
                continue;
            }
            if sizes.len() != device.fingers as usize {
                problems.push(format!(
                    "{} has {} gate regions, the netlist {}={}",
                    device.name,
                    sizes.len(),
                    K::FINGER_KEY,
                    device.fingers
                ));
            }
            let lengths: BTreeSet<i64> = sizes.iter().map(|(_, l)| *l).collect();
            if lengths.iter().any(|l| *l != device.l) {
                let drawn: Vec<String> = lengths.iter().map(|l| microns(*l)).collect();
                problems.push(format!(
                    "{} is drawn with l = {} um, the netlist l = {} um",
                    device.name,
                    drawn.join(", "),
                    microns(device.l)
                ));
            }
            let widths: BTreeSet<i64> = sizes.iter().map(|(w, _)| *w).collect();
            if widths.len() > 1 {
                let drawn: Vec<String> = widths.iter().map(|w| microns(*w)).collect();
                problems.push(format!(
                    "{} has fingers of unequal width ({} um), the models take {}= as fingers of one width",
                    device.name,
                    drawn.join(", "),
                    K::FINGER_KEY
                ));
            }
            let width: i64 = sizes.iter().map(|(w, _)| w).sum();
            if width != device.w {
                problems.push(format!(
                    "{} is drawn with {} um of gate width, the netlist w = {} um",
                    device.name,
                    microns(width),
                    microns(device.w)
                ));
            }
        }
        problems
    }

    /// Members of a matched group are the devices with gates in one row, in rows that share a
    /// device, or in rows that hold devices of one netlist group.
    fn centroids(&self) -> Vec<String> {
        let rows = self.extraction.rows.len();
        let mut groups = Sets::new(rows);
        let mut first_row: BTreeMap<usize, usize> = BTreeMap::new();
        for (index, group) in matched_groups(&self.netlist.devices, self.supplies).into_iter().enumerate() {
            if self.is_dummy(index) {
                continue;
            }
            for gate in self.gates_of(index) {
                let first = *first_row.entry(group).or_insert(gate.row);
                groups.join(first, gate.row);
            }
        }

        // twice the centre summed over each member's gates, and their count
        let mut sums: BTreeMap<usize, BTreeMap<&str, (i128, i128, i128)>> = BTreeMap::new();
        for (gate, owner) in self.extraction.gates.iter().zip(self.owners) {
            if let Owner::Device(index) = owner {
                if self.is_dummy(*index) {
                    continue;
                }
                let (x, y) = gate.rect.centre2();
                let sum = sums.entry(groups.find(gate.row)).or_default().entry(&self.netlist.devices[*index].name).or_default();
                *sum = (sum.0 + x as i128, sum.1 + y as i128, sum.2 + 1);
            }
        }

        let mut problems = Vec::new();
        for (row, members) in sums {
            if let Some(list) = unequal_centroids(members.iter().map(|(name, sum)| (name.to_string(), *sum))) {
                let places: Vec<String> =
                    (0..rows).filter(|&other| groups.find(other) == row).map(|other| at(&self.extraction.rows[other])).collect();
                let place = match places.as_slice() {
                    [one] => format!("the row {one}"),
                    _ => format!("the rows {}", places.join(" and ")),
                };
                problems.push(format!("the centroids in {place} differ: {}", list.join(", ")));
            }
        }
        problems
    }

    /// Cut-off pieces, one finding for each piece and the terminal it stands in for.
    fn opens(&self, opens: &[Open]) -> Vec<String> {
        let mut pieces: BTreeMap<(usize, &str, usize, &str), Vec<&Rect>> = BTreeMap::new();
        for open in opens {
            let key = (open.device, open.terminal, open.net, open.wanted.as_str());
            pieces.entry(key).or_default().push(&self.extraction.gates[open.gate].rect);
        }
        pieces
            .into_iter()
            .map(|((device, terminal, _, wanted), gates)| {
                let next = match gates.as_slice() {
                    [one] => format!("the gate region at {}", at(one)),
                    _ => format!("{} gate regions, the first at {}", gates.len(), at(gates[0])),
                };
                format!("the {terminal} of {} next to {next} is cut off from {wanted}", self.netlist.devices[device].name)
            })
            .collect()
    }

    fn dummies(&self) -> Vec<String> {
        let mut problems = Vec::new();
        for (row, bbox) in self.extraction.rows.iter().enumerate() {
            let mut gates: Vec<(&extract::Gate, &Owner)> =
                self.extraction.gates.iter().zip(self.owners).filter(|(gate, _)| gate.row == row).collect();
            if gates.is_empty() {
                problems.push(format!("the diffusion {} has no gate", at(bbox)));
                continue;
            }
            let directions: BTreeSet<bool> = gates.iter().filter_map(|(gate, _)| gate.along_x).collect();
            if directions.len() > 1 {
                problems.push(format!("the row {} has gates in both directions", at(bbox)));
                continue;
            }
            let along_x = directions.first().copied().unwrap_or(bbox.width() >= bbox.height());
            gates.sort_by_key(|(gate, _)| if along_x { gate.rect.centre2() } else { (gate.rect.centre2().1, gate.rect.centre2().0) });

            let ends =
                if gates.len() == 1 { vec![("only", gates[0])] } else { vec![("first", gates[0]), ("last", gates[gates.len() - 1])] };
            for (end, (gate, owner)) in ends {
                let what = match owner {
                    Owner::Dummy => continue,
                    Owner::Device(index) if self.is_dummy(*index) => continue,
                    Owner::Device(index) => format!("belongs to {}", self.netlist.devices[*index].name),
                    Owner::Stray(why) => why.clone(),
                };
                problems.push(format!("the {end} gate {} of the row {} is not a tied-off dummy, it {what}", at(&gate.rect), at(bbox)));
            }

            // the end dummies against the row's fingers
            let size = most_common(gates.iter().filter(|(_, owner)| !self.dummy(owner) && matches!(owner, Owner::Device(_))).filter_map(|(gate, _)| gate.size()));
            let positions: Vec<i64> =
                gates.iter().map(|(gate, _)| if along_x { gate.rect.centre2().0 } else { gate.rect.centre2().1 }).collect();
            let pitch = most_common(positions.windows(2).map(|pair| pair[1] - pair[0]));
            let phase = pitch.and_then(|pitch| most_common(positions.iter().map(|position| position.rem_euclid(pitch))));
            let last = gates.len() - 1;
            for (end, index, outward) in [("first", 0, -1), ("last", last, 1)] {
                let (gate, owner) = gates[index];
                if !self.dummy(owner) || gates.len() < 2 {
                    continue;
                }
                if let (Some((w, l)), Some((drawn_w, drawn_l))) = (size, gate.size()) {
                    if (drawn_w, drawn_l) != (w, l) {
                        problems.push(format!(
                            "the {end} dummy {} of the row {} is drawn w = {} um, l = {} um, the row's fingers w = {} um, l = {} um",
                            at(&gate.rect),
                            at(bbox),
                            microns(drawn_w),
                            microns(drawn_l),
                            microns(w),
                            microns(l)
                        ));
                    }
                }
                if let (Some(pitch), Some(phase)) = (pitch, phase) {
                    // The neighbour is put on its nearest slot first, so that a finger moved off
                    // the pitch is left to the centroids and does not move the dummy's slot.
                    let neighbour = positions[(index as i64 - outward) as usize];
                    let slot = (neighbour - phase + pitch / 2).div_euclid(pitch) + outward;
                    let off = positions[index] - (phase + slot * pitch);
                    if off != 0 {
                        problems.push(format!(
                            "the {end} dummy {} of the row {} sits {} nm off the row's finger pitch of {} um",
                            at(&gate.rect),
                            at(bbox),
                            off as f64 / 2.0,
                            half_microns(pitch)
                        ));
                    }
                }
            }
        }
        problems
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Polarity;

    fn mos(name: &str, [drain, gate, source]: [&str; 3], w: i64, fingers: u32) -> MosDevice {
        let [drain, gate, source] = [drain, gate, source].map(String::from);
        MosDevice { name: name.into(), drain, gate, source, body: "vss".into(), polarity: Polarity::N, w, l: 1000, fingers }
    }

    fn grouped(devices: &[MosDevice]) -> Vec<Vec<&str>> {
        let supplies: HashSet<String> = ["vss".to_string()].into();
        let groups = matched_groups(devices, &supplies);
        let mut found: BTreeMap<usize, Vec<&str>> = BTreeMap::new();
        for (device, group) in devices.iter().zip(groups) {
            found.entry(group).or_default().push(&device.name);
        }
        found.into_values().collect()
    }

    #[test]
    fn mirror_pair_and_cascode_groups() {
        let mirror = [mos("xm1", ["iin", "iin", "vss"], 4000, 2), mos("xm2", ["iout", "iin", "vss"], 16000, 8)];
        assert_eq!(grouped(&mirror), [["xm1", "xm2"]]);

        let pair = [mos("xm1", ["outp", "inp", "tail"], 8000, 4), mos("xm2", ["outn", "inn", "tail"], 8000, 4)];
        assert_eq!(grouped(&pair), [["xm1", "xm2"]]);

        // lower devices 2 um fingers, upper ones 1 um, all four gates on one net
        let cascode = [
            mos("xm1", ["a", "iin", "vss"], 8000, 4),
            mos("xm2", ["b", "iin", "vss"], 8000, 4),
            mos("xm3", ["iin", "iin", "a"], 4000, 4),
            mos("xm4", ["iout", "iin", "b"], 4000, 4),
        ];
        assert_eq!(grouped(&cascode), [["xm1", "xm2"], ["xm3", "xm4"]]);
        let mut reversed = cascode.clone();
        reversed.reverse();
        assert_eq!(grouped(&reversed), [["xm4", "xm3"], ["xm2", "xm1"]]);
    }

    #[test]
    fn groups_need_one_size_and_a_shared_net() {
        // a shared supply source alone does not make a pair
        assert_eq!(grouped(&[mos("xm1", ["a", "g1", "vss"], 8000, 4), mos("xm2", ["b", "g2", "vss"], 8000, 4)]).len(), 2);

        // one grid step of finger width or length apart, in both orders
        for (first, second) in [(8000, 8020), (8020, 8000)] {
            assert_eq!(grouped(&[mos("xm1", ["a", "g", "vss"], first, 4), mos("xm2", ["b", "g", "vss"], second, 4)]).len(), 2);
        }
        let mut longer = mos("xm2", ["b", "g", "vss"], 8000, 4);
        longer.l = 1005;
        assert_eq!(grouped(&[mos("xm1", ["a", "g", "vss"], 8000, 4), longer.clone()]).len(), 2);
        assert_eq!(grouped(&[longer, mos("xm1", ["a", "g", "vss"], 8000, 4)]).len(), 2);

        let mut pmos = mos("xm2", ["b", "g", "vss"], 8000, 4);
        pmos.polarity = Polarity::P;
        assert_eq!(grouped(&[mos("xm1", ["a", "g", "vss"], 8000, 4), pmos]).len(), 2);
    }

    #[test]
    fn most_common_takes_the_least_on_a_tie() {
        assert_eq!(most_common([3200, 3200, 3210]), Some(3200));
        assert_eq!(most_common([3210, 3200, 3200]), Some(3200));
        assert_eq!(most_common([3200, 3210]), Some(3200));
        assert_eq!(most_common([3210, 3200]), Some(3200));
        assert_eq!(most_common([3210, 3200, 3210]), Some(3210));
        assert_eq!(most_common(Vec::<i64>::new()), None);
    }

    #[test]
    fn half_microns_keep_the_half_nm() {
        assert_eq!(half_microns(3200), "1.6");
        assert_eq!(half_microns(3205), "1.6025");
        assert_eq!(half_microns(2001), "1.0005");
    }

    #[test]
    fn parallel_instances_merge() {
        let halves = [mos("xm2a", ["iout", "iin", "vss"], 8000, 4), mos("xm2b", ["vss", "iin", "iout"], 8000, 4)];
        let merged = parallel(halves.to_vec());
        assert_eq!(merged.len(), 1);
        assert_eq!((merged[0].name.as_str(), merged[0].w, merged[0].fingers), ("xm2a+xm2b", 16000, 8));

        let uneven = [mos("xm2a", ["iout", "iin", "vss"], 4000, 2), mos("xm2b", ["iout", "iin", "vss"], 12000, 6)];
        for devices in [uneven.to_vec(), uneven.iter().rev().cloned().collect()] {
            let merged = parallel(devices);
            assert_eq!((merged.len(), merged[0].w, merged[0].fingers), (1, 16000, 8));
        }
    }

    #[test]
    fn parallel_needs_one_size_and_every_terminal() {
        let base = mos("xm2a", ["iout", "iin", "vss"], 8000, 4);
        let mut others = Vec::new();
        for change in 0..6 {
            let mut other = mos("xm2b", ["iout", "iin", "vss"], 8000, 4);
            match change {
                0 => other.l += 5,
                1 => other.w += 20,
                2 => other.gate = "iout".into(),
                3 => other.drain = "iin".into(),
                4 => other.body = "vdd".into(),
                _ => other.polarity = Polarity::P,
            }
            others.push(other);
        }
        for other in others {
            assert_eq!(parallel(vec![base.clone(), other.clone()]).len(), 2, "{other:?}");
            assert_eq!(parallel(vec![other.clone(), base.clone()]).len(), 2, "{other:?}");
        }
    }

    #[test]
    fn errors_name_cell_and_file() {
        let error = CheckError::Garbled {
            cell: "m".into(),
            file: PathBuf::from("out/m.gds"),
            reason: "boundary on 66/20 is not a rectangle".into(),
        };
        assert_eq!(error.to_string(), "m: out/m.gds: boundary on 66/20 is not a rectangle");
    }
}
