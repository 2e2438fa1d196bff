//! Netlist checks, run on every cell of a run before anything is solved. The layout copies its
//! netlist faithfully, so LVS passes on a wrong one: a netlist that cannot be the cell meant is
//! refused here, each error naming its line. Every check has an id, so a planted fault can drop
//! one (`--drop-check ID`) and show that it alone catches its case.
use crate::error::Error;
use crate::netlist::{Dir, Kind, Netlist, GROUND_NETS, POWER_NETS};
use std::path::Path;

/// The checks, in the order they run, each with what it holds.
pub const CHECKS: &[(&str, &str)] = &[
    ("supply-ports", "VPWR VGND VPB VNB are ports, spelled exactly (VPB is VPWR in a cell with a second supply)"),
    ("bulk", "nfet bodies on VNB, pfet bodies on VPB (or their own supply's well)"),
    ("duplicate-port", "no port listed twice"),
    ("duplicate-device", "no device name used twice"),
    ("pininfo-port", "every *.PININFO entry is a port"),
    ("port-used", "every signal port is on a device"),
    ("floating-gate", "every gate net is driven: a port, or a drain or source"),
    ("gate-on-rail", "no gate on a supply rail unless spec.md names the device and why"),
    ("rail-to-rail", "no device from one rail to another"),
    ("output-on-drain", "every output port is on a drain or source"),
    ("output-missing", "a cell has an output port, and no net pulled both ways is left unconnected"),
];

/// A device whose gate spec.md allows on a rail (the row gives the reason), and the row's line.
#[derive(Debug, Clone)]
pub struct GateOnRail {
    pub device: String,
    pub line: usize,
}

const GATE_ON_RAIL: &str = "gate on a rail";

/// Reads spec.md's `| Gate on a rail | XM1, XM2 — why |` rows (or `Gate on a rail: XM1 — why`
/// lines); a row that names devices but no reason is an error on its line.
pub fn gate_on_rail_allowed(spec: &Path, text: &str) -> Result<Vec<GateOnRail>, Error> {
    let mut out = Vec::new();
    for (i, line) in text.lines().enumerate() {
        let t = line.trim().trim_start_matches('|').trim();
        if !t.get(..GATE_ON_RAIL.len()).is_some_and(|head| head.eq_ignore_ascii_case(GATE_ON_RAIL)) {
            continue;
        }
        let rest = t[GATE_ON_RAIL.len()..].trim().trim_start_matches(['|', ':']).trim().trim_end_matches('|').trim();
        let (names, why) = rest.split_once(" — ").or_else(|| rest.split_once(" - ")).unwrap_or((rest, ""));
        let why = why.trim();
        if why.split_whitespace().count() < 2 {
            return Err(Error::at(spec, i + 1, format!("'{GATE_ON_RAIL}' names {} but not why (want: DEVICE — the reason)", names.trim())));
        }
        for d in names.split([',', ' ']).map(str::trim).filter(|d| !d.is_empty()) {
            out.push(GateOnRail { device: d.to_string(), line: i + 1 });
        }
    }
    Ok(out)
}

