# cells: devices with m > 1 carried the mismatch of one finger

The kit's device subcircuits scale each mismatch term by 1/sqrt(l·w·mult), and mult is used nowhere else in them. ngspice's instance multiplier m copies the device but does not set mult, so a hand-written `m=8` drew the mismatch of a single finger for all eight. Every mismatch run before this change therefore read too wide a spread wherever a device had m > 1.

| Cell or deck | Devices with m > 1 and no mult |
|---|---|
| bias | 20 |
| booster_conv | 3 |
| cp | 24 |
| lpf | 1 (the C1 tiles) |
| outbuf | 12 |
| vco | 30 |
| bench decks (bias.sp, cp.sp, cp_short.sp, duty.sp, preset.sp) | 8 |
| deck builders (benches/bias.py, benches/offset.py, model/behaviour.py, tools/check_netlist.py) | 9 lines |

## Fix

Every kit device with m > 1 now carries mult equal to its m, written `mult=8 m=8` as the kit's own schematic symbols do. tests/test_cells.py reads every cell and bench deck with continuation lines joined, and the string literals of the deck builders, and fails on a kit device whose m is above 1 with no mult or a different one.

mult does not multiply the device a second time. `python3 tools/check_netlist.py --out build/netlist_tt --corner tt` printed the same 3935 node voltages and currents of the whole top, and the same 338 of the pump alone, before and after the change.

## What moved

The ring's rail current at band 8 and mid window (benches/ring_current.sp, six samples a corner, schematic) was run with the same seeds on the cells of a57c2a9 and on the cells with mult:

| Corner | Without mult: largest departure from nominal, % | Samples over 8 % | With mult: largest departure, % | Samples over 8 % |
|---|---|---|---|---|
| tt | 26.5 | 3 | 8.3 | 1 |
| ss | 31.3 | 3 | 10.8 | 1 |
| ff | 25.6 | 3 | 7.6 | 0 |

Without mult the ring ran from 713 to 951 MHz at tt and from 845 to 1129 MHz at ff, against a nominal 883 and 1040 MHz. The device trace in doc/notes/vco-rail-current-mismatch.md predicts a sigma of the rail current of 13 to 15 % with one finger's mismatch and 4.9 to 5.5 % with mult. The ring's frequency moves by 0.5 to 1 times the relative current, so the ff draw of the duty bench that ran 1.34 times the nominal ring belonged to the old spread.

In the duty bench the band chosen for 600 MHz now spreads over bands 1 to 3 at tt, 3 to 5 at ss and 0 to 1 at ff (0 to 5, 1 to 8 and 0 to 3 before), and every one of the 18 samples reaches both targets.
