.subckt pscounter pre_clk p0 p1 p2 p3 s0 s1 mc fb vdd vss

* RATIO DECODE
* Only P = 6, 7 and 8 are legal, so the reload value P - 1 needs p0 and p3 alone:
* bit 0 is !p0, bit 1 is p0 | p3 and bit 2 is always 1. p1 and p2 are not used.
xkpa km p0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static decode, no speed needed
xkpb k1 p3 km vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static decode, no speed needed
xkna k1 p0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static decode, no speed needed
xknb k1 p3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static decode, no speed needed
xupa um s0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static decode, no speed needed
xupb t1b s1 um vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static decode, no speed needed
xuna t1b s0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static decode, no speed needed
xunb t1b s1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static decode, no speed needed
xutn t1 t1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static decode, no speed needed
xutp t1 t1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static decode, no speed needed
xvna t3b s0 vm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static decode, no speed needed
xvnb vm s1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static decode, no speed needed
xvpa t3b s0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static decode, no speed needed
xvpb t3b s1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static decode, no speed needed
xvtn t3 t3b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static decode, no speed needed
xvtp t3 t3b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static decode, no speed needed

* CLOCK
* Only the mc flop takes pre_clk itself. The other five run on a buffered copy that
* lags by two inverters, so pre_clk stays light and their outputs can only move after
* the mc flop has sampled its input.
xck1n clkb pre_clk vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; clock buffer, light load on pre_clk
xck1p clkb pre_clk vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u  ; clock buffer, light load on pre_clk
xck2n clkd clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; clock buffer, drives five flops
xck2p clkd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; clock buffer, drives five flops
cclkb clkb vss 1f  ; 5 um route
cclkd clkd vss 10f  ; 50 um route

* PROGRAM COUNTER BIT 0
xf0p1 f0a dc0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage, transparent while pre_clk is low
xf0p2 f0x clkd f0a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage clock
xf0n1 f0x dc0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; input stage
xf0p3 f0y clkd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge
xf0n2 f0y f0x f0b vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate, wide so y falls before the output stage can glitch
xf0n3 f0b clkd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate clock
xf0p4 c0 f0y vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; output stage, drives the next-state gates
xf0n4 c0 clkd f0c vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage clock
xf0n5 f0c f0y vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage
cf0x f0x vss 1f  ; 5 um route
cf0y f0y vss 1f  ; 5 um route
cf0q c0 vss 3f  ; 15 um route to the gates

* PROGRAM COUNTER BIT 1
xf1p1 f1a dc1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage, transparent while pre_clk is low
xf1p2 f1x clkd f1a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage clock
xf1n1 f1x dc1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; input stage
xf1p3 f1y clkd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge
xf1n2 f1y f1x f1b vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate, wide so y falls before the output stage can glitch
xf1n3 f1b clkd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate clock
xf1p4 c1 f1y vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; output stage, drives the next-state gates
xf1n4 c1 clkd f1c vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage clock
xf1n5 f1c f1y vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage
cf1x f1x vss 1f  ; 5 um route
cf1y f1y vss 1f  ; 5 um route
cf1q c1 vss 3f  ; 15 um route to the gates

* PROGRAM COUNTER BIT 2
xf2p1 f2a dc2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage, transparent while pre_clk is low
xf2p2 f2x clkd f2a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage clock
xf2n1 f2x dc2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; input stage
xf2p3 f2y clkd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge
xf2n2 f2y f2x f2b vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate, wide so y falls before the output stage can glitch
xf2n3 f2b clkd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate clock
xf2p4 c2 f2y vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; output stage, drives the next-state gates
xf2n4 c2 clkd f2c vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage clock
xf2n5 f2c f2y vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage
cf2x f2x vss 1f  ; 5 um route
cf2y f2y vss 1f  ; 5 um route
cf2q c2 vss 3f  ; 15 um route to the gates

* TERMINAL COUNT
xzpa zm c0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; c = 0, the last cycle of an fb period
xzpb zk c1 zm vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; c = 0, the last cycle of an fb period
xzpc z c2 zk vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; c = 0, the last cycle of an fb period
xzna z c0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; c = 0, the last cycle of an fb period
xznb z c1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; c = 0, the last cycle of an fb period
xznc z c2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; c = 0, the last cycle of an fb period
xzin zb z vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverted terminal count, three loads
xzip zb z vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; inverted terminal count, three loads
cz z vss 3f  ; 15 um route
czb zb vss 2f  ; 10 um route

