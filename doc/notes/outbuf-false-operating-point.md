# outbuf: a DC solution with its gate nodes at tens of volts

A hand run of the `inlock` bench at tt (`python3 benches/inlock.py --corner tt`, after the ring preset was split into one deck a ring) failed in its spur floor run: "need at least 4 edges of each kind, got 1 rising and 1 falling". The ring ran, but clk_out toggled once and then stayed high for 300 ns. The floor deck's operating point had the buffer's pgate at -58.2 V and pgate_drain at +7.6 V, and over the run pgate settled near 4.97 V, outside the rails, where it held the output stage. The whole top's deck of the same run started from the same false solution (xpll.xout.pgate -58.2 V) and left it within a few ns.

Cause: the kit's xhigh_po body is a resistor whose value is rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228. Some volts beyond the rails that factor turns negative, so the resistor can carry any current the rest of the node asks for. In outbuf the resistors sit between two gate nodes that only reverse-biased junctions tie down, and with the ring at its DC point the buffer's input is mid-rail, so both switches are half on. The solver can then land on a solution with tens of volts across a resistor. Which solution it finds is chaotic: the same floor deck with vctrl 0.813292 V, the value of the sign-off run of 12c2414, started at pgate 1.9 uV, and with 0.813181 V at -58.2 V. Every operating point in the logs of that sign-off run was inside -0.3 to 2.2 V.

Fix, in the benches: the decks hold the buffer's inputs low and high over the first ns through bench switches, so that its DC solution has its input at a rail (preset_hold and ring_deck in benches/loop.py, and benches/duty.sp). With that the floor deck above started at pgate 1.9 uV and its clk_out toggled at once. And every run of benches/loop.py now reads the initial transient solution in its log and stops with an error when a node lies outside -0.5 to 2.5 V (`start_outside`, with its tests), so a false start can no longer pass as a result.

Left open: the cell itself. The same resistor and switch arrangement is behind the crossing failures of the trim (doc/notes/crossings-outbuf.md), and a trim redesign should put each resistor where a junction to a rail bounds both of its ends.
