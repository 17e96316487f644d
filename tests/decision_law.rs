// ==============================================================================
// decision_law.rs  Decision-time law, its table and its benches
// ==============================================================================

mod common;

use std::f64::consts::E;
use std::path::Path;

use common::{comparator_core, deck, figure, run, scratch};
use cotilo::sizing::decision::{
    self, collect, find, law_from_log, parse_laws, read_laws, render_laws, DecisionLaw, Fit, Form, Sense, DV_MV,
};

const COMP_LAW: &str = include_str!("../benches/comp_law.sp");
const COMP_TIME: &str = include_str!("../benches/comp_time.sp");
const LATCH_FLOOR: &str = include_str!("../benches/latch_floor.sp");

// ------------------------------------------------------------------------------
// Made-up laws
// ------------------------------------------------------------------------------

// td = 5 - 0.5 ln(dv / 1 mV) on the fall, with the rise 1 ns faster and bent at 1 mV
fn sample_law(condition: &str, netlist: &str) -> DecisionLaw {
    let fall = DV_MV.map(|dv| 5.0 - 0.5 * dv.ln());
    let mut rise = fall.map(|td| td - 1.0);
    rise[0] += 0.2;
    DecisionLaw::new(condition, netlist, [fall, rise])
}

fn sample_table() -> String {
    render_laws(&[sample_law("tt", "extracted"), sample_law("ss_m40", "latch_floor")])
}

fn parse(text: &str) -> Result<Vec<DecisionLaw>, String> {
    parse_laws("table.tsv", text)
}

// The table with its first data row changed by the closure
fn with_first_row(edit: impl Fn(&mut Vec<String>)) -> String {
    let text = sample_table();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let row = lines.iter().position(|line| line.starts_with("tt\t")).unwrap();
    let mut fields: Vec<String> = lines[row].split('\t').map(str::to_string).collect();
    edit(&mut fields);
    lines[row] = fields.join("\t");
    lines.join("\n") + "\n"
}

fn assert_err_contains<T: std::fmt::Debug>(result: Result<T, String>, words: &str) {
    match result {
        Ok(value) => panic!("accepted where `{words}` was expected: {value:?}"),
        Err(message) => assert!(message.contains(words), "`{message}` does not say `{words}`"),
    }
}

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

// ------------------------------------------------------------------------------
// Fit
// ------------------------------------------------------------------------------

// At dv = 1, e and e^2 mV, x = ln dv is 0, 1, 2. For td = 3.0, 2.0, 1.5 ns the means are
// 1 and 13/6, the covariance -1.5 and the variance 2, so slope = 0.75 ns and
// t1 = 13/6 + 0.75 = 35/12 ns. The residuals are 1/12, -1/6 and 1/12 ns.
#[test]
fn fit_of_three_points_matches_the_hand_calculation() {
    let fit = Fit::through(&[1.0, E, E * E], &[3.0, 2.0, 1.5]).unwrap();
    assert!(close(fit.slope_ns, 0.75, 1e-12), "{fit:?}");
    assert!(close(fit.t1_ns, 35.0 / 12.0, 1e-12), "{fit:?}");
    assert!(close(fit.residual_ns, 1.0 / 6.0, 1e-12), "{fit:?}");
}

#[test]
fn fit_of_an_exact_log_law_returns_its_constants() {
    let fit = Fit::of(&DV_MV.map(|dv| 5.0 - 0.5 * dv.ln()));
    assert!(close(fit.t1_ns, 5.0, 1e-12) && close(fit.slope_ns, 0.5, 1e-12), "{fit:?}");
    assert!(fit.residual_ns < 1e-12, "{fit:?}");
}

