.subckt v2i vcp ictl vdd vss

* BIAS
* A multiplier bias, so that the loop's crossover moves 1.7 times from slow to fast in
* place of 2.8 times with a resistor from vdd; the reference is 11.4 uA at tt where the
* currents below were set for 10 uA.
xnb nb nb vss vss sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; reference diode, long for matching
xnk pb nb sk vss sg13_lv_nmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; four reference units
xrk sk vss vss rppd w=1u l=40u   ; sets 11 to 13 uA over the corners
xpb pb pb vdd vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=10.6u pd=10.6u   ; pmos bias diode
xpr nb pb vdd vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=10.6u pd=10.6u   ; closes the multiplier
xrs vdd nb vss rhigh w=0.5u l=300u   ; start-up leak, under 1 uA
xnq pc nb vss vss sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; 10 uA into the pmos cascode bias
xpc pc pc vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=2.6u pd=2.6u   ; narrow diode, about 0.2 V above the cascode's own vsg
xpn nc pb vdd vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=10.6u pd=10.6u   ; 10 uA into the nmos cascode bias
xnc nc nc vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=1.6u pd=1.6u   ; narrow diode, about 0.2 V above the cascode's own vgs
cbias nb vss 20f   ; bias routes

* GAIN AMPLIFIER
* Complementary input pairs and a folded cascode, so that vcp from 0.3 to 0.9 V is
* taken at vdd = 1.14 V; the n pair carries the top of the range, the p pair the bottom.
xnt ns nb vss vss sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=8.6u pd=8.6u   ; n pair tail, 20 uA
xn1 f1p xa ns vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3p ad=3p ps=11.2u pd=11.2u   ; weak inversion, takes vcp down to 0.35 V; a quarter of the first gate area on xa, whose pole limits the loop
xn2 f2p vcp ns vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3p ad=3p ps=11.2u pd=11.2u   ; as xn1
xpt ps pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=21.2u pd=21.2u   ; p pair tail, 20 uA
xp1 f1n xa ps vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=22.4u pd=22.4u   ; weak inversion, takes vcp up to 0.6 V; a quarter of the first gate area, as xn1
xp2 f2n vcp ps vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=22.4u pd=22.4u   ; as xp1
xps1 f1p pb vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=9p ad=9p ps=31.8u pd=31.8u   ; 30 uA fold source
xps2 f2p pb vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=9p ad=9p ps=31.8u pd=31.8u   ; 30 uA fold source
xpc1 o1 pc f1p vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=21.2u pd=21.2u   ; fold cascode
xpc2 ga pc f2p vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=21.2u pd=21.2u   ; fold cascode
xnc1 o1 nc f1n vss sg13_lv_nmos w=10u l=0.5u as=3p ad=3p ps=10.6u pd=10.6u   ; fold cascode
xnc2 ga nc f2n vss sg13_lv_nmos w=10u l=0.5u as=3p ad=3p ps=10.6u pd=10.6u   ; fold cascode
xns1 f1n o1 vss vss sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=10.6u pd=10.6u   ; wide-swing mirror, gate from the cascoded side
xns2 f2n o1 vss vss sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=10.6u pd=10.6u   ; wide-swing mirror
xcg ga vdd cap_cmim w=12u l=12u   ; 0.22 pF; with the drive and copy gates the dominant pole, sized so the V-to-I's current peaks by about 4 dB at fast
cga ga vss 20f   ; gate route

