// ==============================================================================
// study.rs  Loop runs over tone bins and phases
// ==============================================================================

use std::f64::consts::PI;
use std::sync::Mutex;

use super::r#loop::{
    Amplifier, Comparators, Delay, Feedback, LateReading, Loop, LoopError, Outcome, Tone, SETTLE_WORDS, SUBSTEPS,
};
use super::decision::{self, DecisionLaw, Form, Sense};
use crate::post::{fft, PostError};

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub bin:         usize,
    pub phase:       usize,
    pub sndr_db:     f64,
    pub sum_sndr_db: f64,
    pub swing_v:     f64,
    pub vint_max_v:  f64,
    pub vint_min_v:  f64,
    pub recorded:    usize,
    pub dropped:     usize,
    pub unsettled:   usize,
    pub clipped:     usize,
    pub td_median_s: f64,
    pub td_max_s:    f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Summary {
    pub count:  usize,
    pub median: f64,
    pub mean:   f64,
    pub sigma:  f64,
    pub worst:  f64,
    pub best:   f64,
}

impl Summary {
    pub fn of(values: &[f64]) -> Option<Summary> {
        if values.is_empty() || values.iter().any(|v| v.is_nan()) {
            return None;
        }
        let mut sorted = values.to_vec();
        sorted.sort_by(f64::total_cmp);
        let count = sorted.len();
        let median = if count % 2 == 1 {
            sorted[count / 2]
        } else {
            0.5 * (sorted[count / 2 - 1] + sorted[count / 2])
        };
        let mean = sorted.iter().sum::<f64>() / count as f64;
        let sigma = if count > 1 {
            (sorted.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (count - 1) as f64).sqrt()
        } else {
            0.0
        };
        Some(Summary { count, median, mean, sigma, worst: sorted[0], best: sorted[count - 1] })
    }
}

// Odd primes up to the band edge; 2 is left out because its harmonics land on even bins
pub fn odd_prime_bins(band: usize) -> Vec<usize> {
    (3..=band).filter(|&n| n % 2 == 1 && (3..).step_by(2).take_while(|d| d * d <= n).all(|d| n % d != 0)).collect()
}

pub fn phase_rad(phase: usize, phases: usize) -> f64 {
    2.0 * PI * phase as f64 / phases as f64
}

pub fn median_of(values: &[f64]) -> f64 {
    Summary::of(values).map_or(f64::NAN, |summary| summary.median)
}

pub fn run_point(model: &Loop, bin: usize, phase: usize, phases: usize, words: usize, level_dbfs: f64) -> Result<Point, LoopError> {
    let tone = Tone { level_dbfs, ..Tone::new(bin, words, phase_rad(phase, phases)) };
    let outcome = model.run(&tone, false)?;
    let sndr_db = fft::bitstream_sndr_db(&outcome.words, bin, model.osr)
        .map_err(|e| spectrum_failure(model, &outcome, bin, words, e))?;
    let sum_sndr_db = fft::sum_sndr_db(&outcome.words, bin, model.osr)
        .map_err(|e| spectrum_failure(model, &outcome, bin, words, e))?;
    let mut td = outcome.td_s.clone();
    td.sort_by(f64::total_cmp);
    Ok(Point {
        bin,
        phase,
        sndr_db,
        sum_sndr_db,
        swing_v: outcome.swing_v,
        vint_max_v: outcome.vint_max_v,
        vint_min_v: outcome.vint_min_v,
        recorded: outcome.recorded,
        dropped: outcome.dropped,
        unsettled: outcome.unsettled,
        clipped: outcome.clipped,
        td_median_s: if td.is_empty() { 0.0 } else { td[td.len() / 2] },
        td_max_s: td.last().copied().unwrap_or(0.0),
    })
}

// A spectrum that fails is explained by the decisions that missed their edges, or else by a
// record shorter than the tone rule's, whose bits can repeat exactly
fn spectrum_failure(model: &Loop, outcome: &Outcome, bin: usize, words: usize, error: PostError) -> LoopError {
    let missed = outcome.dropped + outcome.unsettled;
    if missed > 0 {
        return LoopError::Missed {
            missed,
            recorded: outcome.recorded,
            dropped: outcome.dropped,
            unsettled: outcome.unsettled,
            high_ns: 0.5e9 / model.fs_hz,
            cause: error.to_string(),
        };
    }
    if let PostError::NoNoise { .. } = error {
        if let Some(least_words) = least_rule_words(model.paths, model.osr).filter(|&least| least > words) {
            return LoopError::Repeating { bin, words, least_words };
        }
    }
    LoopError::Setting(error.to_string())
}

// Longest record, tone phases and runs of a sweep. A record of 65,536 words is 32 times the
// long form of the crossings run.
pub const MAX_WORDS:  usize = 65536;
pub const MAX_PHASES: usize = 4096;
pub const MAX_RUNS:   usize = 65536;

// Every (bin, phase) of the sweep at -6 dBFS, spread over `jobs` threads, in a fixed order
pub fn sweep(model: &Loop, bins: &[usize], phases: usize, words: usize, jobs: usize) -> Result<Vec<Point>, LoopError> {
    sweep_at(model, bins, phases, words, Tone::new(1, words, 0.0).level_dbfs, jobs)
}

