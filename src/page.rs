//! docs/NAME-datasheet.md and its plots, written from the last whole
//! sign-off run (`ditsize datasheet SPEC`).

use crate::circuit::ARRAYS;
use crate::datasheet::{self as ds, fmt, say_place, Limits, Line, Report, Value};
use crate::files::write_atomic;
use crate::plots::{self, Series};
use crate::spec;
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub mod delay;

pub struct Paths {
    pub spec: PathBuf,
    pub config: PathBuf,
    pub run: PathBuf,
    pub pending: PathBuf,
    pub crossings: PathBuf,
    pub sizing: PathBuf,
    pub gds: PathBuf,
    pub views: PathBuf,
    pub out: PathBuf,
}

impl Paths {
    pub fn of(spec_path: &Path, name: &str, out: &Path) -> Paths {
        Paths {
            spec: spec_path.to_path_buf(),
            config: PathBuf::from(format!("signoff/{name}.toml")),
            run: PathBuf::from(format!("build/signoff/{name}")),
            pending: PathBuf::from("signoff/pending"),
            crossings: PathBuf::from(format!("docs/{name}-crossings.csv")),
            sizing: PathBuf::from(format!("build/{name}/sizing.toml")),
            gds: PathBuf::from("build/gds"),
            views: PathBuf::from(format!("views/{name}")),
            out: out.to_path_buf(),
        }
    }
}

/// The heading of the section that names the run; `--check` does not compare it.
pub const RUN_HEADING: &str = "## The run behind this page";

pub struct Page {
    pub markdown: String,
    pub plots: Vec<(String, String)>, // file name, SVG
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

/// A number as the spec file writes it (limits and conditions).
fn plain(v: f64) -> String {
    format!("{v}")
}

fn limit(row: &ds::Row) -> String {
    match (row.min, row.max) {
        (Some(a), Some(b)) => format!("{}..{}", plain(a), plain(b)),
        (Some(a), None) => format!("≥ {}", plain(a)),
        (None, Some(b)) => format!("≤ {}", plain(b)),
        (None, None) => String::new(),
    }
}

fn status(line: &Line) -> &'static str {
    match (line.met, line.row.stretch) {
        (true, false) => "met",
        (false, false) => "**missed**",
        (true, true) => "met (stretch)",
        (false, true) => "missed (stretch)",
    }
}

fn git(args: &[&str]) -> Result<String> {
    let out = std::process::Command::new("git").args(args).output().context("cannot run git")?;
    if !out.status.success() {
        bail!("git {} failed: {}", args.join(" "), String::from_utf8_lossy(&out.stderr).trim());
    }
    Ok(String::from_utf8_lossy(&out.stdout).trim_end().to_string())
}

fn sweep(path: &Path) -> Result<Vec<(f64, f64)>> {
    ds::parse_sweep(&read(path)?).with_context(|| format!("{}", path.display()))
}

