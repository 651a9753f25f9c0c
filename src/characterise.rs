//! The block's Verilog-A model, fitted to ngspice sweeps of a netlist of it
//! at tt: Iref and Idd against temperature and supply as polynomials, and
//! Iref against V(IOUT) as a smooth saturation times a small slope.
//!
//! The same deck runs on the netlist and on the compiled model, so the check
//! compares like with like: Iref and Idd at the corners and centre of the
//! temperature and supply box, Iref at V(IOUT) = 0.3 V, and the model's box
//! TC and line sensitivity against signoff's figures at tt.

use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

use crate::tables::TEMPS;

pub const SUPPLIES: [f64; 5] = [1.62, 1.71, 1.8, 1.89, 1.98];
pub const V_NOMINAL: f64 = 1.8;
pub const T_NOMINAL: f64 = 27.0;
/// V(IOUT) of the grid, as the op bench holds it
pub const V_HOLD: f64 = 0.9;
/// V(IOUT) of the output sweep: 0 to 1.8 V in 20 mV steps
pub const V_OUT_STEP: f64 = 0.02;
pub const V_OUT_POINTS: usize = 91;
/// The line bench's sweep: 1.62 to 1.98 V in 20 mV steps
pub const LINE_POINTS: usize = 19;

/// Largest relative residual of a fit over the grid. The line sensitivity
/// spans about 6e-4 of Iref over the supply box, so a looser fit would move
/// the model's line figure by tens of percent.
pub const RESIDUAL_LIMIT: f64 = 2e-5;
/// Highest orders tried in temperature and supply: seven in T leaves three
/// spare points of the eleven, two in VDD leaves two of the five.
pub const MAX_T_ORDER: usize = 7;
pub const MAX_V_ORDER: usize = 2;

/// The model against the netlist at each check point
pub const POINT_LIMIT: f64 = 0.02;
/// The model's box TC and line sensitivity against signoff's at tt
pub const FIGURE_LIMIT: f64 = 0.10;

/// V(IOUT) of the check point below the output cascode's knee
pub const V_LOW: f64 = 0.3;

// SWEEPS

/// Iref and Idd (A) over the grid, one row a supply of SUPPLIES, one column a
/// temperature of TEMPS; the output sweep Iref(V(IOUT)) at 27 C and 1.8 V;
/// the line sweep Iref(VDD) at 27 C.
#[derive(Debug, Clone, PartialEq)]
pub struct Sweeps {
    pub iref: Vec<Vec<f64>>,
    pub idd: Vec<Vec<f64>>,
    pub vout: Vec<f64>,
    pub iout: Vec<f64>,
    pub line: Vec<f64>,
}

/// What the deck simulates: the block's subcircuit from a netlist, or the
/// compiled model.
pub enum Dut<'a> {
    Netlist { pdk_root: &'a str, netlist: &'a Path },
    Model { osdi: &'a Path },
}

/// The sweeps' deck. Every run writes grid.dat, output.dat and line.dat in
/// its folder (wrdata, full precision).
pub fn deck(cell: &str, dut: &Dut, generated_by: &str) -> String {
    let (head, inst, load) = match dut {
        Dut::Netlist { pdk_root, netlist } => (
            format!(".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include {}\n", netlist.display()),
            format!("Xdut vdd 0 iout {cell}"),
            String::new(),
        ),
        Dut::Model { osdi } => (format!(".model {cell}_model {cell}\n"), format!("Ndut vdd 0 iout {cell}_model"), format!("pre_osdi {}\n", osdi.display())),
    };
    let supplies: Vec<String> = SUPPLIES.iter().map(|v| format!("{v}")).collect();
    format!(
        "* {generated_by}: Iref and Idd of {cell} at tt over temperature and supply, and Iref over V(IOUT) and VDD at 27 C\n\
         {head}\
         .temp {T_NOMINAL}\n\
         {inst}\n\
         Vdd vdd 0 {V_NOMINAL}\n\
         Vout iout 0 {V_HOLD}\n\
         .control\n\
         {load}\
         set wr_singlescale\n\
         foreach v {}\n\
         alter vdd dc = $v\n\
         dc temp {} {} 12.5\n\
         let iref = -i(vout)\n\
         let idd = -i(vdd)\n\
         let vsup = iref * 0 + $v\n\
         wrdata grid.dat vsup iref idd\n\
         set appendwrite\n\
         end\n\
         unset appendwrite\n\
         alter vdd dc = {V_NOMINAL}\n\
         option temp={T_NOMINAL}\n\
         dc vout 0 1.8 {V_OUT_STEP}\n\
         let iref = -i(vout)\n\
         wrdata output.dat iref\n\
         alter vout dc = {V_HOLD}\n\
         dc vdd 1.62 1.98 0.02\n\
         let iref = -i(vout)\n\
         wrdata line.dat iref\n\
         .endc\n\
         .end\n",
        supplies.join(" "),
        TEMPS[0],
        TEMPS[TEMPS.len() - 1],
    )
}

