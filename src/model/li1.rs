//! li1: the routes of every net and the spacing between them.
//! A supply contact gets a strap to its rail. A net with two or more terminals gets a trunk on
//! an li1 y track, a riser from each of its diffusion contacts and a drop from each of its poly
//! contacts. li.1 (width), li.3 (spacing, half of it from the cell sides), li.6 (area).
use super::cell::{Builder, Contact, LiRole, LiShape, PolyRun};
use super::INF;
use crate::netlist::{Dir, Netlist};

impl<'a> Builder<'a> {
    pub(super) fn routes(&mut self) {
        let d = self.d.clone();
        let lpu = self.li_per_unit();
        let h = d.li1 / 2;
        // supply contacts: a strap of li1 straight to the rail (the second supply's in the upper row)
        let second = self.v.well.as_ref().map(|w| (w.supply.clone(), w.rail_top));
        let on_rail = |net: &str| Netlist::is_supply(net) || second.as_ref().map(|s| s.0 == net).unwrap_or(false);
        let supplies: Vec<(usize, Contact)> = self.v.contacts.iter().cloned().enumerate().filter(|(_, c)| on_rail(&c.net)).collect();
        for (ci, c) in supplies {
            let s = self.rect(&format!("strap[{}][{}]", c.row, c.boundary));
            self.m.ge("li.1", c.x, s.l, h, vec![]);
            self.m.ge("li.1", s.r, c.x, h, vec![]);
            let cy = c.y_nm / crate::rules::GRID_NM;
            let top = second.as_ref().filter(|s| s.0 == c.net).map(|s| s.1).unwrap_or(d.row);
            let (b, t) = if c.row == 0 { (0, cy) } else { (cy, top) };
            self.m.add("strap", vec![(s.b, 1)], b, b, vec![]);
            self.m.add("strap", vec![(s.t, 1)], t, t, vec![]);
            self.v.li.push(LiShape { net: c.net.clone(), role: LiRole::Strap, rect: s, owner: Some(ci), exists: None });
        }
        let mut nets: Vec<String> = Vec::new();
        for name in self.v.contacts.iter().map(|c| c.net.clone()).chain(self.v.runs.iter().map(|r| r.net.clone())) {
            if !on_rail(&name) && !nets.contains(&name) {
                nets.push(name);
            }
        }
        for name in &nets {
            let cs: Vec<(usize, Contact)> = self.v.contacts.iter().cloned().enumerate().filter(|(_, c)| &c.net == name).collect();
            let rs: Vec<(usize, PolyRun)> = self.v.runs.iter().cloned().enumerate().filter(|(_, r)| &r.net == name).collect();
            let is_pin = self.g.net.pin(name).map(|p| matches!(p.dir, Dir::Input | Dir::Output)).unwrap_or(false);
            // a split gate's contact lies off the tracks, so its pin needs a trunk
            let off_track = rs.iter().any(|(_, r)| r.track.is_none());
            if cs.len() + rs.len() < 2 && !(is_pin && off_track) {
                // one terminal: its own pad is the pin
                let pad = rs.first().map(|(_, r)| r.pad).or(cs.first().map(|(_, c)| c.pad));
                if let (true, Some(pi)) = (is_pin, pad) {
                    let rect = self.v.li[pi].rect;
                    self.access(rect, name);
                }
                continue;
            }
            let (t, y) = self.on_track(&format!("trunk[{name}]"));
            self.v.trunk_track.insert(name.clone(), t);
            let tr = self.rect(&format!("trunk[{name}]"));
            // an inner net may take its trunk to met1 where li1 cannot cross (never a pin: pins stay on li1)
            let on_m1 = (!is_pin).then(|| self.m.boolean(format!("met1[{name}]")));
            let li_only: Vec<_> = on_m1.iter().map(|l| l.not()).collect();
            self.m.add("track", vec![(tr.b, 1), (y, -1)], -h, -h, li_only.clone());
            self.m.add("track", vec![(tr.t, 1), (y, -1)], h, h, li_only.clone());
            self.m.add("li.6", vec![(tr.r, 1), (tr.l, -1)], d.li6_len, INF, li_only.clone());
            self.add_cap(name, &[(tr.r, lpu), (tr.l, -lpu)]);
            let xs: Vec<usize> = cs.iter().map(|(_, c)| c.x).chain(rs.iter().map(|(_, r)| r.x)).collect();
            for &x in &xs {
                self.m.add("li.1", vec![(x, 1), (tr.l, -1)], h, INF, li_only.clone());
                self.m.add("li.1", vec![(tr.r, 1), (x, -1)], h, INF, li_only.clone());
            }
            if let Some(on) = on_m1 {
                self.met1_trunk(name, on, y, xs);
            }
            for (ci, c) in &cs {
                // a riser from the pad to the trunk, li.1 wide, over the contact
                let riser = self.rect(&format!("riser[{}][{}]", c.row, c.boundary));
                self.m.ge("li.1", c.x, riser.l, h, vec![]);
                self.m.ge("li.1", riser.r, c.x, h, vec![]);
                self.m.add("li.1", vec![(riser.r, 1), (riser.l, -1)], d.li1, d.li1, vec![]);
                let cy = c.y_nm / crate::rules::GRID_NM;
                if c.row == 0 {
                    self.m.add("riser", vec![(riser.b, 1)], cy, cy, vec![]);
                    self.m.eq("riser", riser.t, y, h);
                    self.m.add("riser", vec![(y, 1)], cy, INF, vec![]);
                    self.add_cap(name, &[(y, lpu)]);
                } else {
                    self.m.eq("riser", riser.b, y, -h);
                    self.m.add("riser", vec![(riser.t, 1)], cy, cy, vec![]);
                    self.m.add("riser", vec![(y, 1)], -INF, cy, vec![]);
                    self.add_cap(name, &[(y, -lpu)]);
                }
                self.v.li.push(LiShape { net: name.clone(), role: LiRole::Riser, rect: riser, owner: Some(*ci), exists: None });
            }
            for (ri, r) in &rs {
                // a drop from the poly contact's pad to the trunk, li.1 wide, under the contact
                let dr = self.rect(&format!("drop[{}]", r.pad));
                self.m.ge("li.1", r.x, dr.l, h, vec![]);
                self.m.ge("li.1", dr.r, r.x, h, vec![]);
                self.m.add("li.1", vec![(dr.r, 1), (dr.l, -1)], d.li1, d.li1, vec![]);
                for end in [r.y, y] {
                    self.m.ge("drop", end, dr.b, h, vec![]);
                    self.m.ge("drop", dr.t, end, h, vec![]);
                }
                self.add_cap(name, &[(dr.t, lpu), (dr.b, -lpu)]);
                self.v.li.push(LiShape { net: name.clone(), role: LiRole::Drop, rect: dr, owner: Some(*ri), exists: None });
            }
            if is_pin {
                self.access(tr, name);
            }
            self.v.li.push(LiShape { net: name.clone(), role: LiRole::Trunk, rect: tr, owner: None, exists: on_m1.map(|l| l.not()) });
        }
    }

