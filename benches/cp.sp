cp bench: pump currents over the output window, gain codes, dummy buffer and pulse charge
.include ../cells/cp.spice

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* REFERENCE
* Stands in for the bias cell, whose PMOS mirror sources 10 uA into ibn
IREF gref vss 10u
XBPD gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBPO ibn gref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
CWIBN ibn vss 15f

* CONTROL INPUTS
VEN ens vss {vdd}
REN ens en 500
VQ qs vss 0
RQ qs quarter 500
VUP ups vss DC 0 PULSE(0 {vdd} 2n 50p 50p 250p 20n)
RUP ups up 200
VDN dns vss DC 0 PULSE(0 {vdd} 2n 50p 50p 250p 20n)
RDN dns dn 200
CBOOSTUP up vss 16f $ booster_conv output stage and 50 um of wire
CBOOSTDN dn vss 16f

* GAIN CODE
VG0 g0s 0 0
VG1 g1s 0 0
VG2 g2s 0 {vdd}
VG3 g3s 0 {vdd}
RG0 g0s gain0 500
RG1 g1s gain1 500
RG2 g2s gain2 500
RG3 g3s gain3 500

* OUTPUT
* A stiff source in place of the filter, so the pump current is read directly
VCTL vctrl vss {vdd/2}

XCP vdd vss up dn en quarter gain0 gain1 gain2 gain3 vctrl ibn cp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vsupply = v(vdd)
let wtop = vsupply - 0.35
let wmid = vsupply / 2
set vsupply = "$&vsupply"
set wtop = "$&wtop"
set wmid = "$&wmid"

* WINDOW SWEEPS
dc vctl 0.3 $wtop 0.01
let dummy_error_mv = (v(xcp.dummy) - v(vctrl)) * 1e3
wrdata idle.txt dummy_error_mv
alter vup dc = $vsupply
dc vctl 0.3 $wtop 0.01
let iup_full = i(vctl)
alter vup dc = 0
alter vdn dc = $vsupply
dc vctl 0.3 $wtop 0.01
let idn_full = -i(vctl)
alter vq dc = $vsupply
dc vctl 0.3 $wtop 0.01
let idn_quarter = -i(vctl)
alter vdn dc = 0
alter vup dc = $vsupply
dc vctl 0.3 $wtop 0.01
let iup_quarter = i(vctl)
wrdata window.txt dc2.iup_full dc3.idn_full dc5.iup_quarter dc4.idn_quarter

* GAIN CODES
alter vq dc = 0
alter vctl dc = $wmid
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        alter vg0 dc = $bit0 * $vsupply
        alter vg1 dc = $bit1 * $vsupply
        alter vg2 dc = $bit2 * $vsupply
        alter vg3 dc = $bit3 * $vsupply
        op
        let code = 8 * $bit3 + 4 * $bit2 + 2 * $bit1 + $bit0
        let current = i(vctl) * 1e6
        echo "gain_code$&code = $&current"
      end
    end
  end
end
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = $vsupply
alter vg3 dc = $vsupply
alter vup dc = 0

* PULSE CHARGE
* Up and dn pulse together for 250 ps at 50 MHz. The net charge of one cycle over the
* current of one firing is the pump's share of the static phase error.
foreach point 0.35 $wmid $wtop
  alter vctl dc = $point
  tran 5p 62n 0 20p
  meas tran charge integ vctl#branch from=40n to=60n
  let charge_fc = charge * 1e15
  echo "pulse_charge_fc_at_$point = $&charge_fc"
end
alter vq dc = $vsupply
foreach point 0.35 $wmid $wtop
  alter vctl dc = $point
  tran 5p 62n 0 20p
  meas tran charge integ vctl#branch from=40n to=60n
  let charge_fc = charge * 1e15
  echo "pulse_charge_quarter_fc_at_$point = $&charge_fc"
end

* DISABLED
alter vq dc = 0
alter ven dc = 0
alter vup dc = $vsupply
op
let leakage = abs(i(vctl)) * 1e9
echo "disabled_na = $&leakage"
rusage cputime
.endc
.end
