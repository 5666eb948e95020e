# booster_conv: reset level from a resistor ladder

V0 was first taken from an xhigh_po ladder (80 kohm over 10 kohm, then 176 kohm over 12.6 kohm) with a 1 pF reservoir. In the full converter the operating point settled at 67 V on V0, with the lower resistor at a negative value. The model's voltage coefficient allows that false solution, and the same ladder alone solved correctly, so the start-up path of the operating point decides it.

V0 now comes from a 10 uA mirror of vbp into a long NMOS held in triode (about 0.12 V). Its value does not enter the converter gain, because the up, dn and reference converters all open their Cs reset from it at the same instant.
