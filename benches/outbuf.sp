outbuf duty cycle against trim code, and the duty detector with chop
.include ../cells/outbuf.spice

.param period=1.428571n
.param edge=60p
.param duty=0.5
.param t0=0 t1=0 t2=0 t3=0 t4=0
.param chopped=0

* SUPPLY
VDD vdd 0 {vdd}

* RING PHASES
* ph4 is the complement of ph0, with 60 ps edges behind 200 ohm
VPH0 ph0_source 0 PULSE(0 {vdd} 0 {edge} {edge} {duty*period-edge} {period})
RPH0 ph0_source ph0 200
VPH4 ph4_source 0 PULSE({vdd} 0 0 {edge} {edge} {duty*period-edge} {period})
RPH4 ph4_source ph4 200

* CONTROLS
* chop is held for the first 200 ns when chopped = 1, then released
VT0 trim0_source 0 DC {t0*vdd}
VT1 trim1_source 0 DC {t1*vdd}
VT2 trim2_source 0 DC {t2*vdd}
VT3 trim3_source 0 DC {t3*vdd}
VT4 trim4_source 0 DC {t4*vdd}
RT0 trim0_source trim0 200
RT1 trim1_source trim1 200
RT2 trim2_source trim2 200
RT3 trim3_source trim3 200
RT4 trim4_source trim4 200
VCHOP chop_source 0 PWL(0 {chopped*vdd} 200n {chopped*vdd} 200.1n 0)
RCHOP chop_source chop 200

XDUT vdd 0 ph0 ph4 trim0 trim1 trim2 trim3 trim4 chop out dutyc outbuf

* LOADS
CPIN out 0 50f $ clock pin
CWPIN out 0 10f $ 50 um of met2 to the pin
CLOGIC dutyc 0 5f $ synchroniser input in the logic

.option method=trap

.control
* TRIM CODES 0, 16, 31
* code 0
alterparam t0 = 0
alterparam t1 = 0
alterparam t2 = 0
alterparam t3 = 0
alterparam t4 = 0
reset
tran 20p 12n 0 20p
let vhalf = v(vdd)[0] / 2
meas tran rise5 when v(out)=$&vhalf rise=5
meas tran rise6 when v(out)=$&vhalf rise=6
meas tran fall5 when v(out)=$&vhalf fall=5
meas tran supply avg i(vdd) from=rise5 to=rise6
let cycle = rise6 - rise5
let high_0 = fall5 - rise5 + cycle * (fall5 lt rise5)
let duty_pct_0 = 100 * high_0 / cycle
let power_mw_0 = -supply * v(vdd)[0] * 1e3
echo "duty_pct_0 = $&duty_pct_0"
set high_0 = $&high_0
set power_0 = $&power_mw_0
* code 16
alterparam t0 = 0
alterparam t1 = 0
alterparam t2 = 0
alterparam t3 = 0
alterparam t4 = 1
reset
tran 20p 12n 0 20p
let vhalf = v(vdd)[0] / 2
meas tran rise5 when v(out)=$&vhalf rise=5
meas tran rise6 when v(out)=$&vhalf rise=6
meas tran fall5 when v(out)=$&vhalf fall=5
meas tran supply avg i(vdd) from=rise5 to=rise6
let cycle = rise6 - rise5
let high_16 = fall5 - rise5 + cycle * (fall5 lt rise5)
let duty_pct_16 = 100 * high_16 / cycle
let power_mw_16 = -supply * v(vdd)[0] * 1e3
echo "duty_pct_16 = $&duty_pct_16"
set high_16 = $&high_16
set power_16 = $&power_mw_16
* code 31
alterparam t0 = 1
alterparam t1 = 1
alterparam t2 = 1
alterparam t3 = 1
alterparam t4 = 1
reset
tran 20p 12n 0 20p
let vhalf = v(vdd)[0] / 2
meas tran rise5 when v(out)=$&vhalf rise=5
meas tran rise6 when v(out)=$&vhalf rise=6
meas tran fall5 when v(out)=$&vhalf fall=5
meas tran supply avg i(vdd) from=rise5 to=rise6
let cycle = rise6 - rise5
let high_31 = fall5 - rise5 + cycle * (fall5 lt rise5)
let duty_pct_31 = 100 * high_31 / cycle
let power_mw_31 = -supply * v(vdd)[0] * 1e3
echo "duty_pct_31 = $&duty_pct_31"
set high_31 = $&high_31
set power_31 = $&power_mw_31
let trim_step_ps = ($high_31 - $high_0) / 31 * 1e12
let trim_range_low_ps = ($high_0 - $high_16) * 1e12
let trim_range_high_ps = ($high_31 - $high_16) * 1e12
echo "trim_step_ps = $&trim_step_ps"
echo "trim_range_low_ps = $&trim_range_low_ps"
echo "trim_range_high_ps = $&trim_range_high_ps"
echo "power_mw = $power_16"

* DUTY DETECTOR
* Chopped for 200 ns, then straight. The decision time runs from the chop release.
alterparam t0 = 0
alterparam t1 = 0
alterparam t2 = 0
alterparam t3 = 0
alterparam t4 = 1
alterparam chopped = 1
alterparam duty = 0.55
reset
tran 20p 300n 0 20p
let vhalf = v(vdd)[0] / 2
meas tran dutyc_high_chopped find v(dutyc) at=199n
meas tran dutyc_high_level find v(dutyc) at=300n
meas tran high_decision when v(dutyc)=$&vhalf rise=1 td=200n
let dutyc_high_chop = dutyc_high_chopped gt vhalf
let dutyc_high = dutyc_high_level gt vhalf
let decision_high_ns = (high_decision - 200.1e-9) * 1e9
echo "dutyc_high = $&dutyc_high"
echo "dutyc_high_chopped = $&dutyc_high_chop"
echo "decision_high_ns = $&decision_high_ns"

alterparam duty = 0.45
reset
tran 20p 300n 0 20p
let vhalf = v(vdd)[0] / 2
meas tran dutyc_low_chopped find v(dutyc) at=199n
meas tran dutyc_low_level find v(dutyc) at=300n
meas tran low_decision when v(dutyc)=$&vhalf fall=1 td=200n
let dutyc_low_chop = dutyc_low_chopped gt vhalf
let dutyc_low = dutyc_low_level gt vhalf
let decision_low_ns = (low_decision - 200.1e-9) * 1e9
echo "dutyc_low = $&dutyc_low"
echo "dutyc_low_chopped = $&dutyc_low_chop"
echo "decision_low_ns = $&decision_low_ns"
.endc
.end
