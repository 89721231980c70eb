// ---------------------------------------------------------------------------
// core.rs : RF floorplan of the Darlington core
// ---------------------------------------------------------------------------
// Signal enters at the IN pin on the core's left edge, on the rail of Cin's
// top plates, and leaves at the OUT pin on its right edge. From the bottom
// up: the VSS bus, the Re2 comb, the e2 bus, the transistor row (Q1 then
// the three Q2 devices), the OUT bus, the output's resistors and the clamp,
// the VCC bus, a second VSS bar, and Cc1 on top. Cin stands in a column on
// the left. Nets that carry no signal leave at the right edge as straps
// into the servo's channel.

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Result};

use super::devices::{self, Device as Drawn};
use super::geometry::{grid_floor, layers::*, Cell, Embedded, Library, Metal, Orientation, Point, Rect, Transform};
use super::layout::{cell_metal, connect_head, place_rhigh, resistor_body, resistor_cell, stack_on, Piece, Routing, Strap, CAP_STACK, CAP_STACK_CLEAR, TOPMETAL1_TO_MIM};
use crate::design::{Design, Device, Kind, Nm, PIN};

// ---------------------------------------------------------------------------
// Dimensions (nm)
// ---------------------------------------------------------------------------

const GAP: i32            = 3_000;
const NARROW: i32         = 1_500;
const PAD: i32            = 2_000;
const RAIL: i32           = 2_000;
const BASE_PAD: i32       = 2_500;
const VSS_BUS: i32        = 8_000;
const E2_BUS: i32         = 4_000;
const OUT_BUS: i32        = 6_000;
const VCC_BUS: i32        = 8_000;
const VSS_BAR: i32        = 8_000;
const IN_RAIL: i32        = 1_000;
const IN_RUN: i32         = 4_000;
const INB_RAIL: i32       = 1_000;
const CAP_GAP: i32        = 4_000;
const METAL5_OVER_MIM: i32  = 600; // MIM.c
const COMB_GAP: i32       = 1_000;
const COMB_PAD: i32       = 2_000;
const TIE: i32            = 1_000;
const BIAS_LINE: i32      = 1_000;
const EXIT: i32           = 2_000;
const EXIT_POWER: i32     = 4_000;
const EXIT_PITCH: i32     = 8_000;
const LINK: i32           = 2_000;
const PIN_SIDE: i32       = 2_000;
const LANDING: i32        = 3_000;
const TIE_LIFT: i32       = 3_000;
const TIE_PITCH: i32      = 20_000;

/// Devices the floorplan places, each by its role in the circuit.
pub const MEMBERS: [&str; 16] = [
    "Cin", "Rs", "Rb", "Q1", "Re1", "Rc1", "Cc1", "Q2", "Re2", "Rf", "Rbias", "Qsh", "Rkt", "Rkb", "Ck", "Rsa1",
];

/// Nets that leave the core for the servo, in the order of their straps
/// from the core outward.
const EXITS: [&str; 4] = ["VCC", "VSS", "bias", "sa"];

// ---------------------------------------------------------------------------
// Drawing surface
// ---------------------------------------------------------------------------

pub(super) struct Canvas<'a> {
    pub top: &'a mut Cell,
    pub library: &'a mut Library,
    pub routing: &'a mut Routing,
}

impl Canvas<'_> {
    fn metal(&mut self, net: &str, metal: Metal, rect: Rect) -> Rect {
        self.top.add(metal.layer(), rect);
        self.routing.shape(net, metal.layer(), rect);
        rect
    }

    fn stack(&mut self, net: &str, from: Metal, to: Metal, at: &Rect, node: usize) -> Result<usize> {
        stack_on(self.top, self.library, self.routing, net, from, to, at, node)
    }

    /// Records a run of metal from a node to a new one; the shape is drawn
    /// by the caller.
    fn run(&mut self, net: &str, metal: Metal, from: usize, length: i32, width: i32) -> usize {
        self.routing.bar(net, metal.layer(), from, length, width)
    }

    fn join(&mut self, net: &str, metal: Metal, a: usize, b: usize, length: i32, width: i32) {
        self.routing.link(net, a, b, Piece::Bar { layer: metal.layer(), length: length.abs(), width });
    }
}

/// Via3 cuts between the two levels of a doubled bus or finger.
fn tie(canvas: &mut Canvas, net: &str, at: &Rect) -> Result<()> {
    let loose = canvas.routing.node();
    canvas.stack(net, Metal::Metal3, Metal::Metal4, at, loose)?;
    Ok(())
}

/// A horizontal bus: taps along it, joined left to right as bars.
struct Bus {
    net: String,
    metal: Metal,
    rect: Rect,
    taps: Vec<(i32, usize)>,
    /// Levels drawn one over the other, tied where current enters
    levels: i32,
}

impl Bus {
    fn new(canvas: &mut Canvas, net: &str, metal: Metal, rect: Rect) -> Bus {
        canvas.metal(net, metal, rect);
        Bus { net: net.into(), metal, rect, taps: Vec::new(), levels: 1 }
    }

    /// Metal3 and Metal4 over the same box.
    fn doubled(canvas: &mut Canvas, net: &str, rect: Rect) -> Bus {
        canvas.metal(net, Metal::Metal3, rect);
        canvas.metal(net, Metal::Metal4, rect);
        Bus { net: net.into(), metal: Metal::Metal3, rect, taps: Vec::new(), levels: 2 }
    }

    /// A node on the bus at x.
    fn tap(&mut self, canvas: &mut Canvas, x: i32) -> usize {
        let node = canvas.routing.node();
        self.taps.push((x, node));
        node
    }

    fn finish(mut self, canvas: &mut Canvas) {
        self.taps.sort();
        for pair in self.taps.windows(2) {
            let ((x0, a), (x1, b)) = (pair[0], pair[1]);
            canvas.join(&self.net, self.metal, a, b, x1 - x0, self.levels * self.rect.height());
        }
    }
}

// ---------------------------------------------------------------------------
// Poly resistors
// ---------------------------------------------------------------------------

/// One head of a placed resistor: its pad, lifted to Metal3, and the node
/// there.
#[derive(Debug, Clone)]
struct Head {
    net: String,
    pad: Rect,
    node: usize,
}

struct Resistor {
    footprint: Rect,
    /// Terminal 1 (plus) first
    heads: Vec<Head>,
}

/// Places a poly resistor turned as asked with the lower left corner of its
/// footprint at `at`. Each head runs outward to a pad `pad` long, lifted to
/// Metal3.
fn place_resistor(canvas: &mut Canvas, device: &Device, orientation: Orientation, at: Point, pad: i32) -> Result<Resistor> {
    let drawn = resistor_cell(&device.kind)?;
    let layout = |transform: &Transform| -> Result<(Rect, Vec<(Rect, Rect)>)> {
        let (body, _, _) = resistor_body(&drawn, device, transform)?;
        let outline = drawn.cell.bbox().ok_or_else(|| anyhow!("{}: empty resistor cell", device.name))?.transformed(transform);
        let mut heads = Vec::new();
        for name in ["1", "2"] {
            let head = drawn.terminal(name)?.rect.transformed(transform);
            let pad = if head.left() >= body.right() {
                Rect::new(head.left(), head.bottom(), head.right() + pad, head.top())?
            } else if head.right() <= body.left() {
                Rect::new(head.left() - pad, head.bottom(), head.right(), head.top())?
            } else if head.bottom() >= body.top() {
                Rect::new(head.left(), head.bottom(), head.right(), head.top() + pad)?
            } else {
                Rect::new(head.left(), head.bottom() - pad, head.right(), head.top())?
            };
            heads.push((head, pad));
        }
        Ok((outline, heads))
    };

    let turned = Transform::new(Point::ORIGIN, orientation);
    let (outline, heads) = layout(&turned)?;
    let footprint = heads.iter().fold(outline, |found, (_, pad)| found.union(pad));
    let transform = Transform::new(Point::new(at.x - footprint.left(), at.y - footprint.bottom())?, orientation);
    canvas.top.place(&drawn.cell, transform)?;
    canvas.library.add(drawn.cell.clone())?;

    let (_, heads) = layout(&transform)?;
    let (body, poly, bars) = resistor_body(&drawn, device, &transform)?;
    let mut placed = Vec::new();
    for ((head, pad), net) in heads.iter().zip(&device.nets) {
        let node = connect_head(canvas.top, canvas.library, canvas.routing, device, net, head, &body, &poly, &bars, pad)?;
        placed.push(Head { net: net.clone(), pad: *pad, node });
    }
    Ok(Resistor { footprint: footprint.translated(transform.offset.x, transform.offset.y)?, heads: placed })
}

