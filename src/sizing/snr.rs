// ==============================================================================
// snr.rs  SNR expressions of the reference report
// ==============================================================================

use std::f64::consts::PI;
use std::fmt;
use std::fmt::Write as _;
use std::path::Path;

use thiserror::Error;

pub const REPORT_TABLES_TSV:  &str = include_str!("../../tests/fixtures/report_tables.tsv");
pub const REPORT_TABLES_PATH: &str = "tests/fixtures/report_tables.tsv";

// One comparator decides one bit.
pub const QUANTIZER_BITS: u32 = 1;

// ------------------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Error)]
pub enum SnrError {
    #[error("{name} must be positive and finite, not {value}")]
    NotPositive { name: &'static str, value: f64 },
    #[error("{name} must be finite, not {value}")]
    NotFinite { name: &'static str, value: f64 },
    #[error("N must be at least 1 bit, not {0}")]
    NoBits(u32),
    #[error("K must be at least 1 path, not {0}")]
    NoPaths(u32),
    #[error("{0}")]
    OutOfRange(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct TablesError {
    pub file:    String,
    pub line:    Option<usize>,
    pub message: String,
}

impl fmt::Display for TablesError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{line}: {}", self.file, self.message),
            None => write!(f, "{}: {}", self.file, self.message),
        }
    }
}

impl std::error::Error for TablesError {}

fn positive(name: &'static str, value: f64) -> Result<f64, SnrError> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(SnrError::NotPositive { name, value })
    }
}

