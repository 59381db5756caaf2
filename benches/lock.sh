#!/usr/bin/env bash
# Loop at N = 32 in the two-run form: band curve on transistors at this corner, a 2.5 us settling
# run from a 250 ps lead with the oscillator and divider fitted to that curve, then ten reference
# cycles of the whole core on transistors, started in lock.
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VDDH:?}"
root=$(pwd)
measure="$root/build/bin/measure"
[ -x "$measure" ] || { echo "lock: $measure is missing; run make measure" >&2; exit 1; }
source "$root/benches/spice.sh"
cd "$SIGNOFF_DIR"

target=3.2e9
lead=250p
stop=2.5u

common() {
    cat <<DECK
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/charge_pump.sp
.include $root/circuits/divider_chain.sp
.include $root/circuits/spe_monitor.sp
.include $root/circuits/pll_core.sp
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* counter supply rises after the operating point
vdd_div vdd_div 0 pwl(0 0 0.3n {vdd})
DECK
}

# monitor idle: its controls held low through a source impedance
monitor_idle() {
    cat <<DECK
rchop chop 0 1k
rint int_en 0 1k
rrst rst 0 1k
rdac dac_en 0 1k
rside dac_side 0 1k
rcmp cmp_clk 0 1k
DECK
}

# static controls through a source impedance
controls() {
    local band=$1 preset=$2
    local b0=$(( band & 1 )) b1=$(( (band >> 1) & 1 )) b2=$(( (band >> 2) & 1 ))
    cat <<DECK
vb0 b0s 0 {vdd*$b0}
vb1 b1s 0 {vdd*$b1}
vb2 b2s 0 {vdd*$b2}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
* N = 32: P = 8, S = 0
vp3 p3s 0 {vdd}
rp3 p3s p3 1k
rp0 p0 0 1k
rp1 p1 0 1k
rp2 p2 0 1k
rs0 s0 0 1k
rs1 s1 0 1k
vpreset presets 0 {vdd*$preset}
rpreset presets preset 1k
$(monitor_idle)
* on-chip clock load
cclkp clk_p 0 200f
cclkn clk_n 0 200f
DECK
}

core_instance() {
    echo "xpll ref b0 b1 b2 p0 p1 p2 p3 s0 s1 preset chop int_en rst dac_en dac_side cmp_clk clk_p clk_n fb cmp_out vdd vddh vdd_div 0 pll_core"
}

