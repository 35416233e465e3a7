//! Sizes, budget lines and predicted operating points of the track-and-hold, worked out from
//! the committed square-law table of each kit.

use std::fmt::Write;

use super::square::{self, Kind, Row, Table};
use crate::device::{Mim, Mos};
use crate::kit::{microns, DeltaTable, Kit, Polarity};
use crate::Error;

// signal and timing
pub const MINUS_FS: f64 = 10e-6;
pub const MIDDLE: f64 = 20e-6;
pub const PLUS_FS: f64 = 30e-6;
pub const VSG_CURRENTS: [f64; 3] = [7.5e-6, 20e-6, 30e-6];
pub const TAU0_MAX: f64 = 1.26e-9;
/// ln(5000): the track-start kick of the bootstrap settles to 0.02 % of it.
pub const SETTLE_TAUS: f64 = 8.5;
pub const SETTLE_TIME: f64 = 18e-9;
pub const HD2_MAX_DB: f64 = -49.0;
pub const INPUT_FREQUENCY: f64 = 2.73e6;
pub const MODULATION: f64 = 0.5;

// mirror and headroom
pub const SIGMA_MAX: f64 = 0.0065;
pub const OFFSET_MAX: f64 = 0.5e-6;
pub const MIRROR_OVERDRIVE: f64 = 0.3;
pub const COMPLIANCE: f64 = 0.05;
pub const CASCODE_SQUARES_MIN: f64 = 64.0;
pub const FINGER_MAX: i64 = 4000;
/// S1's on-resistance times the largest g_m of Mm. S1 splits the track loop's capacitance into
/// the hold node's C_h and the cell node's C_cn, and the loop stays damped while R gm is below
/// C²/(4 C_h C_cn), 1.7 or more with the allowance for C_cn. A larger S1 only adds charge.
pub const SWITCH_SHARE: f64 = 1.0;

// supply, in A
pub const SUPPLY_MAX: f64 = 150e-6;
pub const SUPPLY_FIXED: [(&str, f64); 6] =
    [("Mm", 30e-6), ("Mk", 30e-6), ("input dump", 15e-6), ("bootstrap", 10e-6), ("replica", 3.75e-6), ("reference", 5e-6)];

const GRID: i64 = 5;
const VOLTAGE_STEP: f64 = 1e-3;
const SOLVE_STEPS: usize = 40;

/// What a kit brings to the sizing beside its fitted table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Plan {
    pub memory_finger: i64,
    pub memory_fingers: u32,
    pub memory_l: i64,
    /// Fingers of Mc, at the memory device's finger width.
    pub cascode_fingers: u32,
    /// MIM capacitance per area (F/um²), the growth of each side (um) and per perimeter (F/um).
    pub mim_area: f64,
    pub mim_grow: f64,
    pub mim_perimeter: f64,
    /// Threshold mismatch (V um) and current-factor mismatch (um) of one NMOS.
    pub mismatch_threshold: f64,
    pub mismatch_beta: f64,
    /// The cell node's own capacitance (Mc's and the cascodes' drains, the steering switches,
    /// the bootstrap's bottom plate) until the netlist measures it, F.
    pub cell_allowance: f64,
    /// The loop amplifier and the bias branches, a planned share of the supply, A.
    pub amplifier_and_bias: f64,
}

pub fn plan<K: Kit>() -> Result<Plan, Error> {
    match K::NAME {
        // SKY130: sw_cap_mim_ca and sw_cap_mim_dw of the nominal capacitor parameters, and the
        // matching constant sw_mm_vth0 of nfet_01v8 in the continuous models' global
        // parameters, the only mismatch term they draw for it.
        "sky130" => Ok(Plan {
            memory_finger: 2500,
            memory_fingers: 8,
            memory_l: 500,
            cascode_fingers: 16,
            mim_area: 2e-15,
            mim_grow: 0.15,
            mim_perimeter: 0.0,
            mismatch_threshold: 3.356e-3,
            mismatch_beta: 0.0,
            cell_allowance: 50e-15,
            amplifier_and_bias: 50e-6,
        }),
        // SG13G2: cap_carea of the capacitor corners and CJSW of the cmim_core model, and
        // sg13g2_lv_nmos_delvto_mm and sg13g2_lv_nmos_factuo_mm of the LV MOS mismatch
        // parameters.
        "sg13g2" => Ok(Plan {
            memory_finger: 2000,
            memory_fingers: 8,
            memory_l: 500,
            cascode_fingers: 16,
            mim_area: 1.5e-15,
            mim_grow: 0.0,
            mim_perimeter: 40e-18,
            mismatch_threshold: 3.9e-3,
            mismatch_beta: 0.005,
            cell_allowance: 50e-15,
            amplifier_and_bias: 50e-6,
        }),
        other => Err(Error::Sizing(format!("no sizing plan for kit {other}"))),
    }
}

impl Plan {
    /// The capacitance of a square MIM plate of `side` nm.
    pub fn mim(&self, side: i64) -> f64 {
        let side = side as f64 / 1000.0;
        self.mim_area * (side + self.mim_grow).powi(2) + self.mim_perimeter * 4.0 * side
    }

    /// The largest square plate on a `step` nm pitch whose capacitance is at most `most`.
    pub fn mim_side(&self, most: f64, step: i64) -> i64 {
        let mut side = (((most / self.mim_area).sqrt() - self.mim_grow).max(0.0) * 1000.0) as i64 / step * step;
        while side > 0 && self.mim(side) > most {
            side -= step;
        }
        while self.mim(side + step) <= most {
            side += step;
        }
        side
    }
}

/// The committed square-law table of kit `K`.
pub fn table<K: Kit>() -> Result<Table, Error> {
    let text = match K::NAME {
        "sky130" => include_str!("sky130_square.txt"),
        "sg13g2" => include_str!("sg13g2_square.txt"),
        other => return Err(Error::Square(format!("no committed table for kit {other}"))),
    };
    Table::parse::<K>(text, &square::kinds::<K>()?)
}

// device laws

/// The square law of one device at one corner, with the body effect of the delta table.
#[derive(Clone, Debug)]
pub struct Law {
    pub row: Row,
    pub squares: f64,
    pub area: f64,
    pub gamma: f64,
    pub two_phi_f: f64,
}

impl Law {
    pub fn threshold(&self, source_bulk: f64) -> f64 {
        let source_bulk = source_bulk.max(0.0);
        self.row.threshold + self.gamma * ((self.two_phi_f + source_bulk).sqrt() - self.two_phi_f.sqrt())
    }

    pub fn overdrive(&self, current: f64, drain: f64) -> f64 {
        (2.0 * current / (self.row.beta * self.squares * (1.0 + self.row.lambda * drain.max(0.0)))).sqrt()
    }

    pub fn gate(&self, current: f64, drain: f64, source_bulk: f64) -> f64 {
        self.threshold(source_bulk) + self.overdrive(current, drain)
    }

    pub fn transconductance(&self, current: f64) -> Result<f64, Error> {
        Ok(self.row.gm_per_amp_at(current / self.squares)? * current)
    }

