//! The layout model handed to CP-SAT. Two stages, both minimising width first:
//!  1. topology (fingers.rs, topology.rs): finger counts, column order, source/drain flips
//!     and diffusion sharing;
//!  2. geometry (cell.rs with one file per constraint family: diffusion.rs, poly.rs, li1.rs,
//!     pins.rs): gate and contact x, poly straps and contacts, li1 routes, pin access.
//! Every constraint carries the id of the rule it stands for, so a rule can be dropped
//! (planted faults) and so the same model can check any layout, such as the greedy one.
mod activity;
mod cell;
mod diffusion;
mod fingers;
mod li1;
mod met1;
mod pins;
mod poly;
mod topology;
mod wells;

pub use activity::toggle_rates;
pub use cell::{geometry_model, GeometryInput, GeometryVars, LiRole, Part, PolyRun};
pub use fingers::{devices, DeviceFingers};
pub use topology::{topology_model, Topology};
pub use wells::{WellPlan, WellVars};

use crate::netlist::Netlist;
use crate::rules::{Rules, Template, GRID_NM};
use crate::error::Result;
use serde::Serialize;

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


impl Model {
    pub fn eq_if(&mut self, rule: &str, a: Var, b: Var, dd: i64, only_if: Vec<Lit>) {
        self.add(rule, vec![(a, 1), (b, -1)], dd, dd, only_if);
    }
}

// ----------------------------------------------------------------------------------------
// The cell as columns: each column holds at most one finger of an nfet (row 0) and one of a
// pfet (row 1). Under one gate net they share one poly gate; under two nets the gate is split
// (a poly cut between them, a poly contact for each); a column may hold one device alone.

#[derive(Clone, Debug)]
pub struct Column {
    pub dev: [Option<usize>; 2], // index into netlist.devices, per row
    pub gate: [Option<String>; 2],
    pub width: [i64; 2], // finger widths, nm (0: no device in that row)
}

impl Column {
    pub fn has(&self, row: usize) -> bool {
        self.dev[row].is_some()
    }
    pub fn dev(&self, row: usize) -> usize {
        self.dev[row].expect("a device in this row")
    }
    pub fn w(&self, row: usize) -> i64 {
        self.width[row]
    }
    /// Two devices under different gate nets.
    pub fn split(&self) -> bool {
        self.has(0) && self.has(1) && self.gate[0] != self.gate[1]
    }
    /// The gate nets as the report prints them: "A", or "n/p" for a split or lone device.
    pub fn label(&self) -> String {
        match (&self.gate[0], &self.gate[1]) {
            (Some(a), Some(b)) if a == b => a.clone(),
            (a, b) => format!("{}/{}", a.as_deref().unwrap_or("-"), b.as_deref().unwrap_or("-")),
        }
    }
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
    pub poly4: i64,
    pub poly7: i64,
    pub licon: i64,
    pub licon5a: i64,
    pub licon8: i64,
    pub licon8a: i64,
    pub licon11: i64,
    pub licon14: i64,
    pub licon9_psd5a: i64,
    pub licon15: i64,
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
    pub ndiff_bottom: i64,
    pub pdiff_top: i64,
    pub ct1: i64,
    pub ct2: i64,
    pub m1_4: i64,
    pub m1_5: i64,
    pub m1_2: i64,
    pub m1_2_half: i64,
    pub m1_6_len: i64,
    pub rail_m1_half: i64,
    pub nwell2a: i64,
    pub difftap8: i64,
    pub nwell_ov: i64,
}

/// The length (nm, up to the grid) a bar `width_nm` wide needs to meet an area rule.
fn len_for_area(area_nm2: i64, width_nm: i64) -> i64 {
    ((area_nm2 + width_nm - 1) / width_nm + GRID_NM - 1) / GRID_NM * GRID_NM
}

