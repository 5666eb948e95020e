.subckt lpf vdd vss vctrl vpre vlo vhi preset preset_sel0 preset_sel1

* ZERO RESISTOR
* 0.35 um xhigh_po, 3.56 um long: 10.2 squares of body plus two heads of about 110 ohm
XR1 vctrl zero vss sky130_fd_pr__res_xhigh_po_0p35 l={3.56*xhigh_po_temp} $ 26 kohm, same type as the bias reference

* CAPACITORS
* Bottom plates go to vss, so their substrate capacitance is shorted and only the top-plate wiring is left.
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95 m=16 $ 30 pF in 16 tiles for a square array
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7 $ 1.25 pF
CWZ zero vss 15f $ wire estimate, capm straps across the C1 array
CWV vctrl vss 8f $ wire estimate, 80 um of met2 to the pump and the ring

* PRESET
XMI presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMNV vctrl preset vpre vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 keeps leakage into vctrl low at 125 C
XMPV vctrl presetb vpre vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNZ zero preset vpre vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPZ zero presetb vpre vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWP presetb vss 2f $ wire estimate, 20 um of met1

.ends lpf
