# booster_conv layout: converter gain of the extracted core

The first drawn core gave conv gains of 0.934/0.927 (up/dn) at tt, 0.904/0.904 at ss and 0.904/0.895 at ff on its extraction, against 0.97 to 1.03. The schematic gives 1.000/1.005, 1.006/1.014 and 0.993/0.996.

## Cause

Two effects added up.

- The hold side carried more wiring than the ramp. Each converter's Cs and hold nets held 67 to 69 fF together and the ramp 53 fF, because the MIM array stood right of the comparators and every Cs track ran 90 to 130 um from its converter to the array.
- Met3 columns of other nets ran beside the ramp and hold columns at minimum spacing over 10 to 22 um. The ramp saw 2.0 fF to each comparator's first-stage output (d2), 1.7 to 1.8 fF to kup and kdn and 3.1 fF to f1, and each hold net 2.5 to 2.8 fF to its comparator's d1. A comparator that trips kicks the ramp through these, and the kick reaches every later trip. In the conv bench the fixed 0.25 ns pulse trips before the swept one from 0.5 ns on, so the kicks bend the swept line and read as gain.

Trial runs on hand-edited copies of the extracted netlist of intermediate layouts (array already moved) showed the size of each part. At ss that layout read 0.951/0.948, and with every capacitor on the ramp, hold and Cs nets removed the gain read 0.967/0.972, and with the comparator-internal wiring removed as well 1.014/1.022. At tt, putting the 1.8 fF from the ramp to kup and kdn back into a netlist that had lost it moved the tt gain from 0.921/0.913 to 0.985/0.978. These copies were diagnostic runs only.

## Fix

- The array stands in a gap of the rows between the reference converter and the ramp, so the Cs tracks run 45 to 60 um and f1 and f2 stay short.
- Every met3 column keeps 1.5 um from a ramp, hold, Cs or d2 column of another net, both inside a transistor and for the channel joins.
- The ramp tracks are 0.6 um wide and run from the left edge of the rows to 62 um past the last comparator. The ramp then holds 64.6 fF against 59.3 and 59.5 fF on the Cs and hold nets of the up and dn converters together. The 5 fF above balance make up for the comparator kicks that remain.

The cell grew from 231.1 x 107.8 um to 262.4 x 107.8 um. DRC stays at zero in both decks.

| Figure, extracted core | tt | ss | ff |
|---|---|---|---|
| conv_gain_up before | 0.934 | 0.904 | 0.904 |
| conv_gain_up after | 1.019 | 0.988 | 1.002 |
| conv_gain_dn before | 0.927 | 0.904 | 0.895 |
| conv_gain_dn after | 1.006 | 0.978 | 0.986 |
| conv_gain_match_pct after | 1.29 | 0.94 | 1.60 |
| conv_linear after (ps) | 7.5 | 20.8 | 13.6 |

The figures after come from `signoff sim signoff/booster_conv.toml conv` on the extracted layout, one corner per run.

With the ramp tracks 0.28 um wide and the n-side ramp track short, the wiring balanced within 0.5 fF, and ss read 0.960/0.960 and ff 0.975/0.959. In that ff run the up outputs from 0.5 ns on lay on a slope of 1.00, while the 0.2 ns point, the only one that trips before the fixed dn pulse, sat 32 ps above that line. Before d2 was kept apart from every other column, three of the four firings at 1.3 ns gave no width at ss, because the up trip fell past the end of the stretched firing.
