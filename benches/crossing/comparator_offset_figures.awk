function fail(message) {
    printf "comparator_offset_figures.awk: %s: %s\n", log_file, message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    count = split("offset_mv hysteresis_mv delay_ns delay_small_ns kickback_uv trip_up_mv trip_down_mv", names, " ")
    for (k = 1; k <= count; k++) wanted[names[k]] = k
    log_file = ARGV[1]
    if (ARGC != 2) fail("one ngspice log must be given")
    if (point == "" || process == "" || vdd == "" || temp == "" || rescap == "" || seed == "")
        fail("point, process, vdd, temp, rescap and seed must be given")
    if ((getline line < log_file) < 0) fail("cannot read the log")
    close(log_file)
}

# FIGURES
# Any line that starts with a figure's name must be exactly "name = number".
{
    name = $1
    sub(/=.*/, "", name)
    if (!(name in wanted)) next
    if (NF != 3 || $1 != name || $2 != "=") fail("unparsed line " FNR ": " $0)
    if (name in value) fail(name " is printed twice")
    if ($3 !~ number) fail(name " is '" $3 "', not a finite number")
    value[name] = $3
}

END {
    if (failed) exit 1
    for (k = 1; k <= count; k++)
        if (!(names[k] in value)) fail("no " names[k])
    if (value["delay_ns"] <= 0 || value["delay_small_ns"] <= 0) fail("a decision delay is not positive")
    if (value["hysteresis_mv"] < 0 || value["kickback_uv"] < 0) fail("hysteresis or kickback is negative")
    printf "%s\t%s\t%s\t%s\t%s\t%s", point, process, vdd, temp, rescap, seed
    for (k = 1; k <= count; k++) printf "\t%s", value[names[k]]
    printf "\n"
}
