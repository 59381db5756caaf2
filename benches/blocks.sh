# Source after benches/spice.sh; the functions below run after bench_setup, in the run folder.

source "$(dirname "${BASH_SOURCE[0]}")/oscillator_path.sh"
source "$(dirname "${BASH_SOURCE[0]}")/cml_source.sh"
source "$(dirname "${BASH_SOURCE[0]}")/lock_decks.sh"

packet_offsets_ps="-300 -150 -80 -40 -20 -10 0 10 20 40 80 150 300"
packet_train_ps="200 -200"
packet_period=10e-9
packet_first=3e-9  # first reference edge, s
packet_gap=150e-9  # quiet time between a packet and the next aligned cycle, s; 80 ns left 1.1 ps of
                   # memory at slow with the stronger gate buffers
divider_stop=18.5n  # two fb periods after the first reload

# PUMP DC POINTS
# 0.3 to 0.9 V in 0.1 V steps, and each margin out to 50 mV from a rail split into equal
# steps of 0.1 V or more
pump_points() {
    awk -v vdd="$SIGNOFF_VDD" 'BEGIN {
        bottom = 0.05; top = vdd - 0.05
        lower = int((0.3 - bottom) / 0.1 + 1e-9); upper = int((top - 0.9) / 0.1 + 1e-9)
        for (k = 0; k < lower; ++k) printf "%.4f ", bottom + k * (0.3 - bottom) / lower
        for (k = 3; k <= 9; ++k) printf "%.4f ", k / 10
        for (k = 1; k <= upper; ++k) printf "%.4f ", 0.9 + k * (top - 0.9) / upper
        printf "\n" }'
}

# STATIC DECK
# Pump with its switches held by static levels, the preset with its output forced, and the
# filter alone from an AC source at the packet run's vcp. With one switch on, the dump node
# sits at a rail.
static_deck() {
    local vcp=$1 point
    cat <<DECK
blocks: pump currents, preset and filter
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/charge_pump.sp
.param up_on=0 dn_on=0 pump_v=0.6 preset_v=0.5
vdd vdd 0 {vdd}

* PUMP
vup ups 0 {vdd*up_on}
vupb upbs 0 {vdd*(1-up_on)}
vdn dns 0 {vdd*dn_on}
vdnb dnbs 0 {vdd*(1-dn_on)}
rup ups up 1k
rupb upbs upb 1k
rdn dns dn 1k
rdnb dnbs dnb 1k
xcp up upb dn dnb pump_out vdd 0 charge_pump
vpump pump_out 0 {pump_v}

* PRESET
vpreset presets 0 {vdd}
rpreset presets preset 1k
xpre preset preset_out vdd 0 vcp_preset
vhold preset_out 0 {preset_v}

* FILTER
vac filter_in 0 dc $vcp ac 1
xlf filter_in 0 loop_filter

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo vcp i_up_on i_dn_on > pump_dc.txt
DECK
    for point in $(pump_points); do
        cat <<DECK
alterparam pump_v = $point
alterparam up_on = 1
alterparam dn_on = 0
reset
op
set up_current = \$&i(vpump)
alterparam up_on = 0
alterparam dn_on = 1
reset
op
echo $point \$up_current \$&i(vpump) >> pump_dc.txt
DECK
    done
    cat <<DECK
echo vcp i_preset > preset_dc.txt
foreach point 0.5 0.7
  alterparam preset_v = \$point
  reset
  op
  echo \$point \$&i(vhold) >> preset_dc.txt
end
$(filter_ac_lines)
.endc
.end
DECK
}

# PACKET PLAN
# After a packet the dump node and the copy loops take about 25 ns to recover, so each packet
# starts after a gap without edges and one aligned cycle that restores the locked pulses: the
# first cycle after a gap runs a reset pulse about 1 ps longer. Two aligned cycles open the run,
# the aligned cycle comes once more after the largest packet, and a cycle without edges at the
# end gives the quiescent current. Two trains of eight equal packets, one each way, give the
# pump's memory: in the settling run a packet repeated every cycle carried 12 to 16% less charge
# than the same packet after a gap. Columns: reference edge, fb source offset, kind (0 aligned,
# 1 packet, 2 repeat, 3 quiet, 4 train).
packet_plan() {
    local offset k
    {
        echo "0 0"
        echo "0 0"
        for offset in $packet_offsets_ps; do
            echo "$offset 1"
            echo "gap"
            echo "0 0"
        done
        echo "0 2"
        for offset in $packet_train_ps; do
            echo "gap"
            echo "0 0"
            for k in 1 2 3 4 5 6 7 8; do echo "$offset 4"; done
        done
        echo "gap"
        echo "0 3"
    } | awk -v first="$packet_first" -v period="$packet_period" -v gap="$packet_gap" '
        BEGIN { print "edge offset kind"; edge = first }
        $1 == "gap" { edge += gap; next }
        { printf "%.4e %.4e %d\n", edge, $1 * 1e-12, $2; edge += period }'
}