    pub fn gate_capacitance(&self) -> f64 {
        self.row.gate_per_area * self.area
    }

    /// |V_GS| of a diode at `current`.
    pub fn diode(&self, current: f64) -> f64 {
        let mut gate = self.gate(current, 0.0, 0.0);
        for _ in 0..SOLVE_STEPS {
            gate = self.gate(current, gate, 0.0);
        }
        gate
    }
}

/// The laws of kit `K`'s devices, from a square-law table and the committed body-effect table.
pub struct Laws<'a, K: Kit> {
    table: &'a Table,
    body: DeltaTable,
    kit: std::marker::PhantomData<K>,
}

impl<'a, K: Kit> Laws<'a, K> {
    pub fn new(table: &'a Table) -> Result<Laws<'a, K>, Error> {
        let body = DeltaTable::parse::<K>(K::DELTA_TABLE)?;
        Ok(Laws { table, body, kit: std::marker::PhantomData })
    }

    pub fn law(&self, mos: &Mos<K>, corner: &str) -> Result<Law, Error> {
        let polarity = mos.polarity();
        let row = self.table.row(polarity, mos.l, corner)?.clone();
        let body = self.body.row(polarity, corner).ok_or_else(|| Error::Sizing(format!("no body-effect row for {corner}")))?;
        Ok(Law {
            row,
            squares: mos.total_w() as f64 / mos.l as f64,
            area: mos.total_w() as f64 * mos.l as f64 * 1e-6,
            gamma: body.gamma,
            two_phi_f: body.two_phi_f,
        })
    }
}

// sizes

/// Every size of the track-and-hold of kit `K`, with the biases per corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Sizes<K: Kit> {
    pub plan: Plan,
    pub mm: Mos<K>,
    pub mc: Mos<K>,
    pub mr: Mos<K>,
    pub mrc: Mos<K>,
    pub mi: Mos<K>,
    pub mo2: Mos<K>,
    pub cascode: Mos<K>,
    pub cascode_eighth: Mos<K>,
    pub s1: Mos<K>,
    pub dummy: Mos<K>,
    pub hold: Mim<K>,
    pub hold_capacitance: f64,
    /// Corner name, vbc and vb, in V.
    pub biases: Vec<(&'static str, f64, f64)>,
}

impl<K: Kit> Sizes<K> {
    /// The sized devices by instance name. Mk, Mkc, Mo and the cascodes are copies.
    pub fn devices(&self) -> Vec<(&'static str, Mos<K>)> {
        vec![
            ("xmm", self.mm),
            ("xmc", self.mc),
            ("xmk", self.mm),
            ("xmkc", self.mc),
            ("xmr", self.mr),
            ("xmrc", self.mrc),
            ("xmi", self.mi),
            ("xmo", self.mi),
            ("xmo2", self.mo2),
            ("xmca", self.cascode),
            ("xmcb", self.cascode),
            ("xmoc", self.cascode),
            ("xmo2c", self.cascode_eighth),
            ("xs1", self.s1),
            ("xsd", self.dummy),
        ]
    }

    pub fn bias(&self, corner: &str) -> Result<(f64, f64), Error> {
        self.biases
            .iter()
            .find(|(name, _, _)| *name == corner)
            .map(|(_, vbc, vb)| (*vbc, *vb))
            .ok_or_else(|| Error::Sizing(format!("no bias for corner {corner}")))
    }
}

fn snap_up(nm: f64) -> i64 {
    ((nm / GRID as f64).ceil() as i64) * GRID
}

/// A device of `width` nm in all, split into a multiple of `group` fingers of at most
/// `FINGER_MAX`.
fn split<K: Kit>(flavour: K::Mos, width: f64, l: i64, group: u32) -> Mos<K> {
    let groups = (width / (group as f64 * FINGER_MAX as f64)).ceil().max(1.0) as u32;
    let fingers = groups * group;
    Mos::new(flavour, snap_up(width / fingers as f64), l, fingers)
}

/// The memory cell's solution at one current: |V| across Mm and Mc, the cell node and Mm's drain.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Cell {
    pub gate_m: f64,
    pub drain_m: f64,
    pub margin_m: f64,
    pub gate_c: f64,
    pub drain_c: f64,
    pub margin_c: f64,
    pub cell_node: f64,
    pub memory_drain: f64,
}

pub fn cell(mm: &Law, mc: &Law, supply: f64, vbc: f64, current: f64) -> Cell {
    let (mut drain_m, mut drain_c) = (0.2, 0.2);
    for _ in 0..SOLVE_STEPS {
        let memory_drain = vbc + mc.gate(current, drain_c, drain_m);
        drain_m = supply - memory_drain;
        drain_c = memory_drain - (supply - mm.gate(current, drain_m, 0.0));
    }
    let gate_m = mm.gate(current, drain_m, 0.0);
    let gate_c = mc.gate(current, drain_c, drain_m);
    Cell {
        gate_m,
        drain_m,
        margin_m: drain_m - mm.overdrive(current, drain_m),
        gate_c,
        drain_c,
        margin_c: drain_c - (gate_c - mc.threshold(drain_m)),
        cell_node: supply - gate_m,
        memory_drain: vbc + gate_c,
    }
}

/// A cascoded NMOS branch at one current: the lower device's drain and the margins of both.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stack {
    pub lower_gate: f64,
    pub lower_drain: f64,
    pub lower_margin: f64,
    pub cascode_gate: f64,
    pub cascode_drain: f64,
    pub cascode_margin: f64,
}

pub fn stack(lower: &Law, cascode: &Law, vb: f64, top: f64, current: f64) -> Stack {
    let mut middle = 0.2;
    for _ in 0..SOLVE_STEPS {
        middle = vb - cascode.gate(current, top - middle, middle);
    }
    let cascode_gate = vb - middle;
    let cascode_drain = top - middle;
    Stack {
        lower_gate: lower.gate(current, middle, 0.0),
        lower_drain: middle,
        lower_margin: middle - lower.overdrive(current, middle),
        cascode_gate,
        cascode_drain,
        cascode_margin: cascode_drain - (cascode_gate - cascode.threshold(middle)),
    }
}

/// The best of a 1 mV grid from 0 to `top`, scored by `score`, found on a 10 mV grid first
/// and then 1 mV around it; the first of equals wins.
fn best_voltage(top: f64, score: impl Fn(f64) -> f64) -> (f64, f64) {
    let scan = |from: i64, to: i64, step: i64| {
        let mut best = (0.0, f64::NEG_INFINITY);
        for millivolts in (from..=to).step_by(step as usize) {
            let voltage = millivolts as f64 * VOLTAGE_STEP;
            let value = score(voltage);
            if value > best.1 {
                best = (voltage, value);
            }
        }
        best
    };
    let top = (top / VOLTAGE_STEP).round() as i64;
    let (coarse, _) = scan(0, top, 10);
    let coarse = (coarse / VOLTAGE_STEP).round() as i64;
    scan((coarse - 10).max(0), (coarse + 10).min(top), 1)
}

