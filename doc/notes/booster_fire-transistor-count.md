# Transistor count of booster_fire and fbdiv

The whole-loop transistor run spent about 55 ms on every time point, almost all of it in device evaluation, and needs about 80,000 points. booster_fire (628 transistors) and fbdiv (206) were the two largest cells. The first cut of booster_fire had a complete pipeline in each of its four slices: XNOR compare from AOI22 gates, four TSPC flops with output inverters, a selected-phase mux with its own decode and two clock muxes.

We rebuilt both cells around the fact that the tap and sel codes are static and that at most one slice matches in any VCO period.

- The compare literals are 4-transistor pass XNORs fed by the shared count and its complement, with the tap bit as a gate and as the passed level, so no tap complement is needed.
- The matches are merged into one "any match" flop and a 2-bit code flop that stores the sel of the slice that matched. A second stage has one flop per retiming phase, so every retiming flop is clocked straight from its own phase pin and no clock is ever muxed.
- The two-period firing comes from a hold term in the second-stage flop (anyd and its own retimed output) in place of a stretch flop.
- Every flop is a bare TSPC flop whose first stage is the logic gate itself.
- In fbdiv the next-count logic is folded into the first stage of each counter flop, the terminal-count literals are transmission-gate XNORs with the count on the gates only, and the count logic reads the cnt output drivers instead of separate flop inverters.

| Cell | Transistors before | Transistors after | Bench CPU time at tt before | after |
|---|---|---|---|---|
| booster_fire | 628 | 296 | 6 min 54 s (fire.sp) | 2 min 30 s |
| fbdiv | 206 | 140 | 80 s (divider.sp) | 35 s |

The fire bench CPU time covers both cells, since it runs fbdiv as well. The counts multiply every subcircuit out and count each kit FET instance once.

One hazard shaped the fbdiv decode. The counter flop outputs are dynamic while the clock is low, so they drive only gates and never the passed side of a pass gate, where charge sharing would upset them. For the same reason the pass XNORs in booster_fire take their count levels from static inverters. This was designed in and not seen in a run.

The runs that showed the result were benches/fire.sp and benches/divider.sp at tt, ss and ff, run with tools/simrun.py. Their figures are in doc/booster_fire.md and doc/fbdiv.md.
