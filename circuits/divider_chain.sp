.subckt divider_chain ring_p ring_n p0 p1 p2 p3 s0 s1 fb vdd vddh vss

xpre ring_p ring_n mc_p mc_n pre_p pre_n vddh vss prescaler45
xc2c pre_p pre_n pre_clk vdd vddh vss cml2cmos
xcnt pre_clk p0 p1 p2 p3 s0 s1 mc fb vdd vss pscounter
xc2m mc mc_p mc_n vdd vddh vss cmos2cml

.ends divider_chain
