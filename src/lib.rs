// ==============================================================================
// lib.rs  Cotilo library for the KD1S modulator
// ==============================================================================

pub mod design;
pub mod gmid;
pub mod netlist;
pub mod ngspice;
pub mod post;
pub mod sizing;
