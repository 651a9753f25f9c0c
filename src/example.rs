//! `ditsize example`: the worked example of "Design and testing of a CMOS
//! Self-Biased Current Source" (Bolzan, Storck, Schneider, Galup-Montoro),
//! section III-B, rerun from its stated inputs with the model of src/uicm.rs.
//!
//! The example is solved with uicm::f; its equations are then evaluated again
//! in the charge form (q = √(1+i) − 1, V/φt = q − 1 + ln q), written here and
//! not through the F under test, so that a wrong F cannot satisfy its own
//! equations. It gates only on those residuals; the paper's figures are
//! printed beside the tool's, never used as a gate.

use crate::uicm;
use anyhow::{anyhow, bail, Result};

/// Bound on each equation residual (dimensionless: volts over φt, or relative).
pub const RESIDUAL_BOUND: f64 = 1e-9;
/// Largest bisection step count of a solve.
pub const MAX_ITER: usize = 200;

/// The stated inputs of section III-B.
#[derive(Debug, Clone, Copy)]
pub struct Inputs {
    /// I_OUT (A); fixes the aspect ratios with I_SQ, not the inversion levels
    pub iout_a: f64,
    /// V_REF/φt
    pub vref_phit: f64,
    /// ΔV_REF (V)
    pub dvref_v: f64,
    /// ΔI_OUT/I_OUT
    pub di_rel: f64,
    /// offset V_off (V)
    pub voff_v: f64,
    /// temperature of φt (°C); the paper does not state it
    pub temp_c: f64,
}

pub const PAPER_INPUTS: Inputs =
    Inputs { iout_a: 10e-9, vref_phit: 3.0, dvref_v: 0.5e-3, di_rel: 0.10, voff_v: 1e-3, temp_c: 27.0 };

/// The paper's results (section III-B): α1, i_f1, α3, i_f3.
pub const PAPER: [(&str, f64); 4] = [("alpha1", 16.9), ("i_f1", 0.808), ("alpha3", 11.2), ("i_f3", 2.45)];

#[derive(Debug, Clone, PartialEq)]
pub struct Solution {
    pub alpha1: f64,
    pub if1: f64,
    pub alpha3: f64,
    pub if3: f64,
}

/// i_f1 from eq. (12): ΔV_REF/φt = (α1 − 1)/(4α1) · (ΔI/I) · i_f1.
fn if1_of(inp: &Inputs, alpha1: f64) -> f64 {
    inp.dvref_v / uicm::phi_t(inp.temp_c) * 4.0 * alpha1 / ((alpha1 - 1.0) * inp.di_rel)
}

/// A root of g in [lo, hi] by bisection; fails on a bracket without a sign
/// change, on a non-finite value and on reaching MAX_ITER.
pub fn bisect(what: &str, mut lo: f64, mut hi: f64, g: impl Fn(f64) -> Result<f64>) -> Result<f64> {
    let (mut glo, ghi) = (g(lo)?, g(hi)?);
    if !glo.is_finite() || !ghi.is_finite() {
        bail!("{what}: the function is not finite at the bracket ends");
    }
    if glo.signum() == ghi.signum() {
        bail!("{what}: no root between {lo} and {hi} (the function has one sign there)");
    }
    for _ in 0..MAX_ITER {
        let mid = 0.5 * (lo + hi);
        if (hi - lo) <= 1e-15 * mid.abs() {
            return Ok(mid);
        }
        let gm = g(mid)?;
        if !gm.is_finite() {
            bail!("{what}: the function is not finite at {mid}");
        }
        if gm.signum() == glo.signum() {
            lo = mid;
            glo = gm;
        } else {
            hi = mid;
        }
    }
    bail!("{what}: the solve reached its {MAX_ITER} steps")
}

