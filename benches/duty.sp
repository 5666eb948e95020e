duty bench: ring and output buffer at 600 and 800 MHz, trimmed by the buffer's own comparator
.include ../cells/vco.spice
.include ../cells/outbuf.spice

.csparam supply={vdd}

* SUPPLIES
* The buffer has a supply of its own so that its power can be read apart from the ring.
VDD vdd 0 {vdd}
VDDOUT vdd_out 0 {vdd}

* BAND CURRENT
* Stands in for the bias cell's ring branch: 10 uA into the same 2:1 PMOS mirror and its 2 pF.
IREF reference 0 10u
XMPR reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPW ibvco reference vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD ibvco 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
CWIBVCO ibvco 0 20f $ 100 um, bias to ring

* CONTROL VOLTAGE
* The filter's C2 at the ring, driven through 1 kohm so that a new level settles in a few ns.
VCTRL vctrl_source 0 {vdd/2}
RCTRL vctrl_source vctrl 1k
CFILTER vctrl 0 1.25p
CWVCTRL vctrl 0 20f $ 100 um, pump and filter to ring

* BAND CODE
VB0 band0_source 0 0
VB1 band1_source 0 0
VB2 band2_source 0 0
VB3 band3_source 0 {vdd}
RB0 band0_source band0 500
RB1 band1_source band1 500
RB2 band2_source band2 500
RB3 band3_source band3 500

* TRIM CODE AND CHOP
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

* RING AND BUFFER
Xvco vdd 0 vctrl band0 band1 band2 band3 ibvco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck4 vco
Xout vdd_out 0 ck0 ck4 trim0 trim1 trim2 trim3 trim4 chop out dutyc outbuf

* LOADS
CLOAD_PH0 ph0 0 20f $ fbdiv and booster_fire inputs
CLOAD_PH1 ph1 0 12f $ dummy
CLOAD_PH2 ph2 0 12f $ booster_fire phase mux
CLOAD_PH3 ph3 0 12f $ dummy
CLOAD_PH4 ph4 0 12f $ booster_fire inputs
CLOAD_PH5 ph5 0 12f $ dummy
CLOAD_PH6 ph6 0 12f $ booster_fire phase mux
CLOAD_PH7 ph7 0 12f $ dummy
CWPH0 ph0 0 10f $ wire estimates of the analog top
CWPH2 ph2 0 8f
CWPH4 ph4 0 8f
CWPH6 ph6 0 8f
CWCK0 ck0 0 8f $ 40 um, output restore to the buffer
CWCK4 ck4 0 8f
CWCLK out 0 10f $ 50 um, to the pin
CPIN out 0 50f $ clock pin
CLOGIC dutyc 0 5f $ synchroniser input in the logic

.option method=trap
.control
save v(ck0) v(out) v(dutyc) i(vddout)
let vsup = supply
let half = vsup/2
let lowest = 0.35
let highest = vsup - 0.35
let mid = vsup/2

* WINDOWS
* A decision lasts 20 ns, five times the slow pole of the buffer's averages. A comparator
* that starts saturated needs up to 40 ns to flip on a small overdrive, so a reading equal
* to the one before gets a second 20 ns and is read again, and the first trial of each
* pass, which follows the band search or the other pass, always gets 40 ns.
let decision = 20e-9
let first_extra = 20e-9
let band_settle = 3e-9
let vctrl_settle = 5e-9
let final_settle = 3e-9
let final_cycles = 8
let kvco_per_f = 0.25
let tolerance = 0.008

* START
* The ring starts from its operating point at band 8 and mid window.
let now = 10e-9
stop when time > $&now
tran 25p 3u 0 25p
echo "target start end" > duty_windows.txt
echo "target name value" > duty_search.txt

