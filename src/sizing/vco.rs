// ==============================================================================
// vco.rs  V-to-I stage and ring frequency
// ==============================================================================

use std::fmt;

use crate::design::Device;
use crate::gmid::{Bias, Table, Target};

// The follower's saturation voltage is read at this drain-source voltage, well inside
// saturation for a native device at a few microamperes.
pub const SATURATED_VDS_V: f64 = 0.4;

// Lowest drain-source voltage of the tables
pub const TABLE_VDS_MIN_V: f64 = 0.05;

pub const VCTL_MIN_V: f64 = 0.3;

// Currents searched for the solution, in amperes
const CURRENT_SPAN_A: (f64, f64) = (1e-10, 1e-2);
const SCAN_POINTS: usize = 121;
const BISECTIONS: usize = 80;

// ------------------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub enum VcoError {
    Input(String),
    // Below the least current the tables hold, which bounds it from above
    BelowTables { vctl_v: f64, bound_a: f64 },
    // The stage's current lies outside what the tables cover at this bias
    OutOfTables { vctl_v: f64, message: String },
}

impl fmt::Display for VcoError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            VcoError::Input(message) => write!(f, "{message}"),
            VcoError::BelowTables { vctl_v, bound_a } => {
                write!(f, "Vctl = {vctl_v} V: the current lies below {bound_a:.3e} A, the least the tables hold")
            }
            VcoError::OutOfTables { vctl_v, message } => {
                write!(f, "Vctl = {vctl_v} V: no current within the tables ({message})")
            }
        }
    }
}

impl std::error::Error for VcoError {}

// ------------------------------------------------------------------------------
// Stage
// ------------------------------------------------------------------------------

// The native follower (nfet_03v3_nvt, drain at VDD, gate at Vctl) drives R from its source
// into an NMOS diode (nfet_01v8_lvt) whose current is mirrored to the ring.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    pub native: Device,
    pub diode:  Device,
    pub r_ohm:  f64,
}

// The tables of one process corner, and the temperature and supply
pub struct Condition<'a> {
    pub native: &'a Table,
    pub diode:  &'a Table,
    pub temp_c: f64,
    pub vdd_v:  f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Solution {
    pub current_a:      f64,
    pub linear_a:       f64,
    // The follower's VDS lies below its saturation voltage, or the ceiling is the lesser
    // current
    pub ceiling_a:      f64,
    pub triode:         bool,
    pub source_v:       f64,
    pub diode_vgs_v:    f64,
    pub native_vgs_v:   f64,
    pub native_vdsat_v: f64,
}

fn total_w(device: &Device) -> f64 {
    device.w_um * f64::from(device.fingers)
}

impl Stage {
    pub fn check(&self) -> Result<(), VcoError> {
        for (name, device) in [("native", &self.native), ("diode", &self.diode)] {
            if !(device.w_um > 0.0 && device.l_um > 0.0 && device.fingers > 0) {
                return Err(VcoError::Input(format!("{name} device has no size: {device:?}")));
            }
        }
        if !(self.r_ohm > 0.0 && self.r_ohm.is_finite()) {
            return Err(VcoError::Input(format!("R = {} ohm is not a resistance", self.r_ohm)));
        }
        Ok(())
    }

