# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulation at the corner named.

## PFD

- **Reset pulse of 750 ps (tt).** The first PFD used two six-NAND edge-triggered flip-flops
  with a NAND reset and a long-channel delay chain. Each gate takes 45 to 70 ps at these
  sizes, and the reset loop held six of them. Fixed by a dynamic stage per input (precharged
  node, clocked pull-down, weak keeper) and a single OAI gate that forms reset from both
  complement outputs and the hold input. That pulse was 156 ps at tt, 217 ps at slow and
  115 ps at fast (``pfd`` bench), with 4 to 8 ps of UP/DN skew. The specification asks for
  NAND gates, so the PFD was drawn again (below).
- **Complement output did not switch.** A 0.6/1.2 um pass gate into the large output inverter
  left ``upb`` short of mid-rail for a 130 ps pulse. Fixed by a stronger stage output inverter
  and a 1/2 um pass gate.
- **DN stuck on in the settling run.** The operating point left both flip-flops at their
  metastable mid-rail point, the first reference edge was lost, and DN stayed on for a whole
  period. In the product the sequencer holds preset first, which resets the PFD, so the
  benches start the PFD in that reset state. The same run showed that reset was ratioed
  against the precharge device while the clock is low, so a stage set long before the other
  input could stay set; a series PMOS driven by reset now cuts the precharge.
- **Gate-only reset loop could not hold 120 to 200 ps.** Redrawn as two NAND flip-flops and a
  NAND reset, a reset loop of gates alone grew 1.6 to 1.7 times from fast to slow (a loaded
  inverter 1.9 times), while the window allows 1.67. An rhigh resistor in the reset path now
  carries much of the pulse, because its delay into a gate load moves about 1.15 times over
  the corners. rhigh falls with temperature, and gate capacitance does not follow the
  cap_cmim corner. The pulse is 161 ps at tt, 192 ps at slow and 131 ps at fast, with at
  most 0.9 ps of UP/DN skew (``pfd`` bench, schematic).
- **Late input lost part of its pulse.** With the classic reset, a NAND of both flip-flops'
  internal nodes, reset started while the later flip-flop was still setting. Its pulse was
  cut short, and 20 ps offsets read as 41 to 66 ps at tt. Reset now starts only when both
  outputs have crossed, through an inverter on each into the NAND.
- **Reset fought the flip-flop's pull-down.** The slow edge after the resistor drove both
  halves of the output NAND, so the output rose only once the reset node was near 0.3 V, 80
  to 120 ps late and dependent on the previous state. The pull-downs of the output and of
  the arm latch are now cut by the reset before the resistor, and only the pull-ups wait
  for the delayed edge. The output is already low when its pull-down opens, so it holds.
- **Complement pulse 60 ps short (tt).** The pass gate took the output node's slow reset
  ramp, while the inverter beside it switched at its own threshold. The flip-flop output is
  buffered once before the split into pass gate and inverter.
- **Skew of 2.4 to 3 ps at slow.** DN carries 1.5 um more pump gate than UP, and 1u/2u output
  drivers behind a slow chain made the extra load visible. The drivers are 4u/8u with
  1.5u/3u and 2u/4u stages ahead of them.
- **Bench counted edges from the start.** A first pulse lost to the initial state moved every
  later ``rise=2`` measure by one cycle. The bench now measures in fixed time windows.
- **Open: PFD gain near zero offset.** 20 ps offsets read as 38 to 52 ps of UP/DN width
  difference over the corners, because the output stages shorten a short pulse more than a
  long one. The dynamic PFD before it read 27 to 38 ps at tt. The loop model should take
  the PFD gain from ``ref_lead_ps`` and ``fb_lead_ps`` of the ``pfd`` bench.

  We measured the charge per cycle into vcp held at 0.6 V, with the pump and monitor as loads
  and 30 ps sources behind 200 ohm, one cycle per offset with 80 ns between (``chgtol=1e-16``,
  5 ps steps around the pulses, tt). Its slope against the offset was 175 uA within +-10 ps
  and 42 uA between 150 and 300 ps. Each of the five inverters from the flip-flop's qb to
  the switch gates takes 50 to 60 ps, so a locked pulse of about 150 ps ends before several
  nodes have settled, and each such node shortens a pulse more the shorter it is:

  - The later flip-flop's qb is still 20 to 40 mV above the earlier one's when rstn cuts its
    pull-down, so its pulse ends first. The width difference at qb is 1.25 times the offset.
  - The output stages make that 2.4 times at the pins. Driven by ideal 160 ps qb pulses, the
    output stages alone give 1.55 times.
  - The pump's gate buffers brought an aligned pulse to only 1.09 V on ``gdn`` and 1.12 V on
    ``gup``, for 2.8 times at the switch gates, and the pump then moved 62 fC per ns of gate
    width difference. This part is fixed (Charge pump, below).

  The same run was repeated with the gate buffers fixed, then with two PFD changes on top.
  Each kept the ``pfd`` bench at tt within limits, but none gave a slope below 1.5 times the
  large-offset one with the reset pulse within 120 to 200 ps at every corner:

  | Change | Slope +-10 ps | Slope 150 to 300 ps | reset_ps tt / slow / fast |
  |---|---|---|---|
  | gate buffers alone | 128 uA | 40.9 uA | 161.0 / 191.5 / 131.2 |
  | output stage inverters 3u/6u | 75.6 uA | 41.1 uA | 196.1 / not run / not run |
  | qb pull-down stack doubled and released on rstb, output stages 3u/6u and 4u/8u, qb pull-up 6u, reset NAND 4u, rhigh 2.2u wide | 63.7 uA | 41.4 uA | 158.7 / 207.0 / 124.3 |

  The third change makes the pulse mostly gate delay, which spreads 1.67 times from fast to
  slow, as wide as the window. Setup inverters with 2.5u PMOS moved the miss to fast (195.9 ps
  at slow, 118.8 ps at fast) and the slope to 69.7 uA. The resistor must carry most of the
  pulse again before such a change can be taken.

  Four more attempts were measured against the row charge_gain_ratio (the slope within
  +-10 ps over the smaller of the slopes between 150 and 300 ps, packet deck of
  benches/blocks.sh at vcp 0.6 V, `signoff sim` in a clone of commit 330f840; pfd_reset and
  pfd_skew from the `pfd` bench). On the present circuits the same deck reads 3.24 / 7.31 /
  2.66 at tt / slow / fast.

  | Attempt | ratio tt / slow / fast | pfd_reset_ps tt / slow / fast |
  |---|---|---|
  | qb pull-down stack 6u/6u/4u, edge pull-up 3u, qb pull-up 8u, reset NAND pull-down 5u, resistor 0.8 um wide, first gate-buffer stage 1.5u/3u | 2.19 / 3.40 / 1.99 | 159.3 / 183.5 / 131.0 |
  | first output inverter 3u/6u, gate buffers 2u/4u into 4u/8u | 1.445 / 1.508 / 1.417 | 189.2 / 232.5 / 149.2 |
  | first output inverter 6u/6u, resistor 0.85 um wide | 1.490 / 1.548 / 1.476 | 161.3 / 194.8 / 127.7 |
  | qb stack 8u/8u/6u, edge pull-up 4u, first output inverter 8u/6u, resistor 1.05 um wide (about 1.5 kOhm) | 1.384 / 1.406 / 1.362 | 158.9 / 195.2 / 125.5 |

  The fourth meets the row at every corner, with pfd_skew at most 0.012 ps, slopes of 55.2 /
  47.2 / 61.0 uA within 10 ps against 39.9 / 33.6 / 44.8 uA beyond 150 ps, and
  pump_mismatch_nominal and pump_charge as before (0.55 / 0.39 / 0.63 fC). Halving the packet
  deck's forced steps moved the ratio by less than 0.01. It is not yet in the circuits. Its
  gain near lock is 2 to 4 times lower, and scaling the model bench's bandwidths by that gain
  puts them near 0.7 to 1.1 MHz with the present filter (an estimate; the model bench was not
  run on it), so it must come with a filter sized for it. The model, lock and monitor benches
  and the pump's mismatch samples have not been run on it.
  Its pulse rests on gate delay, not on the resistor (26 to 29 ps of rstn to rstb): qb's
  pulse spreads 1.68 times from fast to slow and the wide nmos of the first output inverter
  trims that to 1.56 at the pins, about 5 ps inside the window at each end. At the
  temperature crossings the pulse leaves the window, as it does on the present circuits
  (`pfd` bench with `--at temp`): 225.1 ps at slow and -40 C and 111.5 ps at fast and 125 C
  (239.9 and 108.8 on the present circuits).

  The fourth attempt is now in the circuits (commit ddc275d), with the filter sized for its
  gain (Loop, below). The model bench on it reads charge_gain_ratio 1.38 / 1.41 / 1.36 at tt /
  slow / fast, with 55.9 uA within 10 ps against 39.8 uA beyond 150 ps at tt (`signoff sim`
  on the circuits of ad5e218).

