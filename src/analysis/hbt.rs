// ---------------------------------------------------------------------------
// hbt.rs : npn13G2 small-signal operating point
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, HashMap};
use std::fmt::{self, Write as _};
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::analysis::characterize::{BETA_RUNAWAY, BIAS_STEPS, IC_TOLERANCE, SLOPE_HIGH, SLOPE_LOW, SPOT_HZ};

/// Small-signal parameters of one npn13G2 device at one operating point,
/// corner and temperature, in SI units. gm and rpi are intrinsic; rb and re
/// are the ohmic base and emitter resistances in series with them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HbtPoint {
    pub nx: u32,
    pub ic: f64,
    pub vce: f64,
    pub vbe: f64,
    pub ib: f64,
    pub gm: f64,
    pub rpi: f64,
    pub beta: f64,
    pub cpi: f64,
    pub cmu: f64,
    pub rb: f64,
    pub re: f64,
    pub ft: f64,
    /// Collector shot noise, 2 q Ic, in A^2/Hz.
    pub in_c: f64,
    /// Base shot noise, 2 q Ib, in A^2/Hz.
    pub in_b: f64,
    /// Thermal noise of rb, 4 k T rb, in V^2/Hz.
    pub vn_rb: f64,
    /// Collector-substrate capacitance, cbcp in series with the kit's Csub,
    /// the value above 1/(2 pi Rsub Csub) where Csub shunts Rsub.
    pub ccs: f64,
}

impl HbtPoint {
    /// Dynamic emitter resistance, re1 and re2 of the gain-block article.
    pub fn r_e_dynamic(&self) -> f64 {
        1.0 / self.gm
    }

    /// Repeated devices in parallel, as one transistor.
    pub fn in_parallel(&self, count: u32) -> HbtPoint {
        let n = count as f64;
        HbtPoint {
            ic: self.ic * n,
            ib: self.ib * n,
            gm: self.gm * n,
            rpi: self.rpi / n,
            cpi: self.cpi * n,
            cmu: self.cmu * n,
            rb: self.rb / n,
            re: self.re / n,
            in_c: self.in_c * n,
            in_b: self.in_b * n,
            vn_rb: self.vn_rb / n,
            ccs: self.ccs * n,
            ..*self
        }
    }
}

/// Bounds of the characterised grid of one Nx: collector current per
/// device, in A, and Vce. The grid can hold absent points inside these
/// bounds, so a lookup within them can still fail.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HbtLimits {
    pub ic_min: f64,
    pub ic_max: f64,
    pub vce_min: f64,
    pub vce_max: f64,
}

/// Operating points of one corner and temperature. A point outside the
/// characterised Nx, current or Vce range, or next to a point the kit's
/// model does not reach, is an error, never an extrapolation.
pub trait HbtModel {
    fn point(&self, nx: u32, ic: f64, vce: f64) -> Result<HbtPoint>;

    /// Outer bounds of the grid for Nx. They span its absent points too, so
    /// they keep the trial points of a solve on the grid but do not promise
    /// a lookup.
    fn limits(&self, nx: u32) -> Result<HbtLimits>;

    fn vbe_for(&self, nx: u32, ic: f64, vce: f64) -> Result<f64> {
        Ok(self.point(nx, ic, vce)?.vbe)
    }
}

// ---------------------------------------------------------------------------
// Absent points
// ---------------------------------------------------------------------------

/// Why the kit's model gives no point at a grid position.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Absence {
    /// ngspice's op does not converge
    OpFails,
    /// the bias steps leave Ic more than IC_TOLERANCE from its target
    IcOffTarget,
    /// Ic/Ib above BETA_RUNAWAY times gm rpi, from avalanche
    BetaRunaway,
    /// |h21| too far from -20 dB per decade at SPOT_HZ for the fT extrapolation
    H21Slope,
}

impl Absence {
    pub const ALL: [Absence; 4] = [Absence::OpFails, Absence::IcOffTarget, Absence::BetaRunaway, Absence::H21Slope];

