# model: lock runs spent their time points on source edges and fixed step windows

The model bench runs the behavioural loop from reset five times a corner (N = 12 to 16) and the planted fault model_r1_type runs them again at every corner. In the sign-off run of bd5db01 they took 2.1, 2.3 and 2.6 CPU minutes at tt, ss and ff, about 286 000 accepted time points and 814 000 Newton iterations a run for 29 us of model. The transient's load time was two thirds of its CPU, so the cost follows the iteration count.

We counted the time points of the lock deck at tt, N = 14 (a copy of that run's deck with `wrdata` added). In a reference cycle of the band search there were 155, in lock 473:

- Every corner of a pulse source is a breakpoint, after which ngspice restarts from a tenth of the gap to the next breakpoint or of the last step, and doubles. The 1 ps edges of the reference and of the register clock (which ran for the whole run) cost about 17 points each, four edges a cycle.
- ring.va held the step at 3 ps from 15 ps before to 30 ps after each rising edge of fb and fire. The stride into that window was always rejected, because the bound there was far below the step just taken, and the solver came back by doubling from 3 ps, several times. Each firing cost about 70 points, each fb edge about 45.
- The 500 ps limit of the transient set most of the rest, 40 points a cycle.

ngspice also dropped the breakpoint at the end of the reference's rise at 163 of the 1471 reference edges of that run, all in the band search, and the detector and the logic then saw the edge 50 ps late.

## Changes

- ring.va bounds each step so that the solver arrives 1 ps (`t_land`/2) after the next rising edge of fb or fire, in equal strides of at most `t_stride`, from the phase and the present frequency. The bound never shrinks on the way, so no stride is rejected. The 10 ps RC in front of the adc_bridge is gone, and EDGE_DELAY is now that 1 ps and the bridge's 1 ps.
- The reference is a d_source that reads its edges from the run's reference.txt, so they reach the detector and the logic exactly on time and need no time point of their own.
- The register clock stops after 20 cycles, once CTRL has crossed into the reference domain. Nothing in the reference domain depends on the register domain after that handshake (rtl/pll_ctrl.sv).
- The transient's limit is 2 ns (MAX_STEP). Longer strides landed fb up to 5.6 ps late when vctrl moved during the stride, 2 ns strides up to 2.5 ps.
- Each band bit reaches the ring through 1 kohm and 10 fF. Without it the first step after the logic's band event was a tenth of the last stride, and the ring ran that whole step at its old frequency. At ff, N = 13, fb then stood 185 ps off a run with 50 ps steps after four band changes (the old model 53 ps), and the logic asserted lock one reference cycle early. With the filters it stands within 3.7 ps of that run over the whole band search.

The same `core` serves the loop bench's model step run, so its ring and reference changed alike.

## Time points of one lock run

tt, N = 14, with the fits of the sign-off run of bd5db01, one change after another. CPU is not comparable between rows, since the machine was shared.

| Deck | Accepted points | Rejected | Newton iterations |
|---|---|---|---|
| as run in bd5db01 | 286 367 | 38 868 | 814 067 |
| register clock stopped, reference falling in 2 ns | 228 442 | 39 550 | 675 883 |
| ring lands after each edge, no RC | 123 103 | 8 358 | 325 975 |
| reference from a d_source | 91 244 | 6 108 | 236 327 |
| steps up to 2 ns, band filters | 51 372 | 6 921 | 154 657 |

In lock a cycle now takes about 150 points, most of them in the detector and converter events after the reference edge, and a cycle of the band search about 10.

## Figures before and after

Before is the sign-off run of bd5db01, after is `signoff sim signoff/oshspur.toml model --corner tt,ss,ff -j 2 --out build/sig_model` of this change, both on the schematic. Every other figure the bench prints is the same in both: the fits, the linear loop, jitter_ps, every lock time, band, gain code and trim residue, lock_us and trim_residue_pct.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| settled_n12_ps | 3.9 | 3.8 | 6.3 | 5.7 | 21.8 | 20.6 |
| settled_n13_ps | 4.0 | 3.8 | 6.7 | 6.5 | 21.8 | 20.5 |
| settled_n14_ps | 3.8 | 3.7 | 5.8 | 5.4 | 21.8 | 20.5 |
| settled_n15_ps | 4.9 | 4.8 | 6.9 | 6.5 | 28.1 | 26.7 |
| settled_n16_ps | 3.9 | 3.8 | 7.0 | 6.3 | 21.8 | 20.7 |
| Newton iterations of the five runs | 4 074 643 | 769 155 | 4 082 620 | 733 459 | 4 173 522 | 759 156 |
| model_cpu_s_per_us | 0.860 | 0.173 | 0.937 | 0.133 | 1.096 | 0.154 |
| top_cpu_s_per_us | 1399.3 | 935.6 | 1344.8 | 868.8 | 2453.0 | 1222.8 |
| model_speedup | 1626 | 5414 | 1435 | 6522 | 2237 | 7921 |
| cpu_lock_minutes | 2.11 | 0.43 | 2.29 | 0.33 | 2.63 | 0.38 |
| cpu_minutes | 8.15 | 4.76 | 7.76 | 4.40 | 10.78 | 6.80 |

The top deck did not change, so its CPU shows that the machine ran about 1.5 times faster during the later run. The iterations are the fair measure of the lock runs: 5.3 to 5.6 times fewer.

The settled errors are the largest of 50 cycles, and they move with the resolution at which the detector sees the edges. Run with 400 ps in place of 500 ps steps, the old model read them up to 0.5 ps higher at tt, from 0.6 lower to 0.7 higher at ss, and 1.4 ps lower at ff, N = 15. At ff the old model's error over the last microsecond toggled between 18.8 and 21.8 ps, the 3 ps of its step window at the fb edge, and it printed the upper value. The new model holds 20.5 ps there, as does the new model run with 50 ps steps.

The loop bench's step comparison, run by hand on the fits and transistor phase errors of the sign-off run of bd5db01 (`compare_model` of benches/loop.py, model only):

| Corner | gain_model before | after | old model at 400 ps steps | step_error_pct before | after |
|---|---|---|---|---|---|
| tt | 0.4747 | 0.4750 | 0.4750 | 52.53 | 52.50 |
| ss | 0.4980 | 0.4978 | 0.4981 | 50.20 | 50.22 |
| ff | 0.6407 | 0.6409 | 0.6416 | 38.45 | 38.45 |

`python3 benches/loop.py --corner ss --out build/run/loop_ss` of this change, the whole bench with its own fits and settling run, read the same: every transistor figure as in bd5db01, gain_model 0.4978, settled_model_ps -28.1 (-28.0 before), fit_residual_model_ps 10.1 (10.3), gain_model_vs_transistor_pct 0.56 (0.52) and step_error_pct 50.22 (50.20).

## Weighed and kept

- SETTLED_RUN (3 us). The lock-held part is now about 45 % of a run's points. The settled error still creeps by about 1 ps over the second and third microsecond after lock at tt and ss (from the edges of the run of bd5db01), so a 2 us run would read up to 1.5 ps less (ss, N = 14: 4.3 against 5.8 ps) and at ss, N = 16, 0.9 ps more. Not cut.
- The noise sensitivity deck (84 s at tt): 150 ring cycles at 200 steps a cycle, of which 128 are the kick gaps. The two settled edges after each kick agree within 0.025 ps, against kick shifts of up to 3.4 ps. Fitting only the first of them, which a gap of 3 cycles for the outp and outn kicks would leave, moved jitter_ps by -0.25 %, +0.9 % and -0.3 % at tt, ss and ff (recomputed from the sign-off run's own waveforms). Not cut.
- The pump width run's first set of pulses settles the pump. Its tables read up to 3.5, 4.7 and 6.3 ps apart from the second set's at tt, ss and ff. Kept.
- The pump start-up run (500 ns). Its tables are flat within 2 % from the first slot, but the model holds the last slot's value after the table, and the slots alternate by about 1 %, so a 250 ns run would change the model's pump by up to 1 % for the rest of a lock run. Kept.
- The chain run's step (fit_converters, 30 ps) is not converged: doc/notes/model-chain-time-step.md.
