// ==============================================================================
// fft.rs  SNDR and capture margins of an edge record
// ==============================================================================

use std::f64::consts::PI;
use std::fmt::Write as _;

use super::record::{Record, Signal};
use super::PostError;

// Largest |fs measured / fs - 1| at which the tone is still taken as coherent
pub const FS_TOLERANCE: f64 = 1e-4;

// ------------------------------------------------------------------------------
// Framing
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Framing {
    pub paths:          usize,
    pub rising_s:       Vec<f64>,
    pub rise_capture_s: Vec<f64>,
    pub fall_capture_s: Vec<f64>,
    pub words:          Vec<Vec<bool>>,
    pub fs_measured_hz: f64,
}

impl Framing {
    // The edge that samples D[path] of a period: the rising edge that ends the period for
    // the first half of the paths, the falling edge after it for the second half.
    pub fn capture_s(&self, period: usize, path: usize) -> f64 {
        if path < self.paths / 2 {
            self.rise_capture_s[period]
        } else {
            self.fall_capture_s[period]
        }
    }
}

// Every entry of one signal, the first being its level at the start
fn timeline(record: &Record, signal: Signal) -> Vec<(f64, bool)> {
    record
        .edges
        .iter()
        .filter(|edge| edge.signal == signal)
        .map(|edge| (edge.time_s, edge.level))
        .collect()
}

// Entries after the first; a checked record changes the level at each of them.
fn transitions(entries: &[(f64, bool)]) -> Vec<(f64, bool)> {
    entries.iter().skip(1).copied().collect()
}

fn level_before(entries: &[(f64, bool)], time_s: f64) -> Option<bool> {
    let count = entries.partition_point(|(time, _)| *time < time_s);
    count.checked_sub(1).map(|last| entries[last].1)
}

pub fn frame(record: &Record) -> Result<Framing, PostError> {
    record.check().map_err(PostError::Record)?;
    let words = record.words;

    // Clock edges
    let clock = transitions(&timeline(record, Signal::Cko));
    let rising_s: Vec<f64> = clock
        .iter()
        .filter(|(time, level)| *level && *time >= record.start_s)
        .map(|(time, _)| *time)
        .collect();
    let falling_s: Vec<f64> = clock.iter().filter(|(_, level)| !*level).map(|(time, _)| *time).collect();
    if rising_s.len() < words + 1 {
        return Err(PostError::Short(format!(
            "{words} words need {} CKO rising edges at or after start_s = {:e} s, and the record holds {}",
            words + 1,
            record.start_s,
            rising_s.len()
        )));
    }
    let rise_capture_s: Vec<f64> = rising_s[1..=words].to_vec();
    let mut fall_capture_s = Vec::with_capacity(words);
    for rise in &rise_capture_s {
        let after = falling_s.partition_point(|time| time <= rise);
        let Some(fall) = falling_s.get(after) else {
            return Err(PostError::Short(format!(
                "{words} words need a CKO falling edge after the rising edge at {rise:e} s, and the record ends before one"
            )));
        };
        fall_capture_s.push(*fall);
    }

    // Coherence is judged by the caller; only a span of zero is refused here.
    let span_s = rising_s[words] - rising_s[0];
    if span_s <= 0.0 {
        return Err(PostError::Record(format!("CKO rising edges r_0 and r_{words} coincide at {:e} s", rising_s[0])));
    }
    let fs_measured_hz = words as f64 / span_s;

    // Samples
    let mut framing = Framing {
        paths: record.paths,
        rising_s,
        rise_capture_s,
        fall_capture_s,
        words: vec![vec![false; record.paths]; words],
        fs_measured_hz,
    };
    for path in 0..record.paths {
        let entries = timeline(record, Signal::D(path));
        for word in 0..words {
            let capture = framing.capture_s(word, path);
            framing.words[word][path] = level_before(&entries, capture).ok_or_else(|| {
                PostError::Record(format!("d{path} has no level before its capture edge at {capture:e} s"))
            })?;
        }
    }
    Ok(framing)
}

// ------------------------------------------------------------------------------
// Capture margins
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Margins {
    pub setup_s:        f64,
    pub setup_path:     usize,
    pub hold_s:         f64,
    pub hold_path:      usize,
    pub late_decisions: usize,
}

#[derive(Debug, Clone, Copy)]
struct Least {
    value_s: f64,
    path:    usize,
}

