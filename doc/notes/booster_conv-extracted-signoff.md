# The main configuration on the extracted booster_conv

## First sign-off run (commit 5cae982)

With the converter gain back on the extraction (doc/notes/booster_conv-layout-gain.md), the main configuration was given booster_conv's layout key, so that every bench holding the cell simulated its extracted netlist (capacitance only), and the cell's 17 wire estimates left the schematic. The clean-clone run of commit 5cae982 (`.ci/run`) ended SIGNOFF FAIL in the main configuration, and signoff/booster_conv.toml passed (DRC, LVS, pex, the four conv rows at tt, ss and ff).

What failed:

- The comparators trip late on the extraction, because their own nets (d1, d2, tail and output) cross the 37 um routing channel and carry 11 to 16 fF each, against the schematic's 2 fF estimates (doc/notes/booster_conv-extracted-transfer.md). transfer_trip_margin read 0.300, -0.571 and 0.308 ns at tt, ss and ff (limit 0.3), so at ss the trips come after the firing has ended, and transfer_width read 70.0, 158.4 and 75.9 ps (limit 50).
- The later replays moved the fitted booster latency past one reference period for the fourth firing (charge delays up to 20.54 ns), which oshspur/loopgain.py refuses, so the loop bench stopped at every corner and lock, model_agreement, model_gain_agreement and loop_step_range had no figure.
- The planted fault booster_ramp_units no longer showed. It patches the schematic's ramp capacitors, and the benches simulated the unchanged layout in its place.

The main configuration therefore simulates the schematic again, with its wire estimates, and the drawn cell is judged in signoff/booster_conv.toml alone, whose LVS waits for those estimates to leave the schematic. Three steps are open before the main configuration can take the extraction: comparator-local routing (design review row 50), a linear loop that places a firing's charge in the next reference period, and the ramp fault drawn as a layout patch.

Every row that moved in that run, against the schematic run of commit 1fe5068 (from the values.csv of both runs, schematic and extracted booster_conv):

| Row | Corner | Schematic (1fe5068) | Extracted booster_conv |
|---|---|---|---|
| spur_50m | tt | -63.04 | -66.03 |
| spur_200m | tt | -63.8 | -66.15 |
| spur_50m_stretch | tt | -63.04 | -66.03 |
| spur_200m_stretch | tt | -63.8 | -66.15 |
| power | tt | 5.497 | 5.545 |
| bandwidth_min | tt | 5.741 to 6.782 | 5.503 to 6.522 |
| bandwidth_min | ss | 4.539 to 5.392 | 6.209 to 7.124 |
| bandwidth_min | ff | 4.744 to 5.834 | 5.2 to 6.309 |
| bandwidth_max | tt | 5.741 to 6.782 | 5.503 to 6.522 |
| bandwidth_max | ss | 4.539 to 5.392 | 6.209 to 7.124 |
| bandwidth_max | ff | 4.744 to 5.834 | 5.2 to 6.309 |
| phase_margin | tt | 34.35 | 35.32 |
| phase_margin | ss | 43.41 | 30.36 |
| phase_margin | ff | 44.27 | 40.83 |
| jitter | tt | 19.11 | 19.53 |
| jitter | ss | 23.59 | 22.52 |
| jitter | ff | 22.88 | 22.34 |
| lock_typical | tt | 9.337 | 36.11 |
| lock | tt | 9.337 | none |
| lock | ss | 25.63 | none |
| lock | ff | 23.63 | none |
| model_agreement | tt | 63.9 | none |
| model_agreement | ss | 51.08 | none |
| model_agreement | ff | 51.1 | none |
| model_speed | tt | 4442 | 5729 |
| model_speed | ss | 3730 | 4585 |
| model_speed | ff | 6875 | 9777 |
| model_gain_agreement | tt | 63.9 | none |
| model_gain_agreement | ss | 51.08 | none |
| model_gain_agreement | ff | 51.1 | none |
| conv_linear | tt | 7.98 | 7.471 |
| conv_gain_up | tt | 1 | 1.019 |
| conv_gain_dn | tt | 1.005 | 1.006 |
| conv_gain_match | tt | 0.4546 | 1.291 |
| transfer_share_margin | tt | 0.853 | 1.063 |
| transfer_share_margin | ss | 0.7047 | 0.9928 |
| transfer_share_margin | ff | 1.202 | 1.37 |
| transfer_trip_margin | tt | 0.9409 | 0.2999 |
| transfer_trip_margin | ss | 0.6376 | -0.5714 |
| transfer_trip_margin | ff | 0.8601 | 0.3076 |
| transfer_width | tt | 25.87 | 69.98 |
| transfer_width | ss | 42.08 | 158.4 |
| transfer_width | ff | 20.59 | 75.86 |
| loop_step_range | tt | 0.5104 | none |
| loop_step_range | ss | 0.507 | none |
| loop_step_range | ff | 0.5044 | none |
| band_bias_ripple | tt | 0.0002733 | 0.0009039 |
| band_bias_ripple | ss | 0.0004829 | 0.001383 |
| band_bias_ripple | ff | 0.0002225 | 0.0009048 |

## Second sign-off run, with the comparators' local channel

Fixes, each with its own note:

- The comparators' nets run in a local channel above their PMOS row (doc/notes/booster_conv-comparator-local-channel.md).
- Three circuit changes (doc/notes/booster_conv-share-and-ramp-start.md):
  - the comparator tail is 60 uA;
  - the share window's stretch stage in booster_seq uses 0.45 um devices;
  - the f1 driver is twice as strong.
