# Booster converters (booster_conv)

The converter stage (booster_conv with booster_seq) samples each detector pulse on a capacitor and replays it on every firing. Three time-to-voltage converters (up, dn and a reference converter with its input tied low) share one bias leg. During a pulse a 40 uA source charges Cs (100 fF) from the reset level V0. After the pulse Ch (100 fF) is reset to vss, Cs is shared onto it, and Cs is then held at V0 until the next pulse starts. Ch holds its level until the next pulse has ended, so a late fourth firing still reads its own sample.

On each rising edge of fire a 40 uA ramp charges Cr = Cs + Ch from 0 V. The reference comparator trips when the ramp passes the reference converter's hold level and starts up4 and dn4 together. The up and dn comparators end them. The common comparator delay and V0 therefore cancel, and the replayed width is the sampled width times the ratio of the two currents and the two capacitances. The up, dn and reference capacitors and both halves of Cr are meant for one common-centroid array.

While fire is low the ramp is held at 0 V, the width gates are closed, and a switch pair pulls each comparator back to its released state. The falling edge of fire reaches these three through a stretch cell, so that a 1.4 ns replay still ends inside a two-period firing at 800 MHz (doc/notes/booster_conv-clipped-replay.md, doc/notes/booster_conv-comparator-release.md). With bypass high the detector pulses pass straight to up4 and dn4.

## Cell boundary

The converters are built as two cells, so that the analog part can be drawn while the logic stays a schematic. booster_conv holds the analog core: the shared bias leg, the reset level V0, the three converters with Cs and Ch and their source, steering and reset switches, the ramp with Cr, and the three comparators. booster_seq holds the logic that drives it (input buffers, share and reset sequence, fire buffers, width gates, bypass mux), described in doc/booster_seq.md. Together they form the booster's converter stage between the detector and the pump.

The two cells meet on twelve nets. Five of them run to all three converters or comparators, and their wire estimates (4 fF each, 30 um of met1) sit at the level that places both cells: cells/pll.spice, and every bench through `oshspur.top.booster`, which returns the two instance lines and these loads. The hold levels and the ramp stay inside booster_conv because only its own comparators read them, so booster_seq sees each conversion as a comparator trip.

The split moved no figure. At commit f457da4 the conv, transfer and loop benches at tt (schematic, `signoff sim signoff/oshspur.toml BENCH --corner tt`) printed every figure to the last digit as in the clean-clone sign-off run of 1fe5068, and the transfer run's waveforms and the whole transistor loop's were the same byte for byte. Two mismatch samples of the offset bench at tt also read as before (sample 2 at 124.31 ps, sample 1 with no firing in a cycle), so the split left the mismatch draws where they were.

## Timing

The figures below come from a hand-run deck of the cell alone (schematic, tools/simrun.py) with firings of 800 MHz width and 600 MHz spacing, at the two corners that bound it. Times are from the end of the detector pulse, or from the edge of fire.

| Step | ff | ss |
|---|---|---|
| V0 | 0.06 to 0.08 V | 0.18 V |
| Ch reset after the pulse ends | 0.20 to 0.42 ns | 0.32 to 0.68 ns |
| Share after the pulse ends | 0.45 to 0.64 ns | 0.73 to 1.06 ns |
| Reference trip after fire rises | 0.66 ns | 1.41 ns |
| End of fire held back by | 0.36 ns | 0.65 ns |
| Comparators released after fire falls | 0.57 ns | 1.01 ns |

The first firing must start late enough for the share to be complete, which sets the firing offsets in doc/booster_fire.md.

## Ports

| Port | Direction | Function | Wire load above |
|---|---|---|---|
| vdd, vss | supply | 1.8 V nominal | |
| vbp | bias | 10 uA drawn from the cell's PMOS diode, the leg of every source | |
| vbn | bias | 10 uA into the cell's NMOS diode, for the comparators | |
| up_s, up_sb | input | buffered up pulse and its complement; up_sb low steers the up source into Cs | |
| dn_s, dn_sb | input | the same for the dn converter | |
| csreset | input | high holds every Cs at V0 | 4 fF |
| chreset | input | high resets every Ch to vss | 4 fF |
| share | input | high connects each Cs to its Ch | 4 fF |
| f1 | input | fire inverted, its rising edge held back after fire falls; high holds the ramp at 0 V and pulls each comparator back to its released state | 4 fF |
| f2 | input | fire, its falling edge held back; low steers the ramp source to vss and pulls the comparator outputs high | 4 fF |
| kref, kup, kdn | output | comparator outputs, falling when the ramp passes the reference, up or dn hold level | |

