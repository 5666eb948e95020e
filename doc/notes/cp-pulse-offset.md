# cp: static offset from the dummy buffer and the switches

The pulse-charge part of `benches/cp.sp` drives up and dn together for 250 ps at 50 MHz and
integrates the output current over one reference cycle. With the first cell at tt the net
charge gave -7 ps at full current and -57 ps in quarter mode, although the static currents
matched within 0.3 %. Two terms add up:

- The buffer holds the dummy node a few millivolts off vctrl, and every steering event moves
  the charge of the switch nodes (about 100 fF together) through that difference.
- The up and dn switches turn on about 20 ps apart. This term scales with the pump current,
  and the switch injection does not, so the two partly cancel in quarter mode only.

Halving the cascode widths and moving the buffer loads to L = 2 um brought quarter mode to
-40 ps at tt, but at vctrl = vdd - 0.35 V the buffer could not follow (cp-buffer-headroom.md)
and the cycle charge gave -247 ps.

With the LVT buffer the charge per firing over the current of one firing reads as below
(`python3 benches/pump.py --corner C`, figures pulse_*_ps, schematic). The switch drive skew
is not trimmed yet, and the ss bottom of the window is the largest term in quarter mode.

| Corner | full, 0.35 V | full, mid | full, vdd - 0.35 V | quarter, 0.35 V | quarter, mid | quarter, vdd - 0.35 V |
|---|---|---|---|---|---|---|
| tt | 1.3 | 8.0 | -4.3 | -37.8 | -29.6 | -47.6 |
| ss | -1.5 | 15.6 | 1.4 | -57.1 | 5.3 | 11.8 |
| ff | 7.9 | 15.3 | -0.9 | -15.7 | -6.0 | -33.5 |
