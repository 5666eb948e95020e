# In-lock bench: loop wander read as a 50 MHz spur

The first spur fit took only the grid (period and one offset per edge kind) and the four tones. In the tt run the loop was still moving by about 300 ps over the 320 ns window after the start-up disturbance (doc/notes/inlock-pump-start.md). That slow wander is not orthogonal to the tones over a window of 16 reference cycles, and it read as -41.8 dBc at 50 MHz and -52.4 dBc at 200 MHz on clk_out.

The fit now carries powers of time up to the fourth beside the tones. On the same waveforms the spurs read -64.7 dBc at 50 MHz and -73.6 dBc at 200 MHz, with the floor run at -75.1 and -73.9 dBc. A test puts 300 ps of 1.5 MHz wander on 1 ps at 50 MHz and 2 ps at 200 MHz and recovers both within 0.5 dB. A square term alone did not help, because the wander over the window was close to odd. The bench still prints the plain fit as `spur50_plain_dbc` and `spur200_plain_dbc`.

Run: `python3 benches/inlock.py --corner tt`, figures recomputed from build/run/loop/inlock_tt2.
