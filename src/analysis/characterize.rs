// ---------------------------------------------------------------------------
// characterize.rs : npn13G2 table from ngspice runs of the kit model
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::thread;

use anyhow::{anyhow, bail, Context, Result};

use crate::analysis::hbt::{write_table, Absence, Entry, HbtPoint, TableRow};
use crate::spice;

// ---------------------------------------------------------------------------
// Plan
// ---------------------------------------------------------------------------

/// HBT corner sections and temperatures of the specification's corners.
/// The resistor corner leaves the HBT alone, so nine corners need five.
#[rustfmt::skip]
pub const CORNERS: [(&str, f64); 5] = [
    ("hbt_typ",  27.0),
    ("hbt_wcs", -40.0),
    ("hbt_wcs", 125.0),
    ("hbt_bcs", -40.0),
    ("hbt_bcs", 125.0),
];

pub const NX_MAX: u32 = 10;
/// Collector current per emitter, A. The kit's model holds below 3 mA.
pub const IC_PER_EMITTER: [f64; 9] = [0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3, 0.7e-3, 1.0e-3, 1.4e-3, 2.0e-3, 2.8e-3];
pub const VCE: [f64; 8] = [0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6];

pub const TABLE: &str = "npn13g2.csv";
pub const DECK: &str = "npn13g2.sp";
pub const STATUS_DATA: &str = "status.dat";
pub const OP_DATA: &str = "op.dat";
pub const H21_DATA: &str = "h21.dat";
pub const LOG: &str = "ngspice.log";

// Self-heating makes Ic rise faster than Ib at the top currents, which
// slows the fixed-point step ib <- ib target / ic there. Twenty steps put
// every point from 0.6 to 1.4 V within 2e-4 of its target. A point still
// off target after them is written as absent.
pub const BIAS_STEPS: u32 = 20;
const FIRST_BETA: f64 = 500.0;
pub const IC_TOLERANCE: f64 = 1e-3;

// Bound on Ic/Ib over gm rpi. Beta falling with current keeps the ratio
// below 1.5 wherever avalanche is weak. Above 2 the avalanche current
// cancels much of the base current, which the hybrid-pi columns leave out,
// so such a point is written as absent.
pub const BETA_RUNAWAY: f64 = 2.0;

/// fT is 40 GHz times |h21| at 40 GHz, the extrapolation at -20 dB per
/// decade that the kit's process specification uses (condition A.s). The
/// |h21| = 1 crossing lies 10 to 25 % higher in hbt_typ, because the
/// feedthrough of the B-C capacitance flattens |h21| as it nears 1.
pub const SPOT_HZ: f64 = 40e9;
const SWEEP_START_HZ: f64 = 4e9;
const SWEEP_STOP_HZ: f64 = 400e9;
const POINTS_PER_DECADE: u32 = 20;
// slope of log |h21| against log f across the segment holding SPOT_HZ
pub const SLOPE_LOW: f64 = -1.2;
pub const SLOPE_HIGH: f64 = -0.8;

const INSTANCE: &str = "q.xq.qnpn13g2";
const MODEL: &str = "xq:npn13g2_nx_vbic";
const SUBSTRATE_CAPACITOR: &str = "@c.xq.csub[capacitance]";
const ELECTRON_CHARGE: f64 = 1.602176634e-19;
const BOLTZMANN: f64 = 1.380649e-23;
const KELVIN: f64 = 273.15;

/// Points of one run: every Nx, current per emitter and Vce combined.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub nx: Vec<u32>,
    pub ic_per_emitter: Vec<f64>,
    pub vce: Vec<f64>,
}

impl Grid {
    pub fn full() -> Grid {
        Grid {
            nx: (1..=NX_MAX).collect(),
            ic_per_emitter: IC_PER_EMITTER.to_vec(),
            vce: VCE.to_vec(),
        }
    }

    /// (Nx, collector current, Vce) in the order the deck visits them.
    pub fn points(&self) -> Vec<(u32, f64, f64)> {
        let mut points = Vec::new();
        for &nx in &self.nx {
            for &vce in &self.vce {
                for &current in &self.ic_per_emitter {
                    points.push((nx, current * nx as f64, vce));
                }
            }
        }
        points
    }
}

