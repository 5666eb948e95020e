# booster_conv: short pulses lost in the width gate at ss

In benches/conv.sp at ss (schematic) a 0.2 ns input came out as 66 ps, while 0.25 ns came out as 0.18 ns, so the linearity error was 37 ps and the common width loss (intercept) 115 ps. At tt the same deck gave 7 ps and 30 ps.

The width gate was a three-input NOR. Its three series PMOS made the output rise much slower than it fell at ss, so every pulse lost width and a pulse under about 0.2 ns never reached full swing.

The gate is now a three-input NAND followed by an inverter, with the comparator and fire inputs taken in the matching polarity.

With the NAND gate the same deck gave a linearity error of 3.3 ps and an intercept of -7 ps at ss, and 1.5 ps and +12 ps at tt.
