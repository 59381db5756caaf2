preset bench: vcp held near vdd/2 with the PFD reset, then released
.include $ROOT/circuits/charge_pump.sp
.include $ROOT/circuits/spe_monitor.sp

* SOURCES
* fb runs 7% fast, as during a band search; preset is released at 3 us
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
vfb fbs 0 pulse(0 {vdd} 1.3n 30p 30p 4.64n 9.346n)
vpreset presets 0 pwl(0 {vdd} 3u {vdd} 3.00003u 0)
rref refs ref 200
rfb fbs fb 200
rpreset presets preset 1k

xpfd ref fb preset up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vcp vdd 0 charge_pump
xlf vcp 0 loop_filter
xpre preset vcp vdd 0 vcp_preset
xmon up dn chop int_en rst dac_en dac_side cmp_clk cmp_out vdd 0 spe_monitor
rchop chop 0 1k
rint int_en 0 1k
rrst rst 0 1k
rdac dac_en 0 1k
rside dac_side 0 1k
rcmp cmp_clk 0 1k

* vcp starts at the bottom of its range
.ic v(vcp)=0.3 v(xlf.z)=0.3 v(xpfd.qbup)={vdd} v(xpfd.qbdn)={vdd}

.control
set num_threads=1
option method=trap
tran 20p 3.3u 0 50p
let half = v(vdd)[0] / 2
meas tran held_v find v(vcp) at=2.99u
let threshold = held_v - 0.01
meas tran settle_s when v(vcp)=$&threshold rise=1
meas tran up_max_held max v(up) from=0.1u to=2.99u
meas tran dn_max_held max v(dn) from=0.1u to=2.99u
meas tran after_v find v(vcp) at=3.3u
let preset_error_mv = 1000 * (held_v - half)
let preset_settle_us = 1e6 * settle_s
let release_step_mv = 1000 * (after_v - held_v)
print preset_error_mv preset_settle_us up_max_held dn_max_held release_step_mv
.endc
.end
