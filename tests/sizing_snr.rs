// ==============================================================================
// sizing_snr.rs  The report's SNR expressions and measured tables
// ==============================================================================

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cotilo::sizing::snr::{
    self, first_order, rc_for_snr, report_snr, second_order, textbook_snr, Integrator, Order,
    SnrError, Terms,
};

const REPORT_FIGURES: &str = include_str!("fixtures/report_figures.tsv");
const REPORT_TABLES:  &str = include_str!("fixtures/report_tables.tsv");

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

fn integrator(r_ohm: f64, c_f: f64, fs_hz: f64, paths: u32, bits: u32) -> Integrator {
    Integrator { r_ohm, c_f, fs_hz, paths, bits }
}

fn near(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance
}

fn assert_terms(terms: Terms, expected: [f64; 4], tolerance: f64) {
    let found = [terms.quantizer_db, terms.shaping_db, terms.oversampling_db, terms.total_db];
    for (value, want) in found.iter().zip(expected) {
        assert!(near(*value, want, tolerance), "{terms:?} against {expected:?}");
    }
}

// Figures printed in the report, as the fixture's generator copied them
fn printed() -> HashMap<(String, String), f64> {
    REPORT_FIGURES
        .lines()
        .filter(|line| !line.starts_with('#') && !line.starts_with("section\t"))
        .map(|line| {
            let fields: Vec<&str> = line.split('\t').collect();
            assert_eq!(fields.len(), 3, "{line}");
            ((fields[0].to_string(), fields[1].to_string()), fields[2].parse().unwrap())
        })
        .collect()
}

fn figure(figures: &HashMap<(String, String), f64>, section: &str, name: &str) -> f64 {
    *figures
        .get(&(section.to_string(), name.to_string()))
        .unwrap_or_else(|| panic!("no {section} {name} in report_figures.tsv"))
}

fn printed_integrator(section: &str) -> Integrator {
    let figures = printed();
    let paths = figure(&figures, section, "k");
    assert_eq!(paths.fract(), 0.0);
    integrator(
        figure(&figures, section, "r_kohm") * 1e3,
        figure(&figures, section, "c_pf") * 1e-12,
        figure(&figures, section, "fs_mhz") * 1e6,
        paths as u32,
        1,
    )
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizing_snr").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn cotilo(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_cotilo"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("cotilo runs")
}

// The fixture with one field of one data row replaced
fn with_field(row: usize, column: &str, text: &str) -> (String, usize) {
    let index = snr::COLUMNS.iter().position(|name| *name == column).unwrap();
    let columns_line = REPORT_TABLES.lines().position(|line| line.starts_with("table\t")).unwrap();
    let target = columns_line + row;
    let changed: Vec<String> = REPORT_TABLES
        .lines()
        .enumerate()
        .map(|(number, line)| {
            if number != target {
                return line.to_string();
            }
            let mut fields: Vec<&str> = line.split('\t').collect();
            fields[index] = text;
            fields.join("\t")
        })
        .collect();
    (changed.join("\n") + "\n", target + 1)
}

fn parse_error(text: &str) -> String {
    snr::parse_measured("case.tsv", text).expect_err("the case must be refused").to_string()
}

// ------------------------------------------------------------------------------
// Hand calculations
// ------------------------------------------------------------------------------

// 2 pi (6 kOhm)(1 pF)(80 MHz) = 3.01593, / sqrt(12) = 0.870624, -20 log10 = +1.2034 dB.
// 30 log10 8 = 27.0927 dB. 6.02 + 1.76 + 1.2034 + 27.0927 = 36.0761 dB.
#[test]
fn first_order_at_6k_1p_80m() {
    let terms = first_order(&integrator(6e3, 1e-12, 80e6, 8, 1)).unwrap();
    assert_terms(terms, [7.78, 1.2034, 27.0927, 36.0761], 1e-3);
}

// 2 pi (5 kOhm)(1 pF)(100 MHz) = 3.14159, / sqrt(12) = 0.906900, -20 log10 = +0.8488 dB.
// 7.78 + 0.8488 + 27.0927 = 35.7215 dB.
#[test]
fn first_order_at_5k_1p_100m() {
    let terms = first_order(&integrator(5e3, 1e-12, 100e6, 8, 1)).unwrap();
    assert_terms(terms, [7.78, 0.8488, 27.0927, 35.7215], 1e-3);
}

