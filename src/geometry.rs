//! Turns a solved (or greedy) model into drawn rectangles on the kit's layers,
//! on top of the template's background: rails, wells, implants, markers.
use crate::model::{GeometryVars, LiRole, Part, Topology};
use crate::netlist::{Dir, Kind, Netlist};
use crate::rules::{Rules, Template, GRID_NM};
use crate::error::Result;

pub mod antenna;
pub mod diode;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Via1,
    Met2,
    Nsdm,
    Psdm,
    Hvtp,
    Npc,
    AreaidSc,
    /// areaid.diode: diffusion under it is a diode, not a source/drain (Magic's ndiode)
    AreaidDiode,
    Boundary,
}

impl Layer {
    /// GDS layer/datatype of the drawing.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvtp => (78, 44),
            Layer::Npc => (95, 20),
            Layer::AreaidSc => (81, 4),
            Layer::AreaidDiode => (81, 23),
            Layer::Boundary => (235, 4),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    pub fn square(cx: i64, cy: i64, half: i64) -> Rect {
        Rect::new(cx - half, cy - half, cx + half, cy + half)
    }
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
    /// p-type diffusion (decides ndiff/pdiff and the implant in the .mag view)
    pub ptype: bool,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub dir: Dir,
    pub layer: Layer,
    pub rects: Vec<Rect>,
    /// where the text label goes
    pub label_at: (i64, i64),
}

impl Pin {
    /// Where its labels go: `label_at`, and the middle of each further rail of a rail pin (a
    /// double-height cell's second VGND rail is a net of its own inside the cell).
    pub fn labels(&self) -> Vec<(i64, i64)> {
        let mut out = vec![self.label_at];
        if self.layer == Layer::Met1 {
            out.extend(self.rects.iter().skip(1).map(|r| ((r.x0 + r.x1) / 2 / GRID_NM * GRID_NM, (r.y0 + r.y1) / 2)));
        }
        out
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    WellTap,
    Spacer,
    /// a diode the router puts on a net to repair an antenna (LEF CLASS CORE ANTENNACELL)
    AntennaCell,
}

#[derive(Clone, Debug)]
pub struct CellLayout {
    pub name: String,
    pub class: CellClass,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl CellLayout {
    pub(crate) fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(|s| s.to_string()), ptype: false });
    }
    fn add_p(&mut self, layer: Layer, rect: Rect, net: Option<&str>, ptype: bool) {
        self.shapes.push(Shape { layer, rect, net: net.map(|s| s.to_string()), ptype });
    }
    pub fn rects(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
}

