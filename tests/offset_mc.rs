// ==============================================================================
// offset_mc.rs  Offset Monte Carlo bench and its figures
// ==============================================================================
// The command-line cases read build/gmid, which `make tables` writes.

#[allow(dead_code)]
mod common;

use std::path::{Path, PathBuf};

use cotilo::post::offset_mc::{
    check_counts, deck, figures, mismatch_header, parse_samples, statistics, Sample, Statistics, BRACKET_MV,
    MAX_SAMPLES, MAX_SEED,
};

use common::{cotilo, figure, scratch};

const TEMPLATE:  &str = include_str!("../benches/offset_mc.sp");
const SIZING:    &str = "tests/cases/sizing_k8.toml";
const HEADER_TT: &str = "tests/cases/offset_mc_header_tt.spice";
const NETLIST:   &str = "cells/kd1s_comp.spice";

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sample_line(index: usize, seed: u64, vos: &str) -> String {
    format!("offset_mc sample {index} seed {seed} vos_mv = {vos}\n")
}

// A log of the deck with these offsets, seeds from first_seed, among ngspice's own lines
fn log(offsets_mv: &[f64], first_seed: u64) -> String {
    let mut text = String::from("Circuit: * offset_mc.sp\nNo. of Data Rows : 914\n");
    for (index, vos) in offsets_mv.iter().enumerate() {
        text.push_str(&sample_line(index, first_seed + index as u64, &vos.to_string()));
        text.push_str("Circuit: * offset_mc.sp\n");
    }
    text.push_str(&format!("offset_mc done {}\n", offsets_mv.len()));
    text
}

fn close(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * b.abs()
}

// ------------------------------------------------------------------------------
// Model header
// ------------------------------------------------------------------------------

const HEADER: &str = "* tt\n\
                      .param MC_MM_SWITCH=0\n\
                      .param MC_PR_SWITCH=0\n\
                      .include /kit/continuous/models_fet.spice\n\
                      .option seed=1 reltol=1e-4\n\
                      .temp 27\n\
                      .param vdd=1.2\n";

#[test]
fn header_draws_mismatch_and_keeps_no_seed() {
    let text = mismatch_header("header.spice", HEADER).unwrap();
    assert!(text.contains(".param MC_MM_SWITCH=1\n"), "{text}");
    assert!(!text.contains("MC_MM_SWITCH=0"), "{text}");
    assert!(text.contains(".param MC_PR_SWITCH=0\n"), "process variation stays off:\n{text}");
    assert!(text.contains(".option reltol=1e-4\n"), "{text}");
    assert!(!text.to_lowercase().contains("seed"), "{text}");
    assert!(text.contains(".include /kit/continuous/models_fet.spice\n.option"), "{text}");

    // A seed alone leaves no empty .option, and spaces around = are taken as well
    let text = mismatch_header("h", ".param mc_mm_switch = 0\n.options seed = 7\n").unwrap();
    assert_eq!(text, ".param MC_MM_SWITCH=1\n");
}

#[test]
fn header_without_the_switch_fails() {
    let error = mismatch_header("header.spice", ".temp 27\n.param vdd=1.2\n").unwrap_err();
    assert!(error.starts_with("header.spice: no `.param MC_MM_SWITCH=0` line"), "{error}");
    let error = mismatch_header("header.spice", ".param MC_MM_SWITCH=x\n").unwrap_err();
    assert!(error.contains("neither 0 nor 1"), "{error}");
    assert!(mismatch_header("empty", "").is_err());
}

// ------------------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------------------

