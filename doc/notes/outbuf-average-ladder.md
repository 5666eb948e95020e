# outbuf: slow averages from a loaded RC ladder

The first faster detector used two equal sections of 50 kohm and 100 fF, meant as two poles of 5 ns. Equal sections load each other, so the slow pole sat at 2.6 times that (13 ns), and a code step of eight units was still settling after 40 ns. The duty bench would have needed about 100 ns a decision.

The second section now has a quarter of the first's capacitance and four times its resistance (50 kohm with 50 fF, then 200 kohm with 12.5 fF), which puts the poles at about 4 ns and 1.5 ns. A hand deck with ideal 800 MHz inputs and the trim code stepped by up to 16 codes shows the difference settled within a few mV after 20 ns (schematic, tt).

The comparator kicks about 10 mV back onto the high-impedance second node when it flips, and that decays over 10 to 15 ns. It delays a decision near the threshold but does not change its sign once the input has settled.
