BEGIN {
    tag = "comparator_offset_figures.awk"
    names = "offset_mv hysteresis_mv delay_ns delay_small_ns kickback_uv trip_up_mv trip_down_mv"
    if (point == "" || process == "" || vdd == "" || temp == "" || rescap == "" || seed == "")
        fail("point, process, vdd, temp, rescap and seed must be given")
    keys = point "\t" process "\t" vdd "\t" temp "\t" rescap "\t" seed
}

function check_figures() {
    if (value["delay_ns"] <= 0 || value["delay_small_ns"] <= 0) fail("a decision delay is not positive")
    if (value["hysteresis_mv"] < 0 || value["kickback_uv"] < 0) fail("hysteresis or kickback is negative")
}
