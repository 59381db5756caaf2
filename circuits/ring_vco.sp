.subckt ring_vco ictl b0 b1 b2 ring_p ring_n vdd vddh vss

* Three differential HBT stages with PMOS triode loads, a replica loop that holds the loads'
* drop at full current to the swing reference, and a tail bank of eight geometric levels.
* Tail per stage in half units (2u/1u lv nmos over 0.5u x 20u rppd, about 9 uA each at
* vcp 0.6 V): 32, 38, 46, 55, 66, 79, 95, 114 for bands 0 to 7. Each level is about 20% above
* the last, 10.5 to 12.2% in frequency, since f goes about as I^0.59 here; band b switches
* levels 1 to b on (a thermometer code), so each step is one level of its own size.
* The base level's degeneration is half rhigh: its current rises about 15% more than the
* other levels' from -40 to 125 C, because the ring's own slowing with temperature is largest
* at the low currents where the base level carries the whole tail.

* INPUT MIRROR
xmd ictl ictl sd vss sg13_lv_nmos w=176u l=1u ng=44 as=52.8p ad=52.8p ps=202.4u pd=202.4u   ; 44 units of 4u/1u, about 18 uA each at vcp 0.6: four times the stiffness of 11 for the control pole
xrd sd vss vss rppd w=44u l=20u   ; 44 units, about 0.1 V of degeneration
cictl ictl vss 40f   ; gate line to the base levels and seven pass gates

* BAND DECODER
* b[2:0] to thermometer lines th1..th7 (thk high for band >= k) and their complements, static
* lv CMOS on vdd; nothing here switches in operation.
xi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter
xi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter
xi2p b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xi2n b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter
xd1pa d1a b0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=3.6u pd=3.6u   ; NOR3 series pull-up, th1n low for any band above 0
xd1pb d1b b1 d1a vdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=3.6u pd=3.6u   ; NOR3 series pull-up
xd1pc th1n b2 d1b vdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=3.6u pd=3.6u   ; NOR3 series pull-up
xd1n0 th1n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; NOR3 pull-down
xd1n1 th1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; NOR3 pull-down
xd1n2 th1n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; NOR3 pull-down
xd2pa d2a b1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; NOR2 series pull-up, th2n low for band 2 and above
xd2pb th2n b2 d2a vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; NOR2 series pull-up
xd2n1 th2n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; NOR2 pull-down
xd2n2 th2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; NOR2 pull-down
xd3pa d3a b2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; AOI21 pull-up, th3n low for band 3 and above
xd3pb th3n b1 d3a vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; AOI21 pull-up
xd3pc th3n b0 d3a vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; AOI21 pull-up
xd3na th3n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; AOI21 pull-down
xd3nb th3n b1 d3b vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; AOI21 series pull-down
xd3nc d3b b0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; AOI21 series pull-down
xd5pa th5n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; OAI21 pull-up, th5n low for band 5 and above
xd5pb d5a b1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; OAI21 series pull-up
xd5pc th5n b0 d5a vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; OAI21 series pull-up
xd5na th5n b2 d5b vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; OAI21 series pull-down
xd5nb d5b b1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; OAI21 pull-down
xd5nc d5b b0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; OAI21 pull-down
xd6pa th6n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; NAND2 pull-up, th6n low for band 6 and 7
xd6pb th6n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; NAND2 pull-up
xd6na th6n b2 d6a vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; NAND2 series pull-down
xd6nb d6a b1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; NAND2 series pull-down
xd7p0 th7n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; NAND3 pull-up, th7n low for band 7
xd7p1 th7n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; NAND3 pull-up, th7n low for band 7
xd7p2 th7n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; NAND3 pull-up, th7n low for band 7
xd7na th7n b2 d7a vss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=2.1u pd=2.1u   ; NAND3 series pull-down
xd7nb d7a b1 d7b vss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=2.1u pd=2.1u   ; NAND3 series pull-down
xd7nc d7b b0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=2.1u pd=2.1u   ; NAND3 series pull-down
xd1p th1 th1n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xd1n th1 th1n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter
xd2p th2 th2n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xd2n th2 th2n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter
xd3p th3 th3n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xd3n th3 th3n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter
xd5p th5 th5n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xd5n th5 th5n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter
xd6p th6 th6n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xd6n th6 th6n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter
xd7p th7 th7n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; static inverter
xd7n th7 th7n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u   ; static inverter

