#!/usr/bin/env bash
# Band curves for the logic testbench: the vco bench at tt, slow and fast, and at each of them at
# -40 and 125 C, written as tests/cases/bands_<name>.txt from the f_b<band>_v<mV> figures of its logs.
#   tools/band_tables.sh [-j JOBS] [--reuse] [NAME ...]
# Without names every table is made. A vco run takes about 5 CPU minutes on one thread; JOBS
# (default: the machine's cores) bounds how many run at once. --reuse takes the runs already in
# build/band_tables.
set -euo pipefail
cd "$(dirname "$0")/.."

# TABLES: name, corner, --at setting
declare -A corner_of=(
    [tt]=tt [slow]=slow [fast]=fast
    [tt_cold]=tt [tt_hot]=tt
    [slow_cold]=slow [slow_hot]=slow
    [fast_cold]=fast [fast_hot]=fast
)
declare -A at_of=(
    [tt_cold]=temp=-40 [tt_hot]=temp=125
    [slow_cold]=temp=-40 [slow_hot]=temp=125
    [fast_cold]=temp=-40 [fast_hot]=temp=125
)
all="tt slow fast tt_cold tt_hot slow_cold slow_hot fast_cold fast_hot"

usage() {
    echo "usage: tools/band_tables.sh [-j JOBS] [--reuse] [NAME ...]; NAME is one of: $all" >&2
    exit 2
}

jobs_max=$(nproc)
reuse=no
names=()
while [ $# -gt 0 ]; do
    case $1 in
    -j) [ $# -ge 2 ] || usage; jobs_max=$2; shift 2 ;;
    -j*) jobs_max=${1#-j}; shift ;;
    --reuse) reuse=yes; shift ;;
    -*) usage ;;
    *) [ -n "${corner_of[$1]:-}" ] || usage; names+=("$1"); shift ;;
    esac
done
[[ $jobs_max =~ ^[1-9][0-9]*$ ]] || usage
[ ${#names[@]} -gt 0 ] || read -r -a names <<< "$all"

make -s measure

run() {
    local name=$1 corner=${corner_of[$1]} at=${at_of[$1]:-} out=build/band_tables/$1
    local table=tests/cases/bands_$1.txt
    if [ "$reuse" = no ]; then
        signoff sim signoff/grainlock.toml vco --corner "$corner" ${at:+--at "$at"} --out "$out" -j 1 > "$out.log" 2>&1 ||
            { echo "band_tables: the vco bench failed for $name" >&2; tail "$out.log" >&2; return 1; }
    fi
    {
        echo "# vco bench, signoff sim --corner $corner${at:+ --at $at}, made by tools/band_tables.sh"
        echo "# band vcp_v f_hz"
        cat "$out"/spec/vco/*/command.log |
            sed -n 's/^f_b\([0-7]\)_v\([0-9]*\) = \([0-9.eE+-]*\)$/\1 \2 \3/p' |
            awk '{ printf "%d %.3f %.6e\n", $1, $2 / 1000, $3 * 1e9 }'
    } > "$out.txt"
    [ "$(grep -c '^[0-7] ' "$out.txt")" -eq 56 ] ||
        { echo "band_tables: $name has not 56 points" >&2; return 1; }
    mv "$out.txt" "$table"
}

# RUNS, at most jobs_max at once
mkdir -p build/band_tables
failed=0
running=0
for name in "${names[@]}"; do
    if [ "$running" -ge "$jobs_max" ]; then
        wait -n || failed=1
        running=$((running - 1))
    fi
    run "$name" &
    running=$((running + 1))
done
while [ "$running" -gt 0 ]; do
    wait -n || failed=1
    running=$((running - 1))
done
[ "$failed" -eq 0 ] || { echo "band_tables: one or more tables failed" >&2; exit 1; }
