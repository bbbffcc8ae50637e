function fail(message) {
    printf "%s: %s:%d: %s\n", tag, FILENAME, FNR, message > "/dev/stderr"
    failed = 1
    exit 1
}

function kept(slot, value) {
    return wanted_count[slot] == 0 || ((slot, value) in wanted)
}

BEGIN {
    split("l_um vsb vgs vds", axis_names, " ")
    split(lists, axis_lists, "|")
    for (slot = 1; slot <= 4; slot++) {
        wanted_count[slot] = split(axis_lists[slot], values, " ")
        for (k = 1; k <= wanted_count[slot]; k++) wanted[slot, values[k]] = 1
    }
    print heading
}

# AXIS LINES
/^# (l_um|vsb|vgs|vds) / {
    count = split($0, words, " ")
    for (slot = 1; slot <= 4; slot++) if (words[2] == axis_names[slot]) break
    line = "# " words[2]
    points = 0
    for (k = 3; k <= count; k++) {
        if (kept(slot, words[k])) {
            line = line " " words[k]
            points++
        }
    }
    if (points != (wanted_count[slot] ? wanted_count[slot] : count - 2))
        fail("the " words[2] " axis lacks a point of the cut")
    kept_points[slot] = points
    print line
    next
}

# ROW COUNT
/^# rows / {
    rows = 1
    for (slot = 1; slot <= 4; slot++) {
        if (!(slot in kept_points)) fail("no " axis_names[slot] " axis ahead of the row count")
        rows *= kept_points[slot]
    }
    print "# rows " rows
    next
}

/^#/ || $1 == "l_um" { print; next }

# ROWS
kept(1, $1) && kept(2, $2) && kept(3, $3) && kept(4, $4) {
    print
    written++
}

END {
    if (failed) exit 1
    if (rows == "" || written != rows) {
        printf "%s: %s: %d rows cut, the header gives %s\n", tag, FILENAME, written, rows > "/dev/stderr"
        exit 1
    }
}
