//! The tiler: places the unit transistors of one matched group in a
//! common-centroid pattern with dummies and a closed guard ring, and routes
//! it on met1 and met2.
//!
//! Plan of a cell (y grows upwards, rows are laid from the top):
//!
//!   ring ─ dummy row ─ [gate channel, unit row, source/drain channel] ... ─ dummy row ─ ring
//!
//! - Each unit kind of the group fills a palindrome of its devices' units,
//!   laid row by row, so every device's units are point-symmetric about the
//!   group's centre (common centroid; row 2 is row 1 mirrored). Each row has
//!   a dummy at both ends, and each kind a dummy row above and below.
//! - A unit's gate strip (met1, top) drops a stub up into the gate channel, its
//!   source and drain strips (met1) drop stubs down into the source/drain
//!   channel; each stub ends on a via1 to its net's met2 track there.
//! - A net with tracks in more than one channel gets a vertical met1 trunk to
//!   the right of the units; the rail's tracks run left onto the guard ring,
//!   whose met1 is the rail. Every other port leaves on met2 over the ring's
//!   right side, where its pin and label sit; the rail's label sits on the
//!   ring's met1.
//! - Dummies short gate, source and drain on met1; a dummy row's bar runs onto
//!   the ring, an end dummy drops a stub onto the rail's track.

use super::geom::{self, Layer, Rect};
use super::units::UnitGeom;
use crate::circuit::{self, Array, UnitInst};
use crate::spec::{Flavour, Spec};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

/// Horizontal gap between unit bounding boxes (nm).
pub const GAP_X: i32 = 600;
/// Track and trunk pitch: 320 nm pads, 280 nm apart (met1/met2 spacing 140 nm).
pub const TP: i32 = 600;
/// Via1 square and the met1/met2 pad around it (enclosure 85 nm all round).
pub const VIA: i32 = 150;
pub const PAD: i32 = 320;
/// Clearance between a channel's tracks and the units, and between rows.
pub const MARGIN: i32 = 400;
/// Clearance between the routed array and the ring's inner edge.
pub const RING_GAP: i32 = 1000;
/// Width of the ring's tap, li1 and met1.
pub const RING_W: i32 = 600;
/// Contact squares (licon, mcon) and their pitch along the ring.
pub const CONTACT: i32 = 170;
pub const CONTACT_PITCH: i32 = 500;
/// Implant enclosure of the ring's tap; n-well enclosure of a PMOS ring.
pub const IMPLANT_ENC: i32 = 125;
pub const NWELL_ENC: i32 = 400;
/// Length of a port's met2 pin beyond the ring.
pub const PIN_LEN: i32 = 600;
/// Most units in a row before the tiler starts another row.
pub const MAX_COLS: usize = 8;
/// Height of a tap strip between rows: keeps every diffusion within the
/// kit's 15 um latch-up distance of a tap (LU.2, LU.3).
pub const STRIP_H: i32 = 600;
/// Width of a met1 stub, as wide as the generator's terminal strips.
pub const STUB_W: i32 = 230;

/// A placed unit: which struct, where its origin (diffusion centre) goes,
/// and the unit instance it holds (None: a dummy).
#[derive(Debug, Clone)]
pub struct Placed {
    pub unit: String,
    pub x: i32,
    pub y: i32,
    pub inst: Option<UnitInst>,
}

#[derive(Debug, Clone)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i32,
    pub y: i32,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
    pub power: bool,
}

/// What the tiler draws for one cell; written by gds.rs and lef.rs.
#[derive(Debug, Clone)]
pub struct CellLayout {
    pub cell: String,
    pub units: BTreeMap<String, UnitGeom>,
    pub placed: Vec<Placed>,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub bbox: Rect,
}

