use crate::comparator::{self, ComparatorSizing};
use crate::device::Group;
use crate::error::{Error, Result};
use crate::ota::{self, OtaSizing};
use crate::size::Sizing;
use crate::switches::{Body, Gate};
use crate::table::Polarity;

// The body's net decides the well a device is drawn in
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

// Both the netlister and the tiler read this one description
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
    let sized = &sizing.switches;
    let mut devices = Vec::new();
    let mut add = |name: String, polarity, fingers, drain: &str, gate: String, source: &str, body: &str, region| {
        devices.push(Device {
            name,
            polarity,
            fingers,
            w_um: sized.finger_w_um,
            l_um: sized.l_um,
            drain: drain.to_string(),
            gate,
            source: source.to_string(),
            body: body.to_string(),
            region,
        })
    };

    // INVERTERS
    for inverter in &sized.inverter {
        let (input, output) = (&inverter.input, &inverter.output);
        let name = &inverter.name;
        add(
            format!("{}_p", name),
            Polarity::P,
            inverter.pfet_fingers,
            output,
            input.clone(),
            "VDD",
            "VDD",
            Region::VddWell,
        );
        add(
            format!("{}_n", name),
            Polarity::N,
            inverter.nfet_fingers,
            output,
            input.clone(),
            "VSS",
            "VSS",
            Region::Substrate,
        );
    }

    // THROWS
    for throw in &sized.throw {
        let select = format!("S{}SEL", throw.switch);
        let complement = format!("{}B", select);
        let (nfet_gate, pfet_gate) = if throw.position == 1 {
            (select.clone(), complement)
        } else {
            (complement, select.clone())
        };
        let (nfet_body, pfet_body, nfet_region, pfet_region) = match throw.body {
            Body::Vcm => ("VCM", "VCM", Region::IsolatedPwell, Region::VcmWell),
            _ => ("VSS", "VDD", Region::Substrate, Region::VddWell),
        };
        let (node, to) = (&throw.node, &throw.to);
        if throw.gate != Gate::Nfet {
            let name = format!("{}_p", throw.name);
            add(
                name,
                Polarity::P,
                throw.pfet_fingers,
                node,
                pfet_gate,
                to,
                pfet_body,
                pfet_region,
            );
        }
        if throw.gate != Gate::Pfet {
            let name = format!("{}_n", throw.name);
            add(
                name,
                Polarity::N,
                throw.nfet_fingers,
                node,
                nfet_gate,
                to,
                nfet_body,
                nfet_region,
            );
        }
    }

    Block {
        name: "switches".to_string(),
        ports: SWITCH_PORTS.iter().map(|p| p.to_string()).collect(),
        devices,
        sd_length_um: sized.sd_length_um,
    }
}

// A device of a grouped cell takes its group's size, and sits in the VDD well or the substrate
fn grouped_device(
    (name, drain, gate, source, body): (&str, &str, &str, &str, &str),
    polarity: Polarity,
    size: &Group,
    fingers: u32,
) -> Device {
    Device {
        name: name.to_string(),
        polarity,
        fingers,
        w_um: size.finger_w_um,
        l_um: size.l_um,
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        body: body.to_string(),
        region: if polarity == Polarity::P {
            Region::VddWell
        } else {
            Region::Substrate
        },
    }
}

pub fn ota(sized: &OtaSizing) -> Result<Block> {
    let mut devices = Vec::new();
    for (name, group, drain, gate, source, body) in ota::DEVICES {
        let size = sized.group(group)?;
        let polarity = ota::group_polarity(group).ok_or_else(|| Error(format!("no OTA group '{}'", group)))?;
        devices.push(grouped_device(
            (name, drain, gate, source, body),
            polarity,
            size,
            size.fingers,
        ));
    }
    Ok(Block {
        name: "ota".to_string(),
        ports: ota::OTA_PORTS.iter().map(|p| p.to_string()).collect(),
        devices,
        sd_length_um: sized.sd_length_um,
    })
}

pub fn comparator(sized: &ComparatorSizing) -> Result<Block> {
    let mut devices = Vec::new();
    for (name, group, drain, gate, source, body) in comparator::DEVICES {
        let size = sized.group(group)?;
        let polarity =
            comparator::group_polarity(group).ok_or_else(|| Error(format!("no comparator group '{}'", group)))?;
        devices.push(grouped_device(
            (name, drain, gate, source, body),
            polarity,
            size,
            size.fingers,
        ));
    }
    Ok(Block {
        name: "comparator".to_string(),
        ports: comparator::COMPARATOR_PORTS.iter().map(|p| p.to_string()).collect(),
        devices,
        sd_length_um: sized.sd_length_um,
    })
}