pub(crate) fn u(nm: i64) -> i64 {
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
            poly4: u(r.nm("poly.4")?),
            poly7: u(r.nm("poly.7")?),
            licon: u(r.nm("licon.1")?),
            licon5a: u(r.nm("licon.5a")?),
            licon8: u(r.nm("licon.8")?),
            licon8a: u(r.nm("licon.8a")?),
            licon11: u(r.nm("licon.11")?),
            licon14: u(r.nm("licon.14")?),
            licon9_psd5a: u(r.nm("licon.9")? + r.nm("psd.5a")?),
            licon15: u(r.nm("licon.15")?),
            npc2_half: u(r.half_nm("npc.2")?),
            difftap3: u(r.nm("difftap.3")?),
            difftap3_half: u(r.half_nm("difftap.3")?),
            li1: u(li1),
            li3: u(r.nm("li.3")?),
            li3_half: u(r.half_nm("li.3")?),
            li5: u(r.nm("li.5")?),
            // a lone li1 bar of width li.1 must be this long to meet li.6
            li6_len: u(len_for_area(r.area_nm2("li.6")?, li1)),
            site: u(t.site_w),
            row: u(t.row_h),
            li_x_pitch: u(t.li_x_pitch),
            li_x_off: u(t.li_x_offset),
            li_y_pitch: u(t.li_y_pitch),
            li_y_off: u(t.li_y_offset),
            rail_li_half: u(t.rail_li_w) / 2,
            ndiff_bottom: u(t.ndiff_bottom),
            pdiff_top: u(t.pdiff_top),
            ct1: u(r.nm("ct.1")?),
            ct2: u(r.nm("ct.2")?),
            m1_4: u(r.nm("m1.4")?),
            m1_5: u(r.nm("m1.5")?),
            m1_2: u(r.nm("m1.2")?),
            m1_2_half: u(r.half_nm("m1.2")?),
            // a met1 trunk as tall as an mcon and m1.4 must be this long to meet m1.6
            m1_6_len: u(len_for_area(r.area_nm2("m1.6")?, r.nm("ct.1")? + 2 * r.nm("m1.4")?)),
            rail_m1_half: u(t.rail_m1_w) / 2,
            nwell2a: u(r.nm("nwell.2a")?),
            difftap8: u(r.nm("difftap.8")?),
            nwell_ov: u(t.nwell_overhang),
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
    /// The most the widest n and p fingers may add up to when a column splits its gate: two poly
    /// contacts stacked in the channel, licon.14 above the ndiff, licon.9 + psd.5a below the
    /// pdiff, each pad licon.8 above and below its contact and poly.2 between the pads.
    pub fn split_room(&self) -> i64 {
        let pads = 2 * self.licon + 2 * self.licon8 + self.poly2; // both contacts, their pads' inner ends, the gap
        (self.pdiff_top - self.ndiff_bottom) - (self.licon14 + self.licon9_psd5a + pads)
    }
    pub fn ntracks(&self) -> i64 {
        self.row / self.li_y_pitch
    }
    pub fn track_y(&self, t: i64) -> i64 {
        self.li_y_off + t * self.li_y_pitch
    }
    /// The widest n and p fingers (model units) that leave a poly contact on track `t`
    /// inside the channel: licon.14 above the ndiff, licon.9 + psd.5a below the pdiff.
    pub fn channel_bounds(&self, t: i64) -> (i64, i64) {
        let y = self.track_y(t);
        let n = y - self.licon / 2 - self.licon14 - self.ndiff_bottom;
        let p = self.pdiff_top - (y + self.licon / 2 + self.licon9_psd5a);
        (n, p)
    }
}

#[cfg(test)]
mod tests {
    use super::Column;

    fn col(n: Option<&str>, p: Option<&str>) -> Column {
        Column {
            dev: [n.map(|_| 0), p.map(|_| 1)],
            gate: [n.map(str::to_string), p.map(str::to_string)],
            width: [n.map_or(0, |_| 360), p.map_or(0, |_| 420)],
        }
    }

    #[test]
    fn shared_split_and_lone_columns() {
        assert!(!col(Some("A"), Some("A")).split());
        assert_eq!(col(Some("A"), Some("A")).label(), "A");
        assert!(col(Some("HI"), Some("LO")).split());
        assert_eq!(col(Some("HI"), Some("LO")).label(), "HI/LO");
        assert!(!col(None, Some("LO")).split());
        assert_eq!(col(None, Some("LO")).label(), "-/LO");
        assert_eq!(col(None, Some("LO")).w(0), 0);
    }
}
