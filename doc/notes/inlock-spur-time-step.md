# In-lock spurs and the time step

At 50 time steps a VCO cycle the in-lock bench reads the 50 MHz spur on clk_out at tt near -63 dBc, within a dB or two of its own floor run. We ran the whole transistor loop in lock at tt with the booster engaged and bypassed (`make spurs`, booster_conv extracted, every other cell schematic) at 50, 100, 200 and 400 steps a VCO cycle to find out how much of that figure is the loop.

## What was run

Each run starts the reference at a feedback edge (`--offset-ps 0`), settles for 12 reference cycles and reads the spurs over the next 8 (160 ns). The phase error at the reference edges is within a few ps of its static value, about -22 ps, from cycle 8 on in both modes, so 12 cycles of settling are enough. The 50-step run was made with the booster bypassed only. Run folders are build/run/trial_bypassed_50, build/run/spurs_100, build/run/spurs_200 and build/run/spurs (400 steps, recorded in doc/runs/spurs_booster.txt and doc/runs/spurs_bypassed.txt).

## Results

Every figure is in dBc at 50 MHz. "Edge fit" is the bench's raw figure from the clk_out edges, "floor" the bench's floor run (ring and buffer alone, same step), "vctrl" the sideband that the 50 MHz ripple on vctrl predicts through Kvco, and "FFT" the lower and upper bins of the clk_out spectrum over the same window (tools/plot_spurs.py).

| Steps | Floor | Bypassed edge fit | Bypassed vctrl | Bypassed FFT | Engaged edge fit | Engaged vctrl | Engaged FFT |
|---|---|---|---|---|---|---|---|
| 50 | -62.2 | -72.4 | -74.3 | -68.8, -68.7 | | | |
| 100 | -82.7 | -83.6 | -99.4 | -102.4, -107.1 | -103.0 | -101.2 | -99.8, -98.7 |
| 200 | -99.1 | -100.5 | -99.0 | -99.2, -99.1 | -98.0 | -102.9 | -101.3, -101.2 |
| 400 | -113.7 | -101.0 | -99.6 | -99.9, -99.9 | -98.5 | -102.9 | -101.8, -101.9 |

The floor falls by 15 to 20 dB each time the step is halved, because an edge is placed by interpolating between time points and the pattern of those points repeats every reference cycle. The bypassed loop's edge fit follows the floor down to 200 steps, so up to there it measures the time step and not the loop. The vctrl figure settles at about -99 dBc from 100 steps on, and at 200 steps the FFT agrees with it in both modes.

At 400 steps the floor lies 12.7 dB under the bypassed loop's edge fit, and the three measures of the bypassed loop agree within 1.4 dB, so its 50 MHz spur is about -100 dBc. The engaged loop's edge fit reads -98.0 and -98.5 dBc at 200 and 400 steps, 3 to 4 dB above its FFT and vctrl figures. Its edges hold far more slow motion than the bypassed loop's (the fit without drift terms reads -73.9 against -103.2 dBc), and the fourth-order drift terms leave part of that motion in the 50 MHz tone. Fitting the same 400-step edges again with more drift terms (the bench's clock_spurs from a short script outside the project) shows it:

| Drift order | 0 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|
| engaged, 50 MHz | -73.9 | -73.9 | -98.5 | -105.6 | -105.2 | -104.7 |
| engaged, 200 MHz | -85.7 | -85.7 | -108.3 | -128.9 | -126.3 | -125.1 |
| bypassed, 50 MHz | -103.2 | -104.2 | -101.0 | -101.9 | -101.7 | -101.7 |

From sixth order on the engaged figures settle near -105 dBc, under the bypassed loop's -101.7, as the FFT and the vctrl ripple have them. The recorded figures keep the bench's fourth order, so they match the bench that sign-off runs.

A floor-only trial of the ring and buffer (a short script outside the project) at band 4 and 0.8132 V over the same 8 cycles read -62.4, -91.0, -109.9 and -119.7 dBc at 50, 100, 200 and 300 steps, so the floor's fall does not hang on the one preset.

## Consequences

- The in-lock rows spur_50m and spur_200m at 50 steps read the time step. They stay conservative, because the judged figure is never under the floor, and they meet the -35 dBc limit and the -40 dBc stretch limit by more than 20 dB.
- ph0's 200 MHz tone reads -63.8 to -63.9 dBc at 100, 200 and 400 steps in both modes, so it does not come from the time step. The firing flops that ph0 clocks run in both modes (design review row 27), and clk_out does not carry the tone (-108.3 dBc engaged at 400 steps with the bench's fit, -125 to -129 dBc with more drift terms).
- Like every in-lock figure here, the spurs come from an ideal supply, so coupling through the supply is not in them.
