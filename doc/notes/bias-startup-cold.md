# bias: start-up kicks stayed on when cold

With xhigh_po_temp set for -40 C, the operating point at tt showed ctat_kick at 1.53 V and ptat_kick at 1.29 V, so both start-up devices kept feeding current into their cores and ibn0 read high. Each kick is released by an NMOS (XMSS1, XMSS2) whose gate sits at the core's sense level of about 0.62 V, which is near the standard NMOS threshold at -40 C. The 10 um long pull-up then wins.

XMSS1 and XMSS2 are now nfet_01v8_lvt. Both kick nodes read under 15 mV at every corner and crossing, and the bias bench still restarts from en = 0 to the same currents (`python3 benches/bias.py --corner tt`, schematic).
