# Offset bench: a short start and a first cycle like the measured one

The offset bench ran 85 ns a sample. The divider was cleared until just after ph0 edge 0, so the first feedback edge came N - 1 VCO periods later, about 20 ns into the run. A first reference cycle at +30 ps was not measured, the cycles at -30 and +90 ps were, and the run ended 4 ns after the next feedback edge. Every block switches at the VCO rate from the first phase edge on, so the CPU time follows the simulated time.

The deck now starts the divider two counts short of N, so the first feedback edge follows ph0 edge 1 at about 2.8 ns. The first cycle is still not measured, but it repeats the first measured offset (-30, -30, +90 ps). The run ends 6 ns after the last feedback edge, at 68.7 ns. The blocks, the three held levels and the measurement are those of the old deck.

## Start of the deck

- The count registers and the firing retiming flops are clocked by the phases, which are low in the operating point. Their outputs float there, so the deck sets them with `.ic` (count N - 2, no firing). They hold these values until their first clock edge. An `.ic` on a node that the netlist lacks is only a warning in ngspice, so the bench fails on that warning, and it fails when a feedback edge lies more than 0.1 ns from its planned time.
- Left floating, the retiming flops settled at about 1.73 V and held fire on, with the ramp at the rail, until the first count wrap. This happened in the old deck too.
- The detector is held in reset by its own enable until 1.1 ns. In the old deck one of its flip-flops could settle set in the operating point. In tt sample 4 of the sign-off run of bd5db01 up then stayed high from 0 to 20 ns, and the first replays were 1.0 to 1.3 ns long. The first cycle read 18 to 61 fC in tt samples 3 and 4 and ss samples 2, 5 and 6, against a few fC elsewhere. The pumps keep their own enable high from the operating point.
- Cycles are now split 2 ns after each feedback edge, since at ss the last firing of a cycle can start up to 12 ps after the next feedback edge (ss sample 5). The old split gave that firing to the next cycle, and with the run ending before the following firing started that sample had no figure.

## Why the first cycle stays

We first measured the first two cycles (-30 and +90 ps, run ending at 53 ns). This took 0.52 to 0.68 of the old CPU time, and the nominal figures read 36.62, 48.92 and 23.41 ps at tt, ss and ff. Under mismatch the first cycle was off, though. A pump's charge depends on the firings before it, and in the first cycle there are none. Runs that repeat each offset three times (`-30, -30, -30, 90, 90, 90`, schematic, hand runs with the sign-off headers) show it:

| Charge at -30 ps, low level, tt sample 5 | cycle 1 | cycle 2 | cycle 3 |
|---|---|---|---|
| start at count N - 5 | -0.981 fC | -1.565 fC | -1.620 fC |
| start at count 4, 14 ns before the first feedback edge | -0.920 fC | -1.576 fC | |

The lead time before the first cycle does not help, so the state comes from the firings and not from the operating point. Measured from the first cycle, tt sample 5 read -65.2 ps at the low level, against -81.2 ps from the third cycles of the repeat run.

The state is not only one cycle long. In the nominal tt repeat run the charge of the +90 ps cycles at the high level read -3.46, -4.17 and -4.66 fC, so the high-level figure falls from 36.6 ps (first cycles) to 26.0 ps (third cycles). The bench therefore reads the cycles after one cycle of firings, as it did before, and not the steady state in lock.

## Nominal figures and CPU

Each pair below ran at the same time on the machine (`python3 benches/offset.py --corner C`, the old bench from 9ac8c3a beside the new one, schematic). The CPU times of single runs vary by up to 1.5 times with the load, so the accepted time points are given as well.

