# Pump, bias reference and filter presets

## Pump (cp)

The pump steers a PMOS source and an NMOS sink between vctrl and a dummy node that a unity-gain buffer holds at vctrl. It gives 24 uA in bypass and 6 uA per firing in booster mode (quarter = 1), where three quarters of each side are turned off at their cascode gates.

Both references are low-voltage cascode mirrors of 0.5 uA units with no resistor. The mirror gate is the drain of the input cascode, and the cascode gates vcn and vcp come from diodes with their sources on the rails. The mirror units then sit 0.14 V to 0.21 V above vss and 0.17 V to 0.23 V below vdd, which leaves the cascodes in saturation at both ends of the window. The two-ended level-shift resistors of the first cell are gone (doc/notes/cp-bias-convergence.md).

The buffer is two single-stage amplifiers on one output, an NMOS pair for the upper part of the window and a PMOS pair for the lower part. The PMOS pair and both mirror loads are LVT devices, because the kit's standard PMOS needs about 1.1 V of Vsg and put the NMOS pair in triode near the top (doc/notes/cp-buffer-headroom.md).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| up, dn | input | steering pulses from booster_conv (up4, dn4) |
| en | input | 1 runs the pump, 0 turns every leg off |
| quarter | input | 1 gives a quarter of the current (booster mode) |
| gain0 .. gain3 | input | loop-gain code, gain0 the LSB, static |
| ibn | input | 10 uA from the bias cell's ibn0, held at the mirror gate (about 0.65 V) |
| vctrl | output | to the filter |

### Gain code

The code switches units of the NMOS input mirror. It has 14 fixed units and 1, 2, 4 and 8 switched ones, and a set bit turns its units off at the cascode gate, so the input holds 29 - code units and every current of the pump, both sides and both modes, goes as 17 / (29 - code). Code 12 is nominal. The range is -41 % to +21 %, in steps of 3.5 % to 7.1 %. Codes 0 to 7 serve the ring at ss, 1.71 V and -40 C, whose Kvco/f is 1.4 to 1.6 times its design value.

| Code | Input units | Design ratio | Full current at tt, uA | Against code 12 |
|---|---|---|---|---|
| 0 | 29 | 0.586 | 14.16 | 0.589 |
| 1 | 28 | 0.607 | 14.66 | 0.610 |
| 2 | 27 | 0.630 | 15.20 | 0.632 |
| 3 | 26 | 0.654 | 15.78 | 0.656 |
| 4 | 25 | 0.680 | 16.40 | 0.682 |
| 5 | 24 | 0.708 | 17.08 | 0.710 |
| 6 | 23 | 0.739 | 17.81 | 0.741 |
| 7 | 22 | 0.773 | 18.62 | 0.774 |
| 8 | 21 | 0.810 | 19.50 | 0.811 |
| 9 | 20 | 0.850 | 20.46 | 0.851 |
| 10 | 19 | 0.895 | 21.53 | 0.895 |
| 11 | 18 | 0.944 | 22.72 | 0.945 |
| 12 | 17 | 1.000 | 24.05 | 1.000 |
| 13 | 16 | 1.063 | 25.54 | 1.062 |
| 14 | 15 | 1.133 | 27.23 | 1.132 |
| 15 | 14 | 1.214 | 29.16 | 1.213 |

The currents are gain_code0_ua to gain_code15_ua of `signoff sim signoff/oshspur.toml pump --corner tt` on the schematic, without mismatch. At ss and ff the codes read 14.21 to 29.38 uA and 14.28 to 29.40 uA, with steps of 3.5 % to 7.1 % at every corner.

### Results

The figures come from `signoff sim signoff/oshspur.toml pump --corner C` (benches/pump.py running benches/cp.sp) on the schematic, one run a corner with every device carrying mult equal to its m. The bench holds vctrl with a stiff source, feeds ibn from a 10 uA stand-in through a PMOS mirror like the bias cell's output, and sweeps vctrl from 0.35 V to vdd - 0.35 V. Row pump_window takes the worst of up and dn in both modes against each curve's own mid-window value.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Up, dn at mid window, uA | 24.05, 24.07 | 24.21, 24.22 | 24.24, 24.28 | |
| Current over the window against mid window, % | 0.24 | 0.44 | 0.28 | 2 |
| Up-dn mismatch over the window, full, % | 0.34 | 0.51 | 0.40 | 5 |
| Up-dn mismatch over the window, quarter, % | 0.32 | 0.35 | 0.40 | |
| Dummy node against vctrl, idle, largest, mV | 4.4 | 5.5 | 4.0 | |
| Supply current with en = 0, into vctrl, nA | 0.001 | 0.009 | 0.001 | |
| CPU minutes | 0.79 | 0.89 | 0.92 | |

The pulse-charge figures of the same bench are in doc/notes/cp-pulse-offset.md. With the short runt pulses that the booster replays in lock, the net charge of equal up and dn pulses depends on the output level, because the switch on the far side of the window is weak there (doc/notes/cp-short-pulses.md).

## Bias reference

