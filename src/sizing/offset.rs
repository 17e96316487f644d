// ==============================================================================
// offset.rs  Pelgrom offset of the comparator
// ==============================================================================

use std::fmt;
use std::path::Path;

use thiserror::Error;

use crate::design::{Comparator, Device, MIN_INPUT_FINGER_W_UM, NFET, PFET};
use crate::gmid::table::{self, Bias, LookupError, Point, Table, TableError};
use crate::ngspice::figure;

// ------------------------------------------------------------------------------
// Limits
// ------------------------------------------------------------------------------

// Widest input finger that the inverse tries
pub const MAX_INPUT_FINGER_W_UM: f64 = 100.0;

// Bisection steps of the bias and width solves
const SOLVE_STEPS: usize = 60;

// Groups that the model reads
const MODELLED: [&str; 9] = [
    "tail_p", "input_p", "reset_n", "switch_p", "latch_tail_n", "latch_n", "latch_p", "inv_n", "inv_p",
];

// ------------------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------------------

#[derive(Debug, Error)]
pub enum OffsetError {
    #[error("{file}: cannot read the matching constants ({source}); `make matching` writes them")]
    Read {
        file: String,
        #[source]
        source: std::io::Error,
    },
    #[error("{file}: {message}")]
    Matching { file: String, message: String },
    #[error(transparent)]
    Table(#[from] TableError),
    #[error(transparent)]
    Lookup(#[from] LookupError),
    #[error("comparator.{group}: {message}")]
    Device { group: &'static str, message: String },
    #[error("{0}")]
    Condition(String),
    #[error("{0}")]
    Bias(String),
    #[error("{0}")]
    Target(String),
    #[error("{0}")]
    Window(String),
    #[error("{0}")]
    Wiring(String),
}

// ------------------------------------------------------------------------------
// Matching constants
// ------------------------------------------------------------------------------

// Sigma of a pair difference times sqrt(W L) of one device. rho is the correlation of a
// pair's dVT and dbeta/beta, which are both taken from the same draw in this kit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pelgrom {
    pub avt_mv_um:    f64,
    pub abeta_pct_um: f64,
    pub rho:          f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Matching {
    pub file: String,
    pub nfet: Pelgrom,
    pub pfet: Pelgrom,
}

pub fn read_matching(path: &Path) -> Result<Matching, OffsetError> {
    let file = path.display().to_string();
    let text = crate::files::read(path).map_err(|failure| match failure {
        crate::files::ReadFailure::Io(source) => OffsetError::Read { file: file.clone(), source },
        crate::files::ReadFailure::NotUtf8 { .. } => OffsetError::Matching { file: file.clone(), message: failure.to_string() },
    })?;
    parse_matching(&file, &text)
}

// A_VT of bulk CMOS runs from about 1 mV um in thin-oxide nodes to about 30 mV um in thick
// oxide, and A_beta stays below a few % um, so these bounds are wide. They are fixed rather
// than set against the kit coefficients in the same file, since one edit could move both.
pub const AVT_RANGE_MV_UM:    (f64, f64) = (0.5, 50.0);
pub const ABETA_RANGE_PCT_UM: (f64, f64) = (0.0, 10.0);

// A figure in a message, in exponent form where the plain one would run long
fn short_number(value: f64) -> String {
    if value != 0.0 && !(1e-3..1e6).contains(&value.abs()) {
        format!("{value:e}")
    } else {
        format!("{value}")
    }
}

// The `name = value` lines that benches/matching.sp prints
pub fn parse_matching(file: &str, text: &str) -> Result<Matching, OffsetError> {
    let fail = |message: String| OffsetError::Matching { file: file.to_string(), message };
    let value = |name: &str| figure(text, name).map_err(&fail);

    let mut devices = Vec::new();
    for device in ["nfet", "pfet"] {
        let avt_mv_um = value(&format!("avt_{device}_mv_um"))?;
        let abeta_pct_um = value(&format!("abeta_{device}_pct_um"))?;
        let rho = value(&format!("rho_{device}"))?;
        for (name, constant, (low, high), unit) in [
            (format!("avt_{device}_mv_um"), avt_mv_um, AVT_RANGE_MV_UM, "mV um"),
            (format!("abeta_{device}_pct_um"), abeta_pct_um, ABETA_RANGE_PCT_UM, "% um"),
        ] {
            if !(low..=high).contains(&constant) {
                return Err(fail(format!(
                    "{name} = {} {unit} is outside {low} to {high} {unit}, the range of real processes",
                    short_number(constant)
                )));
            }
        }
        if !(-1.0..=1.0).contains(&rho) {
            return Err(fail(format!("rho_{device} = {} is not a correlation (-1 to 1)", short_number(rho))));
        }
        devices.push(Pelgrom { avt_mv_um, abeta_pct_um, rho });
    }
    Ok(Matching { file: file.to_string(), nfet: devices[0], pfet: devices[1] })
}

// ------------------------------------------------------------------------------
// Terms
// ------------------------------------------------------------------------------

// A side of n fingers averages n independent draws.
pub fn pair_sigma_mv(a_um: f64, device: &Device) -> f64 {
    a_um / (device.w_um * device.l_um * device.fingers as f64).sqrt()
}

// Input-referred sigma of a pair at equal current, dVGS = dVT - (dbeta/beta)/(gm/ID)
pub fn input_pair_mv(vt_mv: f64, beta_pct: f64, rho: f64, gm_id_per_v: f64) -> f64 {
    let beta_mv = beta_term_mv(beta_pct, gm_id_per_v);
    (vt_mv * vt_mv + beta_mv * beta_mv - 2.0 * rho * vt_mv * beta_mv).max(0.0).sqrt()
}

pub fn beta_term_mv(beta_pct: f64, gm_id_per_v: f64) -> f64 {
    beta_pct * 10.0 / gm_id_per_v
}

// ------------------------------------------------------------------------------
// Decision window
// ------------------------------------------------------------------------------

// One time step of the window: each pair's transconductance on on and op (per side),
// the gain from the input to di1 - di2 reached so far, and the log of the weight with
// which a current injected into on at this step reaches the final decision.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step {
    pub gm_switch_s:  f64,
    pub gm_latch_n_s: f64,
    pub gm_latch_p_s: f64,
    pub gain:         f64,
    pub log_weight:   f64,
}

// Referrals of a threshold shift to the input, each as the share of on - op that it
// builds against the input's share
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Referrals {
    pub switch:  f64,
    pub latch_n: f64,
    pub latch_p: f64,
}

// A threshold shift dVT of a pair drives gm dVT into on at every step, and the input
// drives gm_switch A dVin through the switches. Each reaches the decision with the step's
// weight, so a pair refers to the input as the ratio of the weighted sums.
pub fn window_referrals(steps: &[Step]) -> Result<Referrals, OffsetError> {
    let peak = steps.iter().map(|step| step.log_weight).fold(f64::NEG_INFINITY, f64::max);
    if !peak.is_finite() {
        return Err(OffsetError::Window("the decision window holds no step".to_string()));
    }
    let (mut switch, mut latch_n, mut latch_p, mut input) = (0.0, 0.0, 0.0, 0.0);
    for step in steps {
        let weight = (step.log_weight - peak).exp();
        switch += weight * step.gm_switch_s;
        latch_n += weight * step.gm_latch_n_s;
        latch_p += weight * step.gm_latch_p_s;
        input += weight * step.gm_switch_s * step.gain;
    }
    if !(input.is_finite() && input > 0.0) {
        return Err(OffsetError::Window(
            "the input never reaches on and op through the switches".to_string(),
        ));
    }
    Ok(Referrals { switch: switch / input, latch_n: latch_n / input, latch_p: latch_p / input })
}

// Time step, run limit and the fall of the weight below its peak that ends the window
pub const WINDOW_STEP_S: f64 = 1e-12;
pub const WINDOW_LIMIT_S: f64 = 100e-9;
const WINDOW_FALL: f64 = 25.0;

// Bisection steps of the latch source node, to 1 uV at 1.4 V
const SOURCE_STEPS: usize = 21;

// Points of the input stage's current against di
const INPUT_POINTS: usize = 200;

// ------------------------------------------------------------------------------
// Node capacitances
// ------------------------------------------------------------------------------

// Wiring capacitance of one side (fF) and the coupling between the two sides, from an
// extracted netlist
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Wiring {
    pub di_ff:       f64,
    pub di_pair_ff:  f64,
    pub di_tail_ff:  f64,
    pub out_ff:      f64,
    pub out_pair_ff: f64,
}

impl Wiring {
    pub const NONE: Wiring =
        Wiring { di_ff: 0.0, di_pair_ff: 0.0, di_tail_ff: 0.0, out_ff: 0.0, out_pair_ff: 0.0 };
}

// The capacitors of a netlist on di1, di2, on and op. A net split by resistance
// extraction (di1__2) counts as its net. Each side's figure is the mean of the two.
// A capacitor from di to the tail node is counted in di_ff and again in di_tail_ff.
pub fn parse_wiring(file: &str, text: &str) -> Result<Wiring, OffsetError> {
    let fail = |line: usize, message: String| OffsetError::Wiring(format!("{file}:{line}: {message}"));
    let side = |node: &str| -> Option<(char, usize)> {
        match node.split("__").next().unwrap_or("").to_ascii_lowercase().as_str() {
            "di1" => Some(('d', 0)),
            "di2" => Some(('d', 1)),
            "on" => Some(('o', 0)),
            "op" => Some(('o', 1)),
            "tail" => Some(('t', 0)),
            _ => None,
        }
    };
    let (mut di, mut out, mut di_pair, mut out_pair) = ([0.0; 2], [0.0; 2], 0.0, 0.0);
    let mut di_tail = [0.0; 2];
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let is_capacitor = words.first().is_some_and(|word| word.starts_with(['C', 'c']));
        if !is_capacitor {
            continue;
        }
        if words.len() < 4 {
            return Err(fail(number + 1, format!("a capacitor needs two nodes and a value: `{line}`")));
        }
        let value_ff = capacitance_ff(words[3])
            .ok_or(fail(number + 1, format!("{} is not a capacitance", words[3])))?;
        match (side(words[1]), side(words[2])) {
            (Some(('d', a)), Some(('d', b))) if a != b => di_pair += value_ff,
            (Some(('o', a)), Some(('o', b))) if a != b => out_pair += value_ff,
            (first, second) => {
                let to_tail = matches!(first, Some(('t', _))) || matches!(second, Some(('t', _)));
                for (kind, index) in [first, second].into_iter().flatten() {
                    match kind {
                        'd' => {
                            di[index] += value_ff;
                            if to_tail {
                                di_tail[index] += value_ff;
                            }
                        }
                        'o' => out[index] += value_ff,
                        _ => {}
                    }
                }
            }
        }
    }
    Ok(Wiring {
        di_ff:       0.5 * (di[0] + di[1]),
        di_pair_ff:  di_pair,
        di_tail_ff:  0.5 * (di_tail[0] + di_tail[1]),
        out_ff:      0.5 * (out[0] + out[1]),
        out_pair_ff: out_pair,
    })
}

// A value in farads, or with a SPICE prefix from atto to pico, in fF
fn capacitance_ff(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let (number, scale) = match lower.char_indices().last()? {
        (at, 'f') => (&lower[..at], 1.0),
        (at, 'p') => (&lower[..at], 1e3),
        (at, 'a') => (&lower[..at], 1e-3),
        _ => (lower.as_str(), 1e15),
    };
    number.parse::<f64>().ok().filter(|value| value.is_finite() && *value >= 0.0).map(|value| value * scale)
}

// Capacitance of one side's di and on (fF), in the common mode that sets how fast the
// nodes move and in the differential mode that sets how fast their difference grows.
// di_tail_ff is the part of di_ff that couples di to the tail node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Capacitance {
    pub di_ff:       f64,
    pub di_diff_ff:  f64,
    pub di_tail_ff:  f64,
    pub out_ff:      f64,
    pub out_diff_ff: f64,
}