/// Solves the example with uicm::f.
pub fn solve(inp: &Inputs) -> Result<Solution> {
    let phit = uicm::phi_t(inp.temp_c);
    // α1 and i_f1: eq. (4) with i_f1 from eq. (12)
    let alpha1 = bisect("alpha1", 1.0 + 1e-6, 1e4, |a| {
        let i = if1_of(inp, a);
        Ok(uicm::vds1(i, a)? - inp.vref_phit)
    })?;
    let if1 = if1_of(inp, alpha1);
    // α3 from eq. (14): (Δi_f3/i_f3)/(V_off/φt) = 1/(ln α1 − ln α3)
    let alpha3 = alpha1 * (-(inp.voff_v / phit) / inp.di_rel).exp();
    if !(alpha3 > 1.0) || !(alpha3 < alpha1) {
        bail!("alpha3 = {alpha3} is outside 1 < alpha3 < alpha1 = {alpha1}, where eq. (14) holds");
    }
    // i_f3 from eq. (9): ln α1 = F(i_f3) − F(i_f3/α3)
    let if3 = bisect("i_f3", 1e-9, 1e6, |i| Ok(uicm::vds1(i, alpha3)? - alpha1.ln()))?;
    Ok(Solution { alpha1, if1, alpha3, if3 })
}

/// V/φt = q − 1 + ln q with q = √(1+i) − 1: the charge form of eq. (5), kept
/// apart from uicm::f.
pub fn v_charge(i: f64) -> f64 {
    let q = (1.0 + i).sqrt() - 1.0;
    q - 1.0 + q.ln()
}

/// Each equation's residual at a solution, in the charge form.
pub fn residuals(inp: &Inputs, s: &Solution) -> Vec<(&'static str, f64)> {
    let phit = uicm::phi_t(inp.temp_c);
    let if1_12 = inp.dvref_v / phit * 4.0 * s.alpha1 / ((s.alpha1 - 1.0) * inp.di_rel);
    vec![
        ("eq. (4): V_REF/phit = V(i_f1) - V(i_f1/alpha1)", v_charge(s.if1) - v_charge(s.if1 / s.alpha1) - inp.vref_phit),
        ("eq. (12): i_f1 from dV_REF, relative", (s.if1 - if1_12) / if1_12),
        ("eq. (14): ln alpha1 - ln alpha3 = (V_off/phit)/(dI/I)", s.alpha1.ln() - s.alpha3.ln() - inp.voff_v / phit / inp.di_rel),
        ("eq. (9): ln alpha1 = V(i_f3) - V(i_f3/alpha3)", v_charge(s.if3) - v_charge(s.if3 / s.alpha3) - s.alpha1.ln()),
    ]
}

/// Fails on the first residual that is not finite or past `bound`.
pub fn gate(res: &[(&str, f64)], bound: f64) -> Result<()> {
    for (name, r) in res {
        if !(r.abs() <= bound) {
            bail!("residual of {name} is {r:e}, past its bound {bound:e}");
        }
    }
    Ok(())
}

/// The printed table: the tool's figures beside the paper's, then the residuals.
pub fn table(inp: &Inputs, s: &Solution, res: &[(&str, f64)]) -> String {
    let mut out = format!(
        "worked example, \"Design and testing of a CMOS Self-Biased Current Source\", section III-B\n\
         inputs: I_OUT = {} nA, V_REF = {} phit, dV_REF = {} mV, dI_OUT/I_OUT = {} %, V_off = {} mV, phit = {:.4} mV ({} C)\n\
         {:<8} {:>10} {:>10} {:>8}\n",
        inp.iout_a * 1e9,
        inp.vref_phit,
        inp.dvref_v * 1e3,
        inp.di_rel * 100.0,
        inp.voff_v * 1e3,
        uicm::phi_t(inp.temp_c) * 1e3,
        inp.temp_c,
        "figure",
        "ditsize",
        "paper",
        "ratio"
    );
    let ours = [s.alpha1, s.if1, s.alpha3, s.if3];
    for ((name, paper), v) in PAPER.iter().zip(ours) {
        out += &format!("{name:<8} {v:>10.4} {paper:>10.4} {:>8.4}\n", v / paper);
    }
    for (name, r) in res {
        out += &format!("residual {r:>10.2e}  {name}\n");
    }
    out
}

/// Runs the example: the table, or an error naming what does not hold.
pub fn run(inp: &Inputs) -> Result<String> {
    let s = solve(inp).map_err(|e| anyhow!("the worked example does not hold: {e:#}"))?;
    let res = residuals(inp, &s);
    let t = table(inp, &s, &res);
    gate(&res, RESIDUAL_BOUND).map_err(|e| anyhow!("{t}the worked example does not hold: {e:#}"))?;
    Ok(t)
}
