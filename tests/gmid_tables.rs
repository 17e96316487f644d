// ==============================================================================
// gmid_tables.rs  Built tables against direct ngspice operating points
// ==============================================================================
// These tests read build/gmid, which `make tables` writes before `cargo test` runs in
// `make test`. A missing table fails the test.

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

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("gmid_direct").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// ------------------------------------------------------------------------------
// Coverage and model loading
// ------------------------------------------------------------------------------

#[test]
fn every_corner_and_temperature_is_tabled() {
    let grid = Grid::builtin();
    for corner in CORNERS {
        for device in &grid.devices {
            let table = open(&device.name, corner);
            assert_eq!(table.axes.temps_c, vec![-40.0, 27.0, 125.0], "{}", table.file);
            assert_eq!(table.axes.lengths_um, device.lengths_um, "{}", table.file);
            assert_eq!(table.axes.vgs_v, grid.vgs_values(device), "{}", table.file);
        }
    }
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

// Each bias lies between grid nodes in VGS, VDS and VSB, so the interpolation is tried.
fn cross_check(device: &str, bias: Bias) {
    let table = open(device, "tt");
    let point = table.at(&bias).unwrap();

    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let models = sweep::models_path(Path::new(&pdk_root), "sky130A");
    let dir = scratch(device);
    std::fs::write(dir.join("direct.sp"), check::deck(&models, "tt", device, table.w_um, &bias))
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
        println!("{device}: {agreement}");
    }
    for agreement in &checks {
        assert!(agreement.within(TOLERANCE_PCT), "{device}: {agreement}");
    }

    // The same comparison must refuse a threshold of the wrong sign and a gm off by two.
    assert_eq!(checks.len(), 6);
    let flipped = Point { vth_v: -point.vth_v, ..point };
    assert!(!check::compare(&flipped, table.w_um, &direct)[2].within(TOLERANCE_PCT));
    for factor in [2.0, 0.5] {
        let scaled = Point { gm_id_per_v: factor * point.gm_id_per_v, ..point };
        assert!(!check::compare(&scaled, table.w_um, &direct)[1].within(TOLERANCE_PCT));
    }
}

#[test]
fn nfet_lookup_agrees_with_ngspice() {
    cross_check(
        "nfet_01v8_lvt",
        Bias { temp_c: 27.0, l_um: 0.5, vsb_v: 0.1, vgs_v: 0.55, vds_v: 0.625 },
    );
}

#[test]
fn pfet_lookup_agrees_with_ngspice() {
    cross_check(
        "pfet_01v8_lvt",
        Bias { temp_c: 27.0, l_um: 0.5, vsb_v: 0.1, vgs_v: 0.55, vds_v: 0.625 },
    );
}

#[test]
fn native_lookup_agrees_with_ngspice() {
    cross_check(
        "nfet_03v3_nvt",
        Bias { temp_c: 27.0, l_um: 0.5, vsb_v: 0.5, vgs_v: 0.05, vds_v: 0.625 },
    );
}
