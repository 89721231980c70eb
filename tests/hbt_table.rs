// ---------------------------------------------------------------------------
// hbt_table.rs : npn13G2 table reader, lookups and run reader
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use letloop::analysis::characterize::{self, deck, read_run, Grid, CORNERS};
use letloop::analysis::hbt::{write_table, Absence, Entry, HbtModel, HbtTable, TableRow};

const ELECTRON_CHARGE: f64 = 1.602176634e-19;
const BOLTZMANN: f64 = 1.380649e-23;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/hbt").join(name)
}

fn committed() -> HbtTable {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tables")
        .join(characterize::TABLE);
    HbtTable::read(&path).unwrap()
}

fn refused(name: &str) -> String {
    let path = case(name);
    let error = format!("{:#}", HbtTable::read(&path).expect_err(name));
    assert!(error.starts_with(&path.display().to_string()), "{error}");
    error
}

fn close(found: f64, expected: f64, relative: f64) -> bool {
    (found / expected - 1.0).abs() <= relative
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("letloop-hbt-{}-{name}", std::process::id()));
    fs::create_dir_all(&dir).unwrap();
    dir
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

#[test]
fn valid_table_loads() {
    let table = HbtTable::read(&case("valid.csv")).unwrap();
    assert_eq!(table.corners.len(), 2);
    assert_eq!(table.corner("hbt_typ", 27.0).unwrap().nx_values(), vec![1, 2]);
    assert_eq!(table.corner("hbt_wcs", -40.0).unwrap().nx_values(), vec![1]);
}

#[test]
fn missing_column_is_refused() {
    let error = refused("missing_column.csv");
    assert!(error.contains("line 4") && error.contains("cmu_f"), "{error}");
}

#[test]
fn garbled_number_is_refused() {
    let error = refused("garbled.csv");
    assert!(
        error.contains("line 10") && error.contains("gm_s") && error.contains("3.2e-2x"),
        "{error}"
    );
}

#[test]
fn nan_is_refused() {
    let error = refused("nan.csv");
    assert!(
        error.contains("line 7") && error.contains("ft_hz") && error.contains("not finite"),
        "{error}"
    );
}

#[test]
fn duplicate_point_is_refused() {
    let error = refused("duplicate.csv");
    assert!(error.contains("line 12") && error.contains("line 6"), "{error}");
}

#[test]
fn hole_in_grid_is_refused() {
    let error = refused("hole.csv");
    assert!(error.contains("Nx=2") && error.contains("hole"), "{error}");
}

#[test]
fn absent_point_is_read() {
    let table = HbtTable::read(&case("absent.csv")).unwrap();
    let corner = table.corner("hbt_typ", 27.0).unwrap();
    let absent: Vec<&Entry> = corner.entries().filter(|entry| entry.point().is_none()).collect();
    assert_eq!(absent.len(), 1);
    assert_eq!(absent[0].position(), (1, 4e-4, 0.3));
    assert_eq!(absent[0].absence(), Some(Absence::IcOffTarget));
}

#[test]
fn absent_row_with_a_value_is_refused() {
    let error = refused("absent_partial.csv");
    assert!(
        error.contains("line 6") && error.contains("ft_hz") && error.contains("ic_off_target"),
        "{error}"
    );
}

#[test]
fn absent_row_without_a_reason_is_refused() {
    let error = refused("absent_unreasoned.csv");
    assert!(error.contains("line 6") && error.contains("state"), "{error}");
}

#[test]
fn missing_file_is_refused() {
    let path = Path::new("/nonexistent/letloop/npn13g2.csv");
    let error = format!("{:#}", HbtTable::read(path).unwrap_err());
    assert!(error.contains("/nonexistent/letloop/npn13g2.csv"), "{error}");
}

