//! The design file: its schema, how it is read, and the rules it must meet.
//!
//! A design file is TOML with four tables, `[design]`, `[supply]`, `[temperature]` and
//! `[comparator]`; see `designs/kd1s_k8.toml`, which is built into the binary as the default.
//! Every error names the file and the key (`designs/bad.toml: design.paths: must be at least 1,
//! got 0`), and, where the file has it, the line.

use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use thiserror::Error;
use toml::de::{DeTable, DeValue};
use toml::Spanned;

/// The design built into the binary, used when no `--design` is given.
pub const DEFAULT_DESIGN_TOML: &str = include_str!("../designs/kd1s_k8.toml");

/// How the built-in design is named in generated files, so the built view is reproducible.
pub const DEFAULT_DESIGN_PATH: &str = "designs/kd1s_k8.toml";

/// The only kit Cotilo knows.
pub const KNOWN_KIT: &str = "sky130A";

/// Supply range of the specification, in volts.
pub const VDD_MIN_V: f64 = 1.0;
pub const VDD_MAX_V: f64 = 1.4;

/// Temperature range of the specification, in degrees Celsius.
pub const TEMP_MIN_C: f64 = -40.0;
pub const TEMP_MAX_C: f64 = 125.0;

/// Smallest finger width the sky130 device models cover.
pub const MIN_FINGER_W_UM: f64 = 0.42;

/// Smallest input-pair finger width: a fourfold shrink of one device must still have a model
/// (4 x 0.42 um).
pub const MIN_INPUT_FINGER_W_UM: f64 = 1.68;

/// Smallest channel length of each device, by the project's rule.
pub const MIN_NFET_L_UM: f64 = 0.15;
pub const MIN_PFET_L_UM: f64 = 0.35;

/// A whole design file.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub design: DesignTable,
    pub supply: Supply,
    pub temperature: Temperature,
    pub comparator: Comparator,
}

/// `[design]`: what is built and at which rate.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DesignTable {
    pub name: String,
    /// Process design kit, a folder under `$PDK_ROOT`.
    pub kit: String,
    /// Number of paths K.
    pub paths: u32,
    /// Sampling rate of one path.
    pub fs_mhz: f64,
    /// Oversampling ratio.
    pub osr: u32,
}

/// `[supply]`: the supply range the design must work over.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub vdd_min_v: f64,
    pub vdd_max_v: f64,
}

/// `[temperature]`: the temperatures the design is checked at.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Temperature {
    pub points_c: Vec<f64>,
}

/// One device group of the comparator: the size of one finger and how many fingers.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

/// `[comparator]`: the device groups of the clocked comparator, per finger.
///
/// A group whose name ends in `_n` is an nfet_01v8_lvt, one ending in `_p` a pfet_01v8_lvt.
/// The field order is the order of `sizes.tcl`.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Comparator {
    pub clock_n: Device,
    pub clock_p: Device,
    pub tail_p: Device,
    pub input_p: Device,
    pub reset_n: Device,
    pub switch_p: Device,
    pub latch_tail_n: Device,
    pub latch_n: Device,
    pub latch_p: Device,
    pub inv_n: Device,
    pub inv_p: Device,
    pub nor_n: Device,
    pub nor_p: Device,
    pub buf_n: Device,
    pub buf_p: Device,
}

/// The device groups of `[comparator]`, in file order.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Group {
    ClockN,
    ClockP,
    TailP,
    InputP,
    ResetN,
    SwitchP,
    LatchTailN,
    LatchN,
    LatchP,
    InvN,
    InvP,
    NorN,
    NorP,
    BufN,
    BufP,
}

impl Group {
    /// Every group, in the order of the `[comparator]` table.
    pub const ALL: [Group; 15] = [
        Group::ClockN,
        Group::ClockP,
        Group::TailP,
        Group::InputP,
        Group::ResetN,
        Group::SwitchP,
        Group::LatchTailN,
        Group::LatchN,
        Group::LatchP,
        Group::InvN,
        Group::InvP,
        Group::NorN,
        Group::NorP,
        Group::BufN,
        Group::BufP,
    ];

