//! The compact cell of an inverter and its MOS load: one ring a flavour, one
//! row a ring, the loads' gates joined by a met1 bar that runs onto the
//! switch's drain strip. The output and the input cross between the rings
//! on one met2 column each, and leave the cell once, from the last group.
//!
//! Each group holds a switch (gate on the input, one strip on the output,
//! the other on its own source net) and a load (gate on the output, source
//! and drain on the rail). The switch's left strip is its output side, so
//! that the bar reaches it without crossing the switch.

use super::geom::{self, Layer, Rect};
use super::ring::{self, GRID, RING_W, PIN_LEN};
use super::route::{self, Routed, PAD, STUB_W, TP};
use super::tiler::{self, CellLayout, Placed};
use super::units::UnitGeom;
use crate::circuit::{self, Array, Device, Group};
use crate::spec::Spec;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// Gap between the last load and the switch, where the output's column and
/// then the input's run, COLUMN_PITCH apart.
pub const SWITCH_GAP: i32 = 2400;
pub const COLUMN_PITCH: i32 = 1200;
/// Gap between the loads' bounding boxes: their n-wells merge into the ring's.
pub const LOAD_GAP: i32 = 400;
/// Height of the switch's gate via above its gate strip.
pub const GATE_RISE: i32 = 400;
/// Height of the switch's exit vias above the bottom of its strips.
pub const EXIT_RISE: i32 = 500;

/// One group's roles: the switch and the load, and the nets they sit on.
struct Roles<'a> {
    group: &'a Group,
    switch: &'static Device,
    load: &'static Device,
}

fn roles<'a>(cell: &str, group: &'a Group, input: &str, output: &str, device: fn(&str) -> &'static Device) -> Result<Roles<'a>> {
    let devs: Vec<&'static Device> = group.devices.iter().map(|d| device(d)).collect();
    let switch = devs.iter().find(|d| d.g == input && d.d == output);
    let load = devs.iter().find(|d| d.g == output && d.d == group.rail && d.s == group.rail);
    match (switch, load, devs.len()) {
        (Some(s), Some(l), 2) => Ok(Roles { group, switch: s, load: l }),
        _ => bail!("{cell}: a compact group holds a switch from {input} to {output} and a load from {output} to its rail {}", group.rail),
    }
}

/// A group drawn in the cell's x frame (the switch's diffusion centre at
/// x = 0) with its row's centre at y = 0.
struct Drawn {
    placed: Vec<Placed>,
    shapes: Vec<(Layer, Rect)>,
    inner: Rect,
    /// y of the bar, and of the switch's gate via
    bar_y: i32,
    gate_y: i32,
    exits: Vec<(String, i32)>,
    grid: String,
}

/// Extends a met2 wire from x0 to the pin beyond the ring's right side.
fn exit_wire(x0: i32, y: i32, inner: &Rect, shapes: &mut Vec<(Layer, Rect)>) {
    let x1 = inner.x1 + RING_W + PIN_LEN;
    shapes.push((geom::MET2, Rect::new(x0 - PAD / 2, y - PAD / 2, x1, y + PAD / 2)));
}

