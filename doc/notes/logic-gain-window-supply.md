# logic: loop-gain trim reads the supply with Kvco

The trim takes Kvco/f from the count difference between the bottom and top presets and assumes a span of 1.1 V. The top preset is vdd - 0.35 V, so the span is 1.01 V at 1.71 V and 1.19 V at 1.89 V, and the trim reads Kvco/f 8% low at ss and 8% high at ff. In the logic bench at N = 14 (`python3 benches/logic.py`, band maps from the schematic) Icp x Kvco/f lands +1.8% from its design value at tt, +6.6% at ss and -9.1% at ff, against the trim residue of 4%. Codes chosen with the true span would give +2.1% at ss and -0.1% at ff.

The logic cannot see the supply, so this is not mended in pll_ctrl. The span must be made independent of vdd in the bias cell, for example by a ladder fed with the bias current through a resistor of the filter's type. The trim would then also take out the spread of the bias current times R1. Until then the gain rows at ss and ff carry this error.