#[test]
fn deck_sets_count_and_seed_once() {
    let text = deck(TEMPLATE, Path::new("/run/models.spice"), Path::new("/run/cells.spice"), 60, 5).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines[0].starts_with("* offset_mc.sp"), "{}", lines[0]);
    assert_eq!(lines[1], ".include \"/run/models.spice\"");
    assert_eq!(lines[2], ".include \"/run/cells.spice\"");
    assert_eq!(text.matches("set sample_count = 60\n").count(), 1);
    assert_eq!(text.matches("set first_seed = 5\n").count(), 1);
    assert_eq!(text.matches("set sample_count").count(), 1);
    assert!(text.ends_with(".endc\n.end\n"), "{text}");
    assert_eq!(text.matches("setseed $draw").count(), 1);
    assert_eq!(text.matches("mc_source").count(), 2, "one call and its comment");
}

#[test]
fn deck_refuses_bad_templates_and_counts() {
    let models = Path::new("m");
    let cells = Path::new("c");
    for (template, says) in [
        ("no title\nset sample_count = 2\nset first_seed = 1\n", "title"),
        ("* t\nset first_seed = 1\n", "sample_count"),
        ("* t\nset sample_count = 2\nset sample_count = 3\nset first_seed = 1\n", "not 2 times"),
        ("* t\nset sample_count = 2\n", "first_seed"),
    ] {
        let error = deck(template, models, cells, 10, 1).unwrap_err();
        assert!(error.contains(says), "{template:?}: {error}");
    }
    assert!(deck(TEMPLATE, models, cells, 1, 1).unwrap_err().contains("at least 2"));
    assert!(deck(TEMPLATE, models, cells, 2, 0).unwrap_err().contains("at least 1"));
    assert!(deck(TEMPLATE, models, cells, 2, 1).is_ok());
}

// The deck prints each seed with six significant digits, so 1000000 reaches setseed as 1E+06.
#[test]
fn counts_at_and_past_their_limits() {
    assert_eq!(MAX_SAMPLES, 1000);
    assert_eq!(MAX_SEED, 999_999);
    for (samples, first_seed) in [(2, 1), (MAX_SAMPLES, 1), (2, MAX_SEED - 1), (MAX_SAMPLES, MAX_SEED - 999)] {
        assert_eq!(check_counts(samples, first_seed), Ok(()), "{samples} from {first_seed}");
        let models = Path::new("m");
        assert!(deck(TEMPLATE, models, models, samples, first_seed).is_ok(), "{samples} from {first_seed}");
    }
    for (samples, first_seed, says) in [
        (1, 1, "--samples must be at least 2, got 1"),
        (0, 1, "--samples must be at least 2, got 0"),
        (MAX_SAMPLES + 1, 1, "--samples must be at most 1000, got 1001"),
        (usize::MAX, 1, "--samples must be at most 1000"),
        (2, 0, "--seed must be at least 1, got 0"),
        (2, MAX_SEED, "--seed 999999 with --samples 2 draws seeds up to 1000000"),
        (MAX_SAMPLES, MAX_SEED - 998, "--seed 999001 with --samples 1000 draws seeds up to 1000000"),
        (2, u64::MAX, "past 999999"),
    ] {
        let error = check_counts(samples, first_seed).expect_err(says);
        assert!(error.contains(says), "expected `{says}`: {error}");
        assert!(deck(TEMPLATE, Path::new("m"), Path::new("c"), samples, first_seed).is_err(), "{says}");
    }
}

// ------------------------------------------------------------------------------
// Samples
// ------------------------------------------------------------------------------

#[test]
fn samples_read_in_order_with_their_seeds() {
    let samples = parse_samples("run.log", &log(&[1.5, -2.25, 0.0], 11), 3, 11).unwrap();
    assert_eq!(
        samples,
        vec![
            Sample { index: 0, seed: 11, vos_mv: 1.5 },
            Sample { index: 1, seed: 12, vos_mv: -2.25 },
            Sample { index: 2, seed: 13, vos_mv: 0.0 },
        ]
    );
}

