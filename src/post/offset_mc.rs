// ==============================================================================
// offset_mc.rs  Offset Monte Carlo against the Pelgrom prediction
// ==============================================================================

use std::fmt;
use std::path::Path;

use crate::files::excerpt;

// ------------------------------------------------------------------------------
// Bench deck
// ------------------------------------------------------------------------------

pub const DECK_PATH: &str = "benches/offset_mc.sp";

// Offsets of at least this size are the bracket's ends of the bisection
pub const BRACKET_MV: f64 = 300.0;

// The sky130 sections share every card except this switch, which is 1 in the _mm
// sections. Setting it in a corner's header draws that corner's mismatch.
const MISMATCH_SWITCH: &str = "mc_mm_switch";

// The corner's model header with the kit's mismatch switched on. Its `.option seed`
// goes, because mc_source reads the header again for every sample and would reseed
// there, drawing the same mismatch each time.
pub fn mismatch_header(file: &str, text: &str) -> Result<String, String> {
    let mut found = 0;
    let mut out = String::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split(['=', ' ', '\t']).filter(|word| !word.is_empty()).collect();
        let first = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();
        if first == ".param" && words.len() == 3 && words[1].eq_ignore_ascii_case(MISMATCH_SWITCH) {
            if !matches!(words[2], "0" | "1") {
                return Err(format!("{file}: `{line}` sets the mismatch switch to neither 0 nor 1"));
            }
            found += 1;
            out.push_str(".param MC_MM_SWITCH=1\n");
        } else if first == ".option" || first == ".options" {
            let mut options = line.split_whitespace().skip(1).collect::<Vec<_>>().join(" ");
            while options.contains(" =") || options.contains("= ") {
                options = options.replace(" =", "=").replace("= ", "=");
            }
            let kept: Vec<&str> = options
                .split(' ')
                .filter(|option| !option.is_empty() && !option.to_ascii_lowercase().starts_with("seed="))
                .collect();
            if !kept.is_empty() {
                out.push_str(&format!(".option {}\n", kept.join(" ")));
            }
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    if found == 0 {
        return Err(format!(
            "{file}: no `.param MC_MM_SWITCH=0` line, so the kit's mismatch cannot be switched on"
        ));
    }
    Ok(out)
}

// At about 4 s of one core a sample, 1000 samples take about 70 minutes.
pub const MAX_SAMPLES: usize = 1000;

// The deck prints each seed with six significant digits, so 1000000 would reach setseed as
// 1E+06 and draw seed 1 again. ngspice's own limit is 2^31 - 1.
pub const MAX_SEED: u64 = 999_999;

pub fn check_counts(samples: usize, first_seed: u64) -> Result<(), String> {
    if samples < 2 {
        return Err(format!("--samples must be at least 2, got {samples}, because one sample gives no sigma"));
    }
    if samples > MAX_SAMPLES {
        return Err(format!(
            "--samples must be at most {MAX_SAMPLES}, got {samples}, since a sample takes about 4 s"
        ));
    }
    if first_seed == 0 {
        return Err("--seed must be at least 1, got 0".to_string());
    }
    let last_seed = first_seed as u128 + samples as u128 - 1;
    if last_seed > MAX_SEED as u128 {
        return Err(format!(
            "--seed {first_seed} with --samples {samples} draws seeds up to {last_seed}, past {MAX_SEED}, \
             the largest seed that the deck prints whole"
        ));
    }
    Ok(())
}

// The run's deck: the template's title, the models and the cells, then the template's
// body with its sample count and first seed set. A template error names no file, so the
// caller names it.
pub fn deck(
    template: &str,
    models: &Path,
    cells: &Path,
    samples: usize,
    first_seed: u64,
) -> Result<String, String> {
    check_counts(samples, first_seed)?;
    let mut lines = template.lines();
    let title = lines
        .next()
        .filter(|line| line.starts_with('*'))
        .ok_or("the first line must be the deck's title, a comment".to_string())?;
    let mut body = String::new();
    let mut set = [("sample_count", samples as u64, 0), ("first_seed", first_seed, 0)];
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let setting = match words.as_slice() {
            ["set", name, "=", _] => set.iter_mut().find(|(wanted, _, _)| wanted == name),
            _ => None,
        };
        match setting {
            Some((name, value, count)) => {
                *count += 1;
                body.push_str(&format!("set {name} = {value}\n"));
            }
            None => {
                body.push_str(line);
                body.push('\n');
            }
        }
    }
    for (name, _, count) in set {
        if count != 1 {
            return Err(format!("`set {name} = N` must occur exactly once, not {count} times"));
        }
    }
    Ok(format!(
        "{title}\n.include \"{}\"\n.include \"{}\"\n{body}.end\n",
        models.display(),
        cells.display()
    ))
}

// ------------------------------------------------------------------------------
// Samples
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub index:  usize,
    pub seed:   u64,
    pub vos_mv: f64,
}

