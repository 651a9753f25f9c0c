//! The prediction check: the delay model against benches/delay.sp as
//! signoff simulates it. The delay at tt, 27 °C must lie within `TOL` of the
//! bench's; every other point is printed beside it. The bias lines and the
//! inverter's trip point are held against one ngspice op.

use anyhow::{bail, Context, Result};
use std::path::Path;

pub const TOL: f64 = 0.15;

/// One point's figures: the stage delay (ns) and the skew (%).
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub corner: String,
    pub temp_c: f64,
    pub tpd_ns: f64,
    pub skew_pct: f64,
}

fn find<'a>(rows: &'a [Row], corner: &str, t: f64) -> Option<&'a Row> {
    rows.iter().find(|r| r.corner == corner && (r.temp_c - t).abs() < 1e-9)
}

/// The lines of the comparison at every point predicted, and the misses.
/// Fails where the bench lacks a predicted point, where tt at 27 °C is
/// missing, or where a figure is not a finite positive number.
pub fn hold(pred: &[Row], sim: &[Row]) -> Result<(Vec<String>, Vec<String>)> {
    if find(pred, "tt", 27.0).is_none() {
        bail!("no prediction at tt, 27 C");
    }
    let (mut lines, mut misses) = (Vec::new(), Vec::new());
    for p in pred {
        let s = find(sim, &p.corner, p.temp_c).with_context(|| format!("the bench has no figures at {}, {} C", p.corner, p.temp_c))?;
        for (what, v) in [("predicted tpd", p.tpd_ns), ("simulated tpd", s.tpd_ns)] {
            if !(v > 0.0 && v.is_finite()) {
                bail!("{what} at {}, {} C is not a delay: {v}", p.corner, p.temp_c);
            }
        }
        for (what, v) in [("predicted skew", p.skew_pct), ("simulated skew", s.skew_pct)] {
            if !(v >= 0.0 && v.is_finite()) {
                bail!("{what} at {}, {} C is not a skew: {v}", p.corner, p.temp_c);
            }
        }
        let err = p.tpd_ns / s.tpd_ns - 1.0;
        lines.push(format!(
            "{} {} C: tpd {:.2} ns predicted, {:.2} ns simulated ({:+.1} %); skew {:.1} % / {:.1} %",
            p.corner, p.temp_c, p.tpd_ns, s.tpd_ns, err * 100.0, p.skew_pct, s.skew_pct
        ));
        if p.corner == "tt" && (p.temp_c - 27.0).abs() < 1e-9 && !(err.abs() <= TOL) {
            misses.push(format!("tpd at tt, 27 C: {:.2} ns predicted against {:.2} ns simulated, {:+.1} % (limit {} %)", p.tpd_ns, s.tpd_ns, err * 100.0, TOL * 100.0));
        }
    }
    Ok((lines, misses))
}

/// One point of a bench in `signoff sim` output: the figures asked for, in
/// their order.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: String,
    pub temp_c: f64,
    pub figures: Vec<f64>,
}

/// The points of `bench` in `signoff sim CONFIG BENCH --at temp=...` output:
/// one line a point, `BENCH CORNER temp=T: name=value, ...`, with every one
/// of `names` among the values. Mismatch summaries and row verdicts are
/// passed over; a point line without its temperature or a figure, a figure
/// that is not a number, a point twice, or no point at all fails.
pub fn parse_points(text: &str, bench: &str, names: &[&str], what: &str) -> Result<Vec<Point>> {
    let mut points: Vec<Point> = Vec::new();
    let prefix = format!("{bench} ");
    for (k, line) in text.lines().enumerate() {
        let Some(rest) = line.strip_prefix(&prefix) else { continue };
        let bad = |why: &str| anyhow::anyhow!("{what}:{}: {why}: {line}", k + 1);
        let (head, values) = rest.split_once(": ").ok_or_else(|| bad(&format!("not a point line `{bench} CORNER temp=T: ...`")))?;
        let head: Vec<&str> = head.split_whitespace().collect();
        if head.last() == Some(&"mismatch") {
            continue;
        }
        let temp = match head.as_slice() {
            [_, t] => t.strip_prefix("temp=").ok_or_else(|| bad("no temperature (run signoff sim with --at temp=...)"))?,
            [_] => return Err(bad("no temperature (run signoff sim with --at temp=...)")),
            _ => return Err(bad(&format!("not a point line `{bench} CORNER temp=T: ...`"))),
        };
        let temp_c: f64 = temp.parse().ok().filter(|x: &f64| x.is_finite()).ok_or_else(|| bad("the temperature is not a number"))?;
        let get = |name: &str| -> Result<f64> {
            let v = values
                .split(", ")
                .find_map(|kv| kv.strip_prefix(name).and_then(|x| x.strip_prefix('=')))
                .ok_or_else(|| bad(&format!("no {name}")))?;
            v.parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(|| bad(&format!("{name} is not a number")))
        };
        let point = Point { corner: head[0].to_string(), temp_c, figures: names.iter().map(|n| get(n)).collect::<Result<_>>()? };
        if points.iter().any(|p| p.corner == point.corner && (p.temp_c - point.temp_c).abs() < 1e-9) {
            return Err(bad("a point twice"));
        }
        points.push(point);
    }
    if points.is_empty() {
        bail!("{what}: no point of the {bench} bench");
    }
    Ok(points)
}

