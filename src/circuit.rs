//! The topology of the block: every device, its terminals and the arrays
//! (matched groups) that the tiler lays out as cells.
//!
//! Self-cascode beta multiplier after "A Compact Untrimmed 48ppm/°C All MOS
//! Current Reference Circuit" (Monga and Halonen), section II, Fig. 1:
//! branch A holds the NMOS diode MN3 (cascode MN1), branch B the PMOS diode
//! and the PTAT device MN4 over the triode composite MN5, branch C the bias
//! diode MN7 over the triode composite MN6. The PMOS mirror is a
//! low-voltage self-cascode stack (both gates at VP), the NMOS cascodes take
//! their gate from VG; no branch is spent on cascode bias.

use crate::spec::{self, Flavour, Spec};
use anyhow::Result;
use std::path::Path;

/// Terminals: drain, gate, source, bulk.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub d: &'static str,
    pub g: &'static str,
    pub s: &'static str,
    pub b: &'static str,
}

const fn dev(
    name: &'static str,
    d: &'static str,
    g: &'static str,
    s: &'static str,
    b: &'static str,
) -> Device {
    Device { name, d, g, s, b }
}

/// Every device of the block, in netlist order.
pub const DEVICES: &[Device] = &[
    // PMOS mirror, self-cascode stacks (NAME_pmir)
    dev("MPA", "pa", "VP", "VDD", "VDD"),
    dev("MPAC", "VN", "VP", "pa", "VDD"),
    dev("MPB", "pb", "VP", "VDD", "VDD"),
    dev("MPBC", "VP", "VP", "pb", "VDD"),
    dev("MPC", "pc", "VP", "VDD", "VDD"),
    dev("MPCC", "VG", "VP", "pc", "VDD"),
    // PTAT pair with cascodes, and the output mirror (NAME_ptat)
    dev("MN1", "VN", "VG", "na", "VSS"),
    dev("MN3", "na", "VN", "VSS", "VSS"),
    dev("MN2", "VP", "VG", "nb", "VSS"),
    dev("MN4", "nb", "VN", "X5", "VSS"),
    dev("MNOC", "IOUT", "VG", "no", "VSS"),
    dev("MNO", "no", "VN", "VSS", "VSS"),
    // self-cascode composites in triode and the bias device (NAME_sc)
    dev("MN5b", "X5", "VG", "m5", "VSS"),
    dev("MN5a", "m5", "VG", "VSS", "VSS"),
    dev("MN7", "VG", "VG", "x6", "VSS"),
    dev("MN6b", "x6", "VG", "m6", "VSS"),
    dev("MN6a", "m6", "VG", "VSS", "VSS"),
    // start-up (NAME_start): MS1 always on and weak, MS2 senses VN, MS3
    // pulls VP weakly (a limited kick: docs/iref100n-startup.md)
    dev("MS1", "X", "VSS", "VDD", "VDD"),
    dev("MS2", "X", "VN", "VSS", "VSS"),
    dev("MS3", "VP", "X", "VSS", "VSS"),
    // re-arm (docs/iref100n-repower.md): VN's gate charge outlasts a
    // power-down and keeps MS2 on, so M holds VDD less a PMOS diode's drop,
    // and when VDD falls MS6 raises G and MS8 empties VN. MS4 and MS6 sit in
    // M's own n-well, which VDD's fall leaves reverse-biased. MS7 takes its
    // gate from VP, which falls with VDD, so that it lets go of G at any dip
    // and not only below an NMOS threshold. MS9 releases G whenever the kick
    // fires, since VP is low then and MS7 holds G weakly.
    dev("MS4", "M", "M", "VDD", "M"),
    dev("MS5", "VSS", "M", "VSS", "VSS"),
    dev("MS6", "G", "VDD", "M", "M"),
    dev("MS7", "G", "VP", "VSS", "VSS"),
    dev("MS8", "VN", "G", "VSS", "VSS"),
    dev("MS9", "G", "X", "VSS", "VSS"),
];

/// The flavour a device's bulk implies: a PMOS sits in an n-well on VDD, or
/// on M (MS4, MS6); every other device is an NMOS.
pub fn flavour_of(d: &Device) -> Flavour {
    if d.b == "VDD" || d.b == "M" {
        Flavour::Pfet
    } else {
        Flavour::Nfet
    }
}

