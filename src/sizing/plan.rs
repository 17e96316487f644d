// ==============================================================================
// plan.rs  Chosen sizes of the modulator and their predictions
// ==============================================================================

use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::design::{Comparator, DecisionCeiling, Design, Device};
use crate::gmid::resistor::{self, ResistorTable};
use crate::gmid::{table, Table, CORNERS};
use crate::netlist;
use crate::sizing::decision::{self, DecisionLaw};
use crate::sizing::offset::{self, Matching};
use crate::sizing::margin;
use crate::sizing::r#loop::{Amplifier, Feedback, LateReading, Loop};
use crate::sizing::study;
use crate::sizing::swing::Integrator;
use crate::sizing::vco::{Condition, Ring, Stage, VcoError, VCTL_MIN_V};

pub const SIZING_TOML_PATH: &str = "kd1s/sizing.toml";
pub const SIZES_TCL_PATH:   &str = "kd1s/sizes.tcl";
pub const REPORT_PATH:      &str = "kd1s/sizing.md";
pub const DECISION_ROWS_PATH: &str = "kd1s/decision_rows.toml";
pub const MATCHING_PATH:    &str = "designs/matching_tt_mm.txt";

pub const NATIVE: &str = "nfet_03v3_nvt";
pub const NFET:   &str = "nfet_01v8_lvt";
pub const PFET:   &str = "pfet_01v8_lvt";

// Level of the swing figure, as the specification's tone
pub const TONE_DBFS: f64 = -6.0;

// Loop model runs of the sizing: the slowest crossing sets RC, over 16 tone phases of
// 1,024 words at the tone rule
pub const SWING_CONDITION: &str = "ss_m40";
pub const SWING_WORDS:     usize = 1024;
pub const SWING_PHASES:    usize = 16;
pub const EXTRACTED:       &str = "extracted";
pub const LAW_PATH:        &str = decision::LAW_PATH;

// Resistor lengths tried for the V-to-I stage, in um
const RESISTOR_LENGTHS_UM: [f64; 16] = [
    1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0, 15.0, 20.0, 30.0, 40.0, 50.0, 70.0, 100.0, 150.0,
];

// Drawn sizes are rounded to this grid, in um
const SIZE_GRID_UM: f64 = 0.01;

// ------------------------------------------------------------------------------
// Corners of the specification
// ------------------------------------------------------------------------------

// Process, supply, temperature and resistor corner of a prediction
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub name:    String,
    pub process: String,
    pub vdd_v:   f64,
    pub temp_c:  f64,
    pub res:     String,
}

// The three corners of the specification, at which `cotilo predict` prints
pub fn spec_points() -> Vec<Point> {
    let point = |name: &str, process: &str, vdd_v, temp_c, res: &str| Point {
        name: name.to_string(),
        process: process.to_string(),
        vdd_v,
        temp_c,
        res: res.to_string(),
    };
    vec![
        point("tt", "tt", 1.2, 27.0, "nom"),
        point("ss", "ss", 1.0, 125.0, "high"),
        point("ff", "ff", 1.4, -40.0, "low"),
    ]
}

// Points at which the comparator's offset is sized: the corners of the specification and
// the crossing of fast devices, the highest temperature and the lowest supply, where the
// input stage gives the latch the least gain
pub fn offset_points(design: &Design) -> Vec<Point> {
    let hottest = design.temperature.points_c.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let mut points = spec_points();
    points.push(Point {
        name:    format!("ff at {} V, {} C", design.supply.vdd_min_v, hottest),
        process: "ff".to_string(),
        vdd_v:   design.supply.vdd_min_v,
        temp_c:  hottest,
        res:     "low".to_string(),
    });
    points
}

// ------------------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------------------

// The tables of one process corner: the lvt pair that the offset model reads, and the
// native device
pub struct CornerTables {
    pub mos:    offset::Tables,
    pub native: Table,
}

// Tables opened once and kept
pub struct Kit {
    pub dir:       PathBuf,
    corners:       HashMap<String, CornerTables>,
    resistors:     HashMap<String, ResistorTable>,
    pub mim_f_um2: f64,
    pub matching:  Matching,
    pub laws:      Vec<DecisionLaw>,
}

impl Kit {
    pub fn open(dir: &Path, pdk_root: &Path, matching: &Path, laws: &Path) -> Result<Kit, String> {
        let matching = offset::read_matching(matching).map_err(|e| e.to_string())?;
        let laws = decision::read_laws(laws)?;
        let mut corners = HashMap::new();
        for corner in CORNERS {
            let mos = offset::Tables::open(dir, corner).map_err(|e| e.to_string())?;
            let native = table::open(dir, NATIVE, corner).map_err(|e| e.to_string())?;
            corners.insert(corner.to_string(), CornerTables { mos, native });
        }
        let mut resistors = HashMap::new();
        for (corner, _) in resistor::CORNERS {
            resistors.insert(corner.to_string(), resistor::open(dir, corner)?);
        }
        Ok(Kit {
            dir: dir.to_path_buf(),
            corners,
            resistors,
            mim_f_um2: mim_density(pdk_root)?,
            matching,
            laws,
        })
    }

    pub fn corner(&self, corner: &str) -> Result<&CornerTables, String> {
        self.corners.get(corner).ok_or_else(|| format!("no tables at the {corner} corner"))
    }

    pub fn device(&self, device: &str, corner: &str) -> Result<&Table, String> {
        let tables = self.corner(corner)?;
        match device {
            NATIVE => Ok(&tables.native),
            NFET => Ok(&tables.mos.nfet),
            PFET => Ok(&tables.mos.pfet),
            _ => Err(format!("no {device} table at the {corner} corner")),
        }
    }

