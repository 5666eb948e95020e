# pfd: unequal reset delay for up and dn

The first detector combined both flip-flops in one NAND4. With `benches/pfd.sp` at tt the
pulse on the lagging side was 257 ps when up arrived last and 237 ps when dn arrived last.
The input that arrives last sets the delay, and a NAND4 (or a plain NOR2) is faster for the
input nearest its output, so the two sides reset through different stack positions. In lock
this shows up directly as static phase error.

We now combine each side on its own NAND2 (set and mem), and join them in a NOR2 that has
both PMOS stacks with the inputs swapped. The same run now gives 193.7 ps (up) and 193.6 ps
(dn) at an offset of 0.5 ns. Upsizing the symmetric NOR and the reset gate brought the lock
width from 315 ps down to 198 ps.
