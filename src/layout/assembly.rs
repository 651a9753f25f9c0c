//! Assembly: the floorplan and the routing channel of the block's top cell.
//!
//! The cells stand in one column, left edges aligned, GAP apart. Every port
//! leaves its cell on met2 at the right side, so one channel runs down the
//! right of the column with a met3 trunk a net. Each met2 port runs right to
//! its own net's trunk and takes a via2 there; each ring reaches its rail's
//! trunk from its lower right corner (two via1 on the ring's met1, a met2
//! strap, two via2 on the trunk). The block's pins are the bottom ends of the
//! VDD, VSS and IOUT trunks, on met3 at the block's bottom edge.

use super::geom::{self, Layer, Rect};
use super::ring::{Label, Pin, RING_W};
use super::route::VIA;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

/// Space between every pair of neighbouring boxes, the groups inside a cell
/// included: a box ends 0.125 um outside its p+ tap, so butted NMOS arrays
/// would leave 0.25 um between taps (difftap.3 asks 0.27 um), and a p+ tap
/// 0.125 um from an n-well misses Magic's 0.13 um.
pub const GAP: i32 = 1270;
/// From the column's right edge to the first trunk.
pub const CHANNEL_GAP: i32 = 1270;
/// Trunk widths and the space between trunks (met3: 0.3 um width and space).
pub const TRUNK_W: i32 = 800;
pub const RAIL_TRUNK_W: i32 = 2000;
pub const TRUNK_SPACE: i32 = 800;
/// Via2 square, its spacing, and the met2 pad around it (enclosure 85 nm).
pub const VIA2: i32 = 200;
pub const VIA2_SPACE: i32 = 200;
pub const VIA2_PAD: i32 = 370;
/// Via1 spacing in the strap's pair.
pub const VIA1_SPACE: i32 = 170;
/// How far a trunk runs past its last via2.
pub const TRUNK_END: i32 = 400;
/// Height of a block pin at the bottom edge.
pub const PIN_H: i32 = 2000;

/// y of each box's lower edge, the first box at the top with its top at 0,
/// each next one GAP below the one before.
pub fn column(heights: &[i32]) -> Vec<i32> {
    let mut top = 0;
    let mut ys = Vec::new();
    for h in heights {
        ys.push(top - h);
        top -= h + GAP;
    }
    ys
}

/// The space between two boxes: along the axis on which they are apart, the
/// larger of the two; negative when they overlap.
pub fn space(a: &Rect, b: &Rect) -> i32 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    dx.max(dy)
}

/// Fails naming every pair of boxes less than GAP apart.
pub fn check_gaps(boxes: &[(String, Rect)]) -> Result<()> {
    let mut bad = Vec::new();
    for (i, (na, a)) in boxes.iter().enumerate() {
        for (nb, b) in &boxes[i + 1..] {
            let s = space(a, b);
            if s < GAP {
                bad.push(format!("{na} and {nb} are {:.3} um apart, {:.3} um needed", s as f64 / 1000.0, GAP as f64 / 1000.0));
            }
        }
    }
    if !bad.is_empty() {
        bail!("floorplan: {}", bad.join("; "));
    }
    Ok(())
}

/// A built cell as the assembly sees it: its size and its pins, read from
/// its LEF; its lower left corner is (0, 0).
#[derive(Debug, Clone)]
pub struct CellView {
    pub cell: String,
    pub w: i32,
    pub h: i32,
    pub pins: Vec<Pin>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub x: i32,
    pub y: i32,
}

/// What the assembly draws: the instances and the top cell's own wires,
/// vias, pins and labels.
#[derive(Debug, Clone)]
pub struct TopLayout {
    pub cell: String,
    pub instances: Vec<Instance>,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub bbox: Rect,
}

/// The ring sides among a cell's pins that are right sides: a vertical met1
/// pin with another of its net, of the same height, to its left.
pub fn ring_right_sides(pins: &[Pin]) -> Vec<&Pin> {
    let vertical = |p: &Pin| p.layer == geom::MET1 && p.rect.h() > p.rect.w();
    pins.iter()
        .filter(|p| {
            vertical(p)
                && pins.iter().any(|q| {
                    vertical(q) && q.net == p.net && q.rect.y0 == p.rect.y0 && q.rect.y1 == p.rect.y1 && q.rect.x1 < p.rect.x0
                })
        })
        .collect()
}

/// Trunk order: the block's ports first, in their order, then the other
/// nets by name.
fn trunk_nets(views: &[CellView], ports: &[&str]) -> Vec<String> {
    let mut rest: BTreeSet<String> = views.iter().flat_map(|v| v.pins.iter().map(|p| p.net.clone())).collect();
    let mut out = Vec::new();
    for p in ports {
        if rest.remove(*p) {
            out.push(p.to_string());
        }
    }
    out.extend(rest);
    out
}

/// Draws the top cell `name` from its cells, in column order from the top.
/// `ports` are the block's pins, `rails` its supply nets.
pub fn assemble(name: &str, views: &[CellView], ports: &[&str], rails: &[&str]) -> Result<TopLayout> {
    assemble_aligned(name, views, ports, rails, false)
}

