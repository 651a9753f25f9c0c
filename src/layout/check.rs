//! The layout check (`ditsize check-layout GDS`): reads the GDS alone, not
//! the tiler's intent, and fails naming the array when a device group lacks a
//! closed guard ring or its dummies.
//!
//! Geometric definitions used here (every shape is an axis-aligned box):
//! - A *gate* is the overlap of a poly box (66/20) with a diffusion box (65/20).
//! - A *ring* is a set of tap boxes (65/44) connected by touching. A gate lies
//!   *inside* a ring when every path from the gate to far outside the layout
//!   crosses the ring's tap (flood fill on the grid of all box edges).
//! - The ring is *closed* when, in the same sense, its li1 and its met1 (the
//!   li1 and met1 boxes that overlap its tap) each enclose the same gates, and
//!   each of its tap boxes carries licon and mcon, each at most 1 um apart
//!   along its length and within 1.6 um of each end.
//! - An *array* is the set of gates inside one closed ring; a gate inside no
//!   closed ring belongs to no array, which fails.
//! - *Nets* come from connectivity: boxes of one conducting layer that touch
//!   are joined; licon joins li1 to the poly, diffusion or tap under it, mcon
//!   joins li1 and met1, via1 joins met1 and met2. A diffusion box is cut by
//!   the poly over it into source/drain pieces.
//! - A *dummy* is a gate whose poly and both source/drain pieces are on the
//!   ring's net.
//! - A *row* of an array is the set of its gates with the same vertical extent.
//!   The first and last gate of every row must be dummies, and every gate of
//!   the array's top and bottom rows.
//! - A *live row* holds at least one gate that is not a dummy. The dummies
//!   must surround the array: every gate of a live row (its end dummies too)
//!   needs a gate, live or dummy, in the next row above and in the next row
//!   below (rows ordered by their lower edge), overlapping it in x. So a
//!   dummy row with a hole, or one unit narrower than the live row next to
//!   it, fails; rows of another unit kind, narrower or wider, may sit above a
//!   kind's own dummy row, since only live rows need neighbours.

use super::geom::{self, Layer, Rect};
use super::units::flatten;
use anyhow::{bail, Context, Result};
use gds21::{GdsElement, GdsLibrary};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Largest gap between contact centres along a ring side, and the most a
/// side may leave bare at each end (its corner region included).
pub const MAX_CONTACT_GAP: i32 = 1000;
pub const MAX_END_BARE: i32 = 1600;

struct Dsu(Vec<usize>);
impl Dsu {
    fn new(n: usize) -> Dsu {
        Dsu((0..n).collect())
    }
    fn find(&mut self, i: usize) -> usize {
        let mut r = i;
        while self.0[r] != r {
            r = self.0[r];
        }
        let mut k = i;
        while self.0[k] != r {
            let n = self.0[k];
            self.0[k] = r;
            k = n;
        }
        r
    }
    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a] = b;
        }
    }
}

/// Pairs (i, j) of boxes whose extents meet, by a sweep over x.
fn meeting_pairs(rs: &[Rect], touch: bool) -> Vec<(usize, usize)> {
    let mut idx: Vec<usize> = (0..rs.len()).collect();
    idx.sort_by_key(|&i| rs[i].x0);
    let mut out = Vec::new();
    for (a, &i) in idx.iter().enumerate() {
        for &j in &idx[a + 1..] {
            if rs[j].x0 > rs[i].x1 {
                break;
            }
            let hit = if touch { rs[i].touches(&rs[j]) } else { rs[i].overlaps(&rs[j]) };
            if hit {
                out.push((i, j));
            }
        }
    }
    out
}

