//! One cell from its checked netlist: the CP-SAT search over topologies and geometries, the
//! greedy baseline beside it, and the report. Every search is bounded by the counts of
//! solve::Limits; a cell beyond one stops with an error naming the limit.
use crate::error::{Error, Result};
use crate::geometry::{self, CellClass, CellLayout};
use crate::netlist::{self, Netlist};
use crate::rules::{Parasitics, Rules, Template};
use crate::solve::{self, Limits};
use crate::{greedy, model};
use std::cell::Cell;
use std::fmt::Write as _;
use std::path::Path;

/// met1 trunks, sites and switched capacitance decide between topologies; the least li1 only
/// tidies the winner.
const DECIDING_OBJECTIVES: usize = 3;

pub struct Tech {
    pub rules: Rules,
    pub tpl: Template,
    pub par: Parasitics,
}

/// How a cell is to be drawn: the command line's choices.
pub struct Options {
    pub drop_rule: Option<String>,
    pub met1: Vec<String>,
    pub greedy: bool,
    pub split_gates: bool,
    pub limits: Limits,
}

/// Everything one cell produced, kept in memory until all cells succeed.
pub struct Generated {
    pub layout: CellLayout,
    pub report: String,
    /// the progress line's figures: status, conflicts (most of one solve), deterministic time (all)
    pub status: String,
    pub conflicts: i64,
    pub deterministic_time: f64,
}

fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

