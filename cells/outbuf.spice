.subckt outbuf vdd vss ph0 ph4 trim0 trim1 trim2 trim3 trim4 chop out dutyc

* INPUT STAGE
XMAN a ph0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ FO4 into the split drivers
XMAP a ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN dummy ph4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loads ph4 like ph0
XMDP dummy ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWA a vss 4f $ 20 um of met1
CWDUMMY dummy vss 4f $ 20 um of met1

* SPLIT DRIVERS
* The slow edge of each gate node runs through a resistor, so the trimmed delay is set by R
* times C rather than by a transistor's drive. xhigh_po falls hot where the MIM units are
* large at ss, which narrows the spread of the step over corners. The opposite edges are
* released by wide devices, so the output stage never conducts through both halves.
XMBPN pgate_drain a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small against the resistor
XRBP pgate pgate_drain vss sky130_fd_pr__res_xhigh_po_1p41 l={1.3*xhigh_po_temp} $ about 1.8 kohm, sets the step
XMBPP pgate a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast release
XMBNN ngate a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast release
XMBNP ngate_drain a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, small against the resistor
XRBN ngate_drain ngate vss sky130_fd_pr__res_xhigh_po_1p41 l={1.3*xhigh_po_temp} $ matches the pgate resistor
CWPGATE pgate vss 4f $ 20 um of met1
CWNGATE ngate vss 4f $ 20 um of met1

* TRIM LOAD
* Binary-weighted units of a 5.5 fF MIM and a 1 um switch to vss, weighted by m.
XCT0 pgate load0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XMT0 load0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT1 pgate load1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2
XMT1 load1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT2 pgate load2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4
XMT2 load2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT3 pgate load3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8
XMT3 load3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT4 pgate load4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=16 m=16
XMT4 load4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED LOAD
* Built from the same units as the trim load, so code 16 stays near the centre at every corner.
XCF ngate load_fixed sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=20 m=20
XMF load_fixed vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=20 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGES
XMCP c pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN c ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDRP out c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 fF in under 50 ps
XMDRN out c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWC c vss 4f $ 20 um of met1
CWOUT out vss 6f $ 30 um of met2 to the pin driver

* COMPLEMENT
* The resistor of each average draws tens of uA from its driver, which shifts the high and
* low levels of a weak inverter. Both halves are sized for equal on-resistance, so the shift
* is symmetric and leaves 50 % in place.
XMON outb out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP outb out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
CWOUTB outb vss 2f $ 10 um of met1

* AVERAGES
* Two RC sections of 2.5 ns on each side, the second at a quarter of the first's capacitance
* so that it barely loads it (slow pole 4 ns). A code change settles to a tenth of a step in
* 20 ns. The 600 MHz ripple left on the difference is a few steps, inside the linear range
* of the comparator's pair, which averages it.
XRA1 out avg_out_mid vss sky130_fd_pr__res_xhigh_po_0p35 l={6.75*xhigh_po_temp} $ 50 kohm
XCA1 avg_out_mid vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
XRA2 avg_out_mid avg_out vss sky130_fd_pr__res_xhigh_po_0p35 l={27*xhigh_po_temp} $ 200 kohm
XCA2 avg_out vss sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ 12.5 fF and the comparator's gate
XRB1 outb avg_outb_mid vss sky130_fd_pr__res_xhigh_po_0p35 l={6.75*xhigh_po_temp}
XCB1 avg_outb_mid vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRB2 avg_outb_mid avg_outb vss sky130_fd_pr__res_xhigh_po_0p35 l={27*xhigh_po_temp}
XCB2 avg_outb vss sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35

* CHOPPER
XMCI chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCJ chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1N avg_out chopb plus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1P avg_out chop plus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N avg_outb chopb minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2P avg_outb chop minus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3N avg_out chop minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3P avg_out chopb minus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4N avg_outb chop plus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4P avg_outb chopb plus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR BIAS
XRT vdd tail_bias vss sky130_fd_pr__res_xhigh_po_0p35 l={15*xhigh_po_temp} $ about 110 kohm, 10 uA
XMTB tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR
* The plus device is 20 % wider, which builds in about half a step of input offset (11 to 15 mV).
* The straight and chopped searches then end one code apart around the 50 % point, and the
* mean rounded half up is the nearest code. Without the offset both passes end on the code
* below and the trimmed duty sits up to a whole step low.
XMIP first_minus plus tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ gm/ID 15 at 5 uA, L 0.5 for matching
XMIM first minus tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD first_minus first_minus vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLM first first_minus vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP second first vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second gain stage
XMGN second tail_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN dutyc second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQP dutyc second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWDUTYC dutyc vss 4f $ 20 um of met1 to the logic

.ends outbuf
