// ==============================================================================
// resistor.rs  Resistance tables of the poly resistor
// ==============================================================================

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::table::significant;
use crate::kit::RESISTOR_WIDTHS_UM;

pub const DEVICE: &str = "res_xhigh_po";
pub const MODEL:  &str = "sky130_fd_pr__res_xhigh_po";

// Resistor corners and the kit's library sections that hold them with typical devices
pub const CORNERS: [(&str, &str); 3] = [("low", "ll"), ("nom", "tt"), ("high", "hh")];

// Drawn widths of the kit's resistor, and the two lengths that split each resistance into
// a part per length and a fixed part for both ends
pub const WIDTHS_UM:  [f64; 5] = RESISTOR_WIDTHS_UM;
pub const LENGTHS_UM: [f64; 2] = [5.0, 50.0];
pub const TEMPS_C:    [f64; 3] = [-40.0, 27.0, 125.0];

// A small bias, because the body resistance rises with the field across it
const BIAS_V: f64 = 0.05;

pub fn file_name(corner: &str) -> String {
    format!("{DEVICE}-{corner}.tsv")
}

// ------------------------------------------------------------------------------
// Table
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    pub temp_c:     f64,
    pub w_um:       f64,
    pub ohm_per_um: f64,
    pub end_ohm:    f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ResistorTable {
    pub file:   String,
    pub corner: String,
    pub rows:   Vec<Row>,
}

impl ResistorTable {
    // Resistance of one drawn resistor, ends included. Width and temperature must be tabled.
    pub fn ohm(&self, w_um: f64, l_um: f64, temp_c: f64) -> Result<f64, String> {
        let row = self
            .rows
            .iter()
            .find(|row| (row.w_um - w_um).abs() < 1e-9 && (row.temp_c - temp_c).abs() < 1e-9)
            .ok_or_else(|| {
                format!(
                    "{}: no row at W = {w_um} um and {temp_c} C; the widths are {:?} um and \
                     the temperatures {:?} C",
                    self.file, WIDTHS_UM, TEMPS_C
                )
            })?;
        if !(l_um > 0.0 && l_um.is_finite()) {
            return Err(format!("{}: length {l_um} um is not a positive length", self.file));
        }
        Ok(row.end_ohm + row.ohm_per_um * l_um)
    }

    // Drawn length for a resistance
    pub fn length_um(&self, w_um: f64, ohm: f64, temp_c: f64) -> Result<f64, String> {
        let end = self.ohm(w_um, 1.0, temp_c)? - self.ohm_per_um(w_um, temp_c)?;
        let length = (ohm - end) / self.ohm_per_um(w_um, temp_c)?;
        if !(length > 0.0 && length.is_finite()) {
            return Err(format!("{}: {ohm} ohm is below the ends of a W = {w_um} um resistor", self.file));
        }
        Ok(length)
    }

    fn ohm_per_um(&self, w_um: f64, temp_c: f64) -> Result<f64, String> {
        Ok(self.ohm(w_um, 2.0, temp_c)? - self.ohm(w_um, 1.0, temp_c)?)
    }

