BEGIN {
    tag = "ota_ac_figures.awk"
    names = "gain_db gain_vv gbw_hz pm_deg gain_min_swing_db"
    if (point == "" || process == "" || vdd == "" || temp == "" || rescap == "")
        fail("point, process, vdd, temp and rescap must be given")
    keys = point "\t" process "\t" vdd "\t" temp "\t" rescap
}

function check_figures() {
    if (value["gain_vv"] <= 0 || value["gbw_hz"] <= 0) fail("gain_vv or gbw_hz is not positive")
}
