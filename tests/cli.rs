// ==============================================================================
// cli.rs  Refused runs and help of the command line
// ==============================================================================

#[allow(dead_code, unused_imports)]
mod common;

use std::path::{Path, PathBuf};
use std::process::Output;

fn scratch(name: &str) -> PathBuf {
    common::scratch("cli", name)
}

use common::cotilo;

// Timing, RC and R from a committed sizing file, so that no build is needed
const LOOP: [&str; 3] = ["loop", "--sizing", "tests/cases/sizing_k8.toml"];

fn loop_run(extra: &[&str]) -> Output {
    let args: Vec<&str> = LOOP.iter().chain(extra).copied().collect();
    cotilo(&args)
}

// A refused run exits 1 with one clear message, prints nothing and leaves no file.
fn assert_refused(output: &Output, what: &str, record: Option<&Path>) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "exit code, stderr:\n{stderr}");
    assert!(stderr.contains(what), "stderr should say `{what}`:\n{stderr}");
    assert!(!stderr.contains("panicked"), "{stderr}");
    assert!(output.stdout.is_empty(), "stdout:\n{}", String::from_utf8_lossy(&output.stdout));
    if let Some(path) = record {
        assert!(!path.exists(), "{} was written", path.display());
    }
}

// ------------------------------------------------------------------------------
// Loop model
// ------------------------------------------------------------------------------

#[test]
fn record_without_a_tone_bin_is_refused() {
    let dir = scratch("no_bin");
    let record = dir.join("r.edges");
    let path = record.display().to_string();

    // 47 words leave 2 bins in B at K = 8 and OSR 64; 48 words leave 3, the first odd prime
    for words in ["16", "47"] {
        let output = loop_run(&["--words", words, "--record", &path]);
        assert_refused(&output, "no odd prime tone bin", Some(&record));
    }
    // 48 words pass the tone rule, though B then holds too few bins to carry noise
    let output = loop_run(&["--words", "48", "--record", &path]);
    assert!(!String::from_utf8_lossy(&output.stderr).contains("no odd prime tone bin"));
    let output = loop_run(&["--words", "64", "--record", &path]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(record.is_file());
}

#[test]
fn one_path_without_a_tone_bin_is_refused() {
    let dir = scratch("one_path");
    let record = dir.join("r.edges");
    let output = loop_run(&["--paths", "1", "--timing", "held", "--words", "256", "--record", &record.display().to_string()]);
    assert_refused(&output, "no odd prime tone bin", Some(&record));
}

#[test]
fn zero_words_are_refused_before_any_output() {
    assert_refused(&loop_run(&["--words", "0"]), "--words", None);
}

#[test]
fn failed_sweep_leaves_no_record() {
    let dir = scratch("failed_sweep");
    let record = dir.join("r.edges");
    let output = loop_run(&["--td-ns", "1e6", "--words", "256", "--record", &record.display().to_string()]);
    assert_refused(&output, "missed their edges", Some(&record));
}

#[test]
fn out_of_range_settings_are_refused_by_option() {
    for (args, what) in [
        (vec!["--offset-sigma-mv=-5"], "--offset-sigma-mv"),
        (vec!["--noise-uv=-1"], "--noise-uv"),
        (vec!["--dbfs", "nan"], "--dbfs must be a finite level"),
        (vec!["--dbfs", "0.5"], "--dbfs"),
        (vec!["--rc-ns=-1"], "--rc-ns must be"),
        (vec!["--r-kohm", "0"], "--r-kohm must be"),
        (vec!["--phases", "0"], "--phases"),
        (vec!["--substeps", "0"], "--substeps"),
        (vec!["--paths", "1000"], "1 to 16 paths"),
        (vec!["--paths", "17"], "1 to 16 paths"),
        (vec!["--fs-mhz=-50"], "--fs-mhz"),
        (vec!["--vdd", "0.9"], "--vdd"),
        (vec!["--words", "65537"], "at most 65536 words"),
        (vec!["--jobs", "0"], "--jobs"),
        (vec!["--condition", "ss"], "--law"),
        (vec!["--law-scale", "2"], "--law"),
        (vec!["--steps-mv", "1,2"], "2 reference steps for 8 paths"),
        (vec!["--steps-mv", "0,0,0,50.1,0,0,0,0"], "outside +/-50 mV"),
        (vec!["--steps-mv", "0,0,0,nan,0,0,0,0"], "not finite"),
        (vec!["--spacing-ps=-5"], "--spacing-ps"),
        (vec!["--spacing-ps", "7500"], "spacing error"),
        (vec!["--late", "reset"], "--late reset"),
    ] {
        let mut all = args.clone();
        if !args.contains(&"--words") {
            all.extend(["--words", "64"]);
        }
        let output = loop_run(&all);
        assert_refused(&output, what, None);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!stderr.contains("Cint"), "{args:?}: {stderr}");
    }
}

