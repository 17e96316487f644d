// ==============================================================================
// record.rs  Edge records of the modulator's ports
// ==============================================================================

use std::collections::HashMap;
use std::fmt;
use std::fmt::Write as _;
use std::path::Path;

use super::PostError;
use crate::sizing::r#loop::MAX_PATHS;

// ------------------------------------------------------------------------------
// Signals and edges
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Signal {
    Cko,
    D(usize),
}

impl Signal {
    // Only the names that Display writes are taken, so d01 and CKO are refused.
    pub fn from_name(name: &str) -> Option<Signal> {
        if name == "cko" {
            return Some(Signal::Cko);
        }
        let digits = name.strip_prefix('d')?;
        let index: usize = digits.parse().ok()?;
        (index.to_string() == digits).then_some(Signal::D(index))
    }

    // Place in per-signal tables: cko first, then d0 to dK-1
    fn slot(self) -> usize {
        match self {
            Signal::Cko => 0,
            Signal::D(index) => index + 1,
        }
    }

    fn of_slot(slot: usize) -> Signal {
        if slot == 0 {
            Signal::Cko
        } else {
            Signal::D(slot - 1)
        }
    }
}

fn move_name(level: bool) -> &'static str {
    if level {
        "rises"
    } else {
        "falls"
    }
}

fn level_name(level: bool) -> &'static str {
    if level {
        "high"
    } else {
        "low"
    }
}

impl fmt::Display for Signal {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Signal::Cko => write!(f, "cko"),
            Signal::D(index) => write!(f, "d{index}"),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub time_s: f64,
    pub signal: Signal,
    pub level:  bool,
}

// ------------------------------------------------------------------------------
// Record
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Record {
    pub paths:    usize,
    pub fs_hz:    f64,
    pub osr:      usize,
    pub tone_bin: usize,
    pub words:    usize,
    pub start_s:  f64,
    pub edges:    Vec<Edge>,
}

// Everything of a record but its paths and edges, for converters that find those
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RecordHeader {
    pub fs_hz:    f64,
    pub osr:      usize,
    pub tone_bin: usize,
    pub words:    usize,
    pub start_s:  f64,
}

const KEYS: [&str; 6] = ["paths", "fs_hz", "osr", "tone_bin", "words", "start_s"];

impl Record {
    pub fn read(path: &Path) -> Result<Record, PostError> {
        let file = path.display().to_string();
        let text = crate::files::read(path).map_err(|failure| match failure {
            crate::files::ReadFailure::Io(reason) => PostError::Read { file: file.clone(), reason },
            crate::files::ReadFailure::NotUtf8 { line, .. } => {
                PostError::Line { file: file.clone(), line, message: failure.without_line() }
            }
        })?;
        Record::parse(&file, &text)
    }

    pub fn parse(file: &str, text: &str) -> Result<Record, PostError> {
        let fail = |line: usize, message: String| PostError::Line {
            file: file.to_string(),
            line,
            message,
        };
        if text.trim().is_empty() {
            return Err(fail(1, "the file is empty".into()));
        }

        let mut values: HashMap<&str, (usize, &str)> = HashMap::new();
        let mut edges_line = None;
        let mut edges: Vec<Edge> = Vec::new();
        let mut header = None;
        let mut paths = 0;
        let mut last_line = 0;
        let mut held: Vec<Option<(bool, usize)>> = Vec::new();

        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            last_line = number;
            let line = raw.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }

            // Header
            if edges_line.is_none() {
                if line == "[edges]" {
                    let missing: Vec<&str> =
                        KEYS.iter().copied().filter(|key| !values.contains_key(key)).collect();
                    if !missing.is_empty() {
                        return Err(fail(number, format!("missing key {} before [edges]", missing.join(", "))));
                    }
                    let (found_paths, found_header) = read_header(&values).map_err(|(line, message)| fail(line, message))?;
                    paths = found_paths;
                    header = Some(found_header);
                    held = vec![None; paths + 1];
                    edges_line = Some(number);
                    continue;
                }
                let Some((key, value)) = line.split_once('=') else {
                    return Err(fail(number, format!("expected `key = value` or [edges], found `{line}`")));
                };
                let key = key.trim();
                if !KEYS.contains(&key) {
                    return Err(fail(number, format!("unknown key `{key}`; the keys are {}", KEYS.join(", "))));
                }
                if let Some((first, _)) = values.get(key) {
                    return Err(fail(number, format!("key {key} repeats that of line {first}")));
                }
                values.insert(key, (number, value.trim()));
                continue;
            }