fn describe(nx: u32, ic: f64, vce: f64) -> String {
    format!(
        "npn13G2 Nx={nx} at {:.3} mA per emitter and Vce {vce} V",
        ic / nx as f64 * 1e3
    )
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

fn instance(quantity: &str) -> String {
    format!("@{INSTANCE}[{quantity}]")
}

fn model(quantity: &str) -> String {
    format!("@{MODEL}[{quantity}]")
}

// Vectors of op.dat after the scale column, which wrdata always adds.
fn op_vectors() -> Vec<String> {
    let mut names: Vec<String> = ["device_nx", "target", "v(c)", "v(b)", "vc#branch", "@ib[dc]", "v(xq.t)"]
        .iter()
        .map(|name| name.to_string())
        .collect();
    names.extend(["temp", "gm", "gpi", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp"].map(instance));
    names.extend(["cbeo", "cbco", "rbx", "re", "xrbx", "xre", "tnom"].map(model));
    names.push(SUBSTRATE_CAPACITOR.to_string());
    names
}

// Vectors of status.dat, one row for every point of the grid.
fn status_vectors() -> Vec<String> {
    ["device_nx", "target", "device_vce", "failed_ops", "solved"].map(String::from).to_vec()
}

const H21: &str = "mag(vc#branch)";

fn list<T>(values: &[T], format: fn(&T) -> String) -> String {
    values.iter().map(format).collect::<Vec<_>>().join(" ")
}

pub fn deck(models: &Path, hbt: &str, temp_c: f64, grid: &Grid) -> String {
    let rule = "* ".to_string() + &"-".repeat(75);
    let nx = list(&grid.nx, |n| n.to_string());
    let vce = list(&grid.vce, |v| v.to_string());
    let currents = list(&grid.ic_per_emitter, |i| format!("{i:e}"));

    let mut out = String::new();
    let _ = writeln!(out, "* npn13G2 small-signal characterization, {hbt} at {temp_c} C");
    let _ = writeln!(out);
    let _ = writeln!(out, "{rule}");
    let _ = writeln!(out, "* {DECK} : npn13G2 operating points and h21 sweeps");
    let _ = writeln!(out, "{rule}");
    let _ = writeln!(out, "* Written by letloop characterize. Do not edit.");
    let _ = writeln!(out);
    let _ = writeln!(out, ".lib {} {hbt}", models.join("cornerHBT.lib").display());
    let _ = writeln!(out, ".temp {temp_c}");
    let _ = writeln!(out);
    let _ = writeln!(out, "* emitter and substrate at ground");
    let _ = writeln!(out, ".param nx=1");
    let _ = writeln!(out, "xq          c    b    0    0    npn13G2 Nx={{nx}}");
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "* collector held at Vce, base fed with a DC current and a unit AC current"
    );
    let _ = writeln!(out, "vc          c    0    dc 1");
    let _ = writeln!(out, "ib          0    b    dc 1u ac 1");
    let _ = writeln!(out);
    let _ = write!(
        out,
        "\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=9

* Vectors made before the first analysis live in the const plot, so they
* survive destroy all, which keeps the plots of past points from piling up.
let device_nx = 0
let target = 0
let device_vce = 0
let failed_ops = 0
let solved = 0
let beta = {FIRST_BETA}

foreach nx {nx}
  alterparam nx = $nx
  reset

  * Started from its own junction estimates, op fails outright at a few
  * points of the hot corners, so every op starts with the junctions off.
  alter {off} = 1
  let device_nx = $nx
  foreach vce {vce}
    alter vc dc = $vce
    let device_vce = $vce
    foreach per_emitter {currents}
      let target = $per_emitter * $nx

      * base current by fixed-point steps towards the target collector current
      * Every point starts from the same beta, as one left near Ib = 0 by
      * avalanche would hold the next point there. A failed op leaves an
      * empty plot, where the second let fails, so solved stays 0 and beta
      * keeps its last value.
      let beta = {FIRST_BETA}
      let failed_ops = 0
      repeat {BIAS_STEPS}
        alter ib dc = target / beta
        op
        let solved = 0
        let solved = length(vc#branch)
        let failed_ops = failed_ops + 1 - solved
        let beta = -vc#branch / @ib[dc]
      end
      wrdata {STATUS_DATA} {status}
      if solved
        wrdata {OP_DATA} {op}
        ac dec {POINTS_PER_DECADE} {SWEEP_START_HZ:e} {SWEEP_STOP_HZ:e}
        wrdata {H21_DATA} {H21}
      end
      destroy all
    end
  end
end

* ngspice -b exits with 1 when the last analysis failed. A failed op is
* recorded in status.dat, so the run ends with quit 0.
quit 0
.endc

.end
",
        op = op_vectors().join(" "),
        status = status_vectors().join(" "),
        off = instance("off")
    );
    out
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Folder of the kit's ngspice models, checked for the HBT files.
pub fn models_dir(pdk_root: &Path) -> Result<PathBuf> {
    if !pdk_root.is_dir() {
        bail!("{}: PDK_ROOT folder not found", pdk_root.display());
    }
    let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
    for file in ["cornerHBT.lib", "sg13g2_hbt_mod.lib"] {
        let path = models.join(file);
        if !path.is_file() {
            bail!("{}: kit model file not found", path.display());
        }
    }
    // ngspice runs inside the run folder, so a relative PDK_ROOT must not leak into the deck
    fs::canonicalize(&models).with_context(|| format!("{}: cannot be resolved", models.display()))
}

fn run_name(hbt: &str, temp_c: f64) -> String {
    let temp = format!("{temp_c}").replace('-', "m");
    format!("{hbt}_{temp}c")
}

/// Writes the deck of one corner into `dir`, runs ngspice there and reads
/// the points in grid order, absent ones included.
pub fn run_corner(models: &Path, hbt: &str, temp_c: f64, grid: &Grid, dir: &Path) -> Result<Vec<Entry>> {
    fs::create_dir_all(dir).with_context(|| format!("{}: cannot be created", dir.display()))?;
    // wrdata appends, so data from an earlier run must go first
    for file in [STATUS_DATA, OP_DATA, H21_DATA, LOG] {
        let path = dir.join(file);
        if path.exists() {
            fs::remove_file(&path).with_context(|| format!("{}: cannot be removed", path.display()))?;
        }
    }
    // VBIC is built into ngspice, so no OSDI model is loaded
    fs::write(dir.join(".spiceinit"), "set ngbehavior=hsa\n")
        .with_context(|| format!("{}: cannot write .spiceinit", dir.display()))?;
    fs::write(dir.join(DECK), deck(models, hbt, temp_c, grid))
        .with_context(|| format!("{}: cannot write {DECK}", dir.display()))?;

    let (_, fault) = spice::run_allowing_faults(dir, DECK, LOG)?;

    let measured = read_run(dir)?;
    accept_faults(&dir.join(LOG), fault, &measured)?;
    let expected = grid.points();
    let status = dir.join(STATUS_DATA);
    for (index, &(nx, ic, vce)) in expected.iter().enumerate() {
        let Some(found) = measured.get(index) else {
            bail!("{}: no point for {}", status.display(), describe(nx, ic, vce));
        };
        let (found_nx, found_ic, found_vce) = found.entry.position();
        if found_nx != nx || (found_ic / ic - 1.0).abs() > 1e-9 || found_vce != vce {
            bail!(
                "{}: point {} is {}, the deck sweeps {} there",
                status.display(),
                index + 1,
                describe(found_nx, found_ic, found_vce),
                describe(nx, ic, vce)
            );
        }
        if let Some(ran) = found.temp_c.filter(|&ran| ran != temp_c) {
            bail!(
                "{}: {} ran at {ran} C, not {temp_c} C",
                dir.join(OP_DATA).display(),
                describe(nx, ic, vce)
            );
        }
    }
    if measured.len() != expected.len() {
        bail!(
            "{}: {} points, the deck sweeps {}",
            status.display(),
            measured.len(),
            expected.len()
        );
    }
    Ok(measured.into_iter().map(|found| found.entry).collect())
}

/// A failed op writes errors into the log, which the failed ops of the
/// status rows account for. Errors in a run where every op converged fail,
/// and so does a run where no op converged, as a broken deck or kit would.
pub fn accept_faults(log: &Path, fault: Option<String>, measured: &[Measured]) -> Result<()> {
    if measured.iter().all(|found| found.entry.absence() == Some(Absence::OpFails)) {
        bail!("{}: ngspice -b {DECK}: op fails at every point", log.display());
    }
    let failed_ops: u32 = measured.iter().map(|found| found.failed_ops).sum();
    match fault {
        Some(fault) if failed_ops == 0 => bail!("{}: ngspice -b {DECK} {fault}, though every op converged", log.display()),
        _ => Ok(()),
    }
}

fn join<T>(handle: thread::ScopedJoinHandle<'_, Result<T>>) -> Result<T> {
    handle
        .join()
        .unwrap_or_else(|_| Err(anyhow!("a characterization thread panicked")))
}

/// Runs the five HBT corners side by side, one ngspice each, and returns
/// the text of the table.
pub fn hbt_table(pdk_root: &Path, work_dir: &Path) -> Result<String> {
    let models = models_dir(pdk_root)?;
    let grid = Grid::full();

    let results: Vec<Result<Vec<Entry>>> = thread::scope(|scope| {
        let handles: Vec<_> = CORNERS
            .iter()
            .map(|&(hbt, temp_c)| {
                let dir = work_dir.join(run_name(hbt, temp_c));
                let (models, grid) = (&models, &grid);
                scope.spawn(move || run_corner(models, hbt, temp_c, grid, &dir))
            })
            .collect();
        handles.into_iter().map(join).collect()
    });

    let mut rows = Vec::new();
    for (&(hbt, temp_c), result) in CORNERS.iter().zip(results) {
        for entry in result? {
            rows.push(TableRow {
                hbt: hbt.to_string(),
                temp_c,
                entry,
            });
        }
    }
    Ok(write_table(&rows))
}

// ---------------------------------------------------------------------------
// Output reader
// ---------------------------------------------------------------------------

/// One point of a run, with the ambient temperature it ran at where the
/// last op converged and the number of its bias steps whose op failed.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub temp_c: Option<f64>,
    pub failed_ops: u32,
    pub entry: Entry,
}

// One wrdata call: the rows under one header, scale first.
struct Block {
    line: usize,
    rows: Vec<Vec<f64>>,
}

// A file written by repeated wrdata calls with appendwrite. Every call
// repeats the header, a scale column followed by the vectors asked for.
// The scale of an operating point is whatever vector ngspice picks, so
// its name is checked only when `scale` gives one.
fn blocks(path: &Path, scale: Option<&str>, vectors: &[String]) -> Result<Vec<Block>> {
    let name = path.display();
    let text = fs::read_to_string(path).with_context(|| format!("{name}: cannot be read"))?;
    if text.trim().is_empty() {
        bail!("{name}: file is empty");
    }
    // a cut final line can still split into the right number of fields
    if !text.ends_with('\n') {
        bail!("{name}: last line is not terminated, the file looks truncated");
    }

    let columns: Vec<&str> = std::iter::once(scale.unwrap_or("scale"))
        .chain(vectors.iter().map(String::as_str))
        .collect();
    let mut blocks: Vec<Block> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        let header = fields.len() == vectors.len() + 1
            && (scale.is_none() || scale == Some(fields[0]))
            && fields[1..].iter().zip(vectors).all(|(a, b)| a == b);
        if header {
            if let Some(last) = blocks.last() {
                if last.rows.is_empty() {
                    bail!("{name}: header at line {} has no rows under it", last.line);
                }
            }
            blocks.push(Block {
                line: number,
                rows: Vec::new(),
            });
            continue;
        }

        let Some(block) = blocks.last_mut() else {
            bail!("{name}: line {number} is not the header ({})", vectors.join(" "));
        };
        if fields.len() != vectors.len() + 1 {
            bail!(
                "{name}: line {number} has {} columns, the header names {}",
                fields.len(),
                vectors.len() + 1
            );
        }
        let mut row = Vec::with_capacity(fields.len());
        for (field, vector) in fields.iter().zip(&columns) {
            let value: f64 = field
                .parse()
                .map_err(|_| anyhow!("{name}: line {number}, column {vector}: '{field}' is not a number"))?;
            if !value.is_finite() {
                bail!("{name}: line {number}, column {vector}: value {value} is not finite");
            }
            row.push(value);
        }
        block.rows.push(row);
    }
    match blocks.last() {
        None => bail!("{name}: no header ({})", vectors.join(" ")),
        Some(last) if last.rows.is_empty() => bail!("{name}: header at line {} has no rows under it", last.line),
        Some(_) => Ok(blocks),
    }
}

/// fT from an |h21| sweep: 40 GHz times |h21| there, with |h21| taken
/// linear in log-log between the sweep points around 40 GHz. None where
/// the slope there is too far from -20 dB per decade for the extrapolation.
pub fn spot_ft(frequency: &[f64], h21: &[f64]) -> Result<Option<f64>> {
    if frequency.len() != h21.len() || frequency.len() < 2 {
        bail!("{} frequencies against {} |h21| values", frequency.len(), h21.len());
    }
    if let Some(pair) = frequency.windows(2).find(|pair| !(pair[0] > 0.0 && pair[1] > pair[0])) {
        bail!("frequency does not rise at {} Hz", pair[1]);
    }
    if let Some(value) = h21.iter().find(|&&value| value <= 0.0) {
        bail!("|h21| of {value} cannot be taken on a log scale");
    }
    let last = frequency.len() - 1;
    if !(frequency[0] < SPOT_HZ && frequency[last] > SPOT_HZ) {
        bail!(
            "sweep covers {} to {} GHz, it must straddle {} GHz",
            frequency[0] / 1e9,
            frequency[last] / 1e9,
            SPOT_HZ / 1e9
        );
    }

    let index = frequency.partition_point(|&f| f <= SPOT_HZ) - 1;
    let (f0, f1) = (frequency[index], frequency[index + 1]);
    let (h0, h1) = (h21[index], h21[index + 1]);
    let slope = (h1 / h0).ln() / (f1 / f0).ln();
    if !(SLOPE_LOW..=SLOPE_HIGH).contains(&slope) {
        return Ok(None);
    }
    let magnitude = h0 * (SPOT_HZ / f0).powf(slope);
    Ok(Some(SPOT_HZ * magnitude))
}

/// Points of a finished run, read from status.dat, op.dat and h21.dat in
/// `dir`. A point whose op failed has its status.dat row alone.
pub fn read_run(dir: &Path) -> Result<Vec<Measured>> {
    let status_path = dir.join(STATUS_DATA);
    let op_path = dir.join(OP_DATA);
    let h21_path = dir.join(H21_DATA);
    let names = status_vectors();
    let vectors = op_vectors();
    let statuses = blocks(&status_path, None, &names)?;
    let operating = blocks(&op_path, None, &vectors)?;
    let sweeps = blocks(&h21_path, Some("frequency"), &[H21.to_string()])?;

    // every point writes one status.dat row, and a solved one then writes
    // one op.dat row and one h21.dat block
    let single = |blocks: &[Block], path: &Path| -> Result<Vec<(usize, Vec<f64>)>> {
        if let Some(block) = blocks.iter().find(|block| block.rows.len() != 1) {
            bail!(
                "{}: header at line {} has {} rows under it, every point writes one",
                path.display(),
                block.line,
                block.rows.len()
            );
        }
        Ok(blocks.iter().map(|block| (block.line + 1, block.rows[0].clone())).collect())
    };
    let points = single(&statuses, &status_path)?;
    let rows = single(&operating, &op_path)?;
    let column = |name: &str| 1 + names.iter().position(|known| known == name).expect("status.dat vector");
    let solved_column = column("solved");
    let solved = points.iter().filter(|(_, row)| row[solved_column] == 1.0).count();
    if rows.len() != solved || sweeps.len() != solved {
        bail!(
            "{}: {solved} solved points against {} operating points in {} and {} sweeps in {}",
            status_path.display(),
            rows.len(),
            op_path.display(),
            sweeps.len(),
            h21_path.display()
        );
    }

    let mut measured = Vec::with_capacity(points.len());
    let mut solutions = rows.iter().zip(&sweeps);
    for (line, status) in &points {
        let nx_value = status[column("device_nx")];
        if !(nx_value >= 1.0 && nx_value <= NX_MAX as f64 && nx_value.fract() == 0.0) {
            bail!(
                "{}: line {line}: Nx of {nx_value} is not a whole number from 1 to {NX_MAX}",
                status_path.display()
            );
        }
        let nx = nx_value as u32;
        let (target, vce) = (status[column("target")], status[column("device_vce")]);
        let place = format!("{}: line {line}: {}", status_path.display(), describe(nx, target, vce));
        let failed_value = status[column("failed_ops")];
        if !(failed_value >= 0.0 && failed_value <= BIAS_STEPS as f64 && failed_value.fract() == 0.0) {
            bail!("{place}: failed_ops reads {failed_value}, not a whole number from 0 to {BIAS_STEPS}");
        }
        let failed_ops = failed_value as u32;
        match status[solved_column] {
            0.0 => {
                measured.push(Measured {
                    temp_c: None,
                    failed_ops,
                    entry: Entry::Absent { nx, ic: target, vce, reason: Absence::OpFails },
                });
                continue;
            }
            1.0 => {}
            other => bail!("{place}: solved reads {other}, not 0 or 1"),
        }

        let ((row_line, row), sweep) = solutions.next().expect("solved points counted above");
        let found = (row[1], row[2], row[3]);
        if found.0 != nx_value || (found.1 / target - 1.0).abs() > 1e-9 || (found.2 - vce).abs() > 1e-9 {
            bail!(
                "{}: line {row_line} holds {}, the next solved point is {place}",
                op_path.display(),
                describe(found.0 as u32, found.1, found.2)
            );
        }
        let place = format!("{}: line {row_line}: {}", op_path.display(), describe(nx, target, vce));
        let (temp_c, entry) = solved_point(&place, row, sweep, &h21_path)?;
        measured.push(Measured { temp_c: Some(temp_c), failed_ops, entry });
    }
    Ok(measured)
}

// The ambient temperature and point of one op.dat row and its h21.dat block.
fn solved_point(place: &str, row: &[f64], sweep: &Block, h21_path: &Path) -> Result<(f64, Entry)> {
    let vectors = op_vectors();
    let column = |name: &str| 1 + vectors.iter().position(|known| known == name).expect("op.dat vector");
    let value = |name: &str| row[column(name)];

    let nx = value("device_nx") as u32;
    let target = value("target");
    let vce = value("v(c)");
    let temp_c = value(&instance("temp"));
    let absent = |reason| (temp_c, Entry::Absent { nx, ic: target, vce, reason });

    // bias
    let ic = -value("vc#branch");
    let ib = value("@ib[dc]");
    let error = ic / target - 1.0;
    if !error.is_finite() || error.abs() > IC_TOLERANCE {
        return Ok(absent(Absence::IcOffTarget));
    }

    let gm = value(&instance("gm"));
    let gpi = value(&instance("gpi"));
    let gx = value(&instance("gx"));
    let cbcp = value(&instance("cbcp"));
    let csub = value(SUBSTRATE_CAPACITOR);
    for (quantity, number) in [("ib", ib), ("gm", gm), ("gpi", gpi), ("gx", gx), ("cbcp", cbcp), ("Csub", csub)] {
        if number <= 0.0 {
            bail!("{place}: {quantity} of {number} is not positive");
        }
    }
    let rpi = 1.0 / gpi;
    if ic / ib > BETA_RUNAWAY * gm * rpi {
        return Ok(absent(Absence::BetaRunaway));
    }

    // capacitances
    // cpi sums cbe (B-E depletion and diffusion at the operating point),
    // cbex (the Vbex share, zero while wbe is 1) and the fixed overlap
    // cbeo. cmu sums cbc, cbcx, cbep (the extrinsic B-C junction that
    // VBIC books as the parasitic transistor's B-E) and the fixed overlap
    // cbco. cbcp is the collector-substrate junction, which the kit's
    // subcircuit puts in series with Csub and Rsub in parallel. Rsub is
    // left out, as Csub shunts it at the frequencies of interest.
    let cpi = value(&instance("cbe")) + value(&instance("cbex")) + value(&model("cbeo"));
    let cmu = value(&instance("cbc"))
        + value(&instance("cbcx"))
        + value(&instance("cbep"))
        + value(&model("cbco"));
    let ccs = cbcp * csub / (cbcp + csub);

    // resistances at the device temperature, self-heating included
    // ngspice 45 reads the kit's xrb as xrbx alone, so rbi keeps its
    // 27 C value; 1/gx is the modulated rbi exactly as ngspice has it.
    let device_k = temp_c + KELVIN + value("v(xq.t)");
    let ratio = device_k / (value(&model("tnom")) + KELVIN);
    let rbx = value(&model("rbx")) * ratio.powf(value(&model("xrbx")));
    let rb = rbx + 1.0 / gx;
    let re = value(&model("re")) * ratio.powf(value(&model("xre")));

    let frequency: Vec<f64> = sweep.rows.iter().map(|r| r[0]).collect();
    let h21: Vec<f64> = sweep.rows.iter().map(|r| r[1]).collect();
    let ft = spot_ft(&frequency, &h21)
        .with_context(|| format!("{}: block at line {}", h21_path.display(), sweep.line))
        .with_context(|| place.to_string())?;
    let Some(ft) = ft else {
        return Ok(absent(Absence::H21Slope));
    };

    Ok((
        temp_c,
        Entry::Reached(HbtPoint {
            nx,
            ic: target,
            vce,
            vbe: value("v(b)"),
            ib,
            gm,
            rpi,
            beta: gm * rpi,
            cpi,
            cmu,
            rb,
            re,
            ft,
            in_c: 2.0 * ELECTRON_CHARGE * ic,
            in_b: 2.0 * ELECTRON_CHARGE * ib,
            vn_rb: 4.0 * BOLTZMANN * device_k * rb,
            ccs,
        }),
    ))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(per_decade: u32) -> Vec<f64> {
        let steps = 2 * per_decade;
        (0..=steps)
            .map(|k| SWEEP_START_HZ * 10f64.powf(k as f64 / per_decade as f64))
            .collect()
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("letloop-characterize-{}-{name}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    // single pole
    // h21 = beta / (1 + j f beta / fT) with beta = 800 and fT = 300 GHz.
    // At 40 GHz, |h21| = 800 / sqrt(1 + (40 x 800 / 300)^2) = 7.4995,
    // so the extrapolation gives 40 GHz x 7.4995 = 299.98 GHz.
    #[test]
    fn single_pole_ft_against_hand_calculation() {
        let (beta, ft) = (800.0, 300e9);
        let frequency = sweep(20);
        let h21: Vec<f64> = frequency
            .iter()
            .map(|f| beta / (1.0 + (f * beta / ft).powi(2)).sqrt())
            .collect();
        let hand = 40e9 * 800.0 / (1.0 + (40.0 * 800.0 / 300.0_f64).powi(2)).sqrt();
        assert!((hand - 299.98e9).abs() < 0.01e9);
        let found = spot_ft(&frequency, &h21).unwrap().unwrap();
        assert!((found / hand - 1.0).abs() < 1e-6, "{found}");
    }

    // the spot frequency between two sweep points: |h21| = 100 GHz / f
    // at 35 and 50 GHz only
    #[test]
    fn spot_between_points() {
        let frequency = vec![35e9, 50e9];
        let h21 = vec![100.0 / 35.0, 2.0];
        assert!((spot_ft(&frequency, &h21).unwrap().unwrap() / 100e9 - 1.0).abs() < 1e-12);
    }

    #[test]
    fn slope_either_side_of_limits() {
        let frequency = vec![35e9, 50e9];
        for (slope, holds) in [(-0.79, false), (-0.81, true), (-1.19, true), (-1.21, false)] {
            let h21 = vec![3.0, 3.0 * (50.0f64 / 35.0).powf(slope)];
            assert_eq!(spot_ft(&frequency, &h21).unwrap().is_some(), holds, "slope {slope}");
        }
    }

    #[test]
    fn bad_sweeps_fail() {
        assert!(spot_ft(&[41e9, 50e9], &[2.0, 1.6]).is_err());
        assert!(spot_ft(&[30e9, 39e9], &[2.0, 1.6]).is_err());
        assert!(spot_ft(&[50e9, 30e9], &[2.0, 3.0]).is_err());
        assert!(spot_ft(&[30e9, 50e9], &[2.0, 0.0]).is_err());
        assert!(spot_ft(&[30e9, 50e9], &[2.0]).is_err());
    }

    #[test]
    fn grid_order_matches_deck_loops() {
        let grid = Grid {
            nx: vec![1, 3],
            ic_per_emitter: vec![1e-4, 2e-4],
            vce: vec![0.6, 1.4],
        };
        let points = grid.points();
        assert_eq!(points.len(), 8);
        assert_eq!(points[0], (1, 1e-4, 0.6));
        assert_eq!(points[1], (1, 2e-4, 0.6));
        assert_eq!(points[2], (1, 1e-4, 1.4));
        assert_eq!(points[4], (3, 1e-4 * 3.0, 0.6));
        assert_eq!(Grid::full().points().len(), 720);
    }

    #[test]
    fn deck_reads_like_a_kit_testbench() {
        let text = deck(Path::new("/kit/models"), "hbt_wcs", -40.0, &Grid::full());
        assert!(text.starts_with("* npn13G2 small-signal characterization, hbt_wcs at -40 C\n"));
        assert!(text.contains("\n.lib /kit/models/cornerHBT.lib hbt_wcs\n"));
        assert!(text.contains("\n.temp -40\n"));
        assert!(text.contains("npn13G2 Nx={nx}\n"));
        assert!(text.contains("\nset num_threads=1\n"));
        assert!(text.contains("foreach nx 1 2 3 4 5 6 7 8 9 10\n"));
        assert!(text.contains("foreach vce 0.3 0.45 0.6 0.8 1 1.2 1.4 1.6\n"));
        assert!(text.contains("foreach per_emitter 1e-4 2e-4 3e-4 5e-4 7e-4 1e-3 1.4e-3 2e-3 2.8e-3\n"));
        assert!(text.contains(&format!("repeat {BIAS_STEPS}\n")));
        assert!(text.contains("\n      wrdata status.dat device_nx target device_vce failed_ops solved\n      if solved\n"));
        assert!(text.contains(" @q.xq.qnpn13g2[cbcp] ") && text.contains(" @c.xq.csub[capacitance]\n"));
        assert!(text.ends_with("\nquit 0\n.endc\n\n.end\n"));
    }

    #[test]
    fn log_faults_need_a_failed_op() {
        let log = Path::new("run/ngspice.log");
        let point = |failed_ops, reason| Measured {
            temp_c: None,
            failed_ops,
            entry: Entry::Absent { nx: 1, ic: 1e-4, vce: 0.3, reason },
        };
        let fault = || Some("reported 'Error: RHS invalid'".to_string());
        let converged = || point(0, Absence::IcOffTarget);
        let retried = || point(3, Absence::IcOffTarget);
        let failed = || point(BIAS_STEPS, Absence::OpFails);

        assert!(accept_faults(log, None, &[converged()]).is_ok());
        assert!(accept_faults(log, fault(), &[converged(), retried()]).is_ok());
        assert!(accept_faults(log, fault(), &[converged(), failed()]).is_ok());

        let error = accept_faults(log, fault(), &[converged()]).unwrap_err().to_string();
        assert!(error.contains("run/ngspice.log") && error.contains("every op converged"), "{error}");
        let error = accept_faults(log, fault(), &[failed(), failed()]).unwrap_err().to_string();
        assert!(error.contains("op fails at every point"), "{error}");
    }

    #[test]
    fn run_names_keep_the_sign() {
        assert_eq!(run_name("hbt_wcs", -40.0), "hbt_wcs_m40c");
        assert_eq!(run_name("hbt_bcs", 125.0), "hbt_bcs_125c");
        assert_eq!(run_name("hbt_typ", 27.0), "hbt_typ_27c");
    }

    #[test]
    fn missing_kit_fails_and_names_the_path() {
        let error = models_dir(Path::new("/nonexistent/nokit")).unwrap_err().to_string();
        assert!(error.contains("/nonexistent/nokit"), "{error}");

        let root = scratch("nokit");
        let error = models_dir(&root).unwrap_err().to_string();
        assert!(
            error.contains("cornerHBT.lib") && error.contains(&root.display().to_string()),
            "{error}"
        );

        let models = root.join("ihp-sg13g2/libs.tech/ngspice/models");
        fs::create_dir_all(&models).unwrap();
        fs::write(models.join("cornerHBT.lib"), "").unwrap();
        let error = models_dir(&root).unwrap_err().to_string();
        assert!(error.contains("sg13g2_hbt_mod.lib"), "{error}");

        fs::write(models.join("sg13g2_hbt_mod.lib"), "").unwrap();
        assert!(models_dir(&root).is_ok());
        fs::remove_dir_all(root).unwrap();
    }

    #[test]
    fn appended_blocks_and_their_faults() {
        let dir = scratch("blocks");
        let path = dir.join("h21.dat");
        let vectors = [H21.to_string()];
        let header = " frequency        mag(vc#branch)  \n";

        let good = format!("{header} 1.0e9 5.0\n 2.0e9 2.5\n{header} 1.0e9 4.0\n");
        fs::write(&path, &good).unwrap();
        let read = blocks(&path, Some("frequency"), &vectors).unwrap();
        assert_eq!(read.len(), 2);
        assert_eq!(read[0].rows, vec![vec![1.0e9, 5.0], vec![2.0e9, 2.5]]);
        assert_eq!(read[1].line, 4);

        let faults = [
            String::new(),
            format!("{header} 1.0e9 5.0\n 2.0e9 2.5"),
            format!("{header} 1.0e9 5.0\n 2.0e9 2.5x\n"),
            format!("{header} 1.0e9 nan\n"),
            format!("{header} 1.0e9\n"),
            format!("{header}{header} 1.0e9 5.0\n"),
            header.to_string(),
            " 1.0e9 5.0\n".to_string(),
            " freq mag(vc#branch)\n 1.0e9 5.0\n".to_string(),
        ];
        for text in faults {
            fs::write(&path, &text).unwrap();
            let error = blocks(&path, Some("frequency"), &vectors)
                .err()
                .unwrap_or_else(|| panic!("{text}"));
            assert!(error.to_string().starts_with(&path.display().to_string()), "{error}");
        }
        fs::remove_dir_all(dir).unwrap();
    }
}
