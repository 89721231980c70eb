// ---------------------------------------------------------------------------
// dc.rs : operating point bench figures
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Result};

use crate::spice::data::Table;

pub const DATA: &str = "op.dat";
pub const SUPPLY: &str = "i(vcc_ext)";

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Role {
    Core,
    Servo,
    Clamp,
}

pub struct Hbt {
    pub name: &'static str,
    pub collector: &'static str,
    pub base: &'static str,
    pub emitter: &'static str,
    pub nx: u32,
    pub role: Role,
}

// Every Q2 instance shares OUT, e1 and e2 and carries a third of the
// current, so one entry of a single Nx = 10 device covers them all.
#[rustfmt::skip]
pub const HBTS: [Hbt; 15] = [
    Hbt { name: "Q1",  collector: "v(xdut.c1)", base: "v(xdut.b1)", emitter: "v(xdut.e1)",   nx: 10, role: Role::Core  },
    Hbt { name: "Q2",  collector: "v(out)",     base: "v(xdut.e1)", emitter: "v(xdut.e2)",   nx: 10, role: Role::Core  },
    Hbt { name: "Qsh", collector: "v(out)",     base: "v(xdut.kn)", emitter: "v(vss)",       nx: 10, role: Role::Clamp },
    Hbt { name: "Qia", collector: "v(xdut.cf)", base: "v(xdut.sl)", emitter: "v(xdut.fa)",   nx: 4,  role: Role::Servo },
    Hbt { name: "Qib", collector: "v(xdut.cf)", base: "v(xdut.rl)", emitter: "v(xdut.fb)",   nx: 4,  role: Role::Servo },
    Hbt { name: "Qm3", collector: "v(xdut.m3)", base: "v(xdut.m3)", emitter: "v(xdut.m2)",   nx: 1,  role: Role::Servo },
    Hbt { name: "Qm2", collector: "v(xdut.m2)", base: "v(xdut.m2)", emitter: "v(xdut.m1)",   nx: 1,  role: Role::Servo },
    Hbt { name: "Qm1", collector: "v(xdut.m1)", base: "v(xdut.m1)", emitter: "v(vss)",       nx: 10, role: Role::Servo },
    Hbt { name: "Qt",  collector: "v(xdut.t)",  base: "v(xdut.m1)", emitter: "v(vss)",       nx: 10, role: Role::Servo },
    Hbt { name: "Qa",  collector: "v(xdut.ka)", base: "v(xdut.fa)", emitter: "v(xdut.t)",    nx: 4,  role: Role::Servo },
    Hbt { name: "Qb",  collector: "v(xdut.kb)", base: "v(xdut.fb)", emitter: "v(xdut.t)",    nx: 4,  role: Role::Servo },
    Hbt { name: "Qka", collector: "v(xdut.cf)", base: "v(xdut.sd)", emitter: "v(xdut.ka)",   nx: 1,  role: Role::Servo },
    Hbt { name: "Qkb", collector: "v(xdut.kc)", base: "v(xdut.rd)", emitter: "v(xdut.kb)",   nx: 1,  role: Role::Servo },
    Hbt { name: "Qcd", collector: "v(vcc)",     base: "v(vcc)",     emitter: "v(xdut.cf)",   nx: 1,  role: Role::Servo },
    Hbt { name: "Qf",  collector: "v(xdut.cf)", base: "v(xdut.gi)", emitter: "v(xdut.bias)", nx: 1,  role: Role::Servo },
];

/// Node vectors of every HBT terminal, each once, in table order.
pub fn hbt_vectors() -> Vec<&'static str> {
    let mut vectors: Vec<&'static str> = Vec::new();
    for hbt in &HBTS {
        for vector in [hbt.collector, hbt.base, hbt.emitter] {
            if !vectors.contains(&vector) {
                vectors.push(vector);
            }
        }
    }
    vectors
}

/// Rest level of OUT that the servo holds, from design/darlington.toml.
pub const OUT_TARGET_V: f64 = 0.85;

/// Resistances that set the output's ceiling, read by the deck from the
/// kit's own models at the corner: Rbias (both segments) and Rf.
pub const CEILING_LOADS: [&str; 2] = ["rbias", "rf"];

