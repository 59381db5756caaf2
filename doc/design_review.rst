Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each
finding below was shown with a failing case; the table keeps the case, its severity, what
the design does about it and the test or run that covers it. Findings 17 to 21 come from a
second reading of the plan and the specification; they were not simulated when raised.

Logic findings name the logic testbench (``tb/logic``), which is not built yet and stands on
the pending list together with the logic itself.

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
     - ``tb/logic`` with tt, slow and fast band curves at N = 24 and 32 (not built)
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
     - ``pscounter`` has p[3:0]; ``tb/logic`` cases N = 32 and 33 (not built)
   * - 7
     - After a bracketed search, a loop that cannot lock stays busy forever without a fault.
     - serious
     - Lock time-out of 32 windows, one more search, then the fault; any write to DIVIDER or
       BAND restarts.
     - ``tb/logic`` case where calibration cannot succeed (not built)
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
     - ``tb/logic`` case with a 0.1% frequency offset (not built)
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
     - ``lock_time`` (model, not built)
   * - 17
     - The jitter estimate leaves out the V-to-I converter. One mirror PMOS at 100 uA and
       0.2 V overdrive gives about -82 dBc/Hz at 1 MHz, 10 dB above the ring's share.
     - serious
     - The V-to-I noise (op-amp, Rv, mirrors, I0) and the tail bank belong in the model's
       noise sum and the jitter budget; the V-to-I is sized with degenerated mirrors and its
       output noise is reported by ``.noise``.
     - ``jitter`` row of the model (not built); V-to-I noise figure in the datasheet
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
     - not built (pending): needs the logic and the model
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
     - ``tb/logic`` at N = 25 with the fast corner's band curves (not built)
