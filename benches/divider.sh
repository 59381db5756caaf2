#!/usr/bin/env bash
set -euo pipefail

source benches/spice.sh
source benches/cml_source.sh
bench_setup divider

# COMMON CIRCUIT
# The chain's vdd rises after the operating point, so the counter starts from zero and the
# operating point holds no half-clocked TSPC stage, while the input and prescaler start biased.
chain() {
    local n=$1
    local pbits=$(( n / 4 ))
    local sbits=$(( n - 4 * pbits ))
    cat <<DECK
.include $root/circuits/divider_chain.sp

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddc vddc 0 pwl(0 0 0.3n {vdd})

* N = $n: P = $pbits, S = $sbits
vp0 p0_src 0 {vdd*$(( pbits & 1 ))}
vp1 p1_src 0 {vdd*$(( (pbits >> 1) & 1 ))}
vp2 p2_src 0 {vdd*$(( (pbits >> 2) & 1 ))}
vp3 p3_src 0 {vdd*$(( (pbits >> 3) & 1 ))}
vs0 s0_src 0 {vdd*$(( sbits & 1 ))}
vs1 s1_src 0 {vdd*$(( (sbits >> 1) & 1 ))}
rp0 p0_src p0 1k
rp1 p1_src p1 1k
rp2 p2_src p2 1k
rp3 p3_src p3 1k
rs0 s0_src s0 1k
rs1 s1_src s1 1k

xdiv in_p in_n p0 p1 p2 p3 s0 s1 fb vddc vddh 0 divider_chain

* fb drives the PFD, held in reset with its reference input low, as during the band search
xpfd ref fb hold up upb dn dnb vdd 0 pfd
rref ref 0 1k
rhold vdd hold 1k
DECK
}

# The ring at band 7 with vcp at vdd, loaded by the clock buffer and its 200 fF.
# With the chain's vdd low, the cml2cmos followers and the counter nodes carry no current
# at the operating point, and Newton fails on ring and chain together even at 27 C (NaN in
# the prescaler's bias device). A 1 GOhm shunt on every node defines them. It draws under
# 3 nA from any node and moves the ring's common mode by about 30 uV.
ring_input() {
    cat <<DECK
.option rshunt=1e9
vvcp vcp_src 0 {vdd}
rvcp vcp_src vcp 6k
rb0 vdd b0 1k
rb1 vdd b1 1k
rb2 vdd b2 1k
vkick kick 0 pwl(0 0 0.6n 0 0.64n 1)
ckick kick in_p 5f
xv2i vcp ictl vdd 0 v2i
xvco ictl b0 b1 b2 in_p in_n vdd vddh 0 ring_vco
xbuf in_p in_n clk_p clk_n vddh 0 cml_buffer
cclkp clk_p 0 200f
cclkn clk_n 0 200f
DECK
}

# CASE DECK
# The first fb period is short because the counter reloads while vddc rises. The
# measurement takes six periods from the first fb edge after 3 ns.
case_deck() {
    local name=$1 stop=$2 step=$3 nodesets=$4
    cat <<DECK
divider case $name
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $name.cir
$nodesets
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 5p $stop 0 $step
wrdata $name.txt v(in_p) v(in_n) v(fb) v(xdiv.pre_p) v(xdiv.pre_n) v(xdiv.mc_p) v(xdiv.mc_n) i(vddc) i(vddh)
.endc
.end
DECK
}

failed=()

# CML SOURCE CASES
# Steps above 8 ps let npn13G2 return NaN soon after the start in some cases.
for n in 24 25 26 27 28 29 30 31 32; do
    name=divider_src_n$n
    { chain "$n"; source_input "$n"; } > "$name.cir"
    case_deck "$name" 71n 8p "" > "$name.sp"
    ( run_spice "$name.sp" ) || failed+=("$name")
done

# RING CASES
# With vcp at vdd the V-to-I leaves regulation, and band 7 runs near 9.3 GHz at fast and
# 3.6 GHz at slow. 76 ns hold six periods of N = 31 down to 3 GHz after the 3 ns settle. The
# 6 ps step is enough to count cycles but reads the frequency about 1% low at 9 GHz.
# Newton from zero on ring and chain together fails at random, by a NaN in npn13G2 at the first
# iteration, for about one deck in five among copies that differ only in a kick capacitor or a
# shunt value; the source case and the ring alone converge every time. So the ring case's 27 C
# point starts from the chain's nodes as the source case at the same N solves them and the
# ring's nodes as the ring alone (without the chain) solves them.
chain_nodes='^\.nodeset v\((xdiv\.|fb\)|p[0-3]\)|s[01]\))'
for n in 24 31; do
    name=divider_ring_n$n
    { chain "$n"; ring_input; } > "$name.cir"
    grep -v '^xdiv ' "$name.cir" > "${name}_alone.cir"
    if ( start_at_27c "divider_src_n$n" && start_at_27c "${name}_alone" &&
         { grep -E "$chain_nodes" "divider_src_n$n.ns"; grep -Ev "$chain_nodes" "${name}_alone.ns"; } > "$name.start" &&
         start_at_27c "$name" op "$name.start" ); then
        case_deck "$name" 76n 6p ".include $name.ns" > "$name.sp"
        ( run_spice "$name.sp" ) || failed+=("$name")
    else
        failed+=("$name")
    fi
done

status=0
"$measure" divider || status=1
print_cpu_minutes divider_cpu_minutes
if [ ${#failed[@]} -gt 0 ]; then
    echo "divider: no figure from ${failed[*]}" >&2
    exit 1
fi
exit $status
