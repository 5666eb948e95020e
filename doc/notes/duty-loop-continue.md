# duty: continue inside a while loop of a foreach

The first version of the new search used `continue` inside an `if` within the probe loop, which itself sits in the deck's `foreach target 600 800`. ngspice took the `continue` to the foreach, so after the second probe the 600 MHz search ended silently and the 800 MHz search began with the band left from the 600 MHz one. The deck wrote no error and no search lines.

The probe loop now carries a flag (moved) that skips the vctrl step after a band change, and the trim of a target that was not reached sits inside an `if` instead of a `continue`. `break` inside an `if` in a while loop works as expected and is still used.
