* BOOSTER FIRING TIMING, FOUR COUNT TAPS RETIMED ON QUADRATURE PHASES

.subckt booster_fire vdd vss ph0 ph2 ph4 ph6 cnt0 cnt1 cnt2 cnt3
+ tap0_0 tap0_1 tap0_2 tap0_3 tap1_0 tap1_1 tap1_2 tap1_3
+ tap2_0 tap2_1 tap2_2 tap2_3 tap3_0 tap3_1 tap3_2 tap3_3
+ sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 fire

* PHASE BUFFERS
* Every phase pin sees two equal inverters. The retiming copies drive only the
* four matched mux inputs, so the four phases reach the retiming flops with
* the same delay. ph2 and ph6 get a dummy in place of the pipeline copy.
Xrt0 ph0 rb0 vdd vss booster_fire_inv wn=1 wp=2
Xrt2 ph2 rb2 vdd vss booster_fire_inv wn=1 wp=2
Xrt4 ph4 rb4 vdd vss booster_fire_inv wn=1 wp=2
Xrt6 ph6 rb6 vdd vss booster_fire_inv wn=1 wp=2
Xpl0 ph0 pb0 vdd vss booster_fire_inv wn=1 wp=2
Xpl4 ph4 pb4 vdd vss booster_fire_inv wn=1 wp=2
Xdm2 ph2 dummy2 vdd vss booster_fire_inv wn=1 wp=2
Xdm6 ph6 dummy6 vdd vss booster_fire_inv wn=1 wp=2
CWRB0 rb0 vss 6f      $ wire estimate, 60 um of met1 to four slices
CWRB2 rb2 vss 6f      $ wire estimate, 60 um of met1 to four slices
CWRB4 rb4 vss 6f      $ wire estimate, 60 um of met1 to four slices
CWRB6 rb6 vss 6f      $ wire estimate, 60 um of met1 to four slices
CWPB0 pb0 vss 6f      $ wire estimate, 60 um of met1 to four slices
CWPB4 pb4 vss 6f      $ wire estimate, 60 um of met1 to four slices
CWDM2 dummy2 vss 6f   $ matches the pipeline copy
CWDM6 dummy6 vss 6f   $ matches the pipeline copy

* COUNT COMPLEMENTS
Xcb0 cnt0 cntb0 vdd vss booster_fire_inv wn=0.65 wp=1.3
Xcb1 cnt1 cntb1 vdd vss booster_fire_inv wn=0.65 wp=1.3
Xcb2 cnt2 cntb2 vdd vss booster_fire_inv wn=0.65 wp=1.3
Xcb3 cnt3 cntb3 vdd vss booster_fire_inv wn=0.65 wp=1.3

* SLICES
Xs0 vdd vss cnt0 cnt1 cnt2 cnt3 cntb0 cntb1 cntb2 cntb3 tap0_0 tap0_1 tap0_2 tap0_3 vss vss
+ rb0 rb2 rb4 rb6 pb0 pb4 hitb0 booster_fire_slice
Xs1 vdd vss cnt0 cnt1 cnt2 cnt3 cntb0 cntb1 cntb2 cntb3 tap1_0 tap1_1 tap1_2 tap1_3 sel1_0 sel1_1
+ rb0 rb2 rb4 rb6 pb0 pb4 hitb1 booster_fire_slice
Xs2 vdd vss cnt0 cnt1 cnt2 cnt3 cntb0 cntb1 cntb2 cntb3 tap2_0 tap2_1 tap2_2 tap2_3 sel2_0 sel2_1
+ rb0 rb2 rb4 rb6 pb0 pb4 hitb2 booster_fire_slice
Xs3 vdd vss cnt0 cnt1 cnt2 cnt3 cntb0 cntb1 cntb2 cntb3 tap3_0 tap3_1 tap3_2 tap3_3 sel3_0 sel3_1
+ rb0 rb2 rb4 rb6 pb0 pb4 hitb3 booster_fire_slice

* FIRE OR
* Balanced gates keep every slice at the same stack position on the rising
* edge of fire. A plain NAND4 here left 55 ps of spacing error from the input
* position alone.
Xor01 hitb0 hitb1 hit01 vdd vss booster_fire_bnand2
Xor23 hitb2 hitb3 hit23 vdd vss booster_fire_bnand2
Xor hit01 hit23 anyhit vdd vss booster_fire_bnor2
CWH01 hit01 vss 2f   $ wire estimate, local
CWH23 hit23 vss 2f   $ wire estimate, local
CWANY anyhit vss 2f   $ wire estimate, local
Xfo anyhit fire vdd vss booster_fire_inv wn=2 wp=4   $ drives booster_conv
CWFIRE fire vss 10f   $ wire estimate, 100 um of met2 to booster_conv
.ends booster_fire

* ONE FIRING: COMPARE, TWO PIPELINE FLOPS, RETIME AND STRETCH
.subckt booster_fire_slice vdd vss c0 c1 c2 c3 cb0 cb1 cb2 cb3 t0 t1 t2 t3 s0 s1
+ rb0 rb2 rb4 rb6 pb0 pb4 hitb

