.subckt cmos2cml mc mc_p mc_n vdd vddh vss

* COMPLEMENT
xin mcb mc vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; inverter, one base and its route
xip mcb mc vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; inverter
cwi mcb vss 2f   ; 10 um route

* SWITCH PAIR
* The bases swing rail to rail at vdd levels, so the pair switches fully and its emitters
* sit near 0.4 V. The loads hang from a diode one Vbe below vddh, which puts mc_p and
* mc_n at the level of the prescaler's lower pair and lets the levels track Vbe.
xqa mc_n mc te vss npn13G2 Nx=1   ; on while mc is high, pulls mc_n down
xqb mc_p mcb te vss npn13G2 Nx=1   ; on while mc is low
xrt te vss vss rppd w=0.5u l=5.2u   ; 150 uA from (vdd - Vbe), tracks the loads
xqd vddh vddh vtop vss npn13G2 Nx=1   ; level diode, carries the whole tail current
xrk vtop vss vss rppd w=0.5u l=100u   ; 30 uA bleed keeps the diode on while both bases are low in a transition
xrlp vtop mc_p vss rppd w=0.5u l=3.8u   ; 0.3 V swing at 150 uA
xrln vtop mc_n vss rppd w=0.5u l=3.8u   ; 0.3 V swing at 150 uA
cwt te vss 2f   ; 10 um route
cwv vtop vss 2f   ; 10 um route
cwp mc_p vss 10f   ; 50 um route to the prescaler
cwn mc_n vss 10f   ; 50 um route to the prescaler

.ends cmos2cml
