// ==============================================================================
// netlist.rs  Netlister tests against the golden views
// ==============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cotilo::design::{Design, DEFAULT_DESIGN_PATH};
use cotilo::netlist::{self, NetlistError};

const GOLDEN_SPICE: &str = include_str!("cases/kd1s_comp.spice");
const GOLDEN_TCL:   &str = include_str!("cases/sizes.tcl");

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

fn refusal(change: impl FnOnce(&mut Design)) -> String {
    let mut design = Design::builtin();
    change(&mut design);
    match netlist::render(&design, DEFAULT_DESIGN_PATH) {
        Err(err @ NetlistError::Size { .. }) => err.to_string(),
        Err(other) => panic!("expected a size error, got {other}"),
        Ok(_) => panic!("the netlister accepted a design it should refuse"),
    }
}

// ------------------------------------------------------------------------------
// Golden views
// ------------------------------------------------------------------------------

#[test]
fn default_design_gives_the_golden_views() {
    let views = netlist::render(&Design::builtin(), DEFAULT_DESIGN_PATH).unwrap();
    assert_same("kd1s_comp.spice", &views.comp_spice, GOLDEN_SPICE);
    assert_same("sizes.tcl", &views.sizes_tcl, GOLDEN_TCL);
    assert_eq!(views.comp_spice.as_bytes(), GOLDEN_SPICE.as_bytes());
    assert_eq!(views.sizes_tcl.as_bytes(), GOLDEN_TCL.as_bytes());
}

#[test]
fn cli_writes_the_golden_views_from_the_builtin_design() {
    let dir = scratch("builtin");
    let out = cotilo(&["netlist", "--out", "out"], &dir);
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
    assert_eq!(read(&dir.join("out/cells/kd1s_comp.spice")), GOLDEN_SPICE);
    assert_eq!(read(&dir.join("out/kd1s/sizes.tcl")), GOLDEN_TCL);
}

#[test]
fn cli_writes_the_golden_views_from_the_design_file() {
    let dir = scratch("from_file");
    let out_dir = dir.join("out").display().to_string();
    let out = cotilo(
        &[
            "netlist",
            "--design",
            "designs/kd1s_k8.toml",
            "--out",
            &out_dir,
        ],
        &root(),
    );
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
    assert_eq!(read(&dir.join("out/cells/kd1s_comp.spice")), GOLDEN_SPICE);
    assert_eq!(read(&dir.join("out/kd1s/sizes.tcl")), GOLDEN_TCL);
}

#[test]
fn cli_writes_to_build_by_default() {
    let dir = scratch("default_out");
    let out = cotilo(&["netlist"], &dir);
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
    assert_eq!(read(&dir.join("build/cells/kd1s_comp.spice")), GOLDEN_SPICE);
    assert_eq!(read(&dir.join("build/kd1s/sizes.tcl")), GOLDEN_TCL);
}

#[test]
fn header_names_the_design_file_as_given() {
    let views = netlist::render(&Design::builtin(), "elsewhere/mine.toml").unwrap();
    for text in [&views.comp_spice, &views.sizes_tcl] {
        assert_eq!(
            text.lines().nth(3).unwrap()[2..],
            *"Written by `cotilo netlist` from elsewhere/mine.toml. Edit the design file, not this one."
        );
    }
}

#[test]
fn fingers_become_numbered_instances() {
    let mut design = Design::builtin();
    design.comparator.latch_p.fingers = 2;
    design.comparator.tail_p.fingers = 1;
    let spice = netlist::render(&design, DEFAULT_DESIGN_PATH)
        .unwrap()
        .comp_spice;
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
    let msg = refusal(|d| d.comparator.latch_p.l_um = 0.30);
    assert_eq!(
        msg,
        "comparator.latch_p.l_um: 0.3 um is below the pfet_01v8_lvt minimum of 0.35 um"
    );
}

#[test]
fn nfet_length_below_0_15_is_refused() {
    let msg = refusal(|d| d.comparator.clock_n.l_um = 0.14);
    assert!(
        msg.contains(
            "comparator.clock_n.l_um: 0.14 um is below the nfet_01v8_lvt minimum of 0.15 um"
        ),
        "{msg}"
    );
}

