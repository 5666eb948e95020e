* BOOSTER FIRING TIMING, FOUR COUNT TAPS RETIMED ON QUADRATURE PHASES

.subckt booster_fire vdd vss ph0 ph2 ph4 ph6 cnt0 cnt1 cnt2 cnt3
+ tap0_0 tap0_1 tap0_2 tap0_3 tap1_0 tap1_1 tap1_2 tap1_3
+ tap2_0 tap2_1 tap2_2 tap2_3 tap3_0 tap3_1 tap3_2 tap3_3
+ sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 fire

* PIPELINE CLOCKS
* Every phase pin drives one retiming flop and one equal inverter. The inverters
* give the pipeline clocks from the opposite phase, so clk0 rises with ph0.
Xck0 ph4 clk0 vdd vss booster_fire_inv wn=1 wp=2   $ five flops
Xck4 ph0 clk4 vdd vss booster_fire_inv wn=1 wp=2   $ two flops
Xck6 ph2 clk6 vdd vss booster_fire_inv wn=1 wp=2   $ one flop
Xdum ph6 dummy vdd vss booster_fire_inv wn=1 wp=2  $ load match for ph6
CWCK0 clk0 vss 6f    $ wire estimate, 60 um of met1
CWCK4 clk4 vss 4f    $ wire estimate, 40 um of met1
CWCK6 clk6 vss 3f    $ wire estimate, 30 um of met1
CWDUM dummy vss 3f   $ wire estimate, stub

* COUNT COMPLEMENTS
Xcb0 cnt0 cntb0 vdd vss booster_fire_inv wn=0.65 wp=1.3
Xcb1 cnt1 cntb1 vdd vss booster_fire_inv wn=0.65 wp=1.3
Xcb2 cnt2 cntb2 vdd vss booster_fire_inv wn=0.65 wp=1.3
Xcb3 cnt3 cntb3 vdd vss booster_fire_inv wn=0.65 wp=1.3
CWCB0 cntb0 vss 4f   $ wire estimate, 40 um of met1 to four compares
CWCB1 cntb1 vss 4f   $ wire estimate, 40 um of met1 to four compares
CWCB2 cntb2 vss 4f   $ wire estimate, 40 um of met1 to four compares
CWCB3 cntb3 vss 4f   $ wire estimate, 40 um of met1 to four compares

* TAP COMPARE
Xeq0 cntb0 cntb1 cntb2 cntb3 cnt0 cnt1 cnt2 cnt3 tap0_0 tap0_1 tap0_2 tap0_3 match0
+ vdd vss booster_fire_compare
Xeq1 cntb0 cntb1 cntb2 cntb3 cnt0 cnt1 cnt2 cnt3 tap1_0 tap1_1 tap1_2 tap1_3 match1
+ vdd vss booster_fire_compare
Xeq2 cntb0 cntb1 cntb2 cntb3 cnt0 cnt1 cnt2 cnt3 tap2_0 tap2_1 tap2_2 tap2_3 match2
+ vdd vss booster_fire_compare
Xeq3 cntb0 cntb1 cntb2 cntb3 cnt0 cnt1 cnt2 cnt3 tap3_0 tap3_1 tap3_2 tap3_3 match3
+ vdd vss booster_fire_compare

* FIRST STAGE ON PH0
* anyb is low for the period after a match, and code holds the inverted sel of
* the slice that matched, slice 0 included.
Xany match0 match1 match2 match3 clk0 anyb vdd vss booster_fire_none
Xanyd anyb clk0 anyd vdd vss booster_fire_dff
Xanyi anyb any vdd vss booster_fire_inv wn=0.42 wp=0.84
Xcode0 match0 match1 match2 match3 sel0_0 sel1_0 sel2_0 sel3_0 clk0 codeb0 vdd vss booster_fire_code
Xcode1 match0 match1 match2 match3 sel0_1 sel1_1 sel2_1 sel3_1 clk0 codeb1 vdd vss booster_fire_code
Xc0 codeb0 code0 vdd vss booster_fire_inv wn=0.42 wp=0.84
Xc1 codeb1 code1 vdd vss booster_fire_inv wn=0.42 wp=0.84
CWANY any vss 2f       $ wire estimate, local
CWANYB anyb vss 2f     $ wire estimate, local
CWANYD anyd vss 3f     $ wire estimate, 30 um of met1 to four flops
CWCODE0 code0 vss 3f   $ wire estimate, 30 um of met1
CWCODE1 code1 vss 3f   $ wire estimate, 30 um of met1

* SECOND STAGE, ONE FLOP PER RETIMING PHASE
* Each flop sets on the code of its own phase and holds for a second period while
* anyd and its own retimed output are both high. This gives the two-period firing
* without a stretch flop. Code bits set only with a match, so phases 1 to 3 skip any.
Xs0 any codeb1 codeb0 anyd fire0 clk4 stage0 vdd vss booster_fire_hold3
Xs1 codeb1 code0 anyd fire1 clk4 stage1 vdd vss booster_fire_hold2
Xs2 code1 codeb0 anyd fire2 clk6 stage2 vdd vss booster_fire_hold2
Xs3 code1 code0 anyd fire3 clk0 stage3 vdd vss booster_fire_hold2