    /// Word of the state column.
    pub fn name(self) -> &'static str {
        match self {
            Absence::OpFails => "op_fails",
            Absence::IcOffTarget => "ic_off_target",
            Absence::BetaRunaway => "beta_runaway",
            Absence::H21Slope => "h21_slope",
        }
    }

    fn criterion(self) -> String {
        match self {
            Absence::OpFails => "ngspice's op does not converge".to_string(),
            Absence::IcOffTarget => format!(
                "{BIAS_STEPS} bias steps leave Ic more than {} % from ic_a",
                100.0 * IC_TOLERANCE
            ),
            Absence::BetaRunaway => format!("Ic/Ib exceeds {BETA_RUNAWAY} times gm rpi, from avalanche"),
            Absence::H21Slope => format!(
                "|h21| at {} GHz falls by less than {} or more than {} dB per decade",
                SPOT_HZ / 1e9,
                -20.0 * SLOPE_HIGH,
                -20.0 * SLOPE_LOW
            ),
        }
    }

    fn from_name(name: &str) -> Option<Absence> {
        Absence::ALL.into_iter().find(|reason| reason.name() == name)
    }
}

impl fmt::Display for Absence {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// One grid position of the table: the model's point there, or the reason
/// it gives none.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Entry {
    Reached(HbtPoint),
    Absent { nx: u32, ic: f64, vce: f64, reason: Absence },
}

impl Entry {
    /// Nx, collector current of the whole device and Vce.
    pub fn position(&self) -> (u32, f64, f64) {
        match *self {
            Entry::Reached(point) => (point.nx, point.ic, point.vce),
            Entry::Absent { nx, ic, vce, .. } => (nx, ic, vce),
        }
    }

    pub fn point(&self) -> Option<&HbtPoint> {
        match self {
            Entry::Reached(point) => Some(point),
            Entry::Absent { .. } => None,
        }
    }

    pub fn absence(&self) -> Option<Absence> {
        match *self {
            Entry::Reached(_) => None,
            Entry::Absent { reason, .. } => Some(reason),
        }
    }
}

// ---------------------------------------------------------------------------
// Table columns
// ---------------------------------------------------------------------------

const KEYS: [&str; 5] = ["hbt", "temp_c", "nx", "ic_a", "vce_v"];
const STATE: &str = "state";
const REACHED: &str = "reached";
const ABSENT: &str = "absent";

struct Column {
    name: &'static str,
    logarithmic: bool,
}

// Fields that scale with the current are blended in log(value), so gm, ib
// and the shot noise follow the current exactly along the ic axis and
// beta stays equal to gm rpi.
#[rustfmt::skip]
const COLUMNS: [Column; 14] = [
    Column { name: "vbe_v",       logarithmic: false },
    Column { name: "ib_a",        logarithmic: true  },
    Column { name: "gm_s",        logarithmic: true  },
    Column { name: "rpi_ohm",     logarithmic: true  },
    Column { name: "beta",        logarithmic: true  },
    Column { name: "cpi_f",       logarithmic: false },
    Column { name: "cmu_f",       logarithmic: false },
    Column { name: "rb_ohm",      logarithmic: false },
    Column { name: "re_ohm",      logarithmic: false },
    Column { name: "ft_hz",       logarithmic: false },
    Column { name: "in_c_a2_hz",  logarithmic: true  },
    Column { name: "in_b_a2_hz",  logarithmic: true  },
    Column { name: "vn_rb_v2_hz", logarithmic: false },
    Column { name: "ccs_f",       logarithmic: false },
];

fn values(point: &HbtPoint) -> [f64; 14] {
    [
        point.vbe,
        point.ib,
        point.gm,
        point.rpi,
        point.beta,
        point.cpi,
        point.cmu,
        point.rb,
        point.re,
        point.ft,
        point.in_c,
        point.in_b,
        point.vn_rb,
        point.ccs,
    ]
}

fn from_values(nx: u32, ic: f64, vce: f64, v: [f64; 14]) -> HbtPoint {
    HbtPoint {
        nx,
        ic,
        vce,
        vbe: v[0],
        ib: v[1],
        gm: v[2],
        rpi: v[3],
        beta: v[4],
        cpi: v[5],
        cmu: v[6],
        rb: v[7],
        re: v[8],
        ft: v[9],
        in_c: v[10],
        in_b: v[11],
        vn_rb: v[12],
        ccs: v[13],
    }
}

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

/// One row of the table: a grid position at one HBT corner section and
/// temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct TableRow {
    pub hbt: String,
    pub temp_c: f64,
    pub entry: Entry,
}

