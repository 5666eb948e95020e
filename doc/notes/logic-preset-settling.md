# logic: preset settling before the trim windows, and the lock time

The trim's top window opened 16 reference cycles after preset_sel moved, while vctrl was still 211 mV (tt), 252 mV (ss) and 148 mV (ff) short of the top level. We read these from benches/preset.sp, which holds the filter 2 us at each level (`python3 tools/simrun.py benches/preset.sp --corner C`, schematic). The model hid the error behind an assumed 2 kohm preset switch, which settles C1 in about 60 ns.

## Settling

Each preset level now gets 64 cycles before its count window. After 1.28 us vctrl is 2.8, 6.1 and 0.6 mV short of the top level at tt, ss and ff, and under 0.1 mV from the bottom level. The end of the trim still returns to mid for 16 cycles before the pump starts, and it does so from the side of the lock point, because the second window is the one on the target's side.

The model now fits the preset from the same circuit (model/fit.py, `fit_preset`). Each level's source, the bias ladder and the select switch, is a resistance shared by both plates, and each plate has its own switch. The fit takes vctrl over the 1.28 us after each step:

| Corner | Mid, kohm | Bottom, kohm | Top, kohm | Switch, kohm | Worst error, share of the step |
|---|---|---|---|---|---|
| tt | 4.96 | 1.96 | 5.99 | 1.53 | 6.8% |
| ss | 5.40 | 2.19 | 6.26 | 2.05 | 7.4% |
| ff | 4.17 | 1.70 | 5.28 | 1.02 | 5.6% |

The worst error sits in the first 40 ns, where vctrl on C2 moves faster than a lumped switch gives. At 320 ns the fit is within 15 mV of the run and at 1.28 us within 2.2 mV.

## Lock time

Four 64-cycle settles in place of 16 would have added 96 cycles, and 144 where the search ends on band 0 or 15 (row 44 of the plan's review puts ff, N = 12 at about 31.2 us). The sequence wins the time back in three places:

- The first three search steps count over 32 cycles. A count is within one of the truth, so such a step can only misjudge a band within 3.1% of the target, and the search then ends next to the right band, which the 64-cycle neighbour windows count.
- The neighbour step counts only those of result - 1, result and result + 1 that the last search step has not already counted over 64 cycles, one or two windows. A missing band beyond 0 or 15 is skipped.
- The end-band recount is the trim's own window at the edge preset on the target's side, judged over 256 cycles against 256. The first search window also needs no settling, since band 8 and the mid preset settle during the wait in state 0.

The model bench with the fitted preset (`signoff sim signoff/oshspur.toml model --corner C` for tt, ss and ff, one after the other, on the RTL, model and schematic cells of commit cdada55) gives:

| Corner | N = 12 | 13 | 14 | 15 | 16 | lock_us |
|---|---|---|---|---|---|---|
| tt | 26.38 | 26.38 | 26.40 | 26.40 | 26.40 | 26.40 |
| ss | 26.36 | 26.36 | 26.42 | 26.34 | 26.40 | 26.42 |
| ff | 24.60 | 26.40 | 26.36 | 26.42 | 26.38 | 26.42 |

The sign-off run of d1632c9 read 26.72, 26.74 and 28.34 us at N = 12, 14 and 16 only. Every run now stays under the 27 us aim, with about 0.6 us to spare. The pump starts 23.7 us after reset and lock asserts 2.7 us later, the least that four 32-cycle windows after a first snapshot allow. ff, N = 12 ends on band 0 with one neighbour window left to count, which saves 1.8 us there.

## Trim on the band the logic chooses

The lock runs print the band and gain code that the logic drives at lock, and the trim residue of that code on that band. These match the rule applied to the fitted map at ss. At tt, N = 16 the logic takes code 3 where the rule gives 4 (-2.15% against +3.56%), since the difference of 64.6 counts lies next to a code boundary. At ff, N = 16 bands 3 and 4 count 61.8 and 66.2 at mid, equally far from 64, and the logic chose band 3 with code 1, a residue of -4.55%. The row trim_residue takes band 4 and reads 3.00% at ff. The ff trim reads Kvco/f about 3% high because the preset span there is 1.003 V against the 0.974 V of the design value (doc/logic.md), and band 3 at N = 16 has the lowest Kvco/f of the ff cases, so code 2 (+0.5%) would be needed. This is left open.
