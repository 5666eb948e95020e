# vco: output restore stage skewed the quadrature phases

The separate restore stage for the output clock (Xrestore_out) takes its input from stage 1, so pos1 and neg1 carried two restore inputs and the other ring nodes one. At tt, band 5 and vctrl = 0.9 V the phases ph0, ph2, ph4 and ph6 were spaced 79, 98, 82 and 101 degrees.

Each of stages 2 to 4 now carries an unused restore stage, so every ring node sees the same load. The spacing became 84, 93, 87 and 96 degrees. The remaining error comes from the 20 fF on ph0 against 12 fF on the other phases and from the twist wire on stage 4. The extra gates cost 11 % of frequency (790 to 705 MHz at that point) and 0.24 mW, and the unit diode was narrowed from 10 to 9 fingers to win the frequency back.

Runs: a working deck of one 30 ns transient (band 5, vctrl = 0.9 V, bench loads, bias cell) at tt, with and without the dummies.
