pub mod nominal;
pub mod off_grid;
pub mod records;
pub mod same_seed;
pub mod sigma_check;
pub mod sigma_report;
pub mod spread;