fn rows(text: &str, name: &str, columns: usize) -> Result<Vec<Vec<f64>>> {
    let mut out = Vec::new();
    for (k, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let row: Vec<f64> = line
            .split_whitespace()
            .map(|w| w.parse::<f64>())
            .collect::<std::result::Result<_, _>>()
            .with_context(|| format!("{name}, line {}: unparsed: {line}", k + 1))?;
        if row.len() != columns || row.iter().any(|x| !x.is_finite()) {
            bail!("{name}, line {}: expected {columns} finite numbers: {line}", k + 1);
        }
        out.push(row);
    }
    Ok(out)
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-6
}

/// Reads the three files of a run; a missing point, an unexpected scale
/// value, or a current that is dead or reversed (under 1 nA at V(IOUT) of
/// the grid) fails.
pub fn parse(grid: &str, output: &str, line: &str) -> Result<Sweeps> {
    let g = rows(grid, "grid.dat", 4)?;
    if g.len() != SUPPLIES.len() * TEMPS.len() {
        bail!("grid.dat: {} rows, expected {}", g.len(), SUPPLIES.len() * TEMPS.len());
    }
    let mut iref = vec![vec![0.0; TEMPS.len()]; SUPPLIES.len()];
    let mut idd = iref.clone();
    for (k, r) in g.iter().enumerate() {
        let (s, t) = (k / TEMPS.len(), k % TEMPS.len());
        if !near(r[0], TEMPS[t]) || !near(r[1], SUPPLIES[s]) {
            bail!("grid.dat, row {}: at {} C and {} V, expected {} C and {} V", k + 1, r[0], r[1], TEMPS[t], SUPPLIES[s]);
        }
        iref[s][t] = r[2];
        idd[s][t] = r[3];
    }
    let o = rows(output, "output.dat", 2)?;
    if o.len() != V_OUT_POINTS || o.iter().enumerate().any(|(k, r)| !near(r[0], k as f64 * V_OUT_STEP)) {
        bail!("output.dat: expected {V_OUT_POINTS} points from 0 to 1.8 V in {V_OUT_STEP} V steps");
    }
    let l = rows(line, "line.dat", 2)?;
    if l.len() != LINE_POINTS || l.iter().enumerate().any(|(k, r)| !near(r[0], 1.62 + 0.02 * k as f64)) {
        bail!("line.dat: expected {LINE_POINTS} points from 1.62 to 1.98 V");
    }
    let dead = |x: &f64| !(*x > 1e-9);
    if iref.iter().flatten().any(dead) || idd.iter().flatten().any(|x| !(*x > 0.0)) || l.iter().any(|r| dead(&r[1])) {
        bail!("the block is dead or reversed at some point of the grid or the line sweep (Iref under 1 nA or no Idd)");
    }
    Ok(Sweeps {
        iref,
        idd,
        vout: o.iter().map(|r| r[0]).collect(),
        iout: o.iter().map(|r| r[1]).collect(),
        line: l.iter().map(|r| r[1]).collect(),
    })
}

/// Runs the deck in `dir` and reads its files.
pub fn simulate(dir: &Path, cell: &str, dut: &Dut, generated_by: &str) -> Result<Sweeps> {
    std::fs::create_dir_all(dir)?;
    for f in ["grid.dat", "output.dat", "line.dat"] {
        let _ = std::fs::remove_file(dir.join(f));
    }
    crate::predict::run_ngspice(dir, "sweeps", &deck(cell, dut, generated_by))?;
    let read = |f: &str| std::fs::read_to_string(dir.join(f)).with_context(|| format!("the run wrote no {} (log: {})", f, dir.join("sweeps.log").display()));
    parse(&read("grid.dat")?, &read("output.dat")?, &read("line.dat")?).with_context(|| format!("run folder {}", dir.display()))
}

