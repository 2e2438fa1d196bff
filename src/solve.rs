//! Hands a model to the CP-SAT driver (solver/cpsat_driver.py) and reads the solution back.
use crate::error::{Error, Result};
use crate::model::Model;
use serde::Deserialize;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Fixed seed and count limits: two runs give the same layout on any machine.
pub const SEED: i64 = 4;

/// Every search of a cell is bounded by counts, never by seconds; a cell beyond one stops, naming it.
/// The library's cells use a small part of each (their report.txt gives what each solve used).
#[derive(Clone, Copy, Debug)]
pub struct Limits {
    /// conflicts of one CP-SAT solve (--max-conflicts)
    pub conflicts: i64,
    /// deterministic time of one model, all its objectives together (--max-model-time)
    pub model_time: f64,
    /// deterministic time of all of one cell's models (--max-cell-time)
    pub cell_time: f64,
    /// topologies tried per search when a geometry does not fit (--max-tries)
    pub tries: usize,
    /// placements the greedy baseline judges (--max-greedy-steps)
    pub greedy_steps: u64,
}

impl Default for Limits {
    fn default() -> Limits {
        Limits { conflicts: 2_000_000, model_time: 20.0, cell_time: 60.0, tries: 4, greedy_steps: 20_000 }
    }
}

#[derive(Deserialize, Debug, Clone)]
pub struct Solution {
    pub status: Vec<String>,
    pub values: Option<Vec<i64>>,
    #[serde(default)]
    pub objectives: Vec<i64>,
    pub conflicts: i64,
    pub deterministic_time: f64,
    /// the count limit that stopped a solve short of a proof, if one did
    #[serde(default)]
    pub limit: Option<String>,
}

impl Solution {
    pub fn optimal(&self) -> bool {
        !self.status.is_empty() && self.status.iter().all(|s| s == "OPTIMAL")
    }
}

/// The driver's interpreter: $MINIRAIL_PYTHON, else the project's venv.
fn python() -> PathBuf {
    if let Ok(p) = std::env::var("MINIRAIL_PYTHON") {
        return PathBuf::from(p);
    }
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    root.join("build/venv/bin/python")
}

pub fn driver() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("solver/cpsat_driver.py")
}

/// Solves `m` within `conflicts` per solve and `time` deterministic time in all, keeping the
/// exchanged files in `work` (a per-cell scratch folder).
pub fn solve(m: &Model, work: &Path, stem: &str, conflicts: i64, time: f64) -> Result<Solution> {
    std::fs::create_dir_all(work).map_err(|e| Error::at(work, 0, format!("cannot create: {e}")))?;
    let model_path = work.join(format!("{stem}.model.json"));
    let sol_path = work.join(format!("{stem}.solution.json"));
    std::fs::write(&model_path, m.to_json(SEED, conflicts, time))
        .map_err(|e| Error::at(&model_path, 0, format!("cannot write: {e}")))?;
    let _ = std::fs::remove_file(&sol_path);
    let py = python();
    let out = Command::new(&py)
        .arg(driver())
        .arg(&model_path)
        .arg(&sol_path)
        .output()
        .map_err(|e| Error::at(&py, 0, format!("cannot run the CP-SAT driver (make venv?): {e}")))?;
    if !out.status.success() {
        return Err(Error::at(&driver(), 0, format!("CP-SAT driver failed: {}", String::from_utf8_lossy(&out.stderr))));
    }
    let text = std::fs::read_to_string(&sol_path).map_err(|e| Error::at(&sol_path, 0, format!("no solution: {e}")))?;
    serde_json::from_str(&text).map_err(|e| Error::at(&sol_path, e.line(), format!("bad solution: {e}")))
}
