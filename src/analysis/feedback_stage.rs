// ---------------------------------------------------------------------------
// feedback_stage.rs : shunt-series feedback stage prediction
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use num_complex::Complex64;

use crate::analysis::corner::Passives;
use crate::analysis::hbt::{HbtModel, HbtPoint};
use crate::analysis::prediction::{bandwidth, Bandwidth, Prediction, REFERENCE_HZ};
use crate::analysis::twoport::{db, s_matrix, SMatrix};
use crate::analysis::nodal::{solve, stamp};
use crate::design::{Design, Device, Kind};

pub const TOPOLOGY: &str = "feedback_stage";
pub const Z0: f64 = 50.0;

// Newton on Ic
const DC_ITERATIONS: usize = 50;
const DC_RELATIVE_STEP: f64 = 1e-10;

// The loop residual is convex in Ic, because Vbe grows with its logarithm,
// so Newton started below the rest point climbs to it without passing it and
// never asks the table for more current than the answer. A starting Vbe of
// 1.1 V lies above npn13G2's at every corner (0.93 V at -40 C in this stage),
// which puts the first guess below.
const VBE_GUESS: f64 = 1.1;

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

/// Rest point of the stage. Currents are totals over every copy of Q1, and
/// `point` is the table's entry for one copy.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub ic: f64,
    pub ib: f64,
    pub vbe: f64,
    pub vce: f64,
    /// Supply current through Rc, which is Ic + Ib
    pub icc: f64,
    pub point: HbtPoint,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Analysis {
    pub bias: Bias,
    pub s_reference: SMatrix,
    pub bandwidth: Bandwidth,
    pub prediction: Prediction,
}

/// Element values of the stage at one corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    pub nx: u32,
    pub copies: u32,
    pub rf: f64,
    pub re: f64,
    pub rc: f64,
}

/// Hybrid-pi elements of all copies of Q1 together.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Hybrid {
    gm: f64,
    rpi: f64,
    cpi: f64,
    cmu: f64,
    rb: f64,
    re: f64,
}

// ---------------------------------------------------------------------------
// Entry points
// ---------------------------------------------------------------------------

/// Phase margin is NaN. The stage's feedback closes around one transistor
/// and is not broken anywhere in this analysis, so it is not defined here.
pub fn predict(
    design: &Design,
    passives: &dyn Passives,
    model: &dyn HbtModel,
    vcc: f64,
) -> Result<Prediction> {
    Ok(analyse(design, passives, model, vcc)?.prediction)
}

pub fn analyse(
    design: &Design,
    passives: &dyn Passives,
    model: &dyn HbtModel,
    vcc: f64,
) -> Result<Analysis> {
    let stage = stage(design, passives)?;
    let bias = bias(&stage, model, vcc)?;
    let hybrid = hybrid(&bias.point, stage.copies);

    let s_reference = s_parameters(&stage, &hybrid, REFERENCE_HZ)?;
    let bandwidth = bandwidth(|hz| Ok(db(s_parameters(&stage, &hybrid, hz)?[1][0])))?;
    let prediction = Prediction {
        s21_db: db(s_reference[1][0]),
        rin_ohm: port_resistance(s_reference[0][0]),
        rout_ohm: port_resistance(s_reference[1][1]),
        bandwidth,
        phase_margin_deg: f64::NAN,
    };

    for (name, value) in [
        ("S21", prediction.s21_db),
        ("input resistance", prediction.rin_ohm),
        ("output resistance", prediction.rout_ohm),
        ("bandwidth", prediction.bandwidth.hz),
    ] {
        if !value.is_finite() {
            bail!("{}: predicted {name} is {value}", design.name);
        }
    }
    Ok(Analysis {
        bias,
        s_reference,
        bandwidth,
        prediction,
    })
}

fn port_resistance(reflection: Complex64) -> f64 {
    let one = Complex64::new(1.0, 0.0);
    (Z0 * (one + reflection) / (one - reflection)).re
}

// ---------------------------------------------------------------------------
// Element values
// ---------------------------------------------------------------------------

