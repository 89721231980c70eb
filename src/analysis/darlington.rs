// ---------------------------------------------------------------------------
// darlington.rs : loop-transmission analysis of the Darlington gain block
// ---------------------------------------------------------------------------
// Symbols follow the gain-block article in snake case. The loop is broken
// at Q1's base, where the article applies its test signal.

use std::f64::consts::PI;

use anyhow::{bail, Context, Result};
use num_complex::Complex64;

use super::corner::Passives;
use super::hbt::{HbtModel, HbtPoint};
use super::loopgain::Termination;
use super::nodal::{solve, stamp};
use super::prediction::{bandwidth, Bandwidth, Prediction, REFERENCE_HZ};
use super::wiring::Wiring;
use crate::design::{Design, Kind};

/// Port impedance of the benches and of the article's R_S and R_L, ohm.
pub const Z0: f64 = 50.0;
pub const NOISE_HZ: f64 = 2.0e9;

const BOLTZMANN: f64 = 1.380_649e-23;
const T0_K: f64 = 290.0;

// ---------------------------------------------------------------------------
// Equations of the gain-block article
// ---------------------------------------------------------------------------

pub fn parallel(a: f64, b: f64) -> f64 {
    if a.is_infinite() {
        return b;
    }
    if b.is_infinite() {
        return a;
    }
    a * b / (a + b)
}

/// Terms of the mid-band loop transmission (1), all in ohm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoopTerms {
    pub r_1: f64,
    pub r_in2: f64,
    pub r_e1: f64,
    pub r_l: f64,
    pub r_o: f64,
    pub r_f2: f64,
    pub r_e: f64,
    pub r_e2: f64,
    pub r_in1: f64,
    pub r_f: f64,
}

// (1)
pub fn t_mid(t: &LoopTerms) -> f64 {
    let follower = parallel(t.r_1, t.r_in2) / (parallel(t.r_1, t.r_in2) + t.r_e1);
    let stage = parallel(parallel(t.r_l, t.r_o), t.r_f2) / (t.r_e + t.r_e2);
    let feedback = t.r_in1 / (t.r_in1 + t.r_f);
    -follower * stage * feedback
}

// (2)
pub fn a_cl_ideal(r_f: f64, r_s: f64) -> f64 {
    -r_f / r_s
}

// (3), also with T(f) of (9) in place of T_mid
pub fn a_cl(a_cl_ideal: f64, t: Complex64) -> Complex64 {
    a_cl_ideal * (-t) / (1.0 - t)
}

// (4) and (5)
/// Blackman's relation. The loop transmission is the one with the port
/// open, which is what the article's |T_mid| stands for at an open port.
pub fn blackman(r_open_loop: f64, t: Complex64) -> Complex64 {
    r_open_loop / (1.0 + (-t))
}

// (6)
pub fn sensitivity_re1(r_e1_dyn: f64, t: &LoopTerms, r_e2_total: f64) -> f64 {
    (r_e1_dyn / (parallel(t.r_1, t.r_in2) + r_e1_dyn))
        * (r_e2_total / parallel(parallel(t.r_l, t.r_o), t.r_f))
        * ((t.r_in1 + t.r_f) / t.r_in1)
}

// (7)
pub fn sensitivity_re2(r_e2_dyn: f64, r_e2_ohmic: f64, t: &LoopTerms, r_e1_dyn: f64) -> f64 {
    (r_e2_dyn / (r_e2_ohmic + r_e2_dyn))
        * ((parallel(t.r_1, t.r_in1) + r_e1_dyn) / parallel(t.r_1, t.r_in1))
        * ((t.r_in1 + t.r_f) / t.r_in1)
}

/// Poles and zeros of the time-constant loop gain (9), with the high-pass
/// of the on-chip input capacitor Cin in front. tau_mid (Q1's emitter
/// node) and tau_emitter (inductance in Q2's emitter return) are poles
/// that the article does not name.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct TimeConstants {
    pub f_t1: f64,
    pub f_t2: f64,
    pub tau_in: f64,
    pub tau_out: f64,
    pub tau_mid: f64,
    pub tau_emitter: f64,
    pub tau_z1: f64,
    pub tau_z2: f64,
    pub tau_cin: f64,
}

/// One factor of (9). The article prints it as 1 + j f tau / 2 pi, which
/// puts the corner of a single RC at 4 pi^2 times its true frequency.
pub fn factor(tau: f64, f: f64) -> Complex64 {
    Complex64::new(1.0, 2.0 * PI * f * tau)
}

// (9)
pub fn t_of_f(t_mid: f64, c: &TimeConstants, f: f64) -> Complex64 {
    let one = Complex64::new(1.0, 0.0);
    let transit = |f_t: f64| Complex64::new(1.0, f / f_t);
    let zeros = factor(c.tau_z1, f) * factor(c.tau_z2, f);
    let poles = transit(c.f_t1)
        * transit(c.f_t2)
        * factor(c.tau_in, f)
        * factor(c.tau_out, f)
        * factor(c.tau_mid, f)
        * factor(c.tau_emitter, f);
    let cin = factor(c.tau_cin, f);
    let coupling = if c.tau_cin > 0.0 { (cin - one) / cin } else { one };
    -t_mid.abs() * zeros * coupling / poles
}

// ---------------------------------------------------------------------------
// Wiring of the drawn block
// ---------------------------------------------------------------------------

/// The drawn block's wiring where the analysis places it: series
/// resistance in ohm, node capacitance in farad, inductance in henry.
/// Every net's capacitance is taken to AC ground, coupling included.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct BlockWiring {
    /// IN pin to Q1's base, in series with Rs
    pub r_input: f64,
    /// Q1's emitter to Q2's bases
    pub r_mid: f64,
    /// Q1's emitter to Re1
    pub r_emitter1: f64,
    /// Q2's emitters through Re2 to the VSS pin
    pub r_emitter2: f64,
    /// both ends of Rf
    pub r_feedback: f64,
    /// Rbias to Q2's collectors
    pub r_load: f64,
    /// Rc1 to Q1's collector
    pub r_collector1: f64,
    /// IN and Cin's lower plate net
    pub c_input: f64,
    pub c_base1: f64,
    /// Q1's emitter
    pub c_mid: f64,
    pub c_output: f64,
    /// Q2's emitter return
    pub l_emitter2: f64,
}

