// ==============================================================================
// lib.rs  Cotilo library for the KD1S modulator
// ==============================================================================

pub mod design;
pub mod files;
pub mod gmid;
pub mod kit;
pub mod netlist;
pub mod ngspice;
pub mod post;
pub mod sizing;