fn head<'a>(resistor: &'a Resistor, net: &str, name: &str) -> Result<&'a Head> {
    resistor.heads.iter().find(|h| h.net == net).ok_or_else(|| anyhow!("{name} has no head on net {net}"))
}

/// Width and length of the footprint a resistor takes when turned as asked.
fn resistor_size(device: &Device, orientation: Orientation, pad: i32) -> Result<(i32, i32)> {
    let drawn = resistor_cell(&device.kind)?;
    let turned = Transform::new(Point::ORIGIN, orientation);
    let outline = drawn.cell.bbox().ok_or_else(|| anyhow!("{}: empty resistor cell", device.name))?.transformed(&turned);
    let heads = [drawn.terminal("1")?.rect.transformed(&turned), drawn.terminal("2")?.rect.transformed(&turned)];
    let sideways = heads[0].centre().y == heads[1].centre().y;
    let (width, height) = (outline.width(), outline.height());
    Ok(if sideways { (width.max(heads[1].right() - heads[0].left()).abs() + 2 * pad, height) } else { (width, height + 2 * pad) })
}

// ---------------------------------------------------------------------------
// Transistors
// ---------------------------------------------------------------------------

/// A placed npn13G2 and where its terminals were lifted to Metal3 (the
/// base pad may go higher).
struct Transistor {
    outline: Rect,
    collector: (Rect, usize),
    base: (Rect, usize),
    emitter: (Rect, usize),
}

/// Places an npn13G2 cell with its origin at `origin`, mirrored about x when
/// asked, so that the collector lifts on one side and the emitter can drop
/// on the other. The collector reaches a Metal3 bar past the cell. The base
/// strip is tied along its length to a Metal2 rail that runs out at one end
/// to a pad, and the emitter strip is lifted to Metal3 over its length.
fn place_transistor(canvas: &mut Canvas, npn: &Embedded, device: &Device, origin: Point, mirrored: bool, base_left: bool, base_to: Metal) -> Result<Transistor> {
    let transform = Transform::new(origin, if mirrored { Orientation::MX } else { Orientation::R0 });
    canvas.top.place(npn, transform)?;
    cell_metal(canvas.routing, npn, device, &transform);
    let pin = |name: &str| -> Result<Rect> {
        Ok(npn.terminal(name).ok_or_else(|| anyhow!("npn13G2 cell {} has no pin {name}", npn.name))?.rect)
    };
    let (collector, base, emitter) = (pin("C")?, pin("B")?, pin("E")?);
    let layer_of = |name: &str| npn.terminal(name).map(|t| t.layer).unwrap_or(METAL1);
    let here = |r: Rect| r.transformed(&transform);
    let (net_c, net_b, net_e) = (device.net("c"), device.net("b"), device.net("e"));
    let node_c = canvas.routing.terminal(net_c, &device.name, layer_of("C"), here(collector));
    let node_b = canvas.routing.terminal(net_b, &device.name, layer_of("B"), here(base));
    let node_e = canvas.routing.terminal(net_e, &device.name, layer_of("E"), here(emitter));
    let outline = npn.outline;

    // base rail and pad
    let rail = Rect::new(base.left(), base.top() - 5 - RAIL, base.right(), base.top() - 5)?;
    canvas.metal(net_b, Metal::Metal1, here(Rect::new(base.left(), rail.bottom(), base.right(), base.top())?));
    let node = canvas.stack(net_b, Metal::Metal1, Metal::Metal2, &here(rail), node_b)?;
    let node = canvas.run(net_b, Metal::Metal2, node, rail.width() / 3, rail.height());
    let pad = if base_left {
        Rect::new(base.left() - 500 - BASE_PAD, rail.top() - BASE_PAD, base.left() - 500, emitter.top())?
    } else {
        Rect::new(base.right() + 500, rail.top() - BASE_PAD, base.right() + 500 + BASE_PAD, emitter.top())?
    };
    let joint = if base_left {
        Rect::new(pad.right() - 100, rail.bottom(), rail.left() + 300, rail.top())?
    } else {
        Rect::new(rail.right() - 300, rail.bottom(), pad.left() + 100, rail.top())?
    };
    canvas.metal(net_b, Metal::Metal2, here(joint));
    let reach = if base_left { rail.left() - pad.centre().x } else { pad.centre().x - rail.right() };
    let node = canvas.run(net_b, Metal::Metal2, node, reach, rail.height());
    let node = canvas.stack(net_b, Metal::Metal2, base_to, &here(pad), node)?;
    let base_land = (here(pad), node);

    // emitter plate
    let node = canvas.stack(net_e, Metal::Metal2, Metal::Metal3, &here(emitter), node_e)?;
    let emitter_land = (here(emitter), node);

    // collector plate and bar
    let plate_top = outline.top() + 1_200;
    let node = canvas.stack(net_c, Metal::Metal1, Metal::Metal2, &here(collector), node_c)?;
    canvas.metal(net_c, Metal::Metal2, here(Rect::new(collector.left(), collector.bottom(), collector.right(), plate_top)?));
    let bar = Rect::new(collector.left(), outline.top() + 200, collector.right(), plate_top)?;
    let node = canvas.run(net_c, Metal::Metal2, node, bar.centre().y - collector.centre().y, collector.width());
    let node = canvas.stack(net_c, Metal::Metal2, Metal::Metal3, &here(bar), node)?;
    let collector_land = (here(bar), node);

    let footprint = here(outline.union(&pad));
    Ok(Transistor { outline: footprint, collector: collector_land, base: base_land, emitter: emitter_land })
}

/// Cell-frame geometry of an npn13G2 cell, for planning before placing.
struct Frame {
    outline: Rect,
    base_pad_reach: i32,
    collector_top: i32,
    rail_centre: i32,
}

fn frame(npn: &Embedded) -> Result<Frame> {
    let pin = |name: &str| -> Result<Rect> {
        Ok(npn.terminal(name).ok_or_else(|| anyhow!("npn13G2 cell {} has no pin {name}", npn.name))?.rect)
    };
    let base = pin("B")?;
    Ok(Frame {
        outline: npn.outline,
        base_pad_reach: base.left() - 500 - BASE_PAD,
        collector_top: npn.outline.top() + 1_200,
        rail_centre: base.top() - 5 - RAIL / 2,
    })
}

// ---------------------------------------------------------------------------
// Capacitors
// ---------------------------------------------------------------------------

struct Plate {
    mim: Rect,
    outline: Rect,
    plus: Rect,
    minus: Rect,
    plus_node: usize,
    minus_node: usize,
}

/// Places one MIM plate with its MIM's lower left corner at `at`. Mirrored
/// plates have the top plate's tab on the left and the bottom plate's on
/// the right.
fn place_plate(canvas: &mut Canvas, drawn: &Drawn, device: &Device, at: Point, mirrored: bool) -> Result<Plate> {
    let mim = drawn.cell.on_layer(MIM).next().copied().ok_or_else(|| anyhow!("{}: no MIM", device.name))?;
    let orientation = if mirrored { Orientation::MY } else { Orientation::R0 };
    let turned = mim.transformed(&Transform::new(Point::ORIGIN, orientation));
    let transform = Transform::new(Point::new(at.x - turned.left(), at.y - turned.bottom())?, orientation);
    let outline = canvas.top.place(&drawn.cell, transform)?;
    canvas.library.add(drawn.cell.clone())?;
    let mim = mim.transformed(&transform);
    canvas.routing.devices.push((TOPMETAL1, METAL5, mim));
    for (net, metal) in [(device.net("top"), Metal::TopMetal1), (device.net("bottom"), Metal::Metal5)] {
        for plate in drawn.cell.on_layer(metal.layer()) {
            canvas.routing.shape(net, metal.layer(), plate.transformed(&transform));
        }
    }
    let plus = drawn.terminal("PLUS")?.rect.transformed(&transform);
    let minus = drawn.terminal("MINUS")?.rect.transformed(&transform);
    let plus_node = canvas.routing.node();
    canvas.routing.end(device.net("top"), &device.name, plus_node);
    let minus_node = canvas.routing.node();
    canvas.routing.end(device.net("bottom"), &device.name, minus_node);
    Ok(Plate { mim, outline, plus, minus, plus_node, minus_node })
}