* PROGRAM COUNTER NEXT STATE
* The counter steps down from P - 1 to 0 and reloads. Each flop stores the inverse of
* its D, so the gates below form the complement of the next count.
xi0n c0b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; complement for the next-state gates
xi0p c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; complement for the next-state gates
xi1n c1b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; complement for the next-state gates
xi1p c1b c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; complement for the next-state gates
xi2n c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; complement, also drives the fb buffer
xi2p c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; complement, also drives the fb buffer
xa0na zp0b z a0m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 0 reload gate
xa0nb a0m p0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 0 reload gate
xa0pa zp0b z vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 0 reload gate
xa0pb zp0b p0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 0 reload gate
xb0na dc0 c0b b0m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 0 next state
xb0nb b0m zp0b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 0 next state
xb0pa dc0 c0b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 0 next state
xb0pb dc0 zp0b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 0 next state
xx1na xn1 c1 x1m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 toggle, c1 xnor c0
xx1nb x1m c0b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 toggle, c1 xnor c0
xx1nc xn1 c1b x1k vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 toggle, c1 xnor c0
xx1nd x1k c0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 toggle, c1 xnor c0
xx1pa x1u c1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bit 1 toggle, c1 xnor c0
xx1pb x1u c0b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bit 1 toggle, c1 xnor c0
xx1pc xn1 c1b x1u vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bit 1 toggle, c1 xnor c0
xx1pd xn1 c0 x1u vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bit 1 toggle, c1 xnor c0
xa1na zk1b z a1m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 reload gate
xa1nb a1m k1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 reload gate
xa1pa zk1b z vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 reload gate
xa1pb zk1b k1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 reload gate
xb1na dc1 xn1 b1m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 next state
xb1nb b1m zk1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 next state
xb1pa dc1 xn1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 next state
xb1pb dc1 zk1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 1 next state
xo1pa o1m c0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; borrow into bit 2
xo1pb n01 c1 o1m vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; borrow into bit 2
xo1na n01 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; borrow into bit 2
xo1nb n01 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; borrow into bit 2
xo1in n01b n01 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; borrow complement
xo1ip n01b n01 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; borrow complement
xx2na dc2 c2 x2m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 2 next state, c2 xnor borrow
xx2nb x2m n01b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 2 next state, c2 xnor borrow
xx2nc dc2 c2b x2k vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 2 next state, c2 xnor borrow
xx2nd x2k n01 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bit 2 next state, c2 xnor borrow
xx2pa x2u c2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bit 2 next state, c2 xnor borrow
xx2pb x2u n01b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bit 2 next state, c2 xnor borrow
xx2pc dc2 c2b x2u vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bit 2 next state, c2 xnor borrow
xx2pd dc2 n01 x2u vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bit 2 next state, c2 xnor borrow
cc0b c0b vss 1f  ; 5 um route
cc1b c1b vss 1f  ; 5 um route
cc2b c2b vss 1f  ; 5 um route
czp0b zp0b vss 1f  ; 5 um route
cdc0 dc0 vss 1f  ; 5 um route
cxn1 xn1 vss 1f  ; 5 um route
czk1b zk1b vss 1f  ; 5 um route
cdc1 dc1 vss 1f  ; 5 um route
cn01 n01 vss 1f  ; 5 um route
cn01b n01b vss 1f  ; 5 um route
cdc2 dc2 vss 1f  ; 5 um route

* SWALLOW REGISTER
* mc, r2 and r3 load the thermometer code of S on the reload edge and shift down to
* zero, so mc is high for the first S prescaler cycles of each fb period. The mc flop
* drives the port itself, so only its two stages sit in the modulus path. Its output
* dips briefly after a rising edge when it holds a 1, while Q2 is low and the
* prescaler ignores mc.
xmna mcnb z mm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mc next state, complement
xmnb mm t1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mc next state, complement
xmnc mcnb zb mk vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mc next state, complement
xmnd mk r2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mc next state, complement
xmpa mu z vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mc next state, complement
xmpb mu t1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mc next state, complement
xmpc mcnb zb mu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mc next state, complement
xmpd mcnb r2 mu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mc next state, complement
xrna dr2 z rm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; r2 next state
xrnb rm s1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; r2 next state
xrnc dr2 zb rk vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; r2 next state
xrnd rk r3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; r2 next state
xrpa ru z vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; r2 next state
xrpb ru s1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; r2 next state
xrpc dr2 zb ru vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; r2 next state
xrpd dr2 r3 ru vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; r2 next state
xqna dr3 z qm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; r3 next state
xqnb qm t3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; r3 next state
xqpa dr3 z vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; r3 next state
xqpb dr3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; r3 next state
cmcnb mcnb vss 1f  ; 5 um route
cdr2 dr2 vss 1f  ; 5 um route
cdr3 dr3 vss 1f  ; 5 um route

