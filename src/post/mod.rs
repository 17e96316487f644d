// ==============================================================================
// mod.rs  Analysis of bench outputs
// ==============================================================================

pub mod fft;
pub mod offset_mc;
pub mod record;

use thiserror::Error;

pub use fft::{
    analyse, bitstream_sndr_db, frame, margins, sum_sndr_db, FftFigures, Framing, Margins,
    FS_TOLERANCE,
};
pub use record::{Edge, Record, RecordHeader, Signal};

// ------------------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------------------

#[derive(Debug, Error)]
pub enum PostError {
    #[error("{file}: cannot read ({reason})")]
    Read { file: String, reason: std::io::Error },
    #[error("{file}:{line}: {message}")]
    Line { file: String, line: usize, message: String },
    #[error("{file}: {column} never crosses the threshold {threshold_v} V; it runs from {least_v} V to {greatest_v} V")]
    NoCrossing { file: String, column: String, threshold_v: f64, least_v: f64, greatest_v: f64 },
    #[error("{file}: start_s = {start_s:e} s is at or after {end}, {end_s:e} s")]
    StartPastEnd { file: String, start_s: f64, end: &'static str, end_s: f64 },
    #[error("{0}")]
    Record(String),
    #[error("short record: {0}")]
    Short(String),
    #[error("fs is not coherent: measured {measured_hz} Hz against {nominal_hz} Hz is {ppm:+.3} ppm, beyond {limit_ppm} ppm")]
    Incoherent { measured_hz: f64, nominal_hz: f64, ppm: f64, limit_ppm: f64 },
    #[error("tone bin {tone_bin} lies outside B (bins 1 to {band_bins})")]
    ToneOutsideBand { tone_bin: usize, band_bins: usize },
    #[error("{0}")]
    Spectrum(String),
    #[error("no power in B besides the tone bin {tone_bin}, so the SNDR would be infinite")]
    NoNoise { tone_bin: usize },
    #[error("no margin figure: {0}")]
    NoMargin(String),
}
