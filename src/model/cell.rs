//! Stage 2: the geometry of one cell for a fixed topology. The constraint families live in
//! their own files (diffusion.rs, poly.rs, li1.rs, pins.rs); this one holds the variables they
//! share, the template's fixed shapes and the objectives: sites, then switched capacitance,
//! then the least li1.
use super::topology::Topology;
use super::{Dist, Lit, Model, Var};
use crate::error::Result;
use crate::netlist::Netlist;
use crate::rules::{Parasitics, Rules, Template, GRID_NM};
use std::collections::BTreeMap;

/// A rectangle whose four edges are model variables (model units).
#[derive(Clone, Copy, Debug)]
pub struct RectVars {
    pub l: Var,
    pub r: Var,
    pub b: Var,
    pub t: Var,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum LiRole {
    Rail,
    DiffPad,
    Strap,
    Riser,
    Trunk,
    GatePad,
    Drop,
    /// a second supply's li1 bar from its rail down to its met2 track (model/wells.rs)
    SupplyBar,
}

#[derive(Clone, Debug)]
pub struct LiShape {
    pub net: String,
    pub role: LiRole,
    pub rect: RectVars,
    /// what it serves: the contact or the poly run it belongs to (index), if any
    pub owner: Option<usize>,
    /// drawn only while this literal holds (an li1 trunk whose net went to met1); None: always
    pub exists: Option<Lit>,
}

/// A net's trunk on met1, used where li1 cannot cross: an mcon at each terminal on its track.
#[derive(Clone, Debug)]
pub struct Met1Trunk {
    pub net: String,
    pub on: Lit,
    pub y: Var,
    pub rect: RectVars,
    /// x of every terminal (diffusion contacts and poly contacts) that gets an mcon
    pub xs: Vec<Var>,
}

/// A diffusion contact: region `j` of row `row` (between slot j-1 and slot j; 0 and n are the ends).
#[derive(Clone, Debug)]
pub struct Contact {
    pub row: usize,
    pub boundary: usize,
    pub side: i8, // -1: right end of slot j-1's piece, +1: left end of slot j's piece, 0: shared
    pub net: String,
    pub x: Var,
    pub y_nm: i64,
    pub pad: usize, // index into li shapes
}

/// A continuous piece of diffusion in one row, from slot `first` to slot `last`.
#[derive(Clone, Debug)]
pub struct Piece {
    pub row: usize,
    pub first: usize,
    pub last: usize,
    pub left: Var,
    pub right: Var,
}

/// Which gates a poly run joins: neighbouring unsplit columns of one net (their strap and
/// contact on an li1 track), or one half of a split gate (its contact anywhere in the channel).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Part {
    Whole,
    N,
    P,
}

/// Gates of one net joined by a poly strap in the channel, with one poly contact.
#[derive(Clone, Debug)]
pub struct PolyRun {
    pub net: String,
    pub first: usize,
    pub last: usize,
    pub part: Part,
    pub x: Var,             // the contact's centre
    pub track: Option<Var>, // li1 y track of the contact (a split gate's contacts are off the tracks)
    pub y: Var,
    pub wide: Lit,  // licon.8a on the x sides (pad 0.33 wide, 0.27 tall)
    pub pad: usize, // index of its li1 pad
    pub strap: (Var, Var), // the strap's poly from left to right
}

#[derive(Clone, Debug)]
pub struct GeometryVars {
    pub sites: Var,
    pub width: Var,
    pub gate_x: Vec<Var>,
    pub runs: Vec<PolyRun>,
    pub pieces: Vec<Piece>,
    pub contacts: Vec<Contact>,
    pub li: Vec<LiShape>,
    pub pin_track: BTreeMap<String, Var>,
    pub trunk_track: BTreeMap<String, Var>,
    pub met1: Vec<Met1Trunk>,
    /// a double-height cell's second supply well (level shifters)
    pub well: Option<super::WellVars>,
}

pub struct GeometryInput<'a> {
    pub net: &'a Netlist,
    pub topo: &'a Topology,
    pub tpl: &'a Template,
    pub rules: &'a Rules,
    pub par: &'a Parasitics,
    pub max_sites: i64,
}

/// The model under construction; `v` holds the variables the families share and hand back.
pub(super) struct Builder<'a> {
    pub g: &'a GeometryInput<'a>,
    pub d: Dist,
    pub m: Model,
    pub n: usize,
    pub wmax: i64,
    pub zero: Var,
    pub v: GeometryVars,
    /// switched capacitance per net, aF per model unit of each variable, times the net's toggle rate in %
    pub cap: BTreeMap<String, Vec<(Var, i64)>>,
    pub activity: BTreeMap<String, i64>,
}

