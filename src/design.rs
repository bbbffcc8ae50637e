use crate::error::{Error, Result, fail};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub limits: String,
    pub conditions: Conditions,
    pub switches: SwitchRules,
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
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LayoutRules {
    pub finger_w_um: f64,
    pub switch_l_um: f64,
    pub sd_length_um: f64,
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
        let c = &self.conditions;
        let positive = [
            ("conditions.vdd_v", c.vdd_v),
            ("conditions.clock_hz", c.clock_hz),
            ("conditions.c0_ff", c.c0_ff),
            ("conditions.vr_v", c.vr_v),
            ("conditions.vcm_v", c.vcm_v),
            ("switches.settle_error", self.switches.settle_error),
            ("layout.finger_w_um", self.layout.finger_w_um),
            ("layout.switch_l_um", self.layout.switch_l_um),
            ("layout.sd_length_um", self.layout.sd_length_um),
        ];
        for (name, value) in positive {
            if !(value.is_finite() && value > 0.0) {
                return fail(format!(
                    "{}: {} must be a positive number, found {}",
                    path.display(),
                    name,
                    value
                ));
            }
        }
        if !(0.0..1.0).contains(&c.kx_max) {
            return fail(format!(
                "{}: conditions.kx_max must lie in [0, 1), found {}",
                path.display(),
                c.kx_max
            ));
        }
        if self.switches.settle_error >= 1.0 {
            return fail(format!("{}: switches.settle_error must be below 1", path.display()));
        }
        if self.switches.max_fingers == 0 {
            return fail(format!("{}: switches.max_fingers must be at least 1", path.display()));
        }
        if self.half_period_s() <= 0.0 {
            return fail(format!("{}: the gaps take the whole half period", path.display()));
        }
        Ok(())
    }

    /// Time a transfer has to settle: half the clock period less the gaps.
    pub fn half_period_s(&self) -> f64 {
        0.5 / self.conditions.clock_hz - self.switches.gaps_ns * 1e-9
    }

    /// Sensor pair at full deflection under the inverse law, the largest C1 and C1 + C2.
    pub fn sensor_extremes_f(&self) -> (f64, f64) {
        let c0 = self.conditions.c0_ff * 1e-15;
        let kx = self.conditions.kx_max;
        let c1 = c0 / (1.0 - kx);
        let c2 = c0 / (1.0 + kx);
        let linear_sum = 2.0 * c0;
        (c1.max(c0 * (1.0 + kx)), (c1 + c2).max(linear_sum))
    }
}

/// Corners of the specification, read from the [[corner]] tables of the limits file.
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
            let v = field(key)?;
            v.as_float()
                .or_else(|| v.as_integer().map(|i| i as f64))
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
