# logic: loop-gain trim limited by count resolution

At the design Kvco/f of 0.25 per volt, windows of 64 reference cycles at the bottom and top presets differ by 17.6 counts. Each count can be one off, so the trim could read Kvco/f 11% wrong from counting alone. The windows are now 128 cycles long, which gives 35.2 counts and at most 6%, and the worst residue with half a code step is about 8%, against 4% in the loop-gain budget.

In the logic bench the gain code lies within one of the ideal code on the tt, ss and ff maps (`python3 benches/logic.py`, cases gain_tt, gain_ss and gain_ff). Meeting 4% in every case needs windows of about 480 cycles, which would add about 14 us to the lock time. Until the model's lock time shows that margin, the trim stays at 128 cycles and the residue is carried by the model's bandwidth rows.