# one card folded onto continuation lines
card() {
    fold -w 100 -s | sed '2,$s/^/+ /'
}

# PWL SOURCES
# pulse_source NAME NODE 0|1: 30 ps edges and half-period pulses at every reference edge of the
# plan, shifted by the fb offset for 1
pulse_source() {
    awk -v name="$1" -v node="$2" -v shifted="$3" 'NR > 1 && $3 != 3 {
        edge = $1 + shifted * $2
        corners = corners sprintf(" %.7e 0 %.7e {vdd} %.7e {vdd} %.7e 0", edge, edge + 30e-12, edge + 5e-9, edge + 5.03e-9)
    }
    END { print name " " node " 0 pwl(0 0" corners ")" }' packet_plan.txt | card
}

# Corners of an unconnected source are breakpoints: one every 5 ps, so steps of at most 2 ps, from
# 100 ps ahead of the earlier edge of each cycle to 600 ps after the later one, past both pulses.
packet_steps() {
    awk 'NR > 1 && $3 != 3 {
        early = $1 + ($2 < 0 ? $2 : 0) - 100e-12
        late = $1 + ($2 > 0 ? $2 : 0) + 600e-12
        for (t = early; t <= late + 1e-15; t += 5e-12) { level = 1 - level; steps = steps sprintf(" %.7e %d", t, level) }
    }
    END { print "vstep step 0 pwl(0 0" steps ")" }' packet_plan.txt | card
    echo "rstep step 0 1k"
}