// Every gate is taken at |VGS| = |VDS| = VDD/2. A gate splits its capacitance evenly
// between source and drain, and a drain that is off carries half of its device's gate
// capacitance at VGS = 0. The latch gates put half of theirs between on and op, which
// the common mode does not charge and the differential mode charges twice over, as it
// does the wiring between the sides.
pub fn capacitance(
    tables: &Tables,
    comparator: &Comparator,
    at: &Condition,
    wiring: &Wiring,
) -> Result<Capacitance, OffsetError> {
    let half = at.vdd_v / 2.0;
    let gate = |table: &Table, device: &Device, vgs_v: f64| -> Result<f64, OffsetError> {
        let point = lookup(table, at.temp_c, device.l_um, vgs_v, half, 0.0)?;
        Ok(point.cgg_per_w_ff_um * device.w_um * device.fingers as f64)
    };
    let (nfet, pfet) = (&tables.nfet, &tables.pfet);

    let di_ff = gate(pfet, &comparator.switch_p, half)?
        + 0.5 * gate(pfet, &comparator.input_p, 0.0)?
        + 0.5 * gate(nfet, &comparator.reset_n, 0.0)?
        + wiring.di_ff;
    let cross_ff = 0.5 * (gate(nfet, &comparator.latch_n, half)? + gate(pfet, &comparator.latch_p, half)?);
    let out_ff = cross_ff
        + gate(nfet, &comparator.nand_n, half)?
        + gate(pfet, &comparator.nand_p, half)?
        + 0.5 * gate(pfet, &comparator.switch_p, 0.0)?
        + wiring.out_ff;
    Ok(Capacitance {
        di_ff,
        di_diff_ff: di_ff + 2.0 * wiring.di_pair_ff,
        di_tail_ff: wiring.di_tail_ff,
        out_ff,
        out_diff_ff: out_ff + 2.0 * (cross_ff + wiring.out_pair_ff),
    })
}

