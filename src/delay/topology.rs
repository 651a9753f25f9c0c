//! The delay stage's devices and cells, and the checks of a spec against them.
//!
//! delay_bias takes the bias current out of IBIAS, a PMOS diode (MB1), since
//! iref100n's IOUT sinks its current (design review D1). MB2 mirrors it into
//! the NMOS diode MB3 (VBN), MB4 back into the PMOS diode MB5 (VBP). MDN and
//! MDP hold VBN and VBP against the charge the stages' starving devices
//! couple into them at every edge. A stage
//! is an inverter (MIP, MIN) starved by MSP and MSN, which mirror MB5 and MB3
//! N:1, and loaded on OUT by MCN (gate on OUT, the rest on VSS) and MCP
//! (the rest on VDD).

use crate::circuit::{Array, Device, Group};
use crate::spec::{Flavour, Spec};
use anyhow::Result;

const fn dev(name: &'static str, d: &'static str, g: &'static str, s: &'static str, b: &'static str) -> Device {
    Device { name, d, g, s, b }
}

pub const BIAS: &[Device] = &[
    dev("MB1", "IBIAS", "IBIAS", "VDD", "VDD"),
    dev("MB2", "VBN", "IBIAS", "VDD", "VDD"),
    dev("MB3", "VBN", "VBN", "VSS", "VSS"),
    dev("MB4", "VBP", "VBN", "VSS", "VSS"),
    dev("MB5", "VBP", "VBP", "VDD", "VDD"),
    dev("MDN", "VSS", "VBN", "VSS", "VSS"),
    dev("MDP", "VDD", "VBP", "VDD", "VDD"),
];

pub const STAGE: &[Device] = &[
    dev("MSP", "sp", "VBP", "VDD", "VDD"),
    dev("MIP", "OUT", "IN", "sp", "VDD"),
    dev("MIN", "OUT", "IN", "sn", "VSS"),
    dev("MSN", "sn", "VBN", "VSS", "VSS"),
    dev("MCN", "VSS", "OUT", "VSS", "VSS"),
    dev("MCP", "VDD", "OUT", "VDD", "VDD"),
];

pub const BIAS_PORTS: &[&str] = &["IBIAS", "VBN", "VBP", "VDD", "VSS"];
pub const STAGE_PORTS: &[&str] = &["IN", "OUT", "VBN", "VBP", "VDD", "VSS"];

/// The devices `ditsize solve` draws: the starving pair and the load.
pub const SOLVED: [&str; 4] = ["MSN", "MSP", "MCN", "MCP"];

/// The diode each starving device mirrors.
pub const MIRRORS: [(&str, &str); 2] = [("MSN", "MB3"), ("MSP", "MB5")];

/// The bias cell's name: the stage's name with `_stage` replaced by `_bias`
/// (delay_stage gives delay_bias), or NAME_bias.
pub fn bias_cell(name: &str) -> String {
    match name.strip_suffix("_stage") {
        Some(stem) => format!("{stem}_bias"),
        None => format!("{name}_bias"),
    }
}

pub fn devices() -> impl Iterator<Item = &'static Device> {
    BIAS.iter().chain(STAGE.iter())
}

pub fn device(name: &str) -> &'static Device {
    devices().find(|d| d.name == name).expect("a device of the delay stage")
}

/// A PMOS sits on VDD; every other device is an NMOS.
pub fn flavour_of(d: &Device) -> Flavour {
    if d.b == "VDD" {
        Flavour::Pfet
    } else {
        Flavour::Nfet
    }
}

fn flavours_and_strings(spec: &Spec) -> Result<()> {
    for d in devices() {
        let Some(z) = spec.sizing.get(d.name) else { continue };
        let u = &spec.units[&z.unit];
        let want = flavour_of(d);
        if u.flavour != want {
            return Err(spec.err_at_device(d.name, format!("unit `{}` is a {}, the device is a {}", u.name, u.flavour, want)));
        }
        if z.s != 1 {
            return Err(spec.err_at_device(d.name, "the delay stage draws no series strings; give s = 1"));
        }
    }
    for k in spec.sizing.keys() {
        if !devices().any(|d| d.name == k.as_str()) {
            return Err(spec.err_at_device(k, "no such device in the delay stage"));
        }
    }
    Ok(())
}

