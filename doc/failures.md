# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulation at the corner named.

## PFD

- **Reset pulse of 750 ps (tt).** The first PFD used two six-NAND edge-triggered flip-flops
  with a NAND reset and a long-channel delay chain. Each gate takes 45 to 70 ps at these
  sizes, and the reset loop held six of them. Fixed by a dynamic stage per input (precharged
  node, clocked pull-down, weak keeper) and a single OAI gate that forms reset from both
  complement outputs and the hold input. The pulse is now 152 ps at tt, 205 ps at slow and
  114 ps at fast.
- **Complement output did not switch.** A 0.6/1.2 um pass gate into the large output inverter
  left ``upb`` short of mid-rail for a 130 ps pulse. Fixed by a stronger stage output inverter
  and a 1/2 um pass gate.
- **DN stuck on in the settling run.** The operating point left both flip-flops at their
  metastable mid-rail point, the first reference edge was lost, and DN stayed on for a whole
  period. In the product the sequencer holds preset first, which resets the PFD, so the
  benches start the PFD in that reset state. The same run showed that reset was ratioed
  against the precharge device while the clock is low, so a stage set long before the other
  input could stay set; a series PMOS driven by reset now cuts the precharge.

## Oscillator

- **Ring latched.** All three stages were wired non-inverting. Fixed by crossing the inputs of
  the first stage.
- **Swing half the replica drop.** A three-stage ring never settles within a stage delay, so
  the swing was 0.16 V for 0.35 V. Fixed by a 0.6 V full-current drop and the replica base
  0.3 V below vddh.
- **Bands did not overlap.** Frequency follows the tail current as I^0.65 in this ring, so the
  plan's 19% current steps and I0 = 2.4 V / Rv gave only +-6% of tuning. Fixed by 37.5% current
  steps (16 units plus 6, 12 and 24) and I0 near 0.9 V / Rv; Kvco is now 0.42 f per volt.
- **CML buffer over the HBT's 1.5 V.** Emitter followers ahead of the buffer pair left 1.9 V
  across the off collector. The pair now takes the ring directly with a 0.39 V load swing.
- **V-to-I input range.** No single input pair covers vcp 0.3 to 0.9 V at vdd = 1.14 V. The
  amplifier uses complementary pairs into a folded cascode.
- **Ring start in benches.** ``.ic`` on inner ring nodes broke the operating point after
  ``alterparam``, and without a kick the ring sat at its metastable point for 8 ns. Benches
  start it with a 1 V step through 5 fF into a ring node, or through 50 fF into the clock load
  where the ring is inside ``pll_core``.

## Divider

- **No operating point for the whole chain.** Balanced CML inputs leave the TSPC counter half
  clocked. The counters have their own 1.2 V pin (``vdd_div`` on ``pll_core``), which the
  benches raise after the operating point.
- **Modulus path 400 to 440 ps at tt.** A slow cml2cmos and an inverter after the mc flip-flop.
  Fixed by faster followers and comparator, mc straight from its flip-flop and the other
  flip-flops on a delayed clock: 260 and 330 ps at tt, 335 and 424 ps at slow.
- **Timestep failures in npn13G2.** Steps above 8 ps end some cases with a NaN inside the HBT
  model. The divider bench holds 8 ps in the CML cases and 6 ps with the ring.
- **Open: no operating point for ring and prescaler together at the fast corner.** The ring
  alone and the prescaler alone converge; together the kit's npn13G2 model reports a NaN in
  its temperature limiter, and gmin stepping, source stepping, the transient operating point
  (``optran``), nodesets and a larger gmin all fail. Raising the divider's 2.5 V supply after
  the operating point is no way out, because an unpowered prescaler clamps the ring through
  its base-collector junctions. The fast corner's ring cases and lock run stay open.

## Charge pump

- **Op-amp gain near 50 dB.** The lv NMOS has an Early voltage of about 3 V even at L = 8 um.
  The mirror moved to the PMOS side and each NMOS cascode gate got a one-device amplifier:
  59 to 80 dB over 0.25 to 0.95 V.
- **Pump current 50% high.** The 4:1 sink used 8 um fingers against 4 um in the reference, and
  narrow-width effects moved the ratio. Same finger width now.
- **Switches could not conduct at the ends of the range.** A PMOS switch alone is off at
  vcp = 0.3 V on 1.14 V, and an NMOS at 0.9 V. Switches, charge-removal gates and replica
  copies are transmission gates.
- **DN doubled with UP on alone.** Dumping the off source into the second loop's replica node
  made that loop balance both sources. The dump node has its own buffer.
- **12 MHz limit cycle in the closed loop.** With vcp on the filter alone, r1 swung from 0.28
  to 1.1 V after 80 ns and the loop wobbled by +-15 ps. The cause was the bias reference in
  cp_bias, not the copy loops: its follower returns the current of the sink gates' 0.8 pF
  through the PMOS mirror, so the reference loop had gain past -180 degrees. 2 pF from the
  mirror node to vss makes it the dominant pole (75 degrees at tt).
