# Shell functions for the command benches: batch ngspice runs that fail loudly, the operating
# point taken from 27 C and the CPU time of a bench. Source it from the project's root.

# bench_setup NAME: sets root and measure, and moves into the bench's run folder
bench_setup() {
    : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
    root=$(pwd)
    measure="$root/build/bin/measure"
    [ -x "$measure" ] || { echo "$1: $measure is missing; run make measure" >&2; exit 1; }
    cd "$SIGNOFF_DIR"
}

# run_spice DECK: ngspice in batch; any error, failed measure or step failure voids the bench
run_spice() {
    local deck=$1 log=${1%.sp}.log
    ngspice -b "$deck" > "$log" 2>&1 || { echo "ngspice failed on $deck" >&2; tail -20 "$log" >&2; exit 1; }
    if grep -Eiq '^\s*(error|fatal)|timestep too small|failed!|simulation\(s\) aborted|interrupted' "$log"; then
        echo "$deck reported an error" >&2
        grep -Ei '^\s*(error|fatal)|timestep too small|failed!|aborted|interrupted' "$log" | head -5 >&2
        exit 1
    fi
}

# SIDE BY SIDE
# run_each JOBS FUNCTION ARG...: FUNCTION ARG for every ARG, each in a subshell of its own, at
# most JOBS at a time. Any that fails voids the bench once the others have ended.
run_each() {
    local jobs=$1 function=$2 arg pid ended failed=0
    local -a running=() left=()
    shift 2
    for arg in "$@"; do
        if [ "${#running[@]}" -ge "$jobs" ]; then
            wait -n -p ended "${running[@]}" || failed=1
            left=()
            for pid in "${running[@]}"; do [ "$pid" = "$ended" ] || left+=("$pid"); done
            running=("${left[@]}")
        fi
        ( "$function" "$arg" ) &
        running+=("$!")
    done
    for pid in "${running[@]}"; do
        wait "$pid" || failed=1
    done
    [ "$failed" = 0 ] || { echo "$function failed on one of: $*" >&2; exit 1; }
}

# run_spice_each JOBS DECK...: the decks as run_spice, side by side, one ngspice thread each
run_spice_each() {
    run_each "$1" run_spice "${@:2}"
}

# run_core_spice DECK: a resumed whole-core deck whose initial operating point fails is run once
# more with gmin raised to 1e-10 S, which the whole core at tt needed after the multiplier-biased
# V-to-I (0.1 nA at 1 V, some 1e-18 C a reference cycle). The first log is kept. Once a deck of
# the bench has needed it, the later decks take it from the start, since they resume from the
# same core and each failed try costs minutes.
core_gmin=no
run_core_spice() {
    local deck=$1 log=${1%.sp}.log
    if [ "$core_gmin" = no ]; then
        if ( run_spice "$deck" ) 2> "${deck%.sp}.err"; then return 0; fi
        if ! grep -Eq 'Transient op failed|initial timepoint' "$log"; then
            cat "${deck%.sp}.err" >&2
            exit 1
        fi
        cp "$log" "${deck%.sp}.failed.log"
        core_gmin=yes
    fi
    sed -i 's/^\.control$/.control\noption gmin=1e-10/' "$deck"
    grep -q '^option gmin=1e-10$' "$deck" || { echo "run_core_spice: $deck has no .control line" >&2; exit 1; }
    run_spice "$deck"
}

# The loop filter's input admittance from 1 kHz to 100 MHz, for the filter fit (measure blocks-filter).
filter_ac_lines() {
    cat <<LINES
ac dec 10 1k 100meg
let y = -i(vac)
let y_real = real(y)
let y_imag = imag(y)
wrdata ${1:-filter_ac.txt} y_real y_imag
LINES
}

# filter_alone_ac VCP FILE: the loop filter alone from an AC source at vcp, into FILE
filter_alone_ac() {
    local vcp=${1:?usage: filter_alone_ac VCP FILE} file=${2:?usage: filter_alone_ac VCP FILE}
    cat > "${file%.txt}.sp" <<DECK
filter alone from an AC source at vcp = $vcp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vac filter_in 0 dc $vcp ac 1
xlf filter_in 0 loop_filter
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
$(filter_ac_lines "$file")
.endc
.end
DECK
    rm -f "$file"
    run_spice "${file%.txt}.sp"
}

# header_at TEMP FILE: the corner's header with its .temp line set to TEMP
header_at() {
    grep -q '^\.temp ' "$SIGNOFF_HEADER" || { echo "header_at: no .temp line in $SIGNOFF_HEADER" >&2; exit 1; }
    sed "s/^\.temp .*/.temp $1/" "$SIGNOFF_HEADER" > "$2"
}

# OPERATING POINT FROM 27 C
# The oscillator path has no DC operating point in ngspice at -40 C (npn13G2 returns NaN in its
# temperature limiter, with or without self-heating), nor the band-curve deck at some bands at
# 125 C. The same circuit solved at 27 C, with the corner's process and supplies, gives node
# voltages that lead Newton to the corner's own operating point when read back as .nodeset lines.

