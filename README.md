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

Every figure in the table is from the schematic (kit devices with junction areas and estimated wire loads; no layout is drawn yet) and was made by `signoff run signoff/grainlock.toml` in CI, whose report is `build/signoff/grainlock/report.json`. The loop runs use the specification's two-run form at every corner (see Loop runs below), and each loop figure names its run. Rows that are not met are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| band_low | <= 2.4 GHz | 1.49 | 1.05 | no figure | `vco` bench | open: no operating point at fast |
| band_high | >= 3.2 GHz | 4.63 | 3.40 | no figure | `vco` bench | open: as band_low |
| band_overlap | >= 20 % | 27.5 | 32.6 | no figure | `vco` bench | open: as band_low |
| divider_ratio | 0 errors | 0 | 0 | no figure | `divider` bench | open: ring cases at fast |
| pump_mismatch | <= 2 % | 0.10 to 0.71 | 0.08 to 0.85 | 0.08 to 0.79 | `pump` bench, 10 samples each | met |
| lock_typical | <= 5 ps | 0.013 | | | settling run | met |
| lock_every_corner | <= 5 ps | 0.013 | no figure | no figure | settling run | open: band curve at slow and fast |
| divide_count | 0 | 0 (9 periods) | no figure | no figure | ten cycles on transistors | open: as lock_every_corner |
| correction_sign | 0 | 0 (9 cycles judged) | no figure | no figure | ten cycles on transistors | open: as lock_every_corner |
| static_phase_error | <= 25 ps | 15.5 | no figure | no figure | settling run | open: as lock_every_corner |
| reference_spur | <= -35 dBc | -96.4 | no figure | no figure | settling run | open: as lock_every_corner |
| power | <= 40 mW | 26.7 | | | ten cycles on transistors | met |
| model_agreement | <= 20 % | | | | model | open: no model yet |
| monitor_plus | <= 8 ps | 2.9 to 11.7 | 2.0 to 16.6 | 2.9 to 7.8 | `monitor` bench, 5 samples each | unmet (two attempts) |
| monitor_minus | <= 8 ps | 6.9 to 11.7 | 2.9 to 16.6 | 2.0 to 7.8 | `monitor` bench, 5 samples each | unmet (two attempts) |
| monitor_range | >= 30 ps | 31.7 to 36.6 | 36.6 | 26.9 to 31.7 | `monitor` bench, 5 samples each | unmet at fast |
| bandwidth, phase margin, jitter | | | | | model | open: no model yet |
| logic bench, reset, flow | | | | | logic | open: no logic yet |

The settling run at tt also gives 0 sign errors in 82 judged cycles of the 250 ps step, 2.1 uV of ripple at 100 MHz and Kvco = 1.45 GHz/V at band 4 (vcp = 0.630 V for 3.2 GHz). Ungated figures from `signoff sim` at tt: PFD reset pulse 157 ps and UP/DN skew 2.5 ps with the pump and monitor as loads (`pfd` bench); preset hold 15 mV below vdd/2, reached from 0.3 V in 2.2 us with the pump held off (`preset` bench); V-to-I output noise 32 ppb/sqrt(Hz) at 1 MHz (`.noise` at vcp = 0.6 V).

