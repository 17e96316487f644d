// ==============================================================================
// gmid.rs  gm/ID table reading, interpolation and conversion
// ==============================================================================

#[allow(dead_code, unused_imports)]
mod common;

use std::path::{Path, PathBuf};

use cotilo::gmid::grid::{self, Grid};
use cotilo::gmid::sweep;
use cotilo::gmid::table::{self, Axes, Bias, Table, Target};

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn small(device: &str) -> Table {
    table::open(&case("gmid_small"), device, "tt").unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("gmid").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn fake_pdk_root() -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fake_pdk_root");
    std::fs::create_dir_all(root.join("sky130A")).unwrap();
    root
}

fn bias(temp_c: f64, l_um: f64, vsb_v: f64, vgs_v: f64, vds_v: f64) -> Bias {
    Bias { temp_c, l_um, vsb_v, vgs_v, vds_v }
}

fn close(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * b.abs().max(1e-300)
}

fn load_error(name: &str) -> String {
    Table::load(&case(name)).expect_err(&format!("{name} must be refused")).to_string()
}

const SMALL_NFET: &str = include_str!("cases/gmid_small/nfet_01v8_lvt-tt.tsv");

// Line number of the column line of the small nfet table, which gmid_cases.sh counts from
fn columns_line() -> usize {
    SMALL_NFET.lines().position(|line| line.starts_with("temp_c")).unwrap() + 1
}

fn at_line(name: &str, offset: usize) -> String {
    format!("{name}:{}: ", columns_line() + offset)
}

// A table whose current is exponential and whose other figures are linear in the bias,
// so that the interpolation must reproduce them exactly between the nodes.
fn synthetic(vsb_sense: f64) -> Table {
    let axes = Axes {
        temps_c:    vec![27.0],
        lengths_um: vec![0.5],
        vsb_v:      vec![0.0, 0.4],
        vgs_v:      vec![0.2, 0.4, 0.6],
        vds_v:      vec![0.3, 0.6],
    };
    let mut values = vec![[0.0; 6]; axes.len()];
    for (b, vsb) in axes.vsb_v.iter().enumerate() {
        for (d, vds) in axes.vds_v.iter().enumerate() {
            for (g, vgs) in axes.vgs_v.iter().enumerate() {
                values[axes.index(0, 0, b, d, g)] = exact(vsb_sense, *vsb, *vgs, *vds);
            }
        }
    }
    Table::new("tt", "nfet_01v8_lvt", 2.0, axes, values)
}

fn exact(vsb_sense: f64, vsb: f64, vgs: f64, vds: f64) -> [f64; 6] {
    [
        (-20.0 + 10.0 * vgs + 0.5 * vds - vsb_sense * vsb).exp(),
        30.0 - 20.0 * vgs + vds + vsb_sense * 2.0 * vsb,
        40.0 + 10.0 * vds,
        0.45 + vsb_sense * 0.1 * vsb - 0.02 * vds,
        0.05 + 0.2 * vgs,
        1.0 + vgs,
    ]
}

// ------------------------------------------------------------------------------
// Reading
// ------------------------------------------------------------------------------

#[test]
fn small_tables_load_with_their_axes() {
    let nfet = small("nfet_01v8_lvt");
    assert_eq!(nfet.kit, "sky130A");
    assert_eq!(nfet.axes.temps_c, vec![27.0, 125.0]);
    assert_eq!(nfet.axes.lengths_um, vec![0.15, 0.5]);
    assert_eq!(nfet.axes.vgs_v, vec![0.4, 0.5, 0.6]);
    assert_eq!(nfet.w_um, 2.0);
    assert_eq!(small("pfet_01v8_lvt").polarity, grid::Polarity::P);
    assert_eq!(small("nfet_03v3_nvt").axes.vgs_v, vec![-0.2, -0.1, 0.0]);
}

#[test]
fn grid_node_reproduces_its_row() {
    let nfet = small("nfet_01v8_lvt");
    for line in SMALL_NFET.lines().skip(columns_line()) {
        let row: Vec<f64> = line.split('\t').map(|field| field.parse().unwrap()).collect();
        let point = nfet.at(&bias(row[0], row[1], row[2], row[3], row[4])).unwrap();
        for (value, expected) in point.to_array().iter().zip(&row[5..]) {
            assert!(close(*value, *expected, 1e-12), "{line}: {value} against {expected}");
        }
    }
}

