function fail(message) {
    printf "mismatch.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

function fail_in(file, message) {
    printf "mismatch.awk: %s: %s\n", file, message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    if (text !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) fail("bad value " text " in line " FNR)
    return text + 0
}

function close_to(value, expected) {
    return value - expected <= 1e-9 * expected && expected - value <= 1e-9 * expected
}

# Magnitude of a diode voltage, whose sign is fixed by the device type
function magnitude(file, name,    value) {
    if (!((file, name) in voltage)) fail_in(path[file], "no value for v(" name ")")
    value = voltage[file, name]
    if (type == "p") value = -value
    if (value <= 0) fail_in(path[file], "v(" name ") = " voltage[file, name] " has the wrong sign")
    return value
}

# Threshold and current factor from two points on sqrt(I) = sqrt(beta / 2) (VGS - Vth)
function extract(name, gain,    low, high, slope) {
    low = magnitude(1, name)
    high = magnitude(2, name)
    if (high <= low) fail_in(path[2], "v(" name ") does not rise with the current")
    slope = (sqrt(id_high * gain) - sqrt(id_low * gain)) / (high - low)
    threshold = low - sqrt(id_low * gain) / slope
    beta = 2 * slope * slope
    if (low - threshold < least_overdrive_v)
        fail_in(path[1], sprintf("v(%s) is %.4f V over its threshold, below the %s V of strong inversion", name,
            low - threshold, least_overdrive_v))
    if (high > most_vgs_v)
        fail_in(path[2], sprintf("|v(%s)| = %.4f V is above %s V", name, high, most_vgs_v))
    if (low - threshold < least_overdrive) least_overdrive = low - threshold
    if (high > most_vgs) most_vgs = high
}

BEGIN {
    if (type != "n" && type != "p") {
        printf "mismatch.awk: type must be n or p, not '%s'\n", type > "/dev/stderr"
        failed = 1
        exit 1
    }
    least_overdrive = 1e9
}

FNR == 1 {
    files++
    path[files] = FILENAME
    section = ""
}

NF == 0 { next }

/^No\. Variables:/ { declared[files] = number($3); next }
/^No\. Points:/ {
    if (number($3) != 1) fail("holds " $3 " points, an operating point has one")
    next
}
/^Variables:/ { section = "names"; next }
/^Values:/ { section = "values"; slot = 0; next }

section == "names" {
    if (NF != 3 || $1 != slot_count[files] + 0) fail("garbled variable line " FNR)
    name_of[files, slot_count[files]++] = $2
    next
}

section == "values" {
    if (slot >= slot_count[files]) fail("more values than variables in line " FNR)
    name = name_of[files, slot++]
    if (name !~ /^v\(.*\)$/) fail("unexpected variable " name)
    voltage[files, substr(name, 3, length(name) - 3)] = number($NF)
    values[files]++
}

END {
    if (failed) exit 1
    if (files != 2) {
        printf "mismatch.awk: needs low.raw and high.raw, got %d files\n", files > "/dev/stderr"
        exit 1
    }
    for (file = 1; file <= 2; file++) {
        if (!declared[file] || values[file] != declared[file] || slot_count[file] != declared[file])
            fail_in(path[file], "declares " declared[file] " variables and holds " values[file] " values")
    }

    # The control voltage carries the density, so a missed alter shows here.
    control = type == "n" ? "cn" : "cp"
    if (!((1, control) in voltage) || !close_to(voltage[1, control], id_low))
        fail_in(path[1], "v(" control ") is not the low density " id_low)
    if (!((2, control) in voltage) || !close_to(voltage[2, control], id_high))
        fail_in(path[2], "v(" control ") is not the high density " id_high)

    length_count = split(lengths, length_list, " ")
    finger_count = split(finger_counts, finger_list, " ")
    if (length_count == 0 || finger_count == 0 || pairs !~ /^[1-9][0-9]*$/ || finger_w_um <= 0 ||
        least_overdrive_v <= 0 || most_vgs_v <= 0)
        fail_in(path[1], "lengths, finger_counts, pairs, finger_w_um, least_overdrive_v and most_vgs_v must be given")
    for (l = 1; l <= length_count; l++) {
        for (f = 1; f <= finger_count; f++) {
            gain = finger_list[f] * finger_w_um / length_list[l]
            for (k = 1; k <= pairs; k++) {
                stem = sprintf("%s%d_%d_%d", type, length_list[l] * 1000 + 0.5, finger_list[f], k)
                extract(stem "a", gain)
                threshold_a = threshold
                beta_a = beta
                extract(stem "b", gain)
                printf "%s\t%s\t%.6e\t%.6e\n", length_list[l], finger_list[f], threshold_a - threshold, beta_a / beta - 1
                written++
            }
        }
    }
    if (summary != "")
        printf "%d pairs, |VGS| up to %.3f V, overdrive at the low density %.3f V or more\n", written, most_vgs,
            least_overdrive > summary
}
