# booster_conv: larger comparator pairs on ramps of their own

The second attempt at the comparator offset gave each comparator a ramp of its own (source, steering, Cr and reset), so that the gate load one comparator drops when it trips no longer changes the slope that the others see (the cause of the 78.7 ps width error in doc/notes/booster_conv-comparator-offset.md). Behind the private ramps the pairs could grow.

With a 16/0.3 pair and an 8/0.6 load (about 4 mV of offset by the earlier sweep) two new effects appeared in a debug deck cut from benches/conv.sp to one run with 0.8 and 0.25 ns inputs (tt, schematic):

- The pair's tail follows the ramp, and the vh-side gate couples it into the hold capacitor. Each hold level rose about 0.1 V over a firing, so the replayed widths came out 19 % long until the second Cr half was cut from 7 x 7 to 5.8 x 5.8 um.
- When a Ch reset came while a comparator was still tripped, the later reset of its first stage kicked the new hold levels down by about 40 mV, and vh_ref sat at -0.03 V. A latch that holds the ramps and comparators in reset from such a Ch reset until fire falls, and masks the width gates meanwhile, removed the case in the debug deck but not in the transfer bench.

The rows at tt then read:

| Pair, second Cr half | conv gain_up / gain_dn | transfer width_error_ps | transfer trip_margin_ns | offset bench, sample 1 |
|---|---|---|---|---|
| 16/0.3, 5.8 um | 1.057 / 1.064 | 271 | 0.50 | 89.3 ps |
| 8/0.3, 6.6 um | | 110 | 0.45 | |
| 8/0.3, 6.0 um | | 166 | 0.57 | |
| 8/0.3, 7.4 um | | 99 | 0.27 | |

(`signoff sim signoff/oshspur.toml conv --corner tt`, `python3 benches/transfer.py --corner tt`, and benches/offset.py alone with the mismatch header of sign-off's seed 1, all schematic.) Long replays in the transfer bench came out 2 to 26 % off, with the dn side drifting by up to 40 ps from the first firing to the fourth, so the widths no longer follow a single gain. The larger gates move the hold levels by more than their lower offset gains. The cell was put back to the shared ramp and the 4/0.15 pair.
