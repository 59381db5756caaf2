divider bench: input cycles per fb period, N = 24 to 32 from a CML source and N = 24, 31 from the ring at band 7
.include $ROOT/circuits/divider_chain.sp
.param fin=3.1e9 pbits=7 sbits=3 ring=0

* SUPPLIES
* The chain's vdd rises after the operating point. The counter then starts from zero and
* the operating point holds no half-clocked TSPC stage, while the source, ring and
* prescaler start biased.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddc vddc 0 pwl(0 0 0.3n {vdd})

* RATIO CONTROLS
* P and S are static levels behind 1 kOhm.
vp0 p0_src 0 {vdd*(pbits%2)}
vp1 p1_src 0 {vdd*(floor(pbits/2)%2)}
vp2 p2_src 0 {vdd*(floor(pbits/4)%2)}
vp3 p3_src 0 {vdd*(floor(pbits/8)%2)}
vs0 s0_src 0 {vdd*(sbits%2)}
vs1 s1_src 0 {vdd*(floor(sbits/2)%2)}
rp0 p0_src p0 1k
rp1 p1_src p1 1k
rp2 p2_src p2 1k
rp3 p3_src p3 1k
rs0 s0_src s0 1k
rs1 s1_src s1 1k

* INPUT
* alterparam and reset parse the deck again, so each case holds only its own source.
.if (ring == 0)

* A sine behind 100 Ohm drives an npn13G2 pair whose 350 Ohm loads give the ring's
* levels: high near vddh, 0.35 V of single-ended swing, with 120 fF of node capacitance.
vcm cm 0 1.55
vsp sp cm sin(0 0.4 {fin} 0 0 0)
vsn sn cm sin(0 0.4 {fin} 0 0 180)
rsp sp bp 100
rsn sn bn 100
xqsa in_n bp tsrc 0 npn13G2 Nx=2
xqsb in_p bn tsrc 0 npn13G2 Nx=2
xrst tsrc 0 0 rppd w=2u l=5.6u
xrsp vddh in_p 0 rppd w=2u l=2.5u
xrsn vddh in_n 0 rppd w=2u l=2.5u
csp in_p 0 120f
csn in_n 0 120f

.else

* The ring at band 7 with vcp at vdd, loaded by the clock buffer and its 200 fF. A 1 V
* edge through 5 fF starts it.
vvcp vcp_src 0 {vdd}
rvcp vcp_src vcp 6k
rb0 vdd b0 1k
rb1 vdd b1 1k
rb2 vdd b2 1k
vkick kick 0 pwl(0 0 0.6n 0 0.64n 1)
ckick kick in_p 5f
xv2i vcp ictl vdd 0 v2i
xvco ictl b0 b1 b2 in_p in_n vdd vddh 0 ring_vco
xbuf in_p in_n clk_p clk_n vddh 0 cml_buffer
cclkp clk_p 0 200f
cclkn clk_n 0 200f

.endif

* DIVIDER CHAIN
xdiv in_p in_n p0 p1 p2 p3 s0 s1 fb vddc vddh 0 divider_chain

* PFD INPUT LOAD
* fb drives one input of a NAND like the PFD's; the other input is held high.
xln nd fb nm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln2 nm vdd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp nd fb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp2 nd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap

* The counter reloads as vddc rises, so the first fb period is short. The post program
* checks six periods from the first fb edge after 3 ns, which 71 ns holds. Steps above
* 8 ps let the npn13G2 model return NaN soon after the start in some cases, so the step
* is held at 8 ps.
foreach n 24 25 26 27 28 29 30 31 32
  let fin = $n * 1e8
  let pbits = floor($n / 4)
  let sbits = $n - 4 * pbits
  alterparam fin = $&fin
  alterparam pbits = $&pbits
  alterparam sbits = $&sbits
  alterparam ring = 0
  reset
  tran 5p 71n 0 8p
  wrdata divider_src_n{$n}.txt v(in_p) v(in_n) v(fb) v(xdiv.pre_p) v(xdiv.pre_n) v(xdiv.mc_p) v(xdiv.mc_n) i(vddc) i(vddh)
end

* Band 7 runs near 6 GHz at tt and 3.6 GHz at slow; 62 ns hold six periods of N = 31
* down to 3.4 GHz.
foreach n 24 31
  let pbits = floor($n / 4)
  let sbits = $n - 4 * pbits
  alterparam pbits = $&pbits
  alterparam sbits = $&sbits
  alterparam ring = 1
  reset
  tran 5p 62n 0 6p
  wrdata divider_ring_n{$n}.txt v(in_p) v(in_n) v(fb) v(xdiv.pre_p) v(xdiv.pre_n) v(xdiv.mc_p) v(xdiv.mc_n) i(vddc) i(vddh)
end
.endc

.end
