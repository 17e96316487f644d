// ==============================================================================
// sizing_swing.rs  Integrator swing against hand calculations
// ==============================================================================

use cotilo::sizing::plan::resistor_current_a;
use cotilo::sizing::swing::Integrator;

fn integrator() -> Integrator {
    Integrator { paths: 8, fs_hz: 50e6, rc_s: 20e-9, vdd_v: 1.0 }
}

fn close(got: f64, want: f64, relative: f64) -> bool {
    (got - want).abs() <= relative * want.abs()
}

#[test]
fn idle_runs_of_eight_swing_by_the_hand_calculation() {
    // VDD T / (4 RC) = 1 V x 20 ns / 80 ns
    assert!(close(integrator().idle_swing_v().unwrap(), 0.25, 1e-12));

    // A tone far below the LSB leaves the idle pattern in place.
    let swing = integrator().swing(-100.0).unwrap();
    assert!(close(swing.peak_to_peak_v, 0.25, 0.002), "{swing:?}");
    assert!(close(swing.ones_fraction, 0.5, 1e-3), "{swing:?}");
}

#[test]
fn swing_scales_as_vdd_over_rc() {
    let base = integrator().swing(-6.0).unwrap().peak_to_peak_v;
    let double_rc = Integrator { rc_s: 40e-9, ..integrator() }.swing(-6.0).unwrap().peak_to_peak_v;
    let high_vdd = Integrator { vdd_v: 1.4, ..integrator() }.swing(-6.0).unwrap().peak_to_peak_v;
    assert!(close(base / double_rc, 2.0, 1e-9), "{base} {double_rc}");
    assert!(close(high_vdd / base, 1.4, 1e-9), "{base} {high_vdd}");
}

#[test]
fn tone_widens_the_swing_and_keeps_the_balance() {
    let idle = integrator().swing(-100.0).unwrap().peak_to_peak_v;
    let tone = integrator().swing(-6.0).unwrap();
    assert!(tone.peak_to_peak_v > 1.2 * idle, "{tone:?}");
    assert!(tone.peak_to_peak_v < 4.0 * idle, "{tone:?}");
    assert!(close(tone.ones_fraction, 0.5, 0.02), "{tone:?}");
}

#[test]
fn rc_for_a_swing_inverts_the_swing() {
    let rc = integrator().rc_for_swing_s(-6.0, 0.4).unwrap();
    let back = Integrator { rc_s: rc, ..integrator() }.swing(-6.0).unwrap().peak_to_peak_v;
    assert!(close(back, 0.4, 1e-9), "{rc} gives {back}");
    assert!(integrator().rc_for_swing_s(-6.0, 0.0).is_err());
    assert!(integrator().rc_for_swing_s(-6.0, f64::NAN).is_err());
}

#[test]
fn bad_inputs_are_refused() {
    for bad in [
        Integrator { paths: 0, ..integrator() },
        Integrator { fs_hz: 0.0, ..integrator() },
        Integrator { rc_s: -1e-9, ..integrator() },
        Integrator { vdd_v: f64::INFINITY, ..integrator() },
    ] {
        assert!(bad.swing(-6.0).is_err(), "{bad:?}");
        assert!(bad.idle_swing_v().is_err(), "{bad:?}");
    }
    // Just above full scale
    assert!(integrator().swing(0.0).is_ok());
    assert!(integrator().swing(0.01).is_err());
    assert!(integrator().swing(f64::NAN).is_err());
}

#[test]
fn resistor_current_matches_the_hand_calculation() {
    // 1.2 V, 8 kOhm, held: legs 0.6 V / 8 kOhm = 75 uA, Rin (2/pi)(0.5012 x 0.6 V) / 8 kOhm = 23.9 uA
    let current = resistor_current_a(1.2, 8e3, 1.0);
    assert!(close(current, 98.93e-6, 1e-3), "{current}");

    // Return to zero for one interval in eight: each leg conducts an eighth of the time and
    // Rin is 8 R, so the current falls to an eighth
    let pulsed = resistor_current_a(1.2, 8e3, 0.125);
    assert!(close(pulsed, 12.37e-6, 1e-3), "{pulsed}");
}
