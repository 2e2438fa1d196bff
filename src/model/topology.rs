//! Stage 1: finger counts, column order, source/drain flips and diffusion sharing.
//! Each group offers as many candidate columns as its largest finger count; the columns in use
//! take the first slots. Two neighbours share diffusion when the same net meets at their
//! boundary (licon.11 sets the pitch when that region needs a contact); otherwise a break
//! costs difftap.3. Width first, then the number of breaks.
use super::fingers::Group;
use super::{terminals, net_is_external, Column, Dist, Lit, Model, INF};
use crate::netlist::Netlist;

pub struct TopologyVars {
    pub cand: Vec<(usize, usize)>, // candidate column -> (group, finger)
    pub at: Vec<Vec<Lit>>,         // at[c][k]: candidate c in slot k
    pub flip: Vec<[Lit; 2]>,       // flip[c][row]
    pub share: Vec<[Lit; 2]>,      // share[j][row]: slots j and j+1 share diffusion
    pub choose: Vec<Vec<Lit>>,     // choose[g][o]: group g takes its finger option o
}

/// The decoded topology: the columns in slot order, each with its flips, and the sharing.
#[derive(Clone, Debug)]
pub struct Topology {
    pub cols: Vec<Column>,
    pub flips: Vec<[bool; 2]>, // per slot
    pub share: Vec<[bool; 2]>, // per boundary between slot j and j+1
}

impl Topology {
    pub fn decode(tv: &TopologyVars, groups: &[Group], values: &[i64]) -> Topology {
        let option: Vec<usize> = tv.choose.iter().map(|os| os.iter().position(|l| l.holds(values)).unwrap()).collect();
        let ncand = tv.cand.len();
        let mut slotted: Vec<(usize, usize)> = Vec::new(); // (slot, candidate)
        for c in 0..ncand {
            let (g, i) = tv.cand[c];
            if i < groups[g].options[option[g]].count() {
                let k = (0..ncand).find(|&k| tv.at[c][k].holds(values)).unwrap();
                slotted.push((k, c));
            }
        }
        slotted.sort();
        let cols = slotted
            .iter()
            .map(|&(_, c)| {
                let (g, i) = tv.cand[c];
                let o = &groups[g].options[option[g]];
                Column { gate: groups[g].gate.clone(), n: groups[g].n, p: groups[g].p, wn: o.wn[i], wp: o.wp[i], group: g }
            })
            .collect::<Vec<_>>();
        let flips = slotted.iter().map(|&(_, c)| [tv.flip[c][0].holds(values), tv.flip[c][1].holds(values)]).collect();
        let share = (0..cols.len().saturating_sub(1)).map(|j| [tv.share[j][0].holds(values), tv.share[j][1].holds(values)]).collect();
        Topology { cols, flips, share }
    }

    /// A clause that forbids this topology (finger counts, order and flips of the columns in
    /// use), so that a retry finds another.
    pub fn nogood(tv: &TopologyVars, groups: &[Group], values: &[i64]) -> Vec<Lit> {
        let mut lits = Vec::new();
        for os in &tv.choose {
            lits.extend(os.iter().filter(|l| l.holds(values)).map(|l| l.not()));
        }
        let option: Vec<usize> = tv.choose.iter().map(|os| os.iter().position(|l| l.holds(values)).unwrap()).collect();
        for (c, &(g, i)) in tv.cand.iter().enumerate() {
            if i >= groups[g].options[option[g]].count() {
                continue;
            }
            lits.extend(tv.at[c].iter().filter(|l| l.holds(values)).map(|l| l.not()));
            for f in tv.flip[c] {
                lits.push(if f.holds(values) { f.not() } else { f });
            }
        }
        lits
    }
}

