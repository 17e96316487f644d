// ==============================================================================
// gmid_tables.rs  Built tables against direct ngspice operating points
// ==============================================================================
// These tests read build/gmid, which `make tables` writes before `cargo test` runs in
// `make test`. A missing table fails the test.

#[allow(dead_code, unused_imports)]
mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use cotilo::gmid::check;
use cotilo::gmid::sweep;
use cotilo::gmid::table::{self, Bias, Point};
use cotilo::gmid::{Grid, CORNERS};

const TOLERANCE_PCT: f64 = 2.0;

fn tables() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("build/gmid")
}

fn open(device: &str, corner: &str) -> table::Table {
    table::open(&tables(), device, corner)
        .unwrap_or_else(|error| panic!("{error}; run `make tables` first"))
}

// One .lib line in the deck, one circuit parsed in the log, and every sweep on it.
#[test]
fn models_load_once_per_corner() {
    let grid = Grid::builtin();
    let sweeps = grid.sweep.temps_c.len() * grid.sweep.vsb_v.len();
    for corner in CORNERS {
        let folder = tables().join("run").join(corner);
        let deck = std::fs::read_to_string(folder.join(format!("gmid_{corner}.sp")))
            .unwrap_or_else(|error| panic!("{corner}: no deck ({error}); run `make tables`"));
        let log = std::fs::read_to_string(folder.join("ngspice.log")).unwrap();
        let libs = deck.lines().filter(|line| line.starts_with(".lib ")).count();
        let circuits = log.lines().filter(|line| line.starts_with("Circuit: ")).count();
        let analyses = log.lines().filter(|line| line.starts_with("Doing analysis at TEMP")).count();
        assert_eq!((libs, circuits, analyses), (1, 1, sweeps), "{corner}");
    }
}

// ------------------------------------------------------------------------------
// Cross-check
// ------------------------------------------------------------------------------

// Every case lies between grid nodes in VGS, VDS and VSB, so the interpolation is tried. A
// case that misses the tolerance stays in as a listed miss of tests/misses.txt.
struct Case {
    name:   &'static str,
    device: &'static str,
    corner: &'static str,
    bias:   Bias,
}

fn cross_check(case: &Case) {
    let Case { name, device, corner, bias } = case;
    let table = open(device, corner);
    let point = table.at(bias).unwrap();

    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let models = sweep::models_path(Path::new(&pdk_root), "sky130A");
    let dir = common::scratch("gmid_direct", name);
    std::fs::write(dir.join("direct.sp"), check::deck(&models, corner, device, table.w_um, bias))
        .unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "direct.sp"])
        .current_dir(&dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    std::fs::write(dir.join("direct.out"), &log).unwrap();
    assert!(output.status.success(), "ngspice failed, see {}", dir.display());
    let direct = check::parse(&log).unwrap_or_else(|error| panic!("{error}; see {}", dir.display()));

    let checks = check::compare(&point, table.w_um, &direct);
    for agreement in &checks {
        println!("{name}: {agreement}");
    }
    let misses: Vec<String> = checks
        .iter()
        .filter(|agreement| !agreement.within(TOLERANCE_PCT))
        .map(|agreement| format!("{} off by {:.2} %", agreement.quantity, agreement.error_pct))
        .collect();
    common::judge(name, misses.is_empty(), &misses.join("; "));

    // The same comparison must refuse a threshold of the wrong sign and a gm off by two.
    assert_eq!(checks.len(), 6);
    let flipped = Point { vth_v: -point.vth_v, ..point };
    assert!(!check::compare(&flipped, table.w_um, &direct)[2].within(TOLERANCE_PCT));
    for factor in [2.0, 0.5] {
        let scaled = Point { gm_id_per_v: factor * point.gm_id_per_v, ..point };
        assert!(!check::compare(&scaled, table.w_um, &direct)[1].within(TOLERANCE_PCT));
    }
}

fn bias(temp_c: f64, l_um: f64, vsb_v: f64, vgs_v: f64, vds_v: f64) -> Bias {
    Bias { temp_c, l_um, vsb_v, vgs_v, vds_v }
}

// tt at 27 C
#[test]
fn nfet_lookup_agrees_with_ngspice() {
    cross_check(&Case {
        name:   "gmid_nfet_01v8_lvt_tt_27_l05",
        device: "nfet_01v8_lvt",
        corner: "tt",
        bias:   bias(27.0, 0.5, 0.1, 0.55, 0.625),
    });
}

#[test]
fn pfet_lookup_agrees_with_ngspice() {
    cross_check(&Case {
        name:   "gmid_pfet_01v8_lvt_tt_27_l05",
        device: "pfet_01v8_lvt",
        corner: "tt",
        bias:   bias(27.0, 0.5, 0.1, 0.55, 0.625),
    });
}

