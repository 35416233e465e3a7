// Body-effect factor of the SKY130 NMOS at typical against the slope of its first V_SB step

use std::fs;
use std::path::Path;

use lazymirror::fit::{self, SOURCE_BULK_STEP};
use lazymirror::kit::{self, Kit, Polarity, Sky130};

// delta is dV_T/dV_SB at V_SB = 0, and the first 50 mV step reads the slope a little lower
// because of the square root's curvature, by about 1.5 % here. A factor of 2 or a wrong sign
// lies far outside.
const TOLERANCE: f64 = 0.15;

#[test]
fn delta_matches_first_step_slope() {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so the sky130 models cannot be found");
    let work = std::env::temp_dir().join(format!("lazymirror_delta_hand_{}", std::process::id()));
    let _ = fs::remove_dir_all(&work);

    let typical = Sky130::MODELS.corner("typical").unwrap();
    let [nmos, _] = fit::sweep::<Sky130>(Path::new(&pdk_root), typical, &work).unwrap_or_else(|error| panic!("{error}"));
    let found = fit::fit(&nmos).unwrap_or_else(|error| panic!("{error}"));

    let step = nmos[1].source_bulk - nmos[0].source_bulk;
    assert!((step - SOURCE_BULK_STEP).abs() < 1e-12, "first step {step} V");
    let slope = (nmos[1].gate_source - nmos[0].gate_source) / step;
    println!("sky130 nmos typical: delta {:.4}, first-step slope {slope:.4}", found.delta);
    assert!(slope > 0.0, "V_GS falls with V_SB, slope {slope}");
    let apart = (found.delta / slope - 1.0).abs();
    assert!(
        apart <= TOLERANCE,
        "delta {:.4} and slope {slope:.4} are {:.1} % apart, limit {} %",
        found.delta,
        100.0 * apart,
        100.0 * TOLERANCE
    );

    // the committed table holds the same fit
    let committed = kit::delta::<Sky130>(Polarity::N, "typical").unwrap();
    assert!((committed - found.delta).abs() < 1e-4, "table {committed}, fit {:.6}", found.delta);

    fs::remove_dir_all(&work).unwrap();
}
