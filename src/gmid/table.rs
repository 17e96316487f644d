// ==============================================================================
// table.rs  gm/ID table files, reading and interpolation
// ==============================================================================

use std::fmt;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::grid::{self, snap, Polarity};
use crate::kit::KNOWN_KIT;

pub const COLUMNS: [&str; 11] = [
    "temp_c",
    "l_um",
    "vsb_v",
    "vgs_v",
    "vds_v",
    "id_per_w_a_um",
    "gm_id_per_v",
    "gm_gds",
    "vth_v",
    "vdsat_v",
    "cgg_per_w_ff_um",
];

// Coordinates of a row must match the grid to within a microvolt.
const MATCH: f64 = 1e-6;

pub fn file_name(device: &str, corner: &str) -> String {
    format!("{device}-{corner}.tsv")
}

// ------------------------------------------------------------------------------
// Points and biases
// ------------------------------------------------------------------------------

// Source-referred magnitudes for the pfet (VSG, VSD, VBS)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub temp_c: f64,
    pub l_um:   f64,
    pub vsb_v:  f64,
    pub vgs_v:  f64,
    pub vds_v:  f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub id_per_w_a_um:   f64,
    pub gm_id_per_v:     f64,
    pub gm_gds:          f64,
    pub vth_v:           f64,
    pub vdsat_v:         f64,
    pub cgg_per_w_ff_um: f64,
}

impl Point {
    pub fn from_array(values: [f64; 6]) -> Point {
        Point {
            id_per_w_a_um:   values[0],
            gm_id_per_v:     values[1],
            gm_gds:          values[2],
            vth_v:           values[3],
            vdsat_v:         values[4],
            cgg_per_w_ff_um: values[5],
        }
    }

    pub fn to_array(&self) -> [f64; 6] {
        [
            self.id_per_w_a_um,
            self.gm_id_per_v,
            self.gm_gds,
            self.vth_v,
            self.vdsat_v,
            self.cgg_per_w_ff_um,
        ]
    }

    pub fn gm_per_w_s_um(&self) -> f64 {
        self.gm_id_per_v * self.id_per_w_a_um
    }
}

// What the inverse lookups solve VGS for
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Target {
    GmId(f64),
    IdPerW(f64),
}

// ------------------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct TableError {
    pub file:    String,
    pub line:    Option<usize>,
    pub message: String,
}

impl fmt::Display for TableError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{line}: {}", self.file, self.message),
            None => write!(f, "{}: {}", self.file, self.message),
        }
    }
}

impl std::error::Error for TableError {}

#[derive(Debug, Clone, PartialEq)]
pub struct LookupError {
    pub table:   String,
    pub message: String,
}

impl fmt::Display for LookupError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.table, self.message)
    }
}

impl std::error::Error for LookupError {}

// ------------------------------------------------------------------------------
// Table
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Axes {
    pub temps_c:    Vec<f64>,
    pub lengths_um: Vec<f64>,
    pub vsb_v:      Vec<f64>,
    pub vgs_v:      Vec<f64>,
    pub vds_v:      Vec<f64>,
}

impl Axes {
    pub fn len(&self) -> usize {
        self.temps_c.len()
            * self.lengths_um.len()
            * self.vsb_v.len()
            * self.vgs_v.len()
            * self.vds_v.len()
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }

