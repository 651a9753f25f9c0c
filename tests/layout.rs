//! Layout tests without any GDS from Magic: each unit transistor is drawn in
//! code the way Magic's sky130 nfet/pfet generator draws it with botc 0, the
//! real spec's arrays are tiled from these units, and the layout check is run
//! on the flattened cells, clean and doctored.

use ditsize::circuit::ARRAYS;
use ditsize::layout::geom::{self, Layer, Rect};
use ditsize::layout::tiler::{self, CellLayout};
use ditsize::layout::units::{self, UnitGeom};
use ditsize::layout::{check, compact, gds, placement, ring, route};
use ditsize::spec::{self, Flavour, Spec};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

mod common;
use common::real_spec;

/// Contact centres (170 nm squares, 340 nm pitch) centred on [a, b].
fn contact_centres(a: i32, b: i32) -> Vec<i32> {
    let n = ((b - a - 200) / 340 + 1).max(1);
    let span = (n - 1) * 340;
    let c = (a + b) / 2;
    (0..n).map(|i| c - span / 2 + i * 340).collect()
}

/// A unit as Magic's sky130 generator draws it with nf = 1 and botc 0, in
/// nm: W (diffusion height) by L (gate length, along x). For W = 2 um,
/// L = 4 um this gives Magic's boxes: diff (-2290,-1155;2290,845), poly
/// (-2000,-1285;2000,1285), met1 source (-2260,-1155;-2030,845), drain
/// (2030,-1155;2260,845), gate met1 (-1980,1005;1980,1235), li1 gate strip
/// (-2000,1035;2000,1205), li1 source/drain (-2230,-1175;-2060,865).
fn magic_unit(flavour: Flavour, w: i32, l: i32) -> Vec<(Layer, Rect)> {
    let oy = -155; // Magic's origin is not the diffusion's centre
    let hl = l / 2;
    let hh = hl.max(165); // a gate under 0.33 um gets a wider poly head for its contact
    let (b, t) = (-w / 2 + oy, w / 2 + oy); // diffusion bottom and top
    let mut v = vec![
        (geom::DIFF, Rect::new(-(hl + 290), b, hl + 290, t)),
        (geom::POLY, Rect::new(-hl, b - 130, hl, t + 110)),
        (geom::POLY, Rect::new(-hh, t + 110, hh, t + 440)),
        (geom::LI, Rect::new(-hh, t + 190, hh, t + 360)),
        (geom::MET1, Rect::new(-(hh - 20), t + 160, hh - 20, t + 390)),
    ];
    for sx in [-1, 1] {
        // source (left) and drain (right) strips
        v.push((geom::LI, Rect::new(sx * (hl + 230), b - 20, sx * (hl + 60), t + 20)));
        v.push((geom::MET1, Rect::new(sx * (hl + 260), b, sx * (hl + 30), t)));
        let cx = sx * (hl + 145);
        for cy in contact_centres(b, t) {
            v.push((geom::LICON, Rect::centred(cx, cy, 170, 170)));
            v.push((geom::MCON, Rect::centred(cx, cy, 170, 170)));
        }
    }
    // gate contacts: licon poly to li1, mcon li1 to met1
    for cx in contact_centres(-hh, hh) {
        v.push((geom::LICON, Rect::centred(cx, t + 275, 170, 170)));
        v.push((geom::MCON, Rect::centred(cx, t + 275, 170, 170)));
    }
    let diff = v[0].1;
    match flavour {
        Flavour::Nfet => v.push((geom::NSDM, diff.grow(125))),
        Flavour::Pfet => {
            v.push((geom::PSDM, diff.grow(125)));
            v.push((geom::NWELL, diff.grow(180)));
        }
    }
    v
}

fn um(x: f64) -> i32 {
    (x * 1000.0).round() as i32
}

/// Every unit of the spec, drawn by `magic_unit` and classified.
fn synthetic_units(spec: &Spec) -> BTreeMap<String, UnitGeom> {
    spec.units
        .iter()
        .map(|(name, u)| {
            let g = units::classify(name, magic_unit(u.flavour, um(u.w_um), um(u.l_um)))
                .unwrap_or_else(|e| panic!("the synthetic unit {name} classifies: {e:#}"));
            (name.clone(), g)
        })
        .collect()
}

/// A spec kept in tests/cases/ (so that its sizing does not move with the
/// real spec's).
fn case_spec(case: &str) -> Spec {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(case);
    spec::load(&p).expect("the case spec parses")
}

fn tile_spec(s: &Spec, k: usize) -> CellLayout {
    tiler::tile(s, &ARRAYS[k], &synthetic_units(s)).unwrap_or_else(|e| panic!("{}: {e:#}", ARRAYS[k].cell(&s.name)))
}

/// Array k of the real spec, tiled from the synthetic units.
fn tile(k: usize) -> CellLayout {
    tile_spec(&real_spec(), k)
}

/// The cell's own shapes and every placed unit's shapes moved to (x, y).
fn flatten(cell: &CellLayout) -> Vec<(Layer, Rect)> {
    let mut v = cell.shapes.clone();
    for p in &cell.placed {
        for (l, r) in &cell.units[&p.unit].shapes {
            v.push((*l, r.shift(p.x, p.y)));
        }
    }
    v
}

fn check(cell: &str, shapes: &[(Layer, Rect)]) -> (usize, Vec<String>) {
    check::check_shapes(cell, shapes).unwrap_or_else(|e| panic!("{cell}: the check did not run: {e:#}"))
}

fn assert_clean(cell: &str, shapes: &[(Layer, Rect)]) {
    let (n, p) = check(cell, shapes);
    assert!(p.is_empty(), "{cell}: {}", p.join("\n"));
    assert_eq!(n, arrays_in(cell), "{cell}: one array a group of its devices");
}

/// Guard-ringed arrays a cell holds: one a group of the circuit's array of
/// that name (the start-up cell has an n-well group and a p+ group), one for
/// a cell written by a test.
fn arrays_in(cell: &str) -> usize {
    ARRAYS.iter().find(|a| cell.strip_suffix(a.part).is_some_and(|b| b.ends_with('_'))).map_or(1, |a| a.groups.len())
}

/// Problems of a doctored cell; at least one, each naming the cell.
fn problems(cell: &str, shapes: &[(Layer, Rect)]) -> Vec<String> {
    let (_, p) = check(cell, shapes);
    assert!(!p.is_empty(), "{cell}: the doctored cell passed");
    for m in &p {
        assert!(m.starts_with(&format!("{cell}: ")), "the message does not name the cell: {m}");
    }
    p
}

fn has(p: &[String], what: &str) -> bool {
    p.iter().any(|m| m.contains(what))
}

