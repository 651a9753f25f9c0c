//! `ditsize solve` on a delay stage: N and the load for the target delay.
//!
//! N starts at the spec's least. At tt, 27 °C each count of PMOS load units
//! takes the count of NMOS load units whose delay lies nearest the target;
//! of the pairs within `TPD_TOL` of it the one with the least worst skew over
//! the five corners at −40, 27 and 85 °C is drawn. N then rises until the
//! spec's wiring allowance moves the delay by at most its share (design
//! review R11), since the delay scales with the node's capacitance over N.

use super::capacitance::CapTable;
use super::model::{chains, Chain, Delay, Drawing, Load};
use crate::model::Tables;
use crate::spec::{Size, Spec};
use crate::tables::CORNERS;
use anyhow::{bail, Context, Result};

/// How near the target the drawn delay at tt, 27 °C must come.
pub const TPD_TOL: f64 = 0.02;
/// The most units of one load flavour, and the highest N tried.
pub const MAX_LOAD: u32 = 400;
pub const MAX_N: u32 = 64;
pub const TEMPS: [f64; 3] = [-40.0, 27.0, 85.0];

/// Every corner at −40, 27 and 85 °C, tt at 27 °C first.
pub fn points() -> Vec<(String, f64)> {
    let mut p = vec![("tt".to_string(), 27.0)];
    for c in CORNERS {
        for t in TEMPS {
            if !(c == "tt" && t == 27.0) {
                p.push((c.to_string(), t));
            }
        }
    }
    p
}

#[derive(Debug, Clone)]
pub struct Solved {
    pub n: u32,
    pub load: Load,
    pub chains: Vec<Chain>,
    pub delays: Vec<Delay>,
    /// the delay at tt, 27 °C with the spec's wiring on every node (s)
    pub wired: Delay,
    /// each smaller N tried, and the share of the delay the wiring moved there
    pub tried: Vec<(u32, f64)>,
}

impl Solved {
    pub fn worst_skew(&self) -> f64 {
        self.delays.iter().map(|d| d.skew_pct()).fold(0.0, f64::max)
    }
}

/// Loads the sweeps of the units the model reads.
pub fn load_units(tab: &mut Tables, d: &Drawing) -> Result<()> {
    for c in CORNERS {
        for u in [&d.units.dn, &d.units.dp, &d.units.ni, &d.units.pi] {
            tab.load_curves(u, c)?;
        }
    }
    Ok(())
}

/// The load count of NMOS units nearest the target at a given PMOS count and
/// wiring, or None where even one unit is too slow.
fn nearest(tt: &Chain, mcp: u32, wire_f: f64, target: f64) -> Result<Option<(Load, Delay)>> {
    let load = |mcn: u32| Load { mcn, mcp, wire_f };
    let at = |mcn: u32| -> Result<Delay> { tt.delay(&load(mcn)) };
    if at(1)?.tpd() > target {
        return Ok(None);
    }
    // the first power of two past the target, then bisection below it
    let mut hi = 2;
    while at(hi)?.tpd() < target {
        if hi >= MAX_LOAD {
            return Ok(Some((load(hi), at(hi)?)));
        }
        hi = (hi * 2).min(MAX_LOAD);
    }
    let mut lo = hi / 2;
    while hi - lo > 1 {
        let m = (lo + hi) / 2;
        if at(m)?.tpd() < target {
            lo = m;
        } else {
            hi = m;
        }
    }
    let (a, b) = (at(lo)?, at(hi)?);
    let pick = if (a.tpd() - target).abs() <= (b.tpd() - target).abs() { (lo, a) } else { (hi, b) };
    Ok(Some((load(pick.0), pick.1)))
}

/// What decides among the loads near the target.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Rank {
    /// the least worst skew over every chain
    Skew,
    /// the least spread of the delay over every chain, greatest over least
    Spread,
}

/// The load for the target on `wire_f` of wiring a node: of the loads whose
/// delay at tt, 27 °C (the first chain) lies within `tol` of the target,
/// the best by `rank` over every chain, then the fewest units. None where
/// no load comes near enough.
pub fn fit_load(all: &[Chain], target: f64, wire_f: f64, tol: f64, rank: Rank) -> Result<Option<Load>> {
    let tt = all.first().context("no chain to fit the load on")?;
    let mut best: Option<(f64, u32, Load)> = None;
    for mcp in 1..=MAX_LOAD {
        let Some((load, dly)) = nearest(tt, mcp, wire_f, target)? else { break };
        if !((dly.tpd() - target).abs() <= tol * target) {
            continue;
        }
        let delays = all.iter().map(|c| c.delay(&load)).collect::<Result<Vec<_>>>()?;
        let score = match rank {
            Rank::Skew => delays.iter().map(|d| d.skew_pct()).fold(0.0, f64::max),
            Rank::Spread => {
                let (lo, hi) = delays.iter().map(|d| d.tpd()).fold((f64::INFINITY, 0.0f64), |(a, b), t| (a.min(t), b.max(t)));
                hi / lo
            }
        };
        let units = load.mcn + load.mcp;
        if best.map_or(true, |(w, u, _)| score < w - 1e-9 || ((score - w).abs() <= 1e-9 && units < u)) {
            best = Some((score, units, load));
        }
    }
    Ok(best.map(|(_, _, load)| load))
}

