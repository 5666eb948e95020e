# outbuf: CPU time of the duty bench

The first full duty deck, with 30 ns decisions, 25 ps steps and a vctrl search to 0.3 %, took 122 CPU seconds at tt. We cut the decisions to 20 ns and the frequency tolerance to 0.8 %, and with the longer windows of doc/notes/outbuf-duty-bench-window.md a sample took 2 to 4.5 CPU minutes in the sign-off run, about 51 minutes for the 18 samples.

The deck now simulates about half as long. The frequency search measures two periods per probe after 3 ns of settling and drives vctrl through 200 ohm, and a trim decision ends on a flip of dutyc or once the comparator is at rest (doc/notes/duty-decision-rest.md). Steps stay at 25 ps (doc/notes/duty-time-step.md). Run by hand one after the other (build/run/duty/runone.py, the header signoff writes, schematic), tt sample 1 went from 801 to 490 ns simulated and from 125 to 82 CPU seconds, with the same codes (19 and 22 at 600 MHz, 17 and 19 at 800 MHz) and duty figures within 0.06 %. ff sample 5 went from 932 ns and 246 s to 222 ns and 85 s, most of it because the 600 MHz trim is left out there. Its 800 MHz code moved from 16 (50.19 %) to 15 (49.53 %). The deck keeps 15 with every decision held for 40 ns and with the search tightened to 800.2 MHz, so the change comes from the history before that trim (the old deck first trimmed at 706.9 MHz), not from the shorter decisions.

All 18 samples (`signoff sim -j 2 signoff/oshspur.toml duty`, load average 13 on 8 cores) took 30.5 CPU minutes: 1.62 to 1.93 a sample at tt, 1.46 to 1.67 at ss and 1.73 to 1.94 at ff. That is above the 1.2 minutes a sample we aimed at. The twenty decisions of a sample average 16 to 23 ns each and take about 380 of its 440 to 540 ns, and they cannot be much shorter: the comparator's averages settle with a time constant of about 7 ns, so a step of one to eight trim codes needs 10 to 25 ns to come within an eighth of a step.