/// Gates (by index) that lie in a bounded region of the plane minus `walls`.
pub fn enclosed(walls: &[Rect], gates: &[Rect]) -> BTreeSet<usize> {
    let mut xs: Vec<i32> = Vec::new();
    let mut ys: Vec<i32> = Vec::new();
    for r in walls.iter().chain(gates.iter()) {
        xs.extend([r.x0, r.x1]);
        ys.extend([r.y0, r.y1]);
    }
    let mut out = BTreeSet::new();
    if walls.is_empty() {
        return out;
    }
    let (minx, maxx) = (*xs.iter().min().unwrap() - 1, *xs.iter().max().unwrap() + 1);
    let (miny, maxy) = (*ys.iter().min().unwrap() - 1, *ys.iter().max().unwrap() + 1);
    xs.extend([minx, maxx]);
    ys.extend([miny, maxy]);
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let mut blocked = vec![false; nx * ny];
    let xi = |v: i32| xs.binary_search(&v).expect("edge on grid");
    let yi = |v: i32| ys.binary_search(&v).expect("edge on grid");
    for w in walls {
        for i in xi(w.x0)..xi(w.x1) {
            for j in yi(w.y0)..yi(w.y1) {
                blocked[i * ny + j] = true;
            }
        }
    }
    // flood from the outer frame
    let mut outside = vec![false; nx * ny];
    let mut stack: Vec<(usize, usize)> = Vec::new();
    for i in 0..nx {
        stack.push((i, 0));
        stack.push((i, ny - 1));
    }
    for j in 0..ny {
        stack.push((0, j));
        stack.push((nx - 1, j));
    }
    while let Some((i, j)) = stack.pop() {
        let k = i * ny + j;
        if blocked[k] || outside[k] {
            continue;
        }
        outside[k] = true;
        if i > 0 {
            stack.push((i - 1, j));
        }
        if i + 1 < nx {
            stack.push((i + 1, j));
        }
        if j > 0 {
            stack.push((i, j - 1));
        }
        if j + 1 < ny {
            stack.push((i, j + 1));
        }
    }
    for (g, r) in gates.iter().enumerate() {
        let mut reached = false;
        for i in xi(r.x0)..xi(r.x1) {
            for j in yi(r.y0)..yi(r.y1) {
                if outside[i * ny + j] {
                    reached = true;
                }
            }
        }
        if !reached {
            out.insert(g);
        }
    }
    out
}

/// Contact centres along a box's long axis meet the spacing rule.
fn contacts_all_round(side: &Rect, contacts: &[Rect]) -> bool {
    let horizontal = side.w() >= side.h();
    let mut c: Vec<i32> = contacts
        .iter()
        .filter(|k| side.contains(k))
        .map(|k| if horizontal { k.cx() } else { k.cy() })
        .collect();
    c.sort();
    let (a, b) = if horizontal { (side.x0, side.x1) } else { (side.y0, side.y1) };
    match (c.first(), c.last()) {
        (Some(&f), Some(&l)) => {
            f - a <= MAX_END_BARE && b - l <= MAX_END_BARE && c.windows(2).all(|w| w[1] - w[0] <= MAX_CONTACT_GAP)
        }
        _ => false,
    }
}

fn um(nm: i32) -> f64 {
    nm as f64 / 1000.0
}

/// Gates of live rows without a gate in the next row above or below that
/// overlaps them in x: (gate, true when the one above is missing). `rows`
/// maps each row's vertical extent to its gates; rows are taken in the order
/// of their lower edge. The first and last rows are left to the rule that
/// they hold only dummies.
pub fn unsurrounded(
    rows: &BTreeMap<(i32, i32), Vec<usize>>,
    dummy: &BTreeSet<usize>,
    gates: &[Rect],
) -> Vec<(usize, bool)> {
    let order: Vec<&Vec<usize>> = rows.values().collect();
    let covered = |g: usize, row: &Vec<usize>| row.iter().any(|&h| gates[h].x0 < gates[g].x1 && gates[g].x0 < gates[h].x1);
    let mut out = Vec::new();
    for i in 1..order.len().saturating_sub(1) {
        if order[i].iter().all(|g| dummy.contains(g)) {
            continue;
        }
        for &g in order[i] {
            if !covered(g, order[i + 1]) {
                out.push((g, true));
            }
            if !covered(g, order[i - 1]) {
                out.push((g, false));
            }
        }
    }
    out
}

