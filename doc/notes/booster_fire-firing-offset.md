# booster_fire: first firing ahead of the share

With the first firing one period after fb (offset s = 2 quarter periods for every N), the transfer bench at tt, N = 14, with the reference 0.96 ns late showed the first firing's up4 minus dn4 at -1269 ps against -972 to -978 ps for the other three and -965 ps at the detector. The share onto Ch ended only 0.16 ns before the first ramp crossed the reference level, so the first replay read a half-shared hold level. The same run left 1.6 ns between the last trip and the next hold reset.

The offset is now a per-N table in oshspur/top.py (FIRING_OFFSETS), with a phase select on slice 0, so the first firing can land on any quarter period. The table trades the two margins at ss, where the share is slowest. At tt, N = 14 with s = 4 the same bench gave a share margin of 0.70 ns and a trip margin of 1.09 ns, and the first firing was within 16 ps of the detector at +1 ns.
