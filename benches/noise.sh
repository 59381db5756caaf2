# Source after benches/spice.sh and bench_setup; measure_noise BAND VCP runs in the run folder and
# writes noise.txt there.
#
# ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
# here is an estimate: the ring's impulse sensitivity comes from charge kicks in one transient and
# the device noise from .noise at bias points of the cycle. No transient noise run is made.

noise_kicks=32      # ISF phases, one kick each, plus a pair that checks linearity
noise_spacing=5     # oscillator cycles from one kick to the next
noise_recovery=2    # cycles after a kick that the phase fits leave out
noise_settle=2e-9   # the ring's start-up, s
noise_calibration="8.6e-9 1e-15"  # time and charge of the kick that sizes the kicked node
noise_ictl_step=5e-6  # A into the ring's input mirror
noise_vref_step=2e-6  # A into the replica loop's swing reference
noise_points="dec 10 1k 100meg 1"  # the 1 lists each device's share

noise_control() {
    cat <<DECK
set num_threads=1
set wr_vecnames
set wr_singlescale
set filetype=ascii
DECK
}

noise_band_bits() {
    local band=$1 bit
    for bit in 0 1 2; do
        echo "vb$bit b${bit}s 0 {vdd*$(( (band >> bit) & 1 ))}"
        echo "rb$bit b${bit}s b$bit 1k"
    done
}

# OSCILLATOR PATH
# As in the vco bench: V-to-I, ring, buffer with its clock load and the prescaler as load. Two
# sources at zero serve the quasi-static runs: one adds current into the ring's input mirror, the
# other moves the replica loop's swing reference.
noise_path_circuit() {
    local band=$1 vcp=$2
    cat <<DECK
.param ictl_step=0 vref_step=0
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vvcp vcp 0 $vcp
$(noise_band_bits "$band")
xv2i vcp ictl vdd 0 v2i
xvco ictl b0 b1 b2 ring_p ring_n vdd vddh 0 ring_vco
xbuf ring_p ring_n clk_p clk_n vddh 0 cml_buffer
cclkp clk_p 0 200f
cclkn clk_n 0 200f

* divide by 4, modulus held
vmcp mcps 0 {vddh-0.3}
vmcn mcns 0 {vddh}
rmcp mcps mc_p 1k
rmcn mcns mc_n 1k
xpre ring_p ring_n mc_p mc_n pre_p pre_n vddh 0 prescaler45
cprep pre_p 0 10f
cpren pre_n 0 10f

* start-up: a 5 fF step into ring_p
vstart start 0 pwl(0 0 20p 0 60p 1)
cstart start ring_p 5f

iictl 0 ictl dc {ictl_step}
ivref 0 xvco.vref dc {vref_step}
DECK
}

# noise_kick_source FILE: the kicks of FILE (centre time, charge and role a line) as one PWL current
# into the kicked node, each 1 ps up, 3 ps flat and 1 ps down
noise_kick_source() {
    awk '
        NF != 3 { print "bad kick line: " $0 > "/dev/stderr"; exit 1 }
        {
            level = $2 / 4e-12
            points = points sprintf("\n+ %.6e 0 %.6e %.6e %.6e %.6e %.6e 0",
                $1 - 2.5e-12, $1 - 1.5e-12, level, $1 + 1.5e-12, level, $1 + 2.5e-12)
        }
        END { if (NR == 0) exit 1; printf "ikick 0 xvco.s1p pwl(0 0%s)\n", points }
    ' "$1"
}

noise_path_deck() {
    local name=$1 stop=$2 step=$3 kicks=$4 nodes=${5:-v(ring_p) v(ring_n) v(xvco.s1p)} source
    source=$(noise_kick_source "$kicks") || { echo "noise: unreadable kicks in $kicks" >&2; exit 1; }
    cat > "$name.sp" <<DECK
noise $name
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include noise_path.cir
.include noise_path.ns
$source
.control
$(noise_control)
option method=trap
save $nodes
tran $step $stop 0 $step
wrdata $name.txt $nodes
.endc
.end
DECK
}

