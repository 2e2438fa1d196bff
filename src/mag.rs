//! Magic view (.mag): the drawn layers turned into Magic's tile types, plane by plane,
//! as maximal horizontal strips (Magic's own canonical form).
use crate::error::{Error, Result};
use crate::geometry::{CellClass, CellLayout, Layer, Rect};
use crate::netlist::Dir;
use crate::rules::GRID_NM;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Magic type of one point of the active plane (diffusion, tap, poly and their contacts).
fn active_type(has: &dyn Fn(Layer) -> bool, ptype: bool) -> Option<&'static str> {
    let (diff, tap, poly, licon) = (has(Layer::Diff), has(Layer::Tap), has(Layer::Poly), has(Layer::Licon));
    let diode = has(Layer::AreaidDiode) && !ptype;
    Some(match () {
        _ if licon && diff && diode => "ndiodec",
        _ if diff && diode => "ndiode",
        _ if licon && diff => if ptype { "pdiffc" } else { "ndiffc" },
        _ if licon && tap => if ptype { "psubdiffcont" } else { "nsubdiffcont" },
        _ if licon && poly => "polycont",
        _ if diff && poly => if ptype { "scpmoshvt" } else { "scnmos" },
        _ if diff => if ptype { "pdiff" } else { "ndiff" },
        _ if tap => if ptype { "psubdiff" } else { "nsubdiff" },
        _ if poly => "poly",
        _ => return None,
    })
}

fn locali_type(has: &dyn Fn(Layer) -> bool) -> Option<&'static str> {
    match () {
        _ if has(Layer::Li1) && has(Layer::Mcon) => Some("viali"),
        _ if has(Layer::Li1) && has(Layer::Licon) => None, // the contact, written on the active plane
        _ if has(Layer::Li1) => Some("locali"),
        _ => None,
    }
}

fn metal1_type(has: &dyn Fn(Layer) -> bool) -> Option<&'static str> {
    match () {
        _ if has(Layer::Via1) => Some("via1"), // Magic's via1 is the cut with its enclosure, on the metal1 plane
        _ if has(Layer::Met1) && !has(Layer::Mcon) => Some("metal1"),
        _ => None,
    }
}

fn metal2_type(has: &dyn Fn(Layer) -> bool) -> Option<&'static str> {
    if has(Layer::Met2) && !has(Layer::Via1) { Some("metal2") } else { None }
}

/// Magic draws a via1 as its cut grown by the metals' least enclosure (`via1_grow`: via.4a of the
/// rule table), the size its width rule checks; the GDS carries the cut itself.
fn magic_contacts(c: &CellLayout, via1_grow: i64) -> CellLayout {
    let mut out = c.clone();
    for s in out.shapes.iter_mut().filter(|s| s.layer == Layer::Via1) {
        s.rect = Rect::new(s.rect.x0 - via1_grow, s.rect.y0 - via1_grow, s.rect.x1 + via1_grow, s.rect.y1 + via1_grow);
    }
    out
}

