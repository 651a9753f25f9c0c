//! The loop of iref100n in the table model (src/model.rs) and the solver of
//! its two free sizes.
//!
//! The loop ("A Compact Untrimmed 48ppm/°C All MOS Current Reference
//! Circuit", section II-B, eqs. (1), (4), (7)) with branch currents I (A:
//! MN3), k·I (B: MN4 over MN5) and I (C: MN7 over MN6), k the PMOS mirror
//! ratio: for a trial I, branch C sets V_G (MN6 in triode carries I, MN7
//! saturated carries I from V_X6), branch B sets V_X5 (MN5 in triode carries
//! k·I at V_G) and V_N (MN4 saturated with its source at V_X5), and branch A
//! returns MN3's current at V_N. The operating point is the I where that
//! current equals I, crossing upward (below it the loop returns less).
//!
//! The solver finds S5 (MN6 following at the arrangement's S6/S5) and S7 so
//! that Iref(27 °C, tt) is the target and Iref is level about the null
//! temperature: Iref(T_null − 12.5) = Iref(T_null + 12.5), the tables' own
//! step. Newton on (ln S5, ln S7) with a difference Jacobian; it fails on a
//! non-finite value, on reaching MAX_ITER, and on a singular step.

use crate::model::{Tables, UnitAt};
use crate::spec::Spec;
use std::path::Path;
use crate::tables::TEMPS;
use anyhow::{bail, Context, Result};

pub const MAX_ITER: usize = 40;
/// Series counts of MN7's string that the tables measure (tables/units.sh writes
/// 4..8), so that the solver may draw MN7 as any of them. Not longer: with 11
/// units in series the block's DC analyses find a second, unstable solution
/// near zero current (docs/iref100n-solver.md), which the line bench's sweep
/// lands on; with strings of 7 it found none (the line row checks whatever is drawn).
pub const BIAS_SERIES: std::ops::RangeInclusive<u32> = 4..=8;
/// Trial currents of the operating-point search (A).
pub const I_MIN: f64 = 1e-9;
pub const I_MAX: f64 = 5e-6;
const SCAN: usize = 30;

/// The loop's sizes: each device as m strings of n units in series of its
/// kind's unit, the triode composites (MN5, MN6) at a common strength `scale`
/// (L_tabled/L_drawn of their unit), MN7 at a width strength `w7`, and the
/// PMOS mirror ratio k.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sizes {
    pub k: f64,
    pub m1: u32,
    pub m2: u32,
    pub m3: u32,
    pub n3: u32,
    pub m4: u32,
    pub m5: u32,
    pub n5: u32,
    pub m6: u32,
    pub n6: u32,
    pub scale: f64,
    pub m7: u32,
    pub n7: u32,
    pub w7: f64,
}

