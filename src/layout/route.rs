//! Array routing: stubs, channels, tracks and trunks of one placed group.
//!
//! Plan of a group (y grows upwards, rows are laid from the top):
//!
//!   ring ─ dummy row ─ [gate channel, unit row, source/drain channel] ... ─ dummy row ─ ring
//!
//! - A unit's gate strip (met1, top) drops a stub up into the gate channel, its
//!   source and drain strips (met1) drop stubs down into the source/drain
//!   channel; each stub ends on a via1 to its net's met2 track there.
//! - A net with tracks in more than one channel gets a vertical met1 trunk to
//!   the right of the units; the rail's tracks run left onto the guard ring,
//!   whose met1 is the rail. Every other port leaves on met2 over the ring's
//!   right side.
//! - Dummies short gate, source and drain on met1; a dummy row's bar runs onto
//!   the ring, an end dummy drops a stub onto the rail's track.

use super::geom::{self, Layer, Rect};
use super::placement::{Placement, Row};
use super::ring::{PIN_LEN, RING_GAP, RING_W};
use super::units::UnitGeom;
use crate::circuit::Group;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

/// Track and trunk pitch: 320 nm pads, 280 nm apart (met1/met2 spacing 140 nm).
pub const TP: i32 = 600;
/// Via1 square and the met1/met2 pad around it (enclosure 85 nm all round).
pub const VIA: i32 = 150;
pub const PAD: i32 = 320;
/// Clearance between a channel's tracks and the units, and between rows.
pub const MARGIN: i32 = 400;
/// Height of a tap strip between rows: keeps every diffusion within the
/// kit's 15 um latch-up distance of a tap (LU.2, LU.3).
pub const STRIP_H: i32 = 600;
/// Width of a met1 stub, as wide as the generator's terminal strips.
pub const STUB_W: i32 = 230;

/// One terminal that a stub brings into a channel.
#[derive(Debug, Clone)]
struct Item {
    net: String,
    x: i32,
}

struct Channel {
    row: usize,
    gate: bool,
    items: Vec<Item>,
    /// per net: its track level and extent
    tracks: BTreeMap<String, (usize, i32, i32)>,
    levels: usize,
    /// y of level 0 and the direction further levels go
    y0: i32,
    dir: i32,
}

impl Channel {
    fn track_y(&self, net: &str) -> i32 {
        let (lvl, _, _) = self.tracks[net];
        self.y0 + self.dir * lvl as i32 * TP
    }
}

/// Left-edge track assignment: intervals sorted by start; each goes on the
/// first level whose last interval ends at least TP before it starts.
pub fn assign_levels(intervals: &[(String, i32, i32)]) -> (BTreeMap<String, usize>, usize) {
    let mut sorted: Vec<&(String, i32, i32)> = intervals.iter().collect();
    sorted.sort_by(|a, b| (a.1, a.2, &a.0).cmp(&(b.1, b.2, &b.0)));
    let mut ends: Vec<i32> = Vec::new();
    let mut out = BTreeMap::new();
    for (net, x0, x1) in sorted {
        let lvl = match ends.iter().position(|&e| e + TP <= *x0) {
            Some(l) => l,
            None => {
                ends.push(i32::MIN);
                ends.len() - 1
            }
        };
        ends[lvl] = *x1;
        out.insert(net.clone(), lvl);
    }
    (out, ends.len())
}

pub fn via(shapes: &mut Vec<(Layer, Rect)>, x: i32, y: i32) {
    shapes.push((geom::VIA1, Rect::centred(x, y, VIA, VIA)));
    shapes.push((geom::MET1, Rect::centred(x, y, PAD, PAD)));
    shapes.push((geom::MET2, Rect::centred(x, y, PAD, PAD)));
}

/// What the routing of one group draws and where its ring and ports go.
#[derive(Debug, Clone)]
pub struct Routed {
    pub shapes: Vec<(Layer, Rect)>,
    /// the guard ring's inner edge
    pub inner: Rect,
    /// top edge of each tap strip between rows
    pub strips: Vec<i32>,
    /// each port other than the rail and the y of its track, where it
    /// leaves over the ring's right side
    pub exits: Vec<(String, i32)>,
}

