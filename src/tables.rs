//! `ditsize tables`: the kit's devices measured at every drawn unit, corner
//! and temperature, from the sweeps that tables/run.sh leaves in
//! build/tables/runs/FLAVOUR_CORNER/ (deck by tables/deck.sh).
//!
//! Per unit, corner and temperature it extracts, by the gm/ID method cited in
//! "Design and testing of a CMOS Self-Biased Current Source" (Bolzan et al.),
//! section III-B:
//! - n from the weak-inversion plateau of gm/ID = dln I_D/dV_GS: n = 1/(φt·max gm/ID);
//! - at V_DS = φt/2, V_T0 and I_S where i_f = 3 (V_P = V_S, F(3) = 0): there
//!   i_r solves F(i_r) = −1/2, gm/ID = (2/(nφt))·(√(1+i_f) − √(1+i_r))/(i_f − i_r),
//!   0.531 of the plateau, and I_D = I_S·(i_f − i_r);
//! - the same at the saturated V_DS (i_r = 0: gm/ID = 2/3 of the plateau,
//!   I_D = 3 I_S), as a cross-check;
//! - I_SQ = I_S·L/W, and gm/ID against i_f = I_D/I_S on the saturated sweep.
//!
//! It writes build/tables/params.csv, gmid_nfet.csv and gmid_pfet.csv, and
//! the mismatch table mismatch.csv (src/mismatch.rs, from the runs in
//! build/tables/mismatch/), each whole or not at all, and none of them when
//! any input fails. A missing run, a short or garbled table, a sweep
//! without its plateau or crossing fails, naming the run.

use crate::files::{step, write_atomic};
use crate::uicm;
use anyhow::{bail, Context, Result};
use std::path::Path;

/// The temperatures of every sweep (°C), as tables/deck.sh loops them.
pub const TEMPS: [f64; 11] = [-40.0, -27.5, -15.0, -2.5, 10.0, 22.5, 35.0, 47.5, 60.0, 72.5, 85.0];
/// Points of each V_GS sweep (0..1.8 V in 2 mV steps).
pub const POINTS: usize = 901;
pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const FLAVOURS: [&str; 2] = ["nfet", "pfet"];
/// Inversion levels at which gm/ID is tabulated: 10^(k/10), k = −30..30.
pub fn if_grid() -> Vec<f64> {
    (-30..=30).map(|k| 10f64.powf(k as f64 / 10.0)).collect()
}

/// A drawn unit as the netlist stage lists it: "name flavour w_um l_um", or a
/// string of `series` such units measured whole: "name flavour w_um l_um s
/// kind", kind `tri` (every V_DS, source at the bulk) or `body` (saturated,
/// source at the bulk and raised).
#[derive(Debug, Clone, PartialEq)]
pub struct UnitRow {
    pub name: String,
    pub flavour: String,
    pub w_um: f64,
    pub l_um: f64,
    pub series: u32,
    /// None for a unit (every sweep), else "tri" or "body"
    pub kind: Option<String>,
}

pub fn parse_units(text: &str, what: &str) -> Result<Vec<UnitRow>> {
    let mut out = Vec::new();
    for (k, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let f: Vec<&str> = line.split_whitespace().collect();
        let num = |s: &str| s.parse::<f64>().ok().filter(|x| *x > 0.0 && x.is_finite());
        let series = match f.get(4) {
            None => Some(1),
            Some(s) => s.parse::<u32>().ok().filter(|n| (1..=100).contains(n)),
        };
        let kind = f.get(5).map(|k| k.to_string());
        match (f.len(), f.get(2).and_then(|s| num(s)), f.get(3).and_then(|s| num(s)), series) {
            (4 | 6, Some(w), Some(l), Some(series))
                if (f[1] == "nfet" || f[1] == "pfet") && kind.as_deref().map_or(true, |k| k == "tri" || k == "body") =>
            {
                out.push(UnitRow { name: f[0].to_string(), flavour: f[1].to_string(), w_um: w, l_um: l, series, kind })
            }
            _ => bail!("{what}:{}: not a unit line `name nfet|pfet w_um l_um [series tri|body]`: {line}", k + 1),
        }
    }
    if out.is_empty() {
        bail!("{what}: no unit listed");
    }
    Ok(out)
}