pub fn sweep_at(
    model: &Loop,
    bins: &[usize],
    phases: usize,
    words: usize,
    level_dbfs: f64,
    jobs: usize,
) -> Result<Vec<Point>, LoopError> {
    if phases > MAX_PHASES || bins.len().saturating_mul(phases) > MAX_RUNS {
        return Err(LoopError::Setting(format!(
            "{} bins of {phases} tone phases: a sweep runs at most {MAX_PHASES} tone phases and at most \
             {MAX_RUNS} runs",
            bins.len()
        )));
    }
    let cases: Vec<(usize, usize)> =
        bins.iter().flat_map(|&bin| (0..phases).map(move |phase| (bin, phase))).collect();
    let results: Mutex<Vec<Option<Result<Point, LoopError>>>> = Mutex::new(vec![None; cases.len()]);
    let next = Mutex::new(0usize);
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(cases.len().max(1)) {
            scope.spawn(|| loop {
                let index = {
                    let mut next = next.lock().unwrap();
                    let index = *next;
                    *next += 1;
                    index
                };
                let Some(&(bin, phase)) = cases.get(index) else { break };
                let point = run_point(model, bin, phase, phases, words, level_dbfs);
                results.lock().unwrap()[index] = Some(point);
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|point| point.expect("every case runs")).collect()
}

// ------------------------------------------------------------------------------
// Tone rule
// ------------------------------------------------------------------------------

// Fewest words whose B holds a bin for the tone rule
pub fn least_rule_words(paths: usize, osr: usize) -> Option<usize> {
    if paths < 1 || osr < 1 {
        return None;
    }
    (1..=MAX_WORDS).find(|&words| tone_bin(paths, words, osr).is_ok())
}

// Fewest words whose B holds the bin
pub fn least_words_for_bin(paths: usize, osr: usize, bin: usize) -> usize {
    (bin * 2 * osr).div_ceil(paths.max(1))
}

// The largest odd prime bin at or below a third of B, so that the second and third
// harmonics of the tone fall inside B and count as distortion
pub fn tone_bin(paths: usize, words: usize, osr: usize) -> Result<usize, LoopError> {
    if paths < 1 || osr < 1 {
        return Err(LoopError::Setting("the tone rule needs at least one path and an OSR of 1".into()));
    }
    let band = paths * words / (2 * osr);
    odd_prime_bins(band / 3).last().copied().ok_or_else(|| {
        LoopError::Setting(format!(
            "{words} words leave {band} bins in B, too few for an odd prime tone at or below B/3"
        ))
    })
}

// ------------------------------------------------------------------------------
// RC from the swing
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct RcChoice {
    pub rc_s:       f64,
    pub swing_v:    f64,
    pub iterations: usize,
}

// The largest peak-to-peak swing over the tone's phases scales about as 1/RC; comparator delay
// and offsets bend that, so the RC is corrected until the swing lands within 1 % of the target.
pub fn rc_for_swing(
    model: &Loop,
    bin: usize,
    words: usize,
    phases: usize,
    target_v: f64,
    jobs: usize,
) -> Result<RcChoice, LoopError> {
    if !(target_v > 0.0 && target_v.is_finite()) {
        return Err(LoopError::Setting(format!("target swing {target_v} V must be positive")));
    }
    let swing_at = |rc_s: f64| -> Result<f64, LoopError> {
        let trial = Loop { cint_f: rc_s / model.r_ohm, ..model.clone() };
        let points = sweep(&trial, &[bin], phases, words, jobs)?;
        Ok(points.iter().map(|p| p.swing_v).fold(0.0, f64::max))
    };
    let mut rc_s = model.rc_s();
    let mut swing_v = swing_at(rc_s)?;
    for iteration in 1..=8 {
        if (swing_v / target_v - 1.0).abs() < 0.01 {
            return Ok(RcChoice { rc_s, swing_v, iterations: iteration - 1 });
        }
        rc_s *= swing_v / target_v;
        swing_v = swing_at(rc_s)?;
    }
    if (swing_v / target_v - 1.0).abs() < 0.01 {
        Ok(RcChoice { rc_s, swing_v, iterations: 8 })
    } else {
        Err(LoopError::Setting(format!(
            "RC did not settle on a swing of {:.1} mV in 8 steps (last {:.1} mV at {:.3} ns)",
            target_v * 1e3, swing_v * 1e3, rc_s * 1e9
        )))
    }
}

// ------------------------------------------------------------------------------
// Study conditions
// ------------------------------------------------------------------------------

// Conditions of the decision-time laws: the corners of the specification and the slowest
// crossing, ss at 1.0 V and -40 C
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Condition {
    pub name:   &'static str,
    pub vdd_v:  f64,
    pub temp_c: f64,
}

pub const CONDITIONS: [Condition; 4] = [
    Condition { name: "tt",     vdd_v: 1.2, temp_c: 27.0 },
    Condition { name: "ss",     vdd_v: 1.0, temp_c: 125.0 },
    Condition { name: "ff",     vdd_v: 1.4, temp_c: -40.0 },
    Condition { name: "ss_m40", vdd_v: 1.0, temp_c: -40.0 },
];

pub fn condition(name: &str) -> Result<Condition, LoopError> {
    CONDITIONS.iter().copied().find(|c| c.name == name).ok_or_else(|| {
        LoopError::Setting(format!("no study condition {name:?}; known are tt, ss, ff and ss_m40"))
    })
}

// Per-path offsets of one draw, in volts
pub fn offsets_v(paths: usize, sigma_v: f64, seed: u64) -> Vec<f64> {
    let mut random = super::r#loop::Random::new(seed.wrapping_mul(0x9e37_79b9).wrapping_add(17));
    (0..paths).map(|_| sigma_v * random.gauss()).collect()
}

pub fn summary_of(points: &[Point]) -> Result<(Summary, Summary), LoopError> {
    let sndr: Vec<f64> = points.iter().map(|p| p.sndr_db).collect();
    let swing: Vec<f64> = points.iter().map(|p| p.swing_v).collect();
    match (Summary::of(&sndr), Summary::of(&swing)) {
        (Some(sndr), Some(swing)) => Ok((sndr, swing)),
        _ => Err(LoopError::Setting("a sweep gave no figure".into())),
    }
}

// ------------------------------------------------------------------------------
// Study report
// ------------------------------------------------------------------------------

// What the study holds fixed: the design's loop and the assumed amplifier
#[derive(Debug, Clone, PartialEq)]
pub struct Base {
    pub paths:         usize,
    pub fs_hz:         f64,
    pub osr:           usize,
    pub r_ohm:         f64,
    pub rc_s:          f64,
    pub feedback:      Feedback,
    pub amplifier:     Option<Amplifier>,
    pub headroom_v:    f64,
    pub offset_sigma_v: f64,
    pub steps_v:       Vec<f64>,
    pub late:          LateReading,
    pub widths:        Vec<f64>,
    pub words:         usize,
    pub phases:        usize,
    pub jobs:          usize,
}

impl Base {
    pub fn model(&self, vdd_v: f64, delay: Delay) -> Loop {
        Loop {
            paths:       self.paths,
            fs_hz:       self.fs_hz,
            osr:         self.osr,
            vdd_v,
            r_ohm:       self.r_ohm,
            cint_f:      self.rc_s / self.r_ohm,
            feedback:    self.feedback,
            amplifier:   self.amplifier,
            range_v:     Some((self.headroom_v, vdd_v - self.headroom_v)),
            comparators: Comparators {
                delay,
                steps_v: self.steps_v.clone(),
                late: self.late,
                ..Comparators::ideal()
            },
            substeps:    SUBSTEPS,
            widths:      self.widths.clone(),
        }
    }

    pub fn rule_bin(&self, words: usize) -> Result<usize, LoopError> {
        tone_bin(self.paths, words, self.osr)
    }

    // SNDR and swing at the tone rule over the tone's phases, with offset draws if asked
    pub fn at_rule(&self, model: &Loop, words: usize, draws: usize) -> Result<(Summary, Summary), LoopError> {
        let bin = self.rule_bin(words)?;
        let mut points = Vec::new();
        for draw in 0..draws.max(1) {
            let mut trial = model.clone();
            if draws > 0 {
                trial.comparators.offsets_v = offsets_v(self.paths, self.offset_sigma_v, draw as u64 + 1);
            }
            points.extend(sweep(&trial, &[bin], self.phases, words, self.jobs)?);
        }
        summary_of(&points)
    }
}

// The law of a condition and netlist in its log fit, or in its measured form where the fit
// is poor in either sense (the latch floor)
pub fn law_delay(laws: &[DecisionLaw], condition: &str, netlist: &str, scale: f64) -> Result<Delay, LoopError> {
    let law = decision::find(laws, condition, netlist).map_err(LoopError::Setting)?;
    let poor = Sense::BOTH.iter().any(|&sense| law.fit_is_poor(sense));
    let form = if poor { Form::Measured } else { Form::LogFit };
    Ok(Delay::Law { law: law.clone(), form, scale })
}

fn cell(summary: &Summary) -> String {
    format!("{:.1} / {:.1}", summary.median, summary.worst)
}

fn timings() -> Vec<Feedback> {
    let mut list = vec![Feedback::Held];
    list.extend((1..=4).map(|delay| Feedback::Retimed { delay }));
    list.extend((1..=4).map(|delay| Feedback::ReturnToZero { delay, width: 1 }));
    list.extend((2..=3).map(|delay| Feedback::ReturnToZero { delay, width: 2 }));
    list
}

// RC of a timing at a supply that gives the target swing with instant decisions
pub fn rc_of_timing(base: &Base, feedback: Feedback, vdd_v: f64, target_v: f64) -> Result<f64, LoopError> {
    let trial = Base { feedback, ..base.clone() };
    let model = trial.model(vdd_v, Delay::None);
    let bin = trial.rule_bin(base.words)?;
    Ok(rc_for_swing(&model, bin, base.words, base.phases, target_v, base.jobs)?.rc_s)
}

pub struct Study {
    pub text:         String,
    pub needed_scale: Vec<(String, f64)>,
}

// Every table of the loop study, in the order of its document
pub fn report(base: &Base, target_swing_v: f64, laws: &[DecisionLaw], progress: &dyn Fn(&str)) -> Result<Study, LoopError> {
    use std::fmt::Write as _;
    let mut out = String::new();
    let words = base.words;
    let bins_all = odd_prime_bins(base.paths * words / (2 * base.osr));
    let ideal = Base { amplifier: None, headroom_v: 0.0, feedback: Feedback::Held, ..base.clone() };
    let unclipped = |model: Loop| Loop { range_v: None, ..model };

    // Reproduction
    progress("study: reproduction of the first loop study");
    let _ = writeln!(out, "### Reproduction\n");
    let _ = writeln!(out, "| case | SNDR median / least (dB) | runs |\n|---|---|---|");
    let cases: Vec<(&str, Loop)> = vec![
        ("held, no delay", unclipped(ideal.model(1.2, Delay::None))),
        ("held, one interval (2.5 ns)", unclipped(ideal.model(1.2, Delay::Fixed { td_s: 2.5e-9 }))),
        ("held, two intervals (5 ns)", unclipped(ideal.model(1.2, Delay::Fixed { td_s: 5e-9 }))),
        ("one path at K fs", Loop { paths: 1, fs_hz: base.fs_hz * base.paths as f64, ..unclipped(ideal.model(1.2, Delay::None)) }),
        ("return to zero, one interval, no delay",
         unclipped(Base { feedback: Feedback::ReturnToZero { delay: 0, width: 1 }, ..ideal.clone() }.model(1.2, Delay::None))),
        ("return to zero, one interval from two intervals late",
         unclipped(Base { feedback: Feedback::ReturnToZero { delay: 2, width: 1 }, ..ideal.clone() }.model(1.2, Delay::None))),
        ("return to zero, one interval from three intervals late",
         unclipped(Base { feedback: Feedback::ReturnToZero { delay: 3, width: 1 }, ..ideal.clone() }.model(1.2, Delay::None))),
        ("held, retimed three intervals late",
         unclipped(Base { feedback: Feedback::Retimed { delay: 3 }, ..ideal.clone() }.model(1.2, Delay::None))),
    ];
    for (name, model) in cases {
        let bins = odd_prime_bins(model.band_bins(words));
        let points = sweep(&model, &bins, 8, words, base.jobs)?;
        let (sndr, _) = summary_of(&points)?;
        let _ = writeln!(out, "| {name} | {} | {} |", cell(&sndr), sndr.count);
    }

    // Feasibility at the slowest crossing
    progress("study: feasibility at ss, 1.0 V, -40 C");
    let slow = condition("ss_m40")?;
    let _ = writeln!(out, "\n### Feasibility at ss, 1.0 V, -40 C\n");
    let _ = writeln!(out, "| timing | RC (ns) | no delay | latch floor | schematic | extracted | extracted, unsettled a decision |\n|---|---|---|---|---|---|---|");
    for feedback in timings() {
        let rc_s = rc_of_timing(base, feedback, slow.vdd_v, target_swing_v)?;
        let trial = Base { feedback, rc_s, ..base.clone() };
        let mut row = format!("| {} | {:.2} |", feedback.name(), rc_s * 1e9);
        let (none, _) = trial.at_rule(&trial.model(slow.vdd_v, Delay::None), words, 0)?;
        let _ = write!(row, " {} |", cell(&none));
        let mut unsettled = 0.0;
        for netlist in ["latch_floor", "schematic", "extracted"] {
            let model = trial.model(slow.vdd_v, law_delay(laws, slow.name, netlist, 1.0)?);
            let (sndr, _) = trial.at_rule(&model, words, 0)?;
            let _ = write!(row, " {} |", cell(&sndr));
            if netlist == "extracted" {
                let bin = trial.rule_bin(words)?;
                let points = sweep(&model, &[bin], trial.phases, words, trial.jobs)?;
                let counted: usize = points.iter().map(|p| p.unsettled + p.dropped).sum();
                unsettled = counted as f64 / (points.len() * words * trial.paths) as f64;
            }
        }
        let _ = writeln!(out, "{row} {:.4} |", unsettled);
    }

    // Fixed decision time
    progress("study: SNDR against a fixed decision time");
    let _ = writeln!(out, "\n### SNDR against a fixed decision time, tt supply\n");
    let delays_ns = [0.0, 1.25, 2.5, 3.75, 5.0, 6.25, 7.5];
    let _ = write!(out, "| timing |");
    for td in delays_ns {
        let _ = write!(out, " {td} ns |");
    }
    let _ = writeln!(out, "\n|---|{}", "---|".repeat(delays_ns.len()));
    for feedback in [Feedback::Held, Feedback::Retimed { delay: 2 }, Feedback::ReturnToZero { delay: 2, width: 1 }, Feedback::ReturnToZero { delay: 3, width: 1 }] {
        let rc_s = rc_of_timing(base, feedback, 1.2, target_swing_v)?;
        let trial = Base { feedback, rc_s, ..base.clone() };
        let mut row = format!("| {} |", feedback.name());
        for td in delays_ns {
            let (sndr, _) = trial.at_rule(&trial.model(1.2, Delay::Fixed { td_s: td * 1e-9 }), words, 0)?;
            let _ = write!(row, " {} |", cell(&sndr));
        }
        let _ = writeln!(out, "{row}");
    }

    // RC with clipping and offsets at the slowest crossing
    progress("study: RC, clipping and offsets");
    let chosen_rc = rc_of_timing(base, base.feedback, slow.vdd_v, target_swing_v)?;
    let chosen = Base { rc_s: chosen_rc, ..base.clone() };
    let slow_delay = law_delay(laws, slow.name, "extracted", 1.0)?;
    let _ = writeln!(out, "\n### RC at ss, 1.0 V, -40 C, timing {}, extracted law\n", base.feedback.name());
    let _ = writeln!(out, "| RC (ns) | swing, largest (mV) | no offsets | offsets of {:.1} mV sigma, 4 draws |\n|---|---|---|---|", base.offset_sigma_v * 1e3);
    for factor in [0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0] {
        let trial = Base { rc_s: chosen_rc * factor, ..base.clone() };
        let model = trial.model(slow.vdd_v, slow_delay.clone());
        let (plain, swing) = trial.at_rule(&model, words, 0)?;
        let (offset, _) = trial.at_rule(&model, words, 4)?;
        let _ = writeln!(out, "| {:.2} | {:.0} | {} | {} |", trial.rc_s * 1e9, swing.best * 1e3, cell(&plain), cell(&offset));
    }

    // Offsets and noise
    progress("study: offsets and noise");
    let _ = writeln!(out, "\n### Offsets and noise at ss, 1.0 V, -40 C, RC {:.2} ns\n", chosen_rc * 1e9);
    let _ = writeln!(out, "| offset sigma (mV) | SNDR, 4 draws |\n|---|---|");
    for sigma_mv in [0.0, 2.0, 4.0, 6.0, 10.0, 20.0] {
        let trial = Base { offset_sigma_v: sigma_mv * 1e-3, ..chosen.clone() };
        let (sndr, _) = trial.at_rule(&trial.model(slow.vdd_v, slow_delay.clone()), words, if sigma_mv > 0.0 { 4 } else { 0 })?;
        let _ = writeln!(out, "| {sigma_mv} | {} |", cell(&sndr));
    }
    let _ = writeln!(out, "\n| input noise (mV rms) | SNDR |\n|---|---|");
    for noise_mv in [0.0, 0.3, 1.0, 3.0] {
        let mut model = chosen.model(slow.vdd_v, slow_delay.clone());
        model.comparators.noise_v = noise_mv * 1e-3;
        let (sndr, _) = chosen.at_rule(&model, words, 0)?;
        let _ = writeln!(out, "| {noise_mv} | {} |", cell(&sndr));
    }

    // Amplifier
    progress("study: amplifier gain and bandwidth");
    let _ = writeln!(out, "\n### Amplifier at ss, 1.0 V, -40 C\n");
    let _ = writeln!(out, "| DC gain | 250 MHz | 500 MHz | 1000 MHz |\n|---|---|---|---|");
    for dc_gain in [30.0, 100.0, 1000.0] {
        let mut row = format!("| {dc_gain} |");
        for unity_mhz in [250.0, 500.0, 1000.0] {
            let trial = Base { amplifier: Some(Amplifier { dc_gain, unity_hz: unity_mhz * 1e6 }), ..chosen.clone() };
            let (sndr, _) = trial.at_rule(&trial.model(slow.vdd_v, slow_delay.clone()), words, 0)?;
            let _ = write!(row, " {} |", cell(&sndr));
        }
        let _ = writeln!(out, "{row}");
    }

    // Record length
    progress("study: record length");
    let trial = Base { phases: base.phases * 4, ..chosen.clone() };
    let lengths = [256usize, 512, 1024, 2048];
    let _ = writeln!(out, "\n### Record length at the tone rule, {} phases\n", trial.phases);
    let _ = write!(out, "| condition |");
    for n in lengths {
        let _ = write!(out, " {n} words: median, sigma (dB), below 35 dB |");
    }
    let _ = writeln!(out, "\n|---|{}", "---|".repeat(lengths.len()));
    let mut per_length: Vec<Vec<(f64, f64, f64)>> = vec![Vec::new(); lengths.len()];
    for condition in CONDITIONS {
        let model = trial.model(condition.vdd_v, law_delay(laws, condition.name, "extracted", 1.0)?);
        let mut row = format!("| {} |", condition.name);
        for (index, n) in lengths.iter().enumerate() {
            let bin = trial.rule_bin(*n)?;
            let points = sweep(&model, &[bin], trial.phases, *n, trial.jobs)?;
            let (sndr, _) = summary_of(&points)?;
            let below = points.iter().filter(|p| p.sndr_db < 35.0).count() as f64 / points.len() as f64;
            per_length[index].push((sndr.median, sndr.sigma, below));
            let _ = write!(row, " {:.1}, {:.2}, {:.0} % |", sndr.median, sndr.sigma, below * 100.0);
        }
        let _ = writeln!(out, "{row}");
    }
    let _ = writeln!(out, "\n| words | largest sigma (dB) | aim, 35 dB + 2.3 sigma | least median (dB) | aim reached | largest share below 35 dB | simulated per corner (us) |\n|---|---|---|---|---|---|---|");
    for (index, n) in lengths.iter().enumerate() {
        let sigma = per_length[index].iter().map(|v| v.1).fold(0.0, f64::max);
        let median = per_length[index].iter().map(|v| v.0).fold(f64::INFINITY, f64::min);
        let below = per_length[index].iter().map(|v| v.2).fold(0.0, f64::max);
        let aim = 35.0 + 2.3 * sigma;
        let simulated_us = (SETTLE_WORDS + n + 1) as f64 / base.fs_hz * 1e6;
        let _ = writeln!(
            out,
            "| {n} | {sigma:.2} | {aim:.1} | {median:.1} | {} | {:.0} % | {simulated_us:.1} |",
            if median >= aim { "yes" } else { "no" },
            below * 100.0
        );
    }

    // Every tone bin
    progress("study: every odd prime bin");
    let _ = writeln!(out, "\n### Every odd prime bin of B, {words} words, 8 phases each\n");
    let _ = writeln!(out, "| condition | all bins median / least | rule bin {} median / least | swing, largest (mV) |\n|---|---|---|---|", chosen.rule_bin(words)?);
    for condition in CONDITIONS {
        let model = chosen.model(condition.vdd_v, law_delay(laws, condition.name, "extracted", 1.0)?);
        let points = sweep(&model, &bins_all, 8, words, base.jobs)?;
        let (all, swing) = summary_of(&points)?;
        let (rule, _) = chosen.at_rule(&model, words, 0)?;
        let _ = writeln!(out, "| {} | {} | {} | {:.0} |", condition.name, cell(&all), cell(&rule), swing.best * 1e3);
    }

    // Decision time that the chosen timing needs
    progress("study: decision time needed");
    let _ = writeln!(out, "\n### Decision time needed\n");
    let _ = writeln!(out, "| condition | SNDR, no delay | largest law scale within 1 dB | extracted td at 1 mV, fall / rise (ns) | needed at 1 mV (ns) |\n|---|---|---|---|---|");
    let mut needed_scale = Vec::new();
    for condition in CONDITIONS {
        let (none, _) = chosen.at_rule(&chosen.model(condition.vdd_v, Delay::None), words, 0)?;
        let extracted = decision::find(laws, condition.name, "extracted").map_err(LoopError::Setting)?;
        let at_1mv = |sense: Sense| extracted.td_s(1e-3, sense).map_err(LoopError::Setting);
        let (fall_s, rise_s) = (at_1mv(Sense::Fall)?, at_1mv(Sense::Rise)?);
        // A law so slow that every decision is lost leaves no tone, which counts as a miss
        let median_at = |scale: f64| -> Result<f64, LoopError> {
            let model = chosen.model(condition.vdd_v, law_delay(laws, condition.name, "extracted", scale)?);
            Ok(chosen.at_rule(&model, words, 0).map_or(f64::NEG_INFINITY, |(sndr, _)| sndr.median))
        };
        let (mut low, mut high) = (0.0f64, 4.0f64);
        if median_at(high)? >= none.median - 1.0 {
            low = high;
        } else {
            for _ in 0..10 {
                let middle = 0.5 * (low + high);
                if median_at(middle)? >= none.median - 1.0 {
                    low = middle;
                } else {
                    high = middle;
                }
            }
        }
        needed_scale.push((condition.name.to_string(), low));
        let _ = writeln!(
            out,
            "| {} | {:.1} | {:.2} | {:.2} / {:.2} | {:.2} / {:.2} |",
            condition.name, none.median, low, fall_s * 1e9, rise_s * 1e9, low * fall_s * 1e9, low * rise_s * 1e9
        );
    }
    Ok(Study { text: out, needed_scale })
}

// ------------------------------------------------------------------------------
// Second simulation
// ------------------------------------------------------------------------------

// Agreement that the loop model must show with the ngspice loop check
pub const CHECK_SNDR_DB:  f64 = 2.0;
pub const CHECK_SWING:    f64 = 0.15;

// One ngspice run of benches/loop_check.sp: its edge record and the figures and
// parameters of its results file
#[derive(Debug, Clone, PartialEq)]
pub struct CheckRun {
    pub name:       String,
    pub record:     crate::post::Record,
    pub figures:    std::collections::HashMap<String, f64>,
    // Edge record of the comparator outputs ahead of the retiming latches, when kept
    pub comparator: Option<crate::post::Record>,
}

impl CheckRun {
    pub fn value(&self, key: &str) -> Result<f64, LoopError> {
        self.figures
            .get(key)
            .copied()
            .ok_or_else(|| LoopError::Setting(format!("{}: no {key} in the results", self.name)))
    }
}

// SPICE number with an optional scale suffix (2.5p, 64k, 1g, 50meg)
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let (digits, scale) = if let Some(stem) = lower.strip_suffix("meg") {
        (stem, 1e6)
    } else {
        match lower.chars().last()? {
            'f' => (&lower[..lower.len() - 1], 1e-15),
            'p' => (&lower[..lower.len() - 1], 1e-12),
            'n' => (&lower[..lower.len() - 1], 1e-9),
            'u' => (&lower[..lower.len() - 1], 1e-6),
            'm' => (&lower[..lower.len() - 1], 1e-3),
            'k' => (&lower[..lower.len() - 1], 1e3),
            'g' => (&lower[..lower.len() - 1], 1e9),
            _ => (lower.as_str(), 1.0),
        }
    };
    digits.parse::<f64>().ok().filter(|v| v.is_finite()).map(|v| v * scale)
}

// Results file: `name = value` lines that the deck printed and the `.param` lines of the deck
pub fn parse_results(file: &str, text: &str) -> Result<std::collections::HashMap<String, f64>, LoopError> {
    let mut figures = std::collections::HashMap::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') || line.starts_with('*') {
            continue;
        }
        let body = line.strip_prefix(".param").unwrap_or(line);
        let garbled = || LoopError::Setting(format!("{file}:{}: cannot read {line:?}", index + 1));
        let (key, value) = body.split_once('=').ok_or_else(garbled)?;
        let value = value.trim();
        // Expressions of the deck are derived values, which the check never reads
        if value.starts_with('{') {
            continue;
        }
        let number = spice_number(value).ok_or_else(garbled)?;
        if figures.insert(key.trim().to_string(), number).is_some() {
            return Err(LoopError::Setting(format!("{file}:{}: {} given twice", index + 1, key.trim())));
        }
    }
    Ok(figures)
}

