// ==============================================================================
// sizing_vco.rs  V-to-I and ring equations against hand calculations
// ==============================================================================

use cotilo::design::Device;
use cotilo::gmid::table::Axes;
use cotilo::gmid::Table;
use cotilo::sizing::vco::{Condition, Ring, Stage, VcoError};

// ------------------------------------------------------------------------------
// Exponential devices
// ------------------------------------------------------------------------------
// The tables interpolate the logarithm of ID linearly, so a device whose ln(ID) is linear
// in VGS and VSB is reproduced exactly, and the stage has a closed-form solution.

const NATIVE_W_UM: f64 = 5.0;
const DIODE_W_UM:  f64 = 2.0;
const VDSAT_V:     f64 = 0.15;
const R_OHM:       f64 = 20e3;

// Native: 1 uA/um at VGS = -0.2 V + 0.1 VSB, 50 mV per e-fold
fn native_vgs(current_a: f64, vsb_v: f64) -> f64 {
    -0.2 + 0.1 * vsb_v + 0.05 * (current_a / NATIVE_W_UM / 1e-6).ln()
}

// Diode: 1 uA/um at VGS = 0.5 V, 50 mV per e-fold
fn diode_vgs(current_a: f64) -> f64 {
    0.5 + 0.05 * (current_a / DIODE_W_UM / 1e-6).ln()
}

fn steps(start: f64, end: f64, step: f64) -> Vec<f64> {
    let count = ((end - start) / step).round() as usize;
    (0..=count).map(|k| ((start + k as f64 * step) * 1e6).round() / 1e6).collect()
}

fn table(device: &str, length: f64, vgs_start: f64, law: impl Fn(f64, f64) -> f64) -> Table {
    let axes = Axes {
        temps_c:    vec![27.0],
        lengths_um: vec![length],
        vsb_v:      steps(0.0, 1.4, 0.2),
        vgs_v:      steps(vgs_start, vgs_start + 1.4, 0.02),
        vds_v:      steps(0.05, 1.4, 0.05),
    };
    let mut values = vec![[0.0; 6]; axes.len()];
    for (b, &vsb) in axes.vsb_v.iter().enumerate() {
        for d in 0..axes.vds_v.len() {
            for (g, &vgs) in axes.vgs_v.iter().enumerate() {
                values[axes.index(0, 0, b, d, g)] = [law(vgs, vsb), 20.0, 50.0, 0.0, VDSAT_V, 1.0];
            }
        }
    }
    Table::new("tt", device, 1.0, axes, values)
}

fn native_table() -> Table {
    table("nfet_03v3_nvt", 0.9, -0.6, |vgs, vsb| 1e-6 * ((vgs + 0.2 - 0.1 * vsb) / 0.05).exp())
}

fn diode_table() -> Table {
    table("nfet_01v8_lvt", 1.0, 0.0, |vgs, _| 1e-6 * ((vgs - 0.5) / 0.05).exp())
}

fn stage() -> Stage {
    Stage {
        native: Device { w_um: NATIVE_W_UM, l_um: 0.9, fingers: 1 },
        diode:  Device { w_um: DIODE_W_UM, l_um: 1.0, fingers: 1 },
        r_ohm:  R_OHM,
    }
}

// Vctl that carries a current in the linear branch: VGS,nvt(I, VSB) + I R + VGS,n(I)
fn linear_vctl(current_a: f64) -> f64 {
    let source = current_a * R_OHM + diode_vgs(current_a);
    native_vgs(current_a, source) + source
}

// VDD at which a current is the ceiling: I R + VDS,sat + VGS,n(I)
fn ceiling_vdd(current_a: f64) -> f64 {
    current_a * R_OHM + VDSAT_V + diode_vgs(current_a)
}

fn close(got: f64, want: f64, relative: f64) -> bool {
    (got - want).abs() <= relative * want.abs()
}

// ------------------------------------------------------------------------------
// Stage
// ------------------------------------------------------------------------------

#[test]
fn linear_current_matches_the_hand_calculation() {
    let (native, diode) = (native_table(), diode_table());
    let condition = Condition { native: &native, diode: &diode, temp_c: 27.0, vdd_v: 1.0 };

    // 4 uA: VGS,n = 0.5347 V, source 0.6147 V, VGS,nvt = -0.1497 V, Vctl = 0.4650 V
    let vctl = linear_vctl(4e-6);
    assert!((vctl - 0.46497).abs() < 1e-4, "{vctl}");
    let solution = stage().current(&condition, vctl).unwrap();
    assert!(close(solution.current_a, 4e-6, 0.005), "{solution:?}");
    assert!(!solution.triode);
    assert!((solution.source_v - 0.614657).abs() < 1e-3, "{solution:?}");
    assert!((solution.native_vgs_v + 0.149691).abs() < 1e-3, "{solution:?}");

}