/// The ceiling of plan section 1.2: with Q2 cut off, Rbias's current flows
/// into the 50 ohm load and Rf, so OUT can rise to
/// Vout + Ic2 x (Rbias || 50 || Rf). Ic2 is taken as Rbias's current, which
/// leaves out the clamp divider and the sense resistor (well under 1 %).
pub fn ceiling(vcc: f64, out: f64, rbias: f64, rf: f64) -> Result<f64> {
    if !(rbias > 0.0 && rf > 0.0 && rbias.is_finite() && rf.is_finite()) {
        bail!("Rbias {rbias} ohm and Rf {rf} ohm must be positive");
    }
    let load = 1.0 / (1.0 / rbias + 1.0 / 50.0 + 1.0 / rf);
    Ok(out + (vcc - out) / rbias * load)
}

/// Schematic rest point at tt_27 of every HBT terminal, for the tests of
/// the benches that write them.
#[cfg(test)]
#[rustfmt::skip]
pub(crate) const REST: [(&str, f64); 24] = [
    ("v(xdut.c1)", 1.5322), ("v(xdut.b1)", 1.6930), ("v(xdut.e1)", 0.8624), ("v(out)", 0.8480),
    ("v(xdut.e2)", 0.0226), ("v(xdut.kn)", 0.6682), ("v(vss)", 0.0), ("v(xdut.cf)", 2.5366),
    ("v(xdut.sl)", 1.9576), ("v(xdut.fa)", 1.2701), ("v(xdut.rl)", 1.9443), ("v(xdut.fb)", 1.2571),
    ("v(xdut.m3)", 2.1792), ("v(xdut.m2)", 1.4528), ("v(xdut.m1)", 0.7264), ("v(xdut.t)", 0.5565),
    ("v(xdut.ka)", 1.2632), ("v(xdut.kb)", 1.2623), ("v(xdut.sd)", 1.9766), ("v(xdut.kc)", 2.2242),
    ("v(xdut.rd)", 1.9628), ("v(xdut.gi)", 2.4406), ("v(xdut.bias)", 1.6959), ("v(vcc)", 3.3),
];

