# booster_conv: comparator release after the stretched fire

With fire's fall stretched, the comparators released only 1.1 to 1.5 ns after the ramp reset at ss, since the 10 uA pull-up charges the output alone. At 600 MHz the next firing starts one period (1.67 ns) after fire falls, so the reference comparator was still tripped when the ramp restarted and a 0.23 ns spurious pulse appeared on up4 and dn4 in a hand-run debug deck at ss.

A PMOS on each comparator output, driven by f2, now pulls it high while fire is low. We first also pulled the first stage's output (d2) low with an NMOS on f1. That released the comparator in 0.2 ns but made the early reference trip wait for the first stage to recover, so benches/conv.sp at tt read gains of 0.989 and 0.994 and a linearity error of 11.9 ps. Without the d2 switch the output still released 0.38 ns after the ramp reset at ss, 0.65 ns before the next firing at 600 MHz, but the gains at tt rose to 1.043 and 1.050, outside 1 +/- 3 %. The d2 switch was kept.
