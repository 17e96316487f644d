// ==============================================================================
// decision.rs  Comparator decision time against input difference
// ==============================================================================

use std::fmt::Write;
use std::path::Path;

use crate::ngspice::figure;

// ------------------------------------------------------------------------------
// Table and runs
// ------------------------------------------------------------------------------

pub const LAW_PATH: &str = "designs/comp_law.tsv";
pub const DV_MV: [f64; 6] = [1.0, 3.0, 10.0, 30.0, 100.0, 300.0];

pub const CONDITIONS: [&str; 4] = ["tt", "ss", "ff", "ss_m40"];
pub const NETLISTS: [&str; 3] = ["extracted", "schematic", "latch_floor"];

// Every run that `make comp-law` leaves in its folder as CONDITION-NETLIST.log
pub const RUNS: [(&str, &str); 10] = [
    ("tt",     "extracted"),
    ("ss",     "extracted"),
    ("ff",     "extracted"),
    ("ss_m40", "extracted"),
    ("tt",     "schematic"),
    ("ss",     "schematic"),
    ("ff",     "schematic"),
    ("ss_m40", "schematic"),
    ("ss_m40", "latch_floor"),
    ("tt",     "latch_floor"),
];

const HEADER: [&str; 12] = [
    "condition", "netlist", "sense",
    "td_1mv_ns", "td_3mv_ns", "td_10mv_ns", "td_30mv_ns", "td_100mv_ns", "td_300mv_ns",
    "t1_ns", "slope_ns", "residual_ns",
];

// Above this share of td at any point the log fit is poor, and Form::Measured should
// be read instead.
pub const FIT_SHARE_LIMIT: f64 = 0.10;

// Stored fits are printed to 0.1 ps, so a refit may differ from them by rounding only.
const FIT_TOLERANCE_NS: f64 = 2e-4;

// ------------------------------------------------------------------------------
// Types
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Fall,
    Rise,
}

impl Sense {
    pub const BOTH: [Sense; 2] = [Sense::Fall, Sense::Rise];

    pub fn index(self) -> usize {
        match self {
            Sense::Fall => 0,
            Sense::Rise => 1,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Sense::Fall => "fall",
            Sense::Rise => "rise",
        }
    }
}

