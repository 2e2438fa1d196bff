//! The technology as data: the design-rule table (keyed by the kit's rule ids), the row
//! template and the capacitance weights. Lengths are held in nm, areas in nm^2.
use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The manufacturing grid; every coordinate the tool writes is a multiple of it.
pub const GRID_NM: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    Um,
    Um2,
}

#[derive(Debug, Clone)]
pub struct Rules {
    pub file: PathBuf,
    lines: usize,
    values: BTreeMap<String, (f64, Unit, usize)>,
}

fn um_to_nm(file: &Path, line: usize, what: &str, v: f64) -> Result<i64> {
    let nm = v * 1000.0;
    if (nm - nm.round()).abs() > 1e-6 || (nm.round() as i64) % GRID_NM != 0 {
        return Err(Error::at(file, line, format!("{what} = {v} is not on the {GRID_NM} nm grid")));
    }
    Ok(nm.round() as i64)
}

impl Rules {
    /// Reads `rule,value,unit,description` lines; every value is checked here, before any use: a
    /// number, positive (widths, spacings, enclosures, areas and distances all are), and a length
    /// (um) on the manufacturing grid.
    pub fn read(path: &Path) -> Result<Rules> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::at(path, 0, format!("cannot read rule table: {e}")))?;
        let mut values = BTreeMap::new();
        let mut n = 0;
        for (i, line) in text.lines().enumerate() {
            n = i + 1;
            let t = line.trim();
            if t.is_empty() || t.starts_with('#') || (i == 0 && t.starts_with("rule,")) {
                continue;
            }
            let f: Vec<&str> = t.splitn(4, ',').map(str::trim).collect();
            if f.len() < 3 || f[0].is_empty() {
                return Err(Error::at(path, n, format!("want 'rule,value,unit,description', got '{t}'")));
            }
            let (id, value, unit) = (f[0], f[1], f[2]);
            let v: f64 = value.parse().map_err(|_| Error::at(path, n, format!("value '{value}' of {id} is not a number")))?;
            let unit = match unit {
                "um" => Unit::Um,
                "um2" => Unit::Um2,
                _ => return Err(Error::at(path, n, format!("unit '{unit}' of {id}: want um (a length) or um2 (an area)"))),
            };
            if !(v > 0.0) || !v.is_finite() {
                return Err(Error::at(path, n, format!("{id} = {value}: a rule value must be positive")));
            }
            if unit == Unit::Um {
                um_to_nm(path, n, id, v)?;
            }
            if values.insert(id.to_string(), (v, unit, n)).is_some() {
                return Err(Error::at(path, n, format!("rule {id} given twice")));
            }
        }
        Ok(Rules { file: path.to_path_buf(), lines: n, values })
    }

    fn raw(&self, id: &str, want: Unit) -> Result<(f64, usize)> {
        let (v, unit, line) = self.values.get(id).copied().ok_or_else(|| {
            Error::at(&self.file, self.lines, format!("rule '{id}' is not in the table (it ends at this line); the generator needs it"))
        })?;
        if unit != want {
            let name = |u: Unit| if u == Unit::Um { "um (a length)" } else { "um2 (an area)" };
            return Err(Error::at(&self.file, line, format!("{id} is given in {}; the generator reads it in {}", name(unit), name(want))));
        }
        Ok((v, line))
    }

    /// A length rule in nm.
    pub fn nm(&self, id: &str) -> Result<i64> {
        let (v, line) = self.raw(id, Unit::Um)?;
        um_to_nm(&self.file, line, id, v)
    }

    /// An area rule in nm^2.
    pub fn area_nm2(&self, id: &str) -> Result<i64> {
        let (v, _) = self.raw(id, Unit::Um2)?;
        Ok((v * 1e6).round() as i64)
    }

    /// Half a spacing rule, rounded up to the grid: what each side of a cell edge keeps clear.
    pub fn half_nm(&self, id: &str) -> Result<i64> {
        let v = self.nm(id)?;
        Ok(((v + 1) / 2 + GRID_NM - 1) / GRID_NM * GRID_NM)
    }
}

