# vco: band 0 above 600 MHz at ff, 1.89 V and 125 C

The crossings run paired fast transistors with 125 C at 1.71 V only. At ff, 1.89 V, 125 C with low passives (xhigh_po_temp 0.795), now the crossing fast_hot_high_supply of crossings/crossings.toml, the vco bench read range_low 635.4 MHz against 600 MHz, so N = 12 could not lock there. range_high read 1483 MHz.

## Cause

We took DC operating points of the ring's feed and 70 ns transients of band 0 and band 15 at twelve conditions (working decks with a 0 V source in the ring's supply strap, not kept). At 1.89 V, band 0 at vctrl = 0.35 V ran 501.5 MHz at -40 C and 635.7 MHz at 125 C at ff, and 403.5 and 527.5 MHz at tt, so 27 % and 31 % faster when hot.

- About half of it is current. The linear tuning part is vctrl, less the offset of two native devices, over n+ diffusion. That offset falls by 0.3 to 0.4 V from -40 to 125 C, so the tuning current at the bottom of the window doubled (27 to 57 uA at ff, 20 to 44 uA at tt).
- The rest is the ring's own frequency per current at low current, +10 % at ff and +16 % at tt from -40 to 125 C. At band 15 and the top of the window it falls by 6 % instead.

The drift bench at tt missed this, because it moves the supply from 1.89 to 1.71 V together with the temperature, which takes off about 6 %, and it locks a mid band.

## Attempts

1. The temperature correction mirrored 15:3 instead of 11:3, with the fixed part raised to hold the unit current at tt and 7 always-on DAC units. The operating points predicted 516 MHz at the new crossing, but row ring_current_mismatch read 9.34 % at ff and 10.44 % at tt against 8 % (`signoff sim signoff/oshspur.toml ring_current --corner ff,tt`). The correction's current moves about three times as fast as the reference voltage, and the larger correction passed more of the reference's spread into the unit current. Not kept.
2. A replica of the linear tuning part with its gate on vss, pushed back into the tuning unit node 1:1, with 7 always-on DAC units instead of 8. The replica conducts the offset shift alone, so the tuning current at 0.35 V stays at 22.5 to 24.7 uA from -40 to 125 C at ff. Kept.

## Runs of the kept cell

Each is a `signoff sim` run on the schematic at commit e3415a2.

| Run | Before | After |
|---|---|---|
| vco at fast_hot_high_supply, range_low | 635.4 MHz | 522.2 MHz |
| vco at tt, ss, ff, range_low | 445.7, 401.3, 501.8 MHz | 383.8, 337.6, 435.4 MHz |
| vco at tt, ss, ff, range_high | 1269, 1031, 1521 MHz | 1216, 972.4, 1469 MHz |
| vco at tt, ss, ff, vco_kvco_flat | 5.5, 7.8, 8.0 % | 5.4, 7.5, 7.8 % |
| ring_current, worst of 6 samples at tt, ss, ff | 8.29, 10.77, 7.58 % | 6.72, 8.79, 7.42 % |
| drift at tt, cold to hot and hot to cold | +5.7 %, -8.3 % | -2.5 %, +3.0 % |
| drift at ss | not run | -3.6 %, +3.9 %, holds |
| drift at ff | not run | -1.9 %, -1.7 %, holds |

The replica's devices draw mismatch of their own, so the ring_current samples are not the same draws as before the change.

The drift deck now takes the xhigh_po sheet resistance from the kit's resistor end, so it runs at ss and ff as well, and the rows band_holds_hot and band_holds_cold are judged at every corner. The crossing itself is kept in the crossing configuration and in CI as the command bench crossing_vco (rows crossing_range_low_fast_hot and crossing_range_high_fast_hot).