pub fn generate(net: &Netlist, tech: &Tech, args: &Options, scratch: &Path) -> Result<Generated> {
    let (drop_rule, met1, greedy_view, limits) = (args.drop_rule.as_deref(), &args.met1, args.greedy, args.limits);
    let cdl = net.file.as_path();
    let stem = net.name.strip_prefix(&tech.tpl.prefix).unwrap_or(&net.name).to_string();
    let mut report = String::new();
    let _ = writeln!(report, "cell {}", net.name);
    if net.devices.is_empty() {
        let names: Vec<&str> = net.pins.iter().map(|p| p.name.as_str()).collect();
        let layout = match (names.as_slice(), net.diodes.as_slice()) {
            (_, [d]) => geometry::diode::diode_cell(net, d, &tech.tpl, &tech.rules)?,
            (_, [_, _, ..]) => return Err(Error::at(cdl, net.diodes[1].line, "a diode cell holds one diode")),
            (["VPWR", "VGND"] | ["VGND", "VPWR"], _) => geometry::tap_cell(&net.name, &tech.tpl, &tech.rules)?,
            _ if names.iter().all(|n| netlist::Netlist::is_supply(n)) => {
                geometry::background(&net.name, CellClass::Spacer, tech.tpl.site_w, &tech.tpl, &tech.rules)?
            }
            _ => return Err(Error::at(cdl, net.subckt_line, "a cell without devices may only have supply pins (or one diode)")),
        };
        let _ = writeln!(report, "kind {:?} (template cell, no solver)", layout.class);
        for d in &net.diodes {
            let _ = writeln!(report, "diode {} {} area {:.4} um2 perimeter {} um", d.name, d.model, d.area_nm2 as f64 / 1e6, um(d.perim_nm));
        }
        let _ = writeln!(report, "width {} um ({} sites)", um(layout.width), layout.width / tech.tpl.site_w);
        return Ok(Generated { layout, report, status: "template cell".into(), conflicts: 0, deterministic_time: 0.0 });
    }
    let d = model::Dist::new(&tech.rules, &tech.tpl)?;
    let devs = model::devices(net, &tech.tpl, &tech.rules, &d)?;
    // the cell's deterministic-time budget, shared by all its solves
    let (spent, most_conflicts, solves, most_model) = (Cell::new(0.0f64), Cell::new(0i64), Cell::new(0usize), Cell::new(0.0f64));
    // the limits that cut a search short, each named once: a result they touched is no proof
    let hit: std::cell::RefCell<Vec<String>> = Default::default();
    let note = |what: String| {
        if !hit.borrow().contains(&what) {
            hit.borrow_mut().push(what);
        }
    };
    let limit_name = |l: &str| match l {
        "conflicts" => format!("the conflict limit ({} per solve, --max-conflicts)", limits.conflicts),
        _ if limits.model_time < limits.cell_time - spent.get() => format!("the deterministic-time limit of one model ({}, --max-model-time)", limits.model_time),
        _ => format!("the cell's deterministic-time limit ({}, --max-cell-time)", limits.cell_time),
    };
    let run_solve = |m: &model::Model, stem: &str| -> Result<solve::Solution> {
        let left = limits.cell_time - spent.get();
        if left <= 0.0 {
            return Err(Error::at(cdl, net.subckt_line, format!(
                "stopped at the cell's deterministic-time limit ({}, --max-cell-time): its {} solves used {:.1}, none was left for the next",
                limits.cell_time, solves.get(), spent.get())));
        }
        let sol = solve::solve(m, scratch, stem, limits.conflicts, limits.model_time.min(left))?;
        if let Some(l) = &sol.limit {
            note(limit_name(l));
        }
        spent.set(spent.get() + sol.deterministic_time);
        most_model.set(most_model.get().max(sol.deterministic_time));
        most_conflicts.set(most_conflicts.get().max(sol.conflicts));
        solves.set(solves.get() + 1);
        Ok(sol)
    };
    let status = |s: &solve::Solution| format!("{} (conflicts {}, deterministic time {:.3})", s.status.join(","), s.conflicts, s.deterministic_time);
    // one geometry solve for a fixed topology (planted faults drop a rule from it)
    let geometry = |topo: &model::Topology, stem: &str| -> Result<(model::Model, model::GeometryVars, solve::Solution)> {
        let max_sites = (topo.cols.len() as i64 * 4 + 4).min(64);
        let input = model::GeometryInput { net, topo, tpl: &tech.tpl, rules: &tech.rules, par: &tech.par, max_sites };
        let (mut m, gv) = model::geometry_model(&input)?;
        for name in met1 {
            let t = gv.met1.iter().find(|t| &t.net == name).ok_or_else(|| Error::at(cdl, net.subckt_line,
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
        let sol = run_solve(&deciding, stem)?;
        Ok((m, gv, sol))
    };
    // stage 1: fingers, columns, flips, sharing; a topology whose geometry cannot fit is
    // forbidden and the next best one is taken
    struct Search {
        found: Option<(model::Topology, model::Model, model::GeometryVars, solve::Solution)>,
        topo_status: Vec<solve::Solution>,
        rejected: Vec<solve::Solution>, // geometries that did not fit: each must be a proof (INFEASIBLE)
    }
    let search = |allow_split: bool, tag: &str| -> Result<Search> {
        let mut nogoods = Vec::new();
        let mut out = Search { found: None, topo_status: vec![], rejected: vec![] };
        for attempt in 0..limits.tries {
            let (tm, tv) = model::topology_model(net, &devs, &d, &nogoods, allow_split);
            let tsol = run_solve(&tm, &format!("{stem}-topology{tag}{attempt}"))?;
            let tvalues = tsol.values.clone().ok_or_else(|| match &tsol.limit {
                Some(l) => Error::at(cdl, net.subckt_line, format!("stopped at {}: the topology model (try {}) found no topology", limit_name(l), attempt + 1)),
                None => Error::at(cdl, net.subckt_line, format!("no topology found: {:?}", tsol.status)),
            })?;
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
        if out.found.is_none() {
            note(format!("the try limit ({} topologies per search, --max-tries)", limits.tries));
        }
        Ok(out)
    };
    // split gates allowed (the topology splits one only where that makes the cell narrower);
    // if it did, the best topology without a split gate too: the geometry decides between them
    let mut searches = vec![search(true, "")?];
    let split_found = searches[0].found.as_ref().map(|f| f.0.splits() > 0);
    if args.split_gates && split_found != Some(true) {
        return Err(Error::at(cdl, net.subckt_line, "--split-gates: no topology with a split gate fits this cell"));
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
    let gtopo = greedy::topology(net, &devs, &d)
        .ok_or_else(|| Error::at(cdl, net.subckt_line, "the greedy baseline finds no finger counts that fit one poly-contact track"))?;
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
    let best = best.ok_or_else(|| {
        // a geometry stopped by a limit is no proof: say which limit, not that the cell cannot fit
        let stopped: Vec<&str> = rejected.iter().chain([&gcsol]).filter_map(|s| s.limit.as_deref()).collect();
        let tried = rejected.len() + 1;
        match stopped.first() {
            Some(l) => Error::at(cdl, net.subckt_line, format!(
                "stopped at {}: {} of the {tried} geometries tried ended without a layout or a proof ({} topology tries per search, --max-tries)",
                limit_name(l), stopped.len(), limits.tries)),
            None => Error::at(cdl, net.subckt_line, format!(
                "the cell cannot fit the template: no geometry for {} topologies nor the greedy one ({:?})", rejected.len(), gcsol.status)),
        }
    })?;
    let (from, topo, geo_model, gv, _) = alternatives.swap_remove(best);
    let sol = run_solve(&geo_model, &format!("{stem}-geometry-final"))?;
    let values = sol.values.clone().ok_or_else(|| Error::at(cdl, net.subckt_line, format!(
        "the chosen topology's geometry has no solution with every objective ({:?})", sol.status)))?;
    if let Some(rule) = drop_rule {
        let _ = writeln!(report, "planted fault: dropped the constraints of {rule}");
    }
    let broken = geo_model.violations(&values);
    if !broken.is_empty() {
        return Err(Error::at(cdl, net.subckt_line, format!("solver result breaks the model: {}", broken.join("; "))));
    }
    let layout = geometry::logic_cell(net, &topo, &gv, &values, &tech.tpl, &tech.rules)?;
    // the baseline, judged by the same model
    let ginput = model::GeometryInput { net, topo: &gtopo, tpl: &tech.tpl, rules: &tech.rules, par: &tech.par, max_sites: 64 };
    let (gmodel, ggv) = model::geometry_model(&ginput)?;
    let steps = greedy::Steps::new(limits.greedy_steps);
    let gvalues = greedy::place(net, &gtopo, &gmodel, &ggv, &d, &steps);
    if steps.exhausted() {
        return Err(Error::at(cdl, net.subckt_line, format!(
            "stopped at the greedy baseline's step limit ({} placements judged, --max-greedy-steps)", limits.greedy_steps)));
    }
    let gbroken = gmodel.violations(&gvalues);
    let glayout = geometry::logic_cell(net, &gtopo, &ggv, &gvalues, &tech.tpl, &tech.rules)?;
    let _ = writeln!(report, "solver geometry {}", status(&sol));
    let _ = writeln!(report, "geometry on {from} topology");
    // the other topologies' geometries decided the choice too; a rejected one must be proven empty
    for a in &alternatives {
        let sites = a.4.objectives.get(1).map(|s| format!(", {s} sites")).unwrap_or_default();
        let _ = writeln!(report, "solver alternative {} ({}{sites})", status(&a.4), a.0);
    }
    let proven = |s: &solve::Solution| s.optimal() || s.status.first().map(|x| x == "INFEASIBLE").unwrap_or(false);
    let all_proven = topo_status.iter().all(|s| s.optimal()) && sol.optimal()
        && alternatives.iter().all(|a| proven(&a.4)) && rejected.iter().all(proven) && hit.borrow().is_empty();
    let _ = writeln!(report, "solver status {}", if all_proven { "OPTIMAL" } else { "NOT_OPTIMAL" });
    if !hit.borrow().is_empty() {
        let _ = writeln!(report, "limits hit: {}", hit.borrow().join("; "));
    }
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
    let _ = writeln!(report, "greedy model violations {} (steps {} of {})", gbroken.len(), steps.used(), limits.greedy_steps);
    for b in gbroken.iter().take(10) {
        let _ = writeln!(report, "  {b}");
    }
    let _ = writeln!(report, "limits conflicts {} of {} per solve, deterministic time {:.4} of {} per model, {:.4} of {} per cell, {} solves",
        most_conflicts.get(), limits.conflicts, most_model.get(), limits.model_time, spent.get(), limits.cell_time, solves.get());
    let status = if all_proven { "OPTIMAL".to_string() } else { format!("NOT_OPTIMAL, short of a proof at {}", hit.borrow().join(" and ")) };
    let (conflicts, deterministic_time) = (most_conflicts.get(), spent.get());
    if greedy_view {
        let _ = writeln!(report, "view: greedy layout");
        return Ok(Generated { layout: glayout, report, status, conflicts, deterministic_time });
    }
    Ok(Generated { layout, report, status, conflicts, deterministic_time })
}

