//! Rings and pins: the closed guard ring of a group, the tap strips between
//! its rows, the n-well of a PMOS group, and the group's pins and labels.
//! The ring's met1 is the rail; every other port leaves on met2 over the
//! ring's right side, where its pin and label sit.

use super::geom::{self, Layer, Rect};
use super::route::{Routed, PAD};
use crate::spec::Flavour;

/// Clearance between the routed array and the ring's inner edge.
pub const RING_GAP: i32 = 1000;
/// Width of the ring's tap, li1 and met1.
pub const RING_W: i32 = 600;
/// Contact squares (licon, mcon) and their pitch along the ring.
pub const CONTACT: i32 = 170;
pub const CONTACT_PITCH: i32 = 500;
/// Implant enclosure of the ring's tap; n-well enclosure of a PMOS ring.
pub const IMPLANT_ENC: i32 = 125;
pub const NWELL_ENC: i32 = 400;
/// Length of a port's met2 pin beyond the ring.
pub const PIN_LEN: i32 = 600;

/// Every coordinate is kept on sky130's 5 nm manufacturing grid.
pub const GRID: i32 = 5;

pub fn snap(v: i32) -> i32 {
    v.div_euclid(GRID) * GRID
}

#[derive(Debug, Clone)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i32,
    pub y: i32,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
    pub power: bool,
}

/// Contact squares along a ring side, kept clear of the corners.
fn contacts_along(side: Rect, layer: Layer, shapes: &mut Vec<(Layer, Rect)>) {
    let horizontal = side.w() >= side.h();
    let (a, b) = if horizontal { (side.x0, side.x1) } else { (side.y0, side.y1) };
    let (a, b) = (a + RING_W + CONTACT, b - RING_W - CONTACT);
    if b <= a {
        return;
    }
    let n = ((b - a) / CONTACT_PITCH) as i32 + 1;
    let span = (n - 1) * CONTACT_PITCH;
    let start = snap(a + (b - a - span) / 2);
    for i in 0..n {
        let p = start + i * CONTACT_PITCH;
        let r = if horizontal {
            Rect::centred(p, side.cy(), CONTACT, CONTACT)
        } else {
            Rect::centred(side.cx(), p, CONTACT, CONTACT)
        };
        shapes.push((layer, r));
    }
}

/// The four sides of the ring around `inner`: bottom, top, left, right.
pub fn ring_sides(inner: Rect) -> [Rect; 4] {
    let o = inner.grow(RING_W);
    [
        Rect::new(o.x0, o.y0, o.x1, inner.y0),
        Rect::new(o.x0, inner.y1, o.x1, o.y1),
        Rect::new(o.x0, o.y0, inner.x0, o.y1),
        Rect::new(inner.x1, o.y0, o.x1, o.y1),
    ]
}

/// The guard ring: p+ (psdm) tap for an NMOS group, n+ (nsdm) for a PMOS
/// group, with licon, li1, mcon and met1 all round.
pub fn draw_ring(inner: Rect, flavour: Flavour, shapes: &mut Vec<(Layer, Rect)>) {
    for side in ring_sides(inner) {
        draw_strip(side, flavour, shapes);
    }
}

/// One tap bar of the ring (or a strip between rows that joins its left side):
/// tap under its implant, licon, li1, mcon and met1.
pub fn draw_strip(bar: Rect, flavour: Flavour, shapes: &mut Vec<(Layer, Rect)>) {
    let implant = match flavour {
        Flavour::Nfet => geom::PSDM,
        Flavour::Pfet => geom::NSDM,
    };
    shapes.push((geom::TAP, bar));
    shapes.push((implant, bar.grow(IMPLANT_ENC)));
    shapes.push((geom::LI, bar));
    shapes.push((geom::MET1, bar));
    contacts_along(bar, geom::LICON, shapes);
    contacts_along(bar, geom::MCON, shapes);
}

/// The ring, the strips between rows, a PMOS group's n-well, and the pins:
/// the rail on the ring's four sides (labelled on the left one), every other
/// port on met2 beyond the right side.
pub fn enclose(
    routed: &Routed,
    flavour: Flavour,
    rail: &str,
    rows_right: i32,
    shapes: &mut Vec<(Layer, Rect)>,
) -> (Vec<Pin>, Vec<Label>) {
    let inner = routed.inner;
    draw_ring(inner, flavour, shapes);
    for &sy in &routed.strips {
        let strip = Rect::new(inner.x0 - RING_W / 2, sy - super::route::STRIP_H, rows_right, sy);
        draw_strip(strip, flavour, shapes);
    }
    let outer = inner.grow(RING_W);
    if flavour == Flavour::Pfet {
        shapes.push((geom::NWELL, outer.grow(NWELL_ENC)));
    }
    let mut labels = Vec::new();
    let mut pins = Vec::new();
    for side in ring_sides(inner) {
        pins.push(Pin { net: rail.to_string(), layer: geom::MET1, rect: side, power: true });
    }
    let left = ring_sides(inner)[2];
    shapes.push((geom::MET1_PIN, left));
    labels.push(Label { layer: geom::MET1_LABEL, text: rail.to_string(), x: left.cx(), y: left.cy() });
    for (net, ty) in &routed.exits {
        let r = Rect::new(outer.x1, ty - PAD / 2, outer.x1 + PIN_LEN, ty + PAD / 2);
        shapes.push((geom::MET2_PIN, r));
        labels.push(Label { layer: geom::MET2_LABEL, text: net.clone(), x: r.cx(), y: r.cy() });
        pins.push(Pin { net: net.clone(), layer: geom::MET2, rect: r, power: false });
    }
    (pins, labels)
}
