// ==============================================================================
// sizing_loop.rs  Tests of the time-step loop model
// ==============================================================================

use std::path::Path;

use cotilo::sizing::decision::{self, DecisionLaw, Form};
use cotilo::post::record::{Record, Signal};
use cotilo::sizing::r#loop::{
    amplifier_matrix, amplifier_step, ordered_steps_v, spacing_widths, Amplifier, Comparators, Delay, Feedback,
    LateReading, Loop, Random, Tone,
};
use cotilo::sizing::study::{self, Summary};
use cotilo::sizing::swing::Integrator;

fn ideal(paths: usize, fs_hz: f64) -> Loop {
    Loop {
        paths,
        fs_hz,
        osr: 64,
        vdd_v: 1.2,
        r_ohm: 8e3,
        cint_f: 2.5e-12,
        feedback: Feedback::Held,
        amplifier: None,
        range_v: None,
        comparators: Comparators::ideal(),
        substeps: 8,
        widths: Vec::new(),
    }
}

fn k8() -> Loop {
    ideal(8, 50e6)
}

fn median_sndr(model: &Loop, words: usize, phases: usize) -> Summary {
    let bins = study::odd_prime_bins(model.band_bins(words));
    let points = study::sweep(model, &bins, phases, words, 2).unwrap();
    Summary::of(&points.iter().map(|p| p.sndr_db).collect::<Vec<_>>()).unwrap()
}

// ------------------------------------------------------------------------------
// Ideal limits
// ------------------------------------------------------------------------------

// One path at K fs is the textbook first-order loop: 6.02 + 1.76 - 5.17 + 30 log10(64)
// - 6 = 50.8 dB at -6 dBFS.
#[test]
fn one_path_meets_the_first_order_limit() {
    let model = ideal(1, 400e6);
    let summary = median_sndr(&model, 8192, 4);
    let limit = 6.02 + 1.76 - 5.17 + 30.0 * 64f64.log10() - 6.0;
    assert!((summary.median - limit).abs() < 3.0, "median {:.2} dB against {limit:.2} dB", summary.median);
}

// Zero input settles into runs of K highs and K lows: VDD T / (4 RC).
#[test]
fn idle_swing_matches_the_hand_calculation() {
    let model = k8();
    let tone = Tone { level_dbfs: -300.0, ..Tone::new(5, 256, 0.0) };
    let outcome = model.run(&tone, false).unwrap();
    let hand = 1.2 / (4.0 * model.rc_s() * 50e6);
    assert!((outcome.swing_v / hand - 1.0).abs() < 0.01, "{} V against {hand} V", outcome.swing_v);
}

#[test]
fn swing_at_six_dbfs_matches_the_swing_estimate() {
    let model = k8();
    let outcome = model.run(&Tone::new(5, 256, 0.0), false).unwrap();
    let estimate = Integrator { paths: 8, fs_hz: 50e6, rc_s: model.rc_s(), vdd_v: 1.2 }.swing(-6.0).unwrap();
    let ratio = outcome.swing_v / estimate.peak_to_peak_v;
    assert!((ratio - 1.0).abs() < 0.03, "model {} V, estimate {} V", outcome.swing_v, estimate.peak_to_peak_v);
}

// The comparators see only the sign of VINT, so RC scales the swing and no decision.
#[test]
fn rc_scales_the_swing_and_keeps_the_bits() {
    let model = k8();
    let doubled = Loop { cint_f: 2.0 * model.cint_f, ..model.clone() };
    let tone = Tone::new(7, 256, 0.3);
    let first = model.run(&tone, false).unwrap();
    let second = doubled.run(&tone, false).unwrap();
    assert_eq!(first.words, second.words);
    assert!((first.swing_v / second.swing_v - 2.0).abs() < 1e-6);
}

#[test]
fn halving_the_substep_keeps_every_bit() {
    let amplified = Loop {
        amplifier: Some(Amplifier { dc_gain: 100.0, unity_hz: 500e6 }),
        comparators: Comparators { delay: Delay::Fixed { td_s: 1.3e-9 }, ..Comparators::ideal() },
        ..k8()
    };
    for model in [k8(), amplified] {
        let fine = Loop { substeps: 16, ..model.clone() };
        let tone = Tone::new(13, 512, 1.0);
        assert_eq!(model.run(&tone, false).unwrap().words, fine.run(&tone, false).unwrap().words);
    }
}