#[test]
fn native_lookup_agrees_with_ngspice() {
    cross_check(&Case {
        name:   "gmid_nfet_03v3_nvt_tt_27_l05",
        device: "nfet_03v3_nvt",
        corner: "tt",
        bias:   bias(27.0, 0.5, 0.5, 0.05, 0.625),
    });
}

#[test]
fn short_pfet_lookup_agrees_with_ngspice() {
    cross_check(&Case {
        name:   "gmid_pfet_01v8_lvt_tt_27_l035",
        device: "pfet_01v8_lvt",
        corner: "tt",
        bias:   bias(27.0, 0.35, 0.1, 0.55, 0.625),
    });
}

// At this current the source and drain resistances of the kit's subcircuit lower the
// terminal gm by more than the tolerance, so the case is a listed miss.
#[test]
fn short_pfet_lookup_in_strong_inversion() {
    cross_check(&Case {
        name:   "gmid_pfet_01v8_lvt_tt_27_l035_strong",
        device: "pfet_01v8_lvt",
        corner: "tt",
        bias:   bias(27.0, 0.35, 0.1, 0.95, 0.625),
    });
}

// Other corners and temperatures
#[test]
fn nfet_lookup_agrees_with_ngspice_at_ss_cold() {
    cross_check(&Case {
        name:   "gmid_nfet_01v8_lvt_ss_m40_l05",
        device: "nfet_01v8_lvt",
        corner: "ss",
        bias:   bias(-40.0, 0.5, 0.1, 0.65, 0.625),
    });
}

#[test]
fn pfet_lookup_agrees_with_ngspice_at_ff_hot() {
    cross_check(&Case {
        name:   "gmid_pfet_01v8_lvt_ff_125_l05",
        device: "pfet_01v8_lvt",
        corner: "ff",
        bias:   bias(125.0, 0.5, 0.1, 0.55, 0.625),
    });
}

#[test]
fn native_lookup_agrees_with_ngspice_at_fs_cold() {
    cross_check(&Case {
        name:   "gmid_nfet_03v3_nvt_fs_m40_l07",
        device: "nfet_03v3_nvt",
        corner: "fs",
        bias:   bias(-40.0, 0.7, 0.5, 0.35, 0.625),
    });
}

// ------------------------------------------------------------------------------
// Statements of the tables' document
// ------------------------------------------------------------------------------

fn vth(device: &str, corner: &str, temp_c: f64, l_um: f64, vds_v: f64, vgs_v: f64) -> f64 {
    let bias = Bias { temp_c, l_um, vsb_v: 0.0, vgs_v, vds_v };
    open(device, corner).at(&bias).unwrap().vth_v
}

fn id_per_w(device: &str, corner: &str) -> f64 {
    let bias = Bias { temp_c: 27.0, l_um: 0.5, vsb_v: 0.0, vgs_v: 0.8, vds_v: 0.8 };
    open(device, corner).at(&bias).unwrap().id_per_w_a_um
}

// The native threshold changes sign with the model bin and the temperature ("gm/ID tables",
// section 3).
#[test]
fn native_threshold_changes_sign_with_length_and_temperature() {
    let native = "nfet_03v3_nvt";
    assert!((vth(native, "tt", 27.0, 0.9, 0.05, 0.0) - 0.036).abs() < 0.002);
    assert!((vth(native, "fs", -40.0, 0.7, 0.05, 0.0) - 0.161).abs() < 0.002);
    for (corner, temp_c) in [("tt", -40.0), ("tt", 27.0), ("tt", 125.0), ("fs", -40.0), ("sf", 125.0)] {
        assert!(vth(native, corner, temp_c, 0.5, 0.05, 0.0) < 0.0, "{corner} {temp_c} C");
    }
    for corner in ["tt", "fs", "sf"] {
        assert!(vth(native, corner, 125.0, 0.9, 0.05, 0.0) < 0.0, "{corner}");
        assert!(vth(native, corner, -40.0, 0.9, 0.05, 0.0) > 0.0, "{corner}");
    }
}

// By its parameters the sf section holds a faster nfet than ff and a slower pfet than ss
// ("gm/ID tables", section 1).
#[test]
fn sf_section_holds_the_fastest_nfet_and_the_slowest_pfet() {
    let nfet = "nfet_01v8_lvt";
    let pfet = "pfet_01v8_lvt";
    assert!(id_per_w(nfet, "sf") > id_per_w(nfet, "ff"));
    assert!(id_per_w(pfet, "sf") < id_per_w(pfet, "ss"));
    assert!(id_per_w(nfet, "fs") < id_per_w(nfet, "ss"));
    assert!(id_per_w(pfet, "fs") > id_per_w(pfet, "ff"));
    assert!((id_per_w(nfet, "sf") * 1e6 - 25.98).abs() < 0.05);
    assert!((id_per_w(pfet, "sf") * 1e6 - 4.58).abs() < 0.05);
}
