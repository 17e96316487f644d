// ==============================================================================
// netlist.rs  Comparator netlist and cell sizes
// ==============================================================================

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use thiserror::Error;

use crate::design::{transistor, Comparator, Problem};

pub const COMP_SPICE_PATH: &str = "cells/kd1s_comp.spice";
pub const SIZES_TCL_PATH:  &str = "kd1s/sizes.tcl";
pub const COMP_PORTS:      &str = "CK VINT VCM D VDD VSS";

const RULE: &str = "==============================================================================";

// ------------------------------------------------------------------------------
// Comparator
// ------------------------------------------------------------------------------

// Nets as drain, gate, source, bulk
struct Instance {
    name:  &'static str,
    nets:  &'static str,
    group: &'static str,
}

const fn instance(name: &'static str, nets: &'static str, group: &'static str) -> Instance {
    Instance { name, nets, group }
}

const COMPARATOR: &[(&str, &[Instance])] = &[
    (
        "clock inverter",
        &[
            instance("XCKN",   "ckb CK VSS VSS",    "clock_n"),
            instance("XCKP",   "ckb CK VDD VDD",    "clock_p"),
        ],
    ),
    (
        "integrating input stage",
        &[
            instance("XTAIL",  "tail ckb VDD VDD",  "tail_p"),
            instance("XINP",   "di1 VINT tail VDD", "input_p"),
            instance("XINN",   "di2 VCM tail VDD",  "input_p"),
            instance("XRST1",  "di1 ckb VSS VSS",   "reset_n"),
            instance("XRST2",  "di2 ckb VSS VSS",   "reset_n"),
        ],
    ),
    (
        "regenerative latch",
        &[
            instance("XLTAIL", "ltail CK VSS VSS",  "latch_tail_n"),
            instance("XLN1",   "on op ltail VSS",   "latch_n"),
            instance("XLN2",   "op on ltail VSS",   "latch_n"),
            instance("XLP1",   "on op VDD VDD",     "latch_p"),
            instance("XLP2",   "op on VDD VDD",     "latch_p"),
            instance("XSW1",   "on di1 VDD VDD",    "switch_p"),
            instance("XSW2",   "op di2 VDD VDD",    "switch_p"),
        ],
    ),
    (
        "nand set-reset latch",
        &[
            instance("XNA1P",  "D op VDD VDD",      "nand_p"),
            instance("XNA2P",  "D db VDD VDD",      "nand_p"),
            instance("XNA1N",  "n1 op VSS VSS",     "nand_n"),
            instance("XNA2N",  "D db n1 VSS",       "nand_n"),
            instance("XNA3P",  "db on VDD VDD",     "nand_p"),
            instance("XNA4P",  "db D VDD VDD",      "nand_p"),
            instance("XNA3N",  "n2 on VSS VSS",     "nand_n"),
            instance("XNA4N",  "db D n2 VSS",       "nand_n"),
        ],
    ),
];

// ------------------------------------------------------------------------------
// Views
// ------------------------------------------------------------------------------

#[derive(Debug, Error)]
pub enum NetlistError {
    #[error("{}", list_problems(problems))]
    Size { problems: Vec<Problem> },
    #[error("{}: cannot write", path.display())]
    Write {
        path: PathBuf,
        #[source]
        source: std::io::Error,
    },
}

fn list_problems(problems: &[Problem]) -> String {
    let lines: Vec<String> = problems.iter().map(Problem::to_string).collect();
    lines.join("\n")
}

// Comparator netlist, refused when a size breaks a rule
pub fn render(comparator: &Comparator, source: &str) -> Result<String, NetlistError> {
    let problems = comparator.problems();
    if !problems.is_empty() {
        return Err(NetlistError::Size { problems });
    }
    Ok(comp_spice(comparator, source))
}

pub fn write_file(out_dir: &Path, relative: &str, text: &str) -> Result<PathBuf, NetlistError> {
    let path = out_dir.join(relative);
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
    Ok(path)
}

pub fn banner(comment: &str, title: &str, command: &str, source: &str) -> String {
    format!(
        "{comment} {RULE}\n\
         {comment} {title}\n\
         {comment} {RULE}\n\
         {comment} Written by `{command}` from {source}. Edit the design file, not this one.\n\
         \n"
    )
}

fn comp_spice(comparator: &Comparator, source: &str) -> String {
    let title = "kd1s_comp.spice  Clocked comparator of the KD1S slice";
    let mut out = banner("*", title, "cotilo netlist", source);
    let _ = writeln!(out, ".subckt kd1s_comp {COMP_PORTS}");
    for (title, instances) in COMPARATOR {
        let _ = writeln!(out, "\n* {title}");
        for instance in instances.iter() {
            let device = comparator
                .device(instance.group)
                .expect("every instance names a comparator group");
            let model = transistor(instance.group).model;
            for finger in 0..device.fingers {
                let name = if device.fingers > 1 {
                    format!("{}_{finger}", instance.name)
                } else {
                    instance.name.to_string()
                };
                let _ = writeln!(
                    out,
                    "{name:<9} {:<20} {model} W={} L={}",
                    instance.nets, device.w_um, device.l_um
                );
            }
        }
    }
    out.push_str("\n.ends kd1s_comp\n");
    out
}

// Comparator part of sizes.tcl
pub fn sizes_tcl(comparator: &Comparator, source: &str) -> String {
    let title = "sizes.tcl  Device sizes for the Magic cell scripts";
    let mut out = banner("#", title, "cotilo size", source);
    for (group, device) in comparator.groups() {
        for (field, value) in [
            ("w_um", device.w_um.to_string()),
            ("l_um", device.l_um.to_string()),
            ("fingers", device.fingers.to_string()),
        ] {
            let variable = format!("set comp_size({group},{field})");
            let _ = writeln!(out, "{variable:<38} {value}");
        }
    }
    out
}

// ------------------------------------------------------------------------------
// Unit tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::Design;

    fn comparator() -> Comparator {
        Design::builtin().comparator.with_input_width(4.5)
    }

    fn instances() -> impl Iterator<Item = &'static Instance> {
        COMPARATOR.iter().flat_map(|(_, instances)| instances.iter())
    }

    #[test]
    fn every_group_is_used() {
        for (group, _) in comparator().groups() {
            assert!(
                instances().any(|instance| instance.group == group),
                "{group} is not in the netlist"
            );
        }
    }

    #[test]
    fn every_instance_names_a_group() {
        let comparator = comparator();
        for instance in instances() {
            assert!(
                comparator.device(instance.group).is_some(),
                "{} names no group",
                instance.name
            );
        }
    }

    #[test]
    fn fingers_get_suffixes() {
        let mut comparator = comparator();
        comparator.clock_n.fingers = 3;
        let spice = render(&comparator, "x.toml").unwrap();
        assert!(spice.contains("\nXCKN_0 "));
        assert!(spice.contains("\nXCKN_2 "));
        assert!(!spice.contains("\nXCKN_3 "));
        assert!(!spice.contains("\nXCKN "));
    }
}