/// vbc of one corner and the least saturation margin of Mm and Mc it leaves at -FS and +FS.
pub fn cell_bias(mm: &Law, mc: &Law, supply: f64) -> (f64, f64) {
    best_voltage(supply, |vbc| {
        [MINUS_FS, PLUS_FS]
            .iter()
            .map(|&current| {
                let found = cell(mm, mc, supply, vbc, current);
                found.margin_m.min(found.margin_c)
            })
            .fold(f64::INFINITY, f64::min)
    })
}

/// vb of one corner at the compliance optimum, and the least slack it leaves: the lower
/// devices' saturation margins, and the cascodes' margins less `COMPLIANCE` below the cell
/// node and below iout.
pub fn mirror_bias(mm: &Law, mc: &Law, lower: &Law, cascode: &Law, supply: f64, vbc: f64) -> (f64, f64) {
    let cell_nodes = [MINUS_FS, PLUS_FS].map(|current| cell(mm, mc, supply, vbc, current).cell_node);
    let loads = [MINUS_FS, PLUS_FS].map(|current| supply - mm.diode(current));
    best_voltage(supply, |vb| {
        [MINUS_FS, PLUS_FS]
            .iter()
            .enumerate()
            .map(|(index, &current)| {
                let input = stack(lower, cascode, vb, cell_nodes[index], current);
                let output = stack(lower, cascode, vb, loads[index], current);
                input
                    .lower_margin
                    .min(input.cascode_margin - COMPLIANCE)
                    .min(output.lower_margin)
                    .min(output.cascode_margin - COMPLIANCE)
            })
            .fold(f64::INFINITY, f64::min)
    })
}

pub fn sizes<K: Kit>(table: &Table) -> Result<Sizes<K>, Error> {
    let plan = plan::<K>()?;
    let laws = Laws::<K>::new(table)?;
    let rules = K::rules().ok_or_else(|| Error::Sizing(format!("{} has no drawing rules", K::NAME)))?;
    let kinds = square::kinds::<K>()?;
    let typical = K::MODELS.corners[0];

    // memory cell
    let mm = Mos::new(K::PMOS, plan.memory_finger, plan.memory_l, plan.memory_fingers);
    let mc = Mos::new(K::PMOS, plan.memory_finger, plan.memory_l, plan.cascode_fingers);
    let mr = Mos::new(K::PMOS, plan.memory_finger, plan.memory_l, plan.memory_fingers / 8);
    let mrc = Mos::new(K::PMOS, plan.memory_finger, plan.memory_l, plan.cascode_fingers / 8);

    // NMOS cascodes, eight fingers or a multiple so that the eighth copy is whole
    let cascode_kind = kinds
        .iter()
        .find(|kind| kind.polarity == Polarity::N && kind.role == square::CASCODE)
        .ok_or_else(|| Error::Sizing("no NMOS cascode kind is fitted".to_string()))?;
    let squares = cascode_kind.finger as f64 / cascode_kind.l as f64;
    let cascode_fingers = 8 * (CASCODE_SQUARES_MIN / squares / 8.0).ceil() as u32;
    let cascode = Mos::new(K::NMOS, cascode_kind.finger, cascode_kind.l, cascode_fingers);
    let cascode_eighth = Mos::new(K::NMOS, cascode.w, cascode.l, cascode.fingers / 8);

    // lower mirror devices from the offset budget
    let mirror_lengths: Vec<i64> = kinds
        .iter()
        .filter(|kind: &&Kind| kind.polarity == Polarity::N && kind.role == square::MIRROR)
        .map(|kind| kind.l)
        .collect();
    if mirror_lengths.is_empty() {
        return Err(Error::Sizing("no NMOS mirror kind is fitted".to_string()));
    }
    let mut cell_biases = Vec::new();
    for corner in K::MODELS.corners {
        let (mm_law, mc_law) = (laws.law(&mm, corner.name)?, laws.law(&mc, corner.name)?);
        cell_biases.push(cell_bias(&mm_law, &mc_law, corner.supply()).0);
    }
    let headroom = |lower: &Mos<K>| -> Result<bool, Error> {
        for (corner, &vbc) in K::MODELS.corners.iter().zip(&cell_biases) {
            let (mm_law, mc_law) = (laws.law(&mm, corner.name)?, laws.law(&mc, corner.name)?);
            let (lower_law, cascode_law) = (laws.law(lower, corner.name)?, laws.law(&cascode, corner.name)?);
            if mirror_bias(&mm_law, &mc_law, &lower_law, &cascode_law, corner.supply(), vbc).1 < 0.0 {
                return Ok(false);
            }
        }
        Ok(true)
    };
    let mut mi: Option<Mos<K>> = None;
    for &l in &mirror_lengths {
        let Some(candidate) = mirror_device::<K>(&laws, &plan, l, rules.min_w, &headroom)? else {
            continue;
        };
        let area = |mos: &Mos<K>| mos.total_w() * mos.l;
        if mi.as_ref().is_none_or(|held| area(&candidate) < area(held)) {
            mi = Some(candidate);
        }
    }
    let Some(mi) = mi else {
        return Err(Error::Sizing(format!("no fitted mirror length meets sigma(dI/I) <= {} % and the headroom", 100.0 * SIGMA_MAX)));
    };
    let mo2 = Mos::new(K::NMOS, mi.w, mi.l, mi.fingers / 8);

    // sampling switch from its on-resistance at slow_hot, with the bootstrap's full supply
    let switch_l = rules.min_l;
    let slow_hot = K::MODELS.corner("slow_hot").ok_or_else(|| Error::Sizing("no slow_hot corner".to_string()))?;
    let mut gm_most: f64 = 0.0;
    for corner in K::MODELS.corners {
        gm_most = gm_most.max(laws.law(&mm, corner.name)?.transconductance(PLUS_FS)?);
    }
    let probe = Mos::new(K::NMOS, 1000, switch_l, 1);
    let switch_row = laws.law(&probe, slow_hot.name)?.row;
    let resistance = SWITCH_SHARE / gm_most;
    let squares = 1.0 / (resistance * switch_row.beta * (slow_hot.supply() - switch_row.threshold));
    let s1 = Mos::new(K::NMOS, snap_up(squares * switch_l as f64).max(rules.min_w), switch_l, 1);
    let dummy = Mos::new(K::NMOS, snap_up(s1.w as f64 / 2.0).max(rules.min_w), switch_l, 1);

    // hold capacitor, the largest that closes tau0, the track-start kick and HD2
    let hd2_tau = 10f64.powf(HD2_MAX_DB / 20.0) * 4.0 / (2.0 * std::f64::consts::PI * INPUT_FREQUENCY * MODULATION);
    let mut most = f64::INFINITY;
    for corner in K::MODELS.corners {
        let fixed = fixed_capacitance(&laws, &plan, &mm, &s1, &dummy, corner.name)?;
        let law = laws.law(&mm, corner.name)?;
        let mut limits = vec![(SETTLE_TIME / SETTLE_TAUS, MINUS_FS), (SETTLE_TIME / SETTLE_TAUS, PLUS_FS), (hd2_tau, MIDDLE)];
        if corner.name == typical.name {
            limits.push((TAU0_MAX, MIDDLE));
        }
        for (tau, current) in limits {
            most = most.min(tau * law.transconductance(current)? - fixed);
        }
    }
    let step = 2 * GRID;
    let plate_min = K::mim_rules().map(|mim| mim.plate_min).unwrap_or(0);
    let side = plan.mim_side(most, step).max(snap_up(plate_min as f64));
    let hold = Mim::new(side, side);
    let hold_capacitance = plan.mim(side);

    // cascode biases per corner
    let mut biases = Vec::new();
    for (corner, &vbc) in K::MODELS.corners.iter().zip(&cell_biases) {
        let (mm_law, mc_law) = (laws.law(&mm, corner.name)?, laws.law(&mc, corner.name)?);
        let (mi_law, cascode_law) = (laws.law(&mi, corner.name)?, laws.law(&cascode, corner.name)?);
        let (vb, _) = mirror_bias(&mm_law, &mc_law, &mi_law, &cascode_law, corner.supply(), vbc);
        biases.push((corner.name, vbc, vb));
    }

    Ok(Sizes { plan, mm, mc, mr, mrc, mi, mo2, cascode, cascode_eighth, s1, dummy, hold, hold_capacitance, biases })
}

