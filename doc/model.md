# Behavioural loop model

The model is an ngspice deck built by `model/behaviour.py` from parameters that `model/fit.py` measures on the transistor cells at the corner being judged. It runs the whole loop from reset with the control logic co-simulated, and it is about a thousand times faster than the transistor top.

| Part | Form | Fitted from |
|---|---|---|
| Ring and feedback divider | Verilog-A `oshspur_ring` (model/ring.va), one phase integrator at the feedback rate | Band map of bias and vco |
| Firing taps | Four arcs of the same phase, every quarter reference cycle | fbdiv and booster_fire from quadrature sources |
| Detector | XSPICE flip-flops and a reset AND gate | pfd with booster_conv as its load |
| Booster converters | Integrator, hold and clear per side, one charge packet per firing | pfd and booster_conv with the pump as load |
| Pump | B-source of the measured up and dn currents, per gain code and mode, with the charge of each width and the start-up after pump_en | bias and cp: DC at mid window, pulses of 0.1 to 1 ns, a start from pump_en at the preset level |
| Filter | Verilog-A `oshspur_lpf` (model/lpf.va) with its preset switch, each preset level behind its own source resistance | `.ac` of lpf; bias and lpf of benches/preset.sp, stepped through the three levels |
| Logic | pll_ctrl through d_cosim, built by Verilator | rtl/ |

## Ring and divider

The divider is folded into the ring. The Verilog-A state `p` is the feedback phase in cycles less the phase of an ideal 50 MHz reference, and it is integrated from f(band, vctrl)/N - 50 MHz. In lock `p` stays near a constant, so the solver's relative tolerance never acts on a large number, and the trapezoidal rule integrates it exactly for a rate that is linear over each step. fb is high on the arc from phase 0 for the fitted fb width (one VCO period), and fire is high for the fitted fire width (two VCO periods) from each of the four instants fire_offset + k/4 (k = 0 to 3, in reference cycles). The edges are smooth (`t_edge`, 30 ps) and pass an RC of 10 ps before the adc_bridge. The adc_bridge sees an edge only at a time point, and the solver stepped over whole edges in 80 to 120 ps, so ring.va bounds the time step with `$bound_step`. It takes one stride to half an edge time before each rising edge of fb and fire, then steps of t_edge/10 (3 ps) until one edge time after it. The detector therefore sees fb within about 3 ps of the ring's phase. The falling edges are not bounded, since nothing in the model acts on them. The settling run's ring drives a transistor detector and sets edge_steps = 0, which leaves the time step to the solver.

The band map is f_band(band) x (1 + k1 u + k2 u^2) with u = vctrl - vdd/2. f_band is the measured mid-window frequency of each of the 16 bands, and k1 and k2 are quadratics in the band code through bands 0, 7 and 15, each measured at 0.35 V, mid window and vdd - 0.35 V. Outside the window the map goes on along its end slope.

The firing offset is measured at the corner's own N (14 at tt, 15 at ss, 13 at ff) and kept in seconds for the other N. The error is at most a quarter VCO period in the booster's latency, which moves the phase margin by under 0.3 degrees. The taps and phase selects that the logic writes are not used by the model, which always fires exactly N/4 VCO periods apart.

## Detector, booster and pump

The detector's reset gate has the fitted reset delay, so the narrower pulse in lock has the transistor detector's width. The booster integrates each detector pulse at 1 V/ns, hands the value to a hold node once both pulses have ended, and clears the integrator. Each firing then replays the width g w + o, where w is the held width and g and o are the converter gain and offset fitted from the up4 and dn4 widths against the detector's pulses. The fit uses firings 1 to 3 of four cycles with the reference 0.6 and 0.3 ns early and late, so each side sees widths of about 0.18, 0.48 and 0.78 ns. The converters drive the pump itself in that run (quarter mode, code 4, output held at mid window), because with 20 fF in its place the replays of short pulses read 20 to 30 ps narrower than in the loop. A firing that sends no pulse (a width inside the converters' dead zone) is left out of the line, and the bench prints the excess width that the converters swallow beyond the detector's own pulse as conv_dead_zone_ps.

The pump does not deliver charge in proportion to width. At tt a 0.1 ns pulse at its input carries almost nothing, a 0.15 ns pulse carries about 0.1 ns worth of its DC current, and above 0.3 ns each further nanosecond carries about 0.92 ns worth. A run of bias and pump with up and dn pulses of 0.1 to 1 ns gives each side a table of width in against charge over the DC current at code 4, and every replayed width passes through that table. Near lock the replays are about 0.14 ns, where the table's slope is 1.1 to 1.3, so the loop corrects small errors harder than a straight line would say. The charge is carried by a 0.3 ns pulse of the pump source, so it is exact whatever the time step. In bypass the detector's pulses drive the full pump currents directly. The currents fall away within 0.15 V of either rail.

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
5. Speed and CPU time.

### Linear loop

