//! The datasheet: the specification's rows over the corners of the last
//! whole sign-off run, read from signoff's report.json and spec/values.csv.

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

// LIMITS

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub about: String,
    pub stretch: bool,
    pub samples: Option<usize>,
    pub statistic: Option<String>,
    pub corners: Option<Vec<String>>,
    pub temps: Vec<f64>, // empty: the corner's own
    pub vdds: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

fn numbers(v: &toml::Value, key: &str) -> Result<Vec<f64>> {
    let one = |x: &toml::Value| x.as_float().or_else(|| x.as_integer().map(|i| i as f64)).ok_or_else(|| anyhow!("{key}: not a number"));
    match v {
        toml::Value::Array(a) => a.iter().map(one).collect(),
        x => Ok(vec![one(x)?]),
    }
}

fn text(t: &toml::Table, key: &str) -> Option<String> {
    t.get(key).and_then(|v| v.as_str()).map(str::to_string)
}

fn number(t: &toml::Table, key: &str) -> Result<Option<f64>> {
    t.get(key).map(|v| numbers(v, key).map(|n| n[0])).transpose()
}

/// The rows and corners of a signoff configuration and the limits file it includes.
pub fn read_limits(config: &Path) -> Result<Limits> {
    let mut tables = Vec::new();
    let top: toml::Table = std::fs::read_to_string(config)
        .with_context(|| format!("cannot read {}", config.display()))?
        .parse()
        .with_context(|| format!("{}: not TOML", config.display()))?;
    if let Some(inc) = top.get("include").and_then(|v| v.as_str()) {
        let t: toml::Table = std::fs::read_to_string(inc)
            .with_context(|| format!("cannot read {inc}, which {} includes", config.display()))?
            .parse()
            .with_context(|| format!("{inc}: not TOML"))?;
        tables.push(t);
    }
    tables.push(top);
    parse_limits(&tables)
}

pub fn parse_limits(tables: &[toml::Table]) -> Result<Limits> {
    let mut corners = Vec::new();
    let mut rows = Vec::new();
    for t in tables {
        for c in t.get("corner").and_then(|v| v.as_array()).into_iter().flatten() {
            let c = c.as_table().ok_or_else(|| anyhow!("a [[corner]] is not a table"))?;
            let name = text(c, "name").ok_or_else(|| anyhow!("a [[corner]] has no name"))?;
            let vdd = number(c, "vdd")?.ok_or_else(|| anyhow!("corner {name} has no vdd"))?;
            let temp = number(c, "temp")?.ok_or_else(|| anyhow!("corner {name} has no temp"))?;
            corners.push(Corner { name, vdd, temp });
        }
        for r in t.get("spec").and_then(|v| v.as_array()).into_iter().flatten() {
            let r = r.as_table().ok_or_else(|| anyhow!("a [[spec]] is not a table"))?;
            let name = text(r, "name").ok_or_else(|| anyhow!("a [[spec]] has no name"))?;
            let at = r.get("at").and_then(|v| v.as_table());
            let list = |k: &str| -> Result<Vec<f64>> { at.and_then(|a| a.get(k)).map(|v| numbers(v, k)).transpose().map(Option::unwrap_or_default) };
            let row = Row {
                figure: text(r, "figure").ok_or_else(|| anyhow!("row {name} has no figure"))?,
                min: number(r, "min")?,
                max: number(r, "max")?,
                unit: text(r, "unit").unwrap_or_default(),
                about: text(r, "about").unwrap_or_default(),
                stretch: r.get("stretch").and_then(|v| v.as_bool()).unwrap_or(false),
                samples: r.get("samples").and_then(|v| v.as_integer()).map(|n| n as usize),
                statistic: text(r, "statistic"),
                corners: r.get("corners").and_then(|v| v.as_array()).map(|a| a.iter().filter_map(|c| c.as_str().map(str::to_string)).collect()),
                temps: list("temp").with_context(|| format!("row {name}"))?,
                vdds: list("vdd").with_context(|| format!("row {name}"))?,
                name,
            };
            if row.min.is_none() && row.max.is_none() {
                bail!("row {} has neither min nor max", row.name);
            }
            rows.push(row);
        }
    }
    if corners.is_empty() {
        bail!("the configuration defines no [[corner]]");
    }
    Ok(Limits { corners, rows })
}

