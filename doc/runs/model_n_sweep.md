# Model lock over N

`make model-n-sweep` runs the behavioural model's lock from reset, with pll_ctrl co-simulated, at N = 12 to 16 at tt, ss and ff. Each corner uses the blocks that the model bench fitted there (fit/model_fit.json of `signoff sim signoff/oshspur.toml model --corner tt,ss,ff`, which the target runs once when a fit is missing), so no block is fitted again for each N. tools/model_n_sweep.py writes doc/runs/model_n_sweep.txt. Its columns are:

| Column | Source |
|---|---|
| Band and gain code (rule) | the logic's rule on the fitted band map (model/linear.py) |
| Band and gain code (logic) | what the co-simulated logic drives when it asserts lock |
| Lock | lock assertion after the reset release, from a run of at most 40 us that stops 3 us after lock |
| Bandwidth, low and high end | closed-loop -3 dB bandwidth of the linear loop at both ends of the vctrl span that the band reaches |
| Phase margin | the smaller of the two ends |
| Final mean and largest error | fb minus ref at every reference edge of the last 1 us of the run |

A run fails when lock is never asserted or when the largest final error exceeds 150 ps, the model bench's own figure for a settled loop.

## Run of 0cc1a77, with the detector's held-back reset

doc/runs/model_n_sweep.txt holds this run. The fits came from the model bench at tt, ss and ff on the same commit, with booster_conv's extraction and the detector whose reset is held back until both outputs have risen (doc/notes/pfd-reset-delay.md). Every figure is from the behavioural model fitted to the schematic cells and booster_conv's extraction. The sweep itself took 0.86 CPU minutes.

| Corner | Lock (us) | Bandwidth (MHz) | Phase margin (deg) | Largest final error (ps) |
|---|---|---|---|---|
| tt | 26.38 to 26.40 | 1.77 to 2.34 | 60.5 to 60.9 | 10.8 to 12.3 |
| ss | 26.34 to 26.42 | 1.91 to 2.45 | 59.8 to 60.2 | 37.8 to 40.4 |
| ff | 24.60 to 26.42 | 1.69 to 2.25 | 61.4 to 61.8 | 3.8 to 4.7 |

Every run locked and settled. Lock time holds the 30 us row, and bandwidth (1.5 to 2.5 MHz) and phase margin (at least 45 degrees) hold at every N and corner. The logic's choice differs from the rule twice, both at N = 16: gain code 3 against 4 at tt, and band 3 against 4 at ff.

The run of 18d457b below, with the earlier detector, is kept for comparison.

## Run of 18d457b

The fits came from the model bench at tt, ss and ff on commit 956c992, whose cells, model and model bench are those of 18d457b. booster_conv was simulated from its extraction there, as in sign-off. Every figure is from the behavioural model fitted to the schematic cells and booster_conv's extraction. The sweep itself took 0.88 CPU minutes, and the model bench 3.95, 3.81 and 4.75 CPU minutes at tt, ss and ff.

| Corner | Lock (us) | Bandwidth (MHz) | Phase margin (deg) | Largest final error (ps) |
|---|---|---|---|---|
| tt | 26.38 to 26.40 | 4.62 to 5.59 | 42.2 to 43.3 | 13.3 to 14.2 |
| ss | 26.34 to 26.42 | 5.40 to 6.29 | 37.0 to 37.9 | 19.4 to 20.5 |
| ff | 24.60 to 26.42 | 5.23 to 6.35 | 41.0 to 42.6 | 10.8 to 11.3 |

Every run locked and settled. Lock time holds the 30 us row at every N and corner, and the final error is a steady offset of the same sign (mean within 0.5 ps of the largest). The bandwidth misses its 2.5 MHz ceiling and the phase margin its 45 degree floor at every N and corner. These are the figures of the sign-off rows bandwidth_max and phase_margin, now shown not to depend on N. The logic's choice differs from the rule twice, both at N = 16: gain code 3 against 4 at tt, and band 3 against 4 at ff (the case of the trim_residue row).