pub fn stage(design: &Design, passives: &dyn Passives) -> Result<Stage> {
    if design.topology != TOPOLOGY {
        bail!(
            "{}: topology {} is not {TOPOLOGY}",
            design.name,
            design.topology
        );
    }
    let find = |name: &str| {
        design
            .device(name)
            .ok_or_else(|| anyhow!("{}: no device {name} in the description", design.name))
    };
    let q1 = find("Q1")?;
    let rf = find("Rf")?;
    let re = find("Re")?;
    let rc = find("Rc")?;

    let (nx, copies) = match q1.kind {
        Kind::Npn13g2 { nx, count } => (nx, count),
        _ => bail!(
            "device Q1: must be an npn13g2, found {}",
            q1.kind.kit_name()
        ),
    };

    // connections the analysis assumes
    let collector = q1.net("c");
    let base = q1.net("b");
    let emitter = q1.net("e");
    joins(rf, collector, Some(base))?;
    joins(re, emitter, Some(design.substrate.as_str()))?;
    joins(rc, collector, None)?;
    if collector == base || base == emitter || emitter == collector {
        bail!("device Q1: collector, base and emitter must be three nets");
    }

    Ok(Stage {
        nx,
        copies,
        rf: resistance(passives, rf)?,
        re: resistance(passives, re)?,
        rc: resistance(passives, rc)?,
    })
}

// A resistor between `first` and `second` in either order; `None` takes
// any net other than `first`.
fn joins(device: &Device, first: &str, second: Option<&str>) -> Result<()> {
    if !matches!(device.kind, Kind::Rppd { .. } | Kind::Rsil { .. }) {
        bail!(
            "device {}: must be an rppd or rsil resistor, found {}",
            device.name,
            device.kind.kit_name()
        );
    }
    let (plus, minus) = (device.net("plus"), device.net("minus"));
    let other = if plus == first {
        minus
    } else if minus == first {
        plus
    } else {
        bail!(
            "device {}: must connect to net {first}, found {plus} and {minus}",
            device.name
        );
    };
    match second {
        Some(net) if other != net => {
            bail!(
                "device {}: must join nets {first} and {net}, found {plus} and {minus}",
                device.name
            )
        }
        None if other == first => bail!("device {}: both ends on net {first}", device.name),
        _ => Ok(()),
    }
}

fn resistance(passives: &dyn Passives, device: &Device) -> Result<f64> {
    let value = passives
        .resistance(device)
        .with_context(|| format!("device {}", device.name))?;
    if !(value.is_finite() && value > 0.0) {
        bail!(
            "device {}: resistance {value} ohm is not a positive number",
            device.name
        );
    }
    Ok(value)
}

// ---------------------------------------------------------------------------
// Rest point
// ---------------------------------------------------------------------------
// Rf carries only the base current, so the loop VCC, Rc, Rf, base-emitter,
// Re gives VCC = (Rc + Re)(Ic + Ib) + Rf Ib + Vbe(Ic, Vce). Vbe is taken as
// the terminal value, with the drops on rb and re in it.

pub fn bias(stage: &Stage, model: &dyn HbtModel, vcc: f64) -> Result<Bias> {
    if !vcc.is_finite() {
        bail!("supply {vcc} V is not a number");
    }
    let copies = stage.copies as f64;
    let series = stage.rc + stage.re;

    let mut ic = (vcc - VBE_GUESS) / series;
    if ic <= 0.0 {
        bail!("supply of {vcc} V is below the {VBE_GUESS} V starting Vbe, so Q1 cannot be biased");
    }
    let mut ib = 0.0;

    for _ in 0..DC_ITERATIONS {
        let vce = vcc - series * (ic + ib);
        let point = checked_point(model, stage.nx, ic / copies, vce)?;
        ib = point.ib * copies;

        let residual = vcc - series * (ic + ib) - stage.rf * ib - point.vbe;
        let slope =
            -series * (1.0 + 1.0 / point.beta) - stage.rf / point.beta - 1.0 / (point.gm * copies);
        let mut next = ic - residual / slope;

        // the exponential can throw a step below zero from far off
        if next <= 0.0 {
            next = ic / 2.0;
        }
        let step = next - ic;
        ic = next;

        if step.abs() <= DC_RELATIVE_STEP * ic {
            let vce = vcc - series * (ic + ib);
            let point = checked_point(model, stage.nx, ic / copies, vce)?;
            let ib = point.ib * copies;
            return Ok(Bias {
                ic,
                ib,
                vbe: point.vbe,
                vce,
                icc: ic + ib,
                point,
            });
        }
    }
    bail!("rest point of Q1 did not settle in {DC_ITERATIONS} Newton steps (last Ic {ic} A)")
}

