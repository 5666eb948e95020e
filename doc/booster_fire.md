# Booster firing timing (booster_fire)

The cell fires four times per feedback cycle. Firing k rises (k·N + s)/4 + 1 VCO periods after the ph0 edge on which the count becomes 0 (the fb edge), plus a pipeline delay that is the same for every firing, and lasts two VCO periods. The offset s is a whole number of quarter periods chosen per N. Each slice gets a static compare value and phase select:

- tapK = floor((k·N + s)/4), and the compare value on the tap pins is (tapK - 1) mod N,
- selK = (k·N + s) mod 4.

oshspur/top.py holds the offsets in FIRING_OFFSETS and computes the codes in firing_codes(n). The benches and the analog top take the codes from there, and the logic carries the same table.

| N | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|
| s (quarter periods) | 3 | 4 | 4 | 5 | 5 |
| First firing after fb (VCO periods) | 1.75 | 2 | 2 | 2.25 | 2.25 |
| First firing after fb at 50·N MHz (ns) | 2.92 | 3.08 | 2.86 | 3.00 | 2.81 |

The offset places the first firing after the converters have shared a late detector pulse onto the hold capacitor, and the fourth firing's replay before the next hold reset. Both margins are measured by the transfer bench (doc/booster_conv.md). A larger s helps the first and hurts the second by the same quarter period.

Each of the four compares checks the divider count against its tap. The literals are 4-transistor pass XNORs driven by cnt and a shared complement, with the tap bit on a gate and on the passed side, and a NOR4 of the mismatches gives the match. At most one slice matches in any VCO period, because the taps are at least three counts apart. The pipeline therefore does not need a copy per slice:

- First stage, clocked with ph0. One flop stores whether any slice matched (anyb), and a 2-bit code flop stores the sel of the slice that matched, slice 0 included. A further flop delays the match flag by one period (anyd).
- Second stage, one flop per retiming phase. The flop for sel 0 or 1 is clocked with ph4, the one for sel 2 with ph6 and the one for sel 3 with ph0, so each has at least half a period of setup before its retiming edge. A flop sets when the code selects its phase and holds for one more period while anyd and its own retimed output are both high, which gives the two-period width.
- Retiming. Each retiming flop is clocked straight from its own phase pin (ph0, ph2, ph4, ph6), and the four outputs are merged into fire.

All flops are TSPC, rising edge, with no reset, and their first stage is the logic gate itself. Their outputs are dynamic while the clock is low and are refreshed every VCO period. After power-up the pipeline holds random states for at most three VCO periods and then follows the count.

The spacing between firings depends only on the path from each phase pin to fire, so that path is matched:

- Every phase pin drives one retiming flop and one inverter of the same size. The inverters on ph0, ph2 and ph4 make the pipeline clocks, and the one on ph6 is a dummy.
- The four retiming flops carry the same load, one input of the OR and the hold input of their own second-stage flop.
- The outputs are merged by balanced two-input gates (two NOR2 and a NAND2), in which each input drives one device in each series position (doc/notes/booster_fire-or-skew.md).

The tap and sel pins feed the passed side of the compare XNORs and must be driven by logic, never left floating or tied through a large resistance. The cell holds 304 transistors, 296 before slice 0 got its select (doc/notes/booster_fire-transistor-count.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ph0, ph2, ph4, ph6 | input | quadrature VCO phases, each loading one flop clock and one inverter (NMOS 1 um, PMOS 2 um) |
| cnt0 .. cnt3 | input | divider count |
| tapK_0 .. tapK_3 | input | compare code of slice K, bit 0 first, static |
| selK_0, selK_1 | input | phase select of slice K (K = 0 to 3), static |
| fire | output | four pulses per feedback cycle, two VCO periods each |

## Results

benches/fire.sp runs fbdiv and booster_fire together from four quadrature PULSE sources (700 MHz, 50 ps edges, 200 ohm) with the n, tap and sel codes for N = 12 to 16 as DC levels through 1 kohm, fb loaded with 4 fF and fire with 8 fF. The codes come from benches/firing_codes.spice, which `python3 -m oshspur.top` writes from FIRING_OFFSETS and tests/test_top.py checks against it. The feedback cycle measured is the one from the first fb edge to the second. The spacing error is the largest difference between consecutive rising edges of fire and N/4 VCO periods, including the step to the next cycle's first firing. The figures are from the schematic, run by `signoff sim signoff/oshspur.toml fire` at tt and by `make fire-corners` at ss and ff (doc/runs/fire_corners.txt).

| Corner | Firings per cycle | Spacing error, worst over N (ps) | First firing after fb, N = 12 at 700 MHz (ns) | Fourth firing's rise to the next fb, N = 12 at 700 MHz (ns) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4 | 2.7 | 2.51 | 1.78 |
| ss, 1.71 V, 125 C | 4 | 4.4 | 2.51 | 1.77 |
| ff, 1.89 V, -40 C | 4 | 2.6 | 2.51 | 1.78 |

The bench takes 2 to 3 minutes a corner. The largest errors come at N = 13 and 15, the two ratios that use ph2 and ph6. At N = 12 and 16 every firing uses the same phase and the error is 0.1 ps or less. The bench still prints last_fire_margin_ns, the fourth firing's fall against the next fb edge, which is now about -1 ns because that firing ends after the next detector pulse. The converters read the margin that matters on their own timing (doc/notes/booster_fire-last-firing.md).

Two settings were not run on this version. The bench uses ideal quadrature, and the ring's own phase skew (doc/vco.md) adds directly to the firing spacing. The hold term of the second-stage flops for sel 1 to 3 sees its retimed output a quarter period before the sampling edge, less one clock-to-output delay. This is ample at 700 MHz but was not checked at 1.1 GHz.
