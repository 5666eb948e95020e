# booster_conv: long replays short in the transfer bench

The transfer bench at ss (N = 12 and 16, schematic) first read a width error of 56.8 ps against the 50 ps limit, with V0 at 0.08 V. In a -1 ns cycle at N = 16 the detector gave 1308 ps of up and 248 ps of dn, and every firing replayed 1231 ps and 226 ps, so the long pulse lost 77 ps and the short one 22 ps. benches/conv.sp at ss, with the same firing width, lost 46 ps at 1.3 ns and 28 ps at 0.25 ns and read gains of 0.998 and 1.006.

What was tried:
- Firing offsets per N (doc/notes/booster_fire-firing-offset.md). This removed the half-shared first firing, which had been 300 ps off at tt.
- A lower V0, a stretched end of fire and comparator resets (doc/notes/booster_conv-clipped-replay.md). This stopped the 800 MHz firing from cutting long replays, which had been about 200 ps short at ss.
- V0 raised again to 0.18 V at ss (doc/notes/booster_conv-hold-kick.md). The width error at ss fell to 45.4 ps, with the -1 ns cycles 43 to 45 ps short and the +1 ns cycles 1 to 16 ps long.

The remaining loss on long pulses is not explained. Two causes are open. The comparator delay may depend on the hold level it compares against, which the conv bench sees only through its fitted gain. The ramp source and the sampling sources share vbp, and in the transfer run the previous cycle's fourth firing is still ramping while an early reference pulse integrates. A separate filtered gate line for the ramp source, or a bench case that holds fire low during the pulse, would tell them apart.
