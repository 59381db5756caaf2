# grain-lock

grain-lock is a 2.4 to 3.2 GHz integer-N PLL for IHP SG13G2. A 100 MHz reference sets the output in 100 MHz steps (N = 24 to 32). Its charge pump copies one cascode bias current into the UP source and then into the DN source through two op-amp loops, so UP and DN match without output cascodes, and a monitor integrates the UP and DN pulse widths to read the loop's own static phase error.

```
                 preset ──────────────┐
                                      ▼
 ref ──►┌─────┐ up/upb ┌────────────┐ vcp ┌────────┐    ┌─────┐ ictl ┌──────────┐ ring ┌────────────┐──► clk_p/clk_n
        │ PFD │───────►│ dual-comp. │────►│ filter │───►│ V→I │─────►│ CML ring │─────►│ CML buffer │
  fb ──►│     │ dn/dnb │ pump       │     │ preset │    └─────┘ band►│ 3 stages │      └────────────┘
        └──┬──┘───────►└────────────┘     └────────┘                 └────┬─────┘
           │ up, dn                                                       │ ring
           ▼                                                              ▼
   ┌───────────────┐                fb (1.2 V CMOS) ┌──────────┐ mc ┌───────────┐
   │ phase monitor │─ cmp_out ─►                    │ P and S  │◄──►│ /4/5 CML  │
   │ int, cmp, DAC │                                │ counters │◄───│ prescaler │
   └───────────────┘                                └──────────┘    └───────────┘
```

## Results

Every figure is from the schematic (kit devices with junction areas and estimated wire loads) with the pump's three blocks extracted from their layout, or from the loop model, as the Run column says. The run of `.ci/run` on a clean clone of commit 736cbf9 with an empty HOME ran both configurations side by side, the loop's on six job slots and the pump's on eight at nice 10, and passed in 56.7 minutes on 8 cores and about 424 CPU minutes (see CI time). It ended SIGNOFF OPEN for the loop (34 of 39 rows met, three planted faults caught) and for the drawn pump (4 of its 6 rows met, its planted layout fault caught), with every row not met in `signoff/pending`. The figures below are those of that run, unless the Run column names another. It runs the PFD whose reset passes through an rppd (commit 9bdc9a2) and the pump whose switch gates are aligned and whose removal gates copy the switches (5b739ea). The oscillator is that of commit bafda29: a multiplier-biased V-to-I with a fourfold copy, a lead of 0.87 pF through 1 kOhm from vcp into ictl, no replica compensation capacitor, and rhigh beside rppd in the ring loads and r0 for temperature drift. The logic bench's band tables were remade on it. The loop runs use the specification's two-run form at every corner (see Loop runs below). Rows that are not met, and parts not built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| band_low | <= 2.4 GHz | 1.03 | 0.806 | 1.37 | `vco` bench, CI run of 736cbf9 | met |
| band_high | >= 3.2 GHz | 4.93 | 3.83 | 6.73 | `vco` bench, CI run of 736cbf9 | met |
| band_overlap | >= 20 % | 25.6 | 32.5 | 21.6 | `vco` bench, CI run of 736cbf9 | met |
| divider_ratio | 0 errors | 0 | 0 | 0 | `divider` bench, 11 cases; the ring cases at band 7 and vcp = vdd run 6.40 / 4.03 / 9.69 GHz (CI run of 9336f79) | met; the ring case's start mended after the CI run of 2206fd9 (doc/failures.md) |
| pump_mismatch | <= 2 % | 0.0604 to 0.92 | 0.0712 to 0.806 | 0.0429 to 1.03 | `pump` bench, 10 samples each, CI run of 736cbf9 | met |
| lock_typical | <= 5 ps | 0.0928 | | | settling run, `lock` bench, CI run of 736cbf9 | met |
| lock_every_corner | <= 5 ps | 0.0928 | 0.319 | 0.134 | settling run, `lock` bench, 3 us at slow, CI run of 736cbf9 | met |
| divide_count | 0 | 0 | 0 | 0 | ten cycles on transistors, `lock` bench, CI run of 736cbf9 | met |
| correction_sign | 0 | 0 | 0 | 0 | ten cycles on transistors, `lock` bench, CI run of 736cbf9 | met |
| static_phase_error | <= 25 ps | 2.12 | 2.52 | 0.598 | settling run, `lock` bench, CI run of 736cbf9; reference edge as below the table | met |
| reference_spur | <= -35 dBc | -85.4 | -84.0 | -88.1 | settling run, `lock` bench, CI run of 736cbf9 | met |
| power | <= 40 mW | 27.5 | | | ten cycles on transistors, `lock` bench, CI run of 736cbf9 | met (row at tt) |
| monitor_plus | <= 8 ps | 1.97 to 2.91 | 1.97 to 2.91 | 1.97 to 2.91 | `monitor` bench, 5 samples each, CI run of 736cbf9 | met |
| monitor_minus | <= 8 ps | 1.97 to 2.91 | 1.97 to 2.91 | 1.97 to 2.91 | `monitor` bench, 5 samples each, CI run of 736cbf9 | met |
| monitor_range | >= 30 ps | 31.7 to 36.6 | 36.6 | 31.7 to 36.6 | `monitor` bench, 5 samples each, CI run of 736cbf9 | met |
| model_agreement | <= 20 % | 6.60 | 6.21 | 6.17 | `lock` bench, model with the pump's memory against the settling run, CI run of 736cbf9 | met |
| spur_agreement (stretch) | <= 6 dB | 4.67 | 0.098 | 14.0 | `lock` bench, CI run of 736cbf9 | met at tt and slow |
| bandwidth_low | >= 1 MHz | 1.48 | 1.53 | 1.68 | `model` bench, model, CI run of 736cbf9 | met |
| bandwidth_high | <= 4 MHz | 2.03 | 1.94 | 2.5 | `model` bench, model, CI run of 736cbf9 | met |
| phase_margin | >= 55 deg | 67.8 | 68.5 | 66.8 | `model` bench, model, CI run of 736cbf9, with the measured control pole in the open loop | met |
| jitter | <= 8 ps | 13.9 | 12.9 | 15.4 | `model` bench, model, CI run of 736cbf9; estimate from .noise and the ring's impulse sensitivity | unmet, pending |
| lock_time (stretch) | <= 8 us | 2.33 | 3.01 | 2.36 | model, cold starts through the logic, CI run of 736cbf9 | met |
| logic_bench | 0 failures | 0 of 43 cases, no listed misses (the six temperature-drift cases pass) | | | `logic` bench, testbench around the model, tables remade on the circuits of bafda29, CI run of 47043ea | met |
| logic_reset | 0 unknown bits | 0 | | | `logic` bench, Icarus, CI run of 736cbf9 | met |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | OpenROAD flow | open: not run yet |