The detector pulses, fire, bypass, up4 and dn4 are ports of booster_seq.

## Results

benches/conv.sp drives up and dn from PULSE sources (50 ps edges, 200 ohm) that end together every 20 ns, and fire with the firing pattern of N = 16 at 800 MHz (2.5 ns firings 5 ns apart, the first 2.6 ns after the pulses), which is the shortest firing of the range. The up width is swept over 0.2 to 1.3 ns with dn at 0.25 ns, then the reverse. The gain is the least-squares slope of the mean replayed width over the four firings of the second cycle. The figures are from the schematic, run by `signoff sim signoff/oshspur.toml conv` at tt and by `make conv-corners` at ss and ff (doc/runs/conv_corners.txt).

| Corner | gain_up | gain_dn | Match (%) | Linearity (ps) | Offset at equal widths (ps) | Intercept (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.000 | 1.005 | 0.45 | 8.0 | 0.32 | -30 | 0.71 |
| ss, 1.71 V, 125 C | 1.006 | 1.014 | 0.73 | 3.0 | 0.33 | -22 | 0.67 |
| ff, 1.89 V, -40 C | 0.993 | 0.996 | 0.28 | 10.7 | 0.28 | -49 | 0.75 |

The bench takes about 2.4 CPU minutes a corner.

The rows conv_gain_up and conv_gain_dn hold each gain to 1 +/- 3 %, conv_gain_match holds their difference under 2 %, and conv_linear holds the linearity under 25 ps. They are judged at tt in CI.

## Transfer bench

benches/transfer.py runs the detector, booster_conv with booster_seq, booster_fire and fbdiv as transistors, with the pump's switch drives as the load of up4 and dn4 and the top's wire estimates on every net between them. The ring's phases come from PULSE sources (50 ps edges, 200 ohm) at 50·N MHz, and the reference from a PWL source (100 ps edges, 200 ohm, 50 fF) whose edges are placed at set phase errors against the expected fb edges. The errors are measured in the run (ref minus fb at the detector's inputs, positive for a late reference) and must lie within 0.1 ns of the plan. Each cycle has its own error, and consecutive errors differ by up to 2 ns, so a first firing that replayed the previous sample would stand out by that much.

| Figure | Definition | Row and limit |
|---|---|---|
| share_margin_ns | end of the share (share falling) to the first firing's ramp crossing the reference converter's hold level | transfer_share_margin, at least 0.3 ns |
| trip_margin_ns | the later of the up and dn comparator trips in the fourth firing to the next Ch reset | transfer_trip_margin, at least 0.3 ns |
| width_error_ps | largest difference of any firing's up4 minus dn4 width from the detector's up minus dn width in the same cycle | transfer_width, at most 50 ps |
| first_width_error_ps | the same over the first firings alone | information |
| stale_distance_ns | smallest distance of a first firing from the previous cycle's detector width, over cycles whose width changed by more than 0.2 ns | information |

The width limit is the 10 ps static phase line for converter gain mismatch plus 3 % converter gain on a 1.3 ns pulse. A first firing 50 ps off from the other three would give a 50 MHz spur near -78 dBc (6 uA per firing, 2.5 kohm of filter at 50 MHz, 175 MHz/V), while a stale or half-shared first firing is 0.3 to 2 ns off.

Sign-off runs the ends of the range at ss (N = 12 at 600 MHz and N = 16 at 800 MHz) and the corner's own N elsewhere (14 at tt and 13 at ff), each with a +1 ns cycle, a -1 ns cycle and a last edge at 0 ns for the next hold reset. The figures are from the schematic, by `signoff sim signoff/oshspur.toml transfer --corner C`.

| Corner | Cases | Share margin (ns) | Trip margin (ns) | Width error (ps) | First firing error (ps) | Stale distance (ns) | CPU time |
|---|---|---|---|---|---|---|---|
| tt | N = 14 | 0.85 | 0.94 | 29.3 | 29.3 | 2.01 | 3.0 min |
| ss | N = 12 and 16 | 0.71 (N = 16) | 0.64 (N = 12) | 45.4 | 45.4 | 2.01 | 4.6 min |
| ff | N = 13 | 1.20 | 0.86 | 25.3 | 21.2 | 2.01 | 3.0 min |

`make transfer-corners` runs the cases that sign-off leaves out and records them in doc/runs/transfer_corners.txt: N = 12 and 16 at tt and ff, and the corner's own N at every corner with errors of +1, -1, 0, +0.5 and -0.5 ns. It takes 9.3, 5.4 and 11.0 CPU minutes at tt, ss and ff.