#[test]
fn written_table_reads_back() {
    let table = HbtTable::read(&case("valid.csv")).unwrap();
    let corner = table.corner("hbt_typ", 27.0).unwrap();
    let mut rows: Vec<TableRow> = [(1, 1e-4, 0.6), (1, 4e-4, 0.6), (1, 1e-4, 1.4), (1, 4e-4, 1.4)]
        .iter()
        .map(|&(nx, ic, vce)| TableRow {
            hbt: "hbt_typ".into(),
            temp_c: 27.0,
            entry: Entry::Reached(corner.point(nx, ic, vce).unwrap()),
        })
        .collect();
    for (ic, reason) in [(1e-4, Absence::BetaRunaway), (4e-4, Absence::OpFails)] {
        rows.push(TableRow {
            hbt: "hbt_typ".into(),
            temp_c: 27.0,
            entry: Entry::Absent { nx: 1, ic, vce: 1.6, reason },
        });
    }

    let text = write_table(&rows);
    let mut lines = text.lines();
    assert!(lines.next().unwrap().starts_with("# ----"));
    assert_eq!(
        lines.next().unwrap(),
        "# npn13g2.csv : npn13G2 small-signal table at the HBT corners"
    );
    assert!(lines.next().unwrap().starts_with("# ----"));
    assert!(lines.next().unwrap().starts_with("# Written by letloop characterize"));

    let again = HbtTable::parse(Path::new("again.csv"), &text).unwrap();
    let reread = again.corner("hbt_typ", 27.0).unwrap();
    assert_eq!(reread.entries().count(), rows.len());
    for row in &rows {
        match row.entry {
            Entry::Reached(point) => assert_eq!(reread.point(point.nx, point.ic, point.vce).unwrap(), point),
            Entry::Absent { .. } => assert!(reread.entries().any(|entry| *entry == row.entry), "{:?}", row.entry),
        }
    }
}

// ---------------------------------------------------------------------------
// Lookups
// ---------------------------------------------------------------------------

// midpoint of the Nx=1 grid of valid.csv
// ic = 0.2 mA is the log midpoint of 0.1 and 0.4 mA, and Vce = 1.0 V the
// midpoint of 0.6 and 1.4 V, so every corner point weighs 1/4.
//   vbe  = (0.80 + 0.84 + 0.79 + 0.83) / 4 = 0.815 V
//   gm   = (4.0e-3 x 1.6e-2 x 3.8e-3 x 1.52e-2)^(1/4)
//        = sqrt(sqrt(6.4e-5) x sqrt(5.776e-5)) = sqrt(8.0e-3 x 7.6e-3) = 7.797 435e-3 S
//   ft   = (100 + 220 + 110 + 230) / 4 = 165 GHz
//   cmu  = (2.0 + 2.0 + 1.8 + 1.8) / 4 = 1.9 fF
//   in_c = 2 q 0.2 mA = 6.408 707e-23 A^2/Hz
#[test]
fn midpoint_against_hand_calculation() {
    let table = HbtTable::read(&case("valid.csv")).unwrap();
    let point = table.corner("hbt_typ", 27.0).unwrap().point(1, 2e-4, 1.0).unwrap();

    assert!((point.vbe - 0.815).abs() < 1e-12, "{}", point.vbe);
    let gm_hand = (8.0e-3_f64 * 7.6e-3).sqrt();
    assert!(close(gm_hand, 7.797435e-3, 1e-6));
    assert!(close(point.gm, gm_hand, 1e-5), "{}", point.gm);
    assert!(close(point.ft, 165e9, 1e-9), "{}", point.ft);
    assert!(close(point.cmu, 1.9e-15, 1e-9), "{}", point.cmu);
    assert!(close(2.0 * ELECTRON_CHARGE * 2e-4, 6.408707e-23, 1e-6));
    assert!(close(point.in_c, 6.408707e-23, 1e-5), "{}", point.in_c);
    assert!(close(point.beta, point.gm * point.rpi, 1e-5));
    assert_eq!((point.nx, point.ic, point.vce), (1, 2e-4, 1.0));
}

#[test]
fn grid_point_returns_its_row() {
    let table = HbtTable::read(&case("valid.csv")).unwrap();
    let corner = table.corner("hbt_wcs", -40.0).unwrap();
    let point = corner.point(1, 4e-4, 1.4).unwrap();
    assert!(close(point.vbe, 0.90, 1e-12));
    assert!(close(point.gm, 1.85e-2, 1e-12));
    assert!(close(point.ft, 2.1e11, 1e-12));
    assert_eq!(corner.vbe_for(1, 4e-4, 1.4).unwrap(), point.vbe);
}

