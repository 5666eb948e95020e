# Corner crossings

Before the corners count as closed, each block's shortest bench runs once at four crossings of process, supply, temperature and passive end that the sign-off corners leave out. `make crossings` runs them (tools/crossings.py, at most two simulations at a time) and writes its summary to doc/runs/crossings.txt. Every figure here is from the schematic (hand-written cells with estimated wire loads). Nothing is from an extracted layout.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | xhigh_po_temp |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high | 1.18171 |
| fast_hot_low_supply | ff | 1.71 V | 125 C | low | 0.79500 |
| slow_low_passives | ss | 1.71 V | 125 C | low | 0.79500 |
| fast_high_passives | ff | 1.89 V | -40 C | high | 1.18171 |

The length factor xhigh_po_temp comes from tools.simrun.xhigh_po_temp at the crossing's own temperature and resistor end. We checked one generated deck of each kind. The decks (through tools/simrun.py) and the headers of the command benches include the kit's fet, res and cap parameter files and the rescap files of the crossing's end, with `.temp`, `.param vdd` and `.param xhigh_po_temp` set for the crossing.

## How each block is judged

| Block | Bench | How it runs | Judged by |
|---|---|---|---|
| bias | bias | benches/bias.py with a header for the crossing; ibn0 times R1 at the crossing's temperature alone | bias_ir1, preset_levels, band_bias_supply_ripple |
| pfd | benches/pfd.sp | deck | every width printed, up minus dn slope 0.9 to 1.1 against the input offset |
| booster_conv | conv | deck | conv_linear, conv_gain_up, conv_gain_dn, conv_gain_match |
| booster_fire | fire | deck | fire_spacing, fire_count |
| cp | pump | benches/pump.py with a header for the crossing | pump_window, pump_mismatch |
| lpf | benches/preset.sp | deck | preset level within 10 mV after 2 us (1 % of the vlo to vhi span the trim counts across); settling after 320 ns shown |
| vco | vco | deck and benches/vco_post.py | range_low, range_high, band_overlap, vco_kvco_flat |
| fbdiv | divider | deck | divider_fast |
| outbuf | outbuf | deck | dcc_reach_up, dcc_reach_down, dcc_decision, dcc_chop (outbuf_power is a typical row and is shown only) |

Limits are read from signoff/oshspur.toml and the locked file it includes, stretch rows left out. As in sign-off, every value printed under a figure's name is judged, the worst is reported, and a negative value fails against a lone maximum unless the bench lists it as printed. A run that exits non-zero, or a row whose figure is missing, counts as a failure.

## First run

Command `make crossings` on commit 1e37f30, started 19:17 UTC, 50.8 CPU minutes and 26.8 minutes of wall time. The runner itself was the working copy described in doc/notes/crossings-judging.md.

| Block | Row | Limit | slow_cold | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|
| bias | bias_ir1 (%) | at most 3 | 2.875 | 1.569 | 1.121 | 2.934 |
| bias | preset_levels | at least 1 | 1 | 1 | 1 | 1 |
| bias | band_bias_supply_ripple (uV) | at most 40 | 12.44 | 45.59 (missed) | 45.38 (missed) | 12.6 |
| pfd | widths printed | 14 | 14 | 14 | 14 | 14 |
| pfd | reset delay (ps) | shown | 246.1 | 192.8 | 266.5 | 156.1 |
| pfd | transfer slope | 0.9 to 1.1 | 1.026 | 1.021 | 1.028 | 1.015 |
| booster_conv | conv_linear (ps) | at most 25 | 4.257 | 8.094 | 5.623 | 9.99 |
| booster_conv | conv_gain_up | 0.97 to 1.03 | 1.003 | 1.003 | 0.9992 | 0.9945 |
| booster_conv | conv_gain_dn | 0.97 to 1.03 | 1.007 | 1.008 | 1.008 | 0.9968 |
| booster_conv | conv_gain_match (%) | at most 2 | 0.4073 | 0.5293 | 0.9037 | 0.2262 |
| booster_fire | fire_spacing (ps) | at most 20 | 4.388 | 2.297 | 4.367 | 2.603 |
| booster_fire | fire_count | exactly 4 | 4 | 4 | 4 | 4 |
| cp | pump_window (%) | at most 2 | 0.2564 | 0.3308 | 0.4327 | 0.2784 |
| cp | pump_mismatch (%) | at most 5 | 0.4676 | 0.7175 | 0.5198 | 0.3962 |
| lpf | preset error (mV) | at most 10 | 212.2 (missed) | 0.0457 | 1.32 | 2.427 |
| lpf | settling to vlo after 320 ns (mV) | shown | 24.13 | 4.455 | 8.217 | 13.7 |
| lpf | settling to vhi after 320 ns (mV) | shown | 417.8 | 147.5 | 184.5 | 309.2 |
| vco | range_low (MHz) | at most 600 | no figure | 594.5 | 390 | 481.4 |
| vco | range_high (MHz) | at least 800 | no figure | 1363 | 1039 | 1467 |
| vco | band_overlap (%) | at least 40 | no figure | 59.7 | 75.8 | 73.2 |
| vco | vco_kvco_flat (%) | at most 7 | no figure | 18.1 (missed) | 18 (missed) | 13 (missed) |
| fbdiv | divider_fast | at least 1 | 1 | 1 | 1 | 1 |
| outbuf | dcc_reach_up (ps) | at least 100 | 0 (missed, run failed) | 68.1 (missed) | 88.1 (missed) | 262.4 |
| outbuf | dcc_reach_down (ps) | at least 100 | 737.6 | 91.25 (missed) | 116.4 | 263.1 |
| outbuf | dcc_decision (ns) | at most 150 | 50.68 | 26.31 | 24.2 | 54.1 |
| outbuf | dcc_chop | at least 1 | 1 | 1 | 1 | 1 |
| outbuf | outbuf_power (mW) | 1.5 at tt, shown | 0.801 | 0.9953 | 0.9784 | 1.212 |

