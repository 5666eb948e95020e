# vco: one transient a vctrl point, with the band stepped

The band map used to run each of its 112 points as a transient of its own from the operating point, with 12 ns of start-up and three timed periods. We wanted one transient a band with vctrl stepped, which saves the start-up of six points in seven.

## Why vctrl is not stepped

A step of the vctrl source behind the bench's 26 kohm and 1.25 pF settles with 32 ns. We first drove the filter node through a 10 ohm switch for 0.6 ns at each step and released it, which sets vctrl exactly. The map still read 0.4 to 1.5 % low at 0.72, 0.9 and 1.08 V after 12 ns, because the square-law fold inside the cell takes 30 to 50 ns to follow a step of 0.18 V (doc/notes/vco-fold-settling.md). Each of those points would need about 50 ns, which costs more than a fresh start.

The band code moves no node of the tuning path. Each vctrl point is therefore one transient, started from its operating point like before, with the band stepped from 0 to 15. After a band step the frequency is within 0.035 % of its settled value after 3 ns and within 0.012 % after 4 ns (bands 0 to 15 at 0.35 and 0.9 V, tt). A run of the old bench's points for 50 to 60 ns showed its timing from 12 ns on within 0.014 % of the settled value. We settle 4 ns after each step.

## Windows and time step

Each band's window holds 4.5 periods of the same band at the point below, which the band can only exceed, and the three timed periods must end before the next step. The first point has no point below, so it starts from 350 MHz times (1 + band/16) and runs again with its guesses cut to 0.6 times if a band does not fit (at most three runs). The time step follows band 15 at the point below, so band 15 runs about 50 steps a period and band 0 about 110. The first point's step assumes 1.3 GHz for band 15.

## Measure error at td

With the band stepped, three of the 112 points of the tt map read 0.08 to 0.1 % low against a map of one run a point with the same time steps, while the waveform itself was right. In the case we traced (band 9 at 0.72 V), the td of `meas ... when v(ph0)=0.9 rise=1 td=T` fell on the rising edge of ph0, one time step before its crossing, and meas put the crossing 2.8 ps early. The old bench timed from `td=12n` and is open to the same error. The count now starts at the first falling edge after the settling, and the rising edges are counted from there. After that change every point agreed within 0.041 %.

## Agreement

At tt, the stepped map against a map of one run a point with the same time step at each vctrl (a working copy of the old deck, build/ref_tt, not kept): largest difference 0.041 % (band 15, 0.9 V), mean +0.005 %. Against the old bench's own map the differences are larger, up to 0.37 % at tt (band 0, 0.35 V, where the old bench ran 34 steps a period) and 0.58 % at ss (band 4, 0.35 V), with means of +0.08 and +0.13 %. They come from the time step: trap reads this ring about 0.2 % slow at 50 steps a period, and the stepped map runs more steps in the lower bands.

| Corner | Map | f_min (MHz) | f_max (MHz) | Overlap (%) | vco_kvco_flat (%) |
|---|---|---|---|---|---|
| tt | one run a point, old bench | 444.1 | 1268.6 | 72.2 | 6.0 (band 5) |
| tt | one run a point, same steps as stepped | 445.7 | 1268.6 | 72.7 | 5.5 (band 15) |
| tt | stepped | 445.7 | 1268.7 | 72.6 | 5.5 (band 15) |
| ss | one run a point, old bench | 399.7 | 1031.0 | 72.5 | 9.7 (band 4) |
| ss | stepped | 401.3 | 1031.0 | 72.4 | 7.8 (band 13) |
| ff | one run a point, old bench | 500.1 | 1520.9 | 74.5 | 8.2 (band 15) |
| ff | stepped | 501.8 | 1521.0 | 75.0 | 8.0 (band 14) |

The old bench is the deck of commit a57c2a9 on the same cells, run by `signoff sim signoff/oshspur.toml vco --corner C` at tt and ss and by hand with the same header at ff. The stepped rows are the runs of tools/vco_bandmaps.py behind tests/cases. All figures are from the schematic.

## Cost

We ran the old and the new deck side by side at each corner, by hand with the sign-off header, so that both saw the same load. CPU is ngspice's own user and system time (oshspur/ngspice_cpu.py).

| Corner | Old deck, CPU (min) | Stepped, CPU (min) | Change | Newton iterations, old and stepped |
|---|---|---|---|---|
| tt | 4.92 | 3.69 | -25 % | 359,254 and 268,183 |
| ss | 3.60 | 2.88 | -20 % | 296,814 and 244,366 |
| ff | 7.10 | 3.99 | -44 % | 546,321 and 297,435 |
| all | 15.62 | 10.56 | -32 % | |

The gain is largest at ff, where each fresh start from the operating point costs the most iterations. The runs behind tests/cases took 3.35, 3.05 and 4.06 CPU minutes. The clean-clone sign-off run of 5c353df booked 5.2, 4.2 and 7.7 minutes for the old bench, but those were ngspice's elapsed times (doc/notes/vco-run-time.md).

Runs: working decks in build/exp and build/pair (not kept), `signoff sim signoff/oshspur.toml vco --corner C` at tt and ss on a57c2a9, and `python3 tools/vco_bandmaps.py`.
