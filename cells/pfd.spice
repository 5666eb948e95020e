* LOGIC GATES
.subckt pfd_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for the hole mobility
.ends pfd_inv

.subckt pfd_inv2 a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_inv2

.subckt pfd_drive a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF plus wire in about 30 ps
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_drive

.subckt pfd_nand2 a b y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four gates of both sides
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_nor2

* Both PMOS stacks are present with the inputs swapped, so that either input arriving last sees the same delay
.subckt pfd_nor2sym a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 n2 b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 y a n2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_nor2sym

* Long-channel inverter of the reset delay
.subckt pfd_slow a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_slow

.subckt pfd_nand3 a b c y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand3

* Transmission gate that stands in for one inverter delay on the complement path
.subckt pfd_pass a y vdd vss
XMN y vdd a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP y vss a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_pass

* One side of the detector: falling-edge NAND flip-flop on the inverted clock
.subckt pfd_side clk rst q qb set mem vdd vss
XI0 clk clkb vdd vss pfd_inv
XG1 clkb hold set vdd vss pfd_nand2
XG2 set latch mem vdd vss pfd_nand2
XG3 mem rst latch vdd vss pfd_nand2
XG4 set mem rst hold vdd vss pfd_nand3
CWH hold vss 1.5f $ wire estimate, 15 um of met1
CWS set vss 2f $ wire estimate, 20 um of met1 to the reset gate
CWM mem vss 2f $ wire estimate, 20 um of met1 to the reset gate

* OUTPUTS
* The first two stages are twice the inverter, so that the output has risen well before the reset arrives
XI1 hold active vdd vss pfd_inv2
XI2 active activeb vdd vss pfd_inv2
XD1 activeb q vdd vss pfd_drive
XT1 active passed vdd vss pfd_pass
XD2 passed qb vdd vss pfd_drive
CWQ q vss 5f $ wire estimate, 50 um of met2 to booster_conv
CWQB qb vss 5f $ wire estimate, 50 um of met2 to booster_conv
.ends pfd_side

.subckt pfd vdd vss ref fb en up upb dn dnb
XUP ref rstd up upb upset upmem vdd vss pfd_side
XDN fb rstd dn dnb dnset dnmem vdd vss pfd_side

* RESET
* Each side is combined on its own NAND2 first, and the NOR is symmetric, to keep the up and dn reset paths equal
XG9 upset upmem upboth vdd vss pfd_nand2
XG10 dnset dnmem dnboth vdd vss pfd_nand2
XG11 upboth dnboth rst vdd vss pfd_nor2sym
XG12 rstlate enb rstd vdd vss pfd_nor2
XEN en enb vdd vss pfd_inv
* Two long-channel inverters hold the reset back by about 150 ps (tt), so that it reaches both
* sides after the later one's output has risen. Both pulses then end alike whatever the error, and
* the narrower pulse is no longer shortened near zero error
XRD1 rst rstmid vdd vss pfd_slow
XRD2 rstmid rstlate vdd vss pfd_slow
CWB1 upboth vss 1f $ wire estimate, 10 um of met1
CWB2 dnboth vss 1f $ wire estimate, 10 um of met1
CWR rst vss 1f $ wire estimate, 10 um of met1
CWRM rstmid vss 1f $ wire estimate, 10 um of met1
CWRL rstlate vss 1f $ wire estimate, 10 um of met1
CWEN enb vss 1f $ wire estimate, 10 um of met1
CWRD rstd vss 3f $ wire estimate, 30 um of met1 to both sides
.ends pfd
