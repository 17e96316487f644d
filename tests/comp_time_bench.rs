// ==============================================================================
// comp_time_bench.rs  Decision-time bench against a planted delay
// ==============================================================================

mod common;

use common::{comparator_core, deck, figure, run, scratch};

const BENCH: &str = include_str!("../benches/comp_time.sp");

// An ideal 1 ns line behind a buffer, matched at both ends, between the comparator and
// its D port. The comparator keeps the 20 fF that the bench puts on D.
fn with_delay() -> String {
    format!(
        "{}\n\
         .subckt kd1s_comp CK VINT VCM D VDD VSS\n\
         XCORE CK VINT VCM d_core VDD VSS kd1s_core\n\
         CCORE d_core VSS 20f\n\
         EBUFFER d_buffer VSS d_core VSS 1\n\
         RSOURCE d_buffer d_source 1k\n\
         TLINE d_source VSS d_line VSS z0=1k td=1n\n\
         RLOAD d_line VSS 1k\n\
         EOUT D VSS d_line VSS 2\n\
         .ends kd1s_comp",
        comparator_core()
    )
}

// ngspice stops with a time step too small where the line's breakpoints meet the
// sources' edges, unless the step is bounded. Both runs get the same bound.
fn times(name: &str, cells: &str) -> (f64, f64) {
    assert!(BENCH.contains("tran 5p 65n\n"), "the bench's tran line has changed");
    let bench = BENCH.replace("tran 5p 65n\n", "tran 5p 65n 0 20p\n");
    let dir = scratch("comp_time", name);
    let log = run(&dir, &deck(&bench, cells));
    let read = |figure_name| {
        figure(&log, figure_name).unwrap_or_else(|error| panic!("{error}; see {}", dir.display()))
    };
    (read("tdec_fall_ns"), read("tdec_rise_ns"))
}

#[test]
fn planted_delay_adds_one_nanosecond_to_each_edge() {
    let (fall, rise) = times("plain", common::COMPARATOR);
    let (late_fall, late_rise) = times("delayed", &with_delay());

    assert!(fall > 0.0 && rise > 0.0, "decision times {fall} ns and {rise} ns");
    assert!((late_fall - fall - 1.0).abs() < 0.1, "fall {fall} ns, delayed {late_fall} ns");
    assert!((late_rise - rise - 1.0).abs() < 0.1, "rise {rise} ns, delayed {late_rise} ns");
}