#[test]
fn settings_at_their_limits_run() {
    for args in [
        vec!["--offset-sigma-mv", "0"],
        vec!["--dbfs", "0"],
        vec!["--paths", "16"],
        vec!["--vdd", "1.0"],
        vec!["--vdd", "1.4"],
        vec!["--steps-mv", "-50,-1,0,1,2,3,4,50"],
        vec!["--spacing-ps", "200"],
        vec!["--late", "reset_high"],
    ] {
        let mut all = args.clone();
        all.extend(["--words", "64"]);
        let output = loop_run(&all);
        assert!(output.status.success(), "{args:?}: {}", String::from_utf8_lossy(&output.stderr));
    }
}

#[test]
fn loop_prints_the_tone_phase_in_degrees() {
    let output = loop_run(&["--words", "64", "--bins", "3", "--phases", "4"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("| bin | tone phase (deg) |"), "{stdout}");
    for degrees in ["| 3 | 0 |", "| 3 | 90 |", "| 3 | 180 |", "| 3 | 270 |"] {
        assert!(stdout.contains(degrees), "{degrees}:\n{stdout}");
    }
}

#[test]
fn loop_without_sizes_names_what_to_give() {
    let output = cotilo(&["loop", "--sizing", "tests/cases/sizing_no_such_file.toml", "--words", "64"]);
    assert_refused(&output, "tests/cases/sizing_no_such_file.toml", None);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("--timing, --rc-ns and --r-kohm"), "{stderr}");
}

#[test]
fn margin_study_fails_on_a_missing_or_garbled_law_file() {
    for (law, what) in [("tests/cases/no_such_law.tsv", "no_such_law.tsv"), ("tests/cases/gmid_garbled.tsv", "gmid_garbled.tsv")] {
        let output = cotilo(&["loop-study", "--margin", "--sizing", "tests/cases/sizing_k8.toml", "--law", law]);
        assert_refused(&output, what, None);
    }
}

#[test]
fn loop_study_refuses_zero_phases_by_option() {
    let output = cotilo(&["loop-study", "--sizing", "tests/cases/sizing_no_such_file.toml", "--phases", "0"]);
    assert_refused(&output, "--phases must be at least 1", None);
    let output = cotilo(&["loop-study", "--sizing", "tests/cases/sizing_no_such_file.toml", "--words", "0"]);
    assert_refused(&output, "--words", None);
}

// ------------------------------------------------------------------------------
// Help
// ------------------------------------------------------------------------------

// Every option line of a subcommand's help carries a description after its value name.
fn options_without_help(command: &str) -> Vec<String> {
    let mut args: Vec<&str> = command.split(' ').collect();
    args.push("--help");
    let output = cotilo(&args);
    assert!(output.status.success());
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    let mut bare = Vec::new();
    let lines: Vec<&str> = text.lines().collect();
    for (index, line) in lines.iter().enumerate() {
        let trimmed = line.trim_start();
        if !trimmed.starts_with("--") && !trimmed.starts_with("-h") && !trimmed.starts_with("-V") {
            continue;
        }
        let described = trimmed.split("  ").filter(|part| !part.trim().is_empty()).count() > 1;
        let continued = lines.get(index + 1).is_some_and(|next| {
            let indent = next.len() - next.trim_start().len();
            !next.trim().is_empty() && indent > line.len() - trimmed.len() && !next.trim_start().starts_with('-')
        });
        if !described && !continued {
            bare.push(trimmed.to_string());
        }
    }
    bare
}

#[test]
fn every_option_has_help() {
    for command in ["netlist", "size", "predict", "tables", "lookup", "loop", "loop-check", "loop-study", "law", "design", "snr", "post fft", "post edges"] {
        let bare = options_without_help(command);
        assert!(bare.is_empty(), "{command}: options without help: {bare:?}");
    }
}

