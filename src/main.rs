//! minirail: generates the cells of a dense 7-track SKY130 library from transistor netlists.
mod check;
mod error;
mod gds;
mod generate;
mod geometry;
mod greedy;
mod lef;
mod mag;
mod model;
mod netlist;
mod output;
mod rules;
mod solve;

use error::{Error, Result};
use generate::{Options, Tech};
use rules::{Parasitics, Rules, Template};
use solve::Limits;
use std::io::Write as _;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: minirail [OPTIONS] --out DIR CELL_DIR...
       minirail --merge --lib DIR GENERATED_CELL_DIR...
  Generates each cell (CELL_DIR/<cell>.cdl, and CELL_DIR/spec.md where it exists) into DIR/<cell>/:
  .gds, .mag, .lef and report.txt. Every netlist is checked before anything is solved; a line per
  cell says when it starts and how it ended. Nothing is written unless every cell succeeds.
  --lib DIR      also writes the merged library DIR/minirail.lef and DIR/minirail.gds
  --merge        writes the merged library from cells generated one by one (folders of DIR/<cell>/)
  --tech DIR     rule table, template and capacitance weights (default: the repository's tech/sky130)
  --rules FILE   another rule table than DIR/rules.csv
  --met1 NET     routes inner net NET's trunk on met1 (otherwise met1 is used only where li1
                 cannot route the cell)
  --placer greedy writes the greedy baseline's layout instead of the CP-SAT one
  --split-gates  takes the best topology that splits a gate even where another is better
                 (to check split-gate columns on any cell)
 Count limits (a cell beyond one stops, naming it; defaults in brackets):
  --max-conflicts N       conflicts of one CP-SAT solve [2000000]
  --max-model-time T      deterministic time of one model, all its objectives [20]
  --max-cell-time T       deterministic time of all of one cell's models [60]
  --max-tries N           topologies tried per search when a geometry does not fit [4]
  --max-greedy-steps N    placements the greedy baseline judges [20000]
 Planted faults only:
  --drop-rule ID  removes every constraint of rule ID from the model
  --drop-check ID skips one netlist check (ids: see src/check.rs CHECKS)
  -h, --help     this text";

struct Args {
    tech: PathBuf,
    rules: Option<PathBuf>,
    out: Option<PathBuf>,
    lib: Option<PathBuf>,
    merge: bool,
    drop_rule: Option<String>,
    drop_checks: Vec<String>,
    met1: Vec<String>,
    greedy: bool,
    split_gates: bool,
    limits: Limits,
    cells: Vec<PathBuf>,
}

/// The parsed command line, or None when help was asked for.
fn parse_args() -> std::result::Result<Option<Args>, String> {
    // the repository's rule table wherever the tool runs from
    let tech = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tech/sky130");
    let mut a = Args { tech, rules: None, out: None, lib: None, merge: false, drop_rule: None, drop_checks: vec![], met1: vec![],
                       greedy: false, split_gates: false, limits: Limits::default(), cells: vec![] };
    let mut it = std::env::args().skip(1);
    while let Some(x) = it.next() {
        let mut val = |name: &str| it.next().ok_or(format!("{name} needs a value"));
        fn count<T: std::str::FromStr>(name: &str, v: String) -> std::result::Result<T, String> {
            v.parse().map_err(|_| format!("{name} {v}: not a count"))
        }
        match x.as_str() {
            "--tech" => a.tech = PathBuf::from(val("--tech")?),
            "--rules" => a.rules = Some(PathBuf::from(val("--rules")?)),
            "--out" => a.out = Some(PathBuf::from(val("--out")?)),
            "--lib" => a.lib = Some(PathBuf::from(val("--lib")?)),
            "--merge" => a.merge = true,
            "--drop-rule" => a.drop_rule = Some(val("--drop-rule")?),
            "--drop-check" => {
                let id = val("--drop-check")?;
                if !check::CHECKS.iter().any(|c| c.0 == id) {
                    let ids: Vec<&str> = check::CHECKS.iter().map(|c| c.0).collect();
                    return Err(format!("--drop-check {id}: no such check ({})", ids.join(", ")));
                }
                a.drop_checks.push(id);
            }
            "--met1" => a.met1.push(val("--met1")?),
            "--split-gates" => a.split_gates = true,
            "--max-conflicts" => a.limits.conflicts = count(&x, val(&x)?)?,
            "--max-model-time" => a.limits.model_time = count(&x, val(&x)?)?,
            "--max-cell-time" => a.limits.cell_time = count(&x, val(&x)?)?,
            "--max-tries" => a.limits.tries = count(&x, val(&x)?)?,
            "--max-greedy-steps" => a.limits.greedy_steps = count(&x, val(&x)?)?,
            "--placer" => match val("--placer")?.as_str() {
                "greedy" => a.greedy = true,
                "cpsat" => a.greedy = false,
                other => return Err(format!("unknown placer {other} (cpsat or greedy)")),
            },
            "-h" | "--help" => return Ok(None),
            _ if x.starts_with('-') => return Err(format!("unknown option {x}")),
            _ => a.cells.push(PathBuf::from(x)),
        }
    }
    if a.merge && a.lib.is_none() {
        return Err("--merge needs --lib".into());
    }
    if !a.merge && a.out.is_none() {
        return Err("--out is required".into());
    }
    if a.cells.is_empty() {
        return Err("no cell folder given".into());
    }
    Ok(Some(a))
}

