// ---------------------------------------------------------------------------
// kit_passives.rs : passive table against ngspice and by hand
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use letloop::analysis::corner::{Corner, Passives};
use letloop::analysis::passives::{check, compare, worst, PassiveTable, AGREEMENT};
use letloop::design::{Device, Kind};

// run name, resistor section, capacitor section, temperature, as written
// by tests/cases/kit/passives_decks.py
const RUNS: [(&str, &str, &str, f64); 5] = [
    ("passives_typ_27", "res_typ", "cap_typ", 27.0),
    ("passives_wcs_m40", "res_wcs", "cap_wcs", -40.0),
    ("passives_wcs_125", "res_wcs", "cap_wcs", 125.0),
    ("passives_bcs_m40", "res_bcs", "cap_bcs", -40.0),
    ("passives_bcs_125", "res_bcs", "cap_bcs", 125.0),
];

const DEVICES_PER_RUN: usize = 11;

fn repository(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn committed_table() -> PassiveTable {
    PassiveTable::read(&repository("tables/passives.csv")).unwrap()
}

fn corner(res: &str, cap: &str, temp_c: f64) -> Corner {
    Corner {
        name: format!("{res} {temp_c}"),
        hbt: "hbt_typ".into(),
        res: res.into(),
        cap: cap.into(),
        temp_c,
        vdd: 5.0,
    }
}

fn device(name: &str, kind: Kind) -> Device {
    Device { name: name.into(), kind, nets: Vec::new(), pinned: None }
}

/// Scratch folder of one test, new in the temporary folder.
fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("letloop-kit-passives-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// ---------------------------------------------------------------------------
// Against ngspice
// ---------------------------------------------------------------------------

#[test]
fn every_run_is_listed() {
    let mut found: Vec<String> = std::fs::read_dir(repository("tests/cases/kit"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
        .filter(|name| name.ends_with(".dat"))
        .collect();
    found.sort();
    let mut listed: Vec<String> = RUNS.iter().map(|run| format!("{}.dat", run.0)).collect();
    listed.sort();
    assert_eq!(found, listed);
}

#[test]
fn table_agrees_with_ngspice_within_half_a_percent() {
    let table = committed_table();
    for (run, res, cap, temp_c) in RUNS {
        let data = repository(&format!("tests/cases/kit/{run}.dat"));
        let comparisons = compare(&table, &data, &corner(res, cap, temp_c)).unwrap();
        assert_eq!(comparisons.len(), DEVICES_PER_RUN, "{run}");
        let largest = worst(&comparisons).unwrap();
        eprintln!("{run}: worst {} at {:+.5} %", largest.name, largest.deviation() * 100.0);
        check(&comparisons, AGREEMENT).unwrap_or_else(|e| panic!("{run}: {e:#}"));
    }
}

// The table reproduces r3_cmc and the C model at zero bias, so it sits a few
// ppm from ngspice (bias effects of the 10 uA test current on rhigh). This
// tighter bound catches errors well inside the half percent, such as a lost
// width offset on a wide rppd.
#[test]
fn table_agrees_with_ngspice_within_ten_ppm() {
    let table = committed_table();
    for (run, res, cap, temp_c) in RUNS {
        let data = repository(&format!("tests/cases/kit/{run}.dat"));
        let comparisons = compare(&table, &data, &corner(res, cap, temp_c)).unwrap();
        check(&comparisons, 1e-5).unwrap_or_else(|e| panic!("{run}: {e:#}"));
    }
}

fn doubled(dir: &Path, change: impl Fn(&mut PassiveTable)) -> PassiveTable {
    let mut table = committed_table();
    change(&mut table);
    let path = dir.join("passives.csv");
    std::fs::write(&path, PassiveTable::text(&table.resistors, &table.capacitors)).unwrap();
    PassiveTable::read(&path).unwrap()
}

#[test]
fn doubled_values_fail_the_comparison() {
    let dir = scratch("doubled");
    let (run, res, cap, temp_c) = RUNS[0];
    let data = repository(&format!("tests/cases/kit/{run}.dat"));
    let corner = corner(res, cap, temp_c);

    let table = doubled(&dir, |table| {
        let row = table.resistors.iter_mut().find(|row| row.kind == "rppd" && row.section == res).unwrap();
        row.rsh_ohm *= 2.0;
        row.rc_ohm_um *= 2.0;
    });
    let e = check(&compare(&table, &data, &corner).unwrap(), AGREEMENT).unwrap_err().to_string();
    assert!(e.contains("rppd_") && e.contains("+100"), "{e}");

    let table = doubled(&dir, |table| {
        let row = table.capacitors.iter_mut().find(|row| row.section == cap).unwrap();
        row.ca_f_um2 *= 2.0;
        row.cp_f_um *= 2.0;
    });
    let e = check(&compare(&table, &data, &corner).unwrap(), AGREEMENT).unwrap_err().to_string();
    assert!(e.contains("cap_cmim_") && e.contains("+100"), "{e}");

    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn damaged_data_fails() {
    let dir = scratch("damaged");
    let table = committed_table();
    let corner = corner("res_typ", "cap_typ", 27.0);
    let text = std::fs::read_to_string(repository("tests/cases/kit/passives_typ_27.dat")).unwrap();

    let cases = [
        ("renamed.dat", text.replacen("rsil_16000_500_1", "rsil_16000_500", 1), "rsil_16000_500"),
        ("unknown.dat", text.replacen("rsil_16000_500_1", "rpoly_16000_500_1", 1), "rpoly"),
        ("truncated.dat", text.trim_end().to_string(), "not terminated"),
        ("garbled.dat", text.replacen("e+08", "e+0x", 1), "not a number"),
    ];
    for (name, text, expected) in cases {
        let path = dir.join(name);
        std::fs::write(&path, text).unwrap();
        let e = format!("{:#}", compare(&table, &path, &corner).unwrap_err());
        assert!(e.contains(name) && e.contains(expected), "{e}");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

// ---------------------------------------------------------------------------
// By hand
// ---------------------------------------------------------------------------

// rppd w 2 um, l 2.7 um at res_typ and 27 C, which is tnom
// The subcircuit widens the device by 0.006 um and the r3_cmc card's xw adds
// 0.006 um more, so weff = 2.012 um and leff = l = 2.7 um. With rsh_rppd of
// 260 ohm/sq the body is 260 * 2.7 / 2.012 = 348.906 56 ohm. Each of the two
// contacted ends adds rzspec / w = 35e-6 ohm m / 2e-6 m = 17.5 ohm.
// R = 348.906 56 + 35 = 383.906 56 ohm, and two segments give half of it.
#[test]
fn rppd_by_hand() {
    let table = committed_table();
    let passives = table.at(&corner("res_typ", "cap_typ", 27.0));

    let one = device("Rf", Kind::Rppd { w: 2000, l: 2700, segments: 1 });
    let r = passives.resistance(&one).unwrap();
    assert!((r - 383.906_56).abs() < 1e-4, "{r}");

    let two = device("Rf", Kind::Rppd { w: 2000, l: 2700, segments: 2 });
    assert!((passives.resistance(&two).unwrap() - 383.906_56 / 2.0).abs() < 1e-4);
}

// Against tests/cases/kit/tables/valid.csv at 125 C, 100 K above tnom:
// rppd 1.9 x 3.8 um is 200 * 3.8 / 2.0 * 1.1 + 2 * 20 / 1.9 * 0.9 = 436.947 368 ohm,
// rsil 3.98 x 8 um is 8 * 8 / 4.0 * 1.3 + 2 * 5 / 3.98 * 1.3 = 24.066 332 ohm and
// two cap_cmim plates of 10 x 20 um are 2 * (200 + 0.6) fF * 1.01 = 405.212 fF.
#[test]
fn valid_table_by_hand() {
    let table = PassiveTable::read(&repository("tests/cases/kit/tables/valid.csv")).unwrap();
    let passives = table.at(&corner("res_typ", "cap_typ", 125.0));

    let rppd = device("R1", Kind::Rppd { w: 1900, l: 3800, segments: 1 });
    assert!((passives.resistance(&rppd).unwrap() - 436.947_368).abs() < 1e-5);
    let rsil = device("R2", Kind::Rsil { w: 3980, l: 8000, segments: 1 });
    assert!((passives.resistance(&rsil).unwrap() - 24.066_332).abs() < 1e-5);
    let plates = device("C1", Kind::CapCmim { w: 10_000, l: 20_000, count: 2 });
    assert!((passives.capacitance(&plates).unwrap() - 405.212e-15).abs() < 1e-21);
}

// ---------------------------------------------------------------------------
// Refusals
// ---------------------------------------------------------------------------

#[test]
fn unknown_section_names_the_device() {
    let table = committed_table();
    let rppd = device("Rbias", Kind::Rppd { w: 2000, l: 2700, segments: 1 });
    let e = format!("{:#}", table.at(&corner("res_nokit", "cap_typ", 27.0)).resistance(&rppd).unwrap_err());
    assert!(e.contains("Rbias") && e.contains("res_nokit"), "{e}");

    let cap = device("Cin", Kind::CapCmim { w: 58_000, l: 58_000, count: 1 });
    let e = format!("{:#}", table.at(&corner("res_typ", "cap_nokit", 27.0)).capacitance(&cap).unwrap_err());
    assert!(e.contains("Cin") && e.contains("cap_nokit"), "{e}");
}

#[test]
fn wrong_kind_names_the_device() {
    let table = committed_table();
    let passives = table.at(&corner("res_typ", "cap_typ", 27.0));

    let cap = device("Cin", Kind::CapCmim { w: 58_000, l: 58_000, count: 1 });
    let e = passives.resistance(&cap).unwrap_err().to_string();
    assert!(e.contains("Cin") && e.contains("not a resistor"), "{e}");

    let npn = device("Q1", Kind::Npn13g2 { nx: 4, count: 1 });
    let e = passives.resistance(&npn).unwrap_err().to_string();
    assert!(e.contains("Q1") && e.contains("not a resistor"), "{e}");
    let e = passives.capacitance(&npn).unwrap_err().to_string();
    assert!(e.contains("Q1") && e.contains("not a capacitor"), "{e}");

    let rppd = device("Rf", Kind::Rppd { w: 2000, l: 2700, segments: 1 });
    let e = passives.capacitance(&rppd).unwrap_err().to_string();
    assert!(e.contains("Rf") && e.contains("not a capacitor"), "{e}");
}

#[test]
fn temperature_outside_the_model_names_the_device() {
    let table = committed_table();
    let rppd = device("Rf", Kind::Rppd { w: 2000, l: 2700, segments: 1 });
    let e = format!("{:#}", table.at(&corner("res_typ", "cap_typ", 600.0)).resistance(&rppd).unwrap_err());
    assert!(e.contains("Rf") && e.contains("outside"), "{e}");
}

fn reader_case(name: &str) -> String {
    match PassiveTable::read(&repository("tests/cases/kit/tables").join(name)) {
        Ok(_) => String::new(),
        Err(e) => format!("{e:#}"),
    }
}

#[test]
fn reader_cases() {
    assert_eq!(reader_case("valid.csv"), "");

    let e = reader_case("missing_column.csv");
    assert!(e.contains("missing_column.csv") && e.contains("line 2") && e.contains("missing column tc2rc"), "{e}");

    let e = reader_case("garbled.csv");
    assert!(e.contains("garbled.csv") && e.contains("line 3") && e.contains("'2O0' is not a number"), "{e}");

    let e = reader_case("nan.csv");
    assert!(e.contains("nan.csv") && e.contains("line 4") && e.contains("not finite"), "{e}");

    let e = reader_case("duplicate.csv");
    assert!(e.contains("duplicate.csv") && e.contains("line 5") && e.contains("line 3"), "{e}");

    let e = reader_case("absent.csv");
    assert!(e.contains("absent.csv") && e.contains("cannot be read"), "{e}");
}
