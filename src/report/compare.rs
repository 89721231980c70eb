// ---------------------------------------------------------------------------
// compare.rs : predicted figures against ngspice
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{anyhow, bail, Context, Result};

use crate::analysis::corner::Corner;
use crate::analysis::loopgain::{phase_difference, LoopFigures, Termination, Unity, MAGNITUDE_KEYS, PHASE_KEYS};
use crate::analysis::prediction::{Prediction, HIGHEST_HZ};
use crate::analysis::twoport::{db, input_resistance, output_resistance, Z0_OHM};
use crate::design::{Design, Kind};
use crate::measure::loopgain;
use crate::measure::noise::noise_figure_db;
use crate::measure::sp::{Sweep, REFERENCE_HZ};
use crate::report::predict::CornerPrediction;
use crate::spice;
use crate::spice::data::Table;
use crate::views::probe;

pub const GAIN_LIMIT_DB: f64 = 1.0;
pub const NOISE_LIMIT_DB: f64 = 1.0;
pub const RELATIVE_LIMIT: f64 = 0.20;
pub const CURRENT_LIMIT: f64 = 0.10;
pub const VOLTAGE_LIMIT_V: f64 = 0.050;
pub const PHASE_LIMIT_DEG: f64 = 10.0;
pub const PENDING_PREFIX: &str = "letloop:compare:";

/// Topology that is compared at every corner and on the extraction
pub const DARLINGTON: &str = "darlington";

// ---------------------------------------------------------------------------
// Figures and the judge
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Netlist {
    Schematic,
    Extracted,
}

impl Netlist {
    pub const ALL: [Netlist; 2] = [Netlist::Schematic, Netlist::Extracted];

    pub fn key(self) -> &'static str {
        match self {
            Netlist::Schematic => "schematic",
            Netlist::Extracted => "extracted",
        }
    }

    fn from_key(key: &str) -> Option<Netlist> {
        Netlist::ALL.into_iter().find(|netlist| netlist.key() == key)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Figure {
    S21,
    Rin,
    Rout,
    Bandwidth,
    Noise,
    Out,
    IcQ1,
    IcQ2,
    VceQ1,
    VceQ2,
    /// |T| of the terminated loop at LOOP_HZ[i]
    LoopMag(usize),
    /// Phase of -T of the terminated loop at LOOP_HZ[i]
    LoopPhase(usize),
    /// Smallest |1 - T| of the terminated loop
    OneMinusT,
    /// Unity crossing of an open-port loop
    Unity(Termination),
    /// Phase margin of an open-port loop
    Margin(Termination),
}

enum Allowance {
    Absolute(f64),
    /// Share of the simulated value
    Relative(f64),
    /// Degrees, the difference taken between -180 and 180
    Phase(f64),
}


impl Figure {
    pub const SIGNAL: [Figure; 4] = [Figure::S21, Figure::Rin, Figure::Rout, Figure::Bandwidth];
    pub const LOOP: [Figure; 13] = [
        Figure::LoopMag(0),
        Figure::LoopMag(1),
        Figure::LoopMag(2),
        Figure::LoopMag(3),
        Figure::LoopPhase(0),
        Figure::LoopPhase(1),
        Figure::LoopPhase(2),
        Figure::LoopPhase(3),
        Figure::OneMinusT,
        Figure::Unity(Termination::InOpen),
        Figure::Margin(Termination::InOpen),
        Figure::Unity(Termination::OutOpen),
        Figure::Margin(Termination::OutOpen),
    ];

    pub fn key(self) -> &'static str {
        match self {
            Figure::S21 => "s21_1g",
            Figure::Rin => "rin_1g",
            Figure::Rout => "rout_1g",
            Figure::Bandwidth => "bw_3db",
            Figure::Noise => "nf_2g",
            Figure::Out => "op_out",
            Figure::IcQ1 => "op_ic_q1",
            Figure::IcQ2 => "op_ic_q2",
            Figure::VceQ1 => "op_vce_q1",
            Figure::VceQ2 => "op_vce_q2",
            Figure::LoopMag(i) => MAGNITUDE_KEYS[i],
            Figure::LoopPhase(i) => PHASE_KEYS[i],
            Figure::OneMinusT => "one_minus_t_min",
            Figure::Unity(Termination::Ported) => "ported_unity",
            Figure::Unity(Termination::InOpen) => "in_open_unity",
            Figure::Unity(Termination::OutOpen) => "out_open_unity",
            Figure::Margin(Termination::Ported) => "ported_margin",
            Figure::Margin(Termination::InOpen) => "in_open_margin",
            Figure::Margin(Termination::OutOpen) => "out_open_margin",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Figure::S21 | Figure::Noise => "dB",
            Figure::Rin | Figure::Rout => "ohm",
            Figure::Bandwidth => "GHz",
            Figure::IcQ1 | Figure::IcQ2 => "mA",
            Figure::Out | Figure::VceQ1 | Figure::VceQ2 => "V",
            Figure::LoopMag(_) | Figure::OneMinusT => "",
            Figure::LoopPhase(_) | Figure::Margin(_) => "deg",
            Figure::Unity(_) => "GHz",
        }
    }

    fn allowance(self) -> Allowance {
        match self {
            Figure::S21 => Allowance::Absolute(GAIN_LIMIT_DB),
            Figure::Noise => Allowance::Absolute(NOISE_LIMIT_DB),
            Figure::Out | Figure::VceQ1 | Figure::VceQ2 => Allowance::Absolute(VOLTAGE_LIMIT_V),
            Figure::IcQ1 | Figure::IcQ2 => Allowance::Relative(CURRENT_LIMIT),
            Figure::Rin | Figure::Rout | Figure::Bandwidth => Allowance::Relative(RELATIVE_LIMIT),
            Figure::LoopMag(_) | Figure::OneMinusT | Figure::Unity(_) => Allowance::Relative(RELATIVE_LIMIT),
            Figure::LoopPhase(_) | Figure::Margin(_) => Allowance::Phase(PHASE_LIMIT_DEG),
        }
    }

    /// Collector current and Vce figures of a device of the description
    fn of_device(device: &str) -> Option<(Figure, Figure)> {
        match device {
            "Q1" => Some((Figure::IcQ1, Figure::VceQ1)),
            "Q2" => Some((Figure::IcQ2, Figure::VceQ2)),
            _ => None,
        }
    }

    fn format(self, value: f64) -> String {
        match self.unit() {
            "V" | "" => format!("{value:.3}"),
            "deg" => format!("{value:.1}"),
            _ => significant(value),
        }
    }

    /// The figure in a loop's figures, or why it is absent
    fn of_loops(self, loops: &[LoopFigures]) -> Reading {
        if loops.len() != Termination::ALL.len() {
            return Reading::Missing;
        }
        let unity = |termination: Termination, margin: bool| match loops[termination.index()].unity {
            Unity::At { hz, margin_deg } => Reading::finite(if margin { margin_deg } else { hz / 1e9 }),
            absent => Reading::Absent(absent.note()),
        };
        let ported = &loops[Termination::Ported.index()];
        match self {
            Figure::LoopMag(i) => Reading::finite(ported.magnitude[i]),
            Figure::LoopPhase(i) => Reading::finite(ported.phase_deg[i]),
            Figure::OneMinusT => Reading::finite(ported.min_one_minus_t),
            Figure::Unity(termination) => unity(termination, false),
            Figure::Margin(termination) => unity(termination, true),
            _ => Reading::Missing,
        }
    }

    fn of(self, prediction: &Prediction) -> Reading {
        match self {
            Figure::S21 => Reading::finite(prediction.s21_db),
            Figure::Rin => Reading::finite(prediction.rin_ohm),
            Figure::Rout => Reading::finite(prediction.rout_ohm),
            Figure::Bandwidth if !prediction.bandwidth.crossed => Reading::NoFall(prediction.bandwidth.hz / 1e9),
            Figure::Bandwidth => Reading::finite(prediction.bandwidth.hz / 1e9),
            _ => Reading::Missing,
        }
    }
}

/// A figure as one side of the comparison states it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Reading {
    Value(f64),
    /// S21 stays within 3 dB of its 1 GHz value up to this frequency, GHz
    NoFall(f64),
    /// No prediction, or a value that is not finite
    Missing,
    /// A loop's unity crossing that does not exist, with the reason
    Absent(&'static str),
}

impl Reading {
    pub fn finite(value: f64) -> Reading {
        if value.is_finite() {
            Reading::Value(value)
        } else {
            Reading::Missing
        }
    }

    fn value(self) -> Option<f64> {
        match self {
            Reading::Value(value) => Some(value),
            _ => None,
        }
    }

    fn cell(self, figure: Figure) -> String {
        match self {
            Reading::Value(value) => figure.format(value),
            Reading::NoFall(end) => format!("> {}", significant(end)),
            Reading::Missing | Reading::Absent(_) => "none".into(),
        }
    }

