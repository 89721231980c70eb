// ---------------------------------------------------------------------------
// layout.rs : floorplan and routing of the gain block
// ---------------------------------------------------------------------------
// A description with a floorplan gets its RF core from core.rs. The other
// devices sit in one row to its right, with Metal3 straps rising from every
// terminal into a channel of horizontal Metal4 tracks, one track a net. MIM
// capacitors sit in a row above the channel and drop their straps into it.
// A p+ tie strip runs under the device row. The core's nets reach the
// channel through straps at the core's right edge.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use super::devices::{self, Device as Drawn};
use super::geometry::{grid_floor, layers::*, Cell, Embedded, Layer, Library, Metal, Orientation, Point, Rect, Terminal, Transform};
use crate::design::{Design, Device, Kind, Nm, PIN};

// ---------------------------------------------------------------------------
// Floorplan constants (nm)
// ---------------------------------------------------------------------------

const DEVICE_GAP: i32     = 3_000;
const ROW_LEFT: i32       = 12_000;
const TIE_HEIGHT: i32     = 1_000;
const TIE_GAP: i32        = 3_000;
const TIE_STRAP: i32      = 4_000;
const CHANNEL_GAP: i32    = 4_000;
const TRACK_SPACE: i32    = 2_000;
const TRACK_END: i32      = 3_000;
const PIN_WIDTH: i32      = 2_000;
const LANDING: i32        = 2_000;
const POWER_TRACK: i32    = 12_000;
const SIGNAL_TRACK: i32   = 2_000;
/// OUT carries at most the Q2 branch, 14 mA, and every fF on it costs match.
const OUTPUT_TRACK: i32   = 8_000;
/// e1 feeds the Q2 bases, where every ohm adds to their base resistance.
const BASE_TRACK: i32     = 6_000;
const PAD_WIDTH: i32      = 2_000;
const PAD_WIDEST: i32     = 4_000;
const BASE_STRAP: i32     = 1_000;
const SPLIT_STRIP: i32    = 8_000;
/// Collector strap of a long cell: 5 um carries a Q2 device's 4.5 mA at
/// 0.9 mA/um (Metal3 rating 2 mA/um), and every um more adds capacitance to
/// OUT where the strap crosses the VSS and e2 tracks.
const COLLECTOR_STRAP: i32 = 5_000;
const BASE_RAIL: i32      = 750;
const BASE_PAD: i32       = 2_500;
const STRAP_CLEARANCE: i32 = 1_500;
const CAP_ROW_GAP: i32    = 6_000;
const CAP_GAP: i32        = 8_000;
pub(super) const CAP_STACK: i32      = 3_000;
pub(super) const CAP_STACK_CLEAR: i32 = 1_000;
pub(super) const TOPMETAL1_TO_MIM: i32 = 600; // MIM.e
const SHIFT_STEP: i32     = 500;
const SHIFT_LIMIT: u32    = 2_000;
const RHIGH_PAD_LIFT: i32 = 500;
const RHIGH_PAD_GAP: i32  = 1_000;

/// Device whose straps carry most of each port's current. The port's pin
/// sits on its track there, so that the current does not run along it.
const PIN_AT: [(&str, &str); 4] = [("VSS", "Re2"), ("VCC", "Rbias"), ("OUT", "Q2"), ("IN", "Rf")];

/// Nets that carry the Q2 branch or the supply and get wide tracks.
const POWER_NETS: [&str; 4] = ["VCC", "VSS", "OUT", "e2"];

/// Track order from the device row upward. OUT sits lowest, so that its
/// straps cross no other track and add no capacitance to it there. The rest
/// of the Q2 branch (e2, VSS, VCC) follows, so that its straps stay short,
/// and then the core's small-signal nets. Every other net (the servo's)
/// goes above them, so that no strap of the core rises past the servo's
/// tracks.
const TRACK_LOW: [&str; 7] = ["OUT", "e2", "VSS", "VCC", "e1", "b1", "bias"];
const TRACK_HIGH: [&str; 3] = ["c1", "inb", "IN"];

fn track_rank(net: &str) -> usize {
    if let Some(index) = TRACK_LOW.iter().position(|n| *n == net) {
        index
    } else if let Some(index) = TRACK_HIGH.iter().position(|n| *n == net) {
        TRACK_LOW.len() + index
    } else {
        TRACK_LOW.len() + TRACK_HIGH.len()
    }
}

// ---------------------------------------------------------------------------
// Routing record
// ---------------------------------------------------------------------------

/// How current crosses one piece of a net's wiring.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Piece {
    /// Along a metal bar, `length` by `width`.
    Bar { layer: Layer, length: i32, width: i32 },
    /// Through `count` cuts in parallel.
    Cuts { layer: Layer, count: usize },
    /// Through bar contacts of this total area (nm2).
    Contact { layer: Layer, area: i64 },
}

/// A piece of wiring between two nodes of one net.
#[derive(Debug, Clone, PartialEq)]
pub struct Link {
    pub net: String,
    pub from: usize,
    pub to: usize,
    pub piece: Piece,
}

/// Where a device terminal or a port pin meets its net. The owner is the
/// device's name, or PIN for the port.
#[derive(Debug, Clone, PartialEq)]
pub struct End {
    pub net: String,
    pub owner: String,
    pub node: usize,
}

