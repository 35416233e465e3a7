//! Which netlist device, if any, each gate region belongs to.

use std::collections::{HashMap, HashSet};

use super::extract::Gate;
use super::views::MosDevice;

#[derive(Clone, Debug, PartialEq)]
pub enum Owner {
    Device(usize),
    /// No device, with gate, source and drain on one supply net.
    Dummy,
    /// Neither, and why.
    Stray(String),
}

/// The gate and the two source/drain nets of a region against a device's gate, drain and
/// source, in both orientations.
fn orientations<'a>(gate: &Gate, ends: [usize; 2], device: &'a MosDevice) -> [[(usize, &'a str); 3]; 2] {
    let [a, b] = ends;
    [
        [(gate.gate, device.gate.as_str()), (a, device.drain.as_str()), (b, device.source.as_str())],
        [(gate.gate, device.gate.as_str()), (a, device.source.as_str()), (b, device.drain.as_str())],
    ]
}

/// The names that unnamed layout nets must take for the terminals to fit, or `None` when they
/// can't. Every name belongs to one layout net only.
fn fit<'a>(terminals: &[(usize, &'a str); 3], names: &[Option<String>], taken: &HashMap<&str, usize>) -> Option<Vec<(usize, &'a str)>> {
    let mut new: Vec<(usize, &str)> = Vec::new();
    for &(net, wanted) in terminals {
        match &names[net] {
            Some(name) if name == wanted => {}
            Some(_) => return None,
            None => {
                if taken.contains_key(wanted) {
                    return None;
                }
                if new.iter().any(|&(other, name)| (other == net) != (name == wanted)) {
                    return None;
                }
                if !new.contains(&(net, wanted)) {
                    new.push((net, wanted));
                }
            }
        }
    }
    Some(new)
}

/// A terminal of a device whose layout net is cut off from the net it must be on.
#[derive(Clone, Debug, PartialEq)]
pub struct Open {
    pub gate: usize,
    pub device: usize,
    pub terminal: &'static str,
    pub net: usize,
    pub wanted: String,
}

/// The one device of `candidates` whose length and finger width are those of the gate region.
fn sized(gate: &Gate, candidates: &[usize], devices: &[MosDevice]) -> Option<usize> {
    let (w, l) = gate.size()?;
    let fitting: Vec<usize> = candidates
        .iter()
        .copied()
        .filter(|index| devices[*index].l == l && devices[*index].w == w * devices[*index].fingers as i64)
        .collect();
    match fitting.as_slice() {
        [one] => Some(*one),
        _ => None,
    }
}