    fn text(self, figure: Figure) -> String {
        match self {
            Reading::Value(value) => format!("{} {}", figure.format(value), figure.unit()),
            Reading::NoFall(end) => format!("none (no 3 dB fall by {} GHz)", significant(end)),
            Reading::Missing => "none".into(),
            Reading::Absent(note) => format!("none ({note})"),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Agrees,
    Misses,
    /// One side or both state no figure
    NotCompared,
}

impl Verdict {
    pub fn text(self) -> &'static str {
        match self {
            Verdict::Agrees => "agrees",
            Verdict::Misses => "miss",
            Verdict::NotCompared => "not compared",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub design: String,
    pub figure: Figure,
    pub predicted: Reading,
    pub simulated: Reading,
    pub corner: String,
    /// Netlist that the key names; none for a design compared on its
    /// schematic at the typical corner alone
    pub netlist: Option<Netlist>,
    /// Netlist instance of a collector current or Vce
    pub instance: Option<String>,
}

impl Comparison {
    pub fn key(&self) -> String {
        let key = format!("{PENDING_PREFIX}{}:{}", self.design, self.figure.key());
        match self.netlist {
            Some(netlist) => format!("{key}:{}", netlist.key()),
            None => key,
        }
    }

    /// Disagreement as a share of the figure's allowance. None when either
    /// side states no figure.
    pub fn excess(&self) -> Option<f64> {
        let (predicted, simulated) = (self.predicted.value()?, self.simulated.value()?);
        Some(match self.figure.allowance() {
            Allowance::Absolute(limit) => (predicted - simulated).abs() / limit,
            Allowance::Relative(share) => (predicted - simulated).abs() / (share * simulated.abs()),
            Allowance::Phase(limit) => phase_difference(predicted, simulated).abs() / limit,
        })
    }

    pub fn verdict(&self) -> Verdict {
        match self.excess() {
            None => Verdict::NotCompared,
            Some(excess) if excess <= 1.0 => Verdict::Agrees,
            Some(_) => Verdict::Misses,
        }
    }

    /// A miss or a figure not compared, each of which signoff/pending must
    /// hold.
    pub fn misses(&self) -> bool {
        self.verdict() != Verdict::Agrees
    }

    pub fn difference(&self) -> String {
        match (self.predicted.value(), self.simulated.value()) {
            (Some(predicted), Some(simulated)) => match self.figure.unit() {
                "dB" => format!("{:+.2} dB", predicted - simulated),
                "V" => format!("{:+.0} mV", 1e3 * (predicted - simulated)),
                "deg" => format!("{:+.1} deg", phase_difference(predicted, simulated)),
                _ => format!("{:+.1} %", 100.0 * (predicted / simulated - 1.0)),
            },
            _ => "-".into(),
        }
    }

    fn place(&self) -> String {
        match &self.instance {
            Some(instance) => format!("{}, {instance}", self.corner),
            None => self.corner.clone(),
        }
    }
}

/// Rows of a design compared on its schematic at the typical corner. A
/// design that the analysis cannot predict gives a row for every figure
/// with no predicted value, so none is compared.
pub fn comparisons(design: &str, corner: &str, prediction: Option<&Prediction>, simulated: &Simulated) -> Vec<Comparison> {
    Figure::SIGNAL
        .iter()
        .map(|&figure| Comparison {
            design: design.to_string(),
            figure,
            predicted: prediction.map_or(Reading::Missing, |p| figure.of(p)),
            simulated: figure.of(&simulated.figures),
            corner: corner.to_string(),
            netlist: None,
            instance: None,
        })
        .collect()
}

/// Rows of the Darlington at one corner of one netlist: the small-signal
/// figures, the noise figure where it was simulated, OUT and every HBT
/// instance's collector current and Vce.
pub fn darlington_rows(
    design: &str,
    corner: &str,
    netlist: Netlist,
    prediction: Option<&CornerPrediction>,
    simulated: &Simulated,
) -> Vec<Comparison> {
    let row = |figure: Figure, predicted: Reading, simulated: Reading, instance: Option<&str>| Comparison {
        design: design.to_string(),
        figure,
        predicted,
        simulated,
        corner: corner.to_string(),
        netlist: Some(netlist),
        instance: instance.map(str::to_string),
    };

    let mut rows: Vec<Comparison> = Figure::SIGNAL
        .iter()
        .map(|&figure| {
            let predicted = prediction.map_or(Reading::Missing, |p| figure.of(&p.figures));
            row(figure, predicted, figure.of(&simulated.figures), None)
        })
        .collect();
    if let Some(nf) = simulated.nf_db {
        let predicted = prediction.map_or(Reading::Missing, |p| Reading::finite(p.nf_db));
        rows.push(row(Figure::Noise, predicted, Reading::finite(nf), None));
    }
    if let Some(loops) = &simulated.loops {
        for figure in Figure::LOOP {
            let predicted = prediction.map_or(Reading::Missing, |p| figure.of_loops(&p.loops));
            rows.push(row(figure, predicted, figure.of_loops(loops), None));
        }
    }

    // operating point
    let predicted = prediction.map_or(Reading::Missing, |p| Reading::finite(p.v_out));
    rows.push(row(Figure::Out, predicted, Reading::finite(simulated.v_out), None));
    for device in &simulated.devices {
        let Some((current, vce)) = Figure::of_device(&device.device) else { continue };
        let state = prediction.and_then(|p| p.devices.iter().find(|d| d.device == device.device));
        let instance = Some(device.instance.as_str());
        let predicted = state.map_or(Reading::Missing, |s| Reading::finite(s.ic * 1e3));
        rows.push(row(current, predicted, Reading::finite(device.ic * 1e3), instance));
        let predicted = state.map_or(Reading::Missing, |s| Reading::finite(s.vce));
        rows.push(row(vce, predicted, Reading::finite(device.vce), instance));
    }
    rows
}

fn significant(value: f64) -> String {
    if value.abs() >= 100.0 {
        format!("{value:.0}")
    } else if value.abs() >= 10.0 {
        format!("{value:.1}")
    } else {
        format!("{value:.2}")
    }
}

/// The row farthest past its allowance, where a figure not compared
/// counts as the farthest. The first of equals is kept.
pub fn worst<'a>(rows: impl IntoIterator<Item = &'a Comparison>) -> Option<&'a Comparison> {
    let excess = |row: &Comparison| row.excess().unwrap_or(f64::INFINITY);
    rows.into_iter().fold(None, |worst: Option<&Comparison>, row| match worst {
        Some(w) if excess(w) >= excess(row) => Some(w),
        _ => Some(row),
    })
}

/// Everything that misses under one pending key.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub worst: Comparison,
    /// Corners at which the key misses
    pub corners: usize,
    /// Corners compared under the key
    pub compared: usize,
}

impl Miss {
    pub fn key(&self) -> String {
        self.worst.key()
    }

    /// The pending row that the miss needs, with both figures of its
    /// worst corner.
    pub fn pending_row(&self) -> String {
        let worst = &self.worst;
        let netlist = worst.netlist.unwrap_or(Netlist::Schematic).key();
        let whereabouts = if self.compared == 1 {
            format!("{}, {netlist} netlist", worst.place())
        } else {
            format!("worst at {}, {} of {} corners miss, {netlist} netlist", worst.place(), self.corners, self.compared)
        };
        format!(
            "{:<46} predicted {}, simulated {} ({whereabouts})",
            self.key(),
            worst.predicted.text(worst.figure),
            worst.simulated.text(worst.figure)
        )
    }
}

/// Keys of the rows of signoff/pending that belong to the comparison.
pub fn pending_keys(text: &str) -> BTreeSet<String> {
    super::pending_keys(text, PENDING_PREFIX)
}

/// Design and netlist that a pending key names, for a key that names one.
fn keyed_netlist(key: &str) -> Option<(&str, Netlist)> {
    let rest = key.strip_prefix(PENDING_PREFIX)?;
    let [design, _, netlist] = rest.split(':').collect::<Vec<_>>()[..] else { return None };
    Some((design, Netlist::from_key(netlist)?))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Judgement {
    pub misses: Vec<Miss>,
    /// Misses without a pending row
    pub unlisted: Vec<String>,
    /// Pending rows under which nothing misses
    pub stale: Vec<String>,
    /// Pending rows of a netlist that was not run at every corner, which
    /// the run can neither confirm nor call stale
    pub unjudged: Vec<String>,
}

impl Judgement {
    pub fn passes(&self) -> bool {
        self.unlisted.is_empty() && self.stale.is_empty()
    }

    pub fn worst(&self) -> Option<&Comparison> {
        worst(self.misses.iter().map(|miss| &miss.worst))
    }
}

/// Groups the misses by key and holds them against the listed rows.
/// `complete` names each design and netlist that ran at every corner. A
/// listed row keyed by any other netlist is left unjudged, because it may
/// stand for a corner that did not run.
pub fn judge(rows: &[Comparison], listed: &BTreeSet<String>, complete: &[(String, Netlist)]) -> Judgement {
    let mut order: Vec<String> = Vec::new();
    let mut groups: BTreeMap<String, Vec<&Comparison>> = BTreeMap::new();
    for row in rows {
        let key = row.key();
        if !groups.contains_key(&key) {
            order.push(key.clone());
        }
        groups.entry(key).or_default().push(row);
    }

    let mut misses = Vec::new();
    for key in &order {
        let group = &groups[key];
        let missed: Vec<&Comparison> = group.iter().copied().filter(|row| row.misses()).collect();
        let Some(worst) = worst(missed.iter().copied()) else { continue };
        let corners = |rows: &[&Comparison]| rows.iter().map(|row| row.corner.as_str()).collect::<BTreeSet<_>>().len();
        misses.push(Miss { worst: worst.clone(), corners: corners(&missed), compared: corners(group) });
    }

    let missed: BTreeSet<String> = misses.iter().map(Miss::key).collect();
    let (unlisted, listed_only) = super::reconcile(&missed, listed);
    let judged = |key: &String| match keyed_netlist(key) {
        Some((design, netlist)) => complete.iter().any(|(d, n)| d == design && *n == netlist),
        None => true,
    };
    let (stale, unjudged) = listed_only.into_iter().partition(judged);
    Judgement { misses, unlisted, stale, unjudged }
}

// ---------------------------------------------------------------------------
// Compared netlists
// ---------------------------------------------------------------------------

pub const EXTRACTOR_FILE: &str = "extractor.txt";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Extractor {
    KlayoutPex,
    /// signoff's fallback, which gives the wires no resistance
    Magic,
}

/// The extractor that extractor.txt of an extraction folder names, with
/// the file's own text.
pub fn extractor(folder: &Path) -> Result<(Extractor, String)> {
    let path = folder.join(EXTRACTOR_FILE);
    let text = fs::read_to_string(&path).with_context(|| format!("{}: cannot be read", path.display()))?;
    let text = text.trim();
    if text.is_empty() {
        bail!("{}: empty, so the extractor of the netlist is not known", path.display());
    }
    let lower = text.to_ascii_lowercase();
    match (lower.contains("klayout-pex"), lower.contains("magic")) {
        (true, false) => Ok((Extractor::KlayoutPex, text.to_string())),
        (false, true) => Ok((Extractor::Magic, text.to_string())),
        _ => bail!("{}: '{text}' names neither klayout-pex nor Magic alone", path.display()),
    }
}

/// Ports of the compared cell in the order that the decks connect them,
/// each to the deck's net of the same name in lower case
pub const DECK_PORTS: [&str; 4] = ["IN", "OUT", "VCC", "VSS"];

/// Devices whose rest state is compared
pub const HBT_DEVICES: [&str; 2] = ["Q1", "Q2"];

/// An HBT instance of a compared netlist and the deck's vectors of its
/// collector current and of its own collector and emitter nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct Hbt {
    pub device: String,
    pub instance: String,
    pub current: String,
    pub collector: String,
    pub emitter: String,
    /// Node on the base terminal, as the netlist spells it
    pub base_node: String,
}

/// Net of a node: the name before klayout-pex's "__N" suffix.
fn net_of(node: &str) -> &str {
    node.split_once("__").map_or(node, |(net, _)| net)
}

