ring current bench: the ring's rail current at band 8 and mid window, with the sample's mismatch and without
.include ../cells/vco.spice
.include ../cells/bias.spice

.csparam supply={vdd}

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

* CONTROL VOLTAGE AND BAND 8
VCTRL vctrl_source 0 {vdd/2}
RFILTER vctrl_source vctrl 26k $ filter R1
CFILTER vctrl vss 1.25p $ filter C2
VB0 band0 0 0
VB1 band1 0 0
VB2 band2 0 0
VB3 band3 0 {vdd}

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
* The rail current is averaged over eight whole periods of the running ring. A DC operating
* point will not do, because the ring's DC solution holds the rail near 1.68 V at tt, where the
* DAC legs leave saturation and the ring's own load sets the current
* (doc/notes/vco-rail-current-mismatch.md). The cell has no ammeter on its rail, so the rail
* current is the sum of the DAC switches' drain currents, the legs switched off included.
* 30 ns holds the 14th edge of a ring down to about 480 MHz, two thirds of the nominal ring at ss.
let half = supply/2
let first_edge = 6
let last_edge = 14

* CURRENTS AND PERIOD OF ONE RUN
* Each run stores its means in element 0 (with mismatch) or 1 (nominal) of these vectors, made
* before the first run so that they outlive its plot.
let rail = vector(2)
let frequency = vector(2)
let band_bias = vector(2)
let reference = vector(2)
let fixed = vector(2)
let correction = vector(2)
let unit = vector(2)
let tune_linear = vector(2)
let tune_square = vector(2)
let tune = vector(2)
let fixed_legs = vector(2)
let tune_legs = vector(2)
let run = 0
while run lt 2
  if run = 1
    * The same deck again with the kit's mismatch switch off. In a run without samples the two
    * runs are the same one.
    alterparam MC_MM_SWITCH=0
    reset
  end

  * A reset forgets the saved vectors.
  save v(ph0)
  save @m.xvco.xmpsb.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmps3.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmps2.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmps1.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmps0.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmnb.msky130_fd_pr__nfet_01v8[id]
  save @m.xvco.xmpgm.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmnfo.msky130_fd_pr__nfet_03v3_nvt[id]
  save @m.xvco.xmptm.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmpu.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmput.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmnvo.msky130_fd_pr__nfet_03v3_nvt[id]
  save @m.xvco.xmnk2.msky130_fd_pr__nfet_01v8[id]
  save @m.xvco.xmpdb.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmpd3.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmpvb.msky130_fd_pr__pfet_01v8[id]
  save @m.xvco.xmpv3.msky130_fd_pr__pfet_01v8[id]
  tran 15p 30n 0 15p
  meas tran t_first when v(ph0)=$&half rise=$&first_edge > /dev/null
  meas tran t_last when v(ph0)=$&half rise=$&last_edge > /dev/null
  let total = abs(@m.xvco.xmpsb.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xmps3.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xmps2.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xmps1.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xmps0.msky130_fd_pr__pfet_01v8[id])
  let legs_fixed = abs(@m.xvco.xmpdb.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xmpd3.msky130_fd_pr__pfet_01v8[id])
  let legs_tune = abs(@m.xvco.xmpvb.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xmpv3.msky130_fd_pr__pfet_01v8[id])
  let i_nb = abs(@m.xvco.xmnb.msky130_fd_pr__nfet_01v8[id])
  let i_pgm = abs(@m.xvco.xmpgm.msky130_fd_pr__pfet_01v8[id])
  let i_nfo = abs(@m.xvco.xmnfo.msky130_fd_pr__nfet_03v3_nvt[id])
  let i_ptm = abs(@m.xvco.xmptm.msky130_fd_pr__pfet_01v8[id])
  let i_pu = abs(@m.xvco.xmpu.msky130_fd_pr__pfet_01v8[id])
  let i_put = abs(@m.xvco.xmput.msky130_fd_pr__pfet_01v8[id])
  let i_nvo = abs(@m.xvco.xmnvo.msky130_fd_pr__nfet_03v3_nvt[id])
  let i_nk2 = abs(@m.xvco.xmnk2.msky130_fd_pr__nfet_01v8[id])
  meas tran mean_total avg total from=$&t_first to=$&t_last > /dev/null
  meas tran mean_legs_fixed avg legs_fixed from=$&t_first to=$&t_last > /dev/null
  meas tran mean_legs_tune avg legs_tune from=$&t_first to=$&t_last > /dev/null
  meas tran mean_nb avg i_nb from=$&t_first to=$&t_last > /dev/null
  meas tran mean_pgm avg i_pgm from=$&t_first to=$&t_last > /dev/null
  meas tran mean_nfo avg i_nfo from=$&t_first to=$&t_last > /dev/null
  meas tran mean_ptm avg i_ptm from=$&t_first to=$&t_last > /dev/null
  meas tran mean_pu avg i_pu from=$&t_first to=$&t_last > /dev/null
  meas tran mean_put avg i_put from=$&t_first to=$&t_last > /dev/null
  meas tran mean_nvo avg i_nvo from=$&t_first to=$&t_last > /dev/null
  meas tran mean_nk2 avg i_nk2 from=$&t_first to=$&t_last > /dev/null
  let rail[run] = mean_total
  let frequency[run] = (last_edge - first_edge)/(t_last - t_first)
  let fixed_legs[run] = mean_legs_fixed
  let tune_legs[run] = mean_legs_tune
  let band_bias[run] = mean_nb
  let reference[run] = mean_pgm
  let fixed[run] = mean_nfo
  let correction[run] = mean_ptm
  let unit[run] = mean_pu
  let tune[run] = mean_put
  let tune_linear[run] = mean_nvo
  let tune_square[run] = mean_nk2
  let run = run + 1
end

* FIGURES
let ring_current_ua = rail[0]*1e6
let ring_current_nominal_ua = rail[1]*1e6
let ring_current_dev_pct = 100*abs(rail[0]/rail[1] - 1)
let ring_mhz = frequency[0]/1e6
let ring_nominal_mhz = frequency[1]/1e6
print ring_current_ua ring_current_nominal_ua ring_current_dev_pct ring_mhz ring_nominal_mhz

* TRACE
* Each current of the feed against its nominal value, from the bias cell's output to the legs.
let ratio_ibvco = band_bias[0]/band_bias[1]
let ratio_reference = reference[0]/reference[1]
let ratio_fixed = fixed[0]/fixed[1]
let ratio_correction = correction[0]/correction[1]
let ratio_unit = unit[0]/unit[1]
let ratio_tune_linear = tune_linear[0]/tune_linear[1]
let ratio_tune_square = tune_square[0]/tune_square[1]
let ratio_tune = tune[0]/tune[1]
let ratio_fixed_legs = fixed_legs[0]/fixed_legs[1]
let ratio_tune_legs = tune_legs[0]/tune_legs[1]
let share_fixed = fixed_legs[1]/rail[1]
print ratio_ibvco ratio_reference ratio_fixed ratio_correction ratio_unit ratio_tune_linear ratio_tune_square ratio_tune ratio_fixed_legs ratio_tune_legs share_fixed
rusage all
shell python3 $ROOT/oshspur/ngspice_cpu.py --name ngspice_cpu_minutes
.endc
.end