- **Reset pulse left its window at the temperature crossings.** The pulse of ddc275d read
  225.1 ps at ss, 1.14 V, -40 C and 111.5 ps at ff, 1.26 V, 125 C (`pfd` bench with
  `--at temp`), a 2.02 to 1 spread against the window's 1.67. Two parts of it moved with
  the gates. The rhigh between rstn and rstb has a negative temperature coefficient and a
  25% corner, so at ss, 1.14 V, -40 C with wcs passives it is 1.45 times its typical value,
  and at ff, 1.26 V, 125 C with bcs passives 0.6 times. Its slow edge then drove the qb
  pull-ups directly, and their turn-on followed the PMOS threshold. We tried three ways to
  set the delay by an RC, each in a scratch deck that holds the `pfd` bench's netlist and
  loads (the extracted pump of the tt run on 5000c13) for the aligned cycle alone, with the
  kit's corner libraries set by hand. Figures are reset_ps at tt, at ss, 1.14 V, -40 C with
  wcs passives, and at ff, 1.26 V, 125 C with bcs passives (schematic PFD, extracted pump).

  | Attempt | reset_ps tt / ss cold / ff hot | spread |
  |---|---|---|
  | 1. rppd of 3.2 kOhm from rstn into a 1u/0.3u nmos gate, then two inverters to rstb | 185.9 / 241.0 / 147.2 | 1.64 |
  | 1a. the same with 5.1 kOhm, a 1u/0.5u nmos and a low-threshold first inverter | 258.8 / 337.6 / 205.1 | 1.65 |
  | 2. rppd of 1.6 kOhm from each setup node into a 2.6 um cap_cmim at the reset gate's input, rstb tied to rstn | 178.6 / 234.6 / 140.3 | 1.67 |
  | 3. rppd of 3.2 kOhm from each setup node into the reset gate's own input capacitance, rstb tied to rstn | 151.3 / 191.0 / 123.7 | 1.54 |

  In the first attempt the RC itself held still (15.4 / 15.7 / 15.6 ps from rstn to the
  capacitor's half swing), but the two inverters that squared its slow edge took 80 ps at
  tt and spread 1.8 times, so the pulse grew by more than the RC. In the second the
  cap_cmim follows the passives' corner with the rppd, so the RC spread with the gates (27.2
  / 30.5 / 25.5 ps from setup to the capacitor's half swing). The third uses gate oxide as
  the capacitor: its RC read 18.4 / 19.2 / 20.2 ps (at l = 7u), against the gates, since the
  thinner oxide and lower threshold at fast raise the capacitance while the rppd corner
  lowers the resistance. Taking rstb from rstn also drops the slow edge into the qb
  pull-ups. The third was kept and sized in the same scratch deck:

  | Change from attempt 3 | reset_ps tt / ss cold / ff hot |
  |---|---|
  | rppd l = 7u | 158.7 / 200.1 / 129.8 |
  | reset gate pull-down 8u | 157.2 / 198.3 / 126.3 |
  | reset gate pull-down 8u, pull-ups 2u and 4u | 177.8 / 224.5 / 143.9 |
  | qb pull-up 12u | 142.3 / 180.3 / 116.5 |
  | rppd l = 3u and a 1u/0.5u nmos gate on each delayed node | 133.5 / 169.7 / 108.7 |
  | reset gate pull-ups 1u and 2u, rppd l = 5u | 151.9 / 192.1 / 124.2 |
  | the same with rppd l = 0.5u (about 330 Ohm) | 115.3 / 147.7 / 93.5 |
  | the same with rppd l = 5u and setup inverters 0.5u/3u | 138.4 / 174.0 / 113.0 |

  With the reset gate's pull-ups at 1u and 2u, so that rstn returns within 0.6 ns, and rppd
  at l = 5u, the `pfd` bench read 158.1 / 205.7 / 124.5 ps at tt / slow / fast (`signoff sim`
  on 5000c13 with that change, not committed). Without the
  rhigh's temperature coefficient the extremes had moved to the locked slow and fast corners,
  where the passives follow the gates. A wide-pmos setup inverter, which meets qb early in
  its fall and so saves more at slow than at fast, brought that to 195.4 / 122.7 ps with rppd
  at l = 6u (scratch deck). A weaker first output inverter (10u/5u) shortened slow further
  (170.6 / 110.6 ps) but moves the output stages that set the charge gain near lock, so it
  was not taken.

  The PFD of 9bdc9a2 is attempt 3 with rppd at l = 6u (about 3.2 kOhm), reset gate pull-ups
  1u and 2u, and setup inverters 0.5u/3u. The RC carries 52.3 / 59.5 / 45.3 ps of its pulse
  at tt / slow / fast (the scratch deck with the rppd cut to l = 0.5u reads 100.8 / 135.9 /
  77.4 ps), about a third, and spreads 1.31 times where the gates spread 1.76. The resistor
  does not carry most of the pulse: the loop's gates alone (qb to setup, the reset gate into
  all 31 um of rstn's load, the qb pull-up and the output stages) take 77 ps at fast, so a
  larger RC share would need a shorter gate loop. rstn is back above 90% of the supply 0.52
  ns after the pulse at tt and 0.70 ns at slow. `pfd` bench on 9bdc9a2 (schematic PFD,
  extracted pump), at the nine points:

  | Point | Process, supply, temperature, passives | reset_ps | skew_ps | up / dn complement, ps | ref / fb lead for 20 ps, ps |
  |---|---|---|---|---|---|
  | tt | tt, 1.2 V, 27 C, typical passives | 153.1 | 0.12 | 5.8 / 5.8 | 21.8 / 21.8 |
  | slow | ss, 1.14 V, 125 C, wcs passives | 195.4 | 0.14 | 5.3 / 5.3 | 22.6 / 22.6 |
  | fast | ff, 1.26 V, -40 C, bcs passives | 122.7 | 0.09 | 2.9 / 2.9 | 21.3 / 21.3 |
  | fast at 125 C | ff, 1.26 V, 125 C, bcs passives | 125.1 | 0.08 | 1.2 / 1.2 | 21.9 / 21.9 |
  | slow at -40 C, also the first crossing | ss, 1.14 V, -40 C, wcs passives | 192.5 | 0.15 | 9.0 / 9.0 | 22.3 / 22.2 |
  | second crossing | ff, 1.14 V, 125 C, bcs passives | 141.3 | 0.09 | 1.2 / 1.2 | 22.0 / 22.1 |
  | third crossing | ss, 1.14 V, 125 C, bcs passives | 184.8 | 0.14 | 5.2 / 5.2 | 23.1 / 23.2 |
  | fourth crossing | ff, 1.26 V, -40 C, wcs passives | 132.5 | 0.09 | 2.9 / 2.9 | 21.1 / 21.1 |

  The slow corner at -40 C and the first crossing are one point, so the nine points are
  eight runs. The locked corners ran with `signoff sim ... pfd --corner X`, the temperature
  and supply crossings with `--at temp=` and `--at vdd=`, and the two crossings whose
  passives the locked corners do not hold from a scratch clone whose limits copy had two
  more corners (ss with bcs passives, ff with wcs passives); that copy was not committed.
  The pulse spreads 1.59 times from its shortest (fast) to its longest (slow), inside the
  window's 1.67, with 2.7 ps to spare at fast and 4.6 ps at slow. Held, UP and DN stay
  below 0.05 mV at every point, and a 20 ps lead reads 21.1 to 23.2 ps of width difference
  (24.1 and 24.4 ps at tt before).

  The longest pulse is at slow (195.4 ps) and the shortest at fast (122.7 ps); among the
  crossings the longest is ss, 1.14 V, -40 C (192.5 ps) and the shortest ff, 1.26 V, 125 C
  (125.1 ps). We ran the `monitor` bench at slow, at the longest crossing and at fast with
  every one of its UP and DN widths moved by the same amount, so that their mean is the
  PFD's pulse there and their differences stay, in the scratch clone (the bench file there
  was edited and restored, nominal devices):

  | Point | Widths moved by | vint_max_v | codes +20 / -20 / +40 / -40 | error_plus / minus, ps | full_scale_ps |
  |---|---|---|---|---|---|
  | slow | +35.4 ps | 0.347 | 3 / -5 / 7 / -8 | 2.91 / 1.97 | 36.6 |
  | ss, 1.14 V, -40 C, wcs passives | +35.4 ps | 0.362 | 3 / -5 / 7 / -8 | 2.91 / 1.97 | 36.6 |
  | fast | -37.3 ps | 0.430 | 3 / -5 / 7 / -8 | 2.91 / 1.97 | 36.6 |

  With the longest pulse and the merge gates' stretch the integrator peaks at 0.36 V, well
  inside its 0.75 V of headroom, and the codes are those of the unchanged bench.

  The `model` bench on 9bdc9a2 (packet table at vcp 0.6 V with the PFD driving the extracted
  pump, and the loop model over every band and N):

  | Figure | tt | slow | fast | before (CI run of 47043ea) |
  |---|---|---|---|---|
  | charge gain within 10 ps, uA | 47.1 | 40.2 | 52.0 | 56 / 47.7 / 62 |
  | charge gain beyond 150 ps, uA | 39.7 | 33.1 | 44.6 | |
  | charge_gain_ratio (at most 1.5) | 1.19 | 1.21 | 1.16 | 1.33 at each |
  | bandwidth_low, MHz (at least 1) | 1.48 | 1.55 | 1.65 | 1.64 / 1.70 / 1.81 |
  | bandwidth_high, MHz (at most 4) | 2.02 | 1.97 | 2.45 | 2.27 / 2.18 / 2.72 |
  | phase_margin, deg (at least 55) | 67.8 | 68.4 | 66.7 | 68.3 / 68.1 / 67.3 |
  | jitter, ps (at most 8, pending) | 13.9 | 12.8 | 15.6 | 13 / 12.1 / 14.6 |

  The gain near lock fell by 15 to 16% and the ratio with it; we did not trace why. Both
  bandwidths stay more than 10% inside 1 and 4 MHz, so the filter was left as it is. The
  jitter estimate, already over its row, rose by 0.7 to 1 ps with the lower bandwidth.

  At the shortest crossing, ff, 1.26 V, 125 C with bcs passives (`model` bench with `--at
  temp=125`, pulse 125.0 ps in its packet deck), the gain reads 36.8 uA within 10 ps and
  30.3 uA beyond 150 ps (charge_gain_ratio 1.21), bandwidth 1.18 to 1.61 MHz and phase
  margin 62.0 degrees. The lower bandwidth there follows the pump's lower current when hot,
  and stays 18% above 1 MHz.

  The `preset` bench at tt reads the same held vcp (0.548 V) and UP and DN below 0.014 mV
  while held, but release_step_mv of -71.1 mV against -40.9 mV on 5000c13 (vcp 300 ns after
  release, with fb 7% fast). No row reads it, and we did not trace it.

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
- **No operating point at -40 C.** At the fast corner (ff, 1.26 V, -40 C) gmin and source
  stepping fail for the V-to-I, ring, buffer and prescaler together, and npn13G2 returns NaN in
  its temperature limiter, also with self-heating off. The same circuit at 27 C converges. The
  vco bench now solves each band at 27 C with the corner's process and supplies and reads the
  node voltages back as .nodeset lines. One band's nodesets serve every vcp of that band, but
  band 4's nodesets do not lead band 0 to its operating point, so every band gets its own
  pre-run.
- **Ring start in benches.** ``.ic`` on inner ring nodes broke the operating point after
  ``alterparam``, and without a kick the ring sat at its metastable point for 8 ns. Benches
  start it with a 1 V step through 5 fF into a ring node, or through 50 fF into the clock load
  where the ring is inside ``pll_core``.
- **Kick phases placed against the wrong period.** After the start the ring's bias rings with
  a period of about 7 ns and settles over some 20 ns (at fast its period went from 311.5 ps at
  3 ns to 313.0 ps at 7 ns and 312.4 ps from 15 ns on). The noise bench took the kick plan's
  period from a 4.2 ns pre-run, 0.28% short at fast, so the 32 kicks covered half a cycle, and
  the linearity pair at 6 ns read 2.48e13 and 4.21e13 rad/C, because the crossing fit does not
  follow that early bending. The calibration kick now comes at 8.6 ns, the pair goes after
  the phase kicks, the phases alternate between the two half cycles so that a period error
  widens no gap by more than two spacings' drift, and a kick run whose phases leave a gap
  above 2/32 cycle is planned and run once more with its own period. At tt the kicks of the
  old plan had left a gap of 0.18 cycle unnoticed.

- **First bank step 23%.** The bank of 16 units plus binary legs of 6, 12 and 24 made the
  first step 37.5% in current, 23% in frequency at fast against +-12% of tuning, so the band
  search could keep a band with under 5% of tuning on one side. Fixed by a thermometer bank:
  a base level and seven levels switched at their gate lines, each about 20% above the last
  (32 to 114 half units), 10.5 to 12.2% apart in frequency at tt (`vco` bench).
- **Thermometer lines on the tail nodes.** The decoder's lines were first named t1 to t7, and
  t1 to t3 were already the three stages' tail nodes; the operating point then found a ring
  with its tails shorted to logic levels. Renamed th1 to th7.
- **Operating point of the quieter replica loop.** With the swing filter and the degenerated
  amplifier the 27 C operating point failed at single bands (band 2 at tt; band 1 in another
  variant), with or without the first Newton iteration. `start_at_27c` now makes a third try
  with 1 Tohm from every node to ground, and its nodesets serve the deck without the shunts.
- **Replica load four times as long.** The 1.8 um replica load needs more gate drive than the
  0.45 um ring loads for the same drop, so vgp came about 0.1 V lower, the ring's swing fell to
  two thirds (0.20 V against 0.30 V peak to peak at band 0, 0.3 V) and the ring ran about 20%
  faster on the same current. The bank was centred again on the measured curves, and the
  offset current lowered from 4 x 146 to 4 x 100 uA so that tuning rose from +-12% to +-15%.
- **Temperature drift.** A constant V-to-I left the ring about 19% slower at 125 C than at
  -40 C. Rv and r0 made mostly of rhigh, which falls with temperature, took the worst band's
  move at fixed vcp to 3.8 to 4.0% at tt, but the move depended on the tail current: -3.9%
  at band 0 and +2.2% at band 6, 0.9 V, because the ring slows less with temperature at high
  current. A share of rhigh in the base level's degeneration raises the low bands'
  compensation, and Rv takes less rhigh than r0; `vco_drift` at tt then reads 2.71% (band 5,
  0.3 V), from -2.71 to +1.80%.
- **Band drift on the ring with resistors beside the loads.** The ring of commit 7acb205 read
  18.3 / 17.4 / 19.2% at tt / slow / fast (`vco_drift`). We ran its decks by hand, four bands
  or all eight at a time, and fed some of them from an ideal ictl current in place of the
  V-to-I to part the ring's own drift from the current's.
  - Fixed current, rppd loads (tt): band 0 moves -4.5 to -13.5% and bands 2 and 4 -14 to -17%.
    Ideal load resistors with TC1 +3000 ppm/K made band 0 faster when hot (+11.7% at 0.3 V,
    and +18.2% at 0.6 V with +6000), so the low bands' small drift does not come from a delay near
    R*C. With -2000 ppm/K every band moved -17.4 to -21.0%, with -4000 band 0 reached -29%.
  - Ring loads and replica resistor in the same rppd and rhigh mix (55, 70 and 100% rhigh),
    V-to-I current scaled by a rhigh mix: not kept. Band 0 gains frequency about twice as fast
    with current as band 7 (exponent 1.0 to 1.3 against 0.55 to 0.7 at tt), so one current
    factor that holds band 7 over-corrects band 0. The best fit over bands 0, 2, 4 and 7 left
    4.6% at tt (all-rhigh loads, r0 and Rv with different mixes).
  - The replica resistor all rhigh while the ring's keep rppd: when hot the replica loop
    then leaves the ring's loads a larger drop, which slows the resistor-loaded low bands
    more than the high bands. A fit over bands 0, 2, 4 and 7 at tt gave 2.4% with rppd loads
    and 1.8% with 55% rhigh in the loads.
  - Loads 55% rhigh, replica all rhigh, Rv all rhigh, r0 72% rhigh (8 bands): 3.22% at tt
    (band 0, 0.3 V), 7.90% at slow (band 0, 0.3 V), 6.46% at fast (band 7, 0.9 V). The `vco`
    bench at fast on that uncommitted tree read band_overlap 20.75% and band_high 6.77 GHz. Not kept: band 0
    over-corrected at slow.
  - Loads 35% rhigh, same V-to-I (bands 0, 1, 4, 7): 3.79% at tt (band 1, 0.3 V), 2.00% at
    slow, 7.25% at fast (band 7, 0.9 V). With r0 and Rv both 85% rhigh: 2.89 / 4.12 / 7.51%.
    With r0 78% and Rv 92% rhigh (8 bands): 2.98 / 2.40 / 7.41%. Kept with r0 79% rhigh,
    which moves every band up by about 0.3%: `vco_drift` reads 2.76% at tt (band 1, 0.6 V,
    from -2.76 to -0.24%), 2.71% at slow (band 0, 0.3 V, from -0.19 to +2.71%) and 7.36% at
    fast (band 7, 0.9 V, from -7.37 to -2.48%), `signoff sim` at commit cbd690f. The `vco`
    bench on the same commit reads band_low 1.06 / 0.82 / 1.40 GHz, band_high 4.93 / 3.74 /
    6.74 GHz and band_overlap 24.4 / 31.2 / 20.5% at tt / slow / fast. The V-to-I's noise
    at tt rose from 251 ppb/sqrt(Hz) at 10 kHz (the same deck run by hand on the circuits of
    7acb205) to 265 (`v2i_noise`, cbd690f), which we take to be rhigh's flicker noise.
  - The `model` bench on cbd690f stopped at every corner because the noise measurement found
    the new ring instances xg1p to xg3n in no noise group. They now count with the stage
    devices, as the rppd beside them does.
    On bd733fe the model bench reads band_room 7.8 / 10.5 / 4.6% (4.6 misses 5 at fast),
    bandwidth_high 4.04 MHz at slow (misses 4), phase_margin 55.3 degrees at slow, control_pole
    37.9 / 19.3 / 66.0 MHz and oscillator_noise -76.6 / -77.6 / -75.1 dBc/Hz at tt / slow / fast.
  - Where the corners part (loads 35% rhigh, r0 and Rv 85%): the bcs resistors alone at tt
    transistors move band 0 by -3.1 to -3.3% against tt, the wcs resistors by +1.1 to +1.8%;
    ss transistors at 1.14 V move bands 0 and 4 by +0.8 to +1.8%, ff at 1.26 V by -0.9 to
    -1.4%. The rhigh in r0 and Rv also makes the V-to-I's current follow rhigh's 25% spread:
    at fast it gives 354 uA at -40 C and 476 uA at 125 C at 0.9 V (268 and 366 uA at tt),
    with xa within 3.1 mV of vcp, so the V-to-I stays linear. Band 7 at 0.9 V then runs near
    2.5 mA a stage when hot and its frequency flattens: fed the tt level of current, scaled
    alike, it moves -1.0% at fast; fed by the V-to-I, -7.4%. That point and the low bands at
    fast (-5 to -6%) are what is left of band_drift at fast.