/// The lower mirror device at length `l`: at least as wide as 0.3 V of overdrive at 20 uA and
/// typical asks, and widened in 2 % steps until sigma(dI/I) holds at typical, where the offset
/// row's mismatch samples run, and
/// `headroom` closes. `None` when widening runs out of the fitted window first.
fn mirror_device<K: Kit>(
    laws: &Laws<K>,
    plan: &Plan,
    l: i64,
    min_w: i64,
    headroom: &dyn Fn(&Mos<K>) -> Result<bool, Error>,
) -> Result<Option<Mos<K>>, Error> {
    let typical = K::MODELS.corners[0].name;
    let law = laws.law(&Mos::<K>::new(K::NMOS, l, l, 1), typical)?;
    let squares = 2.0 * MIDDLE / (law.row.beta * MIRROR_OVERDRIVE.powi(2) * (1.0 + law.row.lambda * MIRROR_OVERDRIVE));
    let mut width = (squares * l as f64).max(8.0 * min_w as f64);
    for _ in 0..200 {
        let candidate = split::<K>(K::NMOS, width, l, 8);
        width = candidate.total_w() as f64 * 1.02;
        let area = candidate.total_w() as f64 * l as f64 * 1e-6;
        let Ok(transconductance) = laws.law(&candidate, typical)?.transconductance(MIDDLE) else {
            return Ok(None);
        };
        let sigma = mirror_sigma(plan, transconductance / MIDDLE, area);
        if sigma <= SIGMA_MAX && headroom(&candidate)? {
            return Ok(Some(candidate));
        }
    }
    Ok(None)
}

/// sigma(dI/I) of a pair of devices of `area` um².
pub fn mirror_sigma(plan: &Plan, gm_per_amp: f64, area: f64) -> f64 {
    (2.0 * ((gm_per_amp * plan.mismatch_threshold).powi(2) + plan.mismatch_beta.powi(2)) / area).sqrt()
}

fn fixed_capacitance<K: Kit>(laws: &Laws<K>, plan: &Plan, mm: &Mos<K>, s1: &Mos<K>, dummy: &Mos<K>, corner: &str) -> Result<f64, Error> {
    let gates = 2.0 * laws.law(mm, corner)?.gate_capacitance();
    let switch = laws.law(s1, corner)?.gate_capacitance() + laws.law(dummy, corner)?.gate_capacitance();
    Ok(gates + plan.cell_allowance + switch)
}

impl<K: Kit> Sizes<K> {
    /// C of the memory cell at a corner: the gates of Mm and Mk, the cell node, the switches
    /// and the hold capacitor.
    pub fn capacitance(&self, laws: &Laws<K>, corner: &str) -> Result<f64, Error> {
        Ok(fixed_capacitance(laws, &self.plan, &self.mm, &self.s1, &self.dummy, corner)? + self.hold_capacitance)
    }

    pub fn tau(&self, laws: &Laws<K>, corner: &str, current: f64) -> Result<f64, Error> {
        Ok(self.capacitance(laws, corner)? / laws.law(&self.mm, corner)?.transconductance(current)?)
    }
}

