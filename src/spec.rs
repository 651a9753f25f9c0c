//! The spec file: what the designer asks for, and the first sizing in units.
//!
//! A garbled file, an unknown key, a missing key or a non-positive size is
//! refused with the key and its line; the caller writes nothing then.

use anyhow::{bail, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;
use toml::Spanned;

/// Transistor flavour of a unit; only the kit's 1.8 V core devices are used.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Flavour {
    Nfet,
    Pfet,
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
    flavour: Flavour,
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
    /// S4/S3, the PTAT pair's ratio (Monga and Halonen, section II-B, eq. (9))
    ptat_ratio: Spanned<f64>,
    unit: BTreeMap<String, RawUnit>,
    sizing: Spanned<BTreeMap<String, Spanned<RawSize>>>,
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
    pub ptat_ratio: f64,
    pub units: BTreeMap<String, Unit>,
    pub sizing: BTreeMap<String, Size>,
}

fn line_of(src: &str, offset: usize) -> usize {
    src[..offset.min(src.len())].matches('\n').count() + 1
}

struct Ctx<'a> {
    file: &'a str,
    src: &'a str,
}

impl Ctx<'_> {
    fn err<T>(&self, span: std::ops::Range<usize>, key: &str, what: &str) -> Result<T> {
        bail!("{}:{}: key `{}`: {}", self.file, line_of(self.src, span.start), key, what)
    }
    fn positive(&self, v: &Spanned<f64>, key: &str) -> Result<f64> {
        let x = *v.get_ref();
        if !(x > 0.0) || !x.is_finite() {
            return self.err(v.span(), key, "must be a positive number");
        }
        Ok(x)
    }
    fn count(&self, v: &Spanned<i64>, key: &str) -> Result<u32> {
        let x = *v.get_ref();
        if x < 1 || x > 10_000 {
            return self.err(v.span(), key, "must be a whole number from 1 to 10000");
        }
        Ok(x as u32)
    }
}

