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
- **Net charge per cycle set by the step control.** The pump bench ran with ngspice's default
  ``chgtol`` of 10 fC and a 50 ps step hint, far coarser than the fraction of a femtocoulomb it
  reports. The bench now sets ``chgtol=1e-16`` and forces 5 ps steps from 20 ps before each
  locked pulse to 270 ps after its end, with breakpoints placed by the control section. A run
  at half the step (2.5 ps there, 25 ps elsewhere) moved ``charge_300_fc``, ``charge_600_fc``
  and ``charge_900_fc`` from -0.181, +0.247 and +0.166 fC to -0.181, +0.246 and +0.153 fC
  (pump bench, tt, nominal).
- **Operating point only by the transient fallback.** The closed-loop case left ``vcp_cl`` on
  the filter with no DC path, so only the leakage of the off switches set it. At ss, 1.14 V and
  -40 C gmin and source stepping failed and the fallback ran for over 15 minutes. The loop that
  held Newton back was the dump buffer around that floating node: with an ideal follower in its
  place the floating pump converged by gmin stepping in under a second, while opening the copy
  loops did not help. None of the loops has a second resting state: the reference, the dump
  buffer and both copy loops, each broken and swept, cross over exactly once at tt, slow, fast
  and both crossings. Fixed in the bench by 1 MOhm from ``vcp_cl`` to 0.6 V. Open: at that
  crossing the first point of one DC sweep still needs the fallback, which then converges and
  leaves the bench at 6.5 minutes. The four rail cases cause it, with their copy loops saturated
  by vcp 50 mV from a rail; without them every solve converges by gmin stepping.
- **Runt switch gates from the PFD nets.** The monitor loads ``up`` and ``dn``, and a locked
  pulse there reached only 1.04 and 1.02 V at tt (1.17 and 1.15 V without the monitor). The two
  switches then saw unequal drive, and PFD, pump and monitor together gave +1.06 fC per cycle at
  zero phase error against -0.18 fC without the monitor. Fixed by a two-inverter buffer in
  cp_core for each of ``up``, ``upb``, ``dn`` and ``dnb``: +0.24 fC with the monitor and +0.22 fC
  without. The small buffer devices add to the spread with mismatch: in 10 samples at tt the
  sigma of ``charge_300_fc`` rose from 0.23 to 0.56 fC.

## Monitor

- **Pulse charge far below 20 uA x width.** Slow input edges and PMOS-only select switches:
  each pulse first had to lift the select node. Fixed by full pass gates and a lighter pin load.
- **Dead zone of 70 to 100 ps in the steering.** A PMOS switch with its source at 0.75 V turns
  on only below 0.25 V on its gate. Two plain inverters from each pin drive the switch gates.
- **Charge per pulse wandered with the UP width.** ngspice's default ``chgtol`` of 10 fC is
  above one pulse's 3 fC. The monitor bench sets ``chgtol=1e-16``.
- **Swap ahead of the steering switches.** Pass-gate swaps slowed the edges to 80 ps and the
  integration collapsed, so the first design swaps the sources only.

## Behavioural loop

- **Loop ran to the rail.** The behavioural PFD read its feedback input from a node with no
  driver. Fixed by wiring the bridge to ``fb``; the loop then locks at vcp = 0.6 V.
