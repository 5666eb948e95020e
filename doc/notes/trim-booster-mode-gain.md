# trim: booster-mode pump gain and the fit's bias loads

We set out to centre the trim on the charge that the pump delivers in booster mode, either by a gain table of booster-mode ratios or by a larger nominal pump current. Before changing either, we looked for the cause of the 20 uA at code 4 and of the compressed code ratios (0.854 and 1.146 at codes 0 and 7).

- Both came from the model fit, not from the pump. The fit's pump deck loaded ibn0 with the stand-in diode (w=2 l=1) beside the pump's own input leg, so the diode took about 14% of the bias current. The diode's share changes as the gain code switches input units, which compresses the ratios.
- With ibn0 feeding the pump alone, as in cells/pll.spice, the fit's deck reads 23.40 uA at code 4 (tt) and ratios of 0.834 to 1.176, equal to 20/(24 - code). The converter deck had the same fault on ibn1 and ibp0, and reads converter gains of 0.988 and 1.036 (up, dn) without it, against 0.966 and 0.981.
- The booster-mode ratios therefore equal the pump's DC table, so the table in the logic, the testbench and the model stays as it is, and so does the pump's nominal current. model/fit.py now leaves out the stand-in for every bias output that feeds the block under test.

Figures with the corrected fit (schematic, trim windows still 128 cycles):

| Corner | bw_low_mhz | bw_high_mhz | pm_deg | trim_residue_pct | lock_us |
|---|---|---|---|---|---|
| tt | 1.685 | 2.292 | 60.8 | 3.27 | 21.60 |
| ss | 1.741 | 2.238 | 60.8 | 4.35 | |
| ff | 1.764 | 2.452 | 60.8 | 3.04 | |

The tt row is the model bench on the committed tree with the stand-ins removed (`python3 benches/model.py --corner tt --skip-noise`). The ss and ff rows are the linear loop of model/linear.py on the fits of the sign-off run, with the pump and converter decks rerun without the stand-ins. The bandwidth is now met at every corner. The residue is still missed at ss, where N = 16 takes code 7 (+4.35%) because its count difference falls one count under the boundary to code 6. doc/notes/trim-count-windows.md takes that up.