fn checked_point(model: &dyn HbtModel, nx: u32, ic: f64, vce: f64) -> Result<HbtPoint> {
    let point = model
        .point(nx, ic, vce)
        .with_context(|| format!("Q1 at Nx {nx}, Ic {:.4} mA, Vce {vce:.4} V", ic * 1e3))?;
    let positive = [
        ("vbe", point.vbe),
        ("gm", point.gm),
        ("rpi", point.rpi),
        ("beta", point.beta),
    ];
    let non_negative = [
        ("ib", point.ib),
        ("cpi", point.cpi),
        ("cmu", point.cmu),
        ("rb", point.rb),
        ("re", point.re),
    ];
    for (name, value) in positive {
        if !(value.is_finite() && value > 0.0) {
            bail!("Q1 at Nx {nx}, Ic {ic} A: model gives {name} = {value}");
        }
    }
    for (name, value) in non_negative {
        if !(value.is_finite() && value >= 0.0) {
            bail!("Q1 at Nx {nx}, Ic {ic} A: model gives {name} = {value}");
        }
    }
    Ok(point)
}

fn hybrid(point: &HbtPoint, copies: u32) -> Hybrid {
    let all = point.in_parallel(copies);
    Hybrid { gm: all.gm, rpi: all.rpi, cpi: all.cpi, cmu: all.cmu, rb: all.rb, re: all.re }
}

// ---------------------------------------------------------------------------
// Small-signal nodal solve
// ---------------------------------------------------------------------------
// Nodes are the IN pin, the inner base behind rb, the inner emitter and the
// OUT pin. Q1's ohmic re is in series with Re, and Rc goes to AC ground at
// VCC. Each port is a 50 ohm Norton source. A zero rb merges the inner base
// with the IN pin, because its conductance would be infinite.

const PIN_IN: usize = 0;
const EMITTER: usize = 1;
const PIN_OUT: usize = 2;
const BASE: usize = 3;

