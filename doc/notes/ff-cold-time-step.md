# loop, inlock: the ff decks with the transistor ring run at 100 steps a VCO cycle

At ff (-40 C, 1.89 V) the decks with the transistor ring needed about twice the Newton iterations of tt and ss. In the sign-off run of d286e0d the ff in-lock run took 1414 s against 574 s at tt, at 10.8 iterations a time point against 5.2, and rejected 2945 of its 21785 points.

The decks below were cut from the benches' own decks of the sign-off runs of d286e0d and 5c353df. Each ran alone in ngspice with the benches' `.spiceinit` (ngbehavior hsa). The first runs of these decks had no `.spiceinit`. They gave nearly the same iteration counts, but at ss they moved the ring's frequency by 0.37 %, so only these reruns are reported. The reruns shared the machine with a sign-off run, so CPU seconds are given only between decks that ran together, as ratios.

## Cause

The vco bench's ff deck (bias cell, vco, its loads; band 0, vctrl 0.9 V, 15 ns at a 30 ps step), Newton iterations and time points:

| Variant | -40 C | 27 C, same ff models |
|---|---|---|
| as built | 5541 / 721 | 2614 / 669 |
| ring fed from an ideal current in place of the DAC | 4743 / 687 | 2399 / 627 |
| that, without the eight restore stages | 1910 / 508 | 1874 / 508 |
| as built, restore stages without their cross-coupled pair | 2734 / 625 | 2434 / 623 |
| as built, cross-coupled pair at L 0.25 | 2711 / 660 | 2481 / 631 |
| as built, 3 fF more on each restore mid node | 2713 / 673 | |
| as built, 2 fF more on each restore mid node | 4175 / 693 | |
| as built, trap damping xmu 0.4 | 4720 / 700 | |
| as built, 15 ps step | 3470 / 1008 | 3561 / 1008 |

The extra iterations come from the restore stages' cross-coupled pairs, which at -40 C and ff regenerate within about half a 30 ps step. The implicit step's Jacobian is then close to singular on their mid nodes, and Newton creeps. The outcome has a threshold: 2 fF more on the mid nodes changed little, and 3 fF removed the excess. In the whole top the output buffer and the firing timing add the same kind of excess. In a first set of runs without the `.spiceinit`, taking the buffer out of a 40 ns in-lock deck cut its -40 C excess over 27 C from 6000 to 4045 iterations, and taking the firing timing out cut it to 4771.

## What was kept

A finer time step, at ff only, in the decks that hold the transistor ring (`loop.RING_STEPS`: ring preset decks, timing, in-lock, floor and ten-cycle runs):

| Deck (ff unless named) | 50 steps a cycle | 100 steps a cycle | CPU, 100 against 50 |
|---|---|---|---|
| whole top in lock, first 40 ns | 19777 / 1868 | 12066 / 2631 | 0.62 |
| the same, tt | 7599 / 1497 | 11513 / 2820 | 1.68 |
| the same, ss | 6961 / 1522 | 11899 / 3021 | 1.51 |
| ring preset deck ring_tune_1 (55 ns) | 20908 / 2504 | 13124 / 3583 | 0.65 |
| spur floor, ring and buffer (361 ns) | 127959 / 16643 | 92117 / 23762 | 0.77 |
| settling run, behavioural ring (925 ns) | 138222 / 32874 | 211321 / 61356 | 1.57 |
| offset deck, sample 2, no ring (85 ns) | | | 1.14 |

70 steps (22 ps) cost about as much as 100 on the ff top (13037 iterations, 1999 points). The ff top at 50 steps with the ff models at 27 C took 8471 iterations. At tt and ss the finer step costs more, so they stay at 50. The settling run and the offset deck have no transistor ring and also stay at 50. The finer step also halves the interpolation error of the edge times: the floor measurement in doc/inlock.md read -72.5 dBc at 50 steps and -93.1 dBc at 100.