// Every PREFIX_phaseN.edges with its PREFIX_phaseN.txt
pub fn read_check_runs(prefix: &std::path::Path) -> Result<Vec<CheckRun>, LoopError> {
    let folder = prefix.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(std::path::Path::new("."));
    let stem = prefix.file_name().and_then(|n| n.to_str()).unwrap_or_default().to_string() + "_phase";
    let entries = std::fs::read_dir(folder)
        .map_err(|e| LoopError::Setting(format!("{}: cannot read ({e})", folder.display())))?;
    let mut names: Vec<String> = entries
        .filter_map(|entry| entry.ok()?.file_name().into_string().ok())
        .filter(|name| name.starts_with(&stem) && name.ends_with(".edges") && !name.ends_with(".comp.edges"))
        .collect();
    let phase_of = |name: &String| name[stem.len()..name.len() - ".edges".len()].parse::<u32>().unwrap_or(u32::MAX);
    names.sort_by_key(|name| (phase_of(name), name.clone()));
    if names.is_empty() {
        return Err(LoopError::Setting(format!("no {}N.edges in {}", stem, folder.display())));
    }
    let mut runs = Vec::new();
    for name in names {
        let edges = folder.join(&name);
        let results = edges.with_extension("txt");
        let record = crate::post::Record::read(&edges).map_err(|e| LoopError::Setting(e.to_string()))?;
        let text = crate::files::read_text(&results).map_err(LoopError::Setting)?;
        let figures = parse_results(&results.display().to_string(), &text)?;
        let comparator_path = edges.with_extension("comp.edges");
        let comparator = if comparator_path.exists() {
            Some(crate::post::Record::read(&comparator_path).map_err(|e| LoopError::Setting(e.to_string()))?)
        } else {
            None
        };
        runs.push(CheckRun { name: edges.display().to_string(), record, figures, comparator });
    }
    Ok(runs)
}