/// Palindrome of device names (None: a filler dummy) for one unit kind:
/// pairs interleaved by weighted round robin, odd units in the middle.
pub fn palindrome(counts: &[(&str, usize)]) -> Vec<Option<String>> {
    let pairs: Vec<usize> = counts.iter().map(|(_, n)| n / 2).collect();
    let total: usize = pairs.iter().sum();
    let mut placed = vec![0usize; counts.len()];
    let mut half = Vec::new();
    for i in 0..total {
        // the device furthest behind its share after i + 1 picks goes next
        let mut best = None;
        let mut best_lag = f64::NEG_INFINITY;
        for (k, &p) in pairs.iter().enumerate() {
            if placed[k] >= p {
                continue;
            }
            let lag = p as f64 * (i + 1) as f64 / total as f64 - placed[k] as f64;
            if lag > best_lag + 1e-12 {
                best_lag = lag;
                best = Some(k);
            }
        }
        let k = best.expect("a device with pairs left");
        placed[k] += 1;
        half.push(Some(counts[k].0.to_string()));
    }
    let middle: Vec<Option<String>> =
        counts.iter().filter(|(_, n)| n % 2 == 1).map(|(d, _)| Some(d.to_string())).collect();
    let mut t = half.clone();
    t.extend(middle);
    t.extend(half.into_iter().rev());
    t
}

/// Rows and columns for n units: at most MAX_COLS a row. `singles` is the
/// number of devices of an odd unit count, whose odd units sit in the
/// palindrome's middle; with any, the row count is odd, so that middle is the
/// middle of the centre row and not a row end. Filler dummies go on both
/// sides of the middle, so the pattern stays a palindrome and the singles
/// stay at the centre.
pub fn fold(mut t: Vec<Option<String>>, singles: usize) -> Vec<Vec<Option<String>>> {
    let n = t.len();
    if n == 0 {
        return Vec::new();
    }
    let mut rows = n.div_ceil(MAX_COLS);
    if singles > 0 && rows % 2 == 0 {
        rows += 1;
    }
    let cols = n.div_ceil(rows);
    let pad = rows * cols - n;
    let half = (n - singles) / 2;
    let before = pad / 2;
    for _ in 0..before {
        t.insert(half, None);
    }
    for _ in 0..pad - before {
        t.insert(half + before + singles, None);
    }
    t.chunks(cols).map(|c| c.to_vec()).collect()
}

struct Row {
    unit: String,
    dummy_row: bool,
    slots: Vec<Option<UnitInst>>,
    /// unit origins, filled in by placement
    xs: Vec<i32>,
    y: i32,
}

/// One terminal that a stub brings into a channel.
#[derive(Debug, Clone)]
struct Item {
    net: String,
    x: i32,
}