    /// The key of the group in `[comparator]`.
    pub fn name(self) -> &'static str {
        match self {
            Group::ClockN => "clock_n",
            Group::ClockP => "clock_p",
            Group::TailP => "tail_p",
            Group::InputP => "input_p",
            Group::ResetN => "reset_n",
            Group::SwitchP => "switch_p",
            Group::LatchTailN => "latch_tail_n",
            Group::LatchN => "latch_n",
            Group::LatchP => "latch_p",
            Group::InvN => "inv_n",
            Group::InvP => "inv_p",
            Group::NorN => "nor_n",
            Group::NorP => "nor_p",
            Group::BufN => "buf_n",
            Group::BufP => "buf_p",
        }
    }

    /// nfet or pfet, fixed by the suffix of the group name.
    pub fn polarity(self) -> Polarity {
        let name = self.name();
        if name.ends_with("_n") {
            Polarity::Nfet
        } else if name.ends_with("_p") {
            Polarity::Pfet
        } else {
            unreachable!("comparator group {name} has neither an _n nor a _p suffix")
        }
    }
}

/// The two devices the comparator is built of.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Polarity {
    Nfet,
    Pfet,
}

impl Polarity {
    /// Device name as the kit spells it, without the library prefix.
    pub fn device(self) -> &'static str {
        match self {
            Polarity::Nfet => "nfet_01v8_lvt",
            Polarity::Pfet => "pfet_01v8_lvt",
        }
    }

    /// SPICE subcircuit of the device in the sky130 kit.
    pub fn model(self) -> &'static str {
        match self {
            Polarity::Nfet => "sky130_fd_pr__nfet_01v8_lvt",
            Polarity::Pfet => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }

    /// Smallest channel length allowed for this device.
    pub fn min_l_um(self) -> f64 {
        match self {
            Polarity::Nfet => MIN_NFET_L_UM,
            Polarity::Pfet => MIN_PFET_L_UM,
        }
    }
}

impl Comparator {
    /// The size of one group.
    pub fn device(&self, group: Group) -> &Device {
        match group {
            Group::ClockN => &self.clock_n,
            Group::ClockP => &self.clock_p,
            Group::TailP => &self.tail_p,
            Group::InputP => &self.input_p,
            Group::ResetN => &self.reset_n,
            Group::SwitchP => &self.switch_p,
            Group::LatchTailN => &self.latch_tail_n,
            Group::LatchN => &self.latch_n,
            Group::LatchP => &self.latch_p,
            Group::InvN => &self.inv_n,
            Group::InvP => &self.inv_p,
            Group::NorN => &self.nor_n,
            Group::NorP => &self.nor_p,
            Group::BufN => &self.buf_n,
            Group::BufP => &self.buf_p,
        }
    }

    /// The size of one group, to change it.
    pub fn device_mut(&mut self, group: Group) -> &mut Device {
        match group {
            Group::ClockN => &mut self.clock_n,
            Group::ClockP => &mut self.clock_p,
            Group::TailP => &mut self.tail_p,
            Group::InputP => &mut self.input_p,
            Group::ResetN => &mut self.reset_n,
            Group::SwitchP => &mut self.switch_p,
            Group::LatchTailN => &mut self.latch_tail_n,
            Group::LatchN => &mut self.latch_n,
            Group::LatchP => &mut self.latch_p,
            Group::InvN => &mut self.inv_n,
            Group::InvP => &mut self.inv_p,
            Group::NorN => &mut self.nor_n,
            Group::NorP => &mut self.nor_p,
            Group::BufN => &mut self.buf_n,
            Group::BufP => &mut self.buf_p,
        }
    }
}

