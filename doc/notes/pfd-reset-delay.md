# pfd: a longer reset delay takes the lock widths off the pump's turn-on

bandwidth_max, phase_margin, model_agreement and model_gain_agreement were missed at every corner because the chain of detector, converters and pump gave 2.6 to 3.0 times its DC charge rate per second of error near lock (doc/notes/model-chain-near-lock.md). Design review row 32 names a longer reset delay as the fix, and the linear loop on the fitted blocks picks it over the trim and the filter (doc/notes/loop-gain-candidates.md). We made three attempts on the detector. The third is kept.

## Where the excess gain came from

The chain run of the model bench at tt in the sign-off run of 69fd27c (extracted booster_conv) gives, per cycle, the detector's pulses, the replays and the charge. Between -20 and +20 ps of error the detector's up - dn moved 1.5 ps per ps of error, the replays' up4 - dn4 1.75 ps per ps, and the narrower replays (132 to 173 ps) sat where the pump's charge table rises 1.2 to 2 times faster than its DC current.

The detector's part was not known before. A hand-run deck of the pfd alone (eleven instances with the reference 300 ps early to 300 ps late, 18 fF on each output, run through `sim.run`) shows it:

| pfd | Corner | Narrower pulse at zero error, ps | Detector gain, +-20 ps | +-40 ps | 100 to 300 ps |
|---|---|---|---|---|---|
| as in 69fd27c | tt | 182.7 | 1.454 | 1.389 | 1.015 |
| attempt 1 (0.3 um delay) | tt, ss, ff | 366.0, 555.2, 279.0 | 1.023, 1.008, 1.029 | 1.020, 1.008, 1.022 | 1.001, 1.000, 1.000 |
| attempt 2 (0.2 um delay) | tt, ss, ff | 297.6, 448 (chain run), 252 (chain run) | 1.078, 1.036, 1.049 | 1.067, 1.033, 1.038 | 1.002, 1.002, 1.001 |
| attempt 3 (0.2 um delay, faster outputs) | tt, ss, ff | 336.4, 453.2, 256.4 | 1.012, 1.012, 1.017 | 1.011, 1.011, 1.014 | 1.001, 1.001, 1.000 |

In the old cell the reset reached the later side about 100 ps before that side's output had risen (tt), so the later pulse was cut by an amount that depended on how close the two edges were. The narrower pulse fell from 182.7 ps at zero error to 171 ps at 40 ps. Held back until both outputs are up, the reset ends both pulses alike and the difference follows the error. In the chain run, where the detector drives booster_seq, the narrower pulse still shrinks by about 8 ps from zero to 40 ps of error with every version, and the detector's gain there is 1.02 to 1.03.

## Attempt 1: two 0.3 um inverters

Two inverters of 0.42/0.3 um NMOS and 0.84/0.3 um PMOS between the reset NOR and the enable NOR. The model bench at tt (`signoff sim signoff/oshspur.toml model --corner tt -j 1 --out build/run/a1_model_tt`, 4.12 CPU minutes) read a reset delay of 410 ps, a chain slope of 24.94 uA (1.062 of the DC rate), 1.736 to 2.300 MHz and 60.67 degrees. The transfer bench at ss (build/run/a1_transfer_ss, 0.80 CPU minutes) missed two rows. At N = 16 with the reference 1 ns late the share ended 0.487 ns after the first firing's ramp had crossed the reference level (transfer_share_margin -0.487 ns against 0.833 ns before), and transfer_width read 56.1 ps. The delay at ss, 555 ps, is too long for the booster's share window. Not kept.

## Attempt 2: two 0.2 um inverters

The same inverters at 0.2 um (`signoff sim signoff/oshspur.toml model --corner C -j 1 --out build/run/a1b_model_C`, transfer at ss in build/run/a1b_transfer_ss):

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_delay_ps | 332 | 441 | 253 |
| chain_ratio | 1.077 | 1.138 | 1.123 |
| bw_low_mhz to bw_high_mhz | 1.750 to 2.319 | 1.956 to 2.506 | 1.828 to 2.438 |
| pm_deg | 60.60 | 59.59 | 60.79 |
| cpu_minutes | 4.07 | 3.79 | 4.79 |

transfer at ss held (share margin 0.635 ns, trip margin 0.350 ns, width 46.8 ps). bandwidth_max was missed at ss by 6 kHz.

On top of it we tried C2 at 0.68 pF in place of 1.25 pF. The linear loop on these fits with C2 halved had put the corners at 1.63 to 2.36 MHz. The model bench at tt (build/run/c2_model_tt, 4.09 CPU minutes) read 1.647 to 2.193 MHz and 66.79 degrees, but at ss the model's preset fit missed vctrl by 10.3 % of a step against its 10 % limit, so the bench gave no figure. The lumped switch resistance of the model's preset cannot follow the faster first 40 ns on a smaller C2 (doc/notes/logic-preset-settling.md). C2 was put back.