    pub fn resistor(&self, corner: &str) -> Result<&ResistorTable, String> {
        self.resistors.get(corner).ok_or_else(|| format!("no resistor table at {corner}"))
    }
}

// Capacitance per area of cap_mim_m3_1, as the kit's nominal parameters set it
pub fn mim_density(pdk_root: &Path) -> Result<f64, String> {
    let path = pdk_root.join("sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice");
    let file = path.display().to_string();
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{file}: cannot read: {e}"))?;
    parse_mim_density(&file, &text)
}

pub fn parse_mim_density(file: &str, text: &str) -> Result<f64, String> {
    let line = text
        .lines()
        .find(|line| line.split_whitespace().nth(1) == Some("sw_cap_mim_ca"))
        .ok_or_else(|| format!("{file}: no sw_cap_mim_ca parameter"))?;
    let value = line
        .split_once('{')
        .and_then(|(_, rest)| {
            let end = rest.find(['+', '}']).unwrap_or(rest.len());
            rest[..end].trim().parse::<f64>().ok()
        })
        .filter(|value| *value > 0.0 && value.is_finite())
        .ok_or_else(|| format!("{file}: cannot read sw_cap_mim_ca from `{}`", line.trim()))?;
    Ok(value)
}

// ------------------------------------------------------------------------------
// Sized design
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Sizing {
    pub sized:      SizedTable,
    pub comparator: Comparator,
    pub offset:     OffsetSizing,
    pub vtoi:       VtoISizing,
    pub ring:       RingSizing,
    pub integrator: IntegratorSizing,
    #[serde(rename = "loop")]
    pub loop_sizing: LoopSizing,
    pub margin:     MarginSizing,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct SizedTable {
    pub design: String,
    pub source: String,
    pub paths:  u32,
    pub fs_mhz: f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct OffsetSizing {
    pub target_sigma_mv: f64,
    pub sigma_mv:        f64,
    pub at:              String,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct VtoISizing {
    pub native:        Device,
    pub diode:         Device,
    pub resistor_w_um: f64,
    pub resistor_l_um: f64,
    pub r_kohm:        f64,
    pub mirror_ratio:  u32,
    pub window:        f64,
    pub high_margin:   f64,
    pub low_margin:    f64,
    pub high_at:       String,
    pub low_at:        String,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct RingSizing {
    pub delays_per_period: u32,
    pub load_ff:           f64,
    pub trip_fraction:     f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct IntegratorSizing {
    pub rc_ns:          f64,
    pub r_kohm:         f64,
    pub rin_kohm:       f64,
    pub leg_kohm:       f64,
    pub cint_pf:        f64,
    pub cint_area_um2:  f64,
    pub resistor_ua:    f64,
    pub swing_fraction: f64,
    pub swing_mv:       f64,
}

// The loop's timing, the record of the fft bench and the amplifier the model assumed
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct LoopSizing {
    pub feedback:            String,
    pub record_words:        usize,
    pub tone_bin:            usize,
    pub osr:                 usize,
    pub amplifier_gain:      f64,
    pub amplifier_unity_mhz: f64,
    pub headroom_v:          f64,
    pub reference_steps_mv:  Vec<f64>,
    pub late_decision:       String,
}

// Targets that the loop sets the comparator and the phase generator
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct MarginSizing {
    pub spacing_condition:    String,
    pub spacing_tolerance_ps: f64,
    pub decision_time:        Vec<DecisionTime>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct DecisionTime {
    pub condition:         String,
    pub law_scale:         f64,
    pub share_instant_pct: f64,
    pub share_pct:         f64,
    pub fall_1mv_ns:       f64,
    pub rise_1mv_ns:       f64,
    pub fall_300mv_ns:     f64,
    pub rise_300mv_ns:     f64,
    // Times held at the design's ceiling, below the scaled law
    #[serde(default)]
    pub at_ceiling:        Vec<String>,
}

impl DecisionTime {
    // Each time becomes the lesser of the scaled law's and the ceiling's
    pub fn hold_to(&mut self, ceiling: &DecisionCeiling) {
        let times = [&mut self.fall_1mv_ns, &mut self.rise_1mv_ns, &mut self.fall_300mv_ns, &mut self.rise_300mv_ns];
        for (time, (name, limit)) in times.into_iter().zip(ceiling.values()) {
            if limit < *time {
                *time = limit;
                self.at_ceiling.push(name.to_string());
            }
        }
    }
}

impl Sizing {
    pub fn stage(&self, kit: &Kit, res: &str, temp_c: f64) -> Result<Stage, String> {
        let r_ohm = kit.resistor(res)?.ohm(self.vtoi.resistor_w_um, self.vtoi.resistor_l_um, temp_c)?;
        Ok(Stage { native: self.vtoi.native, diode: self.vtoi.diode, r_ohm })
    }

    pub fn ring(&self) -> Ring {
        Ring {
            delays_per_period: self.ring.delays_per_period,
            mirror_ratio:      f64::from(self.vtoi.mirror_ratio),
            load_ff:           self.ring.load_ff,
            trip_fraction:     self.ring.trip_fraction,
        }
    }

    pub fn integrator(&self, vdd_v: f64) -> Integrator {
        Integrator {
            paths: self.sized.paths,
            fs_hz: self.sized.fs_mhz * 1e6,
            rc_s:  self.integrator.rc_ns * 1e-9,
            vdd_v,
        }
    }

    pub fn loop_base(&self) -> Result<study::Base, String> {
        loop_base(
            self.sized.paths as usize,
            self.sized.fs_mhz * 1e6,
            &self.loop_sizing,
            self.integrator.r_kohm * 1e3,
            self.integrator.rc_ns * 1e-9,
        )
    }

    // The time-step model of the sized loop at a supply, with the extracted comparator's
    // decision-time law of a study condition
    pub fn loop_model(&self, kit: &Kit, condition: &str, vdd_v: f64) -> Result<Loop, String> {
        let delay = study::law_delay(&kit.laws, condition, EXTRACTED, 1.0).map_err(|e| e.to_string())?;
        let mut model = self.loop_base()?.model(vdd_v, delay);
        // Cint as sized, which RC in the file rounds
        model.cint_f = self.integrator.cint_pf * 1e-12;
        Ok(model)
    }

    pub fn load(path: &Path) -> Result<Sizing, String> {
        let file = path.display().to_string();
        let text = crate::files::read(path).map_err(|failure| match failure {
            crate::files::ReadFailure::Io(_) => format!("{file}: {failure}; run `cotilo size` first"),
            crate::files::ReadFailure::NotUtf8 { .. } => format!("{file}: {failure}"),
        })?;
        Sizing::parse(&file, &text)
    }

    pub fn parse(file: &str, text: &str) -> Result<Sizing, String> {
        toml::from_str(text).map_err(|error: toml::de::Error| {
            // A missing table has no place in the file, so serde points at its first byte.
            let table = error.message().strip_prefix("missing field `").and_then(|rest| rest.split('`').next());
            match (table, error.span()) {
                (Some(table), Some(span)) if span.start == 0 => format!(
                    "{file}: missing table [{table}]; run `cotilo size` again to write it"
                ),
                _ => format!("{file}: {}", error.to_string().trim()),
            }
        })
    }
}

// ------------------------------------------------------------------------------
// V-to-I and ring
// ------------------------------------------------------------------------------

// Frequency of the ring per unit mirror ratio is proportional to I/VDD, so the window is
// taken on I/VDD: the least at Vctl = VDD against the greatest at Vctl = 0.3 V.
#[derive(Debug, Clone, PartialEq)]
pub struct Reach {
    pub high_a_per_v: f64,
    pub high_at:      String,
    pub low_a_per_v:  f64,
    pub low_at:       String,
    pub low_bounded:  bool,
}

impl Reach {
    pub fn empty() -> Reach {
        Reach {
            high_a_per_v: f64::INFINITY,
            high_at:      String::new(),
            low_a_per_v:  0.0,
            low_at:       String::new(),
            low_bounded:  false,
        }
    }

    pub fn window(&self) -> f64 {
        self.high_a_per_v / self.low_a_per_v
    }

    // Keeps the lesser high and the greater low
    pub fn take_worst(&mut self, high_a_per_v: f64, high_at: &str, low_a_per_v: f64, low_at: &str, low_bounded: bool) {
        if high_a_per_v < self.high_a_per_v {
            self.high_a_per_v = high_a_per_v;
            self.high_at = high_at.to_string();
        }
        if low_a_per_v > self.low_a_per_v {
            self.low_a_per_v = low_a_per_v;
            self.low_at = low_at.to_string();
            self.low_bounded = low_bounded;
        }
    }
}

pub fn reach(kit: &Kit, design: &Design, resistor_l_um: f64) -> Result<Reach, String> {
    // One thread for each process corner
    let parts: Vec<Result<Reach, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = CORNERS
            .iter()
            .map(|process| scope.spawn(move || reach_at(kit, design, resistor_l_um, process)))
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("no worker panics")).collect()
    });
    let mut whole = Reach::empty();
    for part in parts {
        let part = part?;
        whole.take_worst(part.high_a_per_v, &part.high_at, part.low_a_per_v, &part.low_at, part.low_bounded);
    }
    Ok(whole)
}

fn reach_at(kit: &Kit, design: &Design, resistor_l_um: f64, process: &str) -> Result<Reach, String> {
    let plan = &design.vtoi;
    let mut reach = Reach::empty();
    let native = kit.device(NATIVE, process)?;
    let diode = kit.device(NFET, process)?;
    for &temp_c in &design.temperature.points_c {
        for vdd_v in [design.supply.vdd_min_v, design.supply.vdd_max_v] {
            for (res, _) in resistor::CORNERS {
                let r_ohm = kit.resistor(res)?.ohm(plan.resistor_w_um, resistor_l_um, temp_c)?;
                let stage = Stage { native: plan.native, diode: plan.diode, r_ohm };
                let condition = Condition { native, diode, temp_c, vdd_v };
                let at = format!("{process}, {vdd_v} V, {temp_c} C, R {res}");

                let high = stage.current(&condition, vdd_v).map_err(|e| format!("{at}: {e}"))?;
                let (low, bounded) = match stage.current(&condition, VCTL_MIN_V) {
                    Ok(solution) => (solution.current_a, false),
                    Err(VcoError::BelowTables { bound_a, .. }) => (bound_a, true),
                    Err(error) => return Err(format!("{at}: {error}")),
                };
                reach.take_worst(high.current_a / vdd_v, &at, low / vdd_v, &at, bounded);
            }
        }
    }
    Ok(reach)
}

// Most mirror units of a starved stage. The netlister repeats one device a unit, because a
// multiplier on a subcircuit of the project's own can be dropped by ngspice.
pub const MAX_MIRROR_RATIO: u32 = 64;

// The longest resistor whose window reaches the design's, then the mirror ratio that puts
// the target frequency at the geometric middle of the window
pub fn size_vtoi(kit: &Kit, design: &Design, progress: &dyn Fn(&str)) -> Result<(VtoISizing, Reach), String> {
    let plan = &design.vtoi;
    // The window narrows as the resistor lengthens, so the longest that reaches it is found
    // by bisection over the tried lengths.
    let mut tried = Vec::new();
    let mut evaluate = |index: usize| -> Result<Reach, String> {
        let length = RESISTOR_LENGTHS_UM[index];
        let reach = reach(kit, design, length)?;
        progress(&format!("size: V-to-I resistor {length} um long, window {:.2}", reach.window()));
        tried.push(format!("{length} um: {:.2}", reach.window()));
        Ok(reach)
    };
    let shortest = evaluate(0)?;
    if shortest.window() < plan.window {
        return Err(format!(
            "no resistor length reaches the window of {} between f(VDD) and f(0.3 V); the \
             shortest, {} um, gives {:.2}",
            plan.window,
            RESISTOR_LENGTHS_UM[0],
            shortest.window()
        ));
    }
    let (mut good, mut good_reach) = (0, shortest);
    let mut bad = RESISTOR_LENGTHS_UM.len();
    while bad - good > 1 {
        let middle = (good + bad) / 2;
        let reach = evaluate(middle)?;
        if reach.window() >= plan.window {
            good = middle;
            good_reach = reach;
        } else {
            bad = middle;
        }
    }
    let (length, reach) = (RESISTOR_LENGTHS_UM[good], good_reach);

    let ring = ring_plan(design);
    let middle = (reach.high_a_per_v * reach.low_a_per_v).sqrt();
    let unit = Ring { mirror_ratio: 1.0, ..ring };
    let target_hz = design.design.fs_mhz * 1e6;
    let exact = unit.current_for_a(target_hz, 1.0).map_err(|e| e.to_string())? / middle;
    if !(exact.is_finite() && exact.round() <= f64::from(MAX_MIRROR_RATIO)) {
        return Err(format!(
            "vtoi: fs = {} MHz needs a mirror ratio of {exact:.3e} with ring.load_ff = {} fF, past the \
             {MAX_MIRROR_RATIO} mirror units that a stage holds",
            design.design.fs_mhz, design.ring.load_ff
        ));
    }
    let mirror_ratio = exact.round().max(1.0) as u32;
    let ring = Ring { mirror_ratio: f64::from(mirror_ratio), ..ring };
    let high_margin = ring.frequency_hz(reach.high_a_per_v, 1.0).map_err(|e| e.to_string())? / target_hz;
    let low_margin = target_hz / ring.frequency_hz(reach.low_a_per_v, 1.0).map_err(|e| e.to_string())?;
    let r_ohm = kit.resistor("nom")?.ohm(plan.resistor_w_um, length, 27.0)?;

    Ok((
        VtoISizing {
            native: plan.native,
            diode: plan.diode,
            resistor_w_um: plan.resistor_w_um,
            resistor_l_um: length,
            r_kohm: round_to(r_ohm / 1e3, 0.01),
            mirror_ratio,
            window: round_to(reach.window(), 0.01),
            high_margin: round_to(high_margin, 0.01),
            low_margin: round_to(low_margin, 0.01),
            high_at: reach.high_at.clone(),
            low_at: if reach.low_bounded {
                format!("{}, a bound below the tables", reach.low_at)
            } else {
                reach.low_at.clone()
            },
        },
        reach,
    ))
}

fn ring_plan(design: &Design) -> Ring {
    Ring {
        delays_per_period: design.design.paths,
        mirror_ratio:      1.0,
        load_ff:           design.ring.load_ff,
        trip_fraction:     design.ring.trip_fraction,
    }
}

// ------------------------------------------------------------------------------
// Integrator
// ------------------------------------------------------------------------------

// RC from the swing: the largest peak-to-peak VINT over the tone's phases at -6 dBFS, in
// the loop model at ss, 1.0 V, -40 C with the extracted comparator's law, is the design's
// fraction of the amplifier's linear range. R is the least that keeps both the resistor
// current at typical supply and the area of Cint within their budgets.
pub fn size_integrator(kit: &Kit, design: &Design, loop_sizing: &LoopSizing) -> Result<IntegratorSizing, String> {
    let plan = &design.integrator;
    let paths = design.design.paths as usize;
    let feedback = Feedback::parse(&loop_sizing.feedback).map_err(|e| format!("loop.feedback: {e}"))?;
    let slow = study::condition(SWING_CONDITION).map_err(|e| e.to_string())?;
    let vdd_v = design.supply.vdd_min_v;
    let range_v = vdd_v - 2.0 * loop_sizing.headroom_v;
    let target_v = plan.swing_fraction * range_v;

    let delay = study::law_delay(&kit.laws, slow.name, EXTRACTED, 1.0).map_err(|e| e.to_string())?;
    let base = loop_base(paths, design.design.fs_mhz * 1e6, loop_sizing, 8e3, 20e-9)?;
    let model = base.model(vdd_v, delay);
    let bin = study::tone_bin(paths, SWING_WORDS, model.osr).map_err(|e| e.to_string())?;
    let choice = study::rc_for_swing(&model, bin, SWING_WORDS, SWING_PHASES, target_v, 1)
        .map_err(|e| format!("integrator RC: {e}"))?;
    let rc_s = choice.rc_s;

    let duty = duty(feedback, paths);
    let vdd_typical = 0.5 * (design.supply.vdd_min_v + design.supply.vdd_max_v);
    let current_per_ohm = resistor_current_a(vdd_typical, 1.0, duty);
    let r_for_current = current_per_ohm / (plan.resistor_budget_ua * 1e-6);
    let cint_max_f = plan.cint_budget_um2 * kit.mim_f_um2;
    let r_for_area = rc_s / cint_max_f;
    let r_ohm = round_up_to(r_for_current.max(r_for_area), 100.0);
    let cint_f = rc_s / r_ohm;

    Ok(IntegratorSizing {
        rc_ns:          round_to(rc_s * 1e9, 0.01),
        r_kohm:         r_ohm / 1e3,
        rin_kohm:       round_to(r_ohm * feedback.rin_over_r(paths) / 1e3, 0.001),
        leg_kohm:       paths as f64 * r_ohm / 1e3,
        cint_pf:        round_to(cint_f * 1e12, 0.001),
        cint_area_um2:  round_to(cint_f / kit.mim_f_um2, 1.0),
        resistor_ua:    round_to(resistor_current_a(vdd_typical, r_ohm, duty) * 1e6, 0.1),
        swing_fraction: plan.swing_fraction,
        swing_mv:       round_to(choice.swing_v * 1e3, 0.1),
    })
}

// The loop study's base of a loop: its timing and the amplifier that the model assumes
pub fn loop_base(paths: usize, fs_hz: f64, plan: &LoopSizing, r_ohm: f64, rc_s: f64) -> Result<study::Base, String> {
    let late = LateReading::parse(&plan.late_decision).map_err(|e| format!("loop.late_decision: {e}"))?;
    Ok(study::Base {
        paths,
        fs_hz,
        osr: plan.osr,
        r_ohm,
        rc_s,
        feedback: Feedback::parse(&plan.feedback).map_err(|e| e.to_string())?,
        amplifier: Some(Amplifier { dc_gain: plan.amplifier_gain, unity_hz: plan.amplifier_unity_mhz * 1e6 }),
        headroom_v: plan.headroom_v,
        offset_sigma_v: 0.0,
        steps_v: plan.reference_steps_mv.iter().map(|mv| mv * 1e-3).collect(),
        late,
        widths: Vec::new(),
        words: SWING_WORDS,
        phases: SWING_PHASES,
        jobs: 1,
    })
}

// Share of the time each leg carries current
pub fn duty(feedback: Feedback, paths: usize) -> f64 {
    1.0 / feedback.rin_over_r(paths)
}

pub fn loop_sizing(design: &Design) -> Result<LoopSizing, String> {
    let plan = &design.loop_plan;
    let osr = design.design.osr as usize;
    let tone_bin = study::tone_bin(design.design.paths as usize, plan.record_words, osr)
        .map_err(|e| format!("loop.record_words: {e}"))?;
    Ok(LoopSizing {
        feedback: plan.feedback.clone(),
        record_words: plan.record_words,
        tone_bin,
        osr,
        amplifier_gain: plan.amplifier_gain,
        amplifier_unity_mhz: plan.amplifier_unity_mhz,
        headroom_v: plan.headroom_v,
        reference_steps_mv: plan.reference_steps_mv.clone(),
        late_decision: plan.late_decision.clone(),
    })
}

// ------------------------------------------------------------------------------
// Margins
// ------------------------------------------------------------------------------

// The comparator's decision-time target at each condition of the law, and the spacing
// tolerance of the pulse-forming edges at the slowest crossing, for the sized loop
pub fn size_margins(kit: &Kit, design: &Design, loop_sizing: &LoopSizing, integrator: &IntegratorSizing, progress: &dyn Fn(&str)) -> Result<MarginSizing, String> {
    let jobs = std::thread::available_parallelism().map_or(1, |n| n.get());
    let base = study::Base {
        jobs,
        offset_sigma_v: margin::EXTRACTED_SIGMA_V,
        ..loop_base(
            design.design.paths as usize,
            design.design.fs_mhz * 1e6,
            loop_sizing,
            integrator.r_kohm * 1e3,
            integrator.cint_pf * 1e-12 * integrator.r_kohm * 1e3,
        )?
    };
    let mut decision_time = Vec::new();
    for condition in study::CONDITIONS {
        progress(&format!("size: decision-time target at {}", condition.name));
        let target = margin::decision_target(&base, &kit.laws, condition.name, condition.vdd_v).map_err(|e| e.to_string())?;
        let mut time = DecisionTime {
            condition:         target.condition,
            law_scale:         round_to(target.scale, 0.001),
            share_instant_pct: round_to(100.0 * target.share_instant, 0.01),
            share_pct:         round_to(100.0 * target.share_target, 0.01),
            fall_1mv_ns:       round_to(target.fall_1mv_s * 1e9, 0.001),
            rise_1mv_ns:       round_to(target.rise_1mv_s * 1e9, 0.001),
            fall_300mv_ns:     round_to(target.fall_300mv_s * 1e9, 0.001),
            rise_300mv_ns:     round_to(target.rise_300mv_s * 1e9, 0.001),
            at_ceiling:        Vec::new(),
        };
        if let Some(ceiling) = design.decision_ceiling.get(condition.name) {
            time.hold_to(ceiling);
        }
        decision_time.push(time);
    }

    progress("size: spacing tolerance of the pulse-forming edges");
    let slow = study::condition(SWING_CONDITION).map_err(|e| e.to_string())?;
    let delay = study::law_delay(&kit.laws, slow.name, EXTRACTED, 1.0).map_err(|e| e.to_string())?;
    let rows = margin::spacing_sweep(&base.model(slow.vdd_v, delay), &margin::SPACING_ERRORS, base.offset_sigma_v, jobs).map_err(|e| e.to_string())?;
    let interval_ps = 1e6 / (design.design.fs_mhz * design.design.paths as f64);
    let tolerance = margin::spacing_tolerance(&rows).unwrap_or(0.0);
    Ok(MarginSizing {
        spacing_condition: slow.name.to_string(),
        spacing_tolerance_ps: round_to(tolerance * interval_ps, 0.1),
        decision_time,
    })
}

// Mean current of the resistors: every leg carries VDD/2 over K R for its share of the
// time, and Rin = R / duty the tone at -6 dBFS, whose mean magnitude is (2/pi) VDD/4.
pub fn resistor_current_a(vdd_v: f64, r_ohm: f64, duty: f64) -> f64 {
    let amplitude = 10f64.powf(TONE_DBFS / 20.0) * 0.5 * vdd_v;
    duty * (0.5 * vdd_v + 2.0 / std::f64::consts::PI * amplitude) / r_ohm
}

// ------------------------------------------------------------------------------
// Whole design
// ------------------------------------------------------------------------------

pub fn size(kit: &Kit, design: &Design, source: &str, progress: &dyn Fn(&str)) -> Result<Sizing, String> {
    let problems = design.check_plan();
    if !problems.is_empty() {
        let lines: Vec<String> = problems.iter().map(ToString::to_string).collect();
        return Err(lines.join("\n"));
    }

    progress("size: comparator input pair from the offset target");
    let target = design.comparator.offset_sigma_mv;
    let points = offset_points(design);
    let (width, binding) = input_width_at_worst(kit, design, &points, target)?;
    let width = round_up_to(width, SIZE_GRID_UM);
    let comparator = design.comparator.with_input_width(width);
    let sigma = offset_sigma_mv(kit, &comparator, binding)?;

    progress("size: V-to-I resistor and mirror");
    let (vtoi, _) = size_vtoi(kit, design, progress)?;

    progress("size: integrator RC from the swing in the loop model");
    let loop_sizing = loop_sizing(design)?;
    let integrator = size_integrator(kit, design, &loop_sizing)?;
    let margin = size_margins(kit, design, &loop_sizing, &integrator, progress)?;

    Ok(Sizing {
        sized: SizedTable {
            design: design.design.name.clone(),
            source: source.to_string(),
            paths:  design.design.paths,
            fs_mhz: design.design.fs_mhz,
        },
        comparator,
        offset: OffsetSizing { target_sigma_mv: target, sigma_mv: round_to(sigma, 0.01), at: binding.name.clone() },
        vtoi,
        ring: RingSizing {
            delays_per_period: design.design.paths,
            load_ff:           design.ring.load_ff,
            trip_fraction:     design.ring.trip_fraction,
        },
        integrator,
        loop_sizing,
        margin,
    })
}

fn condition(point: &Point) -> offset::Condition<'_> {
    offset::Condition { corner: &point.process, vdd_v: point.vdd_v, temp_c: point.temp_c }
}

// Least input finger width whose Pelgrom sigma meets the target at every point, and the
// point that sets it. A point met by the narrowest finger asks for nothing more.
fn input_width_at_worst<'a>(kit: &Kit, design: &Design, points: &'a [Point], target_mv: f64) -> Result<(f64, &'a Point), String> {
    let narrowest = design.comparator.with_input_width(crate::design::MIN_INPUT_FINGER_W_UM);
    let mut needs = Vec::new();
    for point in points {
        if offset_sigma_mv(kit, &narrowest, point)? > target_mv {
            needs.push((input_width(kit, design, point, target_mv)?, point));
        }
    }
    widest(&needs).ok_or_else(|| {
        let names: Vec<&str> = points.iter().map(|point| point.name.as_str()).collect();
        format!(
            "comparator.offset_sigma_mv: a target of {target_mv} mV is out of reach: the narrowest \
             input finger ({} um) already meets it at {}",
            crate::design::MIN_INPUT_FINGER_W_UM,
            names.join(", ")
        )
    })
}

// The widest need, the first of equals
fn widest<'a>(needs: &[(f64, &'a Point)]) -> Option<(f64, &'a Point)> {
    needs.iter().copied().fold(None, |widest, need| match widest {
        Some((width, _)) if width >= need.0 => widest,
        _ => Some(need),
    })
}

