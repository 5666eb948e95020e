# Oscillator (vco)

The oscillator is a four-stage pseudo-differential ring fed from a current-source supply rail (`ring`). Each stage holds two inverters, one per side, and a latch of two inverters at half their width that keeps the pair complementary. The last stage returns to the first with its outputs crossed, so each stage adds 45 degrees. Every ring device uses L = 0.15 um, because at twice the minimum length the ring could not reach the band targets (doc/notes/vco-ring-length.md).

The ring current comes from a PMOS band DAC with two kinds of leg. The fixed legs copy a unit current formed on a PMOS diode of nine fingers (`unit`), and the tuning legs copy the tuning current formed on a PMOS diode of 36 fingers (`tune_unit`). The DAC weight is 2/9 × (8 + band) of the fixed unit plus 2/36 × (8 + band) of the tuning unit. Each leg holds one fixed and one tuning current source on the same series PMOS switch. The fixed eight units always conduct, and band[3:0] switch legs of 1, 2, 4 and 8 units. The ring runs lightly starved, with the rail at about 1.29 V at tt near 760 MHz.

## Current path

The fixed unit carries a fixed part less a temperature correction:

- a fixed part from the reference node copied by a native follower (`nfet_03v3_nvt`) onto 8.6 kohm of n+ diffusion and mirrored by a native diode
- less a correction from a wide NMOS in weak inversion on the reference with 30 kohm of xhigh_po in its source, mirrored 11:3 out of the unit node

The tuning unit carries two parts:

- a linear part, vctrl copied by a native follower onto 10 kohm of n+ diffusion and mirrored the same way
- a square-law part from a long NMOS (W 0.42 um, L 8 um) and a short NMOS standing on a diode, both with their gates on vctrl, folded through a PMOS and an NMOS mirror

The tuning part runs at four times the current that reaches the DAC, because the noise of its native mirror then falls by half relative to the current. The tuning legs are W 2 um so that their current density stays near that of the fixed legs at the top of the window, where the rail is highest.

The reference node is an 8 uA copy of ibvco into xhigh_po (about 0.88 V). Because the bias cell makes ibvco go as one over the xhigh_po resistance, the reference stays flat over temperature. The bias cell's ibvco otherwise sets no ring current.

The tuning knee sits below the pump's window, because the linear part rests on two native devices in series with the resistor. A linear current alone gives a Kvco/f that falls across the window, since the fixed part is a smaller share at the top and the ring's frequency per current flattens as the current rises. The long NMOS adds slope from about 0.55 V upwards. The NMOS on the diode starts near 1 V and keeps the slope rising over the top of the window, where the long device's slope levels off (doc/notes/vco-tuning-knee.md).

The temperature behaviour is set by the resistor types. The n+ diffusion resistors rise about 26 % from -40 to 125 C in the kit's model (ngspice drops the model's tref and takes its coefficients about 27 C), which keeps both tuning parts and the fixed part nearly flat over temperature. The correction then takes out the ring's own speed-up when hot. Without it band 5 ran 25 % faster at 125 C and 1.71 V than at -40 C and 1.89 V (doc/notes/vco-temperature-resistor.md).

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

