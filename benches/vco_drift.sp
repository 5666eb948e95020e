vco drift after lock, band held from -40 C 1.89 V to 125 C 1.71 V and back
.include ../cells/vco.spice

.param vctrl_set=0.9

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* BIAS CELL STAND-IN
IBVCO vdd ibvco 20u

* CONTROL VOLTAGE THROUGH THE FILTER
VCTRL vctrl_source 0 {vctrl_set}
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
let kguess = 0.25*target
let cold_temp = -40
let cold_supply = 1.89
let hot_temp = 125
let hot_supply = 1.71

* DIRECTION LOOP
* Direction 0 locks cold and drifts hot, direction 1 the reverse.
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

  * State 1 scans the bands at mid window, 2 trims vctrl to the target,
  * 3 moves to the drift condition at the locked vctrl, 4 trims vctrl there.
  let state = 1
  let band = 0
  let temp_now = lock_temp
  let vsup = lock_supply
  let vc = vsup/2
  let previous_f = 0
  let previous_vc = 0
  let trims = 0
  let guess = 350e6
  while state < 5
    let bit0 = vsup*(band % 2)
    let bit1 = vsup*(floor(band/2) % 2)
    let bit2 = vsup*(floor(band/4) % 2)
    let bit3 = vsup*(floor(band/8) % 2)
    alter VDD dc = $&vsup
    alter VB0 dc = $&bit0
    alter VB1 dc = $&bit1
    alter VB2 dc = $&bit2
    alter VB3 dc = $&bit3

    * The search may step outside the window, but never outside the supply.
    if vc < 0
      let vc = 0
    end
    if vc > vsup
      let vc = vsup
    end
    alter VCTRL dc = $&vc
    option temp = $&temp_now

    * MEASURE
    let half = vsup/2
    let tstep = 1/(60*guess)
    let tstop = 3e-9 + 9/guess
    tran $&tstep $&tstop 0 $&tstep
    let period = -1
    meas tran period trig v(ph0) val=$&half rise=5 targ v(ph0) val=$&half rise=8 > /dev/null
    set run_plot = "$curplot"
    setplot const
    let measured = {$run_plot}.period
    destroy $run_plot
    let freq = 0
    if measured > 0
      let freq = 3/measured
    end

    * STATE UPDATE
    if state = 1
      if freq > target
        if band > 0
          if abs(previous_f - target) < abs(freq - target)
            let band = band - 1
            let freq = previous_f
          end
        end
        let state = 2
        let previous_vc = vc
        let previous_f = freq
        let vc = vc + (target - freq)/kguess
      else
        if band = 15
          let state = 2
          let previous_vc = vc
          let previous_f = freq
          let vc = vc + (target - freq)/kguess
        else
          let previous_f = freq
          let guess = freq
          let band = band + 1
        end
      end
    else
      if state = 3
        let drift_pct = 100*(freq - target)/target
        let state = 4
        let previous_vc = vc
        let previous_f = freq
        let vc = vc + (target - freq)/kguess
      else
        let trims = trims + 1
        let done = 0
        if abs(freq - target) < 0.5e6
          let done = 1
        end
        if trims > 5
          let done = 1
        end
        if vc = previous_vc
          let done = 1
        end
        if done = 1
          if state = 2
            let lock_vc = vc
            let state = 3
            let temp_now = drift_temp
            let vsup = drift_supply
            let trims = 0
          else
            let drift_vc = vc
            let drift_error = abs(freq - target)
            let state = 5
          end
        else
          let slope = (freq - previous_f)/(vc - previous_vc)
          let previous_vc = vc
          let previous_f = freq
          let vc = vc + (target - freq)/slope
        end
      end
    end
    if freq > 0
      let guess = 0.7*freq
    end
  end

  * REPORT
  let lock_band = band
  let holds = 0
  if drift_error < 2e6
    if drift_vc >= 0.35
      if drift_vc <= drift_supply - 0.35
        let holds = 1
      end
    end
  end
  if direction = 0
    echo "cold_band = $&lock_band"
    echo "cold_vctrl_v = $&lock_vc"
    echo "cold_to_hot_drift_pct = $&drift_pct"
    echo "cold_to_hot_vctrl_v = $&drift_vc"
    echo "cold_to_hot_holds = $&holds"
  else
    echo "hot_band = $&lock_band"
    echo "hot_vctrl_v = $&lock_vc"
    echo "hot_to_cold_drift_pct = $&drift_pct"
    echo "hot_to_cold_vctrl_v = $&drift_vc"
    echo "hot_to_cold_holds = $&holds"
  end
  let direction = direction + 1
end
.endc
.end