fn keep_least(least: &mut Option<Least>, value_s: f64, path: usize) {
    if least.map_or(true, |known| value_s < known.value_s) {
        *least = Some(Least { value_s, path });
    }
}

// A transition of D[i] belongs to the last period m whose nominal sampling instant
// r_m + i T / K is at or before it. Setup runs from the transition to the capture edge of
// its period. Hold runs from the capture edge of the period before to the transition, which
// is the time for which the level captured there stays.
pub fn margins(record: &Record, framing: &Framing) -> Result<Margins, PostError> {
    let words = framing.words.len();
    let period_s = 1.0 / framing.fs_measured_hz;
    let mut setup = None;
    let mut hold = None;
    let mut late_decisions = 0;
    let mut moves = 0;

    for path in 0..record.paths {
        let offset_s = path as f64 * period_s / record.paths as f64;
        for (time_s, _) in transitions(&timeline(record, Signal::D(path))) {
            let count = framing.rising_s.partition_point(|rise| rise + offset_s <= time_s);
            let Some(period) = count.checked_sub(1) else {
                continue;
            };
            if period > words {
                continue;
            }
            moves += 1;
            if period < words {
                let capture_s = framing.capture_s(period, path);
                if time_s < capture_s {
                    keep_least(&mut setup, capture_s - time_s, path);
                } else {
                    late_decisions += 1;
                }
            }
            if period >= 1 {
                keep_least(&mut hold, time_s - framing.capture_s(period - 1, path), path);
            }
        }
    }

    if moves == 0 {
        return Err(PostError::NoMargin("D never moves in the framed record".into()));
    }
    let setup = setup.ok_or_else(|| {
        PostError::NoMargin(format!(
            "no D transition of the framed record comes before its capture edge ({late_decisions} late decisions)"
        ))
    })?;
    let hold = hold.ok_or_else(|| {
        PostError::NoMargin("no D transition follows a capture edge of the framed record".into())
    })?;
    Ok(Margins {
        setup_s: setup.value_s,
        setup_path: setup.path,
        hold_s: hold.value_s,
        hold_path: hold.path,
        late_decisions,
    })
}

// ------------------------------------------------------------------------------
// SNDR
// ------------------------------------------------------------------------------

fn bits_per_word(words: &[Vec<bool>]) -> Result<usize, PostError> {
    let Some(first) = words.first() else {
        return Err(PostError::Spectrum("no words to analyse".into()));
    };
    if first.is_empty() {
        return Err(PostError::Spectrum("word 0 holds no bit".into()));
    }
    if let Some((index, word)) = words.iter().enumerate().find(|(_, word)| word.len() != first.len()) {
        return Err(PostError::Spectrum(format!(
            "word {index} holds {} bits where word 0 holds {}",
            word.len(),
            first.len()
        )));
    }
    Ok(first.len())
}

fn check_osr(osr: usize) -> Result<(), PostError> {
    if osr == 0 {
        return Err(PostError::Spectrum("osr must be at least 1".into()));
    }
    Ok(())
}

// Power of bins 1 to band_bins of a DFT without window, bin by bin, so any length will do
fn in_band_powers(samples: &[f64], band_bins: usize) -> Vec<f64> {
    let length = samples.len();
    let step = 2.0 * PI / length as f64;
    let cosine: Vec<f64> = (0..length).map(|index| (step * index as f64).cos()).collect();
    let sine: Vec<f64> = (0..length).map(|index| (step * index as f64).sin()).collect();
    (1..=band_bins)
        .map(|bin| {
            let (mut real, mut imaginary) = (0.0, 0.0);
            let mut index = 0;
            for sample in samples {
                real += sample * cosine[index];
                imaginary -= sample * sine[index];
                index += bin;
                if index >= length {
                    index -= length;
                }
            }
            real * real + imaginary * imaginary
        })
        .collect()
}

