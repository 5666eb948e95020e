# flow: booster mode pins late at the slow corner

The first run of the stock flow on pll_ctrl (working tree over commit 956c992) routed clean but missed setup at the slow corner by 1.49 ns. The SDC then held bypass and quarter within 1.4 ns of the ref_clk pin, the bound that doc/logic.md gave in its section on lock. bypass arrived at 2.79 ns: 1.44 ns of clock tree (the port and three levels of clkbuf_16 for 335 sinks), 1.12 ns from the clock to the output of its flop with a set (dfstp_1) and 0.22 ns through the port buffer. At ss, 100 C and 1.60 V no flop behind a clock tree gets under 1.4 ns.

The bound of 1.4 ns was not the booster's own. The mode must settle after the detector pulse and before the first firing, and booster_fire fires first (s/4 + 1) VCO periods after the fb edge (doc/booster_fire.md). That is 2.81 ns at N = 16 and more at every other N. The SDC now keeps 0.3 ns of it for the booster's output mux and the pump's mode switch, which have not been simulated against this timing, and holds the pins between 0.2 and 2.5 ns. With the detector's held-back reset (255 to 441 ps, doc/notes/pfd-reset-delay.md) the lower bound is 0.5 ns; the earliest change, 0.68 ns at the fast corner in the run above, clears it.

With 2.5 ns the flow still missed by 0.35 ns (and 0.39 ns with a placement density of 0.40). We made three changes:

- One flop with a reset to 0 drives quarter, and bypass through an inverter. The set flop (dfstp_1) took 1.12 ns from its clock to its output at the slow corner, where the reset flop (dfrtp_1) takes 0.82 ns. Slack -0.19 ns, in a run that also tried larger clock-tree clusters, which kept three buffer levels and were dropped.
- The ports are not buffered (DONT_BUFFER_PORTS), since every output drives one gate over a short wire. Slack -0.13 ns.
- The SDC drives the three clock ports from a clkbuf_8 in place of a buf_2, which moves the tree's root 0.27 ns earlier. Slack +0.14 ns.

These runs timed the slow corner with the library at 100 C and 1.60 V. At 1.60 V the library at -40 C is the slower one (temperature inversion), and the same layout read bypass 0.24 ns later there, 0.10 ns past its bound. The slow corner now uses the -40 C library. The window is measured from the same reference edge that launches the change, so the SDC now gives it as path delays from ref_clk (set_max_delay 2.5 and set_min_delay 0.2), which carry no clock uncertainty, in place of output delays that took 0.1 ns of uncertainty against the next edge. With both, the flow meets the window by 0.014 ns at the slow corner. A clock tree of clkbuf_8 in place of clkbuf_16 (CTS_BUF_LIST) gave -0.19 ns and was dropped.

The clock drive is a requirement on the analog top: ref_clk must come from a clock buffer of clkbuf_8 strength or more. The logic bench (45 cases, no failure) and the Icarus reset test pass on the changed RTL, and the model's Verilator library builds from it. The model bench has not been rerun, since bypass is the inverse of quarter in both versions. The margin of 0.3 ns for the mux and the pump's switch should be checked on the transistors, since the flow leaves only 14 ps beyond it.
