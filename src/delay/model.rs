//! The delay model: a five-stage chain integrated in time on the tables.
//!
//! At one corner and temperature the bias cell is solved for VBN and VBP
//! from the tables' units (each mirror at its own V_DS), and each stage's
//! pull-down (MSN under MIN) and pull-up (MSP over MIP) is tabulated as the
//! current of its two devices in series against the stage's input and
//! output, on a 20 mV grid. A node's capacitance against its voltage is the
//! load's, the next inverter's C_gg and the own inverter's drains, from
//! build/tables/cap.csv. The chain is driven from rest by a 1 ns edge,
//! with VBN and VBP held where they rest, as on the running line of
//! benches/delay.sp, and the middle stage's delays are read 50 % to 50 %.
//! Since the inverter conducts both starved currents while its input is
//! between its two switching points, the delay holds the swing from the
//! rail to the next stage's switching point, which the tables' thresholds
//! set; the model carries it without a separate trip-point term.

use super::capacitance::{self, CapTable};
use crate::model::{Tables, UnitAt};
use crate::spec::Spec;
use anyhow::{bail, Context, Result};

/// Points of the current grids a volt range (20 mV steps over 1.8 V).
pub const GRID: usize = 91;
/// Stages of the chain, and the one measured (counted from 1).
pub const STAGES: usize = 5;
pub const MEASURED: usize = 3;
/// The input edge (s), as the bench's square wave.
pub const EDGE_S: f64 = 1e-9;
/// Integration: the most a node moves in one step (V), and the longest step (s).
const DV_MAX: f64 = 2e-3;
const DT_MAX: f64 = 0.2e-9;

/// The load the model evaluates: the load units and extra wiring on every stage node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Load {
    pub mcn: u32,
    pub mcp: u32,
    pub wire_f: f64,
}

/// The stage's devices as the model reads them.
#[derive(Debug, Clone)]
pub struct Drawing {
    /// units of MSN, MIN, MSP, MIP
    pub strength: [f64; 4],
    pub bias_m: [f64; 5],
    pub units: Units,
}

/// The units of the bias diodes and the inverter, and the loads'.
#[derive(Debug, Clone)]
pub struct Units {
    pub dn: String,
    pub dp: String,
    pub ni: String,
    pub pi: String,
    pub load_n: String,
    pub load_p: String,
}

impl Drawing {
    /// The spec's drawing of the bias cell and inverter, with MSN and MSP at `n` times their diodes.
    pub fn of(spec: &Spec, n: u32) -> Result<Drawing> {
        let dl = spec.delay.as_ref().context("not a delay stage spec")?;
        let m = |d: &str| -> Result<f64> { Ok(spec.sizing.get(d).with_context(|| format!("no drawing of {d}"))?.m as f64) };
        let u = |d: &str| -> Result<String> { Ok(spec.sizing.get(d).with_context(|| format!("no drawing of {d}"))?.unit.clone()) };
        Ok(Drawing {
            strength: [n as f64 * m("MB3")?, m("MIN")?, n as f64 * m("MB5")?, m("MIP")?],
            bias_m: [m("MB1")?, m("MB2")?, m("MB3")?, m("MB4")?, m("MB5")?],
            units: Units { dn: u("MB3")?, dp: u("MB5")?, ni: u("MIN")?, pi: u("MIP")?, load_n: dl.load_n.clone(), load_p: dl.load_p.clone() },
        })
    }
}

/// The chain at one corner and temperature: bias, current grids, capacitance curves.
#[derive(Debug, Clone)]
pub struct Chain {
    pub corner: String,
    pub temp_c: f64,
    pub vdd: f64,
    pub vbn: f64,
    pub vbp: f64,
    /// pull-down and pull-up current (A) on [input][output]
    down: Vec<f64>,
    up: Vec<f64>,
    /// the node between starving and inverter device (V from VSS) on the same grid
    sn: Vec<f64>,
    sp: Vec<f64>,
    /// the capacitance of those nodes (F) on the capacitance table's grid
    c_sn: Vec<f64>,
    c_sp: Vec<f64>,
    /// per unit on the 50 mV grid of the capacitance table (F): a node's own
    /// and next-stage devices, one load unit of each flavour
    c_fixed_next: Vec<f64>,
    c_fixed_last: Vec<f64>,
    c_n: Vec<f64>,
    c_p: Vec<f64>,
}

/// The middle stage's delays.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Delay {
    pub tplh: f64,
    pub tphl: f64,
}

