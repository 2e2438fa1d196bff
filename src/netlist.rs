//! Reads a cell's transistor netlist: the hand-written CDL schematic (one .subckt).
use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    N,
    P,
}

/// The devices the library may use, with the widths (nm) each model name covers; anything
/// else is refused. The kit names an nfet_01v8 narrower than 0.42 um inside
/// areaid.standardc `special_nfet_01v8` (its own model card and LVS class).
pub const DEVICES: &[(&str, Kind, i64, i64)] = &[
    ("sky130_fd_pr__nfet_01v8", Kind::N, 420, i64::MAX),
    ("sky130_fd_pr__special_nfet_01v8", Kind::N, 360, 419),
    ("sky130_fd_pr__pfet_01v8_hvt", Kind::P, 420, i64::MAX),
];

#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub w_nm: i64,
    pub l_nm: i64,
    pub line: usize,
}

/// The junction diodes the library may use: the kit's n+ diffusion in p-well (an antenna diode).
pub const DIODES: &[&str] = &["sky130_fd_pr__diode_pw2nd_05v5"];

/// A junction diode line of the CDL (`D name anode cathode model area= pj=`), lengths in nm.
#[derive(Clone, Debug)]
pub struct Diode {
    pub name: String,
    pub anode: String,
    pub cathode: String,
    pub model: String,
    /// junction area in nm^2 and perimeter in nm, as the CDL states them (um^2 and um there)
    pub area_nm2: i64,
    pub perim_nm: i64,
    pub line: usize,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Dir {
    Input,
    Output,
    Power,
    Ground,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub dir: Dir,
}

#[derive(Clone, Debug)]
pub struct Netlist {
    pub file: PathBuf,
    pub name: String,
    pub subckt_line: usize,
    pub pins: Vec<Pin>,
    pub devices: Vec<Device>,
    /// Every `*.PININFO` entry with its line, ports or not (src/check.rs refuses the others).
    pub pininfo: Vec<(String, Dir, usize)>,
    /// junction diodes: kept apart from the transistors, which the solver places
    pub diodes: Vec<Diode>,
}

pub const POWER_NETS: &[&str] = &["VPWR", "VPB"];
pub const GROUND_NETS: &[&str] = &["VGND", "VNB"];

impl Netlist {
    /// The row's own supplies and bodies, which the template's rails and wells carry.
    pub fn is_supply(net: &str) -> bool {
        POWER_NETS.contains(&net) || GROUND_NETS.contains(&net)
    }
    /// A second power supply (a level shifter's VDDL): a power pin the row rails do not carry.
    /// It enters on a met2 pin and feeds pfets in a well of its own, so the cell is double height.
    pub fn second_supply(&self) -> Option<&str> {
        self.pins.iter().find(|p| p.dir == Dir::Power && !POWER_NETS.contains(&p.name.as_str())).map(|p| p.name.as_str())
    }
    /// Whether device `d` is a pfet in the second supply's well.
    pub fn in_second_well(&self, d: usize) -> bool {
        self.second_supply().map(|s| self.devices[d].body == s).unwrap_or(false)
    }
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }
}

/// Parses a length such as `0.36`, `0.36u` or `360n` into nanometres.
fn parse_len(text: &str) -> Option<i64> {
    let t = text.trim().to_ascii_lowercase();
    let (num, scale) = if let Some(v) = t.strip_suffix('u') {
        (v, 1000.0)
    } else if let Some(v) = t.strip_suffix('n') {
        (v, 1.0)
    } else {
        (t.as_str(), 1000.0) // the kit's models run with scale=1e-6: bare numbers are um
    };
    let v: f64 = num.parse().ok()?;
    let nm = v * scale;
    if !(nm > 0.0) || (nm - nm.round()).abs() > 1e-6 {
        return None;
    }
    Some(nm.round() as i64)
}

/// Joins '+' continuation lines, keeping the number of the first physical line.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest);
                continue;
            }
        }
        out.push((i + 1, line.to_string()));
    }
    out
}