# start_at_27c NAME [op|ic] [START]: NAME.cir holds a circuit without header, cells or analysis;
# writes NAME.ns, the .nodeset lines for a deck that includes the same circuit at the corner. With
# ic the point solved is a transient's first, so that the .ic lines in NAME.cir hold in it; the
# whole core needs that at slow and fast, where its plain operating point fails even at 27 C.
# START, a file of .nodeset lines, is where Newton starts at 27 C.
# Which try solves a point depends on the band and the corner: on the circuits of 974ad75 a plain
# try failed at half the vco bench's bands at tt, and one with 1 Tohm from every node to ground
# (option rshunt=1e12, 1 pA at 1 V, for a ring with a high-impedance swing filter and replica
# amplifier, commit 728e2aa) at three of the seven bands at fast, while each solved every band the
# other missed. A try that solves takes 1 to 3 s of CPU and one that fails 30 to 60 s, so these
# two run side by side and the first to solve gives the nodesets, the other being stopped. Where
# both solved, their nodes lay within 60 uV of each other and the vco bench's figures at tt were
# the same to every printed digit. Where both fail, the point is solved without the first Newton
# iteration (option noopiter, straight into gmin stepping, for a NaN inside npn13G2 on that
# iteration), and last with gmin raised a hundredfold to 1e-10 S, which the multiplier-biased
# V-to-I with rhigh in its resistors needed at band 0, tt. The deck at the corner has no shunts and
# the kit's gmin. Each failed try's log is kept.
start_at_27c() {
    local name=$1 analysis=op start=${3:-} deck pid ended found=""
    local -A running=()
    if [ "${2:-op}" = ic ]; then analysis="tran 1p 2p"; fi
    [ -f "$name.cir" ] || { echo "start_at_27c: $name.cir is missing" >&2; exit 1; }
    [ -z "$start" ] || [ -f "$start" ] || { echo "start_at_27c: $start is missing" >&2; exit 1; }
    # renamed into place, since decks side by side may write it at once
    header_at 27 "header_27c.$BASHPID"
    mv -f "header_27c.$BASHPID" header_27c.spice

    # deck_27c DECK OPTION: the circuit's 27 C point into DECK.ic
    deck_27c() {
        rm -f "$1.ic"
        cat > "$1.sp" <<DECK
$name at 27 C
.include header_27c.spice
.include $SIGNOFF_NETLIST
.include $name.cir
${start:+.include $start}
.control
set num_threads=1
$2
$analysis
wrnodev $1.ic
.endc
.end
DECK
    }
    # solved_27c DECK: the try ran clean and wrote a point with no value that is not a number
    solved_27c() {
        grep -q '^\.ic ' "$1.ic" 2>/dev/null && ! grep '^\.ic ' "$1.ic" | grep -Eiq '= *-?(nan|inf)'
    }

    deck_27c "${name}_27c_rshunt" "option rshunt=1e12"
    deck_27c "${name}_27c" ""
    for deck in "${name}_27c_rshunt" "${name}_27c"; do
        ( run_spice "$deck.sp" ) 2> "$deck.err" &
        running[$!]=$deck
    done
    while [ -z "$found" ] && [ "${#running[@]}" -gt 0 ]; do
        ended=""
        wait -n -p ended "${!running[@]}" && solved_27c "${running[$ended]}" && found=${running[$ended]}
        [ -n "$ended" ] || { echo "start_at_27c: lost a try of $name" >&2; exit 1; }
        [ -n "$found" ] || cp "${running[$ended]}.log" "${running[$ended]}.failed.log"
        unset "running[$ended]"
    done
    for pid in "${!running[@]}"; do
        pkill -P "$pid" 2> /dev/null || true
        wait "$pid" 2> /dev/null || true
    done

    if [ -z "$found" ]; then
        for deck in noopiter gmin; do
            case $deck in
                noopiter) deck_27c "${name}_27c_noopiter" "option noopiter" ;;
                gmin) deck_27c "${name}_27c_gmin" "option gmin=1e-10" ;;
            esac
            if ( run_spice "${name}_27c_$deck.sp" ) 2> "${name}_27c_$deck.err" && solved_27c "${name}_27c_$deck"; then
                found=${name}_27c_$deck
                break
            fi
            cp "${name}_27c_$deck.log" "${name}_27c_$deck.failed.log"
        done
    fi
    if [ -z "$found" ]; then
        cat "${name}_27c_gmin.err" >&2
        echo "start_at_27c: $name found no operating point at 27 C, with or without node shunts, the first Newton iteration or a raised gmin" >&2
        exit 1
    fi
    sed -n 's/^\.ic /.nodeset /p' "$found.ic" > "$name.ns"
}

# take_cpu_seconds: CPU seconds of every process this shell has waited for, into $cpu_seconds.
# Call it directly, never inside $( ), because a subshell counts none of them.
take_cpu_seconds() {
    times > cpu_times.txt
    cpu_seconds=$(awk 'NR == 2 {
        total = 0
        for (i = 1; i <= 2; ++i) { split($i, part, "m"); total += part[1] * 60 + part[2] }
        printf "%.1f", total }' cpu_times.txt)
}

print_cpu_minutes() {
    take_cpu_seconds
    awk -v name="$1" -v s="$cpu_seconds" 'BEGIN { printf "%s = %.1f\n", name, s / 60 }'
}