fn s_parameters(stage: &Stage, q: &Hybrid, hz: f64) -> Result<SMatrix> {
    let omega = 2.0 * std::f64::consts::PI * hz;
    let jw = Complex64::new(0.0, omega);
    let real = |g: f64| Complex64::new(g, 0.0);

    let (size, base) = if q.rb > 0.0 { (4, BASE) } else { (3, PIN_IN) };
    let mut y = vec![vec![Complex64::new(0.0, 0.0); size]; size];

    stamp(&mut y, Some(PIN_OUT), Some(PIN_IN), real(1.0 / stage.rf));
    stamp(&mut y, Some(EMITTER), None, real(1.0 / (stage.re + q.re)));
    stamp(&mut y, Some(PIN_OUT), None, real(1.0 / stage.rc));
    stamp(&mut y, Some(PIN_IN), None, real(1.0 / Z0));
    stamp(&mut y, Some(PIN_OUT), None, real(1.0 / Z0));
    if q.rb > 0.0 {
        stamp(&mut y, Some(PIN_IN), Some(BASE), real(1.0 / q.rb));
    }
    stamp(
        &mut y,
        Some(base),
        Some(EMITTER),
        real(1.0 / q.rpi) + jw * q.cpi,
    );
    stamp(&mut y, Some(base), Some(PIN_OUT), jw * q.cmu);

    // gm v(base, emitter) leaves OUT and enters the emitter
    y[PIN_OUT][base] += q.gm;
    y[PIN_OUT][EMITTER] -= q.gm;
    y[EMITTER][base] -= q.gm;
    y[EMITTER][EMITTER] += q.gm;

    // a 1 V source behind each port in turn
    let drive = |pin: usize| -> Result<Vec<Complex64>> {
        let mut current = vec![Complex64::new(0.0, 0.0); size];
        current[pin] = real(1.0 / Z0);
        solve(y.clone(), current).with_context(|| format!("nodal solve at {hz} Hz"))
    };
    let from_in = drive(PIN_IN)?;
    let from_out = drive(PIN_OUT)?;

    let one = Complex64::new(1.0, 0.0);
    Ok(s_matrix(
        from_in[PIN_IN] * 2.0 - one,
        from_in[PIN_OUT] * 2.0,
        from_out[PIN_IN] * 2.0,
        from_out[PIN_OUT] * 2.0 - one,
    ))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::analysis::prediction::HIGHEST_HZ;
    use crate::analysis::hbt::HbtLimits;
    use crate::design::parse;
    use std::collections::BTreeMap;

    const VT: f64 = 0.02585;
    const IS: f64 = 1e-16;

    // ideal exponential npn with round numbers
    struct Ideal {
        beta: f64,
        cpi: f64,
        cmu: f64,
        rb: f64,
        re: f64,
        ic_max: f64,
    }

    impl Ideal {
        fn new() -> Ideal {
            Ideal {
                beta: 100.0,
                cpi: 0.0,
                cmu: 0.0,
                rb: 0.0,
                re: 0.0,
                ic_max: 20.0,
            }
        }
    }

    impl HbtModel for Ideal {
        fn point(&self, nx: u32, ic: f64, vce: f64) -> Result<HbtPoint> {
            if !(ic > 0.0 && ic <= self.ic_max) {
                bail!(
                    "Ic {ic} A is outside the fake table (0 to {} A)",
                    self.ic_max
                );
            }
            let gm = ic / VT;
            let ib = ic / self.beta;
            Ok(HbtPoint {
                nx,
                ic,
                vce,
                vbe: VT * (ic / IS).ln(),
                ib,
                gm,
                rpi: self.beta / gm,
                beta: self.beta,
                cpi: self.cpi,
                cmu: self.cmu,
                rb: self.rb,
                re: self.re,
                ft: gm / (2.0 * std::f64::consts::PI * (self.cpi + self.cmu)),
                in_c: 2.0 * 1.602e-19 * ic,
                in_b: 2.0 * 1.602e-19 * ib,
                vn_rb: 0.0,
                ccs: 0.0,
            })
        }

        fn limits(&self, _nx: u32) -> Result<HbtLimits> {
            Ok(HbtLimits { ic_min: 0.0, ic_max: self.ic_max, vce_min: 0.0, vce_max: f64::INFINITY })
        }
    }

    // resistance by device name, as given
    struct Values(BTreeMap<String, f64>);

    impl Values {
        fn new(rf: f64, re: f64, rc: f64) -> Values {
            Values(BTreeMap::from([
                ("Rf".into(), rf),
                ("Re".into(), re),
                ("Rc".into(), rc),
            ]))
        }
    }

    impl Passives for Values {
        fn resistance(&self, device: &Device) -> Result<f64> {
            self.0
                .get(&device.name)
                .copied()
                .ok_or_else(|| anyhow!("no value for {}", device.name))
        }
        fn capacitance(&self, device: &Device) -> Result<f64> {
            bail!("no capacitance for {}", device.name)
        }
    }

    const STAGE: &str = r#"
        name = "stage"
        topology = "feedback_stage"
        ports = ["IN", "OUT", "VCC", "VSS"]
        substrate = "VSS"
        [[device]]
        name = "Q1"
        kind = "npn13g2"
        nx = 8
        count = 1
        nets = { c = "OUT", b = "IN", e = "e1" }
        [[device]]
        name = "Rf"
        kind = "rppd"
        w = 2.0
        l = 1.655
        segments = 1
        nets = { plus = "OUT", minus = "IN" }
        [[device]]
        name = "Re"
        kind = "rsil"
        w = 5.0
        l = 1.575
        segments = 1
        nets = { plus = "e1", minus = "VSS" }
        [[device]]
        name = "Rc"
        kind = "rppd"
        w = 6.0
        l = 8.73
        segments = 1
        nets = { plus = "VCC", minus = "OUT" }
    "#;

    fn design() -> Design {
        parse(STAGE).unwrap()
    }

    fn close(value: f64, expected: f64, relative: f64) -> bool {
        (value - expected).abs() <= relative * expected.abs()
    }

    // -----------------------------------------------------------------------
    // Rest point
    // -----------------------------------------------------------------------

    // VCC 3.3 V, Rc 400, Re 5, Rf 500, beta 100, Is 1e-16 A. By hand,
    // 3.3 = 405 x 1.01 Ic + 5 Ic + Vt ln(Ic / Is) holds at Ic = 5.98948 mA
    // (Vbe 0.820055 V), so Ib = 59.895 uA and Vce = Vbe + Rf Ib = 0.850003 V.
    #[test]
    fn rest_point_against_hand_solution() {
        let bias = analyse(
            &design(),
            &Values::new(500.0, 5.0, 400.0),
            &Ideal::new(),
            3.3,
        )
        .unwrap()
        .bias;
        assert!(close(bias.ic, 5.98948e-3, 1e-5), "{bias:?}");
        assert!(close(bias.vbe, 0.820055, 1e-5), "{bias:?}");
        assert!(close(bias.vce, 0.850003, 1e-5), "{bias:?}");
        assert!(close(bias.icc, bias.ic * 1.01, 1e-9), "{bias:?}");
        let loop_sum = 405.0 * bias.icc + 500.0 * bias.ib + bias.vbe;
        assert!((loop_sum - 3.3).abs() < 1e-9, "{loop_sum}");
    }

    #[test]
    fn copies_share_the_current() {
        let text = STAGE.replace("count = 1", "count = 2");
        let two = analyse(
            &parse(&text).unwrap(),
            &Values::new(500.0, 5.0, 400.0),
            &Ideal::new(),
            3.3,
        )
        .unwrap();
        let one = analyse(
            &design(),
            &Values::new(500.0, 5.0, 400.0),
            &Ideal::new(),
            3.3,
        )
        .unwrap();
        assert!(close(two.bias.point.ic * 2.0, two.bias.ic, 1e-12));
        // Vbe falls by Vt ln 2, so Ic rises by about Vt ln 2 / (414.05 + 1/gm)
        let rise = VT * 2f64.ln() / (414.05 + VT / one.bias.ic);
        assert!(
            close(two.bias.ic - one.bias.ic, rise, 0.01),
            "{} {}",
            two.bias.ic,
            one.bias.ic
        );
    }

    #[test]
    fn supply_below_vbe_fails() {
        let e = analyse(
            &design(),
            &Values::new(500.0, 5.0, 400.0),
            &Ideal::new(),
            0.5,
        )
        .unwrap_err();
        assert!(format!("{e:#}").contains("cannot be biased"), "{e:#}");
    }

    #[test]
    fn model_error_propagates() {
        let model = Ideal {
            ic_max: 1e-3,
            ..Ideal::new()
        };
        let e = analyse(&design(), &Values::new(500.0, 5.0, 400.0), &model, 3.3).unwrap_err();
        let text = format!("{e:#}");
        assert!(
            text.contains("outside the fake table") && text.contains("Q1 at Nx 8"),
            "{text}"
        );
    }

    // the fake's table ends just below, then just above, the rest point of
    // 5.98948 mA
    #[test]
    fn table_edge_either_side_of_rest_point() {
        let model = Ideal {
            ic_max: 5.985e-3,
            ..Ideal::new()
        };
        assert!(analyse(&design(), &Values::new(500.0, 5.0, 400.0), &model, 3.3).is_err());
        let model = Ideal {
            ic_max: 5.995e-3,
            ..Ideal::new()
        };
        assert!(analyse(&design(), &Values::new(500.0, 5.0, 400.0), &model, 3.3).is_ok());
    }

    struct Garbled;

    impl HbtModel for Garbled {
        fn point(&self, nx: u32, ic: f64, vce: f64) -> Result<HbtPoint> {
            let mut point = Ideal::new().point(nx, ic, vce)?;
            point.gm = f64::NAN;
            Ok(point)
        }

        fn limits(&self, nx: u32) -> Result<HbtLimits> {
            Ideal::new().limits(nx)
        }
    }

    #[test]
    fn garbled_model_point_fails() {
        let e = analyse(&design(), &Values::new(500.0, 5.0, 400.0), &Garbled, 3.3).unwrap_err();
        assert!(format!("{e:#}").contains("gm = NaN"), "{e:#}");
    }

    // -----------------------------------------------------------------------
    // Mid-band closed forms
    // -----------------------------------------------------------------------
    // With rb = re = 0 and no capacitance, Q1 and Re act as a conductance
    // Gm = 1 / (1/gm + Re (1 + beta) / beta) from IN to OUT, and the base
    // draws Gm / beta. With GL = 1/Rc + 1/Z0 the voltage gain is
    // A = (1/Rf - Gm) / (1/Rf + GL), Rin = 1 / (Gm/beta + (1 - A) / Rf),
    // S21 = 2 A Rin / (Rin + Z0) and Rout = Rc || (Rf + Z0) / (1 + Gm Z0)
    // for beta without limit.

    // Ic of 10 A makes 1/gm 2.6 mohm, and Rc of 1 Mohm leaves the output to
    // the port alone, so the stage is the ideal one: Z0^2 = Rf Re matches
    // both ports and S21 = 1 - Rf/Z0 = -9 (19.085 dB, 19.082 dB solved).
    #[test]
    fn ideal_limit_matches_and_gains_one_minus_rf_over_z0() {
        let model = Ideal {
            beta: 1e9,
            ..Ideal::new()
        };
        let vcc = 10.0 * 1.000005e6 + 1.0;
        let analysis = analyse(&design(), &Values::new(500.0, 5.0, 1e6), &model, vcc).unwrap();
        assert!(close(analysis.bias.ic, 10.0, 1e-3), "{:?}", analysis.bias);
        let s = analysis.s_reference;
        assert!((s[1][0] - Complex64::new(-9.0, 0.0)).norm() < 0.01, "{s:?}");
        assert!(
            (analysis.prediction.s21_db - 19.085).abs() < 0.01,
            "{}",
            analysis.prediction.s21_db
        );
        assert!(s[0][0].norm() < 1e-3 && s[1][1].norm() < 1e-3, "{s:?}");
        assert!((analysis.prediction.rin_ohm - 50.0).abs() < 0.1);
        assert!((analysis.prediction.rout_ohm - 50.0).abs() < 0.1);
        assert!(analysis.prediction.phase_margin_deg.is_nan());
    }

    // Same point with beta 100: Gm = 1 / 5.05259 = 0.197918 S,
    // A = (0.002 - 0.197918) / 0.022001 = -8.90498,
    // Rin = 1 / (0.00197918 + 9.90498 / 500) = 45.8944 ohm,
    // S21 = 2 x -8.90498 x 45.8944 / 95.8944 = -8.52373 (18.613 dB).
    #[test]
    fn finite_beta_against_hand_calculation() {
        let vcc = 10.0 * 1.01 * 1.000005e6 + 50.0 + 1.0;
        let analysis =
            analyse(&design(), &Values::new(500.0, 5.0, 1e6), &Ideal::new(), vcc).unwrap();
        let s = analysis.s_reference;
        assert!(close(s[1][0].re, -8.52373, 1e-4), "{s:?}");
        assert!(
            close(analysis.prediction.rin_ohm, 45.8944, 1e-4),
            "{}",
            analysis.prediction.rin_ohm
        );
    }

    // Ic = 10 mA with Rc = 400 needs VCC = 405 x 10 mA + Vt ln(1e14) =
    // 4.88331 V. Then re_total = Re + 1/gm = 5 + 2.585 = 7.585 ohm,
    // GL = 0.0225 S, A = (0.002 - 0.131839) / 0.0245 = -5.29956,
    // Rin = 500 / 6.29956 = 79.3707 ohm,
    // S21 = 2 x -5.29956 x 79.3707 / 129.3707 = -6.50270 (16.262 dB),
    // Rout = 400 || 550 / 7.59195 = 400 || 72.4452 = 61.3363 ohm.
    #[test]
    fn finite_gm_uses_re_plus_one_over_gm() {
        let model = Ideal {
            beta: 1e9,
            ..Ideal::new()
        };
        let vcc = 405.0 * 10e-3 + VT * 1e14f64.ln();
        let analysis = analyse(&design(), &Values::new(500.0, 5.0, 400.0), &model, vcc).unwrap();
        assert!(close(analysis.bias.ic, 10e-3, 1e-6), "{:?}", analysis.bias);
        assert!(
            close(analysis.s_reference[1][0].re, -6.50270, 1e-5),
            "{:?}",
            analysis.s_reference
        );
        assert!((analysis.prediction.s21_db - 16.262).abs() < 0.001);
        assert!(
            close(analysis.prediction.rin_ohm, 79.3707, 1e-5),
            "{}",
            analysis.prediction.rin_ohm
        );
        assert!(
            close(analysis.prediction.rout_ohm, 61.3363, 1e-5),
            "{}",
            analysis.prediction.rout_ohm
        );
    }

    // The same 10 mA point with beta 100, rb = 30 ohm and re = 2 ohm, so
    // VCC = 405 x 10.1 mA + 500 x 0.1 mA + Vt ln(1e14) = 4.97381 V. The base
    // branch is rb + rpi + (1 + beta)(Re + re) = 30 + 258.5 + 707 = 995.5 ohm,
    // so Gb = 1.00452 mS and Gm = 100 Gb = 0.100452 S.
    // A = (0.002 - 0.100452) / 0.0245 = -4.01845,
    // Rin = 1 / (0.00100452 + 5.01845 / 500) = 90.5681 ohm,
    // S21 = 2 x -4.01845 x 90.5681 / 140.5681 = -5.17818 (14.284 dB).
    // At the output v(IN) / v(OUT) = 0.002 / 0.0230045 = 0.0869394, and
    // Rout = 1 / (0.0025 + 0.913061 / 500 + 0.100452 x 0.0869394) = 76.5734 ohm.
    #[test]
    fn ohmic_resistances_against_hand_calculation() {
        let model = Ideal {
            rb: 30.0,
            re: 2.0,
            ..Ideal::new()
        };
        let vcc = 405.0 * 10.1e-3 + 500.0 * 0.1e-3 + VT * 1e14f64.ln();
        let analysis = analyse(&design(), &Values::new(500.0, 5.0, 400.0), &model, vcc).unwrap();
        assert!(close(analysis.bias.ic, 10e-3, 1e-6), "{:?}", analysis.bias);
        assert!(
            close(analysis.s_reference[1][0].re, -5.17818, 1e-5),
            "{:?}",
            analysis.s_reference
        );
        assert!(
            close(analysis.prediction.rin_ohm, 90.5681, 1e-5),
            "{}",
            analysis.prediction.rin_ohm
        );
        assert!(
            close(analysis.prediction.rout_ohm, 76.5734, 1e-5),
            "{}",
            analysis.prediction.rout_ohm
        );
    }

    // The finite-gm point of 10 mA with cmu = 100 fF and rb = 0, so cmu
    // lies across Rf: Yf = 0.002 + j 0.000628319 S at 1 GHz.
    // A = (Yf - 0.131839) / (Yf + 0.0225) = -5.29542 + j 0.161450,
    // Yin = (1 - A) Yf = 0.0126923 + j 0.00363263 S,
    // S21 = 2 A / (1 + Z0 Yin) = -6.37840 + j 0.906280 (16.181 dB).
    #[test]
    fn feedback_capacitance_at_one_gigahertz() {
        let model = Ideal {
            beta: 1e9,
            cmu: 100e-15,
            ..Ideal::new()
        };
        let vcc = 405.0 * 10e-3 + VT * 1e14f64.ln();
        let analysis = analyse(&design(), &Values::new(500.0, 5.0, 400.0), &model, vcc).unwrap();
        let s21 = analysis.s_reference[1][0];
        assert!(
            (s21 - Complex64::new(-6.37840, 0.906280)).norm() < 1e-4,
            "{s21}"
        );
        assert!((analysis.prediction.s21_db - 16.181).abs() < 0.001);
    }

    // -----------------------------------------------------------------------
    // Bandwidth
    // -----------------------------------------------------------------------
    // With Re of 1 mohm the emitter is at ground and cpi is the only
    // capacitance, so IN carries a single pole at G_B / (2 pi cpi), where
    // G_B = 1/Z0 + 1/rpi + (1 - A)/Rf. S21 is 3 dB below its 1 GHz value at
    // f = fp sqrt(10^0.3 (1 + (1 GHz / fp)^2) - 1).

    fn single_pole(corner_hz: f64) -> (Analysis, f64) {
        let values = Values::new(500.0, 1e-3, 400.0);
        let ic = analyse(&design(), &values, &Ideal::new(), 3.3)
            .unwrap()
            .bias
            .ic;
        let gm = ic / VT;
        let rpi = 100.0 / gm;
        let gain = (1.0 / 500.0 - gm) / (1.0 / 500.0 + 1.0 / 400.0 + 1.0 / Z0);
        let node = 1.0 / Z0 + 1.0 / rpi + (1.0 - gain) / 500.0;

        let ratio = 10f64.powf(0.3);
        let pole = ((corner_hz * corner_hz - ratio * 1e18) / (ratio - 1.0)).sqrt();
        let model = Ideal {
            cpi: node / (2.0 * std::f64::consts::PI * pole),
            ..Ideal::new()
        };
        let analysis = analyse(&design(), &values, &model, 3.3).unwrap();
        (analysis, pole)
    }

    #[test]
    fn single_pole_corner_within_five_percent() {
        let (analysis, pole) = single_pole(10e9);
        assert!(analysis.bandwidth.crossed);
        let expected = pole * (10f64.powf(0.3) * (1.0 + (1e9 / pole).powi(2)) - 1.0).sqrt();
        assert!(close(expected, 10e9, 1e-9));
        assert!(
            close(analysis.prediction.bandwidth.hz, 10e9, 0.05),
            "{}",
            analysis.prediction.bandwidth.hz
        );
    }

    #[test]
    fn corner_just_inside_the_span_is_found() {
        let (analysis, _) = single_pole(0.97 * HIGHEST_HZ);
        assert!(analysis.bandwidth.crossed);
        assert!(
            close(analysis.prediction.bandwidth.hz, 0.97 * HIGHEST_HZ, 0.02),
            "{}",
            analysis.prediction.bandwidth.hz
        );
    }

    #[test]
    fn corner_just_past_the_span_is_capped_and_flagged() {
        let (analysis, _) = single_pole(1.03 * HIGHEST_HZ);
        assert!(!analysis.bandwidth.crossed);
        assert_eq!(analysis.prediction.bandwidth.hz, HIGHEST_HZ);
    }

    #[test]
    fn no_capacitance_never_falls() {
        let analysis = analyse(
            &design(),
            &Values::new(500.0, 5.0, 400.0),
            &Ideal::new(),
            3.3,
        )
        .unwrap();
        assert_eq!(
            analysis.bandwidth,
            Bandwidth {
                hz: HIGHEST_HZ,
                crossed: false
            }
        );
    }

    // -----------------------------------------------------------------------
    // Description
    // -----------------------------------------------------------------------

    fn error(text: &str, values: &Values) -> String {
        let design = parse(text).unwrap();
        format!(
            "{:#}",
            analyse(&design, values, &Ideal::new(), 3.3).unwrap_err()
        )
    }

    #[test]
    fn missing_device_is_named() {
        let text = STAGE.replace("name = \"Rc\"", "name = \"Rbias\"");
        let e = error(&text, &Values::new(500.0, 5.0, 400.0));
        assert!(e.contains("no device Rc"), "{e}");
    }

    #[test]
    fn missing_value_is_named() {
        let values = Values(BTreeMap::from([("Rf".into(), 500.0), ("Rc".into(), 400.0)]));
        let e = error(STAGE, &values);
        assert!(
            e.contains("device Re") && e.contains("no value for Re"),
            "{e}"
        );
    }

    #[test]
    fn resistance_not_positive_fails() {
        for value in [0.0, -5.0, f64::NAN] {
            let e = error(STAGE, &Values::new(500.0, value, 400.0));
            assert!(
                e.contains("device Re") && e.contains("not a positive number"),
                "{e}"
            );
        }
    }

    #[test]
    fn wrong_topology_fails() {
        let e = error(
            &STAGE.replace("topology = \"feedback_stage\"", "topology = \"darlington\""),
            &Values::new(500.0, 5.0, 400.0),
        );
        assert!(e.contains("topology darlington"), "{e}");
    }

    #[test]
    fn rf_away_from_base_fails() {
        let text = STAGE.replace(
            "nets = { plus = \"OUT\", minus = \"IN\" }",
            "nets = { plus = \"OUT\", minus = \"e1\" }",
        );
        let e = error(&text, &Values::new(500.0, 5.0, 400.0));
        assert!(
            e.contains("device Rf") && e.contains("must join nets OUT and IN"),
            "{e}"
        );
    }

    #[test]
    fn re_off_the_emitter_fails() {
        let text = STAGE.replace(
            "nets = { plus = \"e1\", minus = \"VSS\" }",
            "nets = { plus = \"e1\", minus = \"IN\" }",
        );
        let text = text + "[[device]]\nname = \"Cdec\"\nkind = \"cap_cmim\"\nw = 10\nl = 10\ncount = 1\nnets = { top = \"VCC\", bottom = \"VSS\" }\n";
        let e = error(&text, &Values::new(500.0, 5.0, 400.0));
        assert!(
            e.contains("device Re") && e.contains("must join nets e1 and VSS"),
            "{e}"
        );
    }

    #[test]
    fn q1_of_wrong_kind_fails() {
        let text = STAGE
            .replace(
                "kind = \"npn13g2\"\n        nx = 8\n        count = 1",
                "kind = \"rppd\"\n        w = 1.0\n        l = 1.0\n        segments = 1",
            )
            .replace(
                "nets = { c = \"OUT\", b = \"IN\", e = \"e1\" }",
                "nets = { plus = \"e1\", minus = \"IN\" }",
            );
        let e = error(&text, &Values::new(500.0, 5.0, 400.0));
        assert!(e.contains("device Q1") && e.contains("npn13g2"), "{e}");
    }
}
