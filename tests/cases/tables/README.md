# gm/ID table slices

These files are exact subsets of the tables that `char/sweep.sh` writes, for every process corner. They keep the header and every vgs point for l_um 0.15 and 0.18, vsb 0, 0.1, 0.8 and 1.98, and vds 0, 0.09 and 0.18, which gives 1080 rows per table. They were cut from a fresh `char/sweep.sh build/tables 6` with:

```
for table in nfet_01v8_tt nfet_01v8_ss nfet_01v8_ff pfet_01v8_tt pfet_01v8_ss pfet_01v8_ff; do
    awk -F '\t' '/^#/ || $1 == "l_um" || (($1 == "0.15" || $1 == "0.18") && ($2 == "0" || $2 == "0.1" || $2 == "0.8" || $2 == "1.98") && ($4 == "0" || $4 == "0.09" || $4 == "0.18"))' \
        build/tables/$table.tsv > tests/cases/tables/$table.tsv
done
```
