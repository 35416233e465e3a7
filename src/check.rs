//! Layout invariants read back from the written GDS, LEF and SPICE.

use crate::kit::Kit;

pub struct Finding {
    pub invariant: &'static str,
    pub detail: String,
}

pub struct Report {
    pub cell: String,
    pub passed: Vec<&'static str>,
    pub failed: Vec<Finding>,
}

impl Report {
    pub fn ok(&self) -> bool {
        self.failed.is_empty()
    }
}

#[derive(Debug)]
pub struct CheckError(pub String);

impl std::fmt::Display for CheckError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}", self.0)
    }
}

impl std::error::Error for CheckError {}

pub fn check<K: Kit>(_dir: &std::path::Path, cell: &str) -> Result<Report, CheckError> {
    Err(CheckError(format!("{cell}: the check is not written yet")))
}
