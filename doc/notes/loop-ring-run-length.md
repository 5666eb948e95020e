# loop: shorter ring-only preset runs cost a run at ff

To cut the CPU of the `loop` and `inlock` benches, the ring-only preset runs were shortened from 75 to 60 ns (20 ns of settled ring instead of 35). Over the sign-off presets the shorter window read within 3.1e-4 of the longer one, but the ff ring wanders by up to 5e-4 between windows. At ff the first check then read 650.749 MHz against 650 MHz, outside the 1e-3 tolerance, and the preset took a second check run (about 3 CPU minutes at ff), more than the shorter runs saved.

Fix: RING_RUN is back at 75 ns. The ff runs of 20:00 UTC used the 60 ns runs, and their preset still ended within tolerance (649.408 MHz).
