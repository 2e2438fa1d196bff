//! The baseline: a greedy placer on a coarse grid. Columns in netlist order, flips chosen to
//! share diffusion with the left neighbour, then every gate and contact put left to right at
//! the first grid point the rules allow, tracks taken bottom-up. No search, no backtracking.
use crate::model::{self, Column, Dist, GeometryVars, LiRole, Model, Topology, Var};
use crate::netlist::Netlist;

/// The greedy grid: 0.05 um, the manual-layout grid.
pub const GRID_UNITS: i64 = 10;

fn snap(v: i64) -> i64 {
    (v + GRID_UNITS - 1).div_euclid(GRID_UNITS) * GRID_UNITS
}

pub fn topology(net: &Netlist, cols: &[Column]) -> Topology {
    let n = cols.len();
    let slots: Vec<usize> = (0..n).collect();
    let mut flips = vec![[false; 2]; n];
    let mut share = vec![[false; 2]; n.saturating_sub(1)];
    for k in 1..n {
        for r in 0..2 {
            let dev = |c: usize| if r == 0 { cols[c].n } else { cols[c].p };
            let (_, right) = model::terminals(net, dev(k - 1), flips[k - 1][r]);
            for f in [false, true] {
                if model::terminals(net, dev(k), f).0 == right {
                    flips[k][r] = f;
                    share[k - 1][r] = true;
                    break;
                }
            }
        }
    }
    Topology { slots, flips, share }
}

