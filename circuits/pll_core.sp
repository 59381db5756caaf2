.subckt pll_core ref b0 b1 b2 p0 p1 p2 p3 s0 s1 preset chop int_en rst dac_en dac_side cmp_clk
+ clk_p clk_n fb cmp_out vdd vddh vdd_div vss

* PHASE DETECTOR AND PUMP
xpfd ref fb preset up upb dn dnb vdd vss pfd
xcp up upb dn dnb vcp vdd vss charge_pump
xlf vcp vss loop_filter
xpre preset vcp vdd vss vcp_preset

* OSCILLATOR
xv2i vcp ictl vdd vss v2i
xvco ictl b0 b1 b2 ring_p ring_n vdd vddh vss ring_vco
xbuf ring_p ring_n clk_p clk_n vddh vss cml_buffer

* FEEDBACK DIVIDER
* The counters have their own 1.2 V pin. They start counting only once it rises, so the
* divided clock starts from a known state after the ring is running.
xdiv ring_p ring_n p0 p1 p2 p3 s0 s1 fb vdd_div vddh vss divider_chain

* PHASE MONITOR
xmon up dn chop int_en rst dac_en dac_side cmp_clk cmp_out vdd vss spe_monitor

* ROUTES BETWEEN BLOCKS
cwvcp vcp vss 20f  ; pump to filter and V-to-I, 100 um
cwictl ictl vss 20f  ; V-to-I to the tail mirror, 100 um
cwfb fb vss 30f  ; counter to PFD, 150 um
cwmon_up up vss 10f  ; PFD to monitor, 50 um
cwmon_dn dn vss 10f
.ends pll_core
