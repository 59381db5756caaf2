.subckt cml_buffer ring_p ring_n clk_p clk_n vddh vss

* BIAS
xrb vddh nb vss rppd w=0.5u l=30u   ; about 100 uA, (vddh - Vgs) / R
xnb nb nb vss vss sg13_hv_nmos w=5u l=0.5u as=1.5p ad=1.5p ps=5.6u pd=5.6u   ; bias diode, one unit
xcb nb vss cap_cmim w=20u l=20u   ; 0.6 pF, keeps tail switching off the bias line
cwb nb vss 10f   ; bias route

* OUTPUT PAIR
* The pair takes the ring directly. Followers in front would put the emitters near
* 0.6 V and the off collector 1.9 V above them, past the 1.5 V limit of npn13G2.
xqa clk_n ring_p ce vss npn13G2 Nx=2   ; 2.3 mA, half the knee current
xqb clk_p ring_n ce vss npn13G2 Nx=2   ; 2.3 mA, half the knee current
xrlp vddh clk_p vss rppd w=5u l=3u   ; 170 ohm, 0.39 V swing keeps Vbc near 0.3 V, 40 ps with 200 fF
xrln vddh clk_n vss rppd w=5u l=3u   ; 170 ohm
xt ce nb vss vss sg13_hv_nmos w=115u l=0.5u ng=23 as=34.5p ad=34.5p ps=128.8u pd=128.8u   ; 23 units, 2.3 mA tail
cwe ce vss 5f   ; emitter route
cwp clk_p vss 20f   ; 100 um to the clock load
cwn clk_n vss 20f   ; 100 um to the clock load

.ends cml_buffer