// ------------------------------------------------------------------------------
// Operating point and breakdown
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Condition<'a> {
    pub corner: &'a str,
    pub vdd_v:  f64,
    pub temp_c: f64,
}

impl fmt::Display for Condition<'_> {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}, {} V, {} C", self.corner, self.vdd_v, self.temp_c)
    }
}

// The window's peak is the step whose weight is largest, near where the latch starts to
// regenerate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Operating {
    pub latch_current_ua: f64,
    pub latch_source_v:   f64,
    pub peak_ns:          f64,
    pub peak_di_v:        f64,
    pub peak_out_v:       f64,
    pub switch_gm_id:     f64,
    pub latch_n_gm_id:    f64,
    pub latch_p_gm_id:    f64,
    pub window_ns:        f64,
    pub tail_v:           f64,
    pub input_vsg_v:      f64,
    pub input_gm_id:      f64,
    pub capacitance:      Capacitance,
}

// One pair: its VT and current-factor terms and their combination at its own gates, and
// that sigma referred to the input. weight scales a latch pair's sigma onto di.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Term {
    pub vt_mv:       f64,
    pub beta_mv:     f64,
    pub pair_mv:     f64,
    pub weight:      f64,
    pub referred_mv: f64,
}

// gain is the input's effective gain onto di1 - di2 over the window, the inverse of the
// switches' referral.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Breakdown {
    pub input:     Term,
    pub switch:    Term,
    pub latch_n:   Term,
    pub latch_p:   Term,
    pub gain:      f64,
    pub total_mv:  f64,
    pub operating: Operating,
}

