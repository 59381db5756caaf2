pump recover bench: charge per locked cycle after vcp visits each rail

.include $ROOT/circuits/charge_pump.sp
.include $ROOT/benches/include/pfd_drivers.sp

.option chgtol=1e-16

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* LOCKED PULSES
* equal UP and DN pulses of about 150 ps every 10 ns, as in the pump_charge bench
vpu pu 0 pulse({vdd} 0 2n 30p 30p 120p 10n)
vpub pub 0 pulse(0 {vdd} 2n 30p 30p 120p 10n)
vpd pd 0 pulse({vdd} 0 2n 30p 30p 120p 10n)
vpdb pdb 0 pulse(0 {vdd} 2n 30p 30p 120p 10n)

* VCP PULSE TO EACH RAIL
* vcp leaves 0.6 V at 100 ns and sits 50 mV from a rail for 200 ns. It comes back at 2.75 V/us,
* ten times as fast as the loop filter lets it, and is at 0.6 V again at 520 ns.
xdrv_low pu pub pd pdb up_low upb_low dn_low dnb_low vdrv 0 drivers
xpump_low up_low upb_low dn_low dnb_low vcp_low vdd 0 charge_pump
vm_low vcp_low 0 pwl(0 0.6 100n 0.6 120n 0.05 320n 0.05 520n 0.6)

xdrv_high pu pub pd pdb up_high upb_high dn_high dnb_high vdrv 0 drivers
xpump_high up_high upb_high dn_high dnb_high vcp_high vdd 0 charge_pump
vm_high vcp_high 0 pwl(0 0.6 100n 0.6 120n {vdd-0.05} 320n {vdd-0.05} 520n 0.6)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
tran 10p 1.3u 0 200p
wrdata recover.dat i(vm_low) i(vm_high) v(xpump_low.pg) v(xpump_low.ng) v(xpump_low.vdump) v(xpump_high.pg) v(xpump_high.ng) v(xpump_high.vdump)
.endc
.end