// Least input finger width whose Pelgrom sigma at a point meets the target
fn input_width(kit: &Kit, design: &Design, point: &Point, target_mv: f64) -> Result<f64, String> {
    let plan = &design.comparator;
    let base = plan.with_input_width(crate::design::MIN_INPUT_FINGER_W_UM);
    offset::input_width_with(
        &kit.corner(&point.process)?.mos,
        &base,
        &kit.matching,
        &condition(point),
        target_mv,
        plan.input_p.l_um,
        plan.input_p.fingers,
    )
    .map_err(|e| format!("comparator.offset_sigma_mv: {e}"))
}

pub fn offset_sigma_mv(kit: &Kit, comparator: &Comparator, point: &Point) -> Result<f64, String> {
    offset::breakdown_with(&kit.corner(&point.process)?.mos, comparator, &kit.matching, &condition(point))
        .map(|breakdown| breakdown.total_mv)
        .map_err(|e| format!("{}: {e}", point.name))
}

fn round_to(value: f64, step: f64) -> f64 {
    let rounded = (value / step).round() * step;
    (rounded * 1e9).round() / 1e9
}

fn round_up_to(value: f64, step: f64) -> f64 {
    let rounded = (value / step - 1e-9).ceil() * step;
    (rounded * 1e9).round() / 1e9
}