/// Names of all devices, in netlist order; a complete drawing lists exactly these.
pub fn device_names() -> impl Iterator<Item = &'static str> {
    DEVICES.iter().map(|d| d.name)
}

/// A matched group: units of one flavour in one guard ring, on one rail.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub flavour: Flavour,
    /// the rail its dummies and guard ring sit on
    pub rail: &'static str,
    pub ports: &'static [&'static str],
    pub devices: &'static [&'static str],
    /// most units in a row before the tiler starts another row
    pub max_cols: usize,
}

/// A cell of the block: one group, or groups stacked in one column (the
/// start-up's PMOS pull-up and its NMOS sense and kick).
#[derive(Debug, Clone, PartialEq)]
pub struct Array {
    /// the cell's name after the block's, NAME_part
    pub part: &'static str,
    pub ports: &'static [&'static str],
    pub groups: &'static [Group],
    /// drawn compact (layout::compact) rather than tiled, joined inside on
    /// these input and output nets
    pub compact: Option<[&'static str; 2]>,
}

impl Array {
    /// The cell's name in the block `block` (the spec's name).
    pub fn cell(&self, block: &str) -> String {
        format!("{block}_{}", self.part)
    }

    pub fn devices(&self) -> impl Iterator<Item = &'static str> + '_ {
        self.groups.iter().flat_map(|g| g.devices.iter().copied())
    }
}

pub const ARRAYS: &[Array] = &[
    Array {
        part: "pmir",
        ports: &["VDD", "VP", "VN", "VG"],
        groups: &[Group {
            flavour: Flavour::Pfet,
            rail: "VDD",
            ports: &["VDD", "VP", "VN", "VG"],
            devices: &["MPA", "MPAC", "MPB", "MPBC", "MPC", "MPCC"],
            max_cols: 8,
        }],
        compact: None,
    },
    Array {
        part: "ptat",
        ports: &["VSS", "VN", "VG", "VP", "X5", "IOUT"],
        groups: &[Group {
            flavour: Flavour::Nfet,
            rail: "VSS",
            ports: &["VSS", "VN", "VG", "VP", "X5", "IOUT"],
            devices: &["MN1", "MN3", "MN2", "MN4", "MNOC", "MNO"],
            max_cols: 8,
        }],
        compact: None,
    },
    Array {
        part: "sc",
        ports: &["VSS", "VG", "X5"],
        groups: &[Group {
            flavour: Flavour::Nfet,
            rail: "VSS",
            ports: &["VSS", "VG", "X5"],
            devices: &["MN5b", "MN5a", "MN7", "MN6b", "MN6a"],
            max_cols: 8,
        }],
        compact: None,
    },
    // MS1's gate is VSS inside a VDD ring, MS4 and MS6 sit in a ring of
    // their own on M, and nets shared by groups (VDD, VSS, X, M, G) leave the
    // cell as ports that the top cell's channel joins
    Array {
        part: "start",
        ports: &["VDD", "VSS", "X", "VN", "VP", "M", "G"],
        groups: &[
            Group { flavour: Flavour::Pfet, rail: "VDD", ports: &["VDD", "X", "VSS"], devices: &["MS1"], max_cols: 4 },
            Group { flavour: Flavour::Pfet, rail: "M", ports: &["M", "G", "VDD"], devices: &["MS4", "MS6"], max_cols: 4 },
            Group {
                flavour: Flavour::Nfet,
                rail: "VSS",
                ports: &["VSS", "X", "VN", "VP", "M", "G"],
                devices: &["MS2", "MS3", "MS5", "MS7", "MS8", "MS9"],
                max_cols: 8,
                },
        ],
        compact: None,
    },
];

/// The block's own ports, and its supply nets among them.
pub const PORTS: &[&str] = &["VDD", "VSS", "IOUT"];
pub const RAILS: &[&str] = &["VDD", "VSS"];

/// The top cell's column, from the top (the VDD side) down, as the arrays' parts.
pub const COLUMN: &[&str] = &["pmir", "start", "ptat", "sc"];

/// The array of a part.
pub fn array(part: &str) -> &'static Array {
    ARRAYS.iter().find(|a| a.part == part).expect("an array of the topology")
}

pub fn device(name: &str) -> &'static Device {
    DEVICES.iter().find(|d| d.name == name).expect("device of the topology")
}

