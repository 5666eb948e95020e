# bias: CTAT core PMOS in triode

With a standard NMOS follower (XMN4, 4 um) the follower's gate sat at 1.61 V at tt, leaving 0.19 V across XMP4, which is in triode and loses the loop gain at 1.71 V. The follower's source is at the 0.6 V sense level, so body effect adds to its Vgs. XMN4 became an LVT device of 16 um and the CTAT PMOS pair 16 um wide.

That was still short at ss and -40 C. With xhigh_po_temp set for that end, ibn0 fell to 6.4 uA and ibn0 times R1 to 228 mV (-14 %). ctat_drive sat at vdd and ctat_bias at 0.53 V, so the PMOS diode XMP3 took 1.18 V and left XMN4 no drain voltage. The kit's pfet_01v8 needs about 1.1 V of Vsg at that corner.

XMP3, XMP4 and the summing device XMPS2 are now pfet_01v8_lvt. ctat_bias rose to 0.97 V at ss and -40 C, and the core holds at every corner and crossing (`python3 benches/bias.py --corner ss`, schematic).
