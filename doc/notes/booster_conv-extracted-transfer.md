# booster_conv: transfer bench on the extracted core

With the layout key on booster_conv in signoff/oshspur.toml, the transfer bench at tt misses two rows that the schematic met. We ran `signoff sim signoff/oshspur.toml transfer --corner tt` with each drawn core:

| Figure at tt, N = 14 | Schematic (1fe5068) | First drawn core (e5f2f83) | Drawn core with the gain fix |
|---|---|---|---|
| transfer_trip_margin (ns, at least 0.3) | 0.941 | 0.323 | 0.29993 |
| transfer_width (ps, at most 50) | 25.87 | 164.59 | 69.99 |
| transfer_share_margin (ns, at least 0.3) | 0.853 | 1.078 | 1.063 |

With the gain fix the -1.0 ns error (a 1040.7 ps dn pulse) replays as 970.7 to 974.2 ps, where the schematic gave 1014.9 to 1016.5 ps. The conv bench on the same extraction gives a dn gain of 1.006 with a -24 ps intercept, so the transfer bench loses about 50 ps more than the conv bench predicts.

The trips come about 0.6 ns later against the end of the firing than on the schematic, with both drawn cores. The cause is the wiring of the comparators' own nets. d1, d2, the tail and the output carry 11 to 16 fF each on the extraction, where the schematic held 2 fF on d2 and on the output, because every one of them crosses the 37 um routing channel. A slope-limited decision slows with the load on d2. A hand run of the transfer bench at tt (benches/transfer.py on a copy of the extracted netlist, build/diag_transfer) with the 131 capacitors on those nets removed gave a trip margin of 0.910 ns and a width error of 39.4 ps.

The fix is open. Either the comparators get local routing, with the PMOS and NMOS of each comparator joined inside its guard rings rather than through the shared channel, or the channel is made lower by letting the comparator-local tracks share rows.
