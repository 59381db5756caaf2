.subckt spe_dac dac_en dac_side vint_p vint_n pbias dump vdd vss

* ENABLE DRIVE
* One step is the source gated for one whole reference period, 2.5 uA x 10 ns = 25 fC.
xie1p en_b dac_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, drives the output switch
xie1n en_b dac_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the pmos for equal edges
xie2p en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dump switch opens one gate after the output closes
xie2n en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the pmos for equal edges

* SIDE DRIVE
* dac_side high steers the charge into vint_n, low into vint_p
xisp side_b dac_side vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum drive
xisn side_b dac_side vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum drive

* SOURCE
xmsrc src pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one finger of the 8-finger integrator source, 1/8 ratio

* STEERING
xmout out en_b src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 2.5 uA, small to keep the gate kick low
xmdmp dump en src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; equal to the output switch

* CAPACITOR SELECT
xmnegp vint_n side_b out vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static during a step
xmnegn vint_n dac_side out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps out at the capacitor voltage
xmposp vint_p dac_side out vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static during a step
xmposn vint_p side_b out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps out at the capacitor voltage

* WIRE LOADS
cwen dac_en vss 6f
cwside dac_side vss 6f
cwenb en_b vss 2f
cwena en vss 2f
cwsideb side_b vss 2f
cwsrc src vss 2f
cwout out vss 4f
.ends spe_dac