/// The guard ring's outer box: the bounding box of every tap box.
fn ring_outer(shapes: &[(Layer, Rect)]) -> Rect {
    geom::bbox(shapes.iter().filter(|(l, _)| *l == geom::TAP).map(|(_, r)| r)).expect("tap")
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Side {
    Bottom,
    Top,
    Left,
    Right,
}

const SIDES: [Side; 4] = [Side::Bottom, Side::Top, Side::Left, Side::Right];

/// The ring side as drawn: a box of `layer` along that edge of the ring.
fn is_side(r: &Rect, outer: &Rect, side: Side) -> bool {
    let w = ring::RING_W;
    match side {
        Side::Bottom => r.y0 == outer.y0 && r.h() == w && r.w() == outer.w(),
        Side::Top => r.y1 == outer.y1 && r.h() == w && r.w() == outer.w(),
        Side::Left => r.x0 == outer.x0 && r.w() == w && r.h() == outer.h(),
        Side::Right => r.x1 == outer.x1 && r.w() == w && r.h() == outer.h(),
    }
}

fn side_box(shapes: &[(Layer, Rect)], layer: Layer, side: Side) -> Rect {
    let outer = ring_outer(shapes);
    let hits: Vec<Rect> =
        shapes.iter().filter(|(l, r)| *l == layer && is_side(r, &outer, side)).map(|(_, r)| *r).collect();
    assert_eq!(hits.len(), 1, "one {layer:?} box on the ring's {side:?} side");
    hits[0]
}

/// Removes the ring side's box of `layer`.
fn without_side(shapes: &[(Layer, Rect)], layer: Layer, side: Side) -> Vec<(Layer, Rect)> {
    let b = side_box(shapes, layer, side);
    shapes.iter().copied().filter(|s| *s != (layer, b)).collect()
}

/// Cuts a gap `gap` nm wide across the middle of a ring side's box of `layer`.
fn with_gap(shapes: &[(Layer, Rect)], layer: Layer, side: Side, gap: i32) -> Vec<(Layer, Rect)> {
    let b = side_box(shapes, layer, side);
    let mut v: Vec<(Layer, Rect)> = shapes.iter().copied().filter(|s| *s != (layer, b)).collect();
    let cut = if b.w() >= b.h() {
        Rect::new(b.cx() - gap / 2, b.y0 - 1, b.cx() - gap / 2 + gap, b.y1 + 1)
    } else {
        Rect::new(b.x0 - 1, b.cy() - gap / 2, b.x1 + 1, b.cy() - gap / 2 + gap)
    };
    if gap == 0 {
        // two boxes that share an edge
        let (p, q) = if b.w() >= b.h() {
            (Rect::new(b.x0, b.y0, b.cx(), b.y1), Rect::new(b.cx(), b.y0, b.x1, b.y1))
        } else {
            (Rect::new(b.x0, b.y0, b.x1, b.cy()), Rect::new(b.x0, b.cy(), b.x1, b.y1))
        };
        v.push((layer, p));
        v.push((layer, q));
    } else {
        for r in b.minus(&cut) {
            v.push((layer, r));
        }
    }
    v
}

#[test]
fn synthetic_unit_classifies_like_magic_draws_it() {
    let g = units::classify("nm", magic_unit(Flavour::Nfet, 2000, 4000)).expect("classify");
    // moved so that the diffusion's centre is the origin (Magic's is at y = -155)
    assert_eq!(g.diff, Rect::new(-2290, -1000, 2290, 1000));
    assert_eq!(g.s, Rect::new(-2260, -1000, -2030, 1000));
    assert_eq!(g.d, Rect::new(2030, -1000, 2260, 1000));
    assert_eq!(g.g, Rect::new(-1980, 1160, 1980, 1390));
}

#[test]
fn classify_finds_source_and_drain_in_either_order() {
    let mut shapes = magic_unit(Flavour::Nfet, 2000, 4000);
    let a = units::classify("u", shapes.clone()).unwrap();
    shapes.reverse();
    let b = units::classify("u", shapes).unwrap();
    assert_eq!((a.s, a.d, a.g), (b.s, b.d, b.g));
    assert!(a.s.cx() < a.d.cx());
}

#[test]
fn classify_refuses_what_is_not_one_generated_unit() {
    let base = magic_unit(Flavour::Nfet, 2000, 4000);
    // two diffusions
    let mut two = base.clone();
    two.push((geom::DIFF, Rect::new(5000, 0, 6000, 1000)));
    assert!(units::classify("u", two).is_err());
    // no diffusion
    let none: Vec<_> = base.iter().copied().filter(|(l, _)| *l != geom::DIFF).collect();
    assert!(units::classify("u", none).is_err());
    // a third vertical met1 strip
    let mut three = base.clone();
    three.push((geom::MET1, Rect::new(0, -1000, 230, 0)));
    assert!(units::classify("u", three).is_err());
    // no gate strip
    let nogate: Vec<_> = base.iter().copied().filter(|(l, r)| !(*l == geom::MET1 && r.w() > r.h())).collect();
    assert!(units::classify("u", nogate).is_err());
    // an empty unit
    assert!(units::classify("u", vec![]).is_err());
}

#[test]
fn classify_gate_strip_must_lie_above_the_diffusion() {
    // diffusion top at 845 in Magic's coordinates; the gate strip is moved so
    // that its bottom is exactly at the diffusion top (refused) and 5 nm above
    // it (accepted)
    let at = |y0: i32| -> Vec<(Layer, Rect)> {
        magic_unit(Flavour::Nfet, 2000, 4000)
            .into_iter()
            .map(|(l, r)| if l == geom::MET1 && r.w() > r.h() { (l, Rect::new(r.x0, y0, r.x1, y0 + 230)) } else { (l, r) })
            .collect()
    };
    assert!(units::classify("u", at(845)).is_err(), "a gate strip level with the diffusion top");
    assert!(units::classify("u", at(850)).is_ok(), "a gate strip 5 nm above the diffusion");
}

#[test]
fn classify_counts_a_square_met1_as_the_gate_strip() {
    // a square met1 box is horizontal for classify: with a square gate strip
    // the unit still has two vertical strips and one horizontal
    let sq: Vec<(Layer, Rect)> = magic_unit(Flavour::Nfet, 2000, 4000)
        .into_iter()
        .map(|(l, r)| if l == geom::MET1 && r.w() > r.h() { (l, Rect::new(-115, r.y0, 115, r.y1)) } else { (l, r) })
        .collect();
    let g = units::classify("u", sq).expect("classify");
    assert_eq!(g.g.w(), g.g.h());
}

#[test]
fn clean_arrays_pass() {
    for (k, a) in ARRAYS.iter().enumerate() {
        let cell = tile(k);
        assert_eq!(cell.cell, a.cell("iref100n"));
        assert_clean(&cell.cell, &flatten(&cell));
    }
}

#[test]
fn clean_array_passes_with_its_shapes_in_reverse_order() {
    let cell = tile(2);
    let mut shapes = flatten(&cell);
    shapes.reverse();
    assert_clean(&cell.cell, &shapes);
}

#[test]
fn a_missing_ring_side_fails() {
    let cell = tile(0);
    let shapes = flatten(&cell);
    for side in SIDES {
        let p = problems(&cell.cell, &without_side(&shapes, geom::TAP, side));
        assert!(has(&p, "no closed guard ring around its gates"), "{side:?}: {p:?}");
    }
}

#[test]
fn a_gap_in_the_ring_tap_fails() {
    let cell = tile(1);
    let shapes = flatten(&cell);
    for side in SIDES {
        // 5 nm, one grid step, is just past touching
        let p = problems(&cell.cell, &with_gap(&shapes, geom::TAP, side, 5));
        assert!(has(&p, "no closed guard ring around its gates"), "{side:?}: {p:?}");
    }
}

#[test]
fn a_ring_side_in_two_abutting_boxes_passes() {
    let cell = tile(1);
    let shapes = flatten(&cell);
    for side in SIDES {
        assert_clean(&cell.cell, &with_gap(&shapes, geom::TAP, side, 0));
    }
}

#[test]
fn a_gap_in_the_ring_li1_or_met1_fails() {
    let cell = tile(2);
    let shapes = flatten(&cell);
    for (layer, what) in [(geom::LI, "li1"), (geom::MET1, "met1")] {
        // not the left side: the dummy-row bars, the rail's vias and the tap
        // strips between rows overlap it there and may bridge a cut
        for side in [Side::Bottom, Side::Top, Side::Right] {
            let p = problems(&cell.cell, &with_gap(&shapes, layer, side, 5));
            let want = format!("its guard ring's {what} is not closed around its gates");
            assert!(has(&p, &want), "{what} {side:?}: {p:?}");
        }
    }
}

fn contacts_in(shapes: &[(Layer, Rect)], layer: Layer, side: &Rect) -> Vec<Rect> {
    let mut v: Vec<Rect> = shapes.iter().filter(|(l, r)| *l == layer && side.contains(r)).map(|(_, r)| *r).collect();
    v.sort();
    v
}

#[test]
fn a_ring_side_without_licon_or_mcon_fails() {
    let cell = tile(0);
    let shapes = flatten(&cell);
    for (layer, what) in [(geom::LICON, "licon"), (geom::MCON, "mcon")] {
        for side in SIDES {
            let b = side_box(&shapes, geom::TAP, side);
            let gone = contacts_in(&shapes, layer, &b);
            assert!(!gone.is_empty());
            let v: Vec<(Layer, Rect)> =
                shapes.iter().copied().filter(|(l, r)| !(*l == layer && gone.contains(r))).collect();
            let p = problems(&cell.cell, &v);
            assert!(has(&p, &format!("lacks {what} all along")), "{what} {side:?}: {p:?}");
        }
    }
}

/// The ring's top side with its licons replaced by squares at `xs`.
fn top_licons_at(shapes: &[(Layer, Rect)], xs: &[i32]) -> Vec<(Layer, Rect)> {
    let b = side_box(shapes, geom::TAP, Side::Top);
    let gone = contacts_in(shapes, geom::LICON, &b);
    let mut v: Vec<(Layer, Rect)> =
        shapes.iter().copied().filter(|(l, r)| !(*l == geom::LICON && gone.contains(r))).collect();
    for &x in xs {
        v.push((geom::LICON, Rect::centred(x, b.cy(), 170, 170)));
    }
    v
}

/// Contact centres from a + first to b - last, at most `gap` apart, with
/// one gap exactly `gap`.
fn spaced(a: i32, b: i32, first: i32, last: i32, gap: i32) -> Vec<i32> {
    let mut xs = vec![a + first, a + first + gap];
    while *xs.last().unwrap() + gap < b - last {
        xs.push(xs.last().unwrap() + gap);
    }
    xs.push(b - last);
    xs
}

#[test]
fn ring_contact_spacing_at_and_just_past_its_limits() {
    let cell = tile(0);
    let shapes = flatten(&cell);
    let b = side_box(&shapes, geom::TAP, Side::Top);
    let (gap, bare) = (check::MAX_CONTACT_GAP, check::MAX_END_BARE);
    // at the limits: ends bare by exactly MAX_END_BARE, one gap of exactly MAX_CONTACT_GAP
    assert_clean(&cell.cell, &top_licons_at(&shapes, &spaced(b.x0, b.x1, bare, bare, gap)));
    // one gap 5 nm too wide
    let p = problems(&cell.cell, &top_licons_at(&shapes, &spaced(b.x0, b.x1, bare, bare, gap + 5)));
    assert!(has(&p, "lacks licon all along"), "{p:?}");
    // the left end bare 5 nm too long, then the right end
    let p = problems(&cell.cell, &top_licons_at(&shapes, &spaced(b.x0, b.x1, bare + 5, bare, gap)));
    assert!(has(&p, "lacks licon all along"), "{p:?}");
    let p = problems(&cell.cell, &top_licons_at(&shapes, &spaced(b.x0, b.x1, bare, bare + 5, gap)));
    assert!(has(&p, "lacks licon all along"), "{p:?}");
}

#[test]
fn one_missing_ring_contact_leaves_a_gap_at_the_limit() {
    // the tiler's pitch is half the largest gap: one lost contact still passes
    assert_eq!(2 * ring::CONTACT_PITCH, check::MAX_CONTACT_GAP);
    let cell = tile(0);
    let shapes = flatten(&cell);
    let b = side_box(&shapes, geom::TAP, Side::Left);
    let c = contacts_in(&shapes, geom::LICON, &b);
    let mid = c[c.len() / 2];
    let one: Vec<_> = shapes.iter().copied().filter(|s| *s != (geom::LICON, mid)).collect();
    assert_clean(&cell.cell, &one);
    let next = c[c.len() / 2 + 1];
    let two: Vec<_> = one.iter().copied().filter(|s| *s != (geom::LICON, next)).collect();
    let p = problems(&cell.cell, &two);
    assert!(has(&p, "lacks licon all along"), "{p:?}");
}

/// The y of each row of placed units that holds a device unit.
fn active_rows(cell: &CellLayout) -> Vec<i32> {
    let mut ys: Vec<i32> = cell.placed.iter().filter(|p| p.inst.is_some()).map(|p| p.y).collect();
    ys.sort();
    ys.dedup();
    ys
}

/// The cell without the placed unit at index i (its routing stays).
fn drop_placed(cell: &CellLayout, drop: &[usize]) -> Vec<(Layer, Rect)> {
    let mut c = cell.clone();
    let mut keep = Vec::new();
    for (i, p) in cell.placed.iter().enumerate() {
        if !drop.contains(&i) {
            keep.push(p.clone());
        }
    }
    c.placed = keep;
    flatten(&c)
}

/// Drops each end dummy of each live row in turn: the check fails when a
/// live unit becomes the row's end. When the next slot is a dummy too (a
/// filler dummy of the fold), the row end still is a dummy; the cell then
/// fails only if a live row sits next to the row, whose end gate has lost its
/// neighbour (the dummies no longer surround the array), and passes otherwise.
fn end_dummies(cell: &CellLayout) -> usize {
    let mut failed = 0;
    let mut all_ys: Vec<i32> = cell.placed.iter().map(|p| p.y).collect();
    all_ys.sort();
    all_ys.dedup();
    let live = active_rows(cell);
    for y in active_rows(cell) {
        let at = all_ys.binary_search(&y).expect("row");
        let live_neighbour = [at.checked_sub(1), Some(at + 1)]
            .iter()
            .flatten()
            .filter_map(|&i| all_ys.get(i))
            .any(|n| live.contains(n));
        let mut row: Vec<usize> = (0..cell.placed.len()).filter(|&i| cell.placed[i].y == y).collect();
        row.sort_by_key(|&i| cell.placed[i].x);
        let n = row.len();
        // left end, then right end
        for (end, next) in [(row[0], row[1]), (row[n - 1], row[n - 2])] {
            assert!(cell.placed[end].inst.is_none(), "{}: row y={y} ends in a dummy", cell.cell);
            let shapes = drop_placed(cell, &[end]);
            if cell.placed[next].inst.is_some() {
                let p = problems(&cell.cell, &shapes);
                assert!(has(&p, "a row end lacks its dummy"), "{} row y={y}: {p:?}", cell.cell);
                failed += 1;
            } else if live_neighbour {
                let p = problems(&cell.cell, &shapes);
                assert!(has(&p, "the dummies do not surround the array"), "{} row y={y}: {p:?}", cell.cell);
                assert!(!has(&p, "a row end lacks its dummy"), "{} row y={y}: {p:?}", cell.cell);
            } else {
                assert_clean(&cell.cell, &shapes);
            }
        }
    }
    failed
}

#[test]
fn a_missing_end_dummy_fails() {
    let mut failed = 0;
    for k in 0..ARRAYS.len() {
        failed += end_dummies(&tile(k));
    }
    assert!(failed > 0, "no end dummy was removed next to a live unit");
}

#[test]
fn a_missing_end_dummy_fails_first_sizing() {
    // this sizing folds 9 nr units into two rows of five with a filler dummy
    let s = case_spec("layout_first_sizing.toml");
    for k in 0..ARRAYS.len() {
        end_dummies(&tile_spec(&s, k));
    }
}

#[test]
fn a_missing_dummy_row_fails() {
    let cell = tile(1);
    let ys: Vec<i32> = cell.placed.iter().map(|p| p.y).collect();
    let (lo, hi) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
    for y in [hi, lo] {
        let row: Vec<usize> = (0..cell.placed.len()).filter(|&i| cell.placed[i].y == y).collect();
        assert!(row.iter().all(|&i| cell.placed[i].inst.is_none()), "the top and bottom rows are dummies");
        let p = problems(&cell.cell, &drop_placed(&cell, &row));
        assert!(has(&p, "its top or bottom row is not all dummies"), "row y={y}: {p:?}");
    }
}

#[test]
fn a_live_unit_outside_the_ring_fails() {
    let cell = tile(1);
    let mut shapes = flatten(&cell);
    let outer = ring_outer(&shapes);
    let g = cell.units.values().next().expect("a unit");
    for (l, r) in &g.shapes {
        shapes.push((*l, r.shift(outer.x1 + 5000, outer.cy())));
    }
    let p = problems(&cell.cell, &shapes);
    assert!(has(&p, "array of 1 gates"), "{p:?}");
    assert!(has(&p, "no closed guard ring around its gates"), "{p:?}");
}

#[test]
fn a_layout_without_gates_cannot_be_checked() {
    assert!(check::check_shapes("empty", &[]).is_err());
    let cell = tile(0);
    let no_poly: Vec<_> = flatten(&cell).into_iter().filter(|(l, _)| *l != geom::POLY).collect();
    assert!(check::check_shapes(&cell.cell, &no_poly).is_err());
}

/// A folder of its own under the system's temporary folder.
fn temp_dir(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("ditsize-test-{}-{tag}", std::process::id()));
    std::fs::create_dir_all(&d).expect("temp dir");
    d
}

