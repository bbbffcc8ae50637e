use crate::cf::cf_units;
use crate::design::{Corner, Design};
use crate::device::{Device, Group, Size, Small, check_groups, greatest, round_sig};
use crate::error::{Error, Result, fail};
use crate::mismatch::Pelgrom;
use crate::range::Range;
use crate::skip::Skipped;
use crate::table::{Bias, CornerTables, Figure, Polarity};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

// TOPOLOGY
// Every device of a group has the group's length, finger width and finger count. The bias diode has
// the tail's length, so the tail mirrors IBIAS by its finger count. OP and ON drive only two matched
// inverters, because a NAND or NOR input whose drain holds the last decision loads them unequally and
// leaves that decision as hysteresis.
pub const GROUPS: [(&str, Polarity); 16] = [
    ("input", Polarity::N),
    ("load", Polarity::P),
    ("tail", Polarity::N),
    ("bias", Polarity::N),
    ("kick_cap", Polarity::P),
    ("latch_input", Polarity::P),
    ("latch_tail", Polarity::P),
    ("latch_p", Polarity::P),
    ("latch_n", Polarity::N),
    ("reset", Polarity::N),
    ("clock_p", Polarity::P),
    ("clock_n", Polarity::N),
    ("buffer_p", Polarity::P),
    ("buffer_n", Polarity::N),
    ("logic_p", Polarity::P),
    ("logic_n", Polarity::N),
];

// device, group, drain, gate, source, body
pub const DEVICES: [(&str, &str, &str, &str, &str, &str); 33] = [
    ("bias", "bias", "IBIAS", "IBIAS", "VSS", "VSS"),
    ("tail", "tail", "TAIL", "IBIAS", "VSS", "VSS"),
    ("in_p", "input", "PN", "INP", "TAIL", "VSS"),
    ("in_n", "input", "PP", "INN", "TAIL", "VSS"),
    ("load_n", "load", "PN", "PN", "VDD", "VDD"),
    ("load_p", "load", "PP", "PP", "VDD", "VDD"),
    ("cap_n", "kick_cap", "VDD", "PN", "VDD", "VDD"),
    ("cap_p", "kick_cap", "VDD", "PP", "VDD", "VDD"),
    ("clock_p", "clock_p", "CLKB", "CLK", "VDD", "VDD"),
    ("clock_n", "clock_n", "CLKB", "CLK", "VSS", "VSS"),
    ("latch_tail", "latch_tail", "LT", "CLKB", "VDD", "VDD"),
    ("latch_in_p", "latch_input", "XP", "PN", "LT", "VDD"),
    ("latch_in_n", "latch_input", "XN", "PP", "LT", "VDD"),
    ("latch_p_p", "latch_p", "OP", "ON", "XP", "VDD"),
    ("latch_p_n", "latch_p", "ON", "OP", "XN", "VDD"),
    ("latch_n_p", "latch_n", "OP", "ON", "VSS", "VSS"),
    ("latch_n_n", "latch_n", "ON", "OP", "VSS", "VSS"),
    ("reset_op", "reset", "OP", "CLKB", "VSS", "VSS"),
    ("reset_on", "reset", "ON", "CLKB", "VSS", "VSS"),
    ("reset_xp", "reset", "XP", "CLKB", "VSS", "VSS"),
    ("reset_xn", "reset", "XN", "CLKB", "VSS", "VSS"),
    ("buffer_op_p", "buffer_p", "OPB", "OP", "VDD", "VDD"),
    ("buffer_op_n", "buffer_n", "OPB", "OP", "VSS", "VSS"),
    ("buffer_on_p", "buffer_p", "ONB", "ON", "VDD", "VDD"),
    ("buffer_on_n", "buffer_n", "ONB", "ON", "VSS", "VSS"),
    ("set_up_1", "logic_p", "CMP", "OPB", "VDD", "VDD"),
    ("set_up_2", "logic_p", "CMP", "QB", "VDD", "VDD"),
    ("set_down_1", "logic_n", "CMP", "OPB", "QA", "VSS"),
    ("set_down_2", "logic_n", "QA", "QB", "VSS", "VSS"),
    ("hold_up_1", "logic_p", "QB", "ONB", "VDD", "VDD"),
    ("hold_up_2", "logic_p", "QB", "CMP", "VDD", "VDD"),
    ("hold_down_1", "logic_n", "QB", "ONB", "QC", "VSS"),
    ("hold_down_2", "logic_n", "QC", "CMP", "VSS", "VSS"),
];

pub const COMPARATOR_PORTS: [&str; 7] = ["VDD", "VSS", "IBIAS", "INP", "INN", "CLK", "CMP"];

pub fn group_polarity(group: &str) -> Option<Polarity> {
    GROUPS.iter().find(|entry| entry.0 == group).map(|entry| entry.1)
}

pub fn group_count(group: &str) -> usize {
    DEVICES.iter().filter(|device| device.1 == group).count()
}

pub type Sizes = BTreeMap<String, Size>;

fn size_of(sizes: &Sizes, group: &str) -> Result<Size> {
    sizes
        .get(group)
        .copied()
        .ok_or_else(|| Error(format!("the comparator has no group '{}'", group)))
}

pub fn area_um2(sizes: &Sizes, sd_length_um: f64) -> f64 {
    GROUPS
        .iter()
        .filter_map(|(group, _)| Some(sizes.get(*group)?.area_um2(sd_length_um) * group_count(group) as f64))
        .sum()
}

// REQUIREMENTS
#[derive(Debug, Clone, PartialEq)]
pub struct Requirements {
    pub sigma_max_v: f64,
    pub step_min_v: f64,
    pub kick_max_v: f64,
    pub c_int_f: f64,
    pub resolve_input_v: f64,
    pub resolve_time_s: f64,
    pub tail_min_v: f64,
    pub saturation_margin_v: f64,
    pub supply_max_a: f64,
}

