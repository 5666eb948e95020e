# Transistor loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/oshspur.toml`) closes the loop on transistors from a preset band and vctrl, releases it with the reference 0.5 ns late, and compares the response with the behavioural model. At tt the whole analog top `cells/pll.spice` runs as transistors with the booster engaged. At ss and ff the whole top would take over 30 CPU minutes, so the bench uses the specification's two-run form. Every figure comes from the schematic (hand-written cells with estimated wire loads), except the model's step response.

Every static code (N, band, taps, phase selects, trim, gain, mode bits) comes from a source behind 500 ohm. The reference is a 50 MHz pulse with 100 ps edges behind 200 ohm and 50 fF, and the supply is a source at the corner's voltage.

| Corner | N | Target | Whole-loop run | Two-run form |
|---|---|---|---|---|
| tt | 14 | 700 MHz | 0.75 us from a 0.5 ns step | |
| ss | 15 | 750 MHz | `make loop-full` only | settling run and ten cycles |
| ff | 13 | 650 MHz | `make loop-full` only | settling run and ten cycles |

## Preset from the ring alone

The band and vctrl are found from short runs (55 ns) of independent copies of the ring and bias cells, each with its own held vctrl and band code and the top's wire loads on its phases. The frequency is measured on ph0 over the 35 ns after 20 ns. These decks, the timing run and the ten transistor cycles take 50 time steps a VCO cycle at tt and ss and 100 at ff, where the longer step makes Newton creep on the ring's restore latches (doc/notes/ff-cold-time-step.md). The settling run keeps 50.

- Three bands are run at mid window. Where the band nearest the target is at the edge of those scanned, the next scan is centred on the band that a straight line through the scanned bands puts at the target.
- The band whose mid-window frequency is nearest the target is kept. Three points of vctrl around the estimate from a Kvco/f of 0.25 per volt are fitted by a parabola, which gives vctrl at the target.
- Check runs at that vctrl and 30 mV either side give the frequency and the local Kvco. They are repeated, with a Newton step, until the ring is within 0.1 % of the target. A tighter tolerance is not useful, because the 35 ns measured in each short run leave the frequency uncertain by about 0.08 % at ff (doc/notes/loop-preset-tolerance.md).

A timing run of the whole top at that band and vctrl, with the pump and reference held off, gives the feedback edges and the top's own frequency (`top_preset_error_pct`, the top against the target). The loop run repeats that deck exactly up to the release. The pump is enabled 3 ns after the second-last feedback edge and the reference starts 0.5 ns after the last one (doc/notes/loop-restart-alignment.md).

## Whole transistor loop at tt

The run lasts 0.75 us after the first reference edge at 50 time steps a VCO cycle (trap, KLU). The tt loop settles within 40 ps of its final error by 0.4 us, so the last 16 cycles see the settled loop. `lock_error_ps` is the largest magnitude of fb - ref over the last 16 reference cycles. The same run also gives the counts and the charge sign of the own rows over its first ten reference cycles.

## Two-run form at ss and ff

- Settling run (`run_settling = 1`). The detector, both booster converter cells, pump, filter and bias are transistors. The ring, feedback divider and firing taps are the model's behavioural ring (`model/ring.va` through `model.behaviour.ring_subcircuit`), fitted by `model.fit.fit_blocks` to block runs at the same corner in the same bench. The top is `cells/pll.spice` with the ring, divider, firing timing and output buffer taken out, and with the wire loads of the nets that remain. The ring model is preset to the vctrl at which the fitted map gives the target, and its first fb edge is placed by an initial condition. The release is the same 0.5 ns step, and the run lasts 0.9 us. lock_error_ps and peak_error_ns come from this run.
- Ten cycles (`run_cycles = 1`). The whole transistor top from the ring-only preset, with the reference starting 0.2 ns after a feedback edge, for ten reference cycles. The own rows and band_ripple_uv come from this run.

## Step comparison with the model

