// ---------------------------------------------------------------------------
// drawn_block.rs : the Darlington analysis with the drawn block's wiring
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use letloop::analysis::corner::{self, Corner};
use letloop::analysis::darlington::BlockWiring;
use letloop::analysis::wiring::{Branch, Loop, NetCapacitance, Wiring};
use letloop::design::{self, Design};
use letloop::report::predict::Tables;

fn repository(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn setup() -> (Tables, Design, Vec<Corner>) {
    let tables = Tables::read(&repository("tables")).unwrap();
    let design = design::load(&repository("design/darlington.toml")).unwrap();
    let corners = corner::load(&repository("signoff/darlington.limits.toml")).unwrap();
    (tables, design, corners)
}

fn typical(corners: &[Corner]) -> &Corner {
    corners.iter().find(|c| c.name == "tt_27").unwrap()
}

// The channel layout's wiring as `letloop wiring design/darlington.toml`
// printed it on 2026-12-25, before the RF floorplan: total capacitance in
// fF, branches in ohm and the q2_emitter loop in pH.
fn drawn() -> Wiring {
    #[rustfmt::skip]
    let nets = [("IN", 86.5), ("inb", 136.5), ("b1", 62.5), ("e1", 155.7), ("OUT", 133.7)];
    #[rustfmt::skip]
    let branches = [
        ("e2",  "Q2",    "Re2",   0.667),
        ("VSS", "Re2",   "pin",   0.244),
        ("OUT", "Rbias", "Q2",    2.077),
        ("OUT", "pin",   "Rf",    5.283),
        ("IN",  "pin",   "Rf",    7.300),
        ("IN",  "pin",   "Cin",  11.626),
        ("inb", "Cin",   "Rs",    5.365),
        ("b1",  "Rs",    "Q1",   10.057),
        ("e1",  "Q1",    "Q2",    4.525),
        ("e1",  "Q1",    "Re1",   4.942),
        ("c1",  "Rc1",   "Q1",    8.268),
    ];
    Wiring {
        nets: nets
            .iter()
            .map(|&(net, ff)| (net.to_string(), NetCapacitance { substrate: ff * 1e-15, coupled: BTreeMap::new() }))
            .collect(),
        branches: branches
            .iter()
            .map(|&(net, from, to, ohms)| Branch { net: net.into(), from: from.into(), to: to.into(), ohms })
            .collect(),
        loops: vec![Loop { name: "q2_emitter".into(), length: 136.1e-6, henries: 85.9e-12 }],
    }
}

const EMITTER_ROW: &str = "letloop:analysis:emitter_50ph";

fn pending_lists(key: &str) -> bool {
    let text = std::fs::read_to_string(repository("signoff/pending")).unwrap();
    letloop::report::pending_keys(&text, "letloop:analysis:").contains(key)
}

// The review's bench probe went from 12.9 to 10.5 GHz with 50 pH at tt_27,
// 19 percent. The inductance is a pole of T, so the drawn block's predicted
// bandwidth must fall, and by 10 to 30 percent. A drop outside that range
// stands in signoff/pending, and a listed row that no longer misses fails.
#[test]
fn fifty_picohenry_in_q2_emitter_lowers_the_bandwidth() {
    let (tables, design, corners) = setup();
    let corner = typical(&corners);
    let bare = BlockWiring::from_wiring(&drawn(), false).unwrap();
    let with = BlockWiring { l_emitter2: 50e-12, ..bare };
    let bandwidth = |wiring: &BlockWiring| {
        let found = tables.darlington(&design, corner, wiring).unwrap().bandwidth();
        assert!(found.crossed, "{found:?}");
        found.hz
    };
    let (before, after) = (bandwidth(&bare), bandwidth(&with));
    let drop = 1.0 - after / before;
    let text = format!("{:.2} to {:.2} GHz, {:.1} percent", before / 1e9, after / 1e9, 100.0 * drop);
    assert!(drop > 0.0, "{text}");
    let inside = drop > 0.10 && drop < 0.30;
    assert_eq!(pending_lists(EMITTER_ROW), !inside, "{text}, {EMITTER_ROW} listed: {}", pending_lists(EMITTER_ROW));
}

#[test]
fn wiring_enters_where_it_lies() {
    let wiring = BlockWiring::from_wiring(&drawn(), true).unwrap();
    assert!((wiring.r_input - (11.626 + 5.365 + 10.057)).abs() < 1e-9);
    assert!((wiring.r_emitter2 - (0.667 + 0.244)).abs() < 1e-9);
    assert!((wiring.c_input - 223.0e-15).abs() < 1e-18);
    assert_eq!(wiring.l_emitter2, 85.9e-12);
    assert_eq!(BlockWiring::from_wiring(&drawn(), false).unwrap().l_emitter2, 0.0);

    // wiring in S21's path costs gain and adds noise
    let (tables, design, corners) = setup();
    let corner = typical(&corners);
    let bare = tables.darlington(&design, corner, &BlockWiring::default()).unwrap();
    let drawn = tables.darlington(&design, corner, &BlockWiring { l_emitter2: 0.0, ..wiring }).unwrap();
    assert!(drawn.prediction().s21_db < bare.prediction().s21_db);
    assert!(drawn.noise_figure_db().unwrap() > bare.noise_figure_db().unwrap() + 1.0);
}

#[test]
fn wiring_without_a_branch_or_net_fails_with_its_name() {
    let mut missing = drawn();
    missing.branches.retain(|b| b.net != "b1");
    let error = format!("{:#}", BlockWiring::from_wiring(&missing, false).unwrap_err());
    assert!(error.contains("b1:Rs-Q1"), "{error}");

    let mut missing = drawn();
    missing.nets.remove("OUT");
    let error = format!("{:#}", BlockWiring::from_wiring(&missing, false).unwrap_err());
    assert!(error.contains("OUT"), "{error}");

    let mut missing = drawn();
    missing.loops.clear();
    assert!(BlockWiring::from_wiring(&missing, false).is_ok());
    let error = format!("{:#}", BlockWiring::from_wiring(&missing, true).unwrap_err());
    assert!(error.contains("q2_emitter"), "{error}");
}

// A corner the table does not hold stops the prediction with the
// corner's name
#[test]
fn corner_outside_the_table_names_itself() {
    let (tables, design, corners) = setup();
    let warm = Corner { name: "warm_85".into(), temp_c: 85.0, ..typical(&corners).clone() };
    let error = format!("{:#}", tables.darlington_at(&design, &warm, None, false).unwrap_err());
    assert!(error.contains("warm_85") && error.contains("85"), "{error}");
}

// With the table from 0.3 to 1.6 V every corner of the specification gets a
// prediction, Q1 at about 0.45 V at -40 C included
#[test]
fn every_corner_is_predicted() {
    let (tables, design, corners) = setup();
    for corner in &corners {
        for wiring in [None, Some(&drawn())] {
            let found = tables.darlington_at(&design, corner, wiring, false);
            assert!(found.is_ok(), "{}: {:#}", corner.name, found.unwrap_err());
        }
    }
}