// The sigma target leaves room for the agreement row's upper bound, so a comparator that agrees with its
// prediction also meets the offset row. The kick lands on the bottom plates and wiring of the integrator
// output, and on CF in series with the summing node. The smallest T2 step is the linear law's at the high
// MIM corner, and the kick is sized below its share of that step by a margin for the model and mismatch.
pub fn requirements(design: &Design, offset_row_mv: f64, agreement_max: f64) -> Result<Requirements> {
    if !(offset_row_mv > 0.0 && agreement_max >= 1.0) {
        return fail(format!(
            "comparator offset row {} mV or agreement bound {} cannot set a target",
            offset_row_mv, agreement_max
        ));
    }
    let units = cf_units(design)? as f64;
    let cf_low = units * design.cf.unit_low_ff * 1e-15;
    let cf_high = units * design.cf.unit_high_ff * 1e-15;
    let summing = design.switches.summing_node_ff * 1e-15;
    let step_min_v = design.conditions.vr_v * 2.0 * design.conditions.c0_ff * 1e-15 / cf_high;
    let rules = &design.comparator;
    Ok(Requirements {
        sigma_max_v: offset_row_mv * 1e-3 / agreement_max,
        step_min_v,
        kick_max_v: rules.kick_share * step_min_v / rules.kick_margin,
        c_int_f: units * design.cf.bottom_plate_ff * 1e-15
            + design.ota.wiring_ff * 1e-15
            + cf_low * summing / (cf_low + summing),
        resolve_input_v: rules.resolve_input_mv * 1e-3,
        resolve_time_s: design.half_period_s(),
        tail_min_v: rules.tail_min_v,
        saturation_margin_v: rules.saturation_margin_v,
        supply_max_a: rules.supply_max_ua * 1e-6,
    })
}

// EVALUATION
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub tail_current_a: f64,
    pub tail_v: f64,
    pub preamp_out_v: f64,
    pub saturation_v: f64,
    pub gain: f64,
    pub sigma_input_v: f64,
    pub sigma_load_v: f64,
    pub sigma_latch_v: f64,
    pub sigma_v: f64,
    pub latch_reset_v: f64,
    pub kick_v: f64,
    pub delay_s: f64,
    pub delay_small_s: f64,
    pub buffer_load_f: f64,
    pub buffer_delay_s: f64,
    pub input_f: f64,
    pub supply_a: f64,
}

pub struct Mismatch<'a> {
    pub nfet: &'a Pelgrom,
    pub pfet: &'a Pelgrom,
}

impl Mismatch<'_> {
    // Threshold and current-factor terms of a pair, referred to its own gate
    fn pair_sigma_v(&self, polarity: Polarity, size: Size, id_per_gm: f64) -> Result<f64> {
        let pelgrom = match polarity {
            Polarity::N => self.nfet,
            Polarity::P => self.pfet,
        };
        let w_um = size.finger_w_um * size.fingers as f64;
        let vt = pelgrom.sigma_dvt_v(size.l_um, w_um)?;
        let beta = pelgrom.sigma_dbeta(size.l_um, w_um)? * id_per_gm;
        Ok(vt.hypot(beta))
    }
}

// Current of 100 nA per square, at which a device is taken to reach its threshold
const THRESHOLD_CURRENT_A: f64 = 1e-7;
const OVERDRIVE_V: f64 = 1e-3;
const BISECTIONS: usize = 48;

fn bisect(mut low: f64, mut high: f64, mut falling: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    let (at_low, at_high) = (falling(low)?, falling(high)?);
    if !(at_low > 0.0 && at_high < 0.0) {
        return fail(format!(
            "no operating point between {:.3} V and {:.3} V ({:.3e} and {:.3e})",
            low, high, at_low, at_high
        ));
    }
    for _ in 0..BISECTIONS {
        let middle = 0.5 * (low + high);
        if falling(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

#[derive(Clone, Copy)]
struct Parts<'a> {
    input: Device<'a>,
    load: Device<'a>,
    tail: Device<'a>,
    bias: Device<'a>,
    kick_cap: Device<'a>,
    latch_input: Device<'a>,
    latch_tail: Device<'a>,
    latch_p: Device<'a>,
    latch_n: Device<'a>,
    reset: Device<'a>,
    clock_p: Device<'a>,
    clock_n: Device<'a>,
    buffer_p: Device<'a>,
    buffer_n: Device<'a>,
    logic_p: Device<'a>,
    logic_n: Device<'a>,
}

fn parts<'a>(sizes: &Sizes, tables: &'a CornerTables) -> Result<Parts<'a>> {
    let device = |group: &str| -> Result<Device<'a>> {
        let polarity = group_polarity(group).ok_or_else(|| Error(format!("no comparator group '{}'", group)))?;
        Ok(Device::new(tables, polarity, size_of(sizes, group)?))
    };
    Ok(Parts {
        input: device("input")?,
        load: device("load")?,
        tail: device("tail")?,
        bias: device("bias")?,
        kick_cap: device("kick_cap")?,
        latch_input: device("latch_input")?,
        latch_tail: device("latch_tail")?,
        latch_p: device("latch_p")?,
        latch_n: device("latch_n")?,
        reset: device("reset")?,
        clock_p: device("clock_p")?,
        clock_n: device("clock_n")?,
        buffer_p: device("buffer_p")?,
        buffer_n: device("buffer_n")?,
        logic_p: device("logic_p")?,
        logic_n: device("logic_n")?,
    })
}

fn junction_f(design: &Design, device: &Device) -> f64 {
    let per_finger = match device.table.device.contains("pfet") {
        true => design.layout.junction_ff_pfet,
        false => design.layout.junction_ff_nfet,
    };
    per_finger * 1e-15 * device.size.fingers as f64
}

// A gate over a channel whose source, drain and body are tied
fn gate_cap_f(device: &Device, vgs: f64) -> Result<f64> {
    let bias = Bias {
        l_um: device.size.l_um,
        vsb: 0.0,
        vgs,
        vds: 0.0,
    };
    let scale = device.size.fingers as f64 * device.size.finger_w_um / device.table.w_um;
    Ok(device.table.lookup(Figure::Cgg, bias)? * scale)
}

