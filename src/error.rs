//! One error type for the whole tool: every message names the file and line it came from.
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub struct Error {
    pub file: PathBuf,
    pub line: usize,
    pub msg: String,
}

impl Error {
    pub fn at(file: &Path, line: usize, msg: impl Into<String>) -> Error {
        Error { file: file.to_path_buf(), line, msg: msg.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file.display(), self.line, self.msg)
    }
}

pub type Result<T> = std::result::Result<T, Error>;
