# Feedback divider (fbdiv)

The divider is a synchronous 4-bit counter of TSPC flip-flops clocked on the rising edge of ph0. It counts 0 to N - 1 for N = 12 to 16. The terminal count (cnt = N - 2) is decoded from the count and a static code of n and registered, so on the next edge the incrementer outputs are forced to 0 and the count wraps with no decode in the path. The fb flop samples the same registered terminal count, so fb rises on the edge on which cnt becomes 0 and stays high for exactly one VCO period.

The next-count logic is two to three gates deep. The carries are formed from both flop outputs in parallel (NOR of the complements, NAND of the true outputs), an AOI22 forms the sum bit as an XNOR, and a NOR2 with the terminal count gives the flop input. Only N = 12 to 16 is decoded. N - 2 then always has its MSB set, and n2 and n3 are not used.

Each flop has a static clear. While en is low a PMOS holds the dynamic output node high and a series NMOS opens its pull-down, so the count reads 0 and fb is low from the operating point onward, whether or not ph0 is running. When en rises the first edge loads 1 or, if en rises too close to the edge, 0. Both are valid counts.

ph0 sees one small inverter (NMOS 0.65 um, PMOS 1.3 um). The cnt and fb outputs are static inverters (NMOS 1 um, PMOS 2 um) driven from the flop output nodes.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ph0 | input | VCO phase, about 2.5 fF |
| n0 .. n4 | input | divide ratio, n0 the LSB, static |
| en | input | 1 counts, 0 holds the count at 0 and fb low |
| fb | output | high for the VCO period in which cnt = 0 |
| cnt0 .. cnt3 | output | count, static CMOS levels |

## Results

benches/divider.sp drives ph0 at 1.1 GHz with 50 ps edges through 200 ohm, loads each cnt bit with 10 fF (booster_fire's compare) and fb with 4 fF (the detector), and checks every fb period from the second edge on (four periods) and the width of one fb pulse. The figures below are from the schematic, run with tools/simrun.py, which loads typical resistors and capacitors at every corner.

| Corner | div_ok, N = 12 and 16 | fb_period_err (periods) |
|---|---|---|
| tt, 1.8 V, 27 C | 1 | 0 |
| ss, 1.71 V, 125 C | 1 | 0 |
| ff, 1.89 V, -40 C | 1 | 0 |
| ss, 1.71 V, -40 C | 1 | 0 |
| ff, 1.71 V, 125 C | 1 | 0 |

The tt run took 80 s of CPU time. At ss the same bench also counts correctly at 1.25 GHz and fails at 1.4 GHz, so the count logic has about 14 % of margin over the 1.1 GHz requirement.
