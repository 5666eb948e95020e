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

* Two-input NAND in the place of the first inverter: its series NMOS are twice the inverter's
* width, so with en high it drives like the inverter.
.subckt cp_nand a b y vdd vss
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ signal input next to the output
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_nand

* Input x gives the true and complement drives, both three stages deep. With en low both read
* x low: the output switch is off and the leg runs into the dummy.
.subckt cp_drive x en true comp vdd vss
XI1 x en xb vdd vss cp_nand
XI2 xb xbb vdd vss cp_inv
XI3 xbb comp vdd vss cp_inv
XT1 xb xp vdd vss cp_pass
XI4 xp true vdd vss cp_inv
CWX xb vss 1f $ wire estimate, 10 um of met1
CWT true vss 2f $ wire estimate, 20 um of met1 to the switch
CWC comp vss 2f $ wire estimate, 20 um of met1 to the switch
.ends cp_drive

.subckt cp vdd vss up dn en quarter gain0 gain1 gain2 gain3 vctrl ibn

* CONTROL
* en gates only the switch drives. The mirrors, cascodes and dummy buffer stay biased while the
* pump is off, so it works from the first pulse after en rises: when en pulled the mirror and
* cascode gates to the rails, they took 150 to 300 ns to recover (doc/notes/cp-enable-biased.md).
XIQ quarter full vdd vss cp_inv
XIF full fullb vdd vss cp_inv
XIG0 gain0 gain0b vdd vss cp_inv
XIG1 gain1 gain1b vdd vss cp_inv
XIG2 gain2 gain2b vdd vss cp_inv
XIG3 gain3 gain3b vdd vss cp_inv

* NMOS REFERENCE
* Low-voltage cascode mirror: ibn is the mirror gate, and every mirror unit sits at the drain voltage that vcn sets.
* The input has 14 fixed units and 1, 2, 4 and 8 switched ones, so it holds 29 - code units and the whole pump
* scales as 17 / (29 - code), 0.59 to 1.21 of code 12. At code 12 its 17 units stand for 20 leg units of 0.5 uA.
* The range reaches down to 0.59 for the ring at ss, 1.71 V and -40 C, whose Kvco/f is 1.4 to 1.6 times its design value.
* They are 1.145 um wide rather than 20/17 um, because a 1.175 um unit carried 2.6% more current per um
* than the 1 um legs (pump bench, tt).
XMNC ibn vcn srcn vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73 mult=14 m=14 $ cascode unit, 1 uA/um
XMNM srcn ibn vss vss sky130_fd_pr__nfet_01v8 w=1.145 l=2 ad=0.332 as=0.332 pd=2.87 ps=2.87 mult=14 m=14 $ mirror unit, gm/ID about 16, L 2 for matching
XMNC0 ibn vcn0 srcn0 vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73 m=1
XMNM0 srcn0 ibn vss vss sky130_fd_pr__nfet_01v8 w=1.145 l=2 ad=0.332 as=0.332 pd=2.87 ps=2.87 m=1
XMNC1 ibn vcn1 srcn1 vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73 mult=2 m=2
XMNM1 srcn1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1.145 l=2 ad=0.332 as=0.332 pd=2.87 ps=2.87 mult=2 m=2
XMNC2 ibn vcn2 srcn2 vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73 mult=4 m=4
XMNM2 srcn2 ibn vss vss sky130_fd_pr__nfet_01v8 w=1.145 l=2 ad=0.332 as=0.332 pd=2.87 ps=2.87 mult=4 m=4
XMNC3 ibn vcn3 srcn3 vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73 mult=8 m=8
XMNM3 srcn3 ibn vss vss sky130_fd_pr__nfet_01v8 w=1.145 l=2 ad=0.332 as=0.332 pd=2.87 ps=2.87 mult=8 m=8
CWIBN ibn vss 13f $ wire estimate, 130 um of met1 along the legs and the 29 input units

* GAIN CODE
* A set bit turns its input units off at the cascode gate, which carries no current.
XTN0 vcn gain0b vcn0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP0 vcn gain0 vcn0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD0 vcn0 gain0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTN1 vcn gain1b vcn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP1 vcn gain1 vcn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD1 vcn1 gain1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTN2 vcn gain2b vcn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP2 vcn gain2 vcn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD2 vcn2 gain2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTN3 vcn gain3b vcn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP3 vcn gain3 vcn3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD3 vcn3 gain3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODE BIAS
* Each cascode gate comes from a diode with its source on a rail. vcn is fed through an
* uncascoded mirror pair, so it does not wait for the PMOS reference, which needs vcn itself.
XMNQ vbq ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ 1 uA
XMPQ vbq vbq vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2
XMPR vcn vbq vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2
XMNB vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode, mirror units 0.14 to 0.21 V above vss
XMNW vcp ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ 1 uA
XMPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, mirror units 0.17 to 0.23 V below vdd
CWVCN vcn vss 10f $ wire estimate, 100 um of met1
CWVCP vcp vss 10f $ wire estimate, 100 um of met1

* SINK LEGS
XMSM0 ns0 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12 $ 6 uA
XMSC0 nsink vcn ns0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=12 m=12
XMSM1 ns1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=36 m=36 $ 18 uA, off in quarter mode
XMSC1 nsink casnq ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=36 m=36

* FEED TO THE PMOS REFERENCE
XMFM nf0 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20 $ 10 uA
XMFC vbp vcn nf0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=20 m=20

* PMOS REFERENCE
XMPC vbp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20 $ cascode unit
XMPM srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=20 m=20 $ mirror unit, 0.5 uA
CWVBP vbp vss 10f $ wire estimate, 100 um of met1 along the legs

* SOURCE LEGS
XMUM0 ps0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=12 m=12 $ 6 uA
XMUC0 psrc vcp ps0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12
XMUM1 ps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=36 m=36 $ 18 uA, off in quarter mode
XMUC1 psrc caspq ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=36 m=36

* QUARTER SELECT
* The three switched legs are turned off at their cascode gates, which carry no current, so the legs left on see no extra drop.
XMQN1 casnq full vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 casnq fullb vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN3 casnq fullb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQP1 caspq full vcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP2 caspq fullb vcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP3 caspq full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWQN casnq vss 3f $ wire estimate, 30 um of met1
CWQP caspq vss 3f $ wire estimate, 30 um of met1

* SWITCH DRIVE
XDU up en upt upc vdd vss cp_drive
XDD dn en dnt dnc vdd vss cp_drive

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
* The PMOS pair and both mirror loads are LVT. With the kit's standard PMOS (Vsg near 1.1 V) the
* NMOS pair went into triode above vdd - 0.5 V.
XMBNT ntail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=60 m=60 $ 30 uA, the buffer alone must take a full pump current
XMBN1 nd1 vctrl ntail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L 2 for offset
XMBN2 dummy dummy ntail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBP3 nd1 nd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMBP4 dummy nd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

XMBPT ptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=60 m=60 $ 30 uA
XMBP1 pd1 vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ L 2 for offset
XMBP2 dummy dummy ptail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMBN3 pd1 pd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBN4 dummy pd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the dummy node through a switching edge
CWD dummy vss 5f $ wire estimate, 50 um of met1
.ends cp
