// ==============================================================================
// netlist.rs  Netlister tests against the golden views
// ==============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cotilo::design::{Comparator, Design};
use cotilo::netlist::{self, NetlistError};
use cotilo::sizing::plan::Sizing;

const GOLDEN_SPICE: &str = include_str!("cases/kd1s_comp.spice");
const GOLDEN_TCL:   &str = include_str!("cases/sizes.tcl");
const SIZING_CASE:  &str = "tests/cases/sizing_k8.toml";

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// Empty stand-in for the kit
fn fake_pdk_root() -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fake_pdk_root");
    std::fs::create_dir_all(root.join("sky130A")).unwrap();
    root
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("netlist")
        .join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn cotilo(args: &[&str], cwd: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_cotilo"))
        .args(args)
        .current_dir(cwd)
        .env("PDK_ROOT", fake_pdk_root())
        .output()
        .expect("cotilo runs")
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

// First differing line
fn assert_same(what: &str, got: &str, want: &str) {
    if got != want {
        let (n, (g, w)) = got
            .split_inclusive('\n')
            .zip(want.split_inclusive('\n'))
            .enumerate()
            .find(|(_, (g, w))| g != w)
            .unwrap_or((0, ("(length differs)", "")));
        panic!(
            "{what} differs at line {}:\n got: {g:?}\nwant: {w:?}",
            n + 1
        );
    }
}

// The built-in design's comparator with the input finger of the golden view
fn comparator() -> Comparator {
    Design::builtin().comparator.with_input_width(4.5)
}

fn refusal(change: impl FnOnce(&mut Comparator)) -> String {
    let mut comparator = comparator();
    change(&mut comparator);
    match netlist::render(&comparator, SIZING_CASE) {
        Err(err @ NetlistError::Size { .. }) => err.to_string(),
        Err(other) => panic!("expected a size error, got {other}"),
        Ok(_) => panic!("the netlister accepted a design it should refuse"),
    }
}

// ------------------------------------------------------------------------------
// Golden views
// ------------------------------------------------------------------------------

#[test]
fn sized_comparator_gives_the_golden_views() {
    let spice = netlist::render(&comparator(), SIZING_CASE).unwrap();
    let tcl = netlist::sizes_tcl(&comparator(), "designs/kd1s_k8.toml");
    assert_same("kd1s_comp.spice", &spice, GOLDEN_SPICE);
    assert_same("sizes.tcl", &tcl, GOLDEN_TCL);
    assert_eq!(spice.as_bytes(), GOLDEN_SPICE.as_bytes());
    assert_eq!(tcl.as_bytes(), GOLDEN_TCL.as_bytes());
}

#[test]
fn sizing_case_holds_the_golden_comparator() {
    let sizing = Sizing::load(&root().join(SIZING_CASE)).unwrap();
    assert_eq!(sizing.comparator, comparator());
}

#[test]
fn cli_writes_the_golden_netlist_from_a_sizing_file() {
    let dir = scratch("from_file");
    let out_dir = dir.join("out").display().to_string();
    let out = cotilo(&["netlist", "--sizing", SIZING_CASE, "--out", &out_dir], &root());
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
    assert_eq!(read(&dir.join("out/cells/kd1s_comp.spice")), GOLDEN_SPICE);
    assert!(!dir.join("out/kd1s").exists(), "the netlister writes no sizes");
}

#[test]
fn cli_reads_build_and_writes_to_build_by_default() {
    let dir = scratch("default_out");
    std::fs::create_dir_all(dir.join("build/kd1s")).unwrap();
    std::fs::copy(root().join(SIZING_CASE), dir.join("build/kd1s/sizing.toml")).unwrap();
    let out = cotilo(&["netlist"], &dir);
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
    let spice = read(&dir.join("build/cells/kd1s_comp.spice"));
    assert!(spice.contains("from build/kd1s/sizing.toml. Edit"), "{spice}");
}

#[test]
fn header_names_the_files_as_given() {
    let spice = netlist::render(&comparator(), "elsewhere/mine.toml").unwrap();
    assert_eq!(
        spice.lines().nth(3).unwrap()[2..],
        *"Written by `cotilo netlist` from elsewhere/mine.toml. Edit the design file, not this one."
    );
    let tcl = netlist::sizes_tcl(&comparator(), "elsewhere/mine.toml");
    assert_eq!(
        tcl.lines().nth(3).unwrap()[2..],
        *"Written by `cotilo size` from elsewhere/mine.toml. Edit the design file, not this one."
    );
}

#[test]
fn fingers_become_numbered_instances() {
    let mut comparator = comparator();
    comparator.latch_p.fingers = 2;
    comparator.tail_p.fingers = 1;
    let spice = netlist::render(&comparator, SIZING_CASE).unwrap();
    let names: Vec<&str> = spice
        .lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| l.split_whitespace().next().unwrap())
        .collect();
    for name in ["XLP1_0", "XLP1_1", "XLP2_0", "XLP2_1", "XTAIL"] {
        assert!(names.contains(&name), "{name} missing from {names:?}");
    }
    for name in ["XLP1", "XLP2", "XTAIL_0", "XLP1_2"] {
        assert!(!names.contains(&name), "{name} should not be in {names:?}");
    }
    // Columns stay aligned
    for line in spice.lines().filter(|l| l.starts_with('X')) {
        assert_eq!(line.find(" sky130_fd_pr__"), Some(30), "{line:?}");
    }
}

// ------------------------------------------------------------------------------
// Device sizes
// ------------------------------------------------------------------------------