/// Every metal shape the writer draws, with its net, and the links and
/// ends that make up each net's current paths.
#[derive(Debug, Clone, Default)]
pub struct Routing {
    pub shapes: Vec<(String, Layer, Rect)>,
    pub links: Vec<Link>,
    pub ends: Vec<End>,
    /// Regions where an upper plate faces a lower one across a device's
    /// own dielectric (a MIM capacitor), as (upper, lower, region).
    pub devices: Vec<(Layer, Layer, Rect)>,
    /// Outline of every placed device, pads included, by device name
    pub outlines: Vec<(String, Rect)>,
    nodes: usize,
}

impl Routing {
    pub fn node(&mut self) -> usize {
        self.nodes += 1;
        self.nodes - 1
    }

    pub fn node_count(&self) -> usize {
        self.nodes
    }

    pub fn shape(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.shapes.push((net.to_string(), layer, rect));
    }

    pub fn link(&mut self, net: &str, from: usize, to: usize, piece: Piece) {
        self.links.push(Link { net: net.to_string(), from, to, piece });
    }

    /// A bar between two new or given nodes; a bar of no length joins them.
    pub fn bar(&mut self, net: &str, layer: Layer, from: usize, length: i32, width: i32) -> usize {
        let to = self.node();
        self.link(net, from, to, Piece::Bar { layer, length: length.abs(), width });
        to
    }

    pub fn end(&mut self, net: &str, owner: &str, node: usize) {
        self.ends.push(End { net: net.to_string(), owner: owner.to_string(), node });
    }

    /// A device terminal: its metal and a new node at it.
    pub(super) fn terminal(&mut self, net: &str, owner: &str, layer: Layer, rect: Rect) -> usize {
        let node = self.node();
        self.shape(net, layer, rect);
        self.end(net, owner, node);
        node
    }
}

// ---------------------------------------------------------------------------
// Straps
// ---------------------------------------------------------------------------

/// A vertical Metal3 strap from a device terminal to its net's track.
#[derive(Debug, Clone)]
pub(super) struct Strap {
    pub net: String,
    pub owner: String,
    pub left: i32,
    pub right: i32,
    /// The end away from the channel (device side).
    pub anchor: i32,
    /// Node where the strap leaves its device, and the middle of the
    /// device-side metal it starts from.
    pub node: usize,
    pub start: i32,
}

impl Strap {
    /// The strap runs from its anchor across its track, up or down.
    fn rect(&self, track: &Rect) -> Result<Rect> {
        Ok(Rect::new(self.left, self.anchor.min(track.bottom()), self.right, self.anchor.max(track.top()))?)
    }
}

// ---------------------------------------------------------------------------
// Placement of one device row entry
// ---------------------------------------------------------------------------

pub(super) struct Placed {
    /// Outline of everything drawn for the entry, pads included.
    pub footprint: Rect,
    pub straps: Vec<Strap>,
}

pub(super) fn resistor_cell(kind: &Kind) -> Result<Drawn> {
    Ok(match *kind {
        Kind::Rppd { w, l, .. } => devices::rppd(w as i32, l as i32)?,
        Kind::Rsil { w, l, .. } => devices::rsil(w as i32, l as i32)?,
        _ => bail!("not a resistor: {kind:?}"),
    })
}

/// Turns a resistor on its side so that both heads face the channel, and
/// brings each head out to a pad that steps outward from the body.
fn place_resistor(top: &mut Cell, library: &mut Library, routing: &mut Routing, device: &Device, cursor: i32) -> Result<Placed> {
    let drawn = resistor_cell(&device.kind)?;
    let pad_width = match device.kind {
        Kind::Rppd { w, .. } | Kind::Rsil { w, .. } => grid_floor(w as i32 / 2).clamp(PAD_WIDTH, PAD_WIDEST),
        _ => PAD_WIDTH,
    };
    let turned = Transform::new(Point::ORIGIN, Orientation::R90);
    let outline = drawn.cell.bbox().ok_or_else(|| anyhow!("{}: empty resistor cell", device.name))?.transformed(&turned);
    let heads = |transform: &Transform| -> Result<Vec<(Terminal, &str)>> {
        let mut heads = vec![
            (drawn.terminal("1")?.placed(transform), device.nets[0].as_str()),
            (drawn.terminal("2")?.placed(transform), device.nets[1].as_str()),
        ];
        heads.sort_by_key(|(terminal, _)| terminal.rect.left());
        Ok(heads)
    };

    // outward pads decide the footprint
    let pads_of = |heads: &[(Terminal, &str)]| -> Result<Vec<Rect>> {
        let (left, right) = (&heads[0].0.rect, &heads[1].0.rect);
        Ok(vec![
            Rect::new(left.right() - pad_width, left.bottom(), left.right(), left.top())?,
            Rect::new(right.left(), right.bottom(), right.left() + pad_width, right.top())?,
        ])
    };
    let trial = pads_of(&heads(&turned)?)?;
    let footprint = outline.union(&trial[0]).union(&trial[1]);
    let transform = Transform::new(Point::new(cursor - footprint.left(), -outline.bottom())?, Orientation::R90);

    top.place(&drawn.cell, transform)?;
    library.add(drawn.cell.clone())?;

    let heads = heads(&transform)?;
    let pads = pads_of(&heads)?;
    let mut straps = Vec::new();
    let (body, poly, bars) = resistor_body(&drawn, device, &transform)?;
    for (pad, (head, net)) in pads.iter().zip(heads.iter()) {
        let node = connect_head(top, library, routing, device, net, &head.rect, &body, &poly, &bars, pad)?;
        straps.push(Strap { net: net.to_string(), owner: device.name.clone(), left: pad.left(), right: pad.right(), anchor: pad.bottom(), node, start: pad.centre().y });
    }
    Ok(Placed { footprint: footprint.translated(transform.offset.x, transform.offset.y)?, straps })
}

