# In-lock bench

The in-lock bench (`benches/inlock.py`, bench `inlock` of `signoff/oshspur.toml`) runs the whole transistor top `cells/pll.spice` with the booster engaged, started 0.2 ns off lock at ss and ff. At tt it reads the loop bench's whole transistor loop, started 0.5 ns off lock, from the deck store of the same sign-off run (doc/notes/deck-store.md), so that the one deck serves both benches. Its first ten reference cycles are the ten transistor cycles of the specification's two-run form and give the counts and the charge sign at every corner. Once the loop has settled, two more reference cycles give the spurs on clk_out, the band-bias ripple and the supply power of the macro. Every figure comes from the schematic (hand-written cells with estimated wire loads).

| Corner | N | Target |
|---|---|---|
| tt | 14 | 700 MHz |
| ss | 15 | 750 MHz |
| ff | 13 | 650 MHz |

## Procedure

- The band and vctrl are found from short runs of the ring and bias cells alone, exactly as in the loop bench (doc/loop.md). The ring's Kvco at that point is measured from two runs 30 mV either side.
- An AC run of the lpf cell alone at the corner, both capacitor nodes driven together so that no current flows through R1, gives the cell's capacitance on the zero node (C1 side) and on vctrl (C2 side). These go into the filter charge, so the charge follows the kit's capacitor corner and whatever the netlist holds.
- The in-lock run starts the whole top with vctrl at the preset and the pump and reference held low. Within the same deck it enables the pump 3 ns after the first feedback edge after 20 ns and starts the reference 0.2 ns after the next one, as the loop bench does (doc/loop.md). It runs 18 reference cycles (360 ns) and then the spur window of 2 reference cycles (40 ns), at 50 time steps a VCO cycle, 100 at ff (doc/notes/ff-cold-time-step.md). At tt the figures come from the loop bench's whole loop, which starts 0.5 ns off lock.
- A floor run holds the ring's vctrl with a source and drives the output buffer from the ring alone, with the same time step and a 50 MHz pulse source on a dummy load so that the time-step pattern repeats at the reference rate as in the top. Its window of 2 cycles starts at 40 ns, once the ring has settled: with no loop it needs no settling of its own.
- Every deck holds the output buffer's inputs low and high over its first nanosecond, and every run stops with an error when its initial transient solution holds a node outside -0.5 to 2.5 V (doc/notes/outbuf-false-operating-point.md).
- The ring preset runs one deck a ring (doc/notes/ring-preset-single-decks.md), at the time step of the in-lock run.

## Ten cycles off lock

A reference late by 0.2 ns is a negative phase error (fb - ref), so the pump must take charge off the filter and the net charge over the ten cycles must be negative. Started exactly in lock, the mean error would be a few ps set by static offsets and wander, and its sign would be a coin flip.

- `fire_count_min` and `fire_count_max` count the rising edges of `fire` in each reference cycle, from 1 ns before its edge to 1 ns before the next.
- `period_count_min` and `period_count_max` count the rising edges of ph0 in each feedback cycle, between the feedback edges matched to consecutive reference edges. A reference edge with no feedback edge within half a period stops the bench with an error. `periods_ok` is 1 when every cycle holds exactly N.
- `filter_charge_fc` is the C1-side capacitance times the change of the zero node plus the C2-side capacitance times the change of vctrl, from 1 ns before the first to 1 ns before the eleventh reference edge. `charge_sign_ok` is 1 when it has the sign of `cycles_mean_error_ps`, the mean phase error over the ten cycles, and neither is zero.

## Spur window

The window opens after 18 reference cycles, once the loop has settled from the 0.2 ns start, and holds two. At tt it holds the last two whole cycles of the loop bench's 0.75 us run, 700 to 740 ns after the reference starts. The phase error at the two reference edges of the window reads -23 and -24 ps at tt, -42 and -43 ps at ss, and -24 and -21 ps at ff. doc/notes/inlock-window.md gives the whole error sequence and the choice of both numbers: the floor does not fall with a longer window, and two cycles read the ss spurs within 1 dB of four and eight.

The spurs are taken from the edge times of clk_out, both edges, over the window (`oshspur/spur.py`). The rising and falling edges are put on a common grid of one period with an offset of their own, so a duty cycle away from 50 % does not read as a spur. The grid, a phase wander up to the fourth power of time, and tones at 50, 100, 150 and 200 MHz are fitted together by least squares (doc/notes/inlock-spur-wander.md). A timing tone of peak Δt is a phase modulation of peak φ = 2π f_vco Δt, and its sideband is 20 log10(φ/2) dBc. Edge lists that do not alternate, miss an edge or hold a non-finite value are refused.

