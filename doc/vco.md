# Oscillator (vco)

The oscillator is a four-stage pseudo-differential ring fed from a current-source supply rail (`ring`). Each stage holds two inverters, one per side, and a latch of two inverters at half their width that keeps the pair complementary. The last stage returns to the first with its outputs crossed, so each stage adds 45 degrees. Every ring device uses L = 0.15 um, because at twice the minimum length the ring could not reach the band targets (doc/notes/vco-ring-length.md).

The ring current comes from a PMOS band DAC with two kinds of leg. The fixed legs copy a unit current formed on a PMOS diode of nine fingers (`unit`), and the tuning legs copy the tuning current formed on a PMOS diode of 36 fingers (`tune_unit`). The DAC weight is 2/9 × (7 + band) of the fixed unit plus 2/36 × (7 + band) of the tuning unit. Each leg holds one fixed and one tuning current source on the same series PMOS switch. Seven units always conduct, and band[3:0] switch legs of 1, 2, 4 and 8 units. Seven rather than eight puts band 0 below 540 MHz at the fastest crossing while band 15 still passes 880 MHz at the slowest. The ring runs lightly starved, with the rail at about 1.29 V at tt near 760 MHz.

## Current path

The fixed unit carries a fixed part less a temperature correction:

- a fixed part from the reference node copied by a native follower (`nfet_03v3_nvt`) onto 8.6 kohm of n+ diffusion and mirrored by a native diode
- less a correction from a wide NMOS in weak inversion on the reference with 30 kohm of xhigh_po in its source, mirrored 11:3 out of the unit node

The tuning unit carries three parts:

- a linear part, vctrl copied by a native follower onto 10 kohm of n+ diffusion and mirrored the same way
- less a replica of the linear part with its gate on vss, pushed back into the tuning unit node through a PMOS mirror 1:1
- a square-law part from a long NMOS (W 0.42 um, L 8 um) and a short NMOS standing on a diode, both with their gates on vctrl, folded through a PMOS and an NMOS mirror

The offset of the native pair falls by 0.3 to 0.4 V from -40 to 125 C. Without the replica the tuning current at the bottom of the window doubled when hot, and band 0 at ff, 1.89 V and 125 C ran at 635 MHz. The replica carries that shift alone, so the linear part goes as vctrl over the resistor at every temperature (22.5 to 24.7 uA at 0.35 V from -40 to 125 C at ff). doc/notes/vco-fast-hot-range.md gives the runs.

The tuning part runs at four times the current that reaches the DAC, because the noise of its native mirror then falls by half relative to the current. The tuning legs are W 2 um so that their current density stays near that of the fixed legs at the top of the window, where the rail is highest.

The reference node is an 8 uA copy of ibvco into xhigh_po (about 0.88 V). Because the bias cell makes ibvco go as one over the xhigh_po resistance, the reference stays flat over temperature. The bias cell's ibvco otherwise sets no ring current.

The tuning knee sits below the pump's window, because the linear part rests on two native devices in series with the resistor. A linear current alone gives a Kvco/f that falls across the window, since the fixed part is a smaller share at the top and the ring's frequency per current flattens as the current rises. The long NMOS adds slope from about 0.55 V upwards. The NMOS on the diode starts near 1 V and keeps the slope rising over the top of the window, where the long device's slope levels off (doc/notes/vco-tuning-knee.md).

The temperature behaviour is set by the resistor types and the correction. The n+ diffusion resistors rise about 26 % from -40 to 125 C in the kit's model (ngspice drops the model's tref and takes its coefficients about 27 C), but the native pair's offset falls faster, so the fixed part still rises by about a third. The correction takes that out and leaves the unit current about 5 % lower at 125 C than at -40 C (ff, 1.89 V), and the replica holds the linear tuning part. The ring's own frequency per current still rises when hot at low current (about 10 % at ff and 16 % at tt from -40 to 125 C at band 0), so band 0 at the bottom of the window runs 435 MHz at ff, 1.89 V and -40 C against 522 MHz at 125 C (doc/notes/vco-temperature-resistor.md, doc/notes/vco-fast-hot-range.md).

## Restore stages

