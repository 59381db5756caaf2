pfd bench: reset pulse, UP/DN symmetry and hold, loaded by the pump and the monitor
.include $ROOT/circuits/charge_pump.sp
.include $ROOT/circuits/spe_monitor.sp

* SOURCES
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
vfb fbs 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
vhold holds 0 pwl(0 0 40n 0 40.03n {vdd})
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
meas tran up_w trig v(up) val=0.6 rise=2 targ v(up) val=0.6 fall=2
meas tran dn_w trig v(dn) val=0.6 rise=2 targ v(dn) val=0.6 fall=2
meas tran upb_w trig v(upb) val=0.6 fall=2 targ v(upb) val=0.6 rise=2
meas tran up_max_held max v(up) from=42n to=60n
meas tran dn_max_held max v(dn) from=42n to=60n
let reset_ps = 1e12 * (up_w + dn_w) / 2
let skew_ps = 1e12 * (up_w - dn_w)
let complement_skew_ps = 1e12 * (up_w - upb_w)
print reset_ps skew_ps complement_skew_ps up_max_held dn_max_held
.endc
.end
