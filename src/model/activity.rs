//! How often each net switches: the weights of the switched-capacitance objective.
//! A switch-level evaluation of the transistor netlist for every input vector (an nfet conducts
//! when its gate is 1, a pfet when it is 0; a node driven from VPWR is 1, from VGND is 0, and
//! a floating node keeps its charge), then the share of single-input changes that toggle a net.
use crate::netlist::{Dir, Kind, Netlist};
use std::collections::BTreeMap;

/// Net values for one input vector (None: floating or fought over).
fn evaluate(net: &Netlist, inputs: &[String], vector: usize) -> BTreeMap<String, Option<bool>> {
    let mut value: BTreeMap<String, Option<bool>> = BTreeMap::new();
    for (i, name) in inputs.iter().enumerate() {
        value.insert(name.clone(), Some(vector >> i & 1 == 1));
    }
    let fixed = |name: &str| -> Option<bool> {
        if crate::netlist::POWER_NETS.contains(&name) || net.second_supply() == Some(name) {
            Some(true)
        } else if crate::netlist::GROUND_NETS.contains(&name) {
            Some(false)
        } else {
            None
        }
    };
    // settle: each pass lets driven values reach the next stage's gates
    for _ in 0..=net.devices.len() {
        let mut group: BTreeMap<String, String> = BTreeMap::new();
        fn root(g: &BTreeMap<String, String>, x: &str) -> String {
            let mut r = x.to_string();
            while let Some(p) = g.get(&r) {
                if *p == r {
                    break;
                }
                r = p.clone();
            }
            r
        }
        for d in &net.devices {
            let on = match value.get(&d.gate).copied().flatten().or(fixed(&d.gate)) {
                Some(g) => g == (d.kind == Kind::N),
                None => false,
            };
            if on {
                let (a, b) = (root(&group, &d.drain), root(&group, &d.source));
                if a != b {
                    group.insert(a, b);
                }
            }
        }
        let mut drive: BTreeMap<String, (bool, bool)> = BTreeMap::new();
        let nodes: Vec<String> = net.devices.iter().flat_map(|d| [d.drain.clone(), d.source.clone()]).collect();
        for n in &nodes {
            if let Some(v) = fixed(n) {
                let e = drive.entry(root(&group, n)).or_default();
                if v { e.0 = true } else { e.1 = true }
            }
        }
        let mut next = value.clone();
        for n in nodes.iter().filter(|n| fixed(n).is_none() && !inputs.contains(n)) {
            let v = match drive.get(&root(&group, n)) {
                Some((true, false)) => Some(true),
                Some((false, true)) => Some(false),
                _ => None,
            };
            next.insert(n.clone(), v);
        }
        if next == value {
            break;
        }
        value = next;
    }
    value
}

/// Toggle rate of every signal net: the share of single-input changes, over all vectors and
/// inputs, after which the net holds the other value (a floating node keeps its own).
pub fn toggle_rates(net: &Netlist) -> BTreeMap<String, f64> {
    let inputs: Vec<String> = net.pins.iter().filter(|p| p.dir == Dir::Input).map(|p| p.name.clone()).collect();
    let vectors = 1usize << inputs.len();
    let states: Vec<BTreeMap<String, Option<bool>>> = (0..vectors).map(|v| evaluate(net, &inputs, v)).collect();
    let mut rates = BTreeMap::new();
    let names: Vec<String> = states.iter().flat_map(|s| s.keys().cloned()).collect();
    for name in names {
        let mut toggles = 0;
        for v in 0..vectors {
            for i in 0..inputs.len() {
                let w = v ^ (1 << i);
                if let (Some(Some(a)), Some(Some(b))) = (states[v].get(&name), states[w].get(&name)) {
                    toggles += (a != b) as usize;
                }
            }
        }
        rates.insert(name, toggles as f64 / (vectors * inputs.len().max(1)) as f64);
    }
    rates
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;
    #[test]
    fn a_nand_output_toggles_half_the_time() {
        let n = crate::netlist::parse(Path::new("t.cdl"), ".subckt nand2 A B Y VPWR VGND VPB VNB
XN1 Y A sn VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 sn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
").unwrap();
        let r = toggle_rates(&n);
        assert_eq!(r["A"], 0.5); // an input flips on half the single-input changes
        assert_eq!(r["Y"], 0.5);
        assert!(r["sn"] > 0.0 && r["sn"] < 0.5, "{}", r["sn"]);
    }
}
