pump bench: UP/DN match over vcp, switching charge, and current at the rails

.include $ROOT/circuits/charge_pump.sp

* PFD output driver, the pump's real source impedance
.subckt drive a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drive

.subckt drivers upi upbi dni dnbi up upb dn dnb vdd vss
xd1 upi up vdd vss drive
xd2 upbi upb vdd vss drive
xd3 dni dn vdd vss drive
xd4 dnbi dnb vdd vss drive
.ends drivers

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

* DC: STATIC INPUTS, VCP FROM A SOURCE
* Iup comes from the run with UP alone on, Idn from DN alone on, and the net Iup - Idn
* from both on; the same three files give mismatch_pct in build/bin/measure pump.
vsup sup 0 {vdd}
vsupb supb 0 0
vsdn sdn 0 {vdd}
vsdnb sdnb 0 0
rsup sup supi 1k
rsupb supb supbi 1k
rsdn sdn sdni 1k
rsdnb sdnb sdnbi 1k
xdrv_dc supi supbi sdni sdnbi sup_o supb_o sdn_o sdnb_o vdrv 0 drivers
vdd_dc vdd_dc 0 {vdd}
vcp_dc vcp_dc 0 0.6
xpump_dc sup_o supb_o sdn_o sdnb_o vcp_dc vdd_dc 0 charge_pump

* LOCKED PULSES: pairs in cycles 0-3, UP alone in 4-6, DN alone in 7-9
vpu pu 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 2.15n 0 2.18n {vdd} 12n {vdd} 12.03n 0 12.15n 0 12.18n {vdd}
+ 22n {vdd} 22.03n 0 22.15n 0 22.18n {vdd} 32n {vdd} 32.03n 0 32.15n 0 32.18n {vdd} 42n {vdd} 42.03n 0
+ 42.15n 0 42.18n {vdd} 52n {vdd} 52.03n 0 52.15n 0 52.18n {vdd} 62n {vdd} 62.03n 0 62.15n 0 62.18n {vdd})
vpub pub 0 pwl(0 0 2n 0 2.03n {vdd} 2.15n {vdd} 2.18n 0 12n 0 12.03n {vdd} 12.15n {vdd} 12.18n 0
+ 22n 0 22.03n {vdd} 22.15n {vdd} 22.18n 0 32n 0 32.03n {vdd} 32.15n {vdd} 32.18n 0 42n 0 42.03n {vdd}
+ 42.15n {vdd} 42.18n 0 52n 0 52.03n {vdd} 52.15n {vdd} 52.18n 0 62n 0 62.03n {vdd} 62.15n {vdd} 62.18n 0)
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 2.15n 0 2.18n {vdd} 12n {vdd} 12.03n 0 12.15n 0 12.18n {vdd}
+ 22n {vdd} 22.03n 0 22.15n 0 22.18n {vdd} 32n {vdd} 32.03n 0 32.15n 0 32.18n {vdd} 72n {vdd} 72.03n 0
+ 72.15n 0 72.18n {vdd} 82n {vdd} 82.03n 0 82.15n 0 82.18n {vdd} 92n {vdd} 92.03n 0 92.15n 0 92.18n {vdd})
vpdb pdb 0 pwl(0 0 2n 0 2.03n {vdd} 2.15n {vdd} 2.18n 0 12n 0 12.03n {vdd} 12.15n {vdd} 12.18n 0
+ 22n 0 22.03n {vdd} 22.15n {vdd} 22.18n 0 32n 0 32.03n {vdd} 32.15n {vdd} 32.18n 0 72n 0 72.03n {vdd}
+ 72.15n {vdd} 72.18n 0 82n 0 82.03n {vdd} 82.15n {vdd} 82.18n 0 92n 0 92.03n {vdd} 92.15n {vdd} 92.18n 0)

* LOCKED PULSES INTO THE LOOP FILTER, VCP 0.3 V
xdrv_lo pu pub pd pdb up_lo upb_lo dn_lo dnb_lo vdrv 0 drivers
xpump_lo up_lo upb_lo dn_lo dnb_lo out_lo vdd 0 charge_pump
vm_lo out_lo vcp_lo 0
xlf_lo vcp_lo 0 loop_filter
vset_lo set_lo 0 0.3
rset_lo set_lo vcp_lo 1meg

* LOCKED PULSES INTO THE LOOP FILTER, VCP 0.9 V
xdrv_hi pu pub pd pdb up_hi upb_hi dn_hi dnb_hi vdrv 0 drivers
xpump_hi up_hi upb_hi dn_hi dnb_hi out_hi vdd 0 charge_pump
vm_hi out_hi vcp_hi 0
xlf_hi vcp_hi 0 loop_filter
vset_hi set_hi 0 0.9
rset_hi set_hi vcp_hi 1meg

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

* CLOSED LOOP: LOCKED PAIRS, VCP ON THE FILTER ALONE
* Nothing but the pump drives vcp_cl; .ic starts it and the filter at 0.6 V.
vpl pl 0 pulse({vdd} 0 2n 30p 30p 120p 10n)
vplb plb 0 pulse(0 {vdd} 2n 30p 30p 120p 10n)
xdrv_cl pl plb pl plb up_cl upb_cl dn_cl dnb_cl vdrv 0 drivers
xpump_cl up_cl upb_cl dn_cl dnb_cl vcp_cl vdd 0 charge_pump
xlf_cl vcp_cl 0 loop_filter
.ic v(vcp_cl)=0.6 v(xlf_cl.z)=0.6

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* gear, because trap rings on the ammeter current into the filter capacitor
option method=gear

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

tran 50p 102n
wrdata pulses.dat i(vm_lo) i(vm_hi) v(up_lo) v(dn_lo) v(up_hi) v(dn_hi)
wrdata rails.dat i(vm_up_p) i(vm_up_n) i(vm_dn_p) i(vm_dn_n) v(up_up) v(dn_dp) v(vcp_up_p) v(vcp_dn_p)

* 300 ns of locked pairs on the closed-loop pump, ripple and replica swing over the last 100 ns;
* a coarser step hint, since the pulse edges get their breakpoints and fC accuracy is not needed here
tran 400p 302n
wrdata closed.dat v(vcp_cl) v(xpump_cl.r1)
.endc
.end
