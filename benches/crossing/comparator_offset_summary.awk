function fail(message) {
    printf "comparator_offset_summary.awk: %s%s\n", (FILENAME == "" ? "" : FILENAME ": "), message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text, what) {
    if (text !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) fail(what " is '" text "', not a number")
    return text + 0
}

function limit(text, what) {
    if (number(text, what) <= 0) fail(what " must be positive")
    return text + 0
}

function value(line) {
    sub(/^[^=]*=[ \t]*/, "", line)
    gsub(/"/, "", line)
    return line
}

function greater(name, figure, seed, amount) {
    if (!((name, figure) in worst) || amount > worst[name, figure] ||
        (amount == worst[name, figure] && seed < worst_seed[name, figure])) {
        worst[name, figure] = amount
        worst_seed[name, figure] = seed
    }
}

function verdict(held) {
    return held ? "yes" : "no"
}

BEGIN {
    header = "point\tprocess\tvdd_v\ttemp_c\trescap\tseed\toffset_mv\thysteresis_mv\tdelay_ns\tdelay_small_ns\tkickback_uv\ttrip_up_mv\ttrip_down_mv"
    figure_count = split("offset_mv hysteresis_mv delay_ns delay_small_ns kickback_uv trip_up_mv trip_down_mv", figure_name, " ")
    sigma_limit = limit(max_sigma_mv, "max_sigma_mv")
    hysteresis_limit = limit(max_hysteresis_mv, "max_hysteresis_mv")
    kick_limit = limit(max_kickback_uv, "max_kickback_uv")
    delay_limit = limit(max_delay_small_ns, "max_delay_small_ns")
    if (samples !~ /^[1-9][0-9]*$/ || samples < 2) fail("samples must be a count of at least 2")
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
        if (line ~ /^\[comparator\.predicted\.[A-Za-z0-9_]+\]$/) {
            section = substr(line, length("[comparator.predicted.") + 1)
            sub(/\]$/, "", section)
            if (section in predicted_corner) fail("[comparator.predicted." section "] appears twice")
            predicted_corner[section] = 1
        }
        next
    }
    if (section != "" && line ~ /^offset_sigma_mv[ \t]*=/) {
        predicted_sigma[section] = number(value(line), "offset_sigma_mv of " section)
        if (predicted_sigma[section] <= 0) fail("offset_sigma_mv of " section " must be positive")
    }
    if (section != "" && line ~ /^kickback_uv[ \t]*=/) {
        predicted_kick[section] = number(value(line), "kickback_uv of " section)
        if (predicted_kick[section] <= 0) fail("kickback_uv of " section " must be positive")
    }
    next
}

# RESULTS
FNR == 1 {
    header_seen = 1
    for (name in predicted_corner) {
        if (!(name in predicted_sigma)) fail("[comparator.predicted." name "] has no offset_sigma_mv")
        if (!(name in predicted_kick)) fail("[comparator.predicted." name "] has no kickback_uv")
    }
    for (k = 1; k <= reference_count; k++)
        if (!(reference[k] in predicted_corner)) fail("no [comparator.predicted." reference[k] "] in the sizing")
    if ($0 != header) fail("header is not that of results.tsv")
    next
}

{
    if (split($0, field, "\t") != 13) fail("line " FNR " has not 13 fields")
    name = field[1]
    seed = field[6]
    if (seed !~ /^[1-9][0-9]*$/) fail("line " FNR ": seed '" seed "' is not a count")
    seed += 0
    if ((name, seed) in seen) fail("line " FNR ": " name " seed " seed " appears twice")
    seen[name, seed] = 1
    number(field[3], "VDD on line " FNR)
    number(field[4], "temperature on line " FNR)
    if (field[5] !~ /^(nom|low|high)$/) fail("line " FNR ": res/cap corner '" field[5] "' is not nom, low or high")
    for (k = 1; k <= figure_count; k++) sample[name, seed, figure_name[k]] = number(field[6 + k], figure_name[k] " on line " FNR)
    condition = field[2] "\t" field[3] "\t" field[4] "\t" field[5]
    if (!(name in conditions)) {
        conditions[name] = condition
        points[++point_count] = name
    } else if (conditions[name] != condition) {
        fail("line " FNR ": " name " changes its process, VDD, temperature or res/cap corner")
    }
    count[name]++
    seeds[name, count[name]] = seed
    next
}

