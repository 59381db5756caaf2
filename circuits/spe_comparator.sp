.subckt spe_comparator vint_p vint_n cmp_clk cmp_out pbias vdd vss

* PREAMPLIFIER
* pmos inputs because the integrator sits between 0.3 and 0.7 V at the decision;
* cmp_out goes high when vint_p > vint_n
xmtail ptail pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; copy of the integrator bias, 20 uA
xmip pre_p vint_p ptail ptail sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 16 um2, 0.6 mV offset sigma; well at source for headroom
xmin pre_n vint_n ptail ptail sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; matched to xmip
xrlp pre_p vss vss rppd w=0.5u l=115u  ; 60 kohm, gain about 17, output near 0.6 V
xrln pre_n vss vss rppd w=0.5u l=115u  ; matched to xrlp

* LATCH
xmclk tail cmp_clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; evaluates while cmp_clk is high
xmla di_a pre_p tail vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; 1 um2, its offset divided by the preamplifier gain
xmlb di_b pre_n tail vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; matched to xmla
xmna lat_a lat_b di_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regenerative pair
xmnb lat_b lat_a di_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to xmna
xmpa lat_a lat_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; restores the high side to vdd
xmpb lat_b lat_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to xmpa
xmra lat_a cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge, only needs to win within 5 ns
xmrb lat_b cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmra
xmrc di_a cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears the input pair's drains, no memory
xmrd di_b cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xmrc

* HOLD
* nand set-reset pair, both inputs idle high while the latch precharges
xsq1p q lat_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum nand, equal loads on lat_a and lat_b
xsq2p q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum nand
xsq1n q lat_b hq vss sg13_lv_nmos w=1u l=0.13u as=0.17p ad=0.34p ps=1.68u pd=2.68u  ; stack of two
xsq2n hq qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=1.68u  ; stack of two
xsb1p qb lat_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the q nand
xsb2p qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the q nand
xsb1n qb lat_a hqb vss sg13_lv_nmos w=1u l=0.13u as=0.17p ad=0.34p ps=1.68u pd=2.68u  ; stack of two
xsb2n hqb q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=1.68u  ; stack of two

* OUTPUT
xmop cmp_out qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the logic's input and its route
xmon cmp_out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the pmos for equal edges

* WIRE LOADS
cwvp vint_p vss 4f
cwvn vint_n vss 4f
cwtail ptail vss 3f
cwprep pre_p vss 4f
cwpren pre_n vss 4f
cwlt tail vss 2f
cwdia di_a vss 1f
cwdib di_b vss 1f
cwlata lat_a vss 2f
cwlatb lat_b vss 2f
cwq q vss 2f
cwqb qb vss 2f
cwclk cmp_clk vss 6f
cwout cmp_out vss 10f
.ends spe_comparator