Hand runs of the benches at ff with this change (`signoff sim signoff/oshspur.toml inlock --corner ff`, and the same for loop, schematic) took 20.8 and 19.3 CPU minutes against 33.4 and 26.4 in the sign-off run of d286e0d. In the sign-off run of 5c353df, with the 55 ns preset decks as well, they took 21.3 and 18.6, and the whole sign-off 226.6 CPU minutes against 256.6 for d286e0d. The ff figures moved as well, because the 50-step runs carried a numerical error:

| Figure at ff | 50 steps (sign-off run of d286e0d) | 100 steps (sign-off run of 5c353df) |
|---|---|---|
| top_preset_error_pct, top against the ring-only preset | 0.163 | 0.004 |
| inlock mean_error_ps / lock_error_ps | -51.0 / 92.8 | -13.1 / 13.8 |
| inlock phase error over the first 20 cycles, ps | wanders from -9 to -93 and back to -28 | -10 to -13 throughout (hand run) |
| inlock vctrl at the start and the end, V | 0.8757, 0.8706 | 0.8727, 0.8727 (hand run) |
| inlock spur50_dbc / spur200_dbc | -64.5 / -60.5 | -85.5 / -84.6 |
| spur_floor_dbc | -68.0 | -78.8 |
| vctrl_ripple50_uv / vctrl_ripple200_uv | 53.2 / 251.2 | 0.44 / 4.5 |
| loop cycles_mean_error_ps / filter_charge_fc | -161.9 / -68.5 | -71.2 / -27.7 |

At 100 steps the ring-only preset and the top agree, and the loop holds the phase near -13 ps. The offset bench's nominal ff run (`python3 benches/offset.py --corner ff --points P`) reads 7.1 ps at 50 points a period and 14.8 ps at 100 (mid level), which is consistent with that. The earlier wander of the ff ring between measuring windows (doc/notes/loop-ring-run-length.md) was the same numerical error.

## tt and ss at 100 steps

Hand in-lock runs at 100 steps (`python3 benches/inlock.py --corner C --steps 100`), every deck of the bench at that step:

| Figure | tt, 50 steps (5c353df) | tt, 100 steps | ss, 50 steps (5c353df) | ss, 100 steps |
|---|---|---|---|---|
| preset vctrl, V | 0.8132 | 0.8108 | 0.9013 | 0.8935 |
| top_preset_error_pct | -0.019 | 0.002 | 0.003 | -0.001 |
| mean_error_ps / lock_error_ps | -6.6 / 27.2 | -20.3 / 26.5 | -50.7 / 60.5 | -49.8 / 58.2 |
| spur50_dbc / spur200_dbc | -70.5 / -74.0 | -69.4 / -79.6 | -74.4 / -80.8 | -83.9 / -92.2 |
| spur_floor_dbc | -64.8 | -83.0 | -69.3 | -90.0 |
| cpu_minutes | 13.9 | 24.6 | 12.5 | 25.1 |

The ring's frequency at a given vctrl depends on the step by about 0.1 % at tt and 0.2 % at ss, so the preset moved by 2.4 and 7.8 mV. The in-lock figures hold their margins at both steps. A first pair of such runs took the `--steps` option into the in-lock and floor decks only, while the preset and timing decks kept 50 steps. Their in-lock run then did not repeat the timing run, and at ss vctrl fell 9.4 mV over the window with up to 228 ps of error. `--steps` now reaches every deck of the bench (design review row 51).

## What was not kept

- The cross-coupled pair at L 0.25 cut the ff top's 40 ns deck from 19777 to 13069 iterations, and its operating point converged with the `.spiceinit`. It is a change of the cell, though. On the vco bench's ff deck it moved the skew of the ph0 rise against the ph4 fall from 14.7 to 15.7 ps at -40 C and from 18.1 to 23.0 ps at 27 C, and the ph0 duty cycle at 27 C from 49.41 to 49.13 %. Every ring, duty and spur bench would have to run again. The finer step alone gives the CPU and the accuracy, so the cell is unchanged.
- More wire load on the mid nodes would be a load chosen for the solver, not for the layout, and 3 fF against a failing 2 fF is a threshold, not a fix.