    // Row-major: temperature, length, VSB, VDS, VGS (VGS fastest, as ngspice sweeps)
    pub fn index(&self, temp: usize, length: usize, vsb: usize, vds: usize, vgs: usize) -> usize {
        (((temp * self.lengths_um.len() + length) * self.vsb_v.len() + vsb) * self.vds_v.len()
            + vds)
            * self.vgs_v.len()
            + vgs
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub file:     String,
    pub kit:      String,
    pub corner:   String,
    pub device:   String,
    pub polarity: Polarity,
    pub w_um:     f64,
    pub axes:     Axes,
    values:       Vec<[f64; 6]>,
}

impl Table {
    pub fn new(
        corner: &str,
        device: &str,
        w_um: f64,
        axes: Axes,
        values: Vec<[f64; 6]>,
    ) -> Table {
        let polarity = grid::model(device).expect("a device the tables know").polarity;
        assert_eq!(values.len(), axes.len(), "one row per grid point");
        Table {
            file: file_name(device, corner),
            kit: KNOWN_KIT.to_string(),
            corner: corner.to_string(),
            device: device.to_string(),
            polarity,
            w_um,
            axes,
            values,
        }
    }

    pub fn name(&self) -> String {
        format!("{} at {}", self.device, self.corner)
    }

    // --------------------------------------------------------------------------
    // Writing
    // --------------------------------------------------------------------------

    pub fn to_text(&self, command: &str) -> String {
        let list = |values: &[f64]| {
            values.iter().map(|value| snap(*value).to_string()).collect::<Vec<_>>().join(" ")
        };
        let range = |values: &[f64]| {
            let step = if values.len() > 1 { snap(values[1] - values[0]) } else { 0.0 };
            format!("{} to {} step {}", values[0], values[values.len() - 1], step)
        };
        let axes = &self.axes;
        let model = grid::model(&self.device).expect("a device the tables know").name();

        let mut out = String::new();
        let _ = writeln!(out, "# gm/ID table written by `{command}`; rerun it rather than edit");
        for (key, value) in [
            ("kit",        self.kit.clone()),
            ("corner",     self.corner.clone()),
            ("device",     self.device.clone()),
            ("model",      model),
            ("polarity",   self.polarity.letter().to_string()),
            ("w_um",       snap(self.w_um).to_string()),
            ("temps_c",    list(&axes.temps_c)),
            ("lengths_um", list(&axes.lengths_um)),
            ("vsb_v",      list(&axes.vsb_v)),
            ("vgs_v",      range(&axes.vgs_v)),
            ("vds_v",      range(&axes.vds_v)),
            ("rows",       self.values.len().to_string()),
        ] {
            let _ = writeln!(out, "# {key:<11} {value}");
        }
        out.push_str(
            "#\n\
             # Currents and capacitances are per um of width (A/um, fF/um), gm_id in 1/V,\n\
             # voltages in V. Pfet voltages are magnitudes (vgs is VSG, vds is VSD, vsb is\n\
             # VBS). Every figure is the model's operating point at one finger of w_um, and\n\
             # vth is the model's own, positive for an enhancement device of either type.\n\
             # cgg_per_w is the whole gate capacitance, the model's cgg with its overlap\n\
             # capacitances cgso, cgdo and cgbo added.\n",
        );
        out.push_str(&COLUMNS.join("\t"));
        out.push('\n');

        for (temp_index, temp) in axes.temps_c.iter().enumerate() {
            for (length_index, length) in axes.lengths_um.iter().enumerate() {
                for (vsb_index, vsb) in axes.vsb_v.iter().enumerate() {
                    for (vds_index, vds) in axes.vds_v.iter().enumerate() {
                        for (vgs_index, vgs) in axes.vgs_v.iter().enumerate() {
                            let index =
                                axes.index(temp_index, length_index, vsb_index, vds_index, vgs_index);
                            let values = self.values[index];
                            let _ = write!(out, "{temp}\t{length}\t{vsb}\t{vgs}\t{vds}");
                            for value in values {
                                let _ = write!(out, "\t{}", significant(value));
                            }
                            out.push('\n');
                        }
                    }
                }
            }
        }
        out
    }

    // --------------------------------------------------------------------------
    // Reading
    // --------------------------------------------------------------------------

    pub fn load(path: &Path) -> Result<Table, TableError> {
        let file = path.display().to_string();
        let text = crate::files::read(path).map_err(|failure| TableError {
            file: file.clone(),
            line: failure.line(),
            message: failure.without_line().replacen("cannot read", "cannot read the table", 1),
        })?;
        Table::parse(&file, &text)
    }

