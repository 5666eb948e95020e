# vco: rusage printed no CPU time

The band map deck ended with `rusage totcputime` so that the post script could print its CPU time. In batch runs on this machine ngspice printed nothing for `rusage totcputime` or `rusage cputime`, and the post failed for want of a figure. Only `rusage all` prints a time here, and it is the elapsed time ("Total elapsed time"), because this ngspice build reports no process CPU time.

Both vco decks now end with `rusage all`, and benches/vco_post.py reads that line. On a loaded machine the figure runs above the true CPU time. On the three corners the figure read 4.94, 4.47 and 6.28 minutes, and `time` around the same `signoff sim -j 1` run read 15 min 40 s of user time against 15.7 minutes summed.

Runs: `signoff sim -j 1 signoff/oshspur.toml vco --corner tt,ss,ff`, before and after the change.
