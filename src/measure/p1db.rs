// ---------------------------------------------------------------------------
// p1db.rs : compression bench figures
// ---------------------------------------------------------------------------

use std::f64::consts::PI;
use std::path::Path;

use anyhow::{bail, Result};
use num_complex::Complex64;

use crate::measure::dc::HBTS;
use crate::measure::power::{available_dbm, delivered_dbm};
use crate::spice::data::Table;

pub const DATA: &str = "p1db.dat";

// ---------------------------------------------------------------------------
// Power schedule
// ---------------------------------------------------------------------------

pub const TONE_HZ: f64 = 2.0e9;
pub const SAMPLE_S: f64 = 10.0e-12;
pub const HOLD_S: f64 = 6.0e-9;
pub const WINDOW_S: f64 = 4.0e-9;
pub const STEP_DB: f64 = 1.0;
/// Rise from the small-signal level to the first level of the ramp.
pub const JUMP_DB: f64 = 5.0;
pub const STEP_TOLERANCE_DB: f64 = 0.01;
pub const COMPRESSION_DB: f64 = 1.0;

const TIME: &str = "time";
const SOURCE: &str = "v(src)";
const LOAD: &str = "v(p2)";

// Time stamps carry ten digits, so a spacing error of a thousandth of a
// sample already means a damaged or resampled file.
const TIME_TOLERANCE: f64 = 1e-3;

// ---------------------------------------------------------------------------
// Tone amplitude
// ---------------------------------------------------------------------------

/// Peak amplitude of the tone, from a single DFT bin over uniformly spaced
/// samples that span whole periods.
fn tone_amplitude(time: &[f64], values: &[f64]) -> f64 {
    let sum: Complex64 = time
        .iter()
        .zip(values)
        .map(|(&t, &value)| Complex64::from_polar(value, -2.0 * PI * TONE_HZ * t))
        .sum();
    2.0 * sum.norm() / values.len() as f64
}

// ---------------------------------------------------------------------------
// Levels
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy)]
pub struct Level {
    pub input_dbm: f64,
    pub output_dbm: f64,
}

impl Level {
    pub fn gain_db(&self) -> f64 {
        self.output_dbm - self.input_dbm
    }
}

fn whole(value: f64) -> Option<usize> {
    let rounded = value.round();
    ((value - rounded).abs() < TIME_TOLERANCE && rounded >= 0.0).then_some(rounded as usize)
}

/// Number of whole holds in the file, after checking the time axis.
fn hold_count(path: &Path, time: &[f64]) -> Result<usize> {
    let name = path.display();
    if time.len() < 2 {
        bail!("{name}: {} samples, a transient needs more", time.len());
    }
    if time[0].abs() > TIME_TOLERANCE * SAMPLE_S {
        bail!("{name}: time starts at {:e} s, not at zero", time[0]);
    }
    for (index, pair) in time.windows(2).enumerate() {
        if ((pair[1] - pair[0]) / SAMPLE_S - 1.0).abs() > TIME_TOLERANCE {
            bail!(
                "{name}: samples {index} and {} are {:e} s apart, not every {SAMPLE_S:e} s",
                index + 1,
                pair[1] - pair[0]
            );
        }
    }

    let last = time[time.len() - 1];
    match whole(last / HOLD_S) {
        Some(holds) if holds >= 1 => Ok(holds),
        _ => bail!(
            "{name}: time ends at {:.4} ns, not after a whole number of {} ns holds",
            last * 1e9,
            HOLD_S * 1e9
        ),
    }
}

