Design review
=============

The plan was reviewed against the requirements before any circuit was drawn, by working concrete cases through it by hand. A second reading of the plan added cases 15 to 18, the review of the first closed loop added cases 19 to 27, and the review of the calibrating loop added cases 28 to 48. Each row gives the failing case, its severity, what the design does about it and the test or run that covers it. A row whose test still misses its limit stands on ``signoff/pending`` with its best figure.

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
     - ``model`` bench, rows ``bandwidth_min``, ``bandwidth_max`` and ``phase_margin`` at every corner: the closed-loop -3 dB point of the jitter transfer from the fitted Icp, Kvco, R1, C1, C2 and booster latency, worst over N = 12 to 16 and over both ends of the vctrl span a lock can reach (``bw_low_mhz``, ``bw_high_mhz``). The bench prints ``bw_mhz`` for both ends of the span, so both rows judge both. With the pump's gain taken as the charge per second of phase error that the detector, converters and pump deliver in lock (row 32), the clean-clone sign-off run of b313186, with the detector's held-back reset (row 32), reads 1.767 to 2.341 MHz at tt, 1.910 to 2.448 at ss and 1.692 to 2.252 at ff, with 60.5, 59.8 and 61.4 degrees: all three rows are met. Against the DC current the same loop read 1.667 to 2.290 MHz in the run of d1632c9.
   * - 2
     - Band and lock counters sampling fb in the reference domain see no edges in lock, so lock never asserts and band search misreads.
     - high
     - Count fb edges in the fb domain inside a window opened and closed by the reference domain, read by handshake, accept plus or minus one count.
     - ``logic`` bench: fb edges are counted in the fb domain between two snapshots requested by the reference domain and read by handshake. The 15 band-search cases on the tt, ss and ff band maps pass.
   * - 3
     - Loss of reference found by sampling ref on fb fires after every lock, and too late in bypass.
     - high
     - A toggle flipped by ref and sampled on fb clears a 64-cycle counter. On lor the pump is turned off, the filter preset and the sequence restarts.
     - ``logic`` bench, case ``refstop_tt``: a toggle flipped every fourth reference cycle and sampled on fb clears a 64-cycle counter, no false lor over 200 us of lock, lor 1.56 us after the reference stops, and a restart at band search when it returns.
   * - 4
     - At ff, N = 12 (and ss, N = 16) the search ends on band 0 (15) without counting it and judges cal_fail on the wrong band.
     - high
     - Count the final band again, judge an end band with the filter preset to the window edge on the target's side.
     - ``logic`` bench, cases ``endband_ff_n12`` and ``endband_ss_n16`` (band maps scaled inside the bench so the end band misses at mid) lock with cal_fail low, and ``calfail_tt_n16`` sets cal_fail with the pump off.
   * - 5
     - With 20 % overlap a one-sided search keeps a band that cannot reach the target for about a third of targets.
     - high
     - Count both neighbours and keep the one nearer 64. Overlap of at least 40 %.
     - ``vco`` bench, row ``band_overlap`` at every corner. ``logic`` bench: both neighbours are counted and the band search picks the nearest band at every N on every map. The planted fault ``logic_one_sided_search`` must fail ``logic_failures``.
   * - 6
     - The quadrature retiming gave sel 3 a quarter period of setup and fired it a period early, and the 4-bit compare missed a 625 ps stage at ss.
     - medium
     - Compare against the tap less one on ph0, re-register on ph4 (sel 0, 1) or the next ph0 (sel 2, 3), then retime. Every stage has half a period.
     - ``fire`` bench, rows ``fire_spacing`` and ``fire_count`` (N = 12 to 16, tt in CI, ss and ff in ``doc/runs/fire_corners.txt``). ``inlock`` bench, rows ``spur_50m`` and ``spur_200m`` on clk_out.
   * - 7
     - A band search at ss, N = 16 probes about 0.96 GHz, faster than the divider's terminal-count path allows.
     - medium
     - Terminal count decoded a cycle early and registered. Divider and timing count at 1.1 GHz at ss.
     - ``divider`` bench, row ``divider_fast`` at every corner.
   * - 8
     - In booster mode the pump conducted for the reset delay plus the converter's comparator delay, so pump mismatch gave up to 50 ps of static phase error.
     - medium
     - A shared reference ramp and comparator starts up4 and dn4 together, the up and dn comparators end them.
     - ``offset`` bench, row ``static_phase`` with 6 mismatch samples at every corner. Under mismatch the comparators' own offset still breaks some samples, and three attempts (doc/notes/booster_conv-offset-autozero.md, booster_conv-offset-private-ramps.md, booster_conv-offset-first-trip.md) did not close it, so the row is listed on ``signoff/pending``.
   * - 9
     - With the first firing a count after the fb edge, a reference lead over 0.13 ns at ss, N = 12 clips the sample.
     - medium
     - The first firing follows the fb edge by the retiming pipeline alone. Converters linear to 1 ns. The loop bench starts with 0.5 ns of error.
     - ``transfer`` bench, rows ``transfer_share_margin``, ``transfer_trip_margin`` and ``transfer_width`` at every corner (see row 21). ``loop`` bench, rows ``loop_step_range``, ``lock`` and ``model_agreement``. The model now carries the pump's start-up after pump_en and its charge against pulse width, with the converters fitted into the pump as their load, and model_agreement reads 14.14, 11.97 and 17.01 % at tt, ss and ff (sign-off run of d1632c9; 13.6, 7.0 and 7.6 % in that of 12c2414, before the pump kept its bias while disabled).
   * - 10
     - A write of N crossing bit by bit can load 31 or 0 for a cycle.
     - medium
     - Multi-bit fields cross as a held value and one request toggle.
     - ``logic`` bench, case ``n_write_locked_tt``: N written from 15 to 16 while locked, with every bit flipping, never loads another value.
   * - 11
     - 0.22 mV of 50 MHz ripple on a band-mirror gate gives a -35 dBc spur.
     - medium
     - The band DAC has its own bias branch, filtered below 1 MHz, with a 40 uV ripple budget.
     - ``loop`` bench, row ``band_bias_ripple`` at every corner (ripple from the blocks' own switching, ideal supply). ``bias`` bench, row ``band_bias_supply_ripple`` at every corner with 20 mV peak-to-peak of 50 MHz on the supply (28.5 uV at tt, 20.3 uV at ss, 35.5 uV at ff). Spur rows not built yet.
   * - 12
     - The CI budget left out the duty bench's real length, the fault reruns and the drawn booster.
     - medium
     - Every bench reports its run time, and the fault reruns are counted. The sign-off run of 5c353df took 226.6 CPU minutes, 209.6 of them in the benches and 17.0 in the fault reruns (260.1 in the run of d1632c9). A run of 2d38f2e with the same benches took 282.7 on a slower machine. The clean-clone run of 1fe5068 took 89.0 CPU minutes with its fault reruns (benches 85.9, faults 3.0) and 13 minutes on 8 cores, on a machine about 1.6 times faster than in the run of bd5db01 by the benches that did not change, so about 146 at that speed (doc/notes/deck-store.md).
     - ``.ci/run`` prints the CPU time of every bench run and the total (``tools/bench_times.py``).
   * - 13
     - A duty corrector specified in percent cannot reach 6 % at 600 MHz with switched loads.
     - medium
     - Specified in time: 100 ps in 32 steps of 6.25 ps, chopped mean rounded.
     - ``outbuf`` bench, rows ``dcc_reach_up``, ``dcc_reach_down``, ``dcc_decision`` and ``dcc_chop`` at every corner. ``duty`` bench, rows ``duty_600m`` and ``duty_800m`` with 6 mismatch samples at every corner, its band search on measured frequencies. With mult = m on every device all 18 samples reach 600 and 800 MHz (doc/notes/duty-ring-reach.md). The trim reach misses 100 ps at three crossings (``crossings/crossings.toml``, doc/notes/crossings-outbuf.md). A duty decision ends on a flip, at rest, once the first stage creeps too slowly to reach a flip by 40 ns, or at 40 ns. A decision at the comparator's balance follows the trajectory, so a sample's kept code at 800 MHz can move by one with a 0.1 ns shift of the start (doc/notes/duty-bench-cost.md).
   * - 14
     - The static phase budget left out the converters' gain mismatch, 20 to 35 ps.
     - low
     - Converter gains match within 2 % from a shared bias leg and common-centroid capacitors. A 10 ps line is budgeted.
     - ``conv`` bench, rows ``conv_gain_up``, ``conv_gain_dn`` and ``conv_gain_match``. ``offset`` bench, row ``static_phase``.
   * - 15
     - The band is chosen once. A ring that drifts more than the window left after band selection, when warmed from -40 C to 125 C or when the supply falls from 1.89 V to 1.71 V after lock, rails vctrl and leaves the clock off frequency.
     - high
     - The ring's temperature and supply drift must fit inside the window left after band selection. The first ring drifted +15 % from cold to hot at a fixed band current and failed. The band current now carries a part that falls when hot.
     - ``drift`` bench (``benches/vco_drift.sp``, the bias cell included), rows ``band_holds_hot`` and ``band_holds_cold`` at tt, ss and ff, from landings half a band step either side of mid window, with xhigh_po_temp set at each temperature. These rows move the supply with the temperature (1.89 V cold, 1.71 V hot) and hold. A warming at a fixed supply is judged by no row: worked on the vco bench's band maps at both ends, the band chosen at -40 C does not hold at 125 C at the low landing of one band at ff and two at ss (doc/vco.md, Drift after lock; ``band_drift_fixed_supply`` on ``signoff/pending``).
   * - 16
     - A lock detector that judges each 32-cycle window alone keeps lock asserted with a 2 % frequency error, because every count is 31 or 32.
     - high
     - Keep a running difference of reference and fb cycles across windows, assert lock only while it stays within one over four windows, and drop lock when it moves further.
     - ``logic`` bench, case ``slow2pct_tt``: lock drops after the ring slows by 2 %.
   * - 17
     - After the reference stops, STATUS still reads lock because the lock bit lives in the stopped reference domain.
     - high
     - Clear lock from lor asynchronously, or mask lock and state with the synchronised lor in the register block.
     - ``logic`` bench, case ``status_refstop_tt``: STATUS reads lock 0 and lor 1 with the reference stopped. lor clears lock asynchronously.
   * - 18
     - Two CTRL writes before the reference domain samples the request toggle flip it back, so the newest N is never loaded.
     - high
     - Return an acknowledge toggle, hold the value until it arrives, keep a later write pending and send the newest value.
     - ``logic`` bench, case ``ctrl_two_writes_tt``: two CTRL writes with the reference stopped, the loop locks at the second N.
   * - 19
     - CI took 65 minutes and about 170 CPU minutes with 5 of 23 binding rows built, and the remaining benches would take it past its limit. The ten transistor cycles of the two-run form had no figure, so a wrong count or correction sign could not fail.
     - high
     - The whole transistor loop runs at tt alone (0.75 us from a ring-only preset, about 30 CPU minutes). ss and ff use the two-run form: a settling run with the model's fitted ring, divider and firing taps beside the transistor detector, converters, pump, filter and bias, and the first ten cycles of the in-lock run of the whole transistor top, started 0.2 ns off lock. Every bench prints cpu_minutes.
     - ``loop`` bench, rows ``lock_typical`` and ``lock``; ``inlock`` bench, rows ``loop_fire_count_min``, ``loop_fire_count_max``, ``loop_periods`` and ``loop_charge_sign`` at every corner (rows 40 and 46 for the budget). ``.ci/run`` prints the CPU table. The sign-off run of 5c353df took 226.6 CPU minutes with its fault reruns, within 240, and 46 minutes on 8 cores against the aim of about 35. A run of 2d38f2e with the same benches took 282.7 and 55 minutes on a slower machine. The clean-clone run of 1fe5068 took 89.0 CPU minutes with its fault reruns (benches 85.9, faults 3.0) and 13 minutes on 8 cores, on a machine about 1.6 times faster than in the run of bd5db01 by the benches that did not change, so about 146 at that speed (doc/notes/deck-store.md). At tt the in-lock bench reads the loop bench's whole loop from the deck store. The ring preset runs one deck a ring (doc/notes/ring-preset-single-decks.md), and the ff decks with the transistor ring take 100 steps a VCO cycle, which halved their Newton iterations and removed a numerical error of their edges (doc/notes/ff-cold-time-step.md). ``make loop-full`` locks to 63.3 ps at ss and 6.0 ps at ff over 2 us, with booster_conv's extraction and the held-back detector (doc/runs/loop_full.md).
   * - 20
     - The ring's tuning was flat over the bottom fifth of the window, so a lock there had a third of the loop gain and a band chosen hot could not be pulled down cold.
     - high
     - The tuning part has a native follower, an n+ diffusion resistor and its own unit diode at four times its old current, so its knee lies below the window. A square-law part adds the upper slope.
     - ``vco`` bench, row ``vco_kvco_flat`` (worst band 5.5 % tt, 7.8 % ss, 8.0 % ff against 7 % in the band-stepped bench, tools/vco_bandmaps.py; ss and ff missed and listed). ``drift`` rows met. ``model`` bench, ``bw_low_mhz`` and ``bw_high_mhz`` at both ends of the reachable span.
   * - 21
     - The first firing rose 1.43 ns after fb while the converters finish sharing 0.9 to 1.2 ns after the detector pulse, so with a late reference one firing in four replayed a stale sample.
     - medium
     - A per-N offset of s quarter periods (3, 4, 4, 5, 5 for N = 12 to 16) with a phase select on slice 0. booster_conv stretches the end of fire and resets its comparators while fire is low.
     - ``transfer`` bench, rows ``transfer_share_margin`` (at least 0.71 ns), ``transfer_trip_margin`` (at least 0.64 ns) and ``transfer_width`` (at most 45.4 ps against 50) at every corner, N = 12 and 16 at ss in CI, the rest in ``doc/runs/transfer_corners.txt``.
   * - 22
     - The pump's dummy buffer could not follow vctrl near vdd - 0.35 V, and its two-ended level-shift resistors had a false operating point.
     - medium
     - Resistor-free cascode references biased from diodes tied to a rail, and a dummy buffer with LVT loads and an LVT PMOS pair that follows vctrl within 5.5 mV over the window.
     - ``pump`` bench, rows ``pump_window`` (at most 0.43 %) and ``pump_mismatch`` (at most 0.52 %) at every corner. ``tools/check_netlist.py`` starts cp alone at every corner. ``offset`` bench, row ``static_phase`` (missed under mismatch, listed). pump_en now gates only the switch drives and the references stay biased, so the pump works from its first pulse (doc/notes/cp-enable-biased.md); the model's start-up fit at tt reads 1.000 of the settled charge from the first slot, and the ``inlock`` hand run at tt held 26 ps of phase error over its window against 335 ps before.
   * - 23
     - ngspice drops the xhigh_po body's temperature coefficient, so every bench showed the ring's drift without the resistors' part, about half of the current from cold to hot.
     - high
     - Every xhigh_po length is multiplied by xhigh_po_temp, which the locked corners set and decks that set their own temperature compute by the kit's formula. The ring's currents now come from a flat reference over n+ diffusion, and its correction was closed again.
     - ``tests/test_resistor_temperature.py`` (one resistor at -40, 27 and 125 C against the kit's coefficients, within 1 %). ``drift`` bench, rows ``band_holds_hot`` and ``band_holds_cold``, from landings half a band step either side of mid window. ``make crossings`` runs every block's shortest bench at four crossings of process, supply, temperature and passive end, each with its own xhigh_po_temp (doc/runs/crossings.md).
   * - 24
     - The bias current was 26 % low at ss and -40 C, and the pump current and loop gain follow it.
     - medium
     - The PTAT half runs in weak inversion with a smaller share, the CTAT mirror and the start-up sensors are LVT.
     - ``bias`` bench, row ``bias_ir1`` (bias current times R1 within 2.9 % of 254 mV at every corner and at the other temperature end), and within 2.93 % at the four crossings (``make crossings``). The band-bias ripple from the supply holds at the hot low-passive crossings with 4 pF on ibvco (``crossings`` bench, rows ``crossing_ripple_hot`` and ``crossing_ripple_slow_low``).
   * - 25
     - The end-band recount at the window edge had no wiring from the logic to the filter.
     - high
     - A two-bit preset_sel picks vpre, vlo or vhi on the filter's preset node. The ladder is fed from a copy of the reference current, so its levels do not follow the supply.
     - ``bias`` bench, row ``preset_levels``. ``benches/preset.sp`` (settling). ``logic`` bench, cases ``endband_ff_n12`` and ``endband_ss_n16``, cal_fail low.
   * - 26
     - The loop-gain budget did not close: the corner and band spread of Kvco/f alone used it.
     - high
     - A four-bit pump gain code (17/(29 - code), -41 % to +21 %, row 56) set by the logic from 256-cycle counts at the window's two presets, so one count is 1.6 % of the design difference. The rest of the budget is held by rows of its own.
     - ``conv`` rows ``conv_gain_up``, ``conv_gain_dn``, ``conv_gain_match``. ``pump`` rows. ``bias_ir1``. ``model`` bench, row ``trim_residue`` (3.15 % tt, 2.21 % ss, 5.03 % ff against 4 %, ``signoff sim`` of 8982e02) and ``loop_gain_low_end``/``loop_gain_high_end``. ``tests/test_gain_table.py`` keeps the three copies of the gain table (logic, testbench, model) equal to the pump's law.
   * - 27
     - ph0's rising edges moved by about 1 ps with the firing period from the flops it clocks, a 200 MHz spur near -52 dBc that outbuf passed on.
     - medium
     - outbuf is driven by a restore stage of its own (ck0, ck4) on ring stage 1, and stages 2 to 4 carry a dummy restore stage so every ring node sees the same load.
     - ``inlock`` bench, rows ``spur_50m`` and ``spur_200m`` on clk_out from both edges, each judged as the larger of the spur and the floor of its own run (hand runs at tt: -65.3 dBc at 50 MHz, 0.9 dB above its floor, and the 200 MHz spur on the floor at -66.2 dBc, while ph0 reads -59.9 dBc at 200 MHz; doc/inlock.md).
   * - 28
     - The kit scales its mismatch with 1/sqrt(l·w·mult), and ngspice's m does not set mult, so every hand-written device with m > 1 carried one finger's mismatch (thirty nfet_01v8 of w=1 l=0.9 m=8 read 4.26 mV of Vgs sigma, 1.81 mV with mult=8).
     - high
     - Every kit device with m > 1 carries mult = m, as the kit's schematic symbols write it.
     - ``tests/test_cells.py`` reads every cell and bench deck and fails on a kit device whose m > 1 has no equal mult. The top's operating point at tt is unchanged to the last digit (``tools/check_netlist.py``, 3935 values), because the kit uses mult in its mismatch terms alone. ``duty`` rows with 6 samples at every corner: all 18 samples reach 600 and 800 MHz and meet 48 to 52 %. ``offset`` row ``static_phase`` is still missed (doc/notes/cells-mismatch-mult.md).
   * - 29
     - The ring's current feed sets the jitter: 30.4, 38.3 and 36.9 ps at tt, ss and ff against 12 ps, with the ring stages alone at 7.5, 5.7 and 8.4 ps.
     - high
     - Open. DAC gates filtered below about 30 kHz with a settle switch held by the logic through calibration, cascoded DAC legs. Waits for the redesign of the circuits, which follows once every part of the specification is built.
     - ``model`` bench, row ``jitter`` (missed, on ``signoff/pending``).
   * - 30
     - The converters' comparators (4/0.15 PMOS pairs, 11 mV offset sigma) against a 0.2 mV/ps hold slope make the up and dn replays differ by about 78 ps rms, and in some draws a replay is lost.
     - high
     - Open. Pair area by Pelgrom's rule with the converter's capacitors and currents scaled, or comparators chopped between firings. Waits for the redesign of the circuits, which follows once every part of the specification is built.
     - ``offset`` bench, row ``static_phase`` with its samples (missed, on ``signoff/pending``).
   * - 31
     - In booster mode the pump's fixed charge errors (idle drain capacitance on the switch nodes, oversized switches, mixed drive gate types) are as large as a 6 uA firing: -76, 6 and +56 ps across the window at tt.
     - high
     - Open. Firings through a switch pair sized for 6 uA, the other legs steered into the buffer, equal drive gate types. Waits for the redesign of the circuits, which follows once every part of the specification is built.
     - ``pump`` bench pulse offsets; ``offset`` bench, row ``static_phase``.
   * - 32
     - The replays in lock (about 0.14 ns) sit on the pump's turn-on, where its charge per ps is 1.1 to 2.4 times its DC current, while the bandwidth and phase-margin rows took the DC current.
     - high
     - The linear loop takes the pump's incremental charge per ps at the widths the converters replay in lock, times the converters' gain. The detector's reset is held back by two 0.2 um inverters and its first two output stages are doubled, so the reset reaches both sides after the later output has risen. The lock widths are then 250 to 460 ps, clear of the turn-on, and the chain gives 1.05 to 1.12 times its DC rate near lock, against 2.6 to 3.0 before. A 0.3 um delay broke the booster's share window at ss (doc/notes/pfd-reset-delay.md, loop-gain-candidates.md).
     - ``model`` bench prints the lock widths, the pump's charge slope there and its ratio to the DC current. Rows ``bandwidth_min``, ``bandwidth_max`` and ``phase_margin`` at every corner, and ``model_agreement`` and ``model_gain_agreement`` from the ``loop`` bench (``model_gain_agreement`` missed at ss, on ``signoff/pending``).
   * - 33
     - The step comparison took the largest cycle-by-cycle difference against 20 %, which a loop gain of 0.7 or 1.4 passes.
     - medium
     - Replaced by the loop-gain fit of row 45.
     - ``oshspur/loopgain.py`` with ``tests/test_loopgain.py`` (gains of 0.8 and 1.25 fail and the right gain passes under 15 ps of wander). ``loop`` bench, rows ``model_agreement`` and ``model_gain_agreement`` at every corner (doc/notes/model-gain-fit-agreement.md).
   * - 34
     - Lock chatters on a ring 0.5 to 1.5 % off its target: at 1 % it rose 51 times in 200 us and engaged the booster each time, with no new search, because a drop restarted the acquisition timer.
     - high
     - The acquisition timer keeps counting through drops, and a second drop within it starts a new band search.
     - ``logic`` bench, cases ``chatter_tt_0p5pct``, ``chatter_tt_1p0pct``, ``chatter_tt_1p5pct``, the same three on the ff map, ``chatter_tt_1p0pct_late``, ``drop_once_tt`` and ``slow2pct_tt``: a new search follows 6 to 16 us after the drift, with one or two lock rises in 200 us, where the earlier logic rose 12 to 49 times (doc/notes/logic-lock-chatter.md).
   * - 35
     - A stopped fb went unseen: lock still read 1 after 50 us with the pump on, and a dead ring from reset cycled the sequencer for ever.
     - high
     - A snapshot unacknowledged for 8 reference cycles clears lock. A search window that times out sets cal_fail and fb_dead with the pump off.
     - ``logic`` bench, cases ``fbstop_tt`` (lock clears 300 ns after fb stops, fb_dead at 2.3 us, a relock after a write of N) and ``deadring_tt`` (fb_dead at 2.9 us, the pump never on) (doc/notes/logic-stopped-fb.md).
   * - 36
     - Writing enable low and high skipped the bias start-up, so the first window counted a ring at a fraction of its current (tt, N = 14 locked on band 7 instead of 4; ff, N = 12 took 68.8 us).
     - high
     - The bias wait repeats after enable rises.
     - ``logic`` bench, cases ``reenable_tt_n14``, ``reenable_ff_n12`` and ``reenable_ff_n16`` with the ring's bias start-up modelled after enable: the same band as from reset, lock 26.4, 24.6 and 26.4 us after enable (doc/notes/logic-reenable-bias.md).
   * - 37
     - The trim's top window opened 16 cycles after the preset moved, with vctrl still 211 mV short at tt, and the model hid it behind an assumed 2 kohm preset switch.
     - medium
     - 64 reference cycles of settling before each preset window, and the model's preset switch fitted from benches/preset.sp.
     - ``model`` bench with the preset fitted from ``benches/preset.sp`` (``tests/test_preset_fit.py``), rows ``trim_residue`` and ``lock_time`` at every corner. vctrl is 2.8, 6.1 and 0.6 mV short at tt, ss and ff when the windows open (doc/notes/logic-preset-settling.md).
   * - 38
     - R1 is an xhigh_po of 1.25 um2 with 4.2 % mismatch sigma, which the loop-gain trim cannot see, against a bandwidth margin of 9 to 11 %.
     - medium
     - Open. R1 from a wide xhigh_po of about 1 % sigma. Waits for the redesign of the circuits, which follows once every part of the specification is built.
     - Bandwidth rows with the R1 spread in the model's worst case, once built. None yet.
   * - 39
     - The duty corrector's step is an xhigh_po times a MIM capacitor, which spans about 3.2 times over the crossings (dcc_reach_up 0 ps at ss, 1.71 V, -40 C), and the same resistors admit a false DC solution.
     - high
     - Open. A step that follows the buffer's own delay (binary driver fingers) and no xhigh_po between nodes that only junctions bound. Waits for the redesign of the circuits, which follows once every part of the specification is built.
     - ``outbuf`` and ``duty`` rows at every corner; the crossing configuration (misses listed on ``signoff/pending``).
   * - 40
     - The sign-off took 227 and 283 CPU minutes in two clean-clone runs of the same benches, past CI's 120-minute limit on a 2-core machine.
     - high
     - At most 150 CPU minutes, cut by structure: the ten transistor cycles are the first ten of the in-lock run, the in-lock window as short as its floor allows, one transient a band in the band map, faults on their shortest bench.
     - ``tools/bench_times.py`` in ``.ci/run`` prints each bench's CPU per corner, the fault reruns and the total, with wall time apart, and fails on a run without a printed CPU figure. The ten cycles are the first ten of the ``inlock`` run (started 0.2 ns off lock) and the spur window is two settled cycles after 18, whose floor is set by the time-step pattern (doc/notes/inlock-window.md). The ``loop`` bench at ss and ff runs no deck of the whole top. The band map steps the band within one transient a vctrl point (doc/notes/vco-band-stepped-map.md). Two clean-clone runs of bd5db01 and 22efee4 took 190.4 and 241.5 CPU minutes. A deck store in ``oshspur/sim.py`` then let a sign-off run simulate each deck once (the block fits of model and loop, the ring preset and whole loop of loop and inlock at tt, and every deck of the model fault's rerun that does not hold the faulted cell; doc/notes/deck-store.md). The whole-top decks place their own reference (doc/notes/loop-release-in-deck.md), the offset bench starts its divider near its count (doc/notes/offset-bench-start.md), the duty bench simulates 10 % less (doc/notes/duty-bench-cost.md), the model's lock runs step to the ring's edges (doc/notes/model-lock-run-steps.md) and the transfer bench's phases are clipped sines (doc/notes/transfer-phase-sources.md). The clean-clone run of 1fe5068 took 89.0 CPU minutes with its fault reruns (benches 85.9, faults 3.0) and 13 minutes on 8 cores, on a machine about 1.6 times faster than in the run of bd5db01 by the benches that did not change, so about 146 at that speed (doc/notes/deck-store.md).
   * - 41
     - Figures not made where they claimed: model_speed divided by a fixed transistor cost, the results table dropped failed samples, the CPU table left out untimed runs, the logic bench's band maps predated the ring's current bench, lock and model_agreement at ss and ff were labelled schematic with a fitted ring, and the crossings were judged by the project's own code.
     - medium
     - Each figure is made in its own run and labelled with its source, and signoff judges the crossings.
     - ``model`` bench times 20 ns of the whole transistor top beside the model in the same run. ``tools/results_table.py`` counts each row's samples and reads a row with a missing sample as missed (``tests/test_results_table.py``). ``tools/vco_bandmaps.py`` writes tests/cases/vco_bandmap_*.csv from the vco bench with a first line naming the run. ``crossings/crossings.toml`` is judged by signoff (``make crossings``, doc/runs/crossings.md). ``tools/bench_times.py`` fails on an untimed run.
   * - 42
     - With the lock widths moved above the pump's turn-on, the trim still aims the DC current at the design value, so the tt loop gain at the window's low end falls to about 0.807 (about 1.50 MHz).
     - high
     - Open. The trim's design value becomes the pump's incremental charge per ps at the lock width times Kvco/f. Waits with the reset-delay change of row 32, for the redesign of the circuits once every part of the specification is built.
     - ``model`` bench, rows ``bandwidth_min`` and ``trim_residue``.
   * - 43
     - The jitter budget gave the filtered ring feed under 3 ps, but the tuning chain and DAC legs stay (6.4 ps at ff in the best trial), and the pump's share rises to about 4.6 ps with its longer conduction.
     - high
     - Open. Budget lines of 4 ps for the tuning chain and DAC legs and 4.6 ps for the pump, RSS 10.6 ps. Waits for the redesign of the circuits, which follows once every part of the specification is built.
     - ``model`` bench, row ``jitter`` with the noise budget's table by source.
   * - 44
     - 64 cycles of preset settling before the end-band recount and both trim windows would take the ff, N = 12 lock time from 28.3 to about 31.2 us.
     - high
     - The end-band recount is the first part of the trim's window at the same preset, and the early search steps count over fewer cycles.
     - ``model`` bench, row ``lock_time``, worst over N = 12 to 16 with the end bands: 26.40, 26.42 and 26.42 us at tt, ss and ff in runs of the bench by hand (ff, N = 12: 24.60 us).
   * - 45
     - A step comparison by the first zero crossing cannot resolve 10 %: the ring's wander of about 15 ps moves the crossing by about 30 ns of 306.
     - medium
     - The linear loop's gain is fitted by least squares to every reference cycle of each run (the transistor loop and the simulated model), and the fitted gains agree with each other and with the linear loop's within 10 %.
     - ``oshspur/loopgain.py`` with ``tests/test_loopgain.py`` (gains of 0.8 and 1.25 fail and the right gain passes under 15 ps of wander). ``loop`` bench, rows ``model_agreement`` and ``model_gain_agreement`` at every corner (doc/notes/model-gain-fit-agreement.md).
   * - 46
     - The plan's bench table alone summed to about 203 CPU minutes, over the 150 that two cores need.
     - high
     - The budget is rebuilt bench by bench from the measured table of a clean-clone run, naming each cut.
     - ``tools/bench_times.py`` in ``.ci/run`` prints each bench's CPU per corner, the fault reruns and the total, with wall time apart, and fails on a run without a printed CPU figure. The ten cycles are the first ten of the ``inlock`` run (started 0.2 ns off lock) and the spur window is two settled cycles after 18, whose floor is set by the time-step pattern (doc/notes/inlock-window.md). The ``loop`` bench at ss and ff runs no deck of the whole top. The band map steps the band within one transient a vctrl point (doc/notes/vco-band-stepped-map.md). Two clean-clone runs of bd5db01 and 22efee4 took 190.4 and 241.5 CPU minutes. A deck store in ``oshspur/sim.py`` then let a sign-off run simulate each deck once (the block fits of model and loop, the ring preset and whole loop of loop and inlock at tt, and every deck of the model fault's rerun that does not hold the faulted cell; doc/notes/deck-store.md). The whole-top decks place their own reference (doc/notes/loop-release-in-deck.md), the offset bench starts its divider near its count (doc/notes/offset-bench-start.md), the duty bench simulates 10 % less (doc/notes/duty-bench-cost.md), the model's lock runs step to the ring's edges (doc/notes/model-lock-run-steps.md) and the transfer bench's phases are clipped sines (doc/notes/transfer-phase-sources.md). The clean-clone run of 1fe5068 took 89.0 CPU minutes with its fault reruns (benches 85.9, faults 3.0) and 13 minutes on 8 cores, on a machine about 1.6 times faster than in the run of bd5db01 by the benches that did not change, so about 146 at that speed (doc/notes/deck-store.md).
   * - 47
     - A duty step that follows the buffer's own delay shrinks at ff (an early corrector of that kind reached -69 and +60 ps there, against 100).
     - medium
     - Open. The step is sized at ff and at the crossings, with the corrector of row 39. Waits for the redesign of the circuits, which follows once every part of the specification is built.
     - ``outbuf`` rows ``dcc_reach_up`` and ``dcc_reach_down`` at every corner and at the crossings.
   * - 48
     - The ring is fastest at ff, 1.89 V, 125 C with low passives. Band 0 bottomed out at 635 MHz there, because the native pair's offset fell when hot and doubled the tuning current at the window's bottom.
     - high
     - A replica of the linear tuning part with its gate on vss takes the shift out, and seven DAC units always conduct: 522 MHz (doc/notes/vco-fast-hot-range.md). The feed's mismatch redesign of row 29 is open.
     - ``crossing_vco`` bench, rows ``crossing_range_low_fast_hot`` and ``crossing_range_high_fast_hot``. ``ring_current`` bench, row ``ring_current_mismatch`` at every corner with 6 samples, 6.7, 8.8 and 7.4 % worst at tt, ss and ff, missed at ss (doc/notes/vco-rail-current-mismatch.md). ``range_low`` in ``crossings/crossings.toml``.
   * - 49
     - The static phase figure depends on the firings before the measured cycles: at nominal tt the high level's charge is still moving after three cycles (36.6 to 26.0 ps), and ff sample 2 reads 103.8 or 139.5 ps with the first cycle at -30 or +30 ps. A detector that started set gave 1.0 to 1.3 ns first replays in five of the 18 samples.
     - medium
     - The divider starts two counts short of N, the detector is held in reset until the phases run, and the unmeasured first cycle repeats the first measured offset, as a cycle in lock does. A settled reading needs more cycles or a pump with a shorter memory, which comes with the pump's redesign of row 31.
     - ``offset`` bench, row ``static_phase`` with 6 samples at every corner (doc/notes/offset-bench-start.md).
   * - 50
     - The drawn comparators' internal nets cross the shared routing channel and carry 11 to 16 fF each, which delays every trip by about 0.6 ns against the end of the firing (transfer trip margin 0.29993 ns, width error 70 ps at tt on the extraction).
     - medium
     - Each comparator's NMOS sit in a row above its PMOS. The tail, d1, d2 and output run in a six-row local channel between the two, and the same net of the three comparators shares a row. This gives 8.0 fF on d2, against 13.9 in the shared channel. The tail is 60 uA, the share window is longer, and the f1 driver is stronger (doc/notes/booster_conv-comparator-local-channel.md, booster_conv-share-and-ramp-start.md).
     - ``transfer`` bench on the extracted booster_conv in the main configuration, rows ``transfer_trip_margin`` (0.704, 0.353 and 0.644 ns at tt, ss and ff) and ``transfer_width`` (17.3, 32.5 and 20.9 ps). ``conv`` bench in signoff/booster_conv.toml; its slope rows stand on ``signoff/pending`` (doc/notes/booster_conv-slope.md).
   * - 51
     - At tt and ss the ring and top decks run at 50 steps a VCO cycle, where the ring's frequency at a given vctrl reads about 0.1 % (tt) and 0.2 % (ss) away from a run at 100 steps.
     - low
     - Open. At 100 steps the ring-only preset moved 2.4 and 7.8 mV and the in-lock mean error read -6.6 against -20.3 ps at tt (-50.7 against -49.8 ps at ss), and the spurs kept their margins. 100 steps cost 1.5 to 1.8 times the CPU, beyond the sign-off budget, so the benches stay at 50 (doc/notes/ff-cold-time-step.md).
     - Hand runs of the ``vco`` and ``inlock`` decks at 50 and 100 steps at tt and ss. Not in CI.
   * - 52
     - The whole top's DC operating point at ff fails with fire free: booster_fire's output sits mid-rail with the ring at its DC point, which leaves the fire stretch of the converter stage without a single solution.
     - low
     - Open. The loop and inlock decks hold fire low for the first ns and then converge. The netlist check still takes the 20 ns transient operating point at ff (doc/notes/loop-ff-start.md).
     - ``loop`` and ``inlock`` benches at ff, which stop on any start node outside -0.5 to 2.5 V.
   * - 53
     - With its input mid-rail the output buffer has a DC solution with its gate nodes at tens of volts, through the kit's xhigh_po body, whose voltage factor turns negative beyond the rails.
     - medium
     - Open. The loop, inlock and duty decks hold the buffer's inputs at the rails over the first ns. The trim's resistors should sit where junctions to the rails bound both ends (doc/notes/outbuf-false-operating-point.md).
     - ``loop`` and ``inlock`` benches, which stop on any start node outside -0.5 to 2.5 V.
   * - 54
     - The square-law fold of the ring's tuning path settles in 4 to 112 ns (knee_low to 63 %, vctrl 1.08 to 0.55 V, tt), a pole on part of Kvco that the model leaves out.
     - low
     - Open. The fold's share of Kvco has a pole near 8 MHz at 0.72 V and 22 MHz at 0.9 V, which lags that share by about 13 and 5 degrees at a 2 MHz bandwidth. The model takes Kvco as static, so only the runs with the transistor ring in the loop hold the lag (doc/notes/vco-fold-settling.md).
     - Hand runs of the ring with 5 mV vctrl steps at tt (doc/notes/vco-fold-settling.md). Not in CI.
   * - 55
     - The booster mode pins must settle after the detector pulse and before the first firing, but the flow's first run put bypass 2.79 ns after the ref_clk pin at the slow corner (1.44 ns of clock tree, 1.12 ns in a flop with a set), against the 1.4 ns bound the plan gave.
     - medium
     - The window is 0.5 to 2.5 ns after ref_clk, as path delays: the first firing rises 2.81 ns after fb at N = 16, less 0.3 ns for the booster's mux and the pump's switch, and the detector's reset lasts up to 441 ps. One reset flop drives quarter and, inverted, bypass; the ports are not buffered; the analog top drives ref_clk from a clkbuf_8 or stronger. The 0.3 ns allowance is not simulated on the transistors.
     - ``flow`` bench, row ``flow_setup`` (0.014 ns at the slow corner, bypass at 2.49 ns, in the run with the lower bound at 0.2 ns; doc/notes/flow-booster-mode-delay.md).
   * - 56
     - At ss, 1.71 V, -40 C Kvco/f is 1.4 to 1.6 times design; the lowest gain code (0.81) left 2.90 MHz.
     - medium
     - Fourth gain bit, 17/(29 - code).
     - ``model`` bench, crossings: 1.94 to 2.35 MHz at slow_cold. Fast hot crossings miss (pending).