// The largest residual is found wherever it lies: a bump of 0.3 ns at 1 mV and a dip of
// 0.1 ns at 300 mV, then the same sizes the other way round. The reference residuals
// come from the normal equations.
#[test]
fn largest_residual_is_found_at_either_end() {
    let residuals = |td: &[f64; 6]| {
        let x = DV_MV.map(f64::ln);
        let n = 6.0;
        let (sx, sy) = (x.iter().sum::<f64>(), td.iter().sum::<f64>());
        let sxy: f64 = x.iter().zip(td).map(|(a, b)| a * b).sum();
        let sxx: f64 = x.iter().map(|a| a * a).sum();
        let b = (n * sxy - sx * sy) / (n * sxx - sx * sx);
        let a = (sy - b * sx) / n;
        let mut r = [0.0; 6];
        for slot in 0..6 {
            r[slot] = (td[slot] - a - b * x[slot]).abs();
        }
        r
    };
    for (first, last, largest) in [(0.3, -0.1, 0), (0.1, -0.3, 5)] {
        let mut td = DV_MV.map(|dv| 4.0 - 0.4 * dv.ln());
        td[0] += first;
        td[5] += last;
        let fit = Fit::of(&td);
        let r = residuals(&td);
        assert!(r.iter().all(|value| *value <= r[largest]), "{first} {last}: {r:?}");
        assert!(close(fit.residual_ns, r[largest], 1e-12), "{first} {last}: {fit:?}, {r:?}");
    }
}

#[test]
fn fit_refuses_bad_points() {
    assert_err_contains(Fit::through(&[1.0, 3.0], &[2.0]), "2 input differences for 1 times");
    assert_err_contains(Fit::through(&[0.0, 3.0], &[2.0, 1.0]), "needs dv above 0");
    assert_err_contains(Fit::through(&[3.0, 3.0], &[2.0, 1.0]), "two distinct");
}

// ------------------------------------------------------------------------------
// td_s
// ------------------------------------------------------------------------------

#[test]
fn td_s_reads_the_fit_and_holds_it_above_300_mv() {
    let law = sample_law("tt", "extracted");
    let fit = law.fall;
    let at = |dv_v: f64| law.td_s(dv_v, Sense::Fall).unwrap() * 1e9;

    assert!(close(at(1e-3), fit.t1_ns, 1e-9));
    assert!(close(at(0.999e-3), fit.t1_ns - fit.slope_ns * 0.999f64.ln(), 1e-9));
    assert!(at(0.999e-3) > at(1e-3));
    assert!(close(at(0.3), fit.t1_ns - fit.slope_ns * 300f64.ln(), 1e-9));
    assert!(close(at(0.301), at(0.3), 1e-12));
    assert!(at(0.299) > at(0.3));

    // the rise is its own fit, 1 ns faster
    let rise = law.td_s(0.01, Sense::Rise).unwrap() * 1e9;
    assert!(close(rise, law.rise.t1_ns - law.rise.slope_ns * 10f64.ln(), 1e-9));
    assert!(rise < at(0.01) - 0.5);
}

#[test]
fn measured_form_joins_the_points() {
    let law = sample_law("tt", "extracted");
    let rise = law.measured_ns[1];
    let at = |dv_v: f64| law.td_s_in(dv_v, Sense::Rise, Form::Measured).unwrap() * 1e9;

    assert!(close(at(1e-3), rise[0], 1e-9));
    assert!(close(at(10e-3), rise[2], 1e-9));
    assert!(close(at(0.3), rise[5], 1e-9));
    assert!(close(at(0.301), rise[5], 1e-9));
    let half = (1.0 * 3.0f64).sqrt() * 1e-3;
    assert!(close(at(half), (rise[0] + rise[1]) / 2.0, 1e-9));
    let below = rise[0] + (rise[0] - rise[1]) * 0.999f64.ln().abs() / 3f64.ln();
    assert!(close(at(0.999e-3), below, 1e-9), "{} {below}", at(0.999e-3));
}

#[test]
fn td_s_is_infinite_at_zero_and_refuses_negative_or_nan() {
    let law = sample_law("tt", "extracted");
    for form in [Form::LogFit, Form::Measured] {
        assert_eq!(law.td_s_in(0.0, Sense::Fall, form), Ok(f64::INFINITY));
        assert_err_contains(law.td_s_in(-1e-6, Sense::Rise, form), "at least 0");
        assert_err_contains(law.td_s_in(f64::NAN, Sense::Fall, form), "at least 0");
    }
}