// The cell from 0.1 to 0.4 mA and 0.3 to 0.6 V of absent.csv holds the
// absent point at 0.4 mA and 0.3 V. A lookup on the 0.1 mA or the 0.6 V
// grid line, or within 1e-9 of it, gives that point no weight and holds.
#[test]
fn lookup_next_to_absent_point_fails() {
    let table = HbtTable::read(&case("absent.csv")).unwrap();
    let corner = table.corner("hbt_typ", 27.0).unwrap();
    for (ic, vce) in [(2e-4, 0.45), (4e-4, 0.31), (1.01e-4, 0.3)] {
        let error = corner.point(1, ic, vce).unwrap_err().to_string();
        assert!(
            error.contains("Nx=1, hbt_typ at 27 C")
                && error.contains(&format!("ic {} mA per emitter at Vce {vce} V", ic * 1e3))
                && error.contains("0.4 mA per emitter and Vce 0.3 V")
                && error.contains("does not reach")
                && error.contains("ic_off_target"),
            "{error}"
        );
    }
    for (ic, vce) in [(1e-4, 0.45), (1e-4 * (1.0 + 1e-12), 0.45), (2e-4, 0.6), (4e-4, 1.0), (1e-4, 0.3)] {
        assert!(corner.point(1, ic, vce).is_ok(), "{ic} A at {vce} V");
    }
}

#[test]
fn current_edges() {
    let table = committed();
    let corner = table.corner("hbt_typ", 27.0).unwrap();
    for nx in [1, 3, 10] {
        let n = nx as f64;
        assert!(corner.point(nx, 0.1e-3 * n, 1.0).is_ok());
        assert!(corner.point(nx, 0.1001e-3 * n, 1.0).is_ok());
        assert!(corner.point(nx, 2.8e-3 * n, 1.0).is_ok());
        assert!(corner.point(nx, 2.7999e-3 * n, 1.0).is_ok());

        for (ic, shown) in [(0.0999e-3 * n, "ic 0.0999 mA"), (2.8001e-3 * n, "ic 2.8001 mA")] {
            let error = corner.point(nx, ic, 1.0).unwrap_err().to_string();
            assert!(
                error.contains(shown)
                    && error.contains("0.1 to 2.8 mA per emitter")
                    && error.contains(&format!("Nx={nx}")),
                "{error}"
            );
        }
    }
}

#[test]
fn vce_edges() {
    let table = committed();
    let corner = table.corner("hbt_wcs", 125.0).unwrap();
    for vce in [0.3, 0.301, 1.599, 1.6] {
        assert!(corner.point(4, 4e-3, vce).is_ok(), "{vce}");
    }
    for vce in [0.299, 1.601] {
        let error = corner.point(4, 4e-3, vce).unwrap_err().to_string();
        assert!(
            error.contains(&format!("Vce {vce} V")) && error.contains("0.3 to 1.6 V") && error.contains("Nx=4"),
            "{error}"
        );
    }
}

#[test]
fn nx_edges() {
    let table = committed();
    let corner = table.corner("hbt_bcs", -40.0).unwrap();
    assert!(corner.point(1, 1e-3, 1.0).is_ok());
    assert!(corner.point(10, 1e-2, 1.0).is_ok());
    for nx in [0, 11] {
        let error = corner.point(nx, 1e-3, 1.0).unwrap_err().to_string();
        assert!(
            error.contains(&format!("Nx={nx}")) && error.contains("1, 2, 3, 4, 5, 6, 7, 8, 9, 10"),
            "{error}"
        );
    }
}

#[test]
fn unknown_corner_and_temperature() {
    let table = committed();
    assert!(table.corner("hbt_typ", 27.0).is_ok());
    for (hbt, temp_c) in [("hbt_nokit", 27.0), ("hbt_typ", 26.0), ("hbt_wcs", 27.0)] {
        let error = table.corner(hbt, temp_c).unwrap_err().to_string();
        assert!(
            error.contains(hbt) && error.contains("hbt_typ at 27 C") && error.contains("hbt_wcs at -40 C"),
            "{error}"
        );
    }
}

#[test]
fn non_finite_lookup_fails() {
    let table = committed();
    let corner = table.corner("hbt_typ", 27.0).unwrap();
    assert!(corner.point(2, f64::NAN, 1.0).is_err());
    assert!(corner.point(2, 1e-3, f64::NAN).is_err());
}

// ---------------------------------------------------------------------------
// Run reader
// ---------------------------------------------------------------------------

fn sample_grid() -> Grid {
    Grid {
        nx: vec![1, 2],
        ic_per_emitter: vec![0.1e-3, 2.8e-3],
        vce: vec![0.6, 1.4],
    }
}

