pump_charge bench: charge per locked cycle and charge gain near lock at vcp 0.3, 0.6 and 0.9 V

.include $ROOT/circuits/charge_pump.sp

* The default chgtol of 10 fC is far above the fraction of a femtocoulomb measured here.
.option chgtol=1e-16

* the PFD's output drivers, the pump's real source impedance
.include $ROOT/benches/include/pfd_drivers.sp
.include $ROOT/circuits/loop_filter.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* UP and DN currents, against which a lone pulse's switch charge is judged
.include $ROOT/benches/include/pump_dc.sp

* LOCKED PULSES
* Pairs in cycles 0-3, UP alone in 4-6, DN alone in 7-9, pairs in 10-11 while the lone
* pulses' memory fades, then offsets of 10 ps in 12-15 (UP ahead, DN ahead, DN ahead, UP
* ahead): that order cancels a charge drifting linearly over the four cycles, and their
* slope is the charge gain near lock. The earlier pulse starts early; both end together,
* as the PFD's reset ends them.
vpu pu 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 2.15n 0 2.18n {vdd} 12n {vdd} 12.03n 0 12.15n 0
+ 12.18n {vdd} 22n {vdd} 22.03n 0 22.15n 0 22.18n {vdd} 32n {vdd} 32.03n 0 32.15n 0
+ 32.18n {vdd} 42n {vdd} 42.03n 0 42.15n 0 42.18n {vdd} 52n {vdd} 52.03n 0 52.15n 0
+ 52.18n {vdd} 62n {vdd} 62.03n 0 62.15n 0 62.18n {vdd} 102n {vdd} 102.03n 0 102.15n 0
+ 102.18n {vdd} 112n {vdd} 112.03n 0 112.15n 0 112.18n {vdd} 121.99n {vdd} 122.02n 0 122.15n 0
+ 122.18n {vdd} 132n {vdd} 132.03n 0 132.15n 0 132.18n {vdd} 142n {vdd} 142.03n 0 142.15n 0
+ 142.18n {vdd} 151.99n {vdd} 152.02n 0 152.15n 0 152.18n {vdd})
vpub pub 0 pwl(0 0 2n 0 2.03n {vdd} 2.15n {vdd} 2.18n 0 12n 0 12.03n {vdd} 12.15n {vdd}
+ 12.18n 0 22n 0 22.03n {vdd} 22.15n {vdd} 22.18n 0 32n 0 32.03n {vdd} 32.15n {vdd}
+ 32.18n 0 42n 0 42.03n {vdd} 42.15n {vdd} 42.18n 0 52n 0 52.03n {vdd} 52.15n {vdd}
+ 52.18n 0 62n 0 62.03n {vdd} 62.15n {vdd} 62.18n 0 102n 0 102.03n {vdd} 102.15n {vdd}
+ 102.18n 0 112n 0 112.03n {vdd} 112.15n {vdd} 112.18n 0 121.99n 0 122.02n {vdd} 122.15n {vdd}
+ 122.18n 0 132n 0 132.03n {vdd} 132.15n {vdd} 132.18n 0 142n 0 142.03n {vdd} 142.15n {vdd}
+ 142.18n 0 151.99n 0 152.02n {vdd} 152.15n {vdd} 152.18n 0)
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 2.15n 0 2.18n {vdd} 12n {vdd} 12.03n 0 12.15n 0
+ 12.18n {vdd} 22n {vdd} 22.03n 0 22.15n 0 22.18n {vdd} 32n {vdd} 32.03n 0 32.15n 0
+ 32.18n {vdd} 72n {vdd} 72.03n 0 72.15n 0 72.18n {vdd} 82n {vdd} 82.03n 0 82.15n 0
+ 82.18n {vdd} 92n {vdd} 92.03n 0 92.15n 0 92.18n {vdd} 102n {vdd} 102.03n 0 102.15n 0
+ 102.18n {vdd} 112n {vdd} 112.03n 0 112.15n 0 112.18n {vdd} 122n {vdd} 122.03n 0 122.15n 0
+ 122.18n {vdd} 131.99n {vdd} 132.02n 0 132.15n 0 132.18n {vdd} 141.99n {vdd} 142.02n 0 142.15n 0
+ 142.18n {vdd} 152n {vdd} 152.03n 0 152.15n 0 152.18n {vdd})
vpdb pdb 0 pwl(0 0 2n 0 2.03n {vdd} 2.15n {vdd} 2.18n 0 12n 0 12.03n {vdd} 12.15n {vdd}
+ 12.18n 0 22n 0 22.03n {vdd} 22.15n {vdd} 22.18n 0 32n 0 32.03n {vdd} 32.15n {vdd}
+ 32.18n 0 72n 0 72.03n {vdd} 72.15n {vdd} 72.18n 0 82n 0 82.03n {vdd} 82.15n {vdd}
+ 82.18n 0 92n 0 92.03n {vdd} 92.15n {vdd} 92.18n 0 102n 0 102.03n {vdd} 102.15n {vdd}
+ 102.18n 0 112n 0 112.03n {vdd} 112.15n {vdd} 112.18n 0 122n 0 122.03n {vdd} 122.15n {vdd}
+ 122.18n 0 131.99n 0 132.02n {vdd} 132.15n {vdd} 132.18n 0 141.99n 0 142.02n {vdd} 142.15n {vdd}
+ 142.18n 0 152n 0 152.03n {vdd} 152.15n {vdd} 152.18n 0)