/// One rule a design breaks, named by its key (`design.paths`, `temperature.points_c[2]`).
#[derive(Debug, Clone, PartialEq)]
pub struct Problem {
    pub key: String,
    pub message: String,
    /// Line of the key in the design file, 1-based, when known.
    pub line: Option<usize>,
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

/// Why a design file could not be used.
#[derive(Debug, Error)]
pub enum DesignError {
    /// The file could not be read.
    #[error("{file}: cannot read the design file")]
    Read {
        file: String,
        #[source]
        source: std::io::Error,
    },
    /// The file is not TOML.
    #[error("{file}: not valid TOML at line {line}, column {column}: {message}")]
    Syntax {
        file: String,
        line: usize,
        column: usize,
        message: String,
    },
    /// The file is TOML but a key is missing, unknown or of the wrong type.
    #[error("{file}: {problem}")]
    Schema { file: String, problem: Problem },
    /// The values break rules of the specification, the kit or the project.
    #[error("{}", list_problems(file, problems))]
    Invalid {
        file: String,
        problems: Vec<Problem>,
    },
}

impl DesignError {
    /// The problems that make up this error, each with its key.
    pub fn problems(&self) -> Vec<&Problem> {
        match self {
            DesignError::Schema { problem, .. } => vec![problem],
            DesignError::Invalid { problems, .. } => problems.iter().collect(),
            DesignError::Read { .. } | DesignError::Syntax { .. } => Vec::new(),
        }
    }
}

fn list_problems(file: &str, problems: &[Problem]) -> String {
    let lines: Vec<String> = problems.iter().map(|p| format!("{file}: {p}")).collect();
    lines.join("\n")
}

/// A design read from a file (or the built-in one) and checked.
#[derive(Debug, Clone, PartialEq)]
pub struct LoadedDesign {
    /// The file as given on the command line, or [`DEFAULT_DESIGN_PATH`] for the built-in one.
    /// Generated files name it in their header.
    pub source: String,
    pub design: Design,
}

/// `$PDK_ROOT`, or `None` when it is unset or empty.
pub fn pdk_root_from_env() -> Option<PathBuf> {
    std::env::var_os("PDK_ROOT")
        .filter(|v| !v.is_empty())
        .map(PathBuf::from)
}

/// Reads, parses and validates a design: the file at `path`, or the built-in one when `path` is
/// `None`. `pdk_root` is where the kit's folder must be (normally [`pdk_root_from_env`]).
pub fn load(path: Option<&Path>, pdk_root: Option<&Path>) -> Result<LoadedDesign, DesignError> {
    match path {
        None => {
            // Errors in the built-in design can only come from the environment (the kit), but say
            // where the design came from all the same.
            let label = format!("{DEFAULT_DESIGN_PATH} (built in)");
            let design = parse_and_check(&label, DEFAULT_DESIGN_TOML, pdk_root)?;
            Ok(LoadedDesign {
                source: DEFAULT_DESIGN_PATH.to_string(),
                design,
            })
        }
        Some(path) => {
            let file = path.display().to_string();
            let text = std::fs::read_to_string(path).map_err(|source| DesignError::Read {
                file: file.clone(),
                source,
            })?;
            let design = parse_and_check(&file, &text, pdk_root)?;
            Ok(LoadedDesign {
                source: file,
                design,
            })
        }
    }
}

/// Parses design text (`file` names it in errors) and applies every rule.
pub fn parse_and_check(
    file: &str,
    text: &str,
    pdk_root: Option<&Path>,
) -> Result<Design, DesignError> {
    let tree = parse_tree(file, text)?;
    let design = deserialize(file, text, &tree)?;
    let mut problems = design.check(pdk_root);
    if problems.is_empty() {
        return Ok(design);
    }
    for problem in &mut problems {
        problem.line =
            key_span(tree.get_ref(), &problem.key).map(|span| line_col(text, span.start).0);
    }
    Err(DesignError::Invalid {
        file: file.to_string(),
        problems,
    })
}

impl Design {
    /// Parses design text without applying the value rules (see [`Design::check`]); `file`
    /// names the text in errors.
    pub fn from_toml(file: &str, text: &str) -> Result<Design, DesignError> {
        let tree = parse_tree(file, text)?;
        deserialize(file, text, &tree)
    }

    /// The built-in design, parsed. It meets every rule but the kit's, which depends on where
    /// the kit is installed.
    pub fn builtin() -> Design {
        Design::from_toml(DEFAULT_DESIGN_PATH, DEFAULT_DESIGN_TOML)
            .expect("the built-in design parses")
    }

