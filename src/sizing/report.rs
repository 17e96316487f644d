// ==============================================================================
// report.rs  Sizing report and predictions
// ==============================================================================

use std::fmt::Write as _;

use super::plan::{self, Kit, Point, Sizing, NATIVE, NFET, TONE_DBFS};
use super::margin;
use super::snr;
use super::study::{self, Summary};
use super::vco::{Condition, VcoError, VCTL_MIN_V};

const BISECTIONS: usize = 40;

// Tone phases of an SNDR prediction at the CI record and at the 2,048-word record of the
// datasheet's Row 1 figure. A short record falls into a few clusters of SNDR, so its median
// needs many phases.
pub const PREDICT_PHASES: usize = 128;

// Runs behind a corner's share below Row 1's limit at the CI record: the tone rule's bin at
// 16 tone phases for each of 8 draws of offsets at the extracted comparator's sigma
pub const SHARE_PHASES: usize = 16;
pub const SHARE_DRAWS:  usize = 8;
pub const LONG_PHASES:    usize = 32;
pub const LONG_WORDS:     usize = 2048;

// ------------------------------------------------------------------------------
// Predictions
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub point:          Point,
    pub f_low_mhz:      f64,
    pub f_low_bounded:  bool,
    pub f_high_mhz:     f64,
    pub high_triode:    bool,
    pub vctl_target_v:  Option<f64>,
    pub swing_v:        f64,
    pub sndr:           Summary,
    pub sndr_long:      Summary,
    pub below_share:    f64,
    pub offset_mv:      f64,
}

// SNDR over the tone's phases at the tone rule, and the swing, in the loop model
pub fn loop_prediction(kit: &Kit, sizing: &Sizing, point: &Point, words: usize, phases: usize) -> Result<(Summary, Summary), String> {
    let model = sizing.loop_model(kit, &point.name, point.vdd_v)?;
    let bin = study::tone_bin(model.paths, words, model.osr).map_err(|e| e.to_string())?;
    let jobs = std::thread::available_parallelism().map_or(1, |n| n.get());
    let points = study::sweep(&model, &[bin], phases, words, jobs).map_err(|e| format!("{}: {e}", point.name))?;
    study::summary_of(&points).map_err(|e| e.to_string())
}

// Share of runs below Row 1's limit at the CI record and the tone rule, over tone phases and
// offset draws
pub fn share_below(kit: &Kit, sizing: &Sizing, point: &Point) -> Result<f64, String> {
    let model = sizing.loop_model(kit, &point.name, point.vdd_v)?;
    let words = sizing.loop_sizing.record_words;
    let bin = study::tone_bin(model.paths, words, model.osr).map_err(|e| e.to_string())?;
    let jobs = std::thread::available_parallelism().map_or(1, |n| n.get());
    let points = margin::runs_at(&model, &[bin], words, SHARE_PHASES, SHARE_DRAWS, margin::EXTRACTED_SIGMA_V, jobs)
        .map_err(|e| format!("{}: {e}", point.name))?;
    Ok(margin::Margin::of(&points).map_err(|e| e.to_string())?.below_share)
}

// VCO frequency at one control voltage, or the bound that the tables give below their
// least current
pub fn frequency_mhz(kit: &Kit, sizing: &Sizing, point: &Point, vctl_v: f64) -> Result<(f64, bool, bool), String> {
    let stage = sizing.stage(kit, &point.res, point.temp_c)?;
    let condition = Condition {
        native: kit.device(NATIVE, &point.process)?,
        diode:  kit.device(NFET, &point.process)?,
        temp_c: point.temp_c,
        vdd_v:  point.vdd_v,
    };
    let ring = sizing.ring();
    let (current, bounded, triode) = match stage.current(&condition, vctl_v) {
        Ok(solution) => (solution.current_a, false, solution.triode),
        Err(VcoError::BelowTables { bound_a, .. }) => (bound_a, true, false),
        Err(error) => return Err(format!("{}: {error}", point.name)),
    };
    let hertz = ring.frequency_hz(current, point.vdd_v).map_err(|e| e.to_string())?;
    Ok((hertz / 1e6, bounded, triode))
}