/// Checks a delay spec that the solver completes: [fixed] draws every device
/// but the starving pair and the load, each on a unit of its flavour; the
/// bias mirrors are drawn from one unit a flavour; the load units have their
/// flavours; N is at least 8 (design review R11).
pub fn check_spec(spec: &Spec) -> Result<()> {
    let dl = spec.delay.as_ref().ok_or_else(|| spec.err_at("delay", "missing: a delay stage needs its [delay] table"))?;
    for d in devices() {
        match (spec.sizing.contains_key(d.name), SOLVED.contains(&d.name)) {
            (true, true) => return Err(spec.err_at_device(d.name, "drawn by the solver (build/NAME/sizing.toml); the spec may not draw it")),
            (false, false) => return Err(spec.err_at(&format!("fixed.{}", d.name), "missing: every device the solver does not draw needs a size in [fixed]")),
            _ => {}
        }
    }
    flavours_and_strings(spec)?;
    for (a, b) in [("MB1", "MB2"), ("MB1", "MB5"), ("MB3", "MB4")] {
        if spec.sizing[a].unit != spec.sizing[b].unit {
            return Err(spec.err_at_device(b, format!("unit `{}` differs from {a}'s `{}`; a mirror is drawn from one unit", spec.sizing[b].unit, spec.sizing[a].unit)));
        }
    }
    for (u, key, want) in [(&dl.load_n, "delay.load_n", Flavour::Nfet), (&dl.load_p, "delay.load_p", Flavour::Pfet)] {
        if spec.units[u].flavour != want {
            return Err(spec.err_at(key, format!("unit `{u}` is a {}, the load is a {want}", spec.units[u].flavour)));
        }
    }
    if dl.stage_min < 8 {
        return Err(spec.err_at(
            "delay.stage_min",
            format!("{} is below 8: at 1:1 each fF of wiring adds about 11 ns to a 50 ns stage (design review R11); give at least 8", dl.stage_min),
        ));
    }
    Ok(())
}

/// N of a complete drawing: MSN's units over MB3's.
pub fn ratio(spec: &Spec) -> f64 {
    spec.sizing["MSN"].m as f64 / spec.sizing["MB3"].m as f64
}

/// Checks a complete drawing: every device drawn, the starving devices on
/// their diodes' units and mirroring both in one ratio N of at least the
/// spec's least, the load on the spec's load units.
pub fn check(spec: &Spec) -> Result<()> {
    check_spec_fixed(spec)?;
    for d in devices() {
        if !spec.sizing.contains_key(d.name) {
            return Err(spec.err_at(&format!("sizing.{}", d.name), "missing: every device of the delay stage needs a size"));
        }
    }
    flavours_and_strings(spec)?;
    let dl = spec.delay.as_ref().expect("checked");
    for (st, diode) in MIRRORS {
        if spec.sizing[st].unit != spec.sizing[diode].unit {
            return Err(spec.err_at_device(st, format!("unit `{}` differs from {diode}'s `{}`; the starving device mirrors it", spec.sizing[st].unit, spec.sizing[diode].unit)));
        }
    }
    let (n, p) = (ratio(spec), spec.sizing["MSP"].m as f64 / spec.sizing["MB5"].m as f64);
    if (n - p).abs() > 1e-9 {
        return Err(spec.err_at_device("MSP", format!("mirrors MB5 {p}:1 and MSN mirrors MB3 {n}:1; both starve in one ratio N")));
    }
    if n < dl.stage_min as f64 {
        return Err(spec.err_at_device("MSN", format!("N = {n} is below the spec's stage_min = {}", dl.stage_min)));
    }
    for (d, u) in [("MCN", &dl.load_n), ("MCP", &dl.load_p)] {
        if &spec.sizing[d].unit != u {
            return Err(spec.err_at_device(d, format!("unit `{}` is not the spec's load unit `{u}`", spec.sizing[d].unit)));
        }
    }
    Ok(())
}

