// ---------------------------------------------------------------------------
// wiring.rs : wiring table and its check against the extraction
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::analysis::wiring::Wiring;
use crate::design::{Design, Device, Kind, PIN};
use crate::spice::data::Table;
use crate::views::stack::Stack;

/// Relative agreement the check asks of every compared figure.
pub const LIMIT: f64 = 0.20;
/// Smallest capacitance and resistance that are compared.
pub const LEAST_FARADS: f64 = 5e-15;
pub const LEAST_OHMS: f64 = 0.5;

pub const PENDING_PREFIX: &str = "letloop:wiring:";
/// Budget rows share the comparison's prefix, which must pass them over.
pub const BUDGET_PREFIX: &str = "letloop:wiring:budget:";

// ---------------------------------------------------------------------------
// Table
// ---------------------------------------------------------------------------

pub fn table(wiring: &Wiring, stack: &Stack) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "Wiring of the drawn block, layer stack {}", stack.path.display());
    let _ = writeln!(text);
    let _ = writeln!(text, "{:<8} {:>10} {:>10} {:>10}  largest coupling", "net", "total fF", "substr fF", "coupled fF");
    for (net, capacitance) in &wiring.nets {
        let largest = capacitance
            .coupled
            .iter()
            .max_by(|a, b| a.1.total_cmp(b.1))
            .map_or(String::from("-"), |(other, farads)| format!("{other} {:.1} fF", farads * 1e15));
        let _ = writeln!(
            text,
            "{:<8} {:>10.1} {:>10.1} {:>10.1}  {largest}",
            net,
            capacitance.total() * 1e15,
            capacitance.substrate * 1e15,
            capacitance.coupled.values().sum::<f64>() * 1e15
        );
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "{:<16} {:>10}", "branch", "ohm");
    for branch in &wiring.branches {
        let _ = writeln!(text, "{:<16} {:>10.3}", branch.name(), branch.ohms);
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "{:<16} {:>10} {:>10}", "loop", "length um", "pH");
    for one in &wiring.loops {
        let _ = writeln!(text, "{:<16} {:>10.1} {:>10.1}", one.name, one.length * 1e6, one.henries * 1e12);
    }
    text
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Quantity {
    Capacitance,
    Resistance,
    Inductance,
}

impl Quantity {
    fn unit(self) -> (&'static str, f64) {
        match self {
            Quantity::Capacitance => ("fF", 1e15),
            Quantity::Resistance => ("ohm", 1.0),
            Quantity::Inductance => ("pH", 1e12),
        }
    }

    /// Smallest figure that is compared. The extraction gives no
    /// inductance, so only budgets hold one.
    fn least(self) -> f64 {
        match self {
            Quantity::Capacitance => LEAST_FARADS,
            Quantity::Resistance => LEAST_OHMS,
            Quantity::Inductance => 0.0,
        }
    }

    fn figure(self, value: Option<f64>) -> String {
        let (unit, scale) = self.unit();
        value.map_or("none".into(), |v| format!("{:.2} {unit}", v * scale))
    }
}

/// One figure of the table against the extraction. A side that cannot
/// state the figure leaves it not compared.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub quantity: Quantity,
    pub estimated: Option<f64>,
    pub extracted: Option<f64>,
}

impl Row {
    /// Both figures small enough that the check leaves them alone.
    pub fn below_threshold(&self) -> bool {
        let least = self.quantity.least();
        self.estimated.is_some_and(|v| v <= least) && self.extracted.is_some_and(|v| v <= least)
    }

    /// How far past the limit the estimate lies, as a multiple of it;
    /// none when a side is missing.
    pub fn excess(&self) -> Option<f64> {
        let (estimated, extracted) = (self.estimated?, self.extracted?);
        if extracted <= 0.0 {
            return None;
        }
        Some((estimated / extracted - 1.0).abs() / LIMIT)
    }

    pub fn misses(&self) -> bool {
        !self.below_threshold() && self.excess().is_none_or(|excess| excess > 1.0)
    }

    pub fn key(&self) -> String {
        format!("{PENDING_PREFIX}{}", self.name)
    }

    fn figure(&self, value: Option<f64>) -> String {
        self.quantity.figure(value)
    }

    pub fn pending_row(&self) -> String {
        format!(
            "{:<36} estimated {}, extracted {} (letloop wiring --check on the klayout-pex netlist)",
            self.key(),
            self.figure(self.estimated),
            self.figure(self.extracted)
        )
    }
}

