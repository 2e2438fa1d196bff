//! The greedy baseline's search after the x placement: each poly contact and trunk first fit,
//! judged by the model, then repair passes; every judgement is a step counted against its limit.
use super::{finish, snap, Trunk, GRID_UNITS};
use crate::model::{Dist, GeometryVars, Model, PolyRun};

/// The greedy placer's count limit: each placement it judges against the model is a step.
pub struct Steps {
    used: std::cell::Cell<u64>,
    pub limit: u64,
}

impl Steps {
    pub fn new(limit: u64) -> Steps {
        Steps { used: std::cell::Cell::new(0), limit }
    }
    pub fn used(&self) -> u64 {
        self.used.get()
    }
    /// Past the limit every judgement fails at once, so the bounded loops run out quickly.
    fn take(&self) -> bool {
        self.used.set(self.used.get() + 1);
        self.used.get() <= self.limit
    }
    pub fn exhausted(&self) -> bool {
        self.used.get() > self.limit
    }
}

/// A first-fit placement in one pad style: its violations, its values, and the choices it made.
pub(super) struct Fit {
    pub(super) bad: usize,
    pub(super) values: Vec<i64>,
    v: Vec<Option<i64>>,
    tracks: Vec<Trunk>,
    style: usize,
}

/// The model's violations of a placement in pad style `style` (bit 0: diffusion pads wide in x,
/// bit 1: gate pads wide in x).
fn judge(m: &Model, gv: &GeometryVars, d: &Dist, v: &[Option<i64>], style: usize, tracks: &[Trunk], steps: &Steps) -> usize {
    if !steps.take() {
        return usize::MAX;
    }
    m.violations(&finish(m, gv, d, v.to_vec(), style & 1 == 1, style & 2 == 2, tracks)).len()
}

/// Grid points for a run's poly contact between the neighbouring runs' gates, nearest the run's
/// first gate first.
fn pad_xs(gv: &GeometryVars, d: &Dist, v: &[Option<i64>], run: &PolyRun) -> Vec<i64> {
    let (n, hl) = (gv.gate_x.len(), d.gate_l / 2);
    let pad_half = d.licon / 2 + d.licon8;
    let lo = if run.first > 0 { v[gv.gate_x[run.first - 1]].unwrap() + hl + d.poly2 + pad_half } else { pad_half + d.poly2_half };
    let hi = if run.last + 1 < n { v[gv.gate_x[run.last + 1]].unwrap() - hl - d.poly2 - pad_half } else { i64::MAX };
    let g0 = v[gv.gate_x[run.first]].unwrap();
    let mut xs: Vec<i64> = (0..).map(|i| snap(lo) + i * GRID_UNITS).take_while(|&x| x <= hi.min(g0 + 4 * d.site)).collect();
    xs.sort_by_key(|&x| ((x - g0).abs(), x));
    xs
}

/// Each poly contact at the first of its grid points that leaves the layout legal so far; each
/// trunk on the lowest such track, li1 before met1 (an inner net takes met1 only where that
/// leaves fewer violations).
pub(super) fn first_fit(m: &Model, gv: &GeometryVars, d: &Dist, mut v: Vec<Option<i64>>, style: usize, steps: &Steps) -> Fit {
    let mut tracks: Vec<Trunk> = Vec::new();
    for run in &gv.runs {
        let xs = pad_xs(gv, d, &v, run);
        let mut pick = (usize::MAX, xs[0]);
        for x in xs {
            v[run.x] = Some(x);
            let bad = judge(m, gv, d, &v, style, &tracks, steps);
            if bad < pick.0 {
                pick = (bad, x);
            }
        }
        v[run.x] = Some(pick.1);
    }
    for (name, &tv) in &gv.trunk_track {
        let layers = if gv.met1.iter().any(|t| &t.net == name) { vec![false, true] } else { vec![false] };
        let mut pick = (usize::MAX, (tv, 0, false));
        for on_met1 in layers {
            for t in 0..d.ntracks() {
                let mut trial = tracks.clone();
                trial.push((tv, t, on_met1));
                let bad = judge(m, gv, d, &v, style, &trial, steps);
                if bad < pick.0 {
                    pick = (bad, (tv, t, on_met1));
                }
            }
        }
        tracks.push(pick.1);
    }
    let values = finish(m, gv, d, v.clone(), style & 1 == 1, style & 2 == 2, &tracks);
    Fit { bad: m.violations(&values).len(), values, v, tracks, style }
}

/// Where the best first fit left violations, more passes over it: each net's track and layer
/// again with every other net's in place (a net picked early may block the risers of one picked
/// later); on its best met1 track a net's poly contacts are placed again, first fit, since their
/// mcons must share a place with, or keep ct.2 from, the diffusion contacts' mcons.
pub(super) fn repair(m: &Model, gv: &GeometryVars, d: &Dist, fit: Fit, steps: &Steps) -> Vec<i64> {
    let Fit { mut v, mut tracks, style, .. } = fit;
    let judge = |v: &[Option<i64>], tracks: &[Trunk]| judge(m, gv, d, v, style, tracks, steps);
    for _round in 0..3 {
        let before = judge(&v, &tracks);
        if before == 0 {
            break;
        }
        for i in 0..tracks.len() {
            let (tv, _, _) = tracks[i];
            let name = gv.trunk_track.iter().find(|(_, x)| **x == tv).map(|(n, _)| n.clone()).unwrap();
            let layers = if gv.met1.iter().any(|t| t.net == name) { vec![false, true] } else { vec![false] };
            let mut pick = (judge(&v, &tracks), tracks[i], None);
            let mut met1_best: Option<(usize, Trunk)> = None;
            for on_met1 in layers {
                for t in 0..d.ntracks() {
                    let mut trial = tracks.clone();
                    trial[i] = (tv, t, on_met1);
                    let bad = judge(&v, &trial);
                    if bad < pick.0 {
                        pick = (bad, trial[i], None);
                    }
                    if on_met1 && met1_best.map(|b| bad < b.0).unwrap_or(true) {
                        met1_best = Some((bad, trial[i]));
                    }
                }
            }
            if let Some((mut now, choice)) = met1_best.filter(|b| b.0 > 0) {
                let mut trial = tracks.clone();
                trial[i] = choice;
                let mut moved = v.clone();
                for run in gv.runs.iter().filter(|r| r.net == name) {
                    let mut best_x = (now, moved[run.x]);
                    for x in pad_xs(gv, d, &moved, run) {
                        moved[run.x] = Some(x);
                        let c = judge(&moved, &trial);
                        if c < best_x.0 {
                            best_x = (c, Some(x));
                        }
                    }
                    moved[run.x] = best_x.1;
                    now = best_x.0;
                }
                if now < pick.0 {
                    pick = (now, choice, Some(moved));
                }
            }
            tracks[i] = pick.1;
            if let Some(moved) = pick.2 {
                v = moved;
            }
        }
        if judge(&v, &tracks) >= before {
            break;
        }
    }
    finish(m, gv, d, v, style & 1 == 1, style & 2 == 2, &tracks)
}