/// Every plot of the page, from the run's folders.
fn plot_set(name: &str, run: &Path, limits: &Limits, values: &[Value], header: &str) -> Result<Vec<(String, String)>> {
    let spec_dir = run.join("spec");
    let corners: Vec<&ds::Corner> = limits.corners.iter().collect();
    let nominal = corners[0];
    let mut out = Vec::new();

    // Iref against temperature and supply
    let mut series = Vec::new();
    for c in &corners {
        let pts = sweep(&spec_dir.join("tc").join(&c.name).join("tc_sweep.txt"))?;
        series.push(Series { label: c.name.clone(), points: pts });
    }
    out.push(("iref_temp.svg".to_string(), plots::lines(&format!("{header} (tc bench, every corner)"), &format!("{name}: Iref against temperature, {} V", plain(nominal.vdd)), "temperature (°C)", "Iref (nA)", &series)?));
    let mut series = Vec::new();
    for c in &corners {
        let pts = sweep(&spec_dir.join("line").join(&c.name).join("line_sweep.txt"))?;
        series.push(Series { label: c.name.clone(), points: pts });
    }
    out.push(("iref_vdd.svg".to_string(), plots::lines(&format!("{header} (line bench, every corner)"), &format!("{name}: Iref against VDD, {} °C", plain(nominal.temp)), "VDD (V)", "Iref (nA)", &series)?));

    // the start-up transient, every 2 us up to 400 us
    let mut series = Vec::new();
    for c in &corners {
        let folder = format!("{}_temp_{}", c.name, c.temp);
        let pts = sweep(&spec_dir.join("startup").join(folder).join("startup_wave.txt"))?;
        let mut kept = Vec::new();
        let mut next = 0.0;
        for (t, i) in pts {
            let us = t * 1e6;
            if us > 400.0 + 1e-9 {
                break;
            }
            if us + 1e-9 >= next {
                kept.push((us, i));
                next += 2.0;
            }
        }
        series.push(Series { label: c.name.clone(), points: kept });
    }
    out.push(("startup.svg".to_string(), plots::lines(&format!("{header} (startup bench at {} °C)", plain(nominal.temp)), &format!("{name}: start-up on a 10 us VDD ramp, {} °C", plain(nominal.temp)), "time (us)", "Iref (nA)", &series)?));

    // Monte Carlo of Iref and of box TC
    let mismatch = limits.rows.iter().find(|r| r.figure == "op.iref_na" && r.samples.is_some()).ok_or_else(|| anyhow!("the specification has no sampled op.iref_na row"))?;
    let corner = mismatch.corners.as_ref().and_then(|c| c.first()).cloned().unwrap_or_else(|| nominal.name.clone());
    let mut irefs = Vec::new();
    for k in 1..=mismatch.samples.unwrap_or(0) {
        let log = spec_dir.join("op").join(format!("{corner}_sample_{k}")).join("run.log");
        irefs.push(ds::log_figure(&read(&log)?, "iref_na").with_context(|| format!("{}", log.display()))?);
    }
    out.push(("mc_iref.svg".to_string(), plots::histogram(&format!("{header} (op bench, {} samples at {corner})", irefs.len()), &format!("{name}: Iref over {} mismatch samples, {corner}", irefs.len()), "Iref (nA)", &irefs, 10)?));
    let tc_row = limits.rows.iter().find(|r| r.figure == "tc.tc_ppm" && r.samples.is_some() && r.statistic.is_none()).ok_or_else(|| anyhow!("the specification has no sampled tc.tc_ppm row"))?;
    let tcs: Vec<f64> = values.iter().filter(|v| v.row == tc_row.name).map(|v| v.value).collect();
    if tcs.len() != tc_row.samples.unwrap_or(0) {
        bail!("row {}: {} samples in values.csv, the row asks for {}", tc_row.name, tcs.len(), tc_row.samples.unwrap_or(0));
    }
    out.push(("mc_tc.svg".to_string(), plots::histogram(&format!("{header} (row {}, values.csv)", tc_row.name), &format!("{name}: box TC over {} mismatch samples, {corner}", tcs.len()), "box TC (ppm/°C)", &tcs, 10)?));
    Ok(out)
}

fn crossings(path: &Path, limits: &Limits) -> Result<Option<String>> {
    if !path.exists() {
        return Ok(None);
    }
    let text = read(path)?;
    let mut lines = text.lines();
    let origin = lines
        .next()
        .and_then(|l| l.strip_prefix("# generated by "))
        .map(|l| l.trim_end_matches("; do not edit"))
        .ok_or_else(|| anyhow!("{}: no generator line ('# generated by ...')", path.display()))?;
    if lines.next() != Some("corner,temp_c,vdd_v,iref_na,idd_na,line_pct_v") {
        bail!("{}: the header is not corner,temp_c,vdd_v,iref_na,idd_na,line_pct_v", path.display());
    }
    let row_of = |figure: &str| limits.rows.iter().find(|r| r.figure == figure && !r.stretch && r.samples.is_none());
    let idd = row_of("op.idd_na").ok_or_else(|| anyhow!("no op.idd_na row"))?;
    let line = row_of("line.ls_pct_v").ok_or_else(|| anyhow!("no line.ls_pct_v row"))?;
    let mut s = String::new();
    writeln!(s, "| corner | temperature (°C) | VDD (V) | Iref (nA) | Idd (nA), {} | line (%/V), {} | status |", limit(idd), limit(line))?;
    writeln!(s, "|---|---|---|---|---|---|---|")?;
    let mut count = 0;
    for (k, l) in lines.enumerate() {
        let f: Vec<&str> = l.split(',').collect();
        let n: Vec<f64> = f.iter().skip(1).map(|x| x.parse::<f64>()).collect::<std::result::Result<_, _>>().map_err(|_| anyhow!("{} line {}: cannot read '{l}'", path.display(), k + 3))?;
        if f.len() != 6 || n.iter().any(|v| !v.is_finite()) {
            bail!("{} line {}: cannot read '{l}'", path.display(), k + 3);
        }
        let ok = ds::within(idd, n[3]) && ds::within(line, n[4]);
        writeln!(s, "| {} | {} | {} | {} | {} | {} | {} |", f[0], plain(n[0]), plain(n[1]), fmt(n[2]), fmt(n[3]), fmt(n[4]), if ok { "met" } else { "**missed**" })?;
        count += 1;
    }
    if count == 0 {
        bail!("{}: no crossing", path.display());
    }
    Ok(Some(format!("{s}\nThe table comes from {origin}.\n")))
}

