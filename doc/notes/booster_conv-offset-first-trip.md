# booster_conv: replays lost to a comparator that trips before the reference

In five of the eighteen draws of the sign-off run the offset bench gave no figure. An up or dn comparator tripped before the reference comparator, and its replay was lost while the other one was kept. A lost replay is a dead band in the detector's transfer.

The third attempt started both replays at the first of the three trips. A NAND3 of kref, kup_n and kdn_n took the place of the inverter on kref. The reference trip is normally first and nothing changes. When the up trip comes first, up4 stays low and dn4 runs from the up trip to the dn trip, one gate delay short. The up and dn inputs were taken after their two inverters, so a comparator that trips first has already closed its own width gate when the NAND3 opens it. The NAND3's PMOS were 1.4 um, which put the start on the old inverter's threshold (kref falls slowly, so the threshold moved the start by up to 37 ps).

A first version took kup and kdn straight from the comparators. Their outputs are held high by 10 uA only, and the extra gate load moved the long replays, so the transfer width at ss read 53.9 ps against 45.4 ps for the old cell (N = 16, `python3 benches/transfer.py --corner ss`, schematic).

The rows held (schematic):

| Row | tt | ss | ff |
|---|---|---|---|
| transfer_width, ps | 31.1 | 47.9 | 30.6 |
| transfer_share_margin, ns | 0.852 | 0.707 | 1.200 |
| transfer_trip_margin, ns | 0.941 | 0.640 | 0.857 |
| conv gain_up / gain_dn / match / linearity | 0.999 / 1.005 / 0.60 % / 8.7 ps | | |

(`python3 benches/transfer.py --corner C`, `signoff sim signoff/oshspur.toml conv --corner tt`.)

The offset bench with the kit's mismatch read as below. Each sample was run alone through benches/offset.py with the header that `signoff sim -j 1 signoff/oshspur.toml offset --corner C` uses for seeds 1 to 6 (schematic, cp as of 19:48 UTC).

| Corner | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| tt | 67.1 | 179.4 | 133.4 | 87.2 | 31.1 | 31.8 |
| ss | none | 53.2 | 35.3 | none | 99.6 | 21.5 |
| ff | none | 203.0 | 26.5 | none | 25.0 | 27.8 |

The old cell read 89.8 ps in tt sample 2 on the same day (-89.8, -78.5 and -47.2 ps at the three held levels, against -179.4, -72.2 and -40.2 ps with the change), and 103.4 ps in ff sample 2 (-103.4, -93.1 and -54.2 ps), so that draw misses the row with either cell.

The change does not meet the row, and the cell was put back. It removes the dead band when one of up and dn trips before the reference, but then the whole offset difference is replayed as a single pulse, and at the bottom of the window the pump turns that into a larger error than the lost pulse did. When both trip before the reference only the difference is replayed, as a runt that the pump does not see (ss samples 1 and 4, ff samples 1 and 4). A lower reference level, which lengthens both replays by a common pedestal without moving the up and dn trips, is the next step for both cases.

We also tried a steeper hold slope on top, since the static phase error is the comparators' offset difference over the hold slope. Six source units in place of four (0.3 mV/ps) moved tt samples 1 and 2 to 5.1 and 56.3 ps (59.9 and -111.1 ps with four units and the first version of the logic), but the transfer width at ss rose to 70.2 ps, and five units gave 59.0 ps at N = 16. The long replays at ss come out short by an amount that grows with the slope. A cascode on every source (biased from a 1/4 diode) made it 96.3 ps, so the loss is not the sources' output resistance. The slope was left at four units.
