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
- The in-lock run repeats that deck, enables the pump 3 ns after one feedback edge and starts the reference on the next, so fb and ref are aligned and vctrl is at the target. It runs 100 ns of settling and then 16 reference cycles (320 ns) at 50 time steps a VCO cycle, 100 at ff (doc/notes/ff-cold-time-step.md).
- A floor run holds the ring's vctrl with a source and drives the output buffer from the ring alone, with the same time step and a 50 MHz pulse source on a dummy load so that the time-step pattern repeats at the reference rate as in the top. Its 16 cycles start at 40 ns, once the ring has settled: with no loop it needs no settling of its own.
- Every deck holds the output buffer's inputs low and high over its first nanosecond, and every run stops with an error when its initial transient solution holds a node outside -0.5 to 2.5 V (doc/notes/outbuf-false-operating-point.md).
- The ring preset runs one deck a ring (doc/notes/ring-preset-single-decks.md), at the time step of the in-lock run.

## Spur measurement

The spurs are taken from the edge times of clk_out, both edges, over the 16 cycles (`oshspur/spur.py`). The rising and falling edges are put on a common grid of one period with an offset of their own, so a duty cycle away from 50 % does not read as a spur. The grid and tones at 50, 100, 150 and 200 MHz are fitted together by least squares. A timing tone of peak Δt is a phase modulation of peak φ = 2π f_vco Δt, and its sideband is 20 log10(φ/2) dBc. Edge lists that do not alternate, miss an edge or hold a non-finite value are refused.

As a cross-check, the vctrl tone at 50 and 200 MHz is turned into a sideband through the measured Kvco (β = Kvco · V_peak / f_m, 20 log10(β/2)). That figure covers the ripple on the control voltage only. The edge figure also holds what reaches clk_out by other paths, such as supply and load coupling of the flops on ph0 (design review row 27).

We checked the floor of the edge measurement on the ring and buffer alone at tt. It is set by the time step, because ngspice interpolates each edge between time points.

| Time steps a VCO cycle | Worst tone on clk_out (50 to 200 MHz) |
|---|---|
| 50 | -72.5 dBc |
| 100 | -93.1 dBc |

At 50 steps the floor lies more than 30 dB below the -40 dBc stretch limit, so the bench runs at 50 steps to stay near 15 CPU minutes a corner. At ff it runs at 100, which costs less there: at -40 C the ring's restore latches make Newton creep at the longer step (doc/notes/ff-cold-time-step.md). Every run prints its own floor as `spur_floor_dbc`, the worst of the four tones in the floor run.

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

Every figure below comes from the schematic, from the sign-off run of commit 5c353df (`signoff run signoff/oshspur.toml` in `.ci/run` on a clean clone). The ff decks ran at 100 time steps a VCO cycle, tt and ss at 50.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, preset vctrl (V) | 4, 0.8132 | 8, 0.9013 | 1, 0.8727 | |
| Kvco at the preset (MHz/V) | 187.0 | 172.6 | 198.5 | |
| top_preset_error_pct | -0.019 | 0.003 | 0.004 | |
| first_error_ps | -8.4 | -10.0 | -10.2 | |
| lock_error_ps, mean_error_ps (measured cycles) | 27.2, -6.6 | 60.5, -50.7 | 13.8, -13.1 | |
| spur50_dbc | -70.5 | -74.4 | -85.5 | at most -35 (stretch -40) |
| spur200_dbc | -74.0 | -80.8 | -84.6 | at most -35 (stretch -40) |
| spur50_plain_dbc, spur200_plain_dbc | -73.9, -77.6 | -62.4, -77.3 | -84.7, -84.5 | |
| ph0_spur50_dbc, ph0_spur200_dbc | -72.1, -61.8 | -65.1, -65.7 | -69.7, -71.9 | |
| vctrl_spur50_dbc, vctrl_spur200_dbc | -94.9, -95.7 | -112.2, -102.7 | -127.2, -119.0 | |
| spur_floor_dbc | -64.8 | -69.3 | -78.8 | |
| power_mw | 5.50 | 5.47 | 5.94 | at most 14 (tt) |
| cpu_minutes | 13.9 | 12.5 | 21.3 | |

Both spurs meet the limit and the stretch limit at every corner. Since the pump keeps its bias while pump_en is low (doc/notes/cp-enable-biased.md), the loop stays near lock over the measured cycles: within 27 ps at tt and 14 ps at ff. At ss the mean error over the window is -51 ps and the largest 61 ps, so the loop is still moving there. What holds it off zero was not traced. A hand run with every deck at 100 steps a cycle read the same at ss (-49.8 ps mean, 58.2 ps largest) and -20.3 ps mean at tt (step_convergence on `signoff/pending`, doc/notes/ff-cold-time-step.md). The fit's polynomial terms take the slow part off (doc/notes/inlock-spur-wander.md). Without them the fit reads -62.4 dBc or lower at 50 MHz and -77.3 dBc or lower at 200 MHz. At tt the 200 MHz spur on clk_out lies 12 dB below the same tone on ph0, so the separate restore stage for the output buffer does its work (design review row 27). The ff figures of the run of d1632c9 (-64.5 and -60.5 dBc, 93 ps of error) came from 50-step decks whose edges carried a numerical error (doc/notes/ff-cold-time-step.md).

## CPU time

In the sign-off run of 5c353df the bench took 13.9 CPU minutes at tt, 12.5 at ss and 21.3 at ff, out of 47.7 for its three corners (61.4 in the run of d1632c9, when the ff decks ran at 50 steps a cycle and needed about twice the Newton iterations a time point of tt; doc/notes/ff-cold-time-step.md).
