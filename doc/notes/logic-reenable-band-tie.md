# logic: reenable_ff_n16 keeps the other band of a tie

With the ff band map of e3415a2 the logic bench fails one case. In reenable_ff_n16 the search from reset keeps band 5, and the search after enable is written low and high keeps band 4. Lock follows 26.4 us after enable rises on band 4, with no slip and cal_fail low, but the case asks for the same band as from reset and so fails.

At mid window band 4 runs 772.0 MHz and band 5 827.1 MHz (tests/cases/vco_bandmap_ff.csv), which are 61.8 and 66.2 counts of the 64 that 800 MHz gives. The two are 0.08 count apart in their distance from 64, well inside the one count that the window's edges add, so either search may keep either band. Both are within the case's slack of the nearest band, and both reach 800 MHz inside the window (about 1.06 V on band 4, 0.83 V on band 5). The re-enable keeps the band whose ring reads faster, so it is not a count taken before the bias had settled, which would read slow and pick a higher band.

The case stays in the bench as it is, and row logic_failures stands on signoff/pending. A tie of this kind can fall at any N and corner once the map moves. Holding the locked band when a new search ties with it is a change of the sequence, which waits.

Run: the logic bench of `make signoff` at e3415a2 with the committed band maps (45 cases, 1 failure).
