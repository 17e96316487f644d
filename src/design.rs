// ==============================================================================
// design.rs  Design file reading and checks
// ==============================================================================

use std::collections::BTreeMap;
use std::fmt;
use std::fmt::Write as _;
use std::ops::Range;
use std::path::Path;

use serde::Deserialize;
use thiserror::Error;
use toml::de::{DeTable, DeValue, Deserializer};
use toml::Spanned;

use crate::kit::{kit_problem, RESISTOR_WIDTHS_UM, TEMP_MAX_C, TEMP_MIN_C};

// ------------------------------------------------------------------------------
// Defaults and limits
// ------------------------------------------------------------------------------

pub const DEFAULT_DESIGN_TOML: &str = include_str!("../designs/kd1s_k8.toml");
pub const DEFAULT_DESIGN_PATH: &str = "designs/kd1s_k8.toml";

pub const VDD_MIN_V:       f64  = 1.0;
pub const VDD_MAX_V:       f64  = 1.4;
pub const MIN_FINGER_W_UM: f64  = 0.42;

// Row idd of the specification, the whole modulator's current at 1.2 V, 27 C, typical
pub const IDD_MAX_MA:      f64  = 1.5;

// Even path counts that the ring of K/2 stages and the planned compiles cover
pub const PATHS: std::ops::RangeInclusive<u32> = 4..=16;

// Most fingers of one device, because the netlister writes an instance a finger
pub const MAX_FINGERS: u32 = 64;

// One input device shrunk fourfold must still be 0.42 um wide, the narrowest width the
// kit's models cover.
pub const MIN_INPUT_FINGER_W_UM: f64 = 1.68;

pub struct Transistor {
    pub device:   &'static str,
    pub model:    &'static str,
    pub min_l_um: f64,
}

pub const NFET: Transistor = Transistor {
    device:   "nfet_01v8_lvt",
    model:    "sky130_fd_pr__nfet_01v8_lvt",
    min_l_um: 0.15,
};

pub const PFET: Transistor = Transistor {
    device:   "pfet_01v8_lvt",
    model:    "sky130_fd_pr__pfet_01v8_lvt",
    min_l_um: 0.35,
};

// Picked by group suffix
pub fn transistor(group: &str) -> &'static Transistor {
    if group.ends_with("_n") {
        &NFET
    } else {
        &PFET
    }
}

// ------------------------------------------------------------------------------
// Schema
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub design:      DesignTable,
    pub supply:      Supply,
    pub temperature: Temperature,
    pub comparator:  ComparatorPlan,
    pub vtoi:        VtoIPlan,
    pub ring:        RingPlan,
    pub integrator:  IntegratorPlan,
    #[serde(rename = "loop")]
    pub loop_plan:   LoopPlan,
    #[serde(default)]
    pub decision_ceiling: BTreeMap<String, DecisionCeiling>,
}

// Decision-time limits of one condition of the comparator's law, in ns. The rows that
// `cotilo size` writes may lie below them and never above.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DecisionCeiling {
    pub fall_1mv_ns:   f64,
    pub rise_1mv_ns:   f64,
    pub fall_300mv_ns: f64,
    pub rise_300mv_ns: f64,
}

