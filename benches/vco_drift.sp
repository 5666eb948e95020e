vco drift after lock, band held from -40 C 1.89 V to 125 C 1.71 V and back, from both worst landing points
.include ../cells/vco.spice
.include ../cells/bias.spice

.csparam xhigh_po_sheet={sw_sky130_fd_pr__res_xhigh_po_rs}

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* BIAS CELL
VEN en_source 0 {vdd}
REN en_source en 1k
Xbias vdd vss en ibn0 ibn1 ibp0 ibvco vpre vlo vhi bias
XLN0 ibn0 ibn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN1 ibn1 ibn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP0 ibp0 ibp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWIBVCO ibvco vss 20f $ wire estimate, 100 um of met2 from the bias cell
CWVPRE vpre vss 15f
CWVLO vlo vss 15f
CWVHI vhi vss 15f

* CONTROL VOLTAGE THROUGH THE FILTER
VCTRL vctrl_source 0 0.9
RFILTER vctrl_source vctrl 26k $ filter R1
CFILTER vctrl vss 1.25p $ filter C2

* BAND CODE
VB0 band0_source 0 0
VB1 band1_source 0 0
VB2 band2_source 0 0
VB3 band3_source 0 0
RB0 band0_source band0 1k
RB1 band1_source band1 1k
RB2 band2_source band2 1k
RB3 band3_source band3 1k

* OSCILLATOR
Xvco vdd vss vctrl band0 band1 band2 band3 ibvco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck4 vco

* LOADS
CLOAD_PH0 ph0 vss 20f $ fbdiv and booster_fire inputs
CLOAD_PH1 ph1 vss 12f $ dummy
CLOAD_PH2 ph2 vss 12f $ booster_fire phase mux
CLOAD_PH3 ph3 vss 12f $ dummy
CLOAD_PH4 ph4 vss 12f $ booster_fire inputs
CLOAD_PH5 ph5 vss 12f $ dummy
CLOAD_PH6 ph6 vss 12f $ booster_fire phase mux
CLOAD_PH7 ph7 vss 12f $ dummy
CLOAD_CK0 ck0 vss 20f $ outbuf input
CLOAD_CK4 ck4 vss 20f $ outbuf input

.option method=trap
.control
save v(ph0)
let target = 700e6
let cold_temp = -40
let cold_supply = 1.89
let hot_temp = 125
let hot_supply = 1.71

* The deck moves its own temperature, so the xhigh_po factor follows the kit's formula at the
* corner's own sheet resistance, which the kit's resistor end sets.
let sheet = xhigh_po_sheet
echo "xhigh_po_sheet_ohms = $&sheet"