The static phase error figures hold for the reference as every bench drives the `ref` pin of `pll_core`: a source with a 30 ps edge behind 200 Ohm, which gives 24 ps from 10 to 90% at the pin at ss, 1.14 V, -40 C. A slower edge at the pin moves the static phase error and can fail its 25 ps limit. At ss, 1.14 V, -40 C, with nominal devices and vcp held at 0.6 V, the schematic PFD driving the extracted pump with the schematic monitor as load gives no net charge with fb +19.0 ps behind ref (at half supply at the PFD's pins) on that drive, and +31.0 ps when ref comes from three inverters (nmos/pmos widths 1u/2u, 3u/6u and 8u/16u at 0.13 um) into 40 fF, an edge of 54 ps at the pin; fb has the benches' drive in both. These figures come from one nominal run of a deck outside the configurations (`signoff sim` of the pump's configuration, slow corner at -40 C, on commit f2a1337; 4.6 CPU minutes), which is not in the repository; no run here covers other reference drives, nor these two at other corners.

Rows of the project's own configuration (`signoff/grainlock.toml`), gated at every corner:

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| pfd_reset | 120 to 200 ps | 153.0 | 195.3 | 122.7 | `pfd` bench, pump and monitor as loads, CI run of 736cbf9 |
| pfd_skew | <= 2 ps | 0.118 | 0.144 | 0.0886 | `pfd` bench, CI run of 736cbf9 |
| fb_edge | <= 50 ps | 32.7 | 44.3 | 24.1 | `fb_edge` bench, divider at N = 32 with route and PFD load, CI run of 736cbf9 |
| fb_edge_count | 0 | 0 | 0 | 0 | `fb_edge` bench, CI run of 736cbf9 |
| fb_edge_match | <= 10 % | 0.204 | 0.323 | 0.709 | lock bench, stand-in against transistors over the last ten cycles, CI run of 736cbf9 |
| band_drift | <= 3 % | 1.51 | 2.81 | 2.1 | `vco_drift` bench, CI run of 736cbf9 |
| control_pole | >= 35 MHz | 83.8 | 41.2 | 119.6 | `model` bench, vcp step at bands 0, 4, 7, CI run of 736cbf9 |
| charge_gain_ratio | <= 1.5 | 1.17 | 1.2 | 1.16 | `model` bench, packet table at vcp 0.6 V, CI run of 736cbf9 (3.24 / 7.31 / 2.66 before the PFD of ddc275d) |
| oscillator_noise | <= -86 dBc/Hz | -77.2 | -78 | -75.5 | `model` bench, estimate from .noise and the ring's impulse sensitivity, CI run of 736cbf9; unmet, pending |
| band_room | >= 5 % | 10.9 | 9.63 | 7.62 | `model` bench, cold starts through the logic, CI run of 736cbf9 |
| pump_mismatch_nominal | <= 2 % | 0.002 | 0.00377 | 0.00136 | `pump` bench, nominal devices, CI run of 736cbf9 |
| filter_margin (tt only) | >= 55 deg | 67.8 | | | `filter_loop` bench, the filter on the kit's devices with the committed tt blocks, model, CI run of 736cbf9 |
| filter_bandwidth_low (tt only) | >= 1.1 MHz | 1.48 | | | `filter_loop` bench, as filter_margin |
| filter_bandwidth_high (tt only) | <= 3.6 MHz | 2.03 | | | `filter_loop` bench, as filter_margin |

The PFD's reset pulse sets the charge gain near lock, the monitor's headroom and the pump's dead zone, so it must stay within its 120 to 200 ps window over process, supply, temperature and the passives' corners. Each flip-flop's output reaches the reset gate through an rppd of about 3.2 kOhm, and the RC with that gate's own input capacitance gives about a third of the pulse (52 / 60 / 45 ps at tt / slow / fast); gate delay gives the rest. Gate oxide is the capacitor because it grows at fast while the rppd shrinks, so the RC moves against the gates; a cap_cmim there spread the pulse more (doc/failures.md, PFD). `pfd` bench on the PFD of commit 9bdc9a2 (schematic PFD with the extracted pump and the monitor as loads), with `--at` for the temperature and supply crossings and a scratch copy of the limits, not committed, for the two crossings whose passives the locked corners do not hold:

| Point | Process, supply, temperature, passives | reset_ps | skew_ps |
|---|---|---|---|
| tt | tt, 1.2 V, 27 C, typical | 153.1 | 0.12 |
| slow | ss, 1.14 V, 125 C, wcs | 195.4 | 0.14 |
| fast | ff, 1.26 V, -40 C, bcs | 122.7 | 0.09 |
| fast at 125 C | ff, 1.26 V, 125 C, bcs | 125.1 | 0.08 |
| slow at -40 C, also the first crossing | ss, 1.14 V, -40 C, wcs | 192.5 | 0.15 |
| second crossing | ff, 1.14 V, 125 C, bcs | 141.3 | 0.09 |
| third crossing | ss, 1.14 V, 125 C, bcs | 184.8 | 0.14 |
| fourth crossing | ff, 1.26 V, -40 C, wcs | 132.5 | 0.09 |

vddh was not set at the crossings: the `pfd` deck does not use it, and signoff refuses `--at vddh` there. With the longest pulse (slow at -40 C) and a 35.4 ps stretch the monitor's integrator peaks at 0.362 V, far inside its 0.75 V headroom, and its codes and errors are unchanged; at the shortest (fast at 125 C) the model bench gives a gain near lock of 36.8 uA, charge_gain_ratio 1.21, bandwidth 1.18 to 1.61 MHz and 62.0 degrees of margin. The gain near lock fell by 15 to 16% at every corner against the PFD of ddc275d, because a locked pulse now ends after the output stages have settled; both bandwidths stay more than 10% inside 1 and 4 MHz, so the filter was not resized.

The rows on the pump's net charge per locked cycle and the static phase error it gives with mismatch moved to the drawn pump's configuration (see Drawn pump). On the schematic pump (CI run of 2b980e9) that charge was 0.21 / 0.26 / 0.24 fC at most at tt / slow / fast with nominal devices (vcp 0.3, 0.6 and 0.9 V). With the charge gain near lock close to Icp that charge is static phase error, about 24 ps per femtocoulomb, so the `pump_charge` bench also runs four cycles of +-10 ps offset and gives, for each of its 10 mismatch samples, the static phase error that each vcp's net charge makes at the gain near lock measured in the same run (row static_phase_error_mismatch): the worst sample read 19.9 / 23.9 / 16.2 ps on the schematic, at 40 / 36 / 46 uA, and 18.5 / 16.7 / 15.6 ps on the extracted pump of 47043ea, both with ideal drivers. Driven by the PFD itself, the pump of 5b739ea reads 27.8 / 32.2 / 22.1 ps, over the limit at tt and slow (see Drawn pump). On the old bench most of the spread came from the dump buffer, whose offset from vcp the switch nodes carry into vcp at each edge; on the new one the worst sample at tt is at vcp 0.9 V and follows the same dump offset (3.1 mV, times the 250 fF of both switch nodes), and other samples at 0.6 V follow the drop across the DN removal gate, which sets where ncs rests while both switches are off (doc/failures.md, Charge pump). `pump_charge` drives each of its pumps with a PFD of its own, loaded by a monitor, from reference and feedback edges; the other pump benches drive the pump as the PFD's output inverters do. With the 2u/1u drivers used until commit f1179f2 the pump alone showed 59 to 78 uA per picosecond near lock at slow.

Each bench's CPU minutes are in CI time, below. The pump's rail cases (`pump_rails`: UP 17.2 uA and DN 38.4 uA with vcp 50 mV from a rail at tt) and its closed-loop case (`pump_loop`: vcp ripple 0.15 mV, replica swing 1.06 mV at tt) also run as decks of their own; no row reads those two, so CI does not run them, and their figures come from `signoff sim` at tt.

Every bench that needs it starts from the operating point of a 27 C pre-run at the corner's process and supplies (`start_at_27c` in `benches/spice.sh`), read back as nodesets; at -40 C and at fast the oscillator path has no direct operating point. The planted fault `pump_dn_replica_drain` (schematic and layout script, see Drawn pump) is caught by pump_mismatch_nominal on the extracted pump, three nominal runs.

`signoff` is the sign-off command this project needs (installed on the design machines and in CI; `signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows and parts stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## Use

```
make lock     # build the measurement tools and run the loop at N = 32 at the typical corner
make check    # unit tests, then signoff run on every configuration, then the open items
```

`make lock` builds the measurement tools, the model and the drawn pump's GDS, which every loop bench loads, then runs the lock bench at tt. From a fresh clone of commit b7fefe7 with an empty HOME it ended with exit 0 after 41.5 minutes, beside seven to nine other ngspice runs on the 8-core machine; CI checks from a clean tree that `make lock` and `make lock-full` plan the build of every layout script.

The machine needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, g++, make, Verilator 5, Icarus Verilog, Yosys with read_slang and `signoff`; `.ci/run` installs what is missing from Debian's packages, builds the measurement tools, the model and the logic from source and runs `make check`. `make lock-full CORNER=...` runs the 2.5 us loop (3 us at slow) on transistors alone, outside CI, in about two CPU hours a corner (see Loop runs), and `make plots` remakes the plots in `doc/plots/` from the last full run with gnuplot.

## Loop runs

A whole-core transistor run takes 2.6 s of CPU per simulated nanosecond at tt (measured over 40 ns: about 520 MOS, 75 npn13G2 and 70 rppd devices, 6 ps steps), so the planned 2.5 us run would take about 110 minutes at a corner. That is past the 30 minutes that allow a single run, so the lock bench uses the two-run form at every corner:

1. **Band curve.** The oscillator path with its core loads (V-to-I, ring, buffer with 200 fF, divider at N = 32) is simulated at eight bands at vcp = 0.6 V and at seven points of the chosen band. The band and vcp for 3.2 GHz come from that curve.
2. **Settling run, 2.5 us (3 us at slow).** PFD, pump, loop filter, preset switch and the monitor's load on transistors; the oscillator with its V-to-I and the divider are one phase integrator with the band curve's slope and curvature, moved to make 3.2 GHz at the vcp where the whole core's ring does in a pre-run. It starts at the band curve's vcp, so with the whole core's own frequency error (0.4 to 0.6% fast), and with the reference 250 ps ahead, as `make lock-full` does. It gives `drift_ps`, `static_phase_error_ps` and `ref_spur_dbc` (from the control ripple at 100 MHz and the measured Kvco), and the sign check over the whole step (`settle_sign_errors`), which judges each cycle's charge against the offset where the charge changes sign, fitted from the cycles within 150 ps of lock. At slow the filter's zero leaves a tail of about 0.5 us, so that run lasts 3 us: at 2.5 us its offset still moved 1.24 ps over the last ten cycles.
3. **Ten reference cycles on transistors.** The whole `pll_core` starts in lock: vcp from the curve, corrected once from the ring frequency seen in a pre-run, and the reference 20 ps further ahead than the settled offset so that the first cycles show a correction. It gives `count_errors`, `sign_errors` and `power_mw`.

The lock bench took 38.2, 43.8 and 35.8 minutes of CPU at tt, slow and fast in the CI run of 736cbf9, on the extracted pump, 47.5, 54.0 and 45.2 in the CI run of c71497a, before the settling run's breakpoints were spaced 8 ps apart, and 40.8, 46.4 and 38.5 in the CI run of a216bf3, on the schematic pump, beside three transistors-alone runs, with the slow settling run at 3 us; on a quiet machine it took 33.2, 34.9 and 30.4 in the CI run of b8c1327 (2.5 us at every corner), and 67.2, 59.4 and 54.4 in the CI run of 9336f79. Its settling run sets a breakpoint every 8 ps around the rising reference edges throughout and around the falling ones only over the last ten cycles, where the stand-in's edges are measured, which gives steps of 0.8 to 3.2 ps there (ngspice starts each step after a breakpoint at a tenth of the gap and at most doubles it), and at most 100 ps elsewhere, and the 27 C operating points try node shunts and a plain point side by side (doc/failures.md, Loop). The CI run of b8c1327 started the lock bench 7 minutes in, once the mismatch samples of the pump, which now run its DC sweeps alone, were through, and it ended 34 minutes in. The decks of the ten cycles resume from an 8 ns wake run that holds the preset while the counters wake, keeping the PFD's, the divider's and the ring's state. The settling run's divided clock replays fb's edges measured on transistors: its source edge is scaled by a quadrature fit over short trials until the edge at the PFD pin matches (fb_edge_match), with steps of at most 3.2 ps around the reference edges and a charge tolerance of 0.1 fC. Until commit 8da5564 those steps were printed with five digits and fell to about 10 ps past 1 us, so the lock rows of earlier runs were measured on 10 ps steps (doc/failures.md, Loop). The lock bench runs two ngspice decks at a time, the model bench likewise, and the planted filter fault is caught in seconds by the row filter_margin of the `filter_loop` bench, the loop filter at tt in the loop model on the model bench's committed tt blocks (tests/cases/model_blocks_tt.txt, to be remade whenever the pump, PFD, oscillator or divider changes). The ten cycles start from vcp corrected by the ring frequency of a pre-run with the reference 20 ps beyond the settled offset; the offset moves by 13 to 24 ps over the ten cycles while the loop takes out the rest of the frequency error, so those cycles are not used for drift. `make lock-full` runs the whole `pll_core` on transistors alone for 2.5 us (3 us at slow), outside CI, from the band curve's vcp with the reference 250 ps ahead, exactly as the settling run starts. The table sets it beside the settling run of the lock bench on the same circuits: the transistors-alone runs are `make lock-full` on commit 2b980e9, and the settling runs are the lock bench of the clean-clone CI run of the same commit. Both are on the schematic pump with its estimated wire loads; they were not made again on the drawn pump, whose settling runs (CI run of 47043ea, table above) read a higher static phase error, so these figures may not hold for it.

| Figure | tt | slow | fast |
|---|---|---|---|
| static phase error, transistors alone / settling run, ps | 1.96 / 2.44 | 1.11 / 0.69 | 1.42 / 0.39 |
| drift over the last ten cycles, transistors alone / settling run, ps | 0.33 / 0.25 | 0.54 / 0.48 | 0.046 / 0.032 |
| reference spur, transistors alone / settling run, dBc | -87.4 / -89.3 | -83.4 / -83.0 | -95.1 / -99.6 |
| deepest offset on the step, transistors alone / settling run, ps | -672 / -673 | -593 / -623 | -692 / -694 |
| sign errors over judged cycles, transistors alone | 0 of 220 | 0 of 298 | 0 of 158 |
| divided periods not of 32 cycles, last nine, transistors alone | 0 | 0 | 0 |
| power, transistors alone, mW | 27.5 | 24.9 | 32.0 |
| model against the transistors-alone run (`tools/compare_full.sh`), step error | 4.9% | 6.0% | 4.7% |
| CPU minutes of `make lock-full`, beside CI and other runs | 113.9 | 131.4 | 132.3 |

The same runs on the circuits of 839cf03 (tt, fast) and 1b4cacf (slow), before the DN removal gate and the op-amps' mirror and sinks changed, gave 3.30, 4.64 and 7.32 ps of static phase error against 3.24, 5.01 and 6.09 ps in their settling runs.

The transistors-alone runs start 0.4 to 0.6% fast at the band curve's vcp, as the settling runs now do, so both swing to -0.6 to -0.7 ns before the loop takes out the frequency error; with the filter and PFD of commit cef753a the same runs swung to -1.1 to -1.9 ns and still moved at 2.5 us. `tools/compare_full.sh` holds the model, started at each run's own vcp with its frequency error, against each transistors-alone run on the same step.

The two plots below are from the CI run of 9336f79 (schematic), on the PFD, pump and filter of that commit, before those of this README; they were not made again.

![Settling run](doc/plots/lock_transient.png)
![Band curves](doc/plots/tuning_curves.png)

## Loop model

The C++ model in `model/` runs the loop event by event around the Verilated logic: reference edges, divided edges and the PFD's pulse ends. Between events the filter advances by its exact two-state solution and the ring's phase follows the band curve of the band the logic drives. The pump delivers its UP and DN currents for the pulse widths the edges give, and at each pulse's end the difference between the charge measured on transistors for that offset and the charge of those ideal pulses. Every parameter comes from `benches/blocks.sh` and `benches/noise.sh`, run on the transistor netlists at the bench's corner: R, C1 and C2 from an AC fit of `loop_filter`, the pump's UP and DN currents from 0.05 V to vdd - 0.05 V, the charge per cycle of PFD and pump for offsets from -300 to +300 ps, the pump's memory, the preset's Thevenin source, every band at vcp 0.3, 0.6 and 0.9 V, and the divider's delay.

The charge table is measured one packet at a time after 150 ns of quiet, but a packet that comes every cycle carries less: in the settling run a repeated large lead delivered 0.85 to 0.88 of the isolated packet's charge after a few cycles. Two trains of eight equal packets (+200 and -200 ps) in the same deck give the pump's memory: each packet costs the packets after it a share of its own charge, decaying each period (5.4% and 26 ns at tt, 3.8% and 46 ns at slow, 10.7% and 12 ns at fast, model bench at vcp 0.6 V, CI run of a216bf3). The event model takes it at every PFD reset; the linearised loop below does not. With it the model follows the settling run's vcp on the 250 ps step within 5.2 / 5.1 / 5.8% at tt / slow / fast (CI run of a216bf3); on the circuits of b83c75f it read 2.8 / 10.5 / 3.0% with the memory and 13.3 / 31.0 / 9.9% without it.

Linearised at every band and N that locks, with half a reference period of sampling delay and the divider's delay, it gives the bandwidth and the phase margin. Phase noise is an estimate from simulated sensitivities and device noise, not a noise simulation: the ring's from 34 charge kicks in one transient (its impulse sensitivity) and `.noise` of its nodes held at eight points of the cycle, the V-to-I's and the tail bank's and replica loop's from `.noise` through the measured frequency sensitivity to tail current, and the pump's, the filter resistor's and the divider's from `.noise`. The jitter is integrated from 10 kHz to 50 MHz at the band the search keeps for each N (`model_points.txt` in the run folder lists each source's share). Lock time runs from the preset's release until the offset stays under 50 ps, in cold starts through the logic at every N. The same cold starts give the band room: for the band the logic keeps, the tuning left between the lock point and the band's frequency at vcp = 0.9 V and at 0.3 V, as a share of N x 100 MHz. The figure is the least of both over every N, and a cold start that does not lock counts as -100% on both sides (`model_points.txt` lists each N's band, vcp and both rooms).

The charge per cycle of PFD and pump rises 1.36 to 1.41 times faster within 10 ps of lock than beyond 150 ps (charge_gain_ratio), because the PFD's output stages and the pump's gate buffers bring even a locked pulse to the rails. Until commit ddc275d they did not, and the gain near lock was 3 to 6 times Icp (128 / 202 / 117 uA against about 41 uA), so the filter of that time (1.04 kOhm, 509 pF, 18.4 pF, 0.35 mm2 of cap_cmim) held the locked loop near 2 to 4 MHz while the loop that acquires from a large offset ran near 0.3 MHz (doc/failures.md, PFD and Loop). The filter is now 2.9 kOhm, 200 pF and 4.4 pF (0.136 mm2 of cap_cmim), which puts every band, N and corner between 1.7 and 2.9 MHz, more than 10% inside the bandwidth rows, with 67 degrees or more. The model's memory of a large packet is fitted from two trains of eight equal packets in the packet deck.

| Figure (model) | tt | slow | fast |
|---|---|---|---|
| bandwidth over every band and N, MHz | 1.75 to 2.44 | 1.78 to 2.28 | 1.97 to 3.00 |
| least phase margin, degrees | 68.6 | 67.9 | 67.8 |
| control path's lowest pole (bands 0, 4, 7), MHz | 83.8 | 41.2 | 119.6 |
| jitter estimate, worst N, ps rms | 12.5 (N = 26) | 11.8 (N = 25) | 13.8 (N = 30) |
| of it, ring / V-to-I / tail bank and replica loop | 14.8 / 12.9 / 71.9% | 12.8 / 18.3 / 68.3% | 14.3 / 8.9 / 76.5% |
| of it, pump, filter and divider together | 0.33% | 0.63% | 0.19% |
| ring alone at 1 MHz, 3.2 GHz, dBc/Hz | -84.7 | -85.9 | -83.7 |
| V-to-I alone at 1 MHz, dBc/Hz | -86.2 | -85.6 | -86.1 |
| tail bank and replica loop at 1 MHz, dBc/Hz | -78.7 | -79.8 | -76.7 |
| of it, replica loop / input mirror and bias / tails' own | -79.3 / -92.2 / -98.0 | -80.4 / -91.9 / -99.3 | -77.1 / -93.1 / -96.3 |
| all oscillator sources at 1 MHz (oscillator_noise), dBc/Hz | -77.2 | -78.0 | -75.5 |
| lock time from the preset's release, worst N, us | 2.29 | 2.92 | 2.33 |
| band room, least over every N, % | 10.9 | 9.6 | 7.6 |
| charge gain near lock over beyond 150 ps (charge_gain_ratio) | 1.40 (56.0 / 40.0 uA) | 1.42 (47.7 / 33.7 uA) | 1.39 (62.0 / 44.8 uA) |
| CPU minutes of the model bench, beside the transistors-alone runs | 16.0 | 19.7 | 18.5 |

The figures are estimates of the loop model on blocks measured on the schematic, on the PFD and pump before commits 9bdc9a2 and 5b739ea; they were not made again, so they may not hold for the present circuits, whose bandwidth, margin, jitter, charge gain ratio and oscillator noise are in Results (CI run of 736cbf9). The rows, the shares, the lock time, the charge gain and the CPU minutes are from the model bench in the CI run of a216bf3; the single sources are from `signoff sim signoff/grainlock.toml model --corner C` on the oscillator of commit bafda29, the same oscillator, whose oscillator_noise the CI run repeats to the digits shown. The shares are of the jitter's variance at the worst N, integrated from 10 kHz to 50 MHz. The control path's pole is fitted to the ring's excess phase after a 10 mV vcp step at bands 0, 4 and 7 and enters the open loop as one pole. At slow, band 7 it was 32.2 MHz before a lead of 0.87 pF through 1 kOhm from vcp into ictl was added, which carries the step past the V-to-I's loop. The lead's 0.87 pF on vcp is not in the model's filter fit, which is made on the filter alone; added to the measured filter it moved the margin by at most 0.6 degrees (slow) and the bandwidth by at most 0.01 MHz (loop model on the blocks of the model runs at commit 99d9f41, before the band-drift resistors; doc/failures.md, Oscillator). The tail bank and replica loop give two thirds to four fifths of the jitter at every corner, so the jitter row stays unmet (signoff/pending): even with R 1.6 times higher, past bandwidth_high, the model gives 9.5 / 8.9 / 10.6 ps (doc/failures.md, Loop). doc/failures.md (Oscillator) has the runs.

The logic testbench (`model/logic_bench.cpp`, bench `logic`) closes the loop through the model with the loop measured at tt (`tests/cases/loop_blocks_tt.txt`) and the band curves of the `vco` bench (`tests/cases/bands_*.txt`, made by `tools/band_tables.sh`, whose `-j` bounds the vco runs at once). Its 43 cases are cold starts at every N on the tt, slow and fast curves (each must keep the band nearest the target at the preset wherever one band is nearest by 2% in ln f or more; slow N = 26 and 29 and fast N = 30 are not, on the present tables), N = 25 at fast and N = 32 at slow from vcp = 0 V, N = 23 and 33 refused without a restart, DIVIDER written while locked (STATUS must read busy and not locked on the next two reference cycles, then lock again at the new N), a band 3% short (time-out, a second search, the fault), a band 0.1% short that is never called locked, a 1 us reference pause (lost, then locked again without a search), monitor readings of +-10 ps offsets, and the temperature drift of review cases 19 and 24. A drift case locks at every N on one corner's curves at one temperature end (`bands_<corner>_cold.txt` at -40 C, `bands_<corner>_hot.txt` at 125 C), then moves the curves to the other end over 2 ms, and lock must hold with vcp inside 0.3 to 0.9 V and no second search. We run it warming and cooling on the tt, slow and fast curves, and all six pass: a band moves by at most 2.81% between -40 and 125 C at fixed vcp (`vco_drift`), within the tuning each lock point keeps. The tables are remade by `tools/band_tables.sh` whenever the oscillator changes; those in tests/cases are of the circuits of commit bafda29. The Icarus reset test (`tests/rtl/reset_test.sv`) checks every output bit for X and Z before, during and after reset.

## Blocks

One hand-written subcircuit a file in `circuits/`; `charge_pump`, `divider_chain`, `spe_monitor` and `pll_core` are parents that only wire leaves. The pump's three blocks are also drawn (see Drawn pump).

| Block | Supply | Ports | Design |
|---|---|---|---|
| `pfd` | vdd | ref, fb, hold; up, upb, dn, dnb | two NAND flip-flops on sg13_lv with a NAND reset from both outputs and hold, each output reaching the reset through an rppd into the reset gate's input, tapered output stages; reset pulse 153 ps at tt and 123 to 195 ps over the corners and crossings |
| `vcp_preset` | vdd | preset; vcp | gated rppd divider and transmission gate, holds vcp near vdd/2 while the PFD is held in reset |
| `cp_bias`, `cp_opamp`, `cp_core` | vdd | (inside `charge_pump`: up, upb, dn, dnb; vcp) | cascode bias set by rppd; loop 1 copies it into the UP replica, loop 2 copies UP into DN; switches in the drain lines, half-width dummies, charge-removal gates into a buffered dump node; a fixed quarter of each source against rail latch-up |
| `loop_filter` | | vcp | 2.9 kOhm rppd with 200 pF cap_cmim (30 plates), 4.4 pF cap_cmim (0.136 mm2 of cap_cmim in all); sized for the PFD and pump's measured charge gain near lock and the oscillator's control path |
| `v2i` | vdd | vcp; ictl | complementary-input op-amp forcing vcp across rppd; I = I0 + vcp/Rv with I0 near 0.9 V/Rv |
| `ring_vco` | vddh | ictl, b[2:0]; ring_p, ring_n | three npn13G2 CML stages, hv PMOS loads held by a replica-bias loop, tail bank of 16 + 6/12/24 units of 2u/0.5u switched at their gates, resistors beside the loads |
| `cml_buffer` | vddh | ring_p, ring_n; clk_p, clk_n | npn13G2 pair into 200 fF per side |
| `prescaler45` | vddh | in_p, in_n, mc_p, mc_n; pre_p, pre_n | three HBT master-slave flip-flops, divide by 4 or 5 |
| `cml2cmos`, `cmos2cml` | vddh, vdd | level shifters of the modulus path |
| `pscounter` | vdd_div | pre_clk, p[3:0], s[1:0]; mc, fb | TSPC program and swallow counters (P = 6, 7, 8 from p0 and p3) |
| `spe_integrator`, `spe_dac`, `spe_comparator` | vdd | (inside `spe_monitor`) | 20 uA sources steered by UP and DN into 3 pF with a dump node, drive chopped by NAND pin gates and 50 to 80 ps pulse stretch, swapped at cycle 128; 1/8 DAC gated for whole periods; preamplifier and latch |

The counters have their own 1.2 V pin (`vdd_div` on `pll_core`) so that the divided clock starts from a known state once the ring runs; benches raise it after the operating point.

## Drawn pump

The pump's three blocks are drawn, one short script a block, from the kit's parametric cells (`layout/cp_bias.py`, `layout/cp_core.py`, `layout/cp_opamp.py`; `make layout` writes the GDS to `build/gds/`). Every device is placed by hand and every wire is drawn by hand. `signoff/charge_pump.toml` (kind analog) checks DRC in the kit's deck, LVS and extraction, and simulates the extracted netlists; `signoff/grainlock.toml` gives the same three cells their layout, so every loop bench that loads the pump (pfd, preset, pump, lock and model among them) simulates the extracted pump. The schematics no longer carry estimated wire loads.

| Block | Size | DRC | LVS | Wiring | Matched devices as drawn |
|---|---|---|---|---|---|
| `cp_bias` | 82.3 x 42.6 um, 3506 um2 | 0 errors | 17 devices, 5 ports | 111 fF | reference and sink units common-centroid in one row (xmo x4, xm1 x2, xmo x4) with dummies, PMOS mirror common-centroid, guard rings |
| `cp_core` | 129.1 x 127.3 um, 16434 um2 | 0 errors | 49 devices, 14 ports | 546 fF | UP source and its two replicas as 48 fingers in ABCCBA order four times, fixed parts in the middle; DN source and replica ABBA; UP and DN switch groups mirror images about one tap rail; four equal gate buffers |
| `cp_opamp` | 48.6 x 86.2 um, 4191 um2 | 0 errors | 25 devices, 5 ports | 282 fF | both input pairs ABBA about their tail, mirror and sinks interdigitated with dummies, the two halves mirror images |

The switch nodes carry 25.2 fF (pcs) and 16.7 fF (ncs) of wiring against the 20 fF that the schematic allowed; 10.7 fF of pcs is coupling to the gate lines from the drain strips of the interdigitated row. With the drain junctions of the wide pmos row, pcs carries far more than ncs, so ncs has a 120 fF MIM capacitor to vss over the nmos row, and a cross-coupled pair aligns each complement pair of switch gates, which the monitor's load on up and dn alone would leave 20 to 40 ps apart (doc/failures.md, Charge pump). Density and antenna rules are not run (the analog configuration has no density tile and signoff runs no antenna check on drawn cells).

The drawn pump's configuration, `signoff/charge_pump.toml`, checks DRC in the kit's deck, LVS and extraction, and simulates the extracted netlists. In the clean-clone CI run of 736cbf9 its DRC, LVS and extraction passed, the layout fault was caught, and the configuration ended SIGNOFF OPEN: the two rows on the net charge with mismatch are missed at tt and slow and listed in `signoff/pending`. The pump was SIGNOFF PASS on the bench of ideal drivers until commit 5000c13; on the present bench, which drives it with the PFD, those two rows have not been met.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| pump_mismatch_extracted | <= 2 % | 0.060 to 0.920 | 0.071 to 0.807 | 0.043 to 1.03 | `pump` bench, 10 samples each, CI run of 736cbf9 |
| pump_charge | <= 1 fC | 0.335 | 0.470 | 0.299 | `pump_charge` bench, PFD-driven, nominal devices, vcp 0.3/0.6/0.9 V, CI run of 736cbf9 |
| pump_charge_extracted_mismatch | <= 1 fC | 0.230 to 1.08 | 0.276 to 1.08 | 0.119 to 0.963 | `pump_charge` bench, 10 samples each, CI run of 736cbf9; missed at tt and slow, pending |
| static_phase_error_mismatch | <= 25 ps | 5.63 to 27.9 | 8.27 to 32.1 | 2.57 to 22.1 | `pump_charge` bench, net charge over the gain near lock from 10 ps offsets, 10 samples each, CI run of 736cbf9; missed at tt and slow, pending |
| pump_recover | <= 500 ns | 291 | 361 | 251 | `pump_recover` bench, vcp 200 ns at 50 mV from each rail and back at 2.75 V/us, CI run of 736cbf9 |

### The pump at the PFD's own pulses

Until commit 770ff1d `pump_charge` drove the pump with ideal 150 ps pulses through copies of the PFD's output inverters and read 0.16 to 0.20 fC a locked cycle, while the settling run of the loop on the same extracted pump read 5.12 / 2.59 / 10.9 ps of static phase error (0.27 / 0.12 / 0.65 fC at the gain near lock). The bench now drives each of its three pumps (vcp 0.3, 0.6 and 0.9 V) with a PFD of its own, loaded by a monitor and the routes of `pll_core`, from reference and feedback edges: four aligned cycles, then four with fb 10 ps late, early, early and late for the gain near lock. On the pump of 5000c13 it read 1.55 / 0.25 / 1.12 fC at tt and -6.2 / +4.5 / -13.9 ps at 0.6 V over the corners, which is what the loop saw. The monitor loads up and dn but not upb and dnb, so each complement output crossed 14 to 36 ps before its true output, and for that time each switch node was held by its pmos or its nmos halves alone. The removal gates' pmos halves had been sized off their switches (7/8 and 33/32) to cancel the edge charge at 150 ps and 20 fF a node, which no longer held for the drawn nodes (pcs 25.2 fF of wiring and the drain junctions of the wide pmos row, ncs 16.7 fF).

The pump of 5b739ea mends it. A cross-coupled pair between the gate buffers' middle nodes makes each complement pair of switch gates cross within 9 ps at slow and 4 ps at fast, the removal gates copy their switches exactly, and a 120 fF cap_cmim on ncs brings the two switch nodes alike (doc/failures.md, Charge pump, with five recorded attempts). The capacitor is sized by the measured balance at 0.6 V at the three corners, so part of the balance still rests on a tuned value; the pulse width of 123 to 195 ps over the corners moves the charge at 0.6 V by 0.11 fC only.

| Figure, tt / slow / fast | Value | Run |
|---|---|---|
| static phase error, settling run (signed), ps | +2.12 / -2.52 / -0.60 | `lock` bench, CI run of 736cbf9, extracted pump |
| vcp where the settling run holds, V | 0.543 / 0.520 / 0.493 | the same |
| static phase error from the pump bench's nominal charge at 0.3 and 0.6 V, ps | -8.52 and +3.36 / -13.81 and +2.18 / -6.86 and +0.38 | `pump_charge`, nominal, CI run of 736cbf9 |
| the same, taken linearly to the settling run's vcp, ps | +1.12 / -2.09 / -2.19, within 1.00 / 0.44 / 1.59 ps of the settling run | the same |
| balance of the lock bench's packet table (model_offset_ps), ps | +3.74 / +3.37 / -0.22 | `lock` bench, CI run of 736cbf9 |

The mismatch rows do not hold on the new drive. Their worst samples now carry the PFD's and the monitor's mismatch as well, and the 120 fF raise the share of every offset at the switch nodes. The worst sample at tt is sample 5 at vcp 0.9 V, where the dump buffer holds vdump 3.1 mV above vcp (-0.4 mV nominal); that offset times the 250 fF of pcs and ncs together moves the net charge from 0.21 to 1.08 fC. In other samples, at 0.6 V, the level at which ncs rests while both switches are off, set by the drop across the DN removal gate, gives about 0.37 fC per mV. Twelve attempts are recorded in doc/failures.md (Charge pump), each run with 10 samples at tt at least: four dump followers in parallel, switches and removal gates twice as wide, faster or skewed gate buffers, and xcn at 0, 60 and 90 fF. None meets both rows with the nominal balance kept: without xcn the worst sample reads 0.98 fC at tt but 1.12 fC and 31.8 ps at slow, and the nominal static phase error at 0.6 V rises to +13.5 / +15.8 / +7.9 ps, because at mid-rail neither half of a switch or removal gate conducts while the gates cross, and pcs and ncs recover unequally from the charge the sources then leave on them. Both rows are listed in `signoff/pending`. The next step is a dump buffer of lower output resistance, and a balance between pcs and ncs that does not rest on xcn.

`pump_recover` holds vcp 50 mV from a rail for 200 ns and brings it back to 0.6 V at 2.75 V/us, ten times as fast as the filter lets it move, while equal 150 ps pulses run every 10 ns. The figure is the time from vcp's return until the net charge per cycle stays within 1 fC of its settled value. The dump buffer, which must slew its 2 pF back from the rail, sets most of it.

The planted layout fault `layout_replica_finger` ties one drain strip of the second UP replica to vdd in `layout/cp_core.py` alone, so the drawing loses two of the replica's fingers; LVS reports 24 PMOS in the layout against 23 in the schematic. The circuit fault `pump_dn_replica_drain` wires a drain strip of the DN replica to the DN source in both the schematic and the layout script, so LVS still matches and the extracted pump carries it into pump_mismatch_nominal (81.9% at fast, `signoff sim` on a patched copy).

Schematic against extracted pump on the bench of ideal drivers and the pump before 5b739ea, each at tt / slow / fast. The schematic figures are from the clean-clone CI run of 2b980e9 (estimated wire loads, 20 fF on each switch node); the extracted ones from the CI run of 47043ea.

| Figure, schematic / extracted pump | tt | slow | fast |
|---|---|---|---|
| pump mismatch, worst of 10 samples, % | 0.811 / 0.608 | 0.678 / 0.487 | 0.918 / 0.713 |
| net charge per locked cycle, nominal, fC | 0.213 / 0.157 | 0.256 / 0.201 | 0.244 / 0.163 |
| net charge per locked cycle, worst of 10 samples, fC | 0.845 / 0.767 | 0.864 / 0.56 | 0.756 / 0.712 |
| static phase error from that charge, worst of 10 samples, ps | 19.9 / 18.5 | 23.9 / 16.7 | 16.2 / 15.6 |
| charge gain near lock (model bench, PFD and pump), uA | 56 / 52.5 | 47.7 / 44.3 | 62 / 59.4 |
| static phase error, settling run, ps | 2.44 / 5.12 | 0.692 / 2.59 | 0.393 / 10.9 |
| bandwidth, least to greatest, MHz | 1.75 to 2.44 / 1.64 to 2.27 | 1.78 to 2.28 / 1.7 to 2.18 | 1.97 to 3 / 1.81 to 2.72 |
| phase margin, least, deg | 68.6 / 68.3 | 67.9 / 68.1 | 67.8 / 67.3 |

The drawn pump gave less net charge per locked cycle than the schematic's estimated loads did on the old bench, and a gain near lock 4 to 7% lower, which lowered the bandwidth by up to 10% and raised the jitter estimate by 0.5 to 0.8 ps. The table above is of the old bench and the pump of 47043ea; the settling run's rise to 5.12 / 2.59 / 10.9 ps that it shows is explained and mended in The pump at the PFD's own pulses. The transistors-alone runs (Loop runs) were made on the schematic pump of 2b980e9 and were not repeated on the drawn one or on the PFD and pump of this README, so their figures may not hold for them.

![cp_core](doc/plots/cp_core_layout.png)

## Logic

The SystemVerilog in `rtl/` (top `grainlock_logic`, one module a file) runs on the reference with a 10-bit counter of its own on fb, whose Gray code crosses into the reference domain through two flip-flops. After a start, or a write to DIVIDER or BAND while enabled, it drops lock at the write's own edge and shows busy from the next cycle, holds the preset for 1024 reference cycles (7.1 time constants of the preset on the loop filter at tt, 5.3 at slow), searches the band with the preset still held (three binary steps and the neighbouring band, 8 settling and 64 counting cycles each, keeping the count nearest 64), releases the preset 1314 cycles after the start and waits for lock. Band 0 is judged only above 64 and kept up to 72 counts, band 7 only below 64 and kept down to 55 counts, the tuning an end band's curve has beyond the preset. Lock needs the running difference of fb and reference counts within +-1 for 512 cycles and then a monitor reading off both end codes; the difference is never cleared while locked, and reaching 2 drops lock and sets STATUS.lost. A lock time-out of 2,048 cycles starts one more search, and a second time-out sets the fault. While locked the monitor reads back to back, every 279 cycles. Its controls change on the falling reference edge, half a period from the PFD's pulses, so that int_en and dac_en gate whole pulses and whole periods. Yosys (read_slang, generic synthesis) makes 967 cells of it; Verilator lint with every warning is clean (`make rtl-lint`).

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 100 MHz reference (`ref` at `pll_core`) |
| reset_n | in | 1 | asynchronous reset, released through two flip-flops |
| fb | in | 1 | divided clock from `pll_core` |
| cmp_out | in | 1 | monitor comparator, through two flip-flops |
| reg_write, reg_addr, reg_wdata | in | 1, 3, 8 | register port, sampled on the rising reference edge |
| reg_rdata | out | 8 | read data of reg_addr |
| b | out | 3 | band to the ring's tail bank |
| p, s | out | 4, 2 | N / 4 and N mod 4 to the counters |
| preset | out | 1 | holds vcp at the preset and the PFD in reset |
| chop, int_en, rst, dac_en, dac_side, cmp_clk | out | 1 each | monitor controls, falling reference edge |
| locked, fault | out | 1 each | STATUS.locked and STATUS.fault |

| Address | Register | Bits (reset value) |
|---|---|---|
| 0 | CTRL | [0] enable (0), [1] start, write 1 (reads 0), [2] manual: skip the search and use BAND.preset_band (0) |
| 1 | DIVIDER | [5:0] N (32); a byte outside 24 to 32 is refused and sets the fault with cause 1 |
| 2 | BAND | [2:0] preset_band (4), [6:4] band in use (read only) |
| 3 | STATUS | [0] locked, [1] lost (sticky, write 1 to clear), [2] busy, [3] fault, [5:4] cause: 1 divider refused, 2 band search, 3 lock time-out |
| 4 | MONITOR | [3:0] code, two's complement, read as (code + 1/2) x 4.88 ps, positive when fb is late (UP wider than DN); [4] valid; [5] code at an end |

## CI time

`.ci/run` runs `make check` under `tools/bench_cpu.py`, which samples every process of the sign-off's run folders once a second and adds up its own CPU time by configuration, bench and corner. The clean-clone run of commit 736cbf9 with an empty HOME, on the 8-core machine with nothing else running, passed in 56.7 minutes (3402 s). Both configurations ran side by side: the loop's on six job slots, about its share of the CPU minutes, and the pump's on eight at nice 10, so that it runs on the cores the loop leaves and never slows the lock bench. The loop's ended 52.9 minutes after the sign-off started and the pump's 56.2, 3.3 minutes apart. A second clean-clone run, of e8fe594, whose changes after 736cbf9 touch only documents, took 58.4 minutes and 437 CPU minutes, the configurations ending 54.5 and 58.0 minutes in: from one run to the next the CPU minutes move by about 3%, and CI has less than two minutes in hand under the hour before the flow joins it. In that run `pump_recover`'s three runs of about 4.5 minutes came last and ran alone on three cores for 5 minutes, so its row now comes first among the pump's own rows: the clean-clone run of a4935c6 then took 57.0 minutes and 441 CPU minutes, the configurations ending 54.9 and 56.5 minutes in.

CPU minutes by bench in the run of 736cbf9 (own CPU of every process in the bench's run folders, sampled once a second):

| Configuration | Bench | tt | slow | fast | other | Runs | CPU minutes |
|---|---|---|---|---|---|---|---|
| grainlock | lock | 38.2 | 43.8 | 35.8 |  | 3 | 117.8 |
| charge_pump | pump_charge | 32.3 | 31.9 | 30.7 |  | 33 | 94.9 |
| grainlock | monitor | 18.6 | 16.9 | 19.7 |  | 15 | 55.2 |
| grainlock | model | 13.1 | 16.0 | 15.5 |  | 3 | 44.6 |
| grainlock | divider | 12.3 | 11.4 | 15.5 |  | 3 | 39.2 |
| grainlock | vco | 4.1 | 7.6 | 5.2 |  | 3 | 16.9 |
| grainlock | vco_drift | 5.6 | 5.0 | 6.0 |  | 3 | 16.6 |
| charge_pump | pump_recover | 4.5 | 4.3 | 4.6 |  | 3 | 13.4 |
| grainlock | pfd | 2.8 | 2.8 | 2.8 |  | 3 | 8.4 |
| grainlock | fb_edge | 1.9 | 1.7 | 2.1 |  | 3 | 5.7 |
| charge_pump | pump | 1.2 | 1.2 | 1.4 |  | 30 | 3.8 |
| grainlock | pump | 1.2 | 1.1 | 1.3 |  | 33 | 3.6 |
| grainlock | fault preset_wait_short |  |  |  | 1.8 | 1 | 1.8 |
| grainlock | logic | 1.8 |  |  |  | 1 | 1.8 |
| grainlock | fault pump_dn_replica_drain |  |  |  | 0.3 | 1 | 0.3 |
| charge_pump | total | | | | | | 112.0 |
| grainlock | total | | | | | | 311.8 |

The extractions and the layout fault's LVS each took under a minute, and the DRC runs and the `filter_loop` bench are not in the table, since they ran outside the folders that the sampler reads. In all, about 424 CPU minutes: 312 for the loop's configuration with its three faults and 112 for the pump's, against 465 in the run of c71497a, which took 62 minutes. Three changes of step made the difference (doc/failures.md, Loop): the settling run's breakpoints every 8 ps instead of 4, since ngspice starts each step after a breakpoint at a tenth of the gap, so the steps there are 0.8 to 3.2 ps; steps of up to 1 ns in the packet deck's quiet gaps; and steps of up to 200 ps between `pump_charge`'s pulses. The lock bench at slow, 44 CPU minutes with its 3 us settling run, is the longest chain: it started 7 minutes after CI did and ended 44 minutes after, well before either configuration.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/plots/`: band curves and the settling run, made by `tools/plots.sh` (gnuplot) from a signoff run.