impl DecisionCeiling {
    pub fn values(&self) -> [(&'static str, f64); 4] {
        [
            ("fall_1mv_ns",   self.fall_1mv_ns),
            ("rise_1mv_ns",   self.rise_1mv_ns),
            ("fall_300mv_ns", self.fall_300mv_ns),
            ("rise_300mv_ns", self.rise_300mv_ns),
        ]
    }
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DesignTable {
    pub name:   String,
    pub kit:    String,
    pub paths:  u32,
    pub fs_mhz: f64,
    pub osr:    u32,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub vdd_min_v: f64,
    pub vdd_max_v: f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Temperature {
    pub points_c: Vec<f64>,
}

// Size of one finger
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub w_um:    f64,
    pub l_um:    f64,
    pub fingers: u32,
}

impl Device {
    // As the design and sizing files write it
    pub fn to_inline_toml(&self) -> String {
        let float = |value: f64| toml::Value::Float(value).to_string();
        format!(
            "{{ w_um = {}, l_um = {}, fingers = {} }}",
            float(self.w_um),
            float(self.l_um),
            self.fingers
        )
    }
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Comparator {
    pub clock_n:      Device,
    pub clock_p:      Device,
    pub tail_p:       Device,
    pub input_p:      Device,
    pub reset_n:      Device,
    pub switch_p:     Device,
    pub latch_tail_n: Device,
    pub latch_n:      Device,
    pub latch_p:      Device,
    pub nand_n:       Device,
    pub nand_p:       Device,
}

// Length and fingers of the input pair; `cotilo size` sets the finger width from the
// offset target.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InputPlan {
    pub l_um:    f64,
    pub fingers: u32,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ComparatorPlan {
    pub offset_sigma_mv: f64,
    pub clock_n:         Device,
    pub clock_p:         Device,
    pub tail_p:          Device,
    pub input_p:         InputPlan,
    pub reset_n:         Device,
    pub switch_p:        Device,
    pub latch_tail_n:    Device,
    pub latch_n:         Device,
    pub latch_p:         Device,
    pub nand_n:          Device,
    pub nand_p:          Device,
}

impl ComparatorPlan {
    pub fn with_input_width(&self, w_um: f64) -> Comparator {
        Comparator {
            clock_n:      self.clock_n,
            clock_p:      self.clock_p,
            tail_p:       self.tail_p,
            input_p:      Device { w_um, l_um: self.input_p.l_um, fingers: self.input_p.fingers },
            reset_n:      self.reset_n,
            switch_p:     self.switch_p,
            latch_tail_n: self.latch_tail_n,
            latch_n:      self.latch_n,
            latch_p:      self.latch_p,
            nand_n:       self.nand_n,
            nand_p:       self.nand_p,
        }
    }
}

// V-to-I stage: native follower and NMOS diode; `cotilo size` sets the resistor's length
// and the mirror ratio to the ring.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VtoIPlan {
    pub native:      Device,
    pub diode:       Device,
    pub resistor_w_um: f64,
    pub window:      f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RingPlan {
    pub load_ff:       f64,
    pub trip_fraction: f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct IntegratorPlan {
    pub swing_fraction:     f64,
    pub resistor_budget_ua: f64,
    pub cint_budget_um2:    f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LoopPlan {
    pub feedback:            String,
    pub record_words:        usize,
    pub amplifier_gain:      f64,
    pub amplifier_unity_mhz: f64,
    pub headroom_v:          f64,
    #[serde(default)]
    pub reference_steps_mv:  Vec<f64>,
    #[serde(default = "held")]
    pub late_decision:       String,
}

fn held() -> String {
    "held".into()
}

impl Comparator {
    // File order, which sizes.tcl and `cotilo design` keep
    pub fn groups(&self) -> [(&'static str, &Device); 11] {
        [
            ("clock_n",      &self.clock_n),
            ("clock_p",      &self.clock_p),
            ("tail_p",       &self.tail_p),
            ("input_p",      &self.input_p),
            ("reset_n",      &self.reset_n),
            ("switch_p",     &self.switch_p),
            ("latch_tail_n", &self.latch_tail_n),
            ("latch_n",      &self.latch_n),
            ("latch_p",      &self.latch_p),
            ("nand_n",       &self.nand_n),
            ("nand_p",       &self.nand_p),
        ]
    }

    pub fn device(&self, group: &str) -> Option<&Device> {
        self.groups()
            .into_iter()
            .find(|(name, _)| *name == group)
            .map(|(_, device)| device)
    }

    // Device rules for the netlister, keyed as in the design file
    pub fn problems(&self) -> Vec<Problem> {
        let mut problems = Vec::new();
        let mut fail = |key: String, message: String| problems.push(Problem::new(key, message));

        for (group, device) in self.groups() {
            let key = format!("comparator.{group}");
            let transistor = transistor(group);
            if !device.w_um.is_finite() {
                fail(format!("{key}.w_um"), format!("must be a finite width in um, got {}", device.w_um));
            } else if device.w_um < MIN_FINGER_W_UM {
                let message = format!(
                    "{} um is below the minimum finger width of {MIN_FINGER_W_UM} um, \
                     the smallest width the kit's models cover",
                    device.w_um
                );
                fail(format!("{key}.w_um"), message);
            } else if group == "input_p" && device.w_um < MIN_INPUT_FINGER_W_UM {
                let message = format!(
                    "{} um is below the input-pair minimum of {MIN_INPUT_FINGER_W_UM} um, \
                     kept so that one device shrunk fourfold (to {MIN_FINGER_W_UM} um) still \
                     has a model",
                    device.w_um
                );
                fail(format!("{key}.w_um"), message);
            }
            if !device.l_um.is_finite() {
                fail(format!("{key}.l_um"), format!("must be a finite length in um, got {}", device.l_um));
            } else if device.l_um < transistor.min_l_um {
                let message = format!(
                    "{} um is below the {} minimum of {} um",
                    device.l_um, transistor.device, transistor.min_l_um
                );
                fail(format!("{key}.l_um"), message);
            }
            if device.fingers < 1 {
                let message = format!("must be at least 1, got {}", device.fingers);
                fail(format!("{key}.fingers"), message);
            } else if device.fingers > MAX_FINGERS {
                let message = format!("must be at most {MAX_FINGERS}, got {}", device.fingers);
                fail(format!("{key}.fingers"), message);
            }
        }
        problems
    }
}

// ------------------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Problem {
    pub key:     String,
    pub message: String,
    pub line:    Option<usize>,
}

impl Problem {
    fn new(key: impl Into<String>, message: impl Into<String>) -> Self {
        Problem {
            key: key.into(),
            message: message.into(),
            line: None,
        }
    }
}

impl fmt::Display for Problem {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.key, self.message)?;
        if let Some(line) = self.line {
            write!(f, " (line {line})")?;
        }
        Ok(())
    }
}

#[derive(Debug, Error)]
pub enum DesignError {
    #[error("{message}")]
    Read {
        file: String,
        message: String,
    },
    #[error("{file}: not valid TOML at line {line}, column {column}: {message}")]
    Syntax {
        file: String,
        line: usize,
        column: usize,
        message: String,
    },
    #[error("{}", list_problems(file, problems))]
    Invalid {
        file: String,
        problems: Vec<Problem>,
    },
}

impl DesignError {
    pub fn problems(&self) -> &[Problem] {
        match self {
            DesignError::Invalid { problems, .. } => problems,
            DesignError::Read { .. } | DesignError::Syntax { .. } => &[],
        }
    }
}

fn list_problems(file: &str, problems: &[Problem]) -> String {
    let lines: Vec<String> = problems.iter().map(|p| format!("{file}: {p}")).collect();
    lines.join("\n")
}

// ------------------------------------------------------------------------------
// Loading
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct LoadedDesign {
    pub source: String,
    pub design: Design,
}

pub fn load(path: Option<&Path>, pdk_root: Option<&Path>) -> Result<LoadedDesign, DesignError> {
    let Some(path) = path else {
        let label = format!("{DEFAULT_DESIGN_PATH} (built in)");
        let design = parse_and_check(&label, DEFAULT_DESIGN_TOML, pdk_root)?;
        return Ok(LoadedDesign {
            source: DEFAULT_DESIGN_PATH.to_string(),
            design,
        });
    };
    let file = path.display().to_string();
    let text = crate::files::read_text(path).map_err(|message| DesignError::Read {
        file: file.clone(),
        message: message.replacen(": cannot read", ": cannot read the design file", 1),
    })?;
    let design = parse_and_check(&file, &text, pdk_root)?;
    Ok(LoadedDesign { source: file, design })
}

pub fn parse_and_check(
    file: &str,
    text: &str,
    pdk_root: Option<&Path>,
) -> Result<Design, DesignError> {
    let (design, document) = Document::parse(file, text)?;
    let mut problems = design.check(pdk_root);
    if problems.is_empty() {
        return Ok(design);
    }
    for problem in &mut problems {
        problem.line = document.line_of(&problem.key);
    }
    Err(DesignError::Invalid {
        file: file.to_string(),
        problems,
    })
}

impl Design {
    // Schema only, no value rules
    pub fn from_toml(file: &str, text: &str) -> Result<Design, DesignError> {
        Document::parse(file, text).map(|(design, _)| design)
    }

    pub fn builtin() -> Design {
        Design::from_toml(DEFAULT_DESIGN_PATH, DEFAULT_DESIGN_TOML)
            .expect("the built-in design parses")
    }

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    pub fn check(&self, pdk_root: Option<&Path>) -> Vec<Problem> {
        let mut problems = Vec::new();
        let mut fail = |key: &str, message: String| problems.push(Problem::new(key, message));

        // Design table
        let table = &self.design;
        if table.name.trim().is_empty() {
            fail("design.name", "must not be empty".to_string());
        }
        if let Some(message) = kit_problem(&table.kit, pdk_root) {
            fail("design.kit", message);
        }
        let paths_ok = PATHS.contains(&table.paths) && table.paths % 2 == 0;
        if !paths_ok {
            fail("design.paths", format!(
                "{} paths: must be an even count from {} to {}, because the ring runs K/2 \
                 non-overlap stages and the phase bus is planned for the K = 4, 8 and 16 compiles",
                table.paths, PATHS.start(), PATHS.end()));
        }
        if !(table.fs_mhz > 0.0 && table.fs_mhz.is_finite()) {
            let message = format!("must be a finite rate above 0 MHz, got {}", table.fs_mhz);
            fail("design.fs_mhz", message);
        }
        if table.osr < 1 {
            fail("design.osr", format!("must be at least 1, got {}", table.osr));
        }

        // Supply range
        let supply = &self.supply;
        let mut in_range = true;
        for (key, volts) in [
            ("supply.vdd_min_v", supply.vdd_min_v),
            ("supply.vdd_max_v", supply.vdd_max_v),
        ] {
            if !(VDD_MIN_V..=VDD_MAX_V).contains(&volts) {
                in_range = false;
                let message = format!(
                    "{volts} V is outside the specification's supply range of \
                     {VDD_MIN_V:.1} V to {VDD_MAX_V:.1} V"
                );
                fail(key, message);
            }
        }
        if in_range && supply.vdd_min_v > supply.vdd_max_v {
            let message = format!(
                "{} V is above supply.vdd_max_v ({} V); the minimum must not exceed the maximum",
                supply.vdd_min_v, supply.vdd_max_v
            );
            fail("supply.vdd_min_v", message);
        }

        // Temperature points
        let points = &self.temperature.points_c;
        if points.is_empty() {
            fail("temperature.points_c", "must list at least one temperature".to_string());
        }
        for (index, &celsius) in points.iter().enumerate() {
            if !(TEMP_MIN_C..=TEMP_MAX_C).contains(&celsius) {
                let message = format!(
                    "{celsius} C is outside the specification's temperature range of \
                     {TEMP_MIN_C} C to {TEMP_MAX_C} C"
                );
                fail(&format!("temperature.points_c[{index}]"), message);
            }
        }

        problems.extend(self.check_plan().into_iter().filter(|problem| {
            paths_ok || !matches!(problem.key.as_str(), "loop.feedback" | "loop.record_words")
        }));
        problems
    }

    // Rules of the sizes and targets that the design file sets
    pub fn check_plan(&self) -> Vec<Problem> {
        let plan = &self.comparator;
        let mut problems = plan.with_input_width(MIN_INPUT_FINGER_W_UM).problems();
        let mut fail = |key: &str, message: String| problems.push(Problem::new(key, message));
        let positive = |value: f64| value > 0.0 && value.is_finite();

        if !positive(plan.offset_sigma_mv) {
            fail("comparator.offset_sigma_mv", format!("must be above 0 mV, got {}", plan.offset_sigma_mv));
        }

        let vtoi = &self.vtoi;
        for (name, device) in [("native", &vtoi.native), ("diode", &vtoi.diode)] {
            if !device.w_um.is_finite() {
                fail(&format!("vtoi.{name}.w_um"), format!("must be a finite width in um, got {}", device.w_um));
            } else if device.w_um < MIN_FINGER_W_UM {
                fail(&format!("vtoi.{name}.w_um"), format!(
                    "{} um is below the minimum finger width of {MIN_FINGER_W_UM} um", device.w_um));
            }
            if !positive(device.l_um) {
                fail(&format!("vtoi.{name}.l_um"), format!("must be above 0 um, got {}", device.l_um));
            }
            if device.fingers < 1 {
                fail(&format!("vtoi.{name}.fingers"), format!("must be at least 1, got {}", device.fingers));
            } else if device.fingers > MAX_FINGERS {
                fail(&format!("vtoi.{name}.fingers"), format!("must be at most {MAX_FINGERS}, got {}", device.fingers));
            }
        }
        if !RESISTOR_WIDTHS_UM.contains(&vtoi.resistor_w_um) {
            fail("vtoi.resistor_w_um", format!(
                "{} um is not one of the tabled resistor widths {:?} um",
                vtoi.resistor_w_um, RESISTOR_WIDTHS_UM));
        }
        if !(vtoi.window > 1.0 && vtoi.window.is_finite()) {
            fail("vtoi.window", format!("must be above 1, got {}", vtoi.window));
        }

        if !positive(self.ring.load_ff) {
            fail("ring.load_ff", format!("must be above 0 fF, got {}", self.ring.load_ff));
        }
        if !(self.ring.trip_fraction > 0.0 && self.ring.trip_fraction < 1.0) {
            fail("ring.trip_fraction", format!("must lie between 0 and 1, got {}", self.ring.trip_fraction));
        }

        let integrator = &self.integrator;
        if !(integrator.swing_fraction > 0.0 && integrator.swing_fraction < 1.0) {
            fail("integrator.swing_fraction", format!(
                "must lie between 0 and 1, got {}", integrator.swing_fraction));
        }
        for (key, value) in [
            ("integrator.resistor_budget_ua", integrator.resistor_budget_ua),
            ("integrator.cint_budget_um2", integrator.cint_budget_um2),
        ] {
            if !positive(value) {
                fail(key, format!("must be above 0, got {value}"));
            }
        }

        // A refused path count or OSR is reported once, under its own key
        let plan = &self.loop_plan;
        let paths = self.design.paths as usize;
        let osr = self.design.osr as usize;
        let feedback = match crate::sizing::r#loop::Feedback::parse(&plan.feedback) {
            Err(error) => {
                fail("loop.feedback", error.to_string());
                None
            }
            Ok(feedback) => {
                if let Some(problem) = feedback.problem(paths).filter(|_| paths >= 1) {
                    fail("loop.feedback", problem);
                }
                Some(feedback)
            }
        };
        let steps = &plan.reference_steps_mv;
        let largest_mv = crate::sizing::r#loop::MAX_STEP_V * 1e3;
        if !steps.is_empty() && steps.len() != paths {
            fail("loop.reference_steps_mv", format!("gives {} steps for {paths} paths", steps.len()));
        } else if let Some(step) = steps.iter().find(|v| !v.is_finite()) {
            fail("loop.reference_steps_mv", format!("holds {step}, which is not a finite voltage"));
        } else if let Some(step) = steps.iter().find(|v| v.abs() > largest_mv) {
            fail("loop.reference_steps_mv", format!("holds {step} mV, outside +/-{largest_mv} mV"));
        }
        match crate::sizing::r#loop::LateReading::parse(&plan.late_decision) {
            Err(error) => fail("loop.late_decision", error.to_string()),
            Ok(crate::sizing::r#loop::LateReading::Held) => {}
            Ok(_) => {
                use crate::sizing::r#loop::Feedback;
                let delay = match feedback {
                    Some(Feedback::Retimed { delay } | Feedback::ReturnToZero { delay, .. }) => Some(delay as usize),
                    _ => None,
                };
                if feedback.is_some() && !delay.is_some_and(|d| 2 * d < paths) {
                    fail("loop.late_decision", format!(
                        "{} needs a retiming edge less than half a period after sampling, and the timing is {}",
                        plan.late_decision, plan.feedback));
                }
            }
        }
        let longest = crate::sizing::study::MAX_WORDS;
        if plan.record_words > longest {
            fail("loop.record_words", format!(
                "{} words: the loop model runs records of at most {longest} words", plan.record_words));
        } else if paths >= 1 && osr >= 1 {
            if let Err(error) = crate::sizing::study::tone_bin(paths, plan.record_words, osr) {
                fail("loop.record_words", error.to_string());
            }
        }
        if !(plan.amplifier_gain > 1.0 && plan.amplifier_gain.is_finite()) {
            fail("loop.amplifier_gain", format!("must be above 1, got {}", plan.amplifier_gain));
        }
        if !positive(plan.amplifier_unity_mhz) {
            fail("loop.amplifier_unity_mhz", format!("must be above 0 MHz, got {}", plan.amplifier_unity_mhz));
        }
        if !(plan.headroom_v > 0.0 && plan.headroom_v < 0.5 * self.supply.vdd_min_v) {
            fail("loop.headroom_v", format!(
                "must lie between 0 V and half the lowest supply ({} V), got {}",
                0.5 * self.supply.vdd_min_v, plan.headroom_v));
        }

        // Decision-time ceilings
        for (condition, ceiling) in &self.decision_ceiling {
            if crate::sizing::study::condition(condition).is_err() {
                fail(&format!("decision_ceiling.{condition}"),
                     "is not a condition of the comparator's law; known are tt, ss, ff and ss_m40".to_string());
                continue;
            }
            for (name, value) in ceiling.values() {
                if !positive(value) {
                    fail(&format!("decision_ceiling.{condition}.{name}"), format!("must be above 0 ns, got {value}"));
                }
            }
        }
        problems
    }

    // --------------------------------------------------------------------------
    // Printing
    // --------------------------------------------------------------------------

    // Same layout as the design files
    pub fn to_toml(&self) -> String {
        let float = |value: f64| toml::Value::Float(value).to_string();
        let string = |value: &str| toml::Value::String(value.to_string()).to_string();
        let table = &self.design;
        let points: Vec<String> = self.temperature.points_c.iter().map(|&t| float(t)).collect();

        let mut out = format!(
            "[design]\n\
             name         = {}\n\
             kit          = {}\n\
             paths        = {}\n\
             fs_mhz       = {}\n\
             osr          = {}\n\
             \n\
             [supply]\n\
             vdd_min_v    = {}\n\
             vdd_max_v    = {}\n\
             \n\
             [temperature]\n\
             points_c     = [{}]\n\
             \n\
             [comparator]\n",
            string(&table.name),
            string(&table.kit),
            table.paths,
            float(table.fs_mhz),
            table.osr,
            float(self.supply.vdd_min_v),
            float(self.supply.vdd_max_v),
            points.join(", "),
        );
        let device = Device::to_inline_toml;
        let plan = &self.comparator;
        let _ = writeln!(out, "{:<15} = {}", "offset_sigma_mv", float(plan.offset_sigma_mv));
        for (group, entry) in plan.with_input_width(0.0).groups() {
            let text = if group == "input_p" {
                format!("{{ l_um = {}, fingers = {} }}", float(plan.input_p.l_um), plan.input_p.fingers)
            } else {
                device(entry)
            };
            let _ = writeln!(out, "{group:<15} = {text}");
        }
        let vtoi = &self.vtoi;
        let _ = write!(
            out,
            "\n[vtoi]\n\
             native          = {}\n\
             diode           = {}\n\
             resistor_w_um   = {}\n\
             window          = {}\n\
             \n\
             [ring]\n\
             load_ff         = {}\n\
             trip_fraction   = {}\n\
             \n\
             [integrator]\n\
             swing_fraction     = {}\n\
             resistor_budget_ua = {}\n\
             cint_budget_um2    = {}\n\
             \n\
             [loop]\n\
             feedback            = {}\n\
             record_words        = {}\n\
             amplifier_gain      = {}\n\
             amplifier_unity_mhz = {}\n\
             headroom_v          = {}\n\
             reference_steps_mv  = [{}]\n\
             late_decision       = {}\n",
            device(&vtoi.native),
            device(&vtoi.diode),
            float(vtoi.resistor_w_um),
            float(vtoi.window),
            float(self.ring.load_ff),
            float(self.ring.trip_fraction),
            float(self.integrator.swing_fraction),
            float(self.integrator.resistor_budget_ua),
            float(self.integrator.cint_budget_um2),
            string(&self.loop_plan.feedback),
            self.loop_plan.record_words,
            float(self.loop_plan.amplifier_gain),
            float(self.loop_plan.amplifier_unity_mhz),
            float(self.loop_plan.headroom_v),
            self.loop_plan.reference_steps_mv.iter().map(|v| float(*v)).collect::<Vec<_>>().join(", "),
            string(&self.loop_plan.late_decision),
        );
        if !self.decision_ceiling.is_empty() {
            out.push_str("\n[decision_ceiling]\n");
            for (condition, ceiling) in &self.decision_ceiling {
                let values: Vec<String> = ceiling.values().iter().map(|(name, value)| format!("{name} = {}", float(*value))).collect();
                let _ = writeln!(out, "{condition:<6} = {{ {} }}", values.join(", "));
            }
        }
        out
    }
}

// ------------------------------------------------------------------------------
// Parsing
// ------------------------------------------------------------------------------

// Every key is indexed with its place in the text, because serde's messages name a field
// but not the table that holds it.
struct Document<'a> {
    text:    &'a str,
    entries: Vec<Entry>,
}

struct Entry {
    key:        String,
    key_span:   Range<usize>,
    value_span: Range<usize>,
}

impl<'a> Document<'a> {
    fn parse(file: &str, text: &'a str) -> Result<(Design, Document<'a>), DesignError> {
        let tree = DeTable::parse(text).map_err(|error| {
            let (line, column) = line_col(text, error.span().map_or(0, |span| span.start));
            DesignError::Syntax {
                file: file.to_string(),
                line,
                column,
                message: error.message().trim().to_string(),
            }
        })?;

        let mut document = Document {
            text,
            entries: Vec::new(),
        };
        for (key, value) in tree.get_ref().iter() {
            document.index(key.get_ref().to_string(), key.span(), value);
        }

        match Design::deserialize(Deserializer::from(tree)) {
            Ok(design) => Ok((design, document)),
            Err(error) => Err(DesignError::Invalid {
                file: file.to_string(),
                problems: vec![document.schema_problem(&error)],
            }),
        }
    }