- **No operating point at band 0, tt, with both changes.** The faster control path (multiplier
  bias, fourfold copy) and the partly rhigh resistors each found their 27 C operating point
  alone, but together `start_at_27c` failed at band 0, tt in the `vco_drift` bench: gmin and
  source stepping failed with and without the first iteration and with node shunts, and the
  node file held NaN. The same deck solved with gmin raised to 1e-10 S (itl1 1000, 100 gmin or
  source steps and gear did not), so `start_at_27c` makes that its fourth try. Its nodesets
  serve the deck at the default gmin.
- **Band room at fast on the search's choice.** With both oscillator changes the model bench
  at fast (commit 8da5564) read band_room 4.48%: at N = 31 the search kept band 1 at vcp
  0.82 V, where bands 1 and 2 lie 11.5 and 11.6% from the target at the preset. At fast a band
  tunes 13 to 16% up from the preset and 18 to 29% down, at tt 3 to 7% less far up than down,
  at slow about evenly. A comparison by frequency ratio in place of count distance (commit
  a9dc1cb) did not part the tie. The search now keeps the upper of two bands on either side of
  the target unless it misses by 3% more (the product of the counts against 64^2 * exp(0.03)).
  `loop_model sweep` on the blocks of the same model runs then reads band_room 10.2 / 7.7 /
  8.0% at tt / slow / fast, and the logic bench passes all 43 cases.