// operating points

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Phase {
    Track,
    Hold,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Signal {
    MinusFs,
    PlusFs,
}

impl Signal {
    pub fn current(&self) -> f64 {
        match self {
            Signal::MinusFs => MINUS_FS,
            Signal::PlusFs => PLUS_FS,
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Signal::MinusFs => "-FS",
            Signal::PlusFs => "+FS",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    GateSource,
    DrainSource,
    DrainCurrent,
    Transconductance,
    Saturation,
}

/// One device's predicted operating point. Voltages and current are magnitudes, so a PMOS
/// reads as an NMOS would. A device that is switched off has no saturation margin.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub device: &'static str,
    pub phase: Phase,
    pub signal: Signal,
    pub corner: &'static str,
    pub gate_source: f64,
    pub drain_source: f64,
    pub drain_current: f64,
    pub transconductance: f64,
    pub saturation: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Points {
    pub points: Vec<Point>,
}

impl Points {
    pub fn get(&self, device: &str, phase: Phase, signal: Signal, corner: &str) -> Option<&Point> {
        self.points
            .iter()
            .find(|point| point.device == device && point.phase == phase && point.signal == signal && point.corner == corner)
    }

    pub fn value(&self, device: &str, quantity: Quantity, phase: Phase, signal: Signal, corner: &str) -> Option<f64> {
        let point = self.get(device, phase, signal, corner)?;
        match quantity {
            Quantity::GateSource => Some(point.gate_source),
            Quantity::DrainSource => Some(point.drain_source),
            Quantity::DrainCurrent => Some(point.drain_current),
            Quantity::Transconductance => Some(point.transconductance),
            Quantity::Saturation => point.saturation,
        }
    }
}

/// The node voltages of the block at one corner, phase and signal, from vss.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Nodes {
    pub cell: Cell,
    pub replica: f64,
    pub input: Stack,
    pub output: Stack,
    pub second: Stack,
    pub output_current: f64,
    pub iout: f64,
}

impl<K: Kit> Sizes<K> {
    /// The loop holds the sensed node (kd in track, cn in hold) at vrep, and Mr at Mm's
    /// current density and V_SD puts vrep on the hold node, so every drain of the cell sits
    /// where Mm's does. The bench load holds iout at Vsg of an Mm-sized diode.
    pub fn nodes(&self, laws: &Laws<K>, corner: &str, current: f64) -> Result<Nodes, Error> {
        let supply = K::MODELS.corner(corner).ok_or_else(|| Error::Sizing(format!("no corner {corner}")))?.supply();
        let (vbc, vb) = self.bias(corner)?;
        let (mm, mc) = (laws.law(&self.mm, corner)?, laws.law(&self.mc, corner)?);
        let (mi, mo2) = (laws.law(&self.mi, corner)?, laws.law(&self.mo2, corner)?);
        let (cascode, eighth) = (laws.law(&self.cascode, corner)?, laws.law(&self.cascode_eighth, corner)?);
        let cell = cell(&mm, &mc, supply, vbc, current);
        let replica = cell.cell_node;
        let input = stack(&mi, &cascode, vb, replica, current);

        let mut output_current = current;
        let mut iout = supply - mm.diode(current);
        let mut output = stack(&mi, &cascode, vb, iout, current);
        for _ in 0..SOLVE_STEPS {
            output_current = current * (1.0 + mi.row.lambda * output.lower_drain) / (1.0 + mi.row.lambda * input.lower_drain);
            iout = supply - mm.diode(output_current);
            output = stack(&mi, &cascode, vb, iout, output_current);
        }
        let second = stack(&mo2, &eighth, vb, replica, current / 8.0);
        Ok(Nodes { cell, replica, input, output, second, output_current, iout })
    }

    pub fn points(&self, laws: &Laws<K>) -> Result<Points, Error> {
        let mut points = Vec::new();
        for corner in K::MODELS.corners {
            let (mm, mc) = (laws.law(&self.mm, corner.name)?, laws.law(&self.mc, corner.name)?);
            let (mi, mo2) = (laws.law(&self.mi, corner.name)?, laws.law(&self.mo2, corner.name)?);
            let (cascode, eighth) = (laws.law(&self.cascode, corner.name)?, laws.law(&self.cascode_eighth, corner.name)?);
            let (mr, mrc) = (laws.law(&self.mr, corner.name)?, laws.law(&self.mrc, corner.name)?);
            for signal in [Signal::MinusFs, Signal::PlusFs] {
                let current = signal.current();
                let nodes = self.nodes(laws, corner.name, current)?;
                let cell = nodes.cell;
                for phase in [Phase::Track, Phase::Hold] {
                    let mut add = |device, law: &Law, gate_source, drain_source, drain_current: f64, on: bool| -> Result<(), Error> {
                        let transconductance = if on { law.transconductance(drain_current)? } else { 0.0 };
                        let source_bulk = source_bulk(device, &nodes);
                        let saturation = on.then(|| drain_source - (gate_source - law.threshold(source_bulk)));
                        points.push(Point {
                            device,
                            phase,
                            signal,
                            corner: corner.name,
                            gate_source,
                            drain_source,
                            drain_current: if on { drain_current } else { 0.0 },
                            transconductance,
                            saturation,
                        });
                        Ok(())
                    };
                    let eighth_current = current / 8.0;
                    add("xmm", &mm, cell.gate_m, cell.drain_m, current, true)?;
                    add("xmc", &mc, cell.gate_c, cell.drain_c, current, true)?;
                    add("xmk", &mm, cell.gate_m, cell.drain_m, current, true)?;
                    add("xmkc", &mc, cell.gate_c, cell.drain_c, current, true)?;
                    add("xmr", &mr, cell.gate_m, cell.drain_m, eighth_current, true)?;
                    add("xmrc", &mrc, cell.gate_c, cell.drain_c, eighth_current, true)?;

                    let input = nodes.input;
                    let (output, second) = (nodes.output, nodes.second);
                    add("xmi", &mi, input.lower_gate, input.lower_drain, current, true)?;
                    add("xmo", &mi, input.lower_gate, output.lower_drain, nodes.output_current, true)?;
                    add("xmo2", &mo2, input.lower_gate, second.lower_drain, eighth_current, true)?;
                    let off = -input.lower_drain;
                    let (track, hold) = (phase == Phase::Track, phase == Phase::Hold);
                    add("xmca", &cascode, if hold { input.cascode_gate } else { off }, input.cascode_drain, current, hold)?;
                    add("xmcb", &cascode, if track { input.cascode_gate } else { off }, input.cascode_drain, current, track)?;
                    add("xmoc", &cascode, output.cascode_gate, output.cascode_drain, nodes.output_current, true)?;
                    add("xmo2c", &eighth, second.cascode_gate, second.cascode_drain, eighth_current, true)?;
                }
            }
        }
        Ok(Points { points })
    }
}

// |V_SB| of the devices whose source is off their body
fn source_bulk(device: &str, nodes: &Nodes) -> f64 {
    match device {
        "xmc" | "xmkc" | "xmrc" => nodes.cell.drain_m,
        "xmca" | "xmcb" => nodes.input.lower_drain,
        "xmoc" => nodes.output.lower_drain,
        "xmo2c" => nodes.second.lower_drain,
        _ => 0.0,
    }
}

pub const POINT_DEVICES: [&str; 13] = ["xmm", "xmc", "xmk", "xmkc", "xmr", "xmrc", "xmi", "xmo", "xmo2", "xmca", "xmcb", "xmoc", "xmo2c"];

// budget lines

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    AtMost,
    AtLeast,
}

/// One evaluated case of a line: where, and the value there.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub at: String,
    pub value: f64,
}

/// The case that binds a line. A value that is not a number binds before any other.
pub fn worst(cases: &[Case], sense: Sense) -> Option<&Case> {
    let mut found: Option<&Case> = None;
    for case in cases {
        let worse = match found {
            None => true,
            Some(held) if held.value.is_nan() => false,
            Some(_) if case.value.is_nan() => true,
            Some(held) => match sense {
                Sense::AtMost => case.value > held.value,
                Sense::AtLeast => case.value < held.value,
            },
        };
        if worse {
            found = Some(case);
        }
    }
    found
}

#[derive(Clone, Debug, PartialEq)]
pub enum State {
    Value { value: f64, at: String },
    Open(String),
}

/// A budget line, in the unit it is printed in.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub name: String,
    pub unit: &'static str,
    pub limit: f64,
    pub sense: Sense,
    pub state: State,
}

impl Line {
    pub fn worst_of(name: &str, unit: &'static str, sense: Sense, limit: f64, cases: &[Case]) -> Line {
        let state = match worst(cases, sense) {
            Some(case) => State::Value { value: case.value, at: case.at.clone() },
            None => State::Open("no case was evaluated".to_string()),
        };
        Line { name: name.to_string(), unit, limit, sense, state }
    }

    pub fn open(name: &str, unit: &'static str, sense: Sense, limit: f64, reason: &str) -> Line {
        Line { name: name.to_string(), unit, limit, sense, state: State::Open(reason.to_string()) }
    }

    pub fn margin(&self) -> Option<f64> {
        match &self.state {
            State::Value { value, .. } => Some(match self.sense {
                Sense::AtMost => self.limit - value,
                Sense::AtLeast => value - self.limit,
            }),
            State::Open(_) => None,
        }
    }

    pub fn closed(&self) -> bool {
        self.margin().is_some_and(|margin| margin >= 0.0)
    }
}

fn case(corner: &str, signal: &str, value: f64) -> Case {
    Case { at: if signal.is_empty() { corner.to_string() } else { format!("{corner} {signal}") }, value }
}