// ------------------------------------------------------------------------------
// Amplifier
// ------------------------------------------------------------------------------

// Held for twenty times A0 RC, a constant current I gives S = I/G and X = -A0 I/G.
#[test]
fn amplifier_settles_to_its_dc_gain() {
    let amplifier = Amplifier { dc_gain: 50.0, unity_hz: 200e6 };
    let (g, c, current) = (1.0 / 8e3, 2.5e-12, 10e-6);
    let matrix = amplifier_matrix(amplifier, g, c, 20e-6);
    let (x, s) = amplifier_step(&matrix, c, (0.0, 0.0), (current, current), 20e-6);
    assert!((s - current / g).abs() < 1e-6 * current / g, "S = {s}");
    assert!((x + 50.0 * current / g).abs() < 1e-6 * 50.0 * current / g, "X = {x}");
}

// A large gain and bandwidth integrate as the ideal amplifier: X = -I t / C.
#[test]
fn amplifier_of_large_gain_integrates() {
    let amplifier = Amplifier { dc_gain: 1e6, unity_hz: 1e13 };
    let (c, current, dt) = (2.5e-12, 10e-6, 1e-9);
    let matrix = amplifier_matrix(amplifier, 1.0 / 8e3, c, dt);
    let (x, _) = amplifier_step(&matrix, c, (0.0, 0.0), (current, current), dt);
    let hand = -current * dt / c;
    assert!((x / hand - 1.0).abs() < 1e-3, "X = {x} against {hand}");
}

#[test]
fn clipping_holds_vint_in_its_range() {
    let model = Loop { range_v: Some((0.45, 0.75)), cint_f: 0.5e-12, ..k8() };
    let outcome = model.run(&Tone::new(5, 256, 0.0), false).unwrap();
    assert!(outcome.clipped > 0);
    assert!(outcome.vint_max_v <= 0.75 + 1e-12 && outcome.vint_min_v >= 0.45 - 1e-12);
}

// ------------------------------------------------------------------------------
// Feedback timings
// ------------------------------------------------------------------------------

#[test]
fn retimed_with_no_delay_is_the_held_loop() {
    let held = k8();
    let retimed = Loop { feedback: Feedback::Retimed { delay: 0 }, ..k8() };
    let tone = Tone::new(11, 256, 0.7);
    assert_eq!(held.run(&tone, false).unwrap().words, retimed.run(&tone, false).unwrap().words);
}

#[test]
fn a_decision_later_than_the_retiming_edge_is_unsettled() {
    let settled = Loop {
        feedback: Feedback::Retimed { delay: 1 },
        comparators: Comparators { delay: Delay::Fixed { td_s: 2.4e-9 }, ..Comparators::ideal() },
        ..k8()
    };
    let late = Loop {
        comparators: Comparators { delay: Delay::Fixed { td_s: 2.6e-9 }, ..Comparators::ideal() },
        ..settled.clone()
    };
    let tone = Tone::new(5, 128, 0.0);
    assert_eq!(settled.run(&tone, false).unwrap().unsettled, 0);
    assert!(late.run(&tone, false).unwrap().unsettled > 0);
}

#[test]
fn a_decision_slower_than_the_high_clock_is_lost() {
    let at = |td_s: f64| Loop {
        comparators: Comparators { delay: Delay::Fixed { td_s }, ..Comparators::ideal() },
        ..k8()
    };
    let tone = Tone::new(5, 128, 0.0);
    assert_eq!(at(9.99e-9).run(&tone, false).unwrap().dropped, 0);
    assert!(at(10.01e-9).run(&tone, false).unwrap().dropped > 0);
}

// Return to zero for one interval delivers an eighth of the held charge, with Rin = 8 R.
#[test]
fn return_to_zero_scales_rin_and_shrinks_the_swing() {
    let held = k8();
    let pulsed = Loop { feedback: Feedback::ReturnToZero { delay: 2, width: 1 }, ..k8() };
    assert_eq!(pulsed.rin_ohm(), 8.0 * held.rin_ohm());
    let tone = Tone::new(5, 256, 0.0);
    let ratio = held.run(&tone, false).unwrap().swing_v / pulsed.run(&tone, false).unwrap().swing_v;
    assert!(ratio > 4.0, "held over pulsed swing {ratio}");
}