/// As `assemble`, with the cells' right edges aligned when `right`: a
/// narrow cell then sits beside the channel, and its ports' met2 runs stay
/// short.
pub fn assemble_aligned(name: &str, views: &[CellView], ports: &[&str], rails: &[&str], right: bool) -> Result<TopLayout> {
    let ys = column(&views.iter().map(|v| v.h).collect::<Vec<_>>());
    let widest = views.iter().map(|v| v.w).max().unwrap_or(0);
    let x_of = |v: &CellView| if right { widest - v.w } else { 0 };
    let instances: Vec<Instance> =
        views.iter().zip(&ys).map(|(v, &y)| Instance { cell: v.cell.clone(), x: x_of(v), y }).collect();
    let boxes: Vec<(String, Rect)> =
        views.iter().zip(&ys).map(|(v, &y)| (v.cell.clone(), Rect::new(x_of(v), y, x_of(v) + v.w, y + v.h))).collect();
    check_gaps(&boxes)?;
    for p in ports {
        if !views.iter().any(|v| v.pins.iter().any(|q| q.net == *p)) {
            bail!("{name}: no cell has a pin {p}");
        }
    }

    // the channel
    let col_right = views.iter().map(|v| v.w).max().unwrap_or(0);
    let nets = trunk_nets(views, ports);
    let mut trunk_x: BTreeMap<String, (i32, i32)> = BTreeMap::new(); // centre, width
    let mut x = col_right + CHANNEL_GAP;
    for n in &nets {
        let w = if rails.contains(&n.as_str()) { RAIL_TRUNK_W } else { TRUNK_W };
        trunk_x.insert(n.clone(), (x + w / 2, w));
        x += w + TRUNK_SPACE;
    }

    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    let mut reach: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    let mut mark = |net: &str, y0: i32, y1: i32| {
        let e = reach.entry(net.to_string()).or_insert((y0, y1));
        e.0 = e.0.min(y0);
        e.1 = e.1.max(y1);
    };
    for (v, inst) in views.iter().zip(&instances) {
        // every met2 port onto its own net's trunk, the rails' included
        for p in v.pins.iter().filter(|p| p.layer == geom::MET2) {
            let r = p.rect.shift(inst.x, inst.y);
            let (tx, _) = trunk_x[&p.net];
            let cy = r.cy();
            shapes.push((geom::MET2, Rect::new(r.x0, r.y0, tx + VIA2_PAD / 2, r.y1)));
            shapes.push((geom::MET2, Rect::centred(tx, cy, VIA2_PAD, VIA2_PAD)));
            shapes.push((geom::VIA2, Rect::centred(tx, cy, VIA2, VIA2)));
            mark(&p.net, cy - VIA2 / 2, cy + VIA2 / 2);
        }
        // every ring from its lower right corner onto its rail's trunk
        for p in ring_right_sides(&v.pins) {
            let side = p.rect.shift(inst.x, inst.y);
            let corner = Rect::new(side.x0, side.y0, side.x1, side.y0 + RING_W);
            let (tx, _) = trunk_x[&p.net];
            let (cx, cy) = (corner.cx(), corner.cy());
            let half = (VIA + VIA1_SPACE) / 2;
            for dy in [-half, half] {
                shapes.push((geom::VIA1, Rect::centred(cx, cy + dy, VIA, VIA)));
            }
            let pitch = VIA2 + VIA2_SPACE;
            shapes.push((geom::MET2, Rect::new(corner.x0, corner.y0, tx + pitch / 2 + VIA2 / 2 + 85, corner.y1)));
            for dx in [-pitch / 2, pitch / 2] {
                shapes.push((geom::VIA2, Rect::centred(tx + dx, cy, VIA2, VIA2)));
            }
            mark(&p.net, cy - VIA2 / 2, cy + VIA2 / 2);
        }
    }

    // trunks; the block's ports run down to the bottom edge
    let bottom = ys.iter().copied().min().unwrap_or(0);
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    for n in &nets {
        let (tx, w) = trunk_x[n];
        let Some(&(lo, hi)) = reach.get(n) else { bail!("{name}: net {n} has a trunk and no via") };
        let is_port = ports.contains(&n.as_str());
        let y0 = if is_port { bottom } else { lo - TRUNK_END };
        // a port's trunk covers its pin, however low its last via sits
        let y1 = if is_port { (hi + TRUNK_END).max(bottom + PIN_H) } else { hi + TRUNK_END };
        shapes.push((geom::MET3, Rect::new(tx - w / 2, y0, tx + w / 2, y1)));
        if is_port {
            let r = Rect::new(tx - w / 2, bottom, tx + w / 2, bottom + PIN_H);
            shapes.push((geom::MET3_PIN, r));
            labels.push(Label { layer: geom::MET3_LABEL, text: n.clone(), x: r.cx(), y: r.cy() });
            pins.push(Pin { net: n.clone(), layer: geom::MET3, rect: r, power: rails.contains(&n.as_str()) });
        }
    }

    let mut all: Vec<Rect> = shapes.iter().map(|(_, r)| *r).collect();
    all.extend(boxes.iter().map(|(_, b)| *b));
    let bbox = geom::bbox(all.iter()).expect("cells");
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    let mut top = TopLayout { cell: name.to_string(), instances, shapes, labels, pins, bbox };
    for i in top.instances.iter_mut() {
        i.x += dx;
        i.y += dy;
    }
    for (_, r) in top.shapes.iter_mut() {
        *r = r.shift(dx, dy);
    }
    for l in top.labels.iter_mut() {
        l.x += dx;
        l.y += dy;
    }
    for p in top.pins.iter_mut() {
        p.rect = p.rect.shift(dx, dy);
    }
    top.bbox = bbox.shift(dx, dy);
    top.shapes.push((geom::BOUNDARY, top.bbox));
    Ok(top)
}