/// One unit transistor instance of a device.
#[derive(Debug, Clone, PartialEq)]
pub struct UnitInst {
    /// instance name without the leading X, e.g. MN5a_2_1 (stage 2, string 1)
    pub name: String,
    pub device: &'static str,
    pub unit: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
}

/// Internal net between series stage k and k+1 of a device (k from 1).
pub fn stage_net(dev: &str, k: u32) -> String {
    format!("{}_{}", dev.to_ascii_lowercase(), k)
}

/// Expands a device into its units: stage 1 sits at the source, stage s at
/// the drain; the m strings share their stage nodes.
pub fn units_of(spec: &Spec, name: &str) -> Vec<UnitInst> {
    expand(spec, device(name))
}

/// A device of any topology as its units, named and joined as `units_of` does.
pub fn expand(spec: &Spec, d: &'static Device) -> Vec<UnitInst> {
    let name = d.name;
    let sz = &spec.sizing[name];
    let mut out = Vec::new();
    for k in 1..=sz.s {
        let src = if k == 1 { d.s.to_string() } else { stage_net(name, k - 1) };
        let drn = if k == sz.s { d.d.to_string() } else { stage_net(name, k) };
        for j in 1..=sz.m {
            out.push(UnitInst {
                name: format!("{name}_{k}_{j}"),
                device: d.name,
                unit: sz.unit.clone(),
                d: drn.clone(),
                g: d.g.to_string(),
                s: src.clone(),
                b: d.b.to_string(),
            });
        }
    }
    out
}

impl Spec {
    /// I_B/I_A, the PMOS mirror ratio of branch B to branch A.
    pub fn mirror_ratio(&self) -> f64 {
        self.aspect("MPB") / self.aspect("MPA")
    }

    /// The PTAT pair's current-density ratio K = (S4/I_B)/(S3/I_A) (Monga and Halonen, section II: V_X5 = n U_T ln K in weak inversion).
    pub fn density_ratio(&self) -> f64 {
        self.aspect("MN4") / self.aspect("MN3") / self.mirror_ratio()
    }
}

/// The devices the solver draws (`ditsize solve`, `ditsize centre`): the PTAT
/// pair, the output mirror and the bias device. A spec with a `[solver]`
/// table leaves them to it.
pub const SOLVER_DEVICES: [&str; 4] = ["MN3", "MN4", "MNO", "MN7"];

/// Checks a spec that the solver completes: every device the solver does not
/// draw is drawn by `[fixed]` (and none that it does), each on a unit of its
/// flavour, the PMOS mirror tops ratioed like the bottoms, and MN7's unit at
/// another length than the triode composites' (design-review R1).
pub fn check_spec(spec: &Spec) -> Result<()> {
    let sv = spec.solver.as_ref().ok_or_else(|| spec.err_at("solver", "missing: the spec names what the solver draws in [solver]"))?;
    for dev in device_names() {
        let solved = SOLVER_DEVICES.contains(&dev);
        match (spec.sizing.contains_key(dev), solved) {
            (true, true) => return Err(spec.err_at_device(dev, "drawn by the solver (build/NAME/sizing.toml); the spec may not draw it")),
            (false, false) => return Err(spec.err_at(&format!("fixed.{dev}"), "missing: every device the solver does not draw needs a size in [fixed]")),
            _ => {}
        }
    }
    for k in spec.sizing.keys() {
        if !device_names().any(|d| d == k.as_str()) {
            return Err(spec.err_at_device(k, "no such device in the block"));
        }
    }
    mirror_and_flavours(spec)?;
    for (u, key) in [(&sv.pair, "solver.pair"), (&sv.bias, "solver.bias")] {
        if spec.units[u].flavour != Flavour::Nfet {
            return Err(spec.err_at(key, format!("unit `{u}` is a {}, the device is an nfet", spec.units[u].flavour)));
        }
    }
    let l7 = spec.units[&sv.bias].l_um;
    for tri in ["MN5a", "MN5b", "MN6a", "MN6b"] {
        if (l7 - spec.units[&spec.sizing[tri].unit].l_um).abs() < 1e-9 {
            return Err(spec.err_at(
                "solver.bias",
                format!("its unit length {l7} um equals {tri}'s; MN7 must be drawn at another unit length than MN5/MN6 (design-review R1: no TC null without a threshold offset)"),
            ));
        }
    }
    Ok(())
}

