function fail(message) {
    printf "s3_charge_summary.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(i) {
    if ($i !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) fail("bad value '" $i "' in column " i " of line " FNR)
    return $i + 0
}

BEGIN { FS = "\t" }

FNR == 1 {
    if ($1 != "run" || NF != 18) fail("header is not that of results.tsv")
    next
}

NF != 18 { fail("line " FNR " has " NF " fields, expected 18") }

{
    if ($1 in q) fail("run " $1 " appears twice")
    q[$1] = number(7); leak[$1] = number(10)
    connect[$1] = $16; release[$1] = $17
}

# The hold runs give the leakage of each position over a whole period, so a
# switching cycle sees half of each.
$2 == "ff_mm" {
    group = $3
    value = number(11)
    count[group]++
    sum[group] += value
    if (!(group in low) || value < low[group]) low[group] = value
    if (!(group in high) || value > high[group]) high[group] = value
    if (value > limit || value < -limit) over[group]++
    nfet = number(12) - number(13)
    pfet = number(14) - number(15)
    nfet_square[group] += nfet * nfet
    pfet_square[group] += pfet * pfet
    values[group, count[group]] = value
}

END {
    if (failed) exit 1
    if (limit == "" || seeds == "") fail("limit and seeds must be given")
    if (seeds !~ /^[0-9]+$/ || seeds < 2) fail("seeds must be a whole number of 2 or more, not '" seeds "'")
    printf "max_step %s\n", step
    split("ff tt", corners, " ")
    for (k = 1; k <= 2; k++) {
        corner = corners[k]
        name = corner "_nominal"
        if (!(name in q) || !((corner "_hold_vcm") in q) || !((corner "_hold_sum") in q)) fail("no " name " run or hold runs")
        printf "%s nominal: q %.3f aC, leakage in run %.2e aC, hold runs %.2e aC per cycle, S3SELB skew %.1f ps at connect, %.1f ps at release\n", corner, q[name], leak[name], (q[corner "_hold_vcm"] + q[corner "_hold_sum"]) / 2, connect[name], release[name]
    }
    if (!("ff_ideal_nominal" in q)) fail("no ff_ideal_nominal run")
    printf "ff ideal drive nominal: q %.3f aC, S3SELB skew %.1f ps at connect, %.1f ps at release\n", q["ff_ideal_nominal"], connect["ff_ideal_nominal"], release["ff_ideal_nominal"]
    split("cell ideal", groups, " ")
    for (k = 1; k <= 2; k++) {
        group = groups[k]
        n = count[group]
        if (n < 2) fail(n + 0 " " group " samples, a sigma needs at least 2")
        if (n != seeds) fail(n + 0 " " group " samples, expected " seeds)

        # Sigma about the mean, in two passes to avoid cancellation
        mean = sum[group] / n
        spread = 0
        for (i = 1; i <= n; i++) spread += (values[group, i] - mean) ^ 2
        sigma = sqrt(spread / (n - 1))
        printf "ff_mm %s drive, %d seeds: mean %.3f aC, sigma %.3f aC, min %.3f aC, max %.3f aC, beyond +-%g aC %d; rms threshold difference between throws nfet %.2f mV, pfet %.2f mV\n", group, n, mean, sigma, low[group], high[group], limit, over[group] + 0, sqrt(nfet_square[group] / n), sqrt(pfet_square[group] / n)
    }
}