pub fn read(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::at(path, 0, format!("cannot read netlist: {e}")))?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Netlist> {
    let mut name: Option<(String, usize)> = None;
    let mut pins: Vec<String> = Vec::new();
    let mut pininfo: Vec<(String, Dir, usize)> = Vec::new();
    let mut devices = Vec::new();
    let mut diodes = Vec::new();
    let mut ended = false;
    for (ln, line) in logical_lines(text) {
        let t = line.trim();
        if t.is_empty() {
            continue;
        }
        if let Some(info) = t.strip_prefix("*.PININFO").or_else(|| t.strip_prefix("*.pininfo")) {
            for item in info.split_whitespace() {
                let (pin, d) = item.split_once(':').ok_or_else(|| {
                    Error::at(path, ln, format!("malformed PININFO entry '{item}' (want NAME:I|O|P|G)"))
                })?;
                let dir = match d {
                    "I" => Dir::Input,
                    "O" => Dir::Output,
                    "P" => Dir::Power,
                    "G" => Dir::Ground,
                    _ => return Err(Error::at(path, ln, format!("unknown pin direction '{d}' for {pin}"))),
                };
                pininfo.push((pin.to_string(), dir, ln));
            }
            continue;
        }
        if t.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = t.split_whitespace().collect();
        let head = words[0].to_ascii_lowercase();
        if head == ".subckt" {
            if name.is_some() {
                return Err(Error::at(path, ln, "a second .subckt: one cell per netlist"));
            }
            if words.len() < 2 {
                return Err(Error::at(path, ln, ".subckt without a name"));
            }
            name = Some((words[1].to_string(), ln));
            pins = words[2..].iter().map(|s| s.to_string()).collect();
            continue;
        }
        if head == ".ends" {
            if name.is_none() {
                return Err(Error::at(path, ln, ".ends without .subckt"));
            }
            ended = true;
            continue;
        }
        if head.starts_with('.') {
            return Err(Error::at(path, ln, format!("unsupported directive '{}'", words[0])));
        }
        if name.is_none() || ended {
            return Err(Error::at(path, ln, "device outside .subckt ... .ends"));
        }
        let first = head.chars().next().unwrap();
        if first == 'd' {
            diodes.push(parse_diode(path, ln, &words)?);
            continue;
        }
        if first != 'x' && first != 'm' {
            return Err(Error::at(path, ln, format!("'{}' is not a transistor (X or M line)", words[0])));
        }
        let positional: Vec<&str> = words[1..].iter().copied().filter(|w| !w.contains('=')).collect();
        if positional.len() != 5 {
            return Err(Error::at(
                path,
                ln,
                format!("transistor '{}' needs drain gate source body model, found {} fields", words[0], positional.len()),
            ));
        }
        let model = positional[4];
        let (kind, wlo, whi) = DEVICES
            .iter()
            .find(|(m, ..)| *m == model)
            .map(|(_, k, lo, hi)| (*k, *lo, *hi))
            .ok_or_else(|| {
                let known: Vec<&str> = DEVICES.iter().map(|(m, ..)| *m).collect();
                Error::at(path, ln, format!("unknown device '{model}' (known: {})", known.join(", ")))
            })?;
        let (mut w, mut l) = (None, None);
        for p in words[1..].iter().filter(|w| w.contains('=')) {
            let (k, v) = p.split_once('=').unwrap();
            match k.to_ascii_lowercase().as_str() {
                "w" => w = Some(parse_len(v).ok_or_else(|| Error::at(path, ln, format!("bad width '{v}'")))?),
                "l" => l = Some(parse_len(v).ok_or_else(|| Error::at(path, ln, format!("bad length '{v}'")))?),
                "m" | "mult" | "nf" if v.trim() == "1" => {}
                _ => return Err(Error::at(path, ln, format!("unsupported parameter '{p}'"))),
            }
        }
        let w_nm = w.ok_or_else(|| Error::at(path, ln, format!("'{}' has no w=", words[0])))?;
        let l_nm = l.ok_or_else(|| Error::at(path, ln, format!("'{}' has no l=", words[0])))?;
        if w_nm < wlo || w_nm > whi {
            let other: Vec<&str> = DEVICES.iter().filter(|d| d.1 == kind && w_nm >= d.2 && w_nm <= d.3).map(|d| d.0).collect();
            return Err(Error::at(path, ln, format!("{model} does not cover w={} um{}", w_nm as f64 / 1000.0,
                other.first().map(|o| format!(" (the kit calls this width {o})")).unwrap_or_default())));
        }
        devices.push(Device {
            name: words[0].to_string(),
            kind,
            drain: positional[0].to_string(),
            gate: positional[1].to_string(),
            source: positional[2].to_string(),
            body: positional[3].to_string(),
            w_nm,
            l_nm,
            line: ln,
        });
    }
    let (name, subckt_line) = name.ok_or_else(|| Error::at(path, 1, "no .subckt in netlist"))?;
    if !ended {
        return Err(Error::at(path, subckt_line, format!(".subckt {name} has no .ends")));
    }
    let mut out_pins = Vec::new();
    for p in &pins {
        let dir = if let Some((_, d, _)) = pininfo.iter().find(|(n, ..)| n == p) {
            *d
        } else if POWER_NETS.contains(&p.as_str()) {
            Dir::Power
        } else if GROUND_NETS.contains(&p.as_str()) {
            Dir::Ground
        } else if devices.iter().any(|d| d.drain == *p || d.source == *p) {
            Dir::Output
        } else {
            Dir::Input
        };
        out_pins.push(Pin { name: p.clone(), dir });
    }
    let seconds: Vec<&Pin> = out_pins.iter().filter(|p| p.dir == Dir::Power && !POWER_NETS.contains(&p.name.as_str())).collect();
    if seconds.len() > 1 {
        let names: Vec<&str> = seconds.iter().map(|p| p.name.as_str()).collect();
        return Err(Error::at(path, subckt_line, format!("power pins {} besides VPWR/VPB: the template has room for one second supply", names.join(", "))));
    }
    let second = seconds.first().map(|p| p.name.clone());
    if second.is_some() && out_pins.iter().any(|p| p.name == "VPB") {
        return Err(Error::at(path, subckt_line, format!("{name} has a second supply and so taps its own VPWR well: VPB is VPWR, not a pin")));
    }
    for d in &devices {
        // a pfet may sit in the second supply's own well, and then takes its source from that supply
        let in_second = d.kind == Kind::P && second.as_deref() == Some(d.body.as_str());
        if in_second && d.source != d.body && d.drain != d.body {
            return Err(Error::at(path, d.line, format!("{} sits in the {} well but neither its source nor drain is {}", d.name, d.body, d.body)));
        }
    }
    for d in &diodes {
        for net in [&d.anode, &d.cathode] {
            if !pins.contains(net) {
                return Err(Error::at(path, d.line, format!("{} terminal {net} is not a pin of {name}: a diode cell's diode sits between two of its pins", d.name)));
            }
        }
    }
    if !diodes.is_empty() && !devices.is_empty() {
        return Err(Error::at(path, subckt_line, "a cell holds either transistors or one junction diode, not both"));
    }
    Ok(Netlist { file: path.to_path_buf(), name, subckt_line, pins: out_pins, devices, pininfo, diodes })
}

