* LOGIC CELLS

.subckt booster_conv_inv a y vdd vss wn=0.5 wp=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends booster_conv_inv

.subckt booster_conv_nor2 a b y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends booster_conv_nor2

.subckt booster_conv_nor3 a b c y vdd vss
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends booster_conv_nor3

.subckt booster_conv_nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends booster_conv_nand2

.subckt booster_conv_nand3 a b c y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends booster_conv_nand3

* Rising edges pass in two fast gates, falling edges are held back by the
* long-channel devices, so a 0.1 ns input pulse is never swallowed.
.subckt booster_conv_stretch a y vdd vss plength=1 nlength=1
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={plength} ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1 x a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={nlength} ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends booster_conv_stretch

* COMPARATOR

* PMOS pair because the ramp and hold levels sit between 0 V and 0.4 V.
* out falls when inp rises above inn. While fire is low, rst pulls d2 down and
* rstb pulls out up, because the 10 uA pull-up alone took 1.1 ns to release at ss,
* longer than the gap between firings at 600 MHz.
.subckt booster_conv_cmp inp inn out vbc rst rstb vdd vss
XMT tail vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA, the decision time is slope-limited
XM1 d1 inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L keeps the tail in saturation at 0.45 V input
XM2 d2 inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VGS leaves the pair saturated at 0 V input
XM4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 out d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 out vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA pull-up
XMRD d2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRO out rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWD2 d2 vss 2f $ wire estimate, 15 um of met1
CWOUT out vss 2f $ wire estimate, 15 um of met1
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
CWCS cs vss 2f $ wire estimate, 15 um of met1
CWSRC src vss 2f $ wire estimate, 15 um of met1
CWVH vh vss 3f $ wire estimate, 25 um of met1 to the comparator
.ends booster_conv_tvc

* CONVERTER PAIR

.subckt booster_conv vdd vss up dn fire bypass vbp vbn up4 dn4

* ANALOG CORE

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
CWRAMP ramp vss 5f $ wire estimate, 40 um of met1 to three comparators
CWRSRC rsrc vss 2f $ wire estimate, 15 um of met1

* COMPARATORS
XKR ramp vh_ref kref vbc f1 f2 vdd vss booster_conv_cmp
XKU ramp vh_up kup vbc f1 f2 vdd vss booster_conv_cmp
XKD ramp vh_dn kdn vbc f1 f2 vdd vss booster_conv_cmp

* SEQUENCE AND WIDTH LOGIC
* Everything below is logic. It drives the core through the switch controls (csreset,
* chreset, share, f1, f2, the steering inputs) and reads kref, kup and kdn.

* INPUT BUFFERS
XIU1 up u1 vdd vss booster_conv_inv
XIU2 u1 u2 vdd vss booster_conv_inv
XIU3 u2 up_sb vdd vss booster_conv_inv
XIU4 up_sb up_s vdd vss booster_conv_inv
XID1 dn d1 vdd vss booster_conv_inv
XID2 d1 d2 vdd vss booster_conv_inv
XID3 d2 dn_sb vdd vss booster_conv_inv
XID4 dn_sb dn_s vdd vss booster_conv_inv

* SEQUENCE
* After the pulse ends: Ch reset (pulse to pa), then share (pa to pb), then Cs reset from pc on.
* Ch holds through the next detector pulse and is reset to vss only after it, so a late
* last firing still reads its own sample. A switch to vss settles in the 0.28 ns window,
* where the 0.12 V reset level could not.
XPN up dn pulseb vdd vss booster_conv_nor2
XPI pulseb pulse vdd vss booster_conv_inv
XSA pulse pa vdd vss booster_conv_stretch plength=0.25 nlength=0.25
XSB pa pb vdd vss booster_conv_stretch plength=0.35 nlength=0.35
XSC pb pc vdd vss booster_conv_stretch plength=0.15 nlength=0.15
XPAB pa pab vdd vss booster_conv_inv
XPA2 pab pa2 vdd vss booster_conv_inv
XPBB pb pbb vdd vss booster_conv_inv
XCHR pulse pab chreset_n vdd vss booster_conv_nor2
XCHB chreset_n chreset_b vdd vss booster_conv_inv
XCHD chreset_b chreset vdd vss booster_conv_inv wn=1 wp=2
XSHR pa2 pbb share_n vdd vss booster_conv_nor2
XSHB share_n share_b vdd vss booster_conv_inv
XSHD share_b share vdd vss booster_conv_inv wn=1 wp=2
XCSR up dn pc csreset_n vdd vss booster_conv_nor3
XCSB csreset_n csreset_b vdd vss booster_conv_inv
XCSD csreset_b csreset vdd vss booster_conv_inv wn=1 wp=2
CWCHR chreset vss 4f $ wire estimate, 30 um of met1 to three converters
CWSHR share vss 4f $ wire estimate, 30 um of met1 to three converters
CWCSR csreset vss 4f $ wire estimate, 30 um of met1 to three converters

* FIRE BUFFERS
* The falling edge of fire is held back about 0.6 ns at ss, so that a 1.4 ns replay still
* ends inside a two-period firing at 800 MHz and ss.
XFS fire fire_s vdd vss booster_conv_stretch plength=0.6 nlength=0.6
XIF1 fire_s f1 vdd vss booster_conv_inv wn=1 wp=2
XIF2 f1 f2 vdd vss booster_conv_inv
CWF1 f1 vss 4f $ wire estimate, 30 um of met1 to the ramp and three comparators
CWF2 f2 vss 4f $ wire estimate, 30 um of met1 to three comparators and two gates

* WIDTH LOGIC
* up4 runs from the reference trip to the up trip. It is also gated by fire, because
* the falling ramp releases the up comparator before the reference one. NAND gates
* are used here to avoid the slow PMOS stack of a NOR, which ate short pulses at ss.
XKR1 kref kref_t vdd vss booster_conv_inv
XKU1 kup ku1 vdd vss booster_conv_inv
XKU2 ku1 kup_n vdd vss booster_conv_inv
XKD1 kdn kd1 vdd vss booster_conv_inv
XKD2 kd1 kdn_n vdd vss booster_conv_inv
XWU kref_t kup_n f2 up_vtc_b vdd vss booster_conv_nand3
XWD kref_t kdn_n f2 dn_vtc_b vdd vss booster_conv_nand3
XWUI up_vtc_b up_vtc vdd vss booster_conv_inv
XWDI dn_vtc_b dn_vtc vdd vss booster_conv_inv

* OUTPUT MUX
XBY1 bypass bypass_b vdd vss booster_conv_inv
XBY2 bypass_b bypass_i vdd vss booster_conv_inv
XMU1 up bypass_i mu1 vdd vss booster_conv_nand2
XMU2 up_vtc bypass_b mu2 vdd vss booster_conv_nand2
XMU3 mu1 mu2 mu3 vdd vss booster_conv_nand2
XMD1 dn bypass_i md1 vdd vss booster_conv_nand2
XMD2 dn_vtc bypass_b md2 vdd vss booster_conv_nand2
XMD3 md1 md2 md3 vdd vss booster_conv_nand2
XOU1 mu3 ou1 vdd vss booster_conv_inv
XOU2 ou1 up4 vdd vss booster_conv_inv wn=1 wp=2
XOD1 md3 od1 vdd vss booster_conv_inv
XOD2 od1 dn4 vdd vss booster_conv_inv wn=1 wp=2
CWUP4 up4 vss 5f $ wire estimate, 40 um of met1 to the pump
CWDN4 dn4 vss 5f $ wire estimate, 40 um of met1 to the pump

.ends booster_conv
