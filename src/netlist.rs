//! The comparator netlist (`cells/kd1s_comp.spice`) and the sizes for the Magic cell scripts
//! (`kd1s/sizes.tcl`), written from a design.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use thiserror::Error;

use crate::design::{Design, Group, Problem};

/// Where the views go under the output folder.
pub const COMP_SPICE_PATH: &str = "cells/kd1s_comp.spice";
pub const SIZES_TCL_PATH: &str = "kd1s/sizes.tcl";

/// Ports of the comparator subcircuit.
pub const COMP_PORTS: &str = "CK VINT VCM D VDD VSS";

/// One transistor of the comparator: instance name, nets (drain gate source bulk) and the
/// group that sizes it. A group of more than one finger becomes NAME_0 .. NAME_{N-1}.
struct Instance {
    name: &'static str,
    nets: &'static str,
    group: Group,
}

const fn inst(name: &'static str, nets: &'static str, group: Group) -> Instance {
    Instance { name, nets, group }
}

/// The comparator, section by section as the netlist lists it.
const COMPARATOR: &[(&str, &[Instance])] = &[
    (
        "clock inverter",
        &[
            inst("XCKN", "ckb CK VSS VSS", Group::ClockN),
            inst("XCKP", "ckb CK VDD VDD", Group::ClockP),
        ],
    ),
    (
        "integrating input stage",
        &[
            inst("XTAIL", "tail ckb VDD VDD", Group::TailP),
            inst("XINP", "di1 VINT tail VDD", Group::InputP),
            inst("XINN", "di2 VCM tail VDD", Group::InputP),
            inst("XRST1", "di1 ckb VSS VSS", Group::ResetN),
            inst("XRST2", "di2 ckb VSS VSS", Group::ResetN),
        ],
    ),
    (
        "regenerative latch",
        &[
            inst("XLTAIL", "ltail CK VSS VSS", Group::LatchTailN),
            inst("XLN1", "on op ltail VSS", Group::LatchN),
            inst("XLN2", "op on ltail VSS", Group::LatchN),
            inst("XLP1", "on op VDD VDD", Group::LatchP),
            inst("XLP2", "op on VDD VDD", Group::LatchP),
            inst("XSW1", "on di1 VDD VDD", Group::SwitchP),
            inst("XSW2", "op di2 VDD VDD", Group::SwitchP),
        ],
    ),
    (
        "latch output inverters",
        &[
            inst("XIV1N", "sp op VSS VSS", Group::InvN),
            inst("XIV1P", "sp op VDD VDD", Group::InvP),
            inst("XIV2N", "rp on VSS VSS", Group::InvN),
            inst("XIV2P", "rp on VDD VDD", Group::InvP),
        ],
    ),
    (
        "nor set-reset latch",
        &[
            inst("XNR1P", "p1 rp VDD VDD", Group::NorP),
            inst("XNR2P", "q qb p1 VDD", Group::NorP),
            inst("XNR1N", "q rp VSS VSS", Group::NorN),
            inst("XNR2N", "q qb VSS VSS", Group::NorN),
            inst("XNR3P", "p2 sp VDD VDD", Group::NorP),
            inst("XNR4P", "qb q p2 VDD", Group::NorP),
            inst("XNR3N", "qb sp VSS VSS", Group::NorN),
            inst("XNR4N", "qb q VSS VSS", Group::NorN),
        ],
    ),
    (
        "output buffers",
        &[
            inst("XBF1N", "D qb VSS VSS", Group::BufN),
            inst("XBF1P", "D qb VDD VDD", Group::BufP),
            inst("XBF2N", "db q VSS VSS", Group::BufN),
            inst("XBF2P", "db q VDD VDD", Group::BufP),
        ],
    ),
];

const RULE: &str = "==============================================================================";

/// Why views could not be made.
#[derive(Debug, Error)]
pub enum NetlistError {
    /// A device is smaller than the kit or the project allows.
    #[error("{}", list(problems))]
    Size { problems: Vec<Problem> },
    /// A folder or file could not be written.
    #[error("{}: cannot write", path.display())]
    Write {
        path: PathBuf,
        #[source]
        source: std::io::Error,
    },
}

fn list(problems: &[Problem]) -> String {
    let lines: Vec<String> = problems.iter().map(Problem::to_string).collect();
    lines.join("\n")
}

