# Reading the results

These notes explain how some rows of the results table (README.md, doc/datasheet.md) are made. Figures quoted here come from the clean-clone sign-off run of commit b313186 (`.ci/run`, 99.5 CPU minutes with its fault reruns and 4.1 for signoff/booster_conv.toml, 22 minutes on 8 cores) unless another run is named. The run of f96a5f7 gave the same values except the timed model_speed, in 95.9 and 4.0 CPU minutes and 21 minutes.

## Bandwidth and model agreement

Rows bandwidth_min and bandwidth_max are the closed-loop -3 dB bandwidth of the jitter transfer, the frequency where |L/(1 + L)| falls 3 dB below its low-frequency value (doc/model.md), not the open-loop crossover where |L| = 1. With a phase margin near 60 degrees |L/(1 + L)| is still about 1 at the crossover, so the crossover lies below these figures. Both rows read the model bench's figure bw_mhz, which the bench prints twice, for the lowest and the highest bandwidth of the reachable span, so each row holds both ends. The linear loop behind them takes the charge per second of phase error that the detector, converters and pump deliver together in lock. With the detector's reset held back until both outputs have risen, the lock widths (250 to 460 ps) clear the pump's turn-on, and that rate is 1.05 to 1.12 times the pump's DC current (doc/notes/pfd-reset-delay.md). Before that change it was 2.6 to 3.0 times, and both bandwidth rows and the phase margin were missed.

The crossing configuration judges the same rows and trim_residue at its five crossings. With the four-bit gain trim the bandwidth rows and the phase margin are met at slow_cold, bandwidth_max misses at the two fast hot crossings, and trim_residue misses at every crossing (doc/runs/crossings.md).

On the 0.5 ns step the transistors' and the behavioural model's responses differ by 7.57, 10.49 and 9.43 % of the step at tt, ss and ff, so model_agreement (20 %) is met and model_gain_agreement (10 %) is missed at ss. What remains is the converters' unequal gains near lock (doc/notes/booster_conv-slope.md).

## Drift after calibration

Rows band_holds_hot and band_holds_cold come from the drift bench at tt, ss and ff, and hold at all three in the clean-clone sign-off run of c2881b7 behind the results table. Each locks the band nearest 700 MHz at one end of the temperature range, at half a band step either side of that band's mid-window frequency, and moves to the other end with vctrl held: from -40 C at 1.89 V to 125 C at 1.71 V and back. The supply moves with the temperature, and its fall offsets most of the ring's rise when hot, so these rows say nothing of a temperature change at a fixed supply. Worked on the vco bench's band maps, at a fixed supply a band chosen at -40 C fails to hold at 125 C from the low landing of the band for 600 MHz at ff and of the bands for 600 and 700 MHz at ss, where the loop would need vctrl below the 0.35 V bottom of the window. The figures and their runs are in doc/vco.md (Drift after lock), and the finding stands on signoff/pending as band_drift_fixed_supply.

## Spurs

The spur rows read the larger of the spur and the floor of its own run. At tt spur_50m (-61.94 dBc) is the spur itself, above its floor of -66.15 dBc. spur_200m at tt and both spurs at ss and ff are the floor of their runs, so the spurs lie at or under those figures. These figures are set by the 50 steps a VCO cycle of the sign-off decks: at 400 steps `make spurs` reads the 50 MHz spur at -102.7 dBc with the booster bypassed and under the -113.7 dBc floor with it engaged (doc/inlock.md, doc/notes/inlock-spur-time-step.md). The sign-off spurs are measured over two settled reference cycles after 18, from a start 0.2 ns off lock whose first ten cycles give the count and charge-sign rows (doc/inlock.md, doc/notes/inlock-window.md).

## Start of the loop decks at ff

At ff the whole top's DC operating point fails while booster_fire's output is free, so the loop and inlock decks hold fire low, and vctrl and the filter zero at the preset, through bench switches for the first nanosecond (doc/notes/loop-ff-start.md). They hold the output buffer's inputs at the rails over that nanosecond too, because with them mid-rail the kit's xhigh_po admits a DC solution with the buffer's gate nodes at tens of volts. Every loop and inlock run stops with an error if a node of its starting point lies outside -0.5 to 2.5 V (doc/notes/outbuf-false-operating-point.md).

## Runs outside sign-off

`make loop-full` ran the whole transistor loop for 2 us from the 0.5 ns step at ss and ff with booster_conv's extraction (doc/runs/loop_full.md, commit 726d689): lock 63.3 ps at ss and 6.0 ps at ff, at 17.1 and 29.5 CPU minutes. `make model-n-sweep` runs the model's lock at N = 12 to 16 at every corner (doc/runs/model_n_sweep.md). `make crossings` runs `signoff` on crossings/crossings.toml, whose corners are five crossings of process, supply, temperature and passive end (doc/runs/crossings.md).

## Jitter

The jitter row is an estimate from simulated sensitivities and device noise (model/noise.py), not a random jitter read from any run.
