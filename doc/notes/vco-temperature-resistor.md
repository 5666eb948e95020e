# vco: ring drifted 34 % once xhigh_po followed temperature

With xhigh_po_temp set by the kit's formula at each temperature, the bias cell's ibvco read 17.7, 20.1 and 26.5 uA at -40, 27 and 125 C (tt). The first cell took its fixed 32 uA and its tuning current from ibvco and from xhigh_po, so both rose by half from cold to hot. Band 7 at vctrl = 0.9 V then ran 598, 698 and 802 MHz at -40 C and 1.89 V, 27 C and 1.8 V, and 125 C and 1.71 V, and the old correction was far too weak.

The fixed part now comes from the flat 0.88 V reference (ibvco times xhigh_po) through a native follower into n+ diffusion, whose resistance rises about 26 % over the range, and the tuning resistor is n+ diffusion too. The unit current is then nearly flat over temperature, and the weak-inversion correction, raised from 2:1 to 11:3, takes out the ring's own speed-up when hot. Band 5 at mid window now runs 757, 758 and 761 MHz at the same three conditions.

Runs: a working deck of band 5 (then band 7 for the first cell) at seven vctrl points and the three conditions, with the bias cell and xhigh_po_temp set by alterparam and reset, at tt, before and after the change.