let band = 8
let vc = mid
let f_meas = 500e6
foreach target 600 800
  let f_target = $target*1e6

  * BAND SEARCH
  * The ring runs in proportion to 8 + band at a given vctrl, so one probe at mid window
  * names the nearest band. Probes repeat until the band stops moving. Each probe lasts
  * 5.5 periods of 85 % of the frequency expected there, so that the fourth rising edge
  * after the settling time always falls inside it.
  let vc = mid
  alter VCTRL dc = $&vc
  let probes = 0
  let settle = vctrl_settle
  let f_expect = f_meas
  while probes lt 5
    let bit0 = vsup*(band % 2)
    let bit1 = vsup*(floor(band/2) % 2)
    let bit2 = vsup*(floor(band/4) % 2)
    let bit3 = vsup*(floor(band/8) % 2)
    alter VB0 dc = $&bit0
    alter VB1 dc = $&bit1
    alter VB2 dc = $&bit2
    alter VB3 dc = $&bit3
    let start = now + settle
    let now = start + 5.5/(0.85*f_expect)
    delete all
    stop when time > $&now
    resume
    meas tran probe_span trig v(ck0) val=$&half rise=1 td=$&start targ v(ck0) val=$&half rise=4 td=$&start > /dev/null
    let period = probe_span/3
    let f_meas = 1/period
    let probes = probes + 1
    let next_band = floor(f_target/f_meas*(8 + band) - 8 + 0.5)
    let next_band = (next_band gt 0)*next_band
    let next_band = (next_band lt 15)*next_band + (next_band ge 15)*15
    if next_band = band
      break
    end
    let f_expect = f_meas*(8 + next_band)/(8 + band)
    let band = next_band
    let settle = band_settle
  end

  * VCTRL SEARCH
  * The first step uses the ring's Kvco/f. Once a probe lies on each side of the target the
  * next one interpolates between the nearest two, so a bend in the tuning curve near the
  * window's ends cannot throw the search out of its bracket.
  let v_low = lowest
  let f_low = 0
  let v_high = highest
  let f_high = 0
  if f_meas lt f_target
    let v_low = vc
    let f_low = f_meas
  else
    let v_high = vc
    let f_high = f_meas
  end
  let probes = 0
  while probes lt 6
    if abs(f_meas/f_target - 1) lt tolerance
      break
    end
    if f_low gt 0 and f_high gt 0
      let vc = v_low + (f_target - f_low)*(v_high - v_low)/(f_high - f_low)
    else
      let vc = vc + (f_target/f_meas - 1)/kvco_per_f
    end
    let vc = (vc gt lowest)*vc + (vc le lowest)*lowest
    let vc = (vc lt highest)*vc + (vc ge highest)*highest
    alter VCTRL dc = $&vc
    let start = now + vctrl_settle
    let now = start + 5.5/(0.85*f_target)
    delete all
    stop when time > $&now
    resume
    meas tran probe_span trig v(ck0) val=$&half rise=1 td=$&start targ v(ck0) val=$&half rise=4 td=$&start > /dev/null
    let period = probe_span/3
    let f_meas = 1/period
    if f_meas lt f_target
      let v_low = vc
      let f_low = f_meas
    else
      let v_high = vc
      let f_high = f_meas
    end
    let probes = probes + 1
  end
  let f_mhz = f_meas/1e6
  echo "$target band $&band" >> duty_search.txt
  echo "$target vctrl $&vc" >> duty_search.txt
  echo "$target f_mhz $&f_mhz" >> duty_search.txt

  * TRIM SEARCH
  * Binary search from the MSB, once straight and once with the comparator's inputs swapped.
  * dutyc is high for a duty above 50 %, inverted while chop is high.
  let chopped = 0
  while chopped lt 2
    let chop_level = vsup*chopped
    alter VCHOP dc = $&chop_level
    let code = 0
    let weight = 16
    let window = decision + first_extra
    let previous = -1
    while weight gt 0.5
      let trial = code + weight
      let level0 = vsup*(trial % 2)
      let level1 = vsup*(floor(trial/2) % 2)
      let level2 = vsup*(floor(trial/4) % 2)
      let level3 = vsup*(floor(trial/8) % 2)
      let level4 = vsup*(floor(trial/16) % 2)
      alter VT0 dc = $&level0
      alter VT1 dc = $&level1
      alter VT2 dc = $&level2
      alter VT3 dc = $&level3
      alter VT4 dc = $&level4
      let now = now + window
      delete all
      stop when time > $&now
      resume
      let reading = v(dutyc)[length(v(dutyc)) - 1] gt half
      if reading = previous
        let now = now + decision
        delete all
        stop when time > $&now
        resume
        let reading = v(dutyc)[length(v(dutyc)) - 1] gt half
      end
      let previous = reading
      let above = (reading + chopped) % 2
      if above = 0
        let code = trial
      end
      let weight = floor(weight/2)
      let window = decision
    end
    if chopped = 0
      let code_straight = code
    else
      let code_chopped = code
    end
    let chopped = chopped + 1
  end

  * TRIMMED OUTPUT
  * The chopped mean is rounded half up.
  let final = floor((code_straight + code_chopped + 1)/2)
  alter VCHOP dc = 0
  let level0 = vsup*(final % 2)
  let level1 = vsup*(floor(final/2) % 2)
  let level2 = vsup*(floor(final/4) % 2)
  let level3 = vsup*(floor(final/8) % 2)
  let level4 = vsup*(floor(final/16) % 2)
  alter VT0 dc = $&level0
  alter VT1 dc = $&level1
  alter VT2 dc = $&level2
  alter VT3 dc = $&level3
  alter VT4 dc = $&level4
  let start = now + final_settle
  let now = start + final_cycles/f_meas
  delete all
  stop when time > $&now
  resume
  meas tran supply_out avg i(vddout) from=$&start to=$&now > /dev/null
  let power_mw = -supply_out*vsup*1e3
  echo "$target code_straight $&code_straight" >> duty_search.txt
  echo "$target code_chopped $&code_chopped" >> duty_search.txt
  echo "$target trim $&final" >> duty_search.txt
  echo "$target power_mw $&power_mw" >> duty_search.txt
  echo "$target $&start $&now" >> duty_windows.txt

  * NEXT TARGET
  * Its nearest band comes from this one by the same proportion, and the trim restarts at code 16.
  let band = floor(800e6/f_target*(8 + band) - 8 + 0.5)
  let band = (band gt 0)*band
  let band = (band lt 15)*band + (band ge 15)*15
  alter VT0 dc = 0
  alter VT1 dc = 0
  alter VT2 dc = 0
  alter VT3 dc = 0
  alter VT4 dc = $&vsup
end

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata duty_out.txt v(out)
rusage time
.endc
.end
