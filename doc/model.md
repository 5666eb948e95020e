# Behavioural loop model

The model is an ngspice deck built by `model/behaviour.py` from parameters that `model/fit.py` measures on the transistor cells at the corner being judged. It runs the whole loop from reset with the control logic co-simulated, and it runs 1500 to 3200 times faster than the transistor top (Speed, below).

| Part | Form | Fitted from |
|---|---|---|
| Ring and feedback divider | Verilog-A `oshspur_ring` (model/ring.va), one phase integrator at the feedback rate | Band map of bias and vco |
| Firing taps | Four arcs of the same phase, every quarter reference cycle | fbdiv and booster_fire from quadrature sources |
| Detector | XSPICE flip-flops and a reset AND gate | pfd with booster_conv as its load |
| Booster converters | Integrator, hold and clear per side, one charge packet per firing | pfd and booster_conv with the pump as load |
| Pump | B-source of the measured up and dn currents, per gain code and mode, with the charge of each width and the start-up after pump_en | bias and cp: DC at mid window, pulses of 0.08 to 1 ns, a start from pump_en at the preset level |
| Filter | Verilog-A `oshspur_lpf` (model/lpf.va) with its preset switch, each preset level behind its own source resistance | `.ac` of lpf; bias and lpf of benches/preset.sp, stepped through the three levels |
| Logic | pll_ctrl through d_cosim, built by Verilator | rtl/ |

## Ring and divider

The divider is folded into the ring. The Verilog-A state `p` is the feedback phase in cycles less the phase of an ideal 50 MHz reference, and it is integrated from f(band, vctrl)/N - 50 MHz. In lock `p` stays near a constant, so the solver's relative tolerance never acts on a large number, and the trapezoidal rule integrates it exactly for a rate that is linear over each step. fb is high on the arc from phase 0 for the fitted fb width (one VCO period), and fire is high for the fitted fire width (two VCO periods) from each of the four instants fire_offset + k/4 (k = 0 to 3, in reference cycles). The edges are smooth (`t_edge`, 30 ps) and pass an RC of 10 ps before the adc_bridge. The adc_bridge sees an edge only at a time point, and the solver stepped over whole edges in 80 to 120 ps, so ring.va bounds the time step with `$bound_step`. It takes one stride to half an edge time before each rising edge of fb and fire, then steps of t_edge/10 (3 ps) until one edge time after it. The detector therefore sees fb within about 3 ps of the ring's phase. The falling edges are not bounded, since nothing in the model acts on them. The settling run's ring drives a transistor detector and sets edge_steps = 0, which leaves the time step to the solver.

The band map is f_band(band) x (1 + k1 u + k2 u^2) with u = vctrl - vdd/2. f_band is the measured mid-window frequency of each of the 16 bands, and k1 and k2 are quadratics in the band code through bands 0, 7 and 15, each measured at 0.35 V, mid window and vdd - 0.35 V. Outside the window the map goes on along its end slope.

The firing offset is measured at the corner's own N (14 at tt, 15 at ss, 13 at ff) and kept in seconds for the other N. The error is at most a quarter VCO period in the booster's latency, which moves the phase margin by under 0.3 degrees. The taps and phase selects that the logic writes are not used by the model, which always fires exactly N/4 VCO periods apart.

## Detector, booster and pump

The detector's reset gate has the fitted reset delay, so the narrower pulse in lock has the transistor detector's width. The booster integrates each detector pulse at 1 V/ns, hands the value to a hold node once both pulses have ended, and clears the integrator. Each firing then replays the width g w + o, where w is the held width and g and o are the converter gain and offset fitted from the up4 and dn4 widths against the detector's pulses. The fit uses firings 1 to 3 of four cycles with the reference 0.6 and 0.3 ns early and late, so each side sees widths of about 0.18, 0.48 and 0.78 ns. The converters drive the pump itself in that run (quarter mode, code 4, output held at mid window), because with 20 fF in its place the replays of short pulses read 20 to 30 ps narrower than in the loop. A firing that sends no pulse (a width inside the converters' dead zone) is left out of the line, and the bench prints the excess width that the converters swallow beyond the detector's own pulse as conv_dead_zone_ps.

