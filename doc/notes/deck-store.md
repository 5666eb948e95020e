# Deck store: each deck of a sign-off run is simulated once

Several benches ran the same decks at a corner. The model and loop benches both ran the eight block-fit decks (2.6 to 4.9 CPU minutes a corner), the loop and in-lock benches both ran the ring preset and the top's timing run at tt, and the planted fault model_r1_type reran every deck of the model bench at three corners, although only the filter fit, the preset fit, the lock runs and the top-speed deck hold the faulted cell.

`oshspur.sim.run` now keeps a store under signoff, in the run's own folder (`build/signoff/NAME/decks`, emptied with the run). Before a deck runs, it is keyed by:

- its text, with every project file it includes expanded and pruned to the subcircuits that it instantiates, directly or through other subcircuits, and the run folder's path taken out;
- the path, size and time of every kit file it includes;
- the content of every other file that its lines name (compiled Verilog-A models, the Verilated logic, data files);
- the .spiceinit and the ngspice binary.

A deck whose key is in the store is not run again: its log and the files that its run wrote are copied into the run folder, and the bench prints `* deck NAME read from the deck store, run in FOLDER`, so each figure still names the run that made it. A lock file per key makes a bench wait while another runs the same deck. A deck that fails is never stored. The rerun of a planted fault (`faults/FAULT/run/spec/...`) reads the main run's store, so it simulates exactly the decks that hold the patched cell.

To share the whole loop, the in-lock bench at tt now takes its figures from the loop bench's whole transistor loop (0.5 ns step, 0.75 us) instead of a run of its own from 0.2 ns: its first ten cycles give the counts and the charge sign, and its last two whole cycles (700 to 740 ns) the spurs and the power. The loop's vectors gained clk_out for this.

`signoff sim signoff/oshspur.toml model loop inlock --corner tt --out build/signoff/store_tt -j 3` (schematic) ran the three benches together:

| Bench at tt | CPU minutes, sign-off run of bd5db01 | CPU minutes, this run | Decks read from the store |
|---|---|---|---|
| model | 8.2 | 7.0 | none (it ran the fits first) |
| loop | 25.5 | 16.1 | the eight fits, six of the nine preset decks, the filter AC run |
| inlock | 12.6 | 0.8 | three preset decks, the timing run, the whole loop |
| sum | 46.3 | 23.9 | |

The machine carried other simulations during both runs, so only the sum's size is meant. Every figure that the loop and model benches print at tt read the same as in the sign-off run of bd5db01 (lock_error_ps 9.1488, gain_transistor 0.5024, gain_model 0.4747, bw 4.493 to 5.463 MHz), except the timed ones: model_speedup read 1179 against 1626, its top deck having run beside other simulations. The in-lock figures moved with the new window: spur50_dbc -65.29 to -63.25 (raw, above the floor now), spur200_dbc -66.15 (on the floor in both), mean_error_ps -23.7 to -4.7, first_error_ps -208.3 to -508.3, cycles_mean_error_ps -83.4 to -263.2, power_mw 5.49 to 5.50.

The first key missed a file named inside brackets, as in `d_source(input_file="edges.txt")`, so an edit of that file would have read a stale run. Tokens are now stripped of brackets and commas before they are looked up, and a test holds it.

Tests in tests/test_sim.py hold a deck read back from another bench's folder, the key's response to an edit of a used and of an unused subcircuit and of a data file, a failed deck that is not stored, the fault rerun's store, and two concurrent runs of one deck that simulate it once.

## Sign-off run

The clean-clone run of commit 1fe5068 (`.ci/run`) took 89.0 CPU minutes with its fault reruns and 13 minutes on 8 cores, and ended SIGNOFF OPEN with its three faults caught. Beside the store it carries the other cuts of the same change: the whole-top decks place their reference from their own feedback edges (doc/notes/loop-release-in-deck.md), the offset bench starts its divider two counts short of N (doc/notes/offset-bench-start.md), the duty bench ends its probes and decisions sooner (doc/notes/duty-bench-cost.md), the model's lock runs step to the ring's edges (doc/notes/model-lock-run-steps.md), the transfer bench's phases are clipped sines (doc/notes/transfer-phase-sources.md), and the chain fit runs at 15 ps steps, which costs more (doc/notes/model-chain-time-step.md).

| Bench | bd5db01 | 1fe5068 |
|---|---|---|
| inlock | 45.4 (tt 12.6, ss 12.1, ff 20.7) | 21.9 (tt 8.6 with the whole loop, ss 5.2, ff 8.1) |
| loop | 42.2 (tt 25.5, ss 7.6, ff 9.1) | 5.3 (tt 0.0, ss 2.3, ff 3.0) |
| offset | 33.8 | 10.6 |
| model | 26.7 | 11.8 |
| duty | 24.6 | 14.8 |
| vco | 11.2 | 7.3 |
| transfer | 9.7 | 1.7 |
| ring_current | 5.0 | 2.6 |
| others | 16.6 | 10.0 |
| benches | 215.1 | 85.9 |
| fault reruns | 26.4 (model_r1_type 24.6) | 3.0 (model_r1_type 1.9) |
| total | 241.5 | 89.0 |
| wall, 8 cores | 57 min | 13 min |

A bench's CPU lands where its decks ran: at tt the loop bench read every deck from the store (0.0), because the in-lock bench ran the whole loop first, and the model fault's reruns read every fit and noise deck from the main run. The machine was faster in the second run. The benches whose decks did not change between the two (vco, ring_current, bias, outbuf, pump, divider, drift, conv, fire, crossings) took 32.5 and 19.8 CPU minutes, a ratio of 1.64, so at the speed of the first run the second would have taken about 146 CPU minutes.
