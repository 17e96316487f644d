// ==============================================================================
// loop.rs  Time-step model of the K-path loop
// ==============================================================================

use std::collections::HashMap;
use std::f64::consts::PI;

use thiserror::Error;

use crate::post::record::{Edge, Record, Signal};
use crate::sizing::decision::{DecisionLaw, Form, Sense};

// ------------------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Error)]
pub enum LoopError {
    #[error("{name} = {value} must be positive and finite")]
    NotPositive { name: &'static str, value: f64 },
    #[error("{0}")]
    Setting(String),
    #[error(
        "{missed} of {recorded} decisions of the record missed their edges ({dropped} came after the \
         clock's high time of {high_ns:.2} ns and were lost, {unsettled} after their retiming edge), so the \
         bits carry no figure: {cause}"
    )]
    Missed { missed: usize, recorded: usize, dropped: usize, unsettled: usize, high_ns: f64, cause: String },
    #[error(
        "no power in B besides the tone bin {bin} of {words} words, so the SNDR would be infinite; a record \
         this short can repeat exactly, and the tone rule finds a bin from {least_words} words"
    )]
    Repeating { bin: usize, words: usize, least_words: usize },
}

fn positive(name: &'static str, value: f64) -> Result<(), LoopError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(LoopError::NotPositive { name, value })
    }
}

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

// When a decision reaches its 8R leg. Delays and widths count phase intervals (T/K).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Feedback {
    Held,
    Retimed { delay: u32 },
    ReturnToZero { delay: u32, width: u32 },
}

impl Feedback {
    pub fn parse(text: &str) -> Result<Feedback, LoopError> {
        let fields: Vec<&str> = text.split(':').collect();
        let number = |field: &str| {
            field.parse::<u32>().map_err(|_| {
                LoopError::Setting(format!("feedback timing {text:?}: {field:?} is not a count of intervals"))
            })
        };
        let timing = match fields.as_slice() {
            ["held"] => Feedback::Held,
            ["retimed", delay] => Feedback::Retimed { delay: number(delay)? },
            ["rz", delay, width] => Feedback::ReturnToZero { delay: number(delay)?, width: number(width)? },
            _ => {
                return Err(LoopError::Setting(format!(
                    "feedback timing {text:?}: give held, retimed:DELAY or rz:DELAY:WIDTH"
                )))
            }
        };
        Ok(timing)
    }

    pub fn name(&self) -> String {
        match self {
            Feedback::Held => "held".into(),
            Feedback::Retimed { delay } => format!("retimed:{delay}"),
            Feedback::ReturnToZero { delay, width } => format!("rz:{delay}:{width}"),
        }
    }

    // What keeps this timing from a loop of `paths` paths, if anything
    pub fn problem(&self, paths: usize) -> Option<String> {
        let paths = paths as u32;
        let fits = match *self {
            Feedback::Held => true,
            Feedback::Retimed { delay } => delay < paths,
            Feedback::ReturnToZero { delay, width } => delay < paths && (1..=paths).contains(&width),
        };
        (!fits).then(|| {
            format!(
                "feedback timing {}: the delay must lie within 0 to {} intervals and the width within 1 to {paths}",
                self.name(),
                paths.saturating_sub(1)
            )
        })
    }

    // Input resistor over R that keeps full scale at VCM plus or minus VDD/2
    pub fn rin_over_r(&self, paths: usize) -> f64 {
        match self {
            Feedback::ReturnToZero { width, .. } => paths as f64 / f64::from(*width),
            _ => 1.0,
        }
    }
}

// Decision time of a comparator: none, one fixed value, or its measured law (designs/comp_law.tsv)
// in one of its forms, times a scale
#[derive(Debug, Clone, PartialEq)]
pub enum Delay {
    None,
    Fixed { td_s: f64 },
    Law { law: DecisionLaw, form: Form, scale: f64 },
}