| Corner | static_phase low / mid / high, old (ps) | new (ps) | CPU old / new (min) | time points old / new |
|---|---|---|---|---|
| tt | 24.49 / 29.80 / 35.67 | 24.93 / 29.62 / 35.61 | 1.01 / 0.70 | 3175 / 2584 |
| ss | 4.90 / 45.83 / 50.13 | 7.36 / 46.45 / 50.69 | 0.70 / 0.65 | 3377 / 2732 |
| ff | 3.15 / 7.14 / 12.44 | 10.18 / 14.51 / 17.08 | 1.39 / 1.10 | 3021 / 2464 |

A second set of pairs, with the first cycle at +30 ps, took 1.14 / 1.00, 1.21 / 0.99 and 1.42 / 1.14 minutes. Over both sets the new deck takes 0.79 to 0.83 of the old CPU time and 0.81 of its time points. About 7 s of a run are parsing, model expansion and the operating point.

static_phase_ps moves by 0.06 and 0.56 ps at tt and ss. At ff it moves by 4.6 ps, inside the spread of the figure itself. The old deck with its reference edges 1 ps earlier or later read 1.97 and 12.61 ps there, and the new deck with every source 100 ps later read 21.31 ps, because the dn replays at -26 ps are runts of 0 to 37 ps that come and go.

## Mismatch samples

`signoff sim signoff/oshspur.toml offset --corner C -j 2` with the new deck, against the sign-off run of bd5db01 (schematic, static_phase_ps, 'none' for a sample without a figure):

| Sample | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| 1 | none | none | none | none | none | none |
| 2 | 127.19 | 124.31 | 60.31 | 128.04 | 102.87 | 103.79 |
| 3 | 55.67 | 30.59 | 38.73 | 33.62 | 29.47 | 29.63 |
| 4 | 93.46 | none | none | none | none | none |
| 5 | 77.86 | 77.01 | none | 59.96 | 37.35 | 35.97 |
| 6 | 26.74 | 24.16 | 32.74 | 22.80 | 23.40 | 21.70 |

A sample took 0.55 to 0.68 CPU minutes at tt, 0.49 to 0.60 at ss and 0.63 to 0.81 at ff, against 1.78 to 2.05, 1.49 to 1.72 and 1.77 to 2.31 in the sign-off run, which ran among the other benches of a whole sign-off.

- tt 3 and 4 and ss 2 and 6 are the samples whose first cycle was saturated. In tt sample 4 the cycle at -25 ps replayed 76 ps up pulses only after that cycle, and from a clean start it replays nothing in both of two such cycles, so the sample has no figure. ss sample 2 reads 128.0 ps, and its repeat run gives about 133 ps from the third cycles, so the old 60.3 ps came from the saturated cycle.
- ss sample 5 now has a figure (see the split above). ss sample 4 still has none, now because the charge hardly changes between the two cycles.
- The other samples move by up to 5.1 ps (ss sample 3), since the firings before the measured cycles differ. The first cycle is now at -30 ps and not +30 ps, and no firing comes before it. From the repeat runs, tt sample 2 settles at 125.8 ps (old 127.2, new 124.3), tt sample 5 at 81.2 ps (old 77.9, new 77.0) and ff sample 2 at 104 to 117 ps (old 102.9, new 103.8). With the first cycle at +30 ps the new deck read 125.7, 81.4 and 139.5 ps for these three.
- Samples without a figure now fail in the -30 ps cycle (tt 1 and 4, ss 1, ff 1 and 4). The first cycle may have no firing.

## Not done

- ngspice's transient has one largest step for the whole run. A finer step only at the firings would need breakpoints, and breakpoints cut the step after each one (doc/notes/cp-offset-bench-cost.md), so the step stays a fiftieth of the VCO period.
- The run could end about 3.5 ns after the last feedback edge, with the end of the run as the last bound, once the last firing of the last cycle is over. That saves about 2.5 ns (4 %), but at ss a clipped last replay can last until about 3.4 ns after that edge (fire rises up to 0.1 ns after it, lasts two periods and falls 0.6 ns late), so we kept the bound before the next firing.
- Starting the phases at 0.4 ns rather than 1 ns would save 1 % and was not tried.
