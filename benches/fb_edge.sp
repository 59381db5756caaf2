fb edge bench: the divided clock's 10-90% edges at the PFD pin against the reference's, N = 32 at 3.2 GHz
.include $ROOT/circuits/divider_chain.sp

* SUPPLIES
* The counters' vdd rises after the operating point, as in the divider bench.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddc vddc 0 pwl(0 0 0.3n {vdd})

* N = 32: P = 8, S = 0
vp3 p3_src 0 {vdd}
rp3 p3_src p3 1k
rp0 p0 0 1k
rp1 p1 0 1k
rp2 p2 0 1k
rs0 s0 0 1k
rs1 s1 0 1k

* CML SOURCE
* A sine behind 100 Ohm drives an npn13G2 pair whose 350 Ohm loads give the ring's levels.
vcm cm 0 1.55
vsp sp cm sin(0 0.4 3.2e9 0 0 0)
vsn sn cm sin(0 0.4 3.2e9 0 0 180)
rsp sp bp 100
rsn sn bn 100
xqsa in_n bp tsrc 0 npn13G2 Nx=2
xqsb in_p bn tsrc 0 npn13G2 Nx=2
xrst tsrc 0 0 rppd w=2u l=5.6u
xrsp vddh in_p 0 rppd w=2u l=2.5u
xrsn vddh in_n 0 rppd w=2u l=2.5u
csp in_p 0 120f
csn in_n 0 120f

xdiv in_p in_n p0 p1 p2 p3 s0 s1 fb vddc vddh 0 divider_chain

* REFERENCE
* as in the lock bench: a 30 ps source edge behind 200 Ohm
vref refs 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rref refs ref 200

* PFD AND THE ROUTE TO IT
cwfb fb 0 30f  ; counter to PFD, 150 um, as in pll_core
rhold hold 0 1k
xpfd ref fb hold up upb dn dnb vdd 0 pfd

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap

* Four fb periods after the first reload. npn13G2 needs steps of 8 ps or less, and the
* 2 ps ceiling keeps each 30 ps edge at ten points or more.
tran 2p 48n 0 2p
wrdata fb_edge.txt v(in_p) v(in_n) v(fb) v(ref) v(xpfd.refb) v(xpfd.fbb)
.endc

.end