impl BlockWiring {
    /// Reads the branches, nets and the q2_emitter loop that the
    /// Darlington's description names. Inductance is left at zero
    /// unless asked for, as the RC extraction has none to compare with.
    pub fn from_wiring(wiring: &Wiring, inductance: bool) -> Result<BlockWiring> {
        let ohms = |names: &[(&str, &str, &str)]| -> Result<f64> {
            names.iter().try_fold(0.0, |sum, &(net, from, to)| {
                wiring
                    .branch(net, from, to)
                    .map(|b| sum + b.ohms)
                    .with_context(|| format!("the wiring has no branch {net}:{from}-{to}, which the Darlington analysis needs"))
            })
        };
        let farads = |nets: &[&str]| -> Result<f64> {
            nets.iter().try_fold(0.0, |sum, net| {
                wiring
                    .capacitance(net)
                    .map(|c| sum + c)
                    .with_context(|| format!("the wiring has no capacitance for net {net}"))
            })
        };
        let l_emitter2 = if inductance {
            wiring
                .loops
                .iter()
                .find(|l| l.name == "q2_emitter")
                .map(|l| l.henries)
                .context("the wiring has no loop q2_emitter")?
        } else {
            0.0
        };

        Ok(BlockWiring {
            r_input: ohms(&[("IN", "pin", "Cin"), ("inb", "Cin", "Rs"), ("b1", "Rs", "Q1")])?,
            r_mid: ohms(&[("e1", "Q1", "Q2")])?,
            r_emitter1: ohms(&[("e1", "Q1", "Re1")])?,
            r_emitter2: ohms(&[("e2", "Q2", "Re2"), ("VSS", "Re2", "pin")])?,
            r_feedback: ohms(&[("OUT", "pin", "Rf"), ("IN", "pin", "Rf")])?,
            r_load: ohms(&[("OUT", "Rbias", "Q2")])?,
            r_collector1: ohms(&[("c1", "Rc1", "Q1")])?,
            c_input: farads(&["IN", "inb"])?,
            c_base1: farads(&["b1"])?,
            c_mid: farads(&["e1"])?,
            c_output: farads(&["OUT"])?,
            l_emitter2,
        })
    }
}

// ---------------------------------------------------------------------------
// Values of the description at one corner
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Values {
    pub r_f: f64,
    pub r_s: f64,
    pub r_e1: f64,
    pub r_e2: f64,
    pub r_c1: f64,
    pub r_bias: f64,
    pub r_b: f64,
    /// Rest level of OUT that the servo holds
    pub v_out: f64,
    pub c_in: f64,
    pub c_c1: f64,
    pub q1_nx: u32,
    pub q2_nx: u32,
    pub q2_count: u32,
    pub vcc: f64,
}

fn npn(design: &Design, name: &str) -> Result<(u32, u32)> {
    match design.device(name).map(|d| &d.kind) {
        Some(Kind::Npn13g2 { nx, count }) => Ok((*nx, *count)),
        Some(_) => bail!("device {name} is not an npn13g2"),
        None => bail!("{}: no device {name}, which the Darlington analysis needs", design.name),
    }
}

impl Values {
    pub fn read(design: &Design, passives: &dyn Passives, vcc: f64) -> Result<Values> {
        let resistor = |name: &str| -> Result<f64> {
            let device = design
                .device(name)
                .with_context(|| format!("{}: no device {name}, which the Darlington analysis needs", design.name))?;
            passives.resistance(device)
        };
        let capacitor = |name: &str| -> Result<f64> {
            let device = design
                .device(name)
                .with_context(|| format!("{}: no device {name}, which the Darlington analysis needs", design.name))?;
            passives.capacitance(device)
        };

        let (q1_nx, q1_count) = npn(design, "Q1")?;
        if q1_count != 1 {
            bail!("device Q1: the analysis takes one Q1, the description has {q1_count}");
        }
        let (q2_nx, q2_count) = npn(design, "Q2")?;
        let v_out = *design
            .targets
            .get("vout_rest_v")
            .with_context(|| format!("{}: no target vout_rest_v, the rest level the servo holds", design.name))?;

        Ok(Values {
            r_f: resistor("Rf")?,
            r_s: resistor("Rs")?,
            r_e1: resistor("Re1")?,
            r_e2: resistor("Re2")?,
            r_c1: resistor("Rc1")?,
            r_bias: resistor("Rbias")?,
            r_b: resistor("Rb")?,
            v_out,
            c_in: capacitor("Cin")?,
            c_c1: capacitor("Cc1")?,
            q1_nx,
            q2_nx,
            q2_count,
            vcc,
        })
    }

    /// The resistors with the drawn block's series wiring added, as the
    /// operating point sees them.
    pub fn with_wiring(&self, wiring: &BlockWiring) -> Values {
        Values {
            r_f: self.r_f + wiring.r_feedback,
            r_s: self.r_s + wiring.r_input,
            r_e1: self.r_e1 + wiring.r_emitter1,
            r_e2: self.r_e2 + wiring.r_emitter2,
            r_c1: self.r_c1 + wiring.r_collector1,
            r_bias: self.r_bias + wiring.r_load,
            ..*self
        }
    }
}

// ---------------------------------------------------------------------------
// Operating point
// ---------------------------------------------------------------------------

/// DC state of the block with OUT held at its rest level by the servo.
/// Currents are per device; icc leaves out the servo and clamp.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OperatingPoint {
    pub ic1: f64,
    pub ic2: f64,
    pub v_bias: f64,
    pub v_b1: f64,
    pub v_e1: f64,
    pub v_e2: f64,
    pub v_c1: f64,
    pub v_out: f64,
    pub icc: f64,
}

/// Keeps trial points of the solve inside the characterised range. The
/// result is looked up again without this, so no clamped value survives.
struct Clamped<'a> {
    model: &'a dyn HbtModel,
}

impl Clamped<'_> {
    fn point(&self, nx: u32, ic: f64, vce: f64) -> Result<HbtPoint> {
        let limits = self.model.limits(nx)?;
        let ic = ic.clamp(limits.ic_min, limits.ic_max);
        let vce = vce.clamp(limits.vce_min, limits.vce_max);
        self.model.point(nx, ic, vce)
    }
}

