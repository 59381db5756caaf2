pump loop bench: the pump on its loop filter with locked pairs, vcp ripple and replica swing

.include $ROOT/circuits/charge_pump.sp
.include $ROOT/benches/include/pfd_drivers.sp

* the pump bench's charge tolerance, with which these figures were first made in that deck
.option chgtol=1e-16

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vset_600 set_600 0 0.6

* CLOSED LOOP: LOCKED PAIRS, VCP ON THE FILTER
* Without the 1 MOhm path vcp_cl has no DC operating point, and at ss and -40 C gmin and
* source stepping then fail on it. Over 300 ns the path is negligible against the filter.
vpl pl 0 pulse({vdd} 0 2n 30p 30p 120p 10n)
vplb plb 0 pulse(0 {vdd} 2n 30p 30p 120p 10n)
xdrv_cl pl plb pl plb up_cl upb_cl dn_cl dnb_cl vdrv 0 drivers
xpump_cl up_cl upb_cl dn_cl dnb_cl vcp_cl vdd 0 charge_pump
xlf_cl vcp_cl 0 loop_filter
rset_cl set_600 vcp_cl 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* gear, as in the pump bench: trap rings on the current into the filter capacitor
option method=gear
* 300 ns of locked pairs, ripple and replica swing over the last 100 ns
tran 400p 302n
wrdata closed.dat v(vcp_cl) v(xpump_cl.r1)
.endc
.end
