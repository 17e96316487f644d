//! Cotilo sizes and netlists the KD1S modulator, a K-path first-order noise-shaping modulator,
//! for the sky130 kit.
//!
//! - [`design`]: the design file, its schema and its rules.
//! - [`netlist`]: the comparator netlist and the sizes for the cell scripts.

pub mod design;
pub mod netlist;

pub use design::{load, Design, DesignError, LoadedDesign, Problem};
pub use netlist::{NetlistError, Views};