    /// Every rule this design breaks, in file order. Empty when it is good.
    pub fn check(&self, pdk_root: Option<&Path>) -> Vec<Problem> {
        let mut problems = Vec::new();
        self.check_design_table(pdk_root, &mut problems);
        self.check_supply(&mut problems);
        self.check_temperature(&mut problems);
        problems.extend(self.check_devices());
        problems
    }

    fn check_design_table(&self, pdk_root: Option<&Path>, problems: &mut Vec<Problem>) {
        let d = &self.design;
        if d.name.trim().is_empty() {
            problems.push(Problem::new("design.name", "must not be empty"));
        }
        if let Some(problem) = check_kit(&d.kit, pdk_root) {
            problems.push(problem);
        }
        if d.paths < 1 {
            problems.push(Problem::new(
                "design.paths",
                format!("must be at least 1, got {}", d.paths),
            ));
        }
        if !(d.fs_mhz > 0.0 && d.fs_mhz.is_finite()) {
            problems.push(Problem::new(
                "design.fs_mhz",
                format!("must be a finite rate above 0 MHz, got {}", d.fs_mhz),
            ));
        }
        if d.osr < 1 {
            problems.push(Problem::new(
                "design.osr",
                format!("must be at least 1, got {}", d.osr),
            ));
        }
    }

    fn check_supply(&self, problems: &mut Vec<Problem>) {
        let s = &self.supply;
        let mut in_range = true;
        for (key, v) in [
            ("supply.vdd_min_v", s.vdd_min_v),
            ("supply.vdd_max_v", s.vdd_max_v),
        ] {
            if !(VDD_MIN_V..=VDD_MAX_V).contains(&v) {
                in_range = false;
                problems.push(Problem::new(
                    key,
                    format!(
                        "{v} V is outside the specification's supply range of \
                         {VDD_MIN_V:.1} V to {VDD_MAX_V:.1} V"
                    ),
                ));
            }
        }
        if in_range && s.vdd_min_v > s.vdd_max_v {
            problems.push(Problem::new(
                "supply.vdd_min_v",
                format!(
                    "{} V is above supply.vdd_max_v ({} V); the minimum must not exceed the maximum",
                    s.vdd_min_v, s.vdd_max_v
                ),
            ));
        }
    }

    fn check_temperature(&self, problems: &mut Vec<Problem>) {
        let points = &self.temperature.points_c;
        if points.is_empty() {
            problems.push(Problem::new(
                "temperature.points_c",
                "must list at least one temperature",
            ));
        }
        for (i, &t) in points.iter().enumerate() {
            if !(TEMP_MIN_C..=TEMP_MAX_C).contains(&t) {
                problems.push(Problem::new(
                    format!("temperature.points_c[{i}]"),
                    format!(
                        "{t} C is outside the specification's temperature range of \
                         {TEMP_MIN_C} C to {TEMP_MAX_C} C"
                    ),
                ));
            }
        }
    }

    /// The device-size rules alone: what the netlister refuses.
    pub fn check_devices(&self) -> Vec<Problem> {
        let mut problems = Vec::new();
        for group in Group::ALL {
            let dev = self.comparator.device(group);
            let polarity = group.polarity();
            let key = format!("comparator.{}", group.name());
            if !(dev.w_um >= MIN_FINGER_W_UM && dev.w_um.is_finite()) {
                problems.push(Problem::new(
                    format!("{key}.w_um"),
                    format!(
                        "{} um is below the minimum finger width of {MIN_FINGER_W_UM} um, \
                         the smallest width the kit's models cover",
                        dev.w_um
                    ),
                ));
            } else if group == Group::InputP && dev.w_um < MIN_INPUT_FINGER_W_UM {
                problems.push(Problem::new(
                    format!("{key}.w_um"),
                    format!(
                        "{} um is below the input-pair minimum of {MIN_INPUT_FINGER_W_UM} um, \
                         kept so that one device shrunk fourfold (to {MIN_FINGER_W_UM} um) still \
                         has a model",
                        dev.w_um
                    ),
                ));
            }
            let min_l = polarity.min_l_um();
            if !(dev.l_um >= min_l && dev.l_um.is_finite()) {
                problems.push(Problem::new(
                    format!("{key}.l_um"),
                    format!(
                        "{} um is below the {} minimum of {min_l} um",
                        dev.l_um,
                        polarity.device()
                    ),
                ));
            }
            if dev.fingers < 1 {
                problems.push(Problem::new(
                    format!("{key}.fingers"),
                    format!("must be at least 1, got {}", dev.fingers),
                ));
            }
        }
        problems
    }

