# The main configuration on the extracted booster_conv: first sign-off run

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
