//! The layout model handed to CP-SAT. Two stages, both minimising width first:
//!  1. topology: column order, source/drain flips and diffusion sharing;
//!  2. geometry: gate and contact x, poly-contact and li1 tracks, li1 shapes, pin access.
//! Every constraint carries the id of the rule it stands for, so a rule can be dropped
//! (planted faults) and so the same model can check any layout, such as the greedy one.
use crate::error::{Error, Result};
use crate::netlist::{Dir, Kind, Netlist};
use crate::rules::{Rules, Template, Parasitics, GRID_NM};
use serde::Serialize;
use std::collections::BTreeMap;

pub type Var = usize;

/// A literal: a Boolean variable or its negation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Lit {
    pub var: Var,
    pub neg: bool,
}

impl Lit {
    pub fn not(self) -> Lit {
        Lit { var: self.var, neg: !self.neg }
    }
    fn code(self) -> i64 {
        if self.neg { -(self.var as i64) - 1 } else { self.var as i64 }
    }
    pub fn holds(self, values: &[i64]) -> bool {
        (values[self.var] != 0) != self.neg
    }
}

/// lb <= sum(coef * var) <= ub, enforced only when every literal in `only_if` holds.
#[derive(Clone, Debug)]
pub struct Linear {
    pub rule: String,
    pub terms: Vec<(Var, i64)>,
    pub lb: i64,
    pub ub: i64,
    pub only_if: Vec<Lit>,
}

#[derive(Clone, Debug)]
pub struct Clause {
    pub rule: String,
    pub lits: Vec<Lit>,
}

#[derive(Default, Clone, Debug)]
pub struct Model {
    pub name: String,
    pub var_names: Vec<String>,
    pub bounds: Vec<(i64, i64)>,
    pub linear: Vec<Linear>,
    pub clauses: Vec<Clause>,
    pub objectives: Vec<Vec<(Var, i64)>>,
}

const INF: i64 = i64::MAX / 4;

impl Model {
    pub fn int(&mut self, name: impl Into<String>, lb: i64, ub: i64) -> Var {
        self.var_names.push(name.into());
        self.bounds.push((lb, ub));
        self.var_names.len() - 1
    }
    pub fn boolean(&mut self, name: impl Into<String>) -> Lit {
        Lit { var: self.int(name, 0, 1), neg: false }
    }
    pub fn add(&mut self, rule: &str, terms: Vec<(Var, i64)>, lb: i64, ub: i64, only_if: Vec<Lit>) {
        self.linear.push(Linear { rule: rule.to_string(), terms, lb, ub, only_if });
    }
    /// a - b >= d (when the literals hold): the shape of almost every spacing rule.
    pub fn ge(&mut self, rule: &str, a: Var, b: Var, d: i64, only_if: Vec<Lit>) {
        self.add(rule, vec![(a, 1), (b, -1)], d, INF, only_if);
    }
    pub fn eq(&mut self, rule: &str, a: Var, b: Var, d: i64) {
        self.add(rule, vec![(a, 1), (b, -1)], d, d, vec![]);
    }
    pub fn clause(&mut self, rule: &str, lits: Vec<Lit>) {
        self.clauses.push(Clause { rule: rule.to_string(), lits });
    }
    pub fn exactly_one(&mut self, rule: &str, lits: &[Lit]) {
        let terms = lits.iter().map(|l| { assert!(!l.neg); (l.var, 1) }).collect();
        self.add(rule, terms, 1, 1, vec![]);
    }

    /// Removes every constraint of one rule (a planted fault); returns how many went.
    pub fn drop_rule(&mut self, rule: &str) -> usize {
        let before = self.linear.len() + self.clauses.len();
        self.linear.retain(|c| c.rule != rule);
        self.clauses.retain(|c| c.rule != rule);
        before - self.linear.len() - self.clauses.len()
    }

    /// Every constraint that a full assignment breaks, as "rule: text".
    pub fn violations(&self, values: &[i64]) -> Vec<String> {
        let mut out = Vec::new();
        for (v, (lb, ub)) in self.bounds.iter().enumerate() {
            if values[v] < *lb || values[v] > *ub {
                out.push(format!("bounds: {} = {} outside [{lb}, {ub}]", self.var_names[v], values[v]));
            }
        }
        for c in &self.linear {
            if c.only_if.iter().all(|l| l.holds(values)) {
                let s: i64 = c.terms.iter().map(|(v, k)| values[*v] * k).sum();
                if s < c.lb || s > c.ub {
                    let names: Vec<String> = c.terms.iter().map(|(v, k)| format!("{k}*{}", self.var_names[*v])).collect();
                    out.push(format!("{}: {} = {s} outside [{}, {}]", c.rule, names.join(" + "), c.lb, c.ub));
                }
            }
        }
        for c in &self.clauses {
            if !c.lits.iter().any(|l| l.holds(values)) {
                let names: Vec<&str> = c.lits.iter().map(|l| self.var_names[l.var].as_str()).collect();
                out.push(format!("{}: none of {} holds", c.rule, names.join(" | ")));
            }
        }
        out
    }

