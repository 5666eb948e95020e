* LOGIC CELLS

.subckt booster_seq_inv a y vdd vss wn=0.5 wp=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends booster_seq_inv

.subckt booster_seq_nor2 a b y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends booster_seq_nor2

.subckt booster_seq_nor3 a b c y vdd vss
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends booster_seq_nor3

.subckt booster_seq_nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends booster_seq_nand2

.subckt booster_seq_nand3 a b c y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends booster_seq_nand3

* Rising edges pass in two fast gates, falling edges are held back by the
* long-channel devices, so a 0.1 ns input pulse is never swallowed.
.subckt booster_seq_stretch a y vdd vss plength=1 nlength=1
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={plength} ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1 x a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={nlength} ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends booster_seq_stretch

* SEQUENCE AND WIDTH LOGIC

.subckt booster_seq vdd vss up dn fire bypass up4 dn4 up_s up_sb dn_s dn_sb csreset chreset share f1 f2 kref kup kdn

* The nets to booster_conv carry their wire loads at the level that places both cells.

* INPUT BUFFERS
XIU1 up u1 vdd vss booster_seq_inv
XIU2 u1 u2 vdd vss booster_seq_inv
XIU3 u2 up_sb vdd vss booster_seq_inv
XIU4 up_sb up_s vdd vss booster_seq_inv
XID1 dn d1 vdd vss booster_seq_inv
XID2 d1 d2 vdd vss booster_seq_inv
XID3 d2 dn_sb vdd vss booster_seq_inv
XID4 dn_sb dn_s vdd vss booster_seq_inv

* SEQUENCE
* After the pulse ends: Ch reset (pulse to pa), then share (pa to pb), then Cs reset from pc on.
* Ch holds through the next detector pulse and is reset to vss only after it, so a late
* last firing still reads its own sample. A switch to vss settles in the 0.28 ns window,
* where the 0.12 V reset level could not.
XPN up dn pulseb vdd vss booster_seq_nor2
XPI pulseb pulse vdd vss booster_seq_inv
XSA pulse pa vdd vss booster_seq_stretch plength=0.25 nlength=0.25
XSB pa pb vdd vss booster_seq_stretch plength=0.45 nlength=0.45 $ share window: with the drawn share line (10 fF) at ss, 0.35 left Cs 4 % short of sharing
XSC pb pc vdd vss booster_seq_stretch plength=0.15 nlength=0.15
XPAB pa pab vdd vss booster_seq_inv
XPA2 pab pa2 vdd vss booster_seq_inv
XPBB pb pbb vdd vss booster_seq_inv
XCHR pulse pab chreset_n vdd vss booster_seq_nor2
XCHB chreset_n chreset_b vdd vss booster_seq_inv
XCHD chreset_b chreset vdd vss booster_seq_inv wn=1 wp=2
XSHR pa2 pbb share_n vdd vss booster_seq_nor2
XSHB share_n share_b vdd vss booster_seq_inv
XSHD share_b share vdd vss booster_seq_inv wn=1 wp=2
XCSR up dn pc csreset_n vdd vss booster_seq_nor3
XCSB csreset_n csreset_b vdd vss booster_seq_inv
XCSD csreset_b csreset vdd vss booster_seq_inv wn=1 wp=2

* FIRE BUFFERS
* The falling edge of fire is held back about 0.6 ns at ss, so that a 1.4 ns replay still
* ends inside a two-period firing at 800 MHz and ss.
XFS fire fire_s vdd vss booster_seq_stretch plength=0.6 nlength=0.6
XIF1 fire_s f1 vdd vss booster_seq_inv wn=2 wp=4 $ f1 starts the ramp: the drawn f1 line carries 25 fF, and wn=1 started it late enough to cost 0.13 ns of trip margin at ss
XIF2 f1 f2 vdd vss booster_seq_inv

* WIDTH LOGIC
* up4 runs from the reference trip to the up trip. It is also gated by fire, because
* the falling ramp releases the up comparator before the reference one. NAND gates
* are used here to avoid the slow PMOS stack of a NOR, which ate short pulses at ss.
XKR1 kref kref_t vdd vss booster_seq_inv
XKU1 kup ku1 vdd vss booster_seq_inv
XKU2 ku1 kup_n vdd vss booster_seq_inv
XKD1 kdn kd1 vdd vss booster_seq_inv
XKD2 kd1 kdn_n vdd vss booster_seq_inv
XWU kref_t kup_n f2 up_vtc_b vdd vss booster_seq_nand3
XWD kref_t kdn_n f2 dn_vtc_b vdd vss booster_seq_nand3
XWUI up_vtc_b up_vtc vdd vss booster_seq_inv
XWDI dn_vtc_b dn_vtc vdd vss booster_seq_inv

* OUTPUT MUX
XBY1 bypass bypass_b vdd vss booster_seq_inv
XBY2 bypass_b bypass_i vdd vss booster_seq_inv
XMU1 up bypass_i mu1 vdd vss booster_seq_nand2
XMU2 up_vtc bypass_b mu2 vdd vss booster_seq_nand2
XMU3 mu1 mu2 mu3 vdd vss booster_seq_nand2
XMD1 dn bypass_i md1 vdd vss booster_seq_nand2
XMD2 dn_vtc bypass_b md2 vdd vss booster_seq_nand2
XMD3 md1 md2 md3 vdd vss booster_seq_nand2
XOU1 mu3 ou1 vdd vss booster_seq_inv
XOU2 ou1 up4 vdd vss booster_seq_inv wn=1 wp=2
XOD1 md3 od1 vdd vss booster_seq_inv
XOD2 od1 dn4 vdd vss booster_seq_inv wn=1 wp=2
CWUP4 up4 vss 5f $ wire estimate, 40 um of met1 to the pump
CWDN4 dn4 vss 5f $ wire estimate, 40 um of met1 to the pump

.ends booster_seq