// ------------------------------------------------------------------------------
// Files
// ------------------------------------------------------------------------------

pub fn sizing_toml(sizing: &Sizing, tables: &str) -> String {
    let mut out = String::new();
    let rule = "=".repeat(78);
    let _ = writeln!(out, "# {rule}\n# sizing.toml  Sizes chosen for the KD1S modulator\n# {rule}");
    let _ = writeln!(
        out,
        "# Written by `cotilo size` from {} and the tables in {tables}. Regenerate, do not edit.\n",
        sizing.sized.source
    );
    let quoted = |text: &str| toml::Value::String(text.to_string()).to_string();
    let _ = writeln!(out, "[sized]");
    let _ = writeln!(out, "design = {}", quoted(&sizing.sized.design));
    let _ = writeln!(out, "source = {}", quoted(&sizing.sized.source));
    let _ = writeln!(out, "paths  = {}", sizing.sized.paths);
    let _ = writeln!(out, "fs_mhz = {:?}", sizing.sized.fs_mhz);

    let _ = writeln!(out, "\n[comparator]");
    for (group, device) in sizing.comparator.groups() {
        let _ = writeln!(out, "{group:<12} = {}", device.to_inline_toml());
    }

    let offset = &sizing.offset;
    let _ = writeln!(out, "\n[offset]");
    let _ = writeln!(out, "target_sigma_mv = {:?}", offset.target_sigma_mv);
    let _ = writeln!(out, "sigma_mv        = {:?}", offset.sigma_mv);
    let _ = writeln!(out, "at              = {}", quoted(&offset.at));

    let vtoi = &sizing.vtoi;
    let _ = writeln!(out, "\n[vtoi]");
    let _ = writeln!(out, "native        = {}", vtoi.native.to_inline_toml());
    let _ = writeln!(out, "diode         = {}", vtoi.diode.to_inline_toml());
    for (key, value) in [
        ("resistor_w_um", vtoi.resistor_w_um),
        ("resistor_l_um", vtoi.resistor_l_um),
        ("r_kohm", vtoi.r_kohm),
    ] {
        let _ = writeln!(out, "{key:<13} = {value:?}");
    }
    let _ = writeln!(out, "{:<13} = {}", "mirror_ratio", vtoi.mirror_ratio);
    let _ = writeln!(out, "{:<13} = {}", "high_at", quoted(&vtoi.high_at));
    let _ = writeln!(out, "{:<13} = {}", "low_at", quoted(&vtoi.low_at));
    for (key, value) in [
        ("window", vtoi.window),
        ("high_margin", vtoi.high_margin),
        ("low_margin", vtoi.low_margin),
    ] {
        let _ = writeln!(out, "{key:<13} = {value:?}");
    }

    let ring = &sizing.ring;
    let _ = writeln!(out, "\n[ring]");
    let _ = writeln!(out, "delays_per_period = {}", ring.delays_per_period);
    let _ = writeln!(out, "load_ff           = {:?}", ring.load_ff);
    let _ = writeln!(out, "trip_fraction     = {:?}", ring.trip_fraction);

    let integrator = &sizing.integrator;
    let _ = writeln!(out, "\n[integrator]");
    for (key, value) in [
        ("rc_ns", integrator.rc_ns),
        ("r_kohm", integrator.r_kohm),
        ("rin_kohm", integrator.rin_kohm),
        ("leg_kohm", integrator.leg_kohm),
        ("cint_pf", integrator.cint_pf),
        ("cint_area_um2", integrator.cint_area_um2),
        ("resistor_ua", integrator.resistor_ua),
        ("swing_fraction", integrator.swing_fraction),
        ("swing_mv", integrator.swing_mv),
    ] {
        let _ = writeln!(out, "{key:<14} = {value:?}");
    }

    let plan = &sizing.loop_sizing;
    let _ = writeln!(out, "\n[loop]");
    let _ = writeln!(out, "{:<19} = {}", "feedback", quoted(&plan.feedback));
    let _ = writeln!(out, "{:<19} = {}", "record_words", plan.record_words);
    let _ = writeln!(out, "{:<19} = {}", "tone_bin", plan.tone_bin);
    let _ = writeln!(out, "{:<19} = {}", "osr", plan.osr);
    for (key, value) in [
        ("amplifier_gain", plan.amplifier_gain),
        ("amplifier_unity_mhz", plan.amplifier_unity_mhz),
        ("headroom_v", plan.headroom_v),
    ] {
        let _ = writeln!(out, "{key:<19} = {value:?}");
    }
    let steps: Vec<String> = plan.reference_steps_mv.iter().map(|v| format!("{v:?}")).collect();
    let _ = writeln!(out, "{:<19} = [{}]", "reference_steps_mv", steps.join(", "));
    let _ = writeln!(out, "{:<19} = {}", "late_decision", quoted(&plan.late_decision));

    let margin = &sizing.margin;
    let _ = writeln!(out, "\n[margin]");
    let _ = writeln!(out, "{:<20} = {}", "spacing_condition", quoted(&margin.spacing_condition));
    let _ = writeln!(out, "{:<20} = {:?}", "spacing_tolerance_ps", margin.spacing_tolerance_ps);
    for target in &margin.decision_time {
        let _ = writeln!(out, "\n[[margin.decision_time]]");
        let _ = writeln!(out, "{:<17} = {}", "condition", quoted(&target.condition));
        for (key, value) in [
            ("law_scale", target.law_scale),
            ("share_instant_pct", target.share_instant_pct),
            ("share_pct", target.share_pct),
            ("fall_1mv_ns", target.fall_1mv_ns),
            ("rise_1mv_ns", target.rise_1mv_ns),
            ("fall_300mv_ns", target.fall_300mv_ns),
            ("rise_300mv_ns", target.rise_300mv_ns),
        ] {
            let _ = writeln!(out, "{key:<17} = {value:?}");
        }
        let held: Vec<String> = target.at_ceiling.iter().map(|name| quoted(name)).collect();
        let _ = writeln!(out, "{:<17} = [{}]", "at_ceiling", held.join(", "));
    }
    out
}