/// Units of the loop's devices.
#[derive(Debug, Clone)]
pub struct Units {
    pub pair: String,
    pub triode: String,
    pub bias: String,
    pub cascode: String,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Op {
    /// Iref (A): branch A's current, which the output mirror copies
    pub i: f64,
    pub vg: f64,
    pub vn: f64,
    pub x5: f64,
    pub x6: f64,
}

/// The loop's devices at one corner and temperature: MN4 and the cascodes
/// as single units, MN3, MN5, MN6 and MN7 as their series strings, each
/// measured whole by the tables.
pub struct At {
    pub pair: UnitAt,
    pub pair3: UnitAt,
    pub tri5: UnitAt,
    pub tri6: UnitAt,
    pub bias7: UnitAt,
    pub casc: UnitAt,
}

/// The tables' name of a string of `s` units.
pub fn string_name(unit: &str, s: u32) -> String {
    crate::netlist::stack_name(unit, s)
}

pub fn at(tab: &Tables, u: &Units, sz: &Sizes, c: &str, t: f64) -> Result<At> {
    Ok(At {
        pair: tab.unit_at(&u.pair, c, t)?,
        pair3: tab.unit_at(&string_name(&u.pair, sz.n3), c, t)?,
        tri5: tab.unit_at(&string_name(&u.triode, sz.n5), c, t)?,
        tri6: tab.unit_at(&string_name(&u.triode, sz.n6), c, t)?,
        bias7: tab.unit_at(&string_name(&u.bias, sz.n7), c, t)?,
        casc: tab.unit_at(&u.cascode, c, t)?,
    })
}

/// MN2's drain, the PMOS mirror's gate node, taken as fixed (V), well above its saturation.
pub const VP_NODE: f64 = 0.68;

/// Branch A's current for a trial current `i` in branches A and C (k·i in B), and the node voltages.
pub fn loop_return(a: &At, sz: &Sizes, i: f64) -> Result<Option<Op>> {
    // branch C: V_G where MN7's string, from MN6's drain, needs V_G at its drain
    let r = |vg: f64| -> Result<Option<(f64, f64)>> {
        let x6 = match a.tri6.vds_for(vg, 0.0, i / sz.m6 as f64, sz.scale)? {
            Some(x) => x,
            None => return Ok(None),
        };
        Ok(a.bias7.vds_for(vg, x6, i / sz.m7 as f64, sz.w7)?.map(|d| (vg - x6 - d, x6)))
    };
    let (mut lo, mut hi) = (0.05, 1.75);
    match r(hi)? {
        Some((v, _)) if v >= 0.0 => {}
        _ => return Ok(None),
    }
    for _ in 0..40 {
        let m = 0.5 * (lo + hi);
        match r(m)? {
            Some((v, _)) if v >= 0.0 => hi = m,
            _ => lo = m,
        }
    }
    let vg = hi;
    let x6 = match r(vg)? {
        Some((_, x)) => x,
        None => return Ok(None),
    };
    // branch B: V_X5 from MN5, MN2's source, V_N from MN4
    let x5 = match a.tri5.vds_for(vg, 0.0, sz.k * i / sz.m5 as f64, sz.scale)? {
        Some(x) => x,
        None => return Ok(None),
    };
    let nb = match a.casc.source_for(vg, VP_NODE, sz.k * i / sz.m2 as f64, 1.0)? {
        Some(v) if v > x5 => v,
        _ => return Ok(None),
    };
    let (mut lo, mut hi) = (x5, 1.75);
    if !(sz.m4 as f64 * a.pair.current(hi, x5, nb, 1.0)? >= sz.k * i) {
        return Ok(None);
    }
    for _ in 0..40 {
        let m = 0.5 * (lo + hi);
        if sz.m4 as f64 * a.pair.current(m, x5, nb, 1.0)? < sz.k * i {
            lo = m;
        } else {
            hi = m;
        }
    }
    let vn = 0.5 * (lo + hi);
    // branch A: MN1's source, then MN3's string from 0 to it
    let na = match a.casc.source_for(vg, vn, i / sz.m1 as f64, 1.0)? {
        Some(v) => v,
        None => return Ok(None),
    };
    let ia = sz.m3 as f64 * a.pair3.current(vn, 0.0, na, 1.0)?;
    Ok(Some(Op { i: ia, vg, vn, x5, x6 }))
}

/// The loop's operating point at a corner and temperature: the one upward crossing of I_A = I.
pub fn operating_point(tab: &Tables, units: &Units, c: &str, t: f64, sz: &Sizes) -> Result<Op> {
    if ![sz.k, sz.scale, sz.w7].iter().all(|x| x.is_finite() && *x > 0.0) {
        bail!("the sizes are not positive finite numbers: {sz:?}");
    }
    let a = at(tab, units, sz, c, t)?;
    let g = |i: f64| -> Result<Option<f64>> { Ok(loop_return(&a, sz, i)?.map(|op| (op.i / i).ln())) };
    let xs: Vec<f64> = (0..=SCAN).map(|k| I_MIN.ln() + (I_MAX / I_MIN).ln() * k as f64 / SCAN as f64).collect();
    let mut vals = Vec::with_capacity(xs.len());
    for x in &xs {
        vals.push(g(x.exp())?);
    }
    let mut found = Vec::new();
    for k in 0..SCAN {
        if let (Some(a), Some(b)) = (vals[k], vals[k + 1]) {
            if a < 0.0 && b >= 0.0 {
                found.push(k);
            }
        }
    }
    let k = match found.as_slice() {
        [k] => *k,
        [] => bail!("no operating point of the loop between {I_MIN:e} and {I_MAX:e} A at {c}, {t} C ({sz:?})"),
        _ => bail!("{} operating points of the loop at {c}, {t} C: the model is ambiguous ({sz:?})", found.len()),
    };
    // secant-bisection on ln I within the bracket
    let (mut lo, mut hi) = (xs[k], xs[k + 1]);
    let (mut glo, mut ghi) = (vals[k].expect("value"), vals[k + 1].expect("value"));
    for _ in 0..40 {
        if hi - lo < 1e-9 {
            break;
        }
        let m = (lo - glo * (hi - lo) / (ghi - glo)).clamp(lo + 0.1 * (hi - lo), hi - 0.1 * (hi - lo));
        match g(m.exp())? {
            Some(v) if v >= 0.0 => {
                hi = m;
                ghi = v;
            }
            Some(v) => {
                lo = m;
                glo = v;
            }
            None => bail!("the loop has no value inside its bracket at {c}, {t} C"),
        }
    }
    let i = (0.5 * (lo + hi)).exp();
    let op = loop_return(&a, sz, i)?.with_context(|| format!("the loop has no value at its root {i:e} A"))?;
    if !op.i.is_finite() {
        bail!("the operating point is not finite");
    }
    Ok(Op { i, ..op })
}

/// Iref at the tables' 11 temperatures.
pub fn iref_curve(tab: &Tables, units: &Units, c: &str, sz: &Sizes) -> Result<Vec<f64>> {
    TEMPS.iter().map(|&t| operating_point(tab, units, c, t, sz).map(|op| op.i)).collect()
}

/// Box TC (ppm/°C) of a curve over −40..85 °C: (max − min)/(mean·125 °C).
pub fn box_tc(curve: &[f64]) -> Result<f64> {
    if curve.is_empty() || curve.iter().any(|x| !(x.is_finite() && *x > 0.0)) {
        bail!("a TC needs positive finite currents, got {curve:?}");
    }
    let (mn, mx) = curve.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |a, &x| (a.0.min(x), a.1.max(x)));
    let mean = curve.iter().sum::<f64>() / curve.len() as f64;
    Ok((mx - mn) / (mean * 125.0) * 1e6)
}

