// ==============================================================================
// sizing_settling.rs  Settling time constant against the report and ngspice
// ==============================================================================

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use cotilo::ngspice::figure;
use cotilo::sizing::settling::{feedback_factor, tau_s, time_to_settle, within, SettlingError};

const REPORT_FIGURES: &str = include_str!("fixtures/report_figures.tsv");
const ONE_POLE_DECK:  &str = include_str!("cases/settling_one_pole.spice");
const SIMULATION_TOLERANCE: f64 = 0.02;

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

fn printed(name: &str) -> f64 {
    let figures: HashMap<(&str, &str), f64> = REPORT_FIGURES
        .lines()
        .filter(|line| !line.starts_with('#') && !line.starts_with("section\t"))
        .map(|line| {
            let fields: Vec<&str> = line.split('\t').collect();
            ((fields[0], fields[1]), fields[2].parse().unwrap())
        })
        .collect();
    *figures.get(&("settling", name)).unwrap_or_else(|| panic!("no settling {name} in report_figures.tsv"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizing_settling").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// Step response of the one-pole deck; returns tau and the final output in volts.
fn simulate(name: &str, f_un_hz: f64, beta: f64) -> (f64, f64) {
    let deck = ONE_POLE_DECK
        .replace("@F_UN_HZ@", &format!("{f_un_hz:e}"))
        .replace("@BETA@", &format!("{beta:e}"));
    assert!(!deck.contains('@'), "a placeholder is left in the deck");
    let dir = scratch(name);
    std::fs::write(dir.join("one_pole.spice"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "one_pole.spice"])
        .current_dir(&dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    std::fs::write(dir.join("one_pole.out"), &log).unwrap();
    assert!(output.status.success(), "ngspice failed, see {}", dir.display());
    let read = |name| figure(&log, name).unwrap_or_else(|error| panic!("{error}; see {}", dir.display()));
    (read("tau"), read("final"))
}

// ------------------------------------------------------------------------------
// The report's amplifier
// ------------------------------------------------------------------------------

// beta = 604 MHz / 5.82 GHz = 0.1037801, which the report cuts to 0.103 (rounding gives
// 0.104). tau = 1/(2 pi 5.82 GHz 0.1037801) = 1/(2 pi 604 MHz) = 263.502 ps, printed as 263 ps.
// With the printed beta, tau = 1/(2 pi 5.82 GHz 0.103) = 265.497 ps.
#[test]
fn report_tau_follows_from_the_unrounded_beta() {
    let f_un_hz = printed("f_un_ghz") * 1e9;
    let f_3db_hz = printed("f_3db_mhz") * 1e6;

    let beta = feedback_factor(f_un_hz, f_3db_hz).unwrap();
    assert!(near(beta, 0.1037801, 1e-6), "{beta}");
    assert_eq!((beta * 1e3).floor() / 1e3, printed("beta"));
    assert_ne!((beta * 1e3).round() / 1e3, printed("beta"));

    let tau = tau_s(f_un_hz, beta).unwrap();
    assert!(near(tau * 1e12, 263.502, 1e-5), "{tau}");
    assert!(near(tau * 1e12, printed("tau_ps"), 2.5e-3), "{tau}");

    let rounded = tau_s(f_un_hz, printed("beta")).unwrap();
    assert!(near(rounded * 1e12, 265.497, 1e-5), "{rounded}");
    assert!(rounded * 1e12 - printed("tau_ps") > 2.0, "{rounded}");
}

// 2.5 ns / 263.502 ps = 9.4876 time constants, exp(-9.4876) = 7.5785e-5.
#[test]
fn one_phase_interval_at_the_report_tau() {
    let tau = tau_s(5.82e9, 604e6 / 5.82e9).unwrap();
    let settled = within(2.5e-9, tau).unwrap();
    assert!(near(settled.time_constants, 9.4876, 1e-4), "{settled:?}");
    assert!(near(settled.error, 7.5785e-5, 1e-3), "{settled:?}");
}

// 1/(2 pi 2 GHz 0.25) = 318.310 ps. 0.1% error takes ln(1000) = 6.9078 tau = 2198.8 ps.
#[test]
fn tau_and_settling_time_by_hand() {
    let tau = tau_s(2e9, 0.25).unwrap();
    assert!(near(tau * 1e12, 318.310, 1e-5), "{tau}");
    assert!(near(tau_s(2e9, 0.5).unwrap(), tau / 2.0, 1e-12));
    assert!(near(tau_s(4e9, 0.25).unwrap(), tau / 2.0, 1e-12));
    assert!(near(time_to_settle(1e-3, tau).unwrap() * 1e12, 2198.8, 1e-4));
    assert!(near(time_to_settle((-1f64).exp(), tau).unwrap(), tau, 1e-12));
    assert_eq!(time_to_settle(1.0, tau).unwrap(), 0.0);

    let start = within(0.0, tau).unwrap();
    assert_eq!((start.time_constants, start.error), (0.0, 1.0));
    let one = within(tau, tau).unwrap();
    assert!(near(one.error, 0.367879, 1e-5), "{one:?}");
}

// ------------------------------------------------------------------------------
// ngspice
// ------------------------------------------------------------------------------

#[test]
fn one_pole_step_matches_tau_at_the_report_amplifier() {
    let (f_un_hz, beta) = (printed("f_un_ghz") * 1e9, printed("f_3db_mhz") / (printed("f_un_ghz") * 1e3));
    let expected = tau_s(f_un_hz, beta).unwrap();
    let (simulated, settled_v) = simulate("report", f_un_hz, beta);
    println!("report amplifier: tau {:.2} ps simulated, {:.2} ps computed", simulated * 1e12, expected * 1e12);
    assert!(near(simulated, expected, SIMULATION_TOLERANCE), "{simulated} against {expected}");
    assert!(near(settled_v, 1.0, 1e-3), "the step did not settle: {settled_v} V");
}

#[test]
fn one_pole_step_matches_tau_at_other_points() {
    for (name, f_un_hz, beta) in [("quarter", 2e9, 0.25), ("follower", 1e9, 1.0)] {
        let expected = tau_s(f_un_hz, beta).unwrap();
        let (simulated, settled_v) = simulate(name, f_un_hz, beta);
        println!("{name}: tau {:.2} ps simulated, {:.2} ps computed", simulated * 1e12, expected * 1e12);
        assert!(near(simulated, expected, SIMULATION_TOLERANCE), "{name}: {simulated} against {expected}");
        assert!(near(settled_v, 1.0, 1e-3), "{name}: the step did not settle: {settled_v} V");
    }
}

// ------------------------------------------------------------------------------
// Bad input
// ------------------------------------------------------------------------------

#[test]
fn bad_frequencies_are_refused() {
    for bad in [0.0, -1e9, f64::NAN, f64::INFINITY] {
        assert!(matches!(feedback_factor(bad, 604e6), Err(SettlingError::NotPositive { name: "f_un", .. })));
        assert!(matches!(feedback_factor(5.82e9, bad), Err(SettlingError::NotPositive { name: "f_3dB", .. })));
        assert!(matches!(tau_s(bad, 0.1), Err(SettlingError::NotPositive { name: "f_un", .. })));
        assert!(matches!(tau_s(5.82e9, bad), Err(SettlingError::NotPositive { name: "beta", .. })));
    }
}

#[test]
fn beta_just_above_one_is_refused() {
    assert_eq!(feedback_factor(1e9, 1e9), Ok(1.0));
    assert!(matches!(feedback_factor(1e9, 1e9 * (1.0 + 1e-12)), Err(SettlingError::BetaAboveOne(_))));
    assert!(tau_s(1e9, 1.0).is_ok());
    let error = tau_s(1e9, 1.0 + 1e-12).unwrap_err();
    assert!(error.to_string().contains("is above 1"), "{error}");
}

#[test]
fn bad_times_and_errors_are_refused() {
    let tau = 263.5e-12;
    for bad in [-1e-15, f64::NAN, f64::INFINITY] {
        assert!(matches!(within(bad, tau), Err(SettlingError::Negative { name: "time", .. })), "{bad}");
    }
    for bad in [0.0, -tau, f64::NAN] {
        assert!(matches!(within(2.5e-9, bad), Err(SettlingError::NotPositive { name: "tau", .. })), "{bad}");
        assert!(matches!(time_to_settle(1e-3, bad), Err(SettlingError::NotPositive { name: "tau", .. })));
    }
    for bad in [0.0, -1e-3, 1.0 + 1e-12, f64::NAN] {
        assert!(matches!(time_to_settle(bad, tau), Err(SettlingError::ErrorOutOfRange(_))), "{bad}");
    }
}
