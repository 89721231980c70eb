// ---------------------------------------------------------------------------
// mod.rs : report module index
// ---------------------------------------------------------------------------

pub mod compare;
pub mod predict;
pub mod speed;
pub mod wiring;

use std::collections::BTreeSet;

/// Keys of the rows of signoff/pending that start with a prefix.
pub fn pending_keys(text: &str, prefix: &str) -> BTreeSet<String> {
    text.lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with(prefix))
        .map(str::to_owned)
        .collect()
}

/// Misses that have no pending row, and pending rows under which nothing
/// misses.
pub fn reconcile(missed: &BTreeSet<String>, listed: &BTreeSet<String>) -> (Vec<String>, Vec<String>) {
    (missed.difference(listed).cloned().collect(), listed.difference(missed).cloned().collect())
}
