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

/// met1 trunks, sites and switched capacitance decide between topologies; the least li1 only
/// tidies the winner.
const DECIDING_OBJECTIVES: usize = 3;

const USAGE: &str = "usage: minirail [--tech DIR] [--drop-rule ID] [--lib DIR] --out DIR CELL_DIR...
  Generates each cell (CELL_DIR/<cell>.cdl) into DIR/<cell>/: .gds, .mag, .lef and report.txt.
  --lib DIR      also writes the merged library DIR/minirail.lef and DIR/minirail.gds
  --tech DIR     rule table, template and capacitance weights (default tech/sky130)
  --rules FILE   another rule table than DIR/rules.csv
  --drop-rule ID removes every constraint of rule ID from the model (planted faults only)
  --met1 NET     routes inner net NET's trunk on met1 (otherwise met1 is used only where li1
                 cannot route the cell)
  --placer greedy writes the greedy baseline's layout instead of the CP-SAT one
  --split-gates  takes the best topology that splits a gate even where another is better
                 (to check split-gate columns on any cell)";

struct Args {
    tech: PathBuf,
    rules: Option<PathBuf>,
    out: PathBuf,
    lib: Option<PathBuf>,
    drop_rule: Option<String>,
    met1: Vec<String>,
    greedy: bool,
    split_gates: bool,
    cells: Vec<PathBuf>,
}