    // Keys like temperature.points_c[2]
    fn index(&mut self, key: String, key_span: Range<usize>, value: &Spanned<DeValue<'_>>) {
        self.entries.push(Entry {
            key: key.clone(),
            key_span,
            value_span: value.span(),
        });
        match value.get_ref() {
            DeValue::Table(table) => {
                for (name, item) in table.iter() {
                    self.index(format!("{key}.{}", name.get_ref()), name.span(), item);
                }
            }
            DeValue::Array(array) => {
                for (position, item) in array.iter().enumerate() {
                    self.index(format!("{key}[{position}]"), item.span(), item);
                }
            }
            _ => {}
        }
    }

    fn value_span(&self, key: &str) -> Option<Range<usize>> {
        let entry = self.entries.iter().find(|entry| entry.key == key)?;
        Some(entry.value_span.clone())
    }

    fn line_of(&self, key: &str) -> Option<usize> {
        self.value_span(key)
            .map(|span| line_col(self.text, span.start).0)
    }

    // Search every entry, because a table opened by a [header] spans only the header and
    // need not hold its own keys. Parents precede children, so the last match is the deepest.
    fn key_at(&self, span: &Range<usize>) -> &str {
        let holds = |outer: &Range<usize>| outer.start <= span.start && span.end <= outer.end;
        self.entries
            .iter()
            .rfind(|entry| holds(&entry.key_span) || holds(&entry.value_span))
            .map_or("", |entry| entry.key.as_str())
    }