// A law that turns negative when extrapolated is an error, not a negative time.
#[test]
fn td_s_refuses_a_time_below_zero() {
    let flat = DV_MV.map(|dv| 0.2 + 0.1 * dv.ln());
    let law = DecisionLaw::new("tt", "extracted", [flat, flat]);
    assert_err_contains(law.td_s(1e-6, Sense::Fall), "gives td");
    assert!(law.td_s(1e-3, Sense::Fall).is_ok());
}

// ------------------------------------------------------------------------------
// Table
// ------------------------------------------------------------------------------

#[test]
fn rendered_table_reads_back() {
    let laws = parse(&sample_table()).unwrap();
    assert_eq!(laws.len(), 2);
    let law = find(&laws, "ss_m40", "latch_floor").unwrap();
    let made = sample_law("ss_m40", "latch_floor");
    for sense in Sense::BOTH {
        for slot in 0..6 {
            let (read, kept) = (law.measured_ns[sense.index()][slot], made.measured_ns[sense.index()][slot]);
            assert!(close(read, kept, 5e-5), "{read} {kept}");
        }
    }
}

#[test]
fn missing_file_fails() {
    assert_err_contains(read_laws(Path::new("tests/cases/no_such_law.tsv")), "no_such_law.tsv: cannot read");
}

#[test]
fn garbled_row_fails() {
    let text = with_first_row(|fields| fields[5] = "1.2.3".to_string());
    assert_err_contains(parse(&text), "td_10mv_ns is not a number: \"1.2.3\"");
    let text = with_first_row(|fields| fields[2] = "up".to_string());
    assert_err_contains(parse(&text), "sense \"up\"");
    let text = with_first_row(|fields| fields[0] = "nokit".to_string());
    assert_err_contains(parse(&text), "condition \"nokit\"");
}

#[test]
fn row_with_a_missing_column_fails() {
    let text = with_first_row(|fields| {
        fields.remove(4);
    });
    assert_err_contains(parse(&text), "11 fields where the header has 12");
}

#[test]
fn duplicate_row_fails() {
    let text = sample_table();
    let row = text.lines().find(|line| line.starts_with("tt\t")).unwrap();
    assert_err_contains(parse(&format!("{text}{row}\n")), "a second tt extracted fall row");
}

#[test]
fn law_without_one_sense_fails() {
    let text: String = sample_table()
        .lines()
        .filter(|line| !line.starts_with("tt\textracted\trise"))
        .map(|line| format!("{line}\n"))
        .collect();
    assert_err_contains(parse(&text), "tt extracted has no rise row");
}

#[test]
fn wrong_header_or_empty_table_fails() {
    let text = sample_table().replace("slope_ns", "tau_ns");
    assert_err_contains(parse(&text), "the header must read");
    assert_err_contains(parse("# nothing\n"), "no header");
}

// A fit edited by hand fails once it is off by more than the printed rounding.
#[test]
fn stored_fit_must_match_its_values() {
    let stored = sample_law("tt", "extracted").fall.slope_ns;
    let shifted = |offset: f64| with_first_row(|fields| fields[10] = format!("{:.4}", stored + offset));
    assert!(parse(&shifted(1e-4)).is_ok());
    assert_err_contains(parse(&shifted(3e-4)), "slope_ns reads");
}

#[test]
fn time_must_be_above_zero() {
    assert_err_contains(parse(&with_first_row(|fields| fields[8] = "0.0000".to_string())), "td_300mv_ns must be above 0");
}

#[test]
fn find_of_an_unknown_condition_or_netlist_fails() {
    let laws = parse(&sample_table()).unwrap();
    assert_err_contains(find(&laws, "nokit", "extracted"), "no decision law for nokit extracted");
    assert_err_contains(find(&laws, "tt", "schematic"), "the table has tt extracted, ss_m40 latch_floor");
}

