//! The delay stage's page: delay_stage and its bias cell from one sign-off
//! run, on the schematic until the cells are laid out.

use super::{checks_table, electrical_table, plain, read, read_run, run_section, vdd_range, Page, Paths, Run};
use crate::datasheet::{self as ds, fmt, say_place, Corner, Limits, Line, Report};
use crate::delay::{self, topology};
use crate::netlist::fmt_um;
use crate::plots::{self, Series};
use crate::spec::Spec;
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

// BENCH RUNS

/// One run of the delay bench at a corner and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: String,
    pub temp: f64,
    pub tplh: f64,
    pub tphl: f64,
    pub tpd: f64,
    pub skew: f64,
}

impl Point {
    pub fn place(&self) -> String {
        format!("{} temp={}", self.corner, self.temp)
    }
}

fn figure(log: &Path, name: &str) -> Result<f64> {
    ds::log_figure(&read(log)?, name).with_context(|| format!("{}", log.display()))
}

/// The bench's runs at every corner and temperature, from BENCH/CORNER_temp_T/run.log.
pub fn grid(spec_dir: &Path, bench: &str, corners: &[Corner], temps: &[f64]) -> Result<Vec<Point>> {
    if temps.is_empty() {
        bail!("no temperature to read the {bench} bench at");
    }
    let mut out = Vec::new();
    for c in corners {
        for t in temps {
            let log = spec_dir.join(bench).join(format!("{}_temp_{t}", c.name)).join("run.log");
            out.push(Point {
                corner: c.name.clone(),
                temp: *t,
                tplh: figure(&log, "tplh_ns")?,
                tphl: figure(&log, "tphl_ns")?,
                tpd: figure(&log, "tpd_ns")?,
                skew: figure(&log, "skew_pct")?,
            });
        }
    }
    Ok(out)
}

/// The least and greatest delay and the greatest skew over the runs, each with its place.
pub struct Spans {
    pub tpd: ds::Extremes,
    pub skew: ds::Extremes,
}

pub fn spans(points: &[Point]) -> Result<Spans> {
    let tpd: Vec<(f64, String)> = points.iter().map(|p| (p.tpd, p.place())).collect();
    let skew: Vec<(f64, String)> = points.iter().map(|p| (p.skew, p.place())).collect();
    Ok(Spans { tpd: ds::extremes(&tpd)?, skew: ds::extremes(&skew)? })
}

/// The temperatures the specification runs a bench's figure at over every corner.
fn temps_of(limits: &Limits, bench: &str) -> Vec<f64> {
    let mut temps: Vec<f64> = Vec::new();
    for r in &limits.rows {
        if r.figure.split('.').next() == Some(bench) && r.samples.is_none() && r.corners.is_none() {
            for t in &r.temps {
                if !temps.contains(t) {
                    temps.push(*t);
                }
            }
        }
    }
    temps.sort_by(|a, b| a.total_cmp(b));
    temps
}

fn by_corner(points: &[Point], corners: &[Corner], y: impl Fn(&Point) -> f64) -> Vec<Series> {
    corners
        .iter()
        .map(|c| Series { label: c.name.clone(), points: points.iter().filter(|p| p.corner == c.name).map(|p| (p.temp, y(p))).collect() })
        .collect()
}

// LAYOUT

/// The cells' layouts as the run judged them: None before either is drawn,
/// else each cell with its area.
fn layouts(report: &Report, cells: &[String]) -> Result<Option<Vec<(String, f64)>>> {
    let lvs = &report.checks["lvs"];
    if lvs.status == "n/a" {
        return Ok(None);
    }
    let mut out = Vec::new();
    for c in cells {
        let area = report.figures.get(&format!("{c}.area_um2")).ok_or_else(|| anyhow!("report.json has no figure {c}.area_um2, though its lvs check ran"))?;
        out.push((c.clone(), *area));
    }
    Ok(Some(out))
}

/// Width and height of a cell's LEF macro (SIZE W BY H).
pub fn lef_size(text: &str, cell: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name, ..] if *name == cell => inside = false,
            ["SIZE", w, "BY", h, ..] if inside => {
                let num = |x: &str| x.parse::<f64>().ok().filter(|v| v.is_finite() && *v > 0.0);
                return match (num(w), num(h)) {
                    (Some(w), Some(h)) => Ok((w, h)),
                    _ => bail!("cannot read '{}' of macro {cell}", line.trim()),
                };
            }
            _ => {}
        }
    }
    bail!("no SIZE of macro {cell}")
}

