# vco: Kvco/f flatness over the window

The first ring's tuning NMOS (nfet_01v8, 75 kohm of xhigh_po) was near cut-off below about 0.5 V, so the bottom fifth of the window was flat. The row vco_kvco_flat asks for Kvco/f within 7 % of its mid-window value over 0.35 V to vdd - 0.35 V in every band. The flat bottom is gone, but the row is still missed, at 8.3 % (tt), 9.0 % (ss) and 12.4 % (ff) with the cell as it stands (the last attempt below). These are the attempts:

- A native NMOS (nfet_03v3_nvt) in place of the tuning NMOS. Its source follows vctrl within about 0.02 V, while the unit node sits near 0.72 V because the PMOS unit diode needs about 1.1 V. The device would leave saturation above about 0.8 V of vctrl, so it was dropped after a DC check.
- An LVT NMOS (W 40 um) with 78 kohm. Its slope at 0.4 V was half the full value at 27 C and a third at -40 C, so the knee stayed near 0.45 V, inside the window.
- A native follower, 57 kohm of n+ diffusion and a native diode mirrored into the unit node. The knee moved below the window, but the current is linear in vctrl, so Kvco/f fell from 0.36 to 0.22 per volt across the window at band 7 and tt (31 %).
- The same with a second, degenerated LVT branch. It reaches its resistor's slope by mid window and adds nothing above, and Kvco/f still fell at the top.
- The linear native part (40 kohm) with a long square-law NMOS (L 8 um) folded into the unit node. The long device's slope levels off at the top, and Kvco/f fell 8 to 10 % there: 16.3 % (tt), 22.6 % (ss) and 16.2 % (ff) in the worst band. An LVT PMOS fold, tried to rule out drain headroom, changed nothing.
- An NMOS standing on a diode was added, which starts near 1 V and lifts the top of the window: 10.3 % (tt), 7.6 % (ss) and 11.4 % (ff). The target bands read 6.5 %, 5.9 % and 11.3 %.
- A stronger linear part (33 kohm) lifted the bottom at tt but pushed the top bands down at ss: 11.8 % (tt), 19.7 % (ss) and 15.0 % (ff). It was reverted.
- The tuning part at four times its current (natives m 8, 10 kohm) through its own PMOS unit diode and its own DAC legs, with the square-law part folded into the same diode. In the held-rail DC deck the rail current's relative slope at 0.4 V fell to 6 % below its mid-window value, against 9 % before, and the low bands lost most of their bottom droop: 8.3 % (tt), 9.0 % (ss) and 12.4 % (ff) in the worst band, with the target bands at 3.1 %, 3.8 % and 8.3 %. With the tuning legs at W 1 um instead of 2 um the top bands compressed at ss (17.8 %), because those legs ran at twice the fixed legs' current density. A degenerated tuning mirror (n+ diffusion in the sources) made every band 13 to 18 % low at the bottom of the window and was dropped (doc/notes/vco-feed-noise.md).

What remains is the temperature dependence of the late NMOS's start (about 1 V at 27 C), which comes later at -40 C and earlier at 125 C, and the top bands (12 to 15), whose readings also carry the bench's measurement noise. A start that tracks the ring's own threshold shift is the next step.

Runs: working decks of the unit current against vctrl (DC) and of bands 0, 5, 7, 13 and 15 at seven to eleven vctrl points (transient), at tt with the bias cell, and `signoff sim -j 1 signoff/oshspur.toml vco --corner tt,ss,ff` for each figure of the last four attempts.
