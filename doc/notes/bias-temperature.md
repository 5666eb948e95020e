# bias: current times R1 drifted with temperature

The first summed reference gave ibn0 times a 26 kohm xhigh_po replica of 252 mV at -40 C and 328 mV at 125 C at tt (+26 %). The CTAT transistor (XMN3, 4 um at 5 uA) ran near its zero-temperature-coefficient point, so its Vgs moved only 0.67 V to 0.62 V and the PTAT half dominated.

XMN3 is now 32 um (weak inversion) and the split is about 3 uA PTAT and 7 uA CTAT (XRP 17 kohm, XRC 80 kohm). The same sweep (build/bias/temp.sp, op at each .temp) gives 9.87, 10.14 and 10.36 uA at -40, 27 and 125 C.

Note that ngspice does not apply the kit's temperature coefficient of the xhigh_po body (tc1 about -2.5e-3 per K), because the body is a voltage-dependent expression. The replica resistor reads 26.0 kohm at every temperature. The product with R1 is unaffected by this, since both resistors are the same type, but the absolute currents on silicon will rise with temperature by the resistor's coefficient.
