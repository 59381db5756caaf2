monitor bench: static phase error reading at +-20 and +-40 ps, 4-step search

* SUPPLIES
vdd vdd 0 {vdd}
vmon vdd_mon 0 {vdd}

* UP AND DN
* Both pulses start on the reference edge; a width difference moves one falling edge.
* The ideal sources drive copies of the pfd's last two output stages, which set the real
* edges. The copies carry no mismatch (mm_ok=0): their skew belongs to the pfd and would
* move the width difference that the monitor is asked to read.
.param tstart=40n wup=170p wdn=150p
vups ups 0 pulse(0 {vdd} {tstart-15p} 20p 20p {wup-20p} 10n)
vdns dns 0 pulse(0 {vdd} {tstart-15p} 20p 20p {wdn-20p} 10n)
rups ups upg 300
rdns dns dng 300
xupdp upd upg vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
xupdn upd upg 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
xupp up upd vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u mm_ok=0
xupn up upd 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
xdndp dnd dng vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
xdndn dnd dng 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
xdnp dn dnd vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u mm_ok=0
xdnn dn dnd 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
cwupd upd 0 1f
cwdnd dnd 0 1f
cwup up 0 10f
cwdn dn 0 10f

* SEQUENCE
* reset for 3 cycles, 256 pulses from 40 ns, swap before pulse 128, then trials at
* 2605, 2665, 2705 and 2735 ns with DAC steps of 4, 2 and 1 periods between them
vrsts rsts 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
vints ints 0 pwl(0 0 35n 0 35.05n {vdd} 2595n {vdd} 2595.05n 0)
vchops chops 0 pwl(0 0 1315n 0 1315.05n {vdd})
vclks clks 0 pwl(0 0 2605n 0 2605.05n {vdd} 2610n {vdd} 2610.05n 0
+ 2665n 0 2665.05n {vdd} 2670n {vdd} 2670.05n 0
+ 2705n 0 2705.05n {vdd} 2710n {vdd} 2710.05n 0
+ 2735n 0 2735.05n {vdd} 2740n {vdd} 2740.05n 0)
vdacs dacs 0 pwl(0 0 2615n 0 2615.05n {vdd} 2655n {vdd} 2655.05n 0
+ 2675n 0 2675.05n {vdd} 2695n {vdd} 2695.05n 0
+ 2715n 0 2715.05n {vdd} 2725n {vdd} 2725.05n 0)
vsides sides 0 dc 0
rrst rsts rst 1k
rint ints int_en 1k
rchop chops chop 1k
rclk clks cmp_clk 1k
rdac dacs dac_en 1k
rside sides dac_side 2k

xmon up dn chop int_en rst dac_en dac_side cmp_clk cmp_out vdd_mon 0 spe_monitor

* next stage: a logic input
xldp cmp_load cmp_out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldn cmp_load cmp_out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.include $ROOT/circuits/spe_monitor.sp

* the default charge tolerance of 10 fC is larger than one pulse
.option chgtol=1e-16

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save v(xmon.vint_p) v(xmon.vint_n) v(cmp_out) v(up) v(dn) v(vdd) i(vmon)

let width_up = vector(4)
let width_dn = vector(4)
let width_up[0] = 170p
let width_dn[0] = 150p
let width_up[1] = 150p
let width_dn[1] = 170p
let width_up[2] = 190p
let width_dn[2] = 150p
let width_up[3] = 150p
let width_dn[3] = 190p
let codes = vector(4)
let vint_peak = vector(4)
let supply = vector(4)
let trial_stop = vector(4)
let trial_stop[0] = 2609n
let trial_stop[1] = 2669n
let trial_stop[2] = 2709n
let trial_stop[3] = 2742n

let k = 0
while k < 4
  let wu = width_up[k]
  let wd = width_dn[k]
  alterparam wup = $&wu
  alterparam wdn = $&wd
  reset
  alter vsides dc = 0

  * successive approximation, one transient paused at each decision
  let threshold = 0
  let step = 4
  let trial = 0
  delete all
  let at = trial_stop[0]
  stop when time > $&at
  tran 1n 2742n 0 1n
  let supply_level = v(vdd)[0]
  while trial < 4
    let decision = v(cmp_out)[length(time) - 1] gt 0.5 * supply_level
    if trial eq 3
      if decision
        let codes[k] = threshold
      else
        let codes[k] = threshold - 1
      end
    else
      if decision
        let threshold = threshold + step
        alter vsides dc = $&supply_level
      else
        let threshold = threshold - step
        alter vsides dc = 0
      end
      let step = step / 2
      delete all
      let at = trial_stop[trial + 1]
      if trial < 2
        stop when time > $&at
      end
      resume
    end
    let trial = trial + 1
  end

  let vint_peak[k] = max(vecmax(v(xmon.vint_p)), vecmax(v(xmon.vint_n)))
  meas tran supply_avg avg i(vmon) from=40n to=2590n
  let supply[k] = -supply_avg
  if k eq 0
    meas tran up_edge trig v(up) val=0.24 rise=10 targ v(up) val=0.96 rise=10
    meas tran up_width trig v(up) val=0.6 rise=10 targ v(up) val=0.6 fall=10
    meas tran dn_width trig v(dn) val=0.6 rise=10 targ v(dn) val=0.6 fall=10
  end
  let k = k + 1
end

let code_p20 = codes[0]
let code_m20 = codes[1]
let code_p40 = codes[2]
let code_m40 = codes[3]
echo "code_p20 = $&code_p20"
echo "code_m20 = $&code_m20"
echo "code_p40 = $&code_p40"
echo "code_m40 = $&code_m40"

* one row for each case, read by build/bin/measure monitor
setplot new
let target_ps = vector(4)
let target_ps[0] = 20
let target_ps[1] = -20
let target_ps[2] = 40
let target_ps[3] = -40
let code = tran1.codes
let vint_max = tran1.vint_peak
let supply_a = tran1.supply
wrdata monitor_codes.txt code vint_max supply_a
.endc
.end
