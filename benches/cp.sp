cp bench: source and sink currents over the output window, static offset from the pulse charge
.include ../cells/cp.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
* Stands in for the bias cell, whose PMOS output sources 10 uA into ibn
IREF gref vss 10u
XBPD gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBPO ibn gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CONTROL INPUTS
VEN ens vss {vdd}
REN ens en 200
VQ qs vss 0
RQ qs quarter 200
VUP ups vss DC 0 PULSE(0 {vdd} 2n 50p 50p 250p 20n)
RUP ups up 200
VDN dns vss DC 0 PULSE(0 {vdd} 2n 50p 50p 250p 20n)
RDN dns dn 200
CBOOSTUP up vss 6f $ booster_conv output stage
CBOOSTDN dn vss 6f $ booster_conv output stage

* OUTPUT
* The filter is replaced by a stiff source so that the pump current can be read directly
VCTL vctrl vss 0.9

* GAIN CODE
VG0 gain0_src 0 0
VG1 gain1_src 0 0
VG2 gain2_src 0 0
RG0 gain0_src gain0 1k
RG1 gain1_src gain1 1k
RG2 gain2_src gain2 1k

XCP vdd vss up dn en quarter gain0 gain1 gain2 vctrl ibn cp

.option method=trap
.control
set wr_singlescale

* POWER AT REST
op
let top = v(vdd) - 0.35
set windowtop = $&top
echo "window_top_v = $windowtop"
let offset_mv = (v(xcp.dummy) - v(vctrl)) * 1e3
let power = -i(vdd) * v(vdd) * 1e6
echo "power_uw = $&power"

echo "buffer_offset_mv = $&offset_mv"

* WINDOW SWEEPS
alter vup dc = $&v(vdd)
dc vctl 0.3 1.6 0.025
alter vup dc = 0
alter vdn dc = $&v(vdd)
dc vctl 0.3 1.6 0.025
alter vq dc = $&v(vdd)
dc vctl 0.3 1.6 0.025
alter vdn dc = 0
alter vup dc = $&v(vdd)
dc vctl 0.3 1.6 0.025
let iup_full = dc1.vctl#branch
let idn_full = -dc2.vctl#branch
let idn_quarter = -dc3.vctl#branch
let iup_quarter = dc4.vctl#branch
let sweep = dc4.v(vctrl)
let top = op1.v(vdd) - 0.35

* MISMATCH OVER THE WINDOW
let inside = (sweep ge 0.35 - 1e-6) * (sweep le top + 1e-6)
let mismatch = 200 * abs(iup_full - idn_full) / (iup_full + idn_full) * inside
let mismatch_q = 200 * abs(iup_quarter - idn_quarter) / (iup_quarter + idn_quarter) * inside
let mismatch_pct = vecmax(mismatch)
let mismatch_quarter_pct = vecmax(mismatch_q)
let mid = 24
let iup_ua = iup_full[mid] * 1e6
let idn_ua = idn_full[mid] * 1e6
let iup_quarter_ua = iup_quarter[mid] * 1e6
let idn_quarter_ua = idn_quarter[mid] * 1e6
let low = 2
let iup_low_ua = iup_full[low] * 1e6
let idn_low_ua = idn_full[low] * 1e6
let vmid = sweep[mid]
echo "vctrl_mid_v = $&vmid"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "iup_quarter_ua = $&iup_quarter_ua"
echo "idn_quarter_ua = $&idn_quarter_ua"
echo "iup_low_ua = $&iup_low_ua"
echo "idn_low_ua = $&idn_low_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_quarter_pct = $&mismatch_quarter_pct"
print sweep iup_full idn_full iup_quarter idn_quarter > sweep.txt
let dummy_error_mv = (dc4.v(xcp.dummy) - sweep) * 1e3
print sweep dummy_error_mv > dummy.txt

* PULSE CHARGE
* Both inputs pulse together for 250 ps, so the net charge of one reference cycle over the nominal current is the static offset.
alter vup dc = 0
alter vq dc = 0
alter vctl dc = 0.35
tran 5p 62n 0 20p
let q = 1
meas tran q integ vctl#branch from=40n to=60n
if q ne 1
  let charge = q * 1e15
  let offset = q / 24e-6 * 1e12
  echo "offset_ps_low = $&offset"
  echo "charge_fc_low = $&charge"
else
  echo "offset_ps_low failed"
end

alter vctl dc = 0.9
tran 5p 62n 0 20p
let q = 1
meas tran q integ vctl#branch from=40n to=60n
if q ne 1
  let charge = q * 1e15
  let offset = q / 24e-6 * 1e12
  echo "offset_ps = $&offset"
  echo "charge_fc = $&charge"
else
  echo "offset_ps failed"
end

alter vctl dc = $windowtop
tran 5p 62n 0 20p
let q = 1
meas tran q integ vctl#branch from=40n to=60n
if q ne 1
  let charge = q * 1e15
  let offset = q / 24e-6 * 1e12
  echo "offset_ps_high = $&offset"
  echo "charge_fc_high = $&charge"
else
  echo "offset_ps_high failed"
end

* Quarter mode: one firing of 6 uA, so the offset is the charge over 6 uA
alter vq dc = $&op1.v(vdd)
alter vctl dc = 0.9
tran 5p 62n 0 20p
let q = 1
meas tran q integ vctl#branch from=40n to=60n
if q ne 1
  let charge = q * 1e15
  let offset = q / 6e-6 * 1e12
  echo "offset_quarter_ps = $&offset"
  echo "charge_quarter_fc = $&charge"
else
  echo "offset_quarter_ps failed"
end

* DISABLED
alter vq dc = 0
alter ven dc = 0
alter vup dc = $&op1.v(vdd)
op
let off = abs(i(vctl)) * 1e9
echo "disabled_na = $&off"
rusage totiter
.endc
.end
