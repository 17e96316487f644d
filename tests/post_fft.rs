// ==============================================================================
// post_fft.rs  Edge records, framing, SNDR and capture margins
// ==============================================================================

#[allow(dead_code)]
mod common;

use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cotilo::post::{
    analyse, bitstream_sndr_db, frame, margins, sum_sndr_db, Edge, PostError, Record,
    RecordHeader, Signal,
};
use cotilo::sizing::r#loop::MAX_PATHS;

use common::figure;

const HAND: &str = include_str!("cases/post_hand.edges");

const FIRST_ORDER_CASE: &str = "tests/cases/post_numpy_first_order.edges";
const WRITE_COMMAND:    &str = "COTILO_WRITE_CASES=1 cargo test --test post_fft write_cases";

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("post_fft", name)
}

use common::cotilo;

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn near(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance
}

fn hand() -> Record {
    Record::parse("post_hand.edges", HAND).unwrap()
}

fn parse_error(text: &str) -> String {
    Record::parse("case.edges", text).expect_err("the case must be refused").to_string()
}

fn assert_refused(text: &str, line: usize, words: &str) {
    let message = parse_error(text);
    assert!(message.starts_with(&format!("case.edges:{line}: ")), "{message}");
    assert!(message.contains(words), "{message}");
}

// The hand record with one line of its text replaced
fn hand_with(old: &str, new: &str) -> String {
    assert_eq!(HAND.matches(old).count(), 1, "{old}");
    HAND.replace(old, new)
}

// Edge lines of the hand record, but for those that `drop` picks
fn hand_without(drop: impl Fn(&str, &str) -> bool) -> String {
    HAND.lines()
        .filter(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            !(fields.len() == 3 && !line.starts_with('#') && drop(fields[0], fields[1]))
        })
        .map(|line| format!("{line}\n"))
        .collect()
}

fn hand_line(text: &str) -> usize {
    HAND.lines().position(|line| line.starts_with(text)).expect(text) + 1
}

// ------------------------------------------------------------------------------
// First-order loop
// ------------------------------------------------------------------------------

// K paths in turn around one integrator, each decision fed back at once, so the loop is a
// first-order modulator at K fs. The input repeats every `words` words, and the loop runs
// `warmup` words before the words that are kept.
fn first_order_words(paths: usize, words: usize, tone: (usize, f64, f64), warmup: usize) -> Vec<Vec<bool>> {
    let (tone_bin, amplitude, offset) = tone;
    let length = paths * words;
    let mut state = 0.0;
    let mut kept = Vec::new();
    for word in 0..warmup + words + 1 {
        let mut bits = Vec::with_capacity(paths);
        for path in 0..paths {
            let index = (word * paths + path) % length;
            let input = offset + amplitude * (2.0 * PI * (tone_bin * index) as f64 / length as f64).sin();
            let bit = state >= 0.0;
            state += input - if bit { 1.0 } else { -1.0 };
            bits.push(bit);
        }
        if word + 1 >= warmup {
            kept.push(bits);
        }
    }
    kept
}

// Times are kept in ps, so that the record's times print as short decimals.
struct Timing {
    fs_hz:         f64,
    first_rise_ps: f64,
    delay_ps:      Vec<f64>,
}

fn timing(paths: usize, fs_hz: f64) -> Timing {
    Timing {
        fs_hz,
        first_rise_ps: 5000.0,
        delay_ps: (0..paths).map(|path| 300.0 + 10.0 * path as f64).collect(),
    }
}

// Edges of a modulator that decided `decisions`: the first is the level held at the start,
// the last is decided in period N, past the framed words. D[i] of period m moves at
// r_m + i T / K plus its delay. The record ends on the falling edge after r_N.
fn record_from(decisions: &[Vec<bool>], timing: &Timing, tone_bin: usize, osr: usize) -> Record {
    let paths = decisions[0].len();
    let words = decisions.len() - 2;
    let period_ps = 1e12 / timing.fs_hz;
    let first_ps = timing.first_rise_ps;
    let time = |ps: f64| ps / 1e12;

    let mut edges = vec![Edge { time_s: 0.0, signal: Signal::Cko, level: false }];
    for (path, bit) in decisions[0].iter().enumerate() {
        edges.push(Edge { time_s: 0.0, signal: Signal::D(path), level: *bit });
    }
    let end_ps = first_ps + words as f64 * period_ps + period_ps / 2.0;
    for period in 0..=words {
        let rise_ps = first_ps + period as f64 * period_ps;
        edges.push(Edge { time_s: time(rise_ps), signal: Signal::Cko, level: true });
        edges.push(Edge { time_s: time(rise_ps + period_ps / 2.0), signal: Signal::Cko, level: false });
        for path in 0..paths {
            let bit = decisions[period + 1][path];
            let moves_ps = rise_ps + path as f64 * period_ps / paths as f64 + timing.delay_ps[path];
            if bit != decisions[period][path] && moves_ps < end_ps {
                edges.push(Edge { time_s: time(moves_ps), signal: Signal::D(path), level: bit });
            }
        }
    }
    edges.sort_by(|a, b| a.time_s.total_cmp(&b.time_s));
    Record {
        paths,
        fs_hz: 50e6,
        osr,
        tone_bin,
        words,
        start_s: time(first_ps - period_ps / 4.0),
        edges,
    }
}

// Decisions of the loop with the level held at the start in front
fn loop_decisions(tone_bin: usize) -> Vec<Vec<bool>> {
    first_order_words(8, 512, (tone_bin, 0.5, 0.0), 512)
}

fn loop_record(tone_bin: usize, fs_hz: f64) -> Record {
    record_from(&loop_decisions(tone_bin), &timing(8, fs_hz), tone_bin, 64)
}

// With the tone at bin 32 of 512 words the loop repeats every 16 words, and the sum has no
// power in B but the tone. An offset of 0.013 keeps it from repeating.
fn offset_loop_decisions(tone_bin: usize) -> Vec<Vec<bool>> {
    first_order_words(8, 512, (tone_bin, 0.5, 0.013), 512)
}

fn first_order_case_text() -> String {
    let record = loop_record(5, 50e6);
    let comment = format!(
        "==============================================================================\n\
         post_numpy_first_order.edges  First-order K = 8 loop at -6 dBFS\n\
         ==============================================================================\n\
         Written by `{WRITE_COMMAND}` from the first-order loop of tests/post_fft.rs\n\
         (one integrator, no delay, tone bin 5 of 512 words). Rerun it rather than edit."
    );
    record.to_text(&comment)
}

// ------------------------------------------------------------------------------
// Committed cases
// ------------------------------------------------------------------------------

// Writes the case with COTILO_WRITE_CASES=1; otherwise the committed file must match.
#[test]
fn write_cases() {
    let text = first_order_case_text();
    let path = root().join(FIRST_ORDER_CASE);
    if std::env::var("COTILO_WRITE_CASES").as_deref() == Ok("1") {
        std::fs::write(&path, &text).unwrap();
    }
    let committed = std::fs::read_to_string(&path)
        .unwrap_or_else(|error| panic!("{FIRST_ORDER_CASE}: {error}; `{WRITE_COMMAND}` writes it"));
    assert!(committed == text, "{FIRST_ORDER_CASE} differs from its generator; rerun `{WRITE_COMMAND}`");
}

// ------------------------------------------------------------------------------
// Record text
// ------------------------------------------------------------------------------