fn counts(bits: u32, paths: u32) -> Result<(), SnrError> {
    if bits < 1 {
        return Err(SnrError::NoBits(bits));
    }
    if paths < 1 {
        return Err(SnrError::NoPaths(paths));
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Expressions
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Order {
    First,
    Second,
}

impl Order {
    pub fn number(self) -> u32 {
        match self {
            Order::First => 1,
            Order::Second => 2,
        }
    }

    fn power(self) -> i32 {
        match self {
            Order::First => 1,
            Order::Second => 2,
        }
    }

    // sqrt(12) and sqrt(80) divide the report's RC term, 30 and 50 multiply log10 K.
    fn root(self) -> f64 {
        match self {
            Order::First => 12f64.sqrt(),
            Order::Second => 80f64.sqrt(),
        }
    }

    fn oversampling_factor(self) -> f64 {
        match self {
            Order::First => 30.0,
            Order::Second => 50.0,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Integrator {
    pub r_ohm: f64,
    pub c_f:   f64,
    pub fs_hz: f64,
    pub paths: u32,
    pub bits:  u32,
}

// For the report's expression shaping_db is its RC term and oversampling_db its K term. For
// the textbook they are the pi^2/3 (or pi^4/5) term and the OSR term.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Terms {
    pub quantizer_db:    f64,
    pub shaping_db:      f64,
    pub oversampling_db: f64,
    pub total_db:        f64,
}

fn quantizer_db(bits: u32) -> f64 {
    6.02 * f64::from(bits) + 1.76
}

pub fn report_snr(order: Order, integrator: &Integrator) -> Result<Terms, SnrError> {
    positive("R", integrator.r_ohm)?;
    positive("C", integrator.c_f)?;
    positive("fs", integrator.fs_hz)?;
    counts(integrator.bits, integrator.paths)?;

    let rc_fs = integrator.r_ohm * integrator.c_f * integrator.fs_hz;
    if !(rc_fs.is_finite() && rc_fs > 0.0) {
        return Err(SnrError::OutOfRange(format!(
            "R C fs = {} ohm x {} F x {} Hz is out of range",
            integrator.r_ohm, integrator.c_f, integrator.fs_hz
        )));
    }
    let ratio = (2.0 * PI * rc_fs).powi(order.power()) / order.root();
    let quantizer_db = quantizer_db(integrator.bits);
    let shaping_db = -20.0 * ratio.log10();
    let oversampling_db = order.oversampling_factor() * f64::from(integrator.paths).log10();
    Ok(Terms {
        quantizer_db,
        shaping_db,
        oversampling_db,
        total_db: quantizer_db + shaping_db + oversampling_db,
    })
}

pub fn first_order(integrator: &Integrator) -> Result<Terms, SnrError> {
    report_snr(Order::First, integrator)
}

pub fn second_order(integrator: &Integrator) -> Result<Terms, SnrError> {
    report_snr(Order::Second, integrator)
}

// The integrator RC that the report's expression sets for a target SNR
pub fn rc_for_snr(
    order: Order,
    target_db: f64,
    fs_hz: f64,
    paths: u32,
    bits: u32,
) -> Result<f64, SnrError> {
    if !target_db.is_finite() {
        return Err(SnrError::NotFinite { name: "target SNR", value: target_db });
    }
    positive("fs", fs_hz)?;
    counts(bits, paths)?;

    let margin_db = quantizer_db(bits) + order.oversampling_factor() * f64::from(paths).log10()
        - target_db;
    let ratio = 10f64.powf(margin_db / 20.0);
    let rc_s = (ratio * order.root()).powf(1.0 / f64::from(order.power())) / (2.0 * PI * fs_hz);
    if rc_s.is_finite() && rc_s > 0.0 {
        Ok(rc_s)
    } else {
        Err(SnrError::OutOfRange(format!(
            "no finite RC gives {target_db} dB at {fs_hz} Hz and K = {paths}"
        )))
    }
}

// Ideal N-bit modulator of first or second order at an oversampling ratio OSR
pub fn textbook_snr(order: Order, bits: u32, osr: f64) -> Result<Terms, SnrError> {
    if bits < 1 {
        return Err(SnrError::NoBits(bits));
    }
    positive("OSR", osr)?;

    let shaping = match order {
        Order::First => PI.powi(2) / 3.0,
        Order::Second => PI.powi(4) / 5.0,
    };
    let quantizer_db = quantizer_db(bits);
    let shaping_db = -10.0 * shaping.log10();
    let oversampling_db = order.oversampling_factor() * osr.log10();
    Ok(Terms {
        quantizer_db,
        shaping_db,
        oversampling_db,
        total_db: quantizer_db + shaping_db + oversampling_db,
    })
}

// ------------------------------------------------------------------------------
// Measured tables
// ------------------------------------------------------------------------------

pub const COLUMNS: [&str; 20] = [
    "table", "row", "order", "vdd_v", "amp_v", "fin_mhz", "r_kohm", "c_pf", "r1_kohm", "c1_pf",
    "c2_pf", "vco_v", "fs_mhz", "k", "osr", "snr_parallel_db", "snr_series_db", "neff_parallel",
    "neff_series", "bandwidth_mhz",
];

#[derive(Debug, Clone, PartialEq)]
pub struct MeasuredRow {
    pub table:           String,
    pub row:             u32,
    pub order:           Order,
    pub r_kohm:          Option<f64>,
    pub c_pf:            Option<f64>,
    pub c2_pf:           Option<f64>,
    pub fs_mhz:          f64,
    pub paths:           u32,
    pub osr:             f64,
    pub snr_parallel_db: f64,
    pub snr_series_db:   f64,
}

impl MeasuredRow {
    // The second-order rows give C1 and C2. The report's own second-order hand calculation
    // takes C = 2 pF from a row with C2 = 2 pF, so C2 is used here as well.
    pub fn integrator(&self) -> Option<Integrator> {
        let c_pf = match self.order {
            Order::First => self.c_pf?,
            Order::Second => self.c2_pf?,
        };
        Some(Integrator {
            r_ohm: self.r_kohm? * 1e3,
            c_f:   c_pf * 1e-12,
            fs_hz: self.fs_mhz * 1e6,
            paths: self.paths,
            bits:  QUANTIZER_BITS,
        })
    }

    pub fn expression(&self) -> Result<Option<Terms>, SnrError> {
        self.integrator().map(|integrator| report_snr(self.order, &integrator)).transpose()
    }
}

pub fn parse_measured(file: &str, text: &str) -> Result<Vec<MeasuredRow>, TablesError> {
    let fail = |line: usize, message: String| TablesError {
        file: file.to_string(),
        line: Some(line),
        message,
    };

    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line))
        .filter(|(_, line)| !line.starts_with('#'));
    let Some((columns_number, columns)) = lines.next() else {
        return Err(TablesError {
            file: file.to_string(),
            line: None,
            message: "the file ends before its column line".to_string(),
        });
    };
    if columns.split('\t').map(str::trim).ne(COLUMNS) {
        return Err(fail(
            columns_number,
            format!("expected the columns {}, found {columns:?}", COLUMNS.join(" ")),
        ));
    }

    let mut rows = Vec::new();
    for (number, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split('\t').map(str::trim).collect();
        if fields.len() != COLUMNS.len() {
            return Err(fail(
                number,
                format!("expected {} tab-separated fields, found {}", COLUMNS.len(), fields.len()),
            ));
        }
        let text_of = |name: &str| fields[COLUMNS.iter().position(|column| *column == name).unwrap()];
        let optional = |name: &str| -> Result<Option<f64>, TablesError> {
            let text = text_of(name);
            if text == "-" {
                return Ok(None);
            }
            text.parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .map(Some)
                .ok_or_else(|| fail(number, format!("{name} {text:?} is not a number")))
        };
        let required = |name: &str| -> Result<f64, TablesError> {
            optional(name)?.ok_or_else(|| fail(number, format!("{name} is missing")))
        };
        let whole = |name: &str| -> Result<u32, TablesError> {
            let text = text_of(name);
            text.parse::<u32>()
                .ok()
                .filter(|value| *value > 0)
                .ok_or_else(|| fail(number, format!("{name} {text:?} is not a whole number above 0")))
        };

        let order = match text_of("order") {
            "1" => Order::First,
            "2" => Order::Second,
            other => return Err(fail(number, format!("order {other:?} is neither 1 nor 2"))),
        };
        let table = text_of("table");
        if table.is_empty() || table == "-" {
            return Err(fail(number, "the row names no table".to_string()));
        }
        let row = MeasuredRow {
            table: table.to_string(),
            row: whole("row")?,
            order,
            r_kohm: optional("r_kohm")?,
            c_pf: optional("c_pf")?,
            c2_pf: optional("c2_pf")?,
            fs_mhz: required("fs_mhz")?,
            paths: whole("k")?,
            osr: required("osr")?,
            snr_parallel_db: required("snr_parallel_db")?,
            snr_series_db: required("snr_series_db")?,
        };
        for (name, value) in [
            ("r_kohm", row.r_kohm),
            ("c_pf", row.c_pf),
            ("c2_pf", row.c2_pf),
            ("fs_mhz", Some(row.fs_mhz)),
            ("osr", Some(row.osr)),
        ] {
            if value.is_some_and(|value| value <= 0.0) {
                return Err(fail(number, format!("{name} must be above 0")));
            }
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(TablesError {
            file: file.to_string(),
            line: None,
            message: "the file has no rows".to_string(),
        });
    }
    Ok(rows)
}

pub fn load_measured(path: Option<&Path>) -> Result<Vec<MeasuredRow>, TablesError> {
    match path {
        None => parse_measured(REPORT_TABLES_PATH, REPORT_TABLES_TSV),
        Some(path) => {
            let file = path.display().to_string();
            let text = crate::files::read(path).map_err(|failure| TablesError {
                file: file.clone(),
                line: failure.line(),
                message: failure.without_line().replacen("cannot read", "cannot read the tables", 1),
            })?;
            parse_measured(&file, &text)
        }
    }
}

// ------------------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------------------

fn cell(value: Option<f64>, decimals: usize) -> String {
    value.map_or("-".to_string(), |value| format!("{value:.decimals$}"))
}

// A Markdown table, so that the study can quote it as printed.
pub fn comparison(rows: &[MeasuredRow]) -> Result<String, SnrError> {
    let header = [
        "table", "row", "order", "R (kOhm)", "C, C2 (pF)", "RC (ns)", "fs (MHz)", "K", "OSR",
        "report (dB)", "parallel (dB)", "series (dB)", "textbook (dB)",
    ];
    let mut lines: Vec<Vec<String>> = Vec::new();
    for row in rows {
        let integrator = row.integrator();
        let expression = row.expression()?;
        let textbook = textbook_snr(row.order, QUANTIZER_BITS, row.osr)?;
        lines.push(vec![
            row.table.clone(),
            row.row.to_string(),
            row.order.number().to_string(),
            cell(row.r_kohm, 1),
            cell(integrator.map(|integrator| integrator.c_f * 1e12), 1),
            cell(integrator.map(|integrator| integrator.r_ohm * integrator.c_f * 1e9), 1),
            cell(Some(row.fs_mhz), 0),
            row.paths.to_string(),
            cell(Some(row.osr), 0),
            cell(expression.map(|terms| terms.total_db), 2),
            cell(Some(row.snr_parallel_db), 2),
            cell(Some(row.snr_series_db), 2),
            cell(Some(textbook.total_db), 2),
        ]);
    }

    let widths: Vec<usize> = (0..header.len())
        .map(|index| {
            lines.iter().map(|line| line[index].len()).chain([header[index].len(), 3]).max().unwrap()
        })
        .collect();
    let mut out = String::new();
    let mut put = |fields: &[String], numbers: bool| {
        out.push('|');
        for (index, field) in fields.iter().enumerate() {
            let width = widths[index];
            if numbers && index > 0 {
                let _ = write!(out, " {field:>width$} |");
            } else {
                let _ = write!(out, " {field:<width$} |");
            }
        }
        out.push('\n');
    };
    put(&header.map(str::to_string), false);
    let rule: Vec<String> = widths
        .iter()
        .enumerate()
        .map(|(index, width)| {
            if index == 0 {
                "-".repeat(*width)
            } else {
                format!("{}:", "-".repeat(width - 1))
            }
        })
        .collect();
    put(&rule, false);
    for line in &lines {
        put(line, true);
    }
    Ok(out)
}
