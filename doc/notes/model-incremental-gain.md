# model: bandwidth over 2.5 MHz with the pump's incremental gain

The linear loop behind bandwidth_min, bandwidth_max and phase_margin now takes the pump's incremental charge per second of phase error at the lock widths (doc/model.md, Linear loop). With it the model bench (`signoff sim signoff/oshspur.toml model --corner C`, schematic) reads:

| Corner | Lock widths up, dn (ps) | Slopes up, dn | Incremental over DC | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|
| tt | 149.8, 138.3 | 1.142, 1.537 | 1.344 | 2.334 to 3.061 | 57.30 |
| ss | 227.7, 221.0 | 1.187, 1.282 | 1.235 | 2.156 to 2.754 | 58.59 |
| ff | 93.7, 84.6 | 1.289, 2.958 | 2.132 | 3.986 to 5.021 | 48.89 |

bandwidth_max is missed at every corner. With the DC current the same cells read 1.67 to 2.29 MHz.

## Cause

The replays of lock sit on the pump's turn-on. The detector's reset delay is 142 to 243 ps over the corners, and the converters replay it 15 to 57 ps shorter, so the lock widths run from 85 ps (dn at ff) to 228 ps (up at ss). Below about 0.2 ns the pump's charge grows faster than its width, because a short pulse at its input does not fully switch it. At ff the dn side's lock width of 85 ps sits in the steepest part, where each further picosecond of width carries about three times its share of DC charge. The loop-gain trim still aims the DC current at the design value, so the loop runs 1.16 to 2.48 times its design gain (loop_gain_low_end and loop_gain_high_end).

The table behind the slopes was refined to 20 ps steps from 0.08 to 0.2 ns. On the earlier steps of 50 ps the tt dn slope read 2.34, from a chord across the whole turn-on.

## Fix

Not made here. The trim's design value should become the incremental charge per ps at the lock width times Kvco/f (design review row 42), or the lock widths should move above the turn-on with a longer reset delay, where the slope is near 0.92 at every corner. Either is a change of the logic or the circuits. Nothing in the model or the trim was changed to meet the row.

The step runs suggest that the incremental gain above is itself low near lock (doc/notes/model-gain-fit-agreement.md), so the true bandwidth is likely higher still.