/// The PolyRes body, the poly and the contact bars of a placed resistor.
pub(super) fn resistor_body(drawn: &Drawn, device: &Device, transform: &Transform) -> Result<(Rect, Rect, Vec<Rect>)> {
    let body = drawn.cell.on_layer(POLYRES).next().copied().ok_or_else(|| anyhow!("{}: no PolyRes", device.name))?.transformed(transform);
    let poly = drawn.cell.on_layer(GATPOLY).next().copied().ok_or_else(|| anyhow!("{}: no poly", device.name))?.transformed(transform);
    let bars = drawn.cell.on_layer(CONT).map(|bar| bar.transformed(transform)).collect();
    Ok((body, poly, bars))
}

/// Ties one head of a placed resistor into the routing and lifts it to
/// Metal3 at `pad`; returns the Metal3 node. The device ends at the poly
/// beyond its body on the head's side, below the contact bar.
#[allow(clippy::too_many_arguments)]
pub(super) fn connect_head(
    top: &mut Cell, library: &mut Library, routing: &mut Routing, device: &Device, net: &str,
    head: &Rect, body: &Rect, poly: &Rect, bars: &[Rect], pad: &Rect,
) -> Result<usize> {
    let region = if head.left() >= body.right() {
        Rect::new(body.right(), poly.bottom(), poly.right(), poly.top())?
    } else if head.right() <= body.left() {
        Rect::new(poly.left(), poly.bottom(), body.left(), poly.top())?
    } else if head.bottom() >= body.top() {
        Rect::new(poly.left(), body.top(), poly.right(), poly.top())?
    } else {
        Rect::new(poly.left(), poly.bottom(), poly.right(), body.bottom())?
    };
    let node = routing.terminal(net, &device.name, GATPOLY, region);
    let area: i64 = bars.iter().filter(|bar| head.contains(bar)).map(Rect::area).sum();
    let metal = routing.node();
    routing.link(net, node, metal, Piece::Contact { layer: CONT, area });
    routing.shape(net, METAL1, *head);
    stack_on(top, library, routing, net, Metal::Metal1, Metal::Metal3, pad, metal)
}

/// Places an npn13G2 cell with its strips horizontal. The base reaches a
/// pad right of the cell. On a long cell the collector strip is lifted to a
/// Metal2 plate over the top of the cell and the emitter strip to Metal3
/// over half of its length.
fn place_hbt(top: &mut Cell, library: &mut Library, routing: &mut Routing, npn: &Embedded, device: &Device, cursor: i32) -> Result<Placed> {
    let transform = Transform::new(Point::new(cursor - npn.outline.left(), -npn.outline.bottom())?, Orientation::R0);
    let outline = top.place(npn, transform)?;
    cell_metal(routing, npn, device, &transform);
    let pin = |name: &str| -> Result<Terminal> {
        Ok(npn.terminal(name).ok_or_else(|| anyhow!("npn13G2 cell {} has no pin {name}", npn.name))?.placed(&transform))
    };
    let (collector_pin, base_pin, emitter_pin) = (pin("C")?, pin("B")?, pin("E")?);
    let (collector, base, emitter) = (collector_pin.rect, base_pin.rect, emitter_pin.rect);
    let (net_c, net_b, net_e) = (device.net("c"), device.net("b"), device.net("e"));
    let node_c = routing.terminal(net_c, &device.name, collector_pin.layer, collector);
    let node_b = routing.terminal(net_b, &device.name, base_pin.layer, base);
    let node_e = routing.terminal(net_e, &device.name, emitter_pin.layer, emitter);

    let strap = |net: &str, rect: &Rect, node: usize| Strap {
        net: net.into(),
        owner: device.name.clone(),
        left: rect.left(),
        right: rect.right(),
        anchor: rect.bottom(),
        node,
        start: rect.centre().y,
    };
    let mut straps = Vec::new();
    let mut footprint = outline;

    if collector.width() >= SPLIT_STRIP {
        // The base strip is too thin for Via1, so it is widened downward on
        // Metal1 and tied along its whole length to a Metal2 rail, which
        // keeps Q2's base resistance low. The rail stays Mn.e clear of the
        // emitter's Metal2. It feeds the strip along its whole length, so
        // the routing record counts a third of its length.
        let rail = Rect::new(base.left(), base.top() - 5 - BASE_RAIL, base.right(), base.top() - 5)?;
        let widened = top.add(METAL1, Rect::new(base.left(), rail.bottom(), base.right(), base.top())?);
        routing.shape(net_b, METAL1, widened);
        let node = stack_on(top, library, routing, net_b, Metal::Metal1, Metal::Metal2, &rail, node_b)?;
        let node = routing.bar(net_b, METAL2, node, rail.width() / 3, rail.height());
        let pad = Rect::new(outline.right() + 500, rail.top() - BASE_PAD, outline.right() + 500 + BASE_PAD, rail.top())?;
        let joint = top.add(METAL2, Rect::new(rail.right() - 300, rail.bottom(), pad.left() + 100, rail.top())?);
        routing.shape(net_b, METAL2, joint);
        let node = routing.bar(net_b, METAL2, node, pad.centre().x - rail.right(), rail.height());
        let node = stack_on(top, library, routing, net_b, Metal::Metal2, Metal::Metal3, &pad, node)?;
        straps.push(strap(net_b, &pad, node));
        footprint = footprint.union(&pad);
    } else {
        // base: Metal1 run out to a pad right of the cell
        let (pad, node) = run_out(top, library, routing, net_b, &base, outline.right() + 2_500, node_b)?;
        straps.push(strap(net_b, &pad, node));
        footprint = footprint.union(&pad);
    }

    if collector.width() >= SPLIT_STRIP {
        // collector: via1 along the strip, Metal2 plate up past the cell
        let plate_top = outline.top() + 1_200;
        let node = stack_on(top, library, routing, net_c, Metal::Metal1, Metal::Metal2, &collector, node_c)?;
        let plate = top.add(METAL2, Rect::new(collector.left(), collector.bottom(), collector.right(), plate_top)?);
        routing.shape(net_c, METAL2, plate);
        let c_strap = Rect::new(collector.left(), outline.top() + 200, collector.left() + COLLECTOR_STRAP, plate_top)?;
        let node = routing.bar(net_c, METAL2, node, c_strap.centre().y - collector.centre().y, COLLECTOR_STRAP);
        let node = stack_on(top, library, routing, net_c, Metal::Metal2, Metal::Metal3, &c_strap, node)?;
        straps.push(strap(net_c, &c_strap, node));
        footprint = footprint.union(&c_strap);

        // emitter: via2 along the right half of the strip
        let e_strap = Rect::new(c_strap.right() + 1_000, emitter.bottom(), emitter.right(), emitter.top())?;
        let node = stack_on(top, library, routing, net_e, Metal::Metal2, Metal::Metal3, &e_strap, node_e)?;
        straps.push(strap(net_e, &e_strap, node));
    } else {
        // A short strip carries little current, so the collector also runs
        // out on Metal1, and the emitter lifts over its whole length.
        let (c_pad, node) = run_out(top, library, routing, net_c, &collector, outline.right() + 500, node_c)?;
        straps.push(strap(net_c, &c_pad, node));
        footprint = footprint.union(&c_pad);

        let node = stack_on(top, library, routing, net_e, Metal::Metal2, Metal::Metal3, &emitter, node_e)?;
        straps.push(strap(net_e, &emitter, node));
    }

    Ok(Placed { footprint, straps })
}

