//! The simulation core: libngspice's shared API and the pool of worker processes.
pub mod ngspice;
pub mod pool;
