// ==============================================================================
// swing.rs  Integrator swing of the held loop
// ==============================================================================

use std::f64::consts::PI;
use std::fmt;

// Record of the swing estimate, in clock periods: settling first, then the record
pub const SETTLING_PERIODS: usize = 24;
pub const RECORD_PERIODS:   usize = 256;

// Tone bin of the record, an odd prime so that the tone visits many phases
pub const TONE_BIN: usize = 5;

#[derive(Debug, Clone, PartialEq)]
pub struct SwingError(pub String);

impl fmt::Display for SwingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}", self.0)
    }
}

impl std::error::Error for SwingError {}

// K paths share one active-RC integrator: Rin = R from the input, K legs of K R from the
// held decisions, Cint from SUM to VINT. Full scale is VCM plus or minus VDD/2.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Integrator {
    pub paths:  u32,
    pub fs_hz:  f64,
    pub rc_s:   f64,
    pub vdd_v:  f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Swing {
    pub peak_to_peak_v: f64,
    pub highest_v:      f64,
    pub lowest_v:       f64,
    pub ones_fraction:  f64,
}

impl Integrator {
    pub fn check(&self) -> Result<(), SwingError> {
        let positive = |value: f64| value > 0.0 && value.is_finite();
        if self.paths < 1 {
            return Err(SwingError(format!("K = {} paths; at least one is needed", self.paths)));
        }
        for (name, value) in [("fs", self.fs_hz), ("RC", self.rc_s), ("VDD", self.vdd_v)] {
            if !positive(value) {
                return Err(SwingError(format!("{name} = {value} must be positive and finite")));
            }
        }
        Ok(())
    }

    // Zero input settles into runs of K highs and K lows, over which the number of high legs
    // rises from K/2 to K and falls back in K intervals. VINT then moves by VDD T / (4 RC).
    pub fn idle_swing_v(&self) -> Result<f64, SwingError> {
        self.check()?;
        Ok(self.vdd_v / (4.0 * self.rc_s * self.fs_hz))
    }

    // Peak-to-peak swing of VINT about VCM with a sine of the given level, decisions taken
    // with no delay at each path's phase edge and held for one period. The sine is
    // integrated exactly between edges.
    pub fn swing(&self, level_dbfs: f64) -> Result<Swing, SwingError> {
        self.check()?;
        if !(level_dbfs.is_finite() && level_dbfs <= 0.0) {
            return Err(SwingError(format!("{level_dbfs} dBFS lies above full scale")));
        }
        let paths = self.paths as usize;
        let amplitude = 10f64.powf(level_dbfs / 20.0);
        let interval_s = 1.0 / (self.fs_hz * paths as f64);
        let omega = 2.0 * PI * TONE_BIN as f64 * self.fs_hz / RECORD_PERIODS as f64;
        let rate = 0.5 * self.vdd_v / self.rc_s;

        // Half the legs high, so that the loop starts at balance
        let mut decisions: Vec<f64> = (0..paths).map(|i| if i % 2 == 0 { 1.0 } else { -1.0 }).collect();
        let mut vint = 0.0f64;
        let mut highest = f64::NEG_INFINITY;
        let mut lowest = f64::INFINITY;
        let mut ones = 0usize;
        let edges = (SETTLING_PERIODS + RECORD_PERIODS) * paths;

        for edge in 0..edges {
            let path = edge % paths;
            decisions[path] = if vint > 0.0 { 1.0 } else { -1.0 };
            let recording = edge >= SETTLING_PERIODS * paths;
            if recording && decisions[path] > 0.0 {
                ones += 1;
            }

            let start = edge as f64 * interval_s;
            let feedback: f64 = decisions.iter().sum::<f64>() / paths as f64;
            let input_integral = |span: f64| {
                amplitude * ((omega * start).cos() - (omega * (start + span)).cos()) / omega
            };
            let middle = vint - rate * (input_integral(0.5 * interval_s) + feedback * 0.5 * interval_s);
            vint -= rate * (input_integral(interval_s) + feedback * interval_s);

            if recording {
                for value in [middle, vint] {
                    highest = highest.max(value);
                    lowest = lowest.min(value);
                }
            }
        }
        Ok(Swing {
            peak_to_peak_v: highest - lowest,
            highest_v:      highest,
            lowest_v:       lowest,
            ones_fraction:  ones as f64 / (RECORD_PERIODS * paths) as f64,
        })
    }

    // RC whose swing at a level equals a target, by bisection; the swing falls as 1/RC
    pub fn rc_for_swing_s(&self, level_dbfs: f64, target_v: f64) -> Result<f64, SwingError> {
        if !(target_v > 0.0 && target_v.is_finite()) {
            return Err(SwingError(format!("target swing {target_v} V must be positive")));
        }
        let at = |rc_s: f64| Integrator { rc_s, ..*self }.swing(level_dbfs).map(|s| s.peak_to_peak_v);
        let reference = at(1.0 / self.fs_hz)?;
        // The swing scales exactly as 1/RC, because the decisions see only the sign of VINT.
        Ok(reference / target_v / self.fs_hz)
    }
}