/// The cell's own metal on the net of the terminal it belongs to, so that
/// the estimate sees the strips and fingers inside the cell. Metal1 under
/// the emitter's Metal2 plate is the emitter's fingers.
pub(super) fn cell_metal(routing: &mut Routing, npn: &Embedded, device: &Device, transform: &Transform) {
    let terminals: Vec<(&Terminal, &str)> = [("C", "c"), ("B", "b"), ("E", "e")]
        .iter()
        .filter_map(|(pin, terminal)| npn.terminal(pin).map(|found| (found, device.net(terminal))))
        .collect();
    for (layer, rect) in &npn.metal {
        let owner = terminals
            .iter()
            .find(|(terminal, _)| terminal.layer == *layer && terminal.rect.overlaps(rect))
            .or_else(|| terminals.iter().find(|(terminal, _)| terminal.name == "E" && terminal.rect.overlaps(rect)));
        if let Some((_, net)) = owner {
            routing.shape(net, *layer, rect.transformed(transform));
        }
    }
}

/// Places a bent rhigh cell turned over, so that both heads sit on its
/// upper edge. Each head runs out on Metal1 to a pad above the cell, and
/// the pads step apart where the heads stand close.
pub(super) fn place_rhigh(top: &mut Cell, library: &mut Library, routing: &mut Routing, rhigh: &Embedded, device: &Device, cursor: i32, floor: i32) -> Result<Placed> {
    let heads_of = |transform: &Transform| -> Result<Vec<Rect>> {
        let mut heads: Vec<Rect> = rhigh
            .pins
            .iter()
            .filter(|(layer, _)| *layer == METAL1)
            .map(|(_, rect)| rect.transformed(transform))
            .collect();
        if heads.len() != 2 {
            bail!("rhigh cell {} has {} Metal1 pins, not 2", rhigh.name, heads.len());
        }
        heads.sort_by_key(|head| head.left());
        Ok(heads)
    };

    // pad, riser from the head up to the pad, and arm along the head
    let runs_of = |heads: &[Rect]| -> Result<Vec<[Rect; 3]>> {
        let (left, right) = (&heads[0], &heads[1]);
        let middle = grid_floor((left.right() + right.left()) / 2);
        let bottom = left.top().max(right.top()) + RHIGH_PAD_LIFT;
        let left_pad = left.right().min(middle - RHIGH_PAD_GAP / 2) - BASE_STRAP;
        let right_pad = right.left().max(middle + RHIGH_PAD_GAP / 2);
        let mut runs = Vec::new();
        for (head, pad_left) in heads.iter().zip([left_pad, right_pad]) {
            let pad = Rect::new(pad_left, bottom, pad_left + BASE_STRAP, bottom + BASE_STRAP)?;
            let riser = Rect::new(pad.left(), head.bottom(), pad.right(), pad.top())?;
            let arm = Rect::new(head.left().min(pad.left()), head.bottom(), head.right().max(pad.right()), head.top())?;
            runs.push([pad, riser, arm]);
        }
        Ok(runs)
    };

    let turned = Transform::new(Point::ORIGIN, Orientation::R180);
    let outline = rhigh.outline.transformed(&turned);
    let footprint = runs_of(&heads_of(&turned)?)?.iter().flatten().fold(outline, |found, rect| found.union(rect));
    let transform = Transform::new(Point::new(cursor - footprint.left(), floor - outline.bottom())?, Orientation::R180);
    top.place(rhigh, transform)?;

    let mut straps = Vec::new();
    let heads = heads_of(&transform)?;
    for (([pad, riser, arm], head), net) in runs_of(&heads)?.into_iter().zip(&heads).zip(&device.nets) {
        top.add(METAL1, riser);
        top.add(METAL1, arm);
        let node = routing.terminal(net, &device.name, METAL1, *head);
        routing.shape(net, METAL1, riser);
        routing.shape(net, METAL1, arm);
        let node = routing.bar(net, METAL1, node, pad.centre().y - head.centre().y, riser.width());
        let node = stack_on(top, library, routing, net, Metal::Metal1, Metal::Metal3, &pad, node)?;
        straps.push(Strap { net: net.clone(), owner: device.name.clone(), left: pad.left(), right: pad.right(), anchor: pad.bottom(), node, start: pad.centre().y });
    }
    Ok(Placed { footprint: footprint.translated(transform.offset.x, transform.offset.y)?, straps })
}

