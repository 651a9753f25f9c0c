//! The device model the solver sizes with: the kit's devices as the tables
//! measured them (build/tables/), read through the unified model.
//!
//! One drawn unit at one corner and temperature (`UnitAt`) carries its sweeps
//! (ln I against the gate voltage on the 2 mV grid, blended linearly in
//! temperature between the tables' 11 points) and its UICM parameters:
//! - a unit with source and bulk at 0 carries
//!   I = κ(V_G, V_DS)·(W/L)·I_SQ·(i_f − i_r), the UICM of "Design and testing
//!   of a CMOS Self-Biased Current Source" (section II, eqs. (1), (5)) with
//!   V_P = (V_G − V_T0)/n, times κ, the measured current over the UICM's at
//!   V_DS = φt/2, 25, 50, 100, 200, 400 mV and 0.9 V (linear in V_DS between);
//! - a unit whose source sits V_S above the bulk is read at the gate voltage
//!   lowered by δ(V_G, V_S), the shift at which the unit with its source at
//!   the bulk carries the current measured with the source at V_S (sweeps at
//!   V_S = 0.1, 0.2, 0.4 V, saturated; linear in V_S between) - the kit's own
//!   body effect, not n·V_S;
//! - a composite (m strings of s units in series, one gate) is solved unit by
//!   unit up its string.

use crate::tables::{parse_sweep, parse_units, Sweep, POINTS, TEMPS};
use crate::uicm;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The triode V_DS of the tables' extra sweeps (tables/deck.sh), beside φt/2 and 0.9 V.
pub const TRIODE_VDS: [f64; 5] = [0.025, 0.05, 0.1, 0.2, 0.4];
/// The source voltages of the body-effect sweeps (tables/deck.sh).
pub const BODY_VS: [f64; 3] = [0.1, 0.2, 0.4];
const STEP: f64 = 1.8 / (POINTS - 1) as f64;

/// UICM parameters of a unit at one corner and temperature (the primary columns).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Params {
    pub n: f64,
    pub vt0: f64,
    /// specific current per square (A)
    pub isq: f64,
}

/// One unit's sweeps at one corner, ln I per table temperature (a `body`
/// string has no lin and tri sweeps, a `tri` string no body sweeps).
#[derive(Debug, Clone)]
struct Curves {
    row: crate::tables::UnitRow,
    /// V_DS = 0.9 V, φt/2, then each TRIODE_VDS
    sat: Vec<Vec<f64>>,
    lin: Vec<Vec<f64>>,
    tri: Vec<Vec<Vec<f64>>>,
    /// V_S = each BODY_VS, saturated, against the gate voltage from the bulk
    body: Vec<Vec<Vec<f64>>>,
}

/// The tables, loaded from build/tables/.
#[derive(Debug, Clone)]
pub struct Tables {
    dir: PathBuf,
    params: BTreeMap<(String, String), Vec<Params>>,
    curves: BTreeMap<(String, String), Curves>,
    /// unit -> (w_um, l_um) as tabled; a series string's length is its units' summed
    pub units: BTreeMap<String, (f64, f64)>,
    /// the TC study's experiment: one UICM parameter made linear in T (see `Freeze`)
    pub freeze: Freeze,
}

/// The TC study's experiment (docs/tc-study.md): every unit's parameter is
/// replaced, after κ is taken from the measured sweeps, by its straight line
/// between −40 and 85 °C, so that its curvature in T leaves the model while
/// its slope stays. The current scales by the UICM's ratio of the two.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Freeze {
    None,
    /// I_SQ (the mobility, with n and φt²)
    Isq,
    /// the slope factor n
    N,
    /// the threshold V_T0
    Vt0,
}

fn missing(dir: &Path, what: &str) -> anyhow::Error {
    anyhow::anyhow!("{what} is missing under {} (make tables builds it)", dir.display())
}

/// Where a temperature falls between the tables' points.
pub fn bracket(t: f64) -> Result<(usize, f64)> {
    if !(t >= TEMPS[0] && t <= TEMPS[TEMPS.len() - 1]) {
        bail!("temperature {t} C is outside the tables' {}..{} C", TEMPS[0], TEMPS[TEMPS.len() - 1]);
    }
    let k = TEMPS.iter().rposition(|x| *x <= t).expect("bracket").min(TEMPS.len() - 2);
    Ok((k, (t - TEMPS[k]) / (TEMPS[k + 1] - TEMPS[k])))
}

