//! The TC study (docs/tc-study.md): what sets the bowl of Iref(T), and a
//! bounded search over the choices the spec fixes for the least predicted box
//! TC.
//!
//! The bowl is measured as the curvature of a least-squares parabola of
//! ln I(T) over the tables' 11 temperatures about the middle of the range,
//! 22.5 °C: a parabola c·(T − 22.5)² alone spans c·62.5² over −40..85 °C, a
//! box TC of c·62.5²/125 (the floor that no tilt removes).
//!
//! The decomposition writes Iref = I_SQ,7(T)·S7·i_f7(T) ("Design and testing
//! of a CMOS Self-Biased Current Source", section II: I = I_SQ·S·i_f in
//! saturation), so ln Iref is the sum of ln I_SQ,7 and ln i_f7 and their
//! curvatures add. I_SQ = n·μ·Cox·φt²/2 splits further into n, φt² and the
//! mobility. The freeze experiments make one UICM parameter straight in T in
//! every unit (model::Freeze) and read the bowl left.

use crate::model::{Freeze, Tables};
use crate::solver::{self, Sizes, Units};
use crate::spec::{Size, Spec};
use crate::tables::{CORNERS, TEMPS};
use anyhow::{bail, Context, Result};

/// The corner the search keeps out of its choice: neither the model's
/// prediction nor ngspice's figure at it enters the ranking or the choice
/// among the swept candidates; it is swept after the choice. (For a
/// candidate whose sizing signoff has already run, its figure there was
/// known before: docs/attempts/tc_stretch.md says where.)
pub const HELD_OUT: &str = "fs";
/// Most candidates, in rank order, drawn and swept by ngspice to find the
/// best three whose sweeps hold at every chosen corner (a candidate whose
/// sweep lands on the loop's zero-current state is rejected, and named).
pub const TRIES: usize = 10;
/// The middle of −40..85 °C, about which the bowl is fitted.
pub const T_MID: f64 = 22.5;
/// Half the range (°C).
pub const HALF: f64 = 62.5;

/// A least-squares parabola of ln y(T) about T_MID.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bowl {
    /// curvature c (1/°C²) of ln y = a + b·(T − 22.5) + c·(T − 22.5)²
    pub c2: f64,
    /// slope b (1/°C) at 22.5 °C
    pub b1: f64,
    /// the box TC of the parabola's curvature alone, c·62.5²/125·1e6 (ppm/°C)
    pub floor_ppm: f64,
}

/// The least-squares parabola of ln y at the tables' temperatures (normal
/// equations of the 3 × 3 system, solved by Cramer's rule).
pub fn bowl(y: &[f64]) -> Result<Bowl> {
    if y.len() != TEMPS.len() || y.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
        bail!("a bowl needs {} positive finite values, got {y:?}", TEMPS.len());
    }
    let mut s = [0.0f64; 5];
    let mut r = [0.0f64; 3];
    for (t, v) in TEMPS.iter().zip(y) {
        let x = t - T_MID;
        let l = v.ln();
        for (k, sk) in s.iter_mut().enumerate() {
            *sk += x.powi(k as i32);
        }
        for (k, rk) in r.iter_mut().enumerate() {
            *rk += l * x.powi(k as i32);
        }
    }
    let m = [[s[0], s[1], s[2]], [s[1], s[2], s[3]], [s[2], s[3], s[4]]];
    let det3 = |a: [[f64; 3]; 3]| a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1]) - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0]) + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]);
    let d = det3(m);
    let col = |k: usize| {
        let mut a = m;
        for (i, row) in a.iter_mut().enumerate() {
            row[k] = r[i];
        }
        det3(a) / d
    };
    let (b1, c2) = (col(1), col(2));
    Ok(Bowl { c2, b1, floor_ppm: c2 * HALF * HALF / 125.0 * 1e6 })
}

/// One candidate of the search: what the spec fixes. MN3 is m3 strings of n3
/// pair units (its inversion level follows), K the density ratio, MN5 and MN6
/// m5 and m6 strings of their [fixed] series counts (the MN6:MN5 ratio), the
/// null temperature, and MN7's unit (an index into the spec's `[study] bias`).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Candidate {
    pub m3: u32,
    pub n3: u32,
    pub ratio: f64,
    pub m5: u32,
    pub m6: u32,
    pub t_null: f64,
    pub bias: usize,
}

