# Loop bench: model against transistors on the 0.5 ns step

The step comparison misses the 20 % row at every corner (47.6 % at tt, 36.4 % at ss, 49.9 % at ff). At tt the whole transistor loop stays near -500 ps for three reference cycles after the release and then overshoots to +104 ps at 0.22 us, while the model leaves -490 ps at once and crosses zero only after 0.3 us without the overshoot. The largest difference is 47.6 % of the step. At ss the settling run (transistor detector, converters, pump, filter and bias with the fitted ring) reads 36.4 %. The model also settles about 75 ps late (fb after ref) where the transistors settle within 10 ps of zero, so part of the difference is a static offset of the model.

The three-cycle hold of the transistor loop comes with the vctrl disturbance after the pump is enabled (doc/notes/inlock-pump-start.md), which the model does not have. Subtracting each run's settled offset before the comparison made the ss figure worse (50.3 %), so the offset is not the main part. The comparison is left as the plain difference. The hold and the overshoot were later traced to the pump's start-up and the model's fits, and the row now reads 14.4, 7.1 and 8.6 % (doc/notes/loop-model-pump-start.md and the notes after it).

Runs: `python3 benches/loop.py --corner tt`, `--corner ss` and `--corner ff` (cells and model of 14:20 to 15:02 UTC), build/run/loop/tt2, ss1 and ff2, files phase_error.txt and model_phase_error.txt.
