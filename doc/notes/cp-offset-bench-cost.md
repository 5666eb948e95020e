# cp: offset bench cost

The plan gave the offset bench 1.5 CPU minutes a sample. The first form ran one deck for
each held output level, with the bias cell as transistors, a cycle to start the converters
and two measured cycles. One level took 4.3 CPU minutes at tt (85 ns of simulation at about
21 ms a time point, limited by the booster's edges), so a sample would have cost 13 minutes.

The bench then hung three pumps on up4 and dn4, one for each level, and fed the references
from a 10 uA stand-in through PMOS and NMOS mirrors in place of the bias cell. One deck
served a sample, at 4.5 to 7.3 CPU minutes on a shared machine.

Most of the remaining time points came from the ring phases. Every corner of a PULSE source
is a breakpoint, and after each one ngspice cuts the step to a tenth of the gap to the next.
With 16 corners in each VCO period the points sat 6.8 ps apart over the whole run, quiet
stretches included. The phases are now clipped sines in B sources (tanh of 12.5 times the
sine, 40 ps from 10 to 90 % at tt) with the same 200 ohm source resistance. A 30 ns cut of
the nominal tt deck took 112 s with PULSE phases and 51 s with the clipped sines.

| Run (nominal tt, `python3 benches/offset.py --corner tt`) | low (ps) | mid (ps) | high (ps) | CPU (min) |
|---|---|---|---|---|
| PULSE phases, step period/50 | 18.3 | 22.9 | 25.8 | 5.6 |
| clipped sines, step period/100 (`--points 100`) | 16.6 | 23.7 | 27.9 | 2.6 |
| clipped sines, step period/50 | 17.6 | 25.3 | 29.2 | 2.0 |

A largest step of period/50 is kept, since it moves the figure by 1.6 ps at most against
period/100. A step of period/14 (100 ps) is too coarse: in the 30 ns cut the replayed widths
then varied by 19 ps from one firing to the next.

The run length was left alone. The divider needs N periods after its enable before the
first feedback edge, and the first cycle cannot be measured, because under mismatch the
first firings of two samples replayed 1.0 to 1.2 ns (old bench, tt samples 3 and 4). The run
ends 4 ns after the last measured cycle, just after the next cycle's first firing has
started, which sets the last cycle's bound.

With mismatch on, a sample took 1.8 to 2.0 CPU minutes at tt, 1.4 to 1.7 at ss and 2.1 to
2.3 at ff on a shared machine (`signoff sim -j 1 signoff/oshspur.toml offset --corner C`).
That is still over the 1.5 minutes of the plan. The nominal figures with the new phases are
29.2 ps at tt, 42.7 ps at ss and 13.8 ps at ff (25.8, 47.9 and 11.7 ps with PULSE phases).
