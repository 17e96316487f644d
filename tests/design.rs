// ==============================================================================
// design.rs  Design file tests
// ==============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cotilo::design::{self, Design, DesignError, LoadedDesign};

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// Named as typed from the project folder
fn case(name: &str) -> String {
    format!("tests/cases/{name}")
}

// Empty stand-in for the kit
fn fake_pdk_root() -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fake_pdk_root");
    std::fs::create_dir_all(root.join("sky130A")).unwrap();
    root
}

fn load_with(file: &str, pdk_root: Option<&Path>) -> Result<LoadedDesign, DesignError> {
    // Integration tests run in the package root, so relative paths work as typed.
    design::load(Some(Path::new(file)), pdk_root)
}

fn load(file: &str) -> Result<LoadedDesign, DesignError> {
    load_with(file, Some(&fake_pdk_root()))
}

fn assert_fails(name: &str, key: &str, what: &str) {
    let file = case(name);
    let err = load(&file).expect_err(&format!("{file} should be refused"));
    let msg = err.to_string();
    let prefix = format!("{file}: {key}: ");
    assert!(
        msg.contains(&prefix),
        "message of {file} should name file and key as `{prefix}`, got:\n{msg}"
    );
    assert!(
        msg.contains(what),
        "message of {file} should say `{what}`, got:\n{msg}"
    );
    assert!(
        err.problems().iter().any(|p| p.key == key),
        "{file}: no problem keyed {key}: {:?}",
        err.problems()
    );
}

fn cotilo(args: &[&str], pdk_root: Option<&Path>) -> Output {
    let mut cmd = Command::new(env!("CARGO_BIN_EXE_cotilo"));
    cmd.args(args).current_dir(root());
    match pdk_root {
        Some(r) => cmd.env("PDK_ROOT", r),
        None => cmd.env_remove("PDK_ROOT"),
    };
    cmd.output().expect("cotilo runs")
}

// ------------------------------------------------------------------------------
// Schema
// ------------------------------------------------------------------------------

#[test]
fn missing_key_is_refused() {
    assert_fails("design_missing_key.toml", "design.paths", "missing key");
}

#[test]
fn wrong_type_is_refused() {
    assert_fails(
        "design_wrong_type.toml",
        "design.paths",
        "wrong type: found string \"8\", expected a whole number",
    );
}

#[test]
fn unknown_key_is_refused_with_a_suggestion() {
    assert_fails("design_unknown_key.toml", "design.oser", "unknown key");
    let msg = load(&case("design_unknown_key.toml"))
        .unwrap_err()
        .to_string();
    assert!(msg.contains("did you mean `osr`?"), "{msg}");
}

#[test]
fn schema_errors_give_the_line() {
    let msg = load(&case("design_wrong_type.toml"))
        .unwrap_err()
        .to_string();
    assert!(msg.ends_with("(line 7)"), "{msg}");
}

// ------------------------------------------------------------------------------
// Design table
// ------------------------------------------------------------------------------

#[test]
fn zero_paths_are_refused() {
    assert_fails(
        "design_paths_zero.toml",
        "design.paths",
        "0 paths: must be an even count from 4 to 16",
    );
}

#[test]
fn zero_rate_is_refused() {
    assert_fails("design_fs_zero.toml", "design.fs_mhz", "above 0 MHz, got 0");
}

#[test]
fn zero_osr_is_refused() {
    assert_fails(
        "design_osr_zero.toml",
        "design.osr",
        "must be at least 1, got 0",
    );
}

// ------------------------------------------------------------------------------
// Kit
// ------------------------------------------------------------------------------

#[test]
fn unknown_kit_is_refused() {
    assert_fails(
        "design_kit_nokit.toml",
        "design.kit",
        "unknown kit \"nokit\"",
    );
}