    fn schema_problem(&self, error: &toml::de::Error) -> Problem {
        let span = error.span().filter(|span| !span.is_empty());
        let found = span.as_ref().map_or("", |span| self.key_at(span));
        let raw = error.message().trim();

        let (key, message) = if let Some(field) = backticked(raw, "missing field ") {
            let keys = builtin_keys(field);
            if found.is_empty() && !keys.is_empty() {
                let line = self.text.lines().count().max(1);
                let message = format!(
                    "missing table [{field}]; the file ends at line {line} without it, and it must hold {}",
                    keys.join(", ")
                );
                return Problem { key: field.to_string(), message, line: Some(line) };
            }
            (join_key(found, field), "missing key".to_string())
        } else if let Some(field) = backticked(raw, "unknown field ") {
            let key = if found == field || found.ends_with(&format!(".{field}")) {
                found.to_string()
            } else {
                join_key(found, field)
            };
            (key, unknown_key_message(field, raw))
        } else {
            (found.to_string(), type_message(raw, found))
        };

        Problem {
            key: if key.is_empty() { "(top level)".to_string() } else { key },
            message,
            line: span.map(|span| line_col(self.text, span.start).0),
        }
    }
}

// Keys of a top-level table of the built-in design, or none for another name
fn builtin_keys(table: &str) -> Vec<String> {
    let tree = DeTable::parse(DEFAULT_DESIGN_TOML).expect("the built-in design parses");
    let keys = tree.get_ref().iter().find(|(key, _)| key.get_ref() == table).map(|(_, value)| {
        match value.get_ref() {
            DeValue::Table(inner) => inner.iter().map(|(name, _)| name.get_ref().to_string()).collect(),
            _ => Vec::new(),
        }
    });
    keys.unwrap_or_default()
}

fn join_key(parent: &str, field: &str) -> String {
    if parent.is_empty() {
        field.to_string()
    } else {
        format!("{parent}.{field}")
    }
}

// `name` from "missing field `name`" and the like
fn backticked<'m>(message: &'m str, prefix: &str) -> Option<&'m str> {
    let rest = message.strip_prefix(prefix)?.strip_prefix('`')?;
    rest.split('`').next()
}

