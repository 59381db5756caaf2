.subckt charge_pump up upb dn dnb vcp vdd vss
xbias r1 pfix nfix vdd vss cp_bias
xcore up upb dn dnb vcp pg ng pfix nfix r1 r2 vdump vdd vss cp_core

* COPY LOOPS
xcopy_up r1 vcp pg vdd vss cp_opamp  ; bias sink current into the up replica
xcopy_dn r2 vcp ng vdd vss cp_opamp  ; up replica current into the dn replica

* DUMP BUFFER
xdump vcp vdump vdump vdd vss cp_opamp
.ends charge_pump