#[test]
fn rows_in_reverse_order_read_the_same() {
    let text = std::fs::read_to_string(case("gmid_small/nfet_01v8_lvt-tt.tsv")).unwrap();
    let (head, rows): (Vec<&str>, Vec<&str>) =
        text.lines().partition(|line| line.starts_with('#') || line.starts_with("temp_c"));
    let reversed = format!("{}\n{}\n", head.join("\n"), rows.iter().rev().cloned().collect::<Vec<_>>().join("\n"));
    let forward = Table::parse("forward", &text).unwrap();
    let backward = Table::parse("backward", &reversed).unwrap();
    let probe = bias(125.0, 0.5, 0.2, 0.47, 0.53);
    assert_eq!(forward.at(&probe).unwrap(), backward.at(&probe).unwrap());
}

#[test]
fn written_table_reads_back() {
    let table = synthetic(1.0);
    let text = table.to_text("cotilo test");
    let read = Table::parse("synthetic", &text).unwrap();
    assert_eq!(read.axes, table.axes);
    let probe = bias(27.0, 0.5, 0.1, 0.3, 0.4);
    let (a, b) = (read.at(&probe).unwrap(), table.at(&probe).unwrap());
    for (x, y) in a.to_array().iter().zip(b.to_array()) {
        assert!(close(*x, y, 1e-5), "{x} against {y}");
    }
}

// ------------------------------------------------------------------------------
// Faulty files
// ------------------------------------------------------------------------------

#[test]
fn missing_table_names_the_file() {
    let message = Table::load(&case("gmid_small/nfet_01v8_lvt-zz.tsv")).unwrap_err().to_string();
    assert!(message.contains("nfet_01v8_lvt-zz.tsv: cannot read the table"), "{message}");
}

#[test]
fn garbled_figure_names_file_and_line() {
    let message = load_error("gmid_garbled.tsv");
    let place = at_line("gmid_garbled.tsv", 6);
    assert!(message.contains(&format!("{place}gm_id_per_v \"2O.6685\"")), "{message}");
}

#[test]
fn truncated_table_is_refused() {
    let message = load_error("gmid_truncated.tsv");
    let place = at_line("gmid_truncated.tsv", 44);
    assert!(message.contains(&format!("{place}the table ends after 44 of its 48 rows")), "{message}");
}

#[test]
fn repeated_point_is_refused() {
    let message = load_error("gmid_duplicate.tsv");
    let place = at_line("gmid_duplicate.tsv", 3);
    assert!(message.contains(&format!("{place}this grid point is listed twice")), "{message}");
}

#[test]
fn short_row_is_refused() {
    let message = load_error("gmid_short_row.tsv");
    let place = at_line("gmid_short_row.tsv", 11);
    assert!(message.contains(&format!("{place}expected 11 tab-separated fields, found 10")), "{message}");
}

#[test]
fn table_without_columns_is_refused() {
    let message = load_error("gmid_no_columns.tsv");
    let place = format!("gmid_no_columns.tsv:{}: ", columns_line() - 1);
    assert!(message.contains(&format!("{place}the table ends before its column line")), "{message}");
}

#[test]
fn row_off_the_grid_is_refused() {
    let message = load_error("gmid_off_grid.tsv");
    let place = at_line("gmid_off_grid.tsv", 21);
    assert!(message.contains(&format!("{place}vgs_v = 0.55 is not on the table's axis")), "{message}");
}

#[test]
fn wrong_kit_is_refused() {
    let message = load_error("gmid_kit_nokit.tsv");
    assert!(message.contains("gmid_kit_nokit.tsv:2: kit \"nokit\" is not \"sky130A\""), "{message}");
}

#[test]
fn table_under_another_name_is_refused() {
    let dir = scratch("renamed");
    std::fs::copy(
        case("gmid_small/pfet_01v8_lvt-tt.tsv"),
        dir.join("nfet_01v8_lvt-tt.tsv"),
    )
    .unwrap();
    let message = table::open(&dir, "nfet_01v8_lvt", "tt").unwrap_err().to_string();
    assert!(message.contains("holds pfet_01v8_lvt at tt, not nfet_01v8_lvt at tt"), "{message}");
}

