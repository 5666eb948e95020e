# outbuf: duty not centred at code 16

With 16 fixed units on ngate and a 3 um pull-down on pgate, the first cut gave 43.7 %, 52.7 % and 59.7 % at codes 0, 16 and 31 at tt and 700 MHz. The ngate path was faster than the trimmed pgate path by about 39 ps at code 16. A 3.5 um pull-down and 18 fixed units then gave 49.8 % at code 16.

After the change to resistor-driven gate edges (doc/notes/outbuf-trim-reach.md) the fixed load was set again. With 20 units of the new size, code 16 at 800 MHz with 50 % in sits at +16 ps at tt, -21 ps at ss and +22 ps at ff. The pgate path trips on a PMOS threshold and the ngate path on an NMOS one, and those move apart at ss and 125 C. The trim takes up the difference.