pub fn figures(table: &Table) -> Result<Vec<(String, f64)>> {
    // ngspice gives a source's current flowing into its positive node
    let icc_ma = -1e3 * table.single(SUPPLY)?;
    let out = table.single("v(out)")?;
    let vcc = table.single("v(vcc)")?;

    let mut vce = Vec::with_capacity(HBTS.len());
    for hbt in &HBTS {
        vce.push(table.single(hbt.collector)? - table.single(hbt.emitter)?);
    }
    let vce_max = vce.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let vce_min = vce.iter().copied().fold(f64::INFINITY, f64::min);
    let vceil = ceiling(vcc, out, table.single("rbias")?, table.single("rf")?)?;

    Ok(vec![
        ("icc_ma".to_string(), icc_ma),
        ("hbt_vce_max_v".to_string(), vce_max),
        ("hbt_vce_min_v".to_string(), vce_min),
        ("out_v".to_string(), out),
        ("out_error_mv".to_string(), 1e3 * (out - OUT_TARGET_V).abs()),
        ("vceil_v".to_string(), vceil),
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
    use crate::design::{self, Kind};


    /// The rest point with some nodes moved.
    fn point(icc_a: f64, set: &[(&str, f64)]) -> Table {
        let vectors = hbt_vectors();
        let values: Vec<String> = vectors
            .iter()
            .map(|vector| {
                let moved = set.iter().find(|(name, _)| name == vector);
                let rest = REST.iter().find(|(name, _)| name == vector).unwrap();
                moved.unwrap_or(rest).1.to_string()
            })
            .collect();
        let header = format!(" i(vcc_ext) rbias rf {}\n", vectors.join(" "));
        let text = format!("{header}{icc_a} 180 385 {}\n", values.join(" "));
        Table::parse(Path::new("case/op.dat"), &text).unwrap()
    }

    fn figure(figures: &[(String, f64)], name: &str) -> f64 {
        figures.iter().find(|(known, _)| known == name).unwrap().1
    }

    #[test]
    fn supply_current_is_positive_into_block() {
        let figures = figures(&point(-19.3e-3, &[])).unwrap();
        assert!((figure(&figures, "icc_ma") - 19.3).abs() < 1e-9);
    }

    #[test]
    fn vce_extremes_in_both_orders() {
        // Q1's collector c1 and Qkb's kc belong to no other HBT
        for (first, second) in [(0.3, 1.4), (1.4, 0.3)] {
            let figures = figures(&point(-20e-3, &[("v(xdut.c1)", 0.8624 + first), ("v(xdut.kc)", 1.2623 + second)])).unwrap();
            assert!((figure(&figures, "hbt_vce_max_v") - 1.4).abs() < 1e-9);
            assert!((figure(&figures, "hbt_vce_min_v") - 0.3).abs() < 1e-9);
        }
    }

    #[test]
    fn servo_and_clamp_hbts_count() {
        // bias is Qf's emitter only, and OUT is Qsh's collector as well as Q2's
        let high = figures(&point(-20e-3, &[("v(xdut.bias)", 2.5366 - 1.45)])).unwrap();
        assert!((figure(&high, "hbt_vce_max_v") - 1.45).abs() < 1e-9);
        let low = figures(&point(-20e-3, &[("v(out)", 0.25), ("v(xdut.e2)", 0.0)])).unwrap();
        assert!((figure(&low, "hbt_vce_min_v") - 0.25).abs() < 1e-9);
    }

    #[test]
    fn rest_error_either_side_of_target() {
        for out in [0.799, 0.901] {
            let figures = figures(&point(-20e-3, &[("v(out)", out)])).unwrap();
            assert!(figure(&figures, "out_error_mv") > 50.0);
            assert!((figure(&figures, "out_v") - out).abs() < 1e-12);
        }
        let figures = figures(&point(-20e-3, &[("v(out)", 0.849)])).unwrap();
        assert!((figure(&figures, "out_error_mv") - 1.0).abs() < 1e-9);
    }

    // By hand: 180 || 50 || 385 ohm is 35.52 ohm, and Rbias carries
    // 2.45 V / 180 ohm = 13.61 mA, so the ceiling is 0.85 + 0.4835 V.
    #[test]
    fn ceiling_matches_hand_value() {
        let vceil = ceiling(3.3, 0.85, 180.0, 385.0).unwrap();
        assert!((vceil - 1.3335).abs() < 5e-4, "{vceil}");
        let figures = figures(&point(-20e-3, &[("v(out)", 0.85)])).unwrap();
        assert!((figure(&figures, "vceil_v") - vceil).abs() < 1e-12);
    }

    #[test]
    fn ceiling_refuses_bad_loads() {
        assert!(ceiling(3.3, 0.85, 0.0, 385.0).is_err());
        assert!(ceiling(3.3, 0.85, 180.0, f64::NAN).is_err());
    }

    #[test]
    fn table_covers_every_hbt_of_the_design() {
        let design = design::load(Path::new("design/darlington.toml")).unwrap();
        let mut names: Vec<&str> = design
            .devices
            .iter()
            .filter(|d| matches!(d.kind, Kind::Npn13g2 { .. }))
            .map(|d| d.name.as_str())
            .collect();
        let mut listed: Vec<&str> = HBTS.iter().map(|hbt| hbt.name).collect();
        names.sort_unstable();
        listed.sort_unstable();
        assert_eq!(names, listed);

        for hbt in &HBTS {
            let device = design.device(hbt.name).unwrap();
            let Kind::Npn13g2 { nx, .. } = device.kind else { unreachable!() };
            assert_eq!(nx, hbt.nx, "{}", hbt.name);
            for (terminal, vector) in [("c", hbt.collector), ("b", hbt.base), ("e", hbt.emitter)] {
                let net = device.net(terminal).to_lowercase();
                let port = ["out", "vss", "vcc"].contains(&net.as_str());
                let expected = if port { format!("v({net})") } else { format!("v(xdut.{net})") };
                assert_eq!(vector, expected, "{} {terminal}", hbt.name);
            }
        }
    }

    #[test]
    fn target_follows_the_description() {
        let design = design::load(Path::new("design/darlington.toml")).unwrap();
        assert_eq!(design.targets.get("vout_rest_v"), Some(&OUT_TARGET_V));
    }

    #[test]
    fn deck_replicas_follow_the_description() {
        let design = design::load(Path::new("design/darlington.toml")).unwrap();
        let deck = std::fs::read_to_string("tb/dc.sp").unwrap();
        for (name, replica) in [("Rbias", "xrbias"), ("Rf", "xrf")] {
            let Kind::Rppd { w, l, segments } = design.device(name).unwrap().kind else { panic!("{name} is not rppd") };
            let size = format!("rppd w={} l={}", crate::views::netlist::um(w), crate::views::netlist::um(l));
            let lines: Vec<&str> = deck.lines().filter(|line| line.starts_with(replica)).collect();
            assert_eq!(lines.len() as u32, segments, "{name}: one replica a segment");
            for line in lines {
                assert!(line.ends_with(&size), "{line} against {size}");
            }
        }
    }

    #[test]
    fn bad_files_fail_and_name_the_file() {
        crate::measure::cases::each_fails(DATA, measure);
    }
}
