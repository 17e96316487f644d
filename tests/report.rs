// ==============================================================================
// report.rs  Sizing report formatted from given predictions
// ==============================================================================

use std::path::Path;

use cotilo::sizing::plan::{spec_points, Sizing};
use cotilo::sizing::report::{predictions, render, Prediction};
use cotilo::sizing::study::Summary;

fn summary(median: f64, worst: f64) -> Summary {
    Summary { count: 8, median, mean: median, sigma: 1.0, worst, best: median + 1.0 }
}

// Unusual figures, so that each one is found where it belongs
fn given() -> Vec<Prediction> {
    spec_points()
        .into_iter()
        .enumerate()
        .map(|(index, point)| Prediction {
            point,
            f_low_mhz: 1.25,
            f_low_bounded: index == 1,
            f_high_mhz: 301.5,
            high_triode: index == 2,
            vctl_target_v: (index != 0).then_some(0.654),
            swing_v: 0.4321,
            sndr: summary(31.11 + index as f64, 22.22),
            sndr_long: summary(41.11, 33.33),
            below_share: 0.1 * (index + 1) as f64,
            offset_mv: 4.56,
        })
        .collect()
}

// The report needs no kit: it formats what was computed before.
#[test]
fn report_and_predictions_format_the_given_figures() {
    let sizing = Sizing::load(Path::new("tests/cases/sizing_k8.toml")).unwrap();
    let rows = given();
    let report = render("tables/here", &sizing, &rows).unwrap();
    assert!(report.contains("the tables in tables/here"), "{report}");
    let table = predictions(&sizing, &rows);
    for text in [&report, &table] {
        assert!(text.contains("| tt | 1.2 | 27 | nom | 1.2 | 301.5 | not reached | 432 | 31.1 / 22.2 | 41.1 / 33.3 | 10.0 % | 4.56 |"), "{text}");
        assert!(text.contains("| ss | 1 | 125 | high | below 1.250 | 301.5 | 0.654 | 432 | 32.1 / 22.2 |"), "{text}");
        assert!(text.contains("| ff | 1.4 | -40 | low | 1.2 | 301.5 (ceiling) | 0.654 | 432 | 33.1 / 22.2 |"), "{text}");
        // 1 - 0.9 x 0.8 x 0.7
        assert!(text.contains("at one corner or more on a sound design: 49.6 %"), "{text}");
    }
}

// The kit's facts sit in one module that the design file and the table readers share, so
// neither imports the other.
#[test]
fn design_and_tables_do_not_import_each_other() {
    let design = include_str!("../src/design.rs");
    assert!(!design.contains("gmid::"), "design.rs reaches into gmid");
    for (name, text) in [
        ("grid.rs", include_str!("../src/gmid/grid.rs")),
        ("table.rs", include_str!("../src/gmid/table.rs")),
        ("resistor.rs", include_str!("../src/gmid/resistor.rs")),
        ("sweep.rs", include_str!("../src/gmid/sweep.rs")),
        ("check.rs", include_str!("../src/gmid/check.rs")),
    ] {
        assert!(!text.contains("crate::design"), "{name} reaches into design.rs");
    }
    let report = include_str!("../src/sizing/report.rs");
    let render = &report[report.find("pub fn render").unwrap()..];
    assert!(!render.contains("predict(") && !render.contains("study::"), "render runs the model");
}

// The fs search fails at tt alone in these figures; in either order the miss is the one named
#[test]
fn an_unreached_fs_is_named_by_its_corner() {
    let mut figures = given();
    let problem = cotilo::sizing::report::unreached(&figures, 50.0).expect("tt is unreached");
    assert!(problem.contains("fs = 50 MHz at tt (1.250 MHz at 0.3 V, 301.500 MHz at VDD)"), "{problem}");
    assert!(!problem.contains("ss") && !problem.contains("ff"), "{problem}");

    figures.reverse();
    let problem = cotilo::sizing::report::unreached(&figures, 50.0).unwrap();
    assert!(problem.contains("at tt (") && !problem.contains("ss ("), "{problem}");

    for figure in &mut figures {
        figure.vctl_target_v = Some(0.7);
    }
    assert_eq!(cotilo::sizing::report::unreached(&figures, 50.0), None);
}