impl fmt::Display for Breakdown {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let op = &self.operating;
        let caps = &op.capacitance;
        writeln!(f, "pair       VT (mV)  beta (mV)  pair (mV)  weight  at input (mV)")?;
        for (name, term) in [
            ("input_p", &self.input),
            ("switch_p", &self.switch),
            ("latch_n", &self.latch_n),
            ("latch_p", &self.latch_p),
        ] {
            writeln!(
                f,
                "{name:<9} {:8.3} {:10.3} {:10.3} {:7.3} {:14.3}",
                term.vt_mv, term.beta_mv, term.pair_mv, term.weight, term.referred_mv
            )?;
        }
        writeln!(f, "gain {:.3}, total {:.3} mV", self.gain, self.total_mv)?;
        writeln!(
            f,
            "di {:.1} fF ({:.1} fF differential, {:.1} fF to the tail), on {:.1} fF ({:.1} fF differential)",
            caps.di_ff, caps.di_diff_ff, caps.di_tail_ff, caps.out_ff, caps.out_diff_ff
        )?;
        write!(
            f,
            "latch current {:.2} uA with its source at {:.3} V; window peak at {:.3} ns with di {:.3} V and on {:.3} V \
             (gm/ID of switch {:.2}, latch_n {:.2}, latch_p {:.2}), window {:.2} ns; tail node \
             {:.3} V, input VSG {:.3} V (gm/ID {:.2})",
            op.latch_current_ua,
            op.latch_source_v,
            op.peak_ns,
            op.peak_di_v,
            op.peak_out_v,
            op.switch_gm_id,
            op.latch_n_gm_id,
            op.latch_p_gm_id,
            op.window_ns,
            op.tail_v,
            op.input_vsg_v,
            op.input_gm_id
        )
    }
}

// ------------------------------------------------------------------------------
// Tables of a corner
// ------------------------------------------------------------------------------

pub struct Tables {
    pub nfet: Table,
    pub pfet: Table,
}

impl Tables {
    pub fn open(dir: &Path, corner: &str) -> Result<Tables, OffsetError> {
        Ok(Tables {
            nfet: table::open(dir, NFET.device, corner)?,
            pfet: table::open(dir, PFET.device, corner)?,
        })
    }
}

// ------------------------------------------------------------------------------
// Public entry points
// ------------------------------------------------------------------------------

pub fn breakdown(
    comparator: &Comparator,
    matching: &Matching,
    tables: &Path,
    at: &Condition,
) -> Result<Breakdown, OffsetError> {
    breakdown_with_wiring(comparator, matching, tables, at, &Wiring::NONE)
}

pub fn breakdown_with_wiring(
    comparator: &Comparator,
    matching: &Matching,
    tables: &Path,
    at: &Condition,
    wiring: &Wiring,
) -> Result<Breakdown, OffsetError> {
    let tables = Tables::open(tables, at.corner)?;
    breakdown_wired(&tables, comparator, matching, at, wiring)
}

pub fn input_width(
    comparator: &Comparator,
    matching: &Matching,
    tables: &Path,
    at: &Condition,
    target_mv: f64,
    l_um: f64,
    fingers: u32,
) -> Result<f64, OffsetError> {
    let tables = Tables::open(tables, at.corner)?;
    input_width_with(&tables, comparator, matching, at, target_mv, l_um, fingers)
}

// ------------------------------------------------------------------------------
// Model
// ------------------------------------------------------------------------------