The floor of the measurement is set by the time step, because ngspice interpolates each edge between time points. `spur_floor_dbc` is the worst of the four tones in the floor run. A spur under that floor is not resolved, so the figures that the rows judge, `spur50_dbc` and `spur200_dbc`, are the larger of the raw spur and the floor, and `spur50_on_floor` and `spur200_on_floor` are 1 where the floor set the figure. The raw spurs are printed as `spur50_raw_dbc` and `spur200_raw_dbc`.

As a cross-check, the vctrl tones at 50 and 200 MHz are fitted beside the same drift terms and turned into a sideband through the measured Kvco (β = Kvco · V_peak / f_m, 20 log10(β/2)). That figure covers the ripple on the control voltage only. The edge figure also holds what reaches clk_out by other paths, such as supply and load coupling of the flops on ph0 (design review row 27).

## Figures

| Figure | Meaning |
|---|---|
| fire_count_min, fire_count_max | fewest and most firings in a reference cycle, first ten cycles |
| period_count_min, period_count_max, periods_ok | ph0 periods in each feedback cycle of those ten, and 1 when every one holds N |
| filter_charge_fc, cycles_mean_error_ps, charge_sign_ok | net filter charge and mean phase error over those ten, and 1 when their signs agree |
| filter_c1_pf, filter_c2_pf | capacitance of the lpf cell on its zero node and on vctrl, from its AC run |
| first_error_ps | phase error at the first reference edge, about -200 ps |
| lock_error_ps, mean_error_ps | largest and mean phase error over the spur window |
| spur50_dbc, spur200_dbc | sidebands at 50 and 200 MHz on clk_out as judged, the larger of the raw spur and the floor |
| spur50_raw_dbc, spur200_raw_dbc, spur50_on_floor, spur200_on_floor | the raw fit, and 1 where the floor set the judged figure |
| spur100_dbc, spur150_dbc | raw sidebands at 100 and 150 MHz, for information |
| spur50_plain_dbc, spur200_plain_dbc | the fit without the drift terms, for information |
| ph0_spur50_dbc, ph0_spur200_dbc | the same measurement on ph0, which clocks the divider and the firing timing |
| vctrl_ripple50_uv, vctrl_ripple200_uv, vctrl_spur50_dbc, vctrl_spur200_dbc | peak-to-peak vctrl tones over the window and the sidebands predicted from them and Kvco |
| band_ripple_uv | peak-to-peak 50 MHz tone on ibvco over the window |
| spur_floor_dbc | worst tone of the floor run |
| power_mw | mean supply power of the whole macro over the window |
| cpu_minutes | CPU time of the script and every ngspice run |

## Results

Every figure below comes from the schematic, from hand runs of this bench on the cells of commit a57c2a9 (`python3 benches/inlock.py --corner C --out build/run/inlock_C`). The ff decks ran at 100 time steps a VCO cycle, tt and ss at 50. These tt figures are from the bench's own run from 0.2 ns with the window after 18 cycles, as ss and ff still run. With the loop bench's whole loop at tt (`signoff sim signoff/oshspur.toml model loop inlock --corner tt`, commit 9ac8c3a) the tt figures read: first_error_ps -508.3, cycles_mean_error_ps -263.2, filter_charge_fc -68.2, counts 4, 4, 14, 14 and charge_sign_ok 1, lock_error_ps 5.5 and mean_error_ps -4.7 over the window, spur50_raw_dbc -63.25 and spur200_raw_dbc -68.0 against a floor of -66.15, so spur50_dbc -63.25 (above the floor) and spur200_dbc -66.15 (on the floor), power_mw 5.50.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, preset vctrl (V) | 4, 0.8132 | 8, 0.9013 | 1, 0.8727 | |
| Kvco at the preset (MHz/V) | 187.0 | 172.6 | 198.5 | |
| top_preset_error_pct | -0.019 | 0.003 | 0.004 | |
| filter_c1_pf, filter_c2_pf | 30.03, 1.264 | 33.69, 1.419 | 26.56, 1.118 | |
| fire_count_min, fire_count_max | 4, 4 | 4, 4 | 4, 4 | 4 |
| period_count_min, period_count_max, periods_ok | 14, 14, 1 | 15, 15, 1 | 13, 13, 1 | N, 1 |
| cycles_mean_error_ps, filter_charge_fc | -83.4, -22.4 | -131.5, -35.1 | -71.2, -24.5 | same sign |
| charge_sign_ok | 1 | 1 | 1 | 1 |
| first_error_ps | -208.3 | -209.8 | -210.2 | |
| lock_error_ps, mean_error_ps (window) | 24.0, -23.7 | 43.4, -42.6 | 24.4, -22.9 | |
| spur50_raw_dbc, spur200_raw_dbc | -65.3, -68.6 | -72.1, -78.1 | -78.7, -87.5 | |
| spur_floor_dbc | -66.2 | -68.6 | -77.5 | |
| spur50_dbc (on the floor) | -65.3 (no) | -68.6 (yes) | -77.5 (yes) | at most -35 (stretch -40) |
| spur200_dbc (on the floor) | -66.2 (yes) | -68.6 (yes) | -77.5 (yes) | at most -35 (stretch -40) |
| spur100_dbc, spur150_dbc | -68.7, -68.7 | -74.6, -77.1 | -85.3, -91.2 | |
| spur50_plain_dbc, spur200_plain_dbc | -63.5, -69.7 | -68.0, -79.0 | -78.2, -85.7 | |
| ph0_spur50_dbc, ph0_spur200_dbc | -67.4, -59.9 | -65.6, -65.2 | -65.7, -72.6 | |
| vctrl_spur50_dbc, vctrl_spur200_dbc | -109.9, -102.6 | -102.5, -105.1 | -112.6, -106.2 | |
| band_ripple_uv | 0.0003 | 0.0005 | 0.0002 | at most 40 |
| power_mw | 5.49 | 5.47 | 5.94 | at most 14 (tt) |
| cpu_minutes | 12.1 | 9.6 | 17.7 | |

