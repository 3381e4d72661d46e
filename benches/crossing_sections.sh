#!/usr/bin/env bash
# Crossings that the locked corners cannot reach: --at sets neither the process nor the
# resistor and capacitor corner, so the decks that signoff sim writes at a corner are copied
# and rerun here with other sections of the kit's libraries. A section is mos_fs or mos_sf
# (the MOS lines) or res_bcs or res_wcs (the resistor and capacitor lines).
# Usage: crossing_sections.sh CORNER OUT "BENCHES" "SECTIONS" [SETTING...],
# e.g. slow_cold OUT "trim delay" "mos_fs mos_sf" bench_bias=19.55u
set -euo pipefail
corner=$1 out=$2 benches=$3 sections=$4
shift 4
root=$(pwd)
settings=()
for setting in "$@"; do
    settings+=(--at "$setting")
done

signoff sim signoff/autotrim.toml $benches --corner "$corner" "${settings[@]}" --samples 0 -j 2 \
    --out "$out" > "$out.log" 2>&1 ||
    echo "signoff sim at $corner itself reported a miss or a failure, see $out.log"

# Each section gets its own copy of the run folder, so the corner's own results stay.
failed=0
for section in $sections; do
    case "$section" in
        mos_*) pattern="cornerMOSlv.lib mos_"
               edit="s/(cornerMOS[lh]v.lib) mos_[a-z]+/\1 $section/" ;;
        res_*) pattern="cornerRES.lib res_"
               edit="s/(cornerRES.lib) res_[a-z]+/\1 $section/; s/(cornerCAP.lib) cap_[a-z]+/\1 cap_${section#res_}/" ;;
        *) echo "unknown section $section"; exit 1 ;;
    esac
    for bench in $benches; do
        folders=("$out"/spec/"$bench"/*/)
        [ ${#folders[@]} -eq 1 ] || { echo "expected one run folder of $bench in $out, found ${#folders[@]}"; exit 1; }
        copy="$out/$section/$bench"
        rm -rf "$copy"
        mkdir -p "$(dirname "$copy")"
        cp -r "${folders[0]%/}" "$copy"
        rm -f "$copy"/*.dat "$copy"/post.log*
        grep -q "$pattern" "$copy/run.sp" || { echo "no ${pattern% *} section in $copy/run.sp"; exit 1; }
        sed -i -E "$edit" "$copy/run.sp"
        (cd "$copy" && SPICE_USERINIT_DIR="$root/build/spiceinit" ngspice -b run.sp > run.log 2>&1) ||
            { echo "$bench $corner $section: ngspice failed, see $copy/run.log"; failed=1; continue; }
        python3 benches/measure.py "$bench" "$copy" | sed "s/^/$bench $corner $section: /" ||
            { echo "$bench $corner $section: no figures"; failed=1; }
    done
done
exit $failed
