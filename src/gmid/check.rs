// ==============================================================================
// check.rs  Table lookups against a direct ngspice operating point
// ==============================================================================

use std::fmt;
use std::fmt::Write as _;
use std::path::Path;

use super::grid::{self, Polarity};
use super::table::{Bias, Point};

// Half the gate step of the central difference that gives gm
const GM_STEP_V: f64 = 1e-3;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Direct {
    pub id_a:  f64,
    pub gm_s:  f64,
    pub vth_v: f64,
}

// One device at one bias, from its own terminals: ID from the drain source's current, gm
// from a central difference of that current over +/-1 mV of gate voltage, VTH from the
// model's operating point. Pfet terminals are mirrored about a grounded source, and its
// current and gm are taken as magnitudes.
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
    let _ = writeln!(out, "VG  g  0  {}", sign * bias.vgs_v);
    let _ = writeln!(out, "VD  d  0  {}", sign * bias.vds_v);
    let _ = writeln!(out, "VB  b  0  {}", -sign * bias.vsb_v);
    let _ = writeln!(out, "XM  d g 0 b {name} W={w_um} L={}", bias.l_um);
    let _ = write!(
        out,
        ".control\n\
         set num_threads=1\n\
         op\n\
         let id = {sign} * -i(vd)\n\
         let vth = @m.xm.m{name}[vth]\n\
         echo \"direct_id_a = $&id\"\n\
         echo \"direct_vth_v = $&vth\"\n\
         alter vg dc = {low}\n\
         op\n\
         let low = {sign} * -i(vd)\n\
         set low = \"$&low\"\n\
         alter vg dc = {high}\n\
         op\n\
         let gm = ({sign} * -i(vd) - $low) / {two_steps}\n\
         echo \"direct_gm_s = $&gm\"\n\
         .endc\n\
         .end\n",
        low = sign * (bias.vgs_v - GM_STEP_V),
        high = sign * (bias.vgs_v + GM_STEP_V),
        two_steps = 2.0 * GM_STEP_V,
    );
    out
}

fn figure(log: &str, name: &str) -> Result<f64, String> {
    let prefix = format!("{name} =");
    let line = log
        .lines()
        .rev()
        .find(|line| line.trim_start().starts_with(&prefix))
        .ok_or(format!("no `{name}` line in the ngspice output"))?;
    let text = line.split('=').nth(1).unwrap_or("").trim();
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or(format!("{name} is not a number: {text:?}"))
}

pub fn parse(log: &str) -> Result<Direct, String> {
    Ok(Direct {
        id_a:  figure(log, "direct_id_a")?,
        gm_s:  figure(log, "direct_gm_s")?,
        vth_v: figure(log, "direct_vth_v")?,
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
            "{:<4} table {:>12.5e}  direct {:>12.5e}  error {:.3} %",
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

pub fn compare(point: &Point, w_um: f64, direct: &Direct) -> [Agreement; 3] {
    let id = point.id_per_w_a_um * w_um;
    [
        agreement("ID", id, direct.id_a),
        agreement("gm", point.gm_id_per_v * id, direct.gm_s),
        agreement("VTH", point.vth_v, direct.vth_v),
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

    const DIRECT: Direct = Direct { id_a: 2e-5, gm_s: 2e-4, vth_v: -0.19 };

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
        assert!(parse("direct_id_a = 1e-5\ndirect_vth_v = 0.4\n").is_err());
        assert!(parse("direct_id_a = 1e-5\ndirect_gm_s = nan\ndirect_vth_v = 0.4\n").is_err());
        assert!(parse("direct_id_a = x\ndirect_gm_s = 1\ndirect_vth_v = 0.4\n").is_err());
        let direct = parse("direct_id_a = 1e-5\ndirect_gm_s = 2e-4\ndirect_vth_v = 0.4\n").unwrap();
        assert_eq!(direct, Direct { id_a: 1e-5, gm_s: 2e-4, vth_v: 0.4 });
    }
}
