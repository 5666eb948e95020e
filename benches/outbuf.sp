outbuf bench: trim transfer at 800 MHz, power, comparator decision near 50 % and chop polarity
.include ../cells/outbuf.spice

.csparam supply={vdd}
.csparam period=1.25e-9

* SUPPLY
VDD vdd 0 {vdd}

* RING PHASES
* ck4 is the complement of ck0, 800 MHz with 60 ps edges behind 200 ohm
VPH0 ph0_source 0 PULSE(0 {vdd} 0 60p 60p 565p 1.25n)
RPH0 ph0_source ph0 200
VPH4 ph4_source 0 PULSE({vdd} 0 0 60p 60p 565p 1.25n)
RPH4 ph4_source ph4 200
CWPH0 ph0 0 8f $ 40 um, output restore to the buffer
CWPH4 ph4 0 8f

* CONTROLS
VT0 trim0_source 0 0
VT1 trim1_source 0 0
VT2 trim2_source 0 0
VT3 trim3_source 0 0
VT4 trim4_source 0 {vdd}
VCHOP chop_source 0 0
RT0 trim0_source trim0 500
RT1 trim1_source trim1 500
RT2 trim2_source trim2 500
RT3 trim3_source trim3 500
RT4 trim4_source trim4 500
RCHOP chop_source chop 500

XDUT vdd 0 ph0 ph4 trim0 trim1 trim2 trim3 trim4 chop out dutyc outbuf

* LOADS
CPIN out 0 50f $ clock pin
CWPIN out 0 10f $ 50 um of met2 to the pin
CLOGIC dutyc 0 5f $ synchroniser input in the logic

.option method=trap

.control
save v(out) v(dutyc) i(vdd)
let vsup = supply
let half = vsup/2
let now = 5e-9
stop when time > $&now
tran 10p 2u 0 10p

* TRIM TRANSFER
* Every code for four periods after 3 ns, high time from the first whole period.
let highs = vector(32)
let code = 0
while code lt 32
  let level0 = vsup*(code % 2)
  let level1 = vsup*(floor(code/2) % 2)
  let level2 = vsup*(floor(code/4) % 2)
  let level3 = vsup*(floor(code/8) % 2)
  let level4 = vsup*(floor(code/16) % 2)
  alter VT0 dc = $&level0
  alter VT1 dc = $&level1
  alter VT2 dc = $&level2
  alter VT3 dc = $&level3
  alter VT4 dc = $&level4
  let start = now + 3e-9
  let now = start + 4*period
  delete all
  stop when time > $&now
  resume
  meas tran edge_rise when v(out)=$&half rise=1 td=$&start > /dev/null
  meas tran edge_fall when v(out)=$&half fall=1 td=$&edge_rise > /dev/null
  let highs[code] = edge_fall - edge_rise
  if code = 16
    meas tran supply_code16 avg i(vdd) from=$&start to=$&now > /dev/null
  end
  let code = code + 1
end
let steps = highs[1,31] - highs[0,30]
let trim_step_ps = mean(steps)*1e12
let trim_step_min_ps = vecmin(steps)*1e12
let trim_step_max_ps = vecmax(steps)*1e12
let trim_reach_down_ps = (highs[16] - highs[0])*1e12
let trim_reach_up_ps = (highs[31] - highs[16])*1e12
let centre_ps = (highs[16] - period/2)*1e12
let power_mw = -supply_code16*vsup*1e3
echo "trim_step_ps = $&trim_step_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_reach_down_ps = $&trim_reach_down_ps"
echo "trim_reach_up_ps = $&trim_reach_up_ps"
echo "code16_offset_ps = $&centre_ps"
echo "power_mw = $&power_mw"

* CODES AROUND 50 %
* below is the highest code whose duty reads under 50 %, above the next one up.
let below = 0
let code = 0
while code lt 31
  if highs[code] lt period/2
    let below = code
  end
  let code = code + 1
end
let above = below + 1
let far_below = below - 1
let far_above = below + 2

* DECISION TIME
* After 60 ns at one end of the range the code steps to the second code on the other
* side of 50 %. With the comparator's built-in offset of half a step that leaves it 0.5
* to 1.5 steps of overdrive. The time runs from the step to the last crossing of dutyc
* through half the supply. A comparator that never crosses reads 1 s.
let decisions = vector(2)
let index = 0
while index lt 2
  let from_code = 31*index
  let to_code = index*far_below + (1 - index)*far_above
  let level0 = vsup*(from_code % 2)
  let level1 = vsup*(floor(from_code/2) % 2)
  let level2 = vsup*(floor(from_code/4) % 2)
  let level3 = vsup*(floor(from_code/8) % 2)
  let level4 = vsup*(floor(from_code/16) % 2)
  alter VT0 dc = $&level0
  alter VT1 dc = $&level1
  alter VT2 dc = $&level2
  alter VT3 dc = $&level3
  alter VT4 dc = $&level4
  let now = now + 60e-9
  delete all
  stop when time > $&now
  resume
  let level0 = vsup*(to_code % 2)
  let level1 = vsup*(floor(to_code/2) % 2)
  let level2 = vsup*(floor(to_code/4) % 2)
  let level3 = vsup*(floor(to_code/8) % 2)
  let level4 = vsup*(floor(to_code/16) % 2)
  alter VT0 dc = $&level0
  alter VT1 dc = $&level1
  alter VT2 dc = $&level2
  alter VT3 dc = $&level3
  alter VT4 dc = $&level4
  let step_time = now
  let now = now + 150e-9
  delete all
  stop when time > $&now
  resume
  if index = 0
    meas tran crossing when v(dutyc)=$&half rise=last > /dev/null
  else
    meas tran crossing when v(dutyc)=$&half fall=last > /dev/null
  end
  let decisions[index] = crossing - step_time
  if decisions[index] lt 0
    let decisions[index] = 1
  end
  let index = index + 1
end
let decision_ns = vecmax(decisions)*1e9
echo "decision_ns = $&decision_ns"

* CHOP POLARITY
* At the second code below 50 % dutyc is low, and high with chop.
let chop_ok = v(dutyc)[length(v(dutyc)) - 1] lt half
alter VCHOP dc = $&vsup
let now = now + 30e-9
delete all
stop when time > $&now
resume
let chop_ok = chop_ok*(v(dutyc)[length(v(dutyc)) - 1] gt half)
echo "chop_ok = $&chop_ok"
echo "code_below = $&below"
rusage time
shell python3 $ROOT/oshspur/ngspice_cpu.py
.endc
.end
