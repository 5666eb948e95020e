# model: step comparison by the fitted loop gain misses at every corner

The loop bench now fits the linear loop's gain to every reference cycle of the transistor and model step runs (doc/model.md, Step comparison). The runs below read:

| Corner | Transistor run | gain_transistor | gain_model | step_error_pct |
|---|---|---|---|---|
| tt | whole loop (build/run/loop_tt) | 0.962 | 0.760 | 23.98 |
| tt | settling run, fitted ring (build/run/settling_tt) | 0.924 | 0.761 | 23.92 |
| ss | settling run (build/run/loop_ss) | 1.013 | 0.840 | 17.08 |
| ff | settling run (build/run/loop_ff) | 0.589 | 0.497 | 50.34 |

model_agreement (at most 20 %) is missed at tt and ff and model_gain_agreement (at most 10 %) at every corner. The whole loop and the settling run at tt give nearly the same gains, so the difference does not come from the transistor ring.

## Cause

We took the charge of each reference cycle from the runs' vctrl, with the filter's zero node integrated from vctrl and the fitted R1 and C1 (at tt the top's own zero node gave the same charges within 0.06 fC), and fitted its slope against the phase error in three ranges. The model's slope is that of its tables (detector reset delay, converter line, pump charge table) at the same errors.

| Run | -600 to -250 ps | -250 to -80 ps | -80 to 100 ps | Linear loop, incremental |
|---|---|---|---|---|
| tt settling, transistors / model, uA | 18.2 / 22.5 | 22.1 / 23.5 | 60.5 / 26.2 | 32.4 |
| ss settling | 21.4 / 26.1 | 26.3 / 27.6 | 67.3 / 31.0 | 33.5 |
| ff settling | 17.5 / 22.2 | 27.5 / 23.5 | 51.1 / 29.9 | 53.4 |

- The gain depends on the size of the error. At the step's large errors the transistors give 0.33 to 0.64 of the incremental charge rate, and near lock 0.96 to 2.0 times it. One linear gain cannot follow both, so the fitted gains fall under 1 wherever the lock widths sit on the pump's turn-on (0.59 at ff, where the incremental rate is 2.13 times the DC).
- The model misses the chain near lock. A hand run of the fit's converter deck at tt with its phase errors replaced by 0, ±20, ±50 and ±100 ps (build/scratch/conv_small_loop_tt) shows the detector's narrower pulse 10 to 13 ps shorter at errors of 20 to 100 ps than at zero (166 to 169 ps against 179 ps), and the up-dn difference growing 1.3 to 1.6 times the error at 20 and 50 ps. Both replays sit on the pump's turn-on, so the narrowing side loses charge as the widening side gains it. The model holds the narrower pulse at the reset delay, fits the converters at errors of 0.3 and 0.6 ns only, and takes the pump's table with each side alone.

## Fix

Not made here. The near-lock chain should be fitted as a whole: detector, converters and pump at errors of ±20 to ±100 ps, both sides firing, giving the charge per cycle against the error. That table would serve the model in place of the separate converter line and pump table near lock, and its slope at zero would be the linear loop's incremental gain. Moving the lock widths above the turn-on (doc/notes/model-incremental-gain.md) would shrink both effects.

The sampled form of the linear loop is used for the fit. A continuous-time response of L(s) with the latency as a delay, at the tt values, fits a gain of 0.917 on it, so the frequency-domain loop behind the bandwidth rows acts about 8 % weaker than the sampled loop it stands for.
