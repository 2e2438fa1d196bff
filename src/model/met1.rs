//! met1 inside a cell, only where li1 cannot cross: an inner net's trunk on a met1 track with an
//! mcon on each of its terminals' risers and drops. m1.1/m1.4/m1.5 (the trunk around its mcons),
//! m1.6 (area), m1.2 (to the rails, to other met1 trunks, half of it from the cell sides),
//! ct.2 (mcons of one trunk). The LEF carries it as OBS.
use super::cell::{Builder, Met1Trunk};
use super::{Lit, Var, INF};

impl<'a> Builder<'a> {
    pub(super) fn met1_trunk(&mut self, net: &str, on: Lit, y: Var, xs: Vec<Var>) {
        let d = self.d.clone();
        let rect = self.rect(&format!("met1[{net}]"));
        let half_h = d.ct1 / 2 + d.m1_4; // m1.4 above and below the mcons
        let reach = d.ct1 / 2 + d.m1_5; // m1.5 past the outer mcons
        self.m.add("m1.4", vec![(rect.b, 1), (y, -1)], -half_h, -half_h, vec![on]);
        self.m.add("m1.4", vec![(rect.t, 1), (y, -1)], half_h, half_h, vec![on]);
        for &x in &xs {
            self.m.add("m1.5", vec![(x, 1), (rect.l, -1)], reach, INF, vec![on]);
            self.m.add("m1.5", vec![(rect.r, 1), (x, -1)], reach, INF, vec![on]);
        }
        self.m.add("m1.6", vec![(rect.r, 1), (rect.l, -1)], d.m1_6_len, INF, vec![on]);
        // clear of the met1 rails, and half m1.2 inside the cell sides
        self.m.add("m1.2", vec![(y, 1)], d.rail_m1_half + d.m1_2 + half_h, d.row - d.rail_m1_half - d.m1_2 - half_h, vec![on]);
        let (zero, width) = (self.zero, self.v.width);
        self.m.ge("m1.2", rect.l, zero, d.m1_2_half, vec![on]);
        self.m.ge("m1.2", width, rect.r, d.m1_2_half, vec![on]);
        // the mcons of one trunk: one place, or ct.2 apart
        for i in 0..xs.len() {
            for j in 0..i {
                let (a, b) = (xs[i], xs[j]);
                let same = self.m.boolean(format!("met1[{net}].mcon[{i}][{j}].same"));
                let right = self.m.boolean(format!("met1[{net}].mcon[{i}][{j}].right"));
                let left = self.m.boolean(format!("met1[{net}].mcon[{i}][{j}].left"));
                self.m.eq_if("ct.2", a, b, 0, vec![on, same]);
                self.m.ge("ct.2", a, b, d.ct1 + d.ct2, vec![on, right]);
                self.m.ge("ct.2", b, a, d.ct1 + d.ct2, vec![on, left]);
                self.m.clause("ct.2", vec![on.not(), same, right, left]);
            }
        }
        self.v.met1.push(Met1Trunk { net: net.to_string(), on, y, rect, xs });
    }

    /// m1.2 between the met1 trunks of two nets.
    pub(super) fn met1_spacing(&mut self) {
        let d = self.d.clone();
        for i in 0..self.v.met1.len() {
            for j in 0..i {
                let (s, o) = (self.v.met1[i].clone(), self.v.met1[j].clone());
                let mut lits = vec![s.on.not(), o.on.not()];
                for (a, b, dir) in [(s.rect.l, o.rect.r, "right"), (o.rect.l, s.rect.r, "left"), (s.rect.b, o.rect.t, "above"), (o.rect.b, s.rect.t, "below")] {
                    let lit = self.m.boolean(format!("m1.2[{i}][{j}].{dir}"));
                    self.m.ge("m1.2", a, b, d.m1_2, vec![lit]);
                    lits.push(lit);
                }
                self.m.clause("m1.2", lits);
            }
        }
    }
}