The pump does not deliver charge in proportion to width. At tt a 0.1 ns dn pulse at its input carries almost nothing, a 0.14 ns pulse carries about 0.11 ns worth of its DC current, and above 0.3 ns each further nanosecond carries about 0.92 ns worth. A run of bias and pump with up and dn pulses of 0.08 to 1 ns (20 ps apart up to 0.2 ns, where the replays of lock sit) gives each side a table of width in against charge over the DC current at code 4, and every replayed width passes through that table. Near lock the replays are 0.08 to 0.23 ns, depending on the corner, and the table's slope there is 1.1 to 3, so the loop corrects small errors harder than a straight line would say. The charge is carried by a 0.3 ns pulse of the pump source, so it is exact whatever the time step. In bypass the detector's pulses drive the full pump currents directly. The currents fall away within 0.15 V of either rail.

### Pump start-up

A run of bias and pump with the output held at the preset level vpre, pump_en rising at 5 ns and one up and one dn pulse of 0.6 ns every 5 ns gives, slot by slot, the charge of each side over its settled value and the current between pulses. The model replays them against the time since pump_en (node pump_on, in ns): the up and dn charges are scaled and the current between pulses is added to the pump's output. The run lasts 500 ns, and the means of its last two 75 ns must agree within 3 %, or the fit fails. The tables are taken in quarter mode and serve the bypass mode of acquisition as well.

pump_en now gates only the pump's switch drives, and its mirrors stay biased while it is low (doc/notes/cp-enable-biased.md). The model bench's fit at tt (`signoff sim signoff/oshspur.toml model --corner tt`, schematic) reads both charges at 1.000 of their settled values in every slot from the first, within 0.001, and under 0.021 uA between pulses. Before that change pump_en pulled the mirror gates to the rails: the dn side came back over 50 to 125 ns with up to 4.4 times its settled charge, the up side only after 180 to 250 ns, and up to 2.7 uA flowed between pulses.

## Logic

pll_ctrl runs inside the deck through d_cosim. `make model` builds it with Verilator (ngspice's vlnggen script) from rtl/ and model/pll_ctrl_model.sv, a wrapper whose ports are at most 8 bits wide, into build/model/pll_ctrl.so. The bench builds it again when a source is newer. The logic sees the model's reference and fb edges, and a register write of CTRL with the run's N at 205 ns after the reset is released at 20 ns. Its band, gain, preset, preset select, pump enable, bypass and quarter outputs drive the model through dac_bridge. The taps and phase selects are left open, as noted above.

## The model bench

`python3 benches/model.py` is the command of bench `model` at every corner. It takes the cells from $SIGNOFF_NETLIST and the corner from $SIGNOFF_HEADER, and outside sign-off it writes both itself (`--corner ss --out build/run/model/bench_ss`). It shares no result with another bench. The steps are:

1. `fit_blocks` at the corner.
2. The linear loop for N = 12 to 16 (below).
3. The noise budget of model/noise.py at the corner's own N, with the band, gain code and landing point that the logic would reach.
4. Five runs from reset with the logic, at N = 12 to 16.
5. 20 ns of the whole transistor top, for the speed ratio, and the CPU time of each step.

### Linear loop

For each N the bench repeats the logic's band search on the fitted map (successive approximation with counts of 64 cycles at the mid preset, then both neighbours, nearest count kept) and its gain rule (counts of 256 cycles at the bottom and top presets, code boundaries halfway between the currents of gain_permille, which are 17/(21 - code) of code 4 as in the pump in both modes, and a design difference for Kvco/f = 0.25 per volt over the presets' 0.974 V span at tt). The loop gain is

L(s) = Icp Kvco Z(s) exp(-s latency) / (N s)

with Z the filter's impedance, Icp the incremental charge rate of the pump at that code (below), and the latency the mean delay of the four firings' charge after the detector pulse (first firing after fb, plus fire to pump, plus 3/8 of a reference cycle). The bandwidth is the -3 dB point of |L/(1 + L)|, and the phase margin is taken where |L| = 1.