// How td_s_in reads a law between the measured points
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Form {
    LogFit,
    Measured,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fit {
    pub t1_ns:       f64,
    pub slope_ns:    f64,
    pub residual_ns: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DecisionLaw {
    pub condition:   String,
    pub netlist:     String,
    pub measured_ns: [[f64; 6]; 2],
    pub fall:        Fit,
    pub rise:        Fit,
}

// ------------------------------------------------------------------------------
// Fit
// ------------------------------------------------------------------------------

impl Fit {
    // Least squares of td against ln(dv / 1 mV) over DV_MV
    pub fn of(measured_ns: &[f64; 6]) -> Fit {
        least_squares(&DV_MV.map(f64::ln), measured_ns)
    }

    // The same fit over any points, at least two distinct dv above 0
    pub fn through(dv_mv: &[f64], td_ns: &[f64]) -> Result<Fit, String> {
        if dv_mv.len() != td_ns.len() {
            return Err(format!("{} input differences for {} times", dv_mv.len(), td_ns.len()));
        }
        if let Some(dv) = dv_mv.iter().find(|dv| !(dv.is_finite() && **dv > 0.0)) {
            return Err(format!("input difference {dv} mV: the fit needs dv above 0"));
        }
        if dv_mv.iter().all(|dv| *dv == dv_mv[0]) {
            return Err("the fit needs two distinct input differences".to_string());
        }
        let x: Vec<f64> = dv_mv.iter().map(|dv| dv.ln()).collect();
        Ok(least_squares(&x, td_ns))
    }

    pub fn at_ns(&self, dv_mv: f64) -> f64 {
        self.t1_ns - self.slope_ns * dv_mv.ln()
    }
}

fn least_squares(x: &[f64], td_ns: &[f64]) -> Fit {
    let count = x.len() as f64;
    let mean_x = x.iter().sum::<f64>() / count;
    let mean_y = td_ns.iter().sum::<f64>() / count;
    let covariance: f64 = x.iter().zip(td_ns).map(|(a, b)| (a - mean_x) * (b - mean_y)).sum();
    let variance: f64 = x.iter().map(|a| (a - mean_x).powi(2)).sum();
    let slope_ns = -covariance / variance;
    let t1_ns = mean_y + slope_ns * mean_x;
    let residual_ns = x
        .iter()
        .zip(td_ns)
        .map(|(a, b)| (b - (t1_ns - slope_ns * a)).abs())
        .fold(0.0, f64::max);
    Fit { t1_ns, slope_ns, residual_ns }
}

// ------------------------------------------------------------------------------
// Law
// ------------------------------------------------------------------------------

impl DecisionLaw {
    pub fn new(condition: &str, netlist: &str, measured_ns: [[f64; 6]; 2]) -> DecisionLaw {
        DecisionLaw {
            condition: condition.to_string(),
            netlist: netlist.to_string(),
            fall: Fit::of(&measured_ns[0]),
            rise: Fit::of(&measured_ns[1]),
            measured_ns,
        }
    }

    pub fn fit(&self, sense: Sense) -> &Fit {
        match sense {
            Sense::Fall => &self.fall,
            Sense::Rise => &self.rise,
        }
    }

    // Largest |measured - fit| as a share of the measured td
    pub fn worst_share(&self, sense: Sense) -> f64 {
        let fit = self.fit(sense);
        self.measured_ns[sense.index()]
            .iter()
            .zip(DV_MV)
            .map(|(td, dv)| (td - fit.at_ns(dv)).abs() / td)
            .fold(0.0, f64::max)
    }

    pub fn fit_is_poor(&self, sense: Sense) -> bool {
        self.worst_share(sense) > FIT_SHARE_LIMIT
    }

    pub fn td_s(&self, dv_v: f64, sense: Sense) -> Result<f64, String> {
        self.td_s_in(dv_v, sense, Form::LogFit)
    }

    // Measured reads straight lines in ln dv between the measured points, the 300 mV
    // value above them and the 1 mV to 3 mV line extended below them.
    pub fn td_s_in(&self, dv_v: f64, sense: Sense, form: Form) -> Result<f64, String> {
        if dv_v.is_nan() || dv_v < 0.0 {
            return Err(format!("input difference {dv_v} V: give |dv|, at least 0"));
        }
        if dv_v == 0.0 {
            return Ok(f64::INFINITY);
        }
        let last = DV_MV.len() - 1;
        let dv_mv = (dv_v * 1e3).min(DV_MV[last]);
        let td_ns = match form {
            Form::LogFit => self.fit(sense).at_ns(dv_mv),
            Form::Measured => {
                let points = &self.measured_ns[sense.index()];
                let segment = (1..last).find(|&i| dv_mv < DV_MV[i]).unwrap_or(last);
                let (x0, x1) = (DV_MV[segment - 1].ln(), DV_MV[segment].ln());
                let (y0, y1) = (points[segment - 1], points[segment]);
                y0 + (y1 - y0) * (dv_mv.ln() - x0) / (x1 - x0)
            }
        };
        if td_ns.is_nan() || td_ns <= 0.0 {
            return Err(format!(
                "{} {}: the {} law gives td = {td_ns} ns at {dv_mv} mV",
                self.condition,
                self.netlist,
                sense.name()
            ));
        }
        Ok(td_ns * 1e-9)
    }
}

pub fn find<'a>(laws: &'a [DecisionLaw], condition: &str, netlist: &str) -> Result<&'a DecisionLaw, String> {
    laws.iter()
        .find(|law| law.condition == condition && law.netlist == netlist)
        .ok_or_else(|| {
            let known: Vec<String> = laws.iter().map(|law| format!("{} {}", law.condition, law.netlist)).collect();
            format!("no decision law for {condition} {netlist}; the table has {}", known.join(", "))
        })
}

