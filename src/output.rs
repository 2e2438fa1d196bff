//! Output, all or nothing: the folders are checked before anything is solved, every file is written
//! to a `.part` beside its place and renamed there only once all are written; on an error the parts
//! and the folders this run made are removed. Also the merged library of cells generated one by one.
use crate::error::{Error, Result};
use crate::generate::{Generated, Tech};
use crate::geometry::CellLayout;
use crate::{gds, lef, mag};
use std::path::{Path, PathBuf};

/// Files written as parts, and the folders made for them.
#[derive(Default)]
pub struct Staged {
    parts: Vec<(PathBuf, PathBuf)>,
    made: Vec<PathBuf>,
}

impl Staged {
    /// Makes `dir` with any missing folder above it, remembering each so abort can remove it.
    fn dir(&mut self, dir: &Path) -> Result<()> {
        let mut missing = Vec::new();
        let mut p = Some(dir);
        while let Some(q) = p.filter(|q| !q.as_os_str().is_empty() && !q.exists()) {
            missing.push(q.to_path_buf());
            p = q.parent();
        }
        std::fs::create_dir_all(dir).map_err(|e| Error::at(dir, 0, format!("cannot create: {e}")))?;
        self.made.extend(missing.into_iter().rev());
        Ok(())
    }

    /// Where to write `path` for now.
    fn part(&mut self, path: &Path) -> PathBuf {
        let mut name = path.file_name().unwrap_or_default().to_os_string();
        name.push(".part");
        let part = path.with_file_name(name);
        self.parts.push((part.clone(), path.to_path_buf()));
        part
    }

    fn commit(mut self) -> Result<()> {
        while let Some((part, path)) = self.parts.first().cloned() {
            std::fs::rename(&part, &path).map_err(|e| Error::at(&path, 0, format!("cannot write: {e}")))?;
            self.parts.remove(0);
        }
        self.made.clear();
        Ok(())
    }
}

impl Drop for Staged {
    /// Whatever was not committed goes: the parts, then the folders made, innermost first.
    fn drop(&mut self) {
        for (part, _) in &self.parts {
            let _ = std::fs::remove_file(part);
        }
        for dir in self.made.iter().rev() {
            let _ = std::fs::remove_dir(dir);
        }
    }
}

/// Runs `write` on a fresh Staged and commits it only if every write succeeded.
fn staged(write: impl FnOnce(&mut Staged) -> Result<()>) -> Result<()> {
    let mut st = Staged::default();
    write(&mut st)?;
    st.commit()
}

/// Whether `dir` can be written, or made and written: checked before any cell is solved.
pub fn check_writable(dir: &Path, option: &str) -> Result<()> {
    let mut p = dir.to_path_buf();
    while !p.exists() {
        p = match p.parent() {
            Some(q) if !q.as_os_str().is_empty() => q.to_path_buf(),
            _ => PathBuf::from("."),
        };
    }
    if !p.is_dir() {
        let what = if p == dir { "it is a file, not a folder".to_string() } else { format!("{} is a file", p.display()) };
        return Err(Error::at(dir, 0, format!("{option}: cannot write here: {what}")));
    }
    let probe = p.join(format!(".minirail-probe-{}", std::process::id()));
    std::fs::write(&probe, b"").map_err(|e| Error::at(dir, 0, format!("{option}: cannot write in {}: {e}", p.display())))?;
    let _ = std::fs::remove_file(&probe);
    Ok(())
}

/// Each cell into OUT/<cell>/ (.gds, .mag, .lef, report.txt), and the merged library into LIB.
pub fn write(out: &Path, lib: Option<&Path>, done: &[Generated], tech: &Tech) -> Result<()> {
    staged(|st| {
        for g in done {
            let stem = g.layout.name.strip_prefix(&tech.tpl.prefix).unwrap_or(&g.layout.name);
            let dir = out.join(stem);
            st.dir(&dir)?;
            let name = &g.layout.name;
            gds::write(&st.part(&dir.join(format!("{name}.gds"))), name, &[&g.layout])?;
            mag::write(&st.part(&dir.join(format!("{name}.mag"))), &g.layout, tech.rules.nm("via.4a")?)?;
            lef::write(&st.part(&dir.join(format!("{name}.lef"))), &[&g.layout], &tech.tpl)?;
            let rp = st.part(&dir.join("report.txt"));
            std::fs::write(&rp, &g.report).map_err(|e| Error::at(&rp, 0, format!("cannot write: {e}")))?;
        }
        if let Some(lib) = lib {
            st.dir(lib)?;
            let cells: Vec<&CellLayout> = done.iter().map(|g| &g.layout).collect();
            lef::write(&st.part(&lib.join("minirail.lef")), &cells, &tech.tpl)?;
            gds::write(&st.part(&lib.join("minirail.gds")), "minirail", &cells)?;
        }
        Ok(())
    })
}

/// The merged library from cells generated one by one (each folder holds the .lef and .gds a run
/// wrote for it): the same LEF and GDS as one run over all of them would write.
pub fn merge(lib: &Path, dirs: &[PathBuf], prefix: &str) -> Result<()> {
    let (mut header, mut tail): (Option<String>, String) = (None, String::new());
    let mut macros = String::new();
    let mut structs = Vec::new();
    for dir in dirs {
        let stem = dir.file_name().and_then(|s| s.to_str()).unwrap_or_default();
        let lef_path = dir.join(format!("{prefix}{stem}.lef"));
        let text = std::fs::read_to_string(&lef_path).map_err(|e| Error::at(&lef_path, 0, format!("cannot read the cell's LEF: {e}")))?;
        let start = text.find("\nMACRO ").map(|i| i + 1);
        let end = text.rfind("END LIBRARY");
        let (Some(start), Some(end)) = (start, end) else {
            return Err(Error::at(&lef_path, 0, "no MACRO ... END LIBRARY: not a LEF minirail wrote"));
        };
        header.get_or_insert_with(|| text[..start].to_string());
        macros.push_str(&text[start..end]);
        tail = text[end..].to_string();
        let gds_path = dir.join(format!("{prefix}{stem}.gds"));
        let cell = gds21::GdsLibrary::load(&gds_path).map_err(|e| Error::at(&gds_path, 0, format!("cannot read the cell's GDS: {e:?}")))?;
        structs.extend(cell.structs);
    }
    let header = header.ok_or_else(|| Error::at(lib, 0, "--merge: no cell folder given"))?;
    staged(|st| {
        st.dir(lib)?;
        let lef_path = st.part(&lib.join("minirail.lef"));
        std::fs::write(&lef_path, format!("{header}{macros}{tail}")).map_err(|e| Error::at(&lef_path, 0, format!("cannot write LEF: {e}")))?;
        gds::save(&st.part(&lib.join("minirail.gds")), "minirail", structs)
    })
}