#[test]
fn failed_missing_and_garbled_samples_fail() {
    let good = log(&[1.0, 2.0, 3.0], 1);
    let cases: Vec<(String, &str)> = vec![
        // run cut short: no closing line
        (good.replace("offset_mc done 3\n", ""), "ended before its last sample (3 of 3"),
        // a sample missing
        (good.replace(&sample_line(1, 2, "2"), ""), "sample 2 where sample 1 was due"),
        // fewer samples than asked
        (log(&[1.0, 2.0], 1), "2 samples read and 2 announced, where 3"),
        // a sample outside the bracket
        (
            good.replace(
                &sample_line(1, 2, "2"),
                "offset_mc sample 1 seed 2 below the bracket: D reads high at -300 mV\n",
            ),
            "sample 1 failed: below the bracket",
        ),
        // the bracket's end as a figure
        (good.replace(&sample_line(2, 3, "3"), &sample_line(2, 3, "300")), "end of the bracket"),
        (good.replace(&sample_line(2, 3, "3"), &sample_line(2, 3, "-300")), "end of the bracket"),
        // figures that are not numbers
        (good.replace(&sample_line(0, 1, "1"), &sample_line(0, 1, "nan")), "no number"),
        (good.replace(&sample_line(0, 1, "1"), &sample_line(0, 1, "1.2.3")), "no number"),
        (good.replace(&sample_line(0, 1, "1"), "offset_mc sample 0 seed 1 vos_mv =\n"), "failed"),
        (good.replace(&sample_line(0, 1, "1"), "offset_mc sample zero seed 1 vos_mv = 1\n"), "garbled"),
        (good.replace(&sample_line(0, 1, "1"), "offset_mc sampled\n"), "garbled"),
        (good.replace("offset_mc done 3", "offset_mc done three"), "garbled"),
        // a seed that is not the sample's own
        (good.replace(&sample_line(1, 2, "2"), &sample_line(1, 1, "2")), "drew seed 1, not 2"),
    ];
    for (text, says) in cases {
        let error = parse_samples("run.log", &text, 3, 1).expect_err(says);
        assert!(error.starts_with("run.log"), "{error}");
        assert!(error.contains(says), "expected `{says}`: {error}");
    }
    assert!(parse_samples("run.log", "", 3, 1).is_err());
}

// Just inside the bracket is a figure, the bracket itself is not.
#[test]
fn samples_just_inside_the_bracket_are_kept() {
    let inside = BRACKET_MV - 0.01;
    let samples = parse_samples("run.log", &log(&[inside, -inside], 1), 2, 1).unwrap();
    assert_eq!(samples[1].vos_mv, -inside);
}

fn huge_field_lines() -> Vec<(String, &'static str)> {
    let digits = "1".repeat(300);
    vec![
        (format!("offset_mc sample {digits} seed 1 vos_mv = 1\n"), "index"),
        (format!("offset_mc sample 0 seed {digits} vos_mv = 1\n"), "seed"),
        (format!("offset_mc sample 0 seed 1 vos_mv = {digits}\n"), "vos_mv"),
        (format!("offset_mc sample 0 seed 1 vos_mv = -{digits}\n"), "vos_mv"),
        (format!("offset_mc sample 0 seed 1 vos_mv = 0.{digits}x\n"), "vos_mv"),
        (format!("offset_mc sample 0 seed 1 {digits}\n"), "failed"),
        (format!("offset_mc {digits}\n"), "garbled"),
    ]
}

// A 300-digit field is named in a message of one short line, and the line is quoted by
// a prefix only.
#[test]
fn huge_fields_are_named_in_a_short_message() {
    let good = log(&[1.0, 2.0, 3.0], 1);
    let mut cases: Vec<(String, &str)> = huge_field_lines()
        .into_iter()
        .map(|(line, field)| (good.replace(&sample_line(0, 1, "1"), &line), field))
        .collect();
    cases.push((good.replace("offset_mc done 3", &format!("offset_mc done {}", "1".repeat(300))), "count"));
    for (text, field) in cases {
        let error = parse_samples("run.log", &text, 3, 1).expect_err(field);
        println!("{error}");
        assert!(error.starts_with("run.log:"), "{error}");
        assert!(error.contains(field), "expected `{field}`: {error}");
        assert!(!error.contains('\n'), "{error}");
        assert!(error.chars().count() <= 160, "{} characters: {error}", error.chars().count());
    }
}