Both spurs meet the limit and the stretch limit at every corner. Only the 50 MHz spur at tt reads above its floor, by 0.9 dB. Every other judged spur is the floor of its run, so the rows hold the measurement's resolution there, 26 dB or more under the stretch limit. At tt the 200 MHz tone on ph0 reads -59.9 dBc, 6 dB above the floor at which clk_out reads, so the separate restore stage for the output buffer still does its work (design review row 27). The band-bias ripple is a few nV because the supply is ideal, so the figure is printed as it is (`as_printed`).

## Power by block

`make power-blocks` (`tools/power_blocks.py`) splits the macro's power in lock among its analog blocks. It runs the deck that this bench reads at tt, the loop bench's whole loop from the 0.5 ns step, on the schematic cells with booster_conv's extraction (`signoff extract signoff/booster_conv.toml booster_conv`). The run writes its own copy of the top in which every block's vdd pin is a net of its own, fed from vdd through a zero-volt source (`oshspur/power.py`), and puts that copy in place of cells/pll.spice in its own deck. Nothing else of the deck changes. The sign-off decks are built by the same code as before and keep their text, so the deck store is not affected. Each block's power is its source's mean over the spur window, the last two whole reference cycles (700 to 740 ns after the reference starts). The blocks must add up to the macro's own supply within 1 %, or the run fails. pll_ctrl is not in the analog deck, so its power is not included.

Each figure is the power that enters the block's vdd pin. The reference currents that bias sources into ibn0, ibn1 and ibvco are therefore counted at bias, and the current that it sinks from ibp0 at booster_conv. About 0.56 mW of bias is the preset ladder's 310 uA, which flows in lock too. The lpf cell's vdd feeds only the logic of its preset switch.

| Block | Power (mW) | Share (%) |
|---|---|---|
| bias | 0.715 | 12.7 |
| pfd | 0.042 | 0.7 |
| booster_conv | 0.676 | 12.0 |
| booster_seq | 0.167 | 3.0 |
| booster_fire | 0.473 | 8.4 |
| cp | 0.170 | 3.0 |
| lpf | 0.000 (0.9 nW) | 0.0 |
| vco | 1.977 | 35.0 |
| fbdiv | 0.455 | 8.1 |
| outbuf | 0.968 | 17.2 |
| total | 5.644 | |

These figures come from `make power-blocks` on commit 5187e95 (doc/runs/power_blocks.txt, schematic cells with booster_conv extracted, tt). The blocks add up to the macro's supply of the same run, 5.6436 mW, to the last digit printed. The sign-off run of 69fd27c read 5.6422 mW on the deck without the block sources. The extra sources change the time points a little, and the lock error over the window read 15.0 ps against 15.8. The run took 7.7 CPU minutes, 422 s of them in the loop deck. An earlier run of the same deck gave the same figures in 8.7 CPU minutes.

## CPU time

