Feedback divider count at the fastest band clock, N = 12 and 16
.include ../cells/fbdiv.spice

.param period=909.1p
.param code0=0 code1=0 code2=1 code3=1 code4=0

* SUPPLY
Vvdd vdd 0 {vdd}

* RING PHASE, 1.1 GHZ
Vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
Rclk clksrc ph0 200

* DIVIDE CODE AND ENABLE
Vn0 n0src 0 {vdd*code0}
Vn1 n1src 0 {vdd*code1}
Vn2 n2src 0 {vdd*code2}
Vn3 n3src 0 {vdd*code3}
Vn4 n4src 0 {vdd*code4}
Rn0 n0src n0 1k
Rn1 n1src n1 1k
Rn2 n2src n2 1k
Rn3 n3src n3 1k
Rn4 n4src n4 1k
Ven ensrc 0 pulse(0 {vdd} 3n 100p 100p 1 2)
Ren ensrc en 1k

Xdut vdd 0 ph0 n0 n1 n2 n3 n4 en fb cnt0 cnt1 cnt2 cnt3 fbdiv

* LOADS
CLCNT0 cnt0 0 10f   $ booster_fire compare, one inverter and four gate inputs
CLCNT1 cnt1 0 10f   $ booster_fire compare, one inverter and four gate inputs
CLCNT2 cnt2 0 10f   $ booster_fire compare, one inverter and four gate inputs
CLCNT3 cnt3 0 10f   $ booster_fire compare, one inverter and four gate inputs
CLFB fb 0 4f        $ pfd input flop

.option method=trap
.control
let worst_err = 0
let all_ok = 1
foreach ratio 12 16
  if $ratio = 12
    alterparam code0=0
    alterparam code1=0
    alterparam code2=1
    alterparam code3=1
    alterparam code4=0
  else
    alterparam code0=0
    alterparam code1=0
    alterparam code2=0
    alterparam code3=0
    alterparam code4=1
  end
  reset
  tran 18p 100n
  let fbn = v(fb)/v(vdd)
  let tclk = 909.1e-12
  let ok = 1
  let err = 0
  let count = 0
  let edges = vector(6)
  * FB RISING EDGES
  foreach k 1 2 3 4 5 6
    let tr = -1
    meas tran tr when fbn=0.5 rise=$k
    let edges[$k - 1] = tr
    if tr < 0
      let ok = 0
    end
  end
  * PERIODS IN CLOCK PERIODS, FROM THE SECOND EDGE ON
  if ok = 1
    foreach k 2 3 4 5
      let span = (edges[$k] - edges[$k - 1])/tclk - $ratio
      if abs(span) > err
        let err = abs(span)
      end
      if abs(span) > 0.25
        let ok = 0
      end
    end
    * fb must be high for one clock period
    let tf = -1
    meas tran tf when fbn=0.5 fall=3
    if tf < 0
      let ok = 0
    else
      let width = (tf - edges[2])/tclk
      if abs(width - 1) > 0.25
        let ok = 0
      end
    end
  else
    let err = 99
  end
  echo "div_ok_n$ratio = $&ok"
  echo "fb_period_err_n$ratio = $&err"
  if err > worst_err
    let worst_err = err
  end
  if ok = 0
    let all_ok = 0
  end
end
echo "div_ok = $&all_ok"
echo "fb_period_err = $&worst_err"
shell python3 $ROOT/oshspur/ngspice_cpu.py
.endc
.end
