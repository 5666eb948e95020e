# trim: a gain range that reaches the ring at ss, 1.71 V and -40 C

The crossings of supply and temperature had no bandwidth figure, because the crossing configuration ran each block's shortest bench and neither the model nor the gain trim. With the model bench added to crossings/crossings.toml, slow_cold (ss, 1.71 V, -40 C, passives high) read 2.196 to 2.898 MHz against the 2.5 MHz limit, 51.9 degrees and a trim residue of 30.57 %, with gain code 0 at every N (`signoff sim crossings/crossings.toml model` at 6faa489, schematic with booster_conv extracted).

The ring's Kvco/f between the presets is 1.41 to 1.61 times its design value there, and the lowest code gave 0.81 of the design current. We had sized the range for the ff ring, which needs 0.81 to 0.85 (doc/notes/trim-code-range.md).

## Fix

- The pump's input mirror gains a fourth switched group of eight units. It holds 29 - code units, and every current goes as 17 / (29 - code). Codes 8 to 15 are the earlier codes 0 to 7 with the same units on, so code 12 is the design current and the pump's rows at code 12 read as before (24.05, 24.21 and 24.24 uA at tt, ss and ff). Codes 0 to 7 reach down to 0.589 of code 12 (tt) in steps of 3.5 to 4.8 %.
- gain[3:0] runs from pll_ctrl through the analog top. CTRL carries it in bits 16:13, so trim_override and trim move up one bit, and BAND reads it in bits 15:12 with the trim counts above it.
- Three bits cannot span 0.59 to 1.21 in steps under 8 %, and steps of 8 % put half a step of 4 % into the residue before the count's error.
- The model's step deck and the linear step loop defaulted to code 4, which the new law makes 0.68 of the design current, so the loop bench's comparison would have run the model at that current. Both now default to code 12, and tests hold the step deck's gain pins and the step loop's current to it. No run was made with the wrong default.
- The model's ring fit also failed at slow_cold at first. Its slope runs at the window's bottom were sized for 0.85 of the band's mid-window frequency, band 7 runs at 0.81 there, and its seventh rise came after the run's end. The failed measure kept the last period, and the deck's error stopped the bench. The slope runs now allow for half.

## Results

Model bench, schematic with booster_conv extracted. Crossings from `make crossings CROSSINGS_JOBS=4` at 8982e02 (doc/runs/crossings.txt), corners from `signoff sim -j 3 signoff/oshspur.toml model --corner tt,ss,ff` on the same files. The figures before come from the same benches at 6faa489.

| Case | Codes at N = 12 to 16 | bw_mhz | pm_deg | trim_residue_pct | Before |
|---|---|---|---|---|---|
| tt | 9, 10, 10, 11, 11 | 1.775 to 2.393 | 60.29 | 3.15 | same |
| ss | 11, 12, 12, 12, 13 | 1.951 to 2.447 | 59.84 | 2.21 | same |
| ff | 7, 7, 8, 8, 9 | 1.590 to 2.196 | 61.57 | 5.03 | 1.659 to 2.279, 61.32, 5.03 |
| slow_cold | 2, 3, 3, 5, 6 | 1.940 to 2.347 | 56.33 | 4.21 | 2.196 to 2.898, 51.90, 30.57 |
| fast_hot_low_supply | 14, 15, 15, 15, 15 | 1.678 to 2.908 | 60.02 | 4.56 | same |
| fast_hot_high_supply | 13, 14, 14, 14, 15 | 1.557 to 2.894 | 60.11 | 5.59 | same |
| slow_low_passives | 9, 10, 10, 10, 11 | 2.000 to 2.287 | 60.70 | 4.08 | same |
| fast_high_passives | 8, 8, 9, 9, 9 | 1.557 to 2.180 | 57.79 | 4.36 | same |

- slow_cold now meets both bandwidth rows and the phase margin.
- At ff the trim now takes codes 7 at N = 12 and 13, below the earlier range. The presets span 1.003 V there against the 0.974 V of the design, so the counts read Kvco/f 3 % high and the finer steps land on the lower code. bandwidth_min falls from 1.659 to 1.590 MHz and the jitter estimate rises from 35.35 to 36.27 ps. trim_residue stays at 5.03 %, from the co-simulated logic's band 5 at N = 16, and the rule on the fitted map reads 4.79 %.
- The two fast hot crossings miss bandwidth_max by 16 % before and after. The span that a lock can reach (vpre plus and minus half a band step and 6 % of drift) covers 0.35 to 1.43 V there, over which the ring's Kvco rises 1.4 to 1.8 times. We scaled the linear loop's pump current at each N on the fitted crossings, in a working script that was not kept. At fast_hot_high_supply no current holds both ends within 1.5 to 2.5 MHz at N = 12 and 13, where Kvco rises 1.76 and 1.63 times. At fast_hot_low_supply a current of 0.83 to 0.91 times the trimmed one holds each N, in windows of 1.5 to 12 % of current, while the trim sits on its top codes. The ring's tuning there is the same miss as crossings:spec:vco_kvco_flat (28.2 % at fast_hot_high_supply).
- trim_residue misses at every crossing. At slow_cold it is 4.21 %, where one count of 256 is 1 % of the larger difference, and at the fast hot crossings the trim runs out at the top.

## Mismatch draws

The clean-clone sign-off run of 5818a2b read the static phase's worst sample at 221.3, 245.0 and 176.4 ps at tt, ss and ff, against 203.3, 219.5 and 148.1 ps before. The fourth group's devices take mismatch draws of their own, so every device after them in the netlist draws other values under the same seeds. Without mismatch the offset bench reads the same (33.9, 66.6 and 41.2 ps against 33.9, 66.6 and 42.0 ps). Over 30 draws at tt (`signoff sim signoff/oshspur.toml offset --corner tt --samples 30`, cells at 34b208f and at 8982e02):

| Cells | Draws with a figure | Mean, ps | Standard deviation, ps | Worst, ps |
|---|---|---|---|---|
| three-bit trim | 29 | 136.0 | 72.2 | 344.6 |
| four-bit trim | 29 | 138.7 | 75.3 | 275.6 |

The two agree within 3 ps in the mean, and the worst of the six sign-off draws moved with the draws. Sample 20 gives no figure in both (`offset measurement failed: 2 cycle bounds found, 3 needed`). The sign-off's six draws do not include it.

