# vco: bench read the start-up period

The first band map at tt was not monotonic (band 14 at vctrl = 0.35 V read 910 MHz, below band 13 at 924 MHz). The deck measured three periods from the second rising edge of ph0.

Timing every ph0 edge of one run (band 14, vctrl = 0.35 V) showed the period settling over about six cycles (900, 1055, 1108, 1127, 1135 ps and on to 1143 ps). The ring's start pulls the DAC drains down, and the coupling through the mirror gates disturbs the unit node. That node carries about 300 fF of DAC gates on one diode, so it recovers with a time constant near 2 ns.

The deck now measures from the fifth to the eighth rising edge, and each point's run length and step follow the frequency of the point before it. The map is monotonic in both band and vctrl after the change. Note that the same pole (about 80 MHz) sits in the path from vctrl to frequency, far above the loop bandwidth.

Run: `benches/vco.sp` at tt, before and after the change.
