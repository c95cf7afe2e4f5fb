#!/bin/sh
# Scratch runs of signoff on planted copies

set -eu

cases=${*:-"servo_fallback cmfb_hysteresis"}
root=$(pwd)
test -f "$root/signoff/opamp1.toml" || { echo "scratch: run from the project's root" >&2; exit 2; }

# Copy the tracked and untracked sources, without build/
copy() {
    folder=build/scratch/$1
    rm -rf "$folder"
    mkdir -p "$folder"
    git ls-files -z --cached --others --exclude-standard | grep -zv '^build/' |
        xargs -0 cp --parents -t "$folder"
    echo "scratch: $1: copied the project to $folder"
}

# Run signoff sim in the copy and require that it reports the case's row as missed
# signoff exits 1 when a row is missed and 2 when it cannot run. Other rows may miss too (the
# servo case prints no gain), so the row's own line is what shows that the case was caught.
simulate() {
    name=$1
    row=$2
    shift 2
    status=0
    (cd "build/scratch/$name" && signoff sim "$@") > "build/scratch/$name.out" 2>&1 || status=$?
    cat "build/scratch/$name.out"
    echo "scratch: $name: signoff sim $* exited with $status"
    if [ "$status" -ne 1 ] || ! grep -q "^row $row, missed:" "build/scratch/$name.out"; then
        echo "scratch: $name: signoff did not report row $row as missed" >&2
        exit 1
    fi
    echo "scratch: $name: row $row missed, as the case expects"
}

for name in $cases; do
    case $name in
    servo_fallback)
        copy "$name"
        mkdir -p "build/scratch/$name/build"
        make --no-print-directory layout netlist
        cp -r build/opamp1 "build/scratch/$name/build/"
        cp tests/cases/servo_fallback_op.sp "build/scratch/$name/benches/ac.sp"
        echo "scratch: $name: the test deck stands in for benches/ac.sp"
        simulate "$name" servo_drop signoff/opamp1_crossings.toml ac --corner ss_cold_low
        ;;
    cmfb_hysteresis)
        copy "$name"
        (cd "build/scratch/$name" && patch -p1 < tests/faults/cmfb_hysteresis.patch)
        echo "scratch: $name: patched, rebuilding its layout"
        (cd "build/scratch/$name" && make --no-print-directory layout netlist)
        simulate "$name" cm_transfer signoff/opamp1.toml cmtransfer --corner tt
        ;;
    *)
        echo "scratch: unknown case $name (known: servo_fallback, cmfb_hysteresis)" >&2
        exit 2
        ;;
    esac
done
