# Noise budget

The jitter row of the specification is judged on an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter cannot be read from any loop run, and the jitter of a noiseless run is never random jitter. `model/noise.py` builds the estimate from two kinds of simulation of the schematic cells: the ring's impulse sensitivity from small charge kicks in one transient, and device noise from `.noise` at the bias points of the cycle. Each source is then taken through the linear loop and the output phase noise is integrated from 10 kHz to 25 MHz.

## Ring

The ring runs with its bias cell at the corner's N x 50 MHz (700 MHz at tt with N = 14, 750 MHz at ss with N = 15, 650 MHz at ff with N = 13), with vctrl held behind 26 kohm and 1.25 pF and each phase loaded as in benches/vco.sp. A short search finds the band and the vctrl inside the pump's window that give that frequency.

One transient at 200 steps a cycle then carries 30 kicks, each a 20 ps triangle of current into one node of the first stage:

| Node | Kicks | Charge | Cycles between kicks | Edges left out after a kick |
|---|---|---|---|---|
| pos1 (outp of stage 1) | 20 | 0.2 fC | 4 | 2 |
| neg1 (outn of stage 1) | 6 | 0.2 fC | 4 | 2 |
| ring supply rail | 4 | 0.5 fC | 6 | 4 |

The rising edges of ph0 from 20 ns on are fitted as a straight line plus one step at each kick, and each step gives the phase shift per charge (rad/C) at the kick's phase in the cycle. A kick that makes the edges earlier has a positive sensitivity. The fit residual is about 0.006 ps rms.

Every run checks the rail's sensitivity against the oscillator gain. Kvco is taken from the two search runs in the chosen band that lie furthest apart in vctrl (at least 20 mV), and the slope of the rail current from a DC sweep of the held rail (below) between the same two voltages. Their ratio must agree with the mean sensitivity of the rail kicks within 0.8 to 1.25, or the run fails. In the first ring at tt (band 6) the kicks gave 4.59 MHz/uA against 4.6 MHz/uA from 187 MHz/V over 40.6 uA/V. Shifted by half a cycle, the neg1 sensitivities match those of pos1 within a tenth of the peak (0.03 to 0.05 rad/fC), which supports taking the four stages as equal.

The terminal voltages of the first stage are sampled at 32 points of a clean cycle. A second deck holds a copy of each of the stage's eight transistors at each of those points with ideal sources and runs `.noise` without KLU (KLU breaks `.noise`). The white part of each drain current is its total less the `.1overf` part, and the flicker part is kept as a spectrum. Each device d sees the sensitivity h_d of its drain node less that of its source node. With <> the mean over the 32 points of the cycle, the ring's phase noise is

```
S_phi(f) = ( sum_d <h_d^2 S_white,d> + sum_d <h_d sqrt(S_flicker,d(f))>^2 ) / (2 pi f)^2,    L(f) = S_phi(f) / 2
```

White noise folds in from every harmonic of the sensitivity, flicker noise only through its mean. The first sum gives the 1/f^2 region and the second the 1/f^3 region below the flicker corner. Four stages give four times the first stage's part, although stage 1 carries one more restore stage (the output's) than the others.

The ring's current feed (the bias cell's band branch and the ring's own reference, tuning and DAC devices) is simulated with the rail held at its mean voltage in the transient. Its current noise reaches the phase through the rail's sensitivity, the white part through its mean square and the flicker part through its mean.

## Other sources

- Pump. `.noise` of the bias cell and cells/cp.spice in quarter mode with up and dn both on and the output held at the lock's vctrl. In lock each of the four firings conducts for about the detector's reset delay (0.2 ns), so the white part is scaled by the duty D = 4 x 0.2 ns x 50 MHz = 0.04. The switches gate the mirrors' slow noise, so its part near the carrier scales with D squared.
- Filter. Thermal noise of R1, 4kTR1 at the corner's temperature.
- Booster. An estimate from kT/C only. The resets of Cs and Ch and the share leave about 2kT/(Cs + Ch) on each held voltage, whose slope is I/(Cs + Ch) with I = 40 uA, which gives about 1 ps rms for each converter. The up and dn converters are independent, and the reference ramp is common to both, which leaves 1.4 ps rms on each reference cycle. It enters as a white timing error at the detector with a one-sided density of 2 sigma^2 / f_ref. The comparators' noise is not included.
- Reference. An assumption of the input: a 50 MHz crystal reference with a floor of -150 dBc/Hz and a 1/f part of -130 dBc/Hz at 1 kHz.

