//! The wiring capacitance of a cell's nets in the flat netlist that `signoff
//! extract` writes, and the wiring a stage of the delay chain carries.

use super::model::Chain;
use anyhow::{bail, Context, Result};
use std::path::Path;

/// How much grounded capacitance a stage's IN-OUT coupling is worth on a
/// chain node. The node couples to its predecessor through its own stage and
/// to its successor through the next. The predecessor swings the other way
/// while the node makes its first half swing, which doubles that part, and
/// the successor waits for the node to pass its trip point. The chain of
/// the burst bench (benches/burst.sp) gave 3.15 (docs/delay_stage-coupling.sp).
pub const COUPLING_WEIGHT: f64 = 3.0;

/// The wiring of the asked nets: each net's capacitance to every other net,
/// the part between two asked nets, and the whole with that part once.
#[derive(Debug, Clone, PartialEq)]
pub struct Wiring {
    pub nets: Vec<(String, f64)>,
    pub shared: f64,
    pub total: f64,
}

/// A SPICE number with its scale (4.5e-16, 1.23f, 2p, 1.5meg). A scale may
/// carry the unit (3fF, 2pF), and a bare F is femto, as in ngspice.
pub fn number(word: &str) -> Option<f64> {
    let w = word.to_ascii_lowercase();
    let b = w.as_bytes();
    let digits = |mut k: usize| {
        while k < b.len() && b[k].is_ascii_digit() {
            k += 1;
        }
        k
    };
    let mut k = if matches!(b.first(), Some(b'+' | b'-')) { 1 } else { 0 };
    let int_end = digits(k);
    let mut end = int_end;
    if end < b.len() && b[end] == b'.' {
        end = digits(end + 1);
    }
    if end == k || (end == k + 1 && b[k] == b'.') {
        return None;
    }
    k = end;
    if k < b.len() && b[k] == b'e' {
        let sign = if matches!(b.get(k + 1), Some(b'+' | b'-')) { k + 2 } else { k + 1 };
        let exp_end = digits(sign);
        if exp_end > sign {
            end = exp_end;
        }
    }
    let mantissa: f64 = w[..end].parse().ok()?;
    let scale = |suffix: &str| match suffix {
        "" => Some(1.0),
        "t" => Some(1e12),
        "g" => Some(1e9),
        "meg" => Some(1e6),
        "k" => Some(1e3),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        "a" => Some(1e-18),
        _ => None,
    };
    let rest = &w[end..];
    let factor = scale(rest).or_else(|| rest.strip_suffix('f').filter(|r| !r.is_empty()).and_then(scale))?;
    Some(mantissa * factor).filter(|x| x.is_finite())
}

/// The lines of a netlist joined over their `+` continuations and stripped
/// of comments, each with the number of its first line.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (k, raw) in text.lines().enumerate() {
        let line = raw.split(';').next().unwrap_or("");
        let line = match line.find(" $") {
            Some(at) if line[at + 2..].chars().next().map_or(true, char::is_whitespace) => &line[..at],
            _ => line,
        }
        .trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), out.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => out.push((k + 1, line.to_string())),
        }
    }
    out
}

/// The capacitance on each of `nets` in `.subckt cell` of an extracted netlist:
/// every capacitor with a terminal on the net, one between two asked nets
/// counted once in the whole. Net names match as in SPICE, in any case.
/// Fails where the cell is missing or unterminated, an asked net is not in
/// it or carries no capacitor, a capacitor line cannot be read, or a
/// resistor lies on an asked net (an R/C extraction spreads the net's
/// capacitance over nodes of other names).
pub fn wiring(text: &str, what: &str, cell: &str, nets: &[&str]) -> Result<Wiring> {
    let lines = logical_lines(text);
    let is_subckt = |l: &str| {
        let mut w = l.split_whitespace();
        w.next().is_some_and(|d| d.eq_ignore_ascii_case(".subckt")) && w.next().is_some_and(|n| n.eq_ignore_ascii_case(cell))
    };
    let heads: Vec<usize> = (0..lines.len()).filter(|&k| is_subckt(&lines[k].1)).collect();
    let start = match heads.as_slice() {
        [] => bail!("{what}: no .subckt {cell}"),
        [one] => *one,
        [_, second, ..] => bail!("{what}:{}: .subckt {cell} a second time", lines[*second].0),
    };
    let mut body = Vec::new();
    let mut ended = false;
    for (number_of, line) in &lines[start + 1..] {
        let first = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if first == ".ends" {
            ended = true;
            break;
        }
        if first == ".subckt" {
            bail!("{what}:{number_of}: a .subckt inside .subckt {cell}");
        }
        body.push((*number_of, line.as_str()));
    }
    if !ended {
        bail!("{what}: .subckt {cell} has no .ends");
    }

    // nets present
    let ports: Vec<String> = lines[start].1.split_whitespace().skip(2).map(str::to_ascii_lowercase).collect();
    let asked: Vec<String> = nets.iter().map(|n| n.to_ascii_lowercase()).collect();
    let mut present: Vec<bool> = asked.iter().map(|n| ports.contains(n)).collect();
    for (_, line) in &body {
        if line.starts_with('.') {
            continue;
        }
        for word in line.split_whitespace().skip(1).filter(|w| !w.contains('=')) {
            let word = word.to_ascii_lowercase();
            for (k, n) in asked.iter().enumerate() {
                present[k] |= *n == word;
            }
        }
    }
    if let Some(k) = present.iter().position(|p| !p) {
        bail!("{what}: net {} is not in .subckt {cell}", nets[k]);
    }

    // capacitors and resistors on the asked nets
    let mut own = vec![0.0; asked.len()];
    let mut count = vec![0usize; asked.len()];
    let (mut shared, mut total) = (0.0, 0.0);
    for (number_of, line) in &body {
        let words: Vec<&str> = line.split_whitespace().collect();
        let kind = words[0].chars().next().map(|c| c.to_ascii_lowercase());
        if kind == Some('r') && words.len() >= 3 {
            for (k, n) in asked.iter().enumerate() {
                if words[1..3].iter().any(|w| w.eq_ignore_ascii_case(n)) {
                    bail!(
                        "{what}:{number_of}: net {} carries the resistor {}: an R/C extraction spreads its capacitance over other nodes; give the C extraction",
                        nets[k],
                        words[0]
                    );
                }
            }
        }
        if kind != Some('c') {
            continue;
        }
        let farads = match words.as_slice() {
            [_, _, _, v] => number(v).filter(|x| *x >= 0.0),
            _ => None,
        }
        .with_context(|| format!("{what}:{number_of}: not a capacitor `Cname node node value`: {line}"))?;
        let (a, b) = (words[1].to_ascii_lowercase(), words[2].to_ascii_lowercase());
        if a == b {
            continue;
        }
        let on: Vec<usize> = (0..asked.len()).filter(|&k| asked[k] == a || asked[k] == b).collect();
        for &k in &on {
            own[k] += farads;
            count[k] += 1;
        }
        if on.len() == 2 {
            shared += farads;
        }
        if !on.is_empty() {
            total += farads;
        }
    }
    if let Some(k) = count.iter().position(|c| *c == 0) {
        bail!("{what}: net {} of .subckt {cell} has no wiring capacitance; a routed net without any is not believable (extracted without capacitance?)", nets[k]);
    }
    Ok(Wiring { nets: nets.iter().map(|n| n.to_string()).zip(own).collect(), shared, total })
}