/// Rails, wells, implants and markers every cell of the row carries.
pub fn background(name: &str, class: CellClass, width: i64, t: &Template, r: &Rules) -> Result<CellLayout> {
    let h = t.row_h;
    let mut c = CellLayout { name: name.to_string(), class, width, height: h, shapes: vec![], pins: vec![] };
    let m1 = t.rail_m1_w / 2;
    let li = t.rail_li_w / 2;
    let ct = r.nm("ct.1")? / 2;
    for (net, y) in [("VGND", 0), ("VPWR", h)] {
        c.add(Layer::Met1, Rect::new(0, y - m1, width, y + m1), Some(net));
        c.add(Layer::Li1, Rect::new(0, y - li, width, y + li), Some(net));
        let mut x = t.rail_mcon_offset;
        while x + ct <= width {
            c.add(Layer::Mcon, Rect::square(x, y, ct), Some(net));
            x += t.rail_mcon_pitch;
        }
        let dir = if net == "VPWR" { Dir::Power } else { Dir::Ground };
        c.pins.push(Pin { name: net.into(), dir, layer: Layer::Met1, rects: vec![Rect::new(0, y - m1, width, y + m1)], label_at: (width / 2 / GRID_NM * GRID_NM, y) });
    }
    let ov = t.nwell_overhang;
    let nwell = Rect::new(-ov, t.nwell_y, width + ov, h + ov);
    c.add(Layer::Nwell, nwell, Some("VPB"));
    c.add(Layer::Hvtp, Rect::new(0, t.hvtp_y, width, h), None);
    if class == CellClass::WellTap {
        // implant islands over the taps, with necks of full implant width between them
        c.add(Layer::Psdm, Rect::new(0, 0, width, t.tap_psdm_top), None);
        c.add(Layer::Nsdm, Rect::new(0, t.tap_psdm_top, width, t.implant_y), None);
        c.add(Layer::Psdm, Rect::new(0, t.implant_y, width, t.tap_nsdm_bottom), None);
        c.add(Layer::Nsdm, Rect::new(0, t.tap_nsdm_bottom, width, h), None);
    } else {
        c.add(Layer::Nsdm, Rect::new(0, 0, width, t.implant_y), None);
        c.add(Layer::Psdm, Rect::new(0, t.implant_y, width, h), None);
    }
    c.add(Layer::AreaidSc, Rect::new(0, 0, width, h), None);
    c.add(Layer::Boundary, Rect::new(0, 0, width, h), None);
    if class != CellClass::WellTap {
        // body pins: the nwell and the substrate are separate nets until a tap joins them
        let mid = (width / 2) / GRID_NM * GRID_NM;
        c.pins.push(Pin { name: "VPB".into(), dir: Dir::Power, layer: Layer::Nwell, rects: vec![nwell], label_at: (mid, (t.nwell_y + h) / 2 / GRID_NM * GRID_NM) });
        c.pins.push(Pin { name: "VNB".into(), dir: Dir::Ground, layer: Layer::Nsdm, rects: vec![Rect::new(0, 0, width, t.nwell_y)], label_at: (mid, t.rail_m1_w / 2 + GRID_NM * 10) });
    }
    Ok(c)
}

