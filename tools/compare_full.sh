#!/usr/bin/env bash
# The model against the whole core on transistors (make lock-full) on the 250 ps step, with the
# loop's blocks of a lock bench run at the same corner. The model's oscillator is the lock
# bench's fit moved to the lock point the whole core settles at, and it starts where the run
# starts.
# usage: tools/compare_full.sh LOCK_FULL_RUN_FOLDER LOOP_BLOCKS [VDD]
set -euo pipefail
cd "$(dirname "$0")/.."
run=${1:?lock_full run folder}
blocks=${2:?loop_blocks.txt of a lock bench run}
vdd=${3:-1.2}
[ -f "$run/full.dat" ] || { echo "compare_full: no full.dat in $run" >&2; exit 1; }
run=$(cd "$run" && pwd)

fit=$(cd "$run" && "$OLDPWD/build/bin/measure" lock-preset fine "$(ls "$run"/fine_b*_v600.dat | sed 's/.*fine_b\([0-7]\)_.*/\1/')" 3.2e9)
read -r vcp_preset kvco curvature <<< "$fit"
# vcp over the run's last 100 ns, where the offset moves less than a picosecond
settled=$(awk 'NR > 1 { t[n] = $1; v[n] = $4; n++ }
    END { if (n == 0 || t[n - 1] < 2.4e-6) exit; for (k = 0; k < n; k++) if (t[k] > t[n - 1] - 100e-9) { sum += v[k]; m++ }
          printf "%.6f", sum / m }' "$run/full.dat")
[ -n "$settled" ] || { echo "compare_full: full.dat ends before 2.4 us" >&2; exit 1; }
spur=$(awk '$1 == "ref_spur_dbc" { print $3 }' "$run/command.log")
[ -n "$spur" ] || { echo "compare_full: no ref_spur_dbc in $run/command.log" >&2; exit 1; }
echo "preset_vcp_v = $vcp_preset"
echo "settled_vcp_v = $settled"
build/bin/loop_model step "$blocks" "$run/full.dat" 3.2e9 "$kvco" "$curvature" "$settled" "$vdd" "$spur" "$run/step_compare.txt"