impl Delay {
    pub fn tpd(&self) -> f64 {
        0.5 * (self.tplh + self.tphl)
    }
    /// |tplh − tphl| / tpd in %, as the bench prints it.
    pub fn skew_pct(&self) -> f64 {
        (self.tplh - self.tphl).abs() / self.tpd() * 100.0
    }
}

fn bisect(mut lo: f64, mut hi: f64, mut f: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    // f rises through zero between lo and hi
    let (flo, fhi) = (f(lo)?, f(hi)?);
    if !(flo <= 0.0 && fhi >= 0.0) {
        bail!("no root between {lo:.4} and {hi:.4} V ({flo:.3e}, {fhi:.3e})");
    }
    for _ in 0..44 {
        let m = 0.5 * (lo + hi);
        if f(m)? < 0.0 {
            lo = m;
        } else {
            hi = m;
        }
    }
    Ok(0.5 * (lo + hi))
}

/// The current of a starving device (gate `vg`, source at 0) under an
/// inverter device (gate `vin`, drain `vout`), in the device's own
/// magnitudes; the node between settles where both carry one current.
fn series(starve: &UnitAt, ks: f64, vg: f64, inv: &UnitAt, ki: f64, vin: f64, vout: f64) -> Result<(f64, f64)> {
    if !(vout > 0.0) {
        return Ok((0.0, 0.0));
    }
    let vm = bisect(0.0, vout, |vm| Ok(starve.current(vg, 0.0, vm, ks)? - inv.current(vin, vm, vout, ki)?))?;
    Ok((starve.current(vg, 0.0, vm, ks)?, vm))
}

impl Chain {
    /// Solves the bias and tabulates the paths and capacitances.
    pub fn new(spec: &Spec, tab: &Tables, caps: &CapTable, d: &Drawing, corner: &str, t: f64) -> Result<Chain> {
        let vdd = spec.vdd_v;
        let ib = spec.iref_na * 1e-9;
        let at = |u: &str| tab.unit_at(u, corner, t).with_context(|| format!("unit {u} at {corner}, {t} C"));
        let (dn, dp, ni, pi) = (at(&d.units.dn)?, at(&d.units.dp)?, at(&d.units.ni)?, at(&d.units.pi)?);
        let [m1, m2, m3, m4, m5] = d.bias_m;
        let vsg1 = bisect(0.0, vdd, |v| Ok(dp.current(v, 0.0, v, m1)? - ib)).context("the IBIAS diode MB1")?;
        let vbn = bisect(0.0, vdd, |v| Ok(dn.current(v, 0.0, v, m3)? - dp.current(vsg1, 0.0, vdd - v, m2)?)).context("the VBN diode MB3")?;
        let vsg5 = bisect(0.0, vdd, |v| Ok(dp.current(v, 0.0, v, m5)? - dn.current(vbn, 0.0, vdd - v, m4)?)).context("the VBP diode MB5")?;
        let [ks_n, ki_n, ks_p, ki_p] = d.strength;
        let step = vdd / (GRID - 1) as f64;
        let mut down = vec![0.0; GRID * GRID];
        let mut up = vec![0.0; GRID * GRID];
        let mut sn = vec![0.0; GRID * GRID];
        let mut sp = vec![0.0; GRID * GRID];
        for a in 0..GRID {
            let vin = a as f64 * step;
            for b in 0..GRID {
                let vout = b as f64 * step;
                let (i, v) = series(&dn, ks_n, vbn, &ni, ki_n, vin, vout)?;
                down[a * GRID + b] = i;
                sn[a * GRID + b] = v;
                let (i, v) = series(&dp, ks_p, vsg5, &pi, ki_p, vdd - vin, vdd - vout)?;
                up[a * GRID + b] = i;
                sp[a * GRID + b] = vdd - v;
            }
        }
        let curve = |u: &str| caps.curves_at(u, corner, t);
        let (gn, dn_c) = curve(&d.units.ni)?;
        let (gp, dp_c) = curve(&d.units.pi)?;
        let (ln, _) = curve(&d.units.load_n)?;
        let (lp, _) = curve(&d.units.load_p)?;
        let (_, sd_n) = curve(&d.units.dn)?;
        let (_, sd_p) = curve(&d.units.dp)?;
        let n = capacitance::POINTS;
        let flip = |c: &Vec<f64>, k: usize| c[n - 1 - k];
        // the grids must meet: the capacitance table spans 0..1.8 V, the supply too
        if (vdd - (n - 1) as f64 * capacitance::STEP_V).abs() > 1e-9 {
            bail!("the capacitance table spans 0..{} V, the supply is {vdd} V", (n - 1) as f64 * capacitance::STEP_V);
        }
        let own: Vec<f64> = (0..n).map(|k| ki_n * dn_c[k] + ki_p * flip(&dp_c, k)).collect();
        let next: Vec<f64> = (0..n).map(|k| ki_n * gn[k] + ki_p * flip(&gp, k)).collect();
        Ok(Chain {
            corner: corner.to_string(),
            temp_c: t,
            vdd,
            vbn,
            vbp: vdd - vsg5,
            down,
            up,
            sn,
            sp,
            // the starving devices' drains and the inverter's sources, each a diffusion like a drain
            c_sn: (0..n).map(|k| ks_n * sd_n[k] + ki_n * dn_c[k]).collect(),
            c_sp: (0..n).map(|k| ks_p * flip(&sd_p, k) + ki_p * flip(&dp_c, k)).collect(),
            c_fixed_next: own.iter().zip(&next).map(|(a, b)| a + b).collect(),
            c_fixed_last: own,
            c_n: ln,
            c_p: (0..n).map(|k| flip(&lp, k)).collect(),
        })
    }

