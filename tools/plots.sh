#!/usr/bin/env bash
# Plots for the README and datasheet from the run folders of a signoff run (default: the last
# full run). Generated files go to doc/plots/.
set -euo pipefail
runs=${1:-build/signoff/grainlock/spec}
out=doc/plots
mkdir -p "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# TUNING CURVES
# measure vco prints f_b<band>_v<mV> = GHz into the vco bench's log
# a corner without a table (no run, or no operating point) is left out of the plot
curves=""
for corner in tt slow fast; do
    { grep -ho 'f_b[0-7]_v[0-9]* *= *[0-9.e+-]*' "$runs"/vco/$corner/*.log 2>/dev/null || true; } |
        sed 's/f_b\([0-7]\)_v\([0-9]*\) *= */\1 \2 /' | sort -k1,1n -k2,2n > "$work/vco_$corner.txt"
    case $corner in tt) style="linespoints pt 7 ps 0.5" ;; slow) style="lines dt 2" ;; fast) style="lines dt 3" ;; esac
    [ -s "$work/vco_$corner.txt" ] &&
        curves="$curves${curves:+, }for [b=0:7] \"$work/vco_$corner.txt\" using (\$2/1000):(\$1==b ? \$3 : 1/0) with $style lt b+1 title (b==0 ? \"$corner\" : \"\")"
done
[ -s "$work/vco_tt.txt" ] || { echo "plots: no vco band table in $runs/vco/tt" >&2; exit 1; }
gnuplot <<GP
set terminal png size 720,480 font ",10"
set output "$out/tuning_curves.png"
set title "Bands 0 to 7, schematic, vco bench (shaded: 2.4 to 3.2 GHz)"
set xlabel "vcp (V)"
set ylabel "frequency (GHz)"
set grid
set key outside right
set object 1 rect from 0.3,2.4 to 0.9,3.2 fc rgb "#eeeeee" behind
plot $curves
GP

# LOCK TRANSIENT
offsets="$runs/lock/tt/settle_offsets.txt"
[ -s "$offsets" ] || { echo "plots: no $offsets" >&2; exit 1; }
gnuplot <<GP
set terminal png size 720,480 font ",10"
set output "$out/lock_transient.png"
set title "Settling run at tt, N = 32, from a 250 ps lead"
set xlabel "time (us)"
set ylabel "t(fb) - t(ref) (ps)"
set y2label "vcp (V)"
set ytics nomirror
set y2tics
set grid
plot "$offsets" using 1:2 every ::1 with linespoints pt 7 ps 0.4 title "PFD edge offset", \
     "$offsets" using 1:3 every ::1 axes x1y2 with lines title "vcp at each reference edge"
GP

# PUMP LAYOUT
# each drawn block's own script writes its picture beside its GDS
for script in layout/*.py; do
    cell=$(basename "$script" .py)
    "${PYTHON_EXE:-python3}" "$script" build/gds/$cell.gds --png "$out/${cell}_layout.png"
done
echo "plots: $out/tuning_curves.png $out/lock_transient.png and the pump layout"
