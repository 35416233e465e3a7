//! IHP SG13G2 at 1.2 V.

use super::{microns, parse_microns, Corner, Kit, Layer, LayerMap, MetalRule, MimLayers, MimRules, Models, MosFlavour, Polarity, RoutingLayer, Rules, Upper, ViaRule};

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Sg13g2;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mos {
    LvNmos,
    LvPmos,
}

impl MosFlavour for Mos {
    fn polarity(&self) -> Polarity {
        match self {
            Mos::LvNmos => Polarity::N,
            Mos::LvPmos => Polarity::P,
        }
    }

    fn device(&self) -> &'static str {
        match self {
            Mos::LvNmos => "sg13_lv_nmos",
            Mos::LvPmos => "sg13_lv_pmos",
        }
    }

    fn model(&self) -> &'static str {
        self.device()
    }
}

pub const ACTIV: Layer = (1, 0);
pub const GATPOLY: Layer = (5, 0);
pub const CONT: Layer = (6, 0);
pub const METAL1: Layer = (8, 0);
pub const METAL2: Layer = (10, 0);
pub const VIA2: Layer = (29, 0);
pub const METAL3: Layer = (30, 0);
pub const VIA3: Layer = (49, 0);
pub const METAL4: Layer = (50, 0);
pub const VIA4: Layer = (66, 0);
pub const METAL5: Layer = (67, 0);
pub const TOPVIA1: Layer = (125, 0);
pub const TOPMETAL1: Layer = (126, 0);
pub const MIM: Layer = (36, 0);
pub const VMIM: Layer = (129, 0);
pub const PSD: Layer = (14, 0);
pub const VIA1: Layer = (19, 0);
pub const NWELL: Layer = (31, 0);
pub const NBULAY: Layer = (32, 0);
pub const PRBOUNDARY: Layer = (189, 0);

impl Kit for Sg13g2 {
    type Mos = Mos;

    const NAME: &'static str = "sg13g2";
    const SUPPLY_MV: i64 = 1200;
    const FINGER_KEY: &'static str = "ng";

    const NMOS: Mos = Mos::LvNmos;
    const PMOS: Mos = Mos::LvPmos;

    // The library also declares the RF variants, which need the NQS build of PSP.
    const MODELS: Models = Models {
        pdk: "ihp-sg13g2",
        library: "libs.tech/ngspice/models/cornerMOSlv.lib",
        osdi: &["libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi"],
        options: "",
        corners: &[
            Corner { name: "typical", section: "mos_tt", supply_mv: 1200, temperature: 27 },
            Corner { name: "slow_hot", section: "mos_ss", supply_mv: 1080, temperature: 85 },
            Corner { name: "fast_cold", section: "mos_ff", supply_mv: 1320, temperature: -40 },
        ],
    };
    const DELTA_TABLE: &'static str = include_str!("sg13g2_delta.txt");
    const MIM: &'static str = "cap_cmim";

    // Activ outside pSD is N+, so nSD is never drawn. Devices and taps share Activ, and a
    // contact lands on Metal1 directly.
    fn layers() -> LayerMap {
        LayerMap {
            diff: ACTIV,
            tap: ACTIV,
            poly: GATPOLY,
            contact: CONT,
            local: None,
            local_via: None,
            metal1: METAL1,
            via1: VIA1,
            metal2: METAL2,
            nimplant: None,
            pimplant: Some(PSD),
            nwell: NWELL,
            buried_well: NBULAY,
            poly_contact_mark: None,
            boundary: PRBOUNDARY,
            upper: vec![
                Upper { via: VIA2, metal: METAL3 },
                Upper { via: VIA3, metal: METAL4 },
                Upper { via: VIA4, metal: METAL5 },
                Upper { via: TOPVIA1, metal: TOPMETAL1 },
            ],
            mim: MimLayers { plate: MIM, via: VMIM, bottom: METAL5, top: TOPMETAL1 },
            routing: vec![
                RoutingLayer { name: "Metal1", drawing: METAL1, pin: (8, 2), label: (8, 25) },
                RoutingLayer { name: "Metal2", drawing: METAL2, pin: (10, 2), label: (10, 25) },
                RoutingLayer { name: "Metal3", drawing: METAL3, pin: (30, 2), label: (30, 25) },
                RoutingLayer { name: "Metal4", drawing: METAL4, pin: (50, 2), label: (50, 25) },
                RoutingLayer { name: "Metal5", drawing: METAL5, pin: (67, 2), label: (67, 25) },
                RoutingLayer { name: "TopMetal1", drawing: TOPMETAL1, pin: (126, 2), label: (126, 25) },
            ],
        }
    }

