use crate::size::{Body, Sizing};
use crate::table::Polarity;

/// Where a device's body sits, which decides the well it is drawn in.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Region {
    VddWell,
    Substrate,
    VcmWell,
    IsolatedPwell,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
    pub fingers: u32,
    pub w_um: f64,
    pub l_um: f64,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub region: Region,
}

/// The one description of a cell that both the netlister and the tiler read.
#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub sd_length_um: f64,
}

pub const SWITCH_PORTS: [&str; 11] = [
    "VDD", "VSS", "VCM", "VREF", "P", "R", "Q", "SUM", "S1SEL", "S2SEL", "S3SEL",
];

pub fn switches(sizing: &Sizing) -> Block {
    let s = &sizing.switches;
    let mut devices = Vec::new();
    let device =
        |name: String, polarity, fingers, drain: &str, gate: String, source: &str, body: &str, region| Device {
            name,
            polarity,
            fingers,
            w_um: s.finger_w_um,
            l_um: s.l_um,
            drain: drain.to_string(),
            gate,
            source: source.to_string(),
            body: body.to_string(),
            region,
        };

    for inverter in &s.inverter {
        devices.push(device(
            format!("{}_p", inverter.name),
            Polarity::P,
            inverter.pfet_fingers,
            &inverter.output,
            inverter.input.clone(),
            "VDD",
            "VDD",
            Region::VddWell,
        ));
        devices.push(device(
            format!("{}_n", inverter.name),
            Polarity::N,
            inverter.nfet_fingers,
            &inverter.output,
            inverter.input.clone(),
            "VSS",
            "VSS",
            Region::Substrate,
        ));
    }

    for throw in &s.throw {
        let select = format!("S{}SEL", &throw.name[1..2]);
        let complement = format!("{}B", select);
        let (ngate, pgate) = if throw.position == 1 {
            (select.clone(), complement)
        } else {
            (complement, select.clone())
        };
        let (nbody, pbody, nregion, pregion) = match throw.body {
            Body::Vcm => ("VCM", "VCM", Region::IsolatedPwell, Region::VcmWell),
            _ => ("VSS", "VDD", Region::Substrate, Region::VddWell),
        };
        devices.push(device(
            format!("{}_p", throw.name),
            Polarity::P,
            throw.pfet_fingers,
            &throw.node,
            pgate,
            &throw.to,
            pbody,
            pregion,
        ));
        devices.push(device(
            format!("{}_n", throw.name),
            Polarity::N,
            throw.nfet_fingers,
            &throw.node,
            ngate,
            &throw.to,
            nbody,
            nregion,
        ));
    }

    Block {
        name: "switches".to_string(),
        ports: SWITCH_PORTS.iter().map(|p| p.to_string()).collect(),
        devices,
        sd_length_um: s.sd_length_um,
    }
}