#[test]
fn sample_deck_matches_the_writer() {
    let models = Path::new("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models");
    let written = deck(models, "hbt_typ", 27.0, &sample_grid());
    let committed = fs::read_to_string(case("run").join(characterize::DECK)).unwrap();
    assert_eq!(written, committed);
}

// first point of the sample: Nx=1, 0.1 mA, Vce 0.6 V, hbt_typ at 27 C
// From op.dat: Ib = 1.248 859 664e-7 A, dT = 0.682 182 533 2 K,
// gm = 3.635 396 662e-3 S, gpi = 4.512 040 683e-6 S, gx = 1.469 981 017e-2 S,
// cbe = 3.488 887 021e-15, cbex = 0, cbc = 4.037 321 640e-16,
// cbcx = 9.07e-28, cbep = 9.377 835 305e-16, cbeo = 2.070 529 848e-16,
// cbco = 5.9e-16 F, rbx = 25.863 674 53 and re = 28.52 ohm at 27 C,
// xrbx = 0.9, xre = -0.42, cbcp = 1.243 315 065e-15 F and Csub = 21.5 fF.
// From h21.dat: |h21| = 2.393 167 147 at 40 GHz exactly.
//   T    = 300.15 + 0.682 18 = 300.832 18 K, T/Tnom = 1.002 272 8
//   rb   = 25.8637 x 1.002 272 8^0.9 + 1 / 1.469 981e-2 = 25.9166 + 68.0281 = 93.9447 ohm
//   re   = 28.52 x 1.002 272 8^-0.42 = 28.4928 ohm
//   beta = 3.635 397e-3 / 4.512 041e-6 = 805.71
//   cpi  = 3.4889e-15 + 2.0705e-16 = 3.6959 fF
//   cmu  = 0.4037 + 0.9378 + 0.5900 = 1.9315 fF
//   fT   = 40 GHz x 2.393 167 = 95.727 GHz
//   ccs  = 1.2433 x 21.5 / (1.2433 + 21.5) = 1.1753 fF
#[test]
fn sample_run_against_hand_calculation() {
    let measured = read_run(&case("run")).unwrap();
    let order: Vec<(u32, f64, f64)> = measured.iter().map(|m| m.entry.position()).collect();
    assert_eq!(order.len(), 8);
    for (found, expected) in order.iter().zip(sample_grid().points()) {
        assert_eq!(found.0, expected.0);
        assert!(close(found.1, expected.1, 1e-9) && found.2 == expected.2, "{found:?}");
    }

    assert!(measured.iter().all(|m| m.entry.point().is_some() && m.temp_c == Some(27.0)));
    let p = measured[0].entry.point().unwrap();
    let temp_k = 300.15 + 0.6821825332;
    let ratio = temp_k / 300.15;
    assert!(close(ratio, 1.0022728, 1e-7));
    let rb = 25.86367453 * ratio.powf(0.9) + 1.0 / 1.469981017e-2;
    assert!(close(rb, 93.9447, 1e-5));
    assert!(close(p.rb, rb, 1e-9), "{}", p.rb);
    assert!(close(p.re, 28.4928, 1e-5), "{}", p.re);
    assert!(close(p.beta, 805.71, 1e-5), "{}", p.beta);
    assert!(close(p.rpi, 1.0 / 4.512040683e-6, 1e-9));
    assert!(close(p.cpi, 3.488887021e-15 + 2.070529848e-16, 1e-9), "{}", p.cpi);
    assert!(
        close(p.cmu, 4.037321640e-16 + 9.377835305e-16 + 5.9e-16, 1e-9),
        "{}",
        p.cmu
    );
    assert!(close(p.ft, 95.727e9, 1e-5), "{}", p.ft);
    assert!(close(p.vbe, 0.7904666659, 1e-12));
    assert!(close(p.in_c, 2.0 * ELECTRON_CHARGE * 1e-4, 1e-8));
    assert!(close(p.in_b, 2.0 * ELECTRON_CHARGE * 1.248859664e-7, 1e-9));
    assert!(close(p.vn_rb, 4.0 * BOLTZMANN * temp_k * rb, 1e-9));
    assert!(close(p.ccs, 1.1753e-15, 1e-4), "{}", p.ccs);
}

// copy of the sample with one file rewritten
fn damaged(name: &str, file: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let dir = scratch(name);
    for data in [characterize::STATUS_DATA, characterize::OP_DATA, characterize::H21_DATA] {
        let text = fs::read_to_string(case("run").join(data)).unwrap();
        let text = if data == file { edit(&text) } else { text };
        fs::write(dir.join(data), text).unwrap();
    }
    dir
}