// VALUES

/// Where signoff measured a value: "ss temp=85 vdd=1.62", "tt sample 7",
/// "tt, sigma/mean of 30 samples" or a layout's "the bounding box of CELL".
#[derive(Debug, Clone, PartialEq)]
pub struct Place {
    pub corner: Option<String>,
    pub temp: Option<f64>,
    pub vdd: Option<f64>,
    pub sample: Option<usize>,
    pub text: String,
}

pub fn parse_place(s: &str, corners: &[Corner]) -> Result<Place> {
    let mut place = Place { corner: None, temp: None, vdd: None, sample: None, text: s.to_string() };
    let head = s.split([' ', ',']).next().unwrap_or("");
    if !corners.iter().any(|c| c.name == head) {
        return Ok(place);
    }
    place.corner = Some(head.to_string());
    if s[head.len()..].starts_with(',') {
        return Ok(place);
    }
    let mut words = s[head.len()..].split_whitespace();
    while let Some(w) = words.next() {
        if let Some(t) = w.strip_prefix("temp=") {
            place.temp = Some(t.parse().map_err(|_| anyhow!("'{s}': temp={t} is not a number"))?);
        } else if let Some(v) = w.strip_prefix("vdd=") {
            place.vdd = Some(v.parse().map_err(|_| anyhow!("'{s}': vdd={v} is not a number"))?);
        } else if w == "sample" {
            let n = words.next().ok_or_else(|| anyhow!("'{s}': a sample without its number"))?;
            place.sample = Some(n.parse().map_err(|_| anyhow!("'{s}': sample {n} is not a number"))?);
        } else {
            bail!("'{s}': cannot read '{w}'");
        }
    }
    Ok(place)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String, // "schematic" for a row held before the layout exists
}

fn csv_fields(line: &str) -> Result<Vec<String>> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match (c, quoted) {
            ('"', false) if field.is_empty() => quoted = true,
            ('"', true) if chars.peek() == Some(&'"') => {
                field.push('"');
                chars.next();
            }
            ('"', true) => quoted = false,
            (',', false) => fields.push(std::mem::take(&mut field)),
            (c, _) => field.push(c),
        }
    }
    if quoted {
        bail!("an unclosed quote");
    }
    fields.push(field);
    Ok(fields)
}

/// signoff's spec/values.csv: one value a row and place.
pub fn parse_values(text: &str) -> Result<Vec<Value>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, "row,where,value,unit,netlist")) => {}
        Some((_, h)) => bail!("values.csv line 1: the header is '{h}', not 'row,where,value,unit,netlist'"),
        None => bail!("values.csv is empty"),
    }
    let mut out = Vec::new();
    for (k, line) in lines {
        let f = csv_fields(line).with_context(|| format!("values.csv line {}", k + 1))?;
        if f.len() != 5 {
            bail!("values.csv line {}: {} fields, not 5: '{line}'", k + 1, f.len());
        }
        let value: f64 = f[2].parse().map_err(|_| anyhow!("values.csv line {}: '{}' is not a number", k + 1, f[2]))?;
        if !value.is_finite() {
            bail!("values.csv line {}: the value of {} at {} is {value}", k + 1, f[0], f[1]);
        }
        out.push(Value { row: f[0].clone(), place: f[1].clone(), value, unit: f[3].clone(), netlist: f[4].clone() });
    }
    if out.is_empty() {
        bail!("values.csv holds no value");
    }
    Ok(out)
}

// REPORT

