//! minirail: generates the cells of a dense 7-track SKY130 library from transistor netlists.
mod error;
mod gds;
mod geometry;
mod greedy;
mod lef;
mod mag;
mod model;
mod netlist;
mod rules;
mod solve;

use error::{Error, Result};
use geometry::{CellClass, CellLayout};
use rules::{Parasitics, Rules, Template};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: minirail [--tech DIR] [--drop-rule ID] [--lib DIR] --out DIR CELL_DIR...
  Generates each cell (CELL_DIR/<cell>.cdl) into DIR/<cell>/: .gds, .mag, .lef and report.txt.
  --lib DIR      also writes the merged library DIR/minirail.lef and DIR/minirail.gds
  --tech DIR     rule table, template and capacitance weights (default tech/sky130)
  --rules FILE   another rule table than DIR/rules.csv
  --drop-rule ID removes every constraint of rule ID from the model (planted faults only)
  --placer greedy writes the greedy baseline's layout instead of the CP-SAT one";

struct Args {
    tech: PathBuf,
    rules: Option<PathBuf>,
    out: PathBuf,
    lib: Option<PathBuf>,
    drop_rule: Option<String>,
    greedy: bool,
    cells: Vec<PathBuf>,
}

fn parse_args() -> std::result::Result<Args, String> {
    let mut a = Args { tech: PathBuf::from("tech/sky130"), rules: None, out: PathBuf::new(), lib: None, drop_rule: None, greedy: false, cells: vec![] };
    let mut it = std::env::args().skip(1);
    let mut out = None;
    while let Some(x) = it.next() {
        let mut val = |name: &str| it.next().ok_or(format!("{name} needs a value"));
        match x.as_str() {
            "--tech" => a.tech = PathBuf::from(val("--tech")?),
            "--rules" => a.rules = Some(PathBuf::from(val("--rules")?)),
            "--out" => out = Some(PathBuf::from(val("--out")?)),
            "--lib" => a.lib = Some(PathBuf::from(val("--lib")?)),
            "--drop-rule" => a.drop_rule = Some(val("--drop-rule")?),
            "--placer" => match val("--placer")?.as_str() {
                "greedy" => a.greedy = true,
                "cpsat" => a.greedy = false,
                other => return Err(format!("unknown placer {other} (cpsat or greedy)")),
            },
            "-h" | "--help" => return Err(String::new()),
            _ if x.starts_with("--") => return Err(format!("unknown option {x}")),
            _ => a.cells.push(PathBuf::from(x)),
        }
    }
    a.out = out.ok_or("--out is required")?;
    if a.cells.is_empty() {
        return Err("no cell folder given".into());
    }
    Ok(a)
}

struct Tech {
    rules: Rules,
    tpl: Template,
    par: Parasitics,
}

/// Everything one cell produced, kept in memory until all cells succeed.
struct Generated {
    layout: CellLayout,
    report: String,
}

fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