    pub fn parse(file: &str, text: &str) -> Result<Table, TableError> {
        let fail = |line: Option<usize>, message: String| TableError {
            file: file.to_string(),
            line,
            message,
        };

        // Header
        let mut header: Vec<(usize, String, String)> = Vec::new();
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));
        let mut columns_line = None;
        for (number, line) in lines.by_ref() {
            if let Some(comment) = line.strip_prefix('#') {
                let comment = comment.trim();
                if let Some((key, value)) = comment.split_once(char::is_whitespace) {
                    header.push((number, key.to_string(), value.trim().to_string()));
                }
                continue;
            }
            columns_line = Some((number, line));
            break;
        }
        let last_line = text.lines().count();
        let Some((columns_number, columns)) = columns_line else {
            return Err(fail(Some(last_line), "the table ends before its column line".to_string()));
        };
        let found: Vec<&str> = columns.split('\t').map(str::trim).collect();
        if found != COLUMNS {
            return Err(fail(
                Some(columns_number),
                format!("expected the columns {}, found {:?}", COLUMNS.join(" "), columns),
            ));
        }

        let field = |key: &str| -> Result<(usize, &str), TableError> {
            header
                .iter()
                .find(|(_, name, _)| name == key)
                .map(|(number, _, value)| (*number, value.as_str()))
                .ok_or_else(|| fail(None, format!("the header has no `# {key}` line")))
        };

        let (number, kit) = field("kit")?;
        if kit != KNOWN_KIT {
            return Err(fail(
                Some(number),
                format!("kit {kit:?} is not {KNOWN_KIT:?}, the only kit Cotilo knows"),
            ));
        }
        let (number, corner) = field("corner")?;
        if !grid::CORNERS.contains(&corner) {
            return Err(fail(
                Some(number),
                format!("unknown corner {corner:?}; the corners are {}", grid::CORNERS.join(", ")),
            ));
        }
        let (number, device) = field("device")?;
        let Some(model) = grid::model(device) else {
            return Err(fail(Some(number), format!("unknown device {device:?}")));
        };
        let (number, polarity) = field("polarity")?;
        if polarity != model.polarity.letter() {
            return Err(fail(
                Some(number),
                format!("polarity {polarity:?} is not that of {device} ({})", model.polarity.letter()),
            ));
        }
        let (number, w_um) = field("w_um")?;
        let w_um = number_in(w_um).filter(|w| *w > 0.0).ok_or_else(|| {
            fail(Some(number), format!("w_um {w_um:?} is not a positive number"))
        })?;

        let axis = |key: &str| -> Result<Vec<f64>, TableError> {
            let (number, value) = field(key)?;
            parse_axis(value).map_err(|message| fail(Some(number), format!("{key}: {message}")))
        };
        let axes = Axes {
            temps_c:    axis("temps_c")?,
            lengths_um: axis("lengths_um")?,
            vsb_v:      axis("vsb_v")?,
            vgs_v:      axis("vgs_v")?,
            vds_v:      axis("vds_v")?,
        };
        let (number, rows) = field("rows")?;
        if rows.parse::<usize>().ok() != Some(axes.len()) {
            return Err(fail(
                Some(number),
                format!("rows {rows:?} does not match the {} points of the axes", axes.len()),
            ));
        }

