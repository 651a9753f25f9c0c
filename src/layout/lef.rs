//! The LEF abstract of a cell, written with lef21: pins on their own metal,
//! obstructions over every other met1..met3 shape, li1 obstructed whole;
//! and the pins of a built cell read back for the assembly.

use super::assembly::CellView;
use super::geom::{self, Layer, Rect};
use super::ring::Pin;
use super::tiler::CellLayout;
use anyhow::Result;
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use std::collections::BTreeMap;

fn um(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer_name(l: Layer) -> Option<&'static str> {
    match l {
        geom::LI => Some("li1"),
        geom::MET1 => Some("met1"),
        geom::MET2 => Some("met2"),
        geom::MET3 => Some("met3"),
        _ => None,
    }
}

fn layer_of(name: &str) -> Option<Layer> {
    match name {
        "li1" => Some(geom::LI),
        "met1" => Some(geom::MET1),
        "met2" => Some(geom::MET2),
        "met3" => Some(geom::MET3),
        _ => None,
    }
}

/// The abstract of a cell whose lower left corner is (0, 0): `metal` holds
/// every drawn shape, of which met1..met3 that are no pin go under OBS.
pub fn abstract_of(name: &str, bbox: &Rect, pins: &[Pin], metal: Vec<(Layer, Rect)>) -> LefLibrary {
    let mut m = LefMacro::new(name.to_string());
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(um(0), um(0)));
    m.size = Some((um(bbox.w()), um(bbox.h())));
    m.foreign = Some(lef21::LefForeign { cell_name: name.to_string(), pt: None, orient: None });
    let mut by_net: BTreeMap<&str, Vec<&Pin>> = BTreeMap::new();
    for p in pins {
        by_net.entry(p.net.as_str()).or_default().push(p);
    }
    for (net, ps) in &by_net {
        let mut layers: BTreeMap<&str, Vec<LefGeometry>> = BTreeMap::new();
        for p in ps {
            layers.entry(layer_name(p.layer).expect("pin metal")).or_default().push(rect(&p.rect));
        }
        let power = ps.iter().any(|p| p.power);
        let use_ = if !power {
            LefPinUse::Signal
        } else if *net == "VSS" {
            LefPinUse::Ground
        } else {
            LefPinUse::Power
        };
        m.pins.push(LefPin {
            name: net.to_string(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers: layers
                    .into_iter()
                    .map(|(l, g)| LefLayerGeometries { layer_name: l.to_string(), geometries: g, ..Default::default() })
                    .collect(),
            }],
            ..Default::default()
        });
    }
    // obstructions: li1 over the whole cell, every other metal shape
    let pin_rects: Vec<(Layer, Rect)> = pins.iter().map(|p| (p.layer, p.rect)).collect();
    let mut obs: BTreeMap<&str, Vec<LefGeometry>> = BTreeMap::new();
    obs.entry("li1").or_default().push(rect(bbox));
    let mut metal = metal;
    metal.sort();
    metal.dedup();
    for (l, r) in &metal {
        if ![geom::MET1, geom::MET2, geom::MET3].contains(l) {
            continue;
        }
        if pin_rects.contains(&(*l, *r)) {
            continue;
        }
        obs.entry(layer_name(*l).expect("metal")).or_default().push(rect(r));
    }
    m.obs = obs
        .into_iter()
        .map(|(l, g)| LefLayerGeometries { layer_name: l.to_string(), geometries: g, ..Default::default() })
        .collect();
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(m);
    lib
}

/// The abstract of a tiled cell.
pub fn library(cell: &CellLayout) -> LefLibrary {
    let mut metal: Vec<(Layer, Rect)> = cell.shapes.clone();
    for p in &cell.placed {
        for (l, r) in &cell.units[&p.unit].shapes {
            metal.push((*l, r.shift(p.x, p.y)));
        }
    }
    abstract_of(&cell.cell, &cell.bbox, &cell.pins, metal)
}

pub fn to_string(cell: &CellLayout) -> Result<String> {
    write(&library(cell), &cell.cell)
}

pub fn write(lib: &LefLibrary, name: &str) -> Result<String> {
    lib.to_string().map_err(|e| anyhow::anyhow!("writing LEF of {name}: {e:?}"))
}