#[test]
fn hand_record_reads() {
    let record = hand();
    assert_eq!(record.paths, 4);
    assert_eq!(record.fs_hz, 1e8);
    assert_eq!((record.osr, record.tone_bin, record.words), (1, 1, 2));
    assert_eq!(record.start_s, 5e-9);
    assert_eq!(record.edges.len(), 23);
    assert_eq!(record.edges[10], Edge { time_s: 14.2e-9, signal: Signal::D(1), level: false });
}

#[test]
fn text_round_trips() {
    for record in [hand(), loop_record(5, 50e6)] {
        let text = record.to_text("Written by the round-trip test");
        assert!(text.starts_with("# Written by the round-trip test\n"), "{text}");
        assert_eq!(Record::parse("again.edges", &text).unwrap(), record);
    }
}

#[test]
fn signal_names() {
    assert_eq!(Signal::from_name("cko"), Some(Signal::Cko));
    assert_eq!(Signal::from_name("d0"), Some(Signal::D(0)));
    assert_eq!(Signal::from_name("d12"), Some(Signal::D(12)));
    for refused in ["CKO", "D0", "d", "d01", "d-1", "clk", "d1x"] {
        assert_eq!(Signal::from_name(refused), None, "{refused}");
    }
    assert_eq!(Signal::D(7).to_string(), "d7");
}

#[test]
fn missing_file_fails() {
    let error = Record::read(Path::new("tests/cases/post_nofile.edges")).unwrap_err();
    assert!(matches!(error, PostError::Read { .. }), "{error:?}");
    assert!(error.to_string().starts_with("tests/cases/post_nofile.edges: cannot read"), "{error}");
}

#[test]
fn empty_file_fails() {
    let error = Record::read(Path::new("tests/cases/post_empty.edges")).unwrap_err();
    assert_eq!(error.to_string(), "tests/cases/post_empty.edges:1: the file is empty");
    assert_refused("\n  \n", 1, "the file is empty");
    assert_refused("# comment only\n", 1, "no [edges] section, and missing key paths, fs_hz, osr");
}

#[test]
fn garbled_key_fails() {
    let line = hand_line("paths");
    assert_refused(&hand_with("paths    = 4", "paths 4"), line, "expected `key = value` or [edges], found `paths 4`");
    assert_refused(&hand_with("paths    = 4", "paths = four"), line, "paths must be a whole number, not `four`");
    assert_refused(&hand_with("paths    = 4", "paths = -4"), line, "paths must be a whole number");
    assert_refused(&hand_with("fs_hz    = 1e8", "fs_hz = 1e8x"), hand_line("fs_hz"), "fs_hz must be a finite number");
    assert_refused(&hand_with("fs_hz    = 1e8", "fs_hz = inf"), hand_line("fs_hz"), "fs_hz must be a finite number");
    assert_refused(&hand_with("start_s  = 5e-9", "start_s = "), hand_line("start_s"), "start_s must be a finite number");
}

#[test]
fn header_values_fail() {
    assert_refused(&hand_with("paths    = 4", "paths = 3"), hand_line("paths"), "paths must be even and from 2 to 16, not 3");
    assert_refused(&hand_with("paths    = 4", "paths = 0"), hand_line("paths"), "paths must be even and from 2 to 16, not 0");
    assert_refused(&hand_with("fs_hz    = 1e8", "fs_hz = 0"), hand_line("fs_hz"), "fs_hz must be positive and finite, not 0");
    assert_refused(&hand_with("osr      = 1", "osr = 0"), hand_line("osr"), "osr must be at least 1");
    assert_refused(&hand_with("words    = 2", "words = 0"), hand_line("words"), "words must be at least 1");
}

#[test]
fn unknown_missing_and_repeated_keys_fail() {
    assert_refused(&hand_with("osr      = 1", "osr = 1\ntones = 3"), hand_line("osr") + 1, "unknown key `tones`");
    assert_refused(&hand_with("osr      = 1", "osr = 1\nosr = 2"), hand_line("osr") + 1, &format!("key osr repeats that of line {}", hand_line("osr")));
    assert_refused(&hand_with("osr      = 1\n", ""), hand_line("[edges]") - 1, "missing key osr before [edges]");
    let header_only: String = HAND.lines().take_while(|line| *line != "[edges]").map(|line| format!("{line}\n")).collect();
    assert_refused(&header_only, header_only.lines().count(), "no [edges] section");
}

#[test]
fn garbled_edge_line_fails() {
    let line = hand_line("14.2e-9");
    assert_refused(&hand_with("14.2e-9  d1  0", "14.2e-9 d1"), line, "expected `TIME SIGNAL LEVEL`, found `14.2e-9 d1`");
    assert_refused(&hand_with("14.2e-9  d1  0", "14.2e-9 d1 0 0"), line, "expected `TIME SIGNAL LEVEL`");
    assert_refused(&hand_with("14.2e-9  d1  0", "14.2ns d1 0"), line, "time `14.2ns` is not a finite number");
    assert_refused(&hand_with("14.2e-9  d1  0", "NaN d1 0"), line, "time `NaN` is not a finite number");
    assert_refused(&hand_with("14.2e-9  d1  0", "14.2e-9 d1 2"), line, "level `2` is neither 0 nor 1");
    assert_refused(&hand_with("14.2e-9  d1  0", "14.2e-9 d1 high"), line, "level `high` is neither 0 nor 1");
    assert_refused(&hand_with("[edges]", "[edges]\n[edges]"), hand_line("[edges]") + 1, "a second [edges] line");
}

#[test]
fn time_going_backwards_fails() {
    let swapped = hand_with("14.2e-9  d1  0\n16e-9    cko 0", "16e-9    cko 0\n14.2e-9  d1  0");
    assert_refused(&swapped, hand_line("14.2e-9") + 1, "time 1.42e-8 s goes backwards from 1.6e-8 s");
}

#[test]
fn unknown_signal_fails() {
    let line = hand_line("14.2e-9");
    assert_refused(&hand_with("14.2e-9  d1  0", "14.2e-9 clk 0"), line, "unknown signal `clk`; the signals are cko and d0 to d3");
    assert_refused(&hand_with("14.2e-9  d1  0", "14.2e-9 d01 0"), line, "unknown signal `d01`");
    assert_refused(&hand_with("14.2e-9  d1  0", "14.2e-9 d4 0"), line, "d4 is past the last path d3 (paths = 4)");
}

#[test]
fn empty_edges_section_fails() {
    let header_only: String = HAND.lines().take_while(|line| *line != "[edges]").map(|line| format!("{line}\n")).collect();
    let text = format!("{header_only}[edges]\n# none\n");
    assert_refused(&text, hand_line("[edges]"), "[edges] holds no edge");
}

#[test]
fn signal_without_entry_fails() {
    let text = hand_without(|_, signal| signal == "d3");
    assert_refused(&text, hand_line("[edges]"), "no edge of d3; every signal starts with its level");
}

// The model and the modulator run at most MAX_PATHS paths.
#[test]
fn paths_at_the_bound() {
    assert_eq!(MAX_PATHS, 16);
    assert_refused(&hand_with("paths    = 4", "paths = 18"), hand_line("paths"), "paths must be even and from 2 to 16, not 18");
    assert_refused(&hand_with("paths    = 4", "paths = 1000000"), hand_line("paths"), "paths must be even and from 2 to 16, not 1000000");

    // 16 passes the header and stops at the missing entries of d4 to d15.
    assert_refused(
        &hand_with("paths    = 4", "paths = 16"),
        hand_line("[edges]"),
        "no edge of d4, d5, d6, d7 and 8 more; every signal starts with its level",
    );
    let mut record = hand();
    record.paths = 16;
    let error = frame(&record).unwrap_err().to_string();
    assert_eq!(error, "no edge of d4, d5, d6, d7 and 8 more; every signal starts with its level");
    record.paths = 18;
    assert_eq!(frame(&record).unwrap_err().to_string(), "paths must be even and from 2 to 16, not 18");
}

