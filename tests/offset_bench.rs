// ==============================================================================
// offset_bench.rs  Offset bench read back against planted offsets
// ==============================================================================

mod common;

use common::{comparator_core, deck, figure, run, scratch};

const BENCH: &str = include_str!("../benches/offset.sp");

#[derive(Clone, Copy)]
enum Side {
    Vint,
    Vcm,
}

// No mismatch models are loaded, so the planted source is the whole offset.
fn planted(name: &str, side: Side, offset_mv: f64) -> f64 {
    let (vint, vcm, source) = match side {
        Side::Vint => ("vint_in", "VCM", format!("VOFF VINT vint_in dc {offset_mv}m")),
        Side::Vcm => ("VINT", "vcm_in", format!("VOFF VCM vcm_in dc {offset_mv}m")),
    };
    let cells = format!(
        "{}\n\
         .subckt kd1s_comp CK VINT VCM D VDD VSS\n\
         {source}\n\
         XCORE CK {vint} {vcm} D VDD VSS kd1s_core\n\
         .ends kd1s_comp",
        comparator_core()
    );
    let dir = scratch("offset", name);
    let log = run(&dir, &deck(BENCH, &cells));
    figure(&log, "vos_mv").unwrap_or_else(|error| panic!("{error}; see {}", dir.display()))
}

// ------------------------------------------------------------------------------
// Planted offsets
// ------------------------------------------------------------------------------

#[test]
fn offset_on_vint_reads_positive() {
    let vos = planted("vint", Side::Vint, 10.0);
    assert!((vos - 10.0).abs() < 1.0, "planted +10 mV on VINT, read {vos} mV");
}

#[test]
fn offset_on_vcm_reads_negative() {
    let vos = planted("vcm", Side::Vcm, 10.0);
    assert!((vos + 10.0).abs() < 1.0, "planted +10 mV on VCM, read {vos} mV");
}

// A bracket of +/-300 mV: an offset outside it must give the bracket's end, a failing figure.
#[test]
fn offset_past_the_bracket_reads_its_end() {
    let vos = planted("outside", Side::Vint, 350.0);
    assert_eq!(vos, 300.0, "planted +350 mV on VINT, read {vos} mV");
}

// ------------------------------------------------------------------------------
// Reading the figure
// ------------------------------------------------------------------------------

#[test]
fn missing_figure_fails() {
    assert!(figure("No. of Data Rows : 914\n", "vos_mv").is_err());
}

#[test]
fn garbled_figure_fails() {
    assert!(figure("vos_mv = 1.2.3\n", "vos_mv").is_err());
    assert!(figure("vos_mv =\n", "vos_mv").is_err());

    // a long garbled value is quoted by its start and length
    let long = format!("vos_mv = {}x\n", "1".repeat(300));
    let message = figure(&long, "vos_mv").unwrap_err();
    assert!(message.len() < 100 && message.contains("(301 characters)"), "{message}");
}

#[test]
fn last_figure_is_taken() {
    assert_eq!(figure("vos_mv = 1\nvos_mv = -2.5\n", "vos_mv").unwrap(), -2.5);
}