// Fully on, with its drain at half the supply
fn on_state(device: &Device, vdd: f64) -> Result<Small> {
    device.small(vdd, 0.5 * vdd, 0.0)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Preamp {
    pub tail_current_a: f64,
    pub tail_v: f64,
    pub out_v: f64,
    pub input: Small,
    pub load: Small,
}

// The tail node is where the pair carries exactly what the tail passes at that drain voltage
fn preamp(design: &Design, corner: &Corner, d: &Parts) -> Result<Preamp> {
    let vdd = corner.vdd;
    let vcm = design.conditions.vcm_v;
    let bias_vgs = d.bias.vgs_for(design.conditions.ibias_ua * 1e-6, None, 0.0)?;
    let preamp_out = |tail_v: f64| -> Result<(f64, f64)> {
        let current = d.tail.current(bias_vgs, tail_v, 0.0)?;
        Ok((current, vdd - d.load.vgs_for(0.5 * current, None, 0.0)?))
    };
    let tail_v = bisect(0.005, vcm - 0.05, |tail_v| {
        let (current, out) = preamp_out(tail_v)?;
        if out <= tail_v {
            return Ok(-1.0);
        }
        Ok(vcm - tail_v - d.input.vgs_for(0.5 * current, Some(out - tail_v), tail_v)?)
    })?;
    let (tail_current_a, out_v) = preamp_out(tail_v)?;
    let load_vsg = vdd - out_v;
    Ok(Preamp {
        tail_current_a,
        tail_v,
        out_v,
        input: d.input.small(vcm - tail_v, out_v - tail_v, tail_v)?,
        load: d.load.small(load_vsg, load_vsg, 0.0)?,
    })
}

// Offsets of the input pair and of the loads, referred to the input
fn preamp_sigmas(d: &Parts, point: &Preamp, mismatch: &Mismatch) -> Result<(f64, f64)> {
    let (input, load) = (point.input, point.load);
    let sigma_input = mismatch.pair_sigma_v(Polarity::N, d.input.size, input.id / input.gm)?;
    let sigma_load = mismatch.pair_sigma_v(Polarity::P, d.load.size, load.id / load.gm)? * load.gm / input.gm;
    Ok((sigma_input, sigma_load))
}

pub fn operating_point(design: &Design, corner: &Corner, tables: &CornerTables, sizes: &Sizes) -> Result<Preamp> {
    preamp(design, corner, &parts(sizes, tables)?)
}

pub fn evaluate(
    design: &Design,
    corner: &Corner,
    tables: &CornerTables,
    mismatch: &Mismatch,
    sizes: &Sizes,
    requirements: &Requirements,
) -> Result<Figures> {
    let d = parts(sizes, tables)?;
    let point = preamp(design, corner, &d)?;
    finish(design, corner, &d, &point, mismatch, requirements)
}

fn finish(
    design: &Design,
    corner: &Corner,
    d: &Parts,
    point: &Preamp,
    mismatch: &Mismatch,
    requirements: &Requirements,
) -> Result<Figures> {
    let side = latch_side(design, corner, d, point, mismatch, requirements)?;
    with_kick_cap(design, corner, d, point, &side, requirements)
}

// The kick capacitor enters only the preamplifier output's capacitance, so the search evaluates each latch pair
// once for all of its kick capacitors
struct LatchSide {
    figures: Figures, // kickback and margin above vdsat wait for the kick capacitor
    kick_charge: f64,
    latch_cgg: f64,
}

fn latch_side(
    design: &Design,
    corner: &Corner,
    d: &Parts,
    point: &Preamp,
    mismatch: &Mismatch,
    requirements: &Requirements,
) -> Result<LatchSide> {
    let vdd = corner.vdd;
    let ibias = design.conditions.ibias_ua * 1e-6;
    let (tail_current, tail_v, out) = (point.tail_current_a, point.tail_v, point.out_v);
    let (input, load) = (point.input, point.load);
    let gain = input.gm / (load.gm + load.gds + input.gds);

    // LATCH IN EVALUATION
    // In the integration phase each side first charges X from ground until the cross-coupled pfet
    // conducts, and then X and the output together until the cross-coupled nfets reach their threshold.
    // The pair's current difference over that time sets the start of regeneration.
    let threshold_n = d
        .latch_n
        .vgs_for(THRESHOLD_CURRENT_A / d.latch_n.size.l_um, Some(0.5 * vdd), 0.0)?;
    let threshold_p = d
        .latch_p
        .vgs_for(THRESHOLD_CURRENT_A / d.latch_p.size.l_um, Some(0.5 * vdd), 0.0)?;
    let x_v = threshold_p + 0.5 * threshold_n;
    let latch_v = bisect(out + 0.02, vdd - 1e-4, |lt| {
        let pair = d.latch_input.current(lt - out, (lt - x_v).max(0.0), vdd - lt)?;
        Ok(d.latch_tail.current(vdd, vdd - lt, 0.0)? - 2.0 * pair)
    })?;
    let latch_vds = (latch_v - x_v).max(0.0);
    let half = d.latch_input.current(latch_v - out, latch_vds, vdd - latch_v)?;
    let latch_input = d.latch_input.small(latch_v - out, latch_vds, vdd - latch_v)?;
    let cross_n = d
        .latch_n
        .small(d.latch_n.vgs_for(half, Some(0.5 * vdd), 0.0)?, 0.5 * vdd, 0.0)?;
    let cross_p_vgs = d.latch_p.vgs_for(half, Some(0.5 * vdd), vdd - latch_v)?;
    let cross_p = d.latch_p.small(cross_p_vgs, 0.5 * vdd, vdd - latch_v)?;
    let reset = on_state(&d.reset, vdd)?;
    let buffer_n = on_state(&d.buffer_n, vdd)?;
    let buffer_p = on_state(&d.buffer_p, vdd)?;
    let logic_n = on_state(&d.logic_n, vdd)?;
    let logic_p = on_state(&d.logic_p, vdd)?;
    let buffer_load = buffer_n.cgg + buffer_p.cgg;
    let c_x = latch_input.cgd
        + junction_f(design, &d.latch_input)
        + cross_p.cgs
        + junction_f(design, &d.latch_p)
        + junction_f(design, &d.reset);
    let c_out = junction_f(design, &d.latch_p)
        + junction_f(design, &d.latch_n)
        + junction_f(design, &d.reset)
        + cross_n.cgg
        + cross_p.cgd
        + buffer_load;
    let integration_s = (c_x * threshold_p + (c_x + c_out) * threshold_n) / half;
    let regeneration_tau = c_out / (cross_n.gm + cross_p.gm);

    // CLOCK INVERTER AND SR LATCH
    let clock_n = on_state(&d.clock_n, vdd)?;
    let latch_tail = on_state(&d.latch_tail, vdd)?;
    let c_clock = latch_tail.cgg + 4.0 * reset.cgg + junction_f(design, &d.clock_n) + junction_f(design, &d.clock_p);
    let clock_s = c_clock * 0.5 * vdd / clock_n.id;

    // A decision pulls one inverter output down, which sets CMP through a NAND pfet. The other way it
    // also passes the second NAND's pfet and the two series nfets of the first. The inverter's own
    // gate-drain capacitance counts twice, since a step at its input lifts the output before it falls.
    let c_buffer_out = junction_f(design, &d.buffer_n)
        + junction_f(design, &d.buffer_p)
        + 2.0 * (buffer_n.cgd + buffer_p.cgd)
        + logic_n.cgg
        + logic_p.cgg;
    let buffer_s = c_buffer_out * 0.5 * vdd / buffer_n.id;
    let c_logic = logic_n.cgg + logic_p.cgg + junction_f(design, &d.logic_n) + 2.0 * junction_f(design, &d.logic_p);
    let logic_s = c_logic * 0.5 * vdd * (1.0 / logic_p.id + 2.0 / logic_n.id);
    let delay = |input_v: f64| {
        let start = latch_input.gm * gain * input_v * integration_s / (c_x + c_out);
        let regeneration = if start < 0.5 * vdd {
            regeneration_tau * (0.5 * vdd / start).ln()
        } else {
            0.0
        };
        clock_s + integration_s + regeneration + buffer_s + logic_s
    };

    // OFFSET REFERRED TO THE INPUT
    let (sigma_input, sigma_load) = preamp_sigmas(d, point, mismatch)?;
    let sigma_latch = mismatch.pair_sigma_v(Polarity::P, d.latch_input.size, latch_input.id / latch_input.gm)? / gain;
    let sigma = (sigma_input.powi(2) + sigma_load.powi(2) + sigma_latch.powi(2)).sqrt();

    // KICKBACK
    // In reset the latch pair leaks its tail node down to about one threshold above the preamplifier
    // output. Each clock edge moves that node between there and VDD, and X between ground and VDD, which
    // kicks the preamplifier output through the pair's gate capacitances against the output's own
    // capacitance, to which a pfet gate (kick_cap) adds. The gate-source part is taken as the mean of its
    // values at the two ends of the swing. The input pair's gate-drain capacitance carries a share of the
    // kick to the integrator output, and the kick also lowers the input pair's drain in reset.
    let reset_leak = design.comparator.reset_leak_na * 1e-9;
    let latch_reset_v = (out + d.latch_input.vgs_for(0.5 * reset_leak, None, 0.0)?).min(vdd);
    let latch_off = d
        .latch_input
        .small(latch_reset_v - out, latch_reset_v, vdd - latch_reset_v)?;
    let kick_charge = 0.5 * (latch_off.cgs + latch_input.cgs) * (vdd - latch_reset_v) + latch_input.cgd * vdd;

    // INPUT CAPACITANCE
    // One input is driven and the other held. The tail node follows the driven gate by about half, and its
    // own preamplifier output falls by half the preamplifier gain, which multiplies the gate-drain part.
    let follow = input.gm / (2.0 * (input.gm + input.gmb));
    let input_f = (input.cgg - input.cgs - input.cgd) + input.cgs * (1.0 - follow) + input.cgd * (1.0 + 0.5 * gain);

    let figures = Figures {
        tail_current_a: tail_current,
        tail_v,
        preamp_out_v: out,
        saturation_v: f64::NAN,
        gain,
        sigma_input_v: sigma_input,
        sigma_load_v: sigma_load,
        sigma_latch_v: sigma_latch,
        sigma_v: sigma,
        latch_reset_v,
        kick_v: f64::NAN,
        delay_s: delay(OVERDRIVE_V),
        delay_small_s: delay(requirements.resolve_input_v),
        buffer_load_f: buffer_load,
        buffer_delay_s: buffer_s,
        input_f,
        supply_a: ibias + tail_current,
    };
    Ok(LatchSide {
        figures,
        kick_charge,
        latch_cgg: latch_input.cgg,
    })
}

fn with_kick_cap(
    design: &Design,
    corner: &Corner,
    d: &Parts,
    point: &Preamp,
    side: &LatchSide,
    requirements: &Requirements,
) -> Result<Figures> {
    let (out, input, load) = (point.out_v, point.input, point.load);
    let c_preamp_out = gate_cap_f(&d.kick_cap, corner.vdd - out)? + load.cgg - load.cgd
        + junction_f(design, &d.load)
        + input.cgd
        + junction_f(design, &d.input)
        + side.latch_cgg;
    let kick_out = side.kick_charge / c_preamp_out;
    Ok(Figures {
        saturation_v: out - kick_out - point.tail_v - input.vdsat,
        kick_v: input.cgd * kick_out / (requirements.c_int_f + input.cgd),
        ..side.figures.clone()
    })
}

// CONSTRAINTS
#[derive(Debug, Clone, PartialEq)]
pub struct Shortfall {
    pub corner: String,
    pub constraint: &'static str,
    pub figure: f64,
    pub bound: f64,
    pub at_most: bool,
}

impl Shortfall {
    // How far the figure lies on the wrong side of its bound
    pub fn excess(&self) -> f64 {
        match self.at_most {
            true => self.figure - self.bound,
            false => self.bound - self.figure,
        }
    }
}

// Each check is a constraint, its figure, its bound and whether the bound is an upper one
fn judge(corner: &str, checks: &[(&'static str, f64, f64, bool)]) -> Vec<Shortfall> {
    let mut found = Vec::new();
    for &(constraint, figure, bound, at_most) in checks {
        let holds = if at_most { figure <= bound } else { figure >= bound };
        if !holds {
            found.push(Shortfall {
                corner: corner.to_string(),
                constraint,
                figure,
                bound,
                at_most,
            });
        }
    }
    found
}

pub fn shortfalls(corner: &str, figures: &Figures, requirements: &Requirements) -> Vec<Shortfall> {
    judge(
        corner,
        &[
            ("offset sigma (V)", figures.sigma_v, requirements.sigma_max_v, true),
            ("kickback (V)", figures.kick_v, requirements.kick_max_v, true),
            (
                "resolve time (s)",
                figures.delay_small_s,
                requirements.resolve_time_s,
                true,
            ),
            ("tail voltage (V)", figures.tail_v, requirements.tail_min_v, false),
            (
                "input pair above vdsat (V)",
                figures.saturation_v,
                requirements.saturation_margin_v,
                false,
            ),
            ("supply current (A)", figures.supply_a, requirements.supply_max_a, true),
        ],
    )
}

// The constraints that no latch side can change, at one corner: the tail voltage, the supply current and the
// offset of the input pair and loads. Input pair above vdsat and resolve time are left to the whole
// comparator, because the latch side's kick and gain move them.
pub fn preamp_shortfalls(
    design: &Design,
    corner: &Corner,
    tables: &CornerTables,
    mismatch: &Mismatch,
    sizes: &Sizes,
    point: &Preamp,
    requirements: &Requirements,
) -> Result<Vec<Shortfall>> {
    let d = parts(sizes, tables)?;
    let (sigma_input, sigma_load) = preamp_sigmas(&d, point, mismatch)?;
    let supply = design.conditions.ibias_ua * 1e-6 + point.tail_current_a;
    Ok(judge(
        &corner.name,
        &[
            (
                "offset sigma (V)",
                sigma_input.hypot(sigma_load),
                requirements.sigma_max_v,
                true,
            ),
            ("tail voltage (V)", point.tail_v, requirements.tail_min_v, false),
            ("supply current (A)", supply, requirements.supply_max_a, true),
        ],
    ))
}

// The least excess seen for each constraint, and of equal excesses the first
#[derive(Debug, Clone, Default)]
pub struct Nearest(pub BTreeMap<&'static str, Shortfall>);

impl Nearest {
    pub fn keep(&mut self, found: &[Shortfall]) {
        for s in found {
            if self.0.get(s.constraint).is_none_or(|kept| s.excess() < kept.excess()) {
                self.0.insert(s.constraint, s.clone());
            }
        }
    }
}

// Shortfalls of a run of candidates, from which a Nearest comes out as if it had kept each in turn. A figure
// that is not a number has no excess that another can beat, so it holds its place once kept, and each
// constraint keeps its first shortfall as well as the first of least excess.
#[derive(Debug, Clone, Default)]
pub struct NearestRun {
    first: BTreeMap<&'static str, Shortfall>,
    least: Nearest,
}

impl NearestRun {
    pub fn keep(&mut self, found: &[Shortfall]) {
        for s in found {
            self.first.entry(s.constraint).or_insert_with(|| s.clone());
            if !s.excess().is_nan() {
                self.least.keep(std::slice::from_ref(s));
            }
        }
    }
}

impl Nearest {
    pub fn join(&mut self, run: &NearestRun) {
        for (constraint, first) in &run.first {
            self.keep(std::slice::from_ref(first));
            if let Some(least) = run.least.0.get(constraint) {
                self.keep(std::slice::from_ref(least));
            }
        }
    }
}

// PICKS
const BATCH_PER_THREAD: usize = 32; // trials that each thread gets in a batch

// Candidates go in order of area, and those of equal area in the order given
pub fn by_area<T>(candidates: &mut [(f64, T)]) {
    candidates.sort_by(|x, y| x.0.total_cmp(&y.0));
}

// The candidate that completes at the least area, from a list in order of area. None completes below its own
// area with the base and the least rest, so the first whose sum cannot beat the best so far ends the search.
// A batch of candidates is tried in parallel against the best area at its start, and the trials are taken in
// order until one lowers that area. The search then goes on from the next candidate with a new batch, so every
// trial taken saw the bound that a search one by one would have given it.
pub fn least_complete<T: Sync, R: Send, X>(
    sorted: &[(f64, T)],
    base: f64,
    rest: f64,
    trial: impl Fn(&(f64, T), f64) -> R + Sync,
    mut take: impl FnMut(R) -> Result<Option<(f64, X)>>,
) -> Result<Option<(f64, X)>> {
    let batch = BATCH_PER_THREAD * rayon::current_num_threads();
    let mut best: Option<(f64, X)> = None;
    let mut next = 0;
    loop {
        let bound = best.as_ref().map_or(f64::INFINITY, |found| found.0);
        let ahead = &sorted[next..sorted.len().min(next + batch)];
        let reach = ahead
            .iter()
            .position(|candidate| base + candidate.0 + rest >= bound)
            .unwrap_or(ahead.len());
        if reach == 0 {
            return Ok(best);
        }
        let trials: Vec<R> = ahead[..reach]
            .par_iter()
            .map(|candidate| trial(candidate, bound))
            .collect();
        for made in trials {
            next += 1;
            if let Some(found) = take(made)?
                && found.0 < bound
            {
                best = Some(found);
                break;
            }
        }
    }
}

// The first candidate that completes, from a list in order of area, if its area with the base lies below
// the bound
pub fn first_complete<T, X>(
    sorted: &[(f64, T)],
    base: f64,
    bound: f64,
    mut complete: impl FnMut(&T) -> Result<Option<X>>,
) -> Result<Option<X>> {
    for (area, candidate) in sorted {
        if base + area >= bound {
            break;
        }
        if let Some(found) = complete(candidate)? {
            return Ok(Some(found));
        }
    }
    Ok(None)
}

// TABLE RANGE
// Every length that the search gives a group must lie within the length axes at every corner, so that no
// candidate is refused for that alone. Every node lies between ground and vdd, so the vsb, vgs and vds
// axes must span that range.
pub fn within_tables(design: &Design, corners: &[Corner], tables: &[CornerTables]) -> Result<()> {
    let Some(reference) = tables.first() else {
        return fail("comparator: no table sets to search");
    };
    let mut lengths = reference.nfet.axes[0].clone();
    lengths.extend(fixed_sizes(design).iter().map(|(_, size)| size.l_um));
    for (corner, set) in corners.iter().zip(tables) {
        for table in [&set.nfet, &set.pfet] {
            let axis = &table.axes[0];
            let (first, last) = (axis[0], axis[axis.len() - 1]);
            if let Some(outside) = lengths.iter().find(|&&l_um| l_um < first || l_um > last) {
                return fail(format!(
                    "no comparator can be sized from these tables: L = {} um at {} is outside {}'s l_um range {} to {} um",
                    outside,
                    corner.name,
                    table.path.display(),
                    first,
                    last
                ));
            }
        }
        let voltages = [("ground", 0.0), ("vdd", corner.vdd), ("VCM", design.conditions.vcm_v)];
        if let Some(miss) = set.outside_axes(&corner.name, &[(1, "vsb"), (2, "vgs"), (3, "vds")], &voltages) {
            return fail(format!("no comparator can be sized from these tables: {}", miss));
        }
    }
    Ok(())
}

// SEARCH
// The preamplifier's operating point depends only on its own groups. Preamplifiers go in order of area, each
// is solved once per corner and must meet the constraints that no latch side can change, and then the latch
// side of least area that completes it is found. A preamplifier whose area with the least latch side cannot
// beat the best comparator so far ends the search. A candidate whose evaluation fails is passed over and
// counted with its stage and first message.
pub const INPUT_FINGERS: [u32; 6] = [1, 2, 3, 4, 6, 8];
pub const LOAD_FINGERS: [u32; 4] = [1, 2, 3, 4];
pub const TAIL_FINGERS: [u32; 2] = [1, 2];
pub const CAP_FINGERS: [u32; 4] = [1, 2, 3, 4];
const MIRROR_L_MIN_UM: f64 = 1.0;

#[derive(Debug, Clone)]
pub struct Sized {
    pub sizes: Sizes,
    pub area_um2: f64,
    pub figures: Vec<Figures>,
    pub preamps_tried: usize,
    pub skipped: Skipped,
}

// One preamplifier tried against an area bound, with what it skipped and fell short by
#[derive(Default)]
struct Trial {
    tried: bool,
    nearest: NearestRun,
    skipped: Skipped,
    completed: Option<(f64, Sized)>,
}

fn choices(lengths: &[f64], fingers: &[u32], most: u32, width: f64) -> Vec<Size> {
    let mut all = Vec::new();
    for &l_um in lengths {
        for &count in fingers.iter().filter(|&&count| count <= most) {
            all.push(Size {
                l_um,
                finger_w_um: width,
                fingers: count,
            });
        }
    }
    all
}

pub fn fixed_sizes(design: &Design) -> Vec<(&'static str, Size)> {
    let rules = &design.comparator;
    let logic = |fingers: u32| Size {
        l_um: rules.logic_l_um,
        finger_w_um: design.layout.finger_w_um,
        fingers,
    };
    vec![
        ("latch_tail", logic(rules.latch_tail_fingers)),
        ("latch_p", logic(1)),
        ("latch_n", logic(1)),
        ("reset", logic(1)),
        ("clock_p", logic(1)),
        ("clock_n", logic(1)),
        ("buffer_p", logic(1)),
        ("buffer_n", logic(1)),
        ("logic_p", logic(1)),
        ("logic_n", logic(1)),
    ]
}

pub fn size_comparator(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    pelgroms: &[(Pelgrom, Pelgrom)],
    requirements: &Requirements,
) -> Result<Sized> {
    if tables.len() != corners.len() || pelgroms.len() != corners.len() || corners.is_empty() {
        return fail(format!(
            "{} corners, {} table sets and {} mismatch fits",
            corners.len(),
            tables.len(),
            pelgroms.len()
        ));
    }
    within_tables(design, corners, tables)?;
    let lengths: Vec<f64> = tables[0].nfet.axes[0].clone();
    let width = design.layout.finger_w_um;
    let most = design.comparator.max_fingers;
    let sd = design.layout.sd_length_um;
    let mirror_lengths: Vec<f64> = lengths.iter().copied().filter(|&l| l >= MIRROR_L_MIN_UM).collect();
    let fixed: Sizes = fixed_sizes(design)
        .iter()
        .map(|(name, size)| (name.to_string(), *size))
        .collect();
    let fixed_area = area_um2(&fixed, sd);

    // PREAMPLIFIERS AND LATCH SIDES BY AREA
    let mut preamps = Vec::new();
    for tail in choices(&mirror_lengths, &TAIL_FINGERS, most, width) {
        for input in choices(&lengths, &INPUT_FINGERS, most, width) {
            for load in choices(&lengths, &LOAD_FINGERS, most, width) {
                let bias = Size { fingers: 1, ..tail };
                let area = 2.0 * input.area_um2(sd) + 2.0 * load.area_um2(sd) + tail.area_um2(sd) + bias.area_um2(sd);
                preamps.push((area, (tail, input, load)));
            }
        }
    }
    by_area(&mut preamps);
    let latch_pairs = choices(&lengths, &INPUT_FINGERS, most, width);
    let mut latches = Vec::new();
    for (pair, latch) in latch_pairs.iter().enumerate() {
        for cap in choices(&lengths, &CAP_FINGERS, most, width) {
            latches.push((2.0 * latch.area_um2(sd) + 2.0 * cap.area_um2(sd), (pair, cap)));
        }
    }
    by_area(&mut latches);
    let Some(&(least_latch, (first_pair, first_cap))) = latches.first() else {
        return fail(format!("comparator: no latch side of at most {} fingers a group", most));
    };

    // EACH PREAMPLIFIER
    let try_preamp = |&(preamp_area, (tail, input, load)): &(f64, (Size, Size, Size)), bound: f64| -> Result<Trial> {
        let mut trial = Trial::default();

        // The input pair alone must meet the offset target at its worst corner, which needs no tables
        let input_w = input.finger_w_um * input.fingers as f64;
        let mut alone: Option<(f64, &Corner)> = None;
        for (corner, (nfet, _)) in corners.iter().zip(pelgroms) {
            let sigma = nfet.sigma_dvt_v(input.l_um, input_w)?;
            if alone.is_none_or(|(worst, _)| sigma > worst) {
                alone = Some((sigma, corner));
            }
        }
        if let Some((sigma, corner)) = alone {
            let found = judge(
                &corner.name,
                &[("offset sigma (V)", sigma, requirements.sigma_max_v, true)],
            );
            if !found.is_empty() {
                trial.nearest.keep(&found);
                return Ok(trial);
            }
        }
        trial.tried = true;

        // The preamplifier reads none of the latch side, which stays the least until one is chosen
        let mut sizes = fixed.clone();
        sizes.insert("tail".into(), tail);
        sizes.insert("bias".into(), Size { fingers: 1, ..tail });
        sizes.insert("input".into(), input);
        sizes.insert("load".into(), load);
        sizes.insert("latch_input".into(), latch_pairs[first_pair]);
        sizes.insert("kick_cap".into(), first_cap);

        // Operating points and what no latch side can change
        let mut bases = Vec::new();
        let mut points = Vec::new();
        for (c, corner) in corners.iter().enumerate() {
            let d = parts(&sizes, &tables[c])?;
            match preamp(design, corner, &d) {
                Ok(point) => points.push(point),
                Err(error) => {
                    trial.skipped.count("preamplifier operating points", &error);
                    return Ok(trial);
                }
            }
            bases.push(d);
        }
        let mut own = Vec::new();
        for (c, corner) in corners.iter().enumerate() {
            let mismatch = Mismatch {
                nfet: &pelgroms[c].0,
                pfet: &pelgroms[c].1,
            };
            match preamp_shortfalls(design, corner, &tables[c], &mismatch, &sizes, &points[c], requirements) {
                Ok(found) => own.extend(found),
                Err(error) => {
                    trial.skipped.count("preamplifier offsets", &error);
                    return Ok(trial);
                }
            }
        }
        if !own.is_empty() {
            trial.nearest.keep(&own);
            return Ok(trial);
        }

        // The latch side of least area that completes it
        let mut sides: Vec<Vec<Option<Result<LatchSide>>>> = corners
            .iter()
            .map(|_| latch_pairs.iter().map(|_| None).collect())
            .collect();
        let completed = first_complete(&latches, fixed_area + preamp_area, bound, |&(pair, cap)| {
            let mut figures = Vec::new();
            for (c, corner) in corners.iter().enumerate() {
                let mut d = bases[c];
                d.latch_input.size = latch_pairs[pair];
                d.kick_cap.size = cap;
                let mismatch = Mismatch {
                    nfet: &pelgroms[c].0,
                    pfet: &pelgroms[c].1,
                };
                let side = sides[c][pair]
                    .get_or_insert_with(|| latch_side(design, corner, &d, &points[c], &mismatch, requirements));
                let whole = match side {
                    Ok(side) => with_kick_cap(design, corner, &d, &points[c], side, requirements),
                    Err(error) => Err(error.clone()),
                };
                let f = match whole {
                    Ok(f) => f,
                    Err(error) => {
                        trial.skipped.count("latch sides", &error);
                        return Ok(None);
                    }
                };
                let found = shortfalls(&corner.name, &f, requirements);
                if !found.is_empty() {
                    trial.nearest.keep(&found);
                    return Ok(None);
                }
                figures.push(f);
            }
            Ok(Some((pair, cap, figures)))
        })?;
        if let Some((pair, cap, figures)) = completed {
            sizes.insert("latch_input".into(), latch_pairs[pair]);
            sizes.insert("kick_cap".into(), cap);
            let area = area_um2(&sizes, sd);
            let sized = Sized {
                area_um2: area,
                sizes,
                figures,
                preamps_tried: 0,
                skipped: Skipped::default(),
            };
            trial.completed = Some((area, sized));
        }
        Ok(trial)
    };

    // Trials are taken in order of area, so the counts and nearest figures are those of a search one by one
    let mut nearest = Nearest::default();
    let mut skipped = Skipped::default();
    let mut tried = 0;
    let best = least_complete(&preamps, fixed_area, least_latch, try_preamp, |trial: Result<Trial>| {
        let trial = trial?;
        tried += usize::from(trial.tried);
        nearest.join(&trial.nearest);
        skipped.join(&trial.skipped);
        Ok(trial.completed)
    })?;

    if let Some((_, mut sized)) = best {
        sized.preamps_tried = tried;
        sized.skipped = skipped;
        return Ok(sized);
    }
    if nearest.0.is_empty() && !skipped.is_empty() {
        return skipped.only_errors("comparator");
    }
    let mut message = format!(
        "no comparator of at most {} fingers a group meets every constraint ({} preamplifiers tried);",
        most, tried
    );
    for (constraint, s) in &nearest.0 {
        message.push_str(&format!(
            " {} came nearest at {:.4e} against {:.4e} ({});",
            constraint, s.figure, s.bound, s.corner
        ));
    }
    if !skipped.is_empty() {
        message.push_str(&format!(" {}", skipped.describe()));
    }
    fail(message.trim_end_matches(';').to_string())
}

// SIZING FILE
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ComparatorCorner {
    pub offset_sigma_mv: f64,
    pub input_sigma_mv: f64,
    pub load_sigma_mv: f64,
    pub latch_sigma_mv: f64,
    pub preamp_gain: f64,
    pub kickback_uv: f64,
    pub delay_ns: f64,
    pub delay_small_ns: f64,
    pub buffer_load_ff: f64,
    pub buffer_delay_ps: f64,
    pub input_ff: f64,
    pub tail_v: f64,
    pub preamp_out_v: f64,
    pub latch_reset_v: f64,
    pub supply_ua: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ComparatorSizing {
    pub sd_length_um: f64,
    pub area_um2: f64,
    pub sigma_max_mv: f64,
    pub step_min_mv: f64,
    pub kickback_max_uv: f64,
    pub c_int_ff: f64,
    pub resolve_input_mv: f64,
    pub resolve_time_ns: f64,
    pub clock_half_ns: f64,
    pub group: Vec<Group>,
    pub predicted: BTreeMap<String, ComparatorCorner>,
}

impl ComparatorSizing {
    pub fn check(&self, source: &str, corners: &[String]) -> Result<()> {
        let at = format!("{}: comparator", source);
        for (key, value, range) in [
            ("sd_length_um", self.sd_length_um, Range::open_closed(0.0, 10.0)),
            ("area_um2", self.area_um2, Range::open(0.0, 1e6)),
            ("sigma_max_mv", self.sigma_max_mv, Range::open(0.0, 1e3)),
            ("step_min_mv", self.step_min_mv, Range::open(0.0, 1e3)),
            ("kickback_max_uv", self.kickback_max_uv, Range::open(0.0, 1e6)),
            ("c_int_ff", self.c_int_ff, Range::open(0.0, 1e6)),
            ("resolve_input_mv", self.resolve_input_mv, Range::open(0.0, 1e3)),
            ("resolve_time_ns", self.resolve_time_ns, Range::open(0.0, 1e9)),
            (
                "clock_half_ns",
                self.clock_half_ns,
                Range::closed(self.resolve_time_ns, 1e9),
            ),
        ] {
            range.check(&at, key, value)?;
        }
        let expected: Vec<&str> = GROUPS.iter().map(|g| g.0).collect();
        check_groups(&at, &self.group, &expected, self.predicted.keys(), corners)?;
        for (corner, figures) in &self.predicted {
            let place = format!("{}.predicted.{}", at, corner);
            for (key, value, range) in [
                ("offset_sigma_mv", figures.offset_sigma_mv, Range::open(0.0, 1e3)),
                ("input_sigma_mv", figures.input_sigma_mv, Range::open(0.0, 1e3)),
                ("load_sigma_mv", figures.load_sigma_mv, Range::closed(0.0, 1e3)),
                ("latch_sigma_mv", figures.latch_sigma_mv, Range::closed(0.0, 1e3)),
                ("preamp_gain", figures.preamp_gain, Range::open(0.0, 1e6)),
                ("kickback_uv", figures.kickback_uv, Range::closed(0.0, 1e6)),
                ("delay_ns", figures.delay_ns, Range::open(0.0, 1e9)),
                ("delay_small_ns", figures.delay_small_ns, Range::open(0.0, 1e9)),
                ("buffer_load_ff", figures.buffer_load_ff, Range::open(0.0, 1e6)),
                (
                    "buffer_delay_ps",
                    figures.buffer_delay_ps,
                    Range::open(0.0, 1e3 * figures.delay_ns),
                ),
                ("input_ff", figures.input_ff, Range::open(0.0, 1e6)),
                ("tail_v", figures.tail_v, Range::closed(0.0, 2.0)),
                ("preamp_out_v", figures.preamp_out_v, Range::closed(0.0, 2.0)),
                ("latch_reset_v", figures.latch_reset_v, Range::closed(0.0, 2.0)),
                ("supply_ua", figures.supply_ua, Range::open(0.0, 1e6)),
            ] {
                range.check(&place, key, value)?;
            }
            let parts =
                (figures.input_sigma_mv.powi(2) + figures.load_sigma_mv.powi(2) + figures.latch_sigma_mv.powi(2))
                    .sqrt();
            if (parts - figures.offset_sigma_mv).abs() > 1e-3 * figures.offset_sigma_mv {
                return fail(format!(
                    "{}: offset_sigma_mv = {} is not the root sum of squares of its parts, {:.6}",
                    place, figures.offset_sigma_mv, parts
                ));
            }
        }
        Ok(())
    }

    pub fn group(&self, name: &str) -> Result<&Group> {
        self.group
            .iter()
            .find(|g| g.name == name)
            .ok_or_else(|| Error(format!("sizing has no comparator group '{}'", name)))
    }

    pub fn sizes(&self) -> Sizes {
        self.group.iter().map(|g| (g.name.clone(), g.size())).collect()
    }

    // The OTA drives one input, and its load takes the greatest of the corners
    pub fn input_load_f(&self) -> Result<f64> {
        let values: Vec<f64> = self.predicted.values().map(|f| f.input_ff).collect();
        if let Some((corner, figures)) = self
            .predicted
            .iter()
            .find(|(_, f)| !f.input_ff.is_finite() || f.input_ff <= 0.0)
        {
            return Err(Error(format!(
                "the comparator's predicted input capacitance at {} is {} fF, not a positive number",
                corner, figures.input_ff
            )));
        }
        greatest(&values)
            .map(|index| values[index] * 1e-15)
            .ok_or_else(|| Error("the comparator has no predicted input capacitance".into()))
    }

    pub fn predicted_sigma_mv(&self, corner: &str) -> Result<f64> {
        self.predicted
            .get(corner)
            .map(|figures| figures.offset_sigma_mv)
            .ok_or_else(|| Error(format!("the comparator has no prediction for corner '{}'", corner)))
    }
}

pub fn comparator_sizing(
    design: &Design,
    corners: &[Corner],
    sized: &Sized,
    requirements: &Requirements,
) -> ComparatorSizing {
    let group = GROUPS
        .iter()
        .map(|(name, _)| {
            let size = sized.sizes[*name];
            Group {
                name: name.to_string(),
                l_um: size.l_um,
                finger_w_um: size.finger_w_um,
                fingers: size.fingers,
            }
        })
        .collect();
    let predicted = corners
        .iter()
        .zip(&sized.figures)
        .map(|(corner, f)| {
            let input = round_sig(f.sigma_input_v * 1e3, 6);
            let load = round_sig(f.sigma_load_v * 1e3, 6);
            let latch = round_sig(f.sigma_latch_v * 1e3, 6);
            (
                corner.name.clone(),
                ComparatorCorner {
                    offset_sigma_mv: round_sig((input * input + load * load + latch * latch).sqrt(), 6),
                    input_sigma_mv: input,
                    load_sigma_mv: load,
                    latch_sigma_mv: latch,
                    preamp_gain: round_sig(f.gain, 5),
                    kickback_uv: round_sig(f.kick_v * 1e6, 4),
                    delay_ns: round_sig(f.delay_s * 1e9, 4),
                    delay_small_ns: round_sig(f.delay_small_s * 1e9, 4),
                    buffer_load_ff: round_sig(f.buffer_load_f * 1e15, 4),
                    buffer_delay_ps: round_sig(f.buffer_delay_s * 1e12, 4),
                    input_ff: round_sig(f.input_f * 1e15, 4),
                    tail_v: round_sig(f.tail_v, 4),
                    preamp_out_v: round_sig(f.preamp_out_v, 4),
                    latch_reset_v: round_sig(f.latch_reset_v, 4),
                    supply_ua: round_sig(f.supply_a * 1e6, 4),
                },
            )
        })
        .collect();
    ComparatorSizing {
        sd_length_um: design.layout.sd_length_um,
        area_um2: round_sig(sized.area_um2, 6),
        sigma_max_mv: round_sig(requirements.sigma_max_v * 1e3, 6),
        step_min_mv: round_sig(requirements.step_min_v * 1e3, 6),
        kickback_max_uv: round_sig(requirements.kick_max_v * 1e6, 6),
        c_int_ff: round_sig(requirements.c_int_f * 1e15, 6),
        resolve_input_mv: round_sig(requirements.resolve_input_v * 1e3, 6),
        resolve_time_ns: round_sig(requirements.resolve_time_s * 1e9, 6),
        clock_half_ns: round_sig(0.5e9 / design.conditions.clock_hz, 6),
        group,
        predicted,
    }
}

// REPORT
pub fn report(sizing: &ComparatorSizing, corners: &[String]) -> String {
    let mut text = format!(
        "comparator: {:.1} um2, offset sigma at most {:.3} mV, kickback at most {:.1} uV ({:.3} mV step, {:.1} fF at the integrator output)\n",
        sizing.area_um2, sizing.sigma_max_mv, sizing.kickback_max_uv, sizing.step_min_mv, sizing.c_int_ff
    );
    text.push_str("group        L_um  fingers\n");
    for group in &sizing.group {
        text.push_str(&format!("{:<12} {:>5} {:>8}\n", group.name, group.l_um, group.fingers));
    }
    text.push_str(
        "corner     sigma_mv  input  load  latch   gain  kick_uv  delay_ns  resolve_ns  buffer_fF  buffer_ps  supply_uA\n",
    );
    for corner in corners {
        if let Some(f) = sizing.predicted.get(corner) {
            text.push_str(&format!(
                "{:<10} {:>8.3} {:>6.3} {:>5.3} {:>6.3} {:>6.2} {:>8.1} {:>9.2} {:>11.2} {:>10.2} {:>10.1} {:>10.2}\n",
                corner,
                f.offset_sigma_mv,
                f.input_sigma_mv,
                f.load_sigma_mv,
                f.latch_sigma_mv,
                f.preamp_gain,
                f.kickback_uv,
                f.delay_ns,
                f.delay_small_ns,
                f.buffer_load_ff,
                f.buffer_delay_ps,
                f.supply_ua
            ));
        }
    }
    text
}
