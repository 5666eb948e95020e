# Transistor loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/oshspur.toml`) simulates the analog top `cells/pll.spice` with every block as transistors and the booster engaged: detector, both booster cells, pump, filter, ring, divider, bias and output buffer. Nothing behavioural sits between the blocks. The supply is an ideal source at the corner's voltage, the reference is a 50 MHz pulse with 100 ps edges behind 200 ohm and 50 fF, and every static code (N, band, taps, phase selects, trim, mode bits) comes from a source behind 500 ohm.

| Corner | N | Band | Target |
|---|---|---|---|
| tt | 14 | 6 | 700 MHz |
| ss | 15 | 12 | 750 MHz |
| ff | 13 | 3 | 650 MHz |

The band is the one whose curve in the corner's band map (`benches/vco.sp`) holds the target nearest the middle of the pump's window.

## Procedure

- Preset runs. The pump is disabled and vctrl is held by `.ic` on the filter. The ring runs open loop for 100 ns and its frequency is measured on ph0 after 40 ns. A secant search on vctrl, started at vdd/2 with the nominal Kvco/f of 0.25 per volt, repeats this until the ring is within 0.2 % of the target (at most four runs). The divider's count of the same run must agree with the ring within 0.1 %.
- Loop run. The same deck is run again from the last preset vctrl. The pump is enabled 3 ns after the second-last feedback edge of the preset run, and the first reference edge is placed 0.5 ns after the last one, so the loop starts with the reference 0.5 ns late. Because the simulation is deterministic, the loop run repeats the preset run exactly up to the enable.
- The run lasts 2 us after the first reference edge, at 50 time steps a VCO cycle (trap). In the tt run the error rose from -511 ps through +178 ps and stayed within 15 ps of its final -23 ps from 0.8 us on, so the last 16 reference cycles (1.68 to 2 us) see the settled loop.

## Figures

| Figure | Meaning |
|---|---|
| lock_error_ps | largest magnitude of the feedback edge minus the reference edge over the last 16 reference cycles |
| peak_error_ns | largest magnitude of that offset over the whole run |
| first_error_ps | offset at the first reference edge, about -500 ps |
| band_ripple_uv | peak-to-peak 50 MHz component on the ring's band bias (ibvco) over the last 16 cycles |
| loop_power_mw | mean supply power over the last 16 cycles, for information (the power row belongs to the in-lock bench) |
| preset_error_pct | frequency error of the last preset run |

The 2 us run is shorter than the 3 us of the plan. The whole top holds 960 transistors and takes about 1.3 s of CPU per nanosecond simulated, so one corner takes close to an hour and CI runs the three corners side by side.
