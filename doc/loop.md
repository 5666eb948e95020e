# Transistor loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/oshspur.toml`) closes the loop on transistors from a preset band and vctrl, releases it with the reference 0.5 ns late, and compares the response with the behavioural model. At tt the whole analog top `cells/pll.spice` runs as transistors with the booster engaged. At ss and ff the whole top would take over 30 CPU minutes, so the specification's two-run form stands in: this bench runs the settling run, and the in-lock bench (doc/inlock.md) runs the ten cycles of the whole transistor top as the first cycles of its own run. Every figure comes from the schematic (hand-written cells with estimated wire loads), except the model's step response, and at ss and ff the settling run's ring, divider and firing taps are the fitted model.

Every static code (N, band, taps, phase selects, trim, gain, mode bits) comes from a source behind 500 ohm. The reference is a 50 MHz pulse with 100 ps edges behind 200 ohm and 50 fF, and the supply is a source at the corner's voltage.

| Corner | N | Target | Whole-loop run | Two-run form |
|---|---|---|---|---|
| tt | 14 | 700 MHz | 0.75 us from a 0.5 ns step | |
| ss | 15 | 750 MHz | `make loop-full` only | settling run here, ten cycles in `inlock` |
| ff | 13 | 650 MHz | `make loop-full` only | settling run here, ten cycles in `inlock` |

## Preset from the ring alone

The whole-loop run (tt, and `--full` at any corner) and the in-lock bench start from a preset found from the ring alone. The band and vctrl are found from short runs (55 ns) of independent copies of the ring and bias cells, each with its own held vctrl and band code and the top's wire loads on its phases. The frequency is measured on ph0 over the 35 ns after 20 ns. These decks and the whole-top runs take 50 time steps a VCO cycle at tt and ss and 100 at ff, where the longer step makes Newton creep on the ring's restore latches (doc/notes/ff-cold-time-step.md). The settling run keeps 50.

- Three bands are run at mid window. Where the band nearest the target is at the edge of those scanned, the next scan is centred on the band that a straight line through the scanned bands puts at the target.
- The band whose mid-window frequency is nearest the target is kept. Three points of vctrl around the estimate from a Kvco/f of 0.25 per volt are fitted by a parabola, which gives vctrl at the target.
- Check runs at that vctrl and 30 mV either side give the frequency and the local Kvco. They are repeated, with a Newton step, until the ring is within 0.1 % of the target. A tighter tolerance is not useful, because the 35 ns measured in each short run leave the frequency uncertain by about 0.08 % at ff (doc/notes/loop-preset-tolerance.md).

The whole top then starts at that band and vctrl with the pump enable and the reference held low, and places both from its own feedback edges within the same deck. The `.control` block stops the transient at the first feedback edge after 20 ns and enables the pump 3 ns later. It stops again at the next feedback edge and starts the reference 0.5 ns after it, and the run ends 0.75 us after the reference starts. Both sources keep their 100 ps edges behind 500 and 200 ohm. The edges, the pump start and the reference start are written beside the waveforms (`loop.start`), and the bench checks them against the feedback edges of the waveform to 1 ps. `top_preset_error_pct` is the top's own frequency on ph0 between those two feedback edges, against the target (doc/notes/loop-release-in-deck.md).

## Whole transistor loop at tt

The run lasts 0.75 us after the first reference edge at 50 time steps a VCO cycle (trap, KLU). The tt loop settles within 40 ps of its final error by 0.4 us, so the last 16 cycles see the settled loop. `lock_error_ps` is the largest magnitude of fb - ref over the last 16 reference cycles. The run also prints the counts and the charge sign over its first ten reference cycles and the band-bias ripple over its last 16, for information. The rows read those figures from the in-lock bench at every corner.

## Settling run at ss and ff

The settling run (`run_settling = 1`) keeps the detector, both booster converter cells, pump, filter and bias as transistors. The ring, feedback divider and firing taps are the model's behavioural ring (`model/ring.va` through `model.behaviour.ring_subcircuit`), fitted by `model.fit.fit_blocks` to block runs at the same corner in the same bench. The top is `cells/pll.spice` with the ring, divider, firing timing and output buffer taken out, and with the wire loads of the nets that remain. The band is the one whose fitted mid-window frequency lies nearest the target, by the rule of the ring-only preset, and the ring model is preset to the vctrl at which the fitted map gives the target. Its first fb edge is placed by an initial condition. The release is the same 0.5 ns step, and the run lasts 0.9 us. lock_error_ps and peak_error_ns come from this run. At ss and ff the bench runs no deck of the whole transistor top, so it needs no ring-only preset there.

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
| fire_count_min, fire_count_max, period_count_min, period_count_max, periods_ok | whole loop (tt) | counts over the first ten reference cycles, as in the in-lock bench, for information |
| filter_charge_fc, cycles_mean_error_ps, charge_sign_ok | whole loop (tt) | charge and sign over those cycles, for information |
| band_ripple_uv | whole loop (tt) | peak-to-peak 50 MHz tone on ibvco over the last 16 cycles, for information |
| loop_power_mw | whole loop (tt) | supply power over the last 16 cycles, for information (the power row belongs to the in-lock bench) |
| band, model_vctrl, model_kvco_mhz_per_v | settling (ss, ff) | band and vctrl of the settling run, and the fitted map's Kvco there |
| cpu_minutes | every run of the bench | CPU time of the script and every ngspice run it started |

