function fail(message) {
    printf "ota_ac_figures.awk: %s: %s\n", log_file, message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    count = split("gain_db gain_vv gbw_hz pm_deg gain_min_swing_db", names, " ")
    for (k = 1; k <= count; k++) wanted[names[k]] = k
    log_file = ARGV[1]
    if (ARGC != 2) fail("one ngspice log must be given")
    if (point == "" || process == "" || vdd == "" || temp == "" || rescap == "")
        fail("point, process, vdd, temp and rescap must be given")
    if ((getline line < log_file) < 0) fail("cannot read the log")
    close(log_file)
}

# The bench reports a failed measurement on a line of its own and then goes on,
# so a figure printed after it cannot be trusted.
tolower($0) ~ /^[ \t]*error/ { fail("line " FNR " reports an error: " $0) }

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
    if (value["gain_vv"] <= 0 || value["gbw_hz"] <= 0) fail("gain_vv or gbw_hz is not positive")
    printf "%s\t%s\t%s\t%s\t%s", point, process, vdd, temp, rescap
    for (k = 1; k <= count; k++) printf "\t%s", value[names[k]]
    printf "\n"
}
