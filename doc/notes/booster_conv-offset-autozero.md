# booster_conv: auto-zeroed comparators

The first attempt at the comparator offset (doc/notes/booster_conv-comparator-offset.md) stored it on the input capacitors during the Ch reset, the only moment at which the ramp and all three hold levels can sit at the same level without taking charge from a live hold capacitor.

Each comparator became an NMOS pair behind two 50 fF MIM capacitors, with a PMOS LVT mirror load and an inverter as second stage. The ramp side was held at a replica level vz while fire was low. During the Ch reset the hold side was closed to the first-stage output (M2 as a diode), with 120 uA of extra tail current to speed it up. A latch held the ramp side from a Ch reset that came while fire was still high until fire fell.

It did not settle. At the start of the Ch reset the first-stage output sits at a rail (at vdd after a late firing, near 0.3 V otherwise), and pulling it and the 50 fF input node to balance took longer than the window (0.28 ns at tt, 0.22 ns at ff). The boost current was lost to the tail's headroom, and the az drive had to be buffered apart from chreset, which lost another 0.1 ns. In a debug deck cut from benches/conv.sp to one run with 0.8 and 0.25 ns inputs (tt, schematic) the stored levels ended 0.1 to 0.2 V above balance and the reference trip came 1.1 to 1.6 ns after the fire rise. The widths were still 0.80 and 0.26 ns for 0.8 and 0.25 ns inputs, and the offset bench at tt read 41.0 ps nominal (`python3 benches/offset.py --corner tt`), but the late trips left no room at 800 MHz. The cell was not kept.

A working version needs a longer window at equal inputs, or a first stage whose output is held near balance before the zeroing starts.