impl Candidate {
    /// The candidate in a message or a report.
    pub fn describe(&self) -> String {
        format!("MN3 {} x {}, K = {}, MN5 {} strings, MN6 {} strings, null {} C, bias unit {} of [study]", self.m3, self.n3, self.ratio, self.m5, self.m6, self.t_null, self.bias + 1)
    }
}

/// The fixed list of candidates, in a fixed order, for `n_bias` bias units:
/// MN3 as 1 × 2, 2 × 1 and 4 × 1 pair units (i_f about 2.3, 0.58 and 0.29 for
/// the nu unit at 100 nA), K = 4, 6 and 8, MN6 at 1 and 2 strings against
/// MN5's 4, the null temperature at 10 and 22.5 °C, and each bias unit:
/// 3 × 3 × 2 × 2 × n_bias (108 for three).
pub fn candidates(n_bias: usize) -> Vec<Candidate> {
    let mut out = Vec::new();
    for bias in 0..n_bias {
        for (m3, n3) in [(1, 2), (2, 1), (4, 1)] {
            for ratio in [4.0, 6.0, 8.0] {
                for m6 in [1, 2] {
                    for t_null in [10.0, 22.5] {
                        out.push(Candidate { m3, n3, ratio, m5: 4, m6, t_null, bias });
                    }
                }
            }
        }
    }
    out
}

/// The spec drawn as the candidate asks, MN7 at the solver's start on the
/// candidate's bias unit.
pub fn variant(s: &Spec, c: &Candidate) -> Result<Spec> {
    let mut d = s.clone();
    let bias = s.study_bias.get(c.bias).with_context(|| format!("no bias unit {} in the spec's [study]", c.bias))?.clone();
    let pair = s.solver.as_ref().context("the spec has no [solver]")?.pair.clone();
    d.solver.as_mut().expect("checked").bias = bias.clone();
    let k = d.mirror_ratio();
    let m4 = c.ratio * k * c.m3 as f64 / c.n3 as f64;
    if (m4 - m4.round()).abs() > 1e-9 {
        bail!("MN4 = {m4} units is not whole for {}", c.describe());
    }
    d.ptat_ratio = Some(c.ratio);
    d.null_temp_c = Some(c.t_null);
    let size = |unit: &str, m, s| Size { unit: unit.to_string(), m, s };
    d.sizing.insert("MN3".into(), size(&pair, c.m3, c.n3));
    d.sizing.insert("MNO".into(), size(&pair, c.m3, c.n3));
    d.sizing.insert("MN4".into(), size(&pair, m4.round() as u32, 1));
    d.sizing.insert("MN7".into(), size(&bias, solver::BIAS_START.0, solver::BIAS_START.1));
    for (dev, m) in [("MN5a", c.m5), ("MN5b", c.m5), ("MN6a", c.m6), ("MN6b", c.m6)] {
        d.sizing.get_mut(dev).with_context(|| format!("the spec draws no {dev}"))?.m = m;
    }
    crate::circuit::check(&d)?;
    Ok(d)
}

/// Most a drawing of MN7 in whole units may miss the solved S7 by, in ln
/// (15 %), for the candidate to count as drawable.
pub const DRAW_TOL: f64 = 0.1398;

/// The triode strengths (tabled length over drawn) the model is trusted at:
/// lengths within -20 % .. +25 % of the tabled unit's.
pub const TRUSTED: (f64, f64) = (0.8, 1.25);

/// A candidate sized by the solver (continuous S7 and triode strength) and its
/// predicted box TC at each corner.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub cand: Candidate,
    pub sizes: Sizes,
    /// MN3's inversion level at tt, 27 °C
    pub i_f3: f64,
    /// the solved S7 and |ln| of its nearest whole-unit drawing's ratio to it
    pub s7: f64,
    pub draw_err: f64,
    /// box TC (ppm/°C) at each of CORNERS
    pub tc: Vec<f64>,
}

impl Outcome {
    /// The worst predicted box TC over the corners the choice may look at.
    pub fn worst_chosen(&self) -> f64 {
        CORNERS.iter().zip(&self.tc).filter(|(c, _)| **c != HELD_OUT).map(|(_, t)| *t).fold(f64::NEG_INFINITY, f64::max)
    }
    pub fn drawable(&self) -> bool {
        self.draw_err <= DRAW_TOL
    }
    /// The triode strength within TRUSTED of the tabled unit's (1): the model
    /// scales the tabled unit's current by it, but the kit's threshold moves
    /// with length, so far from 1 the prediction is not to be trusted.
    pub fn trusted(&self) -> bool {
        self.sizes.scale >= TRUSTED.0 && self.sizes.scale <= TRUSTED.1
    }
}

