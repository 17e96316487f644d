// ==============================================================================
// sizing_offset.rs  Comparator offset model against hand calculations and runs
// ==============================================================================
// The tests of the built comparator read build/gmid, which `make tables` writes, and
// designs/matching_tt_mm.txt, which `make matching` writes.

mod common;

use std::path::{Path, PathBuf};

use cotilo::design::{Comparator, Design, Device, MIN_INPUT_FINGER_W_UM};
use cotilo::gmid::table::{Axes, Table};
use cotilo::sizing::offset::{
    self, beta_term_mv, breakdown, breakdown_wired, breakdown_with, capacitance, decision_window,
    input_pair_mv, input_width, input_width_with, pair_sigma_mv, parse_matching, parse_wiring,
    read_matching, window_referrals, Capacitance, Condition, Matching, OffsetError, Pelgrom, Step,
    Tables, Wiring, MAX_INPUT_FINGER_W_UM,
};

use common::{comparator_core, cotilo, deck, figure, judge, run, scratch};

// Schematic, 40 samples at tt, 1.2 V, 27 C (kd1s_comp: clocked comparator, section 5)
const RECORDED_SIGMA_MV: f64 = 4.42;
const PROOF_TOLERANCE:   f64 = 0.25;

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn built_tables() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("build/gmid")
}

fn constants() -> Matching {
    read_matching(&root().join("designs/matching_tt_mm.txt")).unwrap_or_else(|error| panic!("{error}"))
}

// The comparator of the recorded Monte Carlo, with its 4.5 um input fingers
fn kd1s() -> Comparator {
    Design::builtin().comparator.with_input_width(4.5)
}

// The comparator of the committed netlist, which the planted-threshold benches run
fn committed() -> Comparator {
    let width = common::COMPARATOR
        .lines()
        .find(|line| line.starts_with("XINP_0 "))
        .and_then(|line| line.split_whitespace().find_map(|word| word.strip_prefix("W=")))
        .and_then(|word| word.parse::<f64>().ok())
        .expect("the committed netlist has an input finger");
    Design::builtin().comparator.with_input_width(width)
}

fn close(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * b.abs().max(1e-300)
}

fn typical() -> Condition<'static> {
    Condition { corner: "tt", vdd_v: 1.2, temp_c: 27.0 }
}

fn device(w_um: f64, l_um: f64, fingers: u32) -> Device {
    Device { w_um, l_um, fingers }
}

// ------------------------------------------------------------------------------
// Synthetic tables
// ------------------------------------------------------------------------------
// ln(ID/W) is linear and gm/ID falls linearly with VGS, so the tables interpolate
// both exactly and every step of the model has a closed form.

const I0_P_A_UM: f64 = 1e-7;
const VGS_P:     f64 = 8.0;
const VDS_P:     f64 = 1.0;
const I0_N_A_UM: f64 = 1e-6;
const VGS_N:     f64 = 3.0;
const VDS_N:     f64 = 0.2;

fn gm_id_p(vgs: f64) -> f64 {
    20.0 - 10.0 * vgs
}

fn gm_id_n(vgs: f64) -> f64 {
    12.0 - 5.0 * vgs
}

fn synthetic(device: &str, l_um: f64) -> Table {
    let axes = Axes {
        temps_c:    vec![27.0],
        lengths_um: vec![l_um],
        vsb_v:      vec![0.0, 1.4],
        vgs_v:      vec![0.0, 1.4],
        vds_v:      vec![0.05, 1.4],
    };
    let mut values = vec![[0.0; 6]; axes.len()];
    for b in 0..2 {
        for d in 0..2 {
            for g in 0..2 {
                let (vgs, vds) = (axes.vgs_v[g], axes.vds_v[d]);
                let (id, gm_id) = if device.starts_with('n') {
                    (I0_N_A_UM * (VGS_N * vgs + VDS_N * vds).exp(), gm_id_n(vgs))
                } else {
                    (I0_P_A_UM * (VGS_P * vgs + VDS_P * vds).exp(), gm_id_p(vgs))
                };
                values[axes.index(0, 0, b, d, g)] = [id, gm_id, 50.0, 0.3, 0.1, 1.0];
            }
        }
    }
    Table::new("tt", device, 2.0, axes, values)
}

fn synthetic_tables() -> Tables {
    Tables { nfet: synthetic("nfet_01v8_lvt", 1.0), pfet: synthetic("pfet_01v8_lvt", 0.5) }
}

fn synthetic_comparator() -> Comparator {
    let mut comparator = kd1s();
    comparator.tail_p = device(0.5, 0.5, 1);
    comparator.input_p = device(4.0, 0.5, 8);
    comparator.reset_n = device(1.0, 1.0, 1);
    comparator.switch_p = device(2.0, 0.5, 2);
    comparator.latch_tail_n = device(4.0, 1.0, 1);
    comparator.latch_n = device(2.0, 1.0, 1);
    comparator.latch_p = device(1.0, 0.5, 1);
    comparator.nand_n = device(1.0, 1.0, 1);
    comparator.nand_p = device(3.0, 0.5, 1);
    comparator
}

fn synthetic_matching() -> Matching {
    Matching {
        file: "synthetic".to_string(),
        nfet: Pelgrom { avt_mv_um: 8.0, abeta_pct_um: 1.0, rho: 0.5 },
        pfet: Pelgrom { avt_mv_um: 12.0, abeta_pct_um: 4.0, rho: -0.5 },
    }
}

fn synthetic_total(w_um: f64) -> f64 {
    let mut comparator = synthetic_comparator();
    comparator.input_p.w_um = w_um;
    breakdown_with(&synthetic_tables(), &comparator, &synthetic_matching(), &typical())
        .unwrap()
        .total_mv
}

