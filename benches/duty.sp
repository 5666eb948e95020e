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
XMPR reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPW ibvco reference vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCD ibvco 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
CWIBVCO ibvco 0 20f $ 100 um, bias to ring

* CONTROL VOLTAGE
* The filter's C2 at the ring, driven through 200 ohm so that a new level is there within a ring period.
VCTRL vctrl_source 0 {vdd/2}
RCTRL vctrl_source vctrl 200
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

* START
* ck0 and ck4 are held low and high over the first ns, so that the buffer's DC operating point
* has its input at a rail. With the ring at its DC point they sit mid-rail, and the kit's
* xhigh_po then allows a DC solution with the buffer's gate nodes at tens of volts
* (doc/notes/outbuf-false-operating-point.md).
VHOLDON hold_on 0 pwl(0 1 1n 1 1.1n 0)
SHOLDCK0 ck0 0 hold_on 0 benchswitch
SHOLDCK4 ck4 vdd hold_on 0 benchswitch
.model benchswitch sw vt=0.5 vh=0 ron=1 roff=1e14

.option method=trap
.control
save v(ck0) v(out) v(dutyc) i(vddout) v(xout.plus) v(xout.minus) v(xout.first)
let vsup = supply
let half = vsup/2
let lowest = 0.35
let highest = vsup - 0.35
let mid = vsup/2

* SEARCH SETTINGS
* A probe measures two periods of ck0 after the new setting has settled and ends on the third
* rising edge. One that has not seen it 3.3 periods at 90 % of the expected frequency after the
* settling is extended, and one that misses it again ends the search.
let band_settle = 3e-9
let vctrl_settle = 3e-9
let tolerance = 0.008
let kvco_per_f = 0.25
* the ring's frequency goes about as its always-on DAC units plus band
let base_units = 7
let most_probes = 14

* TRIM SETTINGS
* A trial ends when dutyc has flipped and still holds 1 ns later, or once nothing moves
* towards a flip: between two polls a ring period apart, neither the comparator's input
* difference nor its first-stage output moves that way faster than its rate. Both are
* averaged over one ring period to remove the clock ripple. 0.5 mV/ns on the inputs leaves
* about an eighth of a trim step to come. With half a step of overdrive the first stage slews
* at 20 mV/ns or more, so a comparator on its way to a flip is not taken for one at rest.
* The chop and the last probe kick the averages through a turning point, so the first trial
* of each pass cannot end before 15 ns from the chop or from the last probe's new setting. No
* decision lasts longer than 40 ns.
* Near balance the first stage can creep towards a flip for the whole 40 ns. Once the inputs
* are at rest, such a trial also ends when the first stage, at its present rate, could not
* come within 0.15 V of 0.7 V before the 40 ns are up. At every corner dutyc flips with the
* first stage's average near 0.7 V (doc/notes/duty-bench-cost.md).
let input_rate = 0.5e6
let first_rate = 4e6
let trip_level = 0.7
let trip_margin = 0.15
let shortest_trial = 5e-9
let shortest_first_trial = 15e-9
let longest_trial = 40e-9
let confirm = 1e-9

* FINAL WINDOW
* The output's duty settles within a cycle of a code change.
let final_settle = 1e-9
let final_cycles = 6

* START
* The ring starts from its operating point at band 8 and mid window.
let now = 8e-9
stop when time > $&now
tran 25p 3u 0 25p
echo "target start end" > duty_windows.txt
echo "target name value" > duty_search.txt