/// A double-height cell with a second supply's well (a level shifter): the lower row as
/// `background` draws it, the upper row flipped onto it (VGND on both outer rails, VPWR in the
/// middle), the VPWR well and middle li1 rail starting right of the second well, that well and its
/// ntap (in the upper row, under an nsdm island), and the supply's mcon, met1 pad, via1 and met2 pin.
fn double_background(name: &str, width: i64, w: &crate::model::WellVars, values: &[i64], t: &Template, r: &Rules) -> Result<CellLayout> {
    let (h, h2) = (t.row_h, t.dbl_row_h);
    let v = |x: usize| nm(values[x]);
    let plan = crate::model::WellPlan::new(t, r)?;
    let (wl, wr, vl, tx) = (v(w.left), v(w.right), v(w.vpwr_left), v(w.tap_x));
    let mut c = CellLayout { name: name.to_string(), class: CellClass::Core, width, height: h2, shapes: vec![], pins: vec![] };
    let (m1, li, ct) = (t.rail_m1_w / 2, t.rail_li_w / 2, r.nm("ct.1")? / 2);
    let mut vgnd = Vec::new();
    for (net, y, li_from) in [("VGND", 0, 0), ("VPWR", h, vl), ("VGND", h2, 0)] {
        c.add(Layer::Met1, Rect::new(0, y - m1, width, y + m1), Some(net));
        c.add(Layer::Li1, Rect::new(li_from, y - li, width, y + li), Some(net));
        let mut x = t.rail_mcon_offset;
        while x + ct <= width {
            if x - ct >= li_from {
                c.add(Layer::Mcon, Rect::square(x, y, ct), Some(net));
            }
            x += t.rail_mcon_pitch;
        }
        let rail = Rect::new(0, y - m1, width, y + m1);
        if net == "VGND" {
            vgnd.push(rail);
        } else {
            c.pins.push(Pin { name: net.into(), dir: Dir::Power, layer: Layer::Met1, rects: vec![rail], label_at: (width / 2 / GRID_NM * GRID_NM, y) });
        }
    }
    c.pins.push(Pin { name: "VGND".into(), dir: Dir::Ground, layer: Layer::Met1, rects: vgnd, label_at: (width / 2 / GRID_NM * GRID_NM, 0) });
    // wells: VPWR's across the middle, the second supply's left of it
    let vpwr_well = Rect::new(vl, t.nwell_y, width + t.nwell_overhang, h2 - t.nwell_y);
    c.add(Layer::Nwell, vpwr_well, Some("VPWR"));
    c.add(Layer::Nwell, Rect::new(wl, plan.well_y.0, wr, plan.well_y.1), Some(&w.supply));
    c.add(Layer::Hvtp, Rect::new(0, t.hvtp_y, width, h2 - t.hvtp_y), None);
    // two ntaps in the upper row: the second well's, and the VPWR well's in the last site (the
    // second well cuts this cell's VPWR well off from its left neighbour's, and a row of abutted
    // shifters would leave each one's VPWR well without a tap)
    let vtx = width - t.site_w / 2;
    // implants: nsdm along both outer rails, psdm across the middle around each tap's nsdm island
    let (iy, top) = (t.implant_y, h2 - t.implant_y);
    c.add(Layer::Nsdm, Rect::new(0, 0, width, iy), None);
    c.add(Layer::Nsdm, Rect::new(0, top, width, h2), None);
    let mut x = 0;
    for (il, ir) in [(tx - plan.island_half_w, tx + plan.island_half_w), (vtx - plan.island_half_w, vtx + plan.island_half_w)] {
        c.add(Layer::Nsdm, Rect::new(il, plan.island_y.0, ir, plan.island_y.1), None);
        c.add(Layer::Psdm, Rect::new(x, iy, il, top), None);
        c.add(Layer::Psdm, Rect::new(il, iy, ir, plan.island_y.0), None);
        c.add(Layer::Psdm, Rect::new(il, plan.island_y.1, ir, top), None);
        x = ir;
    }
    if x < width {
        c.add(Layer::Psdm, Rect::new(x, iy, width, top), None);
    }
    let li_half = r.nm("li.1")? / 2;
    let licon_half = r.nm("licon.1")? / 2;
    c.add(Layer::Tap, Rect::new(vtx - plan.tap_half_w, plan.tap_y.0, vtx + plan.tap_half_w, plan.tap_y.1), Some("VPWR"));
    c.add(Layer::Licon, Rect::square(vtx, plan.tap_contact_y, licon_half), Some("VPWR"));
    c.add(Layer::Li1, Rect::new(vtx - li_half, h, vtx + li_half, plan.tap_contact_y + licon_half + r.nm("li.5")?), Some("VPWR"));
    c.add(Layer::AreaidSc, Rect::new(0, 0, width, h2), None);
    c.add(Layer::Boundary, Rect::new(0, 0, width, h2), None);
    // the tap under the supply's li1 rail (the model's bar runs from the rail down to the met2
    // track), then mcon, met1 pad and via1 on that track, and the met2 pin
    let sup = Some(w.supply.as_str());
    c.add(Layer::Tap, Rect::new(tx - plan.tap_half_w, plan.tap_y.0, tx + plan.tap_half_w, plan.tap_y.1), sup);
    c.add(Layer::Licon, Rect::square(tx, plan.tap_contact_y, licon_half), sup);
    c.add(Layer::Li1, Rect::new(v(w.rail.l), plan.rail_y.0, v(w.rail.r), plan.rail_y.1), sup);
    let y = plan.pin_y;
    c.add(Layer::Mcon, Rect::square(tx, y, ct), sup);
    c.add(Layer::Met1, Rect::new(tx - plan.pad_left, y - plan.pad_half_h, tx + plan.pad_right, y + plan.pad_half_h), sup);
    let vx = tx + plan.via_dx;
    c.add(Layer::Via1, Rect::square(vx, y, r.nm("via.1a")? / 2), sup);
    let pin = Rect::new(0, y - plan.pin_half_w, width, y + plan.pin_half_w);
    c.add(Layer::Met2, pin, sup);
    c.pins.push(Pin { name: w.supply.clone(), dir: Dir::Power, layer: Layer::Met2, rects: vec![pin], label_at: (vx, y) });
    // the substrate's body pin (a label in the lower row's nsdm band); the VPWR well is VPWR's
    let mid = (width / 2) / GRID_NM * GRID_NM;
    c.pins.push(Pin { name: "VNB".into(), dir: Dir::Ground, layer: Layer::Nsdm, rects: vec![Rect::new(0, 0, width, t.nwell_y)], label_at: (mid, t.rail_m1_w / 2 + GRID_NM * 10) });
    Ok(c)
}