* TAP COMPARE
Xtb0 t0 tb0 vdd vss booster_fire_inv wn=0.42 wp=0.84
Xtb1 t1 tb1 vdd vss booster_fire_inv wn=0.42 wp=0.84
Xtb2 t2 tb2 vdd vss booster_fire_inv wn=0.42 wp=0.84
Xtb3 t3 tb3 vdd vss booster_fire_inv wn=0.42 wp=0.84
Xeq0 c0 tb0 cb0 t0 eq0 vdd vss booster_fire_aoi22 wn=0.65 wp=1.3
Xeq1 c1 tb1 cb1 t1 eq1 vdd vss booster_fire_aoi22 wn=0.65 wp=1.3
Xeq2 c2 tb2 cb2 t2 eq2 vdd vss booster_fire_aoi22 wn=0.65 wp=1.3
Xeq3 c3 tb3 cb3 t3 eq3 vdd vss booster_fire_aoi22 wn=0.65 wp=1.3
Xmatchb eq0 eq1 eq2 eq3 matchb vdd vss booster_fire_nand4 wn=2 wp=1
Xmatch matchb match vdd vss booster_fire_inv wn=0.65 wp=1.3

* SELECT DECODE
Xs0b s0 s0b vdd vss booster_fire_inv wn=0.42 wp=0.84
Xs1b s1 s1b vdd vss booster_fire_inv wn=0.42 wp=0.84
Xe0 s1 s0 e0 vdd vss booster_fire_nor2 wn=0.42 wp=0.84
Xe1 s1 s0b e1 vdd vss booster_fire_nor2 wn=0.42 wp=0.84
Xe2 s1b s0 e2 vdd vss booster_fire_nor2 wn=0.42 wp=0.84
Xe3 s1b s0b e3 vdd vss booster_fire_nor2 wn=0.42 wp=0.84
Xe0b e0 e0b vdd vss booster_fire_inv wn=0.42 wp=0.84
Xe1b e1 e1b vdd vss booster_fire_inv wn=0.42 wp=0.84
Xe2b e2 e2b vdd vss booster_fire_inv wn=0.42 wp=0.84
Xe3b e3 e3b vdd vss booster_fire_inv wn=0.42 wp=0.84

* PIPELINE CLOCKS
* The first flop is clocked through an always-on gate matching the second
* flop's mux, to keep the two ph0 clocks aligned when sel is 2 or 3.
Xg1 pb0 ck1b vdd vss vdd vss booster_fire_tg
Xck1 ck1b ck1 vdd vss booster_fire_inv wn=1 wp=2
Xg2a pb4 ck2b s1b s1 vdd vss booster_fire_tg
Xg2b pb0 ck2b s1 s1b vdd vss booster_fire_tg
Xck2 ck2b ck2 vdd vss booster_fire_inv wn=1 wp=2
CWCK1 ck1 vss 2f   $ wire estimate, local
CWCK2 ck2 vss 2f   $ wire estimate, local

* RETIMING PHASE SELECT
Xg3a rb0 ck3b e0 e0b vdd vss booster_fire_tg
Xg3b rb2 ck3b e1 e1b vdd vss booster_fire_tg
Xg3c rb4 ck3b e2 e2b vdd vss booster_fire_tg
Xg3d rb6 ck3b e3 e3b vdd vss booster_fire_tg
CWCK3B ck3b vss 2f   $ wire estimate, mux node
Xck3 ck3b ck3 vdd vss booster_fire_inv wn=1.3 wp=2.6
CWCK3 ck3 vss 3f     $ wire estimate, local

* FLOPS
Xr1 match ck1 q1 vdd vss booster_fire_dff
Xr2 q1 ck2 q2 vdd vss booster_fire_dff
Xr3 q2 ck3 q3 vdd vss booster_fire_dff
Xr4 q3 ck3 q4 vdd vss booster_fire_dff

* TWO-PERIOD PULSE
Xhit q3 q4 hitb vdd vss booster_fire_nor2 wn=1 wp=2
CWHIT hitb vss 4f   $ wire estimate, 40 um of met1 to the OR
.ends booster_fire_slice

* TSPC FLIP-FLOP, RISING EDGE
.subckt booster_fire_dff d clk q vdd vss
XMP1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ two in series
XMP2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

XMP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 b clk y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 y2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMP4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN5 y3 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
CWQB qb vss 1f   $ wire estimate, local

XMP6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMN7 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
CWQ q vss 2f     $ wire estimate, local
.ends booster_fire_dff

* GATES
* Each input of the balanced gates drives one device in each series position.
.subckt booster_fire_bnand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNA1 y a s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNB1 s1 b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNB2 y b s2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNA2 s2 a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends booster_fire_bnand2

.subckt booster_fire_bnor2 a b y vdd vss
XMPA1 s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPB1 y b s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPB2 s2 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPA2 y a s2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends booster_fire_bnor2

.subckt booster_fire_tg a y on onb vdd vss
XMN a on y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP a onb y vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends booster_fire_tg

.subckt booster_fire_inv a y vdd vss wn=0.65 wp=1.3
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends booster_fire_inv

.subckt booster_fire_nor2 a b y vdd vss wn=0.65 wp=2.6
XMPA s1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends booster_fire_nor2

.subckt booster_fire_nand4 a b c d y vdd vss wn=2 wp=1
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPD y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC s2 c s3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMND s3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends booster_fire_nand4

* y = not (a1 and a2 or b1 and b2), an xnor with both polarities at hand
.subckt booster_fire_aoi22 a1 a2 b1 b2 y vdd vss wn=0.65 wp=1.3
XMPA1 s1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPA2 s1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB1 y b1 s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB2 y b2 s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA1 y a1 sa vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNA2 sa a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB1 y b1 sb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB2 sb b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends booster_fire_aoi22
