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

function close_to(value, expected,    scale) {
    scale = expected < 0 ? -expected : expected
    return value - expected <= 1e-9 * scale && expected - value <= 1e-9 * scale
}

function value_of(file, name) {
    if (!((file, name) in vector)) fail_in(path[file], "no value for " name)
    return vector[file, name]
}

# Voltage of a bias node, whose sign is fixed by the device type
function check_bias(file, node, magnitude, what,    expected) {
    expected = type == "n" ? magnitude : -magnitude
    if (!close_to(value_of(file, node), expected))
        fail_in(path[file], sprintf("v(%s) = %s is not the %s %s V", node, vector[file, node], what, expected))
}

# Sums the drain current and gm of the fingers of one device at one point into current and gm
function device(file, stem, fingers,    finger, inner, id) {
    current = 0
    gm = 0
    for (finger = 1; finger <= fingers; finger++) {
        inner = "@m.x" stem "_" finger ".m" model
        id = value_of(file, inner "[id]")
        if (id <= 0) fail_in(path[file], sprintf("%s[id] = %s is not a drain current", inner, id))
        current += id
        gm += value_of(file, inner "[gm]")
    }
}

# gm/ID of one device at one point, refused outside the point's range
function gm_id(file, stem, fingers, least, most,    ratio) {
    device(file, stem, fingers)
    ratio = gm / current
    if (!(ratio >= least && ratio <= most))
        fail_in(path[file], sprintf("%s has gm/ID = %.3f /V, outside %s to %s /V of the %s point", stem, ratio, least,
            most, point_name[file]))
    if (!((file, "least") in extreme) || ratio < extreme[file, "least"]) extreme[file, "least"] = ratio
    if (!((file, "most") in extreme) || ratio > extreme[file, "most"]) extreme[file, "most"] = ratio
    return ratio
}

BEGIN {
    if (type != "n" && type != "p") {
        printf "mismatch.awk: type must be n or p, not '%s'\n", type > "/dev/stderr"
        failed = 1
        exit 1
    }
    model = type == "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"
    point_name[1] = "moderate"
    point_name[2] = "strong"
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

# Node voltages come as v(node), drain currents as i(@m...[id]) and gm bare.
section == "names" {
    if (NF != 3 || $1 != slot_count[files] + 0) fail("garbled variable line " FNR)
    name = $2
    if (name ~ /^[vi]\(.*\)$/) name = substr(name, 3, length(name) - 3)
    name_of[files, slot_count[files]++] = name
    next
}

section == "values" {
    if (slot >= slot_count[files]) fail("more values than variables in line " FNR)
    vector[files, name_of[files, slot++]] = number($NF)
    values[files]++
}

END {
    if (failed) exit 1
    if (files != 2) {
        printf "mismatch.awk: needs moderate.raw and strong.raw, got %d files\n", files > "/dev/stderr"
        exit 1
    }
    for (file = 1; file <= 2; file++) {
        if (!declared[file] || values[file] != declared[file] || slot_count[file] != declared[file])
            fail_in(path[file], "declares " declared[file] " variables and holds " values[file] " values")
    }

    length_count = split(lengths, length_list, " ")
    finger_count = split(finger_counts, finger_list, " ")
    if (length_count == 0 || finger_count == 0 || pairs !~ /^[1-9][0-9]*$/ || vds_v <= 0 ||
        split(vgs_moderate_v, moderate_list, " ") != length_count ||
        split(vgs_strong_v, strong_list, " ") != length_count ||
        !(least_moderate_gm_id > most_strong_gm_id && most_moderate_gm_id > least_moderate_gm_id &&
            most_strong_gm_id > least_strong_gm_id && least_strong_gm_id > 0))
        fail_in(path[1], "lengths, finger_counts, pairs, vds_v, one vgs_moderate_v and vgs_strong_v per length and " \
            "two separate gm/ID ranges must be given")

    # BIAS
    # The gate voltages carry the point, so a missed alter shows here.
    for (file = 1; file <= 2; file++)
        check_bias(file, "d" type, vds_v, "drain voltage")
    for (l = 1; l <= length_count; l++) {
        node = sprintf("g%s%d", type, length_list[l] * 1000 + 0.5)
        check_bias(1, node, moderate_list[l], "moderate gate voltage")
        check_bias(2, node, strong_list[l], "strong gate voltage")
    }

    # PAIRS
    # To first order ln(Ia / Ib) = ln(beta_a / beta_b) - g (Vth_a - Vth_b), with g
    # the pair's mean gm/ID, so the two points give both terms.
    for (l = 1; l <= length_count; l++) {
        for (f = 1; f <= finger_count; f++) {
            for (k = 1; k <= pairs; k++) {
                stem = sprintf("%s%d_%d_%d", type, length_list[l] * 1000 + 0.5, finger_list[f], k)
                for (file = 1; file <= 2; file++) {
                    least = file == 1 ? least_moderate_gm_id : least_strong_gm_id
                    most = file == 1 ? most_moderate_gm_id : most_strong_gm_id
                    ratio_a = gm_id(file, stem "a", finger_list[f], least, most)
                    current_a = current
                    ratio_b = gm_id(file, stem "b", finger_list[f], least, most)
                    log_ratio[file] = log(current_a / current)
                    mean_gm_id[file] = (ratio_a + ratio_b) / 2
                }
                dvt = (log_ratio[2] - log_ratio[1]) / (mean_gm_id[1] - mean_gm_id[2])
                dbeta = exp(log_ratio[1] + mean_gm_id[1] * dvt) - 1
                printf "%s\t%s\t%.6e\t%.6e\n", length_list[l], finger_list[f], dvt, dbeta
                written++
            }
        }
    }
    if (summary != "")
        printf "%d pairs, gm/ID %.2f to %.2f /V at the moderate point and %.2f to %.2f /V at the strong point\n",
            written, extreme[1, "least"], extreme[1, "most"], extreme[2, "least"], extreme[2, "most"] > summary
}
