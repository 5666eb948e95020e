* FEEDBACK DIVIDER, TSPC COUNTER 0 TO N-1

.subckt fbdiv vdd vss ph0 n0 n1 n2 n3 n4 en fb cnt0 cnt1 cnt2 cnt3

* CLOCK AND ENABLE BUFFERS
Xckin ph0 clkb vdd vss fbdiv_inv wn=0.65 wp=1.3   $ small load on the ring phase
Xckdrv clkb clk vdd vss fbdiv_inv wn=2 wp=4       $ drives six flops, about 35 fF
CWCLK clk vss 8f                                   $ wire estimate, 80 um of met1 across the flops
Xenin en enb vdd vss fbdiv_inv wn=0.42 wp=0.84
Xendrv enb enr vdd vss fbdiv_inv wn=1 wp=2

* TERMINAL COUNT CODE
* Only N = 12 to 16 is decoded. N - 2 is then 1 m2 m1 m0 with m0 = n0,
* m1 = not n1 or n4, m2 = n1 or n4, so n2 and n3 are not needed.
Xn4inv n4 n4b vdd vss fbdiv_inv wn=0.42 wp=0.84
Xm0b n0 m0b vdd vss fbdiv_inv wn=0.42 wp=0.84
Xm1 n1 n4b m1 vdd vss fbdiv_nand2 wn=0.42 wp=0.84
Xm1b m1 m1b vdd vss fbdiv_inv wn=0.42 wp=0.84
Xm2b n1 n4 m2b vdd vss fbdiv_nor2 wn=0.42 wp=0.84
Xm2 m2b m2 vdd vss fbdiv_inv wn=0.42 wp=0.84

* TERMINAL COUNT DECODE, ONE CYCLE EARLY
Xeq0 c0 m0b c0b n0 eq0 vdd vss fbdiv_aoi22 wn=1 wp=2
Xeq1 c1 m1b c1b m1 eq1 vdd vss fbdiv_aoi22 wn=1 wp=2
Xeq2 c2 m2b c2b m2 eq2 vdd vss fbdiv_aoi22 wn=1 wp=2
Xtcn c3 eq2 eq1 eq0 tcn vdd vss fbdiv_nand4 wn=2 wp=1
Xtcd tcn tcd vdd vss fbdiv_inv wn=0.65 wp=1.3

* NEXT COUNT
Xd0 c0 tc d0 vdd vss fbdiv_nor2 wn=0.65 wp=2.6

Xx1 c1 c0b c1b c0 x1 vdd vss fbdiv_aoi22 wn=1 wp=2
Xd1 x1 tc d1 vdd vss fbdiv_nor2 wn=0.65 wp=2.6

Xk01 c0b c1b k01 vdd vss fbdiv_nor2 wn=0.65 wp=2.6
Xk01b c0 c1 k01b vdd vss fbdiv_nand2 wn=1.3 wp=1.3
Xx2 c2 k01b c2b k01 x2 vdd vss fbdiv_aoi22 wn=1 wp=2
Xd2 x2 tc d2 vdd vss fbdiv_nor2 wn=0.65 wp=2.6

Xk012 c0b c1b c2b k012 vdd vss fbdiv_nor3 wn=0.65 wp=3.9
Xk012b c0 c1 c2 k012b vdd vss fbdiv_nand3 wn=2 wp=1.3
Xx3 c3 k012b c3b k012 x3 vdd vss fbdiv_aoi22 wn=1 wp=2
Xd3 x3 tc d3 vdd vss fbdiv_nor2 wn=0.65 wp=2.6

* REGISTERS
Xr0 d0 clk enr c0 c0b vdd vss fbdiv_dff
Xr1 d1 clk enr c1 c1b vdd vss fbdiv_dff
Xr2 d2 clk enr c2 c2b vdd vss fbdiv_dff
Xr3 d3 clk enr c3 c3b vdd vss fbdiv_dff
Xrtc tcd clk enr tc tcb vdd vss fbdiv_dff
Xrfb tc clk enr fbq fbb vdd vss fbdiv_dff

* OUTPUT DRIVERS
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

* TSPC FLIP-FLOP, RISING EDGE, CLEARED WHILE EN IS LOW
* q and qb are both used by the count logic. qb is the dynamic output node
* and is held only by its own capacitance while clk is low.
.subckt fbdiv_dff d clk en q qb vdd vss
XMP1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ two in series, set up within 100 ps at ss
XMP2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

XMP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 b clk y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 y2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMP4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ drives about 8 fF of logic
XMP5 qb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clear, static
XMN4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ three in series
XMN5 y3 b y4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 y4 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWQB qb vss 2f   $ wire estimate, local logic

XMP6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMN7 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
CWQ q vss 2f     $ wire estimate, local logic
.ends fbdiv_dff

* GATES
.subckt fbdiv_inv a y vdd vss wn=0.65 wp=1.3
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_inv

.subckt fbdiv_nand2 a b y vdd vss wn=1 wp=1
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB s1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_nand2

.subckt fbdiv_nand3 a b c y vdd vss wn=1.5 wp=1
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC s2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_nand3

.subckt fbdiv_nand4 a b c d y vdd vss wn=2 wp=1
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPD y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC s2 c s3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMND s3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_nand4

.subckt fbdiv_nor2 a b y vdd vss wn=0.65 wp=2.6
XMPA s1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_nor2

.subckt fbdiv_nor3 a b c y vdd vss wn=0.65 wp=3.9
XMPA s1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB s2 b s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c s2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_nor3

* y = not (a1 and a2 or b1 and b2), used as xor and xnor with both polarities at hand
.subckt fbdiv_aoi22 a1 a2 b1 b2 y vdd vss wn=1 wp=2
XMPA1 s1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPA2 s1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB1 y b1 s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB2 y b2 s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA1 y a1 sa vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNA2 sa a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB1 y b1 sb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB2 sb b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fbdiv_aoi22
