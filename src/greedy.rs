//! The baseline: a greedy placer on a coarse grid. Fewest fingers that fit, columns in netlist
//! order, flips chosen to share diffusion with the left neighbour (or else to face the right one
//! with a net it can share), then every gate and contact
//! put left to right at the first grid point the rules allow, tracks and poly-contact positions
//! taken first-fit (li1 before met1). No search beyond first fit, no backtracking. The model
//! judges the result.
use crate::model::{self, Column, DeviceFingers, Dist, GeometryVars, LiRole, Model, Topology, Var};
use crate::netlist::Netlist;

mod fit;
use fit::{first_fit, repair, Fit};
pub use fit::Steps;

/// The greedy grid: 0.05 um, the manual-layout grid.
pub const GRID_UNITS: i64 = 10;

fn snap(v: i64) -> i64 {
    (v + GRID_UNITS - 1).div_euclid(GRID_UNITS) * GRID_UNITS
}

/// The fewest fingers per device that leave one poly-contact track free for all of them; the
/// nfet and pfet fingers of one gate net paired in columns (never a split gate), the rest alone.
pub fn topology(net: &Netlist, devs: &[DeviceFingers], d: &Dist) -> Option<Topology> {
    let pick = (0..d.ntracks()).find_map(|t| {
        let (bn, bp) = d.channel_bounds(t);
        devs.iter()
            .map(|df| (0..df.options.len()).find(|&o| df.widest(o) <= if df.row == 0 { bn } else { bp }))
            .collect::<Option<Vec<usize>>>()
    })?;
    let mut cols = Vec::new();
    let mut gates: Vec<&str> = Vec::new();
    for dv in &net.devices {
        if !gates.contains(&dv.gate.as_str()) {
            gates.push(&dv.gate);
        }
    }
    for g in gates {
        // this gate's fingers per row, in netlist order
        let mut rows: [Vec<(usize, i64)>; 2] = [vec![], vec![]];
        for (i, df) in devs.iter().enumerate().filter(|(_, df)| df.gate == g) {
            rows[df.row].extend(df.options[pick[i]].iter().map(|&w| (df.dev, w)));
        }
        for k in 0..rows[0].len().max(rows[1].len()) {
            let mut col = Column { dev: [None, None], gate: [None, None], width: [0, 0] };
            for r in 0..2 {
                if let Some(&(dv, w)) = rows[r].get(k) {
                    col.dev[r] = Some(dv);
                    col.gate[r] = Some(g.to_string());
                    col.width[r] = w;
                }
            }
            cols.push(col);
        }
    }
    let n = cols.len();
    // left to right; the first column's flip is the one that lets more neighbours share
    let chain = |first: [bool; 2]| {
        let mut flips = vec![[false; 2]; n];
        let mut share = vec![[false; 2]; n.saturating_sub(1)];
        flips[0] = first;
        for k in 1..n {
            for r in (0..2).filter(|&r| cols[k].has(r)) {
                if cols[k - 1].has(r) {
                    let (_, right) = model::terminals(net, cols[k - 1].dev(r), flips[k - 1][r]);
                    if let Some(f) = [false, true].into_iter().find(|&f| model::terminals(net, cols[k].dev(r), f).0 == right) {
                        flips[k][r] = f;
                        share[k - 1][r] = true;
                        continue;
                    }
                }
                // no share on the left: face the right neighbour with a net it can share
                if k + 1 < n && cols[k + 1].has(r) {
                    let next = [false, true].map(|f| model::terminals(net, cols[k + 1].dev(r), f).0);
                    if let Some(f) = [false, true].into_iter().find(|&f| next.contains(&model::terminals(net, cols[k].dev(r), f).1)) {
                        flips[k][r] = f;
                    }
                }
            }
        }
        (flips, share)
    };
    let shared = |s: &Vec<[bool; 2]>| s.iter().flatten().filter(|&&x| x).count();
    let mut best = chain([false, false]);
    for first in [[true, false], [false, true], [true, true]] {
        let c = chain(first);
        if shared(&c.1) > shared(&best.1) {
            best = c;
        }
    }
    let (flips, share) = best;
    Some(Topology { cols, flips, share })
}

