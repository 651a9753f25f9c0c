//! The block's loop in the table model (src/model.rs) and the solver of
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
/// Series counts of MN3's string that the tables measure (tables/units.sh
/// writes the pair unit's strings of 2 and 4): MN3 is drawn as m strings of 1, 2 or 4.
pub const PAIR_SERIES: [u32; 3] = [1, 2, 4];
/// Most parallel strings of MN3 and of MN7 the solver draws.
pub const MAX_STRINGS: u32 = 8;
/// Where the solve starts MN7: one string of 4 of its unit (a fixed start,
/// not a sizing: Newton moves S7 from it).
pub const BIAS_START: (u32, u32) = (1, 4);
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

impl Sizes {
    /// The sizes in a message: the solver's devices and the two strengths.
    pub fn describe(&self) -> String {
        format!(
            "MN3 {} x {}, MN4 {} x 1, MN7 {} x {}, triode strength {:.4}, MN7 width strength {:.4}",
            self.m3, self.n3, self.m4, self.m7, self.n7, self.scale, self.w7
        )
    }
}

/// Units of the loop's devices.
#[derive(Debug, Clone)]
pub struct Units {
    pub pair: String,
    pub triode: String,
    pub bias: String,
    pub cascode: String,
    /// the PMOS mirror's units (MPB's and MPBC's) and the start-up pull-up's (MS1's)
    pub mirror: String,
    pub mirror_top: String,
    pub pullup: String,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Op {
    /// Iref (A): branch A's current, which the output mirror copies
    pub i: f64,
    pub vg: f64,
    pub vn: f64,
    pub x5: f64,
    pub x6: f64,
    /// MN1's source (MN3's drain) and MN2's source (MN4's drain)
    pub na: f64,
    pub nb: f64,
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

/// The tables' name of a string of `s` units (the unit itself for one).
pub fn string_name(unit: &str, s: u32) -> String {
    if s == 1 {
        unit.to_string()
    } else {
        crate::netlist::stack_name(unit, s)
    }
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

/// Gate offsets of the loop's devices (V, added to the gate each device
/// sees) and the PMOS mirror's branch ratios' relative errors (B and C
/// against A, in ln): the mismatch budget's perturbations (src/budget.rs).
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Offsets {
    pub mn1: f64,
    pub mn2: f64,
    pub mn3: f64,
    pub mn4: f64,
    pub mn5: f64,
    pub mn6: f64,
    pub mn7: f64,
    pub kb: f64,
    pub kc: f64,
}

/// MN2's drain, the PMOS mirror's gate node, taken as fixed (V), well above its saturation.
pub const VP_NODE: f64 = 0.68;

/// Branch A's current for a trial current `i` in branches A and C (k·i in B), and the node voltages.
pub fn loop_return(a: &At, sz: &Sizes, i: f64) -> Result<Option<Op>> {
    loop_return_off(a, sz, i, &Offsets::default())
}

/// `loop_return` with the devices' gate offsets and the mirror's ratio errors.
pub fn loop_return_off(a: &At, sz: &Sizes, i: f64, o: &Offsets) -> Result<Option<Op>> {
    let (kb, ic) = (sz.k * o.kb.exp(), i * o.kc.exp());
    // branch C: V_G where MN7's string, from MN6's drain, needs V_G at its drain
    let r = |vg: f64| -> Result<Option<(f64, f64)>> {
        let x6 = match a.tri6.vds_for(vg + o.mn6, 0.0, ic / sz.m6 as f64, sz.scale)? {
            Some(x) => x,
            None => return Ok(None),
        };
        Ok(a.bias7.vds_for(vg + o.mn7, x6, ic / sz.m7 as f64, sz.w7)?.map(|d| (vg - x6 - d, x6)))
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
    let x5 = match a.tri5.vds_for(vg + o.mn5, 0.0, kb * i / sz.m5 as f64, sz.scale)? {
        Some(x) => x,
        None => return Ok(None),
    };
    let nb = match a.casc.source_for(vg + o.mn2, VP_NODE, kb * i / sz.m2 as f64, 1.0)? {
        Some(v) if v > x5 => v,
        _ => return Ok(None),
    };
    let (mut lo, mut hi) = (x5, 1.75);
    if !(sz.m4 as f64 * a.pair.current(hi + o.mn4, x5, nb, 1.0)? >= kb * i) {
        return Ok(None);
    }
    for _ in 0..40 {
        let m = 0.5 * (lo + hi);
        if sz.m4 as f64 * a.pair.current(m + o.mn4, x5, nb, 1.0)? < kb * i {
            lo = m;
        } else {
            hi = m;
        }
    }
    let vn = 0.5 * (lo + hi);
    // branch A: MN1's source, then MN3's string from 0 to it
    let na = match a.casc.source_for(vg + o.mn1, vn, i / sz.m1 as f64, 1.0)? {
        Some(v) => v,
        None => return Ok(None),
    };
    let ia = sz.m3 as f64 * a.pair3.current(vn + o.mn3, 0.0, na, 1.0)?;
    Ok(Some(Op { i: ia, vg, vn, x5, x6, na, nb }))
}

/// The loop's operating point at a corner and temperature: the one upward crossing of I_A = I.
pub fn operating_point(tab: &Tables, units: &Units, c: &str, t: f64, sz: &Sizes) -> Result<Op> {
    operating_point_off(tab, units, c, t, sz, &Offsets::default())
}

/// `operating_point` with the devices' gate offsets and the mirror's ratio errors.
pub fn operating_point_off(tab: &Tables, units: &Units, c: &str, t: f64, sz: &Sizes, o: &Offsets) -> Result<Op> {
    if ![sz.k, sz.scale, sz.w7].iter().all(|x| x.is_finite() && *x > 0.0) {
        bail!("the sizes are not positive finite numbers: mirror ratio {}, triode strength {}, MN7 width strength {}", sz.k, sz.scale, sz.w7);
    }
    let a = at(tab, units, sz, c, t)?;
    let g = |i: f64| -> Result<Option<f64>> { Ok(loop_return_off(&a, sz, i, o)?.map(|op| (op.i / i).ln())) };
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
        [] => bail!("no operating point of the loop between {I_MIN:e} and {I_MAX:e} A at {c}, {t} C ({})", sz.describe()),
        _ => bail!("{} operating points of the loop at {c}, {t} C: the model is ambiguous ({})", found.len(), sz.describe()),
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
    let op = loop_return_off(&a, sz, i, o)?.with_context(|| format!("the loop has no value at its root {i:e} A"))?;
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

/// Least |∂(end difference)/∂ln S7| and |det J| the solver steps on.
pub const SINGULAR_SLOPE: f64 = 1e-6;
pub const SINGULAR_DET: f64 = 1e-9;

/// The Newton step J⁻¹·r of the two conditions (Cramer's rule); fails on a
/// singular step: the end difference hardly moving with S7, or det J near 0.
pub fn newton_step(r: [f64; 2], j: [[f64; 2]; 2]) -> Result<[f64; 2]> {
    let det = j[0][0] * j[1][1] - j[0][1] * j[1][0];
    if !(j[1][1].abs() >= SINGULAR_SLOPE) {
        bail!("a singular step: the end difference hardly moves with S7 (d/dlnS7 = {:.2e})", j[1][1]);
    }
    if !(det.abs() >= SINGULAR_DET) {
        bail!("a singular step: det J = {det:.2e}");
    }
    let dx = [(r[0] * j[1][1] - r[1] * j[0][1]) / det, (j[0][0] * r[1] - j[1][0] * r[0]) / det];
    if !dx.iter().all(|v| v.is_finite()) {
        bail!("the Newton step is not finite: {dx:?}");
    }
    Ok(dx)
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
        let dx = newton_step(r, j).with_context(|| format!("at scale = {:.5}, w7 = {:.5}", x[0].exp(), x[1].exp()))?;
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
            // one drawing a ratio: the most units, because MN7's offset is a
            // source of both mismatch budgets and halves at four times the area
            match all.iter_mut().find(|x| x.1 * n == m * x.2) {
                Some(x) if m * n > x.1 * x.2 => *x = (e, m, n),
                Some(_) => {}
                None => all.push((e, m, n)),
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

/// The units of the loop's devices: the pair's and MN7's from the spec's
/// `[solver]`, the triode composites' and the cascodes' from its drawing.
pub fn loop_units(s: &Spec) -> Result<Units> {
    let sv = s.solver.as_ref().ok_or_else(|| s.err_at("solver", "the solver needs the spec's [solver] table"))?;
    let unit_of = |d: &str| -> Result<String> {
        Ok(s.sizing.get(d).ok_or_else(|| s.err_at(&format!("fixed.{d}"), "missing"))?.unit.clone())
    };
    Ok(Units {
        pair: sv.pair.clone(),
        triode: unit_of("MN5a")?,
        bias: sv.bias.clone(),
        cascode: unit_of("MN1")?,
        mirror: unit_of("MPB")?,
        mirror_top: unit_of("MPBC")?,
        pullup: unit_of("MS1")?,
    })
}

/// The tables under `dir` with every sweep the loop reads at every corner:
/// MN4's and the cascodes' units, the pair's strings (PAIR_SERIES), MN5's
/// and MN6's strings and MN7's (BIAS_SERIES).
pub fn load_tables(dir: &Path, s: &Spec, units: &Units) -> Result<Tables> {
    let mut tab = Tables::load(dir)?;
    // the tables hold each unit by its name alone; the model scales only the
    // triode unit's length and MN7's width from the tabled ones
    for (u, width, length) in [
        (&units.pair, true, true),
        (&units.cascode, true, true),
        (&units.mirror, true, true),
        (&units.mirror_top, true, true),
        (&units.pullup, true, true),
        (&units.triode, true, false),
        (&units.bias, false, true),
    ] {
        let (tw, tl) = *tab.units.get(u.as_str()).with_context(|| format!("unit {u} is not in the tables (make tables)"))?;
        let (w, l) = (s.units[u.as_str()].w_um, s.units[u.as_str()].l_um);
        for (check, key, drawn, tabled) in [(width, "w_um", w, tw), (length, "l_um", l, tl)] {
            if check && (drawn - tabled).abs() > 1e-9 {
                return Err(s.err_at(
                    &format!("unit.{u}.{key}"),
                    format!(
                        "{drawn} um, but the tables in {} measured unit {u} at {tw} x {tl} um; the tables measure the units of specs/*.toml, \
                         so give {u} the tabled size or put the spec in specs/ and rebuild the tables (make tables)",
                        dir.display()
                    ),
                ));
            }
        }
    }
    let z = &s.sizing;
    let mut names = vec![units.pair.clone(), units.cascode.clone(), units.mirror.clone(), units.mirror_top.clone(), units.pullup.clone()];
    for k in PAIR_SERIES.into_iter().filter(|&k| k > 1) {
        names.push(string_name(&units.pair, k));
    }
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

/// MN3 as m strings of n pair units, the drawing of S3 = I/(I_SQ·i_f) nearest
/// in ln (i_f = I/(I_SQ·S), "Design and testing of a CMOS Self-Biased Current
/// Source", section II), of exactly `units` units where given (m·n = units)
/// and otherwise of the fewest; and MN4 as whole units at the density ratio
/// K: S4 = K·k·S3, which must come out in whole units of the pair.
#[allow(clippy::too_many_arguments)]
pub fn draw_pair(isq: f64, w: f64, l: f64, iref: f64, i_f: f64, ratio: f64, k: f64, units: Option<u32>) -> Result<((u32, u32), u32)> {
    if ![isq, w, l, iref, i_f, ratio, k].iter().all(|x| x.is_finite() && *x > 0.0) {
        bail!("the pair's drawing needs positive finite numbers: I_SQ {isq}, W {w}, L {l}, I {iref}, i_f {i_f}, K {ratio}, k {k}");
    }
    let s3 = iref / (isq * i_f);
    let mut best: Option<(u32, u32, f64)> = None;
    for m in 1..=MAX_STRINGS {
        for n in PAIR_SERIES {
            if units.is_some_and(|u| m * n != u) {
                continue;
            }
            let e = (m as f64 * w / (n as f64 * l) / s3).ln().abs();
            if best.map_or(true, |b| e < b.2 - 1e-12) {
                best = Some((m, n, e));
            }
        }
    }
    let Some((m3, n3, _)) = best else {
        bail!("solver.pair_units = {}: MN3 cannot be drawn as m strings of n units with m at most {MAX_STRINGS} and n one of {PAIR_SERIES:?}", units.unwrap_or(0));
    };
    let m4 = ratio * k * m3 as f64 / n3 as f64;
    if (m4 - m4.round()).abs() > 1e-9 || m4.round() < 1.0 {
        bail!("MN4 = K x k x S3 = {ratio} x {k} x {m3}/{n3} units is not a whole number of units ({m4:.4})");
    }
    Ok(((m3, n3), m4.round() as u32))
}

/// The spec with the solver's pair, output mirror and MN7's start drawn
/// (MN3 from `[solver] ptat_if` at tt, 27 °C; MNO as MN3; MN7 at BIAS_START).
pub fn with_start(s: &Spec, tab: &Tables, units: &Units) -> Result<Spec> {
    let sv = s.solver.as_ref().ok_or_else(|| s.err_at("solver", "the solver needs the spec's [solver] table"))?;
    let p = tab.params(&units.pair, "tt", 27.0)?;
    let (w, l) = (s.units[&units.pair].w_um, s.units[&units.pair].l_um);
    let ((m3, n3), m4) = draw_pair(p.isq, w, l, s.iref_na * 1e-9, sv.ptat_if, s.ptat(), s.mirror_ratio(), sv.pair_units)?;
    let mut d = s.clone();
    let size = |unit: &str, m, s| crate::spec::Size { unit: unit.to_string(), m, s };
    d.sizing.insert("MN3".into(), size(&units.pair, m3, n3));
    d.sizing.insert("MNO".into(), size(&units.pair, m3, n3));
    d.sizing.insert("MN4".into(), size(&units.pair, m4, 1));
    d.sizing.insert("MN7".into(), size(&units.bias, BIAS_START.0, BIAS_START.1));
    crate::circuit::check(&d)?;
    Ok(d)
}

/// The loop's sizes of a complete drawing, the triode and MN7 strengths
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

/// The drawing of the devices the loop does not size but whose margins and
/// current the solver predicts: MPB (m strings of s), MPBC (m), MS1 (m strings of s).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Aux {
    pub mpb: (u32, u32),
    pub mpbc: u32,
    pub ms1: (u32, u32),
    /// MNOC's parallel units (of MN1's unit, s = 1)
    pub mnoc: u32,
}

pub fn aux_of(s: &Spec) -> Result<Aux> {
    let z = &s.sizing;
    if z["MNOC"].unit != z["MN1"].unit || z["MNOC"].s != 1 {
        bail!("the solver reads MNOC as parallel units of MN1's unit (s = 1), not {} x {} of {}", z["MNOC"].m, z["MNOC"].s, z["MNOC"].unit);
    }
    Ok(Aux { mpb: (z["MPB"].m, z["MPB"].s), mpbc: z["MPBC"].m, ms1: (z["MS1"].m, z["MS1"].s), mnoc: z["MNOC"].m })
}

/// The PMOS diode of branch B (MPB's string under MPBC, both gates at VP)
/// carrying `i`: its V_SG and the drop across MPB's string (V from VDD, the
/// pfet's own frame: the tables sweep it in |V_GS|).
pub fn pmos_diode(pu: &UnitAt, pc: &UnitAt, aux: &Aux, i: f64) -> Result<Option<(f64, f64)>> {
    let at = |vsg: f64| -> Result<Option<(f64, f64)>> {
        let vpb = match pu.stack_vd(vsg, 0.0, aux.mpb.1, i / aux.mpb.0 as f64, 1.0)? {
            Some(v) if v < vsg => v,
            _ => return Ok(None),
        };
        Ok(Some((aux.mpbc as f64 * pc.current(vsg, vpb, vsg, 1.0)?, vpb)))
    };
    let (mut lo, mut hi) = (0.05, 1.75);
    match at(hi)? {
        Some((c, _)) if c >= i => {}
        _ => return Ok(None),
    }
    for _ in 0..40 {
        let m = 0.5 * (lo + hi);
        match at(m)? {
            Some((c, _)) if c >= i => hi = m,
            _ => lo = m,
        }
    }
    Ok(at(hi)?.map(|(_, vpb)| (hi, vpb)))
}

/// IOUT's voltage in the benches (benches/op.sp, tc.sp: held at 0.9 V).
pub const IOUT_NODE: f64 = 0.9;

/// One device's predicted region margin.
#[derive(Debug, Clone, PartialEq)]
pub struct Margin {
    pub dev: &'static str,
    pub region: crate::regions::Region,
    pub vds: f64,
    pub i_f: f64,
    pub margin: f64,
}

/// The region margins of the loop's devices and of the PMOS cascode tops at a
/// corner, temperature and supply (V_DSsat of the unified model, src/regions.rs):
/// MN1..MN4 and MN7 saturated, MN5 and MN6 (whole composites) in triode, the
/// self-cascode tops MPAC, MPBC, MPCC saturated. Not here: the output pair
/// (its drain is the bench's), the PMOS string under each top (a self-cascode's
/// bottom runs near triode by design) and the start-up devices.
pub fn margins(tab: &Tables, units: &Units, sz: &Sizes, aux: &Aux, c: &str, t: f64, vdd: f64) -> Result<Vec<Margin>> {
    use crate::regions::{margin, Region};
    let op = operating_point(tab, units, c, t, sz)?;
    let i = op.i;
    let a = at(tab, units, sz, c, t)?;
    let (pu, pc) = (tab.unit_at(&units.mirror, c, t)?, tab.unit_at(&units.mirror_top, c, t)?);
    let (vsg, vpb) = pmos_diode(&pu, &pc, aux, sz.k * i)?.with_context(|| format!("the PMOS diode carries no {:.3e} A at {c}, {t} C", sz.k * i))?;
    let vp = vdd - vsg;
    let phit = a.pair.phit;
    // the output pair as drawn like branch A's (MNOC as MN1, MNO as MN3), its drain at the benches' node
    let no = a.casc.source_for(op.vg, IOUT_NODE, i / aux.mnoc as f64, 1.0)?.with_context(|| format!("MNOC carries no {i:e} A at {c}, {t} C"))?;
    // i_f = I/(I_SQ·S) ("Design and testing of a CMOS Self-Biased Current Source", section II)
    let i_f = |u: &UnitAt, i_dev: f64, strings: u32, series: u32, strength: f64| i_dev / (u.p.isq * strength * strings as f64 * u.w / (series as f64 * u.l));
    // the strings' UnitAt carry their whole length; a unit's carries one.
    // In triode i_f is the forward level at the gate, F⁻¹((V_G − V_T0)/(n·φt)) (the same paper, eq. (1))
    let fwd = |u: &UnitAt| crate::uicm::f_inv((op.vg - u.p.vt0) / u.p.n / u.phit);
    let (if5, if6) = (fwd(&a.tri5)?, fwd(&a.tri6)?);
    let rows: Vec<(&'static str, Region, f64, f64)> = vec![
        ("MN1", Region::Saturation, op.vn - op.na, i_f(&a.casc, i, sz.m1, 1, 1.0)),
        ("MN2", Region::Saturation, vp - op.nb, i_f(&a.casc, sz.k * i, sz.m2, 1, 1.0)),
        ("MN3", Region::Saturation, op.na, i_f(&a.pair3, i, sz.m3, 1, 1.0)),
        ("MN4", Region::Saturation, op.nb - op.x5, i_f(&a.pair, sz.k * i, sz.m4, 1, 1.0)),
        ("MN5", Region::Triode, op.x5, if5),
        ("MN6", Region::Triode, op.x6, if6),
        ("MN7", Region::Saturation, op.vg - op.x6, i_f(&a.bias7, i, sz.m7, 1, sz.w7)),
        ("MNOC", Region::Saturation, IOUT_NODE - no, i_f(&a.casc, i, aux.mnoc, 1, 1.0)),
        ("MNO", Region::Saturation, no, i_f(&a.pair3, i, sz.m3, 1, 1.0)),
        ("MPAC", Region::Saturation, vdd - op.vn - vpb, i_f(&pc, sz.k * i, aux.mpbc, 1, 1.0)),
        ("MPBC", Region::Saturation, vsg - vpb, i_f(&pc, sz.k * i, aux.mpbc, 1, 1.0)),
        ("MPCC", Region::Saturation, vdd - op.vg - vpb, i_f(&pc, sz.k * i, aux.mpbc, 1, 1.0)),
    ];
    rows.into_iter()
        .map(|(dev, region, vds, f)| {
            let m = margin(region, vds.max(0.0), f, phit).with_context(|| format!("{dev} at {c}, {t} C, {vdd} V"))?;
            Ok(Margin { dev, region, vds, i_f: f, margin: if vds < 0.0 { vds } else { m } })
        })
        .collect()
}

/// Fails naming every device whose margin is not positive (out of its region), or not finite.
pub fn check_regions(ms: &[(Margin, String)]) -> Result<()> {
    let bad: Vec<String> = ms
        .iter()
        .filter(|(m, _)| !(m.margin > 0.0))
        .map(|(m, at)| format!("{} ({:?}, margin {:.1} mV at {at})", m.dev, m.region, m.margin * 1e3))
        .collect();
    if !bad.is_empty() {
        bail!("a device out of its region in the model: {}", bad.join("; "));
    }
    Ok(())
}

/// The supply current: branches A, B (k times) and C at Iref, and MS1's
/// string with V_SG = V_SD = VDD, read as one device of its string's length
/// (the string's own body effect is not in it).
pub fn idd(tab: &Tables, units: &Units, sz: &Sizes, aux: &Aux, c: &str, t: f64, vdd: f64) -> Result<(f64, f64)> {
    let i = operating_point(tab, units, c, t, sz)?.i;
    let ps = tab.unit_at(&units.pullup, c, t)?;
    let i_ms1 = aux.ms1.0 as f64 * ps.ln_sat(vdd).exp() / aux.ms1.1 as f64;
    Ok((crate::regions::idd(&[i, sz.k * i, i, i_ms1])?, i_ms1))
}

/// Monga and Halonen's square-law figures at a corner and temperature, from
/// the tables' parameters of the drawn units: eq. (13) as printed and the
/// root of eqs. (1)-(4) with (9) (src/regions.rs). MN5 carries k·Iref here,
/// so it enters as S5/k; K is the density ratio; V_TH is the unit's V_T0.
pub fn square_law(tab: &Tables, units: &Units, sz: &Sizes, ratio: f64, c: &str, t: f64) -> Result<(f64, Result<f64>)> {
    let tri = tab.params(&units.triode, c, t)?;
    let bias = tab.params(&units.bias, c, t)?;
    let (wt, lt) = tab.units[&units.triode];
    let (wb, lb) = tab.units[&units.bias];
    let phit = crate::uicm::phi_t(t);
    let kn = crate::regions::kn_from_isq(tri.isq, tri.n, phit);
    let kn7 = crate::regions::kn_from_isq(bias.isq, bias.n, phit);
    let p = crate::regions::Eq13Inputs {
        kn,
        s4_over_s3: ratio,
        s5: sz.scale * sz.m5 as f64 * wt / (sz.n5 as f64 * lt) / sz.k,
        s6: sz.scale * sz.m6 as f64 * wt / (sz.n6 as f64 * lt),
        // MN7 through the triode unit's K_n: eq. (13) has one K_n
        s7: sz.w7 * sz.m7 as f64 * wb / (sz.n7 as f64 * lb) * kn7 / kn,
        eta: tab.params(&units.pair, c, t)?.n,
        phit,
        vth5: tri.vt0,
        vth6: tri.vt0,
        vth7: bias.vt0,
    };
    Ok((crate::regions::eq13_iref(&p)?, crate::regions::loop_iref(&p)))
}

/// One whole-unit drawing of MN7 with the triode strength re-solved for the
/// target and taken on the triode unit's length (5 nm grid).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drawn {
    pub m7: u32,
    pub n7: u32,
    pub s7: f64,
    pub l_nr: f64,
    /// the predicted worst box TC over the corners weighed (ppm/°C)
    pub worst: f64,
    pub sizes: Sizes,
}

/// The `k` drawings of MN7 nearest the solved S7 (`sol.w7` against the tabled
/// unit of `w7_um` × `l7_um`), each re-solved for `target` and weighed by its
/// predicted worst box TC over `corners`.
pub fn drawings(tab: &Tables, units: &Units, sol: &Sizes, w7_um: f64, l7_um: f64, target: f64, corners: &[&str], k: usize) -> Result<Vec<Drawn>> {
    let w_tab = tab.units.get(&units.bias).with_context(|| format!("unit {} is not in the tables", units.bias))?.0;
    let tabled_l = tab.units.get(&units.triode).with_context(|| format!("unit {} is not in the tables", units.triode))?.1;
    let s7_of = |z: &Sizes| z.w7 * w_tab * z.m7 as f64 / (z.n7 as f64 * l7_um);
    let mut out = Vec::new();
    for (m7, n7) in nearest_drawings(s7_of(sol), w7_um, l7_um, MAX_STRINGS, BIAS_SERIES, k)? {
        let drawn = Sizes { m7, n7, w7: w7_um / w_tab, ..*sol };
        let (f, _) = solve_scale(tab, units, &drawn, target, MAX_ITER)?;
        let l_nr = snap_5nm(tabled_l / f.scale);
        if l_nr > crate::spec::L_MAX_UM {
            // the kit has no model of so long a unit: this drawing cannot be built
            continue;
        }
        let f = Sizes { scale: tabled_l / l_nr, ..f };
        let mut worst = 0.0f64;
        for c in corners {
            worst = worst.max(box_tc(&iref_curve(tab, units, c, &f)?)?);
        }
        out.push(Drawn { m7, n7, s7: s7_of(&drawn), l_nr, worst, sizes: f });
    }
    Ok(out)
}

/// The drawing of least predicted worst box TC; on a tie (within 1e-9) the one of more units.
pub fn pick(d: &[Drawn]) -> Result<Drawn> {
    let mut best: Option<Drawn> = None;
    for x in d {
        let better = match &best {
            None => true,
            Some(b) => x.worst < b.worst - 1e-9 || ((x.worst - b.worst).abs() <= 1e-9 && x.m7 * x.n7 > b.m7 * b.n7),
        };
        if better {
            best = Some(*x);
        }
    }
    best.with_context(|| format!("no drawing to pick from (a drawing whose triode unit would be longer than the kit's {} um is left out)", crate::spec::L_MAX_UM))
}

/// What the loop reaches at tt, 27 °C with the spec's units and the pair
/// drawn for the target: the currents at which some drawing of MN7 (1 to
/// MAX_STRINGS strings of BIAS_SERIES units) levels Iref about the null
/// temperature, as the triode unit's length runs down from the kit's
/// longest (or from the first length some drawing of MN7 levels) to where
/// no drawing of MN7 levels it any more.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reach {
    /// (Iref (A), the triode unit's length (um)) at the low and the high end
    pub low: (f64, f64),
    pub high: (f64, f64),
}

/// Lengths the reach walks, each this factor of the one before, from L_MAX_UM.
const REACH_STEP: f64 = 0.7;
/// Bisections of each end's length between two walked lengths (about 2 % in L).
const REACH_BISECT: usize = 4;
/// MN7's widths tried at each length, evenly in ln over its drawings.
const REACH_WIDTHS: usize = 5;

/// The end difference of Iref about `t_null` over Iref(27 °C) at tt, the
/// solve's second condition; None where the loop has no operating point.
fn end_difference(tab: &Tables, units: &Units, sz: &Sizes, t_null: f64) -> Option<(f64, f64)> {
    let at = |t: f64| operating_point(tab, units, "tt", t, sz).ok().map(|op| op.i);
    let (i27, lo, hi) = (at(27.0)?, at(t_null - 12.5)?, at(t_null + 12.5)?);
    let r = (hi - lo) / i27;
    r.is_finite().then_some((r, i27))
}

/// MN7's width strength, within `w7` (least, most), that levels Iref at the
/// triode strength of `base`, and Iref there; None when no width does.
fn level_at(tab: &Tables, units: &Units, base: &Sizes, w7: (f64, f64), t_null: f64, refine: bool) -> Option<(f64, f64)> {
    let r = |x: f64| end_difference(tab, units, &Sizes { w7: x.exp(), ..*base }, t_null);
    let xs: Vec<f64> = (0..REACH_WIDTHS).map(|k| w7.0.ln() + (w7.1 / w7.0).ln() * k as f64 / (REACH_WIDTHS - 1) as f64).collect();
    let rs: Vec<Option<(f64, f64)>> = xs.iter().map(|&x| r(x)).collect();
    let k = (0..REACH_WIDTHS - 1).find(|&k| matches!((rs[k], rs[k + 1]), (Some(a), Some(b)) if a.0 * b.0 <= 0.0))?;
    if !refine {
        return Some((xs[k].exp(), rs[k]?.1));
    }
    let (mut lo, mut hi, mut rlo) = (xs[k], xs[k + 1], rs[k]?.0);
    for _ in 0..12 {
        let m = 0.5 * (lo + hi);
        let rm = r(m)?.0;
        if rm * rlo > 0.0 {
            lo = m;
            rlo = rm;
        } else {
            hi = m;
        }
    }
    let x = 0.5 * (lo + hi);
    Some((x.exp(), r(x)?.1))
}

/// The loop's reach from `start`, the solver's start drawing (the pair
/// drawn for the target, MN7 at BIAS_START, of width strength `start.w7`).
/// Fails when no length and no drawing of MN7 level Iref.
pub fn reach(tab: &Tables, units: &Units, start: &Sizes, t_null: f64) -> Result<Reach> {
    let tabled_l = tab.units.get(&units.triode).with_context(|| format!("unit {} is not in the tables", units.triode))?.1;
    let (m7, n7) = (start.m7 as f64, start.n7 as f64);
    let (short, long) = (*BIAS_SERIES.start() as f64, *BIAS_SERIES.end() as f64);
    // MN7's drawings from 1 string of the longest series to MAX_STRINGS of the shortest
    let w7 = (start.w7 * n7 / (m7 * long), start.w7 * n7 * MAX_STRINGS as f64 / (m7 * short));
    let at = |l: f64, refine: bool| level_at(tab, units, &Sizes { scale: tabled_l / l, ..*start }, w7, t_null, refine);
    // from the kit's longest unit down to its shortest, 0.15 um
    let mut lengths = vec![crate::spec::L_MAX_UM];
    while lengths[lengths.len() - 1] * REACH_STEP >= 0.15 {
        lengths.push(lengths[lengths.len() - 1] * REACH_STEP);
    }
    let mut levels = Vec::new();
    for &l in &lengths {
        let ok = at(l, false).is_some();
        levels.push(ok);
        // the walk ends where the levelled lengths end
        if !ok && levels.contains(&true) {
            break;
        }
    }
    let first = levels.iter().position(|&x| x).context("no length of the triode unit and no drawing of MN7 level Iref about the null temperature")?;
    let last = levels.iter().rposition(|&x| x).expect("a levelled length");
    // each end between a levelled length and the one beyond it
    let edge = |inside: f64, outside: f64| -> f64 {
        let (mut a, mut b) = (inside.ln(), outside.ln());
        for _ in 0..REACH_BISECT {
            let m = 0.5 * (a + b);
            if at(m.exp(), false).is_some() {
                a = m;
            } else {
                b = m;
            }
        }
        a.exp()
    };
    let l_long = if first == 0 { lengths[0] } else { edge(lengths[first], lengths[first - 1]) };
    let l_short = if last + 1 < levels.len() { edge(lengths[last], lengths[last + 1]) } else { lengths[last] };
    let end = |l: f64| -> Result<(f64, f64)> {
        let (_, i) = at(l, true).with_context(|| format!("no drawing of MN7 levels Iref at the triode unit's length {l:.3} um, which the walk found levelled"))?;
        Ok((i, l))
    };
    let (a, b) = (end(l_long)?, end(l_short)?);
    Ok(if a.0 <= b.0 { Reach { low: a, high: b } } else { Reach { low: b, high: a } })
}

impl Reach {
    /// Refuses the spec's target when it lies outside the reach, at its key
    /// `iref_na`, naming the range and what moves it; `start` and `units` as
    /// the reach was found with.
    pub fn hold(&self, s: &Spec, start: &Sizes, units: &Units) -> Result<()> {
        let target = s.iref_na * 1e-9;
        if target >= self.low.0 && target <= self.high.0 {
            return Ok(());
        }
        let (what, way, change) = if target < self.low.0 {
            ("below", "lower", "more units in series or fewer strings in [fixed] MN5a, MN5b, MN6a and MN6b, or a narrower")
        } else {
            ("above", "higher", "fewer units in series or more strings in [fixed] MN5a, MN5b, MN6a and MN6b, or a wider")
        };
        let (lo, hi) = (self.low.0 * 1e9, self.high.0 * 1e9);
        Err(s.err_at(
            "iref_na",
            format!(
                "{} nA is {what} the {lo:.1} to {hi:.1} nA that the loop reaches at tt, 27 C with the spec's units (with MN3 drawn \
                 for it, {} x {} of {}, a drawing of MN7 of {} to {} strings of {} to {} units of {} levels Iref about null_temp_c \
                 while the triode unit {tri} runs from {:.2} um, the kit's longest being {} um, down to {:.2} um); give iref_na from \
                 {lo:.1} to {hi:.1} nA, or move the range {way} with {change} unit.{tri}.w_um (make tables then measures the new units)",
                s.iref_na,
                start.m3,
                start.n3,
                units.pair,
                1,
                MAX_STRINGS,
                BIAS_SERIES.start(),
                BIAS_SERIES.end(),
                units.bias,
                self.low.1,
                crate::spec::L_MAX_UM,
                self.high.1,
                tri = units.triode,
            ),
        ))
    }
}

/// The current of one PMOS self-cascode string pair (m_b strings of s_b
/// units of `pu` under m_t units of `pc`), the bottom's gate at V_SG
/// `vsg_b`, the top's at `vsg_t`, the drain `vsd` below VDD (all in the
/// pfet's own frame): the node between them is solved so that both carry
/// one current.
pub fn pmos_composite(pu: &UnitAt, pc: &UnitAt, mb: u32, sb: u32, mt: u32, vsg_b: f64, vsg_t: f64, vsd: f64) -> Result<f64> {
    let bottom = |v: f64| -> Result<f64> { Ok(mb as f64 * pu.stack_current(vsg_b, 0.0, v, sb, 1.0)?) };
    let top = |v: f64| -> Result<f64> { Ok(mt as f64 * pc.current(vsg_t, v, vsd, 1.0)?) };
    let (mut lo, mut hi) = (0.0, vsd.min(vsg_t));
    for _ in 0..50 {
        let m = 0.5 * (lo + hi);
        if bottom(m)? < top(m)? {
            lo = m;
        } else {
            hi = m;
        }
    }
    let i = bottom(0.5 * (lo + hi))?;
    if !(i > 0.0 && i.is_finite()) {
        bail!("the PMOS composite carries no current at V_SG {vsg_b}/{vsg_t} V, V_SD {vsd} V");
    }
    Ok(i)
}