// FIGURES, as the tc and line benches define them

/// (Imax - Imin) / (Imean * 125 C) * 1e6 over the 11 temperatures
pub fn box_tc(curve: &[f64]) -> Result<f64> {
    if curve.len() != TEMPS.len() {
        bail!("a TC needs {} points, got {}", TEMPS.len(), curve.len());
    }
    let (lo, hi) = curve.iter().fold((f64::MAX, f64::MIN), |(a, b), &x| (a.min(x), b.max(x)));
    let mean = curve.iter().sum::<f64>() / curve.len() as f64;
    if !(lo > 0.0) {
        bail!("a TC of a dead or reversed curve");
    }
    Ok((hi - lo) / (mean * 125.0) * 1e6)
}

/// (Imax - Imin) / (I(1.8 V) * 0.36 V) * 100 over the 19 supplies
pub fn line_sensitivity(curve: &[f64]) -> Result<f64> {
    if curve.len() != LINE_POINTS {
        bail!("a line sensitivity needs {LINE_POINTS} points, got {}", curve.len());
    }
    let (lo, hi) = curve.iter().fold((f64::MAX, f64::MIN), |(a, b), &x| (a.min(x), b.max(x)));
    if !(lo > 0.0) {
        bail!("a line sensitivity of a dead or reversed curve");
    }
    Ok((hi - lo) / (curve[9] * 0.36) * 100.0)
}

// FIT

/// c[i][j] t^i v^j with t = (T - T_MID) / T_HALF and v = (VDD - V_MID) / V_HALF,
/// the arguments held to the fitted box
#[derive(Debug, Clone, PartialEq)]
pub struct Poly {
    pub coef: Vec<Vec<f64>>,
}

pub const T_MID: f64 = 22.5;
pub const T_HALF: f64 = 62.5;
pub const V_MID: f64 = 1.8;
pub const V_HALF: f64 = 0.18;

fn scaled(temp: f64, vdd: f64) -> (f64, f64) {
    (((temp - T_MID) / T_HALF).clamp(-1.0, 1.0), ((vdd - V_MID) / V_HALF).clamp(-1.0, 1.0))
}

impl Poly {
    pub fn t_order(&self) -> usize {
        self.coef.len() - 1
    }

    pub fn v_order(&self) -> usize {
        self.coef[0].len() - 1
    }

    pub fn eval(&self, temp: f64, vdd: f64) -> f64 {
        let (t, v) = scaled(temp, vdd);
        self.coef.iter().rev().fold(0.0, |acc, row| acc * t + row.iter().rev().fold(0.0, |a, c| a * v + c))
    }
}

/// Least squares by Householder QR; a rank-deficient system fails.
fn least_squares(a: &[Vec<f64>], b: &[f64]) -> Result<Vec<f64>> {
    let (m, n) = (a.len(), a[0].len());
    if m < n {
        bail!("{m} points cannot fit {n} coefficients");
    }
    let mut r: Vec<Vec<f64>> = a.to_vec();
    let mut y = b.to_vec();
    for k in 0..n {
        let norm = (k..m).map(|i| r[i][k] * r[i][k]).sum::<f64>().sqrt();
        let scale = r.iter().map(|row| row[k].abs()).fold(0.0, f64::max);
        if !(norm > 1e-12 * scale.max(1e-300)) {
            bail!("the fit's basis is rank-deficient at column {k}");
        }
        let alpha = if r[k][k] > 0.0 { -norm } else { norm };
        let mut v: Vec<f64> = (k..m).map(|i| r[i][k]).collect();
        v[0] -= alpha;
        let vv: f64 = v.iter().map(|x| x * x).sum();
        for j in k..n {
            let s: f64 = (k..m).map(|i| v[i - k] * r[i][j]).sum::<f64>() * 2.0 / vv;
            for i in k..m {
                r[i][j] -= s * v[i - k];
            }
        }
        let s: f64 = (k..m).map(|i| v[i - k] * y[i]).sum::<f64>() * 2.0 / vv;
        for i in k..m {
            y[i] -= s * v[i - k];
        }
    }
    let mut x = vec![0.0; n];
    for k in (0..n).rev() {
        let s: f64 = (k + 1..n).map(|j| r[k][j] * x[j]).sum();
        x[k] = (y[k] - s) / r[k][k];
    }
    Ok(x)
}