// ------------------------------------------------------------------------------
// Committed table
// ------------------------------------------------------------------------------

#[test]
fn committed_table_has_every_run() {
    let laws = read_laws(Path::new(decision::LAW_PATH)).unwrap();
    assert_eq!(laws.len(), decision::RUNS.len());
    for (condition, netlist) in decision::RUNS {
        find(&laws, condition, netlist).unwrap();
    }
    let text = std::fs::read_to_string(decision::LAW_PATH).unwrap();
    assert!(text.contains("`make comp-law`") && text.contains("rerun it rather than edit"));
}

// Each committed law must fall from 1 mV to 300 mV and stay above zero in both forms, and
// its log fit must be close (FIT_SHARE_LIMIT). A law that misses is listed in misses.txt.
#[test]
fn committed_laws_hold_in_both_forms() {
    let laws = read_laws(Path::new(decision::LAW_PATH)).unwrap();
    for law in &laws {
        for form in [Form::LogFit, Form::Measured] {
            let mut details = Vec::new();
            for sense in Sense::BOTH {
                let small = law.td_s_in(1e-3, sense, form);
                let large = law.td_s_in(0.3, sense, form);
                match (small, large) {
                    (Ok(small), Ok(large)) if small > large => {}
                    (small, large) => details.push(format!("{} at 1 mV {small:?}, at 300 mV {large:?}", sense.name())),
                }
                if form == Form::LogFit && law.fit_is_poor(sense) {
                    details.push(format!("{} fit off by {:.1} % of td", sense.name(), 100.0 * law.worst_share(sense)));
                }
            }
            let name = match form {
                Form::LogFit => "fit",
                Form::Measured => "measured",
            };
            let case = format!("law_{name}_{}_{}", law.condition, law.netlist);
            common::judge(&case, details.is_empty(), &details.join("; "));
        }
    }
}

#[test]
fn fit_share_limit_is_judged_just_past_it() {
    // one point off the exact law by a share of td just under and just over the limit
    for (share, poor) in [(0.099, false), (0.101, true)] {
        let exact = DV_MV.map(|dv| 5.0 - 0.5 * dv.ln());
        let mut bent = exact;
        let fit_share = |td: &[f64; 6]| {
            let fit = Fit::of(td);
            td.iter().zip(DV_MV).map(|(t, dv)| (t - fit.at_ns(dv)).abs() / t).fold(0.0, f64::max)
        };
        // scale the bump until the largest share is the one wanted
        let (mut low, mut high) = (0.0, 5.0);
        for _ in 0..100 {
            let bump = (low + high) / 2.0;
            bent[2] = exact[2] + bump;
            if fit_share(&bent) < share {
                low = bump;
            } else {
                high = bump;
            }
        }
        let law = DecisionLaw::new("tt", "extracted", [bent, exact]);
        assert!(close(law.worst_share(Sense::Fall), share, 1e-6), "{}", law.worst_share(Sense::Fall));
        assert_eq!(law.fit_is_poor(Sense::Fall), poor, "share {share}");
        assert!(!law.fit_is_poor(Sense::Rise));
    }
}

// ------------------------------------------------------------------------------
// Logs of the runs
// ------------------------------------------------------------------------------

fn sample_log(kept: f64) -> String {
    let mut log = String::from("Circuit: * comp_law\n");
    for (slot, dv) in DV_MV.iter().enumerate() {
        log += &format!("td_fall_{dv}mv_ns = {}\n", 3.0 - 0.1 * slot as f64);
        log += &format!("td_rise_{dv}mv_ns = {}\n", 2.0 - 0.1 * slot as f64);
    }
    log + &format!("kept_low_frac = {kept}\n")
}

#[test]
fn log_figures_fill_the_law() {
    let law = law_from_log("tt", "extracted", "run.log", &sample_log(0.7)).unwrap();
    assert!(close(law.measured_ns[0][0], 3.0, 1e-12) && close(law.measured_ns[1][5], 1.5, 1e-12));
}

