//! Netlist tests: the LVS and the ngspice netlists rendered from the real
//! spec describe the same devices, sizes and nets in every subcircuit, and
//! both hold every device of the topology as m x s units with its series
//! stages chained from source to drain.

use ditsize::circuit::{self, ARRAYS, DEVICES, PORTS};
use ditsize::netlist::{self, Dialect};
use ditsize::spec::{self, Spec};
use std::collections::{BTreeMap, BTreeSet};

mod common;
use common::real_spec;

/// One X line: nets in order, the model (or subcircuit) name, and the
/// key=value parameters.
#[derive(Debug, Clone, PartialEq)]
struct Inst {
    nets: Vec<String>,
    model: String,
    params: BTreeMap<String, String>,
}

impl Inst {
    fn param(&self, key: &str) -> Option<f64> {
        self.params.get(key).map(|v| v.parse().unwrap_or(f64::NAN))
    }
}

#[derive(Debug, Clone, PartialEq, Default)]
struct Subckt {
    ports: Vec<String>,
    insts: BTreeMap<String, Inst>,
}

/// A small SPICE reader for what ditsize writes: comments, blank lines,
/// .subckt/.ends and X lines. Anything else, an X line outside a subcircuit,
/// an X line without a model, or a repeated instance is an error.
fn parse(text: &str) -> Result<BTreeMap<String, Subckt>, String> {
    let mut out: BTreeMap<String, Subckt> = BTreeMap::new();
    let mut cur: Option<String> = None;
    for (n, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let at = n + 1;
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let toks: Vec<&str> = line.split_whitespace().collect();
        let head = toks[0].to_ascii_lowercase();
        if head == ".subckt" {
            if cur.is_some() {
                return Err(format!("line {at}: .subckt inside a subcircuit"));
            }
            let name = toks.get(1).ok_or(format!("line {at}: .subckt without a name"))?.to_string();
            let sc = Subckt { ports: toks[2..].iter().map(|s| s.to_string()).collect(), insts: BTreeMap::new() };
            if out.insert(name.clone(), sc).is_some() {
                return Err(format!("line {at}: subcircuit {name} defined twice"));
            }
            cur = Some(name);
        } else if head == ".ends" {
            let name = cur.take().ok_or(format!("line {at}: .ends outside a subcircuit"))?;
            if let Some(e) = toks.get(1) {
                if *e != name {
                    return Err(format!("line {at}: .ends {e} closes {name}"));
                }
            }
        } else if head.starts_with('x') {
            let sc = cur.as_ref().ok_or(format!("line {at}: X line outside a subcircuit"))?;
            let pos: Vec<&str> = toks.iter().copied().filter(|t| !t.contains('=')).collect();
            let mut params = BTreeMap::new();
            for t in toks.iter().filter(|t| t.contains('=')) {
                let (k, v) = t.split_once('=').expect("has =");
                if k.is_empty() || v.is_empty() {
                    return Err(format!("line {at}: garbled parameter `{t}`"));
                }
                if params.insert(k.to_string(), v.to_string()).is_some() {
                    return Err(format!("line {at}: parameter {k} given twice"));
                }
            }
            if pos.len() < 3 {
                return Err(format!("line {at}: X line needs a name, nets and a model"));
            }
            let name = pos[0].to_string();
            let inst = Inst {
                nets: pos[1..pos.len() - 1].iter().map(|s| s.to_string()).collect(),
                model: pos[pos.len() - 1].to_string(),
                params,
            };
            if out.get_mut(sc).expect("open subckt").insts.insert(name.clone(), inst).is_some() {
                return Err(format!("line {at}: instance {name} twice in {sc}"));
            }
        } else {
            return Err(format!("line {at}: unexpected line `{line}`"));
        }
    }
    if let Some(c) = cur {
        return Err(format!("subcircuit {c} is not closed"));
    }
    if out.is_empty() {
        return Err("no subcircuit".to_string());
    }
    Ok(out)
}

