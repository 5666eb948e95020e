# bias: CTAT core PMOS in triode

With a standard NMOS follower (XMN4, 4 um) the follower's gate sat at 1.61 V at tt, leaving 0.19 V across XMP4, which is in triode and loses the loop gain at 1.71 V. The follower's source is at the 0.6 V sense level, so body effect adds to its Vgs.

XMN4 is now an LVT device of 16 um and the CTAT PMOS pair is 16 um. The follower's gate is at 1.27 V at tt and 1.19 V at ss (build/bias/op.sp). At ss and -40 C the temperature sweep of benches/bias.sp still reads 8.5 uA against 10.3 uA at 125 C, which we suspect is the same headroom limit. It is open.
