use crate::error::{Result, fail};
use crate::range::Range;
use crate::table::{Bias, CornerTables, Figure, Polarity, Table};
use serde::{Deserialize, Serialize};
use std::cmp::Ordering;

// DEVICE MODEL
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Size {
    pub l_um: f64,
    pub finger_w_um: f64,
    pub fingers: u32,
}

impl Size {
    // Gate length plus a source and a drain strip, for each finger
    pub fn area_um2(&self, sd_length_um: f64) -> f64 {
        self.fingers as f64 * self.finger_w_um * (self.l_um + 2.0 * sd_length_um)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Small {
    pub id: f64,
    pub gm: f64,
    pub gmb: f64,
    pub gds: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
    pub vdsat: f64,
}

const BODY_STEP_V: f64 = 0.01;
const BISECTIONS: usize = 40;

#[derive(Clone, Copy)]
pub struct Device<'a> {
    pub table: &'a Table,
    pub size: Size,
}

impl<'a> Device<'a> {
    pub fn new(tables: &'a CornerTables, polarity: Polarity, size: Size) -> Device<'a> {
        Device {
            table: tables.table(polarity),
            size,
        }
    }

    fn scale(&self) -> f64 {
        self.size.fingers as f64 * self.size.finger_w_um / self.table.w_um
    }

    fn bias(&self, vgs: f64, vds: f64, vsb: f64) -> Bias {
        Bias {
            l_um: self.size.l_um,
            vsb,
            vgs,
            vds,
        }
    }

    pub fn current(&self, vgs: f64, vds: f64, vsb: f64) -> Result<f64> {
        Ok(self.table.lookup(Figure::IdPerW, self.bias(vgs, vds, vsb))? * self.table.w_um * self.scale())
    }

    // The gate-source voltage that carries the current; with no drain voltage the device is a diode
    pub fn vgs_for(&self, current: f64, vds: Option<f64>, vsb: f64) -> Result<f64> {
        let axis = &self.table.axes[2];
        let (mut low, mut high) = (axis[0], axis[axis.len() - 1]);
        let at = |vgs: f64| self.current(vgs, vds.unwrap_or(vgs), vsb);
        if current.is_nan() || current <= 0.0 {
            return fail(format!(
                "{}: a current of {} A cannot be carried",
                self.table.device, current
            ));
        }
        if at(high)? < current {
            return fail(format!(
                "{} at L = {} um with {} fingers needs more than the table's vgs = {} V for {:.3e} A at {}",
                self.table.device, self.size.l_um, self.size.fingers, high, current, self.table.corner
            ));
        }
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            if at(middle)? < current {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }

    pub fn small(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Small> {
        let point = self.bias(vgs, vds, vsb);
        let scale = self.scale();
        let table = self.table;
        let id = table.lookup(Figure::IdPerW, point)? * table.w_um * scale;
        let gm = table.lookup(Figure::GmId, point)? * id;

        // gmb from the source-bulk axis, one-sided at zero bias
        let (lower, upper) = if vsb >= BODY_STEP_V {
            (vsb - BODY_STEP_V, vsb + BODY_STEP_V)
        } else {
            (vsb, vsb + BODY_STEP_V)
        };
        let gmb = (self.current(vgs, vds, lower)? - self.current(vgs, vds, upper)?) / (upper - lower);

        // The tables' gate capacitances already hold the overlap of both edges
        Ok(Small {
            id,
            gm,
            gmb: gmb.max(0.0),
            gds: table.lookup(Figure::Gds, point)? * scale,
            cgg: table.lookup(Figure::Cgg, point)?.abs() * scale,
            cgs: table.lookup(Figure::Cgs, point)?.abs() * scale,
            cgd: table.lookup(Figure::Cgd, point)?.abs() * scale,
            vdsat: table.lookup(Figure::Vdsat, point)?,
        })
    }
}

// SIZED GROUPS
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Group {
    pub name: String,
    pub l_um: f64,
    pub finger_w_um: f64,
    pub fingers: u32,
}

impl Group {
    pub fn size(&self) -> Size {
        Size {
            l_um: self.l_um,
            finger_w_um: self.finger_w_um,
            fingers: self.fingers,
        }
    }
}

pub const MOST_FINGERS: f64 = 1000.0;

// Groups in the block's order with sizes in range, and a prediction for exactly the sizing's corners
pub fn check_groups<'a>(
    at: &str,
    groups: &[Group],
    expected: &[&str],
    predicted: impl Iterator<Item = &'a String>,
    corners: &[String],
) -> Result<()> {
    let names: Vec<&str> = groups.iter().map(|g| g.name.as_str()).collect();
    if names != expected {
        return fail(format!(
            "{}: groups are {:?}, expected {:?} in that order",
            at, names, expected
        ));
    }
    for group in groups {
        let place = format!("{}.{}", at, group.name);
        Range::closed(0.15, 100.0).check(&place, "l_um", group.l_um)?;
        Range::closed(0.42, 100.0).check(&place, "finger_w_um", group.finger_w_um)?;
        Range::closed(1.0, MOST_FINGERS).check(&place, "fingers", group.fingers as f64)?;
    }
    let listed: Vec<&String> = predicted.collect();
    let mut wanted: Vec<&String> = corners.iter().collect();
    wanted.sort();
    if listed != wanted {
        return fail(format!(
            "{}: predictions are for {:?}, but the corners are {:?}",
            at, listed, wanted
        ));
    }
    Ok(())
}

// SELECTION
// Ties go to the first
pub fn least<T: PartialOrd + Copy>(keys: &[T]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, key) in keys.iter().enumerate() {
        match best {
            Some(chosen) if key.partial_cmp(&keys[chosen]) != Some(Ordering::Less) => {}
            _ => best = Some(index),
        }
    }
    best
}

pub fn greatest<T: PartialOrd + Copy>(keys: &[T]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, key) in keys.iter().enumerate() {
        match best {
            Some(chosen) if key.partial_cmp(&keys[chosen]) != Some(Ordering::Greater) => {}
            _ => best = Some(index),
        }
    }
    best
}

// ROUNDING
pub fn round_sig(value: f64, digits: i32) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}
