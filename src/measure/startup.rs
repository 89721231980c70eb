// ---------------------------------------------------------------------------
// startup.rs : supply ramp bench figures
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Result};

use crate::measure::dc::{Hbt, Role, HBTS};
use crate::spice::data::Table;

pub const DATA: &str = "startup.dat";
pub const OPERATING_POINT: &str = "startup_op.dat";

const LOBE_FLOOR_V: f64 = 1e-3;
const SETTLE_BAND_V: f64 = 20e-3;

// Column of the operating point that holds the Vbe of a replica of the
// HBT's own size carrying 1 mA.
fn replica_column(hbt: &Hbt) -> String {
    format!("v(br{})", hbt.nx)
}

// ---------------------------------------------------------------------------
// Inputs
// ---------------------------------------------------------------------------

/// Output level and replica thresholds of the operating point, in the
/// order of `HBTS`, with the stop time and largest step of the transient
/// that the deck asked for. `rest_vbe` is each HBT's own Vbe at rest and
/// `fraction_step` the Vbe change for 5 percent of a current (Vt ln 0.05).
pub struct OperatingPoint {
    pub out: f64,
    pub thresholds: [f64; HBTS.len()],
    pub rest_vbe: [f64; HBTS.len()],
    pub fraction_step: f64,
    pub stop: f64,
    pub step: f64,
}

impl OperatingPoint {
    pub fn new(table: &Table) -> Result<OperatingPoint> {
        let mut thresholds = [0.0; HBTS.len()];
        for (threshold, hbt) in thresholds.iter_mut().zip(&HBTS) {
            *threshold = table.single(&replica_column(hbt))?;
        }
        let mut rest_vbe = [0.0; HBTS.len()];
        for (vbe, hbt) in rest_vbe.iter_mut().zip(&HBTS) {
            *vbe = table.single(hbt.base)? - table.single(hbt.emitter)?;
        }
        let fraction_step = table.single("v(dlo)")? - table.single("v(dhi)")?;
        if !(-0.2..-0.02).contains(&fraction_step) {
            bail!(
                "{}: the 5 uA diode sits {:.1} mV from the 100 uA one, not about Vt ln 20 below it",
                table.path.display(),
                1e3 * fraction_step
            );
        }
        let stop = table.single("stop")?;
        let step = table.single("most")?;
        if !(stop > 0.0 && step > 0.0 && step < stop) {
            bail!("{}: stop time {stop} s and step {step} s do not make a transient", table.path.display());
        }
        Ok(OperatingPoint {
            out: table.single("v(out)")?,
            thresholds,
            rest_vbe,
            fraction_step,
            stop,
            step,
        })
    }
}

