// ---------------------------------------------------------------------------
// wiring.rs : wiring parasitics estimated from the drawn shapes
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet, BinaryHeap};
use std::cmp::Reverse;
use std::f64::consts::PI;

use anyhow::{anyhow, bail, Context, Result};

use super::geometry::{Layer, Rect, DBU_METRES};
use super::layout::{Piece, Routing};
use super::stack::{Conductor, Stack};
use crate::analysis::wiring::{Branch, Loop, NetCapacitance, Wiring};
use crate::design::{BranchSpec, Design, LoopSpec};

pub const EPSILON_0: f64 = 8.854_187_8128e-12;
pub const MU_0: f64 = 1.256_637_062_12e-6;

pub fn estimate(design: &Design, routing: &Routing, stack: &Stack) -> Result<Wiring> {
    let nets = capacitance(routing, stack)?;
    let mut branches = Vec::new();
    for spec in &design.branches {
        let ohms = resistance(routing, stack, spec).with_context(|| format!("branch {}", spec.name()))?;
        branches.push(Branch { net: spec.net.clone(), from: spec.from.clone(), to: spec.to.clone(), ohms });
    }
    let mut loops = Vec::new();
    for spec in &design.loops {
        loops.push(inductance(design, routing, stack, spec).with_context(|| format!("loop {}", spec.name))?);
    }
    Ok(Wiring { nets, branches, loops })
}

// ---------------------------------------------------------------------------
// Capacitance
// ---------------------------------------------------------------------------

/// Fringe capacitance of one edge of a conductor of thickness t at height
/// h over a plane, per unit length and per unit permittivity: half the
/// edge term of Yuan and Trick's line-to-ground formula.
pub fn fringe_per_length(height: f64, thickness: f64) -> f64 {
    let ratio = 2.0 * height / thickness;
    PI / (1.0 + ratio + (ratio * (ratio + 2.0)).sqrt()).ln() - thickness / (4.0 * height)
}

/// Farthest gap (nm) across which facing side walls are coupled.
const SIDE_REACH: i32 = 3_000;

struct Level<'a> {
    layer: Layer,
    conductor: &'a Conductor,
    /// Net index of every cell of the compressed grid, 0 for none.
    cells: Vec<u32>,
}