/// A LEF number in um as nm; refuses more than three decimals.
fn nm(tok: &str) -> Result<i32> {
    let (neg, t) = match tok.strip_prefix('-') {
        Some(t) => (true, t),
        None => (false, tok),
    };
    let (int, frac) = t.split_once('.').unwrap_or((t, ""));
    let ok = |d: &str| d.chars().all(|c| c.is_ascii_digit());
    if int.is_empty() || !ok(int) || !ok(frac) || frac.len() > 3 {
        anyhow::bail!("`{tok}` is no length in um on the 1 nm grid");
    }
    let v: i64 = format!("{int}{frac:0<3}").parse()?;
    let v = if neg { -v } else { v };
    i32::try_from(v).map_err(|_| anyhow::anyhow!("`{tok}` um is out of range"))
}

/// Size and pins of a built cell from its LEF text (as lef.rs writes it):
/// every pin rectangle on li1..met3, power pins marked. The origin must be
/// (0, 0); an unknown statement inside a pin, a short RECT or a missing
/// SIZE fails.
pub fn read_view(text: &str, cell: &str) -> Result<CellView> {
    let lines: Vec<(usize, Vec<&str>)> = text
        .lines()
        .enumerate()
        .map(|(i, l)| (i + 1, l.split('#').next().unwrap_or("").split_whitespace().filter(|t| *t != ";").collect::<Vec<_>>()))
        .filter(|(_, t)| !t.is_empty())
        .collect();
    let at = |n: usize, what: &str| anyhow::anyhow!("{cell}: LEF line {n}: {what}");
    let start = lines
        .iter()
        .position(|(_, t)| t[0] == "MACRO" && t.get(1) == Some(&cell))
        .ok_or_else(|| anyhow::anyhow!("{cell}: no macro {cell} in its LEF"))?;
    let mut size = None;
    let mut pins = Vec::new();
    let mut pin: Option<(String, bool)> = None;
    let mut layer: Option<Layer> = None;
    let mut in_obs = false;
    let mut closed = false;
    for (n, t) in &lines[start + 1..] {
        let n = *n;
        match (t[0], &pin, in_obs) {
            ("END", None, false) if t.get(1) == Some(&cell) => {
                closed = true;
                break;
            }
            ("END", Some((name, _)), _) if t.get(1) == Some(&name.as_str()) => pin = None,
            ("END", None, true) if t.len() == 1 => in_obs = false,
            (_, None, true) => {}
            ("SIZE", None, false) => {
                if t.len() != 4 || t[2] != "BY" {
                    return Err(at(n, "SIZE is not `SIZE w BY h`"));
                }
                size = Some((nm(t[1])?, nm(t[3])?));
            }
            ("ORIGIN", None, false) => {
                if t.len() != 3 || nm(t[1])? != 0 || nm(t[2])? != 0 {
                    return Err(at(n, "the origin is not (0, 0)"));
                }
            }
            ("CLASS" | "FOREIGN", None, false) => {}
            ("OBS", None, false) => in_obs = true,
            ("PIN", None, false) if t.len() == 2 => pin = Some((t[1].to_string(), false)),
            ("DIRECTION" | "PORT" | "END", Some(_), _) => {}
            ("USE", Some((name, _)), _) => {
                let power = matches!(t.get(1), Some(&"POWER") | Some(&"GROUND"));
                pin = Some((name.clone(), power));
            }
            ("LAYER", Some(_), _) => {
                layer = Some(t.get(1).and_then(|l| layer_of(l)).ok_or_else(|| at(n, "a pin on a layer that is not read"))?);
            }
            ("RECT", Some((name, power)), _) => {
                if t.len() != 5 {
                    return Err(at(n, "RECT needs four numbers"));
                }
                let layer = layer.ok_or_else(|| at(n, "RECT before LAYER"))?;
                let r = Rect::new(nm(t[1])?, nm(t[2])?, nm(t[3])?, nm(t[4])?);
                pins.push(Pin { net: name.clone(), layer, rect: r, power: *power });
            }
            _ => return Err(at(n, &format!("`{}` is not read here", t.join(" ")))),
        }
    }
    if !closed {
        anyhow::bail!("{cell}: the LEF's macro {cell} has no END");
    }
    let (w, h) = size.ok_or_else(|| anyhow::anyhow!("{cell}: the LEF has no SIZE"))?;
    if pins.is_empty() {
        anyhow::bail!("{cell}: the LEF has no pin");
    }
    Ok(CellView { cell: cell.to_string(), w, h, pins })
}
