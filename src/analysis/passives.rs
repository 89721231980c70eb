// ---------------------------------------------------------------------------
// passives.rs : resistor and capacitor values from the kit table
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::analysis::corner::{Corner, Passives};
use crate::design::{Device, Kind, Nm};
use crate::spice::data::Table;

pub const COLUMNS: [&str; 16] = [
    "kind",
    "section",
    "rsh_ohm",
    "dw_um",
    "dl_um",
    "rc_ohm_um",
    "ends",
    "ca_f_um2",
    "cp_f_um",
    "tc1",
    "tc2",
    "tc1rc",
    "tc2rc",
    "tnom_c",
    "tmin_c",
    "tmax_c",
];

pub const RESISTOR_KINDS: [&str; 3] = ["rppd", "rsil", "rhigh"];
pub const CAPACITOR_KINDS: [&str; 1] = ["cap_cmim"];

/// Marks a column that does not apply to the row's kind.
const NOT_APPLICABLE: &str = "-";

// r3_cmc bends both temperature factors smoothly towards 0.01 once they
// fall below 0.11, so the quadratic form holds only above that
const TEMPERATURE_FACTOR_FLOOR: f64 = 0.11;

/// Largest relative difference allowed between a table value and ngspice.
pub const AGREEMENT: f64 = 0.005;

// ---------------------------------------------------------------------------
// Rows
// ---------------------------------------------------------------------------

/// One r3_cmc resistor at one corner section. Sizes are in um, dw and dl
/// are the total offsets from drawn to effective width and length,
/// rc_ohm_um is the head resistance of one contacted end times the drawn
/// width, and ends sums 1/contacts over the contacted ends.
#[derive(Debug, Clone, PartialEq)]
pub struct ResistorRow {
    pub kind: String,
    pub section: String,
    pub rsh_ohm: f64,
    pub dw_um: f64,
    pub dl_um: f64,
    pub rc_ohm_um: f64,
    pub ends: f64,
    pub tc1: f64,
    pub tc2: f64,
    pub tc1rc: f64,
    pub tc2rc: f64,
    pub tnom_c: f64,
    pub tmin_c: f64,
    pub tmax_c: f64,
}

impl ResistorRow {
    /// Zero-bias value of one segment of w by l um at temp_c.
    pub fn resistance(&self, w_um: f64, l_um: f64, temp_c: f64) -> Result<f64> {
        if !(self.tmin_c..=self.tmax_c).contains(&temp_c) {
            bail!("{} at {temp_c} C is outside the model's range {} to {} C", self.kind, self.tmin_c, self.tmax_c);
        }
        let weff = w_um + self.dw_um;
        let leff = l_um + self.dl_um;
        if w_um <= 0.0 || weff <= 0.0 || leff <= 0.0 {
            bail!("{} of w {w_um} um, l {l_um} um has no positive effective size", self.kind);
        }

        let dt = temp_c - self.tnom_c;
        let body = 1.0 + dt * (self.tc1 + dt * self.tc2);
        let head = 1.0 + dt * (self.tc1rc + dt * self.tc2rc);
        if body < TEMPERATURE_FACTOR_FLOOR || head < TEMPERATURE_FACTOR_FLOOR {
            bail!("{} at {temp_c} C: temperature factor falls below the model's clip", self.kind);
        }
        Ok(self.rsh_ohm * leff / weff * body + self.ends * self.rc_ohm_um / w_um * head)
    }
}

/// One capacitor at one corner section: area capacitance per um2 and
/// edge capacitance per um of perimeter.
#[derive(Debug, Clone, PartialEq)]
pub struct CapacitorRow {
    pub kind: String,
    pub section: String,
    pub ca_f_um2: f64,
    pub cp_f_um: f64,
    pub tc1: f64,
    pub tc2: f64,
    pub tnom_c: f64,
}