fn check_condition(tables: &Tables, at: &Condition) -> Result<(), OffsetError> {
    for table in [&tables.nfet, &tables.pfet] {
        if table.corner != at.corner {
            return Err(OffsetError::Condition(format!(
                "{} holds corner {}, not the requested {}",
                table.file, table.corner, at.corner
            )));
        }
    }
    if !(at.vdd_v.is_finite() && at.vdd_v > 0.0) {
        let message = format!("VDD = {} V is not a positive voltage", at.vdd_v);
        return Err(OffsetError::Condition(message));
    }
    Ok(())
}

fn check_device(group: &'static str, device: &Device) -> Result<(), OffsetError> {
    let fail = |message: String| Err(OffsetError::Device { group, message });
    if !(device.w_um.is_finite() && device.w_um > 0.0) {
        return fail(format!("w_um = {} is not a positive width", device.w_um));
    }
    if !(device.l_um.is_finite() && device.l_um > 0.0) {
        return fail(format!("l_um = {} is not a positive length", device.l_um));
    }
    if device.fingers < 1 {
        return fail(format!("fingers = {} must be at least 1", device.fingers));
    }
    Ok(())
}

fn lookup(
    table: &Table,
    temp_c: f64,
    l_um: f64,
    vgs_v: f64,
    vds_v: f64,
    vsb_v: f64,
) -> Result<Point, OffsetError> {
    Ok(table.at(&Bias { temp_c, l_um, vsb_v, vgs_v, vds_v })?)
}

fn width_um(device: &Device) -> f64 {
    device.w_um * device.fingers as f64
}

// A device's current (A), gm and gds (S) with its source at a rail. Below the tables'
// smallest VDS the device is in deep triode, and its current is taken as proportional
// to VDS, as for the tail.
#[derive(Debug, Clone, Copy)]
struct Conduction {
    current_a: f64,
    gm_s:      f64,
    gds_s:     f64,
    gm_id:     f64,
}

fn conduction(
    table: &Table,
    device: &Device,
    temp_c: f64,
    vgs_v: f64,
    vds_v: f64,
    vsb_v: f64,
) -> Result<Conduction, OffsetError> {
    let axes = &table.axes;
    let vds_min = axes.vds_v[0];
    let vgs = vgs_v.clamp(axes.vgs_v[0], axes.vgs_v[axes.vgs_v.len() - 1]);
    let point = lookup(table, temp_c, device.l_um, vgs, vds_v.max(vds_min), vsb_v)?;
    let full_a = point.id_per_w_a_um * width_um(device);
    let (current_a, gds_s) = if vds_v >= vds_min {
        (full_a, full_a * point.gm_id_per_v / point.gm_gds)
    } else {
        (full_a * vds_v.max(0.0) / vds_min, full_a / vds_min)
    };
    Ok(Conduction { current_a, gm_s: point.gm_id_per_v * current_a, gds_s, gm_id: point.gm_id_per_v })
}

pub fn breakdown_with(
    tables: &Tables,
    comparator: &Comparator,
    matching: &Matching,
    at: &Condition,
) -> Result<Breakdown, OffsetError> {
    breakdown_wired(tables, comparator, matching, at, &Wiring::NONE)
}

pub fn breakdown_wired(
    tables: &Tables,
    comparator: &Comparator,
    matching: &Matching,
    at: &Condition,
    wiring: &Wiring,
) -> Result<Breakdown, OffsetError> {
    check_condition(tables, at)?;
    for (group, device) in comparator.groups() {
        if MODELLED.contains(&group) {
            check_device(group, device)?;
        }
    }

    let capacitance = capacitance(tables, comparator, at, wiring)?;
    let window = decision_window(tables, comparator, at, &capacitance)?;
    let referrals = window_referrals(&window.steps)?;
    let gain = 1.0 / referrals.switch;

    // Input pair halfway to the window's peak
    let (tail_v, input_point) = tail_node(tables, comparator, at, window.peak_di_v / 2.0)?;

    // Terms
    let input = term(&matching.pfet, &comparator.input_p, input_point.gm_id_per_v, gain, gain);
    let switch = term(&matching.pfet, &comparator.switch_p, window.switch_gm_id, 1.0, gain);
    let latch_n_weight = referrals.latch_n / referrals.switch;
    let latch_n = term(&matching.nfet, &comparator.latch_n, window.latch_n_gm_id, latch_n_weight, gain);
    let latch_p_weight = referrals.latch_p / referrals.switch;
    let latch_p = term(&matching.pfet, &comparator.latch_p, window.latch_p_gm_id, latch_p_weight, gain);

    let total_mv = [input, switch, latch_n, latch_p]
        .iter()
        .map(|term| term.referred_mv * term.referred_mv)
        .sum::<f64>()
        .sqrt();

    Ok(Breakdown {
        input,
        switch,
        latch_n,
        latch_p,
        gain,
        total_mv,
        operating: Operating {
            latch_current_ua: window.latch_current_a * 1e6,
            latch_source_v: window.latch_source_v,
            peak_ns: window.peak_s * 1e9,
            peak_di_v: window.peak_di_v,
            peak_out_v: window.peak_out_v,
            switch_gm_id: window.switch_gm_id,
            latch_n_gm_id: window.latch_n_gm_id,
            latch_p_gm_id: window.latch_p_gm_id,
            window_ns: window.end_s * 1e9,
            tail_v,
            input_vsg_v: tail_v - at.vdd_v / 2.0,
            input_gm_id: input_point.gm_id_per_v,
            capacitance,
        },
    })
}

