# booster_conv: spurious output pulse when fire falls

Every falling edge of fire gave a 70 ps pulse on up4. When the ramp is pulled back to 0 V it falls through the up hold level before the reference level, so the up comparator releases first and the width logic briefly sees "reference tripped, up not tripped". The debug run at tt with up at 0.8 ns showed a pulse at each fire fall.

The width gates now take the inverted fire as a third input, one inverter after the pin, and the ramp reset is driven from the same node. The outputs are forced low before the comparators can release. The glitch was gone in the next run.
