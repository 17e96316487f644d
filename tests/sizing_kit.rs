// ==============================================================================
// sizing_kit.rs  Sizing on the kit's tables against ngspice
// ==============================================================================
// These tests read build/gmid, which `make tables` writes before `cargo test` runs in
// `make test`. A missing table fails the test.

#[allow(dead_code)]
mod common;

use std::fmt::Write as _;
use std::path::PathBuf;
use std::process::Command;

use cotilo::design::Device;
use cotilo::gmid::{resistor, table, Bias};
use cotilo::sizing::plan::Sizing;
use cotilo::sizing::vco::{Condition, Solution, Stage};

use common::figure;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn tables() -> PathBuf {
    root().join("build/gmid")
}

fn models() -> String {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    format!("{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice")
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("sizing_kit", name)
}

// ------------------------------------------------------------------------------
// V-to-I stage against an ngspice operating point
// ------------------------------------------------------------------------------

// The stage of the built-in design, and a stage with a long resistor and a short, wide
// follower that reaches the follower's triode region near Vctl = VDD
fn sized_stage() -> (Device, Device, f64) {
    (Device { w_um: 5.0, l_um: 0.9, fingers: 1 }, Device { w_um: 2.0, l_um: 1.0, fingers: 1 }, 5.0)
}

fn triode_stage() -> (Device, Device, f64) {
    (Device { w_um: 5.0, l_um: 0.5, fingers: 4 }, Device { w_um: 2.0, l_um: 0.5, fingers: 2 }, 20.0)
}

struct Case {
    process: &'static str,
    temp_c:  f64,
    vdd_v:   f64,
    vctl_v:  f64,
    stage:   (Device, Device, f64),
}

fn cases() -> Vec<Case> {
    let case = |process, temp_c, vdd_v, vctl_v, stage| Case { process, temp_c, vdd_v, vctl_v, stage };
    vec![
        case("ss", -40.0, 1.0, 1.0, sized_stage()),
        case("ss", -40.0, 1.0, 1.0, triode_stage()),
        case("ss", -40.0, 1.0, 0.8, triode_stage()),
        case("ff", 125.0, 1.0, 0.3, sized_stage()),
        case("ff", -40.0, 1.4, 1.4, sized_stage()),
        case("tt", 27.0, 1.2, 0.7, sized_stage()),
        case("tt", 27.0, 1.2, 1.2, sized_stage()),
        case("tt", 27.0, 1.2, 1.2, triode_stage()),
    ]
}

fn solve(case: &Case) -> (Stage, Solution) {
    let (native, diode, length) = case.stage;
    let nom = resistor::open(&tables(), "nom").unwrap_or_else(|e| panic!("{e}"));
    let stage = Stage { native, diode, r_ohm: nom.ohm(0.69, length, case.temp_c).unwrap() };
    let native_table = table::open(&tables(), "nfet_03v3_nvt", case.process).unwrap();
    let diode_table = table::open(&tables(), "nfet_01v8_lvt", case.process).unwrap();
    let condition = Condition {
        native: &native_table,
        diode:  &diode_table,
        temp_c: case.temp_c,
        vdd_v:  case.vdd_v,
    };
    let solution = stage.current(&condition, case.vctl_v).unwrap();
    (stage, solution)
}