/// The text of both views.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Views {
    pub comp_spice: String,
    pub sizes_tcl: String,
}

/// Makes both views of `design`. `source` is the design file as given on the command line
/// (or `designs/kd1s_k8.toml` for the built-in design); the headers name it. A device below
/// its minimum size is refused with its key named.
pub fn render(design: &Design, source: &str) -> Result<Views, NetlistError> {
    let problems = design.check_devices();
    if !problems.is_empty() {
        return Err(NetlistError::Size { problems });
    }
    Ok(Views {
        comp_spice: comp_spice(design, source),
        sizes_tcl: sizes_tcl(design, source),
    })
}

/// Writes the views under `out_dir` (`cells/kd1s_comp.spice`, `kd1s/sizes.tcl`), making the
/// folders. Returns the files written.
pub fn write(views: &Views, out_dir: &Path) -> Result<Vec<PathBuf>, NetlistError> {
    let mut written = Vec::new();
    for (rel, text) in [
        (COMP_SPICE_PATH, &views.comp_spice),
        (SIZES_TCL_PATH, &views.sizes_tcl),
    ] {
        let path = out_dir.join(rel);
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent).map_err(|source| NetlistError::Write {
                path: parent.to_path_buf(),
                source,
            })?;
        }
        std::fs::write(&path, text).map_err(|source| NetlistError::Write {
            path: path.clone(),
            source,
        })?;
        written.push(path);
    }
    Ok(written)
}

fn banner(out: &mut String, comment: &str, title: &str, source: &str) {
    let _ = writeln!(out, "{comment} {RULE}");
    let _ = writeln!(out, "{comment} {title}");
    let _ = writeln!(out, "{comment} {RULE}");
    let _ = writeln!(
        out,
        "{comment} Written by `cotilo netlist` from {source}. Edit the design file, not this one."
    );
    out.push('\n');
}

fn comp_spice(design: &Design, source: &str) -> String {
    let mut out = String::new();
    banner(
        &mut out,
        "*",
        "kd1s_comp.spice  Clocked comparator of the KD1S slice",
        source,
    );
    let _ = writeln!(out, ".subckt kd1s_comp {COMP_PORTS}");
    for (title, instances) in COMPARATOR {
        out.push('\n');
        let _ = writeln!(out, "* {title}");
        for instance in instances.iter() {
            let dev = design.comparator.device(instance.group);
            let model = instance.group.polarity().model();
            for finger in 0..dev.fingers {
                let name = if dev.fingers > 1 {
                    format!("{}_{finger}", instance.name)
                } else {
                    instance.name.to_string()
                };
                let _ = writeln!(
                    out,
                    "{name:<9} {:<20} {model} W={} L={}",
                    instance.nets, dev.w_um, dev.l_um
                );
            }
        }
    }
    out.push('\n');
    out.push_str(".ends kd1s_comp\n");
    out
}

fn sizes_tcl(design: &Design, source: &str) -> String {
    let mut out = String::new();
    banner(
        &mut out,
        "#",
        "sizes.tcl  Device sizes for the Magic cell scripts",
        source,
    );
    for group in Group::ALL {
        let dev = design.comparator.device(group);
        let name = group.name();
        for (field, value) in [
            ("w_um", dev.w_um.to_string()),
            ("l_um", dev.l_um.to_string()),
            ("fingers", dev.fingers.to_string()),
        ] {
            let var = format!("set comp_size({name},{field})");
            let _ = writeln!(out, "{var:<38} {value}");
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_group_is_used() {
        for group in Group::ALL {
            assert!(
                COMPARATOR
                    .iter()
                    .flat_map(|(_, insts)| insts.iter())
                    .any(|i| i.group == group),
                "{} is not in the netlist",
                group.name()
            );
        }
    }

    #[test]
    fn fingers_get_suffixes() {
        let mut design = Design::builtin();
        design.comparator.clock_n.fingers = 3;
        let views = render(&design, "x.toml").unwrap();
        assert!(views.comp_spice.contains("\nXCKN_0 "));
        assert!(views.comp_spice.contains("\nXCKN_2 "));
        assert!(!views.comp_spice.contains("\nXCKN_3 "));
        assert!(!views.comp_spice.contains("\nXCKN "));
    }
}
