pump_charge bench: charge per locked cycle and charge gain near lock at vcp 0.3, 0.6 and 0.9 V, driven by the PFD

.include $ROOT/circuits/charge_pump.sp
.include $ROOT/circuits/loop_filter.sp

* The PFD and the monitor are no cells of the pump's configuration, so the deck brings their
* files and the monitor's blocks with it.
.include $ROOT/circuits/pfd.sp
.include $ROOT/circuits/spe_monitor.sp
.include $ROOT/circuits/spe_integrator.sp
.include $ROOT/circuits/spe_dac.sp
.include $ROOT/circuits/spe_comparator.sp

* The default chgtol of 10 fC is far above the fraction of a femtocoulomb measured here.
.option chgtol=1e-16

* SUPPLIES
vdd vdd 0 {vdd}

* REFERENCE AND FEEDBACK EDGES
* Aligned edges in cycles 0-3, then fb 10 ps late, early, early and late in cycles 4-7 (UP
* ahead, DN ahead, DN ahead, UP ahead): that order cancels a charge drifting linearly over
* the four cycles, and their slope is the charge gain near lock.
vref refs 0 pwl(0 0 2n 0 2.03n {vdd} 7n {vdd} 7.03n 0 12n 0 12.03n {vdd} 17n {vdd} 17.03n 0
+ 22n 0 22.03n {vdd} 27n {vdd} 27.03n 0 32n 0 32.03n {vdd} 37n {vdd} 37.03n 0
+ 42n 0 42.03n {vdd} 47n {vdd} 47.03n 0 52.01n 0 52.04n {vdd} 57n {vdd} 57.03n 0
+ 62.01n 0 62.04n {vdd} 67n {vdd} 67.03n 0 72n 0 72.03n {vdd} 77n {vdd} 77.03n 0)
vfb fbs 0 pwl(0 0 2n 0 2.03n {vdd} 7n {vdd} 7.03n 0 12n 0 12.03n {vdd} 17n {vdd} 17.03n 0
+ 22n 0 22.03n {vdd} 27n {vdd} 27.03n 0 32n 0 32.03n {vdd} 37n {vdd} 37.03n 0
+ 42.01n 0 42.04n {vdd} 47n {vdd} 47.03n 0 52n 0 52.03n {vdd} 57n {vdd} 57.03n 0
+ 62n 0 62.03n {vdd} 67n {vdd} 67.03n 0 72.01n 0 72.04n {vdd} 77n {vdd} 77.03n 0)
rref refs ref 200
rfb fbs fb 200
rhold hold 0 1k

* MONITOR IDLE
rchop chop 0 1k
rint int_en 0 1k
rrst rst 0 1k
rdac dac_en 0 1k
rside dac_side 0 1k
rcmp cmp_clk 0 1k

* LOCKED PULSES INTO THE LOOP FILTER, VCP 0.3, 0.6 AND 0.9 V
* Each pump has a PFD and a monitor of its own, as in pll_core, with its routes.
xpfd_300 ref fb hold up_300 upb_300 dn_300 dnb_300 vdd 0 pfd
xmon_300 up_300 dn_300 chop int_en rst dac_en dac_side cmp_clk cmp_out_300 vdd 0 spe_monitor
cwmon_up_300 up_300 0 10f
cwmon_dn_300 dn_300 0 10f
xpump_300 up_300 upb_300 dn_300 dnb_300 out_300 vdd 0 charge_pump
vm_300 out_300 vcp_300 0
xlf_300 vcp_300 0 loop_filter
vset_300 set_300 0 0.3
rset_300 set_300 vcp_300 1meg

xpfd_600 ref fb hold up_600 upb_600 dn_600 dnb_600 vdd 0 pfd
xmon_600 up_600 dn_600 chop int_en rst dac_en dac_side cmp_clk cmp_out_600 vdd 0 spe_monitor
cwmon_up_600 up_600 0 10f
cwmon_dn_600 dn_600 0 10f
xpump_600 up_600 upb_600 dn_600 dnb_600 out_600 vdd 0 charge_pump
vm_600 out_600 vcp_600 0
xlf_600 vcp_600 0 loop_filter
vset_600 set_600 0 0.6
rset_600 set_600 vcp_600 1meg

xpfd_900 ref fb hold up_900 upb_900 dn_900 dnb_900 vdd 0 pfd
xmon_900 up_900 dn_900 chop int_en rst dac_en dac_side cmp_clk cmp_out_900 vdd 0 spe_monitor
cwmon_up_900 up_900 0 10f
cwmon_dn_900 dn_900 0 10f
xpump_900 up_900 upb_900 dn_900 dnb_900 out_900 vdd 0 charge_pump
vm_900 out_900 vcp_900 0
xlf_900 vcp_900 0 loop_filter
vset_900 set_900 0 0.9
rset_900 set_900 vcp_900 1meg

* the flip-flops start reset, as after the preset
.ic v(xpfd_300.qbup)={vdd} v(xpfd_300.qbdn)={vdd} v(xpfd_600.qbup)={vdd} v(xpfd_600.qbdn)={vdd}
+ v(xpfd_900.qbup)={vdd} v(xpfd_900.qbdn)={vdd}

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

* a breakpoint every 5 ps, so steps of at most 2 ps, from 20 ps before each reference edge to
* 600 ps after it, past the end of the longest locked pulse and the settling of the switch nodes
let fine = 5p
set corners = ( 0 0 )
let cycle = 0
while cycle < 8
  let point = 0
  while point < 125
    let at = 1.98n + cycle * 10n + point * fine
    let level = point % 2
    set corners = ( $corners $&at $&level )
    let point = point + 1
  end
  let cycle = cycle + 1
end
alter @vstep[pwl] = [ $corners ]
* Between the pulses the switch nodes and copy loops settle slowly, so a step of up to 200 ps
* there saves a fifth of the points against the print step's 50 ps and moved no charge by more
* than 0.001 fC at tt.
tran 50p 82n 0 200p
wrdata pulses.dat i(vm_300) i(vm_600) i(vm_900) v(up_300) v(dn_300) v(up_600) v(dn_600) v(up_900) v(dn_900)
.endc
.end