fn first_entry(dir: &Path) -> Entry {
    let measured = read_run(dir).unwrap();
    assert_eq!(measured.len(), 8);
    measured[0].entry
}

#[test]
fn collector_current_off_target_is_absent() {
    // 0.2 % below the 0.1 mA target of the first point
    let dir = damaged("off-target", characterize::OP_DATA, |text| {
        text.replacen("-1.000000000e-04", "-0.998000000e-04", 1)
    });
    let entry = first_entry(&dir);
    assert_eq!(entry.position(), (1, 1e-4, 0.6));
    assert_eq!(entry.absence(), Some(Absence::IcOffTarget));
    fs::remove_dir_all(dir).unwrap();

    // 0.05 % is inside the tolerance
    let dir = damaged("near-target", characterize::OP_DATA, |text| {
        text.replacen("-1.000000000e-04", "-0.999500000e-04", 1)
    });
    assert!(first_entry(&dir).point().is_some());
    fs::remove_dir_all(dir).unwrap();
}

// gm rpi of the first point is 805.71, so the runaway bound on Ic/Ib is
// 1611.4 and Ib at 0.1 mA must stay above 6.206e-8 A.
#[test]
fn beta_runaway_either_side() {
    for (ib, reached) in [("6.300000000e-08", true), ("6.100000000e-08", false)] {
        let dir = damaged("runaway", characterize::OP_DATA, |text| text.replacen("1.248859664e-07", ib, 1));
        let entry = first_entry(&dir);
        assert_eq!(entry.point().is_some(), reached, "Ib {ib} A");
        if !reached {
            assert_eq!(entry.absence(), Some(Absence::BetaRunaway));
        }
        fs::remove_dir_all(dir).unwrap();
    }
}

// |h21| of the first sweep raised to 2.3 at 44.88 GHz falls ln(2.3 / 2.3932)
// / ln(44.881 / 40) = -0.345 decades per decade (6.9 dB per decade) past
// 40 GHz, outside 16 to 24 dB per decade.
#[test]
fn flat_h21_is_absent() {
    let dir = damaged("flat-h21", characterize::H21_DATA, |text| {
        text.replacen(" 4.488073817e+10  2.145012484e+00", " 4.488073817e+10  2.300000000e+00", 1)
    });
    assert_eq!(first_entry(&dir).absence(), Some(Absence::H21Slope));
    fs::remove_dir_all(dir).unwrap();
}

// Vce, failed ops and solved of the first point's status row
const FIRST_STATUS: &str = "6.000000000e-01  0.000000000e+00  1.000000000e+00";

// The first point's op marked failed: its status row reads 20 failed ops
// and unsolved, and its op.dat row and h21.dat block go.
fn without_first_solution(text: &str, header: &str) -> String {
    let second = text[1..].find(header).unwrap() + 1;
    text[second..].to_string()
}

