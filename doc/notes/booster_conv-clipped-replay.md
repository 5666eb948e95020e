# booster_conv: long replays cut by the end of fire at 800 MHz

At ss and N = 16 (two-period firings of 2.45 ns) the transfer bench replayed a 1.36 ns up pulse as 0.91 ns. The reference comparator tripped 1.42 ns after fire rose, because V0 sat at 0.21 V (the triode NMOS that sets it is slow at 125 C), the ramp needed 0.75 ns to reach V0/2 at 0.15 V/ns, and the comparator added 0.65 ns. The up comparator then tripped after fire had fallen, and the width gate ended up4 early.

Two changes were made. The V0 device was made 1 um wide in place of 0.42 um, which gave 0.08 V at ss and 0.05 V at tt (later 0.5 um, doc/notes/booster_conv-hold-kick.md). The falling edge of fire is held back by a stretch cell (about 0.5 ns at tt and 0.65 ns at ss) before it resets the ramp and gates the outputs. In benches/conv.sp at ss with the same firing width, a 1.4 ns input then gave a 1.35 ns output, with the up trip 0.67 ns before the stretched fall.
