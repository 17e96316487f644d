// ==============================================================================
// mod.rs  Sizing equations of the KD1S modulator
// ==============================================================================

pub mod decision;
pub mod r#loop;
pub mod margin;
pub mod offset;
pub mod plan;
pub mod report;
pub mod settling;
pub mod snr;
pub mod study;
pub mod swing;
pub mod vco;