// 2 pi (6 kOhm)(2 pF)(80 MHz) = 6.03186, squared 36.3833, / sqrt(80) = 4.06778,
// -20 log10 = -12.1871 dB. 50 log10 8 = 45.1545 dB. 7.78 - 12.1871 + 45.1545 = 40.7474 dB.
#[test]
fn second_order_at_6k_2p_80m() {
    let terms = second_order(&integrator(6e3, 2e-12, 80e6, 8, 1)).unwrap();
    assert_terms(terms, [7.78, -12.1871, 45.1545, 40.7474], 1e-3);
}

// N = 2 and K = 4: 2 pi (10 kOhm)(0.5 pF)(50 MHz) = 1.570796, squared 2.467401,
// / sqrt(80) = 0.275864, -20 log10 = +11.1861 dB. 50 log10 4 = 30.1030 dB.
// 12.04 + 1.76 + 11.1861 + 30.1030 = 55.0891 dB.
#[test]
fn second_order_at_two_bits_and_four_paths() {
    let terms = second_order(&integrator(10e3, 0.5e-12, 50e6, 4, 2)).unwrap();
    assert_terms(terms, [13.80, 11.1861, 30.1030, 55.0891], 1e-3);
}

// 7.78 - 10 log10(pi^2/3) + 30 log10 64 = 7.78 - 5.1718 + 54.1854 = 56.7936 dB
// 7.78 - 10 log10(pi^4/5) + 50 log10 64 = 7.78 - 12.8963 + 90.3090 = 85.1927 dB
#[test]
fn textbook_at_osr_64() {
    assert_terms(textbook_snr(Order::First, 1, 64.0).unwrap(), [7.78, -5.1718, 54.1854, 56.7936], 1e-3);
    assert_terms(textbook_snr(Order::Second, 1, 64.0).unwrap(), [7.78, -12.8963, 90.3090, 85.1927], 1e-3);
}

// With R C fs = 1 and K = OSR the report's terms are the textbook's.
#[test]
fn unit_rc_fs_gives_the_textbook_terms() {
    let unit = integrator(1e3, 1e-12, 1e9, 64, 1);
    for order in [Order::First, Order::Second] {
        let report = report_snr(order, &unit).unwrap();
        let textbook = textbook_snr(order, 1, 64.0).unwrap();
        assert!(near(report.shaping_db, textbook.shaping_db, 1e-9), "{order:?}");
        assert!(near(report.total_db, textbook.total_db, 1e-9), "{order:?}");
    }
}

#[test]
fn terms_move_with_rc_paths_and_bits() {
    let base = integrator(6e3, 1e-12, 80e6, 8, 1);
    let double_rc = Integrator { c_f: 2e-12, ..base };
    let double_paths = Integrator { paths: 16, ..base };
    let two_bits = Integrator { bits: 2, ..base };
    for (order, per_octave_rc, per_octave_paths) in
        [(Order::First, -6.0206, 9.0309), (Order::Second, -12.0412, 15.0515)]
    {
        let total = |setting: &Integrator| report_snr(order, setting).unwrap().total_db;
        assert!(near(total(&double_rc) - total(&base), per_octave_rc, 1e-3), "{order:?}");
        assert!(near(total(&double_paths) - total(&base), per_octave_paths, 1e-3), "{order:?}");
        assert!(near(total(&two_bits) - total(&base), 6.02, 1e-9), "{order:?}");
    }
}

// ------------------------------------------------------------------------------
// RC for a target SNR
// ------------------------------------------------------------------------------

// First order, 38.5 dB at 50 MHz, K = 8: 7.78 + 27.0927 - 38.5 = -3.6273 dB,
// 10^(-3.6273/20) = 0.658620, x sqrt(12) = 2.281527, / (2 pi 50 MHz) = 7.2623 ns.
// Second order: 7.78 + 45.1545 - 38.5 = 14.4345 dB, 10^(14.4345/20) = 5.26896,
// x sqrt(80) = 47.1270, square root 6.86491, / (2 pi 50 MHz) = 21.852 ns.
#[test]
fn rc_for_38_5_db_at_50_mhz() {
    let first = rc_for_snr(Order::First, 38.5, 50e6, 8, 1).unwrap();
    let second = rc_for_snr(Order::Second, 38.5, 50e6, 8, 1).unwrap();
    assert!(near(first * 1e9, 7.2623, 1e-3), "{first}");
    assert!(near(second * 1e9, 21.852, 1e-2), "{second}");
}