// six significant digits
fn sig6(value: f64) -> String {
    format!("{value:.5e}")
}

// six significant digits in the shortest plain form, for messages
fn short(value: f64) -> String {
    sig6(value)
        .parse::<f64>()
        .map_or_else(|_| value.to_string(), |rounded| rounded.to_string())
}

pub fn write_table(rows: &[TableRow]) -> String {
    let rule = "# ".to_string() + &"-".repeat(75);
    let mut out = String::new();
    let _ = writeln!(out, "{rule}");
    let _ = writeln!(out, "# npn13g2.csv : npn13G2 small-signal table at the HBT corners");
    let _ = writeln!(out, "{rule}");
    let _ = writeln!(
        out,
        "# Written by letloop characterize from the kit's models under PDK_ROOT. Do not edit."
    );
    let _ = writeln!(
        out,
        "# ic_a is the collector current of the whole device (all Nx emitters)."
    );
    let _ = writeln!(
        out,
        "# ft_hz is 40 GHz times |h21| at 40 GHz, as in the kit's process specification."
    );
    let _ = writeln!(
        out,
        "# ccs_f is the collector-substrate capacitance, cbcp in series with Csub of the kit's"
    );
    let _ = writeln!(
        out,
        "# subcircuit. Rsub, across Csub, is left out, which holds well above 1/(2 pi Rsub Csub)."
    );
    let _ = writeln!(
        out,
        "# state reads {REACHED}, or names why the kit's model gives no point there, and then"
    );
    let _ = writeln!(out, "# every measured column reads {ABSENT}.");
    for reason in Absence::ALL {
        let _ = writeln!(out, "#   {:<15}{}", reason.name(), reason.criterion());
    }

    let names: Vec<&str> = KEYS
        .iter()
        .copied()
        .chain(COLUMNS.iter().map(|c| c.name))
        .chain([STATE])
        .collect();
    let _ = writeln!(out, "{}", names.join(","));

    for row in rows {
        let (nx, ic, vce) = row.entry.position();
        let mut fields = vec![
            row.hbt.clone(),
            format!("{}", row.temp_c),
            nx.to_string(),
            sig6(ic),
            sig6(vce),
        ];
        match &row.entry {
            Entry::Reached(point) => {
                fields.extend(values(point).iter().map(|&value| sig6(value)));
                fields.push(REACHED.to_string());
            }
            Entry::Absent { reason, .. } => {
                fields.extend(COLUMNS.iter().map(|_| ABSENT.to_string()));
                fields.push(reason.name().to_string());
            }
        }
        let _ = writeln!(out, "{}", fields.join(","));
    }
    out
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

/// Tolerance on a lookup at a grid line, relative, for currents such as
/// 2.8 mA times 3 that do not round-trip through six digits exactly.
const EDGE: f64 = 1e-9;

/// The committed table, grouped by HBT corner section and temperature.
#[derive(Debug, Clone)]
pub struct HbtTable {
    pub path: PathBuf,
    pub corners: Vec<CornerTable>,
}

/// Points of one HBT corner section and temperature, one grid per Nx.
#[derive(Debug, Clone)]
pub struct CornerTable {
    pub path: PathBuf,
    pub hbt: String,
    pub temp_c: f64,
    devices: BTreeMap<u32, Grid>,
}

// Currents ascend, Vce ascends, entries[current][vce].
#[derive(Debug, Clone)]
struct Grid {
    ic: Vec<f64>,
    vce: Vec<f64>,
    entries: Vec<Vec<Entry>>,
}

struct Record {
    line: usize,
    hbt: String,
    temp_c: f64,
    entry: Entry,
}

impl HbtTable {
    pub fn read(path: &Path) -> Result<HbtTable> {
        let text = fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))?;
        HbtTable::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<HbtTable> {
        let name = path.display();
        let records = records(path, text)?;

        // duplicates
        let mut seen: HashMap<(String, u64, u32, u64, u64), usize> = HashMap::new();
        for record in &records {
            let (nx, ic, vce) = record.entry.position();
            let key = (
                record.hbt.clone(),
                record.temp_c.to_bits(),
                nx,
                ic.to_bits(),
                vce.to_bits(),
            );
            if let Some(first) = seen.insert(key, record.line) {
                bail!(
                    "{name}: line {} repeats the point of line {first} ({} at {} C, Nx={nx}, ic {ic} A, Vce {vce} V)",
                    record.line,
                    record.hbt,
                    record.temp_c
                );
            }
        }

        // group
        let mut corners: Vec<CornerTable> = Vec::new();
        let mut members: Vec<BTreeMap<u32, Vec<&Record>>> = Vec::new();
        for record in &records {
            let index = match corners
                .iter()
                .position(|c| c.hbt == record.hbt && c.temp_c == record.temp_c)
            {
                Some(index) => index,
                None => {
                    corners.push(CornerTable {
                        path: path.to_path_buf(),
                        hbt: record.hbt.clone(),
                        temp_c: record.temp_c,
                        devices: BTreeMap::new(),
                    });
                    members.push(BTreeMap::new());
                    corners.len() - 1
                }
            };
            members[index].entry(record.entry.position().0).or_default().push(record);
        }

        for (corner, devices) in corners.iter_mut().zip(members) {
            for (nx, group) in devices {
                let grid = grid(path, &corner.hbt, corner.temp_c, nx, &group)?;
                corner.devices.insert(nx, grid);
            }
        }
        Ok(HbtTable {
            path: path.to_path_buf(),
            corners,
        })
    }

    pub fn corner(&self, hbt: &str, temp_c: f64) -> Result<&CornerTable> {
        self.corners
            .iter()
            .find(|c| c.hbt == hbt && (c.temp_c - temp_c).abs() < 1e-6)
            .ok_or_else(|| {
                let known: Vec<String> = self
                    .corners
                    .iter()
                    .map(|c| format!("{} at {} C", c.hbt, c.temp_c))
                    .collect();
                anyhow!(
                    "{}: no points for {hbt} at {temp_c} C (the table holds {})",
                    self.path.display(),
                    known.join(", ")
                )
            })
    }
}

