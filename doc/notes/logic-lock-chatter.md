# logic: lock chatter on a ring that cannot reach its target

A ring that tops out 0.5 to 1.5% below its target moves the lock detector's running difference by 0.16 to 0.48 cycles a window. Four windows still fit inside plus or minus one, so lock asserted, dropped a few windows later and asserted again. Each drop sent the sequencer back to acquisition with a fresh 1024-cycle timer, so the timer never ran out and no new band search came. Every rise also engaged the booster at whatever phase error the slipping loop had.

The logic bench now scales the band map after lock until the locked band reaches only 0.5, 1 or 1.5% below the target at the pump's rail, on the tt and ff maps at N = 14 (cases chatter_*). On the RTL of commit f2f388e lock rose 25, 49 and 12 times in 200 us on both maps, no search followed, and every rise broke the check that the booster engages within 1 ns of an fb edge.

The fix:

- The acquisition timer starts when the pump is turned on and keeps counting through drops of lock.
- A second drop within the timer, or no lock by its end, starts a new band search. A drop after the timer has ended starts it again.
- A lock that returns after a drop keeps the booster bypassed until the timer ends, since the ring may still be unable to reach the target.
- After two such searches without a lock that lasts the timer, the next failure sets cal_fail, so a ring that is slow at every band stops with a status in place of searching for ever.

With the fix the chatter cases search again 6 to 16 us after the drift, lock rises once or twice, the booster engages only on the new band, and the loop then holds lock on a higher band for the rest of the 200 us. chatter_tt_1p0pct_late drifts 30 us after lock, once the timer has ended, and behaves the same. In drop_once_tt the ring is 2% slow for 3 us only: lock drops once and returns with the booster bypassed, and the booster engages 20.5 us after the drop, when the restarted timer ends. slow2pct_tt, whose ring is held 2% slow at every band, now ends in cal_fail 38.6 us after the ring slowed, where the old RTL searched four times in 150 us with no status. Figures from `python3 benches/logic.py`.
