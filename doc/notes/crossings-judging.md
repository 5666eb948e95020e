# crossings: what the first runner judged

The first version of tools/crossings.py ran the pump's deck (benches/cp.sp) directly and looked for rows of a bench named cp. The sign-off bench is pump (benches/pump.py), which computes window_pct and mismatch_pct from the deck's sweeps, so the pump was judged against no row at any crossing. The bias cell ran benches/bias.sp alone, which prints neither bias.ir1_err_pct nor bias.preset_inside. The runner also kept only the last value printed under a name, while sign-off judges every value, and it did not fail a negative value against a lone maximum.

Command benches (bias, pump) now run as sign-off runs them, with $SIGNOFF_HEADER written for the crossing. The bias bench takes ibn0 times R1 at the crossing's own temperature only, because its second temperature would take the length factor from the corner's own resistor end. Every printed value is judged, and the worst is reported. The detector and the filter, which have no rows, are held to checks of our own (every width printed, transfer slope 0.9 to 1.1, preset level within 10 mV). The tests are in tests/test_crossings.py.
