pfd bench: reset pulse, UP/DN symmetry and hold

* SOURCES
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
vfb fbs 0 pulse(0 {vdd} {1n+offset} 30p 30p 4.97n 10n)
vhold holds 0 pwl(0 0 40n 0 40.03n {vdd})
rref refs ref 200
rfb fbs fb 200
rhold holds hold 1k
.param offset=0

xdut ref fb hold up upb dn dnb vdd 0 pfd

* next-stage load: pump switch gates and monitor steering
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 2p 60n
meas tran up_w trig v(up) val=0.6 rise=2 targ v(up) val=0.6 fall=2
meas tran dn_w trig v(dn) val=0.6 rise=2 targ v(dn) val=0.6 fall=2
meas tran up_max_held max v(up) from=42n to=60n
meas tran dn_max_held max v(dn) from=42n to=60n
let reset_ps = 1e12 * (up_w + dn_w) / 2
let skew_ps = 1e12 * (up_w - dn_w)
print reset_ps skew_ps up_max_held dn_max_held
.endc
.end