// The bench's own ranges: index below 1000, seed up to 999999
#[test]
fn fields_past_the_bench_ranges_fail() {
    let good = log(&[1.0, 2.0, 3.0], 1);
    for (line, says) in [
        (sample_line(1000, 1, "1"), "index `1000` is past 999"),
        (sample_line(0, 1_000_000, "1"), "seed `1000000` is past 999999"),
        ("offset_mc sample 0 seed 1E+06 vos_mv = 1\n".to_string(), "garbled seed `1E+06`"),
        ("offset_mc sample -1 seed 1 vos_mv = 1\n".to_string(), "garbled index `-1`"),
    ] {
        let text = good.replace(&sample_line(0, 1, "1"), &line);
        let error = parse_samples("run.log", &text, 3, 1).expect_err(says);
        assert!(error.contains(says), "expected `{says}`: {error}");
    }
    let text = good.replace("offset_mc done 3", "offset_mc done 1001");
    let error = parse_samples("run.log", &text, 3, 1).unwrap_err();
    assert!(error.contains("count `1001` is past 1000"), "{error}");
}

// ------------------------------------------------------------------------------
// Statistics and figures
// ------------------------------------------------------------------------------

fn samples_of(offsets_mv: &[f64]) -> Vec<Sample> {
    offsets_mv
        .iter()
        .enumerate()
        .map(|(index, &vos_mv)| Sample { index, seed: index as u64 + 1, vos_mv })
        .collect()
}

#[test]
fn sigma_by_hand() {
    // 1, 2, 3, 4 mV: mean 2.5, squares 5, sample sigma sqrt(5/3); dividing by n would
    // give sqrt(5/4), 13 % lower
    let stats = statistics(&samples_of(&[1.0, 2.0, 3.0, 4.0])).unwrap();
    assert_eq!(stats.samples, 4);
    assert!(close(stats.mean_mv, 2.5, 1e-12));
    assert!(close(stats.sigma_mv, (5.0_f64 / 3.0).sqrt(), 1e-12), "{}", stats.sigma_mv);

    // A pair at +/-d has sigma d sqrt(2)
    let stats = statistics(&samples_of(&[-3.0, 3.0])).unwrap();
    assert!(close(stats.sigma_mv, 3.0 * 2.0_f64.sqrt(), 1e-12));
    assert_eq!(stats.mean_mv, 0.0);
}

#[test]
fn too_few_or_equal_samples_fail() {
    assert!(statistics(&samples_of(&[1.0])).unwrap_err().contains("no sigma"));
    assert!(statistics(&[]).is_err());
    let error = statistics(&samples_of(&[3.70331; 4])).unwrap_err();
    assert!(error.contains("not drawn anew"), "{error}");
}

fn monte_carlo(sigma_mv: f64) -> Statistics {
    Statistics { samples: 60, mean_mv: -1.0, sigma_mv }
}

#[test]
fn error_by_hand_and_past_the_limit() {
    // 4.0 mV against 5.0 mV is 20 % of the Monte Carlo sigma, not 25 % of the prediction
    let result = figures(4.0, monte_carlo(5.0)).unwrap();
    assert!(close(result.error_pct, 20.0, 1e-12), "{}", result.error_pct);

    // An overestimate counts alike
    assert!(close(figures(6.0, monte_carlo(5.0)).unwrap().error_pct, 20.0, 1e-12));

    // Around the proof row's 25 %
    assert!(figures(3.76, monte_carlo(5.0)).unwrap().error_pct < 25.0);
    assert!(figures(3.74, monte_carlo(5.0)).unwrap().error_pct > 25.0);
    assert!(figures(6.24, monte_carlo(5.0)).unwrap().error_pct < 25.0);
    assert!(figures(6.26, monte_carlo(5.0)).unwrap().error_pct > 25.0);

    for predicted in [0.0, -4.0, f64::NAN, f64::INFINITY] {
        assert!(figures(predicted, monte_carlo(5.0)).is_err(), "{predicted}");
    }
}

