# Shared by the runners' figure scripts, which are read first and set tag, names
# and keys in BEGIN and define check_figures().
function fail(message) {
    printf "%s: %s: %s\n", tag, ARGV[1], message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    if (failed) exit 1
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    count = split(names, order, " ")
    if (count == 0) fail("no figure names given")
    for (k = 1; k <= count; k++) wanted[order[k]] = k
    if (ARGC != 2) fail("one ngspice log must be given")
    if ((getline line < ARGV[1]) < 0) fail("cannot read the log")
    close(ARGV[1])
}

# The benches report a failed measurement on a line of its own and then go on,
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
        if (!(order[k] in value)) fail("no " order[k])
    check_figures()
    if (failed) exit 1
    printf "%s", keys
    for (k = 1; k <= count; k++) printf "\t%s", value[order[k]]
    printf "\n"
}
