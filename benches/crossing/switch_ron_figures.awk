function fail(message) {
    printf "switch_ron_figures.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (point == "" || process == "" || vdd == "" || temp == "") fail("point, process, vdd and temp must be given")
}

/_ron_ohm/ {
    if (NF != 3 || $2 != "=" || $1 !~ /^[a-z0-9]+(_[a-z0-9]+)*_ron_ohm$/) fail("unparsed line " FNR ": " $0)
    throw = substr($1, 1, length($1) - length("_ron_ohm"))
    if (throw in ron) fail(throw " is printed twice")
    if ($3 !~ number || $3 + 0 <= 0) fail("Ron of " throw " is '" $3 "', not a positive number")
    ron[throw] = $3
    order[++count] = throw
}

END {
    if (failed) exit 1
    if (count == 0) fail("no Ron figure")
    for (k = 1; k <= count; k++)
        printf "%s\t%s\t%s\t%s\t%s\t%s\n", point, process, vdd, temp, order[k], ron[order[k]]
}
