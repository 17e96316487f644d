// ==============================================================================
// main.rs  Command line of Cotilo
// ==============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Args, Parser, Subcommand};

use cotilo::design;
use cotilo::gmid::{self, sweep, table, Bias, Target};
use cotilo::netlist;
use cotilo::post::{self, PostError, Record, RecordHeader};
use cotilo::sizing::decision::{self, Sense};
use cotilo::sizing::{self, plan};

const DESIGN_HELP: &str = "Design file [default: the built-in designs/kd1s_k8.toml]";
const GRID_HELP: &str = "Sweep grid [default: the built-in designs/gmid_grid.toml]";

#[derive(Debug, Parser)]
#[command(name = "cotilo", version, about)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Debug, Subcommand)]
enum Command {
    #[command(
        about = "Write the comparator netlist from the sized design",
        long_about = "Write the comparator netlist from the sized design.\n\n\
                      Reads the sizes that `cotilo size` wrote and writes \
                      OUT/cells/kd1s_comp.spice. Nothing is written when a size breaks a rule."
    )]
    Netlist {
        #[arg(long, value_name = "FILE", default_value = "build/kd1s/sizing.toml",
              help = "Sizes written by `cotilo size`")]
        sizing: PathBuf,
        #[arg(long, value_name = "DIR", default_value = "build", help = "Output folder")]
        out: PathBuf,
    },

    #[command(
        about = "Size the modulator from the design file and the tables",
        long_about = "Size the modulator from the design file and the tables.\n\n\
                      Sets the comparator's input width from the offset target, the V-to-I \
                      resistor and mirror from the reach of the VCO over every corner, and \
                      the integrator's RC from the swing. Writes OUT/kd1s/sizing.toml, \
                      OUT/kd1s/sizes.tcl, OUT/kd1s/sizing.md and the comparator's decision-time \
                      rows, OUT/kd1s/decision_rows.toml. Nothing is written when the \
                      design or a table is refused."
    )]
    Size {
        #[arg(long, value_name = "FILE", help = DESIGN_HELP)]
        design: Option<PathBuf>,
        #[command(flatten)]
        kit: KitArgs,
        #[arg(long, value_name = "DIR", default_value = "build", help = "Output folder")]
        out: PathBuf,
    },

    #[command(
        about = "Print the predictions of the sized design at tt, ss and ff",
        long_about = "Print the predictions of the sized design at tt, ss and ff.\n\n\
                      For each corner of the specification: the VCO frequency at Vctl = 0.3 V \
                      (row vco_low) and at VDD (row vco_high), the Vctl that gives the design's \
                      fs, the integrator's peak-to-peak swing at -6 dBFS, the SNDR of the loop \
                      model (row sndr) and the comparator's offset sigma (row offset).\n\n\
                      The SNDR columns give the median and the least over tone phases at the \
                      tone rule's bin: 128 phases at the CI record of 256 words, and 32 phases \
                      at the long record of 2,048 words that the crossings run uses. The median \
                      is the expected reading of a run; the least is the worst phase."
    )]
    Predict {
        #[arg(long, value_name = "FILE", default_value = "build/kd1s/sizing.toml",
              help = "Sizes written by `cotilo size`")]
        sizing: PathBuf,
        #[command(flatten)]
        kit: KitArgs,
    },

    #[command(
        about = "Run the offset Monte Carlo of a comparator netlist against the prediction",
        long_about = "Run the offset Monte Carlo of a comparator netlist against the prediction.\n\n\
                      Writes benches/offset_mc.sp into DIR with the model header (mismatch \
                      switched on) and the cells, runs it in one ngspice, reads each sample's \
                      offset and prints pred_err_pct, mc_sigma_mv, mc_mean_mv and \
                      pred_sigma_mv. The prediction is the Pelgrom sigma of the sized \
                      comparator at the given process, VDD and temperature, with the wiring \
                      capacitance of --wiring on di1, di2, on and op. With --log, an \
                      earlier run's log is read instead. Any failed sample, garbled line or \
                      missing input stops the command, and no figure is printed. Options and \
                      inputs are checked before DIR is made, so a refused run writes nothing."
    )]
    OffsetMc(OffsetMcArgs),

    #[command(
        about = "Sweep the kit's devices at every corner into gm/ID tables",
        long_about = "Sweep the kit's devices at every corner into gm/ID tables.\n\n\
                      Runs one ngspice per corner, side by side, and writes \
                      OUT/gmid/DEVICE-CORNER.tsv. A corner that fails leaves the tables \
                      of the others in place."
    )]
    Tables {
        #[arg(long, value_name = "FILE", help = GRID_HELP)]
        grid: Option<PathBuf>,
        #[arg(long, value_name = "DIR", default_value = "build", help = "Output folder")]
        out: PathBuf,
        #[arg(long, value_name = "LIST", value_delimiter = ',',
              default_value = "tt,ss,ff,sf,fs", help = "Process corners")]
        corners: Vec<String>,
        #[arg(long, value_name = "N", value_parser = count::<usize>, allow_negative_numbers = true,
              help = "Corners run at once, 1 to 256 [default: the cores]")]
        jobs: Option<usize>,
    },

    #[command(
        about = "Look up one bias point in a gm/ID table",
        long_about = "Look up one bias point in a gm/ID table.\n\n\
                      Give exactly one of --vgs, --gm-id and --id-per-w; the other two \
                      follow. Pfet voltages are magnitudes (VSG, VSD, VBS)."
    )]
    Lookup {
        #[arg(long, value_name = "NAME", help = "nfet_01v8_lvt, pfet_01v8_lvt or nfet_03v3_nvt")]
        device: String,
        #[arg(long, value_name = "NAME", default_value = "tt", help = "Process corner")]
        corner: String,
        #[arg(long, value_name = "C", default_value_t = 27.0, allow_negative_numbers = true,
              help = "Temperature, one of the swept values")]
        temp: f64,
        #[arg(long = "l", value_name = "UM", allow_negative_numbers = true,
              help = "Length, above 0 and one of the swept values")]
        l_um: f64,
        #[arg(long = "vsb", value_name = "V", default_value_t = 0.0, allow_negative_numbers = true,
              help = "Source-bulk voltage (VBS for a pfet)")]
        vsb_v: f64,
        #[arg(long = "vds", value_name = "V", allow_negative_numbers = true,
              help = "Drain-source voltage (VSD for a pfet)")]
        vds_v: f64,
        #[arg(long = "vgs", value_name = "V", allow_negative_numbers = true,
              conflicts_with_all = ["gm_id", "id_per_w"], help = "Gate-source voltage (VSG for a pfet)")]
        vgs_v: Option<f64>,
        #[arg(long = "gm-id", value_name = "PER_V", conflicts_with = "id_per_w", allow_negative_numbers = true,
              help = "gm/ID above 0 to solve VGS for, on the strong-inversion side of its peak")]
        gm_id: Option<f64>,
        #[arg(long = "id-per-w", value_name = "A_PER_UM", allow_negative_numbers = true,
              help = "Drain current per width above 0 to solve VGS for")]
        id_per_w: Option<f64>,
        #[arg(long, value_name = "DIR", default_value = "build/gmid", help = "Table folder")]
        tables: PathBuf,
    },

    #[command(
        about = "Analyse the modulator's output bits",
        long_about = "Analyse the modulator's output bits.\n\n\
                      `post edges` turns the waveforms that ngspice wrote with wrdata into an \
                      edge record, and `post fft` prints the SNDR and the capture margins of a \
                      record. The record format is described in doc/post_fft.md."
    )]
    Post {
        #[command(subcommand)]
        command: PostCommand,
    },

    #[command(
        about = "Run the time-step model of the loop over tone bins and phases",
        long_about = "Run the time-step model of the loop over tone bins and phases.\n\n\
                      Prints one row a run (bitstream and 9-level SNDR, VINT swing, lost and \
                      unsettled decisions) and the median, mean, sigma, least and greatest of the \
                      SNDRs and swings. With --record, writes the edge record of the first run, \
                      which needs an even K.\n\n\
                      A record holds at most 65536 words and a sweep at most 4096 tone phases and \
                      65536 runs. Reference steps lie within 50 mV of VCM. Every option is checked \
                      before the sweep, and a run whose unclipped VINT leaves the rails is refused."
    )]
    Loop(LoopArgs),

    #[command(
        about = "Compare the loop model with ngspice runs of the loop check deck",
        long_about = "Compare the loop model with ngspice runs of the loop check deck.\n\n\
                      Reads PREFIX_phaseN.edges and PREFIX_phaseN.txt (the run's results and \
                      its deck's parameters), runs the model at each run's tone phase with the \
                      given decision-time law, and prints both SNDRs and swings, the shares of \
                      runs below 35 dB and, where PREFIX_phaseN.comp.edges holds the comparator \
                      outputs, the shares of decisions that miss their retiming edge. Fails when \
                      the mean SNDR differs by more than 2 dB or the mean swing by more than 15 %."
    )]
    LoopCheck {
        #[arg(long, value_name = "PREFIX", default_value = "tests/cases/loop_check_tt", help = "Run files")]
        runs: PathBuf,
        #[arg(long, value_name = "FILE", default_value = plan::LAW_PATH, help = "Decision-time laws")]
        law: PathBuf,
        #[arg(long, value_name = "NAME", default_value = "tt", help = "Condition of the law")]
        condition: String,
        #[arg(long, value_name = "NAME", default_value = "schematic",
              help = "Netlist of the law, that of the committed runs; `cotilo loop` takes extracted by default")]
        netlist: String,
    },

    #[command(
        about = "Print the tables of the loop study",
        long_about = "Print the tables of the loop study.\n\n\
                      Runs the time-step model over the feedback timings, decision times, RC, \
                      offsets, noise, amplifier, record lengths and tone bins, with the \
                      comparator's decision-time laws, and prints each table in Markdown."
    )]
    LoopStudy {
        #[arg(long, value_name = "FILE", default_value = "build/kd1s/sizing.toml",
              help = "Sizes written by `cotilo size`: R, timing, amplifier and swing")]
        sizing: PathBuf,
        #[arg(long, value_name = "FILE", default_value = plan::LAW_PATH, help = "Decision-time laws")]
        law: PathBuf,
        #[arg(long = "offset-sigma-mv", value_name = "MV", default_value_t = 6.72, allow_negative_numbers = true,
              help = "Offset sigma of the draws [default: the extracted comparator's]")]
        offset_sigma_mv: f64,
        #[arg(long, value_name = "N", default_value_t = 1024, value_parser = count::<usize>, allow_negative_numbers = true,
              help = "Record length of the tables, in words, 2 to 65536")]
        words: usize,
        #[arg(long, value_name = "N", default_value_t = 32, value_parser = count::<usize>, allow_negative_numbers = true,
              help = "Tone phases a point, 1 to 4096")]
        phases: usize,
        #[arg(long, value_name = "N", value_parser = count::<usize>, allow_negative_numbers = true,
              help = "Runs at once, 1 to 256 [default: the cores]")]
        jobs: Option<usize>,
        #[arg(long, help = "Print the margin study instead: rz:2:1 against rz:3:1 over law scales, \
                            reference steps and conditions, with many runs a point, and the phase spacing \
                            table of the sized timing")]
        margin: bool,
    },

    #[command(
        about = "Fit the comparator's decision-time law to its runs",
        long_about = "Fit the comparator's decision-time law to its runs.\n\n\
                      Reads CONDITION-NETLIST.log in RUNS for every run of `make comp-law` \
                      (comp_law on the extracted and schematic comparator at tt, ss, ff and \
                      ss_m40, the latch floor at ss_m40 and tt), fits td against ln dv for \
                      each sense and writes the table to OUT. Nothing is written when a run \
                      is missing or refused."
    )]
    Law {
        #[arg(long, value_name = "DIR", default_value = "build/law", help = "Folder of the run logs")]
        runs: PathBuf,
        #[arg(long, value_name = "FILE", default_value = decision::LAW_PATH, help = "Table to write")]
        out: PathBuf,
    },

    #[command(about = "Print the validated design as TOML")]
    Design {
        #[arg(long, value_name = "FILE", help = DESIGN_HELP)]
        design: Option<PathBuf>,
    },

    #[command(
        about = "Compare the report's SNR expressions with its measured tables",
        long_about = "Compare the report's SNR expressions with its measured tables.\n\n\
                      Prints one Markdown row for every measured row: the first- or \
                      second-order expression of \"The KD1S Modulator\" at the row's R, C, fs \
                      and K, the measured SNR (parallel and series) and the textbook ideal \
                      at the row's OSR, all for N = 1. Second-order rows use C2."
    )]
    Snr {
        #[arg(long, value_name = "FILE",
              help = "Measured tables [default: the built-in tests/fixtures/report_tables.tsv]")]
        report_tables: Option<PathBuf>,
    },
}