// The comparator rows fit ln dv well and are read through the fit; a poor fit (the latch
// floor) is read through its measured points.
#[test]
fn the_law_takes_its_fit_unless_the_fit_is_poor() {
    let laws = decision::read_laws(&Path::new(env!("CARGO_MANIFEST_DIR")).join(decision::LAW_PATH)).unwrap();
    for (condition, netlist, form) in [
        ("ss_m40", "extracted", Form::LogFit),
        ("tt", "schematic", Form::LogFit),
        ("ss_m40", "latch_floor", Form::Measured),
    ] {
        match study::law_delay(&laws, condition, netlist, 1.0).unwrap() {
            Delay::Law { form: taken, .. } => assert_eq!(taken, form, "{condition} {netlist}"),
            other => panic!("{other:?}"),
        }
    }
    assert!(study::law_delay(&laws, "nokit", "extracted", 1.0).is_err());
}

// A law that gives td at or below zero stops the run instead of deciding at once.
#[test]
fn a_law_below_zero_fails_the_run() {
    let steep = DecisionLaw::new("tt", "extracted", [[1.0, 0.8, 0.5, 0.3, 0.1, 0.02]; 2]);
    let model = Loop {
        comparators: Comparators {
            delay: Delay::Law { law: steep, form: Form::LogFit, scale: 1.0 },
            ..Comparators::ideal()
        },
        ..k8()
    };
    assert!(model.run(&Tone::new(5, 128, 0.0), false).is_err());
}

// ------------------------------------------------------------------------------
// Refused settings
// ------------------------------------------------------------------------------

#[test]
fn timings_parse_and_garbled_ones_fail() {
    assert_eq!(Feedback::parse("held").unwrap(), Feedback::Held);
    assert_eq!(Feedback::parse("retimed:3").unwrap(), Feedback::Retimed { delay: 3 });
    assert_eq!(Feedback::parse("rz:2:1").unwrap(), Feedback::ReturnToZero { delay: 2, width: 1 });
    for garbled in ["", "rz:2", "held:1", "rz:a:1", "retimed:-1", "late:2"] {
        assert!(Feedback::parse(garbled).is_err(), "{garbled:?} accepted");
    }
}

#[test]
fn settings_past_their_limits_fail() {
    let tone = Tone::new(5, 256, 0.0);
    let refused = |model: Loop| assert!(model.run(&tone, false).is_err(), "{model:?} accepted");
    refused(Loop { comparators: Comparators { delay: Delay::Fixed { td_s: -1e-12 }, ..Comparators::ideal() }, ..k8() });
    refused(Loop { feedback: Feedback::Retimed { delay: 8 }, ..k8() });
    refused(Loop { feedback: Feedback::ReturnToZero { delay: 2, width: 0 }, ..k8() });
    refused(Loop { feedback: Feedback::ReturnToZero { delay: 2, width: 9 }, ..k8() });
    refused(Loop { range_v: Some((0.61, 0.9)), ..k8() });
    refused(Loop { comparators: Comparators { offsets_v: vec![0.0; 7], ..Comparators::ideal() }, ..k8() });
    refused(Loop { cint_f: 0.0, ..k8() });
    refused(Loop { substeps: 0, ..k8() });
    assert!(Loop { feedback: Feedback::Retimed { delay: 7 }, ..k8() }.run(&tone, false).is_ok());
    assert!(Loop { feedback: Feedback::ReturnToZero { delay: 0, width: 8 }, ..k8() }.run(&tone, false).is_ok());
}

// B holds bins 1 to K N / (2 OSR): 16 for 256 words.
#[test]
fn a_tone_outside_the_band_fails() {
    let model = k8();
    assert!(model.run(&Tone::new(16, 256, 0.0), false).is_ok());
    assert!(model.run(&Tone::new(17, 256, 0.0), false).is_err());
    assert!(model.run(&Tone::new(0, 256, 0.0), false).is_err());
    assert!(model.run(&Tone { level_dbfs: 0.1, ..Tone::new(5, 256, 0.0) }, false).is_err());
    assert!(model.run(&Tone::new(1, 1, 0.0), false).is_err());
}

// ------------------------------------------------------------------------------
// Summaries and draws
// ------------------------------------------------------------------------------

