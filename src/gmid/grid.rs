// ==============================================================================
// grid.rs  Sweep grid of the gm/ID tables
// ==============================================================================

use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::kit::{self, TEMP_MAX_C, TEMP_MIN_C};

pub const DEFAULT_GRID_TOML: &str = include_str!("../../designs/gmid_grid.toml");
pub const DEFAULT_GRID_PATH: &str = "designs/gmid_grid.toml";

pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

// Narrowest finger the kit's models cover
const MIN_W_UM: f64 = 0.42;

// Grid values are kept to the nanovolt, so that 0.02 * 3 is 0.06.
pub fn snap(value: f64) -> f64 {
    (value * 1e9).round() / 1e9
}

// ------------------------------------------------------------------------------
// Devices the tables know
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn letter(self) -> &'static str {
        match self {
            Polarity::N => "n",
            Polarity::P => "p",
        }
    }
}

pub struct Model {
    pub device:   &'static str,
    pub polarity: Polarity,
    pub min_l_um: f64,
    pub max_l_um: f64,
}

impl Model {
    pub fn name(&self) -> String {
        format!("sky130_fd_pr__{}", self.device)
    }
}

// The pfet_01v8_lvt floor of 0.35 um is the project's rule; the native's ceiling is the
// last length bin of the kit's model.
pub const MODELS: [Model; 3] = [
    Model { device: "nfet_01v8_lvt", polarity: Polarity::N, min_l_um: 0.15, max_l_um: 20.0 },
    Model { device: "pfet_01v8_lvt", polarity: Polarity::P, min_l_um: 0.35, max_l_um: 20.0 },
    Model { device: "nfet_03v3_nvt", polarity: Polarity::N, min_l_um: 0.5,  max_l_um: 0.9 },
];

pub fn model(device: &str) -> Option<&'static Model> {
    MODELS.iter().find(|model| model.device == device)
}

// ------------------------------------------------------------------------------
// Schema
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub kit:   String,
    pub sweep: Sweep,
    #[serde(rename = "device")]
    pub devices: Vec<GridDevice>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub temps_c:    Vec<f64>,
    pub vsb_v:      Vec<f64>,
    pub vgs_span_v: f64,
    pub vgs_step_v: f64,
    pub vds_min_v:  f64,
    pub vds_max_v:  f64,
    pub vds_step_v: f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridDevice {
    pub name:       String,
    pub w_um:       f64,
    pub vgs_min_v:  f64,
    pub lengths_um: Vec<f64>,
}

impl GridDevice {
    pub fn model(&self) -> &'static Model {
        model(&self.name).expect("devices are checked on loading")
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct GridError {
    pub file:     String,
    pub line:     Option<usize>,
    pub problems: Vec<String>,
}

impl fmt::Display for GridError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let place = match self.line {
            Some(line) => format!("{}:{line}", self.file),
            None => self.file.clone(),
        };
        let lines: Vec<String> = self.problems.iter().map(|p| format!("{place}: {p}")).collect();
        write!(f, "{}", lines.join("\n"))
    }
}

impl std::error::Error for GridError {}

// ------------------------------------------------------------------------------
// Loading
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct LoadedGrid {
    pub source: String,
    pub grid:   Grid,
}

pub fn load(path: Option<&Path>, pdk_root: Option<&Path>) -> Result<LoadedGrid, GridError> {
    let (source, text) = match path {
        None => (DEFAULT_GRID_PATH.to_string(), DEFAULT_GRID_TOML.to_string()),
        Some(path) => {
            let file = path.display().to_string();
            let text = crate::files::read(path).map_err(|failure| GridError {
                file: file.clone(),
                line: failure.line(),
                problems: vec![failure.without_line().replacen("cannot read", "cannot read the grid file", 1)],
            })?;
            (file, text)
        }
    };
    let grid = parse_and_check(&source, &text, pdk_root)?;
    Ok(LoadedGrid { source, grid })
}

pub fn parse_and_check(file: &str, text: &str, pdk_root: Option<&Path>) -> Result<Grid, GridError> {
    let grid: Grid = toml::from_str(text).map_err(|error| GridError {
        file: file.to_string(),
        line: error.span().map(|span| text[..span.start].matches('\n').count() + 1),
        problems: vec![error.message().trim().to_string()],
    })?;
    let problems = grid.check(pdk_root);
    if problems.is_empty() {
        Ok(grid)
    } else {
        Err(GridError { file: file.to_string(), line: None, problems })
    }
}

impl Grid {
    pub fn builtin() -> Grid {
        toml::from_str(DEFAULT_GRID_TOML).expect("the built-in grid parses")
    }

    pub fn device(&self, name: &str) -> Option<&GridDevice> {
        self.devices.iter().find(|device| device.name == name)
    }

    pub fn vgs_values(&self, device: &GridDevice) -> Vec<f64> {
        steps(device.vgs_min_v, device.vgs_min_v + self.sweep.vgs_span_v, self.sweep.vgs_step_v)
    }

