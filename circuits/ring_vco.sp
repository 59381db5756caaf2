.subckt ring_vco ictl b0 b1 b2 ring_p ring_n vdd vddh vss

* INPUT MIRROR
xmd ictl ictl sd vss sg13_lv_nmos w=88u l=0.5u ng=44 as=26.4p ad=26.4p ps=114.4u pd=114.4u   ; 44 units of 2u/0.5u, about 23 uA each at vcp 0.6; four times the units for the V-to-I's fourfold copy, so ictl's level holds and its impedance falls to a quarter
xrd sd vss vss rppd w=44u l=20u   ; 44 units, 0.12 V of degeneration keeps ictl near 0.56 V
cictl ictl vss 40f   ; gate line to four tail groups

* BAND BITS
* The bank is switched at its gates, so no switch sits in the tail current path and the
* off legs keep their cascode node; every gate line stays below vdd.
xi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; static inverter
xi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; static inverter
xt0n ictl b0 g0 vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=9.2u pd=9.2u   ; pass gate, gate line has no DC load; four times the first width, the band line then lags ictl by about 0.5 degree at 3.16 MHz at slow, band 7
xt0p ictl b0n g0 vdd sg13_lv_pmos w=16u l=0.13u as=4.8p ad=4.8p ps=17.2u pd=17.2u   ; pass gate, helps near 0.6 V; four times the first width, as xt0n
xz0 g0 b0n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; holds an off leg at zero
xi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; static inverter
xi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; static inverter
xt1n ictl b1 g1 vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=9.2u pd=9.2u   ; pass gate
xt1p ictl b1n g1 vdd sg13_lv_pmos w=16u l=0.13u as=4.8p ad=4.8p ps=17.2u pd=17.2u   ; pass gate
xz1 g1 b1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; holds an off leg at zero
xi2p b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; static inverter
xi2n b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; static inverter
xt2n ictl b2 g2 vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=9.2u pd=9.2u   ; pass gate
xt2p ictl b2n g2 vdd sg13_lv_pmos w=16u l=0.13u as=4.8p ad=4.8p ps=17.2u pd=17.2u   ; pass gate
xz2 g2 b2n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; holds an off leg at zero
cg0 g0 vss 40f   ; gate line route
cg1 g1 vss 40f   ; gate line route
cg2 g2 vss 40f   ; gate line route

* CASCODE BIAS
xrc vddh vcas vss rppd w=0.5u l=67u   ; about 29 uA, near one unit's current
xmc1 vcas vcas mc2 vss sg13_hv_nmos w=1.5u l=0.5u as=0.45p ad=0.45p ps=2.1u pd=2.1u   ; narrow, sets vcas about 0.1 V above the cascodes' need at band 4, so that band 7's tails stay saturated at 2.6 mA a stage when hot at fast
xmc2 mc2 mc2 mc3 vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; one tail unit, puts the tail drains near ictl
xrc3 mc3 vss vss rppd w=1u l=20u   ; one unit of degeneration
ccas vcas vss 40f   ; route to four cascodes

* SWING REFERENCE
xrt1 vddh vbr vss rppd w=1u l=23u   ; 0.12 of vddh, replica base below the rail
xrt2 vbr vref vss rppd w=1u l=23u   ; 0.24 of vddh in all, sets the 0.6 V full-current drop
xrb vref vss vss rppd w=1u l=146u   ; divider bottom, 50 uA
xcr vref vddh cap_cmim w=50u l=50u   ; 3.7 pF, filters divider noise out of the swing