/// All problems found in one flattened cell; empty when it is clean.
pub fn check_shapes(cell: &str, shapes: &[(Layer, Rect)]) -> Result<(usize, Vec<String>)> {
    let of = |l: Layer| -> Vec<Rect> { shapes.iter().filter(|(k, _)| *k == l).map(|(_, r)| *r).collect() };
    let (poly, diff, tap) = (of(geom::POLY), of(geom::DIFF), of(geom::TAP));
    let (li, m1, m2) = (of(geom::LI), of(geom::MET1), of(geom::MET2));
    let (licon, mcon, via1) = (of(geom::LICON), of(geom::MCON), of(geom::VIA1));
    let mut gates: Vec<(Rect, usize, usize)> = Vec::new(); // (gate, poly index, diff index)
    for (pi, p) in poly.iter().enumerate() {
        for (di, d) in diff.iter().enumerate() {
            if let Some(g) = p.intersect(d) {
                gates.push((g, pi, di));
            }
        }
    }
    if gates.is_empty() {
        bail!("{cell}: no transistor gate (poly over diffusion) in the layout");
    }
    let gate_rects: Vec<Rect> = gates.iter().map(|g| g.0).collect();
    // conductors: poly, diffusion pieces, tap, li1, met1, met2
    let mut pieces: Vec<(usize, Rect)> = Vec::new(); // (diff index, piece)
    for (di, d) in diff.iter().enumerate() {
        let mut parts = vec![*d];
        for p in &poly {
            parts = parts.iter().flat_map(|r| r.minus(p)).collect();
        }
        pieces.extend(parts.into_iter().map(|r| (di, r)));
    }
    let mut nodes: Vec<(u8, Rect)> = Vec::new();
    for r in &poly {
        nodes.push((0, *r));
    }
    let piece0 = nodes.len();
    for (_, r) in &pieces {
        nodes.push((1, *r));
    }
    let tap0 = nodes.len();
    for r in &tap {
        nodes.push((2, *r));
    }
    for r in &li {
        nodes.push((3, *r));
    }
    for r in &m1 {
        nodes.push((4, *r));
    }
    for r in &m2 {
        nodes.push((5, *r));
    }
    let mut dsu = Dsu::new(nodes.len());
    for layer in 0u8..6 {
        let idx: Vec<usize> = (0..nodes.len()).filter(|&i| nodes[i].0 == layer).collect();
        let rs: Vec<Rect> = idx.iter().map(|&i| nodes[i].1).collect();
        // a diffusion piece joins only the pieces of the same uncut region:
        // pieces of different gates' sides never touch across a gate
        for (a, b) in meeting_pairs(&rs, true) {
            dsu.join(idx[a], idx[b]);
        }
    }
    let all: Vec<Rect> = nodes.iter().map(|n| n.1).collect();
    let by_layer = |layer: u8| -> Vec<usize> { (0..nodes.len()).filter(|&i| nodes[i].0 == layer).collect() };
    let join_through = |dsu: &mut Dsu, cuts: &[Rect], lower: &[u8], upper: u8| {
        let up = by_layer(upper);
        let low: Vec<usize> = lower.iter().flat_map(|l| by_layer(*l)).collect();
        for c in cuts {
            let u: Vec<usize> = up.iter().copied().filter(|&i| all[i].overlaps(c)).collect();
            let d: Vec<usize> = low.iter().copied().filter(|&i| all[i].overlaps(c)).collect();
            let mut touched = u.clone();
            touched.extend(d);
            for w in touched.windows(2) {
                dsu.join(w[0], w[1]);
            }
        }
    };
    join_through(&mut dsu, &licon, &[0, 1, 2], 3);
    join_through(&mut dsu, &mcon, &[3], 4);
    join_through(&mut dsu, &via1, &[4], 5);

    // rings: tap components
    let mut td = Dsu::new(tap.len());
    for (a, b) in meeting_pairs(&tap, true) {
        td.join(a, b);
    }
    let mut rings: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..tap.len() {
        rings.entry(td.find(i)).or_default().push(i);
    }
    let mut problems = Vec::new();
    let mut in_array: BTreeSet<usize> = BTreeSet::new();
    let mut arrays = 0;
    for members in rings.values() {
        let walls: Vec<Rect> = members.iter().map(|&i| tap[i]).collect();
        let inside = enclosed(&walls, &gate_rects);
        if inside.is_empty() {
            continue;
        }
        let at = geom::bbox(walls.iter()).expect("ring");
        let name = format!("array in the ring at ({:.2}, {:.2}) um", um(at.x0), um(at.y0));
        let ring_li: Vec<Rect> = li.iter().copied().filter(|r| walls.iter().any(|w| w.overlaps(r))).collect();
        let ring_m1: Vec<Rect> = m1.iter().copied().filter(|r| walls.iter().any(|w| w.overlaps(r))).collect();
        let mut closed = true;
        for (what, layer) in [("li1", &ring_li), ("met1", &ring_m1)] {
            if enclosed(layer, &gate_rects) != inside {
                problems.push(format!("{cell}: {name}: its guard ring's {what} is not closed around its gates"));
                closed = false;
            }
        }
        for w in &walls {
            if !contacts_all_round(w, &licon) {
                problems.push(format!(
                    "{cell}: {name}: guard ring side at ({:.2}, {:.2}) um lacks licon all along",
                    um(w.x0),
                    um(w.y0)
                ));
                closed = false;
            }
        }
        for w in &walls {
            if !contacts_all_round(w, &mcon) {
                problems.push(format!(
                    "{cell}: {name}: guard ring side at ({:.2}, {:.2}) um lacks mcon all along",
                    um(w.x0),
                    um(w.y0)
                ));
                closed = false;
            }
        }
        if !closed {
            continue;
        }
        arrays += 1;
        in_array.extend(inside.iter().copied());
        let rail = dsu.find(tap0 + members[0]);
        // terminals of each gate
        let is_dummy = |dsu: &mut Dsu, g: usize| -> bool {
            let (gr, pi, di) = gates[g];
            if dsu.find(pi) != rail {
                return false;
            }
            let sides: Vec<usize> = pieces
                .iter()
                .enumerate()
                .filter(|(_, (d, r))| *d == di && r.touches(&gr))
                .map(|(k, _)| piece0 + k)
                .collect();
            sides.len() >= 2 && sides.iter().all(|&k| dsu.find(k) == rail)
        };
        let mut rows: BTreeMap<(i32, i32), Vec<usize>> = BTreeMap::new();
        for &g in &inside {
            rows.entry((gates[g].0.y0, gates[g].0.y1)).or_default().push(g);
        }
        for row in rows.values_mut() {
            row.sort_by_key(|&g| gates[g].0.x0);
        }
        let keys: Vec<(i32, i32)> = rows.keys().copied().collect();
        let dummy: BTreeSet<usize> = inside.iter().copied().filter(|&g| is_dummy(&mut dsu, g)).collect();
        problems.extend(unsurrounded(&rows, &dummy, &gate_rects).into_iter().map(|(g, above)| {
            format!(
                "{cell}: {name}: the dummies do not surround the array: the gate at ({:.2}, {:.2}) um of a live row has no gate {} it",
                um(gate_rects[g].x0),
                um(gate_rects[g].y0),
                if above { "above" } else { "below" }
            )
        }));
        for (k, row) in &rows {
            let edge_row = Some(k) == keys.first() || Some(k) == keys.last();
            let ends = [row[0], *row.last().expect("row")];
            let mut bad = Vec::new();
            let check: Vec<usize> = if edge_row { row.clone() } else { ends.to_vec() };
            for g in check {
                if !is_dummy(&mut dsu, g) {
                    bad.push(g);
                }
            }
            if !bad.is_empty() {
                let g = gates[bad[0]].0;
                let what = if edge_row { "its top or bottom row is not all dummies" } else { "a row end lacks its dummy" };
                problems.push(format!(
                    "{cell}: {name}: {what} (gate at ({:.2}, {:.2}) um is a live device)",
                    um(g.x0),
                    um(g.y0)
                ));
            }
        }
    }
    let loose: Vec<usize> = (0..gates.len()).filter(|g| !in_array.contains(g)).collect();
    if !loose.is_empty() {
        let bb = geom::bbox(loose.iter().map(|&g| &gates[g].0)).expect("gates");
        problems.push(format!(
            "{cell}: array of {} gates at ({:.2}, {:.2})..({:.2}, {:.2}) um: no closed guard ring around its gates",
            loose.len(),
            um(bb.x0),
            um(bb.y0),
            um(bb.x1),
            um(bb.y1)
        ));
    }
    Ok((arrays, problems))
}