/// The tap cell: a ptap under VGND and an ntap under VPWR, each strapped to its rail.
pub fn tap_cell(name: &str, t: &Template, r: &Rules) -> Result<CellLayout> {
    let w = t.site_w;
    let mut c = background(name, CellClass::WellTap, w, t, r)?;
    let half = r.nm("licon.1")? / 2;
    let enc = r.nm("licon.7")?;
    let li5 = r.nm("li.5")?;
    let cx = (t.tap_x.0 + t.tap_x.1) / 2;
    let (p0, p1) = t.tap_ptap;
    let (n0, n1) = t.tap_ntap;
    c.add_p(Layer::Tap, Rect::new(t.tap_x.0, p0, t.tap_x.1, p1), Some("VGND"), true);
    c.add_p(Layer::Tap, Rect::new(t.tap_x.0, n0, t.tap_x.1, n1), Some("VPWR"), false);
    // licon.7: the tap encloses its contact by licon.7 on the rail-facing ends
    let py = p0 + enc + half;
    let ny = n1 - enc - half;
    c.add(Layer::Licon, Rect::square(cx, py, half), Some("VGND"));
    c.add(Layer::Licon, Rect::square(cx, ny, half), Some("VPWR"));
    let li = r.nm("li.1")? / 2;
    c.add(Layer::Li1, Rect::new(cx - li, 0, cx + li, py + half + li5), Some("VGND"));
    c.add(Layer::Li1, Rect::new(cx - li, ny - half - li5, cx + li, t.row_h), Some("VPWR"));
    Ok(c)
}

fn nm(v: i64) -> i64 {
    v * GRID_NM
}