#[test]
fn rc_for_snr_inverts_the_expression() {
    for order in [Order::First, Order::Second] {
        for (target_db, fs_hz, paths, bits) in [(38.5, 50e6, 8, 1), (30.0, 80e6, 4, 1), (60.0, 100e6, 16, 2)] {
            let rc_s = rc_for_snr(order, target_db, fs_hz, paths, bits).unwrap();
            let setting = integrator(rc_s / 1e-12, 1e-12, fs_hz, paths, bits);
            let total = report_snr(order, &setting).unwrap().total_db;
            assert!(near(total, target_db, 1e-9), "{order:?} {target_db}: {total}");
        }
        let slow = rc_for_snr(order, 38.5, 50e6, 8, 1).unwrap();
        let fast = rc_for_snr(order, 38.5, 100e6, 8, 1).unwrap();
        assert!(near(slow / fast, 2.0, 1e-12), "{order:?}");
    }
}

// ------------------------------------------------------------------------------
// The report's printed figures
// ------------------------------------------------------------------------------

// The report prints -1.2 dB for -20 log10(0.871), which is +1.2 dB, so its total lies two
// RC terms under the recomputed one.
#[test]
fn first_order_printed_total_has_the_sign_slip() {
    let figures = printed();
    let terms = first_order(&printed_integrator("first_order")).unwrap();
    let figure = |name| figure(&figures, "first_order", name);

    assert!(near(figure("per_bit_db") + figure("offset_db"), terms.quantizer_db, 1e-9));
    assert!(near(figure("k_term_db"), terms.oversampling_db, 5e-3));
    assert!(terms.shaping_db > 1.0);
    assert!(near(figure("rc_term_db"), -terms.shaping_db, 1e-2));

    let printed_sum = figure("per_bit_db") + figure("offset_db") + figure("rc_term_db") + figure("k_term_db");
    assert!(near(figure("snr_db"), printed_sum, 5e-3));
    assert!(near(figure("snr_db"), terms.total_db - 2.0 * terms.shaping_db, 1e-2));
    assert!(terms.total_db - figure("snr_db") > 2.0, "{} against {}", terms.total_db, figure("snr_db"));
}

// The report rounds 50 log10 8 = 45.15 dB to 45 dB. Its RC term is right.
#[test]
fn second_order_printed_total_rounds_the_k_term() {
    let figures = printed();
    let terms = second_order(&printed_integrator("second_order")).unwrap();
    let figure = |name| figure(&figures, "second_order", name);

    assert_eq!(figure("bits"), 1.0);
    assert!(near(figure("per_bit_db") + figure("offset_db"), terms.quantizer_db, 1e-9));
    assert!(near(figure("rc_term_db"), terms.shaping_db, 1e-2));
    assert_eq!(figure("k_term_db"), terms.oversampling_db.round());
    assert!(terms.oversampling_db - figure("k_term_db") > 0.1);

    let rounding = terms.oversampling_db - figure("k_term_db");
    assert!(near(figure("snr_db"), terms.total_db - rounding, 1e-2));
    assert!(terms.total_db - figure("snr_db") > 0.1, "{} against {}", terms.total_db, figure("snr_db"));
}

// ------------------------------------------------------------------------------
// Measured tables
// ------------------------------------------------------------------------------

#[test]
fn measured_tables_read_whole() {
    let rows = snr::load_measured(None).unwrap();
    let tables = ["order1_resistors", "order1_gates", "order2_resistors", "order2_gates", "long_run"];
    let counts: Vec<usize> =
        tables.iter().map(|table| rows.iter().filter(|row| row.table == *table).count()).collect();
    assert_eq!(counts, vec![6, 4, 4, 3, 2]);
    assert_eq!(rows.len(), 19);

    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(snr::REPORT_TABLES_PATH);
    assert_eq!(snr::load_measured(Some(&path)).unwrap(), rows);
    assert_eq!(snr::REPORT_TABLES_TSV, REPORT_TABLES);
}