#[test]
fn start_past_the_last_edge_is_refused() {
    let line = hand_line("start_s");
    for start in ["36.25e-9", "1e-6"] {
        let text = hand_with("start_s  = 5e-9", &format!("start_s  = {start}"));
        let message = format!("start_s = {:e} s is at or after the last edge, 3.625e-8 s", start.parse::<f64>().unwrap());
        assert_refused(&text, line, &message);
    }

    // Just before the last edge the record reads, and framing finds it short.
    let text = hand_with("start_s  = 5e-9", "start_s  = 36.2e-9");
    let record = Record::parse("late.edges", &text).unwrap();
    assert!(matches!(frame(&record), Err(PostError::Short(_))));

    let mut record = hand();
    record.start_s = 36.25e-9;
    assert_eq!(frame(&record).unwrap_err().to_string(), "start_s = 3.625e-8 s is at or after the last edge, 3.625e-8 s");
}

// Every committed record but the empty one and the post_fault_* cases
#[test]
fn committed_records_parse() {
    let mut count = 0;
    for entry in std::fs::read_dir(root().join("tests/cases")).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_string_lossy().into_owned();
        if !name.ends_with(".edges") || name == "post_empty.edges" || name.starts_with("post_fault_") {
            continue;
        }
        Record::read(&path).unwrap_or_else(|error| panic!("{error}"));
        count += 1;
    }
    assert!(count >= 50, "{count} records");
    for fault in ["post_fault_paths.edges", "post_fault_start.edges"] {
        assert!(Record::read(&root().join("tests/cases").join(fault)).is_err(), "{fault}");
    }
}

#[test]
fn record_built_in_code_is_checked() {
    let mut record = hand();
    record.edges.swap(10, 11);
    let error = frame(&record).unwrap_err();
    assert!(error.to_string().contains("goes backwards"), "{error}");

    let mut record = hand();
    record.edges[10].signal = Signal::D(4);
    let error = analyse(&record).unwrap_err();
    assert!(error.to_string().contains("names d4, past the last path d3"), "{error}");

    let mut record = hand();
    record.paths = 5;
    assert!(frame(&record).unwrap_err().to_string().contains("paths must be even"));
}

// ------------------------------------------------------------------------------
// Framing and margins by hand
// ------------------------------------------------------------------------------
// post_hand.edges: T = 10 ns, T/K = 2.5 ns, r_0 = 11 ns. D0 and D1 are captured at
// r_1 = 21 and r_2 = 31 ns, D2 and D3 at the falling edges 26 and 36 ns.
//
//   edge (ns)  path  period  capture  setup  hold (from the capture before)
//   5.0        d1    none                          before r_0 + T/4
//   11.1       d0    0       21       9.9          period -1 lies outside
//   14.2       d1    0       21       6.8
//   21.4       d0    1       31       9.6    0.4
//   26.5       d2    1       36       9.5    0.5
//   26.7       d3    0       26       late         period -1 lies outside
//   29.0       d3    1       36       7.0    3.0
//   31.2       d0    2                       0.2
//   34.1       d1    2                       3.1
//   36.25      d2    2                       0.25
//
// Word 0 is 1 0 0 0 and word 1 is 0 0 1 0. The swapped record moves d1 to 14.0 and d3 to
// 29.2 ns, and d0 to 31.25 and d2 to 36.2 ns, so the least setup and hold come last.

const PS: f64 = 1e-12;

fn hand_swapped() -> Record {
    let text = hand_with("14.2e-9  d1  0", "14.0e-9  d1  0");
    let text = text.replace("29e-9    d3  0", "29.2e-9  d3  0");
    let text = text.replace("31.2e-9  d0  1", "31.25e-9 d0  1");
    let text = text.replace("36.25e-9 d2  0", "36.2e-9  d2  0");
    Record::parse("post_hand_swapped.edges", &text).unwrap()
}

#[test]
fn hand_framing() {
    for record in [hand(), hand_swapped()] {
        let framing = frame(&record).unwrap();
        assert_eq!(framing.words, vec![vec![true, false, false, false], vec![false, false, true, false]]);
        assert_eq!(framing.rising_s, vec![11e-9, 21e-9, 31e-9]);
        assert_eq!(framing.rise_capture_s, vec![21e-9, 31e-9]);
        assert_eq!(framing.fall_capture_s, vec![26e-9, 36e-9]);
        assert!(near(framing.fs_measured_hz, 1e8, 1e-3), "{}", framing.fs_measured_hz);
    }
}

#[test]
fn hand_margins_least_first() {
    let record = hand();
    let found = margins(&record, &frame(&record).unwrap()).unwrap();
    assert!(near(found.setup_s, 6.8e-9, 0.5 * PS), "{found:?}");
    assert!(near(found.hold_s, 0.2e-9, 0.5 * PS), "{found:?}");
    assert_eq!((found.setup_path, found.hold_path, found.late_decisions), (1, 0, 1));
}

#[test]
fn hand_margins_least_last() {
    let record = hand_swapped();
    let found = margins(&record, &frame(&record).unwrap()).unwrap();
    assert!(near(found.setup_s, 6.8e-9, 0.5 * PS), "{found:?}");
    assert!(near(found.hold_s, 0.2e-9, 0.5 * PS), "{found:?}");
    assert_eq!((found.setup_path, found.hold_path, found.late_decisions), (3, 2, 1));
}

// The hand record's bitstream band holds 4 bins, but the sum's only 1, so `analyse` stops there.
#[test]
fn hand_record_sum_band_does_not_fit() {
    let error = analyse(&hand()).unwrap_err();
    assert_eq!(
        error.to_string(),
        "B ends at bin 4 of the sum, past its Nyquist bin 1, so K = 4 must not exceed OSR = 1"
    );
}

#[test]
fn start_on_an_edge_takes_it() {
    let mut record = hand();
    record.start_s = 11e-9;
    assert_eq!(frame(&record).unwrap().rising_s[0], 11e-9);
    record.start_s = 11.001e-9;
    let error = frame(&record).unwrap_err();
    assert!(matches!(error, PostError::Short(_)), "{error:?}");
}

#[test]
fn late_decision_is_kept_out_of_setup() {
    // d1 moved from 14.2 to 21.5 ns is late for period 0, whose capture edge is 21 ns.
    let text = hand_with("14.2e-9  d1  0\n", "").replace("21.4e-9  d0  0\n", "21.4e-9  d0  0\n21.5e-9  d1  0\n");
    let record = Record::parse("late.edges", &text).unwrap();
    let framing = frame(&record).unwrap();
    assert_eq!(framing.words[0], vec![true, true, false, false]);
    let found = margins(&record, &framing).unwrap();
    assert_eq!(found.late_decisions, 2);
    assert!(near(found.setup_s, 7.0e-9, 0.5 * PS), "{found:?}");
}