/// Rasterises the shapes on compressed coordinates and emits each type's strips.
fn plane(c: &CellLayout, layers: &[Layer], classify: &dyn Fn(&dyn Fn(Layer) -> bool, bool) -> Option<&'static str>, out: &mut BTreeMap<&'static str, Vec<Rect>>) {
    let shapes: Vec<_> = c.shapes.iter().filter(|s| layers.contains(&s.layer)).collect();
    let mut xs: Vec<i64> = shapes.iter().flat_map(|s| [s.rect.x0, s.rect.x1]).collect();
    let mut ys: Vec<i64> = shapes.iter().flat_map(|s| [s.rect.y0, s.rect.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    for j in 0..ys.len().saturating_sub(1) {
        let mut run: Option<(&'static str, i64)> = None;
        for i in 0..xs.len() {
            let t = if i + 1 < xs.len() {
                let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
                let here: Vec<_> = shapes.iter().filter(|s| s.rect.contains(&cell)).collect();
                let ptype = here.iter().any(|s| s.ptype && matches!(s.layer, Layer::Diff | Layer::Tap));
                classify(&|l| here.iter().any(|s| s.layer == l), ptype)
            } else {
                None
            };
            if run.map(|r| Some(r.0)) != Some(t) {
                if let Some((ty, x0)) = run {
                    out.entry(ty).or_default().push(Rect::new(x0, ys[j], xs[i], ys[j + 1]));
                }
                run = t.map(|ty| (ty, xs[i]));
            }
        }
    }
}

/// Joins vertically stacked strips with equal x extents.
fn merge(mut rects: Vec<Rect>) -> Vec<Rect> {
    rects.sort_by_key(|r| (r.x0, r.x1, r.y0));
    let mut out: Vec<Rect> = Vec::new();
    for r in rects {
        if let Some(last) = out.last_mut() {
            if last.x0 == r.x0 && last.x1 == r.x1 && last.y1 == r.y0 {
                last.y1 = r.y1;
                continue;
            }
        }
        out.push(r);
    }
    out.sort_by_key(|r| (r.y0, r.x0));
    out
}

pub fn text(c: &CellLayout, via1_grow: i64) -> String {
    let grown = magic_contacts(c, via1_grow);
    let c = &grown;
    let mut types: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
    plane(c, &[Layer::Nwell], &|has, _| if has(Layer::Nwell) { Some("nwell") } else { None }, &mut types);
    plane(c, &[Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon, Layer::AreaidDiode], &|has, p| active_type(has, p), &mut types);
    plane(c, &[Layer::Li1, Layer::Licon, Layer::Mcon], &|has, _| locali_type(has), &mut types);
    plane(c, &[Layer::Met1, Layer::Mcon, Layer::Via1], &|has, _| metal1_type(has), &mut types);
    plane(c, &[Layer::Met2, Layer::Via1], &|has, _| metal2_type(has), &mut types);
    let u = |v: i64| v / GRID_NM;
    let mut s = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    // the substrate label needs a speck of pwell under it
    let vnb = c.pins.iter().find(|p| p.name == "VNB").map(|p| Rect::square(p.label_at.0, p.label_at.1, 85));
    if let Some(r) = vnb {
        types.entry("pwell").or_default().push(r);
    }
    // Magic's own plane order keeps the file stable and familiar
    let order = ["nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiode", "ndiffc", "pdiffc", "ndiodec", "psubdiff", "nsubdiff",
        "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1", "via1", "metal2"];
    for ty in order {
        if let Some(rs) = types.remove(ty) {
            let _ = writeln!(s, "<< {ty} >>");
            for r in merge(rs) {
                let _ = writeln!(s, "rect {} {} {} {}", u(r.x0), u(r.y0), u(r.x1), u(r.y1));
            }
        }
    }
    assert!(types.is_empty(), "unordered Magic types {:?}", types.keys());
    let _ = writeln!(s, "<< labels >>");
    for (i, p) in c.pins.iter().enumerate() {
        let layer = match (p.name.as_str(), p.layer) {
            ("VNB", _) => "pwell",
            (_, Layer::Nwell) => "nwell",
            (_, Layer::Met1) => "metal1",
            (_, Layer::Met2) => "metal2",
            _ => "locali",
        };
        let (use_, dir) = match p.dir {
            Dir::Input => ("signal", "input"),
            Dir::Output => ("signal", "output"),
            Dir::Power => ("power", "bidirectional"),
            Dir::Ground => ("ground", "bidirectional"),
        };
        for (x, y) in p.labels() {
            let r = Rect::square(x, y, 85);
            let _ = writeln!(s, "flabel {layer} s {} {} {} {} 0 FreeSans 200 0 0 0 {}", u(r.x0), u(r.y0), u(r.x1), u(r.y1), p.name);
            let _ = writeln!(s, "port {} nsew {use_} {dir}", i + 1);
        }
    }
    let _ = writeln!(s, "<< properties >>");
    let _ = writeln!(s, "string FIXED_BBOX 0 0 {} {}", u(c.width), u(c.height));
    let class = match c.class {
        CellClass::Core => "CORE",
        CellClass::WellTap => "CORE WELLTAP",
        CellClass::Spacer => "CORE SPACER",
        CellClass::AntennaCell => "CORE ANTENNACELL",
    };
    let _ = writeln!(s, "string LEFclass {class}");
    s.push_str("<< end >>\n");
    s
}

pub fn write(path: &Path, c: &CellLayout, via1_grow: i64) -> Result<()> {
    std::fs::write(path, text(c, via1_grow)).map_err(|e| Error::at(path, 0, format!("cannot write .mag: {e}")))
}