- **Control path.** The `model` bench's vcp step gave a lowest pole of 8.2 MHz on the earlier
  circuits (band 7: 57, 13 and 8.2 MHz at bands 0, 4 and 7 at tt), set by the input mirror on
  ictl with the whole bank's gate area behind the pass gates. Attempt 1, the V-to-I at four
  times the current into a mirror four times as wide and pass gates three times as wide:
  13.8 MHz at band 7, tt. Attempt 2, the replica amplifier at four times its current: the
  replica loop rang (the kicked ring's linearity check read 98% and the step's excess phase
  led the step), so it was taken back. Attempt 3: the quieter replica loop with its long load
  oscillates at band 0, where its tail current is least (rep moved between 1.70 and 2.19 V in
  80 ns with vcp held, and the ring's frequency by +-8% over 20 ns windows), so the step fit
  fails there at tt, slow and fast. Without the amplifier's degeneration, with a replica load
  of 16u/0.9u, with three times Cc, or with the shorter load and three times Cc, it still
  oscillates (tt, band 0). That redesign (commit 728e2aa) was therefore taken back whole: the
  circuits are those of the earlier bank, V-to-I and replica loop, and band_drift,
  control_pole, oscillator_noise and band_room stay in signoff/pending with these figures.
- **Replica loop gain nine times larger at band 0.** On the earlier circuits the model
  bench's vcp step read 4.1 MHz at slow (band 7), which took phase_margin to 35.2 degrees at
  slow, and the step fit at fast, band 0 failed (its last quarter gave 7.26 ns where the
  last half gave less), so the CI run of 45daa98 failed. An AC deck with the replica loop broken
  at the amplifier's replica input showed the cause: with a fixed 20 uA amplifier tail and bare
  pmos loads the loop crossed at 131 MHz with 27 degrees at band 0 and at 16 MHz at band 7
  (tt, 0.6 V), and at 3.6 MHz at slow, band 7, 0.9 V, where vgp was down to 0.26 V. At band 0
  the load device works as a current source, and rep/vgp was 19 there against 2 at band 7.
  Fixed by a resistor beside every load (3.8 kOhm in the ring, 15 kOhm in the replica), which
  takes about 60% of band 0's least current; an amplifier tail copied from the tail bank (2
  units, then 0.375, 0.75 and 1.5); short amplifier mirrors and 16u/0.5u inputs; Cc from 1.35
  to 0.5 pF. The AC loop then crosses at 39 to 300 MHz with 62 degrees or more at bands 0, 3,
  4 and 7, vcp 0.3 to 0.9 V, at tt, slow and fast. The model bench's step (commit 643034b,
  `signoff sim`) reads 40.1, 24.3 and 20.4 MHz at bands 0, 4 and 7 at tt and 68.2, 39.4 and
  31.3 MHz at fast, and phase_margin 61.3 and 61.5 degrees. The step's tau stays about twice
  the replica loop's closed-loop time constant, for a reason not yet found (slow, band 7: vgp
  follows vcp with 23 MHz in AC, the step gives 11.8 MHz), so control_pole stays under 35 MHz.
  Band 0 now tunes from 0.93 to 1.58 GHz at tt (1.49 GHz at 0.3 V before) and band_high at
  slow fell from 3.40 to 3.31 GHz (`vco` bench), which left band 7 3.4% of room at slow
  (band_room), put the lock bench's slow lock point near vcp 0.9 V, where the pump's packet
  memory (1.09 ps) failed its settling check, and gave a slow model bench with phase_margin
  48.7 degrees and bandwidth_high 4.58 MHz. The ring's delay capacitors went from 10 um to
  9.5 um: band_high 4.88 / 3.57 / 6.56 GHz, band_low 1.01 / 0.78 / 1.32 GHz (commit 9a95371),
  band_room 10.2% at tt and 11.4% at slow. The slow corner still misses: phase_margin 48.5
  degrees and bandwidth_high 4.62 MHz (model bench, slow, commit 9a95371), rows met on the
  earlier circuits (60.6 and 3.96 with a model that left out the control path; 35.2 with
  it). The low bands now tune further (band 0 -26% from 0.6 to 0.3 V at tt against about -13%
  before), the loop's gain at slow rises with them, and the 11.8 MHz control pole takes about 21 degrees at
  its 4.6 MHz crossover. Not mended here: it needs the loop's gain held over the bands and
  corners (Icp or the V-to-I's gain) or a control path near 40 MHz at slow.
- **Where the control step's remaining lag sits (measured, nothing kept).** At slow, band 7,
  0.6 V (the model bench's control-step decks, run by hand on the circuits of 9a95371): with the
  ring loads' gates held at vgp's operating point by a source, the step moves the frequency by
  -3.8 MHz with tau 11.4 ns, against +15.2 MHz with tau 13.5 ns in the whole path; so the
  current path itself is slow there and pulls the wrong way, and the replica loop is not what
  sets the 11.8 MHz. Band-line pass gates four times as wide took the AC vgp/vcp corner from
  27 to 48 MHz but the step only from 11.8 to 14.4 MHz; not kept. Holding vcas as well left
  tau at 11.2 ns, so the cascode bias is not it. In the same run ictl itself takes about 10 ns
  to reach its new level (0.67 mV of 1.8 mV on average from 4 to 6 ns after the step), rings with a
  period of about 16 ns, settling by 30 ns: the V-to-I and the ictl node are where the lag
  sits, with the V-to-I's gate node peaking 1.5 times near 40 MHz in AC at slow.
- **Control path at slow, mended in the tail bank.** An AC deck (vcp through 50 ohm, as the
  step decks drive it) gave the phase of each node against vcp at slow, band 7, 0.6 V on the
  circuits of 9a95371: at 3.16 MHz the V-to-I's xa lagged 4 degrees, ictl 7.9, the band line g2
  14.5 and vgp 14.6, which matches the step's 11.8 MHz. So the tails' gate area (about 800 um2
  on ictl and the band lines at band 7, behind the diode's 1.2 mS and the pass gates) was most
  of the lag. Tail units of 2u/0.5u in place of 4u/1u (same current density, the diode and the
  amplifier's tail copy alike) and pass gates twice as wide took vgp to 7.8 degrees at 3.16 MHz.
  The model bench then reads control_pole 38.0 / 21.5 / 67.2 MHz at tt / slow / fast
  (`signoff sim` at commit cf2a5c4), met at tt and fast. The cost is flicker: the tails' own
  share went from about -101 to -98.0 dBc/Hz and the input mirror's to -87.1 at tt, and the
  tail and replica group from -79.0 to -78.4. band_overlap at fast fell from 23.9 to 20.4%
  (`vco` bench), which still meets 20%. What is left at slow is the V-to-I (4.3 of the 7.8
  degrees) and the replica loop.
- **Bandwidth at slow.** With the faster control path phase_margin at slow came to 53.8 degrees
  and bandwidth_high stayed at 4.48 MHz (model bench, slow, cf2a5c4 with the earlier filter),
  because the PFD and pump's charge gain near lock is twice as high at slow as at tt and fast.
  The loop model on that run's blocks gave 3.79 MHz and 56.9 degrees with R scaled by 0.85 and
  both capacitors by 1/0.85 (same zero and pole), and the filter is now 1.04 kOhm, 509 pF (76
  plates) and 18.4 pF. The model bench at cf2a5c4 reads bandwidth 1.50 to 2.08, 2.90 to 3.79
  and 1.40 to 2.04 MHz and phase_margin 63.1, 56.9 and 60.9 degrees at tt, slow and fast. The
  lower loop leaves more of the oscillator's noise: jitter 15.4 / 10.6 / 18.8 ps against 13.4 /
  10.1 / 15.6 before. The fix of the spread itself is the PFD's gain (Loop, below).
- **V-to-I for the control path (tried, not kept).** A V-to-I whose drive carries four times
  the copy's current into Rv/4 (260u/0.5u drive against a 120u/1u copy), one tail steered
  between the input pairs, a weak-inversion multiplier bias with a start-up device, 0.2 pF at
  ga and a bypass across the copy's degeneration. In the AC deck at band 7 it removed the
  present V-to-I's peaking (ga and xa up to 15.4 dB at fast, 0.6 V, and 4 to 9 dB at tt)
  and lowered its noise at 10 kHz from 251 to 194 ppb/sqrt(Hz) (`v2i_noise`, tt), with ictl
  within 0.9% at 0.3 / 0.6 / 0.9 V. The lag at 3.16 MHz went only from 4.3 to 3.6 degrees at
  slow, 0.6 V and from 11.6 to 6.3 at slow, 0.9 V; tt 0.3 V and fast lagged slightly more.
  The 4:1 ratio rests on devices of different length, so it moves with process and
  temperature, and it was not run through the vco, model and lock benches; not kept. Tried on
  the way: a 1.2 or 2.4 kOhm zero resistor with the 1.9 pF (fast peak 12.7 and 22.9 dB), a 1:1
  undegenerated drive (fast peak 18 dB, noise at 1 MHz 41.0 against 31.9), a 480u/1u drive
  (slow 0.9 V lag 16.7 to 22 degrees), three times the amplifier's current (fold devices in
  triode), and Miller compensation from ga to xa (ictl peaked 2 to 3 times near 100 MHz).
  With Rv in rhigh as well, band_drift at tt fell from 19.4 to 11.5% (`vco_drift`), band 0
  moving up by up to 5.1% and band 4 down by up to 10.9%, so a V-to-I factor alone cannot
  cancel a drift whose sign changes with the band; the 728e2aa split of rhigh gave 45.4% on
  this ring.
- **Control path at slow, mended in the V-to-I and the replica loop.** In the AC deck (vcp
  through 50 ohm; phase at 3.16 MHz against that at 100 kHz) the circuits of 7acb205 lagged
  at slow, band 7, 0.6 V by 7.6 degrees at vgp: 1.6 in the V-to-I's current (ga), 2.5 in
  ictl's node, 0.9 in the band line and 2.5 in the replica loop. The V-to-I's loop also
  crossed 2.8 times higher at fast than at slow (44 and 123 MHz, 56 and 29 degrees, loop
  broken at the input pairs' gates), so vgp peaked by 13.1 dB at fast, band 7, 0.6 V, 6.5 dB
  at tt and 4.2 dB at slow, band 0. The pole that limits that loop is xa's (Rv with the input
  pairs' gates and the drive's drain), and the copy carries xa's capacitive current as a
  lead, so the current peaks wherever the loop's crossover nears that pole. What we kept:
  - a multiplier bias in place of the resistor from vdd (11 to 13 uA over the corners), which
    takes the crossover's spread from slow to fast from 2.8 to 1.7 times;
  - input pairs at a quarter of their gate area (same W/L), which takes most of the
    capacitance off xa (fast peaking from 10.5 to 4.1 dB, slow lag from 4.2 to 5.0 degrees);
  - the copy at four drive units into a diode of 44 units in the ring, so that ictl keeps
    its level (within 0.14% at 0.3, 0.6 and 0.9 V at tt, slow and fast; the current is 3.99
    times the former) and its impedance falls to a quarter; 0.22 pF at ga;
  - no Cc on the replica amplifier (slow, band 7 crossing from 58 to 120 MHz; at least 43
    degrees at bands 0, 3, 4 and 7, 0.3 and 0.9 V, at the three corners, least at fast,
    band 3, 0.3 V; fast, band 3, 0.9 V found no operating point in that deck);
  - band-line pass gates twice as wide again (the band line then lags ictl by 0.5 degree).

  At slow, band 7, 0.6 V vgp now lags 4.5 degrees at 3.16 MHz (ga 1.6, ictl's node 1.2,
  band line 0.5, replica loop 1.2), at 0.3 V 6.0 (8.7 before) and at 0.9 V 10.5 (15.6). The
  step's tau follows the band line's delay plus 1.25 times the replica loop's, because at a
  held vgp more tail current slows the ring, plus about 0.2 ns. The model bench at slow
  (commit a19c38d, `signoff sim`) reads control_pole 35.9 MHz (bands 0, 4, 7: 44.0, 41.7,
  35.9), phase_margin 59.0 degrees, bandwidth 2.82 to 3.68 MHz and jitter 9.54 ps; at tt
  54.8 MHz, 63.6 degrees and 14.4 ps, at fast 76.0 MHz, 61.0 degrees and 17.9 ps. The vco
  bench reads band_low 1.05 / 0.80 / 1.39 GHz, band_high 4.90 / 3.56 / 6.65 GHz and
  band_overlap 24.6 / 30.0 / 20.5% at tt / slow / fast. v2i_noise at tt reads 240, 72.9 and 25.5 ppb/sqrt(Hz) at 10 kHz, 100 kHz and 1 MHz
  (251, 79.9 and 31.9 before). The V-to-I draws 0.75 mA more at tt, 0.6 V. AC peaking of
  vgp at 0.6 V is now 0.9 to 2.1 dB at slow, 2.3 to 3.3 at tt and 3.7 to 4.6 at fast over
  bands 0, 4 and 7 (4.2, 9.1 and 15.9 dB at most before), so it stays above 3 dB at fast and
  at tt, band 0. Below that, slow misses 35 MHz with every V-to-I we tried, because its
  crossover still moves 1.7 times between the corners.
- **Band room at fast on a tie of the band search.** The same model run at fast reads
  band_room 3.4% (7.0% at cf2a5c4): at N = 31 the cold start keeps band 1, at vcp 0.84 V,
  where band 2 is nearer at the preset. Band 1 counts about 57 and band 2 about 71 against
  64 in the search's window, so the two distances tie near 7 and the search takes the lower
  band on a tie. Run through the loop model on that run's blocks, band 2's curve scaled by
  0.995 or 0.985 gives band 2 and 6.8%, and scaled by 0.99 gives band 1 and 3.4%; the
  control pole (50 to 90 MHz) does not move it. The choice rests on one count, so a
  shift of the curves by a fraction of a percent, from any block, turns it.
- **Control path, V-to-I variants (tried, not kept).** Each in the AC deck at band 7, 0.6 V;
  lag at slow and vgp's peaking at fast.
  - Copy at three units, 0.85 pF at ga and 0.13 pF of replica Cc with the full-size input
    pairs (commit f36a84e): 4.2 degrees and control_pole 38.1 MHz at slow (model bench), but
    10.5 dB at fast.
  - An RC filter at the copy's gate to cancel xa's lead (150 to 800 ohm): 800 ohm took fast
    to 2.8 dB but slow to 7.3 degrees; 300 ohm gave 5.0 degrees and 6.7 dB.
  - Input pairs at half of the kept W/L: their gm fell and slow lagged 6.1 degrees.
  - The bias's nmos ten times as wide at half the length, nearer weak inversion: the crossover still moved 1.68
    times from slow to fast, since the drive's gain and the input pairs' gm both rise at
    fast. A larger multiplier resistor (70 um) left it at 1.72.
  - A drive of 60u or 90u at 1u with the copy still four drive units: the same trade of
    slow lag against fast peaking (60u: 3.7 degrees at 5.9 dB), and with 60u ictl's current
    at slow, 0.9 V rose 3.4% as the drive neared triode.
  - The copy at six units, with and without twice the amplifier's current: the same trade
    (4.2 degrees at 4.3 dB; 4.8 degrees at 3.0 dB, which would give about 34 MHz).
  - 0.13 pF of replica Cc in place of none: 51 degrees at fast, band 0, 0.9 V against 45, but
    the slow crossing at 94 against 120 MHz, which by the step's relation above costs about
    2 MHz of control_pole at slow.
- **Control path at slow, mended with a lead into ictl.** With the partly rhigh Rv the model
  bench at slow read control_pole 32.2 MHz (tau 3.97 / 4.21 / 4.94 ns at bands 0 / 4 / 7,
  commit 8da5564), because at 125 C the V-to-I carries more current. A capacitor from vcp into
  ictl carries C*dvcp/dt past the V-to-I's loop, a zero that takes about C*Rv/4 off the step's
  delay. We ran the model bench's control decks by hand (circuits of daf3e9f with the lead,
  schematic) and the AC deck for vgp's peaking at fast.
  - 0.44 pF alone: band 7 at slow 4.38 ns, control_pole 36.3 MHz at slow and 93.0 at fast;
    at fast, band 0, 0.6 V vgp peaked by 4.0 dB at 316 MHz. Not kept, for its small margin at
    slow.
  - 0.6 pF alone: 4.17 ns, control_pole 38.1 / 72.8 / 102.5 MHz at slow / tt / fast, but vgp
    peaked by 6.3 dB at 316 MHz at fast, band 0, where the capacitor's current passes straight
    into the ring. Not kept.
  - 0.6 pF through 600 ohm: 3.5 dB at 316 MHz; through 1 kohm: 2.4 dB at 100 MHz, with the
    same lag at slow as without the resistor, which ends the lead near 265 MHz.
  - Kept (commit 99d9f41): 0.87 pF through 1 kohm of rppd, bottom plate on ictl. At slow, band 7,
    0.6 V vgp now lags 3.8 degrees at 3.16 MHz (5.0 before). At fast vgp peaks by 3.2 dB at most
    over bands 0, 4 and 7 and vcp 0.3, 0.6 and 0.9 V (band 0, 0.9 V, near 400 MHz), against
    4.3 dB before (band 0, 0.6 V, 100 MHz), and at 100 MHz, the reference frequency, ictl and
    vgp follow vcp 2.3 to 7.8 dB less than before at each of those points. The step's peak
    (eight cycles' frequency against the final step) is 1.07 to 1.10 at slow, 1.16 to 1.21 at tt
    and 1.23 to 1.28 at fast, against 1.08 to 1.10, 1.16 to 1.22 and 1.23 to 1.30 before. At slow, band 7, 0.9 V the lead helps little
    (vgp lags 12.9 against 13.1 degrees), since there the V-to-I's own lag holds.
  - The model bench reads control_pole 84.0 / 41.2 / 120.1 MHz at tt / slow / fast (bands 0,
    4 and 7 at slow: 54.9, 50.8 and 41.2), phase_margin 64.0 / 58.6 / 61.4 degrees and bandwidth
    1.49 to 2.04 / 2.91 to 3.88 / 1.42 to 2.08 MHz (`signoff sim` at commit 99d9f41, schematic).
    The vco bench on the same commit reads band_low 1.05 / 0.82 / 1.39 GHz, band_high 4.93 /
    3.74 / 6.74 GHz and band_overlap 24.5 / 31.6 / 20.6%, as at commit 2b2a059, since the lead
    carries no DC, and `vco_drift` reads band_drift 2.90 / 2.64 / 7.32% (met at tt and slow,
    missed at fast as before). `v2i_noise` at tt reads 254.7, 76.1 and 26.1 ppb/sqrt(Hz) at 10 kHz,
    100 kHz and 1 MHz, the same to four digits as its deck with the lead taken out.
  - The lead puts 0.87 pF on vcp beside the filter's 18.4 pF C2. The model bench measures the
    filter alone, so its rows do not see it. With 0.87 pF added to each run's filter admittance
    the loop model gives phase_margin 63.7 / 58.0 / 61.2 degrees and bandwidth 1.49 to 2.05 /
    2.92 to 3.88 / 1.42 to 2.08 MHz at tt / slow / fast.
- **A kick run that stops.** On these circuits the noise bench's kick run at slow stopped on
  "Timestep too small" at the start of its seventh kick (20.45 ns), with trap and with gear
  alike; a copy with that one kick 0.3 ps later ran through, but a retry with every kick 0.3 ps
  later stopped again at the same kick. With half the time step (0.75 ps) the run went through
  with the kicks as planned and as moved. A kick run that stops so is now made once more with
  half the step, and the first log is kept.
- **Oscillator noise.** Phase noise at 1 MHz on 3.2 GHz from the `noise` part of the model
  bench at tt (earlier circuits -84.9 ring, -86.1 V-to-I, -79.8 tail and replica loop, about
  -78 dBc/Hz together). Attempt 1, a quiet bias (swing reference behind a 400 kohm rhigh filter,
  replica load sixteen times the gate area, large degenerated amplifier) and the V-to-I at
  four times the current: -83.2, -92.7 and -86.8 dBc/Hz, -81.9 together (band 5, 0.6 V, tt).
  Attempt 2, the replica amplifier at four times its current, and attempt 3, a 0.75 V load drop
  for a larger swing: both broke the kick run's linearity check at tt (98% and 403%), so
  neither was kept and neither was run at slow or fast. The ring's own noise is now the
  largest share; it falls only with its current.
- **Band drift at fast.** On the circuits of daf3e9f `vco_drift` read 2.90 / 2.64 / 7.32% at
  tt / slow / fast (schematic, `signoff sim`), every band slower when hot at fast (-2.6 to -6.2%)
  and band 7 at 0.9 V worst. We ran the fast decks by hand (scratch copies of that run, the
  frequency from two or three periods after 2.5 ns, so within a few tenths of a percent of the
  bench's figures).
  - Band 7 at 0.9 V, hot, at fast runs near 2.6 mA a stage. The replica amplifier's output sat
    at its floor (vgp 0.43 V) and rep stayed 70 mV below vref, so the swing grew, and the tails'
    drains fell to 0.41 V, near triode. A narrower cascode bias diode (xmc1 1.5u in place of 4u,
    vcas about 0.1 V higher) took that point from -7.32 to -5.68%, a lower mirror three times as
    wide in the replica amplifier (xn1, xn2) to -4.95%, and both to -2.99%.
  - The low bands at fast follow the resistors' corner. Band 0 at 0.3 V with fast transistors
    read -2.82% with tt resistors, -7.29% with only rhigh at its fast corner and -1.55% with only
    rppd there. With the V-to-I's rhigh scaled to its tt value and the ring's left at fast it
    read -0.71%, and the other way round -5.21%. So the V-to-I's current, whose level and slope
    both follow rhigh's sheet resistance, sets most of it. No resistor network can part that
    level from rhigh's slope, but a share of rhigh taken in conductance (rhigh and rppd side by
    side) grows where rhigh is low and shrinks where it is high, the reverse of a share in series.
  - First try (commit 7c98421): r0 side by side at 81% rhigh conductance, with the cascode bias
    and the replica amplifier's mirror as above. `vco_drift` read 1.63 / 3.70 / 3.14% (tt, band 1
    at 0.6 V / slow, band 0 at 0.3 V / fast, band 0 at 0.9 V). Not kept, since slow now missed.
    By hand on those slow decks the wider amplifier mirror alone raised slow's drift by 1.1%
    at band 0, 0.3 V and by 1.2% at band 6, 0.9 V, and r0 at 79% lowered band 0, 0.3 V by 0.9%.
    Rv side by side as well (91.3% rhigh conductance) moved fast, band 0, 0.9 V from -3.16 to
    -2.71% and slow, band 6, 0.9 V from 3.23 to 2.88%. We left Rv in series, so that the vcp
    branch and its pole at xa stay as they are.
  - Second try (commit 4c07003): the ring loads' rhigh and rppd also side by side (11.4 and
    5.85 kOhm, 3.86 kOhm together, a third of the conductance in rhigh), and r0 at 79%. By hand
    this moved band 0 at fast by +2.7% at 0.3 V and +1.4% at 0.9 V, and at slow by -1.4% at
    0.3 V. `vco_drift` read 1.64% at tt (band 1, 0.6 V, from -1.64 to +1.34%), 2.63% at slow
    (band 6, 0.9 V, from -0.64 to +2.63%) and 2.38% at fast (band 7, 0.9 V, from -2.38 to
    +1.08%). The `vco` bench read band_low 1.06 / 0.83 / 1.41 GHz, band_high 4.98 / 3.85 /
    6.80 GHz and band_overlap 24.0 / 31.0 / 19.9965% at tt / slow / fast, so the overlap of bands
    0 and 1 at fast missed 20% (20.6% at commit 2b2a059). The `model` bench on that commit read
    bandwidth 1.51 to 2.07 / 3.06 to 3.98 / 1.42 to 2.09 MHz, phase_margin 63.7 / 57.6 / 61.1
    degrees, control_pole 54.4 / 32.0 / 74.5 MHz, band_room 9.3 / 9.7 / 8.6%, oscillator_noise
    -77.2 / -78.0 / -75.5 dBc/Hz and jitter 14.5 / 9.9 / 18.1 ps.
  - Kept: the second try with r0 3% higher (16.5 kOhm, the same 79% of its conductance in
    rhigh), with the lead of the control path beside it. Less offset current moves band 1's
    bottom down by more than band 0's top, so the overlap widens. `vco` reads band_low 1.03 /
    0.81 / 1.37 GHz, band_high 4.93 / 3.83 / 6.73 GHz and band_overlap 25.6 / 32.5 / 21.6%, and
    `vco_drift` reads 1.51 / 2.81 / 2.10% at tt / slow / fast (schematic, `signoff sim` on the
    merged circuits before their commit).

## Divider

- **No operating point for the whole chain.** Balanced CML inputs leave the TSPC counter half
  clocked. The counters have their own 1.2 V pin (``vdd_div`` on ``pll_core``), which the
  benches raise after the operating point.
- **Modulus path 400 to 440 ps at tt.** A slow cml2cmos and an inverter after the mc flip-flop.
  Fixed by faster followers and comparator, mc straight from its flip-flop and the other
  flip-flops on a delayed clock: 260 and 330 ps at tt, 335 and 424 ps at slow.
- **Timestep failures in npn13G2.** Steps above 8 ps end some cases with a NaN inside the HBT
  model. The divider bench holds 8 ps in the CML cases and 6 ps with the ring.
- **No operating point for ring and chain together.** The ring alone and the prescaler
  alone converge; together the kit's npn13G2 model reports a NaN in its temperature limiter,
  and gmin stepping, source stepping, the transient operating point (``optran``) and a larger
  gmin all fail at the fast corner. Raising the divider's 2.5 V supply after the operating
  point is no way out, because an unpowered prescaler clamps the ring through its
  base-collector junctions. Node voltages solved at 27 C, as in the vco bench, were not enough
  either: with the whole chain and the PFD load the 27 C solution itself failed at the fast
  and typical processes, and whether it converged changed with unrelated details (removing
  the PFD, vcp at 0.6 V, N = 24 or 31). We take the cause to be the chain's vdd, which is low
  at the operating point, so the cml2cmos followers and the counter nodes carry no current and
  are fixed only by leakage. The ring cases now add ``rshunt=1e9`` (1 GOhm from every node to
  ground) and start from their 27 C solution. That converged for N = 24 and 31 at all three
  processes, both at 27 C and at the corner itself, while a 1e10 shunt still failed at 27 C
  with the slow process and a 1e12 shunt with the typical one.
- **Divider bench past its time-out on a loaded machine.** All eleven cases ran in one
  ngspice process under the default 30 minutes. Each case is now its own run, so a case that
  fails is named and the others still give figures. The bench took 13 to 17 minutes at each
  corner on a machine shared with other runs and now has a time-out of 45 minutes.

- **fb edge of 164 ps into the PFD.** One 1u/2u inverter drove the 40 fF of route, and the
  whole ``pll_core`` at tt locked with -62.3 ps of static phase error, because the PFD input
  stage turns a slow edge into delay. The ``fb_edge`` bench showed a 193 ps rise and -35 ps
  from the input stages with the new PFD at tt. A taper of three inverters (1u, 4u and 12u
  NMOS) gave 41 ps at tt and 56 ps at slow, still -8 ps there. Five inverters with a fan-out
  of two give 33, 44 and 24 ps at tt, slow and fast against the reference's 24 ps, and the
  input stages then add -1.2, -4.6 and +1.2 ps (``fb_edge`` bench, schematic).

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
  and both crossings. Fixed in the bench by 1 MOhm from ``vcp_cl`` to 0.6 V. At that crossing
  the first point of one DC sweep still needed the fallback, which then converged and left the
  bench at 6.5 minutes; the four rail cases caused it, with their copy loops saturated by vcp
  50 mV from a rail, and without them every solve converged by gmin stepping. The rail cases
  and the closed-loop case now have decks of their own (``pump_rails``, ``pump_loop``), so the
  pump bench's DC sweeps no longer carry them; the pump bench has not been run at that crossing
  since. The split also takes the pump bench from about 3 to 1 CPU minute a run at tt, with its
  figures unchanged within 0.0001 fC and the rail currents unchanged.
- **Runt switch gates from the PFD nets.** The monitor loads ``up`` and ``dn``, and a locked
  pulse there reached only 1.04 and 1.02 V at tt (1.17 and 1.15 V without the monitor). The two
  switches then saw unequal drive, and PFD, pump and monitor together gave +1.06 fC per cycle at
  zero phase error against -0.18 fC without the monitor. Fixed by a two-inverter buffer in
  cp_core for each of ``up``, ``upb``, ``dn`` and ``dnb``: +0.24 fC with the monitor and +0.22 fC
  without. The small buffer devices add to the spread with mismatch: in 10 samples at tt the
  sigma of ``charge_300_fc`` rose from 0.23 to 0.56 fC.
- **Charge per cycle 4.4 times Icp near zero offset.** The gate buffers (1u/0.5u, then 2u/1u)
  were too weak for the switch, dummy and removal gates. An aligned pulse reached only 1.09 V
  on ``gdn`` and 1.12 V on ``gup``, so a short pulse came out shorter still and the switch
  node had not settled when it ended. The buffers are now 2u/1u and 6u/3u. The slope of the
  charge per cycle against the offset within +-10 ps fell from 175 to 128 uA, with 40.9 uA
  between 150 and 300 ps, and the pump moves 49 fC per ns of gate width difference (PFD, pump
  and monitor, tt, 127.4 uA with 2.5 ps steps). The rest is the PFD's (PFD, above). With this
  gain the loop model gives 7.3 to 9.0 MHz of bandwidth and 40 degrees of margin at tt. A
  filter of R = 1.94 kOhm, C1 = 249 pF and C2 = 12.5 pF would give 2.4 to 3.3 MHz and 60.5
  degrees in the model. The pump bench reads 0.003, 0.004 and 0.002% of mismatch and 0.46,
  0.67 and 0.58 fC of ``charge_max_fc`` at tt, slow and fast.
- **Static phase error with mismatch over 25 ps.** With the gain near lock now close to Icp, the
  pump's net charge per locked cycle shows as static phase error: 1 fC is about 24 ps. The
  ``pump_charge`` bench now adds four cycles of +-10 ps offset after the locked pairs and the
  lone pulses, and prints the gain near lock and the static phase error that each vcp's net
  charge gives at it (row static_phase_error_mismatch, 10 samples). On the circuits of 839cf03
  the worst sample read 29.4 / 20.9 / 32.8 ps at tt / slow / fast, with nominal charges of up to
  0.62 fC at 0.9 V and a charge sigma of 0.26 to 0.58 fC. With the dump buffer replaced by an
  ideal follower the sigma at 0.3 V fell from 0.45 to 0.23 fC (tt). The cause is the dump
  node: while both switches are off the UP source and the DN sink meet in vdump, and their
  difference of a few tenths of a microampere flows into the buffer's closed-loop output
  resistance of 15 to 24 kOhm, so vdump sits about 3 mV (sigma) off vcp, against about 1 mV of
  input offset. The switch nodes' charge share at each edge carries that error into vcp. Three
  attempts, each run with 10 samples at the three corners (run folders under /work/runs):

  | Attempt | Worst, ps, tt / slow / fast | Nominal charge at 0.3 / 0.6 / 0.9 V, tt, fC |
  |---|---|---|
  | 1. xrup 3.75u, xrdp 4.375u; the op-amp's mirror at 32u/4u and sinks at 20u/16u (input offset sigma 30% lower) | 26.7 / 21.3 / 22.6 | -0.037 / 0.018 / 0.172 |
  | 2. as 1 with xrdp 4.125u, and the bench's drivers sized as the PFD's output inverters | 21.3 / 25.3 / 18.1 | -0.125 / -0.067 / -0.025 |
  | 3. as 2 with xrup back at 3.5u (kept) | 19.9 / 23.9 / 16.2 | -0.213 / 0.071 / 0.037 |

  The pump benches' drivers had been 2u/1u inverters, while the PFD's output inverters are
  8u/4u. At slow the weak edges made the pump alone give 59 to 78 uA per picosecond near lock
  against 33 uA of current, which understated the static phase error there by up to 2.3
  times; with drivers as the PFD's the gain reads 36 uA at slow. pump_mismatch stayed at 0.81 /
  0.68 / 0.92% at most (attempt 1). The third attempt meets the row with 1.1 ps to spare at
  slow. The dump buffer with a low output resistance, which the cause calls for, is not built.

- **Balance judged at pulses the loop does not make.** `pump_charge` drove the pump with
  ideal 150 ps pulses through copies of the PFD's output inverters and read 0.157 / 0.201 /
  0.163 fC at most at tt / slow / fast, while the settling run of the lock bench read 5.12 /
  2.59 / 10.95 ps of static phase error. The bench now drives each of its three pumps with a
  PFD of its own (circuits/pfd.sp) loaded by a monitor and the 10 fF routes of pll_core, from
  reference and feedback edges: four aligned cycles, then four cycles with fb 10 ps late,
  early, early and late for the gain near lock. The lone-pulse cycles and the DC sweeps are
  gone, since no figure that a row reads came from them, and the bench prints the locked pulse
  width at the pins. On the circuits of 5000c13 it reads, extracted, nominal devices
  (`signoff sim` of the bench of 770ff1d; the 81 ns record cut the last offset window short
  of the measure's, so the figures were worked from pulses.dat by the same formulas):

  | Corner | Pulse, ps | Charge at 0.3 / 0.6 / 0.9 V, fC | Static phase error, ps | Gain near lock, uA |
  |---|---|---|---|---|
  | tt | 156.8 | 1.550 / 0.251 / 1.116 | -38.7 / -6.2 / -29.4 | 40.1 / 40.3 / 38.0 |
  | slow | 192.7 | 1.076 / -0.155 / 0.851 | -30.2 / +4.5 / -26.4 | 35.7 / 34.6 / 32.3 |
  | fast | 123.9 | 1.977 / 0.646 / 1.259 | -44.8 / -13.9 / -28.4 | 44.1 / 46.4 / 44.3 |

  At 0.6 V this agrees with the packet table of the lock bench (-6.5 / +2.95 / -15.6 ps) and
  with the settling run's 0.27 / 0.12 / 0.65 fC, and pump_charge fails its 1 fC limit at every
  corner. What differs from the old bench, at vcp 0.6 V in cycle 2:
  - UP against DN: none. up and dn cross vdd/2 within 0.1 ps of each other at both edges,
    and so do the switch gates.
  - True against complement: the monitor and its 10 fF route load up and dn but not upb and
    dnb, so the complements cross 36 ps (rise) and 26 ps (fall) before the true outputs at
    slow and 18 and 14 ps at fast. At the switch gates gupb leads gup by 40 and 38 ps at slow
    and 20 and 19 ps at fast. The ideal drivers of the old bench had no such skew. For that
    time each switch node is held by its pmos or its nmos halves alone, which pass pcs near
    vcp + 0.1 V and ncs near vcp - 0.1 V unequally, and the nodes swing by 20 to 46 mV.
  - Extracted routes in cp_core: up 0.9, upb 0.8, dn 0.9, dnb 0.8 fF, and 8.3 / 8.6 fF on
    each pair of gate lines, UP and DN alike. They are not the cause.
  - Charge shares: pcs carries 25.2 fF of wiring and the drain junctions of the whole pmos
    row (40.6 um2, 225 um of edge); ncs 16.7 fF and 13.2 um2, 79 um. A charge disturbance at
    an edge leaves the small ncs faster than the large pcs, so part of the pcs share returns
    after the switch has opened, and how much depends on the pulse width. The removal gates'
    tuned 7/8 and 33/32 pmos halves cancelled that at 150 ps and 20 fF a node only.

  Attempts, each `signoff sim` of pump_charge on the extracted pump with nominal devices
  (figures at vcp 0.3 / 0.6 / 0.9 V):

  | Attempt | Commit | tt, fC | slow, fC | fast, fC | Static phase error at 0.6 V, ps, tt / slow / fast |
  |---|---|---|---|---|---|
  | 0. 5000c13 | 770ff1d bench | 1.550 / 0.251 / 1.116 | 1.076 / -0.155 / 0.851 | 1.977 / 0.646 / 1.259 | -6.2 / +4.5 / -13.9 |
  | 1. removal gates equal to their switches (xrup and xrdp 4u) | working tree of 32a9774 | not run | 1.163 / -0.593 / 0.623 | 2.097 / 0.457 / 1.050 | - / +17.7 / -10.0 |
  | 2. as 1, with a cross-coupled pair (4u/2u inverters) between the buffers' middle nodes of each complement pair | working tree of 32a9774 | 0.241 / -0.543 / -0.005 | 0.386 / -0.578 / -0.252 | 0.347 / -0.359 / 0.079 | +13.4 / +16.7 / +7.8 |
  | 3. as 2, with 70 fF of MIM from ncs to vss | 32a9774 | 0.285 / -0.239 / 0.130 | 0.433 / -0.199 / -0.158 | 0.260 / -0.126 / 0.148 | +5.9 / +5.9 / +2.7 |
  | 4. as 2, with 120 fF (kept) | 5b739ea | 0.333 / -0.136 / 0.208 | 0.466 / -0.084 / -0.087 | 0.282 / -0.027 / 0.208 | +3.4 / +2.5 / +0.6 |

  Two bench-only trials settled the cause. With attempt 1's pump and a second monitor with
  its routes on upb and dnb, so that the PFD's outputs carry equal loads, the charge fell to
  0.616 / -0.459 / 0.104 fC at tt, 0.565 / -0.637 / -0.088 at slow and 0.834 / -0.203 /
  0.209 at fast, and the gates were still 15 to 19 ps apart at slow, the PFD's own skew. On
  the schematic pump (`--schematic`) at slow, a cross-coupled pair of 2u/1u left 16 and 15 ps
  of skew and 0.701 / -0.519 / 0.331 fC, and one of 4u/2u left 5 ps and 0.406 / -0.463 /
  -0.120 fC. With the drawn pair (attempt 2) the gates cross within 3.5 ps (rise) and 8.6 ps
  (fall) at slow and 1.8 and 4.3 ps at fast, and the pair adds about 32 ps of delay at slow, equal
  for UP and DN. The pulse width of 124 to 193 ps over the corners moves the charge at 0.6 V of
  attempt 4 by 0.11 fC only. The residue at 0.3 V, 0.28 to 0.47 fC, is what the pmos halves
  still pass unequally near the low end; it stays inside the 1 fC row.
  The capacitor makes the two switch nodes alike, and the removal gates now copy the switches
  exactly. It is larger than the difference in wiring and junction area alone suggests, so we
  sized it by the measured balance at 0.6 V, where the loop settles, at all three corners.
  On attempt 4 (5b739ea, extracted, `signoff sim`):

  | Figure | tt | slow | fast |
  |---|---|---|---|
  | pump_charge, fC, nominal, 0.3 / 0.6 / 0.9 V | 0.333 / -0.136 / 0.208 | 0.466 / -0.084 / -0.087 | 0.282 / -0.027 / 0.208 |
  | static phase error at the gain near lock, ps | -8.4 / +3.4 / -5.2 | -14.0 / +2.5 / +2.6 | -6.3 / +0.6 / -4.6 |
  | pump_charge_extracted_mismatch, 10 samples, fC | 0.180 to 1.217 (sample 3 at 0.9 V) | 0.188 to 0.847 | 0.177 to 1.006 (sample 3 at 0.9 V) |
  | static_phase_error_mismatch, 10 samples, ps | 4.5 to 29.2 (sample 3) | 5.4 to 25.07 (sample 3) | 4.0 to 22.0 |
  | pump_mismatch_extracted, 10 samples, % | 0.060 to 0.920 | 0.071 to 0.806 | 0.043 to 1.025 |
  | pump_recover, ns | 291 | 361 | 251 |
  | CPU of one nominal pump_charge run, s | 182 | 178 | 182 |

  The settling run of the lock bench at fast (`signoff sim signoff/grainlock.toml lock` on
  5b739ea, the extracted pump) reads 0.64 ps of static phase error against 10.95 ps before,
  with vcp held near 0.49 V; its packet table puts the balance at -0.36 ps. The pump bench
  gives +0.6 ps at 0.6 V and -6.3 ps at 0.3 V at fast. The lock bench at tt and slow was not
  run.
  Both mismatch rows miss, in sample 3 at each corner: 1.217 fC and 29.2 ps at tt, 25.07 ps
  at slow and 1.006 fC at fast, all from the pump at 0.9 V.
  At slow, sample 6 first stopped the measure: the PFD's mismatch made the UP pulse longer
  than the DN pulse by more than the 10 ps offset, so a DN-ahead cycle still had the wider UP
  pulse. The measure now asks that the signed width differences of the
  four cycles add up to the planned lead, at least 1 ps a cycle, which the gain's formula
  needs; a swapped lead is still refused. The slow figures above include sample 6 as the
  revised measure reads it from that run's own record (0.490 fC, 13.7 ps). Its samples now
  carry the
  PFD's and the monitor's mismatch as well, which leaves the UP and DN widths up to 7 ps apart
  at the pins, and the 120 fF raise the pump's share too: while both switches are off each
  switch node sits at vdump, so an offset of vdump from vcp puts (C_pcs + C_ncs) (vdump - vcp)
  into vcp at every cycle. The nominal charge at 0.3 and 0.9 V grew with the capacitor for the
  same reason (attempts 2 to 4). A dump buffer that holds vdump on vcp, which the failure on
  the static phase error with mismatch above already calls for, would remove both.
  A nominal pump_charge run costs about 3 CPU minutes on the extracted pump, against 4.3 for
  the old bench: eight cycles of 82 ns and 125 fine steps a cycle, against sixteen cycles of
  162 ns and 95, and no DC sweeps, pay for the three PFDs and monitors.
  The planted fault pump_dn_replica_drain, regenerated for the new cp_core, still applies and
  reads 81.9% on pump_mismatch_nominal at fast (`signoff sim` of the pump bench on a patched
  clone of 055a1a2); unpatched, that row reads 0.0020 / 0.0038 / 0.0014%.
  `pump_recover` keeps its drivers and ideal 150 ps pulses. Its figure is the time the dump
  buffer and the copy loops take to recover from a rail, which the PFD's edges do not set, and
  a PFD and a monitor for each of its two pumps over its 1.3 us record would add to CI's
  longest pump run.
  A fifth attempt put four cp_opamp followers in parallel on vdump, to quarter the output
  resistance that the UP and DN mismatch current meets there and to average the followers'
  offsets (`signoff sim` of pump_charge on the PFD of 9bdc9a2, extracted, a working branch
  not kept). The pump bench's dump offset fell to -0.61 to 2.19 mV over its 30 samples, and
  nominal pump_charge read 0.363 / 0.491 / 0.330 fC at tt / slow / fast, but the mismatch
  rows still missed: 1.061 fC and 27.9 ps at tt, 0.956 fC and 30.5 ps at slow (sample 5,
  at 0.6 V; fast was stopped after three samples, 0.502 fC and 11.4 ps). In that sample the
  UP and DN widths at the pins agree within 0.8 ps and vdump sits 0.3 mV from vcp, so neither
  the PFD nor the dump buffer explains it. What moves is the level at which ncs rests while
  both switches are off: 93.3 mV below vdump in sample 5 at tt against 87.2 mV nominal, set
  by the drop across the DN removal gate, which should equal the switch's. A mismatch
  between these minimum-length transmission gates times about 150 fF on ncs gives about
  0.9 fC, and over the ten samples at tt the charge at 0.6 V follows the ncs swing at about
  0.37 fC per mV. The three extra followers put 170 to 210 fF on vcp and 80 uA more on the
  supply, and fix nothing that the rows see, so they were not kept. The next step is in the
  switch nodes: longer or wider switches and removal gates, alike in every copy, so that
  their drops match, or less capacitance on ncs with the balance held another way.

- **Mismatch rows on the PFD's drive, attempts six to twelve.** None of them meets both rows with
  the nominal balance kept, so cp_core is unchanged. Every run below is `signoff sim` of
  pump_charge at tt with 10 samples on a working tree of e6df8a4, stopped early where the
  trend was clear. Figures are at vcp 0.3 / 0.6 / 0.9 V; "spe" is the nominal static phase
  error at 0.6 V.

  | Attempt | Netlist | Nominal, fC | spe, ps | Worst sample |
  |---|---|---|---|---|
  | 0. e6df8a4 as it stands | extracted | 0.336 / -0.133 / 0.213 | +3.3 | 1.080 fC, 27.8 ps (sample 5 at 0.9 V) |
  | 0. e6df8a4 as it stands | schematic | 0.337 / -0.066 / 0.201 | +1.6 | 1.289 fC, 29.6 ps (sample 6 at 0.9 V) |
  | 6. switches, removal gates and replica copies twice as wide (nmos 4u, pmos 8u, two fingers), dummies 2u/4u | schematic | 0.645 / 0.122 / 0.352 | -2.9 | 1.772 fC, 45.0 ps (sample 3 at 0.3 V), 4 samples |
  | 6a. as 6, the buffers' output stages doubled | schematic | 0.888 / 0.095 / 0.389 | -1.8 | 1.994 fC (sample 3 at 0.3 V), 3 samples |
  | 6b. as 6, both buffer stages and the aligner doubled | schematic | 0.725 / 0.083 / 0.280 | -2.1 | 1.981 fC (sample 6 at 0.9 V), 49.4 ps |
  | 6c. as 6, drawn (DRC and LVS clean) | extracted | 0.727 / 0.122 / 0.379 | -3.0 | 1.244 fC (sample 1 at 0.9 V), 1 sample |
  | 7. buffers' output stages 1.5 times as wide (12u/6u) | schematic | 0.368 / -0.120 / 0.220 | +2.8 | 1.291 fC, 29.7 ps, 7 samples |
  | 8. no xcn | schematic | 0.261 / -0.411 / 0.058 | +10.2 | 0.797 fC, 19.1 ps (sample 3 at 0.6 V) |
  | 8a. no xcn | extracted | 0.238 / -0.535 / -0.008 | +13.5 | 0.978 fC, 24.2 ps (sample 7 at 0.6 V), 9 samples |
  | 9. xcn 90 fF (7.8 um square) | extracted | 0.309 / -0.183 / 0.172 | +4.6 | 1.012 fC, 26.0 ps (sample 5 at 0.9 V), 5 samples |
  | 10. xcn 60 fF (6.3 um square) | extracted | 0.279 / -0.259 / 0.117 | +6.5 | 0.555 fC, 14.0 ps, 3 samples |
  | 11. as 6, no xcn | schematic | 0.881 / -0.183 / 0.566 | +4.3 | 0.898 fC, 1 sample |
  | 12. as 6, xcn 60 fF | schematic | 0.692 / -0.008 / 0.360 | +0.2 | 1.713 fC, 42.2 ps, 8 samples |

  Attempt 8a at the other corners (extracted, 10 samples each): nominal 0.397 / -0.561 / -0.239 fC
  and +15.8 ps at slow, 0.354 / -0.353 / 0.060 fC and +7.9 ps at fast; worst 1.123 fC and
  31.8 ps at slow (sample 2 at 0.6 V, five samples over 25 ps), 0.709 fC and 15.9 ps at fast.
  So without xcn the DN excess at 0.6 V fails both rows at slow as well as the balance.

  Two trials drove the removal and switch gates apart, with xcn gone: output-stage nmos 2u
  (rising edges 12 ps ahead of falling ones), nominal 0.658 / -0.480 / -0.179 fC and 1.146 fC
  in 7 samples; and with the input-stage pmos 2u as well, 0.864 / -0.868 / -0.426 fC and
  2.270 fC in 5 samples.

  What the runs show:
  - The worst sample of e6df8a4 at tt is sample 5 at 0.9 V, not 0.6 V. A copy of its deck that
    writes the nodes shows vdump 3.1 mV above vcp against -0.4 mV nominal, and the charge moves
    from the nominal 0.213 to 1.080 fC, about 250 fF times the offset, which is the capacitance
    of pcs and ncs together. The dump offset still sets the worst sample whenever xcn is in
    place.
  - Wider switches lower the drop mismatch but move the nominal charge at 0.3 and 0.9 V by +0.3
    to +0.6 fC, where one half of each gate carries a large channel charge. Their spread at the
    ends grows too, so every wide variant is worse than e6df8a4.
  - Without xcn the spread at the ends collapses (schematic, 0.3 V: 0.075 to 0.72 fC against
    -0.26 to 1.23), but the pump gives 0.4 to 0.55 fC more DN charge at 0.6 V. At vcp 0.6 V
    neither half of a switch or removal gate conducts while the gates are between about 0.24 and
    0.96 V, so at each switching edge the source displaces its node by about 1.2 fC (ncs falls
    40 mV on the schematic without xcn). ncs (about 40 fF drawn) recovers from vcp within the pulse;
    pcs (about 75 fF) does not. xcn evens the two recoveries, which is why its value is set by
    the balance.
  - Rising edges ahead of the falling ones replace the dead band by an overlap in which both nmos
    halves conduct; ncs then rises by 35 mV (schematic) instead of falling, and the slow falling
    edges add charge of their own, so the balance gets worse.
  - Switching off the mismatch of one group of devices (mm_ok=0) in copies of sample 5's deck
    moves its 0.9 V charge from 1.080 fC to -0.467 (switches, dummies and removal gates), 0.385
    (buffers and aligner), 0.516 (op-amps) and 0.019 fC (cp_bias). The shifts are not additive,
    so no single group owns the spread.

  The next step is a dump buffer with a lower closed-loop output resistance, so that the UP
  and DN difference current no longer moves vdump, together with a balance between pcs and
  ncs that does not rest on xcn, for example removal and switch gates driven from separate
  edges so that no dead band is left at mid-rail.
- **Offset cycles of `pump_charge` without their breakpoints (not mended).** The deck builds
  its breakpoint list with `set corners = ( $corners ... )` over 8 cycles of 125 points, but an
  ngspice word list holds at most 998 words (a standalone ngspice test), so 502 of the 1000
  `set` lines fail with "set: too many args", which the bench does not treat as an error.
  Only the four aligned cycles get the 5 ps breakpoints (all but the last two points of the
  fourth); the four +-10 ps cycles that give the
  charge gain near lock, and so `static_phase_error_mismatch`, run on the simulator's own step
  control (at most 200 ps). Fix, not made yet: write the breakpoint source into the netlist, as
  `benches/blocks.sh` and `benches/lock_run.sh` do, and run the pump's rows again.
- **No operating point at ss, 1.14 V, -40 C.** `pump_charge` (`signoff sim --corner slow --at
  temp=-40`, commit f2a1337) fails its transient operating point there, where its `.ic` holds
  the PFD's flip-flops reset. A scratch deck of the same blocks (two PFDs, each driving an
  extracted pump with a monitor as load) failed the same way with `.ic`, converged in a plain
  `op`, and ran at that point once the PFD was held through its `hold` input instead. Fix,
  not made yet: the same change in `pump_charge`, before the pump's crossings are run.

## Drawn pump

- **Guard rings joined only through the substrate.** cp_bias had two ptap rings and two ntap
  rings that met only through the substrate or the well, and LVS refused the devices inside one
  of each ("reaches the rest of its net only through the well or substrate"). Each pair is now
  joined with Metal1.
- **Implant and metal spacing.** The first DRC runs found pSD.b between two ptap rings and
  between resistor heads and pair dummies, M1.b notches at guard-ring corners and at the switch
  gate heads in cp_core (36 hits), and one Metal2 pad too small for its via (M2.d) in cp_opamp.
  The gaps were filled or widened. The kit's MIM PCell is named cmim, not cap_cmim; the
  extracted device is still cap_cmim.
- **Switch node above its allowance.** The first cp_core had 29.0 fF of wiring on pcs and
  18.2 fF on ncs, against the 20 fF the schematic allowed. Gathering both on short Metal4 tracks
  brought them to 25.2 and 16.7 fF; 10.7 fF of pcs is coupling to pg and pfix from the drain
  strips of the interdigitated row, which routing cannot remove. The pump's net charge per
  locked cycle with mismatch then read at most 0.56 fC at slow and 0.71 fC at fast (extracted
  layout, `signoff sim` with 10 samples), inside 1 fC, so the removal devices were not retuned.
- **Circuit fault not caught.** The first patch of `pump_dn_replica_drain` wired drain strip 6
  of the DN row to ncs. Its via stack met the Metal3 riser that brings b2 up from the fixed
  row at the same x, so b2 and ncs were shorted, the replica followed the source and
  pump_mismatch_nominal read 0.21% at fast, inside 2%. The patch now moves strip 4, under the
  ncs riser, and the row reads 81.9% at fast (`signoff sim` on a patched copy).
- **Extracted pump three times slower.** The extraction gives one device a finger, with every
  dummy, so a pump has 335 MOS in place of 141. A `pump_charge` run takes about 4 CPU minutes
  at tt beside seven other runs, where the schematic took 63 s of wall time. A longer maximum
  step between pulses (250 ps for 50 ps) saved only 20% and moved the gain near lock by 0.4%,
  so it was not kept.
- **Recovery bench at 12.5 minutes a run.** The first `pump_recover` deck ran 1.4 us with 50 ps
  at most between steps and took 766 s at tt in the first CI run of the configuration. At 1.3 us
  and 200 ps it reads the same 281 ns at tt (`signoff sim`) in under four minutes.
- **Loop filter missing from the pump's configuration.** `pump_charge` placed the loop filter
  by name, and the analog configuration lists only the three pump blocks, so all 33 of its runs
  stopped on "unknown subckt" in the first CI run of that configuration. The deck now includes
  the filter's file; where the filter is a listed cell, signoff puts its own copy in place.
- **Layout scripts colliding under make -j.** The kit's PCell library writes its preprocessed
  modules under fixed names in the temporary folder and deletes them after loading, so three
  scripts at once failed with "No such file or directory: /tmp/pnpMPA_code_pre.py". Each script
  now runs with a temporary folder of its own.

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
  | slow | 1.97 to 2.91 ps | 1.97 to 2.91 ps | 36.6 ps | 0.31 V |
  | fast | 1.97 to 2.91 ps | 1.97 to 2.91 ps | 31.7 to 36.6 ps | 0.53 V |

  The slow line is the `monitor` bench at slow with 5 samples rerun on the circuits of commit dded6bf
  (`signoff sim signoff/grainlock.toml monitor --corner slow --samples 5`): monitor_plus and
  monitor_minus read 1.97 to 2.91 ps, worst 2.91 ps; an earlier table here gave 6.86 ps for it,
  which no run of these circuits reproduces.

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

## Loop

- **Loop four times faster than planned.** The loop model's first run gave 9 to 13 MHz of
  bandwidth and 16 to 32 degrees of phase margin at tt and slow (model bench), against 1 to
  4 MHz and 55 degrees. The PFD and pump deliver 3 to 6 times Icp of charge per picosecond of
  offset within 10 ps of lock (PFD and Charge pump, above), and the filter had been sized for
  Icp alone. The lock bench's settling run bears this out: on the 250 ps step the model with
  the measured charge table came within 10.8% of it at tt, and within 32% with an ideal 40 uA
  pump in its place. With the pump's gate buffers fixed the gain is 3.1 Icp at tt, 6.0 at slow
  and 2.9 at fast. A filter of 2 kOhm, 240 pF and 12 pF, sized for tt, gave 2.5 to 3.4 MHz and
  60 degrees there but 5.2 to 6.0 MHz and 46.9 degrees at slow. The filter is now 1.2 kOhm,
  434 pF (65 plates) and 15.6 pF: 1.5 to 1.9 MHz and 64.8 degrees at tt, 3.2 to 4.0 MHz and
  60.6 at slow, 1.2 to 1.5 MHz and 60.0 at fast, for 0.30 mm2 of cap_cmim against 0.056 before.
  The PFD itself is the proper fix and stays open. With the oscillator's control path in the
  open loop the filter was later scaled to 1.04 kOhm, 509 pF and 18.4 pF (Oscillator,
  bandwidth at slow), about 0.35 mm2 of cap_cmim.
- **Model against the settling run, 33.5% at slow.** On the 250 ps step the model leaves the
  slewing part about 80 ns before the transistors do at slow (9.8% at tt, 7.2% at fast; lock
  bench on commit 5f9e173). The charge table is measured one packet at a time after 150 ns of
  quiet, while after a large packet the pump carries about 5% of it into the following cycles
  (1.1 ps of memory after 80 ns at slow), so the memoryless model gives too much charge while
  the offset is large. Open: the model needs the pump's memory.

  On the circuits of 974ad75 the settling run's charge per cycle, taken from the filter's
  two capacitors, fell to 0.845 of the isolated packet's at slow once the same large lead had
  come for a few cycles (0.88 at tt and fast), and model_agreement read 13.3 / 31.0 / 9.9% at
  tt / slow / fast. The packet bench now adds two trains of eight equal packets (+200 and
  -200 ps), and blocks-loop fits a memory to them: each packet costs the packets after it a
  share of its own charge, decaying each period. The fit gives 5.5% and 23.7 ns at tt, 3.4%
  and 41.7 ns at slow, 10.1% and 12.5 ns at fast (packet decks run in the lock bench's run
  folders of those corners at vcp_lock, commit b83c75f). With it the model against the same
  settling runs reads 2.8 / 10.5 / 3.0%. The linear model (bandwidth, margin, jitter) does not
  take the memory.
- **Filter sized for the old gain, 0.7 to 1.1 MHz.** With the PFD of commit ddc275d the charge
  gain near lock fell to 55.9 / 47.2 / 61.0 uA at tt / slow / fast, against 128 / 202 / 118 uA
  before. On the filter of 1.04 kOhm, 509 pF and 18.4 pF the model bench then read 0.73 to 0.93,
  0.72 to 0.86 and 0.83 to 1.13 MHz, with 54.1 / 57.7 / 52.1 degrees (bandwidth_low and
  phase_margin missed). We sized the new filter in the loop model on those three runs' blocks,
  over R of 2.0 to 3.2 kOhm, C1 of 60 to 250 pF and C1 / C2 of 15 to 50: the margin rises with
  C1 and with C1 / C2, and the bandwidth spread over the corners is now 1.6:1. The filter is
  2.9 kOhm, 200 pF (30 plates) and 4.4 pF, 0.136 mm2 of cap_cmim against 0.35. The model bench
  on it reads 1.71 to 2.38 MHz and 68.5 degrees at tt, 1.80 to 2.32 MHz and 67.8 at slow, 1.91
  to 2.89 MHz and 67.6 at fast, more than 10% inside 1 and 4 MHz at every corner (`signoff
  sim` on the circuits of ad5e218). The preset's time constant on the smaller filter is 1.4 us
  at tt, so the sequencer now holds the preset for 1024 reference cycles (7.1 time constants at
  tt, 5.3 at slow) in place of 2048.
- **Sign check against the end window's mean.** A cycle's charge was judged against the
  offset's mean over the last ten cycles, which is the balance point only once the run has
  settled. In the transistors-alone runs of cef753a the phase was still moving at 2.5 us
  (+124 ps at tt), and the check counted 36, 30 and 54 cycles whose charge had the sign the
  pump should give, because their offsets lay between the balance point and that mean. The
  check also added up each cycle's charge with 80 pF and 4 pF, the capacitors of the first
  filter. Where a run does not give its settled offset, the balance point is now fitted as the
  zero of a straight line through the charges of the cycles within 150 ps of lock, and a line
  that does not rise leaves the window's mean, against which a correction of the wrong sign
  counts. The capacitors come from an AC fit of the filter in the same run folder. Unit tests
  hold a frequency transient (no error, two with the old reference) and a reversed correction.
- **Jitter over 8 ps at every bandwidth the rows allow.** Three attempts on the loop's side,
  each the loop model's estimate on blocks measured on the schematic at tt / slow / fast
  (model bench runs on the circuits of ad5e218; attempts 2 and 3 scale that run's fitted
  filter in `loop_model sweep`, R up and both capacitors down by the same factor):

  | Attempt | Bandwidth, MHz | Jitter, ps |
  |---|---|---|
  | 1. filter of 2.9 kOhm, 200 pF, 4.4 pF (kept) | 1.71-2.38 / 1.80-2.32 / 1.91-2.89 | 12.6 / 11.7 / 14.1 |
  | 2. R 1.2 times higher, fast's highest point at 3.57 MHz | 2.06-2.93 / 2.22-2.89 / 2.29-3.57 | 11.3 / 10.5 / 12.6 |
  | 3. R 1.6 times higher, past bandwidth_high | 2.85-4.18 / 3.15-4.15 / 3.14-5.11 | 9.5 / 8.9 / 10.6 |

  The tail bank and replica loop give about three quarters of the variance at every corner,
  and the oscillator's own noise has to fall (oscillator_noise, -86 dBc/Hz) before the jitter
  row can be met. Attempt 2 leaves fast's highest bandwidth 0.8% from the 10% room kept
  below 4 MHz and gains 1.3 to 1.5 ps, so it was not taken.
- **Search before the preset settled, with the larger filter.** The preset's 7 kOhm Thevenin
  source on 450 pF has a 3.2 us time constant, so after the 256 reference cycles the logic
  waited, vcp still sat near 0.45 V at tt and the logic testbench's slow N = 32 cold start
  chose band 7 with a count that set the fault. The sequencer now holds the preset for 2048
  cycles (6.5 time constants) before it counts.
- **Lock bench stopped in its band curve at slow and fast.** ngspice found no operating point
  for the ring with the whole divider chain at some bands (npn13G2 NaN in its temperature
  limiter). Each band is now its own deck with nodesets from that band's operating point at
  27 C. Bands 6 and 7 at fast have no operating point even at 27 C, so the coarse search climbs
  from band 0 and stops at the first band above 3.2 GHz (band 1 at fast, band 7 at slow).
- **Whole core without an operating point at slow and fast, also at 27 C.** With vcp free the
  27 C solve failed too. The nodesets now come from the first point of a transient at 27 C,
  where the ``.ic`` lines hold vcp and the PFD's reset state.
- **Stray DN before the first reference edge (slow).** The counter supply rose in 0.3 ns and fb
  glitched to 0.69 V while the counters woke, so DN was set at 1.4 ns and held until the
  reference started, pulling vcp down by 24 mV. A 3 ns rise kept the glitch at 0.11 V (slow)
  and 0.25 V (fast) with the first counter output stage.
- **Wake glitch back with the tapered fb stage.** The five-inverter taper amplifies the
  counters' undefined state while their supply rises. With a 3 ns rise fb crossed vdd/2 at
  every corner (0.75 V at tt) before the counters settled, also with the ring held still
  until the supply was up, and a 10 ns rise still took it to 0.57 V at slow. In the product the preset holds the PFD in reset through start-up,
  so the bench now does the same: an 8 ns wake run holds the preset while the counters wake,
  and every deck with the counters running resumes from its end. A resumed deck keeps the
  PFD's, the divider chain's and the ring's stage nodes from that state and solves the rest
  at its own vcp, because the preset pulls vcp towards vdd/2 meanwhile (34 mV at slow in
  8 ns).
- **Resumed deck set DN at the start (fast).** With only the divider and the ring taken from
  the wake run, the operating point left the PFD's flip-flop armed while fb was high, DN was
  set at 0.3 ns and vcp fell 55 mV before the first reference edge; the ten cycles then
  drifted by 172 ps with one sign error. The PFD's own state is now taken from the wake run
  too, so it leaves reset as it does when the preset is released: 22.6 ps of drift and no
  sign error at fast.
- **First divided period after waking is 33 cycles at slow.** Aligning the reference to that
  edge put a 292 ps step into the second cycle. The reference is aligned to the first period of
  exactly 32 cycles, and each divided edge ahead of it gets a reference edge of its own.
- **Ten cycles started off frequency.** The vcp correction came from the ring's frequency
  between 1.5 ns and the first divided edge, about eight ring cycles with DN pulling vcp, and
  the offset ran 140 ps over the ten cycles at fast. The pre-run now keeps the counters
  unpowered and counts the ring for 12 ns, and the drift over the ten cycles is 23 ps at fast.
- **Reference lead 16 ps short.** The hold run placed the reference source's pulse start, not
  its vdd/2 crossing at the PFD pin, 20 ps ahead of the settled offset. The lag is now measured
  in the settling run and taken off.
- **Stand-in fb far faster than the counter's.** The settling run drove fb with a 17 ps edge
  while the counter's fb rises in 164 ps at tt, and the PFD's input stages turn a slow edge into
  delay, so the settling run read -15.5 ps against -62.3 ps for the whole core on transistors.
  A tanh edge fitted to the measured 10-90% times read -48.4 ps, because the real edge is
  asymmetric (38 ps from 80% to 90% against 17 ps from 10% to 20%). The stand-in now replays the
  measured rise and fall at the fb pin on the divided phase, to within 1.5 ps at every level
  from 10% to 90%, and reads -54.7 ps at tt.
- **Static phase error from fb's edge.** With the replayed edges the settling run read
  54.7 ps at tt, 74.4 ps at slow and 30.0 ps at fast, against 25 ps, while the counter's output
  stage drove fb with 164, 229 and 115 ps edges (10-90%). The filter and the preset switch
  leak 0.2 nA from vcp at slow, worth 0.05 ps, so the fix lay in the counter's output stage.
  With the tapered stage (26, 36 and 20 ps edges) the settling run reads 3.4, 9.5 and 6.0 ps.
  The whole core on transistors alone (``make lock-full``, 2.5 us at tt, commit 25e9a14, with the
  NAND PFD and the third monitor) then read 2.8 ps, against 3.7 ps for the settling run of the
  same design, with fb's edges at the PFD pin 26.4 ps rising and 24.0 ps falling.
- **Stand-in edge 30 to 60% slower than fb.** The 200 ohm source and the fb pin's 40 fF add
  about 20 ps of RC time, which a single linear correction of the replayed edge could not
  take out once the counter's edge fell to 20 to 36 ps. The source edge is now scaled from
  short trials by a quadrature fit of source edge and pin time, and the settling run sets
  ``chgtol=1e-16`` as the pump bench does.
- **Divider ring case without an operating point.** In the CI run of 2206fd9 the
  27 C pre-run of the divider bench's ring case at N = 31 (band 7, vcp = vdd, the ring's
  ceiling) gave NaN in the npn13G2 temperature limiter and gmin stepping failed, at tt and
  slow, so divider_ratio had no figure there. Cause: Newton from zero on the ring and the
  chain together, with the chain's vdd at 0 V and its nodes held only by the 1 GOhm shunts.
  Copies of that deck that differ only in the kick capacitor (4 to 7 fF), the shunt (1 to
  10 GOhm), N (24 or 31), the PFD's hold or without the PFD failed at random, in about one
  deck in five, at every corner, so the NAND PFD was not the cause; the source cases and the
  ring alone converged in every copy. Fix, in the bench: the ring case's 27 C point now starts
  from nodesets made of the chain's nodes as the source case at the same N solves them and
  the ring's nodes as the ring alone solves them (37 of 39 such copies converged, and the
  deck's own at every corner), and a pre-run that still fails is solved once more with
  `option noopiter`, straight into gmin stepping. The circuits are unchanged. divider_ratio
  is 0 at tt, slow and fast again (``signoff sim ... divider``, 11.1 / 11.1 / 14.4 CPU
  minutes).