fn records(path: &Path, text: &str) -> Result<Vec<Record>> {
    let name = path.display();
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line.trim()))
        .filter(|(_, line)| !line.is_empty() && !line.starts_with('#'));

    let (header_line, header) = lines.next().ok_or_else(|| anyhow!("{name}: no header row"))?;
    let names: Vec<&str> = header.split(',').map(str::trim).collect();
    let mut column = HashMap::new();
    for (index, field) in names.iter().enumerate() {
        if column.insert(*field, index).is_some() {
            bail!("{name}: line {header_line}: column {field} appears twice");
        }
    }
    let position = |wanted: &str| {
        column
            .get(wanted)
            .copied()
            .ok_or_else(|| anyhow!("{name}: line {header_line}: no column {wanted} in the header"))
    };
    let keys: Vec<usize> = KEYS.map(position).into_iter().collect::<Result<_>>()?;
    let measured: Vec<usize> = COLUMNS.iter().map(|c| position(c.name)).collect::<Result<_>>()?;
    let state = position(STATE)?;
    let known: Vec<&str> = std::iter::once(REACHED)
        .chain(Absence::ALL.iter().map(|reason| reason.name()))
        .collect();

    let mut records = Vec::new();
    for (line, text) in lines {
        let fields: Vec<&str> = text.split(',').map(str::trim).collect();
        if fields.len() != names.len() {
            bail!(
                "{name}: line {line} has {} fields, the header names {}",
                fields.len(),
                names.len()
            );
        }

        let number = |index: usize| -> Result<f64> {
            let field = fields[index];
            let value: f64 = field.parse().map_err(|_| {
                anyhow!(
                    "{name}: line {line}, column {}: '{field}' is not a number",
                    names[index]
                )
            })?;
            if !value.is_finite() {
                bail!("{name}: line {line}, column {}: {value} is not finite", names[index]);
            }
            Ok(value)
        };

        let hbt = fields[keys[0]].to_string();
        if hbt.is_empty() {
            bail!("{name}: line {line}: empty hbt corner");
        }
        let temp_c = number(keys[1])?;
        let nx_text = fields[keys[2]];
        let nx: u32 = nx_text
            .parse()
            .map_err(|_| anyhow!("{name}: line {line}, column nx: '{nx_text}' is not a whole number"))?;
        if nx == 0 {
            bail!("{name}: line {line}, column nx: Nx is 0");
        }
        let ic = number(keys[3])?;
        let vce = number(keys[4])?;
        if ic <= 0.0 {
            bail!("{name}: line {line}, column ic_a: {ic} is not a positive current");
        }

        // state
        let state_text = fields[state];
        let reason = match state_text {
            REACHED => None,
            "" => bail!(
                "{name}: line {line}, column {STATE}: empty, it must read one of {}",
                known.join(", ")
            ),
            other => Some(Absence::from_name(other).ok_or_else(|| {
                anyhow!(
                    "{name}: line {line}, column {STATE}: '{other}' is none of {}",
                    known.join(", ")
                )
            })?),
        };

        let entry = match reason {
            Some(reason) => {
                if let Some(&index) = measured.iter().find(|&&index| fields[index] != ABSENT) {
                    bail!(
                        "{name}: line {line}, column {}: '{}' in a row whose state is {reason}, every measured column must read {ABSENT}",
                        names[index],
                        fields[index]
                    );
                }
                Entry::Absent { nx, ic, vce, reason }
            }
            None => {
                if let Some(&index) = measured.iter().find(|&&index| fields[index] == ABSENT) {
                    bail!(
                        "{name}: line {line}, column {}: {ABSENT} in a row whose state is {REACHED}",
                        names[index]
                    );
                }
                let mut v = [0.0; 14];
                for (slot, (&index, spec)) in measured.iter().zip(&COLUMNS).enumerate() {
                    v[slot] = number(index)?;
                    if spec.logarithmic && v[slot] <= 0.0 {
                        bail!(
                            "{name}: line {line}, column {}: {} must be positive",
                            spec.name,
                            v[slot]
                        );
                    }
                }
                Entry::Reached(from_values(nx, ic, vce, v))
            }
        };
        records.push(Record {
            line,
            hbt,
            temp_c,
            entry,
        });
    }

    if records.is_empty() {
        bail!("{name}: no rows under the header");
    }
    Ok(records)
}