| Corner | N | Share margin (ns) | Trip margin (ns) | Width error (ps) | Lock-point offset, firings less detector at 0 ns (ps) |
|---|---|---|---|---|---|
| tt | 12 | 0.91 | 0.89 | 19.5 | |
| tt | 14 | 0.85 | 0.94 | 33.3 | +15 |
| tt | 16 | 0.81 | 0.94 | 24.0 | |
| ss | 15 | 0.90 | 0.49 | 45.1 | +25 |
| ff | 12 | 1.04 | 1.03 | 29.4 | |
| ff | 13 | 1.20 | 0.86 | 30.6 | -2 |
| ff | 16 | 0.93 | 1.12 | 17.5 | |

Every run showed four firings in each cycle, and each first firing was at least 0.5 ns from the previous cycle's detector difference wherever that difference changed, so no first firing replayed a stale sample. The smallest trip margin is 0.49 ns at ss, N = 15, where the offset of five quarter periods favours the share.

At ss every firing of a -1 ns cycle is 43 to 45 ps shorter than the detector's difference, while the conv bench at ss reads gains close to 1. The long pulse loses more in the transfer run than in the conv bench, and the cause has not been found (doc/notes/booster_conv-transfer-gain.md). The row holds at ss with 4.6 ps to spare.

## Mismatch

The comparators set the converter's offset under mismatch. A DC sweep of 30 copies of the comparator with the kit's mismatch on (tt, inn at 60 mV) gave an input offset sigma of 11.0 mV, which the 0.2 mV/ps ramp turns into 78 ps between the up or dn comparator and the reference one. This is larger than the gaps it must clear at the detector's shortest pulses (12 mV at ff), so a replay can vanish or stay far too long. Larger input pairs cut the offset (5.8 mV with an 8/0.3 pair and an 8/0.6 load), but their gate load on the ramp changes as each comparator trips, and the transfer width error at tt then rose to 78.7 ps (doc/notes/booster_conv-comparator-offset.md). The cell keeps the 4/0.15 pair.

The offset bench reads the static phase error of the detector, booster, divider and pump with mismatch on. The figures below are from the schematic, run by `signoff sim -j 1 signoff/oshspur.toml offset --corner C --samples 6` with every device carrying mult equal to its m. Each entry is the worst of the three held levels in ps, and the row static_phase allows 100 ps.

| Corner | Sample 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| tt | no figure, no firing of up4 or dn4 in a cycle | 127.2 | 55.7 | 93.5 | 77.9 | 26.7 |
| ss | no figure, no firing in a cycle | 60.3 | 38.7 | no figure, no firing in a cycle | no figure, a cycle bound missing | 32.7 |
| ff | no figure, no firing in a cycle | 102.9 | 29.5 | no figure, no firing in a cycle | 37.4 | 23.4 |

The same samples give no figure as in the sign-off run of d1632c9 (tt 1, ss 1, 4 and 5, ff 1 and 4). The comparators are single devices, so mult left their draws as they were, which points to their offset. With mult the pump's mirrors and references spread less, and the worst figures fell from 216.5, 119.1 and 224.7 ps to 127.2, 60.3 and 102.9 ps. The runs took 7.7, 4.0 and 7.3 CPU minutes for the samples with a figure at tt, ss and ff, and the failed samples printed no CPU time (3.2, 7.8 and 7.1 minutes of elapsed time on a shared machine). The bench now prints cpu_minutes before it stops on a failed sample.

## Layout

The analog core is drawn by layout/booster_conv.py with gdstk (`make layout` writes build/layout/booster_conv.gds). Every transistor size and the MIM unit side and counts come from the tables at the top of the script, and a source's fingers follow its table entry.

