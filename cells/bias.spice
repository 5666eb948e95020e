.subckt bias vdd vss en ibn0 ibn1 ibp0 ibvco vpre vlo vhi

* ENABLE
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PTAT CORE
* Beta multiplier in weak inversion, so its current is n*Vt*ln(4)/R. In moderate inversion it
* went as 1/R squared, and the resistor corner leaked into the current times R1.
XMP1 ptat_bias ptat_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID about 15 at 3 uA
XMP2 ptat_gate ptat_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 ptat_gate ptat_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, 0.1 uA/um
XMN2 ptat_bias ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=32 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
XRP ptat_source vss vss sky130_fd_pr__res_xhigh_po_1p41 l={11.5*xhigh_po_temp} $ 17 kohm, about 3 uA

* CTAT CORE
* Vgs over a resistor. About 3 uA PTAT and 7 uA CTAT are summed so that the current
* times an xhigh_po resistor is flat over temperature.
XMP3 ctat_bias ctat_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, the standard PMOS took 1.18 V at ss and -40 C
XMP4 ctat_drive ctat_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 ctat_drive ctat_sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 22, weak inversion for a steep Vgs slope
XMN4 ctat_bias ctat_drive ctat_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT and wide, for headroom above the sense node
XRC ctat_sense vss vss sky130_fd_pr__res_xhigh_po_0p69 l={25.6*xhigh_po_temp} $ about 80 kohm, 7 uA
XCC ctat_drive vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, damps the local Vgs loop

* START-UP
* Each core has its own kick, because the two can sit at zero independently. The kick
* feeds the NMOS side rather than vss, so it cannot clamp the PMOS gate below it.
XMSP1 ptat_kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 1 uA when the core runs
XMSS1 ptat_kick ptat_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, so the kick releases at -40 C
XMSK1 ptat_bias ptat_kick ptat_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD1 ptat_kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 ctat_kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSS2 ctat_kick ctat_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSK2 ctat_bias ctat_kick ctat_sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD2 ctat_kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SUM
XMPS1 sum ptat_bias vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=1 mult=3 m=3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ PTAT share, set for a flat product with R1
XMPS2 sum ctat_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS sum sum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, gm/ID 10

* OUTPUT MIRRORS
XMNP ibp0 sum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO out_bias sum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO out_bias out_bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA diode, gm/ID 10
XMPA ibn0 out_bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB ibn1 out_bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RING BIAS BRANCH
* The mirror runs from its own RC-filtered supply node (10 kohm and 4 pF), and the output
* gate is filtered to that node, so 50 MHz supply ripple reaches neither Vsg nor the
* output drain capacitance. The diode gets a matched 20 kohm so the 2:1 ratio holds.
* The gate corner near 350 kHz (1.5 pF, raised from 1 pF for the ripple at ff) settles
* to 99 % inside the 2 us reset.
XMNV vco_bias sum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRVD vdd vco_diode_source vss sky130_fd_pr__res_xhigh_po_1p41 l={14.1*xhigh_po_temp} $ 20 kohm, 0.2 V at 10 uA
XMPV vco_bias vco_bias vco_diode_source vco_diode_source sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRV vco_bias vco_gate vss sky130_fd_pr__res_xhigh_po_0p35 l={40.7*xhigh_po_temp} $ about 300 kohm
XCV vco_gate vco_source sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ about 1.5 pF
XRVO vdd vco_source vss sky130_fd_pr__res_xhigh_po_1p41 l={7.0*xhigh_po_temp} $ 10 kohm, 0.2 V at 20 uA
XCVS vco_source vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ about 4 pF, supply filter corner near 4 MHz
XMPW ibvco vco_gate vco_source vco_source sky130_fd_pr__pfet_01v8 w=5 l=2 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA, 2:1
XCD ibvco vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 pF on the ring's band bias node, 2 pF let 45 uV of supply ripple through at 125 C with low passives

* POWER-DOWN
XMEP1 ptat_bias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN1 ptat_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP2 ctat_bias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 ctat_drive enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN3 sum enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP3 out_bias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP4 vco_bias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP5 vco_gate en vco_source vco_source sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMEN4 ibn0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN5 ibn1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN6 ibvco enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP6 ibp0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRESET LADDER
* A 32x copy of the reference current into xhigh_po, so the levels follow ibn0 times R1 and
* not the supply. The top level's source resistance is the whole string, so the 310 uA is set
* by the 30 pF preset, which must settle inside the 16 cycles before a gain window.
XMPL vhi out_bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=128 m=128 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.35 V headroom at ss
XRL1 vhi vpre vss sky130_fd_pr__res_xhigh_po_5p73 l={4.44*xhigh_po_temp} $ 1.58 kohm
XRL2 vpre vlo vss sky130_fd_pr__res_xhigh_po_5p73 l={4.44*xhigh_po_temp}
XRL3 vlo vss vss sky130_fd_pr__res_xhigh_po_5p73 l={3.39*xhigh_po_temp} $ 1.21 kohm

.ends bias
