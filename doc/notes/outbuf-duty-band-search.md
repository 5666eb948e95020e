# outbuf: band search of the duty bench

The first band search measured each probe over 5.5 periods of the last frequency it had read. At ff with the present ring, band 8 ran at 1.04 GHz at mid window and the search jumped to band 1 (666 MHz), whose fourth rising edge then fell outside the window. The measure failed and kept its old value, so the search walked down to band 0 and vctrl 0.35 V on a stale 1.04 GHz. In an earlier run the secant steps on vctrl near the top of the window also ended at 814.7 MHz after five probes (ff, 800 MHz, band 15).

Each probe now lasts 5.5 periods of 85 % of the frequency expected at the new setting (from the band ratio, or the target for a vctrl step). Once probes lie on both sides of the target the next vctrl is interpolated between the nearest two. A run of the search alone ended within 0.5 % of both targets at tt, ss and ff in four to seven probes.
