function fail(message) {
    printf "%s: %s line %d: %s\n", tag, FILENAME, FNR, message > "/dev/stderr"
    failed = 1
    exit 1
}

/^[ \t]*(\*.*)?$/ { next }

tolower($1) != ".param" { fail("not a .param line") }

{
    for (k = 2; k <= NF; k++) {
        if ($k !~ /^[A-Za-z_][A-Za-z0-9_]*=[^=]+$/) fail("unparsed parameter " $k)
        split($k, pair, "=")
        name = tolower(pair[1])
        if (name in value) fail(name " is set twice")
        value[name] = pair[2]
    }
}

# VALUES
# Names in plain take a bare number and names in scaled may add a SPICE scale
# suffix. A unit letter (2uA, 1F) is refused, because ngspice reads some letters
# as a scale and drops the others.
END {
    if (failed) exit 1
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?"
    count = split(plain, wanted, " ")
    for (k = 1; k <= count; k++) {
        if (!(wanted[k] in value) || value[wanted[k]] !~ (number "$")) fail("no numeric " wanted[k])
        values = values (k > 1 ? " " : "") value[wanted[k]]
    }
    extra = split(scaled, wanted, " ")
    for (k = 1; k <= extra; k++) {
        if (!(wanted[k] in value) || tolower(value[wanted[k]]) !~ (number "(f|p|n|u|m|k|meg|g|t)?$"))
            fail("no numeric " wanted[k])
        values = values (count + k > 1 ? " " : "") value[wanted[k]]
    }
    if (count + extra == 0) fail("no parameter asked for")
    print values
}