* BAND LINES
* Each level is switched at its gate line, so no switch sits in the tail current path and the
* off legs keep their cascode node; every gate line stays below vdd.
xg1n ictl th1 g1 vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; pass gate, three times the first bank's width for the line's RC in the control path
xg1p ictl th1n g1 vdd sg13_lv_pmos w=12u l=0.13u as=3.6p ad=3.6p ps=12.6u pd=12.6u   ; pass gate, helps near 0.6 V
xz1 g1 th1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; holds an off level at zero
cg1 g1 vss 30f   ; gate line route
xg2n ictl th2 g2 vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; pass gate, three times the first bank's width for the line's RC in the control path
xg2p ictl th2n g2 vdd sg13_lv_pmos w=12u l=0.13u as=3.6p ad=3.6p ps=12.6u pd=12.6u   ; pass gate, helps near 0.6 V
xz2 g2 th2n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; holds an off level at zero
cg2 g2 vss 30f   ; gate line route
xg3n ictl th3 g3 vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; pass gate, three times the first bank's width for the line's RC in the control path
xg3p ictl th3n g3 vdd sg13_lv_pmos w=12u l=0.13u as=3.6p ad=3.6p ps=12.6u pd=12.6u   ; pass gate, helps near 0.6 V
xz3 g3 th3n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; holds an off level at zero
cg3 g3 vss 30f   ; gate line route
xg4n ictl b2 g4 vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; pass gate, three times the first bank's width for the line's RC in the control path
xg4p ictl b2n g4 vdd sg13_lv_pmos w=12u l=0.13u as=3.6p ad=3.6p ps=12.6u pd=12.6u   ; pass gate, helps near 0.6 V
xz4 g4 b2n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; holds an off level at zero
cg4 g4 vss 30f   ; gate line route
xg5n ictl th5 g5 vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; pass gate, three times the first bank's width for the line's RC in the control path
xg5p ictl th5n g5 vdd sg13_lv_pmos w=12u l=0.13u as=3.6p ad=3.6p ps=12.6u pd=12.6u   ; pass gate, helps near 0.6 V
xz5 g5 th5n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; holds an off level at zero
cg5 g5 vss 30f   ; gate line route
xg6n ictl th6 g6 vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; pass gate, three times the first bank's width for the line's RC in the control path
xg6p ictl th6n g6 vdd sg13_lv_pmos w=12u l=0.13u as=3.6p ad=3.6p ps=12.6u pd=12.6u   ; pass gate, helps near 0.6 V
xz6 g6 th6n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; holds an off level at zero
cg6 g6 vss 30f   ; gate line route
xg7n ictl th7 g7 vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; pass gate, three times the first bank's width for the line's RC in the control path
xg7p ictl th7n g7 vdd sg13_lv_pmos w=12u l=0.13u as=3.6p ad=3.6p ps=12.6u pd=12.6u   ; pass gate, helps near 0.6 V
xz7 g7 th7n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; holds an off level at zero
cg7 g7 vss 30f   ; gate line route

* CASCODE BIAS
xrc vddh vcas vss rppd w=0.5u l=67u   ; about 29 uA, near one unit's current
xmc1 vcas vcas mc2 vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; cascode current density at band 4
xmc2 mc2 mc2 mc3 vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; one tail unit, puts the tail drains near ictl
xrc3 mc3 vss vss rppd w=1u l=20u   ; one unit of degeneration
ccas vcas vss 40f   ; route to four cascodes

* SWING REFERENCE
xrt1 vddh vbr vss rppd w=1u l=23u   ; 0.12 of vddh, replica base below the rail
xrt2 vbr vrd vss rppd w=1u l=23u   ; 0.24 of vddh in all, sets the 0.6 V full-current drop
xrb vrd vss vss rppd w=1u l=146u   ; divider bottom, 50 uA
xcr vrd vddh cap_cmim w=50u l=50u   ; 3.7 pF on the divider
* The amplifier's input draws no current, so a large rhigh filter carries no DC and no flicker;
* above its corner its noise falls as 1/R, and the divider's 9 kohm no longer reaches vgp.
xrf vrd vref vss rhigh w=0.5u l=150u   ; about 400 kohm, no DC current
xcf vref vddh cap_cmim w=70u l=70u   ; 7.2 pF, 55 kHz corner