    // VGS of the diode, whose drain sits at its gate
    pub fn diode_vgs(&self, condition: &Condition, current_a: f64) -> Result<f64, String> {
        let target = current_a / total_w(&self.diode);
        let id_at = |vgs: f64| -> Result<f64, String> {
            let bias = Bias {
                temp_c: condition.temp_c,
                l_um:   self.diode.l_um,
                vsb_v:  0.0,
                vgs_v:  vgs,
                vds_v:  vgs,
            };
            condition.diode.at(&bias).map(|point| point.id_per_w_a_um).map_err(|e| e.to_string())
        };
        let (mut low, mut high) = (TABLE_VDS_MIN_V, condition.diode.axes.vgs_v.last().copied().unwrap_or(0.0));
        if id_at(low)? > target || id_at(high)? < target {
            return Err(format!("diode current {current_a:.3e} A is outside its table"));
        }
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            if id_at(middle)? < target {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }

    fn native_point(
        &self,
        condition: &Condition,
        current_a: f64,
        source_v: f64,
        vds_v: f64,
    ) -> Result<(f64, f64), String> {
        let mut bias = Bias {
            temp_c: condition.temp_c,
            l_um:   self.native.l_um,
            vsb_v:  source_v,
            vgs_v:  0.0,
            vds_v,
        };
        let target = Target::IdPerW(current_a / total_w(&self.native));
        bias.vgs_v = condition.native.solve_vgs(target, &bias).map_err(|e| e.to_string())?;
        let point = condition.native.at(&bias).map_err(|e| e.to_string())?;
        Ok((bias.vgs_v, point.vdsat_v))
    }

    // Vctl that carries a current in the linear branch, with the follower at its own VDS
    fn linear_vctl(&self, condition: &Condition, current_a: f64) -> Result<f64, String> {
        let diode_vgs = self.diode_vgs(condition, current_a)?;
        let source = current_a * self.r_ohm + diode_vgs;
        // A follower left with less than the tables' least VDS carries no more current in
        // this branch; the ceiling takes over there.
        let vds = condition.vdd_v - source;
        if vds < TABLE_VDS_MIN_V {
            return Ok(f64::INFINITY);
        }
        let (native_vgs, _) = self.native_point(condition, current_a, source, vds)?;
        Ok(native_vgs + source)
    }

    // Excess of I R over the room that the saturated follower leaves below VDD
    fn ceiling_excess(&self, condition: &Condition, current_a: f64) -> Result<(f64, f64), String> {
        let diode_vgs = self.diode_vgs(condition, current_a)?;
        let source = current_a * self.r_ohm + diode_vgs;
        if source >= condition.vdd_v {
            return Ok((source - condition.vdd_v + TABLE_VDS_MIN_V, TABLE_VDS_MIN_V));
        }
        let (_, vdsat) = self.native_point(condition, current_a, source, SATURATED_VDS_V)?;
        Ok((current_a * self.r_ohm - (condition.vdd_v - vdsat - diode_vgs), vdsat))
    }

    // Current of the stage: (Vctl - VTH)/R with VTH = VGS,nvt(I, VSB) + VGS,n(I), bounded
    // near Vctl = VDD by (VDD - VDS,nvt - VGS,n(I))/R.
    pub fn current(&self, condition: &Condition, vctl_v: f64) -> Result<Solution, VcoError> {
        self.check()?;
        if !(vctl_v.is_finite() && vctl_v >= VCTL_MIN_V - 1e-12) {
            return Err(VcoError::Input(format!(
                "Vctl = {vctl_v} V is below the control range, which starts at {VCTL_MIN_V} V"
            )));
        }
        if vctl_v > condition.vdd_v + 1e-12 {
            return Err(VcoError::Input(format!(
                "Vctl = {vctl_v} V is above VDD = {} V",
                condition.vdd_v
            )));
        }
        let out_of_tables = |message: String| VcoError::OutOfTables { vctl_v, message };
        let unsolved = |unsolved: Unsolved| match unsolved {
            Unsolved::Below(bound_a) => VcoError::BelowTables { vctl_v, bound_a },
            Unsolved::Beyond(message) => VcoError::OutOfTables { vctl_v, message },
        };

        let linear = solve(|current| self.linear_vctl(condition, current).map(|v| v - vctl_v))
            .map_err(unsolved)?;
        let ceiling = solve(|current| self.ceiling_excess(condition, current).map(|v| v.0))
            .map_err(unsolved)?;

        let current = linear.min(ceiling);
        let diode_vgs = self.diode_vgs(condition, current).map_err(out_of_tables)?;
        let source = current * self.r_ohm + diode_vgs;
        let (_, vdsat) = self.ceiling_excess(condition, current).map_err(out_of_tables)?;
        Ok(Solution {
            current_a:      current,
            linear_a:       linear,
            ceiling_a:      ceiling,
            // The linear branch stops where the follower's VDS reaches the tables' least,
            // which counts as triode too.
            triode:         ceiling < linear
                || condition.vdd_v - source < vdsat.max(TABLE_VDS_MIN_V + 1e-3),
            source_v:       source,
            diode_vgs_v:    diode_vgs,
            native_vgs_v:   vctl_v - source,
            native_vdsat_v: vdsat,
        })
    }
}

// Root of a rising function of the current, from a log scan and bisection. Points where
// the tables do not reach are passed over in the scan.
enum Unsolved {
    Below(f64),
    Beyond(String),
}

fn solve(function: impl Fn(f64) -> Result<f64, String>) -> Result<f64, Unsolved> {
    let (low_end, high_end) = CURRENT_SPAN_A;
    let step = (high_end / low_end).ln() / (SCAN_POINTS - 1) as f64;
    let at = |index: usize| low_end * (step * index as f64).exp();

    let mut below: Option<f64> = None;
    let mut last_error = String::from("no point of the scan lies within the tables");
    for index in 0..SCAN_POINTS {
        let current = at(index);
        match function(current) {
            Ok(value) if value < 0.0 => below = Some(current),
            Ok(_) => {
                let Some(mut low) = below else {
                    return Err(Unsolved::Below(current));
                };
                let mut high = current;
                for _ in 0..BISECTIONS {
                    let middle = (low * high).sqrt();
                    match function(middle) {
                        Ok(value) if value < 0.0 => low = middle,
                        Ok(_) => high = middle,
                        Err(message) => return Err(Unsolved::Beyond(message)),
                    }
                }
                return Ok((low * high).sqrt());
            }
            Err(message) => {
                if below.is_some() {
                    return Err(Unsolved::Beyond(format!("the current lies beyond the tables: {message}")));
                }
                last_error = message;
            }
        }
    }
    Err(Unsolved::Beyond(last_error))
}

// ------------------------------------------------------------------------------
// Ring
// ------------------------------------------------------------------------------

// A ring of K/2 non-overlap stages with a crossover runs K starved-stage delays a period.
// Each delay is the charge of the stage's load to the switching threshold by the mirrored
// current.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ring {
    pub delays_per_period: u32,
    pub mirror_ratio:      f64,
    pub load_ff:           f64,
    pub trip_fraction:     f64,
}