/// Input and output power of every hold, from the window at its end.
pub fn levels(path: &Path, time: &[f64], source: &[f64], load: &[f64]) -> Result<Vec<Level>> {
    let name = path.display();
    let holds = hold_count(path, time)?;

    let per_hold = (HOLD_S / SAMPLE_S).round() as usize;
    let per_window = (WINDOW_S / SAMPLE_S).round() as usize;

    let mut levels = Vec::with_capacity(holds);
    for hold in 0..holds {
        let end = (hold + 1) * per_hold;
        let window = end - per_window..end;
        let source_v = tone_amplitude(&time[window.clone()], &source[window.clone()]);
        let load_v = tone_amplitude(&time[window.clone()], &load[window]);
        if source_v <= 0.0 || load_v <= 0.0 {
            bail!(
                "{name}: level {hold} carries no {} GHz tone at {SOURCE} or {LOAD}",
                TONE_HZ / 1e9
            );
        }
        levels.push(Level {
            input_dbm: available_dbm(source_v),
            output_dbm: delivered_dbm(load_v),
        });
    }

    // the jump from the small-signal level, then the ramp's steps
    if levels.len() < 3 {
        bail!("{name}: {} levels, the sweep needs the small-signal level and two of the ramp", levels.len());
    }
    for (index, pair) in levels.windows(2).enumerate() {
        let (rise, what) = if index == 0 { (JUMP_DB, "jumps") } else { (STEP_DB, "steps") };
        let step = pair[1].input_dbm - pair[0].input_dbm;
        if !((step - rise).abs() <= STEP_TOLERANCE_DB) {
            bail!(
                "{name}: input rises by {step:.4} dB from level {index} to {}, the sweep {what} by {rise} dB",
                index + 1
            );
        }
    }
    Ok(levels)
}

// ---------------------------------------------------------------------------
// Compression point
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy)]
pub struct Compression {
    /// First level compressed by 1 dB or more.
    pub level: usize,
    pub input_dbm: f64,
    pub output_dbm: f64,
}

