# trim: a gain range that reaches the ff ring

With 256-cycle windows every corner met its rows, but ff took code 0 at every N and read 2.452 MHz against the 2.5 MHz limit (doc/notes/trim-count-windows.md). The ff ring needs 0.81 to 0.85 of code 4, and ss needs up to 1.13, so we moved the pump's range down.

- The pump's input mirror now has 14 fixed units and 1, 2 and 4 switched ones, so the pump goes as 17/(21 - code): 0.810 to 1.214 of code 4, in steps of 4.9% to 7.1%. The legs and code 4 are unchanged, so the pump and offset benches run at the same current.
- We first scaled the input units to 20/17 of the leg width (1.175 um). The pump bench then read 23.35 uA at code 4 (tt) against 23.98 uA before, because the wider unit carries 2.6% more current per um. The units are now 1.145 um wide, which reads 24.05, 24.20 and 24.24 uA at tt, ss and ff (`python3 benches/pump.py --corner C`, schematic) against 23.98, 24.01 and 23.96 uA. The measured ratios are 0.811 at code 0 and 1.213 at code 7.
- A wider law, 16/(20 - code) for 0.80 to 1.23, was rejected before building it. The linear loop on the corrected fits read a residue of 4.17% at ff with it, because its steps reach 7.7% and N = 15 at ff counted one under its boundary.
- The gain table in pll_pkg, the logic testbench and model/linear.py follows the new law (810, 850, 895, 944, 1000, 1063, 1133, 1214).

Model bench with the corrected fit, 256-cycle windows and the new law (`python3 benches/model.py --corner C --skip-noise`, schematic):

| Corner | bw_low_mhz | bw_high_mhz | pm_deg | trim_residue_pct | lock_us | Codes at N = 12 to 16 |
|---|---|---|---|---|---|---|
| tt | 1.730 | 2.260 | 60.9 | 2.17 | 26.72 | 1, 2, 2, 3, 3 |
| ss | 1.756 | 2.224 | 60.8 | 2.63 | 26.72 | 4, 5, 5, 6, 6 |
| ff | 1.758 | 2.406 | 60.9 | 2.91 | 28.36 | 0, 0, 0, 0, 1 |

The ff loop gain at the top of the span falls from 1.235 to 1.214 of design, so bandwidth_max keeps 3.8% of margin there. Part of the gain is lost again because the code-4 current at ff rose by 1.1% with the wider input units. The input units no longer match the legs in width, so a ratio error of about 0.8% now moves with the corner.