/// Places a fixed topology greedily and returns values for every model variable.
pub fn place(cols: &[Column], topo: &Topology, m: &Model, gv: &GeometryVars, d: &Dist) -> Vec<i64> {
    let gate_net = |k: usize| cols[topo.slots[k]].gate.clone();
    let mut v: Vec<Option<i64>> = vec![None; m.var_names.len()];
    let n = gv.gate_x.len();
    let hl = d.gate_l / 2;
    let reach = hl + d.licon11 + d.licon / 2;
    // a signal contact's riser must clear the gate pads beside it: pad, li.3, riser
    let riser_clear = d.li1 / 2 + d.li3 + d.li1 / 2;
    let signal = |name: &str| !Netlist::is_supply(name);
    // ---- x: left to right
    let mut x_floor = 0i64;
    for k in 0..n {
        let mut gx = snap(x_floor.max(hl + d.poly2_half).max(d.difftap3_half + d.end_reach()));
        if k > 0 {
            gx = gx.max(snap(v[gv.gate_x[k - 1]].unwrap() + d.pitch_plain()));
        }
        // contacts on the left of this gate fix how far right it must go
        for c in gv.contacts.iter().filter(|c| c.boundary == k && c.side != -1) {
            let need = if signal(&c.net) { reach.max(riser_clear) } else { reach };
            let cx = if k == 0 || c.side == 1 {
                let left = if k == 0 { d.difftap3_half } else {
                    // the previous piece of this row ends; keep difftap.3
                    let prev = gv.pieces.iter().find(|p| p.row == c.row && p.last + 1 == k).unwrap();
                    v[prev.right].unwrap() + d.difftap3
                };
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
    // ---- y: poly contacts on the lowest legal track, trunks on the next free ones
    let ntracks = d.row / d.li_y_pitch;
    let track_ok = |m: &Model, name: &str, y: i64| {
        // the bounds the model puts on this track's y (licon.14, licon.9+psd.5a)
        m.linear.iter().filter(|c| c.terms.len() == 1 && m.var_names[c.terms[0].0] == format!("{name}.y")).all(|c| y >= c.lb && y <= c.ub)
    };
    let y_of = |t: i64| d.li_y_off + t * d.li_y_pitch;
    let mut used = Vec::new();
    for k in 0..n {
        let t = (0..ntracks).find(|&t| track_ok(m, &format!("polycontact[{k}]"), y_of(t))).unwrap_or(0);
        v[gv.poly_track[k]] = Some(t);
        v[gv.poly_pad_wide[k].var] = Some(0);
        used.push(t);
    }
    // first fit: diffusion pads with li.5 on their y sides, else on their x sides; each trunk
    // on the lowest track that leaves the layout legal so far, judged by the model
    let mut best: Option<(usize, Vec<i64>)> = None;
    for pads_on_x in [false, true] {
        let mut tracks: Vec<(Var, i64)> = Vec::new();
        for (name, &tv) in &gv.trunk_track {
            let on_gate: Vec<i64> = (0..n).filter(|&k| &gate_net(k) == name).map(|k| v[gv.poly_track[k]].unwrap()).collect();
            let candidates: Vec<i64> = if on_gate.is_empty() { (0..ntracks).collect() } else { on_gate[..1].to_vec() };
            let mut pick = (usize::MAX, candidates[0]);
            for t in candidates {
                let mut trial = tracks.clone();
                trial.push((tv, t));
                let bad = m.violations(&finish(m, gv, d, &gate_net, v.clone(), pads_on_x, &trial)).len();
                if bad < pick.0 {
                    pick = (bad, t);
                }
            }
            tracks.push((tv, pick.1));
        }
        let values = finish(m, gv, d, &gate_net, v.clone(), pads_on_x, &tracks);
        let bad = m.violations(&values).len();
        if best.as_ref().map(|b| bad < b.0).unwrap_or(true) {
            best = Some((bad, values));
        }
    }
    best.unwrap().1
}

/// Draws li1 and sizes the cell for one choice of pad sides and trunk tracks.
fn finish(m: &Model, gv: &GeometryVars, d: &Dist, gate_net: &dyn Fn(usize) -> String, mut v: Vec<Option<i64>>, pads_on_x: bool, tracks: &[(Var, i64)]) -> Vec<i64> {
    let n = gv.gate_x.len();
    let hl = d.gate_l / 2;
    let u = |nm: i64| nm / crate::rules::GRID_NM;
    let y_of = |t: i64| d.li_y_off + t * d.li_y_pitch;
    for &(tv, t) in tracks {
        v[tv] = Some(t);
    }
    for (_, &tv) in &gv.trunk_track {
        if v[tv].is_none() {
            v[tv] = Some(0);
        }
    }
    // ---- li1 shapes: pads extend on the y sides (li.5), straps and risers 0.17 wide
    let xmid = |x: i64| (x - d.li1 / 2, x + d.li1 / 2);
    for s in &gv.li {
        if s.role == LiRole::Rail {
            continue;
        }
        let name = &m.var_names[s.rect.l];
        let (l, r, b, t);
        if let Some(c) = gv.contacts.iter().find(|c| c.pad == gv.li.iter().position(|x| std::ptr::eq(x, s)).unwrap()) {
            let cx = v[c.x].unwrap();
            let (ex, ey) = if pads_on_x { (d.li5, 0) } else { (0, d.li5) };
            (l, r) = (cx - d.licon / 2 - ex, cx + d.licon / 2 + ex);
            b = u(c.y_nm) - d.licon / 2 - ey;
            t = u(c.y_nm) + d.licon / 2 + ey;
        } else if let Some(k) = name.strip_prefix("gatepad[").and_then(|x| x.split(']').next()).and_then(|x| x.parse::<usize>().ok()) {
            let gx = v[gv.gate_x[k]].unwrap();
            let py = y_of(v[gv.poly_track[k]].unwrap());
            (l, r) = xmid(gx);
            b = py - d.licon / 2 - d.li5;
            t = py + d.licon / 2 + d.li5;
        } else if name.starts_with("strap[") || name.starts_with("riser[") {
            let idx: Vec<usize> = name.split(|c| c == '[' || c == ']').filter_map(|x| x.parse().ok()).collect();
            let c = gv.contacts.iter().find(|c| c.row == idx[0] && c.boundary == idx[1] && c.net == s.net).unwrap();
            (l, r) = xmid(v[c.x].unwrap());
            let cy = u(c.y_nm);
            let end = if s.role == LiRole::Strap {
                if c.row == 0 { 0 } else { d.row }
            } else {
                y_of(v[gv.trunk_track[&s.net]].unwrap()) + if c.row == 0 { d.li1 / 2 } else { -d.li1 / 2 }
            };
            b = cy.min(end);
            t = cy.max(end);
        } else {
            // a trunk: spans its terminals
            let xs: Vec<i64> = gv.contacts.iter().filter(|c| c.net == s.net).map(|c| v[c.x].unwrap())
                .chain((0..n).filter(|&k| gate_net(k) == s.net).map(|k| v[gv.gate_x[k]].unwrap()))
                .collect();
            let y = y_of(v[gv.trunk_track[&s.net]].unwrap());
            l = xs.iter().min().unwrap() - d.li1 / 2;
            r = (xs.iter().max().unwrap() + d.li1 / 2).max(l + d.li6_len);
            b = y - d.li1 / 2;
            t = y + d.li1 / 2;
        }
        v[s.rect.l] = Some(l);
        v[s.rect.r] = Some(r);
        v[s.rect.b] = Some(b);
        v[s.rect.t] = Some(t);
    }
    // ---- pins: stretch the pin's shape to the nearest li1 x track
    for (pin, &a) in &gv.pin_track {
        let s = gv.li.iter().find(|s| &s.net == pin && matches!(s.role, LiRole::Trunk)).or_else(|| gv.li.iter().find(|s| &s.net == pin && s.role == LiRole::GatePad)).unwrap();
        let (l, r) = (v[s.rect.l].unwrap(), v[s.rect.r].unwrap());
        let mid = (l + r) / 2;
        let idx = ((mid - d.li_x_off) as f64 / d.li_x_pitch as f64).round().max(0.0) as i64;
        let xt = d.li_x_off + idx * d.li_x_pitch;
        v[s.rect.l] = Some(l.min(xt - d.li1 / 2));
        v[s.rect.r] = Some(r.max(xt + d.li1 / 2));
        v[a] = Some(idx);
    }
    for (i, name) in m.var_names.iter().enumerate() {
        if name.ends_with(".li5x") {
            v[i] = Some((pads_on_x && name.starts_with("pad[")) as i64);
        }
    }
    // ---- width: the rightmost requirement, rounded up to whole sites
    let mut right = 0;
    for k in 0..n {
        right = right.max(v[gv.gate_x[k]].unwrap() + hl + d.poly2_half);
        right = right.max(v[gv.gate_x[k]].unwrap() + d.licon / 2 + d.licon15 + d.npc2_half);
    }
    for p in &gv.pieces {
        right = right.max(v[p.right].unwrap() + d.difftap3_half);
    }
    for s in gv.li.iter().filter(|s| s.role != LiRole::Rail) {
        right = right.max(v[s.rect.r].unwrap() + d.li3_half);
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
    // a free literal is set when everything it would enforce already holds
    for b in 0..out.len() {
        if v[b].is_some() || m.bounds[b] != (0, 1) {
            continue;
        }
        out[b] = 1;
        let broken = m.linear.iter().any(|c| {
            c.only_if.iter().any(|l| l.var == b)
                && c.only_if.iter().all(|l| l.holds(&out))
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