// A pair's sigma at its gates, put onto di by weight and divided by the gain
fn term(constants: &Pelgrom, device: &Device, gm_id_per_v: f64, weight: f64, gain: f64) -> Term {
    let vt_mv = pair_sigma_mv(constants.avt_mv_um, device);
    let beta_pct = pair_sigma_mv(constants.abeta_pct_um, device);
    let pair_mv = input_pair_mv(vt_mv, beta_pct, constants.rho, gm_id_per_v);
    Term {
        vt_mv,
        beta_mv: beta_term_mv(beta_pct, gm_id_per_v),
        pair_mv,
        weight,
        referred_mv: weight * pair_mv / gain,
    }
}

// ------------------------------------------------------------------------------
// Trajectory of the decision
// ------------------------------------------------------------------------------

pub struct Window {
    pub steps:          Vec<Step>,
    pub start_di_v:     f64,
    pub latch_current_a: f64,
    pub latch_source_v: f64,
    pub peak_s:         f64,
    pub peak_di_v:      f64,
    pub peak_out_v:     f64,
    pub switch_gm_id:   f64,
    pub latch_n_gm_id:  f64,
    pub latch_p_gm_id:  f64,
    pub end_s:          f64,
}

// From the rising edge of CK, the input pair charges di from VSS, the switches let go of
// on and op as di rises, and the latch pulls them down and regenerates. The common mode
// is followed in time with the node capacitances, and on - op is linear about it,
// growing at (gm of both latch devices - gds of the switch and latch) / C. The window
// goes on after the switches are off and di has stopped, because the latch pair keeps
// acting on on - op until regeneration has swamped it.
pub fn decision_window(
    tables: &Tables,
    comparator: &Comparator,
    at: &Condition,
    capacitance: &Capacitance,
) -> Result<Window, OffsetError> {
    let (vdd, temp) = (at.vdd_v, at.temp_c);
    let curve = input_curve(tables, comparator, at)?;
    let farads = |ff: f64| ff * 1e-15;
    let (c_di, c_di_diff) = (farads(capacitance.di_ff), farads(capacitance.di_diff_ff));
    let c_tail = farads(capacitance.di_tail_ff);
    let (c_out, c_out_diff) = (farads(capacitance.out_ff), farads(capacitance.out_diff_ff));
    let dt = WINDOW_STEP_S;

    // While CK is low the input pair pulls the tail node down to about VCM. When CK rises
    // the tail jumps to its balance and then follows di, and through the wiring between
    // them it lifts both di nodes alike, which gives di a start that the input has not
    // integrated. The charge on di is therefore c_di di - c_tail (tail - VCM).
    if !(capacitance.di_tail_ff >= 0.0 && capacitance.di_tail_ff <= capacitance.di_ff) {
        return Err(OffsetError::Window(format!(
            "di couples {:.3} fF to the tail, which is not between 0 and its {:.3} fF",
            capacitance.di_tail_ff, capacitance.di_ff
        )));
    }
    let start_v = at.vdd_v / 2.0;
    let charges: Vec<f64> = (0..curve.points.len())
        .map(|index| {
            let di_v = index as f64 * curve.step_v;
            c_di * di_v - c_tail * (curve.tails[index] - start_v)
        })
        .collect();
    if charges.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(OffsetError::Window(format!(
            "at {at} the charge on di does not rise with di, because the tail node follows it too closely"
        )));
    }
    let di_at = |charge: f64| -> f64 {
        let last = charges.len() - 1;
        if charge >= charges[last] {
            return last as f64 * curve.step_v;
        }
        let above = charges.partition_point(|&value| value <= charge).max(1);
        let (low, high) = (charges[above - 1], charges[above]);
        let fraction = if high > low { ((charge - low) / (high - low)).clamp(0.0, 1.0) } else { 0.0 };
        (above as f64 - 1.0 + fraction) * curve.step_v
    };

    let mut charge = 0.0;
    let start_di_v = di_at(charge);
    let (mut di, mut out, mut gain, mut log_weight) = (start_di_v, vdd, 0.0, 0.0_f64);
    let mut steps = Vec::new();
    let mut peak = (f64::NEG_INFINITY, 0, 0.0, 0.0, [0.0; 3]);
    let mut start = None;
    let count = (WINDOW_LIMIT_S / dt).round() as usize;
    for index in 0..count {
        let input = curve.at(di);
        let switch = conduction(&tables.pfet, &comparator.switch_p, temp, vdd - di, vdd - out, 0.0)?;
        let source = latch_source(tables, comparator, temp, vdd, out)?;
        let latch_n = conduction(&tables.nfet, &comparator.latch_n, temp, out - source, out - source, source)?;
        let latch_p = conduction(&tables.pfet, &comparator.latch_p, temp, vdd - out, vdd - out, 0.0)?;
        start.get_or_insert((latch_n.current_a, source));

        steps.push(Step {
            gm_switch_s: switch.gm_s,
            gm_latch_n_s: latch_n.gm_s,
            gm_latch_p_s: latch_p.gm_s,
            gain,
            log_weight,
        });
        if log_weight > peak.0 {
            peak = (log_weight, index, di, out, [switch.gm_id, latch_n.gm_id, latch_p.gm_id]);
        } else if log_weight < peak.0 - WINDOW_FALL {
            let [switch_gm_id, latch_n_gm_id, latch_p_gm_id] = peak.4;
            let (latch_current_a, latch_source_v) = start.unwrap_or_default();
            return Ok(Window {
                steps,
                start_di_v,
                latch_current_a,
                latch_source_v,
                peak_s: peak.1 as f64 * dt,
                peak_di_v: peak.2,
                peak_out_v: peak.3,
                switch_gm_id,
                latch_n_gm_id,
                latch_p_gm_id,
                end_s: index as f64 * dt,
            });
        }

        let regeneration = latch_n.gm_s + latch_p.gm_s - switch.gds_s - latch_n.gds_s - latch_p.gds_s;
        let drive = switch.current_a + latch_p.current_a - latch_n.current_a;
        let load = switch.gds_s + latch_n.gm_s + latch_n.gds_s + latch_p.gm_s + latch_p.gds_s;
        charge += dt * input.current_a;
        di = di_at(charge).min(vdd);
        gain += dt * (input.gm_s - input.gds_s * gain) / c_di_diff;
        // Backward Euler in the common mode, since the switches in deep triode hold on
        // and op with a time constant shorter than the step.
        out = (out + dt * drive / (c_out + dt * load)).min(vdd);
        log_weight -= dt * regeneration / c_out_diff;
    }
    Err(OffsetError::Window(format!(
        "at {at} the latch has not regenerated {:.0} ns after CK rises",
        WINDOW_LIMIT_S * 1e9
    )))
}