`signoff` is the sign-off command this project needs (installed on the design machines and in CI; `signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows and parts stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## Use

```
make lock     # build the measurement tools and run the loop at N = 32 at the typical corner
make check    # unit tests, then signoff run on every configuration, then the open items
```

The machine needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, g++, make and `signoff`; `.ci/run` installs what is missing from Debian's packages and runs `make check`. `make lock-full` runs the 2.5 us loop on transistors alone (about two hours of CPU at tt, outside CI; not run yet), and `make plots` remakes the plots in `doc/plots/` from the last full run with gnuplot.

## Loop runs

A whole-core transistor run takes 2.6 s of CPU per simulated nanosecond at tt (measured over 40 ns: about 520 MOS, 75 npn13G2 and 70 rppd devices, 6 ps steps), so the planned 2.5 us run would take about 110 minutes at a corner. That is past the 30 minutes that allow a single run, so the lock bench uses the two-run form at every corner:

1. **Band curve.** The oscillator path with its core loads (V-to-I, ring, buffer with 200 fF, divider at N = 32) is simulated at eight bands at vcp = 0.6 V and at seven points of the chosen band. The band and vcp for 3.2 GHz come from that curve.
2. **Settling run, 2.5 us.** PFD, pump, loop filter, preset switch and the monitor's load on transistors; the oscillator with its V-to-I and the divider are one phase integrator fitted to the band curve of that corner. It starts with the reference 250 ps ahead. It gives `drift_ps`, `static_phase_error_ps` and `ref_spur_dbc` (from the control ripple at 100 MHz and the measured Kvco), and the sign check over the whole step (`settle_sign_errors`).
3. **Ten reference cycles on transistors.** The whole `pll_core` starts in lock: vcp from the curve, corrected once from the ring frequency seen in a pre-run, and the reference 20 ps further ahead than the settled offset so that the first cycles show a correction. It gives `count_errors`, `sign_errors` and `power_mw`.

The lock bench took 18.8 minutes of CPU at tt in CI (band curve about 5, settling run about 8, pre-runs and ten cycles about 6). At slow and fast it stops in the band curve, where ngspice finds no operating point at some bands for the ring with the whole divider chain (the kit's npn13G2 reports a NaN in its temperature limiter); those corners are open in `signoff/pending`. The ten cycles start from vcp corrected by the ring frequency of a pre-run (15.9 MHz fast at the curve's vcp) with the reference 20 ps beyond the settled offset; the offset then moves by 28 ps over the ten cycles while the loop takes out the rest of the frequency error, so those cycles are not used for drift.

![Settling run](doc/plots/lock_transient.png)
![Band curves](doc/plots/tuning_curves.png)

## Blocks

One hand-written subcircuit a file in `circuits/`; `charge_pump`, `divider_chain`, `spe_monitor` and `pll_core` are parents that only wire leaves.

| Block | Supply | Ports | Design |
|---|---|---|---|
| `pfd` | vdd | ref, fb, hold; up, upb, dn, dnb | dynamic edge stages with keepers, one-gate reset from both outputs and hold; reset pulse 157 ps at tt |
| `vcp_preset` | vdd | preset; vcp | gated rppd divider and transmission gate, holds vcp near vdd/2 while the PFD is held in reset |
| `cp_bias`, `cp_opamp`, `cp_core` | vdd | (inside `charge_pump`: up, upb, dn, dnb; vcp) | cascode bias set by rppd; loop 1 copies it into the UP replica, loop 2 copies UP into DN; switches in the drain lines, half-width dummies, charge-removal gates into a buffered dump node; a fixed quarter of each source against rail latch-up |
| `loop_filter` | | vcp | 6 kOhm rppd with 80 pF cap_cmim, 4 pF cap_cmim |
| `v2i` | vdd | vcp; ictl | complementary-input op-amp forcing vcp across rppd; I = I0 + vcp/Rv with I0 near 0.9 V/Rv |
| `ring_vco` | vddh | ictl, b[2:0]; ring_p, ring_n | three npn13G2 CML stages, hv PMOS loads held by a replica-bias loop, tail bank of 16 + 6/12/24 units |
| `cml_buffer` | vddh | ring_p, ring_n; clk_p, clk_n | npn13G2 pair into 200 fF per side |
| `prescaler45` | vddh | in_p, in_n, mc_p, mc_n; pre_p, pre_n | three HBT master-slave flip-flops, divide by 4 or 5 |
| `cml2cmos`, `cmos2cml` | vddh, vdd | level shifters of the modulus path |
| `pscounter` | vdd_div | pre_clk, p[3:0], s[1:0]; mc, fb | TSPC program and swallow counters (P = 6, 7, 8 from p0 and p3) |
| `spe_integrator`, `spe_dac`, `spe_comparator` | vdd | (inside `spe_monitor`) | 20 uA sources steered by UP and DN into 2 pF with a dump node, swapped at cycle 128; 1/8 DAC gated for whole periods; preamplifier and latch |

The counters have their own 1.2 V pin (`vdd_div` on `pll_core`) so that the divided clock starts from a known state once the ring runs; benches raise it after the operating point.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/plots/`: band curves and the settling run, made by `tools/plots.sh` (gnuplot) from a signoff run.

CI took 45 minutes on 8 cores (a whole `signoff run` with every bench, every mismatch sample and the planted pump fault, which the pump bench catches at 5.4% mismatch).