# noise_ring_path BAND VCP: the pre-run, its plan and the kick run
noise_ring_path() {
    local band=$1 vcp=$2 stop covered
    noise_path_circuit "$band" "$vcp" > noise_path.cir
    start_at_27c noise_path

    # One kick of 1 fC near the end sizes the node's capacitance for the plan. The ring's bias
    # settles with a ringing of about 7 ns over some 20 ns after the start, so the pre-run is
    # long enough for its mean period to come close to the period under the kicks.
    echo "$noise_calibration calibration" > noise_calibration.txt
    stop=$(awk -v t="${noise_calibration% *}" 'BEGIN { printf "%.4g", t + 0.6e-9 }')
    noise_path_deck noise_pre "$stop" 1.5e-12 noise_calibration.txt \
        "v(ring_p) v(ring_n) v(xvco.s1p) v(xvco.s1n) v(xvco.s2p) v(xvco.s2n) v(pre_p) v(pre_n)"
    run_spice noise_pre.sp
    "$measure" noise-plan > noise_plan.txt || { echo "noise: no kick plan" >&2; exit 1; }
    noise_kick_run

    # Where the kick phases leave a gap, the kicks are placed once more with the period of the
    # first kick run, and measure noise checks the second run's coverage.
    "$measure" noise-coverage > noise_coverage.txt || { echo "noise: the kick run gave no phases" >&2; exit 1; }
    covered=$(noise_plan_value covered noise_coverage.txt) || exit 1
    if [ "$covered" != 1 ]; then
        mv noise_isf.txt noise_isf_first.txt
        mv noise_kicks.txt noise_kicks_first.txt
        mv noise_isf.log noise_isf_first.log
        "$measure" noise-plan noise_isf_first.txt > noise_plan.txt || { echo "noise: no second kick plan" >&2; exit 1; }
        noise_kick_run
    fi
}

# At slow a kick run of commit 643034b stopped on "Timestep too small" at the start of its seventh
# kick, with trap and with gear alike, and again with every kick 0.3 ps later; with half the
# time step it ran through, with the kicks as planned or moved. Where a kick run stops so, it is
# made once more with half the step; the first log is kept.
noise_kick_run() {
    local stop step
    stop=$(noise_plan_value stop_s) || exit 1
    step=$(noise_plan_value step_s) || exit 1
    noise_path_deck noise_isf "$stop" "$step" noise_kicks.txt
    if ( run_spice noise_isf.sp ) 2> noise_isf.err; then return 0; fi
    grep -q 'Timestep too small' noise_isf.log || { cat noise_isf.err >&2; exit 1; }
    cp noise_isf.log noise_isf_full_step.failed.log
    step=$(awk -v step="$step" 'BEGIN { printf "%.4g", step / 2 }')
    noise_path_deck noise_isf "$stop" "$step" noise_kicks.txt
    run_spice noise_isf.sp
}

# noise_plan_value KEY [FILE]: one figure of the kick plan, or of FILE
noise_plan_value() {
    local file=${2:-noise_plan.txt}
    awk -v key="$1" '$1 == key && NF == 3 && $2 == "=" { print $3; found = 1 } END { exit !found }' "$file" ||
        { echo "noise: no $1 in $file" >&2; exit 1; }
}

# QUASI-STATIC SENSITIVITIES
# Three short runs from their own operating points: as is, with more current into the ring's input
# mirror, and with current into the swing reference of the replica loop.
noise_sensitivity_runs() {
    cat > noise_qs.sp <<DECK
noise quasi-static runs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include noise_path.cir
.include noise_path.ns
.control
$(noise_control)
option method=trap
save v(ring_p) v(ring_n) v(xvco.vgp)
tran 3p 6n 0 3p
wrdata noise_qs_base.txt v(ring_p) v(ring_n) v(xvco.vgp)
alterparam ictl_step = $noise_ictl_step
reset
tran 3p 6n 0 3p
wrdata noise_qs_ictl.txt v(ring_p) v(ring_n) v(xvco.vgp)
alterparam ictl_step = 0
alterparam vref_step = $noise_vref_step
reset
tran 3p 6n 0 3p
wrdata noise_qs_vref.txt v(ring_p) v(ring_n) v(xvco.vgp)
.endc
.end
DECK
    run_spice noise_qs.sp
}

