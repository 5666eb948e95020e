# Corner crossings

Each block's shortest bench runs once at five crossings of process, supply, temperature and passive end that the locked corners leave out. The crossings are the corners of crossings/crossings.toml, a configuration of kind models that `signoff run` judges like the sign-off itself. It lies outside signoff/, so CI does not run it. `make crossings` runs it with two jobs (CROSSINGS_JOBS sets another count) and writes signoff's output, the run times of tools/bench_times.py and the CPU of the whole run to doc/runs/crossings.txt. booster_conv carries its layout key, as in signoff/oshspur.toml, so the conv bench simulates its extraction (capacitance only). Every other block bench's figure is from the schematic (hand-written cells with estimated wire loads), and the model bench's figures come from the model fitted to those cells at the crossing.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | xhigh_po_temp |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high | 1.18171 |
| fast_hot_low_supply | ff | 1.71 V | 125 C | low | 0.79500 |
| fast_hot_high_supply | ff | 1.89 V | 125 C | low | 0.79500 |
| slow_low_passives | ss | 1.71 V | 125 C | low | 0.79500 |
| fast_high_passives | ff | 1.89 V | -40 C | high | 1.18171 |

The length factor xhigh_po_temp is oshspur.sim.xhigh_po_temp at the crossing's own temperature and resistor end, and tests/test_crossings.py holds each corner's value to it.

## Benches and rows

| Block | Bench | Rows |
|---|---|---|
| bias | bias (benches/bias.py) | bias_ir1, preset_levels, band_bias_supply_ripple |
| pfd | pfd (benches/pfd.sp) | pfd_widths, pfd_slope |
| booster_conv | conv | conv_linear, conv_gain_up, conv_gain_dn, conv_gain_match |
| booster_fire | fire | fire_spacing, fire_count |
| cp | pump (benches/pump.py) | pump_window, pump_mismatch |
| lpf | preset (benches/preset.sp) | lpf_preset |
| vco | vco | range_low, range_high, band_overlap, vco_kvco_flat |
| fbdiv | divider | divider_fast |
| outbuf | outbuf | dcc_reach_up, dcc_reach_down, dcc_decision, dcc_chop, outbuf_power |
| every block | model (benches/model.py --skip-noise --skip-top) | bandwidth_min, bandwidth_max, phase_margin, trim_residue |

The locked file's corners are tt, ss and ff, so this configuration cannot include it. Its rows are copies of the locked rows and of the project's rows in signoff/oshspur.toml, with the same figures and limits, and tests/test_crossings.py holds them equal. The specification sets outbuf_power at the typical corner alone, so here it is a stretch row, printed and not judged. The detector and the filter have no sign-off rows, so they are held to rows of the project: all 14 widths of the detector bench measured, a slope of up minus dn width against the input offset of 0.9 to 1.1, and the filter within 10 mV of each preset level after 2 us. The bias bench takes ibn0 times R1 at the crossing's temperature and at the other end of the range, with the length factor of the crossing's resistor end at both.

## Run of 8982e02

Command `make crossings CROSSINGS_JOBS=4` on commit 8982e02 with a clean tree, the first run with the model bench and the four-bit gain trim (doc/notes/trim-code-range-slow-cold.md): SIGNOFF OPEN, with 18 of 27 items met and every miss on signoff/pending, 108.4 CPU minutes for the benches (37.2 of them the model bench) and 32.4 minutes of wall time on a machine shared with other runs. Every figure of the blocks' own benches reads as in the run of e3415a2. The table was written from the run folder by `python3 tools/results_table.py --config crossings/crossings.toml --run build/signoff/crossings`.

