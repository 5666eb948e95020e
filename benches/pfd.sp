pfd bench: pulse widths against the fb offset, reset delay
.include ../cells/pfd.spice

* SUPPLY AND CLOCKS
VDD vdd 0 {vdd}
VSS vss 0 0
VEN ens vss {vdd}
REN ens en 200
VREF refs vss PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
VFBm1000 fbsm1000 vss PULSE(0 {vdd} 4n 100p 100p 9.9n 20n)
VFBm500 fbsm500 vss PULSE(0 {vdd} 4.5n 100p 100p 9.9n 20n)
VFBm100 fbsm100 vss PULSE(0 {vdd} 4.9n 100p 100p 9.9n 20n)
VFB0 fbs0 vss PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
VFBp100 fbsp100 vss PULSE(0 {vdd} 5.1n 100p 100p 9.9n 20n)
VFBp500 fbsp500 vss PULSE(0 {vdd} 5.5n 100p 100p 9.9n 20n)
VFBp1000 fbsp1000 vss PULSE(0 {vdd} 6n 100p 100p 9.9n 20n)

* DETECTORS, ONE PER OFFSET
RREFm1000 refs refm1000 200
RFBm1000 fbsm1000 fbm1000 200
XPFDm1000 vdd vss refm1000 fbm1000 en upm1000 upbm1000 dnm1000 dnbm1000 pfd
CCONVupm1000 upm1000 vss 10f $ booster_conv input
CCONVupbm1000 upbm1000 vss 10f $ booster_conv input
CCONVdnm1000 dnm1000 vss 10f $ booster_conv input
CCONVdnbm1000 dnbm1000 vss 10f $ booster_conv input
RREFm500 refs refm500 200
RFBm500 fbsm500 fbm500 200
XPFDm500 vdd vss refm500 fbm500 en upm500 upbm500 dnm500 dnbm500 pfd
CCONVupm500 upm500 vss 10f $ booster_conv input
CCONVupbm500 upbm500 vss 10f $ booster_conv input
CCONVdnm500 dnm500 vss 10f $ booster_conv input
CCONVdnbm500 dnbm500 vss 10f $ booster_conv input
RREFm100 refs refm100 200
RFBm100 fbsm100 fbm100 200
XPFDm100 vdd vss refm100 fbm100 en upm100 upbm100 dnm100 dnbm100 pfd
CCONVupm100 upm100 vss 10f $ booster_conv input
CCONVupbm100 upbm100 vss 10f $ booster_conv input
CCONVdnm100 dnm100 vss 10f $ booster_conv input
CCONVdnbm100 dnbm100 vss 10f $ booster_conv input
RREF0 refs ref0 200
RFB0 fbs0 fb0 200
XPFD0 vdd vss ref0 fb0 en up0 upb0 dn0 dnb0 pfd
CCONVup0 up0 vss 10f $ booster_conv input
CCONVupb0 upb0 vss 10f $ booster_conv input
CCONVdn0 dn0 vss 10f $ booster_conv input
CCONVdnb0 dnb0 vss 10f $ booster_conv input
RREFp100 refs refp100 200
RFBp100 fbsp100 fbp100 200
XPFDp100 vdd vss refp100 fbp100 en upp100 upbp100 dnp100 dnbp100 pfd
CCONVupp100 upp100 vss 10f $ booster_conv input
CCONVupbp100 upbp100 vss 10f $ booster_conv input
CCONVdnp100 dnp100 vss 10f $ booster_conv input
CCONVdnbp100 dnbp100 vss 10f $ booster_conv input
RREFp500 refs refp500 200
RFBp500 fbsp500 fbp500 200
XPFDp500 vdd vss refp500 fbp500 en upp500 upbp500 dnp500 dnbp500 pfd
CCONVupp500 upp500 vss 10f $ booster_conv input
CCONVupbp500 upbp500 vss 10f $ booster_conv input
CCONVdnp500 dnp500 vss 10f $ booster_conv input
CCONVdnbp500 dnbp500 vss 10f $ booster_conv input
RREFp1000 refs refp1000 200
RFBp1000 fbsp1000 fbp1000 200
XPFDp1000 vdd vss refp1000 fbp1000 en upp1000 upbp1000 dnp1000 dnbp1000 pfd
CCONVupp1000 upp1000 vss 10f $ booster_conv input
CCONVupbp1000 upbp1000 vss 10f $ booster_conv input
CCONVdnp1000 dnp1000 vss 10f $ booster_conv input
CCONVdnbp1000 dnbp1000 vss 10f $ booster_conv input