// The samples of an ngspice log of the deck, which must hold exactly that many in order,
// each with its own seed, and the closing line. A sample outside the bracket, a figure
// that is not a number and a line that is not understood are errors, so a failed sample
// never reads as zero.
pub fn parse_samples(
    file: &str,
    log: &str,
    samples: usize,
    first_seed: u64,
) -> Result<Vec<Sample>, String> {
    let mut found = Vec::new();
    let mut done = None;
    for (number, line) in log.lines().enumerate() {
        let at = format!("{file}:{}", number + 1);
        let Some(rest) = line.trim().strip_prefix("offset_mc ") else { continue };
        if let Some(count) = rest.strip_prefix("done ") {
            let count = whole(&at, "count", count.trim(), MAX_SAMPLES as u64)?;
            done = Some(count as usize);
            continue;
        }
        let words: Vec<&str> = rest.split_whitespace().collect();
        let ["sample", index, "seed", seed, ..] = words.as_slice() else {
            return Err(format!("{at}: garbled {}", excerpt(line.trim())));
        };
        let index = whole(&at, "index", index, MAX_SAMPLES as u64 - 1)? as usize;
        let seed = whole(&at, "seed", seed, MAX_SEED)?;
        let vos_mv = match words[4..] {
            ["vos_mv", "=", value] => value
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or(format!("{at}: sample {index} has no number in vos_mv: {}", excerpt(value)))?,
            _ => {
                let reason = words[4..].join(" ");
                let reason = if reason.chars().count() <= 60 { reason } else { excerpt(&reason) };
                return Err(format!("{at}: sample {index} failed: {reason}"));
            }
        };
        if vos_mv.abs() >= BRACKET_MV {
            return Err(format!(
                "{at}: sample {index} reads vos_mv = {} mV, at or past the end of the bracket ({BRACKET_MV} mV)",
                excerpt(words[6])
            ));
        }
        if index != found.len() {
            return Err(format!("{at}: sample {index} where sample {} was due", found.len()));
        }
        if seed != first_seed + index as u64 {
            return Err(format!("{at}: sample {index} drew seed {seed}, not {}", first_seed + index as u64));
        }
        found.push(Sample { index, seed, vos_mv });
    }
    match done {
        None => Err(format!("{file}: the run ended before its last sample ({} of {samples} read)", found.len())),
        Some(count) if count != samples || found.len() != samples => Err(format!(
            "{file}: {} samples read and {count} announced, where {samples} were asked for",
            found.len()
        )),
        Some(_) => Ok(found),
    }
}

// A field of a sample line that must be a whole number up to largest
fn whole(at: &str, field: &str, word: &str, largest: u64) -> Result<u64, String> {
    let digits = !word.is_empty() && word.bytes().all(|byte| byte.is_ascii_digit());
    match word.parse::<u64>() {
        Ok(value) if value <= largest => Ok(value),
        _ if digits => Err(format!("{at}: {field} {} is past {largest}", excerpt(word))),
        _ => Err(format!("{at}: garbled {field} {}, not a whole number", excerpt(word))),
    }
}


// ------------------------------------------------------------------------------
// Statistics and figures
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Statistics {
    pub samples:  usize,
    pub mean_mv:  f64,
    pub sigma_mv: f64,
}

// Mean and sample sigma (n - 1)
pub fn statistics(samples: &[Sample]) -> Result<Statistics, String> {
    let count = samples.len();
    if count < 2 {
        return Err(format!("{count} samples give no sigma"));
    }
    let mean_mv = samples.iter().map(|sample| sample.vos_mv).sum::<f64>() / count as f64;
    let squares = samples.iter().map(|sample| (sample.vos_mv - mean_mv).powi(2)).sum::<f64>();
    let sigma_mv = (squares / (count - 1) as f64).sqrt();
    if !(sigma_mv > 0.0) {
        return Err(format!("all {count} samples read {mean_mv} mV, so the mismatch was not drawn anew"));
    }
    Ok(Statistics { samples: count, mean_mv, sigma_mv })
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub predicted_mv: f64,
    pub monte_carlo:  Statistics,
    pub error_pct:    f64,
}

// |predicted - Monte Carlo| / Monte Carlo, in percent, as the proof row reads it
pub fn figures(predicted_mv: f64, monte_carlo: Statistics) -> Result<Figures, String> {
    if !(predicted_mv.is_finite() && predicted_mv > 0.0) {
        return Err(format!("a predicted sigma of {predicted_mv} mV is not above zero"));
    }
    let error_pct = (predicted_mv - monte_carlo.sigma_mv).abs() / monte_carlo.sigma_mv * 100.0;
    Ok(Figures { predicted_mv, monte_carlo, error_pct })
}

// The lines that signoff reads
impl fmt::Display for Figures {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        writeln!(f, "pred_err_pct = {:.4}", self.error_pct)?;
        writeln!(f, "mc_sigma_mv = {:.4}", self.monte_carlo.sigma_mv)?;
        writeln!(f, "mc_mean_mv = {:.4}", self.monte_carlo.mean_mv)?;
        write!(f, "pred_sigma_mv = {:.4}", self.predicted_mv)
    }
}
