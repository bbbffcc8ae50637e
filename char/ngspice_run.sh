# Empties a run folder and gives it the kit's ngspice settings, which the tables and every bench share.
# ng_nomodcheck also skips the BSIM4 parameter clamps, which moves the ff pfet at L = 0.15 by several
# percent. The local file keeps a user's ~/.spiceinit out of the run. Further lines are appended.
ngspice_folder() {
    local folder=$1
    shift
    rm -rf "$folder"
    mkdir -p "$folder"
    printf '%s\n' "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1" "$@" > "$folder/.spiceinit"
}

# Runs one ngspice deck in its folder with one thread.
# ngspice exits 0 after a failed control command, so its log is searched too.
ngspice_run() {
    local tag=$1 folder=$2 deck=$3
    if ! (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b "$deck" > ngspice.log 2>&1); then
        echo "$tag: ngspice failed in $folder, see $folder/ngspice.log" >&2
        return 1
    fi
    if grep -qiE '^ *(error|fatal)|error:|failed' "$folder/ngspice.log"; then
        echo "$tag: ngspice reported errors in $folder, see $folder/ngspice.log" >&2
        return 1
    fi
}

# Joins the result.tsv of every run named in the first column of a list, in list order, below a header.
ngspice_collect() {
    local tag=$1 runs=$2 list=$3 header=$4 name result
    printf '%s\n' "$header"
    while read -r name _; do
        result=$runs/$name/result.tsv
        [ -s "$result" ] || { echo "$tag: $result is missing" >&2; return 1; }
        cat "$result"
    done < "$list"
}
