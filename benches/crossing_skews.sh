#!/usr/bin/env bash
# Process skews: a corner's decks rerun with the fs or sf MOS section of the kit's library.
# The locked corners hold only tt, ss and ff, and --at does not set the process, so the
# decks that signoff sim writes at the corner with the same supply and temperature are
# rerun here with their MOS library lines changed.
# Usage: crossing_skews.sh CORNER SKEWS OUT [SETTING...], e.g. slow_cold "fs sf" OUT bench_bias=19.55u
set -euo pipefail
corner=$1 skews=$2 out=$3
shift 3
benches="trim delay supply ripple noise"
root=$(pwd)
settings=()
for setting in "$@"; do
    settings+=(--at "$setting")
done

signoff sim signoff/autotrim.toml $benches --corner "$corner" "${settings[@]}" --samples 0 -j 2 \
    --out "$out" > "$out.log" 2>&1 ||
    echo "signoff sim at $corner itself reported a miss or a failure, see $out.log"

# Each skew gets its own copy of the run folder, so the corner's own results stay.
failed=0
for skew in $skews; do
    for bench in $benches; do
        folders=("$out"/spec/"$bench"/*/)
        [ ${#folders[@]} -eq 1 ] || { echo "expected one run folder of $bench in $out, found ${#folders[@]}"; exit 1; }
        folder=${folders[0]%/}
        copy="$out/$skew/$bench"
        rm -rf "$copy"
        mkdir -p "$(dirname "$copy")"
        cp -r "$folder" "$copy"
        rm -f "$copy"/*.dat "$copy"/post.log*
        grep -q "cornerMOSlv.lib mos_" "$copy/run.sp" || { echo "no MOS section in $copy/run.sp"; exit 1; }
        sed -i -E "s/(cornerMOS[lh]v.lib) mos_[a-z]+/\1 mos_$skew/" "$copy/run.sp"
        (cd "$copy" && SPICE_USERINIT_DIR="$root/build/spiceinit" ngspice -b run.sp > run.log 2>&1) ||
            { echo "$bench $corner mos_$skew: ngspice failed, see $copy/run.log"; failed=1; continue; }
        python3 benches/measure.py "$bench" "$copy" | sed "s/^/$bench $corner mos_$skew: /" ||
            { echo "$bench $corner mos_$skew: no figures"; failed=1; }
    done
done
exit $failed