/// The polynomial of orders (p, q) through `values` (rows of SUPPLIES,
/// columns of TEMPS), fitted on relative error.
pub fn fit(values: &[Vec<f64>], p: usize, q: usize) -> Result<Poly> {
    let mut a = Vec::new();
    let mut b = Vec::new();
    for (s, row) in values.iter().enumerate() {
        for (k, y) in row.iter().enumerate() {
            let (t, v) = scaled(TEMPS[k], SUPPLIES[s]);
            a.push((0..=p).flat_map(|i| (0..=q).map(move |j| t.powi(i as i32) * v.powi(j as i32) / y)).collect::<Vec<f64>>());
            b.push(1.0);
        }
    }
    let x = least_squares(&a, &b)?;
    Ok(Poly { coef: (0..=p).map(|i| x[i * (q + 1)..(i + 1) * (q + 1)].to_vec()).collect() })
}

/// Largest |model / value - 1| over the grid.
pub fn residual(poly: &Poly, values: &[Vec<f64>]) -> f64 {
    let mut worst: f64 = 0.0;
    for (s, row) in values.iter().enumerate() {
        for (k, y) in row.iter().enumerate() {
            worst = worst.max((poly.eval(TEMPS[k], SUPPLIES[s]) / y - 1.0).abs());
        }
    }
    worst
}

/// The fit of lowest total order (then lowest order in VDD) whose residual is
/// within RESIDUAL_LIMIT; none within the orders tried fails, naming the best.
pub fn fit_by_residual(values: &[Vec<f64>]) -> Result<(Poly, f64)> {
    if values.len() != SUPPLIES.len() || values.iter().any(|r| r.len() != TEMPS.len()) {
        bail!("the grid must hold {} supplies of {} temperatures", SUPPLIES.len(), TEMPS.len());
    }
    let mut best: Option<(usize, usize, f64)> = None;
    for total in 0..=(MAX_T_ORDER + MAX_V_ORDER) {
        for q in 0..=MAX_V_ORDER.min(total) {
            let p = total - q;
            if p > MAX_T_ORDER {
                continue;
            }
            let poly = fit(values, p, q)?;
            let r = residual(&poly, values);
            if r <= RESIDUAL_LIMIT {
                return Ok((poly, r));
            }
            if best.map_or(true, |b| r < b.2) {
                best = Some((p, q, r));
            }
        }
    }
    let (p, q, r) = best.expect("at least one order is tried");
    bail!("no fit up to order {MAX_T_ORDER} in T and {MAX_V_ORDER} in VDD reaches a residual of {RESIDUAL_LIMIT:e}; the best, ({p}, {q}), leaves {r:.2e}")
}

/// Iref(V(IOUT)) / Iref(V_HOLD) = tanh(V / knee) * (1 + slope * (V - V_HOLD))
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Output {
    pub knee: f64,
    pub slope: f64,
}

impl Output {
    pub fn factor(&self, v: f64) -> f64 {
        (v / self.knee).tanh() * (1.0 + self.slope * (v - V_HOLD))
    }
}