        // Rows, in any order, each point exactly once
        let mut values: Vec<Option<[f64; 6]>> = vec![None; axes.len()];
        let mut count = 0;
        for (number, line) in lines {
            if line.trim().is_empty() || line.starts_with('#') {
                continue;
            }
            let fields: Vec<&str> = line.split('\t').collect();
            if fields.len() != COLUMNS.len() {
                return Err(fail(
                    Some(number),
                    format!("expected {} tab-separated fields, found {}", COLUMNS.len(), fields.len()),
                ));
            }
            let mut row = [0.0; 11];
            for (slot, (text, name)) in row.iter_mut().zip(fields.iter().zip(COLUMNS)) {
                *slot = number_in(text).ok_or_else(|| {
                    fail(Some(number), format!("{name} {:?} is not a finite number", text.trim()))
                })?;
            }
            let place = |values: &[f64], value: f64, name: &str| {
                values.iter().position(|v| (v - value).abs() < MATCH).ok_or_else(|| {
                    fail(Some(number), format!("{name} = {value} is not on the table's axis"))
                })
            };
            let index = axes.index(
                place(&axes.temps_c, row[0], "temp_c")?,
                place(&axes.lengths_um, row[1], "l_um")?,
                place(&axes.vsb_v, row[2], "vsb_v")?,
                place(&axes.vds_v, row[4], "vds_v")?,
                place(&axes.vgs_v, row[3], "vgs_v")?,
            );
            if values[index].is_some() {
                return Err(fail(Some(number), "this grid point is listed twice".to_string()));
            }
            let mut figures = [0.0; 6];
            figures.copy_from_slice(&row[5..]);
            values[index] = Some(figures);
            count += 1;
        }
        if count != axes.len() {
            return Err(fail(
                Some(last_line),
                format!("the table ends after {count} of its {} rows (truncated)", axes.len()),
            ));
        }

