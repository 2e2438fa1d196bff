//! Stage 1: finger counts, which fingers stand in which column, source/drain flips and
//! diffusion sharing. Each row (nfets, pfets) places its device fingers in the columns on its
//! own; a column holds at most one finger per row. An nfet and a pfet of one gate net in one
//! column share their gate; of two nets they split it, which costs the cell's widest n and p
//! fingers room for two poly contacts stacked in the channel (poly.2, licon.8, licon.14,
//! licon.9 + psd.5a). Two neighbours in a row share diffusion when the same net meets at their
//! boundary (licon.11 sets the pitch when that region needs a contact); otherwise a break costs
//! difftap.3, also across a column without a device in that row. Width first, then the number of
//! split gates, then the number of pieces of diffusion.
use super::fingers::DeviceFingers;
use super::{terminals, net_is_external, Column, Dist, Lit, Model, INF};
use crate::netlist::Netlist;

pub struct TopologyVars {
    pub cand: Vec<(usize, usize)>, // candidate finger -> (device, finger index)
    pub at: Vec<Vec<Lit>>,         // at[c][k]: candidate c in column k
    pub flip: Vec<Lit>,            // flip[c]
    pub share: Vec<[Lit; 2]>,      // share[j][row]: columns j and j+1 share diffusion
    pub choose: Vec<Vec<Lit>>,     // choose[d][o]: device d takes its finger option o
}

/// The decoded topology: the columns in order, each with its flips, and the sharing.
#[derive(Clone, Debug)]
pub struct Topology {
    pub cols: Vec<Column>,
    pub flips: Vec<[bool; 2]>, // per column (false in an empty row)
    pub share: Vec<[bool; 2]>, // per boundary between column j and j+1
}

fn options_taken(tv: &TopologyVars, values: &[i64]) -> Vec<usize> {
    tv.choose.iter().map(|os| os.iter().position(|l| l.holds(values)).unwrap()).collect()
}

impl Topology {
    pub fn decode(tv: &TopologyVars, devs: &[DeviceFingers], values: &[i64]) -> Topology {
        let option = options_taken(tv, values);
        let slots = tv.at.first().map(|a| a.len()).unwrap_or(0);
        let mut cols = Vec::new();
        let mut flips = Vec::new();
        for k in 0..slots {
            let mut col = Column { dev: [None, None], gate: [None, None], width: [0, 0] };
            let mut fl = [false; 2];
            for (c, &(d, i)) in tv.cand.iter().enumerate() {
                let df = &devs[d];
                if i < df.options[option[d]].len() && tv.at[c][k].holds(values) {
                    col.dev[df.row] = Some(df.dev);
                    col.gate[df.row] = Some(df.gate.clone());
                    col.width[df.row] = df.options[option[d]][i];
                    fl[df.row] = tv.flip[c].holds(values);
                }
            }
            if !col.has(0) && !col.has(1) {
                break; // the columns in use come first
            }
            cols.push(col);
            flips.push(fl);
        }
        let share = (0..cols.len().saturating_sub(1)).map(|j| [tv.share[j][0].holds(values), tv.share[j][1].holds(values)]).collect();
        Topology { cols, flips, share }
    }

    /// A clause that forbids this topology (finger counts, columns and flips of the fingers in
    /// use), so that a retry finds another.
    pub fn nogood(tv: &TopologyVars, devs: &[DeviceFingers], values: &[i64]) -> Vec<Lit> {
        let mut lits = Vec::new();
        for os in &tv.choose {
            lits.extend(os.iter().filter(|l| l.holds(values)).map(|l| l.not()));
        }
        let option = options_taken(tv, values);
        for (c, &(d, i)) in tv.cand.iter().enumerate() {
            if i >= devs[d].options[option[d]].len() {
                continue;
            }
            lits.extend(tv.at[c].iter().filter(|l| l.holds(values)).map(|l| l.not()));
            let f = tv.flip[c];
            lits.push(if f.holds(values) { f.not() } else { f });
        }
        lits
    }

    pub fn splits(&self) -> usize {
        self.cols.iter().filter(|c| c.split()).count()
    }
}

