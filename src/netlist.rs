//! The netlister: the schematic/LVS netlist (views/NAME/NAME.spice), the
//! ngspice netlist (build/NAME/NAME.ngspice.spice) and the unit list that
//! Magic draws (build/NAME/units.txt), all from the spec's sizing.

use crate::circuit::{self, ARRAYS, PORTS};
use crate::spec::Spec;
use std::fmt::Write;

/// Source/drain diffusion length beside the gate of a unit drawn by Magic's
/// sky130 nfet/pfet generator with nf = 1 (read off its GDS: the diffusion
/// ends 0.29 um beyond each gate edge).
pub const SD_EXT_UM: f64 = 0.29;

/// The dialect a netlist is written in (not to be confused with a unit's
/// `spec::Flavour`, nfet or pfet).
#[derive(Clone, Copy, PartialEq)]
pub enum Dialect {
    /// for LVS: W, L and nf only
    Lvs,
    /// for ngspice: with the diffusion areas and perimeters of the drawn unit
    Ngspice,
}

pub fn fmt_um(x: f64) -> String {
    let s = format!("{x:.4}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}

pub fn unit_line(spec: &Spec, u: &circuit::UnitInst, dialect: Dialect) -> String {
    let unit = &spec.units[&u.unit];
    let mut line = format!(
        "X{} {} {} {} {} {} W={} L={} nf=1",
        u.name,
        u.d,
        u.g,
        u.s,
        u.b,
        unit.flavour.model(),
        fmt_um(unit.w_um),
        fmt_um(unit.l_um)
    );
    if dialect == Dialect::Ngspice {
        let a = unit.w_um * SD_EXT_UM;
        let p = 2.0 * (unit.w_um + SD_EXT_UM);
        let _ = write!(line, " ad={} as={} pd={} ps={}", fmt_um(a), fmt_um(a), fmt_um(p), fmt_um(p));
    }
    line
}

/// The block in one line, as the netlist's and the symbol's header give it.
pub fn describe(spec: &Spec) -> String {
    format!("{} nA reference, VDD {} V", spec.iref_na, spec.vdd_v)
}

/// The whole netlist text: one subcircuit per array cell, then the block,
/// which holds only the arrays.
pub fn render(spec: &Spec, dialect: Dialect, header: &str) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "{header}");
    let _ = writeln!(out, "* {}: {}; units:", spec.name, describe(spec));
    for u in spec.units.values() {
        let _ = writeln!(out, "*   {} {} W={} L={}", u.name, u.flavour.model(), fmt_um(u.w_um), fmt_um(u.l_um));
    }
    for a in ARRAYS {
        let _ = writeln!(out, "\n.subckt {} {}", a.cell(&spec.name), a.ports.join(" "));
        for d in a.devices() {
            let sz = &spec.sizing[d];
            let _ = writeln!(out, "* {d}: {} x {} units of {} in series", sz.m, sz.s, sz.unit);
            for u in circuit::units_of(spec, d) {
                let _ = writeln!(out, "{}", unit_line(spec, &u, dialect));
            }
        }
        let _ = writeln!(out, ".ends {}", a.cell(&spec.name));
    }
    let _ = writeln!(out, "\n.subckt {} {}", spec.name, PORTS.join(" "));
    for a in ARRAYS {
        let _ = writeln!(out, "X{} {} {}", a.part, a.ports.join(" "), a.cell(&spec.name));
    }
    let _ = writeln!(out, ".ends {}", spec.name);
    out
}

/// Unit list for magic/units.tcl: one line a unit, `name flavour w l`.
pub fn unit_list(spec: &Spec, header: &str) -> String {
    let mut out = format!("{header}\n");
    for u in spec.units.values() {
        let fl = match u.flavour {
            crate::spec::Flavour::Nfet => "nfet",
            crate::spec::Flavour::Pfet => "pfet",
        };
        let _ = writeln!(out, "{} {} {} {}", u.name, fl, fmt_um(u.w_um), fmt_um(u.l_um));
    }
    out
}

/// The tables' name of `s` units of `unit` in series (tables/units.sh names them so).
pub fn stack_name(unit: &str, s: u32) -> String {
    format!("{unit}_s{s}")
}
