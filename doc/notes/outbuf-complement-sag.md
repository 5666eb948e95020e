# outbuf: detector offset from the complement inverter

With 25 kohm averages, a hand deck at 800 MHz and tt (ideal 50 % inputs, the trim code stepped) showed the comparator balancing when out had a duty of 49.1 %. The complement inverter (0.5 and 1 um) had to source and sink about 36 uA into its resistor, which lowered its high level by more than it raised its low level. That shifted the average of outb against the average of out by about 20 mV.

The inverter is now 2 um and 5 um, for equal on-resistance in both states, and the first resistor is 50 kohm. In the same hand deck with 50 % in, the difference of the averages now reads -27, +7 and +35 mV at codes 14, 15 and 16, which matches the duty of out (about 29 mV a code) within 2 mV.