/// The part of `check_spec` that holds for a complete drawing as well.
fn check_spec_fixed(spec: &Spec) -> Result<()> {
    let mut bare = spec.clone();
    bare.sizing.retain(|k, _| !SOLVED.contains(&k.as_str()));
    check_spec(&bare)
}

/// A delay spec whose solver's devices are drawn is checked as a complete
/// drawing, any other as a spec the solver completes.
pub fn check_file(spec: &Spec) -> Result<()> {
    let drawn_in = |table: &str| SOLVED.iter().any(|d| spec.table_of.get(*d).map(String::as_str) == Some(table));
    if !drawn_in("fixed") && (drawn_in("sizing") || SOLVED.iter().any(|d| spec.sizing.contains_key(*d))) {
        check(spec)
    } else {
        check_spec(spec)
    }
}

// LAYOUT

/// A top cell of the delay block and its arrays, from the top down.
#[derive(Debug, Clone)]
pub struct Top {
    pub cell: String,
    pub ports: &'static [&'static str],
    /// the channel's trunks from the column outwards
    pub trunks: &'static [&'static str],
    pub column: &'static [Array],
}

pub const RAILS: &[&str] = &["VDD", "VSS"];

/// OUT's trunk between the rails' and away from IN's, whose swing it would
/// otherwise couple into the node twice over
pub const STAGE_TRUNKS: &[&str] = &["IN", "VSS", "OUT", "VDD", "VBN", "VBP"];

/// The starving PMOS and NMOS, then the inverter with its load at the
/// bottom, where the pins are, so that the trunks of OUT and IN stay short.
/// The inverter and the load match nothing and are drawn compact
/// (layout::compact), OUT on met1 within each ring.
pub const STAGE_ARRAYS: &[Array] = &[
    Array {
        part: "sp",
        ports: &["VDD", "VBP", "sp"],
        groups: &[Group { flavour: Flavour::Pfet, rail: "VDD", ports: &["VDD", "VBP", "sp"], devices: &["MSP"], max_cols: 10 }],
        compact: None,
    },
    Array {
        part: "sn",
        ports: &["VSS", "VBN", "sn"],
        groups: &[Group { flavour: Flavour::Nfet, rail: "VSS", ports: &["VSS", "VBN", "sn"], devices: &["MSN"], max_cols: 10 }],
        compact: None,
    },
    Array {
        part: "inv",
        ports: &["VDD", "VSS", "IN", "OUT", "sp", "sn"],
        groups: &[
            Group { flavour: Flavour::Pfet, rail: "VDD", ports: &["VDD", "IN", "OUT", "sp"], devices: &["MIP", "MCP"], max_cols: 16 },
            Group { flavour: Flavour::Nfet, rail: "VSS", ports: &["VSS", "IN", "OUT", "sn"], devices: &["MIN", "MCN"], max_cols: 16 },
        ],
        compact: Some(["IN", "OUT"]),
    },
];

/// The bias mirrors with their decoupling, one array a flavour.
pub const BIAS_ARRAYS: &[Array] = &[
    Array {
        part: "p",
        ports: &["VDD", "IBIAS", "VBN", "VBP"],
        groups: &[Group {
            flavour: Flavour::Pfet,
            rail: "VDD",
            ports: &["VDD", "IBIAS", "VBN", "VBP"],
            devices: &["MB1", "MB2", "MB5", "MDP"],
            max_cols: 8,
        }],
        compact: None,
    },
    Array {
        part: "n",
        ports: &["VSS", "VBN", "VBP"],
        groups: &[Group {
            flavour: Flavour::Nfet,
            rail: "VSS",
            ports: &["VSS", "VBN", "VBP"],
            devices: &["MB3", "MB4", "MDN"],
            max_cols: 12,
        }],
        compact: None,
    },
];

/// The block's two top cells: the stage under the spec's name, and its bias cell.
pub fn tops(name: &str) -> [Top; 2] {
    [
        Top { cell: name.to_string(), ports: STAGE_PORTS, trunks: STAGE_TRUNKS, column: STAGE_ARRAYS },
        Top { cell: bias_cell(name), ports: BIAS_PORTS, trunks: BIAS_PORTS, column: BIAS_ARRAYS },
    ]
}
