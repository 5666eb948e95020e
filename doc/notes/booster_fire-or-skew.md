# Firing spacing set by the OR stack

The first cut merged the four slices into fire with one NAND4 (NMOS 2 um, PMOS 1.5 um). The fire bench at tt, N = 12, gave firing spacings of 4.301, 4.231, 4.307 and 4.304 ns against 4.286 ns, a worst error of 55 ps. At N = 12 every slice retimes on ph0 through an identical mux, so the only difference between slices was their input position in the NAND4 stack. An input low in the stack has to charge the stack's internal nodes as well as the output when it lets fire rise.

We replaced the NAND4 with a tree of balanced two-input gates (two NAND2 and one NOR2), in which every input drives one device in each series position. The same bench at tt then gave 0.02 ps at N = 12. The final bench (a 28 ps step in place of 20 ps) gives 2.0 ps worst over N = 12 to 16 at tt.