/// `allow_split`: whether a column may hold an nfet and a pfet of different gate nets.
pub fn topology_model(net: &Netlist, devs: &[DeviceFingers], d: &Dist, nogoods: &[Vec<Lit>], allow_split: bool) -> (Model, TopologyVars) {
    let mut m = Model { name: format!("{}-topology", net.name), ..Default::default() };
    // ---- finger counts: one option per device; the channel must keep a poly-contact track free
    let choose: Vec<Vec<Lit>> = devs
        .iter()
        .enumerate()
        .map(|(i, df)| (0..df.options.len()).map(|o| m.boolean(format!("fingers[{i}]={}", df.options[o].len()))).collect())
        .collect();
    for os in &choose {
        m.exactly_one("fingers", os);
    }
    let tracks: Vec<(i64, Lit)> = (0..d.ntracks()).map(|t| (t, m.boolean(format!("polytrack[{t}]")))).collect();
    m.clause("licon.14", tracks.iter().map(|t| t.1).collect());
    for (i, df) in devs.iter().enumerate() {
        for o in 0..df.options.len() {
            for &(t, lit) in &tracks {
                let (bn, bp) = d.channel_bounds(t);
                if df.row == 0 && df.widest(o) > bn {
                    m.clause("licon.14", vec![choose[i][o].not(), lit.not()]);
                } else if df.row == 1 && df.widest(o) > bp {
                    m.clause("licon.9+psd.5a", vec![choose[i][o].not(), lit.not()]);
                }
            }
        }
    }
    // ---- candidate fingers and their columns
    let mut cand = Vec::new();
    for (i, df) in devs.iter().enumerate() {
        for f in 0..df.most() {
            cand.push((i, f));
        }
    }
    let nc = cand.len();
    let slots = nc; // every finger alone in its column at worst
    let row_of = |c: usize| devs[cand[c].0].row;
    let used: Vec<Lit> = cand
        .iter()
        .enumerate()
        .map(|(c, &(i, f))| {
            let u = m.boolean(format!("used[{c}]"));
            // finger f is in use when the device's count is above f
            let mut terms = vec![(u.var, 1)];
            for (o, opt) in devs[i].options.iter().enumerate() {
                if opt.len() > f {
                    terms.push((choose[i][o].var, -1));
                }
            }
            m.add("fingers", terms, 0, 0, vec![]);
            u
        })
        .collect();
    let at: Vec<Vec<Lit>> = (0..nc).map(|c| (0..slots).map(|k| m.boolean(format!("at[{c}][{k}]"))).collect()).collect();
    for c in 0..nc {
        let mut terms: Vec<(usize, i64)> = at[c].iter().map(|l| (l.var, 1)).collect();
        terms.push((used[c].var, -1));
        m.add("order", terms, 0, 0, vec![]);
    }
    // occ[r][k]: column k holds a finger in row r (at most one)
    let mut occ = vec![Vec::new(), Vec::new()];
    for r in 0..2 {
        for k in 0..slots {
            let o = m.boolean(format!("occ[{r}][{k}]"));
            let mut terms = vec![(o.var, -1)];
            terms.extend((0..nc).filter(|&c| row_of(c) == r).map(|c| (at[c][k].var, 1)));
            m.add("order", terms, 0, 0, vec![]);
            occ[r].push(o);
        }
    }
    // the columns in use are the first `count`; each holds at least one finger
    let count = m.int("columns", 1, slots as i64);
    let in_use: Vec<Lit> = (0..slots)
        .map(|k| {
            let s = m.boolean(format!("slot_used[{k}]"));
            m.add("order", vec![(count, 1)], k as i64 + 1, INF, vec![s]);
            m.add("order", vec![(count, 1)], -INF, k as i64, vec![s.not()]);
            m.clause("order", vec![s.not(), occ[0][k], occ[1][k]]);
            m.clause("order", vec![s, occ[0][k].not()]);
            m.clause("order", vec![s, occ[1][k].not()]);
            s
        })
        .collect();
    // the fingers of one device are interchangeable: keep them in order (symmetry)
    let pos: Vec<usize> = (0..nc)
        .map(|c| {
            let p = m.int(format!("pos[{c}]"), 0, slots as i64 - 1);
            let mut terms = vec![(p, 1)];
            terms.extend((0..slots).map(|k| (at[c][k].var, -(k as i64))));
            m.add("order", terms, 0, 0, vec![]);
            p
        })
        .collect();
    for c in 1..nc {
        if cand[c].0 == cand[c - 1].0 {
            m.ge("order", pos[c], pos[c - 1], 1, vec![used[c]]);
        }
    }
    // a second supply's well stands left of the VPWR well (model/wells.rs): its pfet fingers come first
    let in_second = |c: usize| net.in_second_well(devs[cand[c].0].dev);
    for a in (0..nc).filter(|&c| row_of(c) == 1 && in_second(c)) {
        for b in (0..nc).filter(|&c| row_of(c) == 1 && !in_second(c)) {
            m.ge("nwell.2a", pos[b], pos[a], 1, vec![used[a], used[b]]);
        }
    }
    // ---- split gates: an nfet and a pfet of different gate nets in one column
    let splits: Vec<Lit> = (0..slots).map(|k| m.boolean(format!("split[{k}]"))).collect();
    let any_split = m.boolean("any_split");
    for k in 0..slots {
        m.clause("split", vec![splits[k].not(), any_split]);
        for a in (0..nc).filter(|&c| row_of(c) == 0) {
            for b in (0..nc).filter(|&c| row_of(c) == 1) {
                if devs[cand[a].0].gate != devs[cand[b].0].gate {
                    let mut lits = vec![at[a][k].not(), at[b][k].not()];
                    if allow_split {
                        lits.push(splits[k]);
                    }
                    m.clause("split", lits);
                }
            }
        }
    }
    // two poly contacts stacked in the channel: the cell's widest n and p fingers leave room
    let room = d.split_room();
    for (a, da) in devs.iter().enumerate().filter(|(_, x)| x.row == 0) {
        for (b, db) in devs.iter().enumerate().filter(|(_, x)| x.row == 1) {
            for oa in 0..da.options.len() {
                for ob in 0..db.options.len() {
                    if da.widest(oa) + db.widest(ob) > room {
                        m.clause("licon.14+poly.2", vec![any_split.not(), choose[a][oa].not(), choose[b][ob].not()]);
                    }
                }
            }
        }
    }
    let flip: Vec<Lit> = (0..nc).map(|c| m.boolean(format!("flip[{c}]"))).collect();
    // y[c][k][f]: candidate c in column k with flip f
    let mut y = vec![vec![[Lit { var: 0, neg: false }; 2]; slots]; nc];
    for c in 0..nc {
        for k in 0..slots {
            for f in 0..2 {
                let v = m.boolean(format!("y[{c}][{k}][{f}]"));
                let fl = if f == 1 { flip[c] } else { flip[c].not() };
                m.clause("order", vec![v.not(), at[c][k]]);
                m.clause("order", vec![v.not(), fl]);
                m.clause("order", vec![v, at[c][k].not(), fl.not()]);
                y[c][k][f] = v;
            }
        }
    }
    let dev = |c: usize| devs[cand[c].0].dev;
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
    let mut gaps = Vec::new();
    // a second well spreads the columns (below): gaps may then exceed a diffusion break
    let second = net.second_supply().is_some();
    let gap_max = if second { 2 * d.pitch_break() + d.nwell2a } else { d.pitch_break() };
    for j in 0..slots.saturating_sub(1) {
        let active = in_use[j + 1];
        let sh = [m.boolean(format!("shareN[{j}]")), m.boolean(format!("shareP[{j}]"))];
        let gap = m.int(format!("gap[{j}]"), 0, gap_max);
        m.add("order", vec![(gap, 1)], 0, 0, vec![active.not()]);
        m.add("poly.2", vec![(gap, 1)], d.pitch_plain(), INF, vec![active]);
        width_terms.push((gap, 1));
        for r in 0..2 {
            m.clause("order", vec![sh[r].not(), occ[r][j]]);
            m.clause("order", vec![sh[r].not(), occ[r][j + 1]]);
            // sharing needs the same net on both sides of the boundary
            for mname in &nets {
                let mut terms = Vec::new();
                for c in (0..nc).filter(|&c| row_of(c) == r) {
                    for f in 0..2 {
                        let (l, rt) = terminals(net, dev(c), f == 1);
                        if rt == *mname {
                            terms.push((y[c][j][f].var, 1));
                        }
                        if l == *mname {
                            terms.push((y[c][j + 1][f].var, -1));
                        }
                    }
                }
                m.add("diffusion sharing", terms, 0, 0, vec![sh[r]]);
            }
            // width: a contacted shared region costs the contacted pitch
            let mut ext = vec![(gap, 1)];
            for c in (0..nc).filter(|&c| row_of(c) == r) {
                for f in 0..2 {
                    let (_, rt) = terminals(net, dev(c), f == 1);
                    if net_is_external(net, &rt) {
                        ext.push((y[c][j][f].var, -(d.pitch_contacted() - d.pitch_plain())));
                    }
                }
            }
            m.add("licon.11", ext, d.pitch_plain(), INF, vec![sh[r]]);
            // two fingers in a row that do not share keep their diffusion difftap.3 apart
            m.add("difftap.3", vec![(gap, 1)], d.pitch_break(), INF, vec![sh[r].not(), occ[r][j], occ[r][j + 1]]);
            // a piece of diffusion starts at every finger that does not share with its left neighbour
            let b = m.boolean(format!("piece_start[{}][{r}]", j + 1));
            m.clause("count", vec![b, sh[r], occ[r][j + 1].not()]);
            break_terms.push((b.var, 1));
        }
        share.push(sh);
        gaps.push(gap);
    }
    for j in 0..gaps.len().saturating_sub(1) {
        for r in 0..2 {
            m.add("difftap.3", vec![(gaps[j], 1), (gaps[j + 1], 1)], d.pitch_break(), INF, vec![occ[r][j], occ[r][j + 1].not(), occ[r][j + 2]]);
        }
    }
    if second {
        // the second well (model/wells.rs) stands nwell.2a past a neighbour's well, and the VPWR
        // pfets nwell.2a past it: each column's x is a lead before the first column plus the gaps
        // before it, so nfet-only columns fill the room between the two wells
        let far = (slots as i64 + 2) * gap_max;
        let lead = m.int("lead", 0, far);
        width_terms.push((lead, 1));
        let xs: Vec<usize> = (0..slots)
            .map(|k| {
                let x = m.int(format!("x[{k}]"), 0, far);
                let mut terms = vec![(x, 1), (lead, -1)];
                terms.extend(gaps[..k].iter().map(|&g| (g, -1)));
                m.add("order", terms, 0, 0, vec![]);
                x
            })
            .collect();
        let first_gate = d.difftap3_half + d.end_reach();
        let second_min = d.nwell_ov + d.nwell2a + d.difftap8 + d.end_reach() - first_gate;
        let apart = 2 * d.end_reach() + 2 * d.difftap8 + d.nwell2a;
        // nothing left of the second well: a net from there would have to cross the tap's riser
        let first: Vec<(usize, i64)> = (0..nc).filter(|&c| row_of(c) == 1 && in_second(c)).map(|c| (at[c][0].var, 1)).collect();
        m.add("nwell.2a", first, 1, INF, vec![]);
        let second_right = m.int("second_right", 0, far);
        for c in (0..nc).filter(|&c| row_of(c) == 1) {
            for k in 0..slots {
                if in_second(c) {
                    m.add("nwell.2a", vec![(xs[k], 1)], second_min, INF, vec![at[c][k]]);
                    m.ge("nwell.2a", second_right, xs[k], 0, vec![at[c][k]]);
                } else {
                    m.ge("nwell.2a", xs[k], second_right, apart, vec![at[c][k]]);
                }
            }
        }
    }
    for ng in nogoods {
        m.clause("retry", ng.clone());
    }
    m.objectives.push(width_terms);
    m.objectives.push(splits.iter().map(|s| (s.var, 1)).collect());
    m.objectives.push(break_terms);
    (m, TopologyVars { cand, at, flip, share, choose })
}
