# crossings: band bias ripple at 125 C with low passives

The bias bench read 45.6 uV of ripple on ibvco at ff, 1.71 V, 125 C with low passives, and 45.4 uV at ss, 1.71 V, 125 C with low passives, against the 40 uV row (`make crossings`, schematic). The corners read 23.3, 21.0 and 32.7 uV. Low sheet resistance and the xhigh_po factor of 0.795 at 125 C leave the supply and gate filters of the ring branch about 1.5 times weaker than at the corners, and the ring's band bias current rises to 28 uA.

Doubling the supply filter capacitor XCVS (4 to 6 pF) gave 42.1 uV and doubling the gate filter capacitor XCV gave 34.7 uV, while doubling XCD on ibvco itself (2 to 4 pF) gave 23.6 uV. XCD is now 4 pF. The bias rows hold at the corners with ripple of 12.0, 10.8 and 17.1 uV and bias_ir1 unchanged (`signoff sim signoff/oshspur.toml bias --corner tt,ss,ff`), and the four crossings read 6.4 to 23.6 uV.
