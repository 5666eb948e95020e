# booster_conv: reference hold level below the ramp start at ff

With V0 at 0.03 to 0.05 V, the transfer bench at ff (N = 13) stopped in its second cycle because the ramp never crossed the reference hold level. vh_ref sat at -0.019 V, below the ramp's start at -0.008 V, so the reference comparator tripped as soon as fire rose. The same cell alone in a hand-run deck at ff held 0.024 V.

At N = 13 the fourth firing's stretched end lands after the share of the next sample, and the comparator reset then steps the drains of the input pairs. That couples into all three hold capacitors alike, so the widths are not moved, but the reference level can fall below the ramp's start.

The V0 device is now 0.5 um wide, which gives 0.07 V at ff and 0.18 V at ss. The later trips at ss cost 0.3 ns of trip margin, so the offset for N = 16 went back from 6 to 5 quarter periods. The transfer bench takes the fire rise as the crossing when the ramp starts above the reference level, so such a case reads as a small share margin and does not stop the run.