# FROZEN RING
# The six ring nodes are held by sources at their levels at one phase of the cycle, taken from
# the pre-run, so that every device sits at the bias point it has there. The sources on s1p and
# s1n carry the noise currents into those nodes. The tail's noise is taken the same way at the
# emitter node e1, held through a resistor that is switched in after the first operating point.
noise_frozen_circuit() {
    local band=$1 vcp=$2
    cat <<DECK
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vvcp vcp 0 dc $vcp ac 1
$(noise_band_bits "$band")
xv2i vcp ictl_v2i vdd 0 v2i
vsv2i ictl_v2i ictl 0
hv2i v2i_sense 0 vsv2i 1
xvco ictl b0 b1 b2 ring_p ring_n vdd vddh 0 ring_vco
$(awk 'NR == 1 {
    split("ring_p ring_n xvco.s1p xvco.s1n xvco.s2p xvco.s2n", nodes, " ")
    for (i = 1; i <= 6; ++i) printf "vhold%d %s 0 %s\n", i, nodes[i], $(i + 2)
}' noise_freeze.txt)
hnode_p node_p 0 vhold3 1
hnode_n node_n 0 vhold4 1
edm dm_out 0 node_p node_n 0.5
ecm1 cm_out cm_mid node_p 0 0.5
ecm2 cm_mid 0 node_n 0 0.5
rhold_e1 xvco.e1 hold_e1 1e12
vhold_e1 hold_e1 0 0
htail tail_sense 0 vhold_e1 1
DECK
}

# noise_frozen_deck BAND VCP: node noise at each phase of noise_freeze.txt, then the V-to-I's
# current and slope and the tail, replica and V-to-I noise at the first phase
noise_frozen_deck() {
    local band=$1 vcp=$2 index phase levels level
    rm -f noise_frozen_op.txt
    noise_frozen_circuit "$band" "$vcp" > noise_frozen.cir
    start_at_27c noise_frozen
    {
        echo "noise frozen ring"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include noise_frozen.cir"
        echo ".include noise_frozen.ns"
        echo ".control"
        noise_control
        while read -r index phase levels; do
            set -- $levels
            for level in 1 2 3 4 5 6; do echo "alter vhold$level dc = ${!level}"; done
            cat <<DECK
op
noise v(dm_out) vvcp $noise_points
setplot previous
write noise_dm_$index.raw
noise v(cm_out) vvcp $noise_points
setplot previous
write noise_cm_$index.raw
DECK
        done < noise_freeze.txt
        set -- $(awk 'NR == 1 { print $3, $4, $5, $6, $7, $8 }' noise_freeze.txt)
        for level in 1 2 3 4 5 6; do echo "alter vhold$level dc = ${!level}"; done

        # V-to-I slope from operating points 20 mV either side
        for level in low high centre; do
            cat <<DECK
alter vvcp dc = $(awk -v v="$vcp" -v s="$level" 'BEGIN { printf "%.4f", v + (s == "low" ? -0.02 : s == "high" ? 0.02 : 0) }')
op
let v2i_$level = v(v2i_sense)
set v2i_$level = "\$&v2i_$level"
DECK
        done
        cat <<DECK
let tail_current = @n.xvco.xk1.nsg13_hv_nmos[ids]
let emitter = v(xvco.e1)
set emitter = "\$&emitter"
echo "v2i_low_a \$v2i_low" > noise_frozen_op.txt
echo "v2i_a \$v2i_centre" >> noise_frozen_op.txt
echo "v2i_high_a \$v2i_high" >> noise_frozen_op.txt
echo "vcp_step_v 0.02" >> noise_frozen_op.txt
echo "tail_a \$&tail_current" >> noise_frozen_op.txt
noise v(xvco.vgp) vvcp $noise_points
setplot previous
write noise_vgp.raw
noise v(v2i_sense) vvcp $noise_points
setplot previous
write noise_v2i.raw
alter vhold_e1 dc = \$emitter
alter rhold_e1 = 1m
op
noise v(tail_sense) vvcp $noise_points
setplot previous
write noise_tail.raw
.endc
.end
DECK
    } > noise_frozen.sp
    run_spice noise_frozen.sp
    [ -s noise_frozen_op.txt ] || { echo "noise: the frozen ring deck wrote no currents" >&2; exit 1; }
}

