# Source after benches/spice.sh; the functions below run after bench_setup, in the run folder.

target=3.2e9
counters_up=3e-9  # end of the counter supply ramp, s
wake_stop=8e-9    # end of the wake run, s
resume_settle=1e-9  # edges and periods of a resumed deck are taken after this, s
side_jobs=2         # ngspice runs side by side within the bench, one thread each

# Both loop runs from the 250 ps lead last until the offset moves less than 1 ps over the last
# ten reference cycles. At slow the filter's zero leaves a tail of about 0.5 us, which still
# moved 1.24 ps over them at 2.5 us.
case "${SIGNOFF_CORNER:-}" in
    slow) settle_stop=3e-6 ;;
    *) settle_stop=2.5e-6 ;;
esac

# The counter supply rises after the operating point, over 3 ns. supplies off leaves the
# counters unpowered, supplies resumed holds them at vdd.
supplies() {
    local counters="pwl(0 0 $counters_up {vdd})"
    if [ "${1:-}" = off ]; then counters=0; fi
    if [ "${1:-}" = resumed ]; then counters="{vdd}"; fi
    cat <<DECK
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdd_div vdd_div 0 $counters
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

# band and N = 32 (P = 8, S = 0) through a source impedance
band_and_ratio() {
    local band=$1
    local b0=$(( band & 1 )) b1=$(( (band >> 1) & 1 )) b2=$(( (band >> 2) & 1 ))
    cat <<DECK
vb0 b0s 0 {vdd*$b0}
vb1 b1s 0 {vdd*$b1}
vb2 b2s 0 {vdd*$b2}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
vp3 p3s 0 {vdd}
rp3 p3s p3 1k
rp0 p0 0 1k
rp1 p1 0 1k
rp2 p2 0 1k
rs0 s0 0 1k
rs1 s1 0 1k
DECK
}

run_control() {
    cat <<DECK
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
DECK
}

# BAND CURVE
# The oscillator path with the loads it has in the core: buffer, divider at N = 32, routes.
# Each band is its own deck with nodesets from its own 27 C operating point, because nodesets
# taken at one band do not lead Newton to another band's operating point at slow and fast.
curve_circuit() {
    local band=$1
    cat <<DECK
.include $root/circuits/divider_chain.sp
.param vcp_mv=600
$(supplies)
$(band_and_ratio "$band")
vforce vcp_force 0 {vcp_mv/1000}
rforce vcp_force vcp 1k
xv2i vcp ictl vdd 0 v2i
xvco ictl b0 b1 b2 ring_p ring_n vdd vddh 0 ring_vco
xbuf ring_p ring_n clk_p clk_n vddh 0 cml_buffer
xdiv ring_p ring_n p0 p1 p2 p3 s0 s1 fb vdd_div vddh 0 divider_chain
cclkp clk_p 0 200f
cclkn clk_n 0 200f
cwictl ictl 0 20f
cwfb fb 0 30f
* start-up kick of about 20 mV on one ring node
vkick kick 0 pwl(0 0 20p 0 60p 1)
ckick kick ring_p 5f
DECK
}

# curve_band PREFIX BAND "MV ..." writes PREFIX_b<band>_v<mV>.dat, one ring waveform a point. Each
# point is a deck of its own, and the points run side by side. A point or an operating point that
# the coarse search already ran on the same circuit is copied from it: alterparam and reset start
# every point afresh, so the run is the same.
curve_band() {
    local prefix=$1 band=$2 volts=$3 name="${1}_b${2}" mv coarse="coarse_b${2}" ran=""
    local -a decks=()
    curve_circuit "$band" > "$name.cir"
    if [ "$prefix" != coarse ] && [ -f "$coarse.ns" ] && cmp -s "$coarse.cir" "$name.cir"; then
        ran=$coarse
        cp "$coarse.ns" "$name.ns"
    else
        start_at_27c "$name"
    fi
    for mv in $volts; do
        if [ -n "$ran" ] && [ -f "${ran}_v${mv}.dat" ]; then
            cp "${ran}_v${mv}.dat" "${name}_v${mv}.dat"
            continue
        fi
        cat > "${name}_v${mv}.sp" <<DECK
lock band curve, band $band, vcp $mv mV
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $name.cir
.include $name.ns
.control
$(run_control)
save v(ring_p) v(ring_n)
alterparam vcp_mv = $mv
reset
tran 6p 12n 0 6p
let ring = v(ring_p) - v(ring_n)
wrdata ${name}_v${mv}.dat ring
.endc
.end
DECK
        decks+=("${name}_v${mv}.sp")
    done
    run_spice_each "$side_jobs" "${decks[@]}"
}

# band_curve: sets band, vcp_lock, kvco and curvature for the target at this corner
# Bands are measured upward from band 0 and the search stops at the first band above the target,
# because the nearest band by ratio cannot lie beyond it. Bands 6 and 7 at fast have no
# operating point in ngspice even at 27 C, and the loop never needs them there.
# Two bands run side by side, the next one ahead of need. Its run may fail, as bands 6 and 7 do
# at fast, and it fails the bench only where the search reaches it.
band_curve() {
    local last=0 ahead ahead_job ahead_ok
    while :; do
        ahead=$(( last + 1 ))
        ahead_job=""
        if [ "$ahead" -le 7 ]; then
            ( curve_band coarse "$ahead" 600 ) > "coarse_b${ahead}.out" 2>&1 &
            ahead_job=$!
        fi
        curve_band coarse "$last" 600
        ahead_ok=no
        if [ -n "$ahead_job" ] && wait "$ahead_job"; then ahead_ok=yes; fi
        band=$("$measure" lock-band coarse "$target" "$last")
        [ "$band" = next ] || break
        [ -n "$ahead_job" ] || { echo "lock: no band reaches $target Hz at 600 mV" >&2; exit 1; }
        if [ "$ahead_ok" = no ]; then
            cat "coarse_b${ahead}.out" >&2
            echo "lock: the band curve at band $ahead failed" >&2
            exit 1
        fi
        band=$("$measure" lock-band coarse "$target" "$ahead")
        [ "$band" = next ] || break
        last=$(( ahead + 1 ))
    done
    curve_band fine "$band" "300 400 500 600 700 800 900"
    local preset
    preset=$("$measure" lock-preset fine "$band" "$target")
    read -r vcp_lock kvco curvature <<< "$preset"
    echo "preset_band = $band"
    echo "preset_vcp_v = $vcp_lock"
    echo "kvco_ghz_per_v = $(awk -v k="$kvco" 'BEGIN { print k / 1e9 }')"
}

# WHOLE CORE
# core_circuit REF_SOURCE [on|off|wake|resumed]: wake holds the preset, so the PFD stays in
# reset while the counters wake; resumed decks start from the wake run's last state, with the
# ring already running and no kick.
core_circuit() {
    local ref_source=$1 form=${2:-on} preset=0 kick="pwl(0 0 20p 0 60p {vdd})" counters=on
    case $form in
        off) counters=off ;;
        wake) preset="{vdd}" ;;
        resumed) counters=resumed; kick=0 ;;
    esac
    cat <<DECK
