# crossings: oscillator bench at ss and -40 C

The oscillator bench gave no figure at ss, 1.71 V, -40 C with high passives (`make crossings`, schematic). Nine of the 112 points printed 0 MHz after failed measures, scattered over bands 7 to 15, and ngspice's measure errors void the run. The ring is not at fault. Each point starts a new transient from the operating point, and the ring's first rising edge on band 15 at 1.36 V came at 6.3 ns at that crossing, against 3.2 ns at the ss corner and 1.3 ns at ff and -40 C. The deck allows 3 ns plus nine periods of the previous point, so the eighth rising edge falls outside the run.

A copy of the deck with 10 ns allowed for the start read f_min 264.8 MHz, f_max 991.4 MHz, overlap 83.7 % and Kvco spread 17.0 %, with every point oscillating. The allowance lives in benches/vco.sp, which this work does not change. The bench should let the ring start before it counts edges (a longer allowance, or the count taken from the first edge).

The Kvco spread misses its 7 % row at every crossing (13.0 to 18.1 %), as it does at the corners, and it is mostly the bench. The deck times rising edges 5 to 8, before the band bias node has recovered from the ring's start. A copy that times edges 17 to 20 (21 periods a point) read 6.1 % at tt, with f_min 444.6 MHz and f_max 1268.8 MHz, where the bench reads 16.6 % on the same cells. The 4 pF ibvco capacitor of crossings-bias.md moved the bench's figure from 11.6 to 16.6 % at tt (12.3 % ss, 17.9 % ff) while the settled copy read 6.1 % with either capacitor, and the operating point is unchanged, so the change is in the bench's unsettled edges alone.