// The corners at which the VCO's Vctl search cannot reach the design's fs
pub fn unreached(predictions: &[Prediction], fs_mhz: f64) -> Option<String> {
    let missed: Vec<String> = predictions
        .iter()
        .filter(|p| p.vctl_target_v.is_none())
        .map(|p| format!("{} ({:.3} MHz at 0.3 V, {:.3} MHz at VDD)", p.point.name, p.f_low_mhz, p.f_high_mhz))
        .collect();
    (!missed.is_empty()).then(|| {
        format!("no Vctl from 0.3 V to VDD gives fs = {fs_mhz} MHz at {}", missed.join(", "))
    })
}

pub fn predict(kit: &Kit, sizing: &Sizing, point: &Point) -> Result<Prediction, String> {
    let (f_low_mhz, f_low_bounded, _) = frequency_mhz(kit, sizing, point, VCTL_MIN_V)?;
    let (f_high_mhz, _, high_triode) = frequency_mhz(kit, sizing, point, point.vdd_v)?;

    // Vctl for the design's fs, by bisection on the rising tuning curve
    let target = sizing.sized.fs_mhz;
    let vctl_target_v = if f_high_mhz < target || (f_low_mhz > target && !f_low_bounded) {
        None
    } else {
        let (mut low, mut high) = (VCTL_MIN_V, point.vdd_v);
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            let below = match frequency_mhz(kit, sizing, point, middle) {
                Ok((mhz, _, _)) => mhz < target,
                Err(message) => return Err(message),
            };
            if below {
                low = middle;
            } else {
                high = middle;
            }
        }
        Some(0.5 * (low + high))
    };

    let (sndr, swing) = loop_prediction(kit, sizing, point, sizing.loop_sizing.record_words, PREDICT_PHASES)?;
    let (sndr_long, _) = loop_prediction(kit, sizing, point, LONG_WORDS, LONG_PHASES)?;
    let below_share = share_below(kit, sizing, point)?;
    let offset_mv = plan::offset_sigma_mv(kit, &sizing.comparator, point)?;
    Ok(Prediction {
        point: point.clone(),
        f_low_mhz,
        f_low_bounded,
        f_high_mhz,
        high_triode,
        vctl_target_v,
        swing_v: swing.median,
        sndr,
        sndr_long,
        below_share,
        offset_mv,
    })
}

pub fn prediction_table(predictions: &[Prediction]) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "| corner | VDD (V) | T (C) | R | f at 0.3 V (MHz) | f at VDD (MHz) | Vctl for fs (V) | swing p-p (mV) | SNDR median / least (dB) | SNDR, {LONG_WORDS} words (dB) | below 35 dB | offset sigma (mV) |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    for p in predictions {
        let low = if p.f_low_bounded {
            format!("below {:.3}", p.f_low_mhz)
        } else {
            format!("{:.1}", p.f_low_mhz)
        };
        let high = format!("{:.1}{}", p.f_high_mhz, if p.high_triode { " (ceiling)" } else { "" });
        let vctl = p.vctl_target_v.map_or("not reached".to_string(), |v| format!("{v:.3}"));
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {low} | {high} | {vctl} | {:.0} | {:.1} / {:.1} | {:.1} / {:.1} | {:.1} % | {:.2} |",
            p.point.name, p.point.vdd_v, p.point.temp_c, p.point.res, p.swing_v * 1e3,
            p.sndr.median, p.sndr.worst, p.sndr_long.median, p.sndr_long.worst, 100.0 * p.below_share, p.offset_mv
        );
    }
    let shares: Vec<f64> = predictions.iter().map(|p| p.below_share).collect();
    let _ = writeln!(
        out,
        "\nChance that a landing fails Row 1 at one corner or more on a sound design: {:.1} % \
         (one minus the product of the corners' passing shares).",
        100.0 * margin::landing_fail_chance(&shares)
    );
    out
}

// Every corner of the specification, computed before anything is formatted
pub fn predict_all(kit: &Kit, sizing: &Sizing, progress: &dyn Fn(&str)) -> Result<Vec<Prediction>, String> {
    let mut rows = Vec::new();
    for point in plan::spec_points() {
        progress(&format!("predict: {} at {} V, {} C", point.name, point.vdd_v, point.temp_c));
        rows.push(predict(kit, sizing, &point)?);
    }
    Ok(rows)
}