/// The miss farthest past its limit; a figure not compared counts as the
/// farthest.
pub fn largest(rows: &[Row]) -> Option<&Row> {
    let excess = |row: &Row| row.excess().unwrap_or(f64::INFINITY);
    rows.iter().filter(|row| row.misses()).fold(None, |worst: Option<&Row>, row| match worst {
        Some(w) if excess(w) >= excess(row) => Some(w),
        _ => Some(row),
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Judgement<T = Row> {
    pub rows: Vec<T>,
    /// Misses without a pending row
    pub unlisted: Vec<String>,
    /// Pending rows under which nothing misses
    pub stale: Vec<String>,
}

impl<T> Judgement<T> {
    pub fn passes(&self) -> bool {
        self.unlisted.is_empty() && self.stale.is_empty()
    }

    /// Keys on which the figures and signoff/pending disagree
    pub fn disputed(&self) -> Vec<String> {
        self.unlisted.iter().chain(&self.stale).cloned().collect()
    }

    fn disagreements(&self) -> String {
        let mut text = String::new();
        for key in &self.unlisted {
            let _ = writeln!(text, "wiring: {key} misses and is not in signoff/pending");
        }
        for key in &self.stale {
            let _ = writeln!(text, "wiring: {key} is in signoff/pending but nothing misses under it");
        }
        text
    }
}

pub fn judge(rows: Vec<Row>, pending: &str) -> Judgement {
    let listed: BTreeSet<String> =
        super::pending_keys(pending, PENDING_PREFIX).into_iter().filter(|key| !key.starts_with(BUDGET_PREFIX)).collect();
    let missed: BTreeSet<String> = rows.iter().filter(|r| r.misses()).map(Row::key).collect();
    let (unlisted, stale) = super::reconcile(&missed, &listed);
    Judgement { rows, unlisted, stale }
}

// ---------------------------------------------------------------------------
// Budgets
// ---------------------------------------------------------------------------

/// One drawn figure against the budget that the description sets for it.
#[derive(Debug, Clone, PartialEq)]
pub struct Budget {
    pub name: String,
    pub quantity: Quantity,
    pub drawn: f64,
    pub budget: f64,
}

impl Budget {
    /// A drawn figure that is not a number misses.
    pub fn misses(&self) -> bool {
        !(self.drawn <= self.budget)
    }

    pub fn ratio(&self) -> f64 {
        self.drawn / self.budget
    }

    pub fn key(&self) -> String {
        format!("{BUDGET_PREFIX}{}", self.name)
    }

    pub fn pending_row(&self) -> String {
        format!(
            "{:<40} drawn {} against a budget of {} (letloop wiring)",
            self.key(),
            self.quantity.figure(Some(self.drawn)),
            self.quantity.figure(Some(self.budget))
        )
    }
}

/// Every budget of the description against the drawn wiring: each
/// branch's resistance, each loop's inductance and, where the loop has an
/// ohm budget, the sum of its branches (NAME:route).
pub fn budgets(design: &Design, wiring: &Wiring) -> Result<Vec<Budget>> {
    let ohms = |name: &str| {
        wiring.branches.iter().find(|b| b.name() == name).map(|b| b.ohms).ok_or_else(|| anyhow!("the drawn wiring has no branch {name}"))
    };
    let mut budgets = Vec::new();
    for spec in &design.branches {
        let name = spec.name();
        budgets.push(Budget { drawn: ohms(&name)?, name, quantity: Quantity::Resistance, budget: spec.budget_ohm });
    }
    for spec in &design.loops {
        let drawn = wiring.loops.iter().find(|l| l.name == spec.name).ok_or_else(|| anyhow!("the drawn wiring has no loop {}", spec.name))?;
        budgets.push(Budget { name: spec.name.clone(), quantity: Quantity::Inductance, drawn: drawn.henries, budget: spec.budget_ph * 1e-12 });
        if let Some(budget) = spec.budget_ohm {
            let route = spec.branches.iter().map(|name| ohms(name)).sum::<Result<f64>>()?;
            budgets.push(Budget { name: format!("{}:route", spec.name), quantity: Quantity::Resistance, drawn: route, budget });
        }
    }
    Ok(budgets)
}

/// The miss farthest over its budget, as the drawn figure over the budget.
pub fn largest_budget(budgets: &[Budget]) -> Option<&Budget> {
    budgets.iter().filter(|b| b.misses()).max_by(|a, b| a.ratio().total_cmp(&b.ratio()))
}

pub fn judge_budgets(budgets: Vec<Budget>, pending: &str) -> Judgement<Budget> {
    let listed = super::pending_keys(pending, BUDGET_PREFIX);
    let missed: BTreeSet<String> = budgets.iter().filter(|b| b.misses()).map(Budget::key).collect();
    let (unlisted, stale) = super::reconcile(&missed, &listed);
    Judgement { rows: budgets, unlisted, stale }
}

pub fn budget_table(judgement: &Judgement<Budget>) -> String {
    let mut text = String::new();
    let _ = writeln!(text);
    let _ = writeln!(text, "Budgets of the drawn wiring");
    let _ = writeln!(text, "{:<20} {:>12} {:>12}", "figure", "drawn", "budget");
    for row in &judgement.rows {
        let verdict = if row.misses() { "miss" } else { "met" };
        let (drawn, budget) = (row.quantity.figure(Some(row.drawn)), row.quantity.figure(Some(row.budget)));
        let _ = writeln!(text, "{:<20} {drawn:>12} {budget:>12}  {verdict}", row.name);
    }
    match largest_budget(&judgement.rows) {
        None => {
            let _ = writeln!(text, "Every budget is met.");
        }
        Some(worst) => {
            let _ = writeln!(text, "Misses, as signoff/pending must hold them:");
            for miss in judgement.rows.iter().filter(|b| b.misses()) {
                let _ = writeln!(text, "  {}", miss.pending_row());
            }
            let _ = writeln!(text, "Largest miss: {} at {:.2} times its budget.", worst.name, worst.ratio());
        }
    }
    text.push_str(&judgement.disagreements());
    text
}

// ---------------------------------------------------------------------------
// The extraction
// ---------------------------------------------------------------------------

/// Net of an extracted node: the name before klayout-pex's "__n" suffix.
fn net_of(node: &str) -> &str {
    node.split_once("__").map_or(node, |(net, _)| net)
}

struct Instance {
    nodes: Vec<String>,
    model: String,
    parameters: BTreeMap<String, f64>,
}

struct Extraction {
    instances: Vec<Instance>,
    /// (name, node, node, ohms)
    resistors: Vec<(String, String, String, f64)>,
}

fn read_extraction(path: &Path, cell: &str) -> Result<Extraction> {
    let text = fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))?;
    let mut inside = false;
    let mut ended = false;
    let mut instances = Vec::new();
    let mut resistors = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        let lower = line.to_ascii_lowercase();
        let garbled = || anyhow!("{}: line {}: '{line}' cannot be read", path.display(), index + 1);
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if lower.starts_with(".subckt") {
            inside = line.split_whitespace().nth(1) == Some(cell);
            continue;
        }
        if lower.starts_with(".ends") {
            ended |= inside;
            inside = false;
            continue;
        }
        if !inside {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        match lower.chars().next() {
            Some('r') => {
                let [name, a, b, value] = fields[..] else { return Err(garbled()) };
                resistors.push((name.into(), a.into(), b.into(), crate::spice::number(value).ok_or_else(garbled)?));
            }
            Some('c') => {}
            Some('x') => {
                let (nodes, model, pairs) = crate::spice::instance_fields(&fields).ok_or_else(garbled)?;
                let mut parameters = BTreeMap::new();
                for pair in pairs {
                    let (key, value) = pair.split_once('=').ok_or_else(garbled)?;
                    parameters.insert(key.to_ascii_lowercase(), crate::spice::number(value).ok_or_else(garbled)?);
                }
                instances.push(Instance {
                    nodes: nodes.iter().map(|s| s.to_string()).collect(),
                    model: model.into(),
                    parameters,
                });
            }
            _ => return Err(garbled()),
        }
    }
    if !ended {
        bail!("{}: no whole .subckt {cell}", path.display());
    }
    Ok(Extraction { instances, resistors })
}

/// Total capacitance on each net of klayout-pex's capacitor table, keyed
/// by the net names of its netlist.
pub fn read_capacitances(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))?;
    let mut lines = text.lines();
    let header = lines.next().ok_or_else(|| anyhow!("{}: empty", path.display()))?;
    if !header.starts_with("Device;Net1;Net2;Capacitance") {
        bail!("{}: header '{header}' is not klayout-pex's", path.display());
    }
    let mut totals: BTreeMap<String, f64> = BTreeMap::new();
    let mut count = 0;
    for (index, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(';').collect();
        let garbled = || anyhow!("{}: line {}: '{line}' cannot be read", path.display(), index + 2);
        let [_, first, second, farads, _] = fields[..] else { return Err(garbled()) };
        if farads.is_empty() {
            continue;
        }
        let femtofarads: f64 = farads.parse().map_err(|_| garbled())?;
        for node in [first, second] {
            let net = node.split('.').next().unwrap_or("");
            if net.is_empty() {
                return Err(garbled());
            }
            if net == "VSUBS" {
                continue;
            }
            let net = net.strip_prefix('$').map_or(net.to_string(), |n| format!("net_{n}"));
            *totals.entry(net).or_default() += femtofarads * 1e-15;
        }
        count += 1;
    }
    if count == 0 {
        bail!("{}: no capacitors", path.display());
    }
    Ok(totals)
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * a.abs().max(b.abs())
}