/// The wiring of a stage in the chain, from one stage's extraction. The
/// stage's OUT and the next stage's IN hang on one node, each with its
/// capacitance to other nets, and the node couples to both neighbours. The
/// inner nodes between the starving devices and the inverter (sn, sp) take
/// charge from OUT at each edge, so their wiring speeds the stage up.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageWiring {
    /// OUT's and IN's capacitance to nets other than each other (F)
    pub out_f: f64,
    pub in_f: f64,
    /// between OUT and IN (F)
    pub coupling_f: f64,
    /// on sn and sp, to every other net (F)
    pub sn_f: f64,
    pub sp_f: f64,
}

impl StageWiring {
    /// The grounded capacitance the model adds to every node (F).
    pub fn wire_f(&self) -> f64 {
        self.out_f + self.in_f + COUPLING_WEIGHT * self.coupling_f
    }

    pub fn describe(&self) -> String {
        format!(
            "OUT {:.2} fF + IN {:.2} fF + {COUPLING_WEIGHT} x {:.2} fF OUT-IN = {:.2} fF of wiring a node, sn {:.2} fF, sp {:.2} fF",
            self.out_f * 1e15,
            self.in_f * 1e15,
            self.coupling_f * 1e15,
            self.wire_f() * 1e15,
            self.sn_f * 1e15,
            self.sp_f * 1e15
        )
    }

    /// The chains with this wiring on their inner nodes; the node wiring goes in the load.
    pub fn onto(&self, chains: Vec<Chain>) -> Vec<Chain> {
        chains.into_iter().map(|c| c.with_inner_wiring(self.sn_f, self.sp_f)).collect()
    }
}

/// The stage's wiring from the text of its extraction.
pub fn stage(text: &str, what: &str, cell: &str) -> Result<StageWiring> {
    let w = wiring(text, what, cell, &["OUT", "IN"])?;
    let inner = |net: &str| -> Result<f64> { Ok(wiring(text, what, cell, &[net])?.total) };
    Ok(StageWiring { out_f: w.nets[0].1 - w.shared, in_f: w.nets[1].1 - w.shared, coupling_f: w.shared, sn_f: inner("sn")?, sp_f: inner("sp")? })
}

/// The stage's wiring from its extracted netlist.
pub fn load(path: &Path, cell: &str) -> Result<StageWiring> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the extracted netlist (signoff extract)", path.display()))?;
    stage(&text, &path.display().to_string(), cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_take_their_scale() {
        for (w, v) in [("4.5e-16", 4.5e-16), ("1.23f", 1.23e-15), ("1.23F", 1.23e-15), ("2p", 2e-12), ("3fF", 3e-15), ("2uF", 2e-6), ("1.5meg", 1.5e6), (".5f", 0.5e-15), ("7", 7.0), ("2E-15", 2e-15), ("1e3k", 1e6)] {
            let got = number(w).unwrap_or_else(|| panic!("{w}"));
            assert!((got / v - 1.0).abs() < 1e-12, "{w}: {got:e}");
        }
        for w in ["", "f", "1.2x", "1.2xf", "1.2ff f", "x1", "1e", "{c1}", "1.2.3f", "nan", "inf", "."] {
            assert_eq!(number(w), None, "{w}");
        }
    }

    #[test]
    fn continuations_and_comments_are_joined_and_dropped() {
        let l = logical_lines("* head\n.subckt a X\n+ Y ; ports\nC1 X Y 1f $ wire\n\n.ends\n");
        assert_eq!(l, vec![(2, ".subckt a X Y".to_string()), (4, "C1 X Y 1f".to_string()), (6, ".ends".to_string())]);
    }
}
