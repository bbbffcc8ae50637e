function fail(message) {
    printf "ota_ac_summary.awk: %s%s\n", (FILENAME == "" ? "" : FILENAME ": "), message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text, what) {
    if (text !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) fail(what " is '" text "', not a number")
    return text + 0
}

function value(line) {
    sub(/^[^=]*=[ \t]*/, "", line)
    gsub(/"/, "", line)
    return line
}

# Ties go to the point whose name sorts first, so the pick does not follow the
# order of the lines.
function least(figure, name, amount) {
    if (!(figure in lowest) || amount < lowest[figure] || (amount == lowest[figure] && name < lowest_point[figure])) {
        lowest[figure] = amount
        lowest_point[figure] = name
    }
}

function verdict(held) {
    return held ? "yes" : "no"
}

function ratio(name, amount) {
    return name in predicted_corner ? sprintf("%.3f", amount) : "none"
}

BEGIN {
    header = "point\tprocess\tvdd_v\ttemp_c\trescap\tgain_db\tgain_vv\tgbw_hz\tpm_deg\tgain_min_swing_db"
    figure_count = split("gain_db gain_vv gbw_hz pm_deg gain_min_swing_db", figure_name, " ")
    gain_limit = number(gain_min_db, "gain_min_db")
    phase_limit = number(pm_min_deg, "pm_min_deg")
    swing_limit = number(swing_min_db, "swing_min_db")
    reference_count = split(references, reference, " ")
    if (ARGC != 3) fail("the sizing and results.tsv must be given")
}

# SIZING
FILENAME == ARGV[1] {
    line = $0
    sub(/[ \t]*#.*$/, "", line)
    gsub(/^[ \t]+|[ \t]+$/, "", line)
    if (line == "") next
    if (line ~ /^\[/) {
        section = ""
        if (line ~ /^\[ota\.(predicted|crossing)\.[A-Za-z0-9_]+\]$/) {
            split(substr(line, 2, length(line) - 2), parts, ".")
            section = parts[3]
            if (section in predicted_corner) fail("[ota." parts[2] "." section "] appears twice, or as both a corner and a crossing")
            predicted_corner[section] = 1
            kind[section] = parts[2]
        }
        next
    }
    if (section == "") next
    if (line ~ /^gain_vv[ \t]*=/) predicted_gain[section] = number(value(line), "gain_vv of " section)
    if (line ~ /^gbw_hz[ \t]*=/) predicted_gbw[section] = number(value(line), "gbw_hz of " section)
    if (line ~ /^gain_swing_db[ \t]*=/) predicted_swing[section] = number(value(line), "gain_swing_db of " section)
    next
}

# RESULTS
FNR == 1 {
    header_seen = 1
    for (name in predicted_corner) {
        if (!(name in predicted_gain)) fail("[ota." kind[name] "." name "] has no gain_vv")
        if (!(name in predicted_gbw)) fail("[ota." kind[name] "." name "] has no gbw_hz")
        if (!(name in predicted_swing)) fail("[ota." kind[name] "." name "] has no gain_swing_db")
        if (predicted_gain[name] <= 0 || predicted_gbw[name] <= 0) fail("gain_vv and gbw_hz of " name " must be positive")
    }
    for (k = 1; k <= reference_count; k++)
        if (kind[reference[k]] != "predicted") fail("no [ota.predicted." reference[k] "] in the sizing")
    if ($0 != header) fail("header is not that of results.tsv")
    next
}

{
    if (split($0, field, "\t") != 10) fail("line " FNR " has not 10 fields")
    name = field[1]
    if (name in conditions) fail("line " FNR ": " name " appears twice")
    number(field[3], "VDD on line " FNR)
    number(field[4], "temperature on line " FNR)
    if (field[5] !~ /^(nom|low|high)$/) fail("line " FNR ": res/cap corner '" field[5] "' is not nom, low or high")
    for (k = 1; k <= figure_count; k++) figure[name, figure_name[k]] = number(field[5 + k], figure_name[k] " on line " FNR)
    if (figure[name, "gain_vv"] <= 0 || figure[name, "gbw_hz"] <= 0) fail("line " FNR ": gain_vv and gbw_hz must be positive")
    conditions[name] = field[2] "\t" field[3] "\t" field[4] "\t" field[5]
    points[++point_count] = name
    next
}

END {
    if (failed) exit 1
    if (!header_seen || point_count == 0) fail("no results after the sizing")

    # CHECKS PER POINT
    for (p = 1; p <= point_count; p++) {
        name = points[p]
        for (k = 1; k <= figure_count; k++) least(figure_name[k], name, figure[name, figure_name[k]])
        gain_held[name] = figure[name, "gain_db"] >= gain_limit
        phase_held[name] = figure[name, "pm_deg"] >= phase_limit
        swing_held[name] = figure[name, "gain_min_swing_db"] >= swing_limit
        if (name in predicted_corner) {
            gain_ratio[name] = figure[name, "gain_vv"] / predicted_gain[name]
            gbw_ratio[name] = figure[name, "gbw_hz"] / predicted_gbw[name]
            swing_ratio[name] = 10 ^ ((figure[name, "gain_min_swing_db"] - predicted_swing[name]) / 20)
        }
    }

    # FIGURES TABLE
    printf "A ratio divides by borlet's prediction for the corner or sized crossing of the same name, with gains in V/V.\n\n"
    printf "| point | process | VDD (V) | temp (C) | res/cap | gain (dB) | gain (V/V) | GBW (MHz) | PM (deg) |"
    printf " least swing gain (dB) | gain / predicted | GBW / predicted | swing gain / predicted |\n"
    printf "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    for (p = 1; p <= point_count; p++) {
        name = points[p]
        split(conditions[name], setting, "\t")
        printf "| %s | %s | %s | %s | %s |", name, setting[1], setting[2], setting[3], setting[4]
        printf " %.2f | %.1f | %.3f | %.2f | %.2f |", figure[name, "gain_db"], figure[name, "gain_vv"],
            figure[name, "gbw_hz"] / 1e6, figure[name, "pm_deg"], figure[name, "gain_min_swing_db"]
        printf " %s | %s | %s |\n", ratio(name, gain_ratio[name]), ratio(name, gbw_ratio[name]), ratio(name, swing_ratio[name])
    }
    printf "\n"

    # LIMITS TABLE
    printf "| point | ota_gain, gain >= %g dB | ota_phase_margin, PM >= %g deg | ota_swing_gain, least swing gain >= %g dB |\n",
        gain_limit, phase_limit, swing_limit
    printf "|---|---|---|---|\n"
    for (p = 1; p <= point_count; p++) {
        name = points[p]
        printf "| %s | %s | %s | %s |\n", name, verdict(gain_held[name]), verdict(phase_held[name]), verdict(swing_held[name])
    }
    printf "\n"

    # LEAST FIGURES
    printf "least gain_db: %s %.2f dB of at least %g dB\n", lowest_point["gain_db"], lowest["gain_db"], gain_limit
    printf "least gain_vv: %s %.1f\n", lowest_point["gain_vv"], lowest["gain_vv"]
    printf "least gbw_hz: %s %.3f MHz\n", lowest_point["gbw_hz"], lowest["gbw_hz"] / 1e6
    printf "least pm_deg: %s %.2f deg of at least %g deg\n", lowest_point["pm_deg"], lowest["pm_deg"], phase_limit
    printf "least gain_min_swing_db: %s %.2f dB of at least %g dB\n", lowest_point["gain_min_swing_db"],
        lowest["gain_min_swing_db"], swing_limit

    # RES AND CAP CORNERS
    # Two points that differ only in their res/cap corner show whether the
    # passive corner reaches the figures at all.
    for (p = 1; p <= point_count; p++) {
        for (q = p + 1; q <= point_count; q++) {
            split(conditions[points[p]], first, "\t")
            split(conditions[points[q]], second, "\t")
            if (first[1] != second[1] || first[2] + 0 != second[2] + 0 || first[3] + 0 != second[3] + 0 || first[4] == second[4])
                continue
            same = 1
            for (k = 1; k <= figure_count; k++)
                if (figure[points[p], figure_name[k]] != figure[points[q], figure_name[k]]) same = 0
            printf "res/cap %s at %s and %s at %s: %s\n", first[4], points[p], second[4], points[q],
                (same ? "the same five figures" : "figures differ")
        }
    }

    # MISSES
    missed = ""
    for (p = 1; p <= point_count; p++) {
        name = points[p]
        rows = ""
        if (!gain_held[name]) {
            printf "misses: %s ota_gain, gain %.2f dB under %g dB\n", name, figure[name, "gain_db"], gain_limit
            rows = rows ", ota_gain"
        }
        if (!phase_held[name]) {
            printf "misses: %s ota_phase_margin, PM %.2f deg under %g deg\n", name, figure[name, "pm_deg"], phase_limit
            rows = rows ", ota_phase_margin"
        }
        if (!swing_held[name]) {
            printf "misses: %s ota_swing_gain, least swing gain %.2f dB under %g dB\n", name,
                figure[name, "gain_min_swing_db"], swing_limit
            rows = rows ", ota_swing_gain"
        }
        if (rows != "") missed = missed (missed == "" ? "" : "; ") name " (" substr(rows, 3) ")"
    }
    if (missed != "") {
        printf "missed: %s\n", missed
        exit 3
    }
    printf "every point holds every limit\n"
}