* REPLICA-BIAS AMPLIFIER
* Its tail is a copy of the ring's tail bank, so that its gm rises with the band and vcp
* where the load's gain falls. With the resistors beside the loads and 0.5 pF of Cc, the loop
* crossed within 39 to 300 MHz at 62 degrees or more at bands 0, 3, 4 and 7, vcp 0.3 to 0.9 V
* and the three corners (AC loop gain); a fixed 20 uA tail and bare loads gave 4 to 135 MHz at
* tt and slow, with 27 degrees at band 0. Without Cc it crosses within 83 to 500 MHz at 43
* degrees or more at bands 0, 3, 4 and 7, vcp 0.3 and 0.9 V and the three corners, least at
* fast (120 MHz at slow, band 7, 0.6 V).
xat at vcas ta vss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=17.2u pd=17.2u   ; cascode, holds the legs' drains near ictl as in the ring
xta0 ta ictl sa0 vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=1.2p ps=5.2u pd=5.2u   ; base, 2 units, about 46 uA at band 0 and vcp 0.6 V
xra0 sa0 vss vss rppd w=2u l=20u   ; 2 units of degeneration
xta1 ta g0 sa1 vss sg13_lv_nmos w=0.75u l=0.5u as=0.225p ad=0.225p ps=1.35u pd=1.35u   ; band bit 0, 0.375 unit, the ring's 6 to 16
xra1 sa1 vss vss rppd w=0.5u l=26.7u   ; 0.375 unit
xta2 ta g1 sa2 vss sg13_lv_nmos w=1.5u l=0.5u as=0.45p ad=0.45p ps=2.1u pd=2.1u   ; band bit 1, 0.75 unit
xra2 sa2 vss vss rppd w=0.75u l=20u   ; 0.75 unit
xta3 ta g2 sa3 vss sg13_lv_nmos w=3u l=0.5u as=0.9p ad=0.9p ps=3.6u pd=3.6u   ; band bit 2, 1.5 units
xra3 sa3 vss vss rppd w=1.5u l=20u   ; 1.5 units
xna ad1 rep at vss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=17.2u pd=17.2u   ; input, replica side; short, so that rep stays a fast node
xnb2 ad2 vref at vss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=17.2u pd=17.2u   ; input, reference side
xp1 ad1 ad1 vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; load diode, short: its pole sits above the loop's crossover
xp2 ad2 ad2 vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; load diode
xp3 vgp ad1 vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; pushes the output up
xp4 an1 ad2 vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; feeds the lower mirror
xn1 an1 an1 vss vss sg13_hv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; lower mirror diode, short as the pmos mirrors; wide as xn2
xn2 vgp an1 vss vss sg13_hv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=6.6u pd=6.6u   ; pulls the output down; wide, so that vgp reaches 0.34 V and the loads carry band 7's current when hot at fast
cvgp vgp vss 40f   ; load gate route; the load gates alone set the dominant pole

* REPLICA STAGE
* The replica base sits 0.3 V below vddh so that the replica device, which carries the
* whole drop, does not saturate.
xqr rep vbr er vss npn13G2 Nx=1   ; half the ring device at a quarter of its current
xplr rep vgp vddh vddh sg13_hv_pmos w=8u l=0.45u as=2.4p ad=2.4p ps=8.6u pd=8.6u   ; quarter of a ring load
xhr rep vddh vss rhigh w=0.5u l=4.45u   ; quarter of a ring load's resistor at 27 C, 14.7 kOhm; all rhigh, so that when hot it leaves the ring's loads a larger drop, and the low bands, whose loads are mostly resistor, slow as much as the high bands
xcr1 er vcas tr vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=21.2u pd=21.2u   ; quarter of a ring cascode
xtr0 tr ictl sr0 vss sg13_lv_nmos w=8u l=0.5u ng=8 as=2.4p ad=2.4p ps=12.8u pd=12.8u   ; base, 8 half units
xrr0 sr0 vss vss rppd w=4u l=20u   ; 8 half units
xtr1 tr g0 sr1 vss sg13_lv_nmos w=3u l=0.5u ng=3 as=0.9p ad=0.9p ps=4.8u pd=4.8u   ; band bit 0, 3 half units
xrr1 sr1 vss vss rppd w=1.5u l=20u   ; 3 half units
xtr2 tr g1 sr2 vss sg13_lv_nmos w=6u l=0.5u ng=6 as=1.8p ad=1.8p ps=9.6u pd=9.6u   ; band bit 1, 6 half units
xrr2 sr2 vss vss rppd w=3u l=20u   ; 6 half units
xtr3 tr g2 sr3 vss sg13_lv_nmos w=12u l=0.5u ng=12 as=3.6p ad=3.6p ps=19.2u pd=19.2u   ; band bit 2, 12 half units
xrr3 sr3 vss vss rppd w=6u l=20u   ; 12 half units

