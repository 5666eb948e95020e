# trim: count windows of 256 cycles

With the fit corrected (doc/notes/trim-booster-mode-gain.md) the residue was still 4.35% at ss. N = 16 there counts a difference one under the boundary between codes 6 and 7, where one count was 3.2% of the design difference of 31.2. We doubled the trim windows to 256 reference cycles, so one count is 1.6%.

- pll_pkg sets GAIN_CYCLES = 256 and GAIN_DESIGN_X2000 = 487 x 256. The window timer and length in pll_seq are 9 bits wide, and the bottom count is kept at its full 10 bits for the difference. The BAND register keeps its 8-bit fields and holds both trim counts per 128 cycles.
- The lock time grows by 2 x 128 cycles, 5.1 us.
- The logic bench passes 32 cases with 0 failures (`python3 benches/logic.py`). Its gain_tt case now takes the ideal code 2 (-1.0%) where it took code 3 (+3.7%).

Model bench with the corrected fit, the pump's present code table and the 256-cycle windows (`python3 benches/model.py --corner C --skip-noise`, schematic):

| Corner | bw_low_mhz | bw_high_mhz | pm_deg | trim_residue_pct | lock_us | Codes at N = 12 to 16 |
|---|---|---|---|---|---|---|
| tt | 1.742 | 2.272 | 60.9 | 2.92 | 26.72 | 1, 1, 2, 2, 3 |
| ss | 1.741 | 2.175 | 61.0 | 1.44 | 26.72 | 4, 5, 5, 6, 6 |
| ff | 1.764 | 2.452 | 60.8 | 3.04 | 28.36 | 0, 0, 0, 0, 0 |

Every row is met, but ff keeps code 0 at every N and its highest bandwidth is within 2% of the 2.5 MHz limit. The loop gain there reaches 1.235 of design at the top of the span, because the ring's Kvco/f between the presets (0.293 to 0.309 per volt) needs 0.81 to 0.85 of code 4 and the pump stops at 0.833. The ff lock time of 28.36 us is N = 12, which recounts end band 0, and leaves 1.6 us to the limit.