    fn rules() -> Option<Rules> {
        Some(Rules {
            grid: 5,
            min_w: 150,
            min_l: 130,
            contact: 160,
            contact_space: 180,
            contact_to_gate: 110,
            diff_enclose_contact: 70,
            diff_end_enclose_contact: 70,
            diff_past_poly: 230,
            poly_endcap: 180,
            poly_space: 180,
            poly_to_diff: 70,
            poly_to_tap: 70,
            poly_enclose_contact: 70,
            poly_enclose_contact_end: 70,
            // Cnt.e asks 140; 150 keeps the gate strap 80 nm off Activ (Gat.d is 70)
            poly_contact_to_diff: 150,
            poly_contact_mark_enclose: 0,
            local_width: 0,
            local_space: 0,
            local_enclose_contact_end: 0,
            via: 160,
            via_space: 180,
            metal1_width: 160,
            // M1.e: 0.22 beside a line wider than 0.3 um, and the ring and plate are wider
            metal1_space: 220,
            metal1_enclose_via: 50,
            metal1_enclose_via_end: 50,
            via1: 190,
            via1_space: 220,
            metal_enclose_via1: 10,
            metal_enclose_via1_end: 50,
            // pSD.j: the substrate tie's pSD stays 300 nm off every NFET gate
            diff_to_tap: 600,
            tap_width: 400,
            tap_enclose_contact_end: 70,
            // pSD.i: pSD reaches 300 nm past a PFET gate
            implant_enclose: 300,
            nwell_enclose_tap: 240,
            bus_width: 300,
            diff_space: 210,
            // M2.b, and the tracks are wider than 0.39 um only at a via
            metal2_space: 240,
            // NW.c1: N+ Activ 310 nm off the NWell
            nwell_space: 310,
        })
    }

    // The wide space is Mn.e (M1.e on Metal1), beside a line over 0.39 um (0.3 um) wide. Vmim is
    // drawn at the PCell's pitch, 0.42 um cuts 0.84 um apart.
    fn mim_rules() -> Option<MimRules> {
        let metal = |width, space, wide_space, area| MetalRule { width, space, wide_space, area };
        let via = |size, space, below, above| ViaRule { size, space, below, above };
        // The kit's deck applies Mn.e beside any line over 0.195 um, so every track and bus keeps 0.24 um.
        let metaln = metal(200, 240, 240, 144_000);
        let vian = via(190, 220, 50, 50);
        Some(MimRules {
            metals: vec![metal(160, 180, 220, 90_000), metaln, metaln, metaln, metaln, metal(1640, 1640, 1640, 0)],
            vias: vec![vian, vian, vian, vian, via(420, 420, 100, 420)],
            plate_min: 1140,
            plate_space: 600,
            bottom_enclose: 600,
            cut: 420,
            cut_space: 840,
            plate_enclose_cut: 360,
            top_enclose_cut: 420,
            // the inset keeps the next row's TopMetal1 1.64 um off the tab with a shorter row gap
            top_inset: 600,
            top_to_plate: 600,
            // Magic's MIM.i keeps Via4 0.81 um off the MIM
            down_via_to_plate: 850,
            foreign_bottom_to_plate: 0,
        })
    }

    fn spice_length(nm: i64) -> String {
        format!("{}u", microns(nm))
    }

    fn parse_spice_length(text: &str) -> Option<i64> {
        parse_microns(text.strip_suffix('u')?)
    }
}
