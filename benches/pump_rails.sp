pump rails bench: UP and DN current with vcp 50 mV from a rail, op-amp offset of each sign

.include $ROOT/circuits/charge_pump.sp
.include $ROOT/benches/include/pfd_drivers.sp

* the pump bench's charge tolerance, with which these figures were first made in that deck
.option chgtol=1e-16

* Pump from its leaves, with a source in series with each copy op-amp's reference input
.subckt pump_offset up upb dn dnb vcp vdd vss offset=0
xbias r1 pfix nfix vdd vss cp_bias
xcore up upb dn dnb vcp pg ng pfix nfix r1 r2 vdump vdd vss cp_core
vos1 vcp ref1 {offset}
xcopy_up r1 ref1 pg vdd vss cp_opamp
vos2 vcp ref2 {offset}
xcopy_dn r2 ref2 ng vdd vss cp_opamp
xdump vcp vdump vdump vdd vss cp_opamp
.ends pump_offset

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* RAIL PULSES: 3 ns wide, as a PFD far from lock makes them
vru ru 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 5n 0 5.03n {vdd} 12n {vdd} 12.03n 0 15n 0 15.03n {vdd}
+ 22n {vdd} 22.03n 0 25n 0 25.03n {vdd})
vrub rub 0 pwl(0 0 2n 0 2.03n {vdd} 5n {vdd} 5.03n 0 12n 0 12.03n {vdd} 15n {vdd} 15.03n 0
+ 22n 0 22.03n {vdd} 25n {vdd} 25.03n 0)
voff off 0 {vdd}
voffb offb 0 0

* UP NEAR VSS, OFFSET OF EACH SIGN
* The op-amp offset sources need the leaves, so these pumps are built from them.
xdrv_up_p ru rub off offb up_up upb_up dn_up dnb_up vdrv 0 drivers
xpump_up_p up_up upb_up dn_up dnb_up out_up_p vdd 0 pump_offset offset=10m
vm_up_p out_up_p vcp_up_p 0
xlf_up_p vcp_up_p 0 loop_filter
rset_up_p set_low vcp_up_p 1meg
xdrv_up_n ru rub off offb up_un upb_un dn_un dnb_un vdrv 0 drivers
xpump_up_n up_un upb_un dn_un dnb_un out_up_n vdd 0 pump_offset offset=-10m
vm_up_n out_up_n vcp_up_n 0
xlf_up_n vcp_up_n 0 loop_filter
rset_up_n set_low vcp_up_n 1meg
vset_low set_low 0 0.05

* DN NEAR VDD, OFFSET OF EACH SIGN
* 50 mV below vdd, which is 1.15 V at the typical corner
xdrv_dn_p off offb ru rub up_dp upb_dp dn_dp dnb_dp vdrv 0 drivers
xpump_dn_p up_dp upb_dp dn_dp dnb_dp out_dn_p vdd 0 pump_offset offset=10m
vm_dn_p out_dn_p vcp_dn_p 0
xlf_dn_p vcp_dn_p 0 loop_filter
rset_dn_p set_high vcp_dn_p 1meg
xdrv_dn_n off offb ru rub up_dn upb_dn dn_dn dnb_dn vdrv 0 drivers
xpump_dn_n up_dn upb_dn dn_dn dnb_dn out_dn_n vdd 0 pump_offset offset=-10m
vm_dn_n out_dn_n vcp_dn_n 0
xlf_dn_n vcp_dn_n 0 loop_filter
rset_dn_n set_high vcp_dn_n 1meg
vset_high set_high 0 {vdd-0.05}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* gear, as in the pump bench: trap rings on the current into the filter capacitor
option method=gear
* three 3 ns pulses; the current is read over the last one, 1 ns after it starts
tran 10p 27n 0 50p
wrdata rails.dat i(vm_up_p) i(vm_up_n) i(vm_dn_p) i(vm_dn_n) v(up_up) v(dn_dp) v(vcp_up_p) v(vcp_dn_p)
.endc
.end