/// The top plate's tab run down past the plate to a stack onto Metal3,
/// clear of the MIM's corner. Returns the stack and its Metal3 node.
fn drop_top_plate(canvas: &mut Canvas, net: &str, plate: &Plate) -> Result<(Rect, usize)> {
    let (left, right) = if plate.plus.left() >= plate.mim.right() {
        (plate.plus.left() + TOPMETAL1_TO_MIM, plate.plus.right())
    } else {
        (plate.plus.left(), plate.plus.right() - TOPMETAL1_TO_MIM)
    };
    let stack_top = plate.mim.bottom() - METAL5_OVER_MIM - CAP_STACK_CLEAR;
    let stack = Rect::new(left, stack_top - CAP_STACK, right, stack_top)?;
    canvas.metal(net, Metal::TopMetal1, Rect::new(left, stack.bottom(), right, plate.plus.bottom() + 100)?);
    let node = canvas.run(net, Metal::TopMetal1, plate.plus_node, plate.plus.centre().y - stack.centre().y, right - left);
    let low = canvas.routing.node();
    let high = canvas.stack(net, Metal::Metal3, Metal::TopMetal1, &stack, low)?;
    canvas.join(net, Metal::TopMetal1, node, high, 0, right - left);
    Ok((stack, low))
}

// ---------------------------------------------------------------------------
// The core
// ---------------------------------------------------------------------------

pub(super) struct Core {
    /// Box of every device of the core, pads included
    pub devices: Rect,
    /// Box of everything the core draws
    pub outline: Rect,
    /// Straps that carry the core's nets into the servo's channel
    pub exits: Vec<Strap>,
    /// Ports whose pins the core draws
    pub pinned: Vec<String>,
    /// Lowest level that a dropping exit leaves from
    pub exit_top: i32,
}

fn member<'a>(design: &'a Design, name: &str) -> Result<&'a Device> {
    design.device(name).ok_or_else(|| anyhow!("the core floorplan places {name}, which the description does not hold"))
}

fn copies(device: &Device) -> u32 {
    device.kind.copies()
}

/// Checks that the description's core is the set the floorplan places.
pub fn check_members(design: &Design, core: &[String]) -> Result<()> {
    for name in MEMBERS {
        if !core.iter().any(|n| n == name) {
            bail!("floorplan: the core must hold {name}");
        }
    }
    for name in core {
        if !MEMBERS.contains(&name.as_str()) {
            bail!("floorplan: the core floorplan has no place for {name}");
        }
    }
    for name in MEMBERS {
        member(design, name)?;
    }
    Ok(())
}