    pub fn to_json(&self, seed: i64, max_conflicts: i64, max_dtime: f64) -> String {
        #[derive(Serialize)]
        struct J<'a> {
            name: &'a str,
            seed: i64,
            max_conflicts: i64,
            max_deterministic_time: f64,
            vars: Vec<(&'a str, i64, i64)>,
            linear: Vec<(&'a str, Vec<(usize, i64)>, i64, i64, Vec<i64>)>,
            clauses: Vec<(&'a str, Vec<i64>)>,
            objectives: &'a Vec<Vec<(Var, i64)>>,
        }
        let j = J {
            name: &self.name,
            seed,
            max_conflicts,
            max_deterministic_time: max_dtime,
            vars: self.var_names.iter().zip(&self.bounds).map(|(n, b)| (n.as_str(), b.0, b.1)).collect(),
            linear: self
                .linear
                .iter()
                .map(|c| {
                    (c.rule.as_str(), c.terms.clone(), c.lb.max(-INF), c.ub.min(INF), c.only_if.iter().map(|l| l.code()).collect())
                })
                .collect(),
            clauses: self.clauses.iter().map(|c| (c.rule.as_str(), c.lits.iter().map(|l| l.code()).collect())).collect(),
            objectives: &self.objectives,
        };
        serde_json::to_string(&j).expect("model serialises")
    }
}

// ----------------------------------------------------------------------------------------
// The cell as columns: each column is one gate net crossing an nfet and a pfet.

#[derive(Clone, Debug)]
pub struct Column {
    pub gate: String,
    pub n: usize, // index into netlist.devices
    pub p: usize,
}

pub fn columns(net: &Netlist) -> Result<Vec<Column>> {
    let mut gates: Vec<String> = Vec::new();
    for d in &net.devices {
        if !gates.contains(&d.gate) {
            gates.push(d.gate.clone());
        }
    }
    let mut cols = Vec::new();
    for g in gates {
        let ns: Vec<usize> = (0..net.devices.len()).filter(|&i| net.devices[i].gate == g && net.devices[i].kind == Kind::N).collect();
        let ps: Vec<usize> = (0..net.devices.len()).filter(|&i| net.devices[i].gate == g && net.devices[i].kind == Kind::P).collect();
        if ns.len() != ps.len() {
            let line = net.devices.iter().find(|d| d.gate == g).unwrap().line;
            return Err(Error::at(&net.file, line, format!(
                "gate net {g} drives {} nfets and {} pfets; the template pairs every nfet with a pfet in one column",
                ns.len(), ps.len())));
        }
        for (n, p) in ns.into_iter().zip(ps) {
            cols.push(Column { gate: g.clone(), n, p });
        }
    }
    Ok(cols)
}

/// Terminals (left, right) of a device in its column, after the flip.
pub fn terminals(net: &Netlist, dev: usize, flip: bool) -> (String, String) {
    let d = &net.devices[dev];
    if flip { (d.drain.clone(), d.source.clone()) } else { (d.source.clone(), d.drain.clone()) }
}

/// A net needs a contact wherever it meets diffusion unless it only joins two
/// diffusion terminals and nothing else (the inner node of a series stack).
pub fn net_is_external(net: &Netlist, name: &str) -> bool {
    if net.pin(name).is_some() || Netlist::is_supply(name) {
        return true;
    }
    let diff = net.devices.iter().map(|d| (d.drain == name) as usize + (d.source == name) as usize).sum::<usize>();
    let gate = net.devices.iter().filter(|d| d.gate == name).count();
    gate > 0 || diff != 2
}

/// Rule distances used by both stages, in model units (the 5 nm grid).
#[derive(Clone, Debug)]
pub struct Dist {
    pub gate_l: i64,
    pub poly2: i64,
    pub poly2_half: i64,
    pub poly7: i64,
    pub licon: i64,
    pub licon5a: i64,
    pub licon8: i64,
    pub licon8a: i64,
    pub licon11: i64,
    pub licon14: i64,
    pub licon9_psd5a: i64,
    pub licon15: i64,
    pub npc2: i64,
    pub npc2_half: i64,
    pub difftap3: i64,
    pub difftap3_half: i64,
    pub li1: i64,
    pub li3: i64,
    pub li3_half: i64,
    pub li5: i64,
    pub li6_len: i64,
    pub site: i64,
    pub row: i64,
    pub li_x_pitch: i64,
    pub li_x_off: i64,
    pub li_y_pitch: i64,
    pub li_y_off: i64,
    pub rail_li_half: i64,
}

fn u(nm: i64) -> i64 {
    assert!(nm % GRID_NM == 0, "{nm} nm is off grid");
    nm / GRID_NM
}

impl Dist {
    pub fn new(r: &Rules, t: &Template) -> Result<Dist> {
        let li1 = r.nm("li.1")?;
        Ok(Dist {
            gate_l: u(r.nm("poly.1a")?.max(t.gate_l)),
            poly2: u(r.nm("poly.2")?),
            poly2_half: u(r.half_nm("poly.2")?),
            poly7: u(r.nm("poly.7")?),
            licon: u(r.nm("licon.1")?),
            licon5a: u(r.nm("licon.5a")?),
            licon8: u(r.nm("licon.8")?),
            licon8a: u(r.nm("licon.8a")?),
            licon11: u(r.nm("licon.11")?),
            licon14: u(r.nm("licon.14")?),
            licon9_psd5a: u(r.nm("licon.9")? + r.nm("psd.5a")?),
            licon15: u(r.nm("licon.15")?),
            npc2: u(r.nm("npc.2")?),
            npc2_half: u(r.half_nm("npc.2")?),
            difftap3: u(r.nm("difftap.3")?),
            difftap3_half: u(r.half_nm("difftap.3")?),
            li1: u(li1),
            li3: u(r.nm("li.3")?),
            li3_half: u(r.half_nm("li.3")?),
            li5: u(r.nm("li.5")?),
            // a lone li1 bar of width li.1 must be this long to meet li.6
            li6_len: u(((r.area_nm2("li.6")? + li1 - 1) / li1 + GRID_NM - 1) / GRID_NM * GRID_NM),
            site: u(t.site_w),
            row: u(t.row_h),
            li_x_pitch: u(t.li_x_pitch),
            li_x_off: u(t.li_x_offset),
            li_y_pitch: u(t.li_y_pitch),
            li_y_off: u(t.li_y_offset),
            rail_li_half: u(t.rail_li_w) / 2,
        })
    }
    /// Gate-to-gate pitch over a contacted shared region.
    pub fn pitch_contacted(&self) -> i64 {
        self.gate_l + 2 * self.licon11 + self.licon
    }
    pub fn pitch_plain(&self) -> i64 {
        self.gate_l + self.poly2
    }
    /// Gate centre to the far edge of a contacted diffusion end.
    pub fn end_reach(&self) -> i64 {
        (self.gate_l / 2 + self.licon11 + self.licon + self.licon5a).max(self.gate_l / 2 + self.poly7)
    }
    pub fn pitch_break(&self) -> i64 {
        2 * self.end_reach() + self.difftap3
    }
}

// ----------------------------------------------------------------------------------------
// Stage 1: topology.

pub struct TopologyVars {
    pub at: Vec<Vec<Lit>>,       // at[c][k]: column c in slot k
    pub flip: Vec<[Lit; 2]>,     // flip[c][row]
    pub share: Vec<[Lit; 2]>,    // share[j][row]: slots j and j+1 share diffusion
}

pub fn topology_model(net: &Netlist, cols: &[Column], d: &Dist) -> (Model, TopologyVars) {
    let n = cols.len();
    let mut m = Model { name: format!("{}-topology", net.name), ..Default::default() };
    let at: Vec<Vec<Lit>> = (0..n).map(|c| (0..n).map(|k| m.boolean(format!("at[{c}][{k}]"))).collect()).collect();
    for c in 0..n {
        m.exactly_one("order", &at[c]);
    }
    for k in 0..n {
        let col: Vec<Lit> = (0..n).map(|c| at[c][k]).collect();
        m.exactly_one("order", &col);
    }
    let flip: Vec<[Lit; 2]> = (0..n).map(|c| [m.boolean(format!("flipN[{c}]")), m.boolean(format!("flipP[{c}]"))]).collect();
    // y[r][c][k][f]: column c in slot k with flip f in row r
    let mut y = vec![vec![vec![[Lit { var: 0, neg: false }; 2]; n]; n]; 2];
    for r in 0..2 {
        for c in 0..n {
            for k in 0..n {
                for f in 0..2 {
                    let v = m.boolean(format!("y[{r}][{c}][{k}][{f}]"));
                    let fl = if f == 1 { flip[c][r] } else { flip[c][r].not() };
                    // v == at AND fl
                    m.clause("order", vec![v.not(), at[c][k]]);
                    m.clause("order", vec![v.not(), fl]);
                    m.clause("order", vec![v, at[c][k].not(), fl.not()]);
                    y[r][c][k][f] = v;
                }
            }
        }
    }
    let dev = |c: usize, r: usize| if r == 0 { cols[c].n } else { cols[c].p };
    let mut nets: Vec<String> = Vec::new();
    for dv in &net.devices {
        for s in [&dv.drain, &dv.source] {
            if !nets.contains(s) {
                nets.push(s.clone());
            }
        }
    }
    let mut share = Vec::new();
    let mut width_terms = Vec::new();
    let mut break_terms = Vec::new();
    for j in 0..n.saturating_sub(1) {
        let sh = [m.boolean(format!("shareN[{j}]")), m.boolean(format!("shareP[{j}]"))];
        let gap = m.int(format!("gap[{j}]"), 0, d.pitch_break());
        width_terms.push((gap, 1));
        for r in 0..2 {
            // sharing needs the same net on both sides of the boundary
            for mname in &nets {
                let mut terms = Vec::new();
                for c in 0..n {
                    for f in 0..2 {
                        let (l, rt) = terminals(net, dev(c, r), f == 1);
                        if rt == *mname {
                            terms.push((y[r][c][j][f].var, 1));
                        }
                        if l == *mname {
                            terms.push((y[r][c][j + 1][f].var, -1));
                        }
                    }
                }
                m.add("diffusion sharing", terms, 0, 0, vec![sh[r]]);
            }
            // width: a contacted shared region costs the contacted pitch
            let mut ext = vec![(gap, 1)];
            for c in 0..n {
                for f in 0..2 {
                    let (_, rt) = terminals(net, dev(c, r), f == 1);
                    if net_is_external(net, &rt) {
                        ext.push((y[r][c][j][f].var, -(d.pitch_contacted() - d.pitch_plain())));
                    }
                }
            }
            m.add("licon.11", ext, d.pitch_plain(), INF, vec![sh[r]]);
            m.add("difftap.3", vec![(gap, 1)], d.pitch_break(), INF, vec![sh[r].not()]);
            let b = m.boolean(format!("break[{j}][{r}]"));
            m.clause("count", vec![b, sh[r]]);
            break_terms.push((b.var, 1));
        }
        share.push(sh);
    }
    m.objectives.push(width_terms);
    m.objectives.push(break_terms);
    (m, TopologyVars { at, flip, share })
}

/// The decoded topology: slots in order, each with its column, flips and sharing.
#[derive(Clone, Debug)]
pub struct Topology {
    pub slots: Vec<usize>,      // column index per slot
    pub flips: Vec<[bool; 2]>,  // per slot
    pub share: Vec<[bool; 2]>,  // per boundary between slot j and j+1
}

impl Topology {
    pub fn decode(tv: &TopologyVars, values: &[i64]) -> Topology {
        let n = tv.at.len();
        let mut slots = vec![0; n];
        for c in 0..n {
            for k in 0..n {
                if tv.at[c][k].holds(values) {
                    slots[k] = c;
                }
            }
        }
        let flips = slots.iter().map(|&c| [tv.flip[c][0].holds(values), tv.flip[c][1].holds(values)]).collect();
        let share = tv.share.iter().map(|s| [s[0].holds(values), s[1].holds(values)]).collect();
        Topology { slots, flips, share }
    }
}

// ----------------------------------------------------------------------------------------
// Stage 2: geometry for a fixed topology.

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
}

#[derive(Clone, Debug)]
pub struct LiShape {
    pub net: String,
    pub role: LiRole,
    pub rect: RectVars,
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

#[derive(Clone, Debug)]
pub struct GeometryVars {
    pub sites: Var,
    pub width: Var,
    pub gate_x: Vec<Var>,
    pub poly_track: Vec<Var>,
    pub poly_pad_wide: Vec<Lit>, // licon.8a on the x sides (pad 0.33 wide, 0.27 tall)
    pub pieces: Vec<Piece>,
    pub contacts: Vec<Contact>,
    pub li: Vec<LiShape>,
    pub pin_track: BTreeMap<String, Var>,
    pub trunk_track: BTreeMap<String, Var>,
}

pub struct GeometryInput<'a> {
    pub net: &'a Netlist,
    pub cols: &'a [Column],
    pub topo: &'a Topology,
    pub tpl: &'a Template,
    pub rules: &'a Rules,
    pub par: &'a Parasitics,
    pub max_sites: i64,
}

pub fn geometry_model(g: &GeometryInput) -> Result<(Model, GeometryVars)> {
    let d = Dist::new(g.rules, g.tpl)?;
    let net = g.net;
    let tpl = g.tpl;
    let n = g.topo.slots.len();
    let mut m = Model { name: format!("{}-geometry", net.name), ..Default::default() };
    let wmax = g.max_sites * d.site;
    let sites = m.int("sites", 1, g.max_sites);
    let width = m.int("width", 0, wmax);
    m.add("site", vec![(width, 1), (sites, -d.site)], 0, 0, vec![]);
    let zero = m.int("zero", 0, 0);
    let dev = |k: usize, r: usize| if r == 0 { g.cols[g.topo.slots[k]].n } else { g.cols[g.topo.slots[k]].p };
    let w_of = |k: usize, r: usize| net.devices[dev(k, r)].w_nm;
    // every device must fit its zone of the row (fails with the netlist line)
    let nmax = tpl.nfet_w_max(g.rules)?;
    let pmax = tpl.pfet_w_max(g.rules)?;
    for dv in &net.devices {
        let (lo, hi, zone) = match dv.kind {
            Kind::N => (tpl.nfet_w_min.max(g.rules.nm("difftap.2")?), nmax, "nfet"),
            Kind::P => (tpl.pfet_w_min, pmax, "pfet"),
        };
        if dv.w_nm < lo || dv.w_nm > hi {
            return Err(Error::at(&net.file, dv.line, format!(
                "{} w={} um does not fit the template: a single-finger {zone} must be {}..{} um",
                dv.name, dv.w_nm as f64 / 1000.0, lo as f64 / 1000.0, hi as f64 / 1000.0)));
        }
        if dv.l_nm != tpl.gate_l {
            return Err(Error::at(&net.file, dv.line, format!("{} l={} um: the template draws every gate {} um long",
                dv.name, dv.l_nm as f64 / 1000.0, tpl.gate_l as f64 / 1000.0)));
        }
        if (dv.w_nm - g.rules.nm("licon.1")?) / 2 < g.rules.nm("licon.5c")? {
            return Err(Error::at(&net.file, dv.line, format!("{} is too narrow to hold a contact (licon.5c)", dv.name)));
        }
    }
    // ---- gates
    let gate_x: Vec<Var> = (0..n).map(|k| m.int(format!("gate_x[{k}]"), 0, wmax)).collect();
    let hl = d.gate_l / 2;
    m.ge("poly.2", gate_x[0], zero, hl + d.poly2_half, vec![]);
    m.ge("poly.2", width, gate_x[n - 1], hl + d.poly2_half, vec![]);
    for k in 0..n.saturating_sub(1) {
        m.ge("poly.2", gate_x[k + 1], gate_x[k], d.gate_l + d.poly2, vec![]);
    }
    // ---- diffusion pieces and contacts
    let mut pieces = Vec::new();
    let mut contacts: Vec<Contact> = Vec::new();
    let mut li: Vec<LiShape> = Vec::new();
    let mut cap_terms: BTreeMap<String, Vec<(Var, i64)>> = BTreeMap::new();
    let unit_um = GRID_NM as f64 / 1000.0;
    // a rectangle of li1 with free edges
    let new_rect = |m: &mut Model, name: &str| RectVars {
        l: m.int(format!("{name}.l"), 0, wmax),
        r: m.int(format!("{name}.r"), 0, wmax),
        b: m.int(format!("{name}.b"), -d.row, 2 * d.row),
        t: m.int(format!("{name}.t"), -d.row, 2 * d.row),
    };
    // rails are li1 too: every other net keeps li.3 from them
    for (rail, y) in [("VGND", 0), ("VPWR", d.row)] {
        let rect = new_rect(&mut m, &format!("rail_{rail}"));
        m.eq("template", rect.l, zero, 0);
        m.eq("template", rect.r, width, 0);
        m.add("template", vec![(rect.b, 1)], y - d.rail_li_half, y - d.rail_li_half, vec![]);
        m.add("template", vec![(rect.t, 1)], y + d.rail_li_half, y + d.rail_li_half, vec![]);
        li.push(LiShape { net: rail.into(), role: LiRole::Rail, rect });
    }
    for r in 0..2 {
        let flipped = |k: usize| g.topo.flips[k][r];
        let mut k = 0;
        while k < n {
            let first = k;
            while k + 1 < n && g.topo.share[k][r] {
                k += 1;
            }
            let last = k;
            k += 1;
            let pi = pieces.len();
            let left = m.int(format!("piece[{r}][{pi}].l"), 0, wmax);
            let right = m.int(format!("piece[{r}][{pi}].r"), 0, wmax);
            m.ge("poly.7", gate_x[first], left, hl + d.poly7, vec![]);
            m.ge("poly.7", right, gate_x[last], hl + d.poly7, vec![]);
            // regions: left end, shared inner boundaries, right end
            let mut regions: Vec<(usize, i8, String)> = Vec::new();
            regions.push((first, 1, terminals(net, dev(first, r), flipped(first)).0));
            for j in first + 1..=last {
                let (_, rn) = terminals(net, dev(j - 1, r), flipped(j - 1));
                regions.push((j, 0, rn));
            }
            regions.push((last + 1, -1, terminals(net, dev(last, r), flipped(last)).1));
            for (j, side, nname) in regions {
                let is_ext = net_is_external(net, &nname);
                let (wa, wb) = match side {
                    1 => (w_of(j, r), w_of(j, r)),
                    -1 => (w_of(j - 1, r), w_of(j - 1, r)),
                    _ => (w_of(j - 1, r), w_of(j, r)),
                };
                let wmin = wa.min(wb);
                // switched capacitance of this diffusion region (not for supplies)
                let cj = if r == 0 { g.par.cj_n_area } else { g.par.cj_p_area };
                let per_unit = |wnm: i64| ((cj * unit_um * wnm as f64 / 1000.0 + g.par.cj_perim * 2.0 * unit_um) * 1000.0).round() as i64;
                if !Netlist::is_supply(&nname) {
                    let e = cap_terms.entry(nname.clone()).or_default();
                    match side {
                        1 => { e.push((gate_x[j], per_unit(wa))); e.push((left, -per_unit(wa))); }
                        -1 => { e.push((right, per_unit(wa))); e.push((gate_x[j - 1], -per_unit(wa))); }
                        _ => { e.push((gate_x[j], per_unit(wmin))); e.push((gate_x[j - 1], -per_unit(wmin))); }
                    }
                }
                if side == 0 && !is_ext {
                    continue; // inner node of a series stack: no contact, plain gate pitch
                }
                let x = m.int(format!("contact[{r}][{j}{}].x", ["end", "", "start"][(side + 1) as usize]), 0, wmax);
                let reach = hl + d.licon11 + d.licon / 2;
                if side != 1 {
                    m.ge("licon.11", x, gate_x[j - 1], reach, vec![]);
                }
                if side != -1 {
                    m.ge("licon.11", gate_x[j], x, reach, vec![]);
                }
                if side == 1 {
                    m.ge("licon.5a", x, left, d.licon / 2 + d.licon5a, vec![]);
                }
                if side == -1 {
                    m.ge("licon.5a", right, x, d.licon / 2 + d.licon5a, vec![]);
                }
                let y_nm = if r == 0 { tpl.ndiff_bottom + wmin / 2 } else { tpl.pdiff_top - wmin / 2 };
                let y_nm = y_nm / GRID_NM * GRID_NM;
                let cy = u(y_nm);
                // li1 pad over the contact: li.5 on the x sides or on the y sides
                let pad = new_rect(&mut m, &format!("pad[{r}][{j}]"));
                let on_x = m.boolean(format!("pad[{r}][{j}].li5x"));
                let half = d.licon / 2;
                m.add("li.5", vec![(x, 1), (pad.l, -1), (on_x.var, -d.li5)], half, INF, vec![]);
                m.add("li.5", vec![(pad.r, 1), (x, -1), (on_x.var, -d.li5)], half, INF, vec![]);
                m.add("li.5", vec![(pad.b, 1), (on_x.var, -d.li5)], -INF, cy - half - d.li5, vec![]);
                m.add("li.5", vec![(pad.t, 1), (on_x.var, d.li5)], cy + half + d.li5, INF, vec![]);
                let padi = li.len();
                li.push(LiShape { net: nname.clone(), role: LiRole::DiffPad, rect: pad });
                contacts.push(Contact { row: r, boundary: j, side, net: nname.clone(), x, y_nm, pad: padi });
            }
            pieces.push(Piece { row: r, first, last, left, right });
        }
        // pieces keep difftap.3 from each other and half of it from the cell edges
        let row_pieces: Vec<&Piece> = pieces.iter().filter(|p| p.row == r).collect();
        m.ge("difftap.3", row_pieces[0].left, zero, d.difftap3_half, vec![]);
        m.ge("difftap.3", width, row_pieces.last().unwrap().right, d.difftap3_half, vec![]);
        for w in row_pieces.windows(2) {
            m.ge("difftap.3", w[1].left, w[0].right, d.difftap3, vec![]);
        }
    }
    // ---- poly contacts: one per gate, on a li1 y track inside the channel
    let ntop = (0..n).map(|k| tpl.ndiff_bottom + w_of(k, 0)).max().unwrap();
    let pbot = (0..n).map(|k| tpl.pdiff_top - w_of(k, 1)).min().unwrap();
    let mut poly_track = Vec::new();
    let mut poly_pad_wide = Vec::new();
    let ntracks = d.row / d.li_y_pitch;
    let track_y = |m: &mut Model, name: String| -> (Var, Var) {
        let t = m.int(format!("{name}.track"), 0, ntracks - 1);
        let y = m.int(format!("{name}.y"), 0, d.row);
        m.add("track", vec![(y, 1), (t, -d.li_y_pitch)], d.li_y_off, d.li_y_off, vec![]);
        (t, y)
    };
    let mut poly_y = Vec::new();
    for k in 0..n {
        let (t, y) = track_y(&mut m, format!("polycontact[{k}]"));
        m.add("licon.14", vec![(y, 1)], u(ntop) + d.licon14 + d.licon / 2, INF, vec![]);
        m.add("licon.9+psd.5a", vec![(y, 1)], -INF, u(pbot) - d.licon9_psd5a - d.licon / 2, vec![]);
        let wide = m.boolean(format!("polycontact[{k}].licon8a_x"));
        poly_track.push(t);
        poly_pad_wide.push(wide);
        poly_y.push(y);
        // npc (licon.15 around the licon) stays half npc.2 inside the cell
        let npc_half = d.licon / 2 + d.licon15;
        m.ge("npc.2", gate_x[k], zero, npc_half + d.npc2_half, vec![]);
        m.ge("npc.2", width, gate_x[k], npc_half + d.npc2_half, vec![]);
        // the poly pad (licon.8 / licon.8a) keeps poly.2 from the neighbouring gates
        let pad_half_x = d.licon / 2 + d.licon8;
        if k > 0 {
            m.add("poly.2", vec![(gate_x[k], 1), (gate_x[k - 1], -1), (wide.var, -(d.licon8a - d.licon8))], pad_half_x + hl + d.poly2, INF, vec![]);
        }
        if k + 1 < n {
            m.add("poly.2", vec![(gate_x[k + 1], 1), (gate_x[k], -1), (wide.var, -(d.licon8a - d.licon8))], pad_half_x + hl + d.poly2, INF, vec![]);
        }
        m.add("poly.2", vec![(gate_x[k], 1), (wide.var, -(d.licon8a - d.licon8))], pad_half_x + d.poly2_half, INF, vec![]);
        m.add("poly.2", vec![(width, 1), (gate_x[k], -1), (wide.var, -(d.licon8a - d.licon8))], pad_half_x + d.poly2_half, INF, vec![]);
    }
    // poly pads and npc of two gates: apart in x, apart in y, or (npc only) merged on one track
    for a in 0..n {
        for b in a + 1..n {
            let xsep = m.boolean(format!("polypad[{a}][{b}].xsep"));
            let ysep = m.boolean(format!("polypad[{a}][{b}].ysep"));
            let pad_w = d.licon + 2 * d.licon8a;
            m.ge("poly.2", gate_x[b], gate_x[a], pad_w + d.poly2, vec![xsep]);
            let pad_h = d.licon + 2 * d.licon8a;
            let up = m.boolean(format!("polypad[{a}][{b}].up"));
            m.ge("poly.2", poly_y[b], poly_y[a], pad_h + d.poly2, vec![ysep, up]);
            m.ge("poly.2", poly_y[a], poly_y[b], pad_h + d.poly2, vec![ysep, up.not()]);
            m.clause("poly.2", vec![xsep, ysep]);
            let npc_w = d.licon + 2 * d.licon15;
            let nx = m.boolean(format!("npc[{a}][{b}].xsep"));
            let ny = m.boolean(format!("npc[{a}][{b}].ysep"));
            let same = m.boolean(format!("npc[{a}][{b}].merged"));
            m.ge("npc.2", gate_x[b], gate_x[a], npc_w + d.npc2, vec![nx]);
            m.ge("npc.2", poly_y[b], poly_y[a], npc_w + d.npc2, vec![ny, up]);
            m.ge("npc.2", poly_y[a], poly_y[b], npc_w + d.npc2, vec![ny, up.not()]);
            m.eq_if("npc.2", poly_y[a], poly_y[b], 0, vec![same]);
            m.clause("npc.2", vec![nx, ny, same]);
        }
    }
    // ---- li1 routing: every net with two or more li1 terminals gets one trunk on a y track
    let mut nets: Vec<String> = Vec::new();
    for c in &contacts {
        if !Netlist::is_supply(&c.net) && !nets.contains(&c.net) {
            nets.push(c.net.clone());
        }
    }
    for k in 0..n {
        let gnet = &g.cols[g.topo.slots[k]].gate;
        if !nets.contains(gnet) {
            nets.push(gnet.clone());
        }
    }
    let mut trunk_track = BTreeMap::new();
    let mut pin_track = BTreeMap::new();
    let li_per_unit = ((g.par.c_li_area * unit_um * u(170) as f64 * unit_um + g.par.c_li_perim * 2.0 * unit_um) * 1000.0).round() as i64;
    // supply contacts: a strap of li1 straight to the rail
    for c in contacts.iter().filter(|c| Netlist::is_supply(&c.net)) {
        let s = new_rect(&mut m, &format!("strap[{}][{}]", c.row, c.boundary));
        m.ge("li.1", c.x, s.l, d.li1 / 2, vec![]);
        m.ge("li.1", s.r, c.x, d.li1 / 2, vec![]);
        if c.row == 0 {
            m.add("strap", vec![(s.b, 1)], 0, 0, vec![]);
            m.add("strap", vec![(s.t, 1)], u(c.y_nm), u(c.y_nm), vec![]);
        } else {
            m.add("strap", vec![(s.b, 1)], u(c.y_nm), u(c.y_nm), vec![]);
            m.add("strap", vec![(s.t, 1)], d.row, d.row, vec![]);
        }
        li.push(LiShape { net: c.net.clone(), role: LiRole::Strap, rect: s });
    }
    let mut gate_pads = Vec::new();
    for k in 0..n {
        let gnet = g.cols[g.topo.slots[k]].gate.clone();
        let p = new_rect(&mut m, &format!("gatepad[{k}]"));
        let on_x = m.boolean(format!("gatepad[{k}].li5x"));
        let half = d.licon / 2;
        m.add("li.5", vec![(gate_x[k], 1), (p.l, -1), (on_x.var, -d.li5)], half, INF, vec![]);
        m.add("li.5", vec![(p.r, 1), (gate_x[k], -1), (on_x.var, -d.li5)], half, INF, vec![]);
        m.add("li.5", vec![(poly_y[k], 1), (p.b, -1), (on_x.var, d.li5)], half + d.li5, INF, vec![]);
        m.add("li.5", vec![(p.t, 1), (poly_y[k], -1), (on_x.var, d.li5)], half + d.li5, INF, vec![]);
        // the pad stays on its track: no taller than the access square needs
        m.add("track", vec![(p.t, 1), (poly_y[k], -1)], -INF, half + d.li5, vec![]);
        m.add("track", vec![(poly_y[k], 1), (p.b, -1)], -INF, half + d.li5, vec![]);
        gate_pads.push((k, gnet.clone(), li.len()));
        let e = cap_terms.entry(gnet.clone()).or_default();
        e.push((p.r, li_per_unit));
        e.push((p.l, -li_per_unit));
        li.push(LiShape { net: gnet, role: LiRole::GatePad, rect: p });
    }
    for nname in &nets {
        let cs: Vec<Contact> = contacts.iter().filter(|c| &c.net == nname).cloned().collect();
        let gps: Vec<(usize, String, usize)> = gate_pads.iter().filter(|(_, gn, _)| gn == nname).cloned().collect();
        if cs.len() + gps.len() >= 2 {
            let (t, y) = track_y(&mut m, format!("trunk[{nname}]"));
            trunk_track.insert(nname.clone(), t);
            let tr = new_rect(&mut m, &format!("trunk[{nname}]"));
            m.add("track", vec![(tr.b, 1), (y, -1)], -d.li1 / 2, -d.li1 / 2, vec![]);
            m.add("track", vec![(tr.t, 1), (y, -1)], d.li1 / 2, d.li1 / 2, vec![]);
            m.ge("li.6", tr.r, tr.l, d.li6_len, vec![]);
            let e = cap_terms.entry(nname.clone()).or_default();
            e.push((tr.r, li_per_unit));
            e.push((tr.l, -li_per_unit));
            for c in &cs {
                // a riser from the pad to the trunk, li.1 wide, over the contact
                m.ge("li.1", c.x, tr.l, d.li1 / 2, vec![]);
                m.ge("li.1", tr.r, c.x, d.li1 / 2, vec![]);
                let rs = new_rect(&mut m, &format!("riser[{}][{}]", c.row, c.boundary));
                m.ge("li.1", c.x, rs.l, d.li1 / 2, vec![]);
                m.ge("li.1", rs.r, c.x, d.li1 / 2, vec![]);
                m.add("li.1", vec![(rs.r, 1), (rs.l, -1)], d.li1, d.li1, vec![]);
                let cy = u(c.y_nm);
                if c.row == 0 {
                    m.add("riser", vec![(rs.b, 1)], cy, cy, vec![]);
                    m.eq("riser", rs.t, y, d.li1 / 2);
                    m.add("riser", vec![(y, 1)], cy, INF, vec![]);
                    let e = cap_terms.entry(nname.clone()).or_default();
                    e.push((y, li_per_unit));
                } else {
                    m.eq("riser", rs.b, y, -d.li1 / 2);
                    m.add("riser", vec![(rs.t, 1)], cy, cy, vec![]);
                    m.add("riser", vec![(y, 1)], -INF, cy, vec![]);
                    let e = cap_terms.entry(nname.clone()).or_default();
                    e.push((y, -li_per_unit));
                }
                li.push(LiShape { net: nname.clone(), role: LiRole::Riser, rect: rs });
            }
            for (k, _, _) in &gps {
                // a gate pad of this net sits on the trunk
                m.eq("track", poly_track[*k], t, 0);
                m.ge("li.1", gate_x[*k], tr.l, d.li1 / 2, vec![]);
                m.ge("li.1", tr.r, gate_x[*k], d.li1 / 2, vec![]);
            }
            if let Some(pin) = net.pin(nname) {
                if matches!(pin.dir, Dir::Input | Dir::Output) {
                    let a = access(&mut m, &d, tr, nname, wmax);
                    pin_track.insert(nname.clone(), a);
                }
            }
            li.push(LiShape { net: nname.clone(), role: LiRole::Trunk, rect: tr });
        } else if let Some((_, _, pi)) = gps.first() {
            if net.pin(nname).is_some() {
                let a = access(&mut m, &d, li[*pi].rect, nname, wmax);
                pin_track.insert(nname.clone(), a);
            }
        } else if !cs.is_empty() && net.pin(nname).is_some() {
            let a = access(&mut m, &d, li[cs[0].pad].rect, nname, wmax);
            pin_track.insert(nname.clone(), a);
        }
    }
    // ---- li.3 between every two li1 shapes of different nets, and half li.3 from the cell sides
    for (i, s) in li.iter().enumerate() {
        if s.role != LiRole::Rail {
            m.ge("li.3", s.rect.l, zero, d.li3_half, vec![]);
            m.ge("li.3", width, s.rect.r, d.li3_half, vec![]);
            m.ge("li.1", s.rect.r, s.rect.l, d.li1, vec![]);
            m.ge("li.1", s.rect.t, s.rect.b, d.li1, vec![]);
        }
        for j in 0..i {
            let o = &li[j];
            if o.net == s.net {
                continue;
            }
            let opts = [
                (s.rect.l, o.rect.r, "right"),
                (o.rect.l, s.rect.r, "left"),
                (s.rect.b, o.rect.t, "above"),
                (o.rect.b, s.rect.t, "below"),
            ];
            let mut lits = Vec::new();
            for (a, b, dir) in opts {
                let lit = m.boolean(format!("li3[{i}][{j}].{dir}"));
                m.ge("li.3", a, b, d.li3, vec![lit]);
                lits.push(lit);
            }
            m.clause("li.3", lits);
        }
    }
    // ---- objectives: sites, then switched capacitance
    m.objectives.push(vec![(sites, 1)]);
    let mut cap = Vec::new();
    for terms in cap_terms.values() {
        cap.extend(terms.iter().copied());
    }
    m.objectives.push(cap);
    // then the least li1: no shape wider or taller than its connections need
    let mut tidy = Vec::new();
    for s in li.iter().filter(|s| s.role != LiRole::Rail) {
        tidy.extend([(s.rect.r, 1), (s.rect.l, -1), (s.rect.t, 1), (s.rect.b, -1)]);
    }
    m.objectives.push(tidy);
    Ok((m, GeometryVars {
        sites, width, gate_x, poly_track, poly_pad_wide, pieces, contacts, li, pin_track, trunk_track,
    }))
}

/// A pin's li1 must hold an access square centred on an li1 x track (its y is on a track already).
fn access(m: &mut Model, d: &Dist, rect: RectVars, pin: &str, wmax: i64) -> Var {
    let a = m.int(format!("pin[{pin}].xtrack"), 0, wmax / d.li_x_pitch + 1);
    m.add("pin track", vec![(a, d.li_x_pitch), (rect.l, -1)], d.li1 / 2 - d.li_x_off, INF, vec![]);
    m.add("pin track", vec![(rect.r, 1), (a, -d.li_x_pitch)], d.li_x_off + d.li1 / 2, INF, vec![]);
    a
}

impl Model {
    pub fn eq_if(&mut self, rule: &str, a: Var, b: Var, dd: i64, only_if: Vec<Lit>) {
        self.add(rule, vec![(a, 1), (b, -1)], dd, dd, only_if);
    }
}
