//! The spec file: what the designer asks for, the units, and the devices
//! whose size the loop does not set.
//!
//! A spec draws devices in `[fixed]` (m strings of s units; the devices the
//! loop does not size: mirrors, cascodes, start-up, and the triode
//! composites' arrangement, whose scale the solver sets through their unit's
//! length) and names in `[solver]` what the solver draws and from what. The
//! solver writes the rest into a sizing file (`apply_sizing`). A file may
//! instead draw every device in `[sizing]`: a complete drawing, the form of
//! the test cases and of a complete sizing written outside the solver.
//!
//! This module reads the file format only: a garbled file, an unknown key, a
//! missing key or a non-positive size is refused with the key and its line;
//! the caller writes nothing then. The spec keeps each key's line, so that
//! the checks of the topology against the sizing (`circuit::check`) refuse in
//! the same form (`Spec::err_at`); the parser knows no device names.

use anyhow::{anyhow, bail, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;
use toml::Spanned;

/// The longest unit the kit models: sky130's combined nfet_01v8 and
/// pfet_01v8 models are binned up to L = 20.2 um (libs.tech/combined,
/// nshort_model.1 and pshort_model.1); a longer device finds no model.
pub const L_MAX_UM: f64 = 20.0;

/// The highest supply the spec's devices are rated for. Every unit is a
/// 1.8 V core device (sky130_fd_pr__nfet_01v8 or pfet_01v8), which the kit's
/// circuit validity checker holds to V_GS and V_DS of at most 1.8 V
/// ($PDK_ROOT/sky130A/libs.tech/openlane/cvc/models). The block puts the
/// whole supply across a device (MS1's V_SG, MS7's V_GS).
pub const VDD_MAX_V: f64 = 1.8;

/// Transistor flavour of a unit; only the kit's 1.8 V core devices are used.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Flavour {
    Nfet,
    Pfet,
}

impl std::fmt::Display for Flavour {
    /// As the spec file spells it.
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(match self {
            Flavour::Nfet => "nfet",
            Flavour::Pfet => "pfet",
        })
    }
}