.include $root/circuits/charge_pump.sp
.include $root/circuits/divider_chain.sp
.include $root/circuits/spe_monitor.sp
.include $root/circuits/pll_core.sp
$(supplies "$counters")
$(band_and_ratio "$band")
vpreset presets 0 $preset
rpreset presets preset 1k
$(monitor_idle)
$ref_source
rref refs ref 200
xpll ref b0 b1 b2 p0 p1 p2 p3 s0 s1 preset chop int_en rst dac_en dac_side cmp_clk clk_p clk_n fb cmp_out vdd vddh vdd_div 0 pll_core
* on-chip clock load
cclkp clk_p 0 200f
cclkn clk_n 0 200f
* start-up kick: a step into the clock load reaches the ring through the buffer's
* base-collector capacitance
vkick kick 0 $kick
ckick kick clk_p 50f
DECK
}

# core_start: core.ns, nodesets for every whole-core deck, and resume.ic, the divider's and the
# ring's state at the end of the wake run for every deck with the counters running. The
# reference is low at the operating point in each of them.
# The counters wake with a glitch on fb (up to 0.75 V at tt with the tapered output stage), which
# would set DN long before the first reference edge. In the product the preset holds the PFD in
# reset through start-up, so the wake run holds it too. The preset also pulls vcp towards vdd/2,
# so a resumed deck keeps only the PFD, the divider chain and the ring's stage nodes of that
# state and solves the rest, the V-to-I and the ring's bias among them, at its own vcp. The PFD
# then leaves reset as it does when the preset is released, also with fb high. Decks given as
# arguments run beside the wake run; they may include core.ns, but not resume.ic.
core_start() {
    {
        core_circuit "vref refs 0 0"
        core_initial "$vcp_lock"
    } > core.cir
    start_at_27c core ic

    core_circuit "vref refs 0 0" wake > wake.cir
    cat > wake.sp <<DECK
lock wake run
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include wake.cir
.include core.ns
$(core_initial "$vcp_lock")
.control
$(run_control)
save v(fb)
tran 6p $wake_stop 0 6p
wrnodev wake_end.ic
.endc
.end
DECK
    run_spice_each "$side_jobs" wake.sp "$@"
    grep -q '^\.ic v(xpll.vcp) ' wake_end.ic || { echo "lock: the wake run wrote no state" >&2; exit 1; }
    if grep '^\.ic ' wake_end.ic | grep -Eiq 'nan|inf'; then
        echo "lock: the wake run's state holds a value that is not a number" >&2
        exit 1
    fi
    grep -E '^\.ic v\((fb|xpll\.(up|upb|dn|dnb)|xpll\.xpfd\..*|xpll\.ring_[pn]|xpll\.xvco\.s[12][pn]|xpll\.xdiv\..*)\) ' wake_end.ic > resume.ic
    [ "$(grep -c 'xpll.xdiv' resume.ic)" -gt 100 ] || { echo "lock: the wake run's divider state is missing" >&2; exit 1; }
}

core_initial() {
    cat <<DECK
.ic v(xpll.vcp)=$1 v(xpll.xlf.z)=$1
* PFD in its reset state, as the sequencer leaves it after the preset
.ic v(xpll.xpfd.qbup)={vdd} v(xpll.xpfd.qbdn)={vdd}
DECK
}

# core_deck NAME REF_SOURCE STOP VCP_START [off]; off leaves the counters unpowered and starts
# from an operating point, otherwise the deck resumes from the wake run's state
core_deck() {
    local name=$1 ref_source=$2 stop_time=$3 vcp_start=$4 start
    if [ "${5:-}" = off ]; then
        core_circuit "$ref_source" off > "$name.cir"
        start=".include core.ns
$(core_initial "$vcp_start")"
    else
        core_circuit "$ref_source" resumed > "$name.cir"
        start=".include core.ns
.include resume.ic
$(core_initial "$vcp_start")"
    fi
    cat > "$name.sp" <<DECK
lock run at N = 32
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $name.cir
$start
.control
$(run_control)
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
}