// ------------------------------------------------------------------------------
// Terms in closed form
// ------------------------------------------------------------------------------

#[test]
fn pair_helpers_by_hand() {
    // 12 mV um over sqrt(4 um x 0.5 um x 2 fingers)
    assert_eq!(pair_sigma_mv(12.0, &device(4.0, 0.5, 2)), 6.0);
    assert_eq!(pair_sigma_mv(12.0, &device(4.0, 0.5, 8)), 3.0);

    // 2 % at gm/ID = 8/V is 2.5 mV, which adds to 6 mV, takes from it or adds in power
    assert!(close(beta_term_mv(2.0, 8.0), 2.5, 1e-12));
    assert!(close(input_pair_mv(6.0, 2.0, -1.0, 8.0), 8.5, 1e-12));
    assert!(close(input_pair_mv(6.0, 2.0, 1.0, 8.0), 3.5, 1e-12));
    assert!(close(input_pair_mv(6.0, 2.0, 0.0, 8.0), 6.5, 1e-12));
}

// ------------------------------------------------------------------------------
// Decision window in closed form
// ------------------------------------------------------------------------------

fn step(gm_switch_s: f64, gm_latch_n_s: f64, gm_latch_p_s: f64, gain: f64, log_weight: f64) -> Step {
    Step { gm_switch_s, gm_latch_n_s, gm_latch_p_s, gain, log_weight }
}

// With a constant gain A every referral is gm / (gm_switch A), whatever the weights.
#[test]
fn referrals_at_a_constant_gain_by_hand() {
    let steps: Vec<Step> = (0..50)
        .map(|k| step(2e-4, 3e-4, 1e-5, 4.0, -0.3 * (k as f64 - 20.0).abs()))
        .collect();
    let referrals = window_referrals(&steps).unwrap();
    assert!(close(referrals.switch, 0.25, 1e-12), "{referrals:?}");
    assert!(close(referrals.latch_n, 1.5 / 4.0, 1e-12), "{referrals:?}");
    assert!(close(referrals.latch_p, 0.05 / 4.0, 1e-12), "{referrals:?}");
}

// A gain that grows as A k over weights e^(-a k) refers the switches as
// sum e^(-a k) / (A sum k e^(-a k)) = (1 - e^(-a)) / (A e^(-a)). A weight taken as its
// square or a gain doubled each miss by a factor of about 2.
#[test]
fn referrals_of_a_growing_gain_by_hand() {
    let (slope, decay) = (0.5, 0.2_f64);
    let steps: Vec<Step> =
        (0..2000).map(|k| step(1e-4, 2e-4, 0.0, slope * k as f64, -decay * k as f64)).collect();
    let referrals = window_referrals(&steps).unwrap();
    let switch = (1.0 - (-decay).exp()) / (slope * (-decay).exp());
    assert!(close(referrals.switch, switch, 1e-9), "{} against {switch}", referrals.switch);
    assert!(close(referrals.latch_n, 2.0 * switch, 1e-9), "{referrals:?}");
    assert_eq!(referrals.latch_p, 0.0);
}

#[test]
fn window_without_the_input_fails() {
    assert!(matches!(window_referrals(&[]), Err(OffsetError::Window(_))));
    let dead: Vec<Step> = (0..10).map(|k| step(0.0, 1e-4, 0.0, k as f64, 0.0)).collect();
    let error = window_referrals(&dead).unwrap_err();
    assert!(error.to_string().contains("never reaches on and op"), "{error}");
}

// ------------------------------------------------------------------------------
// Node capacitances by hand
// ------------------------------------------------------------------------------
// The synthetic tables give every device 1 fF per um of gate width.

#[test]
fn capacitance_by_hand() {
    let tables = synthetic_tables();
    let comparator = synthetic_comparator();
    let caps = capacitance(&tables, &comparator, &typical(), &Wiring::NONE).unwrap();

    // di: switch gates 2 x 2 um, half of the input drains 8 x 4 um, half of the reset drain
    assert!(close(caps.di_ff, 4.0 + 16.0 + 0.5, 1e-12), "{caps:?}");
    assert_eq!(caps.di_diff_ff, caps.di_ff);

    // on: half of the latch gates (2 + 1 um), the NAND input gates (1 + 3 um) and half of
    // the switch drains; the latch halves between on and op count twice more when they
    // move apart
    assert!(close(caps.out_ff, 1.5 + 4.0 + 2.0, 1e-12), "{caps:?}");
    assert!(close(caps.out_diff_ff, 7.5 + 3.0, 1e-12), "{caps:?}");

    let wiring = Wiring { di_ff: 3.0, di_pair_ff: 1.0, di_tail_ff: 0.0, out_ff: 2.0, out_pair_ff: 0.5 };
    let wired = capacitance(&tables, &comparator, &typical(), &wiring).unwrap();
    assert!(close(wired.di_ff, 23.5, 1e-12), "{wired:?}");
    assert!(close(wired.di_diff_ff, 25.5, 1e-12), "{wired:?}");
    assert!(close(wired.out_ff, 9.5, 1e-12), "{wired:?}");
    assert!(close(wired.out_diff_ff, 9.5 + 3.0 + 1.0, 1e-12), "{wired:?}");
}

const WIRED_NETLIST: &str = "\
.subckt kd1s_comp CK VINT VCM D VDD VSS
X1 di1 VINT tail VDD sky130_fd_pr__pfet_01v8_lvt w=4.89 l=0.35
Cw0 di1 VDD 2e-15
Cw1 di2 VSS 4e-15
Cw2 di1 di2 1.5e-15
Cw3 on op 0.5f
Cw4 op__2 VDD 3f
Cw5 on di1 1e-15
Cw6 CK ckb 9e-15
.ends kd1s_comp
";