#[allow(clippy::too_many_arguments)]
fn draw_group(
    spec: &Spec,
    r: &Roles,
    units: &BTreeMap<String, UnitGeom>,
    loads_right: i32,
    x_out: i32,
    x_in: i32,
    last: bool,
    letters: &BTreeMap<&'static str, char>,
) -> Result<Drawn> {
    let sw_unit = &spec.sizing[r.switch.name].unit;
    let ld_unit = &spec.sizing[r.load.name].unit;
    let sw = units.get(sw_unit).with_context(|| format!("unit `{sw_unit}` was not read"))?;
    let ld = units.get(ld_unit).with_context(|| format!("unit `{ld_unit}` was not read"))?;
    let sw_insts = circuit::expand(spec, r.switch);
    let ld_insts = circuit::expand(spec, r.load);
    if sw_insts.len() != 1 {
        bail!("{}: the switch {} is drawn as one unit, not {}", r.group.devices.join(", "), r.switch.name, sw_insts.len());
    }
    if !(sw.s.y0 < ld.g.y0 && sw.s.y1 > ld.g.y1) {
        bail!("the load's gate strip ({} nm..{} nm) lies beyond the switch's strip ({} nm..{} nm), so the bar misses it", ld.g.y0, ld.g.y1, sw.s.y0, sw.s.y1);
    }

    // row: the loads right to left from the gap before the switch
    let pitch = ld.bbox.w() + LOAD_GAP;
    let mut placed = vec![Placed { unit: sw_unit.clone(), x: 0, y: 0, inst: Some(sw_insts[0].clone()) }];
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    let mut row = String::new();
    for (k, u) in ld_insts.iter().enumerate() {
        let x = loads_right - ld.bbox.x1 - k as i32 * pitch;
        placed.push(Placed { unit: ld_unit.clone(), x, y: 0, inst: Some(u.clone()) });
        row.push(letters[r.load.name]);
    }
    row.push(letters[r.switch.name]);

    // the bar: every load gate onto the switch's output strip
    let first = loads_right - ld.bbox.x1 - (ld_insts.len() as i32 - 1) * pitch;
    let bar = Rect::new(first + ld.g.x0, ld.g.y0, sw.s.x1, ld.g.y1);
    shapes.push((geom::MET1, bar));
    route::via(&mut shapes, x_out, bar.cy());

    // the switch's gate rises to its via, clear of the strips' tops
    let gate_y = sw.g.y1 + GATE_RISE;
    shapes.push((geom::MET1, Rect::new(sw.g.cx() - STUB_W / 2, sw.g.y1 - 50, sw.g.cx() + STUB_W / 2, gate_y)));
    route::via(&mut shapes, sw.g.cx(), gate_y);

    let mut pads: Vec<Rect> = shapes.iter().map(|(_, r)| *r).collect();
    let mut all: Vec<Rect> = placed.iter().map(|p| units[&p.unit].bbox.shift(p.x, p.y)).collect();
    all.append(&mut pads);
    all.push(Rect::centred(x_in, gate_y, PAD, PAD));
    let exit_y = sw.s.y0 + EXIT_RISE;
    let inner = geom::bbox(all.iter()).context("an empty group")?.grow(ring::RING_GAP);

    let mut exits = Vec::new();
    if last {
        // input, output and the switch's source leave here
        exits.push((r.switch.g.to_string(), gate_y));
        route::via(&mut shapes, sw.s.cx(), exit_y);
        exits.push((r.switch.d.to_string(), exit_y));
        route::via(&mut shapes, sw.d.cx(), exit_y + TP);
        exits.push((r.switch.s.to_string(), exit_y + TP));
    } else {
        route::via(&mut shapes, sw.d.cx(), exit_y);
        exits.push((r.switch.s.to_string(), exit_y));
    }

    // the loads' sources and drains run down onto the ring
    let rail_y = inner.y0 - RING_W / 2;
    for p in placed.iter().skip(1) {
        for strip in [ld.s, ld.d] {
            let s = strip.shift(p.x, p.y);
            shapes.push((geom::MET1, Rect::new(s.x0, rail_y, s.x1, s.y0 + 50)));
        }
    }
    Ok(Drawn { placed, shapes, inner, bar_y: bar.cy(), gate_y, exits, grid: row })
}