* LOCKED PULSES INTO THE LOOP FILTER, VCP 0.3, 0.6 AND 0.9 V
xdrv_300 pu pub pd pdb up_300 upb_300 dn_300 dnb_300 vdrv 0 drivers
xpump_300 up_300 upb_300 dn_300 dnb_300 out_300 vdd 0 charge_pump
vm_300 out_300 vcp_300 0
xlf_300 vcp_300 0 loop_filter
vset_300 set_300 0 0.3
rset_300 set_300 vcp_300 1meg

xdrv_600 pu pub pd pdb up_600 upb_600 dn_600 dnb_600 vdrv 0 drivers
xpump_600 up_600 upb_600 dn_600 dnb_600 out_600 vdd 0 charge_pump
vm_600 out_600 vcp_600 0
xlf_600 vcp_600 0 loop_filter
vset_600 set_600 0 0.6
rset_600 set_600 vcp_600 1meg

xdrv_900 pu pub pd pdb up_900 upb_900 dn_900 dnb_900 vdrv 0 drivers
xpump_900 up_900 upb_900 dn_900 dnb_900 out_900 vdd 0 charge_pump
vm_900 out_900 vcp_900 0
xlf_900 vcp_900 0 loop_filter
vset_900 set_900 0 0.9
rset_900 set_900 vcp_900 1meg

* STEP CONTROL
* The corners of this unconnected source are breakpoints; the control section places them
* where the locked pulses need short steps.
vstep step 0 pwl(0 0 1n 0)
rstep step 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* gear, because trap rings on the ammeter current into the filter capacitor
option method=gear

op
set high = $&v(vdd)

* UP alone, DN alone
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
* 5 ps steps from 20 ps before each locked pulse to 270 ps after its end
let fine = 5p
set corners = ( 0 0 )
let cycle = 0
while cycle < 16
  let point = 0
  while point < 95
    let at = 1.98n + cycle * 10n + point * fine
    let level = point % 2
    set corners = ( $corners $&at $&level )
    let point = point + 1
  end
  let cycle = cycle + 1
end
alter @vstep[pwl] = [ $corners ]
tran 50p 162n
wrdata pulses.dat i(vm_300) i(vm_600) i(vm_900) v(up_300) v(dn_300) v(up_600) v(dn_600) v(up_900) v(dn_900)
.endc
.end
