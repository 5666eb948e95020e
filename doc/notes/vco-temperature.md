# vco: band chosen cold did not hold hot

The drift deck (benches/vco_drift.sp, tt models) locked band 9 at 700 MHz at -40 C and 1.89 V with vctrl = 0.944 V. At 125 C and 1.71 V the same vctrl gave +15.3 %, and no vctrl down to 0 V brought the ring back to 700 MHz.

At a fixed 20 uA on ibvco, band 7 ran 539, 609 and 664 MHz at -40, 27 and 125 C with vctrl = 0.35 V, and 607, 684 and 742 MHz at 0.9 V. The drift is the same where the tuning NMOS is cut off, so it comes from the ring. The rail voltage that passes a given current falls with the thresholds when hot, and the frequency goes as current over rail voltage. The bias cell holds ibvco nearly flat over temperature, so it gives no help.

A first correction subtracted a delta-Vgs current (NMOS eight times the diode width, 8 kohm). It rose only 3 uA over the range, and the unit current fell 6 %. The fix now in the cell takes a current from a wide NMOS in weak inversion, with its gate on about 0.88 V (an 8 uA mirror of ibvco into xhigh_po) and 30 kohm in its source, and mirrors it 2:1 out of the unit node. The fixed part was raised from 16 to 32 uA to keep the unit current. Band 7 at vctrl = 0.9 V now runs 729, 726 and 690 MHz at -40, 27 and 125 C.

Note that the correction doubles the number of mirrors that add current noise to the unit node. Note also that ngspice leaves out the temperature coefficient of the xhigh_po body (doc/notes/bias-temperature.md), so on silicon the 30 kohm will fall when hot and the correction will grow.

Runs: `benches/vco_drift.sp` at tt, and a sweep of band 7 over -40, 27 and 125 C at tt (a working deck, not kept), before and after the change.