// Known keys from serde's message
fn unknown_key_message(field: &str, message: &str) -> String {
    let known: Vec<&str> = match message.split_once("expected ") {
        Some((_, list)) => list.split('`').skip(1).step_by(2).collect(),
        None => Vec::new(),
    };
    let mut text = String::from("unknown key");
    if let Some(best) = closest(field, &known) {
        let _ = write!(text, " (did you mean `{best}`?)");
    }
    if !known.is_empty() {
        let list: Vec<String> = known.iter().map(|name| format!("`{name}`")).collect();
        let _ = write!(text, "; the keys here are {}", list.join(", "));
    }
    text
}

// serde's type names in a designer's words, with an array example of the key's own
fn type_message(message: &str, key: &str) -> String {
    let array = match key.split('[').next().unwrap_or(key) {
        "temperature.points_c"    => "expected an array of temperatures in C, such as [-40, 27, 125]",
        "loop.reference_steps_mv" => "expected an array of one step in mV a path, such as [] or [-3, -2, -1, 0, 0, 1, 2, 3]",
        _                         => "expected an array",
    };
    let mut text = message
        .replace("invalid type: ", "wrong type: found ")
        .replace("floating point", "float");
    for (from, to) in [
        ("expected u32",        "expected a whole number of 0 or more"),
        ("expected usize",      "expected a whole number of 0 or more"),
        ("expected f64",        "expected a number"),
        ("expected a string",   "expected a quoted string"),
        ("expected a sequence", array),
    ] {
        text = text.replace(from, to);
    }
    if let Some((head, _)) = text.split_once("expected struct ") {
        text = format!("{head}expected a table");
    }
    text
}