pub fn topology_model(net: &Netlist, groups: &[Group], d: &Dist, nogoods: &[Vec<Lit>]) -> (Model, TopologyVars) {
    let mut m = Model { name: format!("{}-topology", net.name), ..Default::default() };
    // ---- finger counts: one option per group; the channel must keep a poly-contact track free
    let choose: Vec<Vec<Lit>> = groups
        .iter()
        .enumerate()
        .map(|(g, grp)| (0..grp.options.len()).map(|o| m.boolean(format!("fingers[{g}]={}", grp.options[o].count()))).collect())
        .collect();
    for os in &choose {
        m.exactly_one("fingers", os);
    }
    let tracks: Vec<(i64, Lit)> = (0..d.ntracks()).map(|t| (t, m.boolean(format!("polytrack[{t}]")))).collect();
    m.clause("licon.14", tracks.iter().map(|t| t.1).collect());
    for (g, grp) in groups.iter().enumerate() {
        for (o, opt) in grp.options.iter().enumerate() {
            let (wn, wp) = opt.widest();
            for &(t, lit) in &tracks {
                let (bn, bp) = d.channel_bounds(t);
                if wn > bn {
                    m.clause("licon.14", vec![choose[g][o].not(), lit.not()]);
                } else if wp > bp {
                    m.clause("licon.9+psd.5a", vec![choose[g][o].not(), lit.not()]);
                }
            }
        }
    }
    // ---- candidate columns and their slots
    let mut cand = Vec::new();
    for (g, grp) in groups.iter().enumerate() {
        let most = grp.options.iter().map(|o| o.count()).max().unwrap();
        for i in 0..most {
            cand.push((g, i));
        }
    }
    let n = cand.len();
    let used: Vec<Lit> = cand
        .iter()
        .enumerate()
        .map(|(c, &(g, i))| {
            let u = m.boolean(format!("used[{c}]"));
            // finger i is in use when the group's count is above i
            let mut terms = vec![(u.var, 1)];
            for (o, opt) in groups[g].options.iter().enumerate() {
                if opt.count() > i {
                    terms.push((choose[g][o].var, -1));
                }
            }
            m.add("fingers", terms, 0, 0, vec![]);
            u
        })
        .collect();
    let at: Vec<Vec<Lit>> = (0..n).map(|c| (0..n).map(|k| m.boolean(format!("at[{c}][{k}]"))).collect()).collect();
    for c in 0..n {
        m.exactly_one("order", &at[c]);
    }
    for k in 0..n {
        let col: Vec<Lit> = (0..n).map(|c| at[c][k]).collect();
        m.exactly_one("order", &col);
    }
    let pos: Vec<usize> = (0..n)
        .map(|c| {
            let p = m.int(format!("pos[{c}]"), 0, n as i64 - 1);
            let mut terms = vec![(p, 1)];
            terms.extend((0..n).map(|k| (at[c][k].var, -(k as i64))));
            m.add("order", terms, 0, 0, vec![]);
            p
        })
        .collect();
    // the columns in use take the first `count` slots
    let count = m.int("columns", 1, n as i64);
    let mut terms = vec![(count, 1)];
    terms.extend(used.iter().map(|u| (u.var, -1)));
    m.add("fingers", terms, 0, 0, vec![]);
    for c in 0..n {
        m.add("order", vec![(pos[c], 1), (count, -1)], -INF, -1, vec![used[c]]);
        m.add("order", vec![(pos[c], 1), (count, -1)], 0, INF, vec![used[c].not()]);
    }
    // the fingers of one group are interchangeable: keep them in order (symmetry)
    for c in 1..n {
        if cand[c].0 == cand[c - 1].0 {
            m.ge("order", pos[c], pos[c - 1], 1, vec![]);
        }
    }
    let in_use: Vec<Lit> = (0..n)
        .map(|k| {
            let s = m.boolean(format!("slot_used[{k}]"));
            m.add("order", vec![(count, 1)], k as i64 + 1, INF, vec![s]);
            m.add("order", vec![(count, 1)], -INF, k as i64, vec![s.not()]);
            s
        })
        .collect();
    let flip: Vec<[Lit; 2]> = (0..n).map(|c| [m.boolean(format!("flipN[{c}]")), m.boolean(format!("flipP[{c}]"))]).collect();
    // y[r][c][k][f]: candidate c in slot k with flip f in row r
    let mut y = vec![vec![vec![[Lit { var: 0, neg: false }; 2]; n]; n]; 2];
    for r in 0..2 {
        for c in 0..n {
            for k in 0..n {
                for f in 0..2 {
                    let v = m.boolean(format!("y[{r}][{c}][{k}][{f}]"));
                    let fl = if f == 1 { flip[c][r] } else { flip[c][r].not() };
                    m.clause("order", vec![v.not(), at[c][k]]);
                    m.clause("order", vec![v.not(), fl]);
                    m.clause("order", vec![v, at[c][k].not(), fl.not()]);
                    y[r][c][k][f] = v;
                }
            }
        }
    }
    let dev = |c: usize, r: usize| if r == 0 { groups[cand[c].0].n } else { groups[cand[c].0].p };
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
        let active = in_use[j + 1];
        let sh = [m.boolean(format!("shareN[{j}]")), m.boolean(format!("shareP[{j}]"))];
        let gap = m.int(format!("gap[{j}]"), 0, d.pitch_break());
        m.add("order", vec![(gap, 1)], 0, 0, vec![active.not()]);
        width_terms.push((gap, 1));
        for r in 0..2 {
            m.clause("order", vec![sh[r].not(), active]);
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
            m.add("difftap.3", vec![(gap, 1)], d.pitch_break(), INF, vec![sh[r].not(), active]);
            let b = m.boolean(format!("break[{j}][{r}]"));
            m.clause("count", vec![b, sh[r], active.not()]);
            break_terms.push((b.var, 1));
        }
        share.push(sh);
    }
    for ng in nogoods {
        m.clause("retry", ng.clone());
    }
    m.objectives.push(width_terms);
    m.objectives.push(break_terms);
    (m, TopologyVars { cand, at, flip, share, choose })
}
