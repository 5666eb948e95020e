# vco: the square-law fold of the tuning path settles slowly

A band map that stepped vctrl inside one transient (band 0 and band 15 at tt, schematic, vctrl driven onto the filter node at each step) read 0.4 to 1.5 % low at 0.72, 0.9 and 1.08 V for the whole 12 ns that each point was given, while the points at 0.35, 0.53, 1.27 and 1.45 V were within 0.05 % of the map that starts every point from its operating point. The nodes of the square-law fold (knee_top, knee_low, late_source) took 30 to 50 ns to follow a step of 0.18 V.

Cause: at those voltages the fold's mirrors carry well under a microampere, so their diode nodes sit in weak inversion and charge their gates slowly. The linear part and the unit nodes settle within 3 ns.

The small-signal response matters for the loop, because the fold supplies part of Kvco. A 5 mV step of vctrl at tt (band 0, vctrl driven through 1 ohm, knee nodes averaged over 2 ns) gave these times to 63 % and 95 % of the final change of knee_low, which drives the fold's output mirror:

| vctrl (V) | knee_low, 63 % (ns) | knee_low, 95 % (ns) | knee_top, 63 % (ns) |
|---|---|---|---|
| 0.55 | 112 | 164 | 50 |
| 0.72 | 19 | 39 | 6.7 |
| 0.90 | 7.1 | 14 | 2.8 |
| 1.08 | 4.3 | 8.3 | 1.9 |

So the fold's share of Kvco has a pole near 8 MHz at 0.72 V and near 22 MHz at 0.9 V. At a loop bandwidth of 2 MHz that share lags by about 13 degrees at 0.72 V and 5 degrees at 0.9 V. The whole loop loses only the fold's share of that, and the model's phase margin of 61 degrees leaves room, but the behavioural model takes Kvco as static, so neither the phase_margin row nor the model's step response holds this lag. Only the runs with the transistor ring in the loop hold it.

Fix, not made here: a standing current of a few microamperes in each fold diode (cancelled at the output mirror) would move these poles above 50 MHz, or the model can carry the pole from this table. Until then the band map starts every vctrl point from its operating point (doc/notes/vco-band-stepped-map.md).

Runs: working decks built from the vco bench's tt deck (build/exp, not kept), one vctrl step at a time at 0.55, 0.72, 0.9 and 1.08 V, 200 ns each.