pub fn lines<K: Kit>(sizes: &Sizes<K>, laws: &Laws<K>) -> Result<Vec<Line>, Error> {
    let typical = K::MODELS.corners[0].name;
    let mut lines = Vec::new();
    let signals = [Signal::MinusFs, Signal::PlusFs];

    // settling
    let tau0 = sizes.tau(laws, typical, MIDDLE)?;
    lines.push(Line::worst_of("settling: tau0 = C/gm at 20 uA", "ns", Sense::AtMost, TAU0_MAX * 1e9, &[case(typical, "", tau0 * 1e9)]));
    let mut kick = Vec::new();
    let mut distortion = Vec::new();
    for corner in K::MODELS.corners {
        for signal in signals {
            kick.push(case(corner.name, signal.name(), SETTLE_TAUS * sizes.tau(laws, corner.name, signal.current())? * 1e9));
        }
        let tau = sizes.tau(laws, corner.name, MIDDLE)?;
        let hd2 = tau * 2.0 * std::f64::consts::PI * INPUT_FREQUENCY * MODULATION / 4.0;
        distortion.push(case(corner.name, "", 20.0 * hd2.log10()));
    }
    lines.push(Line::worst_of("settling: track-start kick, 8.5 tau", "ns", Sense::AtMost, SETTLE_TIME * 1e9, &kick));
    lines.push(Line::open("settling: output mirror loop tau", "ns", Sense::AtMost, 5.0, "the module has no model of the loop amplifier; the stability bench measures the loop"));
    lines.push(Line::open("settling: loop phase margin at +FS", "deg", Sense::AtLeast, 60.0, "the module has no model of the loop amplifier; the stability bench measures the loop"));
    lines.push(Line::worst_of("tracking distortion: HD2 = tau w m / 4 at 20 uA", "dB", Sense::AtMost, HD2_MAX_DB, &distortion));

    // held errors that need the netlist
    lines.push(Line::open("pedestal", "uA", Sense::AtMost, 0.08, "needs the switch's net charge from a transient of the netlist"));
    lines.push(Line::open("sampled error", "uA", Sense::AtMost, 0.15, "needs the pedestal, the loop's reference mismatch and R_out from the netlist"));

    // offset
    let mut sigma = Vec::new();
    let mut offset = Vec::new();
    let area = sizes.mi.total_w() as f64 * sizes.mi.l as f64 * 1e-6;
    // the offset row's mismatch samples run at typical only
    let typical = K::MODELS.corners[0].name;
    let gm_per_amp = laws.law(&sizes.mi, typical)?.transconductance(MIDDLE)? / MIDDLE;
    let found = mirror_sigma(&sizes.plan, gm_per_amp, area);
    sigma.push(case(typical, "", 100.0 * found));
    offset.push(case(typical, "", 3.0 * found * MIDDLE * 1e6));
    lines.push(Line::worst_of("offset: sigma(dI/I) of Mi and Mo at 20 uA", "%", Sense::AtMost, 100.0 * SIGMA_MAX, &sigma));
    lines.push(Line::worst_of("offset: 3 sigma at 20 uA", "uA", Sense::AtMost, OFFSET_MAX * 1e6, &offset));

    lines.push(Line::open("output tail at 20 ns of hold", "uA", Sense::AtMost, 0.01, "needs the Mk to Mm step through the loop from the netlist"));
    lines.push(Line::open("droop in 200 ns at 85 C", "uA", Sense::AtMost, 0.02, "needs the switch's leakage from the netlist"));

    // compliance and headroom
    let mut compliance = Vec::new();
    let mut memory = Vec::new();
    let mut cascode = Vec::new();
    let mut input_stack = Vec::new();
    let mut lower = Vec::new();
    for corner in K::MODELS.corners {
        for signal in signals {
            let nodes = sizes.nodes(laws, corner.name, signal.current())?;
            let at = |value: f64| case(corner.name, signal.name(), value * 1e3);
            compliance.push(at(nodes.output.cascode_margin));
            memory.push(at(nodes.cell.margin_m));
            cascode.push(at(nodes.cell.margin_c));
            input_stack.push(at(nodes.input.cascode_margin));
            lower.push(at(nodes.input.lower_margin.min(nodes.output.lower_margin)));
        }
    }
    lines.push(Line::worst_of("iout compliance into the Mm-sized load", "mV", Sense::AtLeast, COMPLIANCE * 1e3, &compliance));
    lines.push(Line::worst_of("headroom: Mm saturated", "mV", Sense::AtLeast, 0.0, &memory));
    lines.push(Line::worst_of("headroom: Mc saturated", "mV", Sense::AtLeast, 0.0, &cascode));
    lines.push(Line::worst_of("headroom: input stack below the cell node", "mV", Sense::AtLeast, COMPLIANCE * 1e3, &input_stack));
    lines.push(Line::worst_of("headroom: Mi and Mo saturated", "mV", Sense::AtLeast, 0.0, &lower));

    // supply and area
    let supply: f64 = SUPPLY_FIXED.iter().map(|(_, current)| current).sum::<f64>() + sizes.plan.amplifier_and_bias;
    lines.push(Line::worst_of("supply: mean at +FS", "uA", Sense::AtMost, SUPPLY_MAX * 1e6, &[case("every corner", "", supply * 1e6)]));
    lines.push(Line::open("area", "um2", Sense::AtMost, 5000.0, "needs the bootstrap capacitor and the layout"));
    Ok(lines)
}

// report

pub struct Report {
    pub text: String,
    pub closed: bool,
}

fn device_line<K: Kit>(name: &str, mos: &Mos<K>) -> String {
    format!(
        "{name:<7} {:<14} {:>3} x {:>6} um / {:>5} um   W/L {:>7.2}   W {:>7} um",
        crate::kit::MosFlavour::device(&mos.flavour),
        mos.fingers,
        microns(mos.w),
        microns(mos.l),
        mos.total_w() as f64 / mos.l as f64,
        microns(mos.total_w())
    )
}