#[test]
fn pfet_length_below_0_35_is_refused() {
    let msg = refusal(|d| d.latch_p.l_um = 0.30);
    assert_eq!(
        msg,
        "comparator.latch_p.l_um: 0.3 um is below the pfet_01v8_lvt minimum of 0.35 um"
    );
}

#[test]
fn nfet_length_below_0_15_is_refused() {
    let msg = refusal(|d| d.clock_n.l_um = 0.14);
    assert!(
        msg.contains(
            "comparator.clock_n.l_um: 0.14 um is below the nfet_01v8_lvt minimum of 0.15 um"
        ),
        "{msg}"
    );
}

#[test]
fn finger_narrower_than_0_42_is_refused() {
    let msg = refusal(|d| d.nand_n.w_um = 0.40);
    assert!(
        msg.contains("comparator.nand_n.w_um: 0.4 um is below the minimum finger width of 0.42 um"),
        "{msg}"
    );
    // Exactly 0.42 um on both devices
    let mut comparator = comparator();
    comparator.nand_n.w_um = 0.42;
    comparator.nand_p.w_um = 0.42;
    assert!(netlist::render(&comparator, SIZING_CASE).is_ok());
}

#[test]
fn zero_fingers_are_refused() {
    let msg = refusal(|d| d.nand_p.fingers = 0);
    assert!(
        msg.contains("comparator.nand_p.fingers: must be at least 1, got 0"),
        "{msg}"
    );
}

#[test]
fn input_finger_of_1_67_is_refused_and_1_68_accepted() {
    let msg = refusal(|d| d.input_p.w_um = 1.67);
    assert!(
        msg.contains("comparator.input_p.w_um: 1.67 um is below the input-pair minimum of 1.68 um"),
        "{msg}"
    );

    let mut comparator = comparator();
    comparator.input_p.w_um = 1.68;
    let spice = netlist::render(&comparator, SIZING_CASE).expect("1.68 um is allowed");
    assert_eq!(spice.matches("W=1.68 L=0.35").count(), 16);
}

#[test]
fn every_size_problem_is_listed() {
    let msg = refusal(|d| {
        d.latch_p.l_um = 0.30;
        d.nand_n.w_um = 0.40;
    });
    assert!(msg.contains("comparator.nand_n.w_um"), "{msg}");
    assert!(msg.contains("comparator.latch_p.l_um"), "{msg}");
}

// ------------------------------------------------------------------------------
// Command line on bad inputs
// ------------------------------------------------------------------------------

fn assert_refused(args: &[&str], file: &str, what: &str, out_dir: &Path) {
    let out = cotilo(args, &root());
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(1), "{file}: {stderr}");
    assert!(stderr.contains(file), "{file}: stderr should name the file:\n{stderr}");
    assert!(stderr.contains(what), "{file}: stderr should say `{what}`:\n{stderr}");
    assert!(out.stdout.is_empty(), "{file}: {}", String::from_utf8_lossy(&out.stdout));
    assert!(!out_dir.exists(), "{file}: {} was created", out_dir.display());
}

#[test]
fn size_fails_and_writes_nothing_on_a_bad_design() {
    let cases = [
        (
            "design_pfet_l_030.toml",
            "comparator.latch_p.l_um: 0.3 um is below the pfet_01v8_lvt minimum of 0.35 um",
        ),
        ("design_finger_040.toml", "comparator.nand_n.w_um: 0.4 um"),
        ("design_kit_nokit.toml", "design.kit: unknown kit \"nokit\""),
        ("design_paths_zero.toml", "design.paths: 0 paths: must be an even count from 4 to 16"),
        ("design_paths_1000.toml", "design.paths: 1000 paths"),
        ("design_not_utf8.toml", "not UTF-8 text at line 2"),
        ("design_missing_key.toml", "design.paths: missing key"),
        ("design_garbled.toml", "not valid TOML"),
        ("design_no_such_file.toml", "cannot read the design file"),
    ];
    for (name, what) in cases {
        let dir = scratch(&format!("bad_{name}"));
        let out_dir = dir.join("out");
        let file = format!("tests/cases/{name}");
        let out_arg = out_dir.display().to_string();
        assert_refused(&["size", "--design", &file, "--out", &out_arg], &file, what, &out_dir);
    }
}

#[test]
fn netlist_fails_and_writes_nothing_on_a_bad_sizing_file() {
    let cases = [
        ("sizing_input_w_167.toml", "comparator.input_p.w_um: 1.67 um is below the input-pair minimum of 1.68 um"),
        ("sizing_garbled.toml", "TOML parse error"),
        ("sizing_missing_key.toml", "missing field `mirror_ratio`"),
        ("sizing_no_such_file.toml", "cannot read"),
    ];
    for (name, what) in cases {
        let dir = scratch(&format!("bad_{name}"));
        let out_dir = dir.join("out");
        let file = format!("tests/cases/{name}");
        let out_arg = out_dir.display().to_string();
        assert_refused(&["netlist", "--sizing", &file, "--out", &out_arg], &file, what, &out_dir);
    }
}

#[test]
fn cli_netlists_an_input_finger_of_1_68() {
    let dir = scratch("input_168");
    let file = "tests/cases/sizing_input_w_168.toml";
    let out = cotilo(&["netlist", "--sizing", file, "--out", &dir.display().to_string()], &root());
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
    let spice = read(&dir.join("cells/kd1s_comp.spice"));
    assert!(spice.contains(&format!("from {file}. Edit")), "{spice}");
    assert_eq!(spice.matches("W=1.68 L=0.35").count(), 16);
}
