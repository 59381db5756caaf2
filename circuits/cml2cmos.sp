.subckt cml2cmos pre_p pre_n pre_clk vdd vddh vss

* BIAS
xrref vdd nr vss rppd w=0.5u l=26u   ; about 50 uA, I times R of the shifters holds over corners
xmref nr nr vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; mirror reference
cwr nr vss 4f   ; 20 um route

* LEVEL SHIFT
* A follower and a resistor drop the CML pair by about 1.5 V. vddh and Vbe fall
* together at the slow corner and rise together at the fast one, so the shifted common
* mode stays near 0.8 V, where the lv pair keeps its tail in saturation.
xfp vddh pre_p fe_p vss npn13G2 Nx=1   ; follower, small base load on Q2
xfn vddh pre_n fe_n vss npn13G2 Nx=1   ; follower
xrsp fe_p sh_p vss rppd w=0.5u l=6.3u   ; 0.7 V at 200 uA
xrsn fe_n sh_n vss rppd w=0.5u l=6.3u   ; 0.7 V at 200 uA
xcsp fe_p sh_p cap_cmim w=4.5u l=4.5u   ; 30 fF, passes the edge around the shift resistor
xcsn fe_n sh_n cap_cmim w=4.5u l=4.5u   ; 30 fF
xmsp sh_p nr vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=13.4u pd=4.68u   ; 200 uA sink, four times the reference, slews the falling side
xmsn sh_n nr vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=13.4u pd=4.68u   ; 200 uA sink
cwsp sh_p vss 2f   ; 10 um route
cwsn sh_n vss 2f   ; 10 um route

* COMPARATOR
xmt ct nr vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.71p ad=4.08p ps=32.4u pd=26.3u   ; 600 uA tail, sets the slew of ao and so most of the delay
xm1 dm sh_n ct vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=13.4u pd=4.68u   ; switches fully on a 0.2 V input
xm2 ao sh_p ct vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=13.4u pd=4.68u   ; switches fully on a 0.2 V input
xm3 dm dm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=13.4u pd=4.68u   ; mirror diode, fast pole
xm4 ao dm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=13.4u pd=4.68u   ; mirror output, pulls ao up as hard as xm2 pulls down
cwd dm vss 2f   ; 10 um route
cwa ao vss 2f   ; 10 um route

* OUTPUT
xi1n pre_clk ao vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; one inverter only, drives the mc flop clock and one buffer
xi1p pre_clk ao vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; one inverter only

.ends cml2cmos
