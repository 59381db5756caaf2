pump bench: UP/DN match over vcp

.include $ROOT/circuits/charge_pump.sp

* the PFD's output drivers, the pump's real source impedance
.include $ROOT/benches/include/pfd_drivers.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.include $ROOT/benches/include/pump_dc.sp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* quiescent supply current and dump-node offset, both off, vcp 0.6 V
op
let supply_ua = -1e6 * i(vdd_dc)
let dump_offset_mv = 1e3 * (v(xpump_dc.vdump) - v(vcp_dc))
print supply_ua dump_offset_mv
set high = $&v(vdd)

* UP alone, DN alone, both
alter vsup dc=0
alter vsupb dc=$high
dc vcp_dc 0.3 0.9 0.05
wrdata dc_up.dat i(vcp_dc)
alter vsup dc=$high
alter vsupb dc=0
alter vsdn dc=0
alter vsdnb dc=$high
dc vcp_dc 0.3 0.9 0.05
wrdata dc_dn.dat i(vcp_dc)
alter vsup dc=0
alter vsupb dc=$high
dc vcp_dc 0.3 0.9 0.05
wrdata dc_both.dat i(vcp_dc)
.endc
.end