// One deck for each process corner, every case of it a copy of the stage on its own
// supply, every temperature on the one loaded circuit
fn simulate(process: &str, cases: &[(usize, &Case)]) -> Vec<(usize, f64)> {
    let mut deck = format!("* vtoi_{process}.sp  V-to-I stages at {process}\n.lib {} {process}\n", models());
    for (index, case) in cases {
        let (native, diode, length) = case.stage;
        let _ = writeln!(deck, "VDD{index} vdd{index} 0 {}", case.vdd_v);
        let _ = writeln!(deck, "VC{index} ctl{index} 0 {}", case.vctl_v);
        for finger in 0..native.fingers {
            let _ = writeln!(
                deck,
                "XN{index}_{finger} vdd{index} ctl{index} s{index} 0 sky130_fd_pr__nfet_03v3_nvt W={} L={}",
                native.w_um, native.l_um
            );
        }
        let _ = writeln!(deck, "XR{index} s{index} g{index} 0 sky130_fd_pr__res_xhigh_po w=0.69 l={length}");
        for finger in 0..diode.fingers {
            let _ = writeln!(
                deck,
                "XD{index}_{finger} g{index} g{index} 0 0 sky130_fd_pr__nfet_01v8_lvt W={} L={}",
                diode.w_um, diode.l_um
            );
        }
    }
    let mut temps: Vec<f64> = cases.iter().map(|(_, case)| case.temp_c).collect();
    temps.dedup();
    let _ = writeln!(deck, ".control\nset num_threads=1");
    for temp in &temps {
        let _ = writeln!(deck, "option temp = {temp}\nop");
        for (index, case) in cases {
            if case.temp_c == *temp {
                let _ = writeln!(deck, "let i{index} = -i(vdd{index})\nprint i{index}");
            }
        }
        let _ = writeln!(deck, "destroy all");
    }
    let _ = writeln!(deck, ".endc\n.end");

    let log = common::run(&scratch(process), &deck);
    cases
        .iter()
        .map(|(index, _)| {
            let name = format!("i{index}");
            (*index, figure(&log, &name).unwrap_or_else(|e| panic!("{process}: {e}\n{log}")))
        })
        .collect()
}

#[test]
fn stage_current_matches_an_ngspice_operating_point() {
    let cases = cases();
    let mut failures = Vec::new();
    let cases_ref = &cases;
    let simulated: Vec<(usize, f64)> = std::thread::scope(|scope| {
        let handles: Vec<_> = ["ss", "ff", "tt"]
            .into_iter()
            .map(|process| {
                scope.spawn(move || {
                    let mine: Vec<(usize, &Case)> = cases_ref
                        .iter()
                        .enumerate()
                        .filter(|(_, case)| case.process == process)
                        .collect();
                    simulate(process, &mine)
                })
            })
            .collect();
        handles.into_iter().flat_map(|handle| handle.join().expect("ngspice ran")).collect()
    });
    {
        for (index, simulated) in simulated {
            let case = &cases[index];
            let (_, solution) = solve(case);
            let error_pct = (solution.current_a / simulated - 1.0) * 100.0;
            // The follower below its saturation voltage is held by the ceiling, an
            // approximation, so it is allowed more.
            let tolerance = if solution.triode { 8.0 } else { 2.0 };
            println!(
                "{} {} C {} V Vctl {} V, stage {:?}: predicted {:.4e} A, simulated {:.4e} A, {error_pct:+.2} %{}",
                case.process, case.temp_c, case.vdd_v, case.vctl_v, case.stage.2,
                solution.current_a, simulated, if solution.triode { " (triode)" } else { "" }
            );
            if error_pct.abs() > tolerance {
                failures.push(format!("case {index}: {error_pct:+.2} %"));
            }
        }
    }
    assert!(failures.is_empty(), "{failures:?}");
    assert!(cases.iter().any(|case| solve(case).1.triode), "no case reaches the triode region");
}

// ------------------------------------------------------------------------------
// Hand check of the solution on the kit's tables
// ------------------------------------------------------------------------------

