# booster_conv: short replays under mismatch at ss

In sample 1 of the offset bench at ss (`signoff sim -j 1 signoff/oshspur.toml offset --corner ss`, seed 1, clipped-sine phases) the reference comparator tripped late against both the up and dn comparators. The replays were 48 ps (up4) and 64 ps (dn4) in the first measured cycle, where the nominal cell gives 180 to 300 ps at ss. In the second cycle up4 did not fire at all and dn4 was 164 ps wide.

The three pumps delivered under 0.002 fC in either cycle, so the straight-line fit divided two near-zero charges and printed 400 ps. The fit now raises when the charge falls by less than 10 uA (C/s) with the offset, a seventh of the nominal tt figure, so such a sample gives no figure.

The cause is the comparator offset in doc/notes/booster_conv-comparator-offset.md. A common pedestal on both replays would keep them above the pump's shortest pulse, but the one tried broke the transfer width row (doc/notes/booster_conv-hold-pedestal.md). It is not fixed. Starting both replays at the first of the three trips was tried and not kept (doc/notes/booster_conv-offset-first-trip.md).