fn in_band_sndr_db(samples: &[f64], tone_bin: usize, band_bins: usize) -> Result<f64, PostError> {
    if tone_bin == 0 || tone_bin > band_bins {
        return Err(PostError::ToneOutsideBand { tone_bin, band_bins });
    }
    if band_bins < 2 {
        return Err(PostError::Spectrum(format!(
            "B holds the tone bin {tone_bin} alone, so there is no in-band noise to measure"
        )));
    }
    let powers = in_band_powers(samples, band_bins);

    // Powers under this floor are rounding of the DFT, far below any real component.
    let largest = samples.iter().fold(0.0_f64, |most, sample| most.max(sample.abs()));
    let floor = (1e-12 * samples.len() as f64 * largest).powi(2);
    let tone = powers[tone_bin - 1];
    let noise: f64 = powers
        .iter()
        .enumerate()
        .filter(|(index, _)| index + 1 != tone_bin)
        .map(|(_, power)| power)
        .sum();
    if tone <= floor {
        return Err(PostError::Spectrum(format!("no power at the tone bin {tone_bin}")));
    }
    if noise <= floor {
        return Err(PostError::NoNoise { tone_bin });
    }
    Ok(10.0 * (tone / noise).log10())
}

// The K bits of each word in phase order, D[0] first, as +1 and -1 at K fs
pub fn bitstream_sndr_db(words: &[Vec<bool>], tone_bin: usize, osr: usize) -> Result<f64, PostError> {
    bits_per_word(words)?;
    check_osr(osr)?;
    let samples: Vec<f64> = words
        .iter()
        .flatten()
        .map(|bit| if *bit { 1.0 } else { -1.0 })
        .collect();
    let band_bins = samples.len() / (2 * osr);
    in_band_sndr_db(&samples, tone_bin, band_bins)
}

// The number of ones in each word, at fs
pub fn sum_sndr_db(words: &[Vec<bool>], tone_bin: usize, osr: usize) -> Result<f64, PostError> {
    let paths = bits_per_word(words)?;
    check_osr(osr)?;
    let samples: Vec<f64> = words
        .iter()
        .map(|word| word.iter().filter(|bit| **bit).count() as f64)
        .collect();
    let band_bins = paths * words.len() / (2 * osr);
    let nyquist_bin = words.len() / 2;
    if band_bins > nyquist_bin {
        return Err(PostError::Spectrum(format!(
            "B ends at bin {band_bins} of the sum, past its Nyquist bin {nyquist_bin}, so K = {paths} must not exceed OSR = {osr}"
        )));
    }
    in_band_sndr_db(&samples, tone_bin, band_bins)
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FftFigures {
    pub sndr_db:        f64,
    pub sum_sndr_db:    f64,
    pub fs_measured_hz: f64,
    pub fs_error:       f64,
    pub setup_ns:       f64,
    pub setup_path:     usize,
    pub hold_ns:        f64,
    pub hold_path:      usize,
    pub late_decisions: usize,
    pub words:          usize,
    pub band_bins:      usize,
}

impl FftFigures {
    pub fn to_lines(&self) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "sndr_db = {:.4}", self.sndr_db);
        let _ = writeln!(out, "sum_sndr_db = {:.4}", self.sum_sndr_db);
        let _ = writeln!(out, "fs_measured_mhz = {:.6}", self.fs_measured_hz * 1e-6);
        let _ = writeln!(out, "fs_coherence_ppm = {:.3}", self.fs_error * 1e6);
        let _ = writeln!(out, "setup_ns = {:.4}", self.setup_ns);
        let _ = writeln!(out, "hold_ns = {:.4}", self.hold_ns);
        let _ = writeln!(out, "late_decisions = {}", self.late_decisions);
        let _ = writeln!(out, "words = {}", self.words);
        out
    }
}

pub fn analyse(record: &Record) -> Result<FftFigures, PostError> {
    let framing = frame(record)?;

    let fs_error = framing.fs_measured_hz / record.fs_hz - 1.0;
    if fs_error.abs() > FS_TOLERANCE {
        return Err(PostError::Incoherent {
            measured_hz: framing.fs_measured_hz,
            nominal_hz:  record.fs_hz,
            ppm:         fs_error * 1e6,
            limit_ppm:   FS_TOLERANCE * 1e6,
        });
    }

    let sndr_db = bitstream_sndr_db(&framing.words, record.tone_bin, record.osr)?;
    let sum_sndr_db = sum_sndr_db(&framing.words, record.tone_bin, record.osr)?;
    let margins = margins(record, &framing)?;
    Ok(FftFigures {
        sndr_db,
        sum_sndr_db,
        fs_measured_hz: framing.fs_measured_hz,
        fs_error,
        setup_ns: margins.setup_s * 1e9,
        setup_path: margins.setup_path,
        hold_ns: margins.hold_s * 1e9,
        hold_path: margins.hold_path,
        late_decisions: margins.late_decisions,
        words: record.words,
        band_bins: record.paths * record.words / (2 * record.osr),
    })
}