/// The PMOS mirror tops ratioed like the bottoms, and each drawn device's unit of its flavour.
fn mirror_and_flavours(spec: &Spec) -> Result<()> {
    // the self-cascode tops must mirror branch B in the ratio of the bottoms,
    // else the branch-current ratio is not one number
    let (bot, top) = (spec.mirror_ratio(), spec.aspect("MPBC") / spec.aspect("MPAC"));
    if (top / bot - 1.0).abs() > 1e-9 {
        return Err(spec.err_at_device(
            "MPBC",
            format!("S_MPBC/S_MPAC = {top:.4} differs from S_MPB/S_MPA = {bot:.4}; the PMOS mirror ratio must be one number"),
        ));
    }
    // each device's unit has the device's flavour
    for d in DEVICES {
        let Some(z) = spec.sizing.get(d.name) else { continue };
        let u = &spec.units[&z.unit];
        let want = flavour_of(d);
        if u.flavour != want {
            return Err(spec.err_at_device(d.name, format!("unit `{}` is a {}, the device is a {}", u.name, u.flavour, want)));
        }
    }
    Ok(())
}

/// Checks a complete drawing (a spec with a sizing over it, or a file that
/// draws every device in `[sizing]`) against the topology, refusing at the
/// key and line of the file that drew the device (`Spec::err_at_device`):
/// every device sized and no other; the PMOS mirror tops ratioed like the
/// bottoms; the current-density ratio equal to `ptat_ratio`; each device's
/// unit of the device's flavour; MN7 at another unit length than MN5/MN6
/// (design-review R1).
pub fn check(spec: &Spec) -> Result<()> {
    // the topology's devices must all be sized, and nothing else
    for dev in device_names() {
        if !spec.sizing.contains_key(dev) {
            return Err(spec.err_at(&format!("sizing.{dev}"), "missing: every device of the block needs a size"));
        }
    }
    for k in spec.sizing.keys() {
        if !device_names().any(|d| d == k.as_str()) {
            return Err(spec.err_at_device(k, "no such device in the block"));
        }
    }
    mirror_and_flavours(spec)?;
    let bot = spec.mirror_ratio();
    // the current-density ratio of the sizing must be the ratio the spec asks for
    let (ratio, want) = (spec.density_ratio(), spec.ptat());
    if (ratio / want - 1.0).abs() > 1e-9 {
        return Err(spec.err_at(
            "ptat_ratio",
            format!(
                "the sizing gives (S4/S3) / (S_MPB/S_MPA) = {ratio:.4}, not {want} \
                 (S4/S3 = {:.4}, mirror ratio {bot:.4})",
                spec.aspect("MN4") / spec.aspect("MN3")
            ),
        ));
    }
    // design-review R1: with MN7 drawn from the same unit length as MN5/MN6
    // the loop has no threshold offset and Iref ∝ I_SQ(T) cannot be nulled
    let l_of = |dev: &str| spec.units[&spec.sizing[dev].unit].l_um;
    for tri in ["MN5a", "MN5b", "MN6a", "MN6b"] {
        if (l_of("MN7") - l_of(tri)).abs() < 1e-9 {
            return Err(spec.err_at_device(
                "MN7",
                format!(
                    "its unit length {} um equals {tri}'s; MN7 must be drawn at another unit length \
                     than MN5/MN6 (design-review R1: no TC null without a threshold offset)",
                    l_of("MN7")
                ),
            ));
        }
    }
    Ok(())
}

/// A spec with `[solver]` is checked as a spec the solver completes
/// (`check_spec`), any other as a complete drawing (`check`).
pub fn check_file(spec: &Spec) -> Result<()> {
    if spec.delay.is_some() {
        return crate::delay::topology::check_file(spec);
    }
    if spec.solver.is_some() {
        check_spec(spec)
    } else {
        check(spec)
    }
}

/// Parses a spec file's text and checks it against the topology.
pub fn parse_checked(file: &str, src: &str) -> Result<Spec> {
    let s = spec::parse(file, src)?;
    check_file(&s)?;
    Ok(s)
}

/// Reads a spec file, parses it and checks it against the topology: the
/// loader of every stage.
pub fn load_checked(path: &Path) -> Result<Spec> {
    let s = spec::load(path)?;
    check_file(&s)?;
    Ok(s)
}
