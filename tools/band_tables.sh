#!/usr/bin/env bash
# Band curves for the logic testbench: the vco bench at tt, slow and fast, and at tt at -40 and
# 125 C, written as tests/cases/bands_<name>.txt from the f_b<band>_v<mV> figures of its logs.
set -euo pipefail
cd "$(dirname "$0")/.."
make -s measure
reuse=no
[ "${1:-}" = --reuse ] && reuse=yes

run() {
    local name=$1 corner=$2 at=${3:-} out=build/band_tables/$1
    # --reuse takes the runs already in build/band_tables
    if [ "$reuse" = no ]; then
        signoff sim signoff/grainlock.toml vco --corner "$corner" ${at:+--at "$at"} --out "$out" -j 1 > "$out.log" 2>&1 ||
            { echo "band_tables: the vco bench failed for $name" >&2; tail "$out.log" >&2; exit 1; }
    fi
    {
        echo "# vco bench, signoff sim --corner $corner${at:+ --at $at}, made by tools/band_tables.sh"
        echo "# band vcp_v f_hz"
        cat "$out"/spec/vco/*/command.log |
            sed -n 's/^f_b\([0-7]\)_v\([0-9]*\) = \([0-9.eE+-]*\)$/\1 \2 \3/p' |
            awk '{ printf "%d %.3f %.6e\n", $1, $2 / 1000, $3 * 1e9 }'
    } > "tests/cases/bands_$name.txt"
    [ "$(grep -c '^[0-7] ' "tests/cases/bands_$name.txt")" -eq 56 ] ||
        { echo "band_tables: $name has not 56 points" >&2; exit 1; }
}

mkdir -p build/band_tables
run tt tt &
run slow slow &
run fast fast &
run tt_cold tt temp=-40 &
run tt_hot tt temp=125 &
for job in $(jobs -p); do wait "$job"; done
