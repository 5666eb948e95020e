# Booster sequencer (booster_seq)

booster_seq is the logic half of the booster's converter stage. It buffers the detector pulses into the steering inputs of booster_conv, times the resets and the share after each pulse, buffers fire into the ramp and comparator controls, and turns the comparator trips into up4 and dn4. It is a schematic of static CMOS gates with wire estimates on its inner nets and is not drawn. The analog core that it drives, the timing of the whole stage and its results are in doc/booster_conv.md.

## Operation

Each detector pulse passes four inverters to become up_s and up_sb (dn_s and dn_sb for dn), which steer the converter's source into Cs while the pulse lasts. When up and dn have both ended, three stretch cells in a chain delay the end of the pulse by set amounts, and the gates around them give:

- chreset from the end of the pulse until the first stretch output falls, which clears Ch to vss;
- share from there until the second stretch output falls, which moves the sample from Cs onto Ch;
- csreset from the fall of the third stretch output until the next pulse starts, which holds Cs at V0.

A stretch cell passes rising edges through two fast gates and holds falling edges back with its long-channel devices (0.25, 0.45 and 0.15 um in the chain, 0.6 um on fire; the share window's 0.45 um stage was 0.35 until the drawn share line left Cs 4 % short of sharing at ss, doc/notes/booster_conv-share-and-ramp-start.md), so a 0.1 ns input pulse is never swallowed.

fire passes a stretch cell and two inverters to become f1 (inverted) and f2. The f1 inverter is twice the others' f2 size (wn=2, wp=4): f1 starts the ramp, and its drawn line carries 25 fF. The width gates are NAND3 gates of the inverted reference trip, the buffered up or dn trip and f2, so up4 runs from the reference trip to the up trip while fire is high, and dn4 the same with the dn trip. The gate on f2 is needed because the falling ramp releases the up comparator before the reference one. With bypass high the output mux passes up and dn straight to up4 and dn4.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| up, dn | input | detector pulses |
| fire | input | four firings per feedback cycle from booster_fire, each two VCO periods |
| bypass | input | 1 passes up and dn straight to the outputs, static |
| up4, dn4 | output | replayed widths to the pump, 5 fF of wire each inside the cell |
| up_s, up_sb, dn_s, dn_sb, csreset, chreset, share, f1, f2 | output | controls of booster_conv, in the port table of doc/booster_conv.md |
| kref, kup, kdn | input | comparator outputs of booster_conv |

The cell has no bench of its own. The conv, transfer, offset, model, loop and in-lock benches run it with booster_conv, placed by `oshspur.top.booster`.
