// ==============================================================================
// mod.rs  gm/ID tables of the kit's devices
// ==============================================================================

pub mod check;
pub mod grid;
pub mod resistor;
pub mod sweep;
pub mod table;

pub use grid::{Grid, GridDevice, Polarity, CORNERS};
pub use table::{Bias, LookupError, Point, Table, TableError, Target};