* MC FLOP
xfmp1 fma mcnb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage, transparent while pre_clk is low
xfmp2 fmx pre_clk fma vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage clock
xfmn1 fmx mcnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; input stage
xfmp3 fmy pre_clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge
xfmn2 fmy fmx fmb vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; evaluate, wide so y falls before the output stage can glitch
xfmn3 fmb pre_clk vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; evaluate clock
xfmp4 mc fmy vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; output stage, drives the mc route and cmos2cml
xfmn4 mc pre_clk fmc vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; output stage clock
xfmn5 fmc fmy vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; output stage
cfmx fmx vss 1f  ; 5 um route
cfmy fmy vss 1f  ; 5 um route
cfmq mc vss 3f  ; 15 um route to the gates

* The keeper holds mc against the base current of cmos2cml while pre_clk is low.
xkin mck mc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeper sense inverter
xkip mck mc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; keeper sense inverter
xkfn mc mck vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; weak keeper, the flop overdrives it
xkfp mc mck vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; weak keeper, supplies the 1 uA base current

* R2 FLOP
xfr2p1 fr2a dr2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage, transparent while pre_clk is low
xfr2p2 fr2x clkd fr2a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage clock
xfr2n1 fr2x dr2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; input stage
xfr2p3 fr2y clkd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge
xfr2n2 fr2y fr2x fr2b vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate, wide so y falls before the output stage can glitch
xfr2n3 fr2b clkd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate clock
xfr2p4 r2 fr2y vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; output stage, drives the next-state gates
xfr2n4 r2 clkd fr2c vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage clock
xfr2n5 fr2c fr2y vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage
cfr2x fr2x vss 1f  ; 5 um route
cfr2y fr2y vss 1f  ; 5 um route
cfr2q r2 vss 3f  ; 15 um route to the gates

* R3 FLOP
xfr3p1 fr3a dr3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage, transparent while pre_clk is low
xfr3p2 fr3x clkd fr3a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input stage clock
xfr3n1 fr3x dr3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; input stage
xfr3p3 fr3y clkd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge
xfr3n2 fr3y fr3x fr3b vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate, wide so y falls before the output stage can glitch
xfr3n3 fr3b clkd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate clock
xfr3p4 r3 fr3y vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; output stage, drives the next-state gates
xfr3n4 r3 clkd fr3c vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage clock
xfr3n5 fr3c fr3y vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; output stage
cfr3x fr3x vss 1f  ; 5 um route
cfr3y fr3y vss 1f  ; 5 um route
cfr3q r3 vss 3f  ; 15 um route to the gates

* OUTPUTS
* fb drives about 40 fF of route and the PFD input. A taper of five inverters gives it an
* edge close to the reference's, because the PFD input stage turns a slow edge into delay.
xof1n fbtap1 c2b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same load on c2b as one gate
xof1p fbtap1 c2b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xof2n fbtap2 fbtap1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fan-out of two per stage
xof2p fbtap2 fbtap1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xof3n fbtap3 fbtap2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xof3p fbtap3 fbtap2 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xof4n fbtap4 fbtap3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=9.36u pd=0.68u  ; drain on the inner strip
xof4p fbtap4 fbtap3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=17.36u pd=0.68u
xofn fb fbtap4 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=10.04u pd=1.36u  ; drain on the two inner strips
xofp fb fbtap4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=18.04u pd=1.36u
cfbtap1 fbtap1 vss 1f  ; 5 um route
cfbtap2 fbtap2 vss 1f  ; 5 um route
cfbtap3 fbtap3 vss 1f  ; 5 um route
cfbtap4 fbtap4 vss 2f  ; 10 um route
cmc mc vss 6f  ; 30 um route
cfb fb vss 10f  ; 50 um route
cpre_clk pre_clk vss 4f  ; 20 um route

.ends pscounter