/// The instances of Q1 and Q2 in the subcircuit `design.name` of a netlist,
/// found by the nets on their collector, base and emitter. Each device
/// must be found exactly as many times as the description repeats it.
pub fn find_hbts(text: &str, origin: &str, design: &Design) -> Result<Vec<Hbt>> {
    let cell = &design.name;

    // instances of the cell, continuation lines joined
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }
    let mut ports = None;
    let mut ended = false;
    let mut instances: Vec<(String, Vec<String>, String)> = Vec::new();
    for line in &lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = fields.first() else { continue };
        let lower = first.to_ascii_lowercase();
        if lower == ".subckt" {
            if fields.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell)) {
                ports = Some(fields[2..].iter().take_while(|f| !f.contains('=')).map(|f| f.to_string()).collect::<Vec<_>>());
            }
            continue;
        }
        if lower.starts_with(".ends") {
            if ports.is_some() {
                ended = true;
                break;
            }
            continue;
        }
        if ports.is_none() || !lower.starts_with('x') {
            continue;
        }
        let Some((nodes, model, _)) = spice::instance_fields(&fields) else {
            bail!("{origin}: instance line '{line}' cannot be read");
        };
        instances.push((fields[0].to_string(), nodes.iter().map(|f| f.to_string()).collect(), model.to_string()));
    }
    let Some(ports) = ports.filter(|_| ended) else { bail!("{origin}: no whole .subckt {cell}") };
    if ports.len() != DECK_PORTS.len() || !ports.iter().zip(DECK_PORTS).all(|(p, d)| p.eq_ignore_ascii_case(d)) {
        bail!("{origin}: {cell} has ports {}, the decks connect {}", ports.join(" "), DECK_PORTS.join(" "));
    }

    // ports are the deck's own nets, the rest lie inside xdut
    let vector = |node: &str| {
        let node = node.to_ascii_lowercase();
        if DECK_PORTS.iter().any(|port| port.eq_ignore_ascii_case(&node)) {
            format!("v({node})")
        } else {
            format!("v(xdut.{node})")
        }
    };

    let mut hbts = Vec::new();
    for name in HBT_DEVICES {
        let device = design.device(name).ok_or_else(|| anyhow!("{}: the description has no device {name}", design.name))?;
        let Kind::Npn13g2 { count, .. } = device.kind else { bail!("{}: {name} is not an npn13G2", design.name) };
        let model = device.kind.kit_name();
        let found: Vec<&(String, Vec<String>, String)> = instances
            .iter()
            .filter(|(_, nodes, kind)| {
                kind.eq_ignore_ascii_case(model)
                    && nodes.len() >= device.nets.len()
                    && device.nets.iter().zip(nodes).all(|(net, node)| net_of(node).eq_ignore_ascii_case(net))
            })
            .collect();
        let nets = device.nets.join(" ");
        if found.len() != count as usize {
            let names: Vec<&str> = found.iter().map(|(instance, _, _)| instance.as_str()).collect();
            match names.len() {
                0 => bail!("{origin}: no {model} instance on {nets} for {name}, the description has {count}"),
                n => bail!("{origin}: {name} found {n} times on {nets} ({}), the description has {count}", names.join(" ")),
            }
        }
        for (instance, nodes, _) in found {
            // the kit's npn13G2 subcircuit holds the transistor as Qnpn13G2
            let current = format!("@q.xdut.{}.qnpn13g2[ic]", instance.to_ascii_lowercase());
            hbts.push(Hbt {
                device: name.to_string(),
                instance: instance.clone(),
                current,
                collector: vector(&nodes[0]),
                emitter: vector(&nodes[2]),
                base_node: nodes[1].clone(),
            });
        }
    }
    Ok(hbts)
}

// ---------------------------------------------------------------------------
// Simulation
// ---------------------------------------------------------------------------

pub const SPARAM: &str = "sparam.dat";
pub const OP: &str = "op.dat";
pub const NOISE: &str = crate::measure::noise::DATA;

/// Rest state of one HBT instance in ngspice.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceReading {
    pub device: String,
    pub instance: String,
    pub ic: f64,
    pub vce: f64,
}

/// What ngspice gave for one design at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Simulated {
    pub figures: Prediction,
    pub v_out: f64,
    pub icc: f64,
    pub devices: Vec<DeviceReading>,
    /// Noise figure at 2 GHz, where the noise deck ran
    pub nf_db: Option<f64>,
    /// Figures of the loop-gain bench in each termination, where it ran
    pub loops: Option<Vec<LoopFigures>>,
}

/// Vectors that the deck's operating point writes.
pub fn op_vectors(hbts: &[Hbt]) -> Vec<String> {
    let mut vectors = vec!["v(out)".to_string(), "i(vcc_ext)".to_string()];
    for hbt in hbts {
        for vector in [&hbt.current, &hbt.collector, &hbt.emitter] {
            if !vectors.contains(vector) {
                vectors.push(vector.clone());
            }
        }
    }
    vectors
}

/// OUT, the supply current and each instance's collector current and Vce
/// from the operating point of a comparison run.
pub fn operating_point(dir: &Path, hbts: &[Hbt]) -> Result<(f64, f64, Vec<DeviceReading>)> {
    let op = Table::read(&dir.join(OP))?;
    let v_out = op.single("v(out)")?;
    let icc = -op.single("i(vcc_ext)")?;
    let mut devices = Vec::new();
    for hbt in hbts {
        devices.push(DeviceReading {
            device: hbt.device.clone(),
            instance: hbt.instance.clone(),
            ic: op.single(&hbt.current)?,
            vce: op.single(&hbt.collector)? - op.single(&hbt.emitter)?,
        });
    }
    Ok((v_out, icc, devices))
}

/// Figures of a comparison run, whose sweep must reach the end of the
/// span that the prediction searches.
pub fn simulated(dir: &Path, hbts: &[Hbt]) -> Result<Simulated> {
    let sweep = Sweep::read(&dir.join(SPARAM))?;
    let s = sweep.s_at(REFERENCE_HZ);
    let bandwidth = sweep.bandwidth_to(HIGHEST_HZ)?;
    let (v_out, icc, devices) = operating_point(dir, hbts)?;

    Ok(Simulated {
        figures: Prediction {
            s21_db: db(s[1][0]),
            rin_ohm: input_resistance(&s, Z0_OHM)?,
            rout_ohm: output_resistance(&s, Z0_OHM)?,
            bandwidth,
            phase_margin_deg: f64::NAN,
        },
        v_out,
        icc,
        devices,
        nf_db: None,
        loops: None,
    })
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

fn process(corner: &Corner) -> Result<&'static str> {
    Ok(match corner.hbt.as_str() {
        "typ" => "tt",
        "wcs" => "ss",
        "bcs" => "ff",
        other => bail!("corner {}: unknown HBT section {other}", corner.name),
    })
}

// title, models, temperature, supply and the netlist
fn header(title: &str, corner: &Corner, models: &Path, cell: &str) -> Result<String> {
    let models = models.display();
    let mut deck = String::new();
    writeln!(deck, "* {cell} {title} for letloop compare, {}", corner.name)?;
    writeln!(deck)?;
    writeln!(deck, ".lib {models}/cornerMOSlv.lib mos_{}", process(corner)?)?;
    writeln!(deck, ".lib {models}/cornerRES.lib res_{}", corner.res)?;
    writeln!(deck, ".lib {models}/cornerCAP.lib cap_{}", corner.cap)?;
    writeln!(deck, ".lib {models}/cornerHBT.lib hbt_{}", corner.hbt)?;
    writeln!(deck, ".temp {}", corner.temp_c)?;
    writeln!(deck, ".param vdd={}", corner.vdd)?;
    writeln!(deck, ".include netlist.spice")?;
    Ok(deck)
}

/// Operating point and S-parameters from 50 MHz to past the end of the
/// prediction's span. Forty points a decade from 50 MHz put the first
/// point past 100 GHz at 105.7 GHz.
pub fn sp_deck(corner: &Corner, models: &Path, cell: &str, vectors: &[String]) -> Result<String> {
    let mut deck = header("S-parameters", corner, models, cell)?;
    let nets: Vec<String> = DECK_PORTS.iter().map(|port| port.to_ascii_lowercase()).collect();
    writeln!(deck)?;
    writeln!(deck, "xdut        {} {cell}", nets.join(" "))?;
    deck.push_str(
        "vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0
vport1_ext  p1   0    dc 0 ac 1 portnum 1 z0 50
cblk1_ext   p1   in   1u
vport2_ext  p2   0    dc 0 ac 0 portnum 2 z0 50
cblk2_ext   out  p2   1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
",
    );
    writeln!(deck, "wrdata {OP} {}", vectors.join(" "))?;
    deck.push_str(
        "sp dec 40 50e6 106e9
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
",
    );
    Ok(deck)
}

/// Cell that the benches of tb/ instantiate as xdut
pub const BENCH_CELL: &str = "darlington";

/// The noise bench's own deck (tb/noise.sp, given as `bench`), with the
/// corner's models, temperature and supply in place of its title line and
/// `cell` in place of the bench's cell, so that the comparison's noise
/// figure is the bench's.
pub fn noise_deck(corner: &Corner, models: &Path, cell: &str, bench: &str) -> Result<String> {
    bench_deck("noise", corner, models, cell, bench, 1)
}

/// The loop-gain bench's own deck (tb/loopgain.sp), as noise_deck, with
/// its three copies of the block.
pub fn loopgain_deck(corner: &Corner, models: &Path, cell: &str, bench: &str) -> Result<String> {
    bench_deck("loop gain", corner, models, cell, bench, Termination::ALL.len())
}