let band = 8
let f_mid = 0*vector(16)
foreach target 600 800
  let f_target = $target*1e6

  * BAND AND VCTRL SEARCH
  * Bands are bisected on the frequency measured at mid window, each step aimed from the last
  * probe by the ring's proportion to base_units + band. The vctrl search then interpolates between the
  * closest probes on either side, or steps by the ring's Kvco/f before it has both. At an end
  * of the window the band moves by one. The target is out of reach when band 0 at the lowest
  * vctrl still runs fast, or band 15 at the highest still runs slow.
  let below = -1
  let above = 16
  let f_below = 0
  let f_above = 0
  let stage = 0
  let vc = mid
  let settle = vctrl_settle
  let probes = 0
  let reached = 0
  let unreachable = 0
  let f_meas = 0
  let f_expect = f_target
  if f_mid[band] gt 0
    let f_expect = f_mid[band]
  end
  while probes lt most_probes
    let bit0 = vsup*(band % 2)
    let bit1 = vsup*(floor(band/2) % 2)
    let bit2 = vsup*(floor(band/4) % 2)
    let bit3 = vsup*(floor(band/8) % 2)
    alter VB0 dc = $&bit0
    alter VB1 dc = $&bit1
    alter VB2 dc = $&bit2
    alter VB3 dc = $&bit3
    alter VCTRL dc = $&vc

    * PROBE
    let changed = now
    let start = now + settle
    delete all
    stop when time > $&start
    resume
    let now = time[length(time) - 1]
    let limit = start + 3.3/(0.9*f_expect)
    let level = v(ck0)[length(v(ck0)) - 1] gt half
    let rises = 0
    let attempts = 0

    * Follow ck0 to its third rise
    while rises lt 3 and attempts lt 2
      delete all
      stop when time > $&limit
      if level = 1
        stop when v(ck0) < $&half
      else
        stop when v(ck0) > $&half
      end
      resume
      let now = time[length(time) - 1]
      let reading = v(ck0)[length(v(ck0)) - 1] gt half
      if reading ne level
        let level = reading
        if level = 1
          let rises = rises + 1
        end
      end
      if rises lt 3 and now ge limit
        let limit = limit + 3.3/(0.5*f_expect)
        let attempts = attempts + 1
      end
    end
    let probe_span = 0
    if rises ge 3
      meas tran probe_span trig v(ck0) val=$&half rise=1 td=$&start targ v(ck0) val=$&half rise=3 td=$&start > /dev/null
    end
    if probe_span le 0
      echo "$target no_clock $&band" >> duty_search.txt
      break
    end
    let f_meas = 2/probe_span
    let probes = probes + 1
    let settle = vctrl_settle
    let moved = 0

    if stage = 0
      * BANDS
      let f_mid[band] = f_meas
      if f_meas lt f_target
        let below = band
        let f_below = f_meas
      else
        let above = band
        let f_above = f_meas
      end
      let next = floor(f_target/f_meas*(base_units + band) - base_units + 0.5)
      let nearest = (next eq band) or (next lt 0 and band eq 0) or (next gt 15 and band eq 15)
      let next = (next gt below)*next + (next le below)*(below + 1)
      let next = (next lt above)*next + (next ge above)*(above - 1)
      if above - below le 1 or nearest
        * Keep the measured band nearest the target. Unless that is the band just probed, it is probed again.
        let probed = band
        if below ge 0 and above le 15 and not nearest
          if f_target/f_below gt f_above/f_target
            let band = above
            let f_meas = f_above
          else
            let band = below
            let f_meas = f_below
          end
        end
        let stage = 1
        let v_low = lowest
        let f_low = 0
        let v_high = highest
        let f_high = 0
        if band ne probed
          let f_expect = f_meas
          let settle = band_settle
          let moved = 1
        end
      else
        let f_expect = f_meas*(base_units + next)/(base_units + band)
        let band = next
        let settle = band_settle
        let moved = 1
      end
    end

    if moved = 0
      * VCTRL
      if abs(f_meas/f_target - 1) lt tolerance
        let reached = 1
        break
      end
      if f_meas lt f_target
        let v_low = vc
        let f_low = f_meas
      else
        let v_high = vc
        let f_high = f_meas
      end
      if f_meas gt f_target and vc le lowest
        if band = 0
          let unreachable = 1
          break
        end
        let band = band - 1
        let vc = mid
        let v_high = highest
        let f_high = 0
        let settle = band_settle
        let moved = 1
      end
      if moved = 0 and f_meas lt f_target and vc ge highest
        if band = 15
          let unreachable = 1
          break
        end
        let band = band + 1
        let vc = mid
        let v_low = lowest
        let f_low = 0
        let settle = band_settle
        let moved = 1
      end
      if moved = 0
        if f_low gt 0 and f_high gt 0
          let vc = v_low + (f_target - f_low)*(v_high - v_low)/(f_high - f_low)
        else
          let vc = vc + (f_target/f_meas - 1)/kvco_per_f
        end
        let vc = (vc gt lowest)*vc + (vc le lowest)*lowest
        let vc = (vc lt highest)*vc + (vc ge highest)*highest
      end
      let f_expect = f_target
    end
  end
  let f_mhz = f_meas/1e6
  echo "$target band $&band" >> duty_search.txt
  echo "$target vctrl $&vc" >> duty_search.txt
  echo "$target f_mhz $&f_mhz" >> duty_search.txt
  echo "$target probes $&probes" >> duty_search.txt
  if reached = 0
    * The trim is left out, and the script names the reason from these lines.
    echo "$target unreached $&unreachable" >> duty_search.txt
  end
  if reached = 1
    let ring_period = 1/f_meas
    let poll = ring_period
    let rest_input = input_rate*poll
    let rest_first = first_rate*poll

    * TRIM SEARCH
    * Binary search from the MSB, once straight and once with the comparator's inputs swapped.
    * dutyc is high for a duty above 50 %, inverted while chop is high.
    let trials = 0
    let trial_time = 0
    let chopped = 0
    while chopped lt 2
      let chop_level = vsup*chopped
      alter VCHOP dc = $&chop_level
      let code = 0
      let weight = 16
      let earliest = shortest_first_trial
      let first_of_pass = 1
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

        * DECISION
        * The chop and the last probe can flip dutyc for a few ns before the averages turn, so
        * the first trial of a pass follows dutyc until it is at rest and never ends on a flip.
        let begin = now
        * The straight pass starts on the code the search ran with, so its first trial counts
        * from the last probe's setting.
        let since = begin
        if first_of_pass = 1 and chopped = 0
          let since = changed
        end
        let held = v(dutyc)[length(v(dutyc)) - 1] gt half
        let towards = 1 - 2*held
        let compared = 0
        let decided = 0
        while decided = 0
          let now = now + poll
          delete all
          stop when time > $&now
          if first_of_pass = 0
            if held = 1
              stop when v(dutyc) < $&half
            else
              stop when v(dutyc) > $&half
            end
          end
          resume
          let now = time[length(time) - 1]
          let reading = v(dutyc)[length(v(dutyc)) - 1] gt half
          if reading = held
            if now - since ge earliest
              let from = now - ring_period
              let difference = v(xout.plus) - v(xout.minus)
              meas tran input_mean avg difference from=$&from to=$&now > /dev/null
              meas tran first_mean avg v(xout.first) from=$&from to=$&now > /dev/null
              if compared = 1
                let input_moves = (input_mean - input_before)*towards
                let first_moves = (first_mean - first_before)*towards
                let distance = (trip_level - first_mean)*towards - trip_margin
                let polls_left = (longest_trial - (now - begin))/poll
                if input_moves lt rest_input
                  if first_moves lt rest_first or first_moves*polls_left lt distance
                    let decided = 1
                  end
                end
              end
              let input_before = input_mean
              let first_before = first_mean
              let compared = 1
            end
          else
            if first_of_pass = 1
              let held = reading
              let towards = 1 - 2*held
              let compared = 0
            else
              let now = now + confirm
              delete all
              stop when time > $&now
              resume
              let reading = v(dutyc)[length(v(dutyc)) - 1] gt half
              if reading = held
                let compared = 0
              else
                let decided = 1
              end
            end
          end
          if now - begin ge longest_trial
            let decided = 1
          end
        end
        let trials = trials + 1
        let earliest = shortest_trial
        let first_of_pass = 0
        let trial_time = trial_time + now - begin

        let high_duty = (reading + chopped) % 2
        if high_duty = 0
          let code = trial
        end
        let weight = floor(weight/2)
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
    let now = start + final_cycles*ring_period
    delete all
    stop when time > $&now
    resume
    meas tran supply_out avg i(vddout) from=$&start to=$&now > /dev/null
    let power_mw = -supply_out*vsup*1e3
    let trial_ns = trial_time/trials*1e9
    echo "$target code_straight $&code_straight" >> duty_search.txt
    echo "$target code_chopped $&code_chopped" >> duty_search.txt
    echo "$target trim $&final" >> duty_search.txt
    echo "$target power_mw $&power_mw" >> duty_search.txt
    echo "$target trial_ns $&trial_ns" >> duty_search.txt
    echo "$target $&start $&now" >> duty_windows.txt
  end

  * NEXT TARGET
  * Its band is aimed from this one by the same proportion, and the trim restarts at code 16.
  let band = floor(800e6/f_target*(base_units + band) - base_units + 0.5)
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
shell python3 $ROOT/oshspur/ngspice_cpu.py --name ngspice_cpu_minutes
.endc
.end