#[test]
fn repeated_level_is_refused() {
    // d0 rises at 11.1 ns and again at 15 ns
    let text = hand_with("16e-9    cko 0", "15e-9    d0  1\n16e-9    cko 0");
    let line = hand_line("16e-9");
    assert_refused(&text, line, &format!("d0 rises while high since line {}", hand_line("11.1e-9")));

    // d3 falls at 29 ns and again at 30 ns
    let text = hand_with("31e-9    cko 1", "30e-9    d3  0\n31e-9    cko 1");
    assert_refused(&text, hand_line("31e-9"), &format!("d3 falls while low since line {}", hand_line("29e-9")));

    // A repeat of the level at the start, and one at the same time
    let text = hand_with("1e-9     cko 1", "0.5e-9   d2  0\n1e-9     cko 1");
    assert_refused(&text, hand_line("1e-9"), &format!("d2 falls while low since line {}", hand_line("0        d2")));
    let text = hand_with("11e-9    cko 1", "11e-9    cko 1\n11e-9    cko 1");
    assert_refused(&text, hand_line("11e-9") + 1, &format!("cko rises while high since line {}", hand_line("11e-9")));
}

#[test]
fn repeat_built_in_code_is_refused() {
    let mut record = hand();
    let index = record.edges.iter().position(|edge| edge.time_s == 16e-9).unwrap();
    record.edges.insert(index, Edge { time_s: 15e-9, signal: Signal::D(0), level: true });
    let error = frame(&record).unwrap_err();
    assert_eq!(error.to_string(), format!("d0 rises at edge {index} (1.5e-8 s) while high since edge 9"));
    assert!(analyse(&record).is_err());
}

#[test]
fn d_that_never_moves_has_no_margin() {
    let text = hand_without(|time, signal| signal.starts_with('d') && time != "0");
    let record = Record::parse("still.edges", &text).unwrap();
    let framing = frame(&record).unwrap();
    assert_eq!(framing.words, vec![vec![false; 4]; 2]);
    let error = margins(&record, &framing).unwrap_err();
    assert_eq!(error.to_string(), "no margin figure: D never moves in the framed record");
}

#[test]
fn every_decision_late_has_no_setup() {
    // d1 at 22 and 32 ns is late for periods 0 and 1, d3 at 26.1 ns for period 0.
    let mut record = hand();
    record.edges.retain(|edge| edge.signal == Signal::Cko || edge.time_s == 0.0);
    for (time_s, path, level) in [(22e-9, 1, true), (26.1e-9, 3, true), (32e-9, 1, false)] {
        record.edges.push(Edge { time_s, signal: Signal::D(path), level });
    }
    record.edges.sort_by(|a, b| a.time_s.total_cmp(&b.time_s));
    let found = margins(&record, &frame(&record).unwrap());
    let error = found.unwrap_err();
    assert_eq!(
        error.to_string(),
        "no margin figure: no D transition of the framed record comes before its capture edge (3 late decisions)"
    );
}

#[test]
fn period_zero_alone_has_no_hold() {
    let text = hand_without(|time, signal| signal.starts_with('d') && !["0", "5e-9", "11.1e-9", "14.2e-9"].contains(&time));
    let record = Record::parse("first_period.edges", &text).unwrap();
    let error = margins(&record, &frame(&record).unwrap()).unwrap_err();
    assert_eq!(error.to_string(), "no margin figure: no D transition follows a capture edge of the framed record");
}

// ------------------------------------------------------------------------------
// SNDR by hand
// ------------------------------------------------------------------------------

// A square wave of period P samples, half ones and half zeros, has |X(h)| = 2 / sin(pi h / P)
// at its odd harmonics h and nothing at the even ones. With the tone at bin 8 of 4096 bits
// (P = 512) and B ending at bin 32, the only other in-band power is the third harmonic, so
// SNDR = 20 log10(sin(3 pi / P) / sin(pi / P)) = 20 log10(3 - 4 sin^2(pi / P)).
fn square_words(paths: usize, words: usize, period_bits: usize) -> Vec<Vec<bool>> {
    (0..words)
        .map(|word| (0..paths).map(|path| (word * paths + path) % period_bits < period_bits / 2).collect())
        .collect()
}

fn square_sndr_db(period: usize) -> f64 {
    20.0 * (3.0 - 4.0 * (PI / period as f64).sin().powi(2)).log10()
}

#[test]
fn square_wave_sndr() {
    let words = square_words(8, 512, 512);
    let bitstream = bitstream_sndr_db(&words, 8, 64).unwrap();
    assert!(near(bitstream, square_sndr_db(512), 1e-9), "{bitstream}");
    assert!(near(bitstream, 9.54199, 1e-5), "{bitstream}");

    // The sum is a square wave of 64 words.
    let sum = sum_sndr_db(&words, 8, 64).unwrap();
    assert!(near(sum, square_sndr_db(64), 1e-9), "{sum}");
    assert!(near(sum, 9.51450, 1e-5), "{sum}");
}

// The same bits through a record, framed at the CKO edges
#[test]
fn record_of_known_bits() {
    let mut decisions = vec![vec![false; 8]];
    decisions.extend(square_words(8, 512, 512));
    decisions.push(vec![true; 8]);
    let record = record_from(&decisions, &timing(8, 50e6), 8, 64);
    let framing = frame(&record).unwrap();
    assert!(framing.words == decisions[1..513]);

    let figures = analyse(&record).unwrap();
    assert!(near(figures.sndr_db, square_sndr_db(512), 1e-9), "{figures:?}");
    assert!(near(figures.sum_sndr_db, square_sndr_db(64), 1e-9), "{figures:?}");
    assert_eq!((figures.words, figures.band_bins, figures.late_decisions), (512, 32, 0));

    // Every path moves in the same periods. The least setups are those of d3,
    // T - 3 T/8 - 330 ps = 12.17 ns, and of d7, 1.5 T - 7 T/8 - 370 ps = 12.13 ns. The least
    // holds are the delays of d0, 300 ps, and of d4, 340 ps.
    assert!(near(figures.setup_ns, 12.13, 1e-3), "{figures:?}");
    assert!(near(figures.hold_ns, 0.300, 1e-3), "{figures:?}");
    assert_eq!((figures.setup_path, figures.hold_path), (7, 0));
}

#[test]
fn first_order_loop_figures() {
    let record = loop_record(5, 50e6);
    let framing = frame(&record).unwrap();
    assert!(framing.words == loop_decisions(5)[1..513]);
    let figures = analyse(&record).unwrap();
    assert!(near(figures.fs_measured_hz, 50e6, 1e-3), "{figures:?}");
    assert!(near(figures.setup_ns, 12.13, 1e-3), "{figures:?}");
    assert!(near(figures.hold_ns, 0.300, 1e-3), "{figures:?}");
    assert_eq!(figures.late_decisions, 0);
    assert!(figures.sndr_db > 30.0 && figures.sndr_db < 70.0, "{figures:?}");
}

#[test]
fn repeating_loop_has_no_sum_noise() {
    let words: Vec<Vec<bool>> = loop_decisions(32)[1..513].to_vec();
    let error = sum_sndr_db(&words, 32, 64).unwrap_err();
    assert_eq!(error.to_string(), "no power in B besides the tone bin 32, so the SNDR would be infinite");
}

#[test]
fn bad_words_fail() {
    assert_eq!(bitstream_sndr_db(&[], 1, 64).unwrap_err().to_string(), "no words to analyse");
    assert_eq!(sum_sndr_db(&[vec![]], 1, 64).unwrap_err().to_string(), "word 0 holds no bit");
    let ragged = vec![vec![true; 8], vec![false; 7]];
    assert_eq!(bitstream_sndr_db(&ragged, 1, 1).unwrap_err().to_string(), "word 1 holds 7 bits where word 0 holds 8");
    let words = square_words(8, 512, 512);
    assert_eq!(bitstream_sndr_db(&words, 8, 0).unwrap_err().to_string(), "osr must be at least 1");
}

