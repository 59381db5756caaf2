#!/usr/bin/env bash
set -euo pipefail

source benches/spice.sh
source benches/oscillator_path.sh
bench_setup vco

# A band's nodesets serve every vcp of that band, but not another band.
for band in 0 1 2 3 4 5 6 7; do
    path_circuit "$band" > "vco_b$band.cir"
    start_at_27c "vco_b$band"
    band_deck vco "$band" "300 400 500 600 700 800 900" > "vco_b$band.sp"
    run_spice "vco_b$band.sp"
done

"$measure" vco
print_cpu_minutes vco_cpu_minutes
