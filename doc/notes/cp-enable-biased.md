# cp: the pump took 150 to 300 ns to start after pump_en

While pump_en was low the pump pulled its NMOS mirror gate ibn and cascode gate vcn to vss and its PMOS mirror, cascode and bias gates (vbp, vcp, vbq) to vdd. On enable the bias cell's 10 uA had to charge the mirror gates of some 150 units again: the dn side conducted first, the up side about 140 ns later, and up to 2.7 uA flowed between pulses meanwhile (model fit at tt, doc/model.md before this change). The in-lock runs, which enable the pump 17 ns before the reference, drifted to 200 to 335 ps of phase error over their window (sign-off run of 12c2414), so their spur figures were taken while the loop was still recovering, and the loop bench's tt run dipped to -500 ps for three cycles.

Fix: pump_en no longer touches the bias. The first inverter of each switch drive (cp_drive) is now a two-input NAND of up or dn with en, its series NMOS twice the inverter's width so that it drives alike, and the five pull switches on ibn, vcn, vcp, vbq and vbp are gone. The quarter select no longer takes en either. With en low both drives read their input low, so the up switch and the dn switch are off and both legs run into the dummy, which the dummy buffer holds at vctrl. The pump then works from its first pulse after en rises. While pump_en is low the pump draws its in-lock bias current (about 130 uA); the bias cell's own enable still powers it down.

Pump bench (`signoff sim signoff/oshspur.toml pump`, all corners) after the change: the currents and gain steps read as before (iup 24.046 uA at tt), and window and mismatch moved by at most 0.023 points (mismatch at ss 0.529 to 0.506 %). disabled_na, the output current with en low and up held high, fell from 0.016 to 0.001 nA at tt and from 0.65 to 0.009 nA at ss. The single-pulse charge offsets moved by up to 19 ps in full mode and 58 ps in quarter mode (pulse_quarter_high_ps at tt from -52.5 to 5.1 ps), which the offset bench below judges.

Offset bench (`signoff sim signoff/oshspur.toml offset --corner tt,ff`, and `python3 benches/offset.py --corner tt` for the nominal die): the nominal static phase at tt reads 35.7 ps against 29.2 ps before, the NAND's share. Under mismatch the added and removed devices move the order in which the mismatch draws fall, so each sample holds a different draw of the pumps. In sample 2 the high-level pump's dummy buffer offset moved from -4.4 to -9.2 mV (operating point of that sample's deck) and its static phase from 89.8 to 216.5 ps at tt (103.4 to 224.7 ps at ff), while samples 3, 4 and 6 moved by under 1.2 ps at tt. That is about 26 ps of static phase a mV of dummy offset in that draw; the path by which the offset reaches the charge is not traced.

In-lock bench, hand run at tt (`python3 benches/inlock.py --corner tt`): over the 16 measured cycles the phase error stayed within 26.0 ps (mean -8.6 ps) against 382 ps (mean 173 ps) before the change on the same tree, spur50_dbc read -78.7 and spur200_dbc -73.7 dBc, and the fit without the wander terms read -70.1 and -76.5 dBc against -40.1 and -51.0.
