# cp: charge error of short equal pulses in quarter mode

In lock the booster replays pulses of about 120 to 180 ps at 50 %, and at ss they are
triangular runts that peak near 1.5 V. In the offset bench the three held pumps then
disagreed by up to 54 ps of static phase in one ss mismatch sample (19, 62 and 73 ps at
0.35 V, mid window and vdd - 0.35 V), although their DC currents match within 0.5 %.

A deck of the pump alone with equal up and dn pulses (60 ps flat, 80 ps edges, through
200 ohm and 16 fF, four firings in quarter mode) gives the net charge per firing over 6 uA,
in ps (`python3 tools/simrun.py benches/cp_short.sp --corner C`, figures eq_LEVEL, schematic):

| Cell | tt, 0.35 V / mid / top | ss | ff |
|---|---|---|---|
| Present cell | -76 / 6 / 56 | -10 / 7 / 33 | -49 / -7 / 18 |
| Half-size charge-cancelling devices on vctrl | -81 / 4 / 37 | -7 / 7 / 17 | -44 / 3 / 9 |
| Each switch a transmission gate | -127 / -10 / -116 | 1 / 1 / -13 | -79 / -27 / -96 |
| Final drive inverters 2 / 4 um | pulses lost | pulses lost | -138 / -13 / 48 |
| Final drive inverters 1 / 2 um | -80 / 72 / 52 | 0 / 0 / 0 (lost) | -83 / -3 / -18 |

The sign follows the weak switch. At the bottom of the window the PMOS switch source sits
near its threshold above the gate's low level, so it conducts only at the end of its gate
edge. At the top the NMOS switch is in the same state. None of the attempts removed the
term, and the larger drivers filtered out the shortest pulses, so the cell keeps its
present switches and drive. What is left to try is a pulse-width floor that keeps every
firing above about 300 ps with the difference replayed on top, which is a booster change,
or an equal edge rate on both switch gates from a drive that is sized for 150 ps pulses.