// At the solution, independent lookups of the follower (VGS = Vctl - Vs, VDS = VDD - Vs,
// VSB = Vs) and the diode (VGS = VDS = Vg) carry the current, and so does R.
fn check_by_hand(case: &Case) {
    let (stage, solution) = solve(case);
    let native = table::open(&tables(), "nfet_03v3_nvt", case.process).unwrap();
    let diode = table::open(&tables(), "nfet_01v8_lvt", case.process).unwrap();
    let source = solution.source_v;
    let gate = solution.diode_vgs_v;

    let follower = native
        .at(&Bias {
            temp_c: case.temp_c,
            l_um:   stage.native.l_um,
            vsb_v:  source,
            vgs_v:  case.vctl_v - source,
            vds_v:  case.vdd_v - source,
        })
        .unwrap()
        .id_per_w_a_um
        * stage.native.w_um
        * f64::from(stage.native.fingers);
    let foot = diode
        .at(&Bias { temp_c: case.temp_c, l_um: stage.diode.l_um, vsb_v: 0.0, vgs_v: gate, vds_v: gate })
        .unwrap()
        .id_per_w_a_um
        * stage.diode.w_um
        * f64::from(stage.diode.fingers);
    let through_r = (source - gate) / stage.r_ohm;

    for (name, current) in [("follower", follower), ("diode", foot), ("resistor", through_r)] {
        let error = (current / solution.current_a - 1.0).abs();
        assert!(error < 0.01, "{name}: {current:.4e} A against {:.4e} A", solution.current_a);
    }
}

#[test]
fn ss_cold_at_vctl_vdd_checks_by_hand() {
    check_by_hand(&Case { process: "ss", temp_c: -40.0, vdd_v: 1.0, vctl_v: 1.0, stage: sized_stage() });
}

#[test]
fn ff_hot_at_vctl_0_3_checks_by_hand() {
    check_by_hand(&Case { process: "ff", temp_c: 125.0, vdd_v: 1.0, vctl_v: 0.3, stage: sized_stage() });
}

// ------------------------------------------------------------------------------
// Resistor table against ngspice
// ------------------------------------------------------------------------------

#[test]
fn resistor_table_matches_an_ngspice_operating_point() {
    let high = resistor::open(&tables(), "high").unwrap();
    let predicted = high.ohm(0.69, 12.3, -40.0).unwrap();
    let deck = format!(
        "* res_check.sp  one resistor at the high corner\n.lib {} hh\n\
         VR a 0 0.05\nXR a 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=12.3\n\
         .control\nset num_threads=1\noption temp = -40\nop\nlet r = 0.05 / (-i(vr))\nprint r\n.endc\n.end\n",
        models()
    );
    let log = common::run(&scratch("resistor"), &deck);
    let simulated = figure(&log, "r").unwrap_or_else(|e| panic!("{e}\n{log}"));
    assert!((predicted / simulated - 1.0).abs() < 0.005, "{predicted} against {simulated}");
}

// ------------------------------------------------------------------------------
// Whole sizing
// ------------------------------------------------------------------------------

#[test]
fn size_and_predict_run_on_the_built_in_design() {
    let dir = scratch("size");
    let out = Command::new(env!("CARGO_BIN_EXE_cotilo"))
        .args(["size", "--tables", &tables().display().to_string(), "--out", &dir.display().to_string()])
        .current_dir(root())
        .output()
        .unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let sizing = Sizing::load(&dir.join("kd1s/sizing.toml")).unwrap();
    assert!(sizing.vtoi.window >= 4.0, "{:?}", sizing.vtoi);
    assert!(sizing.vtoi.high_margin > 1.0 && sizing.vtoi.low_margin > 1.0, "{:?}", sizing.vtoi);
    assert!(sizing.comparator.input_p.w_um >= 1.68, "{:?}", sizing.comparator);
    assert!((sizing.offset.sigma_mv - sizing.offset.target_sigma_mv).abs() < 0.5, "{:?}", sizing.offset);

    // the crossing of fast devices, heat and the lowest supply sets the input pair, and
    // every decision-time row lies at or below the design's ceiling
    assert_eq!(sizing.offset.at, "ff at 1 V, 125 C");
    let ceilings = cotilo::design::Design::builtin().decision_ceiling;
    for time in &sizing.margin.decision_time {
        let ceiling = ceilings[&time.condition];
        for (row, limit) in [
            (time.fall_1mv_ns, ceiling.fall_1mv_ns),
            (time.rise_1mv_ns, ceiling.rise_1mv_ns),
            (time.fall_300mv_ns, ceiling.fall_300mv_ns),
            (time.rise_300mv_ns, ceiling.rise_300mv_ns),
        ] {
            assert!(row <= limit, "{}: {row} ns above the ceiling of {limit} ns", time.condition);
        }
    }
    for file in ["kd1s/sizes.tcl", "kd1s/sizing.md"] {
        assert!(dir.join(file).is_file(), "{file} not written");
    }

    let out = Command::new(env!("CARGO_BIN_EXE_cotilo"))
        .args([
            "predict",
            "--sizing",
            &dir.join("kd1s/sizing.toml").display().to_string(),
            "--tables",
            &tables().display().to_string(),
        ])
        .current_dir(root())
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    for corner in ["| tt | 1.2 | 27 | nom |", "| ss | 1 | 125 | high |", "| ff | 1.4 | -40 | low |"] {
        assert!(stdout.contains(corner), "{corner} missing:\n{stdout}");
    }
}