* DISABLED DETECTOR
VOFF offs vss 0
ROFF offs enoff 200
XPFDOFF vdd vss refm100 fbm100 enoff upoff upboff dnoff dnboff pfd
CCONVupoff upoff vss 10f $ booster_conv input
CCONVupboff upboff vss 10f $ booster_conv input
CCONVdnoff dnoff vss 10f $ booster_conv input
CCONVdnboff dnboff vss 10f $ booster_conv input

.option method=trap
.control
tran 5p 30n 0 20p
let half = v(vdd)[0] / 2

* WIDTHS OF THE THIRD CYCLE
let w = -1
meas tran w trig v(upm1000) val=$&half rise=1 td=20n targ v(upm1000) val=$&half fall=1 td=20n
if w > 0
  let up_ps_m1000 = w * 1e12
  echo "up_width_ps_m1000 = $&up_ps_m1000"
else
  let up_ps_m1000 = -1
  echo "up_width_ps_m1000 failed"
end
let w = -1
meas tran w trig v(dnm1000) val=$&half rise=1 td=20n targ v(dnm1000) val=$&half fall=1 td=20n
if w > 0
  let dn_ps_m1000 = w * 1e12
  echo "dn_width_ps_m1000 = $&dn_ps_m1000"
else
  let dn_ps_m1000 = -1
  echo "dn_width_ps_m1000 failed"
end
let w = -1
meas tran w trig v(upm500) val=$&half rise=1 td=20n targ v(upm500) val=$&half fall=1 td=20n
if w > 0
  let up_ps_m500 = w * 1e12
  echo "up_width_ps_m500 = $&up_ps_m500"
else
  let up_ps_m500 = -1
  echo "up_width_ps_m500 failed"
end
let w = -1
meas tran w trig v(dnm500) val=$&half rise=1 td=20n targ v(dnm500) val=$&half fall=1 td=20n
if w > 0
  let dn_ps_m500 = w * 1e12
  echo "dn_width_ps_m500 = $&dn_ps_m500"
else
  let dn_ps_m500 = -1
  echo "dn_width_ps_m500 failed"
end
let w = -1
meas tran w trig v(upm100) val=$&half rise=1 td=20n targ v(upm100) val=$&half fall=1 td=20n
if w > 0
  let up_ps_m100 = w * 1e12
  echo "up_width_ps_m100 = $&up_ps_m100"
else
  let up_ps_m100 = -1
  echo "up_width_ps_m100 failed"
end
let w = -1
meas tran w trig v(dnm100) val=$&half rise=1 td=20n targ v(dnm100) val=$&half fall=1 td=20n
if w > 0
  let dn_ps_m100 = w * 1e12
  echo "dn_width_ps_m100 = $&dn_ps_m100"
else
  let dn_ps_m100 = -1
  echo "dn_width_ps_m100 failed"
end
let w = -1
meas tran w trig v(up0) val=$&half rise=1 td=20n targ v(up0) val=$&half fall=1 td=20n
if w > 0
  let up_ps_0 = w * 1e12
  echo "up_width_ps_0 = $&up_ps_0"
else
  let up_ps_0 = -1
  echo "up_width_ps_0 failed"
end
let w = -1
meas tran w trig v(dn0) val=$&half rise=1 td=20n targ v(dn0) val=$&half fall=1 td=20n
if w > 0
  let dn_ps_0 = w * 1e12
  echo "dn_width_ps_0 = $&dn_ps_0"
else
  let dn_ps_0 = -1
  echo "dn_width_ps_0 failed"