impl Tables {
    /// Reads params.csv; the sweeps are read by `load_curves`.
    pub fn load(dir: &Path) -> Result<Tables> {
        let pf = dir.join("params.csv");
        let text = std::fs::read_to_string(&pf).map_err(|_| missing(dir, "params.csv"))?;
        let mut params: BTreeMap<(String, String), Vec<(f64, Params)>> = BTreeMap::new();
        let mut units = BTreeMap::new();
        let mut lines = text.lines().filter(|l| !l.starts_with('#'));
        let head = lines.next().with_context(|| format!("{}: empty", pf.display()))?;
        let cols: Vec<&str> = head.split(',').collect();
        let at = |name: &str| cols.iter().position(|c| *c == name).with_context(|| format!("{}: no column {name}", pf.display()));
        let (cu, cw, cl, cc, ct, cn, cv, ci) = (at("unit")?, at("w_um")?, at("l_um")?, at("corner")?, at("temp_c")?, at("n")?, at("vt0_v")?, at("isq_na")?);
        let cs = at("series")?;
        for (k, line) in lines.enumerate() {
            let f: Vec<&str> = line.split(',').collect();
            if f.len() != cols.len() {
                bail!("{}:{}: {} fields, the header has {}", pf.display(), k + 3, f.len(), cols.len());
            }
            let num = |i: usize| -> Result<f64> {
                f[i].parse::<f64>().ok().filter(|x| x.is_finite()).with_context(|| format!("{}:{}: not a number: {}", pf.display(), k + 3, f[i]))
            };
            let p = Params { n: num(cn)?, vt0: num(cv)?, isq: num(ci)? * 1e-9 };
            // a series string is one device of the units' width and s times their length
            units.insert(f[cu].to_string(), (num(cw)?, num(cl)? * num(cs)?));
            params.entry((f[cu].to_string(), f[cc].to_string())).or_default().push((num(ct)?, p));
        }
        let mut by = BTreeMap::new();
        for (key, mut v) in params {
            v.sort_by(|a, b| a.0.total_cmp(&b.0));
            let temps: Vec<f64> = v.iter().map(|x| x.0).collect();
            if temps != TEMPS {
                bail!("{}: unit {} at {} has the temperatures {temps:?}, not the 11 of the sweeps", pf.display(), key.0, key.1);
            }
            by.insert(key, v.into_iter().map(|x| x.1).collect());
        }
        Ok(Tables { dir: dir.to_path_buf(), params: by, curves: BTreeMap::new(), units, freeze: Freeze::None })
    }

    /// Loads the sweeps of `unit` (nfet) at `corner`.
    pub fn load_curves(&mut self, unit: &str, corner: &str) -> Result<()> {
        let key = (unit.to_string(), corner.to_string());
        if self.curves.contains_key(&key) {
            return Ok(());
        }
        // the run of the unit's flavour (a pfet's sweeps are magnitudes: |V_GS|, |I|)
        let mut found = None;
        for fl in crate::tables::FLAVOURS {
            let run = self.dir.join("runs").join(format!("{fl}_{corner}"));
            let ut = std::fs::read_to_string(run.join("units.txt")).map_err(|_| missing(&self.dir, &format!("runs/{fl}_{corner}")))?;
            if let Some(r) = parse_units(&ut, "units.txt")?.into_iter().find(|u| u.name == unit && u.flavour == fl) {
                found = Some((run, r));
                break;
            }
        }
        let (run, row) = found.with_context(|| format!("unit {unit} is not in the table runs nfet_{corner} or pfet_{corner} (make tables)"))?;
        let (tri, body) = match row.kind.as_deref() {
            None => (true, true),
            Some("tri") => (true, false),
            _ => (false, true),
        };
        let mut c = Curves { row: row.clone(), sat: Vec::new(), lin: Vec::new(), tri: Vec::new(), body: Vec::new() };
        for t in TEMPS {
            let f = run.join(format!("T_{t}.dat"));
            let text = std::fs::read_to_string(&f).map_err(|_| missing(&self.dir, &f.strip_prefix(&self.dir).unwrap_or(&f).display().to_string()))?;
            let s: Sweep = parse_sweep(&text, &f.display().to_string())?;
            let get = |col: String| -> Result<Vec<f64>> {
                let v = s.col(&col).with_context(|| f.display().to_string())?;
                if v.len() != POINTS {
                    bail!("{}: {} points, not {POINTS}", f.display(), v.len());
                }
                v.iter().map(|x| if *x != 0.0 { Ok(x.abs().ln()) } else { bail!("{}: a zero current in {col}", f.display()) }).collect()
            };
            c.sat.push(get(format!("i(vs_{unit})"))?);
            if tri {
                c.lin.push(get(format!("i(vl_{unit})"))?);
                c.tri.push((1..=TRIODE_VDS.len()).map(|k| get(format!("i(vt{k}_{unit})"))).collect::<Result<Vec<_>>>()?);
            }
            if body {
                c.body.push((1..=BODY_VS.len()).map(|k| get(format!("i(vb{k}_{unit})"))).collect::<Result<Vec<_>>>()?);
            }
        }
        self.curves.insert(key, c);
        Ok(())
    }

