// ==============================================================================
// loop_cross_check.rs  Loop model against the ngspice loop check
// ==============================================================================

#[allow(dead_code, unused_imports)]
mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use cotilo::sizing::decision;
use cotilo::sizing::r#loop::Delay;
use cotilo::sizing::study::{self, CrossCheck};

// The recorded ngspice cases ran the comparator of commit da443d4, so the model reads its law.
const LAWS: &str = "tests/cases/comp_law_da443d4.tsv";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn check(prefix: &str, cint_scale: f64) -> CrossCheck {
    let runs = study::read_check_runs(&root().join(prefix)).unwrap();
    assert_eq!(runs.len(), 8, "eight tone phases");
    study::cross_check(&runs, schematic_tt(), cint_scale).unwrap()
}

fn schematic_tt() -> Delay {
    let laws = decision::read_laws(&root().join(LAWS)).unwrap();
    study::law_delay(&laws, "tt", "schematic", 1.0).unwrap()
}

fn report(name: &str, check: &CrossCheck) {
    println!(
        "{name}: ngspice {:.2} dB, model {:.2} dB ({:+.2} dB); swing {:.1} mV against {:.1} mV ({:+.1} %)",
        check.ngspice_sndr_db,
        check.model_sndr_db,
        check.sndr_error_db(),
        check.ngspice_swing_v * 1e3,
        check.model_swing_v * 1e3,
        100.0 * check.swing_error()
    );
}

// ------------------------------------------------------------------------------
// Held loop at tt
// ------------------------------------------------------------------------------

#[test]
fn model_meets_the_held_loop_check() {
    let held = check("tests/cases/loop_check_tt", 1.0);
    report("held", &held);
    assert!(held.passes());
}

#[test]
fn model_meets_the_return_to_zero_check() {
    let pulsed = check("tests/cases/loop_rz_tt", 1.0);
    report("return to zero", &pulsed);
    assert!(pulsed.passes());
    for scale in [2.0, 0.5] {
        assert!(!check("tests/cases/loop_rz_tt", scale).passes(), "Cint x {scale} passes");
    }
}

// Return to zero from the second interval at ss, 1.0 V, -40 C, where about 7 % of the
// extracted comparator's decisions miss their retiming edge and almost none of the schematic's
fn slowest_crossing(prefix: &str, netlist: &str, case: &str) {
    let laws = decision::read_laws(&root().join(LAWS)).unwrap();
    let delay = study::law_delay(&laws, "ss_m40", netlist, 1.0).unwrap();
    let runs = study::read_check_runs(&root().join(prefix)).unwrap();
    assert_eq!(runs.len(), 8, "eight tone phases");
    let check = study::cross_check(&runs, delay, 1.0).unwrap();
    report(case, &check);

    // The unsettled shares agree within a third of the model's share, or within 0.1 point
    // where there are hardly any.
    let (ngspice, model) = check.unsettled_shares();
    let ngspice = ngspice.expect("every run keeps its comparator record");
    assert!((ngspice - model).abs() < (model / 3.0).max(1e-3), "unsettled {ngspice} against {model}");
    common::judge(
        case,
        check.passes(),
        &format!("SNDR {:+.2} dB, swing {:+.1} %", check.sndr_error_db(), 100.0 * check.swing_error()),
    );
}

#[test]
fn model_against_extracted_comparators_at_the_slowest_crossing() {
    slowest_crossing("tests/cases/loop_rz2_ss_m40_ext", "extracted", "loop_rz2_ss_m40_extracted");
}

#[test]
fn model_against_schematic_comparators_at_the_slowest_crossing() {
    slowest_crossing("tests/cases/loop_rz2_ss_m40_sch", "schematic", "loop_rz2_ss_m40_schematic");
}

// Doubling or halving Cint halves or doubles the swing, which the 15 % bar must catch.
#[test]
fn an_rc_off_by_two_fails_the_check() {
    for scale in [2.0, 0.5] {
        let wrong = check("tests/cases/loop_check_tt", scale);
        report(&format!("Cint x {scale}"), &wrong);
        assert!(!wrong.passes(), "Cint x {scale} passes");
    }
}

