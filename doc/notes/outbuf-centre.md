# outbuf: duty not centred at code 16

With 16 fixed units on ngate and a 3 um pull-down on pgate, the outbuf bench at tt gave 43.7 %, 52.7 % and 59.7 % at codes 0, 16 and 31 (7.3 ps a step, 700 MHz). The ngate path was faster than the trimmed pgate path by about 39 ps at code 16.

The pgate pull-down is now 3.5 um, which brings the step to 6.2 ps, and the fixed ngate load is 18 units. The same bench gives 42.5 %, 49.8 % and 55.9 %.