            // Edges
            if line == "[edges]" {
                return Err(fail(number, "a second [edges] line".into()));
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != 3 {
                return Err(fail(number, format!("expected `TIME SIGNAL LEVEL`, found `{line}`")));
            }
            let time_s = fields[0]
                .parse::<f64>()
                .ok()
                .filter(|time| time.is_finite())
                .ok_or_else(|| fail(number, format!("time `{}` is not a finite number", fields[0])))?;
            let signal = Signal::from_name(fields[1])
                .ok_or_else(|| fail(number, format!("unknown signal `{}`; the signals are cko and d0 to d{}", fields[1], paths - 1)))?;
            if let Signal::D(index) = signal {
                if index >= paths {
                    return Err(fail(number, format!("{signal} is past the last path d{} (paths = {paths})", paths - 1)));
                }
            }
            let level = match fields[2] {
                "0" => false,
                "1" => true,
                other => return Err(fail(number, format!("level `{other}` is neither 0 nor 1"))),
            };
            if let Some(previous) = edges.last() {
                if time_s < previous.time_s {
                    return Err(fail(number, format!("time {time_s:e} s goes backwards from {:e} s", previous.time_s)));
                }
            }
            if let Some((before, since)) = held[signal.slot()] {
                if before == level {
                    return Err(fail(number, format!(
                        "{signal} {} while {} since line {since}",
                        move_name(level),
                        level_name(level)
                    )));
                }
            }
            held[signal.slot()] = Some((level, number));
            edges.push(Edge { time_s, signal, level });
        }

        let Some(edges_line) = edges_line else {
            let missing: Vec<&str> = KEYS.iter().copied().filter(|key| !values.contains_key(key)).collect();
            let message = if missing.is_empty() {
                "no [edges] section".to_string()
            } else {
                format!("no [edges] section, and missing key {}", missing.join(", "))
            };
            return Err(fail(last_line, message));
        };
        if edges.is_empty() {
            return Err(fail(edges_line, "[edges] holds no edge".into()));
        }
        let header = header.expect("the header is read at the [edges] line");
        let last_s = edges[edges.len() - 1].time_s;
        if header.start_s >= last_s {
            return Err(fail(values["start_s"].0, start_past_last_edge(header.start_s, last_s)));
        }
        let record = Record::from_header(paths, header, edges);
        record.check().map_err(|message| fail(edges_line, message))?;
        Ok(record)
    }

    pub fn from_header(paths: usize, header: RecordHeader, edges: Vec<Edge>) -> Record {
        Record {
            paths,
            fs_hz:    header.fs_hz,
            osr:      header.osr,
            tone_bin: header.tone_bin,
            words:    header.words,
            start_s:  header.start_s,
            edges,
        }
    }

    pub fn header(&self) -> RecordHeader {
        RecordHeader {
            fs_hz:    self.fs_hz,
            osr:      self.osr,
            tone_bin: self.tone_bin,
            words:    self.words,
            start_s:  self.start_s,
        }
    }

    // The rules that the text form enforces line by line, for records built in code
    pub fn check(&self) -> Result<(), String> {
        check_paths(self.paths)?;
        check_header(&self.header())?;
        let mut held: Vec<Option<(bool, usize)>> = vec![None; self.paths + 1];
        let mut previous = f64::NEG_INFINITY;
        for (index, edge) in self.edges.iter().enumerate() {
            if !edge.time_s.is_finite() {
                return Err(format!("edge {index} ({}) has time {}", edge.signal, edge.time_s));
            }
            if edge.time_s < previous {
                return Err(format!("edge {index} ({}) at {:e} s goes backwards from {previous:e} s", edge.signal, edge.time_s));
            }
            previous = edge.time_s;
            if let Signal::D(path) = edge.signal {
                if path >= self.paths {
                    return Err(format!("edge {index} names d{path}, past the last path d{} (paths = {})", self.paths - 1, self.paths));
                }
            }
            let slot = edge.signal.slot();
            if let Some((level, since)) = held[slot] {
                if level == edge.level {
                    return Err(format!(
                        "{} {} at edge {index} ({:e} s) while {} since edge {since}",
                        edge.signal,
                        move_name(level),
                        edge.time_s,
                        level_name(level)
                    ));
                }
            }
            held[slot] = Some((edge.level, index));
        }

        // Up to four names are given, so that a wrong paths cannot flood the message.
        let absent: Vec<String> = (0..held.len())
            .filter(|slot| held[*slot].is_none())
            .map(|slot| Signal::of_slot(slot).to_string())
            .collect();
        if !absent.is_empty() {
            let shown = absent.len().min(4);
            let more = match absent.len() - shown {
                0 => String::new(),
                count => format!(" and {count} more"),
            };
            return Err(format!("no edge of {}{more}; every signal starts with its level", absent[..shown].join(", ")));
        }

        let last_s = self.edges[self.edges.len() - 1].time_s;
        if self.start_s >= last_s {
            return Err(start_past_last_edge(self.start_s, last_s));
        }
        Ok(())
    }

    pub fn to_text(&self, header_comment: &str) -> String {
        let mut out = String::new();
        for line in header_comment.lines() {
            let _ = writeln!(out, "# {line}");
        }
        let _ = writeln!(out);
        let _ = writeln!(out, "paths    = {}", self.paths);
        let _ = writeln!(out, "fs_hz    = {:e}", self.fs_hz);
        let _ = writeln!(out, "osr      = {}", self.osr);
        let _ = writeln!(out, "tone_bin = {}", self.tone_bin);
        let _ = writeln!(out, "words    = {}", self.words);
        let _ = writeln!(out, "start_s  = {:e}", self.start_s);
        let _ = writeln!(out);
        let _ = writeln!(out, "[edges]");
        for edge in &self.edges {
            let _ = writeln!(out, "{:e} {} {}", edge.time_s, edge.signal, u8::from(edge.level));
        }
        out
    }
}

