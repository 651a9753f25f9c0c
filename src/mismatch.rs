//! The mismatch tables (part of `ditsize tables`): σ(ΔV_GS) of each drawn
//! unit's pairs against inversion level, from the runs that
//! tables/mismatch_run.sh leaves in build/tables/mismatch/FLAVOUR/ (deck by
//! tables/mismatch.sh: the kit's tt_mm section, 200 diode-connected pairs a
//! unit, each pair forced by the same ideal current).
//!
//! The deck sweeps the current a square, I/(W/L) = 10^x nA with x = −1..5 in
//! steps of 0.1 (61 points), so the runs do not depend on the gm/ID tables.
//! Here each inversion level i_f = I/(I_SQ·W/L) is placed on that grid with
//! I_SQ at tt, 27 °C from params.csv's rows (linear in T between 22.5 and
//! 35 °C): x = log10(i_f·I_SQ/1 nA). Each pair's ΔV_GS = V_G1 − V_G2 is
//! interpolated linearly in x between the two grid points about it, and the
//! level's row holds the pairs' mean and sample standard deviation (n − 1).
//!
//! A missing or unfinished run, a short or garbled file, a pair with one
//! device, fewer than [`PAIRS_MIN`] pairs, a level outside the grid or a
//! non-finite value fails, naming the file.

use crate::tables::{self, Row, UnitRow};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Fewest pairs a unit's run must hold.
pub const PAIRS_MIN: usize = 200;
/// Currents of the deck's sweep (x = −1..5 in steps of 0.1).
pub const POINTS: usize = 61;
/// Inversion levels of the table, weak to strong.
pub const LEVELS: [f64; 6] = [0.1, 0.3, 1.0, 3.0, 10.0, 30.0];
/// The temperature of the mismatch runs (°C) and the table rows I_SQ is read between.
pub const TEMP_C: f64 = 27.0;
const T_LO: f64 = 22.5;
const T_HI: f64 = 35.0;

/// One unit's run: the grid x = log10(I/(W/L) / 1 nA) and each pair's (V_G1, V_G2) columns.
#[derive(Debug, Clone)]
pub struct PairSweep {
    pub x: Vec<f64>,
    pub a: Vec<Vec<f64>>,
    pub b: Vec<Vec<f64>>,
}

/// One row of mismatch.csv.
#[derive(Debug, Clone, PartialEq)]
pub struct Level {
    pub unit: String,
    pub flavour: String,
    pub w_um: f64,
    pub l_um: f64,
    pub isq_na: f64,
    pub i_f: f64,
    pub pairs: usize,
    pub mean_mv: f64,
    pub sigma_mv: f64,
}

/// Reads one unit's wrdata file (`v-sweep`, then v(a_U_k) v(b_U_k) for
/// k = 1..N): every pair whole, N ≥ `min_pairs`, [`POINTS`] rows, x rising.
pub fn parse_run(text: &str, unit: &str, min_pairs: usize, what: &str) -> Result<PairSweep> {
    let s = tables::parse_sweep(text, what)?;
    let x = s.col("v-sweep").with_context(|| what.to_string())?.to_vec();
    if x.len() != POINTS {
        bail!("{what}: {} currents, not {POINTS}", x.len());
    }
    if x.windows(2).any(|w| !(w[1] > w[0])) {
        bail!("{what}: the current sweep does not rise");
    }
    // every column but the sweep is one device of a pair
    let mut a: BTreeMap<usize, Vec<f64>> = BTreeMap::new();
    let mut b: BTreeMap<usize, Vec<f64>> = BTreeMap::new();
    for (name, col) in s.names.iter().zip(&s.cols) {
        if name == "v-sweep" {
            continue;
        }
        let parsed = name
            .strip_prefix("v(")
            .and_then(|r| r.strip_suffix(')'))
            .and_then(|r| r.split_once('_'))
            .and_then(|(side, rest)| rest.strip_prefix(unit).and_then(|r| r.strip_prefix('_')).map(|k| (side, k)))
            .and_then(|(side, k)| k.parse::<usize>().ok().filter(|k| *k >= 1).map(|k| (side, k)));
        let into = match parsed {
            Some(("a", k)) => a.insert(k, col.clone()),
            Some(("b", k)) => b.insert(k, col.clone()),
            _ => bail!("{what}: column {name} is no device of unit {unit}'s pairs"),
        };
        if into.is_some() {
            bail!("{what}: column {name} twice");
        }
    }
    let n = a.len().max(b.len());
    if n == 0 {
        bail!("{what}: no pair of unit {unit}");
    }
    for k in 1..=n {
        match (a.contains_key(&k), b.contains_key(&k)) {
            (true, true) => {}
            (true, false) => bail!("{what}: pair {k} of unit {unit} has no v(b_{unit}_{k})"),
            (false, true) => bail!("{what}: pair {k} of unit {unit} has no v(a_{unit}_{k})"),
            (false, false) => bail!("{what}: pair {k} of unit {unit} is missing"),
        }
    }
    if n < min_pairs {
        bail!("{what}: {n} pairs of unit {unit}, fewer than {min_pairs}");
    }
    Ok(PairSweep { x, a: a.into_values().collect(), b: b.into_values().collect() })
}