end
let w = -1
meas tran w trig v(upp100) val=$&half rise=1 td=20n targ v(upp100) val=$&half fall=1 td=20n
if w > 0
  let up_ps_p100 = w * 1e12
  echo "up_width_ps_p100 = $&up_ps_p100"
else
  let up_ps_p100 = -1
  echo "up_width_ps_p100 failed"
end
let w = -1
meas tran w trig v(dnp100) val=$&half rise=1 td=20n targ v(dnp100) val=$&half fall=1 td=20n
if w > 0
  let dn_ps_p100 = w * 1e12
  echo "dn_width_ps_p100 = $&dn_ps_p100"
else
  let dn_ps_p100 = -1
  echo "dn_width_ps_p100 failed"
end
let w = -1
meas tran w trig v(upp500) val=$&half rise=1 td=20n targ v(upp500) val=$&half fall=1 td=20n
if w > 0
  let up_ps_p500 = w * 1e12
  echo "up_width_ps_p500 = $&up_ps_p500"
else
  let up_ps_p500 = -1
  echo "up_width_ps_p500 failed"
end
let w = -1
meas tran w trig v(dnp500) val=$&half rise=1 td=20n targ v(dnp500) val=$&half fall=1 td=20n
if w > 0
  let dn_ps_p500 = w * 1e12
  echo "dn_width_ps_p500 = $&dn_ps_p500"
else
  let dn_ps_p500 = -1
  echo "dn_width_ps_p500 failed"
end
let w = -1
meas tran w trig v(upp1000) val=$&half rise=1 td=20n targ v(upp1000) val=$&half fall=1 td=20n
if w > 0
  let up_ps_p1000 = w * 1e12
  echo "up_width_ps_p1000 = $&up_ps_p1000"
else
  let up_ps_p1000 = -1
  echo "up_width_ps_p1000 failed"
end
let w = -1
meas tran w trig v(dnp1000) val=$&half rise=1 td=20n targ v(dnp1000) val=$&half fall=1 td=20n
if w > 0
  let dn_ps_p1000 = w * 1e12
  echo "dn_width_ps_p1000 = $&dn_ps_p1000"
else
  let dn_ps_p1000 = -1
  echo "dn_width_ps_p1000 failed"
end

* TRANSFER SLOPE
* The offsets are symmetric about zero, so the least-squares slope of up minus dn is sum(x * d) / sum(x^2).
let widths = 0
foreach width up_ps_m1000 dn_ps_m1000 up_ps_m500 dn_ps_m500 up_ps_m100 dn_ps_m100 up_ps_0 dn_ps_0 up_ps_p100 dn_ps_p100 up_ps_p500 dn_ps_p500 up_ps_p1000 dn_ps_p1000
  let next = $width
  if next > 0
    let widths = widths + 1
  end
end
echo "widths_measured = $&widths"
if widths = 14
  let moment = -1000 * (up_ps_m1000 - dn_ps_m1000) - 500 * (up_ps_m500 - dn_ps_m500) - 100 * (up_ps_m100 - dn_ps_m100)
  let moment = moment + 100 * (up_ps_p100 - dn_ps_p100) + 500 * (up_ps_p500 - dn_ps_p500) + 1000 * (up_ps_p1000 - dn_ps_p1000)
  let transfer_slope = moment / 2.52e6
  echo "transfer_slope = $&transfer_slope"
else
  echo "transfer_slope failed"
end

* RESET DELAY AND BALANCE
if up_ps_0 > 0 & dn_ps_0 > 0
  let reset_delay = (up_ps_0 + dn_ps_0) / 2
  echo "reset_delay_ps = $&reset_delay"
else
  echo "reset_delay_ps failed"
end

* COMPLEMENT SKEW AT ZERO OFFSET
let w = -1
meas tran w trig v(up0) val=$&half rise=1 td=20n targ v(upb0) val=$&half fall=1 td=20n
if w > -1
  let skew = w * 1e12
  echo "up_skew_ps = $&skew"
end

* DISABLED OUTPUTS
let off_max = vecmax(v(upoff) + v(dnoff))
echo "disabled_max_v = $&off_max"
rusage totiter
shell python3 $ROOT/oshspur/ngspice_cpu.py
.endc
.end