// The long run gives no R or C, so it has no expression.
#[test]
fn every_row_with_r_and_c_has_an_expression() {
    for row in snr::load_measured(None).unwrap() {
        let expression = row.expression().unwrap();
        assert_eq!(expression.is_none(), row.table == "long_run", "{row:?}");
    }
}

#[test]
fn second_order_rows_use_c2() {
    let rows = snr::load_measured(None).unwrap();
    let row = rows.iter().find(|row| row.order == Order::Second && row.c2_pf.is_some()).unwrap();
    let integrator = row.integrator().unwrap();
    assert_eq!(integrator.c_f, row.c2_pf.unwrap() * 1e-12);
    assert_eq!(integrator.r_ohm, row.r_kohm.unwrap() * 1e3);
    assert_eq!(integrator.fs_hz, row.fs_mhz * 1e6);
}

// ------------------------------------------------------------------------------
// Bad input
// ------------------------------------------------------------------------------

#[test]
fn bad_r_c_or_fs_is_refused() {
    let good = integrator(6e3, 1e-12, 80e6, 8, 1);
    for bad in [0.0, -1.0, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        for (name, setting) in [
            ("R", Integrator { r_ohm: bad, ..good }),
            ("C", Integrator { c_f: bad, ..good }),
            ("fs", Integrator { fs_hz: bad, ..good }),
        ] {
            for order in [Order::First, Order::Second] {
                let error = report_snr(order, &setting).unwrap_err();
                assert!(matches!(error, SnrError::NotPositive { name: found, .. } if found == name), "{error}");
                assert!(error.to_string().starts_with(&format!("{name} must be positive and finite")));
            }
        }
    }
}

#[test]
fn zero_paths_or_bits_is_refused_and_one_is_not() {
    let good = integrator(6e3, 1e-12, 80e6, 8, 1);
    for order in [Order::First, Order::Second] {
        assert_eq!(report_snr(order, &Integrator { paths: 0, ..good }), Err(SnrError::NoPaths(0)));
        assert_eq!(report_snr(order, &Integrator { bits: 0, ..good }), Err(SnrError::NoBits(0)));
        assert!(report_snr(order, &Integrator { paths: 1, ..good }).is_ok());
        assert_eq!(rc_for_snr(order, 38.5, 50e6, 0, 1), Err(SnrError::NoPaths(0)));
        assert_eq!(rc_for_snr(order, 38.5, 50e6, 8, 0), Err(SnrError::NoBits(0)));
        assert_eq!(textbook_snr(order, 0, 64.0), Err(SnrError::NoBits(0)));
    }
}

// Each value is positive, but the product underflows or overflows.
#[test]
fn rc_fs_out_of_range_is_refused() {
    let tiny = integrator(1e-300, 1e-300, 80e6, 8, 1);
    let huge = integrator(f64::MAX, f64::MAX, 80e6, 8, 1);
    for setting in [tiny, huge] {
        let error = first_order(&setting).unwrap_err();
        assert!(matches!(error, SnrError::OutOfRange(_)), "{error}");
    }
    assert!(first_order(&integrator(1e-100, 1e-100, 80e6, 8, 1)).unwrap().total_db.is_finite());
}

#[test]
fn bad_target_or_osr_is_refused() {
    for order in [Order::First, Order::Second] {
        for target in [f64::NAN, f64::INFINITY] {
            assert!(matches!(rc_for_snr(order, target, 50e6, 8, 1), Err(SnrError::NotFinite { .. })));
        }
        for target in [1e6, -1e6] {
            assert!(matches!(rc_for_snr(order, target, 50e6, 8, 1), Err(SnrError::OutOfRange(_))));
        }
        assert!(matches!(rc_for_snr(order, 38.5, 0.0, 8, 1), Err(SnrError::NotPositive { name: "fs", .. })));
        for osr in [0.0, -64.0, f64::NAN] {
            assert!(matches!(textbook_snr(order, 1, osr), Err(SnrError::NotPositive { name: "OSR", .. })));
        }
    }
}