/// Compares two netlists: the same subcircuits with the same ports, and in
/// each the same instances with the same nets, model, W, L and nf. Extra
/// parameters (the ngspice diffusion geometry) are not compared.
fn same_circuit(a: &str, b: &str) -> Result<(), Vec<String>> {
    let na = parse(a).map_err(|e| vec![format!("first netlist: {e}")])?;
    let nb = parse(b).map_err(|e| vec![format!("second netlist: {e}")])?;
    let mut diffs = Vec::new();
    let names: BTreeSet<&String> = na.keys().chain(nb.keys()).collect();
    for name in names {
        let (Some(sa), Some(sb)) = (na.get(name), nb.get(name)) else {
            diffs.push(format!("subckt {name} is in one netlist only"));
            continue;
        };
        if sa.ports != sb.ports {
            diffs.push(format!("subckt {name}: ports {:?} vs {:?}", sa.ports, sb.ports));
        }
        let insts: BTreeSet<&String> = sa.insts.keys().chain(sb.insts.keys()).collect();
        for i in insts {
            let (Some(x), Some(y)) = (sa.insts.get(i), sb.insts.get(i)) else {
                diffs.push(format!("{name}: instance {i} is in one netlist only"));
                continue;
            };
            if x.nets != y.nets {
                diffs.push(format!("{name}: {i}: nets {:?} vs {:?}", x.nets, y.nets));
            }
            if x.model != y.model {
                diffs.push(format!("{name}: {i}: model {} vs {}", x.model, y.model));
            }
            for k in ["W", "L", "nf"] {
                if x.param(k).map(f64::to_bits) != y.param(k).map(f64::to_bits) {
                    diffs.push(format!("{name}: {i}: {k} {:?} vs {:?}", x.params.get(k), y.params.get(k)));
                }
            }
        }
    }
    if diffs.is_empty() {
        Ok(())
    } else {
        Err(diffs)
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1.0)
}