#[test]
fn constant_words_have_no_tone() {
    let words = vec![vec![true; 8]; 512];
    assert_eq!(bitstream_sndr_db(&words, 8, 64).unwrap_err().to_string(), "no power at the tone bin 8");
    assert_eq!(sum_sndr_db(&words, 8, 64).unwrap_err().to_string(), "no power at the tone bin 8");
}

#[test]
fn band_of_the_tone_alone_fails() {
    // 8 words of 8 bits at OSR 32: B holds bin 1 only.
    let words = square_words(8, 8, 64);
    let error = bitstream_sndr_db(&words, 1, 32).unwrap_err();
    assert_eq!(error.to_string(), "B holds the tone bin 1 alone, so there is no in-band noise to measure");
}

// ------------------------------------------------------------------------------
// Limits
// ------------------------------------------------------------------------------

#[test]
fn tone_bin_at_the_band_edge() {
    let words: Vec<Vec<bool>> = offset_loop_decisions(32)[1..513].to_vec();
    for (tone_bin, passes) in [(0, false), (32, true), (33, false)] {
        for (name, result) in [
            ("bitstream", bitstream_sndr_db(&words, tone_bin, 64)),
            ("sum", sum_sndr_db(&words, tone_bin, 64)),
        ] {
            match result {
                Ok(sndr) => assert!(passes && sndr.is_finite(), "{name} at bin {tone_bin}: {sndr}"),
                Err(error) => {
                    assert!(!passes, "{name} at bin {tone_bin}: {error}");
                    assert_eq!(error.to_string(), format!("tone bin {tone_bin} lies outside B (bins 1 to 32)"));
                }
            }
        }
    }
    let mut record = record_from(&offset_loop_decisions(32), &timing(8, 50e6), 32, 64);
    assert!(analyse(&record).is_ok());
    record.tone_bin = 33;
    assert!(matches!(analyse(&record), Err(PostError::ToneOutsideBand { tone_bin: 33, band_bins: 32 })));
}

#[test]
fn fs_coherence_limit() {
    for (offset, passes) in [(1.01e-4, false), (-1.01e-4, false), (0.99e-4, true), (-0.99e-4, true)] {
        let record = loop_record(5, 50e6 * (1.0 + offset));
        match analyse(&record) {
            Ok(figures) => {
                assert!(passes, "offset {offset} passed");
                assert!(near(figures.fs_error, offset, 1e-9), "{figures:?}");
            }
            Err(error) => {
                assert!(!passes, "offset {offset}: {error}");
                assert!(matches!(error, PostError::Incoherent { .. }), "{error:?}");
                assert!(error.to_string().contains("beyond 100 ppm"), "{error}");
            }
        }
    }
}

#[test]
fn record_one_edge_short() {
    let record = loop_record(5, 50e6);
    assert!(analyse(&record).is_ok());
    let last = *record.edges.last().unwrap();
    assert_eq!((last.signal, last.level), (Signal::Cko, false));

    let mut short = record.clone();
    short.edges.pop();
    let error = analyse(&short).unwrap_err();
    assert!(matches!(error, PostError::Short(_)), "{error:?}");
    assert!(error.to_string().starts_with("short record: 512 words need a CKO falling edge after"), "{error}");

    // Without the last rising edge as well
    let mut short = record.clone();
    let last_rise = short.edges.iter().rposition(|edge| edge.signal == Signal::Cko && edge.level).unwrap();
    short.edges.truncate(last_rise);
    let error = analyse(&short).unwrap_err();
    assert_eq!(
        error.to_string(),
        "short record: 512 words need 513 CKO rising edges at or after start_s = 0e0 s, and the record holds 512"
    );
}

// ------------------------------------------------------------------------------
// wrdata
// ------------------------------------------------------------------------------

const VDD: f64 = 1.2;
const RAMP_S: f64 = 20e-12;

// Waveforms that cross VDD/2 at the record's edges, each edge a ramp of 20 ps centred on
// it, in the column order given.
fn wrdata_from(record: &Record, columns: &[&str]) -> String {
    let signals: Vec<Option<Signal>> = columns
        .iter()
        .map(|name| Signal::from_name(name.trim_start_matches("v(").trim_end_matches(')')))
        .collect();
    let mut times: Vec<f64> = vec![0.0];
    for edge in record.edges.iter().filter(|edge| edge.time_s > 0.0) {
        times.push(edge.time_s - RAMP_S / 2.0);
        times.push(edge.time_s + RAMP_S / 2.0);
    }
    let last = record.edges.last().unwrap().time_s + 1e-9;
    times.push(last);
    times.sort_by(f64::total_cmp);
    times.dedup();

    let levels = |level: bool| if level { VDD } else { 0.0 };
    let entries: Vec<Vec<&Edge>> = signals
        .iter()
        .map(|signal| record.edges.iter().filter(|edge| Some(edge.signal) == *signal).collect())
        .collect();
    let voltage = |entries: &[&Edge], time_s: f64| -> f64 {
        let count = entries[1..].partition_point(|edge| edge.time_s - RAMP_S / 2.0 <= time_s);
        if count == 0 {
            return levels(entries[0].level);
        }
        let (before, edge) = (levels(entries[count - 1].level), entries[count]);
        let progress = ((time_s - (edge.time_s - RAMP_S / 2.0)) / RAMP_S).clamp(0.0, 1.0);
        before + (levels(edge.level) - before) * progress
    };

    let mut text = String::new();
    text.push(' ');
    text.push_str(&columns.iter().map(|name| format!("{name:<16}")).collect::<String>());
    text.push('\n');
    for time_s in times {
        let row: Vec<String> = columns
            .iter()
            .zip(&entries)
            .map(|(name, entries)| match *name {
                "time" => format!("{time_s:e}"),
                _ if entries.is_empty() => "0".into(),
                _ => format!("{:e}", voltage(entries, time_s)),
            })
            .collect();
        text.push_str(&format!(" {}\n", row.join("  ")));
    }
    text
}

// The hand header with start_s at 0, for waveforms that end before 5 ns
fn early_header() -> RecordHeader {
    RecordHeader { start_s: 0.0, ..hand().header() }
}

fn hand_columns() -> Vec<&'static str> {
    vec!["time", "v(d2)", "v(cko)", "v(d0)", "v(d3)", "v(d1)"]
}

fn wrdata_error(text: &str) -> String {
    Record::from_wrdata("case.txt", text, hand().header(), VDD / 2.0)
        .expect_err("the case must be refused")
        .to_string()
}

fn assert_same_edges(found: &Record, expected: &Record) {
    assert_eq!(found.edges.len(), expected.edges.len());
    for (found, expected) in found.edges.iter().zip(&expected.edges) {
        assert_eq!((found.signal, found.level), (expected.signal, expected.level), "{found:?}");
        assert!(near(found.time_s, expected.time_s, 1e-6 * PS), "{found:?} against {expected:?}");
    }
}

#[test]
fn wrdata_crossings() {
    let text = wrdata_from(&hand(), &hand_columns());
    let record = Record::from_wrdata("hand.txt", &text, hand().header(), VDD / 2.0).unwrap();
    assert_eq!(record.paths, 4);
    assert_eq!(record.header(), hand().header());
    assert_same_edges(&record, &hand());
    assert_eq!(margins(&record, &frame(&record).unwrap()).unwrap().late_decisions, 1);
}

