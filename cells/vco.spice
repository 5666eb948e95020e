.subckt vco vdd vss vctrl band0 band1 band2 band3 ibvco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck4

* BAND REFERENCE
XMNB ibvco ibvco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode, L 1 for matching
XMNF unit ibvco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 uA, less the correction below

* TEMPERATURE CORRECTION
* A degenerated NMOS on a fixed 0.88 V gate draws more current as its threshold falls when hot, and that current is taken
* back out of the unit node. Without it the ring runs about 23 % faster at 125 C than at -40 C for the same current.
XMNG reference_gate ibvco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA
XMPG reference_gate reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPGM reference reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRREF reference vss vss sky130_fd_pr__res_xhigh_po_0p35 l={15.2*xhigh_po_temp} $ about 0.88 V, flat while ibvco goes as 1/R
XMNT correction_gate reference correction_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, for a steep Vgs over temperature
XRCOR correction_source vss vss sky130_fd_pr__res_xhigh_po_0p35 l={5.25*xhigh_po_temp} $ 30 kohm sets the slope over temperature
XMPT correction_gate correction_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPTM unit correction_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2:1 into the unit node
CWREF reference vss 5f $ wire estimate, local

* VCTRL TO CURRENT
XMNV unit vctrl degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the resistor sets the slope
XRDEG degen vss vss sky130_fd_pr__res_xhigh_po_0p35 l={13.1*xhigh_po_temp} $ 75 kohm sets Kvco/f near 0.25 per volt
XMPU unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit diode, sums the three parts, 5:2 to each DAC unit
CWUNIT unit vss 10f $ wire estimate, 60 um of met1 along the DAC

* BAND SELECT INVERTERS
XMNI0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BAND DAC
XMPD8 leg8 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fixed 8 units
XMPS8 leg8 vss ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches the switched legs
XMPD0 leg0 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPS0 leg0 bandb0 ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD1 leg1 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPS1 leg1 bandb1 ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 leg2 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPS2 leg2 bandb2 ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 leg3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPS3 leg3 bandb3 ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWRING ring vss 20f $ wire estimate, 150 um ring supply strap

* RING
Xstage1 vdd vss ring neg4 pos4 pos1 neg1 vco_stage
Xstage2 vdd vss ring pos1 neg1 pos2 neg2 vco_stage
Xstage3 vdd vss ring pos2 neg2 pos3 neg3 vco_stage
Xstage4 vdd vss ring pos3 neg3 pos4 neg4 vco_stage
CWP1 pos1 vss 3f $ wire estimate, 25 um of met1
CWN1 neg1 vss 3f $ wire estimate, 25 um of met1
CWP2 pos2 vss 3f $ wire estimate, 25 um of met1
CWN2 neg2 vss 3f $ wire estimate, 25 um of met1
CWP3 pos3 vss 3f $ wire estimate, 25 um of met1
CWN3 neg3 vss 3f $ wire estimate, 25 um of met1
CWP4 pos4 vss 5f $ wire estimate, 40 um of met1 with the twist back to stage 1
CWN4 neg4 vss 5f $ wire estimate, 40 um of met1 with the twist back to stage 1

* LEVEL RESTORE
Xrestore0 vdd vss pos1 neg1 ph0 ph4 vco_restore
Xrestore1 vdd vss pos2 neg2 ph1 ph5 vco_restore
Xrestore2 vdd vss pos3 neg3 ph2 ph6 vco_restore
Xrestore3 vdd vss pos4 neg4 ph3 ph7 vco_restore

* OUTPUT CLOCK RESTORE
* The output buffer gets a restore stage of its own, so the flops on ph0 do not move its edges.
Xrestore_out vdd vss pos1 neg1 ck0 ck4 vco_restore
CWPH0 ph0 vss 6f $ wire estimate, 50 um of met2 to the divider
CWPH1 ph1 vss 4f $ wire estimate, 30 um of met2
CWPH2 ph2 vss 4f $ wire estimate, 30 um of met2
CWPH3 ph3 vss 4f $ wire estimate, 30 um of met2
CWPH4 ph4 vss 6f $ wire estimate, 50 um of met2 to the output buffer
CWPH5 ph5 vss 4f $ wire estimate, 30 um of met2
CWPH6 ph6 vss 4f $ wire estimate, 30 um of met2
CWPH7 ph7 vss 4f $ wire estimate, 30 um of met2
CWCK0 ck0 vss 6f $ wire estimate, 50 um of met2 to the output buffer
CWCK4 ck4 vss 6f $ wire estimate, 50 um of met2 to the output buffer

.ends vco

.subckt vco_stage vdd vss ring inp inn outp outn

* DRIVERS
XMNP outn inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum L, the ring needs the speed
XMPP outn inp ring vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN outp inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN outp inn ring vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH
XMNLP outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the driver, holds the pair complementary
XMPLP outp outn ring vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLN outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPLN outn outp ring vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco_stage

.subckt vco_restore vdd vss inp inn outp outn

* FIRST INVERTERS
XMN1P midn inp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal widths put the threshold low, the input only reaches the ring rail
XMP1P midn inp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1N midp inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1N midp inn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CROSS COUPLING
XMNXP midp midn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPXP midp midn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNXN midn midp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPXN midn midp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CWMP midp vss 1f $ wire estimate, local
CWMN midn vss 1f $ wire estimate, local

* OUTPUT DRIVERS
XMN2P outp midn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF in about 60 ps
XMP2P outp midn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2N outn midp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2N outn midp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends vco_restore
