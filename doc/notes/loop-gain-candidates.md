# Loop gain: three candidates weighed on the fitted loop

Before any transistor run we weighed the three known ways to bring the linear loop inside bandwidth_max (at most 2.5 MHz) and phase_margin (at least 45 degrees): a longer reset delay in the detector (design review row 32), a trim aimed at the chain's slope (row 42), and a filter sized for the gain the chain gives. Each was run through `model.linear.analyse` on the fits of the model bench in the sign-off run of 69fd27c (build/signoff/oshspur/spec/model/C/fit/model_fit.json, extracted booster_conv), changing only the quantity named. Nothing here is a transistor result.

| Case | tt, MHz and deg | ss | ff |
|---|---|---|---|
| As fitted (chain 2.62, 2.96 and 3.00 times the DC rate) | 4.615 to 5.591, 42.2 | 5.402 to 6.292, 37.0 | 5.230 to 6.346, 41.0 |
| Chain slope equal to the DC rate | 1.695 to 2.246, 60.9 | 1.838 to 2.356, 60.2 | 1.644 to 2.184, 61.6 |
| Chain slope 1.1 times the DC rate | 1.889 to 2.502, 59.8 | 2.050 to 2.623, 59.1 | 1.828 to 2.438, 60.8 |
| Gain code 0 at every N | 4.121 to 5.310, 44.0 | 4.282 to 5.377, 43.3 | 5.184 to 6.346, 41.0 |
| R1 / 2.8, C1 and C2 times 2.8 | 1.571 to 2.078, 61.6 | 1.960 to 2.511, 59.6 | 1.774 to 2.364, 61.0 |
| R1 / 3.0, C1 and C2 times 3.0 | 1.456 to 1.920, 62.1 | 1.811 to 2.322, 60.4 | 1.643 to 2.183, 61.6 |

- The loop meets both rows at every corner once the chain's slope lies within about 0.92 to 1.05 of the DC rate. The span over N and both ends of the lock span is a factor of 1.28 to 1.33, which leaves little room inside 1.5 to 2.5 MHz.
- The trim cannot reach. Its codes run from 0.81 to 1.21 of code 4, and the chain needs 0.33 to 0.38. Even code 0 everywhere leaves the loop over 4 MHz. A trim aimed at the chain's slope is worth having only once that slope is near the DC rate, and it moves trim_residue, whose design value the model bench holds at 0.25 per volt.
- A filter with R1 cut by 2.8 to 3 and both capacitors raised by as much meets the bandwidth rows at one corner or the other, never at all three, because the chain's ratio differs by 15 % between tt and ff. It would also need 84 to 90 pF for C1, and R1 sets the pump reference through the bias row that holds ibn0 times R1 at 254 mV. It leaves the chain's nonlinearity, so model_agreement would still be missed.

We therefore took the reset delay first (doc/notes/pfd-reset-delay.md).
