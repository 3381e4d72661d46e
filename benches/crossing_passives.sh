#!/usr/bin/env bash
# Passives against transistors: a corner's decks rerun with the resistor and capacitor
# sections of the opposite extreme. The locked corners fix res and cap for each corner and
# neither --at nor -D moves them, so the decks that signoff sim writes are rerun here with
# those two library lines changed. Usage: crossing_passives.sh CORNER RES_CAP_SECTION OUT
set -euo pipefail
corner=$1 section=$2 out=$3
benches="trim supply delay"
root=$(pwd)

signoff sim signoff/autotrim.toml $benches --corner "$corner" --samples 0 -j 2 --out "$out" > "$out.log" 2>&1 ||
    echo "signoff sim at $corner itself reported a miss or a failure, see $out.log"

for bench in $benches; do
    folder=$(ls -d "$out"/spec/"$bench"/*/)
    grep -q "cornerRES.lib res_" "$folder/run.sp" || { echo "no resistor section in $folder/run.sp"; exit 1; }
    sed -i -E "s/(cornerRES.lib) res_[a-z]+/\1 res_$section/; s/(cornerCAP.lib) cap_[a-z]+/\1 cap_$section/" "$folder/run.sp"
    (cd "$folder" && SPICE_USERINIT_DIR="$root/build/spiceinit" ngspice -b run.sp > run.log 2>&1)
    python3 benches/measure.py "$bench" "$folder" | sed "s/^/$bench $corner res_$section: /"
done
