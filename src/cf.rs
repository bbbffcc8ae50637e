use crate::design::Design;
use crate::error::{Result, fail};

// Units of CF at the low MIM corner, so that N1 VR dC / CF plus 3 sigma of the comparator stays in the swing
pub fn cf_units(design: &Design) -> Result<u32> {
    let conditions = &design.conditions;
    let cf = &design.cf;
    let room = cf.swing_v - 3.0 * cf.comparator_sigma_mv * 1e-3;
    let charge = conditions.n1 as f64 * conditions.vr_v * design.largest_difference_f();
    let units = (charge / (room * cf.unit_low_ff * 1e-15)).ceil();
    if !(1.0..=10000.0).contains(&units) {
        return fail(format!("CF would need {} units of {} fF", units, cf.unit_low_ff));
    }
    Ok(units as u32)
}