/// One wrdata table: a header of vector names, then rows of numbers.
#[derive(Debug, Clone)]
pub struct Sweep {
    pub names: Vec<String>,
    pub cols: Vec<Vec<f64>>,
}

impl Sweep {
    pub fn col(&self, name: &str) -> Result<&[f64]> {
        match self.names.iter().position(|n| n == name) {
            Some(k) => Ok(&self.cols[k]),
            None => bail!("no column {name}"),
        }
    }
}

/// Parses a wrdata table (`set wr_singlescale`, `set wr_vecnames`); lines
/// starting with '#' are comments. Every row must hold one number a column.
pub fn parse_sweep(text: &str, what: &str) -> Result<Sweep> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.trim_start().starts_with('#'));
    let (_, head) = lines.next().with_context(|| format!("{what}: empty table"))?;
    let names: Vec<String> = head.split_whitespace().map(|s| s.to_string()).collect();
    if names.len() < 2 {
        bail!("{what}: the header holds no vector: {head}");
    }
    let mut cols = vec![Vec::new(); names.len()];
    for (k, line) in lines {
        let f: Vec<&str> = line.split_whitespace().collect();
        if f.len() != names.len() {
            bail!("{what}:{}: {} values, the header has {}", k + 1, f.len(), names.len());
        }
        for (c, s) in f.iter().enumerate() {
            let x: f64 = s.parse().ok().filter(|x: &f64| x.is_finite()).with_context(|| format!("{what}:{}: not a number: {s}", k + 1))?;
            cols[c].push(x);
        }
    }
    Ok(Sweep { names, cols })
}

/// gm/ID = d ln|I_D| / d|V_GS| by central differences: (|V|, gm/ID) at the interior points.
pub fn gm_over_id(v: &[f64], i: &[f64]) -> Result<Vec<(f64, f64)>> {
    if v.len() != i.len() || v.len() < 3 {
        bail!("a sweep needs at least 3 points of V and I, got {} and {}", v.len(), i.len());
    }
    let mut out = Vec::with_capacity(v.len() - 2);
    for k in 1..v.len() - 1 {
        let (a, b) = (i[k - 1].abs(), i[k + 1].abs());
        let dv = v[k + 1].abs() - v[k - 1].abs();
        if !(a > 0.0) || !(b > 0.0) || !(dv > 0.0) {
            bail!("the sweep is not increasing in |V| with a non-zero current at point {k}");
        }
        out.push((v[k].abs(), (b.ln() - a.ln()) / dv));
    }
    Ok(out)
}

/// Parameters of one device at one temperature.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fit {
    pub n: f64,
    pub vt0: f64,
    /// I_S of the device (A)
    pub is: f64,
}

/// The gm/ID method on one sweep: n from the plateau, then V_T0 and I_S
/// where gm/ID falls to `ratio` of the plateau, with I_D = I_S·`id_over_is` there.
pub fn gm_id_method(v: &[f64], i: &[f64], phit: f64, ratio: f64, id_over_is: f64) -> Result<Fit> {
    let g = gm_over_id(v, i)?;
    let (kmax, &(_, gmax)) = g
        .iter()
        .enumerate()
        .max_by(|a, b| a.1 .1.total_cmp(&b.1 .1))
        .expect("points");
    // A short device with a low threshold (the delay stage's inverter PMOS,
    // L = 0.15 um) already conducts in weak inversion at V_GS = 0, so gm/ID
    // only falls: its plateau is taken at the sweep's first point, where n
    // reads a little high. A largest value at the high end still fails.
    if !(gmax > 0.0) || kmax + 1 == g.len() {
        bail!("gm/ID has no plateau inside the sweep (its largest value {gmax} lies at the high end)");
    }
    let n = 1.0 / (phit * gmax);
    let target = ratio * gmax;
    for k in kmax + 1..g.len() {
        if g[k].1 <= target {
            // linear interpolation between interior points k−1 and k (index k+1, k in v, i)
            let (v0, g0) = g[k - 1];
            let (v1, g1) = g[k];
            let t = (g0 - target) / (g0 - g1);
            let vt0 = v0 + t * (v1 - v0);
            let (l0, l1) = (i[k].abs().ln(), i[k + 1].abs().ln());
            let id = (l0 + t * (l1 - l0)).exp();
            let fit = Fit { n, vt0, is: id / id_over_is };
            if !fit.n.is_finite() || !fit.vt0.is_finite() || !(fit.is > 0.0) || !fit.is.is_finite() {
                bail!("the fit is not finite: n = {}, V_T0 = {} V, I_S = {} A", fit.n, fit.vt0, fit.is);
            }
            return Ok(fit);
        }
    }
    bail!("gm/ID never falls to {ratio:.3} of its plateau within the sweep")
}