#[test]
fn wiring_by_hand() {
    let wiring = parse_wiring("wired.spice", WIRED_NETLIST).unwrap();
    // di1 2 + 1 (to on), di2 4; on 1, op 3; the pairs apart
    assert!(close(wiring.di_ff, 3.5, 1e-12), "{wiring:?}");
    assert!(close(wiring.di_pair_ff, 1.5, 1e-12), "{wiring:?}");
    assert!(close(wiring.out_ff, 2.0, 1e-12), "{wiring:?}");
    assert!(close(wiring.out_pair_ff, 0.5, 1e-12), "{wiring:?}");

    // A schematic has no wiring.
    assert_eq!(parse_wiring("schematic", common::COMPARATOR).unwrap(), Wiring::NONE);
}

const TAIL_NETLIST: &str = "\
.subckt kd1s_comp CK VINT VCM D VDD VSS
Cw0 di1 tail 3f
Cw1 tail__3 di2 1e-15
Cw2 tail VDD 5f
Cw3 di1 VSS 2f
.ends kd1s_comp
";

// A capacitor from di to the tail is di wiring and tail coupling at once; the tail's
// own capacitors are neither.
#[test]
fn tail_coupling_by_hand() {
    let wiring = parse_wiring("tail.spice", TAIL_NETLIST).unwrap();
    assert!(close(wiring.di_ff, 0.5 * (3.0 + 2.0 + 1.0), 1e-12), "{wiring:?}");
    assert!(close(wiring.di_tail_ff, 0.5 * (3.0 + 1.0), 1e-12), "{wiring:?}");
    assert_eq!((wiring.out_ff, wiring.di_pair_ff), (0.0, 0.0));

    let text = TAIL_NETLIST.replace("Cw2 tail VDD 5f", "Cw2 di2 tail 2q");
    let error = parse_wiring("tail.spice", &text).unwrap_err();
    assert!(error.to_string().starts_with("tail.spice:4:"), "{error}");
}

#[test]
fn garbled_wiring_fails() {
    for (line, says) in [("Cw9 di1 VSS lots", "lots is not a capacitance"), ("Cw9 di1", "two nodes"), ("Cw9 di1 VSS -1f", "not a capacitance")] {
        let text = format!("{WIRED_NETLIST}{line}\n");
        let error = parse_wiring("wired.spice", &text).unwrap_err();
        assert!(matches!(error, OffsetError::Wiring(_)), "{error}");
        assert!(error.to_string().starts_with("wired.spice:11:"), "{error}");
        assert!(error.to_string().contains(says), "{line}: {error}");
    }
}

// ------------------------------------------------------------------------------
// Breakdown on the synthetic tables
// ------------------------------------------------------------------------------

#[test]
fn each_term_matches_a_hand_calculation() {
    let result = breakdown_with(
        &synthetic_tables(),
        &synthetic_comparator(),
        &synthetic_matching(),
        &typical(),
    )
    .unwrap();
    println!("{result}");
    let (vdd, vcm) = (1.2, 0.6);
    let op = &result.operating;

    // Latch current of one side with on and op at VDD, and the latch tail (4 um at
    // VGS = VDD) carrying both, in deep triode below VDS = 50 mV
    let source = op.latch_source_v;
    let latch_current = 2.0 * I0_N_A_UM * ((VGS_N + VDS_N) * (vdd - source)).exp();
    let tail_current =
        4.0 * I0_N_A_UM * (VGS_N * vdd + VDS_N * source.max(0.05)).exp() * (source / 0.05).min(1.0);
    assert!(source > 0.0 && source < vdd, "{source}");
    assert!(close(op.latch_current_ua, latch_current * 1e6, 1e-9), "{}", op.latch_current_ua);
    assert!(close(tail_current, 2.0 * latch_current, 1e-5), "{tail_current} against {latch_current}");

    // Tail node where 0.5 um of tail at VSG = VDD carries both inputs (8 x 4 um each),
    // di halfway to the window's peak
    let di = op.peak_di_v / 2.0;
    assert!(di > 0.0 && di < vdd / 2.0, "{di}");
    let tail = ((0.5_f64 / 64.0).ln() + VGS_P * (vdd + vcm) + VDS_P * (vdd + di))
        / (VGS_P + 2.0 * VDS_P);
    let input_gm_id = gm_id_p(tail - vcm);
    assert!(close(op.tail_v, tail, 1e-9), "{}", op.tail_v);
    assert!(close(op.input_gm_id, input_gm_id, 1e-9), "{}", op.input_gm_id);

    // Input pair: 12 mV um and 4 % um over sqrt(4 x 0.5 x 8), beta term at the input's
    // gm/ID, the two against each other with rho = -0.5, referred one to one
    let input_beta = 1.0 * 10.0 / input_gm_id;
    let input = (9.0 + input_beta * input_beta + 3.0 * input_beta).sqrt();
    assert!(close(result.input.vt_mv, 3.0, 1e-12));
    assert!(close(result.input.beta_mv, input_beta, 1e-9));
    assert!(close(result.input.referred_mv, input, 1e-9));

    // Switches: sqrt(2 x 0.5 x 2) = sqrt(2), at the gm/ID of the window's peak, weight 1
    let switch_gm_id = op.switch_gm_id;
    let switch_vt = 12.0 / 2.0_f64.sqrt();
    let switch_beta = 4.0 / 2.0_f64.sqrt() * 10.0 / switch_gm_id;
    let switch = (switch_vt.powi(2) + switch_beta.powi(2) + switch_vt * switch_beta).sqrt();
    assert!(close(result.switch.vt_mv, switch_vt, 1e-12));
    assert!(close(result.switch.referred_mv, switch / result.gain, 1e-9));
    assert_eq!(result.switch.weight, 1.0);

    // Latch nfet: sqrt(2 x 1 x 1), rho = +0.5; latch pfet: sqrt(1 x 0.5 x 1), rho = -0.5
    let latch_vt = 8.0 / 2.0_f64.sqrt();
    let latch_beta = 1.0 / 2.0_f64.sqrt() * 10.0 / op.latch_n_gm_id;
    let latch = (latch_vt.powi(2) + latch_beta.powi(2) - latch_vt * latch_beta).sqrt();
    assert!(close(result.latch_n.pair_mv, latch, 1e-9));
    assert!(close(result.latch_n.referred_mv, result.latch_n.weight * latch / result.gain, 1e-9));
    let pull_vt = 12.0 / 0.5_f64.sqrt();
    let pull_beta = 4.0 / 0.5_f64.sqrt() * 10.0 / op.latch_p_gm_id;
    let pull = (pull_vt.powi(2) + pull_beta.powi(2) + pull_vt * pull_beta).sqrt();
    assert!(close(result.latch_p.pair_mv, pull, 1e-9));
    assert!(close(result.latch_p.referred_mv, result.latch_p.weight * pull / result.gain, 1e-9));

    let terms = [&result.input, &result.switch, &result.latch_n, &result.latch_p];
    let total = terms.iter().map(|term| term.referred_mv.powi(2)).sum::<f64>().sqrt();
    assert!(close(result.total_mv, total, 1e-12), "{} against {total}", result.total_mv);
    assert!(result.gain > 0.0 && result.latch_n.weight > 0.0 && result.latch_p.weight >= 0.0);
}

