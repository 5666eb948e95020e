Booster firing spacing with the feedback divider, N = 12 to 16 at 700 MHz
.include ../cells/fbdiv.spice
.include ../cells/booster_fire.spice

.param period=1428.57p
.param nn=12
.include firing_codes.spice

* SUPPLY
Vvdd vdd 0 {vdd}

* QUADRATURE PHASES
Vph0 ph0src 0 pulse(0 {vdd} {1n} 50p 50p {period/2-50p} {period})
Vph2 ph2src 0 pulse(0 {vdd} {1n+period/4} 50p 50p {period/2-50p} {period})
Vph4 ph4src 0 pulse(0 {vdd} {1n+period/2} 50p 50p {period/2-50p} {period})
Vph6 ph6src 0 pulse(0 {vdd} {1n+3*period/4} 50p 50p {period/2-50p} {period})
Rph0 ph0src ph0 200
Rph2 ph2src ph2 200
Rph4 ph4src ph4 200
Rph6 ph6src ph6 200

* DIVIDE CODE AND ENABLE
Vn0 n0s 0 {vdd*(nn-2*floor(nn/2))}
Vn1 n1s 0 {vdd*(floor(nn/2)-2*floor(nn/4))}
Vn2 n2s 0 {vdd*(floor(nn/4)-2*floor(nn/8))}
Vn3 n3s 0 {vdd*(floor(nn/8)-2*floor(nn/16))}
Vn4 n4s 0 {vdd*floor(nn/16)}
Rn0 n0s n0 1k
Rn1 n1s n1 1k
Rn2 n2s n2 1k
Rn3 n3s n3 1k
Rn4 n4s n4 1k
Ven ens 0 pulse(0 {vdd} 3n 100p 100p 1 2)
Ren ens en 1k

* TAP AND SELECT CODES
Vt00 t00s 0 {vdd*(tp0-2*floor(tp0/2))}
Vt01 t01s 0 {vdd*(floor(tp0/2)-2*floor(tp0/4))}
Vt02 t02s 0 {vdd*(floor(tp0/4)-2*floor(tp0/8))}
Vt03 t03s 0 {vdd*(floor(tp0/8)-2*floor(tp0/16))}
Vt10 t10s 0 {vdd*(tp1-2*floor(tp1/2))}
Vt11 t11s 0 {vdd*(floor(tp1/2)-2*floor(tp1/4))}
Vt12 t12s 0 {vdd*(floor(tp1/4)-2*floor(tp1/8))}
Vt13 t13s 0 {vdd*(floor(tp1/8)-2*floor(tp1/16))}
Vt20 t20s 0 {vdd*(tp2-2*floor(tp2/2))}
Vt21 t21s 0 {vdd*(floor(tp2/2)-2*floor(tp2/4))}
Vt22 t22s 0 {vdd*(floor(tp2/4)-2*floor(tp2/8))}
Vt23 t23s 0 {vdd*(floor(tp2/8)-2*floor(tp2/16))}
Vt30 t30s 0 {vdd*(tp3-2*floor(tp3/2))}
Vt31 t31s 0 {vdd*(floor(tp3/2)-2*floor(tp3/4))}
Vt32 t32s 0 {vdd*(floor(tp3/4)-2*floor(tp3/8))}
Vt33 t33s 0 {vdd*(floor(tp3/8)-2*floor(tp3/16))}
Vs00 s00s 0 {vdd*(sl0-2*floor(sl0/2))}
Vs01 s01s 0 {vdd*floor(sl0/2)}
Vs10 s10s 0 {vdd*(sl1-2*floor(sl1/2))}
Vs11 s11s 0 {vdd*floor(sl1/2)}
Vs20 s20s 0 {vdd*(sl2-2*floor(sl2/2))}
Vs21 s21s 0 {vdd*floor(sl2/2)}
Vs30 s30s 0 {vdd*(sl3-2*floor(sl3/2))}
Vs31 s31s 0 {vdd*floor(sl3/2)}
Rt00 t00s t00 1k
Rt01 t01s t01 1k
Rt02 t02s t02 1k
Rt03 t03s t03 1k
Rt10 t10s t10 1k
Rt11 t11s t11 1k
Rt12 t12s t12 1k
Rt13 t13s t13 1k
Rt20 t20s t20 1k
Rt21 t21s t21 1k
Rt22 t22s t22 1k
Rt23 t23s t23 1k
Rt30 t30s t30 1k
Rt31 t31s t31 1k
Rt32 t32s t32 1k
Rt33 t33s t33 1k
Rs00 s00s s00 1k
Rs01 s01s s01 1k
Rs10 s10s s10 1k
Rs11 s11s s11 1k
Rs20 s20s s20 1k
Rs21 s21s s21 1k
Rs30 s30s s30 1k
Rs31 s31s s31 1k