fn time(op: &OperatingPoint, run: &Table) -> Result<Vec<f64>> {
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

    // ngspice lands on the stop time, so a record that ends more than one
    // step short of it was cut off
    let end = time[time.len() - 1];
    if end < op.stop - op.step {
        bail!("{name}: transient ends at {end} s, more than one {} s step before its stop time of {} s", op.step, op.stop);
    }
    Ok(time)
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// Largest Vce of the given HBTs at the samples where each one's Vbe
/// exceeds its own threshold, with the name of that HBT.
fn worst_vce<'a>(
    run: &Table,
    judged: impl Iterator<Item = (&'a Hbt, f64)>,
) -> Result<Option<(f64, &'static str)>> {
    let mut worst: Option<(f64, &'static str)> = None;
    for (hbt, threshold) in judged {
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
    Ok(worst)
}

/// Largest Vce of any HBT at the samples where its Vbe exceeds the Vbe of
/// its replica, with the name of that HBT.
pub fn vce_on_max(op: &OperatingPoint, run: &Table) -> Result<(f64, &'static str)> {
    let judged = HBTS.iter().zip(op.thresholds.iter().copied());
    match worst_vce(run, judged)? {
        Some(found) => Ok(found),
        None => bail!(
            "{}: no HBT exceeds the Vbe of its 1 mA replica at any sample, so none conducts",
            run.path.display()
        ),
    }
}

/// Largest Vce of any servo or clamp HBT at the samples where it carries
/// more than 5 percent of its rest current, with the name of that HBT. An
/// HBT that carries nothing at rest counts wherever it conducts at all.
pub fn servo_vce_on_max(op: &OperatingPoint, run: &Table) -> Result<(f64, &'static str)> {
    let judged = HBTS
        .iter()
        .zip(&op.rest_vbe)
        .filter(|(hbt, _)| hbt.role != Role::Core)
        .map(|(hbt, &rest)| (hbt, rest + op.fraction_step));
    match worst_vce(run, judged)? {
        Some(found) => Ok(found),
        None => bail!("{}: no servo or clamp HBT conducts at any sample", run.path.display()),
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
    let time = time(op, run)?;
    let out = run.real("v(out)")?;
    let (vce_on_max_v, _) = vce_on_max(op, run)?;
    let (servo_vce_on_max_v, _) = servo_vce_on_max(op, run)?;

    let end = out[out.len() - 1];
    let mut figures = vec![
        ("vce_on_max_v".to_string(), vce_on_max_v),
        ("ring_ratio".to_string(), ring_ratio(&out)),
        ("out_error_mv".to_string(), 1e3 * (end - level).abs()),
        ("servo_vce_on_max_v".to_string(), servo_vce_on_max_v),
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

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::f64::consts::PI;

    const LEVEL: f64 = 0.85;
    const BR1: f64 = 0.872;
    const BR10: f64 = 0.789;
    const DHI: f64 = 0.79;
    const STEP_5: f64 = -0.077;

    const STOP: f64 = 30e-6;
    const STEP: f64 = STOP / 4000.0;

    fn rest(vector: &str) -> f64 {
        crate::measure::dc::REST
            .iter().find(|(name, _)| *name == vector).map_or(0.0, |(_, value)| *value)
    }

    fn table(name: &str, header: &[&str], rows: Vec<Vec<f64>>) -> Table {
        Table {
            path: Path::new("case").join(name),
            names: header.iter().map(|name| name.to_string()).collect(),
            rows,
        }
    }

    fn op_header() -> Vec<&'static str> {
        let mut header = vec!["v(br1)", "v(br4)", "v(br10)", "v(dhi)", "v(dlo)", "stop", "most"];
        header.extend(crate::measure::dc::hbt_vectors());
        header
    }

    fn op_row(stop: f64, step: f64) -> Vec<f64> {
        let mut row = vec![BR1, 0.85, BR10, DHI, DHI + STEP_5, stop, step];
        for vector in crate::measure::dc::hbt_vectors() {
            row.push(match vector {
                "v(out)" => LEVEL,
                "v(vcc)" => 3.3,
                "v(xdut.e1)" => 0.86,
                "v(xdut.b1)" => 1.69,
                "v(xdut.c1)" => 1.53,
                "v(xdut.e2)" => 0.02,
                other => rest(other),
            });
        }
        row
    }

    fn operating_point_until(stop: f64) -> OperatingPoint {
        OperatingPoint::new(&table(OPERATING_POINT, &op_header(), vec![op_row(stop, stop / 4000.0)])).unwrap()
    }

    fn operating_point() -> OperatingPoint {
        operating_point_until(STOP)
    }

    // ---------------------------------------------------------------------------
    // Node voltages
    // ---------------------------------------------------------------------------

    // Core nodes by field; servo and clamp nodes at rest unless moved
    #[derive(Clone, Default)]
    struct Sample {
        time: f64,
        out: f64,
        c1: f64,
        b1: f64,
        e1: f64,
        e2: f64,
        moved: Vec<(&'static str, f64)>,
    }

    impl Sample {
        fn row(&self) -> Vec<f64> {
            let mut row = vec![self.time];
            for vector in crate::measure::dc::hbt_vectors() {
                let moved = self.moved.iter().find(|(name, _)| *name == vector).map(|(_, value)| *value);
                row.push(moved.unwrap_or(match vector {
                    "v(out)" => self.out,
                    "v(vcc)" => 3.3,
                    "v(xdut.c1)" => self.c1,
                    "v(xdut.b1)" => self.b1,
                    "v(xdut.e1)" => self.e1,
                    "v(xdut.e2)" => self.e2,
                    other => rest(other),
                }));
            }
            row
        }
    }

    fn run(samples: &[Sample]) -> Table {
        let mut header = vec!["time"];
        header.extend(crate::measure::dc::hbt_vectors());
        table(DATA, &header, samples.iter().map(Sample::row).collect())
    }

    // Every core HBT off, with the output at `out`
    fn idle(time: f64, out: f64) -> Sample {
        Sample {
            time,
            out,
            ..Sample::default()
        }
    }

    fn q1_on(time: f64, vbe: f64, vce: f64) -> Sample {
        let e1 = 0.1;
        Sample {
            time,
            out: LEVEL,
            c1: e1 + vce,
            b1: e1 + vbe,
            e1,
            e2: e1,
            ..Sample::default()
        }
    }

    fn q2_on(time: f64, vbe: f64, vce: f64) -> Sample {
        let e2 = 0.05;
        let e1 = e2 + vbe;
        Sample {
            time,
            out: e2 + vce,
            c1: e1,
            b1: e1,
            e1,
            e2,
            ..Sample::default()
        }
    }

    fn vce_on(samples: &[Sample]) -> Result<(f64, &'static str)> {
        vce_on_max(&operating_point(), &run(samples))
    }

    // ---------------------------------------------------------------------------
    // Vce while conducting
    // ---------------------------------------------------------------------------

    #[test]
    fn vce_picks_the_larger_in_both_orders() {
        for (vce1, vce2, name) in [(1.4, 1.1, "Q1"), (1.1, 1.4, "Q2")] {
            let samples = [
                idle(0.0, 0.0),
                q1_on(1e-6, 0.85, vce1),
                q2_on(2e-6, 0.85, vce2),
                idle(30e-6, LEVEL),
            ];
            let (vce, found) = vce_on(&samples).unwrap();
            assert!((vce - 1.4).abs() < 1e-12, "{vce}");
            assert_eq!(found, name);
        }
    }

    #[test]
    fn vce_peak_below_the_threshold_is_ignored() {
        for (vbe, expected) in [(BR10 - 1e-3, 1.1), (BR10 + 1e-3, 2.0)] {
            let samples = [
                q2_on(0.0, 0.85, 1.1),
                q1_on(1e-6, vbe, 2.0),
                idle(30e-6, LEVEL),
            ];
            let (vce, _) = vce_on(&samples).unwrap();
            assert!((vce - expected).abs() < 1e-12, "Vbe {vbe}: {vce}");
        }
    }

    #[test]
    fn clamp_takes_the_nx10_replica() {
        // Qsh at Nx = 10 is judged against v(br10), not v(br1)
        let kn = (BR10 + BR1) / 2.0;
        let samples = [
            Sample { moved: vec![("v(xdut.kn)", kn)], ..idle(0.0, 1.3) },
            idle(30e-6, LEVEL),
        ];
        let (vce, found) = vce_on(&samples).unwrap();
        assert_eq!(found, "Qsh");
        assert!((vce - 1.3).abs() < 1e-12);
    }

    fn servo_on(samples: &[Sample]) -> Result<(f64, &'static str)> {
        servo_vce_on_max(&operating_point(), &run(samples))
    }

    #[test]
    fn servo_vce_picks_the_larger_in_both_orders() {
        // Qf's Vce rises as bias falls with gi, Qkb's as kc rises
        for (drop, lift, name) in [(0.7, 1.5, "Qf"), (0.3, 1.6, "Qkb")] {
            let qf = Sample { moved: vec![("v(xdut.gi)", 2.4406 - drop), ("v(xdut.bias)", 1.6959 - drop)], ..idle(1e-6, LEVEL) };
            let qkb = Sample { moved: vec![("v(xdut.kc)", 1.2623 + lift)], ..idle(2e-6, LEVEL) };
            let (vce, found) = servo_on(&[idle(0.0, LEVEL), qf, qkb, idle(30e-6, LEVEL)]).unwrap();
            let expected = (2.5366 - 1.6959 + drop).max(lift);
            assert!((vce - expected).abs() < 1e-9, "{vce}");
            assert_eq!(found, name);
        }
    }

    #[test]
    fn servo_vce_counts_just_above_five_percent() {
        // Qkb at a Vce of 1.8 V with its Vbe 1 mV either side of the 5 percent step
        let rest_vbe = 1.9628 - 1.2623;
        for (offset, counted) in [(-1e-3, false), (1e-3, true)] {
            let kb = 1.9628 - (rest_vbe + STEP_5 + offset);
            let high = Sample { moved: vec![("v(xdut.kb)", kb), ("v(xdut.kc)", kb + 1.8)], ..idle(1e-6, LEVEL) };
            let (vce, _) = servo_on(&[idle(0.0, LEVEL), high, idle(30e-6, LEVEL)]).unwrap();
            assert_eq!((vce - 1.8).abs() < 1e-9, counted, "offset {offset}: {vce}");
        }
    }

    #[test]
    fn servo_off_everywhere_fails() {
        let mut off = Vec::new();
        for vector in crate::measure::dc::hbt_vectors() {
            off.push((vector, 0.0));
        }
        let samples = [Sample { moved: off.clone(), ..idle(0.0, 0.0) }, Sample { moved: off, ..idle(30e-6, LEVEL) }];
        let error = servo_on(&samples).unwrap_err().to_string();
        assert!(error.contains("case/startup.dat"), "{error}");
    }

    #[test]
    fn diode_step_out_of_range_fails() {
        for step in [-0.01, -0.3] {
            let mut row = op_row(STOP, STEP);
            row[4] = DHI + step;
            let error = OperatingPoint::new(&table(OPERATING_POINT, &op_header(), vec![row])).err().unwrap().to_string();
            assert!(error.contains("5 uA diode"), "{error}");
        }
    }

    #[test]
    fn no_conduction_fails() {
        let samples = [
            idle(0.0, 0.0),
            q1_on(1e-6, BR10 - 1e-3, 2.0),
            idle(30e-6, LEVEL),
        ];
        let error = vce_on(&samples).unwrap_err().to_string();
        assert!(error.contains("case/startup.dat"), "{error}");
    }

    // ---------------------------------------------------------------------------
    // Ringing
    // ---------------------------------------------------------------------------

    // Step response of a second-order system, starting at -1 and settling
    // to 0, with extremes at k pi / w in the ratio exp(-a pi / w).
    fn step(ratio: f64, omega: f64, time: f64) -> f64 {
        let alpha = -ratio.ln() * omega / PI;
        -(-alpha * time).exp() * ((omega * time).cos() + alpha / omega * (omega * time).sin())
    }

    // About 200 samples a period with steps from 0.2 to 1.8 times the mean
    fn uneven_grid(period: f64, periods: f64) -> Vec<f64> {
        let mean = period / 200.0;
        let mut time = vec![0.0];
        let mut index: f64 = 0.0;
        while time[time.len() - 1] < periods * period {
            index += 1.0;
            time.push(time[time.len() - 1] + mean * (1.0 + 0.8 * (1.7 * index).sin()));
        }
        time
    }

    #[test]
    fn ring_ratio_of_damped_steps() {
        let omega = 2.0 * PI * 1e6;
        for ratio in [0.1, 0.5] {
            let out: Vec<f64> = uneven_grid(1e-6, 20.0)
                .iter()
                .map(|&time| LEVEL + 0.3 * step(ratio, omega, time))
                .collect();
            let found = ring_ratio(&out);
            assert!((found / ratio - 1.0).abs() < 0.01, "{ratio}: {found}");
        }
    }

    #[test]
    fn monotonic_settle_has_no_ring() {
        let out: Vec<f64> = uneven_grid(1e-6, 20.0)
            .iter()
            .map(|&time| LEVEL * (1.0 - (-time / 1e-6).exp()))
            .collect();
        assert_eq!(ring_ratio(&out), 0.0);
    }

    #[test]
    fn second_lobe_at_the_floor() {
        // Samples land on the extremes, so each lobe shows its exact peak
        let omega = 2.0 * PI * 1e6;
        let ratio = 0.2;
        let mut grid = uneven_grid(1e-6, 20.0);
        grid.extend((1..40).map(|k| k as f64 * PI / omega));
        grid.sort_by(f64::total_cmp);

        for (second_v, expected) in [(0.99e-3, 0.0), (1.01e-3, ratio)] {
            let amplitude = second_v / ratio;
            let out: Vec<f64> = grid
                .iter()
                .map(|&time| LEVEL + amplitude * step(ratio, omega, time))
                .collect();
            let found = ring_ratio(&out);
            assert!(
                (found - expected).abs() < 1e-6,
                "second lobe {second_v} V: {found}"
            );
        }
    }

    // ---------------------------------------------------------------------------
    // Final level and settling
    // ---------------------------------------------------------------------------

    // Output rising as a straight line from 0 to `end` over 10 us, then
    // flat to 30 us, with Q1 conducting throughout
    fn ramp_run(end: f64) -> Table {
        let samples: Vec<Sample> = (0..=300)
            .map(|step| {
                let time = step as f64 * 0.1e-6;
                let out = end * (time / 10e-6).min(1.0);
                Sample {
                    out,
                    ..q1_on(time, 0.85, 1.0)
                }
            })
            .collect();
        run(&samples)
    }

    fn figure(figures: &[(String, f64)], name: &str) -> Option<f64> {
        figures
            .iter()
            .find(|(known, _)| known == name)
            .map(|(_, value)| *value)
    }

    #[test]
    fn output_error_just_past_the_limit_in_both_signs() {
        for error_v in [20.1e-3, -20.1e-3] {
            let figures = figures(&operating_point(), &ramp_run(LEVEL + error_v)).unwrap();
            let error_mv = figure(&figures, "out_error_mv").unwrap();
            assert!((error_mv - 20.1).abs() < 1e-9, "{error_v}: {error_mv}");
            assert_eq!(figure(&figures, "settle_us"), None);
        }
    }

    #[test]
    fn settle_of_a_ramp() {
        // the ramp enters the band at (LEVEL - 20 mV) / LEVEL of its 10 us
        let figures = figures(&operating_point(), &ramp_run(LEVEL)).unwrap();
        let expected_us = 10.0 * (LEVEL - 0.02) / LEVEL;
        let settle_us = figure(&figures, "settle_us").unwrap();
        assert!((settle_us - expected_us).abs() < 1e-9, "{settle_us}");
        assert_eq!(figure(&figures, "out_error_mv"), Some(0.0));
        assert_eq!(figure(&figures, "ring_ratio"), Some(0.0));
    }

    #[test]
    fn settle_after_the_last_exit() {
        // 0.3 V step ringing at 0.5 a lobe: the deviation leaves the band
        // for the last time at the lobe of 37.5 mV, 3 pi / w after the start
        let omega = 2.0 * PI * 1e6;
        let time = uneven_grid(1e-6, 20.0);
        let out: Vec<f64> = time
            .iter()
            .map(|&time| LEVEL + 0.3 * step(0.5, omega, time))
            .collect();
        let settle = settle_time(&time, &out, LEVEL).unwrap();
        assert!(
            settle > 3.0 * PI / omega && settle < 4.0 * PI / omega,
            "{settle}"
        );
        for (&time, &value) in time.iter().zip(&out) {
            if time > settle {
                assert!((value - LEVEL).abs() <= SETTLE_BAND_V);
            }
        }
    }

    #[test]
    fn settle_of_an_exponential() {
        let tau = 1e-6;
        let time = uneven_grid(1e-6, 30.0);
        let out: Vec<f64> = time
            .iter()
            .map(|&time| LEVEL * (1.0 - (-time / tau).exp()))
            .collect();
        let settle = settle_time(&time, &out, LEVEL).unwrap();
        let expected = tau * (LEVEL / SETTLE_BAND_V).ln();
        assert!((settle / expected - 1.0).abs() < 1e-3, "{settle}");
    }

    #[test]
    fn no_settle_when_the_end_is_outside() {
        let time = [0.0, 10e-6, 30e-6];
        assert_eq!(
            settle_time(&time, &[0.0, LEVEL, LEVEL + 0.021], LEVEL),
            None
        );
        assert_eq!(
            settle_time(&time, &[0.0, LEVEL, LEVEL - 0.021], LEVEL),
            None
        );
        let inside = settle_time(&time, &[0.0, LEVEL, LEVEL + 0.019], LEVEL).unwrap();
        assert!(
            (inside - 10e-6 * (LEVEL - 0.02) / LEVEL).abs() < 1e-15,
            "{inside}"
        );
    }

    // ---------------------------------------------------------------------------
    // Damaged runs
    // ---------------------------------------------------------------------------

    #[test]
    fn operating_point_with_two_rows_fails() {
        let row = op_row(STOP, STEP);
        let table = table(OPERATING_POINT, &op_header(), vec![row.clone(), row]);
        let error = OperatingPoint::new(&table).err().unwrap().to_string();
        assert!(
            error.contains("case/startup_op.dat") && error.contains("2 rows"),
            "{error}"
        );
    }

    #[test]
    fn short_or_misplaced_transients_fail() {
        let complete = ramp_run(LEVEL);
        let mut short = complete.clone();
        short.rows.truncate(150);
        let mut late = complete.clone();
        late.rows.remove(0);
        let mut stalled = complete.clone();
        stalled.rows[20][0] = stalled.rows[19][0];

        for table in [short, late, stalled] {
            assert!(figures(&operating_point(), &table).is_err());
        }
    }

    // A 60 us run cut at half its length still lasts longer than the 20 us
    // that the deck gives every block value, so only the stop time tells it
    // from a whole one
    #[test]
    fn run_cut_at_half_its_length_fails() {
        let mut whole = ramp_run(LEVEL);
        for row in whole.rows.iter_mut() {
            row[0] *= 2.0;
        }
        let op = operating_point_until(2.0 * STOP);
        assert!(figures(&op, &whole).is_ok());

        let mut half = whole.clone();
        half.rows.truncate(whole.rows.len() / 2 + 1);
        let error = figures(&op, &half).unwrap_err().to_string();
        assert!(error.contains("case/startup.dat") && error.contains("stop time"), "{error}");
    }

    #[test]
    fn end_one_step_short_of_the_stop() {
        for (short_by, passes) in [(0.99 * STEP, true), (1.01 * STEP, false)] {
            let mut run = ramp_run(LEVEL);
            let last = run.rows.len() - 1;
            run.rows[last][0] = STOP - short_by;
            assert_eq!(figures(&operating_point(), &run).is_ok(), passes, "short by {short_by}");
        }
    }

    #[test]
    fn stop_time_that_makes_no_transient_fails() {
        for (stop, step) in [(0.0, STEP), (STOP, 0.0), (STOP, 2.0 * STOP), (f64::NAN, STEP)] {
            let row = op_row(stop, step);
            let table = table(OPERATING_POINT, &op_header(), vec![row]);
            let error = OperatingPoint::new(&table).err().expect("no transient").to_string();
            assert!(error.contains("case/startup_op.dat"), "{error}");
        }
    }

    fn measure_with_good_operating_point(dir: &Path) -> Result<Vec<(String, f64)>> {
        figures(&operating_point(), &Table::read(&dir.join(DATA))?)
    }

    fn measure_with_good_run(dir: &Path) -> Result<Vec<(String, f64)>> {
        let op = OperatingPoint::new(&Table::read(&dir.join(OPERATING_POINT))?)?;
        figures(&op, &ramp_run(LEVEL))
    }

    #[test]
    fn damaged_files_fail_and_name_the_file() {
        crate::measure::cases::each_fails(OPERATING_POINT, measure);
        crate::measure::cases::each_fails(OPERATING_POINT, measure_with_good_run);
        crate::measure::cases::each_fails(DATA, measure_with_good_operating_point);
    }
}

// ---------------------------------------------------------------------------
// Deck on a test cell
// ---------------------------------------------------------------------------

#[cfg(test)]
mod deck {
    use super::*;
    use crate::measure::cases::run_bench;

    // The block's topology with ideal passives and the named nets of the
    // block, sized only to settle near its operating point at 27 C
    const CELL: &str = "\
.subckt darlington IN OUT VCC VSS
rb    bias b1    650
cin   IN   b1    10p
rc1   VCC  c1    510
cc1   c1   VSS   10p
xq1   c1   b1    e1   VSS npn13G2 Nx=10
re1   e1   VSS   250
xq2_1 OUT  e1    e2   VSS npn13G2 Nx=10
xq2_2 OUT  e1    e2   VSS npn13G2 Nx=10
xq2_3 OUT  e1    e2   VSS npn13G2 Nx=10
re2   e2   VSS   3
rbias VCC  OUT   180
rf    OUT  IN    385
rkt   OUT  kn    2k
rkb   kn   VSS   3k
ck    kn   VSS   1p
xqsh  OUT  kn    VSS  VSS npn13G2 Nx=10
rsa   OUT  sd    461k
rsb   VCC  sd    539k
rfs   sd   sl    6Meg
cst   VCC  sl    8p
csb   sl   VSS   2p
rra   VCC  rd    405k
rrb   rd   VSS   595k
rfr   rd   rl    6Meg
cm    gi   rl    10p
crl   rl   VSS   6.7p
cgv   VCC  gi    30p
cbk   VCC  bias  15p
xqia  cf   sl    fa   VSS npn13G2 Nx=1
xqib  cf   rl    fb   VSS npn13G2 Nx=1
rfea  fa   VSS   500k
rfeb  fb   VSS   500k
rtr   VCC  m3    100k
xqm3  m3   m3    m2   VSS npn13G2 Nx=1
xqm2  m2   m2    m1   VSS npn13G2 Nx=1
xqm1  m1   m1    VSS  VSS npn13G2 Nx=1
xqt   t    m1    VSS  VSS npn13G2 Nx=1
xqa   ka   fa    t    VSS npn13G2 Nx=1
xqb   kb   fb    t    VSS npn13G2 Nx=1
xqka  cf   sd    ka   VSS npn13G2 Nx=1
xqkb  kc   rd    kb   VSS npn13G2 Nx=1
rlb   VCC  gi    200k
rxb   gi   kc    50k
xqf   cf   gi    bias VSS npn13G2 Nx=1
rcf   VCC  cf    15k
rpd   bias VSS   100k
.ends darlington
";

    #[test]
    fn deck_output_measures() {
        let root = std::env::var("PDK_ROOT")
            .expect("PDK_ROOT must name the kit, the deck uses its HBT model");
        let models = Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice/models");
        let cell = format!(
            "{}\n.lib {}/cornerHBT.lib hbt_typ\n",
            CELL.trim_end(),
            models.display()
        );
        let run = run_bench("startup", &cell, &[("cblock_ext", "100p")]);

        let figures = measure(&run.0).unwrap();
        let names: Vec<&str> = figures.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(
            names,
            ["vce_on_max_v", "ring_ratio", "out_error_mv", "servo_vce_on_max_v", "settle_us"],
            "{figures:?}"
        );

        let value = |name: &str| figures.iter().find(|(known, _)| known == name).unwrap().1;
        assert!(value("vce_on_max_v") > 0.0 && value("vce_on_max_v") < 3.3);
        assert!(value("out_error_mv") < 20.0);
        assert!(value("servo_vce_on_max_v") > 0.0 && value("servo_vce_on_max_v") < 3.3);
        assert!(value("settle_us") > 0.0 && value("settle_us") < 400.3);
    }
}