/// Each pair's V_G1 − V_G2 (V) at grid position `x`, linear in x between the
/// two points about it; a point outside the grid fails.
pub fn delta_at(s: &PairSweep, x: f64, what: &str) -> Result<Vec<f64>> {
    let (lo, hi) = (s.x[0], s.x[s.x.len() - 1]);
    if !x.is_finite() || x < lo || x > hi {
        bail!("{what}: log10(I/(W/L) / 1 nA) = {x:.3} lies outside the sweep's {lo:.3}..{hi:.3}");
    }
    let k = s.x.windows(2).position(|w| x <= w[1]).expect("inside the grid");
    let t = (x - s.x[k]) / (s.x[k + 1] - s.x[k]);
    let out: Vec<f64> = s
        .a
        .iter()
        .zip(&s.b)
        .map(|(a, b)| {
            let d0 = a[k] - b[k];
            d0 + t * ((a[k + 1] - b[k + 1]) - d0)
        })
        .collect();
    if let Some(p) = out.iter().position(|d| !d.is_finite()) {
        bail!("{what}: ΔV_GS of pair {} is not finite", p + 1);
    }
    Ok(out)
}

/// Mean and sample standard deviation (n − 1) of a set of values.
pub fn mean_sigma(d: &[f64], what: &str) -> Result<(f64, f64)> {
    if d.len() < 2 {
        bail!("{what}: {} values, a standard deviation needs two", d.len());
    }
    if d.iter().any(|v| !v.is_finite()) {
        bail!("{what}: a value is not finite");
    }
    let n = d.len() as f64;
    let mean = d.iter().sum::<f64>() / n;
    let var = d.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0);
    let sigma = var.sqrt();
    if !mean.is_finite() || !sigma.is_finite() {
        bail!("{what}: the mean or the standard deviation is not finite");
    }
    Ok((mean, sigma))
}

/// I_SQ (nA) of every unit (series 1) at tt, 27 °C, linear in T between the
/// rows at 22.5 and 35 °C of the gm/ID extraction.
pub fn isq_tt_27(rows: &[Row]) -> Result<BTreeMap<String, f64>> {
    let mut at: BTreeMap<String, (Option<f64>, Option<f64>)> = BTreeMap::new();
    for r in rows.iter().filter(|r| r.corner == "tt" && r.unit.series == 1) {
        let isq = r.lin.is * r.unit.l_um / r.unit.w_um * 1e9;
        let e = at.entry(r.unit.name.clone()).or_default();
        if r.temp_c == T_LO {
            e.0 = Some(isq);
        } else if r.temp_c == T_HI {
            e.1 = Some(isq);
        }
    }
    let t = (TEMP_C - T_LO) / (T_HI - T_LO);
    let mut out = BTreeMap::new();
    for (u, (lo, hi)) in at {
        match (lo, hi) {
            (Some(lo), Some(hi)) if lo > 0.0 && hi > 0.0 && lo.is_finite() && hi.is_finite() => {
                out.insert(u, lo + t * (hi - lo));
            }
            _ => bail!("params: unit {u} has no I_SQ at tt at both {T_LO} and {T_HI} C"),
        }
    }
    Ok(out)
}

/// The table rows of one unit's run: one a level of [`LEVELS`].
pub fn unit_levels(s: &PairSweep, u: &UnitRow, isq_na: f64, what: &str) -> Result<Vec<Level>> {
    if !(isq_na > 0.0) || !isq_na.is_finite() {
        bail!("{what}: I_SQ of unit {} is {isq_na} nA", u.name);
    }
    let mut out = Vec::new();
    for i_f in LEVELS {
        let w = format!("{what}, i_f = {i_f}");
        let d = delta_at(s, (i_f * isq_na).log10(), &w)?;
        let (mean, sigma) = mean_sigma(&d, &w)?;
        out.push(Level {
            unit: u.name.clone(),
            flavour: u.flavour.clone(),
            w_um: u.w_um,
            l_um: u.l_um,
            isq_na,
            i_f,
            pairs: d.len(),
            mean_mv: mean * 1e3,
            sigma_mv: sigma * 1e3,
        });
    }
    Ok(out)
}

/// Reads both flavours' runs under `dir` and returns the table, every unit
/// (lines without a series column) of each run's own unit list at each level.
pub fn extract(dir: &Path, isq: &BTreeMap<String, f64>) -> Result<Vec<Level>> {
    let mut out = Vec::new();
    for flavour in tables::FLAVOURS {
        let run = dir.join(flavour);
        let name = format!("mismatch run {flavour}");
        if !run.join(".done").exists() {
            bail!("{name}: no finished run in {} (make mismatch-runs)", run.display());
        }
        let up = run.join("units.txt");
        let ut = std::fs::read_to_string(&up).with_context(|| format!("{name}: cannot read {}", up.display()))?;
        let units: Vec<UnitRow> = tables::parse_units(&ut, &up.display().to_string())?
            .into_iter()
            .filter(|u| u.flavour == flavour && u.kind.is_none())
            .collect();
        if units.is_empty() {
            bail!("{name}: no {flavour} unit in {}", up.display());
        }
        for u in &units {
            let f = run.join(format!("M_{}.dat", u.name));
            let what = f.display().to_string();
            let text = std::fs::read_to_string(&f).with_context(|| format!("{name}: cannot read {what}"))?;
            let s = parse_run(&text, &u.name, PAIRS_MIN, &what)?;
            let isq_na = *isq.get(&u.name).with_context(|| format!("{what}: unit {} has no I_SQ at tt, 27 C in params.csv", u.name))?;
            out.extend(unit_levels(&s, u, isq_na, &what)?);
        }
    }
    Ok(out)
}

