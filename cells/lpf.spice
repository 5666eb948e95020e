* Inverter for the preset decode
.subckt lpf_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lpf_inv

* NOR2 for the preset decode
.subckt lpf_nor2 a b y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lpf_nor2

.subckt lpf vdd vss vctrl vpre vlo vhi preset preset_sel0 preset_sel1

* ZERO RESISTOR
* 0.35 um xhigh_po, 3.56 um long: 10.2 squares of body plus two heads of about 110 ohm
XR1 vctrl zero vss sky130_fd_pr__res_xhigh_po_0p35 l={3.56*xhigh_po_temp} $ 26 kohm, same type as the bias reference

* CAPACITORS
* Bottom plates go to vss, so their substrate capacitance is shorted and only the top-plate wiring is left.
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95 mult=16 m=16 $ 30 pF in 16 tiles for a square array
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7 $ 1.25 pF
CWZ zero vss 15f $ wire estimate, capm straps across the C1 array
CWV vctrl vss 8f $ wire estimate, 80 um of met2 to the pump and the ring

* LEVEL SELECT
* preset_sel 0 picks vpre, 1 picks vlo, 2 and 3 pick vhi. One switch is always on, so the level node never floats.
XIS0 preset_sel0 sel0b vdd vss lpf_inv
XIS1 preset_sel1 sel1b vdd vss lpf_inv
XNMID preset_sel0 preset_sel1 pick_mid vdd vss lpf_nor2
XNLO sel0b preset_sel1 pick_lo vdd vss lpf_nor2
XIMID pick_mid pick_midb vdd vss lpf_inv
XILO pick_lo pick_lob vdd vss lpf_inv
XMSM level pick_mid vpre vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSM level pick_midb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT on every PMOS half, see XMPV
XMSL level pick_lo vlo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSL level pick_lob vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH level preset_sel1 vhi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSH level sel1b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWL level vss 4f $ wire estimate, 20 um of met1

* PRESET
XMI presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMNV vctrl preset level vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 0.5 keeps leakage into vctrl low at 125 C
XMPV vctrl presetb level vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT, the standard PMOS left vctrl 212 mV short of vhi at ss and -40 C
XMNZ zero preset level vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, the 1 um switch left 126 mV after 2 us near mid supply
XMPZ zero presetb level vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWP presetb vss 2f $ wire estimate, 20 um of met1

.ends lpf
