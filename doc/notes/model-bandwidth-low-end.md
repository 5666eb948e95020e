# model: bandwidth under 1.5 MHz at the low end of the reachable span

The model bench (`python3 benches/model.py --corner C`) reads 1.496, 1.612 and 1.471 MHz at tt, ss and ff, each at the bottom of the vctrl span that a lock can reach (vpre less half a band step and a 6% drift, about 0.5 to 0.6 V). The highest figure is 2.07 MHz and the phase margin is at least 61 degrees, so only bandwidth_min is missed, at tt and ff.

- The ring's Kvco/f rises with vctrl, so it is lower at the bottom of the span than the trim reads it between the presets. The loop gain there is 0.78 to 0.79 of its design value at tt and ff, under the 0.82 that the budget allows.
- The trim counts between the bias cell's presets (0.37 to 1.42 V at tt, 0.39 to 1.49 V at ff), not the 0.35 to 1.45 V the logic assumes, so it sets the gain for the mean slope of a span other than the one it was sized for.

An earlier state of the ring read 1.445, 1.398 and 1.391 MHz with loop gains of 0.74 to 0.77. Nothing in the model was changed to reach the row, since the figures follow the cells. The budget needs at least 0.82 at the worst end, which a tuning curve within the plan's 7% of its mid-window Kvco/f would hold.

The loop gains above were read with a pump fit that lost about 14% of the bias current to a stand-in diode. doc/notes/trim-booster-mode-gain.md gives the figures without it.
