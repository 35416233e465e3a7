//! Process kits as types. A kit carries its layer map, grid, drawing rules,
//! device names and supply, so a cell of one kit can only hold its own devices.

pub mod sg13g2;
pub mod sky130;
mod table;

pub use sg13g2::Sg13g2;
pub use sky130::Sky130;
pub use table::{delta, DeltaRow, DeltaTable};

use std::fmt::Debug;

/// A GDS layer and datatype.
pub type Layer = (i16, i16);

/// Channel type of a MOS device.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Polarity {
    N,
    P,
}

/// The drawing layers the crate uses. Layers a kit lacks are `None`.
#[derive(Clone, Debug)]
pub struct LayerMap {
    pub diff: Layer,
    pub tap: Layer,
    pub poly: Layer,
    pub contact: Layer,
    pub local: Option<Layer>,
    pub local_via: Option<Layer>,
    pub metal1: Layer,
    pub via1: Layer,
    pub metal2: Layer,
    pub nimplant: Option<Layer>,
    pub pimplant: Option<Layer>,
    pub nwell: Layer,
    /// The buried n-type layer that isolates a p-well (deep n-well, nBuLay).
    pub buried_well: Layer,
    pub poly_contact_mark: Option<Layer>,
    pub boundary: Layer,
    /// The metals above metal2, from the bottom up, each with the via that lands it on the one below.
    pub upper: Vec<Upper>,
    pub mim: MimLayers,
    /// Label and pin purposes of the routing layers, by LEF name.
    pub routing: Vec<RoutingLayer>,
}

/// A metal above metal2 and the via below it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Upper {
    pub via: Layer,
    pub metal: Layer,
}

/// The layers of a MIM capacitor. One `plate` shape is one unit: it lies on `bottom`, the
/// bottom plate's metal, and `via` joins it to `top`. On SKY130 `via` is via3, which lands on
/// met3 wherever no capm lies under it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MimLayers {
    pub plate: Layer,
    pub via: Layer,
    pub bottom: Layer,
    pub top: Layer,
}

/// A conductor that can carry a pin, with its drawing, pin and label purposes.
#[derive(Clone, Debug)]
pub struct RoutingLayer {
    pub name: &'static str,
    pub drawing: Layer,
    pub pin: Layer,
    pub label: Layer,
}

impl LayerMap {
    pub fn routing(&self, name: &str) -> Option<&RoutingLayer> {
        self.routing.iter().find(|layer| layer.name == name)
    }

    pub fn routing_by_drawing(&self, drawing: Layer) -> Option<&RoutingLayer> {
        self.routing.iter().find(|layer| layer.drawing == drawing)
    }
}

/// The design rules the drawing code needs, in nm.
///
/// The `via` rules belong to the cut that lands metal1 on a strip: the local-interconnect via
/// where the kit has local interconnect, and the contact itself where it has none. The
/// `local` and `poly_contact_mark` rules are unused on a kit without those layers.
#[derive(Clone, Debug)]
pub struct Rules {
    pub grid: i64,
    pub min_w: i64,
    pub min_l: i64,
    pub contact: i64,
    pub contact_space: i64,
    pub contact_to_gate: i64,
    pub diff_enclose_contact: i64,
    pub diff_end_enclose_contact: i64,
    pub diff_past_poly: i64,
    pub poly_endcap: i64,
    pub poly_space: i64,
    pub poly_to_diff: i64,
    pub poly_to_tap: i64,
    pub poly_enclose_contact: i64,
    pub poly_enclose_contact_end: i64,
    pub poly_contact_to_diff: i64,
    pub poly_contact_mark_enclose: i64,
    pub local_width: i64,
    pub local_space: i64,
    pub local_enclose_contact_end: i64,
    pub via: i64,
    pub via_space: i64,
    pub metal1_width: i64,
    pub metal1_space: i64,
    pub metal1_enclose_via: i64,
    pub metal1_enclose_via_end: i64,
    pub via1: i64,
    pub via1_space: i64,
    pub metal_enclose_via1: i64,
    pub metal_enclose_via1_end: i64,
    pub diff_to_tap: i64,
    pub tap_width: i64,
    pub tap_enclose_contact_end: i64,
    pub implant_enclose: i64,
    pub nwell_enclose_tap: i64,
    pub bus_width: i64,
    pub diff_space: i64,
    pub metal2_space: i64,
    pub nwell_space: i64,
}

/// Width, space, space beside a wide line and least area of one metal, in nm and nm².
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MetalRule {
    pub width: i64,
    pub space: i64,
    pub wide_space: i64,
    pub area: i64,
}

/// A via's cut size and space, and how far the metals below and above enclose it, in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ViaRule {
    pub size: i64,
    pub space: i64,
    pub below: i64,
    pub above: i64,
}

