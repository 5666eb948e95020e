bias reference, presets, power-down and ring bias ripple
.include ../cells/bias.spice

* SUPPLY
* DC value for the operating point, PWL ramp for the start-up transient. The 50 MHz
* sine has 10 mV amplitude, so ripple_uv is 20 mV peak-to-peak of supply referred.
VSUP vdd_ramp 0 DC {vdd} PWL(0 0 1u {vdd})
VRIP vdd vdd_ramp DC 0 SIN(0 10m 50meg 0 0)

* ENABLE
* Follows the supply ramp, drops at 6 us and returns at 9 us.
VEN en_source 0 DC {vdd} PWL(0 0 1u {vdd} 6u {vdd} 6.0001u 0 9u 0 9.0001u {vdd})
REN en_source en 200

XDUT vdd 0 en ibn0 ibn1 ibp0 ibvco vpre vlo vhi bias

* LOADS
* Diode stand-ins for the pump, the converters and the ring, each behind an ammeter
VMN0 ibn0 ibn0_load 0
XLN0 ibn0_load ibn0_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 mult=20 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pump input at code 12
VMN1 ibn1 ibn1_load 0
XLN1 ibn1_load ibn1_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMP0 ibp0_load ibp0 0
XLP0 ibp0_load ibp0_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMV ibvco ibvco_load 0
XLV ibvco_load ibvco_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWIBN0 ibn0 0 15f $ 75 um of met2 to the pump
CWIBN1 ibn1 0 15f $ 75 um of met2 to the converters
CWIBP0 ibp0 0 15f $ 75 um of met2 to the converters
CWIBVCO ibvco 0 20f $ 100 um of met2 to the ring
CWVPRE vpre 0 15f $ 75 um of met2 to the filter
CWVLO vlo 0 15f $ 75 um of met2 to the filter
CWVHI vhi 0 15f $ 75 um of met2 to the filter
CFILTER vpre 0 1p $ preset load, filter switch and C2 side

* FILTER RESISTOR REPLICA
* The filter's R1, to print the pump reference current times R1
VR1 r1_top 0 DC 0.1
XR1 r1_top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={3.56*xhigh_po_temp}

.option method=trap

.control
* START-UP, POWER-DOWN AND RIPPLE
tran 0.2n 15u 0 0.2n
meas tran ibn0_on avg i(vmn0) from=4.5u to=5.5u
meas tran ibn1_on avg i(vmn1) from=4.5u to=5.5u
meas tran ibp0_on avg i(vmp0) from=4.5u to=5.5u
meas tran ibvco_on avg i(vmv) from=4.5u to=5.5u
meas tran r1_value avg i(vr1) from=4.5u to=5.5u
meas tran vpre_on avg v(vpre) from=4.5u to=5.5u
meas tran vlo_on avg v(vlo) from=4.5u to=5.5u
meas tran vhi_on avg v(vhi) from=4.5u to=5.5u
meas tran vdd_on avg v(vdd_ramp) from=4.5u to=5.5u
meas tran supply_on avg i(vsup) from=4.5u to=5.5u
meas tran ibn0_off avg i(vmn0) from=8.5u to=9u
meas tran ibn1_off avg i(vmn1) from=8.5u to=9u
meas tran ibp0_off avg i(vmp0) from=8.5u to=9u
meas tran ibvco_off avg i(vmv) from=8.5u to=9u
meas tran supply_off avg i(vsup) from=8.5u to=9u
meas tran ibvco_again avg i(vmv) from=13u to=14u
meas tran ibvco_pp pp v(ibvco) from=14u to=15u
let ibn0_ua = ibn0_on * 1e6
let ibn1_ua = ibn1_on * 1e6
let ibp0_ua = ibp0_on * 1e6
let ibvco_ua = ibvco_on * 1e6
let ibn0_r1_mv = ibn0_on / abs(r1_value) * 0.1 * 1e3
let vpre_ratio = vpre_on / vdd_on
let vlo_ratio = vlo_on / vdd_on
let vhi_ratio = vhi_on / vdd_on
let power_uw = -supply_on * vdd_on * 1e6
let off_na = (abs(ibn0_off) + abs(ibn1_off) + abs(ibp0_off) + abs(ibvco_off)) * 1e9
let off_power_uw = -supply_off * vdd_on * 1e6
let ibvco_restart_ua = ibvco_again * 1e6
let ripple_uv = ibvco_pp * 1e6
echo "ibn0_ua = $&ibn0_ua"
echo "ibn1_ua = $&ibn1_ua"
echo "ibp0_ua = $&ibp0_ua"
echo "ibvco_ua = $&ibvco_ua"
echo "ibn0_r1_mv = $&ibn0_r1_mv"
echo "vpre_v = $&vpre_on"
echo "vlo_v = $&vlo_on"
echo "vhi_v = $&vhi_on"
echo "vpre_ratio = $&vpre_ratio"
echo "vlo_ratio = $&vlo_ratio"
echo "vhi_ratio = $&vhi_ratio"
echo "power_uw = $&power_uw"
echo "off_current_na = $&off_na"
echo "off_power_uw = $&off_power_uw"
echo "ibvco_restart_ua = $&ibvco_restart_ua"
echo "ripple_uv = $&ripple_uv"
.endc
.end
