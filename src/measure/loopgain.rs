// ---------------------------------------------------------------------------
// loopgain.rs : return ratio at Q1's base from the two injections
// ---------------------------------------------------------------------------
// tb/loopgain.sp breaks the loop at Q1's base with vloop (from Q1's side,
// loop_q1b, to the base net b) and injects with iloop into b. Middlebrook's
// general feedback theorem, the form of Tian's method used here, gives
//
//   voltage injection (vloop = 1):  Tv = -v(b) / v(loop_q1b), v(b) = v(q) - 1
//   current injection (iloop = 1):  Ti = i into b / i into Q1's side
//                                      = (1 + i(vloop)) / (-i(vloop))
//   return ratio  -T = (Tv Ti - 1) / (Tv + Ti + 2)
//
// since ngspice's i(vloop) flows from loop_q1b through the source to b.
// For a loop of gain A, seen by a load Zd at the break and driven through
// Zs, this is -A Zd / (Zd + Zs), whatever Zd and Zs are (tests below).

use std::path::Path;

use anyhow::{bail, Context, Result};
use num_complex::Complex64;

use crate::analysis::loopgain::{LoopFigures, Termination, Unity, LOOP_HZ, MAGNITUDE_KEYS, PHASE_KEYS};
use crate::spice::data::Table;

pub const VOLTAGE_DATA: &str = "loop_v.dat";
pub const CURRENT_DATA: &str = "loop_i.dat";

/// Relative difference at which the two sweeps' frequencies disagree
const SAME_FREQUENCY: f64 = 1e-9;

/// Return ratio -T from the two injections at one frequency.
pub fn return_ratio(v_probe: Complex64, i_probe: Complex64) -> Complex64 {
    let one = Complex64::new(1.0, 0.0);
    let t_v = (one - v_probe) / v_probe;
    let t_i = (one + i_probe) / (-i_probe);
    (t_v * t_i - one) / (t_v + t_i + 2.0)
}

/// Frequencies and -T of each termination, read from a run folder.
pub fn return_ratios(dir: &Path) -> Result<(Vec<f64>, Vec<Vec<Complex64>>)> {
    let v_path = dir.join(VOLTAGE_DATA);
    let i_path = dir.join(CURRENT_DATA);
    // each record is read whole before the other, so that an error names
    // the record that holds it
    let read = |path: &Path, column: &dyn Fn(&str) -> String| -> Result<(Vec<f64>, Vec<Vec<Complex64>>)> {
        let table = Table::read(path)?;
        let frequency = table.real("frequency")?;
        let probes = Termination::ALL.iter().map(|t| table.complex(&column(t.instance()))).collect::<Result<Vec<_>, _>>()?;
        Ok((frequency, probes))
    };
    let (frequency, v_probes) = read(&v_path, &|instance| format!("v({instance}.loop_q1b)"))?;
    let (other, i_probes) = read(&i_path, &|instance| format!("i(v.{instance}.vloop)"))?;
    if frequency.len() != other.len() {
        bail!("{} holds {} frequencies, {} holds {}", v_path.display(), frequency.len(), i_path.display(), other.len());
    }
    if let Some((a, b)) = frequency.iter().zip(&other).find(|(a, b)| ((*a - *b) / *a).abs() > SAME_FREQUENCY) {
        bail!("{} has {a} Hz where {} has {b} Hz", v_path.display(), i_path.display());
    }

    let ratios = v_probes
        .iter()
        .zip(&i_probes)
        .map(|(v_probe, i_probe)| v_probe.iter().zip(i_probe).map(|(&v, &i)| return_ratio(v, i)).collect())
        .collect();
    Ok((frequency, ratios))
}

/// Figures of the three loops, in the order of Termination::ALL.
pub fn figures(dir: &Path) -> Result<Vec<LoopFigures>> {
    let (frequency, ratios) = return_ratios(dir)?;
    let files = format!("{} and {}", dir.join(VOLTAGE_DATA).display(), dir.join(CURRENT_DATA).display());
    Termination::ALL
        .iter()
        .zip(&ratios)
        .map(|(termination, ratio)| {
            LoopFigures::from_samples(&frequency, ratio).with_context(|| format!("{files}: loop {}", termination.key()))
        })
        .collect()
}