        Ok(Table {
            file: file.to_string(),
            kit: kit.to_string(),
            corner: corner.to_string(),
            device: device.to_string(),
            polarity: model.polarity,
            w_um,
            axes,
            values: values.into_iter().map(|value| value.expect("counted")).collect(),
        })
    }

    // --------------------------------------------------------------------------
    // Lookup
    // --------------------------------------------------------------------------

    fn refuse(&self, message: String) -> LookupError {
        LookupError { table: self.name(), message }
    }

    // Temperature and length are not interpolated, because the models change between
    // length bins and the tables hold only a few temperatures.
    fn exact(&self, values: &[f64], value: f64, name: &str, unit: &str) -> Result<usize, LookupError> {
        values.iter().position(|v| (v - value).abs() < MATCH).ok_or_else(|| {
            let swept: Vec<String> = values.iter().map(f64::to_string).collect();
            self.refuse(format!(
                "{name} = {value} {unit} is not a swept value ({} {unit}); the tables do not \
                 interpolate in {name}",
                swept.join(", ")
            ))
        })
    }

    fn bracket(&self, values: &[f64], value: f64, name: &str) -> Result<(usize, f64), LookupError> {
        let first = values[0];
        let last = values[values.len() - 1];
        if !(value.is_finite() && value >= first - MATCH && value <= last + MATCH) {
            return Err(self.refuse(format!(
                "{name} = {value} V is outside the swept {first} V to {last} V; the tables do \
                 not extrapolate"
            )));
        }
        if values.len() == 1 {
            return Ok((0, 0.0));
        }
        let upper = values.partition_point(|v| *v < value).clamp(1, values.len() - 1);
        let lower = upper - 1;
        let fraction = ((value - values[lower]) / (values[upper] - values[lower])).clamp(0.0, 1.0);
        Ok((lower, fraction))
    }

    // Multilinear in VSB, VDS and VGS; the current in its logarithm, which is exact for
    // weak inversion and keeps the error small in strong inversion.
    pub fn at(&self, bias: &Bias) -> Result<Point, LookupError> {
        let temp = self.exact(&self.axes.temps_c, bias.temp_c, "temperature", "C")?;
        let length = self.exact(&self.axes.lengths_um, bias.l_um, "length", "um")?;
        let (vsb, vsb_fraction) = self.bracket(&self.axes.vsb_v, bias.vsb_v, "vsb")?;
        let (vds, vds_fraction) = self.bracket(&self.axes.vds_v, bias.vds_v, "vds")?;
        let (vgs, vgs_fraction) = self.bracket(&self.axes.vgs_v, bias.vgs_v, "vgs")?;

        let mut sum = [0.0; 6];
        for corner in 0..8 {
            let pick = |bit: usize, index: usize, fraction: f64, len: usize| {
                let high = corner >> bit & 1 == 1;
                let weight = if high { fraction } else { 1.0 - fraction };
                let at = if high && len > 1 { index + 1 } else { index };
                (at, weight)
            };
            let (b, wb) = pick(0, vsb, vsb_fraction, self.axes.vsb_v.len());
            let (d, wd) = pick(1, vds, vds_fraction, self.axes.vds_v.len());
            let (g, wg) = pick(2, vgs, vgs_fraction, self.axes.vgs_v.len());
            let weight = wb * wd * wg;
            if weight == 0.0 {
                continue;
            }
            let values = self.values[self.axes.index(temp, length, b, d, g)];
            if values[0] <= 0.0 {
                return Err(self.refuse(format!(
                    "ID/W is not positive at vsb = {}, vds = {}, vgs = {} V, so it cannot be \
                     interpolated there",
                    self.axes.vsb_v[b], self.axes.vds_v[d], self.axes.vgs_v[g]
                )));
            }
            sum[0] += weight * values[0].ln();
            for k in 1..6 {
                sum[k] += weight * values[k];
            }
        }
        sum[0] = sum[0].exp();
        Ok(Point::from_array(sum))
    }

    // VGS at which the target is met, with the rest of the bias given (bias.vgs_v unused).
    // ID/W rises with VGS; gm/ID is solved on the strong-inversion side of its peak.
    pub fn solve_vgs(&self, target: Target, bias: &Bias) -> Result<f64, LookupError> {
        let (wanted, name) = match target {
            Target::GmId(value) => (value, "gm/ID"),
            Target::IdPerW(value) => (value, "ID/W"),
        };
        if !(wanted.is_finite() && wanted > 0.0) {
            return Err(self.refuse(format!("{name} = {wanted} is not a positive number")));
        }
        let figure = |vgs: f64| -> Result<f64, LookupError> {
            let point = self.at(&Bias { vgs_v: vgs, ..*bias })?;
            Ok(match target {
                Target::GmId(_) => point.gm_id_per_v,
                Target::IdPerW(_) => point.id_per_w_a_um,
            })
        };
        let nodes = &self.axes.vgs_v;
        let mut values = Vec::with_capacity(nodes.len());
        for &vgs in nodes {
            values.push(figure(vgs)?);
        }

        let start = match target {
            Target::GmId(_) => (0..values.len())
                .max_by(|&a, &b| values[a].total_cmp(&values[b]))
                .unwrap_or(0),
            Target::IdPerW(_) => 0,
        };
        let bracket = (start..values.len().saturating_sub(1))
            .find(|&k| (values[k] - wanted) * (values[k + 1] - wanted) <= 0.0);
        let Some(k) = bracket else {
            let low = values[start..].iter().cloned().fold(f64::INFINITY, f64::min);
            let high = values[start..].iter().cloned().fold(f64::NEG_INFINITY, f64::max);
            return Err(self.refuse(format!(
                "{name} = {} is not reached for vgs from {} V to {} V, where it spans \
                 {} to {}",
                significant(wanted), nodes[start], nodes[nodes.len() - 1], significant(low), significant(high)
            )));
        };

        let (mut low, mut high) = (nodes[k], nodes[k + 1]);
        let rising = values[k + 1] > values[k];
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            let above = figure(middle)? > wanted;
            if above == rising {
                high = middle;
            } else {
                low = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

// ------------------------------------------------------------------------------
// Table sets
// ------------------------------------------------------------------------------

pub fn path(dir: &Path, device: &str, corner: &str) -> PathBuf {
    dir.join(file_name(device, corner))
}

// A table whose header does not name the device and corner of its file name is refused.
pub fn open(dir: &Path, device: &str, corner: &str) -> Result<Table, TableError> {
    let file = path(dir, device, corner);
    let refuse = |message: String| TableError { file: file.display().to_string(), line: None, message };
    if grid::model(device).is_none() {
        let known: Vec<&str> = grid::MODELS.iter().map(|model| model.device).collect();
        return Err(refuse(format!("unknown device {device:?}; the tables know {}", known.join(", "))));
    }
    if !grid::CORNERS.contains(&corner) {
        return Err(refuse(format!("unknown corner {corner:?}; the tables hold {}", grid::CORNERS.join(", "))));
    }
    let table = Table::load(&file)?;
    if table.device != device || table.corner != corner {
        return Err(TableError {
            file: file.display().to_string(),
            line: None,
            message: format!(
                "holds {} at {}, not {device} at {corner}",
                table.device, table.corner
            ),
        });
    }
    Ok(table)
}

// ------------------------------------------------------------------------------
// Numbers
// ------------------------------------------------------------------------------

fn number_in(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|value| value.is_finite())
}

// "a b c" or "a to b step c"
fn parse_axis(text: &str) -> Result<Vec<f64>, String> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let values: Vec<f64> = if words.len() == 5 && words[1] == "to" && words[3] == "step" {
        let numbers: Vec<Option<f64>> = [words[0], words[2], words[4]].map(number_in).into();
        let [Some(first), Some(last), Some(step)] = numbers[..] else {
            return Err(format!("{text:?} is not `FIRST to LAST step STEP`"));
        };
        if !(step > 0.0) && last != first {
            return Err(format!("the step of {text:?} is not positive"));
        }
        let count = if last == first { 0.0 } else { (last - first) / step };
        if count < 0.0 || (count - count.round()).abs() > 1e-6 || count > 10_000.0 {
            return Err(format!("{text:?} is not a whole number of steps"));
        }
        (0..=count.round() as usize).map(|index| snap(first + index as f64 * step)).collect()
    } else {
        let mut values = Vec::new();
        for word in &words {
            values.push(number_in(word).ok_or(format!("{word:?} is not a number"))?);
        }
        values
    };
    if values.is_empty() {
        return Err("no values".to_string());
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err("values must rise strictly".to_string());
    }
    Ok(values)
}