impl CapacitorRow {
    /// Value of one plate of w by l um at temp_c. The model has no voltage
    /// coefficient, so this is also the value under bias.
    pub fn capacitance(&self, w_um: f64, l_um: f64, temp_c: f64) -> Result<f64> {
        if w_um <= 0.0 || l_um <= 0.0 {
            bail!("{} of w {w_um} um, l {l_um} um has no positive size", self.kind);
        }
        let dt = temp_c - self.tnom_c;
        let factor = 1.0 + dt * (self.tc1 + dt * self.tc2);
        Ok((self.ca_f_um2 * w_um * l_um + 2.0 * self.cp_f_um * (w_um + l_um)) * factor)
    }
}

// ---------------------------------------------------------------------------
// Table
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct PassiveTable {
    pub path: PathBuf,
    pub resistors: Vec<ResistorRow>,
    pub capacitors: Vec<CapacitorRow>,
}

fn um(nm: Nm) -> f64 {
    nm as f64 / 1000.0
}

impl PassiveTable {
    pub fn read(path: &Path) -> Result<PassiveTable> {
        let text = fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))?;
        PassiveTable::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<PassiveTable> {
        let file = path.display().to_string();
        let mut lines = text
            .lines()
            .enumerate()
            .map(|(index, line)| (index + 1, line.trim()))
            .filter(|(_, line)| !line.is_empty() && !line.starts_with('#'));

        // header
        let (header_line, header) = lines.next().ok_or_else(|| anyhow!("{file}: no header and no rows"))?;
        let names: Vec<&str> = header.split(',').map(str::trim).collect();
        let mut position = BTreeMap::new();
        for (index, name) in names.iter().enumerate() {
            if !COLUMNS.contains(name) {
                bail!("{file}: line {header_line}: unknown column {name}");
            }
            if position.insert(*name, index).is_some() {
                bail!("{file}: line {header_line}: column {name} appears twice");
            }
        }
        for column in COLUMNS {
            if !position.contains_key(column) {
                bail!("{file}: line {header_line}: missing column {column}");
            }
        }

        // rows
        let mut table = PassiveTable { path: path.to_path_buf(), resistors: Vec::new(), capacitors: Vec::new() };
        let mut seen: BTreeMap<(String, String), usize> = BTreeMap::new();
        for (number, line) in lines {
            let cells: Vec<&str> = line.split(',').map(str::trim).collect();
            if cells.len() != names.len() {
                bail!("{file}: line {number}: {} cells, the header names {}", cells.len(), names.len());
            }
            let cell = |column: &str| cells[position[column]];
            let kind = cell("kind").to_string();
            let section = cell("section").to_string();
            if let Some(first) = seen.insert((kind.clone(), section.clone()), number) {
                bail!("{file}: line {number}: {kind} {section} repeats the row of line {first}");
            }

            let resistor = RESISTOR_KINDS.contains(&kind.as_str());
            if !resistor && !CAPACITOR_KINDS.contains(&kind.as_str()) {
                bail!("{file}: line {number}: unknown kind {kind}");
            }
            let applies = |column: &str| match column {
                "rsh_ohm" | "dw_um" | "dl_um" | "rc_ohm_um" | "ends" | "tc1rc" | "tc2rc" | "tmin_c" | "tmax_c" => {
                    resistor
                }
                "ca_f_um2" | "cp_f_um" => !resistor,
                _ => true,
            };
            let mut values = BTreeMap::new();
            for column in &COLUMNS[2..] {
                let text = cell(column);
                if !applies(column) {
                    if text != NOT_APPLICABLE {
                        bail!("{file}: line {number}: column {column} does not apply to {kind} and must be {NOT_APPLICABLE}");
                    }
                    continue;
                }
                let value: f64 = text
                    .parse()
                    .map_err(|_| anyhow!("{file}: line {number}: column {column}: '{text}' is not a number"))?;
                if !value.is_finite() {
                    bail!("{file}: line {number}: column {column}: {text} is not finite");
                }
                values.insert(*column, value);
            }

            if resistor {
                table.resistors.push(ResistorRow {
                    kind,
                    section,
                    rsh_ohm: values["rsh_ohm"],
                    dw_um: values["dw_um"],
                    dl_um: values["dl_um"],
                    rc_ohm_um: values["rc_ohm_um"],
                    ends: values["ends"],
                    tc1: values["tc1"],
                    tc2: values["tc2"],
                    tc1rc: values["tc1rc"],
                    tc2rc: values["tc2rc"],
                    tnom_c: values["tnom_c"],
                    tmin_c: values["tmin_c"],
                    tmax_c: values["tmax_c"],
                });
            } else {
                table.capacitors.push(CapacitorRow {
                    kind,
                    section,
                    ca_f_um2: values["ca_f_um2"],
                    cp_f_um: values["cp_f_um"],
                    tc1: values["tc1"],
                    tc2: values["tc2"],
                    tnom_c: values["tnom_c"],
                });
            }
        }
        if table.resistors.is_empty() && table.capacitors.is_empty() {
            bail!("{file}: no rows under the header");
        }
        Ok(table)
    }

    pub fn resistor(&self, kind: &str, section: &str) -> Result<&ResistorRow> {
        self.resistors
            .iter()
            .find(|row| row.kind == kind && row.section == section)
            .ok_or_else(|| anyhow!("{}: no {kind} row for section {section}", self.path.display()))
    }

    pub fn capacitor(&self, kind: &str, section: &str) -> Result<&CapacitorRow> {
        self.capacitors
            .iter()
            .find(|row| row.kind == kind && row.section == section)
            .ok_or_else(|| anyhow!("{}: no {kind} row for section {section}", self.path.display()))
    }

    pub fn at(&self, corner: &Corner) -> CornerPassives<'_> {
        CornerPassives { table: self, corner: corner.clone() }
    }

    /// Table text with banner, in the order of the rows given.
    pub fn text(resistors: &[ResistorRow], capacitors: &[CapacitorRow]) -> String {
        let rule = format!("# {}", "-".repeat(75));
        let mut out = String::new();
        let _ = writeln!(out, "{rule}");
        let _ = writeln!(out, "# passives.csv : kit resistor and capacitor parameters by corner");
        let _ = writeln!(out, "{rule}");
        let _ =
            writeln!(out, "# Written by letloop characterize from the kit's model files under PDK_ROOT. Do not edit.");
        let _ = writeln!(
            out,
            "# R = rsh (l + dl) / (w + dw) (1 + tc1 dT + tc2 dT^2) + ends rc / w (1 + tc1rc dT + tc2rc dT^2)"
        );
        let _ = writeln!(out, "# C = (ca w l + 2 cp (w + l)) (1 + tc1 dT + tc2 dT^2), dT = T - tnom, sizes in um");
        let _ = writeln!(out, "{}", COLUMNS.join(","));

        let na = NOT_APPLICABLE;
        for row in resistors {
            let numbers = [row.rsh_ohm, row.dw_um, row.dl_um, row.rc_ohm_um, row.ends].map(significant).join(",");
            let temperature =
                [row.tc1, row.tc2, row.tc1rc, row.tc2rc, row.tnom_c, row.tmin_c, row.tmax_c].map(significant).join(",");
            let _ = writeln!(out, "{},{},{numbers},{na},{na},{temperature}", row.kind, row.section);
        }
        for row in capacitors {
            let _ = writeln!(
                out,
                "{},{},{na},{na},{na},{na},{na},{},{},{},{},{na},{na},{},{na},{na}",
                row.kind,
                row.section,
                significant(row.ca_f_um2),
                significant(row.cp_f_um),
                significant(row.tc1),
                significant(row.tc2),
                significant(row.tnom_c),
            );
        }
        out
    }
}

