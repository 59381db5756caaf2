#!/usr/bin/env bash
# Loop at N = 32 with the whole core on transistors for 2.5 us (3 us at slow), from the preset with the
# reference 250 ps ahead. No row reads it; make lock-full runs it at one corner.
set -euo pipefail

source benches/spice.sh
source benches/lock_decks.sh
: "${SIGNOFF_VDDH:?}"
bench_setup lock_full

# LOCK_FULL_STOP shortens the run for a smoke test of the bench; its figures then mean nothing
stop=${LOCK_FULL_STOP:-$settle_stop}

band_curve
core_start

# First regular divided edge after the preset, with the reference held low. Each divided edge
# ahead of it gets a reference edge of its own.
core_deck full_first "vref refs 0 0" 35n "$vcp_lock"
run_spice full_first.sp
divider=$("$measure" divider-start full_first.dat "$SIGNOFF_VDD" "$resume_settle")
read -r first_edge early_edges <<< "$divider"
# The 250 ps lead is taken at vdd/2, half way up the reference's 30 ps edge.
ref_delay=$(awk -v t="$first_edge" -v m="$early_edges" 'BEGIN { printf "%.7e", t - 250e-12 - 15e-12 - m * 10e-9 }')

# WHOLE CORE FROM THE PRESET
core_deck full "vref refs 0 pulse(0 {vdd} $ref_delay 30p 30p 4.97n 10n)" "$stop" "$vcp_lock"
take_cpu_seconds
before=$cpu_seconds
run_spice full.sp
take_cpu_seconds
simulated_ns=$(awk 'NR > 1 { last = $1 } END { printf "%.1f", last * 1e9 }' full.dat)
awk -v a="$before" -v b="$cpu_seconds" -v n="$simulated_ns" 'BEGIN {
    printf "full_deck_cpu_minutes = %.1f\nsimulated_ns = %.1f\ncpu_s_per_ns = %.2f\n", (b - a) / 60, n, (b - a) / n }'

# FIGURES
filter_alone_ac "$vcp_lock" sign_filter_ac.txt
"$measure" settle full.dat "$kvco" "$SIGNOFF_VDD" sign_filter_ac.txt |
    sed 's/^settle_sign_errors/sign_errors/; s/^settle_judged_cycles/judged_cycles/'
"$measure" hold full.dat nan "$SIGNOFF_VDD" "$SIGNOFF_VDDH" sign_filter_ac.txt | grep -v '^sign_errors\|^judged_cycles'
edges=$("$measure" edges full.dat fb "$SIGNOFF_VDD" "$resume_settle")
read -r fb_rise fb_fall <<< "$edges"
awk -v r="$fb_rise" -v f="$fb_fall" 'BEGIN { printf "fb_rise_ps = %.1f\nfb_fall_ps = %.1f\n", r * 1e12, f * 1e12 }'
awk -v m="$early_edges" 'NR == m + 2 { printf "initial_lead_ps = %.1f\n", $2; found = 1 } END { exit !found }' settle_offsets.txt
"$measure" mid-period full.dat "$SIGNOFF_VDD" full_vcp_mid_period.txt

print_cpu_minutes lock_full_cpu_minutes
