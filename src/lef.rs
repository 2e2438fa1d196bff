//! LEF view (lef21): our SITEs and one MACRO per cell, pins on li1 and the met1 rails.
use crate::error::{Error, Result};
use crate::geometry::antenna::{pin_antennas, PinAntenna};
use crate::geometry::{CellClass, CellLayout, Layer, Rect};
use crate::netlist::Dir;
use crate::rules::Template;
use lef21::*;
use std::path::Path;

fn dec(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

fn layer_name(l: Layer, pin: &str) -> &'static str {
    match (l, pin) {
        (_, "VNB") => "pwell",
        (Layer::Nwell, _) => "nwell",
        (Layer::Met1, _) => "met1",
        (Layer::Met2, _) => "met2",
        _ => "li1",
    }
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: layer.into(), geometries: rects.iter().map(rect).collect(), ..Default::default() }
}

pub fn sites(t: &Template) -> Vec<LefSite> {
    let site = |name: &str, h: i64| LefSite {
        name: name.into(),
        class: LefSiteClass::Core,
        size: (dec(t.site_w), dec(h)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Default::default(),
    };
    vec![site(&t.site_name, t.row_h), site(&t.dbl_site_name, t.dbl_row_h)]
}

pub fn cell_macro(c: &CellLayout, t: &Template) -> LefMacro {
    let mut m = LefMacro::new(c.name.clone());
    m.class = Some(LefMacroClass::Core {
        tp: match c.class {
            CellClass::Core => None,
            CellClass::WellTap => Some(LefCoreClassType::WellTap),
            CellClass::Spacer => Some(LefCoreClassType::Spacer),
            CellClass::AntennaCell => Some(LefCoreClassType::AntennaCell),
        },
    });
    m.foreign = Some(LefForeign { cell_name: c.name.clone(), pt: Some(LefPoint::new(dec(0), dec(0))), orient: Default::default() });
    m.origin = Some(LefPoint::new(dec(0), dec(0)));
    m.size = Some((dec(c.width), dec(c.height)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    // a double-height cell (a level shifter) stands on the double-height site
    m.site = Some(if c.height == t.dbl_row_h { t.dbl_site_name.clone() } else { t.site_name.clone() });
    let mut pin_li: Vec<Rect> = Vec::new();
    let antennas = pin_antennas(c);
    for p in &c.pins {
        let (direction, use_) = match p.dir {
            Dir::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Dir::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Dir::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Dir::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        let shape = if p.layer == Layer::Met1 { Some(LefPinShape::Abutment) } else { None };
        if p.layer == Layer::Li1 {
            pin_li.extend(p.rects.iter().copied());
        }
        m.pins.push(LefPin {
            name: p.name.clone(),
            ports: vec![LefPort { class: None, layers: vec![geometries(layer_name(p.layer, &p.name), &p.rects)] }],
            direction: Some(direction),
            use_: Some(use_),
            shape,
            antenna_attrs: antenna_attrs(antennas.get(&p.name).copied().unwrap_or_default()),
            ..Default::default()
        });
    }
    // everything on li1 that is not a signal pin blocks the router: straps, rails, inner nets
    let mut obs: Vec<Rect> = c.rects(Layer::Li1).map(|s| s.rect).filter(|r| !pin_li.contains(r)).collect();
    obs.sort();
    obs.dedup();
    if !obs.is_empty() {
        m.obs.push(geometries("li1", &obs));
    }
    // met1 inside the cell (trunks where li1 could not cross) blocks the router too
    let rails: Vec<Rect> = c.pins.iter().filter(|p| p.layer == Layer::Met1).flat_map(|p| p.rects.iter().copied()).collect();
    let mut m1: Vec<Rect> = c.rects(Layer::Met1).map(|s| s.rect).filter(|r| !rails.contains(r)).collect();
    m1.sort();
    m1.dedup();
    if !m1.is_empty() {
        m.obs.push(geometries("met1", &m1));
    }
    m
}

/// ANTENNAGATEAREA and ANTENNADIFFAREA in um^2, as the kit's LEF gives them, where not zero.
/// lef21 keeps the attribute's fields private: it is built through its serde form.
fn antenna_attrs(a: PinAntenna) -> Vec<LefPinAntennaAttr> {
    [("ANTENNAGATEAREA", a.gate_nm2), ("ANTENNADIFFAREA", a.diff_nm2)]
        .into_iter()
        .filter(|(_, v)| *v > 0)
        .map(|(key, v)| {
            let val = LefDecimal::new(v, 6).normalize();
            serde_json::from_value(serde_json::json!({ "key": key, "val": val.to_string(), "layer": null }))
                .expect("lef21's antenna attribute takes key, val and layer")
        })
        .collect()
}

pub fn library(cells: &[&CellLayout], t: &Template) -> LefLibrary {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.sites = sites(t);
    lib.macros = cells.iter().map(|c| cell_macro(c, t)).collect();
    lib
}

/// lef21 0.2 ends SITE, MACRO and END name lines with ';' and glues ';' to CLASS CORE;
/// the Si2 LEF reader in OpenROAD rejects both, so those lines are put right here.
fn tidy(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let t = line.trim_end();
        let words: Vec<&str> = t.split_whitespace().collect();
        let fixed = match words.as_slice() {
            [kw @ ("SITE" | "MACRO" | "END"), name, ";"] if !t.starts_with(' ') => format!("{kw} {name}"),
            _ if t.ends_with(';') && !t.ends_with(" ;") => format!("{} ;", &t[..t.len() - 1]),
            _ if t.ends_with("  ;") => format!("{} ;", t[..t.len() - 1].trim_end()),
            _ => t.to_string(),
        };
        out.push_str(&fixed);
        out.push('\n');
    }
    out
}

pub fn write(path: &Path, cells: &[&CellLayout], t: &Template) -> Result<()> {
    let text = library(cells, t).to_string().map_err(|e| Error::at(path, 0, format!("cannot write LEF: {e:?}")))?;
    std::fs::write(path, tidy(&text)).map_err(|e| Error::at(path, 0, format!("cannot write LEF: {e}")))
}

#[cfg(test)]
mod tests {
    #[test]
    fn tidy_makes_si2_lef() {
        let t = super::tidy("SITE s ; \n    CLASS CORE;\n    SIZE 1 BY 2 ;\nEND s ; \nMACRO m ; \n    PIN A \n    END A \nEND m \n");
        assert_eq!(t, "SITE s\n    CLASS CORE ;\n    SIZE 1 BY 2 ;\nEND s\nMACRO m\n    PIN A\n    END A\nEND m\n");
    }
}