- oshspur/loopgain.py lets a firing's charge land up to two reference periods after its own edge. The charge then moves only the edges after it lands, as it does in the circuit. At ss the fitted fourth firing lands 20.0 ns after its edge, which the old rule refused. tests/test_loopgain.py covers a delay past the next edge, both orders of two delays, and the refusal at two periods.
- The fault booster_ramp_units patches the ramp source in both the schematic and the layout table. Its build step redraws the cell, so the benches simulate the faulty extraction. It is now judged by transfer_width, because conv_gain_up misses without it.
- signoff/booster_conv.toml carries the layout fault layout_ramp_unit_left_out, caught by LVS.

`signoff run signoff/oshspur.toml` on the working tree of these changes ended with every failing item on signoff/pending, once the conv_gain rows were added there. The planted faults read 3 of 3 caught. The clean-clone run of commit 69fd27c (`.ci/run`) gave the same values.csv, except the timed model_speed. It ended SIGNOFF OPEN in both configurations and took 87.6 CPU minutes with its fault reruns, plus 4.0 for signoff/booster_conv.toml, against 81.7 and 3.9 for the schematic run of 94f991a. `signoff run signoff/booster_conv.toml` passed DRC, LVS and pex and caught its fault, and conv_gain_up and conv_gain_dn missed (doc/notes/booster_conv-slope.md).

Every row that moved against the schematic run of commit 94f991a (the clean-clone run in .ci/run), from the values.csv of both runs. Ranges are over N and the two ends of the vctrl span, or over samples:

| Row | Corner | Schematic (94f991a) | Extracted booster_conv (final core) |
|---|---|---|---|
| spur_50m | tt | -63.04 | -63.06 |
| spur_200m | tt | -63.8 | -66.15 |
| spur_50m_stretch | tt | -63.04 | -63.06 |
| spur_200m_stretch | tt | -63.8 | -66.15 |
| power | tt | 5.497 | 5.642 |
| bandwidth_min | tt | 5.741 to 6.782 | 4.615 to 5.591 |
| bandwidth_min | ss | 4.539 to 5.392 | 5.402 to 6.292 |
| bandwidth_min | ff | 4.744 to 5.834 | 5.23 to 6.346 |
| bandwidth_max | tt | 5.741 to 6.782 | 4.615 to 5.591 |
| bandwidth_max | ss | 4.539 to 5.392 | 5.402 to 6.292 |
| bandwidth_max | ff | 4.744 to 5.834 | 5.23 to 6.346 |
| phase_margin | tt | 34.35 | 42.18 |
| phase_margin | ss | 43.41 | 37 |
| phase_margin | ff | 44.27 | 41 |
| jitter | tt | 19.11 | 20.41 |
| jitter | ss | 23.59 | 22.69 |
| jitter | ff | 22.88 | 22.16 |
| lock_typical | tt | 9.337 | 18.73 |
| lock | tt | 9.337 | 18.73 |
| lock | ss | 25.63 | 10.16 |
| lock | ff | 23.63 | 16.89 |
| model_agreement | tt | 63.9 | 53.42 |
| model_agreement | ss | 51.08 | 59.21 |
| model_agreement | ff | 51.1 | 64.25 |
| model_speed | tt | 4421 | 4957 |
| model_speed | ss | 4562 | 3744 |
| model_speed | ff | 6666 | 6114 |
| model_gain_agreement | tt | 63.9 | 53.42 |
| model_gain_agreement | ss | 51.08 | 59.21 |
| model_gain_agreement | ff | 51.1 | 64.25 |
| conv_linear | tt | 7.98 | 7.823 |
| conv_gain_up | tt | 1 | 1.057 |
| conv_gain_dn | tt | 1.005 | 1.05 |
| conv_gain_match | tt | 0.4546 | 0.7425 |
| transfer_share_margin | tt | 0.853 | 0.9482 |
| transfer_share_margin | ss | 0.7047 | 0.8326 |
| transfer_share_margin | ff | 1.202 | 1.291 |
| transfer_trip_margin | tt | 0.9409 | 0.7037 |
| transfer_trip_margin | ss | 0.6376 | 0.3534 |
| transfer_trip_margin | ff | 0.8601 | 0.6441 |
| transfer_width | tt | 25.87 | 17.27 |
| transfer_width | ss | 42.08 | 32.51 |
| transfer_width | ff | 20.59 | 20.88 |
| loop_step_range | ff | 0.5044 | 0.5104 |
| band_bias_ripple | tt | 0.0002733 | 0.00101 |
| band_bias_ripple | ss | 0.0004829 | 0.001462 |
| band_bias_ripple | ff | 0.0002225 | 0.001035 |

93 row-corner pairs read the same

The mismatch row static_phase has no values.csv entry, because some of its draws fail. Worst sample:

| Corner | Schematic (94f991a) | Extracted booster_conv |
|---|---|---|
| tt | 124.3 ps | 371.3 ps |
| ss | 128.0 ps | 330.5 ps |
| ff | 103.8 ps | 75.2 ps |

Draws without a figure went from 6 to 10 of 18. The draws now fall on the drawn fingers, so they are other draws than the schematic's.

Judged against their limits:

- The transfer rows hold at every corner. The trip margin is smallest at ss, 0.353 ns against 0.3.
- The loop rows bandwidth_max, phase_margin, model_agreement and model_gain_agreement were missed before and are missed now, with new figures. The phase margin at ss fell from 43.4 to 37.0 deg and at tt rose from 34.4 to 42.2.
- lock (loop.lock_error_ps) holds at every corner, at most 18.7 ps against 150.
- jitter is still missed.
- power rose by 0.15 mW (the tails and the f1 driver), against 14 mW.
- band_bias_ripple rose from 0.27 to 1.0 uV at tt, against its limit in mV.
- conv_gain_up and conv_gain_dn are missed, and static_phase is missed with more draws failing. All three stand on signoff/pending.