    /// The unit's UICM parameters at a corner and temperature.
    pub fn params(&self, unit: &str, corner: &str, t: f64) -> Result<Params> {
        let v = self.params.get(&(unit.to_string(), corner.to_string())).with_context(|| format!("no table of unit {unit} at corner {corner} in build/tables/params.csv (make tables)"))?;
        let (k, w) = bracket(t)?;
        let (a, b) = (v[k], v[k + 1]);
        Ok(Params { n: a.n + w * (b.n - a.n), vt0: a.vt0 + w * (b.vt0 - a.vt0), isq: a.isq + w * (b.isq - a.isq) })
    }

    /// One unit (or string) at a corner and temperature, ready to evaluate. A
    /// `body` string takes its base unit's UICM parameters over its own length.
    pub fn unit_at(&self, unit: &str, corner: &str, t: f64) -> Result<UnitAt> {
        let c = self.curves.get(&(unit.to_string(), corner.to_string())).with_context(|| format!("the sweeps of unit {unit} at {corner} are not loaded"))?;
        let (p, wu, lu) = if c.row.kind.as_deref() == Some("body") {
            let base = unit.rsplit_once("_s").map(|x| x.0).with_context(|| format!("string {unit} names no base unit"))?;
            (self.params(base, corner, t)?, c.row.w_um, c.row.l_um * c.row.series as f64)
        } else {
            let (w, l) = *self.units.get(unit).with_context(|| format!("no table of unit {unit} in params.csv (make tables)"))?;
            (self.params(unit, corner, t)?, w, l)
        };
        let (k, w) = bracket(t)?;
        let blend = |a: &Vec<f64>, b: &Vec<f64>| -> Vec<f64> { a.iter().zip(b).map(|(x, y)| x * (1.0 - w) + y * w).collect() };
        let phit = uicm::phi_t(t);
        let sat = blend(&c.sat[k], &c.sat[k + 1]);
        let mut vds = Vec::new();
        let mut meas: Vec<Vec<f64>> = Vec::new();
        if !c.lin.is_empty() {
            vds.push(phit / 2.0);
            meas.push(blend(&c.lin[k], &c.lin[k + 1]));
            for (q, v) in TRIODE_VDS.iter().enumerate() {
                vds.push(*v);
                meas.push(blend(&c.tri[k][q], &c.tri[k + 1][q]));
            }
        }
        vds.push(0.9);
        meas.push(sat.clone());
        let body: Vec<Vec<f64>> = if c.body.is_empty() { Vec::new() } else { (0..BODY_VS.len()).map(|q| blend(&c.body[k][q], &c.body[k + 1][q])).collect() };
        let mut kap = Vec::with_capacity(POINTS);
        for j in 0..POINTS {
            let vg = j as f64 * STEP;
            let vp = (vg - p.vt0) / p.n;
            let i_f = uicm::f_inv(vp / phit)?;
            let mut row = Vec::with_capacity(vds.len());
            for (v, m) in vds.iter().zip(&meas) {
                let model = wu / lu * p.isq * (i_f - uicm::f_inv(vp / phit - v / phit)?);
                row.push(if model > 0.0 { (m[j].exp() / model).clamp(1e-3, 1e3) } else { 1.0 });
            }
            kap.push(row);
        }
        let p = match self.freeze {
            Freeze::None => p,
            f => {
                let name = if c.row.kind.as_deref() == Some("body") { unit.rsplit_once("_s").map(|x| x.0).unwrap_or(unit) } else { unit };
                let (lo, hi) = (self.params(name, corner, TEMPS[0])?, self.params(name, corner, TEMPS[TEMPS.len() - 1])?);
                let x = (t - TEMPS[0]) / (TEMPS[TEMPS.len() - 1] - TEMPS[0]);
                let line = |a: f64, b: f64| a + x * (b - a);
                match f {
                    Freeze::Isq => Params { isq: line(lo.isq, hi.isq), ..p },
                    Freeze::N => Params { n: line(lo.n, hi.n), ..p },
                    Freeze::Vt0 => Params { vt0: line(lo.vt0, hi.vt0), ..p },
                    Freeze::None => p,
                }
            }
        };
        Ok(UnitAt { w: wu, l: lu, p, phit, sat, body, vds, kap })
    }
}