impl Delay {
    fn td_s(&self, dv_v: f64, rising: bool) -> Result<f64, LoopError> {
        match self {
            Delay::None => Ok(0.0),
            Delay::Fixed { td_s } => Ok(*td_s),
            Delay::Law { law, form, scale } => {
                let sense = if rising { Sense::Rise } else { Sense::Fall };
                law.td_s_in(dv_v, sense, *form).map(|td| scale * td).map_err(LoopError::Setting)
            }
        }
    }
}

// What a retiming latch reads from a comparator whose decision has not arrived at its edge:
// the previous decision, which the set-reset latch holds, or the level that the comparator
// shows while it evaluates when its outputs come from the latch itself
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LateReading {
    Held,
    Reset { level: bool },
}

impl LateReading {
    pub fn parse(text: &str) -> Result<LateReading, LoopError> {
        match text {
            "held" => Ok(LateReading::Held),
            "reset_low" => Ok(LateReading::Reset { level: false }),
            "reset_high" => Ok(LateReading::Reset { level: true }),
            _ => Err(LoopError::Setting(format!(
                "late decision reading {text:?}: give held, reset_low or reset_high"
            ))),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            LateReading::Held => "held",
            LateReading::Reset { level: false } => "reset_low",
            LateReading::Reset { level: true } => "reset_high",
        }
    }
}

// Largest reference step of a comparator, against VCM
pub const MAX_STEP_V: f64 = 0.05;

// Each comparator i compares VINT with VCM + steps_v[i] + offsets_v[i] (no entries: zero)
#[derive(Debug, Clone, PartialEq)]
pub struct Comparators {
    pub delay:     Delay,
    pub offsets_v: Vec<f64>,
    pub steps_v:   Vec<f64>,
    pub noise_v:   f64,
    pub seed:      u64,
    pub late:      LateReading,
}

impl Comparators {
    pub fn ideal() -> Comparators {
        Comparators {
            delay:     Delay::None,
            offsets_v: Vec::new(),
            steps_v:   Vec::new(),
            noise_v:   0.0,
            seed:      1,
            late:      LateReading::Held,
        }
    }
}

// Steps that rise evenly across the paths, from -span/2 at path 0 to +span/2 at the last
pub fn ordered_steps_v(paths: usize, span_v: f64) -> Vec<f64> {
    if span_v == 0.0 || paths < 2 {
        return Vec::new();
    }
    (0..paths).map(|path| span_v * (path as f64 / (paths - 1) as f64 - 0.5)).collect()
}

// Largest spacing error, in intervals. Past half an interval a sampling edge lies nearer its
// neighbour's nominal instant than its own.
pub const MAX_SPACING: f64 = 0.5;

// Phase intervals of one period, in nominal intervals: one interval of every half period
// long by `error` and the other intervals of that half short by an equal share, as a ring
// whose pulse-forming edges are unevenly spaced
pub fn spacing_widths(paths: usize, error: f64) -> Result<Vec<f64>, LoopError> {
    if paths < 4 || paths % 2 != 0 {
        return Err(LoopError::Setting(format!("a spacing error needs an even count of 4 or more paths, got {paths}")));
    }
    if !(error.is_finite() && (0.0..=MAX_SPACING).contains(&error)) {
        return Err(LoopError::Setting(format!(
            "spacing error {error} must lie from 0 to {MAX_SPACING} of an interval")));
    }
    let half = paths / 2;
    if error == 0.0 {
        return Ok(Vec::new());
    }
    Ok((0..paths)
        .map(|interval| if interval % half == 0 { 1.0 + error } else { 1.0 - error / (half - 1) as f64 })
        .collect())
}