/// Kit model name and parameters of a description's device.
fn signature(device: &Device) -> (&'static str, Vec<(&'static str, f64)>) {
    let metres = |nm: i64| nm as f64 * 1e-9;
    let parameters = match device.kind {
        Kind::Rppd { w, l, .. } | Kind::Rsil { w, l, .. } => vec![("w", metres(w)), ("l", metres(l))],
        Kind::Rhigh { w, l, bends } => vec![("w", metres(w)), ("l", metres(l)), ("b", bends as f64)],
        Kind::CapCmim { w, l, .. } => vec![("w", metres(w)), ("l", metres(l))],
        Kind::Npn13g2 { nx, .. } => vec![("nx", nx as f64)],
        Kind::NmosLv { w, l, .. } | Kind::PmosLv { w, l, .. } => vec![("w", metres(w)), ("l", metres(l))],
    };
    (device.kind.kit_name(), parameters)
}

fn is_resistor(kind: &Kind) -> bool {
    matches!(kind, Kind::Rppd { .. } | Kind::Rsil { .. } | Kind::Rhigh { .. })
}

/// Which description device each extracted instance is, and which net of
/// the description each unnamed extracted net is. An unnamed net is taken
/// from the first instance that only one device fits.
struct Matching {
    device_of: Vec<Option<String>>,
    nets: BTreeMap<String, String>,
}

