// ==============================================================================
// main.rs  Command line of Cotilo
// ==============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use cotilo::design;
use cotilo::netlist;

const DESIGN_HELP: &str = "Design file [default: the built-in designs/kd1s_k8.toml]";

#[derive(Debug, Parser)]
#[command(name = "cotilo", version, about)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Debug, Subcommand)]
enum Command {
    #[command(
        about = "Write the comparator netlist and the cell sizes of a design",
        long_about = "Write the comparator netlist and the cell sizes of a design.\n\n\
                      Writes OUT/cells/kd1s_comp.spice and OUT/kd1s/sizes.tcl. \
                      Nothing is written when the design breaks a rule."
    )]
    Netlist {
        #[arg(long, value_name = "FILE", help = DESIGN_HELP)]
        design: Option<PathBuf>,
        #[arg(long, value_name = "DIR", default_value = "build", help = "Output folder")]
        out: PathBuf,
    },

    #[command(about = "Print the validated design as TOML")]
    Design {
        #[arg(long, value_name = "FILE", help = DESIGN_HELP)]
        design: Option<PathBuf>,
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
        Command::Netlist { design, out } => {
            let loaded = design::load(design.as_deref(), pdk_root.as_deref())?;
            let views = netlist::render(&loaded.design, &loaded.source)
                .with_context(|| format!("{}: refused by the netlister", loaded.source))?;
            for path in netlist::write(&views, &out)? {
                println!("wrote {}", path.display());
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
    }
    Ok(())
}