- **KLU for the lock bench's decks, not kept.** We tried KLU to shorten the lock bench's wall
  time (tt, lock bench run folder of commit 7acb205). On the resumed whole-core deck of the
  first divided period ngspice stopped at once, because KLU cannot add the matrix elements
  that the deck's ``.nodeset`` lines need. On the settling run's circuit it gave no gain: 25 ns
  of the stand-in trial took 17.4 s of CPU with KLU and 17.1 s without. The decks keep the
  default solver, and the bench runs its independent decks side by side instead.
- **Whole core without an initial operating point at tt on the faster control path.** On the
  circuits of commit 2aacbed the lock bench's first resumed deck (the divided clock's first
  period) stopped at tt with "Transient op failed" and "initial timepoint: trouble with
  xpll.xvco.xqr": gmin and source stepping failed, and so did gear, a 1 ps first step and
  itl4 = 100. The same deck with gmin raised to 1e-10 S solved its operating point. At slow and
  fast the deck ran as it was. The resumed whole-core decks (`first`, `hold`) now run once more
  with that gmin where the first try fails so, and keep the first log; 1e-10 S at 1 V is 0.1 nA,
  some 1e-18 C a reference cycle against the 0.1 fC charge tolerance. The lock bench with this
  fallback had not been run at tt when this was written.