    fn current(grid: &[f64], vdd: f64, vin: f64, vout: f64) -> f64 {
        let s = (GRID - 1) as f64 / vdd;
        let (x, y) = ((vin * s).clamp(0.0, (GRID - 1) as f64), (vout * s).clamp(0.0, (GRID - 1) as f64));
        let (i, j) = ((x as usize).min(GRID - 2), (y as usize).min(GRID - 2));
        let (fx, fy) = (x - i as f64, y - j as f64);
        let g = |a: usize, b: usize| grid[a * GRID + b];
        g(i, j) * (1.0 - fx) * (1.0 - fy) + g(i + 1, j) * fx * (1.0 - fy) + g(i, j + 1) * (1.0 - fx) * fy + g(i + 1, j + 1) * fx * fy
    }

    /// The chain with wiring on each stage's two inner nodes (F).
    pub fn with_inner_wiring(mut self, sn_f: f64, sp_f: f64) -> Chain {
        self.c_sn.iter_mut().for_each(|c| *c += sn_f);
        self.c_sp.iter_mut().for_each(|c| *c += sp_f);
        self
    }

    /// The current into a stage's output (A): pull-up less pull-down.
    pub fn net_current(&self, vin: f64, vout: f64) -> f64 {
        Self::current(&self.up, self.vdd, vin, vout) - Self::current(&self.down, self.vdd, vin, vout)
    }

    /// The starved currents (A) at half the supply on the output, the input at the rail.
    pub fn starved(&self) -> (f64, f64) {
        let h = 0.5 * self.vdd;
        (Self::current(&self.down, self.vdd, self.vdd, h), Self::current(&self.up, self.vdd, 0.0, h))
    }

    /// The input at which the stage's output, held at the input, draws no net current.
    pub fn trip_point(&self) -> Result<f64> {
        bisect(0.0, self.vdd, |v| Ok(-self.net_current(v, v)))
    }

    fn on_cap_grid(c: &[f64], v: f64) -> f64 {
        let x = (v / capacitance::STEP_V).clamp(0.0, (capacitance::POINTS - 1) as f64);
        let j = (x as usize).min(capacitance::POINTS - 2);
        let f = x - j as f64;
        c[j] + f * (c[j + 1] - c[j])
    }

    /// The charge (C) the two inner nodes of a stage take from its output
    /// when input and output move by `dvin` and `dvout`: each inner node sits
    /// where its two devices carry one current, so it follows both.
    fn inner_charge(&self, vin: f64, vout: f64, dvin: f64, dvout: f64) -> f64 {
        let at = |g: &[f64], a: f64, b: f64| Self::current(g, self.vdd, a, b);
        let h = self.vdd / (GRID - 1) as f64;
        let slope = |g: &[f64]| {
            let da = (at(g, (vin + h).min(self.vdd), vout) - at(g, (vin - h).max(0.0), vout)) / ((vin + h).min(self.vdd) - (vin - h).max(0.0));
            let db = (at(g, vin, (vout + h).min(self.vdd)) - at(g, vin, (vout - h).max(0.0))) / ((vout + h).min(self.vdd) - (vout - h).max(0.0));
            da * dvin + db * dvout
        };
        let (vn, vp) = (at(&self.sn, vin, vout), at(&self.sp, vin, vout));
        Self::on_cap_grid(&self.c_sn, vn) * slope(&self.sn) + Self::on_cap_grid(&self.c_sp, vp) * slope(&self.sp)
    }