* VCP BRANCH
* The drive device has only vdd - vcp (0.24 V at vcp 0.9, vdd 1.14), so its
* degeneration is light; the copy is four drive devices and degenerations side by side.
xra sa1 vdd vss rppd w=4u l=6u   ; 400 ohm, 60 mV at 150 uA
xpa1 xa ga sa1 vdd sg13_lv_pmos w=120u l=1u ng=12 as=36p ad=36p ps=127.2u pd=127.2u   ; stays saturated with 0.15 V at 150 uA
xrv xa rvm vss rhigh w=2u l=7.6u   ; with xrvp Rv = 5.93 kohm at 27 C; 92% rhigh, whose fall with temperature raises the ring's current as the ring slows
xrvp rvm vss vss rppd w=2u l=3.35u   ; rppd share of Rv
cxa xa vss 20f   ; resistor route
xrac sa2 vdd vss rppd w=16u l=6u   ; four drive degenerations
xpa2 ictl ga sa2 vdd sg13_lv_pmos w=480u l=1u ng=48 as=144p ad=144p ps=508.8u pd=508.8u   ; 4:1 copy into the ring, four times the diode there lowers ictl's impedance

* LEAD
* The capacitor carries C*dvcp/dt into ictl past the amplifier's loop, so the step reaches the
* ring about 1.1 ns sooner at slow, band 7. Without the resistor its current passed straight to
* the ring above 200 MHz, where vgp peaked by 6.3 dB at fast, band 0 with 0.6 pF.
xrlead vcp lead vss rppd w=2u l=7.5u   ; 1 kohm, ends the lead near 185 MHz
xclead lead ictl cap_cmim w=24u l=24u   ; 0.87 pF, control_pole at slow 41 MHz against 38 with 0.6 pF; bottom plate on ictl, the low-impedance side

* OFFSET BRANCH
xr1 vdd vh vss rppd w=0.5u l=96u   ; 50 kohm, half of vdd
xr2 vh vss vss rppd w=0.5u l=96u   ; 50 kohm
xch vh vss cap_cmim w=60u l=60u   ; 5.4 pF, 1.2 MHz pole on the divider
xnt2 bs nb vss vss sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; 10 uA tail
xnb1 bd1 xb bs vss sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=10.6u pd=10.6u   ; input at 0.6 V
xnb2 bd2 vh bs vss sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=10.6u pd=10.6u   ; input at 0.6 V
xpb1 bd1 bd1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; load diode
xpb2 bd2 bd2 vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; load diode
xpb3 gb0 bd1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; pushes the output up
xpb4 bn1 bd2 vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=4.6u pd=4.6u   ; feeds the lower mirror
xnb3 bn1 bn1 vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=3.2u pd=3.2u   ; lower mirror diode
xnb4 gb0 bn1 vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=3.2u pd=3.2u   ; pulls the output down
xcb0 gb0 vdd cap_cmim w=30u l=30u   ; 1.35 pF dominant pole
xrb1 sb1 vdd vss rppd w=0.5u l=9.6u   ; one unit, 0.2 V at 40 uA
xpbd xb gb0 sb1 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=21.2u pd=21.2u   ; one unit, a quarter of the offset current
xr0 xb vss vss rhigh w=1u l=14.0u   ; 20.9 kohm, with xr0p beside it 16.5 kohm at 27 C, 36 uA at 0.6 V; 79% of r0's conductance, less rhigh than Rv, since the bands' drift at 0.3 V needs less correction; 3% above 16.0 kohm, so that bands 0 and 1 overlap by more than 20% at fast (21.6%)
xr0p xb vss vss rppd w=0.5u l=154.3u   ; 78 kohm; in parallel rather than in series, so that rhigh's share of the offset's slope rises where its sheet resistance is low (fast) and falls where it is high (slow)
* The copy's gate is taken through a low-pass filter outside the loop, so the amplifier,
* divider and drive noise stay below 100 kHz; only the copy's own noise reaches the ring.
xrf gb0 gb vss rppd w=0.5u l=190u   ; 100 kohm filter resistor, no dc current
xcf gb vdd cap_cmim w=115u l=115u   ; 20 pF, 80 kHz corner
xrbc sb2 vdd vss rppd w=8u l=9.6u   ; sixteen units of degeneration
xpbc ictl gb sb2 vdd sg13_lv_pmos w=320u l=1u ng=32 as=96p ad=96p ps=339.2u pd=339.2u   ; sixteen units, four times the former offset current, as the vcp copy

.ends v2i
