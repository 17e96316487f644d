// ==============================================================================
// main.rs  Command line of Cotilo
// ==============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use cotilo::design;
use cotilo::gmid::{self, sweep, table, Bias, Target};
use cotilo::netlist;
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
                      OUT/kd1s/sizes.tcl and OUT/kd1s/sizing.md. Nothing is written when the \
                      design or a table is refused."
    )]
    Size {
        #[arg(long, value_name = "FILE", help = DESIGN_HELP)]
        design: Option<PathBuf>,
        #[arg(long, value_name = "DIR", default_value = "build/gmid", help = "Table folder")]
        tables: PathBuf,
        #[arg(long, value_name = "FILE", default_value = plan::MATCHING_PATH,
              help = "Matching constants written by `make matching`")]
        matching: PathBuf,
        #[arg(long, value_name = "DIR", default_value = "build", help = "Output folder")]
        out: PathBuf,
    },

    #[command(
        about = "Print the predictions of the sized design at tt, ss and ff",
        long_about = "Print the predictions of the sized design at tt, ss and ff.\n\n\
                      For each corner of the specification: the VCO frequency at Vctl = 0.3 V \
                      and at VDD, the Vctl that gives the design's fs, the integrator's \
                      peak-to-peak swing at -6 dBFS and the comparator's offset sigma."
    )]
    Predict {
        #[arg(long, value_name = "FILE", default_value = "build/kd1s/sizing.toml",
              help = "Sizes written by `cotilo size`")]
        sizing: PathBuf,
        #[arg(long, value_name = "DIR", default_value = "build/gmid", help = "Table folder")]
        tables: PathBuf,
        #[arg(long, value_name = "FILE", default_value = plan::MATCHING_PATH,
              help = "Matching constants written by `make matching`")]
        matching: PathBuf,
    },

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
        #[arg(long, value_name = "N", help = "Corners run at once [default: the cores]")]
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
        #[arg(long = "l", value_name = "UM", help = "Length, one of the swept values")]
        l_um: f64,
        #[arg(long = "vsb", value_name = "V", default_value_t = 0.0)]
        vsb_v: f64,
        #[arg(long = "vds", value_name = "V")]
        vds_v: f64,
        #[arg(long = "vgs", value_name = "V", allow_negative_numbers = true,
              conflicts_with_all = ["gm_id", "id_per_w"])]
        vgs_v: Option<f64>,
        #[arg(long = "gm-id", value_name = "PER_V", conflicts_with = "id_per_w")]
        gm_id: Option<f64>,
        #[arg(long = "id-per-w", value_name = "A_PER_UM")]
        id_per_w: Option<f64>,
        #[arg(long, value_name = "DIR", default_value = "build/gmid", help = "Table folder")]
        tables: PathBuf,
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

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("error: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run(cli: Cli) -> Result<()> {
    let pdk_root = design::pdk_root_from_env();
    match cli.command {
        Command::Netlist { sizing, out } => {
            let sized = plan::Sizing::load(&sizing).map_err(|message| anyhow::anyhow!(message))?;
            let source = sizing.display().to_string();
            let spice = netlist::render(&sized.comparator, &source)
                .with_context(|| format!("{source}: refused by the netlister"))?;
            let path = netlist::write_file(&out, netlist::COMP_SPICE_PATH, &spice)?;
            println!("wrote {}", path.display());
        }
        Command::Size { design, tables, matching, out } => {
            let loaded = design::load(design.as_deref(), pdk_root.as_deref())?;
            let root = pdk_root.context("PDK_ROOT is not set")?;
            let kit = plan::Kit::open(&tables, &root, &matching).map_err(|message| anyhow::anyhow!(message))?;
            let progress = |line: &str| eprintln!("{line}");
            let sized = plan::size(&kit, &loaded.design, &loaded.source, &progress)
                .map_err(|message| anyhow::anyhow!("{}: {message}", loaded.source))?;
            let tables_name = tables.display().to_string();
            let report = sizing::report::render(&kit, &sized).map_err(|message| anyhow::anyhow!(message))?;
            for (relative, text) in [
                (plan::SIZING_TOML_PATH, plan::sizing_toml(&sized, &tables_name)),
                (plan::SIZES_TCL_PATH, plan::sizes_tcl(&sized)),
                (plan::REPORT_PATH, report),
            ] {
                let path = netlist::write_file(&out, relative, &text)?;
                println!("wrote {}", path.display());
            }
        }
        Command::Predict { sizing, tables, matching } => {
            let sized = plan::Sizing::load(&sizing).map_err(|message| anyhow::anyhow!(message))?;
            let root = pdk_root.context("PDK_ROOT is not set")?;
            let kit = plan::Kit::open(&tables, &root, &matching).map_err(|message| anyhow::anyhow!(message))?;
            let text = sizing::report::predictions(&kit, &sized).map_err(|message| anyhow::anyhow!(message))?;
            print!("{text}");
        }
        Command::Tables { grid, out, corners, jobs } => {
            let loaded = gmid::grid::load(grid.as_deref(), pdk_root.as_deref())?;
            let root = pdk_root.context("PDK_ROOT is not set")?;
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
        Command::Law { runs, out } => {
            let laws = decision::collect(&runs).map_err(|message| anyhow::anyhow!(message))?;
            let out_name = out.display().to_string();
            std::fs::write(&out, decision::render_laws(&laws))
                .with_context(|| format!("{out_name}: cannot write the table"))?;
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
