// ---------------------------------------------------------------------------
// wiring.rs : wiring parasitics of a drawn block
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

/// Capacitance of one net in farads: to the substrate, and to every
/// other net it faces.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct NetCapacitance {
    pub substrate: f64,
    pub coupled: BTreeMap<String, f64>,
}

impl NetCapacitance {
    pub fn total(&self) -> f64 {
        self.substrate + self.coupled.values().sum::<f64>()
    }
}

/// Series resistance of one net between two groups of ends, each a
/// device's terminals on the net or the port's pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Branch {
    pub net: String,
    pub from: String,
    pub to: String,
    pub ohms: f64,
}

impl Branch {
    pub fn name(&self) -> String {
        format!("{}:{}-{}", self.net, self.from, self.to)
    }
}

/// Inductance of the shortest drawn path through a list of branches.
#[derive(Debug, Clone, PartialEq)]
pub struct Loop {
    pub name: String,
    pub length: f64,
    pub henries: f64,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Wiring {
    pub nets: BTreeMap<String, NetCapacitance>,
    pub branches: Vec<Branch>,
    pub loops: Vec<Loop>,
}

impl Wiring {
    pub fn capacitance(&self, net: &str) -> Option<f64> {
        self.nets.get(net).map(NetCapacitance::total)
    }

    pub fn branch(&self, net: &str, from: &str, to: &str) -> Option<&Branch> {
        self.branches.iter().find(|b| b.net == net && b.from == from && b.to == to)
    }
}