Two cells were being changed for other rows while this run was made. The booster_conv comparators were being reworked for the static phase error, and the file changed again at 19:46, after the conv runs (19:19 to 19:25). The gain-code part of the pump was being reworked for the loop gain. cells/cp.spice had not yet changed when the pump ran, so those runs used the committed pump. Both blocks' crossings must be run again once those changes land (`python3 tools/crossings.py --block booster_conv --block cp`).

## What failed and what was done

- bias: the ripple on the ring's band bias at 125 C with low passives. XCD on ibvco went from 2 to 4 pF (doc/notes/crossings-bias.md). The sign-off bias bench still meets its rows at tt, ss and ff (ripple 12.0, 10.8 and 17.1 uV, bias_ir1 0.479, 2.875 and 2.76 %).
- lpf: the preset left vctrl 212 mV short of vhi at slow_cold. The PMOS halves of the select and preset switches are now LVT (doc/notes/crossings-lpf.md). benches/preset.sp reads 0.03, 0.24 and 0.002 mV at tt, ss and ff.
- vco: no figure at slow_cold, because the bench allows the ring 3 ns to start and it took 6.3 ns there. A copy of the deck with 10 ns for the start met range_low, range_high and band_overlap (264.8 MHz, 991.4 MHz, 83.7 %). The bench is unchanged here (doc/notes/crossings-vco.md). vco_kvco_flat misses at every crossing, as at the corners, and a copy of the deck that times settled edges reads 6.1 % at tt.
- outbuf: the trim reach misses at both hot crossings with low passives, and the trim stops working at slow_cold. It stays open (doc/notes/crossings-outbuf.md).

## Final run

Command `make crossings` after the bias and lpf changes, started 20:33 UTC on commit 1e37f30 with the working tree of that time, 45.8 CPU minutes and 23.6 minutes of wall time. That tree held the booster_conv comparator work and the pump's gain-code work in progress, so the conv and pump figures below are of those cells as they stood then. The comparator work was not kept, so the committed booster_conv is the cell of the first run, whose conv figures stand for it. The pump's gain code was committed after this run. The summary is in doc/runs/crossings.txt.

