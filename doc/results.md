# Reading the results

These notes explain how some rows of the results table (README.md, doc/datasheet.md) are made. Figures quoted here come from the clean-clone sign-off run of commit 69fd27c unless another run is named.

## Bandwidth and model agreement

Rows bandwidth_min and bandwidth_max both read the model bench's figure bw_mhz, which the bench prints twice, for the lowest and the highest bandwidth of the reachable span, so each row holds both ends. The linear loop behind them takes the charge per second of phase error that the detector, converters and pump deliver together in lock, 2.0 to 2.6 times the pump's DC current, because the lock widths sit on the pump's turn-on (doc/notes/model-chain-near-lock.md).

On the 0.5 ns step the behavioural model's fitted loop gain is within 2.2 to 7.7 % of the transistors', but both are 0.36 to 0.50 of the linear loop's, so model_agreement is missed on the linear loop's part. Moving the lock widths off the pump's turn-on is part of the circuit redesign that follows once every part of the specification is built (doc/design_review.rst, rows 32 and 42).

## Spurs

The spur rows read the larger of the spur and the floor of its own run. At tt spur_50m (-63.06 dBc) is the spur itself, 3.1 dB above its floor of -66.15 dBc. spur_200m at tt and both spurs at ss and ff are the floor of their runs, so the spurs lie at or under those figures. The spurs are measured over two settled reference cycles after 18, from a start 0.2 ns off lock whose first ten cycles give the count and charge-sign rows (doc/inlock.md, doc/notes/inlock-window.md).

## Start of the loop decks at ff

At ff the whole top's DC operating point fails while booster_fire's output is free, so the loop and inlock decks hold fire low, and vctrl and the filter zero at the preset, through bench switches for the first nanosecond (doc/notes/loop-ff-start.md). They hold the output buffer's inputs at the rails over that nanosecond too, because with them mid-rail the kit's xhigh_po admits a DC solution with the buffer's gate nodes at tens of volts. Every loop and inlock run stops with an error if a node of its starting point lies outside -0.5 to 2.5 V (doc/notes/outbuf-false-operating-point.md).

## Runs outside sign-off

`make loop-full` ran the whole transistor loop for 2 us from the 0.5 ns step at ss and ff (doc/runs/loop_full_ss.txt, loop_full_ff.txt, schematic cells of commit 1e37f30): lock 46.5 ps at ss and 20.5 ps at ff, at 48.6 and 133.2 CPU minutes. It has not been rerun on the present cells. `make crossings` runs `signoff` on crossings/crossings.toml, whose corners are four crossings of process, supply, temperature and passive end (doc/runs/crossings.md).

## Jitter

The jitter row is an estimate from simulated sensitivities and device noise (model/noise.py), not a random jitter read from any run.