/// The two conditions at (ln scale, ln w7): ln(Iref(27 °C, tt)/target) and the relative end difference about T_null.
fn residuals(tab: &Tables, units: &Units, base: &Sizes, x: [f64; 2], target: f64, t_null: f64) -> Result<[f64; 2]> {
    let sz = Sizes { scale: x[0].exp(), w7: x[1].exp(), ..*base };
    let i27 = operating_point(tab, units, "tt", 27.0, &sz)?.i;
    let lo = operating_point(tab, units, "tt", t_null - 12.5, &sz)?.i;
    let hi = operating_point(tab, units, "tt", t_null + 12.5, &sz)?.i;
    let r = [(i27 / target).ln(), (hi - lo) / i27];
    if !r.iter().all(|v| v.is_finite()) {
        bail!("a residual is not finite at scale = {}, w7 = {}", sz.scale, sz.w7);
    }
    Ok(r)
}

/// Solves the triode strength (MN5 and MN6 together) and MN7's width strength from `base`.
pub fn solve(tab: &Tables, units: &Units, base: &Sizes, target: f64, t_null: f64, max_iter: usize) -> Result<(Sizes, usize)> {
    let mut x = [base.scale.ln(), base.w7.ln()];
    for it in 0..max_iter {
        let r = residuals(tab, units, base, x, target, t_null)?;
        if r[0].abs() < 1e-7 && r[1].abs() < 1e-6 {
            return Ok((Sizes { scale: x[0].exp(), w7: x[1].exp(), ..*base }, it));
        }
        let h = 1e-3;
        let mut j = [[0.0; 2]; 2];
        for col in 0..2 {
            let mut xp = x;
            xp[col] += h;
            let rp = residuals(tab, units, base, xp, target, t_null)?;
            j[0][col] = (rp[0] - r[0]) / h;
            j[1][col] = (rp[1] - r[1]) / h;
        }
        let det = j[0][0] * j[1][1] - j[0][1] * j[1][0];
        if !(det.abs() > 1e-9) || j[1][1].abs() < 1e-6 {
            bail!("a singular step at scale = {:.5}, w7 = {:.5}: the end difference hardly moves with S7 (d/dlnS7 = {:.2e})", x[0].exp(), x[1].exp(), j[1][1]);
        }
        let dx = [(r[0] * j[1][1] - r[1] * j[0][1]) / det, (j[0][0] * r[1] - j[1][0] * r[0]) / det];
        // damped: at most a factor e^0.5 a step
        let scale = (0.5 / dx[0].abs().max(dx[1].abs())).min(1.0);
        x = [x[0] - scale * dx[0], x[1] - scale * dx[1]];
        if !x.iter().all(|v| v.is_finite()) {
            bail!("the solve left finite numbers");
        }
    }
    bail!("the solve reached its {max_iter} iterations without meeting both conditions")
}

/// The triode strength alone for the target at 27 °C, tt, MN7 held (after it is drawn in whole units).
pub fn solve_scale(tab: &Tables, units: &Units, base: &Sizes, target: f64, max_iter: usize) -> Result<(Sizes, usize)> {
    let mut x = base.scale.ln();
    let at = |x: f64| -> Result<f64> {
        let sz = Sizes { scale: x.exp(), ..*base };
        Ok((operating_point(tab, units, "tt", 27.0, &sz)?.i / target).ln())
    };
    for it in 0..max_iter {
        let r = at(x)?;
        if r.abs() < 1e-7 {
            return Ok((Sizes { scale: x.exp(), ..*base }, it));
        }
        let d = (at(x + 1e-3)? - r) / 1e-3;
        if !(d.abs() > 1e-6) {
            bail!("a singular step: Iref hardly moves with the triode scale");
        }
        x -= (r / d).clamp(-0.5, 0.5);
    }
    bail!("the scale solve reached its {max_iter} iterations")
}