    /// li.3 between every two li1 shapes of different nets, half li.3 from the cell sides; li.1.
    pub(super) fn li_spacing(&mut self) {
        let d = self.d.clone();
        let (zero, width) = (self.zero, self.v.width);
        for i in 0..self.v.li.len() {
            let s = self.v.li[i].clone();
            let drawn: Vec<_> = s.exists.into_iter().collect();
            if s.role != LiRole::Rail {
                self.m.ge("li.3", s.rect.l, zero, d.li3_half, drawn.clone());
                self.m.ge("li.3", width, s.rect.r, d.li3_half, drawn.clone());
                self.m.ge("li.1", s.rect.r, s.rect.l, d.li1, drawn.clone());
                self.m.ge("li.1", s.rect.t, s.rect.b, d.li1, drawn.clone());
            }
            for j in 0..i {
                let o = self.v.li[j].clone();
                if o.net == s.net && (s.role == LiRole::Rail || o.role == LiRole::Rail) {
                    continue; // a rail's own straps end on it
                }
                let opts = [
                    (s.rect.l, o.rect.r, "right"),
                    (o.rect.l, s.rect.r, "left"),
                    (s.rect.b, o.rect.t, "above"),
                    (o.rect.b, s.rect.t, "below"),
                ];
                let mut lits = Vec::new();
                for (a, b, dir) in opts {
                    let lit = self.m.boolean(format!("li3[{i}][{j}].{dir}"));
                    self.m.ge("li.3", a, b, d.li3, vec![lit]);
                    lits.push(lit);
                }
                if o.net == s.net {
                    // shapes of one net either join, along at least li.1 so no neck breaks li.1,
                    // or keep li.3 like any other pair (no notch)
                    for (along, across) in [((s.rect.l, s.rect.r), (s.rect.b, s.rect.t)), ((s.rect.b, s.rect.t), (s.rect.l, s.rect.r))] {
                        let (oa, oc) = if along.0 == s.rect.l { ((o.rect.l, o.rect.r), (o.rect.b, o.rect.t)) } else { ((o.rect.b, o.rect.t), (o.rect.l, o.rect.r)) };
                        let lit = self.m.boolean(format!("li3[{i}][{j}].joined"));
                        self.m.ge("li.1", along.1, oa.0, d.li1, vec![lit]);
                        self.m.ge("li.1", oa.1, along.0, d.li1, vec![lit]);
                        self.m.ge("li.3", across.1, oc.0, 0, vec![lit]);
                        self.m.ge("li.3", oc.1, across.0, 0, vec![lit]);
                        lits.push(lit);
                    }
                    // a pad and its trunk may leave a gap where the pad is exactly as wide as the
                    // riser or drop that joins them: the connector fills the gap
                    let pad = [(&s, &o), (&o, &s)].into_iter().find(|(p, t)| t.role == LiRole::Trunk && self.bridged(p));
                    if let Some((p, _)) = pad {
                        let lit = self.m.boolean(format!("li3[{i}][{j}].bridged"));
                        self.m.add("li.3", vec![(p.rect.r, 1), (p.rect.l, -1)], -INF, d.li1, vec![lit]);
                        lits.push(lit);
                    }
                }
                // a shape that is not drawn needs no spacing
                lits.extend(s.exists.iter().chain(o.exists.iter()).map(|l| l.not()));
                self.m.clause("li.3", lits);
            }
        }
    }
}

impl<'a> Builder<'a> {
    /// Whether a pad has a riser (diffusion contact) or a drop (poly contact) to its net's trunk.
    fn bridged(&self, pad: &LiShape) -> bool {
        let connector = match pad.role {
            LiRole::DiffPad => LiRole::Riser,
            LiRole::GatePad => LiRole::Drop,
            _ => return false,
        };
        self.v.li.iter().any(|c| c.role == connector && c.owner == pad.owner)
    }
}