pub fn compression(path: &Path, levels: &[Level]) -> Result<Compression> {
    if levels.is_empty() {
        bail!("{}: no power levels", path.display());
    }
    let small_signal_db = levels[0].gain_db();
    let compressed = |level: &Level| small_signal_db - level.gain_db();

    let Some(level) = levels
        .iter()
        .position(|level| compressed(level) >= COMPRESSION_DB)
    else {
        let last = levels.len() - 1;
        bail!(
            "{}: gain never compresses by {COMPRESSION_DB} dB, the last level {last} ({:.2} dBm in) is compressed by {:.3} dB",
            path.display(),
            levels[last].input_dbm,
            compressed(&levels[last])
        );
    };

    // The jump to the ramp is no step to interpolate over.
    if level == 1 {
        bail!(
            "{}: gain is compressed by {:.3} dB already at the ramp's first level ({:.2} dBm in), the ramp must start lower",
            path.display(),
            compressed(&levels[1]),
            levels[1].input_dbm
        );
    }

    // interpolate between the two levels around the target
    let (before, after) = (levels[level - 1], levels[level]);
    let weight =
        (COMPRESSION_DB - compressed(&before)) / (compressed(&after) - compressed(&before));
    let input_dbm = before.input_dbm + weight * (after.input_dbm - before.input_dbm);
    Ok(Compression {
        level,
        input_dbm,
        output_dbm: input_dbm + small_signal_db - COMPRESSION_DB,
    })
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

pub fn figures(table: &Table) -> Result<Vec<(String, f64)>> {
    let time = table.real(TIME)?;
    let source = table.real(SOURCE)?;
    let load = table.real(LOAD)?;
    let mut vce = Vec::with_capacity(HBTS.len());
    for hbt in &HBTS {
        let collector = table.real(hbt.collector)?;
        let emitter = table.real(hbt.emitter)?;
        let series: Vec<f64> = collector.iter().zip(&emitter).map(|(c, e)| c - e).collect();
        vce.push((hbt.name, series));
    }

    let levels = levels(&table.path, &time, &source, &load)?;
    let point = compression(&table.path, &levels)?;

    // Vce peaks up to the end of the first compressed level
    let end = (point.level + 1) * (HOLD_S / SAMPLE_S).round() as usize;
    let peaks: Vec<(&str, f64)> = vce
        .iter()
        .map(|(name, series)| {
            (
                *name,
                series[..end]
                    .iter()
                    .copied()
                    .fold(f64::NEG_INFINITY, f64::max),
            )
        })
        .collect();
    let peak_of = |name: &str| match peaks.iter().find(|(known, _)| *known == name) {
        Some((_, peak)) => Ok(*peak),
        None => bail!("no HBT named {name}"),
    };
    let greatest = peaks
        .iter()
        .map(|(_, peak)| *peak)
        .fold(f64::NEG_INFINITY, f64::max);

    Ok(vec![
        ("p1db_dbm".to_string(), point.output_dbm),
        ("vce_max_v".to_string(), greatest),
        ("vce1_max_v".to_string(), peak_of("Q1")?),
        ("vce2_max_v".to_string(), peak_of("Q2")?),
    ])
}

pub fn measure(dir: &Path) -> Result<Vec<(String, f64)>> {
    let table = Table::read(&dir.join(DATA))?;
    figures(&table)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::analysis::twoport::Z0_OHM;
    use std::fs;

    use crate::measure::cases::{each_fails, run_bench};

    fn header() -> String {
        format!(" time v(src) v(p2) {}\n", crate::measure::dc::hbt_vectors().join(" "))
    }

    const LEVELS: usize = 11;
    const FIRST_DBM: f64 = -20.0;
    const RAMP_DBM: f64 = -15.0;
    const PER_HOLD: usize = 600;

    // quiet Vce of Q1 and Q2, and of the servo HBTs on the rail cf
    const QUIET_V: (f64, f64) = (0.5, 0.55);
    const SERVO_V: f64 = 0.8;

    // the small-signal level, then the ramp in 1 dB steps
    fn schedule() -> Vec<f64> {
        (0..LEVELS)
            .map(|level| if level == 0 { FIRST_DBM } else { RAMP_DBM + (level - 1) as f64 })
            .collect()
    }

    /// Open-circuit peak voltage of a source behind Z0 with this available power.
    fn source_peak(available_dbm: f64) -> f64 {
        (8.0 * Z0_OHM * 1e-3 * 10f64.powf(available_dbm / 10.0)).sqrt()
    }

    /// Text of a deck output. `load` maps level and source voltage to the
    /// load voltage, `vce` maps a sample to the Vce of Q1 and Q2.
    fn text(
        input_dbm: &[f64],
        load: impl Fn(usize, f64) -> f64,
        vce: impl Fn(usize) -> (f64, f64),
    ) -> String {
        let mut text = header();
        for sample in 0..=input_dbm.len() * PER_HOLD {
            let time = sample as f64 * SAMPLE_S;
            let level = (sample / PER_HOLD).min(input_dbm.len() - 1);
            let source = source_peak(input_dbm[level]) * (2.0 * PI * TONE_HZ * time).sin();
            let (vce1, vce2) = vce(sample);
            let (e1, e2) = (0.9, 0.05);

            // Servo nodes sit at 0 V but for the rail cf, and VSS sits at
            // e2, so that the clamp's Vce follows Q2's.
            let mut row = format!(" {time:.9e} {source:.9e} {:.9e}", load(level, source));
            for vector in crate::measure::dc::hbt_vectors() {
                let value = match vector {
                    "v(xdut.c1)" => e1 + vce1,
                    "v(xdut.b1)" => e1 + 0.85,
                    "v(xdut.e1)" => e1,
                    "v(out)" => e2 + vce2,
                    "v(xdut.e2)" | "v(vss)" => e2,
                    "v(xdut.cf)" => SERVO_V,
                    _ => 0.0,
                };
                row.push_str(&format!(" {value:.9e}"));
            }
            row.push('\n');
            text.push_str(&row);
        }
        text
    }

    fn quiet(_: usize) -> (f64, f64) {
        QUIET_V
    }

    fn table(text: &str) -> Table {
        Table::parse(Path::new("case/p1db.dat"), text).unwrap()
    }

    fn figure(figures: &[(String, f64)], name: &str) -> f64 {
        figures.iter().find(|(known, _)| known == name).unwrap().1
    }

    // Voltage gain from the open-circuit source to the load, one value per level
    fn stepped(gains_db: Vec<f64>) -> impl Fn(usize, f64) -> f64 {
        move |level, source| source / 2.0 * 10f64.powf(gains_db[level] / 20.0)
    }

    // Gain `gain` from the matched input to the load, clipped hard at the load
    fn clipper(gain: f64, clip_v: f64) -> impl Fn(usize, f64) -> f64 {
        move |_, source| (gain * source / 2.0).clamp(-clip_v, clip_v)
    }

    // ---------------------------------------------------------------------
    // Known answer of a hard limiter
    // ---------------------------------------------------------------------

    // Fundamental gain of a hard limiter relative to its small-signal gain,
    // with r the clip level over the unclipped peak.
    fn limiter_ratio(r: f64) -> f64 {
        if r >= 1.0 {
            1.0
        } else {
            2.0 / PI * (r.asin() + r * (1.0 - r * r).sqrt())
        }
    }

    /// Output power of a hard limiter that clips at `clip_v` on the load,
    /// where its fundamental gain has fallen by 1 dB.
    fn limiter_p1db_dbm(clip_v: f64) -> f64 {
        let target = 10f64.powf(-COMPRESSION_DB / 20.0);
        let (mut low, mut high) = (0.0, 1.0);
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if limiter_ratio(middle) < target {
                low = middle;
            } else {
                high = middle;
            }
        }
        let r = 0.5 * (low + high);
        assert!((limiter_ratio(r) - target).abs() < 1e-12);
        delivered_dbm(clip_v / r * target)
    }

    #[test]
    fn limiter_answer_by_hand() {
        // r = 0.79394 is 1 dB down, so a 1 V clip gives 1.12257 V peak
        // at the load, which is 11.0043 dBm
        assert!((20.0 * limiter_ratio(0.79394).log10() + 1.0).abs() < 1e-4);
        assert!((limiter_p1db_dbm(1.0) - 11.0043).abs() < 1e-4);
    }

    // ---------------------------------------------------------------------
    // Constants and deck
    // ---------------------------------------------------------------------

    #[test]
    fn window_holds_whole_periods_and_samples() {
        assert!(whole(WINDOW_S * TONE_HZ).is_some());
        assert!(whole(WINDOW_S / SAMPLE_S).is_some());
        assert!(whole(HOLD_S / SAMPLE_S) == Some(PER_HOLD));
        assert!(whole(HOLD_S * TONE_HZ).is_some());
        assert!(WINDOW_S < HOLD_S);
    }

    fn spice_number(text: &str) -> f64 {
        crate::spice::number(text.trim()).unwrap_or_else(|| panic!("'{text}' is not a SPICE number"))
    }

    #[test]
    fn deck_agrees_with_constants() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tb/p1db.sp");
        let deck = fs::read_to_string(path).unwrap();

        let param = |name: &str| {
            deck.lines()
                .find_map(|line| line.strip_prefix(name))
                .and_then(|rest| rest.split('=').nth(1))
                .map(spice_number)
                .unwrap()
        };
        let hold = param(".param hold");
        assert!((hold / HOLD_S - 1.0).abs() < 1e-9, "hold {hold}");

        let tone = deck
            .split("sin(2 * pi * ")
            .nth(1)
            .and_then(|rest| rest.split_whitespace().next())
            .map(spice_number)
            .unwrap();
        assert!((tone / TONE_HZ - 1.0).abs() < 1e-9, "tone {tone}");

        let jump = param(".param ramp_dbm") - param(".param first_dbm");
        assert!((jump - JUMP_DB).abs() < 1e-9, "jump {jump}");

        let sample = deck
            .lines()
            .find_map(|line| line.strip_prefix("tran "))
            .and_then(|rest| rest.split_whitespace().next())
            .map(spice_number)
            .unwrap();
        assert!((sample / SAMPLE_S - 1.0).abs() < 1e-9, "sample {sample}");
    }

    // ---------------------------------------------------------------------
    // Compression point
    // ---------------------------------------------------------------------

    #[test]
    fn ideal_clipper_matches_describing_function() {
        for clip_v in [0.6, 0.75, 0.9] {
            let figures =
                figures(&table(&text(&schedule(), clipper(10.0, clip_v), quiet))).unwrap();
            let known = limiter_p1db_dbm(clip_v);
            let found = figure(&figures, "p1db_dbm");
            assert!(
                (found - known).abs() < 0.15,
                "clip {clip_v} V: {found} against {known} dBm"
            );
        }
    }

    fn last_level_compressed(compression_db: f64) -> Result<Vec<(String, f64)>> {
        let mut gains = vec![20.0; LEVELS];
        gains[LEVELS - 1] -= compression_db;
        figures(&table(&text(&schedule(), stepped(gains), quiet)))
    }

    #[test]
    fn compression_of_0_99_db_fails() {
        let error = format!("{:#}", last_level_compressed(0.99).unwrap_err());
        assert!(error.contains("case/p1db.dat"), "{error}");
        assert!(
            error.contains("level 10") && error.contains("0.990 dB"),
            "{error}"
        );
    }

    #[test]
    fn compression_of_1_01_db_passes() {
        let figures = last_level_compressed(1.01).unwrap();
        let input_dbm = RAMP_DBM + (LEVELS - 3) as f64 + 1.0 / 1.01;
        let known = input_dbm + 20.0 - COMPRESSION_DB;
        assert!((figure(&figures, "p1db_dbm") - known).abs() < 1e-3);
    }

    #[test]
    fn flat_gain_fails() {
        let error = format!("{:#}", last_level_compressed(0.0).unwrap_err());
        assert!(
            error.contains("never compresses") && error.contains("level 10"),
            "{error}"
        );
    }

    // The gain rises by 0.5 dB before it falls, which the rule still
    // measures against the first level.
    #[test]
    fn gain_expansion_is_measured_from_the_first_level() {
        let mut gains = vec![20.0; LEVELS];
        gains[1] = 20.5;
        gains[2] = 20.4;
        gains[3] = 18.5;
        let figures = figures(&table(&text(&schedule(), stepped(gains), quiet))).unwrap();
        let input_dbm = RAMP_DBM + 1.0 + (1.0 + 0.4) / (1.5 + 0.4);
        assert!((figure(&figures, "p1db_dbm") - (input_dbm + 19.0)).abs() < 1e-3);
    }

    #[test]
    fn step_off_by_more_than_0_01_db_fails() {
        for (offset_db, passes) in [(0.02, false), (-0.02, false), (0.005, true), (-0.005, true)] {
            let mut input_dbm = schedule();
            for level in &mut input_dbm[10..] {
                *level += offset_db;
            }
            let result = figures(&table(&text(&input_dbm, clipper(10.0, 0.75), quiet)));
            match (passes, result) {
                (true, Ok(_)) => {}
                (false, Err(error)) => {
                    let error = format!("{error:#}");
                    assert!(error.contains("level 9 to 10"), "{error}");
                }
                (_, result) => panic!("offset {offset_db} dB: {result:?}"),
            }
        }
    }

    #[test]
    fn jump_off_by_more_than_0_01_db_fails() {
        for (offset_db, passes) in [(0.02, false), (-0.02, false), (0.005, true), (-0.005, true)] {
            let mut input_dbm = schedule();
            input_dbm[0] -= offset_db;
            let result = figures(&table(&text(&input_dbm, clipper(10.0, 0.75), quiet)));
            match (passes, result) {
                (true, Ok(_)) => {}
                (false, Err(error)) => {
                    let error = format!("{error:#}");
                    assert!(error.contains("level 0 to 1") && error.contains("jumps by 5 dB"), "{error}");
                }
                (_, result) => panic!("offset {offset_db} dB: {result:?}"),
            }
        }
    }

    // Compressed by 1 dB at the ramp's first level, the point would lie
    // somewhere in the 5 dB jump.
    #[test]
    fn compression_at_the_ramps_first_level_fails() {
        let mut gains = vec![18.5; LEVELS];
        gains[0] = 20.0;
        let error = figures(&table(&text(&schedule(), stepped(gains), quiet))).unwrap_err();
        let error = format!("{error:#}");
        assert!(error.contains("must start lower") && error.contains("1.500 dB"), "{error}");
    }

    #[test]
    fn two_levels_fail() {
        let error = figures(&table(&text(&schedule()[..2], clipper(10.0, 0.75), quiet))).unwrap_err();
        assert!(format!("{error:#}").contains("2 levels"), "{error:#}");
    }

    #[test]
    fn silent_load_fails() {
        let error = figures(&table(&text(&schedule(), |_, _| 0.0, quiet))).unwrap_err();
        assert!(format!("{error:#}").contains("no 2 GHz tone"), "{error:#}");
    }

    // ---------------------------------------------------------------------
    // Vce peaks
    // ---------------------------------------------------------------------

    // Gain drops by 2 dB at level 5, so samples up to the end of level 5
    // count. Both HBTs peak at 2 V in level 6, which must be ignored.
    fn peaks(first: (usize, f64), second: (usize, f64), swap: bool) -> Vec<(String, f64)> {
        let gains = (0..LEVELS)
            .map(|level| if level < 5 { 20.0 } else { 18.0 })
            .collect();
        let vce = |sample: usize| {
            let mut pair = QUIET_V;
            let (one, two) = if swap {
                (&mut pair.1, &mut pair.0)
            } else {
                (&mut pair.0, &mut pair.1)
            };
            if sample == first.0 {
                *one = first.1;
            }
            if sample == second.0 {
                *two = second.1;
            }
            if sample >= 6 * PER_HOLD && sample < 6 * PER_HOLD + 20 {
                pair = (2.0, 2.0);
            }
            pair
        };
        figures(&table(&text(&schedule(), stepped(gains), vce))).unwrap()
    }

    #[test]
    fn vce_maximum_in_both_orders() {
        let last = 6 * PER_HOLD - 1;
        for swap in [false, true] {
            let figures = peaks((1000, 1.1), (last, 1.3), swap);
            let (vce1, vce2) = if swap { (1.3, 1.1) } else { (1.1, 1.3) };
            assert!(
                (figure(&figures, "vce_max_v") - 1.3).abs() < 1e-9,
                "{figures:?}"
            );
            assert!(
                (figure(&figures, "vce1_max_v") - vce1).abs() < 1e-9,
                "{figures:?}"
            );
            assert!(
                (figure(&figures, "vce2_max_v") - vce2).abs() < 1e-9,
                "{figures:?}"
            );
        }
    }

    #[test]
    fn servo_hbts_count_in_the_maximum() {
        let figures = figures(&table(&text(&schedule(), clipper(10.0, 0.75), quiet))).unwrap();
        assert!((figure(&figures, "vce_max_v") - SERVO_V).abs() < 1e-9);
        assert!((figure(&figures, "vce1_max_v") - QUIET_V.0).abs() < 1e-9);
        assert!((figure(&figures, "vce2_max_v") - QUIET_V.1).abs() < 1e-9);
    }

    #[test]
    fn peak_after_the_compressed_level_is_ignored() {
        let figures = peaks((6 * PER_HOLD, 3.0), (7 * PER_HOLD, 3.0), false);
        assert!(
            (figure(&figures, "vce_max_v") - SERVO_V).abs() < 1e-9,
            "{figures:?}"
        );
        assert!(
            (figure(&figures, "vce1_max_v") - QUIET_V.0).abs() < 1e-9,
            "{figures:?}"
        );
    }

    // ---------------------------------------------------------------------
    // Time axis and damaged files
    // ---------------------------------------------------------------------

    fn clipped() -> Table {
        table(&text(&schedule(), clipper(10.0, 0.75), quiet))
    }

    fn fails_on_time(table: Table, words: &str) {
        let error = format!("{:#}", figures(&table).unwrap_err());
        assert!(
            error.contains("case/p1db.dat") && error.contains(words),
            "{error}"
        );
    }

    #[test]
    fn uneven_sample_fails() {
        let mut table = clipped();
        table.rows[5000][0] += 0.01 * SAMPLE_S;
        fails_on_time(table, "samples 4999 and 5000");

        let mut table = clipped();
        table.rows[5000][0] += 0.0005 * SAMPLE_S;
        assert!(figures(&table).is_ok());
    }

    #[test]
    fn coarse_grid_fails() {
        let mut table = clipped();
        table.rows = table.rows.into_iter().step_by(2).collect();
        fails_on_time(table, "apart");
    }

    #[test]
    fn late_start_fails() {
        let mut table = clipped();
        table.rows.remove(0);
        fails_on_time(table, "not at zero");
    }

    #[test]
    fn partial_hold_fails() {
        for drop in [1, 100] {
            let mut table = clipped();
            let keep = table.rows.len() - drop;
            table.rows.truncate(keep);
            fails_on_time(table, "whole number");
        }

        let mut table = clipped();
        let mut extra = table.rows[table.rows.len() - 1].clone();
        extra[0] += SAMPLE_S;
        table.rows.push(extra);
        fails_on_time(table, "whole number");
    }

    #[test]
    fn single_row_fails() {
        let mut table = clipped();
        table.rows.truncate(1);
        fails_on_time(table, "1 samples");
    }

    #[test]
    fn bad_files_fail_and_name_the_file() {
        each_fails(DATA, measure);
    }

    // ---------------------------------------------------------------------
    // Deck on a behavioural clipper
    // ---------------------------------------------------------------------

    // Matched input, open-circuit gain 20 clipped at 1.5 V behind 50 ohm, so
    // the load sees a gain of 10 from the matched input and clips at 0.75 V.
    // Resistors set the probed nets: Q1 at 1.1 V, the servo nets at e1 and
    // the rail cf at c1, so that no servo HBT exceeds Q1's Vce.
    const CLIPPER: &str = "\
.subckt darlington in out vcc vss
rin     in    vss   50
bclip   open  vss   v = max(-{clip_v}, min({clip_v}, {gain_v} * v(in)))
rout    open  out   50
rc1     vcc   c1    1k
re1     c1    e1    1k
rq1     e1    vss   1k
re2     e2    vss   1k
rb1     e1    b1    1k
rkn     e1    kn    1k
rsl     e1    sl    1k
rfa     e1    fa    1k
rrl     e1    rl    1k
rfb     e1    fb    1k
rm3     e1    m3    1k
rm2     e1    m2    1k
rm1     e1    m1    1k
rt      e1    t     1k
rka     e1    ka    1k
rkb     e1    kb    1k
rsd     e1    sd    1k
rkc     e1    kc    1k
rrd     e1    rd    1k
rgi     e1    gi    1k
rbias   e1    bias  1k
rcf     c1    cf    1k
.ends";

    #[test]
    fn deck_on_clipper_matches_describing_function() {
        let run = run_bench("p1db", CLIPPER, &[("gain_v", "20"), ("clip_v", "1.5")]);
        let figures = measure(&run.0).unwrap();

        let known = limiter_p1db_dbm(0.75);
        let found = figure(&figures, "p1db_dbm");
        assert!((found - known).abs() < 0.2, "{found} against {known} dBm");

        assert!(
            (figure(&figures, "vce1_max_v") - 1.1).abs() < 1e-6,
            "{figures:?}"
        );
        assert!(
            (figure(&figures, "vce2_max_v") - 0.75).abs() < 0.01,
            "{figures:?}"
        );
        assert!(
            (figure(&figures, "vce_max_v") - 1.1).abs() < 1e-6,
            "{figures:?}"
        );
    }
}