#[test]
fn missing_kit_folder_is_refused() {
    let empty = Path::new(env!("CARGO_TARGET_TMPDIR")).join("empty_pdk_root");
    std::fs::create_dir_all(&empty).unwrap();
    let err = load_with(&case("design_at_limits.toml"), Some(&empty)).unwrap_err();
    let msg = err.to_string();
    assert!(msg.contains("design.kit: kit folder"), "{msg}");
    assert!(msg.contains("sky130A"), "{msg}");
}

#[test]
fn unset_pdk_root_is_named() {
    let err = load_with(&case("design_at_limits.toml"), None).unwrap_err();
    let msg = err.to_string();
    assert!(
        msg.contains("tests/cases/design_at_limits.toml: design.kit: "),
        "{msg}"
    );
    assert!(msg.contains("PDK_ROOT is not set"), "{msg}");

    let out = cotilo(&["design"], None);
    assert!(!out.status.success());
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(stderr.contains("PDK_ROOT is not set"), "{stderr}");
}

// ------------------------------------------------------------------------------
// Supply and temperature
// ------------------------------------------------------------------------------

#[test]
fn supply_below_the_range_is_refused() {
    assert_fails(
        "design_vdd_099.toml",
        "supply.vdd_min_v",
        "0.99 V is outside the specification's supply range of 1.0 V to 1.4 V",
    );
}

#[test]
fn supply_above_the_range_is_refused() {
    assert_fails(
        "design_vdd_141.toml",
        "supply.vdd_max_v",
        "1.41 V is outside the specification's supply range of 1.0 V to 1.4 V",
    );
}

#[test]
fn inverted_supply_is_refused() {
    assert_fails(
        "design_vdd_inverted.toml",
        "supply.vdd_min_v",
        "1.3 V is above supply.vdd_max_v (1.2 V)",
    );
}

#[test]
fn temperature_just_above_the_range_is_refused() {
    assert_fails(
        "design_temp_126.toml",
        "temperature.points_c[2]",
        "126 C is outside the specification's temperature range of -40 C to 125 C",
    );
}

#[test]
fn temperature_just_below_the_range_is_refused() {
    assert_fails(
        "design_temp_minus41.toml",
        "temperature.points_c[0]",
        "-41 C is outside the specification's temperature range of -40 C to 125 C",
    );
}

#[test]
fn values_at_the_limits_are_accepted() {
    let loaded = load(&case("design_at_limits.toml")).expect("limits are allowed");
    let d = &loaded.design;
    assert_eq!(d.supply.vdd_min_v, 1.0);
    assert_eq!(d.supply.vdd_max_v, 1.4);
    assert_eq!(d.temperature.points_c, vec![-40.0, 125.0]);

    // Each limit alone
    let root = fake_pdk_root();
    for (vmin, vmax) in [(1.0, 1.0), (1.4, 1.4), (1.0, 1.4)] {
        let mut d = Design::builtin();
        d.supply.vdd_min_v = vmin;
        d.supply.vdd_max_v = vmax;
        assert_eq!(d.check(Some(&root)), vec![], "supply {vmin} V .. {vmax} V");
    }
    for t in [-40.0, 125.0] {
        let mut d = Design::builtin();
        d.temperature.points_c = vec![t];
        assert_eq!(d.check(Some(&root)), vec![], "temperature {t} C");
    }
    // Just past each limit
    for (vmin, vmax, key) in [
        (0.99, 1.4, "supply.vdd_min_v"),
        (1.0, 1.41, "supply.vdd_max_v"),
    ] {
        let mut d = Design::builtin();
        d.supply.vdd_min_v = vmin;
        d.supply.vdd_max_v = vmax;
        let problems = d.check(Some(&root));
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert_eq!(problems[0].key, key);
    }
    for t in [-41.0, 126.0, f64::NAN] {
        let mut d = Design::builtin();
        d.temperature.points_c = vec![t];
        let problems = d.check(Some(&root));
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert_eq!(problems[0].key, "temperature.points_c[0]");
    }
}

