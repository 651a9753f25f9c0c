//! The LEF abstract of a tiled cell, written with lef21: pins on their own
//! metal, obstructions over every other metal shape, li1 obstructed whole.

use super::geom::{self, Layer, Rect};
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
        _ => None,
    }
}

pub fn library(cell: &CellLayout) -> LefLibrary {
    let mut m = LefMacro::new(cell.cell.clone());
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(um(0), um(0)));
    m.size = Some((um(cell.bbox.w()), um(cell.bbox.h())));
    m.foreign = Some(lef21::LefForeign { cell_name: cell.cell.clone(), pt: None, orient: None });
    // pins, in port order of appearance
    let mut by_net: BTreeMap<&str, Vec<&super::tiler::Pin>> = BTreeMap::new();
    for p in &cell.pins {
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
    // obstructions: li1 over the whole cell, every non-pin met1 and met2 shape
    let pin_rects: Vec<(Layer, Rect)> = cell.pins.iter().map(|p| (p.layer, p.rect)).collect();
    let mut obs: BTreeMap<&str, Vec<LefGeometry>> = BTreeMap::new();
    obs.entry("li1").or_default().push(rect(&cell.bbox));
    let mut metal: Vec<(Layer, Rect)> = cell.shapes.clone();
    for p in &cell.placed {
        for (l, r) in &cell.units[&p.unit].shapes {
            metal.push((*l, r.shift(p.x, p.y)));
        }
    }
    metal.sort();
    metal.dedup();
    for (l, r) in &metal {
        if *l != geom::MET1 && *l != geom::MET2 {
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

pub fn to_string(cell: &CellLayout) -> Result<String> {
    library(cell).to_string().map_err(|e| anyhow::anyhow!("writing LEF of {}: {e:?}", cell.cell))
}