The figures below come from `python3 tools/vco_bandmaps.py`, which runs `signoff sim signoff/oshspur.toml vco --corner C` one corner at a time on the schematic (estimated wire loads in the cell, the kit's resistor and capacitor corners, cells at commit 12c2414) and copies each map into tests/cases/vco_bandmap_tt.csv, _ss.csv and _ff.csv. Those files are generated and name their run on the first line. CPU is the bench's cpu_minutes, the CPU time of ngspice and the post script on a machine shared with other runs.

| Corner | f_min (MHz) | f_max (MHz) | Least overlap (%) | Target band | Kvco/f at mid, target band (1/V) | Kvco/f at mid, all bands (1/V) | Spread, target band (%) | Spread, bands covering 600 to 800 MHz (%) | Spread, worst band (%) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 445.7 | 1268.7 | 72.6 | 4 | 0.270 | 0.228 to 0.294 | 3.3 | 4.2 (bands 0 to 8) | 5.5 (band 15) | 3.35 |
| ss, 1.71 V, 125 C, R and C high | 401.3 | 1031.0 | 72.4 | 7 | 0.235 | 0.209 to 0.262 | 5.8 | 7.8 (bands 2 to 13) | 7.8 (band 13) | 3.05 |
| ff, 1.89 V, -40 C, R and C low | 501.8 | 1521.0 | 75.0 | 2 | 0.298 | 0.233 to 0.314 | 5.4 | 5.8 (bands 0 to 5) | 8.0 (band 14) | 4.06 |

doc/plots/tuning.png shows the three maps with Kvco/f against its mid-window value. The ring started by itself in each of the 21 runs, and every band step kept it running.

The range rows hold with the plan's margins. At ss the top band reaches 1031 MHz, 17 % above the 880 MHz that 800 MHz plus 10 % asks for. At ff the bottom band starts at 502 MHz, 7 % below the 540 MHz that 600 MHz less 10 % asks for. An extracted ring runs slower than its schematic, so the ss margin must be checked again once the cell is drawn.

The row vco_kvco_flat (at most 7 %) is met at tt with 5.5 % and missed at ss with 7.8 % and at ff with 8.0 %. At every corner Kvco/f is low at the bottom of the window (3 to 5.5 % below its mid value at tt, 4.5 to 7.8 % at ss, 3.7 to 4.7 % at ff), where the long NMOS of the fold has not yet started. At the top of the window it falls again in the upper bands, most at ff (5 to 8 % low at 1.54 V in every band), because the NMOS on the diode starts later when cold. The curves are smooth from point to point, so these are properties of the tuning path and not of the measurement. Kvco/f at mid window moves with temperature (0.298 at ff and -40 C against 0.235 at ss and 125 C for the target bands), and the pump's gain trim must take out that spread.

## Drift after lock

Because the band is chosen once, a temperature and supply change after lock must be absorbed by vctrl. benches/vco_drift.sp (tt models, bias cell included) searches the band whose mid-window frequency is nearest 700 MHz at one condition. It then locks that band half a band step below and half a band step above its mid-window frequency, which are the farthest landing points the search can leave. For each landing it moves to the other condition with vctrl held, and trims vctrl again. At each temperature xhigh_po_temp is set by the kit's formula with alterparam and reset. A direction holds when both landings end within 2 MHz of their goal inside the window.

| Lock at | Band | Band step (MHz) | vctrl at lock, low and high landing | Worst drift at held vctrl | vctrl after, low and high landing | Holds |
|---|---|---|---|---|---|---|
| -40 C, 1.89 V | 4 | 49.9 | 0.836 V, 1.053 V | +5.7 % at 125 C, 1.71 V | 0.566 V, 0.904 V | yes |
| 125 C, 1.71 V | 3 | 41.9 | 0.704 V, 0.993 V | -8.3 % at -40 C, 1.89 V | 0.963 V, 1.146 V | yes |

Run: `signoff sim -j 1 signoff/oshspur.toml drift --corner tt`, 1.6 CPU minutes. The least margin is the low landing locked cold, which needs 0.566 V hot against the 0.35 V edge.

At mid window of each supply, band 5 ran 757, 758 and 761 MHz at -40 C and 1.89 V, 27 C and 1.8 V, and 125 C and 1.71 V. That working run was made before the NMOS on the diode was added, which conducts little at mid window. Mid window moves by 90 mV between the two supplies, so at a fixed vctrl the hot side runs about 5 % fast, which is the drift in the table.

## Other figures at tt

These come from one 30 ns transient of band 5 at vctrl = 0.9 V (759 MHz) with the bench loads and the bias cell, on the schematic (a working deck run with tools/simrun.py at tt, not kept).

| Figure | Value |
|---|---|
| Supply power of the cell (ring, DAC, current path, all restore stages) | 2.01 mW |
| Duty cycle, ph0 | 49.9 % |
| ph0 to ph2, ph2 to ph4, ph4 to ph6, ph6 to ph0 | 83.5, 93.4, 86.6, 96.5 degrees |
| ck0 and ck4 against ph0 | 0.0 and 180.0 degrees |

The quadrature error comes from the 20 fF on ph0 against 12 fF on the other phases (ph4 lags ph0 by 176.9 degrees) and from stage 4, which takes 173 ps against 159 to 162 ps for the others because of the 5 fF twist wire. A layout that folds the ring, so that every stage sees the same wire, would remove the second cause. The power sits well inside the 5 mW budget. It was taken before the tuning part moved to its own unit diode at four times its current, which adds an estimated 0.15 mW at mid window (from the DC currents at tt).

## Integration

- ibvco must carry about 20 uA into the cell. The ring takes only the reference voltage from it, so its frequency depends on ibvco through the flatness of ibvco times xhigh_po.
- The loads assumed are those of the bench. Each fF added to one phase delays it by about 2.5 ps.
- vctrl sees only the gates of the native follower and the two square-law NMOS.
- The two unit nodes (unit and tune_unit) carry the DAC gates and settle over several cycles after the ring starts. A band change has not been simulated, and we expect it to settle over a similar time.
- The native devices are 3.3 V devices, binned for L = 0.5 to 0.9 um. Their mismatch sets most of the spread of the fixed and tuning parts, since the kit gives the n+ diffusion resistors none.
- The correction adds a mirror to the unit node, so its current noise adds to that of the fixed part.

## Mismatch

The ring's rail current sets its frequency, so row ring_current_mismatch holds the rail current at band 8 and mid window within 8 % of its nominal value in every sample. benches/ring_current.sp runs the cell from the bias cell for 30 ns, averages the DAC switches' current over eight ring periods, and runs again with the kit's mismatch switch off for the sample's own nominal. The figures come from `signoff sim signoff/oshspur.toml ring_current --corner C --samples 6` on the schematic, with every device carrying mult equal to its m.

| Corner | Nominal, uA | Nominal, MHz | Departure in samples 1 to 6, % | Frequency in samples 1 to 6, MHz | CPU minutes, 6 samples |
|---|---|---|---|---|---|
| tt | 182.4 | 882.6 | 1.7, 1.7, 2.1, 5.6, 3.1, 8.3 | 864, 878, 874, 836, 896, 841 | 1.9 |
| ss | 150.6 | 743.4 | 0.6, 4.6, 2.0, 4.7, 1.5, 10.8 | 743, 725, 735, 712, 746, 694 | 1.6 |
| ff | 221.2 | 1039.5 | 3.2, 1.0, 2.2, 6.7, 3.7, 7.6 | 1003, 1041, 1030, 972, 1059, 998 | 1.2 |

The row is missed at tt and ss by sample 6. Most of the spread comes from the native mirror of the fixed part (XMNFS, XMNFO) and from the temperature correction (XMPT, XMPTM, XRCOR), whose current is taken out of the unit node. A trace of every device at one kit sigma predicts a sigma of 4.9, 5.1 and 5.5 % at tt, ss and ff (doc/notes/vco-rail-current-mismatch.md). The CPU figures are ngspice's elapsed time on a shared machine.

## Not run

No supply ripple run or band-change transient has been made, and the band map runs on the nominal ring only. The phase and power figures were taken at tt only. The phase-noise estimate is in doc/noise.md, and the attempts to lower the current feed's noise are in doc/notes/vco-feed-noise.md.