/// Places a fixed topology greedily and returns values for every model variable; the caller reads
/// `steps` to learn whether the limit cut the search short.
pub fn place(net: &Netlist, topo: &Topology, m: &Model, gv: &GeometryVars, d: &Dist, steps: &Steps) -> Vec<i64> {
    let mut v: Vec<Option<i64>> = vec![None; m.var_names.len()];
    let n = gv.gate_x.len();
    let hl = d.gate_l / 2;
    let reach = hl + d.licon11 + d.licon / 2;
    // a signal contact's riser must clear the gate pads beside it: pad, li.3, riser
    let riser_clear = d.li1 / 2 + d.li3 + d.li1 / 2;
    let signal = |name: &str| !Netlist::is_supply(name);
    // a second supply's well (model/wells.rs): its pfet pieces start past the neighbour's well
    // and nwell.2a; the VPWR pfet pieces start nwell.2a past the second well
    let wells = gv.well.as_ref().map(|_| WellFloors::new(m, d));
    let mut second_span: Option<(i64, i64)> = None; // the second well's pfet pieces, left and right
    let in_second = |k: usize| topo.cols[k].has(1) && net.in_second_well(topo.cols[k].dev(1));
    // ---- x: left to right
    let mut x_floor = 0i64;
    for k in 0..n {
        let mut gx = snap(x_floor.max(hl + d.poly2_half).max(d.difftap3_half + d.end_reach()));
        if k > 0 {
            let prev = v[gv.gate_x[k - 1]].unwrap();
            gx = gx.max(snap(prev + d.pitch_plain()));
            // a row that narrows between shared neighbours needs poly.7 + poly.4 (model: diffusion.rs)
            if (0..2).any(|r| topo.share[k - 1][r] && topo.cols[k - 1].w(r) != topo.cols[k].w(r)) {
                gx = gx.max(snap(prev + d.gate_l + d.poly7 + d.poly4));
            }
        }
        // contacts on the left of this gate fix how far right it must go
        for c in gv.contacts.iter().filter(|c| c.boundary == k && c.side != -1) {
            let need = if signal(&c.net) { reach.max(riser_clear) } else { reach };
            let cx = if k == 0 || c.side == 1 {
                // the previous piece of this row, if any, ends; keep difftap.3
                let prev = gv.pieces.iter().filter(|p| p.row == c.row && p.last < k).max_by_key(|p| p.last);
                let mut left = prev.map(|p| v[p.right].unwrap() + d.difftap3).unwrap_or(d.difftap3_half);
                if let Some(f) = &wells {
                    if in_second(k) {
                        // an nfet under a second-well pfet starts with it, clear of the tap's bar and pad
                        left = left.max(f.second_piece_left());
                    } else if c.row == 1 {
                        left = left.max(f.vpwr_piece_left(second_span));
                    }
                }
                snap(left + d.licon5a + d.licon / 2)
            } else {
                snap(v[gv.gate_x[k - 1]].unwrap() + need)
            };
            v[c.x] = Some(cx);
            gx = gx.max(snap(cx + need));
        }
        // gates stand on li1 x tracks, so a gate pin is reached without a jog
        let gx = d.li_x_off + ((gx - d.li_x_off + d.li_x_pitch - 1).div_euclid(d.li_x_pitch)) * d.li_x_pitch;
        v[gv.gate_x[k]] = Some(gx);
        // contacts right of this gate that end a piece
        for c in gv.contacts.iter().filter(|c| c.boundary == k + 1 && c.side == -1) {
            let need = if signal(&c.net) { reach.max(riser_clear) } else { reach };
            v[c.x] = Some(snap(gx + need));
            let p = gv.pieces.iter().find(|p| p.row == c.row && p.last == k).unwrap();
            v[p.right] = Some((v[c.x].unwrap() + d.licon / 2 + d.licon5a).max(gx + hl + d.poly7));
            if c.row == 1 && in_second(k) {
                let first = v[gv.gate_x[p.first]].unwrap();
                let cl = gv.contacts.iter().find(|q| q.row == 1 && q.boundary == p.first && q.side == 1).map(|q| v[q.x].unwrap()).unwrap();
                let left = (cl - d.licon / 2 - d.licon5a).min(first - hl - d.poly7);
                let span = second_span.get_or_insert((left, left));
                *span = (span.0.min(left), span.1.max(v[p.right].unwrap()));
            }
        }
        x_floor = gx;
    }
    for p in &gv.pieces {
        let first = v[gv.gate_x[p.first]].unwrap();
        let c = gv.contacts.iter().find(|c| c.row == p.row && c.boundary == p.first && c.side == 1).unwrap();
        v[p.left] = Some((v[c.x].unwrap() - d.licon / 2 - d.licon5a).min(first - hl - d.poly7));
        if v[p.right].is_none() {
            v[p.right] = Some(v[gv.gate_x[p.last]].unwrap() + hl + d.poly7);
        }
    }
    if let (Some(w), Some(f), Some((_, r))) = (&gv.well, &wells, second_span) {
        // the well from its least left edge around its pieces (nwell.1 wide at least), the tap and
        // its bar at the well's left, the VPWR well nwell.2a to the right
        let left = f.left_min;
        let right = (r + f.d8).max(left + f.n1);
        v[w.left] = Some(left);
        v[w.right] = Some(right);
        v[w.vpwr_left] = Some(right + f.n2a);
        let tap = left + f.tap_off;
        v[w.tap_x] = Some(tap);
        // the supply's rail over the tap and every strap
        let straps: Vec<i64> = gv.contacts.iter().filter(|c| c.net == w.supply).filter_map(|c| v[c.x]).collect();
        let (lo, hi) = supply_rail(&straps, tap, d);
        v[w.rail.l] = Some(lo);
        v[w.rail.r] = Some(hi);
    }
    // ---- poly contacts on the lowest legal track, over the run's first gate to begin with
    let track_ok = |name: &str, y: i64| {
        // the bounds the model puts on this y (licon.14, licon.9+psd.5a)
        m.linear.iter().filter(|c| c.terms.len() == 1 && m.var_names[c.terms[0].0] == name).all(|c| y >= c.lb && y <= c.ub)
    };
    for (ri, run) in gv.runs.iter().enumerate() {
        let t = (0..d.ntracks()).find(|&t| track_ok(&format!("polycontact[{ri}].y"), d.track_y(t))).unwrap_or(0);
        if let Some(tv) = run.track {
            v[tv] = Some(t);
        }
        v[run.wide.var] = Some(0);
        v[run.x] = Some(v[gv.gate_x[run.first]].unwrap());
    }
    // first fit, judged by the model, in each pad style; the first of the fewest violations wins
    let mut best: Option<Fit> = None;
    for style in 0..4 {
        let fit = first_fit(m, gv, d, v.clone(), style, steps);
        if best.as_ref().map(|b| fit.bad < b.bad).unwrap_or(true) {
            best = Some(fit);
        }
    }
    let best = best.unwrap();
    if best.bad == 0 {
        return best.values;
    }
    repair(m, gv, d, best, steps)
}