// One-pole amplifier: VINT - VCM = -A0 / (1 + s A0 / wu) (SUM - VCM)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Amplifier {
    pub dc_gain:  f64,
    pub unity_hz: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Loop {
    pub paths:       usize,
    pub fs_hz:       f64,
    pub osr:         usize,
    pub vdd_v:       f64,
    pub r_ohm:       f64,
    pub cint_f:      f64,
    pub feedback:    Feedback,
    pub amplifier:   Option<Amplifier>,
    pub range_v:     Option<(f64, f64)>,
    pub comparators: Comparators,
    pub substeps:    u32,
    // Width of each phase interval of a period in nominal intervals T/K, summing to K
    // (no entries: every interval T/K)
    pub widths:      Vec<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tone {
    pub bin:          usize,
    pub words:        usize,
    pub level_dbfs:   f64,
    pub phase_rad:    f64,
    pub settle_words: usize,
}

pub const SETTLE_WORDS: usize = 24;

// Most paths a model runs, the largest planned compile
pub const MAX_PATHS: usize = 16;

// Integration sub-steps a phase interval; halving the step keeps every bit
pub const SUBSTEPS: u32 = 8;

impl Tone {
    pub fn new(bin: usize, words: usize, phase_rad: f64) -> Tone {
        Tone { bin, words, level_dbfs: -6.0, phase_rad, settle_words: SETTLE_WORDS }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub words:       Vec<Vec<bool>>,
    pub swing_v:     f64,
    pub vint_max_v:  f64,
    pub vint_min_v:  f64,
    pub decisions:   usize,
    pub recorded:    usize,
    pub dropped:     usize,
    pub unsettled:   usize,
    pub clipped:     usize,
    pub td_s:        Vec<f64>,
    pub record:      Option<Record>,
}

impl Loop {
    pub fn interval_s(&self) -> f64 {
        1.0 / (self.fs_hz * self.paths as f64)
    }

    pub fn rc_s(&self) -> f64 {
        self.r_ohm * self.cint_f
    }

    pub fn rin_ohm(&self) -> f64 {
        self.r_ohm * self.feedback.rin_over_r(self.paths)
    }

    pub fn check(&self) -> Result<(), LoopError> {
        if !(1..=MAX_PATHS).contains(&self.paths) {
            return Err(LoopError::Setting(format!(
                "K = {} paths; the model runs 1 to {MAX_PATHS} paths", self.paths)));
        }
        positive("fs", self.fs_hz)?;
        positive("VDD", self.vdd_v)?;
        positive("R", self.r_ohm)?;
        positive("Cint", self.cint_f)?;
        if self.osr < 1 {
            return Err(LoopError::Setting("OSR must be at least 1".into()));
        }
        if self.substeps < 1 {
            return Err(LoopError::Setting("at least one sub-step an interval is needed".into()));
        }
        if let Some(problem) = self.feedback.problem(self.paths) {
            return Err(LoopError::Setting(problem));
        }
        if let Some(amplifier) = self.amplifier {
            positive("amplifier DC gain", amplifier.dc_gain)?;
            positive("amplifier unity-gain frequency", amplifier.unity_hz)?;
        }
        if let Some((low, high)) = self.range_v {
            if !(low.is_finite() && high.is_finite() && low < 0.5 * self.vdd_v && high > 0.5 * self.vdd_v) {
                return Err(LoopError::Setting(format!(
                    "output range {low} V to {high} V must hold VCM = {} V", 0.5 * self.vdd_v)));
            }
        }
        let offsets = &self.comparators.offsets_v;
        if !offsets.is_empty() && offsets.len() != self.paths {
            return Err(LoopError::Setting(format!(
                "{} comparator offsets for {} paths", offsets.len(), self.paths)));
        }
        if offsets.iter().any(|v| !v.is_finite()) {
            return Err(LoopError::Setting("a comparator offset is not finite".into()));
        }
        let steps = &self.comparators.steps_v;
        if !steps.is_empty() && steps.len() != self.paths {
            return Err(LoopError::Setting(format!(
                "{} reference steps for {} paths", steps.len(), self.paths)));
        }
        if let Some(step) = steps.iter().find(|v| !v.is_finite()) {
            return Err(LoopError::Setting(format!("reference step {step} V is not finite")));
        }
        if let Some(step) = steps.iter().find(|v| v.abs() > MAX_STEP_V) {
            return Err(LoopError::Setting(format!(
                "reference step {:.1} mV lies outside +/-{:.0} mV", step * 1e3, MAX_STEP_V * 1e3)));
        }
        if !self.widths.is_empty() {
            if self.widths.len() != self.paths {
                return Err(LoopError::Setting(format!(
                    "{} interval widths for {} paths", self.widths.len(), self.paths)));
            }
            if self.widths.iter().any(|w| !(w.is_finite() && *w > 0.0)) {
                return Err(LoopError::Setting("every interval width must be positive and finite".into()));
            }
            let total: f64 = self.widths.iter().sum();
            if (total - self.paths as f64).abs() > 1e-9 * self.paths as f64 {
                return Err(LoopError::Setting(format!(
                    "interval widths sum to {total}, where a period holds {} intervals", self.paths)));
            }
        }
        if let LateReading::Reset { .. } = self.comparators.late {
            // The comparator resets when its clock falls, half a period after sampling.
            let delay = match self.feedback {
                Feedback::Held => None,
                Feedback::Retimed { delay } | Feedback::ReturnToZero { delay, .. } => Some(delay),
            };
            if !delay.is_some_and(|d| 2 * (d as usize) < self.paths) {
                return Err(LoopError::Setting(format!(
                    "a late decision read at the reset level needs a retiming edge before the clock \
                     falls, less than {} intervals after sampling; the timing is {}",
                    self.paths / 2, self.feedback.name())));
            }
        }
        if !(self.comparators.noise_v.is_finite() && self.comparators.noise_v >= 0.0) {
            return Err(LoopError::Setting("the comparator noise must be zero or positive".into()));
        }
        match &self.comparators.delay {
            Delay::None => {}
            Delay::Fixed { td_s } if td_s.is_finite() && *td_s >= 0.0 => {}
            Delay::Fixed { td_s } => {
                return Err(LoopError::Setting(format!("decision time {td_s} s must be zero or positive")))
            }
            Delay::Law { scale, .. } => positive("decision-time scale", *scale)?,
        }
        Ok(())
    }

    pub fn band_bins(&self, words: usize) -> usize {
        self.paths * words / (2 * self.osr)
    }

    fn check_tone(&self, tone: &Tone) -> Result<(), LoopError> {
        if tone.words < 2 {
            return Err(LoopError::Setting(format!("{} words is too short a record", tone.words)));
        }
        let band = self.band_bins(tone.words);
        if tone.bin < 1 || tone.bin > band {
            return Err(LoopError::Setting(format!(
                "tone bin {} lies outside B (bins 1 to {band} of {} words)", tone.bin, tone.words)));
        }
        if !tone.level_dbfs.is_finite() {
            return Err(LoopError::Setting(format!("the tone level must be finite, got {} dBFS", tone.level_dbfs)));
        }
        if tone.level_dbfs > 0.0 {
            return Err(LoopError::Setting(format!("{} dBFS lies above full scale", tone.level_dbfs)));
        }
        if !tone.phase_rad.is_finite() {
            return Err(LoopError::Setting("the tone phase is not finite".into()));
        }
        Ok(())
    }

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------

    pub fn run(&self, tone: &Tone, keep_record: bool) -> Result<Outcome, LoopError> {
        self.check()?;
        self.check_tone(tone)?;
        if keep_record && self.paths % 2 != 0 {
            return Err(LoopError::Setting(format!(
                "a record frames half the paths on each CKO edge, so K = {} must be even", self.paths)));
        }
        let mut state = State::new(self, tone, keep_record);
        let periods = tone.settle_words + tone.words + 1;
        for interval in 0..periods * self.paths {
            state.sample(interval)?;
            let start = state.edge_s(interval);
            state.advance(start, state.later_edge_s(interval, start, 1));
        }
        Ok(state.finish())
    }
}

// ------------------------------------------------------------------------------
// State of a run
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
enum Action {
    Raw { path: usize, level: bool },
    Retime { path: usize, period: usize, edge: usize },
    Release { path: usize },
}

#[derive(Debug, Clone, Copy)]
struct Event {
    time_s: f64,
    order:  u8,
    action: Action,
}

struct State<'a> {
    model:      &'a Loop,
    tone:       Tone,
    h:          f64,
    period_s:   f64,
    vcm:        f64,
    half:       f64,
    // Start of each phase interval within a period, in seconds, when the widths are unequal
    starts:     Option<Vec<f64>>,
    amplitude:  f64,
    omega:      f64,
    g_in:       f64,
    g_leg:      f64,
    // VINT - VCM and SUM - VCM
    x:          f64,
    s:          f64,
    raw:        Vec<bool>,
    port:       Vec<bool>,
    driving:    Vec<bool>,
    events:     Vec<Event>,
    words:      Vec<Vec<bool>>,
    highest:    f64,
    lowest:     f64,
    decisions:  usize,
    recorded:   usize,
    dropped:    usize,
    unsettled:  usize,
    clipped:    usize,
    td_s:       Vec<f64>,
    random:     Random,
    record:     Option<Vec<Edge>>,
    cache:      HashMap<(u64, usize), Matrix>,
}

impl<'a> State<'a> {
    fn new(model: &'a Loop, tone: &Tone, keep_record: bool) -> State<'a> {
        let paths = model.paths;
        let h = model.interval_s();
        let period_s = h * paths as f64;
        // Half the legs high, so that the loop starts near balance
        let start: Vec<bool> = (0..paths).map(|i| i % 2 == 0).collect();
        let record = keep_record.then(|| {
            let mut edges = vec![Edge { time_s: 0.0, signal: Signal::Cko, level: false }];
            for (path, level) in start.iter().enumerate() {
                edges.push(Edge { time_s: 0.0, signal: Signal::D(path), level: *level });
            }
            edges
        });
        State {
            model,
            tone: *tone,
            h,
            period_s,
            vcm: 0.5 * model.vdd_v,
            half: 0.5 * model.vdd_v,
            starts: model.widths.iter().any(|w| *w != 1.0).then(|| {
                let mut starts = Vec::with_capacity(paths);
                let mut at = 0.0;
                for width in &model.widths {
                    starts.push(at * h);
                    at += width;
                }
                starts
            }),
            amplitude: 10f64.powf(tone.level_dbfs / 20.0) * 0.5 * model.vdd_v,
            omega: 2.0 * PI * tone.bin as f64 * model.fs_hz / tone.words as f64,
            g_in: 1.0 / model.rin_ohm(),
            g_leg: 1.0 / (paths as f64 * model.r_ohm),
            x: 0.0,
            s: 0.0,
            raw: start.clone(),
            port: start,
            driving: vec![!matches!(model.feedback, Feedback::ReturnToZero { .. }); paths],
            events: Vec::new(),
            words: vec![vec![false; paths]; tone.settle_words + tone.words + 1],
            highest: f64::NEG_INFINITY,
            lowest: f64::INFINITY,
            decisions: 0,
            recorded: 0,
            dropped: 0,
            unsettled: 0,
            clipped: 0,
            td_s: Vec::new(),
            random: Random::new(model.comparators.seed),
            record,
            cache: HashMap::new(),
        }
    }

    // Phase edge that opens an interval. Equal intervals keep the product of the index and
    // T/K, so that a model without a spacing error gives the bits it always gave.
    fn edge_s(&self, interval: usize) -> f64 {
        match &self.starts {
            None => interval as f64 * self.h,
            Some(starts) => {
                let paths = self.model.paths;
                (interval / paths) as f64 * self.period_s + starts[interval % paths]
            }
        }
    }

    fn later_edge_s(&self, interval: usize, edge_s: f64, count: u32) -> f64 {
        match self.starts {
            None => edge_s + f64::from(count) * self.h,
            Some(_) => self.edge_s(interval + count as usize),
        }
    }

    fn in_record(&self, period: usize) -> bool {
        period >= self.tone.settle_words && period < self.tone.settle_words + self.tone.words
    }

    fn recording(&self, time_s: f64) -> bool {
        let first = self.tone.settle_words as f64 * self.period_s;
        time_s >= first && time_s <= first + self.tone.words as f64 * self.period_s
    }

    fn log(&mut self, time_s: f64, signal: Signal, level: bool) {
        if let Some(edges) = self.record.as_mut() {
            edges.push(Edge { time_s, signal, level });
        }
    }

    fn schedule(&mut self, time_s: f64, action: Action) {
        let order = match action {
            Action::Raw { .. } => 0,
            Action::Retime { .. } => 1,
            Action::Release { .. } => 2,
        };
        self.events.push(Event { time_s, order, action });
    }

    // Comparator of this interval's path decides on its rising phase edge
    fn sample(&mut self, interval: usize) -> Result<(), LoopError> {
        let paths = self.model.paths;
        let path = interval % paths;
        let period = interval / paths;
        let time_s = self.edge_s(interval);
        if path == 0 {
            self.log(time_s, Signal::Cko, true);
            self.log(time_s + 0.5 * self.period_s, Signal::Cko, false);
        }

        let comparators = &self.model.comparators;
        let offset = comparators.offsets_v.get(path).copied().unwrap_or(0.0);
        let step = comparators.steps_v.get(path).copied().unwrap_or(0.0);
        let noise = if comparators.noise_v > 0.0 { comparators.noise_v * self.random.gauss() } else { 0.0 };
        let difference = self.x - offset - step + noise;
        let decision = difference > 0.0;
        self.decisions += 1;
        if self.in_record(period) {
            self.recorded += 1;
        }
        if let LateReading::Reset { level } = comparators.late {
            self.raw[path] = level;
        }

        let mut level = self.raw[path];
        if decision != self.raw[path] {
            let td = comparators.delay.td_s(difference.abs(), decision)?;
            // A decision slower than the clock's high time is lost when the latch resets.
            if td <= 0.5 * self.period_s {
                self.schedule(time_s + td, Action::Raw { path, level: decision });
                if self.recording(time_s) {
                    self.td_s.push(td);
                }
                level = decision;
            } else if self.in_record(period) {
                self.dropped += 1;
            }
        }

        match self.model.feedback {
            Feedback::Held => self.words[period][path] = level,
            Feedback::Retimed { delay } | Feedback::ReturnToZero { delay, .. } => {
                let retime_s = self.later_edge_s(interval, time_s, delay);
                self.schedule(retime_s, Action::Retime { path, period, edge: interval + delay as usize });
            }
        }
        Ok(())
    }

    fn apply(&mut self, event: Event) {
        match event.action {
            Action::Raw { path, level } => {
                self.raw[path] = level;
                if self.model.feedback == Feedback::Held {
                    self.port[path] = level;
                    self.log(event.time_s, Signal::D(path), level);
                }
            }
            Action::Retime { path, period, edge } => {
                let pending = self
                    .events
                    .iter()
                    .any(|other| matches!(other.action, Action::Raw { path: p, .. } if p == path));
                if pending && self.in_record(period) {
                    self.unsettled += 1;
                }
                let level = self.raw[path];
                if period < self.words.len() {
                    self.words[period][path] = level;
                }
                if level != self.port[path] {
                    self.port[path] = level;
                    self.log(event.time_s, Signal::D(path), level);
                }
                if let Feedback::ReturnToZero { width, .. } = self.model.feedback {
                    self.driving[path] = true;
                    let release_s = self.later_edge_s(edge, event.time_s, width);
                    self.schedule(release_s, Action::Release { path });
                }
            }
            Action::Release { path } => {
                // A pulse of the full period joins the next one with no gap
                let renewed = self.events.iter().any(|other| {
                    matches!(other.action, Action::Release { path: p } if p == path)
                });
                if !renewed {
                    self.driving[path] = false;
                }
            }
        }
    }

    fn advance(&mut self, from: f64, to: f64) {
        let mut now = from;
        loop {
            let next = self
                .events
                .iter()
                .enumerate()
                .filter(|(_, event)| event.time_s < to)
                .min_by(|(_, a), (_, b)| a.time_s.total_cmp(&b.time_s).then(a.order.cmp(&b.order)))
                .map(|(index, event)| (index, event.time_s));
            let Some((index, time_s)) = next else { break };
            self.integrate(now, time_s.max(now));
            now = time_s.max(now);
            let event = self.events.swap_remove(index);
            self.apply(event);
        }
        self.integrate(now, to);
    }

    // --------------------------------------------------------------------------
    // Integrator
    // --------------------------------------------------------------------------

    fn leg_current(&self) -> (f64, usize) {
        let mut current = 0.0;
        let mut conducting = 0;
        for path in 0..self.model.paths {
            if self.driving[path] {
                let level = match self.model.feedback {
                    Feedback::Held => self.raw[path],
                    _ => self.port[path],
                };
                current += self.g_leg * if level { self.half } else { -self.half };
                conducting += 1;
            }
        }
        (current, conducting)
    }

    fn vin(&self, time_s: f64) -> f64 {
        self.amplitude * (self.omega * time_s + self.tone.phase_rad).sin()
    }

    fn integrate(&mut self, from: f64, to: f64) {
        if to <= from {
            return;
        }
        let span = to - from;
        let steps = ((span / self.h) * f64::from(self.model.substeps)).ceil().max(1.0) as usize;
        let dt = span / steps as f64;
        let (legs, conducting) = self.leg_current();
        for step in 0..steps {
            let start = from + step as f64 * dt;
            match self.model.amplifier {
                None => {
                    let phase = self.omega * start + self.tone.phase_rad;
                    let input = self.amplitude * (phase.cos() - (phase + self.omega * dt).cos()) / self.omega;
                    self.x -= (self.g_in * input + legs * dt) / self.model.cint_f;
                }
                Some(amplifier) => self.step_amplifier(amplifier, start, dt, legs, conducting),
            }
            if let Some((low, high)) = self.model.range_v {
                let clamped = self.x.clamp(low - self.vcm, high - self.vcm);
                if clamped != self.x {
                    self.clipped += 1;
                    self.x = clamped;
                }
            }
            if self.recording(start + dt) {
                self.highest = self.highest.max(self.x);
                self.lowest = self.lowest.min(self.x);
            }
        }
    }

    fn step_amplifier(&mut self, amplifier: Amplifier, start: f64, dt: f64, legs: f64, conducting: usize) {
        let key = (dt.to_bits(), conducting);
        let g_total = self.g_in + conducting as f64 * self.g_leg;
        let matrix = match self.cache.get(&key) {
            Some(matrix) => *matrix,
            None => {
                let matrix = amplifier_matrix(amplifier, g_total, self.model.cint_f, dt);
                if self.cache.len() < 4096 {
                    self.cache.insert(key, matrix);
                }
                matrix
            }
        };
        let first = self.g_in * self.vin(start) + legs;
        let last = self.g_in * self.vin(start + dt) + legs;
        (self.x, self.s) = amplifier_step(&matrix, self.model.cint_f, (self.x, self.s), (first, last), dt);
    }

    fn finish(mut self) -> Outcome {
        let first = self.tone.settle_words;
        let words: Vec<Vec<bool>> = self.words.drain(first..first + self.tone.words).collect();
        let record = self.record.take().map(|mut edges| {
            edges.sort_by(|a, b| a.time_s.total_cmp(&b.time_s));
            Record {
                paths:    self.model.paths,
                fs_hz:    self.model.fs_hz,
                osr:      self.model.osr,
                tone_bin: self.tone.bin,
                words:    self.tone.words,
                start_s:  first as f64 * self.period_s,
                edges,
            }
        });
        Outcome {
            words,
            swing_v: self.highest - self.lowest,
            vint_max_v: self.vcm + self.highest,
            vint_min_v: self.vcm + self.lowest,
            decisions: self.decisions,
            recorded: self.recorded,
            dropped: self.dropped,
            unsettled: self.unsettled,
            clipped: self.clipped,
            td_s: self.td_s,
            record,
        }
    }
}

// ------------------------------------------------------------------------------
// Small matrices and random numbers
// ------------------------------------------------------------------------------

pub type Matrix = [[f64; 4]; 4];

// Integrator with a one-pole amplifier, states X = VINT - VCM and S = SUM - VCM:
// dX/dt = -wp (X + A0 S), dS/dt = dX/dt + (I - G S)/C, where I is the current of the
// resistors' sources into SUM (linear over the step) and G their conductance.
pub fn amplifier_matrix(amplifier: Amplifier, g_total: f64, cint_f: f64, dt: f64) -> Matrix {
    let wp = 2.0 * PI * amplifier.unity_hz / amplifier.dc_gain;
    let a = amplifier.dc_gain;
    let m: Matrix = [
        [-wp, -wp * a, 0.0, 0.0],
        [-wp, -wp * a - g_total / cint_f, 1.0, 0.0],
        [0.0, 0.0, 0.0, 1.0],
        [0.0, 0.0, 0.0, 0.0],
    ];
    expm(scale(&m, dt))
}

pub fn amplifier_step(matrix: &Matrix, cint_f: f64, state: (f64, f64), current_a: (f64, f64), dt: f64) -> (f64, f64) {
    let first = current_a.0 / cint_f;
    let last = current_a.1 / cint_f;
    let next = apply(matrix, &[state.0, state.1, first, (last - first) / dt]);
    (next[0], next[1])
}

fn scale(m: &Matrix, factor: f64) -> Matrix {
    let mut out = *m;
    for row in out.iter_mut() {
        for value in row.iter_mut() {
            *value *= factor;
        }
    }
    out
}

fn multiply(a: &Matrix, b: &Matrix) -> Matrix {
    let mut out = [[0.0; 4]; 4];
    for i in 0..4 {
        for j in 0..4 {
            out[i][j] = (0..4).map(|k| a[i][k] * b[k][j]).sum();
        }
    }
    out
}

fn apply(m: &Matrix, z: &[f64; 4]) -> [f64; 4] {
    let mut out = [0.0; 4];
    for i in 0..4 {
        out[i] = (0..4).map(|k| m[i][k] * z[k]).sum();
    }
    out
}

// Scaling and squaring with an 18-term Taylor series
fn expm(m: Matrix) -> Matrix {
    let norm = m.iter().map(|row| row.iter().map(|v| v.abs()).sum::<f64>()).fold(0.0, f64::max);
    let squarings = if norm > 0.25 { (norm / 0.25).log2().ceil() as u32 } else { 0 };
    let reduced = scale(&m, 0.5f64.powi(squarings as i32));
    let mut sum: Matrix = [[0.0; 4]; 4];
    let mut term: Matrix = [[0.0; 4]; 4];
    for i in 0..4 {
        sum[i][i] = 1.0;
        term[i][i] = 1.0;
    }
    for k in 1..=18 {
        term = scale(&multiply(&term, &reduced), 1.0 / k as f64);
        for i in 0..4 {
            for j in 0..4 {
                sum[i][j] += term[i][j];
            }
        }
    }
    for _ in 0..squarings {
        sum = multiply(&sum, &sum);
    }
    sum
}

// splitmix64 with Box-Muller, so a seed gives the same draws on every machine
#[derive(Debug, Clone)]
pub struct Random {
    state: u64,
    spare: Option<f64>,
}

impl Random {
    pub fn new(seed: u64) -> Random {
        Random { state: seed, spare: None }
    }

    pub fn uniform(&mut self) -> f64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        ((z >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    pub fn gauss(&mut self) -> f64 {
        if let Some(value) = self.spare.take() {
            return value;
        }
        let radius = (-2.0 * self.uniform().ln()).sqrt();
        let angle = 2.0 * PI * self.uniform();
        self.spare = Some(radius * angle.sin());
        radius * angle.cos()
    }
}
