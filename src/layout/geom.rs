//! Rectangles in database units (1 nm) and the sky130 GDS layers used.

/// (layer, datatype) of sky130's GDS layer map.
pub type Layer = (i16, i16);

pub const NWELL: Layer = (64, 20);
pub const DIFF: Layer = (65, 20);
pub const TAP: Layer = (65, 44);
pub const POLY: Layer = (66, 20);
pub const LICON: Layer = (66, 44);
pub const LI: Layer = (67, 20);
pub const MCON: Layer = (67, 44);
pub const MET1: Layer = (68, 20);
pub const VIA1: Layer = (68, 44);
pub const MET2: Layer = (69, 20);
pub const VIA2: Layer = (69, 44);
pub const MET3: Layer = (70, 20);
pub const NSDM: Layer = (93, 44);
pub const PSDM: Layer = (94, 20);
pub const LI_LABEL: Layer = (67, 5);
pub const MET1_LABEL: Layer = (68, 5);
pub const MET1_PIN: Layer = (68, 16);
pub const MET2_LABEL: Layer = (69, 5);
pub const MET2_PIN: Layer = (69, 16);
pub const MET3_LABEL: Layer = (70, 5);
pub const MET3_PIN: Layer = (70, 16);
pub const BOUNDARY: Layer = (235, 4);

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(xa: i32, ya: i32, xb: i32, yb: i32) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A square or rectangle of size w x h centred on (x, y).
    pub fn centred(x: i32, y: i32, w: i32, h: i32) -> Rect {
        Rect::new(x - w / 2, y - h / 2, x - w / 2 + w, y - h / 2 + h)
    }
    pub fn w(&self) -> i32 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i32 {
        self.y1 - self.y0
    }
    pub fn cx(&self) -> i32 {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> i32 {
        (self.y0 + self.y1) / 2
    }
    pub fn shift(&self, dx: i32, dy: i32) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    pub fn grow(&self, d: i32) -> Rect {
        Rect { x0: self.x0 - d, y0: self.y0 - d, x1: self.x1 + d, y1: self.y1 + d }
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }
    /// Overlap with positive area.
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Overlap or a shared edge (conductors that touch are connected).
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
            && (self.overlaps(o) || (self.x0 < o.x1 && o.x0 < self.x1) || (self.y0 < o.y1 && o.y0 < self.y1))
    }
    pub fn intersect(&self, o: &Rect) -> Option<Rect> {
        let r = Rect { x0: self.x0.max(o.x0), y0: self.y0.max(o.y0), x1: self.x1.min(o.x1), y1: self.y1.min(o.y1) };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    /// self minus o, as up to four rectangles.
    pub fn minus(&self, o: &Rect) -> Vec<Rect> {
        let Some(i) = self.intersect(o) else { return vec![*self] };
        let mut v = Vec::new();
        if self.y0 < i.y0 {
            v.push(Rect { y1: i.y0, ..*self });
        }
        if i.y1 < self.y1 {
            v.push(Rect { y0: i.y1, ..*self });
        }
        if self.x0 < i.x0 {
            v.push(Rect { x0: self.x0, x1: i.x0, y0: i.y0, y1: i.y1 });
        }
        if i.x1 < self.x1 {
            v.push(Rect { x0: i.x1, x1: self.x1, y0: i.y0, y1: i.y1 });
        }
        v
    }
}

pub fn bbox<'a>(rs: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rs.into_iter().fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn minus_splits_a_diffusion_at_its_gate() {
        let diff = Rect::new(0, 0, 100, 20);
        let gate = Rect::new(40, -5, 60, 25);
        let mut p = diff.minus(&gate);
        p.sort();
        assert_eq!(p, vec![Rect::new(0, 0, 40, 20), Rect::new(60, 0, 100, 20)]);
    }
    #[test]
    fn touching_edges_connect_but_corners_do_not() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(a.touches(&Rect::new(10, 0, 20, 10)));
        assert!(!a.touches(&Rect::new(10, 10, 20, 20)));
        assert!(!a.touches(&Rect::new(11, 0, 20, 10)));
    }
}
