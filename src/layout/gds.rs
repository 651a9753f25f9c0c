//! Writes a tiled cell as GDS with gds21: one structure per unit kind (the
//! generator's shapes, renamed so that the output does not depend on
//! Magic's cell names) and the cell's own structure. Dates are fixed, so
//! the same spec gives byte-identical GDS on every run.

use super::assembly::TopLayout;
use super::geom::{Layer, Rect};
use super::ring::Label;
use super::tiler::CellLayout;
use anyhow::{bail, Result};
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

/// Name of a unit's structure in every cell of the block that uses it.
/// It carries the block's name, because two blocks may draw one unit name
/// at two sizes (the triode unit's length is solved for each).
pub fn unit_struct(block: &str, unit: &str) -> String {
    format!("{block}_unit_{unit}")
}

fn fixed_dates() -> GdsDateTimes {
    let t = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: t.clone(), accessed: t }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            GdsPoint::new(r.x0, r.y0),
            GdsPoint::new(r.x1, r.y0),
            GdsPoint::new(r.x1, r.y1),
            GdsPoint::new(r.x0, r.y1),
            GdsPoint::new(r.x0, r.y0),
        ],
        ..Default::default()
    })
}

/// One structure: instances of other structures (name, x, y), then the
/// boxes and the labels.
fn structure(name: &str, refs: Vec<(String, i32, i32)>, shapes: &[(Layer, Rect)], labels: &[Label]) -> GdsStruct {
    let mut st = GdsStruct::new(name.to_string());
    st.dates = fixed_dates();
    for (cell, x, y) in refs {
        st.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: cell, xy: GdsPoint::new(x, y), ..Default::default() }));
    }
    for (l, r) in shapes {
        st.elems.push(boundary(*l, r));
    }
    for t in labels {
        st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: t.text.clone(),
            layer: t.layer.0,
            texttype: t.layer.1,
            xy: GdsPoint::new(t.x, t.y),
            ..Default::default()
        }));
    }
    st
}

pub fn library(cell: &CellLayout) -> GdsLibrary {
    let mut lib = GdsLibrary::new(cell.cell.clone());
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for (name, g) in &cell.units {
        lib.structs.push(structure(&unit_struct(&cell.block, name), Vec::new(), &g.shapes, &[]));
    }
    let refs = cell.placed.iter().map(|p| (unit_struct(&cell.block, &p.unit), p.x, p.y)).collect();
    lib.structs.push(structure(&cell.cell, refs, &cell.shapes, &cell.labels));
    lib
}

pub fn to_bytes(cell: &CellLayout) -> Result<Vec<u8>> {
    bytes(&library(cell), &cell.cell)
}

pub fn bytes(lib: &GdsLibrary, name: &str) -> Result<Vec<u8>> {
    let mut buf = Vec::new();
    lib.write(&mut buf).map_err(|e| anyhow::anyhow!("writing GDS of {name}: {e:?}"))?;
    Ok(buf)
}

/// The top cell's library: every structure of the cells' own libraries
/// once (a unit shared by two cells must be the same in both), then the top
/// structure with its instances, wires, vias and labels.
pub fn top_library(top: &TopLayout, cells: &[GdsLibrary]) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new(top.cell.clone());
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for c in cells {
        for st in &c.structs {
            match lib.structs.iter().find(|s| s.name == st.name) {
                Some(old) if old.elems == st.elems => {}
                Some(_) => bail!("{}: two cells hold different structures named `{}`", top.cell, st.name),
                None => lib.structs.push(st.clone()),
            }
        }
    }
    for i in &top.instances {
        if !lib.structs.iter().any(|s| s.name == i.cell) {
            bail!("{}: no structure `{}` in the cells' GDS", top.cell, i.cell);
        }
    }
    let refs = top.instances.iter().map(|i| (i.cell.clone(), i.x, i.y)).collect();
    let st = structure(&top.cell, refs, &top.shapes, &top.labels);
    lib.structs.push(st);
    Ok(lib)
}