* REPLICA-BIAS AMPLIFIER
* Large input devices and degenerated mirrors keep the amplifier's flicker off vgp; none of
* them loads ictl or a band line.
xrbias vddh nb vss rppd w=0.5u l=158u   ; about 20 uA into the amplifier bias
xnb nb nb vss vss sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; bias diode
xnt at nb vss vss sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; 20 uA tail
xna ad1 rep at vss sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=21.2u pd=21.2u   ; input, replica side; 40 um2 for flicker
xnb2 ad2 vref at vss sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=21.2u pd=21.2u   ; input, reference side; 40 um2 for flicker
xp1 ad1 ad1 sp1 vddh sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=8.6u pd=8.6u   ; load diode, degenerated
xrp1 sp1 vddh vss rppd w=0.5u l=38u   ; 20 kohm, 0.2 V at 10 uA, divides the mirror's flicker
xp2 ad2 ad2 sp2 vddh sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=8.6u pd=8.6u   ; load diode, degenerated
xrp2 sp2 vddh vss rppd w=0.5u l=38u   ; 20 kohm, 0.2 V at 10 uA, divides the mirror's flicker
xp3 vgp ad1 sp3 vddh sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=8.6u pd=8.6u   ; pushes the output up, degenerated
xrp3 sp3 vddh vss rppd w=0.5u l=38u   ; 20 kohm, 0.2 V at 10 uA, divides the mirror's flicker
xp4 an1 ad2 sp4 vddh sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=8.6u pd=8.6u   ; feeds the lower mirror, degenerated
xrp4 sp4 vddh vss rppd w=0.5u l=38u   ; 20 kohm, 0.2 V at 10 uA, divides the mirror's flicker
xn1 an1 an1 sn1 vss sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; lower mirror diode, degenerated
xrn1 sn1 vss vss rppd w=0.5u l=38u   ; 20 kohm
xn2 vgp an1 sn2 vss sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; pulls the output down, degenerated
xrn2 sn2 vss vss rppd w=0.5u l=38u   ; 20 kohm
xcc vgp vddh cap_cmim w=30u l=30u   ; 1.35 pF dominant pole of the replica loop
cvgp vgp vss 40f   ; load gate route

* REPLICA STAGE
* The replica base sits 0.3 V below vddh so that the replica device, which carries the
* whole drop, does not saturate. Its load is a ring load four times as long at a quarter of
* the current: about the same drop, and sixteen times the gate area of a quarter-width copy,
* since the replica load's flicker reaches every ring load at once through vgp.
xqr rep vbr er vss npn13G2 Nx=1   ; half the ring device at a quarter of its current
xplr rep vgp vddh vddh sg13_hv_pmos w=32u l=1.8u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; ring load's width, four times its length
xcr1 er vcas tr vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=21.2u pd=21.2u   ; quarter of a ring cascode
xtr0 tr ictl sr0 vss sg13_lv_nmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=20.8u pd=20.8u   ; base, 8 half units
xrr0 sr0 srm vss rhigh w=4u l=1.87u   ; a quarter of the stages' base degeneration, rhigh part
xrm srm vss vss rppd w=4u l=10.2u   ; rppd part
xtr1 tr g1 sr1 vss sg13_lv_nmos w=3u l=1u as=0.9p ad=0.9p ps=3.6u pd=3.6u   ; level 1, 1.5 half units
xrr1 sr1 vss vss rppd w=0.75u l=20u   ; 1.5 half units
xtr2 tr g2 sr2 vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; level 2, 2 half units
xrr2 sr2 vss vss rppd w=1u l=20u   ; 2 half units
xtr3 tr g3 sr3 vss sg13_lv_nmos w=4.5u l=1u as=1.35p ad=1.35p ps=5.1u pd=5.1u   ; level 3, 2.25 half units
xrr3 sr3 vss vss rppd w=1.125u l=20u   ; 2.25 half units
xtr4 tr g4 sr4 vss sg13_lv_nmos w=5.5u l=1u as=1.65p ad=1.65p ps=6.1u pd=6.1u   ; level 4, 2.75 half units
xrr4 sr4 vss vss rppd w=1.375u l=20u   ; 2.75 half units
xtr5 tr g5 sr5 vss sg13_lv_nmos w=6.5u l=1u as=1.95p ad=1.95p ps=7.1u pd=7.1u   ; level 5, 3.25 half units
xrr5 sr5 vss vss rppd w=1.625u l=20u   ; 3.25 half units
xtr6 tr g6 sr6 vss sg13_lv_nmos w=8u l=1u as=2.4p ad=2.4p ps=8.6u pd=8.6u   ; level 6, 4 half units
xrr6 sr6 vss vss rppd w=2u l=20u   ; 4 half units
xtr7 tr g7 sr7 vss sg13_lv_nmos w=9.5u l=1u as=2.85p ad=2.85p ps=10.1u pd=10.1u   ; level 7, 4.75 half units
xrr7 sr7 vss vss rppd w=2.375u l=20u   ; 4.75 half units

