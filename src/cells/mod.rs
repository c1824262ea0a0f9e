//! The cell flow: the shipped library and the writer, the benches, the constraint searches, the
//! comparison with the full models and the characterisation that drives them.
pub mod bench;
pub mod characterise;
pub mod compare;
pub mod constraint;
pub mod digest;
pub mod liberty;
