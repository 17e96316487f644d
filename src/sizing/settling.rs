// ==============================================================================
// settling.rs  Settling time constant of the integrator
// ==============================================================================

use std::f64::consts::PI;

use thiserror::Error;

#[derive(Debug, Clone, PartialEq, Error)]
pub enum SettlingError {
    #[error("{name} must be positive and finite, not {value}")]
    NotPositive { name: &'static str, value: f64 },
    #[error("{name} must be finite and not negative, not {value}")]
    Negative { name: &'static str, value: f64 },
    #[error("beta = {0} is above 1; f_3dB cannot lie above f_un")]
    BetaAboveOne(f64),
    #[error("the settling error must lie between 0 and 1, not {0}")]
    ErrorOutOfRange(f64),
}

fn positive(name: &'static str, value: f64) -> Result<f64, SettlingError> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(SettlingError::NotPositive { name, value })
    }
}

// ------------------------------------------------------------------------------
// Time constant
// ------------------------------------------------------------------------------

pub fn feedback_factor(f_un_hz: f64, f_3db_hz: f64) -> Result<f64, SettlingError> {
    positive("f_un", f_un_hz)?;
    positive("f_3dB", f_3db_hz)?;
    let beta = f_3db_hz / f_un_hz;
    if beta > 1.0 {
        return Err(SettlingError::BetaAboveOne(beta));
    }
    Ok(beta)
}

pub fn tau_s(f_un_hz: f64, beta: f64) -> Result<f64, SettlingError> {
    positive("f_un", f_un_hz)?;
    positive("beta", beta)?;
    if beta > 1.0 {
        return Err(SettlingError::BetaAboveOne(beta));
    }
    Ok(1.0 / (2.0 * PI * f_un_hz * beta))
}

// ------------------------------------------------------------------------------
// Settling within a given time
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Settled {
    pub time_constants: f64,
    pub error:          f64,
}

// Error is the part of a step still missing after time_s, exp(-time_s / tau_s).
pub fn within(time_s: f64, tau_s: f64) -> Result<Settled, SettlingError> {
    if !(time_s.is_finite() && time_s >= 0.0) {
        return Err(SettlingError::Negative { name: "time", value: time_s });
    }
    positive("tau", tau_s)?;
    let time_constants = time_s / tau_s;
    Ok(Settled { time_constants, error: (-time_constants).exp() })
}

pub fn time_to_settle(error: f64, tau_s: f64) -> Result<f64, SettlingError> {
    if !(error.is_finite() && error > 0.0 && error <= 1.0) {
        return Err(SettlingError::ErrorOutOfRange(error));
    }
    positive("tau", tau_s)?;
    Ok(-tau_s * error.ln())
}