pub(super) fn draw(canvas: &mut Canvas, design: &Design, npn: &BTreeMap<u32, Embedded>, rhigh: &BTreeMap<(Nm, Nm, u32), Embedded>) -> Result<Core> {
    let device = |name: &str| member(design, name);
    let hbt = |name: &str| -> Result<&Embedded> {
        match device(name)?.kind {
            Kind::Npn13g2 { nx, .. } => npn.get(&nx).ok_or_else(|| anyhow!("no npn13G2 cell for {name}")),
            ref other => bail!("{name} must be an npn13G2, not {}", other.kit_name()),
        }
    };
    let capacitor = |name: &str| -> Result<(Drawn, u32)> {
        match device(name)?.kind {
            Kind::CapCmim { w, l, count } => Ok((devices::cap_cmim(w as i32, l as i32)?, count)),
            ref other => bail!("{name} must be a cap_cmim, not {}", other.kit_name()),
        }
    };
    let bent = |name: &str| -> Result<&Embedded> {
        match device(name)?.kind {
            Kind::Rhigh { w, l, bends } => rhigh.get(&(w, l, bends)).ok_or_else(|| anyhow!("no rhigh cell for {name}")),
            ref other => bail!("{name} must be an rhigh, not {}", other.kit_name()),
        }
    };
    let mut outlines: Vec<(String, Rect)> = Vec::new();
    let mut grow = |name: &str, r: Rect| outlines.push((name.to_string(), r));

    // -----------------------------------------------------------------------
    // Heights of the transistor section
    // -----------------------------------------------------------------------
    let q1_cell = hbt("Q1")?;
    let q1_frame = frame(q1_cell)?;
    let q2_cell = hbt("Q2")?;
    let q2_frame = frame(q2_cell)?;
    let re2 = device("Re2")?;
    let re2_cell = resistor_cell(&re2.kind)?;
    let re2_head = re2_cell.terminal("1")?.rect;
    let comb_height = re2_head.width();

    let vss_bus = Rect::new(0, 0, 5, VSS_BUS)?;
    let comb_bottom = vss_bus.top() + COMB_GAP;
    let e2_bottom = comb_bottom + comb_height + COMB_GAP;
    let e2_top = e2_bottom + E2_BUS;
    let row_y = e2_top + 500 - (q2_frame.rail_centre + RAIL / 2 - BASE_PAD);
    let collector_bottom = row_y + q2_frame.outline.top() + 200;
    let out_top = collector_bottom + OUT_BUS;
    let upper = out_top + NARROW;

    // -----------------------------------------------------------------------
    // Cin: a column of mirrored plates, top plates (IN) on the left
    // -----------------------------------------------------------------------
    let cin = device("Cin")?;
    let (cin_drawn, cin_count) = capacitor("Cin")?;
    let cin_mim = cin_drawn.cell.on_layer(MIM).next().copied().ok_or_else(|| anyhow!("Cin: no MIM"))?;
    let cin_outline = cin_drawn.cell.bbox().ok_or_else(|| anyhow!("Cin: empty"))?;
    let mim_x = IN_RAIL + (cin_outline.right() - cin_mim.right());
    let rs = device("Rs")?;
    let rs_centre = row_y + q1_frame.rail_centre;
    let mut plates = Vec::new();
    let mut y = METAL5_OVER_MIM;
    for _ in 0..cin_count {
        let plate = place_plate(canvas, &cin_drawn, cin, Point::new(mim_x, grid_floor(y))?, true)?;
        grow("Cin", plate.outline);
        y = plate.outline.top() + CAP_GAP + METAL5_OVER_MIM;
        plates.push(plate);
    }
    let first = &plates[0];
    let last = &plates[plates.len() - 1];
    let in_rail = canvas.metal("IN", Metal::TopMetal1, Rect::new(first.plus.left() - IN_RAIL, first.plus.bottom(), first.plus.right() - TOPMETAL1_TO_MIM, last.plus.top())?);
    let inb_rail = canvas.metal(cin.net("bottom"), Metal::Metal5, Rect::new(first.minus.left(), first.minus.bottom(), first.minus.right() + INB_RAIL, last.minus.top())?);
    let in_pin_y = rs_centre;
    if plates.iter().all(|p| in_pin_y < p.plus.bottom() || in_pin_y > p.plus.top()) {
        bail!("floorplan: Rs at {in_pin_y} nm lies beside no plate of Cin");
    }

    // IN pin on the rail beside the first plate
    let in_pin = Rect::new(in_rail.left(), in_pin_y - PIN_SIDE / 2, in_rail.left() + PIN_SIDE, in_pin_y + PIN_SIDE / 2)?;
    canvas.top.pin(TOPMETAL1, in_pin, "IN");
    let in_node = canvas.routing.node();
    canvas.routing.end("IN", PIN, in_node);
    // the pin sits on the rail's outer edge, the plates start at its inner one
    let across = canvas.run("IN", Metal::TopMetal1, in_node, first.plus.centre().x - in_pin.centre().x, PIN_SIDE);
    for plate in &plates {
        canvas.join("IN", Metal::TopMetal1, across, plate.plus_node, beyond(&plate.plus, in_pin_y), in_rail.width());
    }

    // -----------------------------------------------------------------------
    // Rs beside Cin, inb on the left, b1 on the right
    // -----------------------------------------------------------------------
    let rs_size = resistor_size(rs, Orientation::R270, PAD)?;
    let rs_at = Point::new(inb_rail.right() + GAP, grid_floor(rs_centre - rs_size.1 / 2))?;
    let rs_placed = place_resistor(canvas, rs, Orientation::R270, rs_at, PAD)?;
    grow("Rs", rs_placed.footprint);
    let rs_inb = head(&rs_placed, cin.net("bottom"), "Rs")?.clone();
    let rs_b1 = head(&rs_placed, rs.net("minus"), "Rs")?.clone();
    let inb = cin.net("bottom");
    let node = canvas.stack(inb, Metal::Metal3, Metal::Metal5, &rs_inb.pad, rs_inb.node)?;
    canvas.metal(inb, Metal::Metal5, Rect::new(inb_rail.left(), rs_inb.pad.bottom(), rs_inb.pad.right(), rs_inb.pad.top())?);
    let junction = canvas.run(inb, Metal::Metal5, node, rs_inb.pad.centre().x - inb_rail.centre().x, rs_inb.pad.height());
    for plate in &plates {
        canvas.join(inb, Metal::Metal5, junction, plate.minus_node, beyond(&plate.minus, rs_inb.pad.centre().y), inb_rail.width());
    }

    // -----------------------------------------------------------------------
    // Q1, fed from the left
    // -----------------------------------------------------------------------
    let q1 = device("Q1")?;
    let q1_x = rs_b1.pad.right() + NARROW - q1_frame.base_pad_reach;
    let q1_placed = place_transistor(canvas, q1_cell, q1, Point::new(q1_x, row_y)?, false, true, Metal::Metal3)?;
    grow("Q1", q1_placed.outline);
    let b1 = q1.net("b");
    let (q1_pad, q1_pad_node) = q1_placed.base;
    canvas.metal(b1, Metal::Metal3, Rect::new(rs_b1.pad.left(), q1_pad.bottom(), q1_pad.left() + 100, q1_pad.top())?);
    canvas.join(b1, Metal::Metal3, rs_b1.node, q1_pad_node, q1_pad.centre().x - rs_b1.pad.centre().x, q1_pad.height());
    canvas.top.label(METAL3.text(), b1, q1_pad.centre());

    // Rb below Rs's b1 head, bias at its foot
    let rb = device("Rb")?;
    let rb_size = resistor_size(rb, Orientation::R0, PAD)?;
    let rb_at = Point::new(grid_floor(rs_b1.pad.centre().x - rb_size.0 / 2), rs_b1.pad.bottom() - GAP - rb_size.1)?;
    let rb_placed = place_resistor(canvas, rb, Orientation::R0, rb_at, PAD)?;
    grow("Rb", rb_placed.footprint);
    let rb_b1 = head(&rb_placed, b1, "Rb")?.clone();
    let rb_bias = head(&rb_placed, rb.net("plus"), "Rb")?.clone();
    canvas.metal(b1, Metal::Metal3, Rect::new(rb_b1.pad.left(), rb_b1.pad.bottom(), rb_b1.pad.right(), rs_b1.pad.bottom() + 100)?);
    canvas.join(b1, Metal::Metal3, rb_b1.node, rs_b1.node, rs_b1.pad.centre().y - rb_b1.pad.centre().y, rb_b1.pad.width());

    // -----------------------------------------------------------------------
    // Q2 devices in a row after Q1
    // -----------------------------------------------------------------------
    let q2 = device("Q2")?;
    let mut q2_placed = Vec::new();
    let mut x = q1_placed.outline.right() + GAP - q2_frame.base_pad_reach;
    for _ in 0..copies(q2) {
        let placed = place_transistor(canvas, q2_cell, q2, Point::new(x, row_y)?, false, true, Metal::Metal4)?;
        grow("Q2", placed.outline);
        x = placed.outline.right() + GAP - q2_frame.base_pad_reach;
        q2_placed.push(placed);
    }
    let row_right = q2_placed.last().map(|p| p.outline.right()).ok_or_else(|| anyhow!("Q2 has no device"))?;
    let core_right = row_right + GAP;

    // e1: Q1's emitter lifted onto a Metal4 bar over the Q2 bases
    let e1 = q1.net("e");
    let (q1_emitter, q1_emitter_node) = q1_placed.emitter;
    let e1_bar = Rect::new(q1_emitter.left(), row_y + q2_frame.rail_centre + RAIL / 2 - BASE_PAD, q2_placed.last().map(|p| p.base.0.right()).unwrap_or(row_right), q1_emitter.top())?;
    let mut e1_bus = Bus::new(canvas, e1, Metal::Metal4, e1_bar);
    let node = canvas.stack(e1, Metal::Metal3, Metal::Metal4, &q1_emitter, q1_emitter_node)?;
    let tap = e1_bus.tap(canvas, q1_emitter.centre().x);
    canvas.join(e1, Metal::Metal4, node, tap, 0, e1_bar.height());
    for placed in &q2_placed {
        let (pad, node) = placed.base;
        let tap = e1_bus.tap(canvas, pad.centre().x);
        canvas.join(e1, Metal::Metal4, node, tap, 0, e1_bar.height());
    }
    e1_bus.finish(canvas);
    canvas.top.label(METAL4.text(), e1, e1_bar.centre());

    // -----------------------------------------------------------------------
    // Re2 comb under the middle Q2, its e2 fingers up and VSS fingers down
    // -----------------------------------------------------------------------
    let e2 = q2.net("e");
    let e2_rect = Rect::new(q2_placed[0].emitter.0.left(), e2_bottom, q2_placed[q2_placed.len() - 1].emitter.0.right(), e2_top)?;
    let mut e2_bus = Bus::doubled(canvas, e2, e2_rect);
    for placed in &q2_placed {
        let (plate, node) = placed.emitter;
        canvas.metal(e2, Metal::Metal3, Rect::new(plate.left(), e2_rect.bottom(), plate.right(), plate.top())?);
        tie(canvas, e2, &Rect::new(plate.left(), e2_rect.top() - LANDING, plate.right(), e2_rect.top())?)?;
        let node = canvas.run(e2, Metal::Metal3, node, plate.centre().y - e2_rect.centre().y, plate.width());
        let tap = e2_bus.tap(canvas, plate.centre().x);
        canvas.join(e2, Metal::Metal3, node, tap, 0, plate.width());
    }
    canvas.top.label(METAL3.text(), e2, e2_rect.centre());

    let comb_centre = q2_placed[q2_placed.len() / 2].emitter.0.centre().x;
    let comb = draw_comb(canvas, re2, comb_centre, comb_bottom)?;
    grow("Re2", comb.footprint);
    for (pad, node, up) in &comb.fingers {
        if *up {
            for metal in [Metal::Metal3, Metal::Metal4] {
                canvas.metal(e2, metal, Rect::new(pad.left(), pad.top() - 100, pad.right(), e2_rect.bottom() + 100)?);
            }
            let node = canvas.run(e2, Metal::Metal3, *node, pad.height() / 3 + e2_rect.centre().y - pad.top(), 2 * pad.width());
            let tap = e2_bus.tap(canvas, pad.centre().x);
            canvas.join(e2, Metal::Metal3, node, tap, 0, pad.width());
        }
    }
    e2_bus.finish(canvas);

    // -----------------------------------------------------------------------
    // Re1 under Q1's emitter
    // -----------------------------------------------------------------------
    let re1 = device("Re1")?;
    let re1_size = resistor_size(re1, Orientation::R180, PAD)?;
    let re1_at = Point::new(grid_floor(q1_emitter.centre().x - re1_size.0 / 2), vss_bus.top() - 100)?;
    let re1_placed = place_resistor(canvas, re1, Orientation::R180, re1_at, PAD)?;
    grow("Re1", re1_placed.footprint);
    let re1_top = head(&re1_placed, e1, "Re1")?.clone();
    let re1_foot = head(&re1_placed, re1.net("minus"), "Re1")?.clone();
    canvas.metal(e1, Metal::Metal3, Rect::new(q1_emitter.left(), re1_top.pad.bottom(), q1_emitter.right(), q1_emitter.top())?);
    canvas.join(e1, Metal::Metal3, re1_top.node, q1_emitter_node, q1_emitter.centre().y - re1_top.pad.centre().y, re1_top.pad.width());

    // -----------------------------------------------------------------------
    // VSS bus, substrate tie and the VSS pin under the comb
    // -----------------------------------------------------------------------
    let bias_x = rb_bias.pad.right() + GAP;
    let vss_rect = Rect::new(bias_x, 0, core_right, VSS_BUS)?;
    let mut vss = Bus::doubled(canvas, "VSS", vss_rect);
    for (pad, node, up) in &comb.fingers {
        if !*up {
            for metal in [Metal::Metal3, Metal::Metal4] {
                canvas.metal("VSS", metal, Rect::new(pad.left(), vss_rect.top() - 100, pad.right(), pad.bottom() + 100)?);
            }
            let node = canvas.run("VSS", Metal::Metal3, *node, pad.height() / 3 + pad.bottom() - vss_rect.centre().y, 2 * pad.width());
            let tap = vss.tap(canvas, pad.centre().x);
            canvas.join("VSS", Metal::Metal3, node, tap, 0, pad.width());
        }
    }
    let node = canvas.run("VSS", Metal::Metal3, re1_foot.node, re1_foot.pad.centre().y - vss_rect.centre().y, re1_foot.pad.width());
    let tap = vss.tap(canvas, re1_foot.pad.centre().x);
    canvas.join("VSS", Metal::Metal3, node, tap, 0, re1_foot.pad.width());

    let strip_cell = devices::ptap(vss_rect.width() - 2 * NARROW, TIE)?;
    let tie_at = Transform::translation(vss_rect.left() + NARROW, vss_rect.bottom() + NARROW)?;
    canvas.top.place(&strip_cell.cell, tie_at)?;
    canvas.library.add(strip_cell.cell.clone())?;
    let strip = strip_cell.terminal("1")?.placed(&tie_at).rect;
    let tie_node = canvas.routing.node();
    canvas.routing.end("VSS", "tie", tie_node);
    canvas.routing.shape("VSS", METAL1, strip);

    // The strip is lifted at intervals only, because every cut adds to the
    // extraction's run time.
    let mut x = strip.left();
    while x + TIE_LIFT <= strip.right() {
        let lift = Rect::new(x, strip.bottom(), x + TIE_LIFT, strip.top())?;
        let node = canvas.stack("VSS", Metal::Metal1, Metal::Metal3, &lift, tie_node)?;
        let tap = vss.tap(canvas, lift.centre().x);
        canvas.join("VSS", Metal::Metal3, node, tap, 0, lift.width());
        x += TIE_PITCH;
    }

    let vss_pin = Rect::new(comb_centre - PIN_SIDE / 2, vss_rect.bottom(), comb_centre + PIN_SIDE / 2, vss_rect.top())?;
    canvas.top.pin(METAL3, vss_pin, "VSS");
    tie(canvas, "VSS", &vss_pin)?;
    let vss_pin_node = vss.tap(canvas, comb_centre);
    canvas.routing.end("VSS", PIN, vss_pin_node);

    // -----------------------------------------------------------------------
    // OUT bus over the Q2 collectors, OUT pin at its right end
    // -----------------------------------------------------------------------
    let out = q2.net("c");
    let out_rect = Rect::new(q2_placed[0].collector.0.left(), collector_bottom, core_right, out_top)?;
    let mut out_bus = Bus::doubled(canvas, out, out_rect);
    for placed in &q2_placed {
        let (bar, node) = placed.collector;
        tie(canvas, out, &bar)?;
        let tap = out_bus.tap(canvas, bar.centre().x);
        canvas.join(out, Metal::Metal3, node, tap, out_rect.centre().y - bar.centre().y, bar.width());
    }
    let out_pin = Rect::new(core_right - PIN_SIDE, collector_bottom, core_right, out_top)?;
    canvas.top.pin(METAL3, out_pin, out);
    tie(canvas, out, &out_pin)?;
    let out_pin_node = out_bus.tap(canvas, out_pin.centre().x);
    canvas.routing.end(out, PIN, out_pin_node);

    // Q1's collector, c1
    let c1 = q1.net("c");
    let (c1_bar, c1_node) = q1_placed.collector;
    canvas.top.label(METAL3.text(), c1, c1_bar.centre());

    // -----------------------------------------------------------------------
    // Upper row: Rc1, Rf, Rbias, Rsa1, Rkb, Rkt, Qsh and Ck
    // -----------------------------------------------------------------------
    let rc1 = device("Rc1")?;
    let rc1_at = Point::new(q1_placed.outline.left() + GAP, upper)?;
    let rc1_placed = place_resistor(canvas, rc1, Orientation::R180, rc1_at, PAD)?;
    grow("Rc1", rc1_placed.footprint);
    let rc1_c1 = head(&rc1_placed, c1, "Rc1")?.clone();
    let rc1_vcc = head(&rc1_placed, rc1.net("plus"), "Rc1")?.clone();
    canvas.metal(c1, Metal::Metal3, Rect::new(rc1_c1.pad.left(), c1_bar.bottom(), rc1_c1.pad.right(), rc1_c1.pad.top())?);
    canvas.join(c1, Metal::Metal3, rc1_c1.node, c1_node, rc1_c1.pad.centre().y - c1_bar.centre().y, rc1_c1.pad.width());
    let mut cursor = rc1_placed.footprint.right() + GAP;
    let c1_riser_x = cursor;
    cursor += LINK + GAP;

    // Rf from the OUT bus up to the IN run
    let rf = device("Rf")?;
    let rf_placed = place_resistor(canvas, rf, Orientation::R0, Point::new(cursor.max(out_rect.left() + NARROW), upper)?, PAD)?;
    grow("Rf", rf_placed.footprint);
    cursor = rf_placed.footprint.right() + GAP;
    let rf_out = head(&rf_placed, out, "Rf")?.clone();
    let rf_in = head(&rf_placed, "IN", "Rf")?.clone();
    canvas.metal(out, Metal::Metal3, Rect::new(rf_out.pad.left(), out_rect.top() - 100, rf_out.pad.right(), rf_out.pad.top())?);
    let node = canvas.run(out, Metal::Metal3, rf_out.node, rf_out.pad.centre().y - out_rect.centre().y, rf_out.pad.width());
    let tap = out_bus.tap(canvas, rf_out.pad.centre().x);
    canvas.join(out, Metal::Metal3, node, tap, 0, rf_out.pad.width());

    // Rbias segments, OUT below and VCC above
    let rbias = device("Rbias")?;
    let mut rbias_vcc = Vec::new();
    for _ in 0..copies(rbias) {
        let placed = place_resistor(canvas, rbias, Orientation::R180, Point::new(cursor, upper)?, PAD)?;
        grow("Rbias", placed.footprint);
        cursor = placed.footprint.right() + GAP;
        let down = head(&placed, out, "Rbias")?.clone();
        canvas.metal(out, Metal::Metal3, Rect::new(down.pad.left(), out_rect.top() - 100, down.pad.right(), down.pad.top())?);
        let node = canvas.run(out, Metal::Metal3, down.node, down.pad.centre().y - out_rect.centre().y, down.pad.width());
        let tap = out_bus.tap(canvas, down.pad.centre().x);
        canvas.join(out, Metal::Metal3, node, tap, 0, down.pad.width());
        rbias_vcc.push(head(&placed, rbias.net("plus"), "Rbias")?.clone());
    }

    // Rsa1, both heads up: OUT runs down past the cell, sa rises to its exit
    let rsa1 = device("Rsa1")?;
    let rsa1_placed = place_rhigh(canvas.top, canvas.library, canvas.routing, bent("Rsa1")?, rsa1, cursor, upper)?;
    grow("Rsa1", rsa1_placed.footprint);
    cursor = rsa1_placed.footprint.right() + GAP;
    let strap_of = |placed: &super::layout::Placed, net: &str, name: &str| -> Result<Strap> {
        placed.straps.iter().find(|s| s.net == net).cloned().ok_or_else(|| anyhow!("{name} has no pad on {net}"))
    };
    let rsa1_out = strap_of(&rsa1_placed, out, "Rsa1")?;
    let rsa1_sa = strap_of(&rsa1_placed, rsa1.net("minus"), "Rsa1")?;
    let pad_of = |strap: &Strap| Rect::new(strap.left, strap.anchor, strap.right, strap.anchor + (strap.right - strap.left));
    let pad = pad_of(&rsa1_out)?;
    let drop = canvas.metal(out, Metal::Metal3, Rect::new(pad.left(), out_rect.top() - 100, pad.right(), pad.top())?);
    let node = canvas.run(out, Metal::Metal3, rsa1_out.node, pad.centre().y - out_rect.centre().y, drop.width());
    let tap = out_bus.tap(canvas, pad.centre().x);
    canvas.join(out, Metal::Metal3, node, tap, 0, drop.width());

    // clamp: Rkb, Rkt, Qsh
    let kn = device("Qsh")?.net("b");
    let rkb = device("Rkb")?;
    let rkb_placed = place_rhigh(canvas.top, canvas.library, canvas.routing, bent("Rkb")?, rkb, cursor, upper)?;
    grow("Rkb", rkb_placed.footprint);
    cursor = rkb_placed.footprint.right() + GAP;
    let rkb_kn = strap_of(&rkb_placed, kn, "Rkb")?;
    let rkb_vss = strap_of(&rkb_placed, "VSS", "Rkb")?;

    let rkt = device("Rkt")?;
    let rkt_placed = place_resistor(canvas, rkt, Orientation::R0, Point::new(cursor, upper)?, PAD)?;
    grow("Rkt", rkt_placed.footprint);
    cursor = rkt_placed.footprint.right() + GAP;
    let rkt_out = head(&rkt_placed, out, "Rkt")?.clone();
    let rkt_kn = head(&rkt_placed, kn, "Rkt")?.clone();
    canvas.metal(out, Metal::Metal3, Rect::new(rkt_out.pad.left(), out_rect.top() - 100, rkt_out.pad.right(), rkt_out.pad.top())?);
    let node = canvas.run(out, Metal::Metal3, rkt_out.node, rkt_out.pad.centre().y - out_rect.centre().y, rkt_out.pad.width());
    let tap = out_bus.tap(canvas, rkt_out.pad.centre().x);
    canvas.join(out, Metal::Metal3, node, tap, 0, rkt_out.pad.width());

    // Qsh mirrored: collector down onto the OUT bus, emitter up to VSS
    let qsh = device("Qsh")?;
    let qsh_cell = hbt("Qsh")?;
    let qsh_frame = frame(qsh_cell)?;
    let qsh_y = upper + qsh_frame.collector_top;
    let qsh_x = cursor - qsh_frame.base_pad_reach;
    let qsh_placed = place_transistor(canvas, qsh_cell, qsh, Point::new(qsh_x, qsh_y)?, true, true, Metal::Metal3)?;
    grow("Qsh", qsh_placed.outline);
    let (bar, node) = qsh_placed.collector;
    canvas.metal(out, Metal::Metal3, Rect::new(bar.left(), out_rect.top() - 100, bar.right(), bar.top())?);
    let node = canvas.run(out, Metal::Metal3, node, bar.centre().y - out_rect.centre().y, bar.width());
    let tap = out_bus.tap(canvas, bar.centre().x);
    canvas.join(out, Metal::Metal3, node, tap, 0, bar.width());
    out_bus.finish(canvas);

    // kn on Metal4 over Rkb's kn pad, Rkt's top head and Qsh's base pad,
    // clear of the Metal3 risers of VSS between them
    let (kn_pad, kn_node) = qsh_placed.base;
    let rkb_kn_pad = pad_of(&rkb_kn)?;
    let kn_top = kn_pad.top().max(rkt_kn.pad.top()).max(rkb_kn_pad.top()) + NARROW;
    let kn_line = canvas.metal(kn, Metal::Metal4, Rect::new(rkb_kn_pad.left(), kn_top, kn_pad.right(), kn_top + LINK)?);
    let kn_joint = canvas.routing.node();
    for (pad, node) in [(rkb_kn_pad, rkb_kn.node), (rkt_kn.pad, rkt_kn.node), (kn_pad, kn_node)] {
        let riser = canvas.metal(kn, Metal::Metal3, Rect::new(pad.left(), pad.bottom(), pad.right(), kn_line.top())?);
        let landing = Rect::new(riser.left(), kn_line.bottom(), riser.right().max(riser.left() + 600), kn_line.top())?;
        let node = canvas.run(kn, Metal::Metal3, node, landing.centre().y - pad.centre().y, riser.width());
        let node = canvas.stack(kn, Metal::Metal3, Metal::Metal4, &landing, node)?;
        canvas.join(kn, Metal::Metal4, node, kn_joint, (landing.centre().x - kn_line.centre().x).abs(), LINK);
    }
    canvas.top.label(METAL4.text(), kn, kn_line.centre());

    // -----------------------------------------------------------------------
    // VCC bus on TopMetal1 over the upper row, VSS bar on Metal5 above it
    // -----------------------------------------------------------------------
    let upper_top = [rc1_placed.footprint, rf_placed.footprint, rsa1_placed.footprint, rkb_placed.footprint, rkt_placed.footprint, qsh_placed.outline]
        .iter()
        .map(Rect::top)
        .chain(rbias_vcc.iter().map(|h| h.pad.top()))
        .max()
        .unwrap_or(upper);
    let (qsh_emitter, qsh_emitter_node) = qsh_placed.emitter;
    let vcc_bottom = upper_top.max(qsh_emitter.top()) + GAP;
    let vcc_rect = Rect::new(rc1_vcc.pad.left(), vcc_bottom, core_right + EXIT_PITCH / 2 + EXIT_POWER, vcc_bottom + VCC_BUS)?;
    let mut vcc = Bus::new(canvas, "VCC", Metal::TopMetal1, vcc_rect);
    for up in std::iter::once(&rc1_vcc).chain(rbias_vcc.iter()) {
        let riser = canvas.metal("VCC", Metal::Metal3, Rect::new(up.pad.left(), up.pad.bottom(), up.pad.right(), vcc_rect.top())?);
        let landing = Rect::new(riser.left(), vcc_rect.bottom(), riser.right(), vcc_rect.bottom() + LANDING)?;
        let node = canvas.run("VCC", Metal::Metal3, up.node, landing.centre().y - up.pad.centre().y, riser.width());
        let node = canvas.stack("VCC", Metal::Metal3, Metal::TopMetal1, &landing, node)?;
        let tap = vcc.tap(canvas, landing.centre().x);
        canvas.join("VCC", Metal::TopMetal1, node, tap, 0, landing.width());
    }
    let vcc_pin_x = rbias_vcc.iter().map(|h| h.pad.centre().x).sum::<i32>() / rbias_vcc.len().max(1) as i32;
    let vcc_pin_x = grid_floor(vcc_pin_x);
    let vcc_pin = Rect::new(vcc_pin_x - PIN_SIDE / 2, vcc_rect.bottom(), vcc_pin_x + PIN_SIDE / 2, vcc_rect.top())?;
    canvas.top.pin(TOPMETAL1, vcc_pin, "VCC");
    let vcc_pin_node = vcc.tap(canvas, vcc_pin_x);
    canvas.routing.end("VCC", PIN, vcc_pin_node);

    let column_top = plates.iter().map(|p| p.outline.top()).max().unwrap_or(0);
    let bar_bottom = (vcc_rect.top() + GAP).max(column_top + GAP);
    let bar_rect = Rect::new(in_rail.left(), bar_bottom, core_right, bar_bottom + VSS_BAR)?;
    let mut vss_bar = Bus::new(canvas, "VSS", Metal::Metal5, bar_rect);

    // Qsh's emitter and Rkb's foot rise to the VSS bar
    let riser = canvas.metal("VSS", Metal::Metal3, Rect::new(qsh_emitter.left(), qsh_emitter.bottom(), qsh_emitter.right(), bar_rect.top())?);
    let landing = Rect::new(riser.left(), bar_rect.bottom(), riser.left() + EXIT_POWER, bar_rect.bottom() + LANDING)?;
    let node = canvas.run("VSS", Metal::Metal3, qsh_emitter_node, landing.centre().y - qsh_emitter.centre().y, riser.width());
    let node = canvas.stack("VSS", Metal::Metal3, Metal::Metal5, &landing, node)?;
    let tap = vss_bar.tap(canvas, landing.centre().x);
    canvas.join("VSS", Metal::Metal5, node, tap, 0, landing.width());
    let rkb_foot = pad_of(&rkb_vss)?;
    let riser = canvas.metal("VSS", Metal::Metal3, Rect::new(rkb_foot.left(), rkb_foot.bottom(), rkb_foot.right(), bar_rect.top())?);
    let landing = Rect::new(riser.left(), bar_rect.bottom(), riser.right().max(riser.left() + LINK), bar_rect.top())?;
    canvas.metal("VSS", Metal::Metal3, landing);
    let node = canvas.run("VSS", Metal::Metal3, rkb_vss.node, landing.centre().y - rkb_foot.centre().y, riser.width());
    let node = canvas.stack("VSS", Metal::Metal3, Metal::Metal5, &landing, node)?;
    let tap = vss_bar.tap(canvas, landing.centre().x);
    canvas.join("VSS", Metal::Metal5, node, tap, 0, landing.width());

    // the bar meets the VSS bus down the core's right edge
    let column = Rect::new(core_right - VSS_BAR, 0, core_right, bar_rect.top())?;
    canvas.metal("VSS", Metal::Metal5, column);
    let foot = Rect::new(column.left(), vss_rect.top() - LANDING, column.right(), vss_rect.top())?;
    let low = vss.tap(canvas, foot.centre().x);
    let node = canvas.stack("VSS", Metal::Metal3, Metal::Metal5, &foot, low)?;
    let high = canvas.run("VSS", Metal::Metal5, node, bar_rect.centre().y - foot.centre().y, column.width());
    let tap = vss_bar.tap(canvas, column.centre().x);
    canvas.join("VSS", Metal::Metal5, high, tap, 0, column.width());

    // -----------------------------------------------------------------------
    // Cc1 and Ck above the VSS bar
    // -----------------------------------------------------------------------
    let mim_bottom = bar_rect.top() + CAP_STACK_CLEAR + CAP_STACK + CAP_STACK_CLEAR + METAL5_OVER_MIM;
    let cc1 = device("Cc1")?;
    let (cc1_drawn, cc1_count) = capacitor("Cc1")?;
    let ck = device("Ck")?;
    let (ck_drawn, _) = capacitor("Ck")?;
    let mut cap_x = in_rail.left();
    let mut c1_stacks = Vec::new();
    let mut top_edge = bar_rect.top();
    for _ in 0..cc1_count {
        let turned_mim = cc1_drawn.cell.on_layer(MIM).next().copied().ok_or_else(|| anyhow!("Cc1: no MIM"))?;
        let outline = cc1_drawn.cell.bbox().ok_or_else(|| anyhow!("Cc1: empty"))?;
        let at = Point::new(cap_x + (outline.right() - turned_mim.right()), mim_bottom)?;
        let plate = place_plate(canvas, &cc1_drawn, cc1, at, false)?;
        grow("Cc1", plate.outline);
        top_edge = top_edge.max(plate.outline.top());
        cap_x = plate.outline.right() + CAP_GAP;
        c1_stacks.push(drop_top_plate(canvas, c1, &plate)?);
        drop_bottom_plate(canvas, &plate, &mut vss_bar, cc1.net("bottom"))?;
    }
    let ck_mim = ck_drawn.cell.on_layer(MIM).next().copied().ok_or_else(|| anyhow!("Ck: no MIM"))?;
    let ck_plus = ck_drawn.terminal("PLUS")?.rect.transformed(&Transform::new(Point::ORIGIN, Orientation::MY));
    let ck_turned = ck_mim.transformed(&Transform::new(Point::ORIGIN, Orientation::MY));
    let drop_centre = (ck_plus.left() + ck_plus.right() - TOPMETAL1_TO_MIM) / 2 - ck_turned.left();
    let ck_at = Point::new(grid_floor(rkt_kn.pad.centre().x - drop_centre).max(cap_x), mim_bottom)?;
    let ck_plate = place_plate(canvas, &ck_drawn, ck, ck_at, true)?;
    grow("Ck", ck_plate.outline);
    top_edge = top_edge.max(ck_plate.outline.top());
    let (ck_stack, ck_node) = drop_top_plate(canvas, kn, &ck_plate)?;
    drop_bottom_plate(canvas, &ck_plate, &mut vss_bar, ck.net("bottom"))?;
    vss_bar.finish(canvas);

    // c1: the plates' stacks joined on Metal4, and a Metal3 riser down to Q1
    let line_bottom = c1_stacks.iter().map(|(s, _)| s.bottom()).min().unwrap_or(0);
    let line_left = c1_stacks.iter().map(|(s, _)| s.left()).min().unwrap_or(c1_riser_x).min(c1_riser_x);
    let line_right = c1_stacks.iter().map(|(s, _)| s.right()).max().unwrap_or(c1_riser_x).max(c1_riser_x + LINK);
    let line = canvas.metal(c1, Metal::Metal4, Rect::new(line_left, line_bottom, line_right, line_bottom + LINK)?);
    let riser = canvas.metal(c1, Metal::Metal3, Rect::new(c1_riser_x, c1_bar.bottom(), c1_riser_x + LINK, line.top())?);
    canvas.metal(c1, Metal::Metal3, Rect::new(c1_bar.left(), c1_bar.bottom(), riser.right(), c1_bar.top())?);
    let node = canvas.run(c1, Metal::Metal3, c1_node, riser.centre().x - c1_bar.centre().x + line.centre().y - c1_bar.centre().y, LINK);
    let top_node = canvas.stack(c1, Metal::Metal3, Metal::Metal4, &Rect::new(riser.left(), line.bottom(), riser.right(), line.top())?, node)?;
    for (stack, node) in &c1_stacks {
        canvas.join(c1, Metal::Metal4, top_node, *node, stack.centre().x - riser.centre().x, LINK);
    }

    // kn: Ck's stack down onto Rkt's top head
    let riser = canvas.metal(kn, Metal::Metal3, Rect::new(ck_stack.left(), rkt_kn.pad.bottom(), ck_stack.right(), ck_stack.top())?);
    if !(riser.left() <= rkt_kn.pad.left() && riser.right() >= rkt_kn.pad.right()) {
        bail!("floorplan: Ck's drop misses Rkt's head");
    }
    canvas.join(kn, Metal::Metal3, ck_node, rkt_kn.node, ck_stack.centre().y - rkt_kn.pad.centre().y, riser.width());

    // -----------------------------------------------------------------------
    // IN run on TopMetal2 from the rail to Rf
    // -----------------------------------------------------------------------
    let rf_top = Rect::new(rf_in.pad.left(), rf_in.pad.bottom(), rf_in.pad.right().max(rf_in.pad.left() + IN_RUN), rf_in.pad.top().max(rf_in.pad.bottom() + IN_RUN))?;
    canvas.metal("IN", Metal::Metal3, rf_top);
    let node = canvas.stack("IN", Metal::Metal3, Metal::TopMetal2, &rf_top, rf_in.node)?;
    let run_rect = Rect::new(in_rail.left(), rf_top.bottom(), rf_top.right(), rf_top.top())?;
    canvas.metal("IN", Metal::TopMetal2, run_rect);
    let rail_via = Rect::new(in_rail.left(), rf_top.bottom() - IN_RUN, in_rail.right(), rf_top.top() + IN_RUN)?;
    let low = canvas.routing.node();
    canvas.join("IN", Metal::TopMetal1, in_node, low, rail_via.centre().y - in_pin_y, in_rail.width());
    let high = canvas.stack("IN", Metal::TopMetal1, Metal::TopMetal2, &rail_via, low)?;
    canvas.join("IN", Metal::TopMetal2, high, node, rf_top.centre().x - rail_via.centre().x, IN_RUN);

    // -----------------------------------------------------------------------
    // Exits into the servo's channel
    // -----------------------------------------------------------------------
    let outline_top = top_edge.max(bar_rect.top());
    let exit_top = outline_top + GAP;
    let mut exits = Vec::new();
    let mut exit_x = core_right + EXIT_PITCH / 2;
    for net in EXITS {
        let width = if net == "VCC" || net == "VSS" { EXIT_POWER } else { EXIT };
        let strap = match net {
            "VCC" => {
                let landing = Rect::new(exit_x, vcc_rect.bottom(), exit_x + width, vcc_rect.top())?;
                let low = canvas.routing.node();
                let high = canvas.stack("VCC", Metal::Metal3, Metal::TopMetal1, &landing, low)?;
                let tap = vcc.tap(canvas, landing.centre().x);
                canvas.join("VCC", Metal::TopMetal1, high, tap, 0, landing.width());
                Strap { net: net.into(), owner: "core".into(), left: exit_x, right: exit_x + width, anchor: landing.centre().y, node: low, start: landing.centre().y }
            }
            "VSS" => {
                let reach = canvas.metal("VSS", Metal::Metal3, Rect::new(core_right - 100, vss_rect.bottom(), exit_x + width, vss_rect.top())?);
                let node = vss.tap(canvas, exit_x + width / 2);
                Strap { net: net.into(), owner: "core".into(), left: exit_x, right: exit_x + width, anchor: reach.bottom(), node, start: reach.centre().y }
            }
            "bias" => {
                let line_y = -GAP;
                let drop = canvas.metal("bias", Metal::Metal3, Rect::new(rb_bias.pad.left(), line_y, rb_bias.pad.right(), rb_bias.pad.top())?);
                let node = canvas.run("bias", Metal::Metal3, rb_bias.node, rb_bias.pad.centre().y - line_y, drop.width());
                let foot = Rect::new(drop.left(), line_y - BIAS_LINE, drop.right(), line_y)?;
                let foot = Rect::new(foot.left(), foot.bottom(), foot.right().max(foot.left() + 600), foot.top())?;
                let low = canvas.routing.node();
                let high = canvas.stack("bias", Metal::Metal2, Metal::Metal3, &foot, low)?;
                canvas.join("bias", Metal::Metal3, node, high, 0, drop.width());
                canvas.metal("bias", Metal::Metal2, Rect::new(foot.left(), foot.bottom(), exit_x + width, foot.top())?);
                let end = Rect::new(exit_x, foot.bottom(), exit_x + width, foot.top())?;
                let far = canvas.routing.node();
                canvas.join("bias", Metal::Metal2, low, far, end.centre().x - foot.centre().x, BIAS_LINE);
                let node = canvas.stack("bias", Metal::Metal2, Metal::Metal3, &Rect::new(end.left(), end.bottom(), end.right(), end.top())?, far)?;
                Strap { net: net.into(), owner: "core".into(), left: exit_x, right: exit_x + width, anchor: end.bottom(), node, start: end.centre().y }
            }
            _ => {
                let sa = rsa1.net("minus");
                let pad = pad_of(&rsa1_sa)?;
                canvas.metal(sa, Metal::Metal3, Rect::new(pad.left(), pad.bottom(), pad.right(), exit_top + LINK)?);
                let node = canvas.run(sa, Metal::Metal3, rsa1_sa.node, exit_top - pad.centre().y, pad.width());
                let line = Rect::new(pad.left(), exit_top, exit_x + width, exit_top + LINK)?;
                canvas.metal(sa, Metal::Metal4, line);
                let near = canvas.stack(sa, Metal::Metal3, Metal::Metal4, &Rect::new(pad.left(), line.bottom(), pad.right().max(pad.left() + 600), line.top())?, node)?;
                let end = Rect::new(exit_x, line.bottom(), exit_x + width, line.top())?;
                let far = canvas.routing.node();
                canvas.join(sa, Metal::Metal4, near, far, end.centre().x - pad.centre().x, LINK);
                let low = canvas.routing.node();
                let high = canvas.stack(sa, Metal::Metal3, Metal::Metal4, &end, low)?;
                canvas.join(sa, Metal::Metal4, far, high, 0, LINK);
                Strap { net: sa.into(), owner: "core".into(), left: exit_x, right: exit_x + width, anchor: end.top(), node: low, start: end.centre().y }
            }
        };
        exits.push(strap);
        exit_x += width + EXIT_PITCH;
    }
    vss.finish(canvas);
    vcc.finish(canvas);

    let devices = Rect::bounding(outlines.iter().map(|(_, r)| r)).ok_or_else(|| anyhow!("the core holds no device"))?;
    canvas.routing.outlines.extend(outlines);
    let outline = devices.union(&Rect::new(in_rail.left(), -GAP - BIAS_LINE, exit_x, exit_top + LINK)?);
    Ok(Core { devices, outline, exits, pinned: vec!["IN".into(), out.into(), "VCC".into(), "VSS".into()], exit_top })
}

