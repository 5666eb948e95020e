Design review
=============

The plan was reviewed against the requirements before any circuit was drawn, by working concrete cases through it by hand. A second reading of the plan added cases 15 to 18. Each row gives the failing case, its severity, what the design does about it and the test or run that covers it. "Not built yet" means the part that the case concerns does not exist in the project, and the case is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sized for a 2 MHz crossover, the closed-loop bandwidth lands at 2.6 to 5 MHz over corners and booster latency, above the 2.5 MHz row.
     - high
     - Sized for a closed-loop 2 MHz: Icp 24 uA, R1 26 kohm, C1 30 pF, C2 1.25 pF, latency under 15 ns, loop gain within 15 % over corners.
     - Not built yet (model bench, rows ``bandwidth_min``, ``bandwidth_max``, ``phase_margin``). The pump and filter values are in ``cells/cp.spice`` and ``cells/lpf.spice``.
   * - 2
     - Band and lock counters sampling fb in the reference domain see no edges in lock, so lock never asserts and band search misreads.
     - high
     - Count fb edges in the fb domain inside a window opened and closed by the reference domain, read by handshake, accept plus or minus one count.
     - Not built yet (logic bench).
   * - 3
     - Loss of reference found by sampling ref on fb fires after every lock, and too late in bypass.
     - high
     - A toggle flipped by ref and sampled on fb clears a 64-cycle counter. On lor the pump is turned off, the filter preset and the sequence restarts.
     - Not built yet (logic bench).
   * - 4
     - At ff, N = 12 (and ss, N = 16) the search ends on band 0 (15) without counting it and judges cal_fail on the wrong band.
     - high
     - Count the final band again, judge an end band with the filter preset to the window edge on the target's side.
     - Not built yet (logic bench with the model's band maps).
   * - 5
     - With 20 % overlap a one-sided search keeps a band that cannot reach the target for about a third of targets.
     - high
     - Count both neighbours and keep the one nearer 64. Overlap of at least 40 %.
     - ``vco`` bench, row ``band_overlap`` at every corner. Search rule not built yet.
   * - 6
     - The quadrature retiming gave sel 3 a quarter period of setup and fired it a period early, and the 4-bit compare missed a 625 ps stage at ss.
     - medium
     - Compare against the tap less one on ph0, re-register on ph4 (sel 0, 1) or the next ph0 (sel 2, 3), then retime. Every stage has half a period.
     - ``fire`` bench, rows ``fire_spacing`` and ``fire_count`` (N = 12 to 16, tt in CI, ss and ff by ``make fire-corners``, recorded in ``doc/runs/fire_corners.txt``). Worst spacing error 2.7 ps at tt, 4.4 ps at ss, 2.7 ps at ff, with ideal quadrature clocks. Spur rows not built yet.
   * - 7
     - A band search at ss, N = 16 probes about 0.96 GHz, faster than the divider's terminal-count path allows.
     - medium
     - Terminal count decoded a cycle early and registered. Divider and timing count at 1.1 GHz at ss.
     - ``divider`` bench, row ``divider_fast`` at every corner (met at tt, ss and ff).
   * - 8
     - In booster mode the pump conducted for the reset delay plus the converter's comparator delay, so pump mismatch gave up to 50 ps of static phase error.
     - medium
     - A shared reference ramp and comparator starts up4 and dn4 together, the up and dn comparators end them.
     - ``cells/booster_conv.spice``. The offset bench (row ``static_phase``) is not built yet.
   * - 9
     - With the first firing a count after the fb edge, a reference lead over 0.13 ns at ss, N = 12 clips the sample.
     - medium
     - The first firing follows the fb edge by the retiming pipeline alone. Converters linear to 1 ns. The loop bench starts with 0.5 ns of error.
     - ``conv`` bench, row ``conv_linear`` (1.5 ps at tt, 2.4 ps at ss and 1.7 ps at ff from 0.2 to 1.3 ns). ``loop`` bench, row ``loop_step_range`` (largest phase error of the run at most 1 ns). The ``fire`` bench prints ``first_fire_delay_ns`` (1.43 ns at N = 12) and ``last_fire_lead_ns`` (2.85 ns). The converters need about 0.9 ns at tt and 1.2 ns at ss between the end of the detector pulse and the first firing, so with a late reference of 0.5 ns or more the first firing of a cycle can replay the previous sample. The fourth firing at N = 12 ends 0.06 ns before the next fb edge, not the 1 ns the plan asks. The converters reset their hold capacitors only after the next detector pulse ends, so the replay is not cut.
   * - 10
     - A write of N crossing bit by bit can load 31 or 0 for a cycle.
     - medium
     - Multi-bit fields cross as a held value and one request toggle.
     - Not built yet (logic bench).
   * - 11
     - 0.22 mV of 50 MHz ripple on a band-mirror gate gives a -35 dBc spur.
     - medium
     - The band DAC has its own bias branch, filtered below 1 MHz, with a 40 uV ripple budget.
     - ``loop`` bench, row ``band_bias_ripple`` at every corner (ripple from the blocks' own switching, ideal supply). ``bias`` bench, row ``band_bias_supply_ripple`` at every corner with 20 mV peak-to-peak of 50 MHz on the supply (28.5 uV at tt, 20.3 uV at ss, 35.5 uV at ff). Spur rows not built yet.
   * - 12
     - The CI budget left out the duty bench's real length, the fault reruns and the drawn booster.
     - medium
     - Recounted at about 290 CPU minutes. Every bench reports its run time.
     - ``.ci/run`` prints the run time of every bench run.
   * - 13
     - A duty corrector specified in percent cannot reach 6 % at 600 MHz with switched loads.
     - medium
     - Specified in time: 100 ps in 32 steps of 6.25 ps, chopped mean rounded.
     - ``cells/outbuf.spice``. Duty bench not built yet.
   * - 14
     - The static phase budget left out the converters' gain mismatch, 20 to 35 ps.
     - low
     - Converter gains match within 2 % from a shared bias leg and common-centroid capacitors. A 10 ps line is budgeted.
     - ``conv`` bench prints ``gain_match_pct`` (0.44 % at tt, 0.67 % at ss, 0.32 % at ff, no mismatch samples). Offset bench not built yet.
   * - 15
     - The band is chosen once. A ring that drifts more than the window left after band selection, when warmed from -40 C to 125 C or when the supply falls from 1.89 V to 1.71 V after lock, rails vctrl and leaves the clock off frequency.
     - high
     - The ring's temperature and supply drift must fit inside the window left after band selection. The first ring drifted +15 % from cold to hot at a fixed band current and failed. The band current now carries a part that falls when hot.
     - ``drift`` bench (``benches/vco_drift.sp``), rows ``band_holds_hot`` (met, -3.1 %) and ``band_holds_cold`` (missed at tt: a band chosen hot needs 0.66 V cold, where the tuning flattens, and the search ends more than 2 MHz off). Listed on ``signoff/pending``.
   * - 16
     - A lock detector that judges each 32-cycle window alone keeps lock asserted with a 2 % frequency error, because every count is 31 or 32.
     - high
     - Keep a running difference of reference and fb cycles across windows, assert lock only while it stays within one over four windows, and drop lock when it moves further.
     - Not built yet (logic bench case with a rail-limited ring running 2 % slow).
   * - 17
     - After the reference stops, STATUS still reads lock because the lock bit lives in the stopped reference domain.
     - high
     - Clear lock from lor asynchronously, or mask lock and state with the synchronised lor in the register block.
     - Not built yet (logic bench case reading STATUS with the reference stopped).
   * - 18
     - Two CTRL writes before the reference domain samples the request toggle flip it back, so the newest N is never loaded.
     - high
     - Return an acknowledge toggle, hold the value until it arrives, keep a later write pending and send the newest value.
     - Not built yet (logic bench case with two writes while the reference is stopped).