// ------------------------------------------------------------------------------
// Logs of the runs
// ------------------------------------------------------------------------------

// The figures of one run. A voided run, a missing or non-positive figure, or a latch
// whose kept output fell below VDD/2 is an error.
pub fn law_from_log(condition: &str, netlist: &str, source: &str, log: &str) -> Result<DecisionLaw, String> {
    if let Some(line) = log.lines().find(|line| line.trim_start().starts_with("Error")) {
        return Err(format!("{source}: ngspice reported `{}`", line.trim()));
    }
    let mut measured_ns = [[0.0; 6]; 2];
    for sense in Sense::BOTH {
        for (slot, dv_mv) in DV_MV.iter().enumerate() {
            let name = format!("td_{}_{dv_mv}mv_ns", sense.name());
            let value = figure(log, &name).map_err(|error| format!("{source}: {error}"))?;
            if value <= 0.0 {
                return Err(format!("{source}: {name} = {value}, a decision before its edge"));
            }
            measured_ns[sense.index()][slot] = value;
        }
    }
    if netlist == "latch_floor" {
        let kept = figure(log, "kept_low_frac").map_err(|error| format!("{source}: {error}"))?;
        if kept <= 0.5 {
            return Err(format!("{source}: a kept output fell to {kept} of VDD, so a latch resolved the wrong way"));
        }
    }
    Ok(DecisionLaw::new(condition, netlist, measured_ns))
}

pub fn collect(folder: &Path) -> Result<Vec<DecisionLaw>, String> {
    let mut laws = Vec::new();
    let mut failures = Vec::new();
    for (condition, netlist) in RUNS {
        let path = folder.join(format!("{condition}-{netlist}.log"));
        let source = path.display().to_string();
        let law = crate::files::read(&path)
            .map_err(|failure| match failure {
                crate::files::ReadFailure::Io(error) => {
                    format!("{source}: cannot read the run ({error}); `make comp-law` writes it")
                }
                crate::files::ReadFailure::NotUtf8 { .. } => format!("{source}: {failure}"),
            })
            .and_then(|log| law_from_log(condition, netlist, &source, &log));
        match law {
            Ok(law) => laws.push(law),
            Err(message) => failures.push(message),
        }
    }
    if failures.is_empty() {
        Ok(laws)
    } else {
        Err(failures.join("\n"))
    }
}

// ------------------------------------------------------------------------------
// Table
// ------------------------------------------------------------------------------

pub fn render_laws(laws: &[DecisionLaw]) -> String {
    let mut text = String::from(
        "# comp_law.tsv  Comparator decision time against input difference\n\
         # Written by `make comp-law` (cotilo law) from the runs of benches/comp_law.sp and\n\
         # benches/latch_floor.sp; rerun it rather than edit.\n\
         # Fit: td = t1_ns - slope_ns * ln(|dv| / 1 mV), least squares over the six points;\n\
         # residual_ns is the largest |measured - fit|.\n",
    );
    text.push_str(&HEADER.join("\t"));
    text.push('\n');
    for law in laws {
        for sense in Sense::BOTH {
            let fit = law.fit(sense);
            let mut fields = vec![law.condition.clone(), law.netlist.clone(), sense.name().to_string()];
            fields.extend(law.measured_ns[sense.index()].iter().map(|value| format!("{value:.4}")));
            fields.extend([fit.t1_ns, fit.slope_ns, fit.residual_ns].iter().map(|value| format!("{value:.4}")));
            writeln!(text, "{}", fields.join("\t")).unwrap();
        }
    }
    text
}

pub fn read_laws(path: &Path) -> Result<Vec<DecisionLaw>, String> {
    let source = path.display().to_string();
    let text = crate::files::read(path).map_err(|failure| match failure {
        crate::files::ReadFailure::Io(error) => {
            format!("{source}: cannot read the decision laws ({error}); `make comp-law` writes them")
        }
        crate::files::ReadFailure::NotUtf8 { .. } => format!("{source}: {failure}"),
    })?;
    parse_laws(&source, &text)
}

