# Feedback divider (fbdiv)

The divider is a synchronous 4-bit counter of TSPC flip-flops clocked on the rising edge of ph0. It counts 0 to N - 1 for N = 12 to 16. The terminal count (cnt = N - 2) is decoded from the count and a static code of n and registered, so on the next edge every count bit is forced to 0 and the count wraps with no decode in the path. The fb flop samples the same registered terminal count, so fb rises on the edge on which cnt becomes 0 and stays high for exactly one VCO period.

Each counter flop stores the complement of its bit, and its first stage is the next-state gate. The incremented bit is formed as an XOR of the bit with the carry from both polarities of the lower bits, and tcb low forces it to 0. Bit 3 uses an OR in place of the XOR. c3 and a carry out of the lower bits meet only at count 15, which is the last count (N = 16) and is forced to 0 anyway. The logic reads the true count from the cnt output drivers.

Only N = 12 to 16 is decoded. N - 2 then always has its MSB set, and n2 and n3 are not used. The three lower literals are transmission-gate XNORs in which the count drives only gates. The flop outputs are dynamic, so they must not feed the passed side of a pass gate.

Each flop has a static clear. While en is low a PMOS holds the flop output high and a series NMOS opens its pull-down, so the count reads 0 and fb is low from the operating point onward, whether or not ph0 is running. When en rises the first edge loads 1 or, if en rises too close to the edge, 0. Both are valid counts. en drives the clear devices of six flops directly (about 15 fF).

ph0 sees one small inverter (NMOS 0.65 um, PMOS 1.3 um). The cnt and fb outputs are static inverters (NMOS 1 um, PMOS 2 um). The cell holds 140 transistors (doc/notes/booster_fire-transistor-count.md).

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

benches/divider.sp drives ph0 at 1.1 GHz with 50 ps edges through 200 ohm, loads each cnt bit with 10 fF (booster_fire's compare) and fb with 4 fF (the detector), and checks every fb period from the second edge on (four periods) and the width of one fb pulse. The figures below are from the schematic, run with tools/simrun.py (the corner's own resistor and capacitor ends).

| Corner | div_ok, N = 12 and 16 | fb_period_err (periods) | CPU time |
|---|---|---|---|
| tt, 1.8 V, 27 C | 1 | 0 | 35 s |
| ss, 1.71 V, 125 C | 1 | 0 | 34 s |
| ff, 1.89 V, -40 C | 1 | 0 | 40 s |

The mixed corners (ss at -40 C, ff at 125 C) and the speed margin above 1.1 GHz were not run on this version.