/// The second supply's li1 rail: over every strap, and li.5 past the tap's licon on both sides.
fn supply_rail(straps: &[i64], tap: i64, d: &Dist) -> (i64, i64) {
    let reach = d.licon / 2 + d.li5;
    let lo = straps.iter().map(|x| x - d.li1 / 2).chain([tap - reach]).min().unwrap();
    let hi = straps.iter().map(|x| x + d.li1 / 2).chain([tap + reach]).max().unwrap();
    (lo, hi.max(lo + d.li6_len))
}

/// The second well's bounds the greedy placer must respect, read off the model's own constraints.
struct WellFloors {
    /// least left edge of the second well (a neighbour's well plus nwell.2a)
    left_min: i64,
    /// the tap's centre from the well's left edge (difftap.10)
    tap_off: i64,
    /// from the tap's centre to the first pfet piece's left edge: the bar over the tap keeps li.3
    /// from the first contact's pad
    bar_clear: i64,
    n2a: i64,
    n1: i64,
    d8: i64,
}

impl WellFloors {
    fn new(m: &Model, d: &Dist) -> WellFloors {
        let bound = |rule: &str, one_var: bool| {
            m.linear.iter().filter(|c| c.rule == rule && (c.terms.len() == 1) == one_var).map(|c| c.lb).max().unwrap_or(0)
        };
        WellFloors {
            left_min: bound("nwell.2a", true),
            tap_off: bound("difftap.10", false),
            // li1: the bar, li.3, a pad with li.5; met1: the supply's pad, m1.2, a trunk's reach past its mcon
            bar_clear: (d.li1 + d.li3 + d.li5).max(2 * (d.ct1 / 2 + d.m1_5) + d.m1_2) - d.licon5a - d.licon / 2,
            n2a: bound("nwell.2a", false),
            n1: bound("nwell.1", false).max(0),
            d8: bound("difftap.8", false),
        }
    }
    fn second_piece_left(&self) -> i64 {
        (self.left_min + self.d8).max(self.left_min + self.tap_off + self.bar_clear)
    }
    /// a VPWR pfet piece: past the second well's pieces (or its least width) and nwell.2a
    fn vpwr_piece_left(&self, second: Option<(i64, i64)>) -> i64 {
        match second {
            Some((_, r)) => (r + self.d8).max(self.left_min + self.n1) + self.n2a + self.d8,
            None => 0,
        }
    }
}