# PUMP
# UP and DN both on, as in the reset pulse, with vcp held by a source whose current is sensed.
noise_pump_deck() {
    local vcp=$1
    cat > noise_pump.sp <<DECK
noise pump
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/charge_pump.sp
vdd vdd 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vhold hold 0 dc $vcp ac 1
vsense hold vcp 0
hsense pump_sense 0 vsense 1
xcp up upb dn dnb vcp vdd 0 charge_pump
.control
$(noise_control)
op
noise v(pump_sense) vhold $noise_points
setplot previous
write noise_pump.raw
.endc
.end
DECK
    run_spice noise_pump.sp
}

# FILTER
noise_filter_deck() {
    cat > noise_filter.sp <<DECK
noise loop filter
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vtest vcp 0 dc 0 ac 1
hsense filter_sense 0 vtest 1
xlf vcp 0 loop_filter
.control
$(noise_control)
ac dec 10 1k 1g
let admittance_re = real(-i(vtest))
let admittance_im = imag(-i(vtest))
wrdata noise_filter_ac.txt admittance_re admittance_im
noise v(filter_sense) vtest $noise_points
setplot previous
write noise_filter.raw
.endc
.end
DECK
    run_spice noise_filter.sp
}

# DIVIDER
# Each stage on the path of a rising fb edge is held in its edge: its input (or inputs) at the
# level that drives the edge and its output at the switching level, both through forcing sources
# switched in by a 1 mOhm resistor. The forced output's current gives the edge's current, its AC
# admittance the node's capacitance and its noise the stage's noise current.
# The comparator's inputs stay at the prescaler's levels throughout, pre_p high.
#   stage     input node(s) and level      output node  output level
noise_divider_stages() {
    cat <<'LIST'
comparator  -                            xc2c.ao      mid
pre_clk     xc2c.ao=0                    pre_clk      mid
clkb        pre_clk=vdd                  xcnt.clkb    mid
clkd        xcnt.clkb=0                  xcnt.clkd    mid
y2          xcnt.clkd=vdd,xcnt.f2x=vdd   xcnt.f2y     mid
c2          xcnt.clkd=vdd,xcnt.f2y=0     xcnt.c2      mid
c2b         xcnt.c2=vdd                  xcnt.c2b     mid
fbtap1      xcnt.c2b=0                   xcnt.fbtap1  mid
fbtap2      xcnt.fbtap1=vdd              xcnt.fbtap2  mid
fbtap3      xcnt.fbtap2=0                xcnt.fbtap3  mid
fbtap4      xcnt.fbtap3=vdd              xcnt.fbtap4  mid
fb          xcnt.fbtap4=0                fb           mid
LIST
}

