# trim: current-fed preset ladder and the 30 pF preset

The presets now come from a copy of the bias cell's reference current in an xhigh_po string, so the source resistance at vhi is the whole string. The first cut used 8 times ibn0 (about 80 uA) into 17.5 kohm. In `python3 tools/simrun.py benches/preset.sp --corner tt` (schematic) vhi itself was still 63 mV under its static 1.350 V two microseconds after the filter was switched to it.

The copy is now 32 times ibn0 (about 310 uA) into 4.4 kohm of xhigh_po_5p73. The bias cell's power rises from 318 uW to 732 uW at tt. All three levels settle to within 1.6 mV in 2 us. benches/preset.sp also prints the shortfall 320 ns after a step (the 16 settle cycles before a gain window) and the mean error over the rest of the window:

| Corner | settle_low_mv | settle_high_mv | window_mean_mv |
|---|---|---|---|
| tt | 8.4 | 231 | 54.5 |
| ss | 24.5 | 242 | 55.2 |
| ff | 2.1 | 202 | 44.2 |

The supply-fed ladder it replaced read 59 mV, 193 mV and 39.8 mV at tt on the same deck. Most of the delay is in the preset and select switches of lpf in series with C1, so the step to the top preset is not settled when the gain window starts with either ladder. The model and the logic bench take the presets as settled, so neither shows this error. It must be closed in lpf or by a longer settle before the gain windows.
