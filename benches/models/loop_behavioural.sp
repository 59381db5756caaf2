grain-lock behavioural loop at N = 32

* Behavioural stand-ins, used by benches only: ideal PFD, pump, oscillator and divider
* around the planned filter, to find the operating point of the transistor loop.
.param icp=40u kvco=1.28e9 f0=3.2e9 v0=0.6 ndiv=32 tref=10n lead=250p tfirst=2n
.param rz=6k c1=80p c2=4p

vdd vdd 0 1.2
vref ref 0 pulse(0 1.2 {tfirst} 20p 20p {tref/2} {tref})

* PFD
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
aup one refd zero rstd upd nup flop
adn one fbd zero rstd dnd ndn flop
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aone one high
.model high d_pullup(load=1f)
azero zero low
.model low d_pulldown(load=1f)
aboth [upd dnd] rst0 and2
.model and2 d_and(rise_delay=150p fall_delay=10p)
abuf rst0 rstd buf
.model buf d_buffer(rise_delay=1p fall_delay=1p)
aout [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* pump and filter
bcp 0 vcp i = {icp}*(v(up)-v(dn))/1.2
rz vcp vc1 {rz}
cc1 vc1 0 {c1}
cc2 vcp 0 {c2}

* oscillator phase in cycles, divided output
bosc 0 phase i = {f0} + {kvco}*(v(vcp)-{v0})
cph phase 0 1
rph phase 0 1e15
bfb fb 0 v = 0.6 + 0.6*tanh(40*sin(2*3.14159265*v(phase)/{ndiv}))

* first divided edge lags the first reference edge by lead
.ic v(vcp)={v0} v(vc1)={v0} v(phase)={-f0*(tfirst+lead)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 10p 2.5u uic
wrdata loop_behavioural.dat v(ref) v(fb) v(vcp) v(vc1) v(up) v(dn)
.endc
.end