The pump's current in L(s) is its incremental charge per second of phase error in lock, not its DC current. In lock the detector's narrower pulse is its reset delay, and each converter replays it as g t_reset + o, the lock width. An error e widens one side's pulse to t_reset + e, so each side sees widths from the lock width up. The slope of that side's charge table is taken as the chord from the lock width to the width that 15 ps more of error gives (the ring's wander in lock), on the same lines as the model's table. Icp is then the detector's gain times four firings times the mean over both sides of the quarter-mode current at the code, the converter gain and that slope. The DC figure takes a slope of 1. The trim residue takes the ratio of two codes, in which the slope cancels, and the logic's trim rule is unchanged.

A lock can sit anywhere the band search and the later drift leave it. We take the mid preset vpre plus and minus the sum of half the frequency step to the neighbouring band and a drift of 6% of the frequency, both converted to vctrl with the band's Kvco there and clipped to the window. The 6% is the largest drift of a held band in the drift bench's run at tt, +4.6% from cold to hot and -6.0% from hot to cold (doc/vco.md). Kvco is taken at both ends of that span, so each N gives two bandwidths and two margins.

| Figure | Meaning |
|---|---|
| bw_low_mhz, bw_high_mhz | lowest and highest bandwidth over N and both ends |
| bw_mhz | printed twice, first bw_low_mhz and then bw_high_mhz |
| pm_deg | lowest phase margin over N and both ends |
| lock_width_up_ps, lock_width_dn_ps | replayed width of each side in lock |
| charge_slope_up, charge_slope_dn | slope of each side's charge table from its lock width up, over the DC current |
| icp_booster_code4_ua, icp_incremental_code4_ua, icp_incremental_ratio | DC and incremental charge rate in booster mode at code 4, and their ratio |
| loop_gain_low_end, loop_gain_high_end | Icp R1 Kvco / N, with the incremental Icp, over its design value (24 uA, 26 kohm, 175 MHz/V, N = 14) at each end of the span, the N farthest from 1 |
| nN_band, nN_gain_code | band and gain code the logic reaches at N |
| trim_residue_pct | largest \|Icp(code) Kvco/f / (Icp(4) x 0.25 per volt) - 1\| over N, in percent, with Kvco/f between the fitted presets and Icp the booster-mode DC charge rate, the worse of the logic's rule on the fitted map (rule_trim_residue_pct) and the band and code held at lock in the runs from reset (lock_trim_residue_pct) |
| latency_ns | booster latency |

Both bandwidth rows read the figure bw_mhz, and signoff judges every value printed under a name, so each row holds both ends of the span: a span that falls below 1.5 MHz fails bandwidth_min and one that rises above 2.5 MHz fails bandwidth_max.

### Filter preset

The fit runs the circuit of benches/preset.sp (bias cell, lpf and the ring's load on vctrl) with the run's models and cells, and holds the filter 2 us at each level in turn. Each level's source (bias ladder and select switch) becomes a resistance that both plates share, and each plate reaches it through its own preset switch. The four resistances are fitted by least squares to vctrl over the first 1.28 us after each step, the 64 cycles that the logic gives a preset level, with the fitted R1, C1 and C2. A fit that misses vctrl by more than 10% of a step anywhere in that span fails. The model's filter draws the switch currents from its level node, which a B-source resistance of the selected level feeds.

### Lock from reset

Each run starts with the logic in reset and the filter at the mid preset, and stops 3 us after the logic asserts lock (a 3 us delay on the lock flag stops the transient), or at 40 us. lock_us is the time from the reset release to the lock flag, worst over N = 12 to 16. Each run also prints the band and gain code that the logic drives at lock and the trim residue of that code on that band (lock_n12_trim_residue_pct and so on, largest as lock_trim_residue_pct), which enters trim_residue_pct. A run counts only when lock is asserted and the largest phase error over the last microsecond, with lock held, is at most 150 ps. Otherwise no lock_us is printed and the bench exits with an error after printing its other figures, so the lock row fails.

### Speed

model_speedup is the transient CPU time per simulated microsecond of the whole transistor top over that of the five lock runs, both read from ngspice's own `rusage` (`Transient analysis time`, which leaves out loading and the operating point) in the same run of the bench. The top is `top_deck` of the loop bench, run for 20 ns at the band and vctrl that the fitted map and the logic's search give for the corner's target, with the pump enabled at 2 ns and the reference starting at 3 ns. It takes the loop bench's time step (`RING_STEPS`, 100 steps a VCO cycle at ff) and its failure rules, and its ring must run within 10 % of the target, or the bench fails. cpu_minutes is the CPU time of the bench and every process it starts, and cpu_fits_minutes, cpu_noise_minutes, cpu_lock_minutes and cpu_top_minutes split it by step.

## Results

The figures below come from the model fitted to the schematic (hand-written cells with estimated wire loads), from `signoff sim signoff/oshspur.toml model --corner C`, one corner at a time, with the linear loop on the incremental pump current. The machine was shared with other simulations (load 6 to 9), which slows CPU figures but not the ratio of two decks timed in the same run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lock_width_up_ps, lock_width_dn_ps | 149.8, 138.3 | 227.7, 221.0 | 93.7, 84.6 | |
| charge_slope_up, charge_slope_dn | 1.142, 1.537 | 1.187, 1.282 | 1.289, 2.958 | |
| icp_booster_code4_ua (DC) | 24.10 | 27.14 | 25.05 | |
| icp_incremental_code4_ua | 32.39 | 33.54 | 53.42 | |
| icp_incremental_ratio | 1.344 | 1.235 | 2.132 | |
| bw_low_mhz | 2.334 | 2.156 | 3.986 | at least 1.5 |
| bw_high_mhz | 3.061 | 2.754 | 5.021 | at most 2.5 |
| pm_deg | 57.30 | 58.59 | 48.89 | at least 45 |
| loop_gain_low_end | 1.276 | 1.162 | 2.004 | |
| loop_gain_high_end | 1.509 | 1.358 | 2.481 | |
| trim_residue_pct | 3.56 | 2.62 | 3.00 | at most 4 |
| lock_us | 26.72 | 26.74 | 28.34 | at most 30 |
| lock at N = 12, 14, 16, us | 26.66, 26.72, 26.72 | 26.70, 26.74, 26.70 | 28.34, 26.68, 26.70 | |
| Largest settled phase error, ps | 10.1 | 12.9 | 5.9 | at most 150 (the bench's own check) |
| jitter_ps (model/noise.py) | 26.35 | 30.49 | 24.48 | at most 12 |
| top_cpu_s_per_us | 1333 | 1472 | 2219 | |
| model_cpu_s_per_us | 0.813 | 0.959 | 0.698 | |
| model_speedup | 1641 | 1535 | 3180 | at least 200 |
| cpu_fits_minutes, cpu_noise_minutes, cpu_lock_minutes, cpu_top_minutes | 1.85, 1.28, 1.04, 0.59 | 1.61, 1.79, 1.10, 0.54 | 3.31, 1.84, 1.02, 1.27 | |
| cpu_minutes | 4.76 | 5.05 | 7.44 | |

bandwidth_max is missed at every corner, and by a factor of two at ff, where the dn side's lock width sits on the steepest part of the pump's turn-on (doc/notes/model-incremental-gain.md). With the DC current, the sign-off run of d1632c9 read 1.667 to 2.206, 1.693 to 2.168 and 1.721 to 2.290 MHz and a margin of 61.1 to 61.3 degrees. The jitter estimate falls because the wider loop filters more of the ring's noise. In the sign-off run of 5c353df the bench took 5.2, 4.9 and 6.3 CPU minutes at tt, ss and ff, so the top deck and the finer pump table add about 0.6 to 1.3 minutes a corner. The ff fits take twice the CPU of tt, 105 s of it in the band-map deck. That deck at 100 steps a period in place of 40 took 91 s against 84 s at ff, so its step was kept.

| Fitted value | tt | ss | ff |
|---|---|---|---|
| Kvco of band 7 at vpre, MHz/V | 213.4 | 165.6 | 258.9 |
| Pump at code 4 in booster mode (DC) and in bypass, uA | 24.10, 24.55 | 27.14, 27.89 | 25.05, 25.45 |
| R1, kohm / C1, pF / C2, pF | 25.90 / 30.03 / 1.264 | 22.81 / 33.69 / 1.420 | 25.75 / 26.56 / 1.118 |
| Detector reset delay, ps | 180 | 243 | 142 |
| Converter gain up / dn | 0.960 / 1.003 | 0.953 / 0.993 | 0.975 / 0.994 |
| Booster latency, ns | 11.65 | 12.28 | 11.52 |
| Gain codes at N = 12 to 16 | 1, 2, 2, 3, 4 | 4, 5, 5, 6, 6 | 0, 0, 0, 0, 1 |

The filter's `.ac` sweep starts at 10 kHz, because the off preset switches leak about 1.6 nS at ss and 125 C.

## Planted fault

tests/faults/model_c1_tiles.patch builds C1 of lpf from 4 MIM tiles in place of 16. The filter fit of a patched copy read C1 = 7.5 pF at tt (8.4 and 6.7 pF at ss and ff) and, with the DC current, a phase margin of 36.9, 36.2 and 34.7 degrees, so the [[fault]] entry expects spec:phase_margin to fail. With the incremental current, `linear.analyse` on the fits of the runs above with C1 set to those values gives 40.0, 39.1 and 37.7 degrees, still under 45. The patched copy was not rerun with the incremental current.

## Step comparison with the transistor loop

The loop bench compares the model's response to the 0.5 ns phase step with the transistor loop's by the loop gain itself. The model is fitted to the same cells at the corner and starts at the vctrl where its fitted ring runs at the target. Its pump_en rises 17 ns before the stepped fb edge, as in both transistor decks, and its step is the transistor run's own first error (printed as model_step_ps), which misses 0.5 ns by about 10 ps because the reference is placed from a timing run.

The linear loop of the bandwidth rows is run in time as the sampled loop it stands for (oshspur/loopgain.py). Each reference cycle's error gives four equal charge packets of Icp e / 4 at the firings' delays after the detector (fire_offset + fire_to_pump + k/4 of a reference cycle), the filter's impulse response turns them into vctrl, and the ring moves fb by Kvco/f times the integral of vctrl. Icp and Kvco are those of the linear loop at code 4 and at the model's start vctrl. One scale factor on the loop gain and the settled error are then fitted by least squares to every reference cycle of each run, with the run's own first error as the start. The settled error is fitted because a charge offset moves the lock point without changing the dynamics. A single zero crossing or undershoot moves by about 10 % of its time with the ring's wander of about 15 ps, while the fitted gain spreads by about 5.5 % rms under a 15 ps random walk, so the test of the fit shows that gains of 0.8 and 1.25 fail 10 % and the right gain passes.

| Figure | Meaning |
|---|---|
| gain_transistor, gain_model | fitted loop gain over the linear loop's, for each run |
| settled_transistor_ps, settled_model_ps | fitted settled error |
| fit_residual_transistor_ps, fit_residual_model_ps | rms difference of each run from its fitted linear loop |
| gain_model_vs_transistor_pct | \|gain_model / gain_transistor - 1\| |
| gain_transistor_vs_linear_pct, gain_model_vs_linear_pct | \|gain - 1\| |
| step_error_pct | the largest of the three, held by model_agreement (at most 20 %) and model_gain_agreement (at most 10 %) |

A fit fails on a run of fewer than 20 cycles, reference edges not one period apart, a value that is not a number, a first error not within 20 % of the late-reference step, or a best gain at either end of 0.25 to 4. `--compare RUN --band B` repeats the comparison alone against the phase_error.txt, header and cells that a finished run left in its folder.

| Corner | Transistor run | gain_transistor | gain_model | step_error_pct |
|---|---|---|---|---|
| tt, N = 14, band 4 | whole loop | 0.962 | 0.760 | 23.98 |
| tt, N = 14, band 4 | settling run (fitted ring), for comparison | 0.924 | 0.761 | 23.92 |
| ss, N = 15, band 8 | settling run | 1.013 | 0.840 | 17.08 |
| ff, N = 13, band 1 | settling run | 0.589 | 0.497 | 50.34 |

The tt whole loop is the run `python3 benches/loop.py --corner tt --out build/run/loop_tt`, compared by `--compare build/run/loop_tt --band 4`; ss and ff are the runs `python3 benches/loop.py --corner C` of the same cells, which compare at their end. The tt settling run was built from the loop bench's own functions for this comparison and is not part of the bench. The cycle-by-cycle difference that this method replaces read 14.22, 11.97 and 17.01 % in the sign-off run of 5c353df.

Both fitted gains fall short of the linear loop's at tt and ff, and the model is 16 to 21 % slower than the transistors at every corner. The pump gives less charge per ps at the step's large errors than at the lock width, and near lock the transistor detector, converters and pump give 1.5 to 2.3 times the charge per ps that the model's tables give (doc/notes/model-gain-fit-agreement.md).

## Programming interface

The loop bench and the model bench share this interface (`import model`).

| Call | Returns |
|---|---|
| `fit_blocks(corner, header, netlist, folder, vdd=None, n=None)` | dict of fitted parameters, also written to folder/model_fit.json |
| `ring_subcircuit(fit, n, band, name="ring_model")` | subcircuit text with its `.model` card, ports `vdd vss vctrl ibvco fb fire` |
| `osdi_control()` | `pre_osdi` lines for the deck's `.control` block, which must come before the circuit is read |
| `ring_initial(instance, fit, n, band, vctrl, t_fb)` | `.ic` line that places the first fb rising edge of that instance at t_fb for a held vctrl (instance such as `"xring."`) |
| `step_response(fit, n, band, vctrl0, step_s, t_stop, folder, gain_code=4, pump_lead=17e-9)` | arrays of reference edge times and phase errors (fb - ref, s) of the model |
| `linear.step_loop(fit, n, band, vctrl, code=4)` | the linear loop at a held band and vctrl, as `oshspur.loopgain` takes it |
| `linear.pump_current(fit, code, booster=True, incremental=True)` | charge rate per second of phase error; the incremental rate takes the slope at the lock width |
| `oshspur.loopgain.fit_gain(loop, ref_edges, errors, step)` | fitted gain, settled error, rms residual and cycle count of a step run |

`fit_blocks` takes the corner name, the sign-off header and netlist (or the same files written by `tools/simrun.py`), and a folder to work in. It runs seven short transistor decks there and raises on any ngspice error or a measurement that cannot be made. `n` defaults to the corner's own N.

`ring_subcircuit` stands in for vco, fbdiv and booster_fire in the settling run. Its band is fixed, fb and fire leave through 200 ohm, and ibvco is loaded by a diode of the ring's band reference size. The ring's frequency does not follow ibvco. fire rises fire_offset after fb, as booster_fire places it, and lasts two VCO periods.

`step_response` holds the filter at vctrl0 with the preset and releases it at once, with the booster engaged (quarter mode) at gain_code. pump_en rises at 2 ns, the detector sees the first fb edge pump_lead later, and the first reference edge comes step_s after that. The ring's edge is placed 8 ps early to allow for the RC and the adc_bridge in front of the detector. A positive step is a late reference, so the first error is -step_s, as in the transistor loop bench.

## Fitted parameters

| Key | Meaning |
|---|---|
| f_mid_hz | mid-window frequency of bands 0 to 15 |
| k1, k2 | coefficients of Kvco/f in band, first and second order in vctrl |
| vpre, vlo, vhi | the bias cell's preset levels |
| i_up_full, i_dn_full, i_up_quarter, i_dn_quarter | pump currents at gain codes 0 to 7 (A) |
| r1, c1, c2 | filter values from the `.ac` fit |
| reset_delay_s, detector_gain | narrower detector pulse in lock, slope of up - dn against the phase error |
| conv_gain_up, conv_gain_dn, conv_offset_up_s, conv_offset_dn_s | converter width out against width in |
| fire_to_pump_s | fire rising edge to the pump pulse |
| pulse_in_up_s, pulse_charge_up_s, pulse_in_dn_s, pulse_charge_dn_s | pump input width against the width of DC current at code 4 that carries the same charge |
| start_s, start_up, start_dn, start_quiet_a | start of each 5 ns slot after pump_en, charge of its up and dn pulse over the settled value, current between pulses (A) |
| start_pulse_up_a, start_pulse_dn_a | settled charge of a 0.6 ns pulse over 0.6 ns |
| fire_offset_s, fire_width_s, fb_width_s | firing instants after fb, less k quarter cycles |
| latency_s | booster latency for the linear loop |