#[test]
fn wrdata_interpolates() {
    // cko crosses 0.6 V a quarter of the way from 1 to 3 ns, d1 halfway from 3 to 4 ns.
    let text = " time v(cko) d0 d1\n\
                0 0 0 1.2\n\
                1e-9 0.4 0 1.2\n\
                3e-9 1.2 0 0.8\n\
                4e-9 1.2 0 0.4\n";
    let record = Record::from_wrdata("case.txt", text, early_header(), 0.6).unwrap();
    let expected = [
        (0.0, Signal::Cko, false),
        (0.0, Signal::D(0), false),
        (0.0, Signal::D(1), true),
        (1.5e-9, Signal::Cko, true),
        (3.5e-9, Signal::D(1), false),
    ];
    assert_eq!(record.edges.len(), expected.len());
    for (edge, (time_s, signal, level)) in record.edges.iter().zip(expected) {
        assert!(near(edge.time_s, time_s, 1e-9 * PS) && edge.signal == signal && edge.level == level, "{edge:?}");
    }
}

#[test]
fn wrdata_as_ngspice_prints_it() {
    let text = " time            v(cko)          v(d0)           v(d1)          \n \
                0.00000000e+00  0.00000000e+00  1.20000000e+00  0.00000000e+00 \n \
                1.00000000e-12  1.20000000e+00  1.20000000e+00  0.00000000e+00 \n";
    let record = Record::from_wrdata("case.txt", text, early_header(), 0.6).unwrap();
    assert_eq!(record.paths, 2);
    assert!(near(record.edges[3].time_s, 0.5e-12, 1e-9 * PS), "{:?}", record.edges[3]);
}

#[test]
fn wrdata_faults_fail() {
    let good = wrdata_from(&hand(), &hand_columns());
    let names = good.lines().next().unwrap();
    let first_row = good.lines().nth(1).unwrap();

    let no_d1 = wrdata_from(&hand(), &["time", "v(d2)", "v(cko)", "v(d0)", "v(d3)", "v(x)"]);
    assert_eq!(wrdata_error(&no_d1), "case.txt:1: no d1 column, while d3 is there; the d columns run from d0 without a gap");
    let no_cko = wrdata_from(&hand(), &["time", "v(d2)", "v(x)", "v(d0)", "v(d3)", "v(d1)"]);
    assert_eq!(wrdata_error(&no_cko), "case.txt:1: no cko column");
    let no_time = good.replacen("time", "tame", 1);
    assert_eq!(wrdata_error(&no_time), "case.txt:1: no time column");
    let odd = wrdata_from(&hand(), &["time", "v(d2)", "v(cko)", "v(d0)", "v(x)", "v(d1)"]);
    assert_eq!(wrdata_error(&odd), "case.txt:1: paths must be even and from 2 to 16, not 3 (d columns found)");
    let twice = good.replacen("v(d1)", "v(d0)", 1);
    assert_eq!(wrdata_error(&twice), "case.txt:1: column d0 appears twice");
    let two_scales = good.replacen("v(d2)", "time ", 1);
    assert_eq!(wrdata_error(&two_scales), "case.txt:1: more than one time column; set wr_singlescale");
    let no_names = good.lines().skip(1).map(|line| format!("{line}\n")).collect::<String>();
    assert!(wrdata_error(&no_names).contains("where the vector names belong; set wr_vecnames"));

    let garbled = good.replacen(first_row, " 0  0  0  abc  0  0", 1);
    assert_eq!(wrdata_error(&garbled), "case.txt:2: a field is not a finite number: `0  0  0  abc  0  0`");
    let short_row = good.replacen(first_row, " 0  0  0  0  0", 1);
    assert_eq!(wrdata_error(&short_row), "case.txt:2: 5 fields where the names line has 6");
    let backwards = good.replacen(first_row, " 1  0  0  0  0  0", 1);
    assert!(wrdata_error(&backwards).starts_with("case.txt:3: time"), "{}", wrdata_error(&backwards));
    assert_eq!(wrdata_error(&format!("{names}\n")), "case.txt:1: no rows under the names line");
    assert!(wrdata_error("").starts_with("case.txt:1: the file is empty"));
    assert!(wrdata_error("\n  \n").starts_with("case.txt:1: the file is empty"));

    let bad_threshold = Record::from_wrdata("case.txt", &good, hand().header(), f64::NAN).unwrap_err();
    assert_eq!(bad_threshold.to_string(), "case.txt:1: the threshold must be finite, not NaN");
    let bad_header = RecordHeader { words: 0, ..hand().header() };
    let error = Record::from_wrdata("case.txt", &good, bad_header, 0.6).unwrap_err();
    assert_eq!(error.to_string(), "case.txt:1: words must be at least 1");
}

// The threshold must lie strictly between the least and greatest v(cko), while a D may hold its level.
#[test]
fn threshold_within_the_clock_swing() {
    let text = wrdata_from(&hand(), &hand_columns());
    for threshold_v in [5.0, -1.0, 0.0, VDD] {
        let error = Record::from_wrdata("case.txt", &text, hand().header(), threshold_v).unwrap_err();
        assert!(matches!(error, PostError::NoCrossing { .. }), "{threshold_v}: {error:?}");
        assert_eq!(
            error.to_string(),
            format!("case.txt: v(cko) never crosses the threshold {threshold_v} V; it runs from 0 V to 1.2 V")
        );
    }
    for threshold_v in [0.001, VDD - 0.001] {
        let record = Record::from_wrdata("case.txt", &text, hand().header(), threshold_v).unwrap();
        assert_eq!(record.edges.len(), hand().edges.len(), "{threshold_v}");
    }

    let still = Record::parse("still.edges", &hand_without(|time, signal| signal == "d3" && time != "0")).unwrap();
    let record = Record::from_wrdata("still.txt", &wrdata_from(&still, &hand_columns()), hand().header(), VDD / 2.0).unwrap();
    assert_same_edges(&record, &still);
}

#[test]
fn wrdata_start_past_the_data_is_refused() {
    let text = wrdata_from(&hand(), &hand_columns());
    let last_row_s: f64 = text.lines().last().unwrap().split_whitespace().next().unwrap().parse().unwrap();
    let last_edge_s = 36.25e-9;
    for (start_s, end) in [(last_row_s, "the last time of the waveforms"), (1.0, "the last time of the waveforms"), (last_edge_s + 1e-12, "the last crossing")] {
        let header = RecordHeader { start_s, ..hand().header() };
        let error = Record::from_wrdata("case.txt", &text, header, VDD / 2.0).unwrap_err();
        assert!(matches!(error, PostError::StartPastEnd { .. }), "{start_s}: {error:?}");
        let end_s = if end == "the last crossing" { record_last_s(&text) } else { last_row_s };
        assert_eq!(error.to_string(), format!("case.txt: start_s = {start_s:e} s is at or after {end}, {end_s:e} s"));
    }
    let header = RecordHeader { start_s: last_edge_s - 1e-12, ..hand().header() };
    assert!(Record::from_wrdata("case.txt", &text, header, VDD / 2.0).is_ok());
}

fn record_last_s(wrdata: &str) -> f64 {
    let record = Record::from_wrdata("case.txt", wrdata, hand().header(), VDD / 2.0).unwrap();
    record.edges.last().unwrap().time_s
}