// ------------------------------------------------------------------------------
// Header values
// ------------------------------------------------------------------------------

fn check_paths(paths: usize) -> Result<(), String> {
    // Half of the paths are captured on the rising edge and half on the falling edge.
    if !(2..=MAX_PATHS).contains(&paths) || paths % 2 != 0 {
        return Err(format!("paths must be even and from 2 to {MAX_PATHS}, not {paths}"));
    }
    Ok(())
}

fn start_past_last_edge(start_s: f64, last_s: f64) -> String {
    format!("start_s = {start_s:e} s is at or after the last edge, {last_s:e} s")
}

pub(crate) fn check_header(header: &RecordHeader) -> Result<(), String> {
    if !(header.fs_hz.is_finite() && header.fs_hz > 0.0) {
        return Err(format!("fs_hz must be positive and finite, not {}", header.fs_hz));
    }
    if header.osr == 0 {
        return Err("osr must be at least 1".into());
    }
    if header.words == 0 {
        return Err("words must be at least 1".into());
    }
    if !header.start_s.is_finite() {
        return Err(format!("start_s must be finite, not {}", header.start_s));
    }
    Ok(())
}

fn read_header(values: &HashMap<&str, (usize, &str)>) -> Result<(usize, RecordHeader), (usize, String)> {
    let count = |key: &str| -> Result<usize, (usize, String)> {
        let (line, text) = values[key];
        text.parse::<usize>()
            .map_err(|_| (line, format!("{key} must be a whole number, not `{text}`")))
    };
    let real = |key: &str| -> Result<f64, (usize, String)> {
        let (line, text) = values[key];
        text.parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or((line, format!("{key} must be a finite number, not `{text}`")))
    };
    let paths = count("paths")?;
    check_paths(paths).map_err(|message| (values["paths"].0, message))?;
    let header = RecordHeader {
        fs_hz:    real("fs_hz")?,
        osr:      count("osr")?,
        tone_bin: count("tone_bin")?,
        words:    count("words")?,
        start_s:  real("start_s")?,
    };
    check_header(&header).map_err(|message| {
        let key = KEYS.iter().find(|key| message.starts_with(*key)).unwrap_or(&"paths");
        (values[key].0, message)
    })?;
    Ok((paths, header))
}

// ------------------------------------------------------------------------------
// ngspice wrdata
// ------------------------------------------------------------------------------

