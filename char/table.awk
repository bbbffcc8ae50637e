function fail(message) {
    printf "table.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

function fail_in(file, message) {
    printf "table.awk: %s: %s\n", file, message > "/dev/stderr"
    failed = 1
    exit 1
}

# Finger number from series_K.txt or sweep_K_B.txt
function finger_of(path,    parts, count) {
    count = split(path, parts, "/")
    if (!match(parts[count], /_[0-9]+/)) return ""
    return substr(parts[count], RSTART + 1, RLENGTH - 1)
}

function grid(x,    text) {
    text = sprintf("%.6f", x + 0)
    sub(/0+$/, "", text)
    sub(/\.$/, "", text)
    if (text == "-0") text = "0"
    return text
}

function column(suffix,    i) {
    for (i = 1; i <= NF; i++)
        if (substr($i, length($i) - length(suffix) + 1) == suffix) return i
    fail("no column " suffix)
}

function number(i) {
    if ($i !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) fail("bad value " $i " in line " FNR)
    return $i + 0
}

function axis_line(name, list, count,    text, k) {
    text = "# " name
    for (k = 1; k <= count; k++) text = text " " list[k]
    print text
}

function magnitude(x) {
    return x < 0 ? -x : x
}

BEGIN {
    pi = 3.14159265358979
    lengths_count = split(lengths, length_list, " ")
    bodies_count = split(bodies, body_list, " ")
    gates_count = split(gates, gate_list, " ")
    drains_count = split(drains, drain_list, " ")
    points = gates_count * drains_count
    expected = 0

    # borlet reads the grid from these lines and refuses rows that do not fill it.
    axis_line("l_um", length_list, lengths_count)
    axis_line("vsb", body_list, bodies_count)
    axis_line("vgs", gate_list, gates_count)
    axis_line("vds", drain_list, drains_count)
    print "# rows " lengths_count * bodies_count * points
    print "l_um\tvsb\tvgs\tvds\tid_per_w\tgm_id\tgm_gds\tgds\tcgg\tcgs\tcgd\tft\tvdsat"
}

# HEADERS
FNR == 1 {
    if (rows_in_file != "" && rows_in_file != points) fail_in(previous, "sweep had " rows_in_file " rows, grid has " points)
    if (kind == "series" && series_rows != 1) fail_in(previous, "series file has " series_rows " points, expected 1")
    previous = FILENAME
    rows_in_file = ""
    fields = NF
    if (FILENAME ~ /series_[0-9]+\.txt$/) {
        kind = "series"
        series_rows = 0
        series_finger = finger_of(FILENAME)
        source_r = ""
        total_r = ""
        c_drive = column("v(ds)"); c_id = column("[id]"); c_vbs = column("[vbs]"); c_vds = column("[vds]")
    } else {
        kind = "sweep"
        rows_in_file = 0
        if (source_r == "" || finger_of(FILENAME) != series_finger) fail("no series file for finger " finger_of(FILENAME) " ahead of its sweeps")
        c_vds = 1; c_vgs = column("v(gs)"); c_vsb = column("v(sb)"); c_l = column("[l]"); c_w = column("[w]")
        c_id = column("[id]"); c_gm = column("[gm]"); c_gds = column("[gds]"); c_gmbs = column("[gmbs]")
        c_vdsat = column("[vdsat]"); c_cgg = column("[cgg]"); c_cgs = column("[cgs]"); c_cgd = column("[cgd]")
        c_cgso = column("[cgso]"); c_cgdo = column("[cgdo]"); c_cgbo = column("[cgbo]")
    }
    next
}

NF != fields { fail("line " FNR " has " NF " fields, header has " fields) }

# SERIES RESISTANCE
kind == "series" {
    if (++series_rows > 1) fail("series file has more than one point")
    current = magnitude(number(c_id))
    if (current <= 0) fail("no drain current at the series point")
    source_r = magnitude(number(c_vbs)) / current
    total_r = (magnitude(number(c_drive)) - magnitude(number(c_vds))) / current
    if (source_r <= 0 || total_r < source_r) fail("series resistance out of range")
    next
}

# SWEEP POINTS
{
    rows_in_file++
    l_um = grid(number(c_l) * 1e6)
    vsb = grid(magnitude(number(c_vsb)))
    vgs = grid(magnitude(number(c_vgs)))
    vds = grid(magnitude(number(c_vds)))

    # The files arrive in table order, each finger's series file ahead of
    # its sweeps, so the row count alone gives the expected grid point.
    length_index = int(expected / (bodies_count * points)) + 1
    body_index = int(expected / points) % bodies_count + 1
    gate_index = int(expected / drains_count) % gates_count + 1
    drain_index = expected % drains_count + 1
    expected++
    if (length_index > lengths_count) fail("more rows than the grid")
    if (l_um != length_list[length_index] || vsb != body_list[body_index] || vgs != gate_list[gate_index] || vds != drain_list[drain_index])
        fail("row " FNR " is at l=" l_um " vsb=" vsb " vgs=" vgs " vds=" vds ", grid expects l=" length_list[length_index] " vsb=" body_list[body_index] " vgs=" gate_list[gate_index] " vds=" drain_list[drain_index])

    if (grid(number(c_w) * 1e6) != grid(width_um)) fail("finger width is not " width_um " um")
    id = number(c_id)
    gm = number(c_gm)
    gds = number(c_gds)
    gmbs = number(c_gmbs)
    if (id < 0) fail("negative drain current in line " FNR)

    # The channel carries no current at vds = 0, but the solver leaves
    # residues near 1e-40 A there, which would give gm/ID a random value.
    if (vds == "0") { id = 0; gm = 0 }

    # Refer gm and gds to the pins through the kit's series Rs and Rd.
    degeneration = 1 + (gm + gmbs) * source_r + gds * total_r
    gm_pin = gm / degeneration
    gds_pin = gds / degeneration

    # BSIM4 quotes cgg, cgs and cgd without the overlap capacitances.
    cgg = number(c_cgg) + number(c_cgso) + number(c_cgdo) + number(c_cgbo)
    cgs = magnitude(number(c_cgs) - number(c_cgso))
    cgd = magnitude(number(c_cgd) - number(c_cgdo))
    if (cgg <= 0) fail("gate capacitance not positive in line " FNR)

    gm_id = id == 0 ? "nan" : sprintf("%.6e", gm_pin / id)
    gm_gds = gds == 0 ? "nan" : sprintf("%.6e", gm / gds)
    printf "%s\t%s\t%s\t%s\t%.6e\t%s\t%s\t%.6e\t%.6e\t%.6e\t%.6e\t%.6e\t%.6e\n",
        l_um, vsb, vgs, vds, id / width_um, gm_id, gm_gds, gds_pin, cgg, cgs, cgd,
        gm_pin / (2 * pi * cgg), magnitude(number(c_vdsat))
}

END {
    if (failed) exit 1
    if (rows_in_file != "" && rows_in_file != points) fail("last sweep had " rows_in_file " rows")
    if (kind == "series") fail("series file is last, with no sweeps after it")
    if (expected != lengths_count * bodies_count * points) {
        printf "table.awk: %d rows, grid has %d\n", expected, lengths_count * bodies_count * points > "/dev/stderr"
        exit 1
    }
}