fn grid(path: &Path, hbt: &str, temp_c: f64, nx: u32, group: &[&Record]) -> Result<Grid> {
    let mut ic: Vec<f64> = group.iter().map(|r| r.entry.position().1).collect();
    let mut vce: Vec<f64> = group.iter().map(|r| r.entry.position().2).collect();
    for axis in [&mut ic, &mut vce] {
        axis.sort_by(f64::total_cmp);
        axis.dedup();
    }
    let place = format!("{}: {hbt} at {temp_c} C, Nx={nx}", path.display());
    if ic.len() < 2 || vce.len() < 2 {
        bail!(
            "{place}: {} currents and {} Vce values, interpolation needs two of each",
            ic.len(),
            vce.len()
        );
    }

    let mut slots = vec![vec![None; vce.len()]; ic.len()];
    for record in group {
        let (_, current, voltage) = record.entry.position();
        let i = ic.partition_point(|&x| x < current);
        let j = vce.partition_point(|&x| x < voltage);
        slots[i][j] = Some(record.entry);
    }
    let mut entries = Vec::with_capacity(ic.len());
    for (i, row) in slots.into_iter().enumerate() {
        let mut filled = Vec::with_capacity(vce.len());
        for (j, entry) in row.into_iter().enumerate() {
            filled.push(entry.ok_or_else(|| {
                anyhow!(
                    "{place}: no point at ic {} A and Vce {} V, the grid has a hole",
                    ic[i],
                    vce[j]
                )
            })?);
        }
        entries.push(filled);
    }
    Ok(Grid { ic, vce, entries })
}

// ---------------------------------------------------------------------------
// Lookup
// ---------------------------------------------------------------------------

// Segment holding value and the weight of its upper end. Outside the axis
// (beyond the edge tolerance) is None.
fn bracket(axis: &[f64], value: f64, logarithmic: bool) -> Option<(usize, f64)> {
    let (low, high) = (axis[0], axis[axis.len() - 1]);
    if !(value >= low * (1.0 - EDGE) && value <= high * (1.0 + EDGE)) {
        return None;
    }
    // A value within the tolerance of a grid line is taken on it, so an
    // absent point across that line gets no weight from rounding.
    let value = axis
        .iter()
        .copied()
        .find(|&x| (value - x).abs() <= EDGE * x.abs())
        .unwrap_or(value.clamp(low, high));
    let index = axis.partition_point(|&x| x <= value).clamp(1, axis.len() - 1) - 1;
    let (a, b) = (axis[index], axis[index + 1]);
    let weight = if logarithmic {
        (value / a).ln() / (b / a).ln()
    } else {
        (value - a) / (b - a)
    };
    Some((index, weight))
}

