# outbuf: band search of the duty bench

The first band search measured each probe over 5.5 periods of the last frequency it had read. At ff with the present ring, band 8 ran at 1.04 GHz at mid window and the search jumped to band 1 (666 MHz), whose fourth rising edge then fell outside the window. The measure failed and kept its old value, so the search walked down to band 0 and vctrl 0.35 V on a stale 1.04 GHz. The second search aimed each band from the ring's proportion to 8 + band and stopped when the band stopped moving, and in the sign-off run it ended ff sample 5 at 706.9 MHz for a 600 MHz target.

The search now works on measured frequencies only. Bands are bisected at mid window with a bracket of the probes below and above the target, a vctrl search interpolates between the closest probes on either side, and the band moves by one when vctrl reaches an end of the 0.35 V to vdd - 0.35 V window. A probe that misses its third edge is extended once, and the deck records the target as out of reach when band 0 at 0.35 V still runs fast (or band 15 at the top still runs slow). A run by hand of ff sample 5 (build/run/duty/runone.py, schematic) showed that this is the case there: band 0 runs at 714 MHz at 0.35 V and at 659 MHz with vctrl at 0 V, so no setting of the ring gives 600 MHz (doc/notes/duty-ring-reach.md).