// Scaling every capacitance only stretches time, so the referrals stay; slower
// regeneration on on and op lets the latch act longer against a settled input.
#[test]
fn window_depends_on_capacitance_ratios() {
    let tables = synthetic_tables();
    let comparator = synthetic_comparator();
    let plain = capacitance(&tables, &comparator, &typical(), &Wiring::NONE).unwrap();
    let times = |factor: f64, caps: &Capacitance| Capacitance {
        di_ff:       factor * caps.di_ff,
        di_diff_ff:  factor * caps.di_diff_ff,
        di_tail_ff:  factor * caps.di_tail_ff,
        out_ff:      factor * caps.out_ff,
        out_diff_ff: factor * caps.out_diff_ff,
    };
    // Ten times the synthetic loads, so that the steps resolve the fastest node
    let caps = times(10.0, &plain);
    let referrals = |caps: &Capacitance| {
        let window = decision_window(&tables, &comparator, &typical(), caps).unwrap();
        window_referrals(&window.steps).unwrap()
    };
    let base = referrals(&caps);
    let scaled = referrals(&times(3.0, &caps));
    println!("{base:?}\n{scaled:?}");
    assert!(close(scaled.switch, base.switch, 0.01), "{scaled:?} against {base:?}");
    assert!(close(scaled.latch_n, base.latch_n, 0.01), "{scaled:?} against {base:?}");

    let slow = referrals(&Capacitance { out_diff_ff: 2.0 * caps.out_diff_ff, ..caps });
    assert!(slow.latch_n > 1.1 * base.latch_n, "{slow:?} against {base:?}");
}

// On the synthetic tables the tail node rises 0.1 V for each volt of di, from T0 at di = 0,
// so di starts where c_di d0 = c_tail (T0 + 0.1 d0 - VCM). The tail-coupled start leaves the
// input less time to integrate, so every referral rises.
#[test]
fn tail_coupling_starts_di_by_hand() {
    let tables = synthetic_tables();
    let comparator = synthetic_comparator();
    let plain = capacitance(&tables, &comparator, &typical(), &Wiring::NONE).unwrap();
    let caps = |tail_ff: f64| Capacitance {
        di_ff: 10.0 * plain.di_ff + 10.0,
        di_diff_ff: 10.0 * plain.di_diff_ff + 10.0,
        di_tail_ff: tail_ff,
        out_ff: 10.0 * plain.out_ff,
        out_diff_ff: 10.0 * plain.out_diff_ff,
    };
    let window = |caps: &Capacitance| decision_window(&tables, &comparator, &typical(), caps);

    let none = window(&caps(0.0)).unwrap();
    assert_eq!(none.start_di_v, 0.0);

    let (vdd, vcm) = (1.2, 0.6);
    let tail_at_zero = ((0.5_f64 / 64.0).ln() + VGS_P * (vdd + vcm) + VDS_P * vdd) / (VGS_P + 2.0 * VDS_P);
    let slope = VDS_P / (VGS_P + 2.0 * VDS_P);
    let coupled = caps(10.0);
    let expected = 10.0 * (tail_at_zero - vcm) / (coupled.di_ff - 10.0 * slope);
    let started = window(&coupled).unwrap();
    println!("start {:.4} V, by hand {expected:.4} V", started.start_di_v);
    assert!(close(started.start_di_v, expected, 0.01), "{} against {expected}", started.start_di_v);

    let before = window_referrals(&none.steps).unwrap();
    let after = window_referrals(&started.steps).unwrap();
    assert!(after.switch > before.switch && after.latch_n > before.latch_n, "{after:?} against {before:?}");
}