/// A net's trunk: its track variable, the track, and whether it runs on met1.
type Trunk = (Var, i64, bool);

/// Draws li1 and sizes the cell for one choice of pad sides, poly contacts and trunk tracks.
fn finish(m: &Model, gv: &GeometryVars, d: &Dist, mut v: Vec<Option<i64>>, pads_on_x: bool, gate_pads_on_x: bool, tracks: &[Trunk]) -> Vec<i64> {
    let n = gv.gate_x.len();
    let hl = d.gate_l / 2;
    let half = d.licon / 2;
    let u = |nm: i64| nm / crate::rules::GRID_NM;
    for &(tv, t, _) in tracks {
        v[tv] = Some(t);
    }
    for (_, &tv) in &gv.trunk_track {
        if v[tv].is_none() {
            v[tv] = Some(0);
        }
    }
    let run_y = |v: &Vec<Option<i64>>, ri: usize| d.track_y(v[gv.runs[ri].track.expect("the baseline never splits a gate")].unwrap());
    let trunk_y = |v: &Vec<Option<i64>>, net: &str| d.track_y(v[gv.trunk_track[net]].unwrap());
    // ---- li1 shapes: pads with li.5 on one pair of sides, straps, risers and drops 0.17 wide
    let xmid = |x: i64| (x - d.li1 / 2, x + d.li1 / 2);
    for s in &gv.li {
        let (l, r, b, t);
        match s.role {
            LiRole::Rail => continue,
            LiRole::DiffPad => {
                let c = &gv.contacts[s.owner.unwrap()];
                let cx = v[c.x].unwrap();
                let (ex, ey) = if pads_on_x { (d.li5, 0) } else { (0, d.li5) };
                (l, r) = (cx - half - ex, cx + half + ex);
                b = u(c.y_nm) - half - ey;
                t = u(c.y_nm) + half + ey;
            }
            LiRole::GatePad => {
                let ri = s.owner.unwrap();
                let (x, y) = (v[gv.runs[ri].x].unwrap(), run_y(&v, ri));
                let (ex, ey) = if gate_pads_on_x { (d.li5, 0) } else { (0, d.li5) };
                (l, r) = (x - half - ex, x + half + ex);
                b = y - half - ey;
                t = y + half + ey;
            }
            LiRole::Strap | LiRole::Riser => {
                let c = &gv.contacts[s.owner.unwrap()];
                (l, r) = xmid(v[c.x].unwrap());
                let cy = u(c.y_nm);
                let end = if s.role == LiRole::Strap {
                    let second = gv.well.as_ref().filter(|w| w.supply == c.net).map(|w| w.rail_top);
                    if c.row == 0 { 0 } else { second.unwrap_or(d.row) }
                } else {
                    trunk_y(&v, &s.net) + if c.row == 0 { d.li1 / 2 } else { -d.li1 / 2 }
                };
                b = cy.min(end);
                t = cy.max(end);
            }
            LiRole::SupplyBar => {
                let w = gv.well.as_ref().expect("a supply bar belongs to a second well");
                (l, r) = xmid(v[w.tap_x].unwrap());
                (b, t) = (w.bar_bottom, w.rail_top);
            }
            LiRole::Drop => {
                let ri = s.owner.unwrap();
                (l, r) = xmid(v[gv.runs[ri].x].unwrap());
                let (py, ty) = (run_y(&v, ri), trunk_y(&v, &s.net));
                b = py.min(ty) - d.li1 / 2;
                t = py.max(ty) + d.li1 / 2;
            }
            LiRole::Trunk => {
                // spans its terminals
                let xs: Vec<i64> = gv.contacts.iter().filter(|c| c.net == s.net).map(|c| v[c.x].unwrap())
                    .chain(gv.runs.iter().filter(|r| r.net == s.net).map(|r| v[r.x].unwrap()))
                    .collect();
                let y = trunk_y(&v, &s.net);
                l = xs.iter().min().unwrap() - d.li1 / 2;
                r = (xs.iter().max().unwrap() + d.li1 / 2).max(l + d.li6_len);
                b = y - d.li1 / 2;
                t = y + d.li1 / 2;
            }
        }
        v[s.rect.l] = Some(l);
        v[s.rect.r] = Some(r);
        v[s.rect.b] = Some(b);
        v[s.rect.t] = Some(t);
    }
    // ---- pins: stretch the pin's shape to the nearest li1 x track
    for (pin, &a) in &gv.pin_track {
        let s = gv.li.iter().find(|s| &s.net == pin && s.role == LiRole::Trunk)
            .or_else(|| gv.li.iter().find(|s| &s.net == pin && s.role == LiRole::GatePad))
            .or_else(|| gv.li.iter().find(|s| &s.net == pin && s.role == LiRole::DiffPad))
            .unwrap();
        let (l, r) = (v[s.rect.l].unwrap(), v[s.rect.r].unwrap());
        let mid = (l + r) / 2;
        let idx = ((mid - d.li_x_off) as f64 / d.li_x_pitch as f64).round().max(0.0) as i64;
        let xt = d.li_x_off + idx * d.li_x_pitch;
        v[s.rect.l] = Some(l.min(xt - d.li1 / 2));
        v[s.rect.r] = Some(r.max(xt + d.li1 / 2));
        v[a] = Some(idx);
    }
    // met1 trunks where the first fit put one: an mcon at each terminal, m1.4 above and below,
    // m1.5 past the outer ones, m1.6 length
    for t in &gv.met1 {
        let on = tracks.iter().any(|&(tv, _, m1)| m1 && tv == gv.trunk_track[&t.net]);
        v[t.on.var] = Some(on as i64);
        let xs: Vec<i64> = t.xs.iter().map(|&x| v[x].unwrap()).collect();
        let (reach, half_h) = (d.ct1 / 2 + d.m1_5, d.ct1 / 2 + d.m1_4);
        let y = trunk_y(&v, &t.net);
        let l = xs.iter().min().unwrap() - reach;
        v[t.rect.l] = Some(l);
        v[t.rect.r] = Some((xs.iter().max().unwrap() + reach).max(l + d.m1_6_len));
        v[t.rect.b] = Some(y - half_h);
        v[t.rect.t] = Some(y + half_h);
    }
    for (i, name) in m.var_names.iter().enumerate() {
        if name.ends_with(".li5x") {
            let on_x = if name.starts_with("gatepad[") { gate_pads_on_x } else { pads_on_x };
            v[i] = Some(on_x as i64);
        }
    }
    // ---- width: the rightmost requirement, rounded up to whole sites
    let mut right = 0;
    for k in 0..n {
        right = right.max(v[gv.gate_x[k]].unwrap() + hl + d.poly2_half);
    }
    for run in &gv.runs {
        let x = v[run.x].unwrap();
        let pad_half = half + d.licon8;
        v[run.strap.0] = Some((x - pad_half).min(v[gv.gate_x[run.first]].unwrap() - hl));
        v[run.strap.1] = Some((x + pad_half).max(v[gv.gate_x[run.last]].unwrap() + hl));
        right = right.max(x + half + d.licon8 + d.poly2_half);
        right = right.max(x + half + d.licon15 + d.npc2_half);
    }
    for p in &gv.pieces {
        right = right.max(v[p.right].unwrap() + d.difftap3_half);
    }
    for s in gv.li.iter().filter(|s| s.role != LiRole::Rail) {
        right = right.max(v[s.rect.r].unwrap() + d.li3_half);
    }
    for t in gv.met1.iter().filter(|t| v[t.on.var] == Some(1)) {
        right = right.max(v[t.rect.r].unwrap() + d.m1_2_half);
    }
    let sites = (right + d.site - 1) / d.site;
    v[gv.sites] = Some(sites);
    v[gv.width] = Some(sites * d.site);
    complete(m, v)
}