impl OperatingPoint {
    /// The servo holds OUT, so Rbias's current fixes Q2's, and every level
    /// down the chain (Q1, Q1's base, the bias node) follows. The clamp
    /// divider and the sense resistor take well under 1 % of Rbias's
    /// current and are left out.
    pub fn solve(v: &Values, model: &dyn HbtModel) -> Result<OperatingPoint> {
        let clamped = Clamped { model };
        let count = v.q2_count as f64;
        if !(v.v_out > 0.0 && v.v_out < v.vcc) {
            bail!("rest level {} V of OUT is not between 0 and VCC {} V", v.v_out, v.vcc);
        }

        let v_out = v.v_out;
        let ic2 = (v.vcc - v_out) / v.r_bias / count;
        let mut point2 = clamped.point(v.q2_nx, ic2, 1.0)?;
        let mut v_e2 = 0.0;
        for _ in 0..3 {
            v_e2 = count * (ic2 + point2.ib) * v.r_e2;
            point2 = clamped.point(v.q2_nx, ic2, v_out - v_e2)?;
        }
        let v_e1 = v_e2 + point2.vbe;

        let ie1 = v_e1 / v.r_e1 + count * point2.ib;
        let mut ic1 = ie1;
        let mut point1 = clamped.point(v.q1_nx, ic1, 1.0)?;
        let mut v_c1 = v.vcc;
        for _ in 0..4 {
            ic1 = ie1 - point1.ib;
            v_c1 = v.vcc - v.r_c1 * ic1;
            point1 = clamped.point(v.q1_nx, ic1, v_c1 - v_e1)?;
        }
        let v_b1 = v_e1 + point1.vbe;
        let v_bias = v_b1 + v.r_b * point1.ib;
        let icc = count * ic2 + ic1 + point1.ib;
        let op = OperatingPoint { ic1, ic2, v_bias, v_b1, v_e1, v_e2, v_c1, v_out, icc };

        // the solution, looked up without clamping
        model.point(v.q2_nx, op.ic2, op.vce2()).context("Q2 at the solved operating point")?;
        model.point(v.q1_nx, op.ic1, op.vce1()).context("Q1 at the solved operating point")?;
        Ok(op)
    }

    pub fn vce1(&self) -> f64 {
        self.v_c1 - self.v_e1
    }

    pub fn vce2(&self) -> f64 {
        self.v_out - self.v_e2
    }
}

// ---------------------------------------------------------------------------
// Small-signal analysis
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Analysis {
    /// Resistors of the description, without the wiring
    pub values: Values,
    pub wiring: BlockWiring,
    pub op: OperatingPoint,
    pub q1: HbtPoint,
    pub q2: HbtPoint,
    pub temp_c: f64,
    /// Terms of (1) with the 50 ohm source and load in place
    pub terms: LoopTerms,
    pub t_mid: f64,
    /// T_mid with the input port open, for (4)
    pub t_mid_in_open: f64,
    /// T_mid with the output port open, for (5)
    pub t_mid_out_open: f64,
    pub r_inol: f64,
    pub r_outol: f64,
    pub a_cl_ideal: f64,
    pub s_re1: f64,
    pub s_re2: f64,
    /// Time constants of (9) with both ports terminated
    pub time_constants: TimeConstants,
    /// Time constants of (9) in each termination of Termination::ALL
    pub loop_constants: [TimeConstants; 3],
}

impl Analysis {
    pub fn new(
        design: &Design,
        passives: &dyn Passives,
        model: &dyn HbtModel,
        vcc: f64,
        temp_c: f64,
        wiring: &BlockWiring,
    ) -> Result<Analysis> {
        let values = Values::read(design, passives, vcc)?;
        let op = OperatingPoint::solve(&values.with_wiring(wiring), model)?;
        let q1 = model.point(values.q1_nx, op.ic1, op.vce1()).context("Q1 at the solved operating point")?;
        let q2_one = model.point(values.q2_nx, op.ic2, op.vce2()).context("Q2 at the solved operating point")?;
        let q2 = q2_one.in_parallel(values.q2_count);
        Ok(Analysis::from_points(values, *wiring, op, q1, q2, temp_c))
    }