impl CornerTable {
    pub fn nx_values(&self) -> Vec<u32> {
        self.devices.keys().copied().collect()
    }

    /// Every grid position of every Nx, reached or absent.
    pub fn entries(&self) -> impl Iterator<Item = &Entry> {
        self.devices.values().flat_map(|grid| grid.entries.iter().flatten())
    }

    fn place(&self, nx: u32) -> String {
        format!(
            "{}: npn13G2 Nx={nx}, {} at {} C",
            self.path.display(),
            self.hbt,
            self.temp_c
        )
    }
}

impl HbtModel for CornerTable {
    fn limits(&self, nx: u32) -> Result<HbtLimits> {
        let grid = self.devices.get(&nx).ok_or_else(|| {
            anyhow!("{}: Nx={nx} is not in the table for {} at {} C", self.path.display(), self.hbt, self.temp_c)
        })?;
        Ok(HbtLimits {
            ic_min: grid.ic[0],
            ic_max: grid.ic[grid.ic.len() - 1],
            vce_min: grid.vce[0],
            vce_max: grid.vce[grid.vce.len() - 1],
        })
    }

    fn point(&self, nx: u32, ic: f64, vce: f64) -> Result<HbtPoint> {
        let grid = self.devices.get(&nx).ok_or_else(|| {
            let known: Vec<String> = self.devices.keys().map(u32::to_string).collect();
            anyhow!(
                "{}: Nx={nx} is not in the table for {} at {} C (Nx {})",
                self.path.display(),
                self.hbt,
                self.temp_c,
                known.join(", ")
            )
        })?;

        let per_emitter = |current: f64| current / nx as f64;
        let (i, wi) = bracket(&grid.ic, ic, true).ok_or_else(|| {
            anyhow!(
                "{}: ic {} mA per emitter is outside the table's {} to {} mA per emitter",
                self.place(nx),
                short(per_emitter(ic) * 1e3),
                short(per_emitter(grid.ic[0]) * 1e3),
                short(per_emitter(grid.ic[grid.ic.len() - 1]) * 1e3)
            )
        })?;
        let (j, wj) = bracket(&grid.vce, vce, false).ok_or_else(|| {
            anyhow!(
                "{}: Vce {} V is outside the table's {} to {} V",
                self.place(nx),
                short(vce),
                short(grid.vce[0]),
                short(grid.vce[grid.vce.len() - 1])
            )
        })?;

        // A corner of zero weight is not needed, so a lookup on a grid line
        // next to an absent point still holds.
        let cell = [
            (&grid.entries[i][j], (1.0 - wi) * (1.0 - wj)),
            (&grid.entries[i + 1][j], wi * (1.0 - wj)),
            (&grid.entries[i][j + 1], (1.0 - wi) * wj),
            (&grid.entries[i + 1][j + 1], wi * wj),
        ];
        let mut corners = Vec::with_capacity(cell.len());
        for (entry, weight) in cell {
            if weight == 0.0 {
                continue;
            }
            match entry {
                Entry::Reached(point) => corners.push((values(point), weight)),
                Entry::Absent { ic: absent_ic, vce: absent_vce, reason, .. } => bail!(
                    "{}: ic {} mA per emitter at Vce {} V needs the point at {} mA per emitter and Vce {} V, which the kit's model does not reach ({reason})",
                    self.place(nx),
                    short(per_emitter(ic) * 1e3),
                    short(vce),
                    short(per_emitter(*absent_ic) * 1e3),
                    short(*absent_vce)
                ),
            }
        }

        let mut blended = [0.0; 14];
        for (slot, spec) in COLUMNS.iter().enumerate() {
            blended[slot] = if spec.logarithmic {
                corners.iter().map(|(v, w)| w * v[slot].ln()).sum::<f64>().exp()
            } else {
                corners.iter().map(|(v, w)| w * v[slot]).sum()
            };
        }
        Ok(from_values(nx, ic, vce, blended))
    }
}
