# crossings: duty trim reach of the output buffer

The output bench misses dcc_reach_up at ff, 1.71 V, 125 C with low passives (68.1 ps, and dcc_reach_down 91.3 ps) and at ss, 1.71 V, 125 C with low passives (88.1 ps), and stops working at ss, 1.71 V, -40 C with high passives (`make crossings`, schematic). At that last crossing the trimmed gate nodes do not finish their edges within half a period at code 16 (pgate falls only to 0.37 V, ngate rises only to 1.26 V), node c swings 0 to 1.06 V, the output's low level is 0.21 V, and the edge measures of the upper codes fail.

The trim step is the xhigh_po gate resistor times the MIM load. Over the crossings the resistor spans 1.32 to 2.66 kohm (a factor of 2.0) and the MIM corners add a factor of about 1.6. By a first-order RC estimate, a design that reaches 100 ps at the fast end then has a time constant of about 950 ps at code 31 at the slow end, against a half period of 625 ps at 800 MHz. The resistor type was checked as a remedy. high_po of the same value spans 1.78 to 2.52 kohm, but it rises when hot, as the transistors slow, so keeping 100 ps at the ff corner would give the ss corner a larger R than the one that failed here. No size of the present topology closes both ends, so the row stays open. A trim whose step does not follow a single resistor's corner, or a reach in code steps tracked against the period, is needed.
