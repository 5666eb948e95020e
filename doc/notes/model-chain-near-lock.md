# model: the chain's charge per cycle near lock

The step comparison missed because the model's separate tables (detector reset delay, converter line, each side's pump charge) gave half the charge per ps near lock that the transistor detector, converters and pump gave together (doc/notes/model-gain-fit-agreement.md). The fit now runs the three cells together and the model delivers their measured net charge per cycle (doc/model.md, The chain near lock). All figures below are from the schematic.

## Attempts

1. Each error twice, alternating in sign (0, ±20, ±40, ±80, ±150, ±300, ±600 ps, ±1 ns), at tt on the cells of build/run/loop_tt (build/scratch/chain_tt_r2, 141 s of CPU). The second cycle at each error read 4 to 8 % more charge than the first (23.30 against 25.20 fC at -1 ns, -0.89 against -0.92 fC at 20 ps), so a cycle keeps part of the cycle before it. The chord over ±20 ps gave 57.6 uA.
2. One cycle at each error, swept once from -1 to 1 ns after a start cycle, which keeps neighbouring errors close and costs half the CPU (47 to 76 s at tt, depending on the machine's load). With the chord over ±20 ps the slope read 59.7 uA at tt and 66.6 uA at ss. At ff the chord came out negative (-35.8 uA) and the fit failed. The ff table is not monotonic near zero: 0.05 fC at -20 ps, 0.00 at 0 and +1.48 fC at +20 ps. There the narrower side's replay jumps between 14 and 87 ps from one small error to the next, and at 20 ps both replays widen together (84 ps against 59.5 ps at zero).
3. The slope at zero is taken as a least-squares line through the five errors within 40 ps. This is the form that was kept.

| Chain charge per cycle, fC, code 4 (fits of the model bench runs below) | -1 ns | -300 ps | -80 ps | -40 ps | -20 ps | 0 | 20 ps | 40 ps | 80 ps | 300 ps | 1 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25.17 | 8.59 | 4.90 | 2.88 | 1.49 | 0.20 | -0.89 | -2.13 | -3.85 | -8.35 | -25.00 |
| ss | 28.06 | 10.05 | 4.70 | 3.18 | 1.60 | 0.35 | -1.06 | -2.27 | -3.84 | -9.52 | -27.56 |
| ff | 27.56 | 10.50 | 4.42 | 3.14 | 0.05 | -0.00 | 1.48 | -2.69 | -4.64 | -10.01 | -27.02 |

The chain is strongly nonlinear. Near zero it gives 51 to 68 uA per second of error, about 2 to 2.5 times the DC current. From 80 to 150 ps the charge hardly grows (about 7 to 25 uA), because the narrowing side has fallen off the pump's turn-on and only the widening side adds charge. Beyond 300 ps the rate is about 25 uA, close to the DC current.

## Results

Step comparisons are `python3 benches/loop.py --corner C --compare build/run/loop_C --band B --out build/run/cmp_C` on the stored runs (tt the whole loop, ss and ff the settling runs). The model bench is `signoff sim signoff/oshspur.toml model --corner C`.

| Corner | Linear Icp, uA (ratio to DC) | gain_transistor | gain_model | Model against transistors, % | step_error_pct | Bandwidth, MHz | Phase margin, deg | Jitter, ps |
|---|---|---|---|---|---|---|---|---|
| tt | 62.03 (2.585) | 0.502 | 0.475 | 5.52 | 52.53 | 4.493 to 5.463 | 43.20 | 20.54 |
| ss | 67.85 (2.474) | 0.501 | 0.498 | 0.52 | 50.20 | 4.451 to 5.299 | 44.02 | 23.73 |
| ff | 51.15 (2.036) | 0.616 | 0.641 | 4.10 | 38.45 | 3.814 to 4.833 | 49.97 | 24.89 |
| Before: tt, ss, ff | 32.4, 33.5, 53.4 from each side's table | 0.962, 1.013, 0.589 | 0.760, 0.840, 0.497 | 21.0, 17.1, 15.6 | 23.98, 17.08, 50.34 | 2.334 to 5.021 | 57.30, 58.59, 48.89 | 26.35, 30.49, 24.48 |

The comparisons took 3.0, 3.0 and 3.5 CPU minutes (build/run/cmp_tt, cmp_ss, cmp_ff) and the model bench 7.00, 6.04 and 8.76 (build/run/model_tt3, model_ss2, model_ff2, copied from the sign-off run folders). The chain run itself took 47, 54 and 66 s in the model bench, against 18, 16 and 23 s for the converter run it replaces.

To see that the behavioural pump delivers the chain's charge, the tt model step of build/run/cmp_tt was run again with vctrl written out (build/scratch/model_charge_tt), and each cycle's charge was taken from vctrl and the filter. Over 36 cycles from -487 to 55 ps it differs from the chain's table by 0.07 fC rms and 0.19 fC at most (1.5 % at the largest errors).

The model now follows the transistors: the fitted gains differ by 0.5 to 5.5 % in place of 16 to 21 %. Both fall to 0.47 to 0.64 of the linear loop's gain, because the linear loop now runs at the chain's slope at zero, which a 0.5 ns step reaches only in its last cycles. The step spends its first cycles where the chain gives a third to a half of that rate. So step_error_pct moved from 17 to 50 % to 38 to 53 %, and model_gain_agreement (at most 10 %) and model_agreement (at most 20 %) are missed at every corner by the linear loop alone.

The chain's slope also widens the linear loop. The bandwidth rises from 2.2 to 5.0 MHz to 3.8 to 5.5 MHz, and the phase margin falls to 43.2 and 44.0 degrees at tt and ss. bandwidth_max is missed at every corner and phase_margin at tt and ss.

## Cause

The lock widths sit on the pump's turn-on (design review rows 32 and 42). Near zero error the narrower pulse shrinks while the wider one grows, and both replays are on the steep part of the pump's charge curve, so the loop is about 2.5 times stiffer in lock than its DC current says and far weaker at a few hundred ps. One linear gain cannot follow both, so no linear loop fits a 0.5 ns step within 10 %.

## Fix

Not made here. The lock widths should move above the pump's turn-on, with a longer reset delay or converters that replay the lock width wider, where each side's slope is near 0.92 of the DC current and the narrowing side does not drop off. That is a change of the circuits, and the trim's design value then follows (design review row 42). Nothing in the design, the trim or the comparison was changed to meet a row.
