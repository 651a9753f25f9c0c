//! Layout: unit transistors read from Magic's GDS, placed, routed and ringed
//! into the block's cells, assembled into its top cell, written as GDS and
//! LEF, and checked.

pub mod assembly;
pub mod check;
pub mod compact;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod placement;
pub mod ring;
pub mod route;
pub mod tiler;
pub mod units;