#[derive(Debug, Subcommand)]
enum PostCommand {
    #[command(
        about = "Print the SNDR and the capture margins of an edge record",
        long_about = "Print the SNDR and the capture margins of an edge record.\n\n\
                      Frames one word a CKO period, measures the in-band SNDR of the bitstream \
                      at K fs and of the 9-level sum at fs, checks that the measured fs keeps \
                      the tone coherent, and finds the least setup and hold of D at its capture \
                      edges. Prints `name = value` lines. When any step fails, no figure is \
                      printed and the command fails. With --wrdata the waveforms are first \
                      turned into a record as `cotilo post edges` does."
    )]
    Fft {
        #[arg(long, value_name = "FILE", required_unless_present = "wrdata",
              conflicts_with = "wrdata", help = "Edge record")]
        record: Option<PathBuf>,
        #[arg(long, value_name = "FILE", help = WRDATA_HELP)]
        wrdata: Option<PathBuf>,
        #[command(flatten)]
        header: HeaderArgs,
    },

    #[command(
        about = "Turn ngspice wrdata waveforms into an edge record",
        long_about = "Turn ngspice wrdata waveforms into an edge record.\n\n\
                      Reads a file written with wr_singlescale and wr_vecnames whose columns \
                      are time, v(cko) and v(d0) to v(dK-1) in any order, finds where each \
                      crosses the threshold by linear interpolation and writes the edges with \
                      the header given here. K is the number of d columns."
    )]
    Edges {
        #[arg(long, value_name = "FILE", help = WRDATA_HELP)]
        wrdata: PathBuf,
        #[command(flatten)]
        header: HeaderArgs,
        #[arg(long, value_name = "FILE", help = "Edge record to write")]
        out: PathBuf,
    },
}

const WRDATA_HELP: &str = "ngspice wrdata file, written with wr_singlescale and wr_vecnames";

// Required with --wrdata; --start defaults to 0.
#[derive(Debug, Args)]
struct HeaderArgs {
    #[arg(long = "threshold", value_name = "V", requires = "wrdata", allow_negative_numbers = true,
          help = "Level at which the waveforms cross (VDD/2), which must lie strictly between the least and \
                  greatest v(cko)")]
    threshold_v: Option<f64>,
    #[arg(long = "fs", value_name = "HZ", requires = "wrdata",
          help = "fs of one path, from which the tone was set")]
    fs_hz: Option<f64>,
    #[arg(long, value_name = "N", requires = "wrdata", help = "Oversampling ratio")]
    osr: Option<usize>,
    #[arg(long, value_name = "M", requires = "wrdata", help = "Tone bin, fin = M fs / words")]
    tone_bin: Option<usize>,
    #[arg(long, value_name = "N", requires = "wrdata", help = "Words to frame")]
    words: Option<usize>,
    #[arg(long = "start", value_name = "S", requires = "wrdata", allow_negative_numbers = true,
          help = "Period 0 starts at the first CKO rising edge at or after S, which must come before the \
                  last crossing of the waveforms [default: 0]")]
    start_s: Option<f64>,
}

