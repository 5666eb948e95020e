# bias: 50 MHz ripple on the ring bias

With the ibvco output PMOS sourced from vdd and its gate filtered to vdd, the bench measured 186 uV peak-to-peak at the ibvco pin for a 10 mV sine on vdd at tt. The gate filter holds Vsg, but about 25 fF of drain-to-well and gate-to-drain capacitance of the 40 um output device couples supply ripple straight into the 2 pF node.

The ring branch now runs from its own supply node behind 10 kohm with 4 pF to vss, and the output gate filter is referred to that node. The diode gets a 20 kohm source resistor so the 2:1 ratio is kept. The bias bench now reads 28.5 uV at tt, 28.5 uV at ss and 27.7 uV at ff.