/// Draws a via stack that covers `at` exactly, from node `low` on the
/// lowest level, and returns the node on the highest.
#[allow(clippy::too_many_arguments)]
pub(super) fn stack_on(top: &mut Cell, library: &mut Library, routing: &mut Routing, net: &str, from: Metal, to: Metal, at: &Rect, low: usize) -> Result<usize> {
    let stack = devices::via_stack(from, to, at.width(), at.height())?;
    place_at(top, library, &stack, at)?;
    let mut node = low;
    let mut level = from;
    routing.shape(net, level.layer(), *at);
    while let (Some(cut), Some(upper)) = (level.via_above(), level.above()) {
        if level >= to {
            break;
        }
        let count = stack.cell.on_layer(cut).count();
        let next = routing.node();
        routing.link(net, node, next, Piece::Cuts { layer: cut, count });
        routing.shape(net, upper.layer(), *at);
        node = next;
        level = upper;
    }
    Ok(node)
}

/// Runs a thin Metal1 strip out to a pad whose left edge is at `left`, and
/// lifts the pad to Metal3. Returns the pad and its Metal3 node.
#[allow(clippy::too_many_arguments)]
fn run_out(top: &mut Cell, library: &mut Library, routing: &mut Routing, net: &str, strip: &Rect, left: i32, node: usize) -> Result<(Rect, usize)> {
    let pad = Rect::new(left, strip.bottom() - 300, left + BASE_STRAP, strip.top() + 300)?;
    let run = top.add(METAL1, Rect::new(strip.right() - 300, strip.bottom(), pad.left() + 100, strip.top())?);
    routing.shape(net, METAL1, run);
    let node = routing.bar(net, METAL1, node, pad.centre().x - strip.right(), strip.height());
    let node = stack_on(top, library, routing, net, Metal::Metal1, Metal::Metal3, &pad, node)?;
    Ok((pad, node))
}

/// Places a drawn cell so that its terminal 1 box lands on `at`.
fn place_at(top: &mut Cell, library: &mut Library, drawn: &Drawn, at: &Rect) -> Result<()> {
    let own = drawn.terminal("1")?.rect;
    top.place(&drawn.cell, Transform::translation(at.left() - own.left(), at.bottom() - own.bottom())?)?;
    library.add(drawn.cell.clone())?;
    Ok(())
}

// ---------------------------------------------------------------------------
// Capacitor row
// ---------------------------------------------------------------------------

/// Straps of one capacitor placed with its MIM's lower left corner at
/// (x, y): the TopMetal1 plate drops on its right, the Metal5 plate on its
/// left, each through a via stack to Metal3 below the capacitor.
fn capacitor_straps(drawn: &Drawn, device: &Device, x: i32, y: i32) -> Result<(Transform, Vec<(Strap, Rect, Metal)>)> {
    let mim = drawn.cell.on_layer(MIM).next().copied().ok_or_else(|| anyhow!("{}: no MIM", device.name))?;
    let transform = Transform::translation(x - mim.left(), y - mim.bottom())?;
    let plate_bottom = y - 600;
    let stack_top = plate_bottom - CAP_STACK_CLEAR;
    let mut straps = Vec::new();
    for (name, net, metal) in [("PLUS", device.net("top"), Metal::TopMetal1), ("MINUS", device.net("bottom"), Metal::Metal5)] {
        let tab = drawn.terminal(name)?.placed(&transform).rect;
        // The top plate's drop keeps MIM.e clear of the MIM's corner.
        let left = if metal == Metal::TopMetal1 { tab.left() + TOPMETAL1_TO_MIM } else { tab.left() };
        let tab = Rect::new(left, tab.bottom(), tab.right(), tab.top())?;
        let stack = Rect::new(tab.left(), stack_top - CAP_STACK, tab.right(), stack_top)?;
        // the node is made when the capacitor is placed
        straps.push((
            Strap { net: net.into(), owner: device.name.clone(), left: tab.left(), right: tab.right(), anchor: stack.top(), node: 0, start: stack.centre().y },
            stack,
            metal,
        ));
    }
    Ok((transform, straps))
}