impl HeaderArgs {
    fn header(&self) -> Result<(RecordHeader, f64)> {
        let missing: Vec<&str> = [
            ("--threshold", self.threshold_v.is_none()),
            ("--fs",        self.fs_hz.is_none()),
            ("--osr",       self.osr.is_none()),
            ("--tone-bin",  self.tone_bin.is_none()),
            ("--words",     self.words.is_none()),
        ]
        .into_iter()
        .filter(|(_, absent)| *absent)
        .map(|(name, _)| name)
        .collect();
        if !missing.is_empty() {
            anyhow::bail!("--wrdata also needs {}", missing.join(", "));
        }
        let threshold_v = self.threshold_v.unwrap_or_default();
        if !threshold_v.is_finite() {
            anyhow::bail!("--threshold must be a finite number of volts, not {threshold_v}");
        }
        if let Some(start_s) = self.start_s.filter(|start_s| !start_s.is_finite()) {
            anyhow::bail!("--start must be a finite time in seconds, not {start_s}");
        }
        let header = RecordHeader {
            fs_hz:    self.fs_hz.unwrap_or_default(),
            osr:      self.osr.unwrap_or_default(),
            tone_bin: self.tone_bin.unwrap_or_default(),
            words:    self.words.unwrap_or_default(),
            start_s:  self.start_s.unwrap_or(0.0),
        };
        Ok((header, threshold_v))
    }

    fn any(&self) -> bool {
        self.threshold_v.is_some()
            || self.fs_hz.is_some()
            || self.osr.is_some()
            || self.tone_bin.is_some()
            || self.words.is_some()
            || self.start_s.is_some()
    }

    fn read(&self, wrdata: &std::path::Path) -> Result<Record> {
        let (header, threshold_v) = self.header()?;
        let file = wrdata.display().to_string();
        let text = cotilo::files::read_text(wrdata).map_err(anyhow::Error::msg)?;

        // The library names start_s and the threshold as the record does; here they are options.
        Record::from_wrdata(&file, &text, header, threshold_v).map_err(|error| match error {
            PostError::NoCrossing { file, column, threshold_v, least_v, greatest_v } => anyhow::anyhow!(
                "{file}: {column} never crosses --threshold {threshold_v} V; it runs from {least_v} V to {greatest_v} V"
            ),
            PostError::StartPastEnd { file, start_s, end, end_s } => {
                anyhow::anyhow!("{file}: --start {start_s:e} s is at or after {end}, {end_s:e} s")
            }
            other => other.into(),
        })
    }

    fn options(&self) -> String {
        let (header, threshold_v) = self.header().expect("checked when the record was read");
        format!(
            "--threshold {threshold_v} --fs {} --osr {} --tone-bin {} --words {} --start {}",
            header.fs_hz, header.osr, header.tone_bin, header.words, header.start_s
        )
    }
}

// clap reads `-1e-6` after a space as flags, because its number check leaves out a signed
// exponent, so a value that starts with a minus and a digit is joined to the long option
// before it (`--id-per-w=-1e-6`).
fn joined_negatives(args: impl IntoIterator<Item = std::ffi::OsString>) -> Vec<std::ffi::OsString> {
    let mut joined: Vec<std::ffi::OsString> = Vec::new();
    for arg in args {
        let negative = arg.to_str().is_some_and(|text| {
            let mut chars = text.chars();
            chars.next() == Some('-') && chars.next().is_some_and(|c| c.is_ascii_digit() || c == '.')
        });
        let option = joined.last().and_then(|last| last.to_str()).filter(|last| {
            last.len() > 2 && last.starts_with("--") && !last.contains('=')
        });
        match (negative, option.map(str::to_string)) {
            (true, Some(option)) => {
                let last = joined.len() - 1;
                joined[last] = format!("{option}={}", arg.to_string_lossy()).into();
            }
            _ => joined.push(arg),
        }
    }
    joined
}