/// A `key = value` file with '#' comments: the row template and the capacitance weights.
#[derive(Debug, Clone)]
pub struct KeyFile {
    pub file: PathBuf,
    lines: usize,
    values: BTreeMap<String, (String, usize)>,
}

impl KeyFile {
    pub fn read(path: &Path) -> Result<KeyFile> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::at(path, 0, format!("cannot read: {e}")))?;
        let mut values = BTreeMap::new();
        let mut n = 0;
        for (i, line) in text.lines().enumerate() {
            n = i + 1;
            let t = line.split('#').next().unwrap().trim();
            if t.is_empty() {
                continue;
            }
            let (k, v) = t.split_once('=').ok_or_else(|| Error::at(path, i + 1, format!("want 'key = value', got '{t}'")))?;
            values.insert(k.trim().to_string(), (v.trim().to_string(), i + 1));
        }
        Ok(KeyFile { file: path.to_path_buf(), lines: n, values })
    }

    pub fn text(&self, key: &str) -> Result<String> {
        self.values
            .get(key)
            .map(|(v, _)| v.clone())
            .ok_or_else(|| Error::at(&self.file, self.lines, format!("key '{key}' is missing")))
    }

    pub fn number(&self, key: &str) -> Result<f64> {
        let (v, line) = self.values.get(key).ok_or_else(|| Error::at(&self.file, self.lines, format!("key '{key}' is missing")))?;
        v.parse().map_err(|_| Error::at(&self.file, *line, format!("{key} = '{v}' is not a number")))
    }

    pub fn nm(&self, key: &str) -> Result<i64> {
        let v = self.number(key)?;
        let line = self.values[key].1;
        um_to_nm(&self.file, line, key, v)
    }

}

/// The fixed row template, in nm.
#[derive(Debug, Clone)]
pub struct Template {
    pub file: PathBuf,
    pub prefix: String,
    pub site_name: String,
    pub dbl_site_name: String,
    pub site_w: i64,
    pub row_h: i64,
    pub dbl_row_h: i64,
    pub rail_m1_w: i64,
    pub rail_li_w: i64,
    pub rail_mcon_pitch: i64,
    pub rail_mcon_offset: i64,
    pub li_x_pitch: i64,
    pub li_x_offset: i64,
    pub li_y_pitch: i64,
    pub li_y_offset: i64,
    pub nwell_y: i64,
    pub implant_y: i64,
    pub hvtp_y: i64,
    pub nwell_overhang: i64,
    pub ndiff_bottom: i64,
    pub pdiff_top: i64,
    pub nfet_w_min: i64,
    pub pfet_w_min: i64,
    pub gate_l: i64,
    pub tap_ptap: (i64, i64),
    pub tap_psdm_top: i64,
    pub tap_nsdm_bottom: i64,
    pub tap_ntap: (i64, i64),
    pub tap_x: (i64, i64),
    pub tap_pitch_max: i64,
    pub vddl_m2_y: i64,
    pub vddl_m2_w: i64,
}

