# Output buffer and duty corrector (outbuf)

The output buffer turns the ring's restored phase ck0 into clk_out and trims its duty cycle in time. It is a chain of three inverting stages. The first stage (`a`) drives two separate gate nodes, `pgate` for the PMOS and `ngate` for the NMOS of the next stage, and that stage (`c`) drives a 3x output inverter. The output's falling edge follows the falling edge of pgate and its rising edge follows the rising edge of ngate.

Each slow gate edge runs through an xhigh_po resistor of about 1.8 kohm in series with a wide switch, and the opposite edge is released by a wide device. The output stage therefore never conducts through both halves, and the delay of each edge is R times C. The trim load is five binary-weighted groups of 5.5 fF MIM units on pgate, each switched to vss by an NMOS of 1 um per unit. A higher code delays the falling edge of out, so the duty cycle rises with the code. ngate carries a fixed load of 20 of the same units behind an always-on switch, which puts code 16 near 50 % at tt and lets both edges track over corners. ck4 drives a dummy inverter so that the ring's two output phases see the same load.

## Duty detector

The detector compares the averages of out and of its complement outb. Each side has two RC sections (50 kohm with 50 fF, then 200 kohm with 12.5 fF). The second section is a quarter of the first's capacitance, so it hardly loads it, and the slow pole sits near 4 ns. The difference of the averages is about 29 mV a code at 800 MHz. The 600 MHz ripple left on it is about 15 mV peak to peak, inside the linear range of the comparator's input pair.

The complement inverter is sized for equal on-resistance high and low (NMOS 2 um, PMOS 5 um), because the 50 kohm resistor draws tens of uA from it and any difference would shift the average of outb. A chopper of transmission gates swaps the two averages at the comparator's input when chop is high. The comparator is a mirror-loaded NMOS pair (L = 0.5 um, 5 uA a side) with a PMOS second stage and an output inverter, biased from a 110 kohm xhigh_po resistor.

dutyc is high when the duty cycle of out is above 50 % and chop is low. Chop inverts it.

## Trim sequence

The logic runs a binary search from the MSB. Each trial code sets its bit, and the bit is kept when dutyc (inverted while chop is high) reads low. The search runs once with chop low and once with chop high, and the code kept is the mean of the two results with a half rounded up, (straight + chopped + 1) / 2. The chopped pass cancels the comparator's offset. A binary search ends on the highest code that still reads below 50 %, so the trimmed duty sits up to one step below 50 %.

The logic runs this trim once after the first lock of each sequence and then holds the code. The code does not follow a later change of temperature, and no row judges a held code at another temperature. The outbuf bench (ideal 800 MHz input, no mismatch, schematic) shows what a large change does to it:

- At ff, 1.89 V, the highest code below 50 % at -40 C is 13 (sign-off run, clean clone of 74a2da5). At 125 C with the same passive end (crossing fast_hot_high_supply, `make crossings` at e3415a2) code 16 sits 11.5 ps below half a period and the steps are 3.7 to 5.6 ps, so code 13 sits 22.6 to 28.3 ps below it: a duty of 47.7 to 48.2 %, about 47.9 % at the mean step of codes 0 to 16. That is at or under the 48 % edge of the duty rows. Code 13 itself was not run at 125 C.
- At ss, 1.71 V, the highest code below 50 % at 125 C is 18 (same sign-off run). At -40 C with the same passive end (crossing slow_cold, same crossings run) the gate nodes do not complete their edges within half a period even at code 16, and at every code from 17 to 31 out never rises through half the supply in four periods. A code found hot therefore stops clk_out once the die cools to -40 C at the slow corner.

A trim run again at the new temperature ends at code 18 at ff, 125 C, within one step of 3.7 to 5.6 ps (0.3 to 0.45 %) below 50 % in that bench. At ss, -40 C the bench reads code 11 as the highest code below 50 %, but there its steps run from 0 to 295 ps, the codes above 16 give no edge, and its reach and decision rows have no figure (crossings rows dcc_reach_up, dcc_reach_down, dcc_decision and dcc_chop on signoff/pending), so a trim there is not shown to meet the duty rows. The duty rows themselves (duty bench, ring and mismatch) run only at each corner's own temperature. With the logic as it stands, the trim runs again only on a restart of the sequence, so after a large change of temperature a user restarts it, for example by writing CTRL.enable low and then high, which relocks and trims again (doc/logic.md, Duty trim); at ss, -40 C that trim is still not shown to meet the duty rows. This finding stands on signoff/pending as duty_trim_held.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ph0 | input | ck0 from the ring's output restore stage, about 10 fF |
| ph4 | input | ck4, complement of ck0, into a dummy inverter of the same size |
| trim0 .. trim4 | input | trim code, trim4 the MSB, static CMOS levels, code 16 at reset |
| chop | input | swaps the comparator inputs when high |
| out | output | clk_out, drives the pin and 10 fF of wire |
| dutyc | output | high when the duty cycle of out is above 50 % (chop low) |