/// The rows of `signoff sim CONFIG delay --at temp=...` output, with tpd_ns
/// and skew_pct at every point (`parse_points`).
pub fn parse_sim(text: &str, what: &str) -> Result<Vec<Row>> {
    Ok(parse_points(text, "delay", &["tpd_ns", "skew_pct"], what)?
        .into_iter()
        .map(|p| Row { corner: p.corner, temp_c: p.temp_c, tpd_ns: p.figures[0], skew_pct: p.figures[1] })
        .collect())
}

/// The rows of a sign-off run's delay bench, one run folder a point
/// (`DIR/CORNER_temp_T/run.log`, each printing tpd_ns and skew_pct). A folder
/// named by its corner alone ran at the corner's own temperature for a row
/// without `at`, and is passed over with the mismatch samples. A folder of
/// another name, a log without a figure, or no point at all fails.
pub fn read_runs(dir: &Path) -> Result<Vec<Row>> {
    let entries = std::fs::read_dir(dir).with_context(|| format!("{}: cannot read the sign-off run's bench folder (signoff run first)", dir.display()))?;
    let mut rows = Vec::new();
    for e in entries {
        let path = e?.path();
        let name = path.file_name().and_then(|n| n.to_str()).unwrap_or_default().to_string();
        if name.contains("_sample_") || crate::tables::CORNERS.contains(&name.as_str()) {
            continue;
        }
        let (corner, temp) = name.split_once("_temp_").with_context(|| format!("{}: not a run folder CORNER_temp_T", path.display()))?;
        let temp_c: f64 = temp.parse().ok().filter(|t: &f64| t.is_finite()).with_context(|| format!("{}: the temperature is not a number", path.display()))?;
        let log = path.join("run.log");
        let text = std::fs::read_to_string(&log).with_context(|| format!("{}: cannot read the run's log", log.display()))?;
        let get = |n: &str| crate::datasheet::log_figure(&text, n).with_context(|| format!("{}", log.display()));
        rows.push(Row { corner: corner.to_string(), temp_c, tpd_ns: get("tpd_ns")?, skew_pct: get("skew_pct")? });
    }
    if rows.is_empty() {
        bail!("{}: no run of the delay bench", dir.display());
    }
    rows.sort_by(|a, b| a.corner.cmp(&b.corner).then(a.temp_c.total_cmp(&b.temp_c)));
    Ok(rows)
}

/// The row at tt, 27 °C, which must be the only one: a pass reads the bench there alone.
pub fn tt_nominal(rows: &[Row], what: &str) -> Result<Row> {
    match rows {
        [r] if r.corner == "tt" && (r.temp_c - 27.0).abs() < 1e-9 => Ok(r.clone()),
        [r] => bail!("{what}: the bench ran at {}, {} C, not at tt, 27 C", r.corner, r.temp_c),
        _ => bail!("{what}: {} points of the bench, not tt at 27 C alone", rows.len()),
    }
}

// OPERATING POINT

/// How near the model's bias voltages and trip point must come to ngspice's (V).
pub const OP_TOL_V: f64 = 0.05;

/// The bias cell's two gate lines and one stage's trip point (its output tied to its input).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Op {
    pub vbn: f64,
    pub vbp: f64,
    pub trip: f64,
}

/// The deck of one op at tt, 27 °C: the bias cell fed `ibias_na` and one stage with OUT on IN.
pub fn op_deck(pdk_root: &str, netlist: &Path, stage: &str, bias: &str, vdd: f64, ibias_na: f64) -> String {
    format!(
        "* generated by `ditsize delay-predict`: the bias and one stage's trip point at tt, 27 C\n\
         .lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n\
         .include {}\n\
         Vdd vdd 0 {vdd}\n\
         Ib ibias 0 {ibias_na}n\n\
         Xbias ibias vbn vbp vdd 0 {bias}\n\
         Xstage x x vbn vbp vdd 0 {stage}\n\
         .control\nop\necho \"op vbn = $&v(vbn)\"\necho \"op vbp = $&v(vbp)\"\necho \"op trip = $&v(x)\"\n.endc\n.end\n",
        netlist.display()
    )
}

/// The three voltages from the op's log; a missing or garbled one fails.
pub fn parse_op(log: &str) -> Result<Op> {
    let get = |name: &str| -> Result<f64> {
        let line = log.lines().find(|l| l.starts_with(&format!("op {name} = "))).with_context(|| format!("the op's log has no {name}"))?;
        line[format!("op {name} = ").len()..].trim().parse::<f64>().ok().filter(|x| x.is_finite()).with_context(|| format!("{name} is not a number: {line}"))
    };
    Ok(Op { vbn: get("vbn")?, vbp: get("vbp")?, trip: get("trip")? })
}

/// The lines of the comparison and the misses past `OP_TOL_V`.
pub fn hold_op(model: &Op, sim: &Op) -> (Vec<String>, Vec<String>) {
    let (mut lines, mut misses) = (Vec::new(), Vec::new());
    for (name, m, s) in [("VBN", model.vbn, sim.vbn), ("VBP", model.vbp, sim.vbp), ("trip point", model.trip, sim.trip)] {
        let line = format!("{name} at tt, 27 C: {m:.4} V predicted, {s:.4} V simulated ({:+.1} mV, limit {} mV)", (m - s) * 1e3, OP_TOL_V * 1e3);
        if !((m - s).abs() <= OP_TOL_V) {
            misses.push(line.clone());
        }
        lines.push(line);
    }
    (lines, misses)
}