// The coupling to the tail is part of di's capacitance, so it may reach all of it and
// no more.
#[test]
fn tail_coupling_just_inside_and_past_its_limits() {
    let tables = synthetic_tables();
    let comparator = synthetic_comparator();
    let plain = capacitance(&tables, &comparator, &typical(), &Wiring::NONE).unwrap();
    let base = Capacitance {
        di_ff: 10.0 * plain.di_ff,
        di_diff_ff: 10.0 * plain.di_diff_ff,
        di_tail_ff: 0.0,
        out_ff: 10.0 * plain.out_ff,
        out_diff_ff: 10.0 * plain.out_diff_ff,
    };
    let window = |tail_ff: f64| {
        decision_window(&tables, &comparator, &typical(), &Capacitance { di_tail_ff: tail_ff, ..base })
    };
    assert!(window(base.di_ff).is_ok());
    for tail_ff in [base.di_ff * 1.001, -0.001, f64::NAN] {
        let error = window(tail_ff).err().unwrap_or_else(|| panic!("{tail_ff} fF was taken"));
        assert!(matches!(error, OffsetError::Window(_)), "{error}");
        assert!(error.to_string().contains("to the tail"), "{error}");
    }
}

// Wiring on on and op slows their regeneration, so the latch terms grow.
#[test]
fn wiring_raises_the_latch_terms() {
    let tables = synthetic_tables();
    let comparator = synthetic_comparator();
    let matching = synthetic_matching();
    let plain = breakdown_with(&tables, &comparator, &matching, &typical()).unwrap();
    let wiring = Wiring { di_ff: 0.0, di_pair_ff: 0.0, di_tail_ff: 0.0, out_ff: 4.0, out_pair_ff: 2.0 };
    let wired = breakdown_wired(&tables, &comparator, &matching, &typical(), &wiring).unwrap();
    println!("{plain}\n{wired}");
    assert!(wired.latch_n.referred_mv > plain.latch_n.referred_mv);
    assert!(wired.operating.capacitance.out_diff_ff > plain.operating.capacitance.out_diff_ff);
}

// With one input finger the tail node rises above VDD - 50 mV, where the tables stop and the
// tail current is taken as proportional to VSD. The two currents must still balance there.
#[test]
fn tail_in_deep_triode_balances_by_hand() {
    let mut comparator = synthetic_comparator();
    comparator.input_p = device(4.0, 0.5, 1);
    let result =
        breakdown_with(&synthetic_tables(), &comparator, &synthetic_matching(), &typical()).unwrap();
    let (vdd, vcm) = (1.2, 0.6);
    let op = &result.operating;
    let node = op.tail_v;
    assert!(node > vdd - 0.05 && node < vdd, "{node}");

    let di = op.peak_di_v / 2.0;
    let tail = 0.5 * I0_P_A_UM * (VGS_P * vdd + VDS_P * 0.05).exp() * (vdd - node) / 0.05;
    let inputs = 2.0 * 4.0 * I0_P_A_UM * (VGS_P * (node - vcm) + VDS_P * (node - di)).exp();
    assert!(close(tail, inputs, 1e-9), "tail {tail} A against inputs {inputs} A");
    assert!(close(op.input_gm_id, gm_id_p(node - vcm), 1e-9));
}

// ------------------------------------------------------------------------------
// Inverse
// ------------------------------------------------------------------------------

#[test]
fn input_width_round_trips_on_hand_tables() {
    let tables = synthetic_tables();
    for w_um in [2.5, 7.0, 31.0] {
        let target = synthetic_total(w_um);
        let found = input_width_with(
            &tables,
            &synthetic_comparator(),
            &synthetic_matching(),
            &typical(),
            target,
            0.5,
            8,
        )
        .unwrap();
        assert!(close(found, w_um, 1e-9), "{target} mV gave {found} um, not {w_um} um");
    }
}

#[test]
fn input_width_just_inside_and_past_each_end() {
    let tables = synthetic_tables();
    let solve = |target: f64| {
        input_width_with(
            &tables,
            &synthetic_comparator(),
            &synthetic_matching(),
            &typical(),
            target,
            0.5,
            8,
        )
    };

    let narrow = synthetic_total(MIN_INPUT_FINGER_W_UM);
    let found = solve(narrow * 0.999).unwrap();
    assert!(found > MIN_INPUT_FINGER_W_UM && found < 1.01 * MIN_INPUT_FINGER_W_UM, "{found}");
    let error = solve(narrow * 1.001).expect_err("a target met below 1.68 um is out of reach");
    assert!(matches!(error, OffsetError::Target(_)), "{error}");
    assert!(error.to_string().contains("out of reach"), "{error}");
    assert!(error.to_string().contains("1.68 um"), "{error}");

    let wide = synthetic_total(MAX_INPUT_FINGER_W_UM);
    let found = solve(wide * 1.001).unwrap();
    assert!(found < MAX_INPUT_FINGER_W_UM && found > 0.95 * MAX_INPUT_FINGER_W_UM, "{found}");
    let error = solve(wide * 0.999).expect_err("a target below the widest finger is out of reach");
    assert!(error.to_string().contains("out of reach"), "{error}");

    for target in [0.0, -1.0, f64::NAN] {
        assert!(matches!(solve(target), Err(OffsetError::Target(_))), "{target}");
    }
}

// ------------------------------------------------------------------------------
// Bad inputs
// ------------------------------------------------------------------------------

