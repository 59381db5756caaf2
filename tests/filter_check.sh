#!/usr/bin/env bash
# The loop filter at tt in the loop model (bench filter_loop), judged by the limits of the rows
# phase_margin, bandwidth_low and bandwidth_high. The planted fault filter_resistor_wide aims here.
set -euo pipefail

limits=signoff/grainlock.limits.toml
out=build/signoff/filter_check
signoff sim signoff/grainlock.toml filter_loop --corner tt --out "$out" -j 1
log="$out/spec/filter_loop/tt/command.log"
[ -f "$log" ] || { echo "filter-check: the filter_loop bench left no log" >&2; exit 1; }

# ROWS: the figure after the bench's name, and min and max, "-" where the row has none
row_limits() {
    awk -v row="$1" '
        /^\[\[/ { inside = 0 }
        /^name *= */ { gsub(/[" ]/, "", $0); sub(/^name=/, ""); inside = ($0 == row) }
        inside && /^figure *= */ { gsub(/[" ]/, "", $0); sub(/^figure=[^.]*\./, ""); figure = $0 }
        inside && /^min *= */ { min = $3 }
        inside && /^max *= */ { max = $3 }
        END {
            if (figure == "") exit 1
            print figure, (min == "" ? "-" : min), (max == "" ? "-" : max)
        }' "$limits"
}

failed=0
for row in phase_margin bandwidth_low bandwidth_high; do
    read -r figure min max < <(row_limits "$row") || { echo "filter-check: no row $row in $limits" >&2; exit 1; }
    value=$(awk -v name="$figure" '$1 == name && $2 == "=" { print $3 }' "$log")
    if [ -z "$value" ]; then
        echo "filter-check: $row fails: the bench printed no $figure"
        failed=1
        continue
    fi
    verdict=$(awk -v v="$value" -v lo="$min" -v hi="$max" 'BEGIN {
        ok = (lo == "-" || v + 0 >= lo + 0) && (hi == "-" || v + 0 <= hi + 0)
        print ok ? "met" : "fails" }')
    echo "filter-check: $row $verdict: $figure = $value (min $min, max $max)"
    [ "$verdict" = met ] || failed=1
done
exit $failed