// The sign patch goes to a copy of the crate, built in its own target folder.
#[test]
fn a_swapped_feedback_sign_fails_the_check() {
    let copy = Path::new(env!("CARGO_TARGET_TMPDIR")).join("loop_sign");
    if copy.exists() {
        std::fs::remove_dir_all(&copy).unwrap();
    }
    for folder in ["src", "designs", "tests/fixtures", "tests/cases"] {
        copy_tree(&root().join(folder), &copy.join(folder));
    }
    for file in ["Cargo.toml", "Cargo.lock"] {
        std::fs::copy(root().join(file), copy.join(file)).unwrap();
    }
    std::fs::create_dir_all(copy.join("benches")).unwrap();
    std::fs::copy(root().join("benches/gmid_lookup.rs"), copy.join("benches/gmid_lookup.rs")).unwrap();

    let patch = Command::new("patch")
        .args(["-p1", "--no-backup-if-mismatch", "-i"])
        .arg(root().join("tests/faults/loop_sign.patch"))
        .current_dir(&copy)
        .output()
        .expect("patch must be on PATH");
    assert!(patch.status.success(), "{}", String::from_utf8_lossy(&patch.stdout));

    let build = Command::new("cargo")
        .args(["build", "--release", "--locked", "--bin", "cotilo"])
        .env("CARGO_TARGET_DIR", copy.join("target"))
        .current_dir(&copy)
        .output()
        .expect("cargo must be on PATH");
    assert!(build.status.success(), "{}", String::from_utf8_lossy(&build.stderr));

    let run = |binary: &Path| {
        Command::new(binary)
            .args(["loop-check", "--runs", "tests/cases/loop_check_tt", "--law", LAWS])
            .current_dir(root())
            .output()
            .unwrap()
    };
    let good = run(Path::new(env!("CARGO_BIN_EXE_cotilo")));
    assert!(good.status.success(), "{}", String::from_utf8_lossy(&good.stderr));
    let patched = run(&copy.join("target/release/cotilo"));
    println!("{}", String::from_utf8_lossy(&patched.stdout));
    assert!(!patched.status.success(), "the sign patch passes the cross-check");
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

// ------------------------------------------------------------------------------
// Run files
// ------------------------------------------------------------------------------

#[test]
fn spice_numbers_read_with_their_suffixes() {
    for (text, value) in [("2.5p", 2.5e-12), ("64k", 64e3), ("1g", 1e9), ("50meg", 50e6), ("1000", 1000.0), ("5E+07", 5e7)] {
        let read = study::spice_number(text).unwrap();
        assert!((read / value - 1.0).abs() < 1e-12, "{text} read as {read}");
    }
    for garbled in ["", "p", "1x", "abc", "nan"] {
        assert!(study::spice_number(garbled).is_none(), "{garbled:?} accepted");
    }
}

#[test]
fn results_files_refuse_garbled_and_repeated_lines() {
    let good = study::parse_results("x", "swing_mv = 612.1\n.param cint      = 2.5p\n.param amp = {pwr(10, -6/20)}\n").unwrap();
    assert_eq!(good["swing_mv"], 612.1);
    assert!((good["cint"] - 2.5e-12).abs() < 1e-24);
    assert!(!good.contains_key("amp"));
    assert!(study::parse_results("x", "swing_mv 612.1\n").is_err());
    assert!(study::parse_results("x", "swing_mv = lots\n").is_err());
    assert!(study::parse_results("x", "a0 = 1\na0 = 2\n").is_err());
}

#[test]
fn missing_runs_and_missing_figures_fail() {
    assert!(study::read_check_runs(&root().join("tests/cases/loop_check_nokit")).is_err());
    let mut runs = study::read_check_runs(&root().join("tests/cases/loop_check_tt")).unwrap();
    runs[3].figures.remove("swing_mv");
    assert!(study::cross_check(&runs, schematic_tt(), 1.0).is_err());
    let mut runs = study::read_check_runs(&root().join("tests/cases/loop_check_tt")).unwrap();
    runs[5].figures.insert("cint".into(), 3e-12);
    assert!(study::cross_check(&runs, schematic_tt(), 1.0).is_err());
    assert!(study::cross_check(&[], schematic_tt(), 1.0).is_err());
}
