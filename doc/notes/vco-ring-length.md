# vco: ring too slow at twice the minimum length

The first ring used L = 0.3 um for every stage device (drivers NMOS 1 um, PMOS 2 um, latch at half the driver). At tt, band 7 and vctrl = 0.9 V it ran at 672 MHz with the ring supply at 1.70 V. The band DAC was in triode, so the ring was not starved at all.

The cause is the stage load. At L = 0.3 um the next stage's gates, the latch and the restore input put about 20 fF on each ring node, and even at nearly full rail a stage took 185 ps.

We moved the ring stage devices to L = 0.15 um. The same run then gave 1.48 GHz with the ring supply at 1.54 V, and the DAC was scaled down from there. The DAC mirror (L = 0.5 um) and the reference mirrors (L = 1 um) keep their long channels. The ring current is set by these mirrors, so their flicker noise reaches the frequency directly, while the ring devices only switch.

Run: a single transient of the vco alone (band 7, vctrl = 0.9 V, bench loads) at tt, before and after the change. That deck was a working file and is not kept.