/// The slope from a straight line through 0.6..1.5 V, then the knee by a
/// golden-section search on the squared error below 0.6 V.
pub fn fit_output(vout: &[f64], iout: &[f64]) -> Result<Output> {
    if vout.len() != iout.len() || vout.len() < 10 {
        bail!("the output sweep is too short");
    }
    let hold = vout.iter().position(|v| near(*v, V_HOLD)).context("the output sweep misses V(IOUT) = 0.9 V")?;
    let i0 = iout[hold];
    if !(i0 > 1e-9) {
        bail!("the output sweep's Iref at 0.9 V is dead or reversed");
    }
    let flat: Vec<(f64, f64)> = vout.iter().zip(iout).filter(|(v, _)| **v >= 0.6 - 1e-9 && **v <= 1.5 + 1e-9).map(|(v, i)| (v - V_HOLD, i / i0 - 1.0)).collect();
    let n = flat.len() as f64;
    let (sx, sy) = flat.iter().fold((0.0, 0.0), |(a, b), (x, y)| (a + x, b + y));
    let (sxx, sxy) = flat.iter().fold((0.0, 0.0), |(a, b), (x, y)| (a + x * x, b + x * y));
    let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    let low: Vec<(f64, f64)> = vout.iter().zip(iout).filter(|(v, _)| **v > 0.0 && **v < 0.6).map(|(v, i)| (*v, i / i0)).collect();
    let error = |knee: f64| low.iter().map(|(v, y)| (Output { knee, slope }.factor(*v) - y).powi(2)).sum::<f64>();
    let (mut a, mut b) = (1e-3f64.ln(), 0.5f64.ln());
    let g = (5f64.sqrt() - 1.0) / 2.0;
    for _ in 0..100 {
        let c = b - g * (b - a);
        let d = a + g * (b - a);
        if error(c.exp()) < error(d.exp()) {
            b = d;
        } else {
            a = c;
        }
    }
    let knee = ((a + b) / 2.0).exp();
    if !slope.is_finite() || !(knee > 1.01e-3 && knee < 0.49) {
        bail!("the output characteristic does not fit (knee {knee:.3e} V, slope {slope:.3e} /V)");
    }
    Ok(Output { knee, slope })
}

// VERILOG-A

/// Supply below which the model switches off, and the width of that step:
/// not fitted, it only lets a supply ramp start the model from zero.
pub const V_ON: f64 = 1.2;
pub const V_ON_WIDTH: f64 = 0.05;

fn poly_text(name: &str, poly: &Poly) -> (String, String) {
    let mut params = String::new();
    for (i, row) in poly.coef.iter().enumerate() {
        for (j, c) in row.iter().enumerate() {
            let _ = writeln!(params, "  parameter real {name}_{i}{j} = {c:.10e};");
        }
    }
    let row = |i: usize| {
        let mut e = format!("{name}_{i}{}", poly.v_order());
        for j in (0..poly.v_order()).rev() {
            e = format!("{name}_{i}{j} + v * ({e})");
        }
        e
    };
    let mut expr = row(poly.t_order());
    for i in (0..poly.t_order()).rev() {
        expr = format!("{} + t * ({expr})", row(i));
    }
    (params, expr)
}

/// The model's text. Its ports are those of the block; Iref flows into
/// IOUT and Idd into VDD, both to VSS.
pub fn verilog_a(cell: &str, generated_by: &str, iref: &Poly, idd: &Poly, output: &Output) -> String {
    let (ip, ie) = poly_text("IREF", iref);
    let (dp, de) = poly_text("IDD", idd);
    format!(
        "// {generated_by}; do not edit\n\
         // Iref and Idd (A) at tt, fitted over {} to {} C and {} to {} V (held at the box's edge outside it),\n\
         // with t = (T - {T_MID}) / {T_HALF} and v = (VDD - {V_MID}) / {V_HALF}; Iref scales with\n\
         // tanh(V(IOUT) / KNEE) * (1 + SLOPE * (V(IOUT) - {V_HOLD})), fitted at {T_NOMINAL} C and {V_NOMINAL} V.\n\
         // Below about {V_ON} V the model switches off; that step is not fitted.\n\
         `include \"disciplines.vams\"\n\
         \n\
         module {cell}(VDD, VSS, IOUT);\n\
         \x20 inout VDD, VSS, IOUT;\n\
         \x20 electrical VDD, VSS, IOUT;\n\
         {ip}{dp}\
         \x20 parameter real KNEE = {:.10e};\n\
         \x20 parameter real SLOPE = {:.10e};\n\
         \x20 real t, v, on, iref, idd;\n\
         \n\
         \x20 analog begin\n\
         \x20   t = min(max(($temperature - 273.15 - {T_MID}) / {T_HALF}, -1.0), 1.0);\n\
         \x20   v = min(max((V(VDD, VSS) - {V_MID}) / {V_HALF}, -1.0), 1.0);\n\
         \x20   on = 0.5 * (1.0 + tanh((V(VDD, VSS) - {V_ON}) / {V_ON_WIDTH}));\n\
         \x20   iref = {ie};\n\
         \x20   idd = {de};\n\
         \x20   I(IOUT, VSS) <+ on * iref * tanh(V(IOUT, VSS) / KNEE) * (1.0 + SLOPE * (V(IOUT, VSS) - {V_HOLD}));\n\
         \x20   I(VDD, VSS) <+ on * idd;\n\
         \x20 end\n\
         endmodule\n",
        TEMPS[0],
        TEMPS[TEMPS.len() - 1],
        SUPPLIES[0],
        SUPPLIES[SUPPLIES.len() - 1],
        output.knee,
        output.slope,
    )
}