/// Sizes the candidate with the solver and predicts its box TC at every corner.
pub fn evaluate(tab: &Tables, s: &Spec, c: &Candidate) -> Result<Outcome> {
    let d = variant(s, c)?;
    let units = solver::loop_units(&d)?;
    let start = solver::sizes_of(&d, tab)?;
    let (sz, _) = solver::solve(tab, &units, &start, s.iref_na * 1e-9, c.t_null, solver::MAX_ITER)?;
    let mut tc = Vec::new();
    for corner in CORNERS {
        tc.push(solver::box_tc(&solver::iref_curve(tab, &units, corner, &sz)?)?);
    }
    let p = tab.params(&units.pair, "tt", 27.0)?;
    let i_f3 = s.iref_na * 1e-9 / (p.isq * d.aspect("MN3"));
    let (wt, _) = tab.units[&units.bias];
    let u = &d.units[&units.bias];
    let s7 = sz.w7 * wt * sz.m7 as f64 / (sz.n7 as f64 * u.l_um);
    let (m, n) = solver::nearest_drawings(s7, u.w_um, u.l_um, solver::MAX_STRINGS, solver::BIAS_SERIES, 1)?[0];
    let draw_err = (m as f64 * u.w_um / (n as f64 * u.l_um) / s7).ln().abs();
    Ok(Outcome { cand: *c, sizes: sz, i_f3, s7, draw_err, tc })
}

/// Ranks outcomes: the drawable and trusted ones first, then the drawable
/// ones, then the rest, each group by its worst predicted box TC over the
/// chosen corners, least first; a tie keeps the list's order (a stable sort).
pub fn rank(mut v: Vec<Outcome>) -> Vec<Outcome> {
    let group = |o: &Outcome| match (o.drawable(), o.trusted()) {
        (true, true) => 0,
        (true, false) => 1,
        _ => 2,
    };
    v.sort_by(|a, b| group(a).cmp(&group(b)).then(a.worst_chosen().total_cmp(&b.worst_chosen())));
    v
}

/// The factors of Iref(T) at a corner for a sizing: (name, values at the 11
/// temperatures), each normalised to its value at 27 °C where it is a ratio.
pub fn factors(tab: &Tables, units: &Units, sz: &Sizes, corner: &str) -> Result<Vec<(&'static str, Vec<f64>)>> {
    let iref = solver::iref_curve(tab, units, corner, sz)?;
    let at = |t: f64| -> Result<(f64, f64, f64, f64)> {
        let b = tab.params(&units.bias, corner, t)?;
        let r = tab.params(&units.triode, corner, t)?;
        Ok((b.isq, b.n, b.vt0, r.vt0))
    };
    let mut isq = Vec::new();
    let mut n = Vec::new();
    let mut dvt = Vec::new();
    let mut phit2 = Vec::new();
    for &t in TEMPS.iter() {
        let (q, nn, v7, v5) = at(t)?;
        isq.push(q);
        n.push(nn);
        dvt.push(v7 - v5);
        phit2.push(crate::uicm::phi_t(t).powi(2));
    }
    let (w, l) = tab.units[&units.bias];
    let s7 = sz.w7 * sz.m7 as f64 * w / (sz.n7 as f64 * l);
    let if7: Vec<f64> = iref.iter().zip(&isq).map(|(i, q)| i / (q * s7)).collect();
    let mu: Vec<f64> = isq.iter().zip(&n).zip(&phit2).map(|((q, nn), p)| q / (nn * p)).collect();
    Ok(vec![("Iref", iref), ("I_SQ,7", isq), ("i_f7", if7), ("n_7", n), ("phit^2", phit2), ("mu Cox (I_SQ/(n phit^2))", mu), ("V_T0,7 - V_T0,5 (V)", dvt)])
}

/// The bowl of Iref at a corner with one parameter frozen straight in T.
pub fn frozen_bowl(tab: &Tables, units: &Units, sz: &Sizes, corner: &str, f: Freeze) -> Result<(Bowl, f64)> {
    let mut t = tab.clone();
    t.freeze = f;
    let curve = solver::iref_curve(&t, units, corner, sz)?;
    Ok((bowl(&curve)?, solver::box_tc(&curve)?))
}
