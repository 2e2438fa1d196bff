//! Devices as fingers. Each gate net's nfet and pfet form a group; a device wider than its zone
//! of the row is folded into fingers that share source and drain diffusion. The finger counts a
//! group may take are those whose every finger fits its zone (template, difftap.2) and stays in
//! the width range of its own device model; which one is used is a choice of the topology model.
use super::{u, Dist};
use crate::error::{Error, Result};
use crate::netlist::{Kind, Netlist, DEVICES};
use crate::rules::{Rules, Template, GRID_NM};

/// One finger count for a group: the widths (nm) of its n and p fingers, left to right.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Fingers {
    pub wn: Vec<i64>,
    pub wp: Vec<i64>,
}

impl Fingers {
    pub fn count(&self) -> usize {
        self.wn.len()
    }
    /// The widest n and p finger, model units.
    pub fn widest(&self) -> (i64, i64) {
        (u(*self.wn.iter().max().unwrap()), u(*self.wp.iter().max().unwrap()))
    }
}

/// An nfet and a pfet under one gate net, with the finger counts they may take.
#[derive(Clone, Debug)]
pub struct Group {
    pub gate: String,
    pub n: usize,
    pub p: usize,
    pub options: Vec<Fingers>,
}

/// `w` nm split into `f` equal fingers on the grid (none if the grid does not allow it: unequal
/// neighbours would need the wider pitch of poly.7 + poly.4 at every step).
fn split(w: i64, f: usize) -> Option<Vec<i64>> {
    let f = f as i64;
    (w % (f * GRID_NM) == 0).then(|| vec![w / f; f as usize])
}

/// Finger widths (nm) the template and the device's model allow for one device.
fn finger_range(net: &Netlist, dev: usize, tpl: &Template, rules: &Rules) -> Result<(i64, i64)> {
    let d = &net.devices[dev];
    let model = DEVICES.iter().find(|m| m.1 == d.kind && d.w_nm >= m.2 && d.w_nm <= m.3);
    // a finger keeps the device's model name, so its width stays in that model's range
    let (mlo, mhi) = model.map(|m| (m.2, m.3)).unwrap_or((0, i64::MAX));
    let (zlo, zhi) = match d.kind {
        Kind::N => (tpl.nfet_w_min.max(rules.nm("difftap.2")?), tpl.nfet_w_max(rules)?),
        Kind::P => (tpl.pfet_w_min, tpl.pfet_w_max(rules)?),
    };
    // licon.5c: a finger must hold a diffusion contact
    let contact = rules.nm("licon.1")? + 2 * rules.nm("licon.5c")?;
    Ok((mlo.max(zlo).max(contact), mhi.min(zhi)))
}

pub fn groups(net: &Netlist, tpl: &Template, rules: &Rules, d: &Dist) -> Result<Vec<Group>> {
    let mut gates: Vec<String> = Vec::new();
    for dv in &net.devices {
        if !gates.contains(&dv.gate) {
            gates.push(dv.gate.clone());
        }
        if dv.l_nm != tpl.gate_l {
            return Err(Error::at(&net.file, dv.line, format!("{} l={} um: the template draws every gate {} um long",
                dv.name, dv.l_nm as f64 / 1000.0, tpl.gate_l as f64 / 1000.0)));
        }
    }
    // the n and p finger widths each poly-contact track of the channel leaves room for
    let tracks: Vec<(i64, i64)> = (0..d.ntracks()).map(|t| d.channel_bounds(t)).collect();
    let um = |nm: i64| nm as f64 / 1000.0;
    let mut out = Vec::new();
    for g in gates {
        let ns: Vec<usize> = (0..net.devices.len()).filter(|&i| net.devices[i].gate == g && net.devices[i].kind == Kind::N).collect();
        let ps: Vec<usize> = (0..net.devices.len()).filter(|&i| net.devices[i].gate == g && net.devices[i].kind == Kind::P).collect();
        if ns.len() != ps.len() {
            let line = net.devices.iter().find(|dv| dv.gate == g).unwrap().line;
            return Err(Error::at(&net.file, line, format!(
                "gate net {g} drives {} nfets and {} pfets; the template pairs every nfet with a pfet in one column",
                ns.len(), ps.len())));
        }
        for (n, p) in ns.into_iter().zip(ps) {
            // the finger counts each device allows on its own
            let counts = |dev: usize| -> Result<(Vec<usize>, i64, i64)> {
                let (lo, hi) = finger_range(net, dev, tpl, rules)?;
                let w = net.devices[dev].w_nm;
                Ok(((1..=16).filter(|&f| split(w, f).map(|s| s.iter().all(|&x| x >= lo && x <= hi)).unwrap_or(false)).collect(), lo, hi))
            };
            let (nc, nlo, nhi) = counts(n)?;
            let (pc, plo, phi) = counts(p)?;
            let common: Vec<usize> = nc.iter().copied().filter(|f| pc.contains(f)).collect();
            let (wn, wp) = (net.devices[n].w_nm, net.devices[p].w_nm);
            let options: Vec<Fingers> = common
                .iter()
                .map(|&f| Fingers { wn: split(wn, f).unwrap(), wp: split(wp, f).unwrap() })
                .filter(|o| tracks.iter().any(|&(bn, bp)| o.widest().0 <= bn && o.widest().1 <= bp))
                .collect();
            if options.is_empty() {
                let (dn, dp) = (&net.devices[n], &net.devices[p]);
                let list = |c: &Vec<usize>| c.iter().map(|f| f.to_string()).collect::<Vec<_>>().join(", ");
                let (bad, why) = if nc.is_empty() || pc.is_empty() {
                    let (dv, lo, hi) = if nc.is_empty() { (dn, nlo, nhi) } else { (dp, plo, phi) };
                    (dv, format!("no number of fingers gives {}..{} um each (its zone, its model's range, equal fingers on the grid)", um(lo), um(hi)))
                } else if common.is_empty() {
                    let dv = if wn > nhi { dn } else { dp };
                    (dv, format!("{} folds into {{{}}} fingers and {} into {{{}}}: the n and p fingers of one gate come in equal numbers",
                        dn.name, list(&nc), dp.name, list(&pc)))
                } else {
                    let (bn, bp) = tracks.iter().copied().max_by_key(|b| b.0.min(b.1)).unwrap();
                    (dp, format!("its fingers leave no track for a poly contact in the channel (n fingers up to {} um, p up to {} um)",
                        um(bn * GRID_NM), um(bp * GRID_NM)))
                };
                return Err(Error::at(&net.file, bad.line, format!("{} w={} um does not fit the template: {why}", bad.name, um(bad.w_nm))));
            }
            out.push(Group { gate: g.clone(), n, p, options });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::split;
    #[test]
    fn splits_on_the_grid() {
        assert_eq!(split(1680, 4), Some(vec![420; 4]));
        assert_eq!(split(1000, 3), None);
    }
}
