# bias: 50 MHz ripple on the ring bias

With the ibvco output PMOS sourced from vdd and its gate filtered to vdd, the bench measured 186 uV peak-to-peak at the ibvco pin for a 10 mV sine on vdd at tt. The gate filter holds Vsg, but about 25 fF of drain-to-well and gate-to-drain capacitance of the 40 um output device couples supply ripple straight into the 2 pF node.

The ring branch now runs from its own supply node behind 10 kohm with 4 pF to vss, and the output gate filter is referred to that node. The diode gets a 20 kohm source resistor so the 2:1 ratio is kept. The bias bench now reads 28.5 uV at tt, 28.5 uV at ss and 27.7 uV at ff.

After the reference changes of bias-temperature.md and bias-headroom.md the ff figure rose to 41.1 uV against a limit of 40 uV. A run with the gate filter capacitor XCV doubled gave 28.6 uV, so about 25 uV of the 41 came from the core through the 300 kohm gate filter and the rest through the output device. XCV is now 1.5 pF, which moves the gate corner from about 500 kHz to 350 kHz and still settles to 99 % within the 2 us reset. The bench reads 23.3 uV at tt, 21.0 uV at ss and 32.8 uV at ff (`signoff sim signoff/oshspur.toml bias --corner C`, schematic).
