# Comparator test cases

`pfet_01v8_ss_cut.tsv` is an exact subset of the ss pfet table that `char/sweep.sh` writes. It keeps the lengths up to 3 um and only 0 and 1.98 V on the vsb, vgs and vds axes, 80 rows in all. Its length axis stops short of the 4 um that the search gives the loads and latch side, so the comparator's table range check must refuse it at ss_cold.

The table was cut with:

```
awk -F '\t' '
BEGIN { print "# Cut from the char/sweep.sh table pfet_01v8_ss.tsv: lengths up to 3 um, and vsb, vgs and vds at 0 and 1.98 V" }
/^# l_um / { print "# l_um 0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3"; next }
/^# (vsb|vgs|vds) / { split($0, w, " "); print "# " w[2] " 0 1.98"; next }
/^# rows / { print "# rows 80"; next }
/^#/ || $1 == "l_um" { print; next }
$1 != "4" && ($2 == "0" || $2 == "1.98") && ($3 == "0" || $3 == "1.98") && ($4 == "0" || $4 == "1.98") { print; n++ }
END { if (n != 80) exit 1 }' build/tables/pfet_01v8_ss.tsv > tests/cases/comparator/pfet_01v8_ss_cut.tsv
```