| Row | Limit | slow_cold | fast_hot_low_supply | fast_hot_high_supply | slow_low_passives | fast_high_passives | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| bias_ir1 | at most 3 % | 2.875 | 2.604 | 2.76 | 2.288 | 2.934 | bias | schematic |
| preset_levels | at least 1 | 1 | 1 | 1 | 1 | 1 | bias | schematic |
| band_bias_supply_ripple | at most 40 uV | 6.41 | 23.62 | 24.12 | 23.48 | 6.497 | bias | schematic |
| pfd_widths | 14 to 14 | 14 | 14 | 14 | 14 | 14 | pfd | schematic |
| pfd_slope | 0.9 to 1.1 | 1.001 | 1.001 | 1.001 | 1.001 | 1 | pfd | schematic |
| conv_linear | at most 25 ps | 4.409 | 6.11 | 7.801 | 5.364 | 10.41 | conv | schematic with booster_conv extracted |
| conv_gain_up | 0.97 to 1.03 | 1.049 (missed) | 1.108 (missed) | 1.095 (missed) | 1.079 (missed) | 1.033 (missed) | conv | schematic with booster_conv extracted |
| conv_gain_dn | 0.97 to 1.03 | 1.043 (missed) | 1.103 (missed) | 1.089 (missed) | 1.078 (missed) | 1.025 | conv | schematic with booster_conv extracted |
| conv_gain_match | at most 2 % | 0.6474 | 0.4476 | 0.5444 | 0.06471 | 0.7673 | conv | schematic with booster_conv extracted |
| fire_spacing | at most 20 ps | 4.388 | 2.297 | 4.412 | 4.367 | 2.603 | fire | schematic |
| fire_count | 4 to 4 | 4 | 4 | 4 | 4 | 4 | fire | schematic |
| pump_window | at most 2 % | 0.262 | 0.3637 | 0.3537 | 0.4423 | 0.2762 | pump | schematic |
| pump_mismatch | at most 5 % | 0.465 | 0.4286 | 0.3911 | 0.5065 | 0.3966 | pump | schematic |
| lpf_preset | at most 10 mV | 8.227 | 0.003 | 0.001 | 0.016 | 0.121 | preset | schematic |
| range_low | at most 600 MHz | 230.3 | 490.4 | 522.2 | 327.9 | 418 | vco | schematic |
| range_high | at least 800 MHz | 955.7 | 1260 | 1375 | 978.6 | 1409 | vco | schematic |
| band_overlap | at least 40 % | 84.2 | 60 | 67.2 | 80 | 70.4 | vco | schematic |
| vco_kvco_flat | at most 7 % | 16.2 (missed) | 16.7 (missed) | 28.2 (missed) | 8 (missed) | 8.3 (missed) | vco | schematic |
| divider_fast | at least 1 | 1 | 1 | 1 | 1 | 1 | divider | schematic |
| dcc_reach_up | at least 100 ps | no figure (missed) | 68.1 (missed) | 60.5 (missed) | 88.1 (missed) | 262.4 | outbuf | schematic |
| dcc_reach_down | at least 100 ps | no figure (missed) | 91.25 (missed) | 80.61 (missed) | 116.4 | 263.1 | outbuf | schematic |
| dcc_decision | at most 150 ns | no figure (missed) | 26.31 | 24.71 | 24.2 | 54.1 | outbuf | schematic |
| dcc_chop | at least 1 | no figure (missed) | 1 | 1 | 1 | 1 | outbuf | schematic |
| outbuf_power | at most 1.5 mW (stretch) | no figure (missed) | 0.9953 | 1.24 | 0.9784 | 1.212 | outbuf | schematic |
| bandwidth_min | at least 1.5 MHz | 1.94, worst of 2 | 1.678, worst of 2 | 1.557, worst of 2 | 2, worst of 2 | 1.557, worst of 2 | model | model |
| bandwidth_max | at most 2.5 MHz | 2.347, worst of 2 | 2.908 (missed), worst of 2 | 2.894 (missed), worst of 2 | 2.287, worst of 2 | 2.18, worst of 2 | model | model |
| phase_margin | at least 45 deg | 56.33 | 60.02 | 60.11 | 60.7 | 57.79 | model | model |
| trim_residue | at most 4 % | 4.21 (missed) | 4.56 (missed) | 5.59 (missed) | 4.08 (missed) | 4.36 (missed) | model | model |

