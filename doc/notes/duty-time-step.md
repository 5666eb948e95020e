# duty: time step of the duty bench

We tried to cut the duty bench's CPU time with fewer time points. An 80 ns run of the ring and buffer at band 2 and mid window (tt, nominal, schematic, decks under build/run/duty/exp run with tools/simrun.py) took 3304 points at a 25 ps maximum step, 41 a ns, so the truncation-error control already holds the step near 25 ps. A 50 ps or 100 ps maximum step kept 3283 and 3285 points but moved the output duty from 49.725 % (5 ps steps) to 49.49 and 49.50 %, against 49.658 % at 25 ps and 49.715 % at 10 ps. trtol = 20 with 100 ps steps took 821 points and read 47.70 %, 2 % off.

Looser abstol, vntol, reltol, rshunt or device bypass changed the Newton iterations by under 4 % (about 4.3 a point at tt, 6.1 at ff). The deck therefore keeps 25 ps, whose error of 0.07 % of duty is well inside the 0.1 % that the figure is read to, and its CPU time can only come down with the simulated time.