/// Routes a placed group and sets the y of its rows.
pub fn route(cell: &str, group: &Group, placement: &mut Placement, units: &BTreeMap<String, UnitGeom>) -> Result<Routed> {
    let rail = group.rail.to_string();
    let rows = &mut placement.rows;
    let arr_right = placement.right;
    let mut chans = channels(rows, units, &rail);

    // nets in more than one channel get a trunk; the rail never does
    let mut seen: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for (ci, ch) in chans.iter().enumerate() {
        for it in &ch.items {
            seen.entry(it.net.clone()).or_default().insert(ci);
        }
    }
    for p in group.ports {
        if !seen.contains_key(*p) {
            bail!("{cell}: port {p} has no terminal in the array");
        }
    }
    let trunk_nets: Vec<String> =
        seen.iter().filter(|(n, cs)| **n != rail && cs.len() > 1).map(|(n, _)| n.clone()).collect();
    let trunk_x: BTreeMap<String, i32> = trunk_nets
        .iter()
        .enumerate()
        .map(|(k, n)| (n.clone(), arr_right + MARGIN + PAD / 2 + k as i32 * TP))
        .collect();
    let trunks_right =
        if trunk_nets.is_empty() { arr_right } else { arr_right + MARGIN + PAD + (trunk_nets.len() as i32 - 1) * TP };
    let ring_inner_x0 = -RING_GAP;
    let ring_inner_x1 = trunks_right + RING_GAP;
    let rail_x = ring_inner_x0 - RING_W / 2;
    let exit_x = ring_inner_x1 + RING_W + PIN_LEN - PAD / 2;

    // each port other than the rail leaves from the first channel it is in
    let exit_chan: BTreeMap<String, usize> = group
        .ports
        .iter()
        .filter(|p| **p != rail)
        .map(|p| (p.to_string(), *seen[*p].iter().next().expect("seen")))
        .collect();
    for (ci, ch) in chans.iter_mut().enumerate() {
        let mut spans: BTreeMap<String, (i32, i32)> = BTreeMap::new();
        for it in &ch.items {
            let e = spans.entry(it.net.clone()).or_insert((it.x, it.x));
            e.0 = e.0.min(it.x);
            e.1 = e.1.max(it.x);
        }
        let mut iv = Vec::new();
        for (net, (mut a, mut b)) in spans {
            if net == rail {
                a = rail_x;
            }
            if let Some(&tx) = trunk_x.get(&net) {
                b = b.max(tx);
            }
            if exit_chan.get(&net) == Some(&ci) {
                b = exit_x;
            }
            iv.push((net, a, b));
        }
        let (lv, n) = assign_levels(&iv);
        ch.levels = n;
        for (net, a, b) in iv {
            ch.tracks.insert(net.clone(), (lv[&net], a, b));
        }
    }

    // every active row of a kind gets the channel heights of the kind's
    // fullest row, so the rows sit at one pitch and the pattern stays
    // point-symmetric in y
    let mut most: BTreeMap<(String, bool), usize> = BTreeMap::new();
    for ch in &chans {
        let e = most.entry((rows[ch.row].unit.clone(), ch.gate)).or_insert(0);
        *e = (*e).max(ch.levels);
    }
    for ch in chans.iter_mut() {
        ch.levels = most[&(rows[ch.row].unit.clone(), ch.gate)];
    }
    let (strips, top, bottom) = stack_rows(rows, &mut chans, units);
    let inner = Rect::new(ring_inner_x0, bottom - RING_GAP, ring_inner_x1, top + RING_GAP);

    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    for (ri, row) in rows.iter().enumerate() {
        let gate_chan = chans.iter().position(|c| c.row == ri && c.gate);
        draw_row(cell, row, gate_chan.map(|gi| (&chans[gi], &chans[gi + 1])), &rail, units, &mut shapes)?;
        if row.dummy_row {
            // one bar across the row onto the ring's left side
            let g = &units[&row.unit];
            let g0 = g.g.shift(row.xs[0], row.y);
            let dl = g.d.shift(*row.xs.last().expect("slots"), row.y);
            shapes.push((geom::MET1, Rect::new(ring_inner_x0 - RING_W / 2, g0.y0, dl.x1, g0.y1)));
        }
    }

    // tracks and trunks
    let mut trunk_ys: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    for ch in &chans {
        for (net, &(_, a, b)) in &ch.tracks {
            let ty = ch.track_y(net);
            shapes.push((geom::MET2, Rect::new(a - PAD / 2, ty - PAD / 2, b + PAD / 2, ty + PAD / 2)));
            if net == &rail {
                via(&mut shapes, rail_x, ty);
            }
            if let Some(&tx) = trunk_x.get(net) {
                via(&mut shapes, tx, ty);
                let e = trunk_ys.entry(net.clone()).or_insert((ty, ty));
                e.0 = e.0.min(ty);
                e.1 = e.1.max(ty);
            }
        }
    }
    for (net, (a, b)) in &trunk_ys {
        let tx = trunk_x[net];
        shapes.push((geom::MET1, Rect::new(tx - PAD / 2, a - PAD / 2, tx + PAD / 2, b + PAD / 2)));
    }
    let exits = exit_chan.iter().map(|(net, &ci)| (net.clone(), chans[ci].track_y(net))).collect();
    Ok(Routed { shapes, inner, strips, exits })
}

/// A gate channel above and a source/drain channel below each active row,
/// with the terminals that the row's stubs bring into them.
fn channels(rows: &[Row], units: &BTreeMap<String, UnitGeom>, rail: &str) -> Vec<Channel> {
    let mut chans = Vec::new();
    for (ri, row) in rows.iter().enumerate() {
        if row.dummy_row {
            continue;
        }
        let g = &units[&row.unit];
        let mut gate = Vec::new();
        let mut sd = Vec::new();
        for (slot, &x) in row.slots.iter().zip(&row.xs) {
            match slot {
                Some(u) => {
                    gate.push(Item { net: u.g.clone(), x: x + g.g.cx() });
                    sd.push(Item { net: u.s.clone(), x: x + g.s.cx() });
                    sd.push(Item { net: u.d.clone(), x: x + g.d.cx() });
                }
                None => sd.push(Item { net: rail.to_string(), x: x + g.s.cx() }),
            }
        }
        for (gate_side, items) in [(true, gate), (false, sd)] {
            chans.push(Channel { row: ri, gate: gate_side, items, tracks: BTreeMap::new(), levels: 0, y0: 0, dir: 1 });
        }
    }
    chans
}