fn main() -> ExitCode {
    match run(Cli::parse_from(joined_negatives(std::env::args_os()))) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("error: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run(cli: Cli) -> Result<()> {
    let pdk_root = cotilo::kit::pdk_root_from_env();
    match cli.command {
        Command::Netlist { sizing, out } => {
            let sized = plan::Sizing::load(&sizing).map_err(|message| anyhow::anyhow!(message))?;
            let source = sizing.display().to_string();
            let spice = netlist::render(&sized.comparator, &source)
                .with_context(|| format!("{source}: refused by the netlister"))?;
            let path = netlist::write_file(&out, netlist::COMP_SPICE_PATH, &spice)?;
            println!("wrote {}", path.display());
        }
        Command::Size { design, kit, out } => {
            let loaded = design::load(design.as_deref(), pdk_root.as_deref())?;
            let kit = kit.open(pdk_root.as_deref())?;
            let outputs = [plan::SIZING_TOML_PATH, plan::SIZES_TCL_PATH, plan::REPORT_PATH, plan::DECISION_ROWS_PATH]
                .map(|relative| out.join(relative));
            cotilo::files::check_destinations(outputs.iter().map(|path| path.as_path())).map_err(anyhow::Error::msg)?;

            let progress = |line: &str| eprintln!("{line}");
            let sized = plan::size(&kit, &loaded.design, &loaded.source, &progress)
                .map_err(|message| anyhow::anyhow!("{}: {message}", loaded.source))?;
            let predictions = sizing::report::predict_all(&kit, &sized, &progress).map_err(anyhow::Error::msg)?;
            if let Some(problem) = sizing::report::unreached(&predictions, sized.sized.fs_mhz) {
                anyhow::bail!("{}: {problem}, so nothing was written", loaded.source);
            }
            let tables_name = kit.dir.display().to_string();
            let report = sizing::report::render(&tables_name, &sized, &predictions).map_err(anyhow::Error::msg)?;
            let rows = plan::decision_rows(&sized).map_err(anyhow::Error::msg)?;
            let [toml_path, tcl_path, report_path, rows_path] = outputs;
            let files = [
                (toml_path, plan::sizing_toml(&sized, &tables_name)),
                (tcl_path, plan::sizes_tcl(&sized)),
                (report_path, report),
                (rows_path, rows),
            ];
            cotilo::files::write_all(&files).map_err(anyhow::Error::msg)?;
            for (path, _) in &files {
                println!("wrote {}", path.display());
            }
        }
        Command::Predict { sizing, kit } => {
            let sized = plan::Sizing::load(&sizing).map_err(|message| anyhow::anyhow!(message))?;
            let kit = kit.open(pdk_root.as_deref())?;
            let progress = |line: &str| eprintln!("{line}");
            let predictions = sizing::report::predict_all(&kit, &sized, &progress).map_err(anyhow::Error::msg)?;
            print!("{}", sizing::report::predictions(&sized, &predictions));
        }
        Command::Tables { grid, out, corners, jobs } => {
            let loaded = gmid::grid::load(grid.as_deref(), pdk_root.as_deref())?;
            let root = pdk_root.context("PDK_ROOT is not set")?;
            check_jobs(jobs)?;
            let jobs = jobs.unwrap_or_else(|| {
                std::thread::available_parallelism().map_or(1, |cores| cores.get())
            });
            let options = sweep::Options {
                out: out.join("gmid"),
                corners: corners.clone(),
                jobs,
                models: sweep::models_path(&root, &loaded.grid.kit),
                command: format!(
                    "cotilo tables --grid {} --corners {}",
                    loaded.source,
                    corners.join(",")
                ),
                source: loaded.source.clone(),
            };
            // Bad arguments stop the command before any table is written.
            sweep::check_corners(&options.corners).map_err(|message| anyhow::anyhow!(message))?;
            let swept = sweep::run(&loaded.grid, &options);
            let resisted = gmid::resistor::run(&options.out, &options.models, "cotilo tables");
            for path in swept.iter().chain(resisted.iter()).flatten() {
                println!("wrote {}", path.display());
            }
            let failures: Vec<String> = [swept.err(), resisted.err()].into_iter().flatten().collect();
            if !failures.is_empty() {
                anyhow::bail!("{}", failures.join("\n"));
            }
        }
        Command::Lookup {
            device, corner, temp, l_um, vsb_v, vds_v, vgs_v, gm_id, id_per_w, tables,
        } => {
            for (option, value, unit) in [("--l", Some(l_um), "um"), ("--gm-id", gm_id, "1/V"), ("--id-per-w", id_per_w, "A/um")] {
                if let Some(value) = value.filter(|value| !(*value > 0.0)) {
                    anyhow::bail!("{option} must be above 0 {unit}, got {}", table::significant(value));
                }
            }
            let pfet = gmid::grid::model(&device).is_some_and(|model| model.polarity == gmid::Polarity::P);
            let negative = [("--vsb", Some(vsb_v)), ("--vds", Some(vds_v)), ("--vgs", vgs_v)]
                .into_iter()
                .find(|(_, value)| value.is_some_and(|v| v < 0.0));
            if let (true, Some((option, Some(value)))) = (pfet, negative) {
                anyhow::bail!(
                    "{option} {value}: pfet voltages are magnitudes (VSG, VSD, VBS), so give {option} {}",
                    -value
                );
            }
            let table = table::open(&tables, &device, &corner)?;
            let mut bias = Bias { temp_c: temp, l_um, vsb_v, vgs_v: 0.0, vds_v };
            bias.vgs_v = match (vgs_v, gm_id, id_per_w) {
                (Some(vgs), None, None) => vgs,
                (None, Some(value), None) => table.solve_vgs(Target::GmId(value), &bias)?,
                (None, None, Some(value)) => table.solve_vgs(Target::IdPerW(value), &bias)?,
                _ => anyhow::bail!("give exactly one of --vgs, --gm-id and --id-per-w"),
            };
            let point = table.at(&bias)?;
            println!("{} at {}, {temp} C, L = {l_um} um, W = {} um", device, corner, table.w_um);
            for (name, value, unit) in [
                ("vsb",    bias.vsb_v,               "V"),
                ("vds",    bias.vds_v,               "V"),
                ("vgs",    bias.vgs_v,               "V"),
                ("id/w",   point.id_per_w_a_um,      "A/um"),
                ("gm/id",  point.gm_id_per_v,        "1/V"),
                ("gm/w",   point.gm_per_w_s_um(),    "S/um"),
                ("gm/gds", point.gm_gds,             ""),
                ("vth",    point.vth_v,              "V"),
                ("vdsat",  point.vdsat_v,            "V"),
                ("cgg/w",  point.cgg_per_w_ff_um,    "fF/um"),
            ] {
                println!("  {name:<7} {:>12} {unit}", table::significant(value));
            }
        }
        Command::Design { design } => {
            let loaded = design::load(design.as_deref(), pdk_root.as_deref())?;

            // A newline in the file name would end the comment line and break the TOML.
            let source = loaded.source.replace('\n', " ");
            print!(
                "# Validated by `cotilo design` from {source}.\n\n{}",
                loaded.design.to_toml()
            );
        }
        Command::Post { command: PostCommand::Fft { record, wrdata, header } } => {
            let (source, record) = match (record, wrdata) {
                (Some(path), _) => {
                    // clap leaves `requires` unchecked beside a conflicting argument.
                    if header.any() {
                        anyhow::bail!("the header options go with --wrdata, not with --record");
                    }
                    (path.display().to_string(), Record::read(&path)?)
                }
                (None, Some(path)) => (path.display().to_string(), header.read(&path)?),
                (None, None) => anyhow::bail!("give --record or --wrdata"),
            };
            let figures = post::analyse(&record).with_context(|| source.clone())?;
            print!("{}", figures.to_lines());
        }
        Command::Post { command: PostCommand::Edges { wrdata, header, out } } => {
            let record = header.read(&wrdata)?;
            let command = format!(
                "cotilo post edges --wrdata {} {} --out {}",
                wrdata.display(),
                header.options(),
                out.display()
            );
            let comment = format!("Written by `{command}`. Rerun it rather than edit.");
            let comment = comment.replace('\n', " ");
            cotilo::files::write_all(&[(out.clone(), record.to_text(&comment))]).map_err(anyhow::Error::msg)?;
            println!("wrote {}", out.display());
        }
        Command::Loop(args) => run_loop(&args)?,
        Command::OffsetMc(args) => run_offset_mc(&args)?,
        Command::LoopCheck { runs, law, condition, netlist } => {
            use cotilo::sizing::study;
            let laws = cotilo::sizing::decision::read_laws(&law).map_err(anyhow::Error::msg)?;
            let delay = study::law_delay(&laws, &condition, &netlist, 1.0)?;
            let loaded = study::read_check_runs(&runs)?;
            let check = study::cross_check(&loaded, delay, 1.0)?;
            let share = |value: Option<f64>| value.map_or("not kept".to_string(), |v| format!("{:.2} %", 100.0 * v));
            println!("| tone phase (deg) | ngspice SNDR (dB) | model SNDR (dB) | ngspice swing (mV) | model swing (mV) | ngspice unsettled | model unsettled |");
            println!("|---|---|---|---|---|---|---|");
            for row in &check.rows {
                println!(
                    "| {:.0} | {:.2} | {:.2} | {:.1} | {:.1} | {} | {} |",
                    row.phase_deg, row.ngspice_sndr_db, row.model_sndr_db, row.ngspice_swing_v * 1e3,
                    row.model_swing_v * 1e3, share(row.ngspice_unsettled), share(Some(row.model_unsettled))
                );
            }
            let (ngspice_unsettled, model_unsettled) = check.unsettled_shares();
            println!(
                "| mean | {:.2} | {:.2} | {:.1} | {:.1} | {} | {} |",
                check.ngspice_sndr_db, check.model_sndr_db, check.ngspice_swing_v * 1e3, check.model_swing_v * 1e3,
                share(ngspice_unsettled), share(Some(model_unsettled))
            );
            let (ngspice_below, model_below) = check.below_shares(cotilo::sizing::margin::SNDR_LIMIT_DB);
            println!("sndr_error_db = {:.2}", check.sndr_error_db());
            println!("swing_error_pct = {:.1}", 100.0 * check.swing_error());
            println!("below_35db_pct = {:.1} ngspice, {:.1} model", 100.0 * ngspice_below, 100.0 * model_below);
            if !check.passes() {
                anyhow::bail!(
                    "the model misses ngspice: SNDR {:+.2} dB (limit {} dB), swing {:+.1} % (limit {} %)",
                    check.sndr_error_db(), study::CHECK_SNDR_DB, 100.0 * check.swing_error(), 100.0 * study::CHECK_SWING
                );
            }
        }
        Command::LoopStudy { sizing, law, offset_sigma_mv, words, phases, jobs, margin } => {
            use cotilo::sizing::study;
            check_phases(phases)?;
            let longest = study::MAX_WORDS;
            if !(2..=longest).contains(&words) {
                anyhow::bail!("--words must lie from 2 to {longest}, got {words}");
            }
            check_jobs(jobs)?;
            settled_option("--offset-sigma-mv", offset_sigma_mv)?;
            let sized = plan::Sizing::load(&sizing).map_err(anyhow::Error::msg)?;
            let laws = cotilo::sizing::decision::read_laws(&law).map_err(anyhow::Error::msg)?;
            let base = study::Base {
                offset_sigma_v: offset_sigma_mv * 1e-3,
                words,
                phases,
                jobs: jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get())),
                ..sized.loop_base().map_err(anyhow::Error::msg)?
            };
            let progress = |line: &str| eprintln!("{line}");
            if margin {
                let text = cotilo::sizing::margin::report(&base, sized.integrator.swing_mv * 1e-3, &laws, base.feedback, &progress)?;
                println!(
                    "# Margin tables of the loop study\n\nWritten by `cotilo loop-study --margin --sizing {} --law {} \
                     --offset-sigma-mv {offset_sigma_mv}` from the sizes and decision-time laws named. Regenerate rather \
                     than edit.\n",
                    sizing.display(),
                    law.display()
                );
                print!("{text}");
                return Ok(());
            }
            let result = study::report(&base, sized.integrator.swing_mv * 1e-3, &laws, &progress)?;
            println!(
                "# Tables of the loop study\n\nWritten by `cotilo loop-study --sizing {} --law {} --words {words} \
                 --phases {phases}` from the sizes and decision-time laws named. Regenerate rather than edit.\n",
                sizing.display(),
                law.display()
            );
            print!("{}", result.text);
        }
        Command::Law { runs, out } => {
            let laws = decision::collect(&runs).map_err(|message| anyhow::anyhow!(message))?;
            let out_name = out.display().to_string();
            cotilo::files::write_all(&[(out.clone(), decision::render_laws(&laws))]).map_err(anyhow::Error::msg)?;
            println!("wrote {out_name}");
            println!("{:<9} {:<12} {:<5} {:>8} {:>9} {:>12} {:>9}", "condition", "netlist", "sense",
                     "t1 (ns)", "slope", "residual", "of td");
            for law in &laws {
                for sense in Sense::BOTH {
                    let fit = law.fit(sense);
                    let note = if law.fit_is_poor(sense) { "  poor fit, read the measured form" } else { "" };
                    println!("{:<9} {:<12} {:<5} {:>8.3} {:>9.3} {:>12.3} {:>8.1}%{note}", law.condition,
                             law.netlist, sense.name(), fit.t1_ns, fit.slope_ns, fit.residual_ns,
                             100.0 * law.worst_share(sense));
                }
            }
        }
        Command::Snr { report_tables } => {
            let rows = cotilo::sizing::snr::load_measured(report_tables.as_deref())?;
            print!("{}", cotilo::sizing::snr::comparison(&rows)?);
        }
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Kit inputs of sizing and prediction
// ------------------------------------------------------------------------------

#[derive(Debug, clap::Args)]
struct KitArgs {
    #[arg(long, value_name = "DIR", default_value = "build/gmid", help = "Table folder")]
    tables: PathBuf,
    #[arg(long, value_name = "FILE", default_value = plan::MATCHING_PATH,
          help = "Matching constants written by `make matching`, with A_VT from 0.5 to 50 mV um and A_beta from 0 to 10 % um")]
    matching: PathBuf,
    #[arg(long, value_name = "FILE", default_value = plan::LAW_PATH,
          help = "Decision-time laws written by `make comp-law`")]
    law: PathBuf,
}

