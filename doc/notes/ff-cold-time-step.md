# loop, inlock: the ff decks with the transistor ring run at 100 steps a VCO cycle

At ff (-40 C, 1.89 V) the decks with the transistor ring needed about twice the Newton iterations of tt and ss. In the sign-off run of d286e0d the ff in-lock run took 1414 s against 574 s at tt, at 10.8 iterations a time point against 5.2, and rejected 2945 of its 21785 points.

## Cause

Measured on this machine, one run at a time, with the vco bench's ff deck (bias cell, vco, its loads; band 0, vctrl 0.9 V, 15 ns at a 30 ps step):

| Variant | -40 C: iterations / points, CPU | 27 C, same ff models |
|---|---|---|
| as built | 4807 / 707, 3.6 s | 2545 / 654, 1.9 s |
| ring fed from an ideal current in place of the DAC | 5125 / 709 | 2410 / 622 |
| that, without the eight restore stages | 1903 / 508 | 1885 / 508 |
| as built, restore stages without their cross-coupled pair | 2734 / 632 | 2549 / 641 |
| as built, cross-coupled pair at L 0.25 | 2709 / 660 | 2435 / 621 |
| as built, 3 fF more on each restore mid node | 2708 / 672 | |
| as built, 15 ps step | 3485 / 1008, 2.6 s | 3531 / 1008, 2.7 s |

The extra iterations come from the restore stages' cross-coupled pairs, which at -40 C and ff regenerate within about half a 30 ps step. The implicit step's Jacobian is then close to singular on their mid nodes, and Newton creeps. The outcome has a threshold: 2 fF more on the mid nodes left 4247 iterations, 3 fF gave 2708. Trap damping (xmu 0.3 to 0.45) changed nothing. The output buffer and the firing timing add the same kind of excess in the whole top. Without the buffer, a 40 ns in-lock deck's -40 C excess over 27 C fell from 6000 to 4045 iterations. Without the firing timing it fell to 4771.

## What was kept

A finer time step, at ff only, in the decks that hold the transistor ring (`loop.RING_STEPS`: ring preset decks, timing, in-lock, floor and ten-cycle runs). Measured on decks of the sign-off run of d286e0d at ff:

| Deck | 50 steps a cycle | 100 steps a cycle |
|---|---|---|
| whole top in lock, first 40 ns (transient part) | 67.8 s, 19776 iterations | 41.6 s, 11985 iterations |
| ring preset deck ring_tune_1 (75 ns) | 34.8 s | 12.7 s |
| spur floor, ring and buffer (361 ns) | 94.9 s | 73.2 s |
| settling run, behavioural ring (925 ns) | 150.7 s | 220.8 s |
| offset deck, no ring (85 ns, elapsed) | 73.4 s | 80.2 s |

70 steps (22 ps) gave 44.7 s on the top.

Hand runs of the benches at ff with this change (`signoff sim signoff/oshspur.toml inlock --corner ff`, and the same for loop, schematic) took 20.8 and 19.3 CPU minutes against 33.4 and 26.4 in the sign-off run of d286e0d. In the sign-off run of 5c353df, with the 55 ns preset decks as well, they took 21.3 and 18.6, and the whole sign-off 226.6 CPU minutes against 256.6 for d286e0d. The ff figures moved as well, because the 50-step runs carried a numerical error:

| Figure at ff | 50 steps (sign-off run of d286e0d) | 100 steps (hand run) |
|---|---|---|
| top_preset_error_pct, top against the ring-only preset | 0.163 | 0.004 |
| inlock mean_error_ps / lock_error_ps | -51.0 / 92.8 | -12.3 / 13.4 |
| inlock phase error over the first 20 cycles, ps | wanders from -9 to -93 and back to -28 | -10 to -13 throughout |
| inlock vctrl at the start and the end, V | 0.8757, 0.8706 | 0.8727, 0.8727 |
| inlock spur50_dbc / spur200_dbc | -64.5 / -60.5 | -88.4 / -84.4 |
| spur_floor_dbc | -68.0 | -81.2 |
| vctrl_ripple50_uv / vctrl_ripple200_uv | 53.2 / 251.2 | 0.28 / 3.5 |
| loop cycles_mean_error_ps / filter_charge_fc | -161.9 / -68.5 | -71.1 / -27.6 |

At 100 steps the ring-only preset and the top agree, and the loop holds the phase at -12 ps. The offset bench's nominal ff run reads 7.1 ps at 50 points a period and 14.8 ps at 100 (mid level), which is consistent with that. The earlier wander of the ff ring between measuring windows (doc/notes/loop-ring-run-length.md) was the same numerical error.

The step does not converge as cleanly everywhere. Hand in-lock runs at 100 steps (`python3 benches/inlock.py --corner C --steps 100`) read a mean error of -35.5 ps at tt and -211 ps at ss, against -8.6 and -50.7 ps at 50 steps. At ss vctrl fell by 9.4 mV over the window, and the error ran from -55 ps at the first edge to -228 ps and back to -183 ps. The nominal offset bench reads 29.8 and 24.3 ps at tt and 45.8 and 47.1 ps at ss at 50 and 100 points. The 50-step in-lock run at ss agrees with it, the 100-step one does not. The cause is not traced, and ss and tt keep 50 steps (inlock_step_convergence on signoff/pending). At tt and ss the finer step cost more (40 ns of the top: tt 25.2 against 39.0 s, ss 23.5 against 39.6 s), so they stay at 50. The settling run and the offset deck have no transistor ring and also stay at 50. The finer step only halves the interpolation error of the edge times. The floor measurement in doc/inlock.md read -72.5 dBc at 50 steps and -93.1 dBc at 100.

## What was not kept

The pair at L 0.25 made a 40 ns ff top deck's DC operating point fail: gmin and source stepping both failed. The transient operating point then left the bias cell not yet started (vhi at 0 V, ibvco 0.19 V), and the ring ran at 247 MHz for the whole run. The cells are unchanged. Raising the mid-node wire estimates to 3 fF would be a load chosen for the solver, not for the layout, and its 1 fF margin over a failing 2 fF is a threshold, not a fix.