- **Rail latch (review case 20).** A quarter of each source is a fixed mirror from cp_bias, so
  UP near vss and DN near vdd never fall below about 10 uA.

## Monitor

- **Pulse charge far below 20 uA x width.** Slow input edges and PMOS-only select switches:
  each pulse first had to lift the select node. Fixed by full pass gates and a lighter pin load.
- **Dead zone of 70 to 100 ps in the steering.** A PMOS switch with its source at 0.75 V turns
  on only below 0.25 V on its gate. Two plain inverters from each pin drive the switch gates.
- **Charge per pulse wandered with the UP width.** ngspice's default ``chgtol`` of 10 fC is
  above one pulse's 3 fC. The monitor bench sets ``chgtol=1e-16``.
- **Swap ahead of the steering switches.** Pass-gate swaps slowed the edges to 80 ps and the
  integration collapsed, so the first design swaps the sources only.
- **Offset and gain of the unchopped drive (third attempt on monitor_plus, monitor_minus and
  monitor_range).** With only the sources swapped, the pin inverters and steering switches
  stayed with one pin, and the error at +-20 ps reached 11.7 ps at tt and 16.6 ps at slow. A width sweep
  of the old integrator on the schematic (scratch deck, nominal models, 32 pulses, read against
  the DAC step) also gave a gain of 1.11 at tt, 1.31 at slow and 1.07 at fast. The cause of the
  gain was not the pin edges but the steering node: each switch edge kicks the node between the
  source and its two switches, it settles with a time constant of about 50 to 100 ps, and a 150 ps pulse
  ends before it has settled, so the last picoseconds of width carry more than the source current.
  The integrator was redrawn:
  - Static-select nand gates route UP into path a and DN into path b for the first 128 cycles and
    the reverse for the last 128. Each path has its own source, drive and switches, and the
    capacitor select swaps with the pins, so everything behind the four pin gates changes sign at
    cycle 128. int_en is folded into the two selects.
  - The merge nand of each path has a weak pull-down, so every pulse ends 50 to 80 ps late (slow
    the longest). The steering node settles before the edge that carries the width difference.
  - The capacitors grew from 2 to 3 pF for the stretched common mode, and the reset devices
    doubled to keep a 5 ns time constant.

  `monitor` bench, 5 samples at each corner, schematic:

  | Corner | monitor_plus | monitor_minus | monitor_range | vint_max_v |
  |---|---|---|---|---|
  | tt | 1.97 to 2.91 ps | 1.97 to 2.91 ps | 31.7 to 36.6 ps | 0.39 V |
  | slow | 1.97 to 6.86 ps | 1.97 to 6.86 ps | 36.6 ps | 0.31 V |
  | fast | 1.97 to 2.91 ps | 1.97 to 2.91 ps | 31.7 to 36.6 ps | 0.53 V |

  All three rows are met. The margin is thinnest at slow, where two samples sit one code from the
  limit. The slow corner still reads about 10% high, and most of that is in the stimulus: the
  copies of the PFD's output inverters turn the 20 ps step into 21.6 ps at the pins. The deck of
  slow sample 1 rerun with a 200 ps overlap on both pins (the PFD's reset pulse at slow) read
  +-20 ps as codes 4 and -4 and +-40 ps as 7 and -8. vint peaked at 0.37 V there, so eight more
  DAC steps (about 55 mV) still leave it far from the 0.75 V headroom limit.
- **Stretch by a delayed copy.** ORing the pulse with a copy two inverters late left a gap at slow,
  where the copy rose after the pulse had ended, and the steering switch opened twice. The weak
  pull-down in the merge gate has no such case.
- **Pins muxed by pass gates.** A transmission-gate mux at the pins has no threshold of its own,
  but its channel and the node behind it loaded the pins until they no longer reached the rail in
  a 150 ps pulse at slow, and the gain rose to 1.5. The pins drive small nand gates instead, 4.8
  um of gate on each pin in two gates.
- **Offset from a slow pin gate.** The pin gates are the one part the chop does not cancel. With a
  0.6 um pull-up into a 2.5 um load their output rose slowly at the end of each pulse, and one of
  five mismatch seeds read 6.5 ps off at tt (scratch deck, 32 pulses). Equal 1.2 um pull-up and
  pull-down brought that seed to 3.7 ps, and with the pin gates' mismatch switched off six seeds
  stayed within 1.3 ps. The `monitor` bench above carries the remaining spread.

## Behavioural loop

- **Loop ran to the rail.** The behavioural PFD read its feedback input from a node with no
  driver. Fixed by wiring the bridge to ``fb``; the loop then locks at vcp = 0.6 V.