A third delay, 0.25 um, failed the transfer bench at ss outright. The first fb edge gave a 496 ps dn pulse with no reference edge before it, so the detector's up side had come out of the operating point set, the first fb edge reset it, and the reset, whose release is as slow as its onset, swallowed the first reference edge 1 ns later, so the bench found no up pulse ("no pulse rises within 0.60 ns after 20.731 ns", build/run/d25_transfer_ss).

## Attempt 3: 0.2 um delay and faster output stages (kept)

The first two inverters of each output path (hold to active to activeb) are now twice the size (1/2 um), so each output rises about 40 ps sooner and the reset arrives about 70 ps after it at tt. With the extracted booster_conv (`signoff sim signoff/oshspur.toml model --corner C -j 1 --out build/run/f_model_C`, `transfer --corner C --out build/run/f_transfer_C`):

| Figure | tt | ss | ff | Before (69fd27c), tt, ss, ff |
|---|---|---|---|---|
| reset_delay_ps | 332 | 441 | 255 | 177, 239, 134 |
| lock_width_up_ps, lock_width_dn_ps | 313, 332 | 442, 459 | 250, 251 | 148, 172 at tt |
| chain_slope_code4_ua | 25.34 | 30.11 | 24.67 | 63.93, 86.25, 72.03 |
| chain_ratio | 1.089 | 1.117 | 1.052 | 2.616, 2.962, 2.999 |
| bw_low_mhz to bw_high_mhz | 1.767 to 2.341 | 1.910 to 2.448 | 1.692 to 2.252 | 4.62 to 5.59, 5.40 to 6.29, 5.23 to 6.35 |
| pm_deg | 60.51 | 59.84 | 61.40 | 42.2, 37.0, 41.0 |
| jitter_ps | 29.72 | 32.05 | 35.57 | 20.4, 22.7, 22.2 |
| cpu_minutes | 3.78 | 3.61 | 4.62 | |
| trim_residue_pct, lock_us | 3.56, 26.40 | 2.62, 26.42 | 4.55, 26.42 | unchanged |
| transfer share margin, trip margin (ns), width (ps) | 0.841, 0.674, 18.5 | 0.688, 0.306, 45.2 | 1.212, 0.614, 10.7 | 0.948, 0.704, 17.3; 0.833, 0.353, 32.5; 1.291, 0.644, 20.9 |

bandwidth_min, bandwidth_max and phase_margin are met at every corner. The margin is thinnest at ss, where bw_high_mhz is 2 % under its limit and transfer_trip_margin 2 % over. The chain is now close to a straight line. At tt it gives 22.9 uA per second of error from 80 to 150 ps and 25.3 uA about zero, against 14.9 and 63.9 uA before. What remains of the excess near zero is the converters' (the up replay moves 1.15 ps and the dn replay 0.9 ps per ps of its own pulse there) and the cycle-to-cycle memory of the chain run.

The jitter estimate rises because the loop is now about 2.5 times narrower and filters less of the ring's noise. The jitter row was missed before and belongs to the ring's feed (signoff/pending). model/noise.py still takes each firing's pump width as 0.2 ns, while the lock widths are now 0.25 to 0.46 ns, so its pump part is low by that ratio (white) or its square (flicker).

The rows that the detector also reaches, from `signoff sim signoff/oshspur.toml loop inlock --corner tt -j 1 --out build/run/f_loop_tt` (whole transistor loop, 10.6 CPU minutes) and `offset --corner tt,ss,ff -j 1 --out build/run/f_offset` (18 draws, about 12 CPU minutes):

| Row | Before (69fd27c) | Attempt 3 |
|---|---|---|
| lock, tt, ps | 18.7 | 73.2 |
| step_error_pct (model_agreement, model_gain_agreement), tt | 53.4 | 7.57 (gain_transistor 0.968, gain_model 0.924) |
| spur_50m, spur_200m, tt, dBc | -63.06, -66.15 | -61.94, -66.15 |
| power, tt, mW | 5.642 | 5.650 |
| static_phase, worst of six draws at tt, ss, ff, ps | 371.3, 330.5, 75.2, with 10 of 18 draws giving no figure | 203.3, 219.5, 148.1, every draw giving a figure |

The lock figure is larger because the loop is 2.5 times slower and the 0.5 ns step has not settled as far by the end of the run. The step comparison now passes, since the chain no longer has one gain near lock and another a few hundred ps away.

The static phase error moved both ways. Every draw now gives a figure, and the worst figure at tt and ss is lower. We take that to be the longer replays staying clear of the short widths at which a firing vanished, but did not check it draw by draw. Draws that gave a figure before are now two to five times larger (tt draw 6 from 38.4 to 200.8 ps, ff draw 4 from 75.2 to 146.2 ps). The comparators' offset is the same charge per cycle as before, but the chain now turns it into phase at its DC rate instead of at 2.6 to 3 times that rate. The row is missed either way and waits for the comparator redesign (design review rows 30, 31 and 49).

model_gain_agreement, which holds the same step comparison to 10 %, reads 7.57, 10.49 and 9.43 % at tt, ss and ff (`f_loop_ssff`), so it is still missed at ss and stays on signoff/pending with that figure. What would close it is equal up and dn replay gains near lock, or a trim aimed at the chain's slope (design review row 42).