impl KitArgs {
    fn open(&self, pdk_root: Option<&std::path::Path>) -> Result<plan::Kit> {
        let root = pdk_root.context("PDK_ROOT is not set")?;
        plan::Kit::open(&self.tables, root, &self.matching, &self.law).map_err(anyhow::Error::msg)
    }
}

// ------------------------------------------------------------------------------
// Offset Monte Carlo
// ------------------------------------------------------------------------------

// Corners of the specification, whose headers signoff writes
const OFFSET_MC_PROCESSES: [&str; 3] = ["tt", "ss", "ff"];

#[derive(Debug, clap::Args)]
struct OffsetMcArgs {
    #[arg(long, value_name = "N", help = "Mismatch samples, 2 to 1000")]
    samples: usize,
    #[arg(long, value_name = "N", default_value_t = 1,
          help = "Seed of the first sample, from 1, with sample k at N + k and the last seed at most 999999")]
    seed: u64,
    #[arg(long, value_name = "NAME", help = "Process corner of the models: tt, ss or ff")]
    process: String,
    #[arg(long, value_name = "V", help = "Supply")]
    vdd: f64,
    #[arg(long, value_name = "C", allow_negative_numbers = true, help = "Temperature, a tabled one")]
    temp: f64,
    #[arg(long, value_name = "FILE", required_unless_present = "log",
          help = "Model header of the corner ($SIGNOFF_HEADER)")]
    header: Option<PathBuf>,
    #[arg(long, value_name = "FILE", required_unless_present = "log",
          help = "Netlist that defines kd1s_comp ($SIGNOFF_NETLIST)")]
    netlist: Option<PathBuf>,
    #[arg(long, value_name = "DIR", required_unless_present = "log",
          help = "Run folder, for the deck and ngspice.log ($SIGNOFF_DIR)")]
    dir: Option<PathBuf>,
    #[arg(long, value_name = "FILE", conflicts_with_all = ["header", "netlist", "dir"],
          help = "Read this ngspice log of an earlier run instead of running")]
    log: Option<PathBuf>,
    #[arg(long, value_name = "FILE",
          help = "Netlist whose wiring capacitance on di1, di2, on and op the prediction counts [default: none]")]
    wiring: Option<PathBuf>,
    #[arg(long, value_name = "FILE", default_value = post::offset_mc::DECK_PATH, help = "Deck template")]
    deck: PathBuf,
    #[arg(long, value_name = "FILE", default_value = "build/kd1s/sizing.toml",
          help = "Sizes written by `cotilo size`")]
    sizing: PathBuf,
    #[arg(long, value_name = "DIR", default_value = "build/gmid", help = "Table folder")]
    tables: PathBuf,
    #[arg(long, value_name = "FILE", default_value = plan::MATCHING_PATH,
          help = "Matching constants written by `make matching`, with A_VT from 0.5 to 50 mV um and A_beta from 0 to 10 % um")]
    matching: PathBuf,
}

// Where the samples come from: an earlier run's log, or the bench as it will be written
enum SampleSource {
    Log(String, String),
    Bench { dir: PathBuf, models_path: PathBuf, models: String, deck: String },
}

fn run_offset_mc(args: &OffsetMcArgs) -> Result<()> {
    use cotilo::post::offset_mc;
    use cotilo::sizing::offset;

    fn named(option: &'static str) -> impl Fn(String) -> anyhow::Error {
        move |message| anyhow::anyhow!("{option} {message}")
    }

    // Every option and input is checked before the run folder is made.
    offset_mc::check_counts(args.samples, args.seed).map_err(anyhow::Error::msg)?;
    if !OFFSET_MC_PROCESSES.contains(&args.process.as_str()) {
        anyhow::bail!("--process must be tt, ss or ff, got {}", args.process);
    }

    // Prediction first, so that a missing input fails before the long run
    let sized = plan::Sizing::load(&args.sizing).map_err(anyhow::Error::msg)?;
    let matching = offset::read_matching(&args.matching)?;
    let at = offset::Condition { corner: &args.process, vdd_v: args.vdd, temp_c: args.temp };
    let wiring = match &args.wiring {
        Some(path) => {
            let text = cotilo::files::read_text(path).map_err(named("--wiring"))?;
            offset::parse_wiring(&path.display().to_string(), &text).map_err(|error| named("--wiring")(error.to_string()))?
        }
        None => offset::Wiring::NONE,
    };
    let predicted = offset::breakdown_with_wiring(&sized.comparator, &matching, &args.tables, &at, &wiring)
        .with_context(|| format!("no prediction at {at}"))?;

    let source = match &args.log {
        Some(log) => SampleSource::Log(log.display().to_string(), cotilo::files::read_text(log).map_err(named("--log"))?),
        None => {
            let (Some(header), Some(netlist), Some(dir)) = (&args.header, &args.netlist, &args.dir) else {
                anyhow::bail!("give --header, --netlist and --dir, or --log");
            };
            let header_text = cotilo::files::read_text(header).map_err(named("--header"))?;
            let models = offset_mc::mismatch_header(&header.display().to_string(), &header_text)
                .map_err(named("--header"))?;
            cotilo::files::read_text(netlist).map_err(named("--netlist"))?;
            let netlist_path = std::path::absolute(netlist)
                .map_err(|error| named("--netlist")(format!("{}: {error}", netlist.display())))?;
            if dir.exists() && !dir.is_dir() {
                anyhow::bail!("--dir {}: not a folder", dir.display());
            }
            let dir = std::path::absolute(dir).map_err(|error| named("--dir")(format!("{}: {error}", dir.display())))?;
            let models_path = dir.join("models.spice");
            let template = cotilo::files::read_text(&args.deck).map_err(named("--deck"))?;
            let deck = offset_mc::deck(&template, &models_path, &netlist_path, args.samples, args.seed)
                .map_err(|message| named("--deck")(format!("{}: {message}", args.deck.display())))?;
            SampleSource::Bench { dir, models_path, models, deck }
        }
    };
    eprintln!("offset_mc: prediction at {at}\n{predicted}");

    let (file, log) = match source {
        SampleSource::Log(file, log) => (file, log),
        SampleSource::Bench { dir, models_path, models, deck } => {
            std::fs::create_dir_all(&dir)
                .with_context(|| format!("--dir {}: cannot make the run folder", dir.display()))?;
            std::fs::write(&models_path, models).with_context(|| models_path.display().to_string())?;
            std::fs::write(dir.join("offset_mc.sp"), deck).with_context(|| dir.display().to_string())?;

            let start = std::time::Instant::now();
            let log = cotilo::ngspice::run_batch(&dir, "offset_mc.sp").map_err(anyhow::Error::msg)?;
            let seconds = start.elapsed().as_secs_f64();
            eprintln!(
                "offset_mc: {} samples in {seconds:.1} s, {:.2} s a sample",
                args.samples,
                seconds / args.samples as f64
            );
            (dir.join("ngspice.log").display().to_string(), log)
        }
    };

    let samples = offset_mc::parse_samples(&file, &log, args.samples, args.seed).map_err(anyhow::Error::msg)?;
    let monte_carlo = offset_mc::statistics(&samples).map_err(|message| anyhow::anyhow!("{file}: {message}"))?;
    let figures = offset_mc::figures(predicted.total_mv, monte_carlo).map_err(anyhow::Error::msg)?;
    println!("{figures}");
    Ok(())
}

