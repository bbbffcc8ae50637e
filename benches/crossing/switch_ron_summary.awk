function fail(message) {
    printf "switch_ron_summary.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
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

function close_sizing(    k) {
    if (available == "") fail("no available_ns in [switches]")
    if (residue == "") fail("no settle_error in [switches]")
    if (throws == 0) fail("no [[switches.throw]]")
    for (k = 1; k <= throws; k++) {
        if (!(k in throw_name)) fail("throw " k " has no name")
        if (!(k in throw_load)) fail("throw " throw_name[k] " has no load_ff")
        if (throw_name[k] in load) fail("throw " throw_name[k] " appears twice")
        load[throw_name[k]] = throw_load[k]
        if (throw_name[k] ~ /^s3_/) s3_count++
    }
    if (s3_count == 0) fail("no S3 throw")
}

function fixed(ron, digits) {
    return sprintf("%." digits "f", ron)
}

BEGIN {
    header = "point\tprocess\tvdd_v\ttemp_c\tthrow\tron_ohm"
}

FNR == 1 { file++ }

# SIZING
file == 1 {
    line = $0
    sub(/[ \t]*#.*$/, "", line)
    gsub(/^[ \t]+|[ \t]+$/, "", line)
    if (line == "") next
    if (line ~ /^\[/) {
        section = line
        if (section == "[[switches.throw]]") throws++
        next
    }
    if (section == "[switches]" && line ~ /^available_ns[ \t]*=/) {
        available = number(value(line), "available_ns")
        if (available <= 0) fail("available_ns must be positive")
    }
    if (section == "[switches]" && line ~ /^settle_error[ \t]*=/) {
        residue = number(value(line), "settle_error")
        if (residue <= 0 || residue >= 1) fail("settle_error must lie in (0, 1)")
        log_ratio = log(1 / residue)
    }
    if (section == "[[switches.throw]]" && line ~ /^name[ \t]*=/) throw_name[throws] = value(line)
    if (section == "[[switches.throw]]" && line ~ /^load_ff[ \t]*=/) {
        throw_load[throws] = number(value(line), "load_ff of throw " throws)
        if (throw_load[throws] <= 0) fail("load_ff of throw " throws " must be positive")
    }
    next
}

# RESULTS
file == 2 && FNR == 1 {
    close_sizing()
    if ($0 != header) fail("header is not that of results.tsv")
    next
}

file == 2 {
    if (split($0, field, "\t") != 6) fail("line " FNR " has not 6 fields")
    point = field[1]
    throw = field[5]
    if (!(throw in load)) fail("line " FNR ": throw " throw " is not in the sizing")
    if ((point, throw) in ron) fail("line " FNR ": " point " " throw " appears twice")
    number(field[3], "VDD on line " FNR)
    number(field[4], "temperature on line " FNR)
    ron[point, throw] = number(field[6], "Ron on line " FNR)
    if (ron[point, throw] <= 0) fail("line " FNR ": Ron must be positive")
    condition = field[2] "\t" field[3] "\t" field[4]
    if (!(point in conditions)) {
        conditions[point] = condition
        points[++point_count] = point
    } else if (conditions[point] != condition) {
        fail("line " FNR ": " point " changes its process, VDD or temperature")
    }
    next
}

END {
    if (failed) exit 1
    if (file < 2 || point_count == 0) fail("no results after the sizing")
    if (!(reference in conditions)) fail("no " reference " point to compare with")

    # WORST PER POINT
    for (p = 1; p <= point_count; p++) {
        point = points[p]
        for (k = 1; k <= throws; k++) {
            throw = throw_name[k]
            if (!((point, throw) in ron)) fail(point " has no Ron for " throw)
            settle[point, throw] = ron[point, throw] * load[throw] * 1e-6 * log_ratio
            if (!(point in worst_settle) || settle[point, throw] > worst_settle[point]) {
                worst_settle[point] = settle[point, throw]
                settle_throw[point] = throw
            }
            if (throw ~ /^s3_/ && (!(point in worst_s3) || ron[point, throw] > worst_s3[point])) {
                worst_s3[point] = ron[point, throw]
                s3_throw[point] = throw
            }
        }
    }

    # RON TABLE
    printf "| point | process | VDD (V) | temp (C) |"
    for (k = 1; k <= throws; k++) printf " %s (ohm) |", throw_name[k]
    printf " worst S3 / %s |\n|---|---|---|---|", reference
    for (k = 1; k <= throws; k++) printf "---|"
    printf "---|\n"
    for (p = 1; p <= point_count; p++) {
        point = points[p]
        split(conditions[point], setting, "\t")
        printf "| %s | %s | %s | %s |", point, setting[1], setting[2], setting[3]
        for (k = 1; k <= throws; k++) printf " %s |", fixed(ron[point, throw_name[k]], 1)
        printf " %s |\n", fixed(worst_s3[point] / worst_s3[reference], 3)
    }
    printf "\n"

    # SETTLING TABLE
    printf "| point |"
    for (k = 1; k <= throws; k++) printf " %s (ns) |", throw_name[k]
    printf " worst (ns) | settles in %g ns |\n|---|", available
    for (k = 1; k <= throws; k++) printf "---|"
    printf "---|---|\n"
    for (p = 1; p <= point_count; p++) {
        point = points[p]
        printf "| %s |", point
        for (k = 1; k <= throws; k++) printf " %s |", fixed(settle[point, throw_name[k]], 2)
        printf " %s | %s |\n", fixed(worst_settle[point], 2), (worst_settle[point] > available ? "no" : "yes")
    }
    printf "\n"

    # WORST POINT
    worst = points[1]
    slowest = points[1]
    for (p = 2; p <= point_count; p++) {
        if (worst_s3[points[p]] > worst_s3[worst]) worst = points[p]
        if (worst_settle[points[p]] > worst_settle[slowest]) slowest = points[p]
    }
    printf "worst S3: %s %s %s ohm, %s of %s (%s ohm)\n", worst, s3_throw[worst], fixed(worst_s3[worst], 1),
        fixed(worst_s3[worst] / worst_s3[reference], 3), reference, fixed(worst_s3[reference], 1)
    printf "slowest throw: %s %s %s ns of %g ns\n", slowest, settle_throw[slowest], fixed(worst_settle[slowest], 2), available

    late = 0
    for (p = 1; p <= point_count; p++) {
        for (k = 1; k <= throws; k++) {
            if (settle[points[p], throw_name[k]] > available) {
                printf "does not settle: %s %s %s ns of %g ns\n", points[p], throw_name[k], fixed(settle[points[p], throw_name[k]], 2), available
                late++
            }
        }
    }
    if (late > 0) exit 3
    printf "every throw settles in %g ns\n", available
}
