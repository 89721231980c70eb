// ---------------------------------------------------------------------------
// startup.rs : supply ramp bench figures
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Result};

use crate::measure::data::Table;

pub const DATA: &str = "startup.dat";
pub const OPERATING_POINT: &str = "startup_op.dat";

// The deck runs 20 us plus the charging time of the blocks, so a shorter
// run means that ngspice gave up part of the way.
const SHORTEST_RUN_S: f64 = 20e-6;

const LOBE_FLOOR_V: f64 = 1e-3;
const SETTLE_BAND_V: f64 = 20e-3;

// ---------------------------------------------------------------------------
// Devices
// ---------------------------------------------------------------------------

pub struct Hbt {
    pub name: &'static str,
    pub collector: &'static str,
    pub base: &'static str,
    pub emitter: &'static str,
    pub nx: u32,
}

impl Hbt {
    /// Column of the operating point that holds the Vbe of a replica of
    /// this size carrying 1 mA.
    pub fn threshold(&self) -> String {
        format!("v(br{})", self.nx)
    }
}

// The three Q2 share all their nets, so one row stands for each of them.
// Every instance carries its own third of the current, so its replica is
// the single Nx = 10 device.
#[rustfmt::skip]
pub const HBTS: [Hbt; 4] = [
    Hbt { name: "Q1",  collector: "v(xdut.c1)",   base: "v(xdut.b1)",   emitter: "v(xdut.e1)", nx: 10 },
    Hbt { name: "Q2",  collector: "v(out)",       base: "v(xdut.e1)",   emitter: "v(xdut.e2)", nx: 10 },
    Hbt { name: "Qd1", collector: "v(xdut.bias)", base: "v(xdut.bias)", emitter: "v(xdut.d1)", nx: 1  },
    Hbt { name: "Qd2", collector: "v(xdut.d1)",   base: "v(xdut.d1)",   emitter: "v(xdut.d2)", nx: 2  },
];

// ---------------------------------------------------------------------------
// Inputs
// ---------------------------------------------------------------------------

fn single(table: &Table, name: &str) -> Result<f64> {
    let values = table.real(name)?;
    if values.len() != 1 {
        bail!(
            "{}: {} rows, an operating point has one",
            table.path.display(),
            values.len()
        );
    }
    Ok(values[0])
}

/// Output level and replica thresholds of the operating point, in the
/// order of `HBTS`.
pub struct OperatingPoint {
    pub out: f64,
    pub thresholds: [f64; HBTS.len()],
}

impl OperatingPoint {
    pub fn new(table: &Table) -> Result<OperatingPoint> {
        let mut thresholds = [0.0; HBTS.len()];
        for (threshold, hbt) in thresholds.iter_mut().zip(&HBTS) {
            *threshold = single(table, &hbt.threshold())?;
        }
        Ok(OperatingPoint {
            out: single(table, "v(out)")?,
            thresholds,
        })
    }
}

fn time(run: &Table) -> Result<Vec<f64>> {
    let name = run.path.display();
    let time = run.real("time")?;
    if time.len() < 2 {
        bail!("{name}: {} time points, a transient has more", time.len());
    }
    if time[0] != 0.0 {
        bail!("{name}: transient starts at {} s, not at 0", time[0]);
    }
    if let Some(pair) = time.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("{name}: time does not rise at {} s", pair[1]);
    }

    let end = time[time.len() - 1];
    if end < SHORTEST_RUN_S {
        bail!("{name}: transient ends at {end} s, before the {SHORTEST_RUN_S} s that every run covers");
    }
    Ok(time)
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// Largest Vce of any HBT at the samples where its Vbe exceeds the Vbe of
/// its replica, with the name of that HBT.
pub fn vce_on_max(op: &OperatingPoint, run: &Table) -> Result<(f64, &'static str)> {
    let mut worst: Option<(f64, &'static str)> = None;
    for (hbt, &threshold) in HBTS.iter().zip(&op.thresholds) {
        let collector = run.real(hbt.collector)?;
        let base = run.real(hbt.base)?;
        let emitter = run.real(hbt.emitter)?;

        for index in 0..emitter.len() {
            if base[index] - emitter[index] <= threshold {
                continue;
            }
            let vce = collector[index] - emitter[index];
            if worst.map_or(true, |(largest, _)| vce > largest) {
                worst = Some((vce, hbt.name));
            }
        }
    }

    match worst {
        Some(found) => Ok(found),
        None => bail!(
            "{}: no HBT exceeds the Vbe of its 1 mA replica at any sample, so none conducts",
            run.path.display()
        ),
    }
}

/// Largest ratio of the peak of a lobe of the deviation from the final
/// value to the peak of the lobe before it, 0 with a single lobe.
pub fn ring_ratio(out: &[f64]) -> f64 {
    let last = out[out.len() - 1];

    // A lobe ends only when the deviation passes the floor on the other
    // side, so noise around the final value does not split it.
    let mut peaks = Vec::new();
    let mut sign = 0.0;
    let mut peak: f64 = 0.0;
    for value in out {
        let deviation = value - last;
        if sign == 0.0 {
            if deviation.abs() > LOBE_FLOOR_V {
                sign = deviation.signum();
            }
        } else if deviation * sign < -LOBE_FLOOR_V {
            peaks.push(peak);
            peak = 0.0;
            sign = -sign;
        }
        peak = peak.max(deviation.abs());
    }
    peaks.push(peak);

    peaks.retain(|peak| *peak >= LOBE_FLOOR_V);
    peaks
        .windows(2)
        .map(|pair| pair[1] / pair[0])
        .fold(0.0, f64::max)
}

/// Time after which `out` stays within the band around `level` up to the
/// end, found on a straight line between the samples either side of the
/// last exit. None when the last sample is outside the band.
pub fn settle_time(time: &[f64], out: &[f64], level: f64) -> Option<f64> {
    let outside = |index: usize| (out[index] - level).abs() > SETTLE_BAND_V;
    let last = out.len() - 1;
    if outside(last) {
        return None;
    }

    let Some(exit) = (0..last).rev().find(|&index| outside(index)) else {
        return Some(time[0]);
    };
    let before = out[exit] - level;
    let after = out[exit + 1] - level;
    let edge = SETTLE_BAND_V.copysign(before);
    let fraction = (before - edge) / (before - after);
    Some(time[exit] + fraction * (time[exit + 1] - time[exit]))
}

pub fn figures(op: &OperatingPoint, run: &Table) -> Result<Vec<(String, f64)>> {
    let level = op.out;
    let time = time(run)?;
    let out = run.real("v(out)")?;
    let (vce_on_max_v, _) = vce_on_max(op, run)?;

    let end = out[out.len() - 1];
    let mut figures = vec![
        ("vce_on_max_v".to_string(), vce_on_max_v),
        ("ring_ratio".to_string(), ring_ratio(&out)),
        ("out_error_mv".to_string(), 1e3 * (end - level).abs()),
    ];

    match settle_time(&time, &out, level) {
        Some(settle) => figures.push(("settle_us".to_string(), 1e6 * settle)),
        None => eprintln!(
            "{}: v(out) ends {:.1} mV from the operating point, outside the {:.0} mV band, so no settle_us",
            run.path.display(),
            1e3 * (end - level),
            1e3 * SETTLE_BAND_V
        ),
    }
    Ok(figures)
}

pub fn measure(dir: &Path) -> Result<Vec<(String, f64)>> {
    let op = OperatingPoint::new(&Table::read(&dir.join(OPERATING_POINT))?)?;
    let run = Table::read(&dir.join(DATA))?;
    figures(&op, &run)
}