/// The rules of a MIM capacitor array, in nm.
///
/// `metals` run from metal1 up to the top plate's metal and `vias` from via1 up, so via i joins
/// metals i and i + 1. Enclosures are the larger of a kit's side and end values. A bottom-plate
/// metal that belongs to no plate around it keeps `foreign_bottom_to_plate` off every plate.
#[derive(Clone, Debug, PartialEq)]
pub struct MimRules {
    pub metals: Vec<MetalRule>,
    pub vias: Vec<ViaRule>,
    pub plate_min: i64,
    pub plate_space: i64,
    pub bottom_enclose: i64,
    pub cut: i64,
    pub cut_space: i64,
    pub plate_enclose_cut: i64,
    pub top_enclose_cut: i64,
    pub top_inset: i64,
    pub top_to_plate: i64,
    pub down_via_to_plate: i64,
    pub foreign_bottom_to_plate: i64,
}

/// One corner of a kit's models: the library section, supply and temperature.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub section: &'static str,
    pub supply_mv: i64,
    pub temperature: i64,
}

impl Corner {
    pub fn supply(&self) -> f64 {
        self.supply_mv as f64 / 1000.0
    }
}

/// The model files ngspice needs for a kit, relative to the kit's folder under `$PDK_ROOT`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Models {
    pub pdk: &'static str,
    pub library: &'static str,
    pub osdi: &'static [&'static str],
    /// Lines for `.spiceinit` ahead of the OSDI loads.
    pub options: &'static str,
    /// The locked corners, typical first.
    pub corners: &'static [Corner],
}

impl Models {
    pub fn corner(&self, name: &str) -> Option<&'static Corner> {
        self.corners.iter().find(|corner| corner.name == name)
    }
}

/// A device flavour of one kit.
pub trait MosFlavour: Copy + Debug + PartialEq + Eq + 'static {
    fn polarity(&self) -> Polarity;
    /// The kit's device name, for example `nfet_01v8`.
    fn device(&self) -> &'static str;
    /// The model or subcircuit name the netlist instantiates.
    fn model(&self) -> &'static str;
}

/// A process kit.
pub trait Kit: Copy + Debug + Default + PartialEq + 'static {
    type Mos: MosFlavour;

    /// The kit name signoff uses.
    const NAME: &'static str;
    /// Nominal supply in mV.
    const SUPPLY_MV: i64;
    /// The netlist keyword for the finger count.
    const FINGER_KEY: &'static str;
    /// The core NMOS and PMOS flavours, so one description serves every kit.
    const NMOS: Self::Mos;
    const PMOS: Self::Mos;
    /// The model files and the locked corners ngspice runs on.
    const MODELS: Models;
    /// The body-effect table that `lazymirror delta` writes for this kit.
    const DELTA_TABLE: &'static str;
    /// The MIM capacitor's subcircuit, top plate first.
    const MIM: &'static str;

    fn layers() -> LayerMap;
    /// The drawing rules, or `None` for a kit that nothing is drawn for yet.
    fn rules() -> Option<Rules>;
    /// The MIM capacitor rules, or `None` for a kit that draws no capacitor.
    fn mim_rules() -> Option<MimRules>;
    /// A length in nm as the kit's models take it in a netlist.
    fn spice_length(nm: i64) -> String;
    /// The number a netlist length stands for, in nm.
    fn parse_spice_length(text: &str) -> Option<i64>;
}

/// Kit names the binary accepts.
pub const KIT_NAMES: [&str; 2] = [Sky130::NAME, Sg13g2::NAME];

/// Formats nm as a decimal number of microns without trailing zeros.
pub fn microns(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let whole = nm.abs() / 1000;
    let frac = nm.abs() % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{frac:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// Parses a decimal number of microns into nm, exactly.
pub fn parse_microns(text: &str) -> Option<i64> {
    let text = text.trim();
    let (sign, body) = match text.strip_prefix('-') {
        Some(rest) => (-1, rest),
        None => (1, text),
    };
    let (whole, frac) = body.split_once('.').unwrap_or((body, ""));
    if whole.is_empty() && frac.is_empty() || frac.len() > 3 {
        return None;
    }
    if !whole.chars().chain(frac.chars()).all(|c| c.is_ascii_digit()) {
        return None;
    }
    let whole: i64 = if whole.is_empty() { 0 } else { whole.parse().ok()? };
    let frac: i64 = if frac.is_empty() { 0 } else { format!("{frac:0<3}").parse().ok()? };
    Some(sign * (whole * 1000 + frac))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn microns_round_trip() {
        for nm in [0, 5, 150, 1000, 2005, 12340, -420] {
            assert_eq!(parse_microns(&microns(nm)), Some(nm), "{nm}");
        }
        assert_eq!(microns(2000), "2");
        assert_eq!(microns(420), "0.42");
        assert_eq!(parse_microns("1.0005"), None);
        assert_eq!(parse_microns("x1"), None);
        assert_eq!(parse_microns(""), None);
    }

    #[test]
    fn corners_start_at_typical() {
        fn corners<K: Kit>() {
            let names: Vec<&str> = K::MODELS.corners.iter().map(|corner| corner.name).collect();
            assert_eq!(names, ["typical", "slow_hot", "fast_cold"], "{}", K::NAME);
            assert_eq!(K::MODELS.corners[0].supply_mv, K::SUPPLY_MV, "{}", K::NAME);
            assert_eq!(K::MODELS.corners[0].temperature, 27, "{}", K::NAME);
            assert!(K::MODELS.corner("nokit_corner").is_none());
        }
        corners::<Sky130>();
        corners::<Sg13g2>();
    }
}