// Comparator changes later than the retiming edge `delay` intervals after their phase edge,
// over the recorded words, and the decisions of the record (words x paths). The phase edge of
// path i lies i T/K after the CKO edge that starts its period.
pub fn late_changes(record: &crate::post::Record, delay: u32) -> Result<(usize, usize), LoopError> {
    use crate::post::record::Signal;
    let period = 1.0 / record.fs_hz;
    let interval = period / record.paths as f64;
    let first = record
        .edges
        .iter()
        .find(|edge| edge.signal == Signal::Cko && edge.level && edge.time_s >= record.start_s)
        .map(|edge| edge.time_s)
        .ok_or_else(|| LoopError::Setting("the comparator record holds no rising CKO edge after its start".into()))?;
    let end = first + record.words as f64 * period;
    let limit = f64::from(delay) * interval;
    let mut late = 0;
    for edge in &record.edges {
        let Signal::D(path) = edge.signal else { continue };
        let since = (edge.time_s - first - path as f64 * interval).rem_euclid(period);
        let sampled = edge.time_s - since;
        // A tenth of an interval absorbs the rounding of the printed times.
        if sampled > first - 0.1 * interval && sampled < end - 0.1 * interval && since > limit {
            late += 1;
        }
    }
    Ok((late, record.words * record.paths))
}