// Nearest known key, if a typo
fn closest<'k>(word: &str, known: &[&'k str]) -> Option<&'k str> {
    known
        .iter()
        .map(|&name| (edit_distance(word, name), name))
        .filter(|&(distance, name)| distance <= 2.max(name.len() / 3))
        .min_by_key(|&(distance, _)| distance)
        .map(|(_, name)| name)
}

fn edit_distance(a: &str, b: &str) -> usize {
    let b: Vec<char> = b.chars().collect();
    let mut row: Vec<usize> = (0..=b.len()).collect();
    for (i, char_a) in a.chars().enumerate() {
        let mut diagonal = row[0];
        row[0] = i + 1;
        for (j, char_b) in b.iter().enumerate() {
            let above = row[j + 1];
            row[j + 1] = if char_a == *char_b {
                diagonal
            } else {
                1 + diagonal.min(row[j]).min(above)
            };
            diagonal = above;
        }
    }
    row[b.len()]
}

// 1-based line and column of a byte offset
fn line_col(text: &str, offset: usize) -> (usize, usize) {
    let before = &text[..offset.min(text.len())];
    let line = before.matches('\n').count() + 1;
    let column = before.rsplit('\n').next().map_or(0, |last| last.chars().count()) + 1;
    (line, column)
}

// ------------------------------------------------------------------------------
// Unit tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_group_has_a_polarity_suffix() {
        for (group, _) in Design::builtin().comparator.with_input_width(4.5).groups() {
            assert!(group.ends_with("_n") || group.ends_with("_p"), "{group}");
        }
        assert_eq!(transistor("input_p").device, "pfet_01v8_lvt");
        assert_eq!(transistor("latch_tail_n").device, "nfet_01v8_lvt");
    }

    #[test]
    fn builtin_meets_the_device_rules() {
        assert!(Design::builtin().check_plan().is_empty());
    }

    #[test]
    fn typo_gets_a_suggestion() {
        let known = ["paths", "osr"];
        assert_eq!(closest("pathz", &known), Some("paths"));
        assert_eq!(closest("frequency", &known), None);
    }

    #[test]
    fn every_known_key_is_listed() {
        let message = unknown_key_message(
            "vdd_nom_v",
            "unknown field `vdd_nom_v`, expected `vdd_min_v` or `vdd_max_v`",
        );
        assert!(message.ends_with("the keys here are `vdd_min_v`, `vdd_max_v`"), "{message}");
    }

    #[test]
    fn array_items_are_indexed() {
        let text = DEFAULT_DESIGN_TOML.replace("[-40, 27, 125]", "[1, 2, 3]");
        let (_, document) = Document::parse("x", &text).unwrap();
        let span = document.value_span("temperature.points_c[2]").unwrap();
        assert_eq!(&text[span], "3");
    }

    #[test]
    fn line_col_counts_from_one() {
        assert_eq!(line_col("ab\ncd", 0), (1, 1));
        assert_eq!(line_col("ab\ncd", 4), (2, 2));
    }
}