* STAGE 1
* Inputs are crossed here and only here, the one inversion of the ring.
xq1a s1n ring_n e1 vss npn13G2 Nx=2   ; Nx=2 keeps 1.6 mA below the knee current
xq1b s1p ring_p e1 vss npn13G2 Nx=2   ; Nx=2 keeps 1.6 mA below the knee current
xl1p s1p vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; 0.4 to 2 kohm over the bands and vcp
xl1n s1n vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; 0.4 to 2 kohm over the bands and vcp
xc1p s1p vddh cap_cmim w=10u l=10u   ; delay capacitance, sets f against the tail current
xc1n s1n vddh cap_cmim w=10u l=10u   ; delay capacitance, sets f against the tail current
cw1p s1p vss 10f   ; ring node route
cw1n s1n vss 10f   ; ring node route
xk1 e1 vcas t1 vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; keeps lv tails below 1 V
xt1a t1 ictl u1a vss sg13_lv_nmos w=64u l=1u ng=32 as=19.2p ad=19.2p ps=83.2u pd=83.2u   ; base, 32 half units
xr1a u1a u1m vss rhigh w=16u l=1.87u   ; base level's degeneration, rhigh part (159 ohm)
xr1m u1m vss vss rppd w=16u l=10.2u   ; rppd part, 325 ohm in all as 32 half units
xt1b t1 g1 u1b vss sg13_lv_nmos w=12u l=1u ng=6 as=3.6p ad=3.6p ps=15.6u pd=15.6u   ; level 1, 6 half units
xr1b u1b vss vss rppd w=3u l=20u   ; 6 half units
xt1c t1 g2 u1c vss sg13_lv_nmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=20.8u pd=20.8u   ; level 2, 8 half units
xr1c u1c vss vss rppd w=4u l=20u   ; 8 half units
xt1d t1 g3 u1d vss sg13_lv_nmos w=18u l=1u ng=9 as=5.4p ad=5.4p ps=23.4u pd=23.4u   ; level 3, 9 half units
xr1d u1d vss vss rppd w=4.5u l=20u   ; 9 half units
xt1e t1 g4 u1e vss sg13_lv_nmos w=22u l=1u ng=11 as=6.6p ad=6.6p ps=28.6u pd=28.6u   ; level 4, 11 half units
xr1e u1e vss vss rppd w=5.5u l=20u   ; 11 half units
xt1f t1 g5 u1f vss sg13_lv_nmos w=26u l=1u ng=13 as=7.8p ad=7.8p ps=33.8u pd=33.8u   ; level 5, 13 half units
xr1f u1f vss vss rppd w=6.5u l=20u   ; 13 half units
xt1g t1 g6 u1g vss sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=41.6u pd=41.6u   ; level 6, 16 half units
xr1g u1g vss vss rppd w=8u l=20u   ; 16 half units
xt1h t1 g7 u1h vss sg13_lv_nmos w=38u l=1u ng=19 as=11.4p ad=11.4p ps=49.4u pd=49.4u   ; level 7, 19 half units
xr1h u1h vss vss rppd w=9.5u l=20u   ; 19 half units

