// ---------------------------------------------------------------------------
// dc.rs : operating point bench figures
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::Result;

use crate::measure::data::Table;

pub const DATA: &str = "op.dat";
pub const SUPPLY: &str = "i(vcc_ext)";

pub struct Hbt {
    pub name: &'static str,
    pub collector: &'static str,
    pub base: &'static str,
    pub emitter: &'static str,
    pub nx: u32,
}

// Every Q2 instance shares OUT, e1 and e2 and carries a third of the
// current, so one entry of a single Nx = 10 device covers them all.
#[rustfmt::skip]
pub const HBTS: [Hbt; 4] = [
    Hbt { name: "Q1",  collector: "v(xdut.c1)",   base: "v(xdut.b1)",   emitter: "v(xdut.e1)", nx: 10 },
    Hbt { name: "Q2",  collector: "v(out)",       base: "v(xdut.e1)",   emitter: "v(xdut.e2)", nx: 10 },
    Hbt { name: "Qd1", collector: "v(xdut.bias)", base: "v(xdut.bias)", emitter: "v(xdut.d1)", nx: 1  },
    Hbt { name: "Qd2", collector: "v(xdut.d1)",   base: "v(xdut.d1)",   emitter: "v(xdut.d2)", nx: 2  },
];

pub fn figures(table: &Table) -> Result<Vec<(String, f64)>> {
    // ngspice gives a source's current flowing into its positive node
    let icc_ma = -1e3 * table.single(SUPPLY)?;

    let mut vce = Vec::with_capacity(HBTS.len());
    for hbt in &HBTS {
        vce.push(table.single(hbt.collector)? - table.single(hbt.emitter)?);
    }
    let vce_max = vce.into_iter().fold(f64::NEG_INFINITY, f64::max);

    Ok(vec![
        ("icc_ma".to_string(), icc_ma),
        ("hbt_vce_max_v".to_string(), vce_max),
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

    const HEADER: &str =
        " v(in) i(vcc_ext) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(out) v(xdut.e2) v(xdut.bias) v(xdut.d1) v(xdut.d2)\n";

    fn diode_point(icc_a: f64, vce1: f64, vce2: f64, vce_diode: f64) -> Table {
        let e1 = 0.95;
        let e2 = 0.05;
        let d2 = 0.1;
        let d1 = d2 + 0.8;
        let bias = d1 + vce_diode;
        let row = format!("0.85 {icc_a} {} 1.8 {e1} {} {e2} {bias} {d1} {d2}\n", e1 + vce1, e2 + vce2);
        Table::parse(Path::new("case/op.dat"), &(HEADER.to_string() + &row)).unwrap()
    }

    fn operating_point(icc_a: f64, vce1: f64, vce2: f64) -> Table {
        diode_point(icc_a, vce1, vce2, 0.8)
    }

    fn figure(figures: &[(String, f64)], name: &str) -> f64 {
        figures.iter().find(|(known, _)| known == name).unwrap().1
    }

    #[test]
    fn supply_current_is_positive_into_block() {
        let figures = figures(&operating_point(-19.3e-3, 0.6, 0.8)).unwrap();
        assert!((figure(&figures, "icc_ma") - 19.3).abs() < 1e-9);
    }

    #[test]
    fn vce_maximum_in_both_orders() {
        for (vce1, vce2) in [(0.9, 1.2), (1.2, 0.9)] {
            let figures = figures(&operating_point(-20e-3, vce1, vce2)).unwrap();
            assert!((figure(&figures, "hbt_vce_max_v") - 1.2).abs() < 1e-9);
        }
    }

    #[test]
    fn diodes_count_as_hbts() {
        let figures = figures(&diode_point(-20e-3, 0.6, 0.7, 0.85)).unwrap();
        assert!((figure(&figures, "hbt_vce_max_v") - 0.85).abs() < 1e-9);
    }

    #[test]
    fn two_rows_fail() {
        let text = HEADER.to_string()
            + "0.85 -0.02 1.5 1.8 0.95 0.85 0.05 1.7 0.9 0.1\n"
            + "0.85 -0.02 1.5 1.8 0.95 0.85 0.05 1.7 0.9 0.1\n";
        let table = Table::parse(Path::new("case/op.dat"), &text).unwrap();
        assert!(figures(&table).is_err());
    }

    #[test]
    fn bad_files_fail_and_name_the_file() {
        crate::measure::cases::each_fails(DATA, measure);
    }
}
