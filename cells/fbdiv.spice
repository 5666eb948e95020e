* FEEDBACK DIVIDER, TSPC COUNTER 0 TO N-1

.subckt fbdiv vdd vss ph0 n0 n1 n2 n3 n4 en fb cnt0 cnt1 cnt2 cnt3

* CLOCK BUFFER
Xckin ph0 clkb vdd vss fbdiv_inv wn=0.65 wp=1.3   $ small load on the ring phase
Xckdrv clkb clk vdd vss fbdiv_inv wn=2 wp=4       $ drives six flops, about 30 fF
CWCLK clk vss 8f                                   $ wire estimate, 80 um of met1 across the flops

* TERMINAL COUNT CODE
* Only N = 12 to 16 is decoded. N - 2 is then 1 m2 m1 m0 with m0 = n0,
* m1 = not n1 and m2 = n1 or n4, so n2 and n3 are not needed.
Xn0b n0 n0b vdd vss fbdiv_inv wn=0.42 wp=0.84
Xn1b n1 n1b vdd vss fbdiv_inv wn=0.42 wp=0.84
Xm2b n1 n4 m2b vdd vss fbdiv_nor2 wn=0.42 wp=0.84
Xm2 m2b m2 vdd vss fbdiv_inv wn=0.42 wp=0.84

* TERMINAL COUNT DECODE, ONE CYCLE EARLY
Xeq0 cnt0 c0b n0 n0b eq0 vdd vss fbdiv_xnor
Xeq1 cnt1 c1b n1b n1 eq1 vdd vss fbdiv_xnor
Xeq2 cnt2 c2b m2 m2b eq2 vdd vss fbdiv_xnor
Xrtc cnt3 eq0 eq1 eq2 clk en tcb vdd vss fbdiv_tc
Xtc tcb tc vdd vss fbdiv_inv wn=0.42 wp=0.84

* COUNT REGISTERS
* Each flop holds the complement of its bit, and its first stage forms the
* incremented bit, forced to 0 while tcb is low.
Xr0 c0b tcb clk en c0b vdd vss fbdiv_bit0
Xr1 cnt0 c0b cnt1 c1b tcb clk en c1b vdd vss fbdiv_bit1
Xr2 cnt0 c0b cnt1 c1b cnt2 c2b tcb clk en c2b vdd vss fbdiv_bit2
Xr3 cnt0 cnt1 cnt2 cnt3 tcb clk en c3b vdd vss fbdiv_bit3
Xrfb tc clk en fbb vdd vss fbdiv_dff

* OUTPUT DRIVERS
* The count logic reads cnt from these drivers.
Xo0 c0b cnt0 vdd vss fbdiv_inv wn=1 wp=2
Xo1 c1b cnt1 vdd vss fbdiv_inv wn=1 wp=2
Xo2 c2b cnt2 vdd vss fbdiv_inv wn=1 wp=2
Xo3 c3b cnt3 vdd vss fbdiv_inv wn=1 wp=2
Xofb fbb fb vdd vss fbdiv_inv wn=1 wp=2
CWCNT0 cnt0 vss 10f   $ wire estimate, 100 um of met2 to booster_fire
CWCNT1 cnt1 vss 10f   $ wire estimate, 100 um of met2 to booster_fire
CWCNT2 cnt2 vss 10f   $ wire estimate, 100 um of met2 to booster_fire
CWCNT3 cnt3 vss 10f   $ wire estimate, 100 um of met2 to booster_fire
CWFB fb vss 10f       $ wire estimate, 100 um of met2 to the pfd
.ends fbdiv

* TSPC FLIP-FLOPS, RISING EDGE, CLEARED WHILE EN IS LOW
* q is the registered value of the first-stage node a and is held only by its own
* capacitance while clk is low. Clear pulls q high, which reads as count 0.
.subckt fbdiv_tail a clk en q vdd vss
XMP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 b clk y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 y2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMP4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives about 8 fF of logic
XMP5 q en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clear, static
XMN4 q clk y3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ three in series
XMN5 y3 b y4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 y4 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWQ q vss 2f   $ wire estimate, local logic
.ends fbdiv_tail

* q = not d
.subckt fbdiv_dff d clk en q vdd vss
XMP1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ two in series
XMP2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtail a clk en q vdd vss fbdiv_tail
.ends fbdiv_dff

* q = not (c3 and e0 and e1 and e2)
.subckt fbdiv_tc c3 e0 e1 e2 clk en q vdd vss
XMPC3 x1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE0 x1 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE1 x1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE2 x1 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC a clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNC3 a c3 s1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ four in series
XMNE0 s1 e0 s2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNE1 s2 e1 s3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNE2 s3 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xtail a clk en q vdd vss fbdiv_tail
.ends fbdiv_tc

* q = not (not c0 and tcb)
.subckt fbdiv_bit0 c0b tcb clk en q vdd vss
XMP0 x1 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPT x1 tcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC a clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN0 a c0b s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT s1 tcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail a clk en q vdd vss fbdiv_tail
.ends fbdiv_bit0

* q = not ((c1 xor c0) and tcb)
.subckt fbdiv_bit1 c0 c0b c1 c1b tcb clk en q vdd vss
XMPT x1 tcb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 p1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ three in series
XMP0B p1 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1B x1 c1b p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 x1 c0 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC a clk x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 a c1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0B s1 c0b m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B a c1b s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0 s2 c0 m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT m tcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail a clk en q vdd vss fbdiv_tail
.ends fbdiv_bit1

* q = not ((c2 xor (c1 and c0)) and tcb)
.subckt fbdiv_bit2 c0 c0b c1 c1b c2 c2b tcb clk en q vdd vss
XMPT x1 tcb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 p1 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four in series
XMP1B p2 c1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0B p1 c0b p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2B x1 c2b p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 x1 c1 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 x1 c0 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC a clk x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 a c2 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B s1 c1b m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0B s1 c0b m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B a c2b s2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ four in series
XMN1 s2 c1 s3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMN0 s3 c0 m vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNT m tcb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xtail a clk en q vdd vss fbdiv_tail
.ends fbdiv_bit2

* q = not ((c3 or c2 and c1 and c0) and tcb)
* c3 and c2 c1 c0 are never both high below the terminal count, so or stands in
* for xor.
.subckt fbdiv_bit3 c0 c1 c2 c3 tcb clk en q vdd vss
XMPT x1 tcb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 p1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 x1 c2 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 x1 c1 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 x1 c0 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC a clk x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 a c3 m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 a c2 s1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ four in series
XMN1 s1 c1 s2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMN0 s2 c0 m vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNT m tcb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xtail a clk en q vdd vss fbdiv_tail
.ends fbdiv_bit3

* GATES
* y = c xnor m. The count only switches gates, and the static code is passed.
.subckt fbdiv_xnor c cb m mb y vdd vss
XMN1 y c m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 y cb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 y cb mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 y c mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fbdiv_xnor

.subckt fbdiv_inv a y vdd vss wn=0.65 wp=1.3
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_inv

.subckt fbdiv_nor2 a b y vdd vss wn=0.65 wp=2.6
XMPA s1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_nor2