/// A number to 6 significant digits, plain between 1e-4 and 1e6 and in
/// exponent form outside.
pub fn significant(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("exponent");
    if (-4..6).contains(&exponent) {
        let rounded: f64 = scientific.parse().expect("rounded value");
        let decimals = (5 - exponent).max(0) as usize;
        let plain = format!("{rounded:.decimals$}");
        if plain.contains('.') {
            plain.trim_end_matches('0').trim_end_matches('.').to_string()
        } else {
            plain
        }
    } else {
        let mantissa =
            if mantissa.contains('.') { mantissa.trim_end_matches('0').trim_end_matches('.') } else { mantissa };
        format!("{mantissa}e{exponent}")
    }
}

// ---------------------------------------------------------------------------
// Values at one corner
// ---------------------------------------------------------------------------

pub struct CornerPassives<'a> {
    table: &'a PassiveTable,
    corner: Corner,
}

impl Passives for CornerPassives<'_> {
    fn resistance(&self, device: &Device) -> Result<f64> {
        let (kind, w, l, segments) = match device.kind {
            Kind::Rppd { w, l, segments } => ("rppd", w, l, segments),
            Kind::Rsil { w, l, segments } => ("rsil", w, l, segments),
            _ => bail!("device {}: {} is not a resistor", device.name, device.kind.kit_name()),
        };
        let row = self.table.resistor(kind, &self.corner.res).with_context(|| format!("device {}", device.name))?;
        let segment =
            row.resistance(um(w), um(l), self.corner.temp_c).with_context(|| format!("device {}", device.name))?;
        Ok(segment / segments as f64)
    }

    fn capacitance(&self, device: &Device) -> Result<f64> {
        let Kind::CapCmim { w, l, count } = device.kind else {
            bail!("device {}: {} is not a capacitor", device.name, device.kind.kit_name());
        };
        let row =
            self.table.capacitor("cap_cmim", &self.corner.cap).with_context(|| format!("device {}", device.name))?;
        let plate =
            row.capacitance(um(w), um(l), self.corner.temp_c).with_context(|| format!("device {}", device.name))?;
        Ok(plate * count as f64)
    }
}

