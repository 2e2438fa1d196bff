//! The second supply's well (a level shifter's VDDL). Its pfets sit in an n-well of their own at
//! the left of the cell's lower row, nwell.2a from a neighbour's well across the cell side and
//! from the VPWR well, which starts to its right (the middle li1 rail with it); nwell.1 wide;
//! enclosing its pfets (difftap.8) and its own ntap (difftap.10). The tap stands in the upper
//! row of the double-height cell, above the well's pfets, under a short li1 rail of the supply;
//! the supply's contacts are strapped up to that rail as the row's contacts are to theirs. An li1
//! bar runs from that rail over the tap down to the supply's met2 track in the lower row's channel
//! (where no li1 rail is: the VPWR rail starts right of the well), and there an mcon, a met1 pad
//! and a via1 reach the met2 pin: nothing of the supply crosses a row rail's band on any metal,
//! where the power grid drops its via stacks.
use super::cell::{Builder, LiRole, LiShape, RectVars};
use super::{u, Var, INF};
use crate::error::Result;
use crate::rules::{Rules, Template};

/// Where the second supply's well, the VPWR well and the tap went (model units).
#[derive(Clone, Debug)]
pub struct WellVars {
    pub supply: String,
    pub left: Var,
    pub right: Var,
    /// the left edge of the VPWR well (and of the middle li1 rail)
    pub vpwr_left: Var,
    pub tap_x: Var,
    /// the supply's li1 rail over the tap
    pub rail: RectVars,
    /// the top of that rail, where the supply's straps end (model units)
    pub rail_top: i64,
    /// the bar's bottom: the mcon on the met2 track (model units)
    pub bar_bottom: i64,
}

/// The fixed heights (nm) of the second well's tap, rail and way up to met2, read from the
/// template and the rule table: the tap is the tap cell's ntap mirrored into the upper row.
#[derive(Clone, Copy, Debug)]
pub struct WellPlan {
    pub tap_y: (i64, i64),
    pub tap_half_w: i64,
    pub tap_contact_y: i64,
    pub well_y: (i64, i64),
    pub island_y: (i64, i64),
    pub island_half_w: i64,
    pub rail_y: (i64, i64),
    pub pin_y: i64,
    pub pin_half_w: i64,
    /// the mcon on the pin track, its met1 pad and the via1 beside it: the pad's reach left of
    /// the mcon and right of it, its half height, the via1's offset (negative: to the left)
    pub pad_left: i64,
    pub pad_right: i64,
    pub pad_half_h: i64,
    pub via_dx: i64,
}

impl WellPlan {
    pub fn new(t: &Template, r: &Rules) -> Result<WellPlan> {
        let h2 = t.dbl_row_h;
        let tap_y = (h2 - t.tap_ntap.1, h2 - t.tap_ntap.0);
        let (licon, li) = (r.nm("licon.1")?, r.nm("li.1")?);
        let (ct, via) = (r.nm("ct.1")?, r.nm("via.1a")?);
        let tap_contact_y = tap_y.0 + r.nm("licon.7")? + licon / 2;
        // the met1 pad on the pin track: m1.4 around the mcon, via.4a around the via1
        let pad_half_h = (ct / 2 + r.nm("m1.4")?).max(via / 2 + r.nm("via.4a")?);
        // the via1 beside the mcon (not stacked on it), on the side away from the well's pfets
        let via_dx = -(ct / 2 + via / 2 + r.nm("ct.2")?);
        Ok(WellPlan {
            tap_y,
            tap_half_w: (t.tap_x.1 - t.tap_x.0) / 2,
            tap_contact_y,
            well_y: (t.nwell_y, tap_y.1 + r.nm("difftap.10")?),
            island_y: (t.row_h, h2 - t.tap_nsdm_bottom),
            island_half_w: t.site_w / 2,
            rail_y: (tap_contact_y - li / 2, tap_contact_y + li / 2),
            pin_y: t.vddl_m2_y,
            pin_half_w: t.vddl_m2_w / 2,
            pad_left: -via_dx + via / 2 + r.nm("via.5a")?,
            pad_right: ct / 2 + r.nm("m1.5")?,
            pad_half_h,
            via_dx,
        })
    }
}

