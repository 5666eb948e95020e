# bias: start-up kick clamped the CTAT core

The first cut pulled each core's PMOS gate to vss through the start-up device. In the tt operating point (build/bias/op.sp) the CTAT core settled with ctat_bias at 0.23 V, ctat_sense at 0.22 V and ctat_kick still high. The kick was stronger than the core, so it held the PMOS gate down and left the sense node below the threshold that releases the kick. The reference ran at 35 uA instead of 10 uA.

We now return each kick to the NMOS side of its core (ptat_gate, ctat_sense) instead of vss, and the sense devices are 4 um wide. The kick can no longer pull the PMOS gate below the node it feeds. The same operating point gives 11 uA with both kicks below 20 mV, and the bench restarts from en = 0 to the same currents.