The pump current and the filter's zero resistor R1 come from the same resistor type, so the loop gain follows ibn0 times R1. The reference sums a PTAT core (a K = 4 multiplier in weak inversion) and a CTAT core (the Vgs of a weak-inversion NMOS over a resistor), and the mix is set so that the product is flat over temperature. The design value is 254 mV (9.77 uA times 26 kohm at tt).

The figures below come from `signoff sim signoff/oshspur.toml bias --corner C` (benches/bias.py) on the schematic. It finds the operating point at the corner's own temperature and again at the other end of the range, with xhigh_po_temp set by the kit's formula for that temperature and the corner's resistor end. Row bias_ir1 holds the largest deviation from 254 mV within 3 %.

| Corner | Temperature, C | ibn0, uA | R1, kohm | ibn0 times R1, mV | Error, % |
|---|---|---|---|---|---|
| tt | 27 | 9.754 | 25.92 | 252.8 | -0.5 |
| tt | -40 | 8.331 | 30.55 | 254.5 | 0.2 |
| tt | 125 | 12.535 | 20.23 | 253.6 | -0.2 |
| ss | 125 | 10.914 | 22.81 | 248.9 | -2.0 |
| ss | -40 | 6.964 | 35.43 | 246.7 | -2.9 |
| ff | -40 | 10.133 | 25.76 | 261.0 | 2.8 |
| ff | 125 | 14.783 | 17.54 | 259.2 | 2.0 |

The band-bias ripple for 20 mV peak-to-peak of 50 MHz on the supply reads 23.3, 21.0 and 32.8 uV at tt, ss and ff (row band_bias_supply_ripple, at most 40 uV).

## Filter presets

The bias cell's ladder gives vpre at half the supply and vlo and vhi near the window edges. The filter's preset switches take one of the three through a select on their common node.

| preset_sel1 | preset_sel0 | Level |
|---|---|---|
| 0 | 0 | vpre, mid window |
| 0 | 1 | vlo, window bottom |
| 1 | x | vhi, window top |

vlo and vhi are ratios of the supply (0.207 and 0.791 at tt), so they track the window edges only roughly. They must stay inside the window, which row preset_levels checks from the same bias bench. The hand-run deck benches/preset.sp holds the filter for 2 us at each level in turn, and vctrl reaches vlo and vhi within 0.4 mV at every corner (doc/notes/lpf-preset-settling.md).

| Corner | vlo, V | vhi, V | Window |
|---|---|---|---|
| tt | 0.373 | 1.424 | 0.35 to 1.45 |
| ss | 0.357 | 1.354 | 0.35 to 1.36 |
| ff | 0.389 | 1.494 | 0.35 to 1.54 |

## Static phase error

benches/offset.py runs the detector, both booster cells, the divider and the pump as transistors at the corner's N (14 at tt, 15 at ss, 13 at ff). The ring's four phases and the reference come from sources with 50 ps and 100 ps edges through 200 ohm. Three pumps hang on up4 and dn4, one for each held output level (0.35 V, mid window, vdd - 0.35 V), and each is fed from a stand-in reference through a PMOS mirror. The divider starts two counts short of N and the detector is held in reset until the phases run. The first reference cycle, at -30 ps, is not used, because a pump's charge depends on the firings before it (doc/notes/offset-bench-start.md). The next two put the reference about 30 ps before and 90 ps after its feedback edge, which brackets the zero closely because the charge is not linear in the offset once one pulse is a runt, and the charge of each cycle is integrated at each held output between the quiet gaps that precede the first firing more than 2 ns after each feedback edge. The offset at which a straight line through the two charges crosses zero is the static phase error at that level, and the worst of the three is static_phase_ps.

Note that the two extra pumps add about 5 fF to the 10 fF wire load of up4 and dn4, equally on both, and that under mismatch each level has a pump of its own, which is the pessimistic case.

The nominal figures (no mismatch) come from `python3 benches/offset.py --corner C` on the schematic. The table below was run before the start described above; with it the nominal runs read 35.61 ps at tt, 50.69 at ss and 17.08 at ff (doc/notes/offset-bench-start.md). A positive error means that the reference must lag the feedback edge for zero charge.

| Corner | N | 0.35 V, ps | Mid window, ps | vdd - 0.35 V, ps | static_phase_ps | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 14 | 18.3 | 22.9 | 25.8 | 25.8 | 5.6 |
| ss | 15 | 27.7 | 43.7 | 47.9 | 47.9 | 5.1 |
| ff | 13 | -7.9 | -7.0 | -11.7 | 11.7 | 7.3 |

Under mismatch (`signoff sim -j 1 signoff/oshspur.toml offset --corner tt --samples 6`, schematic, every device with mult equal to its m) samples 2 to 6 gave -127.2, 55.7, 93.5, -77.9 and -26.7 ps, the worst of the three levels with its sign. In sample 1 a cycle passed without a firing of up4 or dn4, so the bench stopped with no figure and the row static_phase fails at tt. The ss and ff samples are in doc/booster_conv.md. The levels of one sample differ by up to 91 ps (tt sample 5, -77.9 ps at 0.35 V and 13.5 ps at vdd - 0.35 V), which is the pump's share described in doc/notes/cp-short-pulses.md.