#[test]
fn top_level_help_describes_every_subcommand() {
    let output = cotilo(&["--help"]);
    let text = String::from_utf8_lossy(&output.stdout);
    let mut seen = 0;
    for line in text.lines().skip_while(|line| !line.starts_with("Commands:")).skip(1) {
        if line.trim().is_empty() {
            break;
        }
        seen += 1;
        assert!(line.trim().split_whitespace().count() > 1, "no description: {line:?}\n{text}");
    }
    assert!(seen >= 12, "{text}");
    assert!(text.contains("loop-study  Print the tables of the loop study"), "{text}");
}

#[test]
fn predict_help_explains_the_sndr_columns() {
    let output = cotilo(&["predict", "--help"]);
    let text = String::from_utf8_lossy(&output.stdout);
    for words in ["median", "least", "tone phases", "256", "2,048", "sndr"] {
        assert!(text.contains(words), "predict --help should say `{words}`:\n{text}");
    }
}

#[test]
fn loop_takes_the_sized_timing_rc_and_r_by_default() {
    let output = cotilo(&["loop", "--sizing", "tests/cases/sizing_k8.toml", "--words", "64"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    assert!(stderr.contains("rz:2:1 feedback, RC 3.57 ns, R 1.2 kOhm"), "{stderr}");

    // an option still overrides the sizes
    let output = cotilo(&["loop", "--sizing", "tests/cases/sizing_k8.toml", "--words", "64", "--timing", "held"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("held feedback, RC 3.57 ns"), "{stderr}");
}

#[test]
fn tone_level_reaches_every_run_of_the_sweep() {
    let swing = |level: &str| {
        let output = loop_run(&["--words", "64", "--bins", "3", "--dbfs", level]);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
        stdout.lines().find(|line| line.starts_with("sndr_db:")).unwrap().to_string()
    };
    assert_ne!(swing("-6"), swing("-20"));
}

#[test]
fn other_readers_place_a_byte_that_is_not_utf8() {
    for args in [
        vec!["snr", "--report-tables", "tests/cases/design_not_utf8.toml"],
        vec!["post", "fft", "--record", "tests/cases/design_not_utf8.toml"],
        vec!["predict", "--sizing", "tests/cases/design_not_utf8.toml"],
        vec!["loop-check", "--runs", "tests/cases/loop_check_tt", "--law", "tests/cases/design_not_utf8.toml"],
    ] {
        let output = cotilo(&args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{args:?}: {stderr}");
        assert!(stderr.contains("design_not_utf8.toml"), "{args:?}: {stderr}");
        assert!(stderr.contains("not UTF-8 text"), "{args:?}: {stderr}");
        assert!(stderr.contains(":2: ") || stderr.contains("line 2"), "{args:?}: {stderr}");
    }
}

#[test]
fn tables_refuse_zero_jobs_before_any_run() {
    let dir = scratch("zero_jobs");
    let output = cotilo(&["tables", "--jobs", "0", "--corners", "tt", "--out", &dir.display().to_string()]);
    assert_refused(&output, "--jobs must be at least 1", None);
    assert_eq!(std::fs::read_dir(&dir).unwrap().count(), 0);
}

// ------------------------------------------------------------------------------
// Bounds and messages of the loop model
// ------------------------------------------------------------------------------

fn stderr_of(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn counts_past_their_bounds_are_refused_before_any_run() {
    for (args, what) in [
        (vec!["--phases", "18446744073709551615"], "at most 4096 tone phases"),
        (vec!["--phases", "1000000000"], "at most 4096 tone phases"),
        (vec!["--phases", "4097"], "at most 4096 tone phases"),
        (vec!["--phases", "4096", "--words", "1024"], "at most 65536 runs"),
        (vec!["--substeps", "257"], "--substeps"),
        (vec!["--jobs", "257"], "--jobs"),
    ] {
        let mut all = vec!["--bins", "5"];
        if args.contains(&"--words") {
            all.clear();
        } else {
            all.extend(["--words", "256"]);
        }
        all.extend(args.iter().copied());
        let output = loop_run(&all);
        assert_refused(&output, what, None);
        assert!(!stderr_of(&output).contains("loop: "), "{args:?}: the run started:\n{}", stderr_of(&output));
    }
    let output = cotilo(&["loop-study", "--sizing", "tests/cases/sizing_k8.toml", "--phases", "4097"]);
    assert_refused(&output, "at most 4096 tone phases", None);
}

#[test]
fn counts_at_their_bounds_run() {
    for args in [vec!["--phases", "4096"], vec!["--substeps", "256"], vec!["--jobs", "256"]] {
        let mut args = args.clone();
        args.extend(["--words", "64", "--bins", "3"]);
        let output = loop_run(&args);
        assert!(output.status.success(), "{args:?}: {}", stderr_of(&output));
    }
}

#[test]
fn negative_counts_name_their_option() {
    for option in ["--words", "--phases", "--paths", "--seed", "--substeps", "--jobs"] {
        let output = loop_run(&[option, "-5"]);
        let stderr = stderr_of(&output);
        assert_ne!(output.status.code(), Some(0), "{option}: {stderr}");
        assert!(stderr.contains(option) && !stderr.contains("unexpected argument"), "{option}: {stderr}");
        assert!(stderr.contains("whole number"), "{option}: {stderr}");
    }
}

#[test]
fn runs_that_leave_the_rails_are_refused() {
    for args in [
        vec!["--fs-mhz", "1e-6"],
        vec!["--offset-sigma-mv", "1e6"],
        vec!["--noise-uv", "1e12"],
        vec!["--rc-ns", "0.01"],
    ] {
        let mut all = args.clone();
        all.extend(["--words", "256", "--bins", "5"]);
        let output = loop_run(&all);
        assert_refused(&output, "outside the rails", None);
        assert!(stderr_of(&output).contains("--range"), "{args:?}: {}", stderr_of(&output));
    }
    // clipped by --range, the same run is the clipped model's to print
    let output = loop_run(&["--fs-mhz", "1e-6", "--range", "0.2,1.0", "--words", "256", "--bins", "5"]);
    assert!(output.status.success(), "{}", stderr_of(&output));
}

#[test]
fn resistor_that_draws_past_the_supply_current_is_refused() {
    let output = loop_run(&["--r-kohm", "1e-12", "--words", "64"]);
    assert_refused(&output, "--r-kohm", None);
    assert!(stderr_of(&output).contains("1.5 mA"), "{}", stderr_of(&output));

    // 0.1 kOhm draws about 1 mA at 1.2 V in rz:2:1, within the row; 0.05 kOhm does not
    assert!(loop_run(&["--r-kohm", "0.1", "--words", "64"]).status.success());
    assert_refused(&loop_run(&["--r-kohm", "0.05", "--words", "64"]), "1.5 mA", None);
}

#[test]
fn spacing_error_is_bounded_by_half_an_interval() {
    for spacing in ["1251", "7400"] {
        let output = loop_run(&["--spacing-ps", spacing, "--words", "64"]);
        assert_refused(&output, "1250 ps", None);
        assert!(stderr_of(&output).contains("2500 ps"), "{}", stderr_of(&output));
    }
    assert!(loop_run(&["--spacing-ps", "1250", "--words", "64"]).status.success());

    // the interval count of a far larger error is shown
    let output = loop_run(&["--spacing-ps", "1e9", "--words", "64"]);
    assert_refused(&output, "400000 intervals of 2500 ps", None);
}

#[test]
fn repeated_tone_bins_are_refused() {
    let output = loop_run(&["--bins", "5,3,5", "--words", "256"]);
    assert_refused(&output, "--bins", None);
    assert!(stderr_of(&output).contains("5 twice"), "{}", stderr_of(&output));
}

#[test]
fn bad_record_path_is_refused_before_the_sweep() {
    let dir = scratch("record_dir");
    let output = loop_run(&["--phases", "3000", "--bins", "5", "--words", "256", "--record", &dir.display().to_string()]);
    assert_refused(&output, "is a folder", None);
    assert!(!stderr_of(&output).contains("loop: "), "the sweep ran first:\n{}", stderr_of(&output));

    let output = loop_run(&["--words", "64", "--record", "/proc/version"]);
    assert_refused(&output, "--record /proc/version", None);
    let stderr = stderr_of(&output);
    assert!(stderr.contains("cannot write in /proc"), "{stderr}");
    assert!(!stderr.contains("loop: "), "the sweep ran first:\n{stderr}");
}

#[test]
fn reference_steps_name_their_source_and_unit() {
    let output = loop_run(&["--steps-mv", "1,2,3", "--words", "64"]);
    assert_refused(&output, "--steps-mv: 3 reference steps for 8 paths", None);

    let output = loop_run(&["--steps-mv", "nan,0,0,0,0,0,0,0", "--words", "64"]);
    assert_refused(&output, "--steps-mv", None);
    let stderr = stderr_of(&output);
    assert!(stderr.contains("NaN mV") && !stderr.contains(" V is"), "{stderr}");

    let output = cotilo(&["loop", "--sizing", "tests/cases/sizing_steps_3.toml", "--words", "64"]);
    assert_refused(&output, "tests/cases/sizing_steps_3.toml: loop.reference_steps_mv: 3 reference steps for 8 paths", None);
}

#[test]
fn sized_late_reading_and_timing_blame_the_sizing_file() {
    let output = cotilo(&["loop", "--sizing", "tests/cases/sizing_late_garbled.toml", "--words", "64"]);
    assert_refused(&output, "tests/cases/sizing_late_garbled.toml: loop.late_decision", None);
    assert!(!stderr_of(&output).contains("--late"), "{}", stderr_of(&output));

    let output = loop_run(&["--paths", "1", "--words", "256"]);
    assert_refused(&output, "rz:2:1", None);
    let stderr = stderr_of(&output);
    assert!(stderr.contains("tests/cases/sizing_k8.toml") && stderr.contains("--timing"), "{stderr}");
}

#[test]
fn short_records_give_the_least_usable_words() {
    for args in [vec!["--words", "0"], vec!["--words", "0", "--bins", "3"], vec!["--words", "1"]] {
        assert_refused(&loop_run(&args), "give --words 48 or more", None);
    }
    // a bin past B names the words that hold it
    assert_refused(&loop_run(&["--words", "64", "--bins", "7"]), "give --words 112 or more", None);

    // 100 words hold B = 6, whose bitstream at bin 5 repeats with no noise in B
    let output = loop_run(&["--words", "100"]);
    assert_refused(&output, "--words 100", None);
    assert!(stderr_of(&output).contains("give --words 144 or more"), "{}", stderr_of(&output));
}

#[test]
fn late_decisions_are_named_as_the_cause() {
    for args in [vec!["--td-ns", "30"], vec!["--law", "designs/comp_law.tsv", "--law-scale", "1000"]] {
        let mut all = args.clone();
        all.extend(["--words", "256", "--bins", "5"]);
        let output = loop_run(&all);
        assert_refused(&output, "missed their edges", None);
        assert!(!stderr_of(&output).starts_with("error: no power"), "{args:?}: {}", stderr_of(&output));
    }
}

#[test]
fn loop_help_gives_the_limits_and_the_summary_it_prints() {
    let output = cotilo(&["loop", "--help"]);
    let text = String::from_utf8_lossy(&output.stdout);
    for words in ["65536", "4096", "50 mV", "even", "least", "greatest", "latch_floor"] {
        assert!(text.contains(words), "loop --help should say `{words}`:\n{text}");
    }
    assert!(!text.contains("worst"), "{text}");

    // the two commands' netlist defaults differ, and each help says so
    let check = cotilo(&["loop-check", "--help"]);
    let check = String::from_utf8_lossy(&check.stdout);
    assert!(text.contains("[default: extracted]") && check.contains("[default: schematic]"), "{text}\n{check}");
    assert!(text.contains("loop-check") && check.contains("cotilo loop"), "{text}\n{check}");
}

#[test]
fn negative_values_with_an_exponent_reach_their_option() {
    let output = loop_run(&["--dbfs", "-1e-1", "--words", "64", "--bins", "3"]);
    assert!(output.status.success(), "{}", stderr_of(&output));

    // a flag that takes no value still refuses one
    let output = cotilo(&["loop-study", "--sizing", "tests/cases/sizing_k8.toml", "--margin", "-5"]);
    assert_eq!(output.status.code(), Some(2), "{}", stderr_of(&output));
    assert!(stderr_of(&output).contains("--margin"), "{}", stderr_of(&output));
}

// Bin 32 of 512 words repeats every 16 words in the held loop; 512 words already pass the tone
// rule, so no longer record is asked for
#[test]
fn repeating_record_past_the_tone_rule_asks_for_no_more_words() {
    let output = loop_run(&["--timing", "held", "--rc-ns", "30", "--words", "512", "--bins", "32"]);
    assert_refused(&output, "no power in B besides the tone bin 32", None);
    assert!(!stderr_of(&output).contains("give --words"), "{}", stderr_of(&output));
}