#[test]
fn bad_conditions_and_devices_fail() {
    let tables = synthetic_tables();
    let matching = synthetic_matching();
    let comparator = synthetic_comparator();
    let at = |corner, vdd_v, temp_c| Condition { corner, vdd_v, temp_c };

    let error = breakdown_with(&tables, &comparator, &matching, &at("tt", 1.2, 30.0)).unwrap_err();
    assert!(error.to_string().contains("not a swept value"), "{error}");
    let error = breakdown_with(&tables, &comparator, &matching, &at("tt", 0.0, 27.0)).unwrap_err();
    assert!(matches!(error, OffsetError::Condition(_)), "{error}");
    let error = breakdown_with(&tables, &comparator, &matching, &at("ss", 1.2, 27.0)).unwrap_err();
    assert!(error.to_string().contains("corner"), "{error}");

    let mut broken = comparator.clone();
    broken.latch_n.fingers = 0;
    let error = breakdown_with(&tables, &broken, &matching, &typical()).unwrap_err();
    assert!(error.to_string().starts_with("comparator.latch_n: fingers"), "{error}");
    let mut broken = comparator.clone();
    broken.input_p.w_um = f64::NAN;
    let error = breakdown_with(&tables, &broken, &matching, &typical()).unwrap_err();
    assert!(error.to_string().starts_with("comparator.input_p: w_um"), "{error}");

    // A length the tables do not hold
    let mut broken = comparator;
    broken.switch_p.l_um = 0.35;
    let error = breakdown_with(&tables, &broken, &matching, &typical()).unwrap_err();
    assert!(error.to_string().contains("length"), "{error}");

    // Missing tables of a corner
    let error =
        breakdown(&kd1s(), &matching, &case("gmid_small"), &at("ss", 1.2, 27.0)).unwrap_err();
    assert!(matches!(error, OffsetError::Table(_)), "{error}");
}

// ------------------------------------------------------------------------------
// Matching constants
// ------------------------------------------------------------------------------

#[test]
fn committed_constants_read() {
    let matching = constants();
    assert!(matching.pfet.avt_mv_um > matching.nfet.avt_mv_um);
    assert!(matching.pfet.abeta_pct_um > 0.0 && matching.nfet.abeta_pct_um > 0.0);
    assert!(matching.pfet.rho.abs() <= 1.0 && matching.nfet.rho.abs() <= 1.0);
}

#[test]
fn missing_matching_file_fails() {
    let error = read_matching(&case("matching_none.txt")).unwrap_err();
    assert!(matches!(error, OffsetError::Read { .. }), "{error}");
    assert!(error.to_string().contains("matching_none.txt"), "{error}");
    assert!(error.to_string().contains("make matching"), "{error}");
}

#[test]
fn garbled_matching_files_fail() {
    for (name, says) in [
        ("matching_garbled.txt", "avt_pfet_mv_um is not a number"),
        ("matching_no_rho.txt", "no rho_pfet line"),
        ("matching_truncated.txt", "no avt_pfet_mv_um line"),
        ("matching_failed_run.txt", "no avt_nfet_mv_um line"),
    ] {
        let error = read_matching(&case(name)).expect_err(name);
        assert!(matches!(error, OffsetError::Matching { .. }), "{name}: {error}");
        let text = error.to_string();
        assert!(text.starts_with(&case(name).display().to_string()), "{text}");
        assert!(text.contains(says), "{name}: {text}");
    }
}

#[test]
fn constants_out_of_range_fail() {
    let good = std::fs::read_to_string(root().join("designs/matching_tt_mm.txt")).unwrap();
    for (line, says) in [
        ("avt_nfet_mv_um = -7.1", "avt_nfet_mv_um = -7.1 mV um is outside 0.5 to 50 mV um"),
        ("avt_nfet_mv_um = 0", "avt_nfet_mv_um = 0 mV um is outside 0.5 to 50 mV um"),
        ("abeta_pfet_pct_um = -2.3", "abeta_pfet_pct_um = -2.3 % um is outside 0 to 10 % um"),
        ("rho_pfet = 1.2", "not a correlation"),
        ("rho_nfet = -1.01", "not a correlation"),
        ("avt_pfet_mv_um = nan", "not a number"),
    ] {
        // The reader takes the last line of a name, so an appended line overrides.
        let text = format!("{good}{line}\n");
        let error = parse_matching("edited", &text).expect_err(line);
        assert!(error.to_string().contains(says), "{line}: {error}");
    }
}

#[test]
fn constants_at_and_past_their_bounds() {
    let good = std::fs::read_to_string(root().join("designs/matching_tt_mm.txt")).unwrap();
    for device in ["nfet", "pfet"] {
        let avt = format!("avt_{device}_mv_um");
        let abeta = format!("abeta_{device}_pct_um");
        let rho = format!("rho_{device}");
        for (name, value) in [(&avt, "0.5"), (&avt, "50"), (&abeta, "0"), (&abeta, "10"), (&rho, "-1"), (&rho, "1")] {
            let text = format!("{good}{name} = {value}\n");
            let matching = parse_matching("edited", &text).unwrap_or_else(|error| panic!("{name} = {value}: {error}"));
            let pelgrom = if device == "nfet" { matching.nfet } else { matching.pfet };
            let read = [pelgrom.avt_mv_um, pelgrom.abeta_pct_um, pelgrom.rho];
            assert!(read.contains(&value.parse::<f64>().unwrap()), "{name} = {value}: {pelgrom:?}");
        }
        for (name, value, says) in [
            (&avt, "0.49", "0.49 mV um is outside 0.5 to 50 mV um"),
            (&avt, "50.01", "50.01 mV um is outside 0.5 to 50 mV um"),
            (&avt, "1e6", "1e6 mV um is outside 0.5 to 50 mV um"),
            (&avt, "1e300", "1e300 mV um is outside 0.5 to 50 mV um"),
            (&abeta, "-0.01", "-0.01 % um is outside 0 to 10 % um"),
            (&abeta, "10.01", "10.01 % um is outside 0 to 10 % um"),
            (&abeta, "1e300", "1e300 % um is outside 0 to 10 % um"),
            (&rho, "1e300", "1e300 is not a correlation (-1 to 1)"),
            (&avt, "x", "is not a number"),
        ] {
            let text = format!("{good}{name} = {value}\n");
            let error = parse_matching("edited", &text).expect_err(&format!("{name} = {value}")).to_string();
            assert!(error.contains(&format!("{name} = {value}")) || says == "is not a number", "{error}");
            assert!(error.contains(says), "{name} = {value}: expected `{says}`: {error}");
            assert!(error.chars().count() < 160, "{error}");
        }
    }

    // The committed constants lie well inside.
    let matching = constants();
    for pelgrom in [matching.nfet, matching.pfet] {
        assert!((0.5..=50.0).contains(&pelgrom.avt_mv_um) && (0.0..=10.0).contains(&pelgrom.abeta_pct_um));
    }
}

