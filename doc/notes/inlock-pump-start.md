# In-lock bench: vctrl disturbance after the pump is enabled

Started in lock at tt (fb 10 ps ahead of ref at the first edge, vctrl at the target), the whole top held its phase for two reference cycles and then vctrl fell by 18 mV between about 45 and 75 ns after pump_en rose. The voltage on C1 moved by under 1 mV over the same time, so a current of about 0.7 uA left vctrl through R1 rather than through pump pulses. The up4 and dn4 firings stayed at 142 and 117 ps throughout. The loop answered with a phase excursion to +295 ps that had not died out by the end of the 16 measured cycles.

The disturbance is a start-up transient of the blocks behind pump_en, not a steady spur source, but it falls inside the bench's 100 ns of settling. We take it out of the spur figures by fitting a polynomial phase wander beside the tones (doc/inlock.md), and the bench prints `lock_error_ps` over the measured cycles so that the state of the loop is visible. The cause in the pump or converter cells is still open.

Runs: `python3 benches/inlock.py --corner tt` (cells of 14:20 UTC) and a copy of its deck saving up, dn, up4, dn4 and the C1 node, build/run/loop/inlock_tt2/diag.sp.