/// A logic cell from its topology and solved geometry (`values` in model units).
pub fn logic_cell(
    net: &Netlist,
    topo: &Topology,
    gv: &GeometryVars,
    values: &[i64],
    t: &Template,
    r: &Rules,
) -> Result<CellLayout> {
    let v = |x: usize| nm(values[x]);
    let width = v(gv.width);
    let mut c = match &gv.well {
        Some(w) => double_background(&net.name, width, w, values, t, r)?,
        None => background(&net.name, CellClass::Core, width, t, r)?,
    };
    let hl = t.gate_l / 2;
    let half = r.nm("licon.1")? / 2;
    let dev = |k: usize, row: usize| &net.devices[topo.cols[k].dev(row)];
    // each run of gates: a strap at the height of its contact's pad, the licon and its npc
    let poly_lo = t.ndiff_bottom - r.nm("poly.8")?;
    let poly_hi = t.pdiff_top + r.nm("poly.8")?;
    let mut npcs: Vec<Rect> = Vec::new();
    for run in &gv.runs {
        let (px, py) = (v(run.x), v(run.y));
        let wide = values[run.wide.var] != 0;
        let (ex, ey) = if wide { (r.nm("licon.8a")?, r.nm("licon.8")?) } else { (r.nm("licon.8")?, r.nm("licon.8a")?) };
        let x0 = (px - half - ex).min(v(gv.gate_x[run.first]) - hl);
        let x1 = (px + half + ex).max(v(gv.gate_x[run.last]) + hl);
        let (band_lo, band_hi) = (py - half - ey, py + half + ey);
        c.add(Layer::Poly, Rect::new(x0, band_lo, x1, band_hi), Some(run.net.as_str()));
        c.add(Layer::Licon, Rect::square(px, py, half), Some(run.net.as_str()));
        npcs.push(Rect::square(px, py, half + r.nm("licon.15")?));
        // the gates: across both rows, or from a lone or split device's row to the strap
        for k in run.first..=run.last {
            let col = &topo.cols[k];
            let (lo, hi) = match run.part {
                Part::N => (poly_lo, band_hi),
                Part::P => (band_lo, poly_hi),
                Part::Whole if col.has(0) && col.has(1) => (poly_lo, poly_hi),
                Part::Whole if col.has(0) => (poly_lo, band_hi),
                Part::Whole => (band_lo, poly_hi),
            };
            let gx = v(gv.gate_x[k]);
            c.add(Layer::Poly, Rect::new(gx - hl, lo, gx + hl, hi), Some(run.net.as_str()));
        }
    }
    // one npc over every poly contact: they all lie in the channel, licon.14 from the diffusion
    if let Some(first) = npcs.first() {
        let all = npcs.iter().fold(*first, |a, q| Rect::new(a.x0.min(q.x0), a.y0.min(q.y0), a.x1.max(q.x1), a.y1.max(q.y1)));
        c.add(Layer::Npc, all, None);
    }
    // diffusion: each slot's own width, split between neighbours at the contact or midway
    for p in &gv.pieces {
        let row = p.row;
        for k in p.first..=p.last {
            let x0 = if k == p.first {
                v(p.left)
            } else {
                let mid = (v(gv.gate_x[k - 1]) + v(gv.gate_x[k])) / 2;
                gv.contacts.iter().find(|ct| ct.row == row && ct.boundary == k && ct.side == 0).map(|ct| v(ct.x)).unwrap_or(mid)
            };
            let x1 = if k == p.last {
                v(p.right)
            } else {
                let mid = (v(gv.gate_x[k]) + v(gv.gate_x[k + 1])) / 2;
                gv.contacts.iter().find(|ct| ct.row == row && ct.boundary == k + 1 && ct.side == 0).map(|ct| v(ct.x)).unwrap_or(mid)
            };
            let w = topo.cols[k].w(row);
            // where the row narrows, the wider finger's diffusion still runs poly.7 past its gate
            let reach = t.gate_l / 2 + r.nm("poly.7")?;
            let gx = v(gv.gate_x[k]);
            let x0 = if k > p.first && w > topo.cols[k - 1].w(row) { x0.min(gx - reach) } else { x0 };
            let x1 = if k < p.last && w > topo.cols[k + 1].w(row) { x1.max(gx + reach) } else { x1 };
            let (y0, y1) = if row == 0 { (t.ndiff_bottom, t.ndiff_bottom + w) } else { (t.pdiff_top - w, t.pdiff_top) };
            c.add_p(Layer::Diff, Rect::new(x0 / GRID_NM * GRID_NM, y0, x1 / GRID_NM * GRID_NM, y1), None, dev(k, row).kind == Kind::P);
        }
    }
    for ct in &gv.contacts {
        c.add(Layer::Licon, Rect::square(v(ct.x), ct.y_nm, half), Some(&ct.net));
    }
    // li1 (rails come with the background)
    let mut pin_rects: std::collections::BTreeMap<String, Vec<Rect>> = Default::default();
    for s in &gv.li {
        if s.role == LiRole::Rail || s.exists.map(|l| !l.holds(values)).unwrap_or(false) {
            continue;
        }
        let rect = Rect::new(v(s.rect.l), v(s.rect.b), v(s.rect.r), v(s.rect.t));
        c.add(Layer::Li1, rect, Some(&s.net));
        if net.pin(&s.net).map(|p| matches!(p.dir, Dir::Input | Dir::Output)).unwrap_or(false) {
            pin_rects.entry(s.net.clone()).or_default().push(rect);
        }
    }
    // met1 trunks where li1 could not cross, with an mcon on each terminal
    for t in gv.met1.iter().filter(|t| t.on.holds(values)) {
        c.add(Layer::Met1, Rect::new(v(t.rect.l), v(t.rect.b), v(t.rect.r), v(t.rect.t)), Some(&t.net));
        let mut xs: Vec<i64> = t.xs.iter().map(|&x| v(x)).collect();
        xs.sort();
        xs.dedup();
        for x in xs {
            c.add(Layer::Mcon, Rect::square(x, v(t.y), r.nm("ct.1")? / 2), Some(&t.net));
        }
    }
    for p in &net.pins {
        if !matches!(p.dir, Dir::Input | Dir::Output) {
            continue;
        }
        let rects = pin_rects.get(&p.name).cloned().unwrap_or_default();
        // src/check.rs refuses a port on no device before solving; this is its last guard
        let track = gv.pin_track.get(&p.name).ok_or_else(|| crate::error::Error::at(&net.file, 0, format!("port {} has no pin track: is it on no device?", p.name)))?;
        let xt = t.li_x_offset + values[*track] * t.li_x_pitch;
        // the label sits on the access point: the track crossing inside the pin
        let yt = rects
            .iter()
            .flat_map(|q| {
                let mut ys = vec![];
                let mut y = t.li_y_offset;
                while y < t.row_h {
                    if q.contains(&Rect::square(xt, y, half)) {
                        ys.push(y);
                    }
                    y += t.li_y_pitch;
                }
                ys
            })
            .next()
            .unwrap_or(t.li_y_offset);
        c.pins.push(Pin { name: p.name.clone(), dir: p.dir, layer: Layer::Li1, rects, label_at: (xt, yt) });
    }
    c.shapes.sort();
    Ok(c)
}