#[test]
fn every_problem_is_reported_at_once() {
    let text = std::fs::read_to_string(root().join("designs/kd1s_k8.toml"))
        .unwrap()
        .replace("paths        = 8", "paths        = 0")
        .replace("vdd_max_v    = 1.4", "vdd_max_v    = 1.5");
    let err = design::parse_and_check("two.toml", &text, Some(&fake_pdk_root())).unwrap_err();
    let msg = err.to_string();
    assert!(
        msg.contains("two.toml: design.paths: 0 paths: must be an even count from 4 to 16"),
        "{msg}"
    );
    assert!(msg.contains("two.toml: supply.vdd_max_v: 1.5 V"), "{msg}");
    assert_eq!(msg.lines().count(), 2, "{msg}");
}

// ------------------------------------------------------------------------------
// Unreadable files
// ------------------------------------------------------------------------------

#[test]
fn garbled_file_is_refused_with_its_path() {
    let file = case("design_garbled.toml");
    let msg = load(&file).unwrap_err().to_string();
    assert!(
        msg.starts_with(&format!("{file}: not valid TOML at line 3")),
        "{msg}"
    );
}

#[test]
fn missing_file_is_refused_with_its_path() {
    let path = root().join("tests/cases/design_no_such_file.toml");
    let err = design::load(Some(&path), Some(&fake_pdk_root())).unwrap_err();
    let msg = err.to_string();
    assert!(msg.contains(&path.display().to_string()), "{msg}");
    assert!(msg.contains("cannot read the design file"), "{msg}");

    let out = cotilo(
        &["design", "--design", "tests/cases/design_no_such_file.toml"],
        Some(&fake_pdk_root()),
    );
    assert!(!out.status.success());
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(
        stderr.contains("tests/cases/design_no_such_file.toml: cannot read"),
        "{stderr}"
    );
    assert!(stderr.contains("No such file"), "{stderr}");
}

// ------------------------------------------------------------------------------
// Path count, widths, missing tables and encodings
// ------------------------------------------------------------------------------

#[test]
fn path_counts_outside_the_bound_are_refused() {
    for (name, count) in [
        ("design_paths_1000.toml", 1000),
        ("design_paths_18.toml", 18),
        ("design_paths_2.toml", 2),
        ("design_paths_7.toml", 7),
    ] {
        assert_fails(name, "design.paths", &format!("{count} paths"));
        assert_fails(name, "design.paths", "an even count from 4 to 16");
    }
}

#[test]
fn sixteen_paths_are_accepted() {
    let loaded = load(&case("design_paths_16.toml")).expect("16 paths lie at the bound");
    assert_eq!(loaded.design.design.paths, 16);
}

#[test]
fn infinite_width_is_named_as_such() {
    assert_fails("design_width_inf.toml", "comparator.clock_n.w_um", "must be a finite width");
    let message = load(&case("design_width_inf.toml")).unwrap_err().to_string();
    assert!(!message.contains("below"), "{message}");
    assert!(message.contains("(line 31)"), "{message}");
}

#[test]
fn missing_table_is_named_with_its_keys_and_a_line() {
    assert_fails("design_no_loop_table.toml", "loop", "missing table [loop]");
    let message = load(&case("design_no_loop_table.toml")).unwrap_err().to_string();
    for key in ["feedback", "record_words", "amplifier_gain", "amplifier_unity_mhz", "headroom_v"] {
        assert!(message.contains(key), "{message}");
    }
    assert!(message.contains("(line "), "{message}");
}

#[test]
fn file_that_is_not_utf8_names_its_line() {
    let file = case("design_not_utf8.toml");
    let message = load(&file).unwrap_err().to_string();
    assert!(message.starts_with(&format!("{file}: ")), "{message}");
    assert!(message.contains("not UTF-8") && message.contains("line 2"), "{message}");
}