impl<'a> Builder<'a> {
    /// The well's edges and the tap's x: made before the rails, whose middle li1 starts at the VPWR well.
    pub(super) fn second_well(&mut self, supply: &str) -> Result<()> {
        let r = self.g.rules;
        let (ov, n2a, n1) = (u(self.g.tpl.nwell_overhang), u(r.nm("nwell.2a")?), u(r.nm("nwell.1")?));
        let left = self.m.int(format!("well[{supply}].l"), 0, self.wmax);
        let right = self.m.int(format!("well[{supply}].r"), 0, self.wmax);
        let vpwr_left = self.m.int("well[VPWR].l", 0, self.wmax);
        let tap_x = self.m.int(format!("tap[{supply}].x"), 0, self.wmax);
        let plan = WellPlan::new(self.g.tpl, r)?;
        let (th, d10) = (u(plan.tap_half_w), u(r.nm("difftap.10")?));
        // a neighbour's well reaches the overhang past our side; ours keeps nwell.2a from it
        self.m.add("nwell.2a", vec![(left, 1)], ov + n2a, INF, vec![]);
        self.m.ge("nwell.2a", vpwr_left, right, n2a, vec![]);
        self.m.ge("nwell.1", right, left, n1, vec![]);
        let width = self.v.width;
        self.m.add("nwell.1", vec![(width, 1), (vpwr_left, -1)], n1 - ov, INF, vec![]);
        self.m.ge("difftap.10", tap_x, left, th + d10, vec![]);
        self.m.ge("difftap.10", right, tap_x, th + d10, vec![]);
        // the supply's li1 rail over the tap's contact, li.6 long at least
        let rail = self.rect(&format!("rail_{supply}"));
        let (b, t) = (u(plan.rail_y.0), u(plan.rail_y.1));
        self.m.add("template", vec![(rail.b, 1)], b, b, vec![]);
        self.m.add("template", vec![(rail.t, 1)], t, t, vec![]);
        let h = self.d.li1 / 2;
        // the rail is as tall as the tap's licon, so it reaches li.5 past it on both x sides
        let reach = self.d.licon / 2 + self.d.li5;
        self.m.ge("li.5", tap_x, rail.l, reach, vec![]);
        self.m.ge("li.5", rail.r, tap_x, reach, vec![]);
        self.m.ge("li.6", rail.r, rail.l, self.d.li6_len, vec![]);
        self.v.li.push(LiShape { net: supply.to_string(), role: LiRole::Rail, rect: rail, owner: None, exists: None });
        // the bar from the rail down to the met2 track, over the tap
        let bar = self.rect(&format!("bar[{supply}]"));
        let bar_bottom = u(plan.pin_y) - h;
        self.m.add("template", vec![(bar.b, 1)], bar_bottom, bar_bottom, vec![]);
        self.m.add("template", vec![(bar.t, 1)], t, t, vec![]);
        self.m.eq("li.1", bar.l, tap_x, -h);
        self.m.eq("li.1", bar.r, tap_x, h);
        self.v.li.push(LiShape { net: supply.to_string(), role: LiRole::SupplyBar, rect: bar, owner: None, exists: None });
        self.v.well = Some(WellVars { supply: supply.to_string(), left, right, vpwr_left, tap_x, rail, rail_top: t, bar_bottom });
        Ok(())
    }

