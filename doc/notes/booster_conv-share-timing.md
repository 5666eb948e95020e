# booster_conv: hold update overlapping the first firing

With the pulse stretchers built from L 1 and L 2 devices, the Ch reset lasted 1.06 ns and the share window 2.45 ns after the detector pulse ended, so the first firing ran while Cs was still connected to Ch. The debug run at tt showed the first up4 of each cycle 0.1 ns shorter than the other three.

Stretcher lengths of 0.25, 0.35 and 0.15 um give a Ch reset of 0.28 ns, a share of 0.25 ns and Cs reset from 0.9 ns after the pulse ends, at tt. Every step is then done 0.5 ns before a firing that starts 1.4 ns after the pulse.