// WORDS

fn status(line: &Line) -> String {
    let mut s = match (line.met, line.row.stretch) {
        (true, _) => "met",
        (false, false) => "**missed**",
        (false, true) => "missed",
    }
    .to_string();
    if line.schematic {
        s += " on the schematic";
    }
    if line.row.stretch {
        s += " (stretch)";
    }
    s
}

/// A pending key NAME:CHECK[:ITEM] as words, or None where the row is not
/// the block's. A project's own row (misses:delay_stage_ring) is the block's
/// where a later part of its key starts with the block's name.
fn pending_words(key: &str, name: &str) -> Option<String> {
    let mut parts = key.splitn(3, ':');
    let (who, check, item) = (parts.next()?, parts.next()?, parts.next());
    let matches = match who.split_once('*') {
        Some((head, tail)) => name.len() >= head.len() + tail.len() && name.starts_with(head) && name.ends_with(tail),
        None => who == name,
    };
    if !matches {
        let ours = key.split(':').skip(1).any(|p| p.starts_with(name));
        return ours.then(|| format!("project's own row `{key}`"));
    }
    Some(match (check, item) {
        ("spec", Some(row)) => match row.strip_suffix("/schematic") {
            Some(r) => format!("row {r} on the schematic"),
            None => format!("row {row}"),
        },
        (c, Some(i)) => format!("{c} check, item {i}"),
        (c, None) => format!("{c} check"),
    })
}

fn pin_use(cell: &str, pin: &str, s: &Spec, bias: &str) -> Result<(&'static str, String)> {
    Ok(match pin {
        "VDD" => ("supply", format!("{} V", plain(s.vdd_v))),
        "VSS" => ("ground", "substrate and every NMOS body".to_string()),
        "IBIAS" => ("input", format!("{} nA drawn out of the PMOS diode MB1 (iref100n's IOUT)", plain(s.iref_na))),
        "VBN" if cell == bias => ("output", "the NMOS diode MB3's gate, decoupled to VSS by MDN".to_string()),
        "VBP" if cell == bias => ("output", "the PMOS diode MB5's gate, decoupled to VDD by MDP".to_string()),
        "VBN" => ("bias", format!("from {bias}: the gate of MSN")),
        "VBP" => ("bias", format!("from {bias}: the gate of MSP")),
        "IN" => ("input", "the previous stage's OUT, rail to rail".to_string()),
        "OUT" => ("output", "drives the next stage's IN; carries the load MCN and MCP".to_string()),
        p => bail!("the page has no words for pin {p} of {cell}"),
    })
}

fn drawing(s: &Spec, device: &str) -> Result<String> {
    let z = s.sizing.get(device).ok_or_else(|| anyhow!("the sizing draws no {device}"))?;
    let u = s.units.get(&z.unit).ok_or_else(|| anyhow!("{device}: no unit {}", z.unit))?;
    Ok(format!("{} × {} of {}/{} µm", z.m, z.unit, fmt_um(u.w_um), fmt_um(u.l_um)))
}

// PAGE

