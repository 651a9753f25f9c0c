//! Reads the unit transistors that magic/units.tcl drew with the kit's
//! device generator (build/BLOCK/units/NAME.gds) and finds their terminals.

use super::geom::{self, Layer, Rect};
use anyhow::{bail, Context, Result};
use gds21::{GdsElement, GdsLibrary};
use std::path::Path;

/// A unit's shapes, moved so that the centre of its diffusion is (0, 0),
/// and its three terminals on met1.
#[derive(Debug, Clone)]
pub struct UnitGeom {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    /// bounding box of every shape
    pub bbox: Rect,
    pub diff: Rect,
    /// source strip (left), drain strip (right), gate strip (top), on met1
    pub s: Rect,
    pub d: Rect,
    pub g: Rect,
}

/// Rectangle of a GDS boundary, or None when it is not an axis-aligned box.
pub fn boundary_rect(xy: &[gds21::GdsPoint]) -> Option<Rect> {
    if xy.len() != 5 || xy[0] != xy[4] {
        return None;
    }
    let xs: Vec<i32> = xy[..4].iter().map(|p| p.x).collect();
    let ys: Vec<i32> = xy[..4].iter().map(|p| p.y).collect();
    let r = Rect::new(*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?);
    // each corner must lie on the box
    let on = xy[..4]
        .iter()
        .all(|p| (p.x == r.x0 || p.x == r.x1) && (p.y == r.y0 || p.y == r.y1));
    let sides = xy[..4].windows(2).all(|w| w[0].x == w[1].x || w[0].y == w[1].y);
    (on && sides && r.w() > 0 && r.h() > 0).then_some(r)
}

/// Every box of `top`, with struct references flattened (translation, and
/// rotation by multiples of 90 degrees with or without reflection).
pub fn flatten(lib: &GdsLibrary, top: &str) -> Result<Vec<(Layer, Rect)>> {
    let mut out = Vec::new();
    flatten_into(lib, top, &|r| r, 0, &mut out)?;
    Ok(out)
}

type Xf<'a> = &'a dyn Fn(Rect) -> Rect;

fn flatten_into(lib: &GdsLibrary, name: &str, xf: Xf, depth: usize, out: &mut Vec<(Layer, Rect)>) -> Result<()> {
    if depth > 16 {
        bail!("structure `{name}`: references nest deeper than 16");
    }
    let st = lib
        .structs
        .iter()
        .find(|s| s.name == name)
        .with_context(|| format!("no structure `{name}` in the GDS"))?;
    for e in &st.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let r = boundary_rect(&b.xy).with_context(|| {
                    format!("structure `{name}`: layer {}/{} has a shape that is not a box", b.layer, b.datatype)
                })?;
                out.push(((b.layer, b.datatype), xf(r)));
            }
            GdsElement::GdsBox(b) => {
                let r = boundary_rect(&b.xy).context("a GDS BOX that is not a box")?;
                out.push(((b.layer, b.boxtype), xf(r)));
            }
            GdsElement::GdsStructRef(s) => {
                let (ox, oy) = (s.xy.x, s.xy.y);
                let (refl, ang) = match &s.strans {
                    Some(t) => {
                        if t.mag.is_some_and(|m| (m - 1.0).abs() > 1e-12) {
                            bail!("structure `{name}`: a magnified reference to `{}`", s.name);
                        }
                        (t.reflected, t.angle.unwrap_or(0.0))
                    }
                    None => (false, 0.0),
                };
                let quarter = (ang / 90.0).round() as i64;
                if (ang - quarter as f64 * 90.0).abs() > 1e-9 {
                    bail!("structure `{name}`: reference to `{}` at {ang} degrees", s.name);
                }
                let q = quarter.rem_euclid(4);
                let inner = move |r: Rect| -> Rect {
                    // GDS: reflect about x first, then rotate, then translate
                    let pts = [(r.x0, r.y0), (r.x1, r.y1)];
                    let m: Vec<(i32, i32)> = pts
                        .iter()
                        .map(|&(x, y)| {
                            let (x, y) = if refl { (x, -y) } else { (x, y) };
                            let (x, y) = match q {
                                0 => (x, y),
                                1 => (-y, x),
                                2 => (-x, -y),
                                _ => (y, -x),
                            };
                            (x + ox, y + oy)
                        })
                        .collect();
                    Rect::new(m[0].0, m[0].1, m[1].0, m[1].1)
                };
                let chained = |r: Rect| xf(inner(r));
                flatten_into(lib, &s.name, &chained, depth + 1, out)?;
            }
            GdsElement::GdsArrayRef(a) => bail!("structure `{name}`: array reference to `{}` is not read", a.name),
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) | GdsElement::GdsPath(_) => {
                if let GdsElement::GdsPath(p) = e {
                    bail!("structure `{name}`: a path on layer {}/{} is not read", p.layer, p.datatype);
                }
            }
        }
    }
    Ok(())
}

/// Finds the three met1 terminals of a generated unit: two vertical strips
/// over the diffusion (source left, drain right) and one horizontal strip
/// over the gate contact above the diffusion. Anything else is an error.
pub fn classify(name: &str, shapes: Vec<(Layer, Rect)>) -> Result<UnitGeom> {
    let diffs: Vec<Rect> = shapes.iter().filter(|(l, _)| *l == geom::DIFF).map(|(_, r)| *r).collect();
    if diffs.len() != 1 {
        bail!("unit `{name}`: {} diffusion boxes, one expected (nf = 1, no guard ring)", diffs.len());
    }
    let diff = diffs[0];
    let (dx, dy) = (-diff.cx(), -diff.cy());
    let shapes: Vec<(Layer, Rect)> = shapes.into_iter().map(|(l, r)| (l, r.shift(dx, dy))).collect();
    let diff = diff.shift(dx, dy);
    let m1: Vec<Rect> = shapes.iter().filter(|(l, _)| *l == geom::MET1).map(|(_, r)| *r).collect();
    let vert: Vec<Rect> = m1.iter().copied().filter(|r| r.h() > r.w()).collect();
    let horiz: Vec<Rect> = m1.iter().copied().filter(|r| r.w() >= r.h()).collect();
    if vert.len() != 2 || horiz.len() != 1 {
        bail!(
            "unit `{name}`: met1 is {} vertical and {} horizontal strips; source, drain and one gate strip expected \
             (draw it with botc 0)",
            vert.len(),
            horiz.len()
        );
    }
    let (s, d) = if vert[0].cx() < vert[1].cx() { (vert[0], vert[1]) } else { (vert[1], vert[0]) };
    let g = horiz[0];
    if !(g.y0 > diff.y1) {
        bail!("unit `{name}`: the gate strip is not above the diffusion");
    }
    let bbox = geom::bbox(shapes.iter().map(|(_, r)| r)).context("empty unit")?;
    Ok(UnitGeom { name: name.to_string(), shapes, bbox, diff, s, d, g })
}

/// Reads build/BLOCK/units/NAME.gds; its top structure is NAME.
pub fn read_unit(dir: &Path, name: &str) -> Result<UnitGeom> {
    let path = dir.join(format!("{name}.gds"));
    if !path.is_file() {
        bail!("{}: no unit GDS; `make units` draws it", path.display());
    }
    let lib = GdsLibrary::open(&path).map_err(|e| {
        anyhow::anyhow!("{}: cannot read the unit GDS ({e:?}); `make units` draws it", path.display())
    })?;
    let shapes = flatten(&lib, name).with_context(|| path.display().to_string())?;
    classify(name, shapes).with_context(|| path.display().to_string())
}