/// Fills the model's helper variables (rails, track y, rect edges and disjunction literals)
/// from the placed ones, so the model can judge the greedy layout.
pub fn complete(m: &Model, mut v: Vec<Option<i64>>) -> Vec<i64> {
    // equalities with one free variable settle rails, track y and the like
    for _ in 0..4 {
        for c in &m.linear {
            if c.lb != c.ub || !c.only_if.is_empty() {
                continue;
            }
            let free: Vec<&(usize, i64)> = c.terms.iter().filter(|(x, _)| v[*x].is_none()).collect();
            if free.len() == 1 && free[0].1.abs() == 1 {
                let rest: i64 = c.terms.iter().filter(|(x, _)| v[*x].is_some()).map(|(x, k)| v[*x].unwrap() * k).sum();
                v[free[0].0] = Some((c.lb - rest) * free[0].1);
            }
        }
    }
    let mut out: Vec<i64> = v.iter().map(|x| x.unwrap_or(0)).collect();
    // the constraints each literal enforces, found once (scanning every constraint for every
    // literal made the baseline of a large cell take minutes)
    let mut enforced_by: Vec<Vec<usize>> = vec![Vec::new(); out.len()];
    for (ci, c) in m.linear.iter().enumerate() {
        for l in &c.only_if {
            if enforced_by[l.var].last() != Some(&ci) {
                enforced_by[l.var].push(ci);
            }
        }
    }
    // a free literal is set when everything it would enforce already holds
    for b in 0..out.len() {
        if v[b].is_some() || m.bounds[b] != (0, 1) {
            continue;
        }
        out[b] = 1;
        let broken = enforced_by[b].iter().map(|&ci| &m.linear[ci]).any(|c| {
            c.only_if.iter().all(|l| l.holds(&out))
                && {
                    let s: i64 = c.terms.iter().map(|(x, k)| out[*x] * k).sum();
                    s < c.lb || s > c.ub
                }
        });
        if broken {
            out[b] = 0;
        }
    }
    out
}
