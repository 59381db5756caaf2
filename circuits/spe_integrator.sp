.subckt spe_integrator up dn chop int_en rst vint_p vint_n pbias dump vdd vss

* BIAS
xmbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u  ; 8 unit fingers, 20 uA reference
xrbias pbias vss vss rppd w=0.5u l=52u  ; 27 kohm, sets 20 uA with the diode's 0.66 V
xcbias pbias vdd cap_cmim w=10u l=10u  ; holds pbias against drain kicks of the sources

* DUMP
xmdump dump dump vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; diode sink, about 0.46 V at 42.5 uA
xcdump dump vss cap_cmim w=10u l=10u  ; keeps the dump still while a source leaves it

* HALF SELECTS
* first is high in the first 128 cycles, second in the last 128, both low outside
* the integration, so int_en needs no gate of its own in the steering path
xchp chop_b chop vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive
xchn chop_b chop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the pmos
xfpa first_b int_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand
xfpb first_b chop_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand
xfna first_b int_en fm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.09p ps=1.68u pd=0.9u  ; static nand
xfnb fm chop_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.17p ps=0.9u pd=1.68u  ; static nand
xfip first first_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives four mux gates
xfin first first_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the pmos
xspa second_b int_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand
xspb second_b chop vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static nand
xsna second_b int_en sm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.09p ps=1.68u pd=0.9u  ; static nand
xsnb sm chop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.17p ps=0.9u pd=1.68u  ; static nand
xsip second second_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives four mux gates
xsin second second_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the pmos

* PIN MUX
* Path a takes UP in the first half and DN in the second, path b the reverse. These four
* gates are the only steering devices that the chop does not cancel, so they see the pins
* directly and load them lightly, and each drives one small input to keep its own edges short.
xa1pa pick_a1 up vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; 2.4 um of gate on each pin
xa1pb pick_a1 first vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; static
xa1na pick_a1 up a1m vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.2p ps=3.08u pd=1.4u  ; equal to the pull-up for short edges both ways
xa1nb a1m first vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.2p ad=0.82p ps=1.4u pd=5.48u  ; static, wide so the stack acts as one device
xa2pa pick_a2 dn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; as xa1pa
xa2pb pick_a2 second vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; as xa1pb
xa2na pick_a2 dn a2m vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.2p ps=3.08u pd=1.4u  ; as xa1na
xa2nb a2m second vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.2p ad=0.82p ps=1.4u pd=5.48u  ; as xa1nb
xb1pa pick_b1 dn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; as xa1pa
xb1pb pick_b1 first vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; as xa1pb
xb1na pick_b1 dn b1m vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.2p ps=3.08u pd=1.4u  ; as xa1na
xb1nb b1m first vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.2p ad=0.82p ps=1.4u pd=5.48u  ; as xa1nb
xb2pa pick_b2 up vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; as xa1pa
xb2pb pick_b2 second vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; as xa1pb
xb2na pick_b2 up b2m vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.2p ps=3.08u pd=1.4u  ; as xa1na
xb2nb b2m second vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.2p ad=0.82p ps=1.4u pd=5.48u  ; as xa1nb

* PULSE STRETCH
* The merge nand has a strong pull-up and a weak pull-down, so every pulse ends a fixed
* 50 to 80 ps late. The steering node then settles before the pulse's end, where the
* width difference sits, and the charge grows by the source current per ps of width.
xa3pa pulse_a pick_a1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast start
xa3pb pulse_a pick_a2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xa3pa
xa3na pulse_a pick_a1 a3m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.09p ps=1.68u pd=0.9u  ; weak stack, slow end
xa3nb a3m pick_a2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.17p ps=0.9u pd=1.68u  ; as xa3na
xb3pa pulse_b pick_b1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xa3pa
xb3pb pulse_b pick_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xa3pa
xb3na pulse_b pick_b1 b3m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.09p ps=1.68u pd=0.9u  ; as xa3na
xb3nb b3m pick_b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.17p ps=0.9u pd=1.68u  ; as xa3na

* STEERING DRIVE
* The dump gate follows the output gate one inverter later, so the output switch closes
* before the dump switch opens.
xa4p out_g_a pulse_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; squares the stretched end
xa4n out_g_a pulse_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the pmos
xa5p dump_g_a out_g_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one switch gate only
xa5n dump_g_a out_g_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the pmos
xb4p out_g_b pulse_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xa4p
xb4n out_g_b pulse_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xa4n
xb5p dump_g_b out_g_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xa5p
xb5n dump_g_b out_g_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xa5n

* SOURCES AND STEERING
xmsrca com_a pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u  ; copy of the bias diode, 20 uA
xouta out_a out_g_a com_a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds com_a near 0.75 V at 20 uA
xdmpa dump dump_g_a com_a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; equal to the output switch
xmsrcb com_b pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u  ; as xmsrca
xoutb out_b out_g_b com_b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xouta
xdmpb dump dump_g_b com_b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xdmpa

* CAPACITOR SELECT
* Swapped with the pins, so vint_p always collects the UP charge. The pass gates are
* static in each half and keep the idle output node at its capacitor's voltage.
xka1p vint_p chop out_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 mV drop at 20 uA
xka1n vint_p chop_b out_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; carries the current while vint is low
xka2p vint_n chop_b out_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xka1p
xka2n vint_n chop out_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xka1n
xkb1p vint_n chop out_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xka1p
xkb1n vint_n chop_b out_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xka1n
xkb2p vint_p chop_b out_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xka1p
xkb2n vint_p chop out_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xka1n

* INTEGRATING CAPACITORS AND RESET
xcintp vint_p vss cap_cmim w=44.7u l=44.7u  ; 3 pF, room for the stretched common mode at fast
xcintn vint_n vss cap_cmim w=44.7u l=44.7u  ; matched to vint_p
xmrstp vint_p rst vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.46p ad=0.38p ps=4.9u pd=2.76u  ; long channel for low leakage, 5 ns time constant
xmrstn vint_n rst vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.46p ad=0.38p ps=4.9u pd=2.76u  ; matched to vint_p

* WIRE LOADS
cwvintp vint_p vss 24f
cwvintn vint_n vss 24f
cwpbias pbias vss 20f
cwdump dump vss 10f
cwchop chop vss 10f
cwchopb chop_b vss 8f
cwinten int_en vss 6f
cwfirst first vss 6f
cwsecond second vss 6f
cwup up vss 4f
cwdn dn vss 4f
cwpicka1 pick_a1 vss 1f
cwpicka2 pick_a2 vss 1f
cwpickb1 pick_b1 vss 1f
cwpickb2 pick_b2 vss 1f
cwpulsea pulse_a vss 1f
cwpulseb pulse_b vss 1f
cwoutga out_g_a vss 2f
cwoutgb out_g_b vss 2f
cwdumpga dump_g_a vss 2f
cwdumpgb dump_g_b vss 2f
cwcoma com_a vss 2f
cwcomb com_b vss 2f
cwouta out_a vss 4f
cwoutb out_b vss 4f
cwrst rst vss 6f
.ends spe_integrator