The counts and the charge are measured as in the in-lock bench. From a 0.5 ns late reference the charge must be negative.

## Results

The figures below come from hand runs of this bench on the cells of commit a57c2a9 (`python3 benches/loop.py --corner C --out build/run/loop_C`). The tt run is the whole transistor loop (schematic), 0.75 us long, with its preset decks at 50 time steps a VCO cycle. That run still placed the reference from a separate timing run of the top. The ss and ff runs are the settling run, whose detector, converters, pump, filter and bias are schematic and whose ring, divider and firing taps are the model fitted at the corner.

| Figure | tt (whole loop) | ss (settling) | ff (settling) | Limit |
|---|---|---|---|---|
| band, vctrl (V) | 4, 0.8132 (ring preset) | 8, 0.9005 (fitted map) | 1, 0.8705 (fitted map) | |
| Kvco there (MHz/V) | 187.0 | 171.8 | 198.5 | |
| top_preset_error_pct | -0.019 | | | |
| first_error_ps | -508.3 | -507.0 | -504.4 | |
| peak_error_ns | 0.508 | 0.507 | 0.504 | at most 1.0 |
| lock_error_ps | 9.1 | 25.6 | 23.6 | at most 150 |
| step_error_pct | 14.22 | 11.97 | 17.01 | at most 20 |
| fire_count_min, fire_count_max | 4, 4 | | | information |
| period_count_min, period_count_max | 14, 14 | | | information |
| cycles_mean_error_ps, filter_charge_fc | -263.2, -68.2 | | | information |
| band_ripple_uv | 0.0003 | | | information |
| loop_power_mw | 5.50 | | | |
| cpu_minutes | 20.3 | 6.0 | 6.7 | |

The lock rows, the loop's step range and the model agreement hold at every corner. The counts, the charge sign and the band-bias ripple of the rows are in doc/inlock.md. The sign-off run of 5c353df read the same tt figures and, at ss and ff, the same first and peak errors and step errors, but 25.7 and 36.8 ps of lock error against 25.6 and 23.6 ps here. The settling decks are built from the same band and fitted vctrl as then, and the difference was not traced.

The tt loop is plotted in doc/plots/lock.png, drawn by tools/plot_lock.py (as in `make plots`) from the hand run `python3 benches/loop.py --corner tt` on the cells of commit d1632c9 (schematic): lock_error_ps 10.3, step_error_pct 14.14. Before the pump kept its bias while disabled (doc/notes/cp-enable-biased.md), vctrl dipped between 0.07 and 0.15 us and held the error near -500 ps for three cycles (doc/notes/inlock-pump-start.md); that dip is gone.

## CPU time

The CPU minutes are those that the bench prints, the script and every ngspice run it started. In the sign-off run of 5c353df the bench took 20.3 minutes at tt, 12.7 at ss and 18.6 at ff, when ss and ff also ran the ring-only preset, a timing run and the ten cycles of the whole top. The hand runs above took 20.3, 6.0 and 6.7. At ss the block fit took 2.3 minutes and the settling run 3.9. The ring preset runs one deck a ring (doc/notes/ring-preset-single-decks.md). At 50 steps a cycle the ff runs needed about twice the Newton iterations a time point of tt, from the restore latches of the vco cell at -40 C, and their edges carried a numerical error. The ff decks with the transistor ring now take 100 steps, which costs less there (doc/notes/ff-cold-time-step.md).

## Full loop at ss and ff

`make loop-full` runs the whole transistor loop for 2 us from a 0.5 ns step at ss and ff and records each run in doc/runs/loop_full_ss.txt and doc/runs/loop_full_ff.txt, failures included. booster_conv is simulated from its extraction there, as in sign-off. On the cells of commit 726d689, with the detector's held-back reset, it locked to 63.3 ps at ss and 6.0 ps at ff, at 17.1 and 29.5 CPU minutes (doc/runs/loop_full.md compares them with the earlier runs).