# BAND CURVE
# The oscillator path with the loads it has in the core: buffer, divider at N = 32, routes.
curve_deck() {
    local name=$1 bands=$2 volts=$3
    {
        echo "lock band curve"
        common
        controls 0 0 | grep -v '^vb\|^rb\|^vpreset\|^rpreset'
        cat <<DECK
.param band=0 vcp_mv=600
vb0 b0s 0 {vdd*(band%2)}
vb1 b1s 0 {vdd*(floor(band/2)%2)}
vb2 b2s 0 {vdd*(floor(band/4)%2)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
vforce vcp_force 0 {vcp_mv/1000}
rforce vcp_force vcp 1k
xv2i vcp ictl vdd 0 v2i
xvco ictl b0 b1 b2 ring_p ring_n vdd vddh 0 ring_vco
xbuf ring_p ring_n clk_p clk_n vddh 0 cml_buffer
xdiv ring_p ring_n p0 p1 p2 p3 s0 s1 fb vdd_div vddh 0 divider_chain
cwictl ictl 0 20f
cwfb fb 0 30f
* start-up kick of about 20 mV on one ring node
vkick kick 0 pwl(0 0 20p 0 60p 1)
ckick kick ring_p 5f
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save v(ring_p) v(ring_n)
DECK
        for band in $bands; do
            for mv in $volts; do
                cat <<DECK
alterparam band = $band
alterparam vcp_mv = $mv
reset
tran 6p 12n 0 6p
let ring = v(ring_p) - v(ring_n)
wrdata ${name}_b${band}_v${mv}.dat ring
DECK
            done
        done
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

start=$(date +%s)

curve_deck coarse "0 1 2 3 4 5 6 7" "600"
run_spice coarse.sp
band=$("$measure" lock-band coarse "$target")
curve_deck fine "$band" "300 400 500 600 700 800 900"
run_spice fine.sp
read -r vcp_lock kvco curvature < <("$measure" lock-preset fine "$band" "$target")
echo "preset_band = $band"
echo "preset_vcp_v = $vcp_lock"
echo "kvco_ghz_per_v = $(awk -v k="$kvco" 'BEGIN { print k / 1e9 }')"

# WHOLE CORE DECK
lock_deck() {
    local name=$1 ref_source=$2 stop_time=$3 vcp_start=$4
    {
        echo "lock run at N = 32"
        common
        controls "$band" 0
        cat <<DECK
$ref_source
rref refs ref 200
$(core_instance)
* start-up kick: a step into the clock load reaches the ring through the buffer's
* base-collector capacitance
vkick kick 0 pwl(0 0 20p 0 60p {vdd})
ckick kick clk_p 50f
.ic v(xpll.vcp)=$vcp_start v(xpll.xlf.z)=$vcp_start
.ic v(xpll.xpfd.qbup)={vdd} v(xpll.xpfd.qbdn)={vdd}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save v(ref) v(fb) v(xpll.vcp) v(xpll.xlf.z) v(xpll.ring_p) v(xpll.ring_n) i(vdd) i(vdd_div) i(vddh)
tran 6p $stop_time 0 6p
let vcp = v(xpll.vcp)
let vc1 = v(xpll.xlf.z)
let ring = v(xpll.ring_p) - v(xpll.ring_n)
let idd = i(vdd) + i(vdd_div)
let iddh = i(vddh)
wrdata $name.dat ref fb vcp vc1 ring idd iddh
.endc
.end
DECK
    } > "$name.sp"
}

# FULL RUN
# With LOCK_FORM=full (make lock-full, outside CI) the whole core runs the 2.5 us from the
# preset on transistors instead. At about 2.6 s of CPU for each simulated ns it passes the
# 30 minutes a corner that allow a single run.
if [ "${LOCK_FORM:-two-run}" = full ]; then
    lock_deck full_first "vref refs 0 0" 15n "$vcp_lock"
    run_spice full_first.sp
    first_edge=$("$measure" first-edge full_first.dat 1.5e-9)
    ref_delay=$(awk -v t="$first_edge" 'BEGIN { printf "%.5e", t - 250e-12 }')
    lock_deck full "vref refs 0 pulse(0 {vdd} $ref_delay 30p 30p 4.97n 10n)" "$stop" "$vcp_lock"
    run_spice full.sp
    "$measure" settle full.dat "$kvco" "$SIGNOFF_VDD" |
        sed 's/^settle_sign_errors/sign_errors/; s/^settle_judged_cycles/judged_cycles/'
    "$measure" hold full.dat nan "$SIGNOFF_VDD" "$SIGNOFF_VDDH" | grep -v '^sign_errors\|^judged_cycles'
    echo "lock_cpu_minutes = $(awk -v s="$start" -v e="$(date +%s)" 'BEGIN { printf "%.1f", (e - s) / 60 }')"
    exit 0
fi

# SETTLING RUN
# PFD, pump, filter, preset switch and the monitor's load on transistors. The oscillator with its
# V-to-I and the divider are one phase integrator fitted to the curve above around vcp_lock;
# its excess phase is kept apart from the carrier so the node stays small.
first_ref=2n
# the first divided edge lags the first reference edge by the 250 ps lead
excess_start=$(awk -v t="$target" 'BEGIN { printf "%.6f", -(t / 32) * (2e-9 + 250e-12) }')
{
    echo "lock settling run"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/charge_pump.sp"
    echo ".include $root/circuits/spe_monitor.sp"
    cat <<DECK
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} $first_ref 30p 30p 4.97n 10n)
rref refs ref 200
rpreset preset 0 1k
xpfd ref fb preset up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vcp vdd 0 charge_pump
xlf vcp 0 loop_filter
xpre preset vcp vdd 0 vcp_preset
xmon up dn chop int_en rst dac_en dac_side cmp_clk cmp_out vdd 0 spe_monitor
$(monitor_idle)
cwvcp vcp 0 20f

* oscillator and divider: excess phase in divided cycles
.param fdiv={$target/32} kvco=$kvco curvature=$curvature vlock=$vcp_lock
bosc 0 excess i = ({kvco}*(v(vcp)-{vlock}) + {curvature}*(v(vcp)-{vlock})**2) / 32
cexcess excess 0 1
rexcess excess 0 1e12
bfb fbs 0 v = {vdd/2} * (1 + tanh(200*sin(2*pi*(v(excess) + {fdiv}*time))))
rfb fbs fb 200
cwfb fb 0 30f
.ic v(vcp)=$vcp_lock v(xlf.z)=$vcp_lock v(excess)=$excess_start
* PFD in its reset state, as the sequencer leaves it after the preset
.ic v(xpfd.qbup)={vdd} v(xpfd.qbdn)={vdd}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save v(ref) v(fb) v(vcp) v(xlf.z)
tran 10p $stop 0 20p
let vc1 = v(xlf.z)
wrdata settle.dat ref fb vcp vc1
.endc
.end
DECK
} > settle.sp
run_spice settle.sp
"$measure" settle settle.dat "$kvco" "$SIGNOFF_VDD" | tee settle.txt
settled_ps=$(awk '$1 == "settle_offset_ps" { print $3 }' settle.txt)
[ -n "$settled_ps" ] || { echo "lock: the settling run gave no offset" >&2; exit 1; }

# TEN CYCLES ON TRANSISTORS
# The whole core with the reference 20 ps further ahead than the settled offset, so the first
# cycles show the correction. Pre-runs with the reference held low give the ring's frequency
# before the first divided edge, which moves vcp onto 3.2 GHz once, and then the first divided
# edge itself.
lock_deck trial "vref refs 0 0" 15n "$vcp_lock"
run_spice trial.sp
trial_edge=$("$measure" first-edge trial.dat 1.5e-9)
trial_frequency=$("$measure" window-frequency trial.dat ring 1.5e-9 "$trial_edge")
vcp_hold=$(awk -v v="$vcp_lock" -v f="$trial_frequency" -v t="$target" -v k="$kvco" 'BEGIN { printf "%.6f", v - (f - t) / k }')
echo "preset_error_mhz = $(awk -v f="$trial_frequency" -v t="$target" 'BEGIN { print (f - t) / 1e6 }')"
echo "hold_vcp_v = $vcp_hold"

lock_deck first "vref refs 0 0" 15n "$vcp_hold"
run_spice first.sp
first_edge=$("$measure" first-edge first.dat 1.5e-9)
ref_delay=$(awk -v t="$first_edge" -v s="$settled_ps" 'BEGIN { printf "%.5e", t - (s + 20) * 1e-12 }')
hold_stop=$(awk -v d="$ref_delay" 'BEGIN { printf "%.4e", d + 10.5e-9 * 10 }')
lock_deck hold "vref refs 0 pulse(0 {vdd} $ref_delay 30p 30p 4.97n 10n)" "$hold_stop" "$vcp_hold"
run_spice hold.sp
"$measure" hold hold.dat "$(awk -v s="$settled_ps" 'BEGIN { print s * 1e-12 }')" "$SIGNOFF_VDD" "$SIGNOFF_VDDH"

echo "lock_cpu_minutes = $(awk -v s="$start" -v e="$(date +%s)" 'BEGIN { printf "%.1f", (e - s) / 60 }')"
