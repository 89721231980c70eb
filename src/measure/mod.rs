// ---------------------------------------------------------------------------
// mod.rs : bench post-processing entry
// ---------------------------------------------------------------------------

pub mod dc;
pub mod loopgain;
pub mod noise;
pub mod p1db;
pub mod power;
pub mod servo;
pub mod sp;
pub mod startup;
pub mod twotone;

use std::path::Path;

use anyhow::{bail, Result};

pub const BENCHES: [&str; 6] = ["sp", "dc", "noise", "twotone", "p1db", "startup"];

/// Figures of one run of a bench, read from what its deck wrote in `dir`.
pub fn measure(bench: &str, dir: &Path) -> Result<Vec<(String, f64)>> {
    let figures = match bench {
        "sp" => sp::measure(dir)?,
        "dc" => dc::measure(dir)?,
        "noise" => noise::measure(dir)?,
        "twotone" => twotone::measure(dir)?,
        "p1db" => p1db::measure(dir)?,
        "startup" => startup::measure(dir)?,
        _ => bail!("unknown bench '{bench}' (known: {})", BENCHES.join(", ")),
    };

    if let Some((name, value)) = figures.iter().find(|(_, value)| !value.is_finite()) {
        bail!("{}: figure {name} is {value}", dir.display());
    }
    Ok(figures)
}

/// Committed run folders whose data files are damaged, one way each.
#[cfg(test)]
pub(crate) mod cases {
    use std::fs;
    use std::path::{Path, PathBuf};

    use crate::spice::{self, scratch, Scratch};

    pub const DAMAGED: [&str; 6] = ["none", "empty", "garbled", "truncated", "nan", "missing_column"];

    pub fn dir(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/measure").join(name)
    }

    /// Runs the deck tb/BENCH.sp with `cell` (a subcircuit named darlington
    /// with ports IN OUT VCC VSS) in place of the block, as signoff would:
    /// the title line gives way to the parameters and the cell. Panics when
    /// ngspice fails.
    pub fn run_bench(bench: &str, cell: &str, params: &[(&str, &str)]) -> Scratch {
        let scratch = scratch(bench);

        let deck_path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tb").join(format!("{bench}.sp"));
        let deck = fs::read_to_string(&deck_path).unwrap();
        let (_, body) = deck.split_once('\n').unwrap();
        let mut text = format!("* {bench} bench on a test cell\n.param vdd=3.3\n");
        for (name, value) in params {
            text.push_str(&format!(".param {name}={value}\n"));
        }
        text.push_str(cell);
        text.push('\n');
        text.push_str(body);
        fs::write(scratch.0.join("run.sp"), text).unwrap();

        // print the log here, as the folder goes when the panic unwinds
        if let Err(error) = spice::run(&scratch.0, "run.sp", "run.log") {
            let log = fs::read_to_string(scratch.0.join("run.log")).unwrap_or_default();
            panic!("ngspice failed on {bench}: {error:#}\n{log}");
        }
        scratch
    }

    /// Runs a bench's measurement on every damaged folder and requires an
    /// error that names the data file. Returns the folders.
    pub fn each_fails(data: &str, measure: fn(&Path) -> anyhow::Result<Vec<(String, f64)>>) -> Vec<PathBuf> {
        DAMAGED
            .iter()
            .map(|case| {
                let dir = dir(case);
                let error = format!("{:#}", measure(&dir).expect_err(case));
                assert!(error.contains(&dir.join(data).display().to_string()), "{case}: {error}");
                dir
            })
            .collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_bench_fails() {
        let error = measure("nobench", Path::new(".")).unwrap_err().to_string();
        assert!(error.contains("nobench"));
    }
}
