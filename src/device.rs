//! Devices of one kit.

use std::marker::PhantomData;

use crate::kit::{Kit, MosFlavour, Polarity};
use crate::Error;

/// A MOS device: `fingers` fingers of width `w` and length `l`, in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos<K: Kit> {
    pub flavour: K::Mos,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
}

impl<K: Kit> Mos<K> {
    pub fn new(flavour: K::Mos, w: i64, l: i64, fingers: u32) -> Mos<K> {
        Mos { flavour, w, l, fingers }
    }

    pub fn total_w(&self) -> i64 {
        self.w * self.fingers as i64
    }

    pub fn polarity(&self) -> Polarity {
        self.flavour.polarity()
    }
}

/// One MIM unit capacitor of `w` by `l`, in nm. Its nets are the top plate, then the bottom.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mim<K: Kit> {
    pub w: i64,
    pub l: i64,
    kit: PhantomData<K>,
}

impl<K: Kit> Mim<K> {
    pub fn new(w: i64, l: i64) -> Mim<K> {
        Mim { w, l, kit: PhantomData }
    }
}

/// A device placed in a `Cell<K>`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Device<K: Kit> {
    Mos(Mos<K>),
    Mim(Mim<K>),
}

impl<K: Kit> Device<K> {
    pub fn model(&self) -> &'static str {
        match self {
            Device::Mos(mos) => mos.flavour.model(),
            Device::Mim(_) => K::MIM,
        }
    }
}

/// Checks a size against the kit's minimum and grid.
pub fn check_size<K: Kit>(what: &str, w: i64, l: i64, fingers: u32) -> Result<(), Error> {
    let rules = K::rules().ok_or_else(|| Error::Kit(format!("{} has no drawing rules yet", K::NAME)))?;
    for (name, value, least) in [("w", w, rules.min_w), ("l", l, rules.min_l)] {
        if value < least {
            return Err(Error::Size(format!("{what}: {name} = {value} nm is under the {} minimum of {least} nm", K::NAME)));
        }
        if value % rules.grid != 0 {
            return Err(Error::Size(format!("{what}: {name} = {value} nm is off the {} nm grid", rules.grid)));
        }
    }
    if fingers == 0 {
        return Err(Error::Size(format!("{what}: a device needs at least one finger")));
    }
    Ok(())
}