/// One unit at one corner and temperature.
#[derive(Debug, Clone)]
pub struct UnitAt {
    pub w: f64,
    pub l: f64,
    pub p: Params,
    pub phit: f64,
    /// ln I at V_DS = 0.9 V, source at the bulk, on the gate grid
    sat: Vec<f64>,
    /// ln I with the source at each BODY_VS, saturated, on the gate grid (from the bulk)
    body: Vec<Vec<f64>>,
    /// the V_DS nodes of κ
    vds: Vec<f64>,
    /// κ on the gate grid × the V_DS nodes
    kap: Vec<Vec<f64>>,
}

fn grid(arr: &[f64], vg: f64) -> f64 {
    let x = (vg / STEP).clamp(0.0, (POINTS - 1) as f64);
    let j = (x as usize).min(POINTS - 2);
    let f = x - j as f64;
    arr[j] + f * (arr[j + 1] - arr[j])
}

impl UnitAt {
    /// ln I of the unit with its source at the bulk, saturated.
    pub fn ln_sat(&self, vg: f64) -> f64 {
        grid(&self.sat, vg)
    }

    /// The gate voltage at which the unit, source at the bulk, saturated, carries e^`ln_i`.
    fn gate_for(&self, ln_i: f64, below: f64) -> f64 {
        let (mut lo, mut hi) = (0.0, below);
        for _ in 0..40 {
            let m = 0.5 * (lo + hi);
            if self.ln_sat(m) < ln_i {
                lo = m;
            } else {
                hi = m;
            }
        }
        0.5 * (lo + hi)
    }

    /// The gate shift δ(V_G, V_S) that stands for the source raised V_S above the bulk:
    /// at each body sweep's V_S, the gate voltage lost for the same saturated current;
    /// linear in V_S between those nodes and δ(0) = 0 (beyond the last, linear from it).
    pub fn body_shift(&self, vg: f64, vs: f64) -> f64 {
        if !(vs > 0.0) {
            return 0.0;
        }
        if self.body.is_empty() {
            // a string measured without its source raised: no figure, so the caller's current is not finite
            return f64::NAN;
        }
        let mut prev = (0.0, 0.0);
        for (q, &v) in BODY_VS.iter().enumerate() {
            let d = vg - self.gate_for(grid(&self.body[q], vg), vg + 0.5);
            if vs <= v || q + 1 == BODY_VS.len() {
                return prev.1 + (vs - prev.0) / (v - prev.0) * (d - prev.1);
            }
            prev = (v, d);
        }
        unreachable!("the body sweeps are not empty")
    }

