# booster_conv: comparator offset under mismatch

With the kit's mismatch on, the offset bench at tt (`signoff sim -j 1 signoff/oshspur.toml offset --corner tt`, seed 1, old PULSE-source bench) gave static phase errors of -76 to +92 ps in samples 2 to 6, and sample 1 gave no figure. In sample 1 up4 never fired, and dn4 was 75 ps wide where the detector difference was 26 ps. The up comparator therefore tripped before the reference comparator.

The ramp rises at 0.2 mV/ps, so 10 mV of comparator offset moves a replay by 50 ps. A DC sweep of 30 copies of the comparator with mismatch on (inn at 60 mV, tt) gave an input offset sigma of 11.0 mV for the 4/0.15 pair and 4/0.3 load. That is 78 ps between the up or dn comparator and the reference one. The level gaps it must clear are small:

- hold level over reference level at the detector's shortest pulses, 12 mV at ff to 30 mV at tt
- reference level over the ramp start, V0/2 (35 mV at ff)

The same sweep showed where the offset comes from:

| Pair | Load | Offset sigma (mV) |
|---|---|---|
| 4/0.15 | 4/0.3 | 11.0 |
| 4/0.15 m=4 | 4/0.3 | 10.8 |
| 4/0.6 | 4/0.3 | 10.5 |
| 4/0.15 | 8/0.6 | 10.6 |
| 8/0.3 | 4/0.3 | 7.1 |
| 8/0.3 | 8/0.6 | 5.8 |
| 16/0.3 | 16/0.6 | 4.1 |

The pair dominates. The multiplier m does not help because its copies share one draw.

We tried the 8/0.3 pair with the 8/0.6 load, with the second half of Cr cut to 6.35 x 6.35 um for the extra gate load on the ramp. The conv rows held at tt (gain_up 0.994, gain_dn 1.003, linearity 10.5 ps), but the transfer bench at tt read a width error of 78.7 ps (limit 50) in its -1 ns cycle and the trip margin fell from 0.94 to 0.46 ns. Each input gate now adds about 13 fF to the ramp, and that load drops as each comparator trips, so a long replay ends early. The cell was put back to the 4/0.15 pair. The offset needs either a buffered ramp or offset cancellation, and is not fixed.

Three later attempts are in doc/notes/booster_conv-offset-autozero.md, booster_conv-offset-private-ramps.md and booster_conv-offset-first-trip.md.