// Node between the latch nfets and the latch tail (gate at VDD), where the tail carries
// the current of both latch nfets with on and op at out_v
fn latch_source(
    tables: &Tables,
    comparator: &Comparator,
    temp_c: f64,
    vdd_v: f64,
    out_v: f64,
) -> Result<f64, OffsetError> {
    let excess = |node: f64| -> Result<f64, OffsetError> {
        let tail = conduction(&tables.nfet, &comparator.latch_tail_n, temp_c, vdd_v, node, 0.0)?;
        let latch = conduction(&tables.nfet, &comparator.latch_n, temp_c, out_v - node, out_v - node, node)?;
        Ok(tail.current_a - 2.0 * latch.current_a)
    };
    let (mut low, mut high) = (0.0, out_v);
    for _ in 0..SOURCE_STEPS {
        let middle = 0.5 * (low + high);
        if excess(middle)? > 0.0 {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(0.5 * (low + high))
}

// Current, gm and gds of one input device's side against di
struct InputCurve {
    step_v: f64,
    points: Vec<[f64; 3]>,
    tails:  Vec<f64>,
}

impl InputCurve {
    // Linear between points; past the last point the stage has stopped charging di.
    fn at(&self, di_v: f64) -> Conduction {
        let position = di_v / self.step_v;
        let index = position.floor().max(0.0) as usize;
        let [current_a, gm_s, gds_s] = if index + 1 < self.points.len() {
            let fraction = position - index as f64;
            let (low, high) = (self.points[index], self.points[index + 1]);
            [0, 1, 2].map(|k| low[k] + fraction * (high[k] - low[k]))
        } else {
            [0.0; 3]
        };
        Conduction { current_a, gm_s, gds_s, gm_id: 0.0 }
    }
}

// The input stage at di from VSS up to where the tail node no longer balances inside the
// tables, which is where di has come within the tables' smallest VSD of it.
fn input_curve(tables: &Tables, comparator: &Comparator, at: &Condition) -> Result<InputCurve, OffsetError> {
    let step_v = at.vdd_v / INPUT_POINTS as f64;
    let width = width_um(&comparator.input_p);
    let (mut points, mut tails) = (Vec::new(), Vec::new());
    for index in 0..=INPUT_POINTS {
        match tail_node(tables, comparator, at, index as f64 * step_v) {
            Ok((tail_v, point)) => {
                let current_a = point.id_per_w_a_um * width;
                let gm_s = point.gm_id_per_v * current_a;
                points.push([current_a, gm_s, gm_s / point.gm_gds]);
                tails.push(tail_v);
            }
            Err(error) if index == 0 => return Err(error),
            Err(_) => break,
        }
    }
    Ok(InputCurve { step_v, points, tails })
}

// Tail node while CK is high, where the tail current (gate at VSS) equals the current of
// both input devices, with VINT = VCM = VDD/2 and both di nodes at di_v.
fn tail_node(
    tables: &Tables,
    comparator: &Comparator,
    at: &Condition,
    di_v: f64,
) -> Result<(f64, Point), OffsetError> {
    let table = &tables.pfet;
    let (vdd, temp) = (at.vdd_v, at.temp_c);
    let vcm = vdd / 2.0;
    let tail = &comparator.tail_p;
    let input = &comparator.input_p;
    let axes = &table.axes;
    let vds_min = axes.vds_v[0];
    let vsb_max = axes.vsb_v[axes.vsb_v.len() - 1];

    // Below the tables' smallest VSD the tail is in deep triode, where its current is
    // taken as proportional to VSD. At ss, 1.0 V, -40 C the tail node sits there.
    let input_at = |node: f64| lookup(table, temp, input.l_um, node - vcm, node - di_v, vdd - node);
    let excess = |node: f64| -> Result<f64, OffsetError> {
        let vsd = vdd - node;
        let tail_point = lookup(table, temp, tail.l_um, vdd, vsd.max(vds_min), 0.0)?;
        let scale = (vsd / vds_min).min(1.0);
        let input_point = input_at(node)?;
        let supplied = scale * tail_point.id_per_w_a_um * width_um(tail);
        let drawn = 2.0 * input_point.id_per_w_a_um * width_um(input);
        Ok(supplied - drawn)
    };

    let mut low = vcm.max(di_v + vds_min).max(vdd - vsb_max);
    let mut high = vdd;
    if low >= high {
        return Err(OffsetError::Bias(format!(
            "at {at} the tail node has no room inside the tables (from {low:.3} V to {high:.3} V)"
        )));
    }
    let (at_low, at_high) = (excess(low)?, excess(high)?);
    if !(at_low > 0.0 && at_high < 0.0) {
        return Err(OffsetError::Bias(format!(
            "at {at} the tail and input currents do not cross between {low:.3} V and \
             {high:.3} V on the tail node (tail minus inputs {:.3e} A to {:.3e} A)",
            at_low, at_high
        )));
    }
    for _ in 0..SOLVE_STEPS {
        let middle = 0.5 * (low + high);
        if excess(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let node = 0.5 * (low + high);
    Ok((node, input_at(node)?))
}

// ------------------------------------------------------------------------------
// Inverse
// ------------------------------------------------------------------------------

// Input finger width whose total sigma is target_mv, with every other device as given.
// A wider finger lowers the total, because the VT term falls and the gain rises.
pub fn input_width_with(
    tables: &Tables,
    comparator: &Comparator,
    matching: &Matching,
    at: &Condition,
    target_mv: f64,
    l_um: f64,
    fingers: u32,
) -> Result<f64, OffsetError> {
    if !(target_mv.is_finite() && target_mv > 0.0) {
        let message = format!("a target sigma of {target_mv} mV is not above zero");
        return Err(OffsetError::Target(message));
    }
    let total = |w_um: f64| -> Result<f64, OffsetError> {
        let mut trial = comparator.clone();
        trial.input_p = Device { w_um, l_um, fingers };
        Ok(breakdown_with(tables, &trial, matching, at)?.total_mv)
    };

    let narrow = total(MIN_INPUT_FINGER_W_UM)?;
    if narrow <= target_mv {
        return Err(OffsetError::Target(format!(
            "a target of {target_mv} mV is out of reach at {at}: the narrowest input finger \
             ({MIN_INPUT_FINGER_W_UM} um, L = {l_um} um, {fingers} fingers) already gives \
             {narrow:.3} mV, and a finger may not be narrower"
        )));
    }
    let wide = total(MAX_INPUT_FINGER_W_UM)?;
    if wide >= target_mv {
        return Err(OffsetError::Target(format!(
            "a target of {target_mv} mV is out of reach at {at}: input fingers of \
             {MAX_INPUT_FINGER_W_UM} um (L = {l_um} um, {fingers} fingers) still give {wide:.3} mV"
        )));
    }

    // Bisection in the logarithm of the width
    let (mut low, mut high) = (MIN_INPUT_FINGER_W_UM.ln(), MAX_INPUT_FINGER_W_UM.ln());
    for _ in 0..SOLVE_STEPS {
        let middle = 0.5 * (low + high);
        if total(middle.exp())? > target_mv {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((0.5 * (low + high)).exp())
}