/// Checks one netlist against the topology and the spec; returns every
/// problem found.
fn check_devices(spec: &Spec, text: &str, dialect: Dialect) -> Vec<String> {
    let nl = match parse(text) {
        Ok(n) => n,
        Err(e) => return vec![e],
    };
    let mut bad = Vec::new();
    // where each device must sit
    let mut home: BTreeMap<&str, String> = BTreeMap::new();
    for a in ARRAYS {
        for d in a.devices() {
            home.insert(d, a.cell(&spec.name));
        }
    }
    for d in DEVICES {
        if !home.contains_key(d.name) {
            bad.push(format!("{} is in no array", d.name));
        }
    }
    // every net of each device's units, to find nets shared between devices
    let mut users: BTreeMap<(String, String), BTreeSet<&str>> = BTreeMap::new();
    let mut seen_insts = 0usize;
    for d in DEVICES {
        let Some(cell) = home.get(d.name) else { continue };
        let Some(sc) = nl.get(cell) else {
            bad.push(format!("{}: no subckt {cell}", d.name));
            continue;
        };
        let sz = &spec.sizing[d.name];
        let unit = &spec.units[&sz.unit];
        let prefix = format!("X{}_", d.name);
        let mut grid: BTreeMap<(u32, u32), &Inst> = BTreeMap::new();
        for (name, inst) in &sc.insts {
            let Some(rest) = name.strip_prefix(&prefix) else { continue };
            let kj: Vec<&str> = rest.split('_').collect();
            let parsed = match kj.as_slice() {
                [k, j] => k.parse::<u32>().ok().zip(j.parse::<u32>().ok()),
                _ => None,
            };
            let Some((k, j)) = parsed else {
                bad.push(format!("{name}: not named X{}_STAGE_STRING", d.name));
                continue;
            };
            grid.insert((k, j), inst);
        }
        seen_insts += grid.len();
        if grid.len() != (sz.m * sz.s) as usize {
            bad.push(format!("{}: {} units, want m*s = {}*{}", d.name, grid.len(), sz.m, sz.s));
        }
        for k in 1..=sz.s {
            for j in 1..=sz.m {
                if !grid.contains_key(&(k, j)) {
                    bad.push(format!("{}: no unit X{}_{k}_{j}", d.name, d.name));
                }
            }
        }
        for (&(k, j), inst) in &grid {
            let name = format!("X{}_{k}_{j}", d.name);
            if k < 1 || k > sz.s || j < 1 || j > sz.m {
                bad.push(format!("{name}: stage or string out of range"));
            }
            if inst.nets.len() != 4 {
                bad.push(format!("{name}: {} nets, want d g s b", inst.nets.len()));
                continue;
            }
            if inst.model != unit.flavour.model() {
                bad.push(format!("{name}: model {}, want {}", inst.model, unit.flavour.model()));
            }
            let (w, l) = (inst.param("W"), inst.param("L"));
            if !w.is_some_and(|w| close(w, unit.w_um)) || !l.is_some_and(|l| close(l, unit.l_um)) {
                bad.push(format!("{name}: W={w:?} L={l:?}, want the unit's {} x {}", unit.w_um, unit.l_um));
            }
            if inst.param("nf") != Some(1.0) {
                bad.push(format!("{name}: nf is not 1"));
            }
            let diff_keys = ["ad", "as", "pd", "ps"];
            match dialect {
                Dialect::Lvs => {
                    if diff_keys.iter().any(|k| inst.params.contains_key(*k)) {
                        bad.push(format!("{name}: the LVS netlist carries diffusion geometry"));
                    }
                }
                Dialect::Ngspice => {
                    // source/drain diffusion W x SD_EXT_UM, perimeter 2 (W + SD_EXT_UM)
                    let a = unit.w_um * netlist::SD_EXT_UM;
                    let p = 2.0 * (unit.w_um + netlist::SD_EXT_UM);
                    for (k, want) in [("ad", a), ("as", a), ("pd", p), ("ps", p)] {
                        if !inst.param(k).is_some_and(|v| (v - want).abs() < 1e-4) {
                            bad.push(format!("{name}: {k}={:?}, want {want}", inst.params.get(k)));
                        }
                    }
                }
            }
            let (dn, g, s, b) = (&inst.nets[0], &inst.nets[1], &inst.nets[2], &inst.nets[3]);
            if g != d.g || b != d.b {
                bad.push(format!("{name}: gate {g} bulk {b}, want {} {}", d.g, d.b));
            }
            if k == 1 && s != d.s {
                bad.push(format!("{name}: stage 1 source {s}, want the device's source {}", d.s));
            }
            if k == sz.s && dn != d.d {
                bad.push(format!("{name}: stage {k} drain {dn}, want the device's drain {}", d.d));
            }
            // the chain: this stage's drain is the next stage's source, in every string
            if k < sz.s {
                for j2 in 1..=sz.m {
                    if let Some(next) = grid.get(&(k + 1, j2)) {
                        if next.nets.len() == 4 && &next.nets[2] != dn {
                            bad.push(format!(
                                "{name}: drain {dn} is not the source {} of X{}_{}_{j2}",
                                next.nets[2],
                                d.name,
                                k + 1
                            ));
                        }
                    }
                }
                if dn == d.s || dn == d.d || dn == d.g {
                    bad.push(format!("{name}: internal node {dn} is a terminal of the device"));
                }
            }
            for n in [dn, s] {
                users.entry((cell.to_string(), n.clone())).or_default().insert(d.name);
            }
        }
    }
    // an internal stage node belongs to its device alone and is no port
    for d in DEVICES {
        let sz = &spec.sizing[d.name];
        let Some(cell) = home.get(d.name) else { continue };
        for k in 1..sz.s {
            let net = circuit::stage_net(d.name, k);
            let who = users.get(&(cell.to_string(), net.clone()));
            if who.map(|w| w.len()) != Some(1) {
                bad.push(format!("{}: internal node {net} is used by {who:?}", d.name));
            }
            if nl.get(cell).is_some_and(|sc| sc.ports.contains(&net)) {
                bad.push(format!("{}: internal node {net} is a port of {cell}", d.name));
            }
        }
    }
    // nothing else in the array subcircuits; the top holds the arrays alone
    let top = nl.get(&spec.name);
    let n_top_arrays = top.map(|t| t.insts.values().filter(|i| ARRAYS.iter().any(|a| a.cell(&spec.name) == i.model)).count());
    let total: usize = nl.values().map(|s| s.insts.len()).sum();
    if seen_insts + n_top_arrays.unwrap_or(0) != total {
        bad.push(format!("{} instances, of which {seen_insts} units and {n_top_arrays:?} arrays", total));
    }
    for a in ARRAYS {
        match nl.get(&a.cell(&spec.name)) {
            Some(sc) if sc.ports == a.ports => {}
            other => bad.push(format!("{}: ports {:?}, want {:?}", a.cell(&spec.name), other.map(|s| &s.ports), a.ports)),
        }
    }
    match top {
        None => bad.push(format!("no top subckt {}", spec.name)),
        Some(t) => {
            if t.ports != PORTS {
                bad.push(format!("top ports {:?}, want {:?}", t.ports, PORTS));
            }
            for a in ARRAYS {
                let hits: Vec<&Inst> = t.insts.values().filter(|i| i.model == a.cell(&spec.name)).collect();
                if hits.len() != 1 || hits[0].nets != a.ports {
                    bad.push(format!("top: {} is instantiated as {hits:?}", a.cell(&spec.name)));
                }
            }
        }
    }
    bad
}

