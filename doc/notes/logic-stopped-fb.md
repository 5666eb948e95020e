# logic: stopped fb and a dead ring

The snapshot handshake had no time-out in lock, so with fb stopped the lock detector waited for an acknowledge that never came. Lock stayed asserted and the pump stayed on in booster mode. During a search a missing acknowledge was taken as a count of zero, so a ring dead from reset read slow at every band, the search ended on band 15 and the sequencer went round the search, trim and acquisition for ever with no cal_fail.

On the RTL of commit f2f388e the logic bench's fbstop_tt case still read lock 1 in state 6 more than 30 us after fb stopped, and deadring_tt had no cal_fail after 20 us.

The fix:

- A snapshot of the lock detector that is not acknowledged within 8 reference cycles clears lock at once and sends the sequencer back to band search with the pump off. In lock the acknowledge takes at most 5 cycles.
- A count window whose snapshot is not acknowledged within 32 cycles ends the sequence with cal_fail and the new STATUS bit fb_dead, pump off and filter at mid. The slowest fb of a search (about 28 MHz) is acknowledged within 9 cycles.
- The handshake toggles are levels, so it recovers once fb runs again. The sequence stays in state 7 until a restart.

In `python3 benches/logic.py` lock now clears 300 ns after fb stops, cal_fail and fb_dead follow after 2.3 us, and a write of N = 15 locks again with both flags clear. A ring dead from reset sets both flags 2.9 us after reset without ever turning the pump on, and enable written low and high with the ring running locks 26.4 us after enable rises.
