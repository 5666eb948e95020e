# In-lock bench: start off lock and a two-cycle spur window

The in-lock run used to start exactly in lock, settle for 100 ns and read the spurs over 16 reference cycles. Started that way the mean phase error over the first ten cycles is a few ps, set by static offsets and wander, so its sign against the filter charge is a coin flip. At ss the old run sat at -51 ps over its window with the loop still moving. The run now starts 0.2 ns off lock (reference late), counts the first ten cycles from there, and opens the spur window once the loop has settled from that start.

## Settling from 0.2 ns

We ran the bench at ss and tt with the window opened after 10 cycles and held for 22, so that every later start and length could be read from the same waveforms. The phase error (fb - ref, ps) at each reference edge:

| Cycles | ss | tt |
|---|---|---|
| 0 to 9 | -210 -207 -193 -172 -148 -123 -98 -75 -54 -36 | -208 -197 -173 -138 -101 -61 -29 4 27 39 |
| 10 to 17 | -23 -15 -12 -13 -17 -24 -31 -38 | 43 37 27 18 6 -5 -13 -19 |
| 18 to 25 | -42 -43 -44 -43 -42 -40 -39 -38 | -23 -24 -22 -17 -11 -10 -10 -12 |
| 26 to 31 | -37 -37 -38 -38 -38 -39 | -13 -15 -20 -28 -30 -27 |

At ss the loop overshoots once and holds -38 to -44 ps from cycle 18 on, its static offset at that corner. At tt it reaches -23 ps at cycle 18 and then wanders by about ±10 ps around -18 ps, which is the loop's own slow motion and does not die out within 32 cycles. The window therefore opens after 18 cycles (360 ns). In the ff run of the bench the errors over cycles 14 to 20 read -16, -23, -26, -26, -24, -21 and -19 ps.

## Window length

The floor run (ring and buffer alone, vctrl held, same time step) does not average down with length, because its error is the time-step pattern, which repeats. Worst of the four tones, window from 40 ns:

| Reference cycles | 2 | 4 | 8 | 16 | 22 |
|---|---|---|---|---|---|
| floor at ss (dBc) | -68.5 | -69.0 | -69.1 | -69.3 | -69.5 |
| floor at tt (dBc) | -66.1 | -64.8 | -62.2 | -64.8 | -65.7 |

Floor windows of two cycles placed along the 22 read -59.7 to -68.6 dBc at tt, and of four cycles -61.0 to -69.3 dBc, so the spread comes from the window's place, not its length. The in-lock spurs at ss with the window opened after 18 cycles read alike for every length:

| Reference cycles | 2 | 3 | 4 | 8 |
|---|---|---|---|---|
| spur at 50 MHz (dBc) | -72.1 | -71.7 | -72.0 | -72.5 |
| spur at 200 MHz (dBc) | -78.1 | -78.6 | -78.7 | -78.2 |

One cycle is refused by the fit, because its edges span less than a period of 50 MHz. Two cycles resolve all four tones beside the drift terms. On synthetic edges, 1 ps at 50 MHz and 2 ps at 200 MHz under 50 ps of 1.5 MHz wander are recovered within 0.03 dB from 2 to 16 cycles, and a test keeps the two-cycle case. The window and the floor run's window are two cycles, and the floor lies 26 dB or more under the -40 dBc stretch limit.

The vctrl and band-bias tones are now fitted together with the drift polynomial. Taking a fourth-order polynomial off first, as before, kept only 58 % of a 50 MHz tone over two cycles.

## Old and new window at ss

| Figure | 16 cycles from cycle 16 | 2 cycles from cycle 18 |
|---|---|---|
| spur at 50 MHz, raw (dBc) | -74.3 | -72.1 |
| spur at 100 MHz (dBc) | -75.7 | -74.6 |
| spur at 150 MHz (dBc) | -77.3 | -77.1 |
| spur at 200 MHz, raw (dBc) | -78.6 | -78.1 |
| floor, worst tone (dBc) | -69.3 | -68.5 |
| phase error over the window (ps) | -31 to -44 | -42, -43 |
| in-lock deck CPU (s) | 598 (for 32 cycles) | 444 |
| bench CPU minutes | 13.2 | 9.6 |

Both windows put every spur under its floor at ss. The 16-cycle figures are read from the waveforms of the first run.

Runs (schematic): `python3 benches/inlock.py --corner ss --settle 10 --cycles 22 --out build/run/inlock_ss_study` (and the same at tt into build/run/inlock_tt_study), and `python3 benches/inlock.py --corner ss --out build/run/inlock_ss` with the defaults of 18 and 2 cycles.
