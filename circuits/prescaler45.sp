.subckt prescaler45 in_p in_n mc_p mc_n pre_p pre_n vddh vss

* BIAS
xrref vddh nb vss rppd w=0.5u l=32u   ; about 100 uA, (vddh - Vbe) / R tracks the load resistors
xqref nb nb vss vss npn13G2 Nx=1   ; mirror reference, one unit
xcb nb vss cap_cmim w=12u l=12u   ; 0.2 pF, keeps tail switching off the bias line
cwb nb vss 16f   ; bias line to twelve sources

* CLOCK FOLLOWERS
* The ring drives only these two bases, so the six clock pairs sit one Vbe down and
* never load the ring.
xfp vddh in_p ck_p vss npn13G2 Nx=1   ; follower, base is the only load on the ring
xfn vddh in_n ck_n vss npn13G2 Nx=1   ; follower
xsfp ck_p nb vss vss npn13G2 Nx=4   ; 0.4 mA, slews six clock bases at 6.5 GHz
xsfn ck_n nb vss vss npn13G2 Nx=4   ; 0.4 mA
cwckp ck_p vss 12f   ; 60 um clock route
cwckn ck_n vss 12f   ; 60 um clock route

* FF1 MASTER, D = NOR(Q2, Q3)
xm1ca m1d ck_n m1t vss npn13G2 Nx=1   ; clock pair, transparent while the input is low
xm1cb m1h ck_p m1t vss npn13G2 Nx=1   ; clock pair
xm1da m1n d1_p m1d vss npn13G2 Nx=1   ; data pair
xm1db m1p d1_n m1d vss npn13G2 Nx=1   ; data pair
xm1ha m1n m1p m1h vss npn13G2 Nx=1   ; hold pair
xm1hb m1p m1n m1h vss npn13G2 Nx=1   ; hold pair
xm1rp vddh m1p vss rppd w=1u l=3.4u   ; 0.28 V swing at 0.3 mA
xm1rn vddh m1n vss rppd w=1u l=3.4u   ; 0.28 V swing at 0.3 mA
xm1t m1t nb vss vss npn13G2 Nx=3   ; 0.3 mA tail
cm1p m1p vss 2f   ; 10 um route
cm1n m1n vss 2f   ; 10 um route

* FF1 SLAVE
xs1ca s1d ck_p s1t vss npn13G2 Nx=1   ; clock pair, transparent while the input is high
xs1cb s1h ck_n s1t vss npn13G2 Nx=1   ; clock pair
xs1da q1_n m1p s1d vss npn13G2 Nx=1   ; data pair
xs1db q1_p m1n s1d vss npn13G2 Nx=1   ; data pair
xs1ha q1_n q1_p s1h vss npn13G2 Nx=1   ; hold pair
xs1hb q1_p q1_n s1h vss npn13G2 Nx=1   ; hold pair
xs1rp vddh q1_p vss rppd w=1u l=3.4u   ; as the master
xs1rn vddh q1_n vss rppd w=1u l=3.4u   ; as the master
xs1t s1t nb vss vss npn13G2 Nx=3   ; 0.3 mA tail
cs1p q1_p vss 3f   ; 15 um route to FF2
cs1n q1_n vss 3f   ; 15 um route to FF2

* FF2 MASTER, D = Q1
xm2ca m2d ck_n m2t vss npn13G2 Nx=1   ; clock pair
xm2cb m2h ck_p m2t vss npn13G2 Nx=1   ; clock pair
xm2da m2n q1_p m2d vss npn13G2 Nx=1   ; data pair
xm2db m2p q1_n m2d vss npn13G2 Nx=1   ; data pair
xm2ha m2n m2p m2h vss npn13G2 Nx=1   ; hold pair
xm2hb m2p m2n m2h vss npn13G2 Nx=1   ; hold pair
xm2rp vddh m2p vss rppd w=1u l=3.4u   ; as FF1
xm2rn vddh m2n vss rppd w=1u l=3.4u   ; as FF1
xm2t m2t nb vss vss npn13G2 Nx=3   ; 0.3 mA tail
cm2p m2p vss 2f   ; 10 um route
cm2n m2n vss 2f   ; 10 um route

* FF2 SLAVE, OUTPUT
* pre_p is Q2 inverted: pre rises as Q2 falls, which leaves three input periods before
* FF3 next samples mc.
xs2ca s2d ck_p s2t vss npn13G2 Nx=1   ; clock pair
xs2cb s2h ck_n s2t vss npn13G2 Nx=1   ; clock pair
xs2da pre_p m2p s2d vss npn13G2 Nx=1   ; data pair
xs2db pre_n m2n s2d vss npn13G2 Nx=1   ; data pair
xs2ha pre_p pre_n s2h vss npn13G2 Nx=1   ; hold pair
xs2hb pre_n pre_p s2h vss npn13G2 Nx=1   ; hold pair
xs2rp vddh pre_n vss rppd w=1u l=3.4u   ; as FF1
xs2rn vddh pre_p vss rppd w=1u l=3.4u   ; as FF1
xs2t s2t nb vss vss npn13G2 Nx=3   ; 0.3 mA tail
cs2p pre_n vss 6f   ; 30 um route to both gates and the output
cs2n pre_p vss 6f   ; 30 um route to both gates and the output

