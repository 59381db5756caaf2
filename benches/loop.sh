#!/usr/bin/env bash
# The loop model at this corner, from block runs on transistors. As bench model it sweeps every
# band and N; as bench lock it runs the two-run form at N = 32 and compares the model with it.
set -euo pipefail

mode=${1:?usage: loop.sh model or lock}
source benches/spice.sh
source benches/lock_decks.sh
source benches/lock_run.sh
source benches/blocks.sh
: "${SIGNOFF_VDDH:?}"
bench_setup "$mode"
loop_model="$root/build/bin/loop_model"
[ -x "$loop_model" ] || { echo "$mode: $loop_model is missing; run make model" >&2; exit 1; }

case $mode in
model)
    # BLOCKS, two ngspice runs at a time: the loop's blocks and the divider beside the band
    # curves, then the control path's bands
    ( measure_loop_blocks 0.6; measure_divider_delay ) &
    blocks_job=$!
    measure_band_curves
    wait "$blocks_job" || { echo "model: the loop's blocks or the divider delay failed" >&2; exit 1; }
    measure_control_pole
    merge_blocks

    # NOISE at the band and vcp that make 3.2 GHz, nearest the preset
    source "$root/benches/noise.sh"
    point=$("$loop_model" point blocks.txt 3.2e9)
    read -r noise_band noise_vcp <<< "$point"
    measure_noise "$noise_band" "$noise_vcp"

    # MODEL
    "$loop_model" sweep blocks.txt noise.txt model_points.txt
    print_cpu_minutes model_cpu_minutes
    ;;
lock)
    band_curve
    lock_start

    # The loop's blocks at the lock vcp need only the band curve, so they run beside the loop
    # runs. Two ngspice runs go at a time, as in band_curve and lock_start.
    ( measure_loop_blocks "$vcp_lock" ) &
    blocks_job=$!
    two_run_lock
    wait "$blocks_job" || { echo "lock: the loop's blocks at vcp $vcp_lock V failed" >&2; exit 1; }

    # MODEL AGAINST THE SETTLING RUN
    # The model takes the settling run's own oscillator fit, which makes the target at vcp_hold,
    # and the loop's blocks measured at its lock vcp.
    spur=$(awk '$1 == "ref_spur_dbc" { print $3 }' settle.txt)
    [ -n "$spur" ] || { echo "lock: the settling run gave no spur" >&2; exit 1; }
    "$loop_model" step loop_blocks.txt settle.dat "$target" "$kvco" "$curvature" "$vcp_hold" "$SIGNOFF_VDD" "$spur" step_compare.txt
    print_cpu_minutes lock_cpu_minutes
    ;;
*)
    echo "loop.sh: no bench $mode" >&2
    exit 1
    ;;
esac
