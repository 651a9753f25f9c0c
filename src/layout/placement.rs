//! Placement: the common-centroid pattern of one matched group. Each unit
//! kind of the group fills a palindrome of its devices' units, folded into
//! rows, so every device's units are point-symmetric about the group's
//! centre (row 2 is row 1 mirrored). Each row has a dummy at both ends, and
//! each kind a dummy row above and below.

use super::units::UnitGeom;
use crate::circuit::{self, Array, Device, Group, UnitInst};
use crate::spec::Spec;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// Horizontal gap between unit bounding boxes (nm).
pub const GAP_X: i32 = 600;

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

/// Rows and columns for n units: at most `max_cols` a row. `singles` is the
/// number of devices of an odd unit count, whose odd units sit in the
/// palindrome's middle; with any, the row count is odd, so that middle is the
/// middle of the centre row and not a row end. Filler dummies go on both
/// sides of the middle, so the pattern stays a palindrome and the singles
/// stay at the centre.
pub fn fold(mut t: Vec<Option<String>>, singles: usize, max_cols: usize) -> Vec<Vec<Option<String>>> {
    let n = t.len();
    if n == 0 {
        return Vec::new();
    }
    let mut rows = n.div_ceil(max_cols.max(1));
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

/// One row of units; `y` is set by the array routing, which sizes the
/// channels between rows.
#[derive(Debug, Clone)]
pub struct Row {
    pub unit: String,
    pub dummy_row: bool,
    pub slots: Vec<Option<UnitInst>>,
    /// unit origins (diffusion centres)
    pub xs: Vec<i32>,
    pub y: i32,
}

#[derive(Debug, Clone)]
pub struct Placement {
    /// unit kinds in the order the group lists its devices
    pub kinds: Vec<String>,
    /// rows from the top
    pub rows: Vec<Row>,
    /// right edge of the widest row; rows start at x = 0
    pub right: i32,
}

/// Places one group: per unit kind a dummy row, the folded palindrome with
/// end dummies, and a dummy row. `device` finds a device of the block's
/// topology by name.
pub fn place(
    spec: &Spec,
    cell: &str,
    group: &Group,
    units: &BTreeMap<String, UnitGeom>,
    device: fn(&str) -> &'static Device,
) -> Result<Placement> {
    let mut kinds: Vec<String> = Vec::new();
    let mut insts: BTreeMap<&str, Vec<UnitInst>> = BTreeMap::new();
    for d in group.devices {
        let u = spec.sizing[*d].unit.clone();
        if spec.units[&u].flavour != group.flavour {
            bail!("{cell}: device {d} is not a {}", group.flavour);
        }
        if !kinds.contains(&u) {
            kinds.push(u);
        }
        insts.insert(d, circuit::expand(spec, device(d)));
    }
    let mut rows: Vec<Row> = Vec::new();
    for k in &kinds {
        let counts: Vec<(&str, usize)> = group
            .devices
            .iter()
            .filter(|d| &spec.sizing[**d].unit == k)
            .map(|d| (*d, insts[*d].len()))
            .collect();
        let singles = counts.iter().filter(|(_, n)| n % 2 == 1).count();
        let grid = fold(palindrome(&counts), singles, group.max_cols);
        let cols = grid.iter().map(|r| r.len()).max().unwrap_or(0);
        let mut next: BTreeMap<&str, usize> = BTreeMap::new();
        let dummy_row = || Row { unit: k.clone(), dummy_row: true, slots: vec![None; cols + 2], xs: vec![], y: 0 };
        rows.push(dummy_row());
        for r in grid {
            let mut slots = vec![None];
            for s in r {
                slots.push(s.map(|dev| {
                    let i = next.entry(device(&dev).name).or_insert(0);
                    let inst = insts[dev.as_str()][*i].clone();
                    *i += 1;
                    inst
                }));
            }
            slots.push(None);
            rows.push(Row { unit: k.clone(), dummy_row: false, slots, xs: vec![], y: 0 });
        }
        rows.push(dummy_row());
    }
    let mut right = 0;
    for row in rows.iter_mut() {
        let g = units.get(&row.unit).with_context(|| format!("unit `{}` was not read", row.unit))?;
        let px = g.bbox.w() + GAP_X;
        row.xs = (0..row.slots.len() as i32).map(|i| i * px + GAP_X / 2 - g.bbox.x0).collect();
        right = right.max(row.slots.len() as i32 * px);
    }
    Ok(Placement { kinds, rows, right })
}

/// The letter of each device of an array: A, B, ... in the array's order.
pub fn letters(array: &Array) -> BTreeMap<&'static str, char> {
    array.devices().zip('A'..='Z').collect()
}

/// The placement as text: one line a row from the top, one letter a device,
/// `.` a dummy.
pub fn grid(rows: &[Row], letters: &BTreeMap<&'static str, char>) -> String {
    let mut out = String::new();
    for row in rows {
        for s in &row.slots {
            out.push(match s {
                Some(u) => letters[u.device],
                None => '.',
            });
        }
        out.push('\n');
    }
    out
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
        let g = fold(palindrome(&[("A", 4), ("B", 8), ("C", 4)]), 0, 8);
        let (ca, cb, cc) = (centroid(&g, "A"), centroid(&g, "B"), centroid(&g, "C"));
        assert_eq!(ca, cb);
        assert_eq!(cb, cc);
        assert_eq!(g.len(), 2, "16 units fold into two rows of eight");
        let mut rev = g[0].clone();
        rev.reverse();
        assert_eq!(g[1], rev, "row 2 is row 1 mirrored");
    }

    #[test]
    fn a_narrower_fold_takes_more_rows() {
        let t = palindrome(&[("A", 16)]);
        assert_eq!(fold(t.clone(), 0, 8).len(), 2);
        let g = fold(t, 0, 4);
        assert_eq!(g.len(), 4);
        assert!(g.iter().all(|r| r.len() == 4));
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
        let g = fold(palindrome(&[("A", 1), ("B", 8), ("C", 1)]), 2, 8);
        assert_eq!(g.len() % 2, 1);
        let mid = &g[g.len() / 2];
        assert!(mid.iter().any(|s| s.as_deref() == Some("A")));
        assert!(mid.iter().any(|s| s.as_deref() == Some("C")));
    }

    #[test]
    fn filler_keeps_the_palindrome() {
        let g = fold(palindrome(&[("A", 10), ("B", 8)]), 0, 8);
        let flat: Vec<Option<String>> = g.concat();
        let mut r = flat.clone();
        r.reverse();
        assert_eq!(r, flat);
        assert!(g.iter().all(|row| row.len() == g[0].len()));
    }
}