* RETIMING
Xr0 stage0 ph0 fire0 vdd vss booster_fire_dff
Xr1 stage1 ph2 fire1 vdd vss booster_fire_dff
Xr2 stage2 ph4 fire2 vdd vss booster_fire_dff
Xr3 stage3 ph6 fire3 vdd vss booster_fire_dff
CWF0 fire0 vss 4f   $ wire estimate, 40 um of met1 to the OR
CWF1 fire1 vss 4f   $ wire estimate, 40 um of met1 to the OR
CWF2 fire2 vss 4f   $ wire estimate, 40 um of met1 to the OR
CWF3 fire3 vss 4f   $ wire estimate, 40 um of met1 to the OR

* FIRE OR
* Balanced gates keep every phase at the same stack position on the rising edge
* of fire. A plain NAND4 here once left 55 ps of spacing error.
Xor01 fire0 fire1 none01 vdd vss booster_fire_bnor2
Xor23 fire2 fire3 none23 vdd vss booster_fire_bnor2
Xor none01 none23 fire vdd vss booster_fire_bnand2 wn=1.5 wp=3   $ drives booster_conv
CWN01 none01 vss 2f   $ wire estimate, local
CWN23 none23 vss 2f   $ wire estimate, local
CWFIRE fire vss 10f   $ wire estimate, 100 um of met2 to booster_conv
.ends booster_fire

* EQUALITY OF THE COUNT WITH A STATIC TAP
* The literals are fed with the count complement, so each is high on a mismatch.
.subckt booster_fire_compare cb0 cb1 cb2 cb3 c0 c1 c2 c3 t0 t1 t2 t3 match vdd vss
Xbit0 cb0 c0 t0 ne0 vdd vss booster_fire_xnor
Xbit1 cb1 c1 t1 ne1 vdd vss booster_fire_xnor
Xbit2 cb2 c2 t2 ne2 vdd vss booster_fire_xnor
Xbit3 cb3 c3 t3 ne3 vdd vss booster_fire_xnor

XMP0 s1 ne0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ four in series, a full period to settle
XMP1 s2 ne1 s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP2 s3 ne2 s2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP3 match ne3 s3 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMN0 match ne0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 match ne1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 match ne2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 match ne3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWM match vss 2f   $ wire estimate, local
.ends booster_fire_compare

* y = c xnor t, full swing
* The tap pin is a source here as well as a gate, so it must be driven, and the
* 4-transistor form needs no tap complement.
.subckt booster_fire_xnor c cb t y vdd vss
XMN1 y t c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 y c t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 y t cb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 y cb t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends booster_fire_xnor

* TSPC FLIP-FLOPS, RISING EDGE
* q is the registered value of the first-stage node a, so each flop below differs
* only in the gate that forms a. q is dynamic while clk is low.
.subckt booster_fire_tail a clk q vdd vss
XMP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 b clk y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 y2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMP4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN4 q clk y3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN5 y3 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
CWQ q vss 1f   $ wire estimate, local
.ends booster_fire_tail

* q = not d
.subckt booster_fire_dff d clk q vdd vss
XMP1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ two in series
XMP2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtail a clk q vdd vss booster_fire_tail
.ends booster_fire_dff

* q = not (m0 or m1 or m2 or m3)
.subckt booster_fire_none m0 m1 m2 m3 clk q vdd vss
XMP0 x1 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ five in series with clk
XMP1 x2 m1 x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 x3 m2 x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 x4 m3 x3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC a clk x4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0 a m0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN1 a m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2 a m2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN3 a m3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtail a clk q vdd vss booster_fire_tail
.ends booster_fire_none

* q = not (m0 and s0 or m1 and s1 or m2 and s2 or m3 and s3)
.subckt booster_fire_code m0 m1 m2 m3 s0 s1 s2 s3 clk q vdd vss
XMPM0 x0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ five in series with clk, as in booster_fire_none
XMPS0 x0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPM1 x1 m1 x0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPS1 x1 s1 x0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPM2 x2 m2 x1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPS2 x2 s2 x1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPM3 x3 m3 x2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPS3 x3 s3 x2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPC a clk x3 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNM0 a m0 y0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNS0 y0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNM1 a m1 y1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNS1 y1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNM2 a m2 y2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNS2 y2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNM3 a m3 y3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNS3 y3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtail a clk q vdd vss booster_fire_tail
.ends booster_fire_code

* q = not (i0 and i1 and i2 or h and r)
.subckt booster_fire_hold3 i0 i1 i2 h r clk q vdd vss
XMPI0 x1 i0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI1 x1 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI2 x1 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH x2 h x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR x2 r x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC a clk x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI0 a i0 y1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI1 y1 i1 y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 y2 i2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNH a h y3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNR y3 r vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtail a clk q vdd vss booster_fire_tail
.ends booster_fire_hold3

* q = not (i0 and i1 or h and r)
.subckt booster_fire_hold2 i0 i1 h r clk q vdd vss
XMPI0 x1 i0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI1 x1 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH x2 h x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR x2 r x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC a clk x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI0 a i0 y1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNI1 y1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNH a h y3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNR y3 r vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtail a clk q vdd vss booster_fire_tail
.ends booster_fire_hold2

* GATES
* Each input of the balanced gates drives one device in each series position.
.subckt booster_fire_bnor2 a b y vdd vss
XMPA1 s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPB1 y b s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPB2 s2 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPA2 y a s2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends booster_fire_bnor2

.subckt booster_fire_bnand2 a b y vdd vss wn=0.65 wp=1.5
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA1 y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB1 s1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB2 y b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNA2 s2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends booster_fire_bnand2

.subckt booster_fire_inv a y vdd vss wn=0.65 wp=1.3
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends booster_fire_inv
