//! SkyWater SKY130 at 1.8 V.

use super::{microns, parse_microns, Corner, Kit, Layer, LayerMap, MetalRule, MimLayers, MimRules, Models, MosFlavour, Polarity, RoutingLayer, Rules, Upper, ViaRule};

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Sky130;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mos {
    Nfet01v8,
    Pfet01v8,
}

impl MosFlavour for Mos {
    fn polarity(&self) -> Polarity {
        match self {
            Mos::Nfet01v8 => Polarity::N,
            Mos::Pfet01v8 => Polarity::P,
        }
    }

    fn device(&self) -> &'static str {
        match self {
            Mos::Nfet01v8 => "nfet_01v8",
            Mos::Pfet01v8 => "pfet_01v8",
        }
    }

    fn model(&self) -> &'static str {
        match self {
            Mos::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            Mos::Pfet01v8 => "sky130_fd_pr__pfet_01v8",
        }
    }
}

pub const DIFF: Layer = (65, 20);
pub const TAP: Layer = (65, 44);
pub const NWELL: Layer = (64, 20);
pub const DNWELL: Layer = (64, 18);
pub const POLY: Layer = (66, 20);
pub const LICON: Layer = (66, 44);
pub const LI1: Layer = (67, 20);
pub const MCON: Layer = (67, 44);
pub const MET1: Layer = (68, 20);
pub const VIA: Layer = (68, 44);
pub const MET2: Layer = (69, 20);
pub const VIA2: Layer = (69, 44);
pub const MET3: Layer = (70, 20);
pub const VIA3: Layer = (70, 44);
pub const MET4: Layer = (71, 20);
pub const CAPM: Layer = (89, 44);
pub const NSDM: Layer = (93, 44);
pub const PSDM: Layer = (94, 20);
pub const NPC: Layer = (95, 20);
pub const BOUNDARY: Layer = (235, 4);

impl Kit for Sky130 {
    type Mos = Mos;

    const NAME: &'static str = "sky130";
    const SUPPLY_MV: i64 = 1800;
    const FINGER_KEY: &'static str = "nf";

    const NMOS: Mos = Mos::Nfet01v8;
    const PMOS: Mos = Mos::Pfet01v8;

    // The models need ngspice's HSPICE compatibility, else nf does not split w into fingers.
    const MODELS: Models = Models {
        pdk: "sky130A",
        library: "libs.tech/combined/sky130.lib.spice",
        osdi: &[],
        options: "set ngbehavior=hsa\nset ng_nomodcheck\n",
        corners: &[
            Corner { name: "typical", section: "tt", supply_mv: 1800, temperature: 27 },
            Corner { name: "slow_hot", section: "ss", supply_mv: 1620, temperature: 85 },
            Corner { name: "fast_cold", section: "ff", supply_mv: 1980, temperature: -40 },
        ],
    };
    const DELTA_TABLE: &'static str = include_str!("sky130_delta.txt");
    const MIM: &'static str = "sky130_fd_pr__cap_mim_m3_1";

    fn layers() -> LayerMap {
        LayerMap {
            diff: DIFF,
            tap: TAP,
            poly: POLY,
            contact: LICON,
            local: Some(LI1),
            local_via: Some(MCON),
            metal1: MET1,
            via1: VIA,
            metal2: MET2,
            nimplant: Some(NSDM),
            pimplant: Some(PSDM),
            nwell: NWELL,
            buried_well: DNWELL,
            poly_contact_mark: Some(NPC),
            boundary: BOUNDARY,
            upper: vec![Upper { via: VIA2, metal: MET3 }, Upper { via: VIA3, metal: MET4 }],
            mim: MimLayers { plate: CAPM, via: VIA3, bottom: MET3, top: MET4 },
            routing: vec![
                RoutingLayer { name: "li1", drawing: LI1, pin: (67, 16), label: (67, 5) },
                RoutingLayer { name: "met1", drawing: MET1, pin: (68, 16), label: (68, 5) },
                RoutingLayer { name: "met2", drawing: MET2, pin: (69, 16), label: (69, 5) },
                RoutingLayer { name: "met3", drawing: MET3, pin: (70, 16), label: (70, 5) },
                RoutingLayer { name: "met4", drawing: MET4, pin: (71, 16), label: (71, 5) },
            ],
        }
    }

    fn rules() -> Option<Rules> {
        Some(Rules {
            grid: 5,
            min_w: 420,
            min_l: 150,
            contact: 170,
            contact_space: 170,
            contact_to_gate: 55,
            diff_enclose_contact: 60,
            diff_end_enclose_contact: 60,
            diff_past_poly: 250,
            poly_endcap: 130,
            poly_space: 210,
            poly_to_diff: 75,
            poly_to_tap: 55,
            poly_enclose_contact: 50,
            poly_enclose_contact_end: 80,
            poly_contact_to_diff: 235,
            poly_contact_mark_enclose: 100,
            local_width: 170,
            local_space: 170,
            local_enclose_contact_end: 80,
            via: 170,
            via_space: 190,
            metal1_width: 140,
            metal1_space: 140,
            metal1_enclose_via: 30,
            metal1_enclose_via_end: 60,
            via1: 150,
            via1_space: 170,
            metal_enclose_via1: 55,
            metal_enclose_via1_end: 85,
            diff_to_tap: 270,
            tap_width: 330,
            tap_enclose_contact_end: 120,
            implant_enclose: 125,
            nwell_enclose_tap: 180,
            bus_width: 300,
            diff_space: 270,
            metal2_space: 140,
            // diff/tap.9: n+ diffusion 340 nm off the n-well
            nwell_space: 340,
        })
    }

    // The wide space is the one beside a line over 3 um wide. A via's enclosure is the value
    // that two adjacent edges need, taken all round.
    fn mim_rules() -> Option<MimRules> {
        let metal = |width, space, wide_space, area| MetalRule { width, space, wide_space, area };
        let via = |size, space, below, above| ViaRule { size, space, below, above };
        Some(MimRules {
            metals: vec![metal(140, 140, 280, 83_000), metal(140, 140, 280, 67_600), metal(300, 300, 400, 240_000), metal(300, 300, 400, 240_000)],
            vias: vec![via(150, 170, 85, 85), via(200, 200, 85, 85), via(200, 200, 90, 65)],
            plate_min: 1000,
            plate_space: 840,
            // wider than capm.3 asks, so that the plate shields its neighbours from its top plate
            bottom_enclose: 600,
            cut: 200,
            cut_space: 200,
            plate_enclose_cut: 140,
            top_enclose_cut: 65,
            top_inset: 0,
            top_to_plate: 0,
            // Magic keeps via2 off capm (capm.8), and 300 leaves room for its contact outline
            down_via_to_plate: 300,
            // capm.11 as Magic reads it (1.34 um to met3 that does not surround the plate), which
            // also covers capm.2b (1.2 um between bottom plates taken 0.14 um past capm)
            foreign_bottom_to_plate: 1340,
        })
    }

    fn spice_length(nm: i64) -> String {
        microns(nm)
    }

    fn parse_spice_length(text: &str) -> Option<i64> {
        parse_microns(text)
    }
}
