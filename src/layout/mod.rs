//! Layout: unit transistors read from Magic's GDS, tiled into arrays with
//! dummies and guard rings, written as GDS and LEF, and checked.

pub mod check;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod tiler;
pub mod units;
