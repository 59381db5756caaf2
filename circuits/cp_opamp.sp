.subckt cp_opamp inp inn out vdd vss

* BIAS
xrb1 vdd rb vss rppd w=0.5u l=170u  ; two halves of about 175k, 5 uA from vdd less one vgs
xrb2 rb vbn vss rppd w=0.5u l=170u  ; second half
xmb0 vbn vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; nmos unit, 5 uA
xmb1 vbp vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; feeds the pmos unit
xmb2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; pmos unit, 5 uA
xmb3 vbpc vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half unit, feeds the cascode diode
xmb4 vbpc vbpc vdd vdd sg13_lv_pmos w=0.7u l=1u as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; weak diode, leaves about 0.25 V on the mirror

* INPUT PAIRS
xmtp tp vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; p tail, half unit: low current for gain
xmp1 fn1 inp tp vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; weak inversion, works from 0 V up to the crossover
xmp2 fn2 inn tp vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; matched to xmp1
xmtn tn vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; n tail, half unit
xmn1 fp1 inp tn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8u  ; weak inversion, works from the crossover up to vdd
xmn2 fp2 inn tn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8u  ; matched to xmn1

* FOLDED CASCODE
* The offset of the dump buffer lands on the filter as charge share of the switch nodes at
* every locked edge. The pairs stay small, as vcp carries one gate of each, so the mirror and
* the sinks, whose errors count at twice the pair's current, take the area for matching.
* The mirror sits on the pmos side: its diode has room for two saturated devices,
* which a low-threshold nmos diode does not.
xmp3 fp1 o1 vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=49.4u pd=32u  ; mirror, long for output resistance; 128 um2, its error counts at twice the pair's current
xmp4 fp2 o1 vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=49.4u pd=32u  ; matched to xmp3
xmp5 o1 vbpc fp1 vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; cascode, low vdsat
xmp6 out vbpc fp2 vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; matched to xmp5
xmn5 o1 g5 fn1 vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; regulated cascode
xmn6 out g6 fn2 vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16u  ; matched to xmn5
xmn3 fn1 vbn vss vss sg13_lv_nmos w=20u l=16u ng=4 as=5.3p ad=3.8p ps=31.4u pd=20u  ; sink about 1 uA above the p pair's full tail at every corner; 320 um2, as for the mirror
xmn4 fn2 vbn vss vss sg13_lv_nmos w=20u l=16u ng=4 as=5.3p ad=3.8p ps=31.4u pd=20u  ; matched to xmn3

* CASCODE BOOST
* The lv nmos has an early voltage near 3 V even when long, so a plain nmos cascode
* would cap the gain near 50 dB; a one-device amplifier drives each cascode gate.
xma1 g5 fn1 vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; sets the sink drain at one weak-inversion vgs
xma2 g6 fn2 vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matched to xma1
xml1 g5 vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; quarter unit load
xml2 g6 vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched to xml1

.ends cp_opamp
