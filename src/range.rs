use crate::error::{Result, fail};
use std::fmt;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Edge {
    Closed(f64),
    Open(f64),
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Range {
    pub low: Edge,
    pub high: Edge,
}

impl Range {
    pub fn closed(low: f64, high: f64) -> Range {
        Range {
            low: Edge::Closed(low),
            high: Edge::Closed(high),
        }
    }

    pub fn open(low: f64, high: f64) -> Range {
        Range {
            low: Edge::Open(low),
            high: Edge::Open(high),
        }
    }

    pub fn closed_open(low: f64, high: f64) -> Range {
        Range {
            low: Edge::Closed(low),
            high: Edge::Open(high),
        }
    }

    pub fn open_closed(low: f64, high: f64) -> Range {
        Range {
            low: Edge::Open(low),
            high: Edge::Closed(high),
        }
    }

    // NaN fails every comparison, so it is never inside
    pub fn contains(&self, value: f64) -> bool {
        let above = match self.low {
            Edge::Closed(low) => value >= low,
            Edge::Open(low) => value > low,
        };
        let below = match self.high {
            Edge::Closed(high) => value <= high,
            Edge::Open(high) => value < high,
        };
        above && below
    }

    pub fn check(&self, source: &str, key: &str, value: f64) -> Result<()> {
        if self.contains(value) {
            Ok(())
        } else {
            fail(format!("{}: {} = {} is outside {}", source, key, value, self))
        }
    }
}

impl fmt::Display for Range {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let (open, low) = match self.low {
            Edge::Closed(low) => ('[', low),
            Edge::Open(low) => ('(', low),
        };
        let (close, high) = match self.high {
            Edge::Closed(high) => (']', high),
            Edge::Open(high) => (')', high),
        };
        write!(f, "{}{}, {}{}", open, low, high, close)
    }
}
