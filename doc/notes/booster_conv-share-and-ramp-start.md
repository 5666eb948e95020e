# booster_conv on the extraction at ss: share window, ramp start and comparator current

**Failure.** With the comparators' nets in their local channel (doc/notes/booster_conv-comparator-local-channel.md) the transfer bench at ss on the extraction still read a trip margin of 0.163 ns (limit 0.3) and a width error of 95.5 ps (limit 50): every firing of a -1 ns cycle came out 965 to 968 ps against a 1060 ps detector difference.

**Diagnosis.** Hand runs of the ss deck at N = 16 (a copy of the transfer deck with chosen capacitors of the extracted netlist removed, ngspice in batch, the bench's own measurement code) gave:

| Capacitors removed | Trip margin (ns) | Width error (ps) |
|---|---|---|
| none | 0.164 | 95.0 |
| d2 | 0.50 | 101.8 |
| d1, d2, tail and the outputs | 0.58 | 91.4 |
| Cs wiring | 0.07 | 38.4 |
| share | 0.12 | 46.9 |
| chreset | 0.10 | 53.3 |
| f1 | 0.36 | 99.8 |

So the width error came from the share and Cs-reset lines, and the trip margin from d2 and f1. Starting the share two gates later cut the replayed width to 80 %, and a share window stretched with 0.5 um devices in place of 0.35 brought it to 98 %: the share window was too short for the drawn share line (10 fF, 3.7 fF of it to chreset) at ss, and Cs was left 4 % short of sharing.

**Fix**, each in the cell with a comment beside the device:

- booster_seq: the share window's stretch stage (XSB) uses 0.45 um devices in place of 0.35.
- booster_seq: the f1 driver (XIF1) is wn=2 wp=4 in place of wn=1 wp=2. f1 starts the ramp and carries 25 fF of drawn wiring.
- booster_conv: the comparator tail is six 4/0.5 fingers (60 uA) in place of four (40 uA).

Hand runs at ss on the extraction, with the share stretch at 0.45 and the strong f1 driver:

| Tail current | Trip margin (ns) | Width error (ps) | conv slope up / dn at ss |
|---|---|---|---|
| 40 uA | 0.223 | 39.4 | 1.062 / 1.065 |
| 60 uA | 0.366 | 30.6 | 1.081 / 1.085 |
| 80 uA | 0.462 | 20.9 | 1.097 / 1.100 |

80 uA trips earliest but raises the converter's slope at ss 6 % above its slope at ff. 60 uA meets the trip margin with 0.07 ns to spare.

The sign-off run's transfer figures on the final core are in doc/booster_conv.md. The converter's slope in the conv bench stays above its 1.03 limit (doc/notes/booster_conv-slope.md).
