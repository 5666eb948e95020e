# duty: simulated time of the duty bench

A sample of the duty bench simulated 410 to 535 ns and cost 0.15 (tt) to 0.22 (ff) CPU seconds a simulated ns. Steps and tolerances are already at their limit (doc/notes/duty-time-step.md), so we looked for time that the figures do not need. We traced every probe and trial of 21 runs of the deck, the nominal and six mismatch samples at tt, ss and ff, all on the schematic. Each run used the header that the sign-off run of bd5db01 wrote for its corner and seed, and the old deck gave exactly that run's figures.

## Where the time went

| Part of the 21 runs | Before, ns | Trials or probes | After, ns | Trials or probes |
|---|---|---|---|---|
| Probes, 3 ns of settling and the read | 1186 | 139 | 899 | 139 |
| First trial of a pass | 1471 | 84 | 1297 | 84 |
| Trials ending on a flip | 2934 | 176 | 2967 | 176 |
| Trials ending at rest | 2381 | 128 | 2140 | 121 |
| Trials ending on the creep test | | | 595 | 28 |
| Trials reaching 40 ns | 1304 | 32 | 448 | 11 |
| Start, final windows | 661 | | 577 | |
| Total | 9936 | | 8923 | |

Flips and rests are set by the comparator. Its averages settle with a slow pole of about 4 ns and it needs up to 37 ns to leave a saturated state, so most of the trial time cannot be cut by the bench.

## Changes

- A probe ends on the third rising edge of ck0 after its 3 ns of settling, instead of 3.3 periods of 90 % of the expected frequency later. It reads the same two periods, and a missing edge is still extended once and then ends the search.
- The straight pass starts on code 16, which the buffer has had through the whole search. Its first trial now counts its 15 ns from the last probe's new setting, the kick it waits out, rather than from the end of that probe.
- The final window starts 1 ns after the kept code is set instead of 3 ns. In the saved output of the 21 old runs, six cycles from 1 ns differ from six cycles from 3 ns by at most 0.021 % of duty.
- Near balance the first stage can creep towards a flip for the whole 40 ns while the inputs are at rest. Such a trial now also ends when the first stage, at its present rate, could not come within 0.15 V of 0.7 V before the 40 ns are up. We expect the creep to slow once the inputs rest, so that its present rate bounds what is left, and the old runs bear this out. In their 420 trials this test would never have ended a trial that went on to flip (176 flips, the latest at 37.1 ns). It would not have with no margin either, and with the margin at -0.1 V it would have cut 5 flips.

We kept the 3 ns of settling. Over the 139 old probes, two periods read from 1.5 ns after the new setting differ from two periods read from 3 ns by a median of 0.13 % and up to 1.7 %, so an earlier read would be a worse one. Note that the ring goes on drifting after the probe: during the final window it ran up to 0.85 % away from the printed f600_mhz and f800_mhz. We also kept the 15 ns after the chop, the 40 ns limit, the rest rates and the 1 ns confirm. No flip reversed within the confirm in the old runs, but it guards against the clock ripple on the first stage.

## Figures

The decisions near balance depend on the exact trajectory of the comparator. To see how much, we also ran the old deck with its start moved by 0.1 ns, which changes nothing physical. The table gives the old deck, the new deck and the shifted old deck, each with the straight and chopped codes.

