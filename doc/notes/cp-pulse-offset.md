# cp: static offset from the dummy buffer

The pulse-charge part of `benches/cp.sp` drives up and dn together for 250 ps at 50 MHz and
integrates the output current over one reference cycle. At tt the net charge gave -7 ps at
full current and -57 ps in quarter mode, although the static currents matched within 0.3 %.

Two terms add up. The buffer holds the dummy node a few millivolts below vctrl (-3.8 mV at
rest), and every steering event moves the charge of the switch nodes (about 100 fF together)
through that difference. The up and dn switches also turn on about 20 ps apart. Only the
second term scales with the pump current, so quarter mode suffers most.

We halved the cascode widths to shrink the switch nodes and moved the buffer loads to L = 2 um.
That brought the rest offset to -2.5 mV and the quarter-mode figure to -40 ps at tt. At
vctrl = vdd - 0.35 V the buffer still cannot follow, and the cycle charge gives -247 ps. The
buffer needs more output swing near the rails and the switch drive needs its skew trimmed.
These are not done yet.