The loop is the linear model G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) exp(-s latency) / N, with Z the filter impedance that the pump sees. Outside sign-off the nominal design values are used: Icp = 24 uA, R1 = 26 kohm, C1 = 30 pF, C2 = 1.25 pF, Kvco/f = 0.25 per volt and 15 ns of latency. These give a crossover of 1.18 MHz, a closed-loop bandwidth of 2.0 MHz and 61 degrees of margin.

| Source | Transfer to the output phase |
|---|---|
| Ring, ring current feed | 1 / (1 + G) |
| Reference (phase) | N G / (1 + G) |
| Pump (current) | (2 pi N / Icp) G / (1 + G) |
| R1 (voltage) | (2 pi Kvco / s) (Z_C2 / (R1 + Z_C1 + Z_C2)) / (1 + G) |
| Booster (time) | 2 pi f_vco G / (1 + G) |

## Results

Each row comes from `python3 model/noise.py --corner C` (`make noise-budget` runs all three) on the schematic cells, with the nominal loop values above. The figures are estimates.

| Corner | Total | Ring stages | Ring current feed | Pump | Filter R1 | Booster | Reference | Ring L(1 MHz), stages alone | Band, vctrl | Flicker corner (MHz) | Rail check | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30.4 | 7.5 | 29.5 | 0.67 | 1.00 | 0.46 | 0.25 | -83.4 (-95.4) | 4, 0.811 V | 3.0 | 1.05 | 2.5 |
| ss | 38.3 | 5.7 | 37.8 | 0.76 | 1.15 | 0.53 | 0.25 | -80.7 (-97.1) | 10, 0.567 V | 2.1 | 1.03 | 2.5 |
| ff | 36.9 | 8.4 | 35.9 | 0.63 | 0.88 | 0.41 | 0.25 | -82.3 (-95.0) | 1, 0.875 V | 3.4 | 0.99 | 3.8 |

Jitter is in ps rms from 10 kHz to 25 MHz and L(1 MHz) in dBc/Hz for the free-running ring. The CPU minutes include ngspice and were taken on a machine shared with other runs.

The specification's limit is 12 ps rms at every corner, so the row is missed at all three. The ring's current feed sets the total. Its largest parts come from the devices that form the unit current, before the DAC multiplies it into the rail: the fixed part's output mirror (XMNFO and XMNFS), the temperature correction (XMNG, XMPT) and the unit diodes. The noise power of each is multiplied by the square of the DAC's weight on its way to the rail. The ring stages alone stay within the 8 ps budgeted for the oscillator at tt and ss, and slightly exceed it at ff. The mean of the pos1 sensitivity is about a third of its peak, so the stages' flicker noise is upconverted strongly and the flicker corner lies between 1.8 and 3.4 MHz. doc/notes/noise-ring-feed.md gives the figures of both rings that were estimated.

doc/plots/phase_noise.png shows the output phase noise at tt by source, with the free-running ring for comparison.

## Not included

- The ring's level-restore stages, the divider, the booster timing and the output buffer add their own edge jitter, which is not counted. Their budget is 1 ps each.
- Supply and substrate noise.
- The detector's noise and the booster's comparators.

## Use from the model bench

`budget(corner, header, netlist, folder, loop)` (header and netlist are file paths) runs its own decks in `folder`, using the header and the cells that it is given (in sign-off, $SIGNOFF_HEADER and $SIGNOFF_NETLIST). The header must set `.param vdd` and `.temp`. KLU is taken out of its options for the `.noise` decks, and a `.noise` deck that does not report the sparse solver fails. Every failed simulation raises.

| Key of loop | Meaning |
|---|---|
| icp | pump current of the plain loop, A |
| kvco_hz_per_v | oscillator gain, Hz/V |
| n | divide ratio |
| r1, c1, c2 | filter, ohm and F |
| latency_s | booster latency, s |
| f_ref, f_vco | reference and output frequency, Hz |
| band (optional) | first band of the search, default 6, 12 and 3 at tt, ss and ff |

| Key of the result | Meaning |
|---|---|
| jitter_ps | total rms jitter, 10 kHz to 25 MHz |
| by_source | rms jitter of ring, ring_bias, pump, filter, booster and reference, ps |
| curves | offsets (frequency_hz) with L(f) of the total, each source and the free-running ring, dBc/Hz |
| ring_dbc_1mhz | free-running ring at 1 MHz offset, with ring_stages_dbc_1mhz and ring_bias_dbc_1mhz |
| ring_bias_devices_ps, ring_stage_devices_ps | jitter of each device of the current feed and of the first stage |
| band, vctrl, ring_mhz | operating point of the ring |
| rail_check, fit_residual_ps | the two checks of the sensitivity run |
| loop | crossover, margin, closed-loop bandwidth, zero and pole of the loop it was given |
| isf | sensitivity of each kicked node, rad/fC by phase |
| cpu_minutes | CPU time of the call, ngspice included |