* DIRECTION LOOP
* Direction 0 locks cold and drifts hot, direction 1 the reverse. Each direction searches the band
* at mid window, then locks that band half a band step below and above its mid-window frequency,
* which are the farthest from mid that the search can leave vctrl.
let direction = 0
while direction < 2
  if direction = 0
    let lock_temp = cold_temp
    let lock_supply = cold_supply
    let drift_temp = hot_temp
    let drift_supply = hot_supply
  else
    let lock_temp = hot_temp
    let lock_supply = hot_supply
    let drift_temp = cold_temp
    let drift_supply = cold_supply
  end

  * State 1 scans the bands at mid window, 2 trims vctrl to the landing goal, 3 moves to the
  * drift condition at the locked vctrl, 4 trims vctrl there, 5 ends the direction.
  let state = 1
  let band = 0
  let landing = -1
  let temp_now = lock_temp
  let vsup = lock_supply
  let vc = vsup/2
  let new_temp = 1
  let previous_f = 0
  let previous_vc = 0
  let band_f = 0
  let trims = 0
  let guess = 350e6
  let worst_drift = 0
  let holds = 1
  let low_vc = 0
  let high_vc = 0
  while state < 5

    * CONDITION
    if new_temp = 1
      let offset = temp_now - 25
      let factor = 1 + (-1.47e-3 - 5e-7*sheet)*offset + 2.7e-6*offset*offset
      alterparam xhigh_po_temp = $&factor
      reset
      save v(ph0)
      option temp = $&temp_now
      let new_temp = 0
    end
    let bit0 = vsup*(band % 2)
    let bit1 = vsup*(floor(band/2) % 2)
    let bit2 = vsup*(floor(band/4) % 2)
    let bit3 = vsup*(floor(band/8) % 2)
    alter VDD dc = $&vsup
    alter VB0 dc = $&bit0
    alter VB1 dc = $&bit1
    alter VB2 dc = $&bit2
    alter VB3 dc = $&bit3
    if vc < 0
      let vc = 0
    end
    if vc > vsup
      let vc = vsup
    end
    alter VCTRL dc = $&vc

    * MEASURE
    let half_supply = vsup/2
    let tstep = 1/(60*guess)
    let tstop = 3e-9 + 9/guess
    tran $&tstep $&tstop 0 $&tstep
    let period = -1
    meas tran period trig v(ph0) val=$&half_supply rise=5 targ v(ph0) val=$&half_supply rise=8 > /dev/null
    set run_plot = "$curplot"
    setplot const
    let measured = {$run_plot}.period
    destroy $run_plot
    let freq = 0
    if measured > 0
      let freq = 3/measured
    end

    * BAND SEARCH
    if state = 1
      let pick = 0
      if freq > target
        let pick = 1
      end
      if band = 15
        let pick = 1
      end
      if pick = 1
        let step = freq - previous_f
        let band_f = freq
        if band > 0
          if abs(previous_f - target) < abs(freq - target)
            let band = band - 1
            let band_f = previous_f
          end
        else
          let step = 0.1*freq
        end
        let goal = band_f + landing*step/2
        let state = 2
        let trims = 0
        let previous_vc = vc
        let previous_f = band_f
        let vc = vc + (goal - band_f)/(0.25*band_f)
      else
        let previous_f = freq
        let band = band + 1
      end
    else

      * DRIFT STEP
      if state = 3
        let drift_pct = 100*(freq - goal)/goal
        if abs(drift_pct) > abs(worst_drift)
          let worst_drift = drift_pct
        end
        let state = 4
        let trims = 0
        let previous_vc = vc
        let previous_f = freq
        let vc = vc + (goal - freq)/(0.25*goal)
      else

        * VCTRL TRIM
        let trims = trims + 1
        let done = 0
        if abs(freq - goal) < 0.5e6
          let done = 1
        end
        if trims > 6
          let done = 1
        end
        if done = 1
          if state = 2
            let lock_vc = vc
            let state = 3
            let temp_now = drift_temp
            let vsup = drift_supply
            let new_temp = 1
          else
            let inside = 0
            if abs(freq - goal) < 2e6
              if vc >= 0.35
                if vc <= drift_supply - 0.35
                  let inside = 1
                end
              end
            end
            if inside = 0
              let holds = 0
            end
            if landing < 0
              let low_lock_vc = lock_vc
              let low_vc = vc
              let landing = 1
              let goal = band_f + step/2
              let state = 2
              let trims = 0
              let temp_now = lock_temp
              let vsup = lock_supply
              let new_temp = 1
              let previous_vc = lock_vc
              let previous_f = goal - step
              let vc = lock_vc + step/(0.25*goal)
            else
              let high_lock_vc = lock_vc
              let high_vc = vc
              let state = 5
            end
          end
        else
          let slope = 0.25*goal
          if vc <> previous_vc
            if freq <> previous_f
              let slope = (freq - previous_f)/(vc - previous_vc)
            end
          end
          let previous_vc = vc
          let previous_f = freq
          let vc = vc + (goal - freq)/slope
        end
      end
    end
    if freq > 0
      let guess = 0.7*freq
    end
  end

  * REPORT
  let step_mhz = step/1e6
  if direction = 0
    echo "cold_band = $&band"
    echo "cold_step_mhz = $&step_mhz"
    echo "cold_low_vctrl_v = $&low_lock_vc"
    echo "cold_high_vctrl_v = $&high_lock_vc"
    echo "cold_to_hot_drift_pct = $&worst_drift"
    echo "cold_to_hot_low_vctrl_v = $&low_vc"
    echo "cold_to_hot_high_vctrl_v = $&high_vc"
    echo "cold_to_hot_holds = $&holds"
  else
    echo "hot_band = $&band"
    echo "hot_step_mhz = $&step_mhz"
    echo "hot_low_vctrl_v = $&low_lock_vc"
    echo "hot_high_vctrl_v = $&high_lock_vc"
    echo "hot_to_cold_drift_pct = $&worst_drift"
    echo "hot_to_cold_low_vctrl_v = $&low_vc"
    echo "hot_to_cold_high_vctrl_v = $&high_vc"
    echo "hot_to_cold_holds = $&holds"
  end
  let direction = direction + 1
end
rusage all
shell python3 $ROOT/oshspur/ngspice_cpu.py --name ngspice_cpu_minutes
.endc
.end