/// The row of largest σ(ΔV_GS) (the first of equal ones).
pub fn largest_sigma(levels: &[Level]) -> Result<&Level> {
    let mut best: Option<&Level> = None;
    for l in levels {
        if !l.sigma_mv.is_finite() {
            bail!("unit {} at i_f = {}: σ is not finite", l.unit, l.i_f);
        }
        if best.map_or(true, |b| l.sigma_mv > b.sigma_mv) {
            best = Some(l);
        }
    }
    best.context("no mismatch row")
}

/// The row of one unit at one level.
pub fn find<'a>(levels: &'a [Level], unit: &str, i_f: f64) -> Result<&'a Level> {
    levels.iter().find(|l| l.unit == unit && l.i_f == i_f).with_context(|| format!("no mismatch row of unit {unit} at i_f = {i_f}"))
}

/// Holds `value` to `reference` within the fraction `tol` (both positive and finite).
pub fn within(value: f64, reference: f64, tol: f64, what: &str) -> Result<()> {
    if !value.is_finite() || !(reference > 0.0) || !reference.is_finite() || !(tol > 0.0) {
        bail!("{what}: cannot compare {value} with {reference} within {tol}");
    }
    let dev = value / reference - 1.0;
    if dev.abs() > tol {
        bail!("{what}: {value:.4} lies {:+.1} % from {reference:.4}, beyond ±{:.0} %", dev * 100.0, tol * 100.0);
    }
    Ok(())
}

pub fn csv(levels: &[Level], generator: &str) -> String {
    let mut s = format!(
        "# generated by `{generator}`: sigma and mean of dVGS = VG1 - VG2 over diode-connected pairs (tables/mismatch.sh, tt_mm, 27 C) at inversion levels i_f = I/(I_SQ W/L), I_SQ at tt, 27 C\n\
         flavour,unit,w_um,l_um,isq_na,i_f,id_na,pairs,mean_dvgs_mv,sigma_dvgs_mv\n"
    );
    for l in levels {
        s += &format!(
            "{},{},{},{},{:.4},{},{:.5},{},{:.5},{:.5}\n",
            l.flavour,
            l.unit,
            l.w_um,
            l.l_um,
            l.isq_na,
            l.i_f,
            l.i_f * l.isq_na * l.w_um / l.l_um,
            l.pairs,
            l.mean_mv,
            l.sigma_mv
        );
    }
    s
}

/// Reads mismatch.csv back (the budget stage, src/budget.rs, and the tests):
/// every row whole and finite, of at least PAIRS_MIN pairs, with a positive
/// i_f and σ.
pub fn parse_csv(text: &str, what: &str) -> Result<Vec<Level>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.starts_with('#'));
    let (_, head) = lines.next().with_context(|| format!("{what}: empty"))?;
    if head.trim() != "flavour,unit,w_um,l_um,isq_na,i_f,id_na,pairs,mean_dvgs_mv,sigma_dvgs_mv" {
        bail!("{what}: not a mismatch table header: {head}");
    }
    let mut out = Vec::new();
    for (k, line) in lines {
        let f: Vec<&str> = line.split(',').map(str::trim).collect();
        let num = |i: usize| -> Result<f64> {
            f.get(i).and_then(|s| s.parse::<f64>().ok()).filter(|x| x.is_finite()).with_context(|| format!("{what}:{}: field {} is not a finite number: {line}", k + 1, i + 1))
        };
        if f.len() != 10 {
            bail!("{what}:{}: {} fields, not 10: {line}", k + 1, f.len());
        }
        let pairs = f[7].parse::<usize>().ok().with_context(|| format!("{what}:{}: pairs is not a count: {line}", k + 1))?;
        if pairs < PAIRS_MIN {
            bail!("{what}:{}: {pairs} pairs, fewer than {PAIRS_MIN}: {line}", k + 1);
        }
        if !(num(5)? > 0.0) || !(num(9)? > 0.0) {
            bail!("{what}:{}: i_f and sigma must be positive: {line}", k + 1);
        }
        out.push(Level {
            flavour: f[0].to_string(),
            unit: f[1].to_string(),
            w_um: num(2)?,
            l_um: num(3)?,
            isq_na: num(4)?,
            i_f: num(5)?,
            pairs,
            mean_mv: num(8)?,
            sigma_mv: num(9)?,
        });
        num(6)?;
    }
    if out.is_empty() {
        bail!("{what}: no row");
    }
    Ok(out)
}
