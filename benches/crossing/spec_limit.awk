function fail(message) {
    printf "%s: %s\n", tag, message > "/dev/stderr"
    failed = 1
    exit 1
}

function value(line) {
    sub(/^[^=]*=[ \t]*/, "", line)
    gsub(/"/, "", line)
    return line
}

# A row is a [[spec]] table of any of the files. Its name must be unique over
# all of them, so that the limit cannot depend on which file is read first.
function close_row() {
    if (row_name == row) {
        rows++
        if (row_limit == "") fail("[[spec]] " row " has no " bound)
        if (row_limit !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/)
            fail(bound " of [[spec]] " row " is '" row_limit "', not a number")
        found = row_limit
    }
    row_name = row_limit = ""
}

BEGIN {
    if (tag == "") tag = "spec_limit.awk"
    if (row == "") fail("no row asked for")
    if (bound != "min" && bound != "max") fail("bound '" bound "' is not min or max")
    if (ARGC < 2) fail("no specification file given")
}

FNR == 1 && NR > 1 { close_row(); in_spec = 0 }

{
    line = $0
    sub(/[ \t]*#.*$/, "", line)
    gsub(/^[ \t]+|[ \t]+$/, "", line)
}

line ~ /^\[/ {
    close_row()
    in_spec = (line == "[[spec]]")
    next
}

in_spec && line ~ /^name[ \t]*=/ { row_name = value(line) }

in_spec && line ~ ("^" bound "[ \t]*=") { row_limit = value(line) }

END {
    if (failed) exit 1
    close_row()
    if (rows == 0) fail("no [[spec]] named " row)
    if (rows > 1) fail("[[spec]] " row " appears " rows " times")
    print found + 0
}
