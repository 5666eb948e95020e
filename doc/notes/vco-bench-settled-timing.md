# vco: the band map timed the ring before its feed had settled

benches/vco.sp starts each band and vctrl point from its DC operating point and used to time edges 5 to 8 of ph0, about 3 ns after the ring starts. When the ibvco capacitor of the bias cell went from 2 to 4 pF (for the supply ripple at the hot, low-passive crossings), vco_kvco_flat jumped from 11.6, 9.9 and 10.4 % to 16.6, 12.3 and 17.9 % at tt, ss and ff, while the operating point did not move.

A 100 ns run of bands 0, 7 and 15 at 0.35, 0.9 and 1.45 V (tt, 4 pF) shows the ring's frequency within 0.01 % of its settled value from 10 ns on. Edges 5 to 8 read up to 0.54 % fast in band 15. Two neighbouring points of the map differ by about 4.5 % in frequency, so that error moves the local Kvco/f by about a tenth, which is the size of the row.

Fix: the bench times three periods from 12 ns on (`meas ... td=12n`). The run length changes little (12 ns plus 4.5 periods against 3 ns plus 9 periods). With it, and 4 pF on ibvco, `signoff sim signoff/oshspur.toml vco --corner C` (schematic) reads:

| Corner | f_min (MHz) | f_max (MHz) | Overlap (%) | vco_kvco_flat (%) | Worst band | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 444.1 | 1268.6 | 72.2 | 6.0 | 5 | 8.0 |
| ss | 399.7 | 1031 | 72.5 | 9.7 | 4 | 7.0 |
| ff | 500.1 | 1520.9 | 74.5 | 8.2 | 15 | 10.6 |

The row is met at tt and still missed at ss and ff. The CPU figures were taken at a load of about 10 on 8 cores. The earlier attempts on the tuning curve are in doc/notes/vco-tuning-knee.md, and their figures carried the same timing error. The start-up transient itself was first found in doc/notes/vco-bench-settling.md, which moved the timing from the second edge to the fifth.