/// The page and its plots, from the run in `paths.run`.
pub fn build(paths: &Paths) -> Result<Page> {
    let s = spec::load(&paths.spec)?;
    if s.delay.is_some() {
        return delay::build(paths, &s);
    }
    let name = s.name.clone();
    let limits = ds::read_limits(&paths.config)?;
    let report_path = paths.run.join("report.json");
    let values_path = paths.run.join("spec").join("values.csv");
    let report: Report = ds::parse_report(&read(&report_path)?, &name).with_context(|| format!("{}", report_path.display()))?;
    let values = ds::parse_values(&read(&values_path)?).with_context(|| format!("{}", values_path.display()))?;
    let table = ds::electrical(&limits, &values, &report)?;
    let source = format!("{} and spec/values.csv", report_path.display());
    let header = format!("generated by ditsize datasheet {} from {}; do not edit", paths.spec.display(), paths.run.display());
    let plots = plot_set(&name, &paths.run, &limits, &values, &header)?;

    let vdds: Vec<f64> = limits.corners.iter().map(|c| c.vdd).chain(limits.rows.iter().flat_map(|r| r.vdds.iter().copied())).collect();
    let (vdd_lo, vdd_hi) = (vdds.iter().cloned().fold(f64::INFINITY, f64::min), vdds.iter().cloned().fold(f64::NEG_INFINITY, f64::max));
    let corner_names: Vec<&str> = limits.corners.iter().map(|c| c.name.as_str()).collect();
    let nominal = &limits.corners[0];
    let ratio = s.ptat_ratio.with_context(|| format!("{}: the datasheet is written for the reference's topology, and the spec has no ptat_ratio", paths.spec.display()))?;

    let mut m = String::new();
    writeln!(m, "<!-- generated by `ditsize datasheet {}` from {source}; do not edit -->", paths.spec.display())?;
    writeln!(m, "# {name}")?;
    writeln!(m)?;
    writeln!(
        m,
        "{name} is a resistorless {} nA current reference for sky130 at {} V. It is the self-cascode beta multiplier of \
\"A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit\" (Monga and Halonen), section II, Fig. 1: a PTAT \
voltage across a pair of NMOS devices at a density ratio of {} sets the current through self-cascode composites in \
triode, a PMOS self-cascode mirror feeds the three core branches, and a start-up with its re-arm (MS1..MS9) \
keeps the core out of its zero state. The output mirror MNO with its cascode MNOC sinks Iref at IOUT. \
Every figure below comes from the whole sign-off run named at the end of this page, on the C extraction of the top cell.",
        plain(s.iref_na),
        plain(s.vdd_v),
        plain(ratio)
    )?;
    writeln!(m)?;

    writeln!(m, "## Pins")?;
    writeln!(m)?;
    writeln!(m, "| pin | kind | use |")?;
    writeln!(m, "|---|---|---|")?;
    writeln!(m, "| VDD | supply | {}..{} V, {} V nominal |", plain(vdd_lo), plain(vdd_hi), plain(nominal.vdd))?;
    writeln!(m, "| VSS | ground | substrate and every NMOS body |")?;
    writeln!(m, "| IOUT | output | sinks Iref from a node held at 0.9 V in every bench (NMOS cascode, MNOC over MNO) |")?;
    writeln!(m)?;
    writeln!(m, "The pins are on met3 at the bottom edge of the block (views/{name}/{name}.lef).")?;
    writeln!(m, "The xschem symbol is views/{name}/{name}.sym, and the Verilog-A model of Iref and Idd at tt over temperature and supply is views/{name}/{name}.va (docs/{name}-model.md).")?;
    writeln!(m)?;

    writeln!(m, "## Operating conditions")?;
    writeln!(m)?;
    writeln!(m, "| condition | range |")?;
    writeln!(m, "|---|---|")?;
    writeln!(m, "| supply VDD | {}..{} V |", plain(vdd_lo), plain(vdd_hi))?;
    writeln!(m, "| temperature | {}..{} °C |", plain(s.temp_min_c), plain(s.temp_max_c))?;
    writeln!(m, "| process corners | {} (the kit's combined models) |", corner_names.join(", "))?;
    writeln!(m, "| IOUT | held at 0.9 V |")?;
    writeln!(m)?;
    writeln!(m, "Unless a row says otherwise, a corner is at {} V and {} °C.", plain(nominal.vdd), plain(nominal.temp))?;
    writeln!(m)?;

    writeln!(m, "## Electrical characteristics")?;
    writeln!(m)?;
    writeln!(m, "Each row is taken over every corner, temperature, supply or mismatch sample the specification gives it (n). Typical is the value at {} and {} °C, {} V (at the row's own temperature or supply where it names only one), or the mean of the samples. Min and max name where they were found.", nominal.name, plain(nominal.temp), plain(nominal.vdd))?;
    writeln!(m)?;
    writeln!(m, "| row | parameter | limit | min | typ | max | unit | n | min at | max at | status |")?;
    writeln!(m, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for l in &table {
        let typ = l.typical.map(fmt).unwrap_or_else(|| "n/a".to_string());
        writeln!(
            m,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            l.row.name,
            l.row.about,
            limit(&l.row),
            fmt(l.extremes.least),
            typ,
            fmt(l.extremes.greatest),
            l.row.unit,
            l.count,
            say_place(&l.extremes.least_at),
            say_place(&l.extremes.greatest_at),
            status(l)
        )?;
    }
    writeln!(m)?;
    writeln!(m, "A typical value of n/a means that the row has no point at the nominal corner. The second figures for PSRR and noise at {} are in docs/{name}-psrr-noise.md.", nominal.name)?;
    writeln!(m)?;

    writeln!(m, "## Crossings")?;
    writeln!(m)?;
    match crossings(&paths.crossings, &limits)? {
        Some(t) => {
            writeln!(m, "The op and line benches on the extracted top cell at the crossings of process, temperature and supply that the corners above leave out. The line bench sweeps VDD itself, so its figure does not depend on the VDD column. Idd and line are held to the limits of the idd and line rows. These runs are not part of the sign-off run and CI does not repeat them.")?;
            writeln!(m)?;
            m += &t;
        }
        None => writeln!(m, "The crossings have not been run (`make crossings` writes {}).", paths.crossings.display())?,
    }
    writeln!(m)?;

    writeln!(m, "## Plots")?;
    writeln!(m)?;
    let dir = format!("{name}-datasheet");
    for (file, title) in [
        ("iref_temp.svg", "Iref against temperature at every corner (tc bench)"),
        ("iref_vdd.svg", "Iref against VDD at every corner (line bench)"),
        ("startup.svg", "start-up on a 10 us supply ramp at every corner (startup bench)"),
        ("mc_iref.svg", "Iref over the mismatch samples (op bench)"),
        ("mc_tc.svg", "box TC over the mismatch samples (tc bench)"),
    ] {
        writeln!(m, "![{title}]({dir}/{file})")?;
        writeln!(m)?;
    }

    writeln!(m, "## Layout")?;
    writeln!(m)?;
    writeln!(m, "![the top cell {name}]({dir}/layout.png)")?;
    writeln!(m)?;
    let top = *report.figures.get(&format!("{name}.area_um2")).ok_or_else(|| anyhow!("report.json has no figure {name}.area_um2"))?;
    writeln!(m, "The picture is drawn from build/gds/{name}.gds by klayout/layout_png.py (`make datasheet`), with wells, diffusion, poly and the three metals shown. The arrays stand in one column with the routing channel on their right. Areas are signoff's bounding boxes.")?;
    writeln!(m)?;
    writeln!(m, "| cell | area (µm²) | share |")?;
    writeln!(m, "|---|---|---|")?;
    let mut rest = top;
    for a in ARRAYS {
        let cell = format!("{name}_{}", a.part);
        let area = *report.figures.get(&format!("{cell}.area_um2")).ok_or_else(|| anyhow!("report.json has no figure {cell}.area_um2"))?;
        rest -= area;
        writeln!(m, "| {cell} | {} | {} % |", fmt(area), fmt(area / top * 100.0))?;
    }
    writeln!(m, "| gaps, channel and the column's ragged edge | {} | {} % |", fmt(rest), fmt(rest / top * 100.0))?;
    writeln!(m, "| {name} | {} | 100 % |", fmt(top))?;
    writeln!(m)?;

    writeln!(m, "## Status")?;
    writeln!(m)?;
    writeln!(m, "| check | status | items |")?;
    writeln!(m, "|---|---|---|")?;
    for c in ds::CHECKS {
        let check = &report.checks[*c];
        let passed = check.items.iter().filter(|i| i.status == "pass").count();
        writeln!(m, "| {c} | {} | {passed} of {} passed |", check.status, check.items.len())?;
    }
    writeln!(m)?;
    writeln!(m, "The verdict of the run is SIGNOFF {}. The top cell's LVS reads: {}.", report.verdict, report.checks["lvs"].items.iter().find(|i| i.name == name).map(|i| i.text.as_str()).unwrap_or("no item"))?;
    writeln!(m)?;
    writeln!(m, "These items of signoff/pending are open, each with its reason:")?;
    writeln!(m)?;
    let pending = read(&paths.pending)?;
    for l in pending.lines().filter(|l| !l.trim().is_empty() && !l.starts_with('#')) {
        let (key, reason) = l.split_once(char::is_whitespace).unwrap_or((l, ""));
        writeln!(m, "- `{key}`: {}", reason.trim())?;
    }
    writeln!(m)?;

    // the run, which --check does not compare
    writeln!(m, "{RUN_HEADING}")?;
    writeln!(m)?;
    let commit = git(&["rev-parse", "--short", "HEAD"])?;
    let mut differ = Vec::new();
    for (file, hash) in &report.inputs {
        let now = ds::sha256_file(Path::new(file)).unwrap_or_default();
        if &now != hash {
            differ.push(file.clone());
        }
    }
    let dirty = git(&["status", "--porcelain", "--untracked-files=no"])?;
    let page_files = format!("docs/{name}-datasheet");
    let changed: Vec<&str> = dirty.lines().map(|l| l.get(3..).unwrap_or("")).filter(|f| !f.starts_with(&page_files)).collect();
    write!(m, "Every figure above, except the crossings, comes from `signoff run {}` (signoff {}, SIGNOFF {}), read from {source}. ", paths.config.display(), report.version, report.verdict)?;
    if changed.is_empty() {
        writeln!(m, "The page was written on commit {commit}.")?;
    } else {
        writeln!(m, "The page was written on commit {commit} with uncommitted changes to {}.", changed.join(", "))?;
    }
    writeln!(m)?;
    if differ.is_empty() {
        writeln!(m, "signoff's report does not name the commit it ran on. Each of the run's {} inputs (benches, GDS, views, fault patches) equals the file in the tree the page was written from, so the figures are those of this design, even where the run was made on an earlier commit.", report.inputs.len())?;
    } else {
        writeln!(m, "The figures come from a run on another state of the design than commit {commit}: {} of the run's {} inputs differ from the tree the page was written from ({}).", differ.len(), report.inputs.len(), differ.join(", "))?;
    }
    Ok(Page { markdown: m, plots })
}

/// Writes the page into `paths.out`, or with `check` holds a fresh one against it.
pub fn run(paths: &Paths, name: &str, check: Option<&Path>) -> Result<()> {
    let page = build(paths)?;
    let md = paths.out.join(format!("{name}-datasheet.md"));
    let dir = paths.out.join(format!("{name}-datasheet"));
    match check {
        None => {
            write_atomic(&md, page.markdown.as_bytes())?;
            for (file, svg) in &page.plots {
                write_atomic(&dir.join(file), svg.as_bytes())?;
            }
            println!("datasheet: wrote {} and {} plots in {}", md.display(), page.plots.len(), dir.display());
        }
        Some(fresh) => {
            write_atomic(&fresh.join(format!("{name}-datasheet.md")), page.markdown.as_bytes())?;
            let mut bad = Vec::new();
            let committed = read(&md)?;
            if let Err(e) = ds::compare(&committed, &page.markdown, Some((RUN_HEADING, "## "))) {
                bad.push(format!("{}: {e:#}", md.display()));
            }
            for (file, svg) in &page.plots {
                write_atomic(&fresh.join(format!("{name}-datasheet")).join(file), svg.as_bytes())?;
                let path = dir.join(file);
                let old = read(&path)?;
                let data = |t: &str| t.split_once("<!-- data").and_then(|(_, r)| r.split_once("-->")).map(|(d, _)| d.to_string());
                match (data(&old), data(svg)) {
                    (Some(a), Some(b)) => {
                        if let Err(e) = ds::compare(&a, &b, None) {
                            bad.push(format!("{}: {e:#}", path.display()));
                        }
                    }
                    _ => bad.push(format!("{}: no data comment", path.display())),
                }
            }
            if !bad.is_empty() {
                bail!("the committed datasheet differs from the run beyond its printed precision (regenerated in {}):\n{}", fresh.display(), bad.join("\n"));
            }
            println!("datasheet: {} and its {} plots agree with the run within their printed precision", md.display(), page.plots.len());
        }
    }
    Ok(())
}
