use crate::error::{Error, Result, fail};
use std::collections::BTreeMap;

// SKIPPED CANDIDATES
// A search may pass over a candidate for a stated reason, such as a bias point outside the tables. It
// counts what it passed over at each stage and keeps the first message of each, so that the result can
// say what was skipped and why, and a search whose every candidate failed for an error stops with them.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Skipped(BTreeMap<String, (usize, String)>);

impl Skipped {
    pub fn count(&mut self, stage: &str, error: &Error) {
        self.0
            .entry(stage.to_string())
            .and_modify(|entry| entry.0 += 1)
            .or_insert_with(|| (1, error.0.clone()));
    }

    // The counts of a later search added to these, whose first messages stay first
    pub fn join(&mut self, later: &Skipped) {
        for (stage, (count, first)) in &later.0 {
            self.0
                .entry(stage.clone())
                .and_modify(|entry| entry.0 += count)
                .or_insert_with(|| (*count, first.clone()));
        }
    }

    pub fn total(&self) -> usize {
        self.0.values().map(|entry| entry.0).sum()
    }

    pub fn is_empty(&self) -> bool {
        self.0.is_empty()
    }

    // One clause a stage: the count, the stage and its first message
    pub fn describe(&self) -> String {
        if self.0.is_empty() {
            return "none skipped".to_string();
        }
        let clauses: Vec<String> = self
            .0
            .iter()
            .map(|(stage, (count, first))| format!("{} {} skipped for an error (first: {})", count, stage, first))
            .collect();
        clauses.join("; ")
    }

    // A search that found no candidate and no shortfall, only errors, stops with them
    pub fn only_errors<T>(&self, block: &str) -> Result<T> {
        fail(format!(
            "{}: every candidate failed for an error, none for a shortfall: {}",
            block,
            self.describe()
        ))
    }
}