    pub fn to_text(&self, command: &str) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "# {DEVICE} resistance at the {} corner", self.corner);
        let _ = writeln!(out, "# Written by `{command}`. Regenerate, do not edit.");
        let _ = writeln!(out, "# kit = sky130A");
        let _ = writeln!(out, "# corner = {}", self.corner);
        let _ = writeln!(out, "temp_c\tw_um\tohm_per_um\tend_ohm");
        for row in &self.rows {
            let _ = writeln!(
                out,
                "{}\t{}\t{}\t{}",
                row.temp_c,
                row.w_um,
                significant(row.ohm_per_um),
                significant(row.end_ohm)
            );
        }
        out
    }

    pub fn parse(file: &str, text: &str) -> Result<ResistorTable, String> {
        let mut corner = None;
        let mut header = false;
        let mut rows = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            if let Some(comment) = line.strip_prefix('#') {
                if let Some(value) = comment.trim().strip_prefix("corner = ") {
                    corner = Some(value.trim().to_string());
                }
                continue;
            }
            if line.trim().is_empty() {
                continue;
            }
            if !header {
                if line.split('\t').collect::<Vec<_>>() != ["temp_c", "w_um", "ohm_per_um", "end_ohm"] {
                    return Err(format!("{file}:{number}: expected the column names first"));
                }
                header = true;
                continue;
            }
            let values: Vec<f64> = line
                .split('\t')
                .map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite()))
                .collect::<Option<Vec<f64>>>()
                .filter(|values| values.len() == 4)
                .ok_or_else(|| format!("{file}:{number}: expected four numbers"))?;
            if values[2] <= 0.0 {
                return Err(format!("{file}:{number}: the resistance per length must be positive"));
            }
            rows.push(Row {
                temp_c:     values[0],
                w_um:       values[1],
                ohm_per_um: values[2],
                end_ohm:    values[3],
            });
        }
        let corner = corner.ok_or_else(|| format!("{file}: no `# corner = ` line"))?;
        let expected = WIDTHS_UM.len() * TEMPS_C.len();
        if rows.len() != expected {
            return Err(format!("{file}: holds {} of the {expected} rows (truncated)", rows.len()));
        }
        Ok(ResistorTable { file: file.to_string(), corner, rows })
    }
}

pub fn open(dir: &Path, corner: &str) -> Result<ResistorTable, String> {
    if !CORNERS.iter().any(|(name, _)| *name == corner) {
        return Err(format!("unknown resistor corner {corner:?}; the corners are low, nom and high"));
    }
    let path = dir.join(file_name(corner));
    let file = path.display().to_string();
    let text = crate::files::read(&path).map_err(|failure| match failure {
        crate::files::ReadFailure::Io(_) => format!("{file}: {failure}; run `make tables` first"),
        crate::files::ReadFailure::NotUtf8 { .. } => format!("{file}: {failure}"),
    })?;
    let table = ResistorTable::parse(&file, &text)?;
    if table.corner != corner {
        return Err(format!("{file}: holds the {} corner, not {corner}", table.corner));
    }
    Ok(table)
}

// ------------------------------------------------------------------------------
// Deck and run
// ------------------------------------------------------------------------------

fn instance(width: usize, length: usize) -> String {
    format!("xr{width}l{length}")
}

pub fn deck(corner: &str, section: &str, models: &Path) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "* res_{corner}.sp  {DEVICE} resistance at the {corner} corner");
    let _ = writeln!(out, "* Written by `cotilo tables`.");
    let _ = writeln!(out, ".lib {} {section}", models.display());
    let _ = writeln!(out, "\nVR    a    0    {BIAS_V}");
    let mut currents = Vec::new();
    for (width_index, width) in WIDTHS_UM.iter().enumerate() {
        for (length_index, length) in LENGTHS_UM.iter().enumerate() {
            let name = instance(width_index, length_index);
            let _ = writeln!(out, "V{name} a {name} 0");
            let _ = writeln!(out, "{name} {name} 0 0 {MODEL} w={width} l={length}");
            currents.push(format!("i(v{name})"));
        }
    }
    let _ = write!(
        out,
        "\n.control\n\
         set num_threads=1\n\
         foreach t {temps}\n\
         \x20 option temp = $t\n\
         \x20 op\n\
         \x20 echo \"temp = $t\"\n\
         \x20 print {currents}\n\
         \x20 destroy all\n\
         end\n\
         .endc\n\
         .end\n",
        temps = TEMPS_C.map(|t| t.to_string()).join(" "),
        currents = currents.join(" "),
    );
    out
}