// Own rows on the comparator's decision-time bench, one for each condition, sense and
// input of the margin targets. A condition named after a corner of the specification is
// judged there; any other is judged at its process corner with its supply and temperature.
pub fn decision_rows(sizing: &Sizing) -> Result<String, String> {
    let mut out = String::new();
    let rule = "# ".to_string() + &"=".repeat(78);
    let _ = writeln!(out, "{rule}");
    let _ = writeln!(out, "# kd1s_decision.toml  Decision-time rows of the KD1S comparator");
    let _ = writeln!(out, "{rule}");
    let _ = writeln!(out, "#");
    let _ = writeln!(out, "# Written by `cotilo size` from {} as build/{DECISION_ROWS_PATH};", sizing.sized.source);
    let _ = writeln!(out, "# `make views` copies it here. Edit the design file, not this one.");
    if sizing.margin.decision_time.is_empty() {
        return Err("the sizing holds no decision-time targets ([[margin.decision_time]])".into());
    }
    for target in &sizing.margin.decision_time {
        let condition = study::condition(&target.condition).map_err(|error| error.to_string())?;
        let corner = condition.name.split('_').next().unwrap_or(condition.name);
        let at = if corner == condition.name {
            None
        } else {
            Some(format!("{{vdd = {}, temp = {}}}", condition.vdd_v, condition.temp_c))
        };
        let _ = writeln!(out, "\n# {} at {} V, {} C", condition.name, condition.vdd_v, condition.temp_c);
        for (sense, input, value) in [
            ("fall", "1mv", target.fall_1mv_ns),
            ("rise", "1mv", target.rise_1mv_ns),
            ("fall", "300mv", target.fall_300mv_ns),
            ("rise", "300mv", target.rise_300mv_ns),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("{}: decision-time target {sense} {input} is {value} ns", condition.name));
            }
            let _ = writeln!(out, "\n[[spec]]");
            let _ = writeln!(out, "{:<8}= \"td_{sense}_{input}_{}\"", "name", condition.name);
            let _ = writeln!(out, "{:<8}= \"comp_law.td_{sense}_{input}_ns\"", "figure");
            let _ = writeln!(out, "{:<8}= {value}", "max");
            let _ = writeln!(out, "{:<8}= \"ns\"", "unit");
            let _ = writeln!(out, "{:<8}= \"decision time, {sense}, {} input, at the loop's margin\"", "about", input.replace("mv", " mV"));
            let _ = writeln!(out, "{:<8}= [\"{corner}\"]", "corners");
            if let Some(at) = &at {
                let _ = writeln!(out, "{:<8}= {at}", "at");
            }
            let _ = writeln!(out, "{:<8}= \"the target differs by condition; this row holds that of {}\"", "reason", condition.name);
        }
    }
    Ok(out)
}

