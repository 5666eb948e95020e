booster_conv gain, linearity, offset and bypass delay
.include ../cells/booster_conv.spice
.include ../cells/booster_seq.spice

.param wu=0.25e-9 wd=0.25e-9 byp=0
.option method=trap
.option maxstep=20p

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBN 0 vbn 10u
IBP vbp 0 10u

* DETECTOR PULSES
* Both pulses end together at 2 ns in every 20 ns cycle, as the detector reset makes them.
VUP upsrc 0 PULSE(0 {vdd} {2e-9-wu-25e-12} 50p 50p {wu-50e-12} 20n)
VDN dnsrc 0 PULSE(0 {vdd} {2e-9-wd-25e-12} 50p 50p {wd-50e-12} 20n)
RUP upsrc up 200
RDN dnsrc dn 200

* FIRE
* N = 16 at 800 MHz, the shortest firings: four periods apart and two periods wide, the first
* 2.8 ns after the feedback edge (offset of five quarter periods), so 2.6 ns after the pulses end.
* The fourth firing of each cycle ends just after the next pulses.
VFIRE firesrc 0 PWL(0 {vdd} 2.04n {vdd} 2.09n 0 4.54n 0 4.59n {vdd} 7.04n {vdd} 7.09n 0 9.54n 0 9.59n {vdd}
+ 12.04n {vdd} 12.09n 0 14.54n 0 14.59n {vdd} 17.04n {vdd} 17.09n 0 19.54n 0 19.59n {vdd} 20n {vdd}) r=0
RFIRE firesrc fire 200
VBYP bypsrc 0 {byp*vdd}
RBYP bypsrc bypass 200

* BOOSTER
xconv vdd 0 vbp vbn up_s up_sb dn_s dn_sb csreset chreset share f1 f2 kref kup kdn booster_conv
xseq vdd 0 up dn fire bypass up4 dn4 up_s up_sb dn_s dn_sb csreset chreset share f1 f2 kref kup kdn booster_seq
CWCHR chreset 0 4f $ 30 um of met1 to three converters
CWSHR share 0 4f $ 30 um of met1 to three converters
CWCSR csreset 0 4f $ 30 um of met1 to three converters
CWF1 f1 0 4f $ 30 um of met1 to the ramp and three comparators
CWF2 f2 0 4f $ 30 um of met1 to three comparators and two gates

* PUMP SWITCH LOADS
CPUMPUP up4 0 10f
CPUMPDN dn4 0 10f

.control
compose widths values 0.2e-9 0.5e-9 0.8e-9 1.1e-9 1.3e-9
let count = length(widths)
let fixed = 0.25e-9
setplot const
let upout = vector(count)
let dnout = vector(count)
let spread = 0
let failures = 0
let offset = 0
let dnfix = 0
let bypdelay = 0
let bypwidth = 0
let power = 0

* SWEEPS
* Pass 0 sweeps up with dn fixed, pass 1 the reverse. Pass 2 is one run at equal
* widths, which also gives the supply power.
let pass = 0
while pass < 3
  let i = 0
  let runs = count
  if pass = 2
    let runs = 1
  end
  while i < runs
    let wcur = widths[i]
    if pass = 0
      alterparam wu = $&wcur
      alterparam wd = $&fixed
    end
    if pass = 1
      alterparam wu = $&fixed
      alterparam wd = $&wcur
    end
    if pass = 2
      alterparam wu = $&fixed
      alterparam wd = $&fixed
    end
    alterparam byp = 0
    reset
    tran 10p 44n
    let half = v(vdd)[0] / 2
    let upsum = 0
    let dnsum = 0
    let upmin = 1
    let upmax = 0
    let k = 0
    while k < 4
      let start = 23.8e-9 + k * 5e-9
      let wup = -1
      let wdn = -1
      meas tran wup trig v(up4) val=$&half rise=1 td=$&start targ v(up4) val=$&half fall=1 td=$&start
      meas tran wdn trig v(dn4) val=$&half rise=1 td=$&start targ v(dn4) val=$&half fall=1 td=$&start
      if wup < 0
        let failures = failures + 1
        let wup = 0
      end
      if wdn < 0
        let failures = failures + 1
        let wdn = 0
      end
      let upsum = upsum + wup
      let dnsum = dnsum + wdn
      if wup < upmin
        let upmin = wup
      end
      if wup > upmax
        let upmax = wup
      end
      let k = k + 1
    end
    let upmean = upsum / 4
    let dnmean = dnsum / 4
    let firespread = upmax - upmin
    echo "run pass=$&pass in=$&wcur up4=$&upmean dn4=$&dnmean"
    if pass = 0
      let const.upout[i] = upmean
      let const.dnfix = dnmean
    end
    if pass = 1
      let const.dnout[i] = dnmean
    end
    if pass = 2
      let const.offset = upmean - dnmean
      meas tran supply avg i(VDD) from=22e-9 to=42e-9
      let const.power = -supply * v(vdd)[0]
    end
    if firespread > const.spread
      let const.spread = firespread
    end
    destroy
    let i = i + 1
  end
  let pass = pass + 1
end

* BYPASS
alterparam wu = 0.5e-9
alterparam wd = 0.25e-9
alterparam byp = 1
reset
tran 10p 24n
let half = v(vdd)[0] / 2
let rise = -1
let fall = -1
let wbyp = -1
meas tran rise trig v(up) val=$&half rise=1 td=19e-9 targ v(up4) val=$&half rise=1 td=19e-9
meas tran fall trig v(up) val=$&half fall=1 td=19e-9 targ v(up4) val=$&half fall=1 td=19e-9
meas tran wbyp trig v(up4) val=$&half rise=1 td=19e-9 targ v(up4) val=$&half fall=1 td=19e-9
let const.bypdelay = (rise + fall) / 2
let const.bypwidth = wbyp - 0.5e-9
if rise < 0
  let const.failures = const.failures + 1
end
if fall < 0
  let const.failures = const.failures + 1
end
if wbyp < 0
  let const.failures = const.failures + 1
end

* FIGURES
setplot const
let xm = mean(widths)
let xx = mean(widths * widths) - xm * xm
let gainup = (mean(widths * upout) - xm * mean(upout)) / xx
let gaindn = (mean(widths * dnout) - xm * mean(dnout)) / xx
let interup = mean(upout) - gainup * xm
let interdn = mean(dnout) - gaindn * xm
let linup = vecmax(abs(upout - interup - gainup * widths))
let lindn = vecmax(abs(dnout - interdn - gaindn * widths))
let linearity = linup
if lindn > linup
  let linearity = lindn
end
let match = 200 * abs(gainup - gaindn) / (gainup + gaindn)
let intercept_ps = 1e12 * (interup + interdn) / 2
let linearity_ps = 1e12 * linearity
let offset_ps = 1e12 * offset
let spread_ps = 1e12 * spread
let bypass_ps = 1e12 * bypdelay
let bypass_width_ps = 1e12 * bypwidth
let power_mw = 1e3 * power
echo "gain_up = $&gainup"
echo "gain_dn = $&gaindn"
echo "gain_match_pct = $&match"
echo "linearity_ps = $&linearity_ps"
echo "offset_ps = $&offset_ps"
echo "intercept_ps = $&intercept_ps"
echo "firing_spread_ps = $&spread_ps"
echo "bypass_delay_ps = $&bypass_ps"
echo "bypass_width_error_ps = $&bypass_width_ps"
echo "power_mw = $&power_mw"
echo "failed_measurements = $&failures"
shell python3 $ROOT/oshspur/ngspice_cpu.py
.endc
.end