/// Lays the rows from the top down with their channels; returns the tap
/// strips' top edges and the top and bottom of the routed rows.
fn stack_rows(rows: &mut [Row], chans: &mut [Channel], units: &BTreeMap<String, UnitGeom>) -> (Vec<i32>, i32, i32) {
    let mut y = 0;
    let mut top = None;
    let mut strips: Vec<i32> = Vec::new();
    for ri in 0..rows.len() {
        let g = &units[&rows[ri].unit];
        if ri > 0 {
            strips.push(y);
            y -= STRIP_H;
        }
        if rows[ri].dummy_row {
            y -= MARGIN;
            let oy = y - g.bbox.y1;
            top.get_or_insert(y);
            rows[ri].y = oy;
            y = oy + g.bbox.y0 - MARGIN;
            continue;
        }
        let gi = chans.iter().position(|c| c.row == ri && c.gate).expect("gate channel");
        let si = gi + 1;
        // gate channel: level 0 lies nearest the units
        let ng = chans[gi].levels as i32;
        y -= MARGIN;
        let gate_top_track = y - PAD / 2;
        let gate_bottom_track = gate_top_track - (ng - 1).max(0) * TP;
        chans[gi].y0 = gate_bottom_track;
        chans[gi].dir = 1;
        y = gate_bottom_track - PAD / 2 - MARGIN;
        let oy = y - g.bbox.y1;
        rows[ri].y = oy;
        y = oy + g.bbox.y0.min(g.s.y0) - MARGIN;
        let ns = chans[si].levels as i32;
        chans[si].y0 = y - PAD / 2;
        chans[si].dir = -1;
        y = y - PAD - (ns - 1).max(0) * TP - MARGIN;
    }
    (strips, top.unwrap_or(0), y)
}

/// Stubs and vias of one row's units; a dummy's gate, source and drain
/// shorted on met1.
fn draw_row(
    cell: &str,
    row: &Row,
    chans: Option<(&Channel, &Channel)>,
    rail: &str,
    units: &BTreeMap<String, UnitGeom>,
    shapes: &mut Vec<(Layer, Rect)>,
) -> Result<()> {
    let g = &units[&row.unit];
    for (slot, &x) in row.slots.iter().zip(&row.xs) {
        let (s, d, gs) = (g.s.shift(x, row.y), g.d.shift(x, row.y), g.g.shift(x, row.y));
        match (slot, chans) {
            (Some(u), Some((gch, sch))) => {
                let ty = gch.track_y(&u.g);
                shapes.push((geom::MET1, Rect::new(gs.cx() - STUB_W / 2, gs.y1 - 50, gs.cx() + STUB_W / 2, ty)));
                via(shapes, gs.cx(), ty);
                for (strip, net) in [(s, &u.s), (d, &u.d)] {
                    let ty = sch.track_y(net);
                    shapes.push((geom::MET1, Rect::new(strip.x0, ty, strip.x1, strip.y0 + 50)));
                    via(shapes, strip.cx(), ty);
                }
            }
            (None, chans) => {
                shapes.push((geom::MET1, Rect::new(s.x0, gs.y0, d.x1, gs.y1)));
                shapes.push((geom::MET1, Rect::new(s.x0, s.y1 - 50, s.x1, gs.y0 + 50)));
                shapes.push((geom::MET1, Rect::new(d.x0, d.y1 - 50, d.x1, gs.y0 + 50)));
                if let Some((_, sch)) = chans {
                    let ty = sch.track_y(rail);
                    shapes.push((geom::MET1, Rect::new(s.x0, ty, s.x1, s.y0 + 50)));
                    via(shapes, s.cx(), ty);
                }
            }
            (Some(_), None) => bail!("{cell}: a device unit in a dummy row"),
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn left_edge_levels() {
        let iv = vec![
            ("a".to_string(), 0, 1000),
            ("b".to_string(), 1000 + TP, 2000),
            ("c".to_string(), 500, 1800),
        ];
        let (lv, n) = assign_levels(&iv);
        assert_eq!(n, 2);
        assert_eq!(lv["a"], lv["b"]);
        assert_ne!(lv["a"], lv["c"]);
        // just past the spacing limit: TP - 1 apart needs a second level
        let iv2 = vec![("a".to_string(), 0, 1000), ("b".to_string(), 1000 + TP - 1, 3000)];
        assert_eq!(assign_levels(&iv2).1, 2);
        let iv3 = vec![("a".to_string(), 0, 1000), ("b".to_string(), 1000 + TP, 3000)];
        assert_eq!(assign_levels(&iv3).1, 1);
    }
}
