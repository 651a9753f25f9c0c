//! `ditsize resize`: the load refitted to the wiring of a laid-out stage and
//! to the running line's delay there, N kept as drawn.
//!
//! The model holds VBN and VBP at rest, as a running line does, but it reads
//! the running line's delay several per cent low. Each pass therefore takes
//! the bench's delay at tt, 27 °C on the extracted cells, scales the model
//! by bench over model at the drawn load, and draws, of the loads whose
//! scaled delay lies within `PASS_TOL` of the aim, the one whose delay the
//! model spreads least over the corners and temperatures, since that is what
//! tpd_corners needs. The skew plays no part here, as no load split meets
//! its row (docs/attempts/delay_stage-skew.md). The load holds once the
//! bench lies within `PASS_TOL` of the aim.

use super::capacitance::CapTable;
use super::model::{chains, Drawing, Load};
use super::solve::{fit_load, load_units, points, Rank};
use super::topology;
use super::wiring::StageWiring;
use crate::model::Tables;
use crate::spec::{Size, Spec};
use anyhow::{bail, Context, Result};

/// How near the aim the running line's delay at tt, 27 °C must lie for the load to hold.
pub const PASS_TOL: f64 = 0.01;

/// One pass: the wiring, the load before and after, the running line's
/// delay at tt, 27 °C with the load before, and the model's delay on that
/// wiring with each load.
#[derive(Debug, Clone, PartialEq)]
pub struct Pass {
    pub wiring: StageWiring,
    pub before: Load,
    pub after: Load,
    pub bench: f64,
    pub tpd_before: f64,
    pub tpd_after: f64,
}

impl Pass {
    pub fn changed(&self) -> bool {
        (self.before.mcn, self.before.mcp) != (self.after.mcn, self.after.mcp)
    }

    /// The bench's delay over the model's, at the load before.
    pub fn scale(&self) -> f64 {
        self.bench / self.tpd_before
    }

    /// The running line's delay that the load after is fitted to give.
    pub fn expected(&self) -> f64 {
        self.tpd_after * self.scale()
    }
}

/// The model's drawing of a complete sizing: MSN and MSP as drawn.
pub fn drawing(spec: &Spec) -> Result<Drawing> {
    let n = topology::ratio(spec);
    let d = Drawing::of(spec, 1)?;
    Ok(Drawing { strength: [d.strength[0] * n, d.strength[1], d.strength[2] * n, d.strength[3]], ..d })
}

/// Refits the load of a sized stage (`spec` with the current sizing over it)
/// to `wiring` on every stage and to `bench`, the running line's delay (s)
/// at tt, 27 °C on the extracted cells with the present load.
pub fn resize(spec: &Spec, tab: &mut Tables, caps: &CapTable, wiring: StageWiring, bench: f64, jobs: usize) -> Result<Pass> {
    let dl = spec.delay.as_ref().context("not a delay stage spec")?;
    if !(bench > 0.0 && bench.is_finite()) {
        bail!("the running line's delay at tt, 27 C is not a delay: {bench:e} s");
    }
    let aim = dl.tpd_ns * 1e-9;
    let d = drawing(spec)?;
    load_units(tab, &d)?;
    let all = wiring.onto(chains(spec, tab, caps, &d, &points(), jobs)?);
    let wire_f = wiring.wire_f();
    let before = Load { mcn: spec.sizing["MCN"].m, mcp: spec.sizing["MCP"].m, wire_f };
    let tpd_before = all[0].delay(&before)?.tpd();
    let scale = bench / tpd_before;
    let after = if (bench / aim - 1.0).abs() <= PASS_TOL {
        before
    } else {
        let Some(after) = fit_load(&all, aim / scale, wire_f, PASS_TOL, Rank::Spread)? else {
            let least = all[0].delay(&Load { mcn: 1, mcp: 1, wire_f })?.tpd() * scale;
            bail!(
                "{}",
                spec.err_at(
                    "delay.tpd_ns",
                    format!(
                        "{} ns cannot be drawn within {} % at N = {} on {:.2} fF of wiring a node: the least load, 1 x {} + 1 x {}, gives {:.2} ns on the running line (the model times {:.3}, the bench over the model with the load drawn)",
                        dl.tpd_ns,
                        PASS_TOL * 100.0,
                        topology::ratio(spec),
                        wire_f * 1e15,
                        dl.load_n,
                        dl.load_p,
                        least * 1e9,
                        scale
                    )
                )
            );
        };
        after
    };
    Ok(Pass { wiring, before, after, bench, tpd_before, tpd_after: all[0].delay(&after)?.tpd() })
}