- **Forced steps lost past 1 us.** The settling run's forced steps (4 ps around every reference
  edge), the packet deck's (5 ps) and the hold run's reference delay were printed with `%.5e`,
  which resolves only 10 ps past 1 us. ngspice then warned of non-increasing PWL points 20,100
  times in the settling run and 1,180 times in the packet deck, the settling run's measured
  window near 2.4 us ran on steps of about 10 ps, and the hold run's reference lead was rounded
  to 10 ps. All three are printed with `%.7e` since commit 8da5564, and the lock rows
  of the README come from runs after that change.
- **CI past an hour.** The CI run of commit 9336f79 took 78 minutes on 8 cores, against 60
  for the run of daf3e9f. The lock bench is the longest part: with the settling run's steps at
  4 ps (since 8da5564) it takes 54 to 67 CPU minutes a corner, the settling run alone about
  31 minutes of wall time, and signoff started it 15 minutes into the run, after the vco and
  divider benches. On the circuits of bafda29 the band curve at tt also found no 27 C operating
  point at bands 0 to 3 without node shunts, and each band spent about 4 minutes on the two
  tries before them. Mended in three parts, each run with `signoff sim` on the circuits of
  974ad75 beside seven other ngspice runs:
  - The settling run stepped 4 ps around every rising and every falling reference edge and at
    most 20 ps elsewhere. The falling edges act on no pump pulse, so they are now stepped only
    over the last ten cycles, where the stand-in's rise and fall are measured, and the step
    elsewhere may reach 100 ps. Over the first 200 ns at tt this took 55 s of CPU against 98,
    with the divided edges within 0.015 ps and vcp within 1 uV of the old run. The whole lock
    bench then took 26.9 / 28.3 / 27.1 CPU minutes at tt / slow / fast against 42.6 at tt
    before. At tt drift moved from 0.0221 to 0.0223 ps and static phase error from 0.1132 to
    0.1129 ps, against the bench's run before the change; at slow and fast, against the CI run
    of 9336f79, drift read 0.188 and 0.197 ps (0.183 and 0.198), static phase error 3.97 and
    1.14 ps (the same) and model_agreement 31.0 and 9.9% (30.9 and 9.9). Count and sign
    errors stayed 0 and power 27.46 mW at tt.
  - The spur read -80.7 dBc at tt on the new steps against -100.2 before, from a control
    ripple of 10.7 uV against 1.1. The waveform had not changed: the trapezoid rule on
    v cos(wt) let a share of the 0.55 V level through on uneven steps. `tone_amplitude` now
    integrates the waveform's straight lines exactly, and both runs read 0.83 uV, -102.9 dBc,
    at tt (-91.3 at slow, -99.4 at fast). A unit test with a triangle on 4 and 100 ps steps
    holds it to 0.1% (the trapezoid rule read 222 uV at twice its frequency, where there is
    none).
  - The 27 C tries. A plain try failed at bands 2, 3, 5 and 7 of the vco bench at tt and the
    node-shunt try at none, but the shunt try failed at bands 1, 4 and 6 at fast, where the
    plain one solved every band. A try that fails spends 30 to 60 s in gmin and source
    stepping, one that solves 1 to 3 s. Both now run side by side and the first to solve gives
    the nodesets: the vco bench read the same figures to every printed digit at tt and fast,
    in 4.3 and 5.3 CPU minutes against 6.6 and 7.0. At tt vco_drift took 5.7 CPU minutes
    against 8.3 and the model bench 9.4 against 12.8; where a point now came from the other
    try, a figure moved in its fifth digit (band 5's drift, control_pole 83.8492 to 83.8493 MHz)
    and the divider comparator's noise by 1.3%, and every row read as before.
  - A clean-clone `.ci/run` of commit f05c6bb with these three mends took 60.4
    minutes, with three other ngspice runs beside it for its first 25 minutes. signoff starts
    the benches in the order of the rows that read them, so the lock bench waited for the
    pump's 30 mismatch samples, each of which also ran the locked-pulse transient (90 to 160 s
    a sample under that load) though its row reads only the DC sweeps; the lock bench started
    16 minutes in. The transient now runs in a bench of its own, `pump_charge`, at nominal
    devices for the pump_charge row, and a sample takes about 3 s. The CI run of b8c1327 then
    started the lock bench 7 minutes in and ended in 43 minutes, 40.5 for the rows and 1.9 for
    the faults, about 310 CPU minutes in all.