    pub fn vds_values(&self) -> Vec<f64> {
        steps(self.sweep.vds_min_v, self.sweep.vds_max_v, self.sweep.vds_step_v)
    }

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    pub fn check(&self, pdk_root: Option<&Path>) -> Vec<String> {
        let mut problems = Vec::new();
        let mut fail = |message: String| problems.push(message);

        if let Some(message) = kit::kit_problem(&self.kit, pdk_root) {
            fail(format!("kit: {message}"));
        }

        // Sweep
        let sweep = &self.sweep;
        if let Some(message) = ascending(&sweep.temps_c) {
            fail(format!("sweep.temps_c: {message}"));
        }
        for &celsius in &sweep.temps_c {
            if !(TEMP_MIN_C..=TEMP_MAX_C).contains(&celsius) {
                fail(format!(
                    "sweep.temps_c: {celsius} C is outside the specification's range of \
                     {} C to {} C",
                    TEMP_MIN_C,
                    TEMP_MAX_C
                ));
            }
        }
        if let Some(message) = ascending(&sweep.vsb_v) {
            fail(format!("sweep.vsb_v: {message}"));
        }
        if sweep.vsb_v.iter().any(|&volts| !(0.0..=1.8).contains(&volts)) {
            fail("sweep.vsb_v: every value must lie in 0 V to 1.8 V".to_string());
        }
        if let Some(message) = stepped(0.0, sweep.vgs_span_v, sweep.vgs_step_v) {
            fail(format!("sweep.vgs_span_v, sweep.vgs_step_v: {message}"));
        }
        if let Some(message) = stepped(sweep.vds_min_v, sweep.vds_max_v, sweep.vds_step_v) {
            fail(format!("sweep.vds_min_v to sweep.vds_max_v: {message}"));
        }
        // ID is zero at VDS = 0, where gm/ID has no value.
        if !(sweep.vds_min_v > 0.0) {
            fail(format!("sweep.vds_min_v: must be above 0 V, got {}", sweep.vds_min_v));
        }
        if sweep.vds_max_v > 1.8 {
            fail(format!("sweep.vds_max_v: {} V is above 1.8 V", sweep.vds_max_v));
        }

        // Devices
        if self.devices.is_empty() {
            fail("device: the grid must list at least one device".to_string());
        }
        for (index, device) in self.devices.iter().enumerate() {
            let key = format!("device[{index}] ({})", device.name);
            let Some(model) = model(&device.name) else {
                let known: Vec<&str> = MODELS.iter().map(|model| model.device).collect();
                fail(format!("{key}: unknown device; the tables know {}", known.join(", ")));
                continue;
            };
            if self.devices[..index].iter().any(|other| other.name == device.name) {
                fail(format!("{key}: listed twice"));
            }
            if !(device.w_um >= MIN_W_UM && device.w_um.is_finite()) {
                fail(format!("{key}.w_um: {} um is below the minimum of {MIN_W_UM} um", device.w_um));
            }
            if let Some(message) = ascending(&device.lengths_um) {
                fail(format!("{key}.lengths_um: {message}"));
            }
            for &length in &device.lengths_um {
                if !(model.min_l_um - 1e-9..=model.max_l_um + 1e-9).contains(&length) {
                    fail(format!(
                        "{key}.lengths_um: {length} um is outside {} um to {} um",
                        model.min_l_um, model.max_l_um
                    ));
                }
            }
            let top = device.vgs_min_v + sweep.vgs_span_v;
            if !(device.vgs_min_v >= -1.8 && top <= 1.8) {
                fail(format!(
                    "{key}.vgs_min_v: the sweep {} V to {top} V leaves -1.8 V to 1.8 V",
                    device.vgs_min_v
                ));
            }
        }
        problems
    }
}

fn ascending(values: &[f64]) -> Option<String> {
    if values.is_empty() {
        return Some("must list at least one value".to_string());
    }
    if values.iter().any(|value| !value.is_finite()) {
        return Some("every value must be a finite number".to_string());
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Some("values must rise strictly".to_string());
    }
    None
}

fn stepped(min: f64, max: f64, step: f64) -> Option<String> {
    if !(min.is_finite() && max.is_finite() && step.is_finite()) {
        return Some("must be finite numbers".to_string());
    }
    if !(step > 0.0) {
        return Some(format!("the step must be above 0 V, got {step}"));
    }
    if max < min {
        return Some(format!("the end {max} V lies below the start {min} V"));
    }
    let count = (max - min) / step;
    if (count - count.round()).abs() > 1e-6 {
        return Some(format!("{step} V does not divide {min} V to {max} V into whole steps"));
    }
    if count.round() > 10_000.0 {
        return Some(format!("{} steps are more than the 10,000 allowed", count.round()));
    }
    None
}

fn steps(min: f64, max: f64, step: f64) -> Vec<f64> {
    let count = ((max - min) / step).round() as usize;
    (0..=count).map(|index| snap(min + index as f64 * step)).collect()
}

// ------------------------------------------------------------------------------
// Unit tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn builtin_grid_passes_its_checks_but_the_kit_folder() {
        let problems = Grid::builtin().check(None);
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(problems[0].starts_with("kit: PDK_ROOT is not set"), "{problems:?}");
    }

    #[test]
    fn steps_reach_the_end_exactly() {
        let grid = Grid::builtin();
        let vds = grid.vds_values();
        assert_eq!(vds.len(), 28);
        assert_eq!(vds[0], 0.05);
        assert_eq!(vds[27], 1.4);
        assert_eq!(vds[2], 0.15);
        let native = grid.device("nfet_03v3_nvt").unwrap();
        let vgs = grid.vgs_values(native);
        assert_eq!((vgs.len(), vgs[0], vgs[70]), (71, -0.6, 0.8));
        assert_eq!(vgs[30], 0.0);
    }

    #[test]
    fn uneven_step_is_refused() {
        assert!(stepped(0.05, 1.4, 0.04).is_some());
        assert!(stepped(0.05, 1.4, 0.05).is_none());
        assert!(stepped(0.05, 1.4, 0.0).is_some());
        assert!(stepped(1.4, 0.05, 0.05).is_some());
    }
}