#[test]
fn summary_picks_the_least_in_either_order() {
    for values in [[31.0, 40.0, 38.0, 45.0], [45.0, 38.0, 40.0, 31.0]] {
        let summary = Summary::of(&values).unwrap();
        assert_eq!(summary.worst, 31.0);
        assert_eq!(summary.best, 45.0);
        assert_eq!(summary.median, 39.0);
    }
    assert!(Summary::of(&[]).is_none());
    assert!(Summary::of(&[1.0, f64::NAN]).is_none());
}

#[test]
fn odd_prime_bins_of_a_band() {
    assert_eq!(study::odd_prime_bins(16), vec![3, 5, 7, 11, 13]);
    assert_eq!(study::odd_prime_bins(64).len(), 17);
}

#[test]
fn draws_repeat_for_a_seed() {
    let mut first = Random::new(7);
    let mut second = Random::new(7);
    let a: Vec<f64> = (0..5).map(|_| first.gauss()).collect();
    let b: Vec<f64> = (0..5).map(|_| second.gauss()).collect();
    assert_eq!(a, b);
    let mut random = Random::new(3);
    let draws: Vec<f64> = (0..20000).map(|_| random.gauss()).collect();
    let summary = Summary::of(&draws).unwrap();
    assert!(summary.mean.abs() < 0.03 && (summary.sigma - 1.0).abs() < 0.03);
}

// ------------------------------------------------------------------------------
// Reference steps, interval widths and the late reading
// ------------------------------------------------------------------------------

// The loop of the fixture: rz:2:1 at ss, 1.0 V, -40 C with the extracted law of the comparator
// that the fixture was written with, where about one decision in thirteen misses its edge
fn rz2_ss_m40() -> Loop {
    let laws = decision::read_laws(Path::new("tests/cases/comp_law_da443d4.tsv")).unwrap();
    let delay = study::law_delay(&laws, "ss_m40", "extracted", 1.0).unwrap();
    Loop {
        vdd_v: 1.0,
        r_ohm: 1.2e3,
        cint_f: 3.57e-9 / 1.2e3,
        feedback: Feedback::ReturnToZero { delay: 2, width: 1 },
        amplifier: Some(Amplifier { dc_gain: 100.0, unity_hz: 500e6 }),
        range_v: Some((0.2, 0.8)),
        comparators: Comparators { delay, offsets_v: study::offsets_v(8, 5.09e-3, 1), seed: 1, ..Comparators::ideal() },
        ..k8()
    }
}

fn data_edges(record: &Record) -> Vec<(u64, Signal, bool)> {
    record.edges.iter().map(|e| (e.time_s.to_bits(), e.signal, e.level)).collect()
}

// tests/cases/loop_model_rz2_ss_m40.edges was written by the model before it took steps,
// widths and a late reading, so the model with zero steps, equal widths and the held reading
// must give every edge of it at the same time.
#[test]
fn zero_steps_equal_widths_and_the_held_reading_keep_the_earlier_edges() {
    let fixture = Record::read(Path::new("tests/cases/loop_model_rz2_ss_m40.edges")).unwrap();
    let base = rz2_ss_m40();
    let explicit = Loop {
        comparators: Comparators { steps_v: vec![0.0; 8], late: LateReading::Held, ..base.comparators.clone() },
        widths: vec![1.0; 8],
        ..base.clone()
    };
    let tone = Tone::new(5, 128, 0.0);
    for model in [base, explicit] {
        let outcome = model.run(&tone, true).unwrap();
        assert!(outcome.unsettled > 0, "the fixture's loop has late decisions");
        assert_eq!(data_edges(&outcome.record.unwrap()), data_edges(&fixture));
    }
}

#[test]
fn steps_in_reversed_order_give_other_bits() {
    let steps = ordered_steps_v(8, 0.018);
    assert!((steps[7] - steps[0] - 0.018).abs() < 1e-15 && steps[0] < steps[1], "{steps:?}");
    let reversed: Vec<f64> = steps.iter().rev().copied().collect();
    let with = |steps_v: Vec<f64>| Loop { comparators: Comparators { steps_v, ..rz2_ss_m40().comparators }, ..rz2_ss_m40() };
    let tone = Tone::new(5, 256, 0.0);
    let plain = rz2_ss_m40().run(&tone, false).unwrap().words;
    let rising = with(steps).run(&tone, false).unwrap().words;
    let falling = with(reversed).run(&tone, false).unwrap().words;
    assert_ne!(rising, plain);
    assert_ne!(rising, falling);
}

