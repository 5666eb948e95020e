# Booster firing timing (booster_fire)

The cell fires four times per feedback cycle. Firing k rises floor(k·N/4) + 1 + selK/4 VCO periods after the ph0 edge on which the count becomes 0, plus a pipeline delay that is the same for every firing, and lasts two VCO periods. tapK = floor(k·N/4) - 1 (tap0 = N - 1) and selK = k·N mod 4 are static.

Each of the four compares checks the divider count against its tap. The literals are 4-transistor pass XNORs driven by cnt and a shared complement, with the tap bit on a gate and on the passed side, and a NOR4 of the mismatches gives the match. At most one slice matches in any VCO period, because the taps are at least three counts apart. The pipeline therefore does not need a copy per slice:

- First stage, clocked with ph0. One flop stores whether any slice matched (anyb), and a 2-bit code flop stores the sel of the slice that matched. Slice 0 has sel 0 and does not enter the code. A further flop delays the match flag by one period (anyd).
- Second stage, one flop per retiming phase. The flop for sel 0 or 1 is clocked with ph4, the one for sel 2 with ph6 and the one for sel 3 with ph0, so each has at least half a period of setup before its retiming edge. A flop sets when the code selects its phase and holds for one more period while anyd and its own retimed output are both high, which gives the two-period width.
- Retiming. Each retiming flop is clocked straight from its own phase pin (ph0, ph2, ph4, ph6), and the four outputs are merged into fire.

All flops are TSPC, rising edge, with no reset, and their first stage is the logic gate itself. Their outputs are dynamic while the clock is low and are refreshed every VCO period. After power-up the pipeline holds random states for at most three VCO periods and then follows the count.

The spacing between firings depends only on the path from each phase pin to fire, so that path is matched:

- Every phase pin drives one retiming flop and one inverter of the same size. The inverters on ph0, ph2 and ph4 make the pipeline clocks, and the one on ph6 is a dummy.
- The four retiming flops carry the same load, one input of the OR and the hold input of their own second-stage flop.
- The outputs are merged by balanced two-input gates (two NOR2 and a NAND2), in which each input drives one device in each series position (doc/notes/booster_fire-or-skew.md).

The tap and sel pins feed the passed side of the compare XNORs and must be driven by logic, never left floating or tied through a large resistance. The cell holds 296 transistors (doc/notes/booster_fire-transistor-count.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ph0, ph2, ph4, ph6 | input | quadrature VCO phases, each loading one flop clock and one inverter (NMOS 1 um, PMOS 2 um) |
| cnt0 .. cnt3 | input | divider count |
| tapK_0 .. tapK_3 | input | compare code of slice K, bit 0 first, static |
| selK_0, selK_1 | input | phase select of slice K (K = 1 to 3), static |
| fire | output | four pulses per feedback cycle, two VCO periods each |

## Results

benches/fire.sp runs fbdiv and booster_fire together from four quadrature PULSE sources (700 MHz, 50 ps edges, 200 ohm) with the n, tap and sel codes for N = 12 to 16 as DC levels through 1 kohm, fb loaded with 4 fF and fire with 8 fF. The feedback cycle measured is the one from the first fb edge to the second. The spacing error is the largest difference between consecutive rising edges of fire and N/4 VCO periods, including the step to the next cycle's first firing. The figures are from the schematic, run with tools/simrun.py (the corner's own resistor and capacitor ends).

| Corner | Firings per cycle | Spacing error, worst over N (ps) | First firing after fb, N = 12 (ns) | Fourth firing, fall to next fb, N = 12 (ns) | Rise to next fb (ns) | CPU time |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4 | 2.7 | 1.43 | 0.06 | 2.85 | 2 min 30 s |
| ss, 1.71 V, 125 C | 4 | 4.4 | 1.44 | 0.07 | 2.85 | 2 min 21 s |
| ff, 1.89 V, -40 C | 4 | 2.7 | 1.44 | 0.05 | 2.85 | 2 min 42 s |

The largest errors come at N = 13 and 15, the two ratios that use ph2 and ph6. At N = 12 and 16 every firing uses ph0 and the error is 0.1 ps or less.

The fourth firing at N = 12 rises 10 periods after the count edge and lasts two, so its falling edge lands just before the next fb edge. The requirement that it fall 1 ns before that edge cannot be met with a two-period pulse (doc/notes/booster_fire-last-firing.md).

Two settings were not run on this version. The bench uses ideal quadrature, and the ring's own phase skew (doc/vco.md) adds directly to the firing spacing. The hold term of the second-stage flops for sel 1 to 3 sees its retimed output a quarter period before the sampling edge, less one clock-to-output delay. This is ample at 700 MHz but was not checked at 1.1 GHz.
