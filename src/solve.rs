//! Hands a model to the CP-SAT driver (solver/cpsat_driver.py) and reads the solution back.
use crate::error::{Error, Result};
use crate::model::Model;
use serde::Deserialize;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Fixed seed and count limits: two runs give the same layout on any machine.
pub const SEED: i64 = 4;
pub const MAX_CONFLICTS: i64 = 2_000_000;
pub const MAX_DETERMINISTIC_TIME: f64 = 60.0;

#[derive(Deserialize, Debug, Clone)]
pub struct Solution {
    pub status: Vec<String>,
    pub values: Option<Vec<i64>>,
    #[serde(default)]
    pub objectives: Vec<i64>,
    pub conflicts: i64,
    pub deterministic_time: f64,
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

/// Solves `m`, keeping the exchanged files in `work` (a per-cell scratch folder).
pub fn solve(m: &Model, work: &Path, stem: &str) -> Result<Solution> {
    std::fs::create_dir_all(work).map_err(|e| Error::at(work, 0, format!("cannot create: {e}")))?;
    let model_path = work.join(format!("{stem}.model.json"));
    let sol_path = work.join(format!("{stem}.solution.json"));
    // a smaller count limit (never a time limit) may be asked for, to test the status check
    let conflicts = std::env::var("MINIRAIL_MAX_CONFLICTS").ok().and_then(|v| v.parse().ok()).unwrap_or(MAX_CONFLICTS);
    std::fs::write(&model_path, m.to_json(SEED, conflicts, MAX_DETERMINISTIC_TIME))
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