    /// The design as TOML, laid out like the design files. Parsing it gives this design back.
    pub fn to_toml(&self) -> String {
        let d = &self.design;
        let s = &self.supply;
        let mut out = String::from("[design]\n");
        push_key(&mut out, "name", &toml_str(&d.name));
        push_key(&mut out, "kit", &toml_str(&d.kit));
        push_key(&mut out, "paths", &d.paths.to_string());
        push_key(&mut out, "fs_mhz", &toml_float(d.fs_mhz));
        push_key(&mut out, "osr", &d.osr.to_string());
        out.push_str("\n[supply]\n");
        push_key(&mut out, "vdd_min_v", &toml_float(s.vdd_min_v));
        push_key(&mut out, "vdd_max_v", &toml_float(s.vdd_max_v));
        out.push_str("\n[temperature]\n");
        let points: Vec<String> = self
            .temperature
            .points_c
            .iter()
            .map(|&t| toml_float(t))
            .collect();
        push_key(&mut out, "points_c", &format!("[{}]", points.join(", ")));
        out.push_str("\n[comparator]\n");
        for group in Group::ALL {
            let dev = self.comparator.device(group);
            push_key(
                &mut out,
                group.name(),
                &format!(
                    "{{ w_um = {}, l_um = {}, fingers = {} }}",
                    toml_float(dev.w_um),
                    toml_float(dev.l_um),
                    dev.fingers
                ),
            );
        }
        out
    }
}

fn check_kit(kit: &str, pdk_root: Option<&Path>) -> Option<Problem> {
    if kit != KNOWN_KIT {
        return Some(Problem::new(
            "design.kit",
            format!("unknown kit {kit:?}; the only kit Cotilo knows is {KNOWN_KIT:?}"),
        ));
    }
    let Some(root) = pdk_root else {
        return Some(Problem::new(
            "design.kit",
            format!(
                "PDK_ROOT is not set, so the {KNOWN_KIT} kit cannot be found; \
                 set PDK_ROOT to the folder that holds {KNOWN_KIT}/"
            ),
        ));
    };
    let folder = root.join(kit);
    if !folder.is_dir() {
        return Some(Problem::new(
            "design.kit",
            format!(
                "kit folder {} does not exist (PDK_ROOT is {})",
                folder.display(),
                root.display()
            ),
        ));
    }
    None
}

fn push_key(out: &mut String, key: &str, value: &str) {
    out.push_str(&format!("{key:<12} = {value}\n"));
}

fn toml_str(s: &str) -> String {
    toml::Value::String(s.to_string()).to_string()
}

fn toml_float(v: f64) -> String {
    toml::Value::Float(v).to_string()
}

// ---------------------------------------------------------------------------------------------
// Parsing, with errors that name the key
// ---------------------------------------------------------------------------------------------

/// First pass: TOML syntax only, keeping where each key and value is.
fn parse_tree<'i>(file: &str, text: &'i str) -> Result<Spanned<DeTable<'i>>, DesignError> {
    DeTable::parse(text).map_err(|e| {
        let (line, column) = line_col(text, e.span().map_or(0, |s| s.start));
        DesignError::Syntax {
            file: file.to_string(),
            line,
            column,
            message: e.message().trim().to_string(),
        }
    })
}