fn clashes(candidate: &Strap, candidate_track: &Rect, others: &[(Strap, Rect)]) -> Result<bool> {
    let mine = candidate.rect(candidate_track)?.grown(STRAP_CLEARANCE)?;
    for (other, track) in others {
        if mine.overlaps(&other.rect(track)?) {
            return Ok(true);
        }
    }
    Ok(false)
}

// ---------------------------------------------------------------------------
// Top level
// ---------------------------------------------------------------------------

pub fn npn_sizes(design: &Design) -> Vec<u32> {
    let mut sizes: Vec<u32> = design
        .devices
        .iter()
        .filter_map(|d| match d.kind {
            Kind::Npn13g2 { nx, .. } => Some(nx),
            _ => None,
        })
        .collect();
    sizes.sort_unstable();
    sizes.dedup();
    sizes
}

/// Distinct (w, l, bends) of the rhigh devices, one kit cell each.
pub fn rhigh_sizes(design: &Design) -> Vec<(Nm, Nm, u32)> {
    let mut sizes: Vec<(Nm, Nm, u32)> = design
        .devices
        .iter()
        .filter_map(|d| match d.kind {
            Kind::Rhigh { w, l, bends } => Some((w, l, bends)),
            _ => None,
        })
        .collect();
    sizes.sort_unstable();
    sizes.dedup();
    sizes
}

/// Name of the generated cell and of its GDS file in the cell folder.
pub fn rhigh_cell(w: Nm, l: Nm, bends: u32) -> String {
    format!("rhigh_w{w}_l{l}_b{bends}")
}

fn track_width(net: &str) -> i32 {
    if net == "OUT" {
        OUTPUT_TRACK
    } else if net == "e1" {
        BASE_TRACK
    } else if POWER_NETS.contains(&net) {
        POWER_TRACK
    } else {
        SIGNAL_TRACK
    }
}

pub fn draw(design: &Design, cells: &Path) -> Result<Library> {
    Ok(draw_routed(design, cells)?.0)
}

