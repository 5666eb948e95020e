# In-lock bench

The in-lock bench (`benches/inlock.py`, bench `inlock` of `signoff/oshspur.toml`) runs the whole transistor top `cells/pll.spice` in lock with the booster engaged and measures the spurs on clk_out and the supply power of the macro. Every figure comes from the schematic (hand-written cells with estimated wire loads).

| Corner | N | Target |
|---|---|---|
| tt | 14 | 700 MHz |
| ss | 15 | 750 MHz |
| ff | 13 | 650 MHz |

## Procedure

- The band and vctrl are found from short runs of the ring and bias cells alone, exactly as in the loop bench (doc/loop.md). The ring's Kvco at that point is measured from two runs 30 mV either side.
- A timing run of the whole top with the pump and reference held off gives the feedback edges.
- The in-lock run repeats that deck, enables the pump 3 ns after one feedback edge and starts the reference on the next, so fb and ref are aligned and vctrl is at the target. It runs 100 ns of settling and then 16 reference cycles (320 ns) at 50 time steps a VCO cycle.
- A floor run holds the ring's vctrl with a source and drives the output buffer from the ring alone, with the same time step and a 50 MHz pulse source on a dummy load so that the time-step pattern repeats at the reference rate as in the top. Its 16 cycles start at 40 ns, once the ring has settled: with no loop it needs no settling of its own.
- Every deck holds the output buffer's inputs low and high over its first nanosecond, and every run stops with an error when its initial transient solution holds a node outside -0.5 to 2.5 V (doc/notes/outbuf-false-operating-point.md).
- The ring preset runs one deck a ring (doc/notes/ring-preset-single-decks.md).

## Spur measurement

The spurs are taken from the edge times of clk_out, both edges, over the 16 cycles (`oshspur/spur.py`). The rising and falling edges are put on a common grid of one period with an offset of their own, so a duty cycle away from 50 % does not read as a spur. The grid and tones at 50, 100, 150 and 200 MHz are fitted together by least squares. A timing tone of peak Δt is a phase modulation of peak φ = 2π f_vco Δt, and its sideband is 20 log10(φ/2) dBc. Edge lists that do not alternate, miss an edge or hold a non-finite value are refused.

As a cross-check, the vctrl tone at 50 and 200 MHz is turned into a sideband through the measured Kvco (β = Kvco · V_peak / f_m, 20 log10(β/2)). That figure covers the ripple on the control voltage only. The edge figure also holds what reaches clk_out by other paths, such as supply and load coupling of the flops on ph0 (design review row 27).

We checked the floor of the edge measurement on the ring and buffer alone at tt. It is set by the time step, because ngspice interpolates each edge between time points.

| Time steps a VCO cycle | Worst tone on clk_out (50 to 200 MHz) |
|---|---|
| 50 | -72.5 dBc |
| 100 | -93.1 dBc |

At 50 steps the floor lies more than 30 dB below the -40 dBc stretch limit, so the bench runs at 50 steps to stay near 15 CPU minutes a corner. Every run prints its own floor as `spur_floor_dbc`, the worst of the four tones in the floor run.

## Figures

| Figure | Meaning |
|---|---|
| spur50_dbc, spur200_dbc | sidebands at 50 and 200 MHz on clk_out from both edges (spur100_dbc and spur150_dbc for information) |
| ph0_spur50_dbc, ph0_spur200_dbc | the same measurement on ph0, which clocks the divider and the firing timing |
| vctrl_ripple50_uv, vctrl_ripple200_uv | peak-to-peak tone of vctrl over the 16 cycles |
| vctrl_spur50_dbc, vctrl_spur200_dbc | sidebands predicted from those tones and Kvco |
| spur_floor_dbc | worst tone of the floor run |
| power_mw | mean supply power of the whole macro over the 16 cycles |
| first_error_ps, lock_error_ps, mean_error_ps | phase error (fb - ref) at the first reference edge, and largest and mean over the 16 cycles |
| cpu_minutes | CPU time of the script and every ngspice run |

## Results

Every figure below comes from the schematic, from `python3 benches/inlock.py --corner C --out build/run/loop/inlock_C` on the cells of the tree at the time of the run (tt started 15:41 UTC, ss 15:22).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, preset vctrl (V) | 4, 0.8202 | 8, 0.9352 | not run | |
| first_error_ps | -11.8 | -12.0 | | |
| lock_error_ps, mean_error_ps (measured cycles) | 344.1, 161.5 | 282.1, 61.9 | | |
| spur50_dbc | -61.4 | -65.8 | | at most -35 (stretch -40) |
| spur200_dbc | -72.2 | -73.4 | | at most -35 (stretch -40) |
| spur50_plain_dbc, spur200_plain_dbc | -41.9, -52.4 | -41.8, -53.3 | | |
| ph0_spur50_dbc, ph0_spur200_dbc | -61.6, -63.6 | -67.2, -63.5 | | |
| vctrl_spur50_dbc, vctrl_spur200_dbc | -78.7, -84.4 | -74.0, -88.3 | | |
| spur_floor_dbc | -69.1 | -70.5 | | |
| power_mw | 5.09 | 4.88 | | at most 14 (tt) |
| cpu_minutes | 20.1 | 18.2 | | |

Both spurs meet the limit and the stretch limit at tt and ss. The 200 MHz spur on clk_out lies at the floor of the measurement at both corners, while on ph0 it is 5 to 10 dB higher (-63.6 dBc at both corners), so the separate restore stage for the output buffer does its work (design review row 27). The 50 MHz spur on clk_out lies 4 to 8 dB above the floor, and is the same on ph0. The vctrl cross-check predicts lower spurs than the edges, as expected when part of the modulation reaches the clock by other paths than the control voltage.

The loop was not settled over the measured cycles at either corner. The start-up of the blocks behind pump_en pulls vctrl about 18 mV down soon after the release (doc/notes/inlock-pump-start.md), and the resulting phase excursion of up to 350 ps is still dying out in the window. The spur figures take that wander out with the polynomial terms of the fit (doc/notes/inlock-spur-wander.md). The plain fit reads -41.8 and -41.9 dBc at 50 MHz, which still meets the limit.

The bench was not run at ff for this version. The whole top needs about 11 Newton iterations a time point at ff against 4.6 at tt and ss, so it costs about 4.8 s of CPU a simulated nanosecond, and the in-lock run would take about 45 CPU minutes there. The ff row stays open until the cause of the slow convergence is found or the run is shortened.

## CPU time

At ss the bench took 18.2 CPU minutes with seven or eight other simulations on the machine: the ring preset about 3.5, the timing run 1.5, the in-lock run 11.4 (470 ns) and the floor run 2.1. At tt it took 20.1 minutes.
