# booster_conv on the extraction: converter slope above 1.03

**Failure.** With the share window long enough for the drawn share line at ss (doc/notes/booster_conv-share-and-ramp-start.md), the conv bench on the extracted core reads a slope (replayed width over sampled width, 0.2 to 1.3 ns) of 1.057 / 1.050 at tt, 1.078 / 1.082 at ss and 1.037 / 1.026 at ff (up / dn), against 0.97 to 1.03, with an intercept of -25 to -32 ps. The earlier drawn core read 0.978 to 1.019 only because its share was cut short at ss: with the share window stretched until it no longer moves the figure, the same 80 uA core read 1.066, 1.100 and 1.045.

**Cause, as far as the runs show.** The gain is the ramp's total capacitance over the sum of the Cs and Ch totals, times Is over Ir. The ramp carries the inputs of all three comparators and each hold node one, so the ramp holds two input gates more. The slope rises with anything that adds gate charge on the ramp side: an 8 um pair in place of 4 um gave 1.088, 1.113 and 1.068 (hand runs with an 80 uA tail), and the tail current moves ss most (1.062, 1.081, 1.097 at 40, 60 and 80 uA). The intercept comes with the steering and the comparator's delay, and it makes a short pulse replay short.

**Attempts**, all on the extraction with the 60 uA tail, the 0.45 um share stretch and the strong f1 driver; conv figures from the conv bench, transfer figures from the transfer bench:

1. **Ramp current trimmed to 1.055 Is** (ramp source fingers 4.22 um in place of 4, in the schematic and the layout table). `signoff run signoff/booster_conv.toml` read slopes of 1.009 / 1.002 at tt, 1.035 / 1.039 at ss and 0.990 / 0.981 at ff, so ss still missed. The transfer width error rose to 63.7, 77.5 and 68.1 ps at tt, ss and ff (`signoff sim ... transfer`), past its 50 ps, because with the slope at 1 the -25 to -32 ps intercept is left uncancelled at +-1 ns. Reverted.
2. **Ramp tail removed** (the ramp track's 62 um run past the last comparator, 5.3 fF of the ramp's 59.3 fF of wiring). Hand runs of the conv deck read 1.036 / 1.029 at tt, 1.062 / 1.065 at ss and 1.014 / 1.004 at ff, and the transfer deck at ss read 50.3 ps at N = 16 (35.4 ps at N = 12). Reverted.
3. **Steering order reversed** (the dump switch's gate driven one inverter earlier than the Cs switch's, so that the source charges its own node before it meets Cs). The intercept moved from -23 to +43 ps at tt and to +19 ps at ff, the slope stayed (1.058 / 1.053 at tt, 1.040 / 1.031 at ff), the ss conv deck gave no figure, and the transfer width error at ss rose to 48.4 ps. Reverted.

The core is kept with Ir = Is and the ramp tail, where the transfer rows, which judge what the loop gets at +-1 ns, hold at every corner. conv_gain_up and conv_gain_dn stand on signoff/pending with their figures. Balancing the gate charge (a replica input on each hold node, or one ramp per comparator as tried for offset in doc/notes/booster_conv-offset-private-ramps.md) goes with the comparator redesign of design review row 30.
