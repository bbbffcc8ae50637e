# Runs one ngspice deck in its own folder with one thread, for scripts that source this file.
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
