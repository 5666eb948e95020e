# vco: the ring's rail current under mismatch

Under mismatch the ring's rail current at band 8 and mid window moves by up to 8.3 % at tt, 10.8 % at ss and 7.6 % at ff in six samples a corner, against the 8 % of row ring_current_mismatch. The ring's frequency moves by 0.5 to 1 times the relative current, since the ring's own devices vary too (ss sample 6: 10.8 % less current, 694 against 743 MHz). These are figures with every device carrying mult equal to its m (doc/notes/cells-mismatch-mult.md).

## Bench

benches/ring_current.sp feeds the vco cell from the bias cell, as in the vco bench, holds band 8 and vctrl at vdd/2, and runs the ring for 30 ns from its operating point. The rail current is the sum of the DAC switches' drain currents, averaged over the eight ring periods from the 6th to the 14th rising edge of ph0. The deck then sets the kit's MC_MM_SWITCH to 0 with alterparam, resets and runs again, so each sample carries its own nominal. In a run without samples both runs read 182.41 uA at tt, and the nominal of every sample equals that figure.

A DC operating point does not give the rail current. At tt the ring's DC solution holds the rail at 1.68 V, where the DAC's fixed leg has 0.11 V across it against a Vdsat of 0.14 V, so the ring's own load sets 155 uA. The running ring averages 1.35 V on its rail and 182 uA. With the rail held at 1.35 V by a source, a DC operating point reads the oscillating figure within 0.02 %, which is what the trace below uses.

## Trace

Each transistor of the vco and bias cells had its threshold moved by one kit sigma (the kit's matching constant over sqrt(l·w·mult), with the model's width and length factors), and each xhigh_po resistor its current by one sigma of its body, one at a time, in a DC operating point with the rail held at the nominal running level of the corner. The sum of squares of the changes predicts the spread. This was a working script run once a corner on the schematic, not kept. The figures are the share of the variance of the rail current.

| Group | tt | ss | ff |
|---|---|---|---|
| Fixed part's native mirror and follower (XMNFS, XMNFO, XMNFF) | 65.6 % | 51.4 % | 64.3 % |
| Temperature correction (XMPT, XMPTM, XRCOR, XMNT) | 18.9 % | 30.1 % | 13.0 % |
| Fixed unit diode (XMPU) | 6.0 % | 3.9 % | 6.1 % |
| Tuning chain and its unit diode | 5.1 % | 3.9 % | 5.1 % |
| Reference (XMNB, XMNG, XMPG, XMPGM, XRREF) | 0.9 % | 6.1 % | 6.2 % |
| DAC legs and switches | 2.7 % | 1.9 % | 2.7 % |
| Bias cell | 0.3 % | 2.5 % | 2.2 % |
| Predicted sigma of the rail current | 4.9 % | 5.1 % | 5.5 % |

The native mirror that copies the fixed part into the unit node dominates. XMNFS and XMNFO are nfet_03v3_nvt of W 1 um, L 0.9 um and eight fingers. The kit gives native devices about twice the matching constant of nfet_01v8 at this size, so their threshold sigma is 3.8 mV even at 7.2 um², and XMNFO runs at a gm/ID of 7.5 per volt (63 uA at tt). The unit node carries the fixed part less the correction, 63 less 25 uA, so a relative error of the fixed part reaches the unit 1.6 times larger. One sigma of XMNFO alone moves the rail by 3.1 to 3.5 %.

The correction comes next. Its NMOS leaves only 0.26 V on XRCOR at tt, so its current moves about three times as fast as the reference voltage, and it is taken out of the unit node 11:3. The diode XMPT (W 3 um, L 0.5 um, three fingers, 2.8 mV of sigma at a gm/ID of 14) and the 5.25 um xhigh_po XRCOR (3.4 % sigma) each move the rail by 1 to 1.9 %. In the samples the correction is the current that moved most (0.73 to 1.40 times nominal), and sample 6 draws a large correction current at every corner, which gives the one sample over 8 % at tt and at ss.

The bias cell's ibvco spreads by 7 to 9 % sigma in the samples, yet it moves the rail little. The reference, the fixed part and the correction all scale with ibvco, and the correction's steeper slope takes most of it back out of the unit node.

## What would meet the row

This is the feed redesign of design-review row 48 and is not done here. Halving the native mirror's share needs about four times its gate area, or a mirror of standard devices with a longer L at lower gm/ID, at the cost of the knee that the native devices hold below the window. The correction's gain over the reference would come down with a larger share of its voltage on XRCOR and a longer XRCOR and XMPT. Until then row ring_current_mismatch stays missed, and the 10 % margin of band 0 below 600 MHz at the fastest crossing has to cover about two sigma of this spread.