impl Template {
    pub fn read(path: &Path) -> Result<Template> {
        let k = KeyFile::read(path)?;
        Ok(Template {
            file: path.to_path_buf(),
            prefix: k.text("library_prefix")?,
            site_name: k.text("site_name")?,
            dbl_site_name: k.text("dbl_site_name")?,
            site_w: k.nm("site_width")?,
            row_h: k.nm("row_height")?,
            dbl_row_h: k.nm("dbl_row_height")?,
            rail_m1_w: k.nm("rail_met1_width")?,
            rail_li_w: k.nm("rail_li1_width")?,
            rail_mcon_pitch: k.nm("rail_mcon_pitch")?,
            rail_mcon_offset: k.nm("rail_mcon_offset")?,
            li_x_pitch: k.nm("li1_track_x_pitch")?,
            li_x_offset: k.nm("li1_track_x_offset")?,
            li_y_pitch: k.nm("li1_track_y_pitch")?,
            li_y_offset: k.nm("li1_track_y_offset")?,
            nwell_y: k.nm("nwell_edge_y")?,
            implant_y: k.nm("implant_edge_y")?,
            hvtp_y: k.nm("hvtp_edge_y")?,
            nwell_overhang: k.nm("nwell_overhang")?,
            ndiff_bottom: k.nm("ndiff_bottom_y")?,
            pdiff_top: k.nm("pdiff_top_y")?,
            nfet_w_min: k.nm("nfet_width_min")?,
            pfet_w_min: k.nm("pfet_width_min")?,
            gate_l: k.nm("gate_length")?,
            tap_ptap: (k.nm("tap_ptap_y0")?, k.nm("tap_ptap_y1")?),
            tap_psdm_top: k.nm("tap_psdm_island_y1")?,
            tap_nsdm_bottom: k.nm("tap_nsdm_island_y0")?,
            tap_ntap: (k.nm("tap_ntap_y0")?, k.nm("tap_ntap_y1")?),
            tap_x: (k.nm("tap_diff_x0")?, k.nm("tap_diff_x1")?),
            tap_pitch_max: k.nm("tap_pitch_max")?,
            vddl_m2_y: k.nm("vddl_met2_track_y")?,
            vddl_m2_w: k.nm("vddl_met2_width")?,
        })
    }

    /// The tallest nfet and pfet a single finger can have in this row.
    pub fn nfet_w_max(&self, r: &Rules) -> Result<i64> {
        Ok(self.nwell_y - r.nm("difftap.9")? - self.ndiff_bottom)
    }
    pub fn pfet_w_max(&self, r: &Rules) -> Result<i64> {
        Ok(self.pdiff_top - self.nwell_y - r.nm("difftap.8")?)
    }

    /// Checks the template against the rule table; every check carries its rule id.
    pub fn check(&self, r: &Rules) -> Result<()> {
        let h = self.row_h;
        let checks: Vec<(&str, bool, String)> = vec![
            ("poly.8+poly.2", self.ndiff_bottom - r.nm("poly.8")? >= r.half_nm("poly.2")?, "gate endcap below the nfets reaches the VGND edge".into()),
            ("poly.8+poly.2", h - self.pdiff_top - r.nm("poly.8")? >= r.half_nm("poly.2")?, "gate endcap above the pfets reaches the VPWR edge".into()),
            ("difftap.9", self.nfet_w_max(r)? >= self.nfet_w_min, "no room for the smallest nfet below the nwell".into()),
            ("difftap.8", self.pfet_w_max(r)? >= self.pfet_w_min, "no room for the smallest pfet inside the nwell".into()),
            ("difftap.2", self.nfet_w_min >= r.nm("difftap.2")?, "nfet_width_min below the standard-cell minimum".into()),
            ("nwell.1", h - self.nwell_y >= r.nm("nwell.1")?, "nwell band narrower than nwell.1".into()),
            ("nsdm.2", self.implant_y >= r.nm("nsdm.2")?, "nsdm band narrower than nsdm.2".into()),
            ("psdm.2", h - self.implant_y >= r.nm("psdm.2")?, "psdm band narrower than psdm.2".into()),
            ("hvtp.4", self.pdiff_top - self.pfet_w_max(r)? - self.hvtp_y >= r.nm("hvtp.4")?, "hvtp does not enclose the pfets".into()),
            ("difftap.11", self.nwell_y - self.tap_ptap.1 >= r.nm("difftap.11")?, "ptap too close to the nwell".into()),
            ("difftap.10", self.tap_ntap.0 - self.nwell_y >= r.nm("difftap.10")?, "ntap not enclosed by the nwell".into()),
            ("psdm.2", self.implant_y - self.tap_psdm_top >= r.nm("psdm.2")?, "tap psdm island too close to the cell psdm".into()),
            ("nsdm.2", self.tap_nsdm_bottom - self.implant_y >= r.nm("nsdm.2")?, "tap nsdm island too close to the cell nsdm".into()),
            ("psd.5a", self.tap_psdm_top - self.tap_ptap.1 >= r.nm("psd.5a")?, "psdm island does not enclose the ptap".into()),
            ("nsd.5a", self.tap_ntap.0 - self.tap_nsdm_bottom >= r.nm("nsd.5a")?, "nsdm island does not enclose the ntap".into()),
            ("difftap.3", self.tap_ptap.0 >= r.half_nm("difftap.3")? && h - self.tap_ntap.1 >= r.half_nm("difftap.3")?, "tap too close to the row edge".into()),
            ("difftap.3", self.tap_x.0 + r.half_nm("difftap.3")? >= r.nm("difftap.3")?, "tap too close to the cell edge".into()),
            ("LU.2", self.tap_pitch_max / 2 <= r.nm("LU.2")?, "tap pitch leaves diffusion farther than LU.2 from a tap".into()),
            ("difftap.10", self.nwell_overhang + self.tap_x.0 >= r.nm("difftap.10")?, "nwell does not enclose the ntap across the cell side".into()),
            ("difftap.10", self.nwell_overhang + self.row_h - self.tap_ntap.1 >= r.nm("difftap.10")?, "nwell does not enclose the ntap across the VPWR edge".into()),
            ("template", self.row_h % self.li_y_pitch == 0, "row height is not a whole number of li1 y tracks".into()),
        ];
        for (id, ok, what) in checks {
            if !ok {
                return Err(Error::at(&self.file, 1, format!("template breaks {id}: {what}")));
            }
        }
        Ok(())
    }
}

