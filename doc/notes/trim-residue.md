# trim: residue over 4% at tt and ff, bandwidth under 1.5 MHz

With the pump's own table (20/(24 - code)) in the logic and presets that do not follow the supply, the model bench (`signoff sim signoff/oshspur.toml model --corner C`, schematic) reads:

| Corner | trim_residue_pct | bw_low_mhz | bw_high_mhz | pm_deg | lock_us | Codes at N = 12 to 16 |
|---|---|---|---|---|---|---|
| tt | 4.18 | 1.402 | 1.873 | 62.17 | 21.60 | 0, 2, 2, 2, 3 |
| ss | 1.87 | 1.480 | 1.844 | 62.03 | 21.60 | 4, 5, 5, 6, 7 |
| ff | 5.67 | 1.417 | 1.947 | 62.16 | 23.26 | 0, 0, 0, 0, 0 |

- At tt the worst case is N = 13. Its counts differ by 35 where the true figure is 35.3, which falls one count on the far side of the boundary between codes 1 and 2. In booster mode the fitted pump gives 0.922 of code 4 at code 2, where the table holds 0.909, and the two together give +4.2%. One count is 3.2% of the 31.2 design difference, so this is the counting limit of doc/notes/logic-gain-count-resolution.md, a little worse for the narrower span.
- At ff every N ends on code 0. The ring's Kvco/f between the presets is 0.293 to 0.309 per volt, and code 0 (0.855 of code 4 in booster mode) cannot bring it down to 0.25. The pump needs a lowest code near 0.80 of code 4 to close this.
- The booster-mode ratios are compressed against the pump's DC table: 0.854 and 1.146 at codes 0 and 7, against 0.833 and 1.176.
- Setting GAIN_DESIGN_X2000 a few counts lower would move N = 13 at tt to code 1, but it shifts every other N and corner by the same amount. It was not done, since it only fits the table to one band map.

The bandwidth stays under 1.5 MHz at every corner. The loop gain at the low end of the reachable span is 0.75 (tt), 0.78 (ss) and 0.76 (ff) of its design value, mostly because the booster-mode pump current at code 4 is about 20 uA against the 24 uA of the budget. The old table and the supply-fed ladder read Kvco/f low at tt and picked higher codes, which is why tt read 1.496 MHz before. Raising the trim's target would recover the bandwidth, but only by moving Icp x Kvco/f away from its design value.

The 20 uA at code 4 and the compressed booster-mode ratios were later traced to a stand-in diode on ibn0 in the model fit, not to the pump (doc/notes/trim-booster-mode-gain.md).
