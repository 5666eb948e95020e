# loop, inlock: the release placed inside the whole-top deck

Every whole-top run (the loop bench's whole loop at tt, which the in-lock bench reads at tt, and the in-lock run at ss and ff) used to start with a separate 60 ns deck of the whole top with the pump and reference held off. It only gave the feedback edges after 20 ns, and the real deck then repeated the same start exactly. In the sign-off run of bd5db01 these timing decks took 119 s of CPU in the loop bench at tt, 93, 84 and 128 s in the in-lock bench at tt, ss and ff.

The whole-top deck now finds the edges itself. Its `.control` block stops the transient at the first feedback edge after 20 ns (`stop when time gt 20n when v(fb) lt half`, then `stop when v(fb) ge half`), interpolates the crossing from the last two points and alters the pump enable into a PWL rising 3 ns later. It stops again at the next feedback edge, alters the reference into its pulse starting at that edge plus the offset less 50 ps, and resumes to the end. The pump enable keeps its 100 ps edge behind 500 ohm and the reference its 100 ps edges behind 200 ohm and 50 fF. The deck prints both edges and both starts to NAME.start, and the bench checks them against the feedback edges of the written waveform to 1 ps. `top_preset_error_pct` is now the frequency of ph0 between the two edges of the same deck. Between them vctrl moved by under 1 uV at ss with the pump enabled, so the pump does not disturb that measurement.

## What ngspice honours mid-transient

We tried the forms on small decks of sources and resistors (ngspice-45).

- `alter @v[pulse] = vector` and `alter @v[pwl] = vector` take effect at once, where the vector is built with `let` and indexed assignment. A value written through `$&name` carries only six digits, which at 40 ns is 10 ps.
- A source keeps its own next breakpoint and re-arms it only once that time has passed. A pulse given in the deck with its start at 600 ns and altered at 20 ns to start at 30.0123 ns got no time point on its corners. A source that is plain DC until altered has no pending breakpoint, so its new corners are landed exactly. The pump and reference are therefore `0` in the deck.
- The end of the run is not known when `.tran` is read. The `.tran` stop is set to 60 ns plus the offset and the run length, and the preset source (low throughout) is altered into a PWL whose first corner is the end. The last stop then lands on that time point.
- `stop when time gt X` also sets a breakpoint at X, so the decks carry time points at 20 and 60 ns. With a vector in place of X ngspice warns that the breakpoint would lie in the past and drops it, so the last stop is written `stop when t_last le time`. A number as the first operand crashed ngspice.
- The comparison words (`gt`, `lt`, `ge`, `le`) must be used. `>=` in a stop condition was refused as a syntax error.
- If no feedback edge comes by 60 ns the block prints an error and quits, and the bench fails.

## Figures before and after

`python3 benches/inlock.py --corner ss --out build/run/inlock_ss_release2` (schematic), against the in-lock bench at ss in the sign-off run of bd5db01 with its separate timing deck. The cells are the same. A first run of the new deck (build/run/inlock_ss_release, whose last stop was still written with time first) printed the same figures.

| Figure | Separate timing deck | Release in the deck |
|---|---|---|
| top_preset_error_pct | 0.003 | -0.001 |
| fire_count_min, fire_count_max | 4, 4 | 4, 4 |
| period_count_min, period_count_max | 15, 15 | 15, 15 |
| cycles_mean_error_ps | -131.54 | -132.15 |
| filter_charge_fc | -35.099 | -35.284 |
| charge_sign_ok | 1 | 1 |
| first_error_ps | -209.78 | -210.36 |
| lock_error_ps | 43.437 | 43.387 |
| mean_error_ps | -42.622 | -42.552 |
| spur50_raw_dbc | -72.102 | -72.123 |
| spur200_raw_dbc | -78.116 | -78.102 |
| spur_floor_dbc | -68.55 | -68.55 |
| power_mw | 5.4743 | 5.4743 |
| accepted time points of the in-lock deck | 16853 | 16859 |
| CPU of the timing deck, s | 84 | none |
| CPU of the in-lock deck, s | 548 | 425 |
| cpu_minutes of the bench | 12.1 | 8.2 |

The in-lock deck does the same work in both. Its CPU differs by the load on the machine, since the sign-off run shared it with seven other benches. The first error misses the 0.2 ns offset by 10.4 ps in both runs. The ref node follows its source through 200 ohm and the pad by that much (the reference node crossed half supply 10.36 ps after the source did), so the miss does not come from placing the reference from another deck. The old top frequency was read over 40 ns with the pump off and the new one over the 20 ns between the two edges, and the two differ by 0.004 %.

`python3 benches/loop.py --corner tt --no-model --stop 3.4e-7 --out build/run/loop_tt_release2` ran the loop bench's path through the same deck (7.8 CPU minutes). It placed the pump at 23.287 ns and the reference at 40.744 ns, and printed first_error_ps -510.37 (-508.3 in the sign-off run of bd5db01), top_preset_error_pct -0.022 (-0.019), 4 firings and 14 periods in every one of the ten cycles and charge_sign_ok 1. Its lock_error_ps (491.82) covers the first cycles, because 16 of its 17 cycles are the last 16. A run with `--stop 2e-7` (build/run/loop_tt_release) got through the deck and then stopped on "only 10 reference edges, need 16", since the lock error needs 16 cycles. The 0.75 us whole loop at tt and the in-lock runs at tt and ff were not run with the new deck.

## Saving

Removing the timing deck saves its CPU at every corner where the whole top runs: about 119 s at tt (shared by both benches through the deck store), 84 s at ss and 128 s at ff, so about 5.5 CPU minutes of a sign-off run at the speed of the run of bd5db01.
