# logic: bias wait after enable

The bias timer ran once after reset. Writing CTRL.enable low and high turned the bias and the ring off and on, but the sequencer found the timer done and counted the first search window at once. The ring's current is zero for 0.32 us after enable and reaches 95% at 1.6 us, so that window counted a ring at part of its speed and the search kept the wrong half of the bands.

The logic bench's ring now follows that start-up after every rise of en. On the RTL of commit f2f388e, reenable_tt_n14 and reenable_ff_n16 chose band 8 in place of 4 and 3 and had not locked 40 us after enable. reenable_ff_n12 passed there, because at ff the first window's band reads fast even at part of the current.

The bias timer is now cleared while enable is low, so the 100-cycle wait repeats after every rise. The three re-enable cases choose the same band as from reset and lock 26.4, 24.6 and 26.4 us after enable rises (`python3 benches/logic.py`).
