Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each
finding below was shown with a failing case; the table keeps the case, its severity, what
the design does about it and the test or run that covers it. Findings 17 to 21 come from a
second reading of the plan and the specification; they were not simulated when raised.
Findings 22 to 26 come from a reading of the plan as built on the schematic, 27 from the
whole loop run on transistors at tt, 28 to 31 and 33 from a reading of the corners, the
logic and the model, and 32 and 34a from the loop-gain work on the PFD, the pump and the
transistors-alone runs. From 35 on, the numbers are those of the plan's fourth and fifth
reviews: 35 to 37 come from a clean-clone CI run of commit 974ad75 and its noise breakdown,
38 to 42 from a reading of the drawn pump's plan against the configurations, 43 to 47 from
a reading of the project as built at commit 5000c13, 48 from its lock bench and 49 from its
first command on a fresh clone.

Logic findings name the cases of the logic testbench (``logic`` bench, ``model/logic_bench.cpp``),
which closes the loop through the C++ model around the Verilated logic on band curves from the
``vco`` bench (``tests/cases/bands_*.txt``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Fixed resistor loads keep a CML stage's delay near RC, so a 1.95x tail current only
       raises the swing and drives the HBTs toward saturation. Bands collapse and Kvco can
       change sign, which reverses the loop.
     - blocking
     - Constant-swing loads: hv PMOS held by a replica-bias loop, so frequency follows the
       tail current.
     - ``vco`` bench: ``band_low``, ``band_high``, ``band_overlap``; ``kvco_min_ghz_per_v``
       printed at each corner
   * - 2
     - A degenerated lv NMOS with its gate at vcp = 0.3 V is off, so each band loses its
       lower half.
     - serious
     - V-to-I with an op-amp forcing vcp across an rppd resistor through a PMOS,
       I = I0 + vcp / Rv.
     - ``vco`` bench over vcp 0.3 to 0.9 V
   * - 3
     - Three binary search steps keep the lower band of a bracket and never count band 0;
       legal N at the fast and slow corners raise a fault.
     - blocking
     - Count the neighbouring band too and keep the count nearest 64; an end band is kept
       within 5 counts (see case 21).
     - ``logic`` bench: ``cold_start_{tt,slow,fast}_n24`` to ``_n32``
   * - 4
     - The search visits bands 6 and 7 (up to 6 GHz at fast); a divider that drops edges
       reads slow and the loop runs away to the top.
     - serious
     - The whole divider chain is specified to the ring's ceiling at every corner.
     - ``divider`` bench, row ``divider_ratio``, with the ring at band 7 and vcp at vdd
   * - 5
     - At N = 31 the modulus path has about 0.65 ns, and a late ``mc`` locks at
       (N +- 1) x 100 MHz; the lock run (S = 0) never changes the modulus.
     - serious
     - Whole modulus path within 0.5 ns at the slow corner.
     - ``divider`` bench at N = 24 to 32, ``mod_path_ns`` printed
   * - 6
     - p[2:0] cannot hold P = 8.
     - serious
     - DIVIDER holds N; p[3:0] and s[1:0] go to the counters; N outside 24 to 32 is refused
       with the fault flag.
     - ``pscounter`` has p[3:0]; ``logic`` bench: ``cold_start_*_n32``, ``refused_n23``,
       ``refused_n33``
   * - 7
     - After a bracketed search, a loop that cannot lock stays busy forever without a fault.
     - serious
     - Lock time-out of 32 windows, one more search, then the fault; any write to DIVIDER or
       BAND restarts.
     - ``logic`` bench: ``calibration_fails_band_short`` (time-out, a second search, fault)
   * - 8
     - A lock run of 1.5 us settling plus a 1.5 us step leaves up to 31 ps of offset at slow,
       and 3.1 us of simulation passes 30 minutes.
     - serious
     - One 2.5 us run whose 250 ps starting lead is the step; the two-run form where a corner
       passes 30 minutes.
     - ``lock`` bench: ``lock_typical``, ``lock_every_corner``; CPU time in the README
   * - 9
     - A windowed lock detector accepts a 0.39% frequency error with vcp at a rail.
     - serious
     - Running signed count difference, never cleared while locked, lost at 2.
     - ``logic`` bench: ``offset_0p1pct_never_locked``
   * - 10
     - Switches at the sources of large devices move about 175 fC per cycle against 7.5 fC
       of pump charge.
     - blocking
     - Switches in the drain lines; charge-removal devices hold each switch node near vcp
       while off.
     - ``pump`` bench transient at vcp 0.3 and 0.9 V; ``static_phase_error`` in the lock run
   * - 11
     - 100 um2 sources give a UP/DN sigma of 0.63 to 0.82%, so 3 sigma reaches 2.5%.
     - serious
     - Matched sources of 300 um2 or more.
     - ``pump_mismatch``, 10 samples at each corner
   * - 12
     - 10% steps with +-9% tuning leave under 6% margin against a +-22% corner spread.
     - serious
     - 13% average steps and +-12% tuning.
     - ``vco`` rows at every corner
   * - 13
     - CI at 45 minutes before the faults, over its 30 minute aim.
     - minor
     - 2.5 us lock run, faults aimed at short benches.
     - CI wall time in the README
   * - 14
     - Reading c x LSB is a floor: +20 ps can read 14.6 ps.
     - minor
     - Read (c + 1/2) x LSB; full scale +-36.6 ps.
     - ``monitor_plus``, ``monitor_minus``, ``monitor_range``
   * - 15
     - Gated monitor sources let their drains rise to vdd between pulses, about 3.2 fC a
       pulse against 3 fC of signal.
     - minor
     - Sources steered into a dump node when off.
     - monitor rows; ``vint_max_v`` in the ``monitor`` bench
   * - 16
     - The lock detector needs at least 5 us, so the 8 us stretch row cannot come from it.
     - minor
     - Lock time is defined in the model by the phase error staying below 50 ps.
     - ``lock_time`` stretch row, ``model`` bench (cold starts through the logic)
   * - 17
     - The jitter estimate leaves out the V-to-I converter. One mirror PMOS at 100 uA and
       0.2 V overdrive gives about -82 dBc/Hz at 1 MHz, 10 dB above the ring's share.
     - serious
     - The V-to-I noise (op-amp, Rv, mirrors, I0) and the tail bank belong in the model's
       noise sum and the jitter budget; the V-to-I is sized with degenerated mirrors and its
       output noise is reported by ``.noise``.
     - ``jitter`` row, ``model`` bench: the V-to-I and the tail bank are sources of their own
       in the sum (``model_points.txt`` lists each source's share)
   * - 18
     - No block makes the 0.6 V preset, and a running pump fights the hold during band
       search, so counts read the wrong band.
     - serious
     - ``vcp_preset`` block (gated rppd divider and a transmission gate) in ``pll_core``;
       ``preset`` also holds the PFD in reset, so the pump is off during the search.
     - ``preset`` bench on transistors: pump held off, vcp held 15 mV below vdd/2 and reached
       from 0.3 V in 2.2 us at tt (run by ``signoff sim``; no row reads it, so the CI run
       skips it)
   * - 19
     - A band picked at -40 C can run out of tuning at 125 C; nothing limits drift within a
       band.
     - serious
     - Budget the ring's drift over temperature and supply in a fixed band, and add a row
       that starts from the worst search result.
     - ``logic`` bench: ``temperature_drift_{tt,slow,fast}_{warming,cooling}``, listed misses
       (see case 24)
   * - 20
     - The compensated pump can latch at a rail: the copy loops carry a collapsed bias
       current into UP and DN.
     - serious
     - Minimum UP current near vss and DN current near vdd that does not depend on the copy
       loops.
     - ``pump`` bench rail cases with +-10 mV op-amp offsets: ``up_at_rail_ua`` 16.8 and
       ``dn_at_rail_ua`` 37.0 at tt in CI (printed, not gated by a row yet)
   * - 21
     - The within-5 rule for end bands can reject N = 25 at the fast corner, where band 0
       and band 1 both reach 2.5 GHz.
     - serious
     - Apply the within-5 limit only on the outer side of an end band (band 0 above 64,
       band 7 below 64).
     - ``logic`` bench: ``end_band_fast_n25``
   * - 22
     - At slow with N = 32, band 7 runs about 2.94 GHz at the 0.555 V preset and counts 58
       or 59 in 64 cycles, so the within-5 end-band rule sets the fault although band 7
       locks 3.2 GHz near vcp = 0.74 V. A search that counts before the preset settles
       (0.5 us time constant) reads lower still.
     - serious
     - Judge an end band against the tuning its own curve has beyond the preset (about 13%
       for band 7 at slow, down to about 55 counts), and start counting only once the
       preset has settled.
     - ``logic`` bench: ``search_waits_for_preset_slow_n32`` and the cold starts at every N
       (each starts from vcp = 0 V and must keep the band nearest the target at the preset
       wherever one band is nearest by 2% in ln f or more, so a count before the preset
       settles keeps another band); planted fault ``preset_wait_short``, which on the band
       tables of commit 9a95371 turns 12 cold starts at tt, slow and fast into failures
   * - 23
     - A count difference held within +-1 over 512 cycles passes a 0.1% frequency error
       (0.51 counts), so lock is declared near 5 us and lost only near 20 us, and the
       time-out path never runs.
     - serious
     - Lock also needs a monitor reading off both end codes; at 0.1% the phase moves 10 ps
       a cycle and drives the monitor to an end code.
     - ``logic`` bench: ``offset_0p1pct_never_locked``
   * - 24
     - Case 19 checked with the tt, slow and fast curves changes process and supply along
       with temperature, so the band chosen at fast always misses under the slow curves and
       the case passes through the new-search branch whatever the real drift.
     - serious
     - Judge the drift on curves of one process at both temperature ends (the ``vco`` bench
       at the tt, slow and fast corners, each at -40 and 125 C), searched at either end and
       drifted to the other, at every N, with vcp held inside 0.3 to 0.9 V and no new search.
     - ``logic`` bench: ``temperature_drift_{tt,slow,fast}_{warming,cooling}``. They fail and
       stay in as listed misses: the ring runs about 20% slower at 125 C than at -40 C in
       every band, against +-12% of tuning, so vcp leaves 0.3 to 0.9 V and the loop searches
       again; the design has no fix for it yet (signoff/pending)
   * - 25
     - The 250 ps step moves vcp by about 6 mV, while the settling run's curve and the whole
       core differ by 15.9 MHz, or 11 mV of vcp. Compared on absolute vcp the step error
       passes 100%; normalised to vcp nothing can fail; a sample at a reference edge lands
       on the 0.24 V Icp x R step.
     - serious
     - ``step_error_pct`` compares each run's deviation from its own settled vcp, sampled
       at mid-period, as the largest difference over the first 1.5 us over the transistor
       run's peak deviation; the model uses the oscillator fitted in the settling run.
     - ``lock`` bench, ``model_agreement`` at every corner: 9.8% at tt and 7.2% at fast, 33.5%
       at slow, unmet (signoff/pending)
   * - 26
     - CI took 45 minutes with lock at tt alone; measuring the blocks in both the model and
       the lock bench, curves of every band at 10 to 19 CPU minutes a corner, and a model
       fault rerun at three corners put CI near 70 minutes before the drawn pump.
     - minor
     - The lock bench runs the model only at its own band and N on the curves it measures;
       only the model bench sweeps every band, on few points a band; configurations run
       side by side.
     - CI minutes in the README
   * - 27
     - Seen in the 2.5 us run of the whole ``pll_core`` on transistors at tt, not by
       reading: the loop locks, but fb leaves the counter with a 164 ps 10-90% edge against
       the reference's 24 ps, and the PFD's input stages turn it into delay, so the static
       phase error at the PFD pins is -62.3 ps (-93 ps at a 0.3 V threshold, -21 ps at
       0.9 V). The settling run's fb is a fast ideal edge and reads -15.5 ps.
     - serious
     - A sized output stage on the counter and alike reference and fb paths into the PFD,
       so both inputs see edges of about the same rate at every corner; the settling run's
       stand-in divider reproduces the edge measured on transistors at that corner.
     - ``lock`` bench ``static_phase_error`` with the measured fb edge; the project row on
       fb's edge at every corner; the full-transistor run at tt, which must agree with the
       settling run within 5 ps
   * - 28
     - At fast the first bank step is 23% in frequency against +-12% of tuning, so the search
       can keep a band whose lock point lies up to 11.5% from the preset, with under 5% of
       tuning left on one side; some 40 K of drift then take vcp out of range.
     - serious
     - Even bands. A thermometer bank of a base level and seven levels about 20% apart gave
       bands 10.5 to 12.2% apart at tt (commit 728e2aa), but was taken back with the quieter
       replica loop of finding 29, which oscillates at band 0. The circuits keep the bank of
       a base and three binary legs with steps of 6 units, so its first step is still about
       50% in frequency at 0.3 V and only the steps from band 4 up are 13% or less. Each band
       tunes by 33 to 72% across vcp, the low bands most. The band search keeps the upper of two
       bands on either side of the target unless it misses by 3% more, and band_room reads
       10.9 / 9.6 / 7.6% at tt / slow / fast (model bench on the circuits of commit bafda29).
     - ``model`` bench row ``band_room`` (the least room over every N at the band the logic
       keeps) at every corner (met); the drift cases of case 24 on the tt, slow and fast
       curves (pass)
   * - 29
     - The tail bank and replica loop give about two thirds of the jitter: the replica load's
       flicker, the amplifier and the swing divider reach every ring load at once through
       vgp, and the mirror's gate area on ictl and the band lines slows the control path.
     - serious
     - Tried: swing reference behind a current-free rhigh filter, replica load of sixteen
       times the gate area, large degenerated amplifier devices off ictl and the band lines,
       and the V-to-I at four times the current into a four-times mirror (commit 728e2aa).
       Its replica loop oscillates at band 0, so it was not kept. Kept: tail units of
       2u/0.5u with pass gates twice as wide, a quarter of the gate area on ictl and the band
       lines (commit cf2a5c4), then a multiplier-biased V-to-I with a fourfold copy, no
       replica compensation capacitor, and a lead of 0.87 pF through 1 kOhm from vcp into
       ictl. The step's pole reads 83.8 / 41.2 / 119.6 MHz at tt / slow / fast (model bench on
       the circuits of commit bafda29). The noise stays open.
     - ``model`` bench rows ``control_pole`` (met) and ``oscillator_noise`` (unmet,
       signoff/pending) at every corner
   * - 30
     - The ring slows about 20% from -40 to 125 C at a fixed current, against +-12% of
       tuning, so a band chosen cold is left behind as the die warms.
     - serious
     - Tried: Rv and r0 mostly rhigh, so the whole V-to-I output rises with temperature,
       and part of the base level's degeneration in rhigh for the low bands; 2.71% at tt
       (commit 728e2aa), not kept with the replica loop of finding 29. Kept: Rv 92% and r0
       79% rhigh, a replica resistor all in rhigh and ring loads with a third of their
       conductance in rhigh, rhigh and rppd side by side in the loads and in r0 so that the
       correction follows rhigh's sheet resistance less, a higher cascode bias and a wider
       replica mirror for band 7 when hot at fast. band_drift reads 1.51 / 2.81 / 2.10% at
       tt / slow / fast (vco_drift bench on the circuits of commit bafda29).
     - ``vco_drift`` bench row ``band_drift`` at every corner (met); the logic testbench's
       ``temperature_drift_*`` cases on the tt, slow and fast curves at both ends (pass)
   * - 31
     - Phase noise of the oscillator's own sources together, about -78 dBc/Hz at 1 MHz on
       3.2 GHz, is what the jitter row cannot meet at any bandwidth the other rows allow.
     - serious
     - The quiet bias of finding 29 and the V-to-I's current gave -81.9 dBc/Hz at tt and were
       not kept; open.
     - ``model`` bench row ``oscillator_noise`` at every corner (unmet, signoff/pending)
   * - 32
     - With the charge gain near lock brought to about Icp, the pump's net charge per locked
       cycle shows as static phase error, 1 fC for about 24 ps. On the circuits of 839cf03 the
       worst of 10 samples gave 29.4 / 20.9 / 32.8 ps at tt / slow / fast.
     - serious
     - The DN removal gate at 33/32 of its switch and the copy and dump op-amps' mirror and
       sinks four times larger; the pump benches drive the pump as the PFD's output inverters
       do. The worst sample reads 19.9 / 23.9 / 16.2 ps (circuits of f1179f2). Most of the
       spread is the dump buffer's output resistance carrying the sources' off-state mismatch,
       which is unchanged.
     - ``pump_charge`` bench row ``static_phase_error_mismatch`` at every corner, 10 samples,
       now on the extracted pump (``signoff/charge_pump.toml``)
   * - 33
     - After an accepted DIVIDER write while locked, STATUS reads locked with the new N and
       busy low for one reference cycle.
     - minor
     - The restarting write clears lock at its own edge, and the registered restart pulse
       raises busy.
     - ``logic`` bench: ``divider_write_while_locked_n30``
   * - 34
     - Seen in an AC deck with the replica loop broken at the amplifier's replica input, not by
       reading: with a fixed 20 uA amplifier tail and bare pmos loads the loop's gain is about
       nine times larger at band 0 than at band 7, because band 0's load device works as a
       current source. The loop crossed at 131 MHz with 27 degrees at band 0 and at 3.6 MHz at
       slow, band 7, 0.9 V; the vcp step's pole was 4.1 MHz at slow, and phase_margin 35.2
       degrees there.
     - serious
     - A resistor beside every load takes about 60% of band 0's least current; the amplifier's
       tail copies the tail bank; short amplifier mirrors and a 0.5 pF Cc. The AC loop crosses
       at 39 to 300 MHz with 62 degrees or more at bands 0, 3, 4 and 7, vcp 0.3 to 0.9 V and the
       three corners (commit 643034b). The step's pole stays under 35 MHz at slow (finding
       29), and the loop filter is scaled by 0.85 so that slow's crossover stays under 4 MHz:
       phase_margin 63.1 / 56.9 / 60.9 degrees (commit cf2a5c4).
     - ``model`` bench rows ``phase_margin`` and ``control_pole`` at every corner
   * - 34a
     - Found by the transistors-alone runs of cef753a (``make lock-full``), not by reading. The
       filter was sized for a charge gain near lock of 3 to 6 times Icp, so the loop that
       acquires from a large offset, where the gain is Icp, ran near 0.3 MHz: the phase swung
       to -1.1 to -1.9 ns and still moved at 2.5 us. The settling run started exactly on
       frequency and did not show it, and the sign check counted 30 to 54 cycles of the
       frequency transient as wrong-signed.
     - serious
     - PFD output stages and gate buffers that settle within a locked pulse (gain near lock
       1.38 / 1.41 / 1.36 times the gain beyond 150 ps), a filter of 2.9 kOhm, 200 pF and
       4.4 pF sized for it, a settling run that starts with the whole core's own frequency
       error, and a sign check that judges each cycle against the offset where the charge
       changes sign.
     - ``model`` bench rows ``charge_gain_ratio``, ``bandwidth_low``, ``bandwidth_high`` and
       ``phase_margin`` at every corner; the ``lock`` bench; the transistors-alone runs in the
       README
   * - 35
     - A script of our own read the limits file with awk and judged the filter's margin and
       bandwidth rows, and the planted filter fault was caught by that script. A change in the
       limits, or in how signoff reads a row, would not be seen, and the catch proved the
       script rather than the sign-off.
     - serious
     - The ``filter_loop`` bench's figures are rows of our configuration at tt
       (``filter_margin``, ``filter_bandwidth_low`` and ``filter_bandwidth_high``, the
       bandwidths 10% inside the specification's), and the fault ``filter_resistor_wide``
       names ``spec:filter_margin``. The script and its make target are gone. The fault also
       moves ``phase_margin`` of the model bench, since both read the same filter.
     - ``signoff/grainlock.toml`` rows ``filter_margin``, ``filter_bandwidth_low``,
       ``filter_bandwidth_high``; fault ``filter_resistor_wide``
   * - 36
     - CI took 563 CPU minutes and 78 to 92 minutes on 8 cores. The lock bench took 54 to 76
       CPU minutes a corner and started some 15 minutes in, behind the pump's mismatch
       samples.
     - serious
     - The settling run steps finely only where pulses and measured edges fall, the 27 C
       operating points try their two first options side by side, and the pump's mismatch
       samples run its DC sweeps alone (the locked pulses moved to the ``pump_charge`` bench).
       The CI run of b8c1327 took 43 minutes and about 310 CPU minutes, the lock bench 30 to
       35 CPU minutes a corner from 7 minutes in.
     - the clean-clone ``.ci/run`` and each bench's CPU minutes in the README
   * - 37
     - The bands span 4.8:1 where the corners and the band room need about 2.6:1, so each
       band tunes about +-15% with a Kvco of 1.4 to 1.9 GHz/V. The V-to-I's noise enters
       through Kvco and the replica loop's through the loads' authority on vgp, so the surplus
       range is paid twice in phase noise.
     - serious
     - A larger fixed share of the bank, narrowing the range toward 2.6:1. Not built yet: it
       belongs to the oscillator's noise work.
     - open: ``oscillator_noise`` and ``jitter`` in ``signoff/pending``
   * - 38
     - The row on the drawn pump's mismatch, with 10 samples and no corners, would run at the
       typical corner alone, so the drawn sources and op-amp inputs would never be judged at
       slow, where they have least headroom.
     - serious
     - The row runs its 10 samples at tt, slow and fast.
     - ``signoff/charge_pump.toml`` row ``pump_mismatch_extracted``
   * - 39
     - Once cp_core is drawn, every pump bench simulates its extraction, which a patch of the
       schematic alone does not reach, so the circuit fault on the pump would be lost.
     - serious
     - The slip is made in the schematic and the layout script alike (a drain strip of the DN
       replica wired to the DN source), with ``make layout`` as its build, so LVS still
       matches and the extracted pump carries it.
     - fault ``pump_dn_replica_drain``, caught by ``pump_mismatch_nominal``
   * - 40
     - bandwidth_high read 3.97 MHz at slow against 4, with the filter sized for a gain near
       lock that the drawn switch nodes and gate lines move.
     - serious
     - The filter keeps at least 10% from both bandwidth limits and 55 degrees at every
       corner, measured on the extracted pump.
     - ``model`` bench rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at every
       corner; ``filter_bandwidth_low`` and ``filter_bandwidth_high`` at tt
   * - 41
     - The drawn pump adds a device for every finger to each loop bench, and DRC, LVS,
       extraction and its own samples besides; run after the loop's configuration on every
       core, it would hold the lock bench back.
     - serious
     - Both configurations run side by side within a budget of 500 CPU minutes (finding 43).
     - the clean-clone ``.ci/run`` in the README, with its CPU minutes
   * - 42
     - The DC rows repeat the schematic's sizes, while a drawing changes the charge of the
       switch nodes, on which the removal devices were tuned, and the dump buffer's offset
       times their capacitance.
     - serious
     - Rows on the extracted pump at tt, slow and fast: the net charge per locked cycle
       (nominal, and the worst of 10 samples) within 1 fC, the static phase error it gives
       with mismatch, and the recovery of the copy loops and dump buffer after vcp visits a
       rail.
     - ``signoff/charge_pump.toml`` rows ``pump_charge``, ``pump_charge_extracted_mismatch``,
       ``static_phase_error_mismatch`` and ``pump_recover``
   * - 43
     - The two configurations ran side by side on a fixed split of three and five cores. The
       pump's ended about minute 57 and the loop's at 69, so three cores stood idle for 12
       minutes, and CI took 71.7 minutes and 497 CPU minutes before the flow joins it.
     - serious
     - Both configurations run side by side. The loop's takes three job slots in four cores,
       about its share of the CPU minutes, and the pump's a slot for every core at nice 10, so
       its runs fill whatever cores the loop leaves while the lock bench, the longest chain,
       keeps its own; the pump's benches allow 120 minutes a run. The settling run's
       breakpoints lie 8 ps apart, the packet deck and ``pump_charge`` take long steps where
       nothing switches, and the pump's locked-pulse bench costs about 3 CPU minutes a run
       instead of 4.3. CI counts every run folder's CPU minutes (``tools/bench_cpu.py``) and
       prints when each configuration ended. The clean-clone run of 736cbf9 passed in 56.7
       minutes and about 424 CPU minutes, the two configurations ending 52.9 and 56.2 minutes
       after the sign-off started; that of e8fe594 in 58.4 minutes and 437 CPU minutes (54.5
       and 58.0); and that of a4935c6, with pump_recover's runs started first, in 57.0 minutes
       and 441 CPU minutes (54.9 and 56.5).
     - the clean-clone ``.ci/run`` in the README, with each bench's CPU minutes
   * - 44
     - The plan timed fb at 400 MHz from a 9.2 GHz ceiling, but the divider bench runs the
       ring at band 7 with vcp at vdd at 9.685 GHz at fast, so fb reaches 403.6 MHz at N = 24,
       and the oscillator's redesign moves the ceiling again.
     - serious
     - fb is timed at the divider bench's measured ceiling over 24 plus 5%, at least 425 MHz
       today. Not built yet: the flow comes after the oscillator's noise work.
     - open: the flow's clock period against the divider bench's ceiling (``flow`` in
       ``signoff/pending``)
   * - 45
     - The reset pulse read 225.1 ps at ss, 1.14 V, -40 C and 111.5 ps at ff, 1.26 V, 125 C,
       a 2.02:1 spread against the 1.67:1 of its 120 to 200 ps window. The rhigh carried only
       about 30 ps, so no scaling of the gate-delay pulse fitted both ends.
     - serious
     - The reset gate's inputs are delayed by an rppd into the reset gate's own input
       capacitance, and rstb is taken from rstn. The RC carries about a third of the pulse
       (52 / 60 / 45 ps at tt / slow / fast) and gate delay the rest, so the delay is not
       set mostly by the RC, but the pulse reads 122.7 to 195.4 ps at the nine points, a
       1.59:1 spread inside the window's 1.67. The monitor's integrator peaks at 0.36 V with
       the longest pulse and a 35 ps stretch, and at the shortest point (fast at 125 C) the
       gain near lock is 36.8 uA with a ratio of 1.21 and a bandwidth of 1.18 to 1.61 MHz.
     - ``pfd`` bench at tt, slow, fast, both corners at the other end of temperature and the
       four crossings (doc/failures.md, PFD); the ``monitor`` and ``model`` benches at the two
       ends
   * - 46
     - The oscillator's noise work came after the datasheet and the transistors-alone runs,
       yet it changes the ring's current, the tuning curves, Kvco, the replica loop and the
       filter, so those would describe a ring that no longer exists.
     - serious
     - The order of the remaining work is these repairs, then the oscillator's noise, then
       the flow, the crossings, the transistors-alone runs and the datasheet, on the final
       circuits.
     - open: the datasheet's runs name the final commit (``datasheet`` in ``signoff/pending``)
   * - 47
     - The oscillator's noise budget (replica -95, ring -90, V-to-I -92, bias -98 dBc/Hz)
       sums to -86.8 dBc/Hz, not -87.5, which leaves 0.8 dB against -86. More current buys
       the ring only 10 log of its power ratio.
     - serious
     - A budget that sums to -87.5 or less, for example replica -98, ring -89, V-to-I -96 and
       bias -100, with the ring's share cut where its own noise sources put it. Not built yet:
       it belongs to the oscillator's noise work.
     - open: the ``model`` bench's noise by source at every corner (``oscillator_noise`` in
       ``signoff/pending``)
   * - 48
     - The settling run on the extracted pump read 5.12 / 2.59 / 10.9 ps of static phase
       error, while ``pump_charge`` drove the pump with ideal 150 ps pulses and read 0.16 to
       0.20 fC. The PFD's outputs skew each complement pair by 14 to 36 ps, because the
       monitor loads up and dn alone, and the drawn switch nodes are unequal, so the bench
       judged pulses the loop never makes.
     - serious
     - ``pump_charge`` drives each pump with a PFD of its own, loaded by a monitor. In the
       pump, a cross-coupled pair aligns each complement pair of switch gates, the removal
       gates copy their switches, and 120 fF on ncs balances the switch nodes. The settling run
       reads +2.12 / -2.52 / -0.60 ps and the pump bench, taken to the same vcp, +1.12 /
       -2.09 / -2.19 ps (CI run of 736cbf9). The two rows on the charge with mismatch are
       missed at tt and slow on this drive (1.08 fC, 32.1 ps) after twelve recorded attempts
       and stay in ``signoff/pending``.
     - ``pump_charge`` at the PFD's pulses at every corner against the settling run of the
       ``lock`` bench; ``static_phase_error_mismatch`` and ``pump_charge_extracted_mismatch``
       on that drive
   * - 49
     - ``make lock``, the README's first command, stopped on a fresh clone because no target
       that runs a bench built the drawn pump's GDS. CI built the layout itself and never saw
       it.
     - serious
     - Every target that runs a bench builds the layouts, and CI checks from a clean tree
       that ``make lock`` and ``make lock-full`` plan every layout script.
     - the dry run in ``.ci/run``; ``make lock`` from a fresh clone of b7fefe7 with an empty
       HOME, exit 0 after 41.5 minutes (README, Use)
   * - 50
     - The README named neither the reference edge the static phase error needs nor the
       MONITOR code's sign.
     - minor
     - Stated: the benches' 30 ps edge behind 200 Ohm; a positive code means fb late.
     - README, Results and Logic
