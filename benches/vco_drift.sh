#!/usr/bin/env bash
set -euo pipefail

source benches/spice.sh
source benches/oscillator_path.sh
bench_setup vco_drift

# Both temperatures start from the band's operating point at 27 C with the corner's process and
# supplies, because -40 C has no direct operating point.
header_at -40 header_cold.spice
header_at 125 header_hot.spice

for band in 0 1 2 3 4 5 6 7; do
    path_circuit "$band" > "cold_b$band.cir"
    start_at_27c "cold_b$band"
    cp "cold_b$band.cir" "hot_b$band.cir"
    cp "cold_b$band.ns" "hot_b$band.ns"
    for side in cold hot; do
        SIGNOFF_HEADER=$PWD/header_$side.spice band_deck "$side" "$band" "300 600 900" > "${side}_b$band.sp"
        rm -f "${side}_b${band}"_v*.txt
        run_spice "${side}_b$band.sp"
    done
done

"$measure" vco-drift
print_cpu_minutes vco_drift_cpu_minutes
