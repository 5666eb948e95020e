# loop, inlock: three rings in one preset deck cost more than three decks

The ring-only preset of the `loop` and `inlock` benches ran its band scan, its tuning points and its checks as decks of three rings, each ring with its own bias cell, in one ngspice run. In the sign-off run of 12c2414 these preset runs took about 39 CPU minutes of the 153 that the two benches took, and the ff runs needed 8 to 11 Newton iterations a time point.

Measured on this machine with the ff ring_scan deck of that run, cut to 25 ns, one run at a time:

| Deck | Newton iterations | Load time per iteration | CPU |
|---|---|---|---|
| three rings | 11461 | 3.95 ms | 55 s |
| ring 0 alone | 7483 | 0.60 ms | 6.9 s |
| ring 1 alone | 12154 | 0.62 ms | 10.3 s |
| ring 2 alone | 8030 | 0.61 ms | 6.9 s |

The three-ring deck needs about as many iterations as its slowest ring, but each one takes 6.3 times as long as one ring's for three times the devices. About half of that excess is in the kit's xhigh_po body, a resistor whose value is an expression of its own voltages that ngspice evaluates at every iteration: with that body held constant (a test copy of the kit's resistor file, never used in a bench) the three-ring deck took 27.6 s and one ring 4.7 s. In the whole top the same change saved only 9 %.

Fix: `ring_frequencies` in benches/loop.py runs one deck a ring. A hand run of the preset alone then took 2.1 CPU minutes at tt, 2.1 at ss and 4.6 at ff, against 3.3, 3.2 and 8.7 minutes for the loop bench's preset runs in the sign-off run of 12c2414. Bands and vctrl came out the same at tt and ss. At ff the single decks read the mid-window frequencies up to 0.1 % apart from the three-ring deck (601.5, 663.9 and 725.2 MHz against 601.2, 664.6 and 725.1), so the preset vctrl moved from 0.8729 to 0.8757 V with the same band, still within 0.1 % of 650 MHz.

In the sign-off run of d1632c9 the loop bench took 65.4 and the inlock bench 61.4 CPU minutes for their three corners, against 75.9 and 77.2 in the run of 12c2414, and the whole sign-off 260.1 against 336.7. Part of the second difference is load: the run of 12c2414 shared the machine with other simulations for its first half hour, and benches whose runs kept their length (duty 45.9 to 24.9, vco 34.9 to 18.3 minutes) fell as well.

One thing was looked at and left: the ff runs need about twice the Newton iterations of tt, and the extra ones come from the vco cell at -40 C: the vco alone took 7.1 iterations a point at -40 C and 4.2 at 27 C with the same ff models, while its current DAC alone and its ring fed from an ideal current each took about the same at both temperatures. Removing the knee or late tuning devices, or adding a few fF on their nodes, did not change the count, and neither did gmin, rshunt, itl4, abstol, vntol or gear. The cause was found later in the ring's restore latches, and the ff decks now take 100 steps a cycle (doc/notes/ff-cold-time-step.md).

## Other attempts at the CPU budget, not kept

- Device bypass (`.option bypass=1`, off by default in this ngspice). On 8 ns of the whole top at tt it cut the load time per iteration by half and the run by 37 %, for 10 % more iterations. `signoff sim signoff/oshspur.toml vco offset duty transfer pump bias conv fire divider drift --corner tt` with it in [spice] options read vco_kvco_flat 28.1 % (6.0 % without) and band_bias_supply_ripple 67.2 uV (met without), so it changes the figures themselves. Not kept.
- One vco bench run a band, stepping vctrl through its seven points with stop and resume, a bench switch across R1 for 1 ns at each step and 3 ns of settling. Against the sign-off run of 12c2414 at tt the points at 0.90 and 1.08 V read 0.8 to 1.7 % low in every band: the square-law part of the tuning takes longer than 4 ns to follow a step. Settling long enough would cost what the operating point of each point costs now. Not kept.
- The timing run of the top cut from 60 to 45 ns. In the sign-off run of 12c2414 the two feedback edges after 20 ns fell at 21.0 to 21.5 and 41.0 to 41.5 ns, but once the buffer's inputs were held over the first ns (doc/notes/outbuf-false-operating-point.md) the ring's start moved and the first of them fell at 20.29 ns at tt. 45 ns holds both edges only while the first falls before 25 ns, so the run stays at 60 ns.

## Preset runs of 55 ns

The preset decks ran 75 ns and measured the 35 ns after 40 ns. On the preset decks of the sign-off run of d286e0d at tt and ss and of a hand run at ff with 100 steps a cycle (doc/notes/ff-cold-time-step.md), three decks a corner (ring_check1_1, ring_scan1_0, ring_tune_2), the frequency over 15 to 50 ns read within 0.001 % of the one over 40 to 75 ns, and the one over 20 to 55 ns within 0.003 %. The preset tolerance is 0.1 %. The decks now run 55 ns and measure after 20 ns (`PRESET_SETTLED`). The floor window and the timing run keep 40 ns.

An earlier attempt (doc/notes/loop-ring-run-length.md) shortened the measured window, not the settling, and the ff ring then wandered by up to 0.05 % between windows. Those were 50-step runs at ff, whose edges carried the numerical error that doc/notes/ff-cold-time-step.md describes. At 100 steps the three ff windows above agree within 0.001 %.