#[test]
fn failed_op_is_absent() {
    let dir = damaged("op-fails", characterize::STATUS_DATA, |text| {
        text.replacen(FIRST_STATUS, "6.000000000e-01  2.000000000e+01  0.000000000e+00", 1)
    });
    for (file, header) in [(characterize::OP_DATA, " yes "), (characterize::H21_DATA, " frequency ")] {
        let text = fs::read_to_string(dir.join(file)).unwrap();
        fs::write(dir.join(file), without_first_solution(&text, header)).unwrap();
    }
    let measured = read_run(&dir).unwrap();
    assert_eq!(measured[0].entry.absence(), Some(Absence::OpFails));
    assert_eq!((measured[0].temp_c, measured[0].failed_ops), (None, 20));
    assert_eq!(measured[1].entry.position(), (1, 2.8e-3, 0.6));
    assert!(measured[1..].iter().all(|m| m.entry.point().is_some()));
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn damaged_runs_fail_and_name_the_file() {
    let status = characterize::STATUS_DATA;
    let op = characterize::OP_DATA;
    let h21 = characterize::H21_DATA;
    type Edit = Box<dyn Fn(&str) -> String>;
    let cases: Vec<(&str, &str, Edit)> = vec![
        (
            "half-solved",
            status,
            Box::new(|t: &str| t.replacen(FIRST_STATUS, "6.000000000e-01  0.000000000e+00  5.000000000e-01", 1)),
        ),
        (
            "unsolved",
            status,
            Box::new(|t: &str| t.replacen(FIRST_STATUS, "6.000000000e-01  0.000000000e+00  0.000000000e+00", 1)),
        ),
        (
            "fraction-failed",
            status,
            Box::new(|t: &str| t.replacen(FIRST_STATUS, "6.000000000e-01  2.500000000e+00  1.000000000e+00", 1)),
        ),
        ("no-status", status, Box::new(|_: &str| String::new())),
        ("truncated", op, Box::new(|t: &str| t[..t.len() - 40].to_string())),
        ("empty", op, Box::new(|_: &str| String::new())),
        (
            "garbled",
            op,
            Box::new(|t: &str| t.replacen("7.904666659e-01", "7.9046x6659e-01", 1)),
        ),
        ("nan", op, Box::new(|t: &str| t.replacen("7.904666659e-01", "nan", 1))),
        (
            "renamed",
            op,
            Box::new(|t: &str| t.replace("@q.xq.qnpn13g2[gm]", "@q.xq.qnpn13g2[gx2]")),
        ),
        (
            "short",
            h21,
            Box::new(|t: &str| {
                let last = t.rfind(" frequency").unwrap();
                t[..last].to_string()
            }),
        ),
        (
            "sweep",
            h21,
            Box::new(|t: &str| t.replace(" 4.000000000e+10 ", " 4.000000000e+09 ")),
        ),
    ];
    for (name, file, edit) in cases {
        let dir = damaged(name, file, edit);
        let error = format!("{:#}", read_run(&dir).expect_err(name));
        let path = dir.join(file).display().to_string();
        assert!(error.contains(&path), "{name}: {error}");
        fs::remove_dir_all(dir).unwrap();
    }
}

// ---------------------------------------------------------------------------
// Committed table
// ---------------------------------------------------------------------------

#[test]
fn committed_table_holds_every_corner() {
    let table = committed();
    assert_eq!(table.corners.len(), CORNERS.len());
    for (hbt, temp_c) in CORNERS {
        let corner = table.corner(hbt, temp_c).unwrap();
        assert_eq!(corner.nx_values(), (1..=10).collect::<Vec<u32>>());
    }
}

// nf of npn13G2 as the kit's model file gives it
fn kit_nf() -> f64 {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit, the gm check reads nf from its model");
    let path = Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib");
    // the file's header holds a Latin-1 micro sign
    let bytes = fs::read(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let text = String::from_utf8_lossy(&bytes);
    let body = text.split(".subckt npn13G2 ").nth(1).expect("subckt npn13G2");
    let body = body.split(".ends npn13G2").next().unwrap();
    let line = body
        .lines()
        .find(|line| line.trim_start_matches(['+', ' ']).starts_with("nf "))
        .expect("nf line");
    line.split('=').nth(1).unwrap().trim().parse().unwrap()
}

// gm at 0.1 mA per emitter, hbt_typ at 27 C, against the ideal
// Ic / (nf k T / q) with T = 300.15 K. High injection and self-heating
// already take about 4.5 % off at this current.
#[test]
fn low_current_gm_against_hand_calculation() {
    let nf = kit_nf();
    assert!((nf - 1.018).abs() < 0.01, "{nf}");
    let table = committed();
    let corner = table.corner("hbt_typ", 27.0).unwrap();
    for nx in 1..=10 {
        for vce in [0.6, 1.0, 1.4] {
            let ic = 0.1e-3 * nx as f64;
            let hand = ic / (nf * BOLTZMANN * 300.15 / ELECTRON_CHARGE);
            let gm = corner.point(nx, ic, vce).unwrap().gm;
            assert!(
                close(gm, hand, 0.05),
                "Nx={nx}, Vce {vce} V: gm {gm} S against {hand} S"
            );
        }
    }
}

// The SG13G2 Process Specification (Rev. 1.2, section 3.1, NPN13G2_FT)
// gives a peak fT of 300 GHz minimum and 350 GHz target for Nx=4 at Vce
// 1.2 V, extrapolated at -20 dB per decade from h21 at 40 GHz. It gives no
// maximum; the 400 GHz ceiling here would catch an fT taken at the
// |h21| = 1 crossing, which lies near 430 GHz.
#[test]
fn peak_ft_within_process_specification() {
    let table = committed();
    let corner = table.corner("hbt_typ", 27.0).unwrap();
    let peak = characterize::IC_PER_EMITTER
        .iter()
        .map(|&current| corner.point(4, 4.0 * current, 1.2).unwrap().ft)
        .fold(f64::NEG_INFINITY, f64::max);
    assert!((300e9..=400e9).contains(&peak), "peak fT {} GHz", peak / 1e9);
}

#[test]
fn committed_table_is_the_full_grid() {
    let table = committed();
    let grid = Grid::full().points();
    for (hbt, temp_c) in CORNERS {
        let corner = table.corner(hbt, temp_c).unwrap();
        let positions: Vec<(u32, f64, f64)> = corner.entries().map(Entry::position).collect();
        assert_eq!(positions.len(), grid.len(), "{hbt} at {temp_c} C");
        for (nx, ic, vce) in &grid {
            assert!(
                positions.iter().any(|p| p.0 == *nx && close(p.1, *ic, 1e-5) && p.2 == *vce),
                "{hbt} at {temp_c} C: Nx={nx}, {ic} A, {vce} V"
            );
        }
    }
}

// absent points of the committed table, as Analysis against simulation
// section 1 counts them
#[test]
fn committed_absent_points_per_corner() {
    let table = committed();
    let counts = [
        ("hbt_typ", 27.0, 30),
        ("hbt_wcs", -40.0, 30),
        ("hbt_wcs", 125.0, 30),
        ("hbt_bcs", -40.0, 70),
        ("hbt_bcs", 125.0, 80),
    ];
    for (hbt, temp_c, count) in counts {
        let corner = table.corner(hbt, temp_c).unwrap();
        let absent = corner.entries().filter(|entry| entry.point().is_none()).count();
        assert_eq!(absent, count, "{hbt} at {temp_c} C");
    }
}

#[test]
fn committed_lookup_next_to_avalanche_fails() {
    let table = committed();
    let corner = table.corner("hbt_bcs", -40.0).unwrap();
    let error = corner.point(10, 5e-3, 1.5).unwrap_err().to_string();
    assert!(
        error.contains("Nx=10, hbt_bcs at -40 C")
            && error.contains("ic 0.5 mA per emitter at Vce 1.5 V")
            && error.contains("Vce 1.6 V")
            && error.contains("does not reach"),
        "{error}"
    );
}

// Q1 of the Darlington rests at 0.47 to 0.54 V and 0.3 to 0.5 mA per
// emitter at the cold corners.
#[test]
fn cold_corners_cover_q1_rest() {
    let table = committed();
    for hbt in ["hbt_wcs", "hbt_bcs"] {
        let corner = table.corner(hbt, -40.0).unwrap();
        for ic in [3e-3, 4e-3, 5e-3] {
            for vce in [0.45, 0.47, 0.54, 0.6] {
                assert!(corner.point(10, ic, vce).is_ok(), "{hbt}: {ic} A at {vce} V");
            }
        }
    }
}

// Csub falls by 1.5 fF per emitter while cbcp grows, so their series value
// rises with Nx up to 8 and falls from Nx 9 to 10. Every Nx is absent at
// the same currents and Vce, which are skipped.
#[test]
fn committed_ccs_against_nx() {
    let table = committed();
    for (hbt, temp_c) in CORNERS {
        let corner = table.corner(hbt, temp_c).unwrap();
        let mut absent = 0;
        for entry in corner.entries() {
            match entry.point() {
                Some(point) => assert!(point.ccs > 0.0 && point.ccs < 10e-15, "{point:?}"),
                None => absent += 1,
            }
        }

        let mut skipped = 0;
        for &per_emitter in &characterize::IC_PER_EMITTER {
            for &vce in &characterize::VCE {
                let ccs: Vec<Option<f64>> = (1..=10)
                    .map(|nx| corner.point(nx, per_emitter * nx as f64, vce).ok().map(|p| p.ccs))
                    .collect();
                let Some(ccs) = ccs.into_iter().collect::<Option<Vec<f64>>>() else {
                    skipped += 10;
                    continue;
                };
                for nx in 1..8 {
                    assert!(ccs[nx] > ccs[nx - 1], "{hbt} at {temp_c} C, {per_emitter} A, {vce} V: {ccs:?}");
                }
                assert!(ccs[9] < ccs[8], "{hbt} at {temp_c} C, {per_emitter} A, {vce} V: {ccs:?}");
            }
        }
        assert_eq!(skipped, absent, "{hbt} at {temp_c} C");
    }
}