* STAGE 1
* Inputs are crossed here and only here, the one inversion of the ring.
xq1a s1n ring_n e1 vss npn13G2 Nx=2   ; Nx=2 keeps 1.6 mA below the knee current
xq1b s1p ring_p e1 vss npn13G2 Nx=2   ; Nx=2 keeps 1.6 mA below the knee current
xl1p s1p vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; with xh1p it drops 0.6 V at the stage's whole current, as the replica loop sets
xh1p s1p vddh vss rppd w=1u l=22.4u   ; 5.85 kOhm, with xg1p beside it 3.86 kOhm at 27 C beside the load, which takes about 60% of band 0's least current, so the load device no longer works as a current source at band 0, where it gave the replica loop 9 times band 7's gain
xg1p s1p vddh vss rhigh w=1u l=7.57u   ; 11.4 kOhm, a third of the load resistor's conductance in rhigh, whose fall with temperature against the replica's all-rhigh xhr sets how far the low bands slow; side by side with xh1p rather than in series, so that rhigh's share rises where its sheet resistance is low (fast) and the low bands slow less there, and falls at slow
xl1n s1n vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as xl1p
xh1n s1n vddh vss rppd w=1u l=22.4u   ; as xh1p
xg1n s1n vddh vss rhigh w=1u l=7.57u   ; as xg1p
xc1p s1p vddh cap_cmim w=9.5u l=9.5u   ; delay capacitance, sets f against the tail current; 9.5 um: band 7 at slow reaches 3.57 GHz at 0.9 V with the resistors beside the loads (3.31 with 10 um)
xc1n s1n vddh cap_cmim w=9.5u l=9.5u   ; delay capacitance, sets f against the tail current; 9.5 um: band 7 at slow reaches 3.57 GHz at 0.9 V with the resistors beside the loads (3.31 with 10 um)
cw1p s1p vss 10f   ; ring node route
cw1n s1n vss 10f   ; ring node route
xk1 e1 vcas t1 vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; keeps lv tails below 1 V
xt1a t1 ictl u1a vss sg13_lv_nmos w=32u l=0.5u ng=16 as=9.6p ad=9.6p ps=41.6u pd=41.6u   ; base, 16 units
xr1a u1a vss vss rppd w=16u l=20u   ; 16 units
xt1b t1 g0 u1b vss sg13_lv_nmos w=12u l=0.5u ng=6 as=3.6p ad=3.6p ps=15.6u pd=15.6u   ; band bit 0, 6 units
xr1b u1b vss vss rppd w=6u l=20u   ; 6 units
xt1c t1 g1 u1c vss sg13_lv_nmos w=24u l=0.5u ng=12 as=7.2p ad=7.2p ps=31.2u pd=31.2u   ; band bit 1, 12 units
xr1c u1c vss vss rppd w=12u l=20u   ; 12 units
xt1d t1 g2 u1d vss sg13_lv_nmos w=48u l=0.5u ng=24 as=14.4p ad=14.4p ps=62.4u pd=62.4u   ; band bit 2, 24 units
xr1d u1d vss vss rppd w=24u l=20u   ; 24 units

