// ==============================================================================
// mod.rs  Shared helpers of the bench tests
// ==============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

pub use cotilo::ngspice::figure;

pub const COMPARATOR: &str = include_str!("../../cells/kd1s_comp.spice");

// The command, run from the package root as typed there
#[allow(dead_code)]
pub fn cotilo(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_cotilo"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("cotilo runs")
}

pub fn scratch(group: &str, name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// The schematic comparator renamed to kd1s_core, so that a test wrapper can take its name.
pub fn comparator_core() -> String {
    COMPARATOR
        .replace(".subckt kd1s_comp ", ".subckt kd1s_core ")
        .replace(".ends kd1s_comp", ".ends kd1s_core")
}

// A bench at tt, 27 C, 1.2 V with typical models, as signoff would assemble it.
pub fn deck(bench: &str, cells: &str) -> String {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let body: String = bench.lines().skip(1).collect::<Vec<_>>().join("\n");
    format!(
        "* bench test\n\
         .lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n\
         .temp 27\n\
         .param vdd=1.2\n\
         {cells}\n\
         {body}\n\
         .end\n"
    )
}

pub fn run(dir: &Path, deck: &str) -> String {
    std::fs::write(dir.join("bench.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "bench.sp"])
        .current_dir(dir)
        .output()
        .expect("ngspice must be on PATH");
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    std::fs::write(dir.join("bench.out"), &log).unwrap();
    assert!(output.status.success(), "ngspice failed, see {}", dir.display());
    log
}


// ------------------------------------------------------------------------------
// Listed misses
// ------------------------------------------------------------------------------

const MISSES: &str = include_str!("../misses.txt");

#[allow(dead_code)]
pub fn listed_miss(case: &str) -> Option<&'static str> {
    MISSES
        .lines()
        .filter(|line| !line.starts_with('#'))
        .find_map(|line| line.strip_prefix(case).filter(|rest| rest.starts_with(' ')))
        .map(str::trim)
}

// A failing case passes only while tests/misses.txt lists it; a listed case that passes
// fails, so that the list stays true.
#[allow(dead_code)]
pub fn judge(case: &str, passed: bool, detail: &str) {
    match (passed, listed_miss(case)) {
        (true, None) => {}
        (false, Some(reason)) => println!("listed miss {case}: {detail} ({reason})"),
        (false, None) => panic!("{case} fails: {detail}"),
        (true, Some(_)) => panic!("{case} passes now ({detail}); remove it from tests/misses.txt"),
    }
}