// ------------------------------------------------------------------------------
// Grid edges
// ------------------------------------------------------------------------------

#[test]
fn just_past_each_edge_is_refused() {
    let nfet = small("nfet_01v8_lvt");
    let inside = bias(27.0, 0.15, 0.0, 0.5, 0.55);
    let cases = [
        ("vgs = 0.399", Bias { vgs_v: 0.399, ..inside }),
        ("vgs = 0.601", Bias { vgs_v: 0.601, ..inside }),
        ("vds = 0.499", Bias { vds_v: 0.499, ..inside }),
        ("vds = 0.601", Bias { vds_v: 0.601, ..inside }),
        ("vsb = -0.001", Bias { vsb_v: -0.001, ..inside }),
        ("vsb = 0.501", Bias { vsb_v: 0.501, ..inside }),
        ("temperature = 26.9", Bias { temp_c: 26.9, ..inside }),
        ("temperature = 125.1", Bias { temp_c: 125.1, ..inside }),
        ("length = 0.149", Bias { l_um: 0.149, ..inside }),
        ("length = 0.501", Bias { l_um: 0.501, ..inside }),
        ("length = 0.3", Bias { l_um: 0.3, ..inside }),
    ];
    for (what, probe) in cases {
        let message = nfet.at(&probe).expect_err(what).to_string();
        assert!(message.starts_with(&format!("nfet_01v8_lvt at tt: {what} ")), "{message}");
    }
    let edges = [
        Bias { vgs_v: 0.4, vds_v: 0.5, vsb_v: 0.0, ..inside },
        Bias { vgs_v: 0.6, vds_v: 0.6, vsb_v: 0.5, temp_c: 125.0, l_um: 0.5 },
    ];
    for probe in edges {
        nfet.at(&probe).unwrap();
    }
}

#[test]
fn not_a_number_is_refused() {
    let probe = bias(27.0, 0.15, 0.0, f64::NAN, 0.55);
    assert!(small("nfet_01v8_lvt").at(&probe).is_err());
}

// ------------------------------------------------------------------------------
// Interpolation
// ------------------------------------------------------------------------------

// The body bias raises the figures in one table and lowers them in the other, so the
// bracket must be right in both orders.
#[test]
fn interpolation_is_exact_in_both_senses() {
    for sense in [1.0, -1.0] {
        let table = synthetic(sense);
        for (vsb, vgs, vds) in [(0.1, 0.3, 0.4), (0.33, 0.55, 0.31), (0.4, 0.2, 0.6), (0.0, 0.41, 0.59)] {
            let point = table.at(&bias(27.0, 0.5, vsb, vgs, vds)).unwrap();
            for (value, expected) in point.to_array().iter().zip(exact(sense, vsb, vgs, vds)) {
                assert!(close(*value, expected, 1e-9), "sense {sense}: {value} against {expected}");
            }
        }
    }
}

#[test]
fn midpoint_lies_between_its_neighbours() {
    let nfet = small("nfet_01v8_lvt");
    let low = nfet.at(&bias(125.0, 0.5, 0.5, 0.5, 0.5)).unwrap();
    let high = nfet.at(&bias(125.0, 0.5, 0.5, 0.6, 0.5)).unwrap();
    let middle = nfet.at(&bias(125.0, 0.5, 0.5, 0.55, 0.5)).unwrap();
    for k in 0..6 {
        let (a, b, m) = (low.to_array()[k], high.to_array()[k], middle.to_array()[k]);
        assert!(a.min(b) <= m && m <= a.max(b), "figure {k}: {m} outside {a} to {b}");
    }
    let geometric = (low.id_per_w_a_um * high.id_per_w_a_um).sqrt();
    assert!(close(middle.id_per_w_a_um, geometric, 1e-12));
}

// ------------------------------------------------------------------------------
// Inverse lookups
// ------------------------------------------------------------------------------

