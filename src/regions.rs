//! Operating regions, region margins, the supply current, and the hand
//! estimates of Iref of the self-cascode beta multiplier of "A Compact
//! Untrimmed 48ppm/°C All MOS Current Reference Circuit" (Monga, Halonen),
//! section II-B.
//!
//! Every function here is pure. The fallible ones refuse inputs that are not
//! finite (or out of their range) and results that are not finite, so no NaN
//! is passed on.
//!
//! Three square-law estimates of Iref are given, because the printed
//! eq. (13) does not follow from the equations it is said to combine:
//!
//! - [`eq13_iref`] is eq. (13) as printed, with μ0·K_n read as K_n (K_n is
//!   μ·Cox already).
//! - [`eq569_iref`] is the root of eq. (6) = eq. (9), eq. (6) being built on
//!   eq. (5).
//! - [`loop_iref`] is the root of eqs. (1)–(4) and (9) without eq. (5).
//!
//! Where they differ, with a = √(2·Iref/(K_n·S7)) the overdrive of MN7 (eq. (2)),
//! L = η·φt·ln K the V_DS5 of eq. (9), d = V_TH7 − V_TH6 and
//! c = 2·V_TH5 − V_TH7 − V_TH6:
//!
//! 1. Eqs. (1)–(4) give V_DS6 = V_G − V_TH7 − a and the quadratic
//!    (V_G − V_TH6)(V_G − V_TH7 − a) = S7·a²/(2·S6), whose roots are
//!    V_G = [(a + V_TH7 + V_TH6) ± √((a + d)² + 2·(S7/S6)·a²)]/2.
//!    Eq. (5) keeps the mean and drops the root term. With eq. (5),
//!    V_DS6 = −(a + d)/2 and the current of MN6 by eq. (4) is
//!    −K_n·S6·(a + d)²/4 ≤ 0, so eq. (5) describes no operating point in which
//!    MN6 carries Iref. Eq. (6) (which follows from eqs. (4) and (5)) is
//!    positive only for a < c, i.e. V_G < V_TH5 by eq. (5), where MN5 would
//!    be off by eq. (4). When 2·V_TH5 ≤ V_TH6 + V_TH7, eq. (6) = eq. (9) has no
//!    root and [`eq569_iref`] fails.
//! 2. Eq. (6) = eq. (9) is a quadratic in a,
//!    a² + 2(d + r)·a + d² − 2·r·c = 0 with r = S5·L/S6: its Iref depends on
//!    S5 and S6 only through S5/S6, and scaling S5, S6, S7 by λ scales Iref by
//!    λ (as it does for eqs. (1)–(4) and (9)). Eq. (13) as printed has S5/S6²
//!    in its PTAT term and S5/S6 in its cross term, so under the same scaling
//!    its PTAT term is unchanged while the other two scale by λ: eq. (13) is not
//!    the root of eq. (6) = eq. (9), nor of eqs. (1)–(4) and (9).
//!
//! At the point of tests/regions.rs (K_n = 200 µA/V², η = 1.4,
//! φt = 25.85 mV, K = 8, S5 = 0.3, S6 = 0.06, S7 = 0.14, V_TH5 = V_TH6 =
//! 0.55 V, V_TH7 = 0.62 V) eq. (13) gives 7.0102 µA, eq. (6) = eq. (9) has no
//! root, and eqs. (1)–(4) with (9) give 4.6046 µA.

use anyhow::{bail, Result};

/// The region a device is meant to be in.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Region {
    Saturation,
    Triode,
}

/// The inputs of the square-law estimates of Iref (eq. (13) and its sources).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Eq13Inputs {
    /// K_n = μ·Cox (A/V²)
    pub kn: f64,
    /// K of the PTAT term: the current-DENSITY ratio of MN3 to MN4 (above 1).
    /// The paper's pair carries equal currents, so K = S4/S3 there; with
    /// branch B carrying k times branch A, K = (S4/S3)/k.
    pub s4_over_s3: f64,
    /// aspect ratio W/L of the composite MN5
    pub s5: f64,
    /// aspect ratio W/L of the composite MN6
    pub s6: f64,
    /// aspect ratio W/L of MN7
    pub s7: f64,
    /// subthreshold slope factor η (n)
    pub eta: f64,
    /// φt = kT/q at the temperature of the estimate (V)
    pub phit: f64,
    pub vth5: f64,
    pub vth6: f64,
    pub vth7: f64,
}

