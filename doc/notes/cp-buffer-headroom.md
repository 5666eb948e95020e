# cp: dummy buffer lost its NMOS pair near the top of the window

At ss with vctrl = 1.35 V the dummy node sat 52 mV below vctrl, and the cycle charge of
`benches/cp.sp` at vdd - 0.35 V gave -144 ps. The NMOS-input half of the buffer had its PMOS
diode load at Vsg = 1.1 V (the kit's pfet_01v8 has a threshold near 0.9 V at L = 2 um), so the
input pair's drain sat 90 mV above its source and the pair was in triode. The PMOS-input half
is off at that level, so nothing held the dummy node.

Both mirror loads and the PMOS input pair are now LVT devices (Vsg near 0.6 V), and the loads
are 4 um long to cut the offset that comes from their unequal drain voltages. The idle dummy
error over 0.35 V to vdd - 0.35 V is now within 4.4 mV at tt, 5.5 mV at ss and 4.0 mV at ff
(`python3 benches/pump.py --corner C`, figure dummy_error_mv, schematic). The residue is the
systematic offset of two single-stage amplifiers, and it still moves about 0.1 fC per firing
through the switch nodes.
