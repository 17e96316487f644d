// ==============================================================================
// offset_bench.rs  Offset bench read back against planted offsets
// ==============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

const COMPARATOR: &str = include_str!("../cells/kd1s_comp.spice");
const BENCH: &str = include_str!("../benches/offset.sp");

#[derive(Clone, Copy)]
enum Side {
    Vint,
    Vcm,
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("offset").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// The schematic comparator, renamed, behind a wrapper that puts a DC source in series with
// one input. No mismatch models are loaded, so the planted source is the whole offset.
fn deck(side: Side, offset_mv: f64) -> String {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let core = COMPARATOR
        .replace(".subckt kd1s_comp ", ".subckt kd1s_core ")
        .replace(".ends kd1s_comp", ".ends kd1s_core");
    let (vint, vcm, source) = match side {
        Side::Vint => ("vint_in", "VCM", format!("VOFF VINT vint_in dc {offset_mv}m")),
        Side::Vcm => ("VINT", "vcm_in", format!("VOFF VCM vcm_in dc {offset_mv}m")),
    };
    let body: String = BENCH.lines().skip(1).collect::<Vec<_>>().join("\n");
    format!(
        "* offset bench with a planted offset\n\
         .lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n\
         .temp 27\n\
         .param vdd=1.2\n\
         {core}\n\
         .subckt kd1s_comp CK VINT VCM D VDD VSS\n\
         {source}\n\
         XCORE CK {vint} {vcm} D VDD VSS kd1s_core\n\
         .ends kd1s_comp\n\
         {body}\n\
         .end\n"
    )
}

fn vos_mv(log: &str) -> Result<f64, String> {
    let line = log
        .lines()
        .rev()
        .find(|line| line.trim_start().starts_with("vos_mv ="))
        .ok_or("no vos_mv line in the ngspice output")?;
    let value = line.split('=').nth(1).unwrap_or("").trim();
    value
        .parse::<f64>()
        .map_err(|_| format!("vos_mv is not a number: {value:?}"))
}

fn run(name: &str, side: Side, offset_mv: f64) -> f64 {
    let dir = scratch(name);
    std::fs::write(dir.join("offset.sp"), deck(side, offset_mv)).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "offset.sp"])
        .current_dir(&dir)
        .output()
        .expect("ngspice must be on PATH");
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    std::fs::write(dir.join("offset.out"), &log).unwrap();
    assert!(output.status.success(), "ngspice failed, see {}", dir.display());
    vos_mv(&log).unwrap_or_else(|error| panic!("{error}; see {}", dir.display()))
}

// ------------------------------------------------------------------------------
// Planted offsets
// ------------------------------------------------------------------------------

#[test]
fn offset_on_vint_reads_positive() {
    let vos = run("vint", Side::Vint, 10.0);
    assert!((vos - 10.0).abs() < 1.0, "planted +10 mV on VINT, read {vos} mV");
}

#[test]
fn offset_on_vcm_reads_negative() {
    let vos = run("vcm", Side::Vcm, 10.0);
    assert!((vos + 10.0).abs() < 1.0, "planted +10 mV on VCM, read {vos} mV");
}

// A bracket of +/-300 mV: an offset outside it must give the bracket's end, a failing figure.
#[test]
fn offset_past_the_bracket_reads_its_end() {
    let vos = run("outside", Side::Vint, 350.0);
    assert_eq!(vos, 300.0, "planted +350 mV on VINT, read {vos} mV");
}

// ------------------------------------------------------------------------------
// Reading the figure
// ------------------------------------------------------------------------------

#[test]
fn missing_figure_fails() {
    assert!(vos_mv("No. of Data Rows : 914\n").is_err());
}

#[test]
fn garbled_figure_fails() {
    assert!(vos_mv("vos_mv = 1.2.3\n").is_err());
    assert!(vos_mv("vos_mv =\n").is_err());
}

#[test]
fn last_figure_is_taken() {
    assert_eq!(vos_mv("vos_mv = 1\nvos_mv = -2.5\n").unwrap(), -2.5);
}