#[derive(Debug, Clone, Deserialize)]
pub struct Item {
    pub name: String,
    pub status: String,
    #[serde(default)]
    pub text: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Check {
    pub status: String,
    pub items: Vec<Item>,
    #[serde(default)]
    pub notes: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Report {
    pub version: String,
    pub name: String,
    pub verdict: String,
    pub figures: BTreeMap<String, f64>,
    pub checks: BTreeMap<String, Check>,
    pub inputs: BTreeMap<String, String>,
}

pub const CHECKS: &[&str] = &["drc", "lvs", "pex", "lef", "spec", "rebuilt", "faults"];

pub fn parse_report(text: &str, name: &str) -> Result<Report> {
    let r: Report = serde_json::from_str(text).context("report.json is not signoff's report")?;
    if r.name != name {
        bail!("report.json is the report of {}, not of {name}", r.name);
    }
    for c in CHECKS {
        if !r.checks.contains_key(*c) {
            bail!("report.json has no check {c}");
        }
    }
    Ok(r)
}

// PICKING

/// The least and greatest of a row's values, each with its place; the first of equal values is kept.
#[derive(Debug, Clone, PartialEq)]
pub struct Extremes {
    pub least: f64,
    pub least_at: String,
    pub greatest: f64,
    pub greatest_at: String,
}

pub fn extremes(values: &[(f64, String)]) -> Result<Extremes> {
    let (first, rest) = values.split_first().ok_or_else(|| anyhow!("no values"))?;
    let mut e = Extremes { least: first.0, least_at: first.1.clone(), greatest: first.0, greatest_at: first.1.clone() };
    for (v, at) in rest {
        if *v < e.least {
            e.least = *v;
            e.least_at = at.clone();
        }
        if *v > e.greatest {
            e.greatest = *v;
            e.greatest_at = at.clone();
        }
    }
    Ok(e)
}

pub fn within(row: &Row, v: f64) -> bool {
    row.min.is_none_or(|m| v >= m) && row.max.is_none_or(|m| v <= m)
}

/// One line of the electrical table.
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub row: Row,
    pub extremes: Extremes,
    pub typical: Option<f64>,
    pub count: usize,
    pub met: bool,
    pub schematic: bool, // held on the schematic alone (ROW/schematic), the layout not yet drawn
}

impl Line {
    /// The value that decides the row, as signoff's figure spec.NAME gives it.
    pub fn worst(&self) -> f64 {
        match (self.row.min, self.row.max) {
            (Some(_), None) => self.extremes.least,
            (None, Some(_)) => self.extremes.greatest,
            _ => {
                let low = self.row.min.map_or(f64::INFINITY, |m| self.extremes.least - m);
                let high = self.row.max.map_or(f64::INFINITY, |m| m - self.extremes.greatest);
                if low <= high {
                    self.extremes.least
                } else {
                    self.extremes.greatest
                }
            }
        }
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-30)
}

/// The places a row must hold a value at, as signoff writes them; None for
/// rows of one value (a statistic or a layout figure).
fn expected(row: &Row, limits: &Limits) -> Option<Vec<(String, Option<f64>, Option<f64>, Option<usize>)>> {
    if row.statistic.is_some() || !row.figure.contains('.') || row.figure.ends_with("_um2") || row.figure.ends_with("_um") {
        return None;
    }
    let corners: Vec<&Corner> = match &row.corners {
        Some(names) => limits.corners.iter().filter(|c| names.contains(&c.name)).collect(),
        None => limits.corners.iter().collect(),
    };
    let mut out = Vec::new();
    for c in corners {
        if let Some(n) = row.samples {
            out.extend((1..=n).map(|k| (c.name.clone(), None, None, Some(k))));
            continue;
        }
        let temps: Vec<Option<f64>> = if row.temps.is_empty() { vec![None] } else { row.temps.iter().map(|t| Some(*t)).collect() };
        let vdds: Vec<Option<f64>> = if row.vdds.is_empty() { vec![None] } else { row.vdds.iter().map(|v| Some(*v)).collect() };
        for t in &temps {
            for v in &vdds {
                out.push((c.name.clone(), *t, *v, None));
            }
        }
    }
    Some(out)
}

fn describe(corner: &str, temp: Option<f64>, vdd: Option<f64>, sample: Option<usize>) -> String {
    let mut s = corner.to_string();
    if let Some(t) = temp {
        s += &format!(" temp={t}");
    }
    if let Some(v) = vdd {
        s += &format!(" vdd={v}");
    }
    if let Some(k) = sample {
        s += &format!(" sample {k}");
    }
    s
}

/// The stretch rows' words in the report's spec notes: "met", "missed" or "not measured".
fn stretch_note(report: &Report, row: &str) -> Option<String> {
    let head = format!("stretch row {row}, ");
    report.checks.get("spec")?.notes.iter().find_map(|n| {
        let rest = n.strip_prefix(&head)?;
        Some(rest.split([':', ',']).next().unwrap_or("").trim().to_string())
    })
}

/// Every row of the specification with its values over the corners, held
/// against the report's own verdict of the row and its worst figure.
pub fn electrical(limits: &Limits, values: &[Value], report: &Report) -> Result<Vec<Line>> {
    let mut lines = Vec::new();
    for row in &limits.rows {
        let mine: Vec<&Value> = values.iter().filter(|v| v.row == row.name).collect();
        if mine.is_empty() {
            bail!("row {}: values.csv holds no value (not measured in this run)", row.name);
        }
        let mut points = Vec::new();
        let mut typical = None;
        match expected(row, limits) {
            Some(want) => {
                let mut places = Vec::new();
                for v in &mine {
                    let p = parse_place(&v.place, &limits.corners).with_context(|| format!("row {}", row.name))?;
                    places.push((p, v.value));
                }
                // a bench may print a figure twice (a measure and an echo), and signoff judges both
                let mut used = vec![false; places.len()];
                for (corner, temp, vdd, sample) in &want {
                    let nominal = limits.corners.iter().find(|c| &c.name == corner);
                    let at = |p: &Place| {
                        p.corner.as_deref() == Some(corner.as_str())
                            && p.sample == *sample
                            && match (temp, p.temp) {
                                (Some(t), Some(pt)) => same(*t, pt),
                                (None, None) => true,
                                (None, Some(pt)) => nominal.is_some_and(|c| same(c.temp, pt)),
                                (Some(_), None) => false,
                            }
                            && match (vdd, p.vdd) {
                                (Some(v), Some(pv)) => same(*v, pv),
                                (None, None) => true,
                                (None, Some(pv)) => nominal.is_some_and(|c| same(c.vdd, pv)),
                                (Some(_), None) => false,
                            }
                    };
                    let before = points.len();
                    for (k, (p, value)) in places.iter().enumerate() {
                        if at(p) {
                            used[k] = true;
                            points.push((*value, p.text.clone()));
                        }
                    }
                    if points.len() == before {
                        bail!("row {}: values.csv has no value at {}", row.name, describe(corner, *temp, *vdd, *sample));
                    }
                }
                if let Some(k) = used.iter().position(|u| !u) {
                    bail!("row {}: values.csv holds a value at {}, where the row asks for none", row.name, places[k].0.text);
                }
                if row.samples.is_some() {
                    typical = Some(points.iter().map(|p| p.0).sum::<f64>() / points.len() as f64);
                } else if let Some(tt) = limits.corners.first() {
                    // the nominal corner at its own temperature and supply, or at the row's only one
                    let temp = if row.temps.len() == 1 { row.temps[0] } else { tt.temp };
                    let vdd = if row.vdds.len() == 1 { row.vdds[0] } else { tt.vdd };
                    typical = places
                        .iter()
                        .find(|(p, _)| {
                            p.corner.as_deref() == Some(tt.name.as_str())
                                && p.temp.is_none_or(|t| same(t, temp))
                                && p.vdd.is_none_or(|v| same(v, vdd))
                        })
                        .map(|(_, v)| *v);
                }
            }
            None => {
                if mine.len() != 1 {
                    bail!("row {}: values.csv holds {} values, the row has one", row.name, mine.len());
                }
                points.push((mine[0].value, mine[0].place.clone()));
                typical = Some(mine[0].value);
            }
        }
        let ext = extremes(&points)?;
        let met = points.iter().all(|(v, _)| within(row, *v));
        let count = expected(row, limits).map_or(1, |w| w.len());
        // before the layout exists signoff judges a row on the schematic as
        // figure spec.ROW.schematic and item ROW/schematic
        let schematic = !report.figures.contains_key(&format!("spec.{}", row.name)) && report.figures.contains_key(&format!("spec.{}.schematic", row.name));
        if schematic {
            if let Some(v) = mine.iter().find(|v| v.netlist != "schematic") {
                bail!("row {}: report.json holds it on the schematic, but values.csv gives its value at {} on the {} netlist", row.name, v.place, v.netlist);
            }
        }
        let line = Line { row: row.clone(), extremes: ext, typical, count, met, schematic };

        // the report must say the same
        let (key, item_name, note_tail) = if schematic {
            (format!("spec.{}.schematic", row.name), format!("{}/schematic", row.name), " on the schematic")
        } else {
            (format!("spec.{}", row.name), row.name.clone(), "")
        };
        let figure = report.figures.get(&key).ok_or_else(|| anyhow!("report.json has no figure {key}"))?;
        if !same(*figure, line.worst()) {
            bail!("row {}: report.json's worst value {figure} is not values.csv's {}", row.name, line.worst());
        }
        let said = if row.stretch {
            let note = stretch_note(report, &row.name);
            match note.as_deref().and_then(|n| n.strip_suffix(note_tail)) {
                Some("met") => true,
                Some("missed") => false,
                _ => bail!("row {}: report.json's spec notes say {:?} of this stretch row", row.name, note),
            }
        } else {
            let item = report.checks["spec"].items.iter().find(|i| i.name == item_name).ok_or_else(|| anyhow!("report.json's spec check has no item {item_name}"))?;
            item.status == "pass"
        };
        if said != met {
            bail!("row {}: report.json says {}, values.csv's values say {}", row.name, if said { "met" } else { "missed" }, if met { "met" } else { "missed" });
        }
        lines.push(line);
    }
    Ok(lines)
}

// RUN FILES

/// A sweep written by ngspice's wrdata with wr_singlescale and wr_vecnames: a header, then x y.
pub fn parse_sweep(text: &str) -> Result<Vec<(f64, f64)>> {
    let mut lines = text.lines();
    lines.next().ok_or_else(|| anyhow!("an empty sweep"))?;
    let mut out = Vec::new();
    for (k, line) in lines.enumerate() {
        let cols: Vec<&str> = line.split_whitespace().collect();
        let parse = |s: &str| s.parse::<f64>().ok().filter(|v| v.is_finite());
        match cols.as_slice() {
            [x, y] => match (parse(x), parse(y)) {
                (Some(x), Some(y)) => out.push((x, y)),
                _ => bail!("line {}: cannot read '{line}'", k + 2),
            },
            _ => bail!("line {}: cannot read '{line}'", k + 2),
        }
    }
    if out.len() < 2 {
        bail!("a sweep of {} points", out.len());
    }
    Ok(out)
}

/// The last "name = number" line of a run's log.
pub fn log_figure(text: &str, name: &str) -> Result<f64> {
    let mut found = None;
    for line in text.lines() {
        if let Some((n, v)) = line.split_once('=') {
            if n.trim() == name {
                found = Some(v.trim().parse::<f64>().map_err(|_| anyhow!("'{line}': not a number"))?);
            }
        }
    }
    found.filter(|v| v.is_finite()).ok_or_else(|| anyhow!("the log prints no {name}"))
}

// PRINTING

/// Four significant figures, without an exponent; integers above 9999.
pub fn fmt(v: f64) -> String {
    if v == 0.0 {
        return "0".to_string();
    }
    let digits = v.abs().log10().floor() as i32;
    let places = (3 - digits).max(0) as usize;
    let s = format!("{v:.places$}");
    if s == "-0" {
        "0".to_string()
    } else {
        s
    }
}

/// A place as a reader would say it: "sf, -40 °C, 1.62 V".
pub fn say_place(place: &str) -> String {
    let mut parts = Vec::new();
    let mut words = place.split_whitespace().peekable();
    if let Some(first) = words.next() {
        parts.push(first.trim_end_matches(',').to_string());
    }
    let mut rest = Vec::new();
    while let Some(w) = words.next() {
        if let Some(t) = w.strip_prefix("temp=") {
            parts.push(format!("{t} °C"));
        } else if let Some(v) = w.strip_prefix("vdd=") {
            parts.push(format!("{v} V"));
        } else if w == "sample" {
            parts.push(format!("sample {}", words.next().unwrap_or("")));
        } else {
            rest.push(w);
        }
    }
    if !rest.is_empty() {
        return place.to_string();
    }
    parts.join(", ")
}

// COMPARING

/// A line split into its words and its numbers, each number with the unit of its last printed digit.
fn tokens(line: &str) -> Vec<Result<(f64, f64), String>> {
    let chars: Vec<char> = line.chars().collect();
    let mut out = Vec::new();
    let mut word = String::new();
    let mut k = 0;
    while k < chars.len() {
        let c = chars[k];
        let starts = c.is_ascii_digit() || (c == '-' && chars.get(k + 1).is_some_and(|d| d.is_ascii_digit()) && !word.ends_with(|p: char| p.is_alphanumeric()));
        if !starts {
            word.push(c);
            k += 1;
            continue;
        }
        if !word.is_empty() {
            out.push(Err(std::mem::take(&mut word)));
        }
        let start = k;
        k += 1;
        while k < chars.len() && chars[k].is_ascii_digit() {
            k += 1;
        }
        let mut places = 0i32;
        if k + 1 < chars.len() && chars[k] == '.' && chars[k + 1].is_ascii_digit() {
            k += 1;
            while k < chars.len() && chars[k].is_ascii_digit() {
                k += 1;
                places += 1;
            }
        }
        let s: String = chars[start..k].iter().collect();
        out.push(Ok((s.parse().unwrap_or(f64::NAN), 10f64.powi(-places))));
    }
    if !word.is_empty() {
        out.push(Err(word));
    }
    out
}

/// Holds a regenerated text against the committed one: every word equal, and
/// every number within one unit of the committed number's last printed digit.
/// Lines between a line holding `skip_from` and the next line starting with
/// `skip_to` are not compared (the run's provenance).
pub fn compare(committed: &str, fresh: &str, skip: Option<(&str, &str)>) -> Result<()> {
    let keep = |text: &str| -> Vec<String> {
        let mut out = Vec::new();
        let mut skipping = false;
        for line in text.lines() {
            if let Some((from, to)) = skip {
                if skipping && line.starts_with(to) {
                    skipping = false;
                }
                if line.starts_with(from) {
                    skipping = true;
                    out.push(line.to_string());
                    continue;
                }
            }
            if !skipping {
                out.push(line.to_string());
            }
        }
        out
    };
    let (a, b) = (keep(committed), keep(fresh));
    for (k, (x, y)) in a.iter().zip(b.iter()).enumerate() {
        let (tx, ty) = (tokens(x), tokens(y));
        let differ = || anyhow!("line {}: the committed\n  {x}\nis now\n  {y}", k + 1);
        if tx.len() != ty.len() {
            return Err(differ());
        }
        for (p, q) in tx.iter().zip(ty.iter()) {
            match (p, q) {
                (Err(w), Err(v)) if w == v => {}
                (Ok((v, unit)), Ok((w, _))) if (v - w).abs() <= unit * 1.000001 => {}
                _ => return Err(differ()),
            }
        }
    }
    if a.len() != b.len() {
        bail!("the committed text has {} lines, the regenerated {}", a.len(), b.len());
    }
    Ok(())
}

/// sha256 of a file, in hex.
pub fn sha256_file(path: &Path) -> Result<String> {
    use sha2::{Digest, Sha256};
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|b| format!("{b:02x}")).collect())
}