The range rows hold at every crossing. The fastest is fast_hot_high_supply, where band 0 starts at 522.2 MHz, 13 % below 600 MHz, and the slowest is slow_cold, where band 15 reaches 955.7 MHz, 8.6 % above the 880 MHz that 800 MHz plus 10 % asks for. In the run of 9776f7d, before the replica and without the new crossing, range_low read 596.7 MHz at fast_hot_low_supply, and a vco run at fast_hot_high_supply on those cells read 635.4 MHz.

What misses:

- conv_gain_up and conv_gain_dn miss at every crossing but the dn converter at fast_high_passives (1.025 to 1.108 against 0.97 to 1.03). It is the slope of the drawn core that sign-off misses on the extraction at tt, ss and ff as well (up 1.037 to 1.078, dn 1.026 to 1.082, the dn converter met at ff), and the cause is in doc/notes/booster_conv-slope.md.
- vco_kvco_flat misses at every crossing (8.0 to 28.2 % against 7 %), timed on the settled ring. It is worst at fast_hot_high_supply, in band 0, where the fixed part is the largest share of the current. The tuning curve's flatness misses at ss and ff as well (doc/notes/vco-tuning-knee.md).
- The output buffer's trim reach misses at the three hot crossings with low passives (60.5 to 91.3 ps against 100 ps), and at slow_cold the run is voided by failed edge measures, so its four rows and the power have no figure there (doc/notes/crossings-outbuf.md).
- bandwidth_max misses at the two fast hot crossings (2.908 and 2.894 MHz against 2.5 MHz). The ring's Kvco rises 1.4 to 1.8 times over the span that a lock can reach there, so at fast_hot_high_supply no pump current holds both ends at N = 12 and 13, and at fast_hot_low_supply the trim's top codes give 7 to 14 % more current than the largest that holds the span (doc/notes/trim-code-range-slow-cold.md). At slow_cold, where the trim ran out of range before the four-bit trim, both bandwidth rows and the phase margin are met (1.940 to 2.347 MHz, 56.3 degrees).
- trim_residue misses at every crossing (4.08 to 5.59 % against 4 %). At the fast hot crossings the trim sits at the top of its range, and elsewhere the count's resolution and half a step add up.

Their rows on signoff/pending carry the configuration's name, crossings (for example crossings:spec:vco_kvco_flat).

## Cases mended earlier

The first runs were judged by tools/crossings.py itself (doc/notes/crossings-judging.md). They found three cases that were mended:

- bias: 45.6 and 45.4 uV of band-bias ripple at the two hot crossings with low passives. XCD on ibvco went from 2 to 4 pF (doc/notes/crossings-bias.md).
- lpf: the preset left vctrl 212 mV short of vhi at slow_cold. The PMOS halves of the select and preset switches are LVT (doc/notes/crossings-lpf.md).
- vco: no figure at slow_cold, because the bench timed edges before the ring had started there. The bench now times three periods from 12 ns after the start (doc/notes/crossings-vco.md, vco-bench-settled-timing.md).

The two cells' cases run in CI as the command bench `crossings` of signoff/oshspur.toml, rows crossing_ripple_hot, crossing_ripple_slow_low and crossing_preset_cold. Its command, `python3 tools/crossings.py --bench bias --bench preset --crossing slow_cold --crossing fast_hot_low_supply --crossing slow_low_passives`, runs those benches of crossings/crossings.toml at three crossings and prints each figure with the crossing's name appended (ripple_uv_fast_hot_low_supply, preset_error_mv_slow_cold). `signoff sim signoff/oshspur.toml crossings --corner tt`, with the files of 3552d55, met all three rows (23.62 uV, 23.48 uV and 8.227 mV) in 2.08 CPU minutes.

The ring's fastest crossing runs in CI as well, as the command bench `crossing_vco` (`python3 tools/crossings.py --bench vco --crossing fast_hot_high_supply`), rows crossing_range_low_fast_hot and crossing_range_high_fast_hot. `signoff sim signoff/oshspur.toml crossing_vco --corner tt` at e3415a2 met both (522.2 and 1375 MHz) in 5.15 CPU minutes.
