//! The ring check: five stages in a ring (benches/ring.sp) oscillate at
//! 1/(10 tpd), with tpd from the delay bench at the same point. The ring at
//! tt, 27 °C must lie within `TOL` of it; every other point is printed.

use super::check::{parse_points, Row};
use anyhow::{bail, Context, Result};

pub const TOL: f64 = 0.10;

/// The ring's steady frequency at one point.
#[derive(Debug, Clone, PartialEq)]
pub struct Ring {
    pub corner: String,
    pub temp_c: f64,
    pub freq_mhz: f64,
}

/// The points of `signoff sim CONFIG ring --at temp=...` output, each with
/// its freq_mhz (`parse_points`).
pub fn parse_ring(text: &str, what: &str) -> Result<Vec<Ring>> {
    Ok(parse_points(text, "ring", &["freq_mhz"], what)?
        .into_iter()
        .map(|p| Ring { corner: p.corner, temp_c: p.temp_c, freq_mhz: p.figures[0] })
        .collect())
}

/// The ring's frequency over 1/(10 tpd), both in MHz.
pub fn ratio(ring: &Ring, delay: &Row) -> f64 {
    ring.freq_mhz / expected_mhz(delay)
}

/// 1/(10 tpd) in MHz for tpd in ns.
pub fn expected_mhz(delay: &Row) -> f64 {
    100.0 / delay.tpd_ns
}

/// The lines of the comparison at every point of the ring, and the miss at
/// tt, 27 °C if there is one. Fails where the delay bench lacks a point of
/// the ring, where the ring lacks tt at 27 °C, or where a figure is not a
/// finite positive number.
pub fn hold(ring: &[Ring], delay: &[Row]) -> Result<(Vec<String>, Vec<String>)> {
    let at = |corner: &str, t: f64, c: &str, tc: f64| corner == c && (t - tc).abs() < 1e-9;
    if !ring.iter().any(|r| at(&r.corner, r.temp_c, "tt", 27.0)) {
        bail!("the ring has no point at tt, 27 C");
    }
    let (mut lines, mut misses) = (Vec::new(), Vec::new());
    for r in ring {
        let d = delay
            .iter()
            .find(|d| at(&d.corner, d.temp_c, &r.corner, r.temp_c))
            .with_context(|| format!("the delay bench has no figures at {}, {} C", r.corner, r.temp_c))?;
        for (what, v) in [("the ring's frequency", r.freq_mhz), ("the delay bench's tpd", d.tpd_ns)] {
            if !(v > 0.0 && v.is_finite()) {
                bail!("{what} at {}, {} C is not a positive number: {v}", r.corner, r.temp_c);
            }
        }
        let k = ratio(r, d);
        let line = format!(
            "{} {} C: ring {:.4} MHz (tpd {:.2} ns), 1/(10 tpd) {:.4} MHz (tpd {:.2} ns), ratio {:.4} ({:+.1} %, limit {} % at tt, 27 C)",
            r.corner,
            r.temp_c,
            r.freq_mhz,
            100.0 / r.freq_mhz,
            expected_mhz(d),
            d.tpd_ns,
            k,
            (k - 1.0) * 100.0,
            TOL * 100.0
        );
        if at(&r.corner, r.temp_c, "tt", 27.0) && !((k - 1.0).abs() <= TOL) {
            misses.push(line.clone());
        }
        lines.push(line);
    }
    Ok((lines, misses))
}