/// Smallest and largest Iref the root finders search (A).
pub const IREF_MIN: f64 = 1e-12;
pub const IREF_MAX: f64 = 1e-3;
/// Points of the scan in ln Iref that brackets a root before the bisection.
pub const SCAN_POINTS: usize = 600;

fn finite(x: f64, what: &str) -> Result<f64> {
    if !x.is_finite() {
        bail!("{what}: not a finite number ({x})");
    }
    Ok(x)
}

fn positive(x: f64, what: &str) -> Result<f64> {
    if !(x > 0.0) || !x.is_finite() {
        bail!("{what}: must be a positive finite number, got {x}");
    }
    Ok(x)
}

/// V_DSsat = φt·(√(1 + i_f) + 3), "CMOS Analog Design Using All-Region MOSFET Modeling" (Schneider, Galup-Montoro), chapter 3, saturation voltage.
pub fn vdsat(phit: f64, i_f: f64) -> f64 {
    phit * ((1.0 + i_f).sqrt() + 3.0)
}

/// V_DS − V_DSsat in saturation, V_DSsat − V_DS in triode; V_DSsat as in [`vdsat`] ("CMOS Analog Design Using All-Region MOSFET Modeling", chapter 3).
///
/// A positive margin means the device is in the region it is meant to be in.
/// V_DS is the magnitude (V_SD for a PMOS); a negative V_DS, a negative i_f,
/// φt ≤ 0 or any non-finite input fails.
pub fn margin(region: Region, vds: f64, i_f: f64, phit: f64) -> Result<f64> {
    let vds = finite(vds, "margin: V_DS")?;
    if vds < 0.0 {
        bail!("margin: V_DS must not be negative, got {vds}");
    }
    let i_f = finite(i_f, "margin: i_f")?;
    if i_f < 0.0 {
        bail!("margin: i_f must not be negative, got {i_f}");
    }
    let phit = positive(phit, "margin: φt")?;
    let sat = vdsat(phit, i_f);
    let m = match region {
        Region::Saturation => vds - sat,
        Region::Triode => sat - vds,
    };
    finite(m, "margin")
}

/// The least margin and whose it is (the first of equal least ones); fails on an empty list or a non-finite margin.
pub fn worst(margins: &[(String, f64)]) -> Result<(String, f64)> {
    let mut least: Option<&(String, f64)> = None;
    for entry in margins {
        if !entry.1.is_finite() {
            bail!("worst: the margin of {} is not a finite number ({})", entry.0, entry.1);
        }
        if least.is_none_or(|l| entry.1 < l.1) {
            least = Some(entry);
        }
    }
    match least {
        Some((name, m)) => Ok((name.clone(), *m)),
        None => bail!("worst: no margins given"),
    }
}

fn check(p: &Eq13Inputs) -> Result<()> {
    positive(p.kn, "K_n")?;
    positive(p.s5, "S5")?;
    positive(p.s6, "S6")?;
    positive(p.s7, "S7")?;
    positive(p.eta, "η")?;
    positive(p.phit, "φt")?;
    finite(p.vth5, "V_TH5")?;
    finite(p.vth6, "V_TH6")?;
    finite(p.vth7, "V_TH7")?;
    if !(p.s4_over_s3 > 1.0) || !p.s4_over_s3.is_finite() {
        bail!("the PTAT density ratio K must be a finite number above 1 (V_DS5 = η·φt·ln K > 0), got {}", p.s4_over_s3);
    }
    Ok(())
}

fn result(i: f64, what: &str) -> Result<f64> {
    let i = finite(i, what)?;
    if i < 0.0 {
        bail!("{what}: Iref is negative ({i})");
    }
    Ok(i)
}