struct Channel {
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

/// Every coordinate is kept on sky130's 5 nm manufacturing grid.
pub const GRID: i32 = 5;

pub fn snap(v: i32) -> i32 {
    v.div_euclid(GRID) * GRID
}

fn via(shapes: &mut Vec<(Layer, Rect)>, x: i32, y: i32) {
    shapes.push((geom::VIA1, Rect::centred(x, y, VIA, VIA)));
    shapes.push((geom::MET1, Rect::centred(x, y, PAD, PAD)));
    shapes.push((geom::MET2, Rect::centred(x, y, PAD, PAD)));
}

/// Contact squares along a ring side, kept clear of the corners.
fn contacts_along(side: Rect, layer: Layer, shapes: &mut Vec<(Layer, Rect)>) {
    let horizontal = side.w() >= side.h();
    let (a, b) = if horizontal { (side.x0, side.x1) } else { (side.y0, side.y1) };
    let (a, b) = (a + RING_W + CONTACT, b - RING_W - CONTACT);
    if b <= a {
        return;
    }
    let n = ((b - a) / CONTACT_PITCH) as i32 + 1;
    let span = (n - 1) * CONTACT_PITCH;
    let start = snap(a + (b - a - span) / 2);
    for i in 0..n {
        let p = start + i * CONTACT_PITCH;
        let r = if horizontal {
            Rect::centred(p, side.cy(), CONTACT, CONTACT)
        } else {
            Rect::centred(side.cx(), p, CONTACT, CONTACT)
        };
        shapes.push((layer, r));
    }
}

/// The guard ring: four sides of tap with licon, li1, mcon and met1 all
/// round; p+ (psdm) for an NMOS group, n+ (nsdm) in n-well for a PMOS group.
pub fn ring_sides(inner: Rect) -> [Rect; 4] {
    let o = inner.grow(RING_W);
    [
        Rect::new(o.x0, o.y0, o.x1, inner.y0), // bottom
        Rect::new(o.x0, inner.y1, o.x1, o.y1), // top
        Rect::new(o.x0, o.y0, inner.x0, o.y1), // left
        Rect::new(inner.x1, o.y0, o.x1, o.y1), // right
    ]
}

pub fn draw_ring(inner: Rect, flavour: Flavour, shapes: &mut Vec<(Layer, Rect)>) {
    for side in ring_sides(inner) {
        draw_strip(side, flavour, shapes);
    }
}

/// One tap bar of the ring (or a strip between rows that joins its left side):
/// tap under its implant, licon, li1, mcon and met1.
pub fn draw_strip(bar: Rect, flavour: Flavour, shapes: &mut Vec<(Layer, Rect)>) {
    let implant = match flavour {
        Flavour::Nfet => geom::PSDM,
        Flavour::Pfet => geom::NSDM,
    };
    shapes.push((geom::TAP, bar));
    shapes.push((implant, bar.grow(IMPLANT_ENC)));
    shapes.push((geom::LI, bar));
    shapes.push((geom::MET1, bar));
    contacts_along(bar, geom::LICON, shapes);
    contacts_along(bar, geom::MCON, shapes);
}

/// Lays out one array of the block.
pub fn tile(spec: &Spec, array: &Array, units: &BTreeMap<String, UnitGeom>) -> Result<CellLayout> {
    let rail = array.rail.to_string();
    // unit kinds in the order the array lists its devices
    let mut kinds: Vec<String> = Vec::new();
    let mut insts: BTreeMap<&str, Vec<UnitInst>> = BTreeMap::new();
    for d in array.devices {
        let u = spec.sizing[*d].unit.clone();
        if spec.units[&u].flavour != array.flavour {
            bail!("{}: device {d} is not a {:?}", array.cell, array.flavour);
        }
        if !kinds.contains(&u) {
            kinds.push(u);
        }
        insts.insert(d, circuit::units_of(spec, d));
    }
    // rows: per kind a dummy row, the folded palindrome with end dummies, a dummy row
    let mut rows: Vec<Row> = Vec::new();
    for k in &kinds {
        let counts: Vec<(&str, usize)> = array
            .devices
            .iter()
            .filter(|d| &spec.sizing[**d].unit == k)
            .map(|d| (*d, insts[*d].len()))
            .collect();
        let grid = fold(palindrome(&counts), counts.iter().filter(|(_, n)| n % 2 == 1).count());
        let cols = grid.iter().map(|r| r.len()).max().unwrap_or(0);
        let mut next: BTreeMap<&str, usize> = BTreeMap::new();
        let dummy_row = |rows: &mut Vec<Row>| {
            rows.push(Row { unit: k.clone(), dummy_row: true, slots: vec![None; cols + 2], xs: vec![], y: 0 })
        };
        dummy_row(&mut rows);
        for r in grid {
            let mut slots = vec![None];
            for s in r {
                slots.push(s.map(|dev| {
                    let i = next.entry(circuit::device(&dev).name).or_insert(0);
                    let inst = insts[dev.as_str()][*i].clone();
                    *i += 1;
                    inst
                }));
            }
            slots.push(None);
            rows.push(Row { unit: k.clone(), dummy_row: false, slots, xs: vec![], y: 0 });
        }
        dummy_row(&mut rows);
    }
    // x of every unit origin; rows start at x = 0
    let mut arr_right = 0;
    for row in rows.iter_mut() {
        let g = units.get(&row.unit).with_context(|| format!("unit `{}` was not read", row.unit))?;
        let px = g.bbox.w() + GAP_X;
        row.xs = (0..row.slots.len() as i32).map(|i| i * px + GAP_X / 2 - g.bbox.x0).collect();
        arr_right = arr_right.max(row.slots.len() as i32 * px);
    }
    // channels: gate channel above and source/drain channel below each active row
    let mut chans: Vec<(usize, bool, Channel)> = Vec::new(); // (row, is_gate, channel)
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
                None => sd.push(Item { net: rail.clone(), x: x + g.s.cx() }),
            }
        }
        let mk = |items| Channel { items, tracks: BTreeMap::new(), levels: 0, y0: 0, dir: 1 };
        chans.push((ri, true, mk(gate)));
        chans.push((ri, false, mk(sd)));
    }
    // nets in more than one channel get a trunk; the rail never does
    let mut seen: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for (ci, (_, _, ch)) in chans.iter().enumerate() {
        for it in &ch.items {
            seen.entry(it.net.clone()).or_default().insert(ci);
        }
    }
    for p in array.ports {
        if !seen.contains_key(*p) {
            bail!("{}: port {p} has no terminal in the array", array.cell);
        }
    }
    let trunk_nets: Vec<String> =
        seen.iter().filter(|(n, cs)| **n != rail && cs.len() > 1).map(|(n, _)| n.clone()).collect();
    let trunk_x: BTreeMap<String, i32> = trunk_nets
        .iter()
        .enumerate()
        .map(|(k, n)| (n.clone(), arr_right + MARGIN + PAD / 2 + k as i32 * TP))
        .collect();
    let trunks_right = if trunk_nets.is_empty() { arr_right } else { arr_right + MARGIN + PAD + (trunk_nets.len() as i32 - 1) * TP };
    let ring_inner_x0 = -RING_GAP;
    let ring_inner_x1 = trunks_right + RING_GAP;
    let rail_x = ring_inner_x0 - RING_W / 2;
    let exit_x = ring_inner_x1 + RING_W + PIN_LEN - PAD / 2;
    // each port other than the rail leaves from the first channel it is in
    let exit_chan: BTreeMap<String, usize> = array
        .ports
        .iter()
        .filter(|p| **p != rail)
        .map(|p| (p.to_string(), *seen[*p].iter().next().expect("seen")))
        .collect();
    for (ci, (_, _, ch)) in chans.iter_mut().enumerate() {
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
    for (ri, isg, ch) in &chans {
        let e = most.entry((rows[*ri].unit.clone(), *isg)).or_insert(0);
        *e = (*e).max(ch.levels);
    }
    for (ri, isg, ch) in chans.iter_mut() {
        ch.levels = most[&(rows[*ri].unit.clone(), *isg)];
    }
    // y: rows from the top down
    let mut y = 0;
    let mut top = None;
    let mut strips: Vec<i32> = Vec::new(); // top edge of each tap strip
    for ri in 0..rows.len() {
        let g = units[&rows[ri].unit].clone();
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
        let gi = chans.iter().position(|(r, isg, _)| *r == ri && *isg).expect("gate channel");
        let si = gi + 1;
        // gate channel: level 0 lies nearest the units
        let ng = chans[gi].2.levels as i32;
        y -= MARGIN;
        let gate_top_track = y - PAD / 2;
        let gate_bottom_track = gate_top_track - (ng - 1).max(0) * TP;
        chans[gi].2.y0 = gate_bottom_track;
        chans[gi].2.dir = 1;
        y = gate_bottom_track - PAD / 2 - MARGIN;
        let oy = y - g.bbox.y1;
        rows[ri].y = oy;
        y = oy + g.bbox.y0.min(g.s.y0) - MARGIN;
        let ns = chans[si].2.levels as i32;
        chans[si].2.y0 = y - PAD / 2;
        chans[si].2.dir = -1;
        y = y - PAD - (ns - 1).max(0) * TP - MARGIN;
    }
    let ring_inner_y1 = top.unwrap_or(0) + RING_GAP;
    let ring_inner_y0 = y - RING_GAP;
    let inner = Rect::new(ring_inner_x0, ring_inner_y0, ring_inner_x1, ring_inner_y1);

    // drawing
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    let mut placed = Vec::new();
    for (ri, row) in rows.iter().enumerate() {
        let g = &units[&row.unit];
        let gi = chans.iter().position(|(r, isg, _)| *r == ri && *isg);
        for (slot, &x) in row.slots.iter().zip(&row.xs) {
            placed.push(Placed { unit: row.unit.clone(), x, y: row.y, inst: slot.clone() });
            let (s, d, gs) = (g.s.shift(x, row.y), g.d.shift(x, row.y), g.g.shift(x, row.y));
            match (slot, gi) {
                (Some(u), Some(gi)) => {
                    let gch = &chans[gi].2;
                    let sch = &chans[gi + 1].2;
                    let ty = gch.track_y(&u.g);
                    shapes.push((geom::MET1, Rect::new(gs.cx() - STUB_W / 2, gs.y1 - 50, gs.cx() + STUB_W / 2, ty)));
                    via(&mut shapes, gs.cx(), ty);
                    for (strip, net) in [(s, &u.s), (d, &u.d)] {
                        let ty = sch.track_y(net);
                        shapes.push((geom::MET1, Rect::new(strip.x0, ty, strip.x1, strip.y0 + 50)));
                        via(&mut shapes, strip.cx(), ty);
                    }
                }
                (None, gi) => {
                    // a dummy: gate, source and drain shorted on met1
                    shapes.push((geom::MET1, Rect::new(s.x0, gs.y0, d.x1, gs.y1)));
                    shapes.push((geom::MET1, Rect::new(s.x0, s.y1 - 50, s.x1, gs.y0 + 50)));
                    shapes.push((geom::MET1, Rect::new(d.x0, d.y1 - 50, d.x1, gs.y0 + 50)));
                    if let Some(gi) = gi {
                        let ty = chans[gi + 1].2.track_y(&rail);
                        shapes.push((geom::MET1, Rect::new(s.x0, ty, s.x1, s.y0 + 50)));
                        via(&mut shapes, s.cx(), ty);
                    }
                }
                (Some(_), None) => bail!("{}: a device unit in a dummy row", array.cell),
            }
        }
        if row.dummy_row {
            // one bar across the row onto the ring's left side
            let g0 = g.g.shift(row.xs[0], row.y);
            let dl = g.d.shift(*row.xs.last().expect("slots"), row.y);
            shapes.push((geom::MET1, Rect::new(ring_inner_x0 - RING_W / 2, g0.y0, dl.x1, g0.y1)));
        }
    }
    // tracks and trunks
    let mut trunk_ys: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    for (_, _, ch) in &chans {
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
    draw_ring(inner, array.flavour, &mut shapes);
    for &sy in &strips {
        let strip = Rect::new(ring_inner_x0 - RING_W / 2, sy - STRIP_H, arr_right, sy);
        draw_strip(strip, array.flavour, &mut shapes);
    }
    let outer = inner.grow(RING_W);
    if array.flavour == Flavour::Pfet {
        shapes.push((geom::NWELL, outer.grow(NWELL_ENC)));
    }
    // pins and labels
    let mut labels = Vec::new();
    let mut pins = Vec::new();
    for side in ring_sides(inner) {
        pins.push(Pin { net: rail.clone(), layer: geom::MET1, rect: side, power: true });
    }
    let left = ring_sides(inner)[2];
    shapes.push((geom::MET1_PIN, left));
    labels.push(Label { layer: geom::MET1_LABEL, text: rail.clone(), x: left.cx(), y: left.cy() });
    for (net, &ci) in &exit_chan {
        let ty = chans[ci].2.track_y(net);
        let r = Rect::new(outer.x1, ty - PAD / 2, outer.x1 + PIN_LEN, ty + PAD / 2);
        shapes.push((geom::MET2_PIN, r));
        labels.push(Label { layer: geom::MET2_LABEL, text: net.clone(), x: r.cx(), y: r.cy() });
        pins.push(Pin { net: net.clone(), layer: geom::MET2, rect: r, power: false });
    }
    let mut all: Vec<Rect> = shapes.iter().map(|(_, r)| *r).collect();
    for p in &placed {
        all.push(units[&p.unit].bbox.shift(p.x, p.y));
    }
    let mut bbox = geom::bbox(all.iter()).context("empty layout")?;
    // the whole cell moves so that its lower left corner is (0, 0)
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    for (_, r) in shapes.iter_mut() {
        *r = r.shift(dx, dy);
    }
    for p in placed.iter_mut() {
        p.x += dx;
        p.y += dy;
    }
    for l in labels.iter_mut() {
        l.x += dx;
        l.y += dy;
    }
    for p in pins.iter_mut() {
        p.rect = p.rect.shift(dx, dy);
    }
    bbox = bbox.shift(dx, dy);
    shapes.push((geom::BOUNDARY, bbox));
    let off = |v: i32| v.rem_euclid(GRID) != 0;
    if let Some((l, r)) = shapes.iter().find(|(_, r)| off(r.x0) || off(r.y0) || off(r.x1) || off(r.y1)) {
        bail!("{}: shape on {}/{} at {:?} is off the 5 nm grid", array.cell, l.0, l.1, r);
    }
    if let Some(p) = placed.iter().find(|p| off(p.x) || off(p.y)) {
        bail!("{}: unit placed off the 5 nm grid at ({}, {})", array.cell, p.x, p.y);
    }
    let used: BTreeMap<String, UnitGeom> =
        kinds.iter().map(|k| (k.clone(), units[k].clone())).collect();
    Ok(CellLayout { cell: array.cell.to_string(), units: used, placed, shapes, labels, pins, bbox })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn centroid(t: &[Vec<Option<String>>], dev: &str) -> (f64, f64) {
        let mut n = 0.0;
        let (mut sx, mut sy) = (0.0, 0.0);
        for (r, row) in t.iter().enumerate() {
            for (c, s) in row.iter().enumerate() {
                if s.as_deref() == Some(dev) {
                    n += 1.0;
                    sx += c as f64;
                    sy += r as f64;
                }
            }
        }
        (sx / n, sy / n)
    }

    #[test]
    fn even_counts_share_one_centroid() {
        let g = fold(palindrome(&[("A", 4), ("B", 8), ("C", 4)]), 0);
        let (ca, cb, cc) = (centroid(&g, "A"), centroid(&g, "B"), centroid(&g, "C"));
        assert_eq!(ca, cb);
        assert_eq!(cb, cc);
        assert_eq!(g.len(), 2, "16 units fold into two rows of eight");
        let mut rev = g[0].clone();
        rev.reverse();
        assert_eq!(g[1], rev, "row 2 is row 1 mirrored");
    }

    #[test]
    fn abba_for_two_pairs() {
        let t = palindrome(&[("A", 2), ("B", 2)]);
        let s: Vec<&str> = t.iter().map(|x| x.as_deref().unwrap()).collect();
        assert!(s == ["A", "B", "B", "A"] || s == ["B", "A", "A", "B"]);
    }

    #[test]
    fn one_odd_device_sits_in_the_middle() {
        let t = palindrome(&[("A", 3), ("B", 2)]);
        assert_eq!(t.len(), 5);
        assert_eq!(t[2].as_deref(), Some("A"));
        let mut r = t.clone();
        r.reverse();
        assert_eq!(r, t);
    }

    #[test]
    fn odd_units_sit_in_the_centre_row() {
        // two rows would put the palindrome's middle at a row end
        let g = fold(palindrome(&[("A", 1), ("B", 8), ("C", 1)]), 2);
        assert_eq!(g.len() % 2, 1);
        let mid = &g[g.len() / 2];
        assert!(mid.iter().any(|s| s.as_deref() == Some("A")));
        assert!(mid.iter().any(|s| s.as_deref() == Some("C")));
    }

    #[test]
    fn filler_keeps_the_palindrome() {
        let g = fold(palindrome(&[("A", 10), ("B", 8)]), 0);
        let flat: Vec<Option<String>> = g.concat();
        let mut r = flat.clone();
        r.reverse();
        assert_eq!(r, flat);
        assert!(g.iter().all(|row| row.len() == g[0].len()));
    }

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
