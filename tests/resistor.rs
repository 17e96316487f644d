// ==============================================================================
// resistor.rs  Resistance tables, reading and use
// ==============================================================================

use std::path::Path;

use cotilo::gmid::resistor::{self, ResistorTable};
use cotilo::sizing::plan::parse_mim_density;

fn table_text() -> String {
    let mut text = String::from("# res_xhigh_po resistance at the nom corner\n# corner = nom\n");
    text.push_str("temp_c\tw_um\tohm_per_um\tend_ohm\n");
    for temp in resistor::TEMPS_C {
        for (index, width) in resistor::WIDTHS_UM.iter().enumerate() {
            text.push_str(&format!("{temp}\t{width}\t{}\t{}\n", 1000.0 * (index + 1) as f64, 50.0));
        }
    }
    text
}

fn table() -> ResistorTable {
    ResistorTable::parse("case.tsv", &table_text()).unwrap()
}

#[test]
fn resistance_and_length_match_the_hand_calculation() {
    // Second width: 2000 ohm/um, 50 ohm of ends; 10 um gives 20,050 ohm.
    let ohm = table().ohm(0.69, 10.0, 27.0).unwrap();
    assert_eq!(ohm, 20_050.0);
    let length = table().length_um(0.69, 20_050.0, 27.0).unwrap();
    assert!((length - 10.0).abs() < 1e-9, "{length}");
}

#[test]
fn untabled_width_temperature_or_length_is_refused() {
    for (w, l, t) in [(0.7, 10.0, 27.0), (0.69, 10.0, 26.0), (0.69, 0.0, 27.0), (0.69, f64::NAN, 27.0)] {
        assert!(table().ohm(w, l, t).is_err(), "W {w} L {l} T {t}");
    }
    assert!(table().length_um(0.69, 10.0, 27.0).is_err(), "below the ends");
}

#[test]
fn garbled_or_truncated_tables_are_refused() {
    let text = table_text();
    let cases = [
        ("no corner", text.replace("# corner = nom\n", ""), "no `# corner = ` line"),
        ("garbled", text.replacen("\t50\n", "\tfifty\n", 1), "expected four numbers"),
        ("short row", text.replacen("\t50\n", "\n", 1), "expected four numbers"),
        ("truncated", text.lines().take(10).collect::<Vec<_>>().join("\n"), "truncated"),
        ("no columns", text.replace("temp_c\tw_um\tohm_per_um\tend_ohm\n", ""), "column names"),
        ("negative", text.replacen("\t1000\t", "\t-1000\t", 1), "must be positive"),
    ];
    for (name, text, what) in cases {
        let error = ResistorTable::parse("case.tsv", &text).unwrap_err();
        assert!(error.contains(what), "{name}: {error}");
        assert!(error.starts_with("case.tsv"), "{name}: {error}");
    }
}

#[test]
fn missing_table_and_unknown_corner_are_refused() {
    let error = resistor::open(Path::new("tests/cases/no_such_folder"), "nom").unwrap_err();
    assert!(error.contains("cannot read"), "{error}");
    let error = resistor::open(Path::new("build/gmid"), "typical").unwrap_err();
    assert!(error.contains("unknown resistor corner"), "{error}");
}

#[test]
fn deck_uses_the_kit_section_of_each_corner() {
    for (corner, section) in resistor::CORNERS {
        let deck = resistor::deck(corner, section, Path::new("/kit/sky130.lib.spice"));
        assert!(deck.starts_with(&format!("* res_{corner}.sp")), "{deck}");
        assert!(deck.contains(&format!("\n.lib /kit/sky130.lib.spice {section}\n")), "{deck}");
        assert!(deck.contains("set num_threads=1\n"));
        assert_eq!(deck.matches(" sky130_fd_pr__res_xhigh_po w=").count(), 10);
    }
}

#[test]
fn log_without_a_block_is_refused() {
    let error = resistor::convert("nom", "ngspice.log", "no figures here\n").unwrap_err();
    assert!(error.contains("holds 0 of the 15"), "{error}");
}

#[test]
fn mim_density_is_read_from_the_kit_line() {
    let line = ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n";
    assert_eq!(parse_mim_density("p.spice", line).unwrap(), 2e-15);
    assert!(parse_mim_density("p.spice", ".param other = 1\n").unwrap_err().contains("no sw_cap_mim_ca"));
    let garbled = ".param sw_cap_mim_ca = {two}\n";
    assert!(parse_mim_density("p.spice", garbled).unwrap_err().contains("cannot read"));
}