The ring nodes swing between vss and the rail. Each complementary pair is restored to full swing by a pair of inverters on vdd with a weak cross-coupled latch between them, followed by an output inverter (NMOS 2 um, PMOS 4 um).

Stage 1 drives two restore stages. Xrestore0 gives ph0 and ph4, which clock fbdiv and booster_fire. Xrestore_out gives ck0 and ck4 for outbuf, so the flops on ph0 do not move the edges that reach the output. Stages 2 to 4 each carry an unused restore stage (Xdummy2 to Xdummy4), so every ring node sees the same two restore inputs and keeps its estimated wire load (doc/notes/vco-restore-loading.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| vctrl | input | tuning voltage, gate load only (three gates, 12.1 um² in all), usable window 0.35 V to vdd - 0.35 V |
| band0 .. band3 | input | band code, CMOS levels, band3 is the MSB |
| ibvco | input | 20 uA sourced in by the bias cell, into a diode-connected NMOS |
| ph0 .. ph7 | output | full-swing phases, ph(k) lags ph(k-1) by 45 degrees, ph4 is the complement of ph0 |
| ck0, ck4 | output | full-swing copies of ph0 and ph4 from their own restore stage, for outbuf |

Phase to ring node: ph0 and ph4 come from stage 1 (pos1, neg1), ph1 and ph5 from stage 2, ph2 and ph6 from stage 3, ph3 and ph7 from stage 4.

## Band map

The testbench benches/vco.sp feeds ibvco from the bias cell, loads each phase with its next stage (ph0, ck0 and ck4 20 fF, the other phases 12 fF), drives vctrl through 26 kohm with 1.25 pF on the node, and feeds the band bits through 1 kohm. It measures every band at seven points spread evenly over the window.

Each vctrl point is one transient from the operating point, 12 ns of start-up for band 0, then the band code stepped from 0 to 15 with 4 ns of settling after each step. Three periods of ph0 are timed in each band, counted from a falling edge, and must end before the next step. The window of each band is sized from the same band's frequency at the point below, and the time step from band 15's, so band 15 runs about 50 steps a period and the lower bands more. vctrl is not stepped inside a run, because the square-law fold of the tuning path takes 30 to 50 ns to follow a step (doc/notes/vco-fold-settling.md). The structure and its agreement with the earlier map of one run a point are in doc/notes/vco-band-stepped-map.md. benches/vco_post.py reduces the map.

Kvco/f at each point is the derivative of a second-order fit through neighbouring points, divided by the frequency. The spread is the largest |Kvco/f(v) / Kvco/f(mid) - 1| over the window. The target band is the band whose mid-window frequency is nearest 700 MHz.

The figures below come from `python3 tools/vco_bandmaps.py`, which runs `signoff sim signoff/oshspur.toml vco --corner C` one corner at a time on the schematic (estimated wire loads in the cell, the kit's resistor and capacitor corners, cells at commit e3415a2) and copies each map into tests/cases/vco_bandmap_tt.csv, _ss.csv and _ff.csv. Those files are generated and name their run on the first line. CPU is the bench's cpu_minutes, the CPU time of ngspice and the post script on a machine shared with other runs.

| Corner | f_min (MHz) | f_max (MHz) | Least overlap (%) | Target band | Kvco/f at mid, target band (1/V) | Kvco/f at mid, all bands (1/V) | Spread, target band (%) | Spread, bands covering 600 to 800 MHz (%) | Spread, worst band (%) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 383.8 | 1216.0 | 70.1 | 5 | 0.281 | 0.241 to 0.314 | 3.4 | 4.3 (bands 1 to 10) | 5.4 (band 15) | 4.91 |
| ss, 1.71 V, 125 C, R and C high | 337.6 | 972.4 | 77.1 | 9 | 0.253 | 0.235 to 0.290 | 5.2 | 7.5 (bands 4 to 15) | 7.5 (band 15) | 3.96 |
| ff, 1.89 V, -40 C, R and C low | 435.4 | 1468.9 | 72.3 | 3 | 0.304 | 0.241 to 0.330 | 5.7 | 6.5 (bands 0 to 7) | 7.8 (band 14) | 4.82 |

doc/plots/tuning.png shows the three maps with Kvco/f against its mid-window value. The ring started by itself in each of the 21 runs, and every band step kept it running.

The range rows hold with the plan's margins at the corners and at the crossings (doc/runs/crossings.md). At ss the top band reaches 972 MHz, 10.5 % above the 880 MHz that 800 MHz plus 10 % asks for, and at the slowest crossing (ss, 1.71 V, -40 C, R and C high) 956 MHz. At ff the bottom band starts at 435 MHz, and at the fastest crossing (ff, 1.89 V, 125 C, R and C low) at 522 MHz, 3 % below the 540 MHz that 600 MHz less 10 % asks for. An extracted ring runs slower than its schematic, so the ss margin must be checked again once the cell is drawn.

The row vco_kvco_flat (at most 7 %) is met at tt with 5.4 % and missed at ss with 7.5 % and at ff with 7.8 %. At every corner Kvco/f is low at the bottom of the window (2.9 to 5.4 % below its mid value at tt, 3.7 to 7.5 % at ss, 3.3 to 4.8 % at ff), where the long NMOS of the fold has not yet started. At ff it is also low at the top of the window in every band (4.8 to 7.8 % at 1.54 V), because the NMOS on the diode starts later when cold. The curves are smooth from point to point, so these are properties of the tuning path and not of the measurement. Kvco/f at mid window moves with temperature (0.304 at ff and -40 C against 0.253 at ss and 125 C for the target bands), and the pump's gain trim must take out that spread.

## Drift after lock

Because the band is chosen once, a temperature and supply change after lock must be absorbed by vctrl. benches/vco_drift.sp (bias cell included) searches the band whose mid-window frequency is nearest 700 MHz at one condition. It then locks that band half a band step below and half a band step above its mid-window frequency, which are the farthest landing points the search can leave. For each landing it moves to the other condition with vctrl held, and trims vctrl again. At each temperature xhigh_po_temp is set with alterparam and reset, by the kit's formula at the corner's own xhigh_po sheet resistance. A direction holds when both landings end within 2 MHz of their goal inside the window. Rows band_holds_hot and band_holds_cold judge both directions at tt, ss and ff.

| Corner | Lock at | Band | Band step (MHz) | vctrl at lock, low and high landing | Worst drift at held vctrl | vctrl after, low and high landing | Holds |
|---|---|---|---|---|---|---|---|
| tt | -40 C, 1.89 V | 5 | 49.6 | 0.836 V, 1.050 V | -2.5 % at 125 C, 1.71 V | 0.854 V, 1.158 V | yes |
| tt | 125 C, 1.71 V | 6 | 38.2 | 0.736 V, 0.969 V | +3.0 % at -40 C, 1.89 V | 0.713 V, 0.878 V | yes |
| ss | -40 C, 1.89 V | 8 | 39.9 | 0.868 V, 1.027 V | -3.6 % at 125 C, 1.71 V | 0.953 V, 1.177 V | yes |
| ss | 125 C, 1.71 V | 9 | 30.0 | 0.770 V, 0.937 V | +3.9 % at -40 C, 1.89 V | 0.708 V, 0.828 V | yes |
| ff | -40 C, 1.89 V | 3 | 60.1 | 0.805 V, 1.081 V | -1.9 % at 125 C, 1.71 V | 0.778 V, 1.171 V | yes |
| ff | 125 C, 1.71 V | 3 | 46.0 | 0.693 V, 1.009 V | -1.7 % at -40 C, 1.89 V | 0.749 V, 0.967 V | yes |

Runs: `signoff sim signoff/oshspur.toml drift --corner tt,ff` and `--corner ss` on the schematic at commit e3415a2, 2.2, 2.0 and 3.2 CPU minutes at tt, ss and ff. The least margin is the high landing locked cold at ss and ff, which needs 1.177 and 1.171 V hot against the 1.36 V edge. The supply's fall from 1.89 to 1.71 V takes off about 6 % at a fixed vctrl, which the ring's rise when hot mostly cancels in this direction. Before the tuning replica the same bench read +5.7 % and -8.3 % at tt, and it ran at tt only.

The bench and both rows judge only this pairing of temperature and supply, at 700 MHz. At a fixed supply nothing offsets the temperature's effect, and no row judges that case. The table below works the drift bench's rule (band nearest the target at mid window, half the supply, landings half a band step either side of that band's mid-window frequency, window 0.35 V to the supply less 0.35 V) on the vco bench's band maps at both ends of the temperature range, with the same supply and passive end at both, by linear interpolation between the maps' seven points of vctrl (a working script, not kept). The maps are the sign-off runs of ff and ss in the clean-clone run of 74a2da5 and the crossings fast_hot_high_supply (ff, 1.89 V, 125 C, low passives, as the ff corner) and slow_cold (ss, 1.71 V, -40 C, high passives, as the ss corner) of `make crossings` at e3415a2, all on the schematic with the bias cell. Worked the same way on the maps of the bench's own pairing at ff (the ff corner and fast_hot_low_supply), the rule finds the same band 3 and landings within 3 mV, and vctrl after the drift within 22 mV of the drift bench's row above.

| Corner, supply | Lock at | Target | Band | vctrl at lock, low and high landing | Drift at held vctrl, low and high | vctrl after, low and high | Holds |
|---|---|---|---|---|---|---|---|
| ff, 1.89 V | -40 C | 600 MHz | 1 | 0.774 V, 1.104 V | +11.4 %, +7.5 % | below 0.35 V, 0.764 V | no |
| ff, 1.89 V | -40 C | 700 MHz | 3 | 0.802 V, 1.079 V | +6.9 %, +4.0 % | 0.460 V, 0.887 V | yes |
| ff, 1.89 V | -40 C | 800 MHz | 5 | 0.826 V, 1.056 V | +3.8 %, +1.7 % | 0.633 V, 0.975 V | yes |
| ff, 1.89 V | 125 C | 600 MHz | 0 | 0.708 V, 1.161 V | -13.1 %, -8.6 % | 1.137 V, 1.433 V | yes |
| ff, 1.89 V | 125 C | 700 MHz | 2 | 0.753 V, 1.124 V | -8.6 %, -5.0 % | 1.039 V, 1.286 V | yes |
| ff, 1.89 V | 125 C | 800 MHz | 4 | 0.789 V, 1.091 V | -5.2 %, -2.5 % | 0.970 V, 1.175 V | yes |
| ss, 1.71 V | 125 C | 600 MHz | 6 | 0.750 V, 0.956 V | -16.4 %, -13.5 % | 1.172 V, 1.309 V | yes |
| ss, 1.71 V | 125 C | 700 MHz | 9 | 0.770 V, 0.938 V | -12.9 %, -10.6 % | 1.112 V, 1.222 V | yes |
| ss, 1.71 V | 125 C | 800 MHz | 12 | 0.786 V, 0.922 V | -10.1 %, -8.4 % | 1.065 V, 1.154 V | yes |
| ss, 1.71 V | -40 C | 600 MHz | 8 | 0.785 V, 0.920 V | +15.8 %, +13.4 % | below 0.35 V, 0.428 V | no |
| ss, 1.71 V | -40 C | 700 MHz | 11 | 0.797 V, 0.909 V | +12.0 %, +10.2 % | below 0.35 V, 0.515 V | no |
| ss, 1.71 V | -40 C | 800 MHz | 15 | 0.806 V, 0.901 V | +8.6 %, +7.3 % | 0.454 V, 0.604 V | yes |

So at a fixed supply a band chosen at -40 C fails to hold at 125 C at the low landing of band 1 at ff and of bands 8 and 11 at ss: the ring runs 11 to 16 % fast at the held vctrl, and the loop would need vctrl below the bottom of the window. Landing exactly on 600 to 800 MHz in steps of 50 MHz, every band holds on these maps, with the least margins 8 mV above the bottom edge (ss, 650 MHz on band 10 chosen at -40 C, 0.358 V at 125 C) and 128 mV under the top edge (ss, 650 MHz on band 7 chosen at 125 C, 1.232 V at -40 C). The half-step landings are the drift bench's bound for a map on which the target falls elsewhere in the band, as mismatch and the passives' spread move it. Where vctrl leaves the window the loop rests on the ring's tuning below 0.35 V, which no row judges, and where that does not reach the target, lock drops and the band search runs again, with clk_out off frequency meanwhile. The logic bench's chatter cases, the mirror case in which the band tops out below the target after lock, show a band search following within 6 to 16 us and lock returning on the new band (doc/logic.md, Verification). This finding stands on signoff/pending as band_drift_fixed_supply.

## Other figures at tt

These come from one 30 ns transient of band 5 at vctrl = 0.9 V (759 MHz) with the bench loads and the bias cell, on the schematic (a working deck run with tools/simrun.py at tt, not kept).

| Figure | Value |
|---|---|
| Supply power of the cell (ring, DAC, current path, all restore stages) | 2.01 mW |
| Duty cycle, ph0 | 49.9 % |
| ph0 to ph2, ph2 to ph4, ph4 to ph6, ph6 to ph0 | 83.5, 93.4, 86.6, 96.5 degrees |
| ck0 and ck4 against ph0 | 0.0 and 180.0 degrees |

The quadrature error comes from the 20 fF on ph0 against 12 fF on the other phases (ph4 lags ph0 by 176.9 degrees) and from stage 4, which takes 173 ps against 159 to 162 ps for the others because of the 5 fF twist wire. A layout that folds the ring, so that every stage sees the same wire, would remove the second cause. The power sits well inside the 5 mW budget. It was taken before the tuning part moved to its own unit diode at four times its current, which adds an estimated 0.15 mW at mid window (from the DC currents at tt), and before the tuning replica, whose two branches of 7.6 uA add about 0.03 mW at tt (from the operating point). The phase figures were not run again on the present cell.

## Integration

- ibvco must carry about 20 uA into the cell. The ring takes only the reference voltage from it, so its frequency depends on ibvco through the flatness of ibvco times xhigh_po.
- The loads assumed are those of the bench. Each fF added to one phase delays it by about 2.5 ps.
- vctrl sees only the gates of the native follower and the two square-law NMOS.
- The two unit nodes (unit and tune_unit) carry the DAC gates and settle over several cycles after the ring starts. A band change has not been simulated, and we expect it to settle over a similar time.
- The native devices are 3.3 V devices, binned for L = 0.5 to 0.9 um. Their mismatch sets most of the spread of the fixed and tuning parts, since the kit gives the n+ diffusion resistors none.
- The correction adds a mirror to the unit node, so its current noise adds to that of the fixed part.

## Mismatch

The ring's rail current sets its frequency, so row ring_current_mismatch holds the rail current at band 8 and mid window within 8 % of its nominal value in every sample. benches/ring_current.sp runs the cell from the bias cell for 30 ns, averages the DAC switches' current over eight ring periods, and runs again with the kit's mismatch switch off for the sample's own nominal. The figures come from `signoff sim signoff/oshspur.toml ring_current --corner C --samples 6` on the schematic, with every device carrying mult equal to its m.

| Corner | Nominal, uA | Nominal, MHz | Departure over samples 1 to 6, % | Frequency over samples 1 to 6, MHz |
|---|---|---|---|---|
| tt | 165.9 | 823.3 | 0.59 to 6.72 | 779 to 859 |
| ss | 131.5 | 676.9 | 0.64 to 8.79 | 634 to 714 |
| ff | 204.3 | 979.3 | 0.90 to 7.42 | 913 to 1017 |

The row is met at tt and ff and missed at ss. Most of the spread comes from the native mirror of the fixed part (XMNFS, XMNFO) and from the temperature correction (XMPT, XMPTM, XRCOR), whose current is taken out of the unit node. A trace of every device at one kit sigma, made on the ring before the tuning replica, predicted a sigma of 4.9, 5.1 and 5.5 % at tt, ss and ff (doc/notes/vco-rail-current-mismatch.md). The table is from the run at commit e3415a2, about 0.4 CPU minutes a sample.

## Not run

No supply ripple run or band-change transient has been made, and the band map runs on the nominal ring only. The phase and power figures were taken at tt only. The phase-noise estimate is in doc/noise.md, and the attempts to lower the current feed's noise are in doc/notes/vco-feed-noise.md.
