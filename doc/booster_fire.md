# Booster firing timing (booster_fire)

The cell holds four identical slices, one per firing. Slice k compares the divider count with its static tap code (tapK = floor(k·N/4) - 1, and tap0 = N - 1) in a static equality decode and registers the match on ph0. The match is registered again on ph4 when selK is 0 or 1, or on the next ph0 when selK is 2 or 3, and then retimed on the quadrature phase that selK picks (0: ph0, 1: ph2, 2: ph4, 3: ph6). Every stage has at least half a VCO period. Firing k therefore rises floor(k·N/4) + 1 + selK/4 VCO periods after the ph0 edge on which the count becomes 0, plus a pipeline delay that is the same for every slice and every sel.

Each slice stretches its firing to two VCO periods by registering the retimed pulse once more on the same phase and taking the OR of the two. fire is the OR of the four slices. All flops are TSPC, rising edge, with no reset. After power-up the pipeline holds random states for at most three VCO periods and then follows the count.

The spacing between firings depends only on the path from each selected phase to fire, so that path is matched:

- Every phase pin drives two equal inverters. One copy feeds only the four transmission-gate muxes, one input per slice, so the four phases see the same load. On ph2 and ph6 the second inverter is a dummy.
- Slice 0 uses the same mux as the others, with its select tied to 0.
- The slices are merged by balanced two-input gates, in which each input drives one device in each series position (doc/notes/booster_fire-or-skew.md).

The first pipeline flop is clocked through an always-on transmission gate, so its ph0 clock arrives together with the second flop's ph0 clock when sel is 2 or 3.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ph0, ph2, ph4, ph6 | input | quadrature VCO phases, two inverters (NMOS 1 um, PMOS 2 um) on each |
| cnt0 .. cnt3 | input | divider count |
| tapK_0 .. tapK_3 | input | compare code of slice K, bit 0 first, static |
| selK_0, selK_1 | input | phase select of slice K (K = 1 to 3), static |
| fire | output | four pulses per feedback cycle, two VCO periods each |

## Results

benches/fire.sp runs fbdiv and booster_fire together from four quadrature PULSE sources (700 MHz, 50 ps edges, 200 ohm) with the n, tap and sel codes for N = 12 to 16 as DC levels through 1 kohm, fb loaded with 4 fF and fire with 8 fF. The feedback cycle measured is the one from the first fb edge to the second. The spacing error is the largest difference between consecutive rising edges of fire and N/4 VCO periods, including the step to the next cycle's first firing. The figures are from the schematic, run with tools/simrun.py (typical resistors and capacitors at every corner).

| Corner | Firings per cycle | Spacing error, worst over N (ps) | First firing after fb, N = 12 (ns) | Fourth firing, fall to next fb, N = 12 (ns) | Rise to next fb (ns) | CPU time |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4 | 2.0 | 1.76 | -0.42 | 2.53 | 6 min 54 s |
| ss, 1.71 V, 125 C | 4 | 0.80 | 1.87 | -0.57 | 2.42 | 7 min 17 s |
| ff, 1.89 V, -40 C | 4 | 4.6 | 1.69 | -0.32 | 2.60 | 9 min 12 s |

The largest errors come at N = 13 and 15, the two ratios that use ph2 and ph6 (2.0 ps at tt, 4.6 ps at ff). The same bench run at 1.1 GHz at ss (a copy with the period changed) gave four firings per cycle and 0.9 ps for every N.

The fourth firing at N = 12 is held until after the next fb edge at every corner, because it rises 10 periods after the count edge and lasts two. The requirement that it fall 1 ns before the next fb edge cannot be met with a two-period pulse (doc/notes/booster_fire-last-firing.md). Its rising edge leads the next fb edge by about 2.4 ns.

The bench uses ideal quadrature. The ring's own phases are not evenly spaced (doc/vco.md), and any such skew adds directly to the firing spacing.
