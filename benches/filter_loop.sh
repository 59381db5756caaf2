#!/usr/bin/env bash
# The loop filter on the kit's devices at this corner, fitted as the model bench fits it and put
# into the loop model with every other block as the model bench measured it at this corner
# (tests/cases/model_blocks_CORNER.txt). Prints the filter and the loop's bandwidth and margin.
set -euo pipefail

source benches/spice.sh
bench_setup filter_loop
blocks="$root/tests/cases/model_blocks_$SIGNOFF_CORNER.txt"
loop_model="$root/build/bin/loop_model"
[ -f "$blocks" ] || { echo "filter_loop: no committed model blocks at $SIGNOFF_CORNER ($blocks)" >&2; exit 1; }
[ -x "$loop_model" ] || { echo "filter_loop: $loop_model is missing; run make model" >&2; exit 1; }

# AC DECK at the packet run's vcp, as the model bench's static deck
vcp=$(awk '$1 == "packet_vcp_v" { print $2 }' "$blocks")
[ -n "$vcp" ] || { echo "filter_loop: $blocks holds no packet_vcp_v" >&2; exit 1; }
rm -f blocks.txt
filter_alone_ac "$vcp" filter_ac.txt

# LOOP MODEL
"$measure" blocks-filter "$blocks"
"$loop_model" margin blocks.txt
