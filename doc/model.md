# Behavioural loop model

The model is an ngspice deck built by `model/behaviour.py` from parameters that `model/fit.py` measures on the transistor cells at the corner being judged. It runs the whole loop from reset with the control logic co-simulated, and it runs 1500 to 3200 times faster than the transistor top (Speed, below).

| Part | Form | Fitted from |
|---|---|---|
| Ring and feedback divider | Verilog-A `oshspur_ring` (model/ring.va), one phase integrator at the feedback rate | Band map of bias and vco |
| Firing taps | Four arcs of the same phase, every quarter reference cycle | fbdiv and booster_fire from quadrature sources |
| Detector | XSPICE flip-flops and a reset AND gate | pfd with booster_conv as its load |
| Booster converters | Integrator, hold and clear per side, one charge packet per firing | pfd and booster_conv with the pump as load |
| Detector, converters and pump together | Net charge per reference cycle against the phase error, which the pump's source delivers once both sides have started | pfd, booster_conv and cp into a held vctrl, one cycle at each of 15 errors from -1 to 1 ns |
| Pump | B-source of the measured up and dn currents, per gain code and mode, with the charge of each width and the start-up after pump_en | bias and cp: DC at mid window, pulses of 0.08 to 1 ns, a start from pump_en at the preset level |
| Filter | Verilog-A `oshspur_lpf` (model/lpf.va) with its preset switch, each preset level behind its own source resistance | `.ac` of lpf; bias and lpf of benches/preset.sp, stepped through the three levels |
| Logic | pll_ctrl through d_cosim, built by Verilator | rtl/ |

## Ring and divider

The divider is folded into the ring. The Verilog-A state `p` is the feedback phase in cycles less the phase of an ideal 50 MHz reference, and it is integrated from f(band, vctrl)/N - 50 MHz. In lock `p` stays near a constant, so the solver's relative tolerance never acts on a large number, and the trapezoidal rule integrates it exactly for a rate that is linear over each step. fb is high on the arc from phase 0 for the fitted fb width (one VCO period), and fire is high for the fitted fire width (two VCO periods) from each of the four instants fire_offset + k/4 (k = 0 to 3, in reference cycles). The edges are smooth (`t_edge`, 30 ps) and go straight to the adc_bridge, which sees an edge only at a time point. The solver stepped over whole edges in 80 to 120 ps, so ring.va bounds the time step with `$bound_step`. From the phase and the present frequency it gives the time to the next rising edge of fb or fire, and the bound lets the solver arrive 1 ps (`t_land`/2) after that edge in equal strides of at most the transient's own limit, 2 ns. The detector therefore sees fb 1 to 2.5 ps after the ring's phase crosses zero. A bound that shrank near the edge would cost more, because the solver rejects a step after which the bound is much shorter and comes back by doubling from that short step. The falling edges are not bounded, since nothing in the model acts on them. Each band bit reaches the ring through 1 kohm and 10 fF, whose truncation error keeps the step short across a band change (doc/notes/model-lock-run-steps.md). The settling run's ring drives a transistor detector and sets edge_steps = 0, which leaves the time step to the solver.

The band map is f_band(band) x (1 + k1 u + k2 u^2) with u = vctrl - vdd/2. f_band is the measured mid-window frequency of each of the 16 bands, and k1 and k2 are quadratics in the band code through bands 0, 7 and 15, each measured at 0.35 V, mid window and vdd - 0.35 V. Outside the window the map goes on along its end slope.

The firing offset is measured at the corner's own N (14 at tt, 15 at ss, 13 at ff) and kept in seconds for the other N. The error is at most a quarter VCO period in the booster's latency, which moves the phase margin by under 0.3 degrees. The taps and phase selects that the logic writes are not used by the model, which always fires exactly N/4 VCO periods apart.

## Detector, booster and pump