/// A bench of tb/ with the corner's header in place of its title line and
/// `cell` in place of BENCH_CELL on each of its `copies` instances.
fn bench_deck(title: &str, corner: &Corner, models: &Path, cell: &str, bench: &str, copies: usize) -> Result<String> {
    let (_, body) = bench.split_once('\n').with_context(|| format!("the {title} bench has nothing after its title line"))?;
    let mut deck = header(title, corner, models, cell)?;

    let mut placed = 0;
    for line in body.lines() {
        let instance = line.trim_end();
        match instance.strip_suffix(BENCH_CELL) {
            Some(head) if instance.starts_with('x') && head.ends_with(char::is_whitespace) => {
                writeln!(deck, "{head}{cell}")?;
                placed += 1;
            }
            _ => writeln!(deck, "{line}")?,
        }
    }
    if placed != copies {
        bail!("the {title} bench places {BENCH_CELL} {placed} times, not {copies}");
    }
    Ok(deck)
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

pub fn models_dir(pdk_root: &Path) -> Result<PathBuf> {
    let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
    if !models.join("cornerHBT.lib").is_file() {
        bail!("no IHP SG13G2 models at {}; set PDK_ROOT to the folder that holds ihp-sg13g2", models.display());
    }
    Ok(models)
}

/// Runs one deck with ngspice in its own folder, one thread.
pub fn run_deck(dir: &Path, name: &str, deck: &str, netlist: &str, pdk_root: &Path) -> Result<()> {
    fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let osdi = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/osdi");
    let init = format!(
        "set ngbehavior=hsa\nset noinit\nosdi {}\nosdi {}\n",
        osdi.join("psp103.osdi").display(),
        osdi.join("r3_cmc.osdi").display()
    );
    fs::write(dir.join(".spiceinit"), init)?;
    fs::write(dir.join("netlist.spice"), netlist)?;
    let deck_name = format!("{name}.sp");
    fs::write(dir.join(&deck_name), deck)?;

    spice::run(dir, &deck_name, &format!("{name}.log"))?;
    Ok(())
}

/// Runs `work` on every item with at most `jobs` at once, results in the
/// order of the items.
fn pool<T: Sync, R: Send>(items: &[T], jobs: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let workers = jobs.clamp(1, items.len().max(1));
    let done: Vec<Vec<(usize, R)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|_| {
                scope.spawn(|| {
                    let mut done = Vec::new();
                    loop {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        let Some(item) = items.get(index) else { break };
                        done.push((index, work(item)));
                    }
                    done
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().expect("compare thread panicked")).collect()
    });
    let mut results: Vec<Option<R>> = (0..items.len()).map(|_| None).collect();
    for (index, result) in done.into_iter().flatten() {
        results[index] = Some(result);
    }
    results.into_iter().map(|result| result.expect("every item ran")).collect()
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

/// One netlist of a design to compare on.
pub struct Source {
    pub netlist: Netlist,
    /// File or description that the text comes from, for messages
    pub origin: String,
    pub text: String,
}

/// One design to compare and its netlists, the schematic first.
pub struct Subject {
    pub design: Design,
    pub sources: Vec<Source>,
}

impl Subject {
    fn is_darlington(&self) -> bool {
        self.design.topology == DARLINGTON
    }
}

pub struct Options<'a> {
    pub subjects: Vec<Subject>,
    pub corners: Vec<Corner>,
    /// Compare the Darlington at every corner, not at the typical one alone
    pub every_corner: bool,
    /// Extractor of the extracted netlists, as extractor.txt names it
    pub extractor: Option<(Extractor, String)>,
    pub pending: String,
    pub work: PathBuf,
    pub pdk_root: PathBuf,
    /// Text of the noise bench, tb/noise.sp
    pub noise_bench: String,
    /// Text of the loop-gain bench, tb/loopgain.sp
    pub loop_bench: String,
    pub predict: &'a (dyn Fn(&Design, &Corner) -> Result<Prediction> + Sync),
    pub darlington: &'a (dyn Fn(&Design, &Corner, Netlist) -> Result<CornerPrediction> + Sync),
    /// ngspice runs at once
    pub jobs: usize,
}

pub fn typical(corners: &[Corner]) -> Result<&Corner> {
    corners
        .iter()
        .find(|c| c.hbt == "typ" && c.res == "typ" && c.cap == "typ")
        .context("the specification has no corner with typical HBT, resistor and capacitor sections")
}

/// Corners at which the extracted Darlington's noise figure is compared:
/// wcs HBTs at 125 C, where the specification's nf_2g row misses most.
pub fn noise_corner(corner: &Corner) -> bool {
    corner.hbt == "wcs" && corner.temp_c == 125.0
}

/// One netlist of one design and the corners it runs at.
struct Part<'a> {
    subject: &'a Subject,
    source: &'a Source,
    hbts: Vec<Hbt>,
    corners: Vec<&'a Corner>,
    /// The netlist with the loop probe at Q1's base, for the Darlington
    probed: Option<String>,
}

struct Run<'a> {
    part: usize,
    corner: &'a Corner,
    dir: PathBuf,
    noise: bool,
}

fn simulate(options: &Options, models: &Path, part: &Part, run: &Run) -> Result<Simulated> {
    let cell = &part.subject.design.name;
    remove_stale(&run.dir, &[SPARAM, OP, NOISE])?;
    let deck = sp_deck(run.corner, models, cell, &op_vectors(&part.hbts))?;
    run_deck(&run.dir, "sp", &deck, &part.source.text, &options.pdk_root)?;
    let mut simulated = simulated(&run.dir, &part.hbts)?;
    if run.noise {
        let deck = noise_deck(run.corner, models, cell, &options.noise_bench)?;
        run_deck(&run.dir, "noise", &deck, &part.source.text, &options.pdk_root)?;
        simulated.nf_db = Some(noise_figure_db(&run.dir)?);
    }
    if let Some(probed) = &part.probed {
        // the probed netlist runs in a folder of its own
        let dir = run.dir.join(LOOP_FOLDER);
        remove_stale(&dir, &[loopgain::VOLTAGE_DATA, loopgain::CURRENT_DATA])?;
        let deck = loopgain_deck(run.corner, models, cell, &options.loop_bench)?;
        run_deck(&dir, "loopgain", &deck, probed, &options.pdk_root)?;
        simulated.loops = Some(loopgain::figures(&dir)?);
    }
    Ok(simulated)
}

/// Removes what an earlier run left, so that a deck that writes nothing
/// fails.
fn remove_stale(dir: &Path, names: &[&str]) -> Result<()> {
    for name in names {
        let path = dir.join(name);
        if path.exists() {
            fs::remove_file(&path).with_context(|| format!("{}: cannot be removed", path.display()))?;
        }
    }
    Ok(())
}

/// Folder of a run's loop-gain deck, inside the run's own folder
pub const LOOP_FOLDER: &str = "loopgain";

fn phase_margin(prediction: Option<&Prediction>) -> String {
    let margin = prediction.map_or(f64::NAN, |p| p.phase_margin_deg);
    if margin.is_finite() {
        format!("{margin:.1} degrees")
    } else if margin.is_infinite() {
        "none (|T| stays below 1)".into()
    } else {
        "not defined".into()
    }
}

/// Table of a design compared at the typical corner alone, one row a
/// figure.
fn print_typical(design: &str, rows: &[Comparison]) {
    for row in rows {
        println!(
            "{:<16} {:<9} {:>11} {:>11} {:>11}  {}",
            design,
            row.figure.key(),
            row.predicted.cell(row.figure),
            row.simulated.cell(row.figure),
            row.difference(),
            row.verdict().text()
        );
    }
}

/// Figures of the Darlington on one netlist, one line a corner.
fn print_figures(corners: &[&Corner], rows: &[Comparison], figures: &[Figure]) {
    let mut title = format!("{:<22}", "corner");
    let mut sides = format!("{:<22}", "");
    let mut widths = Vec::new();
    for figure in figures {
        let name = format!("{} {}", figure.key(), figure.unit());
        let name = name.trim_end();
        // two cells of at least seven characters under each title
        let cell = 7.max(name.len().div_ceil(2));
        let _ = write!(title, " {:<width$}", name, width = 2 * cell + 1);
        let _ = write!(sides, " {:>cell$} {:>cell$}", "pred", "sim");
        widths.push(cell);
    }
    println!("{title} misses");
    println!("{sides}");
    for corner in corners {
        let at: Vec<&Comparison> = rows.iter().filter(|r| r.corner == corner.name && r.instance.is_none()).collect();
        let mut line = format!("{:<22}", corner.name);
        let mut missed = Vec::new();
        for (&figure, &cell) in figures.iter().zip(&widths) {
            match at.iter().find(|r| r.figure == figure) {
                Some(row) => {
                    let _ = write!(line, " {:>cell$} {:>cell$}", row.predicted.cell(figure), row.simulated.cell(figure));
                    if row.misses() {
                        missed.push(figure.key());
                    }
                }
                None => {
                    let _ = write!(line, " {:>cell$} {:>cell$}", "-", "-");
                }
            }
        }
        println!("{line} {}", missed.join(" "));
    }
}

/// OUT and each instance's collector current and Vce, one line each at
/// every corner.
fn print_operating_point(corners: &[&Corner], rows: &[Comparison]) {
    println!(
        "{:<22} {:<12} {:>8} {:>8} {:>9}   {:>7} {:>7} {:>8}  misses",
        "corner", "instance", "Ic pred", "Ic sim", "Ic diff", "V pred", "V sim", "V diff"
    );
    let cells = |row: Option<&&Comparison>| match row {
        Some(row) => (row.predicted.cell(row.figure), row.simulated.cell(row.figure), row.difference()),
        None => ("".into(), "".into(), "".into()),
    };
    for corner in corners {
        let at: Vec<&Comparison> = rows.iter().filter(|r| r.corner == corner.name).collect();
        let out = at.iter().find(|r| r.figure == Figure::Out);
        let (v_predicted, v_simulated, v_difference) = cells(out);
        let missed = if out.is_some_and(|r| r.misses()) { Figure::Out.key() } else { "" };
        println!(
            "{:<22} {:<12} {:>8} {:>8} {:>9}   {:>7} {:>7} {:>8}  {missed}",
            corner.name, "OUT", "", "", "", v_predicted, v_simulated, v_difference
        );

        let mut instances: Vec<&str> = Vec::new();
        for row in &at {
            if let Some(instance) = row.instance.as_deref() {
                if !instances.contains(&instance) {
                    instances.push(instance);
                }
            }
        }
        for instance in instances {
            let of: Vec<&&Comparison> = at.iter().filter(|r| r.instance.as_deref() == Some(instance)).collect();
            let current = of.iter().copied().find(|r| r.figure.unit() == "mA");
            let vce = of.iter().copied().find(|r| r.figure.unit() == "V");
            let (i_predicted, i_simulated, i_difference) = cells(current);
            let (v_predicted, v_simulated, v_difference) = cells(vce);
            let missed: Vec<&str> = of.iter().filter(|r| r.misses()).map(|r| r.figure.key()).collect();
            println!(
                "{:<22} {:<12} {:>8} {:>8} {:>9}   {:>7} {:>7} {:>8}  {}",
                corner.name,
                instance,
                i_predicted,
                i_simulated,
                i_difference,
                v_predicted,
                v_simulated,
                v_difference,
                missed.join(" ")
            );
        }
    }
}