// Every command that reads the constants refuses a pfet A_VT of 10^6 mV um and writes nothing.
#[test]
fn commands_refuse_a_constant_past_its_bound() {
    let matching = "tests/cases/matching_avt_pfet_1e6.txt";
    let says = "matching_avt_pfet_1e6.txt: avt_pfet_mv_um = 1e6 mV um is outside 0.5 to 50 mV um";
    let out = scratch("sizing_offset_matching", "size").join("out");
    let out_text = out.display().to_string();
    for args in [
        vec!["predict", "--sizing", "tests/cases/sizing_k8.toml", "--matching", matching],
        vec!["size", "--matching", matching, "--out", &out_text],
    ] {
        let output = cotilo(&args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{}: {stderr}", args[0]);
        assert!(stderr.contains(says), "{}: {stderr}", args[0]);
        assert!(output.stdout.is_empty(), "{}: {}", args[0], String::from_utf8_lossy(&output.stdout));
    }
    assert!(!out.exists(), "size left {}", out.display());
}

// The kit draws VT only, as sw_mm_vth0 / sqrt(W L) for each device, so the pair constant
// of both sets must agree with sqrt(2) times it within three standard errors of a sigma
// from 200 pairs (5 % each).
#[test]
fn constants_agree_with_the_kit_coefficient() {
    let text = std::fs::read_to_string(root().join("designs/matching_tt_mm.txt")).unwrap();
    let value = |name: &str| figure(&text, name).unwrap();
    let pairs = value("pairs");
    let standard_error = 1.0 / (2.0 * (pairs - 1.0)).sqrt();
    for device in ["nfet", "pfet"] {
        let kit = value(&format!("avt_{device}_kit_mv_um"));
        for set in ["", "_small"] {
            let measured = value(&format!("avt_{device}{set}_mv_um"));
            println!("{device}{set}: {measured} mV um, kit {kit} mV um");
            let within = close(measured, kit, 3.0 * standard_error);
            assert!(within, "{device}{set}: {measured} against {kit}");
        }
        // The model's VTH moves exactly with the drawn shift
        assert!(value(&format!("vth_draw_{device}_uv")) < 100.0);
    }
}

// At the deck's own bias, VT and beta terms combined with their correlation must give the
// sigma of dVGS at equal current that the same pairs show.
#[test]
fn terms_combine_to_the_measured_gate_sigma() {
    let text = std::fs::read_to_string(root().join("designs/matching_tt_mm.txt")).unwrap();
    let value = |name: &str| figure(&text, name).unwrap();
    for device in ["nfet", "pfet"] {
        let combined = input_pair_mv(
            value(&format!("avt_{device}_mv_um")),
            value(&format!("abeta_{device}_pct_um")),
            value(&format!("rho_{device}")),
            value(&format!("gm_id_{device}")),
        );
        let measured = value(&format!("avgs_{device}_mv_um"));
        assert!(close(combined, measured, 0.01), "{device}: {combined} against {measured}");
    }
}

// ------------------------------------------------------------------------------
// Built comparator
// ------------------------------------------------------------------------------

// The earlier cell of the recorded Monte Carlo, at 4.5 um: four switch fingers, the latch
// nfet at L = 1 um, and output inverters whose gates load on and op as a NAND input of these
// sizes does
fn earlier() -> Comparator {
    let mut comparator = kd1s();
    comparator.clock_n = device(1.0, 0.15, 1);
    comparator.switch_p = device(2.0, 0.35, 4);
    comparator.latch_n = device(2.0, 1.0, 1);
    comparator.nand_n = device(1.0, 0.15, 1);
    comparator.nand_p = device(1.0, 0.35, 1);
    comparator
}

#[test]
fn prediction_at_tt_against_recorded_monte_carlo() {
    let result = breakdown(&earlier(), &constants(), &built_tables(), &typical())
        .unwrap_or_else(|error| panic!("{error}; run `make tables` first"));
    let error = result.total_mv / RECORDED_SIGMA_MV - 1.0;
    let predicted = result.total_mv;
    println!("{result}");
    println!("predicted {predicted:.3} mV, recorded {RECORDED_SIGMA_MV} mV ({:+.1} %)", 1e2 * error);
    assert!(error.abs() <= PROOF_TOLERANCE, "{predicted:.3} mV against {RECORDED_SIGMA_MV} mV");
}

#[test]
fn every_corner_of_the_specification_has_a_breakdown() {
    let matching = constants();
    for (corner, vdd_v, temp_c) in [
        ("tt", 1.2, 27.0),
        ("ss", 1.0, -40.0),
        ("ss", 1.0, 125.0),
        ("ff", 1.4, -40.0),
    ] {
        let at = Condition { corner, vdd_v, temp_c };
        let result = breakdown(&kd1s(), &matching, &built_tables(), &at)
            .unwrap_or_else(|error| panic!("{at}: {error}"));
        println!("{at}\n{result}\n");
        assert!(result.total_mv.is_finite() && result.total_mv > result.input.referred_mv);
        assert!(result.gain > 1.0, "{at}: gain {}", result.gain);
    }
}

#[test]
fn kd1s_input_width_round_trips() {
    let matching = constants();
    let comparator = kd1s();
    let input = comparator.input_p;
    let solve = |target: f64| {
        let tables = built_tables();
        input_width(&comparator, &matching, &tables, &typical(), target, input.l_um, input.fingers)
            .unwrap()
    };
    let target = breakdown(&comparator, &matching, &built_tables(), &typical()).unwrap().total_mv;
    let found = solve(target);
    assert!(close(found, input.w_um, 1e-6), "{target} mV gave {found} um");

    // Halving the sigma needs more than four times the area, because the latch terms
    // shrink only as the gain rises
    let found = solve(target / 2.0);
    let mut wider = comparator.clone();
    wider.input_p.w_um = found;
    let total = breakdown(&wider, &matching, &built_tables(), &typical()).unwrap().total_mv;
    println!("{:.3} mV needs {found:.2} um fingers", target / 2.0);
    assert!(close(total, target / 2.0, 1e-6), "{total}");
    assert!(found > 4.0 * input.w_um, "{found}");
}

// ------------------------------------------------------------------------------
// Referral against planted thresholds
// ------------------------------------------------------------------------------
// A source in series with a gate shifts that device's threshold. No mismatch models are
// loaded, so the offset bench reads back the planted shift referred to the input.

const BENCH: &str = include_str!("../benches/offset.sp");
const PLANTED_MV: f64 = 20.0;

// Moves the gate of every instance whose name starts with `prefix` to a new net, which
// `source` ties to the old one.
fn planted(name: &str, prefix: &str, gate: &str, source: &str) -> f64 {
    let mut cells = String::new();
    for line in comparator_core().lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.first().is_some_and(|field| field.starts_with(prefix)) {
            assert_eq!(fields[2], gate, "{line}");
            let mut moved = fields.clone();
            moved[2] = "planted";
            cells.push_str(&moved.join(" "));
        } else if line.starts_with(".ends kd1s_core") {
            cells.push_str(&format!("{source}\n{line}"));
        } else {
            cells.push_str(line);
        }
        cells.push('\n');
    }
    assert!(cells.contains("planted"), "no instance starts with {prefix}");
    cells.push_str(
        ".subckt kd1s_comp CK VINT VCM D VDD VSS\n\
         XCORE CK VINT VCM D VDD VSS kd1s_core\n\
         .ends kd1s_comp\n",
    );
    let dir = scratch("offset_referral", name);
    let log = run(&dir, &deck(BENCH, &cells));
    let vos =
        figure(&log, "vos_mv").unwrap_or_else(|error| panic!("{error}; see {}", dir.display()));
    vos.abs() / PLANTED_MV
}