The detector's reset gate has the fitted reset delay, so the narrower pulse in lock has the transistor detector's width. The booster integrates each detector pulse at 1 V/ns, hands the value to a hold node once both pulses have ended, and clears the integrator. Each firing then replays the width g w + o, where w is the held width and g and o are the converter gain and offset fitted from the up4 and dn4 widths against the detector's pulses. The fit uses firings 1 to 3 of the chain run's cycles (below) with the reference 0.6 and 0.3 ns early and late, so each side sees widths of about 0.18, 0.48 and 0.78 ns. The converters drive the pump itself in that run (quarter mode, code 12, output held at mid window), because with 20 fF in its place the replays of short pulses read 20 to 30 ps narrower than in the loop. A firing that sends no pulse (a width inside the converters' dead zone) is left out of the line, and the bench prints the excess width that the converters swallow beyond the detector's own pulse as conv_dead_zone_ps.

The pump does not deliver charge in proportion to width. At tt a 0.1 ns dn pulse at its input carries almost nothing, a 0.14 ns pulse carries about 0.11 ns worth of its DC current, and above 0.3 ns each further nanosecond carries about 0.92 ns worth. A run of bias and pump with up and dn pulses of 0.08 to 1 ns (20 ps apart up to 0.2 ns, where the replays of lock sit) gives each side a table of width in against charge over the DC current at code 12, and every replayed width passes through that table. Near lock the replays are 0.08 to 0.23 ns, depending on the corner, and the table's slope there is 1.1 to 3, so the loop corrects small errors harder than a straight line would say. The charge is carried by a 0.3 ns pulse of the pump source, so it is exact whatever the time step. In bypass the detector's pulses drive the full pump currents directly. The currents fall away within 0.15 V of either rail.

### The chain near lock

The tables above hold each side alone, and near lock they miss what the chain does with both sides firing. As the error grows from zero the detector's narrower pulse shrinks by 10 to 20 ps, and both replays sit on the pump's turn-on, so the narrowing side loses charge while the widening side gains it. We therefore run detector, converters and pump together into a held vctrl (vdd/2, quarter mode, code 12), with fb at 50 MHz, the fire pulses of the corner's N placed at the fitted firing offset, and one reference cycle at each error. The errors are swept once from -1 ns to 1 ns (0, ±20, ±40, ±80, ±150, ±300, ±600 ps and ±1 ns), after a first cycle at -1 ns that only starts the converters. A cycle's charge is the integral of the pump's output current over one reference period from 1 ns before its first firing.

A cycle keeps about 4 % of the charge difference of the cycle before it (two cycles at each error read 4 to 8 % apart at tt). The sweep keeps neighbouring errors close, and the equal 20 ps steps about zero shift the small errors alike, so the slope at zero keeps its value.

In the behavioural pump every firing carries a quarter of the chain's charge at the held error (dn less up width, which is the reference less fb), less the current between pulses that the model adds on its own. The sides' own tables still drive the start-up: the correction to the chain's charge is weighted by the smaller of the two start-up scales, so once both sides have started the pump delivers exactly the chain's charge per cycle. Other gain codes and the full mode scale the chain's charge by the sum of the up and dn currents over their sum at code 12 in quarter mode. Beyond ±1 ns the table goes on along its last slope. At ff the table is not monotonic near zero (the charge at 20 ps has the wrong sign), and the model keeps it as measured.

### Pump start-up

A run of bias and pump with the output held at the preset level vpre, pump_en rising at 5 ns and one up and one dn pulse of 0.6 ns every 5 ns gives, slot by slot, the charge of each side over its settled value and the current between pulses. The model replays them against the time since pump_en (node pump_on, in ns): the up and dn charges are scaled and the current between pulses is added to the pump's output. The run lasts 500 ns, and the means of its last two 75 ns must agree within 3 %, or the fit fails. The tables are taken in quarter mode and serve the bypass mode of acquisition as well.

pump_en now gates only the pump's switch drives, and its mirrors stay biased while it is low (doc/notes/cp-enable-biased.md). The model bench's fit at tt (`signoff sim signoff/oshspur.toml model --corner tt`, schematic) reads both charges at 1.000 of their settled values in every slot from the first, within 0.001, and under 0.021 uA between pulses. Before that change pump_en pulled the mirror gates to the rails: the dn side came back over 50 to 125 ns with up to 4.4 times its settled charge, the up side only after 180 to 250 ns, and up to 2.7 uA flowed between pulses.

## Logic

pll_ctrl runs inside the deck through d_cosim. `make model` builds it with Verilator (ngspice's vlnggen script) from rtl/ and model/pll_ctrl_model.sv, a wrapper whose ports are at most 8 bits wide, into build/model/pll_ctrl.so. The bench builds it again when a source is newer. The logic sees the model's reference and fb edges, and a register write of CTRL with the run's N at 205 ns after the reset is released at 20 ns. The reference is a d_source that reads its edges from the run's reference.txt, so the detector and the logic see them exactly at the reference period. The register clock runs for 20 cycles, which take the write through the reset synchroniser and the handshake into the reference domain, and then stops. Its band, gain, preset, preset select, pump enable, bypass and quarter outputs drive the model through dac_bridge. The taps and phase selects are left open, as noted above.

## The model bench

`python3 benches/model.py` is the command of bench `model` at every corner. It takes the cells from $SIGNOFF_NETLIST and the corner from $SIGNOFF_HEADER, and outside sign-off it writes both itself (`--corner ss --out build/run/model/bench_ss`). It shares no result with another bench. The steps are:

1. `fit_blocks` at the corner.
2. The linear loop for N = 12 to 16 (below).
3. The noise budget of model/noise.py at the corner's own N, with the band, gain code and landing point that the logic would reach.
4. Five runs from reset with the logic, at N = 12 to 16.
5. 20 ns of the whole transistor top, for the speed ratio, and the CPU time of each step.

The crossing configuration (crossings/crossings.toml) runs the bench with `--skip-noise --skip-top` at its five crossings and judges bandwidth_min, bandwidth_max, phase_margin and trim_residue there. Jitter and the speed ratio stay with the locked corners. A crossing fits its blocks at the N of its transistor corner (15 at ss, 13 at ff).

### Linear loop

For each N the bench repeats the logic's band search on the fitted map (successive approximation with counts of 64 cycles at the mid preset, then both neighbours, nearest count kept) and its gain rule (counts of 256 cycles at the bottom and top presets, code boundaries halfway between the currents of gain_permille, which are 17/(29 - code) of code 12 as in the pump in both modes, and a design difference for Kvco/f = 0.25 per volt over the presets' 0.974 V span at tt). The loop gain is

L(s) = Icp Kvco Z(s) exp(-s latency) / (N s)

with Z the filter's impedance, Icp the incremental charge rate of the chain at that code (below), and the latency the mean delay of the four firings' charge after the detector pulse (first firing after fb, plus fire to pump, plus 3/8 of a reference cycle). The bandwidth is the -3 dB point of |L/(1 + L)|, and the phase margin is taken where |L| = 1.

The pump's current in L(s) is the chain's incremental charge per second of phase error in lock, not the DC current. It is the slope of a least-squares line through the chain's charge per cycle at the errors within 40 ps of zero (five points), carried to the code by the quarter-mode currents. The chord over ±20 ps alone would do at tt and ss, but at ff the narrower side's replay jumps by 20 to 70 ps between neighbouring small errors. The DC figure takes four firings of the DC currents through the converters. The trim residue takes the ratio of two codes, in which the slope cancels, and the logic's trim rule is unchanged.

The bench also prints the earlier estimate from each side's own table (icp_incremental_code12_ua). Each converter replays the narrower pulse in lock as g t_reset + o, the lock width, and the slope of that side's charge table is taken as the chord from the lock width to the width that 15 ps more of error gives. That estimate holds the narrower pulse fixed, and it reads 0.50 to 0.75 of the chain's slope.

A lock can sit anywhere the band search and the later drift leave it. We take the mid preset vpre plus and minus the sum of half the frequency step to the neighbouring band and a drift of 6% of the frequency, both converted to vctrl with the band's Kvco there and clipped to the window. The 6% is the largest drift of a held band in the drift bench's run at tt, +4.6% from cold to hot and -6.0% from hot to cold (doc/vco.md). Kvco is taken at both ends of that span, so each N gives two bandwidths and two margins.

| Figure | Meaning |
|---|---|
| bw_low_mhz, bw_high_mhz | lowest and highest bandwidth over N and both ends |
| bw_mhz | printed twice, first bw_low_mhz and then bw_high_mhz |
| pm_deg | 34.35 | 43.41 | 44.27 | at least 45 |
| lock_width_up_ps, lock_width_dn_ps | 139.3, 137.8 | 214.7, 216.2 | 70.1, 72.7 | |
| charge_slope_up, charge_slope_dn | 1.161, 1.556 | 1.187, 1.282 | 0.874, 1.628 | |
| icp_booster_code12_ua, icp_incremental_code12_ua, icp_incremental_ratio | DC charge rate in booster mode at code 12, the estimate from each side's own table, and its ratio to DC |
| chain_slope_code12_ua, chain_ratio | the chain's slope at zero error at code 12, which the linear loop takes, and its ratio to DC |
| chain_charge_zero_fc | the chain's charge per cycle at zero error |
| loop_gain_low_end, loop_gain_high_end | Icp R1 Kvco / N, with the chain's Icp, over its design value (24 uA, 26 kohm, 175 MHz/V, N = 14) at each end of the span, the N farthest from 1 |
| nN_band, nN_gain_code | band and gain code the logic reaches at N |
| trim_residue_pct | largest \|Icp(code) Kvco/f / (Icp(4) x 0.25 per volt) - 1\| over N, in percent, with Kvco/f between the fitted presets and Icp the booster-mode DC charge rate, the worse of the logic's rule on the fitted map (rule_trim_residue_pct) and the band and code held at lock in the runs from reset (lock_trim_residue_pct) |
| latency_ns | booster latency |

Both bandwidth rows read the figure bw_mhz, and signoff judges every value printed under a name, so each row holds both ends of the span: a span that falls below 1.5 MHz fails bandwidth_min and one that rises above 2.5 MHz fails bandwidth_max.

### Filter preset

The fit runs the circuit of benches/preset.sp (bias cell, lpf and the ring's load on vctrl) with the run's models and cells, and holds the filter 2 us at each level in turn. Each level's source (bias ladder and select switch) becomes a resistance that both plates share, and each plate reaches it through its own preset switch. The four resistances are fitted by least squares to vctrl over the first 1.28 us after each step, the 64 cycles that the logic gives a preset level, with the fitted R1, C1 and C2. A fit that misses vctrl by more than 10% of a step anywhere in that span fails. The model's filter draws the switch currents from its level node, which a B-source resistance of the selected level feeds.

### Lock from reset

Each run starts with the logic in reset and the filter at the mid preset, and stops 3 us after the logic asserts lock (a 3 us delay on the lock flag stops the transient), or at 40 us. lock_us is the time from the reset release to the lock flag, worst over N = 12 to 16. Each run also prints the band and gain code that the logic drives at lock and the trim residue of that code on that band (lock_n12_trim_residue_pct and so on, largest as lock_trim_residue_pct), which enters trim_residue_pct. A run counts only when lock is asserted and the largest phase error over the last microsecond, with lock held, is at most 150 ps. Otherwise no lock_us is printed, so the lock_time row has no figure and fails, and lock_runs_failed (row model_lock_runs, at most 0) counts the runs with their reasons printed. The bench still prints its other figures and exits without an error, because the simulations ran; an ngspice failure stops it with an error.

### Speed

model_speedup is the transient CPU time per simulated microsecond of the whole transistor top over that of the five lock runs, both read from ngspice's own `rusage` (`Transient analysis time`, which leaves out loading and the operating point) in the same run of the bench. The top is `top_deck` of the loop bench, run for 20 ns at the band and vctrl that the fitted map and the logic's search give for the corner's target, with the pump enabled at 2 ns and the reference starting at 3 ns. It takes the loop bench's time step (`RING_STEPS`, 100 steps a VCO cycle at ff) and its failure rules, and its ring must run within 10 % of the target, or the bench fails. cpu_minutes is the CPU time of the bench and every process it starts, and cpu_fits_minutes, cpu_noise_minutes, cpu_lock_minutes and cpu_top_minutes split it by step.

## Results

The figures below come from the model fitted to the schematic (hand-written cells with estimated wire loads), from the clean-clone sign-off run of commit 1fe5068, with the linear loop on the chain's slope at zero error and the chain fit at 15 ps steps (doc/notes/model-chain-time-step.md).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lock_width_up_ps, lock_width_dn_ps | 139.3, 137.8 | 214.7, 216.2 | 70.1, 72.7 | |
| charge_slope_up, charge_slope_dn | 1.161, 1.556 | 1.187, 1.282 | 0.874, 1.628 | |
| icp_booster_code12_ua (DC) | 23.77 | 27.52 | 24.62 | |
| icp_incremental_code12_ua (each side's table) | 32.37 | 33.97 | 30.81 | |
| chain_slope_code12_ua | 84.97 | 69.44 | 64.39 | |
| chain_ratio | 3.575 | 2.523 | 2.616 | |
| bw_low_mhz | 5.741 | 4.539 | 4.744 | at least 1.5 |
| bw_high_mhz | 6.782 | 5.392 | 5.834 | at most 2.5 |
| pm_deg | 34.35 | 43.41 | 44.27 | at least 45 |
| loop_gain_low_end | 3.347 | 2.407 | 2.416 | |
| loop_gain_high_end | 3.959 | 2.812 | 2.991 | |
| trim_residue_pct | 3.56 | 2.62 | 4.55 | at most 4 |
| lock_us | 26.40 | 26.42 | 26.42 | at most 30 |
| Largest settled phase error, ps | 9.2 | 7.4 | 1.3 | at most 150 (the bench's own check) |
| jitter_ps (model/noise.py) | 19.12 | 23.59 | 22.88 | at most 12 |
| model_speedup | 4442 | 3730 | 6875 | at least 200 |
| cpu_minutes | 3.91 | 3.62 | 4.25 | |

In that run bandwidth_max was missed at every corner by about a factor of two to three, and phase_margin at every corner, because the chain in lock gave 2.5 to 3.6 times the DC current per second of error (doc/notes/model-chain-near-lock.md). The detector's reset is now held back until both outputs have risen (doc/notes/pfd-reset-delay.md). In the clean-clone run of b313186, with booster_conv extracted, the lock widths are 313 / 332, 442 / 459 and 250 / 251 ps (up / dn at tt, ss and ff), the chain gives 1.089, 1.117 and 1.052 times the DC current, and the loop reads 1.767 to 2.341, 1.910 to 2.448 and 1.692 to 2.252 MHz with 60.5, 59.8 and 61.4 degrees, so both bandwidth rows and phase_margin are met. The jitter estimate reads 29.7, 32.1 and 35.6 ps, because the narrower loop filters less of the ring's noise. With each side's own table the same cells read 2.2 to 5.0 MHz and 48.9 to 58.6 degrees. The jitter estimate falls because the wider loop filters more of the ring's noise.

At ff the logic kept band 3 and gain code 1 of the three-bit trim (code 9 now) at N = 16, where the rule on the fitted map gives band 4, and that trim misses by 4.55 %. A hand run of the same lock deck with the chain's correction set to zero kept the same band and code (build/scratch/ff_n16_nochain), so the chain does not cause that miss. The ff settled error of 20 to 27 ps comes from the chain's table, which is not monotonic within 20 ps of zero there. That part of the table comes from the chain run's 30 ps steps and is gone at 15 ps (doc/notes/model-chain-time-step.md).

The chain run costs 47, 54 and 66 s of CPU at tt, ss and ff, against 18, 16 and 23 s for the converter run it replaces, and every fit of the model and the loop bench runs it. The lock runs took 2.1 to 2.6 CPU minutes a corner in the sign-off run of bd5db01, most of it in short steps after the edges of pulse sources and in the windows of 3 ps steps at the ring's edges. Since the ring lands one step after each edge and the reference comes from a d_source, they take 0.33 to 0.43 minutes, with 5.3 to 5.6 times fewer Newton iterations (doc/notes/model-lock-run-steps.md). The settled errors, model_speedup and cpu_minutes in the table come from that change, `signoff sim signoff/oshspur.toml model --corner tt,ss,ff -j 2`, in which every other figure of the table read as before.

| Fitted value | tt | ss | ff |
|---|---|---|---|
| Kvco of band 7 at vpre, MHz/V | 213.4 | 165.6 | 258.9 |
| Pump at code 12 in booster mode (DC) and in bypass, uA | 23.77, 24.49 | 27.52, 27.99 | 24.62, 25.50 |
| R1, kohm / C1, pF / C2, pF | 25.90 / 30.03 / 1.264 | 22.81 / 33.69 / 1.420 | 25.75 / 26.56 / 1.118 |
| Detector reset delay, ps | 179 | 241 | 142 |
| Converter gain up / dn | 0.950 / 1.001 | 0.980 / 0.985 | 0.996 / 0.980 |
| Booster latency, ns | 11.61 | 12.25 | 11.45 |
| Gain codes at N = 12 to 16, in the model bench of 8982e02 (four-bit trim) | 9, 10, 10, 11, 11 | 11, 12, 12, 12, 13 | 7, 7, 8, 8, 9 |

The filter's `.ac` sweep starts at 10 kHz, because the off preset switches leak about 1.6 nS at ss and 125 C.

## Planted fault

tests/faults/model_r1_type.patch draws R1 of lpf in high_po in place of xhigh_po at the same size. The filter fit of a patched copy at ff read R1 = 4.38 kohm and a bandwidth of 1.203 to 1.395 MHz with a phase margin of 24.8 degrees (`signoff sim` of the model bench on the patched copy, ff; 1.378 to 1.607 MHz and 27.5 degrees with the chain run at 15 ps steps), so the [[fault]] entry expects spec:bandwidth_min to fail. It replaces a fault that built C1 from 4 MIM tiles in place of 16 and expected spec:phase_margin to fail: with the chain's slope in lock the phase margin is missed at tt and ss without any fault, so that fault could not show there (doc/notes/model-fault-r1.md).

## Step comparison with the transistor loop

The loop bench compares the model's response to the 0.5 ns phase step with the transistor loop's by the loop gain itself. The model is fitted to the same cells at the corner and starts at the vctrl where its fitted ring runs at the target. Its pump_en rises 17 ns before the stepped fb edge, as in both transistor decks, and its step is the transistor run's own first error (printed as model_step_ps), which misses 0.5 ns by about 10 ps because the ref node follows its source through 200 ohm and the pad by about 10 ps.

The linear loop of the bandwidth rows is run in time as the sampled loop it stands for (oshspur/loopgain.py). Each reference cycle's error gives four equal charge packets of Icp e / 4 at the firings' delays after the detector (fire_offset + fire_to_pump + k/4 of a reference cycle), the filter's impulse response turns them into vctrl, and the ring moves fb by Kvco/f times the integral of vctrl. Icp and Kvco are those of the linear loop at code 12 and at the model's start vctrl. One scale factor on the loop gain and the settled error are then fitted by least squares to every reference cycle of each run, with the run's own first error as the start. The settled error is fitted because a charge offset moves the lock point without changing the dynamics. A single zero crossing or undershoot moves by about 10 % of its time with the ring's wander of about 15 ps, while the fitted gain spreads by about 5.5 % rms under a 15 ps random walk, so the test of the fit shows that gains of 0.8 and 1.25 fail 10 % and the right gain passes.

| Figure | Meaning |
|---|---|
| gain_transistor, gain_model | fitted loop gain over the linear loop's, for each run |
| settled_transistor_ps, settled_model_ps | fitted settled error |
| fit_residual_transistor_ps, fit_residual_model_ps | rms difference of each run from its fitted linear loop |
| gain_model_vs_transistor_pct | \|gain_model / gain_transistor - 1\| |
| gain_transistor_vs_linear_pct, gain_model_vs_linear_pct | \|gain - 1\| |
| step_error_pct | the largest of the three, held by model_agreement (at most 20 %) and model_gain_agreement (at most 10 %) |

A fit fails on a run of fewer than 20 cycles, reference edges not one period apart, a value that is not a number, a first error not within 20 % of the late-reference step, or a best gain at either end of 0.25 to 4. `--compare RUN --band B` repeats the comparison alone against the phase_error.txt, header and cells that a finished run left in its folder.

| Corner | Transistor run | Linear Icp, uA | gain_transistor | gain_model | Model against transistors, % | step_error_pct |
|---|---|---|---|---|---|---|
| tt, N = 14, band 4 | whole loop | 84.97 | 0.370 | 0.361 | 2.51 | 63.90 |
| ss, N = 15, band 8 | settling run | 69.44 | 0.489 | 0.492 | 0.55 | 51.08 |
| ff, N = 13, band 1 | settling run | 64.39 | 0.489 | 0.511 | 4.40 | 51.10 |

The table is from the loop bench in the clean-clone sign-off run of commit 1fe5068, with the chain fit at 15 ps steps: the whole transistor loop at tt, the settling run with the fitted ring at ss and ff.

The model follows the transistors within 0.6 to 4.4 % (16 to 21 % with the separate tables, in earlier runs at 30 ps steps). Both fall to 0.36 to 0.51 of the linear loop's gain, because the linear loop runs at the chain's slope at zero error, which the 0.5 ns step reaches only in its last cycles. At the step's larger errors the chain gives a third to a half of that rate (doc/notes/model-chain-near-lock.md). The miss is the loop's own nonlinearity, with the lock widths on the pump's turn-on, and not a difference between model and transistors.

## Programming interface

The loop bench and the model bench share this interface (`import model`).

| Call | Returns |
|---|---|
| `fit_blocks(corner, header, netlist, folder, vdd=None, n=None)` | dict of fitted parameters, also written to folder/model_fit.json |
| `ring_subcircuit(fit, n, band, name="ring_model")` | subcircuit text with its `.model` card, ports `vdd vss vctrl ibvco fb fire` |
| `osdi_control()` | `pre_osdi` lines for the deck's `.control` block, which must come before the circuit is read |
| `ring_initial(instance, fit, n, band, vctrl, t_fb)` | `.ic` line that places the first fb rising edge of that instance at t_fb for a held vctrl (instance such as `"xring."`) |
| `step_response(fit, n, band, vctrl0, step_s, t_stop, folder, gain_code=12, pump_lead=17e-9)` | arrays of reference edge times and phase errors (fb - ref, s) of the model |
| `linear.step_loop(fit, n, band, vctrl, code=12)` | the linear loop at a held band and vctrl, as `oshspur.loopgain` takes it |
| `linear.pump_current(fit, code, booster=True, incremental=True)` | charge rate per second of phase error; the incremental rate is the chain's slope at zero error |
| `linear.table_current(fit, code)` | the incremental rate estimated from each side's own table at its lock width |
| `oshspur.loopgain.fit_gain(loop, ref_edges, errors, step)` | fitted gain, settled error, rms residual and cycle count of a step run |

`fit_blocks` takes the corner name, the sign-off header and netlist (or the same files written by `tools/simrun.py`), and a folder to work in. It runs eight short transistor decks there and raises on any ngspice error or a measurement that cannot be made. `n` defaults to the corner's own N.

`ring_subcircuit` stands in for vco, fbdiv and booster_fire in the settling run. Its band is fixed, fb and fire leave through 200 ohm, and ibvco is loaded by a diode of the ring's band reference size. The ring's frequency does not follow ibvco. fire rises fire_offset after fb, as booster_fire places it, and lasts two VCO periods.

`step_response` holds the filter at vctrl0 with the preset and releases it at once, with the booster engaged (quarter mode) at gain_code. pump_en rises at 2 ns, the detector sees the first fb edge pump_lead later, and the first reference edge comes step_s after that. The ring's edge is placed 2 ps early to allow for the landing after the edge and the adc_bridge in front of the detector, and the reference edges are written to reference.txt in the run's folder. A positive step is a late reference, so the first error is -step_s, as in the transistor loop bench.

## Fitted parameters

| Key | Meaning |
|---|---|
| f_mid_hz | mid-window frequency of bands 0 to 15 |
| k1, k2 | coefficients of Kvco/f in band, first and second order in vctrl |
| vpre, vlo, vhi | the bias cell's preset levels |
| i_up_full, i_dn_full, i_up_quarter, i_dn_quarter | pump currents at gain codes 0 to 15 (A) |
| r1, c1, c2 | filter values from the `.ac` fit |
| reset_delay_s, detector_gain | narrower detector pulse in lock, slope of up - dn against the phase error |
| conv_gain_up, conv_gain_dn, conv_offset_up_s, conv_offset_dn_s | converter width out against width in |
| fire_to_pump_s | fire rising edge to the pump pulse |
| chain_error_s, chain_charge_c | phase error (reference less fb) of each cycle of the chain run and its net charge into vctrl (C) at code 12 |
| chain_slope_a | the chain's charge per second of phase error at zero error, positive (A) |
| pulse_in_up_s, pulse_charge_up_s, pulse_in_dn_s, pulse_charge_dn_s | pump input width against the width of DC current at code 12 that carries the same charge |
| start_s, start_up, start_dn, start_quiet_a | start of each 5 ns slot after pump_en, charge of its up and dn pulse over the settled value, current between pulses (A) |
| start_pulse_up_a, start_pulse_dn_a | settled charge of a 0.6 ns pulse over 0.6 ns |
| fire_offset_s, fire_width_s, fb_width_s | firing instants after fb, less k quarter cycles |
| latency_s | booster latency for the linear loop |
