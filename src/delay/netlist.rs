//! The delay stage's netlists: both cells in one file, in the reference's
//! dialects (`netlist::Dialect`), one line a unit transistor.

use super::topology::{self, BIAS, BIAS_PORTS, STAGE, STAGE_PORTS};
use crate::circuit;
use crate::netlist::{fmt_um, unit_line, Dialect};
use crate::spec::Spec;
use std::fmt::Write;

/// The netlist text: the bias cell, then the stage.
pub fn render(spec: &Spec, dialect: Dialect, header: &str) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "{header}");
    let n = topology::ratio(spec);
    let _ = writeln!(out, "* {}: current-starved delay stage, N = {n}, fed {} nA through {}; VDD {} V; units:", spec.name, spec.iref_na, topology::bias_cell(&spec.name), spec.vdd_v);
    for u in spec.units.values() {
        let _ = writeln!(out, "*   {} {} W={} L={}", u.name, u.flavour.model(), fmt_um(u.w_um), fmt_um(u.l_um));
    }
    for (cell, ports, devices) in [(topology::bias_cell(&spec.name), BIAS_PORTS, BIAS), (spec.name.clone(), STAGE_PORTS, STAGE)] {
        let _ = writeln!(out, "\n.subckt {cell} {}", ports.join(" "));
        for d in devices {
            let sz = &spec.sizing[d.name];
            let _ = writeln!(out, "* {}: {} units of {}", d.name, sz.m, sz.unit);
            for u in circuit::expand(spec, d) {
                let _ = writeln!(out, "{}", unit_line(spec, &u, dialect));
            }
        }
        let _ = writeln!(out, ".ends {cell}");
    }
    out
}