// ID/W rises and gm/ID falls with VGS in the synthetic table.
#[test]
fn vgs_is_solved_for_a_rising_and_a_falling_figure() {
    let table = synthetic(1.0);
    let rest = bias(27.0, 0.5, 0.2, 0.0, 0.45);
    let current = exact(1.0, 0.2, 0.47, 0.45)[0];
    let vgs = table.solve_vgs(Target::IdPerW(current), &rest).unwrap();
    assert!((vgs - 0.47).abs() < 1e-9, "{vgs}");
    let gm_id = exact(1.0, 0.2, 0.33, 0.45)[1];
    let vgs = table.solve_vgs(Target::GmId(gm_id), &rest).unwrap();
    assert!((vgs - 0.33).abs() < 1e-9, "{vgs}");
}

#[test]
fn solved_vgs_reads_back_on_the_kit_table() {
    let nfet = small("nfet_01v8_lvt");
    let rest = bias(27.0, 0.5, 0.25, 0.0, 0.55);
    let vgs = nfet.solve_vgs(Target::GmId(20.0), &rest).unwrap();
    let point = nfet.at(&Bias { vgs_v: vgs, ..rest }).unwrap();
    assert!(close(point.gm_id_per_v, 20.0, 1e-9), "{point:?}");
}

// gm/ID that rises to a peak and then falls takes each value twice; the strong-inversion
// side is the one sizing wants.
#[test]
fn gm_id_is_solved_past_its_peak() {
    let axes = Axes {
        temps_c:    vec![27.0],
        lengths_um: vec![0.5],
        vsb_v:      vec![0.0],
        vgs_v:      vec![0.0, 0.2, 0.4, 0.6],
        vds_v:      vec![0.5],
    };
    let gm_id = [20.0, 28.0, 16.0, 8.0];
    let values = (0..4).map(|g| [1e-6 * (g as f64 + 1.0), gm_id[g], 30.0, 0.4, 0.1, 1.0]).collect();
    let table = Table::new("tt", "nfet_01v8_lvt", 2.0, axes, values);
    let rest = bias(27.0, 0.5, 0.0, 0.0, 0.5);
    let vgs = table.solve_vgs(Target::GmId(24.0), &rest).unwrap();
    assert!((vgs - (0.2 + 0.2 / 3.0)).abs() < 1e-9, "{vgs}, not the 0.1 V of the rising side");
}

#[test]
fn unreachable_targets_are_refused() {
    let nfet = small("nfet_01v8_lvt");
    let rest = bias(27.0, 0.5, 0.0, 0.0, 0.55);
    for target in [Target::GmId(60.0), Target::GmId(1.0), Target::IdPerW(1.0), Target::IdPerW(1e-15)] {
        let message = nfet.solve_vgs(target, &rest).expect_err("out of reach").to_string();
        assert!(message.contains("is not reached for vgs from"), "{message}");
    }
    assert!(nfet.solve_vgs(Target::GmId(-3.0), &rest).is_err());
}

// ------------------------------------------------------------------------------
// Grid files
// ------------------------------------------------------------------------------

#[test]
fn builtin_grid_covers_the_design() {
    let grid = Grid::builtin();
    let design = cotilo::design::Design::builtin();
    for celsius in &design.temperature.points_c {
        assert!(grid.sweep.temps_c.contains(celsius), "{celsius} C is not swept");
    }
    for (group, device) in design.comparator.with_input_width(4.5).groups() {
        let name = cotilo::design::transistor(group).device;
        let lengths = &grid.device(name).unwrap().lengths_um;
        assert!(lengths.contains(&device.l_um), "{group}: L = {} um is not swept", device.l_um);
    }
    for (name, device) in [
        ("nfet_03v3_nvt", design.vtoi.native),
        ("nfet_01v8_lvt", design.vtoi.diode),
    ] {
        let lengths = &grid.device(name).unwrap().lengths_um;
        assert!(lengths.contains(&device.l_um), "{name}: L = {} um is not swept", device.l_um);
    }
    assert_eq!(grid.device("nfet_03v3_nvt").unwrap().lengths_um[0], 0.5);
}

#[test]
fn grid_with_wrong_kit_is_refused() {
    let file = case("gmid_grid_nokit.toml");
    let message = grid::load(Some(&file), Some(&fake_pdk_root())).unwrap_err().to_string();
    assert!(message.contains("kit: unknown kit \"nokit\""), "{message}");
}

