# booster_conv layout: two nets on one connector column

The first LVS of the drawn core read vdd, vss, vbp, vbn and the three comparator outputs as one net, while DRC was clean in both decks. Inside a transistor, the met3 connector places were only kept clear of the gate connectors, so two diffusion nets of the same device could land 0.37 um apart, exactly one connector width. The two connectors abutted and merged, which no spacing rule reports.

Each new place is now also kept one pitch (0.74 um) from the places already taken in the device. LVS then matched 66 devices and 16 ports.
