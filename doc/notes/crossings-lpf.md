# crossings: filter preset stuck short of vhi at ss and -40 C

At ss, 1.71 V and -40 C with high passives, benches/preset.sp left vctrl 212 mV short of vhi after 2 us (`make crossings`, schematic). At the corners the same figure was 1.6 mV (tt), 5.7 mV (ss) and 0.2 mV (ff). The top level (vhi, about 1.33 V) is passed by the PMOS halves of the select and preset switches alone, and the kit's standard PMOS is nearly off there when it is cold and slow.

Every PMOS half of the level select and the preset switches is now an LVT device (select 4/0.35 um, preset 8/0.5 um). With its gate at the rail the off switch leaks about 24 pA at ff and 125 C, against 63 pA for the standard device, so the pump sees no new leakage. The preset error is now 0.03 mV (tt), 0.24 mV (ss), 0.002 mV (ff) and at most 8.2 mV over the crossings (slow_cold). The settling 320 ns after a step to vhi also improves (211 mV against 231 mV at tt) but remains open, as in trim-ladder-settling.md.