// ------------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------------

#[test]
fn cli_refuses_every_bad_case_naming_file_and_key() {
    let cases = [
        ("design_missing_key.toml", "design.paths"),
        ("design_wrong_type.toml", "design.paths"),
        ("design_unknown_key.toml", "design.oser"),
        ("design_paths_zero.toml", "design.paths"),
        ("design_fs_zero.toml", "design.fs_mhz"),
        ("design_osr_zero.toml", "design.osr"),
        ("design_temp_126.toml", "temperature.points_c[2]"),
        ("design_temp_minus41.toml", "temperature.points_c[0]"),
        ("design_kit_nokit.toml", "design.kit"),
        ("design_vdd_099.toml", "supply.vdd_min_v"),
        ("design_vdd_141.toml", "supply.vdd_max_v"),
        ("design_vdd_inverted.toml", "supply.vdd_min_v"),
        ("design_pfet_l_030.toml", "comparator.latch_p.l_um"),
        ("design_nfet_l_014.toml", "comparator.clock_n.l_um"),
        ("design_finger_040.toml", "comparator.nand_n.w_um"),
        ("design_fingers_zero.toml", "comparator.nand_p.fingers"),
        ("design_paths_1000.toml", "design.paths"),
        ("design_width_inf.toml", "comparator.clock_n.w_um"),
        ("design_no_loop_table.toml", "loop"),
    ];
    for (name, key) in cases {
        let file = case(name);
        let out = cotilo(&["design", "--design", &file], Some(&fake_pdk_root()));
        assert_eq!(out.status.code(), Some(1), "{file} should exit 1");
        assert!(out.stdout.is_empty(), "{file}: nothing on stdout");
        let stderr = String::from_utf8_lossy(&out.stderr);
        assert!(
            stderr.contains(&format!("{file}: {key}: ")),
            "{file}: stderr should name `{key}`:\n{stderr}"
        );
    }
}

fn round_trip(args: &[&str], expected: &Design) -> String {
    let out = cotilo(args, Some(&fake_pdk_root()));
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(out.status.success(), "cotilo {args:?} failed:\n{stderr}");
    let printed = String::from_utf8(out.stdout).expect("UTF-8 output");
    let reparsed = Design::from_toml("stdout", &printed)
        .unwrap_or_else(|e| panic!("output of cotilo {args:?} does not parse: {e}\n{printed}"));
    assert_eq!(&reparsed, expected, "cotilo {args:?} output:\n{printed}");
    printed
}

#[test]
fn good_file_round_trips_through_cotilo_design() {
    let file = case("design_at_limits.toml");
    let original = load(&file).unwrap().design;
    let printed = round_trip(&["design", "--design", &file], &original);
    assert!(printed.starts_with(&format!("# Validated by `cotilo design` from {file}.\n")));

    // Second pass changes only the header
    let again_file = Path::new(env!("CARGO_TARGET_TMPDIR")).join("round_trip_again.toml");
    std::fs::write(&again_file, &printed).unwrap();
    let again_arg = again_file.display().to_string();
    let again = round_trip(&["design", "--design", &again_arg], &original);
    let body = |s: &str| s.split_once("\n\n").unwrap().1.to_string();
    assert_eq!(body(&again), body(&printed));
}

#[test]
fn builtin_design_round_trips_and_equals_its_file() {
    let from_file = load("designs/kd1s_k8.toml").unwrap().design;
    assert_eq!(Design::builtin(), from_file);
    let printed = round_trip(&["design"], &from_file);
    assert!(printed.starts_with("# Validated by `cotilo design` from designs/kd1s_k8.toml.\n"));
    assert_eq!(
        Design::from_toml("x", &from_file.to_toml()).unwrap(),
        from_file
    );
}

// ------------------------------------------------------------------------------
// Reference steps and the late reading
// ------------------------------------------------------------------------------

