# Loop bench: ring preset tolerance at ff

The first preset search stopped when the ring alone was within 0.02 % of the target, and took its Kvco from runs 10 mV either side. At ff the check runs did not converge. Three rings at 0.8524, 0.8624 and 0.8724 V read 647.68, 648.51 and 650.95 MHz, steps of 0.83 and 2.44 MHz for the same 10 mV, and the Newton steps from those slopes overshot. Each short run measures 35 ns (about 22 cycles) after 40 ns of start-up, and at that length the frequency is uncertain by about 0.08 % at ff.

The search now stops at 0.1 % and takes Kvco from 30 mV either side. A 0.1 % error is 20 ps of phase a reference cycle, which the timing run of the whole top shows (`top_preset_error_pct`) and the loop takes out within its first cycles.

Run: `python3 benches/loop.py --corner ff`, build/run/loop/ff1.
