# booster_conv: comparator nets routed in a local channel

**Failure.** On the first drawn core every comparator net (d1, d2, the tail and the output) left its device on a met3 column, crossed the 45 um routing channel between the PMOS and NMOS rows, and carried 11 to 16 fF (doc/notes/booster_conv-extracted-transfer.md). The decision is slope-limited on d2, so at ss the trips came after the firing had ended (transfer trip margin -0.571 ns on the run of commit 5cae982).

**Fix.** layout/booster_conv.py now keeps these nets local:

- The comparator PMOS stay in the PMOS row, but their tail, d1, d2 and output diffusions leave at the top of the device, over the upper gate strap (`transistor(..., up=...)`, the "risers").
- The comparator NMOS sit in a third row above the PMOS row, outside the n-well, with their own p-tap ring and a p-tap strip above them.
- Between the two lies a local channel of six rows (tail, output, f1, vss, d1, d2 from the bottom). The same net of the three comparators shares a row, because their spans do not overlap. d1 and d2 lie nearest the top row, which holds three of d2's four taps.
- vss and f1 leave the local channel on two met3 columns left of the first comparator, down to their main-channel tracks. The outputs kref, kup and kdn are labelled on their local rows.
- Where a riser runs up past a lower row of the local channel, the top-row devices are shifted until no top-row column of another net comes within a met3 gap of it (`local_clash`).

The main channel lost the comparators' 15 tracks, and the cell (with the final six-finger tail) shrank from 262.4 by 107.8 um (28,299 um2) to 251.6 by 97.3 um (24,490 um2). DRC (KLayout deck and Magic's full rules) shows zero errors, and LVS matches the schematic, which no longer carries wire estimates.

Extracted wiring on the comparator nets of the up comparator (`signoff extract signoff/booster_conv.toml booster_conv`, summed over every capacitor of the net; the local channel column is the final core):

| Net | Channel routing (5cae982) | Local channel |
|---|---|---|
| d1 | 15.2 fF | 8.8 fF |
| d2 | 13.9 fF | 8.0 fF |
| tail | 12.1 fF (four fingers) | 8.4 fF (six fingers) |
| output (kup) | 11.8 fF | 5.4 fF |

The remaining d2 wiring is mostly inside the devices: the gate strap and the met3 gate column of the output NMOS, which runs the device's height, and the drain bars of the mirror and the pair. Four orders of the local rows gave 8.0 to 8.5 fF on d2.

**What it gave.** With the local channel alone (40 uA tail, share window as before) the transfer bench on the extraction read (`signoff sim signoff/oshspur.toml transfer --corner C -j 1`):

| Figure | tt | ss |
|---|---|---|
| transfer_trip_margin (ns, at least 0.3) | 0.536 | 0.163 |
| transfer_width (ps, at most 50) | 40.7 | 95.5 |

A hand run of the ss deck with all d2 wiring taken out of the extracted netlist read a trip margin of 0.50 ns, so d2 still set the trip. The width error at ss came from the share line, not the comparators (doc/notes/booster_conv-share-and-ramp-start.md), which also gives the remaining circuit changes.