#[test]
fn grid_with_unknown_device_is_refused() {
    let file = case("gmid_grid_device.toml");
    let message = grid::load(Some(&file), Some(&fake_pdk_root())).unwrap_err().to_string();
    assert!(message.contains("device[2] (nfet_01v8): unknown device"), "{message}");
}

#[test]
fn grid_with_misspelt_key_names_its_line() {
    let file = case("gmid_grid_key.toml");
    let message = grid::load(Some(&file), Some(&fake_pdk_root())).unwrap_err().to_string();
    assert!(message.contains("gmid_grid_key.toml:15: unknown field `vds_stop_v`"), "{message}");
}

#[test]
fn small_grid_is_accepted() {
    let file = case("gmid_grid_small.toml");
    grid::load(Some(&file), Some(&fake_pdk_root())).unwrap();
}

// ------------------------------------------------------------------------------
// Deck and conversion
// ------------------------------------------------------------------------------

#[test]
fn deck_loads_the_models_once_and_loops_inside() {
    let grid = Grid::builtin();
    let text = sweep::deck(&grid, "ss", Path::new("/kit/sky130.lib.spice"), "grid");
    let libs: Vec<&str> = text.lines().filter(|line| line.starts_with(".lib")).collect();
    assert_eq!(libs, vec![".lib /kit/sky130.lib.spice ss"]);
    for word in ["source ", "reset", ".include"] {
        assert!(!text.contains(word), "the deck must not {word}");
    }
    assert_eq!(text.matches("\n    dc vg 0 1.4 0.02 vd 0.05 1.4 0.05\n").count(), 1);
    assert!(text.contains("foreach t -40 27 125\n"));
    assert!(text.contains("foreach vsb 0 0.2 0.4 0.6 0.8 1 1.2 1.4\n"));
    assert_eq!(text.matches(" sky130_fd_pr__nfet_03v3_nvt W=5 L=").count(), 3);
    assert!(text.contains("VS2   g2   g    -0.6\n"));
}

const PFET_GRID: &str = r#"
kit = "sky130A"

[sweep]
temps_c    = [27]
vsb_v      = [0.0, 0.5]
vgs_span_v = 0.1
vgs_step_v = 0.1
vds_min_v  = 0.5
vds_max_v  = 0.5
vds_step_v = 0.1

[[device]]
name       = "pfet_01v8_lvt"
w_um       = 2.0
vgs_min_v  = 0.3
lengths_um = [0.35]
"#;

const PFET_NAMES: &str = " v-sweep temp_c v(g) v(d) v(b) \
    @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[gm] \
    @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[vth] \
    @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[cgg] \
    @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[cgdo] \
    @m.xd0l0.msky130_fd_pr__pfet_01v8_lvt[cgbo]";

fn pfet_raw(rows: &[&str]) -> String {
    let mut text = String::new();
    for block in rows.chunks(2) {
        text.push_str(PFET_NAMES);
        text.push('\n');
        for row in block {
            text.push_str(row);
            text.push('\n');
        }
    }
    text
}

// Rows as ngspice writes them: the sweep's gate node before the device's offset, and the
// body node at -VSB.
const PFET_ROWS: [&str; 4] = [
    "0 27 0 0.5 0 2e-6 3e-5 1e-6 0.4 0.1 4e-15 5e-16 4e-16 1e-16",
    "0.1 27 0.1 0.5 0 8e-6 8e-5 2e-6 0.4 0.12 5e-15 5e-16 4e-16 1e-16",
    "0 27 0 0.5 -0.5 1e-6 2e-5 1e-6 0.5 0.1 3e-15 5e-16 4e-16 1e-16",
    "0.1 27 0.1 0.5 -0.5 4e-6 6e-5 2e-6 0.5 0.11 3e-15 5e-16 4e-16 1e-16",
];

