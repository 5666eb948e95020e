# noise: rail sensitivity biased by the ring's start-up

The fit of the kicked edge train first used the edges from 15 ns on. The ring starts from its metastable point at 0.1 ns, and its period was still moving by 0.17 ps a cycle at 13 ns and by 0.03 ps at 16 ns. The fit spread that drift over the first steps, and the rms residual stayed at 0.033 ps. The sensitivity of the supply rail read 4.15 MHz/uA at 100 steps a cycle and 4.32 MHz/uA at 200 steps, in the first ring at tt (band 6, 700 MHz).

The fit now starts at 20 ns, three cycles before the first kick, and the transient keeps 200 steps a cycle. The residual fell to 0.006 ps and the rail read 4.59 MHz/uA. An independent check from the same cell agrees: Kvco of 187 MHz/V from the vctrl search divided by the rail current's slope of 40.6 uA/V (a DC sweep of the held rail) gives 4.6 MHz/uA.

A run at 150 steps a cycle moved the tt figures by under 1.5 % (ring stages 5.83 against 5.91 ps) and doubled the residual to 0.010 ps, so we keep 200.
