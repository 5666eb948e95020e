# Model fault moved from C1 to R1

The planted circuit fault that must move a row of the model built C1 of the loop filter from 4 MIM tiles in place of 16, and expected phase_margin to fail. Once the linear loop took the chain's charge per second of phase error in lock (doc/notes/model-chain-near-lock.md), the phase margin reads 43.2 and 44.0 degrees at tt and ss without any fault, so the row fails there on its own and the fault could show only at ff.

The fault is now R1 drawn in high_po in place of xhigh_po at the same size (tests/faults/model_r1_type.patch), a slip of the device name. The filter fit of a patched copy at ff read R1 = 4.38 kohm against 26 kohm, and the model bench read a bandwidth of 1.203 to 1.395 MHz and a phase margin of 24.8 degrees, so bandwidth_min, which holds at every corner without the fault (3.81 MHz or more), fails. With the chain run at 15 ps steps (doc/notes/model-chain-time-step.md) a patched copy at ff read 1.378 to 1.607 MHz and 27.5 degrees (`python3 benches/model.py --corner ff --skip-noise` on the patched copy, schematic), still under the row's 1.5 MHz, and 3 of its 5 lock runs did not settle. The lock runs of that copy were stopped before they finished, since the row is printed before them. The fault reruns the same model bench as before. Under sign-off it reads every deck that does not hold the lpf cell from the main run's deck store (doc/notes/deck-store.md), so it simulates the filter and preset fits, the lock runs and the top-speed deck again.
