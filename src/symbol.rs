//! The block's xschem symbol: a box with the ports of the LVS netlist's
//! subcircuit, in their order, that netlists to an instance of it.

use anyhow::{bail, Result};
use std::fmt::Write;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Dir {
    In,
    Out,
    Inout,
}

impl Dir {
    fn as_str(self) -> &'static str {
        match self {
            Dir::In => "in",
            Dir::Out => "out",
            Dir::Inout => "inout",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub dir: Dir,
}

/// The ports of `.subckt CELL ...` in a netlist, in order; a netlist
/// without that subcircuit, or with it twice, is refused.
pub fn subckt_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            found.push(words[2..].iter().take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect::<Vec<_>>());
        }
    }
    match found.len() {
        0 => bail!("the netlist holds no subcircuit {cell}"),
        1 if found[0].is_empty() => bail!("the subcircuit {cell} has no ports"),
        1 => Ok(found.remove(0)),
        n => bail!("the netlist defines the subcircuit {cell} {n} times"),
    }
}

/// Grid of the drawing, in xschem's units
const PITCH: i32 = 20;
const STUB: i32 = 20;
const HALF_WIDTH: i32 = 100;

/// The symbol text. Supply pins go on the top (the first) and bottom (the
/// second) edge, the others on the right edge from the top; the pins are
/// written in port order and numbered so, which is the order of `@pinlist`.
pub fn render(cell: &str, description: &str, generated_by: &str, netlist: &str, pins: &[Pin], supplies: &[&str]) -> Result<String> {
    if pins.is_empty() {
        bail!("{cell}: a symbol needs at least one pin");
    }
    for (k, p) in pins.iter().enumerate() {
        if pins[..k].iter().any(|q| q.name == p.name) {
            bail!("{cell}: the pin {} is named twice", p.name);
        }
    }
    let side: Vec<&Pin> = pins.iter().filter(|p| !supplies.contains(&p.name.as_str())).collect();
    let half_height = PITCH * (side.len() as i32 + 1).max(3);
    let mut out = String::new();
    let _ = writeln!(out, "v {{xschem version=3.4.7 file_version=1.2 {generated_by}; do not edit");
    let _ = writeln!(out, "}}");
    let _ = writeln!(out, "G {{}}");
    let _ = writeln!(out, "K {{type=subcircuit");
    let _ = writeln!(out, "format=\"@name @pinlist @symname\"");
    let _ = writeln!(out, "template=\"name=x1\"");
    // a comment in place of the subcircuit, which the netlist that defines it
    // supplies; without it xschem writes an empty .subckt for the missing schematic
    let _ = writeln!(out, "spice_sym_def=\"** {cell}: its subcircuit is in {netlist}\"");
    let _ = writeln!(out, "}}");
    let _ = writeln!(out, "V {{}}\nS {{}}\nE {{}}");

    // BODY
    let (w, h) = (HALF_WIDTH, half_height);
    let _ = writeln!(out, "P 4 5 {} {} {} {} {} {} {} {} {} {} {{}}", -w, -h, w, -h, w, h, -w, h, -w, -h);

    // PINS
    let mut right = 0;
    let mut supply_seen = 0;
    for (k, p) in pins.iter().enumerate() {
        let (x0, y0, x1, y1, label_x, label_y, flip) = if supplies.contains(&p.name.as_str()) {
            let top = supply_seen == 0;
            supply_seen += 1;
            if supply_seen > 2 {
                bail!("{cell}: more than two supply pins");
            }
            if top {
                (0, -h - STUB, 0, -h, 5, -h + 5, 0)
            } else {
                (0, h + STUB, 0, h, 5, h - 20, 0)
            }
        } else {
            right += 1;
            let y = -h + PITCH * right;
            (w + STUB, y, w, y, w - 10, y - 10, 1)
        };
        let _ = writeln!(out, "L 7 {x0} {y0} {x1} {y1} {{}}");
        let _ = writeln!(
            out,
            "B 5 {} {} {} {} {{name={} dir={} sim_pinnumber={}}}",
            x0 as f64 - 2.5,
            y0 as f64 - 2.5,
            x0 as f64 + 2.5,
            y0 as f64 + 2.5,
            p.name,
            p.dir.as_str(),
            k + 1
        );
        let _ = writeln!(out, "T {{{}}} {label_x} {label_y} 0 {flip} 0.2 0.2 {{}}", p.name);
    }

    // TEXT
    let _ = writeln!(out, "T {{@symname}} {} {} 0 0 0.3 0.3 {{}}", -w + 10, -15);
    let _ = writeln!(out, "T {{@name}} {} {} 0 0 0.2 0.2 {{}}", w + 5, -h - 25);
    let _ = writeln!(out, "T {{{}}} {} {} 0 0 0.15 0.15 {{}}", description.replace(['{', '}'], ""), -w, h + 25);
    Ok(out)
}
