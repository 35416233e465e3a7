//! IHP SG13G2 at 1.2 V. The flavours, names and layers are here; it has no drawing rules yet, so nothing is drawn for it.

use super::{microns, parse_microns, Kit, Layer, LayerMap, MosFlavour, Polarity, RoutingLayer, Rules};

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
pub const VIA1: Layer = (19, 0);
pub const METAL2: Layer = (10, 0);
pub const NSD: Layer = (7, 0);
pub const PSD: Layer = (14, 0);
pub const NWELL: Layer = (31, 0);
pub const NBULAY: Layer = (32, 0);
pub const BOUNDARY: Layer = (189, 0);

impl Kit for Sg13g2 {
    type Mos = Mos;

    const NAME: &'static str = "sg13g2";
    const SUPPLY_MV: i64 = 1200;
    const FINGER_KEY: &'static str = "ng";

    const NMOS: Mos = Mos::LvNmos;
    const PMOS: Mos = Mos::LvPmos;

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
            nimplant: Some(NSD),
            pimplant: Some(PSD),
            nwell: NWELL,
            poly_contact_mark: None,
            boundary: BOUNDARY,
            routing: vec![
                RoutingLayer { name: "Metal1", drawing: METAL1, pin: (8, 2), label: (8, 25) },
                RoutingLayer { name: "Metal2", drawing: METAL2, pin: (10, 2), label: (10, 25) },
            ],
        }
    }

    fn rules() -> Option<Rules> {
        None
    }

    fn spice_length(nm: i64) -> String {
        format!("{}u", microns(nm))
    }

    fn parse_spice_length(text: &str) -> Option<i64> {
        parse_microns(text.strip_suffix('u')?)
    }
}