/// The whole-unit drawing of S7 = m·W/(k·L) closest in ln, m at most `max_count`
/// parallel strings, k a series count the tables measure (`series`).
pub fn quantise(s: f64, w: f64, l: f64, max_count: u32, series: std::ops::RangeInclusive<u32>) -> Result<(u32, u32)> {
    if !(s > 0.0) || !s.is_finite() {
        bail!("cannot draw S = {s} in units");
    }
    let mut best = (1, 1, f64::INFINITY);
    for m in 1..=max_count {
        for k in series.clone() {
            let e = (m as f64 * w / (k as f64 * l) / s).ln().abs();
            if e < best.2 - 1e-12 {
                best = (m, k, e);
            }
        }
    }
    Ok((best.0, best.1))
}

/// The `k` drawings m·W/(s·L) nearest `s_target` in ln, nearest first.
pub fn nearest_drawings(s_target: f64, w: f64, l: f64, max_count: u32, series: std::ops::RangeInclusive<u32>, k: usize) -> Result<Vec<(u32, u32)>> {
    if !(s_target > 0.0) || !s_target.is_finite() {
        bail!("cannot draw S = {s_target} in units");
    }
    let mut all: Vec<(f64, u32, u32)> = Vec::new();
    for m in 1..=max_count {
        for n in series.clone() {
            let e = (m as f64 * w / (n as f64 * l) / s_target).ln().abs();
            // one drawing a ratio: the fewest units
            if !all.iter().any(|x| x.1 * n == m * x.2) {
                all.push((e, m, n));
            }
        }
    }
    all.sort_by(|a, b| a.0.total_cmp(&b.0));
    Ok(all.into_iter().take(k).map(|x| (x.1, x.2)).collect())
}

/// A length on the kit's 5 nm grid.
pub fn snap_5nm(l_um: f64) -> f64 {
    (l_um * 200.0).round() / 200.0
}

/// The units of the loop's devices, as the spec draws them.
pub fn loop_units(s: &Spec) -> Units {
    Units {
        pair: s.sizing["MN3"].unit.clone(),
        triode: s.sizing["MN5a"].unit.clone(),
        bias: s.sizing["MN7"].unit.clone(),
        cascode: s.sizing["MN1"].unit.clone(),
    }
}

/// The tables under `dir` with every sweep the loop reads at every corner:
/// MN4's and the cascodes' units, and the strings of MN3, MN5, MN6 and MN7.
pub fn load_tables(dir: &Path, s: &Spec, units: &Units) -> Result<Tables> {
    let mut tab = Tables::load(dir)?;
    let z = &s.sizing;
    let mut names = vec![units.pair.clone(), units.cascode.clone()];
    names.push(string_name(&units.pair, z["MN3"].s));
    names.push(string_name(&units.triode, z["MN5a"].s + z["MN5b"].s));
    names.push(string_name(&units.triode, z["MN6a"].s + z["MN6b"].s));
    for k in BIAS_SERIES {
        names.push(string_name(&units.bias, k));
    }
    for c in crate::tables::CORNERS {
        for u in &names {
            tab.load_curves(u, c)?;
        }
    }
    Ok(tab)
}

/// The loop's sizes as the spec draws them, the triode and MN7 strengths
/// against the tabled units.
pub fn sizes_of(s: &Spec, tab: &Tables) -> Result<Sizes> {
    let z = &s.sizing;
    for d in ["MN1", "MN2", "MN4"] {
        if z[d].s != 1 {
            bail!("the solver takes {d} as single units in parallel (s = 1), not s = {}", z[d].s);
        }
    }
    if z["MN5b"].m != z["MN5a"].m || z["MN6b"].m != z["MN6a"].m {
        bail!("the halves of each triode composite must have as many strings");
    }
    let tabled = |u: &str| -> Result<(f64, f64)> { tab.units.get(u).copied().with_context(|| format!("unit {u} is not in the tables (make tables)")) };
    let tri = &z["MN5a"].unit;
    let bias = &z["MN7"].unit;
    Ok(Sizes {
        k: s.mirror_ratio(),
        m1: z["MN1"].m,
        m2: z["MN2"].m,
        m3: z["MN3"].m,
        n3: z["MN3"].s,
        m4: z["MN4"].m,
        m5: z["MN5a"].m,
        n5: z["MN5a"].s + z["MN5b"].s,
        m6: z["MN6a"].m,
        n6: z["MN6a"].s + z["MN6b"].s,
        scale: tabled(tri)?.1 / s.units[tri].l_um,
        m7: z["MN7"].m,
        n7: z["MN7"].s,
        w7: s.units[bias].w_um / tabled(bias)?.0,
    })
}