* FF3 MASTER, D = Q2 AND MC
xm3ca m3d ck_n m3t vss npn13G2 Nx=1   ; clock pair
xm3cb m3h ck_p m3t vss npn13G2 Nx=1   ; clock pair
xm3da m3n d3_p m3d vss npn13G2 Nx=1   ; data pair
xm3db m3p d3_n m3d vss npn13G2 Nx=1   ; data pair
xm3ha m3n m3p m3h vss npn13G2 Nx=1   ; hold pair
xm3hb m3p m3n m3h vss npn13G2 Nx=1   ; hold pair
xm3rp vddh m3p vss rppd w=1u l=3.4u   ; as FF1
xm3rn vddh m3n vss rppd w=1u l=3.4u   ; as FF1
xm3t m3t nb vss vss npn13G2 Nx=3   ; 0.3 mA tail
cm3p m3p vss 2f   ; 10 um route
cm3n m3n vss 2f   ; 10 um route

* FF3 SLAVE
xs3ca s3d ck_p s3t vss npn13G2 Nx=1   ; clock pair
xs3cb s3h ck_n s3t vss npn13G2 Nx=1   ; clock pair
xs3da q3_n m3p s3d vss npn13G2 Nx=1   ; data pair
xs3db q3_p m3n s3d vss npn13G2 Nx=1   ; data pair
xs3ha q3_n q3_p s3h vss npn13G2 Nx=1   ; hold pair
xs3hb q3_p q3_n s3h vss npn13G2 Nx=1   ; hold pair
xs3rp vddh q3_p vss rppd w=1u l=3.4u   ; as FF1
xs3rn vddh q3_n vss rppd w=1u l=3.4u   ; as FF1
xs3t s3t nb vss vss npn13G2 Nx=3   ; 0.3 mA tail
cs3p q3_p vss 2f   ; 10 um route
cs3n q3_n vss 2f   ; 10 um route

* Q3 FOLLOWERS, to the lower input of the NOR
xf3p vddh q3_p q3l_p vss npn13G2 Nx=1   ; follower
xf3n vddh q3_n q3l_n vss npn13G2 Nx=1   ; follower
xsf3p q3l_p nb vss vss npn13G2 Nx=2   ; 0.2 mA, Q3 must fall within one input period
xsf3n q3l_n nb vss vss npn13G2 Nx=2   ; 0.2 mA
cf3p q3l_p vss 2f   ; 10 um route
cf3n q3l_n vss 2f   ; 10 um route

* NOR(Q2, Q3), two levels
* d1_p is pulled down when Q3 or Q2 is high, so it carries the NOR as D1.
xg1a d1_p q3l_p g1e vss npn13G2 Nx=1   ; lower pair, Q3
xg1b g1u q3l_n g1e vss npn13G2 Nx=1   ; lower pair
xg1c d1_p pre_n g1u vss npn13G2 Nx=1   ; upper pair, Q2
xg1d d1_n pre_p g1u vss npn13G2 Nx=1   ; upper pair
xg1rp vddh d1_n vss rppd w=1u l=3.4u   ; as FF1
xg1rn vddh d1_p vss rppd w=1u l=3.4u   ; as FF1
xg1t g1e nb vss vss npn13G2 Nx=3   ; 0.3 mA tail
cg1p d1_n vss 2f   ; 10 um route
cg1n d1_p vss 2f   ; 10 um route

* AND(Q2, MC), two levels
* mc_p and mc_n arrive one Vbe below vddh from cmos2cml, so they drive the lower pair
* directly.
xg3a g3u mc_p g3e vss npn13G2 Nx=1   ; lower pair, MC
xg3b d3_p mc_n g3e vss npn13G2 Nx=1   ; lower pair
xg3c d3_n pre_n g3u vss npn13G2 Nx=1   ; upper pair, Q2
xg3d d3_p pre_p g3u vss npn13G2 Nx=1   ; upper pair
xg3rp vddh d3_p vss rppd w=1u l=3.4u   ; as FF1
xg3rn vddh d3_n vss rppd w=1u l=3.4u   ; as FF1
xg3t g3e nb vss vss npn13G2 Nx=3   ; 0.3 mA tail
cg3p d3_p vss 2f   ; 10 um route
cg3n d3_n vss 2f   ; 10 um route
cmcp mc_p vss 4f   ; 20 um inside the block
cmcn mc_n vss 4f   ; 20 um inside the block

.ends prescaler45