#[test]
fn figures_print_as_signoff_reads_them() {
    let text = figures(4.0, monte_carlo(5.0)).unwrap().to_string();
    assert_eq!(figure(&text, "pred_err_pct").unwrap(), 20.0);
    assert_eq!(figure(&text, "mc_sigma_mv").unwrap(), 5.0);
    assert_eq!(figure(&text, "mc_mean_mv").unwrap(), -1.0);
    assert_eq!(figure(&text, "pred_sigma_mv").unwrap(), 4.0);
    assert_eq!(text.lines().count(), 4);
}

// ------------------------------------------------------------------------------
// Command line on a written log
// ------------------------------------------------------------------------------

// The command at tt, 1.2 V, 27 C with these defaults, any option given in extra in place
// of its default here
fn offset_mc_with(defaults: &[(&str, &str)], extra: &[&str]) -> std::process::Output {
    let mut args = vec!["offset-mc"];
    for &(option, value) in defaults {
        if !extra.contains(&option) {
            args.extend([option, value]);
        }
    }
    args.extend_from_slice(extra);
    cotilo(&args)
}

const COMMON: [(&str, &str); 6] = [
    ("--samples", "3"),
    ("--seed", "1"),
    ("--process", "tt"),
    ("--vdd", "1.2"),
    ("--temp", "27"),
    ("--sizing", SIZING),
];

// On a written log
fn offset_mc(log_path: &Path, extra: &[&str]) -> std::process::Output {
    let path = log_path.display().to_string();
    let mut defaults = COMMON.to_vec();
    defaults.push(("--log", path.as_str()));
    offset_mc_with(&defaults, extra)
}

// A run into dir with the header case, which holds no models
fn offset_mc_run(dir: &Path, extra: &[&str]) -> std::process::Output {
    let path = dir.display().to_string();
    let mut defaults = COMMON.to_vec();
    defaults.extend([("--header", HEADER_TT), ("--netlist", NETLIST), ("--dir", path.as_str())]);
    offset_mc_with(&defaults, extra)
}

#[test]
fn command_prints_the_figures_of_a_log() {
    let dir = scratch("offset_mc_cli", "good");
    let path = dir.join("ngspice.log");
    std::fs::write(&path, log(&[2.0, -4.0, 5.0], 1)).unwrap();
    let output = offset_mc(&path, &[]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}; run `make tables` first");

    // Mean 1, squares 1 + 25 + 16 = 42, sigma sqrt(21)
    let sigma = 21.0_f64.sqrt();
    let predicted = figure(&stdout, "pred_sigma_mv").unwrap();
    assert!(close(figure(&stdout, "mc_sigma_mv").unwrap(), sigma, 1e-4), "{stdout}");
    assert!(close(figure(&stdout, "mc_mean_mv").unwrap(), 1.0, 1e-4), "{stdout}");
    let error = (predicted - sigma).abs() / sigma * 100.0;
    assert!((figure(&stdout, "pred_err_pct").unwrap() - error).abs() < 0.01, "{stdout}");
    assert!(predicted > 1.0 && predicted < 10.0, "{stdout}");
    assert!(stderr.contains("prediction at tt, 1.2 V, 27 C"), "{stderr}");
}

// A refused run prints no figure at all.
fn assert_refused(output: &std::process::Output, says: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains(says), "expected `{says}`:\n{stderr}");
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
}

fn refusal_miss(output: &std::process::Output, says: &str) -> Option<String> {
    let stderr = String::from_utf8_lossy(&output.stderr);
    let last = stderr.lines().last().unwrap_or("").chars().take(200).collect::<String>();
    if output.status.code() != Some(1) {
        Some(format!("exit {:?}, last line `{last}`", output.status.code()))
    } else if !stderr.contains(says) {
        Some(format!("expected `{says}`, last line `{last}`"))
    } else if !output.stdout.is_empty() {
        Some("printed on stdout".to_string())
    } else {
        None
    }
}