`model.behaviour.step_response` runs the behavioural loop from the same band, the vctrl of the fitted map at the target and the transistor run's own first error. The linear loop's gain is then fitted by least squares to every reference cycle of each run (doc/model.md), and `step_error_pct` is the largest of three differences in percent: the model's fitted gain against the transistors', and each against the linear loop's own gain of 1. The transistor side is the whole loop at tt and the settling run at ss and ff.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| lock_error_ps | whole loop (tt), settling (ss, ff) | largest abs(fb - ref) over the last 16 reference cycles |
| peak_error_ns | the same | largest abs(fb - ref) over the run |
| first_error_ps | the same | fb - ref at the first reference edge, about -500 ps |
| step_error_pct | the same against the model | largest difference of the loop gains fitted to both runs and of the linear loop's, in percent |
| gain_transistor, gain_model | the same against the model | loop gain, over the linear loop's, fitted to each run |
| fire_count_min, fire_count_max | whole loop (tt), ten cycles (ss, ff) | fewest and most rising edges of `fire` in a reference cycle, over ten cycles |
| period_count_min, period_count_max, periods_ok | the same | ph0 periods in each feedback cycle, and 1 when every cycle holds exactly N |
| filter_charge_fc, cycles_mean_error_ps, charge_sign_ok | the same | net charge into C1 and C2 over the ten cycles, the mean phase error, and 1 when both have the same sign |
| band_ripple_uv | whole loop (tt, last 16 cycles), ten cycles (ss, ff) | peak-to-peak 50 MHz tone on ibvco |
| loop_power_mw | whole loop (tt) | supply power over the last 16 cycles, for information (the power row belongs to the in-lock bench) |
| cpu_minutes | every run of the bench | CPU time of the script and every ngspice run it started |

A reference late by 0.2 ns is a negative phase error, so the pump must take charge off the filter and the charge must be negative. The charge is C1 times the change of the voltage on C1 plus C2 times the change of vctrl, between 1 ns before the first and the eleventh reference edge.

## Results

Every figure below comes from the schematic, from the sign-off run of commit 5c353df (`signoff run signoff/oshspur.toml` in `.ci/run` on a clean clone). The tt run lasts 0.75 us. The ff preset, timing and ten-cycle decks ran at 100 time steps a VCO cycle, the others at 50.

| Figure | tt (whole loop) | ss (settling, ten cycles) | ff (settling, ten cycles) | Limit |
|---|---|---|---|---|
| band, preset vctrl (V) | 4, 0.8132 | 8, 0.9013 | 1, 0.8727 | |
| Kvco at the preset (MHz/V) | 187.0 | 172.6 | 198.5 | |
| top_preset_error_pct | -0.019 | 0.003 (ten cycles) | 0.004 (ten cycles) | |
| first_error_ps | -508.3 | -507.0 | -504.4 | |
| peak_error_ns | 0.508 | 0.507 | 0.504 | at most 1.0 |
| lock_error_ps | 9.1 | 25.7 | 36.8 | at most 150 |
| fire_count_min, fire_count_max | 4, 4 | 4, 4 | 4, 4 | 4 |
| period_count_min, period_count_max | 14, 14 | 15, 15 | 13, 13 | N |
| cycles_mean_error_ps, filter_charge_fc | -263.2, -68.1 | -131.5, -31.2 | -71.2, -27.7 | same sign |
| charge_sign_ok | 1 | 1 | 1 | 1 |
| band_ripple_uv | 0.0003 | 0.0005 | 0.0002 | at most 40 |
| step_error_pct | 14.22 | 11.97 | 17.01 | at most 20 |
| loop_power_mw | 5.50 | | | |
| cpu_minutes | 20.3 | 12.7 | 18.6 | |

The lock rows, the loop's step range, the counts and the model agreement hold at every corner. The band-bias ripple is a few nV because the supply is ideal, so the figure is printed as it is (`as_printed`).

The tt loop is plotted in doc/plots/lock.png, drawn by tools/plot_lock.py (as in `make plots`) from the hand run `python3 benches/loop.py --corner tt` on the cells of commit d1632c9 (schematic): lock_error_ps 10.3, step_error_pct 14.14. Before the pump kept its bias while disabled (doc/notes/cp-enable-biased.md), vctrl dipped between 0.07 and 0.15 us and held the error near -500 ps for three cycles (doc/notes/inlock-pump-start.md); that dip is gone.

## CPU time

The CPU minutes are those that the bench prints, the script and every ngspice run it started. In the sign-off run of 5c353df the bench took 20.3 minutes at tt, 12.7 at ss and 18.6 at ff (22.6, 14.3 and 28.5 in the run of d1632c9). The ring preset runs one deck a ring (doc/notes/ring-preset-single-decks.md). At 50 steps a cycle the ff runs needed about twice the Newton iterations a time point of tt, from the restore latches of the vco cell at -40 C, and their edges carried a numerical error. The ff decks with the transistor ring now take 100 steps, which costs less there (doc/notes/ff-cold-time-step.md).

## Full loop at ss and ff

`make loop-full` runs the whole transistor loop for 2 us from a 0.5 ns step at ss and ff and records each run in doc/runs/loop_full_ss.txt and doc/runs/loop_full_ff.txt, failures included. It last ran on the cells of commit 1e37f30, before the pump kept its bias while disabled: lock 46.5 ps at ss and 20.5 ps at ff, at 48.6 and 133.2 CPU minutes. It has not been rerun on the current cells.
