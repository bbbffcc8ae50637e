use crate::device::Small;
use crate::error::{Result, fail};
use std::f64::consts::PI;

// SMALL-SIGNAL MODEL
// Half the signal reaches the output through the fold node on its own side, and half through the other fold
// node, the mirror and the output-side cascode node. The mirror's input is a loop through its own cascode
// node, which gives 1 / (1 + s/px) with px = gm/C at the gate node, turned into
// (1 + s/py) / (1 + s/px + s^2/(px py)) by the pole py of that cascode node. Poles are in rad/s.
#[derive(Debug, Clone, PartialEq)]
pub struct Response {
    pub gm: f64,
    pub r_out: f64,
    pub c_out: f64,
    pub direct_poles: Vec<f64>,
    pub mirror_poles: Vec<f64>,
    pub mirror_loop: Option<(f64, f64)>,
}

impl Response {
    pub fn dc_gain(&self) -> f64 {
        self.gm * self.r_out
    }

    // Magnitude and phase in degrees, the phase continuous from 0 at DC
    pub fn at(&self, omega: f64) -> (f64, f64) {
        let path = |poles: &[f64]| {
            let (mut re, mut im) = (1.0f64, 0.0f64);
            for &pole in poles {
                // multiply by 1 / (1 + j omega / pole)
                let (a, b) = (1.0, omega / pole);
                let norm = a * a + b * b;
                let (pr, pi) = (a / norm, -b / norm);
                (re, im) = (re * pr - im * pi, re * pi + im * pr);
            }
            (re, im)
        };
        let (dr, di) = path(&self.direct_poles);
        let (mut mr, mut mi) = path(&self.mirror_poles);
        if let Some((gate, cascode)) = self.mirror_loop {
            // (1 + j w/py) / (1 - w^2/(px py) + j w/px)
            let (nr, ni) = (1.0, omega / cascode);
            let (dr2, di2) = (1.0 - omega * omega / (gate * cascode), omega / gate);
            let norm = dr2 * dr2 + di2 * di2;
            let (lr, li) = ((nr * dr2 + ni * di2) / norm, (ni * dr2 - nr * di2) / norm);
            (mr, mi) = (mr * lr - mi * li, mr * li + mi * lr);
        }
        let (br, bi) = (0.5 * (dr + mr), 0.5 * (di + mi));
        let mut bracket_phase = bi.atan2(br).to_degrees();
        if bracket_phase > 0.0 {
            bracket_phase -= 360.0;
        }
        let output = omega * self.r_out * self.c_out;
        let magnitude = self.gm * self.r_out * (br * br + bi * bi).sqrt() / (1.0 + output * output).sqrt();
        (magnitude, bracket_phase - output.atan().to_degrees())
    }

    // Unity-gain frequency in Hz and the phase margin in degrees
    pub fn unity_gain(&self) -> Result<(f64, f64)> {
        let (mut low, mut high) = (1.0f64, 1e13f64);
        let start = self.at(low).0;
        if start.is_nan() || start <= 1.0 {
            return fail(format!("the OTA's gain {:.3} V/V does not exceed 1", self.dc_gain()));
        }
        if self.at(high).0 >= 1.0 {
            return fail("the OTA's gain stays above 1 beyond 1.6 THz");
        }
        for _ in 0..200 {
            let middle = (low * high).sqrt();
            if self.at(middle).0 > 1.0 {
                low = middle;
            } else {
                high = middle;
            }
            if high / low < 1.0 + 1e-9 {
                break;
            }
        }
        let omega = (low * high).sqrt();
        Ok((omega / (2.0 * PI), 180.0 + self.at(omega).1))
    }
}

// Output resistance of a cascode over a source conductance
pub fn cascode_resistance(cascode: &Small, below: f64) -> f64 {
    let ro = 1.0 / cascode.gds;
    let rs = 1.0 / below;
    ro + rs + (cascode.gm + cascode.gmb) * ro * rs
}

pub fn parallel(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}