impl<'a> Builder<'a> {
    /// A rectangle with free edges.
    pub fn rect(&mut self, name: &str) -> RectVars {
        let (w, row) = (self.wmax, self.d.row);
        RectVars {
            l: self.m.int(format!("{name}.l"), 0, w),
            r: self.m.int(format!("{name}.r"), 0, w),
            b: self.m.int(format!("{name}.b"), -row, 2 * row),
            t: self.m.int(format!("{name}.t"), -row, 2 * row),
        }
    }
    /// A y variable on an li1 track, with its track index.
    pub fn on_track(&mut self, name: &str) -> (Var, Var) {
        let t = self.m.int(format!("{name}.track"), 0, self.d.ntracks() - 1);
        let y = self.m.int(format!("{name}.y"), 0, self.d.row);
        self.m.add("track", vec![(y, 1), (t, -self.d.li_y_pitch)], self.d.li_y_off, self.d.li_y_off, vec![]);
        (t, y)
    }
    pub fn w_of(&self, k: usize, row: usize) -> i64 {
        self.g.topo.cols[k].w(row)
    }
    /// aF per model unit of length of a 0.17 um li1 wire.
    pub fn li_per_unit(&self) -> i64 {
        let unit_um = GRID_NM as f64 / 1000.0;
        let w_um = self.d.li1 as f64 * unit_um;
        ((self.g.par.c_li_area * unit_um * w_um + self.g.par.c_li_perim * 2.0 * unit_um) * 1000.0).round() as i64
    }
    /// Capacitance on a net, weighted by how often the net switches.
    /// aF per model unit of length of a poly strap as tall as a contact pad.
    pub fn poly_per_unit(&self) -> i64 {
        let unit_um = GRID_NM as f64 / 1000.0;
        let h_um = (self.d.licon + 2 * self.d.licon8) as f64 * unit_um;
        ((self.g.par.c_poly_area * unit_um * h_um + self.g.par.c_poly_perim * 2.0 * unit_um) * 1000.0).round() as i64
    }
    pub fn add_cap(&mut self, net: &str, terms: &[(Var, i64)]) {
        let weight = self.activity.get(net).copied().unwrap_or(0);
        if !Netlist::is_supply(net) && weight > 0 {
            self.cap.entry(net.to_string()).or_default().extend(terms.iter().map(|&(v, k)| (v, k * weight)));
        }
    }
}

pub fn geometry_model(g: &GeometryInput) -> Result<(Model, GeometryVars)> {
    let d = Dist::new(g.rules, g.tpl)?;
    let n = g.topo.cols.len();
    let mut m = Model { name: format!("{}-geometry", g.net.name), ..Default::default() };
    let wmax = g.max_sites * d.site;
    let sites = m.int("sites", 1, g.max_sites);
    let width = m.int("width", 0, wmax);
    m.add("site", vec![(width, 1), (sites, -d.site)], 0, 0, vec![]);
    let zero = m.int("zero", 0, 0);
    let v = GeometryVars {
        sites, width, gate_x: vec![], runs: vec![], pieces: vec![], contacts: vec![], li: vec![],
        pin_track: BTreeMap::new(), trunk_track: BTreeMap::new(), met1: vec![], well: None,
    };
    let mut b = Builder {
        g, d, m, n, wmax, zero, v,
        cap: BTreeMap::new(),
        activity: super::toggle_rates(g.net).into_iter().map(|(k, r)| (k, (r * 100.0).round() as i64)).collect(),
    };
    if let Some(supply) = g.net.second_supply() {
        b.second_well(supply)?;
    }
    b.rails();
    b.gates();
    b.diffusion();
    b.second_well_devices()?;
    b.poly_contacts();
    b.routes();
    b.second_well_pad()?;
    b.li_spacing();
    b.met1_spacing();
    // ---- objectives: met1 only where li1 cannot route, then sites, then switched
    // capacitance, then the least li1 and met1
    b.m.objectives.push(b.v.met1.iter().map(|t| (t.on.var, 1)).collect());
    b.m.objectives.push(vec![(sites, 1)]);
    let cap: Vec<(Var, i64)> = b.cap.values().flat_map(|t| t.iter().copied()).collect();
    b.m.objectives.push(cap);
    let mut tidy = Vec::new();
    for s in b.v.li.iter().filter(|s| s.role != LiRole::Rail) {
        tidy.extend([(s.rect.r, 1), (s.rect.l, -1), (s.rect.t, 1), (s.rect.b, -1)]);
    }
    for t in &b.v.met1 {
        tidy.extend([(t.rect.r, 1), (t.rect.l, -1)]);
    }
    b.m.objectives.push(tidy);
    Ok((b.m, b.v))
}

impl<'a> Builder<'a> {
    /// The li1 rails of the template: every other net keeps li.3 from them. In a double-height
    /// cell the middle (VPWR) rail starts where the VPWR well does, clear of the second well's tap.
    fn rails(&mut self) {
        for (rail, y) in [("VGND", 0), ("VPWR", self.d.row)] {
            let rect = self.rect(&format!("rail_{rail}"));
            let (zero, width, h) = (self.zero, self.v.width, self.d.rail_li_half);
            let start = if rail == "VPWR" { self.v.well.as_ref().map(|w| w.vpwr_left).unwrap_or(zero) } else { zero };
            self.m.eq("template", rect.l, start, 0);
            self.m.eq("template", rect.r, width, 0);
            self.m.add("template", vec![(rect.b, 1)], y - h, y - h, vec![]);
            self.m.add("template", vec![(rect.t, 1)], y + h, y + h, vec![]);
            self.v.li.push(LiShape { net: rail.into(), role: LiRole::Rail, rect, owner: None, exists: None });
        }
    }
}