packet_deck() {
    local vcp=$1 stop
    stop=$(awk 'NR > 1 { last = $1 } END { printf "%.4e", last + 8e-9 }' packet_plan.txt)
    cat <<DECK
blocks: charge packets at vcp = $vcp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/charge_pump.sp
.include $root/circuits/spe_monitor.sp

* The default chgtol of 10 fC is larger than a packet.
.option chgtol=1e-16

vdd vdd 0 {vdd}
$(pulse_source vref refs 0)
$(pulse_source vfb fbs 1)
rref refs ref 200
rfb fbs fb 200
rhold hold 0 1k

xpfd ref fb hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vcp vdd 0 charge_pump
vforce vcp 0 $vcp
xmon up dn chop int_en rst dac_en dac_side cmp_clk cmp_out vdd 0 spe_monitor
$(monitor_idle)

* routes to the monitor, as in pll_core
cwmon_up up 0 10f
cwmon_dn dn 0 10f

$(packet_steps)

* the flip-flops start reset, as after the preset
.ic v(xpfd.qbup)={vdd} v(xpfd.qbdn)={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* gear, as in the pump bench: trap rings on the current of a source that holds a node
option method=gear
save v(ref) v(fb) v(up) v(dn) v(vdd) i(vforce)
* Steps of up to 1 ns in the 150 ns gaps, where only the copy loops and the filter move, took a
* fifth fewer points at slow than 200 ps, moved the packets by at most 0.3% and the pump's
* memory time by 3.7%.
tran 50p $stop 0 1n
wrdata packets.txt v(ref) v(fb) v(up) v(dn) v(vdd) i(vforce)
.endc
.end
DECK
}

# measure_loop_blocks VCP: filter, pump, PFD and preset into loop_blocks.txt
measure_loop_blocks() {
    local vcp=${1:?usage: measure_loop_blocks VCP}
    : "${SIGNOFF_CORNER:?}"
    static_deck "$vcp" > blocks_static.sp
    rm -f pump_dc.txt preset_dc.txt filter_ac.txt loop_blocks.txt
    run_spice blocks_static.sp

    packet_plan > packet_plan.txt
    packet_deck "$vcp" > blocks_packets.sp
    rm -f packets.txt
    run_spice blocks_packets.sp

    "$measure" blocks-loop "$SIGNOFF_CORNER" "$vcp"
}

# BAND CURVES
# measure_band_curves: every band at vcp 0.3, 0.6 and 0.9 V into band_curves.txt
measure_band_curves() {
    local band
    for band in 0 1 2 3 4 5 6 7; do
        path_circuit "$band" > "curve_b$band.cir"
        start_at_27c "curve_b$band"
        band_deck curve "$band" "300 600 900" > "curve_b$band.sp"
        rm -f "curve_b${band}"_v*.txt
        run_spice "curve_b$band.sp"
    done
    rm -f band_curves.txt
    "$measure" blocks-curves
}

# CONTROL PATH
# A 10 mV step of vcp at 3 ns, once the ring runs, at bands 0, 4 and 7 from vcp = 0.6 V. A run
# first records 40 ns after the step, eight times the tau of a path whose pole sits at 35 MHz, so
# the line fit's bias stays near 2%: about 23 s of CPU a run at band 4 at tt, 2 to 3 minutes for
# the six. A slower or ringing path asks for a longer record (measure control-span), and its
# band runs once or twice more.
control_bands="0 4 7"
control_step_at=3e-9
control_step_mv=10
control_span=40e-9

# control_time_step BAND: 60 points a cycle of the band's frequency at 0.6 V, at most 7.5 ps for
# npn13G2
control_time_step() {
    awk -v band="$1" '
        $1 == "band_vcp_v" { for (k = 2; k <= NF; ++k) if ($k + 0 == 0.6) column = k }
        $1 == "band_hz_" band && column { f = $column }
        END {
            if (!(f > 0)) { print "control: no frequency of band " band " at 0.6 V in band_curves.txt" > "/dev/stderr"; exit 1 }
            step = 1 / (60 * f)
            printf "%.4e\n", step < 7.5e-12 ? step : 7.5e-12
        }' band_curves.txt
}

# control_band BAND: control_b<band>_still.txt and _step.txt, the record as long as the path needs
control_band() {
    local band=$1 step span stop need
    control_circuit "$band" "$control_step_at" > "control_b$band.cir"
    start_at_27c "control_b$band"
    step=$(control_time_step "$band")
    span=$control_span
    for _ in 1 2 3; do
        stop=$(awk -v at="$control_step_at" -v span="$span" 'BEGIN { printf "%.4e", at + span }')
        control_deck control "$band" "$control_step_mv" "$stop" "$step" > "control_b$band.sp"
        rm -f "control_b${band}_still.txt" "control_b${band}_step.txt"
        run_spice "control_b$band.sp"
        need=$("$measure" control-span "$band")
        awk -v need="$need" -v span="$span" 'BEGIN { exit !(need > 1.01 * span) }' || break
        span=$need
    done
}

# measure_control_pole: after measure_band_curves, control_pole.txt from bands 0, 4 and 7, whose
# runs go side by side
measure_control_pole() {
    [ -f band_curves.txt ] || { echo "control: band_curves.txt is missing" >&2; exit 1; }
    run_each "$side_jobs" control_band $control_bands
    rm -f control_pole.txt
    "$measure" control-pole $control_bands
}

# DIVIDER DELAY
# The chain at N = 32 from the fb edge bench's CML source at 3.2 GHz, with the route and the
# PFD on fb. The counters' vdd rises after the operating point.
divider_deck() {
    cat <<DECK
blocks: divider delay at N = 32
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/divider_chain.sp

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddc vddc 0 pwl(0 0 0.3n {vdd})

* N = 32: P = 8, S = 0
vp3 p3_src 0 {vdd}
rp3 p3_src p3 1k
rp0 p0 0 1k
rp1 p1 0 1k
rp2 p2 0 1k
rs0 s0 0 1k
rs1 s1 0 1k

* CML SOURCE
$(source_input 32)

xdiv in_p in_n p0 p1 p2 p3 s0 s1 fb vddc vddh 0 divider_chain

* PFD AND ROUTE
vref refs 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rref refs ref 200
cwfb fb 0 30f
rhold hold 0 1k
xpfd ref fb hold up upb dn dnb vdd 0 pfd

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 2p $divider_stop 0 2p
wrdata divider_wave.txt v(in_p) v(in_n) v(xdiv.pre_p) v(xdiv.pre_n) v(xdiv.pre_clk) v(fb) v(vdd)
.endc
.end
DECK
}

# measure_divider_delay: ring edge to fb at the PFD pin, and fb's rise, into divider_delay.txt
measure_divider_delay() {
    divider_deck > divider_delay.sp
    rm -f divider_wave.txt divider_delay.txt
    run_spice divider_delay.sp
    "$measure" blocks-divider
}

# merge_blocks: blocks.txt from the four parts
merge_blocks() {
    rm -f blocks.txt
    "$measure" blocks
}