/// A device and the terminals that are cut off from their nets.
type Cuts = (usize, Vec<(&'static str, usize, String)>);

/// The devices a gate region would belong to if some of its unlabelled nets were joined to the
/// named nets they stand in for, each with those cuts.
fn cut_off(gate: &Gate, [a, b]: [usize; 2], devices: &[MosDevice], names: &[Option<String>], taken: &HashMap<&str, usize>) -> Vec<Cuts> {
    let mut fits: Vec<Cuts> = Vec::new();
    for (index, device) in devices.iter().enumerate() {
        let (drain, source) = (("drain", device.drain.as_str()), ("source", device.source.as_str()));
        for [first, second] in [[drain, source], [source, drain]] {
            let terminals = [(("gate", device.gate.as_str()), gate.gate), (first, a), (second, b)];
            let mut cuts = Vec::new();
            let mut fitting = true;
            for ((terminal, wanted), net) in terminals {
                match &names[net] {
                    Some(name) if name == wanted => {}
                    Some(_) => fitting = false,
                    None if taken.get(wanted).is_some_and(|other| *other != net) => cuts.push((terminal, net, wanted.to_string())),
                    None => {}
                }
            }
            if fitting && !cuts.is_empty() && !fits.iter().any(|(other, _)| *other == index) {
                fits.push((index, cuts));
            }
        }
    }
    fits
}

/// Names the unlabelled nets that only one device can explain (internal nets, or a pin whose label
/// is missing), then gives every gate region its owner. A region that fits one device once a
/// cut-off piece is joined to its net is given to that device, and the cut is an open. Where
/// several devices fit (a floating drain between two fingers of either mirror device), the region
/// goes to the only one still short of gate regions, and stays a stray when there is none or more.
pub fn identify(
    gates: &[Gate],
    devices: &[MosDevice],
    mut names: Vec<Option<String>>,
    supplies: &HashSet<String>,
) -> (Vec<Option<String>>, Vec<Owner>, Vec<Open>) {
    loop {
        let taken: HashMap<&str, usize> = names.iter().enumerate().filter_map(|(net, name)| Some((name.as_deref()?, net))).collect();
        let mut learned: Option<Vec<(usize, String)>> = None;
        for gate in gates {
            let Some(ends) = gate.ends else { continue };
            let mut fits: Vec<(usize, Vec<(usize, &str)>)> = Vec::new();
            for (index, device) in devices.iter().enumerate() {
                for terminals in orientations(gate, ends, device) {
                    if let Some(mut new) = fit(&terminals, &names, &taken) {
                        new.sort_unstable();
                        fits.push((index, new));
                    }
                }
            }
            let unique = fits.windows(2).all(|pair| pair[0] == pair[1]);
            if let Some((_, new)) = fits.first().filter(|(_, new)| unique && !new.is_empty()) {
                learned = Some(new.iter().map(|(net, name)| (*net, name.to_string())).collect());
                break;
            }
        }
        match learned {
            Some(new) => new.into_iter().for_each(|(net, name)| names[net] = Some(name)),
            None => break,
        }
    }

    let taken: HashMap<&str, usize> = names.iter().enumerate().filter_map(|(net, name)| Some((name.as_deref()?, net))).collect();
    let describe = |net: usize| names[net].clone().unwrap_or_else(|| "an unlabelled net".into());
    let mut pending: Vec<(usize, Vec<Cuts>)> = Vec::new();
    let mut owners: Vec<Owner> = gates
        .iter()
        .enumerate()
        .map(|(gate_index, gate)| {
            if let Some(problem) = &gate.problem {
                return Owner::Stray(problem.clone());
            }
            let [a, b] = gate.ends.expect("a plain channel has two ends");
            let (gate_name, a_name, b_name) = (&names[gate.gate], &names[a], &names[b]);
            let owners: Vec<usize> = devices
                .iter()
                .enumerate()
                .filter(|(_, device)| {
                    let name = |net: &Option<String>, wanted: &str| net.as_deref() == Some(wanted);
                    name(gate_name, &device.gate)
                        && ((name(a_name, &device.drain) && name(b_name, &device.source))
                            || (name(a_name, &device.source) && name(b_name, &device.drain)))
                })
                .map(|(index, _)| index)
                .collect();
            match owners.as_slice() {
                [one] => Owner::Device(*one),
                [] if gate.gate == a && a == b => match gate_name {
                    Some(name) if supplies.contains(name) => Owner::Dummy,
                    _ => Owner::Stray(format!("is tied off to {}, which is not a supply pin", describe(a))),
                },
                [] => {
                    let fits = cut_off(gate, [a, b], devices, &names, &taken);
                    if !fits.is_empty() {
                        pending.push((gate_index, fits));
                    }
                    Owner::Stray(format!(
                        "matches no netlist device (gate {}, source/drain {} and {})",
                        describe(gate.gate),
                        describe(a),
                        describe(b)
                    ))
                }
                // parallel instances of other sizes, told apart by the drawn finger
                _ => match sized(gate, &owners, devices) {
                    Some(one) => Owner::Device(one),
                    None => {
                        let list: Vec<&str> = owners.iter().map(|index| devices[*index].name.as_str()).collect();
                        Owner::Stray(format!("fits {} alike, so it can't be told which it belongs to", list.join(" and ")))
                    }
                },
            }
        })
        .collect();

    // cut-off regions, each to the one device that can take it
    let mut count = vec![0; devices.len()];
    for owner in &owners {
        if let Owner::Device(index) = owner {
            count[*index] += 1;
        }
    }
    let mut opens = Vec::new();
    for (gate, fits) in pending {
        let short: Vec<&Cuts> = fits.iter().filter(|(device, _)| fits.len() == 1 || count[*device] < devices[*device].fingers).collect();
        if let [(device, cuts)] = short.as_slice() {
            for (terminal, net, wanted) in cuts {
                opens.push(Open { gate, device: *device, terminal, net: *net, wanted: wanted.clone() });
            }
            owners[gate] = Owner::Device(*device);
            count[*device] += 1;
        }
    }
    (names, owners, opens)
}