For each N the bench repeats the logic's band search on the fitted map (successive approximation with counts of 64 cycles at the mid preset, then both neighbours, nearest count kept) and its gain rule (counts of 256 cycles at the bottom and top presets, code boundaries halfway between the currents of gain_permille, which are 17/(21 - code) of code 4 as in the pump in both modes, and a design difference for Kvco/f = 0.25 per volt over the presets' 0.974 V span at tt). The loop gain is

L(s) = Icp Kvco Z(s) exp(-s latency) / (N s)

with Z the filter's impedance, Icp the mean of the up and dn charge rates of four firings through the converters at that code, and the latency the mean delay of the four firings' charge after the detector pulse (first firing after fb, plus fire to pump, plus 3/8 of a reference cycle). The bandwidth is the -3 dB point of |L/(1 + L)|, and the phase margin is taken where |L| = 1.

A lock can sit anywhere the band search and the later drift leave it. We take the mid preset vpre plus and minus the sum of half the frequency step to the neighbouring band and a drift of 6% of the frequency, both converted to vctrl with the band's Kvco there and clipped to the window. The 6% is the largest drift of a held band in the drift bench's run at tt, +4.6% from cold to hot and -6.0% from hot to cold (doc/vco.md). Kvco is taken at both ends of that span, so each N gives two bandwidths and two margins.

| Figure | Meaning |
|---|---|
| bw_low_mhz, bw_high_mhz | lowest and highest bandwidth over N and both ends |
| bw_mhz | printed twice, first bw_low_mhz and then bw_high_mhz |
| pm_deg | lowest phase margin over N and both ends |
| loop_gain_low_end, loop_gain_high_end | Icp R1 Kvco / N over its design value (24 uA, 26 kohm, 175 MHz/V, N = 14) at each end of the span, the N farthest from 1 |
| nN_band, nN_gain_code | band and gain code the logic reaches at N |
| trim_residue_pct | largest \|Icp(code) Kvco/f / (Icp(4) x 0.25 per volt) - 1\| over N, in percent, with Kvco/f between the fitted presets and Icp the booster-mode charge rate |
| latency_ns | booster latency |

Both bandwidth rows read the figure bw_mhz, and signoff judges every value printed under a name, so each row holds both ends of the span: a span that falls below 1.5 MHz fails bandwidth_min and one that rises above 2.5 MHz fails bandwidth_max.

### Filter preset