fn match_devices(design: &Design, extraction: &Extraction) -> Matching {
    let named: BTreeSet<String> = extraction
        .instances
        .iter()
        .flat_map(|i| i.nodes.iter().map(|n| net_of(n).to_string()))
        .filter(|n| !n.starts_with("net_"))
        .collect();
    let mut nets: BTreeMap<String, String> = named.iter().map(|n| (n.clone(), n.clone())).collect();

    // orders of the description's nets that an instance may show
    let orders = |device: &Device| -> Vec<Vec<String>> {
        let mut orders = vec![device.nets.clone()];
        if is_resistor(&device.kind) {
            orders.push(device.nets.iter().rev().cloned().collect());
        }
        orders
    };
    let fits = |instance: &Instance, device: &Device, order: &[String], nets: &BTreeMap<String, String>| -> bool {
        let (model, parameters) = signature(device);
        instance.model.eq_ignore_ascii_case(model)
            && parameters.iter().all(|(key, value)| instance.parameters.get(*key).is_some_and(|v| same(*v, *value)))
            && instance.nodes.len() >= order.len()
            && order.iter().zip(&instance.nodes).all(|(net, node)| {
                let extracted = net_of(node);
                match nets.get(extracted) {
                    Some(known) => known == net,
                    None => !named.contains(net),
                }
            })
    };

    loop {
        let mut learned = false;
        for instance in &extraction.instances {
            let candidates: Vec<(&Device, Vec<String>)> = design
                .devices
                .iter()
                .flat_map(|d| orders(d).into_iter().map(move |o| (d, o)))
                .filter(|(d, o)| fits(instance, d, o, &nets))
                .collect();
            let [(_, order)] = &candidates[..] else { continue };
            for (net, node) in order.iter().zip(&instance.nodes) {
                let extracted = net_of(node).to_string();
                if !nets.contains_key(&extracted) {
                    nets.insert(extracted, net.clone());
                    learned = true;
                }
            }
        }
        if !learned {
            break;
        }
    }

    let device_of = extraction
        .instances
        .iter()
        .map(|instance| {
            let names: BTreeSet<&str> = design
                .devices
                .iter()
                .filter(|d| orders(d).iter().any(|o| fits(instance, d, o, &nets)))
                .map(|d| d.name.as_str())
                .collect();
            match names.into_iter().collect::<Vec<_>>()[..] {
                [one] => Some(one.to_string()),
                _ => None,
            }
        })
        .collect();
    Matching { device_of, nets }
}

/// Extracted nodes of one end of a branch: the port's own node for a pin,
/// or the nodes of the device's instances on the branch's net.
fn extracted_ends(design: &Design, extraction: &Extraction, matching: &Matching, net: &str, owner: &str) -> Result<Vec<String>> {
    if owner == PIN {
        return Ok(vec![net.to_string()]);
    }
    let device = design.device(owner).ok_or_else(|| anyhow!("no device {owner}"))?;
    let copies = device.kind.copies() as usize;
    let mut nodes = Vec::new();
    let mut found = 0;
    for (instance, matched) in extraction.instances.iter().zip(&matching.device_of) {
        if matched.as_deref() != Some(owner) {
            continue;
        }
        found += 1;
        for node in instance.nodes.iter().take(device.nets.len()) {
            if matching.nets.get(net_of(node)).map(String::as_str) == Some(net) {
                nodes.push(node.clone());
            }
        }
    }
    if found != copies {
        bail!("{owner} has {copies} copies in the description and {found} instances in the extraction");
    }
    if nodes.is_empty() {
        bail!("no terminal of {owner} lies on net {net} in the extraction");
    }
    Ok(nodes)
}

/// Deck that measures each branch's DC resistance: the net's extracted
/// resistors copied once for each branch, both ends tied by 0 V sources,
/// 1 A driven through.
fn resistance_deck(branches: &[(String, Vec<String>, Vec<String>)], extraction: &Extraction, matching: &Matching) -> String {
    let mut deck = String::from("* branch resistance on the extracted wiring\n.option rshunt=1e12\n");
    for (index, (net, from, to)) in branches.iter().enumerate() {
        let node = |name: &str| format!("b{index}_{name}");
        let _ = writeln!(deck, "* {net}");
        for (name, a, b, ohms) in &extraction.resistors {
            if matching.nets.get(net_of(a)) == Some(net) && matching.nets.get(net_of(b)) == Some(net) {
                let _ = writeln!(deck, "{name}_b{index} {} {} {ohms:e}", node(a), node(b));
            }
        }
        for (side, nodes) in [("from", from), ("to", to)] {
            for (count, end) in nodes.iter().enumerate() {
                let _ = writeln!(deck, "v{side}_{index}_{count} b{index}_{side} {} 0", node(end));
            }
        }
        let _ = writeln!(deck, "vground_{index} b{index}_to 0 0\nidrive_{index} 0 b{index}_from 1");
    }
    let vectors: Vec<String> = (0..branches.len()).map(|index| format!("v(b{index}_from)")).collect();
    let _ = write!(
        deck,
        ".control\nset wr_vecnames\nset wr_singlescale\nop\nwrdata branches.dat {}\n.endc\n.end\n",
        vectors.join(" ")
    );
    deck
}

