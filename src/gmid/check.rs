// ==============================================================================
// check.rs  Table lookups against a direct ngspice operating point
// ==============================================================================

use std::fmt;
use std::fmt::Write as _;
use std::path::Path;

use super::grid::{self, Polarity};
use super::table::{Bias, Point};
use crate::ngspice::figure;

// Half steps of the central differences that give gm and gds
const GM_STEP_V:  f64 = 1e-3;
const GDS_STEP_V: f64 = 10e-3;

// Frequency of the small-signal gate current that gives Cgg
const CGG_HZ: f64 = 1e6;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Direct {
    pub id_a:    f64,
    pub gm_s:    f64,
    pub gds_s:   f64,
    pub vth_v:   f64,
    pub vdsat_v: f64,
    pub cgg_f:   f64,
}

// One device at one bias, from its own terminals. ID is the drain source's current, gm and
// gds are central differences of that current over the gate and drain voltages, Cgg comes
// from the gate's small-signal current at 1 MHz, and VTH and VDSsat are the model's own.
// Pfet terminals are mirrored about a grounded source, and its current, gm and gds are taken
// as magnitudes.
pub fn deck(models: &Path, corner: &str, device: &str, w_um: f64, bias: &Bias) -> String {
    let model = grid::model(device).expect("a known device");
    let sign = match model.polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    };
    let name = model.name();
    let mut out = String::new();
    let _ = writeln!(out, "* direct operating point of {device} at {corner}");
    let _ = writeln!(out, ".lib {} {corner}", models.display());
    let _ = writeln!(out, ".temp {}", bias.temp_c);
    let _ = writeln!(out, "VG  g  0  dc {} ac 1", sign * bias.vgs_v);
    let _ = writeln!(out, "VD  d  0  {}", sign * bias.vds_v);
    let _ = writeln!(out, "VB  b  0  {}", -sign * bias.vsb_v);
    let _ = writeln!(out, "XM  d g 0 b {name} W={w_um} L={}", bias.l_um);
    let _ = write!(
        out,
        ".control\n\
         set num_threads=1\n\
         \n\
         * current, threshold, saturation voltage\n\
         op\n\
         let id = {sign} * -i(vd)\n\
         let vth = @m.xm.m{name}[vth]\n\
         let vdsat = @m.xm.m{name}[vdsat]\n\
         echo \"direct_id_a = $&id\"\n\
         echo \"direct_vth_v = $&vth\"\n\
         echo \"direct_vdsat_v = $&vdsat\"\n"
    );
    difference(&mut out, "gm", "vg", sign, bias.vgs_v, GM_STEP_V);
    difference(&mut out, "gds", "vd", sign, bias.vds_v, GDS_STEP_V);
    let _ = write!(
        out,
        "\n\
         * Cgg from the gate current, which leads the gate voltage by 90 degrees\n\
         ac lin 1 {CGG_HZ} {CGG_HZ}\n\
         let cgg = -imag(i(vg)) / (2 * pi * {CGG_HZ})\n\
         echo \"direct_cgg_f = $&cgg\"\n\
         .endc\n\
         .end\n"
    );
    out
}

// Central difference of the drain current over one source's voltage, which is left where
// it started. The first current is kept in a shell variable, because each op makes a new
// plot.
fn difference(out: &mut String, quantity: &str, source: &str, sign: f64, volts: f64, step: f64) {
    let _ = write!(
        out,
        "\n\
         * {quantity}\n\
         alter {source} dc = {low}\n\
         op\n\
         let low = {sign} * -i(vd)\n\
         set low = \"$&low\"\n\
         alter {source} dc = {high}\n\
         op\n\
         let {quantity} = ({sign} * -i(vd) - $low) / {span}\n\
         echo \"direct_{quantity}_s = $&{quantity}\"\n\
         alter {source} dc = {start}\n",
        low = sign * (volts - step),
        high = sign * (volts + step),
        span = 2.0 * step,
        start = sign * volts,
    );
}

pub fn parse(log: &str) -> Result<Direct, String> {
    Ok(Direct {
        id_a:    figure(log, "direct_id_a")?,
        gm_s:    figure(log, "direct_gm_s")?,
        gds_s:   figure(log, "direct_gds_s")?,
        vth_v:   figure(log, "direct_vth_v")?,
        vdsat_v: figure(log, "direct_vdsat_v")?,
        cgg_f:   figure(log, "direct_cgg_f")?,
    })
}

// ------------------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Agreement {
    pub quantity:  &'static str,
    pub table:     f64,
    pub direct:    f64,
    pub error_pct: f64,
}

impl Agreement {
    pub fn within(&self, tolerance_pct: f64) -> bool {
        self.error_pct.is_finite() && self.error_pct <= tolerance_pct
    }
}