impl Ring {
    pub fn check(&self) -> Result<(), VcoError> {
        if self.delays_per_period < 2
            || !(self.mirror_ratio > 0.0 && self.mirror_ratio.is_finite())
            || !(self.load_ff > 0.0 && self.load_ff.is_finite())
            || !(self.trip_fraction > 0.0 && self.trip_fraction < 1.0)
        {
            return Err(VcoError::Input(format!("ring has no valid size: {self:?}")));
        }
        Ok(())
    }

    pub fn frequency_hz(&self, stage_current_a: f64, vdd_v: f64) -> Result<f64, VcoError> {
        self.check()?;
        if !(stage_current_a > 0.0 && vdd_v > 0.0) {
            return Err(VcoError::Input(format!(
                "no frequency for {stage_current_a} A at VDD = {vdd_v} V"
            )));
        }
        let delay_s = self.load_ff * 1e-15 * self.trip_fraction * vdd_v
            / (self.mirror_ratio * stage_current_a);
        Ok(1.0 / (f64::from(self.delays_per_period) * delay_s))
    }

    // Stage current that gives a frequency
    pub fn current_for_a(&self, frequency_hz: f64, vdd_v: f64) -> Result<f64, VcoError> {
        self.check()?;
        Ok(frequency_hz * f64::from(self.delays_per_period) * self.load_ff * 1e-15
            * self.trip_fraction * vdd_v / self.mirror_ratio)
    }
}