#[test]
fn check_file_passes_a_written_clean_cell() {
    let dir = temp_dir("clean");
    for k in 0..ARRAYS.len() {
        let cell = tile(k);
        let p = dir.join(format!("{}.gds", cell.cell));
        std::fs::write(&p, gds::to_bytes(&cell).unwrap()).unwrap();
        let lines = check::check_file(&p).unwrap_or_else(|e| panic!("{}: {e:#}", cell.cell));
        assert_eq!(lines.len(), 1, "{lines:?}");
        let want = format!("{}: {} array(s)", cell.cell, arrays_in(&cell.cell));
        assert!(lines[0].starts_with(&want), "{lines:?}");
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_file_fails_a_written_cell_without_a_ring_side() {
    let dir = temp_dir("open");
    let mut cell = tile(2);
    let b = side_box(&cell.shapes, geom::TAP, Side::Right);
    cell.shapes.retain(|s| *s != (geom::TAP, b));
    let p = dir.join("open.gds");
    std::fs::write(&p, gds::to_bytes(&cell).unwrap()).unwrap();
    let e = check::check_file(&p).expect_err("an open ring must fail");
    let msg = format!("{e:#}");
    assert!(msg.contains("iref100n_sc") && msg.contains("no closed guard ring"), "{msg}");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_file_fails_a_missing_file() {
    let dir = temp_dir("missing");
    let p = dir.join("no_such.gds");
    let e = check::check_file(&p).expect_err("a missing GDS must fail");
    assert!(format!("{e:#}").contains("no_such.gds"), "{e:#}");
    std::fs::remove_dir_all(&dir).ok();
}

/// Bytes from a fixed linear congruential generator.
fn noise(n: usize, mut seed: u64) -> Vec<u8> {
    (0..n)
        .map(|_| {
            seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            (seed >> 33) as u8
        })
        .collect()
}

#[test]
fn check_file_fails_a_garbled_file() {
    let dir = temp_dir("garbled");
    let p = dir.join("noise.gds");
    for seed in [1u64, 2, 3] {
        std::fs::write(&p, noise(4096, seed)).unwrap();
        assert!(check::check_file(&p).is_err(), "random bytes (seed {seed}) must fail");
    }
    std::fs::write(&p, b"").unwrap();
    assert!(check::check_file(&p).is_err(), "an empty file must fail");
    // a real GDS cut in half
    let bytes = gds::to_bytes(&tile(0)).unwrap();
    std::fs::write(&p, &bytes[..bytes.len() / 2]).unwrap();
    assert!(check::check_file(&p).is_err(), "a truncated GDS must fail");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn gds_is_deterministic() {
    for k in 0..ARRAYS.len() {
        let a = tile(k);
        let b1 = gds::to_bytes(&a).unwrap();
        let b2 = gds::to_bytes(&a).unwrap();
        assert!(b1 == b2, "{}: the same tile written twice differs", a.cell);
        // and a second tiling of the same spec gives the same bytes
        let b3 = gds::to_bytes(&tile(k)).unwrap();
        assert!(b1 == b3, "{}: two tilings of the same spec differ", a.cell);
    }
}

/// Per unit kind of an array: each device's centroid against the centre of
/// the kind's units. Units of different kinds sit in different row groups,
/// so only devices of one kind share a centroid.
fn centroid_offsets(cell: &CellLayout) -> Vec<(String, String, usize, f64, f64, f64, f64)> {
    let mut out = Vec::new();
    let kinds: std::collections::BTreeSet<&String> = cell.placed.iter().map(|p| &p.unit).collect();
    for kind in kinds {
        let all: Vec<&tiler::Placed> = cell.placed.iter().filter(|p| &p.unit == kind).collect();
        let live: Vec<&tiler::Placed> = all.iter().copied().filter(|p| p.inst.is_some()).collect();
        // the centre: midway between the outermost live columns and rows
        let xs: Vec<i32> = live.iter().map(|p| p.x).collect();
        let ys: Vec<i32> = live.iter().map(|p| p.y).collect();
        let cx = (*xs.iter().min().unwrap() as f64 + *xs.iter().max().unwrap() as f64) / 2.0;
        let cy = (*ys.iter().min().unwrap() as f64 + *ys.iter().max().unwrap() as f64) / 2.0;
        // unit pitches: along a row, and between live rows
        let px = (cell.units[kind].bbox.w() + placement::GAP_X) as f64;
        let mut rows = ys.clone();
        rows.sort();
        rows.dedup();
        let py = if rows.len() > 1 { (rows[1] - rows[0]) as f64 } else { f64::INFINITY };
        let mut devs: BTreeMap<&str, Vec<&tiler::Placed>> = BTreeMap::new();
        for p in &live {
            devs.entry(p.inst.as_ref().unwrap().device).or_default().push(p);
        }
        for (d, ps) in devs {
            let n = ps.len() as f64;
            let mx = ps.iter().map(|p| p.x as f64).sum::<f64>() / n;
            let my = ps.iter().map(|p| p.y as f64).sum::<f64>() / n;
            out.push((kind.clone(), d.to_string(), ps.len(), mx - cx, my - cy, px, py));
        }
    }
    out
}

fn assert_common_centroid(cell: &CellLayout) {
    let mut bad = Vec::new();
    for (kind, dev, n, dx, dy, px, py) in centroid_offsets(&cell) {
        if n % 2 == 0 {
            if dx.abs() > 0.5 || dy.abs() > 0.5 {
                bad.push(format!("{kind}/{dev} ({n} units): centroid off by ({dx:.0}, {dy:.0}) nm"));
            }
        } else {
            // an odd count cannot be point-symmetric: allow up to one unit pitch
            eprintln!(
                "{}: {kind}/{dev} has {n} units (odd): centroid off by ({dx:.0}, {dy:.0}) nm; pitch {px} x {py} nm",
                cell.cell
            );
            if dx.abs() > px || dy.abs() > py {
                bad.push(format!(
                    "{kind}/{dev} ({n} units, odd): centroid off by ({dx:.0}, {dy:.0}) nm, more than one unit pitch \
                     ({px} x {py} nm)"
                ));
            }
        }
    }
    assert!(bad.is_empty(), "{}:\n{}", cell.cell, bad.join("\n"));
}

#[test]
fn common_centroid_pmir() {
    assert_common_centroid(&tile(0));
}

// Regression test: the live rows of one unit kind must sit at one pitch
// (each row takes the channel heights of its kind's fullest row), else a
// pattern point-symmetric in rows and columns is not point-symmetric in the
// plane (before the fix, iref100n_ptat's nu rows were 11.01 and 12.21 um
// apart and MN2, MN4 missed the centre by 300 and 150 nm in y).
#[test]
fn common_centroid_ptat() {
    assert_common_centroid(&tile(1));
}

#[test]
fn common_centroid_sc() {
    assert_common_centroid(&tile(2));
}

#[test]
fn common_centroid_pmir_first_sizing() {
    assert_common_centroid(&tile_spec(&case_spec("layout_first_sizing.toml"), 0));
}

// Regression test: the odd-count units in the palindrome's middle must land
// in the middle of the centre row, not at a row end (before the fix, with
// this sizing, nm: MN3 1, MN4 8, MNO 1 in two rows of five, MN3 sat next to
// an end dummy, two unit pitches from MN4's centroid).
#[test]
fn common_centroid_ptat_first_sizing() {
    assert_common_centroid(&tile_spec(&case_spec("layout_first_sizing.toml"), 1));
}

#[test]
fn common_centroid_sc_first_sizing() {
    assert_common_centroid(&tile_spec(&case_spec("layout_first_sizing.toml"), 2));
}

#[test]
fn every_device_unit_is_placed_once() {
    let s = real_spec();
    for k in 0..ARRAYS.len() {
        let cell = tile(k);
        let mut names: Vec<String> =
            cell.placed.iter().filter_map(|p| p.inst.as_ref().map(|i| i.name.clone())).collect();
        names.sort();
        let mut want: Vec<String> = ARRAYS[k]
            .devices()
            .flat_map(|d| ditsize::circuit::units_of(&s, d).into_iter().map(|u| u.name))
            .collect();
        want.sort();
        assert_eq!(names, want, "{}", cell.cell);
    }
}


#[test]
fn track_levels_at_and_just_past_the_pitch_in_either_order() {
    let tp = route::TP;
    let iv = |gap: i32| vec![("a".to_string(), 0, 1000), ("b".to_string(), 1000 + gap, 3000)];
    for (gap, levels) in [(tp, 1), (tp - 1, 2)] {
        let mut v = iv(gap);
        assert_eq!(route::assign_levels(&v).1, levels, "gap {gap}");
        v.reverse();
        let (lv, n) = route::assign_levels(&v);
        assert_eq!(n, levels, "gap {gap}, reversed input");
        assert_eq!(lv["a"] == lv["b"], levels == 1);
    }
}

// ---- a hole in a dummy row (design review D5: the dummies must surround the array) ----

/// Placed units of the row at y, left to right.
fn row_at(cell: &CellLayout, y: i32) -> Vec<usize> {
    let mut row: Vec<usize> = (0..cell.placed.len()).filter(|&i| cell.placed[i].y == y).collect();
    row.sort_by_key(|&i| cell.placed[i].x);
    row
}

/// The y of every row that holds only dummies.
fn dummy_rows(cell: &CellLayout) -> Vec<i32> {
    let mut ys: Vec<i32> = cell.placed.iter().map(|p| p.y).collect();
    ys.sort();
    ys.dedup();
    ys.into_iter().filter(|&y| row_at(cell, y).iter().all(|&i| cell.placed[i].inst.is_none())).collect()
}

const HOLE_CASES: [(&str, bool); 2] = [("dummy_row_hole_top.gds", true), ("dummy_row_hole_bottom.gds", false)];

/// iref100n_ptat tiled from the synthetic units of tests/cases/layout_hole_cases.toml,
/// with the middle unit of its top (or bottom) dummy row taken out.
fn hole_case_cell(top: bool) -> CellLayout {
    let cell = tile_spec(&case_spec("layout_hole_cases.toml"), 1);
    let ys = dummy_rows(&cell);
    let y = if top { *ys.last().unwrap() } else { ys[0] };
    let row = row_at(&cell, y);
    let mid = row[row.len() / 2];
    let mut c = cell.clone();
    c.placed = cell.placed.iter().enumerate().filter(|(i, _)| *i != mid).map(|(_, p)| p.clone()).collect();
    c
}

#[test]
fn a_hole_in_the_top_or_bottom_dummy_row_fails() {
    // the GDS of the fixed cases (tests/cases/layout_hole_cases.toml, one unit out of
    // the top dummy row, one out of the bottom row), written here and read back alone
    let dir = temp_dir("holes");
    for (file, top) in HOLE_CASES {
        let p = dir.join(file);
        std::fs::write(&p, gds::to_bytes(&hole_case_cell(top)).unwrap()).unwrap();
        let e = check::check_file(&p).expect_err("a dummy row with a hole must fail");
        let msg = format!("{e:#}");
        assert!(msg.contains("iref100n_ptat") && msg.contains("the dummies do not surround the array"), "{file}: {msg}");
        let side = if top { "has no gate above it" } else { "has no gate below it" };
        assert!(msg.contains(side), "{file}: {msg}");
        assert_eq!(msg.lines().count(), 1, "{file}: one gate lost its neighbour: {msg}");
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_hole_in_any_dummy_row_fails() {
    // every dummy row of every array (the sections of each unit kind have
    // their own), each unit in turn
    for k in 0..ARRAYS.len() {
        let cell = tile(k);
        for y in dummy_rows(&cell) {
            for i in row_at(&cell, y) {
                let p = problems(&cell.cell, &drop_placed(&cell, &[i]));
                assert!(has(&p, "the dummies do not surround the array"), "{} row y={y} unit {i}: {p:?}", cell.cell);
            }
        }
    }
}

/// Rows for `unsurrounded`: each row a list of (x0, x1, dummy), stacked at
/// 10 um pitch from y = 0, 2 um tall.
fn rows_of(spec: &[Vec<(i32, i32, bool)>]) -> (BTreeMap<(i32, i32), Vec<usize>>, BTreeSet<usize>, Vec<Rect>) {
    let mut rows = BTreeMap::new();
    let mut dummy = BTreeSet::new();
    let mut gates = Vec::new();
    for (r, row) in spec.iter().enumerate() {
        let y = r as i32 * 10_000;
        for &(x0, x1, d) in row {
            if d {
                dummy.insert(gates.len());
            }
            rows.entry((y, y + 2000)).or_insert_with(Vec::new).push(gates.len());
            gates.push(Rect::new(x0, y, x1, y + 2000));
        }
    }
    (rows, dummy, gates)
}

/// n gates of 1 um at 2 um pitch from x0; the first and last dummies unless all are.
fn row_of(x0: i32, n: usize, all_dummy: bool) -> Vec<(i32, i32, bool)> {
    (0..n).map(|i| (x0 + 2000 * i as i32, x0 + 2000 * i as i32 + 1000, all_dummy || i == 0 || i + 1 == n)).collect()
}

#[test]
fn a_dummy_row_as_wide_as_the_live_row_passes_and_one_unit_narrower_fails() {
    let live = row_of(0, 6, false);
    let full = row_of(0, 6, true);
    let (rows, d, g) = rows_of(&[full.clone(), live.clone(), full.clone()]);
    assert!(check::unsurrounded(&rows, &d, &g).is_empty());
    // one unit narrower, at each end of the bottom row, then of the top row
    let short_right = row_of(0, 5, true);
    let short_left = row_of(2000, 5, true);
    for short in [&short_right, &short_left] {
        let (rows, d, g) = rows_of(&[short.clone(), live.clone(), full.clone()]);
        let out = check::unsurrounded(&rows, &d, &g);
        assert_eq!(out.len(), 1, "{out:?}");
        assert!(!out[0].1, "the gate misses its neighbour below: {out:?}");
        let (rows, d, g) = rows_of(&[full.clone(), live.clone(), short.clone()]);
        let out = check::unsurrounded(&rows, &d, &g);
        assert_eq!(out.len(), 1, "{out:?}");
        assert!(out[0].1, "the gate misses its neighbour above: {out:?}");
    }
}

#[test]
fn rows_of_unequal_width_in_both_orders() {
    // a wider dummy row next to a narrower live row passes, below or above it
    let live = row_of(4000, 3, false);
    let wide = row_of(0, 7, true);
    let (rows, d, g) = rows_of(&[wide.clone(), live.clone(), wide.clone()]);
    assert!(check::unsurrounded(&rows, &d, &g).is_empty());
    // a wider live row next to a narrower dummy row fails, whichever side
    // the narrow row is on
    let live_wide = row_of(0, 7, false);
    let narrow = row_of(4000, 3, true);
    for (rs, above) in [(vec![narrow.clone(), live_wide.clone(), wide.clone()], false), (vec![wide.clone(), live_wide.clone(), narrow.clone()], true)] {
        let (rows, d, g) = rows_of(&rs);
        let out = check::unsurrounded(&rows, &d, &g);
        assert_eq!(out.len(), 4, "two gates at each end lack a neighbour: {out:?}");
        assert!(out.iter().all(|o| o.1 == above), "{out:?}");
    }
    // a dummy-only row between two sections needs no neighbours of its own
    let (rows, d, g) = rows_of(&[wide.clone(), live.clone(), row_of(4000, 3, true), row_of(0, 12, true)]);
    assert!(check::unsurrounded(&rows, &d, &g).is_empty());
}

#[test]
fn the_first_and_last_rows_are_left_to_the_all_dummy_rule() {
    // a live first row has no row below it: the all-dummy rule reports it,
    // not this one
    let (rows, d, g) = rows_of(&[row_of(0, 4, false), row_of(0, 4, true)]);
    assert!(check::unsurrounded(&rows, &d, &g).is_empty());
    let (rows, d, g) = rows_of(&[]);
    assert!(check::unsurrounded(&rows, &d, &g).is_empty());
}

// ---- the top cell (architecture section 5, Whole block) ----

use ditsize::circuit::{COLUMN, PORTS, RAILS};
use ditsize::layout::assembly::{self, CellView, TopLayout};
use ditsize::layout::lef;

/// The column's cells tiled from the synthetic units, each as the assembly
/// reads it back from its own written LEF.
fn column_cells() -> Vec<(CellLayout, CellView)> {
    COLUMN
        .iter()
        .map(|part| {
            let k = ARRAYS.iter().position(|a| a.part == *part).expect("every column part is an array");
            let cell = tile(k);
            let c = &cell.cell;
            let view = lef::read_view(&lef::to_string(&cell).unwrap(), c).unwrap_or_else(|e| panic!("{c}: {e:#}"));
            (cell, view)
        })
        .collect()
}

fn assemble(cells: &[(CellLayout, CellView)]) -> TopLayout {
    let views: Vec<CellView> = cells.iter().map(|(_, v)| v.clone()).collect();
    assembly::assemble("iref100n", &views, PORTS, RAILS).unwrap_or_else(|e| panic!("{e:#}"))
}

fn write_top(dir: &Path, cells: &[(CellLayout, CellView)]) -> PathBuf {
    let top = assemble(cells);
    let libs: Vec<_> = cells.iter().map(|(c, _)| gds::library(c)).collect();
    let lib = gds::top_library(&top, &libs).unwrap_or_else(|e| panic!("{e:#}"));
    let p = dir.join("iref100n.gds");
    std::fs::write(&p, gds::bytes(&lib, "iref100n").unwrap()).unwrap();
    p
}

#[test]
fn the_lef_reads_back_the_tilers_pins() {
    for (cell, view) in column_cells() {
        assert_eq!((view.w, view.h), (cell.bbox.w(), cell.bbox.h()), "{}", cell.cell);
        let key = |p: &ring::Pin| (p.net.clone(), p.layer, p.rect.x0, p.rect.y0, p.rect.x1, p.rect.y1);
        let mut want: Vec<_> = cell.pins.iter().map(key).collect();
        let mut got: Vec<_> = view.pins.iter().map(key).collect();
        want.sort();
        got.sort();
        assert_eq!(got, want, "{}", cell.cell);
        // LEF marks a pin, not a shape, as power: every shape of a net that
        // has a power shape reads back as power (MS1's gate on VSS is met2)
        for p in &view.pins {
            let power = cell.pins.iter().any(|q| q.net == p.net && q.power);
            assert_eq!(p.power, power, "{} {}", cell.cell, p.net);
        }
    }
}

/// The LEF with the last number of its first RECT left off.
fn short_rect(text: &str) -> String {
    let mut done = false;
    text.lines()
        .map(|l| {
            if !done && l.trim_start().starts_with("RECT") {
                done = true;
                let t: Vec<&str> = l.split_whitespace().filter(|t| *t != ";").collect();
                format!("{} ;", t[..t.len() - 1].join(" "))
            } else {
                l.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
}

#[test]
fn a_garbled_or_short_lef_fails_to_read() {
    assert!(lef::read_view(&lef::to_string(&tile(0)).unwrap(), "iref100n_pmir").is_ok(), "the unchanged LEF reads");
    let text = lef::to_string(&tile(0)).unwrap();
    let c = "iref100n_pmir";
    let cases: Vec<(&str, String)> = vec![
        ("empty", String::new()),
        ("another macro", text.replace("MACRO iref100n_pmir", "MACRO nokit_cell")),
        ("no SIZE", text.lines().filter(|l| !l.trim_start().starts_with("SIZE")).collect::<Vec<_>>().join("\n")),
        ("no END of the macro", text.replace("END iref100n_pmir", "")),
        ("a RECT of three numbers", short_rect(&text)),
        ("a RECT with a word for a number", text.replacen("RECT ", "RECT x ", 1)),
        ("a length off the 1 nm grid", text.replacen("SIZE ", "SIZE 0.0005 BY 1 ;\n  # ", 1)),
        ("an unread statement in a pin", text.replacen("DIRECTION", "SHAPE RING ;\n    DIRECTION", 1)),
    ];
    for (what, t) in cases {
        assert!(lef::read_view(&t, c).is_err(), "{what}: read without error");
    }
}

#[test]
fn the_top_cell_passes_the_layout_check_with_every_array() {
    let dir = temp_dir("top");
    let p = write_top(&dir, &column_cells());
    let lines = check::check_file(&p).unwrap_or_else(|e| panic!("{e:#}"));
    let n: usize = COLUMN.iter().map(|c| arrays_in(&format!("iref100n_{c}"))).sum();
    assert_eq!(lines, vec![format!("iref100n: {n} array(s), each in a closed guard ring with its dummies")]);
    std::fs::remove_dir_all(&dir).ok();
}

// the layout check on the top cell: each case of tests/cases/top_open_rings.toml
// (one array's ring left out), written at test time, must fail
#[test]
fn the_top_cell_with_one_array_ring_removed_fails() {
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/top_open_rings.toml")).unwrap();
    let cases: toml::Value = toml::from_str(&text).unwrap();
    let cases = cases["case"].as_array().unwrap();
    assert_eq!(cases.len(), COLUMN.len(), "one case an array");
    for case in cases {
        let cell = case["cell"].as_str().unwrap();
        let layer = match case["layer"].as_str().unwrap() {
            "tap" => geom::TAP,
            other => panic!("no layer {other} in the cases' list"),
        };
        let dir = temp_dir(&format!("top_open_{cell}"));
        let mut cells = column_cells();
        let k = COLUMN.iter().position(|c| format!("iref100n_{c}") == cell).unwrap_or_else(|| panic!("no cell {cell} in the column"));
        let before = cells[k].0.shapes.len();
        cells[k].0.shapes.retain(|(l, _)| *l != layer);
        assert!(cells[k].0.shapes.len() < before, "{cell} had a ring");
        let p = write_top(&dir, &cells);
        let e = check::check_file(&p).expect_err("a top with an array out of its ring must fail");
        assert!(format!("{e:#}").contains("no closed guard ring"), "{cell}: {e:#}");
        std::fs::remove_dir_all(&dir).ok();
    }
}

// every port of every placed cell reaches a via2 onto its trunk (design
// review W2); with one via2 taken out, its port is named
#[test]
fn every_port_reaches_a_via2_and_one_left_off_is_named() {
    let cells = column_cells();
    let views: Vec<CellView> = cells.iter().map(|(_, v)| v.clone()).collect();
    let top = assemble(&cells);
    assert_eq!(assembly::unjoined_ports(&top, &views), Vec::<String>::new());
    // the first via2 drawn is the first met2 port's of the top cell in the column
    let first_port = views[0].pins.iter().find(|p| p.layer == geom::MET2).expect("a met2 port").net.clone();
    let mut cut = top.clone();
    let i = cut.shapes.iter().position(|(l, _)| *l == geom::VIA2).unwrap();
    cut.shapes.remove(i);
    assert_eq!(assembly::unjoined_ports(&cut, &views), vec![format!("iref100n_{} {first_port}", COLUMN[0])]);
}

#[test]
fn the_floorplan_holds_the_gap_between_the_cells() {
    let top = assemble(&column_cells());
    let boxes: Vec<(String, Rect)> = top
        .instances
        .iter()
        .zip(column_cells())
        .map(|(i, (c, _))| (i.cell.clone(), Rect::new(i.x, i.y, i.x + c.bbox.w(), i.y + c.bbox.h())))
        .collect();
    assembly::check_gaps(&boxes).unwrap_or_else(|e| panic!("{e:#}"));
    for w in boxes.windows(2) {
        assert_eq!(assembly::space(&w[0].1, &w[1].1), assembly::GAP, "{} and {}", w[0].0, w[1].0);
    }
}

// ---- the delay stage's two top cells ----

use ditsize::delay::{self, topology as delay_topology};

fn delay_spec() -> Spec {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    delay::load_sized(&root.join("specs/delay_stage.toml"), Some(&root.join("tests/cases/delay_sizing.toml"))).expect("the test sizing draws the stage")
}

/// Every array of each delay top cell, tiled from the synthetic units, with its LEF read back.
fn delay_cells(s: &Spec) -> Vec<(String, Vec<(CellLayout, CellView)>)> {
    let units = synthetic_units(s);
    delay_topology::tops(&s.name)
        .iter()
        .map(|top| {
            let cells = top
                .column
                .iter()
                .map(|a| {
                    let cell = match a.compact {
                        Some([input, output]) => compact::draw(s, a, &top.cell, &units, delay_topology::device, input, output),
                        None => tiler::tile_in(s, a, &top.cell, &units, delay_topology::device),
                    }
                    .unwrap_or_else(|e| panic!("{}: {e:#}", a.cell(&top.cell)));
                    let view = lef::read_view(&lef::to_string(&cell).unwrap(), &cell.cell).unwrap();
                    (cell, view)
                })
                .collect();
            (top.cell.clone(), cells)
        })
        .collect()
}

#[test]
fn the_delay_cells_are_named_after_the_spec() {
    let names: Vec<Vec<String>> = delay_topology::tops("delay_stage").iter().map(|t| t.column.iter().map(|a| a.cell(&t.cell)).collect()).collect();
    assert_eq!(names, vec![vec!["delay_stage_sp", "delay_stage_sn", "delay_stage_inv"], vec!["delay_bias_p", "delay_bias_n"]]);
}

#[test]
fn every_delay_device_is_drawn_once() {
    let s = delay_spec();
    let mut placed: Vec<String> = Vec::new();
    for (_, cells) in delay_cells(&s) {
        for (cell, _) in cells {
            placed.extend(cell.placed.iter().filter_map(|p| p.inst.as_ref().map(|u| u.name.clone())));
        }
    }
    let mut want: Vec<String> = delay_topology::devices().flat_map(|d| ditsize::circuit::expand(&s, d).into_iter().map(|u| u.name)).collect();
    placed.sort();
    want.sort();
    assert_eq!(placed, want);
}

#[test]
fn the_matched_delay_arrays_pass_the_layout_check() {
    let s = delay_spec();
    for (_, cells) in delay_cells(&s) {
        for (cell, _) in cells.iter().filter(|(c, _)| !c.cell.ends_with("_inv")) {
            let (n, p) = check(&cell.cell, &flatten(cell));
            assert!(p.is_empty(), "{}: {}", cell.cell, p.join("\n"));
            assert_eq!(n, 1, "{}", cell.cell);
        }
    }
}

// the compact inverter and load: one row a ring, no dummy, so the layout
// check, which holds matched arrays, refuses the cell; IN and OUT leave it
// once, from the lower ring
#[test]
fn the_inverter_and_its_load_are_drawn_compact() {
    let s = delay_spec();
    let cells = delay_cells(&s);
    let (inv, view) = cells[0].1.iter().find(|(c, _)| c.cell == "delay_stage_inv").expect("the inverter cell");
    let rows: Vec<&str> = inv.grid.lines().filter(|l| !l.is_empty()).collect();
    assert_eq!(rows, vec!["BBBBBBA", "DDDDDDDDDDDDDDC"], "MCP then MIP, MCN then MIN (A MIP, B MCP, C MIN, D MCN)");
    let (_, p) = check(&inv.cell, &flatten(inv));
    assert!(!p.is_empty(), "the layout check passed the compact cell");
    let mut exits: Vec<&str> = view.pins.iter().filter(|p| p.layer == geom::MET2).map(|p| p.net.as_str()).collect();
    exits.sort();
    assert_eq!(exits, vec!["IN", "OUT", "sn", "sp"]);
    let low = |net: &str| view.pins.iter().find(|p| p.net == net).map(|p| p.rect.cy()).unwrap();
    assert!(low("OUT") < low("sp") && low("IN") < low("sp"), "IN and OUT leave from the NMOS ring, below the PMOS one");
}

#[test]
fn a_compact_group_without_its_switch_is_refused() {
    let s = delay_spec();
    let units = synthetic_units(&s);
    let inv = delay_topology::STAGE_ARRAYS.iter().find(|a| a.compact.is_some()).expect("a compact array");
    for (input, output) in [("IN", "sn"), ("VBN", "OUT"), ("OUT", "IN")] {
        let e = compact::draw(&s, inv, "delay_stage", &units, delay_topology::device, input, output).err().unwrap_or_else(|| panic!("{input} -> {output} drew"));
        assert!(format!("{e:#}").contains("a compact group holds a switch"), "{e:#}");
    }
}

#[test]
fn each_delay_top_cell_joins_every_port() {
    let s = delay_spec();
    for ((top, cells), plan) in delay_cells(&s).into_iter().zip(delay_topology::tops(&s.name)) {
        let want = plan.ports;
        let views: Vec<CellView> = cells.iter().map(|(_, v)| v.clone()).collect();
        let layout = assembly::assemble_aligned(&top, &views, plan.trunks, delay_topology::RAILS, true).unwrap_or_else(|e| panic!("{top}: {e:#}"));
        // each pin lies on its trunk's met3, the label with it (delay_bias's
        // VSS trunk has its only via at the bottom edge)
        for pin in &layout.pins {
            let covered = layout.shapes.iter().any(|(l, r)| *l == geom::MET3 && r.x0 <= pin.rect.x0 && r.x1 >= pin.rect.x1 && r.y0 <= pin.rect.y0 && r.y1 >= pin.rect.y1);
            assert!(covered, "{top}: pin {} is off its trunk", pin.net);
        }
        assert!(assembly::unjoined_ports(&layout, &views).is_empty(), "{top}: {:?}", assembly::unjoined_ports(&layout, &views));
        let mut pins: Vec<&str> = layout.pins.iter().map(|p| p.net.as_str()).collect();
        let mut ports = want.to_vec();
        pins.sort();
        ports.sort();
        assert_eq!(pins, ports, "{top}");
    }
}