// CHECK

/// A point where the model is held to the netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub name: String,
    pub model: f64,
    pub netlist: f64,
}

impl Point {
    pub fn error(&self) -> f64 {
        self.model / self.netlist - 1.0
    }
}

/// Iref and Idd at the box's four corners and centre, and Iref at
/// V(IOUT) = V_LOW, 27 C and 1.8 V.
pub fn points(model: &Sweeps, netlist: &Sweeps) -> Result<Vec<Point>> {
    let last_t = TEMPS.len() - 1;
    let last_v = SUPPLIES.len() - 1;
    let centre = (TEMPS.len() / 2, SUPPLIES.len() / 2);
    let at = [(0, 0), (0, last_v), (last_t, 0), (last_t, last_v), centre];
    let mut out = Vec::new();
    for (t, s) in at {
        for (what, m, n) in [("Iref", &model.iref, &netlist.iref), ("Idd", &model.idd, &netlist.idd)] {
            out.push(Point { name: format!("{what} at {} C, {} V", TEMPS[t], SUPPLIES[s]), model: m[s][t], netlist: n[s][t] });
        }
    }
    let k = |s: &Sweeps| s.vout.iter().position(|v| near(*v, V_LOW)).context("the output sweep misses V(IOUT) = 0.3 V");
    out.push(Point { name: format!("Iref at V(IOUT) = {V_LOW} V, {T_NOMINAL} C, {V_NOMINAL} V"), model: model.iout[k(model)?], netlist: netlist.iout[k(netlist)?] });
    Ok(out)
}

/// Every point within POINT_LIMIT; an error names each one past it.
pub fn hold_points(points: &[Point]) -> Result<()> {
    if points.is_empty() {
        bail!("no points to hold the model to");
    }
    let past: Vec<String> = points.iter().filter(|p| !(p.error().abs() <= POINT_LIMIT)).map(|p| format!("{} {:+.2} %", p.name, p.error() * 100.0)).collect();
    if !past.is_empty() {
        bail!("the model misses the netlist by more than {} %: {}", POINT_LIMIT * 100.0, past.join(", "));
    }
    Ok(())
}

/// A figure of signoff's spec/values.csv: the row's value at `place`;
/// a missing or doubled row, or an unparsed value, fails.
pub fn signoff_value(csv: &str, row: &str, place: &str) -> Result<f64> {
    let mut lines = csv.lines();
    let head = lines.next().context("values.csv is empty")?;
    if !head.starts_with("row,where,value") {
        bail!("values.csv: unexpected header: {head}");
    }
    let found: Vec<&str> = lines.filter(|l| l.split(',').take(2).eq([row, place])).collect();
    match found.as_slice() {
        [one] => one.split(',').nth(2).context("values.csv: a row without a value")?.parse::<f64>().with_context(|| format!("values.csv: unparsed value: {one}")),
        [] => bail!("values.csv holds no {row} at {place} (signoff run)"),
        _ => bail!("values.csv holds {row} at {place} {} times", found.len()),
    }
}

/// The model's figure within FIGURE_LIMIT of signoff's; returns the
/// relative difference.
pub fn hold_figure(name: &str, model: f64, signoff: f64) -> Result<f64> {
    if !(signoff.abs() > 0.0) || !model.is_finite() {
        bail!("{name}: cannot compare {model} with signoff's {signoff}");
    }
    let d = model / signoff - 1.0;
    if !(d.abs() <= FIGURE_LIMIT) {
        bail!("{name}: the model's {model:.4} is {:+.1} % off signoff's {signoff:.4} (limit {} %)", d * 100.0, FIGURE_LIMIT * 100.0);
    }
    Ok(d)
}