#[test]
fn log_with_an_error_or_a_missing_figure_fails() {
    let voided = sample_log(0.7) + "Error: measure  d13  when(WHEN) : out of interval\n";
    assert_err_contains(law_from_log("tt", "extracted", "run.log", &voided), "ngspice reported");
    let short = sample_log(0.7).replace("td_rise_30mv_ns", "td_rise_30mv");
    assert_err_contains(law_from_log("tt", "extracted", "run.log", &short), "no td_rise_30mv_ns line");
    let early = sample_log(0.7).replace("td_fall_3mv_ns = 2.9", "td_fall_3mv_ns = 0");
    assert_err_contains(law_from_log("tt", "extracted", "run.log", &early), "before its edge");
}

#[test]
fn latch_whose_kept_side_fell_fails() {
    assert_err_contains(law_from_log("tt", "latch_floor", "run.log", &sample_log(0.5)), "resolved the wrong way");
    assert!(law_from_log("tt", "latch_floor", "run.log", &sample_log(0.51)).is_ok());
    let bare = sample_log(0.7).replace("kept_low_frac", "kept");
    assert_err_contains(law_from_log("tt", "latch_floor", "run.log", &bare), "no kept_low_frac line");
}

#[test]
fn missing_run_fails_by_name() {
    let dir = scratch("decision_law", "runs");
    for (condition, netlist) in decision::RUNS.iter().skip(1) {
        std::fs::write(dir.join(format!("{condition}-{netlist}.log")), sample_log(0.7)).unwrap();
    }
    assert_err_contains(collect(&dir), "tt-extracted.log: cannot read the run");
    std::fs::write(dir.join("tt-extracted.log"), sample_log(0.7)).unwrap();
    assert_eq!(collect(&dir).unwrap().len(), decision::RUNS.len());
}

// ------------------------------------------------------------------------------
// comp_law bench
// ------------------------------------------------------------------------------

// The schematic comparator behind a source in series with VINT, which adds `offset_mv`
// to every input the comparator sees.
fn with_offset(offset_mv: f64) -> String {
    format!(
        "{}\n\
         .subckt kd1s_comp CK VINT VCM D VDD VSS\n\
         VOFFSET vint_core VINT {offset_mv}m\n\
         XCORE CK vint_core VCM D VDD VSS kd1s_core\n\
         .ends kd1s_comp",
        comparator_core()
    )
}

fn comp_law_times(name: &str, cells: &str) -> ([f64; 6], [f64; 6]) {
    let dir = scratch("comp_law", name);
    let log = run(&dir, &deck(COMP_LAW, cells));
    let law = law_from_log("tt", "schematic", &dir.display().to_string(), &log).unwrap_or_else(|error| panic!("{error}"));
    (law.measured_ns[0], law.measured_ns[1])
}

// With 0.5 mV planted on VINT, the -1 mV fall sees -0.5 mV and must slow down, and the
// +1 mV rise sees +1.5 mV and must speed up, but stay slower than at +3 mV. A swapped
// sense moves both the other way. The 1 mV figures must also repeat comp_time's, which
// times the same two decisions from its own deck.
#[test]
fn planted_offset_moves_the_one_millivolt_decisions() {
    let (fall, rise) = comp_law_times("plain", common::COMPARATOR);
    let (late_fall, early_rise) = comp_law_times("offset", &with_offset(0.5));

    for (sense, times) in [("fall", fall), ("rise", rise)] {
        assert!(times.iter().all(|td| *td > 0.0 && *td < 10.0), "{sense} {times:?}");
        assert!(times[0] > times[5], "{sense} {times:?}");
    }
    assert!(late_fall[0] > fall[0] + 0.05, "fall {} ns, with the offset {} ns", fall[0], late_fall[0]);
    assert!(early_rise[0] < rise[0] - 0.02, "rise {} ns, with the offset {} ns", rise[0], early_rise[0]);
    assert!(early_rise[0] > rise[1], "rise at 3 mV {} ns, at 1.5 mV {} ns", rise[1], early_rise[0]);

    let dir = scratch("comp_law", "comp_time");
    let log = run(&dir, &deck(COMP_TIME, common::COMPARATOR));
    let (time_fall, time_rise) = (figure(&log, "tdec_fall_ns").unwrap(), figure(&log, "tdec_rise_ns").unwrap());
    assert!(close(fall[0], time_fall, 0.01 * time_fall), "comp_law {} ns, comp_time {time_fall} ns", fall[0]);
    assert!(close(rise[0], time_rise, 0.01 * time_rise), "comp_law {} ns, comp_time {time_rise} ns", rise[0]);
}