/// Runs ngspice on every design and netlist, prints predicted against
/// simulated figures and the list of misses. Returns the judgement.
pub fn compare(options: &Options) -> Result<Judgement> {
    if options.jobs == 0 {
        bail!("--jobs must be 1 or more");
    }
    let typical = typical(&options.corners)?;
    let models = models_dir(&options.pdk_root)?;

    // what runs where
    let mut parts = Vec::new();
    for subject in &options.subjects {
        let sources: Vec<&Source> = if subject.is_darlington() {
            subject.sources.iter().collect()
        } else {
            subject.sources.iter().filter(|s| s.netlist == Netlist::Schematic).collect()
        };
        for source in sources {
            let darlington = subject.is_darlington();
            let hbts = if darlington { find_hbts(&source.text, &source.origin, &subject.design)? } else { Vec::new() };
            let corners = if darlington && options.every_corner { options.corners.iter().collect() } else { vec![typical] };
            let probed = if darlington { Some(probe::insert(&source.text, &source.origin, &subject.design)?) } else { None };
            parts.push(Part { subject, source, hbts, corners, probed });
        }
    }
    let mut runs = Vec::new();
    for (index, part) in parts.iter().enumerate() {
        let name = &part.subject.design.name;
        for &corner in &part.corners {
            let (dir, noise) = if part.subject.is_darlington() {
                let dir = options.work.join(name).join(part.source.netlist.key()).join(&corner.name);
                (dir, part.source.netlist == Netlist::Extracted && noise_corner(corner))
            } else {
                (options.work.join(name).join(&corner.name), false)
            };
            runs.push(Run { part: index, corner, dir, noise });
        }
    }

    let results = pool(&runs, options.jobs, |run| simulate(options, &models, &parts[run.part], run));
    let mut simulated: Vec<Vec<Simulated>> = parts.iter().map(|_| Vec::new()).collect();
    for (run, result) in runs.iter().zip(results) {
        simulated[run.part].push(result?);
    }

    // tables
    let mut rows = Vec::new();
    let mut complete = Vec::new();
    let single: Vec<usize> = (0..parts.len()).filter(|&i| !parts[i].subject.is_darlington()).collect();
    if !single.is_empty() {
        println!("Predicted against ngspice, schematic netlist at {}, swept to {} GHz", typical.name, HIGHEST_HZ / 1e9);
        println!();
        println!("{:<16} {:<9} {:>11} {:>11} {:>11}  {}", "design", "figure", "predicted", "simulated", "difference", "verdict");
        for &index in &single {
            let design = &parts[index].subject.design;
            let result = &simulated[index][0];
            let predicted = (options.predict)(design, typical);
            if let Err(reason) = &predicted {
                println!("{:<16} no prediction: {reason:#}", design.name);
            }
            let compared = comparisons(&design.name, &typical.name, predicted.as_ref().ok(), result);
            print_typical(&design.name, &compared);
            rows.extend(compared);
            println!(
                "{:<16} simulated OUT {:.3} V and {:.2} mA from VCC; predicted phase margin {}",
                design.name,
                result.v_out,
                result.icc * 1e3,
                phase_margin(predicted.as_ref().ok())
            );
        }
    }

    for (index, part) in parts.iter().enumerate().filter(|(_, p)| p.subject.is_darlington()) {
        let design = &part.subject.design;
        let netlist = part.source.netlist;
        println!();
        println!(
            "{} on the {} netlist ({}), predicted against ngspice at {} of {} corners, swept to {} GHz",
            design.name,
            netlist.key(),
            part.source.origin,
            part.corners.len(),
            options.corners.len(),
            HIGHEST_HZ / 1e9
        );
        if netlist == Netlist::Extracted {
            let (extractor, text) = options.extractor.as_ref().with_context(|| format!("{}: no extractor is named", part.source.origin))?;
            println!("Extracted by {text}.");
            if *extractor == Extractor::Magic {
                println!("The Magic fallback gives the wires no resistance, so this netlist holds their capacitance alone.");
            }
            let noisy: Vec<&str> = part.corners.iter().filter(|c| noise_corner(c)).map(|c| c.name.as_str()).collect();
            println!("The noise figure is compared at {} alone.", if noisy.is_empty() { "no corner".into() } else { noisy.join(" and ") });
        }
        println!();

        let mut compared = Vec::new();
        let mut notes = Vec::new();
        for (&corner, result) in part.corners.iter().zip(&simulated[index]) {
            let predicted = (options.darlington)(design, corner, netlist);
            if let Err(reason) = &predicted {
                notes.push(format!("No prediction at {}: {reason:#}", corner.name));
            }
            compared.extend(darlington_rows(&design.name, &corner.name, netlist, predicted.as_ref().ok(), result));
            if corner.name == typical.name {
                notes.push(format!(
                    "At {}: {:.2} mA from VCC in ngspice; predicted phase margin {}.",
                    corner.name,
                    result.icc * 1e3,
                    phase_margin(predicted.as_ref().ok().map(|p| &p.figures))
                ));
            }
        }
        print_figures(&part.corners, &compared, &[Figure::S21, Figure::Rin, Figure::Rout, Figure::Bandwidth, Figure::Noise]);
        if part.probed.is_some() {
            println!();
            println!("Return ratio -T at Q1's base (tb/loopgain.sp), both ports in 50 ohm: |T| and the smallest |1 - T|:");
            print_figures(&part.corners, &compared, &Figure::LOOP[..4].iter().chain([&Figure::OneMinusT]).copied().collect::<Vec<_>>());
            println!();
            println!("Phase of -T in degrees, both ports in 50 ohm:");
            print_figures(&part.corners, &compared, &Figure::LOOP[4..8]);
            println!();
            println!("IN open and OUT open: unity crossing of |T| and the phase margin there:");
            print_figures(&part.corners, &compared, &Figure::LOOP[9..]);
        }
        println!();
        println!("Operating point (Ic in mA, OUT and Vce in V):");
        print_operating_point(&part.corners, &compared);
        for note in &notes {
            println!("{note}");
        }
        rows.extend(compared);
        if part.corners.len() == options.corners.len() {
            complete.push((design.name.clone(), netlist));
        }
    }

    if !options.every_corner && parts.iter().any(|p| p.subject.is_darlington()) {
        println!();
        println!("Without --corners the Darlington ran on its schematic at {} alone, not on the extracted netlist.", typical.name);
    }

    let judgement = judge(&rows, &pending_keys(&options.pending), &complete);
    println!();
    if judgement.misses.is_empty() {
        println!("No misses.");
    } else {
        println!("Misses, as signoff/pending must hold them:");
        for miss in &judgement.misses {
            println!("  {}", miss.pending_row());
        }
        if let Some(worst) = judgement.worst() {
            let place = worst.netlist.map_or(String::new(), |n| format!(" on the {} netlist at {}", n.key(), worst.place()));
            match worst.excess() {
                Some(excess) => println!("Worst: {} {}{place} at {excess:.2} times its allowance.", worst.design, worst.figure.key()),
                None => println!("Worst: {} {}{place}, which is not compared.", worst.design, worst.figure.key()),
            }
        }
    }
    for key in &judgement.unlisted {
        println!("compare: {key} misses and is not in signoff/pending");
    }
    for key in &judgement.stale {
        println!("compare: {key} is in signoff/pending but nothing misses under it");
    }
    for key in &judgement.unjudged {
        println!("compare: {key} is not judged, as its netlist was not run at every corner");
    }
    Ok(judgement)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::analysis::prediction::Bandwidth;
    use crate::spice::{scratch, Scratch};
    use num_complex::Complex64;

    fn row(design: &str, figure: Figure, predicted: f64, simulated: f64) -> Comparison {
        Comparison {
            design: design.into(),
            figure,
            predicted: Reading::finite(predicted),
            simulated: Reading::finite(simulated),
            corner: "tt_27".into(),
            netlist: None,
            instance: None,
        }
    }

    fn pending_rows(rows: &[Comparison]) -> Vec<String> {
        judge(rows, &keys(&[]), &[]).misses.iter().map(Miss::pending_row).collect()
    }

    fn keys(list: &[&str]) -> BTreeSet<String> {
        list.iter().map(|k| k.to_string()).collect()
    }

    #[test]
    fn gain_just_past_one_db_misses() {
        assert!(!row("d", Figure::S21, 16.0, 15.0).misses());
        assert!(!row("d", Figure::S21, 14.0, 15.0).misses());
        assert!(row("d", Figure::S21, 16.01, 15.0).misses());
        assert!(row("d", Figure::S21, 13.99, 15.0).misses());
    }

    #[test]
    fn resistance_and_bandwidth_just_past_twenty_percent_miss() {
        assert!(!row("d", Figure::Rin, 60.0, 50.0).misses());
        assert!(!row("d", Figure::Rin, 40.0, 50.0).misses());
        assert!(row("d", Figure::Rin, 60.1, 50.0).misses());
        assert!(row("d", Figure::Rout, 39.9, 50.0).misses());
        assert!(row("d", Figure::Bandwidth, 12.1, 10.0).misses());
        assert!(!row("d", Figure::Bandwidth, 8.0, 10.0).misses());
    }

    // the allowance is a share of the simulated figure, so predicted and
    // simulated are not interchangeable: 60 against 50 agrees, 50 against
    // 60 is 16.7 percent and agrees, 62 against 50 misses, 50 against 62
    // is 19.4 percent and agrees
    #[test]
    fn relative_allowance_follows_the_simulation() {
        assert!(row("d", Figure::Rin, 62.0, 50.0).misses());
        assert!(!row("d", Figure::Rin, 50.0, 62.0).misses());
    }

    #[test]
    fn non_finite_figure_misses() {
        assert!(row("d", Figure::S21, f64::NAN, 15.0).misses());
        assert!(row("d", Figure::Rin, 50.0, f64::NAN).misses());
    }

    #[test]
    fn listed_misses_pass_and_unlisted_fail() {
        let rows = vec![row("d", Figure::S21, 17.5, 15.0), row("d", Figure::Rin, 50.0, 51.0)];
        assert!(judge(&rows, &keys(&["letloop:compare:d:s21_1g"]), &[]).passes());
        let judgement = judge(&rows, &keys(&[]), &[]);
        assert_eq!(judgement.unlisted, vec!["letloop:compare:d:s21_1g".to_string()]);
        assert!(!judgement.passes());
    }

    #[test]
    fn listed_row_that_no_longer_misses_fails() {
        let rows = vec![row("d", Figure::S21, 15.5, 15.0)];
        let judgement = judge(&rows, &keys(&["letloop:compare:d:s21_1g"]), &[]);
        assert_eq!(judgement.stale, vec!["letloop:compare:d:s21_1g".to_string()]);
        assert!(!judgement.passes());
        let judgement = judge(&rows, &keys(&["letloop:compare:other:rin_1g"]), &[]);
        assert!(!judgement.passes());
    }

    // 2.5 dB is 2.5 allowances, 40 percent is 2 allowances
    #[test]
    fn worst_miss_in_both_orders() {
        let gain = row("d", Figure::S21, 17.5, 15.0);
        let input = row("d", Figure::Rin, 70.0, 50.0);
        let listed = keys(&["letloop:compare:d:s21_1g", "letloop:compare:d:rin_1g"]);
        for rows in [vec![gain.clone(), input.clone()], vec![input.clone(), gain.clone()]] {
            let judgement = judge(&rows, &listed, &[]);
            assert!(judgement.passes());
            assert_eq!(judgement.misses.len(), 2);
            assert_eq!(judgement.worst().unwrap().figure, Figure::S21);
        }
        let unpredicted = row("d", Figure::Rout, f64::NAN, 30.0);
        for rows in [vec![gain.clone(), unpredicted.clone()], vec![unpredicted.clone(), gain.clone()]] {
            assert_eq!(judge(&rows, &listed, &[]).worst().unwrap().figure, Figure::Rout);
        }
        let wider = row("d", Figure::Rin, 90.0, 50.0);
        for rows in [vec![gain.clone(), wider.clone()], vec![wider.clone(), gain.clone()]] {
            assert_eq!(judge(&rows, &listed, &[]).worst().unwrap().figure, Figure::Rin);
        }
    }

    #[test]
    fn pending_keys_take_only_comparison_rows() {
        let text = "darlington:spec:s11   -7 dB\nletloop:compare:darlington:bw_3db  predicted 40\n\nletloop:sizing x\n";
        assert_eq!(pending_keys(text), keys(&["letloop:compare:darlington:bw_3db"]));
    }

    #[test]
    fn pending_row_carries_both_figures() {
        let text = pending_rows(&[row("darlington", Figure::Bandwidth, 41.234, 28.42)]).remove(0);
        assert!(text.starts_with("letloop:compare:darlington:bw_3db "));
        assert!(text.ends_with("(tt_27, schematic netlist)"), "{text}");
        assert!(text.contains("predicted 41.2 GHz") && text.contains("simulated 28.4 GHz"), "{text}");
    }

    // ---------------------------------------------------------------------------
    // Bandwidth
    // ---------------------------------------------------------------------------

    #[test]
    fn bandwidth_just_past_twenty_percent_either_way_misses() {
        for (predicted, verdict) in [
            (44.0, Verdict::Agrees),
            (48.0, Verdict::Agrees),
            (32.0, Verdict::Agrees),
            (48.1, Verdict::Misses),
            (31.9, Verdict::Misses),
        ] {
            assert_eq!(row("d", Figure::Bandwidth, predicted, 40.0).verdict(), verdict, "{predicted}");
        }
    }

    fn predicted(bandwidth: Bandwidth) -> Prediction {
        Prediction { s21_db: 14.0, rin_ohm: 50.0, rout_ohm: 50.0, bandwidth, phase_margin_deg: f64::NAN }
    }

    // ngspice's grid for the comparison deck, 40 points a decade from 50 MHz
    fn grid(stop_hz: f64) -> Vec<f64> {
        (0..).map(|k| 50e6 * 10f64.powf(k as f64 / 40.0)).take_while(|&hz| hz <= stop_hz).collect()
    }

    // A comparison run as ngspice writes it, matched, with S21 of
    // 5 / (1 + j f / pole)
    fn written_run(name: &str, pole_hz: f64, stop_hz: f64) -> Scratch {
        let run = scratch(&format!("compare-{name}"));
        let mut text = String::from(" frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n");
        for hz in grid(stop_hz) {
            let s21 = Complex64::new(5.0, 0.0) / Complex64::new(1.0, hz / pole_hz);
            text.push_str(&format!(" {hz:e} 0 0 {:e} {:e} 0.01 0 0 0\n", s21.re, s21.im));
        }
        fs::write(run.0.join(SPARAM), text).unwrap();
        fs::write(run.0.join(OP), " out v(out) i(vcc_ext)\n 0.85 0.85 -0.02\n").unwrap();
        run
    }

    // a pole at 40 GHz is 3 dB below its 1 GHz value at
    // 40 sqrt(10^0.3 (1 + 1/1600) - 1) = 39.93 GHz
    #[test]
    fn simulated_fall_inside_the_sweep_agrees() {
        let run = written_run("pole", 40e9, 106e9);
        let simulated = simulated(&run.0, &[]).unwrap();
        let hand = 40e9 * (10f64.powf(0.3) * (1.0 + 1.0 / 1600.0) - 1.0).sqrt();
        assert!(simulated.figures.bandwidth.crossed);
        assert!((simulated.figures.bandwidth.hz / hand - 1.0).abs() < 1e-3, "{:?}", simulated.figures.bandwidth);

        let prediction = predicted(Bandwidth { hz: 40e9, crossed: true });
        let rows = comparisons("d", "tt_27", Some(&prediction), &simulated);
        assert_eq!(rows[3].figure, Figure::Bandwidth);
        assert_eq!(rows[3].verdict(), Verdict::Agrees);
    }

    #[test]
    fn simulated_gain_that_never_falls_is_not_compared() {
        let run = written_run("flat", f64::INFINITY, 106e9);
        let simulated = simulated(&run.0, &[]).unwrap();
        assert_eq!(simulated.figures.bandwidth, Bandwidth { hz: HIGHEST_HZ, crossed: false });

        let prediction = predicted(Bandwidth { hz: 40e9, crossed: true });
        let rows = comparisons("d", "tt_27", Some(&prediction), &simulated);
        let bandwidth = &rows[3];
        assert_eq!(bandwidth.verdict(), Verdict::NotCompared);
        assert!(bandwidth.misses());
        let text = pending_rows(&rows).remove(0);
        assert!(text.contains("predicted 40.0 GHz, simulated none (no 3 dB fall by 100 GHz)"), "{text}");

        let judgement = judge(&rows, &keys(&[]), &[]);
        assert_eq!(judgement.unlisted, vec!["letloop:compare:d:bw_3db".to_string()]);
        let judgement = judge(&rows, &keys(&["letloop:compare:d:bw_3db"]), &[]);
        assert!(judgement.passes() && judgement.stale.is_empty());
    }

    #[test]
    fn predicted_gain_that_never_falls_is_not_compared() {
        let flat = crate::analysis::prediction::bandwidth(|_| Ok(14.0)).unwrap();
        assert!(!flat.crossed);
        let run = written_run("pole-40", 40e9, 106e9);
        let rows = comparisons("d", "tt_27", Some(&predicted(flat)), &simulated(&run.0, &[]).unwrap());
        let bandwidth = &rows[3];
        assert_eq!(bandwidth.verdict(), Verdict::NotCompared);
        assert_eq!(bandwidth.difference(), "-");
        assert_eq!(bandwidth.predicted.cell(Figure::Bandwidth), "> 100");
        let text = pending_rows(&rows).remove(0);
        assert!(text.contains("predicted none (no 3 dB fall by 100 GHz), simulated 39.9 GHz"), "{text}");
        assert!(!judge(&rows, &keys(&[]), &[]).passes());
    }

    #[test]
    fn not_compared_is_the_worst_in_both_orders() {
        let gain = row("d", Figure::S21, 30.0, 15.0);
        let open = Comparison { predicted: Reading::NoFall(100.0), ..row("d", Figure::Bandwidth, 0.0, 40.0) };
        for rows in [vec![gain.clone(), open.clone()], vec![open.clone(), gain.clone()]] {
            assert_eq!(judge(&rows, &keys(&[]), &[]).worst().unwrap().figure, Figure::Bandwidth);
        }
    }

    #[test]
    fn sweep_short_of_the_span_or_damaged_fails_with_the_file_name() {
        let bench_span = written_run("bench-span", 40e9, 31.6e9);
        let error = format!("{:#}", simulated(&bench_span.0, &[]).unwrap_err());
        let path = bench_span.0.join(SPARAM).display().to_string();
        assert!(error.contains(&path) && error.contains("must reach 100 GHz"), "{error}");

        let cut = written_run("cut", 40e9, 106e9);
        let text = fs::read_to_string(cut.0.join(SPARAM)).unwrap();
        fs::write(cut.0.join(SPARAM), &text[..text.len() / 2]).unwrap();
        let error = format!("{:#}", simulated(&cut.0, &[]).unwrap_err());
        assert!(error.contains(&cut.0.join(SPARAM).display().to_string()), "{error}");

        let garbled = written_run("garbled", 40e9, 106e9);
        let text = fs::read_to_string(garbled.0.join(SPARAM)).unwrap().replacen("e10 ", "l10 ", 1);
        fs::write(garbled.0.join(SPARAM), text).unwrap();
        let error = format!("{:#}", simulated(&garbled.0, &[]).unwrap_err());
        assert!(error.contains(&garbled.0.join(SPARAM).display().to_string()), "{error}");
    }

    // ---------------------------------------------------------------------------
    // Noise deck
    // ---------------------------------------------------------------------------

    fn corner() -> Corner {
        Corner {
            name: "tt_27".into(),
            hbt: "typ".into(),
            res: "typ".into(),
            cap: "typ".into(),
            temp_c: 27.0,
            vdd: 3.3,
        }
    }

    #[test]
    fn noise_deck_is_the_bench_with_the_cell_in_place() {
        let bench = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tb/noise.sp")).unwrap();
        let deck = noise_deck(&corner(), Path::new("models"), "darlington_active", &bench).unwrap();
        let (_, bench_body) = bench.split_once('\n').unwrap();
        let (head, body) = deck.split_once(".include netlist.spice\n").unwrap();
        assert!(head.contains(".temp 27") && head.contains(".param vdd=3.3") && head.contains("cornerHBT.lib hbt_typ"));
        assert_eq!(body, bench_body.replace("vss darlington\n", "vss darlington_active\n"));
    }

    #[test]
    fn noise_bench_without_one_cell_fails() {
        let none = "* title\nrload_ext p2 0 50\n";
        let twice = "* title\nxdut in out vcc vss darlington\nxdut in out vcc vss darlington\n";
        let other = "* title\nxdut in out vcc vss notdarlington\n";
        for bench in [none, twice, other, "* only a title"] {
            assert!(noise_deck(&corner(), Path::new("models"), "cell", bench).is_err(), "{bench}");
        }
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/measure").join(name)
    }

    #[test]
    fn missing_or_damaged_simulation_fails() {
        for name in ["none", "empty", "garbled", "truncated", "nan", "missing_column"] {
            let error = format!("{:#}", simulated(&case(name), &[]).unwrap_err());
            assert!(error.contains(SPARAM) || error.contains(OP), "{name}: {error}");
        }
    }

    // ---------------------------------------------------------------------------
    // Corners and netlists
    // ---------------------------------------------------------------------------

    fn at(figure: Figure, predicted: f64, simulated: f64, corner: &str, netlist: Netlist) -> Comparison {
        Comparison { corner: corner.into(), netlist: Some(netlist), ..row("darlington", figure, predicted, simulated) }
    }

    // 2.5 dB at the hot corner against 1.5 dB at the cold one
    #[test]
    fn worst_corner_in_both_orders() {
        let hot = at(Figure::S21, 17.5, 15.0, "hot", Netlist::Extracted);
        let cold = at(Figure::S21, 16.5, 15.0, "cold", Netlist::Extracted);
        let fine = at(Figure::S21, 15.2, 15.0, "fine", Netlist::Extracted);
        for rows in [vec![hot.clone(), cold.clone(), fine.clone()], vec![fine.clone(), cold.clone(), hot.clone()]] {
            let judgement = judge(&rows, &keys(&[]), &[]);
            assert_eq!(judgement.misses.len(), 1);
            let miss = &judgement.misses[0];
            assert_eq!((miss.worst.corner.as_str(), miss.corners, miss.compared), ("hot", 2, 3));
        }

        let unpredicted = Comparison { predicted: Reading::Missing, ..at(Figure::S21, 0.0, 15.0, "cold", Netlist::Extracted) };
        for rows in [vec![hot.clone(), unpredicted.clone()], vec![unpredicted.clone(), hot.clone()]] {
            let judgement = judge(&rows, &keys(&[]), &[]);
            assert_eq!(judgement.misses[0].worst.corner, "cold");
            assert_eq!(judgement.misses[0].corners, 2);
        }
    }

    #[test]
    fn pending_key_and_row_name_the_netlist() {
        let rows = vec![
            at(Figure::Bandwidth, 40.0, 26.0, "tt_27", Netlist::Schematic),
            at(Figure::Bandwidth, 40.0, 21.0, "hot", Netlist::Extracted),
            at(Figure::Bandwidth, 40.0, 38.0, "cold", Netlist::Extracted),
            at(Figure::Bandwidth, 40.0, 30.0, "tt_27", Netlist::Extracted),
        ];
        let judgement = judge(&rows, &keys(&[]), &[]);
        let listed: Vec<String> = judgement.misses.iter().map(Miss::key).collect();
        assert_eq!(listed, ["letloop:compare:darlington:bw_3db:schematic", "letloop:compare:darlington:bw_3db:extracted"]);

        let texts: Vec<String> = judgement.misses.iter().map(Miss::pending_row).collect();
        assert!(texts[0].ends_with("predicted 40.0 GHz, simulated 26.0 GHz (tt_27, schematic netlist)"), "{}", texts[0]);
        assert!(
            texts[1].ends_with("predicted 40.0 GHz, simulated 21.0 GHz (worst at hot, 2 of 3 corners miss, extracted netlist)"),
            "{}",
            texts[1]
        );

        let current = Comparison { instance: Some("XQ2_3".into()), ..at(Figure::IcQ2, 5.0, 4.0, "hot", Netlist::Schematic) };
        let text = pending_rows(&[current]).remove(0);
        assert!(text.starts_with("letloop:compare:darlington:op_ic_q2:schematic "), "{text}");
        assert!(text.ends_with("predicted 5.00 mA, simulated 4.00 mA (hot, XQ2_3, schematic netlist)"), "{text}");
    }

    // Without --corners only the schematic runs, at tt_27 alone
    #[test]
    fn rows_of_a_netlist_not_run_at_every_corner_are_not_stale() {
        let rows = vec![at(Figure::S21, 15.2, 15.0, "tt_27", Netlist::Schematic)];
        let listed = keys(&["letloop:compare:darlington:s21_1g:schematic", "letloop:compare:darlington:bw_3db:extracted"]);

        let judgement = judge(&rows, &listed, &[]);
        assert!(judgement.passes() && judgement.stale.is_empty());
        assert_eq!(judgement.unjudged.len(), 2);

        let complete = [("darlington".to_string(), Netlist::Schematic), ("darlington".to_string(), Netlist::Extracted)];
        let judgement = judge(&rows, &listed, &complete);
        assert_eq!(judgement.stale.len(), 2);
        assert!(!judgement.passes());

        let judgement = judge(&rows, &keys(&["letloop:compare:darlington:s21_1g"]), &[]);
        assert_eq!(judgement.stale, ["letloop:compare:darlington:s21_1g"]);
    }

    #[test]
    fn operating_point_just_past_its_allowance_misses() {
        let current = |predicted: f64| row("d", Figure::IcQ2, predicted, 5.0).verdict();
        assert_eq!(current(5.495), Verdict::Agrees);
        assert_eq!(current(4.505), Verdict::Agrees);
        assert_eq!(current(5.505), Verdict::Misses);
        assert_eq!(current(4.495), Verdict::Misses);

        for figure in [Figure::Out, Figure::VceQ1, Figure::VceQ2] {
            let voltage = |predicted: f64| row("d", figure, predicted, 0.80).verdict();
            assert_eq!(voltage(0.849), Verdict::Agrees);
            assert_eq!(voltage(0.751), Verdict::Agrees);
            assert_eq!(voltage(0.851), Verdict::Misses);
            assert_eq!(voltage(0.749), Verdict::Misses);
        }
        assert_eq!(row("d", Figure::VceQ1, 0.851, 0.80).difference(), "+51 mV");

        // the allowance follows the simulated current
        assert_eq!(row("d", Figure::IcQ1, 4.0, 3.62).verdict(), Verdict::Misses);
        assert_eq!(row("d", Figure::IcQ1, 3.62, 4.0).verdict(), Verdict::Agrees);
    }

    #[test]
    fn noise_is_compared_at_the_two_hot_wcs_corners() {
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/darlington.limits.toml");
        let corners = crate::analysis::corner::load(&limits).unwrap();
        let names: Vec<&str> = corners.iter().filter(|c| noise_corner(c)).map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["hbt_wcs_res_wcs_125", "hbt_wcs_res_bcs_125"]);
    }

    #[test]
    fn pool_keeps_the_order_of_its_items() {
        let items: Vec<u64> = (0..11).collect();
        for jobs in [1, 3, 20] {
            assert_eq!(pool(&items, jobs, |n| n * n), items.iter().map(|n| n * n).collect::<Vec<_>>());
        }
    }

    // ---------------------------------------------------------------------------
    // Extractor
    // ---------------------------------------------------------------------------

    #[test]
    fn extractor_file_must_name_one_extractor() {
        let dir = scratch("compare-extractor");
        let error = format!("{:#}", extractor(&dir.0).unwrap_err());
        assert!(error.contains(EXTRACTOR_FILE), "{error}");

        for text in ["", " \n\n", "netgen 1.5\n", "klayout-pex 0.11.1, checked against Magic\n"] {
            fs::write(dir.0.join(EXTRACTOR_FILE), text).unwrap();
            let error = format!("{:#}", extractor(&dir.0).expect_err(text));
            assert!(error.contains(EXTRACTOR_FILE), "{error}");
        }

        fs::write(dir.0.join(EXTRACTOR_FILE), "klayout-pex 0.11.1 (2.5D, RC, TICER 0.1ps)\n").unwrap();
        assert_eq!(extractor(&dir.0).unwrap(), (Extractor::KlayoutPex, "klayout-pex 0.11.1 (2.5D, RC, TICER 0.1ps)".into()));
        fs::write(dir.0.join(EXTRACTOR_FILE), "signoff 1.0 extract (Magic 8.3)\n").unwrap();
        assert_eq!(extractor(&dir.0).unwrap().0, Extractor::Magic);
    }

    // ---------------------------------------------------------------------------
    // HBT instances
    // ---------------------------------------------------------------------------

    fn product() -> Design {
        crate::design::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("design/darlington.toml")).unwrap()
    }

    const EXTRACTED: &str = "\
* darlington, extracted by klayout-pex
.subckt darlington IN OUT VCC VSS
XRE1 e1__1 VSS__9 VSS rppd w=5e-06 l=4.54e-06 postsim=1
XQ1 c1__4 b1__3 e1__2 VSS npn13G2 Nx=10
XQ2 OUT__6 e1__3 e2__9 VSS npn13G2 Nx=10
XQ3 OUT__7 e1__4 e2__10 VSS npn13G2
+ Nx=10
XQ4 OUT__8 e1__5 e2__11 VSS npn13G2 Nx=10
XQSH OUT__9 kn__4 VSS__22 VSS npn13G2 Nx=10
Rw1 e1 e1__2 2.5
.ends darlington
";

    #[test]
    fn extracted_instances_are_found_by_their_nets() {
        let hbts = find_hbts(EXTRACTED, "case", &product()).unwrap();
        let names: Vec<(&str, &str)> = hbts.iter().map(|h| (h.device.as_str(), h.instance.as_str())).collect();
        assert_eq!(names, [("Q1", "XQ1"), ("Q2", "XQ2"), ("Q2", "XQ3"), ("Q2", "XQ4")]);
        assert_eq!(hbts[0].current, "@q.xdut.xq1.qnpn13g2[ic]");
        assert_eq!((hbts[0].collector.as_str(), hbts[0].emitter.as_str()), ("v(xdut.c1__4)", "v(xdut.e1__2)"));
        assert_eq!((hbts[3].collector.as_str(), hbts[3].emitter.as_str()), ("v(xdut.out__8)", "v(xdut.e2__11)"));
    }

    #[test]
    fn schematic_instances_on_a_port_read_the_deck_net() {
        let schematic = crate::views::netlist::write(&product(), "design/darlington.toml");
        let hbts = find_hbts(&schematic, "schematic", &product()).unwrap();
        let q2: Vec<&Hbt> = hbts.iter().filter(|h| h.device == "Q2").collect();
        assert_eq!(q2.len(), 3);
        assert_eq!((q2[0].instance.as_str(), q2[0].collector.as_str(), q2[0].emitter.as_str()), ("XQ2_1", "v(out)", "v(xdut.e2)"));
        let vectors = op_vectors(&hbts);
        assert_eq!(vectors.iter().filter(|v| *v == "v(out)").count(), 1);
        assert_eq!(vectors.len(), 2 + 3 + 4);
    }

    #[test]
    fn missing_doubled_or_miscounted_instances_fail() {
        let second = "XQ9 c1__7 b1__8 e1__9 VSS npn13G2 Nx=10\n.ends darlington";
        let fifth = "XQ5 OUT__10 e1__6 e2__12 VSS npn13G2 Nx=10\n.ends darlington";
        for (case, text, words) in [
            ("no Q1", EXTRACTED.replace("XQ1 c1__4 b1__3 e1__2 VSS npn13G2 Nx=10\n", ""), vec!["Q1", "no npn13G2"]),
            ("Q1 twice", EXTRACTED.replace(".ends darlington", second), vec!["Q1 found 2 times", "XQ1 XQ9"]),
            ("two Q2", EXTRACTED.replace("XQ4 OUT__8 e1__5 e2__11 VSS npn13G2 Nx=10\n", ""), vec!["Q2 found 2 times", "has 3"]),
            ("four Q2", EXTRACTED.replace(".ends darlington", fifth), vec!["Q2 found 4 times", "has 3"]),
            ("cut", EXTRACTED.replace(".ends darlington\n", ""), vec!["no whole .subckt darlington"]),
            ("other cell", EXTRACTED.replace(".subckt darlington", ".subckt other"), vec!["no whole .subckt darlington"]),
            ("ports", EXTRACTED.replace("IN OUT VCC VSS", "OUT IN VCC VSS"), vec!["ports OUT IN VCC VSS"]),
            ("garbled", EXTRACTED.replace("XRE1 e1__1 VSS__9 VSS rppd", "XRE1 rppd"), vec!["XRE1 rppd"]),
        ] {
            let error = format!("{:#}", find_hbts(&text, "case.spice", &product()).err().unwrap_or_else(|| panic!("{case} was read")));
            assert!(error.starts_with("case.spice: "), "{case}: {error}");
            for word in words {
                assert!(error.contains(word), "{case}: {error}");
            }
        }
    }

    // ---------------------------------------------------------------------------
    // Operating point data
    // ---------------------------------------------------------------------------

    fn written_op(name: &str, text: &str) -> Scratch {
        let run = scratch(&format!("compare-op-{name}"));
        fs::write(run.0.join(OP), text).unwrap();
        run
    }

    const OP_HEADER: &str = " xdut.bias v(out) i(vcc_ext) @q.xdut.xq1.qnpn13g2[ic] v(xdut.c1__4) v(xdut.e1__2)";

    #[test]
    fn operating_point_reads_current_and_vce() {
        let hbts = find_hbts(EXTRACTED, "case", &product()).unwrap();
        let run = written_op("whole", &format!("{OP_HEADER}\n 1.7 0.85 -0.017 3.45e-3 1.50 0.89\n"));
        let (v_out, icc, devices) = operating_point(&run.0, &hbts[..1]).unwrap();
        assert_eq!((v_out, icc), (0.85, 0.017));
        assert_eq!(devices[0].ic, 3.45e-3);
        assert!((devices[0].vce - 0.61).abs() < 1e-12);
    }

    #[test]
    fn damaged_operating_point_fails_with_the_file_name() {
        let hbts = find_hbts(EXTRACTED, "case", &product()).unwrap();
        for (case, text) in [
            ("missing", None),
            ("empty", Some(String::new())),
            ("garbled", Some(format!("{OP_HEADER}\n 1.7 0.85 -0.017 3.45e-3 1.5O 0.89\n"))),
            ("cut", Some(format!("{OP_HEADER}\n 1.7 0.85 -0.017 3.45e-3 1.50\n"))),
            ("unterminated", Some(format!("{OP_HEADER}\n 1.7 0.85 -0.017 3.45e-3 1.50 0.89"))),
            ("two rows", Some(format!("{OP_HEADER}\n 1.7 0.85 -0.017 3.45e-3 1.50 0.89\n 1.7 0.85 -0.017 3.45e-3 1.50 0.89\n"))),
            ("no current", Some(format!("{}\n 1.7 0.85 -0.017 1.50 0.89\n", OP_HEADER.replace(" @q.xdut.xq1.qnpn13g2[ic]", "")))),
        ] {
            let run = scratch(&format!("compare-op-{}", case.replace(' ', "-")));
            if let Some(text) = text {
                fs::write(run.0.join(OP), text).unwrap();
            }
            let error = format!("{:#}", operating_point(&run.0, &hbts[..1]).err().unwrap_or_else(|| panic!("{case} was read")));
            assert!(error.contains(&run.0.join(OP).display().to_string()), "{case}: {error}");
        }
    }

    // ngspice on the product's schematic at tt_27: every vector of the
    // operating point must exist, and Q2's three devices share OUT's current
    #[test]
    fn schematic_operating_point_in_ngspice() {
        let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit, the deck reads its models"));
        let design = product();
        let schematic = crate::views::netlist::write(&design, "design/darlington.toml");
        let hbts = find_hbts(&schematic, "schematic", &design).unwrap();
        let run = scratch("compare-kit-op");
        let deck = sp_deck(&corner(), &models_dir(&root).unwrap(), &design.name, &op_vectors(&hbts)).unwrap();
        run_deck(&run.0, "sp", &deck, &schematic, &root).unwrap();

        let simulated = simulated(&run.0, &hbts).unwrap();
        assert_eq!(simulated.devices.len(), 4);
        let q2: Vec<&DeviceReading> = simulated.devices.iter().filter(|d| d.device == "Q2").collect();
        assert!(q2.iter().all(|d| (d.ic / q2[0].ic - 1.0).abs() < 1e-6 && d.ic > 1e-3), "{q2:?}");
        assert!(simulated.devices.iter().all(|d| d.vce > 0.3 && d.vce < 3.3), "{:?}", simulated.devices);
        assert!((simulated.v_out - q2[0].vce).abs() < 0.1);
    }

    // ---------------------------------------------------------------------------
    // Loop gain
    // ---------------------------------------------------------------------------

    // magnitudes, |1 - T| and crossings within 20 percent of the simulated
    // figure, phases and margins within 10 degrees
    #[test]
    fn loop_figures_just_past_their_limits_miss() {
        assert!(!row("d", Figure::LoopMag(2), 0.75, 0.625).misses());
        assert!(row("d", Figure::LoopMag(2), 0.7501, 0.625).misses());
        assert!(row("d", Figure::LoopMag(0), 0.4999, 0.625).misses());
        assert!(!row("d", Figure::OneMinusT, 0.4, 0.5).misses());
        assert!(row("d", Figure::OneMinusT, 0.3999, 0.5).misses());
        assert!(!row("d", Figure::Unity(Termination::InOpen), 12.0, 10.0).misses());
        assert!(row("d", Figure::Unity(Termination::InOpen), 12.01, 10.0).misses());
        assert!(row("d", Figure::Unity(Termination::OutOpen), 7.99, 10.0).misses());
        assert!(!row("d", Figure::LoopPhase(3), -50.0, -40.0).misses());
        assert!(row("d", Figure::LoopPhase(3), -50.01, -40.0).misses());
        assert!(row("d", Figure::LoopPhase(1), -29.99, -40.0).misses());
        assert!(!row("d", Figure::Margin(Termination::OutOpen), 45.0, 55.0).misses());
        assert!(row("d", Figure::Margin(Termination::OutOpen), 44.99, 55.0).misses());
        assert!(row("d", Figure::Margin(Termination::InOpen), 65.01, 55.0).misses());
    }

    // phases are compared the short way round the circle
    #[test]
    fn loop_phase_compares_across_the_half_turn() {
        assert!(!row("d", Figure::LoopPhase(3), 175.5, -175.0).misses());
        assert!(row("d", Figure::LoopPhase(3), -174.5, 175.0).misses());
        assert_eq!(row("d", Figure::LoopPhase(3), -174.0, 175.0).difference(), "+11.0 deg");
        assert_eq!(row("d", Figure::LoopPhase(3), 175.0, -174.0).difference(), "-11.0 deg");
    }

    // 15 degrees is 1.5 allowances, 25 degrees 2.5
    #[test]
    fn worst_loop_corner_in_both_orders() {
        let margin = Figure::Margin(Termination::OutOpen);
        let cold = at(margin, 60.0, 75.0, "tt_m40", Netlist::Extracted);
        let hot = at(margin, 60.0, 85.0, "tt_125", Netlist::Extracted);
        for rows in [vec![cold.clone(), hot.clone()], vec![hot.clone(), cold.clone()]] {
            let judgement = judge(&rows, &keys(&[]), &[]);
            assert_eq!(judgement.misses.len(), 1);
            let miss = &judgement.misses[0];
            assert_eq!((miss.worst.corner.as_str(), miss.corners), ("tt_125", 2));
            let text = miss.pending_row();
            assert!(text.starts_with("letloop:compare:darlington:out_open_margin:extracted "), "{text}");
            assert!(text.contains("predicted 60.0 deg, simulated 85.0 deg (worst at tt_125, 2 of 2 corners miss"), "{text}");
        }
    }

    fn loop_figures(unity: Unity) -> LoopFigures {
        LoopFigures {
            magnitude: [0.7, 0.74, 0.72, 0.62],
            phase_deg: [11.0, -3.0, -13.0, -42.0],
            min_one_minus_t: 0.9,
            min_hz: 56e9,
            unity,
        }
    }

    // a loop with no unity crossing is not compared, and its pending row
    // says why
    #[test]
    fn absent_crossing_is_not_compared() {
        let crossing = Unity::At { hz: 6.0e9, margin_deg: 65.0 };
        let simulated = Simulated {
            figures: predicted(Bandwidth { hz: 12e9, crossed: true }),
            v_out: 0.85,
            icc: 0.02,
            devices: Vec::new(),
            nf_db: None,
            loops: Some(vec![loop_figures(Unity::StaysBelow), loop_figures(Unity::StaysBelow), loop_figures(crossing)]),
        };
        let prediction = CornerPrediction {
            figures: simulated.figures,
            nf_db: 5.0,
            v_out: 0.85,
            devices: Vec::new(),
            loops: vec![loop_figures(Unity::StaysBelow), loop_figures(crossing), loop_figures(crossing)],
        };
        let rows = darlington_rows("darlington", "tt_27", Netlist::Schematic, Some(&prediction), &simulated);
        let loop_rows: Vec<&Comparison> = rows.iter().filter(|r| Figure::LOOP.contains(&r.figure)).collect();
        assert_eq!(loop_rows.len(), 13);
        let missed: Vec<&str> = loop_rows.iter().filter(|r| r.misses()).map(|r| r.figure.key()).collect();
        assert_eq!(missed, ["in_open_unity", "in_open_margin"]);
        let unity = loop_rows.iter().find(|r| r.figure == Figure::Unity(Termination::InOpen)).unwrap();
        assert_eq!(unity.verdict(), Verdict::NotCompared);
        let text = pending_rows(&rows).remove(0);
        assert!(text.contains("predicted 6.00 GHz, simulated none (absent: |T| stays below 1"), "{text}");

        // no loop rows where the bench did not run
        let without = Simulated { loops: None, ..simulated };
        let rows = darlington_rows("darlington", "tt_27", Netlist::Schematic, Some(&prediction), &without);
        assert!(!rows.iter().any(|r| Figure::LOOP.contains(&r.figure)));
    }

    #[test]
    fn loopgain_deck_places_three_copies() {
        let bench = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tb/loopgain.sp")).unwrap();
        let deck = loopgain_deck(&corner(), Path::new("models"), "cell", &bench).unwrap();
        for instance in ["xboth", "xinopen", "xoutopen"] {
            assert!(deck.lines().any(|l| l.starts_with(instance) && l.ends_with(" cell")), "{instance}");
        }
        assert!(loopgain_deck(&corner(), Path::new("models"), "cell", "* title\nxdut in out vcc vss darlington\n").is_err());
    }
}