/// (gm/ID ratio to the plateau, I_D/I_S) at i_f = 3 for V_DS = x·φt: i_r from F(i_r) = F(3) − x.
pub fn crossing_at(vds_over_phit: f64) -> Result<(f64, f64)> {
    let i_f: f64 = 3.0;
    let (ratio, ido) = if vds_over_phit.is_infinite() {
        (2.0 / (1.0 + (1.0 + i_f).sqrt()), i_f)
    } else {
        let i_r = uicm::f_inv(uicm::f(i_f)? - vds_over_phit)?;
        (2.0 * ((1.0 + i_f).sqrt() - (1.0 + i_r).sqrt()) / (i_f - i_r), i_f - i_r)
    };
    Ok((ratio, ido))
}

/// One row of params.csv.
#[derive(Debug, Clone)]
pub struct Row {
    pub unit: UnitRow,
    pub corner: String,
    pub temp_c: f64,
    pub lin: Fit,
    pub sat: Fit,
}

/// Extracts every unit of one run's table at one temperature.
pub fn extract(sweep: &Sweep, units: &[UnitRow], flavour: &str, corner: &str, temp_c: f64, what: &str) -> Result<(Vec<Row>, Vec<String>)> {
    let phit = uicm::phi_t(temp_c);
    let v = sweep.col("v-sweep").with_context(|| what.to_string())?;
    if v.len() != POINTS {
        bail!("{what}: {} points, not {POINTS}", v.len());
    }
    let (r_lin, io_lin) = crossing_at(0.5)?;
    let (r_sat, io_sat) = crossing_at(f64::INFINITY)?;
    let mut rows = Vec::new();
    let mut curves = Vec::new();
    // a `body` string has no sweep at φt/2: the gm/ID method takes the units and `tri` strings
    for u in units.iter().filter(|u| u.flavour == flavour && u.kind.as_deref() != Some("body")) {
        let is = sweep.col(&format!("i(vs_{})", u.name)).with_context(|| format!("{what}: unit {}", u.name))?;
        let il = sweep.col(&format!("i(vl_{})", u.name)).with_context(|| format!("{what}: unit {}", u.name))?;
        let lin = gm_id_method(v, il, phit, r_lin, io_lin).with_context(|| format!("{what}: unit {} at V_DS = phit/2", u.name))?;
        let sat = gm_id_method(v, is, phit, r_sat, io_sat).with_context(|| format!("{what}: unit {} at the saturated V_DS", u.name))?;
        // gm/ID against i_f on the saturated sweep, i_f = I_D/I_S with the primary I_S
        let g = gm_over_id(v, is)?;
        for target in if_grid() {
            let want = (target * lin.is).ln();
            if let Some(k) = (1..g.len()).find(|&k| is[k].abs().ln() <= want && is[k + 1].abs().ln() > want) {
                let (l0, l1) = (is[k].abs().ln(), is[k + 1].abs().ln());
                let t = (want - l0) / (l1 - l0);
                // g[j] is gm/ID at v[j + 1]
                let gm = g[k - 1].1 + t * (g[k].1 - g[k - 1].1);
                let vgs = v[k].abs() + t * (v[k + 1].abs() - v[k].abs());
                curves.push(format!("{flavour},{},{},{},{corner},{temp_c},{target:.6e},{gm:.6},{vgs:.6}", u.name, u.w_um, u.l_um));
            }
        }
        rows.push(Row { unit: u.clone(), corner: corner.to_string(), temp_c, lin, sat });
    }
    Ok((rows, curves))
}