#[test]
fn finger_narrower_than_0_42_is_refused() {
    let msg = refusal(|d| d.comparator.inv_n.w_um = 0.40);
    assert!(
        msg.contains("comparator.inv_n.w_um: 0.4 um is below the minimum finger width of 0.42 um"),
        "{msg}"
    );
    // Exactly 0.42 um on both devices
    let mut design = Design::builtin();
    design.comparator.inv_n.w_um = 0.42;
    design.comparator.inv_p.w_um = 0.42;
    assert!(netlist::render(&design, DEFAULT_DESIGN_PATH).is_ok());
}

#[test]
fn zero_fingers_are_refused() {
    let msg = refusal(|d| d.comparator.buf_p.fingers = 0);
    assert!(
        msg.contains("comparator.buf_p.fingers: must be at least 1, got 0"),
        "{msg}"
    );
}

#[test]
fn input_finger_of_1_67_is_refused_and_1_68_accepted() {
    let msg = refusal(|d| d.comparator.input_p.w_um = 1.67);
    assert!(
        msg.contains("comparator.input_p.w_um: 1.67 um is below the input-pair minimum of 1.68 um"),
        "{msg}"
    );

    let mut design = Design::builtin();
    design.comparator.input_p.w_um = 1.68;
    let spice = netlist::render(&design, DEFAULT_DESIGN_PATH)
        .expect("1.68 um is allowed")
        .comp_spice;
    assert_eq!(spice.matches("W=1.68 L=0.35").count(), 16);
}

#[test]
fn every_size_problem_is_listed() {
    let msg = refusal(|d| {
        d.comparator.latch_p.l_um = 0.30;
        d.comparator.inv_n.w_um = 0.40;
    });
    assert!(msg.contains("comparator.inv_n.w_um"), "{msg}");
    assert!(msg.contains("comparator.latch_p.l_um"), "{msg}");
}

// ------------------------------------------------------------------------------
// Command line on bad designs
// ------------------------------------------------------------------------------

#[test]
fn cli_fails_and_writes_nothing_on_a_bad_design() {
    let cases = [
        (
            "design_pfet_l_030.toml",
            "comparator.latch_p.l_um: 0.3 um is below the pfet_01v8_lvt minimum of 0.35 um",
        ),
        ("design_finger_040.toml", "comparator.inv_n.w_um: 0.4 um"),
        (
            "design_input_w_167.toml",
            "comparator.input_p.w_um: 1.67 um",
        ),
        ("design_kit_nokit.toml", "design.kit: unknown kit \"nokit\""),
        (
            "design_paths_zero.toml",
            "design.paths: must be at least 1, got 0",
        ),
        ("design_missing_key.toml", "design.paths: missing key"),
        ("design_garbled.toml", "not valid TOML"),
        ("design_no_such_file.toml", "cannot read the design file"),
    ];
    for (name, what) in cases {
        let dir = scratch(&format!("bad_{name}"));
        let out_dir = dir.join("out");
        let file = format!("tests/cases/{name}");
        let out = cotilo(
            &[
                "netlist",
                "--design",
                &file,
                "--out",
                &out_dir.display().to_string(),
            ],
            &root(),
        );
        let stderr = String::from_utf8_lossy(&out.stderr);
        assert!(!out.status.success(), "{file} should fail");
        assert_eq!(out.status.code(), Some(1), "{file}: {stderr}");
        assert!(
            stderr.contains(&file),
            "{file}: stderr should name the file:\n{stderr}"
        );
        assert!(
            stderr.contains(what),
            "{file}: stderr should say `{what}`:\n{stderr}"
        );
        assert!(
            out.stdout.is_empty(),
            "{file}: {}",
            String::from_utf8_lossy(&out.stdout)
        );
        assert!(
            !out_dir.exists(),
            "{file}: {} was created",
            out_dir.display()
        );
    }
}

#[test]
fn cli_netlists_an_input_finger_of_1_68() {
    let dir = scratch("input_168");
    let file = "tests/cases/design_input_w_168.toml";
    let out = cotilo(
        &[
            "netlist",
            "--design",
            file,
            "--out",
            &dir.display().to_string(),
        ],
        &root(),
    );
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
    let spice = read(&dir.join("cells/kd1s_comp.spice"));
    assert!(spice.contains(&format!("from {file}. Edit")), "{spice}");
    assert_eq!(spice.matches("W=1.68 L=0.35").count(), 16);
    let tcl = read(&dir.join("kd1s/sizes.tcl"));
    assert!(
        tcl.contains("set comp_size(input_p,w_um)            1.68\n"),
        "{tcl}"
    );
}