- The PMOS devices sit in one row inside a single n-well and the NMOS devices of the bias, converters and ramp in a row below, with a routing channel between them. Each net leaves its device on a met3 column and runs along the channel on met2.
- From left to right the rows hold the bias leg, the up, dn and reference converters, the MIM array, the ramp and the three comparators. The array stands in a gap of the rows above the channel, so the Cs and hold tracks run only from their converters to the array and on to their comparators.
- Cs, Ch and the two Cr halves form one 5 by 5 array of 7 um units. Each converter's Cs and Ch sit on opposite sides of the centre, as do the two Cr halves, and the outer ring and the centre unit are dummies tied to vss. The V0 reservoir and the two bias decoupling capacitors stand right of the rows.
- The up, dn and reference converters are the same cells placed side by side.
- Each comparator keeps its own nets local. Its PMOS (tail, input pair, pull-up, preset) sit in the PMOS row and bring the tail, d1, d2 and the output out at the top of the device. Its NMOS (mirror, output, release) sit in a third row above, outside the n-well. A six-row local channel lies between the two, and the same net of the three comparators shares a row. vss and f1 come down to the main channel on two columns left of the first comparator (doc/notes/booster_conv-comparator-local-channel.md).
- The input pairs and the current mirrors are interdigitated as ABBA, two fingers a side. Each comparator has an n-tap ring around its PMOS and a p-tap ring around its NMOS.
- In the channel the ramp, hold and Cs tracks meet in the middle at 1.5 um pitch. The switch controls run at the outer edges, and the bias and supply tracks lie between the two groups.
- Every met3 column keeps 1.5 um from a ramp, hold, Cs or first-stage output (d2) column of another net. A comparator that trips would otherwise kick the ramp and shift every later trip.
- The ramp tracks are 0.6 um wide and run from the left edge of the rows to 62 um past the last comparator.

![booster_conv layout](plots/booster_conv_layout.png)

The picture is drawn from the GDS by tools/plot_layout.py (`make layout-plot`). The cell measures 251.6 by 97.3 um, or 24,490 um2 (booster_conv.area_um2 from signoff's LVS). The first drawn core, with the comparators' nets in the shared channel, measured 262.4 by 107.8 um (28,299 um2).

In signoff/booster_conv.toml the drawn cell has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and LVS matches the schematic, which carries no wire estimates. The planted fault layout_ramp_unit_left_out (tests/faults/), a patch to the script that draws one ramp unit of the array as a dummy, is caught by LVS.

The extraction (capacitance only) holds 790.3 fF of wiring (booster_conv.wiring_fF from signoff's pex). On the nets that set the gain and the trips (`signoff extract signoff/booster_conv.toml booster_conv`, summed over every capacitor of the net):

| Net | Extracted wiring (fF) |
|---|---|
| Cs of up, dn, reference | 27.3, 21.3, 25.8 |
| hold of up, dn, reference (vh_up, vh_dn, vh_ref) | 27.9, 33.6, 27.7 |
| ramp | 59.3 |
| comparator d1, d2, tail, output (up comparator) | 8.8, 8.0, 8.4, 5.4 |
| share, chreset, f1, f2 | 10.3, 10.6, 24.9, 17.7 |

The main configuration gives booster_conv its layout key, so every bench that holds the cell simulates this extraction beside the other cells' schematics. The figures of the final core, from the sign-off runs of signoff/oshspur.toml and signoff/booster_conv.toml on the working tree that became this commit (doc/notes/booster_conv-extracted-signoff.md gives every row before and after):

| Figure, extracted core | tt | ss | ff | Limit |
|---|---|---|---|---|
| transfer_trip_margin (ns) | 0.704 | 0.353 | 0.644 | at least 0.3 |
| transfer_width (ps) | 17.3 | 32.5 | 20.9 | at most 50 |
| transfer_share_margin (ns) | 0.948 | 0.833 | 1.291 | at least 0.3 |
| conv_gain_up | 1.057 | 1.078 | 1.037 | 0.97 to 1.03, missed |
| conv_gain_dn | 1.050 | 1.082 | 1.026 | 0.97 to 1.03, missed at tt and ss |
| conv_gain_match (%) | 0.74 | 0.31 | 1.09 | at most 2 |
| conv_linear (ps) | 7.8 | 7.3 | 10.8 | at most 25 |

Three changes to the circuit came with the drawn core (doc/notes/booster_conv-share-and-ramp-start.md): the comparator tail is 60 uA (six 4/0.5 fingers), the share window's stretch stage in booster_seq uses 0.45 um devices, and the f1 driver is twice as strong. The converter's slope stays above 1.03; three attempts to bring it down each moved transfer_width past its limit or left ss over (doc/notes/booster_conv-slope.md), so conv_gain_up and conv_gain_dn stand on signoff/pending.

The first sign-off run with the extraction in the main configuration (commit 5cae982) had failed: the comparators, slowed by the wiring of their own nets in the shared channel, tripped after the firing had ended at ss (transfer trip margin -0.571 ns), the fitted latency pushed the fourth firing's charge past one reference period, which the loop bench's linear loop then refused, and the fault booster_ramp_units, a schematic patch, no longer showed. The local channel, the three circuit changes, a linear loop that lets a firing's charge land after the next reference edge (oshspur/loopgain.py, up to two periods; at ss the fourth firing lands 20.0 ns after its edge), and the ramp fault patched into both the schematic and the layout table closed these (doc/notes/booster_conv-extracted-signoff.md).