/// The layout and the record of its wiring, net by net.
pub fn draw_routed(design: &Design, cells: &Path) -> Result<(Library, Routing)> {
    let mut library = Library::new("letloop");
    let mut top = Cell::new(&design.name);
    let mut routing = Routing::default();

    let mut npn = BTreeMap::new();
    for nx in npn_sizes(design) {
        let name = format!("npn13G2_nx{nx}");
        let path = cells.join(format!("{name}.gds"));
        let embedded = library.embed(&path, &name).with_context(|| format!("reading the HBT cell {}", path.display()))?;
        npn.insert(nx, embedded);
    }
    let mut rhigh = BTreeMap::new();
    for (w, l, bends) in rhigh_sizes(design) {
        let name = rhigh_cell(w, l, bends);
        let path = cells.join(format!("{name}.gds"));
        let embedded = library.embed(&path, &name).with_context(|| format!("reading the rhigh cell {}", path.display()))?;
        rhigh.insert((w, l, bends), embedded);
    }

    // RF core, then the rest in one row to its right
    let core_names: Vec<String> = design.floorplan.as_ref().map(|f| f.core.clone()).unwrap_or_default();
    let core = match &design.floorplan {
        Some(floorplan) => {
            super::core::check_members(design, &floorplan.core)?;
            let mut canvas = super::core::Canvas { top: &mut top, library: &mut library, routing: &mut routing };
            let core = super::core::draw(&mut canvas, design, &npn, &rhigh)?;
            let [x0, y0, x1, y1] = floorplan.core_box;
            let stated = Rect::new(x0 as i32, y0 as i32, x1 as i32, y1 as i32)?;
            if !stated.contains(&core.devices) {
                bail!("floorplan: the core's devices span {:?}, outside the stated core box {:?}", core.devices, stated);
            }
            Some(core)
        }
        None => None,
    };
    let row_left = core.as_ref().map_or(ROW_LEFT, |c| c.outline.right() + DEVICE_GAP + TIE_STRAP + DEVICE_GAP);

    // device row
    let mut cursor = row_left;
    let mut row = Vec::new();
    for device in design.devices.iter().filter(|d| !core_names.contains(&d.name)) {
        for _ in 0..device.kind.copies() {
            let placed = match &device.kind {
                Kind::Rppd { .. } | Kind::Rsil { .. } => place_resistor(&mut top, &mut library, &mut routing, device, cursor)?,
                Kind::Npn13g2 { nx, .. } => place_hbt(&mut top, &mut library, &mut routing, &npn[nx], device, cursor)?,
                Kind::CapCmim { .. } => continue,
                Kind::Rhigh { w, l, bends } => place_rhigh(&mut top, &mut library, &mut routing, &rhigh[&(*w, *l, *bends)], device, cursor, 0)?,
                other => bail!("device {}: the layout writer does not draw {}", device.name, other.kit_name()),
            };
            cursor = placed.footprint.right() + DEVICE_GAP;
            routing.outlines.push((device.name.clone(), placed.footprint));
            row.push(placed);
        }
    }
    let row_top = row.iter().map(|p| p.footprint.top()).max().ok_or_else(|| anyhow!("no devices in the row"))?;
    let row_right = cursor;

    // tie strip and its straps at both ends of the row
    let tie_bottom = -TIE_GAP - TIE_HEIGHT;
    let mut straps: Vec<Strap> = row.iter().flat_map(|p| p.straps.clone()).collect();
    let tie_right = row_right + TIE_STRAP;
    let tie_left = row_left - TIE_STRAP - DEVICE_GAP;
    let tie = devices::ptap(tie_right - tie_left, TIE_HEIGHT)?;
    let tie_transform = Transform::translation(tie_left, tie_bottom)?;
    top.place(&tie.cell, tie_transform)?;
    library.add(tie.cell.clone())?;
    let substrate = design.substrate.as_str();
    let strip = tie.terminal("1")?.placed(&tie_transform).rect;
    routing.shape(substrate, METAL1, strip);
    for left in [tie_left, row_right] {
        let end = Rect::new(left, tie_bottom, left + TIE_STRAP, tie_bottom + TIE_HEIGHT)?;
        let node = routing.node();
        routing.end(substrate, "tie", node);
        let node = stack_on(&mut top, &mut library, &mut routing, substrate, Metal::Metal1, Metal::Metal3, &end, node)?;
        straps.push(Strap { net: substrate.to_string(), owner: "tie".into(), left, right: left + TIE_STRAP, anchor: tie_bottom, node, start: end.centre().y });
    }

    straps.extend(core.iter().flat_map(|c| c.exits.clone()));

    // channel tracks
    let mut nets: Vec<String> = Vec::new();
    for device in design.devices.iter().filter(|d| !core_names.contains(&d.name)) {
        for net in &device.nets {
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    nets.sort_by_key(|net| track_rank(net));

    // Nets of one track width share a level where their straps in the row
    // lie apart, so that the servo's nets at the right end of the row stack
    // over the core's instead of raising the whole channel. A net that
    // reaches a capacitor takes a level of its own, because the capacitor
    // row is placed only after the levels.
    let on_capacitor: Vec<&str> = design
        .devices
        .iter()
        .filter(|d| matches!(d.kind, Kind::CapCmim { .. }) && !core_names.contains(&d.name))
        .flat_map(|d| d.nets.iter().map(String::as_str))
        .collect();
    let reach = |net: &str| -> Option<(i32, i32)> {
        if on_capacitor.contains(&net) {
            return None;
        }
        let own = straps.iter().filter(|s| s.net == net);
        let left = own.clone().map(|s| s.left).min()?;
        let right = own.map(|s| s.right).max()?;
        Some((left - TRACK_END - TRACK_SPACE, right + TRACK_END + TRACK_SPACE))
    };
    struct Level {
        bottom: i32,
        width: i32,
        taken: Vec<(i32, i32)>,
        shared: bool,
    }
    let mut levels: Vec<Level> = Vec::new();
    let mut tracks: BTreeMap<String, Rect> = BTreeMap::new();
    let mut level_of: BTreeMap<String, usize> = BTreeMap::new();
    let mut y = row_top + CHANNEL_GAP;
    for net in &nets {
        let width = track_width(net);
        let span = reach(net);
        let found = span.and_then(|(left, right)| {
            levels.iter().position(|level| {
                level.shared && level.width == width && level.taken.iter().all(|&(a, b)| right < a || left > b)
            })
        });
        let index = match found {
            Some(index) => index,
            None => {
                levels.push(Level { bottom: y, width, taken: Vec::new(), shared: span.is_some() && width == SIGNAL_TRACK });
                y += width + TRACK_SPACE;
                levels.len() - 1
            }
        };
        if let Some(taken) = span {
            levels[index].taken.push(taken);
        }
        level_of.insert(net.clone(), index);
        // the x extent is set once every strap is known
        let bottom = levels[index].bottom;
        tracks.insert(net.clone(), Rect::new(0, bottom, 5, bottom + width)?);
    }
    let channel_top = y - TRACK_SPACE;
    if let Some(core) = &core {
        if core.exit_top <= channel_top {
            bail!("floorplan: the core's exits leave at {} nm, inside the servo's channel, which reaches {channel_top} nm", core.exit_top);
        }
    }

    // capacitor row, shifted right wherever its straps would meet others
    let mut fixed: Vec<(Strap, Rect)> = straps.iter().map(|s| (s.clone(), tracks[&s.net])).collect();
    let cap_y = channel_top + CAP_ROW_GAP + CAP_STACK + CAP_STACK_CLEAR + 600;
    let mut cap_x = row_left;
    for device in design.devices.iter().filter(|d| !core_names.contains(&d.name)) {
        let Kind::CapCmim { w, l, count } = device.kind else { continue };
        let drawn = devices::cap_cmim(w as i32, l as i32)?;
        for _ in 0..count {
            let mut tries = 0;
            let (transform, cap_straps) = loop {
                let (transform, cap_straps) = capacitor_straps(&drawn, device, cap_x, cap_y)?;
                let mut clash = false;
                for (strap, _, _) in &cap_straps {
                    clash |= clashes(strap, &tracks[&strap.net], &fixed)?;
                }
                if !clash {
                    break (transform, cap_straps);
                }
                tries += 1;
                if tries > SHIFT_LIMIT {
                    bail!("capacitor {}: no room for its straps", device.name);
                }
                cap_x += SHIFT_STEP;
            };
            let placed = top.place(&drawn.cell, transform)?;
            routing.outlines.push((device.name.clone(), placed));
            for mim in drawn.cell.on_layer(MIM) {
                routing.devices.push((TOPMETAL1, METAL5, mim.transformed(&transform)));
            }
            for (net, metal) in [(device.net("top"), Metal::TopMetal1), (device.net("bottom"), Metal::Metal5)] {
                for plate in drawn.cell.on_layer(metal.layer()) {
                    routing.shape(net, metal.layer(), plate.transformed(&transform));
                }
            }
            for (mut strap, stack, metal) in cap_straps {
                let tab = drawn.terminal(if metal == Metal::TopMetal1 { "PLUS" } else { "MINUS" })?.placed(&transform).rect;
                let drop = Rect::new(strap.left, stack.bottom(), strap.right, tab.bottom())?;
                top.add(metal.layer(), drop);
                routing.shape(&strap.net, metal.layer(), drop);
                let low = routing.node();
                let high = stack_on(&mut top, &mut library, &mut routing, &strap.net, Metal::Metal3, metal, &stack, low)?;
                let plate = routing.bar(&strap.net, metal.layer(), high, tab.centre().y - stack.centre().y, drop.width());
                routing.end(&strap.net, &device.name, plate);
                strap.node = low;
                fixed.push((strap.clone(), tracks[&strap.net]));
                straps.push(strap);
            }
            cap_x += w as i32 + CAP_GAP;
        }
        library.add(drawn.cell.clone())?;
    }

    // each track spans its own net's straps only
    for (net, rect) in tracks.iter_mut() {
        let own: Vec<&Strap> = straps.iter().filter(|s| &s.net == net).collect();
        let left = own.iter().map(|s| s.left).min().ok_or_else(|| anyhow!("net {net} has no strap"))?;
        let right = own.iter().map(|s| s.right).max().unwrap_or(left);
        *rect = Rect::new(left - TRACK_END, rect.bottom(), right + TRACK_END, rect.top())?;
    }

    // guard: tracks that share a level stay apart
    for (first, a) in &tracks {
        for (second, b) in &tracks {
            if first < second && level_of[first] == level_of[second] && a.grown(TRACK_SPACE)?.overlaps(b) {
                bail!("tracks {first} and {second} share a level and come within {TRACK_SPACE} nm");
            }
        }
    }
    let probed = design.probed_nets();
    let mut junctions: BTreeMap<String, Vec<(i32, usize)>> = BTreeMap::new();
    for (net, track) in &tracks {
        top.add(METAL4, *track);
        routing.shape(net, METAL4, *track);
        let owner = PIN_AT.iter().find(|(port, _)| port == net).map(|(_, owner)| *owner);
        let at: Vec<i32> = straps
            .iter()
            .filter(|s| &s.net == net && Some(s.owner.as_str()) == owner)
            .map(|s| (s.left + s.right) / 2)
            .collect();
        let centre = match at.len() {
            0 => track.left() + PIN_WIDTH / 2,
            n => grid_floor(at.iter().sum::<i32>() / n as i32),
        };
        let tag = Rect::new(centre - PIN_WIDTH / 2, track.bottom(), centre + PIN_WIDTH / 2, track.top())?;
        let pinned = core.as_ref().is_some_and(|c| c.pinned.contains(net));
        if design.ports.contains(net) && !pinned {
            top.pin(METAL4, tag, net);
            let node = routing.node();
            routing.end(net, PIN, node);
            junctions.entry(net.clone()).or_default().push((tag.centre().x, node));
        } else if probed.contains(net) {
            top.label(METAL4.text(), net, tag.centre());
        }
    }

    // straps and their vias onto the tracks
    for strap in &straps {
        let track = tracks.get(&strap.net).ok_or_else(|| anyhow!("no track for net {}", strap.net))?;
        let rect = strap.rect(track)?;
        top.add(METAL3, rect);
        let band = LANDING.min(track.height());
        let bottom = track.bottom() + grid_floor((track.height() - band) / 2);
        let landing = Rect::new(strap.left, bottom, strap.right, bottom + band)?;
        routing.shape(&strap.net, METAL3, rect);
        let node = routing.bar(&strap.net, METAL3, strap.node, landing.centre().y - strap.start, rect.width());
        let node = stack_on(&mut top, &mut library, &mut routing, &strap.net, Metal::Metal3, Metal::Metal4, &landing, node)?;
        junctions.entry(strap.net.clone()).or_default().push((landing.centre().x, node));
    }

    // each track as bars between its junctions, left to right
    for (net, mut along) in junctions {
        along.sort();
        let width = tracks[&net].height();
        for pair in along.windows(2) {
            let ((x0, a), (x1, b)) = (pair[0], pair[1]);
            routing.link(&net, a, b, Piece::Bar { layer: METAL4, length: x1 - x0, width });
        }
    }

    library.add(top)?;
    Ok((library, routing))
}

pub fn write(design: &Design, cells: &Path, gds: &Path) -> Result<()> {
    draw(design, cells)?.write(gds)?;
    Ok(())
}