impl fmt::Display for Agreement {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{:<6} table {:>12.5e}  direct {:>12.5e}  error {:.3} %",
            self.quantity, self.table, self.direct, self.error_pct
        )
    }
}

// Relative error against the direct figure; a zero direct figure gives an infinite error,
// never a pass.
fn agreement(quantity: &'static str, table: f64, direct: f64) -> Agreement {
    let error_pct = if direct == 0.0 {
        f64::INFINITY
    } else {
        ((table - direct) / direct).abs() * 100.0
    };
    Agreement { quantity, table, direct, error_pct }
}

pub fn compare(point: &Point, w_um: f64, direct: &Direct) -> [Agreement; 6] {
    let id = point.id_per_w_a_um * w_um;
    [
        agreement("ID", id, direct.id_a),
        agreement("gm", point.gm_id_per_v * id, direct.gm_s),
        agreement("VTH", point.vth_v, direct.vth_v),
        agreement("gm/gds", point.gm_gds, direct.gm_s / direct.gds_s),
        agreement("VDSsat", point.vdsat_v, direct.vdsat_v),
        agreement("Cgg", point.cgg_per_w_ff_um * w_um * 1e-15, direct.cgg_f),
    ]
}

// ------------------------------------------------------------------------------
// Unit tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn point(id_per_w: f64, gm_id: f64, vth: f64) -> Point {
        Point::from_array([id_per_w, gm_id, 50.0, vth, 0.1, 1.0])
    }

    // Agrees exactly with point(1e-5, 10.0, -0.19) at W = 2 um
    const DIRECT: Direct = Direct {
        id_a:    2e-5,
        gm_s:    2e-4,
        gds_s:   4e-6,
        vth_v:   -0.19,
        vdsat_v: 0.1,
        cgg_f:   2e-15,
    };

    const OUTPUT: &str = "direct_id_a = 1e-5\ndirect_vth_v = 0.4\ndirect_vdsat_v = 0.1\n\
                          direct_gm_s = 2e-4\ndirect_gds_s = 2e-6\ndirect_cgg_f = 3e-15\n";

    #[test]
    fn equal_figures_agree() {
        let checks = compare(&point(1e-5, 10.0, -0.19), 2.0, &DIRECT);
        assert!(checks.iter().all(|check| check.within(1e-9)), "{checks:?}");
    }

    #[test]
    fn threshold_of_the_wrong_sign_fails() {
        let checks = compare(&point(1e-5, 10.0, 0.19), 2.0, &DIRECT);
        assert!(!checks[2].within(2.0), "{}", checks[2]);
        assert!((checks[2].error_pct - 200.0).abs() < 1e-9);
    }

    #[test]
    fn doubled_or_halved_gm_fails() {
        for gm_id in [20.0, 5.0] {
            let checks = compare(&point(1e-5, gm_id, -0.19), 2.0, &DIRECT);
            assert!(checks[0].within(2.0));
            assert!(!checks[1].within(2.0), "{}", checks[1]);
        }
    }

    #[test]
    fn doubled_or_halved_gain_saturation_or_capacitance_fails() {
        let base = point(1e-5, 10.0, -0.19).to_array();
        for (column, check) in [(2, 3), (4, 4), (5, 5)] {
            for factor in [2.0, 0.5] {
                let mut values = base;
                values[column] *= factor;
                let checks = compare(&Point::from_array(values), 2.0, &DIRECT);
                assert!(!checks[check].within(2.0), "{}", checks[check]);
                let others = checks.iter().enumerate().filter(|(k, _)| *k != check);
                assert!(others.into_iter().all(|(_, other)| other.within(1e-9)));
            }
        }
    }

    #[test]
    fn just_past_two_percent_fails() {
        let inside = agreement("ID", 1.0199, 1.0);
        let outside = agreement("ID", 1.0201, 1.0);
        assert!(inside.within(2.0) && !outside.within(2.0));
        assert!(!agreement("ID", 0.9799, 1.0).within(2.0));
    }

    #[test]
    fn zero_direct_figure_never_passes() {
        assert!(!agreement("VTH", 0.0, 0.0).within(2.0));
    }

    #[test]
    fn missing_or_garbled_output_fails() {
        let direct = parse(OUTPUT).unwrap();
        assert_eq!(direct.gds_s, 2e-6);
        assert_eq!(direct.cgg_f, 3e-15);
        assert!(parse(&OUTPUT.replace("direct_gds_s = 2e-6\n", "")).is_err());
        assert!(parse(&OUTPUT.replace("2e-4", "nan")).is_err());
        assert!(parse(&OUTPUT.replace("= 0.4", "= x")).is_err());
    }
}