// Six significant figures, fixed where that reads better
pub fn significant(value: f64) -> String {
    let magnitude = value.abs();
    if value == 0.0 {
        "0".to_string()
    } else if (1e-3..1e6).contains(&magnitude) {
        let decimals = (5 - magnitude.log10().floor() as i32).max(0) as usize;
        let text = format!("{value:.decimals$}");
        if text.contains('.') {
            text.trim_end_matches('0').trim_end_matches('.').to_string()
        } else {
            text
        }
    } else {
        format!("{value:.5e}")
    }
}

// ------------------------------------------------------------------------------
// Unit tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn significant_keeps_six_figures() {
        assert_eq!(significant(15.23456789), "15.2346");
        assert_eq!(significant(0.4567891), "0.456789");
        assert_eq!(significant(1.234567e-7), "1.23457e-7");
        assert_eq!(significant(-0.187281), "-0.187281");
        assert_eq!(significant(2.0), "2");
        assert_eq!(significant(0.0), "0");
    }

    #[test]
    fn axis_forms() {
        assert_eq!(parse_axis("-40 27 125").unwrap(), vec![-40.0, 27.0, 125.0]);
        assert_eq!(parse_axis("0 to 0.1 step 0.02").unwrap().len(), 6);
        assert_eq!(parse_axis("0.5 to 0.5 step 0").unwrap(), vec![0.5]);
        assert!(parse_axis("0 to 0.1 step 0.03").is_err());
        assert!(parse_axis("27 -40").is_err());
        assert!(parse_axis("").is_err());
        assert!(parse_axis("1 x 2").is_err());
    }
}