#[test]
fn predict_refuses_a_missing_or_garbled_sizing_file() {
    for (file, what) in [
        ("tests/cases/sizing_no_such_file.toml", "cannot read"),
        ("tests/cases/sizing_garbled.toml", "TOML parse error"),
        ("tests/cases/sizing_missing_key.toml", "mirror_ratio"),
        ("tests/cases/sizing_no_loop_table.toml", "missing table [loop]"),
    ] {
        let out = Command::new(env!("CARGO_BIN_EXE_cotilo"))
            .args(["predict", "--sizing", file, "--tables", &tables().display().to_string()])
            .current_dir(root())
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&out.stderr);
        assert_eq!(out.status.code(), Some(1), "{file}: {stderr}");
        assert!(stderr.contains(file) && stderr.contains(what), "{file}: {stderr}");
        assert!(out.stdout.is_empty(), "{file}");
    }
}

// `cotilo size` of a design case into a fresh folder; the run must fail and make no folder
fn size_refused(name: &str) -> String {
    let out_dir = scratch(name).join("out");
    let file = format!("tests/cases/{name}");
    let out = Command::new(env!("CARGO_BIN_EXE_cotilo"))
        .args(["size", "--design", &file, "--tables", &tables().display().to_string(),
               "--out", &out_dir.display().to_string()])
        .current_dir(root())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&out.stderr).into_owned();
    assert_eq!(out.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains(&file), "{stderr}");
    assert!(out.stdout.is_empty());
    assert!(!out_dir.exists(), "{} was created", out_dir.display());
    stderr
}

#[test]
fn size_refuses_a_follower_that_leaves_no_window() {
    let stderr = size_refused("design_native_l05.toml");
    assert!(stderr.contains("no resistor length reaches the window of 4"), "{stderr}");
}

#[test]
fn size_into_a_blocked_output_writes_nothing() {
    let dir = scratch("blocked");
    std::fs::create_dir_all(dir.join("kd1s/sizes.tcl")).unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_cotilo"))
        .args(["size", "--tables", &tables().display().to_string(), "--out", &dir.display().to_string()])
        .current_dir(root())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("sizes.tcl") && stderr.contains("is a folder"), "{stderr}");
    for file in ["kd1s/sizing.toml", "kd1s/sizing.md"] {
        assert!(!dir.join(file).exists(), "{file} was written");
    }
    let left: Vec<_> = std::fs::read_dir(dir.join("kd1s")).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(left.len(), 1, "{left:?}");
}

#[test]
fn size_refuses_a_ring_load_that_no_mirror_can_drive() {
    let stderr = size_refused("design_load_1e12.toml");
    assert!(stderr.contains("mirror ratio") && !stderr.contains("4294967295"), "{stderr}");
}