// ------------------------------------------------------------------------------
// Loop model
// ------------------------------------------------------------------------------

// Most sub-steps an interval and runs at once; eight sub-steps already keep every bit
const MAX_SUBSTEPS: u32 = 256;
const MAX_JOBS: usize = 256;

// A count typed as a whole number, so that `-5` reads as a value of the option, not a flag
fn count<T: std::str::FromStr>(text: &str) -> std::result::Result<T, String> {
    if text.starts_with('-') {
        return Err("a whole number of 0 or more is needed, and this is negative".to_string());
    }
    text.parse::<T>().map_err(|_| "a whole number of 0 or more is needed".to_string())
}

#[derive(Debug, clap::Args)]
struct LoopArgs {
    #[arg(long, value_name = "FILE", default_value = "build/kd1s/sizing.toml",
          help = "Sizes written by `cotilo size`, read for the timing, RC, R, paths and fs that are not given")]
    sizing: PathBuf,
    #[arg(long, value_name = "V", default_value_t = 1.2, help = "Supply, 1.0 V to 1.4 V")]
    vdd: f64,
    #[arg(long, value_name = "K", value_parser = count::<usize>, allow_negative_numbers = true,
          help = "Paths, 1 to 16 [default: the sized design's]")]
    paths: Option<usize>,
    #[arg(long = "fs-mhz", value_name = "MHZ", allow_negative_numbers = true,
          help = "Per-path rate [default: the sized design's]")]
    fs_mhz: Option<f64>,
    #[arg(long = "rc-ns", value_name = "NS", allow_negative_numbers = true,
          help = "R Cint [default: the sized design's]")]
    rc_ns: Option<f64>,
    #[arg(long = "r-kohm", value_name = "KOHM", allow_negative_numbers = true,
          help = "R, a leg being K R; Rin and the legs must draw less than the 1.5 mA of row idd \
                  [default: the sized design's]")]
    r_kohm: Option<f64>,
    #[arg(long, value_name = "TIMING",
          help = "held, retimed:DELAY or rz:DELAY:WIDTH, in phase intervals [default: the sized design's]")]
    timing: Option<String>,
    #[arg(long = "td-ns", value_name = "NS", conflicts_with = "law", allow_negative_numbers = true,
          help = "Fixed decision time [default: instant decisions]")]
    td_ns: Option<f64>,
    #[arg(long, value_name = "FILE", help = "Decision-time laws (designs/comp_law.tsv)")]
    law: Option<PathBuf>,
    #[arg(long, value_name = "NAME", help = "Condition of the law: tt, ss, ff or ss_m40 [default: tt]")]
    condition: Option<String>,
    #[arg(long, value_name = "NAME",
          help = "Netlist of the law: extracted, schematic or latch_floor (a minimum latch, at tt and ss_m40 \
                  only) [default: extracted]. `cotilo loop-check` takes schematic by default, the netlist of \
                  its committed runs")]
    netlist: Option<String>,
    #[arg(long = "law-scale", value_name = "X", allow_negative_numbers = true,
          help = "Factor on the law's td [default: 1]")]
    law_scale: Option<f64>,
    #[arg(long, value_name = "N", default_value_t = 1024, value_parser = count::<usize>, allow_negative_numbers = true,
          help = "Record length, in words of K bits, at most 65536")]
    words: usize,
    #[arg(long, value_name = "LIST", value_delimiter = ',', value_parser = count::<usize>, allow_negative_numbers = true,
          help = "Tone bins, each once and inside B [default: the odd primes of the band]")]
    bins: Vec<usize>,
    #[arg(long, value_name = "N", default_value_t = 1, value_parser = count::<usize>, allow_negative_numbers = true,
          help = "Tone phases, evenly spread, at most 4096, and at most 65536 runs of bins and phases")]
    phases: usize,
    #[arg(long = "dbfs", value_name = "DB", default_value_t = -6.0, allow_negative_numbers = true,
          help = "Tone level, at or below full scale")]
    level_dbfs: f64,
    #[arg(long = "a0", value_name = "X", allow_negative_numbers = true,
          help = "Amplifier DC gain [default: ideal]")]
    dc_gain: Option<f64>,
    #[arg(long = "fun-mhz", value_name = "MHZ", default_value_t = 1000.0, allow_negative_numbers = true,
          help = "Amplifier unity-gain frequency, with --a0")]
    unity_mhz: f64,
    #[arg(long, value_name = "LOW,HIGH", value_delimiter = ',', allow_negative_numbers = true,
          help = "VINT output range (V) [default: unclipped, and a run whose VINT leaves 0 V to VDD is refused]")]
    range: Vec<f64>,
    #[arg(long = "offset-sigma-mv", value_name = "MV", default_value_t = 0.0, allow_negative_numbers = true,
          help = "Sigma of the per-path offsets, drawn from --seed")]
    offset_sigma_mv: f64,
    #[arg(long = "noise-uv", value_name = "UV", default_value_t = 0.0, allow_negative_numbers = true,
          help = "Input noise per decision (rms)")]
    noise_uv: f64,
    #[arg(long, value_name = "N", default_value_t = 1, value_parser = count::<u64>, allow_negative_numbers = true,
          help = "Seed of the offset and noise draws")]
    seed: u64,
    #[arg(long, value_name = "N", default_value_t = 8, value_parser = count::<u32>, allow_negative_numbers = true,
          help = "Integration sub-steps a phase interval, 1 to 256")]
    substeps: u32,
    #[arg(long, value_name = "N", value_parser = count::<usize>, allow_negative_numbers = true,
          help = "Runs at once, 1 to 256 [default: the cores]")]
    jobs: Option<usize>,
    #[arg(long, value_name = "FILE", help = "Write the edge record of the first run; K must be even")]
    record: Option<PathBuf>,
    #[arg(long = "steps-mv", value_name = "LIST", value_delimiter = ',', allow_hyphen_values = true,
          help = "Reference step of each comparator against VCM in mV, path 0 first, each within +/-50 mV \
                  [default: the sized design's]")]
    steps_mv: Vec<f64>,
    #[arg(long = "spacing-ps", value_name = "PS", allow_negative_numbers = true,
          help = "Phase spacing error: one interval of each half period long by PS, the others short by \
                  an equal share, at most half an interval [default: 0]")]
    spacing_ps: Option<f64>,
    #[arg(long, value_name = "NAME",
          help = "Reading of a decision that misses its retiming edge: held, reset_low or reset_high \
                  [default: the sized design's]")]
    late: Option<String>,
}