| Block | Row | Limit | slow_cold | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|
| bias | bias_ir1 (%) | at most 3 | 2.875 | 1.569 | 1.121 | 2.934 |
| bias | preset_levels | at least 1 | 1 | 1 | 1 | 1 |
| bias | band_bias_supply_ripple (uV) | at most 40 | 6.41 | 23.62 | 23.48 | 6.497 |
| pfd | widths printed | 14 | 14 | 14 | 14 | 14 |
| pfd | reset delay (ps) | shown | 246.1 | 192.8 | 266.5 | 156.1 |
| pfd | transfer slope | 0.9 to 1.1 | 1.026 | 1.021 | 1.028 | 1.015 |
| booster_conv | conv_linear (ps) | at most 25 | 5.481 | 7.68 | 6.693 | 10.04 |
| booster_conv | conv_gain_up | 0.97 to 1.03 | 1.001 | 1.003 | 0.9971 | 0.993 |
| booster_conv | conv_gain_dn | 0.97 to 1.03 | 1.007 | 1.01 | 1.008 | 0.9968 |
| booster_conv | conv_gain_match (%) | at most 2 | 0.5307 | 0.6812 | 1.057 | 0.3838 |
| booster_fire | fire_spacing (ps) | at most 20 | 4.388 | 2.297 | 4.367 | 2.603 |
| booster_fire | fire_count | exactly 4 | 4 | 4 | 4 | 4 |
| cp | pump_window (%) | at most 2 | 0.262 | 0.3627 | 0.442 | 0.2762 |
| cp | pump_mismatch (%) | at most 5 | 0.465 | 0.7399 | 0.5293 | 0.3966 |
| lpf | preset error (mV) | at most 10 | 8.227 | 0.003 | 0.016 | 0.121 |
| lpf | settling to vlo after 320 ns (mV) | shown | 24.1 | 3.657 | 7.637 | 13.48 |
| lpf | settling to vhi after 320 ns (mV) | shown | 307.8 | 115.6 | 154.9 | 275.1 |
| vco | range_low (MHz) | at most 600 | no figure | 594.7 | 390.2 | 481.9 |
| vco | range_high (MHz) | at least 800 | no figure | 1363 | 1039 | 1465 |
| vco | band_overlap (%) | at least 40 | no figure | 59.8 | 75.7 | 73.3 |
| vco | vco_kvco_flat (%) | at most 7 | no figure | 18.9 (missed) | 20.6 (missed) | 14 (missed) |
| fbdiv | divider_fast | at least 1 | 1 | 1 | 1 | 1 |
| outbuf | dcc_reach_up (ps) | at least 100 | 0 (missed, run failed) | 68.1 (missed) | 88.1 (missed) | 262.4 |
| outbuf | dcc_reach_down (ps) | at least 100 | 737.6 | 91.25 (missed) | 116.4 | 263.1 |
| outbuf | dcc_decision (ns) | at most 150 | 50.68 | 26.31 | 24.2 | 54.1 |
| outbuf | dcc_chop | at least 1 | 1 | 1 | 1 | 1 |
| outbuf | outbuf_power (mW) | 1.5 at tt, shown | 0.801 | 0.9953 | 0.9784 | 1.212 |

The runner counts 13 failures: the vco run at slow_cold and its four rows left unprinted, vco_kvco_flat at the other three crossings, the outbuf run at slow_cold, and four trim reach figures at three crossings. range_low at fast_hot_low_supply (594.7 MHz) has 5 MHz of margin, the least of any range figure.

CPU minutes per run:

| Block | slow_cold | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|
| bias | 0.67 | 0.66 | 0.63 | 0.64 |
| pfd | 0.35 | 0.34 | 0.35 | 0.35 |
| booster_conv | 1.79 | 1.68 | 1.78 | 1.87 |
| booster_fire | 1.61 | 1.51 | 1.78 | 2.12 |
| cp | 0.73 | 0.54 | 0.55 | 0.83 |
| lpf | 0.07 | 0.07 | 0.07 | 0.07 |
| vco | 4.57 | 4.16 | 3.96 | 6.70 |
| fbdiv | 0.36 | 0.36 | 0.39 | 0.41 |
| outbuf | 0.87 | 0.92 | 0.92 | 1.12 |

## Pump with its committed gain code

Command `python3 tools/crossings.py --block cp --jobs 2` on commit 12c2414, 3.2 CPU minutes.

| Row | Limit | slow_cold | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| pump_window (%) | at most 2 | 0.262 | 0.3627 | 0.442 | 0.2762 |
| pump_mismatch (%) | at most 5 | 0.465 | 0.7399 | 0.5293 | 0.3966 |

## vco after the bench's timing change

benches/vco.sp now times three periods from 12 ns after the ring starts (doc/notes/vco-bench-settled-timing.md), so the ring at slow_cold, whose first edge comes at 6.3 ns, gives figures. Command `python3 tools/crossings.py --block vco --jobs 2` on commit 12c2414, 23.7 CPU minutes and 14.3 minutes of wall time.

| Row | Limit | slow_cold | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| range_low (MHz) | at most 600 | 264.7 | 594.9 | 390.2 | 481.3 |
| range_high (MHz) | at least 800 | 986.9 | 1362 | 1037 | 1460 |
| band_overlap (%) | at least 40 | 83.6 | 59.9 | 75.8 | 72.9 |
| vco_kvco_flat (%) | at most 7 | 18.9 (missed) | 18.6 (missed) | 11.2 (missed) | 19.7 (missed) |

The range rows hold at every crossing. The tuning curve's flatness misses at all four, as it does at ss and ff, and more so where temperature and supply pull the late NMOS's start apart (doc/notes/vco-tuning-knee.md).

## Cases kept as rows

The two mended cases run in sign-off as the command bench `crossings`, `python3 tools/crossings.py --figures --jobs 1 --block bias --block lpf --crossing slow_cold --crossing fast_hot_low_supply --crossing slow_low_passives`, with rows crossing_ripple_hot, crossing_ripple_slow_low and crossing_preset_cold. It prints each figure with the crossing's name appended (ripple_uv_fast_hot_low_supply, preset_error_mv_slow_cold) and its own cpu_minutes (2.43 in a run by hand), and exits non-zero when a run fails. The open cases stand on signoff/pending.