/// The drawing after the pass: the starving devices as they were, the new load.
pub fn devices(spec: &Spec, pass: &Pass) -> Result<Vec<(&'static str, Size)>> {
    let dl = spec.delay.as_ref().context("not a delay stage spec")?;
    let kept = |d: &str| spec.sizing.get(d).cloned().with_context(|| format!("no drawing of {d}"));
    Ok(vec![
        ("MSN", kept("MSN")?),
        ("MSP", kept("MSP")?),
        ("MCN", Size { unit: dl.load_n.clone(), m: pass.after.mcn, s: 1 }),
        ("MCP", Size { unit: dl.load_p.clone(), m: pass.after.mcp, s: 1 }),
    ])
}

fn load_text(spec: &Spec, load: &Load) -> String {
    let dl = spec.delay.as_ref().expect("a delay stage spec");
    format!("{} x {} + {} x {}", load.mcn, dl.load_n, load.mcp, dl.load_p)
}

/// The line `ditsize resize` prints.
pub fn line(spec: &Spec, pass: &Pass) -> String {
    format!(
        "resize: {}; running line {:.2} ns against the model's {:.2} ns at tt, 27 C (x {:.3}); load {} -> {}{}; tpd {:.2} ns expected on the running line",
        pass.wiring.describe(),
        pass.bench * 1e9,
        pass.tpd_before * 1e9,
        pass.scale(),
        load_text(spec, &pass.before),
        load_text(spec, &pass.after),
        if pass.changed() { "" } else { " (unchanged)" },
        pass.expected() * 1e9
    )
}

// REPORT

const HEADER: &str = "| pass | extraction | OUT (fF) | IN (fF) | OUT-IN (fF) | node (fF) | sn (fF) | sp (fF) | load before | running line (ns) | model (ns) | load after | expected (ns) |";
const RULE: &str = "|---|---|---|---|---|---|---|---|---|---|---|---|---|";

fn report_head(spec: &Spec) -> String {
    format!(
        "<!-- generated by `ditsize resize`: one row a sizing pass on the extracted wiring; do not edit -->\n\
         # {}: sizing passes on the extracted wiring\n\n\
         The node's wiring is what each node of the chain carries, with the OUT-IN coupling counted {} times, and sn and sp are the stage's inner nodes. \
         The running line's delay is benches/delay.sp's at tt, 27 C on the pass's extracted cells with the load before, and the model's is at the same point on that wiring. \
         The load after is fitted on the model scaled by their ratio, and the expected delay is the scaled model's with the load after.\n\n\
         {HEADER}\n{RULE}\n",
        spec.name,
        super::wiring::COUPLING_WEIGHT
    )
}

/// The report with this pass's row added: `existing` is the report so far
/// (None or empty for the first pass), which must be one this function wrote.
pub fn report(spec: &Spec, existing: Option<&str>, extraction: &str, pass: &Pass) -> Result<String> {
    let head = report_head(spec);
    let existing = existing.filter(|t| !t.is_empty());
    let rows = match existing {
        None => 0,
        Some(text) => {
            let Some(body) = text.strip_prefix(&head) else { bail!("not a report of `ditsize resize` on {}: its head differs", spec.name) };
            for (k, row) in body.lines().enumerate() {
                if !row.starts_with(&format!("| {} | ", k + 1)) {
                    bail!("row {} of the report is not pass {}: {row}", k + 1, k + 1);
                }
            }
            body.lines().count()
        }
    };
    let w = &pass.wiring;
    Ok(format!(
        "{}| {} | {extraction} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {} | {:.2} | {:.2} | {} | {:.2} |\n",
        existing.unwrap_or(&head),
        rows + 1,
        w.out_f * 1e15,
        w.in_f * 1e15,
        w.coupling_f * 1e15,
        w.wire_f() * 1e15,
        w.sn_f * 1e15,
        w.sp_f * 1e15,
        load_text(spec, &pass.before),
        pass.bench * 1e9,
        pass.tpd_before * 1e9,
        load_text(spec, &pass.after),
        pass.expected() * 1e9
    ))
}