    /// Every pfet piece in its well (difftap.8) and the supply's rail over each of its contacts,
    /// whose straps end on it: after the diffusion, before the routes.
    pub(super) fn second_well_devices(&mut self) -> Result<()> {
        let Some(w) = self.v.well.clone() else { return Ok(()) };
        let d8 = u(self.g.rules.nm("difftap.8")?);
        for p in self.v.pieces.clone().iter().filter(|p| p.row == 1) {
            let dev = self.g.topo.cols[p.first].dev(1);
            if self.g.net.in_second_well(dev) {
                self.m.ge("difftap.8", p.left, w.left, d8, vec![]);
                self.m.ge("difftap.8", w.right, p.right, d8, vec![]);
            } else {
                self.m.ge("difftap.8", p.left, w.vpwr_left, d8, vec![]);
            }
        }
        let h = self.d.li1 / 2;
        for c in self.v.contacts.clone().iter().filter(|c| c.net == w.supply) {
            if c.row != 1 {
                return Err(crate::error::Error::at(&self.g.net.file, self.g.net.subckt_line,
                    format!("{} reaches an nfet: the second supply feeds only pfets in its own well", w.supply)));
            }
            self.m.ge("strap", c.x, w.rail.l, h, vec![]);
            self.m.ge("strap", w.rail.r, c.x, h, vec![]);
        }
        Ok(())
    }

    /// After the routes: the met1 pad on the pin track keeps m1.2 from every met1 trunk.
    pub(super) fn second_well_pad(&mut self) -> Result<()> {
        let Some(w) = self.v.well.clone() else { return Ok(()) };
        let plan = WellPlan::new(self.g.tpl, self.g.rules)?;
        let d = self.d.clone();
        let (pl, pr, ph, y) = (u(plan.pad_left), u(plan.pad_right), u(plan.pad_half_h), u(plan.pin_y));
        for tr in self.v.met1.clone() {
            let mut lits = vec![tr.on.not()];
            let dirs = [
                (vec![(tr.rect.l, 1), (w.tap_x, -1)], pr + d.m1_2, "right"),
                (vec![(w.tap_x, 1), (tr.rect.r, -1)], pl + d.m1_2, "left"),
                (vec![(tr.rect.b, 1)], y + ph + d.m1_2, "above"),
            ];
            for (terms, lb, dir) in dirs {
                let lit = self.m.boolean(format!("m1.2[{} {} pad].{dir}", tr.net, w.supply));
                self.m.add("m1.2", terms, lb, INF, vec![lit]);
                lits.push(lit);
            }
            let below = self.m.boolean(format!("m1.2[{} {} pad].below", tr.net, w.supply));
            self.m.add("m1.2", vec![(tr.rect.t, 1)], -INF, y - ph - d.m1_2, vec![below]);
            lits.push(below);
            self.m.clause("m1.2", lits);
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::WellPlan;
    use crate::rules::{Rules, Template};
    use std::path::Path;

    #[test]
    fn the_plan_keeps_its_rules_on_the_kit_template() {
        let tech = Path::new(env!("CARGO_MANIFEST_DIR")).join("tech/sky130");
        let (r, t) = (Rules::read(&tech.join("rules.csv")).unwrap(), Template::read(&tech.join("template.txt")).unwrap());
        let p = WellPlan::new(&t, &r).unwrap();
        // the tap sits in the upper row, clear of the lower row's pfets (difftap.3) and inside its well (difftap.10)
        assert!(p.tap_y.0 - t.pdiff_top >= r.nm("difftap.3").unwrap());
        assert_eq!(p.well_y.1 - p.tap_y.1, r.nm("difftap.10").unwrap());
        // the met1 pad on the pin track keeps m1.2 from both rails of the lower row
        let m12 = r.nm("m1.2").unwrap();
        assert!(p.pin_y - p.pad_half_h - t.rail_m1_w / 2 >= m12);
        assert!(t.row_h - t.rail_m1_w / 2 - (p.pin_y + p.pad_half_h) >= m12);
        // the via1 sits beside the mcon, not on it, and the pad encloses both
        assert!(p.via_dx.abs() >= (r.nm("ct.1").unwrap() + r.nm("via.1a").unwrap()) / 2);
        assert!(p.pad_left >= -p.via_dx + r.nm("via.1a").unwrap() / 2 + r.nm("via.5a").unwrap());
        // the rail over the tap's licon is li1 wide and centred on it
        assert_eq!(p.rail_y.1 - p.rail_y.0, r.nm("li.1").unwrap());
        assert_eq!(p.rail_y.0 + p.rail_y.1, 2 * p.tap_contact_y);
    }
}
