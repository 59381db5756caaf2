* GATES
.subckt pfd_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; 2x nmos for equal edges
xmn y a vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends pfd_inv

.subckt pfd_drive a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives pump switches and monitor steering
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_drive

* rst = not((qb_up or qb_dn) and holdb), one stage so the reset loop stays short
.subckt pfd_reset qbup qbdn holdb rst vdd vss
xmpu rst qbup p1 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.31p ad=0.61p ps=2.48u pd=4.28u  ; series pair sets the reset edge and so the pulse width
xmpd p1 qbdn vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.31p ps=4.28u pd=2.48u
xmph rst holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u  ; hold path is static, any speed
xmnu rst qbup n1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmnd rst qbdn n1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmnh n1 holdb vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
.ends pfd_reset

* Edge-triggered stage with D tied high: q rises on the clock edge, falls on reset.
* x and qb are dynamic between events, so qb has a weak keeper for slow or missing edges.
* Reset must also work with the clock low (a stage set long before the other input arrives).
.subckt pfd_stage clk rst q qb vdd vss
xmpr xp rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=1.34u  ; cuts the precharge during reset, so reset never fights it
xmpc x clk xp vdd sg13_lv_pmos w=1u l=0.13u as=0.17p ad=0.34p ps=1.34u pd=2.68u  ; precharge has the whole half period
xmnr x rst vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpx qb x vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast reset edge of qb
xmnc qb clk n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.26p ad=0.51p ps=1.98u pd=3.68u  ; fast set edge, stack of two
xmnx n1 x vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.26p ps=3.68u pd=1.98u
xout qb q vdd vss pfd_drive
xkp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.05p ad=0.05p ps=0.98u pd=0.98u  ; keeper, too weak to slow the set edge
xkn qb q vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.05p ad=0.05p ps=0.98u pd=0.98u
cwx x vss 1f
cwqb qb vss 1f
.ends pfd_stage

* True and complement outputs, the complement through a pass gate so both edges line up
.subckt pfd_outputs q out outb vdd vss
x1 q a vdd vss pfd_inv
x2 a out vdd vss pfd_drive
xtn q vdd b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pass gate matches one inverter delay
xtp q vss b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
x3 b outb vdd vss pfd_drive
cwa a vss 1f
cwb b vss 1f
.ends pfd_outputs

* PHASE-FREQUENCY DETECTOR
* hold forces reset, so the pump stays off while the preset drives vcp
.subckt pfd ref fb hold up upb dn dnb vdd vss
xbr1 ref refi vdd vss pfd_inv
xbr2 refi refc vdd vss pfd_inv
xbf1 fb fbi vdd vss pfd_inv
xbf2 fbi fbc vdd vss pfd_inv

xup refc rst qup qbup vdd vss pfd_stage
xdn fbc rst qdn qbdn vdd vss pfd_stage

* reset when both are up, or while held
xh hold holdb vdd vss pfd_inv
xrst qbup qbdn holdb rst vdd vss pfd_reset

xoup qup up upb vdd vss pfd_outputs
xodn qdn dn dnb vdd vss pfd_outputs

* routes
cwr refc vss 3f
cwf fbc vss 3f
cwq1 qup vss 2f
cwq2 qdn vss 2f
cwrst rst vss 4f
cwup up vss 10f
cwupb upb vss 10f
cwdn dn vss 10f
cwdnb dnb vss 10f
.ends pfd