## Results

The trim figures come from `signoff sim -j 1 signoff/oshspur.toml outbuf --corner tt,ss,ff` (benches/outbuf.sp) on the schematic, with ck0 and ck4 from ideal 800 MHz pulses with 60 ps edges behind 200 ohm, and out loaded with 60 fF. The decision time is the worst of two steps from one end of the range to the nearest code on the other side of 50 %, so the comparator has less than one step of overdrive.

| Corner | Mean step, ps | Smallest, largest step, ps | Reach down, ps | Reach up, ps | Code 16 against 50 %, ps | Decision, ns | Power, mW |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 10.5 | 9.0, 13.0 | 184 | 141 | +15.9 | 32 | 1.10 |
| ss, 1.71 V, 125 C | 11.9 | 10.0, 14.9 | 210 | 159 | -21.1 | 36 | 1.08 |
| ff, 1.89 V, -40 C | 7.7 | 6.5, 9.3 | 134 | 104 | +21.8 | 38 | 1.10 |

The steps shrink toward the top of the range, and the ff corner sets the reach (dcc_reach_up, at least 100 ps). The power includes the comparator and the averages. The bench takes 52, 64 and 77 CPU seconds at tt, ss and ff.

The duty rows come from `signoff sim signoff/oshspur.toml duty --corner C --samples 6` (benches/duty.sp and benches/duty_post.py), six mismatch samples at each corner on the schematic, as in CI, with every device carrying mult equal to its m. Each run drives the ring (cells/vco.spice) from a 10 uA stand-in of the bias cell's ring branch through the same 2:1 PMOS mirror and 2 pF. It searches the band by bisection on measured frequencies at mid window and then vctrl between the nearest probes, first for 600 MHz and then for 800 MHz. Each probe reads two periods after 3 ns of settling and ends on the third rising edge. The trim sequence above then runs with decisions that end on a flip of dutyc that still holds 1 ns later, once the comparator is at rest, or once its first stage creeps too slowly to reach a flip in time, and never last longer than 40 ns (doc/notes/duty-decision-rest.md, doc/notes/duty-bench-cost.md). The duty of out is measured over six cycles from 1 ns after the kept code is set. out carries 50 fF of pin and 10 fF of wire. The buffer has its own supply in the deck, so its power is read apart from the ring's.

| Corner | Samples with a figure | Duty at 600 MHz, % | Duty at 800 MHz, % | Band for 600 MHz | CPU minutes a sample |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6 | 49.80 to 50.11 | 49.57 to 50.45 | 1 to 3 | 0.61 to 0.68 |
| ss, 1.71 V, 125 C | 6 | 49.72 to 50.37 | 49.76 to 50.38 | 3 to 5 | 0.68 to 0.79 |
| ff, 1.89 V, -40 C | 6 | 49.76 to 50.00 | 49.60 to 49.95 | 0 to 1 | 0.86 to 0.96 |

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| tt, 600 and 800 MHz, % | 50.11, 49.58 | 50.08, 50.45 | 49.86, 50.17 | 49.99, 49.59 | 49.84, 49.57 | 49.80, 49.64 |
| ss, 600 and 800 MHz, % | 50.24, 50.38 | 50.22, 49.76 | 50.19, 49.81 | 49.76, 50.17 | 49.72, 49.96 | 50.37, 50.12 |
| ff, 600 and 800 MHz, % | 49.84, 49.72 | 50.00, 49.91 | 49.76, 49.95 | 49.93, 49.87 | 49.96, 49.71 | 49.86, 49.60 |

The frequencies landed at 595.3 to 604.5 MHz and 794.9 to 805.5 MHz, in one to five probes. The three corners took 3.9, 4.4 and 5.4 CPU minutes, on a machine shared with fewer runs than the sign-off run of bd5db01, where they took 7.3, 6.3 and 11.1. Run side by side with the earlier deck, the present one simulates about 10 % less and takes about 10 % less CPU. A decision at the comparator's balance can go either way with the trajectory, so a sample's kept code at 800 MHz can move by one between decks or with a 0.1 ns shift of the start (doc/notes/duty-bench-cost.md). Before every device carried mult, ff sample 5 ran about a third faster than the nominal ff ring and 600 MHz was out of its reach (doc/notes/duty-ring-reach.md). The bench still fails a run whose ring cannot reach a target, with the reached frequency in its message, rather than trim at the wrong frequency.

## Notes

- The step is larger than the 6.25 ps of the plan. R times C still moves over corners, and the reach of 100 ps at ff sets the nominal step (doc/notes/outbuf-trim-reach.md).
- The logic allows ten reference cycles (200 ns) for each decision, against at most 40 ns in the bench.
- The comparator kicks back onto the averages when it flips. That only delays a decision near the threshold (doc/notes/outbuf-average-ladder.md).