#[test]
fn reference_steps_and_late_reading_past_their_limits_fail() {
    assert_fails("design_steps_7.toml", "loop.reference_steps_mv", "7 steps for 8 paths");
    assert_fails("design_step_51mv.toml", "loop.reference_steps_mv", "50.1 mV, outside +/-50 mV");
    assert_fails("design_step_nan.toml", "loop.reference_steps_mv", "not a finite voltage");
    assert_fails("design_late_garbled.toml", "loop.late_decision", "give held, reset_low or reset_high");
    assert_fails("design_late_reset_rz4.toml", "loop.late_decision", "less than half a period");
    let loaded = load(&case("design_step_50mv.toml")).unwrap();
    assert_eq!(loaded.design.loop_plan.reference_steps_mv[7], -50.0);
}

#[test]
fn record_longer_than_the_model_runs_is_refused() {
    for name in ["design_words_65537.toml", "design_words_1e9.toml"] {
        assert_fails(name, "loop.record_words", "at most 65536 words");
    }
    let loaded = load(&case("design_words_65536.toml")).unwrap();
    assert_eq!(loaded.design.loop_plan.record_words, 65536);
}

#[test]
fn steps_of_the_wrong_type_get_an_example_of_steps() {
    let error = load(&case("design_steps_none.toml")).unwrap_err();
    let text = error.to_string();
    assert!(text.contains("loop.reference_steps_mv"), "{text}");
    assert!(text.contains("mV"), "{text}");
    assert!(!text.contains("[-40, 27, 125]"), "{text}");
}

#[test]
fn omitted_steps_and_late_reading_take_their_defaults() {
    let loaded = load(&case("design_loop_defaults.toml")).unwrap();
    assert!(loaded.design.loop_plan.reference_steps_mv.is_empty());
    assert_eq!(loaded.design.loop_plan.late_decision, "held");
    let output = cotilo(&["design", "--design", &case("design_loop_defaults.toml")], Some(&fake_pdk_root()));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("reference_steps_mv  = []") && text.contains("late_decision       = \"held\""), "{text}");

    // the README states both defaults
    let readme = std::fs::read_to_string(root().join("README.md")).unwrap();
    assert!(readme.contains("`loop.reference_steps_mv`") && readme.contains("`late_decision = \"held\"`"), "README");
}

#[test]
fn finger_counts_past_the_bound_are_refused() {
    assert_fails("design_fingers_65.toml", "comparator.input_p.fingers", "must be at most 64, got 65");
    assert_fails("design_fingers_4e9.toml", "vtoi.native.fingers", "must be at most 64, got 4000000000");
    let loaded = load(&case("design_fingers_64.toml")).unwrap();
    assert_eq!(loaded.design.comparator.input_p.fingers, 64);
}

// ------------------------------------------------------------------------------
// Decision-time ceilings
// ------------------------------------------------------------------------------

#[test]
fn ceilings_of_unknown_conditions_and_past_their_limits_fail() {
    assert_fails("design_ceiling_hot.toml", "decision_ceiling.hot", "not a condition of the comparator's law");
    assert_fails("design_ceiling_zero.toml", "decision_ceiling.ss.fall_1mv_ns", "must be above 0 ns, got 0");
    let error = load(&case("design_ceiling_garbled.toml")).unwrap_err().to_string();
    assert!(error.contains("decision_ceiling.ff.rise_1mv_ns"), "{error}");
}

#[test]
fn ceilings_are_optional_and_print_back() {
    let loaded = load(&case("design_ceiling_none.toml")).unwrap();
    assert!(loaded.design.decision_ceiling.is_empty());
    let builtin = Design::builtin();
    assert_eq!(builtin.decision_ceiling["ss_m40"].rise_300mv_ns, 4.331);
    assert!(builtin.to_toml().contains("\n[decision_ceiling]\nff     = { fall_1mv_ns = 4.267,"), "{}", builtin.to_toml());
}