// A step moves the threshold exactly: with no offsets, a step of +s on every comparator
// is the loop with offsets of +s.
#[test]
fn a_step_acts_as_an_offset_of_the_same_sign() {
    let base = Loop { comparators: Comparators { offsets_v: Vec::new(), ..rz2_ss_m40().comparators }, ..rz2_ss_m40() };
    let steps = Loop { comparators: Comparators { steps_v: vec![0.004, -0.002, 0.0, 0.001, 0.0, 0.0, -0.003, 0.002], ..base.comparators.clone() }, ..base.clone() };
    let offsets = Loop { comparators: Comparators { offsets_v: steps.comparators.steps_v.clone(), ..base.comparators.clone() }, ..base.clone() };
    let tone = Tone::new(5, 256, 0.4);
    assert_eq!(steps.run(&tone, false).unwrap().words, offsets.run(&tone, false).unwrap().words);
}

#[test]
fn steps_past_their_limits_fail() {
    let tone = Tone::new(5, 256, 0.0);
    let with = |steps_v: Vec<f64>| Loop { comparators: Comparators { steps_v, ..Comparators::ideal() }, ..k8() };
    let mut steps = vec![0.0; 8];
    steps[3] = 0.0501;
    assert!(with(steps.clone()).run(&tone, false).is_err(), "a step just past 50 mV");
    steps[3] = -0.0501;
    assert!(with(steps.clone()).run(&tone, false).is_err(), "a step just past -50 mV");
    steps[3] = 0.05;
    assert!(with(steps.clone()).run(&tone, false).is_ok(), "a step at 50 mV");
    steps[3] = f64::NAN;
    assert!(with(steps).run(&tone, false).is_err(), "a step that is not a number");
    assert!(with(vec![0.001; 7]).run(&tone, false).is_err(), "seven steps for eight paths");
    assert!(with(vec![0.001; 9]).run(&tone, false).is_err(), "nine steps for eight paths");
}

// At Row 3's limit one interval of each half period is 200 ps long and three are 66.7 ps
// short: +8 % and -2.67 % of the charge of a 2.5 ns pulse.
#[test]
fn spacing_widths_follow_the_hand_figures() {
    let widths = spacing_widths(8, 0.08).unwrap();
    assert_eq!(widths.len(), 8);
    for (interval, width) in widths.iter().enumerate() {
        let expected = if interval % 4 == 0 { 1.08 } else { 1.0 - 0.08 / 3.0 };
        assert!((width - expected).abs() < 1e-12, "interval {interval}: {width}");
    }
    assert!((widths.iter().sum::<f64>() - 8.0).abs() < 1e-12);
    assert!(spacing_widths(8, 0.0).unwrap().is_empty());
    assert!(spacing_widths(8, -0.01).is_err());
    assert!(spacing_widths(8, 3.0).is_err(), "the short intervals would vanish");
    assert!(spacing_widths(7, 0.01).is_err());
    assert!(spacing_widths(2, 0.01).is_err());
    assert!(spacing_widths(8, f64::NAN).is_err());
    assert!(spacing_widths(8, 0.5).is_ok(), "half an interval is the bound");
    assert!(spacing_widths(8, 0.5001).is_err());
    assert!(spacing_widths(4, 0.5).is_ok());
}

// 3 bins at K = 8 and OSR 64 need 48 words; the tone rule's bin 3 at or below B/3 needs 144
#[test]
fn least_words_follow_the_band() {
    assert_eq!(study::least_words_for_bin(8, 64, 3), 48);
    assert_eq!(study::least_words_for_bin(8, 64, 7), 112);
    assert_eq!(study::least_rule_words(8, 64), Some(144));
    assert!(study::tone_bin(8, 143, 64).is_err() && study::tone_bin(8, 144, 64).is_ok());
    assert_eq!(study::least_rule_words(16, 64), Some(72));
    assert_eq!(study::least_rule_words(0, 64), None);
}

#[test]
fn sweep_refuses_more_phases_or_runs_than_its_bound() {
    let model = ideal(8, 50e6);
    let too_many = study::sweep(&model, &[3], study::MAX_PHASES + 1, 48, 1).unwrap_err();
    assert!(too_many.to_string().contains("at most 4096 tone phases"), "{too_many}");
    let bins: Vec<usize> = (0..17).map(|_| 3).collect();
    let runs = study::sweep(&model, &bins, study::MAX_PHASES, 48, 1).unwrap_err();
    assert!(runs.to_string().contains("at most 65536 runs"), "{runs}");
    assert!(study::sweep(&model, &[3], 2, 64, 1).is_ok());
}

