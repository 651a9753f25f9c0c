//! The tiler: one cell of the block from its groups. Each group is placed
//! (placement.rs), routed (route.rs) and closed in its guard ring with its
//! pins (ring.rs); the groups of a cell stand in one column, left edges
//! aligned, as the assembly stacks the cells of the block.

use super::assembly;
use super::geom::{self, Layer, Rect};
use super::placement::{self, Placement};
use super::ring::{self, Label, Pin, GRID};
use super::route;
use super::units::UnitGeom;
use crate::circuit::{self, Array, Device, Group, UnitInst};
use crate::spec::Spec;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// A placed unit: which struct, where its origin (diffusion centre) goes,
/// and the unit instance it holds (None: a dummy).
#[derive(Debug, Clone)]
pub struct Placed {
    pub unit: String,
    pub x: i32,
    pub y: i32,
    pub inst: Option<UnitInst>,
}

/// What the tiler draws for one cell; written by gds.rs and lef.rs.
#[derive(Debug, Clone)]
pub struct CellLayout {
    pub cell: String,
    /// the block the cell belongs to, whose name its unit structures carry
    pub block: String,
    pub units: BTreeMap<String, UnitGeom>,
    pub placed: Vec<Placed>,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub bbox: Rect,
    /// the placement, one line a row from the top (placement::grid), a
    /// blank line between groups
    pub grid: String,
}

impl CellLayout {
    pub fn shift(&mut self, dx: i32, dy: i32) {
        for (_, r) in self.shapes.iter_mut() {
            *r = r.shift(dx, dy);
        }
        for p in self.placed.iter_mut() {
            p.x += dx;
            p.y += dy;
        }
        for l in self.labels.iter_mut() {
            l.x += dx;
            l.y += dy;
        }
        for p in self.pins.iter_mut() {
            p.rect = p.rect.shift(dx, dy);
        }
        self.bbox = self.bbox.shift(dx, dy);
    }

    /// Moves the cell so that its lower left corner is (0, 0).
    fn to_origin(&mut self) {
        let (dx, dy) = (-self.bbox.x0, -self.bbox.y0);
        self.shift(dx, dy);
    }
}

/// Stacks the groups in one column from the top, assembly::GAP apart, into
/// the cell `name` of `block`; gives each group's vertical shift.
pub fn stack(name: &str, block: &str, groups: Vec<CellLayout>) -> Result<(CellLayout, Vec<i32>)> {
    let heights: Vec<i32> = groups.iter().map(|g| g.bbox.h()).collect();
    let ys = assembly::column(&heights);
    let mut cell = CellLayout {
        cell: name.to_string(),
        block: block.to_string(),
        units: BTreeMap::new(),
        placed: Vec::new(),
        shapes: Vec::new(),
        labels: Vec::new(),
        pins: Vec::new(),
        bbox: Rect::new(0, 0, 0, 0),
        grid: String::new(),
    };
    let mut boxes = Vec::new();
    let mut shifts = Vec::new();
    for (k, (mut g, y)) in groups.into_iter().zip(ys).enumerate() {
        let dy = y - g.bbox.y0;
        g.shift(0, dy);
        shifts.push(dy);
        boxes.push((format!("{name} group {}", k + 1), g.bbox));
        cell.bbox = if k == 0 { g.bbox } else { cell.bbox.union(&g.bbox) };
        cell.units.extend(g.units);
        cell.placed.extend(g.placed);
        cell.shapes.extend(g.shapes);
        cell.labels.extend(g.labels);
        cell.pins.extend(g.pins);
        if k > 0 {
            cell.grid.push('\n');
        }
        cell.grid += &g.grid;
    }
    assembly::check_gaps(&boxes)?;
    Ok((cell, shifts))
}

/// One group: placed, routed and in its ring, with its lower left corner at
/// (0, 0).
fn tile_group(
    spec: &Spec,
    cell: &str,
    group: &Group,
    letters: &BTreeMap<&'static str, char>,
    units: &BTreeMap<String, UnitGeom>,
    device: fn(&str) -> &'static Device,
) -> Result<CellLayout> {
    let mut placement: Placement = placement::place(spec, cell, group, units, device)?;
    let routed = route::route(cell, group, &mut placement, units)?;
    let mut shapes = routed.shapes.clone();
    let (pins, labels) = ring::enclose(&routed, group.flavour, group.rail, placement.right, &mut shapes);
    let mut placed = Vec::new();
    for row in &placement.rows {
        for (slot, &x) in row.slots.iter().zip(&row.xs) {
            placed.push(Placed { unit: row.unit.clone(), x, y: row.y, inst: slot.clone() });
        }
    }
    let mut all: Vec<Rect> = shapes.iter().map(|(_, r)| *r).collect();
    for p in &placed {
        all.push(units[&p.unit].bbox.shift(p.x, p.y));
    }
    let bbox = geom::bbox(all.iter()).context("empty layout")?;
    let used = placement.kinds.iter().map(|k| (k.clone(), units[k].clone())).collect();
    let grid = placement::grid(&placement.rows, letters);
    let mut layout = CellLayout { cell: cell.to_string(), block: spec.name.clone(), units: used, placed, shapes, labels, pins, bbox, grid };
    layout.to_origin();
    Ok(layout)
}

/// Lays out one cell of the reference: its groups from the top, each in its
/// own ring, assembly::GAP apart.
pub fn tile(spec: &Spec, array: &Array, units: &BTreeMap<String, UnitGeom>) -> Result<CellLayout> {
    tile_in(spec, array, &spec.name, units, circuit::device)
}

/// Lays out one array of the top cell `top`, whose devices `device` finds.
pub fn tile_in(
    spec: &Spec,
    array: &Array,
    top: &str,
    units: &BTreeMap<String, UnitGeom>,
    device: fn(&str) -> &'static Device,
) -> Result<CellLayout> {
    let letters = placement::letters(array);
    let name = array.cell(top);
    let mut groups = Vec::new();
    for g in array.groups {
        groups.push(tile_group(spec, &name, g, &letters, units, device)?);
    }
    let (mut cell, _) = stack(&name, &spec.name, groups)?;
    cell.to_origin();
    cell.shapes.push((geom::BOUNDARY, cell.bbox));
    let off = |v: i32| v.rem_euclid(GRID) != 0;
    if let Some((l, r)) = cell.shapes.iter().find(|(_, r)| off(r.x0) || off(r.y0) || off(r.x1) || off(r.y1)) {
        bail!("{name}: shape on {}/{} at ({}, {})..({}, {}) nm is off the 5 nm grid", l.0, l.1, r.x0, r.y0, r.x1, r.y1);
    }
    if let Some(p) = cell.placed.iter().find(|p| off(p.x) || off(p.y)) {
        bail!("{name}: unit placed off the 5 nm grid at ({}, {})", p.x, p.y);
    }
    Ok(cell)
}

/// The grid file: what each letter stands for, then the placement.
pub fn grid_file(array: &Array, cell: &CellLayout, header: &str) -> String {
    let legend: Vec<String> = placement::letters(array).iter().map(|(d, c)| (*c, *d)).collect::<BTreeMap<_, _>>()
        .iter()
        .map(|(c, d)| format!("{c} {d}"))
        .collect();
    format!("{header}\n# {}; . a dummy\n{}", legend.join(", "), cell.grid)
}