#[derive(Debug, Clone, PartialEq)]
pub struct CheckRow {
    pub phase_deg:         f64,
    pub ngspice_sndr_db:   f64,
    pub model_sndr_db:     f64,
    pub ngspice_swing_v:   f64,
    pub model_swing_v:     f64,
    pub ngspice_unsettled: Option<f64>,
    pub model_unsettled:   f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CrossCheck {
    pub runs:            usize,
    pub ngspice_sndr_db: f64,
    pub model_sndr_db:   f64,
    pub ngspice_swing_v: f64,
    pub model_swing_v:   f64,
    pub rows:            Vec<CheckRow>,
}

impl CrossCheck {
    pub fn sndr_error_db(&self) -> f64 {
        self.model_sndr_db - self.ngspice_sndr_db
    }

    pub fn swing_error(&self) -> f64 {
        self.model_swing_v / self.ngspice_swing_v - 1.0
    }

    pub fn passes(&self) -> bool {
        self.sndr_error_db().abs() <= CHECK_SNDR_DB && self.swing_error().abs() <= CHECK_SWING
    }

    // Shares of runs below Row 1's limit, ngspice and model
    pub fn below_shares(&self, limit_db: f64) -> (f64, f64) {
        let count = |pick: fn(&CheckRow) -> f64| self.rows.iter().filter(|row| pick(row) < limit_db).count();
        let runs = self.rows.len() as f64;
        (count(|r| r.ngspice_sndr_db) as f64 / runs, count(|r| r.model_sndr_db) as f64 / runs)
    }

