//! The card flow: the kit's models, the fit plan, the sweeps, the fit, the cards and their playback.
pub mod card;
pub mod expr;
pub mod fit;
pub mod flow;
pub mod kit;
pub mod metric;
pub mod plan;
pub mod playback;
pub mod plot;
pub mod sweep;
