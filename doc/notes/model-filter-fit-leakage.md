# model: filter fit failed on the preset switches' leakage

In the sign-off run of 12c2414 the planted fault model_c1_tiles (C1 of 7.5 pF) was not caught. At ss the model bench stopped in its filter fit ("does not fit a series R1-C1 branch beside C2 within 2 %"), so phase_margin gave an error there instead of a failure. The tt and ff runs read 36.7 and 38.1 degrees.

The `.ac` run of lpf at ss and 125 C shows about 1.6 nS of conductance at 1 kHz, the leakage of the off preset switches (LVT halves since the crossings). At 1 kHz that is 2.6 % of the admittance of a 7.5 pF C1, more than the fit's 2 % bound. With the design's 30 pF it was 1.1 %.

Fix: the sweep starts at 10 kHz, where the leak is under 0.3 % of the admittance even with the small C1. The bound was not widened. `python3 benches/model.py --corner C` printed the same figures as before at tt, ss and ff, and the patched copy read a phase margin of 37.75 degrees at ss. The fault runs of `signoff run --only faults` on a clean clone of 8ee6e21 each failed their row.