pub fn report<K: Kit>() -> Result<Report, Error> {
    let table = table::<K>()?;
    let laws = Laws::<K>::new(&table)?;
    let sizes = sizes::<K>(&table)?;
    let lines = lines(&sizes, &laws)?;
    let mut text = String::new();

    writeln!(text, "{} track-and-hold sizes", K::NAME).unwrap();
    for (name, mos) in sizes.devices() {
        writeln!(text, "{}", device_line(name, &mos)).unwrap();
    }
    writeln!(
        text,
        "xch     {:<14} {} um x {} um, {:.1} fF at {} fF/um2, sides grown by {} um, {} aF/um of perimeter",
        K::MIM,
        microns(sizes.hold.w),
        microns(sizes.hold.l),
        sizes.hold_capacitance * 1e15,
        trim(sizes.plan.mim_area * 1e15),
        trim(sizes.plan.mim_grow),
        trim(sizes.plan.mim_perimeter * 1e18)
    )
    .unwrap();

    writeln!(text, "\ncorner     vbc (V)  vb (V)  Vsg(Mm) at 7.5, 20, 30 uA (V)  tau at -FS, 20 uA, +FS (ns)  C (fF)").unwrap();
    for corner in K::MODELS.corners {
        let (vbc, vb) = sizes.bias(corner.name)?;
        let mm = laws.law(&sizes.mm, corner.name)?;
        let vsg: Vec<String> = VSG_CURRENTS.iter().map(|&current| format!("{:.3}", mm.diode(current))).collect();
        let mut taus = Vec::new();
        for current in [MINUS_FS, MIDDLE, PLUS_FS] {
            taus.push(format!("{:.3}", sizes.tau(&laws, corner.name, current)? * 1e9));
        }
        writeln!(
            text,
            "{:<10} {vbc:>7.3} {vb:>7.3}  {:<30} {:<28} {:.1}",
            corner.name,
            vsg.join(" "),
            taus.join(" "),
            sizes.capacitance(&laws, corner.name)? * 1e15
        )
        .unwrap();
    }
    let slow_hot = laws.law(&sizes.mm, "slow_hot")?;
    writeln!(
        text,
        "Mm overdrive at slow_hot: {:.3} V at 7.5 uA, {:.3} V at 30 uA; Mi overdrive at 20 uA typical: {:.3} V on {:.1} um2",
        slow_hot.overdrive(VSG_CURRENTS[0], slow_hot.diode(VSG_CURRENTS[0])),
        slow_hot.overdrive(PLUS_FS, slow_hot.diode(PLUS_FS)),
        laws.law(&sizes.mi, K::MODELS.corners[0].name)?.overdrive(MIDDLE, MIRROR_OVERDRIVE),
        sizes.mi.total_w() as f64 * sizes.mi.l as f64 * 1e-6
    )
    .unwrap();
    writeln!(
        text,
        "The netlist takes xs1, xsd and the NMOS cascodes from the kit's simulated trims instead (src/trackhold/kits.rs)."
    )
    .unwrap();

    writeln!(text, "\n{:<48} {:>9} {:>9} {:>9} {:<5} {:<20} status", "budget line", "value", "limit", "margin", "unit", "binding").unwrap();
    let mut open = 0;
    for line in &lines {
        let limit = format!("{}{}", if line.sense == Sense::AtMost { "<=" } else { ">=" }, trim(line.limit));
        match &line.state {
            State::Value { value, at } => {
                let margin = line.margin().unwrap_or(f64::NAN);
                let status = if line.closed() { "closed" } else { "NOT CLOSED" };
                writeln!(text, "{:<48} {:>9.3} {:>9} {:>9.3} {:<5} {:<20} {status}", line.name, value, limit, margin, line.unit, at).unwrap();
            }
            State::Open(reason) => {
                writeln!(text, "{:<48} {:>9} {:>9} {:>9} {:<5} {:<20} open: {reason}", line.name, "-", limit, "-", line.unit, "-").unwrap();
            }
        }
        if !line.closed() {
            open += 1;
        }
    }
    let closed = open == 0;
    if closed {
        writeln!(text, "SIZE PASS {}", K::NAME).unwrap();
    } else {
        writeln!(text, "SIZE FAIL {}: {open} of {} lines not closed", K::NAME, lines.len()).unwrap();
    }
    Ok(Report { text, closed })
}