* STAGE 2
xq2a s2n s1p e2 vss npn13G2 Nx=2   ; as stage 1
xq2b s2p s1n e2 vss npn13G2 Nx=2   ; as stage 1
xl2p s2p vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as stage 1
xh2p s2p vddh vss rppd w=1u l=22.4u   ; as stage 1
xg2p s2p vddh vss rhigh w=1u l=7.57u   ; as stage 1
xl2n s2n vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as stage 1
xh2n s2n vddh vss rppd w=1u l=22.4u   ; as stage 1
xg2n s2n vddh vss rhigh w=1u l=7.57u   ; as stage 1
xc2p s2p vddh cap_cmim w=9.5u l=9.5u   ; as stage 1
xc2n s2n vddh cap_cmim w=9.5u l=9.5u   ; as stage 1
cw2p s2p vss 10f   ; ring node route
cw2n s2n vss 10f   ; ring node route
xk2 e2 vcas t2 vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; as stage 1
xt2a t2 ictl u2a vss sg13_lv_nmos w=32u l=0.5u ng=16 as=9.6p ad=9.6p ps=41.6u pd=41.6u   ; base, 16 units
xr2a u2a vss vss rppd w=16u l=20u   ; 16 units
xt2b t2 g0 u2b vss sg13_lv_nmos w=12u l=0.5u ng=6 as=3.6p ad=3.6p ps=15.6u pd=15.6u   ; band bit 0, 6 units
xr2b u2b vss vss rppd w=6u l=20u   ; 6 units
xt2c t2 g1 u2c vss sg13_lv_nmos w=24u l=0.5u ng=12 as=7.2p ad=7.2p ps=31.2u pd=31.2u   ; band bit 1, 12 units
xr2c u2c vss vss rppd w=12u l=20u   ; 12 units
xt2d t2 g2 u2d vss sg13_lv_nmos w=48u l=0.5u ng=24 as=14.4p ad=14.4p ps=62.4u pd=62.4u   ; band bit 2, 24 units
xr2d u2d vss vss rppd w=24u l=20u   ; 24 units

* STAGE 3
xq3a ring_n s2p e3 vss npn13G2 Nx=2   ; as stage 1
xq3b ring_p s2n e3 vss npn13G2 Nx=2   ; as stage 1
xl3p ring_p vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as stage 1
xh3p ring_p vddh vss rppd w=1u l=22.4u   ; as stage 1
xg3p ring_p vddh vss rhigh w=1u l=7.57u   ; as stage 1
xl3n ring_n vgp vddh vddh sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; as stage 1
xh3n ring_n vddh vss rppd w=1u l=22.4u   ; as stage 1
xg3n ring_n vddh vss rhigh w=1u l=7.57u   ; as stage 1
xc3p ring_p vddh cap_cmim w=9.5u l=9.5u   ; as stage 1
xc3n ring_n vddh cap_cmim w=9.5u l=9.5u   ; as stage 1
cw3p ring_p vss 10f   ; ring node route
cw3n ring_n vss 10f   ; ring node route
xk3 e3 vcas t3 vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; as stage 1
xt3a t3 ictl u3a vss sg13_lv_nmos w=32u l=0.5u ng=16 as=9.6p ad=9.6p ps=41.6u pd=41.6u   ; base, 16 units
xr3a u3a vss vss rppd w=16u l=20u   ; 16 units
xt3b t3 g0 u3b vss sg13_lv_nmos w=12u l=0.5u ng=6 as=3.6p ad=3.6p ps=15.6u pd=15.6u   ; band bit 0, 6 units
xr3b u3b vss vss rppd w=6u l=20u   ; 6 units
xt3c t3 g1 u3c vss sg13_lv_nmos w=24u l=0.5u ng=12 as=7.2p ad=7.2p ps=31.2u pd=31.2u   ; band bit 1, 12 units
xr3c u3c vss vss rppd w=12u l=20u   ; 12 units
xt3d t3 g2 u3d vss sg13_lv_nmos w=48u l=0.5u ng=24 as=14.4p ad=14.4p ps=62.4u pd=62.4u   ; band bit 2, 24 units
xr3d u3d vss vss rppd w=24u l=20u   ; 24 units

.ends ring_vco