/// Second pass: the schema. serde's messages name the field but not where it sits, so the
/// error's place in the text is looked up in the tree of the first pass.
fn deserialize(file: &str, text: &str, tree: &Spanned<DeTable<'_>>) -> Result<Design, DesignError> {
    toml::from_str::<Design>(text).map_err(|e| {
        let span = e.span();
        let mut path = span
            .as_ref()
            .filter(|s| !s.is_empty())
            .map(|s| path_at(tree.get_ref(), s))
            .unwrap_or_default();
        let raw = e.message().trim();
        let message = if let Some(field) = backticked(raw, "missing field ") {
            path.push(field.to_string());
            "missing key".to_string()
        } else if let Some(field) = backticked(raw, "unknown field ") {
            // The span is the unknown key itself, so the path already ends in it.
            if path.last().map(String::as_str) != Some(field) {
                path.push(field.to_string());
            }
            let known = known_fields(raw);
            let mut m = String::from("unknown key");
            if let Some(best) = closest(field, &known) {
                m.push_str(&format!(" (did you mean `{best}`?)"));
            }
            if !known.is_empty() {
                let list: Vec<String> = known.iter().map(|k| format!("`{k}`")).collect();
                m.push_str(&format!("; the keys here are {}", list.join(", ")));
            }
            m
        } else {
            friendly_type_message(raw)
        };
        let key = if path.is_empty() {
            "(top level)".to_string()
        } else {
            join_path(&path)
        };
        let line = span
            .filter(|s| !s.is_empty())
            .map(|s| line_col(text, s.start).0);
        DesignError::Schema {
            file: file.to_string(),
            problem: Problem { key, message, line },
        }
    })
}

/// The deepest key whose key or value holds `span`. Tables opened by a `[header]` have the
/// header as their span, so every entry is searched, not only the ones whose span holds it.
fn path_at(table: &DeTable<'_>, span: &std::ops::Range<usize>) -> Vec<String> {
    fn holds(outer: &std::ops::Range<usize>, inner: &std::ops::Range<usize>) -> bool {
        outer.start <= inner.start && inner.end <= outer.end
    }
    fn search_value(
        value: &Spanned<DeValue<'_>>,
        span: &std::ops::Range<usize>,
    ) -> Option<Vec<String>> {
        let deeper = match value.get_ref() {
            DeValue::Table(t) => search_table(t, span),
            DeValue::Array(a) => a.iter().enumerate().find_map(|(i, v)| {
                search_value(v, span).map(|mut rest| {
                    rest.insert(0, format!("[{i}]"));
                    rest
                })
            }),
            _ => None,
        };
        deeper.or_else(|| holds(&value.span(), span).then(Vec::new))
    }
    fn search_table(table: &DeTable<'_>, span: &std::ops::Range<usize>) -> Option<Vec<String>> {
        for (key, value) in table.iter() {
            let name = key.get_ref().to_string();
            if holds(&key.span(), span) {
                return Some(vec![name]);
            }
            if let Some(mut rest) = search_value(value, span) {
                rest.insert(0, name);
                return Some(rest);
            }
        }
        None
    }
    search_table(table, span).unwrap_or_default()
}

/// Where a key path such as `comparator.input_p.w_um` or `temperature.points_c[2]` sits.
fn key_span(table: &DeTable<'_>, key: &str) -> Option<std::ops::Range<usize>> {
    let mut segments = Vec::new();
    for part in key.split('.') {
        match part.split_once('[') {
            Some((name, rest)) => {
                segments.push((name, None));
                for index in rest.split('[') {
                    let index = index.trim_end_matches(']').parse::<usize>().ok()?;
                    segments.push(("", Some(index)));
                }
            }
            None => segments.push((part, None)),
        }
    }
    let mut span = None;
    let mut current: Option<&DeValue<'_>> = None;
    for (name, index) in segments {
        let next = match (index, current) {
            (None, None) => table.get(name)?,
            (None, Some(DeValue::Table(t))) => t.get(name)?,
            (Some(i), Some(DeValue::Array(a))) => a.get(i)?,
            _ => return None,
        };
        span = Some(next.span());
        current = Some(next.get_ref());
    }
    span
}