    /// Analysis at a known operating point; q2 stands for all Q2 devices.
    pub fn from_points(values: Values, wiring: BlockWiring, op: OperatingPoint, q1: HbtPoint, q2: HbtPoint, temp_c: f64) -> Analysis {
        let w = &wiring;
        let v = &values.with_wiring(w);
        let beta1 = q1.beta;
        let beta2 = q2.beta;

        // input side: Q1's base looks into Re1 and Q2's base
        let r_in2 = q2.rb + w.r_mid + q2.rpi + (beta2 + 1.0) * (q2.re + v.r_e2);
        let r_base1 = q1.rb + q1.rpi + (beta1 + 1.0) * (q1.re + parallel(v.r_e1, r_in2));

        // Rb returns to the bias node, which the servo's follower holds at AC ground
        let z_base = parallel(r_base1, v.r_b);
        let r_in1 = |r_source: f64| parallel(r_source, v.r_s + z_base);
        let base_share = z_base / (v.r_s + z_base);

        // emitter-side resistances, base resistances seen through beta
        let r_e1_dyn = 1.0 / q1.gm;
        let r_e1 = r_e1_dyn + q1.re + q1.rb / (beta1 + 1.0);
        let r_drive2 = parallel(v.r_e1, r_e1);
        let r_e2_dyn = 1.0 / q2.gm;
        let r_e2 = r_e2_dyn + (q2.rb + w.r_mid + r_drive2) / (beta2 + 1.0);
        let r_e = v.r_e2 + q2.re;

        let r_o = f64::INFINITY;
        let terms_for = |r_source: f64, r_load: f64| {
            let r_in1 = r_in1(r_source);
            LoopTerms {
                r_1: v.r_e1,
                r_in2,
                r_e1,
                r_l: parallel(r_load, v.r_bias),
                r_o,
                r_f2: v.r_f + r_in1,
                r_e,
                r_e2,
                r_in1,
                r_f: v.r_f,
            }
        };
        let loop_with = |r_source: f64, r_load: f64| t_mid(&terms_for(r_source, r_load)) * base_share;

        let terms = terms_for(Z0, Z0);
        let t_mid_ported = loop_with(Z0, Z0);
        let t_mid_in_open = loop_with(f64::INFINITY, Z0);
        let t_mid_out_open = loop_with(Z0, f64::INFINITY);

        // open-loop port resistances, Q2's transconductance removed
        let r_inol = parallel(v.r_f + parallel(Z0, v.r_bias), v.r_s + z_base);
        let r_outol = parallel(v.r_bias, v.r_f + parallel(Z0, v.r_s + z_base));

        let s_re1 = sensitivity_re1(r_e1, &terms, r_e + r_e2);
        let s_re2 = sensitivity_re2(r_e2, r_e, &terms, r_e1);

        // Node time constants of (9), each capacitance times the
        // resistance it sees with the loop broken and the others open, for
        // the source and load resistances at the ports (infinite where a
        // port is open). Q2 is a current source into OUT, which sees the
        // load, Rbias and Rf, and its collector-substrate capacitance sits
        // there too.
        let z_e1 = parallel(v.r_e1, r_in2);
        let c_base = q1.cmu + q1.cpi / (1.0 + q1.gm * z_e1) + w.c_base1;
        // Cmu2 spans Q2's gain from its base, fed by Q1's emitter
        let r_base2 = parallel(r_drive2 + w.r_mid + q2.rb, q2.rpi + (beta2 + 1.0) * (q2.re + v.r_e2));
        let gm_stage = 1.0 / (r_e + r_e2);
        let constants_for = |r_source: f64, r_load: f64| {
            let r_load = parallel(r_load, v.r_bias);
            let r_source_side = parallel(r_source, v.r_f + r_load);
            let r_input_node = parallel(r_source_side, v.r_s + z_base);
            let r_base_node = parallel(v.r_s + r_source_side, z_base);
            let r_out_node = parallel(r_load, v.r_f + parallel(r_source, v.r_s + z_base));
            let r_mu2 = r_base2 + r_out_node + gm_stage * r_base2 * r_out_node;
            TimeConstants {
                f_t1: q1.ft,
                f_t2: q2.ft,
                tau_in: r_input_node * w.c_input + r_base_node * c_base,
                tau_out: r_out_node * (w.c_output + q2.ccs) + r_mu2 * q2.cmu,
                tau_mid: r_drive2 * w.c_mid,
                tau_emitter: w.l_emitter2 / (r_e + r_e2),
                tau_z1: 0.0,
                tau_z2: 0.0,
                tau_cin: v.c_in * (z_base + v.r_s + r_source_side),
            }
        };
        let loop_constants = [
            constants_for(Z0, Z0),
            constants_for(f64::INFINITY, Z0),
            constants_for(Z0, f64::INFINITY),
        ];
        let time_constants = loop_constants[0];

        Analysis {
            values,
            wiring,
            op,
            q1,
            q2,
            temp_c,
            terms,
            t_mid: t_mid_ported,
            t_mid_in_open,
            t_mid_out_open,
            r_inol,
            r_outol,
            a_cl_ideal: a_cl_ideal(v.r_f, Z0),
            s_re1,
            s_re2,
            time_constants,
            loop_constants,
        }
    }

    // (9)
    pub fn loop_gain(&self, f: f64) -> Complex64 {
        t_of_f(self.t_mid, &self.time_constants, f)
    }

    /// Return ratio -T of (9) in one termination of the loop-gain bench,
    /// each with its own T_mid and time constants.
    pub fn return_ratio(&self, termination: Termination, f: f64) -> Complex64 {
        let t_mid = match termination {
            Termination::Ported => self.t_mid,
            Termination::InOpen => self.t_mid_in_open,
            Termination::OutOpen => self.t_mid_out_open,
        };
        -t_of_f(t_mid, &self.loop_constants[termination.index()], f)
    }

    // (3) with (9); twice the gain from the source's open-circuit voltage
    pub fn s21(&self, f: f64) -> Complex64 {
        2.0 * a_cl(self.a_cl_ideal, self.loop_gain(f))
    }

    // (4) with (9)
    pub fn z_in(&self, f: f64) -> Complex64 {
        blackman(self.r_inol, t_of_f(self.t_mid_in_open, &self.time_constants, f))
    }

    // (5) with (9)
    pub fn z_out(&self, f: f64) -> Complex64 {
        blackman(self.r_outol, t_of_f(self.t_mid_out_open, &self.time_constants, f))
    }

    pub fn bandwidth(&self) -> Bandwidth {
        bandwidth(|f| Ok(20.0 * self.s21(f).norm().log10())).expect("a closed form cannot fail")
    }

    /// Phase margin of T(f) in degrees, infinite when |T| stays below 1.
    pub fn phase_margin(&self) -> f64 {
        phase_margin(|f| self.loop_gain(f))
    }

    /// Noise figure at 2 GHz, referred to a 290 K source, in dB.
    pub fn noise_figure_db(&self) -> Result<f64> {
        let budget = self.noise_budget()?;
        Ok(10.0 * (1.0 + budget.iter().map(|(_, share)| share).sum::<f64>()).log10())
    }

    /// Shares of F - 1 at 2 GHz, from a nodal solve of the hybrid-pi
    /// network with the 50 ohm source and a noiseless 50 ohm load.
    /// Correlation between base and collector shot noise, the parasitic
    /// base resistance rbp and the bias node's own noise are left out.
    pub fn noise_budget(&self) -> Result<Vec<(&'static str, f64)>> {
        let network = self.noise_network(NOISE_HZ);
        let transposed: Vec<Vec<Complex64>> =
            (0..NODES).map(|row| (0..NODES).map(|column| network.admittance[column][row]).collect()).collect();
        let mut unit = vec![Complex64::new(0.0, 0.0); NODES];
        unit[OUT] = Complex64::new(1.0, 0.0);
        let to_out = solve(transposed, unit).context("noise network of the Darlington")?;

        let at = |node: Option<usize>| node.map_or(Complex64::new(0.0, 0.0), |n| to_out[n]);
        let source = 4.0 * BOLTZMANN * T0_K / Z0 * to_out[IN].norm_sqr();
        if !(source > 0.0 && source.is_finite()) {
            bail!("the noise network passes no signal from IN to OUT");
        }
        Ok(network
            .sources
            .iter()
            .map(|s| (s.name, s.density * (at(s.to) - at(s.from)).norm_sqr() / source))
            .collect())
    }