pub fn parse_laws(source: &str, text: &str) -> Result<Vec<DecisionLaw>, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line))
        .filter(|(_, line)| !line.starts_with('#') && !line.trim().is_empty());

    // Header
    let (number, header) = lines.next().ok_or(format!("{source}: no header and no rows"))?;
    if header.split('\t').collect::<Vec<_>>() != HEADER {
        return Err(format!("{source}:{number}: the header must read {}", HEADER.join(" ")));
    }

    // Rows, one a sense
    let mut rows: Vec<(String, String, Sense, [f64; 6], Fit, usize)> = Vec::new();
    for (number, line) in lines {
        let at = format!("{source}:{number}");
        let fields: Vec<&str> = line.split('\t').map(str::trim).collect();
        if fields.len() != HEADER.len() {
            return Err(format!("{at}: {} fields where the header has {}", fields.len(), HEADER.len()));
        }
        let (condition, netlist) = (fields[0], fields[1]);
        if !CONDITIONS.contains(&condition) {
            return Err(format!("{at}: condition {condition:?} is none of {}", CONDITIONS.join(", ")));
        }
        if !NETLISTS.contains(&netlist) {
            return Err(format!("{at}: netlist {netlist:?} is none of {}", NETLISTS.join(", ")));
        }
        let sense = match fields[2] {
            "fall" => Sense::Fall,
            "rise" => Sense::Rise,
            other => return Err(format!("{at}: sense {other:?} is neither fall nor rise")),
        };
        let mut values = [0.0; 9];
        for (slot, (field, name)) in fields[3..].iter().zip(&HEADER[3..]).enumerate() {
            let value = field.parse::<f64>().ok().filter(|value| value.is_finite());
            values[slot] = value.ok_or(format!("{at}: {name} is not a number: {field:?}"))?;
        }
        let measured: [f64; 6] = values[..6].try_into().unwrap();
        if let Some(slot) = measured.iter().position(|&value| value <= 0.0) {
            return Err(format!("{at}: {} must be above 0, not {}", HEADER[3 + slot], measured[slot]));
        }
        let stored = Fit { t1_ns: values[6], slope_ns: values[7], residual_ns: values[8] };
        if rows.iter().any(|row| row.0 == condition && row.1 == netlist && row.2 == sense) {
            return Err(format!("{at}: a second {condition} {netlist} {} row", sense.name()));
        }
        rows.push((condition.to_string(), netlist.to_string(), sense, measured, stored, number));
    }

    // Laws, each with both senses and its stored fits as the refit gives them
    let mut laws: Vec<DecisionLaw> = Vec::new();
    for (condition, netlist, _, _, _, _) in &rows {
        if laws.iter().any(|law| &law.condition == condition && &law.netlist == netlist) {
            continue;
        }
        let mut measured_ns = [[0.0; 6]; 2];
        for sense in Sense::BOTH {
            let row = rows
                .iter()
                .find(|row| &row.0 == condition && &row.1 == netlist && row.2 == sense)
                .ok_or(format!("{source}: {condition} {netlist} has no {} row", sense.name()))?;
            measured_ns[sense.index()] = row.3;
            let refit = Fit::of(&row.3);
            let stored = row.4;
            let pairs = [
                ("t1_ns", stored.t1_ns, refit.t1_ns),
                ("slope_ns", stored.slope_ns, refit.slope_ns),
                ("residual_ns", stored.residual_ns, refit.residual_ns),
            ];
            if let Some((name, kept, fitted)) = pairs.iter().find(|(_, a, b)| (a - b).abs() > FIT_TOLERANCE_NS) {
                return Err(format!(
                    "{source}:{}: {name} reads {kept} where its six values fit {fitted:.4}; rerun `make comp-law`",
                    row.5
                ));
            }
        }
        laws.push(DecisionLaw::new(condition, netlist, measured_ns));
    }
    if laws.is_empty() {
        return Err(format!("{source}: no rows"));
    }
    Ok(laws)
}