/// How far a point lies past the ends of a tab, zero beside it.
fn beyond(tab: &Rect, y: i32) -> i32 {
    (tab.bottom() - y).max(y - tab.top()).max(0)
}

/// The bottom plate's tab run down onto the VSS bar.
fn drop_bottom_plate(canvas: &mut Canvas, plate: &Plate, bar: &mut Bus, net: &str) -> Result<()> {
    let tab = plate.minus;
    canvas.metal(net, Metal::Metal5, Rect::new(tab.left(), bar.rect.top() - 100, tab.right(), tab.bottom() + 100)?);
    let node = canvas.run(net, Metal::Metal5, plate.minus_node, tab.centre().y - bar.rect.centre().y, tab.width());
    let tap = bar.tap(canvas, tab.centre().x);
    canvas.join(net, Metal::Metal5, node, tap, 0, tab.width());
    Ok(())
}

// ---------------------------------------------------------------------------
// Re2 comb
// ---------------------------------------------------------------------------

struct Comb {
    footprint: Rect,
    /// Shared pads lifted to Metal3, with their nodes; true for the pads
    /// on the emitter side.
    fingers: Vec<(Rect, usize, bool)>,
}

/// Re2's segments side by side, turned so that neighbours face each other
/// head to head and share one pad. Pads alternate between e2 and VSS, e2 at
/// both ends.
fn draw_comb(canvas: &mut Canvas, device: &Device, centre: i32, bottom: i32) -> Result<Comb> {
    let drawn = resistor_cell(&device.kind)?;
    let segments = device.kind.copies() as i32;
    let (plus, minus) = (device.net("plus").to_string(), device.net("minus").to_string());

    // Terminal 1 faces left under R270 and right under R90, so even
    // segments (e2 on the left) take R270.
    let turn = |k: i32| if k % 2 == 0 { Orientation::R270 } else { Orientation::R90 };
    let heads_of = |transform: &Transform| -> Result<Vec<Rect>> {
        ["1", "2"].iter().map(|n| Ok(drawn.terminal(n)?.rect.transformed(transform))).collect()
    };
    let sample = heads_of(&Transform::new(Point::ORIGIN, Orientation::R90))?;
    let span = sample.iter().map(Rect::right).max().unwrap_or(0) - sample.iter().map(Rect::left).min().unwrap_or(0);
    let (head_width, head_height) = (sample[0].width(), sample[0].height());
    let pitch = span + COMB_PAD;
    let first = grid_floor(centre - (segments * pitch - COMB_PAD) / 2);

    // pad k covers the right head of segment k - 1 and the left head of k
    let mut fingers = Vec::new();
    let mut metal_nodes = Vec::new();
    for k in 0..=segments {
        let x = first + k * pitch;
        let rect = Rect::new(x - COMB_PAD - head_width, bottom, x + head_width, bottom + head_height)?;
        let up = k % 2 == 0;
        let net = if up { &plus } else { &minus };
        let metal = canvas.routing.node();
        canvas.metal(net, Metal::Metal1, rect);
        let node = canvas.stack(net, Metal::Metal1, Metal::Metal4, &rect, metal)?;
        fingers.push((rect, node, up));
        metal_nodes.push(metal);
    }

    let mut footprint: Option<Rect> = None;
    for k in 0..segments {
        let orientation = turn(k);
        let turned = heads_of(&Transform::new(Point::ORIGIN, orientation))?;
        let leftmost = turned.iter().map(Rect::left).min().unwrap_or(0);
        let lowest = turned.iter().map(Rect::bottom).min().unwrap_or(0);
        let transform = Transform::new(Point::new(first + k * pitch - leftmost, bottom - lowest)?, orientation);
        let placed = canvas.top.place(&drawn.cell, transform)?;
        footprint = Some(footprint.map_or(placed, |f| f.union(&placed)));
        let body = drawn.cell.on_layer(POLYRES).next().copied().ok_or_else(|| anyhow!("{}: no PolyRes", device.name))?.transformed(&transform);
        let poly = drawn.cell.on_layer(GATPOLY).next().copied().ok_or_else(|| anyhow!("{}: no poly", device.name))?.transformed(&transform);
        let bars: Vec<Rect> = drawn.cell.on_layer(CONT).map(|bar| bar.transformed(&transform)).collect();
        for (name, net) in [("1", &plus), ("2", &minus)] {
            let head = drawn.terminal(name)?.rect.transformed(&transform);
            let on_left = head.right() <= body.left();
            let region = if on_left {
                Rect::new(poly.left(), poly.bottom(), body.left(), poly.top())?
            } else {
                Rect::new(body.right(), poly.bottom(), poly.right(), poly.top())?
            };
            let pad = (if on_left { k } else { k + 1 }) as usize;
            let (pad_box, _, up) = fingers[pad];
            if (net == &plus) != up || !pad_box.contains(&head) {
                bail!("{}: segment {} does not land on its pad", device.name, k + 1);
            }
            let node = canvas.routing.terminal(net, &device.name, GATPOLY, region);
            let area: i64 = bars.iter().filter(|bar| head.contains(bar)).map(Rect::area).sum();
            canvas.routing.link(net, node, metal_nodes[pad], Piece::Contact { layer: CONT, area });
        }
    }
    canvas.library.add(drawn.cell.clone())?;
    let footprint = fingers.iter().fold(footprint.ok_or_else(|| anyhow!("{}: no segment", device.name))?, |f, (p, _, _)| f.union(p));
    Ok(Comb { footprint, fingers })
}