END {
    if (failed) exit 1
    if (!header_seen || point_count == 0) fail("no results after the sizing")

    # STATISTICS PER POINT
    # The offset sigma is the sample standard deviation, with n - 1.
    for (p = 1; p <= point_count; p++) {
        name = points[p]
        if (count[name] != samples) fail(name " has " count[name] " samples, not " samples)
        total = 0
        for (s = 1; s <= count[name]; s++) total += sample[name, seeds[name, s], "offset_mv"]
        mean = total / count[name]
        squares = 0
        for (s = 1; s <= count[name]; s++) squares += (sample[name, seeds[name, s], "offset_mv"] - mean) ^ 2
        sigma[name] = sqrt(squares / (count[name] - 1))
        for (s = 1; s <= count[name]; s++) {
            seed = seeds[name, s]
            for (k = 1; k <= figure_count; k++) {
                greater(name, figure_name[k], seed, sample[name, seed, figure_name[k]])
            }
            if (sample[name, seed, "hysteresis_mv"] > hysteresis_limit) hysteresis_misses[name]++
            if (sample[name, seed, "kickback_uv"] > kick_limit) kick_misses[name]++
            if (sample[name, seed, "delay_small_ns"] > delay_limit) delay_misses[name]++
        }
        missed[name] = (sigma[name] > sigma_limit) + (hysteresis_misses[name] > 0) + (kick_misses[name] > 0) + (delay_misses[name] > 0)
    }

    # FIGURES TABLE
    printf "Offset sigma is the sample standard deviation (n - 1) of offset_mv over the samples of a point.\n"
    printf "A ratio divides by borlet's prediction for the corner of the same name.\n\n"
    printf "| point | process | VDD (V) | temp (C) | res/cap | samples | offset sigma (mV) | sigma / predicted |"
    printf " max hysteresis (mV) | seed | max kick (uV) | seed | max kick / predicted | max delay_small (ns) | seed |\n"
    printf "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    for (p = 1; p <= point_count; p++) {
        name = points[p]
        split(conditions[name], setting, "\t")
        printf "| %s | %s | %s | %s | %s | %d | %.3f | %s |", name, setting[1], setting[2], setting[3], setting[4], count[name],
            sigma[name], (name in predicted_sigma ? sprintf("%.3f", sigma[name] / predicted_sigma[name]) : "-")
        printf " %.5f | %d | %.2f | %d | %s | %.2f | %d |\n", worst[name, "hysteresis_mv"], worst_seed[name, "hysteresis_mv"],
            worst[name, "kickback_uv"], worst_seed[name, "kickback_uv"],
            (name in predicted_kick ? sprintf("%.3f", worst[name, "kickback_uv"] / predicted_kick[name]) : "-"),
            worst[name, "delay_small_ns"], worst_seed[name, "delay_small_ns"]
    }
    printf "\n"

    # LIMITS TABLE
    printf "| point | sigma <= %g mV | hysteresis <= %g mV | samples over | kick <= %g uV | samples over |", sigma_limit, hysteresis_limit, kick_limit
    printf " delay_small <= %g ns | samples over |\n|---|---|---|---|---|---|---|---|\n", delay_limit
    for (p = 1; p <= point_count; p++) {
        name = points[p]
        printf "| %s | %s | %s | %d | %s | %d | %s | %d |\n", name, verdict(sigma[name] <= sigma_limit),
            verdict(hysteresis_misses[name] == 0), hysteresis_misses[name], verdict(kick_misses[name] == 0), kick_misses[name],
            verdict(delay_misses[name] == 0), delay_misses[name]
    }
    printf "\n"

    # WORST POINTS
    top_sigma = top_hysteresis = top_kick = top_delay = points[1]
    for (p = 2; p <= point_count; p++) {
        name = points[p]
        if (sigma[name] > sigma[top_sigma]) top_sigma = name
        if (worst[name, "hysteresis_mv"] > worst[top_hysteresis, "hysteresis_mv"]) top_hysteresis = name
        if (worst[name, "kickback_uv"] > worst[top_kick, "kickback_uv"]) top_kick = name
        if (worst[name, "delay_small_ns"] > worst[top_delay, "delay_small_ns"]) top_delay = name
    }
    printf "worst offset sigma: %s %.3f mV of %g mV\n", top_sigma, sigma[top_sigma], sigma_limit
    printf "worst hysteresis: %s seed %d %.5f mV of %g mV\n", top_hysteresis, worst_seed[top_hysteresis, "hysteresis_mv"],
        worst[top_hysteresis, "hysteresis_mv"], hysteresis_limit
    printf "worst kick: %s seed %d %.2f uV of %g uV\n", top_kick, worst_seed[top_kick, "kickback_uv"], worst[top_kick, "kickback_uv"], kick_limit
    printf "slowest small-overdrive decision: %s seed %d %.2f ns of %g ns\n", top_delay, worst_seed[top_delay, "delay_small_ns"],
        worst[top_delay, "delay_small_ns"], delay_limit

    # MISSES
    misses = 0
    for (p = 1; p <= point_count; p++) {
        name = points[p]
        if (!missed[name]) continue
        misses++
        if (sigma[name] > sigma_limit) printf "misses: %s offset sigma %.3f mV over %g mV\n", name, sigma[name], sigma_limit
        if (hysteresis_misses[name]) printf "misses: %s hysteresis over %g mV in %d of %d samples\n", name, hysteresis_limit, hysteresis_misses[name], count[name]
        if (kick_misses[name]) printf "misses: %s kick over %g uV in %d of %d samples\n", name, kick_limit, kick_misses[name], count[name]
        if (delay_misses[name]) printf "misses: %s delay_small over %g ns in %d of %d samples\n", name, delay_limit, delay_misses[name], count[name]
    }
    if (misses > 0) exit 3
    printf "every point holds every limit\n"
}
