// ---------------------------------------------------------------------------
// speed.rs : evaluations of one candidate per second, analysis and ngspice
// ---------------------------------------------------------------------------
// A sizing search evaluates many candidates, each at every corner. This
// benchmark evaluates the description as it stands, as one candidate, in
// one run on one thread: the analysis at every corner with the wiring of
// its own drawing (drawn in memory, as the sizing step will), and ngspice's
// sp deck of the comparison on its schematic at every corner. It prints
// the rate of each and their ratio. It is a benchmark, not a test: nothing
// is judged on its times.

use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{bail, Result};

use crate::analysis::corner::Corner;
use crate::analysis::wiring::Wiring;
use crate::design::Design;
use crate::report::compare::{find_hbts, models_dir, Hbt, op_vectors, run_deck, simulated, sp_deck};
use crate::report::predict::Tables;

pub struct Options<'a> {
    pub design: &'a Design,
    pub origin: &'a str,
    pub tables: &'a Tables,
    pub corners: &'a [Corner],
    /// Draws the candidate in memory and estimates its wiring
    pub wiring: &'a dyn Fn(&Design) -> Result<Wiring>,
    pub pdk_root: PathBuf,
    pub work: PathBuf,
    /// Evaluations of the analysis, each at every corner
    pub analysis_count: usize,
    /// Evaluations in ngspice, each at every corner
    pub spice_count: usize,
}

/// Figures of one benchmark run.
#[derive(Debug, Clone, Copy)]
pub struct Rates {
    /// The analysis with the candidate drawn anew each time
    pub analysis_per_s: f64,
    /// The analysis alone, with the wiring of one drawing
    pub analysis_only_per_s: f64,
    pub spice_per_s: f64,
}

impl Rates {
    pub fn ratio(&self) -> f64 {
        self.analysis_per_s / self.spice_per_s
    }
}

/// Every figure that the comparison states, at each corner.
fn analyse(options: &Options, wiring: &Wiring) -> Result<()> {
    for corner in options.corners {
        options.tables.darlington_at(options.design, corner, Some(wiring), true)?;
    }
    Ok(())
}

/// One evaluation in ngspice: the sp deck at each corner, read back.
fn simulate(options: &Options, models: &Path, netlist: &str, hbts: &[Hbt]) -> Result<()> {
    for corner in options.corners {
        let dir = options.work.join(&corner.name);
        let deck = sp_deck(corner, models, &options.design.name, &op_vectors(hbts))?;
        run_deck(&dir, "sp", &deck, netlist, &options.pdk_root)?;
        simulated(&dir, hbts)?;
    }
    Ok(())
}

pub fn run(options: &Options) -> Result<Rates> {
    if options.analysis_count == 0 || options.spice_count == 0 {
        bail!("each side needs one evaluation or more");
    }
    let models = models_dir(&options.pdk_root)?;
    let netlist = crate::views::netlist::write(options.design, options.origin);
    let hbts = find_hbts(&netlist, options.origin, options.design)?;

    // one of each first, so that a failure stops the run before timing
    let drawn = (options.wiring)(options.design)?;
    analyse(options, &drawn)?;
    let start = Instant::now();
    for _ in 0..options.analysis_count {
        analyse(options, &(options.wiring)(options.design)?)?;
    }
    let analysis_s = start.elapsed().as_secs_f64();
    let start = Instant::now();
    for _ in 0..options.analysis_count {
        analyse(options, &drawn)?;
    }
    let analysis_only_s = start.elapsed().as_secs_f64();

    let start = Instant::now();
    for _ in 0..options.spice_count {
        simulate(options, &models, &netlist, &hbts)?;
    }
    let spice_s = start.elapsed().as_secs_f64();

    Ok(Rates {
        analysis_per_s: options.analysis_count as f64 / analysis_s,
        analysis_only_per_s: options.analysis_count as f64 / analysis_only_s,
        spice_per_s: options.spice_count as f64 / spice_s,
    })
}
