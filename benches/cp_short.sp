cp bench: net charge of equal short up and dn pulses in quarter mode
.include ../cells/cp.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF gref 0 10u
XBPD gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBPO ibn gref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CONTROLS, quarter mode at gain code 12
VEN en 0 {vdd}
VQ quarter 0 {vdd}
VG0 gain0 0 0
VG1 gain1 0 0
VG2 gain2 0 {vdd}
VG3 gain3 0 {vdd}

* EQUAL PULSES
* 60 ps flat and 80 ps edges, about 140 ps at half supply, like the booster's firings in lock
.param wp=60p
VUP ups 0 PULSE(0 {vdd} 2n 80p 80p {wp} 5n)
RUP ups up 200
VDN dns 0 PULSE(0 {vdd} 2n 80p 80p {wp} 5n)
RDN dns dn 200
CUP up 0 16f
CDN dn 0 16f

* OUTPUT
VCTL vctrl 0 {vdd/2}
XCP vdd 0 up dn en quarter gain0 gain1 gain2 gain3 vctrl ibn cp

.control
op
let vs = v(vdd)
let top = vs - 0.35
let mid = vs / 2
set top = "$&top"
set mid = "$&mid"
* Four firings per run. The net charge per firing over 6 uA is printed in ps.
foreach point 0.35 $mid $top
  alter vctl dc = $point
  tran 5p 23n 0 10p
  meas tran q integ vctl#branch from=3n to=23n
  let per = q / 4 / 6e-6 * 1e12
  echo "eq_$point = $&per"
end
* WIDER PULSES
alterparam wp = 160p
reset
foreach point 0.35 $mid $top
  alter vctl dc = $point
  tran 5p 23n 0 10p
  meas tran q integ vctl#branch from=3n to=23n
  let per = q / 4 / 6e-6 * 1e12
  echo "eq_wide_$point = $&per"
end
.endc
.end