// A number that must be finite and above zero, named by its option
fn positive_option(option: &str, value: f64) -> Result<f64> {
    if value > 0.0 && value.is_finite() {
        Ok(value)
    } else {
        anyhow::bail!("{option} must be a finite value above 0, got {value}")
    }
}

fn settled_option(option: &str, value: f64) -> Result<f64> {
    if value >= 0.0 && value.is_finite() {
        Ok(value)
    } else {
        anyhow::bail!("{option} must be a finite value of 0 or more, got {value}")
    }
}

fn check_jobs(jobs: Option<usize>) -> Result<()> {
    match jobs {
        Some(0) => anyhow::bail!("--jobs must be at least 1"),
        Some(jobs) if jobs > MAX_JOBS => anyhow::bail!("--jobs must lie from 1 to {MAX_JOBS}, got {jobs}"),
        _ => Ok(()),
    }
}

fn check_phases(phases: usize) -> Result<()> {
    use cotilo::sizing::study::MAX_PHASES;
    if phases < 1 {
        anyhow::bail!("--phases must be at least 1");
    }
    if phases > MAX_PHASES {
        anyhow::bail!("--phases {phases}: a sweep runs at most {MAX_PHASES} tone phases");
    }
    Ok(())
}

// A setting taken from the sizes is named by its file and key, one given here by its option
fn origin(option: &str, given: bool, sizing: &std::path::Path, key: &str) -> String {
    if given {
        option.to_string()
    } else {
        format!("{}: {key}", sizing.display())
    }
}