/// N and the load for the spec's target.
pub fn solve(spec: &Spec, tab: &mut Tables, caps: &CapTable, jobs: usize) -> Result<Solved> {
    let dl = spec.delay.as_ref().context("not a delay stage spec")?;
    let target = dl.tpd_ns * 1e-9;
    let pts = points();
    let mut n = dl.stage_min;
    let mut tried = Vec::new();
    while n <= MAX_N {
        let d = Drawing::of(spec, n)?;
        load_units(tab, &d)?;
        let all = chains(spec, tab, caps, &d, &pts, jobs)?;
        let Some(load) = fit_load(&all, target, 0.0, TPD_TOL, Rank::Skew)? else {
            bail!("{}", spec.err_at("delay.tpd_ns", format!("{} ns cannot be drawn within {} % at N = {n} with 1..{MAX_LOAD} units of each load", dl.tpd_ns, TPD_TOL * 100.0)));
        };
        let delays = all.iter().map(|c| c.delay(&load)).collect::<Result<Vec<_>>>()?;
        let wired = all[0].delay(&Load { wire_f: dl.wire_ff * 1e-15, ..load })?;
        let moved = wired.tpd() / delays[0].tpd() - 1.0;
        if moved <= dl.wire_share {
            return Ok(Solved { n, load, chains: all, delays, wired, tried });
        }
        tried.push((n, moved));
        n += 1;
    }
    bail!("{}", spec.err_at("delay.wire_share", format!("{} fF of wiring moves the delay by more than {} % up to N = {MAX_N} ({})", dl.wire_ff, dl.wire_share * 100.0, tried.iter().map(|(n, m)| format!("N = {n}: {:.1} %", m * 100.0)).collect::<Vec<_>>().join(", "))))
}

/// The solver's devices as drawn.
pub fn devices(spec: &Spec, s: &Solved) -> Vec<(&'static str, Size)> {
    let dl = spec.delay.as_ref().expect("a delay stage spec");
    let z = |d: &str| &spec.sizing[d];
    vec![
        ("MSN", Size { unit: z("MB3").unit.clone(), m: s.n * z("MB3").m, s: 1 }),
        ("MSP", Size { unit: z("MB5").unit.clone(), m: s.n * z("MB5").m, s: 1 }),
        ("MCN", Size { unit: dl.load_n.clone(), m: s.load.mcn, s: 1 }),
        ("MCP", Size { unit: dl.load_p.clone(), m: s.load.mcp, s: 1 }),
    ]
}

/// The solver's report: the drawing, the bias and the predicted delays.
pub fn report(spec: &Spec, s: &Solved, cmd: &str) -> Result<String> {
    let dl = spec.delay.as_ref().context("not a delay stage spec")?;
    let tt = &s.chains[0];
    let (i_n, i_p) = tt.starved();
    let mut md = format!("<!-- generated by `{cmd}`: the delay stage's sizing report; do not edit -->\n# {}: sizing\n\n", spec.name);
    md += &format!(
        "Drawn by `ditsize solve` from the tables (src/delay/model.rs, src/delay/solve.rs) for {} ns at tt, 27 C, fed {} nA.\n\n",
        dl.tpd_ns, spec.iref_na
    );
    md += "| device | drawing |\n|---|---|\n";
    for (d, z) in devices(spec, s) {
        md += &format!("| {d} | {} x {} |\n", z.m, z.unit);
    }
    for d in ["MIN", "MIP", "MDN", "MDP"] {
        md += &format!("| {d} | {} x {} (spec) |\n", spec.sizing[d].m, spec.sizing[d].unit);
    }
    let h = 0.5 * spec.vdd_v;
    let load = s.load;
    md += &format!(
        "\nN = {}. At tt, 27 C: VBN {:.3} V, VBP {:.3} V, starved currents {:.0} nA (MSN) and {:.0} nA (MSP) with OUT at {h} V, trip point {:.3} V, \
         node capacitance {:.1} fF at 0.45 V, {:.1} fF at {h} V, {:.1} fF at 1.35 V. {} fF more on every node moves the delay by {:+.1} % (limit {} %).\n\n",
        s.n,
        tt.vbn,
        tt.vbp,
        i_n * 1e9,
        i_p * 1e9,
        tt.trip_point()?,
        tt.node_cap(&load, 0.45, false) * 1e15,
        tt.node_cap(&load, h, false) * 1e15,
        tt.node_cap(&load, 1.35, false) * 1e15,
        dl.wire_ff,
        (s.wired.tpd() / s.delays[0].tpd() - 1.0) * 100.0,
        dl.wire_share * 100.0
    );
    for (n, moved) in &s.tried {
        md += &format!("At N = {n} the same wiring moved it by {:+.1} %.\n", moved * 100.0);
    }
    md += "\n";
    md += "Predicted delay of the middle stage of five:\n\n| corner | temp (C) | tplh (ns) | tphl (ns) | tpd (ns) | skew (%) |\n|---|---|---|---|---|---|\n";
    let mut rows: Vec<(&Chain, &Delay)> = s.chains.iter().zip(&s.delays).collect();
    rows.sort_by(|a, b| CORNERS.iter().position(|c| *c == a.0.corner).cmp(&CORNERS.iter().position(|c| *c == b.0.corner)).then(a.0.temp_c.total_cmp(&b.0.temp_c)));
    for (c, d) in rows {
        md += &format!("| {} | {} | {:.2} | {:.2} | {:.2} | {:.1} |\n", c.corner, c.temp_c, d.tplh * 1e9, d.tphl * 1e9, d.tpd() * 1e9, d.skew_pct());
    }
    Ok(md)
}
