vco band map, every band at seven points of vctrl, one transient a point with the band stepped, ring fed by the bias cell
.include ../cells/vco.spice
.include ../cells/bias.spice

.csparam supply={vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* BIAS CELL
* The ring's band reference comes from the bias cell, so the corner's resistor factor reaches
* ibvco as it will on silicon. Its other outputs end in diodes like their real loads.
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
VCTRL vctrl_source 0 0.35
RFILTER vctrl_source vctrl 26k $ filter R1
CFILTER vctrl vss 1.25p $ filter C2

* BAND CODE
* Each bit's steps are written by the control block before every run.
VB0 band0_source 0 PWL(0 0 1 0)
VB1 band1_source 0 PWL(0 0 1 0)
VB2 band2_source 0 PWL(0 0 1 0)
VB3 band3_source 0 PWL(0 0 1 0)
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
let vsup = supply
let half = vsup/2
let low = 0.35
let spacing = (vsup - 0.7)/6
let start = 12e-9
let settle = 4e-9
let edge = 50e-12
echo "band vctrl f_mhz" > vco_freq.txt

* FIRST POINT GUESSES
* Each band's window is sized to hold three periods from the frequency of the same band one point
* lower, which it can only exceed. The first point has no such figure, so it starts from a guess
* and is run again with longer windows if a band does not fit. The step is sized from band 15 in
* the same way, so band 15 runs about 50 steps a period and the lower bands more.
let guess = vector(16)
let measured = vector(16)
let band = 0
while band < 16
  let guess[band] = 350e6*(1 + band/16)
  let band = band + 1
end
let top = 1.3e9

* VCTRL LOOP
let point = 0
while point < 7
  let vc = low + point*spacing
  alter VCTRL dc = $&vc
  let attempt = 0
  let missing = 1
  while missing > 0

    * BAND STEPS
    * vctrl stays at its operating point for the whole run. A step of vctrl would leave the
    * square-law fold of the tuning path 30 to 50 ns from settled, while a band step settles in 3 ns.
    let from = vector(16)
    let until = vector(16)
    let from[0] = start
    let t = start + 4.5/guess[0]
    set wave0 = ( 0 0 )
    set wave1 = ( 0 0 )
    set wave2 = ( 0 0 )
    set wave3 = ( 0 0 )
    let band = 1
    while band < 16
      let until[band - 1] = t
      let rise = t + edge
      let old0 = vsup*((band - 1) % 2)
      let old1 = vsup*(floor((band - 1)/2) % 2)
      let old2 = vsup*(floor((band - 1)/4) % 2)
      let old3 = vsup*(floor((band - 1)/8) % 2)
      let new0 = vsup*(band % 2)
      let new1 = vsup*(floor(band/2) % 2)
      let new2 = vsup*(floor(band/4) % 2)
      let new3 = vsup*(floor(band/8) % 2)
      set wave0 = ( $wave0 $&t $&old0 $&rise $&new0 )
      set wave1 = ( $wave1 $&t $&old1 $&rise $&new1 )
      set wave2 = ( $wave2 $&t $&old2 $&rise $&new2 )
      set wave3 = ( $wave3 $&t $&old3 $&rise $&new3 )
      let from[band] = t + settle
      let t = t + settle + 4.5/guess[band]
      let band = band + 1
    end
    let until[15] = t
    alter @VB0[pwl] = [ $wave0 ]
    alter @VB1[pwl] = [ $wave1 ]
    alter @VB2[pwl] = [ $wave2 ]
    alter @VB3[pwl] = [ $wave3 ]

    let tstep = 1/(50*top)
    tran $&tstep $&t 0 $&tstep
    set run_plot = "$curplot"

    * PERIODS
    * Three periods are timed from the first rising edge after each band's settling, and must end
    * before the next band step. The count starts at a falling edge, because meas misplaces a
    * crossing whose time step holds its td (2.8 ps early on one point of the tt map).
    let band = 0
    while band < 16
      let begin = from[band]
      let falling = -1
      let first = -1
      let last = -1
      meas tran falling when v(ph0)=$&half fall=1 td=$&begin > /dev/null
      let begin = falling
      meas tran first when v(ph0)=$&half rise=1 td=$&begin > /dev/null
      meas tran last when v(ph0)=$&half rise=4 td=$&begin > /dev/null

      * Vectors made by let land in the current plot, so the times are copied to const before the run
      * is dropped. A measure that fails prints nothing here and keeps its -1.
      setplot const
      let fall_time = {$run_plot}.falling
      let first_rise = {$run_plot}.first
      let last_rise = {$run_plot}.last
      let measured[band] = 0
      if fall_time > from[band]
        if first_rise > fall_time
          if last_rise > first_rise
            if last_rise < until[band]
              let measured[band] = 3/(last_rise - first_rise)
            end
          end
        end
      end
      setplot $run_plot
      let band = band + 1
    end
    setplot const
    destroy $run_plot

    let missing = vecmin(measured) <= 0
    let attempt = attempt + 1
    if missing > 0
      echo "vctrl $&vc, attempt $&attempt: a band did not give three periods inside its window"
      if attempt = 3
        break
      end
      let guess = 0.6*guess
    end
  end

  let band = 0
  while band < 16
    let f_mhz = measured[band]/1e6
    echo "$&band $&vc $&f_mhz" >> vco_freq.txt
    let band = band + 1
  end
  if missing > 0
    break
  end
  let guess = measured
  let top = measured[15]
  let point = point + 1
end
rusage all
shell python3 $ROOT/oshspur/ngspice_cpu.py --name ngspice_cpu_minutes
.endc
.end
