* GATES
* Outer diffusions are 0.34 um long and the shared nodes of a stack 0.17 um.
.subckt pfd_inv a y vdd vss wn=1u wp=2u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends pfd_inv

* rstn = not(a b + hold)
.subckt pfd_reset a b hold rstn vdd vss
xmpa rstn a p1 vdd sg13_lv_pmos w=1u l=0.13u as=0.17p ad=0.34p ps=1.34u pd=2.68u  ; release, not timed; lifts all of rstn's gate load within 0.75 ns of the pulse's end
xmpb rstn b p1 vdd sg13_lv_pmos w=1u l=0.13u as=0.17p ad=0.34p ps=1.34u pd=2.68u
xmph p1 hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.34p ps=4.68u pd=2.34u
xmna rstn a n1 vss sg13_lv_nmos w=5u l=0.13u as=0.85p ad=1.7p ps=5.34u pd=10.68u  ; its gate is most of the capacitance of the reset RC
xmnb n1 b vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=0.85p ps=10.68u pd=5.34u
xmnh rstn hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static
cwp1 p1 vss 1f
.ends pfd_reset

* NAND FLIP-FLOP
* qb falls on the falling edge of inb and rises once rstn has fallen. edge holds the event
* until qb has fallen, and arm stays low after a reset until inb returns high, so an input
* still low at the end of a reset is not taken for a second edge.
* rstn cuts the pull-downs of qb and armb and turns on their pull-ups in the same edge.
.subckt pfd_flop inb rstn edge arm qb vdd vss
* edge = nand(inb, qb)
xepi edge inb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives the wide qb stack
xepq edge qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; only holds edge while qb is low
xeni edge inb e1 vss sg13_lv_nmos w=2u l=0.13u as=0.34p ad=0.68p ps=2.34u pd=4.68u
xenq e1 qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=1.34u  ; edge falls only when the flip-flop rearms
* arm = nand(edge, armb)
xape arm edge vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xapa arm armb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xane arm edge a1 vss sg13_lv_nmos w=1u l=0.13u as=0.17p ad=0.34p ps=1.34u pd=2.68u
xana a1 armb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=1.34u
* armb = nand(rstn, arm)
xbpr armb rstn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpa armb arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbnr armb rstn b1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.085p ad=0.17p ps=0.84u pd=1.68u
xbna b1 arm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.085p ps=1.68u pd=0.84u
* qb = nand(edge, arm, rstn)
xqpr qb rstn vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; its rise ends the pulse; wide for the heavy qb
xqpa qb arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqpe qb edge vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqne qb edge q1 vss sg13_lv_nmos w=8u l=0.13u as=1.36p ad=2.72p ps=8.34u pd=16.68u  ; set edge, later input on top; wide so qb settles low before rstn cuts it
xqna q1 arm q2 vss sg13_lv_nmos w=8u l=0.13u as=1.36p ad=1.36p ps=8.34u pd=8.34u
xqnr q2 rstn vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=1.02p ps=12.68u pd=6.34u
cwedge edge vss 2f
cwarm arm vss 2f
cwarmb armb vss 1f
cwqb qb vss 2f
.ends pfd_flop

* OUTPUTS
* The complement path has an always-on pass gate where the true path has an inverter, so
* out and outb switch together.
.subckt pfd_outputs qb out outb vdd vss
* xbuf's nmos is wider than its pmos. Its low threshold makes set rise late and fall early
* on qb's slow edges, which shortens the pulse at the pins more at slow than at fast and so
* narrows its spread over the corners.
xbuf qb set vdd vss pfd_inv wn=8u wp=6u  ; set carries the pass gate and the outb driver, so a locked pulse must reach the rails here
xinv set sb vdd vss pfd_inv wn=2u wp=4u
xtn set vdd t vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pass gate in place of one inverter delay
xtp set vss t vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout sb out vdd vss pfd_inv wn=4u wp=8u  ; pump switches, dummies and monitor steering
xoutb t outb vdd vss pfd_inv wn=4u wp=8u
cwset set vss 1f
cwt t vss 1f
cwsb sb vss 1f
.ends pfd_outputs

* PHASE-FREQUENCY DETECTOR
.subckt pfd ref fb hold up upb dn dnb vdd vss

* inputs, one inverter each
xinref ref refb vdd vss pfd_inv wn=1.5u wp=3u
xinfb fb fbb vdd vss pfd_inv wn=1.5u wp=3u

xup refb rstn edgeup armup qbup vdd vss pfd_flop
xdn fbb rstn edgedn armdn qbdn vdd vss pfd_flop

* RESET
* Reset starts only once both qb have crossed, so a late input still gives a full pulse.
* Each setup node reaches the reset gate through an rppd, which with that gate's input
* capacitance delays the reset by about 50 ps at tt. The capacitance is gate oxide rather
* than cap_cmim: it grows at fast (thinner oxide, lower threshold), where the rppd is at its
* lowest, so the RC's part spreads 1.31 times from fast to slow against the gates' 1.76. A
* cap_cmim there spread the pulse 1.67 times from ff, 1.26 V, 125 C to ss, 1.14 V, -40 C,
* against 1.54 with the gate's own capacitance. The rest of the pulse is gate delay. hold
* forces reset, so the pump stays off while the preset drives vcp.
xsup qbup setup vdd vss pfd_inv wn=0.5u wp=3u  ; high threshold meets qb early in its fall, which saves more at slow than at fast
xsdn qbdn setdn vdd vss pfd_inv wn=0.5u wp=3u
xrup setup delayup vss rppd w=0.5u l=6u  ; about 3.2 kOhm, centres the pulse between the slow and fast corners
xrdn setdn delaydn vss rppd w=0.5u l=6u
xrst delayup delaydn hold rstn vdd vss pfd_reset

xoup qbup up upb vdd vss pfd_outputs
xodn qbdn dn dnb vdd vss pfd_outputs

* ROUTES
cwrefb refb vss 2f
cwfbb fbb vss 2f
cwsetup setup vss 1f
cwsetdn setdn vss 1f
cwdelayup delayup vss 1f
cwdelaydn delaydn vss 1f
cwrstn rstn vss 4f
cwup up vss 10f
cwupb upb vss 10f
cwdn dn vss 10f
cwdnb dnb vss 10f
.ends pfd