#[test]
fn garbled_table_names_file_line_and_column() {
    let (text, line) = with_field(3, "snr_parallel_db", "3O.53");
    let message = parse_error(&text);
    assert!(message.contains(&format!("case.tsv:{line}: snr_parallel_db \"3O.53\" is not a number")), "{message}");
}

#[test]
fn missing_measured_figure_is_refused() {
    let (text, line) = with_field(5, "snr_series_db", "-");
    let message = parse_error(&text);
    assert!(message.contains(&format!("case.tsv:{line}: snr_series_db is missing")), "{message}");
}

#[test]
fn bad_order_and_paths_are_refused() {
    let (text, line) = with_field(2, "order", "3");
    assert!(parse_error(&text).contains(&format!("case.tsv:{line}: order \"3\" is neither 1 nor 2")));
    let (text, line) = with_field(4, "k", "0");
    assert!(parse_error(&text).contains(&format!("case.tsv:{line}: k \"0\" is not a whole number above 0")));
    let (text, line) = with_field(4, "k", "8.5");
    assert!(parse_error(&text).contains(&format!("case.tsv:{line}: k \"8.5\"")));
    let (text, line) = with_field(6, "c_pf", "0");
    assert!(parse_error(&text).contains(&format!("case.tsv:{line}: c_pf must be above 0")));
}

#[test]
fn short_row_is_refused() {
    let (text, line) = with_field(7, "bandwidth_mhz", "");
    let short: String = text
        .lines()
        .enumerate()
        .map(|(number, row)| if number + 1 == line { row.trim_end_matches('\t').to_string() } else { row.to_string() })
        .collect::<Vec<_>>()
        .join("\n");
    let message = parse_error(&short);
    assert!(message.contains(&format!("case.tsv:{line}: expected 20 tab-separated fields, found 19")), "{message}");
}

#[test]
fn table_without_columns_or_rows_is_refused() {
    let header: String = REPORT_TABLES.lines().filter(|line| line.starts_with('#')).collect::<Vec<_>>().join("\n");
    assert!(parse_error(&header).contains("the file ends before its column line"));

    let columns_only = REPORT_TABLES.lines().take_while(|line| !line.starts_with("order1")).collect::<Vec<_>>().join("\n");
    assert!(parse_error(&columns_only).contains("the file has no rows"));

    let renamed = REPORT_TABLES.replace("\tc2_pf\t", "\tc_2_pf\t");
    assert!(parse_error(&renamed).contains("expected the columns table row order"));
}

// ------------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------------

#[test]
fn snr_command_prints_every_row() {
    let output = cotilo(&["snr"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8(output.stdout).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let rows = snr::load_measured(None).unwrap();
    assert_eq!(lines.len(), rows.len() + 2);

    for (line, row) in lines[2..].iter().zip(&rows) {
        let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
        assert_eq!(cells.len(), 13, "{line}");
        assert_eq!((cells[0], cells[1]), (row.table.as_str(), row.row.to_string().as_str()));
        let expression = row.expression().unwrap().map_or("-".to_string(), |terms| format!("{:.2}", terms.total_db));
        let textbook = textbook_snr(row.order, 1, row.osr).unwrap();
        assert_eq!(cells[9], expression, "{line}");
        assert_eq!(cells[10], format!("{:.2}", row.snr_parallel_db), "{line}");
        assert_eq!(cells[11], format!("{:.2}", row.snr_series_db), "{line}");
        assert_eq!(cells[12], format!("{:.2}", textbook.total_db), "{line}");
    }
}

#[test]
fn snr_command_refuses_a_garbled_file() {
    let dir = scratch("garbled");
    let (text, line) = with_field(1, "fs_mhz", "lOO");
    let path = dir.join("garbled.tsv");
    std::fs::write(&path, text).unwrap();
    let output = cotilo(&["snr", "--report-tables", path.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains(&format!("garbled.tsv:{line}: fs_mhz \"lOO\" is not a number")), "{stderr}");
    assert!(output.stdout.is_empty());
}

#[test]
fn snr_command_refuses_a_missing_file() {
    let output = cotilo(&["snr", "--report-tables", "tests/cases/no_such_tables.tsv"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("tests/cases/no_such_tables.tsv: cannot read the tables"), "{stderr}");
}