impl Record {
    // Columns as ngspice writes them with wr_singlescale and wr_vecnames: one time column,
    // then v(cko) and v(d0) to v(dK-1), or the bare names, in any order. Other columns are
    // read as numbers and left out.
    pub fn from_wrdata(
        file: &str,
        text: &str,
        header: RecordHeader,
        threshold_v: f64,
    ) -> Result<Record, PostError> {
        let fail = |line: usize, message: String| PostError::Line {
            file: file.to_string(),
            line,
            message,
        };
        check_header(&header).map_err(|message| fail(1, message))?;
        if !threshold_v.is_finite() {
            return Err(fail(1, format!("the threshold must be finite, not {threshold_v}")));
        }

        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
        let Some((header_index, names_line)) = lines.next() else {
            return Err(fail(1, "the file is empty; wrdata with wr_vecnames writes a line of names first".into()));
        };
        let names_number = header_index + 1;

        // Columns
        let names: Vec<String> = names_line.split_whitespace().map(str::to_lowercase).collect();
        let mut time_column = None;
        let mut signal_columns: Vec<(Signal, usize)> = Vec::new();
        for (column, name) in names.iter().enumerate() {
            if name.parse::<f64>().is_ok() {
                return Err(fail(names_number, format!("`{name}` is a number where the vector names belong; set wr_vecnames")));
            }
            let bare = name
                .strip_prefix("v(")
                .and_then(|inner| inner.strip_suffix(')'))
                .unwrap_or(name);
            if bare == "time" {
                if time_column.is_some() {
                    return Err(fail(names_number, "more than one time column; set wr_singlescale".into()));
                }
                time_column = Some(column);
            } else if let Some(signal) = Signal::from_name(bare) {
                if signal_columns.iter().any(|(known, _)| *known == signal) {
                    return Err(fail(names_number, format!("column {signal} appears twice")));
                }
                signal_columns.push((signal, column));
            }
        }
        let Some(time_column) = time_column else {
            return Err(fail(names_number, "no time column".into()));
        };
        if !signal_columns.iter().any(|(signal, _)| *signal == Signal::Cko) {
            return Err(fail(names_number, "no cko column".into()));
        }
        let highest = signal_columns
            .iter()
            .filter_map(|(signal, _)| match signal {
                Signal::D(index) => Some(*index),
                Signal::Cko => None,
            })
            .max();
        for index in 0..highest.map_or(0, |highest| highest + 1) {
            if !signal_columns.iter().any(|(signal, _)| *signal == Signal::D(index)) {
                return Err(fail(names_number, format!(
                    "no d{index} column, while d{} is there; the d columns run from d0 without a gap",
                    highest.unwrap_or_default()
                )));
            }
        }
        let paths = signal_columns.len() - 1;
        check_paths(paths).map_err(|message| fail(names_number, format!("{message} (d columns found)")))?;
        signal_columns.sort_by_key(|(signal, _)| signal.slot());

        // Rows
        let mut rows: Vec<(usize, Vec<f64>)> = Vec::new();
        for (index, line) in lines {
            let number = index + 1;
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return Err(fail(number, format!("{} fields where the names line has {}", fields.len(), names.len())));
            }
            let values: Vec<f64> = fields
                .iter()
                .map(|field| field.parse::<f64>().ok().filter(|value| value.is_finite()))
                .collect::<Option<_>>()
                .ok_or_else(|| fail(number, format!("a field is not a finite number: `{}`", line.trim())))?;
            if let Some((_, previous)) = rows.last() {
                if values[time_column] < previous[time_column] {
                    return Err(fail(number, format!("time {:e} s goes backwards from {:e} s", values[time_column], previous[time_column])));
                }
            }
            rows.push((number, values));
        }
        if rows.is_empty() {
            return Err(fail(names_number, "no rows under the names line".into()));
        }

        // Threshold and start against the data
        let cko_column = signal_columns[0].1;
        let (least_v, greatest_v) = rows.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(least, greatest), (_, values)| {
            (least.min(values[cko_column]), greatest.max(values[cko_column]))
        });
        if !(least_v < threshold_v && threshold_v < greatest_v) {
            return Err(PostError::NoCrossing {
                file: file.to_string(),
                column: names[cko_column].clone(),
                threshold_v,
                least_v,
                greatest_v,
            });
        }
        let start_past = |end: &'static str, end_s: f64| PostError::StartPastEnd {
            file: file.to_string(),
            start_s: header.start_s,
            end,
            end_s,
        };
        let last_row_s = rows[rows.len() - 1].1[time_column];
        if header.start_s >= last_row_s {
            return Err(start_past("the last time of the waveforms", last_row_s));
        }

        // Threshold crossings
        let mut edges = Vec::new();
        for (signal, column) in &signal_columns {
            let (_, first) = &rows[0];
            let mut level = first[*column] > threshold_v;
            edges.push(Edge { time_s: first[time_column], signal: *signal, level });
            for pair in rows.windows(2) {
                let (before, after) = (&pair[0].1, &pair[1].1);
                let next = after[*column] > threshold_v;
                if next == level {
                    continue;
                }
                let (t0, t1) = (before[time_column], after[time_column]);
                let (v0, v1) = (before[*column], after[*column]);

                // A crossing that ends on a row can round past it, and so past the next
                // crossing, which starts from that row. The clamp keeps the two in order.
                let time_s = (t0 + (threshold_v - v0) / (v1 - v0) * (t1 - t0)).clamp(t0, t1);
                edges.push(Edge { time_s, signal: *signal, level: next });
                level = next;
            }
        }

        // The sort is stable, so entries at one time keep the column order.
        edges.sort_by(|a, b| a.time_s.total_cmp(&b.time_s));
        let last_s = edges[edges.len() - 1].time_s;
        if header.start_s >= last_s {
            return Err(start_past("the last crossing", last_s));
        }
        let record = Record::from_header(paths, header, edges);
        record.check().map_err(|message| fail(names_number, message))?;
        Ok(record)
    }
}