/// V_DS5 = η·φt·ln K, "A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit", section II-B, eq. (9).
pub fn vds5(p: &Eq13Inputs) -> f64 {
    p.eta * p.phit * p.s4_over_s3.ln()
}

/// Iref = K_n·S7/(4·S6²)·[2·S5·L² + S6²·(V_TH6 − V_TH7)² + 2·S5·S6·L·(2·V_TH5 + V_TH7 − 3·V_TH6)], L = η·φt·ln K, "A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit", section II-B, eq. (13) as printed (μ0·K_n read as K_n).
///
/// Not the root of the equations it is said to combine: see the module
/// comment. Fails on a non-finite or negative result.
pub fn eq13_iref(p: &Eq13Inputs) -> Result<f64> {
    check(p)?;
    let l = vds5(p);
    let dv = p.vth6 - p.vth7;
    let bracket = 2.0 * p.s5 * l * l
        + p.s6 * p.s6 * dv * dv
        + 2.0 * p.s5 * p.s6 * l * (2.0 * p.vth5 + p.vth7 - 3.0 * p.vth6);
    result(p.kn * p.s7 / (4.0 * p.s6 * p.s6) * bracket, "eq. (13)")
}

/// The overdrive of MN7, a = √(2·Iref/(K_n·S7)), "A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit", section II-B, eq. (2).
pub fn overdrive7(p: &Eq13Inputs, iref: f64) -> f64 {
    (2.0 * iref / (p.kn * p.s7)).sqrt()
}

/// V_DS5 of eq. (6), "A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit", section II-B; None where its denominator is not positive.
pub fn eq6_vds5(p: &Eq13Inputs, iref: f64) -> Option<f64> {
    let a = overdrive7(p, iref);
    let den = 2.0 * p.s5 * (2.0 * p.vth5 - a - p.vth7 - p.vth6);
    if !(den > 0.0) {
        return None;
    }
    let num = a + p.vth7 - p.vth6;
    Some(p.s6 * num * num / den)
}

/// The root of eq. (6) = eq. (9) for Iref, "A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit", section II-B.
///
/// Solved by bisection in ln Iref between [`IREF_MIN`] and [`IREF_MAX`]
/// after a scan of [`SCAN_POINTS`] points that brackets a sign change in the
/// domain of eq. (6) (a < 2·V_TH5 − V_TH7 − V_TH6). Fails when the scan finds
/// no sign change (as when 2·V_TH5 ≤ V_TH6 + V_TH7), or more than one (when
/// V_TH7 < V_TH6 eq. (6) is not monotonic in Iref). Two roots closer than a
/// scan step are not seen. Where this differs from eq. (13) and why: see the
/// module comment.
pub fn eq569_iref(p: &Eq13Inputs) -> Result<f64> {
    check(p)?;
    let l = vds5(p);
    let i = root_ln_i(|i| eq6_vds5(p, i).map(|v| v - l), "eq. (6) = eq. (9)")?;
    result(i, "eq. (6) = eq. (9)")
}

/// V_G and V_DS6 of eqs. (1)–(4) at a given Iref (the root of the quadratic in V_G with V_DS6 > 0), "A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit", section II-B.
pub fn loop_vg_vds6(p: &Eq13Inputs, iref: f64) -> (f64, f64) {
    let a = overdrive7(p, iref);
    // V_DS6 = v solves S6·(V_TH7 − V_TH6 + a + v)·v = S7·a²/2 (eqs. (1)–(4)); with
    // x = V_TH7 − V_TH6 + a, v = [−x + √(x² + 2ρa²)]/2, ρ = S7/S6
    let x = p.vth7 - p.vth6 + a;
    let y = 2.0 * p.s7 / p.s6 * a * a;
    let root = (x * x + y).sqrt();
    // for x > 0 written as y/(2(x + √(x² + y))): no cancellation
    let v = if x > 0.0 { y / (2.0 * (x + root)) } else { (root - x) / 2.0 };
    (p.vth7 + a + v, v)
}

