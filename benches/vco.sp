vco band map, every band at seven points of vctrl, ring fed by the bias cell
.include ../cells/vco.spice
.include ../cells/bias.spice

.param vctrl_set=0.9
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
let vsup = supply
let half = vsup/2
let low = 0.35
let spacing = (vsup - 0.7)/6
let guess = 300e6
let band_guess = 300e6
echo "band vctrl f_mhz" > vco_freq.txt

* BAND LOOP
let band = 0
while band < 16
  let bit0 = vsup*(band % 2)
  let bit1 = vsup*(floor(band/2) % 2)
  let bit2 = vsup*(floor(band/4) % 2)
  let bit3 = vsup*(floor(band/8) % 2)
  alter VB0 dc = $&bit0
  alter VB1 dc = $&bit1
  alter VB2 dc = $&bit2
  alter VB3 dc = $&bit3
  let guess = band_guess

  * VCTRL LOOP
  let point = 0
  while point < 7
    let vc = low + point*spacing
    alter VCTRL dc = $&vc

    * The previous point is slower, so its frequency bounds the run length and the step.
    * Three periods are timed from 12 ns on. Over the first 10 ns the ring's feed is still
    * settling from the start, and edges 5 to 8 read up to 0.5 % fast in band 15 at tt,
    * a tenth of the frequency step between two points.
    let tstep = 1/(50*guess)
    let tstop = 12e-9 + 4.5/guess
    tran $&tstep $&tstop 0 $&tstep
    let period = -1
    meas tran period trig v(ph0) val=$&half rise=1 td=12n targ v(ph0) val=$&half rise=4 td=12n > /dev/null

    * Vectors made by let land in the current plot, so the period is copied to const before the run is dropped.
    set run_plot = "$curplot"
    setplot const
    let measured = {$run_plot}.period
    destroy $run_plot
    let f_mhz = 0
    if measured > 0
      let f_mhz = 3/measured/1e6
      let guess = 3/measured
    end
    if point = 0
      let band_guess = guess
    end
    echo "$&band $&vc $&f_mhz" >> vco_freq.txt
    let point = point + 1
  end
  let band = band + 1
end
rusage all
.endc
.end
