.subckt cp_gate_buffer a mid y vdd vss
xm1p mid a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; fanout 2 into the output stage, so mid settles within a locked pulse at slow
xm1n mid a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2p y mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; switch, dummy and removal gates with 10 fF of route, edges under 50 ps at slow
xm2n y mid vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cp_gate_buffer

.subckt cp_core up upb dn dnb vcp pg ng pfix nfix r1 r2 vdump vdd vss

* GATE BUFFERS
* The switches take their gates from local buffers, not from the PFD nets. Those nets also
* carry the monitor, and on them a locked pulse stops short of the rails, unequally for UP and DN.
* The buffers must bring a 150 ps pulse to both rails: a gate that stops short passes a short
* pulse as shorter still, and the charge per cycle then grows several times faster than Icp
* near zero offset.
xbup up midup gup vdd vss cp_gate_buffer
xbupb upb midupb gupb vdd vss cp_gate_buffer
xbdn dn middn gdn vdd vss cp_gate_buffer
xbdnb dnb middnb gdnb vdd vss cp_gate_buffer

* GATE ALIGNMENT
* The monitor loads up and dn but not their complements, so the complements arrive 20 to 40 ps
* early, and in that time each switch node is held by the pmos or the nmos halves alone. A
* cross-coupled pair between the buffers' middle nodes makes each complement pair cross together.
xaupp midupb midup vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as the buffers' input stage, which it overrides while their inputs part
xaupn midupb midup vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaupbp midup midupb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xaupbn midup midupb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadnp middnb middn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xadnn middnb middn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadnbp middn middnb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xadnbn middn middnb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UP SOURCE
xmuc pcs pg vdd vdd sg13_lv_pmos w=144u l=2.1u ng=12 as=31p ad=27.4p ps=169u pd=144u  ; copied part, 30 uA; 300 um2 for a 0.5% pair sigma
xmuf pcs pfix vdd vdd sg13_lv_pmos w=48u l=2.1u ng=4 as=12.7p ad=9.12p ps=73.4u pd=48u  ; fixed part, 10 uA whatever the loops do

* UP SWITCH
* Switches are transmission gates: at 1.14 V neither device alone conducts over vcp 0.3 to 0.9 V.
xsun vcp gup pcs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 90 mV drop at 40 uA mid-range; the replicas carry the same drop
xsup vcp gupb pcs vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; pmos half, twice the nmos width for equal drive
xdun vcp gupb vcp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half-width dummy
xdup vcp gup vcp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half-width dummy

* UP CHARGE REMOVAL
* Each removal gate copies its switch, so the switch node stays at its on-state level while
* the source runs into vdump and shares no charge at the edges, whatever its capacitance.
xrun vdump gupb pcs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; steers the source into vdump while off, same drop as the switch
xrup vdump gup pcs vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xsup

* DN SOURCE
xmdc ncs ng vss vss sg13_lv_nmos w=30u l=12u ng=4 as=7.95p ad=5.7p ps=46.4u pd=30u  ; copied part, 30 uA; 360 um2, narrow for a gate line the op-amp can reach
xmdf ncs nfix vss vss sg13_lv_nmos w=10u l=12u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; fixed part, 10 uA whatever the loops do

* DN SWITCH NODE
* The drawn pcs carries about 50 fF more than ncs, most of it the drain junctions of the wide
* pmos row. The sizes of the removal gates can cancel that difference only at one pulse width,
* so ncs gets the missing capacitance instead.
xcn vss ncs cap_cmim w=9u l=9u  ; about 120 fF

* DN SWITCH
xsdn vcp gdn ncs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as the up switch
xsdp vcp gdnb ncs vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xsup
xddn vcp gdnb vcp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half-width dummy
xddp vcp gdn vcp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half-width dummy

* DN CHARGE REMOVAL
xrdn vdump gdnb ncs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; steers the sink out of vdump while off
xrdp vdump gdn ncs vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xsdp

* FIRST LOOP: UP REPLICA INTO THE BIAS SINK
xmac a1 pg vdd vdd sg13_lv_pmos w=144u l=2.1u ng=12 as=31p ad=27.4p ps=169u pd=144u  ; copy of the up source
xmaf a1 pfix vdd vdd sg13_lv_pmos w=48u l=2.1u ng=4 as=12.7p ad=9.12p ps=73.4u pd=48u  ; copy of the up fixed part
xsan r1 vdd a1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch copy, always on
xsap r1 vss a1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xsup

* SECOND LOOP: UP REPLICA INTO DN REPLICA
xmbc b1 pg vdd vdd sg13_lv_pmos w=144u l=2.1u ng=12 as=31p ad=27.4p ps=169u pd=144u  ; copy of the up source, matched to it
xmbf b1 pfix vdd vdd sg13_lv_pmos w=48u l=2.1u ng=4 as=12.7p ad=9.12p ps=73.4u pd=48u  ; copy of the up fixed part
xsbn r2 vdd b1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch copies, always on
xsbp r2 vss b1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xsup
xscn r2 vdd b2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of the dn switch
xscp r2 vss b2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xsup
xmnc b2 ng vss vss sg13_lv_nmos w=30u l=12u ng=4 as=7.95p ad=5.7p ps=46.4u pd=30u  ; copy of the dn source, matched to it
xmnf b2 nfix vss vss sg13_lv_nmos w=10u l=12u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; copy of the dn fixed part

* LOOP COMPENSATION
* The gate lines carry about 8 pF of source gates, which puts the second pole near the
* unity-gain frequency; the series resistor turns the Miller zero into a left-half-plane
* zero close to that pole.
xcc1 r1 zc1 cap_cmim w=51.6u l=51.6u  ; 4 pF Miller, unity gain near 3 MHz
xrz1 zc1 pg vss rppd w=1u l=38u  ; about 10k nulling resistor
xcc2 r2 zc2 cap_cmim w=51.6u l=51.6u  ; 4 pF Miller
xrz2 zc2 ng vss rppd w=1u l=38u  ; about 10k nulling resistor

* DUMP NODE
xcd vdump vss cap_cmim w=36.5u l=36.5u  ; 2 pF, holds vdump while a lone pulse unbalances it

.ends cp_core