/// V_DS5 = S7·a²/(2·S5·(V_G − V_TH5)) from eqs. (1)–(4), "A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit", section II-B; None where V_G ≤ V_TH5.
pub fn loop_vds5(p: &Eq13Inputs, iref: f64) -> Option<f64> {
    let a = overdrive7(p, iref);
    let (vg, _) = loop_vg_vds6(p, iref);
    let ov5 = vg - p.vth5;
    if !(ov5 > 0.0) {
        return None;
    }
    Some(p.s7 * a * a / (2.0 * p.s5 * ov5))
}

/// The root of eqs. (1)–(4) with eq. (9) for Iref, without eq. (5), "A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit", section II-B.
///
/// The same square-law model as eq. (13) (MN7 saturated by eq. (2), MN5 and
/// MN6 in deep triode by eq. (4), V_DS5 by eq. (9)), solved as in
/// [`eq569_iref`] over the domain V_G > V_TH5 (V_G increases with Iref, so
/// the domain is one interval). Fails on no sign change or more than one.
pub fn loop_iref(p: &Eq13Inputs) -> Result<f64> {
    check(p)?;
    let l = vds5(p);
    let i = root_ln_i(|i| loop_vds5(p, i).map(|v| v - l), "eqs. (1)-(4), (9)")?;
    result(i, "eqs. (1)-(4), (9)")
}

/// The one sign change of g over [IREF_MIN, IREF_MAX] by a scan in ln I, then bisection in ln I; g is None outside its domain, which must be one interval.
fn root_ln_i(g: impl Fn(f64) -> Option<f64>, what: &str) -> Result<f64> {
    let (lo, hi) = (IREF_MIN.ln(), IREF_MAX.ln());
    let at = |k: usize| lo + (hi - lo) * k as f64 / (SCAN_POINTS - 1) as f64;
    let mut brackets = Vec::new();
    let mut prev: Option<(f64, f64)> = None;
    for k in 0..SCAN_POINTS {
        let x = at(k);
        let cur = g(x.exp()).filter(|v| v.is_finite()).map(|v| (x, v));
        if let (Some((x0, g0)), Some((x1, g1))) = (prev, cur) {
            if (g0 >= 0.0) != (g1 >= 0.0) {
                brackets.push((x0, g0, x1));
            }
        }
        prev = cur;
    }
    let (mut a, ga, mut b) = match brackets.as_slice() {
        [] => bail!("{what}: no sign change between {IREF_MIN:e} A and {IREF_MAX:e} A"),
        [one] => *one,
        more => bail!("{what}: {} sign changes between {IREF_MIN:e} A and {IREF_MAX:e} A", more.len()),
    };
    let up = ga >= 0.0;
    for _ in 0..200 {
        if b - a < 1e-14 {
            break;
        }
        let m = 0.5 * (a + b);
        let Some(gm) = g(m.exp()) else {
            bail!("{what}: left the domain inside a bracket at {:e} A", m.exp());
        };
        if (gm >= 0.0) == up {
            a = m;
        } else {
            b = m;
        }
    }
    finite((0.5 * (a + b)).exp(), what)
}

/// K_n = μ·Cox = 2·I_SQ/(n·φt²), from I_SQ = n·μ·Cox·φt²/2 ("CMOS Analog Design Using All-Region MOSFET Modeling", the specific current I_SQ of "Design and testing of a CMOS Self-Biased Current Source", section II).
pub fn kn_from_isq(isq_per_square: f64, n: f64, phit: f64) -> f64 {
    2.0 * isq_per_square / (n * phit * phit)
}

/// The supply current: the sum of the branch currents (Kirchhoff's current law at the supply); fails on an empty list, a negative or a non-finite entry.
pub fn idd(branch_currents: &[f64]) -> Result<f64> {
    if branch_currents.is_empty() {
        bail!("idd: no branch currents given");
    }
    for (k, &i) in branch_currents.iter().enumerate() {
        if !i.is_finite() || i < 0.0 {
            bail!("idd: branch {k} carries {i}, not a non-negative finite current");
        }
    }
    finite(branch_currents.iter().sum(), "idd")
}