Before this form the bench started in lock, settled 100 ns and measured 16 cycles, with the ten cycles run separately by the loop bench at ss and ff. It took 13.9, 12.5 and 21.3 CPU minutes at tt, ss and ff in the sign-off run of 5c353df. The runs above took 12.1, 9.6 and 17.7. The in-lock deck took 553, 444 and 796 s of them, the timing run 74, 65 and 126 s, the nine preset decks 82, 52 and 123 s and the floor run 15, 16 and 19 s. The tt run shared the machine with more simulations than the others: the same deck of the study run at tt took 0.98 s of CPU a simulated ns, against 1.25 s here. The timing run is now part of the in-lock deck itself. At ss that saved its 84 s and left every figure within 0.7 ps, 0.2 fC and 0.03 dB of the run with the separate deck (doc/notes/loop-release-in-deck.md).

## Spurs with the booster engaged and bypassed

`make spurs` runs the whole transistor loop in lock at tt twice, once with the booster engaged and once bypassed. Bypassed means bypass high and quarter low at the top's pins, so the detector drives the pump at full current, as in the logic's bypass mode. Both runs simulate booster_conv's extraction (capacitance only, from `signoff extract signoff/booster_conv.toml booster_conv`) and the schematic of every other cell with its wire estimates. They use the bench's own run (`--own-run`) with the reference started at a feedback edge (`--offset-ps 0`), settle for 12 reference cycles and read the spurs over the next 8 (160 ns), at 400 time steps a VCO cycle. The two runs go in parallel, one thread each. Each is recorded in doc/runs/spurs_booster.txt or doc/runs/spurs_bypassed.txt whether it finishes or not, and tools/plot_spurs.py draws doc/plots/spur_spectrum.png from the two run folders.

The step count comes from the bypassed run, whose 50 MHz spur the floor must clear by 10 dB. The trials below ran with the earlier detector (commit adcf91f); with the present one the bypassed spur reads -102.7 dBc at 400 steps, 11.0 dB over the floor. The edge fit of that spur followed the floor down to 200 steps, so only 400 steps resolve it (doc/notes/inlock-spur-time-step.md):

| Steps a VCO cycle | 50 | 100 | 200 | 400 |
|---|---|---|---|---|
| floor_dbc | -62.2 | -82.7 | -99.1 | -113.7 |
| bypassed spur50_raw_dbc | -72.4 | -83.6 | -100.5 | -101.0 |
| in-lock deck, CPU s a simulated ns (bypassed) | 0.58 | 0.89 | 1.65 | 2.87 |

The spectrum is an FFT of clk_out over the same window, resampled at 0.5 ps from the simulator's points, with a Kaiser window of beta 18 and zero padding by four. The window holds whole reference cycles, so the carrier and its 50 MHz sidebands fall on bins.

The recorded runs are those of commit d77838d, with the detector's held-back reset (doc/notes/pfd-reset-delay.md). The FFT sidebands below come from tools/plot_spurs.py's `sideband_dbc` on the same two run folders.

| Figure | Engaged | Bypassed |
|---|---|---|
| spur50_raw_dbc, edge fit | -121.3 (under the floor) | -102.7 |
| 50 MHz sidebands of the FFT, lower and upper (dBc) | -120.6, -120.7 | -102.4, -102.4 |
| ripple_spur50_dbc, from the vctrl ripple and Kvco | -117.8 | -101.0 |
| vctrl_ripple50_uv, vctrl_ripple200_uv | 1.4, 15.2 | 9.4, 8.5 |
| spur200_raw_dbc, edge fit | -112.9 | -120.3 (under the floor) |
| 200 MHz sidebands of the FFT (dBc) | -112.4, -112.4 | -119.5, -118.6 |
| floor_dbc | -113.7 | -113.7 |
| lock_error_ps, mean_error_ps | 17.7, -17.2 | 36.3, -35.3 |
| ph0_spur200_dbc | -63.8 | -63.9 |
| cpu_minutes | 26.0 | 25.5 |

The booster moves the pump's ripple from 50 to 200 MHz, as it should. The 50 MHz spur falls from -102.4 dBc bypassed to -120.6 dBc engaged by the FFT, 18 dB, and from -101.0 to -117.8 dBc by the vctrl ripple, 17 dB; the engaged edge fit lies under the floor. The 200 MHz spur rises to -112.4 dBc, where the loop filter and the ring's gain leave it far under the stretch limit. Both modes lie 60 dB or more under the -40 dBc stretch limit. The supply is ideal, so the figures hold no supply coupling.

The runs of the earlier detector (commit adcf91f, reset about 180 ps at tt), whose lock widths sat on the pump's turn-on, read -101.8 dBc engaged and -99.9 dBc bypassed by the FFT: there the booster lowered the 50 MHz spur by only 2 dB, and the edge fit read the engaged loop 2.5 dB higher, because of a slow wander that the fourth-order drift terms did not take up (doc/notes/inlock-spur-time-step.md).