pub fn sizes_tcl(sizing: &Sizing) -> String {
    let mut out = netlist::sizes_tcl(&sizing.comparator, &sizing.sized.source);
    let vtoi = &sizing.vtoi;
    for (name, value) in [
        ("native,w_um", vtoi.native.w_um.to_string()),
        ("native,l_um", vtoi.native.l_um.to_string()),
        ("native,fingers", vtoi.native.fingers.to_string()),
        ("diode,w_um", vtoi.diode.w_um.to_string()),
        ("diode,l_um", vtoi.diode.l_um.to_string()),
        ("diode,fingers", vtoi.diode.fingers.to_string()),
        ("resistor,w_um", vtoi.resistor_w_um.to_string()),
        ("resistor,l_um", vtoi.resistor_l_um.to_string()),
        ("mirror,ratio", vtoi.mirror_ratio.to_string()),
    ] {
        let variable = format!("set vtoi_size({name})");
        let _ = writeln!(out, "{variable:<38} {value}");
    }
    out
}

// ------------------------------------------------------------------------------
// Unit tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ceiling_holds_only_the_longer_times() {
        let mut time = DecisionTime {
            condition:         "ss".to_string(),
            law_scale:         1.5,
            share_instant_pct: 30.0,
            share_pct:         31.0,
            fall_1mv_ns:       6.0,
            rise_1mv_ns:       5.0,
            fall_300mv_ns:     3.0,
            rise_300mv_ns:     2.9,
            at_ceiling:        Vec::new(),
        };
        let ceiling = DecisionCeiling { fall_1mv_ns: 5.5, rise_1mv_ns: 5.5, fall_300mv_ns: 3.0, rise_300mv_ns: 2.5 };
        time.hold_to(&ceiling);
        assert_eq!(
            (time.fall_1mv_ns, time.rise_1mv_ns, time.fall_300mv_ns, time.rise_300mv_ns),
            (5.5, 5.0, 3.0, 2.5)
        );
        assert_eq!(time.at_ceiling, ["fall_1mv_ns", "rise_300mv_ns"]);
    }

    #[test]
    fn widest_need_is_kept_in_either_order() {
        let points = spec_points();
        let needs = [(6.5, &points[0]), (12.25, &points[1])];
        for order in [[0, 1], [1, 0]] {
            let ordered: Vec<(f64, &Point)> = order.iter().map(|&index| needs[index]).collect();
            let (width, point) = widest(&ordered).expect("two needs");
            assert_eq!((width, point.name.as_str()), (12.25, "ss"));
        }
        assert!(widest(&[]).is_none());
    }

    #[test]
    fn worst_reach_is_kept_in_either_order() {
        let parts = [(3e-6, "a", 1e-6, "c", false), (2e-6, "b", 2e-6, "d", true)];
        for order in [[0, 1], [1, 0]] {
            let mut reach = Reach::empty();
            for index in order {
                let (high, high_at, low, low_at, bounded) = parts[index];
                reach.take_worst(high, high_at, low, low_at, bounded);
            }
            assert_eq!((reach.high_a_per_v, reach.high_at.as_str()), (2e-6, "b"));
            assert_eq!((reach.low_a_per_v, reach.low_at.as_str(), reach.low_bounded), (2e-6, "d", true));
            assert_eq!(reach.window(), 1.0);
        }
    }
}