// Currents printed by the deck, one block a temperature
pub fn convert(corner: &str, log_file: &str, log: &str) -> Result<ResistorTable, String> {
    let mut rows = Vec::new();
    for (block, text) in log.split("temp = ").skip(1).enumerate() {
        let temp_c = TEMPS_C.get(block).copied().ok_or_else(|| {
            format!("{log_file}: more temperature blocks than the {} swept", TEMPS_C.len())
        })?;
        let printed: f64 = text
            .lines()
            .next()
            .and_then(|line| line.trim().parse().ok())
            .ok_or_else(|| format!("{log_file}: unreadable temperature line in block {block}"))?;
        if (printed - temp_c).abs() > 1e-9 {
            return Err(format!("{log_file}: block {block} is at {printed} C, not {temp_c} C"));
        }
        let current = |width: usize, length: usize| -> Result<f64, String> {
            let name = format!("i(v{})", instance(width, length));
            text.lines()
                .find_map(|line| {
                    let (key, value) = line.split_once(" = ")?;
                    (key.trim() == name).then(|| value.trim().parse::<f64>().ok()).flatten()
                })
                .filter(|value| value.is_finite() && *value > 0.0)
                .ok_or_else(|| format!("{log_file}: no positive {name} at {temp_c} C"))
        };
        for (width_index, &w_um) in WIDTHS_UM.iter().enumerate() {
            let short = BIAS_V / current(width_index, 0)?;
            let long = BIAS_V / current(width_index, 1)?;
            let ohm_per_um = (long - short) / (LENGTHS_UM[1] - LENGTHS_UM[0]);
            let end_ohm = short - ohm_per_um * LENGTHS_UM[0];
            rows.push(Row { temp_c, w_um, ohm_per_um, end_ohm });
        }
    }
    if rows.len() != WIDTHS_UM.len() * TEMPS_C.len() {
        return Err(format!("{log_file}: holds {} of the {} resistances", rows.len(),
                           WIDTHS_UM.len() * TEMPS_C.len()));
    }
    Ok(ResistorTable { file: log_file.to_string(), corner: corner.to_string(), rows })
}

// One ngspice for each resistor corner, in its own folder, all three at once
pub fn run(out: &Path, models: &Path, command: &str) -> Result<Vec<PathBuf>, String> {
    let results: Vec<Result<PathBuf, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = CORNERS
            .iter()
            .map(|&(corner, section)| {
                scope.spawn(move || run_corner(corner, section, out, models, command))
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("no worker panics")).collect()
    });
    let mut written = Vec::new();
    let mut failures = Vec::new();
    for (result, (corner, _)) in results.into_iter().zip(CORNERS) {
        match result {
            Ok(path) => written.push(path),
            Err(message) => failures.push(format!("{DEVICE} {corner}: {message}")),
        }
    }
    if failures.is_empty() {
        Ok(written)
    } else {
        Err(failures.join("\n"))
    }
}

fn run_corner(
    corner: &str,
    section: &str,
    out: &Path,
    models: &Path,
    command: &str,
) -> Result<PathBuf, String> {
    let folder = out.join("run").join(format!("res_{corner}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder)
        .map_err(|error| format!("{}: cannot create: {error}", folder.display()))?;
    let deck_name = format!("res_{corner}.sp");
    std::fs::write(folder.join(&deck_name), deck(corner, section, models))
        .map_err(|error| format!("{}: cannot write the deck: {error}", folder.display()))?;

    let log = crate::ngspice::run_batch(&folder, &deck_name)?;
    let log_file = folder.join("ngspice.log").display().to_string();

    let table = convert(corner, &log_file, &log)?;
    let target = out.join(file_name(corner));
    let temporary = target.with_extension("tsv.partial");
    std::fs::write(&temporary, table.to_text(command))
        .map_err(|error| format!("{}: cannot write: {error}", temporary.display()))?;
    std::fs::rename(&temporary, &target)
        .map_err(|error| format!("{}: cannot write: {error}", target.display()))?;
    Ok(target)
}
