//! The mismatch budget (docs/iref100n-mismatch.md): one row per source of
//! Iref's mismatch, in the style of Table I of "Variability-aware design of
//! 55 nA current reference with 1.4% standard deviation and 290 nW power
//! consumption" (Cucchi, Di Pascoli, Iannaccone), section III.
//!
//! Each device's gate-referred offset σ(V_GS) is the mismatch table's
//! σ(ΔV_GS) of a pair of its units at its inversion level, over √2 (one
//! device of the pair) and over √N for a device of N units (Pelgrom's area
//! law, "Matching properties of MOS transistors", eq. (9)). Its share of
//! σ(Iref)/Iref is |∂ln Iref/∂V_GS|·σ(V_GS), the sensitivity by a central
//! difference of the table model (src/solver.rs, `Offsets`). The sources add
//! as a root sum of squares: the devices' offsets are independent.

use crate::mismatch::Level;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// σ(ΔV_GS) of a pair of `unit` at inversion level `i_f` (V), from the
/// mismatch table's rows (src/mismatch.rs reads and checks it): linear in
/// ln i_f between the table's levels; beyond its first or last level, that
/// level's value (the second field says so). Fails when the unit has no rows.
pub fn sigma_at(table: &[Level], unit: &str, i_f: f64) -> Result<(f64, bool)> {
    if !(i_f > 0.0) || !i_f.is_finite() {
        bail!("an inversion level must be positive, got {i_f}");
    }
    let mut rows: Vec<&Level> = table.iter().filter(|r| r.unit == unit).collect();
    if rows.is_empty() {
        bail!("the mismatch table has no rows of unit {unit} (make tables)");
    }
    rows.sort_by(|a, b| a.i_f.total_cmp(&b.i_f));
    let (first, last) = (rows[0], rows[rows.len() - 1]);
    if i_f <= first.i_f {
        return Ok((first.sigma_mv * 1e-3, i_f < first.i_f));
    }
    if i_f >= last.i_f {
        return Ok((last.sigma_mv * 1e-3, i_f > last.i_f));
    }
    for w in rows.windows(2) {
        if i_f <= w[1].i_f {
            let x = (i_f / w[0].i_f).ln() / (w[1].i_f / w[0].i_f).ln();
            return Ok(((w[0].sigma_mv + x * (w[1].sigma_mv - w[0].sigma_mv)) * 1e-3, false));
        }
    }
    unreachable!("i_f lies within the table's levels")
}

/// One device of the budget.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub unit: String,
    /// units drawn (m × s)
    pub units: u32,
    /// gate area (µm²)
    pub area_um2: f64,
    pub i_f: f64,
    /// σ(V_GS) of this one device (V)
    pub sigma_vgs: f64,
    /// ∂ln Iref/∂V_GS (1/V)
    pub sens: f64,
    /// σ(V_GS) read at the table's last or first level
    pub clamped: bool,
}

impl Device {
    /// The device's share of σ(Iref)/Iref.
    pub fn contribution(&self) -> f64 {
        self.sens.abs() * self.sigma_vgs
    }
}

/// One source: devices grouped by what they are in the circuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub name: &'static str,
    pub devices: Vec<Device>,
}

impl Source {
    pub fn contribution(&self) -> f64 {
        self.devices.iter().map(|d| d.contribution().powi(2)).sum::<f64>().sqrt()
    }
    pub fn area_um2(&self) -> f64 {
        self.devices.iter().map(|d| d.area_um2).sum()
    }
}

/// The total σ(Iref)/Iref, the root sum of squares of the sources; fails on
/// none or on a non-finite contribution.
pub fn total(sources: &[Source]) -> Result<f64> {
    if sources.is_empty() {
        bail!("a budget needs at least one source");
    }
    let mut s = 0.0;
    for src in sources {
        let c = src.contribution();
        if !c.is_finite() {
            bail!("source {}: a contribution is not finite", src.name);
        }
        s += c * c;
    }
    Ok(s.sqrt())
}