fn run_loop(args: &LoopArgs) -> Result<()> {
    use cotilo::sizing::r#loop::{
        Amplifier, Comparators, Delay, Feedback, LateReading, Loop, LoopError, Tone, MAX_PATHS, MAX_SPACING, MAX_STEP_V,
    };
    use cotilo::sizing::study::{self, MAX_RUNS, MAX_WORDS};

    // Options, every one refused before any output
    if !(design::VDD_MIN_V..=design::VDD_MAX_V).contains(&args.vdd) {
        anyhow::bail!(
            "--vdd must lie within the specification's {} V to {} V, got {}",
            design::VDD_MIN_V, design::VDD_MAX_V, args.vdd
        );
    }
    if args.law.is_none() {
        for (option, given) in [
            ("--condition", args.condition.is_some()),
            ("--netlist", args.netlist.is_some()),
            ("--law-scale", args.law_scale.is_some()),
        ] {
            if given {
                anyhow::bail!("{option} chooses or scales a row of the decision-time laws, so it needs --law FILE");
            }
        }
    }
    check_phases(args.phases)?;
    if args.words > MAX_WORDS {
        anyhow::bail!("--words: the model runs records of at most {MAX_WORDS} words, got {}", args.words);
    }
    if !(1..=MAX_SUBSTEPS).contains(&args.substeps) {
        anyhow::bail!("--substeps must lie from 1 to {MAX_SUBSTEPS}, got {}", args.substeps);
    }
    check_jobs(args.jobs)?;
    if !args.level_dbfs.is_finite() || args.level_dbfs > 0.0 {
        anyhow::bail!("--dbfs must be a finite level at or below 0 dBFS, got {}", args.level_dbfs);
    }
    let offset_sigma_v = settled_option("--offset-sigma-mv", args.offset_sigma_mv)? * 1e-3;
    let noise_v = settled_option("--noise-uv", args.noise_uv)? * 1e-6;
    if let Some(td_ns) = args.td_ns {
        settled_option("--td-ns", td_ns)?;
    }
    if let Some(scale) = args.law_scale {
        positive_option("--law-scale", scale)?;
    }
    if let Some(dc_gain) = args.dc_gain {
        if !(dc_gain > 1.0 && dc_gain.is_finite()) {
            anyhow::bail!("--a0 must be a finite gain above 1, got {dc_gain}");
        }
        positive_option("--fun-mhz", args.unity_mhz)?;
    }
    let range_v = match args.range.as_slice() {
        [] => None,
        [low, high] => Some((*low, *high)),
        _ => anyhow::bail!("--range takes two voltages, LOW,HIGH"),
    };
    if let Some(path) = &args.record {
        if let Some(reason) = cotilo::files::unwritable(path) {
            anyhow::bail!("--record {}: {reason}, so the sweep was not run", path.display());
        }
    }

    // Timing, RC, R, paths and fs from the sizes where not given
    let sized = if args.timing.is_some() && args.rc_ns.is_some() && args.r_kohm.is_some() {
        None
    } else {
        let sized = plan::Sizing::load(&args.sizing)
            .map_err(|message| anyhow::anyhow!("{message}, or give --timing, --rc-ns and --r-kohm"))?;
        Some(sized)
    };
    let design = design::Design::builtin();
    let timing = args.timing.clone().or_else(|| sized.as_ref().map(|s| s.loop_sizing.feedback.clone())).unwrap_or_default();
    let rc_ns = positive_option("--rc-ns", args.rc_ns.or_else(|| sized.as_ref().map(|s| s.integrator.rc_ns)).unwrap_or_default())?;
    let r_kohm = positive_option("--r-kohm", args.r_kohm.or_else(|| sized.as_ref().map(|s| s.integrator.r_kohm)).unwrap_or_default())?;
    let paths = args.paths.unwrap_or(sized.as_ref().map_or(design.design.paths, |s| s.sized.paths) as usize);
    let fs_mhz = positive_option("--fs-mhz", args.fs_mhz.unwrap_or(sized.as_ref().map_or(design.design.fs_mhz, |s| s.sized.fs_mhz)))?;
    if !(1..=MAX_PATHS).contains(&paths) {
        anyhow::bail!("--paths: the loop model runs 1 to {MAX_PATHS} paths, got {paths}");
    }
    let timing_origin = origin(&format!("--timing {timing}"), args.timing.is_some(), &args.sizing, "loop.feedback");
    let feedback = Feedback::parse(&timing).with_context(|| timing_origin.clone())?;
    if let Some(problem) = feedback.problem(paths) {
        if args.timing.is_none() && args.paths.is_some() {
            anyhow::bail!(
                "--paths {paths}: the timing comes from {}, and {problem}; give --timing as well",
                args.sizing.display()
            );
        }
        anyhow::bail!("{timing_origin}: {problem}");
    }

    let delay = match (&args.law, args.td_ns) {
        (Some(path), _) => {
            let laws = cotilo::sizing::decision::read_laws(path).map_err(anyhow::Error::msg)?;
            let condition = args.condition.as_deref().unwrap_or("tt");
            let netlist = args.netlist.as_deref().unwrap_or("extracted");
            study::law_delay(&laws, condition, netlist, args.law_scale.unwrap_or(1.0))?
        }
        (None, Some(td_ns)) => Delay::Fixed { td_s: td_ns * 1e-9 },
        (None, None) => Delay::None,
    };

    // Reference steps, in mV as given
    let steps_origin = origin("--steps-mv", !args.steps_mv.is_empty(), &args.sizing, "loop.reference_steps_mv");
    let steps_mv = if args.steps_mv.is_empty() {
        sized.as_ref().map(|s| s.loop_sizing.reference_steps_mv.clone()).unwrap_or_default()
    } else {
        args.steps_mv.clone()
    };
    let largest_mv = MAX_STEP_V * 1e3;
    if !steps_mv.is_empty() && steps_mv.len() != paths {
        anyhow::bail!("{steps_origin}: {} reference steps for {paths} paths", steps_mv.len());
    }
    if let Some(step) = steps_mv.iter().find(|step| !step.is_finite()) {
        anyhow::bail!("{steps_origin}: reference step {step} mV is not finite");
    }
    if let Some(step) = steps_mv.iter().find(|step| step.abs() > largest_mv) {
        anyhow::bail!("{steps_origin}: reference step {step} mV lies outside +/-{largest_mv} mV");
    }

    let late_name = args.late.clone().or_else(|| sized.as_ref().map(|s| s.loop_sizing.late_decision.clone()));
    let late = match &late_name {
        Some(name) => {
            let late_origin = origin(&format!("--late {name}"), args.late.is_some(), &args.sizing, "loop.late_decision");
            LateReading::parse(name).with_context(|| late_origin)?
        }
        None => LateReading::Held,
    };

    // Spacing error, in intervals of the run
    let interval_ps = 1e6 / (fs_mhz * paths as f64);
    let widths = match args.spacing_ps {
        Some(spacing_ps) => {
            settled_option("--spacing-ps", spacing_ps)?;
            let error = spacing_ps / interval_ps;
            if error > MAX_SPACING {
                anyhow::bail!(
                    "--spacing-ps {spacing_ps}: a spacing error of {error} intervals of {interval_ps} ps ({paths} paths \
                     at {fs_mhz} MHz), where it must lie from 0 to {} ps, half an interval",
                    MAX_SPACING * interval_ps
                );
            }
            cotilo::sizing::r#loop::spacing_widths(paths, error).context("--spacing-ps")?
        }
        None => Vec::new(),
    };

    // Current of Rin and the legs against the whole modulator's
    let resistor_ma = plan::resistor_current_a(args.vdd, r_kohm * 1e3, plan::duty(feedback, paths)) * 1e3;
    if resistor_ma > design::IDD_MAX_MA {
        let r_origin = origin(&format!("--r-kohm {r_kohm}"), args.r_kohm.is_some(), &args.sizing, "integrator.r_kohm");
        anyhow::bail!(
            "{r_origin}: Rin and the legs draw {resistor_ma:.3e} mA at {} V, above the specification's {} mA \
             for the whole modulator (row idd)",
            args.vdd, design::IDD_MAX_MA
        );
    }

    let offsets_v = if offset_sigma_v > 0.0 {
        study::offsets_v(paths, offset_sigma_v, args.seed)
    } else {
        Vec::new()
    };
    let r_ohm = r_kohm * 1e3;
    let model = Loop {
        paths,
        fs_hz: fs_mhz * 1e6,
        osr: design.design.osr as usize,
        vdd_v: args.vdd,
        r_ohm,
        cint_f: rc_ns * 1e-9 / r_ohm,
        feedback,
        amplifier: args.dc_gain.map(|dc_gain| Amplifier { dc_gain, unity_hz: args.unity_mhz * 1e6 }),
        range_v,
        comparators: Comparators {
            delay,
            offsets_v,
            steps_v: steps_mv.iter().map(|mv| mv * 1e-3).collect(),
            noise_v,
            seed: args.seed,
            late,
        },
        substeps: args.substeps,
        widths,
    };
    model.check()?;

    // Tone bins inside B
    let band = model.band_bins(args.words);
    let bins = if args.bins.is_empty() {
        let bins = study::odd_prime_bins(band);
        if bins.is_empty() {
            let least = study::least_words_for_bin(paths, model.osr, 3);
            anyhow::bail!(
                "no odd prime tone bin in B: --words {} gives B = {band} at K = {paths} and OSR {}; \
                 give --words {least} or more",
                args.words, model.osr
            );
        }
        bins
    } else {
        args.bins.clone()
    };
    if bins.contains(&0) {
        anyhow::bail!("--bins: bin 0 is DC; tone bins start at 1");
    }
    if let Some(bin) = bins.iter().copied().filter(|&bin| bin > band).max() {
        anyhow::bail!(
            "--bins: tone bin {bin} lies outside B, bins 1 to {band} of {} words; give --words {} or more",
            args.words, study::least_words_for_bin(paths, model.osr, bin)
        );
    }
    if let Some(bin) = bins.iter().find(|bin| bins.iter().filter(|other| other == bin).count() > 1) {
        anyhow::bail!("--bins gives bin {bin} twice; each bin is run once");
    }
    let runs = bins.len() * args.phases;
    if runs > MAX_RUNS {
        anyhow::bail!(
            "--bins and --phases give {runs} runs ({} bins of {} tone phases); a sweep runs at most {MAX_RUNS} runs",
            bins.len(), args.phases
        );
    }

    if args.record.is_some() && paths % 2 != 0 {
        anyhow::bail!("--record frames half the paths on each CKO edge, so --paths must be even, got {paths}");
    }

    let source = match &sized {
        Some(_) => format!(" (sizes from {})", args.sizing.display()),
        None => String::new(),
    };
    eprintln!(
        "loop: {timing} feedback, RC {rc_ns} ns, R {r_kohm} kOhm, {paths} paths at {fs_mhz} MHz, \
         VDD {} V, late decisions read {}, steps [{}] mV{source}",
        args.vdd,
        late.name(),
        steps_mv.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ")
    );

    // The record is written only once the sweep and its own run have succeeded.
    let jobs = args.jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
    let points = match study::sweep_at(&model, &bins, args.phases, args.words, args.level_dbfs, jobs) {
        Ok(points) => points,
        Err(LoopError::Repeating { bin, words, least_words }) => anyhow::bail!(
            "--words {words}: no power in B besides the tone bin {bin}, so the SNDR would be infinite, because \
             a record this short can repeat exactly; give --words {least_words} or more, where the tone rule \
             finds a bin at or below B/3"
        ),
        Err(error) => return Err(error.into()),
    };

    // An unclipped VINT past the rails is a loop that cannot be built.
    if range_v.is_none() {
        if let Some(point) = points.iter().find(|p| p.vint_min_v < 0.0 || p.vint_max_v > args.vdd) {
            anyhow::bail!(
                "bin {}, tone phase {:.0} deg: the unclipped model takes VINT from {:.4} V to {:.4} V, outside the \
                 rails of 0 V and VDD = {} V, so its figures are of no loop that can be built; check --fs-mhz, \
                 --rc-ns, --offset-sigma-mv and --noise-uv, or give --range LOW,HIGH to clip VINT",
                point.bin, 360.0 * point.phase as f64 / args.phases as f64, point.vint_min_v, point.vint_max_v, args.vdd
            );
        }
    }

    if let Some(path) = &args.record {
        let tone = Tone { level_dbfs: args.level_dbfs, ..Tone::new(bins[0], args.words, 0.0) };
        let outcome = model.run(&tone, true)?;
        let record = outcome.record.context("the model kept no record")?;
        let command = std::env::args().collect::<Vec<_>>().join(" ");
        let text = record.to_text(&format!("Edge record written by `{command}`"));
        cotilo::files::write_all(&[(path.clone(), text)]).map_err(anyhow::Error::msg)?;
        println!("wrote {}", path.display());
    }

    println!("| bin | tone phase (deg) | SNDR (dB) | 9-level SNDR (dB) | swing p-p (mV) | VINT min / max (V) | lost | unsettled | clipped | td median / max (ns) |");
    println!("|---|---|---|---|---|---|---|---|---|---|");
    for point in &points {
        println!(
            "| {} | {:.0} | {:.2} | {:.2} | {:.1} | {:.3} / {:.3} | {} | {} | {} | {:.2} / {:.2} |",
            point.bin, 360.0 * point.phase as f64 / args.phases as f64, point.sndr_db, point.sum_sndr_db,
            point.swing_v * 1e3, point.vint_min_v, point.vint_max_v, point.dropped, point.unsettled,
            point.clipped, point.td_median_s * 1e9, point.td_max_s * 1e9
        );
    }
    let sndr: Vec<f64> = points.iter().map(|p| p.sndr_db).collect();
    let sums: Vec<f64> = points.iter().map(|p| p.sum_sndr_db).collect();
    let swings: Vec<f64> = points.iter().map(|p| p.swing_v * 1e3).collect();
    for (name, values) in [("sndr_db", &sndr), ("sum_sndr_db", &sums), ("swing_mv", &swings)] {
        let summary = study::Summary::of(values).context("no run gave a figure")?;
        println!(
            "{name}: median {:.2}, mean {:.2}, sigma {:.2}, least {:.2}, greatest {:.2} over {} runs",
            summary.median, summary.mean, summary.sigma, summary.worst, summary.best, summary.count
        );
    }
    Ok(())
}
