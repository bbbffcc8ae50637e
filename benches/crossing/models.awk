function fail(message) {
    printf "%s: %s%s\n", tag, (FILENAME == "" ? "" : FILENAME ": "), message > "/dev/stderr"
    failed = 1
    exit 1
}

# Writes the cards of one section of the combined library with whole include
# paths. A res/cap corner other than nom takes the place of the nominal res and
# cap files, because the kit pairs its passive corners with tt only.
BEGIN {
    if (tag == "") tag = "models.awk"
    if (section == "" || folder == "") fail("section and folder must be given")
    if (rescap !~ /^(nom|low|high)$/) fail("res/cap corner '" rescap "' is not nom, low or high")
}

$1 == ".lib" && $2 == section { inside = 1; found++; next }

inside && $1 == ".endl" { inside = 0; next }

!inside || $0 !~ /^\./ { next }

$1 == ".lib" { fail("section " section " calls another section") }

$1 == ".include" {
    path = $2
    gsub(/"/, "", path)
    if (path !~ /^\//) path = folder "/" path
    $0 = ".include " path
}

rescap != "nom" {
    swapped += gsub(/parameters_res_nom/, "parameters_res_" rescap)
    swapped += gsub(/parameters_cap_nom/, "parameters_cap_" rescap)
    swapped += gsub(/res_typical__cap_typical/, "res_" rescap "__cap_" rescap)
}

{ print }

END {
    if (failed) exit 1
    if (found != 1) fail("no single section " section)
    if (rescap != "nom" && swapped != 4) fail("section " section " does not name the four nominal res and cap files")
}