/// Capacitance weights (aF, aF/um, aF/um^2) for the switched-capacitance objective.
#[derive(Debug, Clone)]
pub struct Parasitics {
    pub cj_n_area: f64,
    pub cj_p_area: f64,
    pub cj_perim: f64,
    pub c_li_area: f64,
    pub c_li_perim: f64,
    pub c_poly_area: f64,
    pub c_poly_perim: f64,
}

impl Parasitics {
    pub fn read(path: &Path) -> Result<Parasitics> {
        let k = KeyFile::read(path)?;
        Ok(Parasitics {
            cj_n_area: k.number("cj_ndiff_area")?,
            cj_p_area: k.number("cj_pdiff_area")?,
            cj_perim: k.number("cj_diff_perim")?,
            c_li_area: k.number("c_li1_area")?,
            c_li_perim: k.number("c_li1_perim")?,
            c_poly_area: k.number("c_poly_area")?,
            c_poly_perim: k.number("c_poly_perim")?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn missing_rule_names_the_table() {
        let dir = std::env::temp_dir().join(format!("minirail-rules-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let f = dir.join("rules.csv");
        std::fs::write(&f, "rule,value,unit,description\npoly.2,0.21,um,x\n").unwrap();
        let r = Rules::read(&f).unwrap();
        assert_eq!(r.nm("poly.2").unwrap(), 210);
        let e = r.nm("poly.8").unwrap_err();
        assert!(e.to_string().contains("rules.csv:2: rule 'poly.8'"), "{e}");
        for (bad, says) in [("poly.2,zero,um", "not a number"), ("poly.2,-0.21,um", "must be positive"), ("poly.2,0,um", "must be positive"),
                            ("poly.2,0.212,um", "grid"), ("poly.2,0.21,nm", "unit 'nm'")] {
            std::fs::write(&f, format!("rule,value,unit,description\nli.6,0.0561,um2,x\n{bad},x\n")).unwrap();
            let e = Rules::read(&f).unwrap_err();
            assert!(e.line == 3 && e.msg.contains(says), "{bad}: {e}");
        }
        // an area off the length grid is fine; asked for as a length it is refused, naming its line
        std::fs::write(&f, "rule,value,unit,description\nli.6,0.0561,um2,x\n").unwrap();
        let r = Rules::read(&f).unwrap();
        assert_eq!(r.area_nm2("li.6").unwrap(), 56100);
        assert_eq!(r.nm("li.6").unwrap_err().line, 2);
    }
}