/// Parses and checks a spec file's text; `file` names it in messages.
pub fn parse(file: &str, src: &str) -> Result<Spec> {
    let raw: RawSpec = match toml::from_str(src) {
        Ok(r) => r,
        Err(e) => bail!("{file}: {e}"),
    };
    let c = Ctx { file, src };
    if raw.kit.get_ref() != "sky130" {
        return c.err(
            raw.kit.span(),
            "kit",
            &format!("kit `{}` is not on this machine's list (only sky130)", raw.kit.get_ref()),
        );
    }
    let name = raw.name.get_ref().clone();
    if name.is_empty() || !name.chars().all(|ch| ch.is_ascii_alphanumeric() || ch == '_') {
        return c.err(raw.name.span(), "name", "must be a non-empty identifier");
    }
    let vdd_v = c.positive(&raw.vdd_v, "vdd_v")?;
    let iref_na = c.positive(&raw.iref_na, "iref_na")?;
    let ptat_ratio = c.positive(&raw.ptat_ratio, "ptat_ratio")?;
    let (tmin, tmax) = (*raw.temp_c.min.get_ref(), *raw.temp_c.max.get_ref());
    for (v, key) in [(&raw.temp_c.min, "temp_c.min"), (&raw.temp_c.max, "temp_c.max")] {
        if !v.get_ref().is_finite() {
            return c.err(v.span(), key, "must be a finite temperature");
        }
    }
    if !(tmin < tmax) {
        return c.err(raw.temp_c.max.span(), "temp_c.max", "must be above temp_c.min");
    }
    let mut units = BTreeMap::new();
    for (k, u) in &raw.unit {
        let w = c.positive(&u.w_um, &format!("unit.{k}.w_um"))?;
        let l = c.positive(&u.l_um, &format!("unit.{k}.l_um"))?;
        // kit limits of the 1.8 V core devices (sky130_fd_pr model bins)
        if w < 0.42 {
            return c.err(u.w_um.span(), &format!("unit.{k}.w_um"), "below the kit's 0.42 um");
        }
        if l < 0.15 {
            return c.err(u.l_um.span(), &format!("unit.{k}.l_um"), "below the kit's 0.15 um");
        }
        units.insert(
            k.clone(),
            Unit { name: k.clone(), flavour: u.flavour, w_um: w, l_um: l },
        );
    }
    let mut sizing = BTreeMap::new();
    for (k, sz) in raw.sizing.get_ref() {
        let r = sz.get_ref();
        let unit = r.unit.get_ref();
        if !units.contains_key(unit) {
            return c.err(r.unit.span(), &format!("sizing.{k}.unit"), &format!("no unit `{unit}` in [unit]"));
        }
        let m = c.count(&r.m, &format!("sizing.{k}.m"))?;
        let s = match &r.s {
            Some(s) => c.count(s, &format!("sizing.{k}.s"))?,
            None => 1,
        };
        sizing.insert(k.clone(), Size { unit: unit.clone(), m, s });
    }
    // the topology's devices must all be sized, and nothing else
    let at_sizing = raw.sizing.span();
    for dev in crate::circuit::device_names() {
        if !sizing.contains_key(dev) {
            return c.err(at_sizing.clone(), &format!("sizing.{dev}"), "missing: every device of the block needs a size");
        }
    }
    for (k, sz) in raw.sizing.get_ref() {
        if !crate::circuit::device_names().any(|d| d == k.as_str()) {
            return c.err(sz.span(), &format!("sizing.{k}"), "no such device in the block");
        }
    }
    let spec = Spec {
        name,
        vdd_v,
        iref_na,
        temp_min_c: tmin,
        temp_max_c: tmax,
        ptat_ratio,
        units,
        sizing,
    };
    // the self-cascode tops must mirror branch B in the ratio of the bottoms,
    // else the branch-current ratio is not one number
    let (bot, top) = (spec.mirror_ratio(), spec.aspect("MPBC") / spec.aspect("MPAC"));
    if (top / bot - 1.0).abs() > 1e-9 {
        let span = raw.sizing.get_ref()["MPBC"].span();
        return c.err(
            span,
            "sizing.MPBC",
            &format!("S_MPBC/S_MPAC = {top:.4} differs from S_MPB/S_MPA = {bot:.4}; the PMOS mirror ratio must be one number"),
        );
    }
    // the current-density ratio of the sizing must be the ratio the spec asks for
    let ratio = spec.density_ratio();
    if (ratio / ptat_ratio - 1.0).abs() > 1e-9 {
        let span = raw.ptat_ratio.span();
        return c.err(
            span,
            "ptat_ratio",
            &format!(
                "the sizing gives (S4/S3) / (S_MPB/S_MPA) = {ratio:.4}, not {ptat_ratio} \
                 (S4/S3 = {:.4}, mirror ratio {bot:.4})",
                spec.aspect("MN4") / spec.aspect("MN3")
            ),
        );
    }
    Ok(spec)
}

impl Spec {
    /// W/L of a device as drawn: m parallel strings of s units.
    pub fn aspect(&self, dev: &str) -> f64 {
        let sz = &self.sizing[dev];
        let u = &self.units[&sz.unit];
        sz.m as f64 * u.w_um / (sz.s as f64 * u.l_um)
    }

    /// I_B/I_A, the PMOS mirror ratio of branch B to branch A.
    pub fn mirror_ratio(&self) -> f64 {
        self.aspect("MPB") / self.aspect("MPA")
    }

    /// The PTAT pair's current-density ratio K = (S4/I_B)/(S3/I_A) (Monga and Halonen, section II: V_X5 = n U_T ln K in weak inversion).
    pub fn density_ratio(&self) -> f64 {
        self.aspect("MN4") / self.aspect("MN3") / self.mirror_ratio()
    }
}

/// Reads and parses a spec file.
pub fn load(path: &Path) -> Result<Spec> {
    let src = std::fs::read_to_string(path)
        .map_err(|e| anyhow::anyhow!("{}: cannot read the spec file: {e}", path.display()))?;
    parse(&path.display().to_string(), &src)
}