pub fn params_csv(rows: &[Row], generator: &str) -> String {
    let mut s = format!(
        "# generated by `{generator}`: gm/ID-method parameters a drawn unit (or series string), corner and temperature\n\
         flavour,unit,w_um,l_um,series,corner,temp_c,n,vt0_v,isq_na,n_sat,vt0_sat_v,isq_sat_na\n"
    );
    for r in rows {
        let sq = r.unit.series as f64 * r.unit.l_um / r.unit.w_um;
        s += &format!(
            "{},{},{},{},{},{},{},{:.5},{:.5},{:.5},{:.5},{:.5},{:.5}\n",
            r.unit.flavour,
            r.unit.name,
            r.unit.w_um,
            r.unit.l_um,
            r.unit.series,
            r.corner,
            r.temp_c,
            r.lin.n,
            r.lin.vt0,
            r.lin.is * sq * 1e9,
            r.sat.n,
            r.sat.vt0,
            r.sat.is * sq * 1e9
        );
    }
    s
}

/// Reads every run under `runs` and the mismatch runs under `mismatch`,
/// extracts, and writes the tables into `out` (params.csv, gmid_*.csv,
/// mismatch.csv: src/mismatch.rs); a failing input writes none of them.
pub fn run(runs: &Path, mismatch: &Path, out: &Path) -> Result<()> {
    let generator = "ditsize tables";
    let mut rows = Vec::new();
    let mut curves: Vec<(String, Vec<String>)> = FLAVOURS.iter().map(|f| (f.to_string(), Vec::new())).collect();
    for flavour in FLAVOURS {
        for corner in CORNERS {
            let dir = runs.join(format!("{flavour}_{corner}"));
            let name = format!("run {flavour}_{corner}");
            if !dir.join(".done").exists() {
                bail!("{name}: no finished sweep in {} (make table-runs)", dir.display());
            }
            let ut = std::fs::read_to_string(dir.join("units.txt")).with_context(|| format!("{name}: no unit list"))?;
            let units = parse_units(&ut, &format!("{name}: units.txt"))?;
            if !units.iter().any(|u| u.flavour == flavour) {
                bail!("{name}: no {flavour} unit in its unit list");
            }
            for t in TEMPS {
                let f = dir.join(format!("T_{t}.dat"));
                let what = format!("{name}, {t} C");
                let text = std::fs::read_to_string(&f).with_context(|| format!("{what}: cannot read {}", f.display()))?;
                let sweep = parse_sweep(&text, &what)?;
                let (r, c) = extract(&sweep, &units, flavour, corner, t, &what)?;
                rows.extend(r);
                curves.iter_mut().find(|(f, _)| f == flavour).expect("flavour").1.extend(c);
            }
        }
    }
    let isq = crate::mismatch::isq_tt_27(&rows)?;
    let levels = crate::mismatch::extract(mismatch, &isq)?;
    let worst = crate::mismatch::largest_sigma(&levels)?;
    write_atomic(&out.join("params.csv"), params_csv(&rows, generator).as_bytes())?;
    for (flavour, c) in &curves {
        let text = format!(
            "# generated by `{generator}`: gm/ID against i_f on the saturated sweep ({flavour})\n\
             flavour,unit,w_um,l_um,corner,temp_c,i_f,gm_id_per_v,vgs_v\n{}\n",
            c.join("\n")
        );
        write_atomic(&out.join(format!("gmid_{flavour}.csv")), text.as_bytes())?;
    }
    write_atomic(&out.join("mismatch.csv"), crate::mismatch::csv(&levels, generator).as_bytes())?;
    step(&format!("tables: {} unit-corner-temperature rows -> {}", rows.len(), out.join("params.csv").display()));
    step(&format!(
        "tables: {} unit-level mismatch rows -> {}; largest sigma(dVGS) {:.3} mV ({} at i_f = {})",
        levels.len(),
        out.join("mismatch.csv").display(),
        worst.sigma_mv,
        worst.unit,
        worst.i_f
    ));
    Ok(())
}
