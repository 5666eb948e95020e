# Loop model: pump start-up, fit loads and detector edges

The three-cycle hold and the overshoot of the transistor loop come from the pump's start-up. While pump_en is low the pump pulls ibn0 to vss, and on enable the bias cell's 10 uA must charge the gates of about 150 mirror units (near 2.6 pF) again. In a run of bias and pump alone at tt (pump_start_deck in model/fit.py) the dn side conducts from about 50 ns after pump_en and peaks near four times its current at 110 ns, the up side follows only from 190 ns, up to 2.7 uA flows between pulses, and the currents settle after about 300 ns. Both transistor decks raise pump_en 17 ns before the stepped fb edge, so the first corrections fall into this start-up.

The model now replays that run against the time since pump_en (scales of the up and dn pulses and the current between pulses), and its step raises pump_en 17 ns ahead as well. Three faults of the model were fixed with it. The pump fit had a diode stand-in on ibn0 beside the pump itself and read the pump 14 % low (5.01 against 5.85 uA per firing at code 4). The adc_bridge saw the ring's fb edge up to 60 ps late because the solver stepped over whole edges, so ring.va now bounds the time step near every rising edge of fb and fire. The model starts from the transistor run's own first error (511 ps at tt) instead of 500 ps.

With these, model_agreement read 18.5 % at tt, 13.9 % at ss and 11.9 % at ff (47.1, 34.1 and 49.9 % before), from the model fitted to the schematic against the stored transistor runs (sign-off run of 17:13 UTC at tt and ss, hand run of 19:09 UTC at ff). The largest differences left were a slower tail in the model and the whole loop's dip to -35 ps at 0.4 us. Without the start-up replay the same model read 34.9 % at tt, and with a 500 ps step 20.6 %.

The pump's slow start is a property of the cell, not of the model. A pump that keeps ibn0 biased while disabled, or a stronger charge path on enable, would remove the hold, the overshoot and the vctrl disturbance seen by the in-lock bench (doc/notes/inlock-pump-start.md).
