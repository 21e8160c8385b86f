#![allow(dead_code)]

use std::path::{Path, PathBuf};

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

pub fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

/// A fresh folder for one test in one process, so that two runs in one checkout never share files.
pub fn test_folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{test}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// KIT CONSTANTS
// npn13G2_NX_vbic at hbt_typ for Nx = 4. is scales with Nx/4 and re with 4/Nx.

pub const NPN_NF: f64 = 1.018;
pub const NPN_IS_PER_NX4_A: f64 = 4.81e-17;
pub const NPN_RE_PER_NX4_OHM: f64 = 7.13;
pub const BOLTZMANN_J_PER_K: f64 = 1.380649e-23;
pub const ELECTRON_CHARGE_C: f64 = 1.602176634e-19;