// d0 touches the threshold on a row. Its fall is interpolated up to that row and its rise
// from it, and rounding must not put the fall after the rise.
#[test]
fn crossing_on_a_row_keeps_the_order() {
    let text = " time v(cko) v(d0) v(d1)\n\
                0 0 1.2 0\n\
                3e-10 0 1.2 0\n\
                3e-9 1.2 0.6 0\n\
                4e-9 1.2 1.2 0\n";
    let record = Record::from_wrdata("case.txt", text, early_header(), 0.6).unwrap();
    let d0: Vec<(f64, bool)> = record
        .edges
        .iter()
        .filter(|edge| edge.signal == Signal::D(0))
        .map(|edge| (edge.time_s, edge.level))
        .collect();
    assert_eq!(d0, vec![(0.0, true), (3e-9, false), (3e-9, true)]);
}

#[test]
fn wrdata_records_parse() {
    for record in [
        Record::from_wrdata("hand.txt", &wrdata_from(&hand(), &hand_columns()), hand().header(), VDD / 2.0).unwrap(),
        Record::from_wrdata("k2.txt", &std::fs::read_to_string(root().join(WRDATA_K2)).unwrap(), k2_header(), 0.6).unwrap(),
    ] {
        let text = record.to_text("wrdata record");
        assert_eq!(Record::parse("again.edges", &text).unwrap(), record);
    }
}

// ------------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------------

const WRDATA_K2: &str = "tests/cases/post_wrdata_k2.txt";

// The last crossing of post_wrdata_k2.txt is the CKO fall at 36 ns, its last row 40 ns.
fn k2_header() -> RecordHeader {
    RecordHeader { fs_hz: 1e8, osr: 1, tone_bin: 1, words: 2, start_s: 0.0 }
}

// A refused run exits 1 with one clear message, prints nothing and leaves no file.
fn assert_run_refused(output: &Output, what: &str, written: Option<&Path>) {
    let stderr = stderr(output);
    let shown: String = stderr.chars().take(400).collect();
    assert_eq!(output.status.code(), Some(1), "exit code, stderr ({} bytes):\n{shown}", stderr.len());
    assert!(stderr.contains(what), "stderr should say `{what}`:\n{shown}");
    assert!(!stderr.contains("panicked"), "{shown}");
    assert_eq!(stderr.lines().count(), 1, "{shown}");
    assert!(output.stdout.is_empty(), "stdout:\n{}", stdout(output));
    if let Some(path) = written {
        assert!(!path.exists(), "{} was written", path.display());
    }
}

fn k2_run(command: &str, threshold: &str, start: &str, out: &Path) -> Output {
    let out = out.display().to_string();
    let mut args = vec!["post", command, "--wrdata", WRDATA_K2, "--threshold", threshold, "--fs", "1e8",
                        "--osr", "1", "--tone-bin", "1", "--words", "2", "--start", start];
    if command == "edges" {
        args.extend(["--out", out.as_str()]);
    }
    cotilo(&args)
}

#[test]
fn threshold_outside_the_clock_swing_is_refused() {
    let dir = scratch("threshold");
    let out = dir.join("k2.edges");
    for command in ["edges", "fft"] {
        for threshold in ["5", "-1", "0", "1.2"] {
            let message = format!("{WRDATA_K2}: v(cko) never crosses --threshold {threshold} V; it runs from 0 V to 1.2 V");
            assert_run_refused(&k2_run(command, threshold, "0", &out), &message, Some(&out));
        }
        assert_run_refused(&k2_run(command, "NaN", "0", &out), "--threshold must be a finite number of volts, not NaN", Some(&out));
    }
    for threshold in ["0.001", "1.199"] {
        let output = k2_run("edges", threshold, "0", &out);
        assert!(output.status.success(), "{threshold}: {}", stderr(&output));
        assert_eq!(Record::read(&out).unwrap().edges.iter().filter(|edge| edge.signal == Signal::Cko).count(), 9);
        std::fs::remove_file(&out).unwrap();
    }
}

#[test]
fn start_past_the_waveforms_is_refused() {
    let dir = scratch("start");
    let out = dir.join("k2.edges");
    for command in ["edges", "fft"] {
        for start in ["4e-8", "1"] {
            let message = format!("{WRDATA_K2}: --start {:e} s is at or after the last time of the waveforms, 4e-8 s", start.parse::<f64>().unwrap());
            assert_run_refused(&k2_run(command, "0.6", start, &out), &message, Some(&out));
        }
        let output = k2_run(command, "0.6", "3.601e-8", &out);
        assert_run_refused(&output, "--start 3.601e-8 s is at or after the last crossing, 3.6", Some(&out));
        assert_run_refused(&k2_run(command, "0.6", "inf", &out), "--start must be a finite time in seconds, not inf", Some(&out));
    }
    let output = k2_run("edges", "0.6", "3.59e-8", &out);
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(Record::read(&out).unwrap().start_s, 3.59e-8);

    let missing = cotilo(&["post", "edges", "--wrdata", "tests/cases/post_nofile.txt", "--threshold", "0.6", "--fs", "1e8",
                           "--osr", "1", "--tone-bin", "1", "--words", "2", "--out", &out.display().to_string()]);
    assert_run_refused(&missing, "tests/cases/post_nofile.txt", None);
}

#[test]
fn record_start_past_the_last_edge_is_refused() {
    let output = cotilo(&["post", "fft", "--record", "tests/cases/post_fault_start.edges"]);
    let line = std::fs::read_to_string(root().join("tests/cases/post_fault_start.edges"))
        .unwrap()
        .lines()
        .position(|line| line.starts_with("start_s"))
        .unwrap()
        + 1;
    assert_run_refused(
        &output,
        &format!("tests/cases/post_fault_start.edges:{line}: start_s = 5e-8 s is at or after the last edge, 3.6e-8 s"),
        None,
    );
}

#[test]
fn huge_paths_message_is_short() {
    let output = cotilo(&["post", "fft", "--record", "tests/cases/post_fault_paths.edges"]);
    assert_run_refused(&output, "paths must be even and from 2 to 16, not 1000000", None);
    assert!(output.stderr.len() < 300, "{} bytes", output.stderr.len());
}

// The loop model writes no repeated level, with decisions on time and late. The held and
// retimed loops drive their legs for a whole period, so they take about eight times the
// sized RC to stay inside the rails.
#[test]
fn model_records_parse() {
    const LAW: &str = "tests/cases/comp_law_da443d4.tsv";
    let dir = scratch("model");
    let out = dir.join("model.edges");
    let file = out.display().to_string();
    for extra in [
        vec![],
        vec!["--timing", "held", "--rc-ns", "30", "--td-ns", "3"],
        vec!["--timing", "held", "--rc-ns", "30", "--law", LAW, "--condition", "ss_m40"],
        vec!["--timing", "retimed:2", "--rc-ns", "30", "--late", "reset_low", "--td-ns", "2"],
        vec!["--law", LAW, "--condition", "ss_m40", "--offset-sigma-mv", "5"],
        vec!["--law", LAW, "--condition", "ss_m40", "--late", "reset_low"],
        vec!["--law", LAW, "--condition", "ss_m40", "--late", "reset_high"],
    ] {
        let mut args = vec!["loop", "--sizing", "tests/cases/sizing_k8.toml", "--words", "64", "--jobs", "1", "--record", file.as_str()];
        args.extend(&extra);
        let output = cotilo(&args);
        assert!(output.status.success(), "{extra:?}: {}", stderr(&output));
        let record = Record::read(&out).unwrap_or_else(|error| panic!("{extra:?}: {error}"));
        assert!(record.edges.len() > 64 * 2, "{extra:?}");
        std::fs::remove_file(&out).unwrap();
    }
}


