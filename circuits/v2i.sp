.subckt v2i vcp ictl vdd vss

* ictl = 4 x vh / r0 + vcp / Rv, about 600, 800 and 1000 uA at vcp 0.3, 0.6 and 0.9 V at tt:
* four times the current of a single copy, so that the ring's input mirror is four times as
* stiff (the oscillator's control pole) and the relative noise of every device is 6 dB lower.

* BIAS
xrb vdd nb vss rppd w=2u l=163u   ; about 40 uA reference
xnb nb nb vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; reference diode, long for matching
xnp pb nb vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; 40 uA into the pmos bias diode
xpb pb pb vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=42.4u pd=42.4u   ; pmos bias diode
xnq pc nb vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; 40 uA into the pmos cascode bias
xpc pc pc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=10.4u pd=10.4u   ; narrow diode, about 0.2 V above the cascode's own vsg
xpn nc pb vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=42.4u pd=42.4u   ; 40 uA into the nmos cascode bias
xnc nc nc vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.2p ad=1.2p ps=6.4u pd=6.4u   ; narrow diode, about 0.2 V above the cascode's own vgs
cbias nb vss 80f   ; bias routes

* GAIN AMPLIFIER
* Complementary input pairs and a folded cascode, so that vcp from 0.3 to 0.9 V is
* taken at vdd = 1.14 V; the n pair carries the top of the range, the p pair the bottom.
xnt ns nb vss vss sg13_lv_nmos w=32u l=2u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u   ; n pair tail, 80 uA
xn1 f1p xa ns vss sg13_lv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; weak inversion, takes vcp down to 0.35 V
xn2 f2p vcp ns vss sg13_lv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; weak inversion, takes vcp down to 0.35 V
xpt ps pb vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; p pair tail, 80 uA
xp1 f1n xa ps vdd sg13_lv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=169.6u pd=169.6u   ; weak inversion, takes vcp up to 0.6 V
xp2 f2n vcp ps vdd sg13_lv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=169.6u pd=169.6u   ; weak inversion, takes vcp up to 0.6 V
xps1 f1p pb vdd vdd sg13_lv_pmos w=120u l=1u ng=12 as=36p ad=36p ps=127.2u pd=127.2u   ; 120 uA fold source
xps2 f2p pb vdd vdd sg13_lv_pmos w=120u l=1u ng=12 as=36p ad=36p ps=127.2u pd=127.2u   ; 120 uA fold source
xpc1 o1 pc f1p vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; fold cascode
xpc2 ga pc f2p vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; fold cascode
xnc1 o1 nc f1n vss sg13_lv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=42.4u pd=42.4u   ; fold cascode
xnc2 ga nc f2n vss sg13_lv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=42.4u pd=42.4u   ; fold cascode
xns1 f1n o1 vss vss sg13_lv_nmos w=40u l=1u ng=4 as=12p ad=12p ps=42.4u pd=42.4u   ; wide-swing mirror, gate from the cascoded side
xns2 f2n o1 vss vss sg13_lv_nmos w=40u l=1u ng=4 as=12p ad=12p ps=42.4u pd=42.4u   ; wide-swing mirror
xcg ga vdd cap_cmim w=72u l=72u   ; 7.8 pF dominant pole for four times the drive gates, keeps the loop clear of the pole at xa
cga ga vss 80f   ; gate route

* VCP BRANCH
* The drive device has only vdd - vcp (0.24 V at vcp 0.9, vdd 1.14), so its
* degeneration is light; the copy matches it exactly.
xra sa1 vdd vss rppd w=16u l=6u   ; 100 ohm, 60 mV at 600 uA
xpa1 xa ga sa1 vdd sg13_lv_pmos w=480u l=1u ng=48 as=144p ad=144p ps=508.8u pd=508.8u   ; stays saturated with 0.15 V at 600 uA
* Rv and r0 are rhigh in series with rppd. At a fixed current the ring slows by about 19%
* from -40 to 125 C; rhigh's -2300 ppm/K makes the offset current rise 46% and the vcp
* current 31% over that range, so the whole output carries a factor that rises with
* temperature. The vcp branch takes less of it because the ring's own slowing falls at the
* high currents that vcp adds (the base level's share of rhigh in ring_vco does the same
* across bands).
xrv xa xv vss rhigh w=20u l=16.2u   ; 1.10 kohm, 75% of Rv = 1.48 kohm, 400 uA at vcp 0.6
xrvp xv vss vss rppd w=20u l=28.9u   ; 0.38 kohm, the rest of Rv; both 20 um wide for rhigh's flicker
cxa xa vss 80f   ; resistor route
xrac sa2 vdd vss rppd w=16u l=6u   ; copy of the drive degeneration
xpa2 ictl ga sa2 vdd sg13_lv_pmos w=480u l=1u ng=48 as=144p ad=144p ps=508.8u pd=508.8u   ; 1:1 copy into the ring

* OFFSET BRANCH
xr1 vdd vh vss rppd w=0.5u l=96u   ; 50 kohm, half of vdd
xr2 vh vss vss rppd w=0.5u l=96u   ; 50 kohm
xch vh vss cap_cmim w=60u l=60u   ; 5.4 pF, 1.2 MHz pole on the divider
xnt2 bs nb vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; 40 uA tail
xnb1 bd1 xb bs vss sg13_lv_nmos w=40u l=1u ng=4 as=12p ad=12p ps=42.4u pd=42.4u   ; input at 0.6 V
xnb2 bd2 vh bs vss sg13_lv_nmos w=40u l=1u ng=4 as=12p ad=12p ps=42.4u pd=42.4u   ; input at 0.6 V
xpb1 bd1 bd1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; load diode
xpb2 bd2 bd2 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; load diode
xpb3 gb0 bd1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; pushes the output up
xpb4 bn1 bd2 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=18.4u pd=18.4u   ; feeds the lower mirror
xnb3 bn1 bn1 vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=12.8u pd=12.8u   ; lower mirror diode
xnb4 gb0 bn1 vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=12.8u pd=12.8u   ; pulls the output down
xcb0 gb0 vdd cap_cmim w=60u l=60u   ; 5.4 pF dominant pole
xrb1 sb1 vdd vss rppd w=2u l=9.6u   ; one unit, 0.13 V at 100 uA
xpbd xb gb0 sb1 vdd sg13_lv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=84.8u pd=84.8u   ; one unit, a quarter of the offset current
xr0 xb x0 vss rhigh w=8u l=34.5u   ; 5.86 kohm, 99% of r0: the offset current's temperature factor
xr0p x0 vss vss rppd w=8u l=1.85u   ; 60 ohm, 5.92 kohm in all, 100 uA at 0.6 V
* The copy's gate is taken through a low-pass filter outside the loop, so the amplifier,
* divider and drive noise stay below 100 kHz; only the copy's own noise reaches the ring.
xrf gb0 gb vss rppd w=0.5u l=190u   ; 100 kohm filter resistor, no dc current
xcf gb vdd cap_cmim w=115u l=115u   ; 20 pF, 80 kHz corner
xrbc sb2 vdd vss rppd w=8u l=9.6u   ; four units of degeneration
xpbc ictl gb sb2 vdd sg13_lv_pmos w=320u l=1u ng=32 as=96p ad=96p ps=339.2u pd=339.2u   ; four units, 400 uA into the ring

.ends v2i

