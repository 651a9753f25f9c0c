//! ditsize: sizes and builds a resistorless nanoampere current reference on
//! SKY130 from a short spec file. One module a stage of the flow.

pub mod budget;
pub mod characterise;
pub mod circuit;
pub mod datasheet;
pub mod delay;
pub mod example;
pub mod extraction;
pub mod files;
pub mod layout;
pub mod mismatch;
pub mod model;
pub mod netlist;
pub mod page;
pub mod plots;
pub mod predict;
pub mod regions;
pub mod solver;
pub mod spec;
pub mod study;
pub mod symbol;
pub mod tables;
pub mod uicm;