const FIGURE_NAMES: [&str; 8] = [
    "sndr_db", "sum_sndr_db", "fs_measured_mhz", "fs_coherence_ppm", "setup_ns", "hold_ns",
    "late_decisions", "words",
];

#[test]
fn fft_prints_the_figures() {
    let output = cotilo(&["post", "fft", "--record", FIRST_ORDER_CASE]);
    assert!(output.status.success(), "{}", stderr(&output));
    let printed = stdout(&output);
    assert_eq!(printed.lines().count(), FIGURE_NAMES.len(), "{printed}");
    for (line, name) in printed.lines().zip(FIGURE_NAMES) {
        assert!(line.starts_with(&format!("{name} = ")), "{line}");
    }
    let figures = analyse(&Record::read(Path::new(FIRST_ORDER_CASE)).unwrap()).unwrap();
    assert!(near(figure(&printed, "sndr_db").unwrap(), figures.sndr_db, 1e-4));
    assert!(near(figure(&printed, "setup_ns").unwrap(), 12.13, 1e-4));
    assert_eq!(figure(&printed, "words").unwrap(), 512.0);
    assert_eq!(figure(&printed, "late_decisions").unwrap(), 0.0);
}

#[test]
fn fft_failures_print_no_figure() {
    let dir = scratch("fft_failures");
    let mut short = loop_record(5, 50e6);
    short.edges.pop();
    let short_path = dir.join("short.edges");
    std::fs::write(&short_path, short.to_text("short by one edge")).unwrap();
    let short_file = short_path.display().to_string();

    for (args, message) in [
        (vec!["--record", "tests/cases/post_empty.edges"], "tests/cases/post_empty.edges:1: the file is empty".to_string()),
        (vec!["--record", "tests/cases/post_nofile.edges"], "tests/cases/post_nofile.edges: cannot read".to_string()),
        (vec!["--record", short_file.as_str()], format!("{short_file}: short record: 512 words need")),
        (vec!["--record", "tests/cases/post_hand.edges"], "past its Nyquist bin 1".to_string()),
        (vec!["--record", FIRST_ORDER_CASE, "--fs", "50e6"], "the header options go with --wrdata".to_string()),
        (vec!["--wrdata", "tests/cases/post_empty.edges", "--fs", "50e6"], "--wrdata also needs --threshold, --osr, --tone-bin, --words".to_string()),
    ] {
        let mut full = vec!["post", "fft"];
        full.extend(args);
        let output = cotilo(&full);
        assert!(!output.status.success(), "{full:?}");
        assert_eq!(stdout(&output), "", "{full:?}");
        assert!(stderr(&output).contains(&message), "{full:?}: {}", stderr(&output));
    }
}

#[test]
fn edges_and_fft_read_wrdata() {
    let dir = scratch("edges");
    let record = loop_record(5, 50e6);
    let wrdata = dir.join("loop.txt");
    let columns = ["time", "v(cko)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(d5)", "v(d6)", "v(d7)"];
    std::fs::write(&wrdata, wrdata_from(&record, &columns)).unwrap();
    let out = dir.join("loop.edges");
    let wrdata_file = wrdata.display().to_string();
    let out_file = out.display().to_string();
    let start = format!("{:e}", record.start_s);
    let header = ["--threshold", "0.6", "--fs", "50e6", "--osr", "64", "--tone-bin", "5", "--words", "512", "--start", start.as_str()];

    let mut args = vec!["post", "edges", "--wrdata", wrdata_file.as_str()];
    args.extend(header);
    args.extend(["--out", out_file.as_str()]);
    let output = cotilo(&args);
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(stdout(&output), format!("wrote {out_file}\n"));

    let written = std::fs::read_to_string(&out).unwrap();
    let first_line = written.lines().next().unwrap();
    assert!(first_line.starts_with(&format!("# Written by `cotilo post edges --wrdata {wrdata_file} --threshold 0.6 --fs 50000000 --osr 64")), "{first_line}");
    assert_same_edges(&Record::read(&out).unwrap(), &record);

    let from_record = cotilo(&["post", "fft", "--record", out_file.as_str()]);
    let mut args = vec!["post", "fft", "--wrdata", wrdata_file.as_str()];
    args.extend(header);
    let from_wrdata = cotilo(&args);
    assert!(from_record.status.success() && from_wrdata.status.success(), "{}", stderr(&from_wrdata));
    assert_eq!(stdout(&from_record), stdout(&from_wrdata));
    let original = analyse(&record).unwrap();
    assert!(near(figure(&stdout(&from_wrdata), "sndr_db").unwrap(), original.sndr_db, 1e-4));
}

// ------------------------------------------------------------------------------
// numpy comparison
// ------------------------------------------------------------------------------

// Every post_numpy_*.edges, and every loop_*.edges that the loop model writes
fn numpy_cases() -> Vec<PathBuf> {
    let mut cases: Vec<PathBuf> = std::fs::read_dir(root().join("tests/cases"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| {
            let name = path.file_name().unwrap().to_string_lossy();
            name.ends_with(".edges") && (name.starts_with("post_numpy_") || name.starts_with("loop_"))
        })
        .collect();
    cases.sort();
    cases
}

fn numpy(path: &Path) -> Output {
    Command::new("python3")
        .arg(root().join("tests/post_numpy.py"))
        .arg(path)
        .current_dir(root())
        .output()
        .expect("python3 must be on PATH, with numpy")
}

#[test]
fn numpy_agrees() {
    let cases = numpy_cases();
    assert!(!cases.is_empty(), "no post_numpy_*.edges or loop_*.edges in tests/cases");
    for path in cases {
        let output = numpy(&path);
        assert!(output.status.success(), "{}: post_numpy.py failed: {}", path.display(), stderr(&output));
        let printed = stdout(&output);
        let record = Record::read(&path).unwrap();
        let framing = frame(&record).unwrap();
        let sndr = bitstream_sndr_db(&framing.words, record.tone_bin, record.osr).unwrap();
        let sum = sum_sndr_db(&framing.words, record.tone_bin, record.osr).unwrap();
        let numpy_sndr = figure(&printed, "sndr_db").unwrap();
        let numpy_sum = figure(&printed, "sum_sndr_db").unwrap();
        let numpy_fs = figure(&printed, "fs_measured_mhz").unwrap();
        println!(
            "{}: sndr_db {sndr:.6} (numpy {numpy_sndr:.6}), sum_sndr_db {sum:.6} (numpy {numpy_sum:.6})",
            path.display()
        );
        assert!(near(sndr, numpy_sndr, 0.01), "{}: {sndr} against {numpy_sndr}", path.display());
        assert!(near(sum, numpy_sum, 0.01), "{}: {sum} against {numpy_sum}", path.display());
        assert!(near(framing.fs_measured_hz * 1e-6, numpy_fs, 1e-6), "{}", path.display());
    }
}

#[test]
fn numpy_refuses_a_short_record() {
    let dir = scratch("numpy_short");
    let mut short = loop_record(5, 50e6);
    short.edges.pop();
    let path = dir.join("short.edges");
    std::fs::write(&path, short.to_text("short by one edge")).unwrap();
    let output = numpy(&path);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("short record"), "{}", stderr(&output));
    assert_eq!(stdout(&output), "");
}