/// The page and its plots, from the run in `paths.run`.
pub fn build(paths: &Paths, spec: &Spec) -> Result<Page> {
    let name = spec.name.clone();
    let bias = topology::bias_cell(&name);
    let s = delay::load_sized(&paths.spec, Some(&paths.sizing))?;
    let n = topology::ratio(&s);
    let Run { limits, report, table, source, header, .. } = read_run(paths, &name)?;
    let nominal = &limits.corners[0];
    let corner_names: Vec<&str> = limits.corners.iter().map(|c| c.name.as_str()).collect();
    let spec_dir = paths.run.join("spec");
    let cells = vec![name.clone(), bias.clone()];
    let layout = layouts(&report, &cells)?;
    let on_schematic = table.iter().any(|l| l.schematic);
    let dir = format!("{name}-datasheet");

    // the delay bench over corners and temperatures, and its mismatch samples
    let temps = temps_of(&limits, "delay");
    let points = grid(&spec_dir, "delay", &limits.corners, &temps)?;
    let spans = spans(&points)?;
    let mut plots = Vec::new();
    let tpd_series = by_corner(&points, &limits.corners, |p| p.tpd);
    plots.push(("tpd_temp.svg".to_string(), plots::lines(&format!("{header} (delay bench, every corner)"), &format!("{name}: stage delay against temperature, {} V", plain(nominal.vdd)), "temperature (°C)", "tpd (ns)", &tpd_series)?));
    let skew_series = by_corner(&points, &limits.corners, |p| p.skew);
    plots.push(("skew_temp.svg".to_string(), plots::lines(&format!("{header} (delay bench, every corner)"), &format!("{name}: rise/fall skew against temperature, {} V", plain(nominal.vdd)), "temperature (°C)", "skew (%)", &skew_series)?));
    let mismatch = limits.rows.iter().find(|r| r.figure.ends_with(".tpd_ns") && r.samples.is_some());
    let mut sampled = None;
    if let Some(row) = mismatch {
        let bench = row.figure.split('.').next().unwrap_or_default().to_string();
        let corner = row.corners.as_ref().and_then(|c| c.first()).cloned().unwrap_or_else(|| nominal.name.clone());
        let mut tpds = Vec::new();
        for k in 1..=row.samples.unwrap_or(0) {
            tpds.push(figure(&spec_dir.join(&bench).join(format!("{corner}_sample_{k}")).join("run.log"), "tpd_ns")?);
        }
        plots.push(("mc_tpd.svg".to_string(), plots::histogram(&format!("{header} ({bench} bench, {} samples at {corner})", tpds.len()), &format!("{name}: stage delay over {} mismatch samples, {corner}", tpds.len()), "tpd (ns)", &tpds, 10)?));
        sampled = Some((corner, tpds.len(), bench));
    }
    let joined = limits.rows.iter().find(|r| r.figure.starts_with("joined.")).map(|r| {
        let corner = r.corners.as_ref().and_then(|c| c.first()).cloned().unwrap_or_else(|| nominal.name.clone());
        let log = spec_dir.join("joined").join(&corner).join("run.log");
        figure(&log, "ibias_v").map(|v| (corner, v))
    });
    let joined = joined.transpose()?;

    let mut m = String::new();
    writeln!(m, "<!-- generated by `ditsize datasheet {}` from {source}; do not edit -->", paths.spec.display())?;
    writeln!(m, "# {name}")?;
    writeln!(m)?;
    writeln!(
        m,
        "{name} is the current-starved delay stage of a DLL delay line for sky130 at {} V, and {bias} is its bias cell, fed {} nA. \
A stage is an inverter, MIP ({}) over MIN ({}), between the starving devices MSP and MSN, which mirror {bias}'s PMOS diode MB5 and NMOS diode MB3 \
{}:1, so the inverter switches about {} times the bias current. OUT carries a MOS load, which sets the delay with the next stage's input: \
MCN, {}, with its gate on OUT and the rest on VSS, and MCP, {}, with the rest on VDD. {bias} takes its current out of IBIAS, the gate and drain of the \
PMOS diode MB1, because iref100n's IOUT sinks it (design review D1). MB2 mirrors it into the NMOS diode MB3 ({}) on VBN, and MB4 back \
into the PMOS diode MB5 ({}) on VBP. MDN ({}) and MDP ({}) hold both lines against the charge that every edge of a stage couples into them. \
N is `ditsize solve`'s, and the sizing passes (flow/passes.sh) re-fit the load to the extracted wiring and to the running line's delay at {} and {} °C, aimed at {} ns. Both are read from {}, and docs/{name}-sizing.md reports them. Every figure below comes from the whole sign-off run named at the end of this page, {}.",
        plain(s.vdd_v),
        plain(s.iref_na),
        drawing(&s, "MIP")?,
        drawing(&s, "MIN")?,
        plain(n),
        plain(n),
        drawing(&s, "MCN")?,
        drawing(&s, "MCP")?,
        drawing(&s, "MB3")?,
        drawing(&s, "MB5")?,
        drawing(&s, "MDN")?,
        drawing(&s, "MDP")?,
        nominal.name,
        plain(nominal.temp),
        plain(s.delay.as_ref().context("not a delay stage spec")?.tpd_ns),
        paths.sizing.display(),
        if layout.is_some() { "on the C extraction of both cells" } else { "on the schematic" }
    )?;
    writeln!(m)?;
    if layout.is_none() {
        writeln!(m, "**This page comes from a sign-off run on the schematic.** Neither {name} nor {bias} is laid out yet, so no row of the specification is signed off, and every figure below lacks the wiring the layout will add.")?;
        writeln!(m)?;
    }

    writeln!(m, "## Pins")?;
    writeln!(m)?;
    for (cell, ports) in [(&name, topology::STAGE_PORTS), (&bias, topology::BIAS_PORTS)] {
        writeln!(m, "| {cell} pin | kind | use |")?;
        writeln!(m, "|---|---|---|")?;
        for p in ports {
            let (kind, words) = pin_use(cell, p, &s, &bias)?;
            writeln!(m, "| {p} | {kind} | {words} |")?;
        }
        writeln!(m)?;
    }
    write!(m, "One {bias} serves a chain of stages, whose VBN and VBP it drives. The schematic of both cells is views/{name}/{name}.spice")?;
    if layout.is_some() {
        write!(m, ", and their LEF abstracts are {}", cells.iter().map(|c| paths.views.join(format!("{c}.lef")).display().to_string()).collect::<Vec<_>>().join(" and "))?;
    }
    writeln!(m, ".")?;
    writeln!(m)?;

    writeln!(m, "## Operating conditions")?;
    writeln!(m)?;
    let (vdd_lo, vdd_hi) = vdd_range(&limits);
    writeln!(m, "| condition | range |")?;
    writeln!(m, "|---|---|")?;
    if vdd_lo == vdd_hi {
        writeln!(m, "| supply VDD | {} V |", plain(vdd_lo))?;
    } else {
        writeln!(m, "| supply VDD | {}..{} V |", plain(vdd_lo), plain(vdd_hi))?;
    }
    writeln!(m, "| temperature | {}..{} °C |", plain(s.temp_min_c), plain(s.temp_max_c))?;
    writeln!(m, "| process corners | {} (the kit's combined models) |", corner_names.join(", "))?;
    writeln!(m, "| IBIAS | {} nA drawn out of the pin |", plain(s.iref_na))?;
    writeln!(m, "| IN | the previous stage's OUT |")?;
    writeln!(m)?;
    write!(
        m,
        "Unless a row says otherwise, a corner is at {} V and {} °C. The delay bench (benches/delay.sp) runs a line of five stages after one {bias}, which an ideal {} nA sink biases, and measures the middle stage from 50 % to 50 % of VDD while the line runs: the first stage is driven from t = 0 by a 500 ns square wave with 1 ns edges, and tplh and tphl are the means over periods 27 to 30 of a 15.2 µs run, once VBN and VBP have settled (periods 27 and 30 agree within 0.5 %). The joined bench (benches/joined.sp) runs the same line with {bias} biased from iref100n's IOUT instead, with nothing between them.",
        plain(nominal.vdd),
        plain(nominal.temp),
        plain(s.iref_na)
    )?;
    if let Some((corner, v)) = &joined {
        write!(m, " There IBIAS rests at {} V at {corner}.", fmt(*v))?;
    }
    write!(m, " The burst bench (benches/burst.sp) measures the same chain on the first edges after a rest, which the mismatch row reads. Those edges pull VBN and VBP, so that it reads faster than the running line.")?;
    writeln!(m)?;
    writeln!(m)?;

    writeln!(m, "## Electrical characteristics")?;
    writeln!(m)?;
    write!(m, "Each row is taken over every corner, temperature or mismatch sample the specification gives it (n). Typical is the value at {} and {} °C, {} V, or the mean of the samples. Min and max name where they were found.", nominal.name, plain(nominal.temp), plain(nominal.vdd))?;
    if on_schematic {
        write!(m, " A status on the schematic is signoff's judgement of the schematic alone (the item ROW/schematic). Such a row stays open until the layout is drawn, because a row is met only after extraction.")?;
    }
    writeln!(m)?;
    writeln!(m)?;
    electrical_table(&mut m, &table, status)?;
    writeln!(m)?;

    writeln!(m, "## Delay and skew at each corner")?;
    writeln!(m)?;
    writeln!(m, "The delay bench at every corner and temperature. tplh is the middle stage's rising output, tphl its falling one, and the skew is |tplh − tphl| / tpd.")?;
    writeln!(m)?;
    writeln!(m, "| corner | temperature (°C) | tplh (ns) | tphl (ns) | tpd (ns) | skew (%) |")?;
    writeln!(m, "|---|---|---|---|---|---|")?;
    for p in &points {
        writeln!(m, "| {} | {} | {} | {} | {} | {} |", p.corner, plain(p.temp), fmt(p.tplh), fmt(p.tphl), fmt(p.tpd), fmt(p.skew))?;
    }
    writeln!(m)?;
    writeln!(
        m,
        "Over these {} runs the delay spans {} ns ({}) to {} ns ({}). The skew is worst at {}, with {} %.",
        points.len(),
        fmt(spans.tpd.least),
        say_place(&spans.tpd.least_at),
        fmt(spans.tpd.greatest),
        say_place(&spans.tpd.greatest_at),
        say_place(&spans.skew.greatest_at),
        fmt(spans.skew.greatest)
    )?;
    writeln!(m)?;

    writeln!(m, "## Plots")?;
    writeln!(m)?;
    writeln!(m, "![stage delay against temperature at every corner (delay bench)]({dir}/tpd_temp.svg)")?;
    writeln!(m)?;
    writeln!(m, "![rise/fall skew against temperature at every corner (delay bench)]({dir}/skew_temp.svg)")?;
    writeln!(m)?;
    if let Some((corner, count, bench)) = &sampled {
        writeln!(m, "![stage delay over {count} mismatch samples at {corner} ({bench} bench)]({dir}/mc_tpd.svg)")?;
        writeln!(m)?;
    }

    writeln!(m, "## Layout")?;
    writeln!(m)?;
    match &layout {
        None => {
            let note = report.checks["lvs"].notes.first().map(|n| format!(" (\"{n}\")")).unwrap_or_default();
            writeln!(m, "Neither cell is drawn yet. signoff's drc, lvs and pex checks had no layout to judge{note}, so the page shows no picture and no area.")?;
        }
        Some(cells) => {
            let folder = paths.out.join(&dir);
            for (cell, _) in cells {
                let gds = paths.gds.join(format!("{cell}.gds"));
                if !gds.exists() {
                    bail!("{} is missing: the run judged a layout of {cell}, and its picture is drawn from it", gds.display());
                }
                let png = folder.join(format!("{cell}.png"));
                if !png.exists() {
                    bail!("{} is missing: `make BLOCK={name} datasheet` draws it with klayout/layout_png.py", png.display());
                }
                writeln!(m, "![the cell {cell}]({dir}/{cell}.png)")?;
                writeln!(m)?;
            }
            writeln!(m, "The pictures are drawn from {} by klayout/layout_png.py (`make datasheet`), with wells, diffusion, poly and the three metals shown. Each cell is a column of its arrays with the routing channel on its right. Width and height are the LEF macros' in {}, areas signoff's bounding boxes.", cells.iter().map(|(c, _)| paths.gds.join(format!("{c}.gds")).display().to_string()).collect::<Vec<_>>().join(" and "), paths.views.display())?;
            writeln!(m)?;
            writeln!(m, "| cell | width × height (µm) | area (µm²) | LVS |")?;
            writeln!(m, "|---|---|---|---|")?;
            for (cell, area) in cells {
                let lef = paths.views.join(format!("{cell}.lef"));
                let (w, h) = lef_size(&read(&lef)?, cell).with_context(|| format!("{}", lef.display()))?;
                let lvs = report.checks["lvs"].items.iter().find(|i| &i.name == cell).map(|i| i.text.as_str()).unwrap_or("no item");
                writeln!(m, "| {cell} | {} × {} | {} | {lvs} |", fmt(w), fmt(h), fmt(*area))?;
            }
        }
    }
    writeln!(m)?;

    writeln!(m, "## Status")?;
    writeln!(m)?;
    checks_table(&mut m, &report)?;
    writeln!(m)?;
    writeln!(m, "The verdict of the run is SIGNOFF {}.", report.verdict)?;
    writeln!(m)?;
    let pending = read(&paths.pending)?;
    let open: Vec<(String, String)> = pending
        .lines()
        .filter(|l| !l.trim().is_empty() && !l.starts_with('#'))
        .filter_map(|l| {
            let (key, reason) = l.split_once(char::is_whitespace).unwrap_or((l, ""));
            pending_words(key, &name).map(|w| (w, reason.trim().to_string()))
        })
        .collect();
    if open.is_empty() {
        writeln!(m, "signoff/pending lists no open item of {name}.")?;
    } else {
        writeln!(m, "signoff/pending lists these items of {name} as open, each with its reason:")?;
        writeln!(m)?;
        for (what, reason) in &open {
            writeln!(m, "- The {what}: {reason}")?;
        }
    }
    writeln!(m)?;

    // the run, which --check does not compare
    run_section(&mut m, paths, &name, &report, "Every figure above", &format!("{source} and the benches' logs"))?;
    Ok(Page { markdown: m, plots })
}