    fn noise_network(&self, f: f64) -> NoiseNetwork {
        let w = &self.wiring;
        let v = &self.values.with_wiring(w);
        let (q1, q2) = (&self.q1, &self.q2);
        let kelvin = self.temp_c + 273.15;
        let thermal = |ohm: f64| 4.0 * BOLTZMANN * kelvin * ohm;
        let omega = 2.0 * PI * f;
        let real = |g: f64| Complex64::new(g, 0.0);
        let cap = |c: f64| Complex64::new(0.0, omega * c);
        // an ideal test transistor may have no ohmic resistance
        let ohmic = |r: f64| r.max(1e-3);

        let mut y = vec![vec![Complex64::new(0.0, 0.0); NODES]; NODES];
        let mut sources = Vec::new();
        let mut add = |name: &'static str, from: Option<usize>, to: Option<usize>, density: f64| {
            sources.push(NoiseSource { name, from, to, density });
        };

        // source side
        stamp(&mut y, Some(IN), None, real(1.0 / Z0));
        stamp(&mut y, Some(IN), None, cap(w.c_input));
        stamp(&mut y, Some(IN), Some(INB), cap(v.c_in));
        let series = v.r_s;
        stamp(&mut y, Some(INB), Some(B1), real(1.0 / series));
        add("Rs", Some(INB), Some(B1), thermal(self.values.r_s) / series.powi(2));
        add("input wiring", Some(INB), Some(B1), thermal(w.r_input) / series.powi(2));
        stamp(&mut y, Some(B1), None, real(1.0 / v.r_b) + cap(w.c_base1));
        add("Rb", Some(B1), None, thermal(1.0 / v.r_b));

        // Q1, collector at AC ground
        stamp(&mut y, Some(B1), Some(B1I), real(1.0 / ohmic(q1.rb)));
        add("Q1 rb", Some(B1), Some(B1I), q1.vn_rb / ohmic(q1.rb).powi(2));
        stamp(&mut y, Some(B1I), Some(E1I), real(1.0 / q1.rpi) + cap(q1.cpi));
        stamp(&mut y, Some(B1I), None, cap(q1.cmu));
        y[E1I][B1I] -= q1.gm;
        y[E1I][E1I] += q1.gm;
        add("Q1 collector shot", None, Some(E1I), q1.in_c);
        add("Q1 base shot", Some(B1I), Some(E1I), q1.in_b);
        stamp(&mut y, Some(E1I), Some(E1), real(1.0 / ohmic(q1.re)));
        add("Q1 re", Some(E1I), Some(E1), thermal(1.0 / ohmic(q1.re)));
        stamp(&mut y, Some(E1), None, real(1.0 / v.r_e1) + cap(w.c_mid));
        add("Re1", Some(E1), None, thermal(1.0 / v.r_e1));

        // Q2, all devices as one
        let base2 = ohmic(q2.rb) + w.r_mid;
        stamp(&mut y, Some(E1), Some(B2I), real(1.0 / base2));
        add("Q2 rb", Some(E1), Some(B2I), q2.vn_rb / base2.powi(2));
        add("Q1 emitter wiring", Some(E1), Some(B2I), thermal(w.r_mid) / base2.powi(2));
        stamp(&mut y, Some(B2I), Some(E2I), real(1.0 / q2.rpi) + cap(q2.cpi));
        stamp(&mut y, Some(B2I), Some(OUT), cap(q2.cmu));
        y[E2I][B2I] -= q2.gm;
        y[E2I][E2I] += q2.gm;
        y[OUT][B2I] += q2.gm;
        y[OUT][E2I] -= q2.gm;
        add("Q2 collector shot", Some(OUT), Some(E2I), q2.in_c);
        add("Q2 base shot", Some(B2I), Some(E2I), q2.in_b);
        stamp(&mut y, Some(E2I), Some(E2), real(1.0 / ohmic(q2.re)));
        add("Q2 re", Some(E2I), Some(E2), thermal(1.0 / ohmic(q2.re)));
        let emitter = Complex64::new(v.r_e2, omega * w.l_emitter2);
        stamp(&mut y, Some(E2), None, 1.0 / emitter);
        add("Re2", Some(E2), None, thermal(self.values.r_e2) / emitter.norm_sqr());
        add("Q2 emitter wiring", Some(E2), None, thermal(w.r_emitter2) / emitter.norm_sqr());

        // output side, the load noiseless as in the noise bench
        stamp(&mut y, Some(IN), Some(OUT), real(1.0 / v.r_f));
        add("Rf", Some(IN), Some(OUT), thermal(1.0 / v.r_f));
        stamp(&mut y, Some(OUT), None, real(1.0 / v.r_bias) + cap(w.c_output + q2.ccs));
        add("Rbias", Some(OUT), None, thermal(1.0 / v.r_bias));
        stamp(&mut y, Some(OUT), None, real(1.0 / Z0));

        NoiseNetwork { admittance: y, sources }
    }

    pub fn prediction(&self) -> Prediction {
        Prediction {
            s21_db: 20.0 * self.s21(REFERENCE_HZ).norm().log10(),
            rin_ohm: self.z_in(REFERENCE_HZ).re,
            rout_ohm: self.z_out(REFERENCE_HZ).re,
            bandwidth: self.bandwidth(),
            phase_margin_deg: self.phase_margin(),
        }
    }
}

// ---------------------------------------------------------------------------
// Noise network
// ---------------------------------------------------------------------------

// nodes; an I suffix is a transistor's inner node
const IN: usize = 0;
const INB: usize = 1;
const B1: usize = 2;
const B1I: usize = 3;
const E1I: usize = 4;
const E1: usize = 5;
const B2I: usize = 6;
const E2I: usize = 7;
const E2: usize = 8;
const OUT: usize = 9;
const NODES: usize = 10;

/// Noise current between two nodes (None is ground), A^2/Hz.
struct NoiseSource {
    name: &'static str,
    from: Option<usize>,
    to: Option<usize>,
    density: f64,
}

struct NoiseNetwork {
    admittance: Vec<Vec<Complex64>>,
    sources: Vec<NoiseSource>,
}

// ---------------------------------------------------------------------------
// Frequency-domain helpers
// ---------------------------------------------------------------------------

