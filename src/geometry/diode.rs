//! The antenna diode cell: one n+ diffusion in the p-well under areaid.diode (the kit's
//! diode_pw2nd_05v5, anode the substrate VNB, cathode the pin), sized by the CDL's area and
//! perimeter on the row template, contacted to an li1 pin plate.
use super::{background, CellClass, CellLayout, Layer, Pin, Rect};
use crate::error::{Error, Result};
use crate::netlist::{Diode, Dir, Netlist};
use crate::rules::{Rules, Template, GRID_NM};

/// The diode's diffusion: as tall as the nfet zone allows (from ndiff_bottom to difftap.9 below
/// the n-well), as wide as the CDL's area asks; its cell keeps difftap.3/2 on both sides.
pub fn diode_cell(net: &Netlist, d: &Diode, t: &Template, r: &Rules) -> Result<CellLayout> {
    let err = |msg: String| Error::at(&net.file, d.line, msg);
    let um = |v: i64| format!("{:.3}", v as f64 / 1000.0);
    if d.anode != "VNB" {
        return Err(err(format!("{}: the anode of an n+ diffusion diode is the p-well, VNB (found {})", d.name, d.anode)));
    }
    let pin = net.pin(&d.cathode).filter(|p| p.dir == Dir::Input).ok_or_else(|| {
        err(format!("{}: the cathode {} must be an input pin (*.PININFO {}:I)", d.name, d.cathode, d.cathode))
    })?;
    let (y0, y1) = (t.ndiff_bottom, t.nwell_y - r.nm("difftap.9")?);
    let h = y1 - y0;
    if y1 + r.nm("nsd.5a")? > t.implant_y {
        return Err(Error::at(&t.file, 0, "the nsdm band does not enclose the nfet zone by nsd.5a"));
    }
    if d.area_nm2 % h != 0 || (d.area_nm2 / h) % GRID_NM != 0 {
        return Err(err(format!("{}: area= must be a grid width times the diode's height {} um (the nfet zone)", d.name, um(h))));
    }
    let w = d.area_nm2 / h;
    if w < r.nm("difftap.1")? {
        return Err(err(format!("{}: {} um wide, narrower than difftap.1", d.name, um(w))));
    }
    if d.perim_nm != 2 * (w + h) {
        return Err(err(format!("{}: pj= must be the perimeter of its {} x {} um diffusion, {} um", d.name, um(w), um(h), um(2 * (w + h)))));
    }
    let edge = r.half_nm("difftap.3")?;
    let sites = (w + 2 * edge + t.site_w - 1) / t.site_w;
    let width = sites * t.site_w;
    let x0 = (width - w) / 2 / GRID_NM * GRID_NM;
    let diff = Rect::new(x0, y0, x0 + w, y1);
    let mut c = background(&net.name, CellClass::AntennaCell, width, t, r)?;
    let cathode = Some(d.cathode.as_str());
    c.add(Layer::Diff, diff, cathode);
    c.add(Layer::AreaidDiode, diff, None);
    // one row of contacts along the bottom (licon.5c below, licon.5a at the ends), evenly spread
    let (ct, space) = (r.nm("licon.1")?, r.nm("licon.2")?);
    let (enc, enc_one) = (r.nm("licon.5a")?, r.nm("licon.5c")?);
    let cy0 = y0 + enc_one;
    if cy0 + ct + enc > y1 {
        return Err(err(format!("{}: the diode's diffusion is too short for a contact", d.name)));
    }
    let (first, last) = (diff.x0 + enc, diff.x1 - enc - ct);
    let n = (last - first) / (ct + space) + 1;
    let xs: Vec<i64> = (0..n).map(|k| if n == 1 { first } else { first + (last - first) * k / (n - 1) / GRID_NM * GRID_NM }).collect();
    for &x in &xs {
        c.add(Layer::Licon, Rect::new(x, cy0, x + ct, cy0 + ct), cathode);
    }
    // the li1 pin plate: li.5 past the outer contacts, li.3 clear of both rails
    let li5 = r.nm("li.5")?;
    let (lx0, lx1) = (xs[0] - li5, xs[xs.len() - 1] + ct + li5);
    let (ly0, ly1) = (t.rail_li_w / 2 + r.nm("li.3")?, t.row_h - t.rail_li_w / 2 - r.nm("li.3")?);
    if lx0 < r.half_nm("li.3")? || lx1 > width - r.half_nm("li.3")? || ly0 > cy0 {
        return Err(err(format!("{}: the li1 plate over its contacts does not fit the cell", d.name)));
    }
    let plate = Rect::new(lx0, ly0, lx1, ly1);
    c.add(Layer::Li1, plate, cathode);
    // the label on the first li1 track crossing whose access square lies inside the plate
    let half = r.nm("licon.1")? / 2;
    let mut label = None;
    'find: for ky in 0..(t.row_h / t.li_y_pitch) {
        for kx in 0..sites {
            let (x, y) = (t.li_x_offset + kx * t.li_x_pitch, t.li_y_offset + ky * t.li_y_pitch);
            if plate.contains(&Rect::square(x, y, half)) {
                label = Some((x, y));
                break 'find;
            }
        }
    }
    let label_at = label.ok_or_else(|| err(format!("{}: no li1 track crossing inside the pin plate", d.name)))?;
    c.pins.push(Pin { name: pin.name.clone(), dir: Dir::Input, layer: Layer::Li1, rects: vec![plate], label_at });
    c.shapes.sort();
    Ok(c)
}