pub fn predictions(sizing: &Sizing, predictions: &[Prediction]) -> String {
    format!(
        "Predictions of {} ({}), VCO at fs = {} MHz per path; swing (median) and SNDR over {PREDICT_PHASES} \
         tone phases at {TONE_DBFS} dBFS, tone bin {} of {} words ({LONG_PHASES} phases at {LONG_WORDS} \
         words), in the loop model ({} feedback, extracted comparator's decision-time law); the share below \
         35 dB over {SHARE_PHASES} tone phases and {SHARE_DRAWS} draws of offsets of {:.2} mV sigma\n\n{}",
        sizing.sized.design,
        sizing.sized.source,
        sizing.sized.fs_mhz,
        sizing.loop_sizing.tone_bin,
        sizing.loop_sizing.record_words,
        sizing.loop_sizing.feedback,
        margin::EXTRACTED_SIGMA_V * 1e3,
        prediction_table(predictions)
    )
}

// ------------------------------------------------------------------------------
// Report
// ------------------------------------------------------------------------------

pub fn render(tables: &str, sizing: &Sizing, predictions: &[Prediction]) -> Result<String, String> {
    let mut out = String::new();
    let comparator = &sizing.comparator;
    let vtoi = &sizing.vtoi;
    let ring = &sizing.ring;
    let integrator = &sizing.integrator;

    let _ = writeln!(out, "# Sizing of {}\n", sizing.sized.design);
    let _ = writeln!(
        out,
        "Written by `cotilo size` from {} and the tables in {tables}. Regenerate, do not edit.\n",
        sizing.sized.source
    );

    let _ = writeln!(out, "## 1. Comparator\n");
    let _ = writeln!(
        out,
        "The input finger width is the least that brings the Pelgrom sigma of the offset (input pair's \
         VT and current-factor terms, the latch referred to the input) to {} mV at each corner of the \
         specification and at ff with the lowest supply and the highest temperature, rounded up to \
         0.01 um. The worst of them, {}, sets it.\n",
        sizing.offset.target_sigma_mv, sizing.offset.at
    );
    let _ = writeln!(out, "| value | chosen |\n|---|---|");
    let _ = writeln!(
        out,
        "| input_p | W = {} um, L = {} um, {} fingers a side |",
        comparator.input_p.w_um, comparator.input_p.l_um, comparator.input_p.fingers
    );
    let _ = writeln!(out, "| predicted sigma at {} | {} mV |\n", sizing.offset.at, sizing.offset.sigma_mv);

    let _ = writeln!(out, "## 2. V-to-I stage and ring\n");
    let _ = writeln!(
        out,
        "The stage current is I = (Vctl - VTH)/R with VTH = VGS,nvt(I, VSB) + VGS,n(I) from the gm/ID \
         tables, solved for I, and bounded near Vctl = VDD by (VDD - VDS,nvt - VGS,n(I))/R, where \
         VDS,nvt is the follower's saturation voltage. The ring runs K starved delays a period, each \
         charging the stage load C to a fraction of VDD with the mirrored current, so \
         f = M I / (K C x VDD). The resistor is the longest of the tried lengths whose window, the \
         least I/VDD at Vctl = VDD over the greatest at Vctl = 0.3 V over every process corner, \
         temperature, supply and resistor corner, reaches the design's. M puts fs at the geometric \
         middle of the window.\n"
    );
    let _ = writeln!(out, "| value | chosen |\n|---|---|");
    for (name, value) in [
        ("native follower", format!("W = {} um, L = {} um, {} fingers", vtoi.native.w_um, vtoi.native.l_um, vtoi.native.fingers)),
        ("NMOS diode", format!("W = {} um, L = {} um, {} fingers", vtoi.diode.w_um, vtoi.diode.l_um, vtoi.diode.fingers)),
        ("resistor", format!("W = {} um, L = {} um, {} kOhm at nom, 27 C", vtoi.resistor_w_um, vtoi.resistor_l_um, vtoi.r_kohm)),
        ("mirror ratio M", vtoi.mirror_ratio.to_string()),
        ("stage load C", format!("{} fF, switching at {} VDD", ring.load_ff, ring.trip_fraction)),
        ("window", format!("{} (least at VDD: {}; greatest at 0.3 V: {})", vtoi.window, vtoi.high_at, vtoi.low_at)),
        ("margins", format!("f(VDD) at least {} fs, f(0.3 V) at most fs / {}", vtoi.high_margin, vtoi.low_margin)),
    ] {
        let _ = writeln!(out, "| {name} | {value} |");
    }
    let _ = writeln!(out);

    let _ = writeln!(out, "## 3. Integrator\n");
    let _ = writeln!(
        out,
        "Each decision drives its leg in the {} timing (\"KD1S loop study\", section 5). RC makes the \
         largest peak-to-peak swing of VINT at {TONE_DBFS} dBFS over {} tone phases {} of the \
         amplifier's linear range, in the loop model at ss, 1.0 V, -40 C with the extracted \
         comparator's decision-time law. R is the least that keeps the mean resistor current at \
         typical supply and the area of Cint within the design's budgets; each leg is K R, and Rin \
         keeps full scale at VCM plus or minus VDD/2.\n",
        sizing.loop_sizing.feedback,
        plan::SWING_PHASES,
        integrator.swing_fraction
    );
    let _ = writeln!(out, "| value | chosen |\n|---|---|");
    for (name, value) in [
        ("RC", format!("{} ns", integrator.rc_ns)),
        ("R", format!("{} kOhm", integrator.r_kohm)),
        ("Rin", format!("{} kOhm", integrator.rin_kohm)),
        ("feedback leg", format!("{} kOhm", integrator.leg_kohm)),
        ("Cint", format!("{} pF, {} um2 of MIM", integrator.cint_pf, integrator.cint_area_um2)),
        ("resistor current at typical supply", format!("{} uA", integrator.resistor_ua)),
        ("swing at ss, 1.0 V, -40 C", format!("{} mV peak to peak", integrator.swing_mv)),
    ] {
        let _ = writeln!(out, "| {name} | {value} |");
    }
    let terms = snr::first_order(&snr::Integrator {
        r_ohm: integrator.r_kohm * 1e3,
        c_f:   integrator.cint_pf * 1e-12,
        fs_hz: sizing.sized.fs_mhz * 1e6,
        paths: sizing.sized.paths,
        bits:  snr::QUANTIZER_BITS,
    })
    .map_err(|e| e.to_string())?;
    let _ = writeln!(
        out,
        "\nThe first-order expression of \"The KD1S Modulator\" gives {:.2} dB at this RC. It is printed \
         for comparison only, because the comparators see only the sign of VINT - VCM.\n",
        terms.total_db
    );

    let margins = &sizing.margin;
    let _ = writeln!(out, "## 4. Comparator and phase targets\n");
    let _ = writeln!(
        out,
        "The comparator's decision time at each condition is the largest scale of the extracted law at which the \
         share of runs below 35 dB at {} words (every odd prime bin, {} tone phases, {} draws of offsets of {:.2} mV \
         sigma) stays within one point of that of instant decisions. The times are the scaled law's, except those \
         held at the design's ceiling (`[decision_ceiling]`), which a sizing may tighten and never loosen.\n",
        margin::SHARE_WORDS, margin::SHARE_PHASES, margin::SHARE_DRAWS, margin::EXTRACTED_SIGMA_V * 1e3
    );
    let _ = writeln!(out, "| condition | law scale | share, instant (%) | share at the scale (%) | 1 mV fall / rise (ns) | 300 mV fall / rise (ns) | held at the ceiling |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|");
    for target in &margins.decision_time {
        let held = if target.at_ceiling.is_empty() { "none".to_string() } else { target.at_ceiling.join(", ") };
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} / {} | {} / {} | {} |",
            target.condition, target.law_scale, target.share_instant_pct, target.share_pct,
            target.fall_1mv_ns, target.rise_1mv_ns, target.fall_300mv_ns, target.rise_300mv_ns, held
        );
    }
    let _ = writeln!(
        out,
        "\nThe pulse-forming edges may be spaced unevenly by up to {} ps (one interval of each half period long by \
         that much and the other three short by a third of it), the largest error of the tried list whose median SNDR \
         at {} words stays within {} dB of equal spacing at {}.\n",
        margins.spacing_tolerance_ps, margin::SPACING_WORDS, margin::SPACING_LOSS_DB, margins.spacing_condition
    );

    let _ = writeln!(out, "## 5. Predictions\n");
    let _ = writeln!(out, "The predictions at the corners of the specification are listed below.\n");
    out.push_str(&prediction_table(predictions));
    Ok(out)
}