/// Parses an area such as `0.34125` (um^2) into nm^2; it must be a whole number of nm^2.
fn parse_area(text: &str) -> Option<i64> {
    let v: f64 = text.trim().parse().ok()?;
    let nm2 = v * 1e6;
    if !(nm2 > 0.0) || (nm2 - nm2.round()).abs() > 1e-3 {
        return None;
    }
    Some(nm2.round() as i64)
}

/// A `D` line: name, anode, cathode, one of DIODES, and its junction's area= (um^2) and pj= (um)
/// (perim= as the kit's SPICE names it is taken too).
fn parse_diode(path: &Path, ln: usize, words: &[&str]) -> Result<Diode> {
    let positional: Vec<&str> = words[1..].iter().copied().filter(|w| !w.contains('=')).collect();
    if positional.len() != 3 {
        return Err(Error::at(path, ln, format!("diode '{}' needs anode cathode model, found {} fields", words[0], positional.len())));
    }
    let model = positional[2];
    if !DIODES.contains(&model) {
        return Err(Error::at(path, ln, format!("unknown diode '{model}' (known: {})", DIODES.join(", "))));
    }
    let (mut area, mut perim) = (None, None);
    for p in words[1..].iter().filter(|w| w.contains('=')) {
        let (k, v) = p.split_once('=').unwrap();
        match k.to_ascii_lowercase().as_str() {
            "area" => area = Some(parse_area(v).ok_or_else(|| Error::at(path, ln, format!("bad area '{v}' (um^2)")))?),
            "pj" | "perim" => perim = Some(parse_len(v).ok_or_else(|| Error::at(path, ln, format!("bad perimeter '{v}' (um)")))?),
            "m" | "mult" if v.trim() == "1" => {}
            _ => return Err(Error::at(path, ln, format!("unsupported parameter '{p}'"))),
        }
    }
    Ok(Diode {
        name: words[0].to_string(),
        anode: positional[0].to_string(),
        cathode: positional[1].to_string(),
        model: model.to_string(),
        area_nm2: area.ok_or_else(|| Error::at(path, ln, format!("'{}' has no area=", words[0])))?,
        perim_nm: perim.ok_or_else(|| Error::at(path, ln, format!("'{}' has no pj=", words[0])))?,
        line: ln,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    fn p(text: &str) -> Result<Netlist> {
        parse(Path::new("t.cdl"), text)
    }
    #[test]
    fn reads_an_inverter() {
        let n = p(".subckt inv A Y VPWR VGND VPB VNB\nXN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n\
                   XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55\n+ l=0.15\n.ends\n")
            .unwrap();
        assert_eq!(n.devices.len(), 2);
        assert_eq!(n.devices[1].w_nm, 550);
        assert_eq!(n.pin("Y").unwrap().dir, Dir::Output);
        assert_eq!(n.pin("A").unwrap().dir, Dir::Input);
    }
    #[test]
    fn a_second_supply_has_its_own_pfet_well() {
        let n = p(".subckt ls A X VDDL VPWR VGND VNB\n*.PININFO A:I X:O VDDL:P VPWR:P VGND:G VNB:G\n\
                   XN X A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n\
                   XQ X A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n\
                   XP X A VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n").unwrap();
        assert_eq!(n.second_supply(), Some("VDDL"));
        assert!(n.in_second_well(2) && !n.in_second_well(1) && !n.in_second_well(0));
        // the cell taps its own VPWR well: a VPB pin is refused
        let e = p(".subckt ls A X VDDL VPWR VGND VPB VNB\n*.PININFO A:I X:O VDDL:P VPWR:P VGND:G VPB:P VNB:G\n\
                   XP X A VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n").unwrap_err();
        assert!(e.msg.contains("VPB is VPWR"), "{}", e.msg);
        // two second supplies do not fit the template
        let e = p(".subckt ls A X VDDL VX VPWR VGND VPB VNB\n*.PININFO A:I X:O VDDL:P VX:P\n\
                   XN X A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n.ends\n").unwrap_err();
        assert!(e.msg.contains("one second supply"), "{}", e.msg);
    }
    #[test]
    fn reads_a_diode_apart_from_the_transistors() {
        let n = p(".subckt d DIODE VGND VPWR VPB VNB\n*.PININFO DIODE:I\nD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.34125 pj=2.35\n.ends\n").unwrap();
        assert!(n.devices.is_empty());
        assert_eq!((n.diodes[0].area_nm2, n.diodes[0].perim_nm), (341_250, 2_350));
        assert_eq!((n.diodes[0].anode.as_str(), n.diodes[0].cathode.as_str()), ("VNB", "DIODE"));
        assert_eq!(n.pin("DIODE").unwrap().dir, Dir::Input);
        let e = p(".subckt d DIODE VGND VPWR VPB VNB\nD0 VNB DIODE sky130_fd_pr__diode_pd2nw_05v5 area=0.3 pj=2.2\n.ends\n").unwrap_err();
        assert!(e.msg.contains("unknown diode") && e.line == 2, "{}", e.msg);
        let e = p(".subckt d DIODE VGND VPWR VPB VNB\nD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 pj=2.2\n.ends\n").unwrap_err();
        assert!(e.msg.contains("no area="), "{}", e.msg);
        let e = p(".subckt d DIODE VGND VPWR VPB VNB\nD0 VNB X sky130_fd_pr__diode_pw2nd_05v5 area=0.3 pj=2.2\n.ends\n").unwrap_err();
        assert!(e.msg.contains("not a pin"), "{}", e.msg);
    }
    #[test]
    fn unknown_device_names_the_line() {
        let e = p(".subckt inv A Y VPWR VGND VPB VNB\n\nXN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.36 l=0.5\n.ends\n")
            .unwrap_err();
        assert_eq!(e.line, 3);
        assert!(e.msg.contains("unknown device"));
    }
    #[test]
    fn malformed_line_names_the_line() {
        let e = p(".subckt inv A Y VPWR VGND VPB VNB\nXN Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n").unwrap_err();
        assert_eq!(e.line, 2);
        let e = p(".subckt inv A Y VPWR VGND VPB VNB\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=abc l=0.15\n.ends\n").unwrap_err();
        assert!(e.msg.contains("bad width"));
        let e = p(".subckt inv A Y\n").unwrap_err();
        assert_eq!(e.line, 1);
    }
}
