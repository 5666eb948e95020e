# Loop bench: cost of the ff corner

At ff (1.89 V, -40 C) the loop bench took 43.3 CPU minutes against 19.5 at ss, with the same runs. The whole top needed 10.8 Newton iterations a time point in the timing run (30255 iterations for 2791 points) against 4.6 at tt and ss, which makes about 4.8 s of CPU a simulated nanosecond. The short runs of the ring and bias cells alone took 170 to 180 s each against about 70 s at tt, so the slow convergence is already in those two cells at -40 C.

The bench was left as it is, and the in-lock bench was not run at ff, since it would take about 45 CPU minutes. The ring and bias cells at ff need a look at their convergence (for example a node that swings far past a rail, or a high-gain loop held only by gmin) before the ff corner fits its share of 20 minutes.

Run: `python3 benches/loop.py --corner ff`, build/run/loop/ff2, `rusage all` in each log.
