use crate::error::{Error, Result, fail};
use crate::range::Range;
use crate::table::kit_devices;
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub limits: String,
    pub rows: String,
    pub conditions: Conditions,
    pub switches: SwitchRules,
    pub cf: CfRules,
    pub ota: OtaRules,
    pub comparator: ComparatorRules,
    pub layout: LayoutRules,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Conditions {
    pub vdd_v: f64,
    pub clock_hz: f64,
    pub n1: u32,
    pub c0_ff: f64,
    pub kx_max: f64,
    pub stray_pf: f64,
    pub vcm_v: f64,
    pub vr_v: f64,
    pub ibias_ua: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SwitchRules {
    pub settle_error: f64,
    pub gaps_ns: f64,
    pub summing_node_ff: f64,
    pub max_fingers: u32,
    pub idle_ratio: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CfRules {
    pub unit_low_ff: f64,
    pub unit_high_ff: f64,
    pub bottom_plate_ff: f64,
    pub swing_v: f64,
    pub comparator_sigma_mv: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OtaRules {
    pub gain_allowance_counts: f64,
    pub phase_margin_deg: f64,
    pub phase_allowance_deg: f64,
    pub tail_min_v: f64,
    pub saturation_margin_v: f64,
    pub wiring_ff: f64,
    pub max_fingers: u32,
    pub crossing: Vec<CrossingRule>,
}

// A crossing of the supply and temperature ranges, outside the sign-off corners, at which the OTA is sized too
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CrossingRule {
    pub name: String,
    pub process: String,
    pub tables: String,
    pub vdd_v: f64,
    pub temp_c: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ComparatorRules {
    pub kick_share: f64,
    pub kick_margin: f64,
    pub resolve_input_mv: f64,
    pub tail_min_v: f64,
    pub saturation_margin_v: f64,
    pub supply_max_ua: f64,
    pub reset_leak_na: f64,
    pub logic_l_um: f64,
    pub latch_tail_fingers: u32,
    pub max_fingers: u32,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LayoutRules {
    pub finger_w_um: f64,
    pub switch_l_um: f64,
    pub sd_length_um: f64,
    pub terminal_ohm_nfet: f64,
    pub terminal_ohm_pfet: f64,
    pub junction_ff_nfet: f64,
    pub junction_ff_pfet: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| Error(format!("{}: cannot read design input: {}", path.display(), error)))?;
        Design::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Design> {
        let design: Design =
            toml::from_str(text).map_err(|error| Error(format!("{}: {}", path.display(), error.to_string().trim())))?;
        design.check(path)?;
        Ok(design)
    }

    fn check(&self, path: &Path) -> Result<()> {
        let source = path.display().to_string();
        if let Err(error) = kit_devices(&self.kit) {
            return fail(format!("{}: kit: {}", source, error));
        }
        if self.limits.trim().is_empty() {
            return fail(format!("{}: limits must name the specification's limits file", source));
        }
        if self.rows.trim().is_empty() {
            return fail(format!(
                "{}: rows must name the sign-off configuration with the own rows",
                source
            ));
        }

        // CONDITIONS
        let conditions = &self.conditions;
        let supply = Range::open(0.0, conditions.vdd_v);
        for (key, value, range) in [
            ("conditions.vdd_v", conditions.vdd_v, Range::closed(1.62, 1.98)),
            ("conditions.clock_hz", conditions.clock_hz, Range::closed(1e3, 1e8)),
            ("conditions.n1", conditions.n1 as f64, Range::closed(1.0, 65536.0)),
            ("conditions.c0_ff", conditions.c0_ff, Range::open_closed(0.0, 1e4)),
            ("conditions.kx_max", conditions.kx_max, Range::closed_open(0.0, 1.0)),
            ("conditions.stray_pf", conditions.stray_pf, Range::closed(0.0, 100.0)),
            ("conditions.vcm_v", conditions.vcm_v, supply),
            ("conditions.vr_v", conditions.vr_v, supply),
            (
                "conditions.ibias_ua",
                conditions.ibias_ua,
                Range::open_closed(0.0, 1000.0),
            ),
        ] {
            range.check(&source, key, value)?;
        }

        // SWITCHES AND LAYOUT
        let switches = &self.switches;
        let half_period_ns = 0.5e9 / conditions.clock_hz;
        for (key, value, range) in [
            ("switches.settle_error", switches.settle_error, Range::open(0.0, 1.0)),
            (
                "switches.gaps_ns",
                switches.gaps_ns,
                Range::closed_open(0.0, half_period_ns),
            ),
            (
                "switches.summing_node_ff",
                switches.summing_node_ff,
                Range::closed(0.0, 1e5),
            ),
            (
                "switches.max_fingers",
                switches.max_fingers as f64,
                Range::closed(1.0, 1000.0),
            ),
            ("switches.idle_ratio", switches.idle_ratio, Range::open(0.0, 1.0)),
            (
                "layout.finger_w_um",
                self.layout.finger_w_um,
                Range::closed(0.42, 100.0),
            ),
            (
                "layout.switch_l_um",
                self.layout.switch_l_um,
                Range::closed(0.15, 100.0),
            ),
            (
                "layout.sd_length_um",
                self.layout.sd_length_um,
                Range::open_closed(0.0, 10.0),
            ),
            (
                "layout.terminal_ohm_nfet",
                self.layout.terminal_ohm_nfet,
                Range::closed(0.0, 1e4),
            ),
            (
                "layout.terminal_ohm_pfet",
                self.layout.terminal_ohm_pfet,
                Range::closed(0.0, 1e4),
            ),
            (
                "layout.junction_ff_nfet",
                self.layout.junction_ff_nfet,
                Range::closed(0.0, 100.0),
            ),
            (
                "layout.junction_ff_pfet",
                self.layout.junction_ff_pfet,
                Range::closed(0.0, 100.0),
            ),
        ] {
            range.check(&source, key, value)?;
        }

        // CF AND OTA
        let cf = &self.cf;
        let ota = &self.ota;
        let swing_ceiling = conditions.vcm_v.min(conditions.vdd_v - conditions.vcm_v);
        for (key, value, range) in [
            ("cf.unit_low_ff", cf.unit_low_ff, Range::open_closed(0.0, 1e4)),
            ("cf.unit_high_ff", cf.unit_high_ff, Range::closed(cf.unit_low_ff, 1e4)),
            ("cf.bottom_plate_ff", cf.bottom_plate_ff, Range::closed(0.0, 1e3)),
            ("cf.swing_v", cf.swing_v, Range::open(0.0, swing_ceiling)),
            (
                "cf.comparator_sigma_mv",
                cf.comparator_sigma_mv,
                Range::closed_open(0.0, cf.swing_v * 1e3 / 3.0),
            ),
            (
                "ota.gain_allowance_counts",
                ota.gain_allowance_counts,
                Range::open_closed(0.0, 1.0),
            ),
            (
                "ota.phase_margin_deg",
                ota.phase_margin_deg,
                Range::closed_open(0.0, 90.0),
            ),
            (
                "ota.phase_allowance_deg",
                ota.phase_allowance_deg,
                Range::closed_open(0.0, 90.0 - ota.phase_margin_deg),
            ),
            (
                "ota.tail_min_v",
                ota.tail_min_v,
                Range::closed_open(0.0, conditions.vcm_v),
            ),
            (
                "ota.saturation_margin_v",
                ota.saturation_margin_v,
                Range::closed_open(0.0, conditions.vdd_v),
            ),
            ("ota.wiring_ff", ota.wiring_ff, Range::closed(0.0, 1e4)),
            ("ota.max_fingers", ota.max_fingers as f64, Range::closed(1.0, 64.0)),
        ] {
            range.check(&source, key, value)?;
        }
        let mut names: Vec<&str> = Vec::new();
        for crossing in &ota.crossing {
            let at = format!("{}: ota.crossing '{}'", source, crossing.name);
            let word = |text: &str| !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
            if !word(&crossing.name) || !word(&crossing.process) || !word(&crossing.tables) {
                return fail(format!("{}: name, process and tables must be plain words", at));
            }
            if names.contains(&crossing.name.as_str()) {
                return fail(format!("{}: named twice", at));
            }
            names.push(&crossing.name);
            Range::closed(1.62, 1.98).check(&at, "vdd_v", crossing.vdd_v)?;
            Range::closed(-40.0, 125.0).check(&at, "temp_c", crossing.temp_c)?;
        }

        // COMPARATOR
        let comparator = &self.comparator;
        for (key, value, range) in [
            ("comparator.kick_share", comparator.kick_share, Range::open(0.0, 1.0)),
            (
                "comparator.kick_margin",
                comparator.kick_margin,
                Range::closed(1.0, 10.0),
            ),
            (
                "comparator.resolve_input_mv",
                comparator.resolve_input_mv,
                Range::open_closed(0.0, 100.0),
            ),
            (
                "comparator.tail_min_v",
                comparator.tail_min_v,
                Range::closed_open(0.0, conditions.vcm_v),
            ),
            (
                "comparator.saturation_margin_v",
                comparator.saturation_margin_v,
                Range::closed_open(0.0, conditions.vdd_v),
            ),
            (
                "comparator.supply_max_ua",
                comparator.supply_max_ua,
                Range::open_closed(0.0, 1e4),
            ),
            (
                "comparator.reset_leak_na",
                comparator.reset_leak_na,
                Range::open_closed(0.0, 1e3),
            ),
            ("comparator.logic_l_um", comparator.logic_l_um, Range::closed(0.15, 4.0)),
            (
                "comparator.latch_tail_fingers",
                comparator.latch_tail_fingers as f64,
                Range::closed(1.0, 64.0),
            ),
            (
                "comparator.max_fingers",
                comparator.max_fingers as f64,
                Range::closed(1.0, 64.0),
            ),
        ] {
            range.check(&source, key, value)?;
        }
        Ok(())
    }

    // The OTA's crossings as corners, each with the name of its table set
    pub fn ota_crossings(&self) -> Vec<(Corner, String)> {
        self.ota
            .crossing
            .iter()
            .map(|c| {
                (
                    Corner {
                        name: c.name.clone(),
                        process: c.process.clone(),
                        vdd: c.vdd_v,
                        temp: c.temp_c,
                    },
                    c.tables.clone(),
                )
            })
            .collect()
    }

    pub fn half_period_s(&self) -> f64 {
        0.5 / self.conditions.clock_hz - self.switches.gaps_ns * 1e-9
    }

    // The inverse law at full deflection gives the largest C1 and C1 + C2
    pub fn sensor_extremes_f(&self) -> (f64, f64) {
        let c0 = self.conditions.c0_ff * 1e-15;
        let kx = self.conditions.kx_max;
        let c1 = c0 / (1.0 - kx);
        let c2 = c0 / (1.0 + kx);
        let linear_sum = 2.0 * c0;
        (c1.max(c0 * (1.0 + kx)), (c1 + c2).max(linear_sum))
    }

    // The inverse law gives the larger difference, 142.5 fF at kx = 0.52
    pub fn largest_difference_f(&self) -> f64 {
        let c0 = self.conditions.c0_ff * 1e-15;
        let kx = self.conditions.kx_max;
        (c0 / (1.0 - kx) - c0 / (1.0 + kx)).max(2.0 * c0 * kx)
    }
}

// CORNERS
pub fn load_corners(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read limits: {}", path.display(), error)))?;
    parse_corners(path, &text)
}

pub fn parse_corners(path: &Path, text: &str) -> Result<Vec<Corner>> {
    let value: toml::Table = text
        .parse()
        .map_err(|error: toml::de::Error| Error(format!("{}: {}", path.display(), error.to_string().trim())))?;
    let Some(list) = value.get("corner").and_then(|v| v.as_array()) else {
        return fail(format!("{}: no [[corner]] tables", path.display()));
    };
    let mut corners = Vec::new();
    for (index, entry) in list.iter().enumerate() {
        let field = |key: &str| {
            entry
                .get(key)
                .ok_or_else(|| Error(format!("{}: corner {} has no '{}'", path.display(), index + 1, key)))
        };
        let number = |key: &str| -> Result<f64> {
            let value = field(key)?;
            value
                .as_float()
                .or_else(|| value.as_integer().map(|i| i as f64))
                .ok_or_else(|| {
                    Error(format!(
                        "{}: corner {} '{}' is not a number",
                        path.display(),
                        index + 1,
                        key
                    ))
                })
        };
        let text = |key: &str| -> Result<String> {
            field(key)?.as_str().map(str::to_string).ok_or_else(|| {
                Error(format!(
                    "{}: corner {} '{}' is not a string",
                    path.display(),
                    index + 1,
                    key
                ))
            })
        };
        corners.push(Corner {
            name: text("name")?,
            process: text("process")?,
            vdd: number("vdd")?,
            temp: number("temp")?,
        });
    }
    if corners.is_empty() {
        return fail(format!("{}: no [[corner]] tables", path.display()));
    }
    Ok(corners)
}

// SPECIFICATION ROWS
pub fn load_spec_bound(path: &Path, row: &str, bound: &str) -> Result<f64> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read limits: {}", path.display(), error)))?;
    parse_spec_bound(path, &text, row, bound)
}

pub fn parse_spec_bound(path: &Path, text: &str, row: &str, bound: &str) -> Result<f64> {
    let value: toml::Table = text
        .parse()
        .map_err(|error: toml::de::Error| Error(format!("{}: {}", path.display(), error.to_string().trim())))?;
    let rows = value
        .get("spec")
        .and_then(|v| v.as_array())
        .map_or(&[][..], |v| v.as_slice());
    let found: Vec<&toml::Value> = rows
        .iter()
        .filter(|entry| entry.get("name").and_then(|n| n.as_str()) == Some(row))
        .collect();
    let [entry] = found.as_slice() else {
        return fail(format!(
            "{}: expected one [[spec]] named '{}', found {}",
            path.display(),
            row,
            found.len()
        ));
    };
    let number = entry
        .get(bound)
        .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
        .filter(|v| v.is_finite());
    number.ok_or_else(|| Error(format!("{}: spec '{}' has no numeric '{}'", path.display(), row, bound)))
}