/// Every check's errors on `net`, except the dropped ones. `allowed` comes from the cell's spec.md.
pub fn check(net: &Netlist, spec: &Path, allowed: &[GateOnRail], dropped: &[String]) -> Vec<Error> {
    let mut errors = Vec::new();
    let file = net.file.as_path();
    let second = net.second_supply().map(str::to_string);
    let rails: Vec<&str> = POWER_NETS.iter().chain(GROUND_NETS).copied().chain(second.as_deref()).collect();
    let is_rail = |n: &str| rails.contains(&n);
    let port = |n: &str| net.pins.iter().any(|p| p.name == n);
    let on_diffusion = |n: &str| net.devices.iter().any(|d| d.drain == n || d.source == n);
    let on_gate = |n: &str| net.devices.iter().any(|d| d.gate == n);
    let run = |id: &str| !dropped.iter().any(|d| d == id);
    let mut err = |id: &str, line: usize, msg: String| errors.push(Error::at(file, line, format!("{msg} [check {id}]")));

    // a cell without devices (tap, fill) is one of the template's own, whose ports generate.rs checks
    if run("supply-ports") && !net.devices.is_empty() {
        let want: &[&str] = if second.is_some() { &["VPWR", "VGND", "VNB"] } else { &["VPWR", "VGND", "VPB", "VNB"] };
        for w in want.iter().filter(|w| !port(w)) {
            match net.pins.iter().find(|p| p.name.eq_ignore_ascii_case(w)) {
                Some(p) => err("supply-ports", net.subckt_line, format!("port {} is not the supply {w}: supply names are exact (VPWR VGND VPB VNB)", p.name)),
                None => err("supply-ports", net.subckt_line, format!("supply port {w} is missing from .subckt {} (a cell has VPWR VGND VPB VNB)", net.name)),
            }
        }
        // a supply spelled in another case anywhere else is a signal net the rails never reach
        for d in &net.devices {
            for n in [&d.drain, &d.gate, &d.source, &d.body] {
                if let Some(w) = rails.iter().find(|w| n.eq_ignore_ascii_case(w) && n != *w) {
                    err("supply-ports", d.line, format!("{} uses {n}: supply names are exact ({w})", d.name));
                }
            }
        }
    }
    if run("bulk") {
        for d in &net.devices {
            let (want, own_well) = match (d.kind, &second) {
                (Kind::N, _) => ("VNB", None),
                // a cell with a second well taps its own VPWR well: its VPWR pfets take VPWR as body
                (Kind::P, Some(s)) => ("VPWR", Some(s.as_str())),
                (Kind::P, None) => ("VPB", None),
            };
            if d.body != want && Some(d.body.as_str()) != own_well {
                let also = own_well.map(|s| format!(" (or {s}, the second supply's well)")).unwrap_or_default();
                err("bulk", d.line, format!("{} body is {}; this template ties it to {want}{also}", d.name, d.body));
            }
        }
    }
    if run("duplicate-port") {
        for (i, p) in net.pins.iter().enumerate() {
            if let Some(q) = net.pins[..i].iter().find(|q| q.name.eq_ignore_ascii_case(&p.name)) {
                let case = if q.name != p.name { " (SPICE names ignore case)" } else { "" };
                err("duplicate-port", net.subckt_line, format!("port {} is listed twice{case}", p.name));
            }
        }
    }
    if run("duplicate-device") {
        for (i, d) in net.devices.iter().enumerate() {
            if let Some(e) = net.devices[..i].iter().find(|e| e.name.eq_ignore_ascii_case(&d.name)) {
                err("duplicate-device", d.line, format!("device {} is named twice (first at line {}; SPICE names ignore case)", d.name, e.line));
            }
        }
    }
    if run("pininfo-port") {
        for (name, _, line) in net.pininfo.iter().filter(|(n, ..)| !port(n)) {
            err("pininfo-port", *line, format!("*.PININFO names {name}, which is not a port of .subckt {}", net.name));
        }
    }
    let signal = |p: &&crate::netlist::Pin| matches!(p.dir, Dir::Input | Dir::Output);
    if run("port-used") {
        for p in net.pins.iter().filter(signal) {
            let on_diode = net.diodes.iter().any(|d| d.anode == p.name || d.cathode == p.name);
            if !on_diffusion(&p.name) && !on_gate(&p.name) && !on_diode {
                err("port-used", net.subckt_line, format!("port {} is on no device", p.name));
            }
        }
    }
    if run("floating-gate") {
        for d in net.devices.iter().filter(|d| !port(&d.gate) && !on_diffusion(&d.gate) && !is_rail(&d.gate)) {
            err("floating-gate", d.line, format!("gate of {} is on {}, which nothing drives (no port, no drain or source)", d.name, d.gate));
        }
    }
    if run("gate-on-rail") {
        for d in net.devices.iter().filter(|d| is_rail(&d.gate)) {
            if !allowed.iter().any(|a| a.device == d.name) {
                err("gate-on-rail", d.line, format!("gate of {} is on the rail {}: take the level from the tie cell (minirail__tie_1), or name {} \
                    and why in {} ('| Gate on a rail | {} — why |')", d.name, d.gate, d.name, spec.display(), d.name));
            }
        }
        for a in allowed {
            if !net.devices.iter().any(|d| d.name == a.device && is_rail(&d.gate)) {
                errors.push(Error::at(spec, a.line, format!("'{GATE_ON_RAIL}' names {}, which is no device of {} with its gate on a rail [check gate-on-rail]", a.device, net.name)));
            }
        }
    }
    let mut err = |id: &str, line: usize, msg: String| errors.push(Error::at(file, line, format!("{msg} [check {id}]")));
    if run("rail-to-rail") {
        for d in net.devices.iter().filter(|d| is_rail(&d.drain) && is_rail(&d.source) && d.drain != d.source) {
            err("rail-to-rail", d.line, format!("{} joins the rails {} and {} (drain and source): a short or a leak, not a cell", d.name, d.drain, d.source));
        }
    }
    if run("output-on-drain") {
        for p in net.pins.iter().filter(|p| p.dir == Dir::Output && !on_diffusion(&p.name)) {
            let line = net.pininfo.iter().find(|(n, ..)| *n == p.name).map(|x| x.2).unwrap_or(net.subckt_line);
            err("output-on-drain", line, format!("output port {} is on no drain or source: nothing drives it", p.name));
        }
    }
    if run("output-missing") && !net.devices.is_empty() {
        if !net.pins.iter().any(|p| p.dir == Dir::Output) {
            err("output-missing", net.subckt_line, format!(".subckt {} has no output port", net.name));
        }
        // a net pulled up by a pfet and down by an nfet is a stage's output: it must go somewhere
        let mut seen: Vec<&str> = Vec::new();
        for d in &net.devices {
            for n in [d.drain.as_str(), d.source.as_str()] {
                if seen.contains(&n) || is_rail(n) || port(n) || on_gate(n) {
                    continue;
                }
                seen.push(n);
                let kinds: Vec<Kind> = net.devices.iter().filter(|e| e.drain == n || e.source == n).map(|e| e.kind).collect();
                if kinds.contains(&Kind::N) && kinds.contains(&Kind::P) {
                    err("output-missing", d.line, format!("net {n} is pulled up and down but is no port and drives no gate: is it an output port missing from .subckt?"));
                }
            }
        }
    }
    errors.sort_by_key(|e| (e.file.clone(), e.line));
    errors
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse;

    const INV: &str = ".subckt c A Y VPWR VGND VPB VNB\nXN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n\
                       XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n";

    fn errors(text: &str, spec: &str, dropped: &[&str]) -> Vec<String> {
        let net = parse(Path::new("c.cdl"), text).unwrap();
        let allowed = gate_on_rail_allowed(Path::new("spec.md"), spec).unwrap();
        let dropped: Vec<String> = dropped.iter().map(|s| s.to_string()).collect();
        check(&net, Path::new("spec.md"), &allowed, &dropped).iter().map(|e| e.to_string()).collect()
    }

    #[test]
    fn a_good_inverter_passes() {
        assert!(errors(INV, "", &[]).is_empty());
        // spec.md's other rows, in any script, are no exception
        assert!(gate_on_rail_allowed(Path::new("spec.md"), "| area | 5.474 µm² |\n| Gate | µ |\n").unwrap().is_empty());
    }

    #[test]
    fn each_case_is_caught_by_its_check_alone() {
        let cases: &[(&str, &str)] = &[
            ("supply-ports", &INV.replace("VPWR", "vpwr")),
            ("bulk", &INV.replace("VGND VNB", "VGND VGND")),
            ("duplicate-device", &INV.replace("XP", "XN")),
            ("floating-gate", &INV.replace("XN Y A", "XN Y n1")),
            ("gate-on-rail", &INV.replace("XN Y A VGND", "XN Y VPWR VGND")),
            ("rail-to-rail", &INV.replace("XN Y A VGND", "XN VPWR A VGND")),
            ("port-used", &INV.replace("c A Y", "c A B Y")),
        ];
        for (id, text) in cases {
            let e = errors(text, "", &[]);
            assert!(!e.is_empty(), "{id} not caught");
            assert!(e.iter().all(|m| m.ends_with(&format!("[check {id}]"))), "{id}: {e:?}");
            // dropped, nothing else catches it
            assert!(errors(text, "", &[id]).is_empty(), "{id}: {:?}", errors(text, "", &[id]));
        }
    }

    #[test]
    fn a_gate_on_a_rail_needs_spec_md_to_say_why() {
        let text = INV.replace("XN Y A VGND", "XN Y VPWR VGND");
        assert!(errors(&text, "| Gate on a rail | XN — a weak keeper, always on |\n", &[]).iter().all(|e| !e.contains("XN")));
        let e = gate_on_rail_allowed(Path::new("spec.md"), "| Gate on a rail | XN |\n").unwrap_err();
        assert!(e.line == 1 && e.msg.contains("not why"), "{e}");
        // a reason for a device that is not there is stale
        assert!(errors(INV, "Gate on a rail: XQ — a weak keeper\n", &[]).iter().any(|e| e.contains("spec.md:1")));
    }
}