/// The source of the largest contribution (the first of equal ones).
pub fn largest(sources: &[Source]) -> Result<&Source> {
    let mut best: Option<&Source> = None;
    for s in sources {
        if !s.contribution().is_finite() {
            bail!("source {}: a contribution is not finite", s.name);
        }
        if best.map_or(true, |b| s.contribution() > b.contribution()) {
            best = Some(s);
        }
    }
    best.context("a budget needs at least one source")
}

/// Most the budget's σ/μ may stand from the Monte Carlo's, either way.
pub const MC_FACTOR: f64 = 1.5;

/// Holds a budget's figure to the Monte Carlo's: both positive and finite,
/// within MC_FACTOR either way. `what` and `fmt` name and print the figure.
fn hold_factor(budget: f64, mc: f64, what: &str, fmt: impl Fn(f64) -> String) -> Result<()> {
    if !(budget > 0.0 && budget.is_finite() && mc > 0.0 && mc.is_finite()) {
        bail!("the budget's ({budget}) and the Monte Carlo's ({mc}) {what} must be positive and finite");
    }
    let r = budget / mc;
    if r > MC_FACTOR || r < 1.0 / MC_FACTOR {
        bail!("the budget's {what} {} is {r:.2}x the Monte Carlo's {}, outside {MC_FACTOR}x either way", fmt(budget), fmt(mc));
    }
    Ok(())
}

/// Holds the budget's σ/μ to the Monte Carlo's: within MC_FACTOR either way.
pub fn hold_against_mc(budget: f64, mc: f64) -> Result<()> {
    hold_factor(budget, mc, "sigma/mean", |x| format!("{x:.4}"))
}

/// Reads signoff's mismatch row from a `signoff sim ... op --schematic
/// --samples N` log: (σ/μ, samples). Fails when the row is missing or garbled.
pub fn parse_mc(log: &str, what: &str) -> Result<(f64, u32)> {
    for l in log.lines() {
        if let Some(rest) = l.strip_prefix("row mismatch, ") {
            let v = rest.split(": ").nth(1).and_then(|x| x.split_whitespace().next()).with_context(|| format!("{what}: an unparsed mismatch row: {l}"))?;
            let v: f64 = v.parse().with_context(|| format!("{what}: an unparsed sigma/mean: {l}"))?;
            let n = rest
                .split("sigma/mean of ")
                .nth(1)
                .and_then(|x| x.split_whitespace().next())
                .and_then(|x| x.parse::<u32>().ok())
                .with_context(|| format!("{what}: the mismatch row names no sample count: {l}"))?;
            if !(v > 0.0) || !v.is_finite() {
                bail!("{what}: sigma/mean {v} is not a positive number");
            }
            return Ok((v, n));
        }
    }
    bail!("{what}: no `row mismatch` line (did the Monte Carlo run?)")
}