/// Holds the wiring table against the klayout-pex extraction in `folder`
/// (its full netlist and its capacitor table) and prints every row.
pub fn check(design: &Design, wiring: &Wiring, folder: &Path, work: &Path, pending: &str) -> Result<Judgement> {
    let extractor_path = folder.join("extractor.txt");
    let extractor = fs::read_to_string(&extractor_path).with_context(|| format!("{}: cannot be read", extractor_path.display()))?;
    if !extractor.starts_with("klayout-pex") {
        bail!("{}: the netlist was made by '{}', and only klayout-pex gives wire resistance and a capacitor table", extractor_path.display(), extractor.trim());
    }
    let cell = &design.name;
    let extraction = read_extraction(&folder.join(format!("{cell}.full.spice")), cell)?;
    let table_path = folder.join("kpex").join(format!("{cell}__{cell}")).join(format!("{cell}_k25d_pex_netlist.csv"));
    let extracted_caps = read_capacitances(&table_path)?;
    let matching = match_devices(design, &extraction);

    let mut rows = Vec::new();

    // capacitance of every net either side knows
    let mut by_net: BTreeMap<String, f64> = BTreeMap::new();
    let mut unmatched = Vec::new();
    for (net, farads) in &extracted_caps {
        match matching.nets.get(net) {
            Some(name) => *by_net.entry(name.clone()).or_default() += farads,
            None => unmatched.push(net.clone()),
        }
    }
    let names: BTreeSet<&String> = wiring.nets.keys().chain(by_net.keys()).collect();
    for net in names {
        rows.push(Row {
            name: net.clone(),
            quantity: Quantity::Capacitance,
            estimated: wiring.capacitance(net),
            extracted: by_net.get(net).copied(),
        });
    }
    for net in &unmatched {
        println!("wiring: extracted net {net} ({:.1} fF) matches no net of the description", extracted_caps[net] * 1e15);
        rows.push(Row { name: net.clone(), quantity: Quantity::Capacitance, estimated: None, extracted: Some(extracted_caps[net]) });
    }

    // branch resistance by ngspice on the extracted resistors
    let mut measured = Vec::new();
    let mut reasons = BTreeMap::new();
    for branch in &wiring.branches {
        let ends = extracted_ends(design, &extraction, &matching, &branch.net, &branch.from)
            .and_then(|from| Ok((from, extracted_ends(design, &extraction, &matching, &branch.net, &branch.to)?)));
        match ends {
            Ok((from, to)) => measured.push((branch.name(), (branch.net.clone(), from, to))),
            Err(error) => {
                reasons.insert(branch.name(), format!("{error:#}"));
            }
        }
    }
    let decks: Vec<(String, Vec<String>, Vec<String>)> = measured.iter().map(|(_, b)| b.clone()).collect();
    let mut ohms: BTreeMap<String, f64> = BTreeMap::new();
    if !decks.is_empty() {
        fs::create_dir_all(work).with_context(|| format!("creating {}", work.display()))?;
        let data = work.join("branches.dat");
        if data.exists() {
            fs::remove_file(&data).with_context(|| format!("{}: cannot be removed", data.display()))?;
        }
        fs::write(work.join("branches.sp"), resistance_deck(&decks, &extraction, &matching))?;
        crate::spice::run(work, "branches.sp", "branches.log")?;
        let table = Table::read(&data)?;
        for (index, (name, _)) in measured.iter().enumerate() {
            ohms.insert(name.clone(), table.single(&format!("v(b{index}_from)"))?);
        }
    }
    for branch in &wiring.branches {
        let name = branch.name();
        if let Some(reason) = reasons.get(&name) {
            println!("wiring: branch {name} is not compared: {reason}");
        }
        rows.push(Row { name, quantity: Quantity::Resistance, estimated: Some(branch.ohms), extracted: ohms.get(&branch.name()).copied() });
    }

    // report
    println!();
    println!("Wiring against the klayout-pex extraction ({}), limit {:.0} %:", extractor.trim(), LIMIT * 100.0);
    for row in &rows {
        let verdict = if row.below_threshold() {
            "below threshold"
        } else if row.excess().is_none() {
            "not compared"
        } else if row.misses() {
            "misses"
        } else {
            "agrees"
        };
        let difference = match (row.estimated, row.extracted) {
            (Some(a), Some(b)) if b > 0.0 => format!("{:+.1} %", 100.0 * (a / b - 1.0)),
            _ => "-".into(),
        };
        println!("  {:<20} {:>14} {:>14} {:>9}  {verdict}", row.name, row.figure(row.estimated), row.figure(row.extracted), difference);
    }
    let judgement = judge(rows, pending);
    let misses: Vec<&Row> = judgement.rows.iter().filter(|r| r.misses()).collect();
    if misses.is_empty() {
        println!("No misses.");
    } else {
        println!("Misses, as signoff/pending must hold them:");
        for miss in &misses {
            println!("  {}", miss.pending_row());
        }
        if let Some(worst) = largest(&judgement.rows) {
            match worst.excess() {
                Some(excess) => println!("Largest: {} at {excess:.2} times the limit.", worst.name),
                None => println!("Largest: {}, which is not compared.", worst.name),
            }
        }
    }
    print!("{}", judgement.disagreements());
    Ok(judgement)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::scratch;

    fn capacitance(name: &str, estimated: f64, extracted: f64) -> Row {
        Row { name: name.into(), quantity: Quantity::Capacitance, estimated: Some(estimated * 1e-15), extracted: Some(extracted * 1e-15) }
    }

    #[test]
    fn limit_and_threshold() {
        assert!(!capacitance("a", 119.9, 100.0).misses());
        assert!(capacitance("a", 120.1, 100.0).misses());
        assert!(!capacitance("a", 80.1, 100.0).misses());
        assert!(capacitance("a", 79.9, 100.0).misses());
        // both below 5 fF: left alone; one above: compared
        assert!(!capacitance("a", 1.0, 4.9).misses());
        assert!(capacitance("a", 1.0, 5.1).misses());
        let ohms = |estimated: f64, extracted: f64| Row { name: "b".into(), quantity: Quantity::Resistance, estimated: Some(estimated), extracted: Some(extracted) };
        assert!(!ohms(0.2, 0.45).misses());
        assert!(ohms(0.2, 0.55).misses());
        assert!(ohms(1.21, 1.0).misses());
    }

    #[test]
    fn side_that_cannot_state_a_figure_misses() {
        let row = Row { name: "a".into(), quantity: Quantity::Capacitance, estimated: None, extracted: Some(1e-14) };
        assert!(row.misses() && row.excess().is_none());
        let row = Row { name: "a".into(), quantity: Quantity::Resistance, estimated: Some(1.0), extracted: None };
        assert!(row.misses());
    }

    #[test]
    fn largest_miss_in_both_orders() {
        let small = capacitance("small", 130.0, 100.0);
        let large = capacitance("large", 200.0, 100.0);
        let fine = capacitance("fine", 100.0, 100.0);
        for rows in [vec![small.clone(), large.clone(), fine.clone()], vec![fine, large, small]] {
            assert_eq!(largest(&rows).unwrap().name, "large");
        }
        let none = Row { name: "none".into(), quantity: Quantity::Capacitance, estimated: None, extracted: Some(1e-14) };
        for rows in [vec![capacitance("large", 200.0, 100.0), none.clone()], vec![none, capacitance("large", 200.0, 100.0)]] {
            assert_eq!(largest(&rows).unwrap().name, "none");
        }
    }

    #[test]
    fn pending_must_match_the_misses() {
        let rows = vec![capacitance("a", 200.0, 100.0), capacitance("b", 100.0, 100.0)];
        assert!(judge(rows.clone(), "letloop:wiring:a   estimated ...\n").passes());
        let bare = judge(rows.clone(), "");
        assert_eq!(bare.unlisted, vec!["letloop:wiring:a".to_string()]);
        let stale = judge(rows, "letloop:wiring:a x\nletloop:wiring:b y\nletloop:compare:z w\n");
        assert_eq!(stale.stale, vec!["letloop:wiring:b".to_string()]);
    }

    #[test]
    fn comparison_passes_over_budget_rows() {
        let rows = vec![capacitance("a", 200.0, 100.0), capacitance("b", 100.0, 100.0)];
        assert!(judge(rows.clone(), "letloop:wiring:a x\nletloop:wiring:budget:b y\nletloop:wiring:budget:a z\n").passes());
        let bare = judge(rows, "letloop:wiring:budget:a z\n");
        assert_eq!((bare.unlisted, bare.stale), (vec!["letloop:wiring:a".to_string()], vec![]));
    }

    // ---------------------------------------------------------------------
    // Budgets
    // ---------------------------------------------------------------------

    /// The drawn wiring of design(): its two branches and its loop.
    fn drawn(first: f64, second: f64, picohenries: f64) -> Wiring {
        let branch = |net: &str, from: &str, to: &str, ohms: f64| crate::analysis::wiring::Branch {
            net: net.into(),
            from: from.into(),
            to: to.into(),
            ohms,
        };
        Wiring {
            nets: BTreeMap::new(),
            branches: vec![branch("a", "pin", "Rx", first), branch("mid", "Rx", "Ry", second)],
            loops: vec![crate::analysis::wiring::Loop { name: "through".into(), length: 1e-4, henries: picohenries * 1e-12 }],
        }
    }

    fn missed(wiring: &Wiring) -> Vec<String> {
        budgets(&design(), wiring).unwrap().into_iter().filter(Budget::misses).map(|b| b.name).collect()
    }

    // budgets of 1 and 2 ohm, 50 pH and 2.5 ohm for the route
    #[test]
    fn budgets_just_inside_and_just_past() {
        assert!(missed(&drawn(0.999, 1.49, 49.9)).is_empty());
        assert!(missed(&drawn(1.0, 1.5, 50.0)).is_empty());
        assert_eq!(missed(&drawn(1.001, 1.49, 49.9)), ["a:pin-Rx"]);
        assert_eq!(missed(&drawn(0.999, 2.001, 49.9)), ["mid:Rx-Ry", "through:route"]);
        assert_eq!(missed(&drawn(0.999, 1.49, 50.1)), ["through"]);
        assert_eq!(missed(&drawn(0.9, 1.61, 49.9)), ["through:route"]);
        assert_eq!(missed(&drawn(0.9, 1.59, 49.9)), Vec::<String>::new());
    }

    #[test]
    fn budget_of_a_figure_the_drawing_lacks_fails() {
        let mut wiring = drawn(0.5, 0.5, 10.0);
        wiring.branches.pop();
        let error = budgets(&design(), &wiring).unwrap_err().to_string();
        assert!(error.contains("mid:Rx-Ry"), "{error}");
        let mut wiring = drawn(0.5, 0.5, 10.0);
        wiring.loops.clear();
        let error = budgets(&design(), &wiring).unwrap_err().to_string();
        assert!(error.contains("loop through"), "{error}");
    }

    // the pick goes by the ratio: 0.3 over 0.1 ohm beats 3 over 2 ohm
    #[test]
    fn largest_budget_miss_in_both_orders() {
        let ohms = |name: &str, drawn: f64, budget: f64| Budget { name: name.into(), quantity: Quantity::Resistance, drawn, budget };
        let wide = ohms("wide", 3.0, 2.0);
        let steep = ohms("steep", 0.3, 0.1);
        let met = ohms("met", 0.1, 5.0);
        for rows in [vec![wide.clone(), steep.clone(), met.clone()], vec![met, steep, wide]] {
            assert_eq!(largest_budget(&rows).unwrap().name, "steep");
        }
        assert!(largest_budget(&[ohms("met", 1.0, 1.0)]).is_none());
    }

    #[test]
    fn budget_misses_must_be_pending() {
        let rows = budgets(&design(), &drawn(1.5, 1.0, 60.0)).unwrap();
        let listed = "letloop:wiring:budget:a:pin-Rx   drawn ...\nletloop:wiring:budget:through   drawn ...\n";
        let judgement = judge_budgets(rows.clone(), listed);
        assert!(judgement.passes());
        assert!(budget_table(&judgement).contains("Largest miss: a:pin-Rx at 1.50 times its budget."));

        let unlisted = judge_budgets(rows.clone(), "letloop:wiring:budget:through x\nletloop:wiring:a:pin-Rx y\n");
        assert_eq!(unlisted.disputed(), ["letloop:wiring:budget:a:pin-Rx"]);
        let stale = judge_budgets(rows, &format!("{listed}letloop:wiring:budget:through:route z\n"));
        assert_eq!(stale.stale, ["letloop:wiring:budget:through:route"]);
        assert!(budget_table(&stale).contains("letloop:wiring:budget:through:route is in signoff/pending"));
    }

    #[test]
    fn budget_rows_for_signoff_pending() {
        let rows = budgets(&design(), &drawn(1.5, 1.0, 60.0)).unwrap();
        assert_eq!(
            rows[0].pending_row(),
            "letloop:wiring:budget:a:pin-Rx           drawn 1.50 ohm against a budget of 1.00 ohm (letloop wiring)"
        );
        assert!(rows[2].pending_row().contains("drawn 60.00 pH against a budget of 50.00 pH"));
        let table = budget_table(&judge_budgets(rows, ""));
        assert!(table.contains("through:route            2.50 ohm     2.50 ohm  met"), "{table}");
    }


    #[test]
    fn capacitor_table_sums_each_net() {
        let dir = scratch("wiring-csv");
        let path = dir.0.join("c.csv");
        fs::write(&path, "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nC1;a.$1.Metal1;VSUBS;2.0;\nC2;a.$2.Metal2;$7.$3.Metal3;1.5;\nR1;a.$1.Metal1;a.$2.Metal2;;0.1\n").unwrap();
        let totals = read_capacitances(&path).unwrap();
        assert!((totals["a"] - 3.5e-15).abs() < 1e-21);
        assert!((totals["net_7"] - 1.5e-15).abs() < 1e-21);
        assert!(!totals.contains_key("VSUBS"));

        for (case, text) in [
            ("empty", ""),
            ("header", "Name;Value\nC1;a;VSUBS;1;\n"),
            ("garbled", "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nC1;a;VSUBS;one;\n"),
            ("short", "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nC1;a;1.0\n"),
            ("none", "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\n"),
        ] {
            let path = dir.0.join(format!("{case}.csv"));
            fs::write(&path, text).unwrap();
            assert!(read_capacitances(&path).unwrap_err().to_string().contains(&path.display().to_string()), "{case}");
        }
        assert!(read_capacitances(&dir.0.join("missing.csv")).is_err());
    }

    const NETLIST: &str = "\
* case, extracted by hand
.subckt case A B VSS
XR1 a__1 net_5 VSS rppd w=2e-06 l=2.7e-06
XR2 net_5__1 b__1 VSS rppd w=5e-07 l=1u
Rw1 a a__1 2
Rw2 a a__1 2
Rw3 a__1 a__2 1
Cw1 a__1 VSS 1f
.ends case
";

    fn design() -> Design {
        crate::design::parse(
            r#"
            name = "case"
            topology = "none"
            ports = ["a", "b", "VSS"]
            substrate = "VSS"
            [[device]]
            name = "Rx"
            kind = "rppd"
            w = 2.0
            l = 2.7
            segments = 1
            nets = { plus = "mid", minus = "a" }
            [[device]]
            name = "Ry"
            kind = "rppd"
            w = 0.5
            l = 1.0
            segments = 1
            nets = { plus = "mid", minus = "b" }
            [[device]]
            name = "Rz"
            kind = "rppd"
            w = 0.5
            l = 1.0
            segments = 1
            nets = { plus = "VSS", minus = "a" }
            [[branch]]
            net        = "a"
            from       = "pin"
            to         = "Rx"
            budget_ohm = 1.0
            [[branch]]
            net        = "mid"
            from       = "Rx"
            to         = "Ry"
            budget_ohm = 2.0
            [[loop]]
            name       = "through"
            branches   = ["a:pin-Rx", "mid:Rx-Ry"]
            budget_ph  = 50
            budget_ohm = 2.5
            "#,
        )
        .unwrap()
    }

    #[test]
    fn unnamed_nets_and_instances_are_matched() {
        let dir = scratch("wiring-netlist");
        let path = dir.0.join("case.spice");
        fs::write(&path, NETLIST).unwrap();
        let extraction = read_extraction(&path, "case").unwrap();
        let matching = match_devices(&design(), &extraction);
        assert_eq!(matching.nets["net_5"], "mid");
        assert_eq!(matching.device_of, vec![Some("Rx".to_string()), Some("Ry".to_string())]);
        // Rz has one copy in the description and none in the extraction
        let error = extracted_ends(&design(), &extraction, &matching, "a", "Rz").unwrap_err().to_string();
        assert!(error.contains("Rz"), "{error}");
    }

    #[test]
    fn garbled_or_cut_netlists_fail() {
        let dir = scratch("wiring-bad");
        for (case, text) in [
            ("cut", NETLIST.replace(".ends case\n", "")),
            ("resistor", NETLIST.replace("Rw3 a__1 a__2 1", "Rw3 a__1 1")),
            ("value", NETLIST.replace("Rw3 a__1 a__2 1", "Rw3 a__1 a__2 one")),
            ("element", NETLIST.replace("Cw1 a__1 VSS 1f", "Lw1 a__1 VSS 1n")),
        ] {
            let path = dir.0.join(format!("{case}.spice"));
            fs::write(&path, text).unwrap();
            let error = read_extraction(&path, "case").err().unwrap_or_else(|| panic!("{case} was read"));
            assert!(error.to_string().contains(&path.display().to_string()), "{case}: {error}");
        }
    }

    // ngspice on the deck against the hand value: 2 || 2 then 1 ohm from
    // the port node a to the far end a__2.
    #[test]
    fn resistance_deck_against_hand_value() {
        let dir = scratch("wiring-deck");
        let path = dir.0.join("case.spice");
        fs::write(&path, NETLIST).unwrap();
        let extraction = read_extraction(&path, "case").unwrap();
        let matching = match_devices(&design(), &extraction);
        let branches = vec![("a".to_string(), vec!["a".to_string()], vec!["a__2".to_string()])];
        fs::write(dir.0.join("branches.sp"), resistance_deck(&branches, &extraction, &matching)).unwrap();
        crate::spice::run(&dir.0, "branches.sp", "branches.log").unwrap();
        let ohms = Table::read(&dir.0.join("branches.dat")).unwrap().single("v(b0_from)").unwrap();
        assert!((ohms - 2.0).abs() < 1e-6, "{ohms}");
    }

    #[test]
    fn only_a_klayout_pex_extraction_is_checked() {
        let dir = scratch("wiring-extractor");
        let wiring = Wiring::default();
        let error = check(&design(), &wiring, &dir.0, &dir.0.join("work"), "").unwrap_err().to_string();
        assert!(error.contains("extractor.txt"), "{error}");
        fs::write(dir.0.join("extractor.txt"), "signoff 1.0 extract (Magic 8.3)\n").unwrap();
        let error = check(&design(), &wiring, &dir.0, &dir.0.join("work"), "").unwrap_err().to_string();
        assert!(error.contains("Magic") && error.contains("klayout-pex"), "{error}");
    }
}
