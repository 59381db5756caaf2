# Source after benches/spice.sh and benches/lock_decks.sh; call in the run folder.
# The loop at N = 32 in the two-run form, after band_curve: lock_start, then two_run_lock. A
# settling run of 2.5 us (3 us at slow) from a 250 ps lead with the oscillator and divider
# fitted to the band curve, then ten reference cycles of the whole core on transistors, started
# in lock. They leave first_ref and settle.dat for the model's comparison. The bodies keep
# column 0 for the here-documents of their decks.

# lock_start: the whole core's nodesets and wake state, and vcp_hold from the pre-run
lock_start() {
# PRE-RUN ON TRANSISTORS
# The ring's frequency at vcp_lock with the counters unpowered, so that fb stays low and the PFD
# leaves vcp alone for 12 ns, moves vcp onto 3.2 GHz once. With S = 0 the prescaler divides by 4
# throughout, as it does with mc held low, so the ring sees its loads in lock. It starts from an
# operating point, so it runs beside the wake run.
core_deck trial "vref refs 0 0" 15n "$vcp_lock" off
core_start trial.sp
trial_frequency=$("$measure" window-frequency trial.dat ring "$counters_up" 15e-9)
vcp_hold=$(awk -v v="$vcp_lock" -v f="$trial_frequency" -v t="$target" -v k="$kvco" 'BEGIN { printf "%.6f", v - (f - t) / k }')
echo "preset_error_mhz = $(awk -v f="$trial_frequency" -v t="$target" 'BEGIN { print (f - t) / 1e6 }')"
echo "hold_vcp_v = $vcp_hold"
}

# two_run_lock: after lock_start
two_run_lock() {
stop=$settle_stop

# The divided clock resumed from the wake run, reference held low: its first period of 32 cycles
# and its edges at the PFD's fb pin.
core_deck first "vref refs 0 0" 35n "$vcp_hold"
run_core_spice first.sp
divider=$("$measure" divider-start first.dat "$SIGNOFF_VDD" "$resume_settle")
read -r first_edge early_edges <<< "$divider"
fb_edges=$("$measure" edges first.dat fb "$SIGNOFF_VDD" "$resume_settle")
read -r fb_rise fb_fall <<< "$fb_edges"

# SETTLING RUN
# PFD, pump, filter, preset switch and the monitor's load on transistors. The oscillator with its
# V-to-I and the divider are one phase integrator with the band curve's slope and curvature
# around vcp_lock, moved so that it makes the target at vcp_hold, as the whole core does in the
# pre-run: both runs then start at vcp_lock with the same frequency error and the same lead. Its
# excess phase is kept apart from the carrier so the node stays small. The divided clock replays
# the rising and falling edge of fb measured above, placed on the divided phase.
first_ref=2e-9
# the first divided edge lags the first reference edge by the 250 ps lead, both taken at vdd/2,
# half way up the reference's 30 ps edge
excess_start=$(awk -v t="$target" -v r="$first_ref" 'BEGIN { printf "%.6f", -(t / 32) * (r + 15e-12 + 250e-12) }')
fdiv=$(awk -v t="$target" 'BEGIN { print t / 32 }')

# A breakpoint every 8 ps from 100 ps before to 350 ps after each rising reference edge, where the
# divided edges and the pump pulses fall: corners of an unconnected source are breakpoints. After
# each one ngspice starts again at a tenth of the gap and at most doubles, so the steps there are
# 0.8 to 3.2 ps. The stand-in's 20 to 40 ps edges are a function of the phase, which sets no
# breakpoint of its own, and 20 ps steps replayed them up to 30% off from one cycle to the next.
# The falling edges act on no pump pulse, so they get the same steps only over the last ten
# reference cycles, where the stand-in's rise and fall are measured against the transistors';
# elsewhere the steps are at most 100 ps. Over the first 200 ns at tt (circuits of 974ad75) this
# took 55 s of CPU against 98 with the falling edges stepped throughout and 20 ps at most, and
# moved the divided edges by at most 0.015 ps and vcp by at most 1 uV. A breakpoint every 4 ps
# took half as many points again and moved the static phase error at fast by 0.02 ps.
standin_window=100e-9
edge_steps() {
    awk -v first="$first_ref" -v stop="$1" -v window="$standin_window" 'BEGIN {
        printf "vstep step 0 pwl(0 0"
        level = 0
        for (edge = first; edge < stop; edge += 5e-9) {
            if (int((edge - first) / 5e-9 + 0.5) % 2 == 1 && edge < stop - window - 5e-9)
                continue
            for (t = edge - 100e-12; t <= edge + 350e-12 + 1e-15; t += 8e-12) {
                level = 1 - level
                printf "\n+ %.7e %d", t, level
            }
        }
        printf ")\n"
    }'
    echo "rstep step 0 1k"
}