/// Reads and checks one cell folder: its CDL (named as the folder) and the gate-on-rail reasons of
/// its spec.md, where it has one. Every error, not only the first.
fn read_cell(dir: &Path, tech: &Tech, dropped: &[String]) -> std::result::Result<netlist::Netlist, Vec<Error>> {
    let stem = dir.file_name().and_then(|s| s.to_str()).unwrap_or("").to_string();
    let cdl = dir.join(format!("{stem}.cdl"));
    if !dir.is_dir() {
        return Err(vec![Error::at(dir, 0, format!("not a cell folder (a folder holding {stem}.cdl)"))]);
    }
    let net = netlist::read(&cdl).map_err(|e| vec![e])?;
    let want = format!("{}{stem}", tech.tpl.prefix);
    if net.name != want {
        return Err(vec![Error::at(&cdl, net.subckt_line, format!("subckt is {}, the folder {stem} wants {want}", net.name))]);
    }
    let spec = dir.join("spec.md");
    let allowed = match std::fs::read_to_string(&spec) {
        Ok(text) => check::gate_on_rail_allowed(&spec, &text).map_err(|e| vec![e])?,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => vec![],
        Err(e) => return Err(vec![Error::at(&spec, 0, format!("cannot read: {e}"))]),
    };
    let errors = check::check(&net, &spec, &allowed, dropped);
    if errors.is_empty() { Ok(net) } else { Err(errors) }
}

fn read_tech(a: &Args) -> Result<Tech> {
    let tech = Tech {
        rules: Rules::read(&a.rules.clone().unwrap_or_else(|| a.tech.join("rules.csv")))?,
        tpl: Template::read(&a.tech.join("template.txt"))?,
        par: Parasitics::read(&a.tech.join("parasitics.txt"))?,
    };
    tech.tpl.check(&tech.rules)?;
    Ok(tech)
}

fn progress(line: String) {
    println!("minirail: {line}");
    let _ = std::io::stdout().flush();
}

/// Every input of the run is read and checked, and the output folders too, before the first cell
/// is solved; then each cell with a line as it starts and ends; nothing is written unless all succeed.
fn run(a: &Args) -> std::result::Result<(), Vec<Error>> {
    let tech = read_tech(a).map_err(|e| vec![e])?;
    if a.merge {
        let lib = a.lib.as_deref().expect("parse_args: --merge needs --lib");
        output::merge(lib, &a.cells, &tech.tpl.prefix).map_err(|e| vec![e])?;
        progress(format!("merged {} cells into {}", a.cells.len(), lib.display()));
        return Ok(());
    }
    let mut errors = Vec::new();
    let mut nets = Vec::new();
    for (i, dir) in a.cells.iter().enumerate() {
        if a.cells[..i].iter().any(|d| d.file_name() == dir.file_name()) {
            errors.push(Error::at(dir, 0, "this cell is named twice in the run: its outputs would collide"));
            continue;
        }
        match read_cell(dir, &tech, &a.drop_checks) {
            Ok(net) => nets.push(net),
            Err(e) => errors.extend(e),
        }
    }
    errors.extend(output::check_writable(a.out.as_ref().expect("parse_args: --out"), "--out").err());
    if let Some(lib) = &a.lib {
        errors.extend(output::check_writable(lib, "--lib").err());
    }
    if !errors.is_empty() {
        return Err(errors);
    }
    let opts = Options { drop_rule: a.drop_rule.clone(), met1: a.met1.clone(), greedy: a.greedy, split_gates: a.split_gates, limits: a.limits };
    let scratch = std::env::temp_dir().join(format!("minirail-{}", std::process::id()));
    let n = nets.len();
    let mut done = Vec::new();
    let mut result = Ok(());
    for (i, net) in nets.iter().enumerate() {
        let stem = net.name.strip_prefix(&tech.tpl.prefix).unwrap_or(&net.name).to_string();
        let what = if net.devices.is_empty() { "template cell".to_string() } else { format!("{} devices, solving", net.devices.len()) };
        progress(format!("{stem} ({} of {n}): {what}", i + 1));
        let t0 = std::time::Instant::now();
        match generate::generate(net, &tech, &opts, &scratch) {
            Ok(g) => {
                progress(format!("{stem} ({} of {n}): {}, {} sites, conflicts {}, deterministic time {:.3}, {:.1} s",
                    i + 1, g.status, g.layout.width / tech.tpl.site_w, g.conflicts, g.deterministic_time, t0.elapsed().as_secs_f64()));
                done.push(g);
            }
            Err(e) => {
                progress(format!("{stem} ({} of {n}): stopped after {:.1} s", i + 1, t0.elapsed().as_secs_f64()));
                result = Err(vec![e]);
                break;
            }
        }
    }
    let _ = std::fs::remove_dir_all(&scratch);
    result?;
    let out = a.out.as_ref().expect("parse_args: --out");
    output::write(out, a.lib.as_deref(), &done, &tech).map_err(|e| vec![e])?;
    progress(format!("wrote {} cells into {}{}", done.len(), out.display(),
        a.lib.as_ref().map(|l| format!(" and the library into {}", l.display())).unwrap_or_default()));
    Ok(())
}

fn main() {
    let a = match parse_args() {
        Ok(Some(a)) => a,
        Ok(None) => {
            println!("{USAGE}");
            return;
        }
        Err(msg) => {
            eprintln!("minirail: {msg}");
            eprintln!("{USAGE}");
            std::process::exit(2);
        }
    };
    if let Err(errors) = run(&a) {
        for e in &errors {
            eprintln!("minirail: error: {e}");
        }
        std::process::exit(1);
    }
}