    // Mean unsettled shares, ngspice and model; ngspice's only when every run kept its
    // comparator record
    pub fn unsettled_shares(&self) -> (Option<f64>, f64) {
        let runs = self.rows.len() as f64;
        let ngspice: Option<Vec<f64>> = self.rows.iter().map(|row| row.ngspice_unsettled).collect();
        (
            ngspice.map(|values| values.iter().sum::<f64>() / runs),
            self.rows.iter().map(|row| row.model_unsettled).sum::<f64>() / runs,
        )
    }
}

// The model at each run's tone phase and parameters, against ngspice's SNDR and swing. Every
// run must share one tone, record length and loop. `cint_scale` is for showing that a wrong RC
// fails the check.
pub fn cross_check(runs: &[CheckRun], delay: Delay, cint_scale: f64) -> Result<CrossCheck, LoopError> {
    let first = runs.first().ok_or_else(|| LoopError::Setting("no ngspice runs to compare".into()))?;
    let keys = ["rin_ohm", "rleg_ohm", "cint", "a0", "fun", "threshold_v", "tone_bin", "words"];
    let timing = |run: &CheckRun| ["rz", "delay_phases", "width_phases"].map(|key| run.figures.get(key).copied());
    for run in runs {
        if timing(run) != timing(first) {
            return Err(LoopError::Setting(format!("{}: the feedback timing differs from {}", run.name, first.name)));
        }
    }
    for run in runs {
        for key in keys {
            if run.value(key)? != first.value(key)? {
                return Err(LoopError::Setting(format!("{}: {key} differs from {}", run.name, first.name)));
            }
        }
        if run.comparator.is_some() != first.comparator.is_some() {
            return Err(LoopError::Setting(format!(
                "{}: a comparator record is kept for some runs and not for {}", run.name, first.name)));
        }
    }
    let paths = first.record.paths;
    let r_ohm = first.value("rleg_ohm")? / paths as f64;
    let feedback = match first.figures.get("rz").copied().unwrap_or(0.0) {
        value if value == 0.0 => Feedback::Held,
        _ => Feedback::ReturnToZero {
            delay: first.value("delay_phases")?.round() as u32,
            width: first.value("width_phases")?.round() as u32,
        },
    };
    let expected_rin = r_ohm * feedback.rin_over_r(paths);
    if (first.value("rin_ohm")? / expected_rin - 1.0).abs() > 1e-6 {
        return Err(LoopError::Setting(format!(
            "{}: Rin = {} ohm where the {} timing needs {expected_rin} ohm",
            first.name, first.value("rin_ohm")?, feedback.name())));
    }
    let model = Loop {
        paths,
        fs_hz: first.record.fs_hz,
        osr: first.record.osr,
        vdd_v: 2.0 * first.value("threshold_v")?,
        r_ohm,
        cint_f: first.value("cint")? * cint_scale,
        feedback,
        amplifier: Some(Amplifier { dc_gain: first.value("a0")?, unity_hz: first.value("fun")? }),
        range_v: None,
        comparators: Comparators { delay, ..Comparators::ideal() },
        substeps: SUBSTEPS,
        widths: Vec::new(),
    };

    let mut rows = Vec::new();
    for run in runs {
        let phase_rad = run.value("phase_deg")?.to_radians();
        let tone = Tone::new(run.record.tone_bin, run.record.words, phase_rad);
        let outcome = model.run(&tone, false)?;
        let model_db = fft::bitstream_sndr_db(&outcome.words, tone.bin, model.osr)
            .map_err(|e| LoopError::Setting(e.to_string()))?;
        let figures = fft::analyse(&run.record).map_err(|e| LoopError::Setting(format!("{}: {e}", run.name)))?;
        let ngspice_unsettled = match (&run.comparator, feedback) {
            (Some(record), Feedback::ReturnToZero { delay, .. }) => {
                let (late, decisions) = late_changes(record, delay).map_err(|e| LoopError::Setting(format!("{}: {e}", run.name)))?;
                Some(late as f64 / decisions as f64)
            }
            _ => None,
        };
        rows.push(CheckRow {
            phase_deg: run.value("phase_deg")?,
            ngspice_sndr_db: figures.sndr_db,
            model_sndr_db: model_db,
            ngspice_swing_v: run.value("swing_mv")? * 1e-3,
            model_swing_v: outcome.swing_v,
            ngspice_unsettled,
            model_unsettled: (outcome.unsettled + outcome.dropped) as f64 / outcome.recorded.max(1) as f64,
        });
    }
    let mean = |pick: fn(&CheckRow) -> f64| rows.iter().map(pick).sum::<f64>() / rows.len() as f64;
    Ok(CrossCheck {
        runs: rows.len(),
        ngspice_sndr_db: mean(|r| r.ngspice_sndr_db),
        model_sndr_db: mean(|r| r.model_sndr_db),
        ngspice_swing_v: mean(|r| r.ngspice_swing_v),
        model_swing_v: mean(|r| r.model_swing_v),
        rows,
    })
}
