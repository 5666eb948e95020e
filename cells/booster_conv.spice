* COMPARATOR

* PMOS pair because the ramp and hold levels sit between 0 V and 0.4 V.
* out falls when inp rises above inn. While fire is low, rst pulls d2 down and
* rstb pulls out up, because the 10 uA pull-up alone took 1.1 ns to release at ss,
* longer than the gap between firings at 600 MHz.
.subckt booster_conv_cmp inp inn out vbc rst rstb vdd vss
XMT tail vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 uA: the slope-limited decision on the drawn d2 (8 fF of wiring) trips 0.37 ns before the next hold reset at ss (0.22 at 40 uA); 80 uA would trip earlier still but raises the converter's slope at ss 4 % more than at ff
XM1 d1 inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L keeps the tail in saturation at 0.45 V input
XM2 d2 inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VGS leaves the pair saturated at 0 V input
XM4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 out d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 out vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA pull-up
XMRD d2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRO out rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends booster_conv_cmp

* TIME-TO-VOLTAGE CONVERTER

* One converter. With in tied low it is the reference converter, whose hold
* level is the level that an idle converter holds.
.subckt booster_conv_tvc in_s in_sb csreset chreset share vbp v0 vh vdd vss
XMS src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA, L 1 for output resistance
XMC src in_sb cs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to Cs
XMD src in_s vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump
XCS cs vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Cs 100 fF
XMRS cs csreset v0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH cs share vh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 9 time constants in the share window
XCH vh vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Ch 100 fF
XMRH vh chreset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends booster_conv_tvc

* CONVERTER PAIR

.subckt booster_conv vdd vss vbp vbn up_s up_sb dn_s dn_sb csreset chreset share f1 f2 kref kup kdn

* The nets to booster_seq carry their wire loads at the level that places both cells.
* The core's own wiring is drawn (layout/booster_conv.py): every bench simulates the
* extracted netlist, so the schematic carries no wire estimates.

* BIAS
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared leg for Is and Ir, 10 uA
XMBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from bias
XMBM vbc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBC vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator bias, kept off the vbp line
XCBP vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against source kicks
XCBC vdd vbc sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RESET LEVEL
* V0 is about 0.07 V at ff and 0.18 V at ss. Its value cancels because every Cs
* opens from it at once, but the ramp must climb to half of it before the first trip,
* and half of it must stay above the ramp's start after the comparators kick the hold
* capacitors at ff.
* A transistor sets it, because the voltage-dependent poly model let the operating
* point settle on a false solution with a resistor ladder here.
XMV0S v0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMV0R v0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, about 9 kohm at tt
XC0 v0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF reservoir

* CONVERTERS
* Cs and Ch of the up, dn and reference converters and the two Cr halves
* are placed as one common-centroid array on a single vbp leg.
XTU up_s up_sb csreset chreset share vbp v0 vh_up vdd vss booster_conv_tvc
XTD dn_s dn_sb csreset chreset share vbp v0 vh_dn vdd vss booster_conv_tvc
XTR vss vdd csreset chreset share vbp v0 vh_ref vdd vss booster_conv_tvc

* RAMP
XMRS rsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ir = Is
XMRC rsrc f1 ramp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD rsrc f2 vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Cr = Cs + Ch
XCR2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMRR ramp f1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset while fire is low

* COMPARATORS
XKR ramp vh_ref kref vbc f1 f2 vdd vss booster_conv_cmp
XKU ramp vh_up kup vbc f1 f2 vdd vss booster_conv_cmp
XKD ramp vh_dn kdn vbc f1 f2 vdd vss booster_conv_cmp

.ends booster_conv