#[test]
fn conversion_places_each_row_and_scales_per_width() {
    let grid = grid::parse_and_check("pfet", PFET_GRID, Some(&fake_pdk_root())).unwrap();
    let dir = scratch("convert");
    let raw = dir.join("pfet.dat");
    std::fs::write(&raw, pfet_raw(&PFET_ROWS)).unwrap();
    let table = sweep::convert(&grid, 0, "tt", &raw).unwrap();
    assert_eq!(table.axes.vgs_v, vec![0.3, 0.4]);

    let point = table.at(&bias(27.0, 0.35, 0.5, 0.4, 0.5)).unwrap();
    let expected = [2e-6, 15.0, 30.0, 0.5, 0.11, 2.0];
    for (value, want) in point.to_array().iter().zip(expected) {
        assert!(close(*value, want, 1e-9), "{value} against {want}");
    }
    let point = table.at(&bias(27.0, 0.35, 0.0, 0.3, 0.5)).unwrap();
    assert!(close(point.id_per_w_a_um, 1e-6, 1e-9) && close(point.vth_v, 0.4, 1e-9));
}

#[test]
fn short_or_foreign_sweep_output_is_refused() {
    let grid = grid::parse_and_check("pfet", PFET_GRID, Some(&fake_pdk_root())).unwrap();
    let dir = scratch("convert_faults");
    let raw = dir.join("pfet.dat");

    std::fs::write(&raw, pfet_raw(&PFET_ROWS[..3])).unwrap();
    let message = sweep::convert(&grid, 0, "tt", &raw).unwrap_err();
    assert!(message.contains("holds 3 of the 4 bias points"), "{message}");

    std::fs::write(&raw, pfet_raw(&PFET_ROWS).replace("[gds]", "[gmbs]")).unwrap();
    let message = sweep::convert(&grid, 0, "tt", &raw).unwrap_err();
    assert!(message.contains("pfet.dat:1: the vector names are not those the deck saved"), "{message}");

    let zero = PFET_ROWS[0].replace(" 2e-6 3e-5", " 0 3e-5");
    std::fs::write(&raw, pfet_raw(&[&zero, PFET_ROWS[1], PFET_ROWS[2], PFET_ROWS[3]])).unwrap();
    let message = sweep::convert(&grid, 0, "tt", &raw).unwrap_err();
    assert!(message.contains("gm/ID or gm/gds has no value"), "{message}");

    assert!(sweep::convert(&grid, 0, "tt", &dir.join("none.dat")).is_err());
}

// ------------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------------

fn cotilo(args: &[&str]) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_cotilo"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", fake_pdk_root())
        .output()
        .unwrap()
}

#[test]
fn tables_with_a_wrong_kit_write_nothing() {
    let out = scratch("cli_nokit");
    let output = cotilo(&[
        "tables",
        "--grid",
        "tests/cases/gmid_grid_nokit.toml",
        "--out",
        out.to_str().unwrap(),
    ]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("gmid_grid_nokit.toml: kit: unknown kit \"nokit\""), "{stderr}");
    assert_eq!(std::fs::read_dir(&out).unwrap().count(), 0);
}

#[test]
fn tables_at_an_unknown_corner_write_nothing() {
    let out = scratch("cli_corner");
    let output = cotilo(&[
        "tables",
        "--grid",
        "tests/cases/gmid_grid_small.toml",
        "--corners",
        "tt,xx",
        "--out",
        out.to_str().unwrap(),
    ]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("unknown corner \"xx\""), "{stderr}");
    assert_eq!(std::fs::read_dir(&out).unwrap().count(), 0);
}

#[test]
fn lookup_prints_the_point() {
    let output = cotilo(&[
        "lookup", "--tables", "tests/cases/gmid_small", "--device", "nfet_01v8_lvt",
        "--l", "0.15", "--vds", "0.6", "--vgs", "0.6",
    ]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("gm/id        20.6685 1/V"), "{stdout}");
}

#[test]
fn lookup_without_a_table_names_the_file() {
    let output = cotilo(&[
        "lookup", "--tables", "tests/cases/gmid_small", "--device", "nfet_01v8_lvt",
        "--corner", "ss", "--l", "0.15", "--vds", "0.6", "--gm-id", "15",
    ]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("gmid_small/nfet_01v8_lvt-ss.tsv: cannot read the table"), "{stderr}");
}

