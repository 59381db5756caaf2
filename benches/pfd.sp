pfd bench: reset pulse, UP/DN symmetry, lead polarity and hold, loaded by the pump and the monitor
.include $ROOT/circuits/charge_pump.sp
.include $ROOT/circuits/spe_monitor.sp

* SOURCES
* Edges at 1, 11, 21, 31, 41 and 51 ns. fb is 20 ps late in the third cycle and 20 ps
* early in the fourth, and hold rises before the fifth.
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
vfb fbs 0 pwl(0 0 1n 0 1.03n {vdd} 6n {vdd} 6.03n 0
+ 11n 0 11.03n {vdd} 16n {vdd} 16.03n 0
+ 21.02n 0 21.05n {vdd} 26n {vdd} 26.03n 0
+ 30.98n 0 31.01n {vdd} 36n {vdd} 36.03n 0
+ 41n 0 41.03n {vdd} 46n {vdd} 46.03n 0
+ 51n 0 51.03n {vdd} 56n {vdd} 56.03n 0)
vhold holds 0 pwl(0 0 38n 0 38.03n {vdd})
rref refs ref 200
rfb fbs fb 200
rhold holds hold 1k

xdut ref fb hold up upb dn dnb vdd 0 pfd

* NEXT STAGES
xcp up upb dn dnb vcp vdd 0 charge_pump
xlf vcp 0 loop_filter
xmon up dn chop int_en rst dac_en dac_side cmp_clk cmp_out vdd 0 spe_monitor
rchop chop 0 1k
rint int_en 0 1k
rrst rst 0 1k
rdac dac_en 0 1k
rside dac_side 0 1k
rcmp cmp_clk 0 1k

* the flip-flops start reset, as after the preset
.ic v(vcp)=0.6 v(xlf.z)=0.6 v(xdut.qbup)={vdd} v(xdut.qbdn)={vdd}

.control
set num_threads=1
option method=trap
tran 2p 60n
meas tran supply find v(vdd) at=1n
let half = supply / 2

* ALIGNED EDGES
meas tran up_w trig v(up) val=$&half rise=1 from=10.5n targ v(up) val=$&half fall=1 from=10.5n
meas tran dn_w trig v(dn) val=$&half rise=1 from=10.5n targ v(dn) val=$&half fall=1 from=10.5n
meas tran upb_w trig v(upb) val=$&half fall=1 from=10.5n targ v(upb) val=$&half rise=1 from=10.5n
meas tran dnb_w trig v(dnb) val=$&half fall=1 from=10.5n targ v(dnb) val=$&half rise=1 from=10.5n

* REFERENCE LEADS, THEN FEEDBACK LEADS
meas tran up_w3 trig v(up) val=$&half rise=1 from=20.5n targ v(up) val=$&half fall=1 from=20.5n
meas tran dn_w3 trig v(dn) val=$&half rise=1 from=20.5n targ v(dn) val=$&half fall=1 from=20.5n
meas tran up_w4 trig v(up) val=$&half rise=1 from=30.5n targ v(up) val=$&half fall=1 from=30.5n
meas tran dn_w4 trig v(dn) val=$&half rise=1 from=30.5n targ v(dn) val=$&half fall=1 from=30.5n

* HOLD
meas tran up_max_held max v(up) from=39n to=60n
meas tran dn_max_held max v(dn) from=39n to=60n

let reset_ps = 1e12 * (up_w + dn_w) / 2
let skew_ps = 1e12 * abs(up_w - dn_w)
let up_complement_ps = 1e12 * abs(up_w - upb_w)
let dn_complement_ps = 1e12 * abs(dn_w - dnb_w)
let ref_lead_ps = 1e12 * (up_w3 - dn_w3)
let fb_lead_ps = 1e12 * (dn_w4 - up_w4)
print reset_ps skew_ps up_complement_ps dn_complement_ps ref_lead_ps fb_lead_ps up_max_held dn_max_held
.endc
.end
