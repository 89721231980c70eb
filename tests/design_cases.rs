// ---------------------------------------------------------------------------
// design_cases.rs : descriptions that must load or must fail
// ---------------------------------------------------------------------------

use std::path::Path;

use letloop::design::load;

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/design").join(name);
    match load(&path) {
        Ok(_) => String::new(),
        Err(e) => e.to_string(),
    }
}

#[test]
fn valid_loads() {
    assert_eq!(case("valid.toml"), "");
}

#[test]
fn nx_above_ten_names_device_and_field() {
    let e = case("nx_11.toml");
    assert!(e.contains("device Q1") && e.contains("field nx") && e.contains("11"), "{e}");
}

#[test]
fn rppd_under_minimum_width() {
    let e = case("rppd_narrow.toml");
    assert!(e.contains("device Rl") && e.contains("field w") && e.contains("0.45"), "{e}");
}

#[test]
fn size_off_grid() {
    let e = case("off_grid.toml");
    assert!(e.contains("device Rl") && e.contains("field l") && e.contains("grid"), "{e}");
}

#[test]
fn unknown_kind() {
    let e = case("unknown_kind.toml");
    assert!(e.contains("device Rl") && e.contains("field kind") && e.contains("rpoly"), "{e}");
}

#[test]
fn missing_field() {
    let e = case("missing_field.toml");
    assert!(e.contains("device Rl") && e.contains("field l") && e.contains("missing"), "{e}");
}

#[test]
fn dangling_net() {
    let e = case("dangling_net.toml");
    assert!(e.contains("net n_float") && e.contains("Rl"), "{e}");
}

#[test]
fn garbled_toml() {
    let e = case("garbled.toml");
    assert!(e.contains("garbled.toml") && e.contains("not valid TOML"), "{e}");
}

#[test]
fn missing_file() {
    let e = case("no_such_file.toml");
    assert!(e.contains("no_such_file.toml"), "{e}");
}

#[test]
fn feedback_stage_loads_and_writes_no_multiplier() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("design/feedback_stage.toml");
    let design = load(&path).unwrap();
    assert_eq!(design.topology, "feedback_stage");
    let text = letloop::views::netlist::write(&design, "design/feedback_stage.toml");
    assert!(text.contains(".subckt feedback_stage IN OUT VCC VSS"), "{text}");
    assert!(text.contains("XCDEC_2 VCC VSS cap_cmim"), "{text}");
    assert!(!text.to_lowercase().contains(" m="), "{text}");
}

#[test]
fn rhigh_under_minimum_width() {
    let e = case("rhigh_narrow.toml");
    assert!(e.contains("device Rl") && e.contains("field w") && e.contains("0.45"), "{e}");
}

#[test]
fn rhigh_segment_under_the_pcell_minimum() {
    let e = case("rhigh_short.toml");
    assert!(e.contains("device Rl") && e.contains("field l") && e.contains("0.955"), "{e}");
}

#[test]
fn rhigh_length_off_grid() {
    let e = case("rhigh_off_grid.toml");
    assert!(e.contains("device Rl") && e.contains("field l") && e.contains("grid"), "{e}");
}

#[test]
fn rhigh_even_bends() {
    let e = case("rhigh_even.toml");
    assert!(e.contains("device Rl") && e.contains("field bends") && e.contains("even"), "{e}");
}

#[test]
fn rhigh_missing_bends() {
    let e = case("rhigh_no_bends.toml");
    assert!(e.contains("device Rl") && e.contains("field bends") && e.contains("missing"), "{e}");
}

#[test]
fn wiring_entries_load() {
    assert_eq!(case("wiring_valid.toml"), "");
}

#[test]
fn branch_to_missing_device() {
    let e = case("branch_no_device.toml");
    assert!(e.contains("OUT:pin-Rx") && e.contains("no device Rx"), "{e}");
}

#[test]
fn branch_to_device_off_its_net() {
    let e = case("branch_off_net.toml");
    assert!(e.contains("IN:pin-Rl") && e.contains("does not connect to net IN"), "{e}");
}

#[test]
fn branch_from_pin_of_inner_net() {
    let e = case("branch_no_pin.toml");
    assert!(e.contains("mid:pin-Rm") && e.contains("not a port"), "{e}");
}

#[test]
fn loop_through_unlisted_branch() {
    let e = case("loop_unknown_branch.toml");
    assert!(e.contains("loop out") || e.contains("wiring out"), "{e}");
    assert!(e.contains("OUT:pin-Q1"), "{e}");
}

// ---------------------------------------------------------------------------
// Wiring budgets
// ---------------------------------------------------------------------------

#[test]
fn branch_budget_missing_negative_or_garbled() {
    for (file, words) in [
        ("budget_branch_missing.toml", "missing key budget_ohm"),
        ("budget_branch_negative.toml", "-0.5 ohm"),
        ("budget_branch_garbled.toml", "must be a number"),
    ] {
        let e = case(file);
        assert!(e.contains("wiring OUT:Q1-Rl") && e.contains("budget_ohm") && e.contains(words), "{file}: {e}");
    }
}

#[test]
fn loop_budget_missing_negative_or_garbled() {
    for (file, key, words) in [
        ("budget_loop_missing.toml", "budget_ph", "missing key budget_ph"),
        ("budget_loop_negative.toml", "budget_ph", "-20 pH"),
        ("budget_loop_garbled.toml", "budget_ph", "must be a number"),
        ("budget_route_nan.toml", "budget_ohm", "finite"),
    ] {
        let e = case(file);
        assert!(e.contains("wiring out") && e.contains(key) && e.contains(words), "{file}: {e}");
    }
}

#[test]
fn budgets_are_read() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/design/wiring_valid.toml");
    let design = load(&path).unwrap();
    assert_eq!(design.branches[0].budget_ohm, 1.0);
    assert_eq!((design.loops[0].budget_ph, design.loops[0].budget_ohm), (50.0, None));
}

// ---------------------------------------------------------------------------
// Floorplan
// ---------------------------------------------------------------------------

#[test]
fn floorplan_is_read() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/design/floorplan_valid.toml");
    let floorplan = load(&path).unwrap().floorplan.expect("a floorplan");
    assert_eq!(floorplan.core, vec!["Q1".to_string(), "Rl".to_string()]);
    assert_eq!(floorplan.core_box, [0, -10_000, 120_500, 60_000]);
    assert!(load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/design/valid.toml")).unwrap().floorplan.is_none());
}

#[test]
fn floorplan_that_cannot_be_read_fails() {
    for (file, words) in [
        ("floorplan_unknown.toml", "Rx, which is not a device"),
        ("floorplan_twice.toml", "Q1 twice"),
        ("floorplan_nobox.toml", "core_box_um must be four numbers"),
        ("floorplan_garbled.toml", "core_box_um must be four numbers"),
        ("floorplan_offgrid.toml", "off the 5 nm grid"),
        ("floorplan_inverted.toml", "lower left to the upper right"),
    ] {
        let e = case(file);
        assert!(e.contains("floorplan") && e.contains(words), "{file}: {e}");
    }
}
