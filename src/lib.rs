//! Ifcard in three floors, none importing a floor above it: `spice` (the simulation core),
//! `cards` (the card flow) and `cells` (the cell flow). `config` and `bsim4` sit beside them and
//! import none of them.
pub mod bsim4;
pub mod cards;
pub mod cells;
pub mod config;
pub mod spice;