impl Flavour {
    /// The kit's full model name, as LVS and ngspice want it.
    pub fn model(self) -> &'static str {
        match self {
            Flavour::Nfet => "sky130_fd_pr__nfet_01v8",
            Flavour::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTemp {
    min: Spanned<f64>,
    max: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawUnit {
    flavour: Spanned<Flavour>,
    w_um: Spanned<f64>,
    l_um: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSize {
    unit: Spanned<String>,
    /// parallel strings of units
    m: Spanned<i64>,
    /// units in series in each string (a long composite); default 1
    #[serde(default)]
    s: Option<Spanned<i64>>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSpec {
    name: Spanned<String>,
    kit: Spanned<String>,
    vdd_v: Spanned<f64>,
    iref_na: Spanned<f64>,
    temp_c: RawTemp,
    /// the PTAT pair's current-density ratio (S4/S3)/(S_MPB/S_MPA) (Monga and
    /// Halonen, section II-B, eq. (9)); `circuit::check` holds the sizing to it.
    /// The reference needs it, the delay stage has none.
    #[serde(default)]
    ptat_ratio: Option<Spanned<f64>>,
    /// the temperature about which the solver levels Iref (`ditsize solve`)
    #[serde(default)]
    null_temp_c: Option<Spanned<f64>>,
    unit: BTreeMap<String, RawUnit>,
    /// devices the loop does not size
    #[serde(default)]
    fixed: Option<Spanned<BTreeMap<String, Spanned<RawSize>>>>,
    /// a complete drawing (test cases, a hand sizing)
    #[serde(default)]
    sizing: Option<Spanned<BTreeMap<String, Spanned<RawSize>>>>,
    #[serde(default)]
    solver: Option<RawSolver>,
    /// the TC study's extra choices (docs/tc-study.md)
    #[serde(default)]
    study: Option<RawStudy>,
    /// the delay stage's target and choices; a spec with it is a delay stage
    #[serde(default)]
    delay: Option<RawDelay>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDelay {
    tpd_ns: Spanned<f64>,
    stage_min: Spanned<i64>,
    wire_ff: Spanned<f64>,
    wire_share: Spanned<f64>,
    load_n: Spanned<String>,
    load_p: Spanned<String>,
}

/// The delay stage's target and the choices the tool cannot make: the stage
/// delay at tt, 27 °C, the least mirror ratio N, the wiring a stage node may
/// carry (`wire_ff`) and the share of the delay it may move (`wire_share`),
/// which set N, and the load units.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayChoice {
    pub tpd_ns: f64,
    pub stage_min: u32,
    pub wire_ff: f64,
    pub wire_share: f64,
    pub load_n: String,
    pub load_p: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawStudy {
    /// the units the study may draw MN7 from (tables/units.sh tables their strings)
    bias: Spanned<Vec<String>>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSolver {
    pair: Spanned<String>,
    bias: Spanned<String>,
    ptat_if: Spanned<f64>,
    pair_units: Option<Spanned<i64>>,
}

/// What the solver draws and the choice it cannot make: the PTAT pair's unit
/// (MN3, MN4 and the output mirror MNO), MN7's unit, and MN3's inversion
/// level at tt, 27 °C and the target current, and MN3's area in units where
/// the spec sets it (the TC budget's choice; otherwise the fewest that draw it).
#[derive(Debug, Clone, PartialEq)]
pub struct SolverChoice {
    pub pair: String,
    pub bias: String,
    pub ptat_if: f64,
    pub pair_units: Option<u32>,
}

/// A unit transistor: drawn once by Magic, tiled by ditsize.
#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub name: String,
    pub flavour: Flavour,
    pub w_um: f64,
    pub l_um: f64,
}

/// One device of the block as `m` parallel strings of `s` units in series.
#[derive(Debug, Clone, PartialEq)]
pub struct Size {
    pub unit: String,
    pub m: u32,
    pub s: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub name: String,
    pub vdd_v: f64,
    pub iref_na: f64,
    pub temp_min_c: f64,
    pub temp_max_c: f64,
    /// the reference's density ratio; None for a delay stage
    pub ptat_ratio: Option<f64>,
    /// the delay stage's target and choices; None for the reference
    pub delay: Option<DelayChoice>,
    /// the solver's null temperature (°C), within temp_c
    pub null_temp_c: Option<f64>,
    pub units: BTreeMap<String, Unit>,
    /// every device drawn so far: the spec's `[fixed]` (or `[sizing]`) rows,
    /// then a sizing file's
    pub sizing: BTreeMap<String, Size>,
    /// the table of the spec that drew each device: `fixed` or `sizing`;
    /// a device a sizing file drew is not here
    pub table_of: BTreeMap<String, String>,
    pub solver: Option<SolverChoice>,
    /// the units the TC study may draw MN7 from (`[study] bias`), empty without one
    pub study_bias: Vec<String>,
    /// the file the spec was read from, as named in messages
    pub file: String,
    /// the sizing file applied over the spec, as named in messages
    pub sizing_file: Option<String>,
    /// the line of each key path: `ptat_ratio`, `temp_c.max`, `unit.nr.l_um`,
    /// `unit.nr.flavour`, `sizing`, `sizing.MN4`, `sizing.MN4.m`, ...
    lines: BTreeMap<String, usize>,
}

fn line_of(src: &str, offset: usize) -> usize {
    src[..offset.min(src.len())].matches('\n').count() + 1
}

/// The line of `key`, or of its nearest enclosing table (`sizing.MN7` missing
/// from the file is placed at `[sizing]`, where the TOML reader too points
/// for a key missing from a table).
fn line_at(lines: &BTreeMap<String, usize>, key: &str) -> Option<usize> {
    let mut k = key;
    loop {
        if let Some(&l) = lines.get(k) {
            return Some(l);
        }
        k = &k[..k.rfind('.')?];
    }
}

/// The one form of a refusal at a key: `FILE:LINE: key `KEY`: message`.
fn err_at(file: &str, lines: &BTreeMap<String, usize>, key: &str, msg: &str) -> anyhow::Error {
    match line_at(lines, key) {
        Some(l) => anyhow!("{file}:{l}: key `{key}`: {msg}"),
        None => anyhow!("{file}: key `{key}`: {msg}"),
    }
}

struct Ctx<'a> {
    file: &'a str,
    lines: BTreeMap<String, usize>,
}

impl Ctx<'_> {
    fn err<T>(&self, key: &str, what: &str) -> Result<T> {
        Err(err_at(self.file, &self.lines, key, what))
    }
    fn positive(&self, v: &Spanned<f64>, key: &str) -> Result<f64> {
        let x = *v.get_ref();
        if !(x > 0.0) || !x.is_finite() {
            return self.err(key, "must be a positive number");
        }
        Ok(x)
    }
    fn count(&self, v: &Spanned<i64>, key: &str) -> Result<u32> {
        let x = *v.get_ref();
        if x < 1 || x > 10_000 {
            return self.err(key, "must be a whole number from 1 to 10000");
        }
        Ok(x as u32)
    }
}

/// The line of every key the file holds.
fn key_lines(src: &str, raw: &RawSpec) -> BTreeMap<String, usize> {
    let mut lines = BTreeMap::new();
    let mut put = |key: String, span: std::ops::Range<usize>| {
        lines.insert(key, line_of(src, span.start));
    };
    put("name".into(), raw.name.span());
    put("kit".into(), raw.kit.span());
    put("vdd_v".into(), raw.vdd_v.span());
    put("iref_na".into(), raw.iref_na.span());
    if let Some(r) = &raw.ptat_ratio {
        put("ptat_ratio".into(), r.span());
    }
    if let Some(d) = &raw.delay {
        put("delay.tpd_ns".into(), d.tpd_ns.span());
        put("delay.stage_min".into(), d.stage_min.span());
        put("delay.wire_ff".into(), d.wire_ff.span());
        put("delay.wire_share".into(), d.wire_share.span());
        put("delay.load_n".into(), d.load_n.span());
        put("delay.load_p".into(), d.load_p.span());
    }
    put("temp_c.min".into(), raw.temp_c.min.span());
    put("temp_c.max".into(), raw.temp_c.max.span());
    if let Some(t) = &raw.null_temp_c {
        put("null_temp_c".into(), t.span());
    }
    for (k, u) in &raw.unit {
        put(format!("unit.{k}.flavour"), u.flavour.span());
        put(format!("unit.{k}.w_um"), u.w_um.span());
        put(format!("unit.{k}.l_um"), u.l_um.span());
    }
    for (name, table) in [("fixed", &raw.fixed), ("sizing", &raw.sizing)] {
        let Some(table) = table else { continue };
        put(name.into(), table.span());
        for (k, sz) in table.get_ref() {
            put(format!("{name}.{k}"), sz.span());
            let r = sz.get_ref();
            put(format!("{name}.{k}.unit"), r.unit.span());
            put(format!("{name}.{k}.m"), r.m.span());
            if let Some(s) = &r.s {
                put(format!("{name}.{k}.s"), s.span());
            }
        }
    }
    if let Some(st) = &raw.study {
        put("study.bias".into(), st.bias.span());
    }
    if let Some(sv) = &raw.solver {
        put("solver.pair".into(), sv.pair.span());
        put("solver.bias".into(), sv.bias.span());
        put("solver.ptat_if".into(), sv.ptat_if.span());
        if let Some(n) = &sv.pair_units {
            put("solver.pair_units".into(), n.span());
        }
    }
    lines
}

/// Parses a spec file's text and checks its format: known keys only,
/// positive numbers and counts, the kit, the temperature range, units that
/// exist. What the topology asks of the sizing is `circuit::check`'s.
/// `file` names the file in messages.
pub fn parse(file: &str, src: &str) -> Result<Spec> {
    let raw: RawSpec = match toml::from_str(src) {
        Ok(r) => r,
        Err(e) => bail!("{file}: {e}"),
    };
    let c = Ctx { file, lines: key_lines(src, &raw) };
    if raw.kit.get_ref() != "sky130" {
        return c.err(
            "kit",
            &format!("kit `{}` is not on this machine's list (only sky130)", raw.kit.get_ref()),
        );
    }
    let name = raw.name.get_ref().clone();
    if name.is_empty() || !name.chars().all(|ch| ch.is_ascii_alphanumeric() || ch == '_') {
        return c.err("name", "must be a non-empty identifier");
    }
    let vdd_v = c.positive(&raw.vdd_v, "vdd_v")?;
    if vdd_v > VDD_MAX_V {
        return c.err(
            "vdd_v",
            &format!(
                "{vdd_v} V is above the {VDD_MAX_V} V that the spec's devices are rated for (the kit's 1.8 V devices \
                 sky130_fd_pr__nfet_01v8 and pfet_01v8 are held to V_GS and V_DS of at most 1.8 V in \
                 $PDK_ROOT/sky130A/libs.tech/openlane/cvc/models); give vdd_v above 0 and at most {VDD_MAX_V} V"
            ),
        );
    }
    let iref_na = c.positive(&raw.iref_na, "iref_na")?;
    let ptat_ratio = match (&raw.ptat_ratio, &raw.delay) {
        (Some(_), Some(_)) => return c.err("ptat_ratio", "a delay stage ([delay]) has no PTAT pair; leave ptat_ratio out"),
        (None, None) => bail!("{file}: missing field `ptat_ratio` (the reference's density ratio), and no [delay] table"),
        (None, Some(_)) => None,
        (Some(r), None) => {
            let ptat_ratio = c.positive(r, "ptat_ratio")?;
            // MN5 sees V_DS = n U_T ln K, the PTAT voltage (Monga and Halonen, section II)
            if !(ptat_ratio > 1.0) {
                return c.err(
                    "ptat_ratio",
                    &format!("{ptat_ratio} gives no PTAT voltage, because MN5's V_DS = n U_T ln K is zero at K = 1 and negative below it; give ptat_ratio above 1"),
                );
            }
            Some(ptat_ratio)
        }
    };
    let (tmin, tmax) = (*raw.temp_c.min.get_ref(), *raw.temp_c.max.get_ref());
    for (v, key) in [(&raw.temp_c.min, "temp_c.min"), (&raw.temp_c.max, "temp_c.max")] {
        if !v.get_ref().is_finite() {
            return c.err(key, "must be a finite temperature");
        }
    }
    if !(tmin < tmax) {
        return c.err("temp_c.max", "must be above temp_c.min");
    }
    let null_temp_c = match &raw.null_temp_c {
        Some(t) => {
            let t = *t.get_ref();
            if !(t >= tmin && t <= tmax) {
                return c.err("null_temp_c", &format!("must lie within temp_c, {tmin}..{tmax} C"));
            }
            Some(t)
        }
        None => None,
    };
    let mut units = BTreeMap::new();
    for (k, u) in &raw.unit {
        let w = c.positive(&u.w_um, &format!("unit.{k}.w_um"))?;
        let l = c.positive(&u.l_um, &format!("unit.{k}.l_um"))?;
        // kit limits of the 1.8 V core devices (sky130_fd_pr model bins)
        if w < 0.42 {
            return c.err(&format!("unit.{k}.w_um"), "below the kit's 0.42 um");
        }
        if l < 0.15 {
            return c.err(&format!("unit.{k}.l_um"), "below the kit's 0.15 um");
        }
        if l > L_MAX_UM {
            return c.err(&format!("unit.{k}.l_um"), &format!("above the kit's {L_MAX_UM} um (the combined models' longest bin ends at 20.2 um)"));
        }
        units.insert(
            k.clone(),
            Unit { name: k.clone(), flavour: *u.flavour.get_ref(), w_um: w, l_um: l },
        );
    }
    let mut sizing = BTreeMap::new();
    let mut table_of = BTreeMap::new();
    if raw.fixed.is_none() && raw.sizing.is_none() {
        bail!("{file}: no [fixed] table (the devices the loop does not size) and no [sizing] table");
    }
    for (name, table) in [("fixed", &raw.fixed), ("sizing", &raw.sizing)] {
        let Some(table) = table else { continue };
        for (k, sz) in table.get_ref() {
            let r = sz.get_ref();
            let unit = r.unit.get_ref();
            if !units.contains_key(unit) {
                return c.err(&format!("{name}.{k}.unit"), &format!("no unit `{unit}` in [unit]"));
            }
            let m = c.count(&r.m, &format!("{name}.{k}.m"))?;
            let s = match &r.s {
                Some(s) => c.count(s, &format!("{name}.{k}.s"))?,
                None => 1,
            };
            if table_of.contains_key(k) {
                return c.err(&format!("{name}.{k}"), "drawn in both [fixed] and [sizing]");
            }
            sizing.insert(k.clone(), Size { unit: unit.clone(), m, s });
            table_of.insert(k.clone(), name.to_string());
        }
    }
    let solver = match &raw.solver {
        Some(sv) => {
            for (u, key) in [(&sv.pair, "solver.pair"), (&sv.bias, "solver.bias")] {
                if !units.contains_key(u.get_ref()) {
                    return c.err(key, &format!("no unit `{}` in [unit]", u.get_ref()));
                }
            }
            Some(SolverChoice {
                pair: sv.pair.get_ref().clone(),
                bias: sv.bias.get_ref().clone(),
                ptat_if: c.positive(&sv.ptat_if, "solver.ptat_if")?,
                pair_units: sv.pair_units.as_ref().map(|n| c.count(n, "solver.pair_units")).transpose()?,
            })
        }
        None => None,
    };
    let study_bias = match &raw.study {
        Some(st) => {
            for u in st.bias.get_ref() {
                if !units.contains_key(u) {
                    return c.err("study.bias", &format!("no unit `{u}` in [unit]"));
                }
            }
            st.bias.get_ref().clone()
        }
        None => Vec::new(),
    };
    let delay = match &raw.delay {
        Some(d) => {
            if raw.solver.is_some() {
                return c.err("solver", "a delay stage ([delay]) has no [solver] table; its choices are in [delay]");
            }
            for (u, key) in [(&d.load_n, "delay.load_n"), (&d.load_p, "delay.load_p")] {
                if !units.contains_key(u.get_ref()) {
                    return c.err(key, &format!("no unit `{}` in [unit]", u.get_ref()));
                }
            }
            let share = c.positive(&d.wire_share, "delay.wire_share")?;
            if !(share < 1.0) {
                return c.err("delay.wire_share", "must lie between 0 and 1 (a share of the stage delay)");
            }
            Some(DelayChoice {
                tpd_ns: c.positive(&d.tpd_ns, "delay.tpd_ns")?,
                stage_min: c.count(&d.stage_min, "delay.stage_min")?,
                wire_ff: c.positive(&d.wire_ff, "delay.wire_ff")?,
                wire_share: share,
                load_n: d.load_n.get_ref().clone(),
                load_p: d.load_p.get_ref().clone(),
            })
        }
        None => None,
    };
    Ok(Spec {
        name,
        vdd_v,
        iref_na,
        temp_min_c: tmin,
        temp_max_c: tmax,
        ptat_ratio,
        delay,
        null_temp_c,
        units,
        sizing,
        table_of,
        solver,
        study_bias,
        file: file.to_string(),
        sizing_file: None,
        lines: c.lines,
    })
}

impl Spec {
    /// The reference's density ratio. The parser refuses a spec that has
    /// neither it nor [delay], and only the reference's stages call this.
    pub fn ptat(&self) -> f64 {
        self.ptat_ratio.expect("a reference spec carries ptat_ratio")
    }

    /// W/L of a device as drawn: m parallel strings of s units.
    pub fn aspect(&self, dev: &str) -> f64 {
        let sz = &self.sizing[dev];
        let u = &self.units[&sz.unit];
        sz.m as f64 * u.w_um / (sz.s as f64 * u.l_um)
    }

    /// The line of a key path in the spec file, or of its nearest enclosing
    /// table; None for a key of no table the file holds.
    pub fn line_of(&self, key: &str) -> Option<usize> {
        line_at(&self.lines, key)
    }

    /// A refusal at a key of the spec file, in the parser's own form
    /// `FILE:LINE: key `KEY`: msg`; for checks made after parsing (the
    /// topology's, `circuit::check`).
    pub fn err_at(&self, key: &str, msg: impl std::fmt::Display) -> anyhow::Error {
        err_at(&self.file, &self.lines, key, &msg.to_string())
    }

    /// The key of a device's drawing: `fixed.DEV` or `sizing.DEV` of the spec
    /// file, or `sizing.DEV` of the sizing file.
    pub fn device_key(&self, dev: &str) -> String {
        format!("{}.{dev}", self.table_of.get(dev).map(String::as_str).unwrap_or("sizing"))
    }

    /// A refusal at a device's drawing, naming the file that drew it (with
    /// its line when the spec drew it).
    pub fn err_at_device(&self, dev: &str, msg: impl std::fmt::Display) -> anyhow::Error {
        match (self.table_of.contains_key(dev), &self.sizing_file) {
            (false, Some(f)) if self.sizing.contains_key(dev) => anyhow!("{f}: key `sizing.{dev}`: {msg}"),
            _ => self.err_at(&self.device_key(dev), msg),
        }
    }
}

/// Reads and parses a spec file (its format only; `circuit::load_checked`
/// also checks it against the topology).
pub fn load(path: &Path) -> Result<Spec> {
    let src = std::fs::read_to_string(path)
        .map_err(|e| anyhow::anyhow!("{}: cannot read the spec file: {e}", path.display()))?;
    parse(&path.display().to_string(), &src)
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawUnitOverride {
    w_um: Option<f64>,
    l_um: Option<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSizingFile {
    #[serde(default)]
    unit: BTreeMap<String, RawUnitOverride>,
    #[serde(default)]
    sizing: BTreeMap<String, RawSizeOverride>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSizeOverride {
    unit: String,
    m: i64,
    s: i64,
}

/// Applies a sizing file (`ditsize solve` and `ditsize centre` write them:
/// `[unit.NAME]` with w_um or l_um, `[sizing]` with whole devices) over the
/// spec. Each unit must exist in the spec; a device the spec's `[fixed]`
/// draws is refused (the spec fixes it); sizes must be positive. Which
/// devices the block has is `circuit::check`'s.
pub fn apply_sizing(spec: &mut Spec, file: &str, src: &str) -> Result<()> {
    spec.sizing_file = Some(file.to_string());
    let raw: RawSizingFile = toml::from_str(src).map_err(|e| anyhow::anyhow!("{file}: {e}"))?;
    for (name, o) in raw.unit {
        let u = spec.units.get_mut(&name).ok_or_else(|| anyhow::anyhow!("{file}: unit `{name}` is not in the spec"))?;
        if let Some(l) = o.l_um {
            if l > L_MAX_UM {
                bail!("{file}: unit `{name}`: l_um = {l} is above the kit's {L_MAX_UM} um");
            }
        }
        for (v, slot) in [(o.w_um, &mut u.w_um), (o.l_um, &mut u.l_um)] {
            if let Some(v) = v {
                if !(v > 0.0) || !v.is_finite() {
                    bail!("{file}: unit `{name}`: a size must be a positive number, got {v}");
                }
                *slot = v;
            }
        }
    }
    for (dev, o) in raw.sizing {
        if spec.table_of.get(&dev).map(String::as_str) == Some("fixed") {
            bail!("{file}: device `{dev}` is fixed by the spec's [fixed] table; the sizing may not redraw it");
        }
        if !spec.units.contains_key(&o.unit) {
            bail!("{file}: device `{dev}`: no unit `{}`", o.unit);
        }
        if !(1..=10_000).contains(&o.m) || !(1..=10_000).contains(&o.s) {
            bail!("{file}: device `{dev}`: m and s must be whole numbers from 1 to 10000");
        }
        spec.table_of.remove(&dev);
        spec.sizing.insert(dev, Size { unit: o.unit, m: o.m as u32, s: o.s as u32 });
    }
    Ok(())
}

/// The sizing file text of the given units' lengths and devices (first line: `header`).
pub fn sizing_text(header: &str, lengths: &[(&str, f64)], devices: &[(&str, &Size)]) -> String {
    let mut out = format!("{header}\n");
    for (u, l) in lengths {
        out += &format!("[unit.{u}]\nl_um = {l}\n");
    }
    out += "\n[sizing]\n";
    for (d, z) in devices {
        out += &format!("{d} = {{ unit = \"{}\", m = {}, s = {} }}\n", z.unit, z.m, z.s);
    }
    out
}