/// Lays out the compact array `array` of the top cell `top`: its groups in
/// one column from the top, joined on `input` and `output`.
pub fn draw(
    spec: &Spec,
    array: &Array,
    top: &str,
    units: &BTreeMap<String, UnitGeom>,
    device: fn(&str) -> &'static Device,
    input: &str,
    output: &str,
) -> Result<CellLayout> {
    let name = array.cell(top);
    let letters: BTreeMap<&'static str, char> = super::placement::letters(array);
    let roles: Vec<Roles> = array.groups.iter().map(|g| roles(&name, g, input, output, device)).collect::<Result<_>>()?;
    if roles.is_empty() {
        bail!("{name}: no group");
    }

    // a common x frame: the switches line up, the loads end SWITCH_GAP before them
    let unit = |d: &Device| -> Result<&UnitGeom> {
        let u = &spec.sizing[d.name].unit;
        units.get(u).with_context(|| format!("unit `{u}` was not read"))
    };
    let mut sw_left = i32::MAX;
    for r in &roles {
        sw_left = sw_left.min(unit(r.switch)?.bbox.x0);
    }
    let loads_right = sw_left - SWITCH_GAP;
    let x_out = loads_right + (SWITCH_GAP - COLUMN_PITCH) / 2;
    let x_in = x_out + COLUMN_PITCH;

    let n = roles.len();
    let mut drawn: Vec<Drawn> = Vec::new();
    for (k, r) in roles.iter().enumerate() {
        drawn.push(draw_group(spec, r, units, loads_right, x_out, x_in, k + 1 == n, &letters)?);
    }
    let x0 = drawn.iter().map(|d| d.inner.x0).min().expect("groups");
    let x1 = drawn.iter().map(|d| d.inner.x1).max().expect("groups");

    // rings, pins and the column of groups from the top
    let mut groups: Vec<CellLayout> = Vec::new();
    for (k, (d, r)) in drawn.iter_mut().zip(&roles).enumerate() {
        d.inner = Rect::new(x0, d.inner.y0, x1, d.inner.y1);
        let mut shapes = std::mem::take(&mut d.shapes);
        let last = k + 1 == n;
        let sw = unit(r.switch)?;
        for (net, y) in &d.exits {
            let from = if net == r.switch.g { x_in } else if net == r.switch.d { sw.s.cx() } else { sw.d.cx() };
            exit_wire(from, *y, &d.inner, &mut shapes);
        }
        if !last {
            // the input's jog from its column to the switch's gate
            shapes.push((geom::MET2, Rect::new(x_in - PAD / 2, d.gate_y - PAD / 2, sw.g.cx() + PAD / 2, d.gate_y + PAD / 2)));
        }
        let routed = Routed { shapes: Vec::new(), inner: d.inner, strips: Vec::new(), exits: d.exits.clone() };
        let (pins, labels) = ring::enclose(&routed, r.group.flavour, r.group.rail, x1, &mut shapes);
        let mut boxes: Vec<Rect> = shapes.iter().map(|(_, r)| *r).collect();
        boxes.extend(d.placed.iter().map(|p| units[&p.unit].bbox.shift(p.x, p.y)));
        let bbox = geom::bbox(boxes.iter()).expect("shapes");
        let used = [r.switch, r.load].iter().map(|dv| (spec.sizing[dv.name].unit.clone(), unit(dv).expect("read").clone())).collect();
        groups.push(CellLayout {
            cell: name.clone(),
            block: spec.name.clone(),
            units: used,
            placed: std::mem::take(&mut d.placed),
            shapes,
            labels,
            pins,
            bbox,
            grid: format!("{}\n", d.grid),
        });
    }
    let (mut cell, shifts) = tiler::stack(&name, &spec.name, groups)?;
    let ys: Vec<(i32, i32)> = drawn.iter().zip(&shifts).map(|(d, dy)| (d.bar_y + dy, d.gate_y + dy)).collect(); // bar and gate via of each group, moved

    // the output and the input cross from each group to the last
    let (bar_last, gate_last) = *ys.last().expect("groups");
    for &(bar, gate) in &ys[..ys.len() - 1] {
        cell.shapes.push((geom::MET2, Rect::new(x_out - PAD / 2, bar_last.min(bar), x_out + PAD / 2, bar_last.max(bar))));
        cell.shapes.push((geom::MET2, Rect::new(x_in - PAD / 2, gate_last.min(gate), x_in + PAD / 2, gate_last.max(gate))));
    }

    let (dx, dy) = (-cell.bbox.x0, -cell.bbox.y0);
    cell.shift(dx, dy);
    cell.shapes.push((geom::BOUNDARY, cell.bbox));
    let off = |v: i32| v.rem_euclid(GRID) != 0;
    if let Some((l, r)) = cell.shapes.iter().find(|(_, r)| off(r.x0) || off(r.y0) || off(r.x1) || off(r.y1)) {
        bail!("{name}: shape on {}/{} at ({}, {})..({}, {}) nm is off the 5 nm grid", l.0, l.1, r.x0, r.y0, r.x1, r.y1);
    }
    Ok(cell)
}