// ---------------------------------------------------------------------------
// Comparison with ngspice
// ---------------------------------------------------------------------------

/// One simulated kit device against the table. The ngspice vector is named
/// kind_w_l_copies with sizes in nm, such as rppd_2000_2700_1.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub name: String,
    pub simulated: f64,
    pub computed: f64,
}

impl Comparison {
    pub fn deviation(&self) -> f64 {
        (self.computed - self.simulated) / self.simulated
    }
}

fn parse_vector_name(name: &str) -> Option<(&str, Nm, Nm, u32)> {
    let mut parts = name.rsplitn(4, '_');
    let copies = parts.next()?.parse().ok()?;
    let l = parts.next()?.parse().ok()?;
    let w = parts.next()?.parse().ok()?;
    let kind = parts.next()?;
    (copies > 0).then_some((kind, w, l, copies))
}

/// Table values for every vector of one ngspice data file of the corner.
pub fn compare(table: &PassiveTable, data: &Path, corner: &Corner) -> Result<Vec<Comparison>> {
    let file = data.display().to_string();
    let text = fs::read_to_string(data).with_context(|| format!("{file}: cannot be read"))?;

    // the generator's comment lines are blanked so that line numbers hold
    let cleaned: String =
        text.split_inclusive('\n').map(|line| if line.starts_with('#') { "\n" } else { line }).collect();
    let data_table = Table::parse(data, &cleaned)?;
    if data_table.rows.len() != 1 {
        bail!("{file}: {} rows, one operating point was expected", data_table.rows.len());
    }

    let passives = table.at(corner);
    let mut comparisons = Vec::new();
    for (index, name) in data_table.names.iter().enumerate() {
        if index == 0 && name == "frequency" {
            continue;
        }
        let (kind, w, l, copies) =
            parse_vector_name(name).ok_or_else(|| anyhow!("{file}: vector {name} is not kind_w_l_copies"))?;
        let simulated = data_table.real(name)?[0];
        if simulated <= 0.0 {
            bail!("{file}: vector {name} is {simulated}, a positive value was expected");
        }
        let device = |kind: Kind| Device { name: name.clone(), kind, nets: Vec::new(), pinned: None };
        let computed = match kind {
            "rppd" => passives.resistance(&device(Kind::Rppd { w, l, segments: copies }))?,
            "rsil" => passives.resistance(&device(Kind::Rsil { w, l, segments: copies }))?,
            "cap_cmim" => passives.capacitance(&device(Kind::CapCmim { w, l, count: copies }))?,
            "rhigh" => table.resistor(kind, &corner.res)?.resistance(um(w), um(l), corner.temp_c)? / copies as f64,
            other => bail!("{file}: vector {name} names no kit device ({other})"),
        };
        comparisons.push(Comparison { name: name.clone(), simulated, computed });
    }
    if comparisons.is_empty() {
        bail!("{file}: no device vectors");
    }
    Ok(comparisons)
}

pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    comparisons.iter().max_by(|a, b| a.deviation().abs().total_cmp(&b.deviation().abs()))
}

/// Refuses the set when any value is further than limit from ngspice.
pub fn check(comparisons: &[Comparison], limit: f64) -> Result<()> {
    let worst = worst(comparisons).ok_or_else(|| anyhow!("no values to compare"))?;
    let deviation = worst.deviation().abs();
    if deviation.is_nan() || deviation > limit {
        bail!(
            "{}: table gives {:.6e}, ngspice {:.6e}, {:+.3} % apart, limit {} %",
            worst.name,
            worst.computed,
            worst.simulated,
            worst.deviation() * 100.0,
            limit * 100.0
        );
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn row() -> ResistorRow {
        ResistorRow {
            kind: "rppd".into(),
            section: "res_test".into(),
            rsh_ohm: 200.0,
            dw_um: 0.1,
            dl_um: 0.0,
            rc_ohm_um: 20.0,
            ends: 2.0,
            tc1: 1e-3,
            tc2: 0.0,
            tc1rc: -1e-3,
            tc2rc: 0.0,
            tnom_c: 25.0,
            tmin_c: -50.0,
            tmax_c: 150.0,
        }
    }

    // w 1.9, l 3.8: body 200 * 3.8 / 2.0 = 380, heads 2 * 20 / 1.9 = 21.052 632
    // at 125 C the body gains 10 % and the heads lose 10 %
    #[test]
    fn resistance_by_hand() {
        let r = row();
        assert!((r.resistance(1.9, 3.8, 25.0).unwrap() - 401.052_631_6).abs() < 1e-6);
        assert!((r.resistance(1.9, 3.8, 125.0).unwrap() - (418.0 + 18.947_368_4)).abs() < 1e-6);
    }

    #[test]
    fn temperature_just_past_each_limit() {
        let r = row();
        assert!(r.resistance(1.0, 1.0, 150.0).is_ok());
        assert!(r.resistance(1.0, 1.0, -50.0).is_ok());
        let e = r.resistance(1.0, 1.0, 150.001).unwrap_err().to_string();
        assert!(e.contains("outside"), "{e}");
        assert!(r.resistance(1.0, 1.0, -50.001).is_err());
    }

    #[test]
    fn temperature_factor_below_clip_is_refused() {
        let mut r = row();
        r.tc1rc = -0.01;
        // head factor 1 - 0.01 * 89 = 0.11 at 114 C, 0.1099 just past it
        assert!(r.resistance(1.0, 1.0, 113.99).is_ok());
        let e = r.resistance(1.0, 1.0, 114.01).unwrap_err().to_string();
        assert!(e.contains("clip"), "{e}");
    }

    #[test]
    fn capacitance_by_hand() {
        let c = CapacitorRow {
            kind: "cap_cmim".into(),
            section: "cap_test".into(),
            ca_f_um2: 1e-15,
            cp_f_um: 1e-17,
            tc1: 1e-4,
            tc2: 0.0,
            tnom_c: 25.0,
        };
        // 10 x 20 um: 200 fF area and 2 * 30 * 0.01 fF = 0.6 fF edge
        assert!((c.capacitance(10.0, 20.0, 25.0).unwrap() - 200.6e-15).abs() < 1e-24);
        assert!((c.capacitance(10.0, 20.0, 125.0).unwrap() - 200.6e-15 * 1.01).abs() < 1e-24);
        assert!(c.capacitance(0.0, 20.0, 25.0).is_err());
    }

    #[test]
    fn significant_digits() {
        assert_eq!(significant(260.0), "260");
        assert_eq!(significant(0.012), "0.012");
        assert_eq!(significant(1.1 * 1.5e-15), "1.65e-15");
        assert_eq!(significant(-0.00095), "-0.00095");
        assert_eq!(significant(4e-7), "4e-7");
        assert_eq!(significant(123456.7), "123457");
        assert_eq!(significant(1234567.0), "1.23457e6");
        assert_eq!(significant(0.000012345678), "1.23457e-5");
        assert_eq!(significant(383.906_56), "383.907");
        assert_eq!(significant(0.0), "0");
    }

    #[test]
    fn written_rows_read_back() {
        let capacitor = CapacitorRow {
            kind: "cap_cmim".into(),
            section: "cap_test".into(),
            ca_f_um2: 1.5e-15,
            cp_f_um: 4e-17,
            tc1: 3e-6,
            tc2: 2e-9,
            tnom_c: 27.0,
        };
        let text = PassiveTable::text(&[row()], std::slice::from_ref(&capacitor));
        let table = PassiveTable::parse(Path::new("written.csv"), &text).unwrap();
        assert_eq!(table.resistors, vec![row()]);
        assert_eq!(table.capacitors, vec![capacitor]);
    }

    #[test]
    fn resistor_column_in_capacitor_row_is_refused() {
        let text = PassiveTable::text(
            &[],
            &[CapacitorRow {
                kind: "cap_cmim".into(),
                section: "cap_test".into(),
                ca_f_um2: 1.5e-15,
                cp_f_um: 4e-17,
                tc1: 0.0,
                tc2: 0.0,
                tnom_c: 27.0,
            }],
        );
        let text = text.replace("cap_cmim,cap_test,-", "cap_cmim,cap_test,5");
        let e = PassiveTable::parse(Path::new("shifted.csv"), &text).unwrap_err().to_string();
        assert!(e.contains("shifted.csv") && e.contains("rsh_ohm") && e.contains("does not apply"), "{e}");
    }

    fn comparison(name: &str, simulated: f64, computed: f64) -> Comparison {
        Comparison { name: name.into(), simulated, computed }
    }

    #[test]
    fn worst_picks_the_largest_deviation_in_both_orders() {
        let low = comparison("low", 100.0, 100.1);
        let high = comparison("high", 100.0, 99.7);
        assert_eq!(worst(&[low.clone(), high.clone()]).unwrap().name, "high");
        assert_eq!(worst(&[high, low]).unwrap().name, "high");
    }

    #[test]
    fn check_limit_both_sides() {
        assert!(check(&[comparison("inside", 1000.0, 1004.99)], AGREEMENT).is_ok());
        assert!(check(&[comparison("inside", 1000.0, 995.01)], AGREEMENT).is_ok());
        let e = check(&[comparison("past", 1000.0, 1005.01)], AGREEMENT).unwrap_err().to_string();
        assert!(e.contains("past"), "{e}");
        assert!(check(&[comparison("past", 1000.0, 994.99)], AGREEMENT).is_err());
        assert!(check(&[comparison("nan", 1000.0, f64::NAN)], AGREEMENT).is_err());
        assert!(check(&[], AGREEMENT).is_err());
    }

    #[test]
    fn vector_names() {
        assert_eq!(parse_vector_name("rppd_2000_2700_1"), Some(("rppd", 2000, 2700, 1)));
        assert_eq!(parse_vector_name("cap_cmim_58000_58000_2"), Some(("cap_cmim", 58000, 58000, 2)));
        assert_eq!(parse_vector_name("rppd_2000_2700_0"), None);
        assert_eq!(parse_vector_name("rppd_2000"), None);
        assert_eq!(parse_vector_name("v(p1)"), None);
    }
}
