//! The second topology: the current-starved delay stage of a DLL delay line
//! and its bias cell, sized by the same tables and written by the same
//! netlister as the reference (architecture section 9).

pub mod capacitance;
pub mod check;
pub mod model;
pub mod netlist;
pub mod resize;
pub mod ring;
pub mod solve;
pub mod topology;
pub mod wiring;

use crate::spec::{self, Spec};
use anyhow::Result;
use std::path::Path;

/// Whether the spec file is a delay stage's (it has a [delay] table).
pub fn is_delay(spec_path: &Path) -> Result<bool> {
    Ok(spec::load(spec_path)?.delay.is_some())
}

/// The spec with a sizing file over it, checked as a complete drawing.
pub fn load_sized(spec_path: &Path, sizing: Option<&Path>) -> Result<Spec> {
    let mut s = spec::load(spec_path)?;
    match sizing {
        Some(p) => {
            let text = std::fs::read_to_string(p).map_err(|e| anyhow::anyhow!("{}: cannot read the sizing (make solve): {e}", p.display()))?;
            spec::apply_sizing(&mut s, &p.display().to_string(), &text)?;
        }
        None => anyhow::bail!(
            "{}: the spec leaves {} to the solver: give --sizing build/{}/sizing.toml (make BLOCK={} solve)",
            spec_path.display(),
            topology::SOLVED.join(", "),
            s.name,
            s.name
        ),
    }
    topology::check(&s)?;
    Ok(s)
}