const POINTS_PER_DECADE: f64 = 200.0;

/// 180 degrees plus the phase of the return ratio -T where |T| first falls
/// through 1, searched from 1 MHz to 1 THz.
pub fn phase_margin(t: impl Fn(f64) -> Complex64) -> f64 {
    let low = 1.0e6;
    let steps = (6.0 * POINTS_PER_DECADE) as usize;
    let mut previous: Option<(f64, Complex64)> = None;
    for k in 0..=steps {
        let f = low * 10f64.powf(k as f64 / POINTS_PER_DECADE);
        let value = t(f);
        if let Some((_, before)) = previous {
            if before.norm() >= 1.0 && value.norm() < 1.0 {
                let weight = before.norm().ln() / (before.norm().ln() - value.norm().ln());
                let phase_before = (-before).arg();
                let mut phase_after = (-value).arg();
                if phase_after - phase_before > PI {
                    phase_after -= 2.0 * PI;
                } else if phase_before - phase_after > PI {
                    phase_after += 2.0 * PI;
                }
                let phase = phase_before + weight * (phase_after - phase_before);
                return 180.0 + phase.to_degrees();
            }
        }
        previous = Some((f, value));
    }
    f64::INFINITY
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::analysis::hbt::HbtLimits;

    fn round_terms() -> LoopTerms {
        LoopTerms {
            r_1: 300.0,
            r_in2: 300.0,
            r_e1: 10.0,
            r_l: 50.0,
            r_o: f64::INFINITY,
            r_f2: 450.0,
            r_e: 3.0,
            r_e2: 2.0,
            r_in1: 50.0,
            r_f: 450.0,
        }
    }

    // (1) by hand: R1 || Rin2 = 150, 150 / 160 = 0.9375;
    // RL || RF2 = 50 * 450 / 500 = 45, 45 / 5 = 9; 50 / 500 = 0.1;
    // T_mid = -0.9375 * 9 * 0.1 = -0.84375
    #[test]
    fn t_mid_by_hand() {
        assert!((t_mid(&round_terms()) + 0.84375).abs() < 1e-12);
    }

    // (2) and (3) by hand: -450 / 50 = -9; T = -1 gives -9 * 1 / 2 = -4.5
    #[test]
    fn closed_loop_gain_by_hand() {
        assert_eq!(a_cl_ideal(450.0, 50.0), -9.0);
        let gain = a_cl(-9.0, Complex64::new(-1.0, 0.0));
        assert!((gain - Complex64::new(-4.5, 0.0)).norm() < 1e-12);
    }

    // (4) by hand: 435 ohm open loop, port-open loop gain 7.7, 435 / 8.7 = 50
    #[test]
    fn blackman_by_hand() {
        let r = blackman(435.0, Complex64::new(-7.7, 0.0));
        assert!((r.re - 50.0).abs() < 1e-9 && r.im.abs() < 1e-12);
    }

    // (6) by hand: 10 / 160 = 0.0625; (3 + 2) / (50 || 450 = 45) = 0.1111;
    // (50 + 450) / 50 = 10; S = 0.0625 * 0.1111 * 10 = 0.069444
    #[test]
    fn sensitivity_re1_by_hand() {
        let s = sensitivity_re1(10.0, &round_terms(), 5.0);
        assert!((s - 0.0625 * (5.0 / 45.0) * 10.0).abs() < 1e-12);
        assert!((s - 0.069444).abs() < 1e-6);
    }

    // (7) by hand: 2 / 5 = 0.4; (300 || 50 = 42.857 + 10) / 42.857 = 1.2333;
    // 10; S = 0.4 * 1.2333 * 10 = 4.9333
    #[test]
    fn sensitivity_re2_by_hand() {
        let s = sensitivity_re2(2.0, 3.0, &round_terms(), 10.0);
        assert!((s - 4.933333).abs() < 1e-5, "{s}");
    }

    // (9) by hand: one pole at 10 GHz alone gives |T| / sqrt(2) there
    #[test]
    fn single_pole_loop_gain() {
        let c = TimeConstants {
            f_t1: 10.0e9,
            f_t2: f64::INFINITY,
            tau_in: 0.0,
            tau_out: 0.0,
            tau_z1: 0.0,
            tau_z2: 0.0,
            tau_cin: 0.0,
            ..Default::default()
        };
        let t = t_of_f(-2.0, &c, 10.0e9);
        assert!((t.norm() - 2.0 / 2f64.sqrt()).abs() < 1e-12);
        assert!((t.arg().to_degrees() - 135.0).abs() < 1e-9);
        let mid = t_of_f(-2.0, &c, 1.0);
        assert!((mid - Complex64::new(-2.0, 0.0)).norm() < 1e-6);
    }

    // Each factor of (9) against one RC of 50 ohm and 200 fF, whose
    // corner is at 15.9 GHz: a pole is the divider Zc / (R + Zc), a zero
    // its inverse and Cin's high-pass R / (R + Zc). The article's printed
    // form 1 + j f tau / 2 pi would sit 39.5 times higher.
    #[test]
    fn each_factor_against_single_rc() {
        let (r, c) = (50.0, 200e-15);
        let bare = TimeConstants { f_t1: f64::INFINITY, f_t2: f64::INFINITY, ..Default::default() };
        let poles: [fn(&mut TimeConstants) -> &mut f64; 4] =
            [|t| &mut t.tau_in, |t| &mut t.tau_out, |t| &mut t.tau_mid, |t| &mut t.tau_emitter];
        let zeros: [fn(&mut TimeConstants) -> &mut f64; 2] = [|t| &mut t.tau_z1, |t| &mut t.tau_z2];
        for f in [1e9, 1.0 / (2.0 * PI * r * c), 60e9] {
            let zc = 1.0 / Complex64::new(0.0, 2.0 * PI * f * c);
            let divider = zc / (r + zc);
            for pick in poles {
                let mut tc = bare;
                *pick(&mut tc) = r * c;
                assert!((t_of_f(-2.0, &tc, f) - (-2.0 * divider)).norm() < 1e-12, "{f}");
            }
            for pick in zeros {
                let mut tc = bare;
                *pick(&mut tc) = r * c;
                assert!((t_of_f(-2.0, &tc, f) - (-2.0 / divider)).norm() < 1e-9, "{f}");
            }
            let coupled = TimeConstants { tau_cin: r * c, ..bare };
            assert!((t_of_f(-2.0, &coupled, f) - (-2.0 * r / (r + zc))).norm() < 1e-12, "{f}");
        }
        let corner = 1.0 / (2.0 * PI * r * c);
        let one = TimeConstants { tau_out: r * c, ..bare };
        assert!((t_of_f(-2.0, &one, corner).norm() - 2.0 / 2f64.sqrt()).abs() < 1e-12);
    }

    // A table window that Q1's rest point just misses, on each side, stops
    // the solve with Q1's name and its Vce
    #[test]
    fn operating_point_just_outside_the_table_fails_with_the_device() {
        let low = Values { r_c1: 650.0, ..values() };
        let op = OperatingPoint::solve(&low, &WIDE).unwrap();
        assert!(op.vce1() + 0.01 < op.vce2(), "{op:?}");
        let window = Ideal { vce_min: op.vce1() + 0.002, vce_max: 1.4 };
        let error = format!("{:#}", OperatingPoint::solve(&low, &window).unwrap_err());
        assert!(error.contains("Q1") && error.contains(&format!("{:.3}", op.vce1())), "{error}");

        let op = OperatingPoint::solve(&values(), &WIDE).unwrap();
        assert!(op.vce1() > op.vce2() + 0.01, "{op:?}");
        let window = Ideal { vce_min: 0.1, vce_max: op.vce1() - 0.002 };
        let error = format!("{:#}", OperatingPoint::solve(&values(), &window).unwrap_err());
        assert!(error.contains("Q1") && error.contains(&format!("{:.3}", op.vce1())), "{error}");
    }

    // two equal poles at 10 GHz and T_mid of 3: |T| = 1 where
    // 1 + (f / 10 GHz)^2 = 3, f = 14.142 GHz, phase of -T there is
    // -2 atan(1.4142) = -109.47 degrees, so the margin is 70.53 degrees
    #[test]
    fn phase_margin_of_two_poles() {
        let c = TimeConstants {
            f_t1: 10.0e9,
            f_t2: 10.0e9,
            tau_in: 0.0,
            tau_out: 0.0,
            tau_z1: 0.0,
            tau_z2: 0.0,
            tau_cin: 0.0,
            ..Default::default()
        };
        let margin = phase_margin(|f| t_of_f(-3.0, &c, f));
        assert!((margin - 70.53).abs() < 0.1, "{margin}");
        assert!(phase_margin(|f| t_of_f(-0.8, &c, f)).is_infinite());
    }

    // ideal exponential transistor, beta 100, no capacitance, with a
    // table window in Vce
    struct Ideal {
        vce_min: f64,
        vce_max: f64,
    }

    const WIDE: Ideal = Ideal { vce_min: 0.1, vce_max: 1.4 };

    const VT: f64 = 0.025;
    const IS: f64 = 1.0e-16;

    impl HbtModel for Ideal {
        fn point(&self, nx: u32, ic: f64, vce: f64) -> Result<HbtPoint> {
            let limits = self.limits(nx)?;
            if ic < limits.ic_min || ic > limits.ic_max || vce < limits.vce_min || vce > limits.vce_max {
                bail!("Nx {nx}: ic {ic:.3e} A or Vce {vce:.3} V outside the table");
            }
            let gm = ic / VT;
            Ok(HbtPoint {
                nx,
                ic,
                vce,
                vbe: VT * (ic / (IS * nx as f64)).ln(),
                ib: ic / 100.0,
                gm,
                rpi: 100.0 / gm,
                beta: 100.0,
                cpi: 0.0,
                cmu: 0.0,
                rb: 0.0,
                re: 0.0,
                ft: 1.0e12,
                in_c: 2.0 * 1.602e-19 * ic,
                in_b: 2.0 * 1.602e-19 * ic / 100.0,
                vn_rb: 0.0,
                ccs: 0.0,
            })
        }

        fn limits(&self, nx: u32) -> Result<HbtLimits> {
            if !(1..=10).contains(&nx) {
                bail!("Nx {nx} is not in the table");
            }
            let n = nx as f64;
            Ok(HbtLimits { ic_min: 1.0e-4 * n, ic_max: 2.8e-3 * n, vce_min: self.vce_min, vce_max: self.vce_max })
        }
    }

    fn values() -> Values {
        Values {
            r_f: 400.0,
            r_s: 1.0,
            r_e1: 250.0,
            r_e2: 2.0,
            r_c1: 500.0,
            r_bias: 180.0,
            r_b: 650.0,
            v_out: 0.85,
            c_in: 10.0e-12,
            c_c1: 10.0e-12,
            q1_nx: 10,
            q2_nx: 10,
            q2_count: 3,
            vcc: 3.3,
        }
    }

    // every branch balances at the solution: Rbias carries the Q2
    // collectors at the rest level, Re1 carries Q1's emitter less Q2's
    // bases, Re2 the Q2 emitters, and the levels follow the ideal Vbe
    #[test]
    fn operating_point_balances() {
        let v = values();
        let op = OperatingPoint::solve(&v, &WIDE).unwrap();
        let vbe = |ic: f64, nx: u32| VT * (ic / (IS * nx as f64)).ln();

        let ib1 = op.ic1 / 100.0;
        let ib2 = op.ic2 / 100.0;
        assert!((3.0 * op.ic2 * v.r_bias - (v.vcc - 0.85)).abs() < 1e-12, "{op:?}");
        assert!((op.v_out - 0.85).abs() < 1e-12);
        assert!((op.v_e2 - 3.0 * 1.01 * op.ic2 * v.r_e2).abs() < 1e-9);
        assert!((op.v_e1 - op.v_e2 - vbe(op.ic2, 10)).abs() < 1e-9);
        assert!((op.ic1 * 1.01 - (op.v_e1 / v.r_e1 + 3.0 * ib2)).abs() < 1e-9);
        assert!((op.v_b1 - op.v_e1 - vbe(op.ic1, 10)).abs() < 1e-9);
        assert!((op.v_bias - op.v_b1 - v.r_b * ib1).abs() < 1e-9);
    }

    // Rbias ten times too small asks Q2 for more than the table holds
    #[test]
    fn operating_point_outside_table_fails() {
        let mut v = values();
        v.r_bias = 18.0;
        let error = format!("{:#}", OperatingPoint::solve(&v, &WIDE).unwrap_err());
        assert!(error.contains("Q2"), "{error}");
    }

    #[test]
    fn rest_level_outside_the_supply_fails() {
        for level in [0.0, 3.3, f64::NAN] {
            let mut v = values();
            v.v_out = level;
            assert!(OperatingPoint::solve(&v, &WIDE).is_err(), "{level}");
        }
    }

    // hand calculation of (1) through the block's own terms: with the ideal
    // transistor at a known point, the loop transmission equals (1) built
    // from the same resistances
    #[test]
    fn block_loop_matches_equation() {
        let mut v = values();
        v.c_in = 1.0e-6;
        let op = OperatingPoint::solve(&v, &WIDE).unwrap();
        let q1 = WIDE.point(10, op.ic1, op.vce1()).unwrap();
        let q2 = WIDE.point(10, op.ic2, op.vce2()).unwrap().in_parallel(3);
        let analysis = Analysis::from_points(v, BlockWiring::default(), op, q1, q2, 27.0);

        let r_in2 = q2.rpi + 101.0 * v.r_e2;
        let r_base1 = q1.rpi + 101.0 * parallel(v.r_e1, r_in2);
        let z_base = parallel(r_base1, v.r_b);
        let r_in1 = parallel(Z0, v.r_s + z_base);
        let follower = parallel(v.r_e1, r_in2) / (parallel(v.r_e1, r_in2) + 1.0 / q1.gm);
        let r_e2 = 1.0 / q2.gm + parallel(v.r_e1, 1.0 / q1.gm) / 101.0;
        let stage = parallel(parallel(Z0, v.r_bias), v.r_f + r_in1) / (v.r_e2 + r_e2);
        let feedback = r_in1 / (r_in1 + v.r_f) * z_base / (v.r_s + z_base);
        assert!((analysis.t_mid + follower * stage * feedback).abs() < 1e-12);

        // mid-band S21 from (3): twice -Rf / 50 * |T| / (1 + |T|)
        let t = follower * stage * feedback;
        let s21 = 2.0 * 8.0 * t / (1.0 + t);
        assert!((analysis.s21(1.0e8).norm() - s21).abs() / s21 < 1e-3);
    }

    fn ideal_analysis(v: Values, wiring: BlockWiring, temp_c: f64) -> Analysis {
        let op = OperatingPoint::solve(&v.with_wiring(&wiring), &WIDE).unwrap();
        let q1 = WIDE.point(10, op.ic1, op.vce1()).unwrap();
        let q2 = WIDE.point(10, op.ic2, op.vce2()).unwrap().in_parallel(3);
        Analysis::from_points(v, wiring, op, q1, q2, temp_c)
    }

    fn share(budget: &[(&str, f64)], name: &str) -> f64 {
        budget.iter().find(|(n, _)| *n == name).unwrap().1
    }

    // The hand values below hold when Q1's base takes no current from the
    // source, so Rb is opened and Cin shorted. A series source at the base
    // then counts (1 + 50 / Rf)^2 times against the source.
    fn open_base() -> Values {
        Values { r_b: 1.0e9, c_in: 1.0e-6, ..values() }
    }

    // Q1's collector shot noise, 2 q Ic / gm^2 = 2 q VT^2 / Ic at the base,
    // against 4 k 290 K 50 ohm, times (1 + 50 / 400)^2. The follower's
    // output resistance also holds the base side's 1 + 50 || 400 ohm over
    // beta + 1, which adds (1 + gm 45.4 / 101)^2.
    #[test]
    fn collector_shot_noise_by_hand() {
        let analysis = ideal_analysis(open_base(), BlockWiring::default(), 27.0);
        let budget = analysis.noise_budget().unwrap();
        let follower = (1.0 + analysis.q1.gm * (1.0 + parallel(50.0, 400.0)) / 101.0).powi(2);
        let hand = 2.0 * 1.602e-19 * VT * VT / analysis.op.ic1 / (4.0 * BOLTZMANN * 290.0 * 50.0) * 1.125f64.powi(2) * follower;
        let ratio = share(&budget, "Q1 collector shot") / hand;
        assert!((ratio - 1.0).abs() < 0.02, "{ratio}");
    }

    // thermal shares follow the absolute temperature, shot noise does not,
    // and resistances in one branch split its share by value
    #[test]
    fn noise_shares_follow_temperature_and_resistance() {
        let wiring = BlockWiring { r_input: 3.0, ..Default::default() };
        let cold = ideal_analysis(values(), wiring, 27.0);
        let hot = Analysis { temp_c: 127.0, ..cold.clone() };
        let (cold, hot) = (cold.noise_budget().unwrap(), hot.noise_budget().unwrap());
        let ratio = share(&hot, "Rf") / share(&cold, "Rf");
        assert!((ratio - 400.15 / 300.15).abs() < 1e-9, "{ratio}");
        assert!((share(&hot, "Q1 collector shot") / share(&cold, "Q1 collector shot") - 1.0).abs() < 1e-12);
        assert!((share(&cold, "input wiring") / share(&cold, "Rs") - 3.0).abs() < 1e-9);
    }

    // One ohm in series with Rs at 125 C: (398.15 / 290) / 50 times
    // (1 + 50 / 400)^2 = 0.034 75 of F - 1 by hand. Rf's direct path adds
    // about 2 percent to the wiring's own share, and the larger source
    // resistance at Q1's base lifts its base and collector shares a little.
    #[test]
    fn one_ohm_of_input_wiring_by_hand() {
        let bare = ideal_analysis(open_base(), BlockWiring::default(), 125.0);
        let wired = ideal_analysis(open_base(), BlockWiring { r_input: 1.0, ..Default::default() }, 125.0);
        let f = |a: &Analysis| 10f64.powf(a.noise_figure_db().unwrap() / 10.0);
        let hand = 398.15 / 290.0 / 50.0 * 1.125f64.powi(2);
        let own = share(&wired.noise_budget().unwrap(), "input wiring") / hand;
        assert!((own - 1.0).abs() < 0.025, "{own}");
        let ratio = (f(&wired) - f(&bare)) / hand;
        assert!(ratio > 1.0 && ratio < 1.07, "{ratio}");
    }
}
