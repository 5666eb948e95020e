# Loop model: pump charge of short pulses and the converter load

After the start-up replay the model's phase error still decayed too slowly near lock (+74 ps at 0.34 us at tt, where a settling run of the same transistor blocks with the fitted ring read +4 ps). Two causes were found in the fits, both at the short pulses of lock.

- The pump does not deliver charge in proportion to width. Driven through 200 ohm like the converter outputs, a 0.1 ns pulse carries almost nothing, a 0.15 ns pulse carries 95 to 100 ps worth of its DC current and a 0.3 ns pulse 257 to 269 ps, so near lock the increment is 1.1 to 1.3 times the width's. The model now carries each firing's charge through a table of the pump's charge against width (pump_width_deck in model/fit.py, 0.1 to 1 ns), per side.
- The converter fit loaded up4 and dn4 with 20 fF instead of the pump, and read the replays of 0.18 ns pulses as 120 to 123 ps where the settling run showed 134 to 146 ps. The fit deck now drives the pump itself with the top's 10 fF of wire.

model_agreement then read 15.8 % at tt, 7.3 % at ss and 9.2 % at ff against the same stored transistor runs, by `python3 benches/loop.py --corner C --compare RUN --band B` (schematic cells of each run). The largest difference left at tt is the whole loop's dip to -35 ps between 0.36 and 0.44 us, 72 ps from the model (doc/notes/loop-model-start-level.md).