fn join_path(path: &[String]) -> String {
    let mut out = String::new();
    for part in path {
        if !out.is_empty() && !part.starts_with('[') {
            out.push('.');
        }
        out.push_str(part);
    }
    out
}

/// `name` from "missing field `name`" and the like.
fn backticked<'a>(message: &'a str, prefix: &str) -> Option<&'a str> {
    let rest = message.strip_prefix(prefix)?.strip_prefix('`')?;
    rest.split('`').next()
}

/// The fields serde lists after "expected one of".
fn known_fields(message: &str) -> Vec<String> {
    let Some((_, list)) = message.split_once("expected one of ") else {
        return match message.split_once("expected `") {
            Some((_, one)) => one
                .split('`')
                .next()
                .map(str::to_string)
                .into_iter()
                .collect(),
            None => Vec::new(),
        };
    };
    list.split(", ")
        .map(|s| s.trim_matches('`').to_string())
        .collect()
}

/// serde's type names put in a designer's words.
fn friendly_type_message(message: &str) -> String {
    let mut m = message
        .replace("invalid type: ", "wrong type: found ")
        .replace("floating point", "float");
    for (from, to) in [
        ("expected u32", "expected a whole number of 0 or more"),
        ("expected f64", "expected a number"),
        ("expected a string", "expected a quoted string"),
        (
            "expected a sequence",
            "expected an array such as [-40, 27, 125]",
        ),
    ] {
        m = m.replace(from, to);
    }
    if let Some((head, _)) = m.split_once("expected struct ") {
        m = format!("{head}expected a table");
    }
    m
}

/// The known key closest to a mistyped one, if it is close enough to be a typo.
fn closest<'a>(word: &str, known: &'a [String]) -> Option<&'a str> {
    known
        .iter()
        .map(|k| (edit_distance(word, k), k))
        .filter(|(d, k)| *d <= 2.max(k.len() / 3))
        .min_by_key(|(d, _)| *d)
        .map(|(_, k)| k.as_str())
}

fn edit_distance(a: &str, b: &str) -> usize {
    let b: Vec<char> = b.chars().collect();
    let mut row: Vec<usize> = (0..=b.len()).collect();
    for (i, ca) in a.chars().enumerate() {
        let mut prev = row[0];
        row[0] = i + 1;
        for (j, cb) in b.iter().enumerate() {
            let cur = row[j + 1];
            row[j + 1] = if ca == *cb {
                prev
            } else {
                1 + prev.min(row[j]).min(cur)
            };
            prev = cur;
        }
    }
    row[b.len()]
}

/// 1-based line and column of a byte offset.
fn line_col(text: &str, offset: usize) -> (usize, usize) {
    let offset = offset.min(text.len());
    let before = &text[..offset];
    let line = before.matches('\n').count() + 1;
    let column = before.rsplit('\n').next().map_or(0, |l| l.chars().count()) + 1;
    (line, column)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_group_has_a_polarity_suffix() {
        for group in Group::ALL {
            let _ = group.polarity();
        }
        assert_eq!(Group::InputP.polarity(), Polarity::Pfet);
        assert_eq!(Group::LatchTailN.polarity(), Polarity::Nfet);
    }

    #[test]
    fn builtin_meets_the_device_rules() {
        assert!(Design::builtin().check_devices().is_empty());
    }

    #[test]
    fn typo_gets_a_suggestion() {
        let known = vec!["paths".to_string(), "osr".to_string()];
        assert_eq!(closest("pathz", &known), Some("paths"));
        assert_eq!(closest("frequency", &known), None);
    }

    #[test]
    fn key_span_finds_array_items() {
        let text = "[temperature]\npoints_c = [1, 2, 3]\n";
        let tree = DeTable::parse(text).unwrap();
        let span = key_span(tree.get_ref(), "temperature.points_c[2]").unwrap();
        assert_eq!(&text[span], "3");
    }

    #[test]
    fn line_col_counts_from_one() {
        assert_eq!(line_col("ab\ncd", 0), (1, 1));
        assert_eq!(line_col("ab\ncd", 4), (2, 2));
    }
}
