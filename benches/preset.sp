filter preset to each of the three bias levels
.include ../cells/bias.spice
.include ../cells/lpf.spice

* SUPPLY
VDD vdd 0 {vdd}

* BIAS
VEN en_source 0 {vdd}
REN en_source en 500
XBIAS vdd 0 en ibn0 ibn1 ibp0 ibvco vpre vlo vhi bias
XLN0 ibn0 ibn0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 mult=20 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1 ibn1 ibn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP0 ibp0 ibp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLV ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWVPRE vpre 0 15f $ 75 um of met2 to the filter
CWVLO vlo 0 15f
CWVHI vhi 0 15f

* PRESET AND SELECT
* The filter is held for 2 us at each level in turn: mid, bottom, top, then mid again.
VPRE preset_source 0 {vdd}
RPRE preset_source preset 500
VS0 sel0_source 0 PWL(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
RS0 sel0_source preset_sel0 500
VS1 sel1_source 0 PWL(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0)
RS1 sel1_source preset_sel1 500

XLPF vdd 0 vctrl vpre vlo vhi preset preset_sel0 preset_sel1 lpf
CRING vctrl 0 30f $ ring's tuning gates and 100 um of met2

.control
tran 1n 8u 0 2n
meas tran mid_v find v(vctrl) at=1.99u
meas tran low_v find v(vctrl) at=3.99u
meas tran high_v find v(vctrl) at=5.99u
meas tran back_v find v(vctrl) at=7.99u
meas tran vpre_v find v(vpre) at=1.99u
meas tran vlo_v find v(vlo) at=3.99u
meas tran vhi_v find v(vhi) at=5.99u
let worst = abs(mid_v - vpre_v)
foreach error abs(low_v-vlo_v) abs(high_v-vhi_v) abs(back_v-vpre_v)
  let next = $error
  if next > worst
    let worst = next
  end
end
let preset_error_mv = worst * 1e3
echo "preset_error_mv = $&preset_error_mv"

* SETTLING AT THE START OF A GAIN WINDOW
* The logic counts 16 reference cycles (320 ns) after it moves preset_sel.
meas tran low_start find v(vctrl) at=2.32u
meas tran high_start find v(vctrl) at=4.32u
meas tran low_mean avg v(vctrl) from=2.32u to=4u
meas tran high_mean avg v(vctrl) from=4.32u to=6u
let settle_low_mv = (low_start - vlo_v) * 1e3
let settle_high_mv = (vhi_v - high_start) * 1e3
let window_mean_mv = max(abs(low_mean - vlo_v), abs(high_mean - vhi_v)) * 1e3
echo "settle_low_mv = $&settle_low_mv"
echo "settle_high_mv = $&settle_high_mv"
echo "window_mean_mv = $&window_mean_mv"
rusage cputime
shell python3 $ROOT/oshspur/ngspice_cpu.py
.endc
.end