fn generate(dir: &Path, tech: &Tech, drop_rule: Option<&str>, greedy_view: bool, scratch: &Path) -> Result<Generated> {
    let stem = dir.file_name().and_then(|s| s.to_str()).unwrap_or("").to_string();
    let cdl = dir.join(format!("{stem}.cdl"));
    let net = netlist::read(&cdl)?;
    let want = format!("{}{stem}", tech.tpl.prefix);
    if net.name != want {
        return Err(Error::at(&cdl, net.subckt_line, format!("subckt is {}, the folder {stem} wants {want}", net.name)));
    }
    let mut report = String::new();
    let _ = writeln!(report, "cell {}", net.name);
    if net.devices.is_empty() {
        let names: Vec<&str> = net.pins.iter().map(|p| p.name.as_str()).collect();
        let layout = match names.as_slice() {
            ["VPWR", "VGND"] | ["VGND", "VPWR"] => geometry::tap_cell(&net.name, &tech.tpl, &tech.rules)?,
            _ if names.iter().all(|n| netlist::Netlist::is_supply(n)) => {
                geometry::background(&net.name, CellClass::Spacer, tech.tpl.site_w, &tech.tpl, &tech.rules)?
            }
            _ => return Err(Error::at(&cdl, net.subckt_line, "a cell without devices may only have supply pins")),
        };
        let _ = writeln!(report, "kind {:?} (template cell, no solver)", layout.class);
        let _ = writeln!(report, "width {} um ({} sites)", um(layout.width), layout.width / tech.tpl.site_w);
        return Ok(Generated { layout, report });
    }
    let cols = model::columns(&net)?;
    let d = model::Dist::new(&tech.rules, &tech.tpl)?;
    // stage 1: order, flips, sharing
    let (topo_model, tv) = model::topology_model(&net, &cols, &d);
    let topo_sol = solve::solve(&topo_model, scratch, &format!("{stem}-topology"))?;
    let topo_values = topo_sol.values.clone().ok_or_else(|| Error::at(&cdl, net.subckt_line, format!("no topology found: {:?}", topo_sol.status)))?;
    let topo = model::Topology::decode(&tv, &topo_values);
    // stage 2: geometry
    let max_sites = (cols.len() as i64 * 4 + 4).min(64);
    let input = model::GeometryInput { net: &net, cols: &cols, topo: &topo, tpl: &tech.tpl, rules: &tech.rules, par: &tech.par, max_sites };
    let (mut geo_model, gv) = model::geometry_model(&input)?;
    if let Some(rule) = drop_rule {
        let n = geo_model.drop_rule(rule);
        if n == 0 {
            return Err(Error::at(&tech.rules.file, 0, format!("--drop-rule {rule}: the model has no constraint of that rule")));
        }
        let _ = writeln!(report, "planted fault: dropped {n} constraints of {rule}");
    }
    let sol = solve::solve(&geo_model, scratch, &format!("{stem}-geometry"))?;
    let values = sol.values.clone().ok_or_else(|| Error::at(&cdl, net.subckt_line, format!(
        "the cell cannot fit the template ({} sites at most): solver says {:?}", max_sites, sol.status)))?;
    let broken = geo_model.violations(&values);
    if !broken.is_empty() {
        return Err(Error::at(&cdl, net.subckt_line, format!("solver result breaks the model: {}", broken.join("; "))));
    }
    let layout = geometry::logic_cell(&net, &cols, &topo, &gv, &values, &tech.tpl, &tech.rules)?;
    // the baseline, judged by the same model
    let gtopo = greedy::topology(&net, &cols);
    let ginput = model::GeometryInput { topo: &gtopo, ..input };
    let (gmodel, ggv) = model::geometry_model(&ginput)?;
    let gvalues = greedy::place(&cols, &gtopo, &gmodel, &ggv, &d);
    let gbroken = gmodel.violations(&gvalues);
    let glayout = geometry::logic_cell(&net, &cols, &gtopo, &ggv, &gvalues, &tech.tpl, &tech.rules)?;
    let status = |s: &solve::Solution| format!("{} (conflicts {}, deterministic time {:.3})", s.status.join(","), s.conflicts, s.deterministic_time);
    let _ = writeln!(report, "solver topology {}", status(&topo_sol));
    let _ = writeln!(report, "solver geometry {}", status(&sol));
    let _ = writeln!(report, "solver status {}", if topo_sol.optimal() && sol.optimal() { "OPTIMAL" } else { "NOT_OPTIMAL" });
    let _ = writeln!(report, "width cpsat {} um ({} sites) greedy {} um ({} sites)",
        um(layout.width), layout.width / tech.tpl.site_w, um(glayout.width), glayout.width / tech.tpl.site_w);
    let _ = writeln!(report, "area cpsat {:.4} um2", layout.width as f64 * layout.height as f64 / 1e6);
    for p in net.pins.iter().filter(|p| p.dir == netlist::Dir::Output) {
        let _ = writeln!(report, "output {} capacitance cpsat {:.2} fF greedy {:.2} fF", p.name,
            geometry::net_cap_af(&layout, &p.name, &tech.par) / 1000.0, geometry::net_cap_af(&glayout, &p.name, &tech.par) / 1000.0);
    }
    let _ = writeln!(report, "greedy model violations {}", gbroken.len());
    for b in gbroken.iter().take(10) {
        let _ = writeln!(report, "  {b}");
    }
    if greedy_view {
        let _ = writeln!(report, "view: greedy layout");
        return Ok(Generated { layout: glayout, report });
    }
    Ok(Generated { layout, report })
}

fn run(a: &Args) -> Result<()> {
    let tech = Tech {
        rules: Rules::read(&a.rules.clone().unwrap_or_else(|| a.tech.join("rules.csv")))?,
        tpl: Template::read(&a.tech.join("template.txt"))?,
        par: Parasitics::read(&a.tech.join("parasitics.txt"))?,
    };
    tech.tpl.check(&tech.rules)?;
    let scratch = std::env::temp_dir().join(format!("minirail-{}", std::process::id()));
    let mut done = Vec::new();
    let result = (|| {
        for dir in &a.cells {
            done.push(generate(dir, &tech, a.drop_rule.as_deref(), a.greedy, &scratch)?);
        }
        Ok::<(), Error>(())
    })();
    let _ = std::fs::remove_dir_all(&scratch);
    result?;
    // write only once every cell is made: a failure leaves no partial output
    for g in &done {
        let stem = g.layout.name.strip_prefix(&tech.tpl.prefix).unwrap_or(&g.layout.name);
        let dir = a.out.join(stem);
        std::fs::create_dir_all(&dir).map_err(|e| Error::at(&dir, 0, format!("cannot create: {e}")))?;
        gds::write(&dir.join(format!("{}.gds", g.layout.name)), &g.layout.name, &[&g.layout])?;
        mag::write(&dir.join(format!("{}.mag", g.layout.name)), &g.layout)?;
        lef::write(&dir.join(format!("{}.lef", g.layout.name)), &[&g.layout], &tech.tpl)?;
        let rp = dir.join("report.txt");
        std::fs::write(&rp, &g.report).map_err(|e| Error::at(&rp, 0, format!("cannot write: {e}")))?;
        print!("{}", g.report);
    }
    if let Some(lib) = &a.lib {
        std::fs::create_dir_all(lib).map_err(|e| Error::at(lib, 0, format!("cannot create: {e}")))?;
        let cells: Vec<&CellLayout> = done.iter().map(|g| &g.layout).collect();
        lef::write(&lib.join("minirail.lef"), &cells, &tech.tpl)?;
        gds::write(&lib.join("minirail.gds"), "minirail", &cells)?;
    }
    Ok(())
}

fn main() {
    let a = match parse_args() {
        Ok(a) => a,
        Err(msg) => {
            if !msg.is_empty() {
                eprintln!("minirail: {msg}");
            }
            eprintln!("{USAGE}");
            std::process::exit(2);
        }
    };
    if let Err(e) = run(&a) {
        eprintln!("minirail: error: {e}");
        std::process::exit(1);
    }
}
