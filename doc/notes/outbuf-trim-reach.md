# outbuf: trim reach and step over corners

In the first cut the trimmed edge of pgate was pulled down by a bare 3.5 um NMOS into 9 fF MIM units. At 700 MHz (the first `benches/outbuf.sp`, schematic) it reached -105 and +87 ps from code 16 at tt, -159 and +96 ps at ss and only -69 and +60 ps at ff, with mean steps of 6.2, 8.2 and 4.2 ps. The delay followed the NMOS drive, which doubles from ss to ff.

Each slow gate edge now runs through an xhigh_po resistor (about 1.8 kohm) in series with a wide switch, so the step is set by R times C. The units are 1.5 um MIM squares (5.5 fF), which also cut the power of the trim nodes by about 40 %. The MIM corner ends still move a unit by +25 % and -21 %, and xhigh_po at ss falls with temperature, so R times C is only partly held. At 800 MHz the reach is now 104 to 159 ps up and 134 to 210 ps down over the three corners, with mean steps of 7.7 ps (ff) to 11.9 ps (ss). The step is larger than the 6.25 ps of the plan, because the reach of 100 ps at ff sets it.