// The 300 mV figures of the decision-time rows, read back from comp_time's own deck with
// its input raised from 1 mV to 300 mV. The senses lie about 2 % apart there at tt,
// so this catches a wrong scale or edge, and the 1 mV test catches a swapped sense.
#[test]
fn three_hundred_millivolt_decisions_repeat_in_comp_time() {
    let (fall, rise) = comp_law_times("plain_300", common::COMPARATOR);
    let bench = COMP_TIME.replace("pulse(1m -1m", "pulse(300m -300m");
    assert_ne!(bench, COMP_TIME, "comp_time no longer steps its input as pulse(1m -1m ...)");

    let dir = scratch("comp_law", "comp_time_300");
    let log = run(&dir, &deck(&bench, common::COMPARATOR));
    let (time_fall, time_rise) = (figure(&log, "tdec_fall_ns").unwrap(), figure(&log, "tdec_rise_ns").unwrap());
    assert!(close(fall[5], time_fall, 0.02 * time_fall), "comp_law {} ns, comp_time {time_fall} ns", fall[5]);
    assert!(close(rise[5], time_rise, 0.02 * time_rise), "comp_law {} ns, comp_time {time_rise} ns", rise[5]);
}

// ------------------------------------------------------------------------------
// latch_floor bench
// ------------------------------------------------------------------------------

// A linear latch in place of the devices: op and on on 5 fF each, pushed apart by 25 uS
// each while EN is high. op - on grows as exp(t / tau) with tau = C / (2 gm) = 100 ps from
// the middle of the EN ramp, and the common mode stays at VDD - dv/2, so the falling output
// reaches VDD/2 after tau ln((VDD - dv) / dv). The push fades above 2 VDD apart, long
// after the crossing, so that the run stays finite.
const IDEAL_LATCH: &str = "\
.subckt latch op on en vdd
C1    op 0 5f
C2    on 0 5f
BOP   0 op i = 25u*(v(op)-v(on))*v(en)/v(vdd)/(1+pow(abs(v(op)-v(on))/(2*v(vdd)),8))
BON   0 on i = 25u*(v(on)-v(op))*v(en)/v(vdd)/(1+pow(abs(v(op)-v(on))/(2*v(vdd)),8))
.ends latch";

#[test]
fn latch_floor_reads_an_ideal_latch() {
    let start = LATCH_FLOOR.find(".subckt latch").expect("the bench has a latch subcircuit");
    let end = LATCH_FLOOR.find(".ends latch").expect("the bench ends its latch") + ".ends latch".len();
    let bench = format!("{}{IDEAL_LATCH}{}", &LATCH_FLOOR[..start], &LATCH_FLOOR[end..]);

    let dir = scratch("latch_floor", "ideal");
    let log = run(&dir, &deck(&bench, ""));
    let law = law_from_log("tt", "latch_floor", &dir.display().to_string(), &log).unwrap_or_else(|error| panic!("{error}"));
    for sense in Sense::BOTH {
        for (slot, dv_mv) in DV_MV.iter().enumerate() {
            let expected = 0.1 * ((1200.0 - dv_mv) / dv_mv).ln();
            let read = law.measured_ns[sense.index()][slot];
            assert!(close(read, expected, 0.02 * expected), "{} {dv_mv} mV: {read} ns, expected {expected} ns", sense.name());
        }
    }
}