fn parse_args() -> std::result::Result<Args, String> {
    let mut a = Args { tech: PathBuf::from("tech/sky130"), rules: None, out: PathBuf::new(), lib: None, drop_rule: None, met1: vec![], greedy: false, split_gates: false, cells: vec![] };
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
            "--met1" => a.met1.push(val("--met1")?),
            "--split-gates" => a.split_gates = true,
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

fn generate(dir: &Path, tech: &Tech, args: &Args, scratch: &Path) -> Result<Generated> {
    let (drop_rule, met1, greedy_view) = (args.drop_rule.as_deref(), &args.met1, args.greedy);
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
        let layout = match (names.as_slice(), net.diodes.as_slice()) {
            (_, [d]) => geometry::diode::diode_cell(&net, d, &tech.tpl, &tech.rules)?,
            (_, [_, _, ..]) => return Err(Error::at(&cdl, net.diodes[1].line, "a diode cell holds one diode")),
            (["VPWR", "VGND"] | ["VGND", "VPWR"], _) => geometry::tap_cell(&net.name, &tech.tpl, &tech.rules)?,
            _ if names.iter().all(|n| netlist::Netlist::is_supply(n)) => {
                geometry::background(&net.name, CellClass::Spacer, tech.tpl.site_w, &tech.tpl, &tech.rules)?
            }
            _ => return Err(Error::at(&cdl, net.subckt_line, "a cell without devices may only have supply pins (or one diode)")),
        };
        let _ = writeln!(report, "kind {:?} (template cell, no solver)", layout.class);
        for d in &net.diodes {
            let _ = writeln!(report, "diode {} {} area {:.4} um2 perimeter {} um", d.name, d.model, d.area_nm2 as f64 / 1e6, um(d.perim_nm));
        }
        let _ = writeln!(report, "width {} um ({} sites)", um(layout.width), layout.width / tech.tpl.site_w);
        return Ok(Generated { layout, report });
    }
    let d = model::Dist::new(&tech.rules, &tech.tpl)?;
    let devs = model::devices(&net, &tech.tpl, &tech.rules, &d)?;
    let status = |s: &solve::Solution| format!("{} (conflicts {}, deterministic time {:.3})", s.status.join(","), s.conflicts, s.deterministic_time);
    // one geometry solve for a fixed topology (planted faults drop a rule from it)
    let geometry = |topo: &model::Topology, stem: &str| -> Result<(model::Model, model::GeometryVars, solve::Solution)> {
        let max_sites = (topo.cols.len() as i64 * 4 + 4).min(64);
        let input = model::GeometryInput { net: &net, topo, tpl: &tech.tpl, rules: &tech.rules, par: &tech.par, max_sites };
        let (mut m, gv) = model::geometry_model(&input)?;
        for name in met1 {
            let t = gv.met1.iter().find(|t| &t.net == name).ok_or_else(|| Error::at(&cdl, net.subckt_line,
                format!("--met1 {name}: not an inner net with a trunk in this cell")))?;
            m.add("met1 asked for", vec![(t.on.var, 1)], 1, 1, vec![]);
        }
        if let Some(rule) = drop_rule {
            if m.drop_rule(rule) == 0 {
                return Err(Error::at(&tech.rules.file, 0, format!("--drop-rule {rule}: the model has no constraint of that rule")));
            }
        }
        // the objectives that decide between topologies; the winner alone is solved to the end
        let mut deciding = m.clone();
        deciding.objectives.truncate(DECIDING_OBJECTIVES);
        let sol = solve::solve(&deciding, scratch, stem)?;
        Ok((m, gv, sol))
    };
    // stage 1: fingers, columns, flips, sharing; a topology whose geometry cannot fit is
    // forbidden and the next best one is taken
    const TOPOLOGY_TRIES: usize = 4;
    struct Search {
        found: Option<(model::Topology, model::Model, model::GeometryVars, solve::Solution)>,
        topo_status: Vec<solve::Solution>,
        rejected: Vec<solve::Solution>, // geometries that did not fit: each must be a proof (INFEASIBLE)
    }
    let search = |allow_split: bool, tag: &str| -> Result<Search> {
        let mut nogoods = Vec::new();
        let mut out = Search { found: None, topo_status: vec![], rejected: vec![] };
        for attempt in 0..TOPOLOGY_TRIES {
            let (tm, tv) = model::topology_model(&net, &devs, &d, &nogoods, allow_split);
            let tsol = solve::solve(&tm, scratch, &format!("{stem}-topology{tag}{attempt}"))?;
            let tvalues = tsol.values.clone().ok_or_else(|| Error::at(&cdl, net.subckt_line, format!("no topology found: {:?}", tsol.status)))?;
            let topo = model::Topology::decode(&tv, &devs, &tvalues);
            let (gm, gv, gsol) = geometry(&topo, &format!("{stem}-geometry{tag}{attempt}"))?;
            out.topo_status.push(tsol);
            if gsol.values.is_some() {
                out.found = Some((topo, gm, gv, gsol));
                break;
            }
            nogoods.push(model::Topology::nogood(&tv, &devs, &tvalues));
            out.rejected.push(gsol);
        }
        Ok(out)
    };
    // split gates allowed (the topology splits one only where that makes the cell narrower);
    // if it did, the best topology without a split gate too: the geometry decides between them
    let mut searches = vec![search(true, "")?];
    let split_found = searches[0].found.as_ref().map(|f| f.0.splits() > 0);
    if args.split_gates && split_found != Some(true) {
        return Err(Error::at(&cdl, net.subckt_line, "--split-gates: no topology with a split gate fits this cell"));
    }
    if split_found.unwrap_or(true) && !args.split_gates {
        searches.push(search(false, "-nosplit")?);
    }
    let (mut topo_status, mut rejected, mut own) = (Vec::new(), Vec::new(), Vec::new());
    for s in searches {
        topo_status.extend(s.topo_status);
        rejected.extend(s.rejected);
        own.extend(s.found);
    }
    let tsol = topo_status.iter().max_by_key(|s| s.conflicts).unwrap();
    let _ = writeln!(report, "solver topology {}", status(tsol));
    if !rejected.is_empty() {
        let _ = writeln!(report, "topology retries {} (a geometry was infeasible)", rejected.len());
    }
    // the baseline's topology, placed greedily and also solved by CP-SAT
    let gtopo = greedy::topology(&net, &devs, &d)
        .ok_or_else(|| Error::at(&cdl, net.subckt_line, "the greedy baseline finds no finger counts that fit one poly-contact track"))?;
    let (gcm, gcv, gcsol) = geometry(&gtopo, &format!("{stem}-geometry-greedytopo"))?;
    // every solved alternative, fewest split gates first, the greedy topology last; met1 trunks,
    // sites, then switched capacitance decide, an earlier one winning a tie
    let mut alternatives: Vec<(String, model::Topology, model::Model, model::GeometryVars, solve::Solution)> = Vec::new();
    own.sort_by_key(|f| f.0.splits());
    for (t, m, gv, sol) in own {
        let from = if t.splits() > 0 { format!("its own ({} split gates)", t.splits()) } else { "its own".to_string() };
        alternatives.push((from, t, m, gv, sol));
    }
    if !args.split_gates {
        alternatives.push(("the greedy baseline's".to_string(), gtopo.clone(), gcm, gcv, gcsol.clone()));
    }
    let better = |a: &solve::Solution, b: &solve::Solution| a.objectives.lt(&b.objectives);
    let mut best: Option<usize> = None;
    for (i, a) in alternatives.iter().enumerate() {
        if a.4.values.is_some() && best.map(|b| better(&a.4, &alternatives[b].4)).unwrap_or(true) {
            best = Some(i);
        }
    }
    let best = best.ok_or_else(|| Error::at(&cdl, net.subckt_line, format!(
        "the cell cannot fit the template: no geometry for {TOPOLOGY_TRIES} topologies nor the greedy one ({:?})", gcsol.status)))?;
    let (from, topo, geo_model, gv, _) = alternatives.swap_remove(best);
    let sol = solve::solve(&geo_model, scratch, &format!("{stem}-geometry-final"))?;
    let values = sol.values.clone().ok_or_else(|| Error::at(&cdl, net.subckt_line, format!(
        "the chosen topology's geometry has no solution with every objective ({:?})", sol.status)))?;
    if let Some(rule) = drop_rule {
        let _ = writeln!(report, "planted fault: dropped the constraints of {rule}");
    }
    let broken = geo_model.violations(&values);
    if !broken.is_empty() {
        return Err(Error::at(&cdl, net.subckt_line, format!("solver result breaks the model: {}", broken.join("; "))));
    }
    let layout = geometry::logic_cell(&net, &topo, &gv, &values, &tech.tpl, &tech.rules)?;
    // the baseline, judged by the same model
    let ginput = model::GeometryInput { net: &net, topo: &gtopo, tpl: &tech.tpl, rules: &tech.rules, par: &tech.par, max_sites: 64 };
    let (gmodel, ggv) = model::geometry_model(&ginput)?;
    let gvalues = greedy::place(&net, &gtopo, &gmodel, &ggv, &d);
    let gbroken = gmodel.violations(&gvalues);
    let glayout = geometry::logic_cell(&net, &gtopo, &ggv, &gvalues, &tech.tpl, &tech.rules)?;
    let _ = writeln!(report, "solver geometry {}", status(&sol));
    let _ = writeln!(report, "geometry on {from} topology");
    // the other topologies' geometries decided the choice too; a rejected one must be proven empty
    for a in &alternatives {
        let sites = a.4.objectives.get(1).map(|s| format!(", {s} sites")).unwrap_or_default();
        let _ = writeln!(report, "solver alternative {} ({}{sites})", status(&a.4), a.0);
    }
    let proven = |s: &solve::Solution| s.optimal() || s.status.first().map(|x| x == "INFEASIBLE").unwrap_or(false);
    let all_proven = topo_status.iter().all(|s| s.optimal()) && sol.optimal()
        && alternatives.iter().all(|a| proven(&a.4)) && rejected.iter().all(proven);
    let _ = writeln!(report, "solver status {}", if all_proven { "OPTIMAL" } else { "NOT_OPTIMAL" });
    let fingers = |t: &model::Topology| {
        let mut out = Vec::new();
        for df in &devs {
            let k = t.cols.iter().filter(|c| c.dev[df.row] == Some(df.dev)).count();
            let opts: Vec<String> = df.options.iter().map(|o| o.len().to_string()).collect();
            out.push(format!("{}:{k} of {{{}}}", net.devices[df.dev].name, opts.join(",")));
        }
        out.join(" ")
    };
    let _ = writeln!(report, "fingers cpsat {} greedy {}", fingers(&topo), fingers(&gtopo));
    let order = |t: &model::Topology| t.cols.iter().map(|c| c.label()).collect::<Vec<_>>().join(" ");
    let _ = writeln!(report, "columns cpsat {} | greedy {}", order(&topo), order(&gtopo));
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
            done.push(generate(dir, &tech, a, &scratch)?);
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
        mag::write(&dir.join(format!("{}.mag", g.layout.name)), &g.layout, tech.rules.nm("via.4a")?)?;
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
