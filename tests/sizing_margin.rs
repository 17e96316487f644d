// ==============================================================================
// sizing_margin.rs  Tests of the margin figures and searches
// ==============================================================================

use cotilo::post::record::{Edge, Record, Signal};
use cotilo::sizing::margin::{self, largest_scale, largest_within, percentile, Margin};
use cotilo::sizing::study::{late_changes, Point};

fn point(sndr_db: f64, unsettled: usize, recorded: usize) -> Point {
    Point {
        bin: 5,
        phase: 0,
        sndr_db,
        sum_sndr_db: 0.0,
        swing_v: 0.3,
        vint_max_v: 0.65,
        vint_min_v: 0.35,
        recorded,
        dropped: 0,
        unsettled,
        clipped: 0,
        td_median_s: 0.0,
        td_max_s: 0.0,
    }
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

#[test]
fn percentiles_do_not_depend_on_the_order() {
    let rising: Vec<f64> = (0..51).map(|i| 30.0 + 0.2 * i as f64).collect();
    let falling: Vec<f64> = rising.iter().rev().copied().collect();
    for values in [&rising, &falling] {
        assert_eq!(percentile(values, 0.0), Some(30.0));
        assert_eq!(percentile(values, 0.5), Some(35.0));
        assert_eq!(percentile(values, 1.0), Some(40.0));
        // 0.02 of 50 steps lies at index 1
        assert!((percentile(values, 0.02).unwrap() - 30.2).abs() < 1e-12);
    }
    // Between two neighbours the value is interpolated
    assert!((percentile(&[40.0, 30.0], 0.25).unwrap() - 32.5).abs() < 1e-12);
    assert!((percentile(&[30.0, 40.0], 0.25).unwrap() - 32.5).abs() < 1e-12);
    assert_eq!(percentile(&[], 0.5), None);
    assert_eq!(percentile(&[30.0, f64::NAN], 0.5), None);
    assert_eq!(percentile(&[30.0], 1.5), None);
}

#[test]
fn a_run_just_below_the_limit_counts_and_one_at_it_does_not() {
    let points = vec![point(34.999, 1, 100), point(35.0, 0, 100), point(42.0, 3, 100), point(20.0, 0, 100)];
    let reversed: Vec<Point> = points.iter().rev().cloned().collect();
    for set in [&points, &reversed] {
        let margin = Margin::of(set).unwrap();
        assert_eq!(margin.runs, 4);
        assert!((margin.below_share - 0.5).abs() < 1e-12, "{margin:?}");
        assert!((margin.unsettled_share - 0.01).abs() < 1e-12, "{margin:?}");
        assert_eq!(margin.least_db, 20.0);
        assert!((margin.median_db - 34.9995).abs() < 1e-9);
    }
    assert!(Margin::of(&[]).is_err());
    assert!(Margin::of(&[point(f64::NAN, 0, 10)]).is_err());
}

// 1 - 0.9 x 0.8 x 0.7
#[test]
fn landing_chance_is_one_minus_the_passing_product() {
    assert!((margin::landing_fail_chance(&[0.1, 0.2, 0.3]) - 0.496).abs() < 1e-12);
    assert!((margin::landing_fail_chance(&[0.3, 0.1, 0.2]) - 0.496).abs() < 1e-12);
    assert_eq!(margin::landing_fail_chance(&[0.0, 0.0, 0.0]), 0.0);
    assert_eq!(margin::landing_fail_chance(&[1.0, 0.0, 0.0]), 1.0);
}

// ------------------------------------------------------------------------------
// Searches
// ------------------------------------------------------------------------------

#[test]
fn largest_scale_finds_the_boundary_within_its_resolution() {
    let below = |limit: f64| move |scale: f64| Ok(scale <= limit);
    let found = largest_scale(&below(1.3), 4.0, 12).unwrap();
    assert!(found <= 1.3 && found > 1.3 - 4.0 / 4096.0, "{found}");
    assert_eq!(largest_scale(&below(5.0), 4.0, 12).unwrap(), 4.0, "every scale fits");
    assert_eq!(largest_scale(&below(-1.0), 4.0, 12).unwrap(), 0.0, "no scale fits");
    let failing = |_: f64| Err(cotilo::sizing::r#loop::LoopError::Setting("no law".into()));
    assert!(largest_scale(&failing, 4.0, 12).is_err());
}

#[test]
fn largest_within_stops_at_the_first_loss() {
    // A later recovery does not count: the tolerance must hold for every smaller error.
    let points = [(0.0, 40.0), (0.01, 39.5), (0.02, 38.9), (0.04, 39.8), (0.08, 37.0)];
    assert_eq!(largest_within(&points, 1.0), Some(0.01));
    let points = [(0.0, 40.0), (0.01, 39.0), (0.02, 38.999)];
    assert_eq!(largest_within(&points, 1.0), Some(0.01), "a loss just past 1 dB");
    let points = [(0.0, 40.0), (0.01, 41.0), (0.02, 39.5)];
    assert_eq!(largest_within(&points, 1.0), Some(0.02), "a gain counts as no loss");
    assert_eq!(largest_within(&[], 1.0), None);
    assert_eq!(largest_within(&[(0.0, 40.0), (0.01, f64::NAN)], 1.0), Some(0.0));
}

// ------------------------------------------------------------------------------
// Late comparator changes in an ngspice record
// ------------------------------------------------------------------------------

// Two recorded words at 50 MHz: path 1's phase edge lies 2.5 ns after CKO. The retiming edge
// of rz:2:1 comes 5 ns after it.
fn comparator_record(extra: Vec<Edge>) -> Record {
    let mut edges = vec![
        Edge { time_s: 1e-9, signal: Signal::Cko, level: true },
        Edge { time_s: 11e-9, signal: Signal::Cko, level: false },
        Edge { time_s: 21e-9, signal: Signal::Cko, level: true },
        Edge { time_s: 31e-9, signal: Signal::Cko, level: false },
    ];
    edges.extend(extra);
    edges.sort_by(|a, b| a.time_s.total_cmp(&b.time_s));
    Record { paths: 8, fs_hz: 50e6, osr: 64, tone_bin: 1, words: 2, start_s: 0.5e-9, edges }
}

#[test]
fn a_change_after_the_retiming_edge_is_late() {
    let record = comparator_record(vec![
        // 5.2 ns after its edge: late
        Edge { time_s: 1e-9 + 2.5e-9 + 5.2e-9, signal: Signal::D(1), level: true },
        // 4.8 ns after its edge in the second word: in time
        Edge { time_s: 21e-9 + 2.5e-9 + 4.8e-9, signal: Signal::D(1), level: false },
        // sampled before the first recorded word
        Edge { time_s: 0.9e-9, signal: Signal::D(6), level: true },
        // sampled in the word after the record, late
        Edge { time_s: 41e-9 + 7.5e-9 + 5.5e-9, signal: Signal::D(3), level: true },
    ]);
    assert_eq!(late_changes(&record, 2).unwrap(), (1, 16));
    assert_eq!(late_changes(&record, 3).unwrap(), (0, 16));
    assert_eq!(late_changes(&record, 1).unwrap(), (2, 16));
}

#[test]
fn a_comparator_record_without_a_clock_fails() {
    let mut record = comparator_record(vec![]);
    record.edges.retain(|edge| edge.signal != Signal::Cko);
    assert!(late_changes(&record, 2).is_err());
}

// ------------------------------------------------------------------------------
// Decision-time rows
// ------------------------------------------------------------------------------

fn sizing_case() -> cotilo::sizing::plan::Sizing {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    cotilo::sizing::plan::Sizing::load(&root.join("tests/cases/sizing_k8.toml")).expect("the sizing case loads")
}

#[test]
fn decision_rows_hold_each_target_at_its_condition() {
    let sizing = sizing_case();
    let rows = cotilo::sizing::plan::decision_rows(&sizing).expect("rows render");
    let count = sizing.margin.decision_time.len();
    assert_eq!(rows.matches("[[spec]]").count(), 4 * count, "{rows}");

    for target in &sizing.margin.decision_time {
        let name = format!("name    = \"td_rise_300mv_{}\"", target.condition);
        let start = rows.find(&name).unwrap_or_else(|| panic!("no row {name}"));
        let row = &rows[start..rows[start..].find("\n\n").map_or(rows.len(), |end| start + end)];
        assert!(row.contains("figure  = \"comp_law.td_rise_300mv_ns\""), "{row}");
        assert!(row.contains(&format!("max     = {}\n", target.rise_300mv_ns)), "{row}");
        if target.condition == "ss_m40" {
            assert!(row.contains("corners = [\"ss\"]"), "{row}");
            assert!(row.contains("at      = {vdd = 1, temp = -40}"), "{row}");
        } else {
            assert!(row.contains(&format!("corners = [\"{}\"]", target.condition)), "{row}");
            assert!(!row.contains("at      ="), "{row}");
        }
    }
}

#[test]
fn decision_rows_refuse_a_bad_target() {
    let mut sizing = sizing_case();
    sizing.margin.decision_time[0].fall_1mv_ns = f64::NAN;
    let error = cotilo::sizing::plan::decision_rows(&sizing).unwrap_err();
    assert!(error.contains("fall 1mv is NaN ns"), "{error}");

    let mut sizing = sizing_case();
    sizing.margin.decision_time[0].rise_300mv_ns = 0.0;
    assert!(cotilo::sizing::plan::decision_rows(&sizing).unwrap_err().contains("rise 300mv is 0 ns"));

    let mut sizing = sizing_case();
    sizing.margin.decision_time[0].condition = "nokit".into();
    assert!(cotilo::sizing::plan::decision_rows(&sizing).unwrap_err().contains("no study condition"));

    let mut sizing = sizing_case();
    sizing.margin.decision_time.clear();
    assert!(cotilo::sizing::plan::decision_rows(&sizing).unwrap_err().contains("no decision-time targets"));
}
