# vco: rusage printed no CPU time

The band map deck ended with `rusage totcputime` so that the post script could print its CPU time. In batch runs on this machine ngspice printed nothing for `rusage totcputime` or `rusage cputime`, and the post failed for want of a figure. Only `rusage all` prints a time here, and it is the elapsed time ("Total elapsed time"), because this ngspice build reports no process CPU time.

Both vco decks now end with `rusage all`, and benches/vco_post.py reads that line. On a loaded machine the figure runs above the true CPU time. On the three corners the figure read 4.94, 4.47 and 6.28 minutes, and `time` around the same `signoff sim -j 1` run read 15 min 40 s of user time against 15.7 minutes summed.

Runs: `signoff sim -j 1 signoff/oshspur.toml vco --corner tt,ss,ff`, before and after the change.

Later runs showed that "Total analysis time" is wall-clock as well: a transient that shared one core with a busy loop read 35.1 s of analysis time against 14.8 s of user time. The vco, drift, fire, divider, conv and outbuf decks now end with `shell python3 $ROOT/oshspur/ngspice_cpu.py`, which reads the user and system time of the ngspice process above it from /proc and prints it (`ngspice_cpu_minutes` where a post script adds its own time and prints cpu_minutes, `cpu_minutes` otherwise). tools/bench_times.py takes only a printed cpu_minutes, so a deck without that line fails the CPU table.

Run: a working deck of one transient at tt, pinned with `taskset` to one core beside a busy loop (not kept).
