# model: the chain run's charge table is not converged at 30 ps steps

The chain run of `fit_blocks` (deck fit_converters: bias, pfd, booster_conv and cp into a held vctrl, one reference cycle at each of 15 phase errors) gives the chain's charge per cycle against the error. Its slope within 40 ps of zero is the pump current of the linear loop, so it sets bw_mhz and pm_deg, and its table drives the model's pump near lock. The deck runs with `.tran 5p ... 0 30p`.

We ran the tt deck of the sign-off run of bd5db01 again with other limits on the step, everything else the same, and fitted the result with `fit_converters`, `fit_chain` and `linear.analyse` on the other fits of that run (schematic).

| Largest step | Accepted points | Charge at -40, -20, 0, +20, +40 ps, fC | chain_slope_code4_ua | bw_mhz | pm_deg |
|---|---|---|---|---|---|
| 10 ps | 33 926 | 3.77, 2.98, 0.91, -1.25, -2.58 | 84.65 | 5.726 to 6.766 | 34.46 |
| 15 ps | 23 100 | 3.82, 2.93, 0.90, -1.17, -2.63 | 84.97 | 5.741 to 6.782 | 34.35 |
| 20 ps | 17 649 | 3.73, 2.99, 0.82, -1.39, -2.61 | 85.32 | 5.758 to 6.800 | 34.22 |
| 30 ps (as in the bench) | 12 350 | 2.88, 1.49, 0.20, -0.89, -2.13 | 62.03 | 4.493 to 5.463 | 43.20 |
| 60 ps | 7 335 | 0.26, -0.22, -0.16, -0.01, -1.92 | 20.76 | 1.413 to 1.860 | 62.35 |

The charges settle from 20 ps down, and at 30 ps the small errors carry about 1 fC of numerical error against 1.2 fC for each 20 ps of error. The replays near lock are 0.1 to 0.2 ns pulses with 50 ps edges, on the pump's turn-on, and the truncation error does not hold the step short enough there. The same check at 15 ps on the decks of ss and ff of that run:

| Corner | chain_slope_code4_ua, 30 ps / 15 ps | bw_mhz, 30 ps | bw_mhz, 15 ps | pm_deg, 30 ps / 15 ps |
|---|---|---|---|---|
| ss | 67.85 / 69.44 | 4.451 to 5.299 | 4.539 to 5.392 | 44.02 / 43.41 |
| ff | 51.15 / 64.39 | 3.814 to 4.833 | 4.744 to 5.834 | 49.97 / 44.27 |

At ff the table at 15 ps is monotonic through zero (-0.43 fC at +20 ps). The charge of the wrong sign at +20 ps, which doc/model.md gives as the cause of the ff settled error of 20 to 27 ps, comes from the step.

Fix: `converter_deck` now runs `.tran 5p ... 0 15p`. The deck takes 23 100 points in place of 12 350 at tt, about 50 s more CPU a corner, paid once a corner because model and loop share it through the deck store.

`signoff sim signoff/oshspur.toml model loop --corner tt,ff --out build/signoff/chain15` (schematic) with the fix:

The 30 ps columns are from the sign-off run of bd5db01, with the settled errors and gain_model of the model bench after its lock-run steps changed (doc/notes/model-lock-run-steps.md).

| Figure | tt, 30 ps | tt, 15 ps | ff, 30 ps | ff, 15 ps |
|---|---|---|---|---|
| chain_slope_code4_ua | 62.03 | 84.97 | 51.15 | 64.39 |
| bw_mhz | 4.493 to 5.463 | 5.741 to 6.782 | 3.814 to 4.833 | 4.744 to 5.834 |
| pm_deg | 43.20 | 34.35 | 49.97 | 44.27 |
| jitter_ps | 20.54 | 19.12 | 24.9 | 22.88 |
| lock_us | 26.40 | 26.40 | 26.42 | 26.42 |
| settled_n12 to n16_ps | 3.7 to 4.8 | 8.6 to 9.2 | 20.5 to 26.7 | 0.9 to 1.3 |
| gain_transistor, gain_model | 0.5024, 0.4750 | 0.3703, 0.3610 | 0.6155, 0.6409 | 0.4890, 0.5105 |
| gain_model_vs_transistor_pct | 5.5 | 2.5 | 4.1 | 4.4 |
| step_error_pct | 52.5 | 63.9 | 38.5 | 51.1 |

The gains are fitted as fractions of the linear loop's, which itself moved with the chain slope. With the converged table the model follows the transistors within 2.5 and 4.4 %, and the ff lock runs settle within 1.3 ps, since the charge of the wrong sign at +20 ps is gone. phase_margin now misses at ff too (44.27 degrees against 45), as it already did at tt, and bandwidth_max and model_agreement miss by more: the lock widths sit on the pump's turn-on, where the chain's slope is 2.6 to 3.6 times the DC current (design review rows 32 and 42).
