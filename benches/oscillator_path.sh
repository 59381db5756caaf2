# Source after benches/spice.sh; shared by the vco bench and the loop's band curves.

# OSCILLATOR PATH
# path_circuit BAND: vcp through the loop filter's 6 kOhm. path_supplies and path_loads are the
# parts on either side of vcp's source, shared with the control-path decks.
path_circuit() {
    local band=$1
    path_supplies "$band"
    cat <<DECK
vvcp vcp_src 0 {vcp_mv/1000}
rvcp vcp_src vcp 6k
DECK
    path_loads
}

path_supplies() {
    local band=$1
    cat <<DECK
.param vcp_mv=600 band=$band

* The prescaler has its own vddh source so that power_mw holds the oscillator path only.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddp vddp 0 {vddh}

DECK
}

path_loads() {
    cat <<DECK
vb0 b0_src 0 {vdd*(band%2)}
vb1 b1_src 0 {vdd*(floor(band/2)%2)}
vb2 b2_src 0 {vdd*(floor(band/4)%2)}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k

* start-up kick of about 20 mV on ring_p
vkick kick 0 pwl(0 0 20p 0 60p 1)
ckick kick ring_p 5f

xv2i vcp ictl vdd 0 v2i
xvco ictl b0 b1 b2 ring_p ring_n vdd vddh 0 ring_vco
xbuf ring_p ring_n clk_p clk_n vddh 0 cml_buffer
cclkp clk_p 0 200f
cclkn clk_n 0 200f

* The modulus is held static. The prescaler outputs carry an estimate of the cml2cmos
* input that follows in the product.
vmcp mcp_src 0 {vddh-0.3}
vmcn mcn_src 0 {vddh}
rmcp mcp_src mc_p 1k
rmcn mcn_src mc_n 1k
xpre ring_p ring_n mc_p mc_n pre_p pre_n vddp 0 prescaler45
cprep pre_p 0 10f
cpren pre_n 0 10f
DECK
}

# BAND DECK
# band_deck NAME BAND "MV ...": NAME_b<band>_v<mV>.txt for each control voltage, from the
# circuit in NAME_b<band>.cir and its nodesets in NAME_b<band>.ns
# The kick starts the ring within 0.5 ns and 2 ns of settling leave 4.5 ns, at least seven
# cycles of band 0. The step gives 50 points a cycle 20% above the band's typical top.
band_deck() {
    local name=$1 band=$2 volts=$3
    cat <<DECK
$name band $band
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ${name}_b$band.cir
.include ${name}_b$band.ns
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
let step = 7.5e-12 / exp(0.65 * ln(1 + 0.375 * $band))
foreach mv $volts
  alterparam vcp_mv = \$mv
  reset
  tran \$&step 6.5n 0 \$&step
  wrdata ${name}_b${band}_v{\$mv}.txt v(ring_p) v(ring_n) v(clk_p) v(clk_n) v(vdd) v(vddh) i(vdd) i(vddh)
end
.endc
.end
DECK
}

# CONTROL PATH
# control_circuit BAND STEP_AT: vcp driven stiffly, through 50 ohm with a 20 ps edge at STEP_AT,
# so that the step reaches the V-to-I's input at once; step_mv sets its size.
control_circuit() {
    local band=$1 at=$2
    path_supplies "$band"
    cat <<DECK
.param step_mv=0
vvcp vcp_src 0 pwl(0 {vcp_mv/1000} $at {vcp_mv/1000} {$at+20e-12} {(vcp_mv+step_mv)/1000})
rvcp vcp_src vcp 50
DECK
    path_loads
}

# control_deck NAME BAND STEP_MV STOP STEP: NAME_b<band>_still.txt with vcp held and
# NAME_b<band>_step.txt with vcp stepped by STEP_MV, from the same nodesets and time steps
control_deck() {
    local name=$1 band=$2 step_mv=$3 stop=$4 step=$5 nodes="v(ring_p) v(ring_n) v(vcp) v(ictl)"
    cat <<DECK
$name band $band
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ${name}_b$band.cir
.include ${name}_b$band.ns
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save $nodes
tran $step $stop 0 $step
wrdata ${name}_b${band}_still.txt $nodes
alterparam step_mv = $step_mv
reset
tran $step $stop 0 $step
wrdata ${name}_b${band}_step.txt $nodes
.endc
.end
DECK
}