The fit runs the circuit of benches/preset.sp (bias cell, lpf and the ring's load on vctrl) with the run's models and cells, and holds the filter 2 us at each level in turn. Each level's source (bias ladder and select switch) becomes a resistance that both plates share, and each plate reaches it through its own preset switch. The four resistances are fitted by least squares to vctrl over the first 1.28 us after each step, the 64 cycles that the logic gives a preset level, with the fitted R1, C1 and C2. A fit that misses vctrl by more than 10% of a step anywhere in that span fails. The model's filter draws the switch currents from its level node, which a B-source resistance of the selected level feeds.

### Lock from reset

Each run starts with the logic in reset and the filter at the mid preset, and stops 3 us after the logic asserts lock (a 3 us delay on the lock flag stops the transient), or at 40 us. lock_us is the time from the reset release to the lock flag, worst over N = 12 to 16. Each run also prints the band and gain code that the logic drives at lock and the trim residue of that code on that band (lock_n12_trim_residue_pct and so on, largest as lock_trim_residue_pct), which no row judges. A run counts only when lock is asserted and the largest phase error over the last microsecond, with lock held, is at most 150 ps. Otherwise no lock_us is printed and the bench exits with an error after printing its other figures, so the lock row fails.

### Speed

model_speedup is the CPU time per simulated microsecond of the whole transistor top over that of the five lock runs (ngspice's own analysis time). The transistor figure is 1.3 s of CPU per simulated nanosecond, measured by the loop bench on the whole top at tt (doc/loop.md), and is not run again here. cpu_minutes is the CPU time of the bench and every process it starts.

## Results

The figures below come from the model fitted to the schematic (hand-written cells with estimated wire loads), from bench `model` in the sign-off run of commit d1632c9 (`signoff run signoff/oshspur.toml` in `.ci/run` on a clean clone).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_low_mhz | 1.667 | 1.693 | 1.721 | at least 1.5 |
| bw_high_mhz | 2.206 | 2.168 | 2.290 | at most 2.5 |
| bw_mhz (printed twice) | 1.667, 2.206 | 1.693, 2.168 | 1.721, 2.290 | 1.5 to 2.5 |
| pm_deg | 61.12 | 61.06 | 61.32 | at least 45 |
| loop_gain_low_end | 0.877 | 0.886 | 0.905 | |
| loop_gain_high_end | 1.123 | 1.099 | 1.164 | |
| trim_residue_pct | 3.56 | 2.62 | 3.00 | at most 4 |
| lock_us | 26.72 | 26.74 | 28.34 | at most 30 |
| lock at N = 12, 14, 16, us | 26.66, 26.72, 26.72 | 26.70, 26.74, 26.70 | 28.34, 26.68, 26.70 | |
| Largest settled phase error, ps | 9.0 | 11.9 | 12.8 | at most 150 (the bench's own check) |
| jitter_ps (model/noise.py) | 30.5 | 33.6 | 35.2 | at most 12 |
| model_speedup | 1789 | 1692 | 1898 | at least 200 |
| cpu_minutes | 4.9 | 4.7 | 6.3 | |

| Fitted value | tt | ss | ff |
|---|---|---|---|
| Kvco of band 7 at vpre, MHz/V | 213.4 | 165.6 | 258.9 |
| Pump at code 4 in booster mode and in bypass, uA | 24.02, 24.55 | 27.06, 27.89 | 24.95, 25.45 |
| R1, kohm / C1, pF / C2, pF | 25.90 / 30.03 / 1.264 | 22.81 / 33.69 / 1.420 | 25.75 / 26.56 / 1.118 |
| Detector reset delay, ps | 180 | 243 | 142 |
| Converter gain up / dn | 0.957 / 1.000 | 0.951 / 0.990 | 0.971 / 0.989 |
| Booster latency, ns | 11.65 | 12.28 | 11.52 |
| Gain codes at N = 12 to 16 | 1, 2, 2, 3, 4 | 4, 5, 5, 6, 6 | 0, 0, 0, 0, 1 |

The filter's `.ac` sweep starts at 10 kHz, because the off preset switches leak about 1.6 nS at ss and 125 C. A rerun of the bench at each corner with that sweep (`python3 benches/model.py --corner C`) printed the same figures to the digits above.

## Planted fault

tests/faults/model_c1_tiles.patch builds C1 of lpf from 4 MIM tiles in place of 16. The filter fit then reads C1 = 7.5 pF at tt (8.4 and 6.7 pF at ss and ff) and the phase margin falls to 36.9, 36.2 and 34.7 degrees at tt, ss and ff, so the [[fault]] entry expects spec:phase_margin to fail. It was checked on a patched copy under build/run/model/fault_copy with the bench's fit and linear loop.

## Step comparison with the transistor loop

The loop bench compares the model's response to the 0.5 ns phase step with the transistor loop's, cycle by cycle, and the row model_agreement holds the largest difference to 20 % of the step. The model is fitted to the same cells at the corner and starts at the vctrl where its fitted ring runs at the target. Its pump_en rises 17 ns before the stepped fb edge, as in both transistor decks, and its step is the transistor run's own first error (printed as model_step_ps), which misses 0.5 ns by about 10 ps because the reference is placed from a timing run. `--compare RUN --band B` repeats the comparison alone against the phase_error.txt, header and cells that a finished run left in its folder, for 2.5 to 3.5 CPU minutes in place of 20 to 25.

| Corner | Transistor run | Before | Now |
|---|---|---|---|
| tt, N = 14, band 4 | whole loop, sign-off run of 17:13 UTC | 47.1 % | 14.4 % |
| ss, N = 15, band 8 | settling run, sign-off run of 17:13 UTC | 34.1 % | 7.1 % |
| ff, N = 13, band 1 | settling run, hand run of 19:09 UTC | 49.9 % | 8.6 % |

The figures come from `python3 benches/loop.py --corner C --compare build/run/agree/ref_C --band B --out build/run/agree/final_C`, with the model fitted to the schematic cells of each run. The sign-off run of commit 12c2414, with fresh transistor runs of its own cells, read 13.6 % at tt, 7.0 % at ss and 7.6 % at ff, and that of d1632c9, with the pump that keeps its bias while disabled, 14.14 %, 11.97 % and 17.01 %. The pump start-up, the pump's charge table, the converter load and the edge time steps above made the difference (doc/notes/loop-model-pump-start.md, doc/notes/loop-model-pump-width.md, doc/notes/loop-model-start-level.md). In the run of 12c2414 the largest difference was at tt, where the whole loop dipped to -35 ps near 0.4 us and then wandered by about 15 ps at 4 MHz; a settling run of the same detector, converters and pump with the fitted ring did not do this, so it came from the ring, divider or firing taps as transistors. In the run of d1632c9 the largest is at ff (17.01 %, against the limit of 20 %), between the model and the settling run there; where in the cycle it arises was not looked at.

## Programming interface

The loop bench and the model bench share this interface (`import model`).

| Call | Returns |
|---|---|
| `fit_blocks(corner, header, netlist, folder, vdd=None, n=None)` | dict of fitted parameters, also written to folder/model_fit.json |
| `ring_subcircuit(fit, n, band, name="ring_model")` | subcircuit text with its `.model` card, ports `vdd vss vctrl ibvco fb fire` |
| `osdi_control()` | `pre_osdi` lines for the deck's `.control` block, which must come before the circuit is read |
| `ring_initial(instance, fit, n, band, vctrl, t_fb)` | `.ic` line that places the first fb rising edge of that instance at t_fb for a held vctrl (instance such as `"xring."`) |
| `step_response(fit, n, band, vctrl0, step_s, t_stop, folder, gain_code=4, pump_lead=17e-9)` | arrays of reference edge times and phase errors (fb - ref, s) of the model |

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
