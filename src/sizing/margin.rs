// ==============================================================================
// margin.rs  Row 1 margin of the loop over many runs
// ==============================================================================

use std::fmt::Write as _;

use super::decision::{DecisionLaw, Sense};
use super::r#loop::{self, Delay, Feedback, Loop, LoopError};
use super::plan::{SWING_PHASES, SWING_WORDS};
use super::study::{self, law_delay, odd_prime_bins, offsets_v, sweep, Base, Point, CONDITIONS};

// Row 1's limit, the level below which a run counts as a miss
pub const SNDR_LIMIT_DB: f64 = 35.0;

// Offset sigma of the loop model's draws: the extracted sigma at tt of the cell before the
// redraw for ff, 1.0 V, 125 C, which lies between the present cell's figures at tt and there
pub const EXTRACTED_SIGMA_V: f64 = 6.72e-3;

// Runs behind a share: every odd prime bin of the CI record, 8 tone phases, 8 offset draws
pub const SHARE_WORDS:  usize = 256;
pub const SHARE_PHASES: usize = 8;
pub const SHARE_DRAWS:  usize = 8;

// A decision-time target lets the share below the limit grow by at most one point
pub const SHARE_STEP: f64 = 0.01;

// A spacing error may cost at most 1 dB of the median
pub const SPACING_LOSS_DB: f64 = 1.0;

// Spacing errors tried, in nominal intervals (0.08 is 200 ps of a 2.5 ns interval)
pub const SPACING_ERRORS: [f64; 9] = [0.0, 0.0025, 0.005, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08];

// Highest law scale that the decision-time search tries
pub const SCALE_TOP: f64 = 4.0;
pub const SCALE_BISECTIONS: usize = 8;

// ------------------------------------------------------------------------------
// Figures of a set of runs
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Margin {
    pub runs:            usize,
    pub median_db:       f64,
    pub percentile2_db:  f64,
    pub least_db:        f64,
    pub below_share:     f64,
    pub unsettled_share: f64,
}

// Value at fraction q of the sorted values, interpolated between neighbours
pub fn percentile(values: &[f64], q: f64) -> Option<f64> {
    if values.is_empty() || values.iter().any(|v| v.is_nan()) || !(0.0..=1.0).contains(&q) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let at = q * (sorted.len() - 1) as f64;
    let low = at.floor() as usize;
    let high = at.ceil() as usize;
    Some(sorted[low] + (at - low as f64) * (sorted[high] - sorted[low]))
}

impl Margin {
    pub fn of(points: &[Point]) -> Result<Margin, LoopError> {
        let sndr: Vec<f64> = points.iter().map(|p| p.sndr_db).collect();
        let none = || LoopError::Setting("a set of runs gave no figure".into());
        let median_db = percentile(&sndr, 0.5).ok_or_else(none)?;
        let percentile2_db = percentile(&sndr, 0.02).ok_or_else(none)?;
        let least_db = percentile(&sndr, 0.0).ok_or_else(none)?;
        let below = sndr.iter().filter(|&&v| v < SNDR_LIMIT_DB).count();
        let recorded: usize = points.iter().map(|p| p.recorded).sum();
        let unsettled: usize = points.iter().map(|p| p.unsettled + p.dropped).sum();
        Ok(Margin {
            runs: points.len(),
            median_db,
            percentile2_db,
            least_db,
            below_share: below as f64 / points.len() as f64,
            unsettled_share: if recorded > 0 { unsettled as f64 / recorded as f64 } else { 0.0 },
        })
    }
}

// Every odd prime bin of B at `phases` tone phases, for each of `draws` draws of offsets
// (no draw: no offsets)
pub fn runs(model: &Loop, words: usize, phases: usize, draws: usize, sigma_v: f64, jobs: usize) -> Result<Vec<Point>, LoopError> {
    let bins = odd_prime_bins(model.band_bins(words));
    if bins.is_empty() {
        return Err(LoopError::Setting(format!("{words} words leave no odd prime bin in B")));
    }
    runs_at(model, &bins, words, phases, draws, sigma_v, jobs)
}

// The same over the given tone bins
pub fn runs_at(
    model: &Loop,
    bins: &[usize],
    words: usize,
    phases: usize,
    draws: usize,
    sigma_v: f64,
    jobs: usize,
) -> Result<Vec<Point>, LoopError> {
    let mut points = Vec::new();
    for draw in 0..draws.max(1) {
        let mut trial = model.clone();
        if draws > 0 && sigma_v > 0.0 {
            trial.comparators.offsets_v = offsets_v(model.paths, sigma_v, draw as u64 + 1);
        }
        points.extend(sweep(&trial, bins, phases, words, jobs)?);
    }
    Ok(points)
}