// A pfet's |VT| rises when its gate is raised, an nfet's VT when its gate is lowered.
fn pfet_source(gate: &str) -> String {
    format!("VPLANT planted {gate} dc {PLANTED_MV}m")
}

fn nfet_source(gate: &str) -> String {
    format!("VPLANT {gate} planted dc {PLANTED_MV}m")
}

fn model_at_tt() -> offset::Breakdown {
    breakdown(&committed(), &constants(), &built_tables(), &typical()).unwrap()
}

#[test]
fn input_threshold_refers_one_to_one() {
    let referral = planted("input", "XINP_", "VINT", &pfet_source("VINT"));
    assert!(close(referral, 1.0, 0.05), "{referral}");
}

// The gain of the integrating stage is the model's referral of the switches.
#[test]
fn switch_referral_against_planted_threshold() {
    let model = 1.0 / model_at_tt().gain;
    let referral = planted("switch", "XSW1_", "di1", &pfet_source("di1"));
    println!("switch_p: model {model:.4}, planted {referral:.4}");
    assert!(close(model, referral, 0.15), "model {model} against planted {referral}");
}

// The latch pairs referred to the input, against a threshold planted on one device
#[test]
fn latch_referrals_from_planted_thresholds() {
    let model = model_at_tt();
    let latch_n = planted("latch_n", "XLN1", "op", &nfet_source("op"));
    let latch_p = planted("latch_p", "XLP1", "op", &pfet_source("op"));
    let model_n = model.latch_n.weight / model.gain;
    let model_p = model.latch_p.weight / model.gain;
    println!("latch_n: model {model_n:.4}, planted {latch_n:.4}");
    println!("latch_p: model {model_p:.4}, planted {latch_p:.4}");
    judge(
        "offset_latch_n_referral",
        close(model_n, latch_n, 0.25),
        &format!("model {model_n:.4} against planted {latch_n:.4}"),
    );
    // latch_p conducts little until on and op have fallen, so both are small.
    assert!((model_p - latch_p).abs() < 0.05, "model {model_p} against planted {latch_p}");
}

// ------------------------------------------------------------------------------
// Regeneration of the constants
// ------------------------------------------------------------------------------

// About a minute and 1 GB of ngspice
#[test]
fn committed_constants_are_what_the_deck_prints() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let committed = std::fs::read_to_string(root.join("designs/matching_tt_mm.txt")).unwrap();
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let bench = std::fs::read_to_string(root.join("benches/matching.sp")).unwrap();
    let mut lines = bench.lines();
    let title = lines.next().unwrap();
    let body: Vec<&str> = lines.collect();
    let text = format!(
        "{title}\n.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm\n{}\n.end\n",
        body.join("\n")
    );
    let dir = scratch("matching", "fresh");
    let log = run(&dir, &text);
    for line in committed.lines().filter(|line| !line.starts_with('#')) {
        let name = line.split(" = ").next().unwrap();
        assert_eq!(figure(&log, name).unwrap(), figure(&committed, name).unwrap(), "{name}");
    }
}