settle_deck() {
    local name=$1 stop_time=$2 rise_scale=$3 fall_scale=$4 offset
    offset=$("$measure" standin-shape first.dat "$SIGNOFF_VDD" "$resume_settle" "$fdiv" "$rise_scale" "$fall_scale" "${name}_edges.txt")
    cat > "$name.sp" <<DECK
lock settling run
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/charge_pump.sp
.include $root/circuits/spe_monitor.sp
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
.param fdiv=$fdiv kvco=$kvco curvature=$curvature vlock=$vcp_hold offset=$offset
bosc 0 excess i = ({kvco}*(v(vcp)-{vlock}) + {curvature}*(v(vcp)-{vlock})**2) / 32
cexcess excess 0 1
rexcess excess 0 1e12
bfb fbs 0 v = {vdd} * pwl(v(excess) + {fdiv}*time + {offset} - floor(v(excess) + {fdiv}*time + {offset}),
$(cat "${name}_edges.txt"))
rfb fbs fb 200
cwfb fb 0 30f
$(edge_steps "$stop_time")
.ic v(vcp)=$vcp_lock v(xlf.z)=$vcp_lock v(excess)=$excess_start
* PFD in its reset state, as the sequencer leaves it after the preset
.ic v(xpfd.qbup)={vdd} v(xpfd.qbdn)={vdd}
.control
$(run_control)
* the default charge tolerance of 10 fC is larger than one pump pulse
option chgtol=1e-16
save v(ref) v(fb) v(vcp) v(xlf.z)
tran 10p $stop_time 0 100p
let vc1 = v(xlf.z)
wrdata $name.dat ref fb vcp vc1
.endc
.end
DECK
}

# STAND-IN EDGE
# The 200 ohm source and the fb pin's load add their own RC time to the replayed edge, so the
# source edge is scaled from short runs until the edge at the pin matches the transistors'.
trial_edges() {
    settle_deck "standin$1" 25e-9 "$2" "$3"
    run_spice "standin$1.sp"
    "$measure" edges "standin$1.dat" fb "$SIGNOFF_VDD" 1e-9 > "standin$1.txt"
    read -r trial_rise trial_fall < "standin$1.txt"
}
edges_match() {
    "$measure" edge-match "$fb_rise" "$fb_fall" "$1" "$2" |
        awk '$1 == "fb_edge_error_pct" { found = 1; close_enough = ($3 < 2) } END { exit !(found && close_enough) }'
}
trial_edges 1 1 1
previous_rise=1 previous_fall=1 rise1=$trial_rise fall1=$trial_fall
rise_scale=$(awk -v m="$rise1" -v w="$fb_rise" 'BEGIN { printf "%.6g", w / m }')
fall_scale=$(awk -v m="$fall1" -v w="$fb_fall" 'BEGIN { printf "%.6g", w / m }')
for trial in 2 3 4; do
    trial_edges "$trial" "$rise_scale" "$fall_scale"
    if edges_match "$trial_rise" "$trial_fall"; then break; fi
    next_rise=$("$measure" edge-scale "$previous_rise" "$rise1" "$rise_scale" "$trial_rise" "$fb_rise")
    next_fall=$("$measure" edge-scale "$previous_fall" "$fall1" "$fall_scale" "$trial_fall" "$fb_fall")
    previous_rise=$rise_scale previous_fall=$fall_scale rise1=$trial_rise fall1=$trial_fall
    rise_scale=$next_rise fall_scale=$next_fall
done

settle_deck settle "$stop" "$rise_scale" "$fall_scale"
run_spice settle.sp
standin_edges=$("$measure" edges settle.dat fb "$SIGNOFF_VDD" "$(awk -v s="$stop" -v w="$standin_window" 'BEGIN { print s - w }')")
read -r standin_rise standin_fall <<< "$standin_edges"
"$measure" edge-match "$fb_rise" "$fb_fall" "$standin_rise" "$standin_fall"
# the filter's capacitors, with which the sign check adds up each cycle's charge
filter_alone_ac "$vcp_lock" sign_filter_ac.txt
"$measure" settle settle.dat "$kvco" "$SIGNOFF_VDD" sign_filter_ac.txt | tee settle.txt
settled_ps=$(awk '$1 == "settle_offset_ps" { print $3 }' settle.txt)
[ -n "$settled_ps" ] || { echo "lock: the settling run gave no offset" >&2; exit 1; }

# TEN CYCLES ON TRANSISTORS
# The whole core with the reference 20 ps further ahead than the settled offset at the first
# regular divided edge, so the first cycles show the correction. Every divided edge ahead of it
# gets a reference edge too, to avoid a DN pulse held until the reference starts.
# The reference source starts its edge ref_lag ahead of its vdd/2 crossing at the PFD pin.
ref_crossing=$("$measure" first-edge settle.dat 0 ref "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')")
ref_lag=$(awk -v c="$ref_crossing" -v r="$first_ref" 'BEGIN { printf "%.4e", c - r }')
ref_delay=$(awk -v t="$first_edge" -v s="$settled_ps" -v m="$early_edges" -v l="$ref_lag" \
    'BEGIN { printf "%.7e", t - (s + 20) * 1e-12 - m * 10e-9 - l }')
hold_stop=$(awk -v d="$ref_delay" -v m="$early_edges" 'BEGIN { printf "%.4e", d + (m + 10.5) * 10e-9 }')
core_deck hold "vref refs 0 pulse(0 {vdd} $ref_delay 30p 30p 4.97n 10n)" "$hold_stop" "$vcp_hold"
run_core_spice hold.sp
"$measure" hold hold.dat "$(awk -v s="$settled_ps" 'BEGIN { print s * 1e-12 }')" "$SIGNOFF_VDD" "$SIGNOFF_VDDH" sign_filter_ac.txt
}