/// The ports of the placed cells that the top cell's wiring does not bring
/// to a via2: a met2 port whose met2 reaches no via2, a ring none of whose
/// sides carries a via1 onto met2 that reaches a via2. As `CELL NET`.
pub fn unjoined_ports(top: &TopLayout, views: &[CellView]) -> Vec<String> {
    let of = |l: Layer| -> Vec<Rect> { top.shapes.iter().filter(|(k, _)| *k == l).map(|(_, r)| *r).collect() };
    let (m2, via1, via2) = (of(geom::MET2), of(geom::VIA1), of(geom::VIA2));
    // met2 reached from a seed: boxes that touch, to a fixed point
    let reaches_via2 = |seed: Vec<Rect>| -> bool {
        let mut hit: Vec<bool> = m2.iter().map(|r| seed.iter().any(|s| s.touches(r))).collect();
        loop {
            let mut grew = false;
            for i in 0..m2.len() {
                if !hit[i] && (0..m2.len()).any(|j| hit[j] && m2[j].touches(&m2[i])) {
                    hit[i] = true;
                    grew = true;
                }
            }
            if !grew {
                break;
            }
        }
        m2.iter().zip(&hit).any(|(r, h)| *h && via2.iter().any(|v| v.overlaps(r)))
    };
    let mut out = Vec::new();
    for v in views {
        let Some(inst) = top.instances.iter().find(|i| i.cell == v.cell) else {
            out.push(format!("{} (not placed)", v.cell));
            continue;
        };
        let mut rails: BTreeMap<&str, bool> = BTreeMap::new();
        for p in &v.pins {
            let r = p.rect.shift(inst.x, inst.y);
            if p.layer == geom::MET2 {
                if !reaches_via2(vec![r]) {
                    out.push(format!("{} {}", v.cell, p.net));
                }
            } else {
                let cuts: Vec<Rect> = via1.iter().copied().filter(|c| c.overlaps(&r)).collect();
                let joined = !cuts.is_empty() && reaches_via2(cuts);
                *rails.entry(p.net.as_str()).or_insert(false) |= joined;
            }
        }
        out.extend(rails.iter().filter(|(_, j)| !**j).map(|(n, _)| format!("{} {n} (ring)", v.cell)));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_column_leaves_gap_between_boxes() {
        assert_eq!(column(&[1000, 2000, 500]), vec![-1000, -1000 - GAP - 2000, -3000 - 2 * GAP - 500]);
    }

    #[test]
    fn gaps_just_under_the_bound_fail_and_at_it_pass() {
        let a = Rect::new(0, 0, 10_000, 5_000);
        for (b, ok) in [
            (Rect::new(0, 5_000 + GAP, 8_000, 9_000), true),
            (Rect::new(0, 5_000 + GAP - 5, 8_000, 9_000), false),
            (Rect::new(-4_000, -GAP - 3_000, 2_000, -GAP), true),
            (Rect::new(-4_000, -GAP - 3_000, 2_000, -GAP + 5), false),
            (Rect::new(10_000 + GAP, 0, 12_000 + GAP, 5_000), true),
            (Rect::new(10_000 + GAP - 5, 0, 12_000 + GAP, 5_000), false),
            (Rect::new(2_000, 2_000, 3_000, 3_000), false),
        ] {
            for boxes in [vec![("a".to_string(), a), ("b".to_string(), b)], vec![("b".to_string(), b), ("a".to_string(), a)]] {
                assert_eq!(check_gaps(&boxes).is_ok(), ok, "{b:?}");
            }
        }
    }

    #[test]
    fn a_right_side_has_its_left_side_beside_it() {
        let pin = |net: &str, layer, rect| Pin { net: net.to_string(), layer, rect, power: true };
        let pins = vec![
            pin("VDD", geom::MET1, Rect::new(0, 0, 600, 10_000)),
            pin("VDD", geom::MET1, Rect::new(9_400, 0, 10_000, 10_000)),
            pin("VDD", geom::MET1, Rect::new(0, 0, 10_000, 600)),
            pin("VSS", geom::MET1, Rect::new(20_000, 0, 20_600, 10_000)),
            pin("X", geom::MET2, Rect::new(10_000, 5_000, 10_600, 5_320)),
        ];
        let right = ring_right_sides(&pins);
        assert_eq!(right.len(), 1);
        assert_eq!(right[0].rect.x0, 9_400);
    }
}