/// Diffusion and li1 capacitance of one net, from the drawn shapes (aF).
pub fn net_cap_af(c: &CellLayout, net: &str, par: &crate::rules::Parasitics) -> f64 {
    let um = |v: i64| v as f64 / 1000.0;
    let mut cap = 0.0;
    for s in &c.shapes {
        if s.net.as_deref() == Some(net) && s.layer == Layer::Li1 {
            cap += par.c_li_area * um(s.rect.w()) * um(s.rect.h()) + par.c_li_perim * 2.0 * (um(s.rect.w()) + um(s.rect.h()));
        }
    }
    // diffusion of the net: the parts of diffusion rects between the gates that hold its contacts
    let contacts: Vec<&Shape> = c.shapes.iter().filter(|s| s.layer == Layer::Licon && s.net.as_deref() == Some(net)).collect();
    let gates: Vec<Rect> = c.shapes.iter().filter(|s| s.layer == Layer::Poly && s.rect.h() > 1000).map(|s| s.rect).collect();
    for d in c.shapes.iter().filter(|s| s.layer == Layer::Diff) {
        for ct in &contacts {
            // a shared contact sits on the seam of its two fingers' rectangles: each counts its side
            let (cx, cy) = ((ct.rect.x0 + ct.rect.x1) / 2, (ct.rect.y0 + ct.rect.y1) / 2);
            if !(d.rect.x0 <= cx && cx <= d.rect.x1 && d.rect.y0 <= cy && cy <= d.rect.y1) {
                continue;
            }
            // the region runs from the nearest gate (or diff end) on each side of the contact
            let left = gates.iter().filter(|g| g.x1 <= cx && g.x1 > d.rect.x0).map(|g| g.x1).max().unwrap_or(d.rect.x0);
            let right = gates.iter().filter(|g| g.x0 >= cx && g.x0 < d.rect.x1).map(|g| g.x0).min().unwrap_or(d.rect.x1);
            let cj = if d.ptype { par.cj_p_area } else { par.cj_n_area };
            cap += cj * um(right - left) * um(d.rect.h()) + par.cj_perim * 2.0 * um(right - left);
        }
    }
    cap
}