#[test]
fn command_refuses_failed_runs_and_missing_inputs() {
    let dir = scratch("offset_mc_cli", "refused");
    let good = dir.join("good.log");
    std::fs::write(&good, log(&[2.0, -4.0, 5.0], 1)).unwrap();
    let cut = dir.join("cut.log");
    std::fs::write(&cut, log(&[2.0, -4.0, 5.0], 1).replace("offset_mc done 3\n", "")).unwrap();
    let below = dir.join("below.log");
    let text = log(&[2.0, -4.0, 5.0], 1)
        .replace(&sample_line(2, 3, "5"), "offset_mc sample 2 seed 3 above the bracket: D reads low\n");
    std::fs::write(&below, text).unwrap();

    assert_refused(&offset_mc(&cut, &[]), "ended before its last sample");
    assert_refused(&offset_mc(&below, &[]), "sample 2 failed: above the bracket");
    assert_refused(&offset_mc(&dir.join("none.log"), &[]), "none.log");
    assert_refused(&offset_mc(&good, &["--seed", "2"]), "drew seed 1, not 2");

    // No prediction: a temperature without tables, a corner without tables, no sizes
    // and no constants
    let temp = ["--temp", "30"];
    assert_refused(&offset_mc(&good, &temp), "no prediction at tt, 1.2 V, 30 C");
    assert_refused(&offset_mc(&good, &["--process", "nokit"]), "nokit");
    assert_refused(&offset_mc(&good, &["--sizing", "tests/cases/none.toml"]), "none.toml");
    assert_refused(&offset_mc(&good, &["--matching", "tests/cases/matching_none.txt"]), "make matching");

    // Without a log the run needs its header, netlist and folder
    let output = cotilo(&["offset-mc", "--samples", "3", "--process", "tt", "--vdd", "1.2", "--temp", "27"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(output.stdout.is_empty());
}

fn listing(dir: &Path) -> Vec<(String, String)> {
    let mut files: Vec<(String, String)> = std::fs::read_dir(dir)
        .unwrap()
        .map(|entry| {
            let path = entry.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap_or_default();
            (path.file_name().unwrap().to_string_lossy().into_owned(), text)
        })
        .collect();
    files.sort();
    files
}

// Every option and input is checked before the run folder is made: a refused run leaves
// no folder, and a folder that was there keeps exactly what it held.
#[test]
fn refused_runs_write_nothing() {
    let cases: [(&[&str], &str); 17] = [
        (&["--samples", "1"], "--samples must be at least 2, got 1"),
        (&["--samples", "0"], "--samples must be at least 2, got 0"),
        (&["--samples", "1001"], "--samples must be at most 1000, got 1001"),
        (&["--seed", "0"], "--seed must be at least 1, got 0"),
        (&["--seed", "999999", "--samples", "2"], "--seed 999999 with --samples 2"),
        (&["--seed", "999998"], "--seed 999998 with --samples 3 draws seeds up to 1000000"),
        (&["--process", "sf"], "--process must be tt, ss or ff, got sf"),
        (&["--process", "fs"], "--process must be tt, ss or ff, got fs"),
        (&["--process", "TT"], "--process must be tt, ss or ff, got TT"),
        (&["--netlist", "tests/cases/none.spice"], "--netlist tests/cases/none.spice: "),
        (&["--header", "tests/cases/none.spice"], "--header tests/cases/none.spice: cannot read"),
        (
            &["--header", "tests/cases/offset_mc_header_no_switch.spice"],
            "--header tests/cases/offset_mc_header_no_switch.spice: no `.param MC_MM_SWITCH=0` line",
        ),
        (&["--deck", "tests/cases/none.sp"], "--deck tests/cases/none.sp: cannot read"),
        (&["--deck", "tests/cases/offset_mc_deck_untitled.sp"], "--deck tests/cases/offset_mc_deck_untitled.sp: "),
        (&["--wiring", "tests/cases/none.spice"], "--wiring tests/cases/none.spice: cannot read"),
        (&["--matching", "tests/cases/matching_avt_pfet_1e6.txt"], "avt_pfet_mv_um"),
        (&["--sizing", "tests/cases/none.toml"], "none.toml"),
    ];
    let mut misses = Vec::new();
    for (number, (extra, says)) in cases.iter().enumerate() {
        let fresh = scratch("offset_mc_refused", &format!("fresh_{number}")).join("run");
        let output = offset_mc_run(&fresh, extra);
        if let Some(miss) = refusal_miss(&output, says) {
            misses.push(format!("{extra:?}: {miss}"));
        }
        if fresh.exists() {
            misses.push(format!("{extra:?}: left {:?}", listing(&fresh)));
        }

        let kept = scratch("offset_mc_refused", &format!("kept_{number}"));
        std::fs::write(kept.join("kept.txt"), "earlier run\n").unwrap();
        let before = listing(&kept);
        let output = offset_mc_run(&kept, extra);
        if let Some(miss) = refusal_miss(&output, says) {
            misses.push(format!("{extra:?} into a kept folder: {miss}"));
        }
        if listing(&kept) != before {
            let names: Vec<String> = listing(&kept).into_iter().map(|(name, _)| name).collect();
            misses.push(format!("{extra:?}: the kept folder now holds {names:?}"));
        }
    }
    assert!(misses.is_empty(), "{} misses:\n{}", misses.len(), misses.join("\n"));
}

// Numbers that do not parse stop the command in clap, which exits 2 for a usage error.
#[test]
fn garbled_counts_write_nothing() {
    for (extra, says) in [
        (["--samples", "x"], "--samples"),
        (["--samples", "-3"], "--samples"),
        (["--seed", "1.5"], "--seed"),
        (["--seed", "99999999999999999999"], "--seed"),
    ] {
        let fresh = scratch("offset_mc_garbled", extra[1]).join("run");
        let output = offset_mc_run(&fresh, &extra);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{stderr}");
        assert!(stderr.contains(says), "{stderr}");
        assert!(output.stdout.is_empty());
        assert!(!fresh.exists(), "{extra:?} left {}", fresh.display());
    }
}

fn log_file(name: &str, offsets_mv: &[f64], first_seed: u64) -> PathBuf {
    let path = scratch("offset_mc_limits", name).join("ngspice.log");
    std::fs::write(&path, log(offsets_mv, first_seed)).unwrap();
    path
}

// At the limits the command reads its log: 1000 samples, and the last seed at 999999
#[test]
fn counts_at_their_limits_pass() {
    let offsets: Vec<f64> = (0..MAX_SAMPLES).map(|index| (index % 7) as f64 - 3.0).collect();
    let path = log_file("samples_1000", &offsets, 1);
    let output = offset_mc(&path, &["--samples", "1000"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let path = log_file("seed_999998", &[2.0, -4.0], MAX_SEED - 1);
    let output = offset_mc(&path, &["--samples", "2", "--seed", "999998"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let path = log_file("seed_999999", &[2.0, -4.0], MAX_SEED);
    assert_refused(&offset_mc(&path, &["--samples", "2", "--seed", "999999"]), "--seed 999999 with --samples 2");
    let path = log_file("samples_1001", &vec![1.0; MAX_SAMPLES + 1], 1);
    assert_refused(&offset_mc(&path, &["--samples", "1001"]), "--samples must be at most 1000");
}

#[test]
fn process_names_the_accepted_corners() {
    let path = log_file("process", &[2.0, -4.0, 5.0], 1);
    for process in ["tt", "ss", "ff"] {
        let output = offset_mc(&path, &["--process", process]);
        assert!(output.status.success(), "{process}: {}", String::from_utf8_lossy(&output.stderr));
    }
    for process in ["sf", "fs", "nokit", ""] {
        assert_refused(&offset_mc(&path, &["--process", process]), &format!("--process must be tt, ss or ff, got {process}"));
    }
}

// The message of a 300-digit field stays on one line of bounded length.
#[test]
fn command_names_a_huge_field_briefly() {
    let good = log(&[2.0, -4.0, 5.0], 1);
    for (number, (line, field)) in huge_field_lines().into_iter().enumerate() {
        let path = scratch("offset_mc_huge", &number.to_string()).join("ngspice.log");
        std::fs::write(&path, good.replace(&sample_line(0, 1, "2"), &line)).unwrap();
        let output = offset_mc(&path, &[]);
        assert_refused(&output, field);
        let stderr = String::from_utf8_lossy(&output.stderr);
        let last = stderr.lines().last().unwrap();
        let length = last.chars().count() - path.display().to_string().chars().count();
        assert!(length <= 170, "{length} characters besides the file: {last}");
    }
}

// ------------------------------------------------------------------------------
// Redrawn mismatch in one ngspice
// ------------------------------------------------------------------------------
// Two short runs of the schematic comparator at tt: seeds 1 and 2, then 2 and 3. The
// samples of one run must differ, and seed 2 must give the same offset in both.

// The cards of the kit's tt section with whole paths, as signoff writes its header
fn tt_header() -> String {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let folder = Path::new(&pdk_root).join("sky130A/libs.tech/combined");
    let library = std::fs::read_to_string(folder.join("sky130.lib.spice")).unwrap();
    let section = library.split("\n.lib tt\n").nth(1).unwrap().split("\n.endl tt").next().unwrap();
    let mut header = String::from("* tt\n");
    for line in section.lines().filter(|line| line.starts_with('.')) {
        match line.strip_prefix(".include ") {
            Some(file) => header.push_str(&format!(".include {}\n", folder.join(file.trim()).display())),
            None => header.push_str(&format!("{line}\n")),
        }
    }
    header.push_str(".option seed=1\n.temp 27\n.param vdd=1.2\n");
    header
}

fn short_run(name: &str, first_seed: u64) -> Vec<f64> {
    let dir = scratch("offset_mc_run", name);
    let header = dir.join("header.spice");
    std::fs::write(&header, tt_header()).unwrap();
    let netlist = root().join("cells/kd1s_comp.spice");
    let seed = first_seed.to_string();
    let output = cotilo(&[
        "offset-mc", "--samples", "2", "--seed", &seed, "--process", "tt", "--vdd", "1.2", "--temp", "27",
        "--sizing", SIZING, "--header", &header.display().to_string(),
        "--netlist", &netlist.display().to_string(), "--dir", &dir.display().to_string(),
    ]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}; see {}", dir.display());
    let log = std::fs::read_to_string(dir.join("ngspice.log")).unwrap();
    parse_samples("ngspice.log", &log, 2, first_seed).unwrap().iter().map(|sample| sample.vos_mv).collect()
}

#[test]
fn samples_differ_and_a_seed_repeats() {
    let (first, second) = std::thread::scope(|scope| {
        let first = scope.spawn(|| short_run("seeds_1_2", 1));
        let second = scope.spawn(|| short_run("seeds_2_3", 2));
        (first.join().unwrap(), second.join().unwrap())
    });
    println!("seeds 1, 2: {first:?}; seeds 2, 3: {second:?}");
    assert_ne!(first[0], first[1]);
    assert_ne!(second[0], second[1]);
    assert_eq!(first[1], second[0], "seed 2 must draw the same mismatch in both runs");

    // Without mismatch the schematic reads within 0.1 mV of zero, so the draws act.
    assert!(first.iter().chain(&second).any(|vos| vos.abs() > 0.5), "{first:?} {second:?}");
}
