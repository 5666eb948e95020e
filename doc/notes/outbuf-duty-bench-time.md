# outbuf: CPU time of the duty bench

The first full duty deck, with 30 ns decisions, 25 ps steps and a vctrl search to 0.3 %, took 122 CPU seconds at tt. The vctrl search alone took seven probes, because the ring's frequency right after a step of vctrl read about 1 % off its settled value and the secant slope moved with it.

We cut the decisions to 20 ns (five slow poles of the averages) and the frequency tolerance to 0.8 %, which moves the duty at 600 or 800 MHz by a negligible amount. That gave 1.1 to 1.6 CPU minutes a sample at tt and 1.8 to 2.3 at ff, where each time point needs more iterations. A 30 ps maximum step was slower (103 s against 96 s at tt) because of rejected steps, and 20 ps was slower again, so the deck keeps 25 ps.

The longer windows of doc/notes/outbuf-duty-bench-window.md add about 0.5 CPU minutes a sample. The final runs took 2.4 to 3.1 CPU minutes a sample at tt, 2.2 to 3.0 at ss and 4.5 to 5.1 at ff, measured while the machine ran a load of 7 to 8 on its 8 cores, which inflates CPU time against a quiet machine (the deck with 20 ns windows took 1.4 minutes at tt, nominal, on a quieter machine). The bench is over the plan's 1.5 minutes, most of all at ff.
