.subckt spe_integrator up dn chop int_en rst vint_p vint_n pbias dump vdd vss

* BIAS
xmbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u  ; 8 unit fingers, 20 uA reference
xrbias pbias vss vss rppd w=0.5u l=52u  ; 27 kohm, sets 20 uA with the diode's 0.66 V
xcbias pbias vdd cap_cmim w=10u l=10u  ; holds pbias against drain kicks of the sources

* DUMP
* The dump sits near mid-range of the integrating nodes, so a steering node barely
* moves when its current is steered between dump and capacitor.
xmdump dump dump vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; diode sink, about 0.46 V at 42.5 uA
xcdump dump vss cap_cmim w=10u l=10u  ; keeps the dump still while a source leaves it

* STATIC CONTROLS
xchp chop_b chop vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive
xchn chop_b chop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum drive
xenp en_b int_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive
xenn en_b int_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum drive

* STEERING DRIVE
* Two inverters a side: the output switch follows the pin one gate ahead of the dump
* switch, so the pair overlaps as the pulse starts and leaves a gap of about 15 ps as
* it ends. Both are the same for UP and DN and only add common mode.
xu1p u_out_g up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5 fF on the pin, 40 ps edges into the switch and next gate
xu1n u_out_g up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the pmos for equal edges
xu2p u_dump_g u_out_g vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as the first, its mismatch is not chopped
xu2n u_dump_g u_out_g vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the pmos for equal edges
xd1p d_out_g dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5 fF on the pin, 40 ps edges into the switch and next gate
xd1n d_out_g dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the pmos for equal edges
xd2p d_dump_g d_out_g vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as the first, its mismatch is not chopped
xd2n d_dump_g d_out_g vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the pmos for equal edges

* SOURCES
xmsrca src_a pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u  ; copy of the bias diode, 20 uA
xmsrcb src_b pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u  ; copy of the bias diode, 20 uA

* SOURCE SWAP
* chop swaps the two sources between the UP and DN steering pairs, so vint_p always
* collects the UP charge and vint_n the DN charge while the source mismatch cancels
xwau u_com chop src_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static during each half, 20 mV at 20 uA
xwad d_com chop_b src_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, 20 mV at 20 uA
xwbd d_com chop src_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, 20 mV at 20 uA
xwbu u_com chop_b src_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, 20 mV at 20 uA

* STEERING
xuout u_out u_out_g u_com vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds u_com near 0.75 V at 20 uA in either state
xudmp dump u_dump_g u_com vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; equal to the output switch
xdout d_out d_out_g d_com vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; equal to the UP pair
xddmp dump d_dump_g d_com vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; equal to the UP pair

* CAPACITOR SELECT
* full pass gates, so u_out and d_out sit at the capacitor voltage between pulses;
* outside the integration they send the pulses to the dump
xku1p vint_p en_b u_out vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, 20 mV drop at 20 uA
xku1n vint_p int_en u_out vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; carries the current while vint is low
xku2p dump int_en u_out vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; idle path, minimum
xku2n dump en_b u_out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; idle path, minimum
xkd1p vint_n en_b d_out vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, 20 mV drop at 20 uA
xkd1n vint_n int_en d_out vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; carries the current while vint is low
xkd2p dump int_en d_out vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; idle path, minimum
xkd2n dump en_b d_out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; idle path, minimum

* INTEGRATING CAPACITORS AND RESET
xcintp vint_p vss cap_cmim w=36.5u l=36.5u  ; 2 pF, 0.38 V of common mode over 256 pulses
xcintn vint_n vss cap_cmim w=36.5u l=36.5u  ; matched to vint_p
xmrstp vint_p rst vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long channel for low leakage, 6 ns time constant
xmrstn vint_n rst vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to vint_p

* WIRE LOADS
cwvintp vint_p vss 20f
cwvintn vint_n vss 20f
cwpbias pbias vss 20f
cwdump dump vss 10f
cwchop chop vss 10f
cwchopb chop_b vss 6f
cwinten int_en vss 10f
cwenb en_b vss 6f
cwup up vss 4f
cwdn dn vss 4f
cwuoutg u_out_g vss 2f
cwdoutg d_out_g vss 2f
cwudumpg u_dump_g vss 2f
cwddumpg d_dump_g vss 2f
cwsrca src_a vss 3f
cwsrcb src_b vss 3f
cwucom u_com vss 3f
cwdcom d_com vss 3f
cwuout u_out vss 4f
cwdout d_out vss 4f
cwrst rst vss 6f
.ends spe_integrator
