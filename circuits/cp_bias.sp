.subckt cp_bias isink pfix nfix vdd vss

* REFERENCE
* Icp = vgs(xm1) / R, so Icp times the rppd filter resistor follows one nmos vgs
* and leaves out the sheet-resistance corner.
xr1 a vss vss rppd w=0.5u l=70u  ; about 36k, one reference vgs at 10 uA
xm1 m1 a vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8u  ; reference vgs and the sink unit, 10 uA
xm1c b vcn m1 vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; cascode, same drain voltage as the sinks
xm2 c b a vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; drives the resistor, wide for headroom at 1.14 V
xmp1 c c vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; mirror diode
xmp2 b c vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; returns the resistor current to xm1
xms b vss vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; start-up trickle, below 1 uA

* REFERENCE COMPENSATION
* The xm2 follower returns the current of the capacitance on a through the mirror into b,
* which turns the loop positive above about 40 MHz; uncompensated it rings and then latches
* into a limit cycle. The cap on b rolls the loop off first (75 deg, 20 dB at tt).
xcb b vss cap_cmim w=36.5u l=36.5u  ; 2 pF, dominant pole of the reference loop

* CASCODE BIAS
xmp3 vcn c vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; 10 uA
xmcn vcn vcn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; narrow diode, leaves about 0.15 V on the sinks

* PUMP CURRENT SINK
xmo o a vss vss sg13_lv_nmos w=32u l=2u ng=8 as=9.12p ad=6.08p ps=50.7u pd=32u  ; four units, 40 uA; 4 um fingers as in xm1
xmoc isink vcn o vss sg13_lv_nmos w=64u l=1u ng=4 as=17p ad=12.2p ps=97.4u pd=64u  ; cascode, complies down to about 0.25 V

* FIXED-PART BIASES
xmp4 nfix c vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2.5 uA
xmnf nfix nfix vss vss sg13_lv_nmos w=2.5u l=12u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 1/4 of the dn fixed device
xmn5 f1 a vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1/4 unit, 2.5 uA
xmn5c pfix vcn f1 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cascode, same drain voltage as xm1
xmpf pfix pfix vdd vdd sg13_lv_pmos w=12u l=2.1u as=4.08p ad=4.08p ps=24.7u pd=24.7u  ; 1/4 of the up fixed device

.ends cp_bias