fn both(spec: &Spec) -> (String, String) {
    (netlist::render(spec, Dialect::Lvs, "* h"), netlist::render(spec, Dialect::Ngspice, "* h"))
}

#[test]
fn lvs_and_ngspice_describe_the_same_circuit() {
    let s = real_spec();
    let (lvs, sim) = both(&s);
    assert!(lvs.starts_with("* h\n") && sim.starts_with("* h\n"), "the header is the first line");
    if let Err(d) = same_circuit(&lvs, &sim) {
        panic!("the netlists differ:\n{}", d.join("\n"));
    }
    // the comparison looked at every array and the top
    let p = parse(&lvs).unwrap();
    assert_eq!(p.len(), ARRAYS.len() + 1);
    let units: usize = DEVICES.iter().map(|d| (s.sizing[d.name].m * s.sizing[d.name].s) as usize).sum();
    let insts: usize = p.values().map(|sc| sc.insts.len()).sum();
    assert_eq!(insts, units + ARRAYS.len());
}

#[test]
fn lvs_netlist_holds_every_device_as_its_units() {
    let s = real_spec();
    let bad = check_devices(&s, &both(&s).0, Dialect::Lvs);
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

#[test]
fn ngspice_netlist_holds_every_device_as_its_units() {
    let s = real_spec();
    let bad = check_devices(&s, &both(&s).1, Dialect::Ngspice);
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

/// The nets of every unit of string j of a series device, stage 1 first.
fn string_nets(p: &BTreeMap<String, Subckt>, cell: &str, dev: &str, s: u32, j: u32) -> Vec<Vec<String>> {
    (1..=s).map(|k| p[cell].insts[&format!("X{dev}_{k}_{j}")].nets.clone()).collect()
}

#[test]
fn series_stages_chain_from_source_to_drain() {
    // a copy of the spec with MN6a as 1 x 3 and MS1 as 1 x 2 units in series
    let mut s = real_spec();
    for (d, m, n) in [("MN6a", 1, 3), ("MS1", 1, 2)] {
        let sz = s.sizing.get_mut(d).unwrap();
        sz.m = m;
        sz.s = n;
    }
    let (lvs, sim) = both(&s);
    for text in [&lvs, &sim] {
        let p = parse(text).unwrap();
        // MN6a: VSS -> mn6a_1 -> mn6a_2 -> m6, gates at VG
        assert_eq!(
            string_nets(&p, "iref100n_sc", "MN6a", 3, 1),
            [["mn6a_1", "VG", "VSS", "VSS"], ["mn6a_2", "VG", "mn6a_1", "VSS"], ["m6", "VG", "mn6a_2", "VSS"]]
        );
        // the start-up pull-up in its own cell: VDD -> ms1_1 -> X, gates at VSS
        assert_eq!(
            string_nets(&p, "iref100n_start", "MS1", 2, 1),
            [["ms1_1", "VSS", "VDD", "VDD"], ["X", "VSS", "ms1_1", "VDD"]]
        );
    }
    // the same chain, from the topology, for every series device of the real spec
    let s = real_spec();
    let p = parse(&both(&s).0).unwrap();
    for a in ARRAYS {
        let cell = &a.cell(&s.name);
        for d in a.devices() {
            let sz = &s.sizing[d];
            let dev = circuit::device(d);
            for j in 1..=sz.m {
                let chain = string_nets(&p, cell, d, sz.s, j);
                assert_eq!(chain[0][2], dev.s, "{d}: stage 1 at the source");
                assert_eq!(chain[sz.s as usize - 1][0], dev.d, "{d}: the last stage at the drain");
                for w in chain.windows(2) {
                    assert_eq!(w[0][0], w[1][2], "{d}: each stage's drain is the next stage's source");
                }
            }
        }
    }
}

#[test]
fn series_parallel_device_shares_its_stage_nodes() {
    // a device with m = 2 strings of s = 3 units: both strings share the
    // stage nodes (the tiler and the netlist agree on this)
    let mut s = real_spec();
    let sz = s.sizing.get_mut("MN6a").unwrap();
    sz.m = 2;
    sz.s = 3;
    let (lvs, sim) = both(&s);
    same_circuit(&lvs, &sim).expect("same circuit");
    let bad = check_devices(&s, &lvs, Dialect::Lvs);
    assert!(bad.is_empty(), "{}", bad.join("\n"));
    let p = parse(&lvs).unwrap();
    let sc = &p["iref100n_sc"];
    assert_eq!(sc.insts["XMN6a_2_1"].nets[2], "mn6a_1");
    assert_eq!(sc.insts["XMN6a_2_2"].nets[2], "mn6a_1");
}

/// The line with parameter `key` multiplied by `f`.
fn scale_param(line: &str, key: &str, f: f64) -> String {
    let pre = format!("{key}=");
    let mut n = 0;
    let out: Vec<String> = line
        .split_whitespace()
        .map(|t| match t.strip_prefix(&pre) {
            Some(v) => {
                n += 1;
                format!("{pre}{}", v.parse::<f64>().unwrap() * f)
            }
            None => t.to_string(),
        })
        .collect();
    assert_eq!(n, 1, "{key} once in {line}");
    out.join(" ")
}

fn doctor(text: &str, inst: &str, f: impl Fn(&str) -> String) -> String {
    let mut hits = 0;
    let out: Vec<String> = text
        .lines()
        .map(|l| {
            if l.split_whitespace().next() == Some(inst) {
                hits += 1;
                f(l)
            } else {
                l.to_string()
            }
        })
        .collect();
    assert_eq!(hits, 1, "{inst} is on one line");
    out.join("\n") + "\n"
}

#[test]
fn a_changed_width_is_caught() {
    let s = real_spec();
    let (lvs, sim) = both(&s);
    let bad = doctor(&sim, "XMN4_1_1", |l| scale_param(l, "W", 1.005));
    assert!(bad != sim, "the text was changed");
    let d = same_circuit(&lvs, &bad).expect_err("a changed W must be caught");
    assert_eq!(d.len(), 1, "{d:?}");
    assert!(d[0].contains("XMN4_1_1") && d[0].contains("W"), "{d:?}");
    // either order of the two netlists
    assert!(same_circuit(&bad, &lvs).is_err());
    assert!(!check_devices(&s, &bad, Dialect::Ngspice).is_empty());
}

#[test]
fn a_changed_length_is_caught() {
    let s = real_spec();
    let (lvs, sim) = both(&s);
    let bad = doctor(&sim, "XMN3_1_1", |l| scale_param(l, "L", 0.995));
    let d = same_circuit(&lvs, &bad).expect_err("a changed L must be caught");
    assert!(d.iter().any(|x| x.contains("XMN3_1_1") && x.contains("L")), "{d:?}");
}

#[test]
fn a_swapped_net_is_caught() {
    let s = real_spec();
    let (lvs, sim) = both(&s);
    // drain and source of one unit of the PTAT device swapped
    let bad = doctor(&sim, "XMN4_1_1", |l| {
        let mut t: Vec<&str> = l.split_whitespace().collect();
        assert_eq!((t[1], t[3]), ("nb", "X5"), "MN4 from nb to X5");
        t.swap(1, 3);
        t.join(" ")
    });
    assert!(bad != sim, "the text was changed");
    let d = same_circuit(&lvs, &bad).expect_err("a swapped net must be caught");
    assert_eq!(d.len(), 1, "{d:?}");
    assert!(d[0].contains("XMN4_1_1") && d[0].contains("nets"), "{d:?}");
    assert!(same_circuit(&bad, &lvs).is_err());
    assert!(!check_devices(&s, &bad, Dialect::Ngspice).is_empty());
}

#[test]
fn a_missing_unit_or_subckt_is_caught() {
    let s = real_spec();
    let (lvs, sim) = both(&s);
    let no_unit: String = sim.lines().filter(|l| !l.starts_with("XMPB_1_1 ")).map(|l| format!("{l}\n")).collect();
    assert!(no_unit != sim, "XMPB_1_1 was removed");
    let d = same_circuit(&lvs, &no_unit).expect_err("a missing unit must be caught");
    assert!(d.iter().any(|x| x.contains("XMPB_1_1")), "{d:?}");
    assert!(check_devices(&s, &no_unit, Dialect::Ngspice).iter().any(|x| x.contains("MPB")));
    // a whole subcircuit dropped
    let start = sim.find(".subckt iref100n_sc").unwrap();
    let end = sim[start..].find(".ends iref100n_sc").unwrap() + start + ".ends iref100n_sc".len();
    let no_sc = format!("{}{}", &sim[..start], &sim[end..]);
    assert!(same_circuit(&lvs, &no_sc).is_err());
}

#[test]
fn a_garbled_netlist_is_refused() {
    let s = real_spec();
    let (lvs, sim) = both(&s);
    // an X line without its nets and model, an unclosed subckt, an empty text
    let cut = doctor(&sim, "XMN1_1_1", |_| "XMN1_1_1 W=2".to_string());
    assert!(same_circuit(&lvs, &cut).is_err());
    let open = sim.replacen(".ends iref100n_ptat", "", 1);
    assert!(same_circuit(&lvs, &open).is_err());
    assert!(same_circuit(&lvs, "").is_err());
    assert!(same_circuit("", &lvs).is_err());
    assert!(!check_devices(&s, "", Dialect::Lvs).is_empty());
}

#[test]
fn unit_list_names_every_unit_once() {
    let s = real_spec();
    let text = netlist::unit_list(&s, "# h");
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some("# h"));
    let rows: Vec<Vec<&str>> = lines.map(|l| l.split_whitespace().collect()).collect();
    assert_eq!(rows.len(), s.units.len());
    for r in rows {
        let u = &s.units[r[0]];
        let fl = match u.flavour {
            spec::Flavour::Nfet => "nfet",
            spec::Flavour::Pfet => "pfet",
        };
        assert_eq!(r[1], fl);
        assert_eq!(r[2].parse::<f64>().unwrap(), u.w_um);
        assert_eq!(r[3].parse::<f64>().unwrap(), u.l_um);
    }
}