#[test]
fn current_halves_when_r_doubles_at_large_r() {
    let (native, diode) = (native_table(), diode_table());
    let condition = Condition { native: &native, diode: &diode, temp_c: 27.0, vdd_v: 1.4 };
    let vctl = 1.2;
    let base = stage().current(&condition, vctl).unwrap().current_a;
    let doubled = Stage { r_ohm: 2.0 * R_OHM, ..stage() }.current(&condition, vctl).unwrap().current_a;
    let ratio = base / doubled;
    assert!(ratio > 1.6 && ratio < 2.2, "ratio {ratio}");
}

#[test]
fn ceiling_bounds_the_current_past_the_knee() {
    let (native, diode) = (native_table(), diode_table());

    // VDD chosen so that 10 uA is the ceiling: 0.2 + 0.15 + 0.5805 = 0.9305 V
    let ceiling_a = 10e-6;
    let vdd = ceiling_vdd(ceiling_a);
    assert!((vdd - 0.930472).abs() < 1e-5, "{vdd}");
    let condition = Condition { native: &native, diode: &diode, temp_c: 27.0, vdd_v: vdd };

    // The knee, where the linear current reaches the ceiling, lies at 0.6932 V.
    let knee = linear_vctl(ceiling_a);
    assert!((knee - 0.693176).abs() < 1e-5, "{knee}");

    // Below the knee: the linear branch, 9 uA in closed form
    let below = stage().current(&condition, linear_vctl(9e-6)).unwrap();
    assert!(linear_vctl(9e-6) < knee);
    assert!(close(below.current_a, 9e-6, 0.005), "{below:?}");
    assert!(!below.triode, "{below:?}");

    // Just past the knee and at VDD: the ceiling
    for vctl in [knee + 0.01, vdd] {
        let above = stage().current(&condition, vctl).unwrap();
        assert!(close(above.current_a, ceiling_a, 0.005), "Vctl {vctl}: {above:?}");
        assert!(above.triode, "Vctl {vctl}: {above:?}");
        assert!(above.linear_a > above.ceiling_a, "{above:?}");
    }
}

#[test]
fn control_voltage_outside_its_range_is_refused() {
    let (native, diode) = (native_table(), diode_table());
    let condition = Condition { native: &native, diode: &diode, temp_c: 27.0, vdd_v: 1.0 };
    assert!(stage().current(&condition, 0.3).is_ok());
    for vctl in [0.299, 1.001, f64::NAN] {
        match stage().current(&condition, vctl) {
            Err(VcoError::Input(message)) => assert!(message.contains("Vctl"), "{message}"),
            other => panic!("Vctl = {vctl} V gave {other:?}"),
        }
    }
}

#[test]
fn stage_without_size_is_refused() {
    let (native, diode) = (native_table(), diode_table());
    let condition = Condition { native: &native, diode: &diode, temp_c: 27.0, vdd_v: 1.0 };
    let bad = [
        Stage { r_ohm: 0.0, ..stage() },
        Stage { r_ohm: f64::NAN, ..stage() },
        Stage { native: Device { fingers: 0, ..stage().native }, ..stage() },
        Stage { diode: Device { w_um: 0.0, ..stage().diode }, ..stage() },
    ];
    for stage in bad {
        assert!(matches!(stage.current(&condition, 0.5), Err(VcoError::Input(_))), "{stage:?}");
    }
}

#[test]
fn temperature_off_the_tables_is_refused() {
    let (native, diode) = (native_table(), diode_table());
    let condition = Condition { native: &native, diode: &diode, temp_c: 26.0, vdd_v: 1.0 };
    let error = stage().current(&condition, 0.5).unwrap_err();
    assert!(matches!(error, VcoError::OutOfTables { .. }), "{error:?}");
}

// ------------------------------------------------------------------------------
// Ring
// ------------------------------------------------------------------------------

fn ring() -> Ring {
    Ring { delays_per_period: 8, mirror_ratio: 3.0, load_ff: 30.0, trip_fraction: 0.5 }
}

#[test]
fn ring_frequency_matches_the_hand_calculation() {
    // 3 uA into 30 fF to 0.5 V: 5 ns a delay, 40 ns a period, 25 MHz
    let hertz = ring().frequency_hz(1e-6, 1.0).unwrap();
    assert!(close(hertz, 25e6, 1e-9), "{hertz}");

    // The delay scales with the supply, so 1.4 V runs 1.4 times slower.
    let slower = ring().frequency_hz(1e-6, 1.4).unwrap();
    assert!(close(hertz / slower, 1.4, 1e-9));

    let current = ring().current_for_a(25e6, 1.0).unwrap();
    assert!(close(current, 1e-6, 1e-9), "{current}");
}

#[test]
fn ring_without_size_is_refused() {
    for bad in [
        Ring { delays_per_period: 1, ..ring() },
        Ring { mirror_ratio: 0.0, ..ring() },
        Ring { load_ff: -1.0, ..ring() },
        Ring { trip_fraction: 1.0, ..ring() },
        Ring { trip_fraction: 0.0, ..ring() },
    ] {
        assert!(bad.frequency_hz(1e-6, 1.0).is_err(), "{bad:?}");
    }
    assert!(ring().frequency_hz(0.0, 1.0).is_err());
    assert!(ring().frequency_hz(1e-6, 0.0).is_err());
}
