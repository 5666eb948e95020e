# lpf: preset too slow near mid supply

benches/preset.sp holds the filter for 2 us at each level in turn (mid, bottom, top, mid) from the bias cell's ladder through the new level select. With the 1 um NMOS and 2 um PMOS preset switches (L = 0.5 um), vctrl ended 11 mV short of vhi and 126 mV short of vpre on the way back down at tt (`python3 tools/simrun.py benches/preset.sp --corner tt`, schematic). Near mid supply the NMOS has little overdrive once body effect is counted, and the kit's PMOS, with a threshold near 1 V, barely conducts, so C1 (30 pF) sees tens of kohm.

The four preset switches are now 4 um NMOS and 8 um PMOS, and the select switches 2 um and 4 um. Their leakage into vctrl stays far below what the pump corrects in one cycle. The bottom and top levels now settle within 0.4 mV in 2 us at every corner. The return from the top to mid still ends 12.5 mV (tt), 16.0 mV (ss) and 1.4 mV (ff) short after 2 us. The sequence never steps from the top level back to mid, so this is left as it is.
