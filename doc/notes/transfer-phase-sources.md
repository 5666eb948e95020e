# transfer: clipped-sine phases in place of PULSE sources

The transfer bench fed the four ring phases from PULSE sources with 50 ps edges. Each of their 16 corners in a VCO period is a breakpoint, so the time step was cut back 16 times a period, as the offset bench had found before (it went to clipped sines for 2.2 times less CPU). The bench now uses the offset bench's clipped sines (`oshspur.offset.phase_wave`, 40 ps from 10 to 90 %), crossing half supply at the same times as the pulses did.

Hand runs at tt, N = 14 (`python3 benches/transfer.py --corner tt --out build/run/transfer_tt_*`, schematic), with the bench's 20 ps step and with 10 ps:

| Phase sources, largest step | width_error_ps | share_margin_ns | trip_margin_ns | stale_distance_ns | CPU minutes |
|---|---|---|---|---|---|
| PULSE, 20 ps (before) | 27.86 | 0.852 | 0.941 | 2.014 | 1.65 |
| PULSE, 10 ps | 24.66 | 0.854 | 0.937 | 2.018 | 1.64 |
| clipped sine, 20 ps (now) | 25.87 | 0.853 | 0.941 | 2.018 | 0.72 |
| clipped sine, 10 ps | 25.86 | 0.854 | 0.938 | 2.017 | 0.86 |

The clipped-sine run reads the same width error at both steps, and within 1.2 ps of the PULSE run at 10 ps, while the PULSE run at 20 ps is 3.2 ps off its own finer run. The margins agree within 5 ps everywhere. The runs shared the machine with other simulations, so the CPU figures compare only within a pair run at the same time (the 20 ps pair ran alone one after the other, the 10 ps pair together).