    fn kappa(&self, vg: f64, vds: f64) -> f64 {
        let x = (vg / STEP).clamp(0.0, (POINTS - 1) as f64);
        let j = (x as usize).min(POINTS - 2);
        let f = x - j as f64;
        let at = |row: &Vec<f64>| -> f64 {
            let v = &self.vds;
            if vds <= v[0] {
                return row[0];
            }
            if vds >= v[v.len() - 1] {
                return row[v.len() - 1];
            }
            let q = v.windows(2).position(|w| vds <= w[1]).expect("node");
            row[q] + (vds - v[q]) / (v[q + 1] - v[q]) * (row[q + 1] - row[q])
        };
        at(&self.kap[j]) * (1.0 - f) + at(&self.kap[j + 1]) * f
    }

    /// Current of the unit, gate `vg`, source `vs`, drain `vd` (bulk at 0), times `strength`.
    pub fn current(&self, vg: f64, vs: f64, vd: f64, strength: f64) -> Result<f64> {
        let vge = vg - self.body_shift(vg, vs);
        let vds = vd - vs;
        if !(vds >= 0.0) {
            bail!("a unit with its drain below its source (V_DS = {vds} V)");
        }
        let vp = (vge - self.p.vt0) / self.p.n;
        let i = strength * self.kappa(vge, vds) * self.w / self.l * self.p.isq * (uicm::f_inv(vp / self.phit)? - uicm::f_inv((vp - vds) / self.phit)?);
        if !i.is_finite() {
            bail!("a unit current is not finite");
        }
        Ok(i)
    }

    /// V_DS of the unit (gate `vg`, source `vs`) carrying `i`; None if it cannot carry it
    /// below V_DS = 0.9 V. Bisection on V_DS: the current rises with it.
    pub fn vds_for(&self, vg: f64, vs: f64, i: f64, strength: f64) -> Result<Option<f64>> {
        let vge = vg - self.body_shift(vg, vs);
        let vp = (vge - self.p.vt0) / self.p.n;
        let i_f = uicm::f_inv(vp / self.phit)?;
        let at = |vds: f64| -> Result<f64> {
            Ok(strength * self.kappa(vge, vds) * self.w / self.l * self.p.isq * (i_f - uicm::f_inv((vp - vds) / self.phit)?))
        };
        let (mut lo, mut hi) = (0.0, 0.9);
        if !(at(hi)? >= i) {
            return Ok(None);
        }
        for _ in 0..44 {
            let m = 0.5 * (lo + hi);
            if at(m)? < i {
                lo = m;
            } else {
                hi = m;
            }
        }
        Ok(Some(0.5 * (lo + hi)))
    }

    /// The drain voltage of `s` units in series from `v0`, gate `vg`, carrying `i` (per string).
    pub fn stack_vd(&self, vg: f64, v0: f64, s: u32, i: f64, strength: f64) -> Result<Option<f64>> {
        let mut v = v0;
        for _ in 0..s {
            match self.vds_for(vg, v, i, strength)? {
                Some(d) => v += d,
                None => return Ok(None),
            }
        }
        Ok(Some(v))
    }

    /// The current of `s` units in series from `v0` to `vd`, gate `vg` (per string).
    pub fn stack_current(&self, vg: f64, v0: f64, vd: f64, s: u32, strength: f64) -> Result<f64> {
        // the current whose drain voltage is vd, by bisection in ln I
        let (mut lo, mut hi) = ((1e-15f64).ln(), (1e-3f64).ln());
        for _ in 0..50 {
            let m = 0.5 * (lo + hi);
            match self.stack_vd(vg, v0, s, m.exp(), strength)? {
                Some(v) if v <= vd => lo = m,
                _ => hi = m,
            }
        }
        Ok((0.5 * (lo + hi)).exp())
    }

    /// The source voltage at which one unit (gate `vg`, drain `vd`) carries `i`.
    pub fn source_for(&self, vg: f64, vd: f64, i: f64, strength: f64) -> Result<Option<f64>> {
        if self.current(vg, 0.0, vd, strength)? < i {
            return Ok(None);
        }
        let (mut lo, mut hi) = (0.0, vd.min(vg));
        for _ in 0..40 {
            let m = 0.5 * (lo + hi);
            if self.current(vg, m, vd, strength)? > i {
                lo = m;
            } else {
                hi = m;
            }
        }
        Ok(Some(0.5 * (lo + hi)))
    }
}