pub fn margin(model: &Loop, words: usize, phases: usize, draws: usize, sigma_v: f64, jobs: usize) -> Result<Margin, LoopError> {
    Margin::of(&runs(model, words, phases, draws, sigma_v, jobs)?)
}

// Share of the CI record's runs below the limit, as `cotilo size` and the study count it
pub fn share_below(model: &Loop, sigma_v: f64, jobs: usize) -> Result<f64, LoopError> {
    Ok(margin(model, SHARE_WORDS, SHARE_PHASES, SHARE_DRAWS, sigma_v, jobs)?.below_share)
}

// Chance that a landing fails Row 1 at one corner or more, from each corner's share
pub fn landing_fail_chance(shares: &[f64]) -> f64 {
    1.0 - shares.iter().map(|share| 1.0 - share).product::<f64>()
}

// ------------------------------------------------------------------------------
// Searches
// ------------------------------------------------------------------------------

// Largest scale in (0, top] at which `fits` holds, by bisection from the top; the SNDR is not
// smooth in the scale, so the answer is one boundary where `fits` changes
pub fn largest_scale(fits: &dyn Fn(f64) -> Result<bool, LoopError>, top: f64, bisections: usize) -> Result<f64, LoopError> {
    if fits(top)? {
        return Ok(top);
    }
    let (mut low, mut high) = (0.0, top);
    for _ in 0..bisections {
        let middle = 0.5 * (low + high);
        if fits(middle)? {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(low)
}

// Largest x of a rising list whose every x up to it keeps y within `loss` of the first y
pub fn largest_within(points: &[(f64, f64)], loss: f64) -> Option<f64> {
    let (_, first) = *points.first()?;
    let mut largest = None;
    for &(x, y) in points {
        if y.is_nan() || y < first - loss {
            break;
        }
        largest = Some(x);
    }
    largest
}

// ------------------------------------------------------------------------------
// Decisions of the sizing
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct DecisionTarget {
    pub condition:     String,
    pub scale:         f64,
    pub share_instant: f64,
    pub share_target:  f64,
    // Times at 1 mV and 300 mV, falling and rising
    pub fall_1mv_s:    f64,
    pub rise_1mv_s:    f64,
    pub fall_300mv_s:  f64,
    pub rise_300mv_s:  f64,
}

// Largest scale of a condition's extracted law at which the CI record's share below the limit
// stays within one point of instant decisions
pub fn decision_target(base: &Base, laws: &[DecisionLaw], condition: &str, vdd_v: f64) -> Result<DecisionTarget, LoopError> {
    let sigma_v = base.offset_sigma_v;
    let instant = share_below(&base.model(vdd_v, Delay::None), sigma_v, base.jobs)?;
    let share_at = |scale: f64| share_below(&base.model(vdd_v, law_delay(laws, condition, "extracted", scale)?), sigma_v, base.jobs);
    // A law so slow that every decision is lost leaves no tone, which counts as a miss.
    let fits = |scale: f64| Ok(share_at(scale).map_or(false, |share| share <= instant + SHARE_STEP + 1e-12));
    let scale = largest_scale(&fits, SCALE_TOP, SCALE_BISECTIONS)?;
    let delay = law_delay(laws, condition, "extracted", scale)?;
    let time = |dv_v: f64, sense: Sense| -> Result<f64, LoopError> {
        match &delay {
            Delay::Law { law, form, scale } => law.td_s_in(dv_v, sense, *form).map(|td| scale * td).map_err(LoopError::Setting),
            _ => unreachable!("law_delay gives a law"),
        }
    };
    Ok(DecisionTarget {
        condition: condition.to_string(),
        scale,
        share_instant: instant,
        share_target: share_at(scale)?,
        fall_1mv_s: time(1e-3, Sense::Fall)?,
        rise_1mv_s: time(1e-3, Sense::Rise)?,
        fall_300mv_s: time(0.3, Sense::Fall)?,
        rise_300mv_s: time(0.3, Sense::Rise)?,
    })
}

// Median SNDR against the spacing error, at 1,024 words over every odd prime bin, 2 tone
// phases and 4 offset draws
pub const SPACING_WORDS:  usize = 1024;
pub const SPACING_PHASES: usize = 2;
pub const SPACING_DRAWS:  usize = 4;

pub fn spacing_sweep(model: &Loop, errors: &[f64], sigma_v: f64, jobs: usize) -> Result<Vec<(f64, Margin)>, LoopError> {
    let mut rows = Vec::new();
    for &error in errors {
        let trial = Loop { widths: r#loop::spacing_widths(model.paths, error)?, ..model.clone() };
        rows.push((error, margin(&trial, SPACING_WORDS, SPACING_PHASES, SPACING_DRAWS, sigma_v, jobs)?));
    }
    Ok(rows)
}

pub fn spacing_tolerance(rows: &[(f64, Margin)]) -> Option<f64> {
    let medians: Vec<(f64, f64)> = rows.iter().map(|(error, m)| (*error, m.median_db)).collect();
    largest_within(&medians, SPACING_LOSS_DB)
}

// ------------------------------------------------------------------------------
// Study
// ------------------------------------------------------------------------------

pub const STUDY_SCALES: [f64; 4] = [1.0, 0.8, 0.7, 0.6];
pub const STUDY_TIMINGS: [Feedback; 2] =
    [Feedback::ReturnToZero { delay: 2, width: 1 }, Feedback::ReturnToZero { delay: 3, width: 1 }];
// Spans of the ordered steps from the first path to the last, as fractions of the swing
pub const STEP_SPANS: [f64; 3] = [0.0, 0.05, 0.1];

fn row(margin: &Margin) -> String {
    format!(
        "{:.1} | {:.1} | {:.1} | {:.1} % | {:.2} % | {}",
        margin.median_db,
        margin.percentile2_db,
        margin.least_db,
        100.0 * margin.below_share,
        100.0 * margin.unsettled_share,
        margin.runs
    )
}

const HEADER: &str = "median (dB) | 2nd percentile (dB) | least (dB) | below 35 dB | unsettled | runs";

// Tables of the margin study, with each timing at the RC that its swing asks
pub fn report(base: &Base, target_swing_v: f64, laws: &[DecisionLaw], chosen: Feedback, progress: &dyn Fn(&str)) -> Result<String, LoopError> {
    let mut out = String::new();
    let slow = study::condition("ss_m40")?;
    let mut rcs = Vec::new();
    for feedback in STUDY_TIMINGS {
        progress(&format!("margin: RC of {}", feedback.name()));
        // The rule of `cotilo size`: the swing at the slowest crossing with the extracted law
        let trial = Base { feedback, steps_v: Vec::new(), ..base.clone() };
        let model = trial.model(slow.vdd_v, law_delay(laws, slow.name, "extracted", 1.0)?);
        let bin = study::tone_bin(base.paths, SWING_WORDS, base.osr)?;
        let choice = study::rc_for_swing(&model, bin, SWING_WORDS, SWING_PHASES, target_swing_v, base.jobs)?;
        rcs.push((feedback, choice.rc_s));
    }
    let _ = writeln!(out, "### RC of each timing\n");
    let _ = writeln!(out, "| timing | RC (ns) |\n|---|---|");
    for (feedback, rc_s) in &rcs {
        let _ = writeln!(out, "| {} | {:.2} |", feedback.name(), rc_s * 1e9);
    }

    let stepped = |feedback: Feedback, rc_s: f64, span: f64| Base {
        feedback,
        rc_s,
        steps_v: r#loop::ordered_steps_v(base.paths, span * target_swing_v),
        ..base.clone()
    };

    // CI record over the whole grid
    let _ = writeln!(
        out,
        "\n### {SHARE_WORDS} words\n\nEvery odd prime bin of B, {SHARE_PHASES} tone phases and {SHARE_DRAWS} draws of \
         offsets of {:.2} mV sigma a point. Steps rise evenly from the first path to the last over the span given, as \
         a fraction of the swing ({:.0} mV).\n",
        base.offset_sigma_v * 1e3,
        target_swing_v * 1e3
    );
    let _ = writeln!(out, "| timing | condition | law scale | step span | {HEADER} |\n|---|---|---|---|---|---|---|---|---|---|");
    for (feedback, rc_s) in &rcs {
        for condition in CONDITIONS {
            progress(&format!("margin: {} at {}", feedback.name(), condition.name));
            for scale in STUDY_SCALES {
                for span in STEP_SPANS {
                    let trial = stepped(*feedback, *rc_s, span);
                    let model = trial.model(condition.vdd_v, law_delay(laws, condition.name, "extracted", scale)?);
                    let margin = margin(&model, SHARE_WORDS, SHARE_PHASES, SHARE_DRAWS, base.offset_sigma_v, base.jobs)?;
                    let _ = writeln!(out, "| {} | {} | {scale} | {span} | {} |", feedback.name(), condition.name, row(&margin));
                }
            }
        }
    }

    // Longer records at the extracted law as measured
    let _ = writeln!(out, "\n### Longer records, extracted law as measured\n");
    let _ = writeln!(out, "| timing | condition | step span | words | {HEADER} |\n|---|---|---|---|---|---|---|---|---|---|");
    for (feedback, rc_s) in &rcs {
        for condition in CONDITIONS {
            progress(&format!("margin: long records of {} at {}", feedback.name(), condition.name));
            for span in STEP_SPANS {
                let trial = stepped(*feedback, *rc_s, span);
                let model = trial.model(condition.vdd_v, law_delay(laws, condition.name, "extracted", 1.0)?);
                for words in [1024, 2048] {
                    let margin = margin(&model, words, SHARE_PHASES, SHARE_DRAWS, base.offset_sigma_v, base.jobs)?;
                    let _ = writeln!(out, "| {} | {} | {span} | {words} | {} |", feedback.name(), condition.name, row(&margin));
                }
            }
        }
    }

    // Amplifier at the CI record, the timing chosen
    let (_, chosen_rc) = rcs.iter().find(|(f, _)| *f == chosen).copied().ok_or_else(|| {
        LoopError::Setting(format!("the chosen timing {} is not one of the study's", chosen.name()))
    })?;
    progress("margin: amplifier");
    let _ = writeln!(
        out,
        "\n### Amplifier, {} at ss_m40, {SHARE_WORDS} words\n\nThe runs of the {SHARE_WORDS}-word table, with the \
         extracted law as measured and no steps, against the amplifier's DC gain and unity-gain frequency.\n",
        chosen.name()
    );
    let _ = writeln!(out, "| DC gain | unity-gain frequency (MHz) | {HEADER} |\n|---|---|---|---|---|---|---|---|");
    let amplifiers: [Option<(f64, f64)>; 6] =
        [Some((100.0, 500.0)), Some((100.0, 2000.0)), Some((1000.0, 500.0)), Some((1000.0, 2000.0)), Some((1e5, 500.0)), None];
    for amplifier in amplifiers {
        let trial = Base {
            feedback: chosen,
            rc_s: chosen_rc,
            amplifier: amplifier.map(|(dc_gain, unity_mhz)| r#loop::Amplifier { dc_gain, unity_hz: unity_mhz * 1e6 }),
            ..base.clone()
        };
        let model = trial.model(slow.vdd_v, law_delay(laws, slow.name, "extracted", 1.0)?);
        let margin = margin(&model, SHARE_WORDS, SHARE_PHASES, SHARE_DRAWS, base.offset_sigma_v, base.jobs)?;
        let (gain, unity) = amplifier.map_or(("ideal".to_string(), "ideal".to_string()), |(g, u)| (g.to_string(), u.to_string()));
        let _ = writeln!(out, "| {gain} | {unity} | {} |", row(&margin));
    }

    // Phase spacing at the chosen timing
    progress("margin: phase spacing");
    let trial = Base { feedback: chosen, rc_s: chosen_rc, ..base.clone() };
    let model = trial.model(slow.vdd_v, law_delay(laws, slow.name, "extracted", 1.0)?);
    let rows = spacing_sweep(&model, &SPACING_ERRORS, base.offset_sigma_v, base.jobs)?;
    let _ = writeln!(
        out,
        "\n### Phase spacing, {} at ss_m40\n\nOne interval of each half period long by the error and the other three \
         short by a third of it each; {SPACING_WORDS} words, every odd prime bin, {SPACING_PHASES} tone phases and \
         {SPACING_DRAWS} offset draws a point.\n",
        chosen.name()
    );
    let interval_ps = 1e12 / (base.fs_hz * base.paths as f64);
    let _ = writeln!(out, "| spacing error (ps) | long pulse charge | {HEADER} |\n|---|---|---|---|---|---|---|---|");
    for (error, margin) in &rows {
        let _ = writeln!(out, "| {:.1} | {:+.2} % | {} |", error * interval_ps, 100.0 * error, row(margin));
    }
    match spacing_tolerance(&rows) {
        Some(error) => {
            let _ = writeln!(out, "\nLargest error within {SPACING_LOSS_DB} dB of equal spacing: {:.1} ps.", error * interval_ps);
        }
        None => {
            let _ = writeln!(out, "\nNo error of the list stays within {SPACING_LOSS_DB} dB of equal spacing.");
        }
    }
    Ok(out)
}