/// The top structures: those no other structure references.
pub fn tops(lib: &GdsLibrary) -> Vec<String> {
    let mut refd = BTreeSet::new();
    for s in &lib.structs {
        for e in &s.elems {
            if let GdsElement::GdsStructRef(r) = e {
                refd.insert(r.name.clone());
            }
        }
    }
    lib.structs.iter().map(|s| s.name.clone()).filter(|n| !refd.contains(n)).collect()
}

/// Checks every top cell of a GDS file; Ok(lines) when clean.
pub fn check_file(path: &Path) -> Result<Vec<String>> {
    if !path.is_file() {
        bail!("{}: no such GDS file", path.display());
    }
    let lib = GdsLibrary::open(path).map_err(|e| anyhow::anyhow!("{}: cannot read the GDS: {e:?}", path.display()))?;
    let tops = tops(&lib);
    if tops.is_empty() {
        bail!("{}: no top structure", path.display());
    }
    let mut problems = Vec::new();
    let mut report = Vec::new();
    for t in &tops {
        let shapes = flatten(&lib, t).with_context(|| path.display().to_string())?;
        let (n, p) = check_shapes(t, &shapes)?;
        report.push(format!("{t}: {n} array(s), each in a closed guard ring with its dummies"));
        problems.extend(p);
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }
    Ok(report)
}