* STAGE 2
xq2a s2n s1p e2 vss npn13G2 Nx=2   ; as stage 1
xq2b s2p s1n e2 vss npn13G2 Nx=2   ; as stage 1
xl2p s2p vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as stage 1
xl2n s2n vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as stage 1
xc2p s2p vddh cap_cmim w=10u l=10u   ; as stage 1
xc2n s2n vddh cap_cmim w=10u l=10u   ; as stage 1
cw2p s2p vss 10f   ; ring node route
cw2n s2n vss 10f   ; ring node route
xk2 e2 vcas t2 vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; as stage 1
xt2a t2 ictl u2a vss sg13_lv_nmos w=64u l=1u ng=32 as=19.2p ad=19.2p ps=83.2u pd=83.2u   ; base, 32 half units
xr2a u2a u2m vss rhigh w=16u l=1.87u   ; base level's degeneration, rhigh part (159 ohm)
xr2m u2m vss vss rppd w=16u l=10.2u   ; rppd part, 325 ohm in all as 32 half units
xt2b t2 g1 u2b vss sg13_lv_nmos w=12u l=1u ng=6 as=3.6p ad=3.6p ps=15.6u pd=15.6u   ; level 1, 6 half units
xr2b u2b vss vss rppd w=3u l=20u   ; 6 half units
xt2c t2 g2 u2c vss sg13_lv_nmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=20.8u pd=20.8u   ; level 2, 8 half units
xr2c u2c vss vss rppd w=4u l=20u   ; 8 half units
xt2d t2 g3 u2d vss sg13_lv_nmos w=18u l=1u ng=9 as=5.4p ad=5.4p ps=23.4u pd=23.4u   ; level 3, 9 half units
xr2d u2d vss vss rppd w=4.5u l=20u   ; 9 half units
xt2e t2 g4 u2e vss sg13_lv_nmos w=22u l=1u ng=11 as=6.6p ad=6.6p ps=28.6u pd=28.6u   ; level 4, 11 half units
xr2e u2e vss vss rppd w=5.5u l=20u   ; 11 half units
xt2f t2 g5 u2f vss sg13_lv_nmos w=26u l=1u ng=13 as=7.8p ad=7.8p ps=33.8u pd=33.8u   ; level 5, 13 half units
xr2f u2f vss vss rppd w=6.5u l=20u   ; 13 half units
xt2g t2 g6 u2g vss sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=41.6u pd=41.6u   ; level 6, 16 half units
xr2g u2g vss vss rppd w=8u l=20u   ; 16 half units
xt2h t2 g7 u2h vss sg13_lv_nmos w=38u l=1u ng=19 as=11.4p ad=11.4p ps=49.4u pd=49.4u   ; level 7, 19 half units
xr2h u2h vss vss rppd w=9.5u l=20u   ; 19 half units

* STAGE 3
xq3a ring_n s2p e3 vss npn13G2 Nx=2   ; as stage 1
xq3b ring_p s2n e3 vss npn13G2 Nx=2   ; as stage 1
xl3p ring_p vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as stage 1
xl3n ring_n vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as stage 1
xc3p ring_p vddh cap_cmim w=10u l=10u   ; as stage 1
xc3n ring_n vddh cap_cmim w=10u l=10u   ; as stage 1
cw3p ring_p vss 10f   ; ring node route
cw3n ring_n vss 10f   ; ring node route
xk3 e3 vcas t3 vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; as stage 1
xt3a t3 ictl u3a vss sg13_lv_nmos w=64u l=1u ng=32 as=19.2p ad=19.2p ps=83.2u pd=83.2u   ; base, 32 half units
xr3a u3a u3m vss rhigh w=16u l=1.87u   ; base level's degeneration, rhigh part (159 ohm)
xr3m u3m vss vss rppd w=16u l=10.2u   ; rppd part, 325 ohm in all as 32 half units
xt3b t3 g1 u3b vss sg13_lv_nmos w=12u l=1u ng=6 as=3.6p ad=3.6p ps=15.6u pd=15.6u   ; level 1, 6 half units
xr3b u3b vss vss rppd w=3u l=20u   ; 6 half units
xt3c t3 g2 u3c vss sg13_lv_nmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=20.8u pd=20.8u   ; level 2, 8 half units
xr3c u3c vss vss rppd w=4u l=20u   ; 8 half units
xt3d t3 g3 u3d vss sg13_lv_nmos w=18u l=1u ng=9 as=5.4p ad=5.4p ps=23.4u pd=23.4u   ; level 3, 9 half units
xr3d u3d vss vss rppd w=4.5u l=20u   ; 9 half units
xt3e t3 g4 u3e vss sg13_lv_nmos w=22u l=1u ng=11 as=6.6p ad=6.6p ps=28.6u pd=28.6u   ; level 4, 11 half units
xr3e u3e vss vss rppd w=5.5u l=20u   ; 11 half units
xt3f t3 g5 u3f vss sg13_lv_nmos w=26u l=1u ng=13 as=7.8p ad=7.8p ps=33.8u pd=33.8u   ; level 5, 13 half units
xr3f u3f vss vss rppd w=6.5u l=20u   ; 13 half units
xt3g t3 g6 u3g vss sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=41.6u pd=41.6u   ; level 6, 16 half units
xr3g u3g vss vss rppd w=8u l=20u   ; 16 half units
xt3h t3 g7 u3h vss sg13_lv_nmos w=38u l=1u ng=19 as=11.4p ad=11.4p ps=49.4u pd=49.4u   ; level 7, 19 half units
xr3h u3h vss vss rppd w=9.5u l=20u   ; 19 half units

.ends ring_vco
