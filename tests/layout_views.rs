// ---------------------------------------------------------------------------
// layout_views.rs : netlist and GDS of one description
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use letloop::design::load;
use letloop::views::geometry::{layers::*, Cell, Library, Orientation, Point, Rect};
use letloop::views::{layout, netlist};

/// Scratch folder of one test, new in the temporary folder.
fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("letloop-layout-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Stand-in for the kit's npn13G2 PCell cell: the pin strips and their
/// labels at the places the PCell puts them for Nx = 10.
fn fake_npn(dir: &Path, nx: u32) {
    let name = format!("npn13G2_nx{nx}");
    let mut cell = Cell::new(&name);
    let strips = [
        ("C", METAL1, Rect::um(-0.925, 1.02, 17.575, 1.46).unwrap()),
        ("B", METAL1, Rect::um(-0.975, -1.26, 17.625, -1.02).unwrap()),
        ("E", METAL2, Rect::um(-0.745, -0.785, 17.395, 0.77).unwrap()),
    ];
    for (pin, layer, rect) in strips {
        cell.add(layer, rect);
        cell.add(layer.pin(), rect);
        let centre = rect.centre();
        cell.label(TEXT, pin, Point::new(centre.x - centre.x % 5, centre.y - centre.y % 5).unwrap());
    }
    cell.add(ACTIV, Rect::um(-3.35, -3.33, 20.0, 3.78).unwrap());
    let mut library = Library::new("npn");
    library.add(cell).unwrap();
    library.write(&dir.join(format!("{name}.gds"))).unwrap();
}

/// Stand-in for the kit's rhigh PCell cell with one bend: two unlabelled
/// Metal1 pins on the lower edge, as the PCell draws them.
fn fake_rhigh(dir: &Path) {
    fake_rhigh_named(dir, "rhigh_w500_l1500_b1");
}

fn fake_rhigh_named(dir: &Path, name: &str) {
    let mut cell = Cell::new(name);
    cell.add(GATPOLY, Rect::um(0.0, -0.41, 1.18, 2.0).unwrap());
    cell.add(PSD, Rect::um(-0.2, -0.61, 1.38, 2.2).unwrap());
    for head in [Rect::um(0.02, -0.41, 0.48, -0.15).unwrap(), Rect::um(0.7, -0.41, 1.16, -0.15).unwrap()] {
        cell.add(METAL1, head);
        cell.add(METAL1.pin(), head);
    }
    let mut library = Library::new("rhigh");
    library.add(cell).unwrap();
    library.write(&dir.join(format!("{name}.gds"))).unwrap();
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/design").join(name)
}

#[test]
fn writes_netlist_and_gds_with_pins_and_probe_labels() {
    let dir = scratch("layout_views");
    fake_npn(&dir, 10);
    let design = load(&case("valid.toml")).unwrap();

    let text = netlist::write(&design, "valid.toml");
    assert!(text.contains(".subckt pair IN OUT VCC VSS"));
    assert!(text.contains("XQ1 VCC IN OUT VSS npn13G2 Nx=10"));

    let gds = dir.join("pair.gds");
    layout::write(&design, &dir, &gds).unwrap();
    let library = Library::read(&gds).unwrap();
    let top = library.cell("pair").expect("top cell");
    let labels: Vec<&str> = top.labels.iter().map(|label| label.text.as_str()).collect();
    for port in ["IN", "OUT", "VCC", "VSS"] {
        assert!(labels.contains(&port), "port {port} is not labelled: {labels:?}");
        assert!(top.shapes.iter().any(|shape| shape.layer == METAL4.pin()), "no pin shapes");
    }
    assert_eq!(design.probed_nets(), Vec::<String>::new());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn probed_nets_are_labelled() {
    let dir = scratch("layout_probes");
    fake_npn(&dir, 10);
    let design = load(&case("probed.toml")).unwrap();
    assert_eq!(design.probed_nets(), vec!["c1".to_string(), "e1".to_string()]);

    let gds = dir.join("probed.gds");
    layout::write(&design, &dir, &gds).unwrap();
    let library = Library::read(&gds).unwrap();
    let top = library.cell("probed").expect("top cell");
    let labels: Vec<&str> = top.labels.iter().map(|label| label.text.as_str()).collect();
    for net in ["c1", "e1"] {
        assert!(labels.contains(&net), "net {net} is not labelled: {labels:?}");
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn missing_hbt_cell_fails() {
    let dir = scratch("layout_no_cell");
    let design = load(&case("valid.toml")).unwrap();
    let error = layout::write(&design, &dir, &dir.join("pair.gds")).unwrap_err();
    assert!(format!("{error:#}").contains("npn13G2_nx10.gds"), "{error:#}");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn rhigh_heads_face_the_channel() {
    let dir = scratch("layout_rhigh");
    fake_npn(&dir, 10);
    fake_rhigh(&dir);
    let design = load(&case("rhigh_bent.toml")).unwrap();
    assert_eq!(layout::rhigh_sizes(&design), vec![(500, 1500, 1)]);
    assert!(netlist::write(&design, "rhigh_bent.toml").contains("XRK OUT VSS VSS rhigh w=0.5u l=1.5u b=1"));

    let gds = dir.join("bent.gds");
    layout::write(&design, &dir, &gds).unwrap();
    let library = Library::read(&gds).unwrap();
    let top = library.cell("bent").expect("top cell");
    let placed = top.instances.iter().find(|instance| instance.cell == "rhigh_w500_l1500_b1").expect("rhigh instance");
    assert_eq!(placed.transform.orientation, Orientation::R180);
    assert_eq!(placed.outline.bottom(), 0);

    // one strap a head, rising from above the cell and well apart
    let mut straps: Vec<&Rect> = top
        .on_layer(METAL3)
        .filter(|strap| strap.bottom() > placed.outline.top() && strap.bottom() < placed.outline.top() + 2_000)
        .filter(|strap| strap.right() > placed.outline.left() - 2_000 && strap.left() < placed.outline.right() + 2_000)
        .collect();
    straps.sort_by_key(|strap| strap.left());
    assert_eq!(straps.len(), 2, "{straps:?}");
    assert!(straps[1].left() - straps[0].right() >= 1_000, "{straps:?}");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn missing_rhigh_cell_fails() {
    let dir = scratch("layout_no_rhigh");
    fake_npn(&dir, 10);
    let design = load(&case("rhigh_bent.toml")).unwrap();
    let error = layout::write(&design, &dir, &dir.join("bent.gds")).unwrap_err();
    assert!(format!("{error:#}").contains("rhigh_w500_l1500_b1.gds"), "{error:#}");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn routing_record_covers_every_terminal_and_pin() {
    let dir = scratch("routing");
    fake_npn(&dir, 10);
    let design = load(&case("wiring_valid.toml")).unwrap();
    let (_, routing) = layout::draw_routed(&design, &dir).unwrap();

    for device in &design.devices {
        for net in &device.nets {
            assert!(routing.ends.iter().any(|e| &e.owner == &device.name && &e.net == net), "{} on {net} has no end", device.name);
        }
    }
    for port in &design.ports {
        assert!(routing.ends.iter().any(|e| e.owner == letloop::design::PIN && &e.net == port), "port {port} has no pin end");
    }
    assert!(routing.shapes.iter().all(|(_, layer, _)| layer.datatype == 0));

    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit, the estimate reads its layer stack");
    let stack = letloop::views::stack::Stack::for_kit(Path::new(&root)).unwrap();
    let wiring = letloop::views::wiring::estimate(&design, &routing, &stack).unwrap();
    let branch = wiring.branch("OUT", "Q1", "Rl").expect("branch OUT:Q1-Rl");
    assert!(branch.ohms > 0.0 && branch.ohms < 100.0, "{} ohm", branch.ohms);
    for port in &design.ports {
        let farads = wiring.capacitance(port).unwrap_or(0.0);
        assert!(farads > 1e-15 && farads < 1e-12, "{port}: {farads} F");
    }
    assert!(wiring.loops[0].henries > 0.0);
}

#[test]
fn wiring_on_a_level_outside_the_stack_names_it() {
    let dir = scratch("no_metal4");
    fake_npn(&dir, 10);
    let design = load(&case("wiring_valid.toml")).unwrap();
    let (_, routing) = layout::draw_routed(&design, &dir).unwrap();
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/stack_no_metal4.itf");
    let stack = letloop::views::stack::Stack::read(&path).unwrap();
    let error = letloop::views::wiring::estimate(&design, &routing, &stack).unwrap_err().to_string();
    assert!(error.contains("Metal4") && error.contains("stack_no_metal4.itf"), "{error}");
}

#[test]
fn wiring_command_fails_on_budget_rows_that_disagree() {
    let dir = scratch("budget_rows");
    fake_npn(&dir, 10);
    let run = |pending: &str| {
        let path = dir.join("pending");
        std::fs::write(&path, pending).unwrap();
        let output = std::process::Command::new(env!("CARGO_BIN_EXE_letloop"))
            .arg("wiring")
            .arg(case("budget_zero.toml"))
            .arg("--cells")
            .arg(&dir)
            .arg("--pending")
            .arg(&path)
            .output()
            .unwrap();
        (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
    };

    let listed = "letloop:wiring:budget:OUT:Q1-Rl   drawn ...\n";
    assert_eq!(run(listed), (true, String::new()));
    let (passed, error) = run("");
    assert!(!passed && error.contains("letloop:wiring:budget:OUT:Q1-Rl"), "{error}");
    let (passed, error) = run(&format!("{listed}letloop:wiring:budget:out   drawn ...\n"));
    assert!(!passed && error.contains("letloop:wiring:budget:out") && !error.contains("Q1-Rl"), "{error}");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn core_devices_lie_inside_the_stated_core_box() {
    let dir = scratch("core_box");
    let design = load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("design/darlington.toml")).unwrap();
    for nx in layout::npn_sizes(&design) {
        fake_npn(&dir, nx);
    }
    for (w, l, bends) in layout::rhigh_sizes(&design) {
        fake_rhigh_named(&dir, &layout::rhigh_cell(w, l, bends));
    }
    let (library, routing) = layout::draw_routed(&design, &dir).unwrap();
    let floorplan = design.floorplan.clone().expect("the description states a floorplan");
    let [x0, y0, x1, y1] = floorplan.core_box;
    let stated = Rect::new(x0 as i32, y0 as i32, x1 as i32, y1 as i32).unwrap();

    for name in &floorplan.core {
        assert!(routing.outlines.iter().any(|(n, _)| n == name), "{name} is not placed");
    }
    for (name, outline) in &routing.outlines {
        if floorplan.core.contains(name) {
            assert!(stated.contains(outline), "{name} at {outline:?} lies outside the core box");
        } else {
            assert!(!stated.overlaps(outline), "{name} at {outline:?} lies inside the core box");
        }
    }

    // IN on the core's left edge, OUT on its right edge
    let top = library.cell("darlington").unwrap();
    let pin = |name: &str| -> Rect {
        let label = top.labels.iter().find(|l| l.text == name).unwrap_or_else(|| panic!("no label {name}"));
        top.shapes.iter().find(|s| s.layer.datatype == 2 && s.rect.contains_point(label.at.x, label.at.y)).map(|s| s.rect).unwrap()
    };
    let core: Vec<&Rect> = routing.outlines.iter().filter(|(n, _)| floorplan.core.contains(n)).map(|(_, r)| r).collect();
    let span = Rect::bounding(core).unwrap();
    assert_eq!(pin("IN").left(), span.left());
    assert!(pin("OUT").right() >= span.right(), "OUT pin {:?} inside the core's span {span:?}", pin("OUT"));

    // a box that leaves out part of the core fails
    let mut smaller = design.clone();
    smaller.floorplan.as_mut().unwrap().core_box[2] -= 20_000;
    let error = layout::draw_routed(&smaller, &dir).err().expect("a core box too small must fail").to_string();
    assert!(error.contains("outside the stated core box"), "{error}");
}