| Run | Duty at 600 MHz, % | Duty at 800 MHz, % | Codes at 600 MHz | Codes at 800 MHz |
|---|---|---|---|---|
| tt nominal | 49.69, 49.69, 49.69 | 49.85, 49.85, 49.86 | 16/16, 16/16, 16/16 | 15/15, 15/15, 15/15 |
| tt sample 1 | 50.10, 50.11, 50.11 | 49.64, 49.58, 49.64 | 19/22, 19/22, 19/22 | 17/19, 17/19, 17/19 |
| tt sample 2 | 50.09, 50.08, 50.08 | 50.44, 50.45, 50.46 | 13/14, 13/14, 13/14 | 13/14, 13/14, 13/14 |
| tt sample 3 | 49.81, 49.86, 49.77 | 49.38, 50.17, 49.37 | 12/14, 12/14, 12/14 | 12/14, 13/14, 12/14 |
| tt sample 4 | 50.01, 49.99, 49.98 | 49.60, 49.59, 49.59 | 16/15, 16/15, 16/15 | 15/15, 15/15, 15/15 |
| tt sample 5 | 49.84, 49.84, 49.84 | 49.52, 49.57, 49.57 | 17/18, 17/18, 17/18 | 15/16, 16/16, 16/16 |
| tt sample 6 | 49.80, 49.80, 49.79 | 49.64, 49.64, 49.63 | 17/18, 17/18, 17/18 | 16/16, 16/16, 16/16 |
| ss nominal | 50.02, 50.02, 50.02 | 50.16, 50.17, 50.16 | 19/20, 19/20, 19/20 | 17/18, 17/18, 17/18 |
| ss sample 1 | 50.23, 50.24, 50.24 | 50.36, 50.38, 50.37 | 24/26, 24/26, 24/26 | 20/23, 20/23, 20/23 |
| ss sample 2 | 50.23, 50.22, 50.20 | 49.74, 49.76, 49.71 | 17/18, 17/18, 17/18 | 16/16, 16/16, 16/16 |
| ss sample 3 | 50.18, 50.19, 50.19 | 49.80, 49.81, 49.79 | 16/19, 16/19, 16/19 | 16/18, 16/18, 16/18 |
| ss sample 4 | 49.76, 49.76, 49.79 | 50.12, 50.17, 50.16 | 20/20, 20/20, 20/20 | 19/19, 19/19, 19/19 |
| ss sample 5 | 49.71, 49.72, 49.71 | 49.95, 49.96, 49.95 | 20/22, 20/22, 20/22 | 18/19, 19/19, 18/19 |
| ss sample 6 | 50.38, 50.37, 50.38 | 50.10, 50.12, 50.12 | 21/22, 21/22, 21/22 | 19/19, 19/19, 19/19 |
| ff nominal | 50.14, 50.13, 50.13 | 50.12, 50.11, 49.56 | 14/15, 14/15, 14/15 | 13/14, 13/14, 12/14 |
| ff sample 1 | 49.84, 49.84, 49.83 | 49.75, 49.72, 49.74 | 18/21, 19/21, 19/21 | 16/18, 16/18, 16/18 |
| ff sample 2 | 49.92, 50.00, 50.00 | 49.93, 49.91, 49.92 | 10/11, 10/11, 10/11 | 10/11, 10/11, 10/11 |
| ff sample 3 | 49.78, 49.76, 49.77 | 49.86, 49.95, 49.88 | 7/10, 7/10, 7/10 | 9/12, 9/12, 9/12 |
| ff sample 4 | 49.99, 49.93, 49.95 | 49.85, 49.87, 49.86 | 13/12, 13/12, 13/12 | 13/12, 13/12, 13/12 |
| ff sample 5 | 49.95, 49.96, 50.00 | 49.54, 49.71, 50.19 | 16/17, 16/17, 16/17 | 15/15, 15/15, 15/16 |
| ff sample 6 | 49.77, 49.86, 49.89 | 49.65, 49.60, 49.67 | 16/17, 16/17, 16/17 | 15/15, 15/15, 15/15 |

The new deck keeps a different code in one run, tt sample 3 at 800 MHz (13 against 14 straight, 49.38 % against 50.17 %). The shift alone changes the kept code in two runs, the ff nominal and ff sample 5 at 800 MHz (-0.56 % and +0.65 %), and it changes a pass's code in four runs, two of them the same passes whose code the new deck changes (tt sample 5 and ff sample 1). In tt sample 3 the straight trial at code 13 sits at the comparator's balance. The old deck reached 40 ns without a flip, and with the limit raised to 100 ns for that trial alone the comparator came to rest at 57.5 ns without one. The new deck's comparator flipped at 35.9 ns. Neither figure is the better one. The bench does not resolve that decision more finely, as the shifted run shows on other samples.

With the same codes the duty moved by up to 0.17 % (ff sample 5 at 800 MHz, where the search ended at vctrl 1.001 V against 0.989 V), against up to 0.12 % under the shift. The frequency searches end elsewhere within their 0.8 % because each probe now holds the previous setting for a shorter time. The buffer's power, read over the final window, moved by up to 3.7 % (mean +0.45 %) against up to 2.3 % (mean +0.18 %) under the shift.

## Cost

The old and new decks ran side by side, two runs at a time on the same machine (CPU of ngspice).

| Corner | Simulated, ns a run, before | After | Change | CPU minutes of 7 runs, before | After | Change |
|---|---|---|---|---|---|---|
| tt | 469 | 425 | -9.4 % | 7.5 | 6.7 | -10.0 % |
| ss | 512 | 461 | -9.9 % | 6.5 | 5.9 | -9.0 % |
| ff | 439 | 389 | -11.4 % | 7.8 | 7.0 | -10.5 % |

The 21 runs fell from 9936 to 8923 ns and from 21.8 to 19.7 CPU minutes. In the sign-off run of bd5db01 the bench took 24.6 CPU minutes, which this cut would bring to about 22.