// A decision time past the clock's high time loses every decision, and the failure names it
#[test]
fn lost_decisions_explain_a_silent_record() {
    let model = Loop {
        comparators: Comparators { delay: Delay::Fixed { td_s: 30e-9 }, ..Comparators::ideal() },
        ..ideal(8, 50e6)
    };
    let error = study::sweep(&model, &[3], 1, 256, 1).unwrap_err();
    let text = error.to_string();
    // decisions that agree with the held level need no time, so about half are counted lost
    assert!(text.contains(" of 2048 decisions of the record missed their edges ("), "{text}");
    assert!(text.contains("no power at the tone bin 3"), "{text}");
    assert!(text.contains("high time of 10.00 ns"), "{text}");
}

#[test]
fn a_spacing_error_changes_the_bits_and_garbled_widths_fail() {
    let tone = Tone::new(5, 256, 0.0);
    let spaced = Loop { widths: spacing_widths(8, 0.02).unwrap(), ..rz2_ss_m40() };
    assert_ne!(spaced.run(&tone, false).unwrap().words, rz2_ss_m40().run(&tone, false).unwrap().words);
    let with = |widths: Vec<f64>| Loop { widths, ..k8() }.run(&tone, false);
    assert!(with(vec![1.0; 7]).is_err(), "seven widths for eight paths");
    assert!(with(vec![1.01, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]).is_err(), "widths that sum past K");
    assert!(with(vec![2.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]).is_err(), "an empty interval");
    assert!(with(vec![f64::INFINITY, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]).is_err(), "an endless interval");
}

// Every changed decision misses its edge when td exceeds the two intervals (5 ns): the held
// reading keeps the last level that arrived, and a reset reading gives its level every time.
#[test]
fn a_late_decision_reads_the_held_or_the_reset_level() {
    let slow = |late: LateReading| Loop {
        feedback: Feedback::ReturnToZero { delay: 2, width: 1 },
        comparators: Comparators { delay: Delay::Fixed { td_s: 5.5e-9 }, late, ..Comparators::ideal() },
        ..k8()
    };
    let tone = Tone::new(5, 128, 0.0);
    for level in [false, true] {
        let outcome = slow(LateReading::Reset { level }).run(&tone, false).unwrap();
        assert!(outcome.words.iter().flatten().all(|&bit| bit == level), "reset level {level}");
    }
    let held = slow(LateReading::Held).run(&tone, false).unwrap();
    assert!(held.words.iter().flatten().any(|&bit| bit) && held.words.iter().flatten().any(|&bit| !bit));
    assert!(held.unsettled > 0);

    // Decisions that arrive in time read the same in every way.
    let fast = |late: LateReading| Loop {
        comparators: Comparators { delay: Delay::Fixed { td_s: 4.5e-9 }, ..slow(late).comparators },
        ..slow(late)
    };
    let reference = fast(LateReading::Held).run(&tone, false).unwrap().words;
    for level in [false, true] {
        assert_eq!(fast(LateReading::Reset { level }).run(&tone, false).unwrap().words, reference);
    }
}

#[test]
fn a_reset_reading_needs_an_edge_while_the_clock_is_high() {
    let tone = Tone::new(5, 128, 0.0);
    let with = |feedback: Feedback| Loop {
        feedback,
        comparators: Comparators { late: LateReading::Reset { level: false }, ..Comparators::ideal() },
        ..k8()
    };
    assert!(with(Feedback::Held).run(&tone, false).is_err());
    assert!(with(Feedback::ReturnToZero { delay: 4, width: 1 }).run(&tone, false).is_err());
    assert!(with(Feedback::ReturnToZero { delay: 3, width: 1 }).run(&tone, false).is_ok());
    assert!(with(Feedback::Retimed { delay: 3 }).run(&tone, false).is_ok());
    for (text, reading) in [("held", LateReading::Held), ("reset_low", LateReading::Reset { level: false }),
                            ("reset_high", LateReading::Reset { level: true })] {
        assert_eq!(LateReading::parse(text).unwrap(), reading);
        assert_eq!(reading.name(), text);
    }
    for garbled in ["", "reset", "Held", "reset_mid"] {
        assert!(LateReading::parse(garbled).is_err(), "{garbled:?} accepted");
    }
}
