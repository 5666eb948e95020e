* Inverter for the switch drive, sized so the chains stay matched
.subckt cp_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_inv

* Pass gate that stands in for one inverter delay on the even path
.subckt cp_pass a y vdd vss
XMN y vdd a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP y vss a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_pass

* Input x gives the true and complement drives, both three stages deep
.subckt cp_drive x true comp vdd vss
XI1 x xb vdd vss cp_inv
XI2 xb xbb vdd vss cp_inv
XI3 xbb comp vdd vss cp_inv
XT1 xb xp vdd vss cp_pass
XI4 xp true vdd vss cp_inv
CWX xb vss 1f $ wire estimate, 10 um of met1
CWT true vss 2f $ wire estimate, 20 um of met1 to the switch
CWC comp vss 2f $ wire estimate, 20 um of met1 to the switch
.ends cp_drive

.subckt cp vdd vss up dn en quarter gain0 gain1 gain2 vctrl ibn

* CONTROL
XIEN en enb vdd vss cp_inv
XIQ quarter quarterb vdd vss cp_inv
XMF1 fullb quarterb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 fullb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3 fullb quarterb nf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF4 nf en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIF fullb full vdd vss cp_inv

* NMOS REFERENCE
* The resistor lifts the cascode gate above the mirror gate, so every mirror device sits at the same low drain voltage.
* The poly model turns negative at tens of volts, so the operating point can settle on a false solution here.
XRN ibn vbn vss sky130_fd_pr__res_xhigh_po_0p35 l={2.74*xhigh_po_temp} $ 20 kohm, 0.2 V at 10 uA
XMNC vbn ibn srcn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, gm/ID 16 at 2 uA, narrow to keep the switch node small
XMNM srcn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, gm/ID 12 at 2 uA, L 2 for matching
XMNOFF vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
CWVBN vbn vss 10f $ wire estimate, 100 um of met1 along the legs

* SINK LEGS
XMSM0 ns0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 uA
XMSC0 nsink ibn ns0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSM1 ns1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18 uA, off in quarter mode
XMSC1 nsink casnq ns1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FEED TO THE PMOS REFERENCE
XMFM nf0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XMFC ibp ibn nf0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS REFERENCE
XRP vbp ibp vss sky130_fd_pr__res_xhigh_po_0p35 l={2.74*xhigh_po_temp} $ 20 kohm, 0.2 V at 10 uA
XMPC vbp ibp srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit, gm/ID 16 at 2 uA, narrow to keep the switch node small
XMPM srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, gm/ID 12 at 2 uA
XMPOFF vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWVBP vbp vss 10f $ wire estimate, 100 um of met1 along the legs

* SOURCE LEGS
XMUM0 ps0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 uA
XMUC0 psrc ibp ps0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUM1 ps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=9 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 18 uA, off in quarter mode
XMUC1 psrc caspq ps1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* QUARTER SELECT
* The three switched legs are turned off at their cascode gates, which carry no current, so the legs left on see no extra drop.
XMQN1 casnq full ibn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 casnq fullb ibn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN3 casnq fullb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQP1 caspq full ibp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP2 caspq fullb ibp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP3 caspq full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWQN casnq vss 3f $ wire estimate, 30 um of met1
CWQP caspq vss 3f $ wire estimate, 30 um of met1

* SWITCH DRIVE
XDU up upt upc vdd vss cp_drive
XDD dn dnt dnc vdd vss cp_drive

* STEERING SWITCHES
XMSU vctrl upc psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 mV at 24 uA
XMSUD dummy upt psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD vctrl dnt nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 mV at 24 uA
XMSDD dummy dnc nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWPS psrc vss 5f $ wire estimate, 50 um of met1 across the legs
CWNS nsink vss 5f $ wire estimate, 50 um of met1 across the legs
CWOUT vctrl vss 5f $ wire estimate, 50 um of met2 to the filter

* DUMMY BUFFER
* Two single-stage amplifiers share the output, so one input pair always works over the whole window.
* Each tail carries 30 uA, because the buffer alone must take a full pump current while the other side conducts.
XMBNT ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 uA
XMBN1 nd1 vctrl ntail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 15, L 1 for offset
XMBN2 dummy dummy ntail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBP3 nd1 nd1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ L 2 keeps the systematic offset low, wide for swing up to vdd - 0.35 V
XMBP4 dummy nd1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

XMBPT ptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA
XMBP1 pd1 vctrl ptail vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 15, L 1 for offset
XMBP2 dummy dummy ptail vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMBN3 pd1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 2 keeps the systematic offset low, wide for swing down to 0.35 V
XMBN4 dummy pd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the dummy node through a switching edge
CWD dummy vss 5f $ wire estimate, 50 um of met1
.ends cp
