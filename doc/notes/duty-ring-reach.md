# duty: 600 MHz out of the ring's reach in ff sample 5

In mismatch sample 5 at ff the ring runs about a third faster than the nominal ff ring. Band 0 gave 806 MHz at mid window, 709 MHz at vctrl 0.35 V and 659 MHz at 0 V, where the nominal ff ring gives 602 MHz at mid window and 504 MHz at 0.35 V (ring and band current of benches/duty.sp, vctrl stepped by hand, schematic). In the other samples the band chosen for 600 MHz spreads from 0 to 5 at tt, 1 to 8 at ss and 0 to 3 at ff (all 18 samples run with `signoff sim -j 2 signoff/oshspur.toml duty`). We have not traced which devices cause the spread.

The duty bench cannot trim a clock that the ring cannot make, so it leaves the 600 MHz trim out of that sample, prints the 800 MHz figures for the record and fails the run with the reached frequency in the message. The vco bench's range rows are run on the nominal ring only, and none of them sees this.

## Resolved by mult

The spread came mostly from devices with m > 1 that carried the mismatch of one finger (doc/notes/cells-mismatch-mult.md). With mult equal to m on every device, the duty bench was run again with six samples at each corner (`signoff sim signoff/oshspur.toml duty --corner C --samples 6`, schematic). Every one of the 18 samples reached both targets. The band chosen for 600 MHz spreads over bands 1 to 3 at tt, 3 to 5 at ss and 0 to 1 at ff, and ff sample 5 now reaches 600 MHz on band 0 at vctrl 0.561 V. The devices behind the remaining spread are traced in doc/notes/vco-rail-current-mismatch.md.
