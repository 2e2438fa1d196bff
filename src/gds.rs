//! GDS view (gds21): drawings, pin shapes (datatype 16) and labels, as the kit's cells carry them.
use crate::error::{Error, Result};
use crate::geometry::{CellLayout, Layer, Pin};
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

/// Pin-shape and text layers for a pin's layer.
pub fn pin_layers(pin: &Pin) -> ((i16, i16), (i16, i16)) {
    match (pin.name.as_str(), pin.layer) {
        ("VNB", _) => ((122, 16), (64, 59)),
        (_, Layer::Nwell) => ((64, 16), (64, 5)),
        (_, Layer::Met1) => ((68, 16), (68, 5)),
        (_, Layer::Met2) => ((69, 16), (69, 5)),
        _ => ((67, 16), (67, 5)),
    }
}

/// A fixed date keeps two runs byte-identical.
fn fixed_dates() -> GdsDateTimes {
    let t = chrono::NaiveDate::from_ymd_opt(2026, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: t, accessed: t }
}

fn boundary(layer: (i16, i16), r: &crate::geometry::Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
        ..Default::default()
    })
}

pub fn cell_struct(c: &CellLayout) -> GdsStruct {
    let mut s = GdsStruct::new(c.name.clone());
    s.dates = fixed_dates();
    for sh in &c.shapes {
        s.elems.push(boundary(sh.layer.gds(), &sh.rect));
    }
    for pin in &c.pins {
        let (shape_layer, text_layer) = pin_layers(pin);
        for r in &pin.rects {
            s.elems.push(boundary(shape_layer, r));
        }
        for (x, y) in pin.labels() {
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.name.clone(),
                layer: text_layer.0,
                texttype: text_layer.1,
                xy: GdsPoint::new(x as i32, y as i32),
                ..Default::default()
            }));
        }
    }
    s
}

/// Writes one library holding `cells` (src/output.rs writes it as a part and renames it).
pub fn write(path: &Path, libname: &str, cells: &[&CellLayout]) -> Result<()> {
    save(path, libname, cells.iter().map(|c| cell_struct(c)).collect())
}

/// Writes one library of `structs`, dated as every minirail GDS is.
pub fn save(path: &Path, libname: &str, structs: Vec<GdsStruct>) -> Result<()> {
    let mut lib = GdsLibrary::new(libname);
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = structs;
    lib.save(path).map_err(|e| Error::at(path, 0, format!("cannot write GDS: {e:?}")))
}