- **Pump runs starved at nice 10 in CI.** `make signoff` ran the pump's configuration at nice 10
  beside the loop's, each with a job slot for every core, so that the lock bench, the longest
  chain, kept its cores. In the clean-clone run of c71497a the loop's configuration ended 57.0
  minutes in and the pump's 61.6, but the first `pump_charge` runs, about 3 CPU minutes each,
  got so little CPU while the loop held every core that three nominal runs and five samples
  at tt passed signoff's default limit of 30 minutes for one run, and the pump's configuration
  failed. The pump's benches now allow 120 minutes a run. No whole CI run was made after the
  change.

- **CI still at 62 minutes.** With the pump's runs allowed 120 minutes, the clean-clone CI of
  aab031f passed in 62.4 minutes, over the hour that leaves room for the flow. Its 465 CPU
  minutes alone need 58 minutes on 8 cores. Most of the settling run's points were not where its
  comment put them: ngspice starts each step after a breakpoint at a tenth of the gap to the next
  one and at most doubles it, so a breakpoint every 4 ps made steps of 0.4 to 1.6 ps, and three
  quarters of the points at slow lay in the 450 ps windows around the rising reference edges. Three changes, each checked
  against the runs of the CI of c71497a (its decks rerun beside six other ngspice runs):
  - The settling run's breakpoints every 8 ps give steps of 0.8 to 3.2 ps. The settling decks of
    that CI at slow and fast, rerun with only this change, took 137,438 and 112,871 points
    against 214,004 and 174,272, and read a static phase error of 2.473 and 0.519 ps against
    2.453 and 0.499, drift 0.380 and 0.156 ps against 0.344 and 0.128, and the spur -83.9 and
    -88.0 dBc against -84.1 and -88.0. The stand-in's edges moved by 0.7% at most; the bench
    scales them afresh on the same steps.
  - The packet deck's step may reach 1 ns in its 150 ns gaps, where it was held to 200 ps. At
    slow it took 42,050 points against 52,760, moved no packet by more than 0.3%, the pump's
    memory fraction from 0.0449 to 0.0442 and its time from 48.3 to 50.1 ns.
  - `pump_charge`'s step may reach 200 ps between the pulses, where the print step held it to
    50 ps. At tt, nominal, it took 3,742 points against 4,745 and 12% fewer iterations, and the
    charges moved by 0.001 fC at most.
  The loop's configuration now gets three job slots in four cores, about its share of the CPU
  minutes, and the pump's keeps a slot for every core at nice 10, so that it runs on the last
  quarter throughout rather than mostly after the loop's ends.
  The clean-clone CI run of 736cbf9, with all three and the split, passed in 56.7 minutes and
  about 424 CPU minutes (312 for the loop's configuration, 112 for the pump's); the loop's
  ended 52.9 minutes after the sign-off started and the pump's 56.2. The lock bench took 38.2 /
  43.8 / 35.8 CPU minutes against 47.5 / 54.0 / 45.2, and its rows read a static phase error
  of 2.12 / 2.52 / 0.60 ps (2.04 / 2.45 / 0.50 before) and fb_edge_match 0.20 / 0.32 / 0.71%
  (0.43 / 0.43 / 0.04). `pump_charge` saved only 3% of its CPU minutes under that load.
  A second clean-clone run, of e8fe594 (documents changed only), took 58.4 minutes and 437 CPU
  minutes, the configurations ending 54.5 and 58.0 minutes in, so the run-to-run spread is
  about 3% and less than two minutes remain under the hour.
  In that run `pump_recover`'s three runs came last and ran alone on three cores for 5
  minutes; with its row first among the pump's own, the clean-clone run of a4935c6 took 57.0
  minutes and 441 CPU minutes, the configurations ending 54.9 and 56.5 minutes in.