/// `name = value` lines of the bench, and for a loop without a unity
/// crossing a line that says it is absent.
pub fn lines(dir: &Path) -> Result<Vec<String>> {
    let loops = figures(dir)?;
    let mut lines = Vec::new();
    let ported = &loops[0];
    for i in 0..LOOP_HZ.len() {
        lines.push(format!("{} = {}", MAGNITUDE_KEYS[i], ported.magnitude[i]));
        lines.push(format!("{}_deg = {}", PHASE_KEYS[i], ported.phase_deg[i]));
    }
    lines.push(format!("one_minus_t_min = {}", ported.min_one_minus_t));
    lines.push(format!("one_minus_t_min_hz = {}", ported.min_hz));
    for (termination, figures) in Termination::ALL.iter().zip(&loops).skip(1) {
        let key = termination.key();
        match figures.unity {
            Unity::At { hz, margin_deg } => {
                lines.push(format!("{key}_unity_hz = {hz}"));
                lines.push(format!("{key}_margin_deg = {margin_deg}"));
            }
            absent => lines.push(format!("{key}_unity_hz = {}", absent.note())),
        }
    }
    Ok(lines)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::analysis::loopgain::{sweep, two_pole, two_pole_unity};
    use crate::measure::cases::{each_fails, run_bench};
    use crate::spice::{scratch, Scratch};
    use std::fmt::Write as _;
    use std::fs;

    /// A loop of gain `a` that drives the break through `zs` into a load
    /// `zd`: the probe's readings in the two runs.
    fn injected(a: Complex64, zd: Complex64, zs: Complex64) -> (Complex64, Complex64) {
        let one = Complex64::new(1.0, 0.0);
        // v(q) - v(b) = 1, i = v(q)/zd, v(b) = a v(q) - zs i
        let v_probe = one / (one - a + zs / zd);
        // 1 A into the joined node: v/zd + v (1 - a)/zs = 1
        let v = one / (one / zd + (one - a) / zs);
        (v_probe, -(v / zd))
    }

    #[test]
    fn return_ratio_of_a_bilateral_break() {
        let a = Complex64::new(-8.0, 1.0);
        let (zd, zs) = (Complex64::new(1000.0, -200.0), Complex64::new(250.0, 30.0));
        let (v, i) = injected(a, zd, zs);
        let expected = -a * zd / (zd + zs);
        assert!((return_ratio(v, i) - expected).norm() < 1e-12 * expected.norm());
        // either injection alone is wrong here
        let t_v = (Complex64::new(1.0, 0.0) - v) / v;
        assert!((t_v - expected).norm() > 0.1);
    }

    /// A run folder with the two records of three loops, each of gain
    /// `gains[k]` with poles at 1 and 5 GHz behind a 300 ohm source into
    /// 1 kohm.
    fn record(gains: [f64; 3], frequency: &[f64]) -> (String, String) {
        let mut v_text = String::from(" frequency");
        let mut i_text = String::from(" frequency");
        for termination in Termination::ALL {
            let instance = termination.instance();
            for _ in 0..2 {
                let _ = write!(v_text, " v({instance}.loop_q1b)");
                let _ = write!(i_text, " i(v.{instance}.vloop)");
            }
        }
        v_text.push('\n');
        i_text.push('\n');
        for &f in frequency {
            let _ = write!(v_text, " {f:.9e}");
            let _ = write!(i_text, " {f:.9e}");
            for gain in gains {
                // -a Zd / (Zd + Zs) = two_pole with Zd = 1000, Zs = 300
                let a = -two_pole(gain, [1e9, 5e9], f) * 1300.0 / 1000.0;
                let (v, i) = injected(a, Complex64::new(1000.0, 0.0), Complex64::new(300.0, 0.0));
                let _ = write!(v_text, " {:.12e} {:.12e}", v.re, v.im);
                let _ = write!(i_text, " {:.12e} {:.12e}", i.re, i.im);
            }
            v_text.push('\n');
            i_text.push('\n');
        }
        (v_text, i_text)
    }

    fn written(name: &str, v_text: &str, i_text: &str) -> Scratch {
        let scratch = scratch(&format!("loopgain-{name}"));
        fs::write(scratch.0.join(VOLTAGE_DATA), v_text).unwrap();
        fs::write(scratch.0.join(CURRENT_DATA), i_text).unwrap();
        scratch
    }

    #[test]
    fn figures_of_a_known_record() {
        let (v_text, i_text) = record([0.7, 6.0, 3.0], &sweep());
        let run = written("known", &v_text, &i_text);
        let loops = figures(&run.0).unwrap();
        assert_eq!(loops[0].unity, Unity::StaysBelow);
        for (k, gain) in [(1, 6.0), (2, 3.0)] {
            let (hz, margin) = two_pole_unity(gain, [1e9, 5e9]);
            let Unity::At { hz: found, margin_deg } = loops[k].unity else { panic!("{:?}", loops[k].unity) };
            assert!((found / hz - 1.0).abs() < 1e-3 && (margin_deg - margin).abs() < 0.1, "{found} {margin_deg}");
        }
        let text = lines(&run.0).unwrap();
        assert!(text.contains(&format!("t_mag_3g = {}", loops[0].magnitude[2])), "{text:?}");
        assert!(text.iter().any(|l| l.starts_with("t_phase_0g1_deg = ")));
        assert!(text.iter().any(|l| l.starts_with("in_open_margin_deg = ")));
        assert!(text.iter().any(|l| l.starts_with("one_minus_t_min_hz = ")));

        // a loop with no crossing is printed as absent
        let (v_text, i_text) = record([0.7, 0.5, 3.0], &sweep());
        let run = written("absent", &v_text, &i_text);
        let text = lines(&run.0).unwrap();
        assert!(text.contains(&format!("in_open_unity_hz = {}", Unity::StaysBelow.note())), "{text:?}");
        assert!(!text.iter().any(|l| l.starts_with("in_open_margin_deg")));
    }

    #[test]
    fn damaged_voltage_record_fails() {
        each_fails(VOLTAGE_DATA, |dir| Ok(figures(dir)?.iter().map(|_| (String::new(), 0.0)).collect()));
    }

    // the current record damaged beside a good voltage record
    #[test]
    fn damaged_current_record_fails() {
        let (v_text, i_text) = record([0.7, 6.0, 3.0], &sweep());
        let keep = i_text.lines().count() - 5;
        let truncated: String = i_text.lines().take(keep).map(|l| format!("{l}\n")).collect();
        let garbled = i_text.replacen("e-", "o-", 1);
        let missing = i_text.replace("xoutopen", "xother");
        let shifted = i_text.replacen(" 1.000000000e7 ", " 1.100000000e7 ", 1);
        for (name, damaged) in [("truncated", truncated), ("garbled", garbled), ("missing", missing), ("shifted", shifted)] {
            let run = written(&format!("current-{name}"), &v_text, &damaged);
            let error = format!("{:#}", figures(&run.0).expect_err(name));
            assert!(error.contains(&run.0.join(CURRENT_DATA).display().to_string()), "{name}: {error}");
        }
        // both records cut short at the same point
        let keep = v_text.lines().count() - 5;
        let cut = |text: &str| text.lines().take(keep).map(|l| format!("{l}\n")).collect::<String>();
        let run = written("both-short", &cut(&v_text), &cut(&i_text));
        let error = format!("{:#}", figures(&run.0).unwrap_err());
        assert!(error.contains("ends at") && error.contains(CURRENT_DATA), "{error}");
    }

    // Hand check: a test loop of known gain and two known poles in the
    // bench's own deck. A transconductance of 100 mS into R1 || C1 (with
    // the OUT port's 50 ohm in parallel where OUT is terminated), a unity
    // buffer, a second pole R2 C2, another buffer and Ro = 500 ohm into the
    // base net, which Q1's side loads with Rd = 1 kohm (with the IN port's
    // 50 ohm in parallel where IN is terminated). The break is bilateral:
    // Rd and Ro are both finite.
    const TEST_LOOP: &str = "\
.subckt darlington in out vcc vss
gfwd  n1 0 loop_q1b 0 100m
r1    n1 0 200
c1    n1 0 0.4p
rout  n1 out 1m
eb1   n2 0 n1 0 1
r2    n2 n3 100
c2    n3 0 0.1p
eb2   n4 0 n3 0 1
ro    n4 b 500
rin   in b 1m
rd    loop_q1b 0 1k
vloop loop_q1b b dc 0 ac 0
iloop 0 b dc 0 ac 0
.ends darlington
";

    /// -T of the test loop by hand: the break's return ratio through the
    /// transconductance, with each port's 50 ohm where it is terminated.
    fn hand_loop(termination: Termination, f: f64) -> Complex64 {
        let w = 2.0 * std::f64::consts::PI * f;
        let j = Complex64::new(0.0, 1.0);
        let parallel = |a: f64, b: f64| a * b / (a + b);
        let (r_in, r_out) = match termination {
            Termination::Ported => (parallel(1000.0, 50.0), parallel(200.0, 50.0)),
            Termination::InOpen => (1000.0, parallel(200.0, 50.0)),
            Termination::OutOpen => (parallel(1000.0, 50.0), 200.0),
        };
        let first = r_out / (1.0 + j * w * r_out * 0.4e-12);
        let second = 1.0 / (1.0 + j * w * 100.0 * 0.1e-12);
        // Ro into Rd and the port, with b and Q1's side joined
        let divider = r_in / (r_in + 500.0);
        0.100 * first * second * divider
    }

    #[test]
    fn hand_check_on_a_known_loop() {
        let run = run_bench("loopgain", TEST_LOOP, &[]);
        let loops = figures(&run.0).unwrap();
        for (termination, found) in Termination::ALL.iter().zip(&loops) {
            let hand = LoopFigures::of(|f| hand_loop(*termination, f)).unwrap();
            for i in 0..LOOP_HZ.len() {
                let exact = hand_loop(*termination, LOOP_HZ[i]);
                assert!((found.magnitude[i] / exact.norm() - 1.0).abs() < 0.01, "{termination:?} {i}");
                assert!((found.phase_deg[i] - exact.arg().to_degrees()).abs() < 1.0, "{termination:?} {i}");
            }
            assert!((found.min_one_minus_t / hand.min_one_minus_t - 1.0).abs() < 0.01, "{termination:?}");
            match (found.unity, hand.unity) {
                (Unity::At { hz, margin_deg }, Unity::At { hz: h, margin_deg: m }) => {
                    assert!((hz / h - 1.0).abs() < 0.01, "{termination:?} {hz} {h}");
                    assert!((margin_deg - m).abs() < 1.0, "{termination:?} {margin_deg} {m}");
                }
                (found, hand) => assert_eq!(found, hand, "{termination:?}"),
            }
        }
    }
}