#[test]
fn lookup_of_an_unknown_device_names_the_known_ones() {
    let output = cotilo(&[
        "lookup", "--tables", "tests/cases/gmid_small", "--device", "nokit",
        "--l", "0.15", "--vds", "0.6", "--vgs", "0.6",
    ]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(output.stdout.is_empty());
    assert!(stderr.contains("unknown device \"nokit\""), "{stderr}");
    assert!(stderr.contains("nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt"), "{stderr}");
    assert!(!stderr.contains("cannot read"), "{stderr}");
}

#[test]
fn negative_pfet_voltage_is_explained_as_a_magnitude() {
    for (option, value) in [("--vds", "-0.6"), ("--vgs", "-0.6"), ("--vsb", "-0.1")] {
        let mut args: Vec<String> = ["lookup", "--tables", "tests/cases/gmid_small", "--device", "pfet_01v8_lvt", "--l", "0.35"]
            .iter()
            .map(|arg| arg.to_string())
            .collect();
        for name in ["--vds", "--vgs"] {
            if name != option {
                args.extend([name.to_string(), "0.6".to_string()]);
            }
        }
        args.push(format!("{option}={value}"));
        let output = std::process::Command::new(env!("CARGO_BIN_EXE_cotilo"))
            .args(&args)
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{option}: {stderr}");
        assert!(stderr.contains("pfet voltages are magnitudes"), "{option}: {stderr}");
    }
}

fn lookup_nfet(extra: &[&str]) -> std::process::Output {
    let mut args = vec!["lookup", "--tables", "tests/cases/gmid_small", "--device", "nfet_01v8_lvt", "--vds", "0.6"];
    args.extend_from_slice(extra);
    cotilo(&args)
}

#[test]
fn lookup_refuses_a_target_or_length_at_or_below_zero() {
    let mut misses = Vec::new();
    let cases: [(&[&str], &str); 10] = [
        (&["--l", "-0.15", "--vgs", "0.6"], "--l must be above 0 um, got -0.15"),
        (&["--l", "0", "--vgs", "0.6"], "--l must be above 0 um, got 0"),
        (&["--l", "nan", "--vgs", "0.6"], "--l must be above 0 um, got NaN"),
        (&["--l", "0.15", "--gm-id", "-5"], "--gm-id must be above 0 1/V, got -5"),
        (&["--l", "0.15", "--gm-id", "0"], "--gm-id must be above 0 1/V, got 0"),
        (&["--l", "0.15", "--id-per-w", "-1"], "--id-per-w must be above 0 A/um, got -1"),
        (&["--l", "0.15", "--id-per-w", "0"], "--id-per-w must be above 0 A/um, got 0"),
        (&["--l", "0.15", "--id-per-w", "-1e300"], "--id-per-w must be above 0 A/um, got -1.00000e300"),
        (&["--l", "0.15", "--id-per-w", "-0.000001"], "--id-per-w must be above 0 A/um, got -1.00000e-6"),
        (&["--l", "0.15", "--id-per-w=-1e-6"], "--id-per-w must be above 0 A/um, got -1.00000e-6"),
    ];
    for (extra, says) in cases {
        let output = lookup_nfet(extra);
        let stderr = String::from_utf8_lossy(&output.stderr);
        if output.status.code() != Some(1) || !stderr.contains(says) || !output.stdout.is_empty() {
            misses.push(format!("{extra:?}: exit {:?}, {}", output.status.code(), stderr.lines().next().unwrap_or("")));
        }
    }
    assert!(misses.is_empty(), "{} misses:\n{}", misses.len(), misses.join("\n"));

    // clap alone reads -1e-6 after a space as flags, so the command joins it to its option
    let output = lookup_nfet(&["--l", "0.15", "--id-per-w", "-1e-6"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("--id-per-w must be above 0 A/um"), "{stderr}");

    // Just above zero the bound lets the value through to the table
    for extra in [["--l", "0.15", "--gm-id", "22"], ["--l", "0.15", "--id-per-w", "1e-6"]] {
        let output = lookup_nfet(&extra);
        assert!(output.status.success(), "{extra:?}: {}", String::from_utf8_lossy(&output.stderr));
    }
    let output = lookup_nfet(&["--l", "0.15", "--id-per-w", "1e-300"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(!stderr.contains("must be above 0"), "{stderr}");
    assert!(stderr.len() < 250, "{stderr}");

    // A value that is not a number stays clap's usage error.
    let output = lookup_nfet(&["--l", "x", "--vgs", "0.6"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("--l"));
}