/// Sensitivities by source name, for the cross-check's ordering: the two
/// largest |∂ln Iref/∂V_GS| of the devices, largest first.
pub fn two_largest_sens(sources: &[Source]) -> Result<[(&'static str, f64); 2]> {
    let mut all: BTreeMap<&'static str, f64> = BTreeMap::new();
    for s in sources {
        for d in &s.devices {
            if !d.sens.is_finite() {
                bail!("{}: the sensitivity is not finite", d.name);
            }
            all.insert(d.name, d.sens);
        }
    }
    let mut v: Vec<(&'static str, f64)> = all.into_iter().collect();
    if v.len() < 2 {
        bail!("fewer than two devices in the budget");
    }
    v.sort_by(|a, b| b.1.abs().total_cmp(&a.1.abs()));
    Ok([v[0], v[1]])
}

/// gm/ID of the UICM in saturation, 2/(n·φt·(1 + √(1 + i_f))) ("Design and
/// testing of a CMOS Self-Biased Current Source", section II).
pub fn gm_over_id(n: f64, phit: f64, i_f: f64) -> f64 {
    2.0 / (n * phit * (1.0 + (1.0 + i_f).sqrt()))
}

/// The offset step of the sensitivities' central differences (V; ln for the mirror ratios).
pub const STEP: f64 = 1e-3;

/// ∂ln Iref/∂(one offset) at tt and `t` °C by a central difference of ±STEP.
fn sens_of(tab: &crate::model::Tables, units: &crate::solver::Units, sz: &crate::solver::Sizes, t: f64, set: impl Fn(&mut crate::solver::Offsets, f64)) -> Result<f64> {
    use crate::solver::{operating_point_off, Offsets};
    let mut p = Offsets::default();
    set(&mut p, STEP);
    let mut m = Offsets::default();
    set(&mut m, -STEP);
    let ip = operating_point_off(tab, units, "tt", t, sz, &p)?.i;
    let im = operating_point_off(tab, units, "tt", t, sz, &m)?.i;
    let s = (ip / im).ln() / (2.0 * STEP);
    if !s.is_finite() {
        bail!("a sensitivity is not finite at {t} C");
    }
    Ok(s)
}

/// The budget's devices, in the order of its tables.
pub const DEVICES: [&str; 14] = ["MPA", "MPAC", "MPB", "MPBC", "MPC", "MPCC", "MN1", "MN2", "MN3", "MN4", "MN5a", "MN6a", "MN7", "MNO"];

/// Each budget device's inversion level and ∂ln Iref/∂V_GS at tt, `t` °C and the spec's supply, in DEVICES' order.
pub fn log_sens(tab: &crate::model::Tables, units: &crate::solver::Units, sz: &crate::solver::Sizes, s: &crate::spec::Spec, t: f64) -> Result<Vec<(&'static str, f64, f64)>> {
    use crate::solver::{aux_of, margins, Offsets};
    let aux = aux_of(s)?;
    let ms = margins(tab, units, sz, &aux, "tt", t, s.vdd_v)?;
    let if_of = |d: &str| -> Result<f64> { Ok(ms.iter().find(|m| m.dev == d).with_context(|| format!("no margin row of {d}"))?.i_f) };
    let op = crate::solver::operating_point(tab, units, "tt", t, sz)?;
    let i = op.i;
    let phit = crate::uicm::phi_t(t);
    let sens = |set: fn(&mut Offsets, f64)| sens_of(tab, units, sz, t, set);
    let s1 = sens(|o, v| o.mn1 = v)?;
    let s2 = sens(|o, v| o.mn2 = v)?;
    let s3 = sens(|o, v| o.mn3 = v)?;
    let s4 = sens(|o, v| o.mn4 = v)?;
    let s5 = sens(|o, v| o.mn5 = v)?;
    let s6 = sens(|o, v| o.mn6 = v)?;
    let s7 = sens(|o, v| o.mn7 = v)?;
    let skb = sens(|o, v| o.kb = v)?;
    let skc = sens(|o, v| o.kc = v)?;
    // the output mirror copies MN3: Iout = I_A·exp(gm/ID·(δ_MNO − δ_MN3))
    let pn = tab.params(&units.pair, "tt", t)?;
    let (i_f3, i_fo) = (if_of("MN3")?, if_of("MNO")?);
    let g3 = gm_over_id(pn.n, phit, i_f3);
    let go = gm_over_id(pn.n, phit, i_fo);
    // the PMOS mirror: each self-cascode stack solved whole from the tables
    // (solver::pmos_composite); an offset on a stack's bottom (top) units moves
    // its current by g_b (g_t) per volt at the same VP. The diode MPB/MPBC
    // sets VP for branch B's current, so an offset there moves branch B's
    // ratio to A by +g; one on MPA/MPAC moves both ratios (B and C) by -g;
    // one on MPC/MPCC moves C's ratio by +g.
    let (pu, pc) = (tab.unit_at(&units.mirror, "tt", t)?, tab.unit_at(&units.mirror_top, "tt", t)?);
    let (vsg, _) = crate::solver::pmos_diode(&pu, &pc, &aux, sz.k * i)?.context("the PMOS diode carries no current")?;
    let g = |bot: &str, top: &str, vsd: f64| -> Result<(f64, f64)> {
        let (b, tp) = (&s.sizing[bot], &s.sizing[top]);
        let at = |db: f64, dt: f64| crate::solver::pmos_composite(&pu, &pc, b.m, b.s, tp.m, vsg + db, vsg + dt, vsd);
        let gb = (at(STEP, 0.0)? / at(-STEP, 0.0)?).ln() / (2.0 * STEP);
        let gt = (at(0.0, STEP)? / at(0.0, -STEP)?).ln() / (2.0 * STEP);
        Ok((gb, gt))
    };
    let (gab, gat) = g("MPA", "MPAC", s.vdd_v - op.vn)?;
    let (gbb, gbt) = g("MPB", "MPBC", vsg)?;
    let (gcb, gct) = g("MPC", "MPCC", s.vdd_v - op.vg)?;
    let pp = tab.params(&units.mirror, "tt", t)?;
    let pt = tab.params(&units.mirror_top, "tt", t)?;
    let if_of_p = |d: &str, cur: f64, p: &crate::model::Params| -> f64 {
        let z = &s.sizing[d];
        let u = &s.units[&z.unit];
        cur / (p.isq * z.m as f64 * u.w_um / (z.s as f64 * u.l_um))
    };
    Ok(vec![
        ("MPA", if_of_p("MPA", i, &pp), -(skb + skc) * gab),
        ("MPAC", if_of_p("MPAC", i, &pt), -(skb + skc) * gat),
        ("MPB", if_of_p("MPB", sz.k * i, &pp), skb * gbb),
        ("MPBC", if_of_p("MPBC", sz.k * i, &pt), skb * gbt),
        ("MPC", if_of_p("MPC", i, &pp), skc * gcb),
        ("MPCC", if_of_p("MPCC", i, &pt), skc * gct),
        ("MN1", if_of("MN1")?, s1),
        ("MN2", if_of("MN2")?, s2),
        ("MN3", i_f3, s3 - g3),
        ("MN4", if_of("MN4")?, s4),
        ("MN5a", if_of("MN5")?, s5),
        ("MN6a", if_of("MN6")?, s6),
        ("MN7", if_of("MN7")?, s7),
        ("MNO", i_fo, go),
    ])
}

/// The budget's sources from each device's inversion level (for its σ) and
/// sensitivity, in DEVICES' order.
pub fn group(s: &crate::spec::Spec, table: &[Level], levels: &[(&'static str, f64, f64)], sens: &[f64]) -> Result<Vec<Source>> {
    if levels.len() != DEVICES.len() || sens.len() != DEVICES.len() || levels.iter().zip(DEVICES).any(|(l, d)| l.0 != d) {
        bail!("the budget needs one level and one sensitivity of each of {DEVICES:?}");
    }
    let dev = |k: usize| -> Result<Device> {
        let (name, i_f) = (levels[k].0, levels[k].1);
        let z = s.sizing.get(name).with_context(|| format!("no drawing of {name}"))?;
        let u = &s.units[&z.unit];
        let mut n = z.m * z.s;
        let mut area = n as f64 * u.w_um * u.l_um;
        if let Some(b) = name.strip_suffix('a').and_then(|b| s.sizing.get(&format!("{b}b"))) {
            // a self-cascode composite: its lower half counts too
            n += b.m * b.s;
            area += (b.m * b.s) as f64 * u.w_um * u.l_um;
        }
        let (sp, clamped) = sigma_at(table, &z.unit, i_f)?;
        Ok(Device { name, unit: z.unit.clone(), units: n, area_um2: area, i_f, sigma_vgs: sp / (2.0 * n as f64).sqrt(), sens: sens[k], clamped })
    };
    let devs = |ks: &[usize]| ks.iter().map(|&k| dev(k)).collect::<Result<Vec<_>>>();
    Ok(vec![
        Source { name: "PMOS mirror", devices: devs(&[0, 1, 2, 3, 4, 5])? },
        Source { name: "NMOS cascodes", devices: devs(&[6, 7])? },
        Source { name: "PTAT pair", devices: devs(&[8, 9])? },
        Source { name: "self-cascode pair MN5/MN6", devices: devs(&[10, 11])? },
        Source { name: "bias device MN7", devices: devs(&[12])? },
        Source { name: "output mirror", devices: devs(&[13])? },
    ])
}

/// The budget's sources of a drawn spec at tt, 27 °C and its supply: each device's
/// inversion level and sensitivity from the table model, its σ(V_GS) from the
/// mismatch table. The start-up devices are left out: MS3 is off and MS1
/// and MS2 feed only the node X in operation, so they do not bear on Iref.
pub fn sources(tab: &crate::model::Tables, units: &crate::solver::Units, sz: &crate::solver::Sizes, s: &crate::spec::Spec, table: &[Level]) -> Result<Vec<Source>> {
    let at = log_sens(tab, units, sz, s, 27.0)?;
    let sens: Vec<f64> = at.iter().map(|x| x.2).collect();
    group(s, table, &at, &sens)
}

// TC BUDGET

/// The tilt of a curve over the tables' 11 temperatures (ppm/°C):
/// (I(85) − I(−40))/(mean·125 °C)·1e6, the signed part of its box TC that a
/// temperature-flat offset moves.
pub fn tilt(curve: &[f64]) -> Result<f64> {
    if curve.len() != crate::tables::TEMPS.len() || curve.iter().any(|x| !(x.is_finite() && *x > 0.0)) {
        bail!("a tilt needs {} positive finite currents, got {curve:?}", crate::tables::TEMPS.len());
    }
    let mean = curve.iter().sum::<f64>() / curve.len() as f64;
    Ok((curve[curve.len() - 1] - curve[0]) / (mean * 125.0) * 1e6)
}

/// ∂tilt/∂V_GS (ppm/°C per V) from a curve and one device's ∂ln I/∂V_GS at each of its temperatures.
pub fn tilt_sens(curve: &[f64], log_sens: &[f64]) -> Result<f64> {
    let t0 = tilt(curve)?;
    if log_sens.len() != curve.len() || log_sens.iter().any(|x| !x.is_finite()) {
        bail!("a tilt sensitivity needs one finite sensitivity at each of the curve's {} temperatures", curve.len());
    }
    let n = curve.len() as f64;
    let mean = curve.iter().sum::<f64>() / n;
    let dmean = curve.iter().zip(log_sens).map(|(i, g)| i * g).sum::<f64>() / n;
    let last = curve.len() - 1;
    let dspan = curve[last] * log_sens[last] - curve[0] * log_sens[0];
    Ok(dspan / (mean * 125.0) * 1e6 - t0 * dmean / mean)
}

/// The model's curve and the tilt's sources: each device's ∂tilt/∂V_GS at tt
/// from the table model at the 11 temperatures, its σ(V_GS) as in `sources`.
pub fn tilt_sources(tab: &crate::model::Tables, units: &crate::solver::Units, sz: &crate::solver::Sizes, s: &crate::spec::Spec, table: &[Level]) -> Result<(Vec<f64>, Vec<Source>)> {
    let temps = crate::tables::TEMPS;
    let curve = crate::solver::iref_curve(tab, units, "tt", sz)?;
    let per_t: Vec<Vec<(&'static str, f64, f64)>> = temps.iter().map(|&t| log_sens(tab, units, sz, s, t)).collect::<Result<_>>()?;
    let sens: Vec<f64> = (0..DEVICES.len()).map(|k| tilt_sens(&curve, &per_t.iter().map(|v| v[k].2).collect::<Vec<_>>())).collect::<Result<_>>()?;
    let at27 = log_sens(tab, units, sz, s, 27.0)?;
    Ok((curve, group(s, table, &at27, &sens)?))
}

/// The box TC's spread under mismatch (ppm/°C) and the chance that one sample passes the limit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub mean: f64,
    pub sigma: f64,
    pub p_over: f64,
}

/// Steps of the spread's grid over ±8 σ of the tilt.
pub const SPREAD_STEPS: usize = 1600;

/// The box TC of `curve` with a tilt of σ `sigma_tilt` (ppm/°C) added as a
/// straight line in ln I, weighted by the tilt's normal density on a grid of
/// ±8 σ; `limit` (ppm/°C) is what a sample must not pass.
pub fn tc_spread(curve: &[f64], sigma_tilt: f64, limit: f64) -> Result<Spread> {
    tilt(curve)?;
    if !(sigma_tilt > 0.0 && sigma_tilt.is_finite() && limit.is_finite()) {
        bail!("a spread needs a positive finite sigma of the tilt ({sigma_tilt}) and a finite limit ({limit})");
    }
    let temps = crate::tables::TEMPS;
    let mid = 0.5 * (temps[0] + temps[temps.len() - 1]);
    let (mut w_sum, mut m1, mut m2, mut over) = (0.0, 0.0, 0.0, 0.0);
    for j in 0..=SPREAD_STEPS {
        let z = -8.0 + 16.0 * j as f64 / SPREAD_STEPS as f64;
        let w = (-0.5 * z * z).exp();
        let tau = z * sigma_tilt * 1e-6;
        let c: Vec<f64> = curve.iter().zip(temps).map(|(i, t)| i * (tau * (t - mid)).exp()).collect();
        let tc = crate::solver::box_tc(&c)?;
        w_sum += w;
        m1 += w * tc;
        m2 += w * tc * tc;
        if !(tc <= limit) {
            over += w;
        }
    }
    let mean = m1 / w_sum;
    Ok(Spread { mean, sigma: (m2 / w_sum - mean * mean).max(0.0).sqrt(), p_over: over / w_sum })
}

/// One mismatch sample of signoff's tc bench, from its run.log: (tc_ppm, tilt
/// in ppm/°C). Fails on a missing, repeated or unparsed figure.
pub fn parse_tc_run(log: &str, what: &str) -> Result<(f64, f64)> {
    let mut got: BTreeMap<&str, f64> = BTreeMap::new();
    for l in log.lines() {
        let Some((name, v)) = l.trim().split_once(" = ") else { continue };
        let name = name.trim();
        if !["tc_ppm", "i_m40_na", "i_85_na", "imean_na"].contains(&name) {
            continue;
        }
        let v: f64 = v.trim().parse().with_context(|| format!("{what}: an unparsed figure: {l}"))?;
        if got.insert(name, v).is_some() {
            bail!("{what}: {name} printed twice");
        }
    }
    let get = |n: &str| got.get(n).copied().with_context(|| format!("{what}: no {n} (did the sample's run finish?)"));
    let (tc, lo, hi, mean) = (get("tc_ppm")?, get("i_m40_na")?, get("i_85_na")?, get("imean_na")?);
    if ![tc, lo, hi, mean].iter().all(|x| x.is_finite()) || !(mean > 0.0) {
        bail!("{what}: a figure is not finite, or the mean current is not positive");
    }
    Ok((tc, (hi - lo) / (mean * 125.0) * 1e6))
}

/// Fewest Monte Carlo samples the TC budget is held against.
pub const MC_TC_SAMPLES: usize = 60;

/// Fails on fewer than MC_TC_SAMPLES samples of the tc bench.
pub fn check_tc_samples(n: usize, what: &str) -> Result<()> {
    if n < MC_TC_SAMPLES {
        bail!("{what}: {n} tc samples; the TC budget is held against at least {MC_TC_SAMPLES}");
    }
    Ok(())
}

/// Mean and σ (n − 1) of values.
pub fn mean_sigma(v: &[f64]) -> Result<(f64, f64)> {
    if v.len() < 2 || v.iter().any(|x| !x.is_finite()) {
        bail!("a mean and sigma need at least two finite values");
    }
    let n = v.len() as f64;
    let m = v.iter().sum::<f64>() / n;
    Ok((m, (v.iter().map(|x| (x - m).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()))
}

/// Holds the budget's σ of the box TC to the Monte Carlo's: within MC_FACTOR either way.
pub fn hold_tc_against_mc(budget: f64, mc: f64) -> Result<()> {
    hold_factor(budget, mc, "sigma of the box TC", |x| format!("{x:.1} ppm/C"))
}

/// Most a model sensitivity may stand from ngspice's (20 %).
pub const SENS_TOL: f64 = 0.2;

/// Holds a model sensitivity to ngspice's: the same sign and within SENS_TOL.
pub fn hold_sens(dev: &str, model: f64, sim: f64) -> Result<()> {
    if !(model.is_finite() && sim.is_finite()) || sim == 0.0 {
        bail!("{dev}: the sensitivities must be finite and ngspice's non-zero (model {model}, ngspice {sim})");
    }
    let r = model / sim;
    if !(r > 1.0 - SENS_TOL && r < 1.0 + SENS_TOL) {
        bail!("{dev}: d ln Iref / d V_GS is {model:.3} /V in the model and {sim:.3} /V in ngspice ({r:.3}x), outside {SENS_TOL}");
    }
    Ok(())
}
