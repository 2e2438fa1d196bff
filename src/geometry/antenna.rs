//! Antenna figures of a cell's signal pins from its drawn shapes, as the router's antenna check
//! reads them from the LEF: the gate area a pin drives (poly over diffusion of the gates on its
//! net) and the diffusion area on its net (source/drain regions, or a diode, that hold one of
//! its contacts), both in nm^2.
use super::{CellLayout, Layer, Rect};
use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct PinAntenna {
    pub gate_nm2: i64,
    pub diff_nm2: i64,
}

/// The sorted, distinct x and y edges of some rectangles: the cells of a compressed grid.
fn edges(rects: &[Rect]) -> (Vec<i64>, Vec<i64>) {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    (xs, ys)
}

fn covered(rects: &[Rect], cell: &Rect) -> bool {
    rects.iter().any(|r| r.contains(cell))
}

/// Area of the union of rectangles (overlaps counted once).
pub fn union_area(rects: &[Rect]) -> i64 {
    let (xs, ys) = edges(rects);
    let mut a = 0;
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            if covered(rects, &cell) {
                a += cell.w() * cell.h();
            }
        }
    }
    a
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let (x0, y0, x1, y1) = (a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
}

/// Gate area of net: its poly where it crosses diffusion.
fn gate_area(c: &CellLayout, net: &str) -> i64 {
    let diff: Vec<Rect> = c.rects(Layer::Diff).map(|s| s.rect).collect();
    let gates: Vec<Rect> = c
        .rects(Layer::Poly)
        .filter(|s| s.net.as_deref() == Some(net))
        .flat_map(|p| diff.iter().filter_map(|d| overlap(&p.rect, d)).collect::<Vec<_>>())
        .collect();
    union_area(&gates)
}

/// Diffusion area of every net with a contact on it: diffusion less poly split into connected
/// regions, each region counted for the nets of the contacts that touch it.
fn diff_areas(c: &CellLayout) -> BTreeMap<String, i64> {
    let diff: Vec<Rect> = c.rects(Layer::Diff).map(|s| s.rect).collect();
    let poly: Vec<Rect> = c.rects(Layer::Poly).map(|s| s.rect).collect();
    let contacts: Vec<(&str, Rect)> =
        c.rects(Layer::Licon).filter_map(|s| s.net.as_deref().map(|n| (n, s.rect))).collect();
    let all: Vec<Rect> = diff.iter().chain(&poly).copied().chain(contacts.iter().map(|c| c.1)).collect();
    let (xs, ys) = edges(&all);
    let (nx, ny) = (xs.len().saturating_sub(1), ys.len().saturating_sub(1));
    let cell = |i: usize, j: usize| Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
    let sd: Vec<Vec<bool>> =
        (0..nx).map(|i| (0..ny).map(|j| covered(&diff, &cell(i, j)) && !covered(&poly, &cell(i, j))).collect()).collect();
    // connected regions (edge neighbours) of source/drain diffusion
    let mut region = vec![vec![usize::MAX; ny]; nx];
    let mut areas: Vec<i64> = Vec::new();
    for i0 in 0..nx {
        for j0 in 0..ny {
            if !sd[i0][j0] || region[i0][j0] != usize::MAX {
                continue;
            }
            let id = areas.len();
            areas.push(0);
            let mut stack = vec![(i0, j0)];
            region[i0][j0] = id;
            while let Some((i, j)) = stack.pop() {
                let r = cell(i, j);
                areas[id] += r.w() * r.h();
                let next = [(i.wrapping_sub(1), j), (i + 1, j), (i, j.wrapping_sub(1)), (i, j + 1)];
                for (a, b) in next {
                    if a < nx && b < ny && sd[a][b] && region[a][b] == usize::MAX {
                        region[a][b] = id;
                        stack.push((a, b));
                    }
                }
            }
        }
    }
    let mut by_net: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (net, r) in &contacts {
        for i in 0..nx {
            for j in 0..ny {
                if region[i][j] != usize::MAX && r.contains(&cell(i, j)) {
                    by_net.entry(net.to_string()).or_default().push(region[i][j]);
                }
            }
        }
    }
    by_net
        .into_iter()
        .map(|(net, mut ids)| {
            ids.sort();
            ids.dedup();
            (net, ids.iter().map(|&k| areas[k]).sum())
        })
        .collect()
}

/// The antenna figures of every input and output pin of the cell.
pub fn pin_antennas(c: &CellLayout) -> BTreeMap<String, PinAntenna> {
    let diff = diff_areas(c);
    c.pins
        .iter()
        .filter(|p| matches!(p.dir, crate::netlist::Dir::Input | crate::netlist::Dir::Output))
        .map(|p| (p.name.clone(), PinAntenna { gate_nm2: gate_area(c, &p.name), diff_nm2: diff.get(&p.name).copied().unwrap_or(0) }))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::{CellClass, Shape};

    fn shape(layer: Layer, r: (i64, i64, i64, i64), net: Option<&str>) -> Shape {
        Shape { layer, rect: Rect::new(r.0, r.1, r.2, r.3), net: net.map(|s| s.to_string()), ptype: false }
    }

    #[test]
    fn union_counts_overlaps_once() {
        assert_eq!(union_area(&[Rect::new(0, 0, 10, 10), Rect::new(5, 0, 15, 10)]), 150);
    }

    #[test]
    fn a_gate_between_two_contacted_regions() {
        // diffusion 0..100 x 0..50, gate A at 40..55, contacts Y left and VGND right
        let shapes = vec![
            shape(Layer::Diff, (0, 0, 100, 50), None),
            shape(Layer::Poly, (40, -20, 55, 70), Some("A")),
            shape(Layer::Poly, (30, 60, 70, 80), Some("A")),
            shape(Layer::Licon, (5, 10, 20, 25), Some("Y")),
            shape(Layer::Licon, (70, 10, 85, 25), Some("VGND")),
        ];
        let c = CellLayout { name: "t".into(), class: CellClass::Core, width: 100, height: 100, shapes, pins: vec![] };
        assert_eq!(gate_area(&c, "A"), 15 * 50);
        let d = diff_areas(&c);
        assert_eq!(d["Y"], 40 * 50);
        assert_eq!(d["VGND"], 45 * 50);
        assert!(!d.contains_key("A"));
    }
}