/// Capacitance of every net, to the substrate and to the nets it faces.
///
/// The shapes are laid on one grid made of every edge coordinate. A cell
/// of a net's shape sees, below it, the first level that holds metal
/// there: its own net adds nothing, another net couples across the
/// dielectric between them, and no metal at all leaves the substrate. Each
/// outer edge of a net's metal adds a fringe to whatever lies below the
/// cell just outside it, the same way. Side walls facing another net on
/// the same level couple as plates of the metal's thickness, and a MIM
/// capacitor's top plate does not couple to its own bottom plate.
pub fn capacitance(routing: &Routing, stack: &Stack) -> Result<BTreeMap<String, NetCapacitance>> {
    let mut names: Vec<String> = routing.shapes.iter().map(|(net, _, _)| net.clone()).collect::<BTreeSet<_>>().into_iter().collect();
    names.insert(0, String::new());
    let index = |net: &str| names.iter().position(|n| n == net).unwrap_or(0) as u32;

    let rects = || routing.shapes.iter().map(|(_, _, r)| r).chain(routing.devices.iter().map(|(_, _, r)| r));
    let mut xs: Vec<i32> = rects().flat_map(|r| [r.left(), r.right()]).collect();
    let mut ys: Vec<i32> = rects().flat_map(|r| [r.bottom(), r.top()]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (columns, rows) = (xs.len().saturating_sub(1), ys.len().saturating_sub(1));
    let at = |values: &[i32], value: i32| values.binary_search(&value).unwrap_or(0);

    // one grid a level, lowest first
    let mut layers: Vec<Layer> = routing.shapes.iter().map(|(_, layer, _)| *layer).collect();
    layers.sort();
    layers.dedup();
    let mut levels: Vec<Level> = Vec::new();
    for layer in &layers {
        let conductor = stack.conductor(layer.name)?;
        let mut cells = vec![0u32; columns * rows];
        for (net, _, rect) in routing.shapes.iter().filter(|(_, l, _)| l == layer) {
            let id = index(net);
            for row in at(&ys, rect.bottom())..at(&ys, rect.top()) {
                for column in at(&xs, rect.left())..at(&xs, rect.right()) {
                    let cell = &mut cells[row * columns + column];
                    if *cell != 0 && *cell != id {
                        bail!(
                            "nets {} and {} overlap on {} at ({}, {}) nm",
                            names[*cell as usize], net, layer.name, xs[column], ys[row]
                        );
                    }
                    *cell = id;
                }
            }
        }
        levels.push(Level { layer: *layer, conductor, cells });
    }
    levels.sort_by(|a, b| a.conductor.bottom.total_cmp(&b.conductor.bottom));

    let mut substrate = vec![0.0; names.len()];
    let mut coupled: BTreeMap<(u32, u32), f64> = BTreeMap::new();
    let mut add = |own: u32, below: Option<(u32, usize)>, farads: f64| {
        match below {
            None => substrate[own as usize] += farads,
            Some((other, _)) if other == own => {}
            Some((other, _)) => *coupled.entry((own.min(other), own.max(other))).or_default() += farads,
        }
    };
    // first metal under a cell, below the given level
    let under = |levels: &[Level], level: usize, cell: usize| -> Option<(u32, usize)> {
        (0..level).rev().find_map(|lower| {
            let id = levels[lower].cells[cell];
            (id != 0).then_some((id, lower))
        })
    };
    let metre = |nm: i32| nm as f64 * DBU_METRES;
    let gap_to = |levels: &[Level], level: usize, below: Option<(u32, usize)>| -> (f64, f64) {
        let bottom = levels[level].conductor.bottom;
        let floor = below.map_or(0.0, |(_, lower)| levels[lower].conductor.bottom + levels[lower].conductor.thickness);
        (bottom - floor, stack.gap(floor, bottom))
    };

    for level in 0..levels.len() {
        let thickness = levels[level].conductor.thickness;
        for row in 0..rows {
            let height = metre(ys[row + 1] - ys[row]);
            for column in 0..columns {
                let cell = row * columns + column;
                let own = levels[level].cells[cell];
                if own == 0 {
                    continue;
                }
                let width = metre(xs[column + 1] - xs[column]);

                // area, except across a device's own dielectric
                let below = under(&levels, level, cell);
                let (x, y) = (xs[column], ys[row]);
                let inside = |&&(upper, lower, region): &&(Layer, Layer, Rect)| {
                    upper == levels[level].layer && below.is_some_and(|(_, l)| levels[l].layer == lower) && region.contains_point(x, y) && region.contains_point(xs[column + 1], ys[row + 1])
                };
                if !routing.devices.iter().any(|d| inside(&d)) {
                    let (_, gap) = gap_to(&levels, level, below);
                    add(own, below, EPSILON_0 * width * height / gap);
                }

                // fringe at each outer edge
                let neighbours = [
                    (column > 0).then(|| cell - 1).map(|n| (n, height)),
                    (column + 1 < columns).then(|| cell + 1).map(|n| (n, height)),
                    (row > 0).then(|| cell - columns).map(|n| (n, width)),
                    (row + 1 < rows).then(|| cell + columns).map(|n| (n, width)),
                ];
                let outer_edges = [(column == 0, height), (column + 1 == columns, height), (row == 0, width), (row + 1 == rows, width)];
                for (side, neighbour) in neighbours.iter().enumerate() {
                    let (outside, length) = match neighbour {
                        Some((n, length)) if levels[level].cells[*n] != own => (Some(*n), *length),
                        Some(_) => continue,
                        None if outer_edges[side].0 => (None, outer_edges[side].1),
                        None => continue,
                    };
                    let below = outside.and_then(|n| under(&levels, level, n));
                    let (distance, gap) = gap_to(&levels, level, below);
                    let permittivity = EPSILON_0 * distance / gap;
                    add(own, below, permittivity * length * fringe_per_length(distance, thickness));
                }

                // side walls facing another net to the right and above
                let beside = EPSILON_0 * thickness / stack.gap(levels[level].conductor.bottom, levels[level].conductor.bottom + thickness);
                for (step, count, edges, length) in [(1, columns - column, &xs[column + 1..], height), (columns, rows - row, &ys[row + 1..], width)] {
                    let mut apart = 0;
                    for index in 1..count {
                        let other = levels[level].cells[cell + index * step];
                        if other == own {
                            break;
                        }
                        if other != 0 {
                            add(own, Some((other, level)), beside * thickness * length / metre(apart));
                            break;
                        }
                        apart += edges[index] - edges[index - 1];
                        if apart > SIDE_REACH {
                            break;
                        }
                    }
                }
            }
        }
    }

    let mut nets = BTreeMap::new();
    for (id, name) in names.iter().enumerate().skip(1) {
        nets.insert(name.clone(), NetCapacitance { substrate: substrate[id], coupled: BTreeMap::new() });
    }
    for ((a, b), farads) in coupled {
        let (a, b) = (names[a as usize].clone(), names[b as usize].clone());
        *nets.get_mut(&a).ok_or_else(|| anyhow!("no net {a}"))?.coupled.entry(b.clone()).or_default() += farads;
        *nets.get_mut(&b).ok_or_else(|| anyhow!("no net {b}"))?.coupled.entry(a).or_default() += farads;
    }
    Ok(nets)
}

// ---------------------------------------------------------------------------
// Resistance
// ---------------------------------------------------------------------------

fn piece_ohms(piece: &Piece, stack: &Stack) -> Result<f64> {
    Ok(match *piece {
        Piece::Bar { layer, length, width } => {
            if width <= 0 {
                bail!("a {} bar has no width", layer.name);
            }
            stack.conductor(layer.name)?.sheet * length as f64 / width as f64
        }
        Piece::Cuts { layer, count } => {
            if count == 0 {
                bail!("a {} stack has no cut", layer.name);
            }
            stack.via(layer.name)?.per_cut / count as f64
        }
        Piece::Contact { layer, area } => {
            if area <= 0 {
                bail!("a {} contact has no area", layer.name);
            }
            let via = stack.via(layer.name)?;
            via.per_cut * via.cut_area / (area as f64 * DBU_METRES * DBU_METRES)
        }
    })
}

/// Union of nodes joined by links of no resistance.
struct Joined(Vec<usize>);

impl Joined {
    fn new(size: usize) -> Joined {
        Joined((0..size).collect())
    }

    fn root(&mut self, node: usize) -> usize {
        let mut node = node;
        while self.0[node] != node {
            self.0[node] = self.0[self.0[node]];
            node = self.0[node];
        }
        node
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        self.0[a] = b;
    }
}

fn ends(routing: &Routing, net: &str, owner: &str) -> Result<Vec<usize>> {
    let found: Vec<usize> = routing.ends.iter().filter(|e| e.net == net && e.owner == owner).map(|e| e.node).collect();
    if found.is_empty() {
        bail!("the layout has no end of {owner} on net {net}");
    }
    Ok(found)
}

/// Series resistance between the two groups of ends of a branch, each
/// group shorted, by nodal analysis of the net's links.
pub fn resistance(routing: &Routing, stack: &Stack, spec: &BranchSpec) -> Result<f64> {
    let from = ends(routing, &spec.net, &spec.from)?;
    let to = ends(routing, &spec.net, &spec.to)?;
    let links: Vec<(usize, usize, f64)> = routing
        .links
        .iter()
        .filter(|l| l.net == spec.net)
        .map(|l| Ok((l.from, l.to, piece_ohms(&l.piece, stack)?)))
        .collect::<Result<_>>()?;
    nodal_resistance(routing.node_count(), &links, &from, &to)
}

/// Resistance between two node groups of a resistor network given as
/// (node, node, ohms). A link of no resistance joins its nodes.
pub fn nodal_resistance(size: usize, links: &[(usize, usize, f64)], from: &[usize], to: &[usize]) -> Result<f64> {
    let mut joined = Joined::new(size);
    for &(a, b, ohms) in links {
        if ohms == 0.0 {
            joined.join(a, b);
        }
    }
    for group in [from, to] {
        for pair in group.windows(2) {
            joined.join(pair[0], pair[1]);
        }
    }
    let source = joined.root(from[0]);
    let sink = joined.root(to[0]);
    if source == sink {
        bail!("its two ends are joined with no resistance between them");
    }

    // nodes reached from the source
    let mut adjacent: BTreeMap<usize, Vec<(usize, f64)>> = BTreeMap::new();
    for &(a, b, ohms) in links.iter().filter(|l| l.2 > 0.0) {
        let (a, b) = (joined.root(a), joined.root(b));
        if a != b {
            adjacent.entry(a).or_default().push((b, 1.0 / ohms));
            adjacent.entry(b).or_default().push((a, 1.0 / ohms));
        }
    }
    let mut reached = vec![source];
    let mut next = 0;
    while next < reached.len() {
        for (other, _) in adjacent.get(&reached[next]).into_iter().flatten() {
            if !reached.contains(other) {
                reached.push(*other);
            }
        }
        next += 1;
    }
    if !reached.contains(&sink) {
        bail!("the drawn wiring does not join its two ends");
    }

    // G v = i with the sink grounded and 1 A into the source
    let unknowns: Vec<usize> = reached.iter().copied().filter(|n| *n != sink).collect();
    let position = |node: usize| unknowns.iter().position(|n| *n == node);
    let size = unknowns.len();
    let mut matrix = vec![vec![0.0; size + 1]; size];
    for (row, node) in unknowns.iter().enumerate() {
        for (other, conductance) in adjacent.get(node).into_iter().flatten() {
            matrix[row][row] += conductance;
            if let Some(column) = position(*other) {
                matrix[row][column] -= conductance;
            }
        }
    }
    let source_row = position(source).ok_or_else(|| anyhow!("source node lost"))?;
    matrix[source_row][size] = 1.0;
    let volts = solve(matrix)?;
    Ok(volts[source_row])
}

/// Gaussian elimination with partial pivoting on an augmented matrix.
fn solve(mut matrix: Vec<Vec<f64>>) -> Result<Vec<f64>> {
    let size = matrix.len();
    for column in 0..size {
        let pivot = (column..size)
            .max_by(|a, b| matrix[*a][column].abs().total_cmp(&matrix[*b][column].abs()))
            .ok_or_else(|| anyhow!("empty network"))?;
        if matrix[pivot][column].abs() < 1e-30 {
            bail!("the resistor network is singular");
        }
        matrix.swap(column, pivot);
        for row in column + 1..size {
            let factor = matrix[row][column] / matrix[column][column];
            if factor != 0.0 {
                for k in column..=size {
                    matrix[row][k] -= factor * matrix[column][k];
                }
            }
        }
    }
    let mut result = vec![0.0; size];
    for row in (0..size).rev() {
        let known: f64 = (row + 1..size).map(|k| matrix[row][k] * result[k]).sum();
        result[row] = (matrix[row][size] - known) / matrix[row][row];
    }
    Ok(result)
}

// ---------------------------------------------------------------------------
// Inductance
// ---------------------------------------------------------------------------

/// Self inductance of a straight bar of rectangular section (Grover).
pub fn bar_inductance(length: f64, width: f64, thickness: f64) -> f64 {
    let side = width + thickness;
    let bracket = (2.0 * length / side).ln() + 0.500_49 + side / (3.0 * length);
    (MU_0 * length / (2.0 * PI) * bracket).max(0.0)
}

/// The shortest drawn path from one group of nodes to another, as the
/// bars it runs along.
fn shortest_path(routing: &Routing, net: &str, from: &[usize], to: &[usize]) -> Result<Vec<(Layer, i32, i32)>> {
    let mut adjacent: BTreeMap<usize, Vec<(usize, i64, Option<(Layer, i32, i32)>)>> = BTreeMap::new();
    for link in routing.links.iter().filter(|l| l.net == net) {
        let (length, bar) = match link.piece {
            Piece::Bar { layer, length, width } => (length as i64, Some((layer, length, width))),
            Piece::Cuts { .. } | Piece::Contact { .. } => (0, None),
        };
        adjacent.entry(link.from).or_default().push((link.to, length, bar));
        adjacent.entry(link.to).or_default().push((link.from, length, bar));
    }
    let mut distance: BTreeMap<usize, i64> = BTreeMap::new();
    let mut previous: BTreeMap<usize, (usize, Option<(Layer, i32, i32)>)> = BTreeMap::new();
    let mut queue = BinaryHeap::new();
    for &node in from {
        distance.insert(node, 0);
        queue.push(Reverse((0i64, node)));
    }
    let mut reached = None;
    while let Some(Reverse((length, node))) = queue.pop() {
        if distance.get(&node).is_some_and(|d| *d < length) {
            continue;
        }
        if to.contains(&node) {
            reached = Some(node);
            break;
        }
        for &(other, step, bar) in adjacent.get(&node).into_iter().flatten() {
            let candidate = length + step;
            if distance.get(&other).is_none_or(|d| candidate < *d) {
                distance.insert(other, candidate);
                previous.insert(other, (node, bar));
                queue.push(Reverse((candidate, other)));
            }
        }
    }
    let mut node = reached.ok_or_else(|| anyhow!("the drawn wiring of net {net} does not join the loop's ends"))?;
    let mut bars = Vec::new();
    while let Some((before, bar)) = previous.get(&node) {
        if let Some(bar) = bar {
            bars.push(*bar);
        }
        node = *before;
    }
    bars.reverse();
    Ok(bars)
}

/// Inductance of a loop's path: the shortest drawn path through each of its
/// branches, with runs of bars of one layer and width taken as one straight
/// bar. Mutual inductance between pieces and with the return is left out.
pub fn inductance(design: &Design, routing: &Routing, stack: &Stack, spec: &LoopSpec) -> Result<Loop> {
    let mut runs: Vec<(Layer, i32, i32)> = Vec::new();
    for name in &spec.branches {
        let branch = design.branches.iter().find(|b| &b.name() == name).ok_or_else(|| anyhow!("no branch {name}"))?;
        let from = ends(routing, &branch.net, &branch.from)?;
        let to = ends(routing, &branch.net, &branch.to)?;
        for (layer, length, width) in shortest_path(routing, &branch.net, &from, &to)? {
            match runs.last_mut() {
                Some(last) if last.0 == layer && last.2 == width => last.1 += length,
                _ => runs.push((layer, length, width)),
            }
        }
    }
    let mut henries = 0.0;
    let mut total = 0.0;
    for (layer, length, width) in runs.into_iter().filter(|r| r.1 > 0) {
        let thickness = stack.conductor(layer.name)?.thickness;
        let length = length as f64 * DBU_METRES;
        henries += bar_inductance(length, width as f64 * DBU_METRES, thickness);
        total += length;
    }
    Ok(Loop { name: spec.name.clone(), length: total, henries })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::views::geometry::layers::*;
    use crate::design::PIN;
    use std::path::Path;

    fn kit_stack() -> Stack {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit, the estimate reads its layer stack");
        Stack::for_kit(Path::new(&root)).expect("the kit's layer stack reads")
    }

    fn close(value: f64, hand: f64) -> bool {
        (value / hand - 1.0).abs() < 0.002
    }

    /// A 100 um by 2 um bar from pin A to pin B on one layer.
    fn bar(layer: Layer) -> (Routing, BranchSpec) {
        let mut routing = Routing::default();
        let rect = Rect::new(0, 0, 100_000, 2_000).unwrap();
        routing.shape("n", layer, rect);
        let a = routing.node();
        routing.end("n", "A", a);
        let b = routing.bar("n", layer, a, rect.width(), rect.height());
        routing.end("n", "B", b);
        (routing, BranchSpec { net: "n".into(), from: "A".into(), to: "B".into(), budget_ohm: 1.0 })
    }

    // By hand from the kit's ITF: the bar's bottom H is the sum of the
    // dielectrics below it and gap the sum of their thickness over ER.
    // C = eps0 A / gap + (eps0 H / gap) P [pi / ln(1 + r + sqrt(r (r + 2)))
    // - T / 4H] with r = 2H / T, P = 204 um; R = RPSQ x 50 squares. For
    // Metal3, H = 3.43 um, gap = 0.78432 um, so 2.2578 fF of area and
    // 7.0165 fF of fringe.
    #[test]
    fn rectangle_on_each_metal_against_hand_values() {
        let stack = kit_stack();
        let hand = [
            (METAL1, 14.9263, 5.5),
            (METAL2, 11.2275, 4.4),
            (METAL3, 9.2742, 4.4),
            (METAL4, 8.1966, 4.4),
            (METAL5, 7.4996, 4.4),
            (TOPMETAL1, 9.2815, 0.9),
        ];
        for (layer, femtofarads, ohms) in hand {
            let (routing, spec) = bar(layer);
            let farads = capacitance(&routing, &stack).unwrap()["n"].total();
            let resistance = resistance(&routing, &stack, &spec).unwrap();
            assert!(close(farads * 1e15, femtofarads), "{}: {} fF", layer.name, farads * 1e15);
            assert!(close(resistance, ohms), "{}: {resistance} ohm", layer.name);
            assert!(!close(2.0 * farads * 1e15, femtofarads) && !close(0.5 * resistance, ohms));
        }
    }

    // Metal3 bar of 50 squares, then 4 Via3 cuts of 9 ohm, then a Metal4
    // bar of 25 squares: 4.4 + 2.25 + 2.2 ohm.
    #[test]
    fn branch_through_one_via() {
        let stack = kit_stack();
        let mut routing = Routing::default();
        let a = routing.node();
        routing.end("n", "A", a);
        let lower = routing.bar("n", METAL3, a, 100_000, 2_000);
        let upper = routing.node();
        routing.link("n", lower, upper, Piece::Cuts { layer: VIA3, count: 4 });
        let b = routing.bar("n", METAL4, upper, 50_000, 2_000);
        routing.end("n", PIN, b);
        let spec = BranchSpec { net: "n".into(), from: "A".into(), to: PIN.into(), budget_ohm: 1.0 };
        assert!(close(resistance(&routing, &stack, &spec).unwrap(), 8.85));
    }

    // Grover's bar: L = mu0 l / 2 pi [ln(2 l / (w + t)) + 0.50049 + (w + t) / 3 l].
    // For l = 100 um, w = 2 um, t = 0.49 um: 2e-11 x 4.89482 H = 97.896 pH.
    #[test]
    fn loop_against_hand_inductance() {
        assert!(close(bar_inductance(100e-6, 2e-6, 0.49e-6) * 1e12, 97.896));
        let stack = kit_stack();
        let (routing, spec) = bar(METAL4);
        let design = crate::design::Design {
            name: "case".into(),
            topology: "none".into(),
            ports: vec![],
            substrate: "VSS".into(),
            targets: Default::default(),
            devices: vec![],
            branches: vec![spec.clone()],
            loops: vec![],
            floorplan: None,
        };
        let one = LoopSpec { name: "bar".into(), branches: vec![spec.name()], budget_ph: 100.0, budget_ohm: None };
        let found = inductance(&design, &routing, &stack, &one).unwrap();
        assert!(close(found.henries * 1e12, 97.896), "{} pH", found.henries * 1e12);
        assert!(close(found.length, 100e-6));
    }

    #[test]
    fn parallel_and_series_networks() {
        // 2 ohm and 2 ohm in parallel, then 1 ohm
        let links = [(0, 1, 2.0), (0, 1, 2.0), (1, 2, 1.0), (2, 3, 0.0)];
        assert!(close(nodal_resistance(4, &links, &[0], &[3]).unwrap(), 2.0));
        // two ends shorted into one group halve the path
        let links = [(0, 2, 4.0), (1, 2, 4.0)];
        assert!(close(nodal_resistance(3, &links, &[0, 1], &[2]).unwrap(), 2.0));
        assert!(nodal_resistance(3, &[(0, 1, 1.0)], &[0], &[2]).is_err());
        assert!(nodal_resistance(2, &[(0, 1, 0.0)], &[0], &[1]).is_err());
    }

    #[test]
    fn layer_outside_the_stack_is_named() {
        let text = "DIELECTRIC ox {THICKNESS=1 ER=4}\nCONDUCTOR Metal3 {THICKNESS=0.5 RPSQ=0.1}\nDIELECTRIC low {THICKNESS=1 ER=4}\n";
        let stack = Stack::parse(Path::new("three.itf"), text).unwrap();
        let (routing, spec) = bar(METAL4);
        assert!(capacitance(&routing, &stack).unwrap_err().to_string().contains("Metal4"));
        assert!(resistance(&routing, &stack, &spec).unwrap_err().to_string().contains("Metal4"));
    }

    #[test]
    fn overlapping_nets_fail() {
        let stack = kit_stack();
        let mut routing = Routing::default();
        routing.shape("a", METAL3, Rect::new(0, 0, 10_000, 1_000).unwrap());
        routing.shape("b", METAL3, Rect::new(5_000, 0, 15_000, 1_000).unwrap());
        let error = capacitance(&routing, &stack).unwrap_err().to_string();
        assert!(error.contains("overlap") && error.contains("Metal3"), "{error}");
    }

    // Two 100 um Metal3 bars 1 um apart couple eps t / s along their facing
    // walls, counted once for each net.
    #[test]
    fn facing_walls_couple_once() {
        let stack = kit_stack();
        let mut routing = Routing::default();
        routing.shape("a", METAL3, Rect::new(0, 0, 100_000, 2_000).unwrap());
        routing.shape("b", METAL3, Rect::new(0, 3_000, 100_000, 5_000).unwrap());
        let nets = capacitance(&routing, &stack).unwrap();
        let wall = EPSILON_0 * 4.1 * 0.49e-6 * 100e-6 / 1e-6;
        assert!(close(nets["a"].coupled["b"], wall), "{}", nets["a"].coupled["b"]);
        assert_eq!(nets["a"].coupled["b"], nets["b"].coupled["a"]);
    }

    #[test]
    fn kit_stack_heights() {
        let stack = kit_stack();
        assert!((stack.conductor("Metal3").unwrap().bottom - 3.43e-6).abs() < 1e-12);
        assert_eq!(stack.via("Via3").unwrap().per_cut, 9.0);
    }
}