fn trim(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Sg13g2, Sky130};

    fn cases(values: &[f64]) -> Vec<Case> {
        values.iter().enumerate().map(|(index, &value)| Case { at: format!("case {index}"), value }).collect()
    }

    #[test]
    fn worst_picks_either_order() {
        for (values, most, least) in [(vec![1.0, 2.0], 1, 0), (vec![2.0, 1.0], 0, 1), (vec![3.0, -1.0, 2.0], 0, 1)] {
            let cases = cases(&values);
            assert_eq!(worst(&cases, Sense::AtMost).unwrap().at, format!("case {most}"), "{values:?}");
            assert_eq!(worst(&cases, Sense::AtLeast).unwrap().at, format!("case {least}"), "{values:?}");
        }
        assert!(worst(&[], Sense::AtMost).is_none());
    }

    #[test]
    fn a_value_that_is_not_a_number_binds() {
        for values in [[1.0, f64::NAN, 2.0], [f64::NAN, 1.0, 2.0], [1.0, 2.0, f64::NAN]] {
            for sense in [Sense::AtMost, Sense::AtLeast] {
                assert!(worst(&cases(&values), sense).unwrap().value.is_nan(), "{values:?}");
                assert!(!Line::worst_of("line", "mV", sense, 5.0, &cases(&values)).closed(), "{values:?}");
            }
        }
    }

    #[test]
    fn a_line_just_past_its_limit_is_not_closed() {
        let line = |sense, values: &[f64]| Line::worst_of("line", "mV", sense, 50.0, &cases(values));
        assert!(line(Sense::AtLeast, &[50.0, 70.0]).closed());
        assert!(!line(Sense::AtLeast, &[70.0, 49.999]).closed());
        assert!(!line(Sense::AtLeast, &[49.999, 70.0]).closed());
        assert!(line(Sense::AtMost, &[50.0, 30.0]).closed());
        assert!(!line(Sense::AtMost, &[30.0, 50.001]).closed());
        assert!(!line(Sense::AtMost, &[50.001, 30.0]).closed());
        let found = line(Sense::AtMost, &[30.0, 50.001]);
        assert!((found.margin().unwrap() + 0.001).abs() < 1e-9);
        assert_eq!(found.state, State::Value { value: 50.001, at: "case 1".to_string() });
    }

    #[test]
    fn open_lines_are_not_closed() {
        let line = Line::open("pedestal", "uA", Sense::AtMost, 0.08, "needs the netlist");
        assert!(!line.closed());
        assert_eq!(line.margin(), None);
        assert!(!Line::worst_of("line", "uA", Sense::AtMost, 0.08, &[]).closed());
    }

    #[test]
    fn hold_plate_is_the_largest_that_fits() {
        for plan in [plan::<Sky130>().unwrap(), plan::<Sg13g2>().unwrap()] {
            for most in [50e-15, 125.5e-15, 300e-15] {
                let side = plan.mim_side(most, 10);
                assert!(plan.mim(side) <= most, "{plan:?} {most}");
                assert!(plan.mim(side + 10) > most, "{plan:?} {most}");
                assert_eq!(side % 10, 0);
            }
        }
        // 10 um x 10 um on each kit
        assert!((plan::<Sky130>().unwrap().mim(10_000) - 2e-15 * 10.15 * 10.15).abs() < 1e-20);
        assert!((plan::<Sg13g2>().unwrap().mim(10_000) - (150e-15 + 1.6e-15)).abs() < 1e-20);
    }

    #[test]
    fn mirror_sigma_matches_the_review() {
        // 20 um2 at 12.4 /V on SKY130 and 25 um2 at 6.92 /V on SG13G2
        assert!((mirror_sigma(&plan::<Sky130>().unwrap(), 12.4, 20.0) - 0.0132).abs() < 0.0001);
        assert!((mirror_sigma(&plan::<Sg13g2>().unwrap(), 6.92, 25.0) - 0.0078).abs() < 0.0001);
    }

    #[test]
    fn committed_tables_are_read() {
        fn read<K: Kit>() {
            let table = table::<K>().unwrap_or_else(|error| panic!("{}: {error}", K::NAME));
            let kinds = square::kinds::<K>().unwrap();
            assert_eq!(table.rows.len(), kinds.len() * K::MODELS.corners.len(), "{}", K::NAME);
            for row in &table.rows {
                assert!(row.miss <= square::GATE_MISS_MAX, "{row:?}");
                assert!(row.threshold > 0.1 && row.threshold < 1.1, "{row:?}");
                assert!(row.gate_per_area > 2e-15 && row.gate_per_area < 15e-15, "{row:?}");
            }
        }
        read::<Sky130>();
        read::<Sg13g2>();
    }

    fn sized<K: Kit>() -> (Table, Sizes<K>) {
        let table = table::<K>().unwrap();
        let sizes = sizes::<K>(&table).unwrap_or_else(|error| panic!("{}: {error}", K::NAME));
        (table, sizes)
    }

    #[test]
    fn sizes_follow_the_plan() {
        fn check<K: Kit>(memory_squares: f64) {
            let (table, sizes) = sized::<K>();
            let laws = Laws::<K>::new(&table).unwrap();
            let squares = |mos: &Mos<K>| mos.total_w() as f64 / mos.l as f64;
            assert_eq!(squares(&sizes.mm), memory_squares, "{}", K::NAME);
            assert!(sizes.mm.w <= FINGER_MAX && sizes.mi.w <= FINGER_MAX && sizes.cascode.w <= FINGER_MAX);
            assert!(squares(&sizes.mc) > squares(&sizes.mm));
            assert_eq!((sizes.mr.fingers, sizes.mr.w), (1, sizes.mm.w));
            assert_eq!(sizes.mrc.total_w() * 8, sizes.mc.total_w());
            assert_eq!(sizes.mo2.total_w() * 8, sizes.mi.total_w());
            assert_eq!(sizes.cascode_eighth.total_w() * 8, sizes.cascode.total_w());
            assert!(squares(&sizes.cascode) >= CASCODE_SQUARES_MIN);
            assert!(sizes.hold_capacitance > 0.0 && sizes.hold.w == sizes.hold.l);
            assert_eq!(sizes.biases.len(), K::MODELS.corners.len());

            // the tau window, which the budget closes at its binding corner
            for corner in K::MODELS.corners {
                let taus: Vec<f64> = [MINUS_FS, MIDDLE, PLUS_FS].iter().map(|&current| sizes.tau(&laws, corner.name, current).unwrap()).collect();
                println!("{} {}: tau {:.3} {:.3} {:.3} ns", K::NAME, corner.name, taus[0] * 1e9, taus[1] * 1e9, taus[2] * 1e9);
                assert!(taus[0] > taus[1] && taus[1] > taus[2], "{taus:?}");
                assert!(SETTLE_TAUS * taus[0] <= SETTLE_TIME, "{} {}", K::NAME, corner.name);
            }
            assert!(sizes.tau(&laws, K::MODELS.corners[0].name, MIDDLE).unwrap() <= TAU0_MAX);
        }
        check::<Sky130>(40.0);
        check::<Sg13g2>(32.0);
    }

    #[test]
    fn computed_lines_close_and_the_rest_stay_open() {
        fn check<K: Kit>() {
            let (table, sizes) = sized::<K>();
            let laws = Laws::<K>::new(&table).unwrap();
            for line in lines(&sizes, &laws).unwrap() {
                match &line.state {
                    State::Value { .. } => assert!(line.closed(), "{} {line:?}", K::NAME),
                    State::Open(_) => assert!(!line.closed()),
                }
            }
            let report = report::<K>().unwrap();
            assert!(!report.closed);
            assert!(report.text.contains(&format!("SIZE FAIL {}: 7 of 18 lines not closed", K::NAME)), "{}", report.text);
        }
        check::<Sky130>();
        check::<Sg13g2>();
    }

    #[test]
    fn operating_points_are_found_by_name() {
        let (table, sizes) = sized::<Sg13g2>();
        let laws = Laws::<Sg13g2>::new(&table).unwrap();
        let points = sizes.points(&laws).unwrap();
        assert_eq!(points.points.len(), POINT_DEVICES.len() * 2 * 2 * Sg13g2::MODELS.corners.len());
        for corner in Sg13g2::MODELS.corners {
            for signal in [Signal::MinusFs, Signal::PlusFs] {
                for phase in [Phase::Track, Phase::Hold] {
                    for device in POINT_DEVICES {
                        let point = points.get(device, phase, signal, corner.name).unwrap();
                        let on = !(device == "xmca" && phase == Phase::Track || device == "xmcb" && phase == Phase::Hold);
                        assert_eq!(point.saturation.is_some(), on, "{device} {phase:?}");
                        if on {
                            assert!(point.saturation.unwrap() >= 0.0, "{point:?}");
                            assert!(point.transconductance > 0.0 && point.drain_current > 0.0, "{point:?}");
                        } else {
                            assert_eq!(point.drain_current, 0.0);
                            assert!(point.gate_source < 0.0, "{point:?}");
                        }
                    }
                    let memory = points.get("xmm", phase, signal, corner.name).unwrap();
                    assert_eq!(memory.drain_current, signal.current());
                    assert_eq!(points.get("xmr", phase, signal, corner.name).unwrap().drain_current * 8.0, signal.current());
                    assert_eq!(points.value("xmk", Quantity::GateSource, phase, signal, corner.name), Some(memory.gate_source));
                }
            }
        }
        assert_eq!(points.value("xmca", Quantity::Saturation, Phase::Track, Signal::PlusFs, "typical"), None);
        assert!(points.value("nokit_device", Quantity::DrainCurrent, Phase::Hold, Signal::PlusFs, "typical").is_none());
        assert!(points.value("xmm", Quantity::DrainCurrent, Phase::Hold, Signal::PlusFs, "nokit_corner").is_none());
    }

    #[test]
    fn cell_bias_balances_mm_and_mc() {
        let (table, sizes) = sized::<Sky130>();
        let laws = Laws::<Sky130>::new(&table).unwrap();
        let slow_hot = Sky130::MODELS.corner("slow_hot").unwrap();
        let (mm, mc) = (laws.law(&sizes.mm, "slow_hot").unwrap(), laws.law(&sizes.mc, "slow_hot").unwrap());
        let (vbc, least) = cell_bias(&mm, &mc, slow_hot.supply());
        assert_eq!(sizes.bias("slow_hot").unwrap().0, vbc);
        for shifted in [vbc - 0.01, vbc + 0.01] {
            let worse = [MINUS_FS, PLUS_FS]
                .iter()
                .map(|&current| {
                    let found = cell(&mm, &mc, slow_hot.supply(), shifted, current);
                    found.margin_m.min(found.margin_c)
                })
                .fold(f64::INFINITY, f64::min);
            assert!(worse < least, "{shifted}");
        }
    }
}