Xdiv vdd 0 ph0 n0 n1 n2 n3 n4 en fb cnt0 cnt1 cnt2 cnt3 fbdiv
Xfire vdd 0 ph0 ph2 ph4 ph6 cnt0 cnt1 cnt2 cnt3
+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33
+ s00 s01 s10 s11 s20 s21 s30 s31 fire booster_fire

* LOADS
CLFB fb 0 4f       $ pfd input flop
CLFIRE fire 0 8f   $ booster_conv ramp start logic

.option method=trap
.control
let tclk = 1428.57e-12
let worst = 0
let firings_min = 4
let firings_max = 4
let margin = -99
let lead = -99
foreach ratio 12 13 14 15 16
  alterparam nn=$ratio
  reset
  if $ratio = 12
    tran 28p 40n
  end
  if $ratio = 13
    tran 28p 43n
  end
  if $ratio = 14
    tran 28p 46n
  end
  if $ratio = 15
    tran 28p 49n
  end
  if $ratio = 16
    tran 28p 52n
  end
  let fbn = v(fb)/v(vdd)
  let firen = v(fire)/v(vdd)
  let ok = 1

  * CYCLE BOUNDS FROM FB
  let t0 = -1
  let t1 = -1
  meas tran t0 when fbn=0.5 rise=1
  meas tran t1 when fbn=0.5 rise=2
  if t0 < 0
    let ok = 0
  end
  if t1 < 0
    let ok = 0
  end

  * FIRE EDGES
  * Edges are counted first, so that no meas can fail on a missing edge.
  let high = firen gt 0.5
  let points = length(high)
  let last = points - 1
  let before = points - 2
  let now = high[1,$&last]
  let prior = high[0,$&before]
  let nrise = mean(now*(1 - prior))*length(now)
  let nfall = mean(prior*(1 - now))*length(now)
  let rises = vector(16)*0 - 1
  let falls = vector(16)*0 - 1
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if $k < nrise + 0.5
      let tr = -1
      meas tran tr when firen=0.5 rise=$k
      let rises[$k - 1] = tr
    end
    if $k < nfall + 0.5
      let tf = -1
      meas tran tf when firen=0.5 fall=$k
      let falls[$k - 1] = tf
    end
  end

  * FIRINGS IN ONE CYCLE AND THEIR SPACING
  let count = 0
  let first = -1
  let index = 0
  while index < 16
    if rises[index] >= t0
      if rises[index] < t1
        let count = count + 1
        if first < 0
          let first = index
        end
      end
    end
    let index = index + 1
  end
  let err = 99e-12
  if ok = 1
    if count = 4
      if first < 12
        if rises[first + 4] > 0
          let err = 0
          let index = first
          while index < first + 4
            let gap = abs(rises[index + 1] - rises[index] - $ratio*tclk/4)
            if gap > err
              let err = gap
            end
            let index = index + 1
          end
        end
      end
    end
  end
  if ok = 0
    let count = 0
  end
  let err_ps = err*1e12
  echo "firings_n$ratio = $&count"
  echo "spacing_err_ps_n$ratio = $&err_ps"
  if count < firings_min
    let firings_min = count
  end
  if count > firings_max
    let firings_max = count
  end
  if err_ps > worst
    let worst = err_ps
  end
  if $ratio = 12
    if count = 4
      let lastfall = -1
      let index = 15
      while index >= 0
        if falls[index] > rises[first + 3]
          let lastfall = falls[index]
        end
        let index = index - 1
      end
      if lastfall > 0
        let margin = (t1 - lastfall)*1e9
      end
      let lead = (t1 - rises[first + 3])*1e9
      let delay = (rises[first] - t0)*1e9
      echo "first_fire_delay_ns = $&delay"
    end
  end
end
let firings = firings_min
if firings_max > 4
  let firings = firings_max
end
echo "spacing_err_ps = $&worst"
echo "firings = $&firings"
echo "last_fire_margin_ns = $&margin"
echo "last_fire_lead_ns = $&lead"
shell python3 $ROOT/oshspur/ngspice_cpu.py
.endc
.end