    /// A stage node's capacitance (F) at `v`: the next stage's gates unless it is the last.
    pub fn node_cap(&self, load: &Load, v: f64, last: bool) -> f64 {
        let x = (v / capacitance::STEP_V).clamp(0.0, (capacitance::POINTS - 1) as f64);
        let j = (x as usize).min(capacitance::POINTS - 2);
        let f = x - j as f64;
        let at = |c: &Vec<f64>| c[j] + f * (c[j + 1] - c[j]);
        let fixed = if last { at(&self.c_fixed_last) } else { at(&self.c_fixed_next) };
        fixed + load.mcn as f64 * at(&self.c_n) + load.mcp as f64 * at(&self.c_p) + load.wire_f
    }

    /// The middle stage's falling (input rising) or rising delay, from the chain at rest.
    fn edge(&self, load: &Load, rising_input: bool) -> Result<f64> {
        let vdd = self.vdd;
        let mut v: Vec<f64> = (1..=STAGES).map(|k| if (k % 2 == 1) == rising_input { vdd } else { 0.0 }).collect();
        let input = |t: f64| {
            let x = (t / EDGE_S).clamp(0.0, 1.0) * vdd;
            if rising_input {
                x
            } else {
                vdd - x
            }
        };
        let half = 0.5 * vdd;
        let (mut t, mut cross) = (0.0, [f64::NAN; STAGES]);
        let t_max = 20e-6;
        while cross[MEASURED - 1].is_nan() {
            if t > t_max {
                bail!("stage {MEASURED} has no edge within {} us at {}, {} C", t_max * 1e6, self.corner, self.temp_c);
            }
            let mut dv = vec![0.0; STAGES];
            let mut dt = DT_MAX;
            for k in 0..STAGES {
                let vin = if k == 0 { input(t) } else { v[k - 1] };
                let i = self.net_current(vin, v[k]);
                let c = self.node_cap(load, v[k], k + 1 == STAGES);
                dv[k] = i / c;
                if dv[k].abs() * dt > DV_MAX {
                    dt = DV_MAX / dv[k].abs();
                }
            }
            if t < EDGE_S {
                dt = dt.min(EDGE_S / 20.0);
            }
            // stage by stage, each on its input's move in this step
            let mut dvin = input(t + dt) - input(t);
            for k in 0..STAGES {
                let vin = if k == 0 { input(t) } else { v[k - 1] - dvin };
                let (a, b) = (self.inner_charge(vin, v[k], 1.0, 0.0), self.inner_charge(vin, v[k], 0.0, 1.0));
                let c = self.node_cap(load, v[k], k + 1 == STAGES) + b.max(0.0);
                let moved = (self.net_current(vin, v[k]) * dt - a * dvin) / c;
                let nv = (v[k] + moved).clamp(0.0, vdd);
                if cross[k].is_nan() && (v[k] - half) * (nv - half) <= 0.0 && nv != v[k] {
                    cross[k] = t + dt * (half - v[k]) / (nv - v[k]);
                }
                dvin = nv - v[k];
                v[k] = nv;
            }
            t += dt;
        }
        let d = cross[MEASURED - 1] - cross[MEASURED - 2];
        if !(d.is_finite() && d > 0.0) {
            bail!("stage {} delay {d:e} s at {}, {} C is not a delay", MEASURED, self.corner, self.temp_c);
        }
        Ok(d)
    }

    /// Both delays of the middle stage.
    pub fn delay(&self, load: &Load) -> Result<Delay> {
        Ok(Delay { tphl: self.edge(load, true)?, tplh: self.edge(load, false)? })
    }
}

/// The chains at every (corner, temperature), built on `jobs` threads.
pub fn chains(spec: &Spec, tab: &Tables, caps: &CapTable, d: &Drawing, points: &[(String, f64)], jobs: usize) -> Result<Vec<Chain>> {
    let jobs = jobs.max(1);
    let mut out: Vec<Option<Result<Chain>>> = (0..points.len()).map(|_| None).collect();
    std::thread::scope(|sc| {
        let handles: Vec<_> = (0..jobs)
            .map(|w| {
                sc.spawn(move || {
                    points.iter().enumerate().filter(|(k, _)| k % jobs == w).map(|(k, (c, t))| (k, Chain::new(spec, tab, caps, d, c, *t))).collect::<Vec<_>>()
                })
            })
            .collect();
        for h in handles {
            for (k, r) in h.join().expect("a model thread") {
                out[k] = Some(r);
            }
        }
    });
    out.into_iter().map(|r| r.expect("every point")).collect()
}
