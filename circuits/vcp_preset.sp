* VCP PRESET
* Holds vcp near vdd/2 while preset is asserted; the divider draws current only then.
.subckt vcp_preset preset vcp vdd vss
xinv_p presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_n presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* divider
xsw_top top presetb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 100 ohm, small against 10k
xr_top top mid vss rppd w=0.5u l=19u  ; 10 kOhm, 5 kOhm Thevenin settles 84 pF in 0.42 us
xr_bot mid bot vss rppd w=0.5u l=19u
xsw_bot bot preset vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches the top switch drop

* switch onto vcp
xtg_n mid preset vcp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 kOhm on, off leakage under 1 nA
xtg_p mid presetb vcp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* routes
cwm mid vss 4f
cwv vcp vss 10f
.ends vcp_preset
