//! The unified current-control model (UICM) and the self-cascode relations,
//! after "Design and testing of a CMOS Self-Biased Current Source" (Bolzan,
//! Storck, Schneider, Galup-Montoro), section II.
//!
//! Inversion levels i (i_f, i_r) are normalised currents: I_D = I_SQ·S·(i_f − i_r).
//! Every function refuses an inversion level that is not a positive finite
//! number, and a result that is not finite, so no NaN is ever passed on.

use anyhow::{bail, Result};

/// Largest Newton step count of the inverse.
pub const MAX_ITER: usize = 100;

fn level(i: f64, what: &str) -> Result<f64> {
    if !(i > 0.0) || !i.is_finite() {
        bail!("{what}: the inversion level must be a positive finite number, got {i}");
    }
    Ok(i)
}

fn finite(x: f64, what: &str) -> Result<f64> {
    if !x.is_finite() {
        bail!("{what}: the result is not finite ({x})");
    }
    Ok(x)
}

/// F(i) = √(1+i) − 2 + ln(√(1+i) − 1), the normalised V_P − V_S,D over φt (eq. (5)).
pub fn f(i: f64) -> Result<f64> {
    let i = level(i, "F(i)")?;
    let s = (1.0 + i).sqrt();
    // √(1+i) − 1 written as i/(√(1+i) + 1): no cancellation at small i
    let q = i / (s + 1.0);
    finite(s - 2.0 + q.ln(), "F(i)")
}

/// dF/di = 1/(2(√(1+i) − 1)), from eq. (5).
pub fn df(i: f64) -> Result<f64> {
    let i = level(i, "F'(i)")?;
    let q = i / ((1.0 + i).sqrt() + 1.0);
    finite(1.0 / (2.0 * q), "F'(i)")
}

/// The inverse of F: the i with F(i) = v (eq. (5) solved for i by Newton on q = √(1+i) − 1).
pub fn f_inv(v: f64) -> Result<f64> {
    if !v.is_finite() {
        bail!("F⁻¹(v): v must be finite, got {v}");
    }
    // F = q − 1 + ln q with q > 0; g(q) = q − 1 + ln q − v is increasing and concave
    let mut q = if v > 0.0 { v + 1.0 } else { (v + 1.0).exp().min(1.0) };
    for _ in 0..MAX_ITER {
        let g = q - 1.0 + q.ln() - v;
        let step = g / (1.0 + 1.0 / q);
        let next = q - step;
        // a Newton step from the left of a concave increasing function never overshoots;
        // keep q positive from the right
        q = if next > 0.0 { next } else { q / 2.0 };
        if (step / q).abs() < 1e-14 {
            // (q + 1)^2 - 1 written as q (q + 2): no cancellation when q is small
            let i = q * (q + 2.0);
            return level(i, "F⁻¹(v)");
        }
    }
    bail!("F⁻¹({v}): no convergence in {MAX_ITER} Newton steps")
}

/// α = 1 + S2/S1, the self-cascode ratio (eq. (3)).
pub fn alpha(s1: f64, s2: f64) -> Result<f64> {
    if !(s1 > 0.0) || !(s2 > 0.0) || !s1.is_finite() || !s2.is_finite() {
        bail!("α: the aspect ratios must be positive finite numbers, got S1 = {s1}, S2 = {s2}");
    }
    Ok(1.0 + s2 / s1)
}

/// i_f2 = i_f1/α, the top device's inversion level (eq. (3)).
pub fn if2(if1: f64, alpha: f64) -> Result<f64> {
    let if1 = level(if1, "i_f1")?;
    if !(alpha > 1.0) || !alpha.is_finite() {
        bail!("i_f2: α must be a finite number above 1, got {alpha}");
    }
    Ok(if1 / alpha)
}

/// V_DS1/φt = F(i_f1) − F(i_f1/α), the self-cascode's PTAT voltage (eq. (4)).
pub fn vds1(if1: f64, alpha: f64) -> Result<f64> {
    Ok(f(if1)? - f(if2(if1, alpha)?)?)
}

/// V_DS1/φt in weak inversion: ln α (eq. (8)).
pub fn vds1_weak(alpha: f64) -> Result<f64> {
    if !(alpha > 1.0) || !alpha.is_finite() {
        bail!("V_DS1: α must be a finite number above 1, got {alpha}");
    }
    Ok(alpha.ln())
}

/// V_DS1/φt in weak and moderate inversion: ln α + (α − 1)/(4α)·i_f1 (eq. (7)).
pub fn vds1_moderate(if1: f64, alpha: f64) -> Result<f64> {
    let if1 = level(if1, "i_f1")?;
    Ok(vds1_weak(alpha)? + (alpha - 1.0) / (4.0 * alpha) * if1)
}

/// 1/S_e = 1/S1 + 1/S2, the composite's equivalent aspect ratio (eq. (11)).
pub fn s_equiv(s1: f64, s2: f64) -> Result<f64> {
    if !(s1 > 0.0) || !(s2 > 0.0) || !s1.is_finite() || !s2.is_finite() {
        bail!("S_e: the aspect ratios must be positive finite numbers, got S1 = {s1}, S2 = {s2}");
    }
    Ok(1.0 / (1.0 / s1 + 1.0 / s2))
}

/// φt = kT/q in volts at a temperature in °C.
pub fn phi_t(temp_c: f64) -> f64 {
    const K_OVER_Q: f64 = 8.617_333_262e-5; // V/K, CODATA 2018 Boltzmann constant over e
    K_OVER_Q * (temp_c + 273.15)
}
