function fail(message) {
    printf "body.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

# The title line is dropped and $ROOT becomes the repository, as signoff does.
# Given a bias file, the bench's include of it is replaced by the file's lines.
BEGIN { if (root == "") fail("no repository given") }

FNR == 1 { next }

bias != "" && /^\.include +"?\$ROOT\/build\/bench\/bias\.spice"? *$/ {
    while ((status = (getline line < bias)) > 0) print line
    if (status < 0) fail("cannot read " bias)
    close(bias)
    next
}

{
    line = ""
    rest = $0
    while ((k = index(rest, "$ROOT")) > 0) {
        line = line substr(rest, 1, k - 1) root
        rest = substr(rest, k + 5)
    }
    print line rest
}

END { if (failed) exit 1 }