noise_divider_deck() {
    local nodes node stage inputs output level pair index high low
    high=$(noise_plan_value pre_high_v) || exit 1
    low=$(noise_plan_value pre_low_v) || exit 1
    nodes=$(noise_divider_stages | awk '{ n = split($2, list, ","); for (i = 1; i <= n; ++i) { split(list[i], p, "="); if (p[1] != "-") print p[1] } print $3 }' | sort -u)
    noise_force_index() { echo "$nodes" | awk -v n="$1" '$0 == n { print NR - 1 }'; }
    noise_divider_supplies() {
        cat <<DECK
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* prescaler output at its high and low levels in the pre-run
vprep pre_p 0 $high
vpren pre_n 0 $low
* N = 32
vp3 p3 0 {vdd}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vs0 s0 0 0
vs1 s1 0 0
DECK
    }

    # The counters and cml2cmos together find no operating point from scratch (gmin stepping
    # fails on the counters, and source stepping on the HBTs), but each does alone, with the
    # clock held high for the counters. Their node voltages together lead Newton to the whole.
    {
        noise_divider_supplies
        echo "vclock pre_clk 0 {vdd}"
        echo "xcnt pre_clk p0 p1 p2 p3 s0 s1 mc fb vdd 0 pscounter"
    } > noise_div_counter.cir
    {
        noise_divider_supplies
        echo "xc2c pre_p pre_n pre_clk vdd vddh 0 cml2cmos"
    } > noise_div_c2c.cir
    start_at_27c noise_div_counter
    start_at_27c noise_div_c2c
    cat noise_div_c2c.ns noise_div_counter.ns | awk -F= '!seen[$1]++' > noise_divider.ns

    {
        noise_divider_supplies
        echo "xc2c pre_p pre_n pre_clk vdd vddh 0 cml2cmos"
        echo "xcnt pre_clk p0 p1 p2 p3 s0 s1 mc fb vdd 0 pscounter"
        echo "cwfb fb 0 30f"
        for node in $nodes; do
            index=$(noise_force_index "$node")
            echo "rforce$index $node force$index 1e12"
            echo "vforce$index force$index 0 dc 0 ac 0"
            echo "hforce$index sense$index 0 vforce$index 1"
        done
    } > noise_divider.cir
    {
        echo "noise divider stages"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include noise_divider.cir"
        echo ".include noise_divider.ns"
        echo ".control"
        noise_control
        noise_divider_stages | while read -r stage inputs output level; do
            for pair in ${inputs//,/ } "$output=$level"; do
                [ "$pair" != - ] || continue
                case ${pair#*=} in
                    mid) level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }') ;;
                    vdd) level=$SIGNOFF_VDD ;;
                    *) level=${pair#*=} ;;
                esac
                echo "alter vforce$(noise_force_index "${pair%%=*}") dc = $level"
                echo "alter rforce$(noise_force_index "${pair%%=*}") = 1m"
            done
            index=$(noise_force_index "$output")
            cat <<DECK
op
let edge_current = i(vforce$index)
set edge_current = "\$&edge_current"
alter @vforce$index[acmag] = 1
ac lin 1 1g 1g
let node_cap = imag(-i(vforce$index)) / (2 * pi * 1e9)
echo "$stage \$edge_current \$&node_cap" >> noise_divider_op.txt
alter @vforce$index[acmag] = 0
noise v(sense$index) vforce$index dec 10 1meg 10g 1
setplot previous
write noise_div_$stage.raw
DECK
            for pair in ${inputs//,/ } "$output=$level"; do
                [ "$pair" != - ] || continue
                echo "alter rforce$(noise_force_index "${pair%%=*}") = 1e12"
            done
        done
        echo ".endc"
        echo ".end"
    } > noise_divider.sp
    rm -f noise_divider_op.txt
    run_spice noise_divider.sp
    [ "$(wc -l < noise_divider_op.txt)" -eq "$(noise_divider_stages | wc -l)" ] ||
        { echo "noise: the divider deck measured too few stages" >&2; exit 1; }
}

noise_settings() {
    local band=$1 vcp=$2 temperature
    temperature=$(noise_temperature) || exit 1
    cat > noise_settings.txt <<LIST
corner ${SIGNOFF_CORNER:?}
band $band
vcp_v $vcp
temp_c $temperature
vdd_v $SIGNOFF_VDD
settle_s $noise_settle
kicks $noise_kicks
spacing $noise_spacing
recovery $noise_recovery
calibration_time_s ${noise_calibration% *}
calibration_charge_c ${noise_calibration#* }
ictl_step_a $noise_ictl_step
vref_step_a $noise_vref_step
LIST
}

# measure_noise BAND VCP
measure_noise() {
    local band=$1 vcp=$2
    noise_settings "$band" "$vcp"
    noise_ring_path "$band" "$vcp"
    noise_frozen_deck "$band" "$vcp"
    noise_sensitivity_runs
    noise_pump_deck "$vcp"
    noise_filter_deck
    noise_divider_deck
    "$measure" noise || { echo "noise: noise.txt was not written" >&2; exit 1; }

    # The .noise plots list every device and take about 80 MB a corner; a failed reduction
    # keeps them for a look.
    rm -f noise_*.raw
}

noise_temperature() {
    awk '$1 == ".temp" { print $2; found = 1 } END { exit !found }' "$SIGNOFF_HEADER" ||
        { echo "noise: no .temp line in $SIGNOFF_HEADER" >&2; exit 1; }
}
