vco bench: band curves through the v2i, ring with cml_buffer and prescaler45 loads
.param vcp_mv=600 band=4

* SUPPLIES
* The prescaler has its own vddh source so that power_mw holds the oscillator path only.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddp vddp 0 {vddh}

* CONTROLS
vvcp vcp_src 0 {vcp_mv/1000}
rvcp vcp_src vcp 6k
vb0 b0_src 0 {vdd*(band%2)}
vb1 b1_src 0 {vdd*(floor(band/2)%2)}
vb2 b2_src 0 {vdd*(floor(band/4)%2)}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k

* Start-up kick: a 1 V edge through 5 fF moves ring_p by about 20 mV.
vkick kick 0 pwl(0 0 20p 0 60p 1)
ckick kick ring_p 5f

* OSCILLATOR PATH
xv2i vcp ictl vdd 0 v2i
xvco ictl b0 b1 b2 ring_p ring_n vdd vddh 0 ring_vco
xbuf ring_p ring_n clk_p clk_n vddh 0 cml_buffer
cclkp clk_p 0 200f
cclkn clk_n 0 200f

* PRESCALER LOAD
* The modulus is held at a static level; the outputs carry an estimate of the input
* capacitance of cml2cmos, which follows in the product.
vmcp mcp_src 0 {vddh-0.3}
vmcn mcn_src 0 {vddh}
rmcp mcp_src mc_p 1k
rmcn mcn_src mc_n 1k
xpre ring_p ring_n mc_p mc_n pre_p pre_n vddp 0 prescaler45
cprep pre_p 0 10f
cpren pre_n 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap

* The kick starts the ring within 0.5 ns; 2 ns of settling leaves 4.5 ns, at least
* 7 cycles of band 0. The step gives 50 steps a cycle at the band's top frequency
* 20% above the typical one.
foreach b 0 1 2 3 4 5 6 7
  foreach mv 300 400 500 600 700 800 900
    alterparam band = $b
    alterparam vcp_mv = $mv
    reset
    let step = 7.5e-12 / exp(0.65 * ln(1 + 0.375 * $b))
    tran $&step 6.5n 0 $&step
    wrdata vco_b{$b}_v{$mv}.txt v(ring_p) v(ring_n) v(clk_p) v(clk_n) v(vdd) v(vddh) i(vdd) i(vddh)
  end
end
.endc

.end
