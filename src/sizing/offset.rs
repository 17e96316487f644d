// ==============================================================================
// offset.rs  Pelgrom offset of the comparator
// ==============================================================================

use std::fmt;
use std::path::Path;

use thiserror::Error;

use crate::design::{Comparator, Device, MIN_INPUT_FINGER_W_UM, NFET, PFET};
use crate::gmid::table::{self, Bias, LookupError, Point, Table, TableError, Target};
use crate::ngspice::figure;

// ------------------------------------------------------------------------------
// Limits
// ------------------------------------------------------------------------------

// Widest input finger that the inverse tries
pub const MAX_INPUT_FINGER_W_UM: f64 = 100.0;

// Bisection steps of the bias and width solves
const SOLVE_STEPS: usize = 60;

// Groups that the model reads
const MODELLED: [&str; 5] = ["tail_p", "input_p", "switch_p", "latch_n", "latch_p"];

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

// The `name = value` lines that benches/matching.sp prints
pub fn parse_matching(file: &str, text: &str) -> Result<Matching, OffsetError> {
    let fail = |message: String| OffsetError::Matching { file: file.to_string(), message };
    let value = |name: &str| figure(text, name).map_err(&fail);

    let mut devices = Vec::new();
    for device in ["nfet", "pfet"] {
        let avt_mv_um = value(&format!("avt_{device}_mv_um"))?;
        let abeta_pct_um = value(&format!("abeta_{device}_pct_um"))?;
        let rho = value(&format!("rho_{device}"))?;
        if avt_mv_um <= 0.0 {
            return Err(fail(format!("avt_{device}_mv_um = {avt_mv_um} is not above zero")));
        }
        if abeta_pct_um < 0.0 {
            return Err(fail(format!("abeta_{device}_pct_um = {abeta_pct_um} is negative")));
        }
        if !(-1.0..=1.0).contains(&rho) {
            return Err(fail(format!("rho_{device} = {rho} is not a correlation (-1 to 1)")));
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

pub fn integration_gain(gm_id_per_v: f64, release_v: f64) -> f64 {
    gm_id_per_v * release_v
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

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Operating {
    pub latch_current_ua: f64,
    pub switch_vsg_v:     f64,
    pub switch_gm_id:     f64,
    pub latch_n_gm_id:    f64,
    pub release_v:        f64,
    pub tail_v:           f64,
    pub input_vsg_v:      f64,
    pub input_gm_id:      f64,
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
        write!(
            f,
            "latch current {:.2} uA, switch VSG {:.3} V (gm/ID {:.2}), latch_n gm/ID {:.2}, \
             release at {:.3} V, tail node {:.3} V, input VSG {:.3} V (gm/ID {:.2})",
            op.latch_current_ua,
            op.switch_vsg_v,
            op.switch_gm_id,
            op.latch_n_gm_id,
            op.release_v,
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
    let tables = Tables::open(tables, at.corner)?;
    breakdown_with(&tables, comparator, matching, at)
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

pub fn breakdown_with(
    tables: &Tables,
    comparator: &Comparator,
    matching: &Matching,
    at: &Condition,
) -> Result<Breakdown, OffsetError> {
    check_condition(tables, at)?;
    for (group, device) in comparator.groups() {
        if MODELLED.contains(&group) {
            check_device(group, device)?;
        }
    }
    let vdd = at.vdd_v;
    let temp = at.temp_c;

    // Release of the switches
    let latch_n = &comparator.latch_n;
    let switch = &comparator.switch_p;
    let latch_point = lookup(&tables.nfet, temp, latch_n.l_um, vdd, vdd, 0.0)?;
    let latch_current = latch_point.id_per_w_a_um * latch_n.w_um * latch_n.fingers as f64;
    let switch_bias =
        Bias { temp_c: temp, l_um: switch.l_um, vsb_v: 0.0, vgs_v: 0.0, vds_v: vdd / 2.0 };
    let wanted = latch_current / (switch.w_um * switch.fingers as f64);
    let switch_vsg = tables.pfet.solve_vgs(Target::IdPerW(wanted), &switch_bias).map_err(|error| {
        OffsetError::Bias(format!(
            "the switches never carry the latch current of {:.1} uA at {at}: {error}",
            latch_current * 1e6
        ))
    })?;
    let release_v = vdd - switch_vsg;
    if release_v <= 0.0 {
        return Err(OffsetError::Bias(format!(
            "the switches need VSG = {switch_vsg:.3} V to carry the latch current of {:.1} uA \
             at {at}, more than VDD, so they never hold on and op",
            latch_current * 1e6
        )));
    }
    let switch_point = tables.pfet.at(&Bias { vgs_v: switch_vsg, ..switch_bias })?;

    // Integrating stage at mid-integration
    let (tail_v, input_point) = input_bias(tables, comparator, at, release_v)?;
    let gain = integration_gain(input_point.gm_id_per_v, release_v);

    // Terms
    let input = term(&matching.pfet, &comparator.input_p, input_point.gm_id_per_v, gain, gain);
    let switch_term = term(&matching.pfet, switch, switch_point.gm_id_per_v, 1.0, gain);
    let latch_n_weight = latch_point.gm_id_per_v / switch_point.gm_id_per_v;
    let latch_n_term = term(&matching.nfet, latch_n, latch_point.gm_id_per_v, latch_n_weight, gain);
    let latch_p_vt_mv = pair_sigma_mv(matching.pfet.avt_mv_um, &comparator.latch_p);
    let latch_p_term = Term {
        vt_mv:       latch_p_vt_mv,
        beta_mv:     0.0,
        pair_mv:     latch_p_vt_mv,
        weight:      0.0,
        referred_mv: 0.0,
    };

    let total_mv = [input, switch_term, latch_n_term, latch_p_term]
        .iter()
        .map(|term| term.referred_mv * term.referred_mv)
        .sum::<f64>()
        .sqrt();

    Ok(Breakdown {
        input,
        switch: switch_term,
        latch_n: latch_n_term,
        latch_p: latch_p_term,
        gain,
        total_mv,
        operating: Operating {
            latch_current_ua: latch_current * 1e6,
            switch_vsg_v: switch_vsg,
            switch_gm_id: switch_point.gm_id_per_v,
            latch_n_gm_id: latch_point.gm_id_per_v,
            release_v,
            tail_v,
            input_vsg_v: tail_v - vdd / 2.0,
            input_gm_id: input_point.gm_id_per_v,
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

// Tail node while CK is high, where the tail current (gate at VSS) equals the current of
// both input devices, with di halfway to its release voltage and VINT = VCM = VDD/2.
fn input_bias(
    tables: &Tables,
    comparator: &Comparator,
    at: &Condition,
    release_v: f64,
) -> Result<(f64, Point), OffsetError> {
    let table = &tables.pfet;
    let (vdd, temp) = (at.vdd_v, at.temp_c);
    let vcm = vdd / 2.0;
    let di = release_v / 2.0;
    let tail = &comparator.tail_p;
    let input = &comparator.input_p;
    let axes = &table.axes;
    let vds_min = axes.vds_v[0];
    let vsb_max = axes.vsb_v[axes.vsb_v.len() - 1];

    // Below the tables' smallest VSD the tail is in deep triode, where its current is
    // taken as proportional to VSD. At ss, 1.0 V, -40 C the tail node sits there.
    let input_at = |node: f64| lookup(table, temp, input.l_um, node - vcm, node - di, vdd - node);
    let excess = |node: f64| -> Result<f64, OffsetError> {
        let vsd = vdd - node;
        let tail_point = lookup(table, temp, tail.l_um, vdd, vsd.max(vds_min), 0.0)?;
        let scale = (vsd / vds_min).min(1.0);
        let input_point = input_at(node)?;
        let supplied = scale * tail_point.id_per_w_a_um * tail.w_um * tail.fingers as f64;
        let drawn = 2.0 * input_point.id_per_w_a_um * input.w_um * input.fingers as f64;
        Ok(supplied - drawn)
    };

    let mut low = vcm.max(di + vds_min).max(vdd - vsb_max);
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
