# outbuf: short decisions in the duty bench

The duty bench first gave each decision 20 ns (30 ns for the first of a pass), against 200 ns in the logic, to keep its CPU time near the plan's share. The outbuf bench shows that the comparator needs 32 to 38 ns to leave a saturated state when it is left with half a step to one and a half steps of overdrive (decision_ns at tt, ss and ff).

With six mismatch samples at ss, two samples trimmed to 51.47 % and 51.77 % at 600 MHz, where the untrimmed duty was about 6 % low. The comparator sat saturated through the band search at code 16, and at the next trial (code 24, over 1 % above 50 %) it had not yet flipped after 20 ns. Both passes read the code as below, so the chopped pair could not cancel the error. The same samples gave 49.47 % and 49.34 % at 800 MHz.

A reading that equals the one before now gets a second 20 ns and is read again, and the first trial of each pass gets 40 ns. Only decisions that may still be waiting for the comparator pay for the longer window.

The fixed windows have since given way to decisions that end on a flip or once the comparator is at rest, with 40 ns as the longest (doc/notes/duty-decision-rest.md).
