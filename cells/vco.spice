.subckt vco vdd vss vctrl band0 band1 band2 band3 ibvco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck4

* BAND REFERENCE
XMNB ibvco ibvco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode, L 1 for matching
XMNG reference_gate ibvco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA
XMPG reference_gate reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPGM reference reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRREF reference vss vss sky130_fd_pr__res_xhigh_po_0p35 l={15.2*xhigh_po_temp} $ about 0.88 V, flat while ibvco goes as 1/R
CWREF reference vss 5f $ wire estimate, local

* FIXED PART
* A native follower copies the reference onto n+ diffusion, whose resistance rises hot, so this part
* does not follow ibvco's rise with temperature.
XMNFF vdd reference fixed_follow vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFIX fixed_follow fixed_sense vss sky130_fd_pr__res_generic_nd w=0.42 l=30.2 $ 8.6 kohm
XMNFS fixed_sense fixed_sense vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNFO unit fixed_sense vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TEMPERATURE CORRECTION
* A degenerated NMOS on the flat reference draws more current as its threshold and its xhigh_po resistor
* fall when hot, and that current is taken back out of the unit node. Without it band 5 ran 25 % faster
* at 125 C and 1.71 V than at -40 C and 1.89 V.
XMNT correction_gate reference correction_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, for a steep Vgs over temperature
XRCOR correction_source vss vss sky130_fd_pr__res_xhigh_po_0p35 l={5.25*xhigh_po_temp} $ 30 kohm sets the slope over temperature
XMPT correction_gate correction_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPTM unit correction_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=11 m=11 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 11:3 into the unit node

* VCTRL TO CURRENT, LINEAR PART
* Two native devices in series with the resistor keep the knee near 0.1 V, below the window.
* The tuning part runs at four times the current that reaches the DAC (m 8, 10 kohm) and has
* its own unit diode, which halves the noise of this mirror.
XMNVF vdd vctrl tune_follow vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTUNE tune_follow tune_sense vss sky130_fd_pr__res_generic_nd w=0.42 l=35 $ 10 kohm, n+ diffusion like the fixed part
XMNVS tune_sense tune_sense vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNVO tune_unit tune_sense vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TUNING OFFSET REPLICA
* The native pair's offset falls by 0.3 to 0.4 V from -40 to 125 C, which doubled the tuning current at
* the bottom of the window when hot. A copy of the linear part with its gate on vss conducts that shift
* alone, and it is pushed back into the tuning unit node, so the linear part goes as vctrl over the
* resistor at every temperature.
XMNRF vdd vss replica_follow vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same devices as the linear part
XRREP replica_follow replica_sense vss sky130_fd_pr__res_generic_nd w=0.42 l=35
XMNRS replica_sense replica_sense vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNRO replica_drain replica_sense vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRD replica_drain replica_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up to 35 uA hot
XMPRO tune_unit replica_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into the tuning unit node
CWREP replica_drain vss 3f $ wire estimate, local

* VCTRL TO CURRENT, SQUARE-LAW PART
* A long NMOS adds a slope that grows from about 0.55 V, and a second NMOS standing on a diode adds
* more over the top third, so Kvco/f holds up where the ring's frequency per current flattens. Both
* are folded through two mirrors to keep their drains off the tuning unit node.
XMNV knee_top vctrl degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 8 for a low K
XRDEG degen vss vss sky130_fd_pr__res_xhigh_po_0p35 l={1*xhigh_po_temp}
XMNVL knee_top vctrl late_source vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on a diode, starts near 1 V
XMNVD late_source late_source vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK1 knee_top knee_top vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPK2 knee_low knee_top vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNK1 knee_low knee_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK2 tune_unit knee_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4:1 to match the tuning unit's 36:2

* FIXED UNIT
XMPU unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=9 m=9 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fixed part less correction, 9:2 to each DAC unit
CWUNIT unit vss 10f $ wire estimate, 60 um of met1 along the DAC

* TUNING UNIT
XMPUT tune_unit tune_unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=36 m=36 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 36:2 to each DAC unit
CWTUNE tune_unit vss 10f $ wire estimate, 60 um of met1 along the DAC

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
XMPDB leg_base unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=14 m=14 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7 units, band 0 under 540 MHz at ff, 1.89 V and 125 C
XMPVB leg_base tune_unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=14 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2 keeps its current density near the fixed legs' at the top of the window
XMPSB leg_base vss ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=7 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches the switched legs
XMPD0 leg0 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPV0 leg0 tune_unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS0 leg0 bandb0 ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD1 leg1 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPV1 leg1 tune_unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS1 leg1 bandb1 ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 leg2 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPV2 leg2 tune_unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2 leg2 bandb2 ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 leg3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=16 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPV3 leg3 tune_unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS3 leg3 bandb3 ring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* RESTORE DUMMIES
* Stages 2 to 4 each carry an unused restore stage, so every ring node sees two restore inputs
* like stage 1. Without them ph0 to ph2 was 79 degrees and ph2 to ph4 98 degrees at tt.
Xdummy2 vdd vss pos2 neg2 dummy_p2 dummy_n2 vco_restore
Xdummy3 vdd vss pos3 neg3 dummy_p3 dummy_n3 vco_restore
Xdummy4 vdd vss pos4 neg4 dummy_p4 dummy_n4 vco_restore
CWDP2 dummy_p2 vss 2f $ wire estimate, local
CWDN2 dummy_n2 vss 2f $ wire estimate, local
CWDP3 dummy_p3 vss 2f $ wire estimate, local
CWDN3 dummy_n3 vss 2f $ wire estimate, local
CWDP4 dummy_p4 vss 2f $ wire estimate, local
CWDN4 dummy_n4 vss 2f $ wire estimate, local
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
