// ==============================================================================
// kit.rs  Facts of the sky130A kit and its ranges
// ==============================================================================

use std::path::{Path, PathBuf};

pub const KNOWN_KIT: &str = "sky130A";

// Temperature range of the specification, over which every table is swept
pub const TEMP_MIN_C: f64 = -40.0;
pub const TEMP_MAX_C: f64 = 125.0;

// Drawn widths of res_xhigh_po
pub const RESISTOR_WIDTHS_UM: [f64; 5] = [0.35, 0.69, 1.41, 2.85, 5.73];

pub fn pdk_root_from_env() -> Option<PathBuf> {
    std::env::var_os("PDK_ROOT")
        .filter(|value| !value.is_empty())
        .map(PathBuf::from)
}

pub fn kit_problem(kit: &str, pdk_root: Option<&Path>) -> Option<String> {
    if kit != KNOWN_KIT {
        return Some(format!(
            "unknown kit {kit:?}; the only kit Cotilo knows is {KNOWN_KIT:?}"
        ));
    }
    let Some(root) = pdk_root else {
        return Some(format!(
            "PDK_ROOT is not set, so the {KNOWN_KIT} kit cannot be found; \
             set PDK_ROOT to the folder that holds {KNOWN_KIT}/"
        ));
    };
    let folder = root.join(kit);
    if !folder.is_dir() {
        return Some(format!(
            "kit folder {} does not exist (PDK_ROOT is {})",
            folder.display(),
            root.display()
        ));
    }
    None
}
